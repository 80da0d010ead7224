"""Short tests of the lane bench's code choices and stimulus."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import lane  # noqa: E402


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
    def test_ladder_code_known_answer(self):
        # vmid + 0.16 VDD is code 0, vmid + 0.30 VDD code 63, the middle 31 or 32
        self.assertEqual(lane.ladder_code(0.16 * 1.2, 1.2), 0)
        self.assertEqual(lane.ladder_code(0.30 * 1.2, 1.2), 63)
        self.assertEqual(lane.ladder_code(0.23 * 1.2, 1.2), 32)
        self.assertEqual(lane.ladder_code(0.265, 1.2), 27)

    def test_ladder_code_clamps(self):
        self.assertEqual(lane.ladder_code(0.0, 1.2), 0)
        self.assertEqual(lane.ladder_code(1.0, 1.2), 63)

    def test_trim_sign_and_magnitude(self):
        self.assertEqual(lane.trim_bits(0), [0, 0, 0, 0, 0, 0])
        self.assertEqual(lane.trim_bits(5), [1, 0, 1, 0, 0, 0])
        self.assertEqual(lane.trim_bits(-5), [1, 0, 1, 0, 0, 1])
        self.assertEqual(lane.trim_bits(40), [1, 1, 1, 1, 1, 0])

    def test_bits_of(self):
        self.assertEqual(lane.bits_of(6, 4), [0, 1, 1, 0])


class Window(unittest.TestCase):
    def test_best_phase_before_far_edge(self):
        # own at 0 ps, far at 500 ps: the window that ends on the far edge wins, because the own
        # echo needs the longer hold
        phase, margin = lane.best_phase(0.0, 500e-12)
        expected = (500e-12 - lane.SETTLE - lane.HOLD_FAR) / 2
        self.assertAlmostEqual(margin, expected, delta=2e-12)
        self.assertAlmostEqual(phase, lane.SETTLE + expected, delta=2e-12)

    def test_best_phase_edges_swapped(self):
        # the same edges the other way round: the window after the own edge still wins
        phase, margin = lane.best_phase(500e-12, 0.0)
        expected = (500e-12 - lane.SETTLE - lane.HOLD_FAR) / 2
        self.assertAlmostEqual(margin, expected, delta=2e-12)
        self.assertAlmostEqual(phase, 500e-12 + lane.SETTLE + expected, delta=2e-12)

    def test_best_phase_keeps_own_hold(self):
        # a wide window that ends on an own edge loses to a narrower one that ends on a far edge
        phase, margin = lane.best_phase(0.0, 480e-12)
        self.assertAlmostEqual(margin, (480e-12 - lane.SETTLE - lane.HOLD_FAR) / 2, delta=2e-12)
        self.assertLess(phase, 480e-12 - lane.HOLD_FAR + 2e-12)

    def test_choose_delay_code_nearest_modulo(self):
        strobes = [1.0e-9 + k * 80e-12 for k in range(16)]
        self.assertEqual(lane.choose_delay_code(strobes, 0.0), 0)
        self.assertEqual(lane.choose_delay_code(strobes, 400e-12), 5)
        self.assertEqual(lane.choose_delay_code(strobes, 950e-12), 12)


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
