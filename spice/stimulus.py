"""ngspice decks of the sizing benches: gates (DC and delay benches), the
bias cell (operating point, start-up, supply step, loop gain) and the
converters.  A deck echoes every measured number as a line 'RES name value'
(measure.parse_results reads them back).  Sizes are dicts
{tail, load, pair: [...]} of {wf, nf, l} in um."""
import os

import netlist
import spec

HERE = os.path.dirname(os.path.abspath(__file__))
# The kit whose models the decks load; the environment's PDK may name another.
PDK = "ihp-sg13g2"

# Every deck starts its control block so: ngspice would otherwise start an
# OpenMP thread per core in each deck, and decks run side by side then share
# the cores many times over (two decks on two cores: 309 s each, not 5 s).
CONTROL = [".control", "set noaskquit", "set num_threads=1"]
NOVALUE = -9.99e99       # preset of every measurement; kept when the event never happens

DC_STEP = 0.002         # V, differential input sweep step
T_EDGE = 50e-12         # input edge of the ideal sources feeding the drivers
C_WIRE = 5e-15          # wire load on each output line in the delay bench
FANOUT = 2              # X1 level-1 inputs loading each output in the delay bench
# Delay bench: 5 ns, printed (and so at most stepped) every CHAIN_STEP.  A
# delay is a 50 % crossing interpolated between time points, where the
# output is nearly straight: 5 ps steps move it by < 0.11 ps against 1 ps.
# The latch's held output is a peak, which coarser steps cut off (0.26 mV
# at 5 ps), so the latch keeps 1 ps (docs/electrical.md section 8).
CHAIN_STEP = 5e-12
LATCH_STEP = 1e-12

# Per level: template, input pins in subcircuit order, static value of each
# input (+1 high, -1 low), inputs whose transfer curve is measured (each is
# sensitised by the static values) and the number of stacked pairs.
GATES = {
    "1": {"sub": "mcml_l1", "pins": ["A"], "static": {"A": 1},
          "tests": ["A"], "npair": 1},
    "2": {"sub": "mcml_l2", "pins": ["S", "A", "B"],
          "static": {"S": 1, "A": 1, "B": -1}, "tests": ["A", "S"], "npair": 2},
    "3": {"sub": "mcml_l3", "pins": ["S1", "S0", "D0", "D1", "D2", "D3"],
          "static": {"S1": 1, "S0": 1, "D0": -1, "D1": -1, "D2": -1, "D3": 1},
          "tests": ["D3", "S0", "S1"], "npair": 3},
    # AND-type cells: verified with the sizes of the multiplexer of the same
    # depth ("sizes"), not searched.  Every input high is the state whose low
    # side an off device could rob (AO21: C low).  The AO21 has sizes of its
    # own: its off devices leak less into its outputs than the MUX4's, so
    # the level-3 load would swing it too far for the load's linearity.
    "and2": {"sub": "mcml_and2", "sizes": "2", "pins": ["A", "B"],
             "static": {"A": 1, "B": 1}, "tests": ["A", "B"], "npair": 2},
    "and3": {"sub": "mcml_and3", "sizes": "3", "pins": ["A", "B", "C"],
             "static": {"A": 1, "B": 1, "C": 1}, "tests": ["A", "B", "C"], "npair": 3},
    "ao21": {"sub": "mcml_ao21", "pins": ["A", "B", "C"],
             "static": {"A": 1, "B": 1, "C": -1}, "tests": ["A", "B"], "npair": 3},
    "latch": {"sub": "mcml_latch", "pins": ["CK", "D"],
              "static": {"CK": 1, "D": 1}, "tests": ["D"], "npair": 3},
}
DEVICES = {
    "1": ["xt", "xa1", "xa2", "xl1", "xl2"],
    "2": ["xt", "xs1", "xs2", "xa1", "xa2", "xl1", "xl2"],
    "3": ["xt", "xs11", "xs12", "xs01", "xs02", "xd31", "xd32", "xd21", "xd22",
          "xl1", "xl2"],
    "and2": ["xt", "xb1", "xb2", "xa1", "xa2", "xda", "xl1", "xl2"],
    "and3": ["xt", "xc1", "xc2", "xdb", "xdc", "xb1", "xb2", "xdd", "xa1", "xa2", "xl1", "xl2"],
    "ao21": ["xt", "xc1", "xc2", "xdb", "xdc", "xb1", "xb2", "xdd", "xa1", "xa2", "xl1", "xl2"],
    "latch": ["xt", "xc1", "xc2", "xd1", "xd2", "xh1", "xh2", "xl1", "xl2"],
}
NODES = {
    "1": ["x", "y", "yn"],
    "2": ["x", "xa", "xb", "y", "yn"],
    "3": ["x", "m1", "m0", "t3", "t2", "t1", "t0", "y", "yn"],
    "and2": ["x", "xa", "xd", "y", "yn"],
    "and3": ["x", "xc", "yc", "zc", "xb", "yb", "y", "yn"],
    "ao21": ["x", "xc", "yc", "zc", "xb", "yb", "y", "yn"],
    "latch": ["x", "xd", "xh", "y", "yn"],
}


def kit():
    return os.path.join(os.environ.get("PDK_ROOT", ""), PDK)


def um(x):
    """Format a length in um for SPICE (to the nm; sizes are on the grid)."""
    return "%.3fu" % x


