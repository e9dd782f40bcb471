#!/usr/bin/env python3
"""The upset bench (docs/upset.md): critical charge of every node of every
latch and flip-flop, on its extracted netlist, at the corners of the
process view, beside the kit latches of upset_nodes.KIT_LATCHES.

  upset.py jobs     --out F.mk        the make fragment: every job below, from
                    the cell views and the extracted netlists
  upset.py nodes    --cell X          the struck nodes of a cell
  upset.py tailbias --cell X --corner C --out F   Vn and Vp for each
                    tail-current scale (the current from Vn, the swing held by Vp)
  upset.py node     --cell X --corner C --node N --set S --out F   every
                    strike of one node (each diffusion, both stored states):
                    critical charge by bisection and its consistency check
  upset.py study    --cell X --corner C --results DIR --out F   the weakest
                    strike again with capacitance added to its storage pair
                    (to ground, between the rails) and other fall times
  upset.py ci       --cell X --corner C --data F   CI: the cell's weakest
                    strike of the committed data again, checked and compared
  upset.py report   --spacing F --data F --doc F --png DIR --target-drive D FILES
                    collect the job files: char/data/upset.json, docs/upset.md, plots
  upset.py kits                       the kit latches of upset_nodes.KIT_LATCHES
  upset.py doc      --data F --out F  docs/upset.md from the committed data

Every command takes --build (cell views, extraction) and --tech (the
process view). Exit 0: pass; 1: a strike failed its check (named on
stderr); 2: bad input or a tool failure."""
import argparse
import json
import os
import sys
import time

import upset_measure as um
import upset_search as us
from common import CharError, Cell, ROOT, Tech, load_bias, read_json, run_ngspice, write_atomic
from measure import deviation
from strike import FC, LOAD_FF, TAU_FALL, TAU_RISE, StrikeBench
from upset_nodes import KIT_LATCHES, Netlist, cell_nodes, kit_nodes

TMAX = 20e-12                    # largest time step (the strike's samples are breakpoints)
CI_TOL = 0.02                    # CI: twice the bisection's resolution from the committed value
VP_TOL = 0.5e-3                  # tail sweep: Vp settled to 0.5 mV
VP_STEP = 0.02                   # ... searched from the nominal Vp in these steps
VP_ROUNDS = 6
# The capacitance study (docs/upset.md): added to each rail of the weakest
# strike's storage pair (to ground), between its rails, and other fall times.
STUDY_GROUND_FF = [2, 5, 10]
STUDY_COUPLING_FF = [0.5, 1, 2]
STUDY_TAU_FALL_PS = [20, 200]


def fail(msgs):
    for m in msgs:
        print("upset: FAIL: " + m, file=sys.stderr)
    return 1 if msgs else 0


class KitCell:
    """A kit latch as the bench sees a cell (the attributes Bench reads):
    CMOS data, clock and output pins from KIT_LATCHES, the supplies."""

    def __init__(self, name, tech):
        k = KIT_LATCHES[name]
        self.name, self.view = name, "char/upset_nodes.py: KIT_LATCHES[%r]" % name
        self.inputs = [(k["data"], "cmos"), (k["clock"], "cmos")]
        self.outputs = [(k["output"], "cmos")]
        self.pins = [k["data"], k["clock"], k["output"]] + tech.supplies
        self.clock, self.data, self.seq, self.kind = k["clock"], k["data"], "latch", "sequential"
        self.drive, self.cls = None, "latch"


