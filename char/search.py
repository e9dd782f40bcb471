"""Searches of the PEMSYN characterization: the runs that fill the tables
and find the limits of a cell.  Each builds its decks from stimulus.py and
reads them with measure.py:

* arc tables: delay, transition and energy at table points, the settle
  time doubled until every output has settled (also the CI sample);
* pin capacitance;
* maximum toggle rate: an octave grid, then eighth-octave steps;
* setup and hold: interval narrowing."""
import measure
from common import CharError, rails
from measure import PS, at, integral, window
from stimulus import FF, NOM_LOAD, NOM_SLEW, SLEWS, T_PRE, arc_drive, ramp

TOGGLE_FRAC = 0.9                # max toggle rate: output reaches 90 % of its swing
SETTLE_MAX = 32e-9               # an arc that needs longer does not settle (as in
                                 # compare.py: an X1 flip-flop at ss with 32 fF on Q
                                 # needs the 16 ns clock phase of a 32 ns settle)
SETTLE_TOL = 0.01                # settled: within 1 % of the swing


def arcs_of(cell):
    """Arcs of a cell.  Combinational: input -> output wherever some values
    of the other inputs (its conditions) make the output follow the input,
    from the view's logic; measured under the extreme conditions.  Latch:
    D -> Q while transparent and clock -> Q at the opening edge; flip-flop:
    clock -> Q at the rising edge."""
    if cell.kind == "sequential":
        q = cell.outputs[0][0]
        arcs = [{"from": cell.clock, "to": q, "type": "rising_edge", "sense": "non_unate",
                 "conds": [(None, True)]}]
        if cell.seq == "latch":
            arcs.insert(0, {"from": cell.data, "to": q, "type": "combinational",
                            "sense": "positive_unate", "conds": [(None, True)]})
        return arcs
    truth, outs, arcs = cell.truth(), rails(cell.outputs), []
    for k, (s, _) in enumerate(cell.inputs):
        for o, t in cell.outputs:
            conds = measure.arc_conditions(truth, k, outs.index(o + "_P" if t == "diff" else o))
            if conds:
                conds = measure.extremes(conds)
                arcs.append({"from": s, "to": o, "type": "combinational",
                             "sense": measure.sense(conds), "conds": conds})
    return arcs


def fanout_pin(cell, arc):
    """The input a copy of the cell is loaded at when it drives copies of
    itself along an arc: the arc's input; the data input of a latch or
    flip-flop (a clock is driven by a clock tree, not by a Q)."""
    return cell.data if cell.seq else arc["from"]


def arc_tables(new_bench, jobs, wd, name, settle_max=SETTLE_MAX):
    """Delay, transition and internal energy of arcs at table points, the
    worst over each arc's conditions.  jobs: [{arc, slews, loads, settle,
    tag}]; each copy of the cell measures one arc, condition and point.
    Delay: input 50 % crossing to output 50 % crossing (the crossing of the
    two rails of a pair); transition: 20-80 % of the output's settled swing;
    energy: VDD x the charge the copy draws above its static current, from
    the edge until settled.  Jobs with the same settle time share one deck,
    which runs as the full characterization ran that settle time (its
    length and step); a job whose outputs have not settled doubles its
    settle time and runs again.  Returns, per job, (tables, failures, the
    settle time used): the CI sample re-simulates with the table's, so both
    measure alike.  A job with "fanout": n loads each copy with n copies of
    the cell (Bench.fanout) beside its loads (0 for none).  An arc not
    settled within settle_max stops the run."""
    jobs = [dict(j) for j in jobs]
    done = {}
    while len(done) < len(jobs):
        decks = {}
        for k in range(len(jobs)):
            if k not in done:
                decks.setdefault(jobs[k]["settle"], []).append(k)
        for settle, todo in sorted(decks.items()):
            deck = name if len(decks) == 1 else "%s_%gns" % (name, settle / 1e-9)
            b, copies, tab = arc_deck(new_bench, jobs, todo, settle, wd, deck)
            t = tab["time"]
            for k in todo:
                j = jobs[k]
                mine = [c for c in copies if c[0] == k]
                loose = [tag for _, tag, _, _, edges, _ in mine for te, _, tend in edges
                         if not measure.settled(t, tab[tag + "_out"], te, tend,
                                                SETTLE_TOL * b.sw)]
                if not loose:
                    done[k] = measure_arc(b, j, mine, tab)
                    continue
                if settle >= settle_max:
                    raise CharError("%s %s: %s -> %s has not settled %g ns after its edge (%s)"
                                    % (b.cell.name, b.corner, j["arc"]["from"], j["arc"]["to"],
                                       settle / 1e-9, loose[0]))
                j["settle"] = 2 * settle
    return [done[k] for k in range(len(jobs))]


