"""Timing bench: NLDM cell_rise / cell_fall / rise_transition / fall_transition per timing
arc, and input pin capacitance, from transient runs.

One ngspice process per (arc, side state): every (input slew, load) point of the grid is
run in it by `alter` of the input ramps and the load, with control-mode `meas` and
`destroy all` between points (a failed point can never read the previous point's
vectors).  Every measured edge is its own transient starting from its own operating
point, so every internal node (the one between series pull-up devices too) starts
settled, whatever the bench's hold times; it stops (ngspice `stop when`) once the input
edge is over and the output is within 2 % of VDD of its rail, so no time is spent on a
settled tail.  Integration: gear, chgtol=1e-16 and trtol=0.5 with no small fixed step (at
the default chgtol the truncation-error control hardly acts on fF nodes);
tests/test_timing.py holds it against a tight-step reference.

Entry histories (crell.benches.history): a node that every device leaves off at an edge's
start state keeps, for about a millisecond, the charge the edge that entered that state left
on it, not its operating-point level.  Where such a node is connected during the edge, the
edge is also run after each way of entering its start state by one input changing: the
transient starts at the operating point of the neighbouring state, that input's edge (the
point's input slew) enters the start state, and the measured edge follows once the output
has settled (checked: within 2 % of VDD of its rail).  Every value of the point is the
largest over the settled start and the entries; the smallest is kept too (a hold check
needs it; Liberty's tables do not carry it).

Arcs: a pin whose output changes the same way in every sensitising side state is unate
and gets one Liberty timing group; a pin that is positive in some side states and negative
in others (XOR) gets one `positive_unate` and one `negative_unate` group, each from its
own side states.  A group with several side states (OAI21's A has three) holds, value by
value, the largest over them and over their entries: the sign-off convention.  Results
are SI: seconds, farads.

Slews are Liberty's table values: a table transition time (the input slew of a point, an
output transition read here) times the header's slew_derate_from_library is the time
between the slew thresholds.  The input ramp's lower-upper threshold time is the point's
slew x derate; a measured output threshold-to-threshold time is read as that time / derate.
Every user of the bench (characterisation, the checks, the kit comparison) gets transitions
in table values from this one reader.
"""
from __future__ import annotations

import itertools
import math
import operator
import re
import dataclasses
from dataclasses import dataclass

import numpy as np

from ..corner import Corner
from ..errors import CrellError
from ..liberty.header import Thresholds
from ..netlist.parse import Cell
from ..netlist.topology import function
from .ngspice import NO_OPTRAN, NgspiceError, Run, Unreadable, failure, keep_failed, printed, run, template

# default NLDM grid (SI), geometric over the kit's hd_1 range: 10 input slews 0.01-1.5 ns,
# 8 loads 0.5 fF-0.15 pF.  A 3x3 grid put OpenSTA's interpolation up to 24 % off SPICE
# between points (delay is not monotonic in slew at light load); this grid keeps it under 4 %.
SLEWS = [float(f"{x:.4g}") * 1e-9 for x in np.geomspace(0.01, 1.5, 10)]
LOADS = [float(f"{x:.4g}") * 1e-12 for x in np.geomspace(0.0005, 0.15, 8)]


def loads_to(end: float) -> list[float]:
    """The load axis of a cell whose max_capacitance lies past LOADS's last load: geometric from
    LOADS's smallest load to `end` (F, rounded up to two digits in pF), in steps no wider than
    LOADS's own ratio (so at least as many loads as LOADS; on the kit's nand2_4 the 8-load axis
    to 0.75 pF put the written cell_fall 5.4 % below the check's direct run at 0.019 pF)."""
    top = float(f"{end * 1e12:.2g}")
    top = top if top * 1e-12 >= end else float(f"{top + 10 ** (math.floor(math.log10(top)) - 1):.2g}")
    ratio = LOADS[-1] / LOADS[-2]
    n = max(len(LOADS), 1 + math.ceil(math.log(top * 1e-12 / LOADS[0]) / math.log(ratio) - 1e-9))
    return [float(f"{x:.4g}") * 1e-12 for x in np.geomspace(LOADS[0] * 1e12, top, n)]


SETTLED = 0.02          # an edge ends when the output is within 2 % of VDD of its rail
LEAD = 0.0              # ns before the edge: none, the transient starts from its operating point

