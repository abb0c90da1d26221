"""Leakage bench: one deck per cell and corner, .op in every input state ('Transistor and pin reordering', Sec. 2.2).

Leakage power = VDD * (i(VGND) + i(VNB)): the current leaving the cell through its ground and
p-well pins, which by Kirchhoff is what it draws from its power and n-well pins,
-VDD * (i(VPWR) + i(VPB)).  The ground side is the one written: a 0 V source's branch current
carries no roundoff, a VDD source's does (a p-body current of 0 prints as +-4.16e-17 A), which
moved femtowatt states by up to 2.6 % when the supply side was written (the tight gate of
`crell check`).  A state that does not converge, or whose output is not a full logic level of
the cell's function, or whose two sides disagree, is an error naming the cell, the state and
the deck.

ngspice 45, when .op fails, silently falls back to a "transient op" and prints its end
state: capacitor charging currents, ~1e-7 A where the true leakage is ~1e-14 A, said only
on stderr ("Note: Transient op started").  The decks switch that fallback off
(ngspice.NO_OPTRAN); stderr is merged into each `@state` block, so the fallback or a
failed op ("could not be simulated", "... not available or has zero length") rejects
exactly that state, and a state ngspice got wrong some other way cannot hide behind one
side: both sides are read and must agree.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..corner import Corner
from ..errors import CrellError
from ..netlist.parse import Cell
from ..netlist.topology import function, truth_table
from ..states.states import all_states
from .ngspice import NO_OPTRAN, Run, Unreadable, blocks_by, error_line, failure, keep_failed, printed, run, template

FULL_LEVEL = 0.01     # an output within 1 % of VDD of its rail is a full logic level
# Supply side -VDD*(i(VVPWR)+i(VVPB)) against ground side VDD*(i(VVGND)+i(VVNB)) (the input
# sources carry exactly 0: the kit's models have igcmod=igbmod=0).  They must agree within
# SIDES_REL of the larger, or SIDES_ABS_PER_DEVICE of current (x VDD for power) per device
# finger of the cell (m counted: `fingers`), whichever is larger.
# The floor is set by measured roundoff, not by physics: on the spine cells the two sides
# differ by up to 1.7e-16 A whatever reltol/abstol/gmin/pivtol are, because ngspice's branch
# currents are quantised (i(VVPB) = +4.163336342344e-17 = 0.75*2^-54 A in two states of a
# NAND2 whose p-bodies carry no current; KLU gives other, equally quantised values).  The
# gap grows with the cell (below), so the floor is per device finger.
# Measured: this bench's own decks, every input state, tt 1.8 V at 25 and 125 C, ngspice 45,
# cc48ac1, 2026-12-18 (`python -m crell.benches.sides_floor -j 2`, which reads the gap from the
# bench's printed currents before any gate; it gives the same figures).
# Worst |p - pg| over states (W), the worse of 25 and 125 C:
#   the kit's sky130_fd_sc_hd.spice      fingers   worst |p - pg|   per finger
#   inv_1                                   2       3.6e-17 W        1.8e-17 W
#   nand2_1                                 4       1.3e-16          3.4e-17
#   nand3_1                                 6       1.5e-16          2.5e-17
#   nand4_1                                 8       2.9e-16          3.6e-17
#   a221oi_1                               10       3.8e-16          3.8e-17
#   nand2_4                                16       1.1e-15          7.0e-17
#   inv_8                                  16       7.3e-16          4.6e-17
#   nand3_4                                24       6.1e-16          2.6e-17
#   nand4_4, nor4_4, inv_16                32       1.7e-15, 1.5e-15, 1.4e-15   5.4e-17 at most
#   a2111oi_4, a41oi_4                     40       4.5e-15, 4.7e-15            1.2e-16 at most
#   clkinv_16                              40       7.1e-15 (25 C, A=0, 8x the relative term)   1.8e-16
#   Crell's 20 cells of tests/cases and the 176 orders of tests/cases/orders, 2-12 fingers:
#   worst 5.2e-16 W (an XOR2 order), per finger 5.5e-17 W at most.
#   The kit's CDL (m=4 instances): nand2_4 16 fingers 4.9e-16 W, clkinv_16 40 fingers 8.4e-16 W
#   (fewer instances, smaller gaps: counting m in fingers errs wide).
# The worst per finger, 1.78e-16 W = 9.9e-17 A (clkinv_16), is the floor's basis.  The same
# floor serves reorder.same_op (the device bench's supply side against this bench's ground
# side: the same gaps, worst 9.9e-17 A per finger) and the mechanism split of
# crell.orders.score (the device currents against the supply side: worst 1.08e-16 A per
# finger where the relative term does not cover it, clkinv_16 at 25 C): 2 x the larger,
# 2.15e-16 A, rounded up to 2.2e-16 A.  A 2-finger cell's floor (4.4e-16 A) is below the
# former flat 5e-16 A; a 16-finger cell's (3.5e-15 A) holds the kit's nand2_4.
SIDES_REL = 1e-3
SIDES_ABS_PER_DEVICE = 2.2e-16     # A per device finger


@dataclass(frozen=True)
class StateLeakage:
    state: str
    power: float        # W, ground side: VDD * (i_vgnd + i_vnb); the value written
    power_supply: float     # W, supply side: -VDD * (i_vpwr + i_vpb); agrees with power
    i_vpwr: float       # A, as ngspice gives it (negative = drawn from the supply)
    i_vpb: float
    i_vgnd: float       # A, positive = flowing out of the cell into ground
    i_vnb: float
    v_out: float
    nodes: dict = field(default_factory=dict)     # V at every internal node (crell.benches.history)


class StateError(CrellError):
    """A state the bench rejects: `where` names cell, state and label (and deck if given)."""
    def __init__(self, where: str, why: str):
        super().__init__(f"{where}: {why}")
        self.where, self.why = where, why


def fingers(cell: Cell) -> int:
    """The cell's device fingers: each device instance counts its m."""
    return sum(d.m for d in cell.devices)


