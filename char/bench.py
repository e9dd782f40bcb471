#!/usr/bin/env python3
"""SPICE benches of the PEMSYN characterization (ngspice on the extracted
netlist of each cell, IHP SG13G2 corners tt and ss).

  bench.py bias   --corner C                 bias point Vn/Vp of the corner
  bench.py check  --cell X --corner C        every input combination (the D-type
                  sequence for a latch or flip-flop) -> vector table, which the
                  Verilog model must reproduce in Icarus; swing; model X test.
                  Cells without logic: the DC test.
  bench.py full   --cell X --corner C --out F  every measurement of the views
  bench.py arc    --cell X --corner C --data F  one table entry re-simulated

Exit 0: pass; 1: the cell fails a check (named on stderr); 2: bad input or
a tool failure."""
import argparse
import json
import os
import sys
import time

import model
from gds import rails_check
from common import (CORNERS, CharError, Cell, ROOT, at, crossing, integral, rails, read_json,
                    run_ngspice, sizes, spice_header, subckt_ports, swing_at, window,
                    write_atomic)

PS, FF = 1e-12, 1e-15
# Table axes: input transition (20-80 %, ps) x load on each output rail (fF).
# The transitions span what the library's own outputs give (X8 lightly
# loaded ~60 ps, X1 at 16 fF ~600 ps, level-3 X1 slower), so a block's
# timing interpolates inside the tables instead of extrapolating.
SLEWS = [25, 60, 150, 350, 800]
LOADS = [1, 2, 4, 8, 16]
NOM_SLEW, NOM_LOAD = 150, 4      # nominal point: pin capacitance, CI arc
T_ROW = 1e-9                     # one input state of the model check, at first
T_ROW_MAX = 8e-9                 # ... doubled until the outputs settle, up to this
SETTLE_TOL = 0.02                # settled: last fifth of a row moves < 2 % of the swing
EDGE = 20 * PS / 0.6             # model-check input edge (20 ps, 20-80 %)
SWING_MIN = 0.95                 # a logic output reaches >= 95 % of the stated swing
CMOS_LO, CMOS_HI = 0.1, 0.9      # a CMOS output reaches the rails within 10 % of VDD
LEAK_MAX = 1e-9                  # A, DC test: no current path between rails
BIAS_WINDOW = 0.010              # V, bias cell: Vn, Vp within this of the schematic bias
TOGGLE_FRAC = 0.9                # max toggle rate: output reaches 90 % of its swing
ARC_TOL = 0.10                   # CI: re-simulated entry within 10 % of the table


def ramp(slew_ps):
    """Full ramp time of a linear edge whose 20-80 % time is slew_ps."""
    return slew_ps * PS / 0.6


class Bench:
    """A deck around copies of one extracted cell.  Inputs come from ideal
    sources (differential rails high = VDD, low = VDD - swing; CMOS rails
    0 / VDD), each copy has its own VDD source so its current is measured
    alone, VSS is ground and VN/VP are ideal sources at the corner's bias."""

    def __init__(self, cell, corner, netlist, sz, bias):
        self.cell, self.corner = cell, corner
        self.vdd = CORNERS[corner][2]
        self.sw = swing_at(sz, corner)
        self.ports = subckt_ports(netlist, cell.name)
        want = {p for p, _, _ in cell.pins}
        if set(self.ports) != want:
            raise CharError("%s: ports %s of the extracted %s differ from the LEF pins %s" %
                            (netlist, sorted(self.ports), cell.name, sorted(want)))
        self.lines = spice_header(corner, "%s %s" % (cell.name, corner)) + [
            ".include %s" % os.path.abspath(netlist),
            "Vvn vn 0 %.6g" % bias["vn"], "Vvp vp 0 %.6g" % bias["vp"]]
        self.types = dict(cell.inputs + cell.outputs)

    def level(self, rail, v):
        """Voltage of a rail carrying logic value v."""
        if self.types.get(rail[:-2]) == "diff":
            hi = v if rail.endswith("_P") else 1 - v
            return self.vdd if hi else self.vdd - self.sw
        return self.vdd if v else 0.0

    def pwl(self, rail, v0, events):
        """events: [(t, value, ramp)] in time order."""
        pts, v = [(0.0, self.level(rail, v0))], v0
        for t, nv, r in events:
            pts += [(t, self.level(rail, v)), (t + r, self.level(rail, nv))]
            v = nv
        return "PWL(%s)" % " ".join("%.6g %.6g" % p for p in pts)

    def pulse(self, rail, f, r, delay):
        """Square wave of frequency f, edges r, starting low at delay."""
        lo, hi = self.level(rail, 0), self.level(rail, 1)
        return "PULSE(%.6g %.6g %.6g %.6g %.6g %.6g %.6g)" % (lo, hi, delay, r, r,
                                                               0.5 / f - r, 1 / f)

    def dut(self, tag, drive, load_ff, wires=None):
        """Add copy tag.  drive: {signal: (v0, events)} or {signal: ('pulse',
        f, ramp, delay)}; wires: {input rail: node} for feedback."""
        wires = wires or {}
        conn = []
        for p in self.ports:
            if p == "VDD":
                conn.append("vdd_" + tag)
            elif p == "VSS":
                conn.append("0")
            elif p in ("VN", "VP"):
                conn.append(p.lower())
            else:
                conn.append(wires.get(p, "%s_%s" % (tag, p)))
        self.lines.append("VS_%s vdd_%s 0 %.6g" % (tag, tag, self.vdd))
        self.lines.append("X%s %s %s" % (tag, " ".join(conn), self.cell.name))
        for s, d in drive.items():
            for r in rails([(s, self.types[s])]):
                if r in wires:
                    continue
                if d[0] == "rows":
                    self.lines.append("B%s_%s %s_%s 0 V=%s" % (tag, r, tag, r, self.rows(r, d[1])))
                    continue
                src = self.pulse(r, *d[1:]) if d[0] == "pulse" else self.pwl(r, *d)
                self.lines.append("V%s_%s %s_%s 0 %s" % (tag, r, tag, r, src))
        for r in rails(self.cell.outputs):
            self.lines.append("C%s_%s %s 0 %gf" % (tag, r, wires.get(r, "%s_%s" % (tag, r)),
                                                  load_ff))

    def rows(self, rail, vals):
        """The rail's level in row k at x = k of the row index source."""
        pts = [(k, self.level(rail, v)) for k, v in enumerate(vals)]
        if len(pts) == 1:
            pts.append((1, pts[0][1]))
        if "Vidx idx 0 0" not in self.lines:
            self.lines.append("Vidx idx 0 0")
        return "pwl(v(idx), %s)" % ", ".join("%d, %.6g" % p for p in pts)

    def sweep(self, workdir, name, nrows, vectors):
        """One DC operating point per row, as a sweep of the row index."""
        return run_ngspice(workdir, name, self.lines, ["dc Vidx 0 %d 1" % (nrows - 1)], vectors)

    def redrive(self, tag, drive):
        """Replace the input sources of copy tag with drive (as in dut)."""
        for s, d in drive.items():
            for r in rails([(s, self.types[s])]):
                head = "V%s_%s %s_%s 0 " % (tag, r, tag, r)
                k = next(i for i, ln in enumerate(self.lines) if ln.startswith(head))
                self.lines[k] = head + self.pwl(r, *d)

    def run(self, workdir, name, tstop, tmax, vectors):
        return run_ngspice(workdir, name, self.lines,
                           ["tran %g %g 0 %g" % (tmax, tstop, tmax)], vectors)