# integration accuracy per use (.option line, and a fixed maximum step in ns or None)
ACCURACY = {
    # the bench: no small fixed step; the step cap is a tenth of the edge's base window (it
    # hardly binds: a 5th to a 20th, and ngspice's own 50th, gave the same Newton iterations
    # within 2 % and the same accuracy against the reference on NAND2 and OAI21)
    "bench": ("reltol=1e-4 gmin=1e-15 method=gear chgtol=1e-16 trtol=0.5", None),
    # the tight-step reference the bench is tested against (tests only: ~1.4 s CPU a point)
    "reference": ("reltol=1e-5 gmin=1e-15 method=gear", lambda ramp: 0.0002),
}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Arc:
    """One Liberty timing group: related pin, sense, and the side states it is measured in."""
    pin: str
    sense: str                                     # positive_unate | negative_unate
    sides: tuple[tuple[tuple[str, int], ...], ...]  # each: the other inputs' values

    @property
    def positive(self) -> bool:
        return self.sense == "positive_unate"


def side_text(side: tuple[tuple[str, int], ...]) -> str:
    return " ".join(f"{p}={v}" for p, v in side) or "none"


def arcs(cell: Cell) -> list[Arc]:
    """Every timing group of the cell: one per unate pin, two per non-unate pin."""
    f = function(cell)
    out = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        by_sense: dict[str, list] = {"positive_unate": [], "negative_unate": []}
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, map(bool, bits)))
            lo, hi = f.eval({**v, pin: False}), f.eval({**v, pin: True})
            if lo != hi:
                by_sense["positive_unate" if hi else "negative_unate"].append(tuple(zip(others, bits)))
        if not any(by_sense.values()):
            raise CrellError(f"{cell.path}:{cell.line} ({cell.name}): output does not depend on {pin}")
        out.extend(Arc(pin, s, tuple(sides)) for s, sides in by_sense.items() if sides)
    return out


def pin_sense(cell: Cell, pin: str) -> str:
    """The pin's sense over all its side states (non_unate if it has both kinds of arc)."""
    senses = {a.sense for a in arcs(cell) if a.pin == pin}
    return senses.pop() if len(senses) == 1 else "non_unate"


@dataclass(frozen=True)
class Point:
    """One measured grid point of one arc in one side state (SI units; transitions as
    Liberty table values: the threshold-to-threshold time / slew_derate_from_library)."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_capacitance: float     # input pin, charge over its rising edge / VDD
    fall_capacitance: float


_values = operator.attrgetter(*(f.name for f in dataclasses.fields(Point)))   # astuple without its deep copy


@dataclass(frozen=True)
class Task:
    """One deck: an arc in one side state over a list of (input slew s, load F) points."""
    cell: Cell
    arc: Arc
    side: tuple[tuple[str, int], ...]
    corner: Corner
    points: tuple[tuple[float, float], ...]
    deck: str
    t_in: tuple       # per point: ((edge, entry), end of the measured input edge, ns) pairs
    derate: float     # the header's slew_derate_from_library: table slew = measured / derate
    offset: int = 0             # its first point's number in a merged deck (see merged)
    entries: tuple = ((), ())   # (rise, fall) of the pin: inputs whose edge enters the start state

    def runs(self, edge: str) -> tuple[str, ...]:
        """The runs of each point's `edge`: '-' the settled start, then each entry."""
        return ("-",) + tuple(self.entries[edge == "fall"])

    def entry_rises(self, edge: str, entry: str) -> bool:
        """Whether the entry's own edge rises: it enters the start state of the pin's `edge`."""
        start = {**dict(self.side), self.arc.pin: int(edge == "fall")}
        return bool(start[entry])

    @property
    def label(self) -> str:
        return (f"{self.cell.name} arc {self.arc.pin}->{self.cell.output} {self.arc.sense} "
                f"side {side_text(self.side)} {self.corner.name}")


class NotSettled(NgspiceError):
    """An output still short of its rail when the run's time ran out: at the end of a measured
    edge, or when the measured edge starts after an entering edge's wait."""


def _ramp(slew: float, th: Thresholds, edge: str) -> float:
    """0-100 % ramp time (ns) whose lower-upper threshold time is the input slew (a table
    value) x slew_derate_from_library, as Liberty reads a table's transition times."""
    lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if edge == "rise"
              else (th.slew_lower_fall, th.slew_upper_fall))
    return slew * th.derate / ((hi - lo) / 100.0) * 1e9


