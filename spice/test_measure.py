"""The measurement arithmetic and the reading of the process view, without a
simulator.  Run: make -C spice unit"""
import json
import os
import tempfile
import unittest

import measure
import spec
import stimulus
from process import Corner, Process, ProcessError

TT = Corner("tt", "mos_tt", 25.0, 1.2)
SS = Corner("ss", "mos_ss", 125.0, 1.08)


def gate_raw(**over):
    """Raw results of a passing level-1 X1 gate at tt: swing 300 mV, unity
    gain at +-0.17 V, so NM = 0.3 - 0.17 = 130 mV; tail current 24 uA, the
    bias cell's replica tail the same; loads of 12 and 15 kOhm."""
    r = {"op_itail": 24e-6, "op_irep": 24e-6, "op_xl1_gds": 1 / 12e3, "op_xl2_gds": 1 / 15e3,
         "a_gain": 1.4, "a_vhi": 0.300, "a_vlo": -0.302,
         "a_vun": -0.170, "a_vup": 0.170, "a_tr": 120e-12, "a_tf": 130e-12}
    r.update(over)
    return r


class Parse(unittest.TestCase):
    def test_res_lines_and_presets(self):
        log = ("noise\nRES a_gain 1.5\nRES a_tr %g\n  RES not_at_line_start 3\n"
               % stimulus.NOVALUE)
        self.assertEqual(measure.parse_results(log), {"a_gain": 1.5, "a_tr": None})


class Gate(unittest.TestCase):
    def metrics(self, r, level="1", x=1, corner=TT):
        m = measure.gate_metrics(level, x, corner, 1.2, r)
        return m, measure.gate_failures(level, m, True)

    def test_swing_nm_gain(self):
        m, bad = self.metrics(gate_raw())
        a = m["inputs"]["A"]
        self.assertAlmostEqual(a["swing"], 0.300)          # the smaller of the two levels
        self.assertAlmostEqual(a["nm"], 0.130)             # min(0.300-0.170, 0.302-0.170)
        self.assertAlmostEqual(m["load_ratio"], 1.25)      # 15 kOhm at VOL over 12 at VOH
        self.assertEqual(bad, [])

    def test_nm_is_the_worse_side(self):
        m, _ = self.metrics(gate_raw(a_vun=-0.185))
        self.assertAlmostEqual(m["inputs"]["A"]["nm"], 0.117)

    def test_nm_target_is_a_fraction_of_the_swing(self):
        # 0.4 * 300 mV = 120 mV: 119 mV misses
        _, bad = self.metrics(gate_raw(a_vup=0.181, a_vun=-0.183))
        self.assertTrue(any("NM 119.0 mV < 120.0 mV" in b for b in bad), bad)

    def test_swing_window(self):
        # complete switching: 95-105 % of VDD/4 at every level (no floor of its own
        # for deeper stacks)
        _, bad = self.metrics(gate_raw(a_vhi=0.286, a_vlo=-0.286, a_vup=0.16, a_vun=-0.16))
        self.assertEqual(bad, [])                          # 95.3 %
        _, bad = self.metrics(gate_raw(a_vhi=0.284, a_vlo=-0.3, a_vup=0.16, a_vun=-0.16))
        self.assertTrue(any("swing 284.0 mV outside 95-105 %" in b for b in bad), bad)
        _, bad = self.metrics(gate_raw(a_vhi=0.316, a_vlo=-0.317))
        self.assertTrue(any("swing 316.0 mV outside" in b for b in bad), bad)

    def test_load_linearity(self):
        # the ratio the design states for itself, 2.0 (Vsd <= Vov/2)
        _, bad = self.metrics(gate_raw(op_xl2_gds=1 / 23.9e3))
        self.assertEqual(bad, [])                          # 1.99
        _, bad = self.metrics(gate_raw(op_xl2_gds=1 / 24.6e3))
        self.assertTrue(any("load resistance at VOL 2.05 x that at VOH (> 2.0)" in b
                            for b in bad), bad)
        _, bad = self.metrics(gate_raw(op_xl2_gds=None))
        self.assertTrue(any("load resistance at VOL n/a" in b for b in bad), bad)

    def test_tail_current(self):
        # X4 at tt: 4 * 24 uA = 96 uA, +-10 %
        _, bad = self.metrics(gate_raw(op_itail=105e-6, op_irep=26e-6), x=4)
        self.assertEqual(bad, [])
        _, bad = self.metrics(gate_raw(op_itail=106e-6, op_irep=26.5e-6), x=4)
        self.assertTrue(any("tail current 106.00 vs 96.0 uA" in b for b in bad), bad)
        # at ss only against the replica: 4 * 14 uA = 56 uA, +-10 %
        r = gate_raw(op_itail=61e-6, op_irep=14e-6, a_vhi=0.265, a_vlo=-0.265, a_vup=0.14,
                     a_vun=-0.14)
        _, bad = self.metrics(r, x=4, corner=SS)
        self.assertEqual(bad, [])
        _, bad = self.metrics(dict(r, op_itail=62e-6), x=4, corner=SS)
        self.assertTrue(any("tail current 62.00 vs 4 x the replica's 14.00 uA" in b
                            for b in bad), bad)

    def test_gain_and_missing_points(self):
        _, bad = self.metrics(gate_raw(a_gain=1.0))
        self.assertTrue(any("gain 1.00 <= 1.0" in b for b in bad), bad)
        _, bad = self.metrics(gate_raw(a_vun=None))
        self.assertTrue(any("no unity-gain points" in b for b in bad), bad)
        _, bad = self.metrics(gate_raw(a_tf=None))
        self.assertTrue(any("did not switch" in b for b in bad), bad)

    def test_latch_hold_and_steer(self):
        r = gate_raw(d_gain=1.5, d_vhi=0.3, d_vlo=-0.3, d_vun=-0.17, d_vup=0.17,
                     steer_on=0.99, steer_hold=0.985, hold=0.27, hold_end=0.29, ckq=3e-10,
                     dq_f=2e-10, dq_r=2e-10, held=-0.27, held_end=-0.29)
        m, bad = self.metrics(r, level="latch")
        self.assertAlmostEqual(m["held"], 0.27)            # the delay bench holds Q low
        self.assertEqual(bad, [])
        _, bad = self.metrics(dict(r, steer_hold=0.979, held_end=-0.284, hold=0.179),
                              level="latch")
        self.assertTrue(any("steer_hold 0.9790 < 0.98" in b for b in bad), bad)
        self.assertTrue(any("delay bench: Q held at 284.0 mV (< 285.0 mV)" in b for b in bad), bad)
        self.assertTrue(any("hold bench: Q dips to 179.0 mV in hold (< 180.0 mV)" in b
                            for b in bad), bad)


