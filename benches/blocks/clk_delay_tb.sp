clk_delay testbench: delay per code, step, phase spacing and evaluation pulse width
.include header.spice
.include circuits/clk_delay.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* 500 MHz clock pair, 50 ps edges, 200 ohm source
vckp ckp_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vckn ckn_src 0 pulse({vdd} 0 0.5n 50p 50p 0.95n 2n)
rckp ckp_src ckp 200
rckn ckn_src ckn 200

ibias vdd ibias 20u

* code pins, set by the loop
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

xdut ckp ckn ibias c0 c1 c2 c3 ck0 ck1 ev0 ev1 vdd vss clk_delay

* next-stage loads: flip-flop clocks on ck, StrongARM clocks on ev
xlck0 ck0 0 cap_cmim w=3.16u l=3.16u
xlck1 ck1 0 cap_cmim w=3.16u l=3.16u
xlev0 ev0 0 cap_cmim w=4.08u l=4.08u
xlev1 ev1 0 cap_cmim w=4.08u l=4.08u

.control
let vsupply = @vsup[dc]
let half = vsupply/2
let delays = vector(16)
let spacing_worst = 0
let lead_worst = 0
let ev_min = 1
let ev_max = 0
let failed = 0
let code = 0
while code < 16
  let b0 = vsupply*(code - 2*floor(code/2))
  let b1 = vsupply*(floor(code/2) - 2*floor(code/4))
  let b2 = vsupply*(floor(code/4) - 2*floor(code/8))
  let b3 = vsupply*floor(code/8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  tran 10p 13n
  let t_in = 0
  let t_ck0 = 0
  let t_ck1 = 0
  let t_ck0b = 0
  let t_ev0r = 0
  let t_ev0f = 0
  let t_ev1r = 0
  let t_ev1f = 0
  * reference edge: ckp rising at 6.5 ns, after the line has settled
  meas tran t_in when v(ckp)=$&half rise=4
  meas tran t_ck0 when v(ck0)=$&half rise=4
  meas tran t_ck1 when v(ck1)=$&half rise=4
  meas tran t_ck0b when v(ck0)=$&half rise=5
  meas tran t_ev0r when v(ev0)=$&half rise=4
  meas tran t_ev0f when v(ev0)=$&half fall=1 td=$&t_ev0r
  meas tran t_ev1r when v(ev1)=$&half rise=4
  meas tran t_ev1f when v(ev1)=$&half fall=1 td=$&t_ev1r
  if (t_ck0 < t_in) | (t_ck1 < t_ck0) | (t_ck0b < t_ck1) | (t_ev0f < t_ev0r) | (t_ev1f < t_ev1r)
    let failed = failed + 1
  end
  let delays[code] = t_ck0 - t_in
  let err = abs(t_ck1 - t_ck0 - 1n)
  if abs(t_ck0b - t_ck1 - 1n) > err
    let err = abs(t_ck0b - t_ck1 - 1n)
  end
  if err > spacing_worst
    let spacing_worst = err
  end
  if abs(t_ev0r - t_ck0) > abs(lead_worst)
    let lead_worst = t_ev0r - t_ck0
  end
  if abs(t_ev1r - t_ck1) > abs(lead_worst)
    let lead_worst = t_ev1r - t_ck1
  end
  let w0 = t_ev0f - t_ev0r
  let w1 = t_ev1f - t_ev1r
  if w0 < ev_min
    let ev_min = w0
  end
  if w1 < ev_min
    let ev_min = w1
  end
  if w0 > ev_max
    let ev_max = w0
  end
  if w1 > ev_max
    let ev_max = w1
  end
  let dps = (t_ck0 - t_in)*1e12
  echo "delay_c$&code = $&dps"
  destroy all
  let code = code + 1
end

let span_ps = (delays[15] - delays[0])*1e12
let step_max_ps = -1e6
let step_min_ps = 1e6
let code = 1
while code < 16
  let step = (delays[code] - delays[code - 1])*1e12
  if step > step_max_ps
    let step_max_ps = step
  end
  if step < step_min_ps
    let step_min_ps = step
  end
  let code = code + 1
end
let spacing_ps = spacing_worst*1e12
let ev_min_ps = ev_min*1e12
let ev_max_ps = ev_max*1e12
echo "delay_span_ps = $&span_ps"
echo "max_step_ps = $&step_max_ps"
echo "min_step_ps = $&step_min_ps"
echo "ck_spacing_err_ps = $&spacing_ps"
let ev_offset_ps = lead_worst*1e12
echo "ev_offset_ps = $&ev_offset_ps"
echo "ev_width_min_ps = $&ev_min_ps"
echo "ev_width_max_ps = $&ev_max_ps"
echo "failed_measures = $&failed"
.endc

.end
