#!/usr/bin/env python3
"""The characterization tables (char/data/<cell>.<corner>.json): which of
their points CI re-simulates, and a structural check of every table.

  tables.py check --data DIR --tech F CELL...
      every table of every cell at every corner well formed (the full
      tables at the Liberty corners, the summary at the others): delays
      positive and non-decreasing in load at each input transition,
      transitions positive and shorter than the settle time they were
      measured in, no missing or non-finite value.  Exit 1 on a problem.
  tables.py plant --data IN --out OUT --build B --tech F --arc FROM --key K
                  --slew PS --load FF
      planted fault: a copy of IN with the table entry K of the arc from
      FROM at that point halved; refuses a point outside the CI sample.

The sample: one point per arc.  The points of a cell's arcs run through
the cycle nominal (150 ps, 4 fF), (min slew, min load), (min, max),
(max, min), (max, max), starting at the position of the cell's drive in
the process view's drives (X1 0, X2 1, X4 2, X8 3), so every point of the
cycle is re-simulated in each function's family of drives; the first arc
of an X1 cell keeps the nominal point.  At a summary corner (no Liberty)
the sample is the summary's one arc at its one point, the nominal."""
import argparse
import json
import math
import os
import sys

from common import CharError, Cell, Tech, read_json, write_atomic

TIMING = ("rise_delay", "fall_delay", "rise_tran", "fall_tran")
TABLES = TIMING + ("rise_energy", "fall_energy")


