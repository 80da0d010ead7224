* Two-die lane: die L (clock master) and die R, the forwarded clock, the bond and the aggressors
* Nets with prefix l_ and r_ (codes, controls, data) and the supplies vddl, vddr and vddb come from the deck.

* die L runs on the bench clock
xl ckl ckbl l_rst l_d0 l_d1 l_d2 l_d3 padl l_ibias_fe l_ibias_dl l_fast l_tie_h l_tie_l
+ l_rh0 l_rh1 l_rh2 l_rh3 l_rh4 l_rh5 l_rl0 l_rl1 l_rl2 l_rl3 l_rl4 l_rl5 l_c0 l_c1 l_c2 l_c3 l_tn0_0 l_tn0_1 l_tn0_2 l_tn0_3 l_tn0_4 l_tn0_5 l_tn1_0 l_tn1_1 l_tn1_2 l_tn1_3 l_tn1_4 l_tn1_5 l_tp0_0 l_tp0_1 l_tp0_2 l_tp0_3 l_tp0_4 l_tp0_5 l_tp1_0 l_tp1_1 l_tp1_2 l_tp1_3 l_tp1_4 l_tp1_5
+ l_q0 l_q1 l_q2 l_q3 l_own0 l_own1 l_own2 l_own3 l_rck250 vddl 0 die

* forwarded clock, die L to die R
xcktx ckl ckbl ckpl cknl vddl 0 clk_tx
xckrx ckpr cknr r_ibias_ck ckr ckbr vddr 0 clk_rx

* die R runs on the received clock
xr ckr ckbr r_rst r_d0 r_d1 r_d2 r_d3 padr r_ibias_fe r_ibias_dl r_fast r_tie_h r_tie_l
+ r_rh0 r_rh1 r_rh2 r_rh3 r_rh4 r_rh5 r_rl0 r_rl1 r_rl2 r_rl3 r_rl4 r_rl5 r_c0 r_c1 r_c2 r_c3 r_tn0_0 r_tn0_1 r_tn0_2 r_tn0_3 r_tn0_4 r_tn0_5 r_tn1_0 r_tn1_1 r_tn1_2 r_tn1_3 r_tn1_4 r_tn1_5 r_tp0_0 r_tp0_1 r_tp0_2 r_tp0_3 r_tp0_4 r_tp0_5 r_tp1_0 r_tp1_1 r_tp1_2 r_tp1_3 r_tp1_4 r_tp1_5
+ r_q0 r_q1 r_q2 r_q3 r_own0 r_own1 r_own2 r_own3 r_rck250 vddr 0 die

* bond and neighbour electrodes
xbond padl padr nal nbl nar nbr ckpl cknl ckpr cknr bond cnode={cnode}
xagl_a l_sa nal vmidb vddb 0 aggressor
xagl_b l_sb nbl vmidb vddb 0 aggressor
xagr_a r_sa nar vmidb vddb 0 aggressor
xagr_b r_sb nbr vmidb vddb 0 aggressor

* receive word registers in the logic, about 2 fF each
cl_l_q0 l_q0 0 2f
cl_l_q1 l_q1 0 2f
cl_l_q2 l_q2 0 2f
cl_l_q3 l_q3 0 2f
cl_l_own0 l_own0 0 2f
cl_l_own1 l_own1 0 2f
cl_l_own2 l_own2 0 2f
cl_l_own3 l_own3 0 2f
cl_r_q0 r_q0 0 2f
cl_r_q1 r_q1 0 2f
cl_r_q2 r_q2 0 2f
cl_r_q3 r_q3 0 2f
cl_r_own0 r_own0 0 2f
cl_r_own1 r_own1 0 2f
cl_r_own2 r_own2 0 2f
cl_r_own3 r_own3 0 2f