def sides_abs(cell: Cell) -> float:
    """The cell's absolute floor of current (A): SIDES_ABS_PER_DEVICE per device finger."""
    return SIDES_ABS_PER_DEVICE * fingers(cell)


def sides_limit(power: float, power_supply: float, vdd: float, cell: Cell) -> float:
    """How far the ground and supply sides may differ (W): see SIDES_REL, SIDES_ABS_PER_DEVICE."""
    return max(SIDES_REL * max(abs(power), abs(power_supply)), sides_abs(cell) * vdd)


def internal_nodes(cell: Cell) -> list[str]:
    """The cell's nodes that are not ports (their voltages are read in every state)."""
    return sorted({x for d in cell.devices for x in (d.d, d.g, d.s)} - set(cell.ports))


def sources(cell: Cell, levels: dict[str, float]) -> str:
    return "\n".join(f"VIN_{p} {p} 0 {levels.get(p, 0.0):g}" for p in cell.inputs)


def leakage_deck(cell: Cell, corner: Corner, models: str) -> str:
    state_t = template("leakage_state.sp")
    blocks = []
    for st in all_states(cell.inputs):
        alters = "\n".join(f"alter VIN_{p} dc={corner.vdd if b == '1' else 0:g}" for p, b in zip(cell.inputs, st))
        blocks.append(state_t.substitute(state=st, alters=alters, output=cell.output,
                                         nodes=" ".join(f"v(xdut.{n})" for n in internal_nodes(cell))))
    return template("leakage.sp").substitute(
        cell=cell.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", models=models, no_optran=NO_OPTRAN,
        subckt=cell.subckt(), pins=" ".join(cell.ports), sources=sources(cell, {}),
        output=cell.output, states="\n".join(blocks))


def state_values(segs: dict, st: str, where: str) -> dict[str, float]:
    """One state's printed values (`segs`: blocks_by's blocks): an error naming the state where
    ngspice never reached it, printed its own failure message, or wrote a line that cannot be read."""
    if st not in segs:
        raise StateError(where, "ngspice never reached this state")
    seg, first = segs[st]
    bad = failure(seg)
    if bad:
        raise StateError(where, f"operating point did not converge ({bad})")
    try:
        return printed(seg, first)
    except Unreadable as e:
        raise StateError(where, str(e)) from None


