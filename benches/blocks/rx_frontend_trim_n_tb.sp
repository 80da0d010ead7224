rx_frontend trim testbench, NMOS-input slicers
.include header.spice
.include circuits/rx_frontend.spice

vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vref refh 0 {vdd/2+0.22*vdd}

* one evaluation at 0.5 ns, long enough for decisions right at the threshold
vev evsrc 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 4n)
rev evsrc ev 200
xevn evb ev 0 0 sg13_lv_nmos w=1u l=0.13u
xevp evb ev vdd vdd sg13_lv_pmos w=2u l=0.13u

* one slicer a code, sign and magnitude
vin0 in0 0 {vdd/2+0.22*vdd}
xs0 in0 refh ev 0 0 0 0 0 0 q0 vdd 0 rx_frontend_slicer_n
xl0 q0 l0 vdd 0 bench_inv
vin1 in1 0 {vdd/2+0.22*vdd}
xs1 in1 refh ev 0 0 0 0 0 hi q1 vdd 0 rx_frontend_slicer_n
xl1 q1 l1 vdd 0 bench_inv
vin2 in2 0 {vdd/2+0.22*vdd}
xs2 in2 refh ev hi 0 0 0 0 0 q2 vdd 0 rx_frontend_slicer_n
xl2 q2 l2 vdd 0 bench_inv
vin3 in3 0 {vdd/2+0.22*vdd}
xs3 in3 refh ev hi 0 0 0 0 hi q3 vdd 0 rx_frontend_slicer_n
xl3 q3 l3 vdd 0 bench_inv
vin4 in4 0 {vdd/2+0.22*vdd}
xs4 in4 refh ev 0 hi 0 0 0 0 q4 vdd 0 rx_frontend_slicer_n
xl4 q4 l4 vdd 0 bench_inv
vin5 in5 0 {vdd/2+0.22*vdd}
xs5 in5 refh ev 0 hi 0 0 0 hi q5 vdd 0 rx_frontend_slicer_n
xl5 q5 l5 vdd 0 bench_inv
vin6 in6 0 {vdd/2+0.22*vdd}
xs6 in6 refh ev hi hi 0 0 0 0 q6 vdd 0 rx_frontend_slicer_n
xl6 q6 l6 vdd 0 bench_inv
vin7 in7 0 {vdd/2+0.22*vdd}
xs7 in7 refh ev hi hi 0 0 0 hi q7 vdd 0 rx_frontend_slicer_n
xl7 q7 l7 vdd 0 bench_inv
vin8 in8 0 {vdd/2+0.22*vdd}
xs8 in8 refh ev 0 0 hi 0 0 0 q8 vdd 0 rx_frontend_slicer_n
xl8 q8 l8 vdd 0 bench_inv
vin9 in9 0 {vdd/2+0.22*vdd}
xs9 in9 refh ev 0 0 hi 0 0 hi q9 vdd 0 rx_frontend_slicer_n
xl9 q9 l9 vdd 0 bench_inv
vin10 in10 0 {vdd/2+0.22*vdd}
xs10 in10 refh ev hi hi hi 0 0 0 q10 vdd 0 rx_frontend_slicer_n
xl10 q10 l10 vdd 0 bench_inv
vin11 in11 0 {vdd/2+0.22*vdd}
xs11 in11 refh ev hi hi hi 0 0 hi q11 vdd 0 rx_frontend_slicer_n
xl11 q11 l11 vdd 0 bench_inv
vin12 in12 0 {vdd/2+0.22*vdd}
xs12 in12 refh ev 0 0 0 hi 0 0 q12 vdd 0 rx_frontend_slicer_n
xl12 q12 l12 vdd 0 bench_inv
vin13 in13 0 {vdd/2+0.22*vdd}
xs13 in13 refh ev 0 0 0 hi 0 hi q13 vdd 0 rx_frontend_slicer_n
xl13 q13 l13 vdd 0 bench_inv
vin14 in14 0 {vdd/2+0.22*vdd}
xs14 in14 refh ev hi hi hi hi 0 0 q14 vdd 0 rx_frontend_slicer_n
xl14 q14 l14 vdd 0 bench_inv
vin15 in15 0 {vdd/2+0.22*vdd}
xs15 in15 refh ev hi hi hi hi 0 hi q15 vdd 0 rx_frontend_slicer_n
xl15 q15 l15 vdd 0 bench_inv
vin16 in16 0 {vdd/2+0.22*vdd}
xs16 in16 refh ev 0 0 0 0 hi 0 q16 vdd 0 rx_frontend_slicer_n
xl16 q16 l16 vdd 0 bench_inv
vin17 in17 0 {vdd/2+0.22*vdd}
xs17 in17 refh ev 0 0 0 0 hi hi q17 vdd 0 rx_frontend_slicer_n
xl17 q17 l17 vdd 0 bench_inv
vin18 in18 0 {vdd/2+0.22*vdd}
xs18 in18 refh ev hi hi hi hi hi 0 q18 vdd 0 rx_frontend_slicer_n
xl18 q18 l18 vdd 0 bench_inv
vin19 in19 0 {vdd/2+0.22*vdd}
xs19 in19 refh ev hi hi hi hi hi hi q19 vdd 0 rx_frontend_slicer_n
xl19 q19 l19 vdd 0 bench_inv

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bench_inv

