Datasheet
=========

The slice is a simultaneous bidirectional, capacitively coupled data lane for face-to-face stacked
dies in IHP SG13G2. It carries 1 Gb/s NRZ each way on one electrode pair at 1.2 V (1.14 to
1.26 V) from -40 to 125 C. Die L is the clock master. It forwards its 500 MHz clock to die R over
a differential pair of coupling capacitors, and die R transmits and samples on that clock.

All figures here come from transistor-level ngspice on schematic netlists with the kit's junction
areas and estimated wire loads. A block figure names its testbench, run as
``tools/run_block.sh benches/blocks/NAME_tb.sp CORNER``. Lane figures come from
``signoff sim signoff/lane.toml lane --corner CORNER`` (or the same benches in ``signoff run``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - Bond C_C (fF)
   * - tt
     - tt
     - 1.20
     - 27
     - typical
     - 100
   * - ss_hot
     - ss
     - 1.14
     - 125
     - wcs
     - 90
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
     - 90
   * - ff_cold
     - ff
     - 1.26
     - -40
     - bcs
     - 110

Bias currents come from the bench and are the same at every corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Current
   * - ibias
     - rx_frontend (clamp replicas, divided by 800 inside)
     - 1 uA into the pin
   * - ibias
     - clk_delay (starved stages, mirrored 3:1)
     - 20 uA into the pin
   * - ibias
     - clk_rx (two 40 uA tails)
     - 20 uA into the pin

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Ports
     - Function
   * - clk_div2
     - ck ckb rst q qb
     - Static divide-by-two on rising ck; rst high holds q at 0. 26 transistors.
   * - tx_mux42
     - d0 d1 d2 d3 ck250 ck250b e0 e1
     - Two retimed 2:1 muxes. e0 carries d0 then d2, e1 carries d1 then d3. Inputs may change
       0.05 to 3.75 ns after ck250 rises. 52 transistors.
   * - tx_mux21
     - e0 e1 ck500 ck500b s
     - Retimed 2:1 mux, transitions on both ck500 edges. Serial order d0, d1, d2, d3. 38 transistors.
   * - tx_driver
     - s txp
     - Non-inverting tapered chain, last stage 8.5/23 um. 8 transistors.
   * - rx_frontend
     - txp pad vmid ibias fast tie_h tie_l refh refl ev0 ev1, trims tn0 tn1 tp0 tp1 (6 bits
       each, bit 5 the sign), qn0 qn1 qp0 qp1
     - C_D of 200 fF, floating node, slow and fast clamp legs, tie switches, two NMOS StrongARMs
       against RefH and two PMOS double-tail slicers against RefL with NOR latches. 219 transistors.
   * - rx_pick
     - txp qn0 qn1 qp0 qp1 ck0 ck1 r0 r1 o0 o1
     - Own-bit samplers on txp, N or P pick, retiming on ck1. All four outputs change together
       60 to 100 ps after ck1 rises. 79 transistors.
   * - rx_demux12
     - r0 r1 o0 o1 ck250 d0..d3 own0..own3
     - 1:2 demux; outputs change after ck250 falls and are sampled on ck250 rising, d0 the oldest
       bit. 116 transistors.
   * - ref_ladder
     - rh0..rh5 rl0..rl5 refh refl vmid
     - 14.9 kohm rppd string, two 6-bit single-type pass-gate trees, 1 pF on each output.
       RefH = vmid + VDD (0.16 + 0.14 n / 63), RefL likewise below vmid. 300 transistors.
   * - clk_tx
     - ckp ckn txckp txckn
     - Clock driver into its own 200 fF driving capacitors, electrodes biased near VDD/2.
       12 transistors.
   * - clk_rx
     - padp padn ibias ckp ckn
     - Pads held at 0.65 VDD by rhigh dividers (tau about 3 ns); two mirror-loaded comparators with
       swapped inputs, cross-coupled output pair. 23 transistors.
   * - clk_delay
     - ckp ckn ibias c0..c3 ck0 ck1 ev0 ev1
     - Six NMOS-starved stages per phase with switched NMOS gate loads; ev pulses from a starved
       ramp. 137 transistors.

Block figures
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure (testbench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Plan
   * - Transmit latency, ck500 edge to txp (tx_path)
     - 327 ps
     - 461 ps
     - 455 ps
     - 239 ps
     -
   * - UI mismatch of the half-rate mux (tx_path)
     - 7.7 ps
     - 13.2 ps
     - 11.4 ps
     - 3.9 ps
     - 20 ps
   * - tx_driver output resistance, high / low (tx_path)
     - 87 / 78 ohm
     - 119 / 109 ohm
     - 101 / 83 ohm
     - 61 / 66 ohm
     - 150 ohm at ss
   * - Delay span, code 15 less code 0 (clk_delay)
     - 1137 ps
     - 1112 ps
     - 1161 ps
     - 1147 ps
     - 1000 ps
   * - Largest delay step (clk_delay)
     - 102 ps
     - 98 ps
     - 99 ps
     - 100 ps
     - 100 ps at ss
   * - Evaluation pulse width (clk_delay)
     - 526-535 ps
     - 576-582 ps
     - 566-574 ps
     - 497-505 ps
     - 400-600 ps
   * - Forwarded clock delay (clk_fwd)
     - 499 ps
     - 680 ps
     - 654 ps
     - 396 ps
     -
   * - Forwarded clock duty (clk_fwd)
     - 50.5%
     - 50.3%
     - 49.3%
     - 50.7%
     - 45-55%
   * - Own echo / far step at the node (rx_frontend)
     - 529 / 112 mV
     - 534 / 100 mV
     - 533 / 100 mV
     - 517 / 124 mV
     -
   * - Slow / fast clamp time constant (rx_frontend_clamp)
     - 7.5 us / 151 ns
     - 8.8 us / 190 ns
     - 7.5 us / 433 ns
     - 5.5 us / 125 ns
     - 3-30 us
   * - Slicer decision time, 5 mV (rx_frontend_decision)
     - 408 ps
     - 580 ps
     - 647 ps
     - 292 ps
     - 250 ps at ss (missed)
   * - RefH LSB (ref_ladder)
     - 2.67 mV
     - 2.53 mV
     - 2.53 mV
     - 2.80 mV
     -

Lane
----

The lane figures are in the README's table of results, each with the run that made it.
