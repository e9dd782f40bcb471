"""Measure the spacing between the complementary storage rails of every
latch and flip-flop from its GDS, and fail below the library rule.

The rule (docs/slice.md, "Storage-node separation"): the routed metal
(Metal2, Metal3) of the two rails of a storage node keeps `min_nm` apart in
the plane, outside the places the cell fixes: the pin shapes, and the
Metal2 landing of every Via1 onto a device. pemsyn's report names the
rails, the rule and a seed point on each rail; this script traces each
rail's net through the GDS with klayout.db's netlist extractor and measures
what is there.

Run: klayout -zz -r scripts/storage_spacing.py -rd dir=build/cells [-rd only=CELL]
Prints the measured spacing per storage node; exits 1 on any violation.
"""
import glob
import json
import os
import sys

import pya

# Layer numbers by name, from the kit's own layer definitions.
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")


def kit_layers():
    out = {}
    path = os.path.join(KIT, "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")
    with open(path) as f:
        for line in f:
            if "= get_polygons(" in line:
                name, rhs = line.split("=", 1)
                l, d = rhs.strip()[len("get_polygons(") : -1].split(",")
                out[name.strip()] = (int(l), int(d))
    return out


L = kit_layers()


def check(gds, rep):
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(rep["cell"])
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    names = ["metal1_drw", "via1_drw", "metal2_drw", "via2_drw", "metal3_drw", "via3_drw", "metal4_drw"]
    lay = {n: l2n.make_layer(ly.layer(*L[n]), n) for n in names}
    for n in names:
        l2n.connect(lay[n])
    for a, b in zip(names, names[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()
    pins = pya.Region()
    for n in ("metal2_pin", "metal3_pin"):
        pins.insert(pya.Region(top.begin_shapes_rec(ly.layer(*L[n]))))
    results = []
    for rule in rep.get("storage", []):
        regions = []
        for rail, seed in zip(rule["rails"], rule["seeds"]):
            layer = {tuple(L[n]): n for n in names}[tuple(seed["layer"])]
            net = l2n.probe_net(lay[layer], pya.DPoint(seed["x_nm"] / 1000, seed["y_nm"] / 1000))
            if net is None:
                raise SystemExit(f"{gds}: no net at the seed of {rail}")
            metal = l2n.shapes_of_net(net, lay["metal2_drw"], True) + l2n.shapes_of_net(net, lay["metal3_drw"], True)
            vias = l2n.shapes_of_net(net, lay["via1_drw"], True)
            landing = pya.Region()
            hx, hy = rep["landing_reach_nm"]
            for v in vias.each():
                c = v.bbox().center()
                # The Metal2 a Via1 landing may carry, as far as the router's grid node reaches.
                landing.insert(pya.Box(c.x - hx, c.y - hy, c.x + hx, c.y + hy))
            regions.append((metal - pins - landing).merged())
        a, b = regions
        probe = rule["min_nm"] * 10
        pairs = a.separation_check(b, probe, False, pya.Region.Euclidian)
        dist = min((p.distance() for p in pairs.each()), default=None)
        overlap = not (a & b).is_empty()
        if overlap:
            dist = 0
        ok = dist is None or dist >= rule["min_nm"]
        results.append((rule["rails"], dist, rule["min_nm"], ok))
    return results


only = globals().get("only")
bad = 0
count = 0
for path in sorted(glob.glob(os.path.join(dir, "*", "*.json"))):  # noqa: F821 (dir from -rd)
    with open(path) as f:
        rep = json.load(f)
    if not rep.get("storage") or (only and rep["cell"] != only):
        continue
    for rails, dist, rule, ok in check(path[: -len(".json")] + ".gds", rep):
        count += 1
        shown = "no nearby metal" if dist is None else f"{dist / 1000:.3f} um"
        print(f"storage: {rep['cell']} {rails[0]}/{rails[1]}: {shown} (rule {rule / 1000:.3f} um) {'ok' if ok else 'VIOLATION'}")
        bad += 0 if ok else 1
print(f"storage: {count} storage node(s), {bad} violation(s)")
sys.exit(1 if bad or count == 0 else 0)
