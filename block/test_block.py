"""Unit tests of the RTL-to-MCML path's pure parts: the Liberty reader and
the load limit, the expressions written for the mapper and the formal
models, and the block's LVS netlist writer. Run: python3 block/test_block.py"""
import json
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import formal  # noqa: E402
import liberty  # noqa: E402
import srlib  # noqa: E402
import views  # noqa: E402

LIB = """/* a comment */
library (t) {
  default_max_transition : 0.8;
  lu_table_template (d2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.001, 0.002, 0.004");
  }
  cell (b) {
    area : 10;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (d2x3) {
          values ("0.1, 0.2, 0.4", \\
                  "0.2, 0.3, 0.5");
        }
        fall_transition (d2x3) {
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
      }
    }
  }
}
"""


def write(text):
    fd, path = tempfile.mkstemp(suffix=".lib")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    return path


class LibertyTest(unittest.TestCase):
    def setUp(self):
        self.path = write(LIB)

    def tearDown(self):
        os.unlink(self.path)

    def test_reads_pins_and_areas(self):
        lb = liberty.Library(self.path)
        self.assertEqual(lb.capacitance("b", "A"), 0.003)
        self.assertEqual(lb.cell("b").attrs["area"], "10")
        self.assertEqual(lb.max_transition, 0.8)

    def test_max_load_is_the_worst_row_extrapolated(self):
        # row 2 of rise: 0.5 at 4 fF, slope 0.1 per fF, so 0.8 at 7 fF
        self.assertAlmostEqual(liberty.Library(self.path).max_load("b", "Z"), 0.007)

    def test_crossing(self):
        self.assertAlmostEqual(liberty._crossing([1, 2, 4], [0.1, 0.5, 0.9], 0.7), 3)
        self.assertEqual(liberty._crossing([1, 2], [0.9, 1.0], 0.8), 0.0)
        self.assertEqual(liberty._crossing([1, 2], [0.3, 0.3], 0.8), float("inf"))

    def test_errors_name_file_and_line(self):
        bad = write(LIB.replace("capacitance : 0.003; }", "capacitance : 0.003 }"))
        try:
            with self.assertRaisesRegex(liberty.LibertyError, "^%s:12: expected ;" % bad):
                liberty.Library(bad)
        finally:
            os.unlink(bad)
        with self.assertRaisesRegex(liberty.LibertyError, "no cell c"):
            liberty.Library(self.path).cell("c")
        with self.assertRaisesRegex(liberty.LibertyError, "cannot read"):
            liberty.Library(self.path + ".missing")


class ExpressionTest(unittest.TestCase):
    def test_liberty_function_keeps_the_select(self):
        t = views.common.logic.parse("S ? B : ~A")
        self.assertEqual(srlib.lib_function(t), "((S&B)|(!S&!A))")

    def test_formal_expression_reads_p_rails(self):
        t = views.common.logic.parse("A ^ ~C")
        self.assertEqual(formal.expr(t, {"A": "diff", "C": "cmos"}), "(A_P ^ ~C)")


class CdlTest(unittest.TestCase):
    """block/cdl.py: the X lines follow the .SUBCKT pin order, supplies and
    bias nets are global, ports are expanded bit by bit, and bad input stops
    with the file named and nothing written."""

    NETLIST = """module top (a, z);
  input [1:0] a;
  output z;
  wire n_P, n_N;
  cc u1 (.A(a[0]), .Z_P(n_P), .Z_N(n_N));
  kk u2 (.Y(z), .A(a[1]));
endmodule
"""

    def run_cdl(self, netlist, cells):
        d = tempfile.mkdtemp()
        paths = {}
        for name, text in (("n.v", netlist), ("c.cdl", cells), ("k.cdl", ".SUBCKT kk Y A VDD VSS\n.ENDS\n"),
                           ("t.json", json.dumps({"supplies": ["VDD", "VSS"], "bias_nets": ["VN", "VP"]}))):
            paths[name] = os.path.join(d, name)
            with open(paths[name], "w") as f:
                f.write(text)
        out = os.path.join(d, "out.cdl")
        p = subprocess.run([sys.executable, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cdl.py"),
                            "--netlist", paths["n.v"], "--top", "top", "--tech", paths["t.json"],
                            "--cdl", paths["c.cdl"], "--kit-cdl", paths["k.cdl"], "--out", out],
                           capture_output=True, text=True)
        text = open(out).read() if os.path.exists(out) else None
        return p, text, paths["n.v"]

    def test_pin_order_globals_and_bits(self):
        p, text, _ = self.run_cdl(self.NETLIST, ".SUBCKT cc A Z_P Z_N VDD VSS VN VP\n.ENDS\n")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertIn(".SUBCKT top a[0] a[1] z VDD VSS", text)
        self.assertIn("Xu1 a[0] n_P n_N VDD VSS VN VP cc", text)
        self.assertIn("Xu2 z a[1] VDD VSS kk", text)

    def test_unconnected_pin_stops_naming_the_file(self):
        p, text, path = self.run_cdl(self.NETLIST, ".SUBCKT cc A B Z_P Z_N VDD VSS VN VP\n.ENDS\n")
        self.assertNotEqual(p.returncode, 0)
        self.assertIn(f"{path}: u1 (cc): pin B unconnected", p.stderr)
        self.assertIsNone(text)

    def test_missing_cdl_stops(self):
        p, text, path = self.run_cdl(self.NETLIST, "")
        self.assertNotEqual(p.returncode, 0)
        self.assertIn(f"{path}: no CDL for cc", p.stderr)
        self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main()
