"""How far apart may tap columns stand? (docs/block.md, Taps)

Between two tap columns a row's VN and VP reach each cell along the Metal3
bias tracks only. They carry no DC current (gates), but every switching
cell kicks charge into them through its tail's and loads' gate-drain
capacitance, and the track's resistance lets the kick stand on the far
cells' bias. The bench: one row segment between two taps, filled with the
densest bias load of the library (level-1 X8 buffers, the most tail and
load gate per um of row), every cell switching at once on one input (as a
clock tree does), each rail loaded with 10 fF; VN and VP come from the bias
cell (spice/mcml_bias.sp) at both ends of the segment (a tap column: its
Metal4 straps are short and wide next to the tracks); between the cells the
tracks are resistors of the kit's Metal3 sheet resistance (Magic's
extraction table) over the track width (the tap's LEF). Measured at tt: the
delay of the cell in the middle against the cell next to a tap, and the
peak swing of VN and VP there, for segments of 2 to 64 cells.

The largest pitch keeps the middle cell's delay within 1 % of the cell
beside the tap.

usage: python3 block/tap_pitch.py --build build --tech build/tech.json --sizes tech/sizes.json --out build/block/tap_pitch.json
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import common  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SPICE = os.path.join(HERE, "..", "spice")
LOAD_FF = 10.0
EDGE_PS = 50.0
PERIOD_NS = 4.0


def metal3_sheet():
    """Metal3 sheet resistance, ohm/square, from Magic's extraction table (mOhm)."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic",
                        "ihp-sg13g2-extract.tech")
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*resist\s+\(allm3\)/metal3\s+(\d+)", line)
            if m:
                return int(m.group(1)) / 1000.0, path
    sys.exit(f"tap_pitch: {path}: no Metal3 sheet resistance")


