tx path testbench: clk_div2, tx_mux42, tx_mux21 and tx_driver from d0..d3 to txp
.include header.spice
.include circuits/clk_div2.spice
.include circuits/tx_mux42.spice
.include circuits/tx_mux21.spice
.include circuits/tx_driver.spice

.param ddelay=1n

vsup vdd 0 {vdd}

* 500 MHz clock pair, rising at 0.5 ns + 2k ns
vck ck500_src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
vckb ck500b_src 0 pulse({vdd} 0 0.5n 50p 50p 950p 2n)
rck ck500_src ck500 200
rckb ck500b_src ck500b 200

vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rrst rst_src rst 200

* PRBS7 (x^7 + x^6 + 1, seed 0x21), bit 4k+i on di in ck250 cycle k.
* Cycle k starts on the ck500 edge at 2.5 + 4k ns and the data move ddelay later.
* ck250 follows that edge by the divider delay, so the figures against ck250
* use the data offset measured below, not ddelay itself.
vd0 d0_src 0 pwl(0 0 5.5n 0 5.55n 0 9.5n 0 9.55n {vdd} 13.5n {vdd} 13.55n {vdd} 17.5n {vdd} 17.55n 0
+ 21.5n 0 21.55n 0 25.5n 0 25.55n {vdd} 29.5n {vdd} 29.55n 0 33.5n 0 33.55n {vdd} 37.5n {vdd}
+ 37.55n 0 41.5n 0 41.55n {vdd} 45.5n {vdd} 45.55n 0 49.5n 0 49.55n {vdd} 53.5n {vdd} 53.55n {vdd}
+ 57.5n {vdd} 57.55n {vdd}) td={ddelay+1n}
vd1 d1_src 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0 9.5n 0 9.55n 0 13.5n 0 13.55n 0 17.5n 0 17.55n 0 21.5n 0
+ 21.55n {vdd} 25.5n {vdd} 25.55n 0 29.5n 0 29.55n {vdd} 33.5n {vdd} 33.55n 0 37.5n 0 37.55n 0
+ 41.5n 0 41.55n 0 45.5n 0 45.55n {vdd} 49.5n {vdd} 49.55n {vdd} 53.5n {vdd} 53.55n {vdd}
+ 57.5n {vdd} 57.55n {vdd}) td={ddelay+1n}
vd2 d2_src 0 pwl(0 0 5.5n 0 5.55n {vdd} 9.5n {vdd} 9.55n 0 13.5n 0 13.55n 0 17.5n 0 17.55n {vdd}
+ 21.5n {vdd} 21.55n {vdd} 25.5n {vdd} 25.55n {vdd} 29.5n {vdd} 29.55n {vdd} 33.5n {vdd}
+ 33.55n {vdd} 37.5n {vdd} 37.55n 0 41.5n 0 41.55n {vdd} 45.5n {vdd} 45.55n 0 49.5n 0 49.55n 0
+ 53.5n 0 53.55n 0 57.5n 0 57.55n 0) td={ddelay+1n}
vd3 d3_src 0 pwl(0 0 5.5n 0 5.55n {vdd} 9.5n {vdd} 9.55n 0 13.5n 0 13.55n {vdd} 17.5n {vdd}
+ 17.55n {vdd} 21.5n {vdd} 21.55n 0 25.5n 0 25.55n {vdd} 29.5n {vdd} 29.55n {vdd} 33.5n {vdd}
+ 33.55n {vdd} 37.5n {vdd} 37.55n {vdd} 41.5n {vdd} 41.55n 0 45.5n 0 45.55n {vdd} 49.5n {vdd}
+ 49.55n {vdd} 53.5n {vdd} 53.55n 0 57.5n 0 57.55n 0) td={ddelay+1n}
rd0 d0_src d0 200
rd1 d1_src d1 200
rd2 d2_src d2 200
rd3 d3_src d3 200

* path under test
xdiv ck500 ck500b rst ck250 ck250b vdd 0 clk_div2
xmux42 d0 d1 d2 d3 ck250 ck250b rst e0 e1 vdd 0 tx_mux42
xmux21 e0 e1 ck500 ck500b rst s vdd 0 tx_mux21
xdrv s txp vdd 0 tx_driver

* ck250 also feeds the 125 MHz divider and the RTL registers
xdiv125 ck250 ck250b rst ck125 ck125b vdd 0 clk_div2
crtl ck250 0 8f
crtlb ck250b 0 2f
cck125 ck125 0 10f
cck125b ck125b 0 10f

* lane load on txp: C_D into the floating node, rx_pick input and wiring
xcd txp node cap_cmim w=11.5u l=11.5u
cnode node 0 380f
rnode node 0 1g
cpick txp 0 8f

