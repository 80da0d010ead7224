Design notes
============

Each note is a failure met while designing a block or a bench, with its cause and the fix that
went in. Open items say so.

Transmit path
-------------

clk_div2 edge skew
   The first cut had 110 ps between q and qb. Small slave pass gates (0.5 um) drove the output
   inverters, and the next-state NOR loaded only one side. We widened the slave pass gates (2.5 um
   PMOS, 0.8 um NMOS), strengthened the master inverters and moved the NOR to q. The skew is now at
   most 15 ps at every corner.

txp fall later than rise
   At tt txp fell 34 ps later than it rose, mostly because the inverter after the mux pass gate saw
   a slow rising input, and partly because the last NMOS was weak. Its NMOS went from 0.5 to 0.8 um
   and the last NMOS from 7 to 8.5 um. The difference is now within 9 ps.

UI split read from one edge class
   With the first PRBS seed every rising txp edge in the checked window was launched by the falling
   clock edge, so the driver's rise and fall delay difference looked like a 55 ps UI mismatch. The
   tx_path testbench now sorts edges by launching clock edge and direction, and a seed that fills
   all four classes is used.

Transmit latches without reset
   tx_mux42's second-half latch had no reset. In reset clk_div2 holds ck250 low, so that latch
   stayed closed with its power-up state, and a die in reset drove its last bit until ck250 had run
   twice (design review L6). Each of the three latches of a tx_mux42 lane now has a reset device on
   its storage node that overrides the 0.15/0.4 um keeper while the latch is closed, so reset alone
   holds e0 and e1 at 0 at either level of ck250. An open latch passes the same level, because the
   logic holds d0 to d3 at 0 in reset. Started from the wrong state with no clock, e fell within
   0.6 ns at every corner and the cell then drew only leakage. The transmit latency at tt stayed at
   329 ps. tx_mux21 has no reset, so the driver follows e only once ck500 runs. In a power-up with
   no clock, die R's driver rose with the supply at ss_cold and stayed at 1 until its clock started.
   Open.

Stacked nodes in clk_div2
   The node between the two next-state PMOS (dp) and the one between the two PMOS of the reset
   keeper (kp) had no DC path in reset, with q high or xb high, so at -40 C only leakage set them.
   Each now has an NMOS to vss on the gate of its upper PMOS. It holds the node low exactly when
   that PMOS is off, so it never fights it. The delay from ck to q went from 83.6 to 87.5 ps at tt.

Receive path
------------

Phase 1 retimed on ck0
   Retiming phase 1 on ck0 made r1 change exactly where every ck250 edge falls, so rx_demux12
   could never sample it. Phase 1 is now retimed on the following ck1 edge, and all four rx_pick
   outputs change together halfway between ck250 edges.

Precharged flip-flop glitch
   A precharged TSPC flip-flop glitches just after its clock edge. Phase 1's own-bit sampler and its
   retiming flip-flops share the ck1 edge, so the select glitched while the retiming stage was still
   closing. Those three stages are static latch pairs.

Latch-pair race at the inactive edge
   In a latch-pair flip-flop the master opens while the slave is still closing. Latch pairs are used
   only where the data are quiet at that edge, so phase 0's retiming stays TSPC.

Ladder settling
   With 4/2 um selector switches a full-scale code step settled in 48 ns at ss_hot. The switches are
   now 6/3 um. The slowest step is now one LSB across the MSB (code 31 to 32), 53.5 ns at ss_hot,
   because taking the other half of the tree kicks vmid by about 30 mV. This is thin against the
   64 ns settling time of a scan point and is still open.

Ladder operating point
   Newton failed from the default start at every code, with singular-matrix warnings at the rppd
   internal nodes. The ladder testbench solves one operating point per code with noopiter. No node
   of the selection trees floats, because each has a switch that is on towards a tap for any code.
   With ngspice's default gmin and source stepping the ladder's operating point converges at
   ss_cold and ff_cold for codes 0, 31, 32 and 63, with the same warnings on the way.

Front end
---------

Clamp rectification
   A single subthreshold MOS leg conducts exponentially whenever the node swings below vmid and
   becomes its source, so it rectifies the 265 mV echo and would walk the baseline up by about
   250 mV. The slow leg is two mirrored NMOS-PMOS series pairs biased from replicas on vmid, which
   limit the current to about 3 nA either way. The price is a weak restoring force under balanced
   data, so any imbalance drifts the baseline (27% at ss_hot, +2.98 against -3.94 nA). The link
   model must carry this large-signal current.

Clamp under data
   The series-pair slow leg saturated near 3 nA either way, so under data its mean current was the
   difference of two saturation currents and the node's mean settled 50 to 175 mV off target
   (design review L1). We tried two replacements and qualified each in the model bench's PRBS7
   decks (clamp_prbs): both front ends on the bond model, both drivers running PRBS7 half a UI
   apart, each node released from a tie 20 or 50 mV above or below its target, and the mean
   current taken from how far the node's mean moves between two whole PRBS7 periods, through C_s
   and C_C. A 2 nA current injected into one node in that deck reads back within 0.06 nA, and
   today's series pairs show no restoring zero between -52 and +48 mV at tt and ss_hot, as the
   model's 51 and 174 mV of wander would have it. The two decks take 210 to 265 s of CPU a corner.

   The first candidate let the slow leg's far terminal follow the own bit. A node ct copied the
   echo from txp through a 10 fF cmim and took its DC from taps at vmid +- 4/9 of VDD/2 through
   switches driven from txp, and the series pairs, their replicas and their gates rode on ct. The
   gates need about 0.3 V beyond ct at either tap, which leaves the bias sources no headroom at
   1.14 V and -40 C, so at ss_cold the averaged current never crossed zero between -52 and +47 mV.
   At the other corners it settled 6 to 10 mV off target with a tau of 13 to 17 us. The NMOS body
   effect makes its NMOS halves about five times weaker with the own bit at 1 than at 0 while the
   PMOS halves, in wells on ct, do not change, so the two directions no longer balance.

   The second candidate went in. It needs no own bit. The pull-up pair splits one bias current
   between an NMOS from the node and one from the tap tpl at the own-0 class centre, so it pushes
   current into the node only while the node sits near tpl, and more the further the node is below
   it. The pull-down pair does the same with PMOS about tph. Under data the node spends equal time
   near each tap, so the two balance when the classes sit symmetrically about vmid, whatever the
   echo, the far step, the temperature, or how far the taps are from the class centres. Each
   pair's gate node carries 10 fF and follows the data over about 100 ns, so a pair's share is set
   by the data it has seen rather than by one bit. This makes the clamp three to four times stronger
   under data than its DC sweep suggests, which is why the DC prediction below is so far off. The
   leg adds 1.1 fF to the node at vmid and up to 1.5 fF at the class levels, against 0.4 and 1.3 fF
   for the series pairs (slicer_input ramp with and without the node devices).

   .. list-table:: Slow leg under PRBS7 (clamp_prbs decks; DC prediction from the clamp_sweep deck)
      :header-rows: 1

      * - Corner
        - Zero
        - Large-signal tau
        - Current at about -50, -20, +20, +50 mV
        - DC prediction, zero and tau
      * - tt
        - +0.5 mV
        - 4.8 us
        - 4.44, 2.19, -1.77, -4.16 nA
        - -0.5 mV, 16.6 us
      * - ss_hot
        - -1.8 mV
        - 5.9 us
        - 3.77, 1.79, -1.42, -3.53 nA
        - +3.6 mV, 15.7 us
      * - ss_cold
        - +0.2 mV
        - 5.6 us
        - 3.99, 1.80, -1.41, -3.58 nA
        - +0.3 mV, 16.1 us
      * - ff_cold
        - +1.1 mV
        - 3.8 us
        - 5.36, 2.85, -2.24, -4.99 nA
        - -0.7 mV, 17.7 us

   The zero is set by the ratio of the two pair currents, and 8% more pull-up current moved it up by
   1 to 4 mV. The sink is therefore cascoded, because in this kit an NMOS gains about 7% of current
   per 0.2 V of drain even at 16 um. At ss_hot the NMOS pair's gates sit only about 0.1 V above
   tpl, so its node device is not saturated at the upper far level and conducts backwards a little
   in class 1. This weakens the pull-up pair and is the likely cause of the -1.8 mV there, though it
   has not been separated from the rest. The decks count from 250 ns after PRBS starts, because
   counting from 120 ns read the zeros 0.7 to 5 mV low while the gate nodes still settled. The link
   deck now starts both nodes at a data level, because the step responses were otherwise taken with
   the node far from both taps and the new clamp pulled 3 to 7 mV out of them within a few ns.

   The fast leg is unchanged, so it must stay off under data. The logic keeps it off unless
   CONTROL sets fast_force or fast_start.

   Open items. The pairs' gate nodes start from their restore values, so at data start the node's
   mean moves about 0.3 mV over some 150 ns (tt, not run at the other corners), which the lane will
   see and the model does not. With both drivers held at 0 the pull-up pair alone acts, so between
   the release and PRBS start the node walks up about 13 mV/us (16 mV over the 1.2 us wait), which
   adds to design review G3. The zero moves with any mismatch between the two pairs (their node and
   tap devices and the source and sink), which no mismatch run has measured yet. The link model
   still reads the DC sweep and applies it to the node at each bit, so its clamp figures and
   node_wander_mv no longer describe this clamp. It needs the data-averaged current against the
   mean error from the clamp_prbs decks, applied to the node's mean, and the DC sweep only while
   the drivers are held.

Slicer hysteresis
   The SR latch's input capacitance depended on the stored bit and loaded the comparator outputs
   unequally, which gave over 8 mV of hysteresis. Buffer inverters now sit between the StrongARM
   and a NOR latch.

Offset trim
   Trim devices gated from VDD gave 12 mV for a minimum device, and weights scaled by channel length
   were not monotonic because their capacitance outweighed their current. The N trim uses binary
   copies of the input device behind minimum switches. Because it shares the tail, the trim current
   depends on the input common mode and sign 1 is about 1.4 times stronger than sign 0. Open.

PMOS slicer at ss_cold
   At 1.14 V and -40 C a PMOS StrongARM has no latch overdrive left and did not decide within the
   evaluation pulse, so the P slicers are double-tail comparators. In that stage a current trim on
   the integrating nodes moves the threshold only 2 to 5 mV over the whole code and is not
   monotonic. Open, and the reason the lane's P trim may stay at zero.

Slow decisions
   A 5 mV input takes 410 ps at tt and up to 650 ps at ss from ev to the latch output, against
   250 ps planned (185 ps of regeneration, 100 ps of buffer and latch). rx_pick retimes a full UI
   later, so the lane still works. Open.

Reference kick from the other phase
   The phase-1 N slicer shows -4 to -5 mV of systematic offset at trim 0, because phase 0's reset
   kicks the RefH line half a UI earlier. The trim takes it out in the lane.

Tie switch size and what the slice adds to the node
   A 0.5 um RefH tie PMOS took 34 ns to settle at tt, 2 um takes 14 to 19.5 ns and still misses
   20 ns at ss_cold. The tie switch junctions are most of the 6.6 to 7.9 fF the slice adds to the
   node beyond the slicer inputs, against 4 fF budgeted (about 1 mV of eye). Open.

