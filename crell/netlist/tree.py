"""A stage's pull-down or pull-up network as a series-parallel tree, and its stack orders.

A network between the stage's output and its rail reduces by merging parallel devices and
series pairs; the tree keeps the devices and the order of every series chain from the
output to the rail.  crell.netlist.topology reads the function from it (series = AND,
parallel = OR); crell.orders.write writes its orders.  A stack
order ('Transistor and pin reordering', Sec. 3, Fig. 3) is one permutation of the elements of every series chain, at
every nesting level; a parallel group moves as one block and the order of parallel
branches is not an order ('Transistor and pin reordering', Sec. 4: blocks and bindings).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..errors import CrellError
from .parse import Device


@dataclass(frozen=True)
class Leaf:
    device: Device

    def devices(self) -> list[Device]:
        return [self.device]


@dataclass(frozen=True)
class Series:
    items: tuple            # from the output side to the rail side

    def devices(self) -> list[Device]:
        return [d for x in self.items for d in x.devices()]


@dataclass(frozen=True)
class Parallel:
    items: tuple            # canonical order (see _key): branch order is not an order

    def devices(self) -> list[Device]:
        return [d for x in self.items for d in x.devices()]


def _key(t) -> tuple:
    """Canonical position of a parallel branch: its device names, sorted."""
    return tuple(sorted(d.name for d in t.devices()))


def series(*items):
    flat = []
    for x in items:
        flat.extend(x.items if isinstance(x, Series) else (x,))
    return flat[0] if len(flat) == 1 else Series(tuple(flat))


def parallel(*items):
    flat = []
    for x in items:
        flat.extend(x.items if isinstance(x, Parallel) else (x,))
    return flat[0] if len(flat) == 1 else Parallel(tuple(sorted(flat, key=_key)))


def reverse(t):
    """The same network seen from its other end."""
    if isinstance(t, Series):
        return Series(tuple(reverse(x) for x in reversed(t.items)))
    if isinstance(t, Parallel):
        return Parallel(tuple(reverse(x) for x in t.items))
    return t


def network(devices: list[Device], top: str, rail: str, where: str):
    """The tree of `devices` from node `top` to `rail`; a bridge or a dead end is an error."""
    edges = [(d.d, d.s, Leaf(d)) for d in devices]          # (a, b, tree oriented a -> b)
    for d in devices:
        if d.d == d.s:
            raise CrellError(f"{d_where(where, d)}: device {d.name} has drain and source on one node; not supported")
    while True:
        # parallel: every edge on the same pair of nodes, oriented alike
        groups: dict[frozenset, list] = {}
        for a, b, t in edges:
            groups.setdefault(frozenset((a, b)), []).append((a, b, t))
        merged = []
        for k, es in groups.items():
            a, b = es[0][0], es[0][1]
            merged.append((a, b, parallel(*(t if x == a else reverse(t) for x, _, t in es))))
        changed = len(merged) < len(edges)
        edges = merged
        # series: an inner node on exactly two edges
        deg: dict[str, list[int]] = {}
        for i, (a, b, _) in enumerate(edges):
            deg.setdefault(a, []).append(i)
            deg.setdefault(b, []).append(i)
        for node, idx in deg.items():
            if node in (top, rail):
                continue
            if len(idx) == 1:
                dead = edges[idx[0]][2].devices()[0]
                raise CrellError(f"{d_where(where, dead)}: device {dead.name} ends at node {node}, which leads "
                                 "nowhere; not supported")
            if len(idx) == 2:
                (a1, b1, t1), (a2, b2, t2) = edges[idx[0]], edges[idx[1]]
                t1, o1 = (t1, a1) if b1 == node else (reverse(t1), b1)      # o1 -> node
                t2, o2 = (t2, b2) if a2 == node else (reverse(t2), a2)      # node -> o2
                edges = [e for i, e in enumerate(edges) if i not in idx] + [(o1, o2, series(t1, t2))]
                changed = True
                break
        if not changed:
            break
    if len(edges) == 1 and {edges[0][0], edges[0][1]} == {top, rail}:
        a, _, t = edges[0]
        return t if a == top else reverse(t)
    raise CrellError(f"{where}: network from {top} to {rail} is not series-parallel (a bridge); not supported")


def d_where(where: str, d: Device) -> str:
    """'file:line' of the device (the cell's `where` is 'file:line (cell)')."""
    return f"{where.split(':')[0]}:{d.line}"


def orders(t) -> list:
    """Every stack order of the tree: every permutation of every series chain's elements, at
    every nesting level, times the orders of the elements themselves."""
    if isinstance(t, Leaf):
        return [t]
    if isinstance(t, Parallel):
        return [Parallel(c) for c in itertools.product(*(orders(x) for x in t.items))]
    out = []
    for perm in itertools.permutations(t.items):
        out.extend(Series(c) for c in itertools.product(*(orders(x) for x in perm)))
    return out


def signature(t) -> tuple:
    """What the tree is electrically: devices by gate, model and parameters (not by name)."""
    if isinstance(t, Leaf):
        d = t.device
        return ("D", d.g, d.b, d.model, tuple(sorted(d.params.items())))
    if isinstance(t, Series):
        return ("S",) + tuple(signature(x) for x in t.items)
    return ("P",) + tuple(sorted(signature(x) for x in t.items))


def text(t, top: str | None = None, rail: str | None = None) -> str:
    """'Y-(B|C)-A-VGND': the network from the output to the rail, by gate names."""
    def walk(x, inner: bool) -> str:
        if isinstance(x, Leaf):
            return x.device.g
        if isinstance(x, Series):
            s = "-".join(walk(y, True) for y in x.items)
            return f"({s})" if inner else s
        return "(" + "|".join(walk(y, True) for y in x.items) + ")"
    body = walk(t, False)
    if top is None:
        return body
    if isinstance(t, Parallel) or isinstance(t, Leaf):
        return f"{top}-{body}-{rail}"
    return f"{top}-{body}-{rail}"


def gates(t) -> list[str]:
    """The gates from the output to the rail (parallel branches in canonical order)."""
    return [d.g for d in t.devices()]
