Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. Each finding below is a failing case that they worked through by
hand, with the fix that went into the plan and the test or run that covers it. A second reading of
the plan against the specification added cases S1 to S3. Status says what has been run so far;
"not built" means the part that would carry the test does not exist yet and the case stands in
signoff/pending.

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
       from a release before the RefL line had settled (design notes). The model run with 1 us of
       reset skew is not built.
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
       limits its current to about 3 nA either way, so its restoring force under data is weak; the
       model's wander is not built.
   * - R4
     - A four-entry FIFO of 4-bit entries loses every word at every corner.
     - breaks the lane
     - Eight-bit words on a divide-by-four of the delayed clock, eight-entry FIFO of whole words, read
       from half full after each reset.
     - Not built (logic bench with all 16 delay codes and code changes).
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
     - Not built (logic bench case with the model eye closed at the default codes).
   * - R7
     - 128 bits of PRBS7 hold only about 64 of each own bit, and the self-synchronising checker
       charges repeated errors to the other reference.
     - misses 127 bits a point
     - rx_pick passes the own-bit samples on; the checker runs free after lock; a point counts until
       each own-bit class holds 127 bits; references swept outward until two failing codes.
     - rx_pick and rx_demux12 carry own0..own3 in the lane. The logic bench and model.train_us are
       not built.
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
     - Not built; listed as word_alignment in signoff/pending (logic bench comparing whole words at
       all eight offsets).
   * - S2
     - The reference scan stops after two failing codes, so its length differs between dies, and a
       die that leaves PRBS when its own sequencer is done spoils the far die's phase scan.
     - breaks training
     - Both dies keep PRBS7 running until a fixed time after PRBS start that covers 64 reference
       points, the phase scan and 1 us of reset skew.
     - Not built; listed as prbs_hold in signoff/pending (model with unequal scan lengths and skewed
       resets).
   * - S3
     - An idle user word such as 0x00 holds the own bit for microseconds, and the slow clamp pulls
       the node half an eye in about 48 words.
     - breaks user data
     - User words are scrambled by a free-running PRBS started at a known word on both dies and
       descrambled after the FIFO.
     - Not built; listed as user_scrambling in signoff/pending (model with long constant words both
       ways).
