"""Library sheet: every cell placed apart in one GDS, so that one run of the
kit's DRC or LVS checks the whole library and pays the deck's start-up once.

Each unit (a cell from its view, or the top cell of an extra GDS such as the
abutment array) stands in R0 on a shelf, with `gap` empty space between
units. The gap is twice the reach of the rules (scripts/pemsyn_views.py
`reach_nm`: the largest value of the rule families of the layers the units
draw; the latch-up rules LU.a/LU.b, 20 um, reach furthest), so no check of
one unit can see a shape of another, even a check that grows both of its
layers by its value before it tests them. A unit's extent, its bounding box
grown by the reach, is where its violation markers can fall; extents do not
overlap, so every marker belongs to at most one unit
(scripts/drc_verdict.py).

For LVS (`-rd cdl=...`) the sheet also lifts each cell's pin labels to the
top as `<cell>__<pin>` on the same text layer, so that every pin of every
cell is a pin of the top circuit, and writes the schematic: every cell's
hand-written CDL, then a top subcircuit with those pins instancing each
cell on its own nets. The kit's strict port check then compares every
cell's pin names as it does for a cell alone.

Run:
  klayout -zz -r scripts/sheet.py -rd tech=build/tech.json -rd views="A.json B.json ..."
      [-rd units="build/array/pemsyn_array.gds"] [-rd cdl=OUT.cdl] [-rd root=.]
      -rd top=NAME -rd out=OUT.gds
Writes OUT.gds and OUT.json ({top, gap_nm, reach_nm, units: {name: {extent_nm}}}).
"""
import json
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "sheet"

g = globals()
tech = pv.Tech(g.get("tech", "build/tech.json"))
if not g.get("out") or not g.get("top"):
    pv.fail("give -rd out=SHEET.gds and -rd top=NAME")
out, top_name = g["out"], g["top"]
cdl_out = g.get("cdl")
root = g.get("root", ".")
keys = ("cell", "width_nm", "height_nm", "devices") + (("cdl", "schematic") if cdl_out else ())
cell_views = [pv.read_view(p, keys) for p in pv.split_paths(g.get("views"), "cell views (-rd views=...)")]
extra = (g.get("units") or "").split()

ly = pya.Layout()
ly.dbu = 0.001
# A unit's GDS may hold cells another unit holds too (the abutment array
# instances the library cells, a planted abutment fault its cell): such a
# cell is read once, shared, and must be the same in every file.
shared = pya.LoadLayoutOptions()
shared.cell_conflict_resolution = pya.LoadLayoutOptions.SkipNewCell


def same_cell(a_ly, a, b_ly, b):
    for li in a_ly.layer_indexes():
        info = a_ly.get_info(li)
        lj = b_ly.find_layer(info.layer, info.datatype)
        ra = pya.Region(a.begin_shapes_rec(li))
        rb = pya.Region(b.begin_shapes_rec(lj)) if lj is not None else pya.Region()
        if not (ra ^ rb).is_empty():
            return False
    return True


units = []  # (name, cell index, source)


def read_unit(path):
    """Read the GDS at `path` into the sheet; return its one top cell's name."""
    one = pya.Layout()
    one.read(path)
    tops = one.top_cells()
    if len(tops) != 1:
        pv.fail(f"{path}: {len(tops)} top cells, need one")
    if tops[0].name in (u[0] for u in units):
        pv.fail(f"{path}: a second unit named {tops[0].name} in the sheet")
    for c in one.each_cell():
        if ly.has_cell(c.name) and not same_cell(one, c, ly, ly.cell(c.name)):
            pv.fail(f"{path}: its cell {c.name} differs from the {c.name} already in the sheet")
    ly.read(path, shared)
    return tops[0].name


for v in cell_views:
    if cdl_out and v["devices"] == 0:
        pv.fail(f"{v['gds']}: {v['cell']} has no devices; the kit LVS cannot match it (scripts/frame_check.py checks it)")
    if read_unit(v["gds"]) != v["cell"]:
        pv.fail(f"{v['gds']}: its top cell is not {v['cell']}")
    units.append((v["cell"], ly.cell(v["cell"]).cell_index(), v["gds"]))
for path in extra:
    name = read_unit(path)
    units.append((name, ly.cell(name).cell_index(), path))

drawn = set()
for li in ly.layer_indexes():
    if any(not ly.cell(ci).bbox_per_layer(li).empty() for _, ci, _ in units):
        info = ly.get_info(li)
        drawn.add((info.layer, info.datatype))
reach = pv.reach_nm(tech, drawn, out)
gap = 2 * reach
top = ly.create_cell(top_name)

