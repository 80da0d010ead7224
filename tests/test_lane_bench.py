"""Short tests of the lane bench's measurements, parameter files and stimulus."""

import math
import os
import re
import shutil
import subprocess
import stat
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import lane  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as out:
        out.write(text)
    return path


def wave_of(columns):
    """A waveform as read_waveform returns it, from {name: values} with the scale first."""
    wave = dict(columns)
    wave["scale"] = list(columns.values())[0]
    return wave


def ramp(t, start, stop, low, high):
    if t <= start:
        return low
    if t >= stop:
        return high
    return low + (high - low) * (t - start) / (stop - start)


def pwl_points(deck, source):
    """(t, V) of a PWL source of a deck, its times written in ps."""
    line = next(l for l in deck.splitlines() if l.startswith(source + " "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(words[i].rstrip("p")) * 1e-12, float(words[i + 1])) for i in range(0, len(words), 2)]


def level_at(points, t):
    times = [p[0] for p in points]
    if t <= times[0]:
        return points[0][1]
    if t >= times[-1]:
        return points[-1][1]
    return lane.value_at(times, [p[1] for p in points], t)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)


class FakeSimulator(Folder):
    """Replaces ngspice: simulate() hands each deck to self.results(), which returns the figures and
    may write files into the deck's folder."""

    def setUp(self):
        super().setUp()
        self.saved = lane.simulate
        lane.simulate = self.simulate
        self.decks = {}

    def tearDown(self):
        lane.simulate = self.saved
        super().tearDown()

    def simulate(self, env, name, body, expect):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        self.decks[name] = body
        figures = self.results(name, body, folder)
        lost = [k for k in expect if k not in figures]
        if lost:
            raise lane.BenchError(f"{name}: no value for {', '.join(lost)}")
        return figures, folder


class FakeDeck(Folder):
    """Replaces the file-deck runner: simulate_deck() hands each run's deck name and parameters to
    self.results(), which returns the figures and may write files into the run's folder."""

    def setUp(self):
        super().setUp()
        self.saved_deck = lane.simulate_deck
        lane.simulate_deck = self.simulate_deck
        self.runs = {}

    def tearDown(self):
        lane.simulate_deck = self.saved_deck
        super().tearDown()

    def simulate_deck(self, env, name, deck, parameters, expect):
        self.assertTrue(os.path.isfile(os.path.join(lane.CHARACTERISATION, deck + ".sp")), deck)
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        self.runs[name] = (deck, dict(parameters))
        figures = self.results(name, parameters, folder)
        lost = [k for k in expect if k not in figures]
        if lost:
            raise lane.BenchError(f"{name}: no value for {', '.join(lost)}")
        return figures, folder


class SimulateRetry(Folder):
    """simulate() against a stand-in for ngspice that answers from the deck's .options line."""

    def setUp(self):
        super().setUp()
        self.saved = lane.subprocess.call, lane.spiceinit
        lane.spiceinit = lambda folder: None
        lane.subprocess.call = self.ngspice
        lane.RETRIED.clear()
        self.env = {"dir": self.folder, "header": "h.spice", "netlist": "n.spice"}
        self.runs = []

    def tearDown(self):
        lane.subprocess.call, lane.spiceinit = self.saved
        lane.RETRIED.clear()
        super().tearDown()

    def ngspice(self, command, cwd, stdout, stderr):
        with open(os.path.join(cwd, "deck.sp")) as deck:
            options = next(l for l in deck.read().splitlines() if l.startswith(".options"))
        self.runs.append(options)
        code, text = self.answer(options)
        stdout.write(text)
        return code

    def test_collapse_runs_once_more_at_tighter_reltol(self):
        self.answer = lambda options: ((0, "x = 2.5\n") if "reltol=0.0005" in options else
                                       (1, "doAnalyses: TRAN:  Timestep too small; time = 2.8e-08\n"))
        figures, folder = lane.simulate(self.env, "aperture_2", "* body", ["x"])
        self.assertEqual(figures, {"x": 2.5})
        self.assertEqual(self.runs, [".options klu rshunt=1e13", ".options klu rshunt=1e13 reltol=0.0005"])
        self.assertEqual(lane.RETRIED, ["aperture_2"])
        self.assertTrue(os.path.isfile(os.path.join(folder, "collapsed.log")))
        self.assertEqual([name for name, _ in lane.CPU[-2:]], ["aperture_2", "aperture_2_retry"])

    def test_second_collapse_fails(self):
        self.answer = lambda options: (1, "Timestep too small; trouble with node refh\n")
        with self.assertRaisesRegex(lane.BenchError, "aperture_2: ngspice failed"):
            lane.simulate(self.env, "aperture_2", "* body", [])
        self.assertEqual(len(self.runs), 2)

    def test_other_failure_is_not_run_again(self):
        self.answer = lambda options: (1, "Error: unknown subckt rx_frontend\n")
        with self.assertRaisesRegex(lane.BenchError, "unknown subckt"):
            lane.simulate(self.env, "offset_00", "* body", [])
        self.assertEqual(len(self.runs), 1)
        self.assertEqual(lane.RETRIED, [])

    def test_clean_run_once_without_shunt(self):
        self.answer = lambda options: (0, "q = 1e-15\n")
        figures, _ = lane.simulate(self.env, "lane", "* body", ["q"], shunt=False)
        self.assertEqual(figures, {"q": 1e-15})
        self.assertEqual(self.runs, [".options klu"])


class SimulateDeck(Folder):
    """simulate_deck() against a stand-in for ngspice that answers from the run's params.spice."""

    def setUp(self):
        super().setUp()
        self.saved = lane.subprocess.call, lane.spiceinit
        lane.spiceinit = lambda folder: None
        lane.subprocess.call = self.ngspice
        lane.RETRIED.clear()
        self.header = write(self.folder, "corner.spice", ".param vdd=1.2\n")
        self.netlist = write(self.folder, "netlist.spice", "* cells\n")
        self.env = {"dir": self.folder, "header": self.header, "netlist": self.netlist}
        self.runs = []

    def tearDown(self):
        lane.subprocess.call, lane.spiceinit = self.saved
        lane.RETRIED.clear()
        super().tearDown()

    def ngspice(self, command, cwd, stdout, stderr):
        with open(os.path.join(cwd, "params.spice")) as params:
            text = params.read()
        self.runs.append((command[-1], text))
        code, answer = self.answer(text)
        stdout.write(answer)
        return code

    def test_deck_from_the_project_with_header_netlist_and_parameters(self):
        self.answer = lambda text: (0, "tck_0 = 6.5e-09\n")
        figures, folder = lane.simulate_deck(self.env, "delay", "delay", {"ibias": 2e-05}, ["tck_0"])
        self.assertEqual(figures, {"tck_0": 6.5e-9})
        self.assertEqual(self.runs[0][0], os.path.join(lane.CHARACTERISATION, "delay.sp"))
        self.assertIn(".param ibias=2e-05\n", self.runs[0][1])
        self.assertIn(".csparam ibias={ibias}\n", self.runs[0][1])
        self.assertIn(".param reltol=0.001\n", self.runs[0][1])
        self.assertEqual(os.path.realpath(os.path.join(folder, "header.spice")), os.path.realpath(self.header))
        self.assertEqual(os.path.realpath(os.path.join(folder, "cells.spice")), os.path.realpath(self.netlist))

    def test_collapse_runs_once_more_at_tighter_reltol(self):
        self.answer = lambda text: ((0, "x = 1\n") if "reltol=0.0005" in text else
                                    (1, "Timestep too small; trouble with node padl\n"))
        figures, _ = lane.simulate_deck(self.env, "clamp_prbs_20", "clamp_prbs", {"cnode": 1.37e-13}, ["x"])
        self.assertEqual(figures, {"x": 1.0})
        self.assertEqual(len(self.runs), 2)
        self.assertEqual(lane.RETRIED, ["clamp_prbs_20"])
        self.assertEqual([name for name, _ in lane.CPU[-2:]], ["clamp_prbs_20", "clamp_prbs_20_retry"])

    def test_missing_deck_figure_or_error_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "no deck"):
            lane.simulate_deck(self.env, "x", "nodeck", {}, [])
        self.answer = lambda text: (0, "t0_0 = 1e-09\n")
        with self.assertRaisesRegex(lane.BenchError, "no value for t1_0"):
            lane.simulate_deck(self.env, "delay", "delay", {}, ["t0_0", "t1_0"])
        self.answer = lambda text: (0, "Error: no such vector t1\n")
        with self.assertRaisesRegex(lane.BenchError, "ngspice failed"):
            lane.simulate_deck(self.env, "delay", "delay", {}, [])

    def test_parameter_names_and_values_are_checked(self):
        self.assertEqual(lane.parameter_lines("d", {"t_stop": 5.075e-07}),
                         "* parameters of d\n.param t_stop=5.075e-07\n.csparam t_stop={t_stop}\n")
        for bad in ({"T_stop": 1.0}, {"t stop": 1.0}, {"x": float("nan")}, {"x": "1n"}, {"x": True}):
            with self.assertRaises(lane.BenchError):
                lane.parameter_lines("d", bad)


class TieBench(unittest.TestCase):
    def test_errors_against_their_own_lines(self):
        figures = {"pad_l": 0.3352, "refl_l": 0.3350, "pad_h": 0.8600, "refh_h": 0.8650}
        out = lane.tie_errors(figures)
        self.assertAlmostEqual(out["tie_l_error_mv"], 0.2, places=6)
        self.assertAlmostEqual(out["tie_h_error_mv"], 5.0, places=6)
        self.assertAlmostEqual(out["tie_error_mv"], 5.0, places=6)

    def test_worst_in_either_order(self):
        out = lane.tie_errors({"pad_l": 0.3000, "refl_l": 0.3350, "pad_h": 0.8651, "refh_h": 0.8650})
        self.assertAlmostEqual(out["tie_error_mv"], 35.0, places=6)
        self.assertAlmostEqual(out["tie_h_error_mv"], 0.1, places=6)

    def test_missing_probe_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "refh_h"):
            lane.tie_errors({"pad_l": 0.3, "refl_l": 0.3, "pad_h": 0.9})

    def test_break_before_make_and_read_after_settling(self):
        deck = lane.tie_deck(1.2)

        def points(source):
            line = next(l for l in deck.splitlines() if l.startswith(source + " "))
            words = [float(w) for w in line[line.index("pwl(") + 4:line.rindex(")")].split()]
            return list(zip(words[::2], words[1::2]))

        high, low = points("vtieh_src"), points("vtiel_src")
        h_off = next(t for t, v in high if v < 0.6)
        l_on = next(t for t, v in low if v > 0.6)
        l_off = next(t for t, v in low if t > l_on and v < 0.6)
        h_on = next(t for t, v in high if t > h_off and v > 0.6)
        self.assertLess(h_off, l_on - lane.TIE_GAP / 2)
        self.assertLess(l_off, h_on - lane.TIE_GAP / 2)
        reads = dict(re.findall(r"\.meas tran (\w+) find v\(\w+\) at=(\S+)", deck))
        self.assertAlmostEqual(float(reads["pad_l"]) - l_on, lane.TIE_SETTLE, delta=0.1e-9)
        self.assertAlmostEqual(float(reads["refh_h"]) - h_on, lane.TIE_SETTLE, delta=0.1e-9)
        self.assertIn(" tieh tiel refh refl ", deck)


class TransmitReset(unittest.TestCase):
    def setUp(self):
        self.saved = lane.simulate
        self.levels = {}

    def tearDown(self):
        lane.simulate = self.saved

    def fake(self, env, name, body, expect, shunt=True):
        self.assertFalse(shunt)
        return {"txp_reset": self.levels[name]}, name

    def test_worse_stopped_clock_in_either_order(self):
        lane.simulate = self.fake
        for low, high in ((0.0021, 1.19), (1.19, 0.0021)):
            self.levels = {"tx_reset_0": low, "tx_reset_1": high}
            self.assertAlmostEqual(lane.measure_tx_reset({"vdd": 1.2}), 1190.0, places=6)

    def test_level_below_ground_counts(self):
        lane.simulate = self.fake
        self.levels = {"tx_reset_0": -0.004, "tx_reset_1": 0.001}
        self.assertAlmostEqual(lane.measure_tx_reset({"vdd": 1.2}), 4.0, places=6)

    def test_deck_holds_the_clock_and_sets_every_data_input(self):
        for level in (0, 1):
            deck = lane.tx_reset_deck(1.2, level).splitlines()
            ramp = f"pwl(0 0 {lane.RAMP:.4e} 1.2)"
            clocks = {l.split()[0]: " ".join(l.split()[3:]) for l in deck if l.startswith(("vck ", "vckb "))}
            self.assertEqual(clocks["vck"], ramp if level else "dc 0")
            self.assertEqual(clocks["vckb"], "dc 0" if level else ramp)
            for net in ("rst", "d0", "d1", "d2", "d3"):
                self.assertIn(f"v{net} {net} 0 {ramp}", deck)
            self.assertIn("xmux21 e0 e1 ck ckb rst s vddl 0 tx_mux21", deck)
            self.assertFalse(any(l.startswith(("vck_src", "vckb_src")) for l in deck))


class LadderBench(unittest.TestCase):
    def setUp(self):
        self.saved = lane.measure_ladder

    def tearDown(self):
        lane.measure_ladder = self.saved

    def figures(self, monotonic):
        levels = [0.3 + 0.0027 * k for k in range(64)]
        lane.measure_ladder = lambda env: {"vmid": 0.6012, "refh_level": levels, "ladder_settle": 43e-9,
                                           "ladder_tau": 14e-9, "ladder_step": 1, "ladder_monotonic": monotonic}
        return lane.ladder_figures({"vdd": 1.2})

    def test_known_ladder(self):
        out = self.figures(True)
        self.assertAlmostEqual(out["ladder_lsb_mv"], 2.7, places=6)
        self.assertAlmostEqual(out["vmid_error_mv"], 1.2, places=6)
        self.assertAlmostEqual(out["ladder_settle_ns"], 43.0, places=6)
        self.assertEqual(out["ladder_monotonic"], 1)
        self.assertEqual(set(lane.LADDER_FIGURES) - set(out), set())

    def test_non_monotonic_prints_zero(self):
        self.assertEqual(self.figures(False)["ladder_monotonic"], 0)


class LeastSquares(unittest.TestCase):
    def test_known_line_in_either_order(self):
        pairs = [(1e-9, 0.003), (2e-9, 0.001), (3e-9, -0.001)]
        for order in (pairs, pairs[::-1]):
            mean, slope = lane.least_squares(order, "same x")
            self.assertAlmostEqual(mean, 0.001, places=12)
            self.assertAlmostEqual(slope, -2e6, delta=1e-3)

    def test_one_x_fails_with_its_message(self):
        with self.assertRaisesRegex(lane.BenchError, "same x"):
            lane.least_squares([(1.0, 2.0), (1.0, 3.0)], "same x")


class Prbs(unittest.TestCase):
    def test_period_and_balance(self):
        bits = lane.prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)

    def test_longest_run(self):
        bits = lane.prbs7(127) * 2
        run = best = 1
        for a, b in zip(bits, bits[1:]):
            run = run + 1 if a == b else 1
            best = max(best, run)
        self.assertEqual(best, 7)


class Codes(unittest.TestCase):
    def test_trim_code_sign_and_magnitude(self):
        self.assertEqual(lane.trim_code(0), 0)
        self.assertEqual(lane.trim_code(5), 5)
        self.assertEqual(lane.trim_code(-5), 37)
        self.assertEqual(lane.bits_of(lane.trim_code(-5), 6), [1, 0, 1, 0, 0, 1])
        self.assertEqual(lane.trim_code(-31), 63)

    def test_trim_code_beyond_range_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.trim_code(32)

    def test_bits_of(self):
        self.assertEqual(lane.bits_of(6, 4), [0, 1, 1, 0])


class Figures(unittest.TestCase):
    def test_number_lines_only(self):
        self.assertEqual(lane.figure("q                   =   -2.12588e-14 from=  1e-09"), ("q", -2.12588e-14))
        self.assertEqual(lane.figure("eye_mv = 64.8"), ("eye_mv", 64.8))
        self.assertIsNone(lane.figure("corner = tt"))
        self.assertIsNone(lane.figure("state_l = error"))
        self.assertIsNone(lane.figure("Total analysis time (seconds) = 3.4"))


