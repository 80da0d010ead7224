* Pad driver for txp

.subckt tx_driver s txp vdd vss
xm1n a s vss vss sg13_lv_nmos w=0.3u l=0.13u              $ light load on tx_mux21
xm1p a s vdd vdd sg13_lv_pmos w=1u l=0.13u                $ equal rise and fall
xm2n b a vss vss sg13_lv_nmos w=0.8u l=0.13u              $ taper of about 3
xm2p b a vdd vdd sg13_lv_pmos w=2.6u l=0.13u              $ taper of about 3
xm3n c b vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2         $ taper of about 3
xm3p c b vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=4         $ taper of about 3
xm4n txp c vss vss sg13_lv_nmos w=8.5u l=0.13u ng=4       $ 110 ohm at ss_hot, fall matched to rise
xm4p txp c vdd vdd sg13_lv_pmos w=23u l=0.13u ng=8        $ 120 ohm at ss_hot
cw_c c vss 2f                                             $ estimated wire load
.ends tx_driver
