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
     - rx_frontend (slow clamp pairs and follower, each ibias/25 inside)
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
     - Static divide-by-two on rising ck; rst high holds q at 0 and every inner node at a rail,
       with no clock. 28 transistors.
   * - tx_mux42
     - d0 d1 d2 d3 ck250 ck250b rst e0 e1
     - Two retimed 2:1 muxes. e0 carries d0 then d2, e1 carries d1 then d3. Inputs may change
       0.05 to 3.75 ns after ck250 rises. rst high holds e0 and e1 at 0 with ck250 stopped at
       either level. 60 transistors.
   * - tx_mux21
     - e0 e1 ck500 ck500b rst s
     - Retimed 2:1 mux, transitions on both ck500 edges. Serial order d0, d1, d2, d3. rst high
       holds s at 0 with ck500 stopped at either level. 45 transistors.
   * - tx_driver
     - s txp
     - Non-inverting tapered chain, last stage 8.5/23 um. 8 transistors.
   * - rx_frontend
     - txp pad vmid ibias fast tie_h tie_l refh refl ev0 ev1, trims tn0 tn1 tp0 tp1 (6 bits
       each, bit 5 the sign), qn0 qn1 qp0 qp1
     - C_D of 200 fF, floating node, slow and fast clamp legs, tie switches, two NMOS StrongARMs
       against RefH and two PMOS double-tail slicers against RefL with NOR latches. The slow leg
       steers towards the two class centres from taps at vmid +- VDD/4. 221 transistors.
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
   * - Slow clamp under PRBS7, large-signal / fast clamp, small-signal time constant (model bench)
     - 5.2 us / 132 ns
     - 6.1 us / 171 ns
     - 3.9 us / 436 ns
     - 5.5 us / 108 ns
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

Logic
-----

Each die carries the same logic (``slice_logic``), synthesisable SystemVerilog on the 125 MHz word
clock. It trains the link from reset, then carries user words. The serialiser runs on the
transmit ck250 and the receive word assembly on the receive ck250, and an eight-entry FIFO of
whole words crosses into the word clock. The strap master_i is 1 on die L.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 64

   * - Port
     - Dir
     - Width
     - Function
   * - clk_i
     - in
     - 1
     - word clock, 125 MHz, the transmit ck250 divided by two
   * - rst_ni
     - in
     - 1
     - reset, active low, asserted asynchronously
   * - master_i
     - in
     - 1
     - die strap: 1 on die L (the clock master), 0 on die R
   * - tx_clk_i, tx_data_o
     - in, out
     - 1, 4
     - transmit ck250 and the four bits a cycle to tx_mux42, bit 0 first on the wire; 0 in reset
       with no clock running
   * - rx_clk_i, rx_data_i, rx_own_i
     - in
     - 1, 4, 4
     - receive ck250, rx_demux12's d0..d3 (d0 oldest) and own0..own3
   * - tie_h_o, tie_l_o, fast_o
     - out
     - 1 each
     - tie switches to RefH and RefL, fast clamp leg
   * - refh_code_o, refl_code_o, delay_code_o
     - out
     - 6, 6, 4
     - ladder codes and the clk_delay code
   * - trim_n0_o .. trim_p1_o
     - out
     - 6 each
     - slicer trims, bit 5 the sign (0 raises the threshold), bits 4..0 the magnitude
   * - reg_we_i, reg_addr_i, reg_wdata_i, reg_rdata_o
     - in, in, in, out
     - 1, 6, 8, 8
     - register port; reads are registered
   * - user_word_i, user_ready_o
     - in, out
     - 8, 1
     - user word to send, taken every cycle while user_ready_o is 1
   * - user_word_o, user_valid_o
     - out
     - 8, 1
     - received user word, descrambled
   * - done_o, error_o, state_o
     - out
     - 1, 1, 4
     - calibration and scan done, stopped in error, sequencer state (or the state that failed)

Training sequence
~~~~~~~~~~~~~~~~~