class Target:
    """A cell under the bench: its Bench cell, extracted netlist, storage
    pairs and struck nodes, and whether it is a kit cell."""

    def __init__(self, build, tech, name):
        self.name, self.tech = name, tech
        self.kit = name in KIT_LATCHES
        if self.kit:
            self.netlist = os.path.join(build, "char", "kit", name, "extracted.spice")
            self.cell = KitCell(name, tech)
            self.ext = Netlist.read(self.netlist, name)
            self.pairs, self.nodes = kit_nodes(name, self.ext)
            self.view = {}
            return
        self.cell = Cell(build, name, tech)
        if self.cell.seq is None:
            raise CharError("%s: %s is a %s cell, not a latch or flip-flop" % (
                self.cell.view, name, self.cell.cls))
        self.view = read_json(self.cell.view)
        self.netlist = os.path.join(build, "char", name, "extracted.spice")
        self.ext = Netlist.read(self.netlist, name)
        cdl = os.path.join(ROOT, self.view.get("cdl") or "")
        ref = Netlist.read(cdl, self.view.get("schematic") or name)
        storage = self.view.get("storage") or []
        if not storage:
            raise CharError("%s: a %s without storage nodes" % (self.cell.view, self.cell.cls))
        self.pairs, self.nodes = cell_nodes(self.cell, storage, self.ext, ref, tech.bias_nets)

    def scale(self, corner):
        """The level the output holds (a signal crossing 0 at 50 %): the
        stated swing of a differential output, VDD / 2 of a CMOS one."""
        return self.tech.vdd_at(corner) / 2 if self.kit else self.tech.swing_at(corner)

    def node(self, key):
        for n in self.nodes:
            if n.key == key:
                return n
        raise CharError("%s: no node %s (has %s)" % (self.netlist, key,
                                                     " ".join(n.key for n in self.nodes)))


def set_bias(a, target):
    """The bias of a set: the corner's, or for tail<k> the Vn and Vp of
    that scale from the tailbias file (None where no bias reaches it)."""
    bias = load_bias(a.build, a.corner)
    if a.set == "nominal":
        return bias, 1.0
    if not a.set.startswith("tail"):
        raise CharError("set %r is neither nominal nor tail<k>" % a.set)
    if not a.tailbias:
        raise CharError("set %s needs --tailbias" % a.set)
    tb = read_json(a.tailbias)
    k = a.set[len("tail"):]
    if k in tb.get("unreachable", {}):
        return None, float(k)
    if k not in tb.get("vn", {}):
        raise CharError("%s: no Vn for scale %s" % (a.tailbias, k))
    bias["vn"], bias["vp"] = tb["vn"][k], tb["vp"][k]
    return bias, float(k)


def new_run(a, tech, target, node, diffusion, state, bias, wd, caps=(), tau_f=TAU_FALL):
    """run(q, phase, t_read) of upset_search for one strike."""
    pair = target.pairs[node.pair]
    out = target.cell.outputs[0][0]

    def run(q, phase, t_read):
        b = StrikeBench(target.cell, tech, a.corner, target.netlist, bias)
        ts = b.hold(state, pair.hold, phase)
        if q:
            b.strike(node.ext, diffusion, ts, q, TAU_RISE, tau_f)
        for k, (x, y, c) in enumerate(caps):
            b.capacitor("add%d" % k, x, y, c)
        vec = [("out", b.signal(b.TAG, out)), ("pair", b.diff(pair.true, pair.comp))]
        return b.run(wd, "strike", ts + t_read, TMAX, vec), ts

    return run


def strike_record(a, tech, target, node, diffusion, state, bias, wd, caps=(), tau_f=TAU_FALL):
    """One strike: the held state, then its critical charge and check."""
    t0 = time.monotonic()
    where = "%s %s %s %s state %d" % (target.name, a.corner, node.name, diffusion, state)
    run = new_run(a, tech, target, node, diffusion, state, bias, wd, caps, tau_f)
    scale = target.scale(a.corner)
    phase, held = us.prepare(run, state, scale, where)
    log = []
    res = us.critical_charge(lambda q: us.flips(run, q, phase, state, scale, log))
    rec = {"cell": target.name, "corner": a.corner, "node": node.name, "net": node.ext,
           "role": node.role, "pair": node.pair, "diffusion": diffusion, "state": state,
           "hold_clock": target.pairs[node.pair].hold, "tau_rise_ps": TAU_RISE / 1e-12,
           "tau_fall_ps": tau_f / 1e-12, "bias": bias, **held,
           "qc_fc": res["qc"] and res["qc"] / FC, "lo_fc": res["lo"] and res["lo"] / FC,
           "q_max_fc": us.Q_MAX / FC, "double_flips": res["double_flips"],
           "half_flips": res["half_flips"], "failures": res["failures"],
           "runs": [[round(q / FC, 6), f] for q, f in res["runs"]],
           "unsettled_reads": sum(1 for r in log if not r["settled"]),
           "seconds": round(time.monotonic() - t0, 1)}
    shown = "no flip up to %g fC" % (us.Q_MAX / FC) if rec["qc_fc"] is None and \
        not res["failures"] else "no critical charge" if rec["qc_fc"] is None else \
        "Qcrit %.4g fC (2x %s, 1/2x %s)" % (rec["qc_fc"], "flips" if res["double_flips"] else
                                          "holds", "flips" if res["half_flips"] else "holds")
    print("upset %s: %s, %d runs, %s, %.1f s" % (where, shown, len(res["runs"]),
                                                 "FAIL: " + "; ".join(res["failures"])
                                                 if res["failures"] else "ok", rec["seconds"]))
    return rec


