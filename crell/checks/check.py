"""`crell check LIB... --netlist NET...`: every leakage_power, cell_leakage_power, NLDM delay
and slew table, max_capacitance and max_transition of a Liberty file against the check's
own direct ngspice runs (crell.checks.direct) of the transistor netlist it was written from.

Shares no deck, template, reader or arc logic with Crell's benches: the Liberty is read by
crell.checks.liberty, arcs and side states come from the written `function`
(crell.checks.logic), the decks are crell/checks/templates, the runs are read here.

Gates (statement of work):
- leakage_power (each `when`) and cell_leakage_power: 5 % or 1 pA x VDD (the headline
  bound) and, beside it, 0.5 % or 1e-17 A x VDD (tight: a swap of two femtowatt states
  fails); cell_leakage_power against the mean over every state (each equally likely);
- cell_rise, cell_fall, rise_transition, fall_transition at points off the grid in both
  axes, the last interval included: the written value, interpolated here, against the
  largest direct value over every sensitising side state and history (settled start, and
  an entry by each input), within 5 % or 2 ps;
- max_capacitance: at that load, at the input slews the written transition tables show to
  be worst, the largest direct output transition is within max_transition (5 % or 2 ps),
  and reaches it where the value is below the grid's largest load;
- max_transition: the output pin's value (else the library default) equals the kit
  Liberty header's default_max_transition.
- capacitance, rise_capacitance, fall_capacitance of every input pin, timing_sense and
  related_pin of every timing group, function, when: crell.checks.entries (its own deck:
  an .op truth table and the charge into each pin over a full edge at the written tables'
  middle point), bound 5 % or 0.01 fF for the capacitances, the rail the function gives
  within 2 % of VDD, and the measured output direction and state coverage for the rest;
  related_pin also by the group's tables: within 5 % or 2 ps of another input's direct runs
  at every point measured (that point and the check points) and outside it of the named
  pin's at one is a miss (a swap).
  A cell whose function the .op contradicts has no timing tables run (a miss for each).
- a timing group's when and sdf_cond (timing_when_rows, from the written function alone): when
  holds at exactly the side states where the function sensitises the group's related_pin in
  its timing_sense; a pin with two groups and no when is a miss (OpenSTA's write_sdf then
  writes two IOPATHs without COND, and read_sdf puts one's delays on both arcs); sdf_cond is
  written exactly where when is and equals it in every input state.
Every entry a cell must have is a row: each of its 2^n input states' leakage_power (each
state's `when` once), each sensitised arc's four tables at each check point, the output's
max_capacitance and max_transition (`unchecked`), and the entries above, each timing group's
when and sdf_cond among them (`entry_unchecked`); one with no row is a miss, and a check of
no cell is an error, never a pass.
"""
from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..pool import Pool
from . import direct, entries, liberty, models
from .liberty import TABLES, CellView, CheckError, LibView, Table, header_text
from .logic import LogicError, parse, parse_sdf, sensitised, state_text, states

LEAK_REL, LEAK_CURRENT = 0.05, 1e-12        # headline: 5 % or 1 pA
TIGHT_REL, TIGHT_CURRENT = 0.005, 1e-17     # tight: 0.5 % or 1e-17 A
DELAY_REL, DELAY_ABS = 0.05, 2e-12          # 5 % or 2 ps
SAME = 1e-6                                 # max_transition equal to the header's (relative)
POINTS = 7
LOGIC = (*entries.LOGIC, "sdf_cond")        # rows of no value: ok, or a miss naming why
OTHER = (*entries.ENTRIES, "sdf_cond")      # the entries entry_rows judges


@dataclass(frozen=True)
class Row:
    """One written entry against its direct value.  `written` and `direct` are SI."""
    entry: str          # Liberty's name: leakage_power, cell_rise, max_capacitance, ...
    corner: str
    cell: str
    where: str          # the state, or pin, sense and point, with what made the direct value
    written: float
    direct: float
    rel: float
    floor: float
    gate: str = "headline"      # leakage: "headline" or "tight"
    why: str = ""               # a miss with no value to compare (a missing group, a wrong sense)
    grid_edge: bool = True      # max_capacitance: the value is the grid's largest load

    @property
    def error(self) -> float:
        """|written - direct|; for max_capacitance at the grid's edge only a transition above
        max_transition counts (nothing bounds it from below there)."""
        if self.entry == "max_capacitance" and self.grid_edge:
            return max(0.0, self.direct - self.written)
        return abs(self.written - self.direct)

    @property
    def relative(self) -> float:
        """Of the direct value; max_capacitance's of max_transition, a function level's of VDD."""
        base = (self.written if self.entry == "max_capacitance" else self._vdd if self.entry == "function"
                else self.direct)
        return self.error / abs(base) if base else (0.0 if self.error == 0 else math.inf)

    @property
    def limit(self) -> float:
        return max(self.rel * abs(self.direct if self.entry != "max_capacitance" else self.written), self.floor)

    @property
    def ok(self) -> bool:
        if self.why:
            return False
        return self.error <= self.limit     # max_capacitance: written max_transition, direct the worst transition

    def line(self) -> str:
        if self.why:
            return f"MISS {self.corner} {self.cell} {self.entry} {self.where}: {self.why}"
        if self.entry in LOGIC or self.gate == "sanity":    # no value: a miss has a why
            return f"{'ok  ' if self.ok else 'MISS'} {self.corner} {self.cell} {self.entry} {self.where}"
        if self.entry in entries.CAPS or self.entry == "function":
            u, s = ("fF", 1e15) if self.entry in entries.CAPS else ("V", 1.0)
            f = lambda x: f"{x * s:.5g} {u}"
            bound = (f"{self.rel:.0%} or {self.floor * 1e15:g} fF" if self.entry in entries.CAPS
                     else f"{self.floor / self._vdd:.0%} of VDD" if self._vdd else f"{self.floor:g} V")
            return (f"{'ok  ' if self.ok else 'MISS'} {self.corner} {self.cell} {self.entry} {self.where}: written, "
                    f"direct {f(self.written)}, {f(self.direct)}, error {f(self.error)} ({self.relative:.3%}), "
                    f"limit {f(self.limit)} ({bound})")
        unit, scale = ("W", 1.0) if "leakage" in self.entry else ("ps", 1e12)
        f = (lambda x: f"{x:.6g} W") if unit == "W" else (lambda x: f"{x * scale:.4f} ps")
        floor = f"{self.floor / self._vdd:.3g} A" if self._vdd else f"{self.floor:.3g} W"    # no VDD given: in W
        bound = f"{self.rel:.3g} or {floor}" if unit == "W" else f"{self.rel:.0%} or {self.floor * 1e12:g} ps"
        what = "max_transition, worst direct transition" if self.entry == "max_capacitance" else "written, direct"
        return (f"{'ok  ' if self.ok else 'MISS'} {self.corner} {self.cell} {self.entry} ({self.gate}) {self.where}: "
                f"{what} {f(self.written)}, {f(self.direct)}, error {f(self.error)} ({self.relative:.3%}), "
                f"limit {f(self.limit)} ({bound})")

    _vdd: float = field(default=0.0, compare=False, repr=False)
    # what the row checks: ("leakage_power", state), ("cell_leakage_power",), (table, pin, the
    # group's timing_sense, point), (limit, pin); unchecked() holds the rows to the cell's entries
    item: tuple = field(default=(), compare=False, repr=False)


