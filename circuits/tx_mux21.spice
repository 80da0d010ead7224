* 2:1 retiming mux on ck500

* Static latch, open while en is high, inverting output
.subckt tx_mux21_latch d en enb qn n vdd vss
xmtn d en n vss sg13_lv_nmos w=0.5u l=0.13u       $ overrides the keeper at ss_cold
xmtp d enb n vdd sg13_lv_pmos w=0.5u l=0.13u      $ overrides the keeper at ss_cold
xmin qn n vss vss sg13_lv_nmos w=0.3u l=0.13u     $ one pass gate of load
xmip qn n vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one pass gate of load
xmkn n qn vss vss sg13_lv_nmos w=0.15u l=0.4u     $ weak keeper
xmkp n qn vdd vdd sg13_lv_pmos w=0.15u l=0.4u     $ weak keeper
cw_n n vss 1f                                     $ estimated wire load
.ends tx_mux21_latch

.subckt tx_mux21 e0 e1 ck500 ck500b rst s vdd vss

* Both inputs are taken on the ck500 falling edge, in the middle of their
* 2 ns window, because tx_mux42 moves them just after ck500 rises.
xlatch0a e0 ck500 ck500b e0n n0a vdd vss tx_mux21_latch
xlatch0b e0n ck500b ck500 e0p n0b vdd vss tx_mux21_latch
xlatch1a e1 ck500 ck500b e1n n1a vdd vss tx_mux21_latch
xlatch1b e1n ck500b ck500 e1p n1b vdd vss tx_mux21_latch
xlatch1c e1p ck500 ck500b e1q n1c vdd vss tx_mux21_latch

* reset
* Each latch is forced to the state that e0 = e1 = 0 gives, which tx_mux42 also holds in reset, so
* the driver sits at 0 with ck500 stopped at either level. The devices only need to beat the keepers.
xrin rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xrip rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr0a n0a rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0b n0b rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr1a n1a rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1b n1b rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr1c n1c rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xmin e0i e0p vss vss sg13_lv_nmos w=0.3u l=0.13u     $ one pass gate of load
xmip e0i e0p vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one pass gate of load

* select, e0 while ck500 is high
xmafn e0i ck500 x vss sg13_lv_nmos w=0.6u l=0.13u    $ moves x in about 40 ps
xmafp e0i ck500b x vdd sg13_lv_pmos w=0.6u l=0.13u   $ moves x in about 40 ps
xmasn e1q ck500b x vss sg13_lv_nmos w=0.6u l=0.13u   $ moves x in about 40 ps
xmasp e1q ck500 x vdd sg13_lv_pmos w=0.6u l=0.13u    $ moves x in about 40 ps
xmon s x vss vss sg13_lv_nmos w=0.8u l=0.13u         $ fall matched to rise into tx_driver
xmop s x vdd vdd sg13_lv_pmos w=1.5u l=0.13u         $ tx_driver input
cw_x x vss 1f                                        $ estimated wire load
cw_s s vss 2f                                        $ estimated wire load

.ends tx_mux21
