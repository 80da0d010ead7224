* Forwarded clock receiver

.subckt clk_rx padp padn ibias ckp ckn vdd vss

* bias
xbias ibias ibias vss vss sg13_lv_nmos w=2u l=1u $ 2u/1u: replica of both tails, 20 uA
cw_ibias ibias vss 2f $ estimated wire load

* pad bias
* Each pad sits at 0.65 VDD through about 12 kohm, which with its 230 fF gives
* a time constant near 3 ns. A step in the far electrode's mean, as when the
* clock starts from idle, is gone within a few cycles.
xrtp vdd padp vss rhigh w=0.5u l=6.8u $ 18.5 kohm
xrbp padp vss vss rhigh w=0.5u l=12.5u $ 34 kohm
xrtn vdd padn vss rhigh w=0.5u l=6.8u
xrbn padn vss vss rhigh w=0.5u l=12.5u

* comparators
* Two mirror-loaded pairs with swapped inputs switch where the pad difference
* crosses zero, so the duty cycle does not depend on an inverter trip point.
xcmpp padp padn ibias outp vdd vss clk_rx_cmp
xcmpn padn padp ibias outn vdd vss clk_rx_cmp

* output
* The small cross-coupled pair pulls the two phases through their crossing together.
xbp outp midn vdd vss clk_rx_inv wn=0.5u wp=1u
xbn outn midp vdd vss clk_rx_inv wn=0.5u wp=1u
xkp midn midp vdd vss clk_rx_inv wn=0.3u wp=0.6u
xkn midp midn vdd vss clk_rx_inv wn=0.3u wp=0.6u
xop midn ckp vdd vss clk_rx_inv wn=1.8u wp=3.6u $ 1.8u/3.6u: 40 fF of clock loads each
xon midp ckn vdd vss clk_rx_inv wn=1.8u wp=3.6u
cw_midp midp vss 1f $ estimated wire load
cw_midn midn vss 1f $ estimated wire load

.ends clk_rx


.subckt clk_rx_cmp inp inn nbias out vdd vss
xtail tail nbias vss vss sg13_lv_nmos w=4u l=1u $ 4u/1u: 40 uA
xinp mirror inp tail vss sg13_lv_nmos w=2u l=0.13u $ 2u: 3 fF on each pad
xinn out inn tail vss sg13_lv_nmos w=2u l=0.13u
xmirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u
xload out mirror vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_tail tail vss 1f $ estimated wire load
cw_mirror mirror vss 1f $ estimated wire load
cw_out out vss 1f $ estimated wire load
.ends clk_rx_cmp


.subckt clk_rx_inv in out vdd vss wn=0.3u wp=0.6u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends clk_rx_inv
