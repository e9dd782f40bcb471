#!/usr/bin/env python3
"""Liberty files and datasheets of the PEMSYN library, written from the
characterization data (char/data/<cell>.<corner>.json, made by
`make char-all`), the cell views (signals, class, logic, area) and the
process view (corners, supplies).  Deterministic: the same data gives the
same bytes.

  views.py liberty   --corner C --data DIR --build B --tech F --out FILE CELL...
  views.py datasheet --data DIR --build B --tech F --out FILE CELL

Differential pins appear as their two rails, A_P and A_N, each a Liberty
pin of its own; docs/characterization.md says how."""
import argparse
import os
import sys

import logic
from common import CharError, Cell, Tech, read_json, rails, write_atomic
from stimulus import NOM_LOAD            # the toggle bench's load, at every drive

THRESH = ("input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
          "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
          "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_rise : 80;",
          "slew_lower_threshold_pct_fall : 20;", "slew_upper_threshold_pct_fall : 80;",
          "slew_derate_from_library : 1;")


def load(data_dir, cell, corner, tech):
    """The data of a cell at a corner, which must have been measured on the
    cell and at the corner the views now state (else: make char-all): the
    full tables at a Liberty corner, the summary at the others."""
    path = os.path.join(data_dir, "%s.%s.json" % (cell.name, corner))
    if not os.path.isfile(path):
        raise CharError("%s: missing; run `make char-all` to characterize %s" % (path, cell.name))
    d = read_json(path)
    for k in ("cell", "corner", "kind", "area_um2", "vdd", "temp_c", "model_lib"):
        if k not in d:
            raise CharError("%s: no %s" % (path, k))
    if d["cell"] != cell.name or d["corner"] != corner:
        raise CharError("%s: holds %s %s, not %s %s" % (path, d["cell"], d["corner"], cell.name,
                                                        corner))
    if d["kind"] not in ("passive", "bias"):
        keys = ("arcs", "slews_ps", "loads_ff", "nominal", "i_mean_ua", "i_pp_ua",
                "swing_slow_v", "bias", "inputs", "outputs")
        if corner not in tech.summary_corners:
            keys += ("pin_cap_ff", "toggle_ghz")
        for k in keys:
            if k not in d:
                raise CharError("%s: no %s" % (path, k))
    lib, temp, vdd = tech.corner(corner)
    stated = {"kind": cell.kind, "model_lib": lib, "temp_c": temp, "vdd": vdd,
              "area_um2": round(cell.area, 4)}
    if cell.kind not in ("passive", "bias"):
        stated.update(seq_kind=cell.seq, inputs=[list(s) for s in cell.inputs],
                      outputs=[list(s) for s in cell.outputs])
    if cell.kind == "combinational":
        stated["truth"] = [[list(k), v] for k, v in sorted(cell.truth().items())]
    for k, v in stated.items():
        if d.get(k) != v:
            raise CharError("%s: %s is %r, but %s and %s state %r; run `make char-all`" % (
                path, k, d.get(k), cell.view, tech.path, v))
    d["_path"] = path
    return d


def num(v):
    return "%.6g" % v


def flip(rail):
    return rail.endswith("_N")


def function(cell, rail):
    """Liberty function of an output rail from the view's logic: over the
    input P rails and CMOS pins; an N rail is the negation.  Written as the
    sum of the products of its truth table."""
    sig = rail[:-2] if rail[-2:] in ("_P", "_N") and dict(cell.outputs).get(rail[:-2]) == "diff" \
        else rail
    rows = logic.truth(cell.logic[sig], [s for s, _ in cell.inputs])
    if flip(rail) and sig != rail:
        rows = [(c, 1 - v) for c, v in rows]
    return logic.sum_of_products(rows, [s + "_P" if t == "diff" else s for s, t in cell.inputs])


def table(name, tmpl, vals, scale):
    # four significant digits: 0.1 ps on a 100 ps delay, far below what the
    # benches resolve, and it keeps each Liberty file under 1 MiB
    rows = ", \\\n".join('"%s"' % ", ".join("%.4g" % (v * scale) for v in row) for row in vals)
    return ["%s (%s) {" % (name, tmpl), "  values ( \\", rows + " );", "}"]