def fail(msgs):
    for m in msgs:
        print("char: FAIL: " + m, file=sys.stderr)
    return 1 if msgs else 0


def load_bias(build, corner):
    b = read_json(os.path.join(build, "char", "bias_%s.json" % corner))
    return {"vn": b["vn"], "vp": b["vp"]}


def workdir(build, cell, what):
    return os.path.join(build, "char", cell, what)


def netlist_path(build, cell):
    return os.path.join(build, "char", cell, "extracted.spice")


# ---------------------------------------------------------------- bias point

def cmd_bias(a, sz):
    """Vn and Vp of the corner.  mode 'cell': operating point of the bias
    subckt mcml_bias (spice/mcml_bias.sp, its replica devices are the
    level-1 X1 sizes of the sizing table), so the bias tracks supply,
    temperature and corner as it does on chip; mode 'sizes': the tt values
    of the sizing table's "bias" entry."""
    out = os.path.join(a.build, "char", "bias_%s.json" % a.corner)
    if a.mode == "sizes":
        res = dict(sz["bias"], source="%s bias (tt values)" % a.sizes)
    else:
        sp = os.path.join(ROOT, "spice", "mcml_bias.sp")
        if not os.path.isfile(sp):
            raise CharError("%s: missing; use CHAR_BIAS=sizes for the ideal tt bias" % sp)
        vdd = CORNERS[a.corner][2]
        deck = spice_header(a.corner, "bias %s" % a.corner) + [
            ".include %s" % sp, "VDD vdd 0 %g" % vdd, "XB vdd 0 vn vp mcml_bias"]
        t = run_ngspice(os.path.join(a.build, "char", "bias"), "bias_" + a.corner, deck, ["op"],
                        [("vn", "v(vn)"), ("vp", "v(vp)")])
        res = {"vn": t["vn"][0], "vp": t["vp"][0],
               "source": "operating point of mcml_bias (%s)" % os.path.relpath(sp, ROOT)}
        for k in ("vn", "vp"):
            if not 0 < res[k] < vdd:
                raise CharError("%s: bias %s = %g V is outside the supply" % (sp, k, res[k]))
    write_atomic(out, json.dumps(res, indent=1) + "\n")
    print("bias %s: vn %.4f V, vp %.4f V (%s)" % (a.corner, res["vn"], res["vp"], res["source"]))
    return 0


# ---------------------------------------------------------------- model check

def check_rows(cell):
    """Input rail bits per row and whether the row is compared."""
    if cell.kind == "combinational":
        return [(model.encode(cell.inputs, c), True) for c in model.combos(cell)]
    return [(r, k >= model.SEQ_SKIP) for k, r in enumerate(model.seq_rows(cell))]


def row_values(cell, rows):
    """{signal: [value in each row]} of the row sequence."""
    vals, pos = {}, 0
    for s, t in cell.inputs:
        vals[s] = [int(r[pos]) for r, _ in rows]
        pos += 2 if t == "diff" else 1
    return vals


def bits_to_events(cell, rows, t_row):
    """{signal: (v0, events)} of the row sequence, a row every t_row."""
    drive = {}
    for s, vals in row_values(cell, rows).items():
        ev = [(k * t_row, vals[k], EDGE) for k in range(1, len(vals)) if vals[k] != vals[k - 1]]
        drive[s] = (vals[0], ev)
    return drive