def scaled(sz, drive):
    """Sizes of one level at a drive factor: every finger count times it."""
    def s(d):
        return {"wf": d["wf"], "nf": d["nf"] * drive, "l": d["l"]}
    return {"tail": s(sz["tail"]), "load": s(sz["load"]),
            "pair": [s(p) for p in sz["pair"]]}


def gate_params(sz):
    p = sz["tail"], sz["load"]
    out = ["wt=%s nt=%d lt=%s" % (um(p[0]["wf"]), p[0]["nf"], um(p[0]["l"])),
           "wl=%s nl=%d ll=%s" % (um(p[1]["wf"]), p[1]["nf"], um(p[1]["l"]))]
    for i, q in enumerate(sz["pair"], 1):
        out.append("w%d=%s n%d=%d l%d=%s" % (i, um(q["wf"]), i, q["nf"], i, um(q["l"])))
    return " ".join(out)


def bias_params(l1):
    """mcml_bias replica sizes: the level-1 X1 tail and pair, the replica
    load (netlist.REPLICA_LOAD)."""
    t, ld, p = l1["tail"], netlist.REPLICA_LOAD, l1["pair"][0]
    return ("wt=%s nt=%d lt=%s w1=%s n1=%d l1=%s wl=%s nl=%d ll=%s" %
            (um(t["wf"]), t["nf"], um(t["l"]), um(p["wf"]), p["nf"], um(p["l"]),
             um(ld["wf"]), ld["nf"], um(ld["l"])))


def header(title, corner, res="res_typ"):
    # gminsteps=0: an operating point that direct Newton misses goes
    # straight to source stepping.  At VDD/4 gmin stepping failed in some
    # decks that hang many cells on the bias cell's VN (with VN from an
    # ideal source they converge), while source stepping converges in all;
    # a deck that does not converge still stops the run (ngspice.FAIL_PATTERNS:
    # failed source stepping, the transient-op fallback).
    return "\n".join([
        "* %s" % title,
        ".option gminsteps=0",
        ".lib cornerMOSlv.lib %s" % corner.models,
        ".lib cornerRES.lib %s" % res,
        ".include %s" % os.path.join(HERE, "mcml_bias.sp"),
        ".include %s" % os.path.join(HERE, "mcml_cells.sp"),
        ".temp %g" % corner.temp,
        "VDD vdd 0 %g" % corner.vdd, ""])


def diff_src(name, pos, neg, ctrl, vdd, sw):
    """Differential input pair centred at VDD - sw/2 from control node ctrl."""
    cm = vdd - sw / 2
    return ("B%sp %s 0 V = %.6g + v(%s)/2\nB%sn %s 0 V = %.6g - v(%s)/2\n" %
            (name, pos, cm, ctrl, name, neg, cm, ctrl))


def meas(analysis, name, spec_):
    """ngspice lines for one measurement, echoed as 'RES name value'."""
    return ["let %s = %g" % (name, NOVALUE), "meas %s %s %s" % (analysis, name, spec_),
            'echo "RES %s $&%s"' % (name, name)]


def end(ctl):
    return "\n".join(ctl + ["quit", ".endc", ".end", ""])


# ---------------------------------------------------------------- gates

def gate_circuit(level, sz1, l1, drive, corner, hold, chain):
    """Netlist of the gate benches at a drive factor and corner: the bias
    cell and the gate under test with static inputs; with hold the latch
    hold bench, with chain the delay bench (gate_chain)."""
    sw = spec.SWING_RATIO * corner.vdd
    g = GATES[level]
    sz = scaled(sz1, drive)
    out = header("gate %s X%d %s" % (level, drive, corner.name), corner)
    out += "XB vdd 0 vn vp mcml_bias %s\n" % bias_params(l1)
    for pin in g["pins"]:
        out += "Vd_%s d_%s 0 %g\n" % (pin, pin, g["static"][pin] * sw)
        out += diff_src("s" + pin, "s_%s" % pin, "s_%sn" % pin, "d_" + pin, corner.vdd, sw)
    pins = " ".join("s_%s s_%sn" % (p, p) for p in g["pins"])
    out += "Xdut %s y yn vdd 0 vn vp %s %s\n" % (pins, g["sub"], gate_params(sz))
    if hold:
        # hold bench, ideal edges: load Q high, go to hold at 1 ns, turn D
        # low at 1.5 ns; Q must stay high
        out += "Vh_ck h_ck 0 PWL(0 %g 1n %g 1.05n %g)\n" % (sw, sw, -sw)
        out += "Vh_d h_d 0 PWL(0 %g 1.5n %g 1.55n %g)\n" % (sw, sw, -sw)
        for pin in ("ck", "d"):
            out += diff_src("h" + pin, "h_%sp" % pin, "h_%sn" % pin, "h_" + pin, corner.vdd, sw)
        out += "Xhl h_ckp h_ckn h_dp h_dn hq hqn vdd 0 vn vp mcml_latch %s\n" % gate_params(sz)
    if chain:
        out += gate_chain(level, sz, scaled(l1, drive), l1, corner.vdd, sw)
    return out