def indent(lines, n):
    return [" " * n + l for l in lines]


def liberty(corner, data_dir, build, tech, names):
    lib, temp, vdd = tech.corner(corner)
    cells = [Cell(build, c, tech) for c in names]
    ds = [(c, load(data_dir, c, corner, tech)) for c in cells]
    gates = [d for _, d in ds if d["kind"] not in ("passive", "bias")]
    if not gates:
        raise CharError("%s: no logic cell to take the table axes from" % data_dir)
    slews = gates[0]["slews_ps"]
    for d in gates:
        if d["slews_ps"] != slews:
            raise CharError("%s: input transition axis differs from %s" % (d["_path"],
                                                                           gates[0]["_path"]))
    # One template a load axis (the loads scale with the drive), named by
    # its size and largest load.
    axes = sorted({tuple(d["loads_ff"]) for d in gates}, key=lambda a: (a[-1], a))
    suffix = {a: "%dx%d_%sff" % (len(slews), len(a), num(a[-1])) for a in axes}
    idx1 = ", ".join(num(s * 1e-3) for s in slews)
    # the library and its operating conditions are named as the kit's
    # sg13g2_stdcell_<corner> are, so a flow picks ours by the same name
    # of the cells' one slice height (each height has its library)
    heights = {c.half_rows for c in cells}
    if len(heights) != 1:
        raise CharError("cells of %s slice heights in one library: %s" % (
            len(heights), " ".join(c.name for c in cells)))
    cond = tech.library(corner, tech.heights[heights.pop()])
    out = ["/* PEMSYN MCML standard cells, IHP SG13G2, corner %s (%s, %.2f V, %g C)." %
           (corner, lib, vdd, temp),
           " * Written by char/views.py from char/data; regenerate with `make char-all`.",
           " * Differential signals are two pins, X_P and X_N; see docs/characterization.md.",
           " * Supply current is constant: cell_leakage_power is VDD x that current, and",
           " * internal_power holds the energy of a transition above it. */",
           "library (%s) {" % cond]
    body = ["delay_model : table_lookup;", "technology (cmos);",
            'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1uA";',
            'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1nW";',
            "capacitive_load_unit (1, pf);",
            "nom_process : 1;", "nom_temperature : %s;" % num(temp),
            "nom_voltage : %s;" % num(vdd),
            "voltage_map (%s, %s);" % (tech.power, num(vdd)), "voltage_map (%s, 0);" % tech.ground,
            "operating_conditions (%s) {" % cond,
            "  process : 1;", "  temperature : %s;" % num(temp), "  voltage : %s;" % num(vdd),
            "}", "default_operating_conditions : %s;" % cond] + list(THRESH) + [
            "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
            "default_inout_pin_cap : 0;", "default_input_pin_cap : 0;",
            "default_output_pin_cap : 0;", "default_leakage_power_density : 0;",
            "default_max_transition : %s;" % num(slews[-1] * 1e-3)]
    for a in axes:
        idx2 = ", ".join(num(c * 1e-3) for c in a)
        body += ["lu_table_template (pemsyn_delay_%s) {" % suffix[a],
                 "  variable_1 : input_net_transition;",
                 "  variable_2 : total_output_net_capacitance;",
                 '  index_1 ("%s");' % idx1, '  index_2 ("%s");' % idx2, "}",
                 "power_lut_template (pemsyn_energy_%s) {" % suffix[a],
                 "  variable_1 : input_transition_time;",
                 "  variable_2 : total_output_net_capacitance;",
                 '  index_1 ("%s");' % idx1, '  index_2 ("%s");' % idx2, "}"]
    for c, d in ds:
        n = suffix.get(tuple(d.get("loads_ff", ())))
        body += cell_group(c, d, n, tech, slews[-1])
    return "\n".join(out + indent(body, 2) + ["}", ""])