def task(cell: Cell, arc: Arc, side, corner: Corner, th: Thresholds, models: str,
         points, accuracy: str = "bench", hold: float = 1.0, entries=((), ())) -> Task:
    """The deck for `arc` in side state `side` at every (input slew s, load F) point.

    `entries` ((rise, fall) of the pin: the inputs whose edge enters each edge's start
    state, crell.benches.history) adds one run per entry to each point's edge.  `hold`
    scales the time after each edge (a deck that did not settle runs again at 4 x); LEAD (ns)
    is the wait at the operating point before it (tests/test_timing.py sets it and doubles
    `hold`: neither may change a value).
    """
    deck, (t,) = merged(cell, [(arc, side, points, entries)], corner, th, models, accuracy, hold)
    return t


def merged(cell: Cell, segments, corner: Corner, th: Thresholds, models: str,
           accuracy: str = "bench", hold: float = 1.0) -> tuple[str, list[Task]]:
    """One deck for several (arc, side state, points[, entries]) of one cell, so a deck that
    loads the FULL model library loads it once: every input is a PULSE source and every edge
    sets every input (the side inputs to constant levels).  Returns the deck and one Task
    per segment (sharing the deck; read each with read_task on the deck's run)."""
    blocks, out, k = [], [], 0
    for seg in segments:
        arc, side, points = seg[:3]
        entries = tuple(tuple(e) for e in (seg[3] if len(seg) > 3 else ((), ())))
        b, t_in = _blocks_of(cell, arc, side, corner, th, points, accuracy, hold, k, entries)
        blocks.extend(b)
        out.append(Task(cell, arc, tuple(side), corner, tuple(points), "", tuple(t_in), float(th.derate), k, entries))
        k += len(points)
    sources = [f"VIN_{p} {p} 0 PULSE(0 {corner.vdd:g} 0.05n 0.1n 0.1n 1 2)" for p in cell.inputs]
    what = (f"arc {segments[0][0].pin} -> {cell.output} ({segments[0][0].sense}), side inputs {side_text(segments[0][1])}"
            if len(segments) == 1 else f"{len(segments)} (arc, side state) segments")
    deck = _deck(cell, corner, models, accuracy, k, what, sources, blocks)
    return deck, [dataclasses.replace(t, deck=deck) for t in out]


def measure_merged(deck: str, tasks: list[Task], label: str, points: bool = False) -> tuple[list[list], Run]:
    """Run a merged deck once and read every task of it (pool-friendly): each task's Points,
    or with `points` its Measured points (read_points)."""
    r = run(deck, label, check=False)
    blocks = _blocks(r.out)             # split once: a merged deck holds thousands of edges
    read = read_points if points else read_task
    return [read(t, r, blocks) for t in tasks], r


def _deck(cell, corner, models, accuracy, npoints, what, sources, blocks) -> str:
    g = lambda x: f"{x:.6g}"
    return template("timing.sp").substitute(
        cell=cell.name, what=what, output=cell.output, temp=g(corner.temp), npoints=npoints, models=models,
        options=ACCURACY[accuracy][0], subckt=cell.subckt(), pins=" ".join(cell.ports), vdd=g(corner.vdd),
        no_optran=NO_OPTRAN, sources="\n".join(sources), edges="\n".join(blocks))


