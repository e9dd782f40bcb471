"""Read what pemsyn tells the check scripts (docs/views.md): the process view
build/tech.json (`rules`, `layers`) and the cell views
build/cells/<cell>/<cell>.json. Imported by the KLayout scripts of the
library checks; bad input stops with an error naming the file.
"""
import json
import os
import re
import sys


# The name errors start with; each script sets its own.
PROG = "check"


def fail(msg):
    """Stop the script with `msg` on stderr (klayout -zz exits 1)."""
    sys.stderr.write(f"{PROG}: error: {msg}\n")
    sys.exit(1)


def read_json(path, keys):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        fail(f"{path}: cannot read: {e.strerror}")
    except json.JSONDecodeError as e:
        fail(f"{path}: not JSON: {e}")
    missing = [k for k in keys if k not in data]
    if missing:
        fail(f"{path}: missing key(s) {', '.join(missing)}")
    return data


class Tech:
    """The kit's rule table (um) and layer numbers by kit name."""

    def __init__(self, path):
        self.path = path
        data = read_json(path, ["rules", "layers"])
        self.rules = data["rules"]
        self.layers = {}
        for name, ld in data["layers"].items():
            if not (isinstance(ld, list) and len(ld) == 2 and all(isinstance(x, int) for x in ld)):
                fail(f"{path}: layer {name} is {ld!r}, not [layer, datatype]")
            self.layers[name] = tuple(ld)
        self.names = {ld: name for name, ld in self.layers.items()}
        self.grid_nm = self.nm("grid")
        self.slice = data.get("slice", {})
        self.heights = data.get("heights", [])
        self.deck_layers = {tuple(ld) for ld in data.get("deck_layers", [])}

    def rule(self, key):
        v = self.rules.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            fail(f"{self.path}: rule {key} is {v!r}, not a number")
        return v

    def nm(self, key):
        """A length rule in nm (the rule table is in um)."""
        return round(self.rule(key) * 1000)

    def layer(self, name):
        if name not in self.layers:
            fail(f"{self.path}: no layer {name}")
        return self.layers[name]

    def name(self, ld):
        return self.names.get(tuple(ld), f"{ld[0]}/{ld[1]}")


# Rule families of the kit's table (key prefix before "_") that govern each
# drawing layer a cell may carry. LU (latch-up: distance from P+/N+ Activ to
# a tie, through NWell and pSD) reaches furthest.
FAMILIES = {
    "Activ": ["Act", "LU"],
    "GatPoly": ["Gat"],
    "Cont": ["Cnt"],
    "pSD": ["pSD", "LU"],
    "NWell": ["NW", "LU"],
    "SalBlock": ["Sal"],
    "EXTBlock": ["EXTB"],
    "PolyRes": ["Rppd", "Rsil", "Rhi"],
    "Metal1": ["M1"],
    "Via1": ["V1"],
    "Metal2": ["Mn"],
    "Via2": ["Vn"],
    "Metal3": ["Mn"],
    "Via3": ["Vn"],
    "Metal4": ["Mn"],
    "Via4": ["Vn"],
    "Metal5": ["Mn"],
}


def reach_nm(tech, drawn, who):
    """How far any rule on the drawn layers can look from a shape: the
    largest value of their rule families. Widths, areas and counts of the
    same families only make the bound larger, never smaller."""
    families = set()
    for ld in drawn:
        name = tech.name(ld)
        if name.endswith((".pin", ".text")) or (tech.deck_layers and tuple(ld) not in tech.deck_layers):
            continue  # labels, and layers no kit rule reads (a kit cell's outline)
        if name not in FAMILIES:
            fail(f"{who}: draws {name} ({ld[0]}/{ld[1]}), for which no rule family is known (scripts/pemsyn_views.py FAMILIES)")
        families.update(FAMILIES[name])
    values = [
        v for k, v in tech.rules.items() if k.split("_")[0] in families and isinstance(v, (int, float)) and not isinstance(v, bool)
    ]
    return round(max(values) * 1000)


def read_view(path, keys=("cell", "width_nm", "height_nm", "devices")):
    """A cell view, with `gds` (the GDS beside it) added."""
    view = read_json(path, keys)
    view["gds"] = os.path.join(os.path.dirname(path), view["cell"] + ".gds")
    if not os.path.isfile(view["gds"]):
        fail(f"{path}: no GDS {view['gds']} beside it")
    return view


def split_paths(value, what):
    paths = (value or "").split()
    if not paths:
        fail(f"no {what} given")
    return paths


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder, so a
    reader sees the old file or the complete new one, never half of it, and
    a failed write leaves nothing behind. Every tool writes through this."""
    import tempfile

    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp-")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def kit_outlines(lef_path):
    """{macro: (x0, y0, x1, y1) in nm} from a LEF's SIZE and ORIGIN."""
    try:
        with open(lef_path) as f:
            lef = f.read()
    except OSError as e:
        fail(f"{lef_path}: cannot read: {e.strerror}")
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", lef, re.S | re.M):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        origin = re.search(r"ORIGIN\s+(-?[\d.]+)\s+(-?[\d.]+)", m.group(2))
        if size:
            ox, oy = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
            w, h = float(size.group(1)), float(size.group(2))
            out[m.group(1)] = (round(-ox * 1000), round(-oy * 1000), round((w - ox) * 1000), round((h - oy) * 1000))
    if not out:
        fail(f"{lef_path}: no MACRO with a SIZE")
    return out


def kit_stdcell(kind):
    """The kit's standard-cell GDS or LEF."""
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    return os.path.join(base, kind, "sg13g2_stdcell." + kind)


def distance(a, b, probe):
    """Smallest distance between two klayout.db regions (0 if they touch),
    None if nothing of one lies within probe of the other."""
    import pya  # only the KLayout scripts call this

    if a.is_empty() or b.is_empty():
        return None
    if not (a & b).is_empty():
        return 0
    pairs = a.separation_check(b, probe, False, pya.Region.Euclidian)
    return min((p.distance() for p in pairs.each()), default=None)
