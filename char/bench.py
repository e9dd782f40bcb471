#!/usr/bin/env python3
"""SPICE benches of the PEMSYN characterization: ngspice on the extracted
netlist of each cell, at the corners of the process view.

  bench.py bias    --corner C [--mode cell|sizes --sizes F]  bias point of a corner
  bench.py check   --cell X --corner C     the checks of checks.py: model check
                   (model against netlist and against the view's logic, swing,
                   X rule, rails) or, for cells without logic, the DC test
  bench.py full    --cell X --corner C --out F   every measurement of the views
  bench.py summary --cell X --corner C --out F   the datasheet's summary at a
                   corner without Liberty: the first arc at the nominal point,
                   swing, supply current
  bench.py sample  --cell X --corner C --data F  the CI sample of table points
                   (at a summary corner: the summary's arc) re-simulated and
                   compared with the data (tables.py)
  bench.py make-vars  the process view's corners as make variables

Every command takes --build (cell views, extraction) and --tech (the
process view).  Exit 0: pass; 1: the cell fails a check (named on stderr);
2: bad input or a tool failure."""
import argparse
import json
import os
import sys
import time

import checks
import measure
import search
import tables
from common import (CharError, Cell, ROOT, Tech, load_bias, read_json, run_ngspice, sizes_bias,
                    write_atomic)
from stimulus import NOM_LOAD, NOM_SLEW, SLEWS, Bench, loads_for

ARC_TOL = 0.10                   # CI: re-simulated entry within 10 % of the table


def fail(msgs):
    for m in msgs:
        print("char: FAIL: " + m, file=sys.stderr)
    return 1 if msgs else 0


def workdir(build, cell, what):
    return os.path.join(build, "char", cell, what)


def netlist_path(build, cell):
    return os.path.join(build, "char", cell, "extracted.spice")


def cmd_bias(a, tech):
    """The bias nets' voltages at a corner.  mode 'cell': operating point of
    the bias subckt mcml_bias (spice/mcml_bias.sp, pins: power, ground, the
    bias nets; its replica devices are the level-1 X1 sizes of the sizing
    table), so the bias tracks supply, temperature and corner as it does on
    chip; mode 'sizes': the tt values of the sizing table's "bias" entry."""
    out = os.path.join(a.build, "char", "bias_%s.json" % a.corner)
    nets = [n.lower() for n in tech.bias_nets]
    if a.mode == "sizes":
        if not a.sizes:
            raise CharError("bias --mode sizes needs --sizes")
        res = dict(sizes_bias(a.sizes, tech.bias_nets), source="%s bias (tt values)" % a.sizes)
    else:
        sp = os.path.join(ROOT, "spice", "mcml_bias.sp")
        if not os.path.isfile(sp):
            raise CharError("%s: missing; use CHAR_BIAS=sizes for the ideal tt bias" % sp)
        vdd = tech.vdd_at(a.corner)
        deck = tech.spice_header(a.corner, "bias %s" % a.corner) + [
            ".include %s" % sp, "VDD vdd 0 %g" % vdd, "XB vdd 0 %s mcml_bias" % " ".join(nets)]
        t = run_ngspice(os.path.join(a.build, "char", "bias"), "bias_" + a.corner, deck, ["op"],
                        [(n, "v(%s)" % n) for n in nets])
        res = {n: t[n][0] for n in nets}
        res["source"] = "operating point of mcml_bias (%s)" % os.path.relpath(sp, ROOT)
        for k in nets:
            if not 0 < res[k] < vdd:
                raise CharError("%s: bias %s = %g V is outside the supply" % (sp, k, res[k]))
    write_atomic(out, json.dumps(res, indent=1) + "\n")
    print("bias %s: %s (%s)" % (a.corner, ", ".join("%s %.4f V" % (n, res[n]) for n in nets),
                                res["source"]))
    return 0


