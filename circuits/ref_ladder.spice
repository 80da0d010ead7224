* Reference ladder with 6-bit RefH and RefL selectors

.subckt ref_ladder rh0 rh1 rh2 rh3 rh4 rh5 rl0 rl1 rl2 rl3 rl4 rl5 refh refl vmid vdd vss

* string, 15 kohm from vdd to vss
* Every device has l = 1u, so the contact heads are the same fraction of each
* and the tap ratios hold over temperature and the resistor corners.
xtop vdd h63 vss ref_ladder_span5
xhighspan h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 h17 h18 h19 h20
+ h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31 h32 h33 h34 h35 h36 h37 h38 h39 h40 h41
+ h42 h43 h44 h45 h46 h47 h48 h49 h50 h51 h52 h53 h54 h55 h56 h57 h58 h59 h60 h61 h62
+ h63 vss ref_ladder_fine
xupper h0 vmid vss ref_ladder_span4
xlower vmid l0 vss ref_ladder_span4
xlowspan l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20
+ l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41
+ l42 l43 l44 l45 l46 l47 l48 l49 l50 l51 l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62
+ l63 vss ref_ladder_fine
xbottom l63 vss vss ref_ladder_span5

* code buffers
xbufh0 rh0 sh0 th0 vdd vss ref_ladder_buffer
xbufh1 rh1 sh1 th1 vdd vss ref_ladder_buffer
xbufh2 rh2 sh2 th2 vdd vss ref_ladder_buffer
xbufh3 rh3 sh3 th3 vdd vss ref_ladder_buffer
xbufh4 rh4 sh4 th4 vdd vss ref_ladder_buffer
xbufh5 rh5 sh5 th5 vdd vss ref_ladder_buffer
xbufl0 rl0 sl0 tl0 vdd vss ref_ladder_buffer
xbufl1 rl1 sl1 tl1 vdd vss ref_ladder_buffer
xbufl2 rl2 sl2 tl2 vdd vss ref_ladder_buffer
xbufl3 rl3 sl3 tl3 vdd vss ref_ladder_buffer
xbufl4 rl4 sl4 tl4 vdd vss ref_ladder_buffer
xbufl5 rl5 sl5 tl5 vdd vss ref_ladder_buffer

* selectors, pmos near vdd and nmos near vss
xselh h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 h17 h18 h19 h20
+ h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31 h32 h33 h34 h35 h36 h37 h38 h39 h40 h41
+ h42 h43 h44 h45 h46 h47 h48 h49 h50 h51 h52 h53 h54 h55 h56 h57 h58 h59 h60 h61 h62 h63
+ sh0 th0 sh1 th1 sh2 th2 sh3 th3 sh4 th4 sh5 th5 refh vdd ref_ladder_ptree64
xsell l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20
+ l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41
+ l42 l43 l44 l45 l46 l47 l48 l49 l50 l51 l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62 l63
+ sl0 tl0 sl1 tl1 sl2 tl2 sl3 tl3 sl4 tl4 sl5 tl5 refl vss ref_ladder_ntree64

* decoupling
xdech refh vss cap_cmim w=25.8u l=25.8u   $ 1 pF, holds the node through the tie switch
xdecl refl vss cap_cmim w=25.8u l=25.8u   $ 1 pF, holds the node through the tie switch
xdecm vmid vss cap_cmim w=25.8u l=25.8u   $ 1 pF, holds the node through the tie switch

cw_refh refh vss 10f   $ estimated wire load
cw_refl refl vss 10f   $ estimated wire load
cw_vmid vmid vss 10f   $ estimated wire load

.ends ref_ladder


