# howl-stack: capacitively coupled die-to-die data slice

howl-stack is a simultaneous bidirectional data slice for face-to-face stacked dies in IHP SG13G2.
It carries 1 Gb/s NRZ each way on one electrode pair at 1.2 V (1.14 to 1.26 V) from -40 to 125 °C.
Each die's inverter driver pushes its own bit onto a floating receiver node through a 200 fF
cap_cmim driving capacitor, and the bond's 100 fF coupling capacitor joins the two nodes. The node
therefore carries the own bit as a large echo (about 530 mV) and the far bit as a small step (about
110 mV). Each receiver is loop-unrolled: per half-rate phase an NMOS StrongARM compares the node
with RefH and a PMOS StrongARM with RefL, and the own bit in force at the sampling instant picks the
result. Die L is the clock master and forwards its 500 MHz clock to die R over a differential pair
of coupling capacitors.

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

Every figure comes from transistor-level ngspice on schematic netlists (no block is drawn yet),
with the run that made it. Only a `signoff run` whose last line is SIGNOFF PASS is signed off;
today's verdict is OPEN, and everything unmet or unbuilt is listed in `signoff/pending`.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command (installed on the build machine; `signoff help` documents
it). It runs the project's benches at the corners of the locked limits file
`signoff/lane.limits.toml` and holds each figure to the specification. Only SIGNOFF PASS, its last
line, is signed off. Rows that are not met yet, and parts that are not built yet, stand in
`signoff/pending` with their reason.

`signoff/lane.toml` (kind models) lists the eleven leaf blocks and two command benches served by
`benches/lane.py`:

| Bench | What it runs |
|---|---|
| model | Block characterisation through the corner's models and netlists: delay per code, forwarded-clock delay, transmit latency, own echo and far step, clamp time constants, slicer input capacitance. Prints delay_span_ps and the rest. |
| lane | The same, then the whole two-die transistor lane with PRBS7 both ways, four aggressor electrodes and the forwarded clock, judged by `build/measure` (bits with a latency search, eye at the sampling instant, energy). |

## Set-up on a fresh machine

The machine needs ngspice (with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`, g++, make, python3 and
`signoff`. Two commands do the rest:

```
make lane      # the typical-corner lane with its figures (about TIME_TT)
make test      # measurement program and bench tests
```

`.ci/run` installs missing packages, runs `make test`, prints `signoff/pending` and runs
`signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block |
| benches/ | Bond model, die and lane netlists, the lane bench script, block testbenches (benches/blocks) |
| tools/measure/ | The lane's measurement program (C++) |
| tests/ | Tests of the measurement program and of the bench's code choices |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table, design notes |

Block testbenches run one at a time with `tools/run_block.sh benches/blocks/NAME_tb.sp CORNER`.