def arc_deck(new_bench, jobs, todo, settle, wd, name):
    """Run the copies of jobs todo, which share a settle time: a preamble,
    the arc's edge at t1 = T_PRE + settle / 2, the opposite edge a settle
    time later, the end a settle time after that; a step of settle / 200.
    Returns (bench, [(job, tag, slew index, load index, edges, up)], table)."""
    b = new_bench()
    t1 = T_PRE + settle / 2
    copies = []
    for k in todo:
        j = jobs[k]
        for ci, (cond, up) in enumerate(j["arc"]["conds"]):
            for si, s in enumerate(j["slews"]):
                for li, l in enumerate(j["loads"]):
                    tag = "%s%d_%d_%d" % (j["tag"], ci, si, li)
                    drive, edges = arc_drive(b.cell, j["arc"], cond, s, t1, settle)
                    b.dut(tag, drive, l)
                    if j.get("fanout"):
                        b.fanout(tag, drive, j["arc"]["to"], fanout_pin(b.cell, j["arc"]),
                                 j["fanout"])
                    if j["arc"]["from"] == b.cell.clock and b.cell.seq == "flipflop":
                        b.initial(tag, j["arc"]["to"], 0)
                    copies.append((k, tag, si, li, edges, up))
    vec = []
    for k, tag, *_ in copies:
        vec += [(tag + "_in", b.signal(tag, jobs[k]["arc"]["from"])),
                (tag + "_out", b.signal(tag, jobs[k]["arc"]["to"])), (tag + "_i", b.supply(tag))]
    return b, copies, b.run(wd, name, t1 + 2 * settle, settle / 200, vec)


def measure_arc(b, job, copies, tab):
    """(tables, failures, settle) of one arc from its copies in a run."""
    arc, slews, loads = job["arc"], job["slews"], job["loads"]
    keys = [e + "_" + k for k in ("delay", "tran", "energy") for e in ("rise", "fall")]
    res = {k: [[None] * len(loads) for _ in slews] for k in keys}
    msgs, t = [], tab["time"]
    for _, tag, si, li, edges, up in copies:
        ti, to, ii = tab[tag + "_in"], tab[tag + "_out"], tab[tag + "_i"]
        istat = at(t, ii, T_PRE - 50 * PS)
        for (te, in_up, tend), out_up in zip(edges, (up, not up)):
            edge = "rise" if out_up else "fall"
            m = measure.edge(t, ti, to, te, tend, in_up, out_up, ramp(slews[si]), b.sw)
            if isinstance(m, str):
                msgs.append("%s %s: %s -> %s %s at slew %g ps, %s: %s" % (
                    b.cell.name, b.corner, arc["from"], arc["to"], edge, slews[si],
                    "fanout %d" % job["fanout"] if job.get("fanout") else
                    "load %g fF" % loads[li], m))
                continue
            e = measure.edge_energy(t, ii, te, tend, istat, b.vdd)
            for k, v in (("delay", m[0] / PS), ("tran", m[1] / PS), ("energy", e / FF)):
                cell_ = res[edge + "_" + k]
                cell_[si][li] = v if cell_[si][li] is None else max(cell_[si][li], v)
    for k, tab_ in res.items():
        if any(v is None for row in tab_ for v in row) and not msgs:
            msgs.append("%s %s: %s -> %s: no %s measured" % (b.cell.name, b.corner, arc["from"],
                                                             arc["to"], k))
    return res, msgs, job["settle"]


