"""Searches and verification runs: the pair widths of every gate level,
their growth after a full verification, the balance device of the m2c; and
the benches that verify the gates, the bias cell and the converters."""
import measure
import netlist
import spec
import stimulus
from ngspice import run_all
from stimulus import GATES

# Device choices fixed by hand (reasoning in docs/electrical.md); the pair
# finger widths are searched.  X-drive multiplies every finger count by X.
TAIL = {"wf": 1.0, "nf": 2, "l": 0.5}
# The bias replica's load (netlist.REPLICA_LOAD) sets the tail current;
# each level's load is sized for its swing at that current: the leakage of
# the off devices comes off the current that reaches the output, so deeper
# stacks take a narrower (higher-resistance) load.
LOAD = {lv: {"wf": wf, "nf": nf, "l": 0.75}
        for lv, wf, nf in (("1", 0.435, 2), ("2", 0.41, 2), ("3", 0.405, 2), ("ao21", 0.405, 2),
                           ("latch", 0.42, 2))}
PAIR_L = 0.13
PAIR_NF = (4, 8)        # X1 pair finger counts tried, fewest first
WF_STEP = 0.05          # um, step of every width search
# The m2c output node is pulled up by one mirror and down by two, so the
# finger width of the last mirror device sets the balance of its rise and
# fall delays; 'all' searches it at every drive and the netlists must carry
# the result.  (In the c2m the input inverter hardly moves the balance:
# worst duty-cycle error 1.8 % with MIN/MIP = 0.5/1.0 um, 1.8 % with
# MIN = 2 um, 1.1 % with a weak MIP = 0.3 um; it keeps the sg13g2-like
# 0.5/1.0 um fingers.)
BALANCE = {"m2c": ("MNM", 0.50, 0.80)}
# Levels of the table; the others are verified with the sizes they share.
SIZED = [lv for lv, g in GATES.items() if "sizes" not in g]


class Run:
    """What the benches of one size.py run share: the process view, the
    corners simulated, the X1 sizes of the gate levels found or kept so far,
    the number of decks run side by side and the deck-name prefix."""

    def __init__(self, process, corners, jobs, tag, log):
        self.process = process
        self.corners = [process.corner(c) for c in corners]
        self.jobs, self.tag, self.log = jobs, tag, log
        self.vdd_nom = process.corner(spec.NOMINAL).vdd
        self.wf_min, self.wf_max = process.finger_range(WF_STEP)
        self.x1 = {}

    def sizes_of(self, level):
        """X1 sizes a gate is benched with: its own, or those it shares."""
        return self.x1[GATES[level].get("sizes", level)]


def simulate(run, *benches):
    """Run the decks of several benches in one pool (no core waits for the
    slowest deck of one bench before the next bench starts); each bench is
    (decks, finish) and gives finish(results of its decks)."""
    raw = run_all(run.jobs, [d for decks, _ in benches for d in decks])
    return [finish(raw) for _, finish in benches]


# ---------------------------------------------------------------- gates

def gate_bench(run, level, sz1, drives, tran):
    """DC (and with tran the delay) benches of one level at the given
    drives {name: factor} and every corner of the run."""
    l1 = sz1 if level == "1" else run.x1["1"]
    decks = []
    for d, x in drives.items():
        for c in run.corners:
            name = "%s_l%s_%s_%s" % (run.tag, level, d.lower(), c.name)
            decks.append((("dc", level, d, c.name), name, c.name,
                          stimulus.gate_dc_deck(level, sz1, l1, x, c, not tran)))
            if tran:
                decks.append((("tran", level, d, c.name), name + "_delay", c.name,
                              stimulus.gate_tran_deck(level, sz1, l1, x, c)))

    def finish(raw):
        res = {}
        for d, x in drives.items():
            for c in run.corners:
                r = dict(raw[("dc", level, d, c.name)])
                r.update(raw.get(("tran", level, d, c.name), {}))
                m = measure.gate_metrics(level, x, c, run.vdd_nom, r)
                m["fail"] = measure.gate_failures(level, m, tran)
                res[(d, c.name)] = m
        return res
    return decks, finish


