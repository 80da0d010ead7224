* Receiver front end: driving capacitor, floating node, clamp, tie switch and four trimmed slicers

* NMOS-input StrongARM against ref, q = 1 when inp > ref
.subckt rx_frontend_slicer_n inp ref ev t0 t1 t2 t3 t4 t5 q vdd vss
xtail tail ev vss vss sg13_lv_nmos w=4u l=0.13u          $ splits the outputs in 185 ps at tt, 2u took 240
xinp pa inp tail vss sg13_lv_nmos w=2u l=0.13u           $ offset budget assumes 2/0.13
xinr pb ref tail vss sg13_lv_nmos w=2u l=0.13u           $ matches xinp
xcna outa outb pa vss sg13_lv_nmos w=1u l=0.13u
xcnb outb outa pb vss sg13_lv_nmos w=1u l=0.13u
xcpa outa outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xcpb outb outa vdd vdd sg13_lv_pmos w=1u l=0.13u
xpoa outa ev vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpob outb ev vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xppa pa ev vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xppb pb ev vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* offset trim
* Binary-weighted copies of the reference device switched in on one side. Extra current on
* the ref side raises the threshold, so sign 0 picks side b.
xsgn sb t5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsgp sb t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xsa0 pa t0 ya0 vss sg13_lv_nmos w=0.15u l=0.13u
xwa0 ya0 ref ta vss sg13_lv_nmos w=0.15u l=0.6u
xsa1 pa t1 ya1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xwa1 ya1 ref ta vss sg13_lv_nmos w=0.15u l=0.6u m=2
xsa2 pa t2 ya2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xwa2 ya2 ref ta vss sg13_lv_nmos w=0.15u l=0.6u m=4
xsa3 pa t3 ya3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xwa3 ya3 ref ta vss sg13_lv_nmos w=0.15u l=0.6u m=8
xsa4 pa t4 ya4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xwa4 ya4 ref ta vss sg13_lv_nmos w=0.15u l=0.6u m=16
xga ta t5 tail vss sg13_lv_nmos w=1u l=0.13u
xsb0 pb t0 yb0 vss sg13_lv_nmos w=0.15u l=0.13u
xwb0 yb0 ref tb vss sg13_lv_nmos w=0.15u l=0.6u
xsb1 pb t1 yb1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xwb1 yb1 ref tb vss sg13_lv_nmos w=0.15u l=0.6u m=2
xsb2 pb t2 yb2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xwb2 yb2 ref tb vss sg13_lv_nmos w=0.15u l=0.6u m=4
xsb3 pb t3 yb3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xwb3 yb3 ref tb vss sg13_lv_nmos w=0.15u l=0.6u m=8
xsb4 pb t4 yb4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xwb4 yb4 ref tb vss sg13_lv_nmos w=0.15u l=0.6u m=16
xgb tb sb tail vss sg13_lv_nmos w=1u l=0.13u

* output buffers
* The latch must not load outa and outb directly: its input capacitance depends on the
* stored bit and gave the slicer a hysteresis of more than 8 mV.
xban a outa vss vss sg13_lv_nmos w=0.15u l=0.13u
xbap a outa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbbn b outb vss vss sg13_lv_nmos w=0.15u l=0.13u
xbbp b outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* NOR latch, a rises when inp wins
xl1p1 l1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xl1p2 qb q l1 vdd sg13_lv_pmos w=1.2u l=0.13u
xl1n1 qb a vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1n2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2p1 l2 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xl2p2 q qb l2 vdd sg13_lv_pmos w=1.2u l=0.13u
xl2n1 q b vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2n2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_outa outa vss 1f     $ estimated wire load
cw_outb outb vss 1f     $ estimated wire load
cw_a a vss 1f           $ estimated wire load
cw_b b vss 1f           $ estimated wire load
cw_q q vss 2f           $ estimated wire load
cw_qb qb vss 1f         $ estimated wire load
.ends rx_frontend_slicer_n

