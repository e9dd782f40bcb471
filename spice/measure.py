"""Measurements: the numbers a deck echoed (RES lines), the metrics made of
them, and the targets of spec.py each metric misses.  No simulation here,
so the arithmetic is tested alone (test_measure.py)."""
import spec
import stimulus
from stimulus import CONV_FAST, CONV_SLOW, DCD_HALF, GATES


def parse_results(log):
    """{name: value} of the 'RES name value' lines of an ngspice log; a
    measurement that kept its preset (the event never happened) is None."""
    res = {}
    for line in log.splitlines():
        if line.startswith("RES "):
            parts = line.split()
            v = float(parts[2])
            res[parts[1]] = None if v <= stimulus.NOVALUE / 2 else v
    return res


def fmt(v, scale, f):
    return "n/a" if v is None else f % (v * scale)


def mean(a, b):
    return None if a is None or b is None else (a + b) / 2


def itail_target(x, corner):
    """Tail current of drive factor x at the nominal corner; None at the
    others, where the load sets it (VP at VSS)."""
    return x * spec.ITAIL_X1 if corner.name == spec.NOMINAL else None


def itail_miss(it, target, irep=None, x=1):
    """The tail-current misses as text: against the nominal target (at the
    nominal corner) and against x times the bias cell's replica tail irep
    (every corner: the gates follow the bias)."""
    bad = []
    if target is not None and (it is None or abs(it / target - 1) > spec.ITAIL_TOL):
        bad.append("tail current %s vs %.1f uA +-%d%%" % (fmt(it, 1e6, "%.2f"), target * 1e6,
                                                          spec.ITAIL_TOL * 100))
    if irep is not None and (it is None or abs(it / (x * irep) - 1) > spec.MIRROR_TOL):
        bad.append("tail current %s vs %d x the replica's %.2f uA +-%d%%" % (
            fmt(it, 1e6, "%.2f"), x, irep * 1e6, spec.MIRROR_TOL * 100))
    return bad


def load_ratio(g1, g2):
    """Load resistance at the output-low level over that at output-high:
    the load at VOH carries (almost) no current and conducts most."""
    if g1 is None or g2 is None or min(g1, g2) <= 0:
        return None
    return max(g1, g2) / min(g1, g2)


# ---------------------------------------------------------------- gates

def gate_metrics(level, x, corner, vdd_nom, r):
    """Turn raw results into the reported numbers; None marks a failed meas.
    Swing: the smaller of the two settled output levels; NM: from the
    unity-gain points against the gate's own output levels."""
    g = [r.get("op_xl%d_gds" % k) for k in (1, 2)]
    m = {"itail": r.get("op_itail"), "irep": r.get("op_irep"), "x": x,
         "itail_target": itail_target(x, corner),
         "swing_target": spec.SWING_RATIO * corner.vdd, "inputs": {},
         "load_ratio": load_ratio(*g),
         "r_load": None if None in g or min(g) <= 0 else (1 / max(g), 1 / min(g))}
    for pin in GATES[level]["tests"]:
        k = pin.lower()
        vals = [r.get("%s_%s" % (k, q)) for q in ("gain", "vhi", "vlo", "vun", "vup")]
        if None in vals:
            m["inputs"][pin] = None
            continue
        gain, vhi, vlo, vun, vup = vals
        m["inputs"][pin] = {"swing": min(vhi, -vlo), "gain": gain,
                            "nm": min(vhi - vup, -vlo + vun),
                            "tr": r.get("%s_tr" % k), "tf": r.get("%s_tf" % k)}
    if level == "latch":
        for k in ("steer_on", "steer_hold", "hold", "hold_end", "ckq", "dq_f", "dq_r"):
            m[k] = r.get(k)
        for k in ("held", "held_end"):                 # the delay bench holds Q low
            m[k] = None if r.get(k) is None else -r[k]
    m["op"] = {k[3:]: v for k, v in r.items() if k.startswith("op_")}
    return m


