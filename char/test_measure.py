"""Unit tests of measure.py on hand-made waveforms whose answer is known:
straight ramps, steps and constants, with the edge cases (no crossing, a
crossing on the first sample, falling edges, windows between samples).
Run: python3 -m unittest discover -s char -p 'test_*.py'"""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure as m  # noqa: E402

PS = 1e-12


def ramp(t0, t1, y0, y1, tstop, n=101):
    """Samples of a waveform: y0 until t0, linear to y1 at t1, then y1."""
    t = [tstop * k / (n - 1) for k in range(n)]
    y = [y0 if x <= t0 else y1 if x >= t1 else y0 + (y1 - y0) * (x - t0) / (t1 - t0) for x in t]
    return t, y


class Interpolation(unittest.TestCase):
    def test_at_between_samples(self):
        self.assertAlmostEqual(m.at([0, 1, 2], [0, 10, 30], 1.5), 20)

    def test_at_on_a_sample(self):
        self.assertEqual(m.at([0, 1, 2], [0, 10, 30], 1), 10)

    def test_at_outside_holds_the_end_values(self):
        self.assertEqual(m.at([0, 1, 2], [5, 10, 30], -1), 5)
        self.assertEqual(m.at([0, 1, 2], [5, 10, 30], 3), 30)

    def test_window_is_inclusive(self):
        self.assertEqual(m.window([0, 1, 2, 3], [4, 5, 6, 7], 1, 2), [5, 6])
        self.assertEqual(m.window([0, 1, 2, 3], [4, 5, 6, 7], 1.2, 1.8), [])

    def test_mean_pp(self):
        self.assertEqual(m.mean_pp([1, 3, 2, 6]), (3, 5))
        with self.assertRaises(ValueError):
            m.mean_pp([])


class Crossing(unittest.TestCase):
    def test_rising(self):
        t, y = ramp(1.0, 3.0, -1.0, 1.0, 4.0)
        self.assertAlmostEqual(m.crossing(t, y, 0.0, 0, 4, True), 2.0)
        self.assertAlmostEqual(m.crossing(t, y, 0.5, 0, 4, True), 2.5)

    def test_falling(self):
        t, y = ramp(1.0, 3.0, 1.0, -1.0, 4.0)
        self.assertAlmostEqual(m.crossing(t, y, 0.0, 0, 4, False), 2.0)
        self.assertIsNone(m.crossing(t, y, 0.0, 0, 4, True))

    def test_no_crossing(self):
        t, y = ramp(1.0, 3.0, -1.0, -0.5, 4.0)
        self.assertIsNone(m.crossing(t, y, 0.0, 0, 4, True))

    def test_outside_the_window(self):
        t, y = ramp(1.0, 3.0, -1.0, 1.0, 4.0)
        self.assertIsNone(m.crossing(t, y, 0.0, 2.5, 4, True))
        self.assertIsNone(m.crossing(t, y, 0.0, 0, 1.5, True))
        # a window edge between two samples: the crossing before it is not taken
        self.assertIsNone(m.crossing([0, 1, 2], [0, 1, 1], 0.5, 0.6, 2, True))

    def test_first_interval_and_first_sample(self):
        self.assertAlmostEqual(m.crossing([0, 1, 2], [0, 1, 1], 0.5, 0, 2, True), 0.5)
        # a waveform that starts on the level has not crossed it
        self.assertIsNone(m.crossing([0, 1, 2], [0.5, 1, 1], 0.5, 0, 2, True))

    def test_sample_on_the_level(self):
        self.assertEqual(m.crossing([0, 1, 2], [-1, 0, 1], 0.0, 0, 2, True), 1)
        self.assertEqual(m.crossing([0, 1, 2], [1, 0, -1], 0.0, 0, 2, False), 1)

    def test_first_of_two(self):
        self.assertAlmostEqual(m.crossing([0, 1, 2, 3, 4], [-1, 1, -1, 1, 1], 0, 0, 4, True), 0.5)
        self.assertAlmostEqual(m.crossing([0, 1, 2, 3, 4], [-1, 1, -1, 1, 1], 0, 1, 4, True), 2.5)


class Integral(unittest.TestCase):
    def test_constant(self):
        self.assertAlmostEqual(m.integral([0, 1, 2, 3], [2, 2, 2, 2], 0.5, 2.5), 4.0)

    def test_ramp_between_samples(self):
        # y = t from 0 to 4; integral over [1.5, 3.5] is (3.5^2 - 1.5^2) / 2
        t = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(m.integral(t, t, 1.5, 3.5), 5.0)

    def test_empty_or_reversed_interval(self):
        self.assertEqual(m.integral([0, 1, 2], [1, 1, 1], 1.5, 1.5), 0.0)
        self.assertEqual(m.integral([0, 1, 2], [1, 1, 1], 2, 1), 0.0)

    def test_edge_energy(self):
        # 3 uA above a 1 uA static current for 2 ns at 1.2 V
        t = [0, 1e-9, 2e-9, 3e-9]
        self.assertAlmostEqual(m.edge_energy(t, [4e-6] * 4, 1e-9, 3e-9, 1e-6, 1.2), 1.2 * 6e-15)