def passes(run, level, pairs):
    """DC and hold benches at the smallest and the largest drive."""
    ds = list(run.process.drives.items())
    res, = simulate(run, gate_bench(run, level, level_sizes(level, pairs), dict([ds[0], ds[-1]]),
                                    False))
    return all(not m["fail"] for m in res.values())


def level_sizes(level, pairs):
    return {"tail": dict(TAIL), "load": dict(LOAD[level]),
            "pair": [{"wf": round(wf, 3), "nf": nf, "l": PAIR_L} for wf, nf in pairs]}


def search(run, level):
    """Smallest pair finger widths (on WF_STEP) that meet every DC target at
    every corner: start from the widest pairs, then shrink one pair at a time
    from the top of the stack down, keeping the whole gate passing."""
    n = GATES[level]["npair"]
    for nf in PAIR_NF:
        pairs = [(run.wf_max, nf)] * n
        if passes(run, level, pairs):
            break
        run.log("level %s: fails with %d x %.2f um pairs" % (level, nf, run.wf_max))
    else:
        return None
    for i in reversed(range(n)):
        lo, hi = round(run.wf_min / WF_STEP), round(pairs[i][0] / WF_STEP)
        trial = list(pairs)
        trial[i] = (lo * WF_STEP, pairs[i][1])
        if passes(run, level, trial):
            hi = lo
        while hi - lo > 1:
            mid = (lo + hi) // 2
            trial[i] = (mid * WF_STEP, pairs[i][1])
            if passes(run, level, trial):
                hi = mid
            else:
                lo = mid
        pairs[i] = (round(hi * WF_STEP, 3), pairs[i][1])
        run.log("level %s pair %d: wf %.2f um x %d" % (level, i + 1, pairs[i][0], pairs[i][1]))
    return level_sizes(level, pairs)


def grow(run, level):
    """The search checks the smallest and largest drive with DC and hold
    benches only; when the full verification (all drives, delay bench)
    still finds a miss, widen every pair of the level by one step and
    verify again.  False when at the widest finger."""
    pairs = run.x1[level]["pair"]
    if all(p["wf"] >= run.wf_max for p in pairs):
        return False
    run.x1[level] = level_sizes(level, [(min(run.wf_max, round(p["wf"] + WF_STEP, 3)), p["nf"])
                                 for p in pairs])
    run.log("level %s: widened every pair by %.2f um after the full verification" %
            (level, WF_STEP))
    return True


def check_gate_fingers(run):
    """Every gate level's tail, pairs and load within the widest finger of
    its class (tail: NMOS on VSS; pairs: NMOS on a bus; load: PMOS on VDD)."""
    bad = []
    lim = run.process.finger_max_by
    for lv, s in run.x1.items():
        for what, cls, szs in (("tail", "nmos_source_vss", [s["tail"]]),
                               ("pair", "nmos_source_bus", s["pair"]),
                               ("load", "pmos_source_vdd", [s["load"]])):
            for sz in szs:
                if not run.process.finger_min <= sz["wf"] <= lim[cls]:
                    bad.append("level %s %s: finger %g um outside %g-%g um (%s)" % (
                        lv, what, sz["wf"], run.process.finger_min, lim[cls], cls))
    return bad


def log_verified(run, level, res):
    run.log("level %s verified: %d of %d drive/corner points miss a target" %
            (level, sum(bool(m["fail"]) for m in res.values()), len(res)))


def verify_growing(run, searched):
    """Verify every level at every drive and corner (delay bench included);
    a searched level that misses a target grows and is verified again."""
    results = {}
    pending = list(GATES)
    while pending:
        done = simulate(run, *[gate_bench(run, lv, run.sizes_of(lv), run.process.drives, True)
                               for lv in pending])
        again = []
        for lv, res in zip(pending, done):
            results[lv] = res
            log_verified(run, lv, res)
            if any(m["fail"] for m in res.values()) and lv in searched and grow(run, lv):
                again.append(lv)
        pending = again
    return results


# ---------------------------------------------------------------- bias cell