def gate_failures(level, m, tran):
    """Every target this gate misses at this drive and corner, as text."""
    bad = []
    swt = m["swing_target"]
    bad += itail_miss(m["itail"], m["itail_target"], m["irep"], m["x"])
    if m["load_ratio"] is None or m["load_ratio"] > spec.LOAD_RATIO:
        bad.append("load resistance at VOL %s x that at VOH (> %.1f)" %
                   (fmt(m["load_ratio"], 1, "%.2f"), spec.LOAD_RATIO))
    for pin, x in m["inputs"].items():
        if x is None:
            bad.append("%s: transfer curve has no unity-gain points" % pin)
            continue
        lo = spec.SWING_MIN
        if not lo <= x["swing"] / swt <= 1 + spec.SWING_TOL:
            bad.append("%s: swing %.1f mV outside %.0f-%.0f %% of %.1f mV" %
                       (pin, x["swing"] * 1e3, lo * 100, (1 + spec.SWING_TOL) * 100, swt * 1e3))
        if x["nm"] < spec.NM_FRAC * swt:
            bad.append("%s: NM %.1f mV < %.1f mV" % (pin, x["nm"] * 1e3, spec.NM_FRAC * swt * 1e3))
        if x["gain"] <= spec.GAIN_MIN:
            bad.append("%s: gain %.2f <= %.1f" % (pin, x["gain"], spec.GAIN_MIN))
        if tran and level != "latch" and (x["tr"] is None or x["tf"] is None):
            bad.append("%s: output did not switch in the delay bench" % pin)
    if level == "latch":
        for k in ("steer_on", "steer_hold"):
            if m[k] is None or m[k] < spec.STEER_MIN:
                bad.append("clock pair %s %s < %.2f" % (k, fmt(m[k], 1, "%.4f"), spec.STEER_MIN))
        holds = [("hold", "hold_end", "hold bench")]
        if tran:
            if None in (m["ckq"], m["dq_f"], m["dq_r"]):
                bad.append("latch did not follow D/CK in the delay bench")
            holds.append(("held", "held_end", "delay bench"))
        for low, end, where in holds:
            if m[low] is None or m[low] < (1 - spec.NM_FRAC) * swt:
                bad.append("%s: Q dips to %s mV in hold (< %.1f mV)" %
                           (where, fmt(m[low], 1e3, "%.1f"), (1 - spec.NM_FRAC) * swt * 1e3))
            if m[end] is None or m[end] < spec.HOLD_FRAC * swt:
                bad.append("%s: Q held at %s mV (< %.1f mV)" %
                           (where, fmt(m[end], 1e3, "%.1f"), spec.HOLD_FRAC * swt * 1e3))
    return bad


# ---------------------------------------------------------------- bias cell

def bias_metrics(corner, r, loop=None):
    """Replica swing, start-up, supply step and (with the loop-gain results)
    the phase margin of both loops with each bench load."""
    sw = corner.vdd - r["op_nb"]
    bad = []
    if abs(sw / (spec.SWING_RATIO * corner.vdd) - 1) > spec.SWING_TOL:
        bad.append("replica swing %.1f mV" % (sw * 1e3))
    if None in (r["up_nb"], r["st_min"], r["st_max"]) or \
            abs(r["up_nb"] - r["op_nb"]) > spec.BIAS_SETTLE:
        bad.append("does not start up to its operating point")
    elif r["st_max"] - r["st_min"] > spec.BIAS_SETTLE:
        bad.append("replica output still moves %.1f mV after the supply step" %
                   ((r["st_max"] - r["st_min"]) * 1e3))
    loops = {}
    if loop is not None:
        for lp in stimulus.BIAS_LOOPS:
            for k, cl in enumerate(stimulus.BIAS_CLOAD):
                n = "%s%d" % (lp.lower(), k)
                ugf, ph = loop["loop_%s_ugf" % n], loop["loop_%s_ph" % n]
                pm = None if ph is None else 180 + ph
                loops[(lp, cl)] = (loop["loop_%s_gain" % n], ugf, pm)
                if pm is None or pm < spec.PM_MIN:
                    bad.append("loop %s with %g pF: phase margin %s < %g deg" %
                               (lp, cl * 1e12, fmt(pm, 1, "%.1f"), spec.PM_MIN))
    return {"raw": r, "swing": sw, "loops": loops, "fail": bad}


# ---------------------------------------------------------------- converters

def duty_error(r, name):
    """duty(out) - duty(in) in the DCD_HALF period."""
    a, b = r.get(name + "_hi_in"), r.get(name + "_hi_out")
    return None if a is None or b is None else (b - a) / (2 * DCD_HALF)


def max_toggle(ok):
    """Highest toggle rate (Hz) of the bench's list up to which every rate passes."""
    best = None
    for h in (CONV_SLOW,) + CONV_FAST:
        if not ok(h):
            break
        best = 1 / (2 * h)
    return best