def workdir(a, *parts):
    return os.path.join(a.build, "upset", "work", *parts)


def cmd_nodes(a, tech):
    t = Target(a.build, tech, a.cell)
    for p in t.pairs.values():
        print("pair %s: %s / %s, holds while %s = %d" % (p.name, p.true, p.comp, t.cell.clock,
                                                         p.hold))
    for n in t.nodes:
        print("node %s (%s): %s of %s, %s" % (n.name, n.ext, n.role, n.pair,
                                              " ".join(n.diffusions)))
    return 0


def cmd_node(a, tech):
    target = Target(a.build, tech, a.cell)
    node = target.node(a.node)
    bias, scale = set_bias(a, target)
    recs = []
    if bias is None:
        print("upset %s %s %s: %s not reachable (%s), nothing struck" % (
            a.cell, a.corner, node.name, a.set, a.tailbias))
    for diffusion in node.diffusions if bias else []:
        for state in (0, 1):
            wd = workdir(a, a.set, a.cell, a.corner, "%s_%s_%d" % (node.key, diffusion[0], state))
            recs.append(dict(strike_record(a, tech, target, node, diffusion, state, bias, wd),
                             set=a.set, tail_scale=scale))
    write_atomic(a.out, json.dumps(recs, indent=1) + "\n")
    return 0            # a failed check is in the file; the report lists it and fails