.control
set noaskquit
let vr = @vref[dc]
set vr_s = "$&vr"

* threshold of every slicer by bisection over +-90 mV
let blo = vector(20)*0 - 0.09
let bhi = vector(20)*0 + 0.09
let j = 0
while j lt 11
  let mid = (blo + bhi)/2
  let val = $vr_s + mid[0]
  alter vin0 dc = val
  let val = $vr_s + mid[1]
  alter vin1 dc = val
  let val = $vr_s + mid[2]
  alter vin2 dc = val
  let val = $vr_s + mid[3]
  alter vin3 dc = val
  let val = $vr_s + mid[4]
  alter vin4 dc = val
  let val = $vr_s + mid[5]
  alter vin5 dc = val
  let val = $vr_s + mid[6]
  alter vin6 dc = val
  let val = $vr_s + mid[7]
  alter vin7 dc = val
  let val = $vr_s + mid[8]
  alter vin8 dc = val
  let val = $vr_s + mid[9]
  alter vin9 dc = val
  let val = $vr_s + mid[10]
  alter vin10 dc = val
  let val = $vr_s + mid[11]
  alter vin11 dc = val
  let val = $vr_s + mid[12]
  alter vin12 dc = val
  let val = $vr_s + mid[13]
  alter vin13 dc = val
  let val = $vr_s + mid[14]
  alter vin14 dc = val
  let val = $vr_s + mid[15]
  alter vin15 dc = val
  let val = $vr_s + mid[16]
  alter vin16 dc = val
  let val = $vr_s + mid[17]
  alter vin17 dc = val
  let val = $vr_s + mid[18]
  alter vin18 dc = val
  let val = $vr_s + mid[19]
  alter vin19 dc = val
  tran 10p 2.2n
  let half = @vsup[dc]/2
  let d = vector(20)
  meas tran dq find v(q0) at=2.1n
  let d[0] = dq
  meas tran dq find v(q1) at=2.1n
  let d[1] = dq
  meas tran dq find v(q2) at=2.1n
  let d[2] = dq
  meas tran dq find v(q3) at=2.1n
  let d[3] = dq
  meas tran dq find v(q4) at=2.1n
  let d[4] = dq
  meas tran dq find v(q5) at=2.1n
  let d[5] = dq
  meas tran dq find v(q6) at=2.1n
  let d[6] = dq
  meas tran dq find v(q7) at=2.1n
  let d[7] = dq
  meas tran dq find v(q8) at=2.1n
  let d[8] = dq
  meas tran dq find v(q9) at=2.1n
  let d[9] = dq
  meas tran dq find v(q10) at=2.1n
  let d[10] = dq
  meas tran dq find v(q11) at=2.1n
  let d[11] = dq
  meas tran dq find v(q12) at=2.1n
  let d[12] = dq
  meas tran dq find v(q13) at=2.1n
  let d[13] = dq
  meas tran dq find v(q14) at=2.1n
  let d[14] = dq
  meas tran dq find v(q15) at=2.1n
  let d[15] = dq
  meas tran dq find v(q16) at=2.1n
  let d[16] = dq
  meas tran dq find v(q17) at=2.1n
  let d[17] = dq
  meas tran dq find v(q18) at=2.1n
  let d[18] = dq
  meas tran dq find v(q19) at=2.1n
  let d[19] = dq
  let k = 0
  while k lt 20
    if d[k] gt half
      let bhi[k] = mid[k]
    else
      let blo[k] = mid[k]
    end
    let k = k + 1
  end
  let j = j + 1
end
let th = 500*(blo + bhi)