Tied node below RefH
   In the offset bench's search the node, tied to RefH, sits 3 to 14 mV below the line as the N
   slicers' evaluation edges start, at their last search step (20 samples at tt). Every evaluation
   kicks the node and the line, and the node follows the line only through the tie switch. The
   logic trims each N slicer to flip there, so with the node floating on C_D, as under data, the
   trimmed N slicers read -1.7 to -11.4 mV. At the RefL tie the node sits 0.6 mV below the line at
   code 0 and 6 to 8 mV above it where the P search ends at magnitude 31. Open.

P slicer beyond the rails
   Over 20 samples at tt the double-tail P slicers' thresholds lie up to 290 mV from RefL, and in
   two samples one lies beyond what the node reaches inside the rails, so the offset bench stops
   there. Their trims move them by a few mV, at times the wrong way (sample 3, p0: -162.3 mV at
   code 0, -170.3 mV at +31). Open with the P slicer (design review L2).

Clocking
--------

Delay beyond one period misread
   Above 2 ns of delay, a crossing measured after the input edge picked up the previous cycle's
   output edge. Delays are now paired by edge count, because the line starts with its output low.

Stage swallowing the clock
   With the MSB's eight load units on one starved stage, its ramp took nearly the whole 1 ns half
   period and the edge was lost. The loads are spread over three stage pairs (5, 6 and 4 units).

Step ratio between ss and ff
   In the first cut the starved ramps tracked C V / I within about 1.1 between ss_cold and ff_cold,
   but cmim loads add their own 10% spread and the inverters that sense the ramps sit close to
   threshold at 1.14 V and -40 C, so the ss/ff step ratio came out near 1.5 and codes 14 and 15 were
   lost at ss_cold. The loads are now NMOS gates switched through their source and drain, whose
   charge above threshold shrinks at ss, and each edge passes three starved stages of five units.
   The span is 1112 to 1161 ps over the four corners and the largest step at ss is 98.8 ps.

Bias line pumped by gate kicks
   The 2/1 um starving sources fell into deep triode while their stage was off and kicked the bias
   line when it turned on, so the ramp current ran 20% higher at ff_cold than at ss_cold with only
   96 fF of decoupling. Short 0.5 um sources and 600 fF of decoupling fixed it.

Heavy and light load units
   At equal size the MSB's units were worth only 7.0 to 7.4 units, because the ramp on a stage that
   already carries load slows less per unit added. The MSB units are 0.81 um wide instead of 0.76.
   A unit on a loaded stage still adds only 55 to 70% of what it adds alone, which gives alternating
   steps of about 55 and 100 ps. A cure needs one bit per stage and more stages.

Select lines bumped by the loads
   The ramp's displacement current lifted the load select lines by up to 80 mV through minimum code
   inverters. The code inverters have 2 um NMOS.

Forwarded clock start-up
   When the clock starts from rest, each transmit electrode's mean level steps by about 0.3 V, which
   reaches the far pads as a differential offset as large as the signal. The first clk_rx held its
   pads with a long transmission gate and took 28.6 ns at tt to recover, and never recovered within
   40 ns at ss. Each pad is now held at 0.65 VDD by an rhigh divider with a Thevenin resistance of
   12 kohm (tau about 3 ns), and the receiver toggles cleanly within 4.4 to 8.6 ns.

Forwarded clock duty and skew
   Duty and edge skew depended on inverter trip points that move at ss (60% duty at ss_hot, 110 ps
   skew at ss_cold). The receiver now uses two mirror-loaded comparators with swapped inputs and a
   cross-coupled output pair. Duty is 49.3 to 50.7% and the skew at most 21 ps.

Benches
-------

Lane start-up left the node 100 mV low
   The first lane run released the tie 6 ns after reset. Each die's transmit flip-flops hold their
   operating-point state until ck250 runs, so the drivers were still toggling until two ck250
   periods after reset, and every edge pushed about 240 fC through the tie switch into the RefL
   line's 1 pF. At release the line, and with it the node, was still 73 to 85 mV low, and the
   node's mean error over the compared bits read 100 mV, with 16 errors. The lane now releases die
   L's dividers at once and die R's once the forwarded clock runs, and opens the tie 20 ns after
   the last driver edge. At the time a die held in reset did not hold its driver at 0 until ck250
   had run twice, because tx_mux42's second-half flip-flop had no reset (Transmit latches without
   reset).

Sampling phase next to the own edge
   With the first code choice, which kept 200 ps of settling after any node transition and 60 ps
   before the next, die R at tt sampled 134 ps before its own transition. The StrongARMs keep
   integrating for well over 100 ps after the evaluation edge, so the 530 mV own step reached them
   and they read 1 for 9 far zeros in 136 bits, while the eye at the sampling instant was 64 mV.
   Die L, which sampled 192 ps before a far transition, was error-free. The code choice now keeps
   250 ps clear before an own transition and 150 ps before a far one.

Operating point at the cold corners
   The lane's operating point fails at ss_cold through gmin and source stepping, with trouble at
   the node between clk_div2's two stacked next-state PMOS. In reset with q high both are off, and
   at -40 C their leakage leaves the node floating; the ladder's unselected pass-gate branches
   float the same way. An rshunt of 10 Tohm from every node to ground (a time constant of seconds
   on the floating receiver node, about a millionth of the clamp's conductance) let a one-off copy
   of the ss_cold deck converge, but in the lane run it did not, and it made ff_cold fail as well.
   Values from 1e9 to 1e13 ohm converged or failed with no order. The stacked nodes now have a
   level in reset (Stacked nodes in clk_div2), the ladder's trees turned out to hold none
   (Ladder operating point), and the lane powers up from zero supplies without rshunt (Lane
   power-up from zero).

Measures that reference measures
   ngspice in hsa mode does not accept a measured value as td in a later .meas line. The lane
   bench's characterisation decks measure from fixed times and pair edges by count.

Maximum time step
   ngspice limits the time step to the print step, so a 5 ps print step made a block bench three
   times slower than 20 ps for a 1.5 ps change in latency. The lane deck prints at 20 ps.

Offset bench on the shared library
   The logic's search needs each decision before it sets the next trim, so the offset bench runs
   one ngspice run inside its own process through libngspice. It stops the transient at every
   slot, alters the bench sources and resumes. The kit's models cannot be loaded a second time in
   one process, so a run whose time step collapses starts again on the same circuit, with every
   altered source set back to its start.

Trim change in the tied search
   After a trim change the line's kick moves, and the tied node lags the line: the first
   evaluation after a change from code 0 to 48 saw the node 4.7 mV off its settled level, the
   second 0.8 mV and the third 0.17 mV. The logic waits some 50 ns, so each search step of the bench
   reads the evaluations 1.3 and 2.3 ns after its change and lets the first one go.

Node drive for thresholds
   With the node driven from a bench source through 100 ohm, the N slicers' thresholds sat 2 to
   6 mV from those with the node floating on C_D (sample 1, n0 at code 0: -8.75 against -4.1 mV;
   tt without mismatch, n0 at -16: -30.4 against -24.5 mV), and only the floating node agreed with
   the tied search's own decisions. The offset bench leaves the node floating and aims it with
   txp, which moves it as the own bit does.

Slicer memory
   Decisions at one node level depend on what the slicer decided before, by up to about 1 mV for
   the N slicers at tt, and at ss_cold a latch that is not set within the pulse keeps its last bit
   (design review V5). The bisection lets two decisions disagree by up to 3 mV and narrows between
   them. The double-tail P slicers' thresholds move by up to 3 mV with the order of the probes
   alone (sample 1, p0 after trim: 58.6 and 61.4 mV in two runs), and at code -31 the N slicer n0's
   moved by 16 mV between three runs of the single-run trim tables at tt and at ss_cold. A trim switch that is
   off leaves the node behind it floating, and what it holds depends on the codes before.

Time step at node ib
   The single-run trim tables at tt without mismatch (since taken back) stopped at 24.5 ns with a
   time step too small at node ib. With rshunt at 1e12 or 1e14 the same run went through, and 100 fF on ib did not help.
   As with the slicer decks, the offset bench's run starts again at reltol 5e-4; sample 11
   did so in the CI runs of commits c986b2a and 0e0ffd4.

Logic and link model
--------------------

P trim at its limit
   On the tt characterisation both P slicers read high at the tie at every trim code, because
   both signs lower the P threshold once the reference line's kick is counted (-1.6 mV at code 0,
   -5.4 mV at +31, -6.1 mV at -31). The first logic stopped training when a search ended at
   magnitude 31, so no die trained at tt. A search that ends there now sets a flag and training
   goes on (design review G2). The trim itself is open (design review L2).

N trim at small codes
   The N trims are not monotonic near code 0 (n1: 8.6 mV at 0, 13.8 mV at +1, 12.2 mV at +4,
   12.9 mV at -1). The model interpolates between the measured magnitudes 0, 1, 4, 8, 16 and 31,
   so it cannot follow this. Open with the trim (design review L2).

Reference kick in the offset tables
   The slicers kick their reference line at every evaluation, and the trim devices make the kick
   grow with the code (RefH 9.4 mV above its DC level at trim 0 and about 20 mV at 31, tt). Each
   threshold is therefore measured against the line at the evaluation edge, and a second deck with
   each trim held longer adds back the settled kick, so the offset tables are relative to the
   line's DC level.

Trim tables in one run, taken back
   One libngspice run that held each trim for some 25 ns and found all four slicers'
   thresholds with the node floating replaced the nine offset rounds and the kick deck in a
   trial run (250 against 413 CPU s at tt side by side). Its N entries differed from the nine
   decks' by up to 10 mV at +31 and 14 mV at -31 (tt), and by 8 mV at +31 and -16 (ss_cold); the P
   entries and the kicks agreed within 2 mV. In the clean-clone CI run of commit 0e0ffd4 the
   run stopped at ss_hot in both the model and the lane bench: after a collapsed time step and
   the run again at reltol 5e-4, slicer n0 at code 31 read 0 at 47.77 mV and 1 at 38.92 mV, so
   the bisection had no bracket and the two benches gave no value. Cause: the slicer's memory of
   its decisions before (Slicer memory) is larger than the bracket's tolerance at the ends of the
   N trim at ss_hot. Fix: the characterisation is back on the nine offset rounds and the kick
   deck, which ran at all four corners in the CI run of commit 8b462d2; the single-run tables wait for a
   slicer whose decisions do not depend on the bits before (design review V5, L2).

Restore code without the neighbours
   With the restore code at vmid - (a+b)V/2, the model's node mean under data sat 16.5 mV above
   vmid in a lane with two neighbours, because each neighbour electrode sits half a step up on
   both dies. The restore code now takes in the mean crosstalk of the lane's neighbours.

Start-up walk of a linear clamp
   Between the tie release and PRBS start both drivers sit at 0 and the node is (a+b)V/2 below
   vmid. A clamp linear about vmid with the typical 7.8 us walks it up by about 48 mV before data
   starts, and the class centres still move while the reference scan runs, so the logic bench's
   nominal case centres RefL 3 to 5 codes low. It stays in the bench as a listed miss. The fast leg
   must stay off under data (design review L8), so the cure lies with the clamp (design review G3).

Training figures lost with a die that did not train
   The model's training run exited non-zero whenever a figure could not be measured, so a corner
   where a die did not train lost every figure of the model bench, the delay span included. The
   run now prints what it could measure, names what it could not, and exits non-zero only when
   the simulation itself fails. A die that never trains gives train_us at the 100 us time-out.

