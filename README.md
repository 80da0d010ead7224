# howl-stack: capacitively coupled die-to-die data slice

howl-stack is a simultaneous bidirectional data slice for face-to-face stacked dies in IHP SG13G2.
It carries 1 Gb/s NRZ each way on one electrode pair at 1.2 V (1.14 to 1.26 V) from -40 to 125 °C.
Each die's inverter driver pushes its own bit onto a floating receiver node through a 200 fF
cap_cmim driving capacitor, and the bond's 100 fF coupling capacitor joins the two nodes. The node
therefore carries the own bit as a large echo (about 530 mV) and the far bit as a small step (about
110 mV). Each receiver is loop-unrolled: per half-rate phase an NMOS StrongARM compares the node
with RefH and a PMOS-input double-tail comparator with RefL, and the own bit in force at the
sampling instant picks the result. Die L is the clock master and forwards its 500 MHz clock to
die R over a differential pair of coupling capacitors.

```
 d[3:0] 250 Mb/s -> tx_mux42 -> tx_mux21 -> tx_driver -> txp -> C_D -> node ==C_C== node (far die)
                                                        |                 |
                                               own-bit sampler    4 slicers (N: RefH, P: RefL, 2 phases)
                                                        |                 |
 d[3:0], own[3:0] 250 Mb/s <- rx_demux12 <- rx_pick (own bit selects N or P)
 clock: die L 500 MHz -> clk_tx -> bond pair -> clk_rx (die R)
        each die: clock -> clk_delay (16 steps) -> ck0, ck1, ev0, ev1; clk_div2 for 250 MHz
```

## Results

Every figure comes from transistor-level ngspice on schematic netlists (no block is drawn yet), or
from the link model where the table says so. Only a `signoff run` whose last line is SIGNOFF PASS
is signed off. Today's verdict is OPEN, and everything unmet or unbuilt is listed in
`signoff/pending`.

