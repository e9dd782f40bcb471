"""Expand a single-rail mapped netlist into a netlist of MCML and kit cells.

    python3 block/expand.py --json build/block/pemsyn_demo.json --build build \\
        --tech build/tech.json --lib lib/pemsyn_typ_1p20V_25C.lib ... \\
        --cmos-lib <kit Liberty> --out build/block/pemsyn_demo.v

The input is Yosys's JSON of one flat module (block/synth.tcl): cells of the
single-rail view (block/srlib.py: `<model>_sr` and the free inverter
`pemsyn_swap`) and kit CMOS cells. The output is structural Verilog:

* every signal an MCML cell drives or reads becomes a pair of rails
  `<net>_P`, `<net>_N`; a `pemsyn_swap` costs no cell, its output is its
  input's pair with the rails exchanged;
* a signal that crosses from CMOS (a kit cell or a port) into MCML goes
  through the CMOS-to-MCML converter, one a signal; one that crosses back
  through the MCML-to-CMOS converter;
* every MCML output drives no more than its cell's load limit from the
  Liberty files (liberty.Library.max_load, the smallest over the files,
  so every net stays within the library's max transition at every corner
  given); pin loads are the largest over the files. A net beyond the
  largest drive of its driver's function gets a tree of buffers (the drive
  and the number of buffers of least total area); then every cell takes
  the smallest drive of its function that carries its load, repeated until
  nothing changes, since a larger cell loads its own inputs more;
* one bias cell; supplies, bias nets and taps belong to the physical flow.

Cell functions, pins and drives come from the cell views (block/views.py).
Errors name the file; the output is written atomically."""
import argparse
import json
import re
import sys

import liberty
import srlib
import views


class ExpandError(Exception):
    pass


def natural(s):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def ident(name):
    """A plain Verilog identifier for a Yosys name (core.ra[3] -> core_ra_3)."""
    s = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    return s if s and not s[0].isdigit() else "n_" + s


class Loads:
    """Pin capacitances (largest) and load limits (smallest) over the Liberty
    files of the MCML library, and the kit's pin capacitances."""

    def __init__(self, libs, cmos_lib):
        self.libs = [liberty.Library(p) for p in libs]
        self.cmos = liberty.Library(cmos_lib)
        self.memo = {}
        self.beyond = set()

    def has(self, cell):
        return all(cell in lb.cells for lb in self.libs)

    def cap(self, cell, pin):
        return max(lb.capacitance(cell, pin) for lb in self.libs)

    def cmos_cap(self, cell, pin):
        return self.cmos.capacitance(cell, pin)

    def limit(self, cell, pins):
        """The smallest load limit over the corners. A corner at which the
        output exceeds the maximum transition at every load (limit 0: no
        buffering can help it) is left out and kept in `beyond`, so the
        netlist is sized for the other corners and names the cell as a
        violation (reports/unmet.md, output transition)."""
        k = (cell, tuple(pins))
        if k not in self.memo:
            by_lib = [(lb, min(lb.max_load(cell, p) for p in pins)) for lb in self.libs]
            met = [v for _, v in by_lib if v > 0.0]
            for lb, v in by_lib:
                if v <= 0.0:
                    self.beyond.add((cell, lb.lib.name()))
            self.memo[k] = min(met) if met else 0.0
        return self.memo[k]


class DNet:
    """A differential net: one driver (inst, signal), sinks (inst, signal,
    inverted); an inverted sink has its P pin on the N rail."""

    def __init__(self, base):
        self.base = base
        self.driver = None
        self.sinks = []

    def rails(self, inverted=False):
        p, n = self.base + "_P", self.base + "_N"
        return (n, p) if inverted else (p, n)


class Inst:
    """An MCML cell instance: function, chosen cell, differential inputs
    {signal: (DNet, inverted)}, outputs {signal: DNet}, and CMOS pins
    {signal: wire} of a converter."""

    def __init__(self, name, function, cells):
        self.name, self.function, self.cells = name, function, cells
        self.cell = cells[0]
        self.ins, self.outs, self.cmos = {}, {}, {}


