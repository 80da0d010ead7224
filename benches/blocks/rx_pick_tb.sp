rx_pick and rx_demux12 with the clock divider, 100 sampling instants
.include header.spice
.include circuits/rx_pick.spice
.include circuits/rx_demux12.spice
.include circuits/clk_div2.spice

vsupply vdd 0 {vdd}

* clocks, first ck0 rising edge at 2 ns
vck0 ck0_drive 0 pulse(0 {vdd} 1.975n 50p 50p 950p 2n)
vck1 ck1_drive 0 pulse(0 {vdd} 2.975n 50p 50p 950p 2n)
rck0 ck0_drive ck0 200
rck1 ck1_drive ck1 200
vrst rst_drive 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
rrst rst_drive rst 500

* own stream and slicer latch outputs
* txp changes half way between sampling instants. The slicer that the own bit
* picks carries the far bit and the other one its complement, so a wrong pick
* always shows as an error.
rtxp txp_drive txp 200
rqn0 qn0_drive qn0 300
rqn1 qn1_drive qn1 300
rqp0 qp0_drive qp0 300
rqp1 qp1_drive qp1 300
vtxp txp_drive 0 pwl(
+ 0.00n 0 1.47n 0 1.53n {vdd} 3.47n {vdd}
+ 3.53n 0 4.47n 0 4.53n {vdd} 8.47n {vdd}
+ 8.53n 0 9.47n 0 9.53n {vdd} 11.47n {vdd}
+ 11.53n 0 14.47n 0 14.53n {vdd} 16.47n {vdd}
+ 16.53n 0 17.47n 0 17.53n {vdd} 18.47n {vdd}
+ 18.53n 0 20.47n 0 20.53n {vdd} 21.47n {vdd}
+ 21.53n 0 22.47n 0 22.53n {vdd} 25.47n {vdd}
+ 25.53n 0 26.47n 0 26.53n {vdd} 29.47n {vdd}
+ 29.53n 0 31.47n 0 31.53n {vdd} 33.47n {vdd}
+ 33.53n 0 35.47n 0 35.53n {vdd} 36.47n {vdd}
+ 36.53n 0 37.47n 0 37.53n {vdd} 38.47n {vdd}
+ 38.53n 0 39.47n 0 39.53n {vdd} 40.47n {vdd}
+ 40.53n 0 41.47n 0 41.53n {vdd} 48.47n {vdd}
+ 48.53n 0 54.47n 0 54.53n {vdd} 55.47n {vdd}
+ 55.53n 0 60.47n 0 60.53n {vdd} 62.47n {vdd}
+ 62.53n 0 66.47n 0 66.53n {vdd} 67.47n {vdd}
+ 67.53n 0 68.47n 0 68.53n {vdd} 69.47n {vdd}
+ 69.53n 0 72.47n 0 72.53n {vdd} 76.47n {vdd}
+ 76.53n 0 78.47n 0 78.53n {vdd} 79.47n {vdd}
+ 79.53n 0 82.47n 0 82.53n {vdd} 83.47n {vdd}
+ 83.53n 0 84.47n 0 84.53n {vdd} 86.47n {vdd}
+ 86.53n 0 88.47n 0 88.53n {vdd} 91.47n {vdd}
+ 91.53n 0 92.47n 0 92.53n {vdd} 93.47n {vdd}
+ 93.53n 0 94.47n 0 94.53n {vdd} 95.47n {vdd}
+ 95.53n 0 97.47n 0 97.53n {vdd}
+ )
vqn0 qn0_drive 0 pwl(
+ 0.00n 0 6.15n 0 6.25n {vdd} 10.15n {vdd}
+ 10.25n 0 16.15n 0 16.25n {vdd} 18.15n {vdd}
+ 18.25n 0 20.15n 0 20.25n {vdd} 22.15n {vdd}
+ 22.25n 0 24.15n 0 24.25n {vdd} 28.15n {vdd}
+ 28.25n 0 38.15n 0 38.25n {vdd} 40.15n {vdd}
+ 40.25n 0 42.15n 0 42.25n {vdd} 50.15n {vdd}
+ 50.25n 0 56.15n 0 56.25n {vdd} 62.15n {vdd}
+ 62.25n 0 64.15n 0 64.25n {vdd} 68.15n {vdd}
+ 68.25n 0 70.15n 0 70.25n {vdd} 74.15n {vdd}
+ 74.25n 0 78.15n 0 78.25n {vdd} 80.15n {vdd}
+ 80.25n 0 84.15n 0 84.25n {vdd} 86.15n {vdd}
+ 86.25n 0 88.15n 0 88.25n {vdd} 90.15n {vdd}
+ 90.25n 0 94.15n 0 94.25n {vdd} 96.15n {vdd}
+ 96.25n 0
+ )
vqp0 qp0_drive 0 pwl(
+ 0.00n 0 2.15n 0 2.25n {vdd} 6.15n {vdd}
+ 6.25n 0 10.15n 0 10.25n {vdd} 16.15n {vdd}
+ 16.25n 0 18.15n 0 18.25n {vdd} 20.15n {vdd}
+ 20.25n 0 22.15n 0 22.25n {vdd} 24.15n {vdd}
+ 24.25n 0 28.15n 0 28.25n {vdd} 38.15n {vdd}
+ 38.25n 0 40.15n 0 40.25n {vdd} 42.15n {vdd}
+ 42.25n 0 50.15n 0 50.25n {vdd} 56.15n {vdd}
+ 56.25n 0 62.15n 0 62.25n {vdd} 64.15n {vdd}
+ 64.25n 0 68.15n 0 68.25n {vdd} 70.15n {vdd}
+ 70.25n 0 74.15n 0 74.25n {vdd} 78.15n {vdd}
+ 78.25n 0 80.15n 0 80.25n {vdd} 84.15n {vdd}
+ 84.25n 0 86.15n 0 86.25n {vdd} 88.15n {vdd}
+ 88.25n 0 90.15n 0 90.25n {vdd} 94.15n {vdd}
+ 94.25n 0 96.15n 0 96.25n {vdd}
+ )
vqn1 qn1_drive 0 pwl(
+ 0.00n 0 3.15n 0 3.25n {vdd} 5.15n {vdd}
+ 5.25n 0 11.15n 0 11.25n {vdd} 13.15n {vdd}
+ 13.25n 0 19.15n 0 19.25n {vdd} 23.15n {vdd}
+ 23.25n 0 27.15n 0 27.25n {vdd} 31.15n {vdd}
+ 31.25n 0 33.15n 0 33.25n {vdd} 35.15n {vdd}
+ 35.25n 0 37.15n 0 37.25n {vdd} 39.15n {vdd}
+ 39.25n 0 41.15n 0 41.25n {vdd} 43.15n {vdd}
+ 43.25n 0 57.15n 0 57.25n {vdd} 69.15n {vdd}
+ 69.25n 0 71.15n 0 71.25n {vdd} 81.15n {vdd}
+ 81.25n 0 85.15n 0 85.25n {vdd} 93.15n {vdd}
+ 93.25n 0 95.15n 0 95.25n {vdd} 97.15n {vdd}
+ 97.25n 0 99.15n 0 99.25n {vdd}
+ )
vqp1 qp1_drive 0 pwl(
+ 0.00n 0 5.15n 0 5.25n {vdd} 11.15n {vdd}
+ 11.25n 0 13.15n 0 13.25n {vdd} 19.15n {vdd}
+ 19.25n 0 23.15n 0 23.25n {vdd} 27.15n {vdd}
+ 27.25n 0 31.15n 0 31.25n {vdd} 33.15n {vdd}
+ 33.25n 0 35.15n 0 35.25n {vdd} 37.15n {vdd}
+ 37.25n 0 39.15n 0 39.25n {vdd} 41.15n {vdd}
+ 41.25n 0 43.15n 0 43.25n {vdd} 57.15n {vdd}
+ 57.25n 0 69.15n 0 69.25n {vdd} 71.15n {vdd}
+ 71.25n 0 81.15n 0 81.25n {vdd} 85.15n {vdd}
+ 85.25n 0 93.15n 0 93.25n {vdd} 95.15n {vdd}
+ 95.25n 0 97.15n 0 97.25n {vdd} 99.15n {vdd}
+ 99.25n 0
+ )