def cmd_tailbias(a, tech):
    """The bias of each tail-current scale k at fixed devices: Vn for k
    times the nominal supply current, Vp for the stated swing at that
    current, as the bias cell keeps it (with Vp held, the PMOS loads would
    limit the current and the swing would grow with it). Vn from a DC sweep
    of the held cell's supply current (1 mV steps, 0 to VDD), Vp by
    bisection on the level the output holds; the two alternate until Vp
    moves by less than VP_TOL. A scale no Vp between 0 and VDD / 2 reaches
    is recorded as unreachable, with why."""
    target = Target(a.build, tech, a.cell)
    bias = load_bias(a.build, a.corner)
    vdd, swing = tech.vdd_at(a.corner), target.scale(a.corner)
    wd = workdir(a, "tailbias", a.cell, a.corner)
    node = target.nodes[0]

    def current_sweep(vp):
        b = StrikeBench(target.cell, tech, a.corner, target.netlist, dict(bias, vp=vp))
        b.dut(b.TAG, {target.cell.clock: (0, []), target.cell.data: (0, [])}, LOAD_FF)
        tab = run_ngspice(wd, "current", b.lines, ["dc Vvn 0 %g 0.001" % vdd],
                          [("i", b.supply(b.TAG))])
        return tab["time"], tab["i"]

    def held(vn, vp):
        """The output level the cell holds (stored 1) after the longest
        phases, or 0 if it does not hold one."""
        run = new_run(a, tech, target, node, "n+", 1, dict(bias, vn=vn, vp=vp), wd)
        try:
            return us.prepare(run, 1, swing, a.cell, us.PHASE_MAX)[1]["held_v"]
        except CharError:
            return 0.0

    def tail_point(k):
        vp = bias["vp"]
        for r in range(VP_ROUNDS):
            # More current than the loads pass at the nominal Vp: the first
            # Vn comes from the strongest loads (Vp at 0).
            v, i = current_sweep(0.0 if r == 0 and k > 1 else vp)
            vn = um.bias_for_current(v, i, k * i0)
            if vn is None:
                raise CharError("no Vn in 0-%g V gives %g x %.2f uA at Vp %.4f V" % (
                    vdd, k, i0 / 1e-6, vp))
            # Less current needs weaker loads (Vp up), more current stronger
            # ones: step from the nominal Vp that way until the held level
            # passes the swing, then bisect the step. (Far from the
            # nominal Vp the cell stops holding a clean state at all.)
            sign = 1 if k < 1 else -1
            near, far = bias["vp"], bias["vp"]
            while (held(vn, far) < swing) == (sign > 0):
                near, far = far, far + sign * VP_STEP
                if not 0 <= far <= vdd / 2:
                    raise CharError("no Vp in 0-%g V holds the swing %.3f V at %g x the tail "
                                    "current (Vn %.4f V)" % (vdd / 2, swing, k, vn))
            lo, hi = sorted((near, far))
            while hi - lo > VP_TOL / 2:
                mid = (lo + hi) / 2
                if held(vn, mid) < swing:
                    lo = mid
                else:
                    hi = mid
            moved, vp = abs((lo + hi) / 2 - vp), (lo + hi) / 2
            if moved < VP_TOL:
                return vn, vp
        raise CharError("Vn and Vp do not settle in %d rounds" % VP_ROUNDS)

    v, i = current_sweep(bias["vp"])
    i0 = um.at(v, i, bias["vn"])
    out = {"cell": a.cell, "corner": a.corner, "vn_nominal": bias["vn"], "vp_nominal": bias["vp"],
           "i_nominal_ua": round(i0 / 1e-6, 3), "swing_v": swing,
           "vn": {}, "vp": {}, "i_ua": {}, "held_v": {}, "unreachable": {}}
    for k in a.scales:
        key = "%g" % k
        try:
            vn, vp = tail_point(k)
        except CharError as e:
            out["unreachable"][key] = str(e)
            continue
        v, i = current_sweep(vp)
        out["vn"][key], out["vp"][key] = round(vn, 5), round(vp, 5)
        out["i_ua"][key] = round(um.at(v, i, vn) / 1e-6, 3)
        out["held_v"][key] = round(held(vn, vp), 4)
    write_atomic(a.out, json.dumps(out, indent=1) + "\n")
    print("tailbias %s %s: nominal %.1f uA; %s" % (a.cell, a.corner, i0 / 1e-6, "; ".join(
        ["%s x: %.1f uA at Vn %.4f V, Vp %.4f V, held %.4f V" % (
            k, out["i_ua"][k], out["vn"][k], out["vp"][k], out["held_v"][k]) for k in out["vn"]] +
        ["%s x: %s" % kv for kv in out["unreachable"].items()])))
    return 0


def results(folder):
    """Every strike record of the node files in folder."""
    out = []
    for root, _, files in sorted(os.walk(folder)):
        for f in sorted(files):
            if f.endswith(".json"):
                out += read_json(os.path.join(root, f))
    return out


def cmd_study(a, tech):
    """The weakest nominal strike of the cell at the corner again: with
    capacitance added to each rail of its storage pair (to ground), between
    the rails, and with other fall times of the pulse."""
    target = Target(a.build, tech, a.cell)
    w = um.weakest(results(os.path.join(a.results, a.cell, a.corner)))
    if w is None:
        raise CharError("%s: no critical charge of %s %s to study" % (a.results, a.cell, a.corner))
    node = target.node(next(n.key for n in target.nodes if n.name == w["node"]))
    pair = target.pairs[node.pair]
    bias = load_bias(a.build, a.corner)
    variants = [("ground", c, [(pair.true, target.tech.ground, c * FC),
                               (pair.comp, target.tech.ground, c * FC)], TAU_FALL)
                for c in STUDY_GROUND_FF]
    variants += [("coupling", c, [(pair.true, pair.comp, c * FC)], TAU_FALL)
                 for c in STUDY_COUPLING_FF]
    variants += [("tau_fall", tf, [], tf * 1e-12) for tf in STUDY_TAU_FALL_PS]
    recs = []
    for kind, value, caps, tau_f in variants:
        wd = workdir(a, "study", a.cell, a.corner, "%s_%g" % (kind, value))
        r = strike_record(a, tech, target, node, w["diffusion"], w["state"], bias, wd, caps, tau_f)
        recs.append(dict(r, set="study", study=kind, added=value, reference_qc_fc=w["qc_fc"]))
    write_atomic(a.out, json.dumps(recs, indent=1) + "\n")
    return 0            # as cmd_node


