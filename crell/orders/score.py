"""Why an order leaks less: every device's steady state, the block bindings, and each rule's
pick scored against the measured leakage of every order ('Transistor and pin reordering', Sec. 2-4, on this kit).

Per reference cell, corner and input state:
- every device of every order classified (crell.states.steady) from the device bench's .op
  (crell.benches.devices), and the state's leakage split by mechanism: the off networks'
  channel current into their rails (subthreshold), their junction and GIDL currents, and
  every gate current (KCL: these sum to the cell's leakage within SPLIT_REL or the bench's
  floor sides_abs (per device finger), else an error: a current the split misses);
- each rule's orders (those that follow it in the state: crell.orders.rules) against the
  least-leaky order: a hit when the rule's worst order leaks within HIT of the least, and
  its excess.  States where every order leaks within HIT of the least cannot tell rules
  apart and are counted, not scored;
- for a miss, the mechanism: the one whose current grew most from the least-leaky order to
  the rule's worst.

Per cell and corner, each rule's pick of the order to build: the orders that follow it in
the largest share of the reference's mean leakage (state probability x the reference's
leakage in the state: the rule has no magnitudes of its own), scored against the order
`crell reorder` builds (the least mean leakage) in the same way.

The kit's rule is formed, not assumed: for each temperature and network device, the member
of the `placed` family (crell.orders.rules.PLACEMENTS) that hits most states of the TRAINING
functions (then: the least mean excess, then the member closest to Algorithm 3 of 'Transistor
and pin reordering', Sec. 4.3); it is scored on the others.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from ..errors import CrellError
from ..benches.leakage import sides_abs
from ..netlist import tree
from ..netlist.cases import NFET, PFET, PFET_HVT
from ..netlist.parse import Cell
from ..netlist.topology import function
from ..states.steady import classify
from . import rules as R
from .blocks import bindings, chains, conducts, on
from .rank import least_of
from .write import networks

SPLIT_REL = 1e-3    # the mechanisms must sum to the supply current within this, or the bench's sides_abs(cell)
HIT = 5e-3          # a rule's order within 0.5 % of the least-leaky order's leakage is a hit
# the kit's rule is formed on these functions (both flavours) and scored on the others
TRAINING = ("!(A&B&C)", "!(A|B|C)", "!(A&(B|C))")
MECHANISMS = ("channel", "junction", "gidl", "gate")
SHORT = {"SLEAST": "LEAST", "SGATE": "GATE", "SSUB1": "SUB1", "SSUB2": "SUB2", "SLG": "LG", "SRG": "RG", "none": "none"}

# The kit's rule as formed on the family (reports/findings.json, `kit_rule`; tests hold the two
# equal): per temperature and network device, the `placed` member chosen.  Everywhere it is
# Algorithm 3 with Algorithm 2's n asked of the total leakage, except that at 125 C the
# nfet_01v8 and pfet_01v8_hvt networks want their CBs at the rail: junction leakage at nodes a
# CB lifts to a weak level outgrows what the CBs-above-NCBs placement of 'Transistor and pin
# reordering' (Sec. 4.3, Algorithm 3 step 2) saves in subthreshold current
# (the standard-threshold pfet's subthreshold current stays larger than its junctions').
_ALG3_TOTAL, _RAIL = R.Placement("output", "alg2", "alg1"), R.Placement("rail", "alg2", "alg1")
FROZEN = {25.0: {NFET: _ALG3_TOTAL, PFET: _ALG3_TOTAL, PFET_HVT: _ALG3_TOTAL},
          125.0: {NFET: _RAIL, PFET: _ALG3_TOTAL, PFET_HVT: _RAIL}}


def frozen_kit_rule(temp: float) -> dict:
    """The kit's rule at `temp`: the formed one at the nearest temperature it was formed at."""
    return FROZEN[min(FROZEN, key=lambda t: (abs(t - temp), t))]