def cmd_check(a, sz):
    cell = Cell(a.build, a.cell)
    if cell.kind in ("passive", "bias"):
        return dc_test(a, sz, cell)
    wd = a.work or workdir(a.build, cell.name, "check_" + a.corner)
    t0 = time.monotonic()
    b = Bench(cell, a.corner, a.netlist or netlist_path(a.build, cell.name), sz,
              load_bias(a.build, a.corner))
    rows = check_rows(cell)
    outs = rails(cell.outputs)
    probes = [(r, "v(d_%s)" % r) for r in outs]
    t_row = None
    if cell.kind == "combinational":
        # The logic of a combinational cell is its settled state: one DC
        # operating point per input combination, all in one sweep. How fast
        # it gets there belongs to the datasheet (delays, toggle rate).
        b.dut("d", {sg: ("rows", v) for sg, v in row_values(cell, rows).items()}, NOM_LOAD)
        tab = b.sweep(wd, "check", len(rows), probes)
        samples = [("row %3d" % k, k) for k in range(len(rows))]
        value = lambda r, k: tab[r][k]
    else:
        # A latch or flip-flop is checked in time, on its D-type sequence.
        # Each row is sampled once the outputs have settled: a row lasts
        # T_ROW at first and doubles, up to T_ROW_MAX, while some output
        # still moves in the last fifth of a row.
        b.dut("d", bits_to_events(cell, rows, T_ROW), NOM_LOAD)
        t_row = T_ROW
        while True:
            # settled values only: a coarse step limit (edges are breakpoints anyway)
            tab = b.run(wd, "check", len(rows) * t_row, 20 * PS, probes)
            ts = [(k + 1) * t_row - 10 * PS for k in range(len(rows))]
            moving = max(abs(at(tab["time"], tab[r], t) - at(tab["time"], tab[r], t - 0.2 * t_row)) /
                         (b.sw if r[-2:] in ("_P", "_N") else b.vdd)
                         for r in outs for t in ts)
            if moving < SETTLE_TOL or t_row >= T_ROW_MAX:
                break
            t_row *= 2
            b.redrive("d", bits_to_events(cell, rows, t_row))
        samples = [("%8.3f ns" % (t / 1e-9), t) for t in ts]
        value = lambda r, t: at(tab["time"], tab[r], t)
    msgs, swings, vector, text = [], {}, [], []
    for (bits, chk), (where, tsm) in zip(rows, samples):
        v = {r: value(r, tsm) for r in outs}
        ob = ""
        for r in outs:
            thr = b.vdd - b.sw / 2 if r[-2:] in ("_P", "_N") else b.vdd / 2
            ob += "1" if v[r] > thr else "0"
        vector.append((bits, ob if chk else None))
        text.append("%s  %s  %s  %s  %s" % (where, bits, ob, "check" if chk else "init",
                                                    " ".join("%s=%.4f" % (r, v[r]) for r in outs)))
        if not chk:
            continue
        for s, t in cell.outputs:
            if t == "diff":
                d = abs(v[s + "_P"] - v[s + "_N"])
                swings[s] = min(swings.get(s, d), d)
            elif not (v[s] < CMOS_LO * b.vdd or v[s] > CMOS_HI * b.vdd):
                msgs.append("%s %s: CMOS output %s at %.3f V in %s, not within 10 %% of a rail"
                            % (cell.name, a.corner, s, v[s], where.strip()))
    write_atomic(os.path.join(wd, "table.txt"),
                 "# time  inputs %s  outputs %s  (sampled from SPICE)\n" %
                 (" ".join(rails(cell.inputs)), " ".join(outs)) + "\n".join(text) + "\n")
    got, bad = model.run(cell, os.path.join(wd, "model"), vector)
    if bad:
        msgs.append("%s %s: the Verilog model differs from the extracted netlist in %d of %d "
                    "compared rows (see %s)" % (cell.name, a.corner, bad,
                                                 sum(1 for _, c in rows if c),
                                                 os.path.join(wd, "model", "model.log")))
    for s, d in swings.items():
        if d < SWING_MIN * b.sw:
            msgs.append("%s %s: output %s swing %.4f V below %.0f %% of the stated %.4f V" %
                        (cell.name, a.corner, s, d, 100 * SWING_MIN, b.sw))
    xf = model.x_failures(cell, os.path.join(wd, "xtest"))
    msgs += ["%s: model X test: %s" % (cell.name, m) for m in xf]
    rl = rails_check(a.build, cell.name)
    msgs += rl
    res = {"cell": cell.name, "corner": a.corner, "rows": len(rows),
           "row_ns": t_row and t_row / 1e-9,
           "mismatches": bad,
           "rails_continuous": not rl,
           "swing_v": swings, "swing_target_v": b.sw, "x_failures": len(xf),
           "pass": not msgs, "seconds": round(time.monotonic() - t0, 2)}
    write_atomic(os.path.join(wd, "result.json"), json.dumps(res, indent=1) + "\n")
    print("check %s %s: %d rows (%s), %d mismatches, swing %s (target %.4f V), %s, %.1f s" % (
        cell.name, a.corner, len(rows), "DC" if t_row is None else "%.0f ns each" % (t_row / 1e-9), bad,
        " ".join("%s=%.4f" % kv for kv in swings.items()) or "-", b.sw,
        "pass" if not msgs else "FAIL", res["seconds"]))
    if a.expect_mismatch:
        # planted fault: the test passes only when the model comparison fails
        for m in msgs:
            print("char: expected failure: " + m)
        if bad:
            return 0
        return fail(["%s %s: the model check did not catch the planted fault in %s" % (
            cell.name, a.corner, a.netlist)])
    return fail(msgs)


