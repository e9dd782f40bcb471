"""Unit tests of tables.py: the CI sample of table points, the structural
check of a table file (each damage caught) and the planted fault."""
import copy
import json
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import tables  # noqa: E402
from common import Cell  # noqa: E402
from test_char import Temp, write_view  # noqa: E402

SLEWS, LOADS = [25, 60, 150, 350, 800], [1, 2, 4, 8, 16]
NOM = {"slew_ps": 150, "load_ff": 4}


def good_data(narcs=3):
    """A table file whose every table is well formed: delays and
    transitions rising with slew and load."""
    def tab(base):
        return [[base + 10 * si + 5 * li for li in range(5)] for si in range(5)]
    arc = {"from": "A", "to": "Z", "settle_ns": 2.0,
           "rise_delay": tab(100), "fall_delay": tab(110), "rise_tran": tab(200),
           "fall_tran": tab(210), "rise_energy": tab(-3), "fall_energy": tab(2)}
    arcs = []
    for k, s in enumerate("ABS"[:narcs]):
        a = copy.deepcopy(arc)
        a["from"] = s
        arcs.append(a)
    return {"cell": "mcml_t_x1", "corner": "tt", "kind": "combinational", "seq_kind": None,
            "slews_ps": SLEWS, "loads_ff": LOADS, "nominal": NOM, "arcs": arcs,
            "pin_cap_ff": {"A_P": 5.0, "A_N": 5.1}, "i_mean_ua": 20.0, "toggle_ghz": 0.3}


def summary_data(narcs=1):
    """A summary (a corner without Liberty): the first arc at the nominal
    point, swing and current."""
    d = good_data(narcs)
    for a in d["arcs"]:
        for k in tables.TABLES:
            a[k] = [[a[k][2][2]]]
    d.update(corner="sf", slews_ps=[150], loads_ff=[4], swing_slow_v=0.29)
    for k in ("pin_cap_ff", "toggle_ghz"):
        del d[k]
    return d


class Sample(unittest.TestCase):
    def test_cycle(self):
        self.assertEqual(tables.cycle(SLEWS, LOADS, NOM),
                         [(150, 4), (25, 1), (25, 16), (800, 1), (800, 16)])

    def test_x1_starts_at_nominal(self):
        self.assertEqual(tables.sample_points(3, 0, SLEWS, LOADS, NOM),
                         [(150, 4, 2, 2), (25, 1, 0, 0), (25, 16, 0, 4)])

    def test_start_and_wrap(self):
        pts = tables.sample_points(6, 3, SLEWS, LOADS, NOM)
        self.assertEqual([p[:2] for p in pts],
                         [(800, 1), (800, 16), (150, 4), (25, 1), (25, 16), (800, 1)])

    def test_a_family_of_drives_covers_the_cycle(self):
        # one arc a cell, drives X1 X2 X4 X8: four of the five points; two arcs: all five
        for narcs, want in ((1, 4), (2, 5)):
            got = {p[:2] for start in range(4)
                   for p in tables.sample_points(narcs, start, SLEWS, LOADS, NOM)}
            self.assertEqual(len(got), want)

    def test_deterministic(self):
        self.assertEqual(tables.sample_points(5, 2, SLEWS, LOADS, NOM),
                         tables.sample_points(5, 2, SLEWS, LOADS, NOM))


class SampleOfACell(Temp):
    def test_drive_sets_the_start(self):
        write_view(self.d, "mcml_t_x4", drive="X4")
        c = Cell(self.d, "mcml_t_x4", self.tech)
        self.assertEqual([p[:2] for p in tables.sample(good_data(), "f.json", c, self.tech)],
                         [(25, 16), (800, 1), (800, 16)])

    def test_unknown_drive(self):
        p = write_view(self.d, "mcml_t_x3", drive="X3")
        c = Cell(self.d, "mcml_t_x3", self.tech)
        with self.raises(p, "drive 'X3'"):
            tables.sample(good_data(), "f.json", c, self.tech)

    def test_summary_corner_samples_its_one_point(self):
        write_view(self.d, "mcml_t_x4", drive="X4")
        c = Cell(self.d, "mcml_t_x4", self.tech)
        self.assertEqual(tables.sample(summary_data(), "f.json", c, self.tech), [(150, 4, 0, 0)])
        with self.raises("f.json", "a summary of 2 arcs"):
            tables.sample(summary_data(2), "f.json", c, self.tech)

    def test_nominal_off_the_axes(self):
        write_view(self.d, "mcml_t_x1")
        d = good_data()
        d["nominal"] = {"slew_ps": 100, "load_ff": 4}
        with self.raises("f.json", "nominal point"):
            tables.sample(d, "f.json", Cell(self.d, "mcml_t_x1", self.tech), self.tech)