The coarse phase and the first pass of the phase scan keep the PRBS7 checker's state at the end of
the last delay code where it was known (the checker locked, or self-synchronised after two words in
a row without a wrong bit), and advance it by one word each cycle. At the end of the next code whose
state is known the two are compared: between two codes on one far bit's eye the received stream
moves only by whole delayed edges, receive nibbles and words, an even number of bits (up to 24
either way are taken), while the far transition moves it by one. A run of codes ends at an odd
shift or one beyond 24 bits, so that its middle never lies on a far transition that both own-bit
classes cross within one delay step. This adds no cycle to training.

Every step has a time-out whose limit is a register. A typical training takes about 40
reference points, and the README's results give the model's training times at each corner. The
longest legal stays add up to 6761 word cycles (54.1 us) to done_o, which is beyond the 50 us of
the specification. That sum needs both moves of the reference scan, 64 reference points after them
and every delay code passing the first phase pass, all in one training. The logic bench's case
scan_lengths, with 64 reference points and 14 codes passing, trains in 48.0 us.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Step
     - Word cycles
     - What happens
   * - Clock detect
     - 100
     - the receive clock must advance the FIFO's write pointer 32 times in 100 cycles; the host
       writes the presets (restore code, PRBS seed)
   * - Offset calibration
     - 290
     - N slicers with the node tied to RefH and the own driver at 1, then P slicers tied to RefL
       with the driver at 0; sign and five magnitude steps, a majority of 32 decisions a step
   * - Restore
     - 150
     - both drivers at 0, node tied to RefL at the restore code
   * - Release
     - 150
     - tie open, drivers still at 0
   * - PRBS start
     - 250
     - PRBS7 both ways, fast leg off
   * - Coarse phase
     - 501
     - every delay code at the default references, 128 self-synchronised comparisons; the best
       run is the longest within COARSE_SPREAD of the fewest errors, and the middle of its longest
       stretch at its own fewest errors wins. A run ends where the received stream moves by an odd
       number of bits from the code before, the far transition (see below)
   * - Reference scan
     - 54 a point, up to 64 points, and up to two restarts of 168
     - RefH and RefL stepped outward from their defaults until two failing codes after a pass,
       each point counted until each own-bit class holds 127 bits; each reference centred on its
       own class. If the first point passes one class and fails the other, the delay moves to the
       middle of the coarse stretch above the coarse code (of the coarse run, for a stretch of one
       code) and the scan starts again with a new entry lock. If a class still fails at the
       defaults there, the scan goes back to the coarse code and starts once more
   * - Phase scan, centring
     - about 900
     - every delay code with both reference codes raised by a quarter of their passing span
       (rounded), then every code that passed with both lowered by as much, 64 bits of each class
       a point and a relock after each change; a code passes only if it passed both times, and the
       middle of the widest passing run is applied and done_o rises. As in the coarse phase, a run
       ends where the first pass saw the received stream move by an odd number of bits
   * - Word alignment
     - after the PRBS hold
     - PRBS7 runs until 194 x 32 cycles after PRBS start on both dies, then 160 marker words
       (0x2D) and the start word (0x56); the receiver slips 0 to 7 bits on the marker
   * - User data
     -
     - user words scrambled with the sender's PRBS7 from the word after the start word

A die that stops in error keeps its transmit timetable, so the far die still trains. A calibration
that ends at magnitude 31 sets a flag in ERROR and training goes on.

Registers
~~~~~~~~~

Each die has 64 byte-wide registers on the word clock. A write takes effect at the clk_i edge
where reg_we_i is 1. Reads are registered, so reg_rdata_o shows the register that reg_addr_i
named in the previous cycle. Unused addresses and bits read 0, and writes to read-only registers
are ignored. Every register returns to its reset value with rst_ni.

The presets (restore code, default codes, PRBS seed) are read by the sequencer when it needs
them, so the host writes them during clock detect, which lasts 100 word cycles after reset, or
sets ``hold`` first and clears it when done.

The master_i strap is not a register. It is 1 on die L, which sends PRBS7 x^7 + x^6 + 1 and
checks x^7 + x^3 + 1, and 0 on die R, which does the reverse. User words are scrambled with the
sender's polynomial.