class Netlist:
    def __init__(self, js_path, lib, loads):
        self.path, self.loads = js_path, loads
        try:
            with open(js_path) as f:
                js = json.load(f)
        except OSError as e:
            raise ExpandError("%s: cannot read: %s" % (js_path, e.strerror))
        except ValueError as e:
            raise ExpandError("%s: not valid JSON: %s" % (js_path, e))
        mods = js.get("modules", {})
        flag = lambda m, a: str(mods[m].get("attributes", {}).get(a, "0")).strip("0") != ""
        tops = [m for m in mods if flag(m, "top")]
        if len(tops) != 1:
            raise ExpandError("%s: need one top module, found %s" % (js_path, tops or "none"))
        self.top = tops[0]
        self.mod = mods[self.top]
        self.modules = {m for m in mods if not flag(m, "blackbox")}
        self.by_model = {srlib.sr_name(f): f for f in lib.mapping()}
        self.buffer, self.c2m, self.m2c = lib.buffer(), lib.c2m(), lib.m2c()
        self.bias = lib.bias()
        self.used = set()
        self.insts, self.kit, self.dnets = [], [], []
        self.rails_of, self.cmos_of = {}, {}
        self.notes = []
        self.cmos_wires, self.kit_names, self.unsized = {}, {}, []
        self._read()

    # -- reading the single-rail netlist -----------------------------------

    def err(self, msg):
        raise ExpandError("%s: %s" % (self.path, msg))

    def unique(self, name, suffixes=("",)):
        """name, or name_<k>, such that no name+suffix is taken yet; Verilog
        has one namespace for the nets and instances of a module."""
        n, k = name, 1
        while any(n + x in self.used for x in suffixes):
            n, k = "%s_%d" % (name, k), k + 1
        self.used.update(n + x for x in suffixes)
        return n

    def new_dnet(self, base):
        dn = DNet(self.unique(base, ("_P", "_N")))
        self.dnets.append(dn)
        return dn

    def _read(self):
        self.ports = []
        self.name_of = {}
        for pname, p in self.mod.get("ports", {}).items():
            bits = p["bits"]
            self.ports.append((pname, p["direction"], len(bits)))
            if p["direction"] not in ("input", "output"):
                self.err("port %s is %s; only input and output are supported" % (
                    pname, p["direction"]))
            for i, b in enumerate(bits):
                ref = pname if len(bits) == 1 else "%s[%d]" % (pname, i)
                if b in self.name_of and not isinstance(b, str):
                    self.err("ports %s and %s are the same net" % (self.name_of[b], ref))
                self.name_of[b] = ref
            self.used.add(pname)
        # Public names, top-level before hierarchical, for the other nets.
        best = {}
        for nname, n in self.mod.get("netnames", {}).items():
            if n.get("hide_name"):
                continue
            bits, off = n["bits"], n.get("offset", 0)
            for i, b in enumerate(bits):
                if isinstance(b, str):
                    continue
                idx = (off + len(bits) - 1 - i) if n.get("upto") else off + i
                full = nname if len(bits) == 1 else "%s[%d]" % (nname, idx)
                key = (full.count("."), len(full), natural(full))
                if b not in best or key < best[b][0]:
                    best[b] = (key, full)
        self.best = {b: v[1] for b, v in best.items()}
        self.driver = {}
        self.cells = sorted(self.mod.get("cells", {}).items(), key=lambda kv: natural(kv[0]))
        for pname, p in self.mod.get("ports", {}).items():
            if p["direction"] == "input":
                for b in p["bits"]:
                    self.driver[b] = ("port",)
        for cname, c in self.cells:
            dirs = c.get("port_directions")
            if c["type"] in self.modules:
                self.err("cell %s is an instance of module %s: the netlist is not flat" % (
                    cname, c["type"]))
            if c["type"] not in self.by_model and c["type"] != srlib.SWAP and (
                    not dirs or set(dirs) != set(c["connections"])):
                self.err("cell %s of type %s is neither a single-rail MCML cell of the "
                         "mapping Liberty nor a known CMOS cell" % (cname, c["type"]))
            for pin, bits in c["connections"].items():
                if len(bits) != 1:
                    self.err("cell %s pin %s has %d bits" % (cname, pin, len(bits)))
                b = bits[0]
                if dirs and dirs.get(pin) == "output" and not isinstance(b, str):
                    if b in self.driver:
                        self.err("net %s has two drivers" % self.wire_name(b))
                    self.driver[b] = ("cell", cname, pin)
        self.cell = dict(self.cells)
        self.hidden = {}

    def wire_name(self, b):
        """Verilog name of a single-rail net: its port bit, its best public
        name, or n<k> in the order nets are first named."""
        if b in self.name_of:
            return self.name_of[b]
        if b in self.best:
            return self.best[b]
        if b not in self.hidden:
            self.hidden[b] = "n%d" % (len(self.hidden) + 1)
        return self.hidden[b]

    def kind(self, cname):
        t = self.cell[cname]["type"]
        return "swap" if t == srlib.SWAP else "mcml" if t in self.by_model else "cmos"

    def drv_kind(self, b):
        if isinstance(b, str):
            return "const"
        d = self.driver.get(b)
        if d is None:
            return "undriven"
        return "cmos" if d[0] == "port" else self.kind(d[1])

    # -- rails and converters ----------------------------------------------

    def rails(self, b):
        """(DNet, inverted) that carries single-rail net b in MCML."""
        if b in self.rails_of:
            return self.rails_of[b]
        k = self.drv_kind(b)
        if k in ("const", "undriven"):
            self.err("net %s is %s; an MCML input needs a driven signal (the library has no "
                     "tie cell)" % (self.wire_name(b), "constant %s" % b if k == "const" else
                                    "undriven"))
        if k == "swap":
            c = self.cell[self.driver[b][1]]
            dn, inv = self.rails(c["connections"]["A"][0])
            r = (dn, not inv)
        else:
            dn = self.new_dnet(ident(self.wire_name(b)))
            if k == "cmos":
                conv = self.new_inst("c2m_" + dn.base, self.c2m)
                conv.cmos[self.c2m.inputs[0][0]] = self.cmos_ref(b)
                self.drive(conv, self.c2m.outputs[0][0], dn)
            r = (dn, False)
        self.rails_of[b] = r
        return r

    def cmos_ref(self, b):
        """The CMOS wire of net b: itself when CMOS drives it, else the output
        of an MCML-to-CMOS converter on its rails."""
        if b in self.cmos_of:
            return self.cmos_of[b]
        k = self.drv_kind(b)
        if k == "const":
            ref = "1'b%s" % b
        elif k == "cmos" or k == "undriven":
            ref = self.cmos_name(b)
        else:
            dn, inv = self.rails(b)
            ref = self.cmos_name(b)
            conv = self.new_inst("m2c_" + ident(ref), self.m2c)
            self.connect(conv, self.m2c.inputs[0][0], dn, inv)
            conv.cmos[self.m2c.outputs[0][0]] = ref
        self.cmos_of[b] = ref
        return ref

    def cmos_name(self, b):
        if b in self.name_of:
            return self.name_of[b]
        if b not in self.cmos_wires:
            self.cmos_wires[b] = self.unique(ident(self.wire_name(b)))
        return self.cmos_wires[b]

    def new_inst(self, name, function):
        i = Inst(self.unique(name), function, self.drives(function))
        self.insts.append(i)
        return i

    def drives(self, function):
        """The drives of a function the Liberty files describe, smallest
        first: a drive the views list before its characterization is left
        out (and named in the netlist's header)."""
        if function.cls == "bias":
            return function.cells
        cells = [c for c in function.cells if self.loads.has(c.name)]
        for c in function.cells:
            if c not in cells and c.name not in self.unsized:
                self.unsized.append(c.name)
        if not cells:
            self.err("no drive of %s is in the Liberty files" % function.name)
        return cells

    def connect(self, inst, sig, dn, inv):
        inst.ins[sig] = (dn, inv)
        dn.sinks.append((inst, sig, inv))

    def drive(self, inst, sig, dn):
        inst.outs[sig] = dn
        dn.driver = (inst, sig)

    def expand(self):
        # Outputs first, so each MCML cell is named after the net it drives.
        for cname, c in self.cells:
            if self.kind(cname) != "mcml":
                continue
            f = self.by_model[c["type"]]
            for o, _ in f.outputs:
                b = c["connections"][o][0]
                if isinstance(b, str) or self.driver.get(b) != ("cell", cname, o):
                    self.err("cell %s output %s drives no net" % (cname, o))
            inst = None
            for sig, _ in f.outputs:
                dn, _ = self.rails(c["connections"][sig][0])
                inst = inst or self.new_inst("u_" + dn.base, f)
                self.drive(inst, sig, dn)
            c["inst"] = inst
        for cname, c in self.cells:
            if self.kind(cname) != "mcml":
                continue
            inst = c["inst"]
            for sig, _ in inst.function.inputs:
                dn, inv = self.rails(c["connections"][sig][0])
                self.connect(inst, sig, dn, inv)
        for cname, c in self.cells:
            if self.kind(cname) != "cmos":
                continue
            conns, dirs = {}, c["port_directions"]
            for pin, bits in sorted(c["connections"].items()):
                b = bits[0]
                if dirs[pin] == "output":
                    conns[pin] = self.cmos_name(b) if not isinstance(b, str) else ""
                else:
                    conns[pin] = self.cmos_ref(b)
            self.kit.append((cname, c["type"], conns, dirs))
        for pname, d, w in self.ports:
            if d != "output":
                continue
            for i, b in enumerate(self.mod["ports"][pname]["bits"]):
                ref = pname if w == 1 else "%s[%d]" % (pname, i)
                got = self.cmos_ref(b)
                if got != ref:
                    self.err("output %s is the net %s; the netlist would need an assign" % (
                        ref, got))
        for dn in self.dnets:
            if dn.driver is None:
                self.err("differential net %s has no driver" % dn.base)
        self.size()
        self.new_inst("bias", self.bias)

    # -- sizing and buffering --------------------------------------------

    def pin_load(self, inst, sig, inv):
        """(P rail, N rail) capacitance of one differential input pin."""
        cp = self.loads.cap(inst.cell.name, sig + "_P")
        cn = self.loads.cap(inst.cell.name, sig + "_N")
        return (cn, cp) if inv else (cp, cn)

    def load(self, dn):
        p = sum(self.pin_load(i, s, v)[0] for i, s, v in dn.sinks)
        n = sum(self.pin_load(i, s, v)[1] for i, s, v in dn.sinks)
        return max(p, n)

    def limit(self, cell, sig):
        return self.loads.limit(cell.name, [sig + "_P", sig + "_N"])

    def cmos_load(self, wire):
        """Capacitance of the kit input pins on a CMOS wire (ports count nothing)."""
        return sum(self.loads.cmos_cap(t, pin) for _, t, conns, dirs in self.kit
                   for pin, ref in conns.items() if ref == wire and dirs[pin] == "input")

    def out_ok(self, inst, cell):
        """True if cell (a drive of inst's function) carries every output load."""
        for sig, dn in inst.outs.items():
            if self.load(dn) > self.limit(cell, sig):
                return False
        for sig, wire in inst.cmos.items():
            if any(sig == s for s, _ in inst.function.outputs):
                lim = self.loads.limit(cell.name, [sig])
                if self.cmos_load(wire) > lim:
                    return False
        return True

    def size(self):
        """Trees on the nets that need them, then every cell at the smallest
        drive that carries its loads, again and again from the original
        sinks until no cell outside the trees changes. A larger cell loads
        its own inputs more, so the sizes may cycle: once a set of sizes
        comes back, drives may only grow from then on, which ends."""
        roots, seen, grow = list(self.dnets), set(), False
        while True:
            self.trees, self.notes = [], []
            for dn in roots:
                inst, sig = dn.driver
                top = inst.cells[-1]
                if self.load(dn) > self.limit(top, sig):
                    self.buffer_tree(dn, self.limit(top, sig))
            changed = False
            for inst in self.insts:
                lo = inst.cell.factor if grow else 0
                cell = next((c for c in inst.cells if c.factor >= lo
                             and self.out_ok(inst, c)), inst.cells[-1])
                if cell is not inst.cell:
                    changed = changed or inst.function is not self.buffer
                    inst.cell = cell
            if not changed:
                break
            state = tuple(i.cell.name for i in self.insts if i.function is not self.buffer)
            grow = grow or state in seen
            seen.add(state)
            self.tear_down()
        for inst in self.insts:
            if not self.out_ok(inst, inst.cell):
                self.err("no drive of %s carries the load of %s" % (inst.function.name,
                                                                     inst.name))

    def tear_down(self):
        """Undo every buffer tree: the sinks back on their root nets."""
        for dn, sinks, bufs, subs in reversed(self.trees):
            dn.sinks = sinks
            for inst, sig, inv in sinks:
                inst.ins[sig] = (dn, inv)
            for b in bufs:
                self.insts.remove(b)
                self.used.discard(b.name)
            for sub in subs:
                self.dnets.remove(sub)
                self.used.difference_update(sub.rails())

    def buffer_tree(self, dn, root_limit):
        """Split the sinks of dn over buffers, level by level, until the
        driver's largest drive carries the buffers' inputs."""
        sig_in, sig_out = self.buffer.inputs[0][0], self.buffer.outputs[0][0]
        saved = list(dn.sinks)
        sinks = sorted(dn.sinks, key=lambda s: (natural(s[0].name), s[1]))
        plan = self.plan([max(self.pin_load(*s)) for s in sinks], root_limit, dn.base)
        before = self.load(dn)
        bufs, subs = [], []
        # numbered from the root down: the leaves' buffers come last
        first = [sum(len(g) for _, g in plan[d + 1:]) for d in range(len(plan))]
        level = sinks
        for (cell, groups), k0 in zip(plan, first):
            nxt = []
            for k, g in enumerate(groups):
                sub = self.new_dnet("%s_b%d" % (dn.base, k0 + k))
                subs.append(sub)
                b = self.new_inst("buf_" + sub.base, self.buffer)
                bufs.append(b)
                b.cell = cell
                self.drive(b, sig_out, sub)
                for inst, sig, inv in (level[j] for j in g):
                    dn.sinks.remove((inst, sig, inv))
                    inst.ins[sig] = (sub, inv)
                    sub.sinks.append((inst, sig, inv))
                self.connect(b, sig_in, dn, False)
                nxt.append((b, sig_in, False))
            level = nxt
        self.trees.append((dn, saved, bufs, subs))
        self.notes.append("%s: %d sinks, %.1f fF > %.1f fF the largest %s carries: %s" % (
            dn.base, len(sinks), before * 1e3, root_limit * 1e3, dn.driver[0].function.name,
            ", then ".join("%d x %s" % (len(g), c.name) for c, g in reversed(plan))))

    def plan(self, caps, root_limit, base):
        """[(buffer cell, [sink index groups])] from the sinks up: at each
        level the buffer drive whose tree has the least total area."""
        best = None
        for cell in self.drives(self.buffer):
            lim = self.limit(cell, self.buffer.outputs[0][0])
            if max(caps) > lim:
                continue
            groups, cur, acc = [], [], 0.0
            for j, c in enumerate(caps):
                if cur and acc + c > lim:
                    groups.append(cur)
                    cur, acc = [], 0.0
                cur.append(j)
                acc += c
            groups.append(cur)
            cin = max(self.loads.cap(cell.name, self.buffer.inputs[0][0] + r) for r in ("_P", "_N"))
            up = [cin] * len(groups)
            if sum(up) >= sum(caps):
                continue
            rest = [] if sum(up) <= root_limit else self.plan(up, root_limit, base)
            if rest is None:
                continue
            area = len(groups) * cell.area + sum(len(g) * c.area for c, g in rest)
            if best is None or area < best[0]:
                best = (area, [(cell, groups)] + rest)
        if best is None:
            self.err("net %s: no tree of %s carries its sinks" % (base, self.buffer.name))
        return best[1]

    # -- writing -----------------------------------------------------------

    def verilog(self):
        counts = {}
        for i in self.insts:
            counts[i.cell.name] = counts.get(i.cell.name, 0) + 1
        for _, t, _, _ in self.kit:
            counts[t] = counts.get(t, 0) + 1
        out = ["// %s: written by the RTL-to-MCML path (docs/block.md, From RTL:" % self.top,
               "// block/synth.tcl, block/expand.py); do not edit. Cells:"]
        out += ["//   %4d %s" % (n, c) for c, n in sorted(counts.items())]
        out.append("// Buffered nets (load limits from the Liberty, liberty.Library.max_load):")
        out += ["//   " + n for n in self.notes] or ["//   none"]
        if self.unsized:
            out.append("// Drives not in the Liberty files, not used: " + " ".join(sorted(self.unsized)))
        if self.loads.beyond:
            out.append("// Over the maximum transition at every load, sized for the other corners: " +
                       " ".join("%s (%s)" % cl for cl in sorted(self.loads.beyond)))
        out += ["`timescale 1ns/1ps", "module %s (%s);" % (self.top, ", ".join(
            p for p, _, _ in self.ports))]
        for p, d, w in self.ports:
            out.append("  %s %s%s;" % (d, "[%d:0] " % (w - 1) if w > 1 else "", p))
        wires = sorted(self.cmos_wires.values(), key=natural)
        out += ["  wire %s;" % w for w in wires]
        for dn in sorted(self.dnets, key=lambda d: natural(d.base)):
            out.append("  wire %s, %s;" % dn.rails())
        order = {"bias": 0, "converter": 1}
        for i in sorted(self.insts, key=lambda i: (order.get(i.function.cls, 2), natural(i.name))):
            pins = []
            for sig, kind in i.function.inputs + i.function.outputs:
                if kind == "cmos":
                    pins.append(".%s(%s)" % (sig, i.cmos[sig]))
                elif sig in i.ins:
                    dn, inv = i.ins[sig]
                    pins.append(".%s_P(%s), .%s_N(%s)" % ((sig, dn.rails(inv)[0], sig,
                                                          dn.rails(inv)[1])))
                else:
                    pins.append(".%s_P(%s), .%s_N(%s)" % (sig, i.outs[sig].rails()[0], sig,
                                                         i.outs[sig].rails()[1]))
            out.append("  %s %s (%s);" % (i.cell.name, i.name, ", ".join(pins)))
        for k in sorted(self.kit, key=lambda k: natural(self.kit_name(k))):
            out.append("  %s %s (%s);" % (k[1], self.kit_name(k), ", ".join(
                ".%s(%s)" % (p, r) for p, r in sorted(k[2].items()))))
        out.append("endmodule")
        return "\n".join(out) + "\n"

    def kit_name(self, k):
        """A kit cell is named after the wire on its first output."""
        cname, _, conns, dirs = k
        if cname not in self.kit_names:
            outs = [conns[p] for p in sorted(conns) if dirs[p] == "output" and conns[p]]
            self.kit_names[cname] = self.unique("k_" + ident(outs[0] if outs else cname))
        return self.kit_names[cname]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--json", required=True, help="Yosys write_json of the mapped netlist")
    ap.add_argument("--build", required=True, help="build folder with the cell views")
    ap.add_argument("--tech", required=True, help="process view (pemsyn tech)")
    ap.add_argument("--lib", action="append", required=True, help="Liberty of the MCML cells")
    ap.add_argument("--cmos-lib", required=True, help="Liberty of the kit cells (pin loads)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        lib = views.Library(a.build, a.tech)
        nl = Netlist(a.json, lib, Loads(a.lib, a.cmos_lib))
        nl.expand()
        views.write_atomic(a.out, nl.verilog())
    except (ExpandError, views.CharError, liberty.LibertyError) as e:
        print("expand: error: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
