Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. Each finding below is a failing case that they worked through by
hand, with the fix that went into the plan and the test or run that covers it. A second reading of
the plan against the specification added cases S1 to S3. Two later reviews follow the same form:
one of the first transistor lane (L1 to L9) and one of the logic's plan (G1 to G12). Status says
what has been run so far; "not built" means the part that would carry the test does not exist yet
and the case stands in signoff/pending. "Logic bench" is the command bench ``logic`` of
signoff/lane.toml (cases in tests/cases), and "model bench" the bench ``model``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Released from a tie to vmid with both drivers low, the node sits (a+b)V/2 from its operating
       point and needs about 8.6 us to settle; a die released while the far die holds its driver at 1
       is off by bV.
     - breaks the lane
     - Restore step: both drivers at 0, node tied to the RefL line at the restore code
       vmid - (a+b)V/2, release, then PRBS. The lane starts at the release with the restore code
       computed from the characterised a and b.
     - Lane bench prints node_error_mv, the node's mean error against the picked reference over the
       compared bits, at every corner (README table). The first lane run caught a 100 mV error
       from a release before the RefL line had settled (design notes). The model bench trains
       both dies of 16 lanes with 1 us of reset skew at every corner and prints train_us.
   * - R2
     - Each slicer's reset edge is the other phase's sampling edge, and the reset kick (up to 10 mV)
       depends on the previous decision.
     - fails eye_slow
     - Evaluation pulses of 400 to 600 ps from clk_delay, so every reset lands half a UI from any
       sampling edge.
     - Model bench prints ev_width_min_ps and ev_width_max_ps at every corner; the lane's eye_mv is
       taken at the sampling instants with all four slicers running.
   * - R3
     - A rhigh clamp puts about 65 fF on the node and droops the echo; a plain subthreshold
       pseudo-resistor varies by decades over temperature.
     - fails eye_slow
     - Replica-biased MOS clamp leg with its gate from the bench current, tau between 3 and 30 us,
       switched fast leg for start-up.
     - Model bench prints tau_slow_us and tau_fast_ns at every corner (README table). The clamp
       limits its current to about 3 nA either way, so its restoring force under data is weak. The
       model carries its large-signal current and prints node_wander_mv; open (L1).
   * - R4
     - A four-entry FIFO of 4-bit entries loses every word at every corner.
     - breaks the lane
     - Eight-bit words on a divide-by-four of the delayed clock, eight-entry FIFO of whole words, read
       from half full after each reset.
     - Logic bench case delay_sweep: every delay code up and down after training, no FIFO flag,
       every word read once. Passes.
   * - R5
     - The bond model's 150 fF already holds the slicer inputs, and the front end adds them again.
     - fails eye_slow
     - The bond model carries 150 fF less the slicer inputs' node capacitance, measured at each
       corner.
     - Model and lane benches print slicer_in_ff and node_total_ff at every corner (README table).
       What the slice adds beyond the slicer inputs is 6.6 to 7.9 fF against 4 fF budgeted
       (rx_frontend_clamp testbench); open.
   * - R6
     - At ss the default codes leave RefH 16.6 mV off centre, no phase is error-free, and the coarse
       search has no next step.
     - breaks training at ss
     - The coarse search takes the phase with the fewest errors and fails only above a set error
       fraction.
     - Logic bench case closed_default: the best coarse phase has errors, training completes and
       both references are centred within one code of the model's class centres. Passes.
   * - R7
     - 128 bits of PRBS7 hold only about 64 of each own bit, and the self-synchronising checker
       charges repeated errors to the other reference.
     - misses 127 bits a point
     - rx_pick passes the own-bit samples on; the checker runs free after lock; a point counts until
       each own-bit class holds 127 bits; references swept outward until two failing codes.
     - rx_pick and rx_demux12 carry own0..own3 in the lane. Logic bench case refh_offset: at least
       127 bits of each class at every reference point and 64 at each margin of every phase point,
       no error charged to a class without a wrong decision, RefH moved by the offset and RefL not. Passes. model.train_us at every corner.
   * - R8
     - Plain inverter delay stages give steps 2.2 to 2.7 times larger at ss than at ff_cold.
     - costs sampling margin
     - clk_delay stages current-starved from the bench bias, so the step follows C V / I.
     - Model bench prints delay_span_ps (locked row delay_span) and delay_step_max_ps at every
       corner.
   * - S1
     - Nothing aligns received words to the sender's word boundary: die R's dividers start at its own
       reset, so a user reads a rotated word while the PRBS checker, which locks at any offset,
       passes.
     - breaks user data
     - After the final delay code, a marker word is sent and the receive logic slips 0 to 7 bits
       until it matches.
     - Logic bench case word_offsets: all eight slips on each die at reset skews of -1, 0 and
       +1 us, every word right from the first valid one. Passes.
   * - S2
     - The reference scan stops after two failing codes, so its length differs between dies, and a
       die that leaves PRBS when its own sequencer is done spoils the far die's phase scan.
     - breaks training
     - Both dies keep PRBS7 running until a fixed time after PRBS start that covers 64 reference
       points, the phase scan and 1 us of reset skew.
     - Logic bench case scan_lengths: scans of 64 and 46 reference points with 1 us of skew either
       way end before the far die's PRBS7. Passes.
   * - S3
     - An idle user word such as 0x00 holds the own bit for microseconds, and the slow clamp pulls
       the node half an eye in about 48 words.
     - breaks user data
     - User words are scrambled by a free-running PRBS started at a known word on both dies and
       descrambled after the FIFO.
     - Logic bench case constant_words: 0x00 then 0xFF both ways for 100 us each with no word
       error. Model bench: 1 ms of scrambled 0x00 words on lane 0 before node_wander_mv is taken.