def cmd_ci(a, tech):
    """The weakest strike of the committed data for the cell at the
    corner, simulated again: it must pass its consistency check and land
    within CI_TOL of the committed critical charge."""
    data = read_json(a.data)
    recs = [r for r in data.get("strikes", []) if r.get("set") == "nominal"
            and r.get("cell") == a.cell and r.get("corner") == a.corner]
    w = um.weakest(recs)
    if w is None:
        raise CharError("%s: no critical charge of %s %s (make upset)" % (a.data, a.cell, a.corner))
    target = Target(a.build, tech, a.cell)
    node = target.node(next((n.key for n in target.nodes if n.name == w["node"]), w["node"]))
    wd = workdir(a, "ci", a.cell, a.corner)
    r = strike_record(a, tech, target, node, w["diffusion"], w["state"], load_bias(a.build, a.corner),
                      wd)
    msgs = ["%s %s %s %s state %d: %s" % (a.cell, a.corner, w["node"], w["diffusion"], w["state"], m)
            for m in r["failures"]]
    if r["qc_fc"] is None:
        msgs.append("%s %s %s: no flip up to %g fC, the data has %.4g fC" % (
            a.cell, a.corner, w["node"], us.Q_MAX / FC, w["qc_fc"]))
    elif deviation(r["qc_fc"], w["qc_fc"]) > CI_TOL:
        msgs.append("%s %s %s %s state %d: Qcrit %.4g fC, the data has %.4g fC: %.1f %% off "
                    "(limit %.0f %%; make upset)" % (a.cell, a.corner, w["node"], w["diffusion"],
                                                     w["state"], r["qc_fc"], w["qc_fc"],
                                                     100 * deviation(r["qc_fc"], w["qc_fc"]),
                                                     100 * CI_TOL))
    write_atomic(os.path.join(wd, "result.json"), json.dumps(r, indent=1) + "\n")
    print("upset ci %s %s: weakest %s %s state %d, %s" % (a.cell, a.corner, w["node"],
                                                         w["diffusion"], w["state"],
                                                         "pass" if not msgs else "FAIL"))
    return fail(msgs)


def cmd_jobs(a, tech):
    """The make fragment: the nodes of every latch and flip-flop (and kit
    latch) at each check corner, the tail sweep of the flip-flop at the
    sweep drive, the CI set."""
    views = []
    for name in sorted(os.listdir(os.path.join(a.build, "cells"))):
        p = os.path.join(a.build, "cells", name, name + ".json")
        if os.path.isfile(p):
            v = read_json(p)
            if v.get("class") in ("latch", "flipflop"):
                views.append(v)
    lines = ["# written by char/upset.py jobs; do not edit"]
    nominal, sweep, ci, studies, tails = [], [], [], [], []
    for name in [v["cell"] for v in views] + sorted(KIT_LATCHES):
        t = Target(a.build, tech, name)
        lines.append("UPSET_NET_%s := %s" % (name, t.netlist))
        for k in tech.check_corners:
            nominal += ["$(U)/nominal/%s/%s/%s.json" % (name, k, n.key) for n in t.nodes]
    sweep_cells = [v["cell"] for v in views if v["class"] == "flipflop"
                   and v.get("drive") == a.sweep_drive]
    for name in sweep_cells + sorted(KIT_LATCHES):
        studies += ["$(U)/study/%s.%s.json" % (name, k) for k in tech.check_corners]
    for name in sweep_cells:
        t = Target(a.build, tech, name)
        for k in tech.check_corners:
            tails.append("$(U)/vn/%s.%s.json" % (name, k))
            for s in a.scales:
                sweep += ["$(U)/tail%g/%s/%s/%s.json" % (s, name, k, n.key) for n in t.nodes]
    for v in views:
        if v.get("drive") in a.ci_drives:
            ci.append("$(U)/ci/%s.%s.ok" % (v["cell"], tech.check_corners[0]))
    for var, items in (("UPSET_NOMINAL", nominal), ("UPSET_SWEEP", sweep),
                       ("UPSET_VN", tails), ("UPSET_STUDY", studies), ("UPSET_CI", ci)):
        lines.append("%s := %s" % (var, " \\\n  ".join(items)))
    write_atomic(a.out, "\n".join(lines) + "\n")
    print("upset jobs: %d nominal, %d sweep, %d study, %d CI jobs" % (
        len(nominal), len(sweep), len(studies), len(ci)))
    return 0


