* Forwarded clock driver

.subckt clk_tx ckp ckn txckp txckn vdd vss
xsidep ckp txckp vdd vss clk_tx_side
xsiden ckn txckn vdd vss clk_tx_side
.ends clk_tx


.subckt clk_tx_side in electrode vdd vss

* driver
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 drive mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn2 drive mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ 3u/6u: about 100 fF through the driving capacitor in under 100 ps at ss
cw_mid mid vss 1f $ estimated wire load
cw_drive drive vss 3f $ estimated wire load

* driving capacitor
xcd drive electrode cap_cmim w=11.5u l=11.5u $ 200 fF

* electrode bias
* Two long triode devices split the supply at the electrode. They are kept
* fairly strong so that the electrode's mean level settles within tens of ns
* when the clock starts, which shortens the receiver's start-up.
xpb electrode vss vdd vdd sg13_lv_pmos w=0.3u l=2u
xnb electrode vdd vss vss sg13_lv_nmos w=0.15u l=5u

.ends clk_tx_side
