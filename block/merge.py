"""The routed block's GDS: the DEF OpenROAD wrote, read by KLayout with the
technology and cell LEFs, each cell's abstract replaced by its layout (our
cells' GDS from the build, the kit's cells from the kit's GDS).

The layer map comes from the process view (build/tech.json, the kit's
layers_def.drc numbers): routing and special wires, vias and pin shapes on
MetalN / ViaN, pin shapes also on MetalN.pin, pin names as text on
MetalN.text (the labels the kit's LVS names the top nets by).

Fails (exit 1, nothing written) if a cell of the DEF has no layout.

Run: klayout -zz -r block/merge.py -rd tech=build/tech.json -rd def=X.def
     -rd lefs="tech.lef kit.lef cells..." -rd gds="cell.gds ... kit.gds"
     -rd top=pemsyn_demo -rd out=X.gds [-rd sheet=X.json]
With sheet, also writes the one-unit sheet scripts/drc_verdict.py reads.
"""
import json
import os
import sys

import pya

g = globals()
for k in ("tech", "def", "lefs", "gds", "top", "out"):
    if not g.get(k):
        print(f"merge: give -rd {k}=...", file=sys.stderr)
        sys.exit(1)


def fail(msg):
    print(f"merge: error: {msg}", file=sys.stderr)
    sys.exit(1)


with open(g["tech"]) as f:
    layers = json.load(f)["layers"]

# KLayout's LEF/DEF layer map: one line per (LEF layer, purposes).
lines = []
for name in sorted(layers):
    if "." in name:
        continue
    num, dt = layers[name]
    if name.startswith("Metal"):
        lines.append(f"{name} NET,SPNET,PIN,VIA,LEFPIN {num} {dt}")
        if f"{name}.pin" in layers:
            pn, pd = layers[f"{name}.pin"]
            lines.append(f"{name} PIN,LEFPIN {pn} {pd}")
        if f"{name}.text" in layers:
            tn, td = layers[f"{name}.text"]
            lines.append(f"NAME {name}/PIN {tn} {td}")
    elif name.startswith("Via"):
        lines.append(f"{name} VIA,PIN,LEFPIN {num} {dt}")
out = os.path.abspath(g["out"])
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
map_path = out + ".map"
with open(map_path, "w") as f:
    f.write("\n".join(lines) + "\n")

opt = pya.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = map_path
cfg.lef_files = [os.path.abspath(p) for p in g["lefs"].split()]
cfg.read_lef_with_def = False
cfg.produce_obstructions = False
cfg.produce_blockages = False
cfg.produce_cell_outlines = False
cfg.produce_regions = False
ly = pya.Layout()
ly.read(g["def"], opt)
top_name = g["top"]
top_cell = ly.cell(top_name)
if top_cell is None:
    fail(f"{g['def']}: no design {top_name}")

# Every cell the DEF instantiates, other than vias, is an abstract: clear it
# and read its layout over it (KLayout merges cells of the same name).
abstracts = set()
for c in ly.each_cell():
    if c.cell_index() != top_cell.cell_index() and not c.name.startswith("VIA"):
        abstracts.add(c.name)
        c.clear()
for path in g["gds"].split():
    ly.read(path)

merged = pya.Layout()
merged.dbu = ly.dbu
mtop = merged.create_cell(top_name)
mtop.copy_tree(ly.cell(top_name))
empty = sorted(c.name for c in merged.each_cell() if c.is_empty() and c.name in abstracts)
if empty:
    fail(f"no layout for {', '.join(empty)} (give its GDS)")
tmp = out + ".tmp.gds"
merged.write(tmp)
os.replace(tmp, out)
os.remove(map_path)
# The DRC verdict's sheet (scripts/drc_verdict.py): one unit, the block.
if g.get("sheet"):
    with open(g["sheet"] + ".tmp", "w") as f:
        json.dump({"top": top_name, "units": {top_name: {"extent_nm": list(map(int, (
            mtop.bbox().left, mtop.bbox().bottom, mtop.bbox().right, mtop.bbox().top)))}}}, f)
    os.replace(g["sheet"] + ".tmp", g["sheet"])
print(f"merge: {out}: {top_name}, {len(abstracts)} cells, {sum(1 for _ in mtop.each_inst())} instances")
