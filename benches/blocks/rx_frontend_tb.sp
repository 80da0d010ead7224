rx_frontend link testbench
.include header.spice
.include circuits/rx_frontend.spice

* link equations, for the references and the restore level
.param cd_est={200f*cap_carea/1.5e-15} cx_est=4f
.param cs={cd_est+150f+20f+cx_est}
.param link_a={cd_est*(cs+bond_cc)/(cs*(cs+2*bond_cc))}
.param link_b={cd_est*bond_cc/(cs*(cs+2*bond_cc))}
.param v_refh={vdd/2+link_a*vdd/2} v_refl={vdd/2-link_a*vdd/2}
.param v_restore={vdd/2-(link_a+link_b)*vdd/2}

vsup vdd 0 {vdd}
iib vdd ibias 1u

* references and vmid through the ladder's source impedance
vrh rhs 0 {v_refh}
rrh rhs refh 5k
xcrh refh 0 cap_cmim w=25.8u l=25.8u
vrl rls 0 pwl(0 {v_restore} 8n {v_restore} 8.1n {v_refl})
rrl rls refl 5k
xcrl refl 0 cap_cmim w=25.8u l=25.8u
vvm vms 0 {vdd/2}
rvm vms vmid 5k
xcvm vmid 0 cap_cmim w=25.8u l=25.8u

* evaluation pulses, rising at every whole ns
ve0 e0s 0 pulse(0 {vdd} 0.975n 50p 50p 450p 2n)
ve1 e1s 0 pulse(0 {vdd} 1.975n 50p 50p 450p 2n)
re0 e0s ev0 200
re1 e1s ev1 200

* restore tie released at 3 ns, tie to RefH with both drivers at 0 after the patterns
vth ths 0 pwl(0 0 92n 0 92.05n {vdd})
vtl tls 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rth ths tie_h 200
rtl tls tie_l 200
vfast fast 0 0

* own and far drivers: own step at 30.5 ns, far step at 34.5 ns, patterns from 50 ns
vown owns 0 pwl(0 0 30.5n 0 30.55n {vdd} 50.50n {1*vdd} 50.55n {0*vdd} 51.50n {0*vdd} 51.55n {1*vdd} 52.50n {1*vdd} 52.55n {0*vdd} 55.50n {0*vdd} 55.55n {1*vdd} 56.50n {1*vdd} 56.55n {0*vdd} 60.50n {0*vdd} 60.55n {1*vdd} 62.50n {1*vdd} 62.55n {0*vdd} 65.50n {0*vdd} 65.55n {1*vdd} 66.50n {1*vdd} 66.55n {0*vdd} 70.50n {0*vdd} 70.55n {1*vdd} 71.50n {1*vdd} 71.55n {0*vdd} 75.50n {0*vdd} 75.55n {1*vdd} 77.50n {1*vdd} 77.55n {0*vdd} 79.50n {0*vdd} 79.55n {1*vdd} 80.50n {1*vdd} 80.55n {0*vdd} 83.50n {0*vdd} 83.55n {1*vdd} 84.50n {1*vdd} 84.55n {0*vdd} 88.50n {0*vdd} 88.55n {1*vdd} 89.5n {1*vdd} 89.55n 0)
vfar fars 0 pwl(0 0 34.5n 0 34.55n {vdd} 55.50n {1*vdd} 55.55n {0*vdd} 59.50n {0*vdd} 59.55n {1*vdd} 64.50n {1*vdd} 64.55n {0*vdd} 66.50n {0*vdd} 66.55n {1*vdd} 67.50n {1*vdd} 67.55n {0*vdd} 68.50n {0*vdd} 68.55n {1*vdd} 69.50n {1*vdd} 69.55n {0*vdd} 70.50n {0*vdd} 70.55n {1*vdd} 72.50n {1*vdd} 72.55n {0*vdd} 74.50n {0*vdd} 74.55n {1*vdd} 79.50n {1*vdd} 79.55n {0*vdd} 81.50n {0*vdd} 81.55n {1*vdd} 83.50n {1*vdd} 83.55n {0*vdd} 85.50n {0*vdd} 85.55n {1*vdd} 89.5n {1*vdd} 89.55n 0)
rown owns owni 200
rfar fars fari 200
xdrv owni txp vdd 0 bench_driver
xdrvf fari txpf vdd 0 bench_driver

