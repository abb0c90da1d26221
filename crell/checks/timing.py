"""Delay and slew check: OpenSTA's report_dcalc, at points the NLDM grid never saw, against
direct transient runs (the FULL kit model library, a small fixed step) at the same input slew
and load.  Bound: 5 % or 2 ps, whichever is larger.  Shared with the timing bench: its deck
builder and template (crell.benches.timing.merged), its reader and its arcs, so it catches
faults in table assembly, screening, model trimming and NLDM lookup, not in those.

Every kind of arc is covered: a unate pin with one side state, a unate pin with several
(the direct value is the largest over its side states, as the Liberty must hold), and a
non-unate pin (each sense's group against its own side states).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..benches import history, leakage, timing
from ..benches.ngspice import pool_map
from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit
from ..liberty.header import kit_header, thresholds
from ..liberty.read import read_library
from ..netlist.parse import Cell
from ..sta.driver import dcalc

REL, ABS = 0.05, 2e-12          # 5 %, 2 ps
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class DelayRow:
    cell: str
    pin: str
    sense: str
    sides: int      # side states the direct value is the largest over
    table: str
    slew: float     # s
    load: float     # F
    sta: float      # s
    spice: float    # s

    @property
    def error(self) -> float:
        return abs(self.sta - self.spice)

    @property
    def limit(self) -> float:
        return max(REL * abs(self.spice), ABS)

    @property
    def ok(self) -> bool:
        return self.error <= self.limit


def off_grid(index: list[float]) -> list[float]:
    """Geometric midpoints between neighbouring index values: points the grid never saw."""
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def check_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Seven off-grid points per arc: the corners, the middle and two edge middles of the
    midpoint grid (slow input with a middle load is where interpolation errs most)."""
    s, c = off_grid(slews), off_grid(loads)
    ls, lc = len(s) - 1, len(c) - 1
    picks = [(0, 0), (ls, 0), (0, lc), (ls, lc), (ls // 2, lc // 2), (ls, lc // 2 + 1), (ls // 2, 0)]
    return [(s[i], c[j]) for i, j in dict.fromkeys(picks)]


def arc_kind(arc: timing.Arc, cell: Cell) -> str:
    """'non-unate', 'unate, several side states' or 'unate, one side state'."""
    if timing.pin_sense(cell, arc.pin) == "non_unate":
        return "non-unate"
    return "unate, several side states" if len(arc.sides) > 1 else "unate, one side state"


def check_timing(kit: Kit, cells: dict[str, Cell], libs: list[Path], corner: Corner, work: Path,
                 models: str | None = None, grid=None,
                 jobs: int = 1) -> list[DelayRow]:
    th = thresholds(kit_header(kit.cell_liberty))
    models = models or kit.full_lib_line()
    points = []             # (cell, pin, slew s, load F)
    tasks = []              # (cell, arc, side, [(slew, load)])
    arcs: dict[str, list[timing.Arc]] = {}      # per cell, by pin order
    lib_units = None
    for path in libs:
        lib = read_library(path)
        lib_units = lib.units
        for name, lc in lib.cells.items():
            cell = cells[name]
            arcs[name] = timing.arcs(cell)
            for pin in cell.inputs:
                i1, i2, _ = next(iter(lc.pin_timing(pin).values()))["cell_rise"]
                pts = [(s * lib_units["time"], c * lib_units["capacitance"])
                       for s, c in (grid(list(i1), list(i2)) if grid else check_points(list(i1), list(i2)))]
                points.extend((cell, pin, s, l) for s, l in pts)
                tasks.extend((cell, arc, side, pts) for arc in arcs[name] if arc.pin == pin for side in arc.sides)
    t, cap = lib_units["time"], lib_units["capacitance"]
    sta = dcalc(libs, [(c, pin, s / t, l / cap) for c, pin, s, l in points], work)
    measured = _per_cell(tasks, corner, th, models, jobs)
    spice: dict[tuple, list] = {}       # (cell, pin, sense, slew, load) -> [Point per side state]
    for (c, a, _, pts), (_, got) in zip(tasks, measured):
        for (s, l), p in zip(pts, got):
            spice.setdefault((c.name, a.pin, a.sense, s, l), []).append(p)
    rows = []
    for (c, pin, s, l), st in zip(points, sta):
        for arc in (a for a in arcs[c.name] if a.pin == pin):
            sides = spice[(c.name, pin, arc.sense, s, l)]
            for k in KINDS:
                if (arc.sense, k) not in st:
                    raise CrellError(f"{c.name} {pin}: OpenSTA reports no {arc.sense} {k} arc")
                rows.append(DelayRow(c.name, pin, arc.sense, len(sides), k, s, l, st[(arc.sense, k)] * t,
                                     max(getattr(p, k) for p in sides)))
    return rows


def _merged(job):
    deck, tasks = job
    got, _ = timing.measure_merged(deck, tasks, f"{tasks[0].cell.name} timing check {tasks[0].corner.name}")
    return list(zip(tasks, got))


def _ops(job):
    cell, corner, models = job
    return leakage.measure_leakage(cell, corner, models)


def _per_cell(tasks, corner: Corner, th, models: str, jobs: int, accuracy: str = "check") -> list[list]:
    """Direct runs of (cell, arc, side, points) tasks, one deck per cell (the FULL library
    loads once per cell): (Task, its points) per task, in the order given, at `accuracy`.

    Entry histories: every edge with a node whose level depends on how its start state was
    entered (crell.benches.history, from the cell's operating points) also runs after each
    entry, in a second deck per cell at the bench's integration accuracy (within 0.5 % of the
    tight-step reference, tests/test_timing.py): a fixed small step through each entry's
    wait for the output to settle costs ten times the rest.  Each value is the largest over
    the settled start at `accuracy` and the entries."""
    by_cell: dict[str, list[int]] = {}
    for i, (c, *_) in enumerate(tasks):
        by_cell.setdefault(c.name, []).append(i)
    cells = [tasks[idx[0]][0] for idx in by_cell.values()]
    ops = dict(zip(by_cell, pool_map(_ops, [(c, corner, models) for c in cells], jobs)))
    ent = [history.entries(t[0], t[1], t[2], ops[t[0].name], corner.vdd) for t in tasks]
    decks = [timing.merged(tasks[idx[0]][0], [tasks[i][1:] for i in idx], corner, th, models, accuracy=accuracy)
             for idx in by_cell.values()]
    hist = {name: [i for i in idx if any(ent[i])] for name, idx in by_cell.items()}
    hist = {name: idx for name, idx in hist.items() if idx}
    decks += [timing.merged(tasks[idx[0]][0], [(*tasks[i][1:], ent[i]) for i in idx], corner, th, models,
                            accuracy="bench") for idx in hist.values()]
    out: list = [None] * len(tasks)
    got = pool_map(_merged, decks, jobs)
    for idx, g in zip(by_cell.values(), got):
        for i, (t, pts) in zip(idx, g):
            out[i] = (t, pts)
    for idx, g in zip(hist.values(), got[len(by_cell):]):
        for i, (_, pts) in zip(idx, g):
            t, settled = out[i]
            out[i] = (t, timing.largest([settled, pts]))
    return out


@dataclass(frozen=True)
class MaxCapRow:
    """A cell's written max_capacitance against direct runs at that load, every input slew of
    the grid, every timing group and side state: the worst output transition there."""
    cell: str
    max_capacitance: float      # F, as written
    grid_edge: bool             # it is the grid's largest load (no transition reached the limit)
    worst: float                # s, the largest direct output transition at that load
    max_transition: float       # s, as written
    where: str                  # the arc, side state, slew and edge of the worst

    @property
    def limit(self) -> float:
        return max(REL * self.max_transition, ABS)

    @property
    def ok(self) -> bool:
        """Within max_transition (the delay bound's tolerance, the load being interpolated);
        below the grid's largest load the limit must also be reached there (not too small)."""
        return (self.worst <= self.max_transition + self.limit
                and (self.grid_edge or self.worst >= self.max_transition - self.limit))


def max_capacitance_tasks(cells: dict[str, Cell], libs: list[Path]) -> list[tuple]:
    """Per cell of `libs`: (cell, max_capacitance F, grid edge, max_transition s, [tasks]),
    the tasks (cell, arc, side, points) at the written max_capacitance, every input slew of
    the grid, every group and side state."""
    todo = []
    for path in libs:
        lib = read_library(path)
        u = lib.units
        for name, lc in lib.cells.items():
            cell, out = cells[name], lc.pins[lc.output]
            i1, i2, _ = next(iter(lc.timing.values()))["rise_transition"]
            mc = float(out["max_capacitance"])
            pts = [(s * u["time"], mc * u["capacitance"]) for s in i1]
            tasks = [(cell, a, side, pts) for a in timing.arcs(cell) for side in a.sides]
            todo.append((cell, mc * u["capacitance"], mc >= max(i2) * (1 - 1e-6),
                         float(out["max_transition"]) * u["time"], tasks))
    return todo


def check_max_capacitance(kit: Kit, cells: dict[str, Cell], libs: list[Path], corner: Corner,
                          models: str | None = None, jobs: int = 1) -> list[MaxCapRow]:
    """One row per cell: direct transient runs (FULL library) at its written max_capacitance."""
    th = thresholds(kit_header(kit.cell_liberty))
    models = models or kit.full_lib_line()
    todo = max_capacitance_tasks(cells, libs)
    measured = iter(_per_cell([t for *_, ts in todo for t in ts], corner, th, models, jobs, "max_capacitance"))
    rows = []
    for cell, mc, edge, mt, tasks in todo:
        worst = (0.0, "")
        for _ in tasks:
            t, got = next(measured)
            for (s, _), p in zip(t.points, got):
                for k in ("rise_transition", "fall_transition"):
                    if getattr(p, k) > worst[0]:
                        worst = (getattr(p, k), f"{t.label} {k} slew {s * 1e9:.4g} ns")
        rows.append(MaxCapRow(cell.name, mc, edge, worst[0], mt, worst[1]))
    return rows
