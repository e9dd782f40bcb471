"""Shared pieces of the PEMSYN characterization: the process view and the
cell views pemsyn writes (docs/views.md), atomic writes and ngspice runs.

Every fact about the process (corners, supplies, bias nets, swing) comes
from the process view `build/tech.json`, every fact about a cell (signals,
class, logic, Verilog files, outline) from its cell view
`build/cells/<cell>/<cell>.json`; nothing here parses LEF or Verilog.
Standard library only.  Every error names the file it is about."""
import json
import os
import sys
import re
import subprocess

import logic

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from pemsyn_views import write_atomic  # noqa: E402,F401 (one writer for every tool)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CharError(Exception):
    """Bad input or a tool that failed: stops the run (exit 2)."""



def read_json(path):
    try:
        with open(path) as f:
            return json.load(f)
    except OSError as e:
        raise CharError("%s: cannot read: %s" % (path, e.strerror))
    except ValueError as e:
        raise CharError("%s: not valid JSON: %s" % (path, e))


def need(js, key, kind, path, where=""):
    """js[key], which must be of type kind; else an error naming the file."""
    if not isinstance(js, dict) or key not in js:
        raise CharError("%s: no %s%s" % (path, where, key))
    v = js[key]
    if kind is float and isinstance(v, int) and not isinstance(v, bool):
        v = float(v)
    if not isinstance(v, kind) or isinstance(v, bool) and kind is not bool:
        raise CharError("%s: %s%s is %r, not %s" % (path, where, key, v, kind.__name__))
    return v


class Tech:
    """The process view (`pemsyn tech`, docs/views.md): corners, the corners
    CI checks the sizing at (check_corners), the corners the library
    publishes Liberty at (liberty_corners, each with the kit's name for it)
    and the others (summary_corners), supply and bias net names, the
    nominal supply and the stated swing, the drive rows."""

    def __init__(self, path):
        self.path = path
        js = read_json(path)
        self.corners, self.liberty = {}, {}
        for name, c in need(js, "corners", dict, path).items():
            w = "corners.%s." % name
            self.corners[name] = (need(c, "models", str, path, w), need(c, "temp_c", float, path, w),
                                  need(c, "vdd", float, path, w))
            if c.get("liberty") is not None:
                self.liberty[name] = need(c, "liberty", str, path, w)
        self.check_corners = need(js, "check_corners", list, path)
        if not self.check_corners:
            raise CharError("%s: check_corners is empty" % path)
        for c in self.check_corners:
            if c not in self.corners:
                raise CharError("%s: check corner %r is not in corners" % (path, c))
        self.liberty_corners = need(js, "liberty_corners", list, path)
        self.summary_corners = need(js, "summary_corners", list, path)
        if not self.liberty_corners:
            raise CharError("%s: liberty_corners is empty" % path)
        if sorted(self.liberty_corners) != sorted(self.liberty):
            raise CharError("%s: liberty_corners %s are not the corners with a liberty name (%s)"
                            % (path, self.liberty_corners, " ".join(sorted(self.liberty))))
        if sorted(self.liberty_corners + self.summary_corners) != sorted(self.corners):
            raise CharError("%s: liberty_corners %s and summary_corners %s are not the corners "
                            "(%s), each once" % (path, self.liberty_corners,
                                                 self.summary_corners,
                                                 " ".join(sorted(self.corners))))
        # every corner the extracted cells are checked at
        self.model_corners = self.liberty_corners + self.summary_corners
        self.supplies = need(js, "supplies", list, path)
        if len(self.supplies) != 2:
            raise CharError("%s: supplies %s is not [power, ground]" % (path, self.supplies))
        self.power, self.ground = self.supplies
        self.bias_nets = need(js, "bias_nets", list, path)
        self.vdd = need(js, "vdd", float, path)
        self.swing = need(js, "swing_v", float, path)
        if not 0 < self.swing < self.vdd:
            raise CharError("%s: swing_v %g is not between 0 and vdd %g" % (path, self.swing,
                                                                             self.vdd))
        # {half-rows: name suffix} of every slice height (docs/slice.md)
        self.heights = {need(h, "half_rows", int, path): need(h, "suffix", str, path)
                        for h in need(js, "heights", list, path)}
        drives = need(js, "drives", dict, path)
        self.drives = sorted(drives, key=lambda d: (drives[d], d))

    def corner(self, name):
        """(MOS library section, temperature in C, supply in V) of a corner."""
        if name not in self.corners:
            raise CharError("%s: no corner %r (has %s)" % (self.path, name,
                                                           " ".join(sorted(self.corners))))
        return self.corners[name]

    def library(self, corner, suffix=""):
        """Name of our Liberty library at a Liberty corner: the kit's name
        for the corner after ours, as the kit's sg13g2_stdcell_<name>; the
        cells of a slice height whose names carry `suffix` (`_r1`) have a
        library of their own, pemsyn_r1_<name>."""
        if corner not in self.liberty:
            raise CharError("%s: corner %r has no Liberty name (the Liberty corners are %s)" % (
                self.path, corner, " ".join(self.liberty_corners)))
        return "pemsyn%s_%s" % (suffix, self.liberty[corner])

    def vdd_at(self, corner):
        return self.corner(corner)[2]

    def swing_at(self, corner):
        """The stated single-ended swing at a corner: swing_v at the nominal
        supply, and the bias holds the same ratio at every supply."""
        return self.swing * self.vdd_at(corner) / self.vdd

    def spice_header(self, corner, title):
        lib, temp, _ = self.corner(corner)
        return ["* " + title, ".lib cornerMOSlv.lib " + lib, ".lib cornerRES.lib res_typ",
                ".temp %g" % temp]

    def rail_nets(self):
        """Supply and bias nets: each must run across every cell."""
        return self.supplies + self.bias_nets


