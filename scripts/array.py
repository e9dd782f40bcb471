"""Abutment array: every cell edge beside every other, in N and FN
orientation, rows stacked with MX flips so that rails and bias tracks are
shared, and tapless cells between tap cells. The kit DRC then runs on it.

Across an abutted edge, only geometry near the edge can interact. A cell's
shapes overhang its outline a little (the NWell most); a rule of value d
relates shapes at most d apart. So a cell's NWell within NWELL_BAND of an
edge (the longest NWell rule, NW.b1, plus the NWell overhang) and its other
shapes within EDGE_BAND (the longest space rule of the other layers drawn,
plus their overhang) decide how it abuts; both come from the rule table in
tech.json and the cells' own geometry. Cells whose edge bands are identical
abut identically, so the array abuts every distinct band with every other:
  * every right band beside every left band      (A N,  B N),
  * every left band beside every left band        (A FN, B N),
  * every right band beside every right band      (A N,  B FN)
(FN beside FN is the mirror image of N beside N). These edge pairs stand in
a chain: each edge between two neighbours is a pair not yet abutted, while
one is left, so each placed cell serves two pairs, and of the cells that
show a given left and right band the narrowest stands in (the array's DRC
time grows with its cells: this chain has about half the cells of one
isolated pair per edge). Taps stand after every TAP_EVERY cells and at
both ends of each row; their edges count like any other. The script
checks that the rows it built abut every pair and stops if one is missing.
A row of every cell, in N and in FN, between taps follows. Placing every
cell beside every other literally grows with the square of the library
(35 cells: 17.5 mm of row, longer than a CI run allows); `-rd full=1`
builds that literal array for a manual run.

Beside the kit's rows (issue 11): the narrowest cell of every distinct left
and right band is also placed in a row with a kit row above and below it
(kit cells instanced from the kit's GDS for this check only), once with our
row in R0 and once in MX, and between every two of them a kit stack (a kit
row in R0 under one in MX) fills the same 7.56 um. Over every row of the array lie the ihp-sg13g2 platform's
Metal1 followpins (the kit's rail width, on every kit row edge). The script
fails if Metal1 then joins a VDD followpin to a VSS one (a short).

One slice height at a time (`-rd height=N`, its half-rows; 2 unless
given): the array of the cells one kit row high stands beside kit rows in
the same way, a kit row above and below sharing its edges and single kit
rows beside it in its own row.

Run: klayout -zz -r scripts/array.py -rd tech=build/tech.json -rd dir=build/cells -rd height=2 -rd out=build/array/pemsyn_array.gds
"""
import glob
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "array"
# Cells between taps.
TAP_EVERY = 8
# Cells per row of the edge-pair chain.
CHAIN_PER_ROW = 40

tech = pv.Tech(globals().get("tech", "build/tech.json"))
HALF_ROWS = int(globals().get("height", 2))
kind = [h for h in tech.heights if h["half_rows"] == HALF_ROWS]
if not kind:
    pv.fail(f"height {HALF_ROWS}: the process view has no slice of {HALF_ROWS} half-rows")
TOP = "pemsyn_array" + kind[0]["suffix"]
TAP = "mcml_tap" + kind[0]["suffix"]
NWELL = tech.layer("NWell")
reports = {}
for path in sorted(glob.glob(os.path.join(dir, "*", "*.json"))):  # noqa: F821 (dir from -rd)
    with open(path) as f:
        r = json.load(f)
    if r.get("half_rows") == HALF_ROWS:
        reports[r["cell"]] = r

ly = pya.Layout()
ly.dbu = 0.001
for name in reports:
    ly.read(os.path.join(dir, name, name + ".gds"))  # noqa: F821
top = ly.create_cell(TOP)
if not reports:
    pv.fail(f"no cell views in {dir}")  # noqa: F821
heights = {r["height_nm"] for r in reports.values()}
if len(heights) != 1:
    pv.fail(f"cells of different heights: {sorted(heights)}")
H = heights.pop()
cells = sorted(reports)


def overhang(nwell):
    """How far the cells' NWell (or every other drawn layer) reaches past
    their left or right edge."""
    out = 0
    for name in cells:
        cell = ly.cell(name)
        w = reports[name]["width_nm"]
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if ((info.layer, info.datatype) == NWELL) != nwell:
                continue
            bb = cell.bbox_per_layer(li)
            if not bb.empty():
                out = max(out, -bb.left, bb.right - w)
    return out