Coarse phase on a far crossing
   In the model bench at tt three of the 32 dies stopped in the reference scan with no RefL code
   passing (signoff sim of the model bench at tt on commit aa2136e). On those dies the coarse
   errors were 0 at codes 2 to 5 and 7 to 11, and 2 to 6 at code 6, where a far transition
   crosses the P slicers' decision 44 ps after the N slicers'. Code 6 stayed within COARSE_SPREAD
   (6) of the fewest, so codes 1 to 12 formed one run whose middle was code 6, and there the
   own-bit-0 class failed at every RefL code. The coarse search now takes a second pass over its
   best run and picks the middle of the longest stretch at the run's fewest errors (code 9 on
   those dies), 18 word cycles more. The logic bench's case far_crossing puts a far transition
   with 6 errors at code 11 inside a run of error-free codes and fails with the former choice.
   That run had one seed, and a crossing that counts no coarse error at all is the next note.

Training on a far crossing at other seeds
   The model's seed draws each die's noise, jitter, word boundary and receive-divider phase, which
   a chip takes afresh at every power-up. With the coarse change above, link_model train at seeds
   1 to 16 on the parameter file of the model bench at tt left a die stopped in the reference scan
   (cause 5) at 8 seeds, and 1 to 5 dies a seed that trained at delay code 6 or 7 and then decided
   2940 of 9,258,750 bits wrong in all (signoff sim of the model bench at tt on commit e758cf3).
   Both come from a far transition that falls between the N and the P slicers' decisions at about
   code 6. There one class errs on only 0.1 to 5 % of its bits, so a short count can pass it. On
   the stopped dies the coarse phase counted no error at code 6, the middle of its zero-error
   stretch, and the reference scan found no RefL code that passes there. On the others the phase
   scan passed code 6, so the windows either side of it joined into one run whose middle it was.

   We took two measures. The reference scan's first point, at the default references, now tells a
   crossing: if it passes one class and fails the other, the delay moves to the middle of the
   coarse stretch above the coarse code and the scan starts again, and it goes back to the coarse
   code if a class still fails there, because then the defaults and not the phase were the cause
   (logic bench cases coarse_crossing and closed_default). The phase scan now judges every code
   with both reference codes a quarter of their passing span above their centres, then the codes
   that passed once more with both below, and a code passes only if it passes both times. A code
   on a crossing has too many bits of one class within that margin (case phase_join).

   Two earlier forms of the margin fell short. A fixed margin of 4 codes with 127 bits a pass
   trained every die at tt over 24 seeds in up to 41.8 us, but it failed every code of closed_default's
   narrow RefH window, and its two full passes took the 64-point case scan_lengths to 50.96 us.
   A margin of an eighth of the span with 64 bits a pass still left 3 dies on code 6 or 7 that
   erred, over 24 seeds at tt. With a quarter of the span and 64 bits, and the second pass over the
   codes that passed the first only, link_model train at seeds 1 to 24 on the parameter files that
   the model bench wrote at the four corners with the characterisation of commit a6089f0 trained
   all 32 dies with no wrong decision after training, in at most 37.8 us (ff_cold), and seeds 25 to
   80 at tt did the same. Most dies at tt now train at delay code 3, in the window
   before the crossing, with decision margins of 32.0 mV or more, where the former logic took code 9
   with 26.6 mV or more.

   Left as it is: a reference scan that runs next to a crossing, where the weak class passes its
   first point, centres that class on a narrow window. In 3 of 168 variants of far_crossing with
   other forwarded-clock delays and seeds, RefL ended 2 codes from the model's class centre, with
   no wrong user word. The longest legal stays now add up to 54.1 us to done_o, beyond the 50 us,
   though no measured training comes near it (datasheet, Training sequence).

A far transition that both classes cross at one code
   At ff, 1.14 V, 125 C with bcs passives and C_C 110 fF the model bench on commit 2b00e62 gave
   decision_errors_all 1 (signoff sim of the model bench with that crossing added as a corner).
   Die L's far transition falls near delay code 8 there, and the N and P decisions lie 41 ps
   apart (apertures 42.4 and 83.0 ps), less than one delay step of about 67 ps, so both classes
   cross the transition at one code. Code 8, just past it, passed its 64 bits of each class at
   both margins on most dies, because the far step has not settled at the N decision and only a
   few patterns err. The PRBS7 checker locks to whichever bit it is given, so codes 3 to 14 passed
   as one run over two far bits' eyes, and its middle was code 8. The coarse phase joined the same
   eyes, so the reference scan often ran at code 8 as well. The logic bench's case
   fast_hot_crossing (commit 9a151c1) trains 16 lanes on that parameter file and judges lane 0.
   Over seeds 1 to 16 with the forwarded clock path at 459 and 467 ps, that logic took code 8 on
   die L in 23 of 32 runs, and at 467 ps decided 2 to 19 of about 27,000 bits wrong after
   training at 8 seeds; RefH sat 2 to 3 codes off its class centre in 13 runs.

   Between two delay codes on one far bit's eye, the received stream moves only by whole delayed
   edges (2 bits), receive nibbles (4) and words (8); crossing the far transition moves it by one
   bit. So the coarse phase and the first phase pass now keep the checker's state at the end of
   the last code where it was known, advance it a word every cycle, and compare the next known
   code's state with it. A run of codes ends at an odd shift or one beyond 24 bits (datasheet,
   Training sequence). The first form applied this to the phase scan alone. Die L then trained at
   code 11 in every run, but where the reference scan had run at coarse code 8 its RefH sat 2 to
   3 codes off the class centre, at 4 of 16 seeds with 467 ps. Applied to the coarse phase as well,
   the reference scan runs at code 11 and every check of the sweep passed (736 checks, logic of
   commit ca24e51). A reviewer found that a coarse code whose last word erred skipped the next
   comparison, and that one clean word can follow a wrong history (design review A1, A2); a code
   whose state is not known now keeps the last known state running, and two clean words in a row
   make a self-synchronised state known.

   link_model train of commit ca24e51 at seeds 1 to 16, on the parameter files that the model
   bench wrote at the four locked corners and at the eight paired crossings that it characterises
   (see Crossed corners), trained every die with no wrong decision after training, in at most
   38.09 us (ff, 1.26 V, 125 C), with decision margins of 26.6 mV or more (ss_cold). Die L at ff,
   1.14 V, 125 C trains at code 11 on every die. At ff_cold die R now trains at delay code 6 on
   most dies where the former logic took code 8, with the same margin (42.1 against 42.0 mV on
   lane 0 at seed 1), and the lane bench on those codes gave 0 errors, a 68.7 mV eye and 2.2%
   model agreement (signoff sim of the lane bench at ff_cold on commit ca24e51). At tt, ss_hot
   and ss_cold lane 0's codes at seed 1 are unchanged. At tt, 1.26 V, -40 C the former logic
   trained die R at code 7 instead of 4 in 3 of its 256 lanes over the 16 seeds (seeds 4, 7 and
   8), with decision margins down to -24.8 mV and 479 wrong decisions in all; the new logic
   trains every die R there at code 4. Why those dies took code 7 was not examined.

   The logic bench's case dropped_edges makes the model's receive clock lose one edge on die L
   and three on die R after every delay-code change, so that the stream moves by 2 or 6 bits
   between codes of one eye, and both dies still train at the codes of far_crossing. A copy of
   the logic that took only shifts of a multiple of 4, or of 8, trained both dies at other codes
   on it (design review A3).

Slicer input capacitance from a copy of C_D
   The bench took the slicer inputs' node capacitance as the charge on a pad ramp less that of a
   copy of the front end's C_D, so a C_D that differed from the copy gave a negative capacitance
   and stopped the bench. txp now follows the pad ramp, so C_D carries no charge.

First lane on the trained codes
   The logic trained on the model chose delay code 7 on both dies at tt, and the transistor lane
   on those codes sampled die L 8 to 32 ps before the far driver's 50% crossing. Die L's eye fell
   to 6.8 mV and die R made 2 errors. The model had seen that phase as open for three reasons: its
   step responses started at the crossing, where 61% of the far step is already on the node, it
   decided at the evaluation edge although the slicers integrate after it, and it measured the
   eye against the line's DC level while the lane sees the line kicked by the slicers. The step
   responses now start 200 ps before the crossing, the slicers decide at their measured aperture
   (52 ps for N, 96 ps for P after ev, tt), and margins take the kicked line. The logic then chose
   code 9, where both dies sample 87 to 142 ps after the far crossings.

Lane operating point at delay code 9
   With the new codes the lane's operating point failed under KLU with rshunt at tt, although it
   had converged at code 7. The sparse solver finds it, so the bench now solves the operating
   point once with the sparse solver in the same run and gives the result to the KLU transient as
   nodesets, which costs about 25 s of CPU. The power-up from zero has no operating point to solve
   beyond every node at 0, so this step is gone.

Lane power-up from zero
   The lane now starts as a chip does. The supplies, the bench bias currents and every logic input
   rise from 0 in 2 ns with reset asserted on both dies, so the transient starts from an operating
   point with every node at 0, which KLU solves at once. With the old times (release at 45 ns) the
   first 50 ns converged at all four corners, in 159 to 177 CPU s, but the ladder had not settled
   at the release. RefH was still 31 mV (ff_cold) to 423 mV (ss_cold) below its final level and
   RefL 17 to 28 mV. The ladder's three 1 pF decoupling capacitors charge through the 15 kohm
   string, and at ss_cold RefH rose at a steady 12 mV/ns through the PMOS tree. A ladder alone
   comes within 0.5 mV of its levels 81 ns (ff_cold) to 146 ns (ss_cold) after power-up. Reset is
   therefore held 100 ns longer, and every later time of the lane moves with it. The tie opens at
   145 ns, bits are compared from 173 ns and the run stops at 309 ns.

   We also ran the first 150 ns with the bench clock held until 100 ns, which cost 341 and 368 CPU
   s at ss_cold and ff_cold against 489 and 553 s with the clock running. Without ck500, tx_mux21
   kept die R's driver at the 1 it powered up with (Transmit latches without reset), and its fall
   when the clock started kicked the RefL line through the tie. At the release die R's node still
   moved by 5.0 mV in 10 ns at ss_cold and 1.9 mV at ff_cold. The bench clock therefore runs from
   the start.

   With the final times, the lane up to 5 ns past the release converged at every corner, in 508,
   473, 489 and 553 CPU s at tt, ss_hot, ss_cold and ff_cold. Over the last 10 ns before the
   release the tied node moved by 0.04, 0.16, 0.51 and 0.00 mV. The whole lane at tt and at
   ff_cold (``signoff sim signoff/lane.toml lane``) gave 0 errors in 136 bits each way, eyes of
   67.28 and 67.32 mV, margins of 15.92 and 13.05 mV and 1.336 and 1.558 pJ per bit, so ff_cold
   has lane figures for the first time. The transients took 1343 and 1626 CPU s, so ff_cold is
   26 s over the lane's 1600 s (design review L7). The whole lanes at ss_hot and ss_cold were not
   run.

   Without rshunt the characterisation's offset deck stopped at tt with a time step too small at
   the reference line, 14.5 ns in, where a trim bit changes, while at ff_cold the whole
   characterisation ran through. The nodes between the front end's trim switches float while the
   switches are off, which is the likely cause, so the characterisation decks keep the 10 Tohm
   rshunt and only the lane runs without it. Other nodes without a DC path in reset remain in the front end's slicers,
   clk_delay's NOR and the precharged flip-flops of rx_pick and rx_demux12. They hold charge while
   the clocks run, and the lane no longer needs an operating point with them.

   The slow clamp's replica gates (vgn, vgp) are not settled in the lane. Their mirror passes
   40 nA into 0.5/4 um gates, and a front end alone needs 1.1 to 2.5 us after power-up to bring
   them within 10 mV of their levels. At the release they still sit within 0.18 V of vmid, where
   the series pairs conduct far less than at their settled bias. At its 3 nA limit the leg would
   move the node by about 1 mV over the 164 ns after the release. Open, with the clamp (design
   review L1).

