rx_frontend clamp and node capacitance testbench
.include header.spice
.include circuits/rx_frontend.spice

.param v_hi={vdd/2+0.22*vdd} v_lo={vdd/2-0.22*vdd}

vsup vdd 0 {vdd}
iib vdd ibias 1u
vvm vms 0 {vdd/2}
rvm vms vmid 5k
xcvm vmid 0 cap_cmim w=25.8u l=25.8u
vrh refh 0 {v_hi}
vrl refl 0 {v_lo}
cbond bx 0 {bond_cc}
rbx bx 0 1

* clocks for the charge runs, held low for the DC sweeps
ve0 e0s 0 pulse(0 {vdd} 0.975n 50p 50p 450p 2n)
ve1 e1s 0 pulse(0 {vdd} 1.975n 50p 50p 450p 2n)
re0 e0s ev0 200
re1 e1s ev1 200
vfast fasts 0 0
rfast fasts fast 200

* pad forced, txp held by a source that collects the C_D charge
vtxp txp 0 0
vpad pad 0 pwl(0 {v_hi} 5.5n {v_hi} 9.5n {v_hi+0.02} 10.5n {v_lo} 15.5n {v_lo} 19.5n {v_lo+0.02})
xdut txp pad vmid ibias fast 0 0 refh refl ev0 ev1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 qn0 qn1 qp0 qp1 vdd 0 rx_frontend
xl0 qn0 l0 vdd 0 bench_inv
xl1 qn1 l1 vdd 0 bench_inv
xl2 qp0 l2 vdd 0 bench_inv
xl3 qp1 l3 vdd 0 bench_inv

* the four slicers alone on the same waveform
vgrp grp 0 pwl(0 {v_hi} 5.5n {v_hi} 9.5n {v_hi+0.02} 10.5n {v_lo} 15.5n {v_lo} 19.5n {v_lo+0.02})
xg0 grp refh ev0 0 0 0 0 0 0 g0 vdd 0 rx_frontend_slicer_n
xg1 grp refh ev1 0 0 0 0 0 0 g1 vdd 0 rx_frontend_slicer_n
xg2 grp refl ev0 gb0 0 0 0 0 0 0 g2 vdd 0 rx_frontend_slicer_p
xg3 grp refl ev1 gb1 0 0 0 0 0 0 g3 vdd 0 rx_frontend_slicer_p
xgi0 ev0 gb0 vdd 0 bench_inv
xgi1 ev1 gb1 vdd 0 bench_inv
xgl0 g0 m0 vdd 0 bench_inv
xgl1 g1 m1 vdd 0 bench_inv
xgl2 g2 m2 vdd 0 bench_inv
xgl3 g3 m3 vdd 0 bench_inv

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bench_inv

.control
set noaskquit
let vm = @vsup[dc]/2

* node charge: two clock periods of a 20 mV ramp less two flat periods, at both levels
tran 5p 19.5n
let ipad = -i(vpad)
let itxp = i(vtxp)
let igrp = -i(vgrp)
meas tran qp0 integ ipad from=1.5n to=5.5n
meas tran qp1 integ ipad from=5.5n to=9.5n
meas tran qp2 integ ipad from=11.5n to=15.5n
meas tran qp3 integ ipad from=15.5n to=19.5n
meas tran qt1 integ itxp from=5.5n to=9.5n
meas tran qt3 integ itxp from=15.5n to=19.5n
meas tran qg0 integ igrp from=1.5n to=5.5n
meas tran qg1 integ igrp from=5.5n to=9.5n
meas tran qg2 integ igrp from=11.5n to=15.5n
meas tran qg3 integ igrp from=15.5n to=19.5n
let pad_ff = 1e15*((qp1 - qp0) + (qp3 - qp2))/0.04
let c_d_ff = 1e15*(qt1 + qt3)/0.04
let slicer_in_ff = 1e15*((qg1 - qg0) + (qg3 - qg2))/0.04
let cx_ff = pad_ff - c_d_ff - slicer_in_ff
let node_total_ff = 150 + cx_ff
echo "c_d_ff = $&c_d_ff"
echo "slicer_in_ff = $&slicer_in_ff"
echo "cx_ff = $&cx_ff"
echo "node_total_ff = $&node_total_ff"

