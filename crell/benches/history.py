"""Entry histories: which edges of a timing group depend on how their start state was entered.

Every measured edge of the timing bench starts from its own operating point, so every
internal node starts settled.  In use, a node that every device leaves off keeps, for about
a millisecond, the charge that the edge which entered the state left on it; where a device
next to it turns on during the measured edge, that charge is shared with the switching
nodes and moves the delay and the slew (in `crell_xor2`, A at the output of both stacks,
node n2 in state A=1 B=1 holds 1.06 V after A rose and -0.2 V after B rose).

Decided from the operating points the leakage bench already runs (every input state): a
device is on when its gate sits on the conducting side of VDD/2 (the gates of a static CMOS
cell are inputs or stage outputs, all at full levels there).  A node is

- floating in a state: an internal node (no port, no stage output) every device of which
  is off;
- weak in a state: an internal node that some device connects, whose level is not within
  FULL of a rail: it is held only through a device that passes a level a threshold short
  of its rail, so its level too depends on how long ago, and how, the state was entered.

An edge needs entry histories (crell.benches.timing runs one per input: the neighbouring
state with that input at its other level, then that input's edge, then the measured edge)
when its start state has a floating node that a device connects at its end state, or a weak
node.  Measured over every edge of the family sample (28 orders) at the seven off-grid
check points (python -m crell.reports.histories, reports/histories.md): at 25 C an entry put
a table up to 10.7 % above its settled start through floating nodes (XOR2), up to 11.6 %
through weak nodes (AOI221, mixed threshold; NAND3 8.8 %, NOR3 7.8 %, OAI311 10.4 %); through
nodes floating during the whole edge, which share no charge with it, at most 0.12 % (0.5 ps)
at 25 C and 0.39 % (0.1 ps) at 125 C, within the bench's own 0.5 %.
"""
from __future__ import annotations

from ..netlist.parse import SUPPLIES, Cell
from ..netlist.topology import stages
from ..states.steady import FULL


def inner_nodes(cell: Cell) -> list[str]:
    """Channel nodes that are neither ports nor a stage's output: the nodes inside stacks."""
    driven = {s.node for s in stages(cell)}
    return sorted({x for d in cell.devices for x in (d.d, d.s)} - set(SUPPLIES) - set(cell.ports) - driven)


def _on(cell: Cell, d, nodes: dict[str, float], vdd: float) -> bool:
    v = {**nodes, "VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}[d.g]
    return v > vdd / 2 if d.polarity == "n" else v < vdd / 2


def floating(cell: Cell, nodes: dict[str, float], vdd: float) -> set[str]:
    """Inner nodes every device of which is off at this operating point (`nodes`: V at every
    input and internal node)."""
    return {n for n in inner_nodes(cell)
            if not any(_on(cell, d, nodes, vdd) for d in cell.devices if n in (d.d, d.s))}


def weak(cell: Cell, nodes: dict[str, float], vdd: float) -> set[str]:
    """Inner nodes some device connects whose level is not within FULL of a rail."""
    out = set()
    for n in set(inner_nodes(cell)) - floating(cell, nodes, vdd):
        if min(abs(nodes[n]), abs(vdd - nodes[n])) > FULL * vdd:
            out.add(n)
    return out


def connected(cell: Cell, node: str, nodes: dict[str, float], vdd: float) -> bool:
    """Whether some device next to `node` is on at this operating point."""
    return any(_on(cell, d, nodes, vdd) for d in cell.devices if node in (d.d, d.s))


def levels(cell: Cell, state: str, op, vdd: float) -> dict[str, float]:
    """Every input's and internal node's voltage in `state` (bits in the cell's input order;
    `op` its operating point from the leakage bench, crell.benches.leakage.StateLeakage)."""
    return {**{p: vdd * int(b) for p, b in zip(cell.inputs, state)}, **op.nodes}


def _states(cell: Cell, arc, side, edge: str) -> tuple[str, str]:
    """The pin's `edge`'s start and end states (bits in the cell's input order)."""
    start = {**dict(side), arc.pin: int(edge == "fall")}
    end = {**start, arc.pin: 1 - start[arc.pin]}
    return tuple("".join(str(v[p]) for p in cell.inputs) for v in (start, end))


def kinds(cell: Cell, arc, side, edge: str, ops: dict, vdd: float) -> dict[str, set[str]]:
    """The inner nodes at the edge's start state that history can move, by kind:
    'floating' (connected at the end state), 'isolated' (floating at both ends), 'weak'."""
    s, e = _states(cell, arc, side, edge)
    ns, ne = levels(cell, s, ops[s], vdd), levels(cell, e, ops[e], vdd)
    fl = floating(cell, ns, vdd)
    return {"floating": {n for n in fl if connected(cell, n, ne, vdd)},
            "isolated": {n for n in fl if not connected(cell, n, ne, vdd)},
            "weak": weak(cell, ns, vdd)}


NEEDS = ("floating", "weak")       # the kinds of node that give an edge entry histories


def entries(cell: Cell, arc, side, ops: dict, vdd: float) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(rise, fall) of the pin in side state `side`: the inputs whose edge enters each edge's
    start state (every input: each differs in one neighbouring state), for an edge with a
    node of a kind in NEEDS; () for an edge without one."""
    out = []
    for edge in ("rise", "fall"):
        k = kinds(cell, arc, side, edge, ops, vdd)
        out.append(tuple(cell.inputs) if any(k[x] for x in NEEDS) else ())
    return tuple(out)