def paper_rules(n_kit: dict[str, object], n_total: dict[str, object]) -> list[R.Rule]:
    """The rules of 'Transistor and pin reordering': the earlier input and transistor reordering
    rule's bindings (the one its Sec. 4.3 cites as step 2 of Algorithm 3), Algorithm 3 with its
    n = 3 (Sec. 4.2, on the paper's process),
    Algorithm 3 with n measured on this kit (`n_kit`: device model -> n or None), and
    Algorithm 3 with n asked of the total leakage (`n_total`: the m from which the IRG order
    leaks less in total; crell.benches.switchover)."""
    models = sorted(n_kit)
    return [
        R.Rule("bindings", "all CBs on the output side of the NCBs (the earlier input and transistor reordering rule that 'Transistor and pin reordering' cites, Sec. 4.3: Algorithm 3 step 2)", "bindings"),
        R.Rule("alg3_n3", "Algorithm 3 with the paper's n = 3 ('Transistor and pin reordering', Sec. 4.3; "
               "n: Sec. 4.2, the paper's process)", "alg3",
               n=tuple((m, 3) for m in models)),
        R.Rule("alg3_kit", "Algorithm 3 with n measured on this kit ('Transistor and pin reordering', Sec. 4.2, Fig. 10; crell.benches.switchover)",
               "alg3", n=tuple(sorted(n_kit.items()))),
        R.Rule("alg3_total", "Algorithm 3, Algorithm 2's n asked of the total leakage: the m from which the IRG "
               "order leaks less in total on this kit (junction and GIDL in IRG's place)", "alg3",
               n=tuple(sorted(n_total.items()))),
    ]


def net_name(k: str) -> str:
    return {"n": "PDN", "p": "PUN"}.get(k, k.replace("sky130_fd_pr__", ""))


def kit_rule(choice: dict[str, R.Placement], n_total: dict[str, object]) -> R.Rule:
    """The kit's rule from `choice` (device model -> member).  A model it was not formed on
    falls back to its polarity's standard device (nfet_01v8, pfet_01v8)."""
    fall = {"n": choice.get(NFET), "p": choice.get(PFET)}
    placement = tuple(sorted(choice.items())) + tuple((k, v) for k, v in fall.items() if v)
    return R.Rule("kit", "formed on this kit: " + "; ".join(f"{net_name(k)}: {pl.name}" for k, pl in sorted(choice.items())),
                  "placed", n=tuple(sorted(n_total.items())), placement=placement)


def placed_rules(n_total: dict[str, object]) -> list[R.Rule]:
    return [R.Rule(f"placed {i}", pl.name, "placed", n=tuple(sorted(n_total.items())), placement=(("n", pl), ("p", pl)))
            for i, pl in enumerate(R.PLACEMENTS)]


@dataclass
class OrderStates:
    """One order of a cell at one corner: its netlist cell, leakage (W) per state and its
    device bench operating points per state."""
    cell: Cell
    reference: bool
    leakage: dict[str, float]
    ops: dict           # state -> crell.benches.devices.StateOp
    networks: list = field(default_factory=list)    # the cell's networks (crell.orders.write), found once
    _off: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        self.networks = self.networks or networks(self.cell)

    def off_chains(self, st: str, vdd: float) -> list[tuple[str, set, list]]:
        """The non-conducting chains of the off networks in `st`: (polarity, models, blocks),
        found once per state."""
        if st not in self._off:
            is_on = _is_on(self, st, vdd)
            self._off[st] = [(n.tree.devices()[0].polarity, {d.model for d in n.tree.devices()}, blocks)
                             for n in self.networks if not conducts(n.tree, is_on)
                             for _, blocks in chains(n.tree, is_on)]
        return self._off[st]


def _is_on(o: OrderStates, st: str, vdd: float):
    """Whether a device of order `o` conducts in `st`, from its gate's .op voltage."""
    op = o.ops[st]

    def is_on(d) -> bool:
        try:
            return on(d.polarity, op.nodes[d.g], vdd)
        except CrellError as e:
            raise CrellError(f"{o.cell.name} state {st}: device {d.name}: {e}") from None
    return is_on


