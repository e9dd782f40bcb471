"""tech/sizes.json, the sizing table pemsyn draws from: gate levels per drive
(X1 sizes with every finger count times the drive), the bias cell and the
converters copied from their netlists, and the targets of spec.py that the
other tools need."""
import json
import os
import sys

import spec

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from pemsyn_views import write_atomic  # noqa: E402,F401 (one writer for every tool)
import stimulus


class TableError(Exception):
    """A sizing table that cannot be read or disagrees with spec.py."""



def header(vdd_nom):
    """The targets the table carries for the other tools."""
    return {"vdd": vdd_nom, "swing_v": round(spec.SWING_RATIO * vdd_nom, 4),
            "itail_x1_ua": round(spec.ITAIL_X1 * 1e6, 3)}


def sizes_json(x1, drives, vdd_nom, bias_tt, blocks):
    """The table text; x1: {level: X1 sizes}, drives: {name: factor}."""
    levels = {lv: {d: gate_row(s1, x) for d, x in drives.items()} for lv, s1 in x1.items()}
    levels.update(blocks)
    js = {"generated_by": "spice/size.py"}
    js.update(header(vdd_nom))
    js["bias"] = {"vn": round(bias_tt["op_vn"], 4), "vp": round(bias_tt["op_vp"], 4)}
    js["levels"] = levels
    return json.dumps(js, indent=1) + "\n"


def gate_row(s1, x):
    """The table row of a gate level at drive factor x."""
    s = stimulus.scaled(s1, x)
    return {"tail": s["tail"], "pair": s["pair"], "load": s["load"],
            "itail_ua": round(x * spec.ITAIL_X1 * 1e6, 3)}


def load(path, levels, drives, vdd_nom):
    """The table's levels entry, and the X1 sizes of the given gate levels
    it holds; fails when its targets are not those of spec.py or a level's
    rows are not its X1 row at each drive of the process view, the rows the
    benches verify."""
    try:
        with open(path) as f:
            js = json.load(f)
        table = js["levels"]
        stated = {k: js[k] for k in ("vdd", "swing_v", "itail_x1_ua")}
    except OSError as e:
        raise TableError("%s: %s" % (path, e.strerror))
    except (ValueError, KeyError) as e:
        raise TableError("%s: not a sizing table (%s)" % (path, e))
    if stated != header(vdd_nom):
        raise TableError("%s: states %s, spice/spec.py gives %s (run make -C spice blocks)" %
                         (path, stated, header(vdd_nom)))
    x1 = {}
    for lv in levels:
        if lv not in table:
            continue
        rows = table[lv]
        if set(rows) != set(drives):
            raise TableError("%s: levels.%s has rows %s, the process view drives %s" %
                             (path, lv, ", ".join(sorted(rows)), ", ".join(drives)))
        e = rows["X1"]
        x1[lv] = {"tail": e["tail"], "load": e["load"], "pair": e["pair"]}
        for d, x in drives.items():
            if rows[d] != gate_row(x1[lv], x):
                raise TableError("%s: levels.%s.%s is not levels.%s.X1 with every finger "
                                 "count times %d" % (path, lv, d, lv, x))
    return table, x1