The figures below come from one `signoff run signoff/lane.toml`, run by `.ci/run` on a clean clone
of commit 57159d9, which ended SIGNOFF OPEN with all three planted faults caught. In that run the
lane started from its operating point in reset, released its nodes at 45 ns and simulated 209 ns
per corner: both dies, the forwarded clock, four aggressor electrodes, and 136 bits compared in
each direction from the release, on the codes that the logic found by training on the link model
at the same corner (seed 1). A short transistor run proves no low error rate, and ngspice's
devices are silent in transient, so "0 errors" means 0 of the 136 bits compared. The model bench
trains the 32 dies of 16 lanes at seeds 1 to 16, and its rows give the worst over them.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Bit errors, both ways (lane) | 0 | 0 | 0 | 0 | 0 |
| Bits compared each way (lane) | 127 | 136 | 136 | 136 | 136 |
| Far-data eye at the node, worst phase (lane) | 60 at ss | 63.5 mV | 55.5 mV | 58.9 mV | 68.7 mV |
| Lowest eye of one own-bit class alone (lane) |  | 76.8 mV | 66.2 mV | 65.7 mV | 87.0 mV |
| Eye budget, sum of its items at the worst phase (short decks and the model) | within 3 of the eye | 60.1 mV | 50.4 mV | 53.9 mV | 67.3 mV |
| Sampling margin, worst phase (lane) |  | 24.2 mV | 25.0 mV | 26.5 mV | 26.7 mV |
| The same from the model, on the lane's codes and edges |  | 25.5 mV | 23.6 mV | 26.5 mV | 27.3 mV |
| Model against lane, margin | 20% | 5.7% | 5.4% | 0.06% | 2.2% |
| Node mean error against the picked reference (lane) |  | 9.3 mV | 4.6 mV | 4.0 mV | 8.5 mV |
| Energy per bit per direction (lane) | 4 (stretch 2) | 1.26 pJ | 1.11 pJ | 1.07 pJ | 1.54 pJ |
| Training time, worst of the 32 dies over seeds 1 to 16 (model with the logic) | 50 | 36.6 us | 36.0 us | 35.6 us | 37.8 us |
| Training time, lane 0, worst over the seeds (model) | 50 | 33.6 us | 32.8 us | 32.8 us | 35.2 us |
| Dies trained of the 32, fewest at one seed (model) |  | 32 | 32 | 32 | 32 |
| Wrong decisions of the trained dies after training, all seeds (model) | 0 (project) | 0 of 12.3 M | 0 of 12.8 M | 0 of 12.7 M | 0 of 11.4 M |
| Lane 0's wrong user words; wrong PRBS7 bits, all seeds (model) |  | 0 of 4.0 M; 0 of 64.8 M | 0 of 4.0 M; 0 of 64.8 M | 0 of 4.0 M; 0 of 64.8 M | 0 of 4.0 M; 0 of 64.7 M |
| Restore code; RefH, RefL and delay codes, die L / die R, seed 1 (model) |  | 55; 29, 25, 3 / 28, 25, 3 | 60; 35, 33, 2 / 34, 34, 6 | 61; 34, 34, 2 / 34, 34, 6 | 49; 22, 18, 11 / 21, 18, 6 |
| Node mean error after 1 ms of PRBS7 and 1 ms of user words, worst seed (model) | 5 (project) | 0.83 mV | 1.08 mV | 0.05 mV | 1.77 mV |
| Slow clamp under PRBS7: large-signal tau (model bench) | 3 to 30 us (plan) | 5.2 us | 6.1 us | 3.9 us | 5.5 us |
| Node shift at the release (model bench) |  | -2.7 mV | -2.3 mV | -1.9 mV | -3.2 mV |
| Delay span, 16 codes (model) | 1000 | 1135 ps | 1111 ps | 1160 ps | 1139 ps |
| Largest delay step (model) | 100 at ss (plan) | 101.5 ps | 98.1 ps | 99.4 ps | 96.3 ps |
| Evaluation pulse width (model) | 400 to 600 (plan) | 527-535 ps | 577-583 ps | 567-574 ps | 497-505 ps |
| Slicer aperture after ev, N / P (model) |  | 52 / 96 ps | 75 / 131 ps | 94 / 139 ps | 39 / 68 ps |
| Forwarded clock path delay (model) |  | 501 ps | 688 ps | 658 ps | 393 ps |
| Own echo / far step at the node (model) |  | 536 / 114 mV | 542 / 102 mV | 542 / 102 mV | 524 / 125 mV |
| Crosstalk, one neighbour on each die (model) |  | 12.5 / 5.1 mV | 12.1 / 4.4 mV | 12.1 / 4.4 mV | 12.8 / 5.8 mV |
| Fast clamp time constant, small signal (model) |  | 133 ns | 171 ns | 437 ns | 108 ns |
| Slicer inputs on the node; node total, R5 (model) | 150 total | 13.1; 150 fF | 13.0; 150 fF | 12.9; 150 fF | 13.2; 150 fF |
| txp after power-up in reset, clock stopped (model bench) | 50 mV (project) | 0.080 uV | 0.976 uV | 0.0016 uV | 0.055 uV |
| Node against the tied line after 40 ns, slicers idle (frontend bench) | 1 mV (project) | 12 uV | 41 uV | 46 uV | 4 uV |
| Ladder monotonic; one LSB across the MSB settles in (ladder bench) | monotonic (project) | yes; 43.8 ns | yes; 54.2 ns | yes; 53.1 ns | yes; 35.9 ns |
| CPU of the lane bench, of it the characterisation | 1800 (plan) | 1361 / 463 s | 1166 / 411 s | 1344 / 503 s | 1597 / 527 s |
| CPU of the model bench, of it the 16 train runs | | 596 / 135 s | 538 / 137 s | 629 / 136 s | 659 / 141 s |

The offset bench of the same run ran the logic's trim search on the 20 fixed-seed mismatch
samples at tt. Before trim the four slicers' worst offset was 61 to 281 mV and after trim 59 to
288 mV over 18 samples, against 12 mV for offset_trimmed. The double-tail P slicers' trim moves
them by a few mV only. Samples 6 and 15 stop with a P threshold beyond the rails, so
offset_trimmed, offset_trimmed_stretch and offset_untrimmed give no value and stay pending. The
bench took 18 to 62 CPU s a sample, against the 60 s of the plan.