def dc_test(a, sz, cell):
    """Cells without logic.  Fill and tap: every rail and bias net at its own
    voltage (VDD, 0, VDD/3, 2VDD/3); no supply may source more than 1 nA.
    Bias cell: Vn and Vp of the layout within 10 mV of the schematic bias.
    Both: every rail and bias track continuous across the cell."""
    wd = workdir(a.build, cell.name, "dc_" + a.corner)
    t0 = time.monotonic()
    vdd = CORNERS[a.corner][2]
    net = netlist_path(a.build, cell.name)
    ports = subckt_ports(net, cell.name)
    if set(ports) != {p for p, _, _ in cell.pins}:
        raise CharError("%s: ports %s differ from the LEF pins of %s" % (net, ports, cell.name))
    deck = spice_header(a.corner, "dc %s %s" % (cell.name, a.corner)) + [".include %s" % os.path.abspath(net)]
    msgs = []
    if cell.kind == "passive":
        volts = {"VDD": vdd, "VSS": 0.0, "VN": vdd / 3, "VP": 2 * vdd / 3}
        deck += ["V%s n%s 0 %g" % (p, p, volts[p]) for p in ports]
        deck.append("X1 %s %s" % (" ".join("n" + p for p in ports), cell.name))
        t = run_ngspice(wd, "dc", deck, ["op"], [(p, "i(V%s)" % p) for p in ports])
        cur = {p: t[p][0] for p in ports}
        for p, i in cur.items():
            if abs(i) > LEAK_MAX:
                msgs.append("%s %s: %.3g A flows from %s: a current path between rails" %
                            (cell.name, a.corner, i, p))
        res = {"currents_a": cur, "limit_a": LEAK_MAX}
        summary = "max |I| %.3g A (limit %.0e A)" % (max(abs(i) for i in cur.values()), LEAK_MAX)
    else:
        ref = load_bias(a.build, a.corner)
        deck += ["VDD vdd 0 %g" % vdd,
                 "X1 %s %s" % (" ".join({"VDD": "vdd", "VSS": "0"}.get(p, p.lower()) for p in ports),
                               cell.name)]
        t = run_ngspice(wd, "dc", deck, ["op"], [("vn", "v(vn)"), ("vp", "v(vp)"), ("i", "-i(VDD)")])
        res = {"vn": t["vn"][0], "vp": t["vp"][0], "ref": ref, "window_v": BIAS_WINDOW,
               "i_a": t["i"][0]}
        for k in ("vn", "vp"):
            if abs(res[k] - ref[k]) > BIAS_WINDOW:
                msgs.append("%s %s: %s = %.4f V, outside %.4f +- %.3f V" %
                            (cell.name, a.corner, k, res[k], ref[k], BIAS_WINDOW))
        summary = "vn %.4f vp %.4f V (ref %.4f %.4f)" % (res["vn"], res["vp"], ref["vn"], ref["vp"])
    rl = rails_check(a.build, cell.name)
    msgs += rl
    summary += ", rails %s" % ("continuous" if not rl else "BROKEN")
    res.update(cell=cell.name, corner=a.corner, kind=cell.kind, rails_continuous=not rl,
               **{"pass": not msgs},
               seconds=round(time.monotonic() - t0, 2))
    write_atomic(os.path.join(wd, "result.json"), json.dumps(res, indent=1) + "\n")
    print("dc %s %s: %s, %s" % (cell.name, a.corner, summary, "pass" if not msgs else "FAIL"))
    return fail(msgs)


# ---------------------------------------------------------------- arcs
#
# Every measured copy sees the same timing: a preamble that loads a known
# state (ends by 0.6 ns), the arc's input edge at t1, the opposite output
# edge at t2 = t1 + settle, the end at t2 + settle.  settle doubles until
# every output has settled, so slow corners and large loads need no tuning.

T_PRE = 0.6e-9


def comb_arcs(cell, wd):
    """Arcs of a combinational cell from its model's truth table.  An arc
    input -> output exists when some values of the other inputs (its
    conditions) make the output follow the input; 'up' says whether the
    output rises when the input rises under that condition."""
    tt = model.truth_table(cell, os.path.join(wd, "truth"))
    outs = rails(cell.outputs)
    arcs = []
    for k, (s, _) in enumerate(cell.inputs):
        for o, t in cell.outputs:
            col = outs.index(o + "_P" if t == "diff" else o)
            conds = []
            for c in model.combos(cell):
                hi = c[:k] + (1,) + c[k + 1:]
                if c[k] == 0 and tt[c][col] != tt[hi][col]:
                    conds.append((c, tt[hi][col] == "1"))
            if conds:
                conds = extremes(conds)
                ups = {u for _, u in conds}
                sense = ("non_unate" if len(ups) == 2 else
                         "positive_unate" if True in ups else "negative_unate")
                arcs.append({"from": s, "to": o, "type": "combinational", "sense": sense,
                             "conds": conds})
    return arcs, tt


def extremes(conds):
    """The conditions an arc is measured under: for each output direction,
    the first and the last in counting order (the other inputs lowest and
    highest). In a current-steering gate the arc's delay hardly depends on
    inputs off its path, and a MUX4 has up to 16 conditions an arc, each
    25 copies of the cell in one deck."""
    out = []
    for up in (True, False):
        c = [x for x in conds if x[1] == up]
        out += c[:1] + c[1:][-1:]
    return sorted(out)


def seq_arcs(cell, kind):
    """Latch: D -> Q while transparent, CK -> Q at the opening edge.
    Flip-flop: CK -> Q at the rising edge."""
    q = cell.outputs[0][0]
    arcs = [{"from": "CK", "to": q, "type": "rising_edge", "sense": "non_unate",
             "conds": [(None, True)]}]
    if kind == "latch":
        arcs.insert(0, {"from": "D", "to": q, "type": "combinational",
                        "sense": "positive_unate", "conds": [(None, True)]})
    return arcs