def cmd_report(a, tech):
    """char/data/upset.json from the job files, docs/upset.md and the
    plots from it; fails when any check failed."""
    import upset_report
    strikes, vn = [], []
    for f in a.files:
        js = read_json(f)
        (strikes.extend(js) if isinstance(js, list) else vn.append(js))
    data = upset_report.collect(a.build, tech, strikes, vn, read_json(a.spacing), Target,
                                a.target_drive)
    write_atomic(a.data, upset_report.dump(data))
    data = read_json(a.data)      # the doc as CI writes it: from the file
    write_atomic(a.doc, upset_report.document(data))
    for path in upset_report.plots(data, a.png):
        print("upset: plot %s" % path)
    print("upset: %s, %s" % (a.data, a.doc))
    return fail(upset_report.failures(data))


def cmd_doc(a, tech):
    import upset_report
    write_atomic(a.out, upset_report.document(read_json(a.data)))
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    if sys.argv[1:] == ["kits"]:
        print(" ".join(sorted(KIT_LATCHES)))
        return 0
    ap.add_argument("cmd", choices=("jobs", "nodes", "tailbias", "node", "study", "ci", "report",
                                    "doc"))
    ap.add_argument("--build", required=True)
    ap.add_argument("--tech", required=True, help="the process view, build/tech.json")
    ap.add_argument("--cell")
    ap.add_argument("--corner")
    ap.add_argument("--node")
    ap.add_argument("--set", default="nominal")
    ap.add_argument("--tailbias", help="node: the tailbias file of a tail<k> set")
    ap.add_argument("--scales", type=float, nargs="*", default=[],
                    help="tailbias, jobs: tail-current scales")
    ap.add_argument("--sweep-drive", help="jobs: drive of the flip-flop swept over tail current")
    ap.add_argument("--ci-drives", nargs="*", default=[], help="jobs: drives of the CI set")
    ap.add_argument("--results", help="study: folder of the nominal node results")
    ap.add_argument("--target-drive", help="report: drive of the target flip-flop")
    ap.add_argument("files", nargs="*", help="report: node, study and vn files")
    ap.add_argument("--spacing", help="report: storage_spacing.py's JSON")
    ap.add_argument("--data", help="ci, report, doc: char/data/upset.json")
    ap.add_argument("--doc", help="report: docs/upset.md")
    ap.add_argument("--png", help="report: folder of the plots")
    ap.add_argument("--out")
    a = ap.parse_intermixed_args()
    need = {"nodes": ["cell"], "tailbias": ["cell", "corner", "out"],
            "node": ["cell", "corner", "node", "out"], "study": ["cell", "corner", "results", "out"],
            "ci": ["cell", "corner", "data"], "jobs": ["out", "sweep_drive"],
            "report": ["spacing", "data", "doc", "png", "target_drive", "files"],
            "doc": ["data", "out"]}
    miss = [k for k in need[a.cmd] if not getattr(a, k)]
    if miss:
        ap.error("%s needs --%s" % (a.cmd, " --".join(m.replace("_", "-") for m in miss)))
    try:
        tech = Tech(a.tech)
        if a.corner:
            tech.corner(a.corner)
        return {"jobs": cmd_jobs, "nodes": cmd_nodes, "tailbias": cmd_tailbias, "node": cmd_node,
                "study": cmd_study, "ci": cmd_ci, "report": cmd_report, "doc": cmd_doc}[a.cmd](a, tech)
    except CharError as e:
        print("upset: error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