Review of the first transistor lane
-----------------------------------

The first lane was reviewed by reading its netlists, benches, design notes and waveforms, with one
DC sweep of the clamp at the four corners and a six-node solve of the bond model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The slow clamp limits its current to about 3 nA either way, so under data its mean current is
       the difference of two saturation currents, and the node's mean settles 89 to 201 mV off
       target with a large-signal time constant of 460 to 730 us.
     - breaks the link in training and in data mode
     - A clamp whose current averaged over the data levels is zero at the target and linear in the
       mean's error, tau 3 to 30 us large-signal at every corner.
     - A new slow leg steers towards the two class centres (two diode pairs about taps at vmid +-
       VDD/4, see C1 to C8 below). The model bench measures its data-averaged current in a PRBS7
       deck of both front ends and the link model applies it once data runs, so node_wander_mv
       (project row, at most 5 mV) is judged on it at every corner. The mismatch spread of the
       zero (2.6 mV sigma) and the walk before PRBS starts remain (C3, C4).
   * - L2
     - The P slicer's trim moves its threshold 2 to 5 mV over the whole code, and the N trim is 1.4
       times stronger in one sign.
     - fails offset_trimmed
     - A trim that acts where the stage decides, at least 45 mV either way, LSB at most 3 mV.
     - The model bench characterises each slicer's offset against its trim code, and the offset
       bench runs the logic's search on 20 mismatch samples at tt: after trim 58.6 to 287.6 mV
       worst of four, all of it the P slicers', in 18 samples, and two stop with a P threshold
       beyond the rails. Open: the calibration ends the P slicers at magnitude 31. Two
       replacements of the P slicer were worked out in decks and neither meets decision time and
       trim at every corner yet (design notes, P slicer proposals). The slicer set with followers
       and a resistor trim reaches 53 to 74 mV each way with a 1.7 to 2.7 mV step, and with every
       code held from an operating point the offset bench on it gave 8.1 to 11.6 mV after trim over
       the 20 samples; it is not built in (design notes, Slicer set, second round).
   * - L3
     - The lane has no operating point at ss_cold and ff_cold.
     - fails prbs_corners
     - The lane powers up from its supplies with reset asserted, and reset alone sets every node.
     - The lane's supplies, bias and logic inputs rise from 0 in 2 ns with reset asserted, and
       reset is held 100 ns for the ladder to settle, with no rshunt and no nodesets. clk_div2's
       stacked nodes have a level in reset. The lane up to 5 ns past the release converges at all
       four corners, and the whole lane at tt and ff_cold gives 0 errors in 136 bits each way
       (design notes, Lane power-up from zero). Whole lanes at ss_hot and ss_cold not run yet.
       Open: nodes without a DC path in reset remain in the front end, clk_delay, rx_pick and
       rx_demux12, and the slow clamp's replica bias needs microseconds to settle, so it is not
       settled in the lane (with L1).
   * - L4
     - RefH and RefL set from one code leave the two own-bit classes about 6 mV off their
       references in opposite directions, and the merged eye loses 11 to 14 mV.
     - fails eye_slow
     - The logic centres RefH and RefL on their own classes with independent codes; the lane
       prints each class's eye beside the merged eye.
     - The logic's reference scan centres each reference on its own class (logic bench cases
       closed_default and refh_offset), and the lane runs on the codes it finds. The lane prints
       an eye budget from short decks and the link model; at tt its worst phase adds up to 2.6 mV
       under the lane's eye, at ss_hot and ss_cold 9.1 and 7.7 mV under it (the model's RefL
       settling after a large code step and the line kick's spread are overstated). With the new
       slow clamp and the restore code that carries the release shift, the CI run of commit
       4ffd86b gives 58.49 and 59.12 mV at ss_hot and ss_cold, each class alone 65.8 to 73.1 mV,
       and a budget 5.2 to 5.6 mV under the eye at the slow corners (0.1 and 0.4 mV at tt and
       ff_cold). Open: eye_slow, and the budget's 3 mV at the slow corners.
   * - L5
     - One LSB across the ladder's MSB settles in 53.5 ns at ss_hot against 64 ns of settling for
       a scan point.
     - costs margin
     - The logic waits at least 1.5 times the worst settling after every code change (11 cycles)
       and the model carries the settling.
     - SETTLE is 11 word cycles and DRAIN 10 (logic bench case latency). The model settles each
       reference with the ladder time constant that the model bench measures.
   * - L6
     - A die in reset holds its driver at 0 only after ck250 has run twice.
     - breaks start-up with reset skew
     - Reset alone holds the driver at 0.
     - The logic holds tx_data_o at 0 with no clock (Icarus reset test). tx_mux42 resets with no
       clock at either ck250 level, from the wrong state within 0.6 ns at every corner. tx_mux21
       now resets its five latches too. The model bench powers the transmit path up from zero
       with reset asserted, every data input at 1 and the clock stopped low or high, and row
       tx_reset holds txp within 50 mV of ground. Without the tx_mux21 reset the same deck left
       txp at 1.2 V with the clock stopped high. Met at tt (model bench, signoff sim).
   * - L7
     - The tt lane costs 7.7 CPU s a simulated ns, and four corners with a fault aimed at a lane
       row would pass the landing's two hours.
     - risks the landing
     - At most 1600 CPU s a lane corner, faults aimed at short benches, CPU printed in CI.
     - The faults are aimed at short benches: the crossed error counters at the logic bench,
       the RefH code buffer wired one pin off at the ladder bench (row ladder_monotonic, 18 s of
       CPU a corner), and the RefL tie on the RefH line at the frontend bench (row tie_error,
       14 s a corner). CI lists every bench's CPU time. The lane deck now caps its step at 50 ps
       and saves only what it writes (7 to 13% off the transient), but the clamp's PRBS7 deck
       added about 135 s to the characterisation, and the lane bench took 1617 to 2291 CPU s a
       corner in the CI run of commit 4424e82 (lane transient 1042 to 1615 s). Open.
   * - L8
     - The fast clamp leg (rppd to vmid) under PRBS7 freezes up to 28 mV of error where it opens.
     - costs margin
     - The fast leg follows the own bit, or it is off before PRBS starts.
     - The logic keeps the fast leg off in training unless CONTROL forces it.
   * - L9
     - The delay span crosses a far transition, beyond which the stream arrives one bit later, so
       a checker that locked once reads half its bits wrong past that crossing.
     - fails prbs_corners
     - The checker locks again after every delay-code change and FIFO reset.
     - Logic bench case far_window: the widest window lies beyond a far transition from the
       default code, and the phase scan finds it. Passes.