* PMOS-input double-tail comparator against ref, q = 1 when inp > ref
* A PMOS StrongARM latch has no overdrive left at ss_cold (1.14 V against both thresholds), so the
* PMOS pair only integrates and an NMOS-tailed latch regenerates.
.subckt rx_frontend_slicer_p inp ref ev evb t0 t1 t2 t3 t4 t5 q vdd vss
xtail tail evb vdd vdd sg13_lv_pmos w=4u l=0.13u         $ input stage, integrates in about 100 ps
xinp pa inp tail vdd sg13_lv_pmos w=2u l=0.13u           $ offset budget assumes 2/0.13
xinr pb ref tail vdd sg13_lv_pmos w=2u l=0.13u           $ matches xinp
xrpa pa evb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrpb pb evb vss vss sg13_lv_nmos w=0.3u l=0.13u

* latch, released by the faster integrating node
xltail ltail ev vss vss sg13_lv_nmos w=2u l=0.13u
xcna outa outb ltail vss sg13_lv_nmos w=1u l=0.13u
xcnb outb outa ltail vss sg13_lv_nmos w=1u l=0.13u
xcpa outa outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xcpb outb outa vdd vdd sg13_lv_pmos w=1u l=0.13u
xhoa outa pb vdd vdd sg13_lv_pmos w=1u l=0.13u
xhob outb pa vdd vdd sg13_lv_pmos w=1u l=0.13u

* offset trim
* Binary-weighted copies of the reference device switched in on one side. Extra current on
* the inp side raises the threshold, so sign 0 picks side a. The magnitude bits switch the
* gates between ref and vdd, because an NMOS switch in the drain would cut off below the
* level at which the latch is released. Note that in this double-tail stage the full code
* moves the threshold by only about 3 mV at tt, which is far short of the 45 mV needed.
xsgn sb t5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xsgp sb t5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn0 g0 t0 ref vss sg13_lv_nmos w=0.15u l=0.13u
xmp0 g0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn1 g1 t1 ref vss sg13_lv_nmos w=0.15u l=0.13u
xmp1 g1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn2 g2 t2 ref vss sg13_lv_nmos w=0.15u l=0.13u
xmp2 g2 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn3 g3 t3 ref vss sg13_lv_nmos w=0.15u l=0.13u
xmp3 g3 t3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn4 g4 t4 ref vss sg13_lv_nmos w=0.15u l=0.13u
xmp4 g4 t4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xwa0 pa g0 ta vdd sg13_lv_pmos w=0.15u l=0.3u
xwa1 pa g1 ta vdd sg13_lv_pmos w=0.15u l=0.3u m=2
xwa2 pa g2 ta vdd sg13_lv_pmos w=0.15u l=0.3u m=4
xwa3 pa g3 ta vdd sg13_lv_pmos w=0.15u l=0.3u m=8
xwa4 pa g4 ta vdd sg13_lv_pmos w=0.15u l=0.3u m=16
xga ta t5 tail vdd sg13_lv_pmos w=1u l=0.13u
xwb0 pb g0 tb vdd sg13_lv_pmos w=0.15u l=0.3u
xwb1 pb g1 tb vdd sg13_lv_pmos w=0.15u l=0.3u m=2
xwb2 pb g2 tb vdd sg13_lv_pmos w=0.15u l=0.3u m=4
xwb3 pb g3 tb vdd sg13_lv_pmos w=0.15u l=0.3u m=8
xwb4 pb g4 tb vdd sg13_lv_pmos w=0.15u l=0.3u m=16
xgb tb sb tail vdd sg13_lv_pmos w=1u l=0.13u

