"""Planted faults for the LVS flow, written as new cells (GDS, CDL, view)
that a fault sheet places beside their undamaged originals.

  kind=contact  remove the only contact of a node: a Cont (else a Via1)
                that is the sole link between two conductors, so the node
                falls apart (a gate contact leaves its gates floating).
  kind=cut      cut the metal of an internal node: an unlabelled net that
                joins several source/drain regions (the MUX2's X0, X1 or
                tail node), cut across one of its Metal2 or Metal1 shapes
                (a slab as wide as the layer's space rule) so that its
                source/drain regions fall into two nets.
  kind=labels   swap pin labels in the layout (-rd swap="A_P:S_P A_N:S_N"):
                the text of each pair changes places, the metal stays. The
                transistor graph is the same, only the names of its pins
                move, so only a check of pin names catches it.
  kind=cdl      edit the copy of the CDL (-rd from="M1P Z_N A_P" -rd
                to="M1P Z_P A_P"; `from` must occur once): the schematic
                no longer describes the layout.

The conductors are traced here (Activ outside GatPoly, GatPoly, Metal1-4
through Cont and Via1-3, the kit's layers from tech.json) to find the
contact and the node; the kit LVS is what must then catch the damage.

Run: klayout -zz -r scripts/plant_lvs.py -rd tech=build/tech.json -rd kind=... -rd src=build/cells/CELL/CELL.json
       -rd name=NEW -rd dst=DIR [-rd root=.] [kind options]
Writes DIR/NEW/NEW.gds, NEW.cdl and NEW.json.
"""
import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pemsyn_views as pv  # noqa: E402

pv.PROG = "plant_lvs"
g = globals()
for k in ("kind", "src", "name", "dst"):
    if not g.get(k):
        pv.fail(f"give -rd {k}=...")
tech = pv.Tech(g.get("tech", "build/tech.json"))
kind, name, root = g["kind"], g["name"], g.get("root", ".")
view = pv.read_view(g["src"], ("cell", "width_nm", "height_nm", "cdl"))
cdl_path = os.path.join(root, view["cdl"])
try:
    with open(cdl_path) as f:
        cdl = f.read()
except OSError as e:
    pv.fail(f"{cdl_path}: cannot read: {e.strerror}")

ly = pya.Layout()
ly.read(view["gds"])
cell = ly.cell(view["cell"])
if cell is None:
    pv.fail(f"{view['gds']}: no cell {view['cell']}")


def region(layer_name):
    li = ly.find_layer(*tech.layer(layer_name))
    return pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()


CONDUCTORS = ["Metal1", "Metal2", "Metal3", "Metal4"]
LINKS = [("Cont", ["sd", "GatPoly"], "Metal1"), ("Via1", ["Metal1"], "Metal2"), ("Via2", ["Metal2"], "Metal3"), ("Via3", ["Metal3"], "Metal4")]


def ends_of(conductors, layer, box):
    """The conductor pieces (layer, index) a link shape joins."""
    lower, upper = next((lo, up) for ln, lo, up in LINKS if ln == layer)
    c = box.center()
    return [(lay, i) for lay in lower + [upper] for i, p in enumerate(conductors.get(lay, [])) if p.inside(c)]


def trace(conductors, ends):
    """Join conductor pieces through links (`ends`: the pieces each link
    joins). Returns the root of each piece (layer, index)."""
    parent = {}

    def find(p):
        while parent.setdefault(p, p) != p:
            parent[p] = parent[parent[p]]
            p = parent[p]
        return p

    for layer, polys in conductors.items():
        for i in range(len(polys)):
            find((layer, i))
    for e in ends:
        for x in e[1:]:
            parent[find(x)] = find(e[0])
    return {p: find(p) for p in parent}


def polys(r):
    return [p for p in r.merged().each()]


gatpoly = region("GatPoly")
conductors = {"sd": polys(region("Activ") - gatpoly), "GatPoly": polys(gatpoly)}
for m in CONDUCTORS:
    conductors[m] = polys(region(m))
links = []
for ln, _, _ in LINKS:
    for p in region(ln).each():
        links.append((ln, p.bbox()))
links.sort(key=lambda lk: ([ln for ln, _, _ in LINKS].index(lk[0]), lk[1].bottom, lk[1].left))
link_ends = [ends_of(conductors, ln, box) for ln, box in links]


def components(conductors, ends):
    roots = trace(conductors, ends)
    return len(set(roots.values())), roots


def labelled_roots(roots, conductors):
    """Roots of pieces that carry a pin label."""
    out = set()
    for m in CONDUCTORS:
        li = ly.find_layer(*tech.layer(m + ".text")) if m + ".text" in tech.layers else None
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                p = s.text_pos
                out |= {roots[(m, i)] for i, poly in enumerate(conductors[m]) if poly.inside(p)}
    return out


def remove_sole_contact():
    n0, _ = components(conductors, link_ends)
    best = None
    for k, (ln, box) in enumerate(links):
        if ln not in ("Cont", "Via1"):
            continue
        n1, _ = components(conductors, link_ends[:k] + link_ends[k + 1 :])
        if n1 > n0:
            on_gate = any(p.inside(box.center()) for p in conductors["GatPoly"])
            rank = (0 if ln == "Cont" else 1, 0 if on_gate else 1, k)
            if best is None or rank < best[0]:
                best = (rank, ln, box)
            if rank[:2] == (0, 0):
                break
    if best is None:
        pv.fail(f"{view['gds']}: no Cont or Via1 is the only link of a node in {view['cell']}")
    _, ln, box = best
    li = ly.find_layer(*tech.layer(ln))
    for s in list(cell.shapes(li).each()):
        if s.bbox() == box:
            cell.shapes(li).erase(s)
            break
    return f"removed the {ln} at {box.center()}, the only link of its node"


