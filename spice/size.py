#!/usr/bin/env python3
"""Size the PEMSYN MCML gates, bias cell and converters by ngspice simulation
(IHP SG13G2).

  size.py all   search pair widths at all corners, verify every level, drive
                and corner, size and verify the bias cell (spice/mcml_bias.sp)
                and the converters (spice/mcml_conv.sp), write tech/sizes.json
                and reports/sizing.md
  size.py all --keep-levels
                the same, but the gate levels tech/sizes.json holds are taken
                from it and verified instead of searched, so their entries stay
                as they are; levels it lacks are searched
  size.py test  verify every row of tech/sizes.json and the netlists at the
                check corners; writes nothing in the repository
  size.py estimate
                the pre-layout estimate of the speed and supply-current
                targets of issue 10 for the table (nominal corner, a chain of
                schematic cells with a stated wiring capacitance per rail);
                'all' runs it too and puts it in reports/sizing.md

Corners, check corners, drives and finger limits come from the process view
(--tech, build/tech.json); the targets from spec.py.  Both modes exit 1
when any corner misses a target ('all' then writes the report with the
misses marked, but no tech/sizes.json).  Bad input (a process view, table
or netlist that cannot be read, a missing model file, a deck that does not
converge) stops the run with a message naming the file, or the deck and
the corner; then no table and no report is written.  Outputs are written
to a temporary file and renamed, so they are either complete or absent.
Standard library only.

Modules: stimulus (decks), ngspice (running them), measure (metrics and
targets), search (searches and verification benches), netlist (hand-sized
subcircuits), table (tech/sizes.json), report, spec, process.
"""
import argparse
import os
import sys

import netlist
import report
import search
import spec
import table
from ngspice import BUILD, ROOT, DeckError
from process import Process, ProcessError
from search import BALANCE, SIZED
from stimulus import GATES


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=("all", "test", "estimate"))
    ap.add_argument("--corners", default=None,
                    help="comma list (default: every corner of the process view for 'all', "
                         "its check corners for 'test')")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--tech", default=os.path.join(ROOT, "build", "tech.json"),
                    help="process view written by pemsyn tech")
    ap.add_argument("--sizes", default=os.path.join(ROOT, "tech", "sizes.json"))
    ap.add_argument("--report", default=None)
    ap.add_argument("--keep-levels", action="store_true",
                    help="'all': verify the gate levels of the table at every corner and keep "
                         "them (no search); search only levels the table lacks, and size the "
                         "bias cell and the converters")
    a = ap.parse_args(argv)
    log_lines = []

    def log(s):
        print(s, flush=True)
        log_lines.append(s)

    try:
        process = Process(a.tech)
        corners = (a.corners.split(",") if a.corners else
                   list(process.corners) if a.mode == "all" else
                   [spec.NOMINAL] if a.mode == "estimate" else process.check_corners)
        for c in corners:
            if c not in process.corners:
                ap.error("unknown corner %s (%s has %s)" % (c, a.tech, ", ".join(process.corners)))
        if a.mode == "all" and spec.NOMINAL not in corners:
            ap.error("'all' writes the bias of corner %s; --corners must hold it" % spec.NOMINAL)
        run = search.Run(process, corners, a.jobs, a.mode, log)
        slew_max = spec.max_transition()
        drives = process.drives
        conv_drives = {k: netlist.block_drives(k, drives) for k in ("c2m", "m2c")}
        blocks = netlist.block_tables(drives, process.grid)
        tab, kept = (table.load(a.sizes, SIZED, drives, run.vdd_nom)
                     if a.mode != "all" or a.keep_levels else ({}, {}))
        searched = [lv for lv in SIZED if lv not in kept]
        if a.mode != "all" and searched:
            print("error: %s has no levels %s (run make -C spice blocks); nothing written" %
                  (a.sizes, ", ".join(searched)), file=sys.stderr)
            return 2
        if a.mode == "estimate":
            run.x1.update(kept)
            est = search.estimate(run)
            text = report.estimate_report(est)
            rpt = a.report or os.path.join(BUILD, "estimate.md")
            table.write_atomic(rpt, text)
            print(text)
            return 0
        for lv in SIZED:
            run.x1[lv] = kept.get(lv) or search.search(run, lv)
            if run.x1[lv] is None:
                print("level %s: no pair size meets the targets at every corner" % lv,
                      file=sys.stderr)
                return 1
        # searched levels may still grow, so the bias cell and the
        # converters wait for them; else everything runs in one pool
        results = search.verify_growing(run, searched) if searched else {}
        found = {}
        if a.mode == "all":
            for kind in BALANCE:
                for d, x in conv_drives[kind].items():
                    found[(kind, d)] = search.balance(run, kind, d, x)
        benches = [] if searched else [search.gate_bench(run, lv, run.sizes_of(lv), drives, True)
                                       for lv in GATES]
        done = search.simulate(run, *benches, search.bias_bench(run),
                               search.conv_bench(run, conv_drives, slew_max))
        for lv, res in zip(GATES if not searched else (), done):
            results[lv] = res
            search.log_verified(run, lv, res)
        bias, conv = done[-2:]
        mism = netlist.check_netlists(blocks, run.x1["1"], drives,
                                      (process.finger_min, process.finger_max_by),
                                      {k: v[0] for k, v in BALANCE.items()},
                                      tab if a.mode == "test" else None, process.grid)
        mism += search.check_gate_fingers(run)
        mism += search.check_balance(run, found)
    except (DeckError, netlist.NetlistError, ProcessError, table.TableError, ValueError) as e:
        print("error: %s; nothing written" % e, file=sys.stderr)
        return 2
    mode = a.mode + (" --keep-levels" if a.keep_levels else "")
    est = None
    if a.mode == "all" and not mism:
        try:
            est = search.estimate(run)
        except DeckError as e:
            print("error: %s; nothing written" % e, file=sys.stderr)
            return 2
    text, nfail = report.report(run, results, bias, conv, mode,
                                log_lines if a.mode == "all" else [], slew_max, est)
    for s in mism:
        print("error: " + s, file=sys.stderr)
    nfail += len(mism)
    rpt = a.report or (os.path.join(ROOT, "reports", "sizing.md") if a.mode == "all"
                       else os.path.join(BUILD, "test_report.md"))
    table.write_atomic(rpt, text)
    if a.mode == "all" and nfail == 0:
        table.write_atomic(a.sizes, table.sizes_json(run.x1, drives, run.vdd_nom,
                                                     bias[(spec.NOMINAL, "res_typ")]["raw"], blocks))
        print("wrote %s" % a.sizes)
    print("wrote %s; %s" % (rpt, "all targets met" if nfail == 0 else "%d misses" % nfail))
    return 0 if nfail == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