# Shelves about as long as the sheet is tall.
area = sum((ly.cell(ci).bbox().width() + gap) * (ly.cell(ci).bbox().height() + gap) for _, ci, _ in units)
shelf = max(math.sqrt(area), max(ly.cell(ci).bbox().width() for _, ci, _ in units))
x = y = row_h = 0
placed = {}
for name, ci, src in units:
    bb = ly.cell(ci).bbox()
    if x > 0 and x + bb.width() > shelf:
        x, y, row_h = 0, y + row_h + gap, 0
    t = pya.Trans(x - bb.left, y - bb.bottom)
    top.insert(pya.CellInstArray(ci, t))
    ext = bb.transformed(t).enlarged(reach, reach)
    placed[name] = (ci, t, {"extent_nm": [ext.left, ext.bottom, ext.right, ext.top], "source": src})
    x += bb.width() + gap
    row_h = max(row_h, bb.height())


def read_cdl(v):
    """The cell's CDL text, its pin order and its substrate pin (the bulk of
    its NMOS devices; None without NMOS)."""
    path = os.path.join(root, v["cdl"])
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        pv.fail(f"{v['gds']}: its CDL {path} cannot be read: {e.strerror}")
    pins, bulks, inside = None, set(), False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].upper()
        if key == ".SUBCKT" and len(words) >= 2 and words[1] == v["schematic"]:
            pins, inside = words[2:], True
        elif key == ".ENDS":
            inside = False
        elif inside and key.startswith("M") and len(words) >= 6 and "nmos" in words[5].lower():
            bulks.add(words[4])
    if pins is None:
        pv.fail(f"{path}: no .SUBCKT {v['schematic']}")
    if len(bulks) > 1 or not bulks <= set(pins):
        pv.fail(f"{path}: NMOS bulks {sorted(bulks)} are not one pin of {v['schematic']}")
    if v["schematic"] != v["cell"]:
        # The same circuit at another slice height: the hand-written
        # subcircuit under the cell's name (its header line renamed), so
        # that each layout cell has a schematic circuit of its own name.
        lines = text.splitlines()
        for i, line in enumerate(lines):
            w = line.split()
            if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == v["schematic"]:
                lines[i] = line.replace(v["schematic"], v["cell"], 1)
        text = "\n".join(lines) + "\n"
        text = f"* {v['cell']}: {v['schematic']} of {v['cdl']} at another slice height\n" + text
    return text, pins, next(iter(bulks), None)


if cdl_out:
    # In deep mode the kit's LVS gives the whole sheet one p-substrate (its
    # extent), so every cell's substrate pin is one net of the top: its
    # labels are lifted under one name and the schematic joins the pins.
    # Every other pin label is lifted as <cell>__<pin>.
    text_layers = [ld for name, ld in tech.layers.items() if name.endswith(".text")]
    cdls = {v["cell"]: read_cdl(v) for v in cell_views}
    subs = {sub for _, _, sub in cdls.values() if sub}
    if len(subs) > 1:
        pv.fail(f"cells name their substrate pin differently: {sorted(subs)}")
    lines = [f"* {top_name}: every cell of the sheet on its own nets, the substrate shared (scripts/sheet.py)"]
    ports = sorted(subs)
    calls = []
    for v in cell_views:
        ci, t, _ = placed[v["cell"]]
        text, pins, sub = cdls[v["cell"]]

        def net(pin):
            return pin if pin == sub else f"{v['cell']}__{pin}"

        for ld in text_layers:
            li = ly.find_layer(*ld)
            if li is None:
                continue
            for s in ly.cell(ci).shapes(li).each():
                if s.is_text():
                    top.shapes(li).insert(pya.Text(net(s.text_string), t * s.text_trans))
        lines.append(text.rstrip("\n"))
        ports += [net(p) for p in pins if p != sub]
        calls.append(f"X{v['cell']} {' '.join(net(p) for p in pins)} {v['cell']}")
    lines.append(f".SUBCKT {top_name} " + " ".join(ports))
    lines += calls
    lines.append(".ENDS")
    pv.write_atomic(cdl_out, "\n".join(lines) + "\n")

stray = [c.name for c in ly.top_cells() if c.name != top_name]
if stray:
    pv.fail(f"cells outside the sheet: {stray}")
sheet = {"top": top_name, "gds": out, "reach_nm": reach, "gap_nm": gap, "units": {n: p[2] for n, p in placed.items()}}
pv.write_atomic(os.path.splitext(out)[0] + ".json", json.dumps(sheet, indent=1) + "\n")
# The GDS last: it is what make waits for.
tmp = out + ".tmp.gds"
ly.write(tmp)
os.replace(tmp, out)
bb = top.bbox()
print(f"sheet: {top_name}: {len(units)} units, gap {gap / 1000:g} um (rule reach {reach / 1000:g} um), {bb.width() / 1000:.0f} x {bb.height() / 1000:.0f} um")