def cmd_check(a, tech):
    cell = Cell(a.build, a.cell, tech)
    net = a.netlist or netlist_path(a.build, cell.name)
    bias = load_bias(a.build, a.corner)
    if cell.kind in ("passive", "bias"):
        msgs, _ = checks.dc_test(cell, tech, a.corner, net, bias,
                                 workdir(a.build, cell.name, "dc_" + a.corner))
        return fail(msgs)
    wd = a.work or workdir(a.build, cell.name, "check_" + a.corner)
    msgs, bad = checks.model_check(cell, tech, a.corner, net, bias, wd)
    if a.expect_mismatch:
        # planted fault: the test passes only when the model comparison fails
        for m in msgs:
            print("char: expected failure: " + m)
        if bad:
            return 0
        return fail(["%s %s: the model check did not catch the planted fault in %s" % (
            cell.name, a.corner, net)])
    return fail(msgs)


def rnd(tab):
    return [[None if v is None else round(v, 3) for v in row] for row in tab]


def measured(a, tech):
    """The head of a data file (cell, corner, conditions) and, for a cell
    without logic, the whole of it: its DC test, written at once.  Returns
    (cell, data, exit code or None when the measuring goes on, t0)."""
    cell = Cell(a.build, a.cell, tech)
    t0 = time.monotonic()
    lib, temp, vdd = tech.corner(a.corner)
    data = {"cell": cell.name, "corner": a.corner, "model_lib": lib, "temp_c": temp, "vdd": vdd,
            "kind": cell.kind, "area_um2": round(cell.area, 4),
            "inputs": cell.inputs, "outputs": cell.outputs}
    if cell.kind in ("passive", "bias"):
        msgs, dc = checks.dc_test(cell, tech, a.corner, netlist_path(a.build, cell.name),
                                  load_bias(a.build, a.corner),
                                  workdir(a.build, cell.name, "dc_" + a.corner))
        data["dc"] = {k: v for k, v in dc.items() if k not in ("cell", "corner", "seconds")}
        data["seconds"] = round(time.monotonic() - t0, 1)
        write_atomic(a.out, json.dumps(data, indent=1, sort_keys=True) + "\n")
        return cell, data, fail(msgs), t0
    data.update(seq_kind=cell.seq, swing_target_v=tech.swing_at(a.corner),
                bias=load_bias(a.build, a.corner),
                nominal={"slew_ps": NOM_SLEW, "load_ff": NOM_LOAD * cell.factor})
    if cell.kind == "combinational":
        data["truth"] = [[list(k), v] for k, v in sorted(cell.truth().items())]
    return cell, data, None, t0


def arc_entry(arc, tabs, settle):
    return {"from": arc["from"], "to": arc["to"], "type": arc["type"], "sense": arc["sense"],
            "settle_ns": settle / 1e-9, **{k: rnd(v) for k, v in tabs.items()}}


def cmd_full(a, tech):
    """Everything the datasheet and the Liberty file need, at one corner."""
    cell, data, done, t0 = measured(a, tech)
    if done is not None:
        return done
    net = netlist_path(a.build, cell.name)
    wd = workdir(a.build, cell.name, "full_" + a.corner)
    new_bench = lambda: Bench(cell, tech, a.corner, net, data["bias"])
    arcs = search.arcs_of(cell)
    loads = loads_for(cell.factor)
    data.update(slews_ps=SLEWS, loads_ff=loads)
    msgs, out = [], []
    for n, arc in enumerate(arcs):
        (tabs, m, settle), = search.arc_tables(new_bench, [
            {"arc": arc, "slews": SLEWS, "loads": loads, "settle": 2e-9, "tag": "a"}],
            wd, "arc%d" % n)
        msgs += m
        out.append(arc_entry(arc, tabs, settle))
    data["arcs"] = out
    data["pin_cap_ff"] = {k: round(v, 4) for k, v in search.pin_caps(new_bench, wd).items()}
    tg = search.toggle(new_bench, arcs, wd)
    data.update({k: round(v, 4) if isinstance(v, float) else v for k, v in tg.items()})
    if cell.seq:
        data["constraints"] = search.setup_hold(new_bench, wd)
    data["seconds"] = round(time.monotonic() - t0, 1)
    if msgs:
        return fail(msgs)
    write_atomic(a.out, json.dumps(data, indent=1, sort_keys=True) + "\n")
    print("full %s %s: %d arcs, toggle %.2f GHz, I %.2f uA, %.1f s" % (
        cell.name, a.corner, len(out), data["toggle_ghz"], data["i_mean_ua"], data["seconds"]))
    return 0


