* Sampling clock delay, 16 codes

.subckt clk_delay ckp ckn ibias c0 c1 c2 c3 ck0 ck1 ev0 ev1 vdd vss

* bias
xbias ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u $ 1u/0.5u: every starving source copies it 3:1
xdecap ibias vss cap_cmim w=20u l=20u $ 600 fF: the starving sources kick the line through their gates
cw_ibias ibias vss 3f $ estimated wire load

* code drivers
* The loads are NMOS gates with source and drain on a select line. A load
* counts when its line sits at vss, so the drivers invert the code.
xcode0 c0 sel0 vdd vss clk_delay_inv wn=2u wp=1u
xcode1 c1 sel1 vdd vss clk_delay_inv wn=2u wp=1u
xcode2 c2 sel2 vdd vss clk_delay_inv wn=2u wp=1u
xcode3 c3 sel3 vdd vss clk_delay_inv wn=2u wp=1u
cw_sel0 sel0 vss 2f $ estimated wire load
cw_sel1 sel1 vss 2f $ estimated wire load
cw_sel2 sel2 vss 2f $ estimated wire load
cw_sel3 sel3 vss 3f $ estimated wire load

* one line a phase
xline0 ckp ibias sel0 sel1 sel2 sel3 ck0 ev0 vdd vss clk_delay_line
xline1 ckn ibias sel0 sel1 sel2 sel3 ck1 ev1 vdd vss clk_delay_line

.ends clk_delay


* Every starved stage delays only the rising edge of its input, so the stages
* come in pairs that take turns on the two edges. The 15 load units are spread
* five to a stage over three pairs. Each ramp must end well inside the half
* period, because the time left after it is the reset time of the next stage.
* We load the ramps with gate capacitance instead of cmim. The cmim spread
* alone would give an ss/ff step ratio of 1.22, while the gate charge above
* threshold shrinks at ss and keeps the ratio near 1.05.
.subckt clk_delay_line in nbias sel0 sel1 sel2 sel3 ck ev vdd vss

* first pair, c3 half and c0
xs1 in n1 nbias vdd vss clk_delay_starve
xl1a sel3 n1 sel3 vss sg13_lv_nmos w=0.81u l=0.8u m=4 $ 0.81u: the c3 units come out 6% light at 0.76u
xl1b sel0 n1 sel0 vss sg13_lv_nmos w=0.76u l=0.8u m=1 $ 0.76u/0.8u: one step, 70 to 85 ps
xi1 n1 a1 vdd vss clk_delay_inv wn=0.5u wp=1u
xi2 a1 b1 vdd vss clk_delay_inv wn=0.5u wp=1u
xs2 b1 n2 nbias vdd vss clk_delay_starve
xl2a sel3 n2 sel3 vss sg13_lv_nmos w=0.81u l=0.8u m=4
xl2b sel0 n2 sel0 vss sg13_lv_nmos w=0.76u l=0.8u m=1
xi3 n2 a2 vdd vss clk_delay_inv wn=0.5u wp=1u
xi4 a2 b2 vdd vss clk_delay_inv wn=0.5u wp=1u

* second pair, c3 half and c1 half
xs3 b2 n3 nbias vdd vss clk_delay_starve
xl3a sel3 n3 sel3 vss sg13_lv_nmos w=0.81u l=0.8u m=4
xl3b sel1 n3 sel1 vss sg13_lv_nmos w=0.76u l=0.8u m=1
xi5 n3 a3 vdd vss clk_delay_inv wn=0.5u wp=1u
xi6 a3 b3 vdd vss clk_delay_inv wn=0.5u wp=1u
xs4 b3 n4 nbias vdd vss clk_delay_starve
xl4a sel3 n4 sel3 vss sg13_lv_nmos w=0.81u l=0.8u m=4
xl4b sel1 n4 sel1 vss sg13_lv_nmos w=0.76u l=0.8u m=1
xi7 n4 a4 vdd vss clk_delay_inv wn=0.5u wp=1u
xi8 a4 b4 vdd vss clk_delay_inv wn=0.5u wp=1u

* third pair, c2 and c1 half
xs5 b4 n5 nbias vdd vss clk_delay_starve
xl5a sel2 n5 sel2 vss sg13_lv_nmos w=0.76u l=0.8u m=4
xl5b sel1 n5 sel1 vss sg13_lv_nmos w=0.76u l=0.8u m=1
xi9 n5 a5 vdd vss clk_delay_inv wn=0.5u wp=1u
xi10 a5 b5 vdd vss clk_delay_inv wn=0.5u wp=1u
xs6 b5 n6 nbias vdd vss clk_delay_starve
xl6a sel2 n6 sel2 vss sg13_lv_nmos w=0.76u l=0.8u m=4
xl6b sel1 n6 sel1 vss sg13_lv_nmos w=0.76u l=0.8u m=1

* output buffer
xi11 n6 ckb vdd vss clk_delay_inv wn=0.5u wp=1u
xi12 ckb ck vdd vss clk_delay_inv wn=1u wp=2u $ 1u/2u: 15 fF of flip-flop clocks plus the pulse ramp

* evaluation pulse
* The pulse rises with ck through the NOR and ends when a starved ramp on a
* fixed gate load crosses the inverter threshold, so its width tracks the steps.
xse ck ne nbias vdd vss clk_delay_starve
xle vss ne vss vss sg13_lv_nmos w=1.95u l=1u $ 1.95u/1u: about 530 ps at tt
xie ne late vdd vss clk_delay_inv wn=0.5u wp=1u
xnor ckb late ev vdd vss clk_delay_nor
cw_ck ck vss 2f $ estimated wire load
cw_ckb ckb vss 1f $ estimated wire load

.ends clk_delay_line


.subckt clk_delay_starve in out nbias vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u $ 2u: resets five load units within the shortest gap
xn out in mid vss sg13_lv_nmos w=1.5u l=0.13u
xcs mid nbias vss vss sg13_lv_nmos w=3u l=0.5u $ 3u/0.5u: 60 uA; a short gate keeps its kick on the bias line small
cw_out out vss 1f $ estimated wire load
.ends clk_delay_starve


.subckt clk_delay_inv in out vdd vss wn=0.3u wp=0.6u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends clk_delay_inv


.subckt clk_delay_nor a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u $ 4u: 25 fF of StrongARM clocks through two in series
xpb out b mid vdd sg13_lv_pmos w=4u l=0.13u
xna out a vss vss sg13_lv_nmos w=1u l=0.13u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u
.ends clk_delay_nor