Configuration
^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Bits
   * - 0x00
     - CONTROL
     - 0x00
     - 0 ``hold``: training waits in clock detect with its time-out stopped; 1 ``fast_force``: fast clamp leg on; 2 ``fast_start``: fast leg on during PRBS start only; 3 ``polarity_n``, 4 ``polarity_p``: sign 0 lowers instead of raises the threshold of that slicer kind
   * - 0x01
     - RESTORE_CODE
     - 50
     - 5:0 RefL code in reset, clock detect, restore, and in calibration after an error
   * - 0x02
     - REFH_DEFAULT
     - 28
     - 5:0 RefH code for calibration and the coarse phase, start of the reference scan
   * - 0x03
     - REFL_DEFAULT
     - 28
     - 5:0 the same for RefL
   * - 0x04
     - DELAY_DEFAULT
     - 8
     - 3:0 delay code until the coarse phase
   * - 0x05
     - PRBS_SEED
     - 0x7F
     - 6:0 start state of the transmit PRBS7, to be different on neighbouring lanes. A seed of 0 loads as 0x7F
   * - 0x06
     - SETTLE
     - 11
     - word cycles for the ladder to settle after a code change, before the drain
   * - 0x07
     - COARSE_LIMIT
     - 40
     - most errors allowed at the best coarse phase, out of 128 self-synchronised comparisons
   * - 0x08
     - PASS_LIMIT
     - 0
     - most errors a class may have at a passing reference or phase point. The phase scan's margin
       relies on 0, because a code next to a far transition errs on only a few of its bits
   * - 0x09
     - PRBS_HOLD
     - 194
     - PRBS7 time after PRBS start before the marker words, in units of 32 word cycles
   * - 0x0A
     - OVERRIDE
     - 0x00
     - one enable a code: 0 RefH, 1 RefL, 2 delay, 3 trim n0, 4 trim n1, 5 trim p0, 6 trim p1
   * - 0x0B
     - REFH_OVERRIDE
     - 0
     - 5:0 RefH code while OVERRIDE bit 0 is set
   * - 0x0C
     - REFL_OVERRIDE
     - 0
     - 5:0 RefL code while OVERRIDE bit 1 is set
   * - 0x0D
     - DELAY_OVERRIDE
     - 0
     - 3:0 delay code while OVERRIDE bit 2 is set
   * - 0x0E to 0x11
     - TRIM_N0_OVERRIDE to TRIM_P1_OVERRIDE
     - 0
     - 5:0 trim while its OVERRIDE bit is set
   * - 0x20 to 0x29
     - TIMEOUT_1 to TIMEOUT_10
     - 2, 6, 3, 3, 5, 10, 69, 25, 1, 105
     - time-out of states 1 to 10 in units of 64 word cycles
   * - 0x2A
     - COARSE_SPREAD
     - 6
     - coarse codes within this many errors of the fewest count as best, and the winner is taken
       from the best run's codes with its fewest errors
   * - 0x2B
     - DRAIN
     - 10
     - word cycles from a code or trim change to the first bit sampled with it at the checker, plus one


An override replaces the code on its output pin at all times, and the sequencer's own search then
sees the overridden code.

A reference point waits SETTLE plus DRAIN cycles after its code change before it counts, and so
does the first point of each phase pass, which follows a move of both references. The references
return to their centres when the second pass ends, at least 19 cycles before done_o. A calibration step waits
DRAIN plus 6 cycles for the trim to settle. The loopback testbench measures 8 to 9 cycles of
latency, so DRAIN is 10.

The time-out of a state fires once the state has lasted the limit times 64 cycles, so a limit of 0
fires on the state's first cycle. Each reset limit is the state's longest legal stay plus an
eighth, rounded up to a whole unit. The longest legal stays, and PRBS_HOLD, are computed in
slice_pkg at SETTLE 11 and DRAIN 10, so the limits and PRBS_HOLD must be raised if either is. For
example, the reference scan may take 3908 cycles (three entry locks of 114, then 66 points of 54),
so its limit is 69 units.