def gate(t_in, in_ramp, t_out, out_ramp, up, swing=0.3, tstop=2e-9):
    """An input edge crossing 0 at t_in and an output edge crossing 0 at
    t_out, both straight ramps over +-swing/2 (rising output when up)."""
    t = [k * PS for k in range(int(tstop / PS) + 1)]
    _, vin = ramp(t_in - in_ramp / 2, t_in + in_ramp / 2, -swing / 2, swing / 2, tstop, len(t))
    a, b = (-swing / 2, swing / 2) if up else (swing / 2, -swing / 2)
    _, vout = ramp(t_out - out_ramp / 2, t_out + out_ramp / 2, a, b, tstop, len(t))
    return t, vin, vout


class Edge(unittest.TestCase):
    def test_rising_output(self):
        t, vin, vout = gate(500 * PS, 100 * PS, 650 * PS, 200 * PS, True)
        d, tr = m.edge(t, vin, vout, 450 * PS, 1900 * PS, True, True, 100 * PS, 0.3)
        self.assertAlmostEqual(d / PS, 150, places=3)
        self.assertAlmostEqual(tr / PS, 0.6 * 200, places=3)

    def test_falling_output_inverting(self):
        t, vin, vout = gate(500 * PS, 100 * PS, 650 * PS, 300 * PS, False)
        d, tr = m.edge(t, vin, vout, 450 * PS, 1900 * PS, True, False, 100 * PS, 0.3)
        self.assertAlmostEqual(d / PS, 150, places=3)
        self.assertAlmostEqual(tr / PS, 180, places=3)

    def test_output_that_does_not_switch(self):
        t, vin, _ = gate(500 * PS, 100 * PS, 650 * PS, 200 * PS, True)
        r = m.edge(t, vin, [-0.15] * len(t), 450 * PS, 1900 * PS, True, True, 100 * PS, 0.3)
        self.assertIsInstance(r, str)
        self.assertIn("does not rise", r)

    def test_output_the_wrong_way(self):
        t, vin, vout = gate(500 * PS, 100 * PS, 650 * PS, 200 * PS, False)
        r = m.edge(t, vin, vout, 450 * PS, 1900 * PS, True, True, 100 * PS, 0.3)
        self.assertIn("does not rise", r)

    def test_output_moves_but_never_crosses(self):
        t, vin, _ = gate(500 * PS, 100 * PS, 650 * PS, 200 * PS, True)
        _, vout = ramp(600 * PS, 800 * PS, -0.3, -0.05, 2e-9, len(t))
        r = m.edge(t, vin, vout, 450 * PS, 1900 * PS, True, True, 100 * PS, 0.3)
        self.assertEqual(r, "an edge has no crossing")

    def test_input_crossing_outside_its_ramp(self):
        t, vin, vout = gate(900 * PS, 100 * PS, 950 * PS, 200 * PS, True)
        r = m.edge(t, vin, vout, 450 * PS, 1900 * PS, True, True, 100 * PS, 0.3)
        self.assertEqual(r, "an edge has no crossing")

    def test_settled(self):
        t = [k * PS for k in range(2001)]
        y = [0.3 * (1 - math.exp(-x / (100 * PS))) for x in t]
        self.assertTrue(m.settled(t, y, 0, 2000 * PS, 0.003))
        self.assertFalse(m.settled(t, y, 0, 300 * PS, 0.003))

    def test_deviation(self):
        self.assertAlmostEqual(m.deviation(110, 100), 0.1)
        self.assertAlmostEqual(m.deviation(462.36, 231.29), 0.999, places=3)
        with self.assertRaises(ValueError):
            m.deviation(1, 0)


class Arcs(unittest.TestCase):
    AND2 = {(0, 0): "01", (0, 1): "01", (1, 0): "01", (1, 1): "10"}
    XOR2 = {(0, 0): "01", (0, 1): "10", (1, 0): "10", (1, 1): "01"}

    def test_conditions_and2(self):
        self.assertEqual(m.arc_conditions(self.AND2, 0, 0), [((0, 1), True)])
        self.assertEqual(m.arc_conditions(self.AND2, 1, 1), [((1, 0), False)])

    def test_conditions_xor2_and_sense(self):
        c = m.arc_conditions(self.XOR2, 0, 0)
        self.assertEqual(c, [((0, 0), True), ((0, 1), False)])
        self.assertEqual(m.sense(c), "non_unate")
        self.assertEqual(m.sense([((0, 1), True)]), "positive_unate")
        self.assertEqual(m.sense([((0, 1), False)]), "negative_unate")
        with self.assertRaises(ValueError):
            m.sense([])

    def test_no_arc_where_the_output_ignores_the_input(self):
        self.assertEqual(m.arc_conditions({(0, 0): "1", (0, 1): "0", (1, 0): "1",
                                           (1, 1): "0"}, 0, 0), [])

    def test_extremes(self):
        conds = [((k,), k % 2 == 0) for k in range(8)]
        self.assertEqual(m.extremes(conds), [((0,), True), ((1,), False), ((6,), True),
                                             ((7,), False)])
        self.assertEqual(m.extremes([((3,), True)]), [((3,), True)])