def max_capacitance(d, signal, max_tran_ps):
    """The largest load (fF) an output may drive: where its slower
    transition, with an input of the nominal transition on any arc into it,
    reaches the library's maximum transition, interpolated between table
    loads; the whole axis if it never does. The nominal input, not the
    slowest: a limit is for the loads a designer hangs on a typical net. An
    output over the maximum at the smallest load gets that load."""
    loads, si = d["loads_ff"], d["slews_ps"].index(d["nominal"]["slew_ps"])
    worst = [max(arc[k][si][li] for arc in d["arcs"] if arc["to"] == signal
                 for k in ("rise_tran", "fall_tran"))
             for li in range(len(loads))]
    if worst[0] > max_tran_ps:
        # too slow at any load (reports/unmet.md lists these outputs): the
        # smallest characterized load is all a block may hang on it
        return loads[0]
    for i in range(1, len(loads)):
        if worst[i] > max_tran_ps:
            f = (max_tran_ps - worst[i - 1]) / (worst[i] - worst[i - 1])
            return loads[i - 1] + f * (loads[i] - loads[i - 1])
    return loads[-1]


def cell_group(cell, d, n, tech, max_tran_ps):
    vdd = d["vdd"]
    pg = ["pg_pin (%s) {" % tech.power, "  pg_type : primary_power;",
          "  voltage_name : %s;" % tech.power, "}",
          "pg_pin (%s) {" % tech.ground, "  pg_type : primary_ground;",
          "  voltage_name : %s;" % tech.ground, "}"]
    related = ["related_power_pin : %s;" % tech.power, "related_ground_pin : %s;" % tech.ground]
    if cell.kind in ("passive", "bias"):
        body = ["area : %s;" % num(cell.area), "dont_touch : true;", "dont_use : true;",
                "cell_leakage_power : 0;"] + pg
        return ["cell (%s) {" % cell.name] + indent(body, 2) + ["}"]
    body = ["area : %s;" % num(cell.area),
            "cell_leakage_power : %s;" % num(vdd * d["i_mean_ua"] * 1e3)] + pg
    if cell.seq:
        # the state's next value: Q's logic (the data input) over P rails
        ck, dp = cell.clock + "_P", cell.data + "_P"
        body += (['ff (IQ, IQN) {', '  clocked_on : "%s";' % ck, '  next_state : "%s";' % dp, "}"]
                 if cell.seq == "flipflop" else
                 ['latch (IQ, IQN) {', '  enable : "%s";' % ck, '  data_in : "%s";' % dp, "}"])
    for s, t in cell.inputs:
        for r in rails([(s, t)]):
            cap = d["pin_cap_ff"][r] * 1e-3
            p = ["direction : input;", "capacitance : %s;" % num(cap)] + related
            if s == cell.clock:
                p.append("clock : true;")
            if s == cell.data:
                p += constraints(cell, d, r)
            body += ["pin (%s) {" % r] + indent(p, 2) + ["}"]
    types = dict(cell.inputs)
    for s, t in cell.outputs:
        for r in rails([(s, t)]):
            p = ["direction : output;",
                 "max_capacitance : %s;" % num(round(max_capacitance(d, s, max_tran_ps), 3) * 1e-3)]
            p += related
            if cell.seq:
                p.append('function : "%s";' % ("IQN" if flip(r) else "IQ"))
            else:
                p.append('function : "%s";' % function(cell, r))
            for arc in d["arcs"]:
                if arc["to"] != s:
                    continue
                for ir in rails([(arc["from"], types[arc["from"]])]):
                    p += timing(arc, r, ir, n) + power(arc, r, ir, n)
            body += ["pin (%s) {" % r] + indent(p, 2) + ["}"]
    return ["cell (%s) {" % cell.name] + indent(body, 2) + ["}"]


def rail_tables(arc, out_rail, key):
    """Rise and fall tables of an output rail: the N rail rises when the
    signal falls."""
    r, f = arc["rise_" + key], arc["fall_" + key]
    return (f, r) if flip(out_rail) else (r, f)


