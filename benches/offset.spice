* Slicer offset: the trim search through the tie switch, then each slicer's threshold
.include corner.spice
.include params.spice
.include bond.spice

vvdd vdd 0 dc {vdd}
iib vdd ib dc {ibias}

* ladder stand-ins
vrefh refh_s 0 dc {refh_dc}
rrefh refh_s refh {ladder_r}
xcrefh refh 0 cap_cmim w=25.8u l=25.8u           $ the ladder's 1 pF decoupling
vrefl refl_s 0 dc {refl_dc}
rrefl refl_s refl {ladder_r}
xcrefl refl 0 cap_cmim w=25.8u l=25.8u
vvmid vmid_s 0 dc {vdd/2}
rvmid vmid_s vmid {ladder_r}
xcvmid vmid 0 cap_cmim w=25.8u l=25.8u

* own driver side, which also moves the node through C_D once the tie is open
vtxp txp_s 0 pwl(0 {vdd})
rtxp txp_s txp {driver_r}

* tie and fast leg controls
vtie_h tie_h_s 0 pwl(0 {vdd})
rtie_h tie_h_s tie_h {logic_r}
vtie_l tie_l_s 0 pwl(0 0)
rtie_l tie_l_s tie_l {logic_r}
vfast fast_s 0 dc 0
rfast fast_s fast {logic_r}

* evaluation pulses, phase 1 one UI after phase 0
vev0 ev0_s 0 pulse(0 {vdd} {ev_first} {ev_edge} {ev_edge} {ev_width - ev_edge} {2*ui})
rev0 ev0_s ev0 {clock_r}
vev1 ev1_s 0 pulse(0 {vdd} {ev_first + ui} {ev_edge} {ev_edge} {ev_width - ev_edge} {2*ui})
rev1 ev1_s ev1 {clock_r}

* the node's share of the bond, with the far die's driver and the neighbours held
xbond pad pad_far na nb na_far nb_far bond_data cnode={cnode}
xcd_far pad_far 0 cap_cmim w=11.5u l=11.5u        $ the far die's driving capacitor

* trims, all at code 0 until the search sets them
vtn0_0 tn0_0_s 0 pwl(0 0)
rtn0_0 tn0_0_s tn0_0 {logic_r}
vtn0_1 tn0_1_s 0 pwl(0 0)
rtn0_1 tn0_1_s tn0_1 {logic_r}
vtn0_2 tn0_2_s 0 pwl(0 0)
rtn0_2 tn0_2_s tn0_2 {logic_r}
vtn0_3 tn0_3_s 0 pwl(0 0)
rtn0_3 tn0_3_s tn0_3 {logic_r}
vtn0_4 tn0_4_s 0 pwl(0 0)
rtn0_4 tn0_4_s tn0_4 {logic_r}
vtn0_5 tn0_5_s 0 pwl(0 0)
rtn0_5 tn0_5_s tn0_5 {logic_r}
vtn1_0 tn1_0_s 0 pwl(0 0)
rtn1_0 tn1_0_s tn1_0 {logic_r}
vtn1_1 tn1_1_s 0 pwl(0 0)
rtn1_1 tn1_1_s tn1_1 {logic_r}
vtn1_2 tn1_2_s 0 pwl(0 0)
rtn1_2 tn1_2_s tn1_2 {logic_r}
vtn1_3 tn1_3_s 0 pwl(0 0)
rtn1_3 tn1_3_s tn1_3 {logic_r}
vtn1_4 tn1_4_s 0 pwl(0 0)
rtn1_4 tn1_4_s tn1_4 {logic_r}
vtn1_5 tn1_5_s 0 pwl(0 0)
rtn1_5 tn1_5_s tn1_5 {logic_r}
vtp0_0 tp0_0_s 0 pwl(0 0)
rtp0_0 tp0_0_s tp0_0 {logic_r}
vtp0_1 tp0_1_s 0 pwl(0 0)
rtp0_1 tp0_1_s tp0_1 {logic_r}
vtp0_2 tp0_2_s 0 pwl(0 0)
rtp0_2 tp0_2_s tp0_2 {logic_r}
vtp0_3 tp0_3_s 0 pwl(0 0)
rtp0_3 tp0_3_s tp0_3 {logic_r}
vtp0_4 tp0_4_s 0 pwl(0 0)
rtp0_4 tp0_4_s tp0_4 {logic_r}
vtp0_5 tp0_5_s 0 pwl(0 0)
rtp0_5 tp0_5_s tp0_5 {logic_r}
vtp1_0 tp1_0_s 0 pwl(0 0)
rtp1_0 tp1_0_s tp1_0 {logic_r}
vtp1_1 tp1_1_s 0 pwl(0 0)
rtp1_1 tp1_1_s tp1_1 {logic_r}
vtp1_2 tp1_2_s 0 pwl(0 0)
rtp1_2 tp1_2_s tp1_2 {logic_r}
vtp1_3 tp1_3_s 0 pwl(0 0)
rtp1_3 tp1_3_s tp1_3 {logic_r}
vtp1_4 tp1_4_s 0 pwl(0 0)
rtp1_4 tp1_4_s tp1_4 {logic_r}
vtp1_5 tp1_5_s 0 pwl(0 0)
rtp1_5 tp1_5_s tp1_5 {logic_r}

xfe txp pad vmid ib fast tie_h tie_l refh refl ev0 ev1
+ tn0_0 tn0_1 tn0_2 tn0_3 tn0_4 tn0_5 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tn1_5
+ tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tp1_5
+ qn0 qn1 qp0 qp1 vdd 0 rx_frontend

* each latch loaded as rx_pick's select loads it
xlqn0 lqn0 qn0 vdd 0 pick_load
xlqn1 lqn1 qn1 vdd 0 pick_load
xlqp0 lqp0 qp0 vdd 0 pick_load
xlqp1 lqp1 qp1 vdd 0 pick_load

.subckt pick_load y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends pick_load

* The trim switches leave the nodes between them floating while off, and without 10 Tohm from
* every node to ground the time step collapses on the reference line where a trim bit changes.
* Gear, because at the default reltol the trapezoidal rule put the thresholds 1 to 4 mV away from
* a run at reltol 1e-4, where gear stayed within 0.8 mV.
.options klu method=gear rshunt=1e13
.save v(pad) v(refh) v(refl) v(qn0) v(qn1) v(qp0) v(qp1)
.tran {tstep} {tstop} 0 {tmax}
.end
