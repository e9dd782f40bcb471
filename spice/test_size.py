"""Bad input must stop the sizing with a message naming deck and corner and
leave no table behind.  Run: make -C spice check-bad"""
import contextlib
import io
import os
import tempfile
import unittest
from unittest import mock

import size

# No DC solution exists: the element pushes node a up harder the higher it is.
NONCONVERGING = """* non-converging deck
B1 0 a I = 1e-3*tanh(1e4*(v(a)-0.5)) + 1e-3
R1 a 0 1e6
.options noopiter gminsteps=0 srcsteps=0 itl1=20
.control
op
echo "RES x $&v(a)"
.endc
.end
"""


def run_main(args):
    err = io.StringIO()
    with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
        rc = size.main(args)
    return rc, err.getvalue()


class BadInput(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.sizes = os.path.join(self.tmp.name, "sizes.json")
        self.report = os.path.join(self.tmp.name, "sizing.md")

    def tearDown(self):
        self.tmp.cleanup()

    def test_nonconverging_deck_names_deck_and_corner(self):
        with self.assertRaises(size.DeckError) as cm:
            size.run_deck("bad_nonconverging", "ss", NONCONVERGING)
        msg = str(cm.exception)
        self.assertIn("bad_nonconverging.sp", msg)
        self.assertIn("corner ss", msg)
        self.assertIn("did not converge", msg)

    def test_missing_models_write_nothing(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.tmp.name}):
            rc, err = run_main(["all", "--corners", "ff", "--jobs", "1",
                                "--sizes", self.sizes, "--report", self.report])
        self.assertNotEqual(rc, 0)
        self.assertRegex(err, r"deck \S+_l1_x1_ff, corner ff: kit ngspice setup .* not found")
        self.assertFalse(os.path.exists(self.sizes))
        self.assertFalse(os.path.exists(self.report))

    def test_failure_midway_writes_nothing(self):
        """A deck failing after others succeeded still leaves no table."""
        real = size.run_deck

        def flaky(name, corner, text, timeout=600):
            if "_l1_x2_" in name:
                return real(name, corner, NONCONVERGING)
            return real(name, corner, text, timeout)

        with mock.patch.object(size, "run_deck", flaky), \
                mock.patch.object(size, "search", lambda lv, c, j, log: size.level_sizes(
                    [(2.0, 4)] * size.GATES[lv]["npair"])):
            rc, err = run_main(["all", "--corners", "tt", "--jobs", "1",
                                "--sizes", self.sizes, "--report", self.report])
        self.assertNotEqual(rc, 0)
        self.assertRegex(err, r"deck \S+_l1_x2_tt\.sp, corner tt: simulation did not converge")
        self.assertFalse(os.path.exists(self.sizes))
        self.assertFalse(os.path.exists(self.report))

    def test_bad_netlist_writes_nothing(self):
        """A converter netlist that cannot be read stops the run before any deck."""
        with mock.patch.dict(size.BLOCKS, {"m2c": ("mcml_conv.sp", "no_such_cell")}):
            rc, err = run_main(["all", "--corners", "tt", "--jobs", "1",
                                "--sizes", self.sizes, "--report", self.report])
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"mcml_conv\.sp: no subcircuit no_such_cell")
        self.assertFalse(os.path.exists(self.sizes))
        self.assertFalse(os.path.exists(self.report))


if __name__ == "__main__":
    unittest.main()