Review of the logic's plan
--------------------------

The plan of the logic (ports, sequencer steps and durations, receive path, registers) was given to
a reviewer who had no part in it, together with the specification and the architecture. The
findings below were built into the logic before its bench was written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - Clock detect counted a toggle at 125 MHz sampled by the 125 MHz word clock, which are
       mesochronous, so the toggle is seen at the same level every time and both dies time out.
     - breaks training
     - Clock detect counts the FIFO's Gray-coded write pointer, at least 32 advances in 100 cycles.
     - Logic bench case clock_detect: 64 receive-clock phases against the word clock on each die,
       and a stopped receive clock that ends in the clock-detect error. Passes.
   * - G2
     - A calibration that stops training at magnitude 31 stops parts whose slicers, 45 to 57 mV
       off, could still be trimmed to within 12 mV.
     - breaks training
     - A search that ends at magnitude 31 sets a flag in ERROR and training goes on; only a closed
       eye stops the die.
     - Logic bench cases cal_limit (45 mV, flagged, trains) and cal_failure (300 mV, flagged, ends
       in error in the reference scan). Passes.
   * - G3
     - Between the tie release and PRBS start both drivers sit at 0, so a clamp linear about vmid
       walks the node about 48 mV at tau = 7.8 us before data starts, and the eye still moves
       during the reference scan.
     - costs margin
     - A fast leg that follows the own bit, on from 1 to 2 us after PRBS start, or a clamp that
       follows the own bit.
     - Logic bench case nominal fails on RefL by 3 to 5 codes and is a listed miss. Open, with
       the clamp.
   * - G4
     - Both dies ran the same PRBS7 from one reset, so with zero skew each own bit meets an equal
       far bit and the classes hold one far value each; RefH lands 27 mV low at ss.
     - breaks the lane
     - The die-select strap master_i gives die L x^7+x^6+1 for transmit and die R x^7+x^3+1.
     - Logic bench case reset_skew: 128 skews in 8 ns steps, centres within one code. Passes.
   * - G5
     - Sixteen lanes with one PRBS7 phase switch every neighbour with its victim, so training
       centres the references 12 mV off at ss.
     - breaks the lane
     - Each lane gets its own PRBS seed (PRBS_SEED register).
     - The model writes a distinct seed for every lane and die.
   * - G6
     - A coarse point at the default codes with 10 to 25 % errors rarely locks, and a point that
       never locks counted zero errors.
     - breaks training
     - Coarse points compare without a lock over 128 bits; the reference scan's entry lock accepts
       a seed with at most 24 wrong bits in 64.
     - Logic bench case closed_default. Passes.
   * - G7
     - With several error-free coarse codes, taking the first puts the reference scan at a window
       edge.
     - costs margin
     - The coarse winner is the middle of the longest stretch at the fewest errors inside the
       longest run within COARSE_SPREAD of the fewest errors.
     - Logic bench cases nominal, closed_default and far_crossing.
   * - G8
     - A reference scan that starts at a failing default code ends each side after two failing
       codes and finds no passing code.
     - breaks training
     - Each reference keeps its own stop state; a side ends after two failing codes that follow a
       pass; a reference with no pass steps to both limits and is an error at the end.
     - Logic bench case closed_default. Passes.
   * - G9
     - Points are 52 cycles, not 49, so the time-outs and the PRBS hold sized from 49 cut a legal
       64-point scan.
     - breaks training
     - Every time-out is the state's longest legal stay plus an eighth; the PRBS hold covers the
       longest scans and 1 us of skew.
     - Logic bench cases scan_lengths and timeouts. Passes.
   * - G10
     - The FIFO and pipeline delay a decision 10 to 11 cycles, so a point counted 19 cycles after a
       code change judged decisions taken 64 to 72 ns after it, against the 80 ns of L5.
     - costs margin
     - DRAIN is the measured latency plus one cycle (10).
     - Logic bench case latency: a trim change reaches the checker in 7 cycles and a reference
       change in 11, within SETTLE plus DRAIN. Passes.
   * - G11
     - A die that stops in error froze its driver, so the far die trained against a silent or held
       partner and could raise done with meaningless codes.
     - breaks training
     - After an error the die's transmit timetable runs on; the checker refuses an all-zero seed
       and a point needs 25 to 75 % ones; a scan with no passing code is an error.
     - Logic bench case timeouts: the far die trains after every state's time-out. Passes.
   * - G12
     - With 1 us of skew the early die's marker is gone before the late receiver looks, and a
       marker that occurs in PRBS7 matches at a wrong slip.
     - breaks user data
     - Marker 0x2D sent 160 times, then start word 0x56; neither is a window of either PRBS7;
       four matches accept a slip; the search starts at done_o.
     - Logic bench case word_offsets. Passes.