def conv_metrics(kind, x, corner, vdd_nom, r, fanout=None, slew_max=None):
    """Converter metrics at drive factor x; for the c2m, fanout holds the
    results of its fan-out bench, whose transitions must stay within
    slew_max."""
    vdd = corner.vdd
    sw = spec.SWING_RATIO * vdd

    def key(h):
        return int(round(h * 1e12))
    m = {"raw": r, "itail": r["itail"], "fail": []}
    bad = m["fail"]
    bad += itail_miss(r["itail"], itail_target(x, corner), r.get("irep"), x)
    if kind == "c2m":
        name = "c1"
        m["swing"] = None if None in (r["d_hi"], r["d_lo"]) else min(r["d_hi"], -r["d_lo"])
        if m["swing"] is None or not spec.SWING_MIN <= m["swing"] / sw <= 1 + spec.SWING_TOL:
            bad.append("swing %s mV outside %.0f-%.0f %% of %.1f mV" %
                       (fmt(m["swing"], 1e3, "%.1f"), spec.SWING_MIN * 100,
                        (1 + spec.SWING_TOL) * 100, sw * 1e3))

        def ok(h):
            hi, lo = r["eye_hi_%d" % key(h)], r["eye_lo_%d" % key(h)]
            return None not in (hi, lo) and min(hi, -lo) >= (1 - spec.NM_FRAC) * sw
        m["toggle"] = max_toggle(ok)
        if (m["toggle"] or 0) < spec.C2M_TOGGLE:
            bad.append("eye centre short of %.0f %% of the swing at %.0f MHz" %
                       ((1 - spec.NM_FRAC) * 100, spec.C2M_TOGGLE / 1e6))
        # the converter drives an X4 input slowly, but the X4 gate must
        # reach its full swing once settled
        m["heavy"] = None if None in (r["o3_hi"], r["o3_lo"]) else min(r["o3_hi"], -r["o3_lo"])
        if m["heavy"] is None or m["heavy"] < spec.SWING_MIN * sw:
            bad.append("X4 level-3 gate swing %s mV < %.1f mV" %
                       (fmt(m["heavy"], 1e3, "%.1f"), spec.SWING_MIN * sw * 1e3))
        m["tr3"], m["tf3"] = r["c3_tr"], r["c3_tf"]
        m["i_static"], m["i_fast"] = r["i_slow"], r["i_fast"]
        if fanout is not None:
            m["slew_r"], m["slew_f"] = fanout["slew_r"], fanout["slew_f"]
            worst = None if None in (m["slew_r"], m["slew_f"]) else max(m["slew_r"], m["slew_f"])
            if worst is None or worst > slew_max:
                bad.append("fan-out transition %s ps > %.0f ps" %
                           (fmt(worst, 1e12, "%.0f"), slew_max * 1e12))
    else:
        name = "m"
        m["vol"], m["voh"] = r["z_lo"], r["z_hi"]
        if None in (m["vol"], m["voh"]) or m["vol"] > spec.RAIL_FRAC * vdd or \
                m["voh"] < (1 - spec.RAIL_FRAC) * vdd:
            bad.append("settled levels %s / %s V not within %.0f %% of the rails" %
                       (fmt(m["vol"], 1, "%.3f"), fmt(m["voh"], 1, "%.3f"), spec.RAIL_FRAC * 100))

        def ok(h):
            hi, lo = r["eye_hi_%d" % key(h)], r["eye_lo_%d" % key(h)]
            return None not in (hi, lo) and hi >= spec.TOGGLE_FRAC * vdd and \
                lo <= (1 - spec.TOGGLE_FRAC) * vdd
        m["toggle"] = max_toggle(ok)
        if (m["toggle"] or 0) < spec.M2C_TOGGLE:
            bad.append("output short of %.0f/%.0f %% of VDD at %.0f MHz" %
                       ((1 - spec.TOGGLE_FRAC) * 100, spec.TOGGLE_FRAC * 100,
                        spec.M2C_TOGGLE / 1e6))
        m["i_static"] = mean(r["i_hi"], r["i_lo"])
        m["i_fast"] = r["i_fast"]
    m["tr"], m["tf"] = r[name + "_tr"], r[name + "_tf"]
    if None in (m["tr"], m["tf"]):
        bad.append("output did not follow the input")
    m["dcd"] = duty_error(r, name)
    if m["dcd"] is None or abs(m["dcd"]) > spec.DCD_MAX:
        bad.append("duty-cycle distortion %s %% at %.0f MHz (limit %.0f %%)" %
                   (fmt(m["dcd"], 100, "%+.1f"), 0.5e-6 / DCD_HALF, spec.DCD_MAX * 100))
    return m