def grid_up(nm):
    return -(-nm // tech.grid_nm) * tech.grid_nm


# Every layer's "_b" rule is its minimum space or notch in the kit's table.
drawn = {tech.name((ly.get_info(li).layer, ly.get_info(li).datatype)) for li in ly.layer_indexes()}
space_rules = sorted(
    {f"{fam}_b" for name in drawn if name in pv.FAMILIES and name != "NWell" for fam in pv.FAMILIES[name] if fam != "LU"}
    & set(tech.rules)
)
NWELL_BAND = grid_up(max(tech.nm(k) for k in tech.rules if k.split("_")[0] == "NW") + overhang(True))
EDGE_BAND = grid_up(max(tech.nm(k) for k in space_rules) + overhang(False))


def place(name, x, row, flip_x):
    """Put `name` with its left edge at x in row `row`; return its width."""
    w = reports[name]["width_nm"]
    mirror_row = row % 2 == 1
    if not flip_x and not mirror_row:
        t = pya.Trans(pya.Trans.R0, x, row * H)
    elif flip_x and not mirror_row:
        t = pya.Trans(pya.Trans.M90, x + w, row * H)
    elif not flip_x and mirror_row:
        t = pya.Trans(pya.Trans.M0, x, (row + 1) * H)
    else:
        t = pya.Trans(pya.Trans.R180, x + w, (row + 1) * H)
    top.insert(pya.CellInstArray(ly.cell(name).cell_index(), t))
    return w


def band(name, right, side="x"):
    """The cell's geometry within EDGE_BAND of one edge (its right or left
    side, or with side "y" its top or bottom edge), as a comparable key."""
    cell = ly.cell(name)
    w = reports[name]["width_nm"]
    big = 10 * H
    if side == "y":
        shift = pya.Trans(0, -H) if right else pya.Trans(0, 0)
    else:
        shift = pya.Trans(-w, 0) if right else pya.Trans(0, 0)
    key = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        b = NWELL_BAND if (info.layer, info.datatype) == NWELL else EDGE_BAND
        if side == "y":
            box = pya.Box(-big, H - b, big, H + big) if right else pya.Box(-big, -big, big, b)
        else:
            box = pya.Box(w - b, -big, w + big, big) if right else pya.Box(-big, -big, b, big)
        region = (pya.Region(cell.begin_shapes_rec(li)) & pya.Region(box)).merged().transformed(shift)
        if not region.is_empty():
            key.append((info.layer, info.datatype, " ".join(sorted(str(p) for p in region.each()))))
    return tuple(key)


def classes(right):
    """Each cell's band class: a small integer per distinct band."""
    ids = {}
    return {name: ids.setdefault(band(name, right), len(ids)) for name in cells}


RIGHT, LEFT = classes(True), classes(False)


def exposed(name, fx):
    """The bands a placed cell shows on its left and on its right: in FN its
    right band stands on the left and its left band on the right."""
    if fx:
        return ("R", RIGHT[name]), ("L", LEFT[name])
    return ("L", LEFT[name]), ("R", RIGHT[name])


def junctions(rows):
    """Every (band left of an edge, band right of it) the rows abut."""
    out = set()
    for row in rows:
        for (a, fa), (b, fb) in zip(row, row[1:]):
            out.add((exposed(a, fa)[1], exposed(b, fb)[0]))
    return out


# Every edge pair the library can form, up to a mirror image: a right band
# beside a left band (N N), a left beside a left (FN N), a right beside a
# right (N FN). FN FN is the mirror of N N.
R_BANDS = sorted({("R", c) for c in RIGHT.values()})
L_BANDS = sorted({("L", c) for c in LEFT.values()})
REQUIRED = {(x, y) for x in R_BANDS + L_BANDS for y in L_BANDS + R_BANDS if not (x[0] == "L" and y[0] == "R")}


def with_taps(cells_in_row):
    """A row: a tap, then the cells with a tap after every TAP_EVERY, then a
    tap (in FN, so the row ends as it began)."""
    row = [(TAP, False)]
    for i, c in enumerate(cells_in_row):
        if i and i % TAP_EVERY == 0:
            row.append((TAP, i // TAP_EVERY % 2 == 1))
        row.append(c)
    return row + [(TAP, True)]


def chain():
    """Rows in which each edge between two cells is, while one is left, an
    edge pair not yet abutted: each placed cell then serves two pairs. Of
    the cells that show a given left and right band, the narrowest stands
    in. Taps stand after every TAP_EVERY cells and at both ends of a row;
    their edges count like any other."""
    step = {}  # left band -> {right band: narrowest cell showing both}
    for name in sorted(cells, key=lambda n: (reports[n]["width_nm"], n)):
        for fx in (False, True):
            left, right = exposed(name, fx)
            step.setdefault(left, {}).setdefault(right, (name, fx))
    todo = set(REQUIRED)
    out = []
    while todo:
        row = [(TAP, False)]
        here = exposed(TAP, False)[1]
        since_tap = 0
        while todo and len(row) < CHAIN_PER_ROW:
            if since_tap == TAP_EVERY:
                options = [(exposed(TAP, fx)[0], exposed(TAP, fx)[1], TAP, fx) for fx in (False, True)]
                since_tap = 0
            else:
                # Prefer an open pair from here; else any edge to a cell
                # whose right band opens one.
                opened = sorted(y for x, y in todo if x == here)
                options = [(y, x2, n, fx) for y in (opened or sorted(step)) for x2, (n, fx) in sorted(step[y].items())]
                since_tap += 1
            gain = {o: ((here, o[0]) in todo, sum(1 for x, _ in todo if x == o[1]), -reports[o[2]]["width_nm"]) for o in options}
            y, x2, name, fx = max(options, key=lambda o: gain[o])
            todo.discard((here, y))
            row.append((name, fx))
            here = x2
        todo.discard((here, exposed(TAP, True)[0]))
        out.append(row + [(TAP, True)])
    return out


if globals().get("full"):
    logic = [c for c in cells if c != TAP]
    rows = [with_taps([(n, fx) for b in logic for n, fx in ((a, False), (b, False), (a, True), (b, True))]) for a in logic]
else:
    # Every cell, in N and in FN; then every edge pair, chained.
    every = [(c, fx) for fx in (False, True) for c in cells if c != TAP]
    rows = [with_taps(every[i : i + 4 * TAP_EVERY]) for i in range(0, len(every), 4 * TAP_EVERY)]
    pair_rows = chain()
    rows += pair_rows
    missing = REQUIRED - junctions(rows)
    if missing:
        pv.fail(f"the array misses {len(missing)} edge pair(s): {sorted(missing)[:5]}")
    print(
        f"array: bands {EDGE_BAND / 1000:g} um ({', '.join(space_rules)} + overhang), "
        f"NWell {NWELL_BAND / 1000:g} um; {len(R_BANDS)} distinct right edges, {len(L_BANDS)} distinct left edges, "
        f"{len(REQUIRED)} edge pairs, all abutted, in {sum(len(r) for r in pair_rows)} cells"
    )

for r, row in enumerate(rows):
    x = 0
    for name, fx in row:
        x += place(name, x, r, fx)

# --- Beside the kit's rows --------------------------------------------------
KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
# Kit cells of every kind near our edges: logic, sequential, tie, fill, decap.
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1", "sg13g2_xor2_1", "sg13g2_a21oi_1",
             "sg13g2_dlhq_1", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_decap_4", "sg13g2_fill_1", "sg13g2_fill_2"]
ly.read(KIT_GDS)
KH = tech.slice["half_height_nm"]
if HALF_ROWS * KH != H:
    pv.fail(f"cells are {H} nm high, not {HALF_ROWS} kit row(s) ({KH} nm)")


def kit_width(name):
    """A kit cell's width: its VSS rail runs from edge to edge."""
    rail = pya.Region(ly.cell(name).begin_shapes_rec(ly.layer(*tech.layer("Metal1")))) & pya.Region(pya.Box(-H, -1, 10 * H, 1))
    return rail.bbox().width()


def kit_place(name, x, y, mirror, flip_x=False):
    """A kit cell with its left edge at x; its VSS edge at y (R0) or its
    VDD edge at y (MX: VSS on top, at y + KH)."""
    w = kit_width(name)
    if not mirror:
        t = pya.Trans(pya.Trans.M90, x + w, y) if flip_x else pya.Trans(pya.Trans.R0, x, y)
    else:
        t = pya.Trans(pya.Trans.R180, x + w, y + KH) if flip_x else pya.Trans(pya.Trans.M0, x, y + KH)
    top.insert(pya.CellInstArray(ly.cell(name).cell_index(), t))
    return w


def kit_row(x0, x1, y, mirror, k=0):
    """Kit cells from x0 until x1 is covered, cycling through KIT_CELLS."""
    x = x0
    while x < x1:
        x += kit_place(KIT_CELLS[k % len(KIT_CELLS)], x, y, mirror, k % 3 == 1)
        k += 1
    return x


def kit_stack(x, y, k):
    """Two kit rows in our 7.56 um: R0 below (VSS at y, VDD at y + KH), MX
    above (VDD at y + KH, VSS at y + 2 KH), padded to one width with fills."""
    a, b = KIT_CELLS[k % len(KIT_CELLS)], KIT_CELLS[(k + 5) % len(KIT_CELLS)]
    w = max(kit_width(a), kit_width(b))
    for name, yy, mirror in ((a, y, False), (b, y + KH, True)):
        xx = x + kit_place(name, x, yy, mirror, k % 2 == 1)
        while xx < x + w:
            xx += kit_place("sg13g2_fill_1", xx, yy, mirror)
    return w


# Of the cells showing a given top, bottom, left or right band, the
# narrowest stands beside the kit's rows (the band decides how it abuts).
def narrowest_per_class(side, right):
    by_class = {}
    for name in sorted(cells, key=lambda n: (reports[n]["width_nm"], n)):
        by_class.setdefault(band(name, right, side), name)
    return set(by_class.values())


# Across a VSS edge our cells and the kit's differ only beyond their rails'
# strips, further apart than any space rule reaches; the cells standing
# for every left and right band (beside the kit stacks) show it.
representatives = sorted(set().union(*(narrowest_per_class("x", r) for r in (False, True))),
                         key=lambda n: (reports[n]["width_nm"], n))
# Followpins: (x0, x1, y, net) of every kit row edge over the array.
followpins = [(0, top.bbox().right, r * KH, "VSS" if r % 2 == 0 else "VDD") for r in range(len(rows) * H // KH + 1)]
GAP = 4 * H
y0 = len(rows) * H + GAP
for mirror in (False, True):
    # Kit row / our row / kit row, each kit row sharing an edge of ours: for
    # two kit rows high (VSS at both edges) a kit row in MX below and one in
    # R0 above, kit stacks of two rows beside each cell; for one kit row high
    # kit rows of the other orientation than ours above and below (MX around
    # R0: VSS below, VDD above), single kit cells beside in our orientation.
    x = 0
    ours = representatives
    yr = y0 + KH
    below, above = (True, False) if HALF_ROWS == 2 else (not mirror, not mirror)

    def beside(x, k):
        if HALF_ROWS == 2:
            return kit_stack(x, yr, k)
        return kit_place(KIT_CELLS[k % len(KIT_CELLS)], x, yr, mirror, k % 2 == 1)

    for i, name in enumerate(ours):
        x += beside(x, i)
        w = reports[name]["width_nm"]
        t = pya.Trans(pya.Trans.R180, x + w, yr + H) if mirror and HALF_ROWS == 2 else \
            pya.Trans(pya.Trans.M0, x, yr + H) if mirror else pya.Trans(pya.Trans.R0, x, yr)
        top.insert(pya.CellInstArray(ly.cell(name).cell_index(), t))
        x += w
    x += beside(x, len(ours))
    x_end = max(kit_row(0, x, y0, below), kit_row(0, x, yr + H, above, 3))
    # The kit row below starts with VDD at y0 in MX, VSS in R0.
    first = "VDD" if below else "VSS"
    other = "VSS" if below else "VDD"
    followpins += [(0, x_end, y0 + r * KH, first if r % 2 == 0 else other) for r in range(H // KH + 3)]
    y0 += (H // KH + 2) * KH + GAP

metal1 = tech.layer("Metal1")
m1 = ly.layer(*metal1)
half = tech.slice["rail_width_nm"] // 2
for x0, x1, y, _ in followpins:
    top.shapes(m1).insert(pya.Box(x0, y - half, x1, y + half))

# No Metal1 may join a VDD followpin to a VSS one.
merged = pya.Region(top.begin_shapes_rec(m1)).merged()
for net in ("VDD", "VSS"):
    lines = pya.Region([pya.Box(x0, y - half, x1, y + half) for x0, x1, y, n in followpins if n == net])
    others = pya.Region([pya.Box(x0, y - half, x1, y + half) for x0, x1, y, n in followpins if n != net])
    joined = merged.interacting(lines).interacting(others)
    if not joined.is_empty():
        b = joined.bbox()
        pv.fail(f"VDD and VSS followpins joined by Metal1 (a short) near ({b.left / 1000:g}, {b.bottom / 1000:g}) um")
print(f"array: kit rows above and below {len(representatives)} cells (every distinct left and right band) "
      f"in R0 and MX, kit {'stacks' if HALF_ROWS == 2 else 'cells'} beside each, "
      f"{len(followpins)} followpins of {2 * half / 1000:g} um; no VDD-VSS short on Metal1")

# Kit cells not placed leave the file.
for c in [c for c in ly.top_cells() if c.name != TOP]:
    ly.prune_cell(c.cell_index(), -1)
os.makedirs(os.path.dirname(out), exist_ok=True)  # noqa: F821 (out from -rd)
ly.write(out + ".tmp.gds")  # noqa: F821
os.replace(out + ".tmp.gds", out)  # noqa: F821
bb = top.bbox()
print(f"array: {len(rows)} rows, {top.child_instances()} instances, {bb.width() / 1000:.1f} x {bb.height() / 1000:.1f} um")