def hold_meas():
    """Hold bench: share of the tail current in the clock pair while
    transparent (0.9 ns) and while holding (3 ns); the held output 1.05 ns
    after D moved, as in the delay bench."""
    return (["save all @n.xhl.xt.nsg13_lv_nmos[ids] @n.xhl.xc1.nsg13_lv_nmos[ids] "
             "@n.xhl.xc2.nsg13_lv_nmos[ids]",
             "tran 2p 3n", "let vh = v(hq) - v(hqn)",
             "let son = @n.xhl.xc1.nsg13_lv_nmos[ids] / @n.xhl.xt.nsg13_lv_nmos[ids]",
             "let shold = @n.xhl.xc2.nsg13_lv_nmos[ids] / @n.xhl.xt.nsg13_lv_nmos[ids]"]
            + meas("tran", "steer_on", "find son at=0.9n")
            + meas("tran", "steer_hold", "find shold at=3n")
            + meas("tran", "hold", "min vh from=1.3n to=3n")
            + meas("tran", "hold_end", "find vh at=2.6n"))


def gate_dc_deck(level, sz1, l1, drive, corner, hold):
    """DC bench of one gate: the transfer curve of each tested input with
    ideal drive and the operating point; with hold also the latch's hold
    bench (for the search, which runs no delay deck).  No delay bench in the
    deck, so no DC point solves its gates."""
    hold = hold and level == "latch"
    sw = spec.SWING_RATIO * corner.vdd
    ctl = list(CONTROL)
    for pin in GATES[level]["tests"]:
        k = pin.lower()
        # one step beyond +-sw each way, so that the levels measured at
        # +-sw lie inside the sweep whatever the rounding of sw
        ctl += ["dc Vd_%s %g %g %g" % (pin, -sw - DC_STEP, sw + DC_STEP, DC_STEP),
                "let vod = v(y) - v(yn)",
                "let ga = abs(deriv(vod))"]
        ctl += meas("dc", k + "_gain", "max ga")
        ctl += meas("dc", k + "_vhi", "find vod at=%g" % sw)
        ctl += meas("dc", k + "_vlo", "find vod at=%g" % -sw)
        ctl += meas("dc", k + "_vun", "when ga=1 cross=1")
        ctl += meas("dc", k + "_vup", "when ga=1 cross=last")
    ctl.append("op")
    ctl += op_dump(level, "xdut", "op")
    if hold:
        ctl += hold_meas()
    return gate_circuit(level, sz1, l1, drive, corner, hold, False) + end(ctl)


def op_dump(level, inst, tag):
    """Echo tail current, the bias cell's replica tail current, stack node
    voltages, every device's bias and the small-signal conductance of both
    loads (one sits at the output-high level, the other at output-low)."""
    ctl = ['let it = @n.%s.xt.nsg13_lv_nmos[ids]' % inst,
           'echo "RES %s_itail $&it"' % tag,
           'let it = @n.xb.xmtp.nsg13_lv_nmos[ids]',
           'echo "RES %s_irep $&it"' % tag]
    for d in ("xl1", "xl2"):
        ctl += ['let t = @n.%s.%s.nsg13_lv_pmos[gds]' % (inst, d),
                'echo "RES %s_%s_gds $&t"' % (tag, d)]
    for n in NODES[level]:
        node = n if n in ("y", "yn") else "%s.%s" % (inst, n)
        ctl.append('echo "RES %s_v_%s $&v(%s)"' % (tag, n, node))
    for d in DEVICES[level]:
        kind = "pmos" if d.startswith("xl") else "nmos"
        for q in ("vds", "vgs", "vth", "vdss", "ids"):
            ctl.append('let t = @n.%s.%s.nsg13_lv_%s[%s]' % (inst, d, kind, q))
            ctl.append('echo "RES %s_%s_%s $&t"' % (tag, d, q))
    return ctl


def gate_tran_deck(level, sz1, l1, drive, corner):
    """Delay bench of one gate and, for the latch, the hold bench.  The gate
    under test stays in the deck, static: every gate on VN and VP loads the
    bias cell's transient response, so the delay and hold figures are those
    of the full bench netlist."""
    latch = level == "latch"
    ctl = CONTROL + (hold_meas() if latch else [])
    ctl += ["tran %g 5n" % (LATCH_STEP if latch else CHAIN_STEP)] + chain_meas(level)
    return gate_circuit(level, sz1, l1, drive, corner, latch, True) + end(ctl)