def timing(arc, out_rail, in_rail, n):
    inv = flip(out_rail) != flip(in_rail)
    if arc["type"] == "rising_edge":
        # the N rail of the clock falls at the signal's rising edge
        head = ["timing_type : %s;" % ("falling_edge" if flip(in_rail) else "rising_edge")]
    else:
        sense = arc["sense"]
        if inv and sense != "non_unate":
            sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
        head = ["timing_sense : %s;" % sense, "timing_type : combinational;"]
    dr, df = rail_tables(arc, out_rail, "delay")
    tr, tf = rail_tables(arc, out_rail, "tran")
    t = ['related_pin : "%s";' % in_rail] + head
    for name, vals in (("cell_rise", dr), ("rise_transition", tr), ("cell_fall", df),
                       ("fall_transition", tf)):
        t += table(name, "pemsyn_delay_" + n, vals, 1e-3)
    return ["timing () {"] + indent(t, 2) + ["}"]


def power(arc, out_rail, in_rail, n):
    er, ef = rail_tables(arc, out_rail, "energy")
    p = ['related_pin : "%s";' % in_rail]
    p += table("rise_power", "pemsyn_energy_" + n, er, 1e-3)
    p += table("fall_power", "pemsyn_energy_" + n, ef, 1e-3)
    return ["internal_power () {"] + indent(p, 2) + ["}"]


def constraints(cell, d, d_rail):
    """Setup and hold of a data rail against both clock rails.  A latch
    closes on the falling clock, a flip-flop on the rising one; the clock's
    N rail moves the other way, and the data's N rail rises when D falls."""
    c = d["constraints"]
    close_fall = cell.seq == "latch"
    out = []
    for ck in rails([(cell.clock, dict(cell.inputs)[cell.clock])]):
        falling = close_fall != flip(ck)
        for what in ("setup", "hold"):
            rise, fall = c["%s_rise_ps" % what], c["%s_fall_ps" % what]
            if flip(d_rail):
                rise, fall = fall, rise
            t = ['related_pin : "%s";' % ck,
                 "timing_type : %s_%s;" % (what, "falling" if falling else "rising"),
                 "rise_constraint (scalar) {", '  values ("%s");' % num(rise * 1e-3), "}",
                 "fall_constraint (scalar) {", '  values ("%s");' % num(fall * 1e-3), "}"]
            out += ["timing () {"] + indent(t, 2) + ["}"]
    return out


# ---------------------------------------------------------------- datasheet

def fmt(v, unit, nd=3):
    return ("%%.%dg %%s" % nd) % (v, unit)


def describe(cell):
    """The function as the cell view states it."""
    if cell.kind == "passive":
        return "no devices; fill or tap slice"
    if cell.kind == "bias":
        return "bias cell"
    q = cell.outputs[0][0]
    if cell.seq == "flipflop":
        return "D flip-flop, %s takes %s at the rising edge of %s" % (q, cell.data, cell.clock)
    if cell.seq == "latch":
        return "D latch, transparent while %s is high" % cell.clock
    return "; ".join("%s = %s" % (o, cell.logic_text[o]) for o, _ in cell.outputs)


def table_head(cs):
    return ["| | %s |" % " | ".join(cs), "|---|%s" % ("---|" * len(cs))]


def conditions(d):
    return "%s, %.2f V, %g C" % (d["model_lib"], d["vdd"], d["temp_c"])