def arc_drive(cell, arc, cond, kind, slew, t1, settle):
    """Drive of one copy and the arc's input edges [(t, input rises, end of
    the output's response)].  Combinational: the input rises at t1 and falls
    at t2, the others hold the condition.  CK -> Q: Q starts at 0 (latch:
    transparent with D = 0 until 0.5 ns; flip-flop: an initial condition on Q,
    with CK low so the master holds D = 0 too; a clock pulse could not load
    an X1 flip-flop at 16 fF in the preamble), D = 1 before the rising CK edge at t1, D = 0 before the one at
    t2; CK falls half a settle time after each, where the response ends (a
    holding latch drifts to its hold level, which is no part of the arc).
    Only the arc's input edge has the given slew."""
    r, rn = ramp(slew), ramp(NOM_SLEW)
    t2 = t1 + settle
    if arc["from"] == "CK":
        if kind == "flipflop":
            ck = (0, [])             # Q = 0 comes from the initial condition
        else:
            ck = (1, [(0.5e-9, 0, rn)])
        ck[1].extend([(t1, 1, r), (t1 + settle / 2, 0, rn), (t2, 1, r)])
        ck[1].append((t2 + settle / 2, 0, rn))
        return {"CK": ck, "D": (0, [(T_PRE, 1, rn), (t2 - settle / 4, 0, rn)])}, \
            [(t1, True, t1 + settle / 2), (t2, True, t2 + settle / 2)]
    edges = [(t1, True, t2), (t2, False, t2 + settle)]
    ev = (0, [(t1, 1, r), (t2, 0, r)])
    if cond is None:                 # latch D -> Q: transparent throughout
        return {"CK": (1, []), "D": ev}, edges
    names = [s for s, _ in cell.inputs]
    drive = {s: (cond[i], []) for i, s in enumerate(names)}
    drive[arc["from"]] = ev
    return drive, edges


def sig_expr(b, tag, sig):
    """The signal of a copy as a voltage that crosses 0 at its 50 % point."""
    if b.types[sig] == "diff":
        return "v(%s_%s_P)-v(%s_%s_N)" % (tag, sig, tag, sig)
    return "v(%s_%s)-%g" % (tag, sig, b.vdd / 2)


def arc_tables(cell, corner, sz, bias, net, arc, kind, slews, loads, wd, name, settle):
    """Delay, transition and internal energy of an arc at slews x loads,
    the worst over its conditions.  Delay: input 50 % crossing to output
    50 % crossing (the crossing of the two rails of a pair); transition:
    20-80 % of the output's settled swing; energy: VDD x the charge the copy
    draws above its static current, from the edge until settled.  Starts
    with the given settle time (s) and returns the one it used: the CI arc
    check re-simulates with the table's, so both measure alike."""
    while True:
        b = Bench(cell, corner, net, sz, bias)
        t1 = T_PRE + settle / 2
        copies = []
        for ci, (cond, up) in enumerate(arc["conds"]):
            for si, s in enumerate(slews):
                for li, l in enumerate(loads):
                    tag = "a%d_%d_%d" % (ci, si, li)
                    drive, edges = arc_drive(cell, arc, cond, kind, s, t1, settle)
                    b.dut(tag, drive, l)
                    if arc["from"] == "CK" and kind == "flipflop":
                        q = arc["to"]
                        b.lines.append(".ic v(%s_%s_P)=%g v(%s_%s_N)=%g" % (
                            tag, q, b.vdd - b.sw, tag, q, b.vdd))
                    copies.append((tag, si, li, edges, up))
        vec = []
        for tag, *_ in copies:
            vec += [(tag + "_in", sig_expr(b, tag, arc["from"])),
                    (tag + "_out", sig_expr(b, tag, arc["to"])), (tag + "_i", "-i(VS_%s)" % tag)]
        tab = b.run(wd, name, t1 + 2 * settle, settle / 200, vec)
        t = tab["time"]
        unsettled = [tag for tag, _, _, edges, _ in copies for te, _, tend in edges
                     if abs(at(t, tab[tag + "_out"], tend - PS) -
                            at(t, tab[tag + "_out"], tend - 0.1 * (tend - te))) > 0.01 * b.sw]
        if not unsettled:
            break
        if settle >= 16e-9:
            raise CharError("%s %s: %s -> %s has not settled %g ns after its edge (%s)" % (
                cell.name, corner, arc["from"], arc["to"], settle / 1e-9, unsettled[0]))
        settle *= 2
    keys = [e + "_" + k for k in ("delay", "tran", "energy") for e in ("rise", "fall")]
    res = {k: [[None] * len(loads) for _ in slews] for k in keys}
    msgs = []
    for tag, si, li, edges, up in copies:
        ti, to, ii = tab[tag + "_in"], tab[tag + "_out"], tab[tag + "_i"]
        istat = at(t, ii, T_PRE - 50 * PS)
        for (te, in_up, tend), out_up in zip(edges, (up, not up)):
            tc = crossing(t, ti, 0.0, te, te + ramp(slews[si]) + PS, in_up)
            lo, hi = at(t, to, te), at(t, to, tend - PS)
            edge = "rise" if out_up else "fall"
            if (hi > lo) != out_up or abs(hi - lo) < 0.5 * b.sw:
                msgs.append("%s %s: %s -> %s: output does not %s at slew %g ps, load %g fF "
                            "(%.3f -> %.3f V)" % (cell.name, corner, arc["from"], arc["to"], edge,
                                                  slews[si], loads[li], lo, hi))
                continue
            tout = crossing(t, to, 0.0, te, tend, out_up)
            a20 = crossing(t, to, lo + 0.2 * (hi - lo), te, tend, out_up)
            a80 = crossing(t, to, lo + 0.8 * (hi - lo), te, tend, out_up)
            if None in (tc, tout, a20, a80):
                msgs.append("%s %s: %s -> %s %s: an edge has no crossing" % (
                    cell.name, corner, arc["from"], arc["to"], edge))
                continue
            e = b.vdd * (integral(t, ii, te, tend) - istat * (tend - te))
            for k, v in (("delay", (tout - tc) / PS), ("tran", (a80 - a20) / PS),
                         ("energy", e / FF)):
                cell_ = res[edge + "_" + k]
                cell_[si][li] = v if cell_[si][li] is None else max(cell_[si][li], v)
    for k, tab_ in res.items():
        if any(v is None for row in tab_ for v in row) and not msgs:
            msgs.append("%s %s: %s -> %s: no %s measured" % (cell.name, corner, arc["from"],
                                                             arc["to"], k))
    return res, msgs, settle