* node: bond ground share less the slicer inputs, two held neighbours, coupling to the far node
cnode pad 0 138f
cnb pad 0 20f
ccc pad farn {bond_cc}

* far node: its own C_D, 150 fF with its slicers, two neighbours, bench-only DC path
xcdf txpf farn cap_cmim w=11.5u l=11.5u
cfar farn 0 170f
rfarh farn vmid 100meg

* trim at code 0, except phase 0 N, which toggles between 0 and sign 0 magnitude 31
vtt tts 0 pwl(0 0 36.25n 0 36.3n {vdd} 40.25n {vdd} 40.3n 0 44.25n 0 44.3n {vdd} 48.25n {vdd} 48.3n 0)
rtt tts ttog 1k
xdut txp pad vmid ibias fast tie_h tie_l refh refl ev0 ev1 ttog ttog ttog ttog ttog 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 qn0 qn1 qp0 qp1 vdd 0 rx_frontend
xlqn0 qn0 lqn0 vdd 0 bench_inv
xlqn1 qn1 lqn1 vdd 0 bench_inv
xlqp0 qp0 lqp0 vdd 0 bench_inv
xlqp1 qp1 lqp1 vdd 0 bench_inv

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inv

* two inverters, about 100 ohm out
.subckt bench_driver in out vdd vss
xn1 m in vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1 m in vdd vdd sg13_lv_pmos w=3u l=0.13u
xn2 out m vss vss sg13_lv_nmos w=8u l=0.13u
xp2 out m vdd vdd sg13_lv_pmos w=16u l=0.13u
.ends bench_driver

.control
set noaskquit
let half = @vsup[dc]/2

* slicer input capacitance: the four slicers alone, charge over two clock periods of a 20 mV ramp
* less that of two flat periods, which carries the clock kicks, at the RefH and the RefL level
circbyline slicer input charge
circbyline .include header.spice
circbyline .include circuits/rx_frontend.spice
circbyline .param cd_est={200f*cap_carea/1.5e-15} cx_est=4f
circbyline .param cs={cd_est+150f+20f+cx_est}
circbyline .param link_a={cd_est*(cs+bond_cc)/(cs*(cs+2*bond_cc))}
circbyline .param v_refh={vdd/2+link_a*vdd/2} v_refl={vdd/2-link_a*vdd/2}
circbyline vsup vdd 0 {vdd}
circbyline vrh refh 0 {v_refh}
circbyline vrl refl 0 {v_refl}
circbyline ve0 e0s 0 pulse(0 {vdd} 0.975n 50p 50p 450p 2n)
circbyline ve1 e1s 0 pulse(0 {vdd} 1.975n 50p 50p 450p 2n)
circbyline re0 e0s ev0 200
circbyline re1 e1s ev1 200
circbyline vcm cms 0 pwl(0 {v_refh} 5.5n {v_refh} 9.5n {v_refh+0.02} 10.5n {v_refl} 15.5n {v_refl} 19.5n {v_refl+0.02})
circbyline vsense cms cmi 0
circbyline xn0 cmi refh ev0 0 0 0 0 0 0 q0 vdd 0 rx_frontend_slicer_n
circbyline xn1 cmi refh ev1 0 0 0 0 0 0 q1 vdd 0 rx_frontend_slicer_n
circbyline xp0 cmi refl ev0 eb0 0 0 0 0 0 0 q2 vdd 0 rx_frontend_slicer_p
circbyline xp1 cmi refl ev1 eb1 0 0 0 0 0 0 q3 vdd 0 rx_frontend_slicer_p
circbyline xi0n eb0 ev0 0 0 sg13_lv_nmos w=1u l=0.13u
circbyline xi0p eb0 ev0 vdd vdd sg13_lv_pmos w=2u l=0.13u
circbyline xi1n eb1 ev1 0 0 sg13_lv_nmos w=1u l=0.13u
circbyline xi1p eb1 ev1 vdd vdd sg13_lv_pmos w=2u l=0.13u
circbyline xl0n l0 q0 0 0 sg13_lv_nmos w=1u l=0.13u
circbyline xl0p l0 q0 vdd vdd sg13_lv_pmos w=2u l=0.13u
circbyline xl1n l1 q1 0 0 sg13_lv_nmos w=1u l=0.13u
circbyline xl1p l1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
circbyline xl2n l2 q2 0 0 sg13_lv_nmos w=1u l=0.13u
circbyline xl2p l2 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u
circbyline xl3n l3 q3 0 0 sg13_lv_nmos w=1u l=0.13u
circbyline xl3p l3 q3 vdd vdd sg13_lv_pmos w=2u l=0.13u
circbyline .end
tran 5p 19.5n
let isl = i(vsense)
meas tran qh0 integ isl from=1.5n to=5.5n
meas tran qh integ isl from=5.5n to=9.5n
meas tran ql0 integ isl from=11.5n to=15.5n
meas tran ql integ isl from=15.5n to=19.5n
let slicer_hi_ff = 1e15*(qh - qh0)/0.02
let slicer_lo_ff = 1e15*(ql - ql0)/0.02
let slicer_in_ff = (slicer_hi_ff + slicer_lo_ff)/2
echo "slicer_hi_ff = $&slicer_hi_ff"
echo "slicer_lo_ff = $&slicer_lo_ff"
echo "slicer_in_ff = $&slicer_in_ff"
let cn = 150e-15 - slicer_in_ff*1e-15
let node_total_ff = 1e15*cn + slicer_in_ff
let bond_share_ff = 1e15*cn
echo "bond_share_ff = $&bond_share_ff"