def gate_chain(level, sz, drv, fo, vdd, sw):
    """Ideal edges -> level-1 driver drv (the gate's drive) -> copy of the
    gate (sizes sz) with one input switching -> FANOUT level-1 inputs fo
    (X1) + C_WIRE on each output line."""
    g = GATES[level]
    drv = "mcml_l1 %s" % gate_params(drv)
    fo = "mcml_l1 %s" % gate_params(fo)
    out = ""
    if level == "latch":
        # CK high (transparent) until 2 ns, low (hold) until 4 ns, then high.
        # D rises at 0.8 ns and falls at 1.4 ns (Q follows), rises again at
        # 2.6 ns while the latch holds Q low, and Q rises when CK returns.
        e = T_EDGE * 1e9
        out += "Vp_ck p_ck 0 PULSE(%g %g 2n %g %g 2n 10n)\n" % (sw, -sw, T_EDGE, T_EDGE)
        out += ("Vp_d p_d 0 PWL(0 %g 0.8n %g %gn %g 1.4n %g %gn %g 2.6n %g %gn %g)\n" %
                (-sw, -sw, 0.8 + e, sw, sw, 1.4 + e, -sw, -sw, 2.6 + e, sw))
        for pin in ("ck", "d"):
            out += diff_src("i" + pin, "i_%s" % pin, "i_%sn" % pin, "p_" + pin, vdd, sw)
            out += "Xdrv_%s i_%s i_%sn c_%s c_%sn vdd 0 vn vp %s\n" % (pin, pin, pin, pin, pin, drv)
        out += ("Xtl c_ck c_ckn c_d c_dn tq tqn vdd 0 vn vp mcml_latch %s\n" %
                gate_params(sz))
        return out + load_lines("tq", "tqn", fo)
    for pin in g["tests"]:
        k = pin.lower()
        out += "Vp_%s p_%s 0 PULSE(%g %g 1n %g %g 2n 4n)\n" % (k, k, -sw, sw, T_EDGE, T_EDGE)
        out += diff_src("i" + k, "i_%s" % k, "i_%sn" % k, "p_" + k, vdd, sw)
        out += "Xdrv_%s i_%s i_%sn c_%s c_%sn vdd 0 vn vp %s\n" % (k, k, k, k, k, drv)
        pins = " ".join(("c_%s c_%sn" % (k, k)) if p == pin else ("s_%s s_%sn" % (p, p))
                        for p in g["pins"])
        out += "Xt_%s %s t%s_y t%s_yn vdd 0 vn vp %s %s\n" % (k, pins, k, k, g["sub"],
                                                             gate_params(sz))
        out += load_lines("t%s_y" % k, "t%s_yn" % k, fo)
    return out


def load_lines(y, yn, fo):
    out = ""
    for i in range(FANOUT):
        out += "Xfo_%s_%d %s %s fo_%s_%d fo_%sn_%d vdd 0 vn vp %s\n" % (y, i, y, yn, y, i, y, i, fo)
    out += "Cw_%s %s 0 %g\nCw_%s %s 0 %g\n" % (y, y, C_WIRE, yn, yn, C_WIRE)
    return out


def chain_meas(level):
    if level == "latch":
        return (["let vck = v(c_ck) - v(c_ckn)", "let vd = v(c_d) - v(c_dn)",
                 "let vq = v(tq) - v(tqn)"]
                + meas("tran", "dq_r", "trig vd val=0 cross=1 targ vq val=0 cross=1")
                + meas("tran", "dq_f", "trig vd val=0 cross=2 targ vq val=0 cross=2")
                + meas("tran", "ckq", "trig vck val=0 cross=2 targ vq val=0 cross=3")
                + meas("tran", "held", "max vq from=2.55n to=3.95n")
                + meas("tran", "held_end", "find vq at=3.95n"))
    ctl = []
    for pin in GATES[level]["tests"]:
        k = pin.lower()
        ctl += ["let vi_%s = v(c_%s) - v(c_%sn)" % (k, k, k),
                "let vo_%s = v(t%s_y) - v(t%s_yn)" % (k, k, k)]
        for n, c in (("r", 1), ("f", 2)):
            ctl += meas("tran", "%s_t%s" % (k, n),
                        "trig vi_%s val=0 cross=%d targ vo_%s val=0 cross=%d" % (k, c, k, c))
    return ctl


# ---------------------------------------------------------------- bias cell

def bias_deck(l1, corner, res="res_typ"):
    """Bias cell alone: operating point, supply current, and the response to
    a supply ramp (start-up) and a +5 % supply step."""
    vdd = corner.vdd
    out = header("mcml_bias %s %s" % (corner.name, res), corner, res)
    # the ramp is for the transient only; the op runs at the final supply
    out = out.replace("VDD vdd 0 %g" % vdd,
                      "VDD vdd 0 DC %g PWL(0 0 1u %g 3u %g 3.01u %g)" % (vdd, vdd, vdd, vdd * 1.05))
    out += "XB vdd 0 vn vp mcml_bias %s\n" % bias_params(l1)
    ctl = CONTROL + ["op"]
    for n, e in (("vn", "v(vn)"), ("vp", "v(vp)"), ("ivdd", "-i(VDD)"),
                 ("nb", "v(xb.nb)"), ("t75", "v(xb.t75)")):
        ctl += ["let r = %s" % e, 'echo "RES op_%s $&r"' % n]
    ctl += ["let r = @n.xb.xmtp.nsg13_lv_nmos[ids]", 'echo "RES op_irep $&r"',
            "tran 2n 5u"]
    ctl += meas("tran", "up_nb", "find v(xb.nb) at=2.9u")
    ctl += meas("tran", "st_min", "min v(xb.nb) from=3.5u to=5u")
    ctl += meas("tran", "st_max", "max v(xb.nb) from=3.5u to=5u")
    return out + end(ctl)


# Loop-gain bench: the loop is broken at the gate it drives in its replica
# (MTP), with nothing else on VN and with a block's worth of gate
# capacitance on VN and VP.
BIAS_LOOPS = {"N": ("XMTP", "vn")}
BIAS_CLOAD = (0.0, 5e-12)


