"""Abutment array: every cell beside every other, in N and FN orientation,
rows stacked with MX flips so that rails and bias tracks are shared, and
tapless cells between tap cells. The kit DRC is then run on the array.

Row k holds tap, then for every cell B: A(N) B(N) A(FN) B(FN), where A is
the k-th cell, so each ordered pair meets in every orientation pair across
the rows; a tap cell closes each group of TAP_EVERY cells and the row.
Odd rows are mirrored about x (MX) and share the rail of the row below.

Run: klayout -zz -r scripts/array.py -rd dir=build/cells -rd out=build/array/pemsyn_array.gds
"""
import glob
import json
import os

import pya

TOP = "pemsyn_array"
TAP = "mcml_tap"
# Cells between taps: far enough apart that most cells stand between taps,
# not beside one. The guard rings tie every cell, so this is about abutment.
TAP_EVERY = 8

reports = {}
for path in sorted(glob.glob(os.path.join(dir, "*", "*.json"))):  # noqa: F821 (dir from -rd)
    with open(path) as f:
        r = json.load(f)
    reports[r["cell"]] = r

ly = pya.Layout()
ly.dbu = 0.001
for name in reports:
    ly.read(os.path.join(dir, name, name + ".gds"))  # noqa: F821
top = ly.create_cell(TOP)
height = {r["height_nm"] for r in reports.values()}
assert len(height) == 1, f"cells of different heights: {height}"
H = height.pop()
logic = [n for n in reports if n != TAP]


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


taps = 0
for row, a in enumerate(logic):
    x = place(TAP, 0, row, False)
    since_tap = 0
    for b in logic:
        for name, fx in ((a, False), (b, False), (a, True), (b, True)):
            x += place(name, x, row, fx)
            since_tap += 1
            if since_tap == TAP_EVERY:
                taps += 1
                x += place(TAP, x, row, taps % 2 == 1)
                since_tap = 0
    place(TAP, x, row, True)

os.makedirs(os.path.dirname(out), exist_ok=True)  # noqa: F821 (out from -rd)
ly.write(out)  # noqa: F821
print(f"array: {len(logic)} rows, {top.child_instances()} instances, {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