class Waveforms(Folder):
    def test_reads_columns_by_name(self):
        path = write(self.folder, "w.txt", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4.5\n 2e-9 5 6\n")
        wave = lane.read_waveform(path)
        self.assertEqual(wave["scale"], [0.0, 1e-9, 2e-9])
        self.assertEqual(wave["v(b)"], [2.0, 4.5, 6.0])

    def test_missing_file_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.read_waveform(os.path.join(self.folder, "none.txt"))

    def test_garbled_value_fails(self):
        path = write(self.folder, "w.txt", "time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
        with self.assertRaises(lane.BenchError):
            lane.read_waveform(path)

    def test_short_row_fails(self):
        path = write(self.folder, "w.txt", "time v(a) v(b)\n0 1 2\n1e-9 3\n2e-9 3 4\n")
        with self.assertRaises(lane.BenchError):
            lane.read_waveform(path)

    def test_scale_going_back_fails(self):
        path = write(self.folder, "w.txt", "time v(a)\n0 1\n2e-9 3\n1e-9 3\n")
        with self.assertRaises(lane.BenchError):
            lane.read_waveform(path)

    def test_missing_column_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.column(wave_of({"time": [0, 1], "v(a)": [0, 1]}), "v(b)")

    def test_value_outside_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.value_at([0.0, 1.0], [0.0, 1.0], 1.5)

    def test_crossings_direction_and_time(self):
        scale = [0.0, 1.0, 2.0, 3.0]
        found = lane.crossings(scale, [0.0, 1.0, 1.0, 0.0], 0.25)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 0.25)
        self.assertEqual(found[0][1], 1)
        self.assertAlmostEqual(found[1][0], 2.75)
        self.assertEqual(found[1][1], -1)


class StepResponse(unittest.TestCase):
    # driver crosses 0.6 V at 1.05 ns; the node rises 0.5 V with 20 ps from `delay` after that
    CROSS, AMPLITUDE, TAU = 1.05e-9, 0.5, 20e-12

    def wave(self, amplitude=AMPLITUDE, falling=False, delay=30e-12):
        start = self.CROSS + delay
        times = [k * 1e-12 for k in range(5001)]
        drive = [ramp(t, 1.0e-9, 1.1e-9, 0.0, 1.2) for t in times]
        if falling:
            drive = [1.2 - v for v in drive]
        node = [0.3 + (amplitude * (1 - math.exp(-(t - start) / self.TAU)) if t > start else 0.0) for t in times]
        return wave_of({"time": times, "v(txp)": drive, "v(pad)": node})

    def index(self, t):
        """Sample of a response at t from the driver's crossing."""
        return round((t - lane.STEP_T0) / lane.STEP_DT)

    def test_starts_before_the_crossing(self):
        self.assertAlmostEqual(lane.STEP_T0, -200e-12)
        r = lane.step_response(self.wave(), "v(pad)", "v(txp)", 1, 0.5e-9, 4.9e-9, 0.6)
        self.assertEqual(len(r), lane.STEP_COUNT)
        self.assertAlmostEqual(lane.STEP_T0 + (lane.STEP_COUNT - 1) * lane.STEP_DT, 3.5e-9)
        self.assertEqual(r[0], 0.0)
        self.assertAlmostEqual(r[self.index(0.0)], 0.0, delta=1e-9)
        self.assertAlmostEqual(r[self.index(30e-12)], 0.0, delta=1e-9)
        self.assertAlmostEqual(r[self.index(50e-12)], self.AMPLITUDE * (1 - math.exp(-1)), delta=2e-3)
        self.assertAlmostEqual(r[-1], self.AMPLITUDE, delta=1e-4)

    def test_node_moving_ahead_of_the_crossing_is_kept(self):
        r = lane.step_response(self.wave(delay=-50e-12), "v(pad)", "v(txp)", 1, 0.5e-9, 4.9e-9, 0.6)
        self.assertAlmostEqual(r[self.index(-60e-12)], 0.0, delta=1e-9)
        self.assertAlmostEqual(r[self.index(0.0)], self.AMPLITUDE * (1 - math.exp(-2.5)), delta=2e-3)

    def test_half_amplitude_reads_half(self):
        r = lane.step_response(self.wave(0.25), "v(pad)", "v(txp)", 1, 0.5e-9, 4.9e-9, 0.6)
        self.assertAlmostEqual(r[-1], 0.25, delta=1e-4)

    def test_falling_edge_found(self):
        r = lane.step_response(self.wave(falling=True), "v(pad)", "v(txp)", -1, 0.5e-9, 4.9e-9, 0.6)
        self.assertAlmostEqual(r[self.index(50e-12)], self.AMPLITUDE * (1 - math.exp(-1)), delta=2e-3)

    def test_wrong_edge_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.step_response(self.wave(), "v(pad)", "v(txp)", -1, 0.5e-9, 4.9e-9, 0.6)

    def test_window_into_next_step_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.step_response(self.wave(), "v(pad)", "v(txp)", 1, 0.5e-9, 3.0e-9, 0.6)

    def test_no_room_for_the_lead_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.step_response(self.wave(), "v(pad)", "v(txp)", 1, 0.9e-9, 4.9e-9, 0.6)


class NodeCapacitance(unittest.TestCase):
    def test_parallel_rc_known_answer(self):
        frequency, c, r = 1e8, 450e-15, 1e9
        z = 1 / complex(1 / r, 2 * math.pi * frequency * c)
        self.assertAlmostEqual(lane.node_capacitance(frequency, z.real, z.imag), c, delta=1e-18)

    def test_inductive_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.node_capacitance(1e8, 10.0, 100.0)

    def test_zero_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.node_capacitance(1e8, 0.0, 0.0)


class SlicerInput(FakeSimulator):
    def setUp(self):
        super().setUp()
        self.figures = {"q": -1.24e-15}

    def results(self, name, body, folder):
        return dict(self.figures)

    def test_missing_charge_fails(self):
        self.figures = {}
        with self.assertRaises(lane.BenchError):
            lane.measure_slicer_input({"vdd": 1.2})

    def test_known_charge(self):
        self.assertAlmostEqual(lane.slicer_input_capacitance(-1.24e-15), 12.4e-15, delta=1e-20)
        self.assertAlmostEqual(lane.slicer_input_capacitance(-2.48e-15), 24.8e-15, delta=1e-20)

    def test_charge_of_the_wrong_sign_or_size_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.slicer_input_capacitance(1.24e-15)
        with self.assertRaises(lane.BenchError):
            lane.slicer_input_capacitance(-20e-15)

    def test_driving_capacitor_carries_no_charge(self):
        self.assertAlmostEqual(lane.measure_slicer_input({"vdd": 1.2}), 12.4e-15, delta=1e-20)
        lines = {l.split()[0]: l for l in self.decks["slicer_input"].splitlines() if l.strip()}
        pad, txp = lines["vpad"].split(), lines["vtxp"].split()
        self.assertEqual(pad[1:3], ["pad", "0"])
        self.assertEqual(txp[1:3], ["txp", "0"])
        self.assertEqual(txp[3:], pad[3:])
        self.assertIn("{vdd/2-0.05}", lines["vpad"])
        self.assertIn("2n {vdd/2+0.05}", lines["vpad"])
        self.assertEqual(sum("cap_cmim" in l for l in lines.values()), 3)


class ClampTable(unittest.TestCase):
    DV = [round(-0.45 + 0.005 * k, 6) for k in range(181)]

    def sweeps(self, slow=1e8, fast=3e5):
        off = wave_of({"v-sweep": self.DV, "i(vdv)": [-v / slow for v in self.DV]})
        on = wave_of({"v-sweep": self.DV, "i(vdv)": [-v / slow - v / fast for v in self.DV]})
        return off, on

    def test_fast_leg_is_the_difference(self):
        dv, slow, fast = lane.clamp_table(*self.sweeps())
        self.assertEqual(dv, self.DV)
        self.assertAlmostEqual(slow[-1], -0.45e-8, delta=1e-15)
        self.assertAlmostEqual(fast[0], 0.45 / 3e5, delta=1e-12)

    def test_current_away_from_vmid_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.clamp_table(*self.sweeps(slow=-1e8))
        with self.assertRaises(lane.BenchError):
            lane.clamp_table(*self.sweeps(fast=-3e5))

    def test_short_sweep_fails(self):
        off, on = self.sweeps()
        short = [wave_of({"v-sweep": w["scale"][10:-10], "i(vdv)": w["i(vdv)"][10:-10]}) for w in (off, on)]
        with self.assertRaises(lane.BenchError):
            lane.clamp_table(*short)

    def test_unequal_sweeps_fail(self):
        off, on = self.sweeps()
        on = wave_of({"v-sweep": on["scale"][1:], "i(vdv)": on["i(vdv)"][1:]})
        with self.assertRaises(lane.BenchError):
            lane.clamp_table(off, on)


class LinkDeck(FakeSimulator):
    """The link deck on a synthetic node: each driver adds a known step once its input has switched."""
    STEPS = {"sl": 0.53, "sr": 0.11, "agla": 0.012, "agra": 0.005}
    C_NODE = 450e-15

    def results(self, name, body, folder):
        first = 4e-9
        levels = {net: [(0.0, lane.LINK_START[net])] for net in self.STEPS}
        for k, (net, level, _) in enumerate(lane.LINK_STEPS):
            levels[net].append((first + k * lane.STEP_SPACING, level))

        def drive(net, t):
            level = levels[net][0][1]
            for at, new in levels[net][1:]:
                if t >= at + 50e-12:
                    level = new
                elif t > at:
                    level += (new - level) * (t - at) / 50e-12
            return level

        stop = first + len(lane.LINK_STEPS) * lane.STEP_SPACING
        times = [k * 10e-12 for k in range(int(stop / 10e-12) + 1)]
        rows = [" time v(padl) v(txpl) v(txpr) v(xagla.txp) v(xagra.txp)"]
        for t in times:
            d = {net: drive(net, t) for net in self.STEPS}
            node = 0.3 + sum(self.STEPS[net] * d[net] for net in self.STEPS)
            rows.append(f" {t:.6e} {node:.9f} {1.2 * d['sl']:.6f} {1.2 * d['sr']:.6f} "
                        f"{1.2 * d['agla']:.6f} {1.2 * d['agra']:.6f}")
        write(folder, "link.txt", "\n".join(rows) + "\n")
        omega = 2 * math.pi * lane.AC_FREQUENCY
        return {"node_real": 0.0, "node_imag": -1 / (omega * self.C_NODE)}

    def test_steps_by_name(self):
        r = lane.measure_link({"vdd": 1.2}, 130e-15)
        self.assertAlmostEqual(r["own_rise"][-1], 0.53, delta=1e-6)
        self.assertAlmostEqual(r["own_fall"][-1], -0.53, delta=1e-6)
        self.assertAlmostEqual(r["far_rise"][-1], 0.11, delta=1e-6)
        self.assertAlmostEqual(r["far_fall"][-1], -0.11, delta=1e-6)
        self.assertAlmostEqual(r["xtalk_near_rise"][-1], 0.012, delta=1e-6)
        self.assertAlmostEqual(r["xtalk_far_rise"][-1], 0.005, delta=1e-6)
        self.assertAlmostEqual(r["node_cap"], self.C_NODE, delta=1e-20)

    def test_nodes_start_at_data_levels(self):
        lane.measure_link({"vdd": 1.2}, 130e-15)
        deck = self.decks["link"]
        self.assertIn(f".ic v(padl)={{vdd/2+{lane.LINK_LEVEL}*vdd}} v(padr)={{vdd/2-{lane.LINK_LEVEL}*vdd}}", deck)
        sl = next(l for l in deck.splitlines() if l.startswith("vsl_src "))
        self.assertIn("pwl(0.0000e+00 1.2 ", sl)
        control = deck[deck.index(".control"):]
        self.assertLess(control.index("alter @vsl_src[pwl] = [ 0 0 ]"), control.index("ac lin"))


def prbs_wave(mean_l, mean_r, own_echo=0.53, far_step=0.11, vdd=1.2, stop=None, far_held=False, step=50e-12):
    """A synthetic PRBS7 front-end waveform as the clamp deck writes it: each node sits at vmid plus its
    mean (a function of time) plus its own and far drivers' shares, drivers switching in 20 ps."""
    count = int((lane.CLAMP_SKIP + lane.CLAMP_PERIODS * lane.PRBS_BITS * lane.UI) / lane.UI) + 3
    bits = {s: lane.prbs7(count, lane.SEEDS[s]) for s in "lr"}
    start = {"l": lane.CLAMP_PRBS, "r": lane.CLAMP_PRBS + lane.CLAMP_FAR_SHIFT}
    stop = stop or start["r"] + (count - 1) * lane.UI

    def level(side, t):
        if far_held and side == "r":
            return 0.0
        k = math.floor((t - start[side]) / lane.UI)
        if k < 0:
            return 0.0
        now = bits[side][min(k, count - 1)]
        before = bits[side][k - 1] if k >= 1 else 0
        into = t - start[side] - k * lane.UI
        return before + (now - before) * min(into / 20e-12, 1.0)

    columns = {n: [] for n in ("time", "v(padl)", "v(padr)", "v(vmidl)", "v(vmidr)", "v(txpl)", "v(txpr)")}
    t = 0.0
    while t <= stop + 1e-15:
        ol, orr = level("l", t), level("r", t)
        columns["time"].append(t)
        columns["v(padl)"].append(vdd / 2 + mean_l(t) + (ol - 0.5) * own_echo + (orr - 0.5) * far_step)
        columns["v(padr)"].append(vdd / 2 + mean_r(t) + (orr - 0.5) * own_echo + (ol - 0.5) * far_step)
        columns["v(vmidl)"].append(vdd / 2)
        columns["v(vmidr)"].append(vdd / 2)
        columns["v(txpl)"].append(vdd * ol)
        columns["v(txpr)"].append(vdd * orr)
        t += step
    return wave_of(columns)


def strobe(side):
    first = lane.CLAMP_PRBS + lane.CLAMP_STROBE + math.ceil(lane.CLAMP_SKIP / lane.UI) * lane.UI
    return first + (lane.CLAMP_FAR_SHIFT if side == "r" else 0.0)


class PeriodMeans(unittest.TestCase):
    def test_drifting_mean_known_answer(self):
        wave = prbs_wave(lambda t: 0.02 + 1e3 * t, lambda t: -0.03 - 2e3 * t)
        for side, (m0, slope) in (("l", (0.02, 1e3)), ("r", (-0.03, -2e3))):
            means = lane.period_means(wave, side, strobe(side), 1.2)
            self.assertEqual(len(means), lane.CLAMP_PERIODS)
            for t, m in means:
                self.assertAlmostEqual(m, m0 + slope * t, delta=1e-9)
            mean, rate = lane.drift(means)
            self.assertAlmostEqual(rate, slope, delta=1e-3)

    def test_classes_weigh_equally(self):
        # PRBS7 holds 64 ones and 63 zeros, which a plain mean would count as an offset of about 2 mV
        wave = prbs_wave(lambda t: 0.0, lambda t: 0.0)
        means = lane.period_means(wave, "l", strobe("l"), 1.2)
        plain = sum(lane.value_at(wave["scale"], wave["v(padl)"], strobe("l") + k * lane.UI) - 0.6
                    for k in range(lane.PRBS_BITS)) / lane.PRBS_BITS
        self.assertGreater(abs(plain), 1e-3)
        self.assertAlmostEqual(means[0][1], 0.0, delta=1e-9)

    def test_held_far_driver_fails(self):
        wave = prbs_wave(lambda t: 0.0, lambda t: 0.0, far_held=True)
        with self.assertRaises(lane.BenchError):
            lane.period_means(wave, "l", strobe("l"), 1.2)

    def test_strobe_on_an_edge_fails(self):
        wave = prbs_wave(lambda t: 0.0, lambda t: 0.0)
        bits = lane.prbs7(200, lane.SEEDS["l"])
        k = next(k for k in range(130, 200) if bits[k] != bits[k - 1])
        with self.assertRaises(lane.BenchError):
            lane.period_means(wave, "l", lane.CLAMP_PRBS + 10e-12 + k * lane.UI, 1.2)

    def test_short_waveform_fails(self):
        wave = prbs_wave(lambda t: 0.0, lambda t: 0.0, stop=200e-9)
        with self.assertRaises(lane.BenchError):
            lane.period_means(wave, "l", strobe("l"), 1.2)


class ClampCurrent(unittest.TestCase):
    C_S, C_C = 370e-15, 100e-15

    def node_cap(self):
        return self.C_S + self.C_C * self.C_S / (self.C_C + self.C_S)

    def test_self_capacitance_known_answer(self):
        self.assertAlmostEqual(lane.self_capacitance(self.node_cap(), self.C_C), self.C_S, delta=1e-20)
        self.assertAlmostEqual(lane.self_capacitance(448.5e-15, 90e-15), 375.9e-15, delta=0.1e-15)

    def test_self_capacitance_of_nothing_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.self_capacitance(0.0, self.C_C)
        with self.assertRaises(lane.BenchError):
            lane.self_capacitance(self.node_cap(), -1e-15)

    def test_pair_currents_both_ways(self):
        # the node equations run backwards: drifts from known currents, then currents from the drifts
        for i_l, i_r in ((2e-9, -0.5e-9), (-0.5e-9, 2e-9)):
            c, cc = self.C_S, self.C_C
            det = (c + cc) ** 2 - cc * cc
            s_l = ((c + cc) * i_l + cc * i_r) / det
            s_r = ((c + cc) * i_r + cc * i_l) / det
            got = lane.pair_currents(s_l, s_r, c, cc)
            self.assertAlmostEqual(got[0], i_l, delta=1e-15)
            self.assertAlmostEqual(got[1], i_r, delta=1e-15)

    def test_drift_needs_two_times(self):
        with self.assertRaises(lane.BenchError):
            lane.drift([(1e-7, 0.0), (1e-7, 1e-3)])
        mean, slope = lane.drift([(3e-7, 2e-3), (1e-7, 0.0)])
        self.assertAlmostEqual(mean, 1e-3, delta=1e-12)
        self.assertAlmostEqual(slope, 1e4, delta=1e-6)

    def linear(self, zero, g, errors=(-0.05, -0.02, 0.02, 0.05)):
        return [(e, -g * (e - zero)) for e in errors]

    def test_fit_known_answer(self):
        zero, tau = lane.clamp_fit(self.linear(3e-3, 90e-9), 450e-15)
        self.assertAlmostEqual(zero, 3e-3, delta=1e-9)
        self.assertAlmostEqual(tau, 5e-6, delta=1e-12)

    def test_fit_takes_the_zero_nearest_target_in_any_order(self):
        # restoring zeros at -30 and +10 mV with a pushing one between them, then the mirror image
        points = [(-0.05, 2e-9), (-0.02, -1e-9), (-0.01, 1e-9), (0.02, -0.5e-9)]
        mirror = [(-e, -i) for e, i in points]
        for pts, want in ((points, 0.01), (mirror, -0.01)):
            for order in (pts, pts[::-1], pts[2:] + pts[:2]):
                zero, _ = lane.clamp_fit(order, 450e-15)
                self.assertAlmostEqual(zero, want, delta=1e-9)

    def test_fit_of_a_pushing_clamp_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.clamp_fit(self.linear(0.0, -90e-9), 450e-15)

    def test_fit_without_zero_or_points_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.clamp_fit([(e, 1e-9) for e in (-0.05, 0.0, 0.05)], 450e-15)
        with self.assertRaises(lane.BenchError):
            lane.clamp_fit(self.linear(0.0, 90e-9)[:1], 450e-15)

    def test_fit_of_one_deck_is_its_secant(self):
        # one point each side, unequal, in both orders: zero and slope of the line through them
        for pts in ([(-0.038, 3.9e-9), (0.035, -3.4e-9)], [(0.035, -3.4e-9), (-0.038, 3.9e-9)]):
            zero, tau = lane.clamp_fit(pts, 450e-15)
            self.assertAlmostEqual(zero, -0.038 + 0.073 * 3.9 / 7.3, delta=1e-12)
            self.assertAlmostEqual(tau, 450e-15 * 0.073 / 7.3e-9, delta=1e-15)

    def test_dc_prediction_averages_four_levels(self):
        dv = [round(-0.45 + 0.005 * k, 6) for k in range(181)]
        linear = [-50e-9 * v for v in dv]
        self.assertAlmostEqual(lane.data_averaged_current(dv, linear, 0.53, 0.11, 0.02), -1e-9, delta=1e-15)
        # a clamp that pushes only below -0.25 V sees one of the four levels
        below = [1e-9 if v < -0.25 else 0.0 for v in dv]
        self.assertAlmostEqual(lane.data_averaged_current(dv, below, 0.53, 0.11, 0.0), 0.25e-9, delta=1e-15)
        self.assertAlmostEqual(lane.data_averaged_current(dv, below, 0.53, 0.11, 0.08), 0.0, delta=1e-15)
        with self.assertRaises(lane.BenchError):
            lane.data_averaged_current(dv, linear, 0.53, 0.11, 0.2)


class ClampDataTable(unittest.TestCase):
    def test_points_sorted_by_error_whatever_their_order(self):
        points = {"p20": (0.017, -1.8e-9), "m20": (-0.02, 2.2e-9), "p50": (0.045, -4.2e-9), "m50": (-0.049, 4.4e-9)}
        for order in (list(points.items()), list(points.items())[::-1]):
            errors, currents = lane.clamp_data_table(dict(order))
            self.assertEqual(errors, [-0.049, -0.02, 0.017, 0.045])
            self.assertEqual(currents, [4.4e-9, 2.2e-9, -1.8e-9, -4.2e-9])

    def test_two_points_at_one_error_fail(self):
        with self.assertRaises(lane.BenchError):
            lane.clamp_data_table({"p20": (0.02, -1e-9), "m20": (0.02, 1e-9)})

    def test_one_point_or_none_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.clamp_data_table({"p20": (0.02, -1e-9)})
        with self.assertRaises(lane.BenchError):
            lane.clamp_data_table({})

    def test_point_not_finite_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.clamp_data_table({"p20": (0.02, float("nan")), "m20": (-0.02, 1e-9)})


def deck_expression(deck, source, index):
    """The index-th brace expression of a source line of a characterisation deck, continuation
    lines joined."""
    with open(os.path.join(lane.CHARACTERISATION, deck + ".sp")) as text:
        lines = text.read().replace("\n+", " ").splitlines()
    line = next(l for l in lines if l.startswith(source + " "))
    return re.findall(r"\{([^}]*)\}", line)[index]


def evaluate(expression, parameters, vdd=1.2):
    expression = re.sub(r"(\d)n\b", r"\1e-9", re.sub(r"(\d)p\b", r"\1e-12", expression))
    return eval(expression, {}, dict(parameters, vdd=vdd))


def run_stimulus(folder, include, parameters, sources, stop):
    """Runs ngspice on a deck of bare sources and resistors with one of the characterisation decks'
    stimulus blocks, and returns the sources' nets as a waveform."""
    write(folder, "params.spice", lane.parameter_lines("stimulus", parameters))
    nets = [name[1:-4] for name in sources]
    lines = ["stimulus", ".param vdd=1.2", ".csparam vdd={vdd}", ".include params.spice"]
    lines += [f"{name} {net} 0 dc 0\nr{net} {net} 0 1k" for name, net in zip(sources, nets)]
    lines += [f".include {os.path.join(lane.CHARACTERISATION, include)}", ".control",
              f"tran 10p {stop:.6g}", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata stimulus.txt " + " ".join(f"v({n})" for n in nets), ".endc", ".end"]
    write(folder, "stimulus.sp", "\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "stimulus.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError("ngspice failed on the stimulus deck: " + done.stdout[-500:] + done.stderr[-500:])
    return lane.read_waveform(os.path.join(folder, "stimulus.txt"))


class ClampDeck(Folder):
    def test_ties_and_reference_levels(self):
        p = lane.clamp_prbs_parameters(137e-15, 0.53, 0.11, (0.02, -0.05))
        self.assertAlmostEqual(evaluate(deck_expression("clamp_prbs", "vrefhl", 0), p), 0.6 + 0.265, delta=1e-12)
        self.assertAlmostEqual(evaluate(deck_expression("clamp_prbs", "vrefll", 0), p), 0.6 - 0.3, delta=1e-12)
        self.assertAlmostEqual(evaluate(deck_expression("clamp_prbs", "vreflr", 0), p), 0.6 - 0.37, delta=1e-12)
        self.assertAlmostEqual(evaluate(deck_expression("clamp_prbs", "vrefll", 4), p), 0.6 - 0.265, delta=1e-12)
        self.assertAlmostEqual(evaluate(deck_expression("clamp_prbs", "vrefll", 1), p), lane.CLAMP_RELEASE + 0.5e-9,
                               delta=1e-18)
        self.assertAlmostEqual(evaluate(deck_expression("clamp_prbs", "vtiell_src", 1), p), lane.CLAMP_RELEASE,
                               delta=1e-18)
        self.assertEqual(p["cnode"], 137e-15)

    def test_each_die_runs_its_own_prbs7_half_a_ui_apart(self):
        p = lane.clamp_prbs_parameters(137e-15, 0.53, 0.11, (0.0, 0.0))
        count = int((lane.CLAMP_SKIP + lane.CLAMP_PERIODS * lane.PRBS_BITS * lane.UI) / lane.UI) + 3
        self.assertEqual(p["bits"], count)
        self.assertAlmostEqual(p["t_stop"], lane.CLAMP_PRBS + lane.CLAMP_FAR_SHIFT + (count - 1) * lane.UI,
                               delta=1e-18)
        wave = run_stimulus(self.folder, "prbs7_drivers.spice", p, ["vsl_src", "vsr_src"], p["t_stop"])
        for side, start in (("l", lane.CLAMP_PRBS), ("r", lane.CLAMP_PRBS + lane.CLAMP_FAR_SHIFT)):
            net = wave[f"v(s{side})"]
            want = lane.prbs7(count, lane.SEEDS[side])
            got = [1 if lane.value_at(wave["scale"], net, start + (k + 0.5) * lane.UI) > 0.6 else 0
                   for k in range(count - 1)]
            self.assertEqual(got, want[:count - 1])
            self.assertEqual(lane.value_at(wave["scale"], net, start - 0.1e-9), 0.0)

            # each change is a 50 ps ramp from the bit boundary
            first = next(k for k, b in enumerate(want) if b)
            t = start + first * lane.UI
            self.assertAlmostEqual(lane.value_at(wave["scale"], net, t), 0.0, delta=1e-6)
            self.assertAlmostEqual(lane.value_at(wave["scale"], net, t + 25e-12), 0.6, delta=1e-6)
            self.assertAlmostEqual(lane.value_at(wave["scale"], net, t + 50e-12), 1.2, delta=1e-6)


class DataShiftDeck(Folder):
    CH = {"own_rise": [0.0, 0.53], "far_rise": [0.0, 0.11], "cnode": 137e-15, "ev_edge": (54e-12, 76e-12),
          "ev_width": 530e-12}

    def test_levels_and_driver_leads(self):
        p = lane.data_shift_parameters(self.CH)
        self.assertAlmostEqual(evaluate(deck_expression("data_shift", "vrefll", 0), p), 0.6 - 0.32, delta=1e-12)
        self.assertAlmostEqual(evaluate(deck_expression("data_shift", "vrefhr", 0), p), 0.6 + 0.265, delta=1e-12)
        wave = run_stimulus(self.folder, "prbs7_drivers.spice", p, ["vsl_src", "vsr_src"], p["t_stop"])
        for side, lead in (("l", lane.SHIFT_OWN_LEAD), ("r", lane.SHIFT_FAR_LEAD)):
            net = wave[f"v(s{side})"]
            bits = lane.prbs7(lane.SHIFT_BITS, lane.SEEDS[side])
            for k, bit in enumerate(bits):
                # the driver's input is half way through its change 25 ps after the boundary, and the
                # strobe that follows sits lead + 25 ps later
                boundary = lane.SHIFT_DATA + (k + 1) * lane.UI - lead - 0.05e-9
                self.assertEqual(lane.value_at(wave["scale"], net, boundary + 0.5e-9) > 0.6, bool(bit), (side, k))
            self.assertEqual(lane.value_at(wave["scale"], net, lane.SHIFT_DATA), 0.0)

    def test_pulses_as_the_lane_bench_writes_them(self):
        p = lane.data_shift_parameters(self.CH)
        first = lane.SHIFT_RELEASE - 0.7e-9 - 3 * lane.PERIOD
        want = pwl_points("v " + lane.ev_pwl(first, p["t_stop"], self.CH["ev_edge"], 530e-12, 1.2), "v")
        with open(os.path.join(lane.CHARACTERISATION, "data_shift.sp")) as text:
            lines = text.read().replace("\n+", " ").splitlines()
        line = next(l for l in lines if l.startswith("vev0 "))
        words = re.findall(r"\{([^}]*)\}|(?<![{\w.])(0)(?![\w.])", line[line.index("pwl(") + 4:line.index(")")])
        values = [evaluate(a, p) if a else 0.0 for a, _ in words]
        period = evaluate(line.split("r={")[1].rstrip("}"), p)
        got = list(zip(values[::2], values[1::2]))
        self.assertAlmostEqual(period, got[1][0], delta=1e-18)
        for k in range(3):
            for (t, v) in got[1:8]:
                self.assertAlmostEqual(level_at(want, t + k * lane.PERIOD), v, delta=1e-3)

    def test_pulse_without_room_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.data_shift_parameters(dict(self.CH, ev_width=100e-12))


class TimingWords(Folder):
    def test_words_of_four_bits_from_the_seed(self):
        p = {"t_words": 11.7e-9, "word_period": 4e-9, "words": 20, "seed": lane.TIMING_SEED, "edge": 50e-12}
        wave = run_stimulus(self.folder, "prbs7_words.spice", p, [f"vd{j}_src" for j in range(4)], 95e-9)
        bits = lane.prbs7(80, lane.TIMING_SEED)
        for k in range(20):
            for j in range(4):
                t = 11.7e-9 + 4e-9 * k + 2e-9
                self.assertEqual(lane.value_at(wave["scale"], wave[f"v(d{j})"], t) > 0.6, bool(bits[4 * k + j]),
                                 (k, j))
        self.assertEqual(max(wave["v(d0)"][:lane.bisect_left(wave["scale"], 11.7e-9)]), 0.0)


class ClampBench(FakeDeck):
    """The clamp decks on synthetic nodes whose means drift as known currents drive them."""
    C_S, C_C = 370e-15, 100e-15

    def setUp(self):
        super().setUp()
        self.currents = {}
        self.slopes = {}
        self.garble = False

    def results(self, name, parameters, folder):
        mv = int(name.split("_")[-1])
        self.assertEqual((parameters["error_l"], parameters["error_r"]), (mv * 1e-3, -mv * 1e-3))
        i_l, i_r = self.currents[mv]
        c, cc = self.C_S, self.C_C
        det = (c + cc) ** 2 - cc * cc
        s_l = ((c + cc) * i_l + cc * i_r) / det
        s_r = ((c + cc) * i_r + cc * i_l) / det
        self.slopes[mv] = (s_l, s_r)
        wave = prbs_wave(lambda t: mv * 1e-3 + s_l * t, lambda t: -mv * 1e-3 + s_r * t, step=100e-12)
        names = [n for n in wave if n != "scale"]
        rows = [" " + " ".join(names)]
        for k in range(len(wave["scale"])):
            rows.append(" " + " ".join(f"{wave[n][k]:.10e}" for n in names))
        if self.garble:
            rows[40] = rows[40].replace("e", "x", 1)
        write(folder, "clamp.txt", "\n".join(rows) + "\n")
        return {}

    def ch(self):
        node_cap = self.C_S + self.C_C * self.C_S / (self.C_C + self.C_S)
        return {"node_cap": node_cap, "cnode": 137e-15, "own_rise": [0.0, 0.53], "far_rise": [0.0, 0.11]}

    def test_known_currents_by_tag(self):
        self.assertEqual(lane.CLAMP_ERRORS, (0.02,))
        self.currents = {20: (-3e-9, 1.2e-9)}
        points = lane.measure_clamp_prbs({"vdd": 1.2, "bond_cc": self.C_C}, self.ch())
        self.assertEqual(sorted(points), ["m20", "p20"])
        self.assertEqual(sorted(points), sorted(lane.CLAMP_TAGS))
        for tag, want in (("p20", -3e-9), ("m20", 1.2e-9)):
            self.assertAlmostEqual(points[tag][1], want, delta=1e-13)
        middle = {s: strobe(s) + (lane.CLAMP_PERIODS * lane.PRBS_BITS - 1) * lane.UI / 2 for s in "lr"}
        self.assertAlmostEqual(points["p20"][0], 0.02 + self.slopes[20][0] * middle["l"], delta=2e-5)
        self.assertAlmostEqual(points["m20"][0], -0.02 + self.slopes[20][1] * middle["r"], delta=2e-5)

    def test_garbled_waveform_fails(self):
        self.currents = {20: (-3e-9, 1.2e-9)}
        self.garble = True
        with self.assertRaises(lane.BenchError):
            lane.measure_clamp_prbs({"vdd": 1.2, "bond_cc": self.C_C}, self.ch())

    def test_figures_beside_the_dc_prediction(self):
        points = {"m20": (-0.02, 3.6e-9), "p20": (0.018, -3.2e-9)}
        dv = [round(-0.45 + 0.005 * k, 6) for k in range(181)]
        out = lane.clamp_figures(points, dv, [-20e-9 * v for v in dv], 0.53, 0.11, 400e-15)
        self.assertAlmostEqual(out["clamp_prbs_wander_mv"], -0.02e3 + 38 * 3.6 / 6.8, delta=1e-6)
        self.assertAlmostEqual(out["clamp_prbs_tau_us"], 400e-15 / (6.8e-9 / 0.038) * 1e6, delta=1e-6)
        self.assertAlmostEqual(out["clamp_dc_tau_us"], 20.0, delta=1e-6)
        self.assertAlmostEqual(out["clamp_dc_i_p20_na"], -0.36, delta=1e-6)
        self.assertAlmostEqual(out["clamp_e_m20_mv"], -20.0, delta=1e-9)
        self.assertEqual(out["missing"], {})
        self.assertEqual(sorted(k for k in out if k in lane.MODEL_FIGURES), sorted(k for k in out if k != "missing"))

    def test_prediction_without_zero_is_named_and_a_clamp_without_zero_fails(self):
        points = {"m50": (-0.05, 4e-9), "m20": (-0.02, 1.6e-9), "p20": (0.02, -1.6e-9), "p50": (0.05, -4e-9)}
        dv = [round(-0.45 + 0.005 * k, 6) for k in range(181)]
        pushing = [-2e-9] * len(dv)
        out = lane.clamp_figures(points, dv, pushing, 0.53, 0.11, 400e-15)
        self.assertEqual(sorted(out["missing"]), ["clamp_dc_tau_us", "clamp_dc_wander_mv"])
        self.assertNotIn("clamp_dc_wander_mv", out)
        self.assertAlmostEqual(out["clamp_prbs_tau_us"], 5.0, delta=1e-6)
        with self.assertRaises(lane.BenchError):
            lane.clamp_figures({k: (e, -2e-9) for k, (e, _) in points.items()}, dv, pushing, 0.53, 0.11, 400e-15)


class Ladder(unittest.TestCase):
    LSB = 1.2 * 0.14 / 63

    def log(self, skip=None, garble=None):
        lines = ["Doing analysis at TEMP = 27"]
        for code in range(64):
            if code == skip:
                continue
            high = 0.6 + 0.192 + code * self.LSB
            low = 0.6 - 0.192 - code * self.LSB
            text = f"ladder_level {code} {high:.6f} {low:.6f} 0.6"
            lines.append(text.replace(f"{high:.6f}", "nan?") if code == garble else text)
        return "\n".join(lines)

    def test_levels_by_code(self):
        high, low, mid = lane.ladder_levels(self.log())
        self.assertAlmostEqual(high[0], 0.792, delta=1e-6)
        self.assertAlmostEqual(low[63] - low[0], -63 * self.LSB, delta=1e-5)
        self.assertEqual(mid[5], 0.6)

    def test_missing_code_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.ladder_levels(self.log(skip=17))

    def test_garbled_line_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.ladder_levels(self.log(garble=3))

    def test_monotonic_flag(self):
        high, low, _ = lane.ladder_levels(self.log())
        self.assertTrue(lane.ladder_monotonic(high, low))
        # a RefH code buffer one pin off swaps codes 16 to 31 with 48 to 63; RefL likewise
        swapped = [high[c ^ 32] if 16 <= c % 32 else high[c] for c in range(64)]
        self.assertFalse(lane.ladder_monotonic(swapped, low))
        self.assertFalse(lane.ladder_monotonic(high, [low[c ^ 32] if 16 <= c % 32 else low[c] for c in range(64)]))
        # equal neighbours are not monotonic either
        self.assertFalse(lane.ladder_monotonic(high[:10] + [high[9]] + high[11:], low))

    def step(self, tau, kick=0.0, size=1.0, sign=1):
        """One-LSB step at 10 ns: first order with tau, plus a kick of kick LSB decaying with tau."""
        times = [k * 0.1e-9 for k in range(2001)]
        final = 0.8 + sign * size * self.LSB
        values = []
        for t in times:
            if t < 10e-9:
                values.append(0.8)
            else:
                values.append(final - sign * (size + kick) * self.LSB * math.exp(-(t - 10e-9) / tau))
        return times, values

    def test_first_order_known_answer(self):
        settle, tau, step = lane.settling(*self.step(10e-9), 10e-9, self.LSB)
        self.assertAlmostEqual(tau, 10e-9, delta=0.2e-9)
        self.assertAlmostEqual(settle, 10e-9 * math.log(2), delta=0.2e-9)
        self.assertAlmostEqual(step, 1.0, delta=0.01)

    def test_kick_lengthens_settling_not_tau(self):
        settle, tau, _ = lane.settling(*self.step(10e-9, kick=7.0, sign=-1), 10e-9, self.LSB)
        self.assertAlmostEqual(tau, 10e-9, delta=0.2e-9)
        self.assertAlmostEqual(settle, 10e-9 * math.log(16), delta=0.2e-9)

    def test_larger_step_reported(self):
        settle, tau, step = lane.settling(*self.step(10e-9, size=3.0), 10e-9, self.LSB)
        self.assertAlmostEqual(step, 3.0, delta=0.03)
        self.assertAlmostEqual(tau, 10e-9, delta=0.2e-9)
        self.assertAlmostEqual(settle, 10e-9 * math.log(6), delta=0.2e-9)

    def test_no_step_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.settling(*self.step(10e-9, size=0.2), 10e-9, self.LSB)

    def test_unsettled_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.settling(*self.step(100e-9), 10e-9, self.LSB)

    def test_slower_line_either_way(self):
        high = [0.79 + k * self.LSB for k in range(64)]
        low = [0.41 - k * self.LSB for k in range(64)]
        times, fast = self.step(5e-9)
        _, slow = self.step(12e-9, sign=-1)
        for h, l in ((fast, slow), (slow, fast)):
            wave = wave_of({"time": times, "v(refh)": h, "v(refl)": l})
            settle, tau, step = lane.slower_line(wave, high, low)
            self.assertAlmostEqual(step, 1.0, delta=0.01)
            self.assertAlmostEqual(tau, 12e-9, delta=0.3e-9)
            self.assertAlmostEqual(settle, 12e-9 * math.log(2), delta=0.3e-9)


class TrimTable(unittest.TestCase):
    def linear(self):
        # 1 mV at zero, +2 mV a step in sign 0 and -3 mV a step in sign 1
        return {t: 1e-3 + (2e-3 if t > 0 else 3e-3) * t for t in lane.measured_trims()}

    def test_linear_trim_filled_exactly(self):
        table = lane.trim_table(self.linear())
        self.assertEqual(len(table), 64)
        self.assertAlmostEqual(table[0], 1e-3)
        self.assertAlmostEqual(table[7], 15e-3)
        self.assertAlmostEqual(table[32 + 7], -20e-3)
        self.assertAlmostEqual(table[63], 1e-3 - 93e-3)
        self.assertEqual(table[32], table[0])

    def test_interpolates_between_measured_magnitudes(self):
        table = lane.trim_table({0: 0.0, 1: 20e-3, 31: 50e-3, -1: -1e-3, -31: -31e-3})
        self.assertAlmostEqual(table[2], 21e-3)
        self.assertAlmostEqual(table[16], 35e-3)
        self.assertAlmostEqual(table[32 + 16], -16e-3)

    def test_missing_end_fails(self):
        measured = self.linear()
        del measured[-31]
        with self.assertRaises(lane.BenchError):
            lane.trim_table(measured)

    def test_figures(self):
        figures = lane.trim_figures({s: lane.trim_table(self.linear()) for s in lane.SLICERS})
        self.assertAlmostEqual(figures["offset_n0_mv"], 1.0)
        self.assertAlmostEqual(figures["trim_up_p1_mv"], 62.0)
        self.assertAlmostEqual(figures["trim_down_p1_mv"], 93.0)
        self.assertAlmostEqual(figures["trim_lsb_down_n1_mv"], 3.0)


class OffsetSearch(unittest.TestCase):
    def test_bisection_finds_known_threshold(self):
        for true in (7.3e-3, -41.7e-3):
            bracket = (-lane.OFFSET_BRACKET, lane.OFFSET_BRACKET, False, False)
            for _ in range(lane.OFFSET_ROUNDS):
                level = (bracket[0] + bracket[1]) / 2
                bracket = lane.narrow(bracket, level, level > true)
            self.assertAlmostEqual(lane.threshold(bracket, "test"), true, delta=0.25e-3)

    def test_threshold_beyond_bracket_fails(self):
        bracket = (-lane.OFFSET_BRACKET, lane.OFFSET_BRACKET, False, False)
        for _ in range(lane.OFFSET_ROUNDS):
            bracket = lane.narrow(bracket, (bracket[0] + bracket[1]) / 2, False)
        with self.assertRaises(lane.BenchError):
            lane.threshold(bracket, "test")

    def deck_wave(self, decided, undecided=None, kick=0.0):
        """Latch outputs that hold each group's decision from its start on, and reference lines off
        their DC levels by kick."""
        groups = len(decided)
        times = [k * 10e-12 for k in range(int((lane.FIRST_GROUP + (groups + 1) * lane.GROUP) / 10e-12))]
        columns = {"time": times}
        for s in lane.SLICERS:
            # each decision reaches the latch 0.4 ns after its evaluation edge
            changes = [lane.segment_times(g, s)[1] + 0.4e-9 for g in range(groups)]
            values = []
            for t in times:
                g = max(0, sum(1 for c in changes if c <= t) - 1)
                values.append(0.6 if (s, g) == undecided else (1.2 if decided[g][s] else 0.0))
            columns[f"v(q{s})"] = values
        columns["v(refh)"] = [0.87 + kick] * len(times)
        columns["v(refl)"] = [0.33 - kick] * len(times)
        return wave_of(columns)

    def test_decisions_read_from_latches(self):
        decided = [{"n0": True, "n1": False, "p0": False, "p1": True}, {"n0": False, "n1": True, "p0": True, "p1": False}]
        wave = self.deck_wave(decided)
        for g in (0, 1):
            self.assertEqual({s: lane.decision(wave, 1.2, g, s) for s in lane.SLICERS}, decided[g])

    def test_undecided_latch_fails(self):
        wave = self.deck_wave([{s: True for s in lane.SLICERS}] * 2, undecided=("p0", 1))
        with self.assertRaises(lane.BenchError):
            lane.decision(wave, 1.2, 1, "p0")

    def test_line_excess_by_kind(self):
        wave = self.deck_wave([{s: True for s in lane.SLICERS}] * 2, kick=15e-3)
        self.assertAlmostEqual(lane.line_excess(wave, (0.87, 0.33), 1, "n1"), 15e-3)
        self.assertAlmostEqual(lane.line_excess(wave, (0.87, 0.33), 1, "p0"), -15e-3)

    def kick_groups(self, follows=True):
        trims = [0, 5]
        decided = [{s: False for s in lane.SLICERS}]
        for _ in trims:
            for k in range(lane.KICK_GROUPS):
                decided.append({s: bool(k % 2) == follows for s in lane.SLICERS})
        return trims, self.deck_wave(decided, kick=9e-3)

    def test_settled_kick(self):
        trims, wave = self.kick_groups()
        kick = lane.settled_kick(wave, 1.2, (0.87, 0.33), trims)
        self.assertAlmostEqual(kick["n0", 5], 9e-3)
        self.assertAlmostEqual(kick["p1", 0], -9e-3)

    def test_kick_needs_the_slicer_to_follow(self):
        trims, wave = self.kick_groups(follows=False)
        with self.assertRaises(lane.BenchError):
            lane.settled_kick(wave, 1.2, (0.87, 0.33), trims)

    def test_deck_holds_levels_at_evaluation(self):
        groups = [(0, {s: 0.0 for s in lane.SLICERS}), (-8, {"n0": 2e-3, "n1": -3e-3, "p0": 4e-3, "p1": 0.0})]
        deck = lane.offset_deck(1.2, (0.867, 0.333), 0.53e-9, groups)
        pad = next(l for l in deck.splitlines() if l.startswith("vpad "))
        words = pad[pad.index("(") + 1:pad.rindex(")")].split()
        points = [(float(words[i][:-1]) * 1e-12, float(words[i + 1])) for i in range(0, len(words), 2)]
        for slicer, level in (("n0", 0.869), ("n1", 0.864), ("p0", 0.337), ("p1", 0.333)):
            _, edge, _ = lane.segment_times(1, slicer)
            held = [v for t, v in points if t <= edge][-1]
            self.assertAlmostEqual(held, level, delta=1e-6)
        sign = next(l for l in deck.splitlines() if l.startswith("vtn1_5_src"))
        self.assertIn(f"{(lane.FIRST_GROUP + lane.GROUP):.4e} 0 ", sign)


class EvaluationEdge(FakeDeck):
    """The delay deck's edges: code k delays ck0 by 1.2 ns + 70 ps k from the input clock, ck1 by
    1 ns + 2 ps k more against the input pair's 1 ns, and ev0 rises 10 ps after ck0 for 530 ps + 1 ps k."""

    def setUp(self):
        super().setUp()
        self.lead, self.lag = 54e-12, 76e-12
        self.drop = None

    def results(self, name, parameters, folder):
        self.assertEqual(parameters, {"ibias": lane.IBIAS["dl"]})
        out = {}
        for code in range(16):
            t0 = 6.5e-9 + 1.2e-9 + 70e-12 * code
            edge = t0 + 10e-12
            out.update({f"tck_{code}": 6.5e-9, f"tckb_{code}": 7.5e-9, f"t0_{code}": t0,
                        f"t1_{code}": t0 + 1e-9 + 2e-12 * code, f"te_{code}": edge,
                        f"tef_{code}": edge + 530e-12 + 1e-12 * code, f"te10_{code}": edge - self.lead,
                        f"te90_{code}": edge + self.lag})
        out.pop(self.drop, None)
        return out

    def test_known_delays_widths_and_spacing(self):
        delays, evs, widths, spacing, edge = lane.measure_delays({"vdd": 1.2})
        self.assertEqual(list(self.runs), ["delay"])
        for code in range(16):
            self.assertAlmostEqual(delays[code], 1.2e-9 + 70e-12 * code, delta=1e-16)
            self.assertAlmostEqual(evs[code], 1.21e-9 + 70e-12 * code, delta=1e-16)
            self.assertAlmostEqual(widths[code], 530e-12 + 1e-12 * code, delta=1e-16)
            self.assertAlmostEqual(spacing[code], 2e-12 * code, delta=1e-16)
        self.assertAlmostEqual(edge[0], 54e-12, delta=1e-16)
        self.assertAlmostEqual(edge[1], 76e-12, delta=1e-16)

    def test_edge_out_of_order_fails(self):
        self.lead = -54e-12
        with self.assertRaisesRegex(lane.BenchError, "out of order"):
            lane.measure_delays({"vdd": 1.2})

    def test_missing_edge_fails(self):
        self.drop = "tef_15"
        with self.assertRaisesRegex(lane.BenchError, "tef_15"):
            lane.measure_delays({"vdd": 1.2})

    def test_shaped_pulses(self):
        points = pwl_points("v " + lane.ev_pwl(2.3e-9, 7e-9, (54e-12, 76e-12), 530e-12, 1.2), "v")
        times = [p[0] for p in points]
        self.assertEqual(times, sorted(times))
        levels = [p[1] for p in points]
        for first in (2.3e-9, 4.3e-9, 6.3e-9):
            self.assertAlmostEqual(lane.value_at(times, levels, first), 0.6, delta=1e-3)
            self.assertAlmostEqual(lane.value_at(times, levels, first - 54e-12), 0.12, delta=1e-3)
            self.assertAlmostEqual(lane.value_at(times, levels, first + 76e-12), 1.08, delta=1e-3)
            self.assertAlmostEqual(lane.value_at(times, levels, first + 530e-12), 0.6, delta=1e-3)
            self.assertAlmostEqual(lane.value_at(times, levels, first + 300e-12), 1.2, delta=1e-3)
            self.assertAlmostEqual(level_at(points, first + 1e-9), 0.0, delta=1e-3)

    def test_pulse_too_short_for_its_edges_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.ev_pwl(2.3e-9, 7e-9, (54e-12, 76e-12), 100e-12, 1.2)


class ApertureBracket(unittest.TestCase):
    def points(self, flip, misses=()):
        delays = [k * 10e-12 for k in range(-4, 20)]
        return [(d, (d < flip) != (i in misses)) for i, d in enumerate(delays)]

    def test_clean_flip(self):
        low, high = lane.aperture_bracket(self.points(55e-12), "test")
        self.assertAlmostEqual(low, 50e-12)
        self.assertAlmostEqual(high, 60e-12)

    def test_order_of_points_does_not_matter(self):
        points = self.points(55e-12)
        self.assertEqual(lane.aperture_bracket(points[::-1], "test"), lane.aperture_bracket(points, "test"))

    def test_one_disagreeing_point_near_the_flip(self):
        low, high = lane.aperture_bracket(self.points(55e-12, misses=(10,)), "test")
        self.assertAlmostEqual(low, 50e-12)
        self.assertAlmostEqual(high, 60e-12)

    def test_tied_splits_span_the_bracket(self):
        low, high = lane.aperture_bracket(self.points(55e-12, misses=(9,)), "test")
        self.assertAlmostEqual(low, 40e-12)
        self.assertAlmostEqual(high, 60e-12)

    def test_scattered_decisions_fail(self):
        with self.assertRaises(lane.BenchError):
            lane.aperture_bracket(self.points(55e-12, misses=(2, 5, 14, 18)), "test")

    def test_flip_outside_the_points_fails(self):
        for flip in (-100e-12, 300e-12):
            with self.assertRaises(lane.BenchError):
                lane.aperture_bracket(self.points(flip), "test")

    def test_reversed_sense_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.aperture_bracket([(d, not c) for d, c in self.points(55e-12)], "test")


class ApertureSearch(FakeSimulator):
    """ngspice replaced by ideal slicers: each decides whether the node, at its evaluation edge (ev
    rising through vdd/2) plus its own aperture, lies above its true threshold."""
    VDD = 1.2
    REFERENCES = (0.8675, 0.3325)
    EDGE = (54e-12, 76e-12)
    GIVEN = {"n0": 0.8750, "n1": 0.8760, "p0": 0.3310, "p1": 0.3300}

    def setUp(self):
        super().setUp()
        self.errors = {"n0": 12e-3, "n1": -10e-3, "p0": 8e-3, "p1": -12e-3}
        self.stuck = None

    def results(self, name, body, folder):
        pad = pwl_points(body, "vpad")
        stop = float(next(l for l in body.splitlines() if l.startswith("tran ")).split()[2].rstrip("p")) * 1e-12
        times = {round(t, 15) for t, _ in pad} | {stop}
        edges = {}
        for phase in "01":
            ev = pwl_points(body, f"vev{phase}")
            times |= {round(t, 15) for t, _ in ev}
            edges[phase] = [t for t, d in lane.crossings([p[0] for p in ev], [p[1] for p in ev], self.VDD / 2)
                            if d > 0]
        decided = {}
        for s in lane.SLICERS:
            decided[s] = []
            for t in edges[s[1]]:
                above = level_at(pad, t + self.apertures[s]) > self.GIVEN[s] + self.errors[s]
                if s == self.stuck:
                    above = True
                decided[s].append((t + 100e-12, above))
                times |= {round(t + 100e-12, 15), round(t + 101e-12, 15)}
        scale = sorted(times)
        columns = {"time": scale}
        for s in lane.SLICERS:
            values = []
            for t in scale:
                held = [above for when, above in decided[s] if when < t]
                values.append(self.VDD if held and held[-1] else 0.0)
            columns[f"v(q{s})"] = values
        columns["v(pad)"] = [level_at(pad, t) for t in scale]
        for phase in "01":
            ev = pwl_points(body, f"vev{phase}")
            columns[f"v(ev{phase})"] = [level_at(ev, t) for t in scale]
        text = " ".join(columns) + "\n"
        text += "\n".join(" ".join(f"{columns[c][i]:.9e}" for c in columns) for i in range(len(scale)))
        write(folder, "decisions.txt", text + "\n")
        return {}

    def measure(self):
        return lane.measure_apertures({"vdd": self.VDD}, self.REFERENCES, 530e-12, self.EDGE, self.GIVEN)

    def test_known_apertures(self):
        for apertures in ({"n0": 50e-12, "n1": 56e-12, "p0": 95e-12, "p1": 88e-12},
                          {"n0": 95e-12, "n1": 88e-12, "p0": 50e-12, "p1": 30e-12}):
            self.apertures = apertures
            found = self.measure()
            for s in lane.SLICERS:
                self.assertAlmostEqual(found[s], apertures[s], delta=3e-12, msg=s)
            shutil.rmtree(self.folder)
            os.makedirs(self.folder)

    def test_slicer_that_never_flips_fails(self):
        self.apertures = {s: 60e-12 for s in lane.SLICERS}
        self.stuck = "p1"
        with self.assertRaises(lane.BenchError):
            self.measure()

    def test_aperture_beyond_the_bracket_fails(self):
        self.apertures = {"n0": 50e-12, "n1": 50e-12, "p0": 400e-12, "p1": 90e-12}
        with self.assertRaises(lane.BenchError):
            self.measure()

    def test_deck_steps_across_the_threshold(self):
        groups = [{s: (1, 0.0) for s in lane.SLICERS}, {"n0": (1, 40e-12), "n1": (-1, 60e-12),
                                                        "p0": (-1, 0.0), "p1": (1, -20e-12)}]
        pad = pwl_points(lane.aperture_deck(1.2, self.REFERENCES, 530e-12, self.EDGE, self.GIVEN, groups), "vpad")
        for s, (direction, delay) in groups[1].items():
            _, edge, _ = lane.segment_times(1, s)
            before = self.GIVEN[s] - direction * lane.APERTURE_STEP
            after = self.GIVEN[s] + direction * lane.APERTURE_STEP
            self.assertAlmostEqual(level_at(pad, edge + delay - 1e-12), before, delta=1e-6)
            self.assertAlmostEqual(level_at(pad, edge + delay + lane.APERTURE_EDGE / 2), self.GIVEN[s], delta=1e-6)
            self.assertAlmostEqual(level_at(pad, edge + delay + lane.APERTURE_EDGE), after, delta=1e-6)

    def test_step_outside_its_segment_fails(self):
        groups = [{s: (1, 0.0) for s in lane.SLICERS}, {s: (1, 800e-12) for s in lane.SLICERS}]
        with self.assertRaises(lane.BenchError):
            lane.aperture_deck(1.2, self.REFERENCES, 530e-12, self.EDGE, self.GIVEN, groups)

    def segment(self, ev_at, node_at, direction):
        """Group 0's n0 segment: ev0 rising at ev_at and falling 530 ps later, the node crossing 0.875 V
        at node_at."""
        start = lane.segment_times(0, "n0")[0]
        times = [start + k * 1e-12 for k in range(1000)]
        ev = [ramp(t, ev_at - 25e-12, ev_at + 25e-12, 0.0, 1.2) - ramp(t, ev_at + 505e-12, ev_at + 555e-12, 0.0, 1.2)
              for t in times]
        node = [ramp(t, node_at - 10e-12, node_at + 10e-12, 0.875 - direction * 0.02, 0.875 + direction * 0.02)
                for t in times]
        return wave_of({"time": times, "v(ev0)": ev, "v(pad)": node})

    def test_step_delay_from_the_rising_edge(self):
        start = lane.segment_times(0, "n0")[0]
        for direction in (1, -1):
            wave = self.segment(start + 300e-12, start + 350e-12, direction)
            self.assertAlmostEqual(lane.step_delay(wave, 1.2, 0, "n0", 0.875, direction), 50e-12, delta=0.5e-12)

    def test_step_in_the_other_direction_fails(self):
        start = lane.segment_times(0, "n0")[0]
        wave = self.segment(start + 300e-12, start + 350e-12, -1)
        with self.assertRaises(lane.BenchError):
            lane.step_delay(wave, 1.2, 0, "n0", 0.875, 1)


class Parameters(unittest.TestCase):
    def params(self):
        steps = [0.1] * lane.STEP_COUNT
        p = {"vdd": 1.2, "corner": "tt", "ui": 1e-9, "step_dt": 5e-12, "node_cap": 450e-15, "vmid": 0.6,
             "ladder_tau": 14e-9, "ev_width": 530e-12, "clock_path": 501e-12, "tx_latency": 329e-12,
             "step_t0": -200e-12, "aperture_n": 52e-12, "aperture_p": 96e-12,
             "release_shift": -1.2e-3, "data_shift": -1.9e-3, "data_shift_tau": 8.6e-9,
             "clamp_dv": [-0.1, 0.0, 0.1], "clamp_i": [3e-9, 0.0, -3e-9], "fast_i": [3e-7, 0.0, -3e-7],
             "clamp_data_error": [-0.049, -0.02, 0.017, 0.045], "clamp_data_i": [4.4e-9, 2.2e-9, -1.8e-9, -4.2e-9],
             "refh_level": [0.8] * 64, "refl_level": [0.4] * 64, "delay_ev": [1.2e-9] * 16}
        for name in ("own_rise", "own_fall", "far_rise", "far_fall", "xtalk_near_rise", "xtalk_far_rise"):
            p[name] = steps
        for s in lane.SLICERS:
            p[f"offset_{s}"] = [1e-3] * 64
            p[f"kick_{s}"] = [9e-3] * 64
        return p

    def test_every_name_once(self):
        text = lane.parameter_text(self.params())
        names = [l.split("=")[0].strip() for l in text.splitlines() if l and not l.startswith("#")]
        self.assertEqual(names, [n for n, _ in lane.PARAMETERS])
        line = next(l for l in text.splitlines() if l.startswith("delay_ev"))
        self.assertEqual(len(line.split("=")[1].split()), 16)
        self.assertIn("corner = tt", text)
        self.assertIn("step_t0 = -2e-10", text)
        self.assertIn("aperture_p = 9.6e-11", text)
        self.assertIn("data_shift = -0.0019", text)
        self.assertIn("data_shift_tau = 8.6e-09", text)

    def test_characterised_step_start(self):
        params = lane.link_parameters({"vdd": 1.2, "corner": "tt"}, self.characterised())
        self.assertEqual(params["step_t0"], -200e-12)
        self.assertEqual(params["aperture_n"], 52e-12)
        self.assertEqual(params["aperture_p"], 96e-12)
        self.assertEqual(len(params["own_rise"]), lane.STEP_COUNT)

    def characterised(self):
        p = self.params()
        ch = {k: v for k, v in p.items() if not k.startswith(("offset_", "kick_"))}
        ch.update(strobes=p["delay_ev"], clock_delay=p["clock_path"], tx=p["tx_latency"],
                  offset={s: p[f"offset_{s}"] for s in lane.SLICERS}, kick={s: p[f"kick_{s}"] for s in lane.SLICERS})
        ch["clamp_points"] = {"p20": (0.017, -1.8e-9), "m50": (-0.049, 4.4e-9), "p50": (0.045, -4.2e-9),
                              "m20": (-0.02, 2.2e-9)}
        return ch

    def test_clamp_table_sorted_into_the_file(self):
        params = lane.link_parameters({"vdd": 1.2, "corner": "tt"}, self.characterised())
        self.assertEqual(params["clamp_data_error"], [-0.049, -0.02, 0.017, 0.045])
        self.assertEqual(params["clamp_data_i"], [4.4e-9, 2.2e-9, -1.8e-9, -4.2e-9])
        text = lane.parameter_text(params)
        self.assertIn("clamp_data_error = -0.049 -0.02 0.017 0.045", text)
        self.assertIn("clamp_data_i = 4.4e-09 2.2e-09 -1.8e-09 -4.2e-09", text)

    def test_clamp_table_of_other_lengths_or_none_fails(self):
        p = self.params()
        p["clamp_data_i"] = p["clamp_data_i"][:3]
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)
        for name in ("clamp_data_error", "clamp_data_i"):
            p = self.params()
            del p[name]
            with self.assertRaises(lane.BenchError):
                lane.parameter_text(p)
        p = self.params()
        p["clamp_data_error"], p["clamp_data_i"] = [], []
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)

    def test_missing_aperture_fails(self):
        for name in ("aperture_n", "aperture_p", "step_t0"):
            p = self.params()
            del p[name]
            with self.assertRaises(lane.BenchError):
                lane.parameter_text(p)

    def test_missing_name_fails(self):
        p = self.params()
        del p["ladder_tau"]
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)

    def test_wrong_length_fails(self):
        p = self.params()
        p["offset_p1"] = [0.0] * 63
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)
        p = self.params()
        p["fast_i"] = [0.0] * 4
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)

    def test_not_finite_fails(self):
        p = self.params()
        p["node_cap"] = float("nan")
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)

    def test_list_for_scalar_fails(self):
        p = self.params()
        p["vmid"] = [0.6]
        with self.assertRaises(lane.BenchError):
            lane.parameter_text(p)


