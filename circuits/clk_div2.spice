* Divide-by-two with matched complementary outputs

.subckt clk_div2 ck ckb rst q qb vdd vss

* next state, held low in reset
xmdp1 dp q vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair, twice the nmos
xmdp2 d rst dp vdd sg13_lv_pmos w=0.6u l=0.13u       $ series pair
xmdn1 d q vss vss sg13_lv_nmos w=0.3u l=0.13u        $ settles well inside half a ck period
xmdn2 d rst vss vss sg13_lv_nmos w=0.3u l=0.13u      $ settles well inside half a ck period
xmdpn dp q vss vss sg13_lv_nmos w=0.15u l=0.13u      $ minimum, holds dp, which floats in reset with q high

* master, open while ck is low
xmmtn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u        $ settles well inside half a ck period
xmmtp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u         $ settles well inside half a ck period
xmmin mb m vss vss sg13_lv_nmos w=0.8u l=0.13u       $ drives a slave node and its output inverter
xmmip mb m vdd vdd sg13_lv_pmos w=3u l=0.13u         $ drives a slave node and its output inverter
xmmbn m2 mb vss vss sg13_lv_nmos w=0.8u l=0.13u      $ drives a slave node and its output inverter
xmmbp m2 mb vdd vdd sg13_lv_pmos w=3u l=0.13u        $ drives a slave node and its output inverter
xmmfn m2 ck m vss sg13_lv_nmos w=0.3u l=0.13u        $ settles well inside half a ck period
xmmfp m2 ckb m vdd sg13_lv_pmos w=0.3u l=0.13u       $ settles well inside half a ck period

* slave, open while ck is high
* Both slave nodes are driven at once from the settled master, so q and qb
* switch together instead of one inverter apart.
xmstn m2 ck x vss sg13_lv_nmos w=0.8u l=0.13u        $ overrides the keepers at ss_cold
xmstp m2 ckb x vdd sg13_lv_pmos w=2.5u l=0.13u       $ overrides the keepers at ss_cold
xmsbn mb ck xb vss sg13_lv_nmos w=0.8u l=0.13u       $ overrides the keepers at ss_cold
xmsbp mb ckb xb vdd sg13_lv_pmos w=2.5u l=0.13u      $ overrides the keepers at ss_cold

* slave keepers, x held low in reset
xmkbn xb x vss vss sg13_lv_nmos w=0.15u l=0.4u       $ weak keeper
xmkbp xb x vdd vdd sg13_lv_pmos w=0.15u l=0.4u       $ weak keeper
xmkxp1 kp xb vdd vdd sg13_lv_pmos w=0.15u l=0.4u     $ weak keeper
xmkxp2 x rst kp vdd sg13_lv_pmos w=0.15u l=0.4u      $ weak keeper
xmkxn1 x xb vss vss sg13_lv_nmos w=0.15u l=0.4u      $ weak keeper
xmkxn2 x rst vss vss sg13_lv_nmos w=0.15u l=0.4u     $ weak keeper
xmkpn kp xb vss vss sg13_lv_nmos w=0.15u l=0.4u      $ keeper size, holds kp, which floats in reset with x low

* outputs
xmqn q xb vss vss sg13_lv_nmos w=1u l=0.13u          $ 20 fF in about 40 ps at ss
xmqp q xb vdd vdd sg13_lv_pmos w=2.5u l=0.13u        $ matches the nmos edge
xmqbn qb x vss vss sg13_lv_nmos w=1u l=0.13u         $ 20 fF in about 40 ps at ss
xmqbp qb x vdd vdd sg13_lv_pmos w=2.5u l=0.13u       $ matches the nmos edge

cw_x x vss 1f     $ estimated wire load
cw_xb xb vss 1f   $ estimated wire load
cw_m m vss 1f     $ estimated wire load
cw_q q vss 2f     $ estimated wire load
cw_qb qb vss 2f   $ estimated wire load

.ends clk_div2
