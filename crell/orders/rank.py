"""Rank a cell's stack orders by measured leakage, with their delay cost (`crell reorder`).

For one reference cell at one corner, every legal order has its leakage in every input
state (the leakage bench, as written into its Liberty) and its delay on every arc at the
stated points (OpenSTA's report_dcalc on its Liberty).  From these alone:

- each order's mean leakage, weighted by the input-state probabilities (uniform unless the
  user gives them; 'Transistor and pin reordering', Sec. 2.2: leakage is state-dependent), and the least-leaky order;
- its saving against the most leaky order and against the reference (the user's netlist);
- the least-leaky order per state;
- its delay cost on a fixed path (`path_point`): the largest change, in %, of any arc's path
  delay (driver, the cell, the next stage, in OpenSTA from the Liberty) against the reference
  order's, so a pin capacitance that grows slows the driver and counts; beside it the table
  cost: the largest change of any arc's own table delay (cell_rise or cell_fall of any timing
  group) at each stated point;
- the trade-off: every order's mean leakage against its worst arc delay, and which orders
  are on the Pareto front (no other order leaks less without being slower, or is faster
  without leaking more; leakages within TIE count as equal), and the least-leaky order
  that costs no delay on any arc.

Orders whose mean leakage is within TIE of the least are a tie: the bench cannot tell them
apart (its values agree with direct full-library runs within 5e-6, the family's worst; see
tests/test_family.py), and no sign-off engineer would trade delay for 0.01 %.

The order to build, within the user's budget: of the orders whose path cost is at most
`max_delay_cost` and whose saving against the reference is at least `min_saving` (and more
than TIE), the least leaky; of those tied with it (TIE), the one of least path cost, then
the name.  Where none qualifies: keep the reference, with the reason, and the best saving
there was at any cost (`best_any`: the least-leaky order, a tied reference first, then the
least path cost) with what it would cost.  Across corners (`across_corners`): one order that
qualifies at every corner (the largest smallest saving over the corners), else the
reference, with each corner's reason.  Per state: the least-leaky order unless the
reference is tied with it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..benches import timing

TIE = 1e-4          # relative: orders this close to the least-leaky one are a tie


def least_of(values: dict[str, float], tie: float = TIE) -> str:
    """The least of named values, ties to the name: of those within `tie` (relative) of the
    smallest, the first name.  Mirror orders leak alike to within 1e-5, which the benches do
    not resolve alike (the device bench and the characterisation differ there), so the name
    and not the 6th digit decides between them."""
    lo = min(values.values())
    return min(n for n, v in values.items() if v <= lo * (1 + tie))
MAX_DELAY_COST = 0.0    # default budget: no arc's path delay may grow (crell reorder --max-delay-cost)
MIN_SAVING = 0.01       # default floor: 1 % of the reference's mean leakage (--min-saving; README)
POINTS = ("mid", "max_load")    # the stated points: the grid's middle, and its largest load


def stated_points(slews=None, loads=None) -> dict[str, tuple[float, float]]:
    """The points (input slew s, load F) where the delay cost is stated, 4 digits: the grid's
    middle (geometric, off the grid: OpenSTA interpolates) and its largest load at the
    middle slew."""
    slews, loads = list(slews or timing.SLEWS), list(loads or timing.LOADS)
    s = float(f"{math.sqrt(slews[0] * slews[-1]):.4g}")
    return {"mid": (s, float(f"{math.sqrt(loads[0] * loads[-1]):.4g}")), "max_load": (s, loads[-1])}


PATH_INVERTER = "crell_inv"     # the path's driver and next stage: Crell's own inverter (crell.netlist.cases)


def path_point(slews=None, loads=None) -> tuple[float, float]:
    """The fixed path the delay cost is measured on: (the input slew at the driver's input, s;
    the load on the next stage's output, F): the grid's middle, as `stated_points()['mid']`.
    The path: port in -> PATH_INVERTER (the driver) -> the cell's pin -> the cell's output ->
    PATH_INVERTER (the next stage) -> port out, with that load; the cell's other inputs on
    ports of their own."""
    return stated_points(slews, loads)["mid"]


@dataclass
class OrderResult:
    """One order at one corner: what was measured."""
    name: str
    netlist: str                    # the order's netlist, as written
    reference: bool                 # the user's own order
    leakage: dict[str, float]       # state bits -> W
    delays: dict[str, dict[str, float]] = field(default_factory=dict)   # point -> arc -> s
    paths: dict[str, float] | None = None      # arc -> path delay (s) on the fixed path; None: not measured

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


def path_cost(order: OrderResult, ref: OrderResult) -> tuple[float, str]:
    """The largest relative change of any arc's path delay against the reference's (positive:
    slower), and that arc.  Both must have the same arcs; paths not measured are an error."""
    for o in (order, ref):
        if not o.paths:
            raise ValueError(f"{o.name}: no path delays measured: its delay cost cannot be judged")
    a, b = order.paths, ref.paths
    if set(a) != set(b):
        raise ValueError(f"{order.name} and {ref.name} have different path arcs: {sorted(set(a) ^ set(b))}")
    changes = {k: (a[k] - b[k]) / abs(b[k]) for k in b}
    k = max(changes, key=lambda x: (changes[x], x))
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
    max_delay_cost: float = MAX_DELAY_COST      # fraction
    min_saving: float = MIN_SAVING              # fraction of the reference's mean

    def __post_init__(self):
        refs = [o for o in self.orders if o.reference]
        if len(refs) != 1:
            raise ValueError(f"{self.reference}: {len(refs)} reference orders, want 1")
        self.ref = refs[0]
        self.by_name = {o.name: o for o in self.orders}
        self.means = {o.name: o.mean(self.weights) for o in self.orders}
        self.least = self.by_name[least_of(self.means)]
        self.most = max(self.orders, key=lambda o: (self.means[o.name], o.name))
        top = self.means[self.least.name]
        self.ties = sorted(n for n, m in self.means.items() if n != self.least.name and m <= top * (1 + TIE))
        self.costs = {o.name: {p: delay_cost(o, self.ref, p) for p in POINTS} for o in self.orders}
        self.path_costs = {o.name: path_cost(o, self.ref) for o in self.orders}
        pc = lambda o: self.path_costs[o.name][0]
        # the best saving at any cost: the least leaky, a tied reference first, then the least path cost
        self.best_any = min([self.least] + [self.by_name[n] for n in self.ties], key=lambda o: (not o.reference, pc(o), o.name))
        ok = [o for o in self.orders if self.qualifies(o.name)]
        if ok:
            top = min(self.means[o.name] for o in ok)
            self.build = min((o for o in ok if self.means[o.name] <= top * (1 + TIE)), key=lambda o: (pc(o), o.name))
        else:
            self.build = self.ref
        six = lambda v: float(f"{v:.6g}")
        # the front on 6 digits: NAND3's nABC and nBAC, mirror images, differ by 1e-15 s at
        # 25 C, below what the bench resolves
        self.front = {p: pareto({o.name: (six(self.means[o.name]), six(o.worst_delay(p))) for o in self.orders}, TIE)
                      for p in POINTS}

    def qualifies(self, name: str) -> bool:
        """Within the budget and above the floor: not the reference, a path cost at most
        max_delay_cost, a saving against the reference at least min_saving and above TIE."""
        return self.saves(name) and self.path_costs[name][0] <= self.max_delay_cost

    def saves(self, name: str) -> bool:
        """Above the floor: not the reference, a saving against it at least min_saving and above TIE."""
        if name == self.ref.name:
            return False
        f = self.saving(self.ref, self.by_name[name])[1]
        return f >= self.min_saving and f > TIE

    def reason(self) -> str | None:
        """Why the reference is kept (None when another order is built)."""
        if self.build is not self.ref:
            return None
        best = self.best_any
        if best is self.ref:
            return "the reference leaks least"
        f, cost = self.saving(self.ref, best)[1], self.path_costs[best.name][0]
        savers = [o for o in self.orders if self.saves(o.name)]
        if not savers:
            return (f"no order saves {self.min_saving:.1%} (the best, {best.name}, saves {f:.2%} at a path "
                    f"cost of {cost:+.1%})")
        cheapest = min(savers, key=lambda o: (self.path_costs[o.name][0], o.name))
        return (f"every order saving {self.min_saving:.1%} costs more than {self.max_delay_cost:+.1%} on the path "
                f"(the least: {cheapest.name}, {self.path_costs[cheapest.name][0]:+.1%} on "
                f"{self.path_costs[cheapest.name][1]}); the best saving, {f:.2%} by {best.name}, costs {cost:+.1%}")

    def saving(self, against: OrderResult, order: OrderResult | None = None) -> tuple[float, float]:
        """(W, fraction) that `order` (default: the order to build) saves against `against`."""
        order = order or self.build
        if not self.means[against.name] > 0:
            raise ValueError(f"{against.name}: mean leakage {self.means[against.name]!r} W: not a measured leakage")
        w = self.means[against.name] - self.means[order.name]
        return w, w / self.means[against.name]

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


def across_corners(rankings: dict[str, Ranking]) -> dict:
    """One order for every corner given (`rankings`: corner name -> the cell's Ranking there):
    of the orders that qualify at every corner, the one whose smallest saving over the corners
    is largest (then the least largest path cost, then the name); else the reference.
    Returns {"build", "reasons": {corner: why the reference is kept there, or why the
    corner's own answer does not hold at every corner}}."""
    rks = list(rankings.values())
    if not rks:
        raise ValueError("no corner to choose an order across")
    ref = rks[0].ref.name
    names = [o.name for o in rks[0].orders]
    ok = [n for n in names if all(rk.qualifies(n) for rk in rks)]
    if ok:
        key = lambda n: (-min(rk.saving(rk.ref, rk.by_name[n])[1] for rk in rks),
                         max(rk.path_costs[n][0] for rk in rks), n)
        return {"build": min(ok, key=key), "reasons": {}}
    reasons = {}
    for c, rk in rankings.items():
        if rk.build is rk.ref:
            reasons[c] = rk.reason()
        else:
            fails = [d for d, other in rankings.items() if not other.qualifies(rk.build.name)]
            reasons[c] = f"its answer {rk.build.name} is not within the budget and floor at {', '.join(fails)}"
    return {"build": ref, "reasons": reasons}
