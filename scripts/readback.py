"""Read every GDS and LEF pemsyn wrote back with klayout.db and compare them
with the report pemsyn made of what it wrote (<cell>.json beside them):
bounding box, layer set, pin shapes (datatype 2) and labels (datatype 25)
in the GDS; outline, pins and pin shapes in the LEF.

Run: klayout -zz -r scripts/readback.py -rd dir=build/cells
Exits 1 and names every mismatch if any cell disagrees.
"""
import glob
import json
import os
import sys

import pya

DBU_NM = 1  # pemsyn writes 1 nm database units


def box_nm(b, dbu):
    scale = dbu * 1000.0 / DBU_NM
    return [round(b.left * scale), round(b.bottom * scale), round(b.right * scale), round(b.top * scale)]


def check_gds(gds, rep, errors):
    ly = pya.Layout()
    ly.read(gds)
    cell = ly.cell(rep["cell"])
    if cell is None:
        errors.append(f"{gds}: no cell {rep['cell']}")
        return
    if len(list(ly.top_cells())) != 1:
        errors.append(f"{gds}: expected exactly one top cell")
    got = box_nm(cell.bbox(), ly.dbu)
    if got != rep["gds_bbox_nm"]:
        errors.append(f"{gds}: bbox {got} != reported {rep['gds_bbox_nm']}")
    layers = sorted(
        [ly.get_info(li).layer, ly.get_info(li).datatype] for li in ly.layer_indexes() if not cell.shapes(li).is_empty()
    )
    if layers != sorted(rep["layers"]):
        errors.append(f"{gds}: layers {layers} != reported {sorted(rep['layers'])}")
    for pin in rep["pins"]:
        pl, pd = pin["pin_layer"]
        tl, td = pin["text_layer"]
        li = ly.find_layer(pl, pd)
        boxes = [box_nm(s.bbox(), ly.dbu) for s in cell.shapes(li).each()] if li is not None else []
        if pin["rect_nm"] not in boxes:
            errors.append(f"{gds}: pin {pin['name']} shape {pin['rect_nm']} not on {pl}/{pd}")
        ti = ly.find_layer(tl, td)
        r = pin["rect_nm"]
        found = False
        if ti is not None:
            for s in cell.shapes(ti).each():
                if s.is_text() and s.text_string == pin["name"]:
                    x, y = s.text_pos.x * ly.dbu * 1000, s.text_pos.y * ly.dbu * 1000
                    found = found or (r[0] <= x <= r[2] and r[1] <= y <= r[3])
        if not found:
            errors.append(f"{gds}: label {pin['name']} not inside its pin on {tl}/{td}")


def check_lef(lef, rep, errors):
    ly = pya.Layout()
    ly.read(lef)
    cell = ly.cell(rep["cell"])
    if cell is None:
        errors.append(f"{lef}: no MACRO {rep['cell']}")
        return
    outline = None
    pins = {}
    for li in ly.layer_indexes():
        name = ly.get_info(li).name
        for s in cell.shapes(li).each():
            if name == "OUTLINE":
                outline = box_nm(s.bbox(), ly.dbu)
            elif name.endswith(".PIN"):
                pins.setdefault(name[: -len(".PIN")], []).append(box_nm(s.bbox(), ly.dbu))
            elif name.endswith(".LABEL") and s.is_text():
                pins.setdefault("labels", []).append(s.text_string)
    want = [0, 0, rep["width_nm"], rep["height_nm"]]
    if outline != want:
        errors.append(f"{lef}: SIZE/ORIGIN outline {outline} != {want}")
    for pin in rep["pins"]:
        if pin["rect_nm"] not in pins.get(pin["lef_layer"], []):
            errors.append(f"{lef}: pin {pin['name']} has no {pin['lef_layer']} shape {pin['rect_nm']}")
        if pin["name"] not in pins.get("labels", []):
            errors.append(f"{lef}: no PIN {pin['name']}")


errors = []
reports = sorted(glob.glob(os.path.join(dir, "*", "*.json")))  # noqa: F821 (dir comes from -rd)
if not reports:
    errors.append(f"{dir}: no cell reports found")  # noqa: F821
for rep_path in reports:
    with open(rep_path) as f:
        rep = json.load(f)
    base = rep_path[: -len(".json")]
    check_gds(base + ".gds", rep, errors)
    check_lef(base + ".lef", rep, errors)
for e in errors:
    print("readback:", e)
print(f"readback: {len(reports)} cell(s), {len(errors)} mismatch(es)")
sys.exit(1 if errors else 0)
