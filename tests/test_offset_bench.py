"""Short tests of the offset bench: the logic's search step, the threshold bisection, the aim on txp
and the whole bench on a stand-in front end."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402
import offset  # noqa: E402


def comparator_threshold(offset_v, lsb, code, polarity):
    """A stand-in slicer: its threshold moves by lsb a magnitude step, up where the sign raises it."""
    raises = ((code >> 5) ^ polarity) == 0
    return offset_v + lsb * (code & 31) * (1 if raises else -1)


def search_with(offset_v, lsb, polarity, level=0.0):
    """The search on one stand-in slicer whose node sits level above its line."""
    def decide(trims):
        return {"x": level > comparator_threshold(offset_v, lsb, trims["x"], polarity)}
    return offset.trim_search(decide, ["x"], polarity)["x"]


class SearchStep(unittest.TestCase):
    def test_first_step_sets_the_sign_and_the_msb(self):
        self.assertEqual(offset.search_step(0, 0, True, 0), 16)
        self.assertEqual(offset.search_step(0, 0, False, 0), 48)
        self.assertEqual(offset.search_step(0, 0, True, 1), 48)
        self.assertEqual(offset.search_step(0, 0, False, 1), 16)

    def test_keeps_a_bit_that_moves_the_right_way(self):
        # sign 0 raises at polarity 0: a slicer still reading 1 keeps bit 4 and gets bit 3
        self.assertEqual(offset.search_step(16, 1, True, 0), 24)
        self.assertEqual(offset.search_step(16, 1, False, 0), 8)
        # at polarity 1 sign 0 lowers, so the same decisions go the other way
        self.assertEqual(offset.search_step(16, 1, True, 1), 8)
        self.assertEqual(offset.search_step(16, 1, False, 1), 24)

    def test_last_step_sets_no_further_bit(self):
        self.assertEqual(offset.search_step(33, 5, True, 0), 32)
        self.assertEqual(offset.search_step(33, 5, False, 0), 33)

    def test_out_of_range_fails(self):
        for args in ((64, 0, True, 0), (0, 6, True, 0), (0, 0, True, 2)):
            with self.assertRaises(lane.BenchError):
                offset.search_step(*args)

    def test_known_offset_both_signs_both_polarities(self):
        # 2 mV steps: +11 mV needs the threshold lowered by 5.5 steps, -11 mV raised by as many
        for polarity in (0, 1):
            for offset_v in (11e-3, -11e-3):
                code = search_with(offset_v, 2e-3, polarity)
                residual = comparator_threshold(offset_v, 2e-3, code, polarity)
                self.assertLessEqual(abs(residual), 2e-3, (polarity, offset_v, code))
                self.assertEqual(code >> 5, int((offset_v > 0) != (polarity == 1)), (polarity, offset_v))
                self.assertIn(code & 31, (5, 6))

    def test_known_codes(self):
        self.assertEqual(search_with(10e-3, 2e-3, 0, level=-1e-3), 37)
        self.assertEqual(search_with(-10e-3, 2e-3, 0, level=-1e-3), 4)
        self.assertEqual(search_with(10e-3, 2e-3, 1, level=-1e-3), 5)

    def test_carry_between_15_and_16(self):
        # the MSB step at 16 decides between 15 and 16, in either sign
        self.assertEqual(search_with(-15.5e-3, 1e-3, 0), 15)
        self.assertEqual(search_with(-16.5e-3, 1e-3, 0), 16)
        self.assertEqual(search_with(15.5e-3, 1e-3, 0), 32 + 15)
        self.assertEqual(search_with(16.5e-3, 1e-3, 0), 32 + 16)

    def test_limit_at_31(self):
        self.assertEqual(search_with(-80e-3, 1e-3, 0), 31)
        self.assertEqual(search_with(80e-3, 1e-3, 0), 63)
        self.assertEqual(search_with(80e-3, 1e-3, 1), 31)

    def test_decisions_of_other_slicers_fail(self):
        with self.assertRaises(lane.BenchError):
            offset.trim_search(lambda trims: {"n0": True}, ["n0", "n1"], 0)


class SearchStepAgainstLogic(unittest.TestCase):
    """Every input of the search step, through the logic's own function in Icarus."""

    def test_every_input_as_the_logic(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        image = os.path.join(folder, "tb.vvp")
        sources = [os.path.join(ROOT, p) for p in ("rtl/slice_pkg.sv", "rtl/slice_offset_cal.sv",
                                                   "tests/offset_search_tb.sv")]
        build = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
        self.assertEqual(build.returncode, 0, build.stderr)
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        rows = [l.split() for l in run.stdout.splitlines() if re.match(r"^\d+ \d+ \d+ \d+ \d+$", l)]
        self.assertEqual(len(rows), 64 * 6 * 2 * 2)
        for trim, step, reads, polarity, following in (map(int, r) for r in rows):
            self.assertEqual(offset.search_step(trim, step, bool(reads), polarity), following,
                             (trim, step, reads, polarity))


class Bisection(unittest.TestCase):
    RAILS = (-0.3, 0.8)

    def bisect(self, true, low=-0.1, high=0.1, landing=0.0, rounds=offset.ROUNDS):
        bracket = offset.Bracket(low, high, *self.RAILS)
        for k in range(rounds):
            if bracket.narrowed():
                return bracket.threshold("test"), k
            level = bracket.probe() + landing * (-1) ** k
            bracket.narrow(level, level > true, "test")
        return bracket.threshold("test"), rounds

    def test_known_threshold_to_half_a_millivolt(self):
        for true in (7.3e-3, -41.7e-3, 0.0):
            found, rounds = self.bisect(true)
            self.assertAlmostEqual(found, true, delta=0.25e-3)
            self.assertLessEqual(rounds, 9)

    def test_landing_off_the_aim_still_narrows(self):
        found, _ = self.bisect(12.34e-3, landing=0.3e-3)
        self.assertAlmostEqual(found, 12.34e-3, delta=0.25e-3)

    def test_beyond_the_prior_opens_again(self):
        for true in (31e-3, -31e-3, 0.52, -0.27):
            found, _ = self.bisect(true, -6e-3, 6e-3, rounds=40)
            self.assertAlmostEqual(found, true, delta=0.25e-3)

    def test_one_sided_prior_up_to_the_rail(self):
        found, rounds = self.bisect(0.41, 5e-3, self.RAILS[1])
        self.assertAlmostEqual(found, 0.41, delta=0.25e-3)
        self.assertLessEqual(rounds, 11)

    def test_threshold_beyond_the_rails_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "rail"):
            self.bisect(self.RAILS[1] + 0.01, 0.5, 0.7, rounds=40)
        with self.assertRaisesRegex(lane.BenchError, "rail"):
            self.bisect(self.RAILS[0] - 0.01, -0.2, 0.0, rounds=40)

    def test_too_few_rounds_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "only narrowed"):
            self.bisect(7.3e-3, rounds=4)

    def test_decisions_against_each_other(self):
        def after_zero_at_5_mv():
            bracket = offset.Bracket(-0.1, 0.1, *self.RAILS)
            bracket.narrow(5e-3, False, "test")
            return bracket

        bracket = after_zero_at_5_mv()
        bracket.narrow(4.8e-3, True, "test")
        self.assertTrue(bracket.narrowed())
        self.assertAlmostEqual(bracket.threshold("test"), 4.9e-3)

        # a memory of 1.2 mV leaves the flip between the two, still to be narrowed
        bracket = after_zero_at_5_mv()
        bracket.narrow(3.8e-3, True, "test")
        self.assertEqual((bracket.low, bracket.high, bracket.low_tested, bracket.high_tested),
                         (3.8e-3, 5e-3, True, True))
        self.assertFalse(bracket.narrowed())
        with self.assertRaises(lane.BenchError):
            after_zero_at_5_mv().narrow(5e-3 - offset.MEMORY - 0.1e-3, True, "test")
        bracket = offset.Bracket(-0.1, 0.1, *self.RAILS)
        bracket.narrow(-5e-3, True, "test")
        with self.assertRaises(lane.BenchError):
            bracket.narrow(-5e-3 + offset.MEMORY + 0.1e-3, False, "test")

    def test_garbled_prior_fails(self):
        for low, high in ((math.nan, 0.01), (0.01, 0.01), (0.0, math.inf), (0.9, 1.0)):
            with self.assertRaises(lane.BenchError):
                offset.Bracket(low, high, *self.RAILS)

    def test_first_bracket_after_trim(self):
        rails = (-0.8, 0.3)
        self.assertEqual(offset.after_trim(37, -4e-3, True, rails), (-4e-3 - offset.SPAN, -4e-3 + offset.SPAN))
        self.assertEqual(offset.after_trim(63, 2e-3, False, rails), (2e-3 - offset.SPAN, 0.3))
        self.assertEqual(offset.after_trim(31, 2e-3, True, rails), (-0.8, 2e-3 + offset.SPAN))


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        values = {"n0": 3e-3, "n1": -9e-3, "p0": 8e-3, "p1": 1e-3}
        self.assertEqual(offset.worst(values), ("n1", -9e-3))
        self.assertEqual(offset.worst(dict(reversed(list(values.items())))), ("n1", -9e-3))
        values = {"n0": 3e-3, "n1": 2e-3, "p0": -1e-3, "p1": 12e-3}
        self.assertEqual(offset.worst(values), ("p1", 12e-3))
        self.assertEqual(offset.worst(dict(reversed(list(values.items())))), ("p1", 12e-3))

    def test_figures_in_millivolts(self):
        codes = {"n0": 37, "n1": 4, "p0": 0, "p1": 63}
        after = {"n0": 0.2e-3, "n1": -1.1e-3, "p0": 0.4e-3, "p1": 30e-3}
        before = {"n0": 10e-3, "n1": -9e-3, "p0": -14e-3, "p1": 92e-3}
        figures = offset.figures(codes, after, before)
        self.assertAlmostEqual(figures["after_mv"], 30.0)
        self.assertAlmostEqual(figures["before_mv"], 92.0)
        self.assertAlmostEqual(figures["before_p0_mv"], -14.0)
        self.assertEqual(figures["trim_p1"], 63)

    def test_missing_or_garbled_threshold_fails(self):
        for values in ({}, {"n0": math.nan}, {"n0": 1e-3, "n1": None}):
            with self.assertRaises(lane.BenchError):
                offset.worst(values)