def broken_bias(inst):
    """mcml_bias with the gate of instance inst moved to an extra pin BRK."""
    text = netlist.subckt("mcml_bias.sp", "mcml_bias")
    name = "mcml_bias_brk_%s" % inst.lower()
    lines = text.splitlines()
    lines[0] = lines[0].replace("mcml_bias", name, 1) + " BRK"
    lines[-1] = ".ends " + name
    for i, line in enumerate(lines):
        f = line.split()
        if f and f[0] == inst:
            f[2] = "BRK"
            lines[i] = " ".join(f)
    return name, "\n".join(lines) + "\n"


def bias_loop_deck(l1, corner):
    """Loop gain of the bias loop by Middlebrook's double injection: a
    voltage source in series at the break, then a current source into the
    driving side; T = (Tv*Ti - 1)/(Tv + Ti + 2) is exact for a bilateral
    break, so the open gate need not be an ideal load."""
    out = header("mcml_bias loop gain %s" % corner.name, corner)
    names = []
    for loop, (inst, net) in BIAS_LOOPS.items():
        sub, text = broken_bias(inst)
        out += text
        for k, cl in enumerate(BIAS_CLOAD):
            n = "%s%d" % (loop.lower(), k)
            names.append((n, loop, cl))
            x = "%s_%s" % (net, n)
            out += "Xb%s vdd 0 vn_%s vp_%s b_%s %s %s\n" % (n, n, n, n, sub, bias_params(l1))
            out += "Vi%s b_%s %s DC 0 AC 1\nIi%s 0 %s DC 0 AC 0\n" % (n, n, x, n, x)
            if cl:
                out += "Cn%s vn_%s 0 %g\nCp%s vp_%s 0 %g\n" % (n, n, cl, n, n, cl)
    ctl = CONTROL + ["set units=degrees", "ac dec 20 10 10G"]
    ctl += ["let tv_%s = -v(%s_%s)/v(b_%s)" % (n, BIAS_LOOPS[lp][1], n, n) for n, lp, cl in names]
    for n, lp, cl in names:
        ctl += ["alter @vi%s[acmag]=0" % n, "alter @ii%s[acmag]=1" % n]
    ctl.append("ac dec 20 10 10G")
    for n, lp, cl in names:
        ctl += ["let ixy = -i(vi%s)" % n, "let ti = (1 - ixy)/ixy",
                "let t = (ac1.tv_%s*ti - 1)/(ac1.tv_%s + ti + 2)" % (n, n),
                "let tdb_%s = db(t)" % n, "let tph_%s = cph(t)" % n,
                "let g = tdb_%s[0]" % n, 'echo "RES loop_%s_gain $&g"' % n]
        ctl += meas("ac", "loop_%s_ugf" % n, "when tdb_%s=0" % n)
        ctl += meas("ac", "loop_%s_ph" % n, "find tph_%s when tdb_%s=0" % (n, n))
    return out + end(ctl)


# ---------------------------------------------------------------- converters