def parse_states(cell: Cell, corner: Corner, out: str, label: str, deck, states: list[str] | None = None,
                 nodes: bool = False) -> dict[str, StateLeakage]:
    """Read each state's currents out of ngspice's output (`@state` blocks, stderr merged in);
    check convergence, the output level and that supply and ground sides agree.  `states`
    defaults to every input state; `nodes`: every internal node's voltage must be there too
    (the bench's deck prints them).  Only ngspice's own failure message is a non-convergence;
    a value line that cannot be read, or a value not printed, is named as such.  Raises
    StateError; `deck` None leaves the deck unnamed (the caller names it)."""
    expect = truth_table(function(cell), cell.inputs)
    segs = blocks_by(out, "@state ")
    res = {}
    for st in states or all_states(cell.inputs):
        where = f"{cell.name} state {cell_state(cell, st)} ({label}" + (f", deck {deck})" if deck else ")")
        v = state_values(segs, st, where)
        vkey = f"v({cell.output.lower()})"
        nkeys = {n: f"v(xdut.{n.lower()})" for n in internal_nodes(cell)} if nodes else {}
        missing = [k for k in ("i(vvpwr)", "i(vvpb)", "i(vvgnd)", "i(vvnb)", vkey, *nkeys.values()) if k not in v]
        if missing:
            raise StateError(where, f"ngspice printed no value for {', '.join(missing)} and no failure message")
        vout, want = v[vkey], corner.vdd if expect[st] else 0.0
        if not abs(vout - want) <= FULL_LEVEL * corner.vdd:       # not a number fails
            raise StateError(where, f"output {cell.output} = {vout:.4g} V is not a full logic "
                                    f"{int(expect[st])} (want {want:g} V within {FULL_LEVEL:.0%} of VDD)")
        p = -corner.vdd * (v["i(vvpwr)"] + v["i(vvpb)"])
        pg = corner.vdd * (v["i(vvgnd)"] + v["i(vvnb)"])
        lim = sides_limit(p, pg, corner.vdd, cell)
        # not a number fails; so does an infinite side (its limit would be infinite too)
        if not (math.isfinite(p) and math.isfinite(pg) and abs(p - pg) <= lim):
            raise StateError(where, f"supply side {p:.6g} W and ground side {pg:.6g} W disagree by "
                                    f"{abs(p - pg):.3g} W (limit {lim:.3g} W: {SIDES_REL:g} relative or "
                                    f"{SIDES_ABS_PER_DEVICE:g} A x {fingers(cell)} device fingers x VDD)")
        res[st] = StateLeakage(st, pg, p, v["i(vvpwr)"], v["i(vvpb)"], v["i(vvgnd)"], v["i(vvnb)"], vout,
                               {n: v[k] for n, k in nkeys.items()})
    return res


def cell_state(cell: Cell, st: str) -> str:
    return " ".join(f"{p}={b}" for p, b in zip(cell.inputs, st))


def measure_leakage(cell: Cell, corner: Corner, models: str) -> dict[str, StateLeakage]:
    return measure_leakage_run(cell, corner, models)[0]


def measure_leakage_run(cell: Cell, corner: Corner, models: str) -> tuple[dict[str, StateLeakage], Run]:
    """measure_leakage, with the run (its cost).  Pool-friendly."""
    deck = leakage_deck(cell, corner, models)
    label = f"leakage {corner.name}"
    r = run(deck, f"{cell.name} {label}", check=False)
    head = r.out.split("@state ", 1)[0]
    if failure(head) or (r.rc != 0 and "@state " not in r.out):     # before the first state: a model, a
        why = f"ngspice exited {r.rc}: " if r.rc else "ngspice failed before the first state: "  # subckt, a formula
        raise keep_failed(r, f"{cell.name} {label}", why + error_line(head))
    try:
        got = parse_states(cell, corner, r.out, label, None, nodes=True)
    except StateError as e:     # a rejected run leaves the cache; the error names the kept deck (and the
        if r.rc != 0 and "never reached" in e.why:          # exit status where ngspice stopped short)
            raise keep_failed(r, e.where, f"ngspice exited {r.rc} before this state: {error_line(r.out)}") from e
        raise keep_failed(r, e.where, e.why) from e
    r.raise_on_exit(f"{cell.name} {label}")
    return got, r