class Structure(unittest.TestCase):
    def damaged(self, change):
        d = good_data()
        change(d)
        return tables.problems(d, "f.json")

    def test_good(self):
        self.assertEqual(tables.problems(good_data(), "f.json"), [])

    def test_negative_delay(self):
        p = self.damaged(lambda d: d["arcs"][1]["rise_delay"][0].__setitem__(0, -1.0))
        self.assertEqual(len(p), 1)
        self.assertIn("B -> Z rise_delay at 25 ps: -1 ps is not positive", p[0])

    def test_delay_falling_with_load(self):
        p = self.damaged(lambda d: d["arcs"][0]["fall_delay"][3].__setitem__(4, 100.0))
        self.assertEqual(len(p), 1)
        self.assertIn("fall_delay at 350 ps: 100 ps at 16 fF below 155 ps at 8 fF", p[0])

    def test_halved_delay_at_the_largest_load(self):
        def halve(d):
            d["arcs"][2]["fall_delay"][0][4] /= 2
        self.assertEqual(len(self.damaged(halve)), 1)

    def test_zero_transition(self):
        p = self.damaged(lambda d: d["arcs"][0]["rise_tran"][2].__setitem__(2, 0.0))
        self.assertIn("rise_tran at 150 ps: 0 ps is not positive", p[0])

    def test_transition_longer_than_its_window(self):
        p = self.damaged(lambda d: d["arcs"][0]["fall_tran"][4].__setitem__(4, 2000.0))
        self.assertIn("2000 ps is not shorter than the 2 ns", p[0])

    def test_missing_and_non_finite(self):
        for bad in (None, float("nan"), float("inf"), "12"):
            p = self.damaged(lambda d: d["arcs"][0]["rise_energy"][1].__setitem__(1, bad))
            self.assertEqual(len(p), 1, bad)
            self.assertIn("missing or non-finite", p[0])

    def test_wrong_shape(self):
        p = self.damaged(lambda d: d["arcs"][0]["rise_delay"].pop())
        self.assertIn("rise_delay is not a 5 x 5 table", p[0])

    def test_axes(self):
        p = self.damaged(lambda d: d.__setitem__("loads_ff", [1, 2, 2, 8, 16]))
        self.assertIn("loads_ff", p[0])

    def test_pin_caps_and_current(self):
        p = self.damaged(lambda d: d["pin_cap_ff"].__setitem__("A_N", 0))
        self.assertIn("pin_cap_ff", p[0])
        p = self.damaged(lambda d: d.pop("toggle_ghz"))
        self.assertIn("toggle_ghz None", p[0])

    def test_setup_hold(self):
        p = self.damaged(lambda d: d.__setitem__("seq_kind", "latch"))
        self.assertIn("setup and hold", p[0])

    def test_summary(self):
        self.assertEqual(tables.problems(summary_data(), "f.json", summary=True), [])
        d = summary_data()
        del d["swing_slow_v"]
        self.assertIn("swing_slow_v None is not positive",
                      tables.problems(d, "f.json", summary=True)[0])
        self.assertIn("one arc at one point, not 2 arcs on 1 x 1",
                      tables.problems(summary_data(2), "f.json", summary=True)[0])
        # full tables where a summary belongs, and the other way round
        self.assertIn("not 3 arcs on 5 x 5", tables.problems(good_data(), "f", summary=True)[0])
        self.assertTrue(tables.problems(summary_data(), "f.json"))

    def test_cells_without_logic(self):
        self.assertEqual(tables.problems({"kind": "passive", "dc": {"pass": True}}, "f"), [])
        self.assertIn("no passing DC test",
                      tables.problems({"kind": "bias", "dc": {"pass": False}}, "f")[0])


class Plant(Temp):
    def plant(self, *args):
        return subprocess.run([sys.executable, os.path.join(HERE, "tables.py"), "plant",
                               "--data", self.data, "--out", self.out, "--build", self.d,
                               "--tech", self.tech_path] + list(args),
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    def setUp(self):
        super().setUp()
        write_view(self.d, "mcml_t_x1", signals=None)
        self.data = os.path.join(self.d, "mcml_t_x1.tt.json")
        self.out = os.path.join(self.d, "fault", "mcml_t_x1.tt.json")
        with open(self.data, "w") as f:
            json.dump(good_data(), f)

    def test_halves_a_sampled_entry(self):
        p = self.plant("--arc", "S", "--key", "fall_delay", "--slew", "25", "--load", "16")
        self.assertEqual(p.returncode, 0, p.stderr)
        with open(self.out) as f:
            d = json.load(f)
        self.assertEqual(d["arcs"][2]["fall_delay"][0][4], 65)
        d["arcs"][2]["fall_delay"][0][4] = 130
        self.assertEqual(d, good_data())

    def test_refuses_a_point_outside_the_sample(self):
        p = self.plant("--arc", "S", "--key", "fall_delay", "--slew", "800", "--load", "16")
        self.assertEqual(p.returncode, 2)
        self.assertIn("sampled at 25 ps, 16 fF", p.stderr)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