Review of the slow clamp
------------------------

The slow clamp that steers towards the class centres (two diode pairs, each sharing one bias current
between the node and a tap near a class centre) was given, with its PRBS7 qualification bench and
design notes, to one reviewer who had no part in it. The reviewer ran no simulation and worked each
case with a data-averaged model of the pairs that reproduces the bench's 16 currents within
0.25 nA, and with the kit's mismatch coefficients.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C1
     - With the new leg, aperture_2 at tt and offset_08 at ff_cold stop with a time step too small
       on RefH, so the model bench prints nothing at those corners. The same decks run with the old
       clamp or with method trap.
     - breaks the lane
     - Every deck whose time step collapses runs once more at reltol 5e-4 (design notes, Slicer
       decks that lost their time step).
     - Model bench at the four corners, see the design notes (Clamp mended after review).
   * - C2
     - The model drives the node under data with the averaged DC sweep (tau 15.7 to 17.7 us) while
       the clamp under PRBS7 has 3.8 to 5.9 us and zeros up to 5.5 mV apart from it, so the trained
       codes sit 5 to 7 mV off the settled classes. With one die running (reset skew) the two-die
       table gives the wrong sign, and each node is integrated on node_cap alone although the
       quiet walk is common mode.
     - costs margin
     - The model takes the clamp's data-averaged current from the PRBS7 decks once data runs.
       One-sided tables for one running die and the 2x2 capacitance of the two nodes are still to
       come.
     - Model bench and model tests (512 pass). The table is in; the one-sided tables and the
       coupled means are open.
   * - C3
     - Mismatch of the bias mirrors (xb5/xb6 3.9 mV, xb3/xb4 1.6 mV), of the pairs (7.1 mV) and of
       the taps moves the zero by 4.0 to 8.4 mV sigma, so a third to a half of parts would miss the
       5 mV of node_wander.
     - fails node_wander in mismatch
     - Taps at vmid +- VDD/4, mirrors and pairs four times the area.
     - Built. Eight seeds at tt (16 dies) of the PRBS7 deck gave a zero sigma of 2.6 mV, against
       3.0 to 3.2 mV expected from the kit's coefficients, so 5 to 10% of dies would still lie
       beyond 5 mV. The NMOS pair is the largest term, and a larger pair adds node capacitance.
       Partly met.
   * - C4
     - For 1.2 us after the release both drivers sit at 0, below tpl, and only the pull-up pair
       acts, so both nodes walk up 15.5 to 16.9 mV before PRBS starts, and 20.6 to 23.7 mV on the
       early die with 1 us of skew. At ss the classes still move 7 to 9 mV during the reference
       scan.
     - costs margin
     - The restore code is lowered by the modelled quiet walk, which needs C2's one-sided tables;
       taps at vmid +- VDD/4 cut the quiet current by 15 to 40%.
     - The mended taps cut the quiet current to 3.3 to 5.0 nA (7.6 to 10.8 mV/us) from 5.8 to
       6.1 nA. The restore code is not lowered yet. Open.
   * - C5
     - The PRBS7 deck counts from 250 ns while su and sd settle over 65 to 130 ns, so up to 1.9 mV
       of the zero at ss_hot is left-over settling. Two points cannot show the curve's shape, and
       the data_shift deck's 64 bits are shorter than three time constants of sd.
     - costs margin
     - Count from at least 650 ns or start su and sd settled, check that successive periods agree,
       keep at least four error points.
     - Open. The bench runs one deck to save CPU (about 135 s against 242 s at tt), at +-20 mV
       because the mended clamp's current is not odd about its zero: at ss_cold the points at
       +-40 mV put the zero at -4.7 mV and those at +-20 mV at +0.03 mV. The model holds the
       current beyond 20 mV at its end value, which understates the clamp there, and the curve's
       shape is not checked.
   * - C6
     - The PRBS7 deck holds ev0 and ev1 at 0, so neither the slicers' gate current nor their kick,
       both only present while clocked, enters the zero, and the deck never ran at the fast-hot
       crossings where xuu's headroom (90 mV at ss_hot) is smallest.
     - costs margin, unmeasured
     - Clock the slicers in the deck, and print su - tpl and tph - sd.
     - At ff, 1.14 V, 125 C with bcs passives the mended clamp's zero fell to -13.9 mV, because an
       lv NMOS there passes a few nA at zero Vgs. The NMOS pair's gates now sit one Vgs below su,
       and the zero is +0.51 mV there, with su - tpl 184 mV. The slicers are still not clocked in
       the deck. Partly met.
   * - C7
     - The lane powers up from zero and opens the tie at 145 ns while the clamp's bias (pd, nd, nc,
       su, sd at about 6 nA) needs 1 to 1.5 us, so the lane runs with the clamp unbiased.
     - costs model agreement
     - A front-end power-up deck that prints the bias settling time against the 4.3 us from reset
       release to the tie release; the lane starts the bias nodes at their tied-state values.
     - Open, and worse: the larger mirrors take 6.1 to 7.8 us to settle within 1% at tt and
       ss_cold. A start-up aid that multiplies the bias current while the tie is closed is
       proposed, not built.
   * - C8
     - The printed tau is a slope over the +-20 and +-50 mV points on node_cap; at ff_cold the
       small-signal figure at the zero is 2.5 us in common mode, under the 3 us floor.
     - cosmetic
     - Print the small-signal tau at the zero for C_s and for C_s + 2 C_C.
     - Bench tests. Open.