STDCELL = os.path.join("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CONV_SLOW = 5e-9        # half period of the first input period: settled levels, delays
CONV_FAST = (1000e-12, 700e-12, 500e-12, 350e-12, 250e-12)  # half periods, two periods each
C_CMOS = 10e-15         # wire on the m2c output, besides one sg13g2_inv_1 input (per X)
DCD_HALF = 1000e-12     # duty cycle measured at 500 MHz
C_FANOUT = 2.5e-15      # c2m fan-out bench: wire per select input on each line, the
                        # delay bench's 5 fF per two inputs


def conv_header(title, corner):
    return (header(title, corner) +
            ".include %s\n.include %s\n" % (os.path.join(HERE, "mcml_conv.sp"),
                                            os.path.join(kit(), STDCELL)))


def conv_pattern(fast):
    """Input edges: one slow period, then two periods at each fast half
    period.  Returns the edge times (rising first) and, per fast half period,
    the start of its last period."""
    t, edges, wins = 0.2e-9, [], {}
    for h in (CONV_SLOW,) + tuple(fast):
        for _ in range(1 if h == CONV_SLOW else 2):
            wins[h] = t
            edges += [t, t + h]
            t += 2 * h
    return edges, wins, t + 1e-9


def pwl(edges, lo, hi, tr):
    """Rising at edges[0], falling at edges[1], ..."""
    pts = ["0 %g" % lo]
    for i, e in enumerate(edges):
        a, b = (lo, hi) if i % 2 == 0 else (hi, lo)
        pts += ["%.5g %g" % (e - tr / 2, a), "%.5g %g" % (e + tr / 2, b)]
    return "PWL(%s)" % " ".join(pts)


def edge_meas(name, vin, thr_in, vout, thr_out, wins):
    """Delays in the slow period, and the high time of input and output in the
    last period at DCD_HALF: from the first rise after a quarter period before
    the input edge to the first fall after three quarters of a period past it
    (right for delays under three quarters of DCD_HALF)."""
    ctl = meas("tran", name + "_tr", "trig %s val=%g rise=1 targ %s val=%g rise=1" %
               (vin, thr_in, vout, thr_out))
    ctl += meas("tran", name + "_tf", "trig %s val=%g fall=1 targ %s val=%g fall=1" %
                (vin, thr_in, vout, thr_out))
    r, h = wins[DCD_HALF], DCD_HALF
    for sig, v, thr in (("in", vin, thr_in), ("out", vout, thr_out)):
        ctl += meas("tran", "%s_hi_%s" % (name, sig),
                    "trig %s val=%g rise=1 td=%g targ %s val=%g fall=1 td=%g" %
                    (v, thr, r - h / 4, v, thr, r + 3 * h / 4))
    return ctl


def eye_meas(name, sig, wins):
    """Output at the centre of its high and low half in the last period of
    each window: half a half-period after the input edge plus the delay
    measured in the slow period (away from the edges and their spikes)."""
    ctl = []
    for h, t0 in wins.items():
        k = int(round(h * 1e12))
        for tag, t, d in (("hi", t0 + h / 2, name + "_tr"), ("lo", t0 + 1.5 * h, name + "_tf")):
            ctl += ["let tc = %g + %s" % (t, d)]
            ctl += meas("tran", "eye_%s_%d" % (tag, k), "find %s at=$&tc" % sig)
    return ctl


def cmos_driver(x):
    """The sg13g2 inverter of drive x, which drives a converter's CMOS input."""
    return "sg13g2_inv_%d" % x


def c2m_deck(corner, x, sizes, sub, extra="", fast=CONV_FAST):
    """CMOS -> MCML at drive factor x: the sg13g2 inverter of the same drive
    drives A of two converters; one loaded by x times the gates' delay-bench
    load (2 X1 level-1 inputs and C_WIRE per line), one by the bottom input
    of an X4 level-3 gate and C_WIRE."""
    vdd = corner.vdd
    sw = spec.SWING_RATIO * vdd
    edges, wins, tend = conv_pattern(fast)
    l1, l3 = gate_params(sizes["1"]), gate_params(scaled(sizes["3"], 4))
    out = conv_header("%s %s" % (sub, corner.name), corner) + extra
    out += "XB vdd 0 vn vp mcml_bias %s\n" % bias_params(sizes["1"])
    # the driving inverter inverts: its input falls where A should rise
    out += "Vin in 0 %s\nXdrv a in vdd 0 %s\n" % (pwl(edges, vdd, 0, T_EDGE), cmos_driver(x))
    out += "VDDC vddc 0 %g\n" % vdd
    out += "Xc1 a z1p z1n vddc 0 vn vp %s\n" % sub
    out += "Xc3 a z3p z3n vdd 0 vn vp %s\n" % sub
    for i in range(FANOUT * x):
        out += "Xf%d z1p z1n f%dp f%dn vdd 0 vn vp mcml_l1 %s\n" % (i, i, i, l1)
    out += "Vlo lo 0 %g\n" % (vdd - sw)
    # level 3, S1 from the converter, S0 = D3 = 1, D1 = 0: output follows S1
    out += "Xl3 z3p z3n vdd lo lo vdd lo vdd lo vdd vdd lo o3p o3n vdd 0 vn vp mcml_l3 %s\n" % l3
    for n, c in (("z1p", x * C_WIRE), ("z1n", x * C_WIRE), ("z3p", C_WIRE), ("z3n", C_WIRE)):
        out += "Cw_%s %s 0 %g\n" % (n, n, c)
    ctl = CONTROL + ["op",
           "let r = @n.xc1.xmt.nsg13_lv_nmos[ids]", 'echo "RES itail $&r"',
           "let r = @n.xb.xmtp.nsg13_lv_nmos[ids]", 'echo "RES irep $&r"',
           "tran 5p %g" % tend,
           "let d1 = v(z1p) - v(z1n)", "let d3 = v(z3p) - v(z3n)",
           "let o3 = v(o3p) - v(o3n)", "let ic = -i(VDDC)"]
    hi_t, lo_t = edges[1] - 20e-12, edges[2] - 20e-12
    ctl += meas("tran", "d_hi", "find d1 at=%g" % hi_t) + meas("tran", "d_lo", "find d1 at=%g" % lo_t)
    ctl += meas("tran", "o3_hi", "find o3 at=%g" % hi_t) + meas("tran", "o3_lo", "find o3 at=%g" % lo_t)
    ctl += meas("tran", "i_slow", "avg ic from=%g to=%g" % (edges[0], edges[2]))
    ctl += meas("tran", "i_fast", "avg ic from=%g to=%g" % (wins[DCD_HALF], wins[DCD_HALF] + 2 * DCD_HALF))
    ctl += edge_meas("c1", "v(a)", vdd / 2, "d1", 0, wins)
    ctl += edge_meas("c3", "v(a)", vdd / 2, "d3", 0, wins)
    ctl += eye_meas("c1", "d1", wins)
    return out + end(ctl)


def c2m_fanout_deck(corner, x, sizes, sub):
    """c2m fan-out at drive factor x: the sg13g2 inverter of the same drive
    drives A; Z drives the select input S of FANOUT_PER_X * x level-2 X1
    gates (A high, B low, so each follows S) and C_FANOUT per select input
    on each line.  One slow period: the 20-80 % transition of Z_P - Z_N
    between its settled levels, rising and falling."""
    vdd = corner.vdd
    sw = spec.SWING_RATIO * vdd
    edges, _, tend = conv_pattern(())
    n = spec.FANOUT_PER_X * x
    out = conv_header("%s fan-out %s" % (sub, corner.name), corner)
    out += "XB vdd 0 vn vp mcml_bias %s\n" % bias_params(sizes["1"])
    out += "Vin in 0 %s\nXdrv a in vdd 0 %s\n" % (pwl(edges, vdd, 0, T_EDGE), cmos_driver(x))
    out += "Xc a zp zn vdd 0 vn vp %s\n" % sub
    out += "Vlo lo 0 %g\n" % (vdd - sw)
    for i in range(n):
        out += "Xm%d zp zn vdd lo lo vdd m%dp m%dn vdd 0 vn vp mcml_l2 %s\n" % (
            i, i, i, gate_params(sizes["2"]))
    out += "Cw_zp zp 0 %g\nCw_zn zn 0 %g\n" % (n * C_FANOUT, n * C_FANOUT)
    ctl = CONTROL + ["tran 5p %g" % tend, "let dz = v(zp) - v(zn)"]
    # settled levels: before the rising edge, and at the end of each half period
    for k, t in (("lo0", edges[0]), ("hi", edges[1]), ("lo1", tend)):
        ctl += meas("tran", "z_" + k, "find dz at=%g" % t)
    for name, a, b, edge in (("slew_r", "z_lo0", "z_hi", "rise"), ("slew_f", "z_hi", "z_lo1", "fall")):
        ctl += ["let v20 = %s + 0.2 * (%s - %s)" % (a, b, a),
                "let v80 = %s + 0.8 * (%s - %s)" % (a, b, a)]
        ctl += meas("tran", name, "trig dz val=$&v20 %s=1 targ dz val=$&v80 %s=1" % (edge, edge))
    return out + end(ctl)


def m2c_deck(corner, x, sizes, sub, extra="", fast=CONV_FAST):
    """MCML -> CMOS at drive factor x: a level-1 gate of the same drive
    drives A; Z drives the sg13g2 inverter of the same drive and x * C_CMOS
    of wire."""
    vdd = corner.vdd
    sw = spec.SWING_RATIO * vdd
    edges, wins, tend = conv_pattern(fast)
    out = conv_header("%s %s" % (sub, corner.name), corner) + extra
    out += "XB vdd 0 vn vp mcml_bias %s\n" % bias_params(sizes["1"])
    out += "Vin in 0 %s\n" % pwl(edges, -sw, sw, T_EDGE)
    out += diff_src("i", "ip", "inn", "in", vdd, sw)
    out += "Xdrv ip inn ap an vdd 0 vn vp mcml_l1 %s\n" % gate_params(scaled(sizes["1"], x))
    out += "VDDM vddm 0 %g\n" % vdd
    out += "Xm ap an z vddm 0 vn vp %s\nXld zo z vdd 0 %s\nCw z 0 %g\n" % (
        sub, cmos_driver(x), x * C_CMOS)
    ctl = CONTROL + ["op",
           "let r = @n.xm.xmt.nsg13_lv_nmos[ids]", 'echo "RES itail $&r"',
           "let r = @n.xb.xmtp.nsg13_lv_nmos[ids]", 'echo "RES irep $&r"',
           "tran 5p %g" % tend, "let da = v(ap) - v(an)", "let im = -i(VDDM)"]
    hi_t, lo_t = edges[1] - 20e-12, edges[2] - 20e-12
    ctl += meas("tran", "z_hi", "find v(z) at=%g" % hi_t) + meas("tran", "z_lo", "find v(z) at=%g" % lo_t)
    ctl += meas("tran", "i_hi", "find im at=%g" % hi_t) + meas("tran", "i_lo", "find im at=%g" % lo_t)
    ctl += meas("tran", "i_fast", "avg im from=%g to=%g" % (wins[DCD_HALF], wins[DCD_HALF] + 2 * DCD_HALF))
    ctl += edge_meas("m", "da", 0, "v(z)", vdd / 2, wins)
    ctl += eye_meas("m", "v(z)", wins)
    return out + end(ctl)


CONV_DECKS = {"c2m": c2m_deck, "m2c": m2c_deck}


# ---------------------------------------------------------------- pre-layout estimate

# Before layout exists, the speed targets of issue 10 (a chain of
# identical cells after extraction) are estimated on the schematic: every
# output rail and every internal rail of a flip-flop carries EST_WIRE of
# wiring to ground besides the devices' own capacitance, which the kit's
# models give (their junction areas follow from w and ng).  8 fF is the
# wiring of the layout before the slice (about 12 fF of own capacitance
# per rail extracted from the MUX2 X1, of it 4.1 fF its devices' in the
# models); 4 fF the estimate for the compacted slice (docs/electrical.md).
EST_WIRE = (4e-15, 8e-15)
EST_EDGE = 50e-12       # input edges, as the comparison with the kit uses
EST_PERIODS = 8         # periods of a toggle run; the last EST_COUNT are judged
EST_COUNT = 4
EST_LEAD = 0.02         # output level sampled this fraction of a period before each edge
EST_FANOUT = 4


def est_header(title, corner, sizes):
    vdd = corner.vdd
    sw = spec.SWING_RATIO * vdd
    out = header(title, corner)
    out += "XB vdd 0 vn vp mcml_bias %s\n" % bias_params(sizes["1"])
    out += "VDDD vddd 0 %g\nVhi hi 0 %g\nVlo lo 0 %g\n" % (vdd, vdd, vdd - sw)
    return out, vdd, sw


def est_mux2_deck(corner, sizes, cw, fanout, freq=None):
    """MUX2 X1 (level-2 sizes) in a chain of identical cells, A input, S
    high, B low: a source with EST_EDGE edges drives cell 1, whose output
    drives fanout cells (the second is the cell under test, on its own
    supply VDDD), whose output drives fanout more; cw on every output rail.
    Without freq: one pulse, A->Z delay rise and fall.  With freq: the
    input toggles at freq; the output level EST_LEAD of a period before
    each of the last 2 * EST_COUNT input edges, and the mean and
    peak-to-peak supply current of the cell over the last EST_COUNT periods."""
    out, vdd, sw = est_header("estimate mux2 fanout %d %s" % (fanout, corner.name), corner, sizes)
    p2 = gate_params(sizes["2"])
    if freq is None:
        src, tstop = "PULSE(%g %g 0.2n %g %g 1.5n 3.2n)" % (-sw, sw, EST_EDGE, EST_EDGE), 3.4e-9
    else:
        per = 1 / freq
        src = "PULSE(%g %g 0.2n %g %g %g %g)" % (-sw, sw, EST_EDGE, EST_EDGE,
                                                 per / 2 - EST_EDGE, per)
        tstop = 0.2e-9 + EST_PERIODS * per
    out += "Vin in 0 %s\n" % src + diff_src("in", "ip", "inn", "in", vdd, sw)

    def mux(name, a, y, sup="vdd"):
        return "X%s hi lo %s %sn lo hi %s %sn %s 0 vn vp mcml_l2 %s\n" % (name, a, a, y, y, sup, p2)
    out += mux("c0", "ip", "a1").replace("ipn", "inn")
    out += mux("dut", "a1", "a2", "vddd")
    for k in range(fanout - 1):
        out += mux("f1_%d" % k, "a1", "d1_%d" % k)
    for k in range(fanout):
        out += mux("f2_%d" % k, "a2", "d2_%d" % k)
    for n in ("a1", "a1n", "a2", "a2n"):
        out += "Cw_%s %s 0 %g\n" % (n, n, cw)
    ctl = list(CONTROL)
    if freq is None:
        ctl += ["tran 2p %g" % tstop, "let vi = v(a1) - v(a1n)", "let vo = v(a2) - v(a2n)"]
        ctl += meas("tran", "tr", "trig vi val=0 cross=1 targ vo val=0 cross=1")
        ctl += meas("tran", "tf", "trig vi val=0 cross=2 targ vo val=0 cross=2")
        return out + end(ctl)
    per = 1 / freq
    ctl += ["tran %g %g" % (min(2e-12, per / 200), tstop), "let vo = v(a2) - v(a2n)",
            "let idd = -i(VDDD)"]
    first = 0.2e-9 + (EST_PERIODS - EST_COUNT) * per
    for k in range(2 * EST_COUNT):
        ctl += meas("tran", "lv%d" % k, "find vo at=%g" % (first + (k + 1) * per / 2 - EST_LEAD * per))
    t0, t1 = first, 0.2e-9 + EST_PERIODS * per
    ctl += meas("tran", "imean", "avg idd from=%g to=%g" % (t0, t1))
    ctl += meas("tran", "imax", "max idd from=%g to=%g" % (t0, t1))
    ctl += meas("tran", "imin", "min idd from=%g to=%g" % (t0, t1))
    return out + end(ctl)


def est_dff_deck(corner, sizes, cw, x, freq):
    """DFF Xx (two latches of the latch sizes, master transparent while CK
    is low) dividing its clock by two, Q_N fed back to D, Q driving the D
    input of a copy (fanout 1); cw on every rail of both.  Ideal clock with
    EST_EDGE edges at freq.  Q EST_LEAD of a period before each of the last
    2 * EST_COUNT rising clock edges."""
    out, vdd, sw = est_header("estimate dff X%d %s" % (x, corner.name), corner, sizes)
    pl = gate_params(scaled(sizes["latch"], x))
    per = 1 / freq
    out += "Vck ck 0 PULSE(%g %g %g %g %g %g %g)\n" % (
        -sw, sw, per / 2, EST_EDGE, EST_EDGE, per / 2 - EST_EDGE, per)
    out += diff_src("ck", "ckp", "ckn", "ck", vdd, sw)
    # u divides by two (D from its own Q_N); v, a copy, takes u's Q at D
    for c, d, dn in (("u", "uqn", "uq"), ("v", "uq", "uqn")):
        # master transparent while CK is low: its clock pins take CK swapped
        out += "X%sm ckn ckp %s %s %sm %smn vdd 0 vn vp mcml_latch %s\n" % (c, d, dn, c, c, pl)
        out += "X%ss ckp ckn %sm %smn %sq %sqn vdd 0 vn vp mcml_latch %s\n" % (c, c, c, c, c, pl)
        for n in ("m", "mn", "q", "qn"):
            out += "Cw_%s%s %s%s 0 %g\n" % (c, n, c, n, cw)
    out += ".ic v(um)=%g v(umn)=%g v(vm)=%g v(vmn)=%g\n" % (vdd, vdd - sw, vdd, vdd - sw)
    tstop = EST_PERIODS * 2 * per
    ctl = CONTROL + ["tran %g %g" % (min(2e-12, per / 200), tstop), "let vo = v(uq) - v(uqn)"]
    for k in range(2 * EST_COUNT):
        t = tstop - (2 * EST_COUNT - k) * per + per / 2 - EST_LEAD * per
        ctl += meas("tran", "lv%d" % k, "find vo at=%g" % t)
    return out + end(ctl)
