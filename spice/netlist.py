"""The hand-sized subcircuits of spice/ (bias cell, converters) as table
entries, and the limits of what pemsyn can draw.  Instance XNAME of a
subcircuit is device NAME of its tech/sizes.json entry."""
import os
import re

from process import device_class

HERE = os.path.dirname(os.path.abspath(__file__))


class NetlistError(Exception):
    """A subcircuit in spice/ that cannot be read or breaks a layout limit."""


# Table entry -> (file, subcircuit name of a drive).  The bias cell has one
# drive; a converter has a subcircuit mcml_<kind>_x<N> for each of its drives.
BLOCKS = {"bias": ("mcml_bias.sp", "mcml_bias"),
          "c2m": ("mcml_conv.sp", "mcml_c2m_x{x}"),
          "m2c": ("mcml_conv.sp", "mcml_m2c_x{x}")}
# What the layout generator can draw (docs/slice.md): MOS length, rppd
# segments of one width up to a body length, and their number in a cell.
L_MAX, RES_W, RES_L_MAX, RES_MAX = 2.0, 0.5, 20.0, 12
# The bias replica's load.  It sets the tail current (the current at which
# it drops VDD/4); every gate level's load is then sized for that level's
# swing at this current, the level-1 load too (docs/electrical.md section 3).
REPLICA_LOAD = {"wf": 0.44, "nf": 2, "l": 0.75}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def read(file):
    path = os.path.join(HERE, file)
    try:
        with open(path) as f:
            return path, f.read()
    except OSError as e:
        raise NetlistError("%s: %s" % (path, e.strerror))


def subckt(file, name):
    """Text of .subckt name ... .ends name in spice/file."""
    path, text = read(file)
    m = re.search(r"^\.subckt %s\b.*?^\.ends %s\b[^\n]*" % (name, name), text, re.M | re.S)
    if not m:
        raise NetlistError("%s: no subcircuit %s" % (path, name))
    return m.group(0)


def block_drives(key, drives):
    """{drive name: factor} of the drives whose subcircuit of block key
    spice/ holds (the bias cell: X1 only)."""
    file, name = BLOCKS[key]
    if "{x}" not in name:
        return {"X1": 1}
    path, text = read(file)
    have = set(int(x) for x in re.findall(r"^\.subckt %s\b" % name.replace("{x}", r"(\d+)"),
                                          text, re.M))
    unknown = have - set(drives.values())
    if unknown:
        raise NetlistError("%s: %s for drive X%d, which the process view does not list" %
                           (path, name.format(x=min(unknown)), min(unknown)))
    return {d: x for d, x in drives.items() if x in have}


def block_name(key, x):
    return BLOCKS[key][1].format(x=x)


def on_grid(x, grid, what):
    g = round(x / grid) * grid
    if abs(g - x) > 1e-6 or g <= 0:
        raise NetlistError("%s = %g um is not a positive multiple of the %g nm grid" %
                           (what, x, grid * 1e3))
    return round(g, 3)


def netlist_sizes(file, name, grid, with_classes=False):
    """Devices of a subcircuit in table form: {"devices": {NAME: {wf, nf, l}},
    "resistors": {NAME: {w, l}}} in um, on the manufacturing grid (um);
    expressions take the defaults of the .subckt parameters.  with_classes:
    also {NAME: finger class} (process.device_class)."""
    lines = []
    for raw in subckt(file, name).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)

    def num(v):
        return float(v[:-1]) if v.endswith("u") else float(v)
    params = {k: num(v) for k, v in re.findall(r"(\w+)=(\S+)", lines[0])}

    def value(v, what):
        if v.startswith("{"):
            try:
                return eval(v.strip("{}"), {"__builtins__": {}}, dict(params))
            except Exception as e:
                raise NetlistError("%s: %s: %s" % (file, what, e))
        return num(v)
    devs, res, classes = {}, {}, {}
    for line in lines[1:-1]:
        f = line.split()
        kv = dict(x.split("=", 1) for x in f if "=" in x)
        pos = [x for x in f if "=" not in x]
        inst, model = pos[0], pos[-1]
        where = "%s %s %s" % (file, name, inst)
        if not inst.upper().startswith("X") or not {"w", "l"} <= set(kv):
            raise NetlistError("%s: not a kit device with w and l" % where)
        w, l = value(kv["w"], where), value(kv["l"], where)
        if model in MOS:
            nf = int(round(value(kv.get("ng", "1"), where)))
            devs[inst[1:]] = {"wf": on_grid(w / nf, grid, where + " wf"), "nf": nf,
                              "l": on_grid(l, grid, where + " l")}
            classes[inst[1:]] = device_class(model == MOS[1], pos[3])
        elif model == "rppd":
            res[inst[1:]] = {"w": on_grid(w, grid, where + " w"),
                             "l": on_grid(l, grid, where + " l")}
        else:
            raise NetlistError("%s: model %s is neither %s nor rppd" % (where, model, " nor ".join(MOS)))
    out = {"devices": devs}
    if res:
        out["resistors"] = res
    return (out, classes) if with_classes else out


