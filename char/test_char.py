"""Unit tests of the characterization's input handling: bad input stops with
the file named and leaves earlier outputs whole.  Run from the repository
root: python3 -m unittest char/test_char.py"""
import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from common import CharError, group, sizes, write_atomic  # noqa: E402


def views(*args):
    return subprocess.run([sys.executable, os.path.join(HERE, "views.py")] + list(args),
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_sizes_missing_bias(self):
        p = os.path.join(self.d, "sizes.json")
        with open(p, "w") as f:
            json.dump({"vdd": 1.2, "swing_v": 0.3, "levels": {}}, f)
        with self.assertRaises(CharError) as e:
            sizes(p)
        self.assertIn(p, str(e.exception))
        self.assertIn("bias", str(e.exception))

    def test_sizes_not_json(self):
        p = os.path.join(self.d, "sizes.json")
        with open(p, "w") as f:
            f.write("{ vdd: 1.2")
        with self.assertRaises(CharError) as e:
            sizes(p)
        self.assertIn("not valid JSON", str(e.exception))

    def test_pin_without_partner(self):
        with self.assertRaises(CharError) as e:
            group(["A_P", "Z_P", "Z_N"], "x.lef")
        self.assertIn("x.lef: pin A_P", str(e.exception))

    def test_missing_data_keeps_old_liberty(self):
        out = os.path.join(self.d, "lib.lib")
        with open(out, "w") as f:
            f.write("old\n")
        p = views("liberty", "--corner", "tt", "--data", self.d, "--out", out, "mcml_nope")
        self.assertEqual(p.returncode, 2)
        self.assertIn(os.path.join(self.d, "mcml_nope.tt.json"), p.stderr)
        self.assertIn("make char-all", p.stderr)
        with open(out) as f:
            self.assertEqual(f.read(), "old\n")
        self.assertEqual(sorted(os.listdir(self.d)), ["lib.lib"])

    def test_data_of_another_cell(self):
        with open(os.path.join(self.d, "mcml_a.tt.json"), "w") as f:
            json.dump({"cell": "mcml_b", "corner": "tt", "kind": "passive", "area_um2": 1,
                       "vdd": 1.2}, f)
        p = views("liberty", "--corner", "tt", "--data", self.d, "--out",
                  os.path.join(self.d, "x.lib"), "mcml_a")
        self.assertEqual(p.returncode, 2)
        self.assertIn("holds mcml_b tt, not mcml_a tt", p.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.d, "x.lib")))

    def test_write_atomic_failure_leaves_file(self):
        p = os.path.join(self.d, "f.txt")
        write_atomic(p, "one\n")
        with self.assertRaises(TypeError):
            write_atomic(p, None)
        with open(p) as f:
            self.assertEqual(f.read(), "one\n")
        self.assertEqual(os.listdir(self.d), ["f.txt"])


if __name__ == "__main__":
    unittest.main()
