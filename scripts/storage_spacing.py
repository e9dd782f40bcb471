"""Measure the spacing between the complementary storage rails of every
latch and flip-flop from its GDS, and fail below the library rule.

The rule (docs/slice.md, "Storage-node separation"): the two rails of a
storage node keep `min_nm` (from the cell view) apart over every shape of
both nets: on each metal pemsyn draws on its own (Metal1 to Metal5), and on the
router's layers, Metal2, Metal3 and (one-row cells) Metal4, together in the plane (a crossing
is 0). Pin stubs and Via1 landings count like any other shape. The cell
view names the rails, the rule and a seed point on each rail; this script
traces each rail's net through the metal and via layers with klayout.db's
netlist extractor and measures what is there.

Run: klayout -zz -r scripts/storage_spacing.py -rd tech=build/tech.json -rd dir=build/cells [-rd only=CELL] [-rd out=FILE.json]
Prints the measured spacing per storage node (the closest layer and the
distance on every layer); exits 1 on any violation. `out` gets the same as
JSON (written whole or not at all).
"""
import glob
import json
import os
import sys
import tempfile

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "storage_spacing"
T = pv.Tech(tech)  # noqa: F821 (tech, dir from -rd)
# The metal stack pemsyn draws, bottom to top, each metal followed by the
# via above it; layer numbers from the process view.
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
METALS = [n for n in STACK if n.startswith("Metal")]
# The router's layers (docs/slice.md): their shapes are measured together in the plane.
ROUTING = ("Metal2", "Metal3", "Metal4")



def check(gds, rep):
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(rep["cell"])
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*T.layer(n)), n) for n in STACK}
    for n in STACK:
        l2n.connect(lay[n])
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()
    by_layer = {T.layer(n): n for n in STACK}
    results = []
    for rule in rep.get("storage", []):
        nets = []
        for rail, seed in zip(rule["rails"], rule["seeds"]):
            layer = by_layer.get(tuple(seed["layer"]))
            net = layer and l2n.probe_net(lay[layer], pya.DPoint(seed["x_nm"] / 1000, seed["y_nm"] / 1000))
            if net is None:
                raise SystemExit(f"{gds}: no net at the seed of {rail} ({seed})")
            nets.append(net)
        shapes = [{m: l2n.shapes_of_net(net, lay[m], True).merged() for m in METALS} for net in nets]
        probe = rule["min_nm"] * 10
        per = {m: pv.distance(shapes[0][m], shapes[1][m], probe) for m in METALS}
        plane = [sum((s[m] for m in ROUTING), pya.Region()).merged() for s in shapes]
        per["+".join(ROUTING)] = pv.distance(plane[0], plane[1], probe)
        found = {k: v for k, v in per.items() if v is not None}
        where = min(found, key=found.get) if found else None
        dist = found[where] if found else None
        ok = dist is None or dist >= rule["min_nm"]
        results.append({"rails": rule["rails"], "min_nm": rule["min_nm"], "distance_nm": dist,
                        "layer": where, "per_layer_nm": found, "ok": ok})
    return results


only = globals().get("only")
out = globals().get("out")
bad = 0
report = []
for path in sorted(glob.glob(os.path.join(dir, "*", "*.json"))):  # noqa: F821 (dir from -rd)
    with open(path) as f:
        rep = json.load(f)
    if not rep.get("storage") or (only and rep["cell"] != only):
        continue
    for r in check(path[: -len(".json")] + ".gds", rep):
        report.append(dict(r, cell=rep["cell"]))
        shown = "no nearby metal" if r["distance_nm"] is None else f"{r['distance_nm'] / 1000:.3f} um on {r['layer']}"
        layers = ", ".join(f"{k} {v / 1000:.3f}" for k, v in r["per_layer_nm"].items())
        print(f"storage: {rep['cell']} {r['rails'][0]}/{r['rails'][1]}: {shown} "
              f"(rule {r['min_nm'] / 1000:.3f} um) {'ok' if r['ok'] else 'VIOLATION'} [{layers}]")
        bad += 0 if r["ok"] else 1
print(f"storage: {len(report)} storage node(s), {bad} violation(s)")
if out:
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(out)), prefix=".tmp-")
    with os.fdopen(fd, "w") as f:
        json.dump(report, f, indent=1)
    os.replace(tmp, out)
sys.exit(1 if bad or not report else 0)