def _blocks_of(cell, arc, side, corner, th, points, accuracy, hold, offset, entries):
    """The edge blocks of one (arc, side state) over `points`, numbered from `offset`: per
    point and edge the settled start, then one block per entry (entries[0] for the pin's
    rise, entries[1] its fall).  Every block sets every input's PULSE (a constant input
    gets the measured edge's timing, so it adds no breakpoint of its own)."""
    vdd, lead = corner.vdd, LEAD
    tmax = ACCURACY[accuracy][1]
    g = lambda x: f"{x:.6g}"
    out_th = {"rise": th.output_rise / 100 * vdd, "fall": th.output_fall / 100 * vdd}
    in_th = {"rise": th.input_rise / 100 * vdd, "fall": th.input_fall / 100 * vdd}
    side = dict(side)
    for q in set(entries[0]) | set(entries[1]):
        if q not in side and q != arc.pin:
            raise CrellError(f"{cell.name} arc {arc.pin}: entry {q} is not an input")

    def slew_vals(d):   # trigger first crossing, target second, in the edge's direction
        if d == "rise":
            return th.slew_lower_rise / 100 * vdd, th.slew_upper_rise / 100 * vdd
        return th.slew_upper_fall / 100 * vdd, th.slew_lower_fall / 100 * vdd

    def pulse(v1, v2, td, tr, tf, pw="1", per="2"):
        return f"{g(v1)} {g(v2)} {g(td)}n {g(tr)}n {g(tf)}n {pw} {per}"

    def window(ramp, load):
        # after an edge: 3 ramps + 0.5 ns + 60 ns per pF of load.  A measured edge's run stops
        # by itself once the output has settled, twice this is only a bound (an output not
        # settled by then is an error); an entry edge waits that bound before the measured one
        return 3 * ramp + 0.5 + 60.0 * load * 1e12

    edge_t = template("timing_edge.sp")
    blocks, t_in = [], []
    for k, (slew, load) in enumerate(points):
        ends = {}           # (edge, entry) -> end of the measured input edge, ns
        for j, edge in enumerate(("rise", "fall")):
            ramp = _ramp(slew, th, edge)
            out_edge = edge if arc.positive else ("fall" if edge == "rise" else "rise")
            after = window(ramp, load)
            v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            s1, s2 = slew_vals(out_edge)
            for entry in ("-",) + entries[j]:
                start = {**side, arc.pin: int(edge == "fall")}      # the start state's input levels
                if entry == "-":
                    t0, pin_pulse = lead, pulse(v0, v1, lead, ramp, ramp)
                    levels = {p: pulse(vdd * v, vdd * v, t0, ramp, ramp) for p, v in side.items()}
                else:
                    # the neighbouring state: `entry` at the other level; its edge (at this
                    # point's input slew) enters the start state at `lead`
                    e_dir = "rise" if start[entry] else "fall"
                    e_ramp = _ramp(slew, th, e_dir)
                    wait = 2 * hold * window(e_ramp, load)
                    t0 = lead + e_ramp + wait
                    levels = {p: pulse(vdd * v, vdd * v, t0, ramp, ramp) for p, v in side.items() if p != entry}
                    if entry == arc.pin:    # the pin itself: back to the neighbour's level, then the edge
                        pin_pulse = pulse(v1, v0, lead, e_ramp, ramp, f"{g(wait)}n", f"{g(4 * t0 + 1)}n")
                    else:
                        levels[entry] = pulse(vdd * (1 - start[entry]), vdd * start[entry], lead, e_ramp, e_ramp)
                        pin_pulse = pulse(v0, v1, t0, ramp, ramp)
                base = t0 + ramp + after
                tstop = t0 + ramp + hold * 2 * after
                # ngspice's first step is min(tstop / 100, tstep) / 10: a tstep of base / 100
                # makes it, and so every step up to the measured crossings, independent of the
                # hold; the step cap is the settled run's, whatever the entry
                cap = tmax(ramp) if tmax else (lead + ramp + after) / 10
                tran = f"{g(min(cap, base / 100))}n {g(tstop)}n 0 {g(cap)}n"
                blocks.append(edge_t.substitute(
                    k=offset + k, edge=edge, entry=entry, slew=g(slew * 1e9), ramp=g(ramp), load=g(load * 1e12),
                    output=cell.output, out_edge=out_edge, pin=arc.pin, pin_pulse=pin_pulse, t0=g(t0), tran=tran,
                    levels="\n".join(f"alter @VIN_{p}[pulse] = [ {v} ]" for p, v in sorted(levels.items()))
                    or "* no other input",
                    vin=g(in_th[edge]), EDGE=edge.upper(), vout=g(out_th[out_edge]), OUT_EDGE=out_edge.upper(),
                    s1=g(s1), s2=g(s2), settled=g(100 * SETTLED), tin=g(t0 + ramp),
                    cmp=">" if out_edge == "rise" else "<",
                    vsettled=g(vdd * (1 - SETTLED) if out_edge == "rise" else vdd * SETTLED)))
                ends[(edge, entry)] = t0 + ramp
        t_in.append(tuple(sorted(ends.items())))
    return blocks, t_in


