rx_frontend slicer offset testbench
.include header.spice
.include circuits/rx_frontend.spice

.param v_hi={vdd/2+0.22*vdd} v_lo={vdd/2-0.22*vdd}

vsup vdd 0 {vdd}
iib vdd ibias 1u
vvm vms 0 {vdd/2}
rvm vms vmid 5k
xcvm vmid 0 cap_cmim w=25.8u l=25.8u

* each block gets its own reference lines through the ladder's source impedance
vrh rhs 0 {v_hi}
vrl rls 0 {v_lo}
rrhh rhs refhh 5k
xcrhh refhh 0 cap_cmim w=25.8u l=25.8u
rrlh rls reflh 5k
xcrlh reflh 0 cap_cmim w=25.8u l=25.8u
rrhl rhs refhl 5k
xcrhl refhl 0 cap_cmim w=25.8u l=25.8u
rrll rls refll 5k
xcrll refll 0 cap_cmim w=25.8u l=25.8u

* evaluations every 2 ns per phase
ve0 e0s 0 pulse(0 {vdd} 0.975n 50p 50p 450p 2n)
ve1 e1s 0 pulse(0 {vdd} 1.975n 50p 50p 450p 2n)
re0 e0s ev0 200
re1 e1s ev1 200

* node near RefH for the N slicers and near RefL for the P slicers, floating on its bond share
* behind 100 kohm, so that kickback sees the node capacitance
vph phs 0 {v_hi}
rph phs padh 100k
cph padh 0 150f
vpl pls 0 {v_lo}
rpl pls padl 100k
cpl padl 0 150f
vtxp txp 0 0
xh txp padh vmid ibias 0 0 0 refhh reflh ev0 ev1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 qn0 qn1 hp0 hp1 vdd 0 rx_frontend
xl txp padl vmid ibias 0 0 0 refhl refll ev0 ev1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ln0 ln1 qp0 qp1 vdd 0 rx_frontend
xq0 qn0 y0 vdd 0 bench_inv
xq1 qn1 y1 vdd 0 bench_inv
xq2 qp0 y2 vdd 0 bench_inv
xq3 qp1 y3 vdd 0 bench_inv
xq4 hp0 y4 vdd 0 bench_inv
xq5 hp1 y5 vdd 0 bench_inv
xq6 ln0 y6 vdd 0 bench_inv
xq7 ln1 y7 vdd 0 bench_inv

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bench_inv

.control
set noaskquit
let vh = @vrh[dc]
let vl = @vrl[dc]
set vh_s = "$&vh"
set vl_s = "$&vl"

* systematic offset at trim 0, bisection over +-20 mV, phase 0 from the evaluation at 1 ns and
* phase 1 from the one at 2 ns, each in its own loop. The comparator outputs are read just
* before the reset, so that a decision still resolving near the threshold counts by its sign.
let res = vector(4)
let ph = 0
while ph lt 2
  let blo = vector(2)*0 - 0.02
  let bhi = vector(2)*0 + 0.02
  let j = 0
  while j lt 11
    let mid = (blo + bhi)/2
    let v1 = $vh_s + mid[0]
    let v2 = $vl_s + mid[1]
    alter vph dc = v1
    alter vpl dc = v2
    tran 10p 2.5n
    if ph eq 0
      meas tran na find v(xh.xsn0.outa) at=1.42n
      meas tran nb find v(xh.xsn0.outb) at=1.42n
      meas tran pa find v(xl.xsp0.outa) at=1.42n
      meas tran pb find v(xl.xsp0.outb) at=1.42n
    else
      meas tran na find v(xh.xsn1.outa) at=2.42n
      meas tran nb find v(xh.xsn1.outb) at=2.42n
      meas tran pa find v(xl.xsp1.outa) at=2.42n
      meas tran pb find v(xl.xsp1.outb) at=2.42n
    end
    let dn = nb - na
    let dp = pb - pa
    if dn gt 0
      let bhi[0] = mid[0]
    else
      let blo[0] = mid[0]
    end
    if dp gt 0
      let bhi[1] = mid[1]
    else
      let blo[1] = mid[1]
    end
    let j = j + 1
  end
  let res[ph] = 500*(blo[0] + bhi[0])
  let res[ph + 2] = 500*(blo[1] + bhi[1])
  let ph = ph + 1
end
let offset_n0_mv = res[0]
let offset_n1_mv = res[1]
let offset_p0_mv = res[2]
let offset_p1_mv = res[3]
echo "offset_n0_mv = $&offset_n0_mv"
echo "offset_n1_mv = $&offset_n1_mv"
echo "offset_p0_mv = $&offset_p0_mv"
echo "offset_p1_mv = $&offset_p1_mv"

.endc
.end
