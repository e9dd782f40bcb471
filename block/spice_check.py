"""A few cycles of the routed demonstrator after extraction, in ngspice at
tt, against the same cycles in Icarus on the netlist (docs/block.md,
Extracted block).

One directed stimulus (below) drives both: a Verilog bench written here
runs the committed netlist over the cells' and the kit's models in Icarus
and prints Q before every rising clock edge; the ngspice deck drives the
extracted block (Magic, char/extract.tcl: devices and every net's
capacitance, no wire resistance) with the same inputs as CMOS levels with
100 ps edges, from power-up (VDD ramped from 0 in 1 ns, no operating
point: one of the whole block did not converge), the clock and the inputs
starting once the bias cell has settled, and reads Q at the same instants. A bit matches when Icarus
knows it (not x) and ngspice has it within 10 % of VDD of the same rail.
Every known bit of every sampled cycle must match; the stimulus loads both
MCML registers and reads each through both select values, so every bit of
Q is seen at 0 and at 1.

usage: python3 block/spice_check.py --build build --tech build/tech.json
         --netlist block/netlist/pemsyn_demo.v --models "cells/*.v kit.v ..."
         --extracted X.spice --out build/block/spice
"""
import argparse
import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import common  # noqa: E402

PERIOD_NS = 10.0
EDGE_PS = 100.0
SETUP_NS = 2.0  # inputs change this long after a rising edge
SAMPLE_NS = 1.0  # Q is read this long before a rising edge
# The bias cell brings VN and VP to their operating point by itself after
# power-up, slowly under the block's load (3.5 us to within 1 mV at tt,
# docs/block.md); the clock starts after START_US, with the largest time
# step MAX_STEP_NS (the sources' corners are breakpoints, and the step
# shrinks at every edge under ngspice's error control). 5 ns stopped with
# "timestep too small" at 24 ns, during power-up, on a flip-flop's internal
# node of the block routed with the storage rails' spacing rule; 2 ns runs
# through (1 ns too, twice as long).
START_US = 5.0
MAX_STEP_NS = 2.0
TOP = "pemsyn_demo"
# (rst_n, d, lda, ldb, sel) applied in each cycle; the kit input register
# takes them at the cycle's falling edge, the MCML registers at the next
# rising edge, Q one rising edge later.
STIMULUS = [
    (0, 0x00, 0, 0, 0),
    (0, 0x00, 0, 0, 0),
    (1, 0xA5, 1, 0, 0),  # RA <= A5
    (1, 0x3C, 0, 1, 0),  # RB <= 3C
    (1, 0xFF, 0, 0, 0),  # hold, read RA
    (1, 0x00, 0, 0, 1),  # read RB
    (1, 0x5A, 1, 0, 0),  # RA <= 5A, read RA
    (1, 0xC3, 0, 1, 1),  # RB <= C3, read RB
    (1, 0x00, 0, 0, 0),  # read RA
    (1, 0x00, 0, 0, 1),  # read RB
    (1, 0x00, 0, 0, 0),
    (1, 0x00, 0, 0, 0),
]


def fail(msg):
    print(f"spice_check: error: {msg}", file=sys.stderr)
    sys.exit(1)