Margins of the model and the lane
   On the same codes and edges the model's worst sampling margin at tt was 9.80 mV against 5.64 mV
   in the lane (73.9% of the lane's figure, the specification allows 20%), while the eyes agree
   (66.2 against 66.4 mV). The model's node sits 2.5 to 3.8 mV above the lane's at every strobe,
   the same for all four classes. A likely cause is the slicers' kick-back onto the floating
   node, which the step responses miss because they are measured with the evaluation pulses held
   low. The margins are small because every class sits 12 to 34 mV below its reference: the codes
   were found 30 us after the release on a node that the saturating clamp has moved, while the
   lane starts at the release (design review L1). In the landing's sign-off run the agreement
   was 73.9% at tt and 24.9% at ss_cold (13.9 against 11.1 mV), and at ss_hot both margins were
   negative (-12.6 mV from the model, -14.9 mV from the lane). The gap between the model's node and
   the lane's is 0.6 mV at the release and grows to about 3.5 mV by 110 ns, once data runs. Held
   steady, that would be about 20 nA of net current into the floating node, several times what
   the clamp can carry, so the next attempt is to measure the node's drift with the slicers
   clocked and the drivers switching, which the characterisation does not do yet.

   That measurement split the gap into two parts, neither of them a steady current. A pair of
   front ends on the bond model at tt, one run with the evaluation pulses held low and one with
   them clocked, both with PRBS7 on both drivers, showed the clocked node 1.7 to 2.5 mV lower at
   every strobe, before the data as well as after it, and the same in both runs a loss of about
   1.7 mV against the step responses that builds up over the first tens of nanoseconds of data.
   The first part is the slicers' state at the strobe, which the lane bench missed because it took
   the released level as the mean of the tied node over a clock period, ripple and all. The
   second goes away when the slow clamp's series pairs are taken out of the deck, so it is charge
   that their inner nodes take from the node once it swings. We now measure both in a short deck
   (data_shift: both front ends tied to RefL at the restore level, released between two
   evaluation pulses, 8 ns quiet, then 64 bits of PRBS7 on both drivers) and the model carries
   them as release_shift and as data_shift with its time constant. The lane comparison takes the
   released level at the lane's own strobes before any driver crosses. With these, the tt lane on
   the codes that the model trained (RefH 29, RefL 25 and 23, delay 9 and 3) gave a transistor
   margin of 12.03 mV against 13.07 mV from the model, 8.7% (data_shift -1.96 mV with a time
   constant of 27 ns, release_shift -2.72 mV; ``signoff sim signoff/lane.toml lane --corner tt``
   before the power-up change). With the power-up from zero supplies as well, the sign-off run of
   commit 09d9ec7 gave 6.8% at tt, 20.0% at ss_hot, 7.8% at ss_cold and 11.7% at ff_cold, so
   model_agreement is met on the schematic at every corner. At ss_hot the margin itself is only
   4.3 mV, so the agreement there has no room to spare.

Eye budget of the lane
   The lane bench now breaks each phase's eye into items and holds their sum against the lane's
   eye (architecture, Budgets). The far step comes from a deck with only the drivers and their
   driving capacitors on the bond, the node's whole 150 fF as one capacitor, and the slice item is
   that step less far_step_mv. The crosstalk is the link deck's settled step of one near and one
   far neighbour, each counted twice because the bond model couples both neighbours of a die
   alike. The kick is the spread of RefH at the strobes where the own bit is 1 and of RefL where it
   is 0, in a deck of the front end alone on the lane's trims with both phases clocked and its node
   driven by PRBS7 own and far levels. The rest comes from ``link_model margin`` on the lane's codes
   and edges, run four times: as the lane ran, with RefL at its trained code from the start, with
   the node mean held from t_compare as well, and with ideal own and far steps as well. The class
   eyes of neighbouring runs give the RefL settling, the settling and the crosstalk that the
   strobes never see in full, the class centres of the first run give the class offset, and its
   node mean over the window gives the wander. We budget each phase and compare the lowest of the
   four sums with eye_mv, because the items that come from the model differ from phase to phase.

   The tt lane (``signoff sim signoff/lane.toml lane --corner tt``, trained on the same codes as
   the tt lane of the previous entry) gave these figures for die L phase 0, the phase with the
   lowest sum. The budget took 28.9 s of CPU.

   .. list-table::
      :header-rows: 1
      :widths: 40 12 48

      * - Item
        - mV
        - Source
      * - Far step without the slice
        - 114.1
        - bare link deck
      * - Slice
        - 0.26
        - bare deck less the link deck
      * - Crosstalk, two near and two far neighbours
        - 35.1
        - link deck, 12.49 and 5.07 mV each
      * - Crosstalk the strobes never see in full
        - -0.96
        - model
      * - Settling of the own and far steps
        - -0.24
        - model
      * - RefL settling from the restore code
        - 0.78
        - model
      * - Kick, mean of RefH and RefL spreads
        - 0.98
        - kick deck (lane's own spread 3.04)
      * - Distance between the class centres
        - 14.25
        - model (lane 13.08)
      * - Node mean change over the window
        - 1.08
        - model
      * - Budget eye
        - 62.87
        -
      * - Lane eye_mv (die L phase 1)
        - 64.65
        - error 1.78 mV

   The lowest sum meets the lane's eye within 3 mV, although it belongs to l0 while the lane's
   lowest eye is l1's. Phase by phase the budget lies 3.0, 0.2, 6.6 and 0.5 mV below the lane's eyes
   of l0, l1, r0 and r1, and three items are too large. The model settles RefL from the restore code
   with ladder_tau (14.2 ns at tt), the tail of a one-LSB step, while the lane's line covers 80% of
   its step of 31 to 33 codes within 10 ns and is within 3 mV of its level at t_compare. At r0 the
   model's RefL settling takes 2.3 mV from the class eyes and moves the own-0 centre by another
   2.3 mV, so the model's eye of that phase is 4.9 mV below the lane's. The lane's line spread of
   3.0 to 3.8 mV also holds that settling. From 120 ns on it falls to 2.0 to 2.5 mV on RefH and
   0.4 mV on RefL, close to the kick deck's 1.6 and 0.4 mV, and taking each picked line at its mean
   instead changes the lane's class eyes by at most 1 mV. The wander item is the node mean's change
   (1.1 mV), while holding the mean changes the model's class eyes by at most 0.3 mV, because the
   class extremes do not fall at the ends of the window. Note that the slice item is small because
   the lane's bond carries 150 fF less everything the front end puts on the node (12.4 fF at tt for
   the slicer inputs, tie switches and clamp together), so the 6.6 to 7.9 fF that the slice adds
   beyond its slicer inputs sits inside the bond's capacitor. Only tt was run.

Tie fault ended in a simulator error
   A planted slip with the RefL tie switch's NMOS on the RefH line releases the node about 350 mV
   high in the model bench's release deck, and training then fails (train_us 100) at tt, ss_hot and
   ss_cold. At ff_cold, though, an offset deck of the patched front end stopped with a time step too
   small on RefH, so the run gave no figure and the fault did not count as caught (sign-off run of
   commit 09d9ec7). The slicer decks have stopped the same way under other small circuit changes.
   The fault is now aimed at a bench of its own, the frontend bench, which ties the node to RefH,
   then RefL, then RefH again and reads the node 40 ns after each tie closes (16 to 17 s of CPU a
   corner). The clean front end lands within 0.013 to 0.053 mV of the line at the four corners, and
   the patched one 292.5 mV (tt) and 273.7 mV (ff_cold) away from RefL, against the tie_error row's
   1 mV (signoff sim of the frontend bench at each corner).

Ladder fault stopped the bench
   A RefH code buffer wired one pin off made the ladder's levels non-monotonic, and the bench
   refused them and stopped, so the fault showed as a crashed run instead of a failed figure. The
   bench now prints ladder_monotonic and the code step's size in LSBs (ladder_step_lsb), and the
   model trains on the levels as measured.

Clamp table in the link model
   The link model now carries the slow leg's current under data as the PRBS7 deck measures it. The
   bench writes the deck's points into the parameter file as clamp_data_error and clamp_data_i,
   sorted by the node mean's error. While data runs, which is the data shift's rule (the own or the
   far driver crossed within the last 8 UI), the model moves V0 by the table's current at the node
   mean's error. With both drivers held it takes the DC sweep at the node's voltage, as before.
   Beyond the outermost points the current is held at its end value, because the leg saturates
   there. We have not measured how the gate nodes settle when data starts or stops, so the model
   switches between the two rules at once. A measured file without the table, or with its errors
   out of order, stops the model, while a synthetic set may leave it out and keeps its linear
   clamp_g. The model prints the table's zero and large-signal tau (clamp_data_mean_error_mv,
   clamp_data_tau_us) beside the DC sweep's, and node_wander_mv follows the new rule.

   To cut the deck's CPU time the bench now runs one deck, with die L released 40 mV above its
   target and die R 40 mV below, instead of the decks at 20 and 50 mV. The table below compares it
   with the two decks of the previous entry on the same circuit. Both nodes' currents agree with a
   cubic through the four points of the two decks within 0.08 nA, but the zero, now interpolated
   between two points on a curved current, comes out 0.3 to 0.8 mV lower, and tau 1 to 5% lower.
   The machine was busier for the new runs, and their link and clamp_fast decks took 1.1 to 1.5
   times the CPU time of the earlier runs, so part of the one deck's cost is load. The cut therefore
   meets neither the 100 s of CPU a corner nor the 0.5 mV on the zero that it aimed at. A rerun of
   the tt deck at reltol 2e-3 and trtol 10 saved only 9% of its CPU time and moved the zero by
   another 0.5 mV, so we kept the deck's numerics.

   .. list-table:: Clamp under PRBS7, two decks against one
      :header-rows: 1

      * - Corner
        - Two decks: zero, tau, CPU
        - One deck: zero, tau, CPU
      * - tt
        - +0.53 mV, 4.78 us, 242 s
        - -0.13 mV, 4.59 us, 166 s
      * - ss_hot
        - -1.84 mV, 5.88 us, 214 s
        - -2.46 mV, 5.67 us, 166 s
      * - ss_cold
        - +0.21 mV, 5.64 us, 239 s
        - -0.10 mV, 5.60 us, 159 s
      * - ff_cold
        - +1.14 mV, 3.75 us, 263 s
        - +0.39 mV, 3.55 us, 170 s

   The model bench gave these figures (``signoff sim signoff/lane.toml model``). At tt and ff_cold
   the signoff runs stopped in an offset deck (offset_06 at tt, offset_08 at ff_cold) with a time
   step too small on RefH, as two slicer decks have done since the clamp changed, before the retry
   at a tighter reltol had been merged. Those two rows come from the same bench run by hand with the slicer decks'
   largest step at 50 ps instead of 100 ps, which the bench does not do, so they are not sign-off
   figures. The node's mean settles at the table's zero within the millisecond, so node_wander_mv
   is the zero's size. With the DC sweep applied at every bit, as before, the same parameters gave
   4.4, 2.3, 1.4 and 4.4 mV at tt, ss_hot, ss_cold and ff_cold.

   .. list-table:: Model bench with the clamp table
      :header-rows: 1

      * - Corner
        - node_wander_mv
        - Table: zero, tau
        - DC sweep: zero, tau
        - train_us
        - Bench CPU
        - Run
      * - tt
        - 0.13
        - -0.13 mV, 4.59 us
        - -0.60 mV, 18.3 us
        - 31.8
        - 653 s
        - the bench by hand
      * - ss_hot
        - 2.46
        - -2.46 mV, 5.67 us
        - +3.66 mV, 15.5 us
        - 30.7
        - 605 s
        - signoff sim
      * - ss_cold
        - 0.10
        - -0.10 mV, 5.60 us
        - +0.32 mV, 17.6 us
        - 31.0
        - 695 s
        - signoff sim
      * - ff_cold
        - 0.39
        - +0.39 mV, 3.55 us
        - -0.87 mV, 21.9 us
        - 32.7
        - 645 s
        - the bench by hand

   At ss_cold signoff did not judge node_wander, because 0.10 mV lies so far below the 5 mV limit
   that it took the figure for one in the wrong unit. The model bench now lists node_wander_mv in
   its as_printed. At tt 4 of the 32 dies stopped in the
   reference scan (state 7 with its error set) and lane 0 trained. With the DC rule on the same
   parameters 2 dies stopped there, and with the table at a quarter of its current also 2, so the
   scan's weakness depends on how fast the classes move and on each lane's seed. Open.

   The model still misses the gate nodes' settling when data starts, which moves the lane's mean by
   about 0.3 mV over 150 ns at tt, and the two nodes' coupling through C_C, because each V0 drifts
   through node_cap alone. Two points show no curvature, so the table is linear between them and
   flat beyond. The deck counts from 250 ns, yet reading the two decks' waveforms in sliding
   PRBS7 windows shows the current still moving by up to 0.1 nA between 260 and 320 ns. An
   exponential fitted to that settling put the zero 0.1 mV (ff_cold) to 2.2 mV (ss_hot) higher, so
   node_wander_mv is uncertain by that much, and no mismatch run has measured the zero yet.