* output buffers
xban a outa vss vss sg13_lv_nmos w=0.15u l=0.13u
xbap a outa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbbn b outb vss vss sg13_lv_nmos w=0.15u l=0.13u
xbbp b outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* NOR latch, a rises when inp wins
xl1p1 l1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xl1p2 qb q l1 vdd sg13_lv_pmos w=1.2u l=0.13u
xl1n1 qb a vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1n2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2p1 l2 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xl2p2 q qb l2 vdd sg13_lv_pmos w=1.2u l=0.13u
xl2n1 q b vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2n2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_outa outa vss 1f     $ estimated wire load
cw_outb outb vss 1f     $ estimated wire load
cw_a a vss 1f           $ estimated wire load
cw_b b vss 1f           $ estimated wire load
cw_q q vss 2f           $ estimated wire load
cw_qb qb vss 1f         $ estimated wire load
.ends rx_frontend_slicer_p

.subckt rx_frontend txp pad vmid ibias fast tie_h tie_l refh refl ev0 ev1 tn0_0 tn0_1 tn0_2 tn0_3 tn0_4 tn0_5 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tn1_5 tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tp1_5 qn0 qn1 qp0 qp1 vdd vss

* driving capacitor
xcd txp pad cap_cmim w=11.5u l=11.5u                     $ 200 fF

* slicers
xsn0 pad refh ev0 tn0_0 tn0_1 tn0_2 tn0_3 tn0_4 tn0_5 qn0 vdd vss rx_frontend_slicer_n
xsn1 pad refh ev1 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tn1_5 qn1 vdd vss rx_frontend_slicer_n
xsp0 pad refl ev0 evb0 tp0_0 tp0_1 tp0_2 tp0_3 tp0_4 tp0_5 qp0 vdd vss rx_frontend_slicer_p
xsp1 pad refl ev1 evb1 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tp1_5 qp1 vdd vss rx_frontend_slicer_p
xe0n evb0 ev0 vss vss sg13_lv_nmos w=1u l=0.13u           $ PMOS tail and resets in 40 ps
xe0p evb0 ev0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xe1n evb1 ev1 vss vss sg13_lv_nmos w=1u l=0.13u
xe1p evb1 ev1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* tie switch
* The PMOS carries the RefH tie and the NMOS the RefL tie, the other device only helps.
xthn pad tie_h refh vss sg13_lv_nmos w=0.15u l=0.13u
xthp pad tie_hb refh vdd sg13_lv_pmos w=2u l=0.13u      $ settles the RefH tie in 20 ns at ss
xtln pad tie_l refl vss sg13_lv_nmos w=0.5u l=0.13u     $ settles the RefL tie in 20 ns at ss
xtlp pad tie_lb refl vdd sg13_lv_pmos w=0.15u l=0.13u
xihn tie_hb tie_h vss vss sg13_lv_nmos w=0.15u l=0.13u
xihp tie_hb tie_h vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xiln tie_lb tie_l vss vss sg13_lv_nmos w=0.15u l=0.13u
xilp tie_lb tie_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* fast clamp leg
* The rppd hangs behind the switch, so its parasitic only loads the node while fast is high.
xfn pad fast fr vss sg13_lv_nmos w=0.15u l=0.13u
xfp pad fastb fr vdd sg13_lv_pmos w=0.15u l=0.13u
xifn fastb fast vss vss sg13_lv_nmos w=0.15u l=0.13u
xifp fastb fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrf fr vmid vss rppd w=0.5u l=600u                       $ tau near 150 ns