* output resistance, driver held high and low
xdrvhigh vdd txhigh vdd 0 tx_driver
xdrvlow 0 txlow vdd 0 tx_driver
ihigh txhigh 0 dc 0
ilow 0 txlow dc 0

.control
set noaskquit
let nbits = 48
* bits 4 to 51 of the stream; bit 4 is launched on the ck500 edge at 12.5 ns
compose expect values 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1
+ 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
let ntrans = 0
let k = 1
while k < nbits
  if expect[k] ne expect[k - 1]
    let ntrans = ntrans + 1
  end
  let k = k + 1
end

* output resistance from a 200 uA step
op
let vhigh = v(txhigh)
let vlow = v(txlow)
set vhigh0 = "$&vhigh"
set vlow0 = "$&vlow"
alter ihigh dc = 200u
alter ilow dc = 200u
op
let r_high = ($vhigh0 - v(txhigh)) / 200u
let r_low = (v(txlow) - $vlow0) / 200u
alter ihigh dc = 0
alter ilow dc = 0
set r_high_text = "$&r_high"
set r_low_text = "$&r_low"

* nominal run at ddelay = 1 ns
tran 20p 61n
let half = v(vdd)[0] / 2
let low20 = v(vdd)[0] * 0.2
let high80 = v(vdd)[0] * 0.8
meas tran tckr when v(ck500)=$&half rise=1 td=12n
meas tran tckf when v(ck500)=$&half fall=1 td=12n
meas tran tck250 when v(ck250)=$&half rise=1 td=12n
meas tran tdata when v(d3)=$&half cross=1 td=14n
let ck250_delay = tck250 - tckr - 2n
let data_after_ck250 = tdata - tck250
let ddelay_offset = data_after_ck250 - 1n

* tx_mux21 takes e0 and e1 on the ck500 falling edge
meas tran te0 when v(e0)=$&half cross=1 td=12.5n
meas tran te1 when v(e1)=$&half cross=1 td=12.5n
let e0_after = (te0 - tckr) - 2n * floor((te0 - tckr) / 2n)
let e1_after = (te1 - tckr) - 2n * floor((te1 - tckr) / 2n)
let e_after = max(e0_after, e1_after)
let mux21_setup = (tckf - tckr) - e_after

* Launch phase of every txp edge against the ck500 edge that sent it. Edges
* are sorted by launching clock edge (group 0 rising, 1 falling) and by txp
* direction (rise 1, fall 0), so the UI split is not mixed up with the driver's
* rise and fall delay difference.
let lat = vector(ntrans)
let group = vector(ntrans)
let rise = vector(ntrans)
let n = 1
while n <= ntrans
  meas tran tc when v(txp)=$&half cross=$&n td=12.5n
  let x = tc - tckr
  let ph = x - 2n * floor(x / 2n)
  let tafter = tc + 100p
  meas tran vafter find v(txp) at=$&tafter
  let rise[n - 1] = vafter gt half
  if ph < 1n
    let lat[n - 1] = ph
    let group[n - 1] = 0
  else
    let lat[n - 1] = ph - (tckf - tckr)
    let group[n - 1] = 1
  end
  let n = n + 1
end
let class00 = (1 - group) * (1 - rise)
let class01 = (1 - group) * rise
let class10 = group * (1 - rise)
let class11 = group * rise
let lat00 = mean(lat * class00) / mean(class00)
let lat01 = mean(lat * class01) / mean(class01)
let lat10 = mean(lat * class10) / mean(class10)
let lat11 = mean(lat * class11) / mean(class11)
let spread00 = vecmax(lat * class00) + vecmax(-lat * class00 - (1 - class00))
let spread01 = vecmax(lat * class01) + vecmax(-lat * class01 - (1 - class01))
let spread10 = vecmax(lat * class10) + vecmax(-lat * class10 - (1 - class10))
let spread11 = vecmax(lat * class11) + vecmax(-lat * class11 - (1 - class11))
let isi = max(max(spread00, spread01), max(spread10, spread11))
let latency = mean(lat)
let jitter = vecmax(lat) - vecmin(lat)
let ui_rise = (tckf - tckr) + (lat10 + lat11 - lat00 - lat01) / 2
let ui_fall = 2n - ui_rise
let pwd = (lat00 + lat10 - lat01 - lat11) / 2

meas tran trise trig v(txp) val=$&low20 rise=1 td=12.5n targ v(txp) val=$&high80 rise=1 td=12.5n
meas tran tfall trig v(txp) val=$&high80 fall=1 td=12.5n targ v(txp) val=$&low20 fall=1 td=12.5n

