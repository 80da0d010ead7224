# Link model

The link model runs both dies' slice_logic (Verilated) against the link equations, one decision
at a time. Each die's node is

    node(t) = V0 + own echo + far step + crosstalk

where the echo, the far step and the crosstalk are sums of the characterised step responses over
every txp crossing still inside its response, so the node settles exactly as the bench measured it.
The responses start at step_t0 (the bench writes -200 ps), because the node begins to move before
the txp 50% crossing. The node at t therefore also carries the first part of every crossing that
lies up to -step_t0 after t. V0 is the node with every driver at 0. While a tie switch is closed the
node follows its line, and at the release V0 takes whatever level the line held less what the
drivers put on the node at that instant, plus release_shift, so a release with a far driver at 1
leaves V0 off by bV, as in silicon. release_shift is what the tie switch's charge and the clocked
slicers leave on the node at its strobes. Once free, V0 drifts by dV0/dt = I_clamp / node_cap,
integrated once a UI at the middle of the own bit. Data runs while the own or the far driver has
crossed in the last 8 UI. While it runs, the slow leg's current is the PRBS7 table's (clamp_data_i)
at the node mean's error, which is V0 plus half of every driver's settled step (own, far and the
neighbours') less vmid. The leg's gate nodes average the data over about 100 ns, so under data it
is three to four times stronger than its DC sweep says, and only a transient bench sees that. With
both drivers held, the slow leg's current is the DC sweep's at the node's voltage. The rule switches
at once, because the gate nodes' settling between the two has not been measured. Beyond the table's
outermost points its current is held at the end value, because the leg saturates there. The fast
leg, while fast_o is 1, always adds the DC sweep's fast_i at the node's voltage. A synthetic set
without a table keeps the DC sweep under data as well. On top of that the front end takes up charge
once the drivers switch (the clamp's inner nodes rectify the swing), which the bench measures as
data_shift with its time constant data_shift_tau. While data runs the shift moves V0 towards
data_shift, and back towards 0 when both drivers stop. RefH and RefL settle first order with
ladder_tau after each code change.

For example, the tt table of the model bench holds 3.8 nA at -39 mV and -3.5 nA at +35 mV. With
448 fF of node_cap a mean 10 mV above the table's zero falls back at about 2.2 mV/us under data,
while the same node with both drivers at 0 sits at the lowest data level, where the DC sweep pushes
it up.

The own bit in force at the ev instant picks N or P, as rx_pick does (Die::sample takes it before
anything else). The picked slicer then decides node - reference - offset(trim) + noise > 0 with the
node and its line at ev plus the aperture of its kind (aperture_n or aperture_p), and that decision
is judged against the far bit in force at the same instant. The offset tables are taken against the
line's DC level and already hold the kick of the slicers on their line, so the decision needs
nothing more. The eye and margin figures are taken at the ev instant itself against the line's DC
level plus kick_n0 ... kick_p1 of the picked slicer at its trim code, which is how the lane measures
them. For example, a slicer with a 60 ps aperture whose ev edge falls 40 ps before a far crossing is
judged against the new far bit, while the eye still counts that strobe with the old one.

Lanes form a ring, so every lane sees the drivers of the two lanes beside it, on its own die (near)
and on the far die (far). Die R's clock is die L's delayed by clock_path. Each die's txp crosses
tx_latency (modulo one UI) plus a pipeline of 4 UI after the tx_clk_i edge that took its four bits,
bit 0 first. Every crossing is thus known at least 3 UI before it happens, and each driver keeps the
time up to which its crossings are known. A node that would need a crossing beyond it stops the run
with an error, so a step_t0 longer than the pipeline is never silently cut short. Phase 0 samples at
the die clock edge plus delay_ev of the code in force at that edge, phase 1 one UI later, each
instant with Gaussian jitter. A delayed edge that would come less than 1.5 UI after the previous one
is dropped, so a step back in code never makes a runt rx_clk_i cycle.

## Clocks and ports

The Verilated model is evaluated at every clock transition of its die in time order.

| Input | How the model drives it |
|---|---|
| tx_clk_i | toggles on every rising die clock edge (250 MHz) |
| clk_i | toggles on every rising tx_clk_i edge (125 MHz), so its rising edges coincide with tx_clk_i's. The word boundary (0 to 3 die clock cycles) is drawn from the seed |
| rx_clk_i | held at 0 until the die's reset release, then toggles on every delayed edge after skipping 0 or 1 of them (drawn from the seed), so the received word boundary is arbitrary |
| rx_data_i, rx_own_i | change on the falling rx_clk_i edge: phase 1, phase 0, phase 1, phase 0 decisions of the last three delayed edges, bit 0 the oldest |
| rst_ni | asserted from power-up, released half a UI after a falling clk_i edge at 100 ns (die L) and the skew later (die R) |
| reg_we_i, reg_addr_i, reg_wdata_i | a write is held from one falling clk_i edge to the next. A read sets the address and waits for the next rising edge, because reg_rdata_o is registered |
| user_word_i | set on every falling clk_i edge from the die's user word |

At reset release the model writes the restore code (the RefL code nearest vmid - (a+b)V/2) and a
PRBS seed of its own to every die, both during clock detect.

## Command line

    link_model train PARAMS [--lanes 16] [--skew-us 1] [--seed N] [--noise-mv S] [--jitter-ps S]
        [--wander-us 1000]
    link_model margin PARAMS --codes CODES --bits BITS [--steps measured|ideal] [--mean free|held]
        [--lines ladder|settled]

PARAMS is the link_params.txt of the same bench run, which must hold step_t0, aperture_n,
aperture_p, kick_n0 ... kick_p1 and the PRBS7 clamp table (clamp_data_error, clamp_data_i, at least
two points with the errors rising) besides the block figures. A name that is missing, an array of
the wrong length, a garbled number or an empty file stops the model with a message that names it. A file
with `synthetic = 1` holds the compact set of the logic cases instead (below). Names that the
model does not use are ignored, so a case file can carry its expectations.

`train` releases die L at 100 ns and die R the skew later, trains every lane with crosstalk, keeps
all lanes running until lane 0 is in user data and every trained die has collected 4 us of
decisions, and then runs lane 0 alone (its neighbours driven by seeded PRBS7 generators) for the
wander time with scrambled user words 0x00 both ways, and as long again with PRBS7 from the model's
generators on both drivers and the logic stopped. The logic cannot hold PRBS7 for a millisecond,
which is why the PRBS7 part comes second. The command exits with 1 when any figure could not be
measured (a die that never trained, an eye class with no sample, a clamp with no restoring zero),
after printing every figure that could, and says why.

| Figure | Meaning |
|---|---|
| train_us, train_us_l, train_us_r | lane 0, from each die's own reset release to the first rise of done_o, for the worse die and for each. A die that never gets there counts the run's time-out of 100 us |
| train_16_us, dies_trained | the worst die of all lanes, and how many dies raised done_o |
| decisions_16, decision_errors_16 | every trained die's decisions from 0.2 us after its done_o until lane 0 is in user data and every die has collected 4 us, and those that differ from the far bit in force at the decision instant, summed over all lanes and dies. Lane 0's long run is not in them, and decision_errors_16 is left out when a trained die made no decision. A comment line before them gives each die's state, error, training time, delay and reference codes, its wrong decisions and its decision margin |
| state_l, error_l, ... trim_p1_r | lane 0's logic outputs at the end of the all-lane run: state, error, codes and trims (trims as 6-bit codes, bit 5 the sign) |
| restore_code | the preset restore code |
| margin_16_mv | worst over every lane, die and phase of min(node - ref over far 1, ref - node over far 0) at the ev instant, with ref the DC level of the line that the own bit picks plus that slicer's kick, from 0.2 us after each die's done_o |
| margin_mv, eye_mv, margin_l0_mv ... | the same for lane 0 over everything after its training, including the long run |
| margin_decision_mv | as margin_mv but at the decision instant, against the picked slicer's threshold (DC reference plus trimmed offset) and the far bit in force there |
| node_wander_mv, node_wander_l_mv, node_wander_r_mv | the largest \|node mean - vmid\| at the end of each millisecond of the long run. The node mean is V0 plus half of every driver's settled step (own, far and the neighbours'), averaged over the last microsecond |
| node_error_user_l_mv, node_error_prbs_l_mv, ... | the signed error at the end of the user-word part and of the PRBS7 part |
| user_words, user_word_errors | words with user_valid_o on lane 0 during the user part, and those other than 0x00 |
| bits_compared, bit_errors | lane 0's decisions after training, and those that differ from the far bit in force at the decision instant |
| ber_estimate, noise_mv, jitter_ps | mean of Q(decision margin / noise) over lane 0's decisions, with the jitter applied to every ev instant, and the noise and jitter it assumes |
| clamp_mean_error_mv, clamp_tau_us | from the DC sweep: the node mean error at which the slow clamp's current averaged over V0 + {0, aV, bV, (a+b)V} is zero, and the large-signal time constant node_cap / (-dI/dV) there |
| fast_mean_error_mv, fast_tau_ns | the same with the fast leg on |
| clamp_data_mean_error_mv, clamp_data_tau_us | from the PRBS7 table, which the node's mean follows under data: the restoring zero nearest 0, interpolated between neighbouring points, and node_cap over the least-squares slope of every point, as the bench takes them. Left out, with a comment line, when the set holds no table |
| bits_simulated, cpu_s, bits_per_cpu_s | decisions taken on every simulated node, and the process CPU time |

The defaults of 1 mV rms decision noise and 5 ps rms jitter are explained beside LinkOptions in
link.h. A rate from the model is an estimate under those assumptions and nothing more.

`margin` compares one lane with the transistor lane. It starts each die's V0 at t_release from the
node level that the lane measured at its strobes after the release and before any driver crossed
(release_level_l, release_level_r), so release_shift is not added, with the RefL line at the
restore code's DC level and every driver at 0. The data shift and the clamp act as in a run. It then replays the transistor lane's txp crossings
and clock edges from lane_stimulus.txt with the codes of lane_codes.txt, and judges the node at each
ev instant with no noise or jitter, against the picked line plus its slicer's kick at the trim code
of lane_codes.txt. The lane's waveform, and so every crossing list, ends at t_stop, so the strobes
are judged from t_compare to t_stop + step_t0 only. It prints the figures below.

| Figure | Meaning |
|---|---|
| margin_mv, eye_mv | worst of the four phases |
| margin_l0_mv, eye_l0_mv, eye_own1_l0_mv, eye_own0_l0_mv, offset_l0_mv | each die and phase (l0, l1, r0, r1): margin, merged eye, each own-bit class's eye, and the mean offset of both classes |
| offset_own1_l0_mv, offset_own0_l0_mv | each class's offset from its picked reference, the middle of its far-1 and far-0 means, as the lane bench takes it |
| centre_own1_l0_mv, centre_own0_l0_mv | the middle of each class's eye (its lowest far-1 and highest far-0 sample). The merged eye is the mean of the two class eyes less the distance between these centres, unless one class lies wholly inside the other |
| node_error_start_l_mv, node_error_l_mv (and _r) | the node mean error at t_compare and at the end of the judged window |
| samples, judged_until_ns | strobes judged and the last of them |

The options replay the lane with parts of the node taken out, for the lane's eye budget. `--steps
ideal` replaces the own and far step responses (not the crosstalk) by their settled value from the
50% crossing on. `--mean held` freezes V0 from t_compare on, so neither the clamp nor the data
shift moves it in the window. `--lines settled` puts RefL at its trained code from the start, so
the line does not settle from the restore code after t_refl_change. A word other than the two
listed stops the run.

## Synthetic parameters

| Name | Unit | Expands into |
|---|---|---|
| vdd, ui, vmid, node_cap, ladder_tau, clock_path, tx_latency, corner | | the same names |
| a, b | | own and far steps of a·vdd and b·vdd |
| settle_tau | s | first-order settling of every step response (5 ps samples) |
| step_t0 | s | optional, 0 if absent: every first-order step starts this long before its crossing (at most 0) |
| aperture_n, aperture_p | s | optional, 0 if absent: the same names |
| kick_n0 ... kick_p1 | V | optional, 0 if absent: one value for every trim code, or 64 values |
| release_shift, data_shift, data_shift_tau | V, V, s | optional, 0, 0 and 1 ns if absent: the same names |
| clamp_data_error, clamp_data_i | V, A | optional, both or neither: the PRBS7 table. Without it the linear clamp_g serves under data too |
| xtalk_near, xtalk_far | V | settled crosstalk of one neighbour driver |
| clamp_g, fast_g | S | linear clamp currents -g (node - vmid) from -0.6 to 0.6 V |
| offset_zero_n0 ... offset_zero_p1, trim_lsb_n0 ... trim_lsb_p1 | V | offset at trim code 0 and its step (sign 0 raises the threshold) |
| delay_zero, delay_step | s | delay_ev of code n is delay_zero + n delay_step |

The ladder is RefH = vmid + vdd (0.16 + 0.14 n/63) and RefL the same below vmid, and ev_width is
half a UI. tests/model/synthetic_tt.txt is a set near the typical corner.

## Library

A testbench links build/model/libmodel.a and the Verilated objects as link_model does
(model/model.mk), and includes link.h.

| Call | What it does |
|---|---|
| `read_parameters(path)`, `load_parameters(parse_parameter_file(in, name))` | the parameter set, characterised or synthetic, or a ParameterError naming the fault |
| `Link link(p, options)` | lanes of two Verilated dies, with LinkOptions for lanes, crosstalk, release, skew, seed, noise, jitter and presets |
| `link.run_until(t)`, `run_for(dt)`, `run_words(n)`, `now()` | advance simulated time (a word is 8 UI) |
| `link.die(lane, die_l or die_r)` | one die: everything below |
| `pins()` | every port of its slice_logic as last evaluated |
| `write_register(address, value)`, `read_register(address)` | register port (registers.h has the addresses). A read runs the whole link on by one or two word cycles |
| `set_user_word(w)`, `on_word` | the user word sent, and a hook after every rising clk_i edge |
| `forces()` | slicer_offset[n0, n1, p0, p1] added to the thresholds, far_scale (0 closes the eye), node_offset, rx_clock_stopped, edges_dropped_at_code_change (delayed edges lost after each delay-code change) |
| `set_divider_phases(tx, rx)` | word boundaries, before the first step |
| `node(t)`, `node_now()`, `mean_level()`, `tied()`, `reference(1 or 0, t)` | the node, V0, the tie state and the RefH or RefL line (DC level) |
| `last_sample(phase)`, `on_sample` | the latest decision of each phase, and a hook on every decision (Sample, below) |
| `release_time()`, `done_time()` | reset release and the first rise of done_o (negative before) |
| `collect(true)`, `statistics()` | eyes per phase, error rate, bit errors and the node mean, from then on |
| `link.feed_prbs(lane, keep_nodes)`, `link.detach(lane)` | stop a lane's logic and drive it from PRBS7 generators, with or without its nodes |

A Sample holds both instants of one decision.

| Field | Value |
|---|---|
| time, phase, own | the ev instant with its jitter, the phase, and the own bit in force there, which picks the slicer |
| decision_time, far, node, reference, threshold, decision | ev plus the picked slicer's aperture, and there the far bit in force, the node, the DC level of the picked line, that level plus the slicer's trimmed offset, and the decision |
| eye_far, eye_node, eye_reference | at the ev instant: the far bit, the node, and the picked line's DC level plus the slicer's kick |

A Driver made by a testbench holds every crossing it will ever have unless `known_until(t)` says
otherwise.

Options.presets = false leaves the restore code and the PRBS seed to the testbench. A
LogicFactory other than make_verilated_logic runs any other DieLogic, as the model's own tests
do with a small C++ stand-in.