* slow clamp leg
* Each pair splits one bias current between a device from the node and a device from a tap outside a
* class centre, so the node's share grows as e^(distance past the tap / Ut). The pull-up pair sees
* the node only in class 0 and the pull-down pair only in class 1, so under data the two balance
* when the classes sit symmetrically about vmid, whatever the echo, far step or temperature. su and
* sd hold each pair's gate at its average over some 100 bits.
* The NMOS pair's gates sit one Vgs below su (xuf). At ff and 125 C an lv NMOS passes a few nA at zero
* Vgs, so with its gate at su xuu drew that much out of the node in class 1 and the zero fell 14 mV.
* xuf only sinks its 40 nA, so the node's edges coupled through xuu pumped ug upwards and moved the
* zero 3 mV down at tt and ss_hot until ug carried 10 fF.
xuu su ug pad vss sg13_lv_nmos w=0.3u l=4u      $ area for matching in length, since width adds junction on the node
xut su ug tpl vss sg13_lv_nmos w=0.3u l=4u      $ matches xuu
xuf vdd su ug vss sg13_lv_nmos w=0.3u l=4u      $ shifts 140 mV at ff_hot_low, 400 mV at ss_cold
xkug ug vss cap_cmim w=2.6u l=2.6u              $ 10 fF
xksu su vss cap_cmim w=2.6u l=2.6u              $ 10 fF, settles over about 100 ns
xdd sd sd pad vdd sg13_lv_pmos w=1u l=1.5u      $ its channel charge loads the node in class 1, so only 1.5 times longer
xdt sd sd tph vdd sg13_lv_pmos w=1u l=1.5u      $ matches xdd
xksd sd vss cap_cmim w=2.6u l=2.6u              $ as xksu

* taps at vmid +- VDD/4
* Sixteen equal 30 kohm units, 2.5 uA a string. With the taps outside the class centres each pair
* works on the tail of its exponential, where the zero moves least with the ratio of the two pair
* currents. The units are large because their mismatch moves the taps' midpoint and so the zero.
xta1 vdd th1 vss rhigh w=1u l=20u
xta2 th1 th2 vss rhigh w=1u l=20u
xta3 th2 th3 vss rhigh w=1u l=20u
xta4 th3 tph vss rhigh w=1u l=20u
xta5 tph th5 vss rhigh w=1u l=20u
xta6 th5 th6 vss rhigh w=1u l=20u
xta7 th6 th7 vss rhigh w=1u l=20u
xta8 th7 vmid vss rhigh w=1u l=20u
xtb1 vmid tl7 vss rhigh w=1u l=20u
xtb2 tl7 tl6 vss rhigh w=1u l=20u
xtb3 tl6 tl5 vss rhigh w=1u l=20u
xtb4 tl5 tpl vss rhigh w=1u l=20u
xtb5 tpl tl3 vss rhigh w=1u l=20u
xtb6 tl3 tl2 vss rhigh w=1u l=20u
xtb7 tl2 tl1 vss rhigh w=1u l=20u
xtb8 tl1 vss vss rhigh w=1u l=20u

* pair currents, about 6.5 nA each
* The ratio of the two currents moves the zero, so xb3/xb4 and xb5/xb6 are large for matching. The sink
* is cascoded, because in this kit an NMOS gains about 7% of current per 0.2 V of drain even at 16 um.
xb0 ibias ibias vss vss sg13_lv_nmos w=0.5u l=4u m=25   $ takes ibias
xb1 pd ibias vss vss sg13_lv_nmos w=0.5u l=4u     $ ibias / 25
xb2 pd pd vdd vdd sg13_lv_pmos w=0.5u l=8u m=8    $ long, so su and nc get equal currents
xb3 su pd vdd vdd sg13_lv_pmos w=1u l=16u         $ pull-up pair, 16 um2 for matching at xb2's W/L
xb4 nc pd vdd vdd sg13_lv_pmos w=1u l=16u         $ sink reference
xb5c nc nc nd vss sg13_lv_nmos w=0.5u l=1u        $ stacked on xb5 to bias the cascode
xb5 nd nd vss vss sg13_lv_nmos w=1u l=32u         $ sink reference diode, 32 um2 for matching
xb6 sx nd vss vss sg13_lv_nmos w=1u l=32u         $ copies xb5
xb6c sd nc sx vss sg13_lv_nmos w=0.5u l=1u        $ holds sx at nd
xb7 ug ibias vss vss sg13_lv_nmos w=0.5u l=4u     $ ibias / 25 for xuf

cw_pad pad vss 1f       $ estimated wire load
cw_evb0 evb0 vss 2f     $ estimated wire load
cw_evb1 evb1 vss 2f     $ estimated wire load
.ends rx_frontend
