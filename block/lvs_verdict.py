"""The block's LVS verdict from one deep-mode kit run (scripts/lvs.sh).

The block matches when the kit's run reports its netlists match (status
PASS) and the comparison in the database agrees: the top circuit and every
cell circuit paired and equal, the layout and schematic device counts of
the top equal. Prints the verdict with the counts; exit 1 on a mismatch.

Run: klayout -zz -r block/lvs_verdict.py -rd lvsdb=RUN/lvs.lvsdb -rd log=RUN/run.log -rd top=NAME -rd out=X.result
"""
import os
import re
import sys

import pya

g = globals()
for k in ("lvsdb", "log", "top", "out"):
    if not g.get(k):
        print(f"lvs: give -rd {k}=...", file=sys.stderr)
        sys.exit(1)
try:
    with open(g["log"]) as f:
        log_text = f.read()
except OSError as e:
    print(f"lvs: {g['log']}: cannot read: {e.strerror}", file=sys.stderr)
    sys.exit(1)
run_ok = ("Congratulations! Netlists match" in log_text
          and re.search(r"\|\s*Status\s*\|\s*PASS\b", log_text) is not None)

lvs = pya.LayoutVsSchematic()
lvs.read(g["lvsdb"])
xref = lvs.xref()
GOOD = (pya.NetlistCrossReference.Match, pya.NetlistCrossReference.MatchWithWarning)
reasons = []
top_pair = None
circuits = 0
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    name = (a or b).name
    circuits += 1
    if a is None or b is None:
        reasons.append(f"{name}: only in the {'schematic' if a is None else 'layout'}")
    elif cp.status() not in GOOD:
        reasons.append(f"{name}: {cp.status()}")
    if name.lower() == g["top"].lower():
        top_pair = cp


def devices(netlist, name):
    """Devices of a circuit and of everything below it, instances counted."""
    c = netlist.circuit_by_name(name)
    if c is None:
        return 0
    n = sum(1 for _ in c.each_device())
    for sc in c.each_subcircuit():
        n += devices(netlist, sc.circuit_ref().name)
    return n


if top_pair is None:
    reasons.append(f"no comparison of the top circuit {g['top']}")
    n_lay = n_sch = 0
else:
    n_lay = devices(lvs.netlist(), top_pair.first().name)
    n_sch = devices(lvs.reference, top_pair.second().name)
    if n_lay != n_sch or n_lay == 0:
        reasons.append(f"{n_lay} layout devices against {n_sch} in the schematic")
if not run_ok:
    reasons.append(f"the kit's run did not pass (see {g['log']})")
verdict = "match" if not reasons else "mismatch"
text = f"{verdict}: {g['top']}, {circuits} circuits, {n_lay} devices in the layout, {n_sch} in the schematic\n"
text += "".join(f"  {r}\n" for r in reasons)
tmp = g["out"] + ".tmp"
with open(tmp, "w") as f:
    f.write(text)
os.replace(tmp, g["out"])
print("lvs: " + text.rstrip().replace("\n", "\nlvs: "))
sys.exit(0 if verdict == "match" else 1)
