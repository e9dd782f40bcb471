"""LEF against GDS: the abstract a router sees must describe the layout.

For every cell folder under `dir` (or only `cell`), klayout.db reads
<cell>.lef and <cell>.gds and checks on each metal the LEF names:
 1. every PIN port rectangle lies on drawn metal of its layer that belongs
    to the pin's own net (nets traced in the GDS through Metal1-Metal5 and
    Via1-Via4, named by the labels on MetalN.text);
 2. every OBS rectangle lies on drawn metal of its layer;
 3. every drawn metal shape is covered by the PIN ports and OBS of its
    layer (nothing left unblocked), and every GDS pin shape (MetalN.pin) by
    the LEF port of the pin whose label it carries;
 4. every signal pin can be reached from above: somewhere along its Metal2
    port a Via2 with its Metal3 landing fits clear of all drawn Metal3 by
    the Metal3 space (a stub walled in on Metal3 leaves a block router only
    Metal2 jogs into the cell, which it may not fit).
Layer numbers come from the process view pemsyn writes (build/tech.json);
a LEF layer is matched to the kit layer of the same name.

Run: klayout -zz -r scripts/lef_gds.py -rd tech=build/tech.json -rd dir=build/cells [-rd cell=mcml_buf_x1]
Exits 1 naming every fault.
"""
import glob
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "lef_gds"
T = pv.Tech(tech)  # noqa: F821 (tech from -rd)
# Conductors traced for nets: metals and the vias between them. Contacts
# and poly are left out: a poly resistor would join its two ends.
METALS = [f"Metal{n}" for n in range(1, 6)]
_process = pv.read_json(tech, ["supplies", "bias_nets"])  # noqa: F821
NOT_SIGNALS = set(_process["supplies"]) | set(_process["bias_nets"])
# A Via2 landing (rule names of the kit's Metal-n/Via-n table): the via, its
# Metal3 enclosure along and across a horizontal wire, the Metal3 space.
VIA, END, SIDE, SPACE = (T.rule(k) for k in ("Vn_a", "Vn_c1", "Mn_c", "Mn_b"))
VIAS = [f"Via{n}" for n in range(1, 5)]
SHOW = 3  # pieces named per fault


def kit(name, purpose):
    """Layer of `name` (Metal2, Via1) for `purpose` drw, pin or text."""
    return T.layer(name if purpose == "drw" else f"{name}.{purpose}")


def boxes(region, dbu):
    """The first few pieces of a region, in um, for a message."""
    out = [str(p.bbox().to_dtype(dbu)) for p in list(region.each())[:SHOW]]
    more = region.count() - SHOW
    return ", ".join(out) + (f" and {more} more" if more > 0 else "")


def read(path, cell, errors, options=None):
    """(layout, top cell) of `path`, or None with the reason in errors."""
    ly = pya.Layout()
    try:
        if options:
            ly.read(path, options)
        else:
            ly.read(path)
    except RuntimeError as e:
        errors.append(f"{path}: cannot read: {e}")
        return None
    top = ly.cell(cell)
    if top is None:
        errors.append(f"{path}: no cell (MACRO) {cell}")
        return None
    return ly, top


def read_lef(path, cell, errors):
    """(dbu, ports {(pin, layer): Region}, obs {layer: [Polygon]}) of MACRO
    cell, or None with the reason in errors."""
    opt = pya.LoadLayoutOptions()
    opt.lefdef_config.produce_pin_props = True
    opt.lefdef_config.pin_property_name = "pin"
    got = read(path, cell, errors, opt)
    if got is None:
        return None
    ly, top = got
    ports, obs = {}, {}
    for li in ly.layer_indexes():
        layer, _, purpose = ly.get_info(li).name.partition(".")
        if purpose not in ("PIN", "OBS") or top.shapes(li).is_empty():
            continue
        if layer not in METALS:
            errors.append(f"{path}: {purpose} on {layer}, which is not a metal this check traces")
            continue
        for s in top.shapes(li).each():
            if purpose == "PIN":
                ports.setdefault((s.property("pin"), layer), pya.Region()).insert(s.polygon)
            else:
                obs.setdefault(layer, []).append(s.polygon)
    return ly.dbu, ports, obs