def icarus(netlist, models, work):
    """Q (8 characters of 0/1/x, bit 7 first) before every rising edge after the first."""
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg clk = 0, rst_n = 0, lda = 0, ldb = 0, sel = 0;",
             "  reg [7:0] d = 0;", "  wire [7:0] q;",
             f"  {TOP} dut (.clk(clk), .rst_n(rst_n), .d(d), .lda(lda), .ldb(ldb), .sel(sel), .q(q));",
             f"  always #{PERIOD_NS / 2} clk = ~clk;", "  initial begin"]
    # clk starts low: rising edges at PERIOD/2 + k*PERIOD; cycle k's inputs at its rising edge + SETUP
    t = 0.0
    for k, (r, d, la, lb, s) in enumerate(STIMULUS):
        at = PERIOD_NS / 2 + k * PERIOD_NS + SETUP_NS
        lines.append(f"    #{at - t} rst_n = {r}; d = 8'h{d:02x}; lda = {la}; ldb = {lb}; sel = {s};")
        t = at
    lines += ["  end", "  initial begin"]
    t = 0.0
    for k in range(1, len(STIMULUS) + 1):
        at = PERIOD_NS / 2 + k * PERIOD_NS - SAMPLE_NS
        lines.append(f"    #{at - t} $display(\"q %b\", q);")
        t = at
    lines += ["    $finish;", "  end", "endmodule", ""]
    tb = os.path.join(work, "tb.v")
    common.write_atomic(tb, "\n".join(lines))
    vvp = os.path.join(work, "tb.vvp")
    p = subprocess.run(["iverilog", "-g2005", "-o", vvp, tb, netlist] + models,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        fail(f"iverilog failed on {tb}:\n{p.stdout[-2000:]}")
    p = subprocess.run(["vvp", "-n", vvp], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = [ln.split()[1] for ln in p.stdout.splitlines() if ln.startswith("q ")]
    if p.returncode != 0 or len(out) != len(STIMULUS):
        fail(f"vvp {vvp}: {len(out)} samples of {len(STIMULUS)}:\n{p.stdout[-2000:]}")
    return out


def pwl(values, vdd):
    """PWL points of a CMOS input taking values[k] from cycle k's change time on."""
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            at = START_US * 1e-6 + (PERIOD_NS / 2 + k * PERIOD_NS + SETUP_NS) * 1e-9
            pts += [(at, values[k - 1] * vdd), (at + EDGE_PS * 1e-12, values[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in pts) + ")"


def ports(path):
    return common.subckt_ports(path, TOP)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", required=True)
    ap.add_argument("--tech", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--extracted", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    tech = common.Tech(a.tech)
    vdd = tech.vdd_at("tt")
    expect = icarus(a.netlist, a.models.split(), a.out)

    nodes = {"clk": "clk", "rst_n": "rst_n", "lda": "lda", "ldb": "ldb", "sel": "sel",
             tech.power: "vdd", tech.ground: "0"}
    for i in range(8):
        nodes[f"d[{i}]"] = f"d{i}"
        nodes[f"q[{i}]"] = f"q{i}"
    try:
        conn = [nodes[p] for p in ports(a.extracted)]
    except KeyError as e:
        fail(f"{a.extracted}: port {e} of {TOP} is not a pin of the block")
    n = len(STIMULUS)
    stop = START_US * 1000 + PERIOD_NS / 2 + n * PERIOD_NS
    deck = tech.spice_header("tt", f"{TOP} extracted, {n} cycles at {PERIOD_NS} ns")
    deck += [f".include {os.path.abspath(a.extracted)}",
             # power-up from 0 V (uic): the latches start from no state and
             # the bias cell starts by itself, as on a chip; an operating
             # point of the whole block did not converge
             f"VDD vdd 0 PWL(0 0 1n {vdd})",
             f"VCLK clk 0 PULSE(0 {vdd} {START_US * 1000 + PERIOD_NS / 2 - EDGE_PS / 2000}n {EDGE_PS}p {EDGE_PS}p "
             f"{PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
             f"VRST rst_n 0 {pwl([s[0] for s in STIMULUS], vdd)}",
             f"VLDA lda 0 {pwl([s[2] for s in STIMULUS], vdd)}",
             f"VLDB ldb 0 {pwl([s[3] for s in STIMULUS], vdd)}",
             f"VSEL sel 0 {pwl([s[4] for s in STIMULUS], vdd)}"]
    deck += [f"VD{i} d{i} 0 {pwl([(s[1] >> i) & 1 for s in STIMULUS], vdd)}" for i in range(8)]
    deck += [f"XDUT {' '.join(conn)} {TOP}"]
    # the first rising edge is at PERIOD/2, the clock's pulse starts low
    vec = [("t", "time"), ("ivdd", "-i(VDD)")] + [(f"q{i}", f"v(q{i})") for i in range(8)]
    tab = common.run_ngspice(a.out, "block", deck, [f"tran {MAX_STEP_NS}n {stop}n 0 {MAX_STEP_NS}n uic"], vec)
    got = []
    for k in range(1, n + 1):
        at = START_US * 1e-6 + (PERIOD_NS / 2 + k * PERIOD_NS - SAMPLE_NS) * 1e-9
        ts = tab["t"]
        j = next(i for i in range(1, len(ts)) if ts[i] >= at)
        f = (at - ts[j - 1]) / (ts[j] - ts[j - 1])
        bits = ""
        for i in reversed(range(8)):
            v = tab[f"q{i}"][j - 1] + f * (tab[f"q{i}"][j] - tab[f"q{i}"][j - 1])
            bits += "1" if v > 0.9 * vdd else "0" if v < 0.1 * vdd else "?"
        got.append(bits)
    rows, bad, known = [], 0, 0
    seen = {(i, b) for e in expect for i, b in enumerate(e) if b in "01"}
    for k, (e, g) in enumerate(zip(expect, got)):
        ok = all(eb == gb for eb, gb in zip(e, g) if eb in "01")
        known += sum(1 for eb in e if eb in "01")
        bad += not ok
        rows.append({"cycle": k + 1, "icarus": e, "ngspice": g, "match": ok})
        print(f"spice_check: edge {k + 1:2d}: icarus {e} ngspice {g} {'ok' if ok else 'MISMATCH'}")
    both = all((i, b) in seen for i in range(8) for b in "01")
    # the block's mean supply current over the clocked cycles after reset
    ts, iv = tab["t"], tab["ivdd"]
    t0 = START_US * 1e-6 + (PERIOD_NS / 2 + 2 * PERIOD_NS) * 1e-9
    area = sum((ts[k] - ts[k - 1]) * (iv[k] + iv[k - 1]) / 2 for k in range(1, len(ts)) if ts[k - 1] >= t0)
    i_mean_ma = 1e3 * area / (ts[-1] - t0)
    result = {"period_ns": PERIOD_NS, "corner": "tt", "supply_ma": round(i_mean_ma, 3), "cycles": rows, "known_bits": known,
              "mismatched_cycles": bad, "every_bit_both_values": both}
    common.write_atomic(os.path.join(a.out, "result.json"), json.dumps(result, indent=1) + "\n")
    print(f"spice_check: mean supply current {i_mean_ma:.3f} mA while clocked")
    print(f"spice_check: {n} edges, {known} known bits, {bad} cycle(s) mismatched; "
          f"every bit seen at 0 and 1: {'yes' if both else 'no'}")
    sys.exit(1 if bad or not both else 0)


if __name__ == "__main__":
    main()