Slicer decks that lost their time step
   The crossed-corner run of ss at 125 C with bcs passives stopped in the aperture deck aperture_2
   with a time step of 1.25e-22 s at 28.6 ns, on RefH, while a slicer fired. The same deck ran
   through with method trap (8.0 s CPU) and with gear at reltol 5e-4 (9.3 s against 8.9 s for the
   failing run). Every deck of the bench is now run once more at reltol 5e-4 when its time step
   collapses, and only then. The bench names each such deck and prints decks_retried. A second
   collapse still fails the bench.

Crossed corners
   `make crossed-corners` runs the model bench (every block's characterisation, then training on
   the link model at seeds 1 to 16), the frontend bench and the ladder bench at sixteen crossings
   of the specification's ranges that the locked corners leave out, outside CI: the nine crossings
   of supply and temperature with tt, ss and ff transistors whose passives and C_C pair with the
   transistors as in the locked corners (typical with 100 fF, wcs with 90 fF, bcs with 110 fF),
   three with the other passives, and the skewed transistors at 1.2 V. Its run on commit ca24e51
   (build/crossed, 7 benches at once, 30 minutes):

   .. list-table:: Crossed corners (make crossed-corners, commit ca24e51)
      :header-rows: 1

      * - Crossing
        - Training, worst of 32 dies over 16 seeds
        - Wrong decisions after training
        - node_wander_mv
        - tie_error
      * - tt, 1.14 V, -40 C
        - stopped in characterisation
        - none
        - none
        - 0.018 mV
      * - tt, 1.26 V, -40 C
        - 36.64 us
        - 0 of 12.2 M
        - 0.99 mV
        - 0.007 mV
      * - tt, 1.14 V, 125 C
        - 36.69 us
        - 0 of 12.2 M
        - 1.49 mV
        - 0.022 mV
      * - tt, 1.26 V, 125 C
        - 36.72 us
        - 0 of 12.2 M
        - 1.80 mV
        - 0.012 mV
      * - ss, 1.26 V, -40 C, wcs
        - 36.03 us
        - 0 of 12.5 M
        - 0.02 mV
        - 0.019 mV
      * - ss, 1.26 V, 125 C, wcs
        - 35.59 us
        - 0 of 12.7 M
        - 1.27 mV
        - 0.023 mV
      * - ff, 1.14 V, -40 C, bcs
        - 37.33 us
        - 0 of 11.7 M
        - 1.71 mV
        - 0.009 mV
      * - ff, 1.14 V, 125 C, bcs
        - 37.95 us
        - 0 of 11.6 M
        - 0.51 mV
        - 0.014 mV
      * - ff, 1.26 V, 125 C, bcs
        - 38.09 us
        - 0 of 11.4 M
        - 0.94 mV
        - 0.007 mV
      * - ss, 1.14 V, -40 C, bcs
        - 35.48 us
        - 0 of 12.8 M
        - 1.57 mV
        - 0.021 mV
      * - ss, 1.14 V, 125 C, bcs
        - 35.56 us
        - 0 of 12.9 M
        - 3.75 mV
        - 0.024 mV
      * - ff, 1.26 V, -40 C, wcs
        - 37.96 us
        - 0 of 11.3 M
        - 0.15 mV
        - 0.009 mV
      * - sf, 1.2 V, -40 C
        - 36.19 us
        - 0 of 12.2 M
        - 1.21 mV
        - 0.012 mV
      * - sf, 1.2 V, 125 C
        - 36.29 us
        - 0 of 12.2 M
        - 2.52 mV
        - 0.017 mV
      * - fs, 1.2 V, -40 C
        - 37.28 us
        - 0 of 11.9 M
        - 0.79 mV
        - 0.010 mV
      * - fs, 1.2 V, 125 C
        - 36.94 us
        - 0 of 12.0 M
        - 0.55 mV
        - 0.014 mV

   At tt, 1.14 V, -40 C the model bench stops in its offset kick deck: slicer n0 at trim -31 did
   not follow the node 25 mV either side of the threshold that the bisection found, so no
   parameter file was written and nothing trained there. The same stop came on commit 2b00e62;
   its cause was not examined. At every other crossing every die trained at every seed, and the
   bench's other rows held (delay span 1042 to 1216 ps, tx_reset at most 0.026 mV), as did the
   ladder. Eleven of the crossings ran a deck once more at reltol 5e-4 after its time step
   collapsed (see Slicer decks that lost their time step). On commit 2b00e62 the model bench
   gave 1 wrong decision at ff, 1.14 V, 125 C and 479 at tt, 1.26 V, -40 C (see A far transition
   that both classes cross at one code). The transistor lane was not run at the crossings.

   On the first cut's slow clamp, ff, 1.14 V, 125 C and fs, 1.2 V, 125 C did not train, because
   that clamp's data-averaged current was zero up to 199 mV off target at fs_hot (see Clamp
   mended after review).