def bias_bench(run):
    """The bias cell at every corner (at tt also with both resistor corners)
    and the loop gain of both loops."""
    l1 = run.x1["1"]
    decks = [(("bias", c.name, "res_typ"), "%s_bias_%s" % (run.tag, c.name), c.name,
              stimulus.bias_deck(l1, c)) for c in run.corners]
    tt = [c for c in run.corners if c.name == spec.NOMINAL]
    for c in tt:
        for res in ("res_wcs", "res_bcs"):
            decks.append((("bias", c.name, res), "%s_bias_%s_%s" % (run.tag, c.name, res),
                          c.name, stimulus.bias_deck(l1, c, res)))
    decks += [(("loop", c.name), "%s_bias_loop_%s" % (run.tag, c.name), c.name,
               stimulus.bias_loop_deck(l1, c)) for c in run.corners]

    def finish(raw):
        out = {}
        for key, r in raw.items():
            if key[0] != "bias":
                continue
            _, c, res = key
            loop = raw[("loop", c)] if res == "res_typ" else None
            out[(c, res)] = measure.bias_metrics(run.process.corner(c), r, loop)
        return out
    return decks, finish


# ---------------------------------------------------------------- converters

def conv_bench(run, drives, slew_max):
    """Both converters at each of their drives {kind: {name: factor}} and
    every corner; the c2m also in its fan-out bench."""
    decks = []
    for kind, ds in drives.items():
        for d, x in ds.items():
            sub = netlist.block_name(kind, x)
            for c in run.corners:
                name = "%s_%s_%s_%s" % (run.tag, kind, d.lower(), c.name)
                decks.append(((kind, d, c.name), name, c.name,
                              stimulus.CONV_DECKS[kind](c, x, run.x1, sub)))
                if kind == "c2m":
                    decks.append((("fanout", d, c.name), name + "_fanout", c.name,
                                  stimulus.c2m_fanout_deck(c, x, run.x1, sub)))

    def finish(raw):
        out = {}
        for kind, ds in drives.items():
            for d, x in ds.items():
                for c in run.corners:
                    out[(kind, d, c.name)] = measure.conv_metrics(
                        kind, x, c, run.vdd_nom, raw[(kind, d, c.name)],
                        raw.get(("fanout", d, c.name)), slew_max)
        return out
    return decks, finish


def balance(run, kind, d, x):
    """Finger width (on WF_STEP) of the balance device that minimises the
    worst duty-cycle error over the corners at drive d (factor x).  The
    error moves monotonically with the width, so bisect on the sign of the
    centre of the corner spread and keep the better of the last two."""
    inst, w_lo, w_hi = BALANCE[kind]
    cache = {}

    def dcds(k):
        if k not in cache:
            wf = round(w_lo + k * WF_STEP, 3)
            sub, text = netlist.with_width(kind, x, "X" + inst, wf)
            decks = [(c.name, "bal_%s_%s_%g_%s" % (kind, d.lower(), wf, c.name), c.name,
                      stimulus.CONV_DECKS[kind](c, x, run.x1, sub, text, (stimulus.DCD_HALF,)))
                     for c in run.corners]
            cache[k] = [measure.duty_error(r, "m") for r in run_all(run.jobs, decks).values()]
            if None in cache[k]:
                raise netlist.NetlistError("%s %s: output does not follow with %s wf = %g um" %
                                           (kind, d, inst, wf))
        return cache[k]

    def high(k):
        e = dcds(k)
        return max(e) + min(e) > 0

    def worst(k):
        return max(map(abs, dcds(k)))
    lo, hi = 0, int(round((w_hi - w_lo) / WF_STEP))
    if high(lo) != high(hi):
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if high(mid) == high(lo):
                lo = mid
            else:
                hi = mid
    k = min((lo, hi), key=worst)
    wf = round(w_lo + k * WF_STEP, 3)
    run.log("%s %s: balance device %s wf = %.2f um, worst duty-cycle error %.2f %%" %
            (kind, d, inst, wf, 100 * worst(k)))
    return wf


def check_balance(run, found):
    """The netlists must carry the finger widths the search found;
    found: {(kind, drive name): wf}."""
    bad = []
    for (kind, d), wf in found.items():
        inst = BALANCE[kind][0]
        file, name = netlist.BLOCKS[kind][0], netlist.block_name(kind, run.process.drives[d])
        got = netlist.netlist_sizes(file, name, run.process.grid)["devices"][inst]
        if abs(got["wf"] - wf) > 1e-9:
            bad.append("spice/%s %s X%s: wf = %g um, the balance search found %g um; "
                       "update the netlist" % (file, name, inst, got["wf"], wf))
    return bad