class LinkModel(Folder):
    def fake(self, script):
        os.makedirs(os.path.join(self.folder, "build", "model"))
        path = write(os.path.join(self.folder, "build", "model"), "link_model", "#!/bin/sh\n" + script)
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        self.saved, lane.ROOT = lane.ROOT, self.folder

    def tearDown(self):
        if hasattr(self, "saved"):
            lane.ROOT = self.saved
        super().tearDown()

    def test_missing_executable_fails(self):
        self.saved, lane.ROOT = lane.ROOT, self.folder
        with self.assertRaises(lane.BenchError):
            lane.link_model(["train", "p.txt"])

    def test_figures_read(self):
        self.fake("echo 'train_us = 34.9'\necho 'corner = tt'\necho 'refh_code_l = 27'\n")
        self.assertEqual(lane.link_model(["train", "p.txt"]), {"train_us": 34.9, "refh_code_l": 27.0})

    def test_failure_fails(self):
        self.fake("echo 'train_us = 34.9'\necho 'no parameter ladder_tau' >&2\nexit 3\n")
        with self.assertRaises(lane.BenchError) as caught:
            lane.link_model(["train", "p.txt"])
        self.assertIn("ladder_tau", str(caught.exception))

    def test_no_figure_fails(self):
        self.fake("echo done\n")
        with self.assertRaises(lane.BenchError):
            lane.link_model(["train", "p.txt"])

    def test_comparison_with_the_lane(self):
        lines = "".join(f"echo 'margin_{s}{p}_mv = {20 + k}'\n" for k, (s, p) in enumerate(
            (s, p) for s in "lr" for p in "01"))
        self.fake("echo 'margin_mv = 20'\necho 'eye_mv = 55'\n" + lines)
        result = lane.compare_with_model({"dir": self.folder}, "p.txt")
        self.assertEqual(result["margin_model_mv"], 20.0)
        self.assertEqual(result["margin_model_r1_mv"], 23.0)
        self.assertEqual(result["eye_model_mv"], 55.0)

    def test_comparison_without_phases_fails(self):
        self.fake("echo 'margin_mv = 20'\necho 'eye_mv = 55'\n")
        with self.assertRaises(lane.BenchError):
            lane.compare_with_model({"dir": self.folder}, "p.txt")

    def test_twice_fails(self):
        self.fake("echo 'margin_mv = 1'\necho 'margin_mv = 2'\n")
        with self.assertRaises(lane.BenchError):
            lane.link_model(["margin", "p.txt"])


