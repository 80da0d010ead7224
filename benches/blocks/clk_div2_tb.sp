clk_div2 testbench
.include header.spice
.include circuits/clk_div2.spice

vsup vdd 0 {vdd}

* 500 MHz clock pair, rising at 0.5 ns + 2k ns
vck ck_src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
vckb ckb_src 0 pulse({vdd} 0 0.5n 50p 50p 950p 2n)
rck ck_src ck 200
rckb ckb_src ckb 200

* reset falls once with ck high (5 ns) and once with ck low (24 ns)
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0)
rrst rst_src rst 200

xdut ck ckb rst q qb vdd 0 clk_div2
cq q 0 20f
cqb qb 0 20f

.tran 2p 40n

* reset: q low, then high on the first ck edge after release
.meas tran q_max_in_reset max v(q) from=2n to=6.5n
.meas tran q_max_in_reset2 max v(q) from=22n to=24.5n
.meas tran release_delay trig v(ck) val={vdd/2} rise=4 targ v(q) val={vdd/2} rise=1
.meas tran release_delay2 trig v(ck) val={vdd/2} rise=13 targ v(q) val={vdd/2} rise=5
.meas tran ck_to_q_ps param='release_delay*1e12'
.meas tran ck_to_q_release2_ps param='release_delay2*1e12'

* q against qb on both edges
.meas tran tq_rise when v(q)={vdd/2} rise=2
.meas tran tqb_fall when v(qb)={vdd/2} fall=2
.meas tran tq_fall when v(q)={vdd/2} fall=2
.meas tran tqb_rise when v(qb)={vdd/2} rise=2
.meas tran skew_rise_ps param='(tqb_fall-tq_rise)*1e12'
.meas tran skew_fall_ps param='(tqb_rise-tq_fall)*1e12'

* duty cycle and edges
.meas tran q_high trig v(q) val={vdd/2} rise=2 targ v(q) val={vdd/2} fall=2
.meas tran q_period trig v(q) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=3
.meas tran q_rise trig v(q) val={0.2*vdd} rise=2 targ v(q) val={0.8*vdd} rise=2
.meas tran q_fall trig v(q) val={0.8*vdd} fall=2 targ v(q) val={0.2*vdd} fall=2
.meas tran q_high_ps param='q_high*1e12'
.meas tran q_period_ps param='q_period*1e12'
.meas tran q_rise_ps param='q_rise*1e12'
.meas tran q_fall_ps param='q_fall*1e12'

.end