* link run
setcirc 2
alter cnode = $&cn
tran 20p 114n

* tie settling to within 1 mV
let dh = v(pad) - v(refh)
meas tran t_tie_h when dh=-0.001 rise=1 from=92n
let tie_settle_ns = (t_tie_h - 92.05e-9)*1e9
echo "tie_settle_ns = $&tie_settle_ns"

* start-up: after the release the node must stay at the restore level, both drivers at 0
meas tran v_rel find v(pad) at=2.9n
meas tran v_max max v(pad) from=3.1n to=30n
meas tran v_min min v(pad) from=3.1n to=30n
meas tran v_restore_line find v(refl) at=2.9n
let restore_mv = 1000*(v_rel - v_restore_line)
echo "restore_mv = $&restore_mv"
let startup_err_mv = 1000*max(abs(v_max - v_rel), abs(v_min - v_rel))
echo "startup_err_mv = $&startup_err_mv"

* own echo and far step, node at the same clock phase before and after
meas tran v_o0 find v(pad) at=29.9n
meas tran v_o1 find v(pad) at=31.9n
let own_echo_mv = 1000*(v_o1 - v_o0)
echo "own_echo_mv = $&own_echo_mv"
meas tran v_f0 find v(pad) at=33.9n
meas tran v_f1 find v(pad) at=35.9n
let far_step_mv = 1000*(v_f1 - v_f0)
echo "far_step_mv = $&far_step_mv"

* kickback: node at phase 1 sampling after phase 0 decided 0 (trim sign 0, 31) and 1 (code 0)
meas tran k1a find v(pad) at=38n
meas tran k1b find v(pad) at=40n
meas tran k0a find v(pad) at=42n
meas tran k0b find v(pad) at=44n
meas tran s0a find v(pad) at=37n
meas tran q1d find v(qn0) at=37.8n
meas tran q0d find v(qn0) at=41.8n
let kick_dep_mv = 1000*abs((k1a + k1b)/2 - (k0a + k0b)/2)
let kick_phase_mv = 1000*abs(k1a - s0a)
let kickback_mv = max(kick_dep_mv, kick_phase_mv)
echo "kick_dep_mv = $&kick_dep_mv"
echo "kick_phase_mv = $&kick_phase_mv"
echo "kickback_mv = $&kickback_mv"
let kick_flip_ok = (q1d lt half)*(q0d gt half)
echo "kick_flip_ok = $&kick_flip_ok"