class Bias(unittest.TestCase):
    RAW = {"op_nb": 0.9, "up_nb": 0.901, "st_min": 0.899, "st_max": 0.9005}

    def test_start_up_and_step(self):
        self.assertEqual(measure.bias_metrics(TT, self.RAW)["fail"], [])
        b = measure.bias_metrics(TT, dict(self.RAW, up_nb=0.903))
        self.assertIn("does not start up to its operating point", b["fail"])
        b = measure.bias_metrics(TT, dict(self.RAW, st_max=0.9015))
        self.assertTrue(any("still moves 2.5 mV" in f for f in b["fail"]), b["fail"])

    def test_phase_margin(self):
        loop = {}
        for lp in "n":
            for k in (0, 1):
                loop.update({"loop_%s%d_gain" % (lp, k): 40.0, "loop_%s%d_ugf" % (lp, k): 1e7,
                             "loop_%s%d_ph" % (lp, k): -100.0})
        self.assertEqual(measure.bias_metrics(TT, self.RAW, loop)["fail"], [])
        loop["loop_n1_ph"] = -140.0                        # 40 deg
        b = measure.bias_metrics(TT, self.RAW, loop)
        self.assertEqual(b["loops"][("N", 5e-12)][2], 40.0)
        self.assertTrue(any("loop N with 5 pF: phase margin 40.0" in f for f in b["fail"]))


