"""Independent delay and slew check: OpenSTA's report_dcalc, at points the NLDM grid never saw,
against a direct transient run (the FULL kit model library) at the same input slew and load.
Bound: 5 % or 2 ps, whichever is larger.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..benches import timing
from ..benches.ngspice import pool_map
from ..corner import Corner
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


def check_timing(kit: Kit, cells: dict[str, Cell], libs: list[Path], corner: Corner, work: Path,
                 models: str | None = None, grid=None,
                 jobs: int = 1) -> list[DelayRow]:
    th = thresholds(kit_header(kit.cell_liberty))
    models = models or kit.full_lib_line()
    points = []             # (cell, arc, slew s, load F)
    lib_units = None
    for path in libs:
        lib = read_library(path)
        lib_units = lib.units
        for name, lc in lib.cells.items():
            cell = cells[name]
            for arc in timing.arcs(cell):
                i1, i2, _ = lc.timing[arc.pin]["cell_rise"]
                for s, c in (grid(list(i1), list(i2)) if grid else check_points(list(i1), list(i2))):
                    points.append((cell, arc, s * lib_units["time"], c * lib_units["capacitance"]))
    t, cap = lib_units["time"], lib_units["capacitance"]
    sta = dcalc(libs, [(c, a.pin, s / t, l / cap) for c, a, s, l in points], work)
    tasks = [timing.point_tasks(c, a, corner, th, models, [(s, l)])[0] for c, a, s, l in points]
    spice = [timing.read_point(c, a, corner, task, m)
             for (c, a, _, _), task, m in zip(points, tasks, pool_map(timing.run_point, tasks, jobs))]
    rows = []
    for (c, a, s, l), st, sp in zip(points, sta, spice):
        for k in KINDS:
            rows.append(DelayRow(c.name, a.pin, k, s, l, st[k] * t, getattr(sp, k)))
    return rows