def cmd_summary(a, tech):
    """The datasheet's summary at a corner without Liberty: the first arc
    (a gate's first input to its output, a latch's D -> Q, a flip-flop's
    CK -> Q) at the nominal point, the swing at the lowest rate of the
    toggle grid, the supply current at 1 GHz (search.swing_current)."""
    cell, data, done, t0 = measured(a, tech)
    if done is not None:
        return done
    net = netlist_path(a.build, cell.name)
    wd = workdir(a.build, cell.name, "summary_" + a.corner)
    new_bench = lambda: Bench(cell, tech, a.corner, net, data["bias"])
    arc = search.arcs_of(cell)[0]
    nom = data["nominal"]
    data.update(slews_ps=[nom["slew_ps"]], loads_ff=[nom["load_ff"]])
    (tabs, msgs, settle), = search.arc_tables(new_bench, [
        {"arc": arc, "slews": data["slews_ps"], "loads": data["loads_ff"], "settle": 2e-9,
         "tag": "a"}], wd, "arc0")
    if msgs:
        return fail(msgs)
    data["arcs"] = [arc_entry(arc, tabs, settle)]
    sc = search.swing_current(new_bench, [arc], wd)
    data.update({k: round(v, 4) for k, v in sc.items()})
    data["seconds"] = round(time.monotonic() - t0, 1)
    write_atomic(a.out, json.dumps(data, indent=1, sort_keys=True) + "\n")
    print("summary %s %s: %s -> %s %.1f/%.1f ps, swing %.4f V, I %.2f uA, %.1f s" % (
        cell.name, a.corner, arc["from"], arc["to"], tabs["rise_delay"][0][0],
        tabs["fall_delay"][0][0], data["swing_slow_v"], data["i_mean_ua"], data["seconds"]))
    return 0


def cmd_sample(a, tech):
    """Re-simulate the CI sample of table points (tables.sample: one point
    per arc) in one deck and compare delays and transitions with the
    table: each within 10 %."""
    cell = Cell(a.build, a.cell, tech)
    if cell.kind in ("passive", "bias"):
        print("sample %s %s: no arcs (%s cell)" % (cell.name, a.corner, cell.kind))
        return 0
    t0 = time.monotonic()
    data = read_json(a.data)
    if (data.get("cell"), data.get("corner")) != (cell.name, a.corner):
        raise CharError("%s: holds %s %s, not %s %s" % (a.data, data.get("cell"),
                                                        data.get("corner"), cell.name, a.corner))
    arcs = search.arcs_of(cell)
    if a.corner in tech.summary_corners:
        arcs = arcs[:1]          # the summary measures the first arc
    points = tables.sample(data, a.data, cell, tech)
    msgs = ["%s %s: arc %d is %s -> %s, the table's is %s -> %s (make char-all)" % (
        cell.name, a.corner, k, arc["from"], arc["to"], ref["from"], ref["to"])
        for k, (arc, ref) in enumerate(zip(arcs, data["arcs"]))
        if (arc["from"], arc["to"]) != (ref["from"], ref["to"])]
    if len(arcs) != len(data["arcs"]):
        msgs.append("%s %s: %d arcs, the table has %d (make char-all)" % (
            cell.name, a.corner, len(arcs), len(data["arcs"])))
    if msgs:
        return fail(msgs)
    jobs = [{"arc": arc, "slews": [s], "loads": [l], "tag": "s%d_" % k,
             "settle": float(data["arcs"][k]["settle_ns"]) * 1e-9}
            for k, (arc, (s, l, _, _)) in enumerate(zip(arcs, points))]
    res = search.arc_tables(lambda: Bench(cell, tech, a.corner, netlist_path(a.build, cell.name),
                                          load_bias(a.build, a.corner)),
                            jobs, a.work or workdir(a.build, cell.name, "sample_" + a.corner),
                            "sample")
    for arc, ref, (s, l, si, li), (tabs, m, _) in zip(arcs, data["arcs"], points, res):
        msgs += m
        rep = []
        for k in tables.TIMING:
            if m:
                break
            new, old = tabs[k][0][0], ref[k][si][li]
            rep.append("%s %.2f/%.2f ps" % (k, new, old))
            if measure.deviation(new, old) > ARC_TOL:
                msgs.append("%s %s: %s -> %s %s at %g ps, %g fF: %.2f ps, table %.2f ps: "
                            "%.1f %% off (limit %.0f %%)" % (
                                cell.name, a.corner, arc["from"], arc["to"], k, s, l, new, old,
                                100 * measure.deviation(new, old), 100 * ARC_TOL))
        print("sample %s %s %s->%s at %g ps, %g fF: %s" % (cell.name, a.corner, arc["from"],
                                                          arc["to"], s, l, ", ".join(rep)))
    print("sample %s %s: %d arcs, %s, %.1f s" % (cell.name, a.corner, len(arcs),
                                                 "pass" if not msgs else "FAIL",
                                                 time.monotonic() - t0))
    return fail(msgs)


