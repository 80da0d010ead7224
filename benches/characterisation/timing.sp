Transmit latency from the die clock to txp, and the forwarded clock through the bond to clk_rx
.include header.spice
.include cells.spice
.include ../bond.spice
.include ../bench_cells.spice
.include params.spice
.options klu rshunt=1e13 reltol={reltol}
.csparam vdd={vdd}

* supplies
vvddl vddl 0 dc {vdd}
vvddr vddr 0 dc {vdd}
vvddb vddb 0 dc {vdd}

* bench clock at 500 MHz with 50 ps edges, buffered by two bench inverters
vck_src ck_s 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vckb_src ckb_s 0 pulse({vdd} 0 0.5n 50p 50p 0.95n 2n)
rck_src ck_s ck_r 200
rckb_src ckb_s ckb_r 200
xck_b1 ck_i ck_r vddb 0 bench_inv
xck_b2 ck ck_i vddb 0 bench_inv
xckb_b1 ckb_i ckb_r vddb 0 bench_inv
xckb_b2 ckb ckb_i vddb 0 bench_inv

* reset, and the four data streams that prbs7_words.spice fills
vrst_src rst_s 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0)
rrst_src rst_s rst 200
vd0_src d0_s 0 dc 0
vd1_src d1_s 0 dc 0
vd2_src d2_s 0 dc 0
vd3_src d3_s 0 dc 0
rd0_src d0_s d0 200
rd1_src d1_s d1 200
rd2_src d2_s d2 200
rd3_src d3_s d3 200
iib vddb ib dc {ibias}

* transmit path into the driving capacitor and the node's capacitance to ground
xdiv ck ckb rst ck250 ck250b vddl 0 clk_div2
xmux42 d0 d1 d2 d3 ck250 ck250b rst e0 e1 vddl 0 tx_mux42
xmux21 e0 e1 ck ckb rst s vddl 0 tx_mux21
xdrv s txp vddl 0 tx_driver
xcd txp node cap_cmim w=11.5u l=11.5u
cnode node 0 380f
rnode node 0 100meg

* forwarded clock: die L's driver, the bond's clock pair, die R's receiver and its flip-flop loads
xtx ck ckb ckpl cknl vddl 0 clk_tx
xbc ckpl cknl ckpr cknr bond_clock
xrx ckpr cknr ib ckr ckbr vddr 0 clk_rx
xlr ckr 0 cap_cmim w=5.2u l=5.2u
xlrb ckbr 0 cap_cmim w=5.2u l=5.2u

.include prbs7_words.spice

.control
* The receiver's delay and duty drift for tens of nanoseconds after the clock starts, so every
* figure is read from 58.5 ns, after the clock's 30th rising edge. A 10 ps step moves them by at
* most 0.2 ps against the 5 ps of a run at twice the CPU.
tran 5p 77n 0 10p
let half = vdd/2
meas tran tck when v(ck)=$&half rise=30
meas tran tckr when v(ckr)=$&half rise=1 td=58.5n
meas tran tdiv when v(ck250)=$&half rise=1 td=58.5n
meas tran ttx1 when v(txp)=$&half cross=1 td=58.5n
meas tran ttx2 when v(txp)=$&half cross=2 td=58.5n
meas tran ttx3 when v(txp)=$&half cross=3 td=58.5n
meas tran ckr_avg avg v(ckr) from=60n to=76n
.endc
.end