* 63 steps of 33.3 ohm, one LSB each
.subckt ref_ladder_fine n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20
+ n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41
+ n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 bn
xr0 n0 n1 bn rppd w=9.9u l=1u   $ 33.3 ohm, 0.14 VDD over 63 steps of a 15 kohm string
xr1 n1 n2 bn rppd w=9.9u l=1u
xr2 n2 n3 bn rppd w=9.9u l=1u
xr3 n3 n4 bn rppd w=9.9u l=1u
xr4 n4 n5 bn rppd w=9.9u l=1u
xr5 n5 n6 bn rppd w=9.9u l=1u
xr6 n6 n7 bn rppd w=9.9u l=1u
xr7 n7 n8 bn rppd w=9.9u l=1u
xr8 n8 n9 bn rppd w=9.9u l=1u
xr9 n9 n10 bn rppd w=9.9u l=1u
xr10 n10 n11 bn rppd w=9.9u l=1u
xr11 n11 n12 bn rppd w=9.9u l=1u
xr12 n12 n13 bn rppd w=9.9u l=1u
xr13 n13 n14 bn rppd w=9.9u l=1u
xr14 n14 n15 bn rppd w=9.9u l=1u
xr15 n15 n16 bn rppd w=9.9u l=1u
xr16 n16 n17 bn rppd w=9.9u l=1u
xr17 n17 n18 bn rppd w=9.9u l=1u
xr18 n18 n19 bn rppd w=9.9u l=1u
xr19 n19 n20 bn rppd w=9.9u l=1u
xr20 n20 n21 bn rppd w=9.9u l=1u
xr21 n21 n22 bn rppd w=9.9u l=1u
xr22 n22 n23 bn rppd w=9.9u l=1u
xr23 n23 n24 bn rppd w=9.9u l=1u
xr24 n24 n25 bn rppd w=9.9u l=1u
xr25 n25 n26 bn rppd w=9.9u l=1u
xr26 n26 n27 bn rppd w=9.9u l=1u
xr27 n27 n28 bn rppd w=9.9u l=1u
xr28 n28 n29 bn rppd w=9.9u l=1u
xr29 n29 n30 bn rppd w=9.9u l=1u
xr30 n30 n31 bn rppd w=9.9u l=1u
xr31 n31 n32 bn rppd w=9.9u l=1u
xr32 n32 n33 bn rppd w=9.9u l=1u
xr33 n33 n34 bn rppd w=9.9u l=1u
xr34 n34 n35 bn rppd w=9.9u l=1u
xr35 n35 n36 bn rppd w=9.9u l=1u
xr36 n36 n37 bn rppd w=9.9u l=1u
xr37 n37 n38 bn rppd w=9.9u l=1u
xr38 n38 n39 bn rppd w=9.9u l=1u
xr39 n39 n40 bn rppd w=9.9u l=1u
xr40 n40 n41 bn rppd w=9.9u l=1u
xr41 n41 n42 bn rppd w=9.9u l=1u
xr42 n42 n43 bn rppd w=9.9u l=1u
xr43 n43 n44 bn rppd w=9.9u l=1u
xr44 n44 n45 bn rppd w=9.9u l=1u
xr45 n45 n46 bn rppd w=9.9u l=1u
xr46 n46 n47 bn rppd w=9.9u l=1u
xr47 n47 n48 bn rppd w=9.9u l=1u
xr48 n48 n49 bn rppd w=9.9u l=1u
xr49 n49 n50 bn rppd w=9.9u l=1u
xr50 n50 n51 bn rppd w=9.9u l=1u
xr51 n51 n52 bn rppd w=9.9u l=1u
xr52 n52 n53 bn rppd w=9.9u l=1u
xr53 n53 n54 bn rppd w=9.9u l=1u
xr54 n54 n55 bn rppd w=9.9u l=1u
xr55 n55 n56 bn rppd w=9.9u l=1u
xr56 n56 n57 bn rppd w=9.9u l=1u
xr57 n57 n58 bn rppd w=9.9u l=1u
xr58 n58 n59 bn rppd w=9.9u l=1u
xr59 n59 n60 bn rppd w=9.9u l=1u
xr60 n60 n61 bn rppd w=9.9u l=1u
xr61 n61 n62 bn rppd w=9.9u l=1u
xr62 n62 n63 bn rppd w=9.9u l=1u
.ends ref_ladder_fine

* 2.4 kohm, 0.16 VDD
.subckt ref_ladder_span4 a b bn
xr0 a n1 bn rppd w=0.545u l=1u   $ 600 ohm
xr1 n1 n2 bn rppd w=0.545u l=1u  $ 600 ohm
xr2 n2 n3 bn rppd w=0.545u l=1u  $ 600 ohm
xr3 n3 b bn rppd w=0.545u l=1u   $ 600 ohm
.ends ref_ladder_span4

* 3 kohm, 0.20 VDD
.subckt ref_ladder_span5 a b bn
xr0 a n1 bn rppd w=0.545u l=1u   $ 600 ohm
xr1 n1 n2 bn rppd w=0.545u l=1u  $ 600 ohm
xr2 n2 n3 bn rppd w=0.545u l=1u  $ 600 ohm
xr3 n3 n4 bn rppd w=0.545u l=1u  $ 600 ohm
xr4 n4 b bn rppd w=0.545u l=1u   $ 600 ohm
.ends ref_ladder_span5

* code bit, its complement and a buffered copy
.subckt ref_ladder_buffer a s t vdd vss
xm0 t a vss vss sg13_lv_nmos w=0.3u l=0.13u    $ static load only
xm1 t a vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ static load only
xm2 s t vss vss sg13_lv_nmos w=0.3u l=0.13u    $ static load only
xm3 s t vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ static load only
.ends ref_ladder_buffer


* Binary selection trees. Input k is passed when the code equals k. s and t
* of each level are the buffered bit and its complement.

.subckt ref_ladder_ptree2 i0 i1
+ s0 t0 y body
xm0 i0 s0 y body sg13_lv_pmos w=6u l=0.13u   $ six in series settle 1 pF within 64 ns at ss
xm1 i1 t0 y body sg13_lv_pmos w=6u l=0.13u   $ six in series settle 1 pF within 64 ns at ss
.ends ref_ladder_ptree2

