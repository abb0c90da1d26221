"""Characterise cells at a corner: leakage in every input state and NLDM timing, into Liberty.

All ngspice decks of a call (every cell, arc and grid point) go to one process pool.
"""
from __future__ import annotations

from pathlib import Path

from .benches import leakage, timing
from .benches.ngspice import pool_map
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
    return leakage.measure_leakage(cell, corner, models)


def characterise(kit: Kit, cells: list[Cell], corner: Corner, jobs: int = 1,
                 slews=None, loads=None) -> list[CellResult]:
    slews, loads = slews or timing.SLEWS, loads or timing.LOADS
    th = thresholds(kit_header(kit.cell_liberty))
    models = models_line(kit, cells)
    funcs = [str(function(c)) for c in cells]          # fails early on a bad network
    leaks = pool_map(_leak, [(c, corner, models) for c in cells], jobs)
    grid = [(s, c) for s in slews for c in loads]
    jobs_of = []            # (cell index, arc, tasks)
    for i, c in enumerate(cells):
        for arc in timing.arcs(c):
            jobs_of.append((i, arc, timing.point_tasks(c, arc, corner, th, models, grid)))
    flat = [t for _, _, ts in jobs_of for t in ts]
    meas = iter(pool_map(timing.run_point, flat, jobs))
    results = [CellResult(c, f, {st: x.power for st, x in lk.items()}, [], list(slews), list(loads))
               for c, f, lk in zip(cells, funcs, leaks)]
    for i, arc, tasks in jobs_of:
        pts = [timing.read_point(cells[i], arc, corner, t, next(meas)) for t in tasks]
        results[i].arcs.append((arc, timing.tables(pts, len(slews), len(loads))))
    return results


def write_cell_libraries(kit: Kit, results: list[CellResult], corner: Corner, out: Path) -> list[Path]:
    """One Liberty per cell: OUT/<cell>__<corner>.lib."""
    header = kit_header(kit.cell_liberty)
    paths = []
    for r in results:
        name = library_name(r.cell.name, corner)
        paths.append(write_library(Path(out) / f"{name}.lib", library(name, header, corner, [r])))
    return paths