class LaneCodes(unittest.TestCase):
    def trained(self):
        t = {"restore_code": 50.0, "error_l": 0.0, "error_r": 0.0, "train_us": 35.0}
        for side in "lr":
            t.update({f"refh_code_{side}": 27.0, f"refl_code_{side}": 29.0, f"delay_code_{side}": 5.0,
                      f"trim_n0_{side}": 35.0, f"trim_n1_{side}": 3.0, f"trim_p0_{side}": 0.0,
                      f"trim_p1_{side}": 63.0})
        return t

    def test_codes_taken(self):
        codes = lane.lane_codes(self.trained())
        self.assertEqual(codes["trim_n0_l"], 35)
        self.assertEqual(codes["delay_code_r"], 5)
        self.assertEqual(len(codes), 15)

    def test_training_error_fails(self):
        t = self.trained()
        t["error_r"], t["state_r"] = 1.0, 6.0
        with self.assertRaises(lane.BenchError):
            lane.lane_codes(t)

    def test_missing_or_bad_code_fails(self):
        for name, value in (("delay_code_l", 16.0), ("refh_code_r", 2.5), ("trim_p1_l", -1.0), ("refl_code_l", None),
                            ("error_l", None)):
            t = self.trained()
            if value is None:
                del t[name]
            else:
                t[name] = value
            with self.assertRaises(lane.BenchError):
                lane.lane_codes(t)


