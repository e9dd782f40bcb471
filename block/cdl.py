"""The block's LVS netlist: its structural Verilog (the committed netlist)
over the cells' hand-written CDL and the kit's stdcell CDL.

Every instance of the Verilog becomes one X line whose nodes follow the
cell's .SUBCKT pin order: signal pins from the Verilog connections, the
supplies (VDD, VSS) and bias nets (VN, VP) of the process view from the
global nets of the same name (the Verilog has neither: the physical flow
joins them, tech/pemsyn_bias.tcl). The top's ports are the Verilog's ports,
bit by bit, then the supplies. Tap and fill cells have no devices and are
not in the netlist; the kit's LVS flattens them into the wiring.

Fails with a message naming the file when a cell has no CDL, a pin is
unknown to the cell, or a cell pin is left unconnected; nothing is written.

usage: python3 block/cdl.py --netlist V --top NAME --tech build/tech.json
         --cdl cells/*/*.cdl --kit-cdl KIT.cdl --out X.cdl
"""
import argparse
import json
import os
import re
import sys


def fail(msg):
    print(f"cdl: error: {msg}", file=sys.stderr)
    sys.exit(1)


def read_subckts(path, wanted=None):
    """{name: (pins, text)} of the .SUBCKT blocks of a CDL file."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        fail(f"{path}: cannot read: {e.strerror}")
    out, cur, body = {}, None, []
    for line in lines:
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            cur, body = words[1], [line]
            pins = words[2:]
            continue
        if cur is not None:
            body.append(line)
            if words and words[0].upper() == ".ENDS":
                if wanted is None or cur in wanted:
                    out[cur] = (pins, "\n".join(body))
                cur = None
    return out


def bits(decl):
    """Port names of one Verilog declaration, bus ranges expanded."""
    m = re.match(r"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", decl)
    if not m:
        return []
    if m.group(2) is None:
        return [m.group(4)]
    hi, lo = int(m.group(2)), int(m.group(3))
    step = 1 if hi >= lo else -1
    return [f"{m.group(4)}[{i}]" for i in range(lo, hi + step, step)]


def read_netlist(path, top):
    """Ports (bits, declaration order) and instances [(cell, name, {pin: net})]."""
    try:
        with open(path) as f:
            text = re.sub(r"//[^\n]*", "", f.read())
    except OSError as e:
        fail(f"{path}: cannot read: {e.strerror}")
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        fail(f"{path}: no module {top}")
    body = m.group(1)
    ports = []
    insts = []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if re.match(r"(input|output|inout)\b", stmt):
            ports += bits(stmt)
            continue
        im = re.match(r"(\w+)\s+(\w+)\s*\((.*)\)$", stmt)
        if not im or im.group(1) in ("wire", "module", "assign"):
            continue
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", im.group(3)))
        insts.append((im.group(1), im.group(2), conns))
    if not insts:
        fail(f"{path}: module {top} has no instances")
    return ports, insts


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--tech", required=True)
    ap.add_argument("--cdl", nargs="+", required=True)
    ap.add_argument("--kit-cdl", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    with open(a.tech) as f:
        view = json.load(f)
    supplies, bias = view["supplies"], view["bias_nets"]
    ports, insts = read_netlist(a.netlist, a.top)
    used = {c for c, _, _ in insts}
    cells = {}
    for path in a.cdl:
        for name, sub in read_subckts(path, used).items():
            cells[name] = sub
    for name, sub in read_subckts(a.kit_cdl, used - set(cells)).items():
        cells[name] = sub
    missing = sorted(used - set(cells))
    if missing:
        fail(f"{a.netlist}: no CDL for {', '.join(missing)}")
    globals_ = {n: n for n in supplies + bias}
    lines = [f"* {a.top}: LVS netlist of {a.netlist} (block/cdl.py)", ""]
    for name in sorted(used):
        lines += [cells[name][1], ""]
    lines.append(f".SUBCKT {a.top} {' '.join(ports + supplies)}")
    for cell, name, conns in insts:
        pins = cells[cell][0]
        unknown = sorted(set(conns) - set(pins))
        if unknown:
            fail(f"{a.netlist}: {name} ({cell}): pin(s) {', '.join(unknown)} not in the cell's CDL")
        nodes = []
        for p in pins:
            if p in conns and conns[p]:
                nodes.append(conns[p])
            elif p in globals_:
                nodes.append(globals_[p])
            else:
                fail(f"{a.netlist}: {name} ({cell}): pin {p} unconnected")
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
    lines += [".ENDS", ""]
    tmp = a.out + ".tmp"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(tmp, "w") as f:
        f.write("\n".join(lines))
    os.replace(tmp, a.out)
    print(f"cdl: {a.out}: {a.top}, {len(insts)} instances of {len(used)} cells")


if __name__ == "__main__":
    main()
