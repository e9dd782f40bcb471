"""Unit tests of the characterization's inputs: the process view and the
cell views are read as docs/views.md states, bad input stops with the file
named and leaves earlier outputs whole, and the Liberty functions come from
the views' logic.  Also the fixtures (a small process view and cell views)
the other test modules use.  Run from the repository root:
python3 -m unittest discover -s char -p 'test_*.py'"""
import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import views  # noqa: E402
from common import CharError, Cell, Tech, sizes_bias, write_atomic  # noqa: E402

TECH = {
    "corners": {"tt": {"models": "mos_tt", "temp_c": 25.0, "vdd": 1.2,
                       "liberty": "typ_1p20V_25C"},
                "ss": {"models": "mos_ss", "temp_c": 125.0, "vdd": 1.08,
                       "liberty": "slow_1p08V_125C"},
                "sf": {"models": "mos_sf", "temp_c": 25.0, "vdd": 1.2, "liberty": None}},
    "check_corners": ["tt", "ss"], "liberty_corners": ["tt", "ss"], "summary_corners": ["sf"],
    "supplies": ["VDD", "VSS"], "bias_nets": ["VN", "VP"],
    "vdd": 1.2, "swing_v": 0.3, "drives": {"X1": 1, "X2": 2, "X4": 4, "X8": 8},
    "heights": [{"half_rows": 2, "suffix": ""}, {"half_rows": 1, "suffix": "_r1"}],
}


def write_tech(d, **change):
    js = dict(TECH, **change)
    path = os.path.join(d, "tech.json")
    with open(path, "w") as f:
        json.dump(js, f)
    return path


def signal(name, direction, diff=True):
    return {"name": name, "direction": direction, "differential": diff,
            "rails": [name + "_P", name + "_N"] if diff else [name]}


