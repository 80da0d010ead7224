clk_fwd testbench: clk_tx through the bond pair into clk_rx
.include header.spice
.include circuits/clk_tx.spice
.include circuits/clk_rx.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* 500 MHz clock pair, 50 ps edges, 200 ohm source; idle for the first 4 ns
vckp ckp_src 0 pulse(0 {vdd} 4n 50p 50p 0.95n 2n)
vckn ckn_src 0 pulse({vdd} 0 4n 50p 50p 0.95n 2n)
rckp ckp_src ckp 200
rckn ckn_src ckn 200

xtx ckp ckn txckp txckn vdd vss clk_tx

* bond pair and electrode loads
cbondp txckp padp {bond_cc}
cbondn txckn padn {bond_cc}
cpadtp txckp 0 150f
cpadtn txckn 0 150f
cpadrp padp 0 150f
cpadrn padn 0 150f

ibias vdd ibias 20u
xrx padp padn ibias rckp rckn vdd vss clk_rx

* next-stage loads: clk_delay, clk_div2, tx_mux21
xlp rckp 0 cap_cmim w=5.15u l=5.15u
xln rckn 0 cap_cmim w=5.15u l=5.15u

.control
let vsupply = @vsup[dc]
let half = vsupply/2
tran 5p 40n
let failed = 0

* pad swing over the last cycles
meas tran padp_max max v(padp) from=30n to=40n
meas tran padp_min min v(padp) from=30n to=40n
meas tran padn_max max v(padn) from=30n to=40n
meas tran padn_min min v(padn) from=30n to=40n
meas tran padp_mean avg v(padp) from=30n to=40n
let pad_swing_mv = (padp_max - padp_min)*1e3
let padn_swing_mv = (padn_max - padn_min)*1e3
let pad_bias_mv = padp_mean*1e3
echo "pad_swing_mv = $&pad_swing_mv"
echo "padn_swing_mv = $&padn_swing_mv"
echo "pad_bias_mv = $&pad_bias_mv"

* path delay and duty on the last full cycle (bench ckp rises at 34 ns)
let t_in = 0
let t_r = 0
let t_f = 0
let t_r2 = 0
let t_nr = 0
let t_nf = 0
meas tran t_in when v(ckp)=$&half rise=16
meas tran t_r when v(rckp)=$&half rise=1 td=$&t_in
meas tran t_f when v(rckp)=$&half fall=1 td=$&t_r
meas tran t_r2 when v(rckp)=$&half rise=1 td=$&t_f
meas tran t_nf when v(rckn)=$&half fall=1 td=$&t_in
meas tran t_nr when v(rckn)=$&half rise=1 td=$&t_nf
if (t_r <= t_in) | (t_f <= t_r) | (t_r2 <= t_f) | (t_nr <= t_nf)
  let failed = failed + 1
end
let clock_path_delay_ps = (t_r - t_in)*1e12
let duty_pct = 100*(t_f - t_r)/(t_r2 - t_r)
let edge_skew_rise_ps = (t_r - t_nf)*1e12
let edge_skew_fall_ps = (t_f - t_nr)*1e12
echo "clock_path_delay_ps = $&clock_path_delay_ps"
echo "duty_pct = $&duty_pct"
echo "edge_skew_rise_ps = $&edge_skew_rise_ps"
echo "edge_skew_fall_ps = $&edge_skew_fall_ps"

* start-up: first rckp cycle after the clock starts whose high and low times
* both stay within 5% of the 1 ns half period, counted from the first bench edge
let t_start = 0
meas tran t_start when v(ckp)=$&half rise=1
let startup_ns = -1
let k = 1
while k < 16
  let a = 0
  let b = 0
  let c = 0
  meas tran a when v(rckp)=$&half rise=$&k
  meas tran b when v(rckp)=$&half fall=1 td=$&a
  meas tran c when v(rckp)=$&half rise=1 td=$&b
  if (a > t_start) & (abs(b - a - 1n) < 50p) & (abs(c - b - 1n) < 50p)
    let startup_ns = (a - t_start)*1e9
    break
  end
  let k = k + 1
end
if startup_ns < 0
  let failed = failed + 1
end
echo "startup_ns = $&startup_ns"
meas tran i_avg avg i(vsup) from=30n to=40n
let power_uw = -i_avg*vsupply*1e6
echo "power_uw = $&power_uw"
echo "failed_measures = $&failed"
.endc

.end
