"""Leakage bench: one deck per cell and corner, .op in every input state (000 Sec. 2.2).

Leakage power = -VDD * (i(VPWR) + i(VPB)): what the cell draws from its power and n-well
pins.  A state that does not converge, or whose output is not a full logic level of the
cell's function, is an error naming the cell, the state and the deck.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..corner import Corner
from ..errors import CrellError
from ..netlist.parse import Cell
from ..netlist.topology import function, truth_table
from ..states.states import all_states
from .ngspice import FAILED, deck_path, printed, run_deck, template

FULL_LEVEL = 0.01     # an output within 1 % of VDD of its rail is a full logic level


@dataclass(frozen=True)
class StateLeakage:
    state: str
    power: float        # W
    i_vpwr: float       # A, as ngspice gives it (negative = drawn from the supply)
    i_vpb: float
    v_out: float


def sources(cell: Cell, levels: dict[str, float]) -> str:
    return "\n".join(f"VIN_{p} {p} 0 {levels.get(p, 0.0):g}" for p in cell.inputs)


def leakage_deck(cell: Cell, corner: Corner, models: str) -> str:
    state_t = template("leakage_state.sp")
    blocks = []
    for st in all_states(cell.inputs):
        alters = "\n".join(f"alter VIN_{p} dc={corner.vdd if b == '1' else 0:g}" for p, b in zip(cell.inputs, st))
        blocks.append(state_t.substitute(state=st, alters=alters, output=cell.output))
    return template("leakage.sp").substitute(
        cell=cell.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", models=models,
        subckt=cell.subckt(), pins=" ".join(cell.ports), sources=sources(cell, {}),
        output=cell.output, states="\n".join(blocks))


def parse_states(cell: Cell, corner: Corner, out: str, label: str, deck, states: list[str] | None = None) -> dict[str, StateLeakage]:
    """Read each state's currents out of ngspice's stdout (`@state` blocks); check convergence
    and the output level.  `states` defaults to every input state."""
    expect = truth_table(function(cell), cell.inputs)
    segs = {}
    for part in out.split("@state ")[1:]:
        st, _, rest = part.partition("\n")
        segs[st.strip()] = rest
    res = {}
    for st in states or all_states(cell.inputs):
        where = f"{cell.name} state {cell_state(cell, st)} ({label}, deck {deck})"
        seg = segs.get(st)
        if seg is None:
            raise CrellError(f"{where}: ngspice never reached this state")
        bad = FAILED.search(seg)
        v = printed(seg)
        keys = ("i(vvpwr)", "i(vvpb)", f"v({cell.output.lower()})")
        if bad or not all(k in v for k in keys):
            raise CrellError(f"{where}: operating point did not converge ({bad.group(0) if bad else 'no values'})")
        vout, want = v[keys[2]], corner.vdd if expect[st] else 0.0
        if abs(vout - want) > FULL_LEVEL * corner.vdd:
            raise CrellError(f"{where}: output {cell.output} = {vout:.4g} V is not a full logic "
                             f"{int(expect[st])} (want {want:g} V within {FULL_LEVEL:.0%} of VDD)")
        p = -corner.vdd * (v["i(vvpwr)"] + v["i(vvpb)"])
        res[st] = StateLeakage(st, p, v["i(vvpwr)"], v["i(vvpb)"], vout)
    return res


def cell_state(cell: Cell, st: str) -> str:
    return " ".join(f"{p}={b}" for p, b in zip(cell.inputs, st))


def measure_leakage(cell: Cell, corner: Corner, models: str) -> dict[str, StateLeakage]:
    deck = leakage_deck(cell, corner, models)
    label = f"leakage {corner.name}"
    out = run_deck(deck, f"{cell.name} {label}", check=False)
    return parse_states(cell, corner, out, label, deck_path(deck))