class Converter(unittest.TestCase):
    def eyes(self, hi, lo):
        r = {}
        for h in (stimulus.CONV_SLOW,) + stimulus.CONV_FAST:
            k = int(round(h * 1e12))
            r["eye_hi_%d" % k], r["eye_lo_%d" % k] = hi(h), lo(h)
        return r

    def c2m_raw(self, **over):
        r = {"itail": 24e-6, "irep": 24e-6, "d_hi": 0.3, "d_lo": -0.3, "o3_hi": 0.29,
             "o3_lo": -0.29,
             "c1_tr": 1.5e-10, "c1_tf": 1.4e-10, "c3_tr": 3e-10, "c3_tf": 3e-10,
             "c1_hi_in": 1.0e-9, "c1_hi_out": 1.02e-9, "i_slow": 2e-5, "i_fast": 2.2e-5}
        # eye beyond 0.6 * 300 mV down to 350 ps half periods
        r.update(self.eyes(lambda h: 0.25 if h > 300e-12 else 0.15,
                           lambda h: -0.25 if h > 300e-12 else -0.15))
        r.update(over)
        return r

    def test_duty_error(self):
        # 20 ps longer high time in a 2 ns period: +1 %
        self.assertAlmostEqual(measure.duty_error({"m_hi_in": 1e-9, "m_hi_out": 1.02e-9}, "m"),
                               0.01)
        self.assertIsNone(measure.duty_error({"m_hi_in": 1e-9, "m_hi_out": None}, "m"))

    def test_max_toggle_stops_at_first_miss(self):
        self.assertAlmostEqual(measure.max_toggle(lambda h: h >= 700e-12), 1 / 1.4e-9)
        self.assertIsNone(measure.max_toggle(lambda h: False))
        # a pass above a miss does not count
        self.assertAlmostEqual(measure.max_toggle(lambda h: h != 700e-12), 1 / 2e-9)

    def test_c2m(self):
        fo = {"slew_r": 500e-12, "slew_f": 600e-12}
        m = measure.conv_metrics("c2m", 1, TT, 1.2, self.c2m_raw(), fo, 800e-12)
        self.assertEqual(m["fail"], [])
        self.assertAlmostEqual(m["toggle"], 1 / 0.7e-9)
        self.assertAlmostEqual(m["dcd"], 0.01)
        m = measure.conv_metrics("c2m", 4, TT, 1.2, self.c2m_raw(),
                                 dict(fo, slew_f=810e-12), 800e-12)
        self.assertTrue(any("fan-out transition 810 ps > 800 ps" in f for f in m["fail"]))
        self.assertTrue(any("tail current 24.00 vs 96.0 uA" in f for f in m["fail"]))

    def test_c2m_eye_below_target(self):
        r = self.c2m_raw(**self.eyes(lambda h: 0.25 if h > 800e-12 else 0.15, lambda h: -0.25))
        m = measure.conv_metrics("c2m", 1, TT, 1.2, r, {"slew_r": 1e-10, "slew_f": 1e-10}, 8e-10)
        self.assertAlmostEqual(m["toggle"], 1 / 2e-9)
        self.assertTrue(any("eye centre short" in f for f in m["fail"]))

    def test_m2c_rails(self):
        r = {"itail": 24e-6, "irep": 24e-6, "z_hi": 1.19, "z_lo": 0.07, "m_tr": 3e-10,
             "m_tf": 3e-10, "m_hi_in": 1e-9, "m_hi_out": 1e-9, "i_hi": 2e-5, "i_lo": 6e-5, "i_fast": 5e-5}
        r.update(self.eyes(lambda h: 1.15, lambda h: 0.05))
        m = measure.conv_metrics("m2c", 1, TT, 1.2, r)
        self.assertAlmostEqual(m["i_static"], 4e-5)
        self.assertTrue(any("settled levels 0.070 / 1.190 V" in f for f in m["fail"]), m["fail"])
        m = measure.conv_metrics("m2c", 1, TT, 1.2, dict(r, z_lo=0.05))
        self.assertEqual(m["fail"], [])


class ProcessView(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.tmp.name, "tech.json")
        self.js = {"corners": {"tt": {"models": "mos_tt", "temp_c": 25, "vdd": 1.2,
                                      "liberty": None}},
                   "check_corners": ["tt"], "grid_nm": 5, "finger_min_nm": 300,
                   "finger_max_nm": 1615, "drives": {"X4": 4, "X1": 1}}

    def tearDown(self):
        self.tmp.cleanup()

    def load(self):
        with open(self.path, "w") as f:
            json.dump(self.js, f)
        return Process(self.path)

    def test_reads_corners_drives_fingers(self):
        p = self.load()
        self.assertEqual(p.corner("tt").vdd, 1.2)
        self.assertEqual(list(p.drives), ["X1", "X4"])      # smallest first
        self.assertEqual(p.finger_range(0.05), (0.3, 1.6))  # 1.615 um is off the step
        self.js["finger_max_by_class_nm"] = {"nmos_source_vss": 835, "nmos_source_bus": 505,
                                             "pmos_source_vdd": 630, "pmos_source_bus": 300}
        p = self.load()
        self.assertEqual(p.finger_range(0.05), (0.3, 0.5))  # a pair: NMOS, source on a bus
        self.assertEqual(p.finger_range(0.05, "pmos_source_vdd"), (0.3, 0.6))
        self.js["finger_max_by_class_nm"]["pmos_source_bus"] = 250
        with self.assertRaisesRegex(ProcessError, r"tech\.json: finger_max_by_class_nm"):
            self.load()

    def test_bad_views_name_file_and_key(self):
        self.js["check_corners"] = ["ss"]
        with self.assertRaisesRegex(ProcessError, r"tech\.json: check_corners ss is not one"):
            self.load()
        self.js["check_corners"] = ["tt"]
        del self.js["corners"]["tt"]["vdd"]
        with self.assertRaisesRegex(ProcessError, r"tech\.json: corners\.tt needs"):
            self.load()


class Liberty(unittest.TestCase):
    def test_max_transition(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "x.lib")
            with open(p, "w") as f:
                f.write('library (x) {\n  time_unit : "1ps";\n  default_max_transition : 800;\n')
            self.assertAlmostEqual(spec.max_transition(p), 800e-12)
            with open(p, "w") as f:
                f.write('library (x) {\n  time_unit : "1ns";\n')
            with self.assertRaisesRegex(ValueError, r"x\.lib: no time_unit or default_max"):
                spec.max_transition(p)


if __name__ == "__main__":
    unittest.main()