def cycle(slews, loads, nominal):
    """The five points a cell's arcs cycle through, as (slew, load)."""
    return [(nominal["slew_ps"], nominal["load_ff"]), (slews[0], loads[0]),
            (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def sample_points(narcs, start, slews, loads, nominal):
    """[(slew, load, slew index, load index)] of arcs 0 .. narcs - 1."""
    pts = cycle(slews, loads, nominal)
    out = []
    for k in range(narcs):
        s, l = pts[(start + k) % len(pts)]
        out.append((s, l, slews.index(s), loads.index(l)))
    return out


def sample(data, path, cell, tech):
    """The sample points of a cell's table file."""
    try:
        slews, loads, nominal = data["slews_ps"], data["loads_ff"], data["nominal"]
        narcs = len(data["arcs"])
        for s, l in cycle(slews, loads, nominal):
            slews.index(s), loads.index(l)
    except (KeyError, TypeError, ValueError, IndexError) as e:
        raise CharError("%s: no table axes with the nominal point on them (%s)" % (path, e))
    if data.get("corner") in tech.summary_corners:
        if narcs != 1:
            raise CharError("%s: a summary of %d arcs, not 1" % (path, narcs))
        return [(slews[0], loads[0], 0, 0)]
    if cell.drive not in tech.drives:
        raise CharError("%s: drive %r is not a drive of %s (%s)" % (cell.view, cell.drive,
                                                                   tech.path,
                                                                   " ".join(tech.drives)))
    return sample_points(narcs, tech.drives.index(cell.drive), slews, loads, nominal)


def finite(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def problems(d, path, summary=False):
    """Structural problems of one table file, as messages naming it; a
    summary (summary corners) has one arc at one point, the swing and the
    supply current, no pin capacitance, toggle rate or setup and hold."""
    out = []

    def bad(msg):
        out.append("%s: %s" % (path, msg))
    if d.get("kind") in ("passive", "bias"):
        if not isinstance(d.get("dc"), dict) or d["dc"].get("pass") is not True:
            bad("no passing DC test")
        return out
    slews, loads = d.get("slews_ps"), d.get("loads_ff")
    for name, ax in (("slews_ps", slews), ("loads_ff", loads)):
        if not isinstance(ax, list) or not ax or not all(finite(v) and v > 0 for v in ax) or \
                any(b <= a for a, b in zip(ax, ax[1:])):
            bad("%s %r is not an increasing list of positive numbers" % (name, ax))
            return out
    arcs = d.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        bad("no arcs")
        return out
    if summary:
        if len(arcs) != 1 or len(slews) != 1 or len(loads) != 1:
            bad("a summary holds one arc at one point, not %d arcs on %d x %d" % (
                len(arcs), len(slews), len(loads)))
        for k in ("i_mean_ua", "swing_slow_v"):
            if not finite(d.get(k)) or d[k] <= 0:
                bad("%s %r is not positive" % (k, d.get(k)))
    for arc in arcs:
        name = "%s -> %s" % (arc.get("from"), arc.get("to"))
        settle = arc.get("settle_ns")
        if not finite(settle) or settle <= 0:
            bad("%s: settle_ns %r" % (name, settle))
            continue
        for key in TABLES:
            tab = arc.get(key)
            if not isinstance(tab, list) or len(tab) != len(slews) or \
                    any(not isinstance(r, list) or len(r) != len(loads) for r in tab):
                bad("%s: %s is not a %d x %d table" % (name, key, len(slews), len(loads)))
                continue
            for si, row in enumerate(tab):
                where = "%s %s at %g ps" % (name, key, slews[si])
                if not all(finite(v) for v in row):
                    bad("%s: missing or non-finite value in %s" % (where, row))
                    continue
                if key in TIMING and min(row) <= 0:
                    bad("%s: %g ps is not positive" % (where, min(row)))
                if key.endswith("_delay"):
                    for li in range(1, len(row)):
                        if row[li] < row[li - 1]:
                            bad("%s: %g ps at %g fF below %g ps at %g fF (delay falls with "
                                "load)" % (where, row[li], loads[li], row[li - 1], loads[li - 1]))
                if key.endswith("_tran") and max(row) >= settle * 1e3:
                    bad("%s: %g ps is not shorter than the %g ns the edge was measured in" % (
                        where, max(row), settle))
    if summary:
        return out
    caps = d.get("pin_cap_ff")
    if not isinstance(caps, dict) or not caps or not all(finite(v) and v > 0
                                                         for v in caps.values()):
        bad("pin_cap_ff %r: not a positive capacitance for every input rail" % caps)
    for k in ("i_mean_ua", "toggle_ghz"):
        if not finite(d.get(k)) or d[k] <= 0:
            bad("%s %r is not positive" % (k, d.get(k)))
    if d.get("seq_kind") and not (isinstance(d.get("constraints"), dict) and
                                  all(finite(v) for v in d["constraints"].values())):
        bad("setup and hold missing or not finite")
    return out


def cmd_check(a):
    tech = Tech(a.tech)
    msgs, n = [], 0
    for c in a.cells:
        for corner in tech.model_corners:
            path = os.path.join(a.data, "%s.%s.json" % (c, corner))
            if not os.path.isfile(path):
                raise CharError("%s: missing; run `make char-all`" % path)
            msgs += problems(read_json(path), path, corner in tech.summary_corners)
            n += 1
    for m in msgs:
        print("char: FAIL: " + m, file=sys.stderr)
    print("tables: %d files, %s" % (n, "%d problems" % len(msgs) if msgs else "well formed"))
    return 1 if msgs else 0


def cmd_plant(a):
    tech = Tech(a.tech)
    d = read_json(a.data)
    if not isinstance(d.get("cell"), str):
        raise CharError("%s: no cell" % a.data)
    cell = Cell(a.build, d["cell"], tech)
    arcs = [k for k, arc in enumerate(d.get("arcs", [])) if arc["from"] == a.arc]
    if len(arcs) != 1 or a.key not in TIMING:
        raise CharError("%s: no single arc from %s with a %s table" % (a.data, a.arc, a.key))
    k = arcs[0]
    s, l, si, li = sample(d, a.data, cell, tech)[k]
    if (s, l) != (a.slew, a.load):
        raise CharError("%s: arc %s -> %s is sampled at %g ps, %g fF, not at %g ps, %g fF: a "
                        "fault there is not caught by design" % (
                            a.data, a.arc, d["arcs"][k]["to"], s, l, a.slew, a.load))
    old = d["arcs"][k][a.key][si][li]
    d["arcs"][k][a.key][si][li] = round(old / 2, 3)
    write_atomic(a.out, json.dumps(d, indent=1, sort_keys=True) + "\n")
    print("plant: %s %s -> %s %s at %g ps, %g fF: %g ps -> %g ps in %s" % (
        d["cell"], a.arc, d["arcs"][k]["to"], a.key, s, l, old, old / 2, a.out))
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=("check", "plant"))
    ap.add_argument("--data", required=True)
    ap.add_argument("--tech", required=True)
    ap.add_argument("--build")
    ap.add_argument("--out")
    ap.add_argument("--arc")
    ap.add_argument("--key")
    ap.add_argument("--slew", type=float)
    ap.add_argument("--load", type=float)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_intermixed_args()
    if a.what == "plant" and None in (a.build, a.out, a.arc, a.key, a.slew, a.load):
        ap.error("plant needs --build --out --arc --key --slew --load")
    try:
        return cmd_check(a) if a.what == "check" else cmd_plant(a)
    except CharError as e:
        print("char: error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