# ---------------------------------------------------------------- pre-layout estimate

EST_COARSE = (0.25e9, 0.5e9, 1e9, 2e9, 4e9, 8e9)
EST_TOGGLE_FRAC = 0.90          # the output holds 90 % of the stated swing before every edge


def held(r, sw):
    """(passes, smallest level): the levels held before successive edges
    alternate in sign and each reaches EST_TOGGLE_FRAC of the swing."""
    lv = [r.get("lv%d" % k) for k in range(2 * stimulus.EST_COUNT)]
    if None in lv:
        return False, None
    alt = all((a < 0) != (b < 0) for a, b in zip(lv, lv[1:]))
    amp = min(abs(v) for v in lv)
    return alt and amp >= EST_TOGGLE_FRAC * sw, amp


def max_rate(run, name, deck_of, sw):
    """Highest rate of EST_COARSE, then of steps of 2^(1/8) above the last
    coarse pass, at which the output holds its swing in every period; with
    the results of every rate run."""
    seen = {}

    def batch(fs):
        raw = run_all(run.jobs, [(f, "%s_%s_%.0fMHz" % (run.tag, name, f / 1e6), spec.NOMINAL,
                                  deck_of(f)) for f in fs])
        seen.update({f: (held(r, sw), r) for f, r in raw.items()})
    batch(EST_COARSE)
    best = None
    for f in EST_COARSE:
        if not seen[f][0][0]:
            break
        best = f
    if best is not None and best != EST_COARSE[-1]:
        batch([best * 2 ** (k / 8) for k in range(1, 8)])
        for f in sorted(seen):
            if f > best and f < 2 * best:
                if not seen[f][0][0]:
                    break
                best = f
    return best, seen


def estimate(run):
    """Pre-layout estimate at the nominal corner of the targets of issue 10
    that only a chain of extracted cells measures: MUX2 X1 A->Z delay at
    fanout 4, its toggle rate at fanout 1 and its supply current toggling
    at 1 GHz, and the divide-by-two rate of a DFF X4; for each wiring
    capacitance per rail of stimulus.EST_WIRE."""
    c = run.process.corner(spec.NOMINAL)
    sizes = {lv: run.sizes_of(lv) for lv in ("1", "2", "latch")}
    sw = spec.SWING_RATIO * c.vdd
    out = {}
    for cw in stimulus.EST_WIRE:
        tag = "%.1ffF" % (cw * 1e15)
        d, = run_all(run.jobs, [("fo4", "%s_est_mux2_fo4_%s" % (run.tag, tag), c.name,
                                 stimulus.est_mux2_deck(c, sizes, cw, stimulus.EST_FANOUT))]).values()
        tog, seen = max_rate(run, "est_mux2_fo1_" + tag,
                             lambda f: stimulus.est_mux2_deck(c, sizes, cw, 1, f), sw)
        (ok1, amp1), r1 = seen[1e9]
        div, _ = max_rate(run, "est_dff4_" + tag,
                          lambda f: stimulus.est_dff_deck(c, sizes, cw, 4, f), sw)
        out[cw] = {"tr": d.get("tr"), "tf": d.get("tf"), "toggle": tog, "div2": div,
                   "i_mean": r1.get("imean"),
                   "i_pp": None if None in (r1.get("imax"), r1.get("imin")) else r1["imax"] - r1["imin"],
                   "full_1g": ok1, "amp_1g": None if amp1 is None else amp1 / sw}
        run.log("estimate, %s wiring per rail: MUX2 X1 FO4 A->Z %s / %s ps, toggle %s GHz, "
                "DFF X4 div2 %s GHz" % (tag, measure.fmt(d.get("tr"), 1e12, "%.0f"),
                                        measure.fmt(d.get("tf"), 1e12, "%.0f"),
                                        measure.fmt(tog, 1e-9, "%.2f"), measure.fmt(div, 1e-9, "%.2f")))
    return out
