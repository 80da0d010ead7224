# Logic bench cases

Each `.case` file is one case of the logic bench (`make logic-bench`, built from tests/logic/). It
holds a parameter set in the link model's format, either a synthetic set (`synthetic = 1`, see the
model's README) or a characterised set as the model bench writes it, together with the case's
conditions and expectations, so the model reads the file as it is and ignores the bench's keys. A key that neither the model nor the case's scenario reads stops the
bench, as does a garbled value, because a misspelt expectation would otherwise drop its check.
Every run trains lane 0 of a link whose other lanes, if any, train alongside it.

The scenario picks what the bench does with the file.

| Scenario | What runs |
|---|---|
| train | both dies from reset through training, then user words, and the optional latency measurement and delay sweep, once for each seed, skew, clock path and divider set |
| clock_detect | the first microseconds after reset at every transmit and receive divider phase and each receive delay given, then one run with a stopped receive clock |
| timeouts | one run a state, with that state's time-out limit written at reset release |

## Conditions

A key ending in `_l` or `_r` applies to one die, and `registers` without a suffix to both.

| Key | Meaning |
|---|---|
| lanes, seed, noise_mv, jitter_ps | link options (1 lane, seed 1, 1 mV and 5 ps by default) |
| seeds | train: the seeds to run, a list, in place of seed |
| skew_us, skew_sweep_us | die R's release after die L's, a list; the sweep adds first, step and count |
| clock_path_ps | forwarded clock delays to run, a list, in place of clock_path |
| dividers | transmit and receive divider phases, four a run (tx_l rx_l tx_r rx_r) |
| registers | address and value pairs written at reset release, after the model's presets |
| slicer_offset | offsets added to the n0, n1, p0 and p1 thresholds from power-up (V) |
| offset_after_cal | the same, added once the die leaves offset calibration |
| far_scale, node_offset, rx_clock_stopped | the model's other forces on one die |
| edges_dropped | delayed edges that one die's receive clock loses after each delay-code change |
| user, user_hold_us | constant user words, each held in turn; random words without them |
| user_us | user data time after both dies reach it |
| latency | the die whose trims and then references are stepped in user data |
| sweep, sweep_hold_us | the die whose delay code is stepped through every code, up and down, in user data |
| delay_zero_ns | clock_detect: delays of code 0 to run, a list, in place of delay_zero |
| stopped | clock_detect: the die whose receive clock is stopped in the last run |
| timeout_die, timeout_states, timeout_limits | timeouts: the die, the states in turn and the limit written for each |

## Expectations

| Key | Check |
|---|---|
| expect_done, expect_error | done_o and error_o of each die at the end of training (L R) |
| expect_state, expect_cause, expect_flags | state_o, the ERROR cause and its slicer flags of one die |
| expect_delay_code | the delay code of each trained die (L R) |
| expect_train_us_max | each trained die's time from its reset release to done_o, below this |
| expect_centres | RefH and RefL of each trained die within one code of the model's eye centre of its class, taken over 4 us from 0.2 us after done_o |
| expect_offset_centring | with offset_after_cal, RefH and RefL moved from the centre without the offset by exactly the offset, within one code |
| expect_user_errors | every user word received both ways equals the word sent, from the far die's first user word on |
| expect_decision_errors | every decision of each trained die from its done_o to the end of the run equals the far bit in force |
| expect_cal_failure | a slicer of this die flagged at its trim limit and the die in error (the figure cal_failure_flagged) |
| expect_slips | distinct word slips that each die's receiver must show over the runs |
| expect_prbs_to_end | each die's scans end before the far die's training PRBS7 does, and the two reference scans differ by 10 points or more |
| expect_class_bits, expect_phase_class_bits | every counted reference point holds the first number of bits of each own-bit class, and every phase point the second at each of its two margins; the two go together |
| expect_attribution | no reference point charges errors to a class whose decisions were all right |
| expect_coarse_errors | the best coarse phase counted at least this many errors (an eye closed at the default codes) |
| expect_polynomials_differ | the two dies' training streams follow different PRBS7 polynomials |
| expect_sweep_words | in the delay sweep, no FIFO flag, and every received word is the next one written |
| expect_phase_mask | the phase scan's passing codes match the codes where the model's decisions held no error, edges aside, and the final code is the middle of the widest window |
| expect_window_beyond | that widest window lies beyond a far transition from DELAY_DEFAULT |
| expect_detect_us, expect_stopped_error_us | clock detect over within this time of release, and the stopped clock's time-out within this time |
| expect_far_done | in the timeouts scenario, the far die still trains |

A case that fails for a reason outside the logic stays in with `listed_miss = REASON`. Its failed
checks print as `MISS` and count in `listed_misses`, not in `failures`, and the case is named in
signoff/pending. A listed miss whose checks all pass counts as a failure, so that it leaves the
list.

## Figures

`tests/logic/run_bench.sh` runs the Icarus reset test (`make -s reset-test`) and then
build/logic/logic_bench on every case, from the project's root. Each failed check is printed on a
line of its own that starts with `FAIL`, and the bench's `--verbose` option prints the passed checks
and the registers found as well. The bench stops with a non-zero status only when it cannot run: a
case file missing or garbled, or the reset test's output without its figure line.

| Figure | Meaning |
|---|---|
| failures | failed checks over all cases |
| listed_misses | failed checks of the cases listed as misses |
| cases, checks | cases run and checks made |
| cal_failure_flagged | 1 when every case with expect_cal_failure saw the flag set and the die in error |
| reset_unknowns | the Icarus reset test's figure, as it printed it |
| cpu_s | the bench's CPU time, the reset test left out |
