"""The post-layout checks of a cell at one corner (docs/characterization.md):
the model check (the extracted netlist against the Verilog model, the model
against the view's logic, swing, the model's X rule, continuous rails) and
the DC test of cells without logic.  Each returns its failures."""
import json
import os
import time

import measure
import model
from common import CharError, rails, run_ngspice, subckt_ports, write_atomic
from gds import rails_check
from measure import PS, at
from stimulus import NOM_LOAD, Bench, row_events, row_values

T_ROW = 1e-9                     # one input state of the model check, at first
T_ROW_MAX = 8e-9                 # ... doubled until the outputs settle, up to this
ROW_SETTLE = 0.02                # settled: last fifth of a row moves < 2 % of the swing
SWING_MIN = 0.95                 # a logic output reaches >= 95 % of the stated swing
CMOS_LO, CMOS_HI = 0.1, 0.9      # a CMOS output reaches the rails within 10 % of VDD
LEAK_MAX = 1e-9                  # A, DC test: no current path between rails
BIAS_WINDOW = 0.010              # V, bias cell: Vn, Vp within this of the schematic bias


def check_rows(cell):
    """Input rail bits per row and whether the row is compared."""
    if cell.kind == "combinational":
        return [(model.encode(cell.inputs, c), True) for c in model.combos(cell)]
    return [(r, k >= model.SEQ_SKIP) for k, r in enumerate(model.seq_rows(cell))]


def model_check(cell, tech, corner, netlist, bias, wd):
    """Every input combination (the D-type sequence for a latch or
    flip-flop) on the extracted netlist -> a vector table the Verilog model
    must reproduce in Icarus; the model against the view's logic; swing; the
    model's X rule; rails continuous.  Returns (failures, mismatching rows)."""
    t0 = time.monotonic()
    b = Bench(cell, tech, corner, netlist, bias)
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
        b.dut("d", row_events(cell, rows, T_ROW), NOM_LOAD)
        t_row = T_ROW
        while True:
            # settled values only: a coarse step limit (edges are breakpoints anyway)
            tab = b.run(wd, "check", len(rows) * t_row, 20 * PS, probes)
            ts = [(k + 1) * t_row - 10 * PS for k in range(len(rows))]
            moving = max(measure.movement(tab["time"], tab[r], ts, 0.2 * t_row) /
                         (b.sw if r[-2:] in ("_P", "_N") else b.vdd) for r in outs)
            if moving < ROW_SETTLE or t_row >= T_ROW_MAX:
                break
            t_row *= 2
            b.redrive("d", row_events(cell, rows, t_row))
        samples = [("%8.3f ns" % (t / 1e-9), t) for t in ts]
        value = lambda r, t: at(tab["time"], tab[r], t)
    msgs, swings, vector, text = [], {}, [], []
    for (bits, chk), (where, tsm) in zip(rows, samples):
        v = {r: value(r, tsm) for r in outs}
        ob = "".join(measure.bit(v[r], b.vdd - b.sw / 2 if r[-2:] in ("_P", "_N") else b.vdd / 2)
                     for r in outs)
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
                            % (cell.name, corner, s, v[s], where.strip()))
    write_atomic(os.path.join(wd, "table.txt"),
                 "# time  inputs %s  outputs %s  (sampled from SPICE)\n" %
                 (" ".join(rails(cell.inputs)), " ".join(outs)) + "\n".join(text) + "\n")
    _, bad = model.run(cell, os.path.join(wd, "model"), vector)
    if bad:
        msgs.append("%s %s: the Verilog model differs from the extracted netlist in %d of %d "
                    "compared rows (see %s)" % (cell.name, corner, bad,
                                                sum(1 for _, c in rows if c),
                                                os.path.join(wd, "model", "model.log")))
    lf = model.logic_failures(cell, os.path.join(wd, "logic"))
    msgs += ["%s: the Verilog model differs from the logic of %s: %s" % (cell.name, cell.view, m)
             for m in lf]
    for s, d in swings.items():
        if d < SWING_MIN * b.sw:
            msgs.append("%s %s: output %s swing %.4f V below %.0f %% of the stated %.4f V" %
                        (cell.name, corner, s, d, 100 * SWING_MIN, b.sw))
    xf = model.x_failures(cell, os.path.join(wd, "xtest"))
    msgs += ["%s: model X test: %s" % (cell.name, m) for m in xf]
    rl = rails_check(cell, tech.rail_nets())
    msgs += rl
    res = {"cell": cell.name, "corner": corner, "rows": len(rows),
           "row_ns": t_row and t_row / 1e-9,
           "mismatches": bad, "logic_failures": len(lf),
           "rails_continuous": not rl,
           "swing_v": swings, "swing_target_v": b.sw, "x_failures": len(xf),
           "pass": not msgs, "seconds": round(time.monotonic() - t0, 2)}
    write_atomic(os.path.join(wd, "result.json"), json.dumps(res, indent=1) + "\n")
    print("check %s %s: %d rows (%s), %d mismatches, swing %s (target %.4f V), %s, %.1f s" % (
        cell.name, corner, len(rows), "DC" if t_row is None else "%.0f ns each" % (t_row / 1e-9),
        bad, " ".join("%s=%.4f" % kv for kv in swings.items()) or "-", b.sw,
        "pass" if not msgs else "FAIL", res["seconds"]))
    return msgs, bad