class OverSeeds(unittest.TestCase):
    def run_of(self, seed, train_16=33.0, trained=32.0, wrong=0.0, margin=24.0, wander=0.8):
        return {"seed": float(seed), "lanes": 16.0, "restore_code": 55.0, "train_us": 32.0 + seed,
                "train_16_us": train_16, "dies_trained": trained, "decisions_16": 1000.0,
                "decision_errors_16": wrong, "margin_16_mv": margin, "node_wander_mv": wander,
                "node_error_user_l_mv": -wander, "delay_code_l": 9.0 + seed, "bits_simulated": 100.0,
                "cpu_s": 2.0}

    def test_worst_of_each_kind_in_either_order(self):
        for a, b in ((1, 2), (2, 1)):
            runs = {a: self.run_of(a, train_16=40.0, trained=32.0, wrong=0.0, margin=24.0, wander=0.5),
                    b: self.run_of(b, train_16=100.0, trained=31.0, wrong=107.0, margin=20.0, wander=-1.5)}
            figures, missing = lane.over_seeds(runs)
            self.assertEqual(missing, {})
            self.assertEqual(figures["seeds"], 2)
            self.assertEqual(figures["train_16_us"], 100.0)
            self.assertEqual(figures["train_us"], 34.0)
            self.assertEqual(figures["dies_trained"], 31.0)
            self.assertEqual(figures["decision_errors_16"], 107.0)
            self.assertEqual(figures["decisions_16"], 2000.0)
            self.assertEqual(figures["margin_16_mv"], 20.0)
            self.assertEqual(figures["node_wander_mv"], 0.5)
            self.assertEqual(figures["node_error_user_l_mv"], 1.5)
            self.assertEqual(figures["bits_per_cpu_s"], 50.0)

    def test_codes_are_seed_one(self):
        figures, _ = lane.over_seeds({2: self.run_of(2), 1: self.run_of(1)})
        self.assertEqual(figures["delay_code_l"], 10.0)
        with self.assertRaises(lane.BenchError):
            lane.over_seeds({2: self.run_of(2), 3: self.run_of(3)})

    def test_figure_missing_at_one_seed_is_left_out(self):
        runs = {1: self.run_of(1), 2: self.run_of(2)}
        del runs[2]["margin_16_mv"]
        figures, missing = lane.over_seeds(runs)
        self.assertNotIn("margin_16_mv", figures)
        self.assertIn("seed 2", missing["margin_16_mv"])

    def test_unknown_or_unequal_figure_fails(self):
        runs = {1: self.run_of(1), 2: self.run_of(2)}
        runs[2]["restore_code"] = 54.0
        with self.assertRaises(lane.BenchError):
            lane.over_seeds(runs)
        runs = {1: self.run_of(1)}
        runs[1]["new_figure"] = 1.0
        with self.assertRaises(lane.BenchError):
            lane.over_seeds(runs)


