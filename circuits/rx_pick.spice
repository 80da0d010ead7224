* Own-bit pick and retiming for both phases

.subckt rx_pick txp qn0 qn1 qp0 qp1 ck0 ck1 r0 r1 o0 o1 vdd vss

* phase 0
xown0 txp ck0 own0 own0b vdd vss rx_pick_tspc
xsel0 own0 own0b qn0 qp0 pick0 vdd vss rx_pick_select
xret0 pick0 ck1 r0 r0b vdd vss rx_pick_tspc
xretown0 own0 ck1 o0 o0b vdd vss rx_pick_tspc

* phase 1
* Phase 1 is retimed on the next ck1 edge, so r1 changes with r0 and far from
* the ck250 edges. Its own-bit sampler and retiming flops are static-master
* latch pairs because they share that edge: a precharged sampler would glitch
* the select while the retiming flops are still closing.
xown1 txp ck1 own1 vdd vss rx_pick_latchpair
xinv1 own1 own1b vdd vss rx_pick_inv
xsel1 own1 own1b qn1 qp1 pick1 vdd vss rx_pick_select
xret1 pick1 ck1 r1 vdd vss rx_pick_latchpair
xretown1 own1 ck1 o1 vdd vss rx_pick_latchpair

cw_pick0 pick0 vss 2f   $ estimated wire load
cw_pick1 pick1 vss 2f   $ estimated wire load
cw_own0 own0 vss 2f     $ estimated wire load
cw_own0b own0b vss 2f   $ estimated wire load
cw_own1 own1 vss 2f     $ estimated wire load
cw_own1b own1b vss 2f   $ estimated wire load
cw_r0 r0 vss 3f         $ estimated wire load
cw_r1 r1 vss 3f         $ estimated wire load
cw_o0 o0 vss 3f         $ estimated wire load
cw_o1 o1 vss 3f         $ estimated wire load

.ends rx_pick


* Precharged single-phase flop, rising edge, with an output inverter. The
* output holds through the falling edge whatever d does.
.subckt rx_pick_tspc d ck q qb vdd vss

* input stage, open while ck is low
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ series pair, twice the nmos
xm2 x ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice the nmos
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum useful

* precharged stage
xm4 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ precharges 2 fF well inside 1 ns
xm5 y x n2 vss sg13_lv_nmos w=0.5u l=0.13u        $ series pair, evaluates in about 30 ps
xm6 n2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u     $ series pair, evaluates in about 30 ps

* output stage
xm7 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ minimum useful pmos
xm8 qb ck n3 vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
xm9 n3 y vss vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
xm10 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u     $ 10 fF load in about 40 ps at ss
xm11 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ matches the nmos edge

cw_x x vss 1f     $ estimated wire load
cw_y y vss 1f     $ estimated wire load
cw_qb qb vss 1f   $ estimated wire load

.ends rx_pick_tspc


* Rising-edge flop from a p-type and an n-type single-phase latch. Neither
* stage is precharged, so d may move shortly after the rising edge.
.subckt rx_pick_latchpair d ck q vdd vss

* master, open while ck is low
xm1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ series pair, twice the nmos
xm2 a ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice the nmos
xm3 a d vss vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum useful
xm4 n2 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ series pair, twice the nmos
xm5 b ck n2 vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice the nmos
xm6 b a vss vss sg13_lv_nmos w=0.3u l=0.13u       $ minimum useful

* slave, open while ck is high
xm7 c b vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ minimum useful pmos
xm8 c ck n3 vss sg13_lv_nmos w=0.5u l=0.13u       $ series pair
xm9 n3 b vss vss sg13_lv_nmos w=0.5u l=0.13u      $ series pair
xm10 q c vdd vdd sg13_lv_pmos w=0.8u l=0.13u      $ 10 fF load in about 50 ps at ss
xm11 q ck n4 vss sg13_lv_nmos w=0.6u l=0.13u      $ series pair, matches the pmos edge
xm12 n4 c vss vss sg13_lv_nmos w=0.6u l=0.13u     $ series pair, matches the pmos edge

cw_a a vss 1f   $ estimated wire load
cw_b b vss 1f   $ estimated wire load
cw_c c vss 1f   $ estimated wire load

.ends rx_pick_latchpair


* qn when own is 1, qp when own is 0
.subckt rx_pick_select own ownb qn qp y vdd vss
xm1 qn own y vss sg13_lv_nmos w=0.3u l=0.13u      $ drives one flop input
xm2 qn ownb y vdd sg13_lv_pmos w=0.6u l=0.13u     $ drives one flop input
xm3 qp ownb y vss sg13_lv_nmos w=0.3u l=0.13u     $ drives one flop input
xm4 qp own y vdd sg13_lv_pmos w=0.6u l=0.13u      $ drives one flop input
.ends rx_pick_select


.subckt rx_pick_inv a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u       $ drives two pass gates
xm2 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ matches the nmos edge
.ends rx_pick_inv