def labels(o: OrderStates, st: str, vdd: float) -> dict[str, str]:
    """Device -> steady-state label ('SSUB1', 'SLG', ..., 'none') in state `st`."""
    op = o.ops[st]
    return {d.name: classify(x.polarity, x.vg, x.vd, x.vs, x.vb, vdd).label
            for d in o.cell.devices for x in (op.devices[d.name],)}


def mechanisms(o: OrderStates, st: str, vdd: float) -> dict[str, float]:
    """The state's leakage current (A) split by mechanism over the off networks, with the
    total drawn from the supply and the split's residual against it."""
    op = o.ops[st]
    is_on = _is_on(o, st, vdd)
    got = dict.fromkeys(MECHANISMS, 0.0)
    for net in o.networks:
        if conducts(net.tree, is_on):
            continue
        for d in net.tree.devices():
            x = op.devices[d.name]
            if net.rail in (d.d, d.s):
                got["channel"] += x.channel
            got["junction"] += x.junction
            got["gidl"] += x.gidl
    got["gate"] = sum(x.gate for x in op.devices.values())
    total = -(op.rails["VVPWR"] + op.rails["VVPB"])
    got["total"] = total
    gap = sum(got[k] for k in MECHANISMS) - total
    if not total > 0:           # not a leakage: a misread rail or a failed .op (not a number fails)
        raise CrellError(f"{o.cell.name} state {st}: the supply draws {total:.4g} A: not a measured leakage")
    got["residual"] = gap / total
    floor = sides_abs(o.cell)       # A: the bench's floor for this cell's device fingers
    if not abs(gap) <= max(SPLIT_REL * abs(total), floor):     # not a number fails
        raise CrellError(f"{o.cell.name} state {st}: the mechanisms sum to {total + gap:.4g} A, the supply gives "
                         f"{total:.4g} A (limit {SPLIT_REL:g} relative or {floor:.3g} A): a current is missing "
                         "from the split")
    return got


def follows(rule: R.Rule, o: OrderStates, st: str, vdd: float) -> bool:
    return all(R.sorted_by(rule, blocks, pol, models) for pol, models, blocks in o.off_chains(st, vdd))


def rule_text(rule: R.Rule, o: OrderStates, st: str, vdd: float) -> str:
    """The off networks as the rule builds them in `st` (from `o`'s order, ties as '~')."""
    is_on = _is_on(o, st, vdd)
    return "; ".join(f"{n.kind} {n.stage}-{R.sorted_text(rule, n.tree, is_on)}-{n.rail}"
                     for n in o.networks if not conducts(n.tree, is_on) and chains(n.tree, is_on))


def osn_bindings(o: OrderStates, st: str, vdd: float) -> list[str]:
    """The off networks' chains and their blocks, as they stand in order `o`."""
    is_on = _is_on(o, st, vdd)
    return [f"{n.kind} {n.stage}: {bindings(bl)}" for n in o.networks if not conducts(n.tree, is_on)
            for _, bl in chains(n.tree, is_on)]


def annotated(o: OrderStates, st: str, vdd: float) -> str:
    """The off networks of order `o` in `st` from the output, each device with its steady state:
    'PDN Y-A:LG-B:SUB1-C:LEAST-VGND'."""
    lab = labels(o, st, vdd)
    is_on = _is_on(o, st, vdd)

    def walk(x, inner: bool) -> str:
        if isinstance(x, tree.Leaf):
            return f"{x.device.g}:{SHORT[lab[x.device.name]]}"
        if isinstance(x, tree.Series):
            s = "-".join(walk(y, True) for y in x.items)
            return f"({s})" if inner else s
        return "(" + "|".join(walk(y, True) for y in x.items) + ")"
    return "; ".join(f"{n.kind} {n.stage}-{walk(n.tree, False)}-{n.rail}" for n in o.networks
                     if not conducts(n.tree, is_on))


def mechanism_of_miss(worst: OrderStates, best: OrderStates, st: str, vdd: float) -> dict:
    a, b = mechanisms(worst, st, vdd), mechanisms(best, st, vdd)
    grew = {k: a[k] - b[k] for k in MECHANISMS}
    k = max(grew, key=grew.get)
    return {"mechanism": k, "grew_A": {m: grew[m] for m in MECHANISMS}}