let trim_n_p0_mv = th[0]
echo "trim_n_p0_mv = $&trim_n_p0_mv"
let trim_n_m0_mv = th[1]
echo "trim_n_m0_mv = $&trim_n_m0_mv"
let trim_n_p1_mv = th[2]
echo "trim_n_p1_mv = $&trim_n_p1_mv"
let trim_n_m1_mv = th[3]
echo "trim_n_m1_mv = $&trim_n_m1_mv"
let trim_n_p2_mv = th[4]
echo "trim_n_p2_mv = $&trim_n_p2_mv"
let trim_n_m2_mv = th[5]
echo "trim_n_m2_mv = $&trim_n_m2_mv"
let trim_n_p3_mv = th[6]
echo "trim_n_p3_mv = $&trim_n_p3_mv"
let trim_n_m3_mv = th[7]
echo "trim_n_m3_mv = $&trim_n_m3_mv"
let trim_n_p4_mv = th[8]
echo "trim_n_p4_mv = $&trim_n_p4_mv"
let trim_n_m4_mv = th[9]
echo "trim_n_m4_mv = $&trim_n_m4_mv"
let trim_n_p7_mv = th[10]
echo "trim_n_p7_mv = $&trim_n_p7_mv"
let trim_n_m7_mv = th[11]
echo "trim_n_m7_mv = $&trim_n_m7_mv"
let trim_n_p8_mv = th[12]
echo "trim_n_p8_mv = $&trim_n_p8_mv"
let trim_n_m8_mv = th[13]
echo "trim_n_m8_mv = $&trim_n_m8_mv"
let trim_n_p15_mv = th[14]
echo "trim_n_p15_mv = $&trim_n_p15_mv"
let trim_n_m15_mv = th[15]
echo "trim_n_m15_mv = $&trim_n_m15_mv"
let trim_n_p16_mv = th[16]
echo "trim_n_p16_mv = $&trim_n_p16_mv"
let trim_n_m16_mv = th[17]
echo "trim_n_m16_mv = $&trim_n_m16_mv"
let trim_n_p31_mv = th[18]
echo "trim_n_p31_mv = $&trim_n_p31_mv"
let trim_n_m31_mv = th[19]
echo "trim_n_m31_mv = $&trim_n_m31_mv"

* LSB and range each way, code 0 with either sign, and monotonic order of the codes measured
let trim_lsb_pos_mv = (th[18] - th[0])/31
let trim_lsb_neg_mv = (th[1] - th[19])/31
let trim_range_pos_mv = th[18] - th[0]
let trim_range_neg_mv = th[1] - th[19]
let trim_zero_sign_mv = abs(th[1] - th[0])
echo "trim_lsb_pos_mv = $&trim_lsb_pos_mv"
echo "trim_lsb_neg_mv = $&trim_lsb_neg_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_zero_sign_mv = $&trim_zero_sign_mv"
let trim_nonmonotonic = 0
let trim_nonmonotonic = trim_nonmonotonic + (th[17] le th[19])
let trim_nonmonotonic = trim_nonmonotonic + (th[15] le th[17])
let trim_nonmonotonic = trim_nonmonotonic + (th[13] le th[15])
let trim_nonmonotonic = trim_nonmonotonic + (th[11] le th[13])
let trim_nonmonotonic = trim_nonmonotonic + (th[9] le th[11])
let trim_nonmonotonic = trim_nonmonotonic + (th[7] le th[9])
let trim_nonmonotonic = trim_nonmonotonic + (th[5] le th[7])
let trim_nonmonotonic = trim_nonmonotonic + (th[3] le th[5])
let trim_nonmonotonic = trim_nonmonotonic + (th[1] le th[3])
let trim_nonmonotonic = trim_nonmonotonic + (th[2] le th[0])
let trim_nonmonotonic = trim_nonmonotonic + (th[4] le th[2])
let trim_nonmonotonic = trim_nonmonotonic + (th[6] le th[4])
let trim_nonmonotonic = trim_nonmonotonic + (th[8] le th[6])
let trim_nonmonotonic = trim_nonmonotonic + (th[10] le th[8])
let trim_nonmonotonic = trim_nonmonotonic + (th[12] le th[10])
let trim_nonmonotonic = trim_nonmonotonic + (th[14] le th[12])
let trim_nonmonotonic = trim_nonmonotonic + (th[16] le th[14])
let trim_nonmonotonic = trim_nonmonotonic + (th[18] le th[16])
echo "trim_nonmonotonic = $&trim_nonmonotonic"
.endc
.end
