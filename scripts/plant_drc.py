"""Planted faults for the DRC flow, written as new cells (GDS + view) that a
fault sheet places beside their undamaged originals.

  kind=space  copy cell `src` as `name` and add a rectangle on `layer`
              (kit name, e.g. Metal1) one grid step closer to a shape of
              that layer than the space rule `rule` (key of the rule table,
              e.g. M1_b) allows, in free space otherwise (where no edge has
              room beside it, two new rectangles that close to each other):
              the kit DRC must report that space rule in this cell.
  kind=abut   a cell `name` holding two instances of `src` side by side,
              the second moved so that their `layer` shapes come one grid
              step closer than `rule` across the shared edge: the marker
              arises in the parent, so the sheet's verdict must carry it to
              this unit and not to `src`.

Layer numbers and rule values come from tech.json; positions from the
cell's own geometry.

Run: klayout -zz -r scripts/plant_drc.py -rd tech=build/tech.json -rd kind=space|abut
       -rd src=build/cells/CELL/CELL.json -rd name=NEW -rd layer=Metal1 -rd rule=M1_b -rd dst=DIR
Writes DIR/NEW/NEW.gds and DIR/NEW/NEW.json.
"""
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "plant_drc"
g = globals()
for k in ("kind", "src", "name", "layer", "rule", "dst"):
    if not g.get(k):
        pv.fail(f"give -rd {k}=...")
tech = pv.Tech(g.get("tech", "build/tech.json"))
kind, name, layer_name, rule_key = g["kind"], g["name"], g["layer"], g["rule"]
view = pv.read_view(g["src"], ("cell", "width_nm", "height_nm"))
space = tech.nm(rule_key)
grid = tech.grid_nm
below = space - grid

ly = pya.Layout()
ly.read(view["gds"])
cell = ly.cell(view["cell"])
if cell is None:
    pv.fail(f"{view['gds']}: no cell {view['cell']}")
li = ly.layer(*tech.layer(layer_name))
shapes = pya.Region(cell.begin_shapes_rec(li)).merged()
if shapes.is_empty():
    pv.fail(f"{view['gds']}: no {layer_name} in {view['cell']}")


def plant_space():
    """A rectangle `below` away from an edge of a shape, inside the outline,
    where nothing else of the layer (and, for GatPoly, no Activ) comes
    within the rule."""
    width = tech.nm(rule_key.split("_")[0] + "_a")  # the layer's minimum width
    outline = pya.Box(0, 0, view["width_nm"], view["height_nm"])
    keep_clear = shapes
    if layer_name == "GatPoly":
        # A gate would make a transistor: stay off Activ too.
        keep_clear = keep_clear + pya.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Activ"))))
    for poly in shapes.each():
        for e in poly.each_edge():
            if (e.dx() != 0 and e.dy() != 0) or e.length() < 2 * width:
                continue
            c = e.bbox().center()
            c = pya.Point(c.x // grid * grid, c.y // grid * grid)
            n = pya.Vector(0, 1) if e.dy() == 0 else pya.Vector(1, 0)
            if poly.inside(c + n):
                n = -n
            # `below` from the edge, 2 x `width` deep and 4 x `width` along
            # it (large enough for the layer's area rule).
            a = c + n * below
            b = a + n * (2 * width)
            along = pya.Vector(n.y, n.x) * (2 * width)
            box = pya.Box(a - along, b + along)
            halo = pya.Region(box.enlarged(space, space))
            if not outline.contains(box.p1) or not outline.contains(box.p2):
                continue
            if (keep_clear - pya.Region(poly)).interacting(halo).is_empty():
                cell.shapes(li).insert(box)
                return f"{layer_name} {box} {below} nm from {view['cell']}'s {layer_name} (rule {rule_key} = {space} nm)"
    # No edge with free space beside it (a dense cell): two new rectangles
    # `below` apart where the layer (and, for GatPoly, Activ) leaves room.
    pair = pya.Box(0, 0, 4 * width + below, 4 * width)
    step = 4 * grid * 10
    for y in range(0, view["height_nm"] - pair.height(), step):
        for x in range(0, view["width_nm"] - pair.width(), step):
            box = pair.moved(x, y)
            if keep_clear.interacting(pya.Region(box.enlarged(space, space))).is_empty():
                a = pya.Box(box.left, box.bottom, box.left + 2 * width, box.top)
                b = pya.Box(a.right + below, box.bottom, a.right + below + 2 * width, box.top)
                cell.shapes(li).insert(a)
                cell.shapes(li).insert(b)
                return f"{layer_name} {a} and {b} {below} nm apart in free space of {view['cell']} (rule {rule_key} = {space} nm)"
    pv.fail(f"{view['gds']}: no free place for a {layer_name} fault in {view['cell']}")


def plant_abut():
    """Two instances of the cell, the second's `layer` one grid step short of
    the rule from the first's across their shared edge."""
    bb = cell.bbox_per_layer(li)
    right_over = bb.right - view["width_nm"]  # how far the layer overhangs the right edge
    left_over = -bb.left
    x = view["width_nm"] + right_over + left_over + below
    parent = ly.create_cell(name)
    parent.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, 0)))
    parent.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))
    return f"two {view['cell']} with their {layer_name} {below} nm apart (rule {rule_key} = {space} nm)"


if kind == "space":
    what = plant_space()
    cell.name = name
elif kind == "abut":
    if ly.has_cell(name):
        pv.fail(f"{name} is the name of the source cell")
    what = plant_abut()
else:
    pv.fail(f"kind {kind!r}: not space or abut")

out = os.path.join(g["dst"], name)
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, name + ".tmp.gds"))
os.replace(os.path.join(out, name + ".tmp.gds"), os.path.join(out, name + ".gds"))
new_view = {k: v for k, v in view.items() if k != "gds"}
new_view["cell"] = name
if kind == "abut":
    new_view["width_nm"] = ly.cell(name).bbox().width()
pv.write_atomic(os.path.join(out, name + ".json"), json.dumps(new_view, indent=1) + "\n")
print(f"planted: {name}: {what}")
