* 4:2 retiming mux on ck250

* Static latch, open while en is high, inverting output
.subckt tx_mux42_latch d en enb n qn vdd vss
xmtn d en n vss sg13_lv_nmos w=0.5u l=0.13u       $ overrides the keeper at ss_cold
xmtp d enb n vdd sg13_lv_pmos w=0.5u l=0.13u      $ overrides the keeper at ss_cold
xmin qn n vss vss sg13_lv_nmos w=0.3u l=0.13u     $ one pass gate of load
xmip qn n vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one pass gate of load
xmkn n qn vss vss sg13_lv_nmos w=0.15u l=0.4u     $ weak keeper
xmkp n qn vdd vdd sg13_lv_pmos w=0.15u l=0.4u     $ weak keeper
cw_n n vss 1f                                     $ estimated wire load
.ends tx_mux42_latch

* One lane, first shown while ck250 is high and second while it is low
.subckt tx_mux42_lane first second ck250 ck250b rst rstb e vdd vss
xfirst first ck250b ck250 firstl firstn vdd vss tx_mux42_latch
xsecondm second ck250b ck250 secondl secondn vdd vss tx_mux42_latch
xseconds secondn ck250 ck250b secondr secondp vdd vss tx_mux42_latch
xmsn secondi secondp vss vss sg13_lv_nmos w=0.3u l=0.13u    $ one pass gate of load
xmsp secondi secondp vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ one pass gate of load

* reset, e low at either ck250 level
* The reset devices only override the keepers of closed latches. An open latch passes the same
* level, because the logic holds its data at 0 in reset.
xmrf firstl rst vss vss sg13_lv_nmos w=0.15u l=0.13u      $ minimum, beats the 0.15/0.4 keeper
xmrm secondl rst vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, beats the 0.15/0.4 keeper
xmrs secondr rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ twice minimum, beats the 0.15/0.4 keeper

* select, first while ck250 is high
xmafn firstn ck250 x vss sg13_lv_nmos w=0.5u l=0.13u      $ moves x in about 50 ps
xmafp firstn ck250b x vdd sg13_lv_pmos w=0.5u l=0.13u     $ moves x in about 50 ps
xmasn secondi ck250b x vss sg13_lv_nmos w=0.5u l=0.13u    $ moves x in about 50 ps
xmasp secondi ck250 x vdd sg13_lv_pmos w=0.5u l=0.13u     $ moves x in about 50 ps
xmon e x vss vss sg13_lv_nmos w=0.5u l=0.13u              $ tx_mux21 input and wire
xmop e x vdd vdd sg13_lv_pmos w=1u l=0.13u                $ tx_mux21 input and wire
cw_x x vss 1f                                             $ estimated wire load
cw_e e vss 3f                                             $ estimated wire load
.ends tx_mux42_lane

.subckt tx_mux42 d0 d1 d2 d3 ck250 ck250b rst e0 e1 vdd vss
xmrn rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum, static load only
xmrp rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ minimum, static load only
xlane0 d0 d2 ck250 ck250b rst rstb e0 vdd vss tx_mux42_lane
xlane1 d1 d3 ck250 ck250b rst rstb e1 vdd vss tx_mux42_lane
.ends tx_mux42
