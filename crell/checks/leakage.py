"""Leakage check: every leakage_power value in a written Liberty against a direct ngspice run
with the FULL kit model library (not the trimmed copy) from its own deck template
(leakage_direct.sp).  One deck per cell and corner loads the library once (~3 s CPU) and
runs every state the Liberty holds, each its own .op in its own `@state` block.  Shared with
the leakage bench: its reader (parse_states), its input sources and state labels, so a fault
in those is not caught here.
Bound: 5 % or 1 pA of supply current, whichever is larger.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..benches.leakage import StateError, cell_state, parse_states, sources
from ..benches.ngspice import NO_OPTRAN, keep_failed, pool_map, run, template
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


def direct_deck(kit: Kit, cell: Cell, corner: Corner, states: list[str]) -> str:
    """One deck for `cell`: the full library, then per state: set the inputs, frame, op, print.
    `destroy all` before each op: a failed op prints no values, never the previous state's."""
    blocks = []
    for st in states:
        blocks += [f"* state {cell_state(cell, st)}"]
        blocks += [f"alter VIN_{p} dc={corner.vdd * int(b):g}" for p, b in zip(cell.inputs, st)]
        blocks += [f"echo @state {st}", "destroy all", "op",
                   f"print i(VVPWR) i(VVPB) i(VVGND) i(VVNB) v({cell.output})"]
    return template("leakage_direct.sp").substitute(
        cell=cell.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        models=kit.full_lib_line(), subckt=cell.subckt(), pins=" ".join(cell.ports),
        sources=sources(cell, {}), output=cell.output, no_optran=NO_OPTRAN, states="\n".join(blocks))


def _direct(task) -> dict[str, float]:
    """{state: W} for one cell's states, from one run; a rejected state raises naming cell, state, deck."""
    kit, cell, corner, states = task
    label = f"direct {corner.name}"
    r = run(direct_deck(kit, cell, corner, states), f"{cell.name} {label} leakage", check=False)
    try:    # the bench's reader: the same convergence, full-level and two-sides rules
        got = parse_states(cell, corner, r.out, label, None, states)
    except StateError as e:     # a rejected run leaves the cache; the error names the kept deck
        raise keep_failed(r, e.where, e.why) from e
    r.raise_on_exit(f"{cell.name} {label} leakage")
    return {st: got[st].power for st in states}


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
    # one deck per cell: its states sorted, so the deck does not depend on the Liberty's order
    per_cell: dict[str, set[str]] = {}
    for c, st, _, _ in todo:
        per_cell.setdefault(c.name, set()).add(st)
    names = list(per_cell)
    got = dict(zip(names, pool_map(_direct, [(kit, cells[n], corner, sorted(per_cell[n])) for n in names], jobs)))
    direct = [got[c.name][st] for c, st, _, _ in todo]
    return [LeakRow(c.name, st, w, v, d, max(REL * abs(d), ABS_CURRENT * corner.vdd))
            for (c, st, w, v), d in zip(todo, direct)]