def arcs_of(cell, wd):
    """(arcs, kind): kind is None, 'latch' or 'flipflop'."""
    if cell.kind == "combinational":
        return comb_arcs(cell, wd)[0], None
    kind = model.seq_kind(cell, os.path.join(wd, "kind"))
    return seq_arcs(cell, kind), kind


# ---------------------------------------------------------------- pin capacitance

def pin_caps(cell, corner, sz, bias, net, wd):
    """Input capacitance of every input rail: the charge its source delivers
    over a rising and a falling edge (nominal slew, nominal load, other
    inputs at 0), divided by the rail's voltage step; mean of the two."""
    b = Bench(cell, corner, net, sz, bias)
    settle = 1e-9
    t1 = T_PRE + settle / 2
    names = [s for s, _ in cell.inputs]
    vec = []
    for s in names:
        drive = {o: (0, []) for o in names}
        drive[s] = (0, [(t1, 1, ramp(NOM_SLEW)), (t1 + settle, 0, ramp(NOM_SLEW))])
        tag = "c_" + s
        b.dut(tag, drive, NOM_LOAD)
        vec += [(r, "i(V%s_%s)" % (tag, r)) for r in rails([(s, b.types[s])])]
    tab = b.run(wd, "caps", t1 + 2 * settle, 5 * PS, vec)
    caps = {}
    for r, _ in vec:
        dv = b.sw if b.types.get(r[:-2]) == "diff" else b.vdd
        q = [abs(integral(tab["time"], tab[r], te - PS, te + settle - PS))
             for te in (t1, t1 + settle)]
        caps[r] = sum(q) / 2 / dv / FF
    return caps


# ---------------------------------------------------------------- toggle rate

def toggle(cell, corner, sz, bias, net, arcs, kind, wd):
    """Highest frequency at which the output still reaches 90 % of the
    stated swing of the corner.  Gate: the first arc's input toggles under
    its first condition with the fastest table edges.  Latch and flip-flop:
    the clock of a divide-by-two (flip-flop with Q fed back inverted to D;
    two latches on opposite clock phases in a loop), which must also toggle
    once per clock period.  A coarse octave grid, then eight steps of
    2^(1/8) between the last pass and the first failure; one deck a
    frequency, so each runs only as long and as finely as its own period
    needs.  Also the supply current of the copy at 1 GHz: mean and
    peak-to-peak."""
    r = ramp(SLEWS[0])
    fcap = 1 / (4 * r)               # half period at least two edges
    n_per = 6 if kind is None else 12

    def run(f, name):
        """(passes, output amplitude, supply current window) at f."""
        b = Bench(cell, corner, net, sz, bias)
        tag = "t"
        if kind is None:
            arc = arcs[0]
            cond = arc["conds"][0][0]
            drive = {s: (cond[i], []) for i, (s, _) in enumerate(cell.inputs)}
            drive[arc["from"]] = ("pulse", f, r, T_PRE)
            b.dut(tag, drive, NOM_LOAD)
            out, sup = arc["to"], ["VS_" + tag]
        else:
            q = cell.outputs[0][0]
            if kind == "flipflop":
                b.dut(tag, {"CK": ("pulse", f, r, T_PRE), "D": None},
                      NOM_LOAD, {"D_P": tag + "_%s_N" % q, "D_N": tag + "_%s_P" % q})
                sup = ["VS_" + tag]
            else:
                m, s = tag + "m", tag
                b.dut(m, {"CK": ("pulse", f, r, T_PRE), "D": None}, NOM_LOAD,
                      {"D_P": s + "_%s_N" % q, "D_N": s + "_%s_P" % q})
                b.dut(s, {"CK": ("pulse", f, r, T_PRE + 0.5 / f), "D": None}, NOM_LOAD,
                      {"D_P": m + "_%s_P" % q, "D_N": m + "_%s_N" % q})
                sup = ["VS_" + s]      # the current of one cell
            b.lines.append(".ic v(%s_%s_P)=%g v(%s_%s_N)=%g" % (tag, q, b.vdd, tag, q,
                                                               b.vdd - b.sw))
            out = q
        vec = [("out", sig_expr(b, tag, out)),
               ("i", "-(%s)" % " + ".join("i(%s)" % v for v in sup))]
        tstop = T_PRE + n_per / f
        tab = b.run(wd, "%s_%.0fMHz" % (name, f / 1e6), tstop, 0.02 / f, vec)
        t = tab["time"]
        # The level the output holds just before each of the last four
        # edges that move it: a gate's input edges, the flip-flop's rising
        # clock edges, the measured latch's opening edges. Its smallest
        # magnitude is the swing reached; the signs must alternate. (The
        # peak would count the kick of a fast input edge through Cgd.)
        if kind is None:
            step, first = 0.5 / f, T_PRE
        else:
            step, first = 1 / f, T_PRE + (0.5 / f if kind == "latch" else 0.0)
        n = int((tstop - first) / step + 1e-6)
        ts = [first + k * step - 0.02 / f for k in range(n - 3, n + 1)]
        lv = [at(t, tab["out"], x) for x in ts]
        good = all((a_ < 0) != (c_ < 0) for a_, c_ in zip(lv, lv[1:]))
        amp = min(abs(v) for v in lv)
        return good and amp >= TOGGLE_FRAC * b.sw, window(t, tab["i"], tstop - 4e-9, tstop), amp

    coarse = [f for f in (0.125e9, 0.25e9, 0.5e9, 1e9, 2e9, 4e9, 8e9, 16e9) if f <= fcap]
    passed, cur, slow = [], None, None
    for f in coarse:
        ok, w, amp = run(f, "toggle")
        if slow is None:
            slow = amp               # the swing when toggling slowly
        if f == 1e9:
            cur = {"i_mean_ua": sum(w) / len(w) / 1e-6, "i_pp_ua": (max(w) - min(w)) / 1e-6}
        if not ok:
            break
        passed.append(f)
    if cur is None:
        _, w, _ = run(1e9, "toggle")
        cur = {"i_mean_ua": sum(w) / len(w) / 1e-6, "i_pp_ua": (max(w) - min(w)) / 1e-6}
    if not passed:
        raise CharError("%s %s: output does not follow a %g GHz input" % (cell.name, corner,
                                                                          coarse[0] / 1e9))
    best = passed[-1]
    limit = best == coarse[-1]
    if not limit:
        for f in (best * 2 ** (k / 8) for k in range(1, 8)):
            if f > fcap or not run(f, "toggle_fine")[0]:
                break
            best = f
    # at_limit: the grid's top passed, so the true rate is higher
    return dict(cur, toggle_ghz=best / 1e9, toggle_at_limit=limit, swing_slow_v=slow,
                swing_slow_ghz=coarse[0] / 1e9)