def track_width(build):
    """Width of the VN track on Metal3 in the tap's LEF (um)."""
    path = os.path.join(build, "cells", "mcml_tap", "mcml_tap.lef")
    text = open(path).read()
    pin = text.split("PIN VN", 1)[1].split("END VN", 1)[0]
    m3 = pin.split("LAYER Metal3", 1)[1].split("LAYER", 1)[0]
    x0, y0, x1, y1 = map(float, re.search(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", m3).groups())
    return y1 - y0, path


def deck(tech, sz, n, r_seg, vdd, swing):
    l1 = sz["levels"]["1"]["X8"]
    t, p, ld = l1["tail"], l1["pair"][0], l1["load"]
    params = (f"wt={t['wf']}u nt={t['nf']} lt={t['l']}u w1={p['wf']}u n1={p['nf']} l1={p['l']}u "
              f"wl={ld['wf']}u nl={ld['nf']} ll={ld['l']}u")
    lines = tech.spice_header("tt", f"tap pitch: {n} X8 buffers between two taps")
    lines += [f".include {os.path.abspath(os.path.join(SPICE, 'mcml_cells.sp'))}",
              f".include {os.path.abspath(os.path.join(SPICE, 'mcml_bias.sp'))}",
              f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
              "XB VDD VSS vn0 vp0 mcml_bias",
              # input pair: high VDD, low VDD - swing, 50 ps edges, all cells at once
              f"VA A 0 PULSE({vdd - swing} {vdd} 1n {EDGE_PS}p {EDGE_PS}p {PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
              f"VAN AN 0 PULSE({vdd} {vdd - swing} 1n {EDGE_PS}p {EDGE_PS}p {PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)"]
    # track nodes vn_i, vp_i at cell i; half a segment from each tap to the end cells
    for net in ("vn", "vp"):
        lines.append(f"R{net}a {net}0 {net}_1 {r_seg / 2}")
        for i in range(1, n):
            lines.append(f"R{net}{i} {net}_{i} {net}_{i + 1} {r_seg}")
        lines.append(f"R{net}b {net}_{n} {net}0 {r_seg / 2}")
    for i in range(1, n + 1):
        lines.append(f"XC{i} A AN y{i} yn{i} VDD VSS vn_{i} vp_{i} mcml_l1 {params}")
        lines += [f"CY{i} y{i} 0 {LOAD_FF}f", f"CYN{i} yn{i} 0 {LOAD_FF}f"]
    return lines


def delays(table, cell, t_from):
    """Input-to-output delays (ps) of a cell: each crossing of y - yn after each input edge."""
    t = table["t"]
    a = table["a"]
    y = table[f"d{cell}"]
    out = []
    for k in range(1, len(t)):
        if t[k] < t_from:
            continue
        if (a[k - 1] < 0) != (a[k] < 0):
            ta = t[k - 1] + (t[k] - t[k - 1]) * (0 - a[k - 1]) / (a[k] - a[k - 1])
            for j in range(k, len(t)):
                if (y[j - 1] < 0) != (y[j] < 0):
                    out.append((t[j - 1] + (t[j] - t[j - 1]) * (0 - y[j - 1]) / (y[j] - y[j - 1]) - ta) * 1e12)
                    break
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", required=True)
    ap.add_argument("--tech", required=True)
    ap.add_argument("--sizes", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    tech = common.Tech(a.tech)
    sz = common.read_json(a.sizes)
    rs, rs_src = metal3_sheet()
    tw, tw_src = track_width(a.build)
    view = common.read_json(os.path.join(a.build, "cells", "mcml_buf_x8", "mcml_buf_x8.json"))
    site = common.read_json(os.path.join(a.build, "tech.json"))["slice"]
    site_um = site["col_pitch_nm"] * site["site_columns"] / 1000.0
    w = view["width_nm"] / 1000.0
    r_seg = rs * w / tw
    vdd = tech.vdd_at("tt")
    swing = tech.swing_at("tt")
    work = os.path.join(os.path.dirname(os.path.abspath(a.out)), "tap_pitch")
    rows = []
    for n in (2, 4, 8, 16, 32, 64):
        mid = (n + 1) // 2
        vec = [("t", "time"), ("a", "v(a)-v(an)"), ("d1", "v(y1)-v(yn1)"), (f"d{mid}", f"v(y{mid})-v(yn{mid})"),
               ("vn_mid", f"v(vn_{mid})"), ("vp_mid", f"v(vp_{mid})"), ("vn_end", "v(vn_1)"), ("vp_end", "v(vp_1)")]
        tab = common.run_ngspice(work, f"pitch_{n}", deck(tech, sz, n, r_seg, vdd, swing),
                                 [f"tran 1p {1 + 3 * PERIOD_NS}n 0 1p"], vec)
        settle = (1 + PERIOD_NS) * 1e-9  # the first period lets the bias settle
        d_end = delays(tab, 1, settle)
        d_mid = delays(tab, mid, settle)
        if not d_end or len(d_end) != len(d_mid):
            sys.exit(f"tap_pitch: {n} cells: no delay measured (see {work}/pitch_{n}.log)")
        worst = max(abs(m - e) / e for m, e in zip(d_mid, d_end))
        idx = [k for k, t in enumerate(tab["t"]) if t >= settle]
        dvn = max(tab["vn_mid"][k] for k in idx) - min(tab["vn_mid"][k] for k in idx)
        dvp = max(tab["vp_mid"][k] for k in idx) - min(tab["vp_mid"][k] for k in idx)
        rows.append({"cells": n, "pitch_um": round(n * w, 2), "pitch_sites": round(n * w / site_um),
                     "track_ohm": round(n * r_seg, 1), "delay_end_ps": round(sum(d_end) / len(d_end), 2),
                     "delay_mid_ps": round(sum(d_mid) / len(d_mid), 2), "delay_change": round(worst, 5),
                     "vn_pp_mv": round(dvn * 1000, 2), "vp_pp_mv": round(dvp * 1000, 2)})
        print(f"tap_pitch: {n:3d} cells, {n * w:8.1f} um, track {n * r_seg:7.1f} ohm: "
              f"delay {rows[-1]['delay_end_ps']} ps by a tap, {rows[-1]['delay_mid_ps']} ps mid "
              f"({100 * worst:.2f} %), VN {rows[-1]['vn_pp_mv']} mV pp, VP {rows[-1]['vp_pp_mv']} mV pp mid")
    ok = [r for r in rows if r["delay_change"] <= 0.01]
    result = {"metal3_ohm_sq": rs, "metal3_source": rs_src, "track_um": tw, "track_source": tw_src,
              "cell": "mcml_buf_x8", "cell_um": w, "load_ff": LOAD_FF, "edge_ps": EDGE_PS, "corner": "tt",
              "rows": rows, "max_pitch_sites": ok[-1]["pitch_sites"] if ok else None}
    common.write_atomic(a.out, json.dumps(result, indent=1) + "\n")
    print(f"tap_pitch: largest pitch within 1 % delay: {result['max_pitch_sites']} sites; {a.out}")


if __name__ == "__main__":
    main()