# ---- interpolation -------------------------------------------------------------------------
def lookup(tab: Table, slew: float, load: float) -> float:
    """The table at (slew, load): bilinear between the neighbouring index values on each axis,
    extended linearly past the ends (Liberty's NLDM lookup)."""
    def cell(index: np.ndarray, x: float) -> tuple[int, float]:
        i = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
        return i, (x - index[i]) / (index[i + 1] - index[i])
    if len(tab.slews) < 2 or len(tab.loads) < 2:
        raise CheckError("a table of fewer than 2 x 2 values cannot be interpolated")
    i, u = cell(tab.slews, slew)
    j, w = cell(tab.loads, load)
    v = tab.values
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
                 + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])


def choose_points(slews: np.ndarray, loads: np.ndarray, n: int) -> list[direct.Point]:
    """n points off the grid in both axes: the geometric middles of the index intervals, the
    last intervals first, then the first, the mixed corners and the middle, then the rest
    in a fixed-seed order."""
    ms = np.sqrt(slews[1:] * slews[:-1])
    ml = np.sqrt(loads[1:] * loads[:-1])
    a, b = len(ms) - 1, len(ml) - 1
    first = [(a, b), (0, 0), (a, 0), (0, b), (a // 2, b // 2), (a, b // 2), (a // 2, b)]
    rest = [(i, j) for i in range(len(ms)) for j in range(len(ml))]
    order = list(dict.fromkeys(first + [rest[k] for k in np.random.default_rng(0).permutation(len(rest))]))
    return [direct.Point(float(ms[i]), float(ml[j])) for i, j in order[:n]]


# ---- planning ---------------------------------------------------------------------------------
@dataclass
class Job:
    lib: LibView
    cell: CellView
    netlist: Path
    ports: list[str]
    models: str
    points: list[direct.Point]      # the off-grid check points
    maxcap: list[direct.Point]      # at max_capacitance, the worst input slews
    accuracy: str = "check"
    pins: tuple[str, ...] | None = None     # the pins whose timing instances this deck holds (None: all)
    part: tuple[int, int] = (0, 1)          # of those, part k of n (direct.select)
    leakage: bool = True                    # this deck holds the cell's leakage states
    not_run: str = ""                       # why its timing was not run (its deck: leakage only)


MAXCAP_NEAR = 0.9       # a transition table whose largest value at max_capacitance is within 10 % of the largest


def maxcap_points(cell: CellView) -> list[direct.Point]:
    """At the written max_capacitance, the input slews at which the written transition
    tables, interpolated to that load, are largest: one per table whose largest value there
    is at least MAXCAP_NEAR of the largest of all tables (duplicates merged)."""
    if cell.max_capacitance is None:
        return []
    peaks = []
    for g in cell.timing:
        for k in ("rise_transition", "fall_transition"):
            tab = g.tables[k]
            vals = [lookup(tab, s, cell.max_capacitance) for s in tab.slews]
            peaks.append((max(vals), float(tab.slews[int(np.argmax(vals))])))
    top = max(v for v, _ in peaks)
    return [direct.Point(s, cell.max_capacitance) for s in sorted({s for v, s in peaks if v >= MAXCAP_NEAR * top})]


def plan(libs: list[Path], netlists: list[Path], models_for, points: int | list[tuple[float, float]] = POINTS,
         temp: float | None = None, accuracy: str = "check") -> list[Job]:
    """The jobs of every (library, cell): one deck, or one per share of its instances (direct.split).
    `models_for(process)` is the model line for a corner; `points` a number of off-grid
    points per cell (choose_points) or the (slew s, load F) points themselves."""
    jobs = []
    for lib, cell, net, ports in direct.lib_cells(libs, netlists, temp):
        if not cell.timing:
            raise CheckError(f"{lib.path}: cell {cell.name}: no timing group")
        first = cell.timing[0].tables["cell_rise"]
        pts = (choose_points(first.slews, first.loads, points) if isinstance(points, int)
               else [direct.Point(s, c) for s, c in points])
        job = Job(lib, cell, net, ports, models_for(lib.process), pts, maxcap_points(cell), accuracy)
        for k, (pins, part) in enumerate(direct.split(cell)):
            jobs.append(dataclasses.replace(job, pins=pins, part=part, leakage=k == 0))
    return jobs


@dataclass
class Measured:
    leakage: dict[str, float]               # state -> W
    edges: list[direct.Edge]                # at the check points
    maxcap: list[direct.Edge]               # at max_capacitance
    deck: Path


def measure(job: Job) -> Measured:
    """The job's deck, run and read (a pool task)."""
    label = f"{job.lib.path.name} cell {job.cell.name}"
    pts = job.points + job.maxcap
    text, insts, leak_states = direct.deck(job.lib, job.cell, job.netlist, job.ports, job.models, pts, job.accuracy,
                                           job.pins, job.leakage, job.part)
    label += direct.part_label(job.cell, job.pins, job.part)
    out, data, kept = direct.run(text, label)
    where = f"{label} (deck {kept})"
    leak = direct.read_leakage(out, job.cell, job.lib.vdd, leak_states, where)
    edges = []
    for k, pt in enumerate(pts):
        if f"point{k}.txt" not in data:
            raise CheckError(f"{where}: point {k}: no waveform written")
        edges.append(direct.read_point(data[f"point{k}.txt"], job.lib, job.cell, insts, k, pt, where))
    n = len(job.points)
    return Measured(leak, [e for es in edges[:n] for e in es], [e for es in edges[n:] for e in es], kept)


def cost(job: Job) -> int:
    """A deck's work, roughly: its timing instances x its transients, plus its leakage states."""
    n = len(direct.select(job.cell, job.pins, job.part))
    return n * (len(job.points) + len(job.maxcap)) + (2 ** len(job.cell.inputs) if job.leakage else 0)


def measure_all(jobs: list[Job], workers: int = 1) -> list[Measured]:
    """Every job's measurement, in the order given; on `workers` processes the costliest
    decks start first, so no worker is left with a long deck at the end."""
    if workers <= 1 or len(jobs) <= 1:
        return [measure(j) for j in jobs]
    order = sorted(range(len(jobs)), key=lambda i: -cost(jobs[i]))
    with Pool(min(workers, len(jobs))) as pool:
        futures = {i: pool.submit(measure, jobs[i]) for i in order}
        return [futures[i].result() for i in range(len(jobs))]


# ---- the verdict -------------------------------------------------------------------------------
def corner_name(lib: LibView) -> str:
    t = int(round(lib.temp))
    return f"{lib.process}_{'n%02d' % -t if t < 0 else '%03d' % t}C_{lib.vdd:.2f}".replace(".", "v")


def leakage_rows(job: Job, m: Measured, max_transition_header: float | None = None) -> list[Row]:
    lib, cell = job.lib, job.cell
    cn, vdd = corner_name(lib), lib.vdd
    rows = []

    def both(entry, where, written, d, item):
        for gate, rel, cur in (("headline", LEAK_REL, LEAK_CURRENT), ("tight", TIGHT_REL, TIGHT_CURRENT)):
            rows.append(Row(entry, cn, cell.name, where, written, d, rel, cur * vdd, gate, _vdd=vdd, item=item))

    every = states(cell.inputs)
    all_states = [state_text(cell.inputs, s) for s in every]
    seen: dict[str, str] = {}
    for when, value in cell.leakage:
        try:
            f, names = parse(when)
        except LogicError as e:
            rows.append(Row("leakage_power", cn, cell.name, f"when '{when}'", value, math.nan, 0, 0, why=str(e)))
            continue
        if names - set(cell.inputs):
            rows.append(Row("leakage_power", cn, cell.name, f"when '{when}'", value, math.nan, 0, 0,
                            why=f"names {', '.join(sorted(names - set(cell.inputs)))}, not an input pin"))
            continue
        hold = [state_text(cell.inputs, s) for s in every if f(s)]
        if len(hold) != 1:
            rows.append(Row("leakage_power", cn, cell.name, f"when '{when}'", value, math.nan, 0, 0,
                            why=f"holds in {len(hold)} states, not one"))
            continue
        if hold[0] in seen:
            rows.append(Row("leakage_power", cn, cell.name, f"when '{when}'", value, math.nan, 0, 0,
                            why=f"state {hold[0]} also has when '{seen[hold[0]]}'"))
            continue
        seen[hold[0]] = when
        where = f"state {''.join(cell.inputs)}={hold[0]} (when '{when}')"
        if hold[0] not in m.leakage:
            rows.append(Row("leakage_power", cn, cell.name, where, value, math.nan, 0, 0,
                            why=f"not measured (no direct value; deck {m.deck})", item=("leakage_power", hold[0])))
            continue
        both("leakage_power", where, value, m.leakage[hold[0]], ("leakage_power", hold[0]))
    for st in all_states:       # every input state, whether or not the cell has any leakage_power group
        if st not in seen:
            rows.append(Row("leakage_power", cn, cell.name, f"state {''.join(cell.inputs)}={st}", math.nan,
                            m.leakage.get(st, math.nan), 0, 0, why="no leakage_power group holds in this state",
                            item=("leakage_power", st)))
    unmeasured = [st for st in all_states if st not in m.leakage]
    if cell.cell_leakage is None:
        rows.append(Row("cell_leakage_power", cn, cell.name, "", math.nan, math.nan, 0, 0, why="not written",
                        item=("cell_leakage_power",)))
    elif unmeasured:
        rows.append(Row("cell_leakage_power", cn, cell.name, f"mean over {len(all_states)} states",
                        cell.cell_leakage, math.nan, 0, 0, item=("cell_leakage_power",),
                        why=f"not measured: no direct value of state {', '.join(unmeasured)} (deck {m.deck})"))
    else:
        both("cell_leakage_power", f"mean over {len(all_states)} states", cell.cell_leakage,
             float(np.mean([m.leakage[st] for st in all_states])), ("cell_leakage_power",))
    return rows


def timing_rows(job: Job, m: Measured) -> list[Row]:
    """Every (group, table, check point): the written value against the largest direct value
    over the edges the measurement puts in that group and table."""
    lib, cell = job.lib, job.cell
    cn = corner_name(lib)
    rows: list[Row] = []
    got: dict[tuple[int, str, direct.Point], list[tuple[float, str]]] = {}
    misses = set()
    for e in m.edges:
        sense = "positive_unate" if e.out_up == e.inst.up else "negative_unate"
        if sense != e.inst.sense:
            misses.add(("function", f"{e.inst.pin}", f"the function '{cell.function}' gives {e.inst.sense} "
                        f"in ({e.inst.label}); the output measured {sense}"))
        groups = [i for i, g in enumerate(cell.timing)
                  if g.related_pin == e.inst.pin and g.sense in (sense, "non_unate")]
        if not groups:
            misses.add(("timing_sense", f"{e.inst.pin}", f"the output measured {sense} ({e.inst.label}): "
                        f"no timing group with related_pin {e.inst.pin} and that timing_sense"))
        d, t = ("cell_rise", "rise_transition") if e.out_up else ("cell_fall", "fall_transition")
        for i in groups:
            got.setdefault((i, d, e.point), []).append((e.delay, e.inst.label))
            got.setdefault((i, t, e.point), []).append((e.transition, e.inst.label))
    for entry, pin, why in sorted(misses):
        rows.append(Row(entry, cn, cell.name, f"pin {pin}", math.nan, math.nan, 0, 0, why=why))
    if job.not_run:             # no edge was run: a miss for each of the groups' tables
        return rows + [Row(k, cn, cell.name, f"{g.related_pin} {g.sense or '(no timing_sense)'}", math.nan, math.nan,
                           0, 0, why=f"not run: {job.not_run}", item=(k, g.related_pin, g.sense, "not run"))
                       for g in cell.timing for k in TABLES]
    for i, g in enumerate(cell.timing):
        for k in TABLES:
            for pt in job.points:
                where = (f"{g.related_pin} {g.sense or '(no timing_sense)'} slew {pt.slew * 1e9:.5g} ns "
                         f"load {pt.load * 1e12:.5g} pF")
                runs = got.get((i, k, pt))
                item = (k, g.related_pin, g.sense, pt)
                if not runs:
                    rows.append(Row(k, cn, cell.name, where, math.nan, math.nan, 0, 0,
                                    why="no measured edge belongs to this table", item=item))
                    continue
                top = max(runs, key=lambda r: r[0])
                rows.append(Row(k, cn, cell.name, f"{where} (largest: {top[1]}, of {len(runs)})",
                                lookup(g.tables[k], pt.slew, pt.load), top[0], DELAY_REL, DELAY_ABS, item=item))
    return rows


def limit_rows(job: Job, m: Measured, header_max_transition: float) -> list[Row]:
    """max_capacitance and max_transition of the cell."""
    lib, cell = job.lib, job.cell
    cn = corner_name(lib)
    rows = []
    mt = cell.max_transition if cell.max_transition is not None else lib.default_max_transition
    mt_item, mc_item = ("max_transition", cell.output), ("max_capacitance", cell.output)
    if mt is None:
        rows.append(Row("max_transition", cn, cell.name, f"pin {cell.output}", math.nan, header_max_transition,
                        0, 0, why="neither the pin nor the library states one", item=mt_item))
    else:
        rows.append(Row("max_transition", cn, cell.name, f"pin {cell.output} against the kit header's "
                        "default_max_transition", mt, header_max_transition, SAME, 1e-15, item=mt_item))
    unrun = [p for p in job.maxcap if not any(e.point == p for e in m.maxcap)]
    if cell.max_capacitance is None:
        rows.append(Row("max_capacitance", cn, cell.name, f"pin {cell.output}", math.nan, math.nan, 0, 0,
                        why="not written", item=mc_item))
    elif not m.maxcap or unrun:
        at = f" at input slew {', '.join(f'{p.slew * 1e9:.4g}' for p in unrun)} ns" if m.maxcap else ""
        rows.append(Row("max_capacitance", cn, cell.name, f"pin {cell.output}", math.nan, math.nan, 0, 0,
                        why=f"not run: {job.not_run}" if job.not_run else f"no direct run at the value{at}",
                        item=mc_item))
    elif mt is None:
        rows.append(Row("max_capacitance", cn, cell.name, f"pin {cell.output}", math.nan, math.nan, 0, 0,
                        why="no max_transition to hold the transition at max_capacitance to", item=mc_item))
    else:
        worst = max(m.maxcap, key=lambda e: e.transition)
        top = max(max(g.tables[k].loads) for g in cell.timing for k in ("rise_transition", "fall_transition"))
        edge = cell.max_capacitance >= top * (1 - 1e-6)
        rows.append(Row("max_capacitance", cn, cell.name,
                        f"{cell.max_capacitance * 1e12:.6g} pF{' (the grid edge)' if edge else ''}, input slews "
                        f"{', '.join(f'{s * 1e9:.4g}' for s in sorted({e.point.slew for e in m.maxcap}))} ns "
                        f"(worst: {worst.inst.label}, slew {worst.point.slew * 1e9:.4g} ns)",
                        mt, worst.transition, DELAY_REL, DELAY_ABS, grid_edge=edge, item=mc_item))
    return rows


# ---- every value of every table, before any is judged at the check's points ----------------------
NEIGHBOUR_FACTOR = 2.0      # a value within x2 of what its two load neighbours predict
# Measured on every table of the committed samples and the proof's libraries (440 tables,
# 2026-12-20): along the load axis every row rises (by 1.4 % at least), and every value is
# 0.63 to 1.23 x the line through its two neighbours (the first and last loads: the line
# through the two next to them); a value whose neighbours predict 0 or less (a delay crossing
# zero at a slow input and a light load) is held by the rise alone.
MONOTONE_TOL = 1e-5         # a row may fall by this (relative) between loads: the 6 digits written


def sanity_rows(lib: LibView, cell: CellView) -> list[Row]:
    """One `values` row per table of every timing group, over every value (not only the check's
    points): each finite; transitions above 0; each row non-decreasing in load (within
    MONOTONE_TOL); each value within NEIGHBOUR_FACTOR of the line its two load neighbours
    give, where that line is above 0.  A miss names the cell, pin, sense, table and index."""
    cn, rows = corner_name(lib), []
    for g in cell.timing:
        for name in TABLES:
            t = g.tables.get(name)
            where = f"{name} of {g.related_pin} {g.sense}, every value"
            item = ("values", g.related_pin, g.sense, name)
            why = "" if t is not None else "no table"
            if t is not None:
                why = _insane(t, name)
            rows.append(Row("values", cn, cell.name, where, 0.0, 0.0, 0.0, 0.0, gate="sanity", why=why, item=item))
    return rows


def neighbours(row, loads, j: int) -> float:
    """What a row's two load neighbours give at load j: the line through j - 1 and j + 1, at
    the first load through the next two, at the last through the two before it."""
    n = len(row)
    a, b = (j - 1, j + 1) if 0 < j < n - 1 else (1, 2) if j == 0 else (j - 2, j - 1)
    return float(row[a] + (row[b] - row[a]) * (loads[j] - loads[a]) / (loads[b] - loads[a]))


def near_neighbours(value: float, predicted: float) -> bool:
    """Within NEIGHBOUR_FACTOR of the line its neighbours give, where that line is above 0."""
    return not predicted > 0 or predicted / NEIGHBOUR_FACTOR <= value <= predicted * NEIGHBOUR_FACTOR


def _insane(t: Table, name: str) -> str:
    """Why a table's values cannot be a cell's (its first fault, with its index (slew, load)), or ""."""
    v, L = np.asarray(t.values, dtype=float), np.asarray(t.loads, dtype=float)
    at = lambda i, j: f"index ({i + 1}, {j + 1}) (slew {t.slews[i] * 1e9:.4g} ns, load {L[j] * 1e12:.4g} pF)"
    bad = np.argwhere(~np.isfinite(v))
    if bad.size:
        i, j = bad[0]
        return f"{float(v[i, j])} at {at(i, j)}: not a number"
    if "transition" in name:
        bad = np.argwhere(v <= 0)
        if bad.size:
            i, j = bad[0]
            return f"{v[i, j] * 1e12:.6g} ps at {at(i, j)}: a transition not above 0"
    for i in range(v.shape[0]):
        for j in range(1, v.shape[1]):
            if v[i, j] < v[i, j - 1] - MONOTONE_TOL * abs(v[i, j - 1]):
                return (f"{v[i, j] * 1e12:.6g} ps at {at(i, j)} is below {v[i, j - 1] * 1e12:.6g} ps at the load "
                        "before it: more load, a faster edge")
    if v.shape[1] >= 3:
        for i in range(v.shape[0]):
            for j in range(v.shape[1]):
                p = neighbours(v[i], L, j)
                if not near_neighbours(v[i, j], p):
                    return (f"{v[i, j] * 1e12:.6g} ps at {at(i, j)}: {v[i, j] / p:.3g} x the {p * 1e12:.6g} ps its "
                            f"load neighbours give (bound x{NEIGHBOUR_FACTOR:g})")
    return ""


# ---- the other entries (crell.checks.entries' deck) -------------------------------------------
def _side(side) -> str:
    return " ".join(f"{p}={int(b)}" for p, b in side) or "no side input"


def function_rows(ej: entries.EntryJob, em: entries.EntryMeasured) -> list[Row]:
    """Per input state: the written function's level (0 or VDD) against the output at the
    cell's .op, within 2 % of VDD."""
    cell, cn, vdd = ej.cell, corner_name(ej.lib), ej.lib.vdd
    ins = "".join(cell.inputs)
    try:
        f, names = parse(cell.function)
        bad = (f"names {', '.join(sorted(names - set(cell.inputs)))}, not an input pin"
               if names - set(cell.inputs) else "")
    except LogicError as e:
        f, bad = None, str(e)
    rows = []
    for s in states(cell.inputs):
        st = state_text(cell.inputs, s)
        item = ("function", st)
        if bad:
            rows.append(Row("function", cn, cell.name, f"state {ins}={st} ('{cell.function}')", math.nan, math.nan,
                            0, 0, why=bad, item=item))
        elif st not in em.levels:
            rows.append(Row("function", cn, cell.name, f"state {ins}={st}", math.nan, math.nan, 0, 0,
                            why=f"no .op of this state (deck {em.deck})", item=item))
        else:
            level = bool(f(s))
            rows.append(Row("function", cn, cell.name, f"state {ins}={st} ('{cell.function}' gives {int(level)})",
                            vdd * level, em.levels[st], 0.0, entries.LEVEL * vdd, _vdd=vdd, item=item))
    return rows


def capacitance_rows(ej: entries.EntryJob, em: entries.EntryMeasured, not_run: str = "") -> list[Row]:
    """Per input pin: rise_capacitance and fall_capacitance against the largest charge over
    VDD of that pin edge over every sensitising side state and history, capacitance against
    the mean of the two; 5 % or 0.01 fF."""
    cell, cn = ej.cell, corner_name(ej.lib)
    pt = ej.point
    at = f"at slew {pt.slew * 1e9:.5g} ns load {pt.load * 1e12:.5g} pF"
    rows = []
    for pin in cell.inputs:
        written = cell.capacitance.get(pin, {})
        top = {}
        for entry, up in (("rise_capacitance", True), ("fall_capacitance", False)):
            runs = [c for c in em.charges if c.inst.pin == pin and c.inst.up == up]
            if runs:
                best = max(runs, key=lambda c: c.cap)
                top[entry] = (best.cap, f"largest: {best.inst.label}, of {len(runs)}")
        if len(top) == 2:
            top["capacitance"] = ((top["rise_capacitance"][0] + top["fall_capacitance"][0]) / 2,
                                  "the mean of the rise and fall values")
        for entry in entries.CAPS:
            item = (entry, pin)
            why = (f"not run: {not_run}" if not_run else "not written" if entry not in written
                   else f"no edge of {pin} measured: the written function does not depend on it" if entry not in top
                   else "")
            if why:
                rows.append(Row(entry, cn, cell.name, f"pin {pin}", written.get(entry, math.nan), math.nan, 0, 0,
                                why=why, item=item))
                continue
            d, how = top[entry]
            rows.append(Row(entry, cn, cell.name, f"pin {pin} {at} ({how})", written[entry], d, entries.CAP_REL,
                            entries.CAP_ABS, item=item))
    return rows


def table_fit(g, edges: list[direct.Edge]) -> dict[str, dict[direct.Point, float]]:
    """{input pin: {point: how far the group's tables are from that pin's direct runs}}: at
    each measured point, the group's written tables (interpolated) against the largest
    direct value over the pin's edges of the group's timing_sense (the table by the output's
    measured direction, over side states and histories, as timing_rows takes it); the worst
    over the tables of the error over its limit (5 % or 2 ps; 1 is the bound)."""
    top: dict[tuple, float] = {}
    for e in edges:
        sense = "positive_unate" if e.out_up == e.inst.up else "negative_unate"
        if g.sense not in (sense, "non_unate"):
            continue
        d, t = ("cell_rise", "rise_transition") if e.out_up else ("cell_fall", "fall_transition")
        for k, x in ((d, e.delay), (t, e.transition)):
            key = (e.inst.pin, e.point, k)
            top[key] = max(top.get(key, x), x)
    fit: dict[str, dict[direct.Point, float]] = {}
    for (pin, pt, k), x in top.items():
        r = abs(lookup(g.tables[k], pt.slew, pt.load) - x) / max(DELAY_REL * abs(x), DELAY_ABS)
        here = fit.setdefault(pin, {})
        here[pt] = max(here.get(pt, 0.0), r)
    return fit


def _related(g, fit: dict[str, dict[direct.Point, float]]) -> tuple[str, str]:
    """(why it misses, what it found) of a group's related_pin by its tables: a miss where
    they are within the bound of another input's direct runs at every point both were
    measured and outside that of the named pin's at one of them (the group is the other
    pin's: two pins' groups swapped, where their runs differ by more than the bound).  Tables
    outside the named pin's somewhere and not another pin's everywhere are the tables' fault
    (their rows), not the pin's."""
    p, own = g.related_pin, fit.get(g.related_pin, {})
    if not own:
        return "", f"; its tables not judged (no edge of {p} of timing_sense {g.sense} measured)"
    at = lambda pt: f"slew {pt.slew * 1e9:.5g} ns load {pt.load * 1e12:.5g} pF"
    worst = lambda d, pts: max(pts, key=lambda pt: d[pt])
    wrong = []
    for q in sorted(set(fit) - {p}):
        both = [pt for pt in own if pt in fit[q]]
        if both and max(fit[q][pt] for pt in both) <= 1 and max(own[pt] for pt in both) > 1:
            wrong.append((max(own[pt] for pt in both), q, both))
    if wrong:
        r, q, both = max(wrong, key=lambda w: w[0])
        lim = f"{DELAY_REL:.0%} or {DELAY_ABS * 1e12:g} ps"
        return (f"its tables are {q}'s, not {p}'s: within the limit ({lim}) of {q}'s direct runs at every point both "
                f"were measured ({len(both)}; worst {fit[q][worst(fit[q], both)]:.2f} x), {r:.2f} x the limit from {p}'s at "
                f"{at(worst(own, both))}"), ""
    return "", f"; its tables against {p}'s direct runs at {len(own)} points: worst {max(own.values()):.2f} x the limit"


def sense_rows(ej: entries.EntryJob, em: entries.EntryMeasured, not_run: str = "",
               edges: list[direct.Edge] = ()) -> list[Row]:
    """Per timing group: its related_pin an input whose edges moved the output and not one
    whose direct runs its tables miss while another input's they fit at every point
    (table_fit, _related: at the deck's point and at `edges`' points, the timing deck's), its timing_sense the direction measured
    there (non_unate: both); per measured (pin, sense): exactly one group stands for it."""
    cell, cn = ej.cell, corner_name(ej.lib)
    edges = [c.edge for c in em.charges if c.edge is not None] + list(edges)
    measured: dict[str, dict[str, list]] = {}       # pin -> sense -> side states
    for c in em.charges:
        if c.out_up is not None:
            sense = "positive_unate" if c.out_up == c.inst.up else "negative_unate"
            sides = measured.setdefault(c.inst.pin, {}).setdefault(sense, [])
            if c.inst.side not in sides:
                sides.append(c.inst.side)
    said = lambda pin: "; ".join(f"{s} at {', '.join(_side(x) for x in sd)}" for s, sd in sorted(measured[pin].items()))
    rows = []
    for i, g in enumerate(cell.timing):
        tag = f"group {i + 1} (related_pin {g.related_pin}, timing_sense {g.sense or '(none)'})"
        if not_run:
            why = f"not run: {not_run}"
        elif g.related_pin not in cell.inputs:
            why = "not an input pin of the cell"
        elif g.related_pin not in measured:
            why = f"no edge of {g.related_pin} moved the output"
        else:
            why = ""
        fit_why, found = (_related(g, table_fit(g, edges)) if not why and g.sense in liberty.SENSES else ("", ""))
        rows.append(Row("related_pin", cn, cell.name,
                        tag + ("" if why or fit_why else f": the output measured {said(g.related_pin)}{found}"),
                        0.0, 0.0, 0, 0, why=why or fit_why, item=("related_pin", i)))
        got = set(measured.get(g.related_pin, {}))
        if not why:
            if g.sense not in ("positive_unate", "negative_unate", "non_unate"):
                why = f"'{g.sense}' is not positive_unate, negative_unate or non_unate"
            elif g.sense not in got and not (g.sense == "non_unate" and len(got) == 2):
                why = f"the output measured {said(g.related_pin)}"
        rows.append(Row("timing_sense", cn, cell.name, tag + ("" if why else f": measured {said(g.related_pin)}"),
                        0.0, 0.0, 0, 0, why=why, item=("timing_sense", i)))
    for pin, senses in measured.items():
        for sense, sides in senses.items():
            holders = [i for i, g in enumerate(cell.timing) if g.related_pin == pin and g.sense in (sense, "non_unate")]
            where = f"pin {pin} {sense} (measured at {', '.join(_side(x) for x in sides)})"
            why = (f"not run: {not_run}" if not_run
                   else f"no timing group (related_pin {pin}, timing_sense {sense} or non_unate)" if not holders
                   else f"groups {', '.join(str(i + 1) for i in holders)} all stand for it" if len(holders) > 1 else "")
            rows.append(Row("timing_sense", cn, cell.name, where + ("" if why else f": group {holders[0] + 1}"),
                            0.0, 0.0, 0, 0, why=why, item=("timing_sense", pin, sense)))
    if not_run:                 # the arcs the written function gives and no edge measured: a miss each
        try:
            arcs = dict.fromkeys((a.pin, a.sense) for a in sensitised(cell.function, cell.inputs))
        except LogicError:
            arcs = {}
        rows += [Row("timing_sense", cn, cell.name, f"pin {p} {s}", 0.0, 0.0, 0, 0, why=f"not run: {not_run}",
                     item=("timing_sense", p, s)) for p, s in arcs if s not in measured.get(p, {})]
    return rows


def when_rows(ej: entries.EntryJob) -> list[Row]:
    """Per leakage_power group: its when names input pins only and holds in some state; per
    input state: exactly one group's when holds in it."""
    cell, cn = ej.cell, corner_name(ej.lib)
    ins = "".join(cell.inputs)
    every = states(cell.inputs)
    holds: dict[str, list[int]] = {state_text(cell.inputs, s): [] for s in every}
    rows = []
    for k, (when, _) in enumerate(cell.leakage):
        where = f"group {k + 1} when '{when}'"
        try:
            f, names = parse(when)
            why = f"names {', '.join(sorted(names - set(cell.inputs)))}, not an input pin" if names - set(cell.inputs) else ""
        except LogicError as e:
            why = str(e)
        got = [] if why else [state_text(cell.inputs, s) for s in every if f(s)]
        if not why and not got:
            why = "holds in no input state"
        for st in got:
            holds[st].append(k)
        rows.append(Row("when", cn, cell.name, where + ("" if why else f": holds in {ins}={', '.join(got)}"),
                        0.0, 0.0, 0, 0, why=why, item=("when", "group", k)))
    for st, ks in holds.items():
        named = ", ".join(f"group {k + 1} '{cell.leakage[k][0]}'" for k in ks)
        why = ("no leakage_power group's when holds in it" if not ks
               else f"held by {named}: covered {len(ks)} times" if len(ks) > 1 else "")
        rows.append(Row("when", cn, cell.name, f"state {ins}={st}" + ("" if why else f": {named}"),
                        0.0, 0.0, 0, 0, why=why, item=("when", st)))
    return rows


def _when_why(g, w: str, want: list, cell: CellView) -> tuple[str, str]:
    """(why it misses, what it found) of a timing group's `when` against `want`, the side
    states where the function sensitises its related_pin in its timing_sense."""
    p = g.related_pin
    try:
        f, names = parse(w)
    except LogicError as e:
        return str(e), ""
    if names - set(cell.inputs):
        return f"names {', '.join(sorted(names - set(cell.inputs)))}, not an input pin", ""
    if p in names:
        return f"names {p}, the group's own related_pin", ""
    others = [q for q in cell.inputs if q != p]
    got = [s for s in (tuple((q, v[q]) for q in others) for v in states(others)) if f(dict(s))]
    says = f"the function sensitises {p} {g.sense} at {', '.join(map(_side, want)) or 'no side state'}"
    extra, short = [s for s in got if s not in want], [s for s in want if s not in got]
    if not got:
        return f"holds at no side state; {says}", ""
    if extra or short:
        return "; ".join([f"holds at {', '.join(map(_side, extra))}"] * bool(extra)
                         + [f"does not hold at {', '.join(map(_side, short))}"] * bool(short) + [says]), ""
    return "", f": when '{w}' holds at {', '.join(map(_side, got))}, where the function sensitises {p} {g.sense}"


def _sdf_why(w: str, c: str, cell: CellView) -> str:
    """Why an `sdf_cond` misses: it does not read, names a pin that is not an input, or
    differs from its group's `when` in some input state."""
    try:
        (f, fn), (h, hn) = parse(w), parse_sdf(c)
    except LogicError as e:
        return str(e)
    if hn - set(cell.inputs):
        return f"names {', '.join(sorted(hn - set(cell.inputs)))}, not an input pin"
    pins = [q for q in cell.inputs if q in fn | hn] + sorted((fn | hn) - set(cell.inputs))
    apart = [s for s in states(pins) if f(s) != h(s)]
    return f"differs from when '{w}' at " + ", ".join(_side(s.items()) for s in apart) if apart else ""


def timing_when_rows(ej: entries.EntryJob) -> list[Row]:
    """Per timing group, from the written function alone: its `when` holds at exactly the side
    states (the other inputs' levels) where the function sensitises its related_pin in its
    timing_sense (non_unate: in either), naming input pins but that one; no `when` only on a
    pin's only group; its `sdf_cond` written exactly where `when` is and equal to it in every
    input state (OpenSTA's write_sdf writes COND from sdf_cond alone: without it a pin's two
    groups get IOPATHs that read_sdf cannot tell apart, and it puts one's delays on both)."""
    cell, cn = ej.cell, corner_name(ej.lib)
    try:
        sens, bad = sensitised(cell.function, cell.inputs), ""
    except LogicError as e:
        sens, bad = [], f"the function gives no side states: {e}"
    count = {p: sum(g.related_pin == p for g in cell.timing) for p in cell.inputs}
    rows = []
    for i, g in enumerate(cell.timing):
        p, w, c = g.related_pin, g.when, g.sdf_cond
        tag = f"pin {p} {g.sense or '(no timing_sense)'} (timing group {i + 1})"
        want = [x.side for x in sens if x.pin == p and g.sense in (x.sense, "non_unate")]
        if w is None:
            found = f": no when (pin {p}'s only group)"
            why = (f"no when: pin {p} has {count[p]} timing groups, and without a when (and its sdf_cond) SDF "
                   "cannot tell their IOPATHs apart" if count.get(p, 0) > 1 else "")
        elif bad or p not in cell.inputs or g.sense not in liberty.SENSES:
            why, found = bad or (f"related_pin {p} is not an input pin" if p not in cell.inputs
                                 else f"timing_sense '{g.sense}' gives no side states"), ""
        else:
            why, found = _when_why(g, w, want, cell)
        rows.append(Row("when", cn, cell.name, tag + (f" when '{w}'" * (w is not None) if why else found),
                        0.0, 0.0, 0, 0, why=why, item=("when", "timing", i)))
        if c is None:
            found = ": no sdf_cond, as no when"
            why = "" if w is None else (f"no sdf_cond beside when '{w}': OpenSTA's write_sdf writes this group's "
                                        "IOPATH without a COND")
        elif w is None:
            why = f'sdf_cond "{c}" without a when (Liberty gives it to a group with a when)'
        else:
            why, found = _sdf_why(w, c, cell), f": sdf_cond \"{c}\" equals when '{w}'"
        rows.append(Row("sdf_cond", cn, cell.name, tag + (f' sdf_cond "{c}"' * (c is not None) if why else found),
                        0.0, 0.0, 0, 0, why=why, item=("sdf_cond", i)))
    return rows


def function_ok(ej: entries.EntryJob, em: entries.EntryMeasured) -> bool:
    return all(r.ok for r in function_rows(ej, em))


def entry_rows(ej: entries.EntryJob, em: entries.EntryMeasured, edges: list[direct.Edge] = ()) -> list[Row]:
    """The function, capacitance, timing_sense, related_pin and when rows of one cell (`edges`:
    the timing deck's, for related_pin); with a function the .op contradicts, the capacitance
    and sense rows are misses naming that."""
    fn = function_rows(ej, em)
    wrong = "" if all(r.ok for r in fn) else ("the side states come from the written function, which the cell's .op "
                                              "contradicts (its function rows)")
    return (fn + capacitance_rows(ej, em, wrong) + sense_rows(ej, em, wrong, edges) + when_rows(ej)
            + timing_when_rows(ej))


def entry_unchecked(ej: entries.EntryJob, rows: list[Row]) -> list[Row]:
    """A MISS for each of these entries of the cell with no row: every input pin's three
    capacitances, every state's function level and when, every timing group's related_pin,
    timing_sense, when and sdf_cond, every leakage_power group's when, every arc the written function
    sensitises (pin and sense) held by a group."""
    cell, cn = ej.cell, corner_name(ej.lib)
    have = {r.item for r in rows if r.cell == cell.name}
    want = [((e, p), f"pin {p}") for p in cell.inputs for e in entries.CAPS]
    for s in states(cell.inputs):
        st = state_text(cell.inputs, s)
        want += [(("function", st), f"state {''.join(cell.inputs)}={st}"), (("when", st), f"state {''.join(cell.inputs)}={st}")]
    for i, g in enumerate(cell.timing):
        want += [((e, i), f"group {i + 1} (related_pin {g.related_pin})") for e in ("related_pin", "timing_sense")]
        want += [(item, f"pin {g.related_pin} {g.sense or '(no timing_sense)'} (timing group {i + 1})")
                 for item in (("when", "timing", i), ("sdf_cond", i))]
    want += [(("when", "group", k), f"group {k + 1} when '{w}'") for k, (w, _) in enumerate(cell.leakage)]
    try:
        arcs = dict.fromkeys((a.pin, a.sense) for a in sensitised(cell.function, cell.inputs))
    except LogicError:
        arcs = {}           # the function rows name it
    want += [(("timing_sense", p, s), f"pin {p} {s}") for p, s in arcs]
    return [Row(item[0], cn, cell.name, where, math.nan, math.nan, 0, 0, why="no row checks it", item=item)
            for item, where in want if item not in have]


def header_max_transition(kit_liberty: Path) -> float:
    """default_max_transition in the kit Liberty's header, in seconds (read here, apart from
    crell.liberty.header)."""
    text = header_text(kit_liberty)
    mt = re.search(r"^\s*default_max_transition\s*:\s*([0-9.eE+-]+)\s*;", text, re.M)
    tu = re.search(r'^\s*time_unit\s*:\s*"?\s*([0-9.]+)\s*([munpf]?)s"?\s*;', text, re.M)
    if not mt or not tu:
        raise CheckError(f"{kit_liberty}: no default_max_transition or time_unit in the header")
    return float(mt.group(1)) * float(tu.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1}[tu.group(2)]


def merged(jobs: list[Job], measured: list[Measured]) -> list[tuple[Job, Measured]]:
    """One (job, measurement) per (library, cell): its decks' (one per group of pins) merged."""
    cells: dict[tuple, tuple[Job, Measured]] = {}
    for j, m in zip(jobs, measured):
        key = (j.lib.path, j.cell.name)
        if key not in cells:
            cells[key] = (j, Measured({}, [], [], m.deck))
        _, got = cells[key]
        got.leakage.update(m.leakage)
        got.edges.extend(m.edges)
        got.maxcap.extend(m.maxcap)
    return list(cells.values())


def unchecked(job: Job, rows: list[Row]) -> list[Row]:
    """A MISS row for every entry the cell must have a row for and has none: each of its 2^n
    input states' leakage_power, cell_leakage_power, each sensitised arc's (pin and sense,
    from the written function) four tables at each check point (an arc with none of them, one
    MISS naming the arc: no timing group holds it), the output's max_transition and
    max_capacitance.  So a check with fewer rows than its entries fails."""
    cell, cn = job.cell, corner_name(job.lib)
    have = {r.item for r in rows if r.cell == cell.name}
    out = []
    for s in states(cell.inputs):
        st = state_text(cell.inputs, s)
        if ("leakage_power", st) not in have:
            out.append(Row("leakage_power", cn, cell.name, f"state {''.join(cell.inputs)}={st}", math.nan, math.nan,
                           0, 0, why="no row checks this state", item=("leakage_power", st)))
    if ("cell_leakage_power",) not in have:
        out.append(Row("cell_leakage_power", cn, cell.name, "", math.nan, math.nan, 0, 0, why="no row checks it",
                       item=("cell_leakage_power",)))
    arcs = dict.fromkeys((t.pin, t.sense) for t in direct.instances(cell))
    for pin, sense in arcs:
        missing = [(k, pt) for k in TABLES for pt in job.points
                   if (k, pin, sense, pt) not in have and (k, pin, "non_unate", pt) not in have]
        if missing and len(missing) == len(TABLES) * len(job.points):     # the arc has no group
            out.append(Row("timing_sense", cn, cell.name, f"pin {pin} {sense}", math.nan, math.nan, 0, 0,
                           item=("timing_sense", pin, sense),
                           why=f"no timing group (related_pin {pin}, timing_sense {sense} or non_unate): its "
                               f"{len(TABLES)} tables at {len(job.points)} points unchecked"))
            continue
        for k, pt in missing:
            out.append(Row(k, cn, cell.name, f"{pin} {sense} slew {pt.slew * 1e9:.5g} ns load "
                           f"{pt.load * 1e12:.5g} pF", math.nan, math.nan, 0, 0, item=(k, pin, sense, pt),
                           why="no row checks this table of the arc at this point"))
    for entry in ("max_transition", "max_capacitance"):
        if (entry, cell.output) not in have:
            out.append(Row(entry, cn, cell.name, f"pin {cell.output}", math.nan, math.nan, 0, 0,
                           why="no row checks it", item=(entry, cell.output)))
    return out


def verdict(jobs: list[Job], measured: list[Measured], header_mt: float,
            checked: list[tuple[entries.EntryJob, entries.EntryMeasured]] | None = None) -> list[Row]:
    """Every cell's rows, from its decks' measurements merged and its other entries' decks
    (`checked`; None: run here, one worker, for the jobs' cells; a cell without any is an
    error), with a MISS for every entry no row checks (unchecked, entry_unchecked); no cell
    to check is an error, never a pass."""
    if not jobs:
        raise CheckError("no cell to check: an empty check is not a pass")
    if len(measured) != len(jobs):
        raise CheckError(f"{len(measured)} measurements for {len(jobs)} decks")
    if checked is None:
        cells = {(j.lib.path, j.cell.name): j for j in jobs}.values()
        ejobs = [e for j in cells for e in entries.cell_jobs(j.lib, j.cell, j.netlist, j.ports, j.models, j.accuracy)]
        checked = list(zip(ejobs, entries.measure_all(ejobs)))
    other = entries.merged(checked)
    rows = []
    for j, m in merged(jobs, measured):
        key = (j.lib.path, j.cell.name)
        if key not in other:
            raise CheckError(f"{j.lib.path}: cell {j.cell.name}: no measurement of its capacitance, function, sense "
                             "and when entries")
        ej, em = other.pop(key)
        got = leakage_rows(j, m) + timing_rows(j, m) + limit_rows(j, m, header_mt)
        more = entry_rows(ej, em, m.edges)
        rows += sanity_rows(j.lib, j.cell) + got + unchecked(j, got) + more + entry_unchecked(ej, more)
    if other:
        raise CheckError(f"measurements of the other entries of {', '.join(f'{p}: {c}' for p, c in other)} "
                         "with no deck of their leakage and timing")
    return rows


ENTRIES = ("leakage_power", "cell_leakage_power", *TABLES, "max_capacitance", "max_transition", *OTHER, "values")
_DELAY_BOUND = f"{DELAY_REL:.0%} or {DELAY_ABS * 1e12:g} ps"
_LEAK_BOUND = f"{LEAK_REL:.0%} or {LEAK_CURRENT * 1e12:g} pA; tight {TIGHT_REL:.1%} or {TIGHT_CURRENT:g} A"
BOUNDS = {      # each entry's bound in words, from the gates' constants (the findings' labels)
    "leakage_power": _LEAK_BOUND, "cell_leakage_power": _LEAK_BOUND,
    **{k: _DELAY_BOUND for k in TABLES},
    "max_capacitance": f"the transition there within max_transition, {_DELAY_BOUND}",
    "max_transition": "equal to the kit header's default_max_transition",
    **{k: f"{entries.CAP_REL:.0%} or {entries.CAP_ABS * 1e15:g} fF" for k in entries.CAPS},
    "function": f"the rail the function gives, within {entries.LEVEL:.0%} of VDD",
    "timing_sense": "the output's measured direction at every sensitising side state (non_unate: both), each "
                    "measured pin and direction held by one group",
    "related_pin": f"an input whose edges moved the output; the group's tables not within {_DELAY_BOUND} of "
                   "another input's direct runs at every point and outside it of its own at one",
    "when": "every input state held by exactly one leakage_power group's when, naming input pins only; a timing "
            "group's when holding at exactly the side states where the function sensitises its related_pin in its "
            "timing_sense (required where a pin has two groups)",
    "sdf_cond": "written exactly where the timing group's when is, and equal to it in every input state",
    "values": f"every value of every table a finite number, transitions above 0, each row rising with load "
              f"(within {MONOTONE_TOL:g} relative) and within x{NEIGHBOUR_FACTOR:g} of its load neighbours' line",
}


def figures(rows: list[Row]) -> list[str]:
    """Per entry type and corner: how many, worst and median relative error, worst error
    over its limit (headline gates; misses with no value counted apart)."""
    out = []
    for corner in sorted({r.corner for r in rows}):
        for entry in ENTRIES:
            rs = [r for r in rows if r.corner == corner and r.entry == entry and r.gate == "headline"]
            if not rs:
                continue
            vals = [r for r in rs if not r.why]
            misses = sum(not r.ok for r in rs)
            if entry in LOGIC:              # no value to take an error of
                out.append(f"{entry} {corner}: {len(rs)} entries; {misses} missed")
                continue
            if not vals:
                out.append(f"{entry} {corner}: {len(rs)} entries, none with a value ({misses} missed)")
                continue
            rel = np.array([r.relative for r in vals])
            w = max(vals, key=lambda r: r.error / r.limit)
            out.append(f"{entry} {corner}: {len(vals)} values, worst {rel.max():.3%}, median {np.median(rel):.3%}, "
                       f"worst/limit {w.error / w.limit:.2f} ({w.cell} {w.where.split(' (largest')[0]}); "
                       f"{misses} missed")
    tight = [r for r in rows if r.gate == "tight" and not r.why]
    if tight:
        w = max(tight, key=lambda r: r.error / r.limit)
        out.append(f"leakage tight gate: {len(tight)} values, worst/limit {w.error / w.limit:.2f} ({w.cell} {w.where}); "
                   f"{sum(not r.ok for r in tight)} missed")
    return out


def check(libs: list[Path], netlists: list[Path], kit, points: int | list[tuple[float, float]] = POINTS,
          temp: float | None = None, workers: int = 1, accuracy: str = "check") -> list[Row]:
    """Every entry of `libs` against direct runs of `netlists` with the kit's FET model files
    (crell.checks.models: the section's files that define the cells' devices)."""
    hmt = header_max_transition(kit.cell_liberty)
    devices = models.deck_devices(direct.subckt_text(net, c.name)
                                  for _, c, net, _ in direct.lib_cells(libs, netlists, temp))
    models_for = lambda process: models.fet_models(kit.full_lib, process, devices)
    jobs = plan(libs, netlists, models_for, points, temp, accuracy)
    ejobs = entries.plan(libs, netlists, models_for, temp, accuracy)
    checked = list(zip(ejobs, entries.measure_all(ejobs, workers)))
    jobs = skip_wrong_function(jobs, checked)
    return verdict(jobs, measure_all(jobs, workers), hmt, checked)


def skip_wrong_function(jobs: list[Job], checked) -> list[Job]:
    """The jobs, but for a cell whose written function its .op contradicts one deck of its
    leakage alone: its timing instances come from that function (each of its tables a miss
    naming the function rows)."""
    wrong = {key for key, (ej, em) in entries.merged(checked).items() if not function_ok(ej, em)}
    why = "the written function, its arcs' source, is contradicted by the cell's .op (its function rows)"
    out = []
    for j in jobs:
        if (j.lib.path, j.cell.name) not in wrong:
            out.append(j)
        elif j.leakage:
            out.append(dataclasses.replace(j, pins=(), points=[], maxcap=[], not_run=why))
    return out