Clamp mended after review
   The review of the slow clamp (design review, C1 to C8) found that mismatch would move its zero
   by 4 to 8 mV sigma, that nothing had run it at the hot fast crossings, and that its bias and the
   quiet walk before PRBS were not accounted for. The taps moved out to vmid +- VDD/4, where each
   pair works on the tail of its exponential and the zero moves least with the ratio of the two
   pair currents. The taps' units, the pairs (in length only, because width adds junction on the
   node) and the bias mirrors grew for matching. At ff, 1.14 V, 125 C with bcs passives an lv NMOS
   passes a few nA at zero Vgs, and with its gate at su the NMOS pair drew that out of the node in
   class 1 and moved the zero to -13.9 mV, so the NMOS pair's gates now sit one Vgs below su on a
   follower, with 10 fF to keep the node's edges from pumping them. The PRBS7 decks, four error
   points a corner:

   .. list-table:: Mended slow clamp under PRBS7 (the bench's PRBS7 deck run on its own at +-20 and +-50 mV)
      :header-rows: 1

      * - Corner
        - Zero
        - Large-signal tau
        - su - tpl
        - tph - sd
      * - tt
        - +0.84 mV
        - 5.68 us
        - 472 mV
        - 286 to 304 mV
      * - ss_hot
        - -1.09 mV
        - 6.55 us
        - 409 mV
        - 233 to 248 mV
      * - ss_cold
        - +0.06 mV
        - 4.72 us
        - 692 mV
        - 378 to 395 mV
      * - ff_cold
        - +1.77 mV
        - 5.88 us
        - 466 mV
        - 293 to 313 mV
      * - ff, 1.14 V, 125 C, bcs
        - +0.51 mV
        - 7.13 us
        - 184 mV
        - 148 to 164 mV

   With the kit's mismatch at tt (eight seeds, both dies of each) the zeros spread with a sigma of
   2.6 mV (mean -0.26 mV), one point a die against the nominal slope, against 3.0 to 3.2 mV from the
   kit's coefficients. The NMOS pair is the largest term. The leg now adds 1.04 to 1.23 fF to the
   node at vmid and the inner levels and 1.39 to 1.80 fF at the outer levels, up to 0.45 fF more
   than before. The quiet current at the restore level fell from 5.8 to 6.1 nA to 3.3 to 5.0 nA. The
   bias mirrors, now 16 and 32 um2, take 6.1 to 7.8 us to settle within 1% after power-up at tt and
   ss_cold, against 1.1 to 2.1 us before, which is longer than the 4.3 us from reset release to the
   tie release. The bias adds 0.34 uA a front end (computed). Open: the start-up aid for the bias,
   the restore code lowered by the quiet walk, the slicers clocked in the PRBS7 deck.

   On the mended clamp the one PRBS7 deck at +-40 mV gave node_wander_mv of 0.29, 2.49, 4.67 and
   0.40 mV at tt, ss_hot, ss_cold and ff_cold (model bench, signoff sim), but at ss_cold its two
   points (+35.4 mV, -3.61 nA and -39.1 mV, +3.10 nA) put the zero at -4.7 mV where the deck at
   +-20 mV reads +17.3 mV, -2.03 nA and -19.6 mV, +2.32 nA, a zero of +0.03 mV. The current is not
   odd about its zero, so the bench's deck now sits at +-20 mV, and the model holds the current
   beyond it at the end values, which understates the clamp for larger errors.

P slicer proposals
   The double-tail P slicer fires its latch on ev before the input stage has built up any
   difference, so the stage's gain ahead of the latch is about 0.2 and the latch's own mismatch
   (58 to 79 mV at the input in the offset bench) sets the offset. Two replacements were worked
   out in exploratory decks outside the project's benches, none built yet:

   - The PMOS integrator kept, its outputs firing a small NMOS StrongARM, trimmed by switched MOS
     capacitors on the integrating nodes. The offset from mismatch fell to 7.5 mV sigma at tt
     (eight samples), the trim reached +69/-77 mV at tt with a 2.2 to 2.5 mV LSB and sat within
     0.6 mV of zero at code 0, but the slicer decided in 622 to 742 ps at ss_cold for 5 mV of input,
     against an evaluation pulse of 567 to 574 ps, because its second stage waits for the
     integrating nodes to climb from ground to an NMOS threshold.
   - A copy of the N StrongARM behind two matched PMOS source followers that lift the node and RefL
     by one Vsg. It decides in 559 to 644 ps at ss_cold (today's N slicer 515 to 668 ps), moves the
     RefL line by 0.05 mV at each evaluation edge against 2.4 to 3.4 mV today, and its offset from
     mismatch is 8.5 mV sigma at tt (16 samples, worst 21.8 mV). The followers take 39 uA a die,
     and they reach only 95% of a step in 300 ps, which could cost about 12 mV of the own echo at
     the sampling instant.

   Neither trim met range, LSB and sign balance at every corner: a capacitive trim's strength
   follows the input pair's Id/gm, which spreads by 2 over the corners, so 45 mV of range at ss_cold
   and 3 mV of LSB at ff_cold cannot both hold, and it was 25% unbalanced at ff_cold. The N trim
   built the same way was balanced and monotonic at tt but not at ss_cold. offset_trimmed stays
   pending. The next attempt needs a trim whose strength does not follow the corner (for example
   a current referred to the bias, through a resistor in each follower's path) and followers that
   settle within the UI.

Slicer set with followers and a resistor trim
   Both slicer kinds use one NMOS StrongARM core. It has a 6u/0.13u input pair on an 8u tail,
   1.5u cross-coupled pairs, 0.8u precharge devices on the outputs and 1u on the pair's drains,
   PMOS-heavy buffer inverters and a NOR latch with 1u set devices. The N slicer compares the node
   with a reference gate that sits on RefH through a 4 kohm rppd (0.5u x 7.7u). A 400 fF cmim from
   that gate to vss makes it dip with the node at each evaluation. The offset trim is a
   bench-referred current through the rppd. A 5-bit PMOS source and a 5-bit NMOS sink of 0.5 uA
   units (l = 2u) feed it through an H-bridge, so code 0 carries no current and the LSB follows
   only the rppd and ibsf. The N trim's sink and the P trim's source are cascoded, so the line
   carries only the small difference of the two DACs. The P slicer puts the same core between two
   matched 8u PMOS source followers, one on the node and one on a trimmed copy of RefL, and each
   phase has its own pair. Each follower runs at 40 uA from its own PMOS diode with 200 fF of decap.
   A matched clamp device on its source, gated from the clamp string's tl6 through its own rppd and
   8 fF filter, keeps the current source in saturation while the node sits high. ibsf (20 uA into
   an NMOS diode, 1u/2u, m = 40) biases the DAC units and, through cascoded copies, the PMOS diodes.
   Sign 0 raises the threshold in both kinds, so both polarity bits stay clear. In clk_delay the
   pulse-ending load grew from 1.95u to 2.7u, the NOR's PMOS went from 4u to 2u, and two inverters
   (1u/2u, then 4u/8u) now drive ev.

   This set is not in the product, and neither are the exploratory decks below. It is recorded
   here with every figure we have, so the next round starts from them. All figures are ngspice on
   the set's schematic, one thread a run, with corner headers from benches/dev_header.sh. The
   decks are a threshold and a capture testbench and variants of them, with the same sources and
   loads (the real clk_delay at 20 uA, every slicer on its ev, RefH and RefL behind 3.7 kohm
   with 1 pF, each node behind 100 ohm with 400 fF, rx_pick as the next stage).

   ===============  =============================================================================
   Deck             What it does
   ===============  =============================================================================
   bis.sp           bisects each slicer's threshold on one evaluation (``kth``), both phases
                    clocked, decision read on the core's outputs 5 ps before ev falls
   cap.sp           steps the node by +-dx about each slicer's threshold, alternating or held,
                    over three evaluations from ``kth``, and measures decision, latch and reset
   kick.sp          holds the node still and records one phase's kick on the other's inputs
   cin.sp           pad ramp of 0.1 V over 1 ns with ev low, C = -Q / 0.1 V
   en.sp            operating point of the bias, followers and trims on their own supply
   clk_delay_tb     the project's delay testbench (ev loaded by 25 fF of cmim)
   ===============  =============================================================================

   Decision time runs from ev rising through 50% until the buffer outputs differ by half the supply
   in the right direction. Capture time is the later of that and the latch's pulled-down node (qb
   for a 1, q for a 0) crossing 50%. A capture counts only if it comes before ev falls through 50%.
   Reset time runs from ev falling until outa, outb and the pair's drains are within 5% of the
   rail.

   **Findings of the review of the slicer proposal.**

   ==  ======================================  ==========================  ====================================
   ID  Failing case                            Fix                         Result (deck, corner)
   ==  ======================================  ==========================  ====================================
   Q1  N reference gate dipped 93 to 143 mV    400 fF cmim on each         code 0 threshold -0.86 to -1.80 mV
       behind the rppd, code 0 near -100 mV    reference gate              for N and -0.42 to +0.02 mV for P
                                                                           at all four corners (bis.sp)
   Q2  one RefL follower and both P trim legs  one matched follower pair   P reach +54 to +74 / -59 to -70 mV,
       on sfr, reach +74/-94 mV, signs 1.3,    per phase, I*R ahead of     signs within 1.01 to 1.24 (bis.sp,
       P1's code moved P0 by up to 4.9 mV      the RefL follower's gate    table below); the cross-effect of
                                                                           one phase's code was not isolated
   Q3  P threshold -2.9 mV after an own 1 to   clamp on each follower's    -1.8 mV at ss_cold, -1.9 mV at
       0 step with ev 400 ps later             source, own diode and       ss_hot (bis.sp), still over the
                                               decap per follower          1 mV that the budget allows
   Q4  the model bench's ev load is a 25 fF    two-inverter ev driver;     real-load pulses at ss_cold code 2
       cmim, narrower pulse and faster edge    the capture deck loads ev   are 559 to 565 ps on phase 0 and
       than the real cores                     with every slicer           597 to 604 ps on phase 1, against
                                                                           599 to 608 ps on the cmim load; the
                                                                           model bench is not updated
   Q5  N trims moved RefH by -7.6 mV per       cascoded sink, source       RefH moves +1.6 mV at ss_cold and
       slicer at full code                     diode at the DAC's drain    +3.1 mV at ss_hot with one N slicer
                                               voltage, cascoded copies    at +31 and the other at -31, about
                                                                           0.8 to 1.6 mV a slicer; RefL moves
                                                                           +5.5 mV at ss_cold with the P
                                                                           slicers so (bis.sp)
   ==  ======================================  ==========================  ====================================

   **Thresholds at code 0 and their start-up drift.** bis.sp on the second evaluation gives the
   thresholds below to 0.03 mV, against each line's source. The N figures are not yet settled
   there. The reference gate holds a kick residual of 2.6 to 3.8 mV above its line, which builds up
   over the first evaluations with the 1.6 ns of the rppd and the 400 fF, and the bench's RefH line
   (3.7 kohm, 1 pF) still recovers from the start by about 0.25 mV every 2 ns. On the fourth
   evaluation the N thresholds sit 0.9 to 1.4 mV higher (ss_cold -0.04 and +0.23 mV, ss_hot -0.24
   and +0.01 mV), while P moves by at most 0.03 mV. Held and alternating inputs show the same gate
   and line levels to 0.01 mV, so the drift is the bench's start-up and not a memory of the previous
   decision. Any capture figure at +-1 mV taken during the first 15 ns is limited by it.

   ========  ====  ==============================  ============  =============
   Corner    Code  Threshold n0 / n1 / p0 / p1 mV  Pulse ps      Deck
   ========  ====  ==============================  ============  =============
   ss_cold   2     -0.95 / -1.20 / +0.02 / -0.02   559 / 597     bis.sp
   ss_cold   6     -0.98 / -1.20 / +0.02 / +0.02   556 / 594     bis.sp
   ss_hot    2     -1.11 / -1.33 / -0.39 / -0.42   549 / 587     bis.sp
   ss_hot    5     -1.11 / -1.30 / -0.39 / -0.42   548 / 586     bis.sp
   tt        9     -0.86 / -1.11 / -0.08 / -0.08   536 / 563     bis.sp
   ff_cold   11    -1.45 / -1.80 / -0.08 / -0.11   527 / 548     bis.sp
   ff_cold   8     -1.52 / -1.80 / -0.08 / -0.11   531 / 552     bis.sp
   ========  ====  ==============================  ============  =============

   **Capture and reset.** cap.sp at +-1 mV about the thresholds above, on evaluations 4 to 6 about
   the fourth-evaluation thresholds at the slow corners. Each row covers both phases and both
   patterns given.

   =======  ====  =======  ===========  ============  ==========  ========  =======  ===========
   Corner   Code  Input    Decision     Capture       Missed      Pulse ps  Reset    Pulse plus
                           N / P ps     N / P ps                            ps       reset ps
   =======  ====  =======  ===========  ============  ==========  ========  =======  ===========
   ss_cold  2     +-1 alt  529 / 526    579 / 585     4 of 12     563-603   183      786
   ss_cold  2     +1 held  592 / 526    592 / 526     1 of 12     563-601   183      784
   ss_cold  2     -1 held  487 / 526    487 / 526     0 of 12     563-602   183      785
   ss_cold  2     +-2 alt  443 / 465    493 / 525     0 of 12     563-604   184      787
   ss_hot   2     +-1 alt  375 / 374    414 / 427     0 of 12     552-594   203      797
   ss_hot   2     +1 held  404 / 373    404 / 373     0 of 12     552-592   203      796
   ss_hot   2     -1 held  350 / 374    350 / 374     0 of 12     552-594   202      796
   tt       9     +-1 alt  347 / 261    (see note)    0 of 12     536-569   149      717
   tt       9     +1 held  338 / 261    338 / 261     1 of 12     536-568   150      716
   tt       9     -1 held  244 / 261    278 / 261     0 of 12     536-569   149      717
   ff_cold  11    +-1 alt  226 / 188    239 / 213     0 of 12     516-553   107      659
   =======  ====  =======  ===========  ============  ==========  ========  =======  ===========

   The slow rows use the fourth-evaluation thresholds. The tt rows use evaluations 2 to 4 about the
   second-evaluation thresholds, and ff_cold evaluations 1 to 3. The tt alternating run timed the
   latch on q rising (432 ps worst for N, 374 ps for P), which is slower than the set node. At ss_cold
   the P core decides at 524 to 527 ps every time, but on phase 0 (pulse 563 to 565 ps) its latch
   node crosses 50% 10 to 22 ps after ev falls, so alternating +-1 mV misses there by the strict
   rule. The latch still completes on the falling ev, and q holds the right bit at the next
   evaluation. Every N miss at ss_cold and tt comes from the drift above, which leaves the held +1
   mV input within about 0.4 mV of the threshold by the sixth evaluation (decision 577 ps with a
   0.42 V split). capture_mv is therefore 2 mV at ss_cold (38 ps to spare for P, 73 ps for N) and
   at most 1 mV at ss_hot (124 ps to spare), tt and ff_cold. The die R codes (ss_cold 6, ss_hot 5,
   ff_cold 8) have thresholds and pulses above, but no capture run.

   **clk_delay with the new ev driver.** clk_delay_tb, every code, ev on 25 fF of cmim.

   ========  =======  ========  ========  ===============  ===================  ======================
   Corner    Span ps  Largest   Smallest  ev width ps      ev after ck ps       ev after ck ps, real
                      step ps   step ps   (cmim load)      (cmim load)          load (cap.sp)
   ========  =======  ========  ========  ===============  ===================  ======================
   ss_cold   1159     97.4      67.3      599-608          141                  178
   ss_hot    1110     96.3      63.6      591-598          142                  185
   tt        1134     100.7     54.4      564-574          102                  131
   ff_cold   1145     101.5     61.5      547-557          75                   97
   ========  =======  ========  ========  ===============  ===================  ======================

   The span holds at ff_cold and the largest step holds at ss (96 to 97 ps). At tt and ff_cold one
   step is 101 ps. The two inverters put ev 75 to 185 ps behind its
   ck edge. rx_pick selects phase 0's slicer with the own bit that ck0 samples and retimes it on the
   next ck1 edge 1 ns later, so the set node must settle before that edge. cap.sp leaves 263 ps to
   ck1 at ss_cold, 419 ps at ss_hot, 520 ps at tt and 718 ps at ff_cold, before the select gate's
   own delay. Phase 1 is retimed a whole period later. Note that the own-bit sampler still samples
   at ck0, so the slicer samples the node 75 to 185 ps after the own bit was taken.

   **Trim as a transient threshold.** bis.sp on the second evaluation, code +c on phase 0 and -c
   on phase 1 in one run, all four slicers clocked. Reach is measured from each phase's own code 0.
   The resolution is 0.44 mV at +-31, 0.25 mV at +-15 and +-16, and 0.19 mV at +-1.

   =======  ====  ===========  ============  ============  ========  =========  ==========  ==========
   Corner   Kind  Code 0 mV    +31 from 0    -31 from 0    Signs     Mean LSB   +1 / -1     RefL or
                  ph0 / ph1    mV (ph0)      mV (ph1)                mV         step mV     RefH moves
   =======  ====  ===========  ============  ============  ========  =========  ==========  ==========
   ss_cold  N     -0.95/-1.20  +69.7         -66.2         1.05      2.19       2.09/2.47   +1.6 mV
   ss_cold  P     +0.02/-0.02  +73.6         -59.2         1.24      2.14       2.47/2.09   +5.5 mV
   ss_hot   N     -1.11/-1.33  +73.2         -66.2         1.11      2.25       2.09/2.84   +3.1 mV
   ss_hot   P     -0.39/-0.42  +70.5         -69.7         1.01      2.26       2.28/2.66   +0.4 mV
   tt       N     -0.86/-1.11  +65.7         -59.6         1.10      2.02       1.91/2.28   n/a
   tt       P     -0.08/-0.08  +62.2         -63.5         1.02      2.03       2.09/2.28   n/a
   ff_cold  N     -1.45/-1.80  +60.0         -53.0         1.13      1.82       1.72/1.91   n/a
   ff_cold  P     -0.08/-0.11  +54.3         -60.0         1.10      1.84       1.72/2.09   n/a
   =======  ====  ===========  ============  ============  ========  =========  ==========  ==========

   Every code measured steps the threshold the right way, across the sign change too, and each sign
   reaches at least 53 mV. The mean LSB is 1.8 to 2.3 mV. The last column is the line's move at the
   slicers' input end with one slicer at +31 and the other at -31, against code 0, on the second
   evaluation. It is common to both slicers of a kind, and the thresholds above include it. Taken
   against the line instead, the ss_cold P reach is +68.1 / -64.7 mV (signs within 1.05), so the P
   sign imbalance there is the trim current moving RefL and not the trim itself. The code-0 line
   level for that comparison was taken only at ss_cold and ss_hot. Codes +-15 and +-16 were not run,
   so the carry from 15 to 16 has not been shown on this set.

   **Untrimmed offset.** bis.sp at tt, code 9, with the kit's mismatch sections
   (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch) and ``.option seed`` 1 to 8, every trim at
   code 0, bisected on the second evaluation to 1.25 mV. Each seed gives one sample per slicer, so
   each kind has 16.

   ====  =========================  =========================
   Seed  N phase 0 / phase 1 mV     P phase 0 / phase 1 mV
   ====  =========================  =========================
   1     -19.1 / -5.4               +15.6 / -6.9
   2     -10.4 / -4.1               +6.9 / +8.1
   3     -10.4 / +5.9               -14.4 / +5.6
   4     -17.9 / -1.6               +13.1 / +14.4
   5     +5.9 / +3.4                -6.9 / -8.1
   6     +7.1 / -6.6                -5.6 / -3.1
   7     -9.1 / -4.1                +4.4 / -1.9
   8     +3.4 / -5.4                +4.4 / -10.6
   ====  =========================  =========================

   The N slicers have a mean of -4.3 mV and a sigma of 8.1 mV, and the P slicers a mean of +0.9 mV
   and a sigma of 9.4 mV. Sixteen samples give sigma to within about 20%. The mean and 4 sigma come
   to 36.5 mV for N and 38.4 mV for P, inside the smallest reach in the table above (53.0 mV, N at
   ff_cold in the negative sign).

   **P threshold after an own 1 to 0 step.** bis.sp with the node 0.52 V high for one UI, falling
   400 ps before phase 0's evaluation, at code 2. The P threshold moves to -1.77 mV against +0.02
   mV static at ss_cold (-1.8 mV) and to -2.30 mV against -0.39 mV at ss_hot (-1.9 mV). That is
   better than -2.9 mV before the clamps, but over the 1 mV of the budget.

   **Kick of one phase on the other.** kick.sp with the node held still, code 2. Phase 0's
   evaluation pulls the bench's node down by 8.7 to 8.9 mV and then up by 4.1 to 4.9 mV, and the
   other N slicer's reference gate by at most 1.1 mV. At the other phase's sampling edge the N input
   difference is back within -0.58 to -0.08 mV at ss_cold and -0.39 to +0.06 mV at ss_hot. For P the
   other phase's follower outputs move together, and their difference peaks at -0.49 / +0.30 mV and
   is within 0.05 mV at the sampling edge. Note that the bench's node sits behind 100 ohm, whereas
   the lane's node floats, so the node figures are the bench's.

   **Node capacitance and supply current.** cin.sp and en.sp at tt.

   ===========  ==================  ========================
   Node level   Four slicers alone  Whole front end (slicers,
                                    tie switches, clamp)
   ===========  ==================  ========================
   RefL         23.8 fF             28.4 fF
   vmid         29.9 fF             34.4 fF
   RefH         29.7 fF             34.6 fF
   ===========  ==================  ========================

   The old four slicers put 8.5 fF on the node, so the set adds 15 to 21 fF. The specification's
   150 fF holds the slicer inputs, so the pad and its wiring would have that much less of it; counted
   on top of the 150 fF instead it would cost 4 to 5 mV of eye at 0.25 mV a fF. No run has split it up, but the new gates on the node are the two node followers (one per
   phase) and the two 6u N input devices. The bias, followers and trims draw 474 uA with the node at RefH and 478 uA at RefL at
   code 0, and 490 and 494 uA with every trim at code 8, ibsf included. For both dies over 2 Gb/s
   that is 0.57 to 0.59 pJ per bit per direction. The four followers and their diodes are 320 uA of
   it by design.

   **What still fails.**

   - Capture of +-1 mV at ss_cold. The P latch sets 10 to 22 ps after ev falls on phase 0, and N
     has no margin left once its threshold has moved by a few tenths of a mV. capture_mv is 2 mV
     there against the 1 mV that V5 of the design review asks for.
   - The P threshold after an own 1 to 0 step is 1.8 to 1.9 mV off at the slow corners, against 1
     mV in the eye budget.
   - The N reference gate carries a kick residual of 2.6 to 3.8 mV, which takes several
     evaluations to settle, and each P slicer's trim moves RefL by about 2.7 mV at full code at
     ss_cold, which makes the P signs differ by 1.24 there when measured against the line's source.
   - The set adds 15 to 21 fF of slicer input to the node, and costs 0.57 to 0.59 pJ
     per bit per direction, which leaves the rest of the slice 3.4 pJ of the 4 pJ limit.
   - Not run: capture at the die R codes, the transient trim at +-15 and +-16 (the carry),
     the settled (fourth-evaluation) thresholds at tt and ff_cold, ev widths over every code with
     the real load, the lane and the model bench with this set.

   For these reasons the set stays out of the product in this round. The product keeps its present
   slicers until capture at ss_cold and the P step error are met and the set has run in the
   model bench and the lane at every corner.

Slicer set, second round: faster core, steered trim and the benches
   This round is not in the product either. Its circuits and bench changes were run on their own
   copies of the tree, one ngspice thread a run, and every figure below names its deck and corner.

   At ss_cold the StrongARM's outputs fall to about 0.57 V and stall there, where both
   cross-coupled pairs are barely on, so regeneration ran with a time constant near 85 ps. The
   tail, the latch and the buffers each moved a 1 mV decision by at most 9 ps. Widening both
   cross-coupled pairs to 3u together with an 8u input pair, and 1.4u and 1.6u precharge devices,
   took the core's 1 mV decision at ss_cold from 484 to 442 ps for 11% more core current (four
   cores on the real clk_delay, alternating +-1 mV). The two phases' pulses differed by 38 ps at
   ss_cold, because the pulse's ramp started from ck and the next stages load ck1 more than ck0.
   The ramp now starts from its own inverter on ckb, and the pulses agree within 2 ps.

   With thresholds bisected on the fourth evaluation, all four slicers capture +-1 mV on that
   evaluation at ss_cold, codes 2 and 6, P 38 to 41 ps and N about 80 ps before ev falls. Pulses
   are 567 to 572 ps, reset 182 ps, and pulse plus reset 751 to 754 ps. At ss_hot, tt and ff_cold
   pulse plus reset is 764, 699 and 651 ps. The held +1 mV input still misses on the sixth
   evaluation at ss_cold and ff_cold (up to 2 of 12), because the bench's RefH line is still
   rising there by 0.3 to 0.5 mV an evaluation. The code-0 N thresholds sit at -1.6 to -3.1 mV on
   the second evaluation and within 0.85 mV on the fourth, as the kick residual on the reference
   gate builds up. The trim reaches +53.3 to +73.6 mV and -53.3 to -69.7 mV at ss_hot, tt and
   ff_cold, and every 15-to-16 step goes the right way (1.74 to 2.25 mV). The trim was not run at
   ss_cold with this core, and neither were the P step error, the phase-to-phase kick and the
   node capacitance.

   The first bench runs with the set found that a trim code change upset the trim's bias for over
   150 ns. Each DAC unit was switched by its gate, and a unit turning on shared its gate charge with
   a bias diode of 4 uA. Stepping four slicers from code 0 to 31 at tt moved pbn from 0.77 to
   1.12 V, and 150 ns later the N reference gate stood 15 mV short of its settled level, while the
   logic reads a slicer some 50 ns after each code change. The units now keep their gates on the
   bias and steer their current between the output and the line, with a cascode each, in 0.25 uA
   units on an 8 kohm rppd. All four slicers stepped together through 0, +31, -31, +15, +16 and +24
   with the clocks running settle within 0.5 mV in 32 to 39 ns at tt. At ss_cold the sign flip
   leaves 0.73 mV and the step from 0 to +31 0.64 mV at 40 ns, set by the line's recovery from the
   gate's 400 fF rather than by the bias. Reach is +61.1 / -59.5 mV (N) and +61.5 / -58.4 mV (P)
   at tt, signs within 1.10, LSB 1.93 to 2.06 mV, as settled gate levels. The always-on DACs add
   33 uA a die at tt. ss_hot and ff_cold were not run. The doubled rppd raises the N gate's kick
   residual to 6.4 to 6.6 mV at tt.

   Before the steered DACs, the benches were made to hold every code from an operating point. On
   that set, the offset bench over the 20 samples at tt gave before_mv 8.5 to 50.2 mV and after_mv
   8.1 to 11.6 mV, worst of four (n0 and n1 +6.2 to +11.6 mV, p0 -0.4 to +2.9 mV, p1 +0.8 to
   +4.7 mV), at 119 to 298 CPU s a sample. The N slicers end high because the tied node sits 6.6 to
   6.9 mV above RefH at their evaluation edges in the search. That bench did not change codes
   within a transient, so it does not yet show the logic's search on the circuit. The model bench
   with the set stopped twice at tt in the aperture rounds, because the set's evaluation kick makes
   the node's lag behind a scheduled step depend on the step's direction and delay, and the
   characterisation took about 1750 CPU s there. The lane has not run on the set.

   With the faster core and the steered DACs together, the offset bench ran the logic's search in
   one transient, each step reading one decision a phase 48 ns after its code change, as the logic
   waits. Sample 1 at tt gave before_mv 25.5 mV and after_mv 12.4 mV (n0), over the 12 mV of
   offset_trimmed, because the tied node now sits 9.4 to 9.5 mV above RefH and 4.0 to 4.1 mV above
   RefL during the search. That sample simulated 762 ns in 998 CPU s, so the bench at one deck a
   sample is some 16 times over its 60 s, and samples 2 to 20 were not run. The model bench's
   aperture rounds failed twice on the set at tt: the 8u input pair kicks the node down by 22 mV,
   more than the rounds' 20 mV step, and p1 never counted an up step within -18 to 283 ps. With a
   40 mV step and rounds from -120 ps the rounds went through, but that run was stopped in the
   clamp decks, and neither the model bench nor the lane has run to the end on the set.

   The set therefore stays out of the product until the model bench and the lane pass with it at
   every corner, the tied node sits at its line during the search, and the offset bench runs the
   search with codes changing inside the transient within its CPU.

Lane bench CPU
   The lane bench took 1551 to 1956 CPU s a corner in the last sign-off run, against the 1600 s of
   design review L7. About 400 s of it is the characterisation. Its largest decks are data_shift
   (50 s), the nine offset rounds (11 s each), offset_kick, timing and ladder (31 to 38 s each),
   the sixteen delay decks (3.4 s each), link and the three aperture rounds. The eye budget adds 22
   to 44 s. The rest is the lane transient. The table splits it by the sampled progress of two
   baseline runs (``signoff sim signoff/lane.toml lane``) on a fully loaded machine, where the
   same decks took 10 to 25% more CPU than in the sign-off run.

   .. list-table::
      :header-rows: 1

      * - Stretch of the lane
        - tt
        - ff_cold
      * - Reset asserted, 0 to 103.5 ns
        - 420 s
        - 470 s
      * - Clocks running, node tied, to 145 ns
        - 179 s
        - 206 s
      * - Released, PRBS7 from 148 ns, to 173 ns
        - 155 s
        - 192 s
      * - Compared window, to 309 ns
        - 784 s
        - 984 s

   Nearly 90% of the transient's CPU goes into loading the devices, about 17 ms for each Newton
   iteration, so the cost follows the iteration count. Without a maximum step ngspice caps the step
   at tstep (20 ps). 76% of the steps before the release and 37% of those in the compared window sat
   at that cap. A larger cap gives fewer steps but more iterations each. In the first 30 ns at tt
   the default took 6915 iterations (1761 steps), a 50 ps cap 5637, and a 100 ps cap with trtol 10
   5210 (927 steps and 169 rejected).

   The power-up cannot be shortened. In the ss_cold lane of the sign-off run, RefH averaged over one
   clock period is still 3.1 mV below its final level at 120 ns and 1.0 mV below at 130 ns, and the
   tied node 0.5 mV below at 144 ns.

   The whole lane with a 100 ps cap and trtol 10 took 1235 s at tt against 1544 s, but die R's
   phase 0 eye moved by 0.46 mV, and at ff_cold the transient stopped 20 ns in with a time step too
   small in a tx_mux21 latch (before its latches had a reset). We therefore did not keep it.

   The lane now caps the step at 50 ps with the default tolerances, and it saves only the vectors
   that it writes. In a 30 ns cut the saved subset gave byte-identical files, and the resident
   memory fell from 1.8 GB to 0.2 GB. The whole bench before and after (signoff sim of the lane bench
   at each corner, on the same loaded machine):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bench CPU, before / after
        - Lane transient, before / after
        - Largest change of an eye, margin or offset
      * - tt
        - 2094 / 1793 s
        - 1544 / 1337 s
        - 0.28 mV (eye_r1_mv)
      * - ff_cold
        - 2407 / 2214 s
        - 1860 / 1735 s
        - 0.29 mV (eye_l0_mv)

   Bits and errors are unchanged, energy moved by at most 0.2%, and every characterisation figure
   is identical, because those decks did not change. The characterisation itself varied by up to
   86 s between runs of identical decks, so the bench totals carry that noise. The 50 ps cap cuts
   the lane transient by 7 to 13%, which is far from the 1600 s of L7 at ff_cold, so L7 stays
   open. The ss_hot and ss_cold lanes were not run with the cap.

Restore code and the lane's class offset
   With the new clamp the lane's eye is 58.2 mV at ss_hot and 59.2 mV at ss_cold (lane bench,
   signoff sim), while each own-bit class alone has 65.6 to 73.1 mV there. The merged eye loses
   7.2 to 7.8 mV because the two classes sit off their references in opposite directions
   (budget_class_offset_lane_mv). The restore code now also carries the release and data shifts,
   so the node's mean lands on vmid under data. It moved the restore code by one code at ss_hot and
   none at ss_cold, the lane's node error at ss_hot from 5.6 to 3.2 mV, and the eye by +0.3 mV at
   ss_hot and -0.1 mV at ss_cold (58.49 and 59.12 mV, lane bench, signoff sim), so the node's mean
   is not what separates the classes. A common shift of the node moves both classes the same way.
   The next attempt looks at the RefL line, which steps by 27 to 28 codes from the restore
   code to the trained code 1 ns after the release, 27 ns before the compared window opens, and
   whose settling the budget puts at 3.4 to 3.5 mV at the slow corners.