class LaneStimulus(unittest.TestCase):
    STEP = 20e-12

    def times(self):
        return [k * self.STEP for k in range(int((lane.T_STOP + 2e-9) / self.STEP))]

    def square(self, times, period, delay, start_high=False):
        values = []
        for t in times:
            high = ((t - delay) % period) < period / 2 if t >= delay else start_high
            values.append(1.2 if high else 0.0)
        return values

    def test_driver_starting_low_keeps_every_edge(self):
        times = self.times()
        edges = lane.driver_edges(times, self.square(times, 2e-9, 1e-9), 0.6, lane.T_RELEASE)
        self.assertAlmostEqual(edges[0], 1e-9, delta=self.STEP)
        self.assertAlmostEqual(edges[1] - edges[0], 1e-9, delta=self.STEP)

    def test_driver_starting_high_loses_first_fall(self):
        times = self.times()
        rise = lane.T_RELEASE + 15.5e-9
        values = [1.2 if t < 5e-9 or t > rise else 0.0 for t in times]
        edges = lane.driver_edges(times, values, 0.6, lane.T_RELEASE)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0], rise, delta=self.STEP)

    def test_driver_high_at_release_fails(self):
        times = self.times()
        values = [1.2 if t < lane.T_RELEASE + 15e-9 else 0.0 for t in times]
        with self.assertRaises(lane.BenchError):
            lane.driver_edges(times, values, 0.6, lane.T_RELEASE)

    def test_clock_edges_rising_only(self):
        times = self.times()
        edges = lane.clock_edges(times, self.square(times, 2e-9, 0.5e-9), 0.6)
        self.assertAlmostEqual(edges[1] - edges[0], 2e-9, delta=self.STEP)
        self.assertAlmostEqual(edges[0], 0.5e-9, delta=self.STEP)

    # every driver holds 0 from just before the release until QUIET after it
    QUIET = 4e-9
    # strobes of die L phase 0 and 1 rise 0.5 ns and 1.5 ns into each period, die R's 0.3 ns later
    STROBE = {"l": 0.5e-9, "r": 0.8e-9}

    def waves(self, quiet=None, quiet_for=QUIET):
        times = self.times()
        node = {"time": times}
        edges = {"time": times}
        for k, (name, net) in enumerate(lane.EDGE_NETS.items()):
            values = self.square(times, 2e-9 if name.startswith("clock") else (k + 1) * 1e-9, 0.3e-9 * k)
            if not name.startswith("clock"):
                values = [0.0 if lane.T_RELEASE - 0.5e-9 < t < lane.T_RELEASE + quiet_for else v
                          for t, v in zip(times, values)]
            if name == quiet:
                values = [v if t < 50e-9 else 0.0 for t, v in zip(times, values)]
            (node if name.startswith("own") else edges)[net] = values
        for side, delay in self.STROBE.items():
            for phase in (0, 1):
                node[f"v(x{side}.ev{phase})"] = self.square(times, 2e-9, delay + phase * 1e-9)

        # Tied nodes with a ripple, then released at a level that holds a 4 mV ripple between its
        # strobes, so its mean lies 2 mV above the level at the strobes
        for side, (tied, released) in (("l", (0.262, 0.255)), ("r", (0.248, 0.243))):
            strobe = self.STROBE[side]
            node[f"v(pad{side})"] = [
                tied + 0.004 * math.sin(2 * math.pi * t / 1e-9) if t < lane.T_RELEASE
                else released + 0.004 * math.sin(math.pi * (t - strobe) / 1e-9) ** 2
                if t < lane.T_RELEASE + quiet_for else 0.6 for t in times]
        return wave_of(node), wave_of(edges)

    def test_stimulus_file(self):
        text = lane.stimulus_text(*self.waves(), 0.6)
        lines = dict(l.split(" = ") for l in text.splitlines() if " = " in l)
        self.assertAlmostEqual(float(lines["t_release"]), lane.T_RELEASE, delta=1e-15)
        self.assertAlmostEqual(float(lines["t_refl_change"]), lane.T_REFL, delta=1e-15)
        own = [float(x) for x in lines["own_r"].split()]
        self.assertAlmostEqual(own[1] - own[0], 2e-9, delta=self.STEP)
        clock = [float(x) for x in lines["clock_l"].split()]
        self.assertAlmostEqual(clock[1] - clock[0], 2e-9, delta=self.STEP)
        self.assertAlmostEqual(float(lines["release_level_l"]), 0.255, delta=0.1e-3)
        self.assertAlmostEqual(float(lines["release_level_r"]), 0.243, delta=0.1e-3)
        self.assertEqual(set(lines), {"t_release", "t_refl_change", "t_compare", "t_stop", "release_level_l",
                                      "release_level_r"} | set(lane.EDGE_NETS))

    def test_release_level_needs_the_node(self):
        node, edges = self.waves()
        del node["v(padr)"]
        with self.assertRaises(lane.BenchError):
            lane.stimulus_text(node, edges, 0.6)

    def test_release_level_needs_the_strobes(self):
        node, edges = self.waves()
        del node["v(xl.ev1)"]
        with self.assertRaises(lane.BenchError):
            lane.stimulus_text(node, edges, 0.6)

    def test_release_level_needs_a_quiet_node(self):
        # 1.2 ns of quiet holds one strobe of each die at most
        node, edges = self.waves(quiet_for=1.2e-9)
        with self.assertRaises(lane.BenchError):
            lane.release_level(node, edges, "l", 0.6)

    def test_quiet_aggressor_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.stimulus_text(*self.waves(quiet="agg_r_b"), 0.6)

    def test_short_waveform_fails(self):
        node, edges = self.waves()
        cut = len(node["scale"]) // 2
        short = wave_of({k: v[:cut] for k, v in edges.items() if k != "scale"})
        with self.assertRaises(lane.BenchError):
            lane.stimulus_text(node, short, 0.6)


class TransientControl(unittest.TestCase):
    def test_control_block(self):
        lines = lane.transient_to_file("5p 1e-08 0 20p", "w.txt", ["v(a)", "v(b)"])
        self.assertEqual(lines, [".control", "tran 5p 1e-08 0 20p", "set wr_singlescale", "set wr_vecnames",
                                 "wrdata w.txt v(a) v(b)", ".endc"])


class DataShift(unittest.TestCase):
    STEP = 10e-12
    OWN, FAR = 0.53, 0.11
    RELEASED, TIED = 0.2545, 0.2580

    def samples(self, shift, tau, count=64):
        return [(lane.SHIFT_DATA + (k + 1) * 1e-9, shift * (1 - math.exp(-(k + 1) * 1e-9 / tau)))
                for k in range(count)]

    def test_fit_known_answers(self):
        for shift, tau in ((-1.9e-3, 8.6e-9), (2.5e-3, 3e-9)):
            s, t, rms = lane.data_shift_fit(self.samples(shift, tau), lane.SHIFT_DATA)
            self.assertAlmostEqual(s, shift, delta=0.02 * abs(shift))
            self.assertAlmostEqual(t, tau, delta=0.05 * tau)
            self.assertLess(rms, 0.05e-3)

    def test_fit_needs_samples_after_the_data(self):
        with self.assertRaises(lane.BenchError):
            lane.data_shift_fit(self.samples(-2e-3, 5e-9, count=10), lane.SHIFT_DATA)
        with self.assertRaises(lane.BenchError):
            lane.data_shift_fit([(lane.SHIFT_DATA - 1e-9, 0.0)] + self.samples(-2e-3, 5e-9), lane.SHIFT_DATA)

    def test_interpolate(self):
        x, y = [-1.0, 0.0, 2.0], [3.0, 1.0, -3.0]
        self.assertAlmostEqual(lane.interpolate(x, y, -0.5), 2.0)
        self.assertAlmostEqual(lane.interpolate(x, y, 1.0), -1.0)
        self.assertAlmostEqual(lane.interpolate(x, y, 3.0), -5.0)
        self.assertAlmostEqual(lane.interpolate(x, y, -2.0), 5.0)

    def wave(self, shift, tau, clamp_current=0.0, cap=450e-15):
        """The shift deck's waveforms: strobes 0.5 ns into each UI, own and far bits crossing 0.55 and
        0.8 ns before them; the node holds a level for each UI and jumps 50 mV off it at strobes where
        a bit has just changed, which must be skipped."""
        stop = lane.SHIFT_DATA + (lane.SHIFT_BITS + 1) * 1e-9
        times = [k * self.STEP for k in range(int(stop / self.STEP) + 1)]
        own_bits, far_bits = lane.prbs7(lane.SHIFT_BITS, 0x7F), lane.prbs7(lane.SHIFT_BITS, 0x2A)

        def bit(bits, t, lead):
            k = math.floor((t - lane.SHIFT_DATA - 1e-9 + lead) / 1e-9 + 1e-9)
            return bits[k] if 0 <= k < len(bits) else 0

        columns = {"time": times, "v(padl)": [], "v(txpl)": [], "v(txpr)": [], "v(ev0)": [], "v(ev1)": []}
        for t in times:
            into = (t - 0.5e-9) % 1e-9
            after_data = max(0.0, t - lane.SHIFT_DATA)
            level = self.TIED if t < lane.SHIFT_RELEASE else self.RELEASED
            o, f = bit(own_bits, t, lane.SHIFT_OWN_LEAD), bit(far_bits, t, lane.SHIFT_FAR_LEAD)
            level += o * self.OWN + f * self.FAR + shift * (1 - math.exp(-after_data / tau))
            level += clamp_current * after_data / cap
            near = round((t - 0.5e-9) / 1e-9) * 1e-9 + 0.5e-9
            changed = (bit(own_bits, near, lane.SHIFT_OWN_LEAD) != bit(own_bits, near - 1e-9, lane.SHIFT_OWN_LEAD)
                       or bit(far_bits, near, lane.SHIFT_FAR_LEAD) != bit(far_bits, near - 1e-9, lane.SHIFT_FAR_LEAD))
            if changed and abs(t - near) < 0.1e-9 and t > lane.SHIFT_DATA:
                level += 0.05
            columns["v(padl)"].append(level)
            columns["v(txpl)"].append(1.2 * o)
            columns["v(txpr)"].append(1.2 * f)
            phase = round((t - 0.5e-9 - into) / 1e-9) % 2
            high = into < 0.5e-9
            columns["v(ev0)"].append(1.2 if high and phase == 0 else 0.0)
            columns["v(ev1)"].append(1.2 if high and phase == 1 else 0.0)
        return wave_of(columns)

    def test_release_and_data_shift_known_answers(self):
        clamp = ([-1.0, 1.0], [0.0, 0.0], 450e-15)
        for shift, tau in ((-1.9e-3, 8.6e-9), (1.2e-3, 4e-9)):
            release, s, t, rms = lane.release_and_data_shift(self.wave(shift, tau), 1.2, self.TIED,
                                                              self.OWN, self.FAR, clamp)
            self.assertAlmostEqual(release, self.RELEASED - self.TIED, delta=0.02e-3)
            self.assertAlmostEqual(s, shift, delta=0.03 * abs(shift))
            self.assertAlmostEqual(t, tau, delta=0.1 * tau)

    def test_the_clamp_drift_is_taken_out(self):
        # 10 nA on 450 fF moves the node 1.4 mV over the data, which the model adds itself
        wave = self.wave(-1.9e-3, 8.6e-9, clamp_current=10e-9)
        clamp = ([-1.0, 1.0], [10e-9, 10e-9], 450e-15)
        _, s, _, _ = lane.release_and_data_shift(wave, 1.2, self.TIED, self.OWN, self.FAR, clamp)
        self.assertAlmostEqual(s, -1.9e-3, delta=0.06e-3)
        no_clamp = ([-1.0, 1.0], [0.0, 0.0], 450e-15)
        _, s, _, _ = lane.release_and_data_shift(wave, 1.2, self.TIED, self.OWN, self.FAR, no_clamp)
        self.assertGreater(s, -1.2e-3)

    def test_missing_column_fails(self):
        wave = self.wave(-1.9e-3, 8.6e-9)
        del wave["v(txpr)"]
        with self.assertRaises(lane.BenchError):
            lane.release_and_data_shift(wave, 1.2, self.TIED, self.OWN, self.FAR, ([-1.0, 1.0], [0.0, 0.0], 450e-15))


def source_values(deck, name):
    """(t, level) of a PWL source of a deck, its times in seconds."""
    line = next(l for l in deck.splitlines() if l.split() and l.split()[0] == name)
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]


