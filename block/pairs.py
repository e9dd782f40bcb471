"""Every differential pair of the routed block: the P and N rails' routed
length per layer (OpenROAD's report_wire_length) and the spacing between
the two rails' routed shapes (KLayout on the DEF, net by net), each metal on
its own and all routing metals together in the plane (a crossing on two
metals is 0 in the plane).

Storage pairs, the nets on a storage node's rails (the cell views'
`storage` lists: Q_P/Q_N of a flip-flop), are measured against the
storage-node separation (the view's `min_nm`, docs/slice.md) in the plane
between the routed shapes of their two rails. OpenROAD does not keep it
(docs/block.md, Pairs): the count under it is a figure of reports/unmet.md,
measured here, not a test.

Writes OUT (JSON, every pair) and prints one line per storage pair.
Exit 1 only when the input is broken (a pair with no routed length).

Run: klayout -zz -r block/pairs.py -rd tech=build/tech.json -rd views=build/cells
     -rd def=X.def -rd lefs="tech.lef" -rd wl=wirelength.csv -rd out=pairs.json
"""
import glob
import json
import os
import re
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import pemsyn_views as pv  # noqa: E402

g = globals()
for k in ("tech", "views", "def", "lefs", "wl", "out"):
    if not g.get(k):
        print(f"pairs: give -rd {k}=...", file=sys.stderr)
        sys.exit(1)


def fail(msg):
    print(f"pairs: error: {msg}", file=sys.stderr)
    sys.exit(1)


with open(g["tech"]) as f:
    layers = json.load(f)["layers"]
METALS = sorted((n for n in layers if re.fullmatch(r"Metal\d", n)), key=lambda n: int(n[5:]))

# Storage rails per cell, from the views.
storage = {}
for path in glob.glob(os.path.join(g["views"], "*", "*.json")):
    with open(path) as f:
        v = json.load(f)
    if isinstance(v, dict) and v.get("storage"):
        storage[v["cell"]] = [(r["rails"], r["min_nm"]) for r in v["storage"]]

# Connectivity from the DEF: components and the pins on each net.
with open(g["def"]) as f:
    text = f.read()
comp = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", text.split("COMPONENTS", 1)[1].split("END COMPONENTS")[0], re.M))
nets_sec = text.split("\nNETS", 1)[1].split("END NETS")[0]
pins_of = {}
for block in nets_sec.split(";"):
    m = re.match(r"\s*-\s+(\S+)", block)
    if m:
        pins_of[m.group(1)] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", block.split("+ ROUTED")[0])

# Routed length per layer (OpenROAD's detailed-route report).
length = {}
with open(g["wl"]) as f:
    head = None
    for line in f:
        w = line.split()
        if not w:
            continue
        if w[0] == "tool":
            head = w
            continue
        row = dict(zip(head[1:], w[1:]))
        length[row["net"]] = {m: float(row.get(f"{m}_wl", 0)) for m in METALS}

# Routed shapes by net: the DEF read with net names as properties.
opt = pya.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.lef_files = [os.path.abspath(p) for p in g["lefs"].split()]
cfg.produce_net_names = True
cfg.net_property_name = "net"
cfg.produce_cell_outlines = False
cfg.produce_obstructions = False
cfg.produce_blockages = False
cfg.produce_pins = False
cfg.produce_special_routing = False
ly = pya.Layout()
ly.read(g["def"], opt)
top = ly.top_cells()[0]
# Wires carry their net as a property; vias do not, so every net's shapes
# are traced through the vias from its wires (the DEF alone: no cell
# geometry joins two nets).
index = {ly.get_info(li).name: li for li in ly.layer_indexes()}
STACK = [n for m in METALS for n in (m, "Via" + m[5:]) if n in index]
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
lay = {n: l2n.make_layer(index[n], n) for n in STACK}
for n in STACK:
    l2n.connect(lay[n])
for lo, hi in zip(STACK, STACK[1:]):
    l2n.connect(lay[lo], lay[hi])
l2n.extract_netlist()
seeds = {}
for m in METALS:
    if m not in index:
        continue
    for sh in top.shapes(index[m]).each():
        net = sh.property("net")
        if net is not None:
            c = sh.polygon.bbox().center()
            seeds.setdefault(str(net), []).append((m, pya.DPoint(c.x * ly.dbu, c.y * ly.dbu)))
shapes = {}


def traced(net):
    """{metal: Region} of every routed shape joined to the net's wires."""
    if net in shapes:
        return shapes[net]
    found = {}
    for m, pt in seeds.get(net, []):
        n = l2n.probe_net(lay[m], pt)
        if n is not None:
            found[n.cluster_id] = n
    shapes[net] = {m: sum((l2n.shapes_of_net(n, lay[m], True) for n in found.values()), pya.Region())
                   for m in METALS if m in lay}
    return shapes[net]



def region(net, ms):
    r = pya.Region()
    for m in ms:
        r += traced(net).get(m, pya.Region())
    return r.merged()


storage_nets = {}
for net, pins in pins_of.items():
    for inst, pin in pins:
        for rails, min_nm in storage.get(comp.get(inst), []):
            if pin == rails[0]:
                storage_nets[net] = (f"{inst}/{rails[0]}", min_nm)

report = []
bad = 0
probe_nm = 5000
for p in sorted(pins_of):
    if not p.endswith("_P") or p[:-2] + "_N" not in pins_of:
        continue
    n = p[:-2] + "_N"
    if p not in length or n not in length:
        fail(f"{g['wl']}: no routed length of {p} or {n}")
    lp, ln = sum(length[p].values()), sum(length[n].values())
    per = {}
    for m in METALS:
        d = pv.distance(region(p, [m]), region(n, [m]), probe_nm / ly.dbu / 1000)
        if d is not None:
            per[m] = round(d * ly.dbu, 3)
    plane = pv.distance(region(p, METALS), region(n, METALS), probe_nm / ly.dbu / 1000)
    plane = None if plane is None else round(plane * ly.dbu, 3)
    entry = {
        "pair": p[:-2],
        "length_um": [lp, ln],
        "ratio": round(min(lp, ln) / max(lp, ln), 3) if max(lp, ln) > 0 else 1.0,
        "layers": [[m for m in METALS if length[p][m] > 0], [m for m in METALS if length[n][m] > 0]],
        "min_space_um": per,
        "plane_um": plane,
    }
    if p in storage_nets:
        where, min_nm = storage_nets[p]
        ok = plane is None or plane * 1000 >= min_nm
        entry["storage"] = {"driver": where, "min_um": min_nm / 1000, "ok": ok}
        bad += not ok
        print(f"pairs: storage {p[:-2]} ({where}): {'-' if plane is None else f'{plane:.3f}'} um in the plane "
              f"(rule {min_nm / 1000:.3f}) {'ok' if ok else 'VIOLATION'}")
    report.append(entry)

tmp = g["out"] + ".tmp"
with open(tmp, "w") as f:
    json.dump(report, f, indent=1)
os.replace(tmp, g["out"])
n_st = sum(1 for e in report if "storage" in e)
print(f"pairs: {len(report)} pairs, {n_st} storage pairs, {bad} under the separation")

