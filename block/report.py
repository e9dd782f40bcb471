"""The block report (reports/block.md is a copy of a run worth keeping):
area, cells, routing, the kit DRC and LVS verdicts, every pair and each
stage's run time, from what the physical flow wrote into the build folder.

usage: python3 block/report.py --blk build/block --times build/times --out build/block/report.md
"""
import argparse
import json
import os
import sys

STAGES = [("block-pnr", "OpenROAD: floorplan, taps, grid, placement, fill, routing"),
          ("block-merge", "KLayout: DEF + cell GDS -> block GDS"),
          ("block-drc-kit", "kit DRC (deep, no density)"),
          ("block-lvs-kit", "kit LVS (deep)"),
          ("block-pairs", "pair lengths and spacings"),
          ("block-extract", "Magic: extraction of the routed block"),
          ("block-spice", "ngspice at tt from power-up, against Icarus")]


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        sys.exit(f"report: {path}: cannot read: {e.strerror}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--blk", required=True)
    ap.add_argument("--times", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    pnr = json.loads(read(os.path.join(a.blk, "pnr", "pnr.json")))
    pairs = json.loads(read(os.path.join(a.blk, "pairs.json")))
    drc = read(os.path.join(a.blk, "drc", "pemsyn_demo.errors")).split("\n")[0].strip()
    lvs = read(os.path.join(a.blk, "lvs", "result")).split("\n")[0].strip()
    wl = {}
    for line in read(os.path.join(a.blk, "pnr", "wirelength.csv")).splitlines()[1:]:
        w = line.split()
        wl[w[1]] = float(w[2])
    cells = pnr["cells"]
    logic = {k: v for k, v in cells.items() if "fill" not in k and k != "mcml_tap"}
    L = ["# The demonstrator, placed and routed", "",
         "Written by `make block-report` (block/report.py) from the last `make block-pnr`;",
         "the flow is described in `docs/block.md`.", "",
         "| figure | value |", "|---|---|",
         f"| die | {pnr['die_um'][0]:.2f} x {pnr['die_um'][1]:.2f} um = {pnr['die_um'][0] * pnr['die_um'][1]:.0f} um2 |",
         f"| core (rows) | {pnr['core_um'][0]:.2f} x {pnr['core_um'][1]:.2f} um |",
         f"| rows | {pnr['rows']['mcml']} MCML, {pnr['rows']['kit']} kit, gap {pnr['rows']['gap_kit_rows']} kit rows |",
         f"| utilisation of the rows (cells and taps, fill excluded) | {pnr['utilisation']:.3f} |",
         f"| cells (logic, bias, converters, kit) | {sum(logic.values())} |",
         f"| taps | {pnr['taps']}, columns every {pnr['tap_pitch_um']:.2f} um |",
         f"| fill cells | {sum(v for k, v in cells.items() if 'fill' in k)} |",
         f"| signal nets routed | {len(wl)} |",
         f"| routed wire length | {sum(wl.values()):.0f} um |",
         f"| routing violations | {pnr['routing_violations']} |",
         f"| kit DRC (no density) | {drc} violations |",
         f"| kit LVS (deep) | {lvs} |"]
    sp_path = os.path.join(a.blk, "spice", "result.json")
    if os.path.exists(sp_path):
        sp = json.loads(read(sp_path))
        n = len(sp["cycles"])
        L.append(f"| extracted block in ngspice (tt, {sp['period_ns']:g} ns clock) against Icarus | "
                 f"{n - sp['mismatched_cycles']} of {n} clock edges match ({sp['known_bits']} known bits); "
                 f"supply current {sp['supply_ma']:.2f} mA |")
    st = [p for p in pairs if "storage" in p]
    under = [p for p in st if not p["storage"]["ok"]]
    ratios = [p["ratio"] for p in pairs]
    L += [f"| pairs | {len(pairs)}; P/N length ratio {min(ratios):.2f} to {max(ratios):.2f} |",
          f"| storage pairs at or above the separation (in the plane) | {len(st) - len(under)} of {len(st)} |",
          "", "## Cells", "", "| cell | count |", "|---|---|"]
    L += [f"| {k} | {v} |" for k, v in sorted(cells.items())]
    L += ["", "## Run times", "", "| stage | what | s |", "|---|---|---|"]
    for stage, what in STAGES:
        path = os.path.join(a.times, stage + ".tsv")
        t = read(path).split("\t")[2] if os.path.exists(path) else "-"
        L.append(f"| {stage} | {what} | {t} |")
    L += ["", "OpenROAD's own steps (s): " + ", ".join(f"{k} {v:.1f}" for k, v in pnr["times_s"].items()), ""]
    L += ["## Pairs", "",
          "Length in um (P, N), their ratio, layers used (P; N), least spacing between the two",
          "rails' routed shapes on each metal and in the plane of all metals (0: they cross).",
          "Storage pairs carry the rule (docs/slice.md) and whether they keep it.", "",
          "| pair | P | N | ratio | layers | least spacing per metal (um) | in the plane (um) | storage |",
          "|---|---|---|---|---|---|---|---|"]
    for p in pairs:
        sp = ", ".join(f"{m[5:]}: {v:.2f}" for m, v in p["min_space_um"].items()) or "-"
        lay = "; ".join(",".join(m[5:] for m in side) for side in p["layers"])
        s = p.get("storage")
        s_txt = f"{'ok' if s['ok'] else 'UNDER'} {s['min_um']:.2f}" if s else ""
        plane = "-" if p["plane_um"] is None else f"{p['plane_um']:.2f}"
        L.append(f"| {p['pair']} | {p['length_um'][0]:.1f} | {p['length_um'][1]:.1f} | {p['ratio']:.2f} | {lay} | "
                 f"{sp} | {plane} | {s_txt} |")
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, a.out)
    print(f"report: {a.out}")


if __name__ == "__main__":
    main()