def datasheet(name, data_dir, build, tech):
    cell = Cell(build, name, tech)
    cs = tech.liberty_corners
    ds = {c: load(data_dir, cell, c, tech) for c in cs}
    sm = {c: load(data_dir, cell, c, tech) for c in tech.summary_corners}
    first = ds[cs[0]]
    if cell.kind in ("passive", "bias"):
        # the DC test is the whole measurement at every corner
        ds.update(sm)
        cs = list(ds)
    head = table_head(cs)
    L = ["# %s" % name, "",
         "Generated by `char/views.py` from `char/data/%s.{%s}.json` (`make char-all`); "
         "do not edit." % (name, ",".join(tech.model_corners)), "",
         "Function: %s. Area %s um2." % (describe(cell), num(cell.area)), "",
         "Measured on the layout extracted with parasitics (Magic: devices, coupling and ground C) in "
         "ngspice, inputs from ideal differential sources, Vn and Vp from the bias "
         "operating point of the corner (see `docs/characterization.md`).", ""]
    nets = [n.lower() for n in tech.bias_nets]
    bias_row = "| bias %s | %%s |" % " / ".join(n[0].upper() + n[1:] for n in nets)
    if cell.kind in ("passive", "bias"):
        L += ["## DC test", ""] + head + [
              "| corner | %s |" % " | ".join(conditions(d) for d in ds.values())]
        if cell.kind == "passive":
            L.append("| largest rail current, rails at VDD, 0, VDD/3, 2VDD/3 | %s |" % " | ".join(
                fmt(max(abs(i) for i in d["dc"]["currents_a"].values()), "A")
                for d in ds.values()))
            L.append("| limit | %s |" % " | ".join(fmt(d["dc"]["limit_a"], "A") for d in ds.values()))
        else:
            for k in nets:
                L.append("| %s (window) | %s |" % (k.upper(), " | ".join(
                    "%.4f V (%.4f +- %.3f)" % (d["dc"][k], d["dc"]["ref"][k], d["dc"]["window_v"])
                    for d in ds.values())))
        L.append("| result | %s |" % " | ".join("pass" if d["dc"]["pass"] else "FAIL"
                                               for d in ds.values()))
        return "\n".join(L) + "\n"
    nom = first["nominal"]
    mode = "divide-by-two clock" if cell.seq else "input"
    L += ["## Summary", ""] + head + [
          "| corner | %s |" % " | ".join(conditions(d) for d in ds.values()),
          bias_row % " | ".join(" / ".join("%.4f" % d["bias"][n] for n in nets) + " V"
                                for d in ds.values())]
    for o, t in cell.outputs:
        if t == "diff":
            L.append("| swing of %s, %s toggling at %g GHz (stated) | %s |" % (
                o, mode, first["swing_slow_ghz"], " | ".join(
                    "%.4f V (%.4f)" % (d["swing_slow_v"], d["swing_target_v"]) for d in ds.values())))
    L += ["| supply current, mean | %s |" % " | ".join(fmt(d["i_mean_ua"], "uA") for d in ds.values()),
          "| supply current ripple, peak-to-peak (%s toggling at 1 GHz, %d fF) | %s |" % (
              mode, NOM_LOAD, " | ".join(fmt(d["i_pp_ua"], "uA") for d in ds.values())),
          "| static power (VDD x mean current) | %s |" % " | ".join(
              fmt(d["vdd"] * d["i_mean_ua"], "uW") for d in ds.values()),
          "| maximum toggle rate (%s, %d fF, output >= 90 %% of swing) | %s |" % (
              mode, NOM_LOAD, " | ".join(
                  ("> " if d["toggle_at_limit"] else "") + fmt(d["toggle_ghz"], "GHz")
                  for d in ds.values()))]
    for r in sorted(rails(cell.inputs)):
        L.append("| input capacitance %s | %s |" % (r, " | ".join(
            fmt(d["pin_cap_ff"][r], "fF") for d in ds.values())))
    if cell.seq:
        edge = "%s %s" % (cell.clock, "falling" if cell.seq == "latch" else "rising")
        for k in ("setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps"):
            what, dedge, _ = k.split("_")
            L.append("| %s time, %s %s, to %s | %s |" % (what, cell.data, dedge + "s", edge,
                                                        " | ".join("%.1f ps" % d["constraints"][k]
                                                                   for d in ds.values())))
    # each corner's own smallest, nominal and largest load (the axes of a
    # corner's file are those of the char-all that measured it)
    cols = []
    for c, d in ds.items():
        loads = d["loads_ff"]
        si = d["slews_ps"].index(nom["slew_ps"])
        cols += [(c, si, i, loads[i]) for i in (0, loads.index(d["nominal"]["load_ff"]),
                                                len(loads) - 1)]
    L += ["", "## Propagation delay", "",
          "Input transition %d ps (20-80 %%); delay between the crossings of the rails of "
          "input and output; load on each output rail." % nom["slew_ps"], "",
          "| arc | output edge | %s |" % " | ".join("%s %s fF" % (c, num(l))
                                                     for c, _, _, l in cols),
          "|---|---|%s" % ("---|" * len(cols))]
    for k, arc in enumerate(first["arcs"]):
        for e in ("rise", "fall"):
            L.append("| %s | %s | %s |" % (arc_name(arc), e, " | ".join(
                "%.1f ps" % ds[c]["arcs"][k][e + "_delay"][si][i] for c, si, i, _ in cols)))
    return "\n".join(L + skewed(cell, first, sm, nets, bias_row, mode)) + "\n"