class Aim(unittest.TestCase):
    def test_newton_steps_land_on_a_known_slope(self):
        aiming = offset.Aiming()
        slope, bias = 0.40, 2e-3
        for wanted in (0.1, -0.05, 0.02, 0.021):
            step = aiming.step("n0", wanted)
            aiming.record("n0", step, slope * step + bias)
        step = aiming.step("n0", 0.03)
        self.assertAlmostEqual(slope * step + bias, 0.03, delta=1e-6)

    def test_no_slope_across_a_code(self):
        aiming = offset.Aiming()
        aiming.record("p1", 0.1, 0.044)
        aiming.new_code()
        aiming.record("p1", 0.2, 0.2)
        self.assertNotIn("p", aiming.slope)

    def test_garbled_move_fails(self):
        with self.assertRaises(lane.BenchError):
            offset.Aiming().record("n1", 0.1, math.nan)


class FakeFrontEnd:
    """Stands in for the ngspice instance: the bench sources as the bench alters them, the node
    tied to a line or, with the tie open, following txp through C_D, and four slicers whose
    thresholds move with their codes as comparator_threshold has it. Vectors are sampled every
    10 ps."""

    STEP = 10e-12

    def __init__(self, vdd, slicers, echo=0.43, tie_residual=-1e-3, garble=None):
        self.vdd = vdd
        self.slicers = slicers
        self.echo = echo
        self.tie_residual = tie_residual
        self.garble = garble or {}
        self.lines = {"n": vdd / 2 + offset.HALF_ECHO * vdd, "p": vdd / 2 - offset.HALF_ECHO * vdd}
        self.sources = {"txp": [(0.0, vdd)], "tie_h": [(0.0, vdd)], "tie_l": [(0.0, 0.0)]}
        self.sources.update({f"t{s}_{b}": [(0.0, 0.0)] for s in offset.SLICERS for b in range(6)})
        self.time = []
        self.vectors = {k: [] for k in ("pad", "refh", "refl", "qn0", "qn1", "qp0", "qp1")}
        self.q = {s: 0.0 for s in offset.SLICERS}
        self.anchor = None
        self.edges = []
        self.options = []
        self.collapse_at = None
        self.collapsed = False

    def load(self, deck):
        if not os.path.isfile(deck):
            raise lane.BenchError(f"no deck {deck}")

    def command(self, text):
        if self.collapsed:
            raise lane.BenchError(f"ngspice failed on '{text}': Timestep too small")
        if text.startswith("option "):
            self.options.append(text)
            return
        m = re.match(r"alter @v(\w+)\[pwl\] = \[ (.*) \]$", text)
        if not m or m.group(1) not in self.sources:
            raise lane.BenchError(f"stand-in: unknown command {text}")
        words = [float(w) for w in m.group(2).split()]
        self.sources[m.group(1)] = list(zip(words[0::2], words[1::2]))

    def breakpoint(self, time):
        pass

    def restart(self, reltol):
        self.collapsed = False
        self.options.append(f"option reltol={reltol:g}")
        self.time = []
        self.vectors = {k: [] for k in self.vectors}
        self.q = {s: 0.0 for s in offset.SLICERS}
        self.anchor = None
        self.edges = []
        self.collapse_at = None

    def level(self, source, t):
        points = self.sources[source]
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]

    def node(self, t):
        if self.level("tie_h", t) > self.vdd / 2:
            self.anchor = None
            return self.lines["n"] + self.tie_residual
        if self.level("tie_l", t) > self.vdd / 2:
            self.anchor = None
            return self.lines["p"] + self.tie_residual
        if self.anchor is None:
            self.anchor = (self.lines["p"] + self.tie_residual, self.level("txp", t))
        base, txp = self.anchor
        return base + self.echo * (self.level("txp", t) - txp)

    def code(self, slicer, t):
        return sum(int(self.level(f"t{slicer}_{b}", t) > self.vdd / 2) << b for b in range(6))

    def run_to(self, end):
        if self.collapse_at is not None and end > self.collapse_at:
            self.collapsed = True
            raise lane.BenchError("ngspice failed on 'resume': doAnalyses: TRAN:  Timestep too small; "
                                  f"time = {self.collapse_at:g}")
        t = self.time[-1] + self.STEP if self.time else 0.0
        while t <= end + 1e-18:
            t = min(t, end)
            slot = math.floor(t / offset.UI + 1e-9)
            edge = slot * offset.UI + offset.EV_LEAD
            if edge <= t and edge not in self.edges:
                self.edges.append(edge)
                x = self.node(edge - 30e-12)
                for s in offset.SLICERS:
                    if int(s[1]) == slot % 2:
                        offset_v, lsb, polarity = self.slicers[s]
                        line = self.lines[s[0]]
                        flip = comparator_threshold(offset_v, lsb, self.code(s, edge), polarity)
                        self.q[s] = self.vdd if x - line > flip else 0.0
            self.time.append(t)
            self.vectors["pad"].append(self.node(t))
            self.vectors["refh"].append(self.lines["n"])
            self.vectors["refl"].append(self.lines["p"])
            for s in offset.SLICERS:
                self.vectors[f"q{s}"].append(self.garble.get(f"q{s}", self.q[s]))
            if t >= end:
                break
            t += self.STEP

    def vector(self, name):
        if name == "time":
            return list(self.time)
        key = name[2:-1] if name.startswith("v(") else name
        if key not in self.vectors:
            raise lane.BenchError(f"ngspice has no vector {name}")
        if key in self.garble:
            return [self.garble[key]] * len(self.time)
        return list(self.vectors[key])

    def close(self):
        pass