@dataclass
class StateScore:
    state: str
    scored: bool                    # False: every order within HIT of the least
    least: str                      # the least-leaky order
    spread: float                   # most / least - 1
    rules: dict = field(default_factory=dict)   # rule name -> {orders, hit, excess, worst, pick, miss}


def score_state(rules: list[R.Rule], orders: list[OrderStates], st: str, vdd: float, explain: bool = True) -> StateScore:
    leak = {o.cell.name: o.leakage[st] for o in orders}
    by = {o.cell.name: o for o in orders}
    bad = sorted(n for n, v in leak.items() if not v > 0)     # 0, below 0 or NaN: no excess relative to it
    if bad:
        raise CrellError(f"cell {bad[0]} state {st}: leakage {leak[bad[0]]:g} W is not a measured (positive) "
                         f"leakage{f' (and {len(bad) - 1} other orders)' if len(bad) > 1 else ''}")
    least = least_of(leak)      # ties (mirror orders) to the name
    lo, hi = min(leak.values()), max(leak.values())        # excesses on the full values: none below 0
    s = StateScore(st, hi > lo * (1 + HIT), least, hi / lo - 1)
    ref = next(o for o in orders if o.reference)
    for r in rules:
        names = [o.cell.name for o in orders if follows(r, o, st, vdd)]
        worst = max(names, key=lambda n: (leak[n], n))
        excess = leak[worst] / lo - 1
        got = {"orders": len(names), "hit": excess <= HIT, "excess": excess, "worst": worst}
        if explain:
            got["pick"] = rule_text(r, ref, st, vdd)
            if s.scored and not got["hit"]:
                got["miss"] = mechanism_of_miss(by[worst], by[least], st, vdd)
        s.rules[r.name] = got
    return s


def build_pick(rule: R.Rule, orders: list[OrderStates], weights: dict[str, float], vdd: float) -> list[str]:
    """The orders a rule would build: those that follow it in the largest share of the
    reference's mean leakage."""
    ref = next(o for o in orders if o.reference)
    share = {st: weights[st] * ref.leakage[st] for st in weights}
    total = sum(share.values())
    if not total > 0:
        raise CrellError(f"{ref.cell.name}: the reference's mean leakage is {total:.4g} W: not a measured leakage")
    score = {o.cell.name: sum(share[st] for st in weights if follows(rule, o, st, vdd)) / total for o in orders}
    top = max(score.values())
    return sorted(n for n, v in score.items() if v >= top - 1e-9)


def score_cell(rules: list[R.Rule], orders: list[OrderStates], rk, vdd: float) -> dict:
    """One reference cell at one corner (`rk`: its crell.orders.rank.Ranking): per state, the
    off networks' bindings, the least-leaky order, the steady state of every device of the
    reference and of the state's least-leaky order, the mechanisms, and each
    rule's verdict; per rule, the hit rate, excess and its pick of the order to build."""
    by = {o.cell.name: o for o in orders}
    ref = by[rk.ref.name]
    devices = [d.name for d in ref.cell.devices]
    states, tally = {}, {r.name: {"hits": 0, "scored": 0, "excess": []} for r in rules}
    for st in rk.weights:
        s = score_state(rules, orders, st, vdd)
        least = by[s.least]
        who = {"reference": ref, "least": least}
        states[st] = {
            "scored": s.scored, "spread": s.spread, "least": s.least,
            "bindings": osn_bindings(ref, st, vdd),
            "labels": {k: [labels(o, st, vdd)[d] for d in devices] for k, o in who.items()},
            "off_networks": {k: annotated(o, st, vdd) for k, o in who.items()},
            "mechanisms": {k: mechanisms(o, st, vdd) for k, o in (("reference", ref), ("least", least))},
            "rules": s.rules}
        if s.scored:
            for r in rules:
                t = tally[r.name]
                t["hits"] += s.rules[r.name]["hit"]
                t["scored"] += 1
                t["excess"].append(s.rules[r.name]["excess"])
    picks = {r.name: pick_verdict(build_pick(r, orders, rk.weights, vdd), rk.means, rk.build.name) for r in rules}
    return {"devices": devices, "states": states, "build_pick": picks,
            "hit_rates": {k: hit_rate(t) for k, t in tally.items()}}