# ---------------------------------------------------------------- setup and hold

SH_RANGE = (-150.0, 300.0)      # ps, where setup and hold are looked for
SH_POINTS, SH_ROUNDS = 6, 4     # points a round, rounds: 450 ps / 5^4 < 1 ps


def setup_hold(cell, corner, sz, bias, net, kind, wd):
    """Setup and hold of D against the closing clock edge (flip-flop: CK
    rising; latch: CK falling), for D rising and D falling.  Setup: D's 50 %
    point ts before the edge; passes when Q holds the new value afterwards.
    Hold: D has the new value well before and leaves it th after the edge;
    passes when Q keeps it.  Passing is taken as monotonic in ts and th: each
    round simulates a few points between the latest failing and the earliest
    passing time and narrows that interval; the result is the earliest
    passing time found."""
    settle = 1e-9
    tc = 2e-9
    rn = ramp(NOM_SLEW)
    if kind == "flipflop":
        ck = (0, [(0.1e-9, 1, rn), (0.5e-9, 0, rn), (tc, 1, rn)])
    else:
        ck = (1, [(tc, 0, rn)])
    keys = [(w, n) for w in ("setup", "hold") for n in (1, 0)]
    span = {k: SH_RANGE for k in keys}
    q = cell.outputs[0][0]
    for rnd_ in range(SH_ROUNDS):
        b = Bench(cell, corner, net, sz, bias)
        copies = []
        for (what, new) in keys:
            lo, hi = span[(what, new)]
            if rnd_ and lo == hi:
                continue
            pts = [lo + (hi - lo) * k / (SH_POINTS - 1) for k in range(SH_POINTS)]
            if rnd_:
                pts = pts[1:-1]
            old = 1 - new
            for k, d in enumerate(pts):
                if what == "setup":
                    dr = (old, [(tc - d * PS - rn / 2, new, rn)])
                else:
                    dr = (old, [(T_PRE, new, rn), (tc + d * PS - rn / 2, old, rn)])
                tag = "%s%d_%d" % (what[0], new, k)
                b.dut(tag, {"CK": ck, "D": dr}, NOM_LOAD)
                copies.append((tag, (what, new), d))
        tab = b.run(wd, "setup_hold%d" % rnd_, tc + SH_RANGE[1] * PS + 2 * settle, 5 * PS,
                    [(tag, sig_expr(b, tag, q)) for tag, _, _ in copies])
        tend = tab["time"][-1]
        for key in keys:
            lo, hi = span[key]
            if rnd_ and lo == hi:
                continue
            res = sorted((d, (at(tab["time"], tab[tag], tend) > 0) == bool(key[1]))
                         for tag, k, d in copies if k == key)
            if rnd_ == 0:
                if not res[-1][1]:
                    raise CharError("%s %s: D=%d is not captured even with %s %g ps" % (
                        cell.name, corner, key[1], key[0], SH_RANGE[1]))
                if res[0][1]:       # passes over the whole range: keep its low end
                    span[key] = (lo, lo)
                    continue
            fails = [d for d, ok in res if not ok]
            new_lo = max([lo] + fails)
            new_hi = min([hi] + [d for d, ok in res if ok and d > new_lo])
            span[key] = (new_lo, new_hi)
    return {"%s_%s_ps" % (w, "rise" if n else "fall"): round(span[(w, n)][1], 1)
            for w, n in keys}


# ---------------------------------------------------------------- full and arc