* blocks
xdiv ck0 ck1 rst ck250 ck250b vdd 0 clk_div2
xpick txp qn0 qn1 qp0 qp1 ck0 ck1 r0 r1 o0 o1 vdd 0 rx_pick
xdemux r0 r1 o0 o1 ck250 d0 d1 d2 d3 own0 own1 own2 own3 vdd 0 rx_demux12

* logic inputs
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cown0 own0 0 5f
cown1 own1 0 5f
cown2 own2 0 5f
cown3 own3 0 5f
cck250b ck250b 0 5f

.control
tran 20p 102n
let vh = 0.5*v(vdd)[0]

* own bit and far bit of sampling instant i, at 2 ns + i ns
compose ownbits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
compose farbits values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1
compose periods values 2n 2n 2n 2n 2n 2n 2n 4n 4n 4n 4n 4n 4n 4n 4n 4n 4n

* words at every ck250 rising edge against the bits sent
let rises = v(ck250) gt vh
let points = length(rises)
let steps = rises[1,points-1] - rises[0,points-2]
let edge_count = mean(steps gt 0)*length(steps)
let bits_checked = 0
let bit_errors = 0
let own_errors = 0
let edge = 1
while (edge <= edge_count) & (edge <= 60)
  meas tran t_edge when v(ck250)=$&vh rise=$&edge > /dev/null
  let cycle = floor((t_edge - 2n)/2n + 0.25)
  let first = 2*cycle - 7
  if (first >= 0) & (first + 3 <= 99)
    meas tran word0 find v(d0) at=$&t_edge > /dev/null
    meas tran word1 find v(d1) at=$&t_edge > /dev/null
    meas tran word2 find v(d2) at=$&t_edge > /dev/null
    meas tran word3 find v(d3) at=$&t_edge > /dev/null
    meas tran mark0 find v(own0) at=$&t_edge > /dev/null
    meas tran mark1 find v(own1) at=$&t_edge > /dev/null
    meas tran mark2 find v(own2) at=$&t_edge > /dev/null
    meas tran mark3 find v(own3) at=$&t_edge > /dev/null
    let words = vector(4)
    let marks = vector(4)
    let words[0] = word0
    let words[1] = word1
    let words[2] = word2
    let words[3] = word3
    let marks[0] = mark0
    let marks[1] = mark1
    let marks[2] = mark2
    let marks[3] = mark3
    let slot = 0
    while slot < 4
      let sent = farbits[first + slot]
      let own = ownbits[first + slot]
      let got = words[slot] gt vh
      let got_own = marks[slot] gt vh
      if got ne sent
        let bit_errors = bit_errors + 1
      end
      if got_own ne own
        let own_errors = own_errors + 1
      end
      let bits_checked = bits_checked + 1
      let slot = slot + 1
    end
  end
  let edge = edge + 1
