"""Rank a cell's stack orders by measured leakage, with their delay cost (`crell reorder`).

For one reference cell at one corner, every legal order has its leakage in every input
state (the leakage bench, as written into its Liberty) and its delay on every arc at the
stated points (OpenSTA's report_dcalc on its Liberty).  From these alone:

- each order's mean leakage, weighted by the input-state probabilities (uniform unless the
  user gives them; 'Transistor and pin reordering', Sec. 2.2: leakage is state-dependent), and the least-leaky order;
- its saving against the most leaky order and against the reference (the user's netlist);
- the least-leaky order per state;
- its delay cost: the largest change, in %, of any arc's delay (cell_rise or cell_fall of
  any timing group) against the reference order's, at each stated point;
- the trade-off: every order's mean leakage against its worst arc delay, and which orders
  are on the Pareto front (no other order leaks less without being slower, or is faster
  without leaking more; leakages within TIE count as equal), and the least-leaky order
  that costs no delay on any arc.

Orders whose mean leakage is within TIE of the least are a tie: the bench cannot tell them
apart (its values agree with direct full-library runs within 5e-6, the family's worst; see
tests/test_family.py), and no sign-off engineer would trade delay for 0.01 %.  The order
to build is the tied order with the smallest delay cost (the largest over both stated
points; on equal cost the reference, then the name): the reference itself when it is tied,
unless a tied order is faster on every arc (a negative delay cost).  Per state: the least-leaky
order unless the reference is tied with it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..benches import timing

TIE = 1e-4          # relative: orders this close to the least-leaky one are a tie
POINTS = ("mid", "max_load")    # the stated points: the grid's middle, and its largest load


def stated_points(slews=None, loads=None) -> dict[str, tuple[float, float]]:
    """The points (input slew s, load F) where the delay cost is stated, 4 digits: the grid's
    middle (geometric, off the grid: OpenSTA interpolates) and its largest load at the
    middle slew."""
    slews, loads = list(slews or timing.SLEWS), list(loads or timing.LOADS)
    s = float(f"{math.sqrt(slews[0] * slews[-1]):.4g}")
    return {"mid": (s, float(f"{math.sqrt(loads[0] * loads[-1]):.4g}")), "max_load": (s, loads[-1])}


@dataclass
class OrderResult:
    """One order at one corner: what was measured."""
    name: str
    netlist: str                    # the order's netlist, as written
    reference: bool                 # the user's own order
    leakage: dict[str, float]       # state bits -> W
    delays: dict[str, dict[str, float]] = field(default_factory=dict)   # point -> arc -> s

    def mean(self, weights: dict[str, float]) -> float:
        return sum(weights[st] * self.leakage[st] for st in weights)

    def worst_delay(self, point: str) -> float:
        """The largest delay (s) of any arc at `point`."""
        return max(self.delays[point].values())

    def worst_arc(self, point: str) -> str:
        """The arc with the largest delay at `point`."""
        d = self.delays[point]
        return max(d, key=d.get)


def arc_key(pin: str, sense: str, table: str) -> str:
    """An arc's delay as named in the findings: 'A negative_unate cell_fall'."""
    return f"{pin} {sense} {table}"


def delay_cost(order: OrderResult, ref: OrderResult, point: str) -> tuple[float, str]:
    """The largest relative change of any arc's delay against the reference's at `point`
    (positive: slower), and that arc.  Both must have the same arcs."""
    a, b = order.delays[point], ref.delays[point]
    if set(a) != set(b):
        raise ValueError(f"{order.name} and {ref.name} have different arcs: {sorted(set(a) ^ set(b))}")
    changes = {k: (a[k] - b[k]) / abs(b[k]) for k in b}
    k = max(changes, key=changes.get)
    return changes[k], k


def pareto(points: dict[str, tuple[float, float]], tie: float = 0.0) -> set[str]:
    """Names whose (leakage, delay) no other point dominates: as fast or faster and leaking
    no more, better in one.  Leakages within `tie` (relative) count as equal, so of orders
    that leak the same the fastest dominates.  Never empty: the fastest of the least-leaky
    fastest orders is never dominated."""
    def dominates(a, b):
        (l2, d2), (l, d) = a, b
        return d2 <= d and l2 <= l * (1 + tie) and (d2 < d or l2 < l * (1 - tie))
    return {n for n, p in points.items() if not any(dominates(q, p) for m, q in points.items() if m != n)}


@dataclass
class Ranking:
    """The orders of one reference cell at one corner, ranked."""
    reference: str
    orders: list[OrderResult]
    weights: dict[str, float]

    def __post_init__(self):
        refs = [o for o in self.orders if o.reference]
        if len(refs) != 1:
            raise ValueError(f"{self.reference}: {len(refs)} reference orders, want 1")
        self.ref = refs[0]
        self.by_name = {o.name: o for o in self.orders}
        self.means = {o.name: o.mean(self.weights) for o in self.orders}
        self.least = min(self.orders, key=lambda o: (self.means[o.name], o.name))
        self.most = max(self.orders, key=lambda o: (self.means[o.name], o.name))
        top = self.means[self.least.name]
        self.ties = sorted(n for n, m in self.means.items() if n != self.least.name and m <= top * (1 + TIE))
        self.costs = {o.name: {p: delay_cost(o, self.ref, p) for p in POINTS} for o in self.orders}
        self.build = min([self.least] + [self.by_name[n] for n in self.ties],
                         key=lambda o: (max(self.costs[o.name][p][0] for p in POINTS), not o.reference, o.name))
        self.front = {p: pareto({o.name: (self.means[o.name], o.worst_delay(p)) for o in self.orders}, TIE)
                      for p in POINTS}
        free = [o for o in self.orders if all(self.costs[o.name][p][0] <= 0 for p in POINTS)]
        self.best_free = min(free, key=lambda o: (self.means[o.name], o.name))   # the reference is free
        if self.means[self.ref.name] <= self.means[self.best_free.name] * (1 + TIE):
            self.best_free = self.ref

    def saving(self, against: OrderResult, order: OrderResult | None = None) -> tuple[float, float]:
        """(W, fraction) that `order` (default: the order to build) saves against `against`."""
        order = order or self.build
        w = self.means[against.name] - self.means[order.name]
        return w, (w / self.means[against.name] if self.means[against.name] else 0.0)

    def per_state(self) -> dict[str, dict]:
        """For each state: the least-leaky order (the reference if tied with it), its leakage,
        the reference's and the worst's."""
        out = {}
        for st in self.weights:
            best = min(self.orders, key=lambda o: (o.leakage[st], o.name))
            if self.ref.leakage[st] <= best.leakage[st] * (1 + TIE):
                best = self.ref
            worst = max(o.leakage[st] for o in self.orders)
            ref = self.ref.leakage[st]
            out[st] = {"best": best.name, "leakage": best.leakage[st], "reference": ref, "worst": worst,
                       "saving_vs_reference": (ref - best.leakage[st]) / ref if ref else 0.0}
        return out