* decisions against the patterns, 0.8 ns after each sampling instant
let errors = 0
let checked = 0
meas tran n1 find v(qn0) at=51.8n
meas tran p1 find v(qp0) at=51.8n
let errors = errors + abs((n1 gt half) - 0) + abs((p1 gt half) - 1)
let checked = checked + 2
meas tran n2 find v(qn1) at=52.8n
meas tran p2 find v(qp1) at=52.8n
let errors = errors + abs((n2 gt half) - 1) + abs((p2 gt half) - 1)
let checked = checked + 2
meas tran n3 find v(qn0) at=53.8n
meas tran p3 find v(qp0) at=53.8n
let errors = errors + abs((n3 gt half) - 0) + abs((p3 gt half) - 1)
let checked = checked + 2
meas tran n4 find v(qn1) at=54.8n
meas tran p4 find v(qp1) at=54.8n
let errors = errors + abs((n4 gt half) - 0) + abs((p4 gt half) - 1)
let checked = checked + 2
meas tran n5 find v(qn0) at=55.8n
meas tran p5 find v(qp0) at=55.8n
let errors = errors + abs((n5 gt half) - 0) + abs((p5 gt half) - 1)
let checked = checked + 2
meas tran n6 find v(qn1) at=56.8n
meas tran p6 find v(qp1) at=56.8n
let errors = errors + abs((n6 gt half) - 0) + abs((p6 gt half) - 1)
let checked = checked + 2
meas tran n7 find v(qn0) at=57.8n
meas tran p7 find v(qp0) at=57.8n
let errors = errors + abs((n7 gt half) - 0) + abs((p7 gt half) - 0)
let checked = checked + 2
meas tran n8 find v(qn1) at=58.8n
meas tran p8 find v(qp1) at=58.8n
let errors = errors + abs((n8 gt half) - 0) + abs((p8 gt half) - 0)
let checked = checked + 2
meas tran n9 find v(qn0) at=59.8n
meas tran p9 find v(qp0) at=59.8n
let errors = errors + abs((n9 gt half) - 0) + abs((p9 gt half) - 0)
let checked = checked + 2
meas tran n10 find v(qn1) at=60.8n
meas tran p10 find v(qp1) at=60.8n
let errors = errors + abs((n10 gt half) - 0) + abs((p10 gt half) - 1)
let checked = checked + 2
meas tran n11 find v(qn0) at=61.8n
meas tran p11 find v(qp0) at=61.8n
let errors = errors + abs((n11 gt half) - 1) + abs((p11 gt half) - 1)
let checked = checked + 2
meas tran n12 find v(qn1) at=62.8n
meas tran p12 find v(qp1) at=62.8n
let errors = errors + abs((n12 gt half) - 1) + abs((p12 gt half) - 1)
let checked = checked + 2
meas tran n13 find v(qn0) at=63.8n
meas tran p13 find v(qp0) at=63.8n
let errors = errors + abs((n13 gt half) - 0) + abs((p13 gt half) - 1)
let checked = checked + 2
meas tran n14 find v(qn1) at=64.8n
meas tran p14 find v(qp1) at=64.8n
let errors = errors + abs((n14 gt half) - 0) + abs((p14 gt half) - 1)
let checked = checked + 2
meas tran n15 find v(qn0) at=65.8n
meas tran p15 find v(qp0) at=65.8n
let errors = errors + abs((n15 gt half) - 0) + abs((p15 gt half) - 0)
let checked = checked + 2
meas tran n16 find v(qn1) at=66.8n
meas tran p16 find v(qp1) at=66.8n
let errors = errors + abs((n16 gt half) - 0) + abs((p16 gt half) - 1)
let checked = checked + 2
meas tran n17 find v(qn0) at=67.8n
meas tran p17 find v(qp0) at=67.8n
let errors = errors + abs((n17 gt half) - 0) + abs((p17 gt half) - 1)
let checked = checked + 2
meas tran n18 find v(qn1) at=68.8n
meas tran p18 find v(qp1) at=68.8n
let errors = errors + abs((n18 gt half) - 0) + abs((p18 gt half) - 0)
let checked = checked + 2
meas tran n19 find v(qn0) at=69.8n
meas tran p19 find v(qp0) at=69.8n
let errors = errors + abs((n19 gt half) - 0) + abs((p19 gt half) - 1)
let checked = checked + 2
meas tran n20 find v(qn1) at=70.8n
meas tran p20 find v(qp1) at=70.8n
let errors = errors + abs((n20 gt half) - 0) + abs((p20 gt half) - 0)
let checked = checked + 2
meas tran n21 find v(qn0) at=71.8n
meas tran p21 find v(qp0) at=71.8n
let errors = errors + abs((n21 gt half) - 1) + abs((p21 gt half) - 1)
let checked = checked + 2
meas tran n22 find v(qn1) at=72.8n
meas tran p22 find v(qp1) at=72.8n
let errors = errors + abs((n22 gt half) - 0) + abs((p22 gt half) - 1)
let checked = checked + 2
meas tran n23 find v(qn0) at=73.8n
meas tran p23 find v(qp0) at=73.8n
let errors = errors + abs((n23 gt half) - 0) + abs((p23 gt half) - 0)
let checked = checked + 2
meas tran n24 find v(qn1) at=74.8n
meas tran p24 find v(qp1) at=74.8n
let errors = errors + abs((n24 gt half) - 0) + abs((p24 gt half) - 0)
let checked = checked + 2
meas tran n25 find v(qn0) at=75.8n
meas tran p25 find v(qp0) at=75.8n
let errors = errors + abs((n25 gt half) - 0) + abs((p25 gt half) - 1)
let checked = checked + 2
meas tran n26 find v(qn1) at=76.8n
meas tran p26 find v(qp1) at=76.8n
let errors = errors + abs((n26 gt half) - 1) + abs((p26 gt half) - 1)
let checked = checked + 2
meas tran n27 find v(qn0) at=77.8n
meas tran p27 find v(qp0) at=77.8n
let errors = errors + abs((n27 gt half) - 1) + abs((p27 gt half) - 1)
let checked = checked + 2
meas tran n28 find v(qn1) at=78.8n
meas tran p28 find v(qp1) at=78.8n
let errors = errors + abs((n28 gt half) - 0) + abs((p28 gt half) - 1)
let checked = checked + 2
meas tran n29 find v(qn0) at=79.8n
meas tran p29 find v(qp0) at=79.8n
let errors = errors + abs((n29 gt half) - 0) + abs((p29 gt half) - 1)
let checked = checked + 2
meas tran n30 find v(qn1) at=80.8n
meas tran p30 find v(qp1) at=80.8n
let errors = errors + abs((n30 gt half) - 0) + abs((p30 gt half) - 1)
let checked = checked + 2
meas tran n31 find v(qn0) at=81.8n
meas tran p31 find v(qp0) at=81.8n
let errors = errors + abs((n31 gt half) - 0) + abs((p31 gt half) - 0)
let checked = checked + 2
meas tran n32 find v(qn1) at=82.8n
meas tran p32 find v(qp1) at=82.8n
let errors = errors + abs((n32 gt half) - 0) + abs((p32 gt half) - 1)
let checked = checked + 2
meas tran n33 find v(qn0) at=83.8n
meas tran p33 find v(qp0) at=83.8n
let errors = errors + abs((n33 gt half) - 0) + abs((p33 gt half) - 1)
let checked = checked + 2
meas tran n34 find v(qn1) at=84.8n
meas tran p34 find v(qp1) at=84.8n
let errors = errors + abs((n34 gt half) - 0) + abs((p34 gt half) - 1)
let checked = checked + 2
meas tran n35 find v(qn0) at=85.8n
meas tran p35 find v(qp0) at=85.8n
let errors = errors + abs((n35 gt half) - 0) + abs((p35 gt half) - 0)
let checked = checked + 2
meas tran n36 find v(qn1) at=86.8n
meas tran p36 find v(qp1) at=86.8n
let errors = errors + abs((n36 gt half) - 0) + abs((p36 gt half) - 1)
let checked = checked + 2
meas tran n37 find v(qn0) at=87.8n
meas tran p37 find v(qp0) at=87.8n
let errors = errors + abs((n37 gt half) - 0) + abs((p37 gt half) - 1)
let checked = checked + 2
meas tran n38 find v(qn1) at=88.8n
meas tran p38 find v(qp1) at=88.8n
let errors = errors + abs((n38 gt half) - 0) + abs((p38 gt half) - 1)
let checked = checked + 2
meas tran n39 find v(qn0) at=89.8n
meas tran p39 find v(qp0) at=89.8n
let errors = errors + abs((n39 gt half) - 1) + abs((p39 gt half) - 1)
let checked = checked + 2
echo "decisions_checked = $&checked"
echo "decision_errors = $&errors"
.endc
.end