class LaneDeck(unittest.TestCase):
    VDD = 1.2
    CLOCK_DELAY = 0.6e-9

    def deck(self):
        ch = {"cnode": 137.6e-15, "clock_delay": self.CLOCK_DELAY, "divider": 87e-12, "tx": 329e-12}
        codes = {"restore_code": 50}
        for side in "lr":
            codes.update({f"refh_code_{side}": 31, f"refl_code_{side}": 22, f"delay_code_{side}": 9})
            codes.update({f"trim_{s}_{side}": 33 for s in lane.SLICERS})
        return lane.lane_deck({"vdd": self.VDD}, ch, codes)[0]

    def test_supplies_and_bias_held_from_the_start(self):
        deck = self.deck()
        for name, level in (("vvddl", self.VDD), ("vvddr", self.VDD), ("vvddb", self.VDD), ("vvmidb", self.VDD / 2),
                            ("il_ibias_fe", 1e-6), ("ir_ibias_fe", 1e-6), ("il_ibias_dl", 20e-6),
                            ("ir_ibias_dl", 20e-6), ("ir_ibias_ck", 20e-6)):
            line = next(l for l in deck.splitlines() if l.startswith(name + " "))
            self.assertAlmostEqual(float(line.split(" dc ")[1]), level, delta=level * 1e-4, msg=name)

    def test_static_pins_at_their_code_from_the_start(self):
        deck = self.deck()
        for name, level in (("vl_rh0_src", 1), ("vl_rh1_src", 1), ("vl_rh2_src", 1), ("vl_rh5_src", 0),
                            ("vr_tn0_0_src", 1), ("vr_tn0_5_src", 1), ("vr_tn0_1_src", 0), ("vl_c0_src", 1),
                            ("vl_c1_src", 0), ("vl_tie_h_src", 0), ("vr_fast_src", 0)):
            line = next(l for l in deck.splitlines() if l.startswith(name + " "))
            self.assertEqual(float(line.split(" dc ")[1]), level * self.VDD, name)
            net = name[1:-4]
            self.assertIn(f"\nr{net}_src {net}_s {net} 1k\n", deck)

    def test_reset_and_tie_held_from_the_start(self):
        deck = self.deck()
        for name, release in (("vl_rst_src", lane.T_RST["l"]), ("vr_rst_src", lane.T_RST["r"] + self.CLOCK_DELAY),
                              ("vl_tie_l_src", lane.T_RELEASE), ("vr_tie_l_src", lane.T_RELEASE)):
            points = source_values(deck, name)
            self.assertEqual(points[0], (0.0, self.VDD), name)
            self.assertEqual(level_at(points, release - 1e-12), self.VDD, name)
            self.assertEqual(level_at(points, release + 60e-12), 0.0, name)
            self.assertEqual(len(points), 3, name)

    def test_restore_code_then_the_trained_code(self):
        deck = self.deck()
        for bit, restore, trained in ((0, 0, 0), (1, 1, 1), (3, 0, 0), (4, 1, 1), (5, 1, 0)):
            points = source_values(deck, f"vl_rl{bit}_src")
            self.assertEqual(points[0], (0.0, restore * self.VDD), bit)
            self.assertEqual(level_at(points, lane.T_REFL + 60e-12), trained * self.VDD, bit)

    def test_reset_released_after_the_clock_starts(self):
        self.assertTrue(0.5e-9 < lane.T_RST["l"] < lane.T_RST["r"] < lane.T_RELEASE)
        self.assertAlmostEqual(lane.T_RELEASE - lane.T_RST["l"], 41.5e-9, delta=1e-15)

    def test_data_waits_for_the_release(self):
        deck = self.deck()
        for name in ("vl_d0_src", "vr_d3_src", "vl_sa_src", "vr_sb_src"):
            points = source_values(deck, name)
            self.assertEqual(max(v for t, v in points if t <= lane.T_RELEASE), 0.0, name)
            self.assertEqual(max(v for t, v in points), self.VDD, name)

    def test_transient_from_the_operating_point(self):
        deck = self.deck()
        for word in (".nodeset", "uic", ".ic ", "sparse"):
            self.assertNotIn(word, deck)
        runs = [l for l in deck.splitlines() if l.startswith("tran ")]
        self.assertEqual(runs, [f"tran 20p {lane.T_STOP:.4e} 0 50p"])

    def test_saves_only_what_it_writes(self):
        lines = self.deck().splitlines()
        saves = [l.split()[1:] for l in lines if l.startswith("save ")]
        written = [v for l in lines if l.startswith("wrdata ") for v in l.split()[2:]]
        self.assertEqual(len(saves), 1)
        self.assertEqual(sorted(saves[0]), sorted(set(written)))
        self.assertIn("i(vvddl)", saves[0])
        self.assertLess(lines.index("save " + " ".join(saves[0])), next(i for i, l in enumerate(lines) if l.startswith("tran ")))

    def test_control_block(self):
        lines = lane.lane_control("20p 1e-8 0 100p", {"a.txt": "v(x) v(y)", "b.txt": "v(y) i(vz)"})
        self.assertEqual(lines[:3], [".control", "save v(x) v(y) i(vz)", "tran 20p 1e-8 0 100p"])
        self.assertIn("wrdata a.txt v(x) v(y)", lines)
        self.assertIn("wrdata b.txt v(y) i(vz)", lines)
        self.assertEqual(lines[-1], ".endc")

    def test_control_block_without_vectors_fails(self):
        for files in ({}, {"a.txt": "v(x)", "b.txt": " "}):
            with self.assertRaises(lane.BenchError):
                lane.lane_control("20p 1e-8", files)

    def test_pwl_known_answer(self):
        pwl = lane.logic_pwl("rst", [(0.0, 1), (5e-9, 0)], 1.2).splitlines()[0]
        self.assertEqual(pwl, "vrst_src rst_s 0 pwl(0.0000e+00 1.2 5.0000e-09 1.2 5.0500e-09 0)")
        pwl = lane.logic_pwl("d0", [(0.0, 0), (1e-9, 0), (3e-9, 1)], 1.2).splitlines()[0]
        self.assertIn("pwl(0.0000e+00 0 3.0000e-09 0 3.0500e-09 1.2)", pwl)


class LaneOperatingPoint(FakeSimulator):
    """The lane's operating point from the first solver that finds it, as nodesets."""

    def setUp(self):
        super().setUp()
        self.fail = set()
        self.text = "padl = 2.61e-01\npadr = 2.61e-01\nxl.refh = 8.69e-01\nvvddl#branch = -1e-3\n"

    def results(self, name, body, folder):
        if name in self.fail:
            raise lane.BenchError(f"{name}: ngspice failed")
        write(folder, "operating_point.txt", self.text)
        return {}

    BODY = "* lane\nvvddl vddl 0 dc 1.2\n.control\ntran 20p 1e-7\n.endc"

    def test_sparse_first(self):
        nodesets = lane.lane_nodesets({}, self.BODY)
        self.assertEqual(nodesets.splitlines(), [".nodeset v(padl)=0.261", ".nodeset v(padr)=0.261",
                                                 ".nodeset v(xl.refh)=0.869"])
        self.assertEqual(list(self.decks), ["lane_op_sparse"])
        deck = self.decks["lane_op_sparse"]
        self.assertIn(".options sparse\n.control\nop\n", deck)
        self.assertNotIn("tran", deck)

    def test_klu_when_sparse_fails_and_neither(self):
        self.fail = {"lane_op_sparse"}
        self.assertIn(".nodeset v(padl)=0.261", lane.lane_nodesets({}, self.BODY))
        self.assertEqual(list(self.decks), ["lane_op_sparse", "lane_op_klu"])
        self.fail = {"lane_op_sparse", "lane_op_klu"}
        with self.assertRaisesRegex(lane.BenchError, "no solver found"):
            lane.lane_nodesets({}, self.BODY)

    def test_garbled_or_incomplete_operating_point_fails(self):
        for text in ("padl = 0.26\npadr = x\n", "padl 0.26\npadr = 0.26\n", "padr = 0.26\n"):
            self.text = text
            with self.assertRaises(lane.BenchError):
                lane.lane_nodesets({}, self.BODY)


class Simulate(Folder):
    """ngspice replaced by a script that prints one figure, or fails."""

    def setUp(self):
        super().setUp()
        self.saved = {k: os.environ.get(k) for k in ("PATH", "PDK_ROOT")}
        osdi = os.path.join(self.folder, "pdk", "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        os.makedirs(osdi)
        for name in ("psp103.osdi", "r3_cmc.osdi"):
            write(osdi, name, "")
        os.environ["PDK_ROOT"] = os.path.join(self.folder, "pdk")
        os.environ["PATH"] = os.path.join(self.folder, "bin") + os.pathsep + os.environ["PATH"]
        self.env = {"dir": os.path.join(self.folder, "run"), "header": "header.spice", "netlist": "cells.spice"}

    def tearDown(self):
        for k, v in self.saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
        super().tearDown()

    def fake(self, script):
        os.makedirs(os.path.join(self.folder, "bin"), exist_ok=True)
        path = write(os.path.join(self.folder, "bin"), "ngspice", "#!/bin/sh\n" + script)
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)

    def options(self, name):
        with open(os.path.join(self.env["dir"], name, "deck.sp")) as deck:
            return [l for l in deck.read().splitlines() if l.startswith(".options")]

    def test_shunt_only_where_asked(self):
        self.fake("echo 'tck = 2.5e-09'\n")
        figures, _ = lane.simulate(self.env, "block", "vx x 0 dc 1", ["tck"])
        self.assertEqual(figures, {"tck": 2.5e-9})
        self.assertEqual(self.options("block"), [".options klu rshunt=1e13"])
        lane.simulate(self.env, "lane", "vx x 0 dc 1", [], shunt=False)
        self.assertEqual(self.options("lane"), [".options klu"])

    def test_failed_run_fails(self):
        self.fake("echo 'doAnalyses: TRAN:  Timestep too small; time = 1.4514e-08'\n")
        with self.assertRaises(lane.BenchError):
            lane.simulate(self.env, "lane", "vx x 0 dc 1", [], shunt=False)
        self.fake("echo 'tck = 2.5e-09'\nexit 1\n")
        with self.assertRaises(lane.BenchError):
            lane.simulate(self.env, "lane", "vx x 0 dc 1", ["tck"], shunt=False)

    def test_missing_figure_fails(self):
        self.fake("echo 'tck = 2.5e-09'\n")
        with self.assertRaises(lane.BenchError):
            lane.simulate(self.env, "block", "vx x 0 dc 1", ["tck", "tdiv"])


class Timing(unittest.TestCase):
    def test_known_delays_folded_into_their_period(self):
        tck = 58.58e-9
        f = {"tck": tck, "tckr": tck + 2e-9 + 501.4e-12, "tdiv": tck - 2e-9 + 87.5e-12,
             "ttx1": tck + 4e-9 + 331e-12, "ttx2": tck + 10e-9 + 326e-12, "ttx3": tck + 11e-9 + 330e-12,
             "ckr_avg": 0.6084}
        clock, divider, tx, duty = lane.timing_figures(f, 1.2)
        self.assertAlmostEqual(clock, 501.4e-12, delta=1e-16)
        self.assertAlmostEqual(divider, 87.5e-12, delta=1e-16)
        self.assertAlmostEqual(tx, 329e-12, delta=1e-15)
        self.assertAlmostEqual(duty, 0.507, delta=1e-9)

    def test_latency_across_the_ui_boundary(self):
        f = {"tck": 10e-9, "tckr": 10.5e-9, "tdiv": 10.1e-9, "ttx1": 11.99e-9, "ttx2": 13.01e-9,
             "ttx3": 14e-9, "ckr_avg": 0.6}
        tx = lane.timing_figures(f, 1.2)[2]
        self.assertAlmostEqual(min(tx, lane.UI - tx), 0.0, delta=1e-15)


class TimingDeck(FakeDeck):
    def results(self, name, parameters, folder):
        self.parameters = parameters
        return {k: 1e-9 for k in ("tck", "tckr", "tdiv", "ttx1", "ttx2", "ttx3")}

    def test_words_and_a_missing_measure(self):
        with self.assertRaisesRegex(lane.BenchError, "ckr_avg"):
            lane.measure_timing({"vdd": 1.2})
        self.assertEqual(self.runs["timing"][0], "timing")
        self.assertEqual(self.parameters["seed"], 0x35)
        self.assertAlmostEqual(self.parameters["t_words"], 11.7e-9, delta=1e-18)
        self.assertEqual(self.parameters["words"], 20)


def subckt_ports(text):
    """{name: port count} of every .subckt in a netlist, continuation lines joined."""
    ports = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            names = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            ports[words[1]] = len(names)
    return ports


def instance_errors(text, ports):
    """Instances of known subcircuits whose node count differs from the subcircuit's ports."""
    errors = []
    for line in text.replace("\n+", " ").splitlines():
        words = [w for w in line.split() if "=" not in w]
        if len(words) > 2 and words[0][0].lower() == "x" and words[-1] in ports:
            if len(words) - 2 != ports[words[-1]]:
                errors.append(f"{words[0]}: {len(words) - 2} nodes for {words[-1]}'s {ports[words[-1]]}")
    return errors


class Instances(FakeSimulator):
    ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

    def cells(self):
        folder = os.path.join(self.ROOT, "circuits")
        texts = []
        for name in sorted(os.listdir(folder)):
            with open(os.path.join(folder, name)) as cell:
                texts.append(cell.read())
        return "\n".join(texts)

    def results(self, name, body, folder):
        return {k: 1e-9 for k in ("tck", "tckr", "tdiv", "ttx1", "ttx2", "ttx3", "ckr_avg")}

    def test_counting_catches_a_missing_node(self):
        ports = subckt_ports(".subckt cell a b\n+ c vdd vss params: w=1\n.ends")
        self.assertEqual(ports, {"cell": 5})
        self.assertEqual(instance_errors("x1 n1 n2 n3 vdd 0 cell w=2", ports), [])
        self.assertEqual(len(instance_errors("x1 n1 n2\n+ vdd 0 cell", ports)), 1)

    def test_characterisation_decks_match_the_cells(self):
        with open(os.path.join(self.ROOT, "benches", "bond.spice")) as text:
            bond = text.read()
        ports = subckt_ports(self.cells() + "\n" + bond)
        self.assertEqual(ports["tx_mux42"], 11)
        decks = sorted(n for n in os.listdir(lane.CHARACTERISATION) if n.endswith(".sp"))
        self.assertEqual(decks, ["clamp_prbs.sp", "data_shift.sp", "delay.sp", "timing.sp"])
        for name in decks:
            with open(os.path.join(lane.CHARACTERISATION, name)) as text:
                deck = text.read()
            self.assertEqual(instance_errors(deck, ports), [], name)
            self.assertEqual(len(re.findall(r"^x\w+ .* (rx_frontend|clk_delay|tx_mux42|bond_data)\s*$",
                                            deck.replace("\n+", " "), re.M)) > 0, True, name)

    def test_die_matches_the_cells(self):
        with open(os.path.join(self.ROOT, "benches", "die.spice")) as text:
            die = text.read()
        self.assertIn(" rst e0 e1 vdd vss tx_mux42", die)
        self.assertEqual(instance_errors(die, subckt_ports(self.cells())), [])


class ClassOffsets(unittest.TestCase):
    def wave(self, classes, skip=None):
        """Strobes at 1, 2, 3 ... ns; each strobe's own and far bits come from classes in turn, and the
        node sits at the picked reference plus the class offset, 50 mV to the far bit's side."""
        times, strobe, own, far, node = [], [], [], [], []
        refh, refl = 0.87, 0.33
        pattern = [(o, f) for o in (0, 1) for f in (0, 1) if (o, f) != skip] * 3
        for k, (o, f) in enumerate(pattern):
            base = (k + 1) * 1e-9
            for dt, clock in ((-0.5e-9, 0.0), (0.0, 0.0), (0.1e-9, 1.2), (0.4e-9, 1.2)):
                times.append(base + dt)
                strobe.append(clock)
                own.append(1.2 * o)
                far.append(1.2 * f)
                node.append((refh if o else refl) + classes[o] + (0.05 if f else -0.05))
        columns = {"time": times, "v(padl)": node, "v(xl.txp)": own, "v(xr.txp)": far,
                   "v(xl.refh)": [refh] * len(times), "v(xl.refl)": [refl] * len(times), "v(xl.ev0)": strobe}
        return wave_of(columns)

    def test_known_offsets_per_class(self):
        result = lane.class_offsets(self.wave({1: 6e-3, 0: -4e-3}), "l", "r", "0", 0.6, 0.0)
        self.assertAlmostEqual(result[1], 6e-3, delta=1e-9)
        self.assertAlmostEqual(result[0], -4e-3, delta=1e-9)

    def test_missing_class_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.class_offsets(self.wave({1: 0.0, 0: 0.0}, skip=(1, 0)), "l", "r", "0", 0.6, 0.0)


