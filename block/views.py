"""The library as the RTL-to-MCML path sees it, read from the cell views
pemsyn writes (build/cells/<cell>/<cell>.json, docs/views.md) through the
characterization's reader (char/common.py), so the path knows a cell only
by its view: class, signals, logic, function and drive.

A function (cells/<function>/) has one cell a drive; the path maps to
functions and picks drives afterwards. Roles it needs, found by logic and
class rather than by name: the buffer (one differential input, Z = A), the
converters (CMOS in, differential out: c2m; the other way: m2c), the bias
cell, and the flip-flop."""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "char"))
import common  # noqa: E402  (char/common.py: Tech, Cell, read_json, write_atomic)

CharError = common.CharError
write_atomic = common.write_atomic


class Function:
    """One function: its cells by drive, smallest first, and what they share."""

    def __init__(self, name, cells):
        self.name = name
        self.cells = sorted(cells, key=lambda c: (c.factor, c.name))
        first = self.cells[0]
        for c in self.cells[1:]:
            if (c.inputs, c.outputs, c.logic_text, c.clock) != \
                    (first.inputs, first.outputs, first.logic_text, first.clock):
                raise CharError("%s: drive %s of function %s has other signals or logic than %s"
                                % (c.view, c.name, name, first.view))
        self.cls = first.cls
        self.inputs, self.outputs = first.inputs, first.outputs
        self.logic, self.logic_text = first.logic, first.logic_text
        self.clock, self.data = first.clock, first.data
        self.model = first.model

    def is_buffer(self):
        """Z = A over one differential input: the cell the trees are made of."""
        return (self.cls == "combinational" and len(self.inputs) == 1 and len(self.outputs) == 1
                and self.inputs[0][1] == self.outputs[0][1] == "diff"
                and self.logic[self.outputs[0][0]] == ("name", self.inputs[0][0]))

    def is_wire_logic(self):
        """A buffer or an inverter: no logic once inversion is a rail swap."""
        if self.cls != "combinational" or len(self.inputs) != 1 or len(self.outputs) != 1:
            return False
        t = self.logic[self.outputs[0][0]]
        return t == ("name", self.inputs[0][0]) or t == ("~", ("name", self.inputs[0][0]))

    def converter(self, frm, to):
        """True for a converter with one input of kind frm and one output of
        kind to ("cmos" or "diff") that passes its input through."""
        return (self.cls == "converter" and len(self.inputs) == 1 and len(self.outputs) == 1
                and self.inputs[0][1] == frm and self.outputs[0][1] == to
                and self.logic[self.outputs[0][0]] == ("name", self.inputs[0][0]))


class Library:
    """Every cell view under build/cells of the block's slice height (two kit
    rows, site pemsyn_mcml: its rows are the platform's rows paired; the
    one-row cells are a library of their own), grouped into functions."""

    HALF_ROWS = 2

    def __init__(self, build, tech_path):
        self.tech = common.Tech(tech_path)
        views = sorted(glob.glob(os.path.join(build, "cells", "*", "*.json")))
        if not views:
            raise CharError("%s: no cell views (run make lib)" % os.path.join(build, "cells"))
        groups = {}
        for v in views:
            name = os.path.basename(os.path.dirname(v))
            if os.path.basename(v) != name + ".json":
                continue
            c = common.Cell(build, name, self.tech)
            if c.half_rows != self.HALF_ROWS:
                continue
            js = common.read_json(c.view)
            c.function = common.need(js, "function", str, c.view)
            c.model = common.need(js, "model", str, c.view)
            f = js.get("drive_factor")
            c.factor = f if isinstance(f, int) else 0
            groups.setdefault(c.function, []).append(c)
        self.functions = {n: Function(n, cs) for n, cs in sorted(groups.items())}
        self.cells = {c.name: c for f in self.functions.values() for c in f.cells}

    def one(self, what, pred):
        """The one function for which pred holds; an error when none or several."""
        fs = [f for f in self.functions.values() if pred(f)]
        if len(fs) != 1:
            raise CharError("cell views: %d functions are %s (%s); the path needs one" % (
                len(fs), what, ", ".join(f.name for f in fs) or "none"))
        return fs[0]

    def buffer(self):
        return self.one("a differential buffer", Function.is_buffer)

    def c2m(self):
        return self.one("a CMOS-to-MCML converter", lambda f: f.converter("cmos", "diff"))

    def m2c(self):
        return self.one("an MCML-to-CMOS converter", lambda f: f.converter("diff", "cmos"))

    def bias(self):
        return self.one("a bias cell", lambda f: f.cls == "bias")

    def mapping(self):
        """The functions a mapper may use: flip-flops and every combinational
        function with differential signals that is more than a wire."""
        return [f for f in self.functions.values()
                if (f.cls == "flipflop" or f.cls == "combinational" and not f.is_wire_logic())
                and all(k == "diff" for _, k in f.inputs + f.outputs)]
