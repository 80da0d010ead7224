* Bench cells that stand outside the design: a clock and data buffer
.subckt bench_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends bench_inv