def pin_caps(new_bench, wd):
    """Input capacitance of every input rail: the charge its source delivers
    over a rising and a falling edge (nominal slew, nominal load, other
    inputs at 0), divided by the rail's voltage step; mean of the two."""
    b = new_bench()
    settle = 1e-9
    t1 = T_PRE + settle / 2
    names = [s for s, _ in b.cell.inputs]
    vec = []
    for s in names:
        drive = {o: (0, []) for o in names}
        drive[s] = (0, [(t1, 1, ramp(NOM_SLEW)), (t1 + settle, 0, ramp(NOM_SLEW))])
        tag = "c_" + s
        b.dut(tag, drive, NOM_LOAD)
        vec += [(r, "i(V%s_%s)" % (tag, r)) for r in rails([(s, b.types[s])])]
    tab = b.run(wd, "caps", t1 + 2 * settle, 5 * PS, vec)
    caps = {}
    for r, _ in vec:
        dv = b.sw if b.types.get(r[:-2]) == "diff" else b.vdd
        q = [abs(integral(tab["time"], tab[r], te - PS, te + settle - PS))
             for te in (t1, t1 + settle)]
        caps[r] = sum(q) / 2 / dv / FF
    return caps


COARSE_HZ = (0.125e9, 0.25e9, 0.5e9, 1e9, 2e9, 4e9, 8e9, 16e9)
# The toggle rate is searched down to here, octave by octave, when the grid's
# lowest fails: the MUX4 X1 at ff holds 89.6 % of its swing at 0.125 GHz
# (its slow settling), yet 0.3321 V of 0.33 V at DC.
SLOWEST_HZ = COARSE_HZ[0] / 4


def max_rate(run, fcap, floor=None):
    """Highest frequency at which run(f) -> (passes, result) passes: the
    octave grid COARSE_HZ up to fcap until the first failure, then the
    fine grid above the last pass (passing taken as monotonic in f).  When
    the grid's lowest fails and a floor is given, octaves below it down to
    the floor until one passes, then the fine grid above that.
    Returns (best, at_limit, {f: result}); best is None when the lowest
    frequency fails, at_limit True when the grid's top passed (the true
    rate is higher)."""
    seen = {}

    def passes(f):
        ok, seen[f] = run(f)
        return ok

    coarse = [f for f in COARSE_HZ if f <= fcap]
    best = None
    for f in coarse:
        if not passes(f):
            break
        best = f
    f = coarse[0] / 2
    while best is None and floor is not None and f >= floor:
        if passes(f):
            best = f
        f /= 2
    if best is None:
        return None, False, seen
    limit = best == coarse[-1]
    if not limit:
        for f in measure.fine_grid(best):
            if f > fcap or not passes(f):
                break
            best = f
    return best, limit, seen


def reached(t, out, f, first, step, tstop, swing):
    """(passes, amplitude) of an output toggling at f: the level it holds
    2 % of a period before every edge that moves it (edges from first, one
    every step, up to tstop; a gate's input edges, a divide-by-two's active
    clock edges), so every period counts, must reach TOGGLE_FRAC of swing
    with alternating signs.  swing: the output's half range about its 50 %
    point (Bench.half_range).  (The peak would count the kick of a fast
    input edge through Cgd.)"""
    return measure.toggle_reached([at(t, out, x) for x in measure.edge_levels_times(
        first, step, tstop, 0.02 / f)], swing, TOGGLE_FRAC)