def tasks(cell: Cell, corner: Corner, th: Thresholds, models: str, points, accuracy: str = "bench",
          hold: float = 1.0) -> list[Task]:
    """One task per (timing group, side state) of the cell."""
    return [task(cell, a, side, corner, th, models, points, accuracy, hold)
            for a in arcs(cell) for side in a.sides]


def run_task(t: Task) -> Run:
    """Run one task's deck (pool-friendly); read it with read_task."""
    return run(t.deck, t.label, check=False)


def _blocks(out: str) -> dict[tuple[int, str, str], tuple[str, int] | None]:
    """Each run's output, from its `@edge k rise entry` line to its `@done k rise entry` line,
    with the line number where it begins (None if ngspice never printed the end)."""
    blocks = {}
    line = 1
    parts = re.split(r"^@edge ", out, flags=re.M)
    line += parts[0].count("\n")
    for part in parts[1:]:
        head, _, rest = part.partition("\n")
        k, edge, entry = head.split()
        done = f"\n{rest}\n".find(f"\n@done {k} {edge} {entry}\n")     # the line '@done k edge entry'
        blocks[(int(k), edge, entry)] = (rest[:done], line + 1) if done >= 0 else None
        line += part.count("\n")
    return blocks


@dataclass(frozen=True)
class Measured:
    """One point over its runs: value by value the largest (what the tables hold), the
    smallest (what a hold check would need) and the settled start's; `runs` each run's
    (delay, slew, pin capacitance) by (pin edge, entry), entry '-' the settled start."""
    hi: Point
    lo: Point
    settled: Point
    runs: tuple = ()


def read_points(t: Task, r: Run, blocks: dict | None = None) -> list[Measured]:
    """Every point's values over its runs; any run that failed (ngspice error, a measurement
    missing, the transient cut short, the output not settled at its end or, after an entry,
    not settled when the measured edge starts) is an error naming the cell, arc, side state,
    input slew, load, entry and deck, and no value of the deck is used.  `blocks`: the run's
    output already split (_blocks), for a deck read task by task."""
    vdd = t.corner.vdd
    blocks = _blocks(r.out) if blocks is None else blocks
    res = []
    for k, (slew, load) in enumerate(t.points):
        ends = dict(t.t_in[k])
        m: dict[str, list] = {}
        for edge in ("rise", "fall"):
            out_rises = (edge == "rise") == t.arc.positive
            want = vdd if out_rises else 0.0
            m[edge] = []
            for entry in t.runs(edge):
                after = "" if entry == "-" else f" after {entry} {'rose' if t.entry_rises(edge, entry) else 'fell'}"
                where = f"{t.label} slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF ({t.arc.pin} {edge}{after})"
                block = blocks.get((t.offset + k, edge, entry))
                if block is None:
                    raise keep_failed(r, where, "ngspice never finished this point")
                text, first = block
                bad = failure(text)
                if bad:
                    raise keep_failed(r, where, f"point failed ({bad.strip()})")
                try:
                    v = printed(text, first)
                except Unreadable as e:
                    raise keep_failed(r, where, str(e)) from None
                miss = [x for x in ("delay", "slew", "charge", "vstart", "vlast", "tlast")
                        if x not in v or not math.isfinite(v[x])]
                if miss:
                    raise keep_failed(r, where, f"point failed (measurement(s) {' '.join(miss)} failed)")
                if abs(v["vlast"] - want) > SETTLED * vdd:
                    e = keep_failed(r, where, f"output did not settle (v({t.cell.output}) = {v['vlast']:.4g} V at "
                                              f"the end, {v['tlast'] * 1e9:.4g} ns; want {want:g} V within "
                                              f"{SETTLED:.0%})")
                    raise NotSettled(str(e))
                if abs(v["vstart"] - (vdd - want)) > SETTLED * vdd:
                    e = keep_failed(r, where, f"output not settled when the measured edge starts (v({t.cell.output})"
                                              f" = {v['vstart']:.4g} V; want {vdd - want:g} V within {SETTLED:.0%})")
                    raise NotSettled(str(e))
                if v["tlast"] < ends[(edge, entry)] * 1e-9 * (1 - 1e-5):
                    raise keep_failed(r, where, f"transient ended at {v['tlast'] * 1e9:.4g} ns, before the input "
                                                f"edge was over ({ends[(edge, entry)]:.4g} ns)")
                # the source's current flows into its + node: a rising pin takes charge (INTEG below
                # 0), a falling one gives it back (above 0); the other sign is no pin capacitance
                if not (v["charge"] < 0 if edge == "rise" else v["charge"] > 0):
                    raise keep_failed(r, where, f"pin charge {v['charge']:.4g} C over its {edge} edge: the pin "
                                                f"{'gave charge back' if edge == 'rise' else 'took charge'}, not a "
                                                "pin capacitance")
                # the measured threshold-to-threshold time, as a table value
                m[edge].append((entry, {**v, "slew": v["slew"] / t.derate}))

        def pick(f, runs):
            # the output rises on the pin's rising edge if the arc is positive
            up, down = (runs["rise"], runs["fall"]) if t.arc.positive else (runs["fall"], runs["rise"])
            val = lambda rs, x: f(v[x] for _, v in rs)
            return Point(val(up, "delay"), val(down, "delay"), val(up, "slew"), val(down, "slew"),
                         f(-v["charge"] for _, v in runs["rise"]) / vdd,
                         f(v["charge"] for _, v in runs["fall"]) / vdd)

        settled = {e: rs[:1] for e, rs in m.items()}
        res.append(Measured(pick(max, m), pick(min, m), pick(max, settled),
                            tuple(((e, entry), (v["delay"], v["slew"], (-1 if e == "rise" else 1) * v["charge"] / vdd))
                                  for e, rs in m.items() for entry, v in rs)))
    r.raise_on_exit(t.label)
    return res