class ModelCheck(unittest.TestCase):
    def test_bit(self):
        self.assertEqual(m.bit(1.1, 1.05), "1")
        self.assertEqual(m.bit(1.0, 1.05), "0")
        self.assertEqual(m.bit(1.05, 1.05), "0")

    def test_movement(self):
        t = [0, 1, 2, 3, 4]
        y = [0, 0, 1, 1, 1]
        self.assertEqual(m.movement(t, y, [2, 4], 1), 1)
        self.assertEqual(m.movement(t, y, [4], 1), 0)


class Toggle(unittest.TestCase):
    def test_every_edge_but_the_first(self):
        # edges at 0.5, 1.5, ... 6.5 (the last at the end of the run); the
        # level before the first is the state the bench started from
        self.assertEqual([round(x, 9) for x in m.edge_levels_times(0.5, 1.0, 6.5, 0.1)],
                         [1.4, 2.4, 3.4, 4.4, 5.4, 6.4])
        self.assertEqual([round(x, 9) for x in m.edge_levels_times(0.5, 1.0, 6.9, 0.1)],
                         [1.4, 2.4, 3.4, 4.4, 5.4, 6.4])

    def test_fine_grid_steps_from_the_pass(self):
        g = m.fine_grid(1.0)
        self.assertEqual(len(g), 7)
        for k, f in enumerate(g, 1):
            self.assertAlmostEqual(f, 2 ** (k / 8))
        self.assertLess(g[-1], 2.0)

    def test_reached(self):
        self.assertEqual(m.toggle_reached([0.29, -0.28, 0.3, -0.29], 0.3, 0.9), (True, 0.28))
        ok, amp = m.toggle_reached([0.29, -0.2, 0.3, -0.29], 0.3, 0.9)
        self.assertFalse(ok)
        self.assertAlmostEqual(amp, 0.2)
        # full amplitude but stuck on one side: the output did not toggle
        self.assertFalse(m.toggle_reached([0.3, 0.3, -0.3, 0.3], 0.3, 0.9)[0])
        # one short period among many fails the whole run
        self.assertFalse(m.toggle_reached([0.29, -0.29] * 5 + [0.26, -0.29], 0.3, 0.9)[0])


class MaxRate(unittest.TestCase):
    """search.max_rate on a cell that passes below a known rate."""

    def rate(self, limit, floor=None):
        import search
        tried = []

        def run(f):
            tried.append(f)
            return f <= limit, None
        return search.max_rate(run, 6e9, floor), tried

    def test_grid_then_fine_steps(self):
        (best, at_limit, _), tried = self.rate(0.3e9)
        self.assertAlmostEqual(best, 0.25e9 * 2 ** (2 / 8))
        self.assertFalse(at_limit)
        self.assertEqual(tried[:3], [0.125e9, 0.25e9, 0.5e9])

    def test_below_the_grid_without_a_floor(self):
        (best, _, seen), tried = self.rate(0.1e9)
        self.assertIsNone(best)
        self.assertEqual(tried, [0.125e9])

    def test_below_the_grid_down_to_the_floor(self):
        (best, at_limit, seen), tried = self.rate(0.1e9, 0.125e9 / 4)
        self.assertEqual(tried[:2], [0.125e9, 0.0625e9])
        self.assertAlmostEqual(best, 0.0625e9 * 2 ** (5 / 8))
        self.assertFalse(at_limit)
        (best, _, _), tried = self.rate(0.01e9, 0.125e9 / 4)
        self.assertIsNone(best)
        self.assertEqual(tried, [0.125e9, 0.0625e9, 0.03125e9])


class SetupHold(unittest.TestCase):
    def test_points(self):
        self.assertEqual(m.search_points(0, 50, 6, True), [0, 10, 20, 30, 40, 50])
        self.assertEqual(m.search_points(0, 50, 6, False), [10, 20, 30, 40])

    def test_narrow(self):
        res = [(0, False), (10, False), (20, True), (30, True)]
        self.assertEqual(m.narrow(-10, 40, res), (10, 20))
        # all pass: the boundary lies below the round's lowest point
        self.assertEqual(m.narrow(-10, 0, [(-8, True), (-2, True)]), (-10, -8))
        # all fail: above the highest
        self.assertEqual(m.narrow(-10, 0, [(-8, False), (-2, False)]), (-2, 0))

    def test_narrow_converges_on_a_known_boundary(self):
        lo, hi, first = -150.0, 300.0, True
        for _ in range(4):
            pts = m.search_points(lo, hi, 6, first)
            lo, hi = m.narrow(lo, hi, [(d, d >= 37.3) for d in pts])
            first = False
        self.assertLessEqual(lo, 37.3)
        self.assertGreaterEqual(hi, 37.3)
        self.assertLess(hi - lo, 1.0)


if __name__ == "__main__":
    unittest.main()