def toggle_run(new_bench, arcs, f, wd, name):
    """(passes, (supply current window, output amplitude)) of a cell
    toggling at f: a gate's first arc's input toggles under its first
    condition with the fastest table edges; a latch or flip-flop clocks a
    divide-by-two (flip-flop with Q fed back inverted to D; two latches on
    opposite clock phases in a loop), which must also toggle once per clock
    period.  One deck, six periods (latch, flip-flop: twelve) with a step
    of 2 % of the period, so each runs only as long and as finely as its
    own period needs; the current is the last 4 ns of the copy's."""
    r = ramp(SLEWS[0])
    b = new_bench()
    cell, kind = b.cell, b.cell.seq
    n_per = 6 if kind is None else 12
    tag = "t"
    if kind is None:
        arc = arcs[0]
        cond = arc["conds"][0][0]
        drive = {s: (cond[i], []) for i, (s, _) in enumerate(cell.inputs)}
        drive[arc["from"]] = ("pulse", f, r, T_PRE)
        b.dut(tag, drive, NOM_LOAD)
        out, sup = arc["to"], [tag]
    else:
        q, ck, d = cell.outputs[0][0], cell.clock, cell.data
        if kind == "flipflop":
            b.dut(tag, {ck: ("pulse", f, r, T_PRE), d: None},
                  NOM_LOAD, {d + "_P": tag + "_%s_N" % q, d + "_N": tag + "_%s_P" % q})
            sup = [tag]
        else:
            m, s = tag + "m", tag
            b.dut(m, {ck: ("pulse", f, r, T_PRE), d: None}, NOM_LOAD,
                  {d + "_P": s + "_%s_N" % q, d + "_N": s + "_%s_P" % q})
            b.dut(s, {ck: ("pulse", f, r, T_PRE + 0.5 / f), d: None}, NOM_LOAD,
                  {d + "_P": m + "_%s_P" % q, d + "_N": m + "_%s_N" % q})
            sup = [s]              # the current of one cell
        b.initial(tag, q, 1)
        out = q
    vec = [("out", b.signal(tag, out)),
           ("i", "-(%s)" % " + ".join("i(VS_%s)" % v for v in sup))]
    tstop = T_PRE + n_per / f
    tab = b.run(wd, "%s_%.0fMHz" % (name, f / 1e6), tstop, 0.02 / f, vec)
    t = tab["time"]
    if kind is None:
        step, first = 0.5 / f, T_PRE
    else:
        step, first = 1 / f, T_PRE + (0.5 / f if kind == "latch" else 0.0)
    ok, amp = reached(t, tab["out"], f, first, step, tstop, b.half_range(out))
    return ok, (window(t, tab["i"], tstop - 4e-9, tstop), amp)


def supply_current(w):
    """Mean and peak-to-peak supply current (uA) of a current window."""
    mean, pp = measure.mean_pp(w)
    return {"i_mean_ua": mean / 1e-6, "i_pp_ua": pp / 1e-6}


def toggle(new_bench, arcs, wd):
    """Highest frequency at which the output still reaches 90 % of its
    swing (a pair's: the stated swing of the corner; a CMOS output's: VDD)
    in every period of toggle_run.  A coarse octave grid (octaves below it
    down to SLOWEST_HZ when its lowest fails), then steps of 2^(1/8) from
    the last pass up to the first failure (at most seven, below the octave
    that failed).  Also the supply current of the copy at 1 GHz: mean and
    peak-to-peak, and the swing at the grid's lowest rate."""
    fcap = 1 / (4 * ramp(SLEWS[0]))  # half period at least two edges
    best, limit, seen = max_rate(lambda f: toggle_run(new_bench, arcs, f, wd, "toggle"), fcap,
                                 SLOWEST_HZ)
    if best is None:
        b0 = new_bench()
        raise CharError("%s %s: output does not follow a %g GHz input" % (
            b0.cell.name, b0.corner, min(seen) / 1e9))
    cur = supply_current((seen[1e9] if 1e9 in seen else
                          toggle_run(new_bench, arcs, 1e9, wd, "toggle")[1])[0])
    # at_limit: the grid's top passed, so the true rate is higher; the
    # swing: at the grid's lowest rate, at every corner
    f0 = COARSE_HZ[0]
    return dict(cur, toggle_ghz=best / 1e9, toggle_at_limit=limit, swing_slow_v=seen[f0][1],
                swing_slow_ghz=f0 / 1e9)