def pick_verdict(names: list[str], means: dict[str, float], build: str) -> dict:
    """A rule's pick of the order to build (`names`) against the order built: its most leaky
    order by mean leakage and that order's excess over `build`'s."""
    worst = max(names, key=lambda n: (means[n], n))
    excess = means[worst] / means[build] - 1
    return {"orders": names, "worst": worst, "excess": excess, "hit": excess <= HIT}


def hit_rate(t: dict) -> dict:
    """A rule's tally over scored states ({hits, scored, excess: [per state]}): hits, scored,
    the mean excess and the largest (None, "not scored", where no state was scored)."""
    return {"hits": t["hits"], "scored": t["scored"],
            "mean_excess": sum(t["excess"]) / len(t["excess"]) if t["excess"] else None,
            "max_excess": max(t["excess"]) if t["excess"] else None}


def form_kit_rule(cases: list[tuple[str, list[OrderStates], float]], vdd: float, n_total: dict) -> tuple[dict, dict]:
    """Choose, per network device (model), the `placed` member that hits most scored states of
    the training cases (function, orders, _), then the least mean excess, then the one closest
    to Algorithm 3 of 'Transistor and pin reordering', Sec. 4.3 (PLACEMENTS' order).  Returns
    the choice (model -> Placement) and the evidence: per model and member, hits / scored and
    mean excess on the training and on the other functions."""
    fam = placed_rules(n_total)
    tally = defaultdict(lambda: [0, 0, 0.0])      # (model, member, 'training'|'scored on') -> hits, n, excess
    for func, orders, _ in cases:
        split = "training" if func in TRAINING else "scored on"
        ref = next(o for o in orders if o.reference)
        for st in ref.leakage:
            is_on = _is_on(ref, st, vdd)
            models = {d.model for n in ref.networks if not conducts(n.tree, is_on) and chains(n.tree, is_on)
                      for d in n.tree.devices()}
            if len(models) != 1:
                continue        # no chain to order, or off chains of several devices
            s = score_state(fam, orders, st, vdd, explain=False)
            if not s.scored:
                continue
            model = models.pop()
            for i, r in enumerate(fam):
                t = tally[(model, i, split)]
                t[0] += s.rules[r.name]["hit"]
                t[1] += 1
                t[2] += s.rules[r.name]["excess"]
    choice, evidence = {}, {}
    for model in sorted({k[0] for k in tally}):
        rows = []
        for i, pl in enumerate(R.PLACEMENTS):
            tr, te = tally[(model, i, "training")], tally[(model, i, "scored on")]
            # no state scored: no mean excess (None, "not scored")
            rows.append({"rule": pl.name, "training": {"hits": tr[0], "scored": tr[1], "mean_excess": tr[2] / tr[1] if tr[1] else None},
                         "scored_on": {"hits": te[0], "scored": te[1], "mean_excess": te[2] / te[1] if te[1] else None}})
        if not any(r["training"]["scored"] for r in rows):
            continue
        best = chosen_member(rows)
        choice[model] = R.PLACEMENTS[best]
        evidence[net_name(model)] = {"chosen": R.PLACEMENTS[best].name, "members": rows}
    return choice, evidence


def chosen_member(rows: list[dict]) -> int:
    """The member (index into `rows`) with the most training hits, then the least mean
    excess there, then the earliest (closest to Algorithm 3 of 'Transistor and pin
    reordering', Sec. 4.3)."""
    def excess(i):
        m = rows[i]["training"]["mean_excess"]
        return float("inf") if m is None else m         # none scored: after every scored member
    return min(range(len(rows)), key=lambda i: (-rows[i]["training"]["hits"], excess(i), i))


def function_of(cell: Cell) -> str:
    return str(function(cell))
