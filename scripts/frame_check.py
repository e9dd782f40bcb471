"""Connectivity check for cells without devices (fill, tap), which the kit's
LVS cannot match: it drops nets that touch no device, so a device-less
cell extracts without ports (the kit's own sg13g2_fill_1 fails it the same
way). Here klayout.db traces the cell's conductors (Activ, Cont, Metal1-4
and vias, and the substrate: as the kit's LVS connects it, the p-well
outside NWell joins every P+ Activ outside NWell, which is how a slice's
two VSS rails are one net) and checks that VDD, VSS, VN and VP are each one
net carrying all of its pin shapes and labels, and that no two of them
touch.

Run: klayout -zz -r scripts/frame_check.py -rd tech=build/tech.json -rd dir=build/cells -rd cell=mcml_fill1
Exit 1 on any fault.
"""
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "frame_check"
T = pv.Tech(tech)  # noqa: F821 (tech, dir, cell from -rd)
NETS = pv.read_json(tech, ["supplies", "bias_nets"])  # noqa: F821
NETS = NETS["supplies"] + NETS["bias_nets"]
base = os.path.join(dir, cell, cell)  # noqa: F821 (dir, cell from -rd)
with open(base + ".json") as f:
    rep = json.load(f)
ly = pya.Layout()
ly.read(base + ".gds")
top = ly.cell(cell)  # noqa: F821
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
stack = ["Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
lay = {n: l2n.make_layer(ly.layer(*T.layer(n)), n) for n in stack}
for n in stack:
    l2n.connect(lay[n])
for a, b in zip(stack, stack[1:]):
    l2n.connect(lay[a], lay[b])
nwell = l2n.make_layer(ly.layer(*T.layer("NWell")), "NWell")
psd = l2n.make_layer(ly.layer(*T.layer("pSD")), "pSD")
ptap = (lay["Activ"] & psd) - nwell
pwell = pya.Region(top.bbox().enlarged(1, 1)) - nwell
l2n.register(ptap, "ptap")
l2n.register(pwell, "pwell")
l2n.connect(ptap)
l2n.connect(pwell)
l2n.connect(ptap, lay["Activ"])
l2n.connect(pwell, ptap)
for m in range(1, 5):
    text = l2n.make_text_layer(ly.layer(*T.layer(f"Metal{m}.text")), f"Metal{m}.text")
    l2n.connect(lay[f"Metal{m}"], text)
l2n.extract_netlist()

errors = []
found = {}
for net in l2n.netlist().circuit_by_name(cell).each_net():  # noqa: F821
    names = [n for n in net.name.split(",") if n in NETS] if net.name else []
    if len(names) > 1:
        errors.append(f"{cell}: {' and '.join(names)} are one net (short)")  # noqa: F821
    for n in names:
        found.setdefault(n, []).append(net)
for n in NETS:
    nets = found.get(n, [])
    if len(nets) != 1:
        errors.append(f"{cell}: {n} is {len(nets)} nets, not one")  # noqa: F821
# Every pin shape lies on its net.
for pin in rep["pins"]:
    layer = {T.layer(f"Metal{m}.pin"): f"Metal{m}" for m in range(1, 5)}[tuple(pin["pin_layer"])]
    r = pin["rect_nm"]
    net = l2n.probe_net(lay[layer], pya.DPoint((r[0] + r[2]) / 2000, (r[1] + r[3]) / 2000))
    if net is None or pin["name"] not in (net.name or "").split(","):
        errors.append(f"{cell}: pin {pin['name']} shape is not on net {pin['name']}")  # noqa: F821
for e in errors:
    print("frame:", e)
print(f"frame: {cell}: {'ok' if not errors else 'FAIL'}")  # noqa: F821
sys.exit(1 if errors else 0)
