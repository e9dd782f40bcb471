"""Bad input must stop the sizing with a message naming the file, or the deck
and the corner, and leave no table behind.  Run: make -C spice check-bad"""
import contextlib
import io
import json
import os
import tempfile
import unittest
from unittest import mock

import netlist
import ngspice
import search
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
TECH = os.environ.get("TECH", os.path.join(ngspice.ROOT, "build", "tech.json"))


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
        self.out = ["--sizes", self.sizes, "--report", self.report]

    def tearDown(self):
        self.tmp.cleanup()

    def assertNothingWritten(self):
        self.assertFalse(os.path.exists(self.sizes))
        self.assertFalse(os.path.exists(self.report))

    def tech(self, **change):
        """A copy of the process view with keys changed (None: removed)."""
        with open(TECH) as f:
            js = json.load(f)
        for k, v in change.items():
            if v is None:
                del js[k]
            else:
                js[k] = v
        path = os.path.join(self.tmp.name, "tech.json")
        with open(path, "w") as f:
            json.dump(js, f)
        return path

    def test_nonconverging_deck_names_deck_and_corner(self):
        with self.assertRaises(ngspice.DeckError) as cm:
            ngspice.run_deck("bad_nonconverging", "ss", NONCONVERGING)
        msg = str(cm.exception)
        self.assertIn("bad_nonconverging.sp", msg)
        self.assertIn("corner ss", msg)
        self.assertIn("did not converge", msg)

    def test_missing_models_write_nothing(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.tmp.name}):
            rc, err = run_main(["all", "--tech", TECH, "--corners", "ff,tt", "--jobs", "1"]
                               + self.out)
        self.assertNotEqual(rc, 0)
        self.assertRegex(err, r"deck \S+_l1_x1_(ff|tt), corner (ff|tt): kit ngspice setup .* not found")
        self.assertNothingWritten()

    def test_failure_midway_writes_nothing(self):
        """A deck failing after others succeeded (at once, here) still leaves
        no table."""
        real = ngspice.run_deck

        def flaky(name, corner, text, timeout=600):
            if "_llatch_x2_" in name:
                return real(name, corner, NONCONVERGING)
            return {"x": 0.0}

        with mock.patch.object(ngspice, "run_deck", flaky), \
                mock.patch.object(search, "search", lambda run, lv: search.level_sizes(
                    lv, [(0.5, 4)] * search.GATES[lv]["npair"])):
            rc, err = run_main(["all", "--tech", TECH, "--corners", "tt", "--jobs", "1"]
                               + self.out)
        self.assertNotEqual(rc, 0)
        self.assertRegex(err, r"deck \S+_llatch_x2_tt(_delay)?\.sp, corner tt: simulation did not converge")
        self.assertNothingWritten()

    def test_bad_netlist_writes_nothing(self):
        """A converter netlist that cannot be read stops the run before any deck."""
        with mock.patch.dict(netlist.BLOCKS, {"m2c": ("no_such_file.sp", "mcml_m2c_x{x}")}):
            rc, err = run_main(["all", "--tech", TECH, "--corners", "tt", "--jobs", "1"]
                               + self.out)
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"no_such_file\.sp: No such file")
        self.assertNothingWritten()

    def test_missing_process_view_names_file(self):
        rc, err = run_main(["test", "--tech", os.path.join(self.tmp.name, "none.json")]
                           + self.out)
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"none\.json: cannot read the process view")
        self.assertNothingWritten()

    def test_process_view_without_drives_names_key(self):
        rc, err = run_main(["test", "--tech", self.tech(drives=None)] + self.out)
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"tech\.json: no key drives")
        self.assertNothingWritten()

    def test_converter_drive_unknown_to_process_view(self):
        """mcml_conv.sp holds X2 converters; a process view without X2 is refused."""
        rc, err = run_main(["test", "--tech", self.tech(drives={"X1": 1, "X4": 4})] + self.out)
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"mcml_conv\.sp: mcml_c2m_x2 for drive X2, which the process view")
        self.assertNothingWritten()

    def table(self, change):
        """A copy of tech/sizes.json, changed by change(json)."""
        with open(os.path.join(ngspice.ROOT, "tech", "sizes.json")) as f:
            js = json.load(f)
        change(js)
        path = os.path.join(self.tmp.name, "stale.json")
        with open(path, "w") as f:
            json.dump(js, f)
        return ["--tech", TECH, "--sizes", path, "--report", self.report]

    def test_table_with_other_targets_is_refused(self):
        """A sizing table that states another swing than spec.py is stale."""
        rc, err = run_main(["test"] + self.table(lambda js: js.update(swing_v=0.25)))
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"stale\.json: states .* spice/spec\.py gives")
        self.assertFalse(os.path.exists(self.report))

    def test_table_row_off_its_x1_row_is_refused(self):
        """The benches verify X1 times the drive; a row that differs is named."""
        def change(js):
            js["levels"]["2"]["X4"]["pair"][1]["wf"] = 1.2
        rc, err = run_main(["test"] + self.table(change))
        self.assertEqual(rc, 2)
        self.assertRegex(err, r"stale\.json: levels\.2\.X4 is not levels\.2\.X1 with every "
                              r"finger count times 4")
        self.assertFalse(os.path.exists(self.report))


if __name__ == "__main__":
    unittest.main()