end
echo bits_checked = $&bits_checked
echo bit_errors = $&bit_errors
echo own_errors = $&own_errors

* timing windows of every capturing stage: data crossings against the clock
* edge that closes it, worst case over the run after 6 ns
set data_nets = ( txp txp xpick.pick0 xpick.own0 xpick.pick1 xpick.own1 xpick.xret1.b r0 r1 o0 o1 r0 r1 o0 o1 xdemux.xr0.held xdemux.xr0.caught )
set clock_nets = ( ck0 ck1 ck1 ck1 ck1 ck1 ck1 ck250 ck250 ck250 ck250 ck250 ck250 ck250 ck250 ck250 ck250 )
set clock_edges = ( rise rise rise rise rise rise fall rise rise rise rise fall fall fall fall rise rise )
set stage_names = ( own_sampler0 own_sampler1 retime_pick0 retime_own0 retime_pick1 retime_own1 pick1_master_fall demux_rise_r0 demux_rise_r1 demux_rise_o0 demux_rise_o1 demux_fall_r0 demux_fall_r1 demux_fall_o0 demux_fall_o1 demux_early_release demux_late_release )
let stage = 1
while stage <= 17
  set data = $data_nets[$&stage]
  set clock = $clock_nets[$&stage]
  set clock_edge = $clock_edges[$&stage]
  set name = $stage_names[$&stage]
  let period = periods[stage - 1]
  meas tran t_clock when v($clock)=$&vh $clock_edge=2 > /dev/null
  let levels = v($data) gt vh
  let toggles = abs(levels[1,points-1] - levels[0,points-2])
  let crossing_count = mean(toggles)*length(toggles)
  let setup = period
  let hold = period
  let crossing = 1
  while (crossing <= crossing_count) & (crossing <= 200)
    meas tran t_data when v($data)=$&vh cross=$&crossing > /dev/null
    if t_data > 6n
      let phase = t_data - t_clock - period*floor((t_data - t_clock)/period)
      if phase < hold
        let hold = phase
      end
      if period - phase < setup
        let setup = period - phase
      end
    end
    let crossing = crossing + 1
  end
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  echo setup_$name = $&setup_ps
  echo hold_$name = $&hold_ps
  let stage = stage + 1
end
.endc

.end
