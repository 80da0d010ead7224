* 1:2 demultiplexer of the picked data and own bits onto ck250

.subckt rx_demux12 r0 r1 o0 o1 ck250 d0 d1 d2 d3 own0 own1 own2 own3 vdd vss

* Every input changes with r0 (a ck1 rising edge), half way between ck250
* edges. At any time r1 holds the older bit and r0 the newer one, so the pair
* taken on the rising edge becomes d0, d1 and the pair taken on the falling
* edge becomes d2, d3. All outputs change after the falling edge.
xr1 r1 ck250 d0 d2 vdd vss rx_demux12_slice
xr0 r0 ck250 d1 d3 vdd vss rx_demux12_slice
xo1 o1 ck250 own0 own2 vdd vss rx_demux12_slice
xo0 o0 ck250 own1 own3 vdd vss rx_demux12_slice

.ends rx_demux12


* One input: early is the bit taken at the rising edge, late the bit taken at
* the falling edge, both released at the falling edge.
.subckt rx_demux12_slice d ck early late vdd vss

* rising edge, then released low
xrise d ck held vdd vss rx_demux12_tspc
xout0 held ck early vdd vss rx_demux12_platch

* falling edge
xfall d ck caught vdd vss rx_demux12_nlatch
xout1 caught ck late vdd vss rx_demux12_platch

cw_held held vss 1f       $ estimated wire load
cw_caught caught vss 1f   $ estimated wire load
cw_early early vss 2f     $ estimated wire load
cw_late late vss 2f       $ estimated wire load

.ends rx_demux12_slice


* Precharged single-phase flop, rising edge. Its output holds through the
* falling edge, where the output latch opens.
.subckt rx_demux12_tspc d ck q vdd vss
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ series pair, twice the nmos
xm2 x ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice the nmos
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum useful
xm4 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ precharges 2 fF well inside 2 ns
xm5 y x n2 vss sg13_lv_nmos w=0.5u l=0.13u        $ series pair
xm6 n2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u     $ series pair
xm7 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ minimum useful pmos
xm8 qb ck n3 vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
xm9 n3 y vss vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
xm10 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u     $ drives one latch input
xm11 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ matches the nmos edge
cw_x x vss 1f     $ estimated wire load
cw_y y vss 1f     $ estimated wire load
cw_qb qb vss 1f   $ estimated wire load
.ends rx_demux12_tspc


* Single-phase latch, open while ck is low
.subckt rx_demux12_platch d ck q vdd vss
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ series pair, twice the nmos
xm2 a ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice the nmos
xm3 a d vss vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum useful
xm4 n2 a vdd vdd sg13_lv_pmos w=1u l=0.13u        $ series pair, drives the logic input and wire
xm5 q ck n2 vdd sg13_lv_pmos w=1u l=0.13u         $ series pair, drives the logic input and wire
xm6 q a vss vss sg13_lv_nmos w=0.5u l=0.13u       $ matches the pmos edge
cw_a a vss 1f   $ estimated wire load
.ends rx_demux12_platch


* Single-phase latch, open while ck is high
.subckt rx_demux12_nlatch d ck q vdd vss
xm1 a d vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ minimum useful pmos
xm2 a ck n1 vss sg13_lv_nmos w=0.5u l=0.13u       $ series pair
xm3 n1 d vss vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
xm4 q a vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ minimum useful pmos
xm5 q ck n2 vss sg13_lv_nmos w=0.5u l=0.13u       $ series pair
xm6 n2 a vss vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
cw_a a vss 1f   $ estimated wire load
.ends rx_demux12_nlatch