def check(base, cell, errors):
    lef, gds = base + ".lef", base + ".gds"
    for f in (lef, gds):
        if not os.path.isfile(f):
            errors.append(f"{f}: missing")
            return
    abstract, layout = read_lef(lef, cell, errors), read(gds, cell, errors)
    if abstract is None or layout is None:
        return
    lef_dbu, ports, obs = abstract
    ly, top = layout
    if abs(ly.dbu - lef_dbu) > 1e-12:
        errors.append(f"{lef}: database unit {lef_dbu} um differs from the GDS's {ly.dbu} um")
        return
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    drawn = {m: l2n.make_layer(ly.layer(*kit(m, "drw")), m) for m in METALS}
    flat = {m: pya.Region(top.begin_shapes_rec(ly.layer(*kit(m, "drw")))) for m in METALS}
    vias = [l2n.make_layer(ly.layer(*kit(v, "drw")), v) for v in VIAS]
    for m in METALS:
        l2n.connect(drawn[m])
        text = l2n.make_text_layer(ly.layer(*kit(m, "text")), m + "_text")
        l2n.connect(drawn[m], text)
    for lower, via, upper in zip(METALS, vias, METALS[1:]):
        l2n.connect(via)
        l2n.connect(drawn[lower], via)
        l2n.connect(via, drawn[upper])
    l2n.extract_netlist()
    nets = list(l2n.netlist().circuit_by_name(cell).each_net())

    def metal_of(name, m):
        """Drawn metal on m of every net the label `name` names."""
        r = pya.Region()
        for n in nets:
            if name in (n.name or "").split(","):
                r += l2n.shapes_of_net(n, drawn[m], True)
        return r

    def names_on(region, m):
        touched = [n for n in nets if not (l2n.shapes_of_net(n, drawn[m], True) & region).is_empty()]
        return sorted({n.name or "(unlabelled)" for n in touched})

    # 1. Ports on their own net's metal.
    for (pin, m), port in sorted(ports.items()):
        if all(metal_of(pin, x).is_empty() for x in METALS):
            errors.append(f"{gds}: no net labelled {pin} (LEF PIN {pin})")
            continue
        own = metal_of(pin, m)
        for piece in port.each():
            off = pya.Region(piece) - own
            if off.is_empty():
                continue
            bare = off - flat[m]
            if not bare.is_empty():
                errors.append(
                    f"{lef}: PIN {pin} port {boxes(pya.Region(piece), ly.dbu)} on {m} is off drawn metal "
                    f"at {boxes(bare, ly.dbu)}"
                )
            else:
                errors.append(
                    f"{lef}: PIN {pin} port {boxes(pya.Region(piece), ly.dbu)} on {m} lies on metal of net(s) "
                    f"{', '.join(names_on(off, m))}, not {pin}"
                )
    # 2. Obstructions on drawn metal.
    for m, polys in sorted(obs.items()):
        for p in polys:
            bare = pya.Region(p) - flat[m]
            if not bare.is_empty():
                errors.append(
                    f"{lef}: OBS {boxes(pya.Region(p), ly.dbu)} on {m} is off drawn metal at {boxes(bare, ly.dbu)}"
                )
    # 3. All drawn metal blocked or pinned; every GDS pin shape in its LEF port.
    for m in METALS:
        cover = pya.Region()
        for p in obs.get(m, []):
            cover.insert(p)
        for (pin, pm), port in ports.items():
            if pm == m:
                cover += port
        open_metal = flat[m] - cover
        if not open_metal.is_empty():
            errors.append(f"{lef}: drawn {m} neither PIN nor OBS at {boxes(open_metal, ly.dbu)}")
        labels = pya.Texts(top.begin_shapes_rec(ly.layer(*kit(m, "text"))))
        for shape in pya.Region(top.begin_shapes_rec(ly.layer(*kit(m, "pin")))).each():
            names = sorted({t.string for t in labels.each() if shape.inside(pya.Point(t.x, t.y))})
            if len(names) != 1:
                errors.append(
                    f"{gds}: {m} pin shape {boxes(pya.Region(shape), ly.dbu)} carries labels {names}, not one"
                )
                continue
            uncovered = pya.Region(shape) - ports.get((names[0], m), pya.Region())
            if not uncovered.is_empty():
                errors.append(
                    f"{lef}: GDS pin shape of {names[0]} on {m} not in LEF PIN {names[0]} at {boxes(uncovered, ly.dbu)}"
                )
    # 4. A Via2 landing from above on every signal pin.
    um = lambda v: round(v / ly.dbu)  # noqa: E731
    keep_out = flat["Metal3"].sized(um(SPACE + VIA / 2 + END), um(SPACE + VIA / 2 + SIDE), 2)
    for (pin, m), port in sorted(ports.items()):
        if m != "Metal2" or pin in NOT_SIGNALS:
            continue
        # Via centres that keep the via inside the port with its end enclosure.
        centres = port.sized(-um(VIA / 2), -um(VIA / 2 + END), 2) - keep_out
        if centres.is_empty():
            errors.append(f"{lef}: PIN {pin} on Metal2 has no Via2 landing free of Metal3 at {boxes(port, ly.dbu)}")


errors = []
want = globals().get("cell")
folders = sorted(d for d in glob.glob(os.path.join(dir, "*")) if os.path.isdir(d))  # noqa: F821 (dir from -rd)
cells = [os.path.basename(d) for d in folders if want in (None, os.path.basename(d))]
if not cells:
    errors.append(f"{dir}: no cell folder{' ' + want if want else ''}")  # noqa: F821
for c in cells:
    check(os.path.join(dir, c, c), c, errors)  # noqa: F821
for e in errors:
    print("lef-gds:", e)
print(f"lef-gds: {len(cells)} cell(s), {len(errors)} fault(s)")
sys.exit(1 if errors else 0)
