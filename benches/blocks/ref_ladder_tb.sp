ref_ladder static transfer over all codes and settling after code steps
.include header.spice
.include circuits/ref_ladder.spice

vsupply vdd 0 {vdd}

* code lines from the register block, both selectors on the same code
* The code steps 0 to 63 at 20 ns, 63 to 31 at 170 ns and 31 to 32 at 320 ns.
vcode code 0 dc 0 pwl(0 0 20n 0 20.02n 63 170n 63 170.02n 31 320n 31 320.02n 32)
rcode code 0 1meg
bh0 h0_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
bh1 h1_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
bh2 h2_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
bh3 h3_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
bh4 h4_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
bh5 h5_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/32) - 2*floor(floor(v(code)+0.5)/64))
bl0 l0_drive 0 v = v(h0_drive)
bl1 l1_drive 0 v = v(h1_drive)
bl2 l2_drive 0 v = v(h2_drive)
bl3 l3_drive 0 v = v(h3_drive)
bl4 l4_drive 0 v = v(h4_drive)
bl5 l5_drive 0 v = v(h5_drive)
rh0 h0_drive rh0 500
rh1 h1_drive rh1 500
rh2 h2_drive rh2 500
rh3 h3_drive rh3 500
rh4 h4_drive rh4 500
rh5 h5_drive rh5 500
rl0 l0_drive rl0 500
rl1 l1_drive rl1 500
rl2 l2_drive rl2 500
rl3 l3_drive rl3 500
rl4 l4_drive rl4 500
rl5 l5_drive rl5 500

xladder rh0 rh1 rh2 rh3 rh4 rh5 rl0 rl1 rl2 rl3 rl4 rl5 refh refl vmid vdd 0 ref_ladder

* tie switch and slicer reference gates of the front end
crefh refh 0 15f
crefl refl 0 15f
cvmid vmid 0 5f

* Newton from the default guess fails on the string, so go straight to gmin stepping
.options noopiter

.control

* every code, one operating point each
setplot const
let high = vector(64)
let low = vector(64)
let codes = vector(64)
let supply = 0
let ladder_ua = 0
let vmid_error_mv = 0
let code = 0
while code < 64
  alter vcode dc = $&code
  op
  let high[code] = v(refh) - v(vmid)
  let low[code] = v(vmid) - v(refl)
  let supply[0] = v(vdd)
  let ladder_ua[0] = -i(vsupply)*1e6
  let vmid_error_mv[0] = (v(vmid) - v(vdd)/2)*1e3
  destroy $curplot
  let code = code + 1
end
setplot const
let lsb = supply*0.14/63
echo ladder_current_ua = $&ladder_ua
echo vmid_error_mv = $&vmid_error_mv

* linearity in LSB of the ideal step, end-point fit for INL
let ideal = supply*(0.16 + 0.14*codes/63)
let high_step = (high[63] - high[0])/63
let low_step = (low[63] - low[0])/63
let high_inl = (high - high[0] - codes*high_step)/lsb
let low_inl = (low - low[0] - codes*low_step)/lsb
let high_dnl = (high[1,63] - high[0,62])/lsb - 1
let low_dnl = (low[1,63] - low[0,62])/lsb - 1
let high_error = (high - ideal)/lsb
let low_error = (low - ideal)/lsb
let refh_inl_lsb = vecmax(abs(high_inl))
let refl_inl_lsb = vecmax(abs(low_inl))
let refh_dnl_lsb = vecmax(abs(high_dnl))
let refl_dnl_lsb = vecmax(abs(low_dnl))
let refh_error_lsb = vecmax(abs(high_error))
let refl_error_lsb = vecmax(abs(low_error))
let refh_gain = high_step/lsb
let refl_gain = low_step/lsb
let refh_code0_mv = high[0]*1e3
let refh_code63_mv = high[63]*1e3
let refl_code0_mv = low[0]*1e3
let refl_code63_mv = low[63]*1e3
let lsb_mv = lsb*1e3
echo lsb_mv = $&lsb_mv
echo refh_code0_mv = $&refh_code0_mv
echo refh_code63_mv = $&refh_code63_mv
echo refl_code0_mv = $&refl_code0_mv
echo refl_code63_mv = $&refl_code63_mv
echo refh_inl_lsb = $&refh_inl_lsb
echo refh_dnl_lsb = $&refh_dnl_lsb
echo refl_inl_lsb = $&refl_inl_lsb
echo refl_dnl_lsb = $&refl_dnl_lsb
echo refh_error_lsb = $&refh_error_lsb
echo refl_error_lsb = $&refl_error_lsb
echo refh_step_lsb = $&refh_gain
echo refl_step_lsb = $&refl_gain

* settling after code steps: 0 to 63 at 20 ns, 63 to 31 at 170 ns and 31 to
* 32 at 320 ns, both selectors together
tran 2n 470n
let half = v(vdd)[0]*0.07/63
compose step_times values 20n 170n 320n
compose window_ends values 170n 320n 470n
let settle = vector(3)
let settle_low = vector(3)
let window = 0
while window < 3
  let start = step_times[window]
  let stop = window_ends[window]
  let probe = stop - 1n
  meas tran final_high find v(refh) at=$&probe > /dev/null
  meas tran final_low find v(refl) at=$&probe > /dev/null
  let inside = (time ge start) * (time lt stop)
  let out_high = inside * (abs(v(refh) - final_high) gt half)
  let out_low = inside * (abs(v(refl) - final_low) gt half)
  let settle[window] = (vecmax(out_high*time) - start)*1e9
  let settle_low[window] = (vecmax(out_low*time) - start)*1e9
  let window = window + 1
end
let refh_settle_full_ns = settle[0]
let refh_settle_half_ns = settle[1]
let refh_settle_lsb_ns = settle[2]
let refl_settle_full_ns = settle_low[0]
let refl_settle_half_ns = settle_low[1]
let refl_settle_lsb_ns = settle_low[2]
echo refh_settle_full_ns = $&refh_settle_full_ns
echo refh_settle_half_ns = $&refh_settle_half_ns
echo refh_settle_lsb_ns = $&refh_settle_lsb_ns
echo refl_settle_full_ns = $&refl_settle_full_ns
echo refl_settle_half_ns = $&refl_settle_half_ns
echo refl_settle_lsb_ns = $&refl_settle_lsb_ns
.endc

.end