class Comparison(unittest.TestCase):
    def test_margin_error_both_ways(self):
        self.assertAlmostEqual(lane.margin_error_pct(20.0, 25.0), 20.0)
        self.assertAlmostEqual(lane.margin_error_pct(30.0, 25.0), 20.0)
        self.assertAlmostEqual(lane.margin_error_pct(12.5, 25.0), 50.0)

    def test_closed_transistor_eye_fails(self):
        with self.assertRaises(lane.BenchError):
            lane.margin_error_pct(10.0, 0.0)
        with self.assertRaises(lane.BenchError):
            lane.margin_error_pct(10.0, -3.0)

    def test_worst_phase_either_order(self):
        figures = {"margin_l0_mv": 30.0, "margin_l1_mv": 24.0, "margin_r0_mv": 28.0, "margin_r1_mv": 26.0}
        self.assertEqual(lane.worst_phase(figures, "margin"), 24.0)
        figures["margin_l1_mv"], figures["margin_r1_mv"] = 26.0, 24.0
        self.assertEqual(lane.worst_phase(figures, "margin"), 24.0)
        del figures["margin_r0_mv"]
        with self.assertRaises(lane.BenchError):
            lane.worst_phase(figures, "margin")


class BareFarStep(FakeSimulator):
    STEP = 0.116

    def setUp(self):
        super().setUp()
        self.edge = 1
        self.write = True

    def results(self, name, body, folder):
        if self.write:
            times = [k * 5e-12 for k in range(int(8.2e-9 / 5e-12))]
            lines = ["time v(padl) v(txpr)"]
            for t in times:
                high = (t > 4e-9) == (self.edge > 0)
                settled = 1 - math.exp(-(t - 4e-9) / 50e-12) if t > 4e-9 else 0.0
                node = 0.3 + self.STEP * (settled if self.edge > 0 else 1 - settled)
                lines.append(f"{t:.6e} {node:.9f} {1.2 if high else 0.0}")
            write(folder, "bare.txt", "\n".join(lines) + "\n")
        return {}

    def test_known_step(self):
        self.assertAlmostEqual(lane.measure_bare_far_step({"vdd": 1.2}), self.STEP, delta=1e-6)

    def test_deck_holds_no_front_end(self):
        lane.measure_bare_far_step({"vdd": 1.2})
        deck = self.decks["budget_bare"]
        self.assertNotIn("rx_frontend", deck)
        self.assertEqual(deck.count(f"cap_cmim {lane.CD_SIZE}"), 2)
        self.assertIn("bond_data cnode=1.5e-13", deck)

    def test_falling_far_driver_fails(self):
        self.edge = -1
        with self.assertRaises(lane.BenchError):
            lane.measure_bare_far_step({"vdd": 1.2})

    def test_missing_waveform_fails(self):
        self.write = False
        with self.assertRaises(lane.BenchError):
            lane.measure_bare_far_step({"vdd": 1.2})


class KickDeck(unittest.TestCase):
    CH = {"own_rise": [0.0, 0.53], "far_rise": [0.0, 0.11], "ev_width": 0.53e-9, "ev_edge": (65e-12, 64e-12)}
    TRIMS = {"n0": 39, "n1": 38, "p0": 31, "p1": 0}

    def test_trims_on_their_pins(self):
        deck = lane.kick_deck(1.2, self.CH, self.TRIMS)
        for slicer, code in self.TRIMS.items():
            for bit in range(6):
                level = 1.2 * ((code >> bit) & 1)
                self.assertIn(f"vt{slicer}_{bit}_src t{slicer}_{bit}_s 0 dc {level}\n", deck)

    def test_node_levels_at_the_strobes(self):
        deck = lane.kick_deck(1.2, self.CH, self.TRIMS)
        node, ev0, ev1 = (pwl_points(deck, s) for s in ("vpad", "vev0", "vev1"))
        count = round((lane.BUDGET_SETTLE - lane.KICK_START) / lane.UI) + lane.BUDGET_BITS
        own, far = lane.prbs7(count, lane.SEEDS["l"]), lane.prbs7(count, lane.SEEDS["r"])
        self.assertNotEqual(own[:20], far[:20])
        for k in (0, 1, 7, 30, count - 1):
            t = lane.KICK_START + k * lane.UI
            want = 0.6 + (own[k] - 0.5) * 0.53 + (far[k] - 0.5) * 0.11
            self.assertAlmostEqual(level_at(node, t), want, delta=1e-6)
            self.assertAlmostEqual(level_at(ev1 if k % 2 else ev0, t), 0.6, delta=1e-3)
            self.assertLess(level_at(ev0 if k % 2 else ev1, t), 0.01)


def strobe_wave(rows, columns, strobes=("v(ev0)", "v(ev1)")):
    """A waveform with one strobe a ns, on the two strobe nets in turn, each holding the row's levels.
    rows: [{net: level}], columns: the nets that every row names."""
    times = []
    values = {net: [] for net in tuple(strobes) + tuple(columns)}
    for k, row in enumerate(rows):
        base = (k + 1) * 1e-9
        for dt, clock in ((-0.5e-9, 0.0), (0.0, 0.0), (0.1e-9, 1.2), (0.4e-9, 1.2)):
            times.append(base + dt)
            values[strobes[0]].append(clock if k % 2 == 0 else 0.0)
            values[strobes[1]].append(clock if k % 2 else 0.0)
            for net in columns:
                values[net].append(row[net])
    return wave_of({"time": times, **values})


class LineSpread(unittest.TestCase):
    """RefH moves 3 mV over the strobes where the own bit is 1 and RefL 1 mV where it is 0. Where a
    line is not picked it moves much further, which must not count."""

    def rows(self, count=40):
        rows = []
        for k in range(count):
            own = lane.prbs7(count)[k]
            rows.append({"v(pad)": 0.9 if own else 0.3,
                         "v(refh)": 0.87 + (0.003 * (k % 3 == 0) if own else 0.01 * (k % 2)),
                         "v(refl)": 0.33 + (-0.02 * (k % 2) if own else 0.001 * (k % 4 == 1))})
        return rows

    def spread(self, wave, after=0.0):
        return lane.line_spread(wave, ("v(ev0)", "v(ev1)"), "v(pad)", 0.6, "v(refh)", "v(refl)", 0.6, after)

    def test_known_spreads(self):
        high, low = self.spread(strobe_wave(self.rows(), ("v(pad)", "v(refh)", "v(refl)")))
        self.assertAlmostEqual(high, 3e-3, delta=1e-9)
        self.assertAlmostEqual(low, 1e-3, delta=1e-9)

    def test_strobes_before_after_do_not_count(self):
        rows = self.rows()
        rows[0]["v(refh)"] = rows[0]["v(refl)"] = 0.0
        high, low = self.spread(strobe_wave(rows, ("v(pad)", "v(refh)", "v(refl)")), after=1.5e-9)
        self.assertAlmostEqual(high, 3e-3, delta=1e-9)
        self.assertAlmostEqual(low, 1e-3, delta=1e-9)

    def test_few_strobes_fail(self):
        with self.assertRaises(lane.BenchError):
            self.spread(strobe_wave(self.rows(12), ("v(pad)", "v(refh)", "v(refl)")))

    def test_missing_line_fails(self):
        with self.assertRaises(lane.BenchError):
            self.spread(strobe_wave(self.rows(), ("v(pad)", "v(refh)")))


class ClassCentres(unittest.TestCase):
    """Die L phase 0 (ev0, every other strobe): each class's far-1 and far-0 samples against the
    picked line, placed so that the middle of the eye and the middle of the means differ."""
    SAMPLES = {(1, 1): [0.040, 0.080, 0.080], (1, 0): [-0.030, -0.040, -0.040],
               (0, 1): [0.020, 0.030], (0, 0): [-0.060, -0.070]}

    def wave(self, samples):
        rows = []
        for (o, f), values in samples.items():
            for x in values:
                row = {"v(xl.txp)": 1.2 * o, "v(xr.txp)": 1.2 * f, "v(xl.refh)": 0.87, "v(xl.refl)": 0.33}
                row["v(padl)"] = (0.87 if o else 0.33) + x
                rows += [row, row]
        return strobe_wave(rows, rows[0].keys(), ("v(xl.ev0)", "v(xl.ev1)"))

    def test_known_centres(self):
        centres = lane.class_centres(self.wave(self.SAMPLES), "l", "r", "0", 0.6, 0.0)
        self.assertAlmostEqual(centres[1], 0.005, delta=1e-9)
        self.assertAlmostEqual(centres[0], -0.020, delta=1e-9)
        means = lane.class_offsets(self.wave(self.SAMPLES), "l", "r", "0", 0.6, 0.0)
        self.assertAlmostEqual(means[1], 0.015, delta=1e-9)

    def test_missing_class_fails(self):
        samples = dict(self.SAMPLES)
        del samples[0, 1]
        with self.assertRaises(lane.BenchError):
            lane.class_centres(self.wave(samples), "l", "r", "0", 0.6, 0.0)


class EyeBudget(unittest.TestCase):
    """Far step 118 mV without the slice and 114 mV with it, crosstalk 12.5 and 5 mV a neighbour, so
    79 mV of class eye before the model's items. Each phase's class eyes and centres are set apart."""
    CH = {"far_rise": [0.0, 0.114], "xtalk_near_rise": [0.0, 0.0125], "xtalk_far_rise": [0.0, 0.005]}
    KICKS = {"l": (2e-3, 0.4e-3), "r": (3e-3, 1e-3)}
    LANE_KICKS = {"l": (3.4e-3, 2.7e-3), "r": (4.4e-3, 3.2e-3)}

    def models(self, low="r1"):
        # class eye of each run: ideal, held (settling 0.5), lines (wander's effect 0.2), free (RefL 0.8)
        models = {run: {} for run in lane.BUDGET_RUNS}
        for k, tag in enumerate(lane.PHASE_TAGS):
            ideal = 80.0 - (6.0 if tag == low else k)
            for run, eye in (("ideal", ideal), ("held", ideal - 0.5), ("lines", ideal - 0.7),
                             ("free", ideal - 1.5)):
                models[run][f"eye_own1_{tag}_mv"] = eye + 1.0
                models[run][f"eye_own0_{tag}_mv"] = eye - 1.0
                models[run][f"centre_own1_{tag}_mv"] = -20.0
                models[run][f"centre_own0_{tag}_mv"] = -6.0 - k
        for run in models:
            models[run].update(node_error_start_l_mv=-1.7, node_error_l_mv=-2.8,
                               node_error_start_r_mv=-9.8, node_error_r_mv=-8.8)
        return models

    def budget(self, models, lane_result=None):
        centres = {tag: {1: -0.018, 0: -0.005} for tag in lane.PHASE_TAGS}
        return lane.eye_budget(0.118, self.CH, models, self.KICKS, self.LANE_KICKS, centres,
                               lane_result if lane_result is not None else {"eye_mv": 64.0})

    def test_known_items(self):
        result, worst = self.budget(self.models(low="r1"))
        self.assertEqual(worst, "r1")
        want = {"far_step": 118.0, "slice": 4.0, "xtalk_near_a": 12.5, "xtalk_near_b": 12.5,
                "xtalk_far_a": 5.0, "xtalk_far_b": 5.0, "xtalk_unseen": 79.0 - 74.0, "settling": 0.5,
                "ref_settling": 0.8, "kick": 2.0, "class_offset": 20.0 - 9.0, "wander": 1.0,
                "kick_lane": 3.8, "class_offset_lane": 13.0}
        for name, value in want.items():
            self.assertAlmostEqual(result[f"budget_{name}_mv"], value, delta=1e-9, msg=name)
        eye = 118.0 - 4.0 - 35.0 - 5.0 - 0.5 - 0.8 - 2.0 - 11.0 - 1.0
        self.assertAlmostEqual(result["budget_eye_mv"], eye, delta=1e-9)
        self.assertAlmostEqual(result["budget_eye_r1_mv"], eye, delta=1e-9)
        self.assertAlmostEqual(result["budget_error_mv"], 64.0 - eye, delta=1e-9)

    def test_sum_follows_the_model(self):
        # with a lossless slice, no kick and a mean that neither moves nor costs eye, the sum is the
        # model's merged eye
        models = self.models()
        for run in models:
            models[run]["node_error_r_mv"] = -9.8
        models["lines"] = dict(models["held"])
        ch = dict(self.CH, far_rise=[0.0, 0.118])
        kicks = {"l": (0.0, 0.0), "r": (0.0, 0.0)}
        centres = {tag: {1: 0.0, 0: 0.0} for tag in lane.PHASE_TAGS}
        result, _ = lane.eye_budget(0.118, ch, models, kicks, kicks, centres, {"eye_mv": 60.0})
        free = models["free"]
        merged = 0.5 * (free["eye_own1_r1_mv"] + free["eye_own0_r1_mv"]) - 11.0
        self.assertAlmostEqual(result["budget_eye_r1_mv"], merged, delta=1e-9)

    def test_worst_phase_either_way(self):
        for low, other in (("r1", "l0"), ("l0", "r1")):
            result, worst = self.budget(self.models(low=low))
            self.assertEqual(worst, low)
            self.assertLess(result["budget_eye_mv"], result[f"budget_eye_{other}_mv"])
            self.assertEqual(result["budget_eye_mv"], result[f"budget_eye_{low}_mv"])

    def test_wander_of_either_sign(self):
        models = self.models(low="l0")
        result, _ = self.budget(models)
        self.assertAlmostEqual(result["budget_wander_mv"], 1.1, delta=1e-9)
        for run in models:
            models[run]["node_error_l_mv"] = -0.6
        result, _ = self.budget(models)
        self.assertAlmostEqual(result["budget_wander_mv"], 1.1, delta=1e-9)

    def test_missing_figures_fail(self):
        for run, name in (("ideal", "eye_own0_l1_mv"), ("free", "centre_own1_r0_mv"),
                          ("free", "node_error_start_l_mv"), ("lines", "eye_own1_l0_mv")):
            models = self.models()
            del models[run][name]
            with self.assertRaises(lane.BenchError):
                self.budget(models)
        with self.assertRaises(lane.BenchError):
            self.budget(self.models(), lane_result={"margin_mv": 12.0})


class BudgetModelRuns(LinkModel):
    def test_each_run_with_its_options(self):
        self.fake('case "$*" in\n*ideal*) echo "eye_mv = 3";;\n*held*) echo "eye_mv = 2";;\n'
                  '*settled*) echo "eye_mv = 1";;\n*lane_codes.txt*lane_stimulus.txt) echo "eye_mv = 0";;\nesac\n')
        runs = lane.budget_model_runs({"dir": self.folder}, "p.txt")
        self.assertEqual({run: f["eye_mv"] for run, f in runs.items()},
                         {"free": 0.0, "lines": 1.0, "held": 2.0, "ideal": 3.0})

    def test_failed_run_fails(self):
        self.fake('case "$*" in\n*ideal*) exit 1;;\nesac\necho "eye_mv = 1"\n')
        with self.assertRaises(lane.BenchError):
            lane.budget_model_runs({"dir": self.folder}, "p.txt")


class Stimulus(unittest.TestCase):
    def test_pwl_edges_and_levels(self):
        text = lane.logic_pwl("d0", [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.2)
        pwl = text.splitlines()[0]
        self.assertIn("1.0000e-09 0 1.0500e-09 1.2", pwl)
        self.assertIn("3.0000e-09 1.2 3.0500e-09 0", pwl)
        self.assertNotIn("2.0000e-09", pwl)


class Environment(unittest.TestCase):
    def test_missing_environment_fails(self):
        saved = dict(os.environ)
        try:
            for k in list(os.environ):
                if k.startswith("SIGNOFF_"):
                    del os.environ[k]
            with self.assertRaises(lane.BenchError):
                lane.environment()
        finally:
            os.environ.clear()
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
