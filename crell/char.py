"""Characterise cells at a corner: leakage in every input state and NLDM timing, into Liberty.

All ngspice decks of a call (one leakage deck per cell, one timing deck per timing arc and
side state) go to one process pool; `stats` sums what they cost.
"""
from __future__ import annotations

from pathlib import Path

from .benches import leakage, timing
from .benches.ngspice import RunStats, pool_map
from .corner import Corner
from .kit import Kit
from .liberty.header import kit_header, thresholds
from .liberty.write import CellResult, library, library_name, write_library
from .netlist.parse import Cell, read_cell
from .netlist.topology import function


def load_cells(kit: Kit, paths: list[Path], names: list[str] | None = None) -> list[Cell]:
    known = kit.devices()
    names = names or [None] * len(paths)
    return [read_cell(p, n, known) for p, n in zip(paths, names)]


def models_line(kit: Kit, cells: list[Cell], full: bool = False) -> str:
    """The model library line for a deck: the trimmed copy, or the full kit library."""
    if full:
        return kit.full_lib_line()
    return f".include {kit.trimmed_lib(set().union(*(c.models for c in cells)))}"


def _leak(task):
    cell, corner, models = task
    return leakage.measure_leakage_run(cell, corner, models)


def characterise(kit: Kit, cells: list[Cell], corner: Corner, jobs: int = 1,
                 slews=None, loads=None, stats: RunStats | None = None) -> list[CellResult]:
    slews, loads = slews or timing.SLEWS, loads or timing.LOADS
    th = thresholds(kit_header(kit.cell_liberty))
    models = models_line(kit, cells)
    funcs = [str(function(c)) for c in cells]          # fails early on a bad network
    grid = [(s, c) for s in slews for c in loads]
    tasks = [(i, t) for i, c in enumerate(cells) for t in timing.tasks(c, corner, th, models, grid)]
    # leakage and timing decks on one pool, the costliest (most devices) first
    work = [("timing", t) for _, t in tasks] + [("leakage", (c, corner, models)) for c in cells]
    cost = [len(x.cell.devices) * 10 if k == "timing" else len(x[0].devices) for k, x in work]
    order = sorted(range(len(work)), key=lambda i: -cost[i])
    done = [None] * len(work)
    for i, d in zip(order, pool_map(_work, [work[i] for i in order], jobs)):
        done[i] = d
    stats = stats if stats is not None else RunStats()
    for _, r in done:
        stats.add(r)
    leaks = [x for x, _ in done[len(tasks):]]
    results = [CellResult(c, f, {st: x.power for st, x in lk.items()}, [], list(slews), list(loads))
               for c, f, lk in zip(cells, funcs, leaks)]
    measured = {(i, t.arc, t.side): pts for (i, t), (pts, _) in zip(tasks, done)}
    for i, c in enumerate(cells):
        for arc in timing.arcs(c):
            sides = [measured[(i, arc, s)] for s in arc.sides]
            results[i].arcs.append((arc, timing.tables(sides, len(slews), len(loads))))
    return results


def _work(job):
    kind, x = job
    return timing.measure(x) if kind == "timing" else _leak(x)


def write_cell_libraries(kit: Kit, results: list[CellResult], corner: Corner, out: Path) -> list[Path]:
    """One Liberty per cell: OUT/<cell>__<corner>.lib."""
    header = kit_header(kit.cell_liberty)
    paths = []
    for r in results:
        name = library_name(r.cell.name, corner)
        paths.append(write_library(Path(out) / f"{name}.lib", library(name, header, corner, [r])))
    return paths