CLASSES = ("combinational", "converter", "latch", "flipflop", "bias", "passive")


class Cell:
    """One generated cell, read from its cell view (docs/views.md).

    inputs, outputs: [(signal, "diff" | "cmos")] in pin order;
    kind: "combinational" (combinational cells and converters),
    "sequential" (seq: "latch" or "flipflop"), "bias" or "passive";
    logic: {output: parsed expression}; clock and data: the clock and the
    data input of a latch or flip-flop."""

    def __init__(self, build, name, tech):
        self.name = name
        self.dir = os.path.join(build, "cells", name)
        self.gds = os.path.join(self.dir, name + ".gds")
        self.view = p = os.path.join(self.dir, name + ".json")
        js = read_json(p)
        if need(js, "cell", str, p) != name:
            raise CharError("%s: view of %s, not of %s" % (p, js["cell"], name))
        self.cls = need(js, "class", str, p)
        if self.cls not in CLASSES:
            raise CharError("%s: class %r is not one of %s" % (p, self.cls, ", ".join(CLASSES)))
        self.kind = {"converter": "combinational", "latch": "sequential",
                     "flipflop": "sequential"}.get(self.cls, self.cls)
        self.seq = self.cls if self.kind == "sequential" else None
        self.area = need(js, "area_um2", float, p)
        self.half_rows = need(js, "half_rows", int, p)
        self.width_nm = need(js, "width_nm", int, p)
        self.pin_shapes = need(js, "pins", list, p)
        self.drive = js.get("drive")
        # Cells without a drive (bias, fill, tap) count as one unit.
        self.factor = js.get("drive_factor") or 1
        self.function = need(js, "function", str, p)
        self.verilog = [os.path.join(ROOT, f) for f in need(js, "verilog", list, p)]
        self.inputs, self.outputs = [], []
        for k, s in enumerate(need(js, "signals", list, p)):
            w = "signals[%d]." % k
            sig, d = need(s, "name", str, p, w), need(s, "direction", str, p, w)
            diff, rl = need(s, "differential", bool, p, w), need(s, "rails", list, p, w)
            want = [sig + "_P", sig + "_N"] if diff else [sig]
            if rl != want:
                raise CharError("%s: signal %s has rails %s; the benches know %s" % (p, sig, rl,
                                                                                    want))
            if d not in ("input", "output"):
                raise CharError("%s: signal %s has direction %r" % (p, sig, d))
            (self.inputs if d == "input" else self.outputs).append((sig, "diff" if diff
                                                                    else "cmos"))
        if need(js, "supplies", list, p) != tech.supplies:
            raise CharError("%s: supplies %s differ from %s of %s" % (
                p, js["supplies"], tech.supplies, tech.path))
        bias = [need(b, "name", str, p, "bias.") for b in need(js, "bias", list, p)]
        if sorted(bias) != sorted(tech.bias_nets):
            raise CharError("%s: bias nets %s differ from %s of %s" % (p, bias, tech.bias_nets,
                                                                      tech.path))
        self.pins = [r for s in self.inputs + self.outputs for r in rails([s])] + \
            tech.supplies + tech.bias_nets
        self.logic, self.logic_text, self.clock, self.data = {}, {}, None, None
        if self.kind in ("bias", "passive"):
            if self.inputs or self.outputs:
                raise CharError("%s: a %s cell with signals %s" % (p, self.cls, [
                    s for s, _ in self.inputs + self.outputs]))
            return
        if not self.inputs or not self.outputs:
            raise CharError("%s: %s cell %s needs signal inputs and outputs" % (p, self.cls, name))
        ins = [s for s, _ in self.inputs]
        text = need(js, "logic", dict, p)
        if sorted(text) != sorted(s for s, _ in self.outputs):
            raise CharError("%s: logic is given for %s, the outputs are %s" % (
                p, sorted(text), [s for s, _ in self.outputs]))
        for o in text:
            e = need(text, o, str, p, "logic.")
            try:
                self.logic[o] = logic.parse(e)
            except logic.LogicError as err:
                raise CharError("%s: logic of %s: %s" % (p, o, err))
            self.logic_text[o] = e
            extra = logic.names(self.logic[o]) - set(ins)
            if extra:
                raise CharError("%s: logic of %s reads %s, which are not inputs" % (
                    p, o, ", ".join(sorted(extra))))
        if self.seq:
            self.clock = need(js, "clock", str, p)
            q = self.outputs[0][0]
            if len(self.outputs) != 1 or self.logic[q][0] != "name" or \
                    sorted(ins) != sorted([self.clock, self.logic[q][1]]):
                raise CharError("%s: %s %s: the benches know one output Q with logic "
                                "{Q: D} over inputs D and clock %s" % (p, self.cls, name,
                                                                        self.clock))
            self.data = self.logic[q][1]

    def truth(self):
        """{input values: output rail bits} from the view's logic, in the
        order of the output rails; a differential output's N rail is the
        complement of its P rail."""
        ins = [s for s, _ in self.inputs]
        out = {}
        for o, t in self.outputs:
            for c, v in logic.truth(self.logic[o], ins):
                out[c] = out.get(c, "") + ("%d%d" % (v, 1 - v) if t == "diff" else "%d" % v)
        return out


