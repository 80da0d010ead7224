rx_frontend slicer decision time testbench
.include header.spice
.include circuits/rx_frontend.spice

.param v_hi={vdd/2+0.22*vdd} v_lo={vdd/2-0.22*vdd}

vsup vdd 0 {vdd}
ve0 e0s 0 pulse(0 {vdd} 0.975n 50p 50p 450p 2n)
re0 e0s ev0 200
xevi ev0 evb0 vdd 0 bench_ev_inv

* one slicer of each kind between ideal sources, 5 mV above and then 5 mV below the reference
vdr dref 0 {v_hi}
vdi din 0 pwl(0 {v_hi-0.005} 2n {v_hi-0.005} 2.05n {v_hi+0.005} 4n {v_hi+0.005} 4.05n {v_hi-0.005})
xdn din dref ev0 0 0 0 0 0 0 qdn vdd 0 rx_frontend_slicer_n
vpr pref 0 {v_lo}
vpi pin 0 pwl(0 {v_lo-0.005} 2n {v_lo-0.005} 2.05n {v_lo+0.005} 4n {v_lo+0.005} 4.05n {v_lo-0.005})
xdp pin pref ev0 evb0 0 0 0 0 0 0 qdp vdd 0 rx_frontend_slicer_p
xqn qdn yn vdd 0 bench_inv
xqp qdp yp vdd 0 bench_inv

* the inverter that makes evb inside the block
.subckt bench_ev_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_ev_inv

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bench_inv

.control
set noaskquit
tran 5p 6n
let half = @vsup[dc]/2
meas tran tn_r trig v(ev0) val=half rise=2 targ v(qdn) val=half rise=1 td=2.5n
meas tran tn_f trig v(ev0) val=half rise=3 targ v(qdn) val=half fall=1 td=4.5n
meas tran tp_r trig v(ev0) val=half rise=2 targ v(qdp) val=half rise=1 td=2.5n
meas tran tp_f trig v(ev0) val=half rise=3 targ v(qdp) val=half fall=1 td=4.5n
let decision_n_ps = 1e12*max(tn_r, tn_f)
let decision_p_ps = 1e12*max(tp_r, tp_f)
echo "decision_n_ps = $&decision_n_ps"
echo "decision_p_ps = $&decision_p_ps"
.endc
.end