* node capacitance seen by the clamp: C_D, bond share, neighbours, C_X and the bond in series with the far node
let cc = @cbond[capacitance]
let c_far = 170e-15 + c_d_ff*1e-15
let c_clamp = 1e-15*(c_d_ff + 150 + 20 + cx_ff) + cc*c_far/(cc + c_far)
let c_clamp_ff = 1e15*c_clamp
echo "c_clamp_ff = $&c_clamp_ff"
set c_clamp_s = "$&c_clamp"
set vm_s = "$&vm"

* large-signal clamp current, positive out of the node, slow leg alone
alter ve0 pulse = [ 0 0 1n 50p 50p 450p 2n ]
alter ve1 pulse = [ 0 0 1n 50p 50p 450p 2n ]
let lo = $vm_s - 0.35
let hi = $vm_s + 0.351
set lo_s = "$&lo"
set hi_s = "$&hi"
dc vpad $lo_s $hi_s 0.05
let iclamp = -1e9*i(vpad)
let clamp_m350_na = iclamp[0]
echo "clamp_m350_na = $&clamp_m350_na"
let clamp_m300_na = iclamp[1]
echo "clamp_m300_na = $&clamp_m300_na"
let clamp_m250_na = iclamp[2]
echo "clamp_m250_na = $&clamp_m250_na"
let clamp_m200_na = iclamp[3]
echo "clamp_m200_na = $&clamp_m200_na"
let clamp_m150_na = iclamp[4]
echo "clamp_m150_na = $&clamp_m150_na"
let clamp_m100_na = iclamp[5]
echo "clamp_m100_na = $&clamp_m100_na"
let clamp_m50_na = iclamp[6]
echo "clamp_m50_na = $&clamp_m50_na"
let clamp_p0_na = iclamp[7]
echo "clamp_p0_na = $&clamp_p0_na"
let clamp_p50_na = iclamp[8]
echo "clamp_p50_na = $&clamp_p50_na"
let clamp_p100_na = iclamp[9]
echo "clamp_p100_na = $&clamp_p100_na"
let clamp_p150_na = iclamp[10]
echo "clamp_p150_na = $&clamp_p150_na"
let clamp_p200_na = iclamp[11]
echo "clamp_p200_na = $&clamp_p200_na"
let clamp_p250_na = iclamp[12]
echo "clamp_p250_na = $&clamp_p250_na"
let clamp_p300_na = iclamp[13]
echo "clamp_p300_na = $&clamp_p300_na"
let clamp_p350_na = iclamp[14]
echo "clamp_p350_na = $&clamp_p350_na"

* small-signal conductance at vmid, slow leg, then with the fast leg on
let lo = $vm_s - 0.005
let hi = $vm_s + 0.0051
set lo_s = "$&lo"
set hi_s = "$&hi"
dc vpad $lo_s $hi_s 0.005
let g_slow = -(i(vpad)[2] - i(vpad)[0])/0.01
set g_slow_s = "$&g_slow"
alter vfast dc = @vsup[dc]
dc vpad $lo_s $hi_s 0.005
let g_all = -(i(vpad)[2] - i(vpad)[0])/0.01
let g_slow = $g_slow_s
let c_clamp = $c_clamp_s
let g_slow_ns = 1e9*g_slow
let g_fast_us = 1e6*(g_all - g_slow)
let tau_slow_us = 1e6*c_clamp/g_slow
let tau_fast_ns = 1e9*c_clamp/g_all
echo "g_slow_ns = $&g_slow_ns"
echo "g_fast_us = $&g_fast_us"
echo "tau_slow_us = $&tau_slow_us"
echo "tau_fast_ns = $&tau_fast_ns"
.endc
.end