.subckt ref_ladder_ptree4 i0 i1 i2 i3
+ s0 t0 s1 t1 y body
xlow i0 i1
+ s0 t0 low body ref_ladder_ptree2
xhigh i2 i3
+ s0 t0 high body ref_ladder_ptree2
xtop low high s1 t1 y body ref_ladder_ptree2
.ends ref_ladder_ptree4

.subckt ref_ladder_ptree8 i0 i1 i2 i3 i4 i5 i6 i7
+ s0 t0 s1 t1 s2 t2 y body
xlow i0 i1 i2 i3
+ s0 t0 s1 t1 low body ref_ladder_ptree4
xhigh i4 i5 i6 i7
+ s0 t0 s1 t1 high body ref_ladder_ptree4
xtop low high s2 t2 y body ref_ladder_ptree2
.ends ref_ladder_ptree8

.subckt ref_ladder_ptree16 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ s0 t0 s1 t1 s2 t2 s3 t3 y body
xlow i0 i1 i2 i3 i4 i5 i6 i7
+ s0 t0 s1 t1 s2 t2 low body ref_ladder_ptree8
xhigh i8 i9 i10 i11 i12 i13 i14 i15
+ s0 t0 s1 t1 s2 t2 high body ref_ladder_ptree8
xtop low high s3 t3 y body ref_ladder_ptree2
.ends ref_ladder_ptree16

.subckt ref_ladder_ptree32 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19
+ i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 y body
xlow i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ s0 t0 s1 t1 s2 t2 s3 t3 low body ref_ladder_ptree16
xhigh i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ s0 t0 s1 t1 s2 t2 s3 t3 high body ref_ladder_ptree16
xtop low high s4 t4 y body ref_ladder_ptree2
.ends ref_ladder_ptree32

.subckt ref_ladder_ptree64 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19
+ i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43
+ i44 i45 i46 i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 s5 t5 y body
xlow i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24
+ i25 i26 i27 i28 i29 i30 i31
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 low body ref_ladder_ptree32
xhigh i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49 i50 i51 i52 i53
+ i54 i55 i56 i57 i58 i59 i60 i61 i62 i63
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 high body ref_ladder_ptree32
xtop low high s5 t5 y body ref_ladder_ptree2
.ends ref_ladder_ptree64

.subckt ref_ladder_ntree2 i0 i1
+ s0 t0 y body
xm0 i0 t0 y body sg13_lv_nmos w=3u l=0.13u   $ six in series settle 1 pF within 64 ns at ss
xm1 i1 s0 y body sg13_lv_nmos w=3u l=0.13u   $ six in series settle 1 pF within 64 ns at ss
.ends ref_ladder_ntree2

.subckt ref_ladder_ntree4 i0 i1 i2 i3
+ s0 t0 s1 t1 y body
xlow i0 i1
+ s0 t0 low body ref_ladder_ntree2
xhigh i2 i3
+ s0 t0 high body ref_ladder_ntree2
xtop low high s1 t1 y body ref_ladder_ntree2
.ends ref_ladder_ntree4

.subckt ref_ladder_ntree8 i0 i1 i2 i3 i4 i5 i6 i7
+ s0 t0 s1 t1 s2 t2 y body
xlow i0 i1 i2 i3
+ s0 t0 s1 t1 low body ref_ladder_ntree4
xhigh i4 i5 i6 i7
+ s0 t0 s1 t1 high body ref_ladder_ntree4
xtop low high s2 t2 y body ref_ladder_ntree2
.ends ref_ladder_ntree8

.subckt ref_ladder_ntree16 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ s0 t0 s1 t1 s2 t2 s3 t3 y body
xlow i0 i1 i2 i3 i4 i5 i6 i7
+ s0 t0 s1 t1 s2 t2 low body ref_ladder_ntree8
xhigh i8 i9 i10 i11 i12 i13 i14 i15
+ s0 t0 s1 t1 s2 t2 high body ref_ladder_ntree8
xtop low high s3 t3 y body ref_ladder_ntree2
.ends ref_ladder_ntree16

.subckt ref_ladder_ntree32 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19
+ i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 y body
xlow i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ s0 t0 s1 t1 s2 t2 s3 t3 low body ref_ladder_ntree16
xhigh i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31
+ s0 t0 s1 t1 s2 t2 s3 t3 high body ref_ladder_ntree16
xtop low high s4 t4 y body ref_ladder_ntree2
.ends ref_ladder_ntree32

.subckt ref_ladder_ntree64 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19
+ i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43
+ i44 i45 i46 i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 s5 t5 y body
xlow i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24
+ i25 i26 i27 i28 i29 i30 i31
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 low body ref_ladder_ntree32
xhigh i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49 i50 i51 i52 i53
+ i54 i55 i56 i57 i58 i59 i60 i61 i62 i63
+ s0 t0 s1 t1 s2 t2 s3 t3 s4 t4 high body ref_ladder_ntree32
xtop low high s5 t5 y body ref_ladder_ntree2
.ends ref_ladder_ntree64