The logic bench of the same run closes the logic's loops around synthetic model cases (tests/cases):
19 cases and 2423 checks, 0 failures, the nominal case's three checks listed as misses (design
notes, "Start-up walk of a linear clamp"), the calibration that cannot succeed flagged, and 0 unknown
outputs after reset in the Icarus test. The link model simulated 665,000 to 693,000 bits per CPU
second. Its bit error rate estimate assumes 1 mV rms of noise at each decision and 5 ps rms of
sampling jitter, and the seed draws both, with each die's word boundary and receive-divider phase.

The whole `.ci/run` took 33 minutes of wall time and 155 CPU minutes on the 8-core development
machine, the benches 8778 CPU s. In this run the lane bench took 19 to 26 minutes of wall time a
corner and the model bench 8 to 10, within their time limits of 200 and 90 minutes.

The lane carries PRBS7 with no error at all four corners on the schematic front end, and in the
model every die of 16 lanes trains within 38 us at every corner and seed, with no wrong decision
after training. The slow clamp steers towards the two own-bit class centres, so the node's mean
after 2 ms of data stays within 1.8 mV of target in the model, and the model's margin agrees with
the lane's within 0.06 to 5.7%. The eye still misses 60 mV at both slow corners: each own-bit class
alone has 65.7 mV or more there, but the two classes sit off their trained references in opposite
directions (design notes, Restore code and the lane's class offset). At the slow corners the
budget's items add up to 4.9 to 5.1 mV less than the lane's eye, against the 3 mV that the
architecture allows. Energy counts both dies' slices, the forwarded clock and the bench bias
currents at VDD, over 2 Gb/s, and the logic is not included.

![Floating nodes at tt, folded on the phase-0 evaluation edge](doc/eye_tt.png)

The plot is made by `tools/plot_lane.py` from the tt lane of the CI run of commit 4ffd86b.

Not built yet, and listed in `signoff/pending`: a P slicer that can be trimmed, the drawn front end
and its layout fault, and the OpenROAD flow for the logic.

## Sign-off

The project needs the `signoff` command (installed on the build machine; `signoff help` documents
it). It runs the project's benches at the corners of the locked limits file
`signoff/lane.limits.toml` and holds each figure to the specification. Only SIGNOFF PASS, its last
line, is signed off. Rows that are not met yet, and parts that are not built yet, stand in
`signoff/pending` with their reason.

`signoff/lane.toml` (kind models) lists the eleven leaf blocks and six command benches:

| Bench | What it runs |
|---|---|
| model | `benches/lane.py model`: block characterisation through the corner's models and netlists (step responses of own, far and neighbour drivers, the clamp's DC current and its data-averaged current in a PRBS7 deck of both front ends, node capacitance, ladder levels and settling, each slicer's offset against its trim code, delay per code, forwarded-clock delay, transmit latency, the transmit path's level after a power-up in reset with the clock stopped), written to `link_params.txt` in the run folder, then the link model (`build/model/link_model train`), which trains both dies of 16 lanes through the Verilated logic and runs lane 0 for 1 ms of scrambled user words and 1 ms of PRBS7, at seeds 1 to 16 (each die's noise, jitter, word boundary and receive-divider phase). It prints the worst of each figure over the seeds, sums the counts, and lane 0's codes from seed 1, which the lane bench uses. |
| lane | The same, then the whole two-die transistor lane from its operating point in reset on the codes that the logic found, with PRBS7 both ways, four aggressor electrodes and the forwarded clock, judged by `build/measure` (bits with a latency search, eye at the sampling instant, energy), and the model's margin on the same codes and edges (`link_model margin`). |
| logic | `tests/logic/run_bench.sh` (no corners): the logic bench around the link model on the cases in `tests/cases`, and the Icarus reset test. |
| frontend | `benches/lane.py frontend`: the front end alone, its node tied to RefH, then RefL, then RefH again, and read 40 ns after each tie closes. |
| ladder | `benches/lane.py ladder`: the reference ladder alone, the levels of all 64 codes, one LSB's settling across the MSB, and vmid. |
| offset | `benches/offset.py`, once for each mismatch sample at tt: the front end alone in one ngspice run through its shared library (`benches/offset.spice`). The logic's six-step trim search runs on the four slicers through the tie switch, the N slicers tied to RefH with txp at 1, then the P slicers tied to RefL with txp at 0. Each slicer's threshold is then bisected to 0.5 mV at its final code and at code 0, with the node floating on C_D and txp aiming it. It prints after_mv and before_mv (worst of the four) and each slicer's thresholds and code. |

The characterisation decks that the bench fills with parameters rather than writing them are
plain ngspice decks in `benches/characterisation`. Each run folder holds links to the corner's
header and netlist and the `params.spice` of that run, so `ngspice -b` on the deck from the folder
runs it again by hand.

The lane bench also prints an eye budget (design review L4). It takes the far step of a node
without the slice and subtracts, in mV, the slice, each neighbour's settled crosstalk, the
crosstalk that the strobes never see in full, the settling of the own and far steps, the RefL
settling after its code change, the reference lines' kick, the distance between the two own-bit
classes' centres and the node mean's change. Short decks give the far step, the slice and the kick,
the link deck gives the crosstalk, and `link_model margin` on the lane's codes and edges the rest.
budget_error_mv is eye_mv less the lowest of the four phases' sums, which the architecture
(Budgets) holds to 3 mV and no sign-off row checks. The budget takes 24 to 56 s of CPU.

The project adds rows of its own: node_wander (the node's mean error after 1 ms of data, at most
5 mV, from the model), tx_reset (txp within 50 mV of ground after a power-up in reset with the
clock stopped at either level), tie_error (the node within 1 mV of the line it is tied to, 40 ns
after the tie closes, with the slicers idle) and ladder_monotonic. With the slicers clocking, as in
the offset calibration, the tied node sits 3 to 14 mV below RefH at the N slicers' edges
(offset_trimmed in signoff/pending). Three planted faults stand in `tests/faults`, each a
patch that signoff applies to a copy and aims at a short bench: a crossed pair of error counters
in the PRBS checker (logic bench), a RefH code buffer wired one pin off (ladder bench,
ladder_monotonic) and the RefL tie switch landing on the RefH line (frontend bench, tie_error).

`make crossed-corners` runs the model, frontend and ladder benches once at sixteen crossings of
the specification's ranges that the locked corners leave out: every crossing of supply and
temperature with tt, ss and ff transistors, passives and C_C paired as in the locked corners, then
other passives and the skewed transistors (design notes, Crossed corners). It is not part of CI.
`tools/crossing_case.sh` writes the logic bench's case fast_hot_crossing from the model bench's
parameter file at ff, 1.14 V, 125 C.

## Set-up on a fresh machine

The machine needs ngspice (with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, python3,
Verilator 5, Icarus Verilog with SystemVerilog support (`-g2012`), Yosys with `read_slang`, and
`signoff`. These commands do the rest:

```
make all         # measurement program, synthesised logic, link model, logic bench
make test        # lint, synthesis check, loopback runs, model, measurement and bench tests
make logic-bench # the logic bench's figures (about 15 s)
make model-tt    # the model bench at the typical corner (about 20 minutes on one core)
make lane        # the typical-corner lane with its figures (about 55 minutes on one core)
```

`.ci/run` installs missing packages, runs `make all` and `make test`, prints `signoff/pending` and
runs `signoff run` on every configuration in `signoff/`. The plot script needs matplotlib
(`pip install matplotlib`); nothing in CI uses it.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| benches/ | Bond model, die and lane netlists, the lane bench script, block testbenches (benches/blocks) |
| rtl/ | The logic of one die (SystemVerilog) and its make fragment |
| model/ | The link model (C++) around the Verilated logic |
| tools/measure/ | The lane's measurement program (C++) |
| tests/ | Tests of the measurement program, the bench, the model and the logic (tests/logic), the logic bench's cases (tests/cases) and the planted faults (tests/faults) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes |

Block testbenches run one at a time with `tools/run_block.sh benches/blocks/NAME_tb.sp CORNER`.