def block_tables(drives, grid):
    """Table entries of the bias cell and the converters, {key: {drive:
    entry}}; the c2m MCML stage is the level-1 stage of its drive, so its
    entry also gives tail, pair and load."""
    out = {}
    for key, (file, _) in BLOCKS.items():
        out[key] = {}
        for d, x in block_drives(key, drives).items():
            e = netlist_sizes(file, block_name(key, x), grid)
            if key == "c2m":
                dv = e["devices"]
                e = dict(e, tail=dv["MT"], pair=[dv["M1P"]], load=dv["MLZ_P"])
            out[key][d] = e
    return out


def times(sz, x):
    return {"wf": sz["wf"], "nf": sz["nf"] * x, "l": sz["l"]}


def check_netlists(blocks, l1, drives, finger, searched, table=None, grid=0.005):
    """Layout limits of every device (finger = (narrowest finger, {class:
    widest finger}) pemsyn draws); the replica devices of the bias cell and the MCML stage
    of each converter must be the level-1 sizes of their drive (what is drawn
    is what was simulated); a converter's Xn netlist is its X1 netlist with
    every finger count times n, but for the device searched[key] (its
    balance device); in test mode the table must hold these netlists."""
    bad = []
    for key, rows in blocks.items():
        file = BLOCKS[key][0]
        for d, e in rows.items():
            x = drives[d]
            name = block_name(key, x)
            tail, pair, load = times(l1["tail"], x), times(l1["pair"][0], x), times(l1["load"], x)
            want = {"bias": {"MSP": pair, "MFP": pair, "MTP": tail, "MLP": REPLICA_LOAD},
                    "c2m": {"MT": tail, "M1P": pair, "M1N": pair, "MLZ_P": load, "MLZ_N": load},
                    "m2c": {"MT": tail}}[key]
            if key in ("c2m", "m2c") and x > 1 and "X1" in rows:
                for dev, sz in rows["X1"]["devices"].items():
                    if dev != searched.get(key):
                        want.setdefault(dev, times(sz, x))
            cls = netlist_sizes(file, name, grid, True)[1]
            for dev, sz in e["devices"].items():
                if sz["l"] > L_MAX:
                    bad.append("%s %s: L = %g um > %g um" % (name, dev, sz["l"], L_MAX))
                hi = finger[1][cls[dev]]
                if not finger[0] <= sz["wf"] <= hi:
                    bad.append("%s %s: finger %g um outside %g-%g um, the fingers pemsyn draws "
                               "for %s" % (name, dev, sz["wf"], finger[0], hi, cls[dev]))
                if dev in want and sz != want[dev]:
                    bad.append("%s %s: %s, should be %s" % (name, dev, sz, want[dev]))
            missing = set(want) - set(e["devices"])
            if missing:
                bad.append("%s: no device %s" % (name, ", ".join(sorted(missing))))
            rs = e.get("resistors", {})
            if len(rs) > RES_MAX:
                bad.append("%s: %d rppd segments > %d" % (name, len(rs), RES_MAX))
            for dev, r in rs.items():
                if r["w"] != RES_W or r["l"] > RES_L_MAX:
                    bad.append("%s %s: rppd %g x %g um, the generator draws %g x <= %g um" %
                               (name, dev, r["w"], r["l"], RES_W, RES_L_MAX))
            if table is not None and table.get(key, {}).get(d) != e:
                bad.append("tech/sizes.json levels.%s.%s differs from spice/%s %s "
                           "(run make -C spice blocks)" % (key, d, file, name))
        if table is not None:
            extra = set(table.get(key, {})) - set(rows)
            if extra:
                bad.append("tech/sizes.json levels.%s has rows %s, spice/%s has no subcircuit "
                           "for them" % (key, ", ".join(sorted(extra)), file))
    return bad


def with_width(key, x, inst, wf):
    """The converter subcircuit of drive x renamed, with device inst at
    finger width wf (its finger count kept)."""
    file, name = BLOCKS[key][0], block_name(key, x)
    text = subckt(file, name).replace(name, "%s_w" % name)
    m = re.search(r"^%s .*$" % inst, text, re.M)
    ng = re.search(r"\bng=(\d+)", m.group(0)) if m else None
    if not ng:
        raise NetlistError("%s: no device %s with ng" % (name, inst))
    line = re.sub(r" w=\S+", " w=%gu" % round(wf * int(ng.group(1)), 3), m.group(0))
    return "%s_w" % name, text.replace(m.group(0), line) + "\n"