class WholeBench(unittest.TestCase):
    SLICERS = {"n0": (10.3e-3, 2e-3, 0), "n1": (-7.2e-3, 1.5e-3, 0), "p0": (4.2e-3, 2.5e-3, 0),
               "p1": (90.3e-3, 2e-3, 0)}

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.env = {"dir": self.folder, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
        saved = lane.spiceinit
        lane.spiceinit = lambda folder: None
        self.addCleanup(setattr, lane, "spiceinit", saved)
        self.addCleanup(shutil.rmtree, self.folder)

    def run_bench(self, slicers, polarity=None, **fake):
        return offset.run(self.env, polarity or offset.POLARITY, lambda folder: FakeFrontEnd(1.2, slicers, **fake))

    def test_known_codes_and_thresholds(self):
        result = self.run_bench(self.SLICERS)
        expected = {s: search_with(o, lsb, pol, level=-1e-3) for s, (o, lsb, pol) in self.SLICERS.items()}
        self.assertEqual(expected["n0"], 37)
        self.assertEqual(expected["p1"], 63)
        for s, (o, lsb, pol) in self.SLICERS.items():
            self.assertEqual(result[f"trim_{s}"], expected[s])
            self.assertAlmostEqual(result[f"before_{s}_mv"], o * 1e3, delta=0.25)
            after = comparator_threshold(o, lsb, expected[s], pol)
            self.assertAlmostEqual(result[f"after_{s}_mv"], after * 1e3, delta=0.25)
        self.assertAlmostEqual(result["before_mv"], 90.3, delta=0.25)
        self.assertAlmostEqual(result["after_mv"], 28.3, delta=0.25)
        with open(os.path.join(self.folder, "offset", "params.spice")) as params:
            text = params.read()
        self.assertIn(".param refh_dc=0.865\n", text)
        self.assertIn(".param refl_dc=0.335\n", text)

    def test_polarity_of_the_p_kind(self):
        slicers = dict(self.SLICERS, p0=(4.2e-3, 2.5e-3, 1), p1=(-20.3e-3, 2e-3, 1))
        result = self.run_bench(slicers, polarity={"n": 0, "p": 1})
        for s in ("p0", "p1"):
            o, lsb, pol = slicers[s]
            code = search_with(o, lsb, pol, level=-1e-3)
            self.assertEqual(result[f"trim_{s}"], code)
            self.assertAlmostEqual(result[f"after_{s}_mv"], comparator_threshold(o, lsb, code, pol) * 1e3,
                                   delta=0.25)

    def test_undecided_latch_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "undecided"):
            self.run_bench(self.SLICERS, garble={"qp0": 0.6})

    def test_garbled_node_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "finite"):
            self.run_bench(self.SLICERS, garble={"pad": math.nan})

    def test_threshold_beyond_the_rails_fails(self):
        with self.assertRaisesRegex(lane.BenchError, "rail"):
            self.run_bench(dict(self.SLICERS, n1=(0.32, 1e-3, 0)))

    def test_collapsed_time_step_runs_once_more(self):
        instances = []

        def open_spice(folder):
            front_end = FakeFrontEnd(1.2, self.SLICERS)
            front_end.collapse_at = 50e-9
            instances.append(front_end)
            return front_end

        saved = list(lane.RETRIED)
        self.addCleanup(lambda: lane.RETRIED.__setitem__(slice(None), saved))
        result = offset.run(self.env, offset.POLARITY, open_spice)
        self.assertEqual(len(instances), 1)
        self.assertEqual(instances[0].options, [f"option reltol={lane.RETRY_RELTOL:g}"])
        self.assertEqual(lane.RETRIED[-1], "offset")
        self.assertEqual(result, self.run_bench(self.SLICERS))
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "offset", "collapsed_decisions.txt")))

    def test_second_collapse_fails(self):
        front_end = FakeFrontEnd(1.2, self.SLICERS)
        front_end.collapse_at = 30e-9
        restart = front_end.restart

        def collapse_again(reltol):
            restart(reltol)
            front_end.collapse_at = 40e-9
        front_end.restart = collapse_again
        saved = list(lane.RETRIED)
        self.addCleanup(lambda: lane.RETRIED.__setitem__(slice(None), saved))
        with self.assertRaisesRegex(lane.BenchError, "Timestep too small"):
            offset.run(self.env, offset.POLARITY, lambda folder: front_end)

    def test_decisions_are_written(self):
        self.run_bench(self.SLICERS)
        with open(os.path.join(self.folder, "offset", "decisions.txt")) as text:
            rows = text.read().splitlines()
        self.assertEqual(rows[0], "slot slicer code level_mv line_mv reads")
        self.assertEqual(rows[1], "4 n0 0 -1.000 0.000 0")
        self.assertEqual(rows[2], "5 n1 0 -1.000 0.000 1")
        self.assertGreater(len(rows), 1 + 4 * offset.SEARCH_STEPS + 4 * 8)