Characterisation decks as files
   The characterisation decks that were cut for CPU are now plain ngspice decks in
   ``benches/characterisation``: one deck for all sixteen delay codes (a control loop over the
   code pins), the timing deck, the clamp's PRBS7 deck and the release and data shift deck. Each
   includes ``header.spice``, ``cells.spice`` and ``params.spice`` from its run folder, where the
   bench links the corner's header and netlist and writes every number that it fills as a
   ``.param`` and a ``.csparam``. The PRBS7 streams are built by small control blocks
   (``prbs7_drivers.spice`` and ``prbs7_words.spice``) from their seeds, so a run folder holds
   everything needed to run a deck again by hand (``ngspice -b`` on the deck from that folder). A
   deck's ``reltol`` is a parameter as well, so the bench's second run of a deck whose time step
   collapsed works as before.

   Each length was kept where the figure needs it, and the time steps were opened where the
   figure does not move.

   - The delay decks measure every edge at the line's fourth clock edge, because at the third the
     delays still read 2 to 11 ps shorter, and a 20 ps step moved them by up to 7.6 ps. The loop
     keeps both, so its figures are those of the sixteen decks. The loop itself saves no CPU,
     since nearly all of a delay deck's time is its transient and not the netlist's parsing, but
     each transient now stops at 11 ns instead of 12 ns, after the last edge (10.3 ns at
     ss_cold).
   - The timing deck reads from 58.5 ns because the forwarded clock's delay drifts for tens of
     nanoseconds after the clock starts (504.1 ps at 20 ns, 501.4 ps at 58.5 ns and 500.4 ps at
     65 ns at tt). Its step is now capped at 10 ps instead of 5 ps, which moved the clock path and
     the transmit latency by at most 0.2 ps at tt and ss_cold, against 1.0 and 2.4 ps at tt with
     a 20 ps cap.
   - The clamp's PRBS7 deck still counts from 250 ns after PRBS starts, because the pairs' gate
     nodes settle over about 100 ns (su moves 18 mV on die L and 37 mV on die R at tt), and it
     still takes two whole periods and a 50 ps step cap. A 200 ps cap took 26% fewer steps and
     moved nothing at tt, but it put die R's mean error 1.3 mV lower at ss_hot, which moved the
     trained RefL codes by one and the ss_hot lane's eye by -2.7 mV. Over the first period, the
     class-averaged means of runs capped at 50, 100 and 200 ps lay 0.4 to 0.7, 1.1 to 1.7 and
     1.1 to 1.7 mV below a run capped at 20 ps at ss_hot, and 0.26 to 0.48, 0.07 to 0.10 and 0.05
     to 0.20 mV above it at ss_cold. The deck's node means are therefore uncertain by about half
     a millivolt from the time step alone. The 20 ps runs took twice the steps, and both stopped
     at 135 ns with a collapsed time step, so they are no remedy as they stand.
   - The data shift deck's step cap went from 20 to 50 ps (31% fewer steps). A 100 ps cap took
     more Newton iterations than 50 ps. Cutting its 64 PRBS7 bits to 48 moved data_shift by
     0.08 mV and its time constant from 7.7 to 15 ns, so the length stays.

   Not cut: the offset rounds and offset_kick, the aperture rounds (three decks of 7 to 9 groups,
   about 6% of the characterisation, and each round needs the last one's bracket), the link deck,
   clamp_sweep, tx_reset and the ladder deck. Each of the ladder's 64 operating points takes about
   190 Newton iterations through gmin stepping, and a DC sweep over the codes took 315 a point,
   because the unselected branches of the trees float. Halving the fast clamp deck's span moved
   tau_fast_ns by 1.2% at ss_cold, so it stays too.

Lane start from its operating point
   The lane now starts from its operating point with the supplies at VDD, reset asserted on both
   dies, both nodes tied to RefL at the restore code and the bench clock held low until 0.5 ns.
   The ladder's decoupling is then at its level from the start, so the 100 ns that the power-up
   from zero spent on it are gone (Lane power-up from zero). Reset is released at 3.5 ns on die L
   and 13.5 ns on die R, the tie opens at 45 ns, bits are compared from 73 ns and the run stops at
   209 ns, so every time after the power-up is what it was, less 100 ns. The slow clamp's bias
   nodes also start at their tied-state levels instead of from zero, which is what the lane
   needed for design review C7.

   The nodes without a DC path in reset (the slicers' trim branches, clk_delay's NOR, the
   precharged flip-flops of rx_pick and rx_demux12) still make the operating point hard. We tried
   four solver settings on the lane deck at the tt codes, with ``op`` alone:

   .. list-table:: Operating point of the lane in reset (tt codes at every corner)
      :header-rows: 1

      * - Solver
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - KLU
        - fails
        - not run
        - fails
        - not run
      * - KLU, 10 Tohm from every node to ground
        - fails
        - converges
        - converges
        - not run
      * - Sparse
        - converges
        - not run
        - fails
        - not run
      * - Sparse, 10 Tohm from every node to ground
        - converges
        - converges
        - converges
        - converges

   The bench therefore solves the operating point with the sparse solver and the 10 Tohm rshunt
   (38 to 71 CPU s in the runs below) and gives every node's level to the KLU transient as
   nodesets, with the same rshunt, so KLU's own operating point takes four Newton iterations. If
   the sparse solver fails, KLU is tried, and a lane without an operating point fails the bench.
   A 10 Tohm shunt is a time constant of seconds on the floating node and about a millionth of the
   clamp's conductance. In the tt lane the tied node moves by 0.17 mV over the last 10 ns before the
   release (0.02 to 0.22 mV at the other corners), against 0.04 to 0.51 mV after the power-up.
   The lines still settle to the slicers' mean kick then (RefH rises by 1.2 mV from 27 to 43 ns at
   tt), because the clocks have run for 45 ns instead of 145 ns.