Results and status (read only)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
   * - 0x12
     - REFH_LOW
     - 5:0 lowest passing RefH code of the reference scan
   * - 0x13
     - REFH_HIGH
     - 5:0 highest passing RefH code
   * - 0x14
     - REFL_LOW
     - 5:0 lowest passing RefL code
   * - 0x15
     - REFL_HIGH
     - 5:0 highest passing RefL code
   * - 0x16
     - PHASE_PASS_LOW
     - delay codes 0 to 7 that passed the phase scan at both margins, bit n for code n
   * - 0x17
     - PHASE_PASS_HIGH
     - passing delay codes 8 to 15
   * - 0x18
     - COARSE_CODE
     - 3:0 delay code chosen by the coarse phase
   * - 0x19
     - COARSE_ERRORS
     - fewest errors of a coarse point, out of 128 comparisons (255 if no point had a fair share of ones)
   * - 0x1A
     - ERRORS_H
     - errors on own bit 1 (RefH) at the last reference or phase point (after training, the last
       code of the second phase pass, with the references lowered)
   * - 0x1B
     - ERRORS_L
     - errors on own bit 0 (RefL) at the last point
   * - 0x1C
     - BITS_H
     - bits with own bit 1 at the last point
   * - 0x1D
     - BITS_L
     - bits with own bit 0 at the last point
   * - 0x1E
     - REF_POINTS
     - 6:0 points of the reference scan
   * - 0x30
     - STATUS
     - 3:0 state, 4 error, 5 done, 6 user data, 7 checker locked
   * - 0x31
     - ERROR
     - 2:0 cause; 4 to 7 slicers n0, n1, p0, p1 whose search ended at magnitude 31
   * - 0x32
     - REFH_CODE
     - 5:0 RefH code in force, before any override
   * - 0x33
     - REFL_CODE
     - 5:0 RefL code in force
   * - 0x34
     - DELAY_CODE
     - 3:0 delay code in force
   * - 0x35 to 0x38
     - TRIM_N0 to TRIM_P1
     - 5:0 trims found by the offset calibration
   * - 0x39
     - LINK
     - 0 FIFO underflow, 1 FIFO overflow (both since the last FIFO clear), 2 word aligned, 5:3 slip, 6 far start word seen, 7 user words being sent


The counts saturate at 255. A point whose checker never locked reads 255 errors and 0 bits in
both classes and counts as failing. A point also fails, and a coarse point ranks last, unless 25
to 75 % of its received bits are ones.

State and error codes
^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - state_o
     - State
   * - 1
     - clock detect
   * - 2
     - offset calibration
   * - 3
     - restore
   * - 4
     - release
   * - 5
     - PRBS start
   * - 6
     - coarse phase
   * - 7
     - reference scan
   * - 8
     - phase scan
   * - 9
     - centring
   * - 10
     - word align
   * - 11
     - user data

.. list-table::
   :header-rows: 1

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1
     - time-out
   * - 3
     - best coarse phase above COARSE_LIMIT
   * - 4
     - the reference scan's entry lock found no seed within 100 cycles of its FIFO refill
   * - 5
     - RefH or RefL never passed in the reference scan
   * - 6
     - no delay code passed in the phase scan


Cause 2 is not used. A trim search that ends at magnitude 31 sets its slicer's bit in ERROR and
training goes on.

In error, state_o keeps the state that failed, error_o is 1, done_o keeps its value, and the
receive side (calibration, scans and word alignment) stops. The line side keeps its timetable
from reset, so the far die still trains: the node stays tied to RefL at the restore code with
the drivers at 0 for the rest of the calibration's 290 cycles, then come the restore (150
cycles), the release (150 cycles), PRBS7 until PRBS_HOLD ends, 160 marker words, the start word
and scrambled idle words (0x00), with user_ready_o at 0. Only rst_ni leaves the error.

Lane
----

The lane figures are in the README's table of results, each with the run that made it.
