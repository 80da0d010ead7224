* 4:2 retiming mux on ck250

* Static latch, open while en is high, inverting output
.subckt tx_mux42_latch d en enb qn vdd vss
xmtn d en n vss sg13_lv_nmos w=0.5u l=0.13u       $ overrides the keeper at ss_cold
xmtp d enb n vdd sg13_lv_pmos w=0.5u l=0.13u      $ overrides the keeper at ss_cold
xmin qn n vss vss sg13_lv_nmos w=0.3u l=0.13u     $ one pass gate of load
xmip qn n vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one pass gate of load
xmkn n qn vss vss sg13_lv_nmos w=0.15u l=0.4u     $ weak keeper
xmkp n qn vdd vdd sg13_lv_pmos w=0.15u l=0.4u     $ weak keeper
cw_n n vss 1f                                     $ estimated wire load
.ends tx_mux42_latch

* One lane, first shown while ck250 is high and second while it is low
.subckt tx_mux42_lane first second ck250 ck250b e vdd vss
xfirst first ck250b ck250 firstn vdd vss tx_mux42_latch
xsecondm second ck250b ck250 secondn vdd vss tx_mux42_latch
xseconds secondn ck250 ck250b secondp vdd vss tx_mux42_latch
xmsn secondi secondp vss vss sg13_lv_nmos w=0.3u l=0.13u    $ one pass gate of load
xmsp secondi secondp vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ one pass gate of load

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

.subckt tx_mux42 d0 d1 d2 d3 ck250 ck250b e0 e1 vdd vss
xlane0 d0 d2 ck250 ck250b e0 vdd vss tx_mux42_lane
xlane1 d1 d3 ck250 ck250b e1 vdd vss tx_mux42_lane
.ends tx_mux42