class SharedLibrary(unittest.TestCase):
    """The ngspice library itself, on decks of a resistor and a capacitor."""

    def deck(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as out:
            out.write(text)
        return folder, path

    def test_missing_or_broken_library_fails(self):
        folder, path = self.deck("* rc\n.end\n")
        saved = offset.LIBRARY
        self.addCleanup(setattr, offset, "LIBRARY", saved)
        for library in (None, os.path.join(folder, "nowhere.so"), path):
            offset.LIBRARY = library
            with self.assertRaises(lane.BenchError):
                offset.Spice(folder)

    def test_stops_where_asked_and_resumes(self):
        folder, path = self.deck("* rc\nv1 a 0 pwl(0 0)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n\n.end\n")
        spice = offset.Spice(folder)
        self.addCleanup(spice.close)
        spice.load(path)
        spice.run_to(3e-9)
        self.assertAlmostEqual(spice.vector("time")[-1], 3e-9, delta=1e-18)
        spice.breakpoint(3e-9)
        spice.command("alter @v1[pwl] = [ 0 0 3e-9 0 3.05e-9 1 ]")
        spice.run_to(8e-9)
        b = spice.vector("v(b)")
        self.assertAlmostEqual(b[-1], 1 - math.exp(-(8e-9 - 3.025e-9) / 1e-9), delta=0.01)

    def test_missing_vector_and_end_of_run_fail(self):
        folder, path = self.deck("* rc\nv1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 5n\n.end\n")
        spice = offset.Spice(folder)
        self.addCleanup(spice.close)
        spice.load(path)
        spice.run_to(1e-9)
        with self.assertRaises(lane.BenchError):
            spice.vector("v(nowhere)")
        with self.assertRaises(lane.BenchError):
            spice.run_to(6e-9)

    def test_bad_deck_fails(self):
        folder, path = self.deck("* bad\nv1 a 0 dc 1\nx1 a 0 nokit_cell\n.tran 10p 5n\n.end\n")
        spice = offset.Spice(folder)
        self.addCleanup(spice.close)
        with self.assertRaises(lane.BenchError):
            spice.load(path)
            spice.run_to(1e-9)


if __name__ == "__main__":
    unittest.main()