def dc_test(cell, tech, corner, netlist, bias, wd):
    """Cells without logic.  Passive (fill, tap): each supply and bias net
    at its own voltage (power VDD, ground 0, the bias nets spread between);
    no source may deliver more than 1 nA.  Bias cell: its bias outputs
    within 10 mV of the schematic bias.  Both: every supply and bias net
    continuous across the cell.  Returns (failures, result)."""
    t0 = time.monotonic()
    vdd = tech.vdd_at(corner)
    ports = subckt_ports(netlist, cell.name)
    if set(ports) != set(cell.pins):
        raise CharError("%s: ports %s differ from the pins %s of %s" % (netlist, ports,
                                                                    cell.pins, cell.view))
    deck = tech.spice_header(corner, "dc %s %s" % (cell.name, corner)) + [
        ".include %s" % os.path.abspath(netlist)]
    msgs = []
    nb = len(tech.bias_nets)
    if cell.kind == "passive":
        volts = {tech.power: vdd, tech.ground: 0.0}
        volts.update({n: vdd * (k + 1) / (nb + 1) for k, n in enumerate(tech.bias_nets)})
        deck += ["V%s n%s 0 %g" % (p, p, volts[p]) for p in ports]
        deck.append("X1 %s %s" % (" ".join("n" + p for p in ports), cell.name))
        t = run_ngspice(wd, "dc", deck, ["op"], [(p, "i(V%s)" % p) for p in ports])
        cur = {p: t[p][0] for p in ports}
        for p, i in cur.items():
            if abs(i) > LEAK_MAX:
                msgs.append("%s %s: %.3g A flows from %s: a current path between rails" %
                            (cell.name, corner, i, p))
        res = {"currents_a": cur, "limit_a": LEAK_MAX}
        summary = "max |I| %.3g A (limit %.0e A)" % (max(abs(i) for i in cur.values()), LEAK_MAX)
    else:
        nets = [n.lower() for n in tech.bias_nets]
        deck += ["VDD vdd 0 %g" % vdd,
                 "X1 %s %s" % (" ".join({tech.power: "vdd", tech.ground: "0"}.get(p, p.lower())
                                        for p in ports), cell.name)]
        t = run_ngspice(wd, "dc", deck, ["op"], [(n, "v(%s)" % n) for n in nets] +
                        [("i", "-i(VDD)")])
        res = {n: t[n][0] for n in nets}
        res.update(ref=bias, window_v=BIAS_WINDOW, i_a=t["i"][0])
        for k in nets:
            if abs(res[k] - bias[k]) > BIAS_WINDOW:
                msgs.append("%s %s: %s = %.4f V, outside %.4f +- %.3f V" %
                            (cell.name, corner, k, res[k], bias[k], BIAS_WINDOW))
        summary = "%s (ref %s)" % (" ".join("%s %.4f" % (k, res[k]) for k in nets),
                                   " ".join("%.4f" % bias[k] for k in nets))
    rl = rails_check(cell, tech.rail_nets())
    msgs += rl
    summary += ", rails %s" % ("continuous" if not rl else "BROKEN")
    res.update(cell=cell.name, corner=corner, kind=cell.kind, rails_continuous=not rl,
               **{"pass": not msgs}, seconds=round(time.monotonic() - t0, 2))
    write_atomic(os.path.join(wd, "result.json"), json.dumps(res, indent=1) + "\n")
    print("dc %s %s: %s, %s" % (cell.name, corner, summary, "pass" if not msgs else "FAIL"))
    return msgs, res