def read_task(t: Task, r: Run, blocks: dict | None = None) -> list[Point]:
    """Every point's values, each the largest over the point's runs (read_points)."""
    return [p.hi for p in read_points(t, r, blocks)]


def measure(t: Task) -> tuple[list[Point], Run]:
    """Run and read one task (pool-friendly)."""
    r = run_task(t)
    return read_task(t, r), r


def measure_points(t: Task) -> tuple[list[Measured], Run]:
    """Run and read one task, every point over its runs (pool-friendly)."""
    r = run_task(t)
    return read_points(t, r), r


def largest(sides: list[list[Point]]) -> list[Point]:
    """Point by point and value by value, the largest over the side states' points."""
    return [Point(*(max(v) for v in zip(*(_values(p) for p in pts)))) for pts in zip(*sides)]


def tables(sides: list[list[Point]], n_slews: int, n_loads: int) -> dict:
    """NLDM tables of one timing group (index_1 = input_net_transition, index_2 =
    total_output_net_capacitance) from its side states' points in slew-major order: value by
    value the largest over the side states.  Pin capacitance: the grid's middle, the largest
    over the side states.  `per_side` keeps each side state's own tables."""
    shape = (n_slews, n_loads)
    grid = lambda pts: {k: np.array([getattr(p, k) for p in pts]).reshape(shape) for k in TABLES}
    top = largest(sides)
    out = grid(top)
    mid = top[(n_slews // 2) * n_loads + n_loads // 2]
    out["rise_capacitance"], out["fall_capacitance"] = mid.rise_capacitance, mid.fall_capacitance
    out["per_side"] = [grid(pts) for pts in sides]
    return out


def history_spread(sides: list[list[Measured]], side_states, grid, entries) -> dict:
    """How far entry histories move one timing group, per table (the output edge's delay
    or slew), over its side states and grid points: `spread` the largest (largest - smallest)
    over a point's runs, `settled_under` the largest (largest - settled start): what a table
    of settled runs alone would miss.  Each as {abs: s, rel: of the largest, at: (side, slew,
    load)} or None where no edge of the table has entries; `entries` per side (rise, fall)."""
    out = {}
    for table in TABLES:
        best = {"spread": None, "settled_under": None}
        for pts, side, ent in zip(sides, side_states, entries):
            if not any(ent):
                continue
            for (s, l), m in zip(grid, pts):
                hi, lo, st = (getattr(x, table) for x in (m.hi, m.lo, m.settled))
                for what, d in (("spread", hi - lo), ("settled_under", hi - st)):
                    if best[what] is None or d > best[what]["abs"]:
                        best[what] = {"abs": d, "rel": d / abs(hi) if hi else 0.0,
                                      "at": (side_text(side), s, l)}
        out[table] = best
    return out