Cases that held: runs of equal bits (0.12 to 0.35 mV), the zero's independence of a, b, VDD and Ut
(it sits at the taps' midpoint), the large-signal approach from 100 mV with both dies running,
pattern density, crosstalk and skew with fixed taps, leakage at 125 C (fA to tens of pA), the added
node capacitance (0.65 fF at tt), su and sd kicks, IR drop through the tie, and clamp noise.

Review of the corners work
--------------------------

The lane as it stood after the slow clamp and the restore code was read again, with two short
slicer decks at ss_cold, a six-node solve of the bond model with and without cancellation
capacitors, and a ``.ci/run`` on a clean clone on another machine of the same kind. A further
reading of the revised plan added P1 to P4. The plan was mended in each case and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - The bench takes everything the front end puts on the node (slicer inputs, tie switches,
       clamp: 12.9 to 13.2 fF) out of the bond's 150 fF, so the node total stays 150 fF whatever
       the slice adds, and an extraction could not move the eye.
     - fails eye_slow, blinds the extraction
     - The bond carries 150 fF less the slicer inputs' gate capacitance alone; everything else
       reaches the lane; C_D's bottom plate goes on txp.
     - Not built. The model and lane benches still print slicer_in_ff as the whole front end's
       load. Open.
   * - V2
     - CI used about 190 CPU minutes before the offset bench, the model-row fault, the flow and the
       drawn front end; with them about 330, some 165 minutes on a machine of two cores.
     - breaks the landing on a small machine
     - A CPU budget from measured figures; the offset bench at most 60 s a sample; the model-row
       fault on a project row at tt only; the lane bench at most 1800 s a corner.
     - The offset bench runs the 20 samples in CI at 39 to 129 CPU s a sample (CI run of commit
       8b462d2, over its 60 s). A single-run trim table in place of the ten decks was taken back
       after it stopped at ss_hot in CI (design notes, Trim tables in one run, taken back). The
       lane starts from its operating point in reset, which drops 100 ns of power-up. ``.ci/run`` prints each bench's CPU and the sum; the lane bench is still over
       1800 s a corner (2779 to 3832 s in the CI run of commit 8b462d2, README). Partly met.
   * - V3
     - No circuit fault moves a row of the model.
     - misses a part of the specification
     - A project row on model.train_us at tt alone with a circuit fault aimed at it.
     - Not built; signoff/pending lists fault_circuit_model. Open.
   * - V4
     - The model trains from the exact restore code of each corner, which silicon cannot know, and
       the lane's references sit off their classes by up to 15 mV at tt.
     - costs margin, hides a training risk
     - A fixed restore code; the node error at the coarse search and at the reference scan and the
       trained references' offset from the settled class centres printed (ref_centre_error_mv).
     - Not built. Open.
   * - V5
     - At ss_cold a 1 mV input splits the StrongARM's outputs but never sets its latch inside the
       571 ps pulse, so the slicer repeats its last bit within about 1 mV and the trim search reads
       stale bits.
     - biases the offset search
     - Judge each slicer by the smallest input captured within the pulse at ss_cold (at most
       1 mV); make the StrongARM faster rather than the pulse wider.
     - A new slicer set was worked out and measured in decks (design notes, Slicer set with
       followers and a resistor trim): capture_mv at most 1 mV at tt, ss_hot and ff_cold and
       2 mV at ss_cold. Its second round, with a faster core and matched pulses, captures +-1 mV
       at ss_cold on both phases 38 ps or more before ev falls, on the evaluation where each
       threshold was bisected (design notes, Slicer set, second round). It is not in the product,
       and the model bench does not print capture_mv yet. Open.
   * - V6
     - The training figure is lane 0's two dies only; 4 of the 32 dies stopped in the reference
       scan while lane 0 trained.
     - hides a training failure
     - train_us is the worst of the 32 dies, dies_trained printed, the reference scan mended.
     - Project rows training_time_all and decision_errors_all hold the worst die and the trained
       dies' wrong decisions over the model's seeds 1 to 16 at every corner (V10; logic bench
       cases far_crossing, coarse_crossing, phase_join and fast_hot_crossing). In the CI run of
       commit 57159d9 every die trains at every corner and seed in 35.6 to 37.8 us, with 0 wrong
       decisions after training. Met.
   * - V7
     - With C_X counted and about 5 fF of extracted wiring, the eye at ss is about 55 mV; the
       near-die crosstalk (24 mV) is the largest loss.
     - fails eye_slow
     - Near-end cancellation through C_K = a C_N from each slice's inverted bit.
     - Not built. Open.
   * - V8
     - On another machine of the same kind the model bench passed its 20-minute limit at every
       corner while still characterising, and the lane bench took 3244 to 3844 CPU s a corner.
     - breaks the landing
     - Every bench's time limit at least 2.5 times its wall time in the whole run; the
       characterisation's CPU cut.
     - Time limits raised from the whole run's wall times: the CI run of commit 8b462d2 took 86
       minutes of wall time and 357 CPU minutes here, the lane bench 56 to 73 minutes a corner and
       the model bench 25 to 33, so their limits are 200 and 90 minutes. The characterisation
       decks that were cut are plain decks in benches/characterisation; their cuts are small
       (design notes, Characterisation decks as files). The CI run of commit 57159d9 took 33
       minutes of wall time and 155 CPU minutes, the lane bench 19 to 26 minutes a corner and the
       model bench 8 to 10, and the lane bench at most 1597 CPU s (ff_cold) against the plan's
       1800; the CI run of commit dc439c7 took 1933 CPU s there. Met in the latest run.
   * - V9
     - The tie figure of the README was read with the slicers idle, while the calibration ties the
       node with them clocking.
     - misleads a reader
     - The row and tie_error's definition name the idle slicers and point to offset_trimmed.
     - README. Done.
   * - V10
     - One seed hid it: at tt over 16 seeds, dies stopped in the reference scan or trained on a
       far crossing and erred.
     - breaks training
     - Reference scan leaves a crossing; phase scan judges two margins.
     - V6 rows. Met.
   * - V11
     - At ff, 1.14 V, 125 C both classes cross die L's far transition at one code, so runs joined
       two bits' eyes and dies erred.
     - breaks training
     - Runs end where the received stream shifts an odd bit count.
     - Case fast_hot_crossing. Met.
   * - P1
     - The follower P slicer's first prototype reaches only 95% of a step in 300 ps, and a trim
       resistor in its source leg adds 40 to 60 ps.
     - costs margin
     - Node follower sized for a time constant of at most 60 ps at ss; trim in the RefL side only;
       the P threshold after a 1 to 0 step as an eye-budget item.
     - In the slicer set of the design notes the node follower settles 1 mV of a 0.52 V step in
       340 to 389 ps with a clamp that keeps its source saturated, and the P threshold after an
       own step moves 1.8 to 1.9 mV at the slow corners against 1 mV budgeted. Not in the
       product. Open.
   * - P2
     - The first CPU budget left the lane at 1600 s and the offset bench at 60 s a sample against
       measured 1883 to 2714 s and 215 s.
     - breaks the landing on a small machine
     - Budget from measured figures; an operating point in reset counts only once shown at every
       corner.
     - The lane's operating point in reset, found by the sparse solver and passed as nodesets,
       ran at all four corners in the CI run of commit 8b462d2 (README). Partly met, with V2.
   * - P3
     - Pulses up to 700 ps with every reset 150 ps before the other phase's edge leave 120 ps for
       the reset at ss_cold, while the precharge takes 200 to 270 ps.
     - costs margin (data-dependent kick)
     - Pulses at most 650 ps; pulse plus reset within 820 ps at ss_cold; faster precharge.
     - In the slicer set of the design notes pulse plus reset is 659 to 797 ps at the four
       corners, and 651 to 764 ps with the second round's core, pulses 540 to 572 ps. Not in the
       product. Open.
   * - P4
     - With a fixed restore code and the fast leg off under data, the references are centred only
       while the slow clamp is fast.
     - costs margin
     - Slow clamp tau at most 7 us at every corner; ref_centre_error_mv as a project row.
     - The slow clamp's large-signal tau is 3.9 to 6.1 us at the four corners (README). The row is
       not built. Open.

Review of the slicer proposal
-----------------------------

A slicer set in which both kinds share one NMOS StrongARM, trimmed by a current through an rppd
in series with the reference gate, and the P kind sits behind PMOS source followers, was given
to one reviewer who had no part in it. The reviewer read it against the specification and the
architecture and confirmed each case with one of three short decks at ss_cold and ss_hot. The
set was then mended and measured (design notes, Slicer set with followers and a resistor trim);
it is not in the product.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - Q1
     - The reference gate behind the 4 kohm rppd dips 93 to 143 mV at each evaluation while the
       node dips a few mV, so the N threshold sits near -100 mV at code 0 and +31 brings it back
       only to -33 mV.
     - fails offset_trimmed
     - A cmim on the reference gate that gives it the node's kick.
     - 400 fF on each reference gate: code 0 at -0.86 to -1.80 mV for N and -0.42 to +0.02 mV for
       P at the four corners (threshold deck). Met in decks.
   * - Q2
     - Both P trims hang on one RefL follower: reach +74/-94 mV, signs 1.3 apart, and one phase's
       code moves the other's threshold by up to 4.9 mV.
     - costs margin
     - One matched follower pair per phase, the I*R ahead of the RefL follower's gate.
     - Reach 54 to 74 mV in each sign, signs within 1.24 against the line's source and 1.05
       against the line itself at ss_cold. The cross-effect was not measured again. Partly met in
       decks.
   * - Q3
     - The P threshold moves -6.8 mV with ev 200 ps after an own 1 to 0 step and -2.9 mV at
       400 ps, because the followers' shared bias is kicked.
     - costs margin (eye_slow)
     - A clamp that keeps the node follower's source saturated; a filtered bias per follower.
     - -1.8 mV at ss_cold and -1.9 mV at ss_hot at 400 ps, over the 1 mV budgeted. Open.
   * - Q4
     - The model bench loads ev with 25 fF of cmim, which gives a narrower pulse and a faster edge
       than the real slicers.
     - costs margin (model_agreement)
     - Load ev with the slicers themselves.
     - The capture deck loads ev with every slicer; the model bench is not changed yet. Open.
   * - Q5
     - The N trim DACs' current difference moves RefH by -7.6 mV a slicer at full code.
     - costs margin (model_agreement, eye)
     - Cascoded units with matched headroom, or RefH characterised with the trims loaded.
     - RefH moves 0.8 to 1.6 mV a slicer at full code; RefL 2.7 mV a slicer at ss_cold. Partly
       met in decks.

Cases that held: the followers' operating points at the node's RefL-side levels, the mismatch
budget (6u pair 6.2 mV sigma from the kit's coefficients, followers 3.2 mV more), the reference
line's kick for a static input, power-up (every trim node has a DC path at every code) and the
energy of the set.

Review of the training's margin and move
----------------------------------------

The reference scan's move off a far crossing and the phase scan's two margins were given, as a
diff of the logic with the package, checker, sequencer and datasheet, to one reviewer who had no
part in them. The reviewer read it, linted the two changed files with Verilator and ran no
simulation. The form reviewed had a fixed margin of 4 codes, 127 bits of each class a pass and
both passes over every code. The findings were built in before the benches ran on it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - T1
     - Two full passes of 127 bits take a training with 64 reference points past 50 us.
     - breaks training
     - 64 bits of each class a pass, and the second pass only over the codes that passed the
       first.
     - Logic bench case scan_lengths trains in 48.0 us. The longest legal stays add up to 54.1 us
       to done_o (datasheet, Training sequence). Partly met.
   * - T2
     - A fixed margin of 4 codes fails every delay code when a reference's window is narrow.
     - breaks training
     - The margin is a quarter of each reference's passing span, rounded.
     - Logic bench case closed_default failed with the fixed margin, where the move of T3 left
       die R a RefH window of one code. Passes.
   * - T3
     - The move fires when a default reference lies outside one class's window, and then measures
       the windows away from the coarse code.
     - costs margin
     - If a class still fails at the defaults after the move, the scan goes back to the coarse
       code.
     - Logic bench case closed_default, rtl-loopback (RefH default 2 codes below die R's window).
       Pass.
   * - T4
     - A stretch of one code cannot move, and a crossing whose weak class passes the first point
       centres that class on a narrow window.
     - costs margin
     - A stretch of one code moves within the coarse run instead.
     - 3 of 168 variants of far_crossing end with RefL 2 codes off the class centre and no wrong
       user word (design notes, Training on a far crossing at other seeds). Open.
   * - T5
     - With PASS_LIMIT above a few errors a crossing code passes both margins again.
     - costs margin
     - PASS_LIMIT stays 0 at reset, and the datasheet says the margin relies on it.
     - Datasheet. Done.
   * - T6
     - After an error in the phase scan the references stay at a margin code, ERRORS and BITS
       describe the last phase point, and nothing shows that the reference scan moved.
     - misleads a reader
     - The datasheet says what ERRORS and BITS hold after training. The register map is kept, so
       no register shows the move.
     - Datasheet. Done, the move left unshown.
   * - T7
     - SETTLE plus DRAIN of 0 wraps a point's wait, and now at each phase pass as well.
     - misleads a reader
     - None: SETTLE and DRAIN stay at their reset values in every bench.
     - Open.
   * - T8
     - The passes judge a code about 4 us apart while the slow clamp's time constant is 5 us, so
       the node may drift between the two margins.
     - costs margin
     - None.
     - The model trains every die at the four corners over 24 seeds with no wrong decision
       (design notes, Training on a far crossing at other seeds). Open.

Cases that held: the saturation of the margin codes at 0 and 63, the moved code within the stretch
at the top of the range, the wrap from code 15 to 0 between the passes, the settling wait before
each pass, the references back at their centres before done_o, no unknown after reset, the new
time-outs bounding the state machine, and PRBS_HOLD covering the far die's longest scans.

Review of the alignment step
----------------------------

The runs' end at an odd shift of the received stream (datasheet, Training sequence) was given, as
a diff of the logic, to one reviewer who had no part in it. The reviewer read it with the FIFO and
the link model's receive path, built and ran the logic bench, and tested prbs7_even_shift on all
127 states of both polynomials at shifts of -40 to +40 bits. A copy of the logic that logged the
true shift at every code end saw 0 about 8,700 times between known neighbours, +1 about 770 times
at far transitions, and -4 once (far_window, nibble pairing). No signoff, ngspice or other corner
was run. The form reviewed took a code's state as known after one clean word and compared only
neighbours; A1, A2 and A6 were built in before the benches ran on it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - A1
     - A coarse code whose last word held a wrong bit skipped the next code's comparison, so a
       step after it went unseen (5 of 96 coarse phases of fast_hot_crossing).
     - costs margin
     - A code whose state is not known keeps the last known state running, and the next known
       code is compared with it.
     - Logic bench, and fast_hot_crossing over seeds 1 to 16 (design notes, A far transition
       that both classes cross at one code). Done.
   * - A2
     - In the coarse phase one clean word after a wrong history can pass when the errors follow
       the recurrence, at codes with 46 to 63 errors.
     - costs margin
     - Two clean words in a row make the state known, and the comment says why.
     - Logic bench. Done, with no case that makes such a capture.
   * - A3
     - No bench moves the received stream by an even count between two codes of one eye, so the
       even window is never exercised by a real latency change.
     - untested
     - The model's receive clock loses one edge (two bits) on die L and three (six bits) on die R
       after every delay-code change, and each die must train at the code it takes without them.
     - Logic bench case dropped_edges passes; a copy of the logic that took only shifts of a
       multiple of 4, or of 8, trained both dies at other codes on it. Done.
   * - A4
     - slice_margin_scan grows from 4284 to 5048 cells, slice_logic by 9.7%.
     - costs area
     - None: the even shifts are kept, as whole delayed edges also move the stream.
     - Open.
   * - A5
     - The step mask cannot be read and the step cannot be turned off, so a false step in silicon
       has no workaround.
     - misleads a reader
     - None: the register map is kept.
     - Open.
   * - A6
     - A misaligned assignment, and a comment that named the phase scan alone.
     - misleads a reader
     - Both mended.
     - Done.
   * - A7
     - fast_hot_crossing doubles the logic bench's CPU, from 14 to 30 s.
     - costs time
     - None: the bench's limit is 10 minutes.
     - Done.