def write_view(build, name, cls="combinational", signals=None, logic=None, **change):
    """A cell view as pemsyn writes it (docs/views.md); a two-input AND
    unless told otherwise."""
    js = {"cell": name, "function": name.split("_")[1] if "_" in name else name,
          "class": cls, "drive": "X1", "drive_factor": 1,
          "signals": signals if signals is not None else
          [signal("A", "input"), signal("B", "input"), signal("Z", "output")],
          "logic": logic if logic is not None else {"Z": "A & B"},
          "supplies": ["VDD", "VSS"],
          "bias": [{"name": "VN", "direction": "input"}, {"name": "VP", "direction": "input"}],
          "verilog": ["cells/%s/%s.v" % (name, name)], "area_um2": 145.152,
          "width_nm": 19200, "height_nm": 7560, "half_rows": 2, "pins": []}
    js.update(change)
    path = os.path.join(build, "cells", name, name + ".json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        json.dump(js, f)
    return path


class Temp(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name
        self.tech_path = write_tech(self.d)
        self.tech = Tech(self.tech_path)

    def tearDown(self):
        self.tmp.cleanup()

    def raises(self, *needles):
        """Context: a CharError whose message holds every needle."""
        test = self

        class Ctx:
            def __enter__(self):
                return self

            def __exit__(self, kind, e, tb):
                test.assertIs(kind, CharError, "no CharError")
                for n in needles:
                    test.assertIn(n, str(e))
                return True
        return Ctx()


class ProcessView(Temp):
    def test_read(self):
        self.assertEqual(self.tech.corner("ss"), ("mos_ss", 125.0, 1.08))
        self.assertEqual(self.tech.check_corners, ["tt", "ss"])
        self.assertEqual(self.tech.model_corners, ["tt", "ss", "sf"])
        self.assertEqual(self.tech.library("ss"), "pemsyn_slow_1p08V_125C")
        # the one-row cells have a library of their own at each corner
        self.assertEqual(self.tech.library("ss", self.tech.heights[1]), "pemsyn_r1_slow_1p08V_125C")
        with self.raises(self.tech_path, "corner 'sf' has no Liberty name"):
            self.tech.library("sf")
        self.assertAlmostEqual(self.tech.swing_at("ss"), 0.27)
        self.assertEqual(self.tech.drives, ["X1", "X2", "X4", "X8"])
        self.assertEqual(self.tech.spice_header("ss", "t")[1:],
                         [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_typ",
                          ".temp 125"])

    def test_missing_key(self):
        js = dict(TECH)
        del js["check_corners"]
        p = os.path.join(self.d, "t.json")
        with open(p, "w") as f:
            json.dump(js, f)
        with self.raises(p, "no check_corners"):
            Tech(p)

    def test_check_corner_not_a_corner(self):
        p = write_tech(self.d, check_corners=["tt", "ff"])
        with self.raises(p, "check corner 'ff' is not in corners"):
            Tech(p)

    def test_liberty_corner_without_a_kit_name(self):
        p = write_tech(self.d, liberty_corners=["tt", "ss", "sf"], summary_corners=[])
        with self.raises(p, "are not the corners with a liberty name (ss tt)"):
            Tech(p)

    def test_corner_neither_liberty_nor_summary(self):
        p = write_tech(self.d, summary_corners=[])
        with self.raises(p, "are not the corners (sf ss tt), each once"):
            Tech(p)

    def test_bad_corner_entry(self):
        p = write_tech(self.d, corners={"tt": {"models": "mos_tt", "temp_c": "hot", "vdd": 1.2}})
        with self.raises(p, "corners.tt.temp_c"):
            Tech(p)

    def test_swing_outside_supply(self):
        p = write_tech(self.d, swing_v=1.5)
        with self.raises(p, "swing_v 1.5"):
            Tech(p)

    def test_unknown_corner(self):
        with self.raises(self.tech_path, "no corner 'fs'"):
            self.tech.corner("fs")

    def test_not_json(self):
        p = os.path.join(self.d, "t.json")
        with open(p, "w") as f:
            f.write("{ corners: ")
        with self.raises(p, "not valid JSON"):
            Tech(p)


class CellView(Temp):
    def cell(self, name="mcml_x_x1"):
        return Cell(self.d, name, self.tech)

    def test_read(self):
        write_view(self.d, "mcml_x_x1")
        c = self.cell()
        self.assertEqual(c.inputs, [("A", "diff"), ("B", "diff")])
        self.assertEqual(c.outputs, [("Z", "diff")])
        self.assertEqual(c.kind, "combinational")
        self.assertEqual(c.pins, ["A_P", "A_N", "B_P", "B_N", "Z_P", "Z_N", "VDD", "VSS", "VN",
                                  "VP"])
        self.assertEqual(c.truth(), {(0, 0): "01", (0, 1): "01", (1, 0): "01", (1, 1): "10"})
        self.assertTrue(c.verilog[0].endswith("cells/mcml_x_x1/mcml_x_x1.v"))

    def test_converter_with_a_cmos_input(self):
        write_view(self.d, "mcml_c2m_x1", cls="converter",
                   signals=[signal("A", "input", False), signal("Z", "output")],
                   logic={"Z": "A"})
        c = self.cell("mcml_c2m_x1")
        self.assertEqual((c.kind, c.inputs), ("combinational", [("A", "cmos")]))
        self.assertEqual(c.truth(), {(0,): "01", (1,): "10"})

    def test_flipflop(self):
        write_view(self.d, "mcml_dff_x1", cls="flipflop", clock="CK",
                   signals=[signal("D", "input"), signal("CK", "input"), signal("Q", "output")],
                   logic={"Q": "D"})
        c = self.cell("mcml_dff_x1")
        self.assertEqual((c.kind, c.seq, c.clock, c.data), ("sequential", "flipflop", "CK", "D"))

    def test_flipflop_without_clock(self):
        p = write_view(self.d, "mcml_dff_x1", cls="flipflop",
                       signals=[signal("D", "input"), signal("CK", "input"),
                                signal("Q", "output")], logic={"Q": "D"})
        with self.raises(p, "no clock"):
            self.cell("mcml_dff_x1")

    def test_latch_with_logic_other_than_its_data(self):
        p = write_view(self.d, "mcml_dlat_x1", cls="latch", clock="CK",
                       signals=[signal("D", "input"), signal("CK", "input"),
                                signal("Q", "output")], logic={"Q": "~D"})
        with self.raises(p, "{Q: D}"):
            self.cell("mcml_dlat_x1")

    def test_rails_not_as_the_benches_know(self):
        sig = signal("A", "input")
        sig["rails"] = ["A_N", "A_P"]
        p = write_view(self.d, "mcml_x_x1", signals=[sig, signal("Z", "output")],
                       logic={"Z": "A"})
        with self.raises(p, "signal A has rails ['A_N', 'A_P']"):
            self.cell()

    def test_logic_reads_an_unknown_signal(self):
        p = write_view(self.d, "mcml_x_x1", logic={"Z": "A & C"})
        with self.raises(p, "logic of Z reads C"):
            self.cell()

    def test_logic_that_does_not_parse(self):
        p = write_view(self.d, "mcml_x_x1", logic={"Z": "A && B"})
        with self.raises(p, "logic of Z", "column 4"):
            self.cell()

    def test_logic_for_the_wrong_outputs(self):
        p = write_view(self.d, "mcml_x_x1", logic={"Y": "A"})
        with self.raises(p, "logic is given for ['Y']"):
            self.cell()

    def test_unknown_class(self):
        p = write_view(self.d, "mcml_x_x1", cls="analog")
        with self.raises(p, "class 'analog'"):
            self.cell()

    def test_supplies_differ_from_the_process_view(self):
        p = write_view(self.d, "mcml_x_x1", supplies=["VCC", "GND"])
        with self.raises(p, self.tech_path, "supplies"):
            self.cell()

    def test_view_of_another_cell(self):
        p = write_view(self.d, "mcml_x_x1", cell="mcml_y_x1")
        with self.raises(p, "view of mcml_y_x1"):
            self.cell()

    def test_passive_with_signals(self):
        p = write_view(self.d, "mcml_fill1", cls="passive", logic={})
        with self.raises(p, "passive cell with signals"):
            self.cell("mcml_fill1")


class LibertyFunction(Temp):
    def test_rails_of_an_and(self):
        write_view(self.d, "mcml_x_x1")
        c = Cell(self.d, "mcml_x_x1", self.tech)
        self.assertEqual(views.function(c, "Z_P"), "A_P&B_P")
        self.assertEqual(views.function(c, "Z_N"), "(!A_P&!B_P)|(!A_P&B_P)|(A_P&!B_P)")

    def test_cmos_pins(self):
        write_view(self.d, "mcml_m2c_x1", cls="converter",
                   signals=[signal("A", "input"), signal("Z", "output", False)],
                   logic={"Z": "A"})
        write_view(self.d, "mcml_c2m_x1", cls="converter",
                   signals=[signal("A", "input", False), signal("Z", "output")],
                   logic={"Z": "A"})
        self.assertEqual(views.function(Cell(self.d, "mcml_m2c_x1", self.tech), "Z"), "A_P")
        c2m = Cell(self.d, "mcml_c2m_x1", self.tech)
        self.assertEqual((views.function(c2m, "Z_P"), views.function(c2m, "Z_N")), ("A", "!A"))


def run_views(*args):
    return subprocess.run([sys.executable, os.path.join(HERE, "views.py")] + list(args),
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


class Views(Temp):
    def liberty(self, out, *cells):
        return run_views("liberty", "--corner", "tt", "--data", self.d, "--build", self.d,
                         "--tech", self.tech_path, "--out", out, *cells)

    def test_missing_data_keeps_old_liberty(self):
        write_view(self.d, "mcml_nope")
        out = os.path.join(self.d, "lib.lib")
        with open(out, "w") as f:
            f.write("old\n")
        p = self.liberty(out, "mcml_nope")
        self.assertEqual(p.returncode, 2)
        self.assertIn(os.path.join(self.d, "mcml_nope.tt.json"), p.stderr)
        self.assertIn("make char-all", p.stderr)
        with open(out) as f:
            self.assertEqual(f.read(), "old\n")
        self.assertEqual(sorted(os.listdir(self.d)), ["cells", "lib.lib", "tech.json"])

    def test_data_of_another_cell(self):
        write_view(self.d, "mcml_a", cls="passive", signals=[], logic={})
        with open(os.path.join(self.d, "mcml_a.tt.json"), "w") as f:
            json.dump({"cell": "mcml_b", "corner": "tt", "kind": "passive", "area_um2": 1,
                       "vdd": 1.2, "temp_c": 25.0, "model_lib": "mos_tt"}, f)
        p = self.liberty(os.path.join(self.d, "x.lib"), "mcml_a")
        self.assertEqual(p.returncode, 2)
        self.assertIn("holds mcml_b tt, not mcml_a tt", p.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.d, "x.lib")))

    def test_data_stale_against_the_view(self):
        write_view(self.d, "mcml_a", cls="passive", signals=[], logic={})
        path = os.path.join(self.d, "mcml_a.tt.json")
        with open(path, "w") as f:
            json.dump({"cell": "mcml_a", "corner": "tt", "kind": "passive", "area_um2": 145.152,
                       "vdd": 1.32, "temp_c": 25.0, "model_lib": "mos_tt"}, f)
        p = self.liberty(os.path.join(self.d, "x.lib"), "mcml_a")
        self.assertEqual(p.returncode, 2)
        self.assertIn("%s: vdd is 1.32" % path, p.stderr)
        self.assertIn("run `make char-all`", p.stderr)

    def test_truth_stale_against_the_logic(self):
        write_view(self.d, "mcml_a", logic={"Z": "A | B"})
        c = Cell(self.d, "mcml_a", self.tech)
        data = {"cell": "mcml_a", "corner": "tt", "kind": "combinational", "area_um2": 145.152,
                "vdd": 1.2, "temp_c": 25.0, "model_lib": "mos_tt", "seq_kind": None,
                "inputs": [["A", "diff"], ["B", "diff"]], "outputs": [["Z", "diff"]],
                "truth": [[[0, 0], "01"], [[0, 1], "01"], [[1, 0], "01"], [[1, 1], "10"]]}
        for k in ("arcs", "pin_cap_ff", "slews_ps", "loads_ff", "nominal", "i_mean_ua",
                  "i_pp_ua", "swing_slow_v", "bias", "toggle_ghz"):
            data[k] = 1
        with open(os.path.join(self.d, "mcml_a.tt.json"), "w") as f:
            json.dump(data, f)
        with self.raises("truth is", "run `make char-all`"):
            views.load(self.d, c, "tt", self.tech)


class BadInput(Temp):
    def test_sizes_missing_bias(self):
        p = os.path.join(self.d, "sizes.json")
        with open(p, "w") as f:
            json.dump({"vdd": 1.2, "swing_v": 0.3, "bias": {"vn": 0.4}}, f)
        with self.raises(p, "bias.vp"):
            sizes_bias(p, ["VN", "VP"])

    def test_sizes_bias(self):
        p = os.path.join(self.d, "sizes.json")
        with open(p, "w") as f:
            json.dump({"bias": {"vn": 0.4199, "vp": 0.3386}}, f)
        self.assertEqual(sizes_bias(p, ["VN", "VP"]), {"vn": 0.4199, "vp": 0.3386})

    def test_write_atomic_failure_leaves_file(self):
        p = os.path.join(self.d, "f.txt")
        write_atomic(p, "one\n")
        with self.assertRaises(TypeError):
            write_atomic(p, None)
        with open(p) as f:
            self.assertEqual(f.read(), "one\n")
        self.assertEqual(sorted(os.listdir(self.d)), ["f.txt", "tech.json"])


class MaxCapacitance(unittest.TestCase):
    """The Liberty's max_capacitance of an output: where the slower
    transition at the nominal input reaches the maximum transition."""

    def data(self, tran):
        rows = [tran, [t * 2 for t in tran]]  # a slower input: not the one that counts
        arc = {"to": "Z", "rise_tran": rows, "fall_tran": [[t / 2 for t in tran]] * 2}
        return {"loads_ff": [1, 2, 4, 8], "slews_ps": [150, 800], "nominal": {"slew_ps": 150},
                "arcs": [arc], "_path": "x.json"}

    def test_interpolates_between_loads(self):
        self.assertAlmostEqual(views.max_capacitance(self.data([100, 300, 700, 900]), "Z", 800),
                               6.0)

    def test_whole_axis_when_never_reached(self):
        self.assertEqual(views.max_capacitance(self.data([100, 200, 300, 400]), "Z", 800), 8)

    def test_smallest_load_when_too_slow_everywhere(self):
        self.assertEqual(views.max_capacitance(self.data([900, 1000, 1100, 1200]), "Z", 800), 1)


if __name__ == "__main__":
    unittest.main()
