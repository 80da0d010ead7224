* One die's slice, wired from the leaf blocks: transmit path, ladder, front end, delay line, pick, demux

.subckt die ck500 ck500b rst d0 d1 d2 d3 pad ibias_fe ibias_dl fast tie_h tie_l
+ rh0 rh1 rh2 rh3 rh4 rh5
+ rl0 rl1 rl2 rl3 rl4 rl5
+ c0 c1 c2 c3
+ tn0_0 tn0_1 tn0_2 tn0_3 tn0_4 tn0_5 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tn1_5 tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tp1_5
+ q0 q1 q2 q3 own0 own1 own2 own3 rck250 vdd vss

* transmit
xtxdiv ck500 ck500b rst ck250 ck250b vdd vss clk_div2
xmux42 d0 d1 d2 d3 ck250 ck250b rst e0 e1 vdd vss tx_mux42
xmux21 e0 e1 ck500 ck500b rst s vdd vss tx_mux21
xdrv s txp vdd vss tx_driver

* references
xladder rh0 rh1 rh2 rh3 rh4 rh5 rl0 rl1 rl2 rl3 rl4 rl5 refh refl vmid vdd vss ref_ladder

* front end and sampling clocks
xfe txp pad vmid ibias_fe fast tie_h tie_l refh refl ev0 ev1
+ tn0_0 tn0_1 tn0_2 tn0_3 tn0_4 tn0_5 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tn1_5 tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tp1_5
+ qn0 qn1 qp0 qp1 vdd vss rx_frontend
xdly ck500 ck500b ibias_dl c0 c1 c2 c3 ck0 ck1 ev0 ev1 vdd vss clk_delay

* pick, divide, demultiplex
xpick txp qn0 qn1 qp0 qp1 ck0 ck1 r0 r1 o0 o1 vdd vss rx_pick
xrxdiv ck0 ck1 rst rck250 rck250b vdd vss clk_div2
xdemux r0 r1 o0 o1 rck250 q0 q1 q2 q3 own0 own1 own2 own3 vdd vss rx_demux12
.ends die