* bit check in the middle of every UI
let errors = 0
let k = 0
set sampled = ""
while k < nbits
  let ts = tckr + k * 1n + latency + 0.5n
  meas tran vs find v(txp) at=$&ts
  let got = vs gt half
  set sampled = "$sampled$&got"
  if got ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo sampled bits $sampled

let tx_latency_ps = latency * 1e12
let tx_latency_min_ps = vecmin(lat) * 1e12
let tx_latency_max_ps = vecmax(lat) * 1e12
let txp_jitter_pp_ps = jitter * 1e12
let txp_isi_pp_ps = isi * 1e12
let txp_fall_minus_rise_delay_ps = pwd * 1e12
let ui_rise_launch_ps = ui_rise * 1e12
let ui_fall_launch_ps = ui_fall * 1e12
let ui_mismatch_ps = abs(ui_rise - ui_fall) * 1e12
let txp_rise_ps = trise * 1e12
let txp_fall_ps = tfall * 1e12
let ck250_delay_ps = ck250_delay * 1e12
let e_after_ck500_ps = e_after * 1e12
let mux21_setup_ps = mux21_setup * 1e12
let data_after_ck250_ns = data_after_ck250 * 1e9
let r_out_high_ohm = $r_high_text
let r_out_low_ohm = $r_low_text
let r_out_ohm = max(r_out_high_ohm, r_out_low_ohm)
let bits_checked = nbits
let bit_errors = errors
echo tx_latency_ps = $&tx_latency_ps
echo tx_latency_min_ps = $&tx_latency_min_ps
echo tx_latency_max_ps = $&tx_latency_max_ps
echo txp_jitter_pp_ps = $&txp_jitter_pp_ps
echo txp_isi_pp_ps = $&txp_isi_pp_ps
echo txp_fall_minus_rise_delay_ps = $&txp_fall_minus_rise_delay_ps
echo ui_rise_launch_ps = $&ui_rise_launch_ps
echo ui_fall_launch_ps = $&ui_fall_launch_ps
echo ui_mismatch_ps = $&ui_mismatch_ps
echo txp_rise_ps = $&txp_rise_ps
echo txp_fall_ps = $&txp_fall_ps
echo ck250_delay_ps = $&ck250_delay_ps
echo e_after_ck500_ps = $&e_after_ck500_ps
echo mux21_setup_ps = $&mux21_setup_ps
echo r_out_high_ohm = $&r_out_high_ohm
echo r_out_low_ohm = $&r_out_low_ohm
echo r_out_ohm = $&r_out_ohm
echo data_after_ck250_ns = $&data_after_ck250_ns
echo bits_checked = $&bits_checked
echo bit_errors = $&bit_errors

* Data window: bisect ddelay at the hold end and at the setup end, 32 bits a run
set tckr_text = "$&tckr"
set latency_text = "$&latency"
set half_text = "$&half"
set offset_text = "$&ddelay_offset"
set hold_fail = -0.8e-9
set hold_pass = 0.8e-9
set setup_pass = 2.8e-9
set setup_fail = 4.4e-9
foreach edge 0 1
  foreach iteration 1 2 3 4 5
    destroy all
    if $edge = 0
      let delay = ($hold_fail + $hold_pass) / 2
    else
      let delay = ($setup_pass + $setup_fail) / 2
    end
    set delay_text = "$&delay"
    alterparam ddelay = $delay_text
    reset
    tran 20p 45n
    let errors = 0
    let k = 0
    while k < 32
      let ts = $tckr_text + k * 1n + $latency_text + 0.5n
      meas tran vs find v(txp) at=$&ts
      let got = vs gt $half_text
      if got ne expect[k]
        let errors = errors + 1
      end
      let k = k + 1
    end
    echo sweep ddelay $delay_text errors $&errors
    if $edge = 0
      if errors > 0
        set hold_fail = $delay_text
      else
        set hold_pass = $delay_text
      end
    else
      if errors > 0
        set setup_fail = $delay_text
      else
        set setup_pass = $delay_text
      end
    end
  end
end

* the RTL registers move their outputs 0.8 to 1.5 ns after ck250 rises
let change_min_ns = ($hold_pass + $offset_text) * 1e9
let change_max_ns = ($setup_pass + $offset_text) * 1e9
let hold_margin_ns = 0.8 - change_min_ns
let setup_margin_ns = change_max_ns - 1.5
echo change_min_ns = $&change_min_ns
echo change_max_ns = $&change_max_ns
echo hold_margin_ns = $&hold_margin_ns
echo setup_margin_ns = $&setup_margin_ns
.endc
.end