def arc_name(arc):
    return "%s -> %s%s" % (arc["from"], arc["to"], " (%s)" % arc["type"].replace("_", " ")
                           if arc["type"] != "combinational" else "")


def skewed(cell, ref, sm, nets, bias_row, mode):
    """The summary corners beside the first Liberty corner (ref): the
    summary's arc at the nominal point, the swing, the supply current."""
    if not sm:
        return []
    d0 = sm[next(iter(sm))]
    arc, slew, load = d0["arcs"][0], d0["slews_ps"][0], d0["loads_ff"][0]
    k = [(a["from"], a["to"]) for a in ref["arcs"]].index((arc["from"], arc["to"]))
    # ref's entry at the summary's point; none when ref's axes lack it
    at = (ref["slews_ps"].index(slew), ref["loads_ff"].index(load)) \
        if slew in ref["slews_ps"] and load in ref["loads_ff"] else None
    cols = [(ref["corner"], ref, ref["arcs"][k], at)] + [
        (c, d, d["arcs"][0], (0, 0)) for c, d in sm.items()]
    L = ["", "## Skewed corners", "",
         "The kit publishes no Liberty at %s; the cell is model-checked there after "
         "extraction (CI), and its first arc is measured at the nominal point, %d ps and %s fF, "
         "beside %s%s." % (" and ".join(sm), slew, num(load), ref["corner"],
                           "" if at else " (whose table, measured on other load axes, has no "
                           "entry at that load: `make char-all`)"), ""]
    L += table_head([c for c, *_ in cols])
    L += ["| corner | %s |" % " | ".join(conditions(d) for _, d, *_ in cols),
          bias_row % " | ".join(" / ".join("%.4f" % d["bias"][n] for n in nets) + " V"
                                for _, d, *_ in cols)]
    for o, t in cell.outputs:
        if t == "diff":
            L.append("| swing of %s, %s toggling at %g GHz (stated) | %s |" % (
                o, mode, ref["swing_slow_ghz"], " | ".join(
                    "%.4f V (%.4f)" % (d["swing_slow_v"], d["swing_target_v"])
                    for _, d, *_ in cols)))
    L.append("| supply current, mean | %s |" % " | ".join(fmt(d["i_mean_ua"], "uA")
                                                        for _, d, *_ in cols))
    for key, what in (("delay", "delay"), ("tran", "transition")):
        L.append("| %s %s, rise / fall | %s |" % (arc_name(arc), what, " | ".join(
            "%.1f / %.1f ps" % (a["rise_" + key][ij[0]][ij[1]], a["fall_" + key][ij[0]][ij[1]])
            if ij else "-" for _, _, a, ij in cols)))
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=("liberty", "datasheet"))
    ap.add_argument("--corner")
    ap.add_argument("--data", required=True)
    ap.add_argument("--build", required=True, help="build folder with the cell views")
    ap.add_argument("--tech", required=True, help="the process view, build/tech.json")
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_intermixed_args()
    try:
        tech = Tech(a.tech)
        if a.what == "liberty":
            if not a.corner:
                ap.error("--corner is needed")
            tech.corner(a.corner)
            text = liberty(a.corner, a.data, a.build, tech, a.cells)
        else:
            if len(a.cells) != 1:
                ap.error("one cell a datasheet")
            text = datasheet(a.cells[0], a.data, a.build, tech)
    except CharError as e:
        print("char: error: %s" % e, file=sys.stderr)
        return 2
    write_atomic(a.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
