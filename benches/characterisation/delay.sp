clk_delay at every code: ck0, ck1 and ev0 against the input clock
.include header.spice
.include cells.spice
.include ../bench_cells.spice
.include params.spice
.options klu rshunt=1e13 reltol={reltol}
.csparam vdd={vdd}

* supplies
vvddl vddl 0 dc {vdd}
vvddb vddb 0 dc {vdd}

* bench clock at 500 MHz with 50 ps edges, buffered by two bench inverters
vck_src ck_s 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vckb_src ckb_s 0 pulse({vdd} 0 0.5n 50p 50p 0.95n 2n)
rck_src ck_s ck_r 200
rckb_src ckb_s ckb_r 200
xck_b1 ck_i ck_r vddb 0 bench_inv
xck_b2 ck ck_i vddb 0 bench_inv
xckb_b1 ckb_i ckb_r vddb 0 bench_inv
xckb_b2 ckb ckb_i vddb 0 bench_inv

* bias, and the code pins that the loop below sets
iib vddb ib dc {ibias}
vc0_src c0_s 0 dc 0
vc1_src c1_s 0 dc 0
vc2_src c2_s 0 dc 0
vc3_src c3_s 0 dc 0
rc0_src c0_s c0 1k
rc1_src c1_s c1 1k
rc2_src c2_s c2 1k
rc3_src c3_s c3 1k

xdly ck ckb ib c0 c1 c2 c3 ck0 ck1 ev0 ev1 vddl 0 clk_delay

* loads: flip-flop clocks on ck0 and ck1, StrongARM tails on ev0 and ev1
xl0 ck0 0 cap_cmim w=3.2u l=3.2u
xl1 ck1 0 cap_cmim w=3.2u l=3.2u
xe0 ev0 0 cap_cmim w=4.1u l=4.1u
xe1 ev1 0 cap_cmim w=4.1u l=4.1u

* Every edge is the fourth of its net, by which the line has nearly settled, and the last of them
* comes 10.3 ns in at ss_cold. A measure that fails leaves no vector in the new plot, so its echo
* stops the run with an error.
.control
let half = vdd/2
let low = vdd/10
let high = 9*vdd/10
let code = 0
while code < 16
  let b0 = vdd*(code - 2*floor(code/2))
  let b1 = vdd*(floor(code/2) - 2*floor(code/4))
  let b2 = vdd*(floor(code/4) - 2*floor(code/8))
  let b3 = vdd*floor(code/8)
  alter vc0_src dc = $&b0
  alter vc1_src dc = $&b1
  alter vc2_src dc = $&b2
  alter vc3_src dc = $&b3
  tran 10p 11n
  meas tran tck when v(ck)=$&half rise=4
  meas tran tckb when v(ckb)=$&half rise=4
  meas tran t0 when v(ck0)=$&half rise=4
  meas tran t1 when v(ck1)=$&half rise=4
  meas tran te when v(ev0)=$&half rise=4
  meas tran tef when v(ev0)=$&half fall=4
  meas tran te10 when v(ev0)=$&low rise=4
  meas tran te90 when v(ev0)=$&high rise=4
  echo "tck_$&code = $&tck"
  echo "tckb_$&code = $&tckb"
  echo "t0_$&code = $&t0"
  echo "t1_$&code = $&t1"
  echo "te_$&code = $&te"
  echo "tef_$&code = $&tef"
  echo "te10_$&code = $&te10"
  echo "te90_$&code = $&te90"
  destroy all
  let code = code + 1
end
.endc
.end