def cmd_full(a, sz):
    """Everything the datasheet and the Liberty file need, at one corner."""
    cell = Cell(a.build, a.cell)
    t0 = time.monotonic()
    lib, temp, vdd = CORNERS[a.corner]
    data = {"cell": cell.name, "corner": a.corner, "model_lib": lib, "temp_c": temp, "vdd": vdd,
            "kind": cell.kind, "area_um2": round(cell.area, 4),
            "inputs": cell.inputs, "outputs": cell.outputs}
    if cell.kind in ("passive", "bias"):
        rc = dc_test(a, sz, cell)
        dc = read_json(os.path.join(workdir(a.build, cell.name, "dc_" + a.corner), "result.json"))
        data["dc"] = {k: v for k, v in dc.items() if k not in ("cell", "corner", "seconds")}
        data["seconds"] = round(time.monotonic() - t0, 1)
        write_atomic(a.out, json.dumps(data, indent=1, sort_keys=True) + "\n")
        return rc
    wd = workdir(a.build, cell.name, "full_" + a.corner)
    net = netlist_path(a.build, cell.name)
    bias = load_bias(a.build, a.corner)
    arcs, kind = arcs_of(cell, wd)
    data.update(seq_kind=kind, swing_target_v=swing_at(sz, a.corner), bias=bias,
                slews_ps=SLEWS, loads_ff=LOADS, nominal={"slew_ps": NOM_SLEW, "load_ff": NOM_LOAD})
    if kind is None:
        data["truth"] = model.truth_table(cell, os.path.join(wd, "truth"))
        data["truth"] = [[list(k), v] for k, v in sorted(data["truth"].items())]
    msgs, out = [], []
    for n, arc in enumerate(arcs):
        tabs, m, settle = arc_tables(cell, a.corner, sz, bias, net, arc, kind, SLEWS, LOADS, wd,
                                     "arc%d" % n, 2e-9)
        msgs += m
        out.append({"from": arc["from"], "to": arc["to"], "type": arc["type"],
                    "sense": arc["sense"], "settle_ns": settle / 1e-9,
                    **{k: rnd(v) for k, v in tabs.items()}})
    data["arcs"] = out
    data["pin_cap_ff"] = {k: round(v, 4) for k, v in
                          pin_caps(cell, a.corner, sz, bias, net, wd).items()}
    tg = toggle(cell, a.corner, sz, bias, net, arcs, kind, wd)
    data.update({k: round(v, 4) if isinstance(v, float) else v for k, v in tg.items()})
    if kind:
        data["constraints"] = setup_hold(cell, a.corner, sz, bias, net, kind, wd)
    data["seconds"] = round(time.monotonic() - t0, 1)
    if msgs:
        return fail(msgs)
    write_atomic(a.out, json.dumps(data, indent=1, sort_keys=True) + "\n")
    print("full %s %s: %d arcs, toggle %.2f GHz, I %.2f uA, %.1f s" % (
        cell.name, a.corner, len(out), data["toggle_ghz"], data["i_mean_ua"], data["seconds"]))
    return 0


def rnd(tab):
    return [[None if v is None else round(v, 3) for v in row] for row in tab]


def cmd_arc(a, sz):
    """Re-simulate the first arc at the nominal slew and load and compare
    delay and transition with the committed table: within 10 %."""
    cell = Cell(a.build, a.cell)
    data = read_json(a.data)
    if cell.kind in ("passive", "bias"):
        print("arc %s %s: no arcs (%s cell)" % (cell.name, a.corner, cell.kind))
        return 0
    t0 = time.monotonic()
    wd = workdir(a.build, cell.name, "arc_" + a.corner)
    try:
        ref = data["arcs"][0]
        si, li = data["slews_ps"].index(NOM_SLEW), data["loads_ff"].index(NOM_LOAD)
        settle = float(ref["settle_ns"]) * 1e-9
    except (KeyError, IndexError, ValueError, TypeError) as e:
        raise CharError("%s: no first arc at slew %d ps, load %d fF (%s)" % (a.data, NOM_SLEW,
                                                                          NOM_LOAD, e))
    arcs, kind = arcs_of(cell, wd)
    arc = arcs[0]
    if (arc["from"], arc["to"]) != (ref["from"], ref["to"]):
        return fail(["%s: first arc is %s -> %s, the table's is %s -> %s" % (
            cell.name, arc["from"], arc["to"], ref["from"], ref["to"])])
    tabs, msgs, _ = arc_tables(cell, a.corner, sz, load_bias(a.build, a.corner),
                               netlist_path(a.build, cell.name), arc, kind, [NOM_SLEW],
                               [NOM_LOAD], wd, "arc", settle)
    rep = []
    for k in ("rise_delay", "fall_delay", "rise_tran", "fall_tran"):
        if msgs:
            break
        new, old = tabs[k][0][0], ref[k][si][li]
        dev = abs(new - old) / abs(old)
        rep.append("%s %.2f/%.2f ps" % (k, new, old))
        if dev > ARC_TOL:
            msgs.append("%s %s: %s -> %s %s %.2f ps, table %.2f ps: %.1f %% off (limit 10 %%)" % (
                cell.name, a.corner, arc["from"], arc["to"], k, new, old, 100 * dev))
    print("arc %s %s %s->%s: %s, %s, %.1f s" % (cell.name, a.corner, arc["from"], arc["to"],
                                                ", ".join(rep), "pass" if not msgs else "FAIL",
                                                time.monotonic() - t0))
    return fail(msgs)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cmd", choices=("bias", "check", "full", "arc"))
    ap.add_argument("--build", required=True)
    ap.add_argument("--sizes", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--cell")
    ap.add_argument("--mode", default="cell", choices=("cell", "sizes"))
    ap.add_argument("--out")
    ap.add_argument("--data")
    ap.add_argument("--netlist", help="check: this extracted netlist instead of the cell's")
    ap.add_argument("--work", help="check: work folder")
    ap.add_argument("--expect-mismatch", action="store_true",
                    help="check: pass only when the model comparison fails (planted fault)")
    a = ap.parse_args()
    if a.cmd != "bias" and not a.cell:
        ap.error("--cell is needed")
    try:
        sz = sizes(a.sizes)
        return {"bias": cmd_bias, "check": cmd_check, "full": cmd_full, "arc": cmd_arc}[a.cmd](a, sz)
    except CharError as e:
        print("char: error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
