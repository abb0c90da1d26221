"""Timing bench: NLDM cell_rise / cell_fall / rise_transition / fall_transition per timing
arc, and input pin capacitance, from transient runs.

One ngspice process per (arc, side state): every (input slew, load) point of the grid is
run in it by `alter` of the input ramp and the load, with control-mode `meas` and
`destroy all` between points (a failed point can never read the previous point's
vectors).  Every measured edge is its own transient starting from its own operating
point, so every internal node (the one between series pull-up devices too) starts
settled, whatever the bench's hold times; it stops (ngspice `stop when`) once the input
edge is over and the output is within 2 % of VDD of its rail, so no time is spent on a
settled tail.  Integration: gear, chgtol=1e-16 and trtol=0.5 with no small fixed step (at
the default chgtol the truncation-error control hardly acts on fF nodes);
tests/test_timing.py holds it against a tight-step reference.

Arcs: a pin whose output changes the same way in every sensitising side state is unate
and gets one Liberty timing group; a pin that is positive in some side states and negative
in others (XOR) gets one `positive_unate` and one `negative_unate` group, each from its
own side states.  A group with several side states (OAI21's A has three) holds, value by
value, the largest over them: the sign-off convention.  Results are SI: seconds, farads.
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
from .ngspice import NO_OPTRAN, Run, failure, keep_failed, printed, run, template

# default NLDM grid (SI), geometric over the kit's hd_1 range: 10 input slews 0.01-1.5 ns,
# 8 loads 0.5 fF-0.15 pF.  A 3x3 grid put OpenSTA's interpolation up to 24 % off SPICE
# between points (delay is not monotonic in slew at light load); this grid keeps it under 4 %.
SLEWS = [float(f"{x:.4g}") * 1e-9 for x in np.geomspace(0.01, 1.5, 10)]
LOADS = [float(f"{x:.4g}") * 1e-12 for x in np.geomspace(0.0005, 0.15, 8)]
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
    # the off-grid check's direct runs: the spine bench's small fixed step, a 41st of the
    # ramp within 0.49-1.9 ps (off-round: a round cap let ngspice end on a ~1e-24 s sliver)
    "check": ("reltol=1e-4 gmin=1e-15 method=gear", lambda ramp: max(0.00049, min(0.0019, ramp / 41))),
    # the max_capacitance check's direct runs, which judge only output transitions at a load
    # near max_transition's (228 ps to 1.5 ns over the family sample): 7.5 ps, a 200th of
    # max_transition.  Against the "check" step on the family sample (28 cells at 25 and
    # 125 C, 9280 transitions: every slew, group, side state and edge): within 7.0e-4
    # relative, at 32 % of the CPU (python -m crell.checks.max_capacitance_step, README)
    "max_capacitance": ("reltol=1e-4 gmin=1e-15 method=gear", lambda ramp: 0.0075),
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
    """One measured grid point of one arc in one side state (SI units)."""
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
    t_in: tuple[tuple[float, float], ...]       # per point: (rise, fall) end of the input edge, ns
    offset: int = 0             # its first point's number in a merged deck (see merged)

    @property
    def label(self) -> str:
        return (f"{self.cell.name} arc {self.arc.pin}->{self.cell.output} {self.arc.sense} "
                f"side {side_text(self.side)} {self.corner.name}")


def _ramp(slew: float, th: Thresholds, edge: str) -> float:
    """0-100 % ramp time (ns) whose lower-upper threshold time, derated, is the input slew."""
    lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if edge == "rise"
              else (th.slew_lower_fall, th.slew_upper_fall))
    return slew / th.derate / ((hi - lo) / 100.0) * 1e9


def task(cell: Cell, arc: Arc, side, corner: Corner, th: Thresholds, models: str,
         points, accuracy: str = "bench", hold: float = 1.0, lead: float = LEAD,
         stop_scale: dict | None = None) -> Task:
    """The deck for `arc` in side state `side` at every (input slew s, load F) point.

    `hold` scales the time after each edge and `lead` (ns) is the wait at the operating point
    before it (tests: doubling the one and adding the other must change nothing);
    `stop_scale` {point index: factor} cuts single points short (tests of a failing point).
    """
    vdd = corner.vdd
    blocks, t_in = _blocks_of(cell, arc, side, corner, th, points, accuracy, hold, lead, stop_scale, 0, False)
    sources = [f"VIN_{p} {p} 0 {vdd * v:g}" for p, v in side]
    sources.append(f"VIN_{arc.pin} {arc.pin} 0 PULSE(0 {vdd:g} 0.05n 0.1n 0.1n 1 2)")
    deck = _deck(cell, corner, models, accuracy, len(points), f"arc {arc.pin} -> {cell.output} ({arc.sense}), "
                 f"side inputs {side_text(side)}", sources, blocks)
    return Task(cell, arc, tuple(side), corner, tuple(points), deck, tuple(t_in))


def merged(cell: Cell, segments, corner: Corner, th: Thresholds, models: str,
           accuracy: str = "check") -> tuple[str, list[Task]]:
    """One deck for several (arc, side state, points) of one cell, so a deck that loads the
    FULL model library loads it once: every input is a PULSE source and every edge first sets
    every input (the side inputs to constant levels).  Returns the deck and one Task per
    segment (sharing the deck; read each with read_task on the deck's run)."""
    blocks, out, k = [], [], 0
    for arc, side, points in segments:
        b, t_in = _blocks_of(cell, arc, side, corner, th, points, accuracy, 1.0, LEAD, None, k, True)
        blocks.extend(b)
        out.append(Task(cell, arc, tuple(side), corner, tuple(points), "", tuple(t_in), k))
        k += len(points)
    sources = [f"VIN_{p} {p} 0 PULSE(0 {corner.vdd:g} 0.05n 0.1n 0.1n 1 2)" for p in cell.inputs]
    deck = _deck(cell, corner, models, accuracy, k, f"{len(segments)} (arc, side state) segments", sources, blocks)
    return deck, [dataclasses.replace(t, deck=deck) for t in out]


def measure_merged(deck: str, tasks: list[Task], label: str) -> tuple[list[list[Point]], Run]:
    """Run a merged deck once and read every task of it (pool-friendly)."""
    r = run(deck, label, check=False)
    blocks = _blocks(r.out)             # split once: a merged deck holds thousands of edges
    return [read_task(t, r, blocks) for t in tasks], r


def _deck(cell, corner, models, accuracy, npoints, what, sources, blocks) -> str:
    g = lambda x: f"{x:.6g}"
    return template("timing.sp").substitute(
        cell=cell.name, what=what, output=cell.output, temp=g(corner.temp), npoints=npoints, models=models,
        options=ACCURACY[accuracy][0], subckt=cell.subckt(), pins=" ".join(cell.ports), vdd=g(corner.vdd),
        no_optran=NO_OPTRAN, sources="\n".join(sources), edges="\n".join(blocks))


def _blocks_of(cell, arc, side, corner, th, points, accuracy, hold, lead, stop_scale, offset, set_sides):
    """The edge blocks of one (arc, side state) over `points`, numbered from `offset`; with
    `set_sides` each block also sets the side inputs (constant PULSEs with the edge's timing,
    so they add no breakpoint of their own)."""
    vdd = corner.vdd
    tmax = ACCURACY[accuracy][1]
    g = lambda x: f"{x:.6g}"
    out_th = {"rise": th.output_rise / 100 * vdd, "fall": th.output_fall / 100 * vdd}
    in_th = {"rise": th.input_rise / 100 * vdd, "fall": th.input_fall / 100 * vdd}

    def slew_vals(d):   # trigger first crossing, target second, in the edge's direction
        if d == "rise":
            return th.slew_lower_rise / 100 * vdd, th.slew_upper_rise / 100 * vdd
        return th.slew_upper_fall / 100 * vdd, th.slew_lower_fall / 100 * vdd

    edge_t = template("timing_edge.sp")
    blocks, t_in = [], []
    for k, (slew, load) in enumerate(points):
        pair = []
        for edge in ("rise", "fall"):
            ramp = _ramp(slew, th, edge)
            out_edge = edge if arc.positive else ("fall" if edge == "rise" else "rise")
            # after the edge: 3 ramps + 0.5 ns + 60 ns per pF of load sets the step cap; the
            # run stops by itself once the output has settled, twice that is only a bound
            # (an output not settled by then is an error)
            after = 3 * ramp + 0.5 + 60.0 * load * 1e12
            base = lead + ramp + after
            tstop = (lead + ramp + hold * 2 * after) * (stop_scale or {}).get(k, 1.0)
            # ngspice's first step is min(tstop / 100, tstep) / 10: a tstep of base / 100 makes
            # it, and so every step up to the measured crossings, independent of the hold
            cap = tmax(ramp) if tmax else base / 10
            tran = f"{g(min(cap, base / 100))}n {g(tstop)}n 0 {g(cap)}n"
            s1, s2 = slew_vals(out_edge)
            v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            levels = "\n".join(f"alter @VIN_{p}[pulse] = [ {g(vdd * v)} {g(vdd * v)} {g(lead)}n {g(ramp)}n "
                               f"{g(ramp)}n 1 2 ]" for p, v in side) if set_sides else "* side inputs: DC sources"
            blocks.append(edge_t.substitute(
                k=offset + k, edge=edge, slew=g(slew * 1e9), ramp=g(ramp), load=g(load * 1e12), output=cell.output,
                out_edge=out_edge, pin=arc.pin, v0=g(v0), v1=g(v1), t0=g(lead), tran=tran, levels=levels,
                vin=g(in_th[edge]), EDGE=edge.upper(), vout=g(out_th[out_edge]), OUT_EDGE=out_edge.upper(),
                s1=g(s1), s2=g(s2), settled=g(100 * SETTLED), tin=g(lead + ramp),
                cmp=">" if out_edge == "rise" else "<",
                vsettled=g(vdd * (1 - SETTLED) if out_edge == "rise" else vdd * SETTLED)))
            pair.append(lead + ramp)
        t_in.append(tuple(pair))
    return blocks, t_in


def tasks(cell: Cell, corner: Corner, th: Thresholds, models: str, points, accuracy: str = "bench",
          hold: float = 1.0, lead: float = LEAD) -> list[Task]:
    """One task per (timing group, side state) of the cell."""
    return [task(cell, a, side, corner, th, models, points, accuracy, hold, lead)
            for a in arcs(cell) for side in a.sides]


def run_task(t: Task) -> Run:
    """Run one task's deck (pool-friendly); read it with read_task."""
    return run(t.deck, t.label, check=False)


def _blocks(out: str) -> dict[tuple[int, str], str | None]:
    """Each edge's output, from its `@edge k rise` line to its `@done k rise` line (None if
    ngspice never printed the end)."""
    blocks = {}
    for part in re.split(r"^@edge ", out, flags=re.M)[1:]:
        head, _, rest = part.partition("\n")
        k, edge = head.split()
        done = f"\n{rest}\n".find(f"\n@done {k} {edge}\n")     # the line '@done k edge'
        blocks[(int(k), edge)] = rest[:done] if done >= 0 else None
    return blocks


def read_task(t: Task, r: Run, blocks: dict | None = None) -> list[Point]:
    """Every point's values; any point that failed (ngspice error, a measurement missing, the
    transient cut short, the output not settled) is an error naming the cell, arc, side state,
    input slew, load and deck, and no value of the deck is used.  `blocks`: the run's
    output already split (_blocks), for a deck read task by task."""
    vdd = t.corner.vdd
    blocks = _blocks(r.out) if blocks is None else blocks
    res = []
    for k, (slew, load) in enumerate(t.points):
        m = {}
        for j, edge in enumerate(("rise", "fall")):
            where = f"{t.label} slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF ({t.arc.pin} {edge})"
            text = blocks.get((t.offset + k, edge))
            if text is None:
                raise keep_failed(r, where, "ngspice never finished this point")
            bad = failure(text)
            v = printed(text)
            miss = [x for x in ("delay", "slew", "charge", "vlast", "tlast") if x not in v or not math.isfinite(v[x])]
            if bad or miss:
                why = bad.strip() if bad else f"measurement(s) {' '.join(miss)} failed"
                raise keep_failed(r, where, f"point failed ({why})")
            out_rises = (edge == "rise") == t.arc.positive
            want = vdd if out_rises else 0.0
            if abs(v["vlast"] - want) > SETTLED * vdd:
                raise keep_failed(r, where, f"output did not settle (v({t.cell.output}) = {v['vlast']:.4g} V at the "
                                            f"end, {v['tlast'] * 1e9:.4g} ns; want {want:g} V within {SETTLED:.0%})")
            if v["tlast"] < t.t_in[k][j] * 1e-9 * (1 - 1e-5):
                raise keep_failed(r, where, f"transient ended at {v['tlast'] * 1e9:.4g} ns, before the input edge "
                                            f"was over ({t.t_in[k][j]:.4g} ns)")
            m[edge] = v
        # the output rises on the pin's rising edge if the arc is positive
        up, down = (m["rise"], m["fall"]) if t.arc.positive else (m["fall"], m["rise"])
        res.append(Point(up["delay"], down["delay"], up["slew"], down["slew"],
                         abs(m["rise"]["charge"]) / vdd, abs(m["fall"]["charge"]) / vdd))
    r.raise_on_exit(t.label)
    return res


def measure(t: Task) -> tuple[list[Point], Run]:
    """Run and read one task (pool-friendly)."""
    r = run_task(t)
    return read_task(t, r), r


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