def cmd_make_vars(a, tech):
    """For make (the root Makefile's cells.mk): CHAR_CORNERS, the Liberty
    corners; CHAR_SUMMARY_CORNERS, the others; CHAR_LIB_<corner>, the
    library name of each Liberty corner, and CHAR_LIB_H<n>_<corner> that of
    the cells n half-rows high (each slice height its own library)."""
    print("CHAR_CORNERS := " + " ".join(tech.liberty_corners))
    print("CHAR_SUMMARY_CORNERS := " + " ".join(tech.summary_corners))
    for k in tech.liberty_corners:
        print("CHAR_LIB_%s := %s" % (k, tech.library(k)))
        for n, suffix in sorted(tech.heights.items()):
            print("CHAR_LIB_H%d_%s := %s" % (n, k, tech.library(k, suffix)))
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cmd", choices=("bias", "check", "full", "summary", "sample", "make-vars"))
    ap.add_argument("--build", required=True)
    ap.add_argument("--tech", required=True, help="the process view, build/tech.json")
    ap.add_argument("--corner")
    ap.add_argument("--cell")
    ap.add_argument("--mode", default="cell", choices=("cell", "sizes"))
    ap.add_argument("--sizes", help="bias --mode sizes: the sizing table")
    ap.add_argument("--out")
    ap.add_argument("--data")
    ap.add_argument("--netlist", help="check: this extracted netlist instead of the cell's")
    ap.add_argument("--work", help="check, sample: work folder")
    ap.add_argument("--expect-mismatch", action="store_true",
                    help="check: pass only when the model comparison fails (planted fault)")
    a = ap.parse_args()
    if a.cmd not in ("bias", "make-vars") and not a.cell:
        ap.error("--cell is needed")
    if a.cmd != "make-vars" and not a.corner:
        ap.error("--corner is needed")
    if a.cmd in ("full", "summary") and not a.out or a.cmd == "sample" and not a.data:
        ap.error("%s needs %s" % (a.cmd, "--data" if a.cmd == "sample" else "--out"))
    try:
        tech = Tech(a.tech)
        if a.corner:
            tech.corner(a.corner)
        # full tables at the Liberty corners, the summary at the others
        for cmd, where, name in (("full", tech.liberty_corners, "Liberty"),
                                 ("summary", tech.summary_corners, "summary")):
            if a.cmd == cmd and a.corner not in where:
                raise CharError("%s: %s is not a %s corner; `%s` runs at %s" % (
                    tech.path, a.corner, name, cmd, " ".join(where)))
        return {"bias": cmd_bias, "check": cmd_check, "full": cmd_full, "summary": cmd_summary,
                "sample": cmd_sample, "make-vars": cmd_make_vars}[a.cmd](a, tech)
    except CharError as e:
        print("char: error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