def cut_inner_node():
    _, roots = components(conductors, link_ends)
    named = labelled_roots(roots, conductors)
    nets = {}
    for (lay, i), r in roots.items():
        nets.setdefault(r, []).append((lay, i))
    inner = [r for r, pieces in nets.items() if r not in named and sum(1 for lay, _ in pieces if lay == "sd") >= 2]
    inner.sort(key=lambda r: min((conductors[lay][i].bbox().left, conductors[lay][i].bbox().bottom) for lay, i in nets[r]))
    for r in inner:
        sds = [(lay, i) for lay, i in nets[r] if lay == "sd"]
        for m, rule in (("Metal2", "Mn_b"), ("Metal1", "M1_b")):
            slab_w = tech.nm(rule)
            touching = {ln for ln, lo, up in LINKS if m in lo or m == up}
            shapes = sorted([i for lay, i in nets[r] if lay == m], key=lambda i: -conductors[m][i].area())
            for i in shapes:
                bb = conductors[m][i].bbox()
                horizontal = bb.width() >= bb.height()
                span = bb.width() if horizontal else bb.height()
                # A slab across the shape's longer side, tried at a few places.
                for frac in (0.5, 0.35, 0.65, 0.2, 0.8):
                    at = (bb.left if horizontal else bb.bottom) + int(span * frac) // tech.grid_nm * tech.grid_nm
                    if horizontal:
                        slab = pya.Box(at - slab_w // 2, bb.bottom - 1, at + slab_w - slab_w // 2, bb.top + 1)
                    else:
                        slab = pya.Box(bb.left - 1, at - slab_w // 2, bb.right + 1, at + slab_w - slab_w // 2)
                    trial = dict(conductors)
                    trial[m] = conductors[m][:i] + conductors[m][i + 1 :] + polys(pya.Region(conductors[m][i]) - pya.Region(slab))
                    trial_ends = [
                        ends_of(trial, ln, box) if ln in touching else e
                        for (ln, box), e in zip(links, link_ends)
                    ]
                    _, troots = components(trial, trial_ends)
                    if len({troots[p] for p in sds}) > 1:
                        li = ly.find_layer(*tech.layer(m))
                        # Only this node's shape loses the slab.
                        old = pya.Region(cell.shapes(li))
                        cell.shapes(li).clear()
                        cell.shapes(li).insert((old - (pya.Region(conductors[m][i]) & pya.Region(slab))).merged())
                        return f"cut an unlabelled node of {len(sds)} source/drain regions: {m} {slab} removed"
    pv.fail(f"{view['gds']}: no unlabelled node of {view['cell']} could be cut in two")


def swap_labels():
    pairs = [w.split(":") for w in (g.get("swap") or "").split()]
    if not pairs or any(len(p) != 2 for p in pairs):
        pv.fail('give -rd swap="A_P:S_P A_N:S_N"')
    swap = {}
    for a, b in pairs:
        swap[a], swap[b] = b, a
    done = set()
    for m in CONDUCTORS:
        key = m + ".text"
        li = ly.find_layer(*tech.layer(key)) if key in tech.layers else None
        if li is None:
            continue
        for s in list(cell.shapes(li).each()):
            if s.is_text() and s.text_string in swap:
                t = s.text
                done.add(t.string)
                t.string = swap[t.string]
                s.text = t
    if done != set(swap):
        pv.fail(f"{view['gds']}: no label(s) {sorted(set(swap) - done)} in {view['cell']}")
    return "swapped the pin labels " + ", ".join(f"{a}<->{b}" for a, b in pairs)


def edit_cdl(text):
    old, new = g.get("from"), g.get("to")
    if not old or new is None:
        pv.fail('give -rd from="..." -rd to="..."')
    if text.count(old) != 1:
        pv.fail(f"{cdl_path}: {old!r} occurs {text.count(old)} times, not once")
    return text.replace(old, new), f"CDL {old!r} -> {new!r}"


# The copy is its own cell: structure and subcircuit renamed.
lines = cdl.split("\n")
for i, line in enumerate(lines):
    w = line.split()
    if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == view["cell"]:
        lines[i] = line.replace(view["cell"], name, 1)
        break
else:
    pv.fail(f"{cdl_path}: no .SUBCKT {view['cell']}")
new_cdl = "\n".join(lines)
if kind == "contact":
    what = remove_sole_contact()
elif kind == "cut":
    what = cut_inner_node()
elif kind == "labels":
    what = swap_labels()
elif kind == "cdl":
    new_cdl, what = edit_cdl(new_cdl)
else:
    pv.fail(f"kind {kind!r}: not contact, cut, labels or cdl")
cell.name = name

out = os.path.join(g["dst"], name)
os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, name + ".tmp.gds"))
os.replace(os.path.join(out, name + ".tmp.gds"), os.path.join(out, name + ".gds"))
cdl_out = os.path.join(out, name + ".cdl")
pv.write_atomic(cdl_out, new_cdl)
new_view = {k: v for k, v in view.items() if k != "gds"}
new_view["cell"] = name
new_view["schematic"] = name
new_view["cdl"] = os.path.relpath(cdl_out, root)
pv.write_atomic(os.path.join(out, name + ".json"), json.dumps(new_view, indent=1) + "\n")
print(f"planted: {name} (from {view['cell']}): {what}")