def swing_current(new_bench, arcs, wd):
    """The swing and supply current of toggle, without the rate search: the
    swing at the lowest rate of the grid, the current at 1 GHz (the
    datasheet's summary at the corners without Liberty)."""
    f0 = COARSE_HZ[0]
    ok, (_, amp) = toggle_run(new_bench, arcs, f0, wd, "swing")
    if not ok:
        b0 = new_bench()
        raise CharError("%s %s: output does not follow a %g GHz input" % (
            b0.cell.name, b0.corner, f0 / 1e9))
    cur = supply_current(toggle_run(new_bench, arcs, 1e9, wd, "swing")[1][0])
    return dict(cur, swing_slow_v=amp, swing_slow_ghz=f0 / 1e9)


SH_RANGE = (-150.0, 1000.0)     # ps, where setup and hold are looked for: up to
                                 # 250 ps after the master opens (the X2 flip-flop
                                 # at ss needs more than 300 ps)
SH_POINTS, SH_ROUNDS = 6, 5     # points a round, rounds: 1150 ps / 5^5 < 1 ps


def setup_hold(new_bench, wd):
    """Setup and hold of D against the closing clock edge (flip-flop: clock
    rising; latch: clock falling), for D rising and D falling.  Setup: D's
    50 % point ts before the edge; passes when Q holds the new value
    afterwards.  Hold: D has the new value well before and leaves it th
    after the edge; passes when Q keeps it.  Passing is taken as monotonic
    in ts and th: each round simulates a few points between the latest
    failing and the earliest passing time and narrows that interval; the
    result is the earliest passing time found."""
    settle = 1e-9
    tc = 2e-9
    rn = ramp(NOM_SLEW)
    cell = new_bench().cell
    if cell.seq == "flipflop":
        ck = (0, [(0.1e-9, 1, rn), (0.5e-9, 0, rn), (tc, 1, rn)])
    else:
        ck = (1, [(tc, 0, rn)])
    keys = [(w, n) for w in ("setup", "hold") for n in (1, 0)]
    span = {k: SH_RANGE for k in keys}
    q = cell.outputs[0][0]
    for rnd_ in range(SH_ROUNDS):
        b = new_bench()
        copies = []
        for (what, new) in keys:
            lo, hi = span[(what, new)]
            if rnd_ and lo == hi:
                continue
            old = 1 - new
            for k, d in enumerate(measure.search_points(lo, hi, SH_POINTS, rnd_ == 0)):
                if what == "setup":
                    dr = (old, [(tc - d * PS - rn / 2, new, rn)])
                else:
                    dr = (old, [(T_PRE, new, rn), (tc + d * PS - rn / 2, old, rn)])
                tag = "%s%d_%d" % (what[0], new, k)
                b.dut(tag, {cell.clock: ck, cell.data: dr}, NOM_LOAD)
                copies.append((tag, (what, new), d))
        tab = b.run(wd, "setup_hold%d" % rnd_, tc + SH_RANGE[1] * PS + 2 * settle, 5 * PS,
                    [(tag, b.signal(tag, q)) for tag, _, _ in copies])
        tend = tab["time"][-1]
        for key in keys:
            lo, hi = span[key]
            if rnd_ and lo == hi:
                continue
            res = sorted((d, (at(tab["time"], tab[tag], tend) > 0) == bool(key[1]))
                         for tag, k, d in copies if k == key)
            if rnd_ == 0:
                if not res[-1][1]:
                    raise CharError("%s %s: D=%d is not captured even with %s %g ps" % (
                        cell.name, b.corner, key[1], key[0], SH_RANGE[1]))
                if res[0][1]:       # passes over the whole range: keep its low end
                    span[key] = (lo, lo)
                    continue
            span[key] = measure.narrow(lo, hi, res)
    return {"%s_%s_ps" % (w, "rise" if n else "fall"): round(span[(w, n)][1], 1)
            for w, n in keys}