def rails(signals):
    """Pin names of signals, P before N, in order."""
    out = []
    for s, t in signals:
        out += [s + "_P", s + "_N"] if t == "diff" else [s]
    return out


def load_bias(build, corner):
    """The bias point of a corner, {net: volts}, as `bench.py bias` wrote
    it into the build folder."""
    path = os.path.join(build, "char", "bias_%s.json" % corner)
    b = read_json(path)
    try:
        return {k: float(v) for k, v in b.items() if k != "source"}
    except (TypeError, ValueError) as e:
        raise CharError("%s: bad bias value (%s)" % (path, e))


def sizes_bias(path, nets):
    """The tt bias point of the sizing table's "bias" entry, {net: volts}
    keyed by the bias nets in lower case (CHAR_BIAS=sizes)."""
    js = read_json(path)
    try:
        return {n.lower(): float(js["bias"][n.lower()]) for n in nets}
    except (KeyError, TypeError, ValueError) as e:
        raise CharError("%s: missing or bad entry %s (need bias.%s)" % (
            path, e, ", bias.".join(n.lower() for n in nets)))


def subckt_ports(path, name):
    """Port order of .subckt name in an extracted netlist."""
    try:
        text = open(path).read()
    except OSError as e:
        raise CharError("%s: cannot read: %s" % (path, e.strerror))
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), text, re.M | re.I)
    if not m:
        raise CharError("%s: no .subckt %s" % (path, name))
    return m.group(1).split()


def run_ngspice(workdir, name, netlist, analysis, vectors):
    """Run a deck in batch mode in workdir, beside a copy of the kit's
    .spiceinit, and return the table it writes as {column: [values]}.
    netlist: deck lines; analysis: control lines (tran, op);
    vectors: [(column, ngspice expression)], written with wrdata."""
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    init = os.path.join(kit, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise CharError("%s: missing; set PDK_ROOT to the folder holding ihp-sg13g2" % init)
    os.makedirs(workdir, exist_ok=True)
    # atomic: decks of other corners may start in the same folder at once,
    # and ngspice must never read a half-copied .spiceinit
    with open(init) as f:
        write_atomic(os.path.join(workdir, ".spiceinit"), f.read())
    sp = os.path.join(workdir, name + ".sp")
    out = name + ".txt"
    # one thread: make runs one deck per core
    control = [".control", "set noaskquit", "set num_threads=1", "set wr_singlescale",
               "option numdgt=8"] + analysis
    control += ["let c%d = %s" % (i, e) for i, (_, e) in enumerate(vectors)]
    control += ["wrdata %s %s" % (out, " ".join("c%d" % i for i in range(len(vectors)))),
                "quit", ".endc", ".end", ""]
    if os.path.exists(os.path.join(workdir, out)):
        os.unlink(os.path.join(workdir, out))
    write_atomic(sp, "\n".join(netlist + control))
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        raise CharError("ngspice: cannot run: %s" % e.strerror)
    log = os.path.join(workdir, name + ".log")
    write_atomic(log, p.stdout)
    bad = [l for l in p.stdout.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)", l) or "timestep too small" in l]
    path = os.path.join(workdir, out)
    if p.returncode != 0 or bad or not os.path.isfile(path):
        raise CharError("%s: ngspice failed (exit %d): %s; log %s" % (
            sp, p.returncode, (bad or ["no output table"])[0].strip(), log))
    return read_table(path, [n for n, _ in vectors])


def read_table(path, names):
    """wrdata table with one scale column (time, or the sweep) in front."""
    cols = [[] for _ in range(len(names) + 1)]
    with open(path) as f:
        for line in f:
            vals = line.split()
            if len(vals) != len(cols):
                raise CharError("%s: row with %d columns, expected %d" % (path, len(vals), len(cols)))
            for c, v in zip(cols, vals):
                c.append(float(v))
    if not cols[0]:
        raise CharError("%s: empty table" % path)
    table = dict(zip(names, cols[1:]))
    table["time"] = cols[0]
    return table
