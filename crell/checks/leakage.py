"""Independent leakage check: every leakage_power value in a written Liberty against a direct
ngspice run of that state, in its own deck with the FULL kit model library (not the trimmed
copy, not the bench's loop).  Bound: 5 % or 1 pA of supply current, whichever is larger.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..benches.leakage import cell_state, parse_states, sources
from ..benches.ngspice import NO_OPTRAN, deck_path, pool_map, run_deck, template
from ..corner import Corner
from ..kit import Kit
from ..liberty.read import read_library
from ..netlist.parse import Cell
from ..states.states import parse_when

REL, ABS_CURRENT = 0.05, 1e-12      # 5 %, 1 pA


@dataclass(frozen=True)
class LeakRow:
    cell: str
    state: str
    when: str
    liberty: float      # W, as written
    direct: float       # W, direct full-library run
    limit: float        # W

    @property
    def error(self) -> float:
        return abs(self.liberty - self.direct)

    @property
    def ok(self) -> bool:
        return self.error <= self.limit


def direct_deck(kit: Kit, cell: Cell, corner: Corner, state: str) -> str:
    levels = {p: corner.vdd * int(b) for p, b in zip(cell.inputs, state)}
    return template("leakage_direct.sp").substitute(
        cell=cell.name, state=cell_state(cell, state), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        models=kit.full_lib_line(), subckt=cell.subckt(), pins=" ".join(cell.ports),
        sources=sources(cell, levels), output=cell.output, no_optran=NO_OPTRAN)


def _direct(task):
    kit, cell, corner, state = task
    deck = direct_deck(kit, cell, corner, state)
    out = run_deck(deck, f"{cell.name} direct leakage {corner.name}", check=False)
    # the bench's reader: the same convergence and full-level rules, for this one state
    got = parse_states(cell, corner, f"@state {state}\n{out}", f"direct {corner.name}", deck_path(deck), [state])
    return got[state].power


def check_leakage(kit: Kit, cells: dict[str, Cell], libs: list[Path], corner: Corner, jobs: int = 1) -> list[LeakRow]:
    """One row per leakage_power group in `libs`; the caller asserts every row is ok."""
    todo = []
    for path in libs:
        lib = read_library(path)
        scale = lib.units["leakage_power"]
        for name, lc in lib.cells.items():
            cell = cells[name]
            for w, value in lc.leakage:
                todo.append((cell, parse_when(cell.inputs, w), w, value * scale))
    direct = pool_map(_direct, [(kit, c, corner, st) for c, st, _, _ in todo], jobs)
    return [LeakRow(c.name, st, w, v, d, max(REL * abs(d), ABS_CURRENT * corner.vdd))
            for (c, st, w, v), d in zip(todo, direct)]
