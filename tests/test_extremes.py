"""Every greatest and least value Crell writes, judges or reports, on unequal inputs given in
both orders (the larger first, then the smaller first): the value and, where one is named, the
name must follow it, so a min and a max that change places fail.  Constructed inputs only (no
ngspice).  Values already held this way elsewhere are not repeated here:
tests/test_histories.py holds findings.history_json's spreads and histories.summary's excess
and shortfall; tests/test_rules.py holds the rules' W/L orders (Algorithms 1-3 and the placed
family) over every permutation of a chain."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from crell.benches import switchover as sw
from crell.benches import timing
from crell.benches.devices import StateOp
from crell.liberty import write as W
from crell.netlist import tree
from crell.netlist.cases import NFET
from crell.netlist.parse import Cell, Device, read_cell
from crell.orders import rank, score
from crell.orders import rules as R
from crell.reports import findings, histories, kit_compare, why

from conftest import CASES

ORDER = pytest.mark.parametrize("flip", [False, True], ids=["larger_first", "smaller_first"])


def _two(pair, flip):
    """`pair` (larger, smaller) as given, or the other way round."""
    return list(pair[::-1]) if flip else list(pair)


# ---- crell/liberty/write.py: the pin capacitance and max_capacitance ---------------------------
U = {"time": 1e-9, "capacitance": 1e-12, "leakage_power": 1e-9}


def _tables(rc=1e-15, fc=1e-15, rise=None, fall=None):
    flat = np.full((2, 3), 1e-10)
    t = {k: flat for k in timing.TABLES}
    t["rise_transition"] = flat if rise is None else rise
    t["fall_transition"] = flat if fall is None else fall
    return t | {"rise_capacitance": rc, "fall_capacitance": fc}


def _pin(g, name):
    return next(x for x in g.groups if x.group_name == "pin" and str(x.args[0]).strip('"') == name)


@ORDER
def test_pin_capacitance_is_the_largest_over_timing_groups(flip):
    """Two timing groups of pin A, one with the larger rise capacitance, the other with the
    larger fall: the pin is written with the larger of each (B's group: every input needs one)."""
    cell = read_cell(CASES / "crell_nand2.spice")
    groups = _two([(timing.Arc("A", "positive_unate", ()), _tables(rc=2e-15, fc=1e-15)),
                   (timing.Arc("A", "negative_unate", ()), _tables(rc=1e-15, fc=3e-15))], flip)
    groups.append((timing.Arc("B", "negative_unate", ()), _tables()))
    r = W.CellResult(cell, "!(A&B)", {"00": 1e-12}, groups, [1e-11, 1e-10], [1e-15, 2e-15, 3e-15])
    pin = _pin(W._cell(r, U, 1.5, {}), "A")          # {}: no LEF MACRO (a Crell cell)
    assert (pin["rise_capacitance"], pin["fall_capacitance"], pin["capacitance"]) == (0.002, 0.003, 0.0025)


@ORDER
def test_pin_capacitance_is_the_largest_over_side_states(flip):
    """timing.tables over two side states, one with the larger rise capacitance, the other with
    the larger fall (at the grid's middle, where it is read): the larger of each."""
    p = lambda rc, fc: timing.Point(1e-10, 1e-10, 1e-10, 1e-10, rc, fc)
    sides = _two([[p(2e-15, 1e-15)] * 9, [p(1e-15, 3e-15)] * 9], flip)
    t = timing.tables(sides, 3, 3)
    assert (t["rise_capacitance"], t["fall_capacitance"]) == (2e-15, 3e-15)


@ORDER
def test_max_capacitance_follows_the_worst_transition(flip):
    """The slow transition (1, 2, 3 ns over the loads) in one table, at one input slew, of one
    of two arcs, the rest fast (0.5, 1, 2 ns): max_capacitance is where the slow one reaches
    1.5 ns (1.5 fF), not the fast one's 2.5 fF, wherever the slow one sits."""
    slow, fast = np.array([1.0, 2.0, 3.0]) * 1e-9, np.array([0.5, 1.0, 2.0]) * 1e-9
    tab = np.array(_two([slow, fast], flip))           # the slow one at the first slew or the second
    bad = _tables(rise=tab, fall=np.array([fast, fast])) if not flip else _tables(rise=np.array([fast, fast]), fall=tab)
    good = _tables(rise=np.array([fast, fast]), fall=np.array([fast, fast]))
    groups = _two([(timing.Arc("A", "negative_unate", ()), bad), (timing.Arc("B", "negative_unate", ()), good)], flip)
    r = W.CellResult(read_cell(CASES / "crell_nand2.spice"), "!(A&B)", {}, groups, [1e-11, 1e-10],
                     [1e-15, 2e-15, 3e-15])
    assert W.max_capacitance(r, 1.5e-9) == pytest.approx(1.5e-15, rel=1e-9, abs=0)


# ---- crell/orders/rank.py --------------------------------------------------------------------
def _order(name, leak, mid, big=None, ref=False):
    """Path delays as the middle point's delays."""
    return rank.OrderResult(name, f"{name}.spice", ref, leak, {"mid": mid, "max_load": big or mid}, dict(mid))


@ORDER
def test_worst_delay_and_arc(flip):
    """An order's worst arc delay at a point is its largest, and the arc named is that arc's."""
    d = dict(_two([("A cell_fall", 2e-10), ("A cell_rise", 1e-10)], flip))
    o = _order("o", {"0": 1.0}, d)
    assert (o.worst_delay("mid"), o.worst_arc("mid")) == (2e-10, "A cell_fall")


@ORDER
def test_delay_cost_is_the_largest_change_and_names_its_arc(flip):
    """Slower on both arcs (+10 %, +5 %), or faster on both (-5 %, -20 %): the largest change
    (the least speed-up) and its arc."""
    ref = _order("r", {"0": 1.0}, {"A cell_rise": 1e-10, "A cell_fall": 1e-10}, ref=True)
    slower = _order("s", {"0": 1.0}, dict(_two([("A cell_rise", 1.1e-10), ("A cell_fall", 1.05e-10)], flip)))
    assert rank.delay_cost(slower, ref, "mid") == (pytest.approx(0.10), "A cell_rise")
    faster = _order("f", {"0": 1.0}, dict(_two([("A cell_fall", 0.95e-10), ("A cell_rise", 0.8e-10)], flip)))
    assert rank.delay_cost(faster, ref, "mid") == (pytest.approx(-0.05), "A cell_fall")


D = {"A cell_rise": 1e-10, "A cell_fall": 1e-10}


@ORDER
def test_least_and_most_leaky_order(flip):
    """Three orders of unequal mean leakage, listed either way: the least and the most leaky by
    name, and the saving against the most leaky is positive."""
    orders = _two([_order("big", {"0": 3.0, "1": 3.0}, D), _order("ref", {"0": 2.0, "1": 2.0}, D, ref=True),
                   _order("small", {"0": 1.0, "1": 1.0}, D)], flip)
    rk = rank.Ranking("c", orders, {"0": 0.5, "1": 0.5})
    assert (rk.least.name, rk.most.name) == ("small", "big")
    assert rk.saving(rk.most, rk.least) == (pytest.approx(2.0), pytest.approx(2 / 3))


@ORDER
def test_build_is_the_tied_order_of_least_path_cost(flip):
    """Two tied orders within a 20 % budget: `a` +10 % on the path, `b` +5 %: the least path
    cost is built, and is the best at any cost: b.  The table cost is the larger over the
    points (a: +10 % at one, -20 % at the other)."""
    up, down = {"A cell_rise": 1.1e-10, "A cell_fall": 1e-10}, {"A cell_rise": 0.8e-10, "A cell_fall": 1e-10}
    b = {"A cell_rise": 1.05e-10, "A cell_fall": 1e-10}
    orders = _two([_order("ref", {"0": 2.0}, D, ref=True), _order("a", {"0": 1.0}, up, down),
                   _order("b", {"0": 1.0 + 0.5 * rank.TIE}, b)], flip)
    rk = rank.Ranking("c", orders, {"0": 1.0}, max_delay_cost=0.2)
    assert rk.least.name == "a" and rk.ties == ["b"]
    assert max(rk.costs["a"][p][0] for p in rank.POINTS) == pytest.approx(0.10)
    assert rk.path_costs["a"][0] == pytest.approx(0.10) and rk.path_costs["b"][0] == pytest.approx(0.05)
    assert rk.build.name == rk.best_any.name == "b"


@ORDER
def test_build_is_the_least_leaky_order_within_the_budget(flip):
    """Two orders that cost no delay (c 1.5 W, d 1.2 W) beside the reference (2 W) and a
    slower, least-leaky one: the least leaky of those within the budget, d, is built; the
    slower one is the best at any cost."""
    fast = {"A cell_rise": 0.9e-10, "A cell_fall": 1e-10}
    orders = _two([_order("ref", {"0": 2.0}, D, ref=True), _order("c", {"0": 1.5}, fast),
                   _order("d", {"0": 1.2}, fast), _order("slow", {"0": 1.0}, {"A cell_rise": 1.2e-10, "A cell_fall": 1e-10})],
                  flip)
    rk = rank.Ranking("c", orders, {"0": 1.0})
    assert rk.build.name == "d" and rk.best_any.name == "slow"


@ORDER
def test_per_state_best_and_worst(flip):
    """Per state: the least-leaky order by name and its leakage, and the largest leakage as
    the worst; the other state the other way round."""
    orders = _two([_order("ref", {"0": 3.0, "1": 2.0}, D, ref=True), _order("a", {"0": 1.0, "1": 4.0}, D),
                   _order("b", {"0": 2.0, "1": 1.0}, D)], flip)
    ps = rank.Ranking("c", orders, {"0": 0.5, "1": 0.5}).per_state()
    assert (ps["0"]["best"], ps["0"]["leakage"], ps["0"]["worst"]) == ("a", 1.0, 3.0)
    assert (ps["1"]["best"], ps["1"]["leakage"], ps["1"]["worst"]) == ("b", 1.0, 4.0)


def test_stated_points_take_the_grid_ends():
    """The stated points take the grid's first and last values as its smallest and largest:
    the grid is ascending, and max_load is its largest load."""
    assert timing.SLEWS == sorted(timing.SLEWS) and timing.LOADS == sorted(timing.LOADS)
    pts = rank.stated_points()
    assert pts["max_load"][1] == max(timing.LOADS)
    assert min(timing.LOADS) < pts["mid"][1] < max(timing.LOADS)
    assert min(timing.SLEWS) < pts["mid"][0] < max(timing.SLEWS)


# ---- crell/orders/score.py -------------------------------------------------------------------
VDD = 1.8
L = 0.15


def _dev(name, g, wl=4):
    return tree.Leaf(Device(name, "x", g, "y", "VNB", NFET, {"w": wl * L, "l": L}, 1))


def _states_order(name, gates, leak: dict, reference=False) -> score.OrderStates:
    """A two-input cell whose PDN is the chain of `gates` from the output, leaking `leak`
    (state -> W), with synthetic .op node voltages (only the gates matter to follows())."""
    nodes = ["Y"] + [f"n{i}" for i in range(len(gates) - 1)] + ["VGND"]
    devs = [Device(f"MN{g}", a, g, b, "VNB", NFET, {"w": 4 * L, "l": L}, 1) for g, a, b in zip(gates, nodes, nodes[1:])]
    devs += [Device(f"MP{g}", "Y", g, "VPWR", "VPB", "sky130_fd_pr__pfet_01v8", {"w": 1.0, "l": L}, 1) for g in gates]
    cell = Cell(name, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], devs, None, ["A", "B"], "Y")
    ops = {st: StateOp(st, {"A": VDD * int(st[0]), "B": VDD * int(st[1]), "VGND": 0.0, "VPWR": VDD}, {}, {})
           for st in leak}
    return score.OrderStates(cell, reference, leak, ops)


@pytest.mark.parametrize("temp, want", [(30.0, 25.0), (120.0, 125.0)])
@ORDER
def test_frozen_kit_rule_is_the_nearest_temperature(monkeypatch, flip, temp, want):
    """The kit's rule at a temperature it was not formed at is the nearest one's, whichever
    temperature comes first."""
    frozen = dict(_two(list(score.FROZEN.items()), flip))
    monkeypatch.setattr(score, "FROZEN", frozen)
    assert score.frozen_kit_rule(temp) is frozen[want]


@ORDER
def test_mechanism_of_a_miss_is_the_one_that_grew_most(monkeypatch, flip):
    """From the least-leaky order to the rule's worst: one mechanism grows by 5, another by 1,
    GIDL shrinks by 3: the one that grew by 5 is named."""
    big, small = _two(["junction", "channel"], flip)
    got = {"worst": {big: 6.0, small: 2.0, "gidl": 0.0, "gate": 0.0},
           "least": {big: 1.0, small: 1.0, "gidl": 3.0, "gate": 0.0}}
    monkeypatch.setattr(score, "mechanisms", lambda o, st, vdd: got[o])
    m = score.mechanism_of_miss("worst", "least", "01", VDD)
    assert m["mechanism"] == big and m["grew_A"][big] == 5.0


@ORDER
def test_score_state_least_spread_and_worst(flip):
    """State A=0 B=1: the bindings rule wants B at the output, which two orders follow (1 and
    2 pW); the reference does not (4 pW).  The least-leaky order is the 1 pW one, the spread
    most / least - 1 = 3, the rule's worst is the 2 pW one, its excess 1."""
    orders = _two([_states_order("c_nAB", "AB", {"01": 4e-12}, reference=True),
                   _states_order("c_nBA_y", "BA", {"01": 2e-12}), _states_order("c_nBA_x", "BA", {"01": 1e-12})], flip)
    s = score.score_state([R.Rule("bindings", "", "bindings")], orders, "01", VDD, explain=False)
    assert (s.least, s.spread, s.scored) == ("c_nBA_x", pytest.approx(3.0), True)
    v = s.rules["bindings"]
    assert (v["worst"], v["orders"], v["hit"]) == ("c_nBA_y", 2, False) and v["excess"] == pytest.approx(1.0)


@ORDER
def test_build_pick_takes_the_largest_share(flip):
    """nAB follows the bindings rule in A=1 B=0, nBA in A=0 B=1: the rule builds the order that
    follows it where the reference leaks more (its share of the mean)."""
    hi, lo = _two([3e-12, 1e-12], flip)
    leak = {"01": hi, "10": lo}
    orders = [_states_order("c_nAB", "AB", leak, reference=True), _states_order("c_nBA", "BA", leak)]
    got = score.build_pick(R.Rule("bindings", "", "bindings"), orders, {"01": 0.5, "10": 0.5}, VDD)
    assert got == (["c_nBA"] if not flip else ["c_nAB"])


@ORDER
def test_pick_verdict_is_the_most_leaky_picked_order(flip):
    """A rule's pick of two orders (1.0 and 1.2 W) against the order built (1.0 W): its worst is
    the 1.2 W one, 20 % more, a miss."""
    v = score.pick_verdict(_two(["b", "a"], flip), {"a": 1.0, "b": 1.2, "x": 1.0}, "x")
    assert (v["worst"], v["hit"]) == ("b", False) and v["excess"] == pytest.approx(0.2)


@ORDER
def test_hit_rate_max_excess(flip):
    """A rule's largest excess over its scored states."""
    h = score.hit_rate({"hits": 0, "scored": 2, "excess": _two([0.03, 0.01], flip)})
    assert h["max_excess"] == 0.03 and h["mean_excess"] == pytest.approx(0.02)


@ORDER
def test_kit_rule_member_most_hits_then_least_excess(flip):
    """Forming the kit's rule: of two members, the one with more training hits; on equal hits,
    the one with the smaller mean excess (whatever the scored-on figures)."""
    row = lambda name, hits, ex: {"rule": name, "training": {"hits": hits, "scored": 9, "mean_excess": ex},
                                  "scored_on": {"hits": 9 - hits, "scored": 9, "mean_excess": 1 - ex}}
    rows = _two([row("more", 5, 0.05), row("fewer", 3, 0.01)], flip)
    assert rows[score.chosen_member(rows)]["rule"] == "more"
    rows = _two([row("less", 4, 0.01), row("excess", 4, 0.05)], flip)
    assert rows[score.chosen_member(rows)]["rule"] == "less"


# ---- crell/orders/rules.py -------------------------------------------------------------------
@ORDER
def test_n_for_several_models_is_the_smallest(flip):
    """The switch-over count for a network of two device models is the smaller n; a model
    without n (None) leaves the other's."""
    a, b = NFET, "sky130_fd_pr__nfet_01v8_lvt"
    rule = R.Rule("r", "", "alg3", n=tuple(_two([(a, 4), (b, 2)], flip)))
    assert rule.n_for({a, b}) == 2
    rule = R.Rule("r", "", "alg3", n=tuple(_two([(a, 4), (b, None)], flip)))
    assert rule.n_for({a, b}) == 4


@ORDER
def test_sorted_text_whichever_way_the_chain_stands(flip):
    """A conducting A (W/L 4) over NCBs B (8) and C (4): by W/L descending from the output the
    rule builds A-B-C, ascending at the rail C-B-A, whichever order the chain is given in."""
    items = _two([_dev("MA", "A", 4), _dev("MB", "B", 8), _dev("MC", "C", 4)], flip)
    is_on = lambda d: d.g == "A"
    desc = R.Rule("d", "", "placed", placement=(("n", R.Placement("output", "desc", "alg1")),))
    asc = R.Rule("a", "", "placed", placement=(("n", R.Placement("rail", "asc", "alg1")),))
    assert R.sorted_text(desc, tree.Series(tuple(items)), is_on) == "A-B-C"
    assert R.sorted_text(asc, tree.Series(tuple(items)), is_on) == "C-B-A"


# ---- crell/benches/switchover.py -------------------------------------------------------------
def _stack_values(st: sw.Stack, v: dict) -> dict:
    """Every value read_stack reads: 0 but those in `v` ({device: {value: A}}, nodes 'i' and
    'v:<node>')."""
    out = {f"i(vout_{st.name})": v.get("i", 0.0)}
    out |= {f"v(x{st.name}.{n})": 0.0 for n in st.nodes}
    for n, *_ in st.devices():
        out |= {f"@m.x{st.name}.{n}.m{NFET}[{x}]": v.get(n, {}).get(x, 0.0) for x in sw.VALUES}
    return out


@ORDER
def test_read_stack_largest_gate_current_and_device(flip):
    """Gate-to-body currents on two devices (5e-18 and 3e-18 A): the largest and its device."""
    st = sw.Stack(2, 2, "isub")
    hi, lo = _two([5e-18, 3e-18], flip)
    op = sw.read_stack(st, NFET, _stack_values(st, {"xn1u1": {"igb": hi}, "xn2u1": {"igb": lo}}))
    assert op.max_gate == (5e-18, "xn1u1" if not flip else "xn2u1")


@ORDER
def test_read_stack_largest_kirchhoff_residual(flip):
    """1 pA through the stack with residuals of 0.5 and 0.2 fA at its two inner nodes (under the
    limit, 1 fA): the largest is kept."""
    st, i = sw.Stack(2, 2, "isub"), 1e-12
    r1, r2 = _two([5e-16, 2e-16], flip)
    v = {"i": -i, "xc": {"id": i}, "xn1u1": {"id": (i - r1) / 2}, "xn1u2": {"id": (i - r1) / 2},
         "xn2u1": {"id": i - r1 - r2}}
    op = sw.read_stack(st, NFET, _stack_values(st, v))
    assert op.kcl == pytest.approx(5e-16, rel=1e-6, abs=0)


@pytest.mark.parametrize("i", [1e-12, 1e-16], ids=["relative_larger", "floor_larger"])
def test_read_stack_kirchhoff_limit_is_the_larger(i):
    """The Kirchhoff limit is the larger of KCL_REL of the output current and KCL_ABS: a
    residual just inside it passes, just past it is refused, with either one the larger."""
    st = sw.Stack(2, 2, "isub")
    limit = max(sw.KCL_REL * i, sw.KCL_ABS)
    for f, ok in ((0.99, True), (1.01, False)):
        r = f * limit
        v = {"i": -i, "xc": {"id": i}, "xn1u1": {"id": (i - r) / 2}, "xn1u2": {"id": (i - r) / 2}, "xn2u1": {"id": i - r}}
        if ok:
            assert sw.read_stack(st, NFET, _stack_values(st, v)).kcl == pytest.approx(r, rel=1e-6, abs=0)
        else:
            with pytest.raises(ValueError, match="Kirchhoff residual"):
                sw.read_stack(st, NFET, _stack_values(st, v))


def _op(k, m, order, isub=1.0, irg=0.0, total=1.0, gate=(0.0, "xc"), kcl=0.0):
    st = sw.Stack(k, m, order)
    return sw.StackOp(st, isub, irg, 0.0, 0.0, 0.0, total, {"nb": 0.5, "n1": 0.2}, gate, kcl)


@ORDER
def test_switchover_largest_gate_current_and_kcl_residual(flip):
    """Over two rows: the largest gate current with its stack and device, and the largest
    Kirchhoff residual in the JSON."""
    rows = tuple(_two([sw.Row(2, 3, _op(2, 3, "isub", kcl=1e-18), _op(2, 3, "irg", gate=(4e-18, "xn1u1"), kcl=3e-18)),
                       sw.Row(2, 2, _op(2, 2, "isub", gate=(1e-18, "xc"), kcl=2e-18), _op(2, 2, "irg"))], flip))
    s = sw.Switchover(NFET, 25.0, "kit", 1.8, rows, None)
    assert s.max_gate == (4e-18, "k2m3irg.xn1u1")
    j = s.to_json()
    assert j["max_gate_current"] == {"value": 4e-18, "where": "k2m3irg.xn1u1"} and j["max_kcl_residual"] == 3e-18


@ORDER
def test_switch_n_is_the_smallest_m(flip):
    """The IRG order wins dISUB < dIRG from m = 3 and draws less in total from m = 4, rows given
    by m rising or falling: n = 3 and the total's n = 4, not the largest m (5)."""
    def row(m):
        wins, less = m >= 3, m >= 4
        a = _op(2, m, "isub", isub=1.0, irg=5.0 if wins else 1.0, total=2.0)
        b = _op(2, m, "irg", isub=2.0 if wins else 3.0, irg=1.0, total=1.0 if less else 3.0)
        return sw.Row(2, m, a, b)
    rows = tuple(_two([row(m) for m in (5, 4, 3, 2)], flip))
    s = sw.Switchover(NFET, 25.0, "kit", 1.8, rows, None)
    assert (s.n, s.n_total, s.n_per_k) == (3, 4, {2: 3})


@ORDER
def test_less_total_names_the_order_that_draws_less(flip):
    """Of the two orders of one (k, m), the one with the smaller total is named."""
    a, b = _two([3.0, 1.0], flip)
    r = sw.Row(2, 2, _op(2, 2, "isub", total=a), _op(2, 2, "irg", total=b))
    assert r.less_total == ("irg" if not flip else "isub")


# ---- crell/reports/findings.py ---------------------------------------------------------------
@ORDER
def test_check_summary_worst_and_where(flip):
    """A check figure's worst relative error and where it is."""
    s = findings._summary(_two([(0.03, "c B"), (0.01, "c A")], flip), "5 %")
    assert (s["worst"], s["worst_at"]) == (0.03, "c B")


def _check_row(gate, rel, where, err):
    """A `crell check` row as check_figures reads it (cell_rise of cell c, limit 1)."""
    return SimpleNamespace(entry="cell_rise", gate=gate, why="", relative=rel, cell="c",
                           where=where + " (largest over sides)", error=err, limit=1.0, ok=True)


@ORDER
def test_check_figures_worst_and_tight_worst(flip):
    """crell check's rows: per entry and corner the worst relative error with its cell and
    place; the tight leakage gate's largest error over its limit."""
    corner = SimpleNamespace(name="tt_025C_1v80")
    rows = _two([_check_row("headline", 0.04, "A rise", 0.0), _check_row("headline", 0.01, "B rise", 0.0)], flip)
    rows += _two([_check_row("tight", 0.0, "x", 0.7), _check_row("tight", 0.0, "y", 0.2)], flip)
    f = findings.check_figures([(corner, r) for r in rows])
    e = f["entries"]["cell_rise"]["tt_025C_1v80"]
    assert (e["worst"], e["worst_at"]) == (0.04, "c A rise")
    assert f["tight_leakage_worst_over_limit"] == 0.7


@ORDER
def test_findings_least_most_front_and_worst_arc(flip):
    """findings.json of one cell: the least and the most leaky order by name, the Pareto front
    least leaky first, each order's worst arc delay and arc, and each state's least-leaky order
    and worst leakage, whichever order the orders come in."""
    ref = read_cell(CASES / "crell_nand2.spice")
    d = lambda r, f: {"A cell_rise": r, "A cell_fall": f}
    leak = lambda x: {st: x for st in ("00", "01", "10", "11")}
    orders = _two([_order("crell_nand2", leak(3e-12), d(1.0e-10, 0.5e-10), ref=True),
                   _order("crell_nand2_b", leak(2e-12), d(0.4e-10, 0.9e-10)),
                   _order("crell_nand2_a", leak(1e-12), d(1.2e-10, 0.5e-10))], flip)
    rk = rank.Ranking(ref.name, orders, {st: 0.25 for st in leak(0)}, max_delay_cost=1.0)
    corner = SimpleNamespace(name="tt_025C_1v80", temp=25.0, vdd=1.8)
    data = findings.build("out", [SimpleNamespace(ref=ref, orders=orders)], [corner], {(ref.name, corner.name): rk},
                          [(corner, _check_row("headline", 0.01, "A", 0.0)), (corner, _check_row("tight", 0.0, "A", 0.1))],
                          rank.stated_points(), SimpleNamespace(path=None))
    c = data["cells"][0]["corners"][corner.name]
    assert (c["least_leaky"], c["most_leaky"], c["build"]) == ("crell_nand2_a", "crell_nand2", "crell_nand2_a")
    assert c["pareto_front"]["mid"] == ["crell_nand2_a", "crell_nand2_b"]
    got = {o["cell"]: (o["worst_arc_delay"]["mid"], o["worst_arc"]["mid"]) for o in c["orders"]}
    assert got == {"crell_nand2": (1e-10, "A cell_rise"), "crell_nand2_b": (0.9e-10, "A cell_fall"),
                   "crell_nand2_a": (1.2e-10, "A cell_rise")}
    p = c["per_state"]["!A&!B"]
    assert (p["best"], p["leakage"], p["worst"]) == ("crell_nand2_a", 1e-12, 3e-12)


@ORDER
def test_cell_summary_largest_saving_state_and_history(flip):
    """The short report's rows: the state where another order saves most against the reference
    (with that order and its leakage), and the largest delay and slew spreads with their arcs
    and the largest settled shortfalls, whichever comes first."""
    ps = dict(_two([("A&B", {"best": "r_x", "leakage": 1e-12, "saving_vs_reference": 0.5}),
                    ("!A&B", {"best": "r_y", "leakage": 2e-12, "saving_vs_reference": 0.1})], flip))
    ps["A&!B"] = {"best": "r", "leakage": 3e-12, "saving_vs_reference": 0.0}
    h = lambda sp, su: {"spread": sp, "spread_s": sp * 1e-10, "settled_under": su}
    hist = dict(_two([("A negative_unate", {"delay": h(0.07, 0.01), "slew": h(0.01, 0.04)}),
                      ("B negative_unate", {"delay": h(0.02, 0.03), "slew": h(0.05, 0.02)})], flip))
    c = {"temperature": 25.0, "reference": "r", "orders": [{"cell": "r_x", "mean_leakage": 1e-12}], "build": "r_x",
         "ties": [], "saving_vs_most_leaky": {"W": 1e-12, "fraction": 0.5}, "saving_vs_reference": {"W": 1e-12, "fraction": 0.5},
         "delay_cost": {"mid": {"fraction": 0.0}, "max_load": {"fraction": 0.0}}, "path_cost": {"fraction": 0.0},
         "reason": None, "best_any": {"order": "r_x", "saving_vs_reference": {"fraction": 0.5},
                                      "path_cost": {"fraction": 0.0}, "delay_cost": {"mid": 0.0}},
         "per_state": ps, "history": hist}
    e = {"reference": "r", "function": "!(A&B)", "flavour": "01v8", "orders": 3, "states": list(ps),
         "same_build_at_every_corner": True, "corners": {"tt": c}}
    s = findings.cell_summary(e)["corners"]["tt"]
    assert s["per_state"] == [2, "A&B", "x", 1e-12, 0.5]
    assert s["history"] == [2, 0.07, "A negative_unate", 0.03, 0.05, "B negative_unate", 0.04]


# ---- crell/reports/histories.py --------------------------------------------------------------
@ORDER
def test_survey_largest_excess_and_shortfall_and_where(flip):
    """Two check points: one where an entry is 10 % above the settled start and another 5 %
    below, the other 5 % above and 20 % below: the largest of each, with its point."""
    p = lambda d: timing.Point(d, d, d, d, 1e-15, 1e-15)
    m = lambda hi, lo: timing.Measured(p(hi), p(lo), p(100e-12))
    pts, got = _two([(1e-11, 1e-15), (1e-10, 1e-14)], flip), _two([m(110e-12, 95e-12), m(105e-12, 80e-12)], flip)
    up, dn = histories.largest_moves(pts, got, "cell_rise")
    assert up == (pytest.approx(0.10), pytest.approx(10e-12, rel=1e-9, abs=0), (1e-11, 1e-15))
    assert dn == (pytest.approx(0.20), pytest.approx(20e-12, rel=1e-9, abs=0), (1e-10, 1e-14))


# ---- crell/reports/why.py --------------------------------------------------------------------
@ORDER
def test_carried_mechanisms_largest_first(flip):
    """The mechanisms carrying a state's leakage, the largest first, whichever is larger."""
    big, small = _two(["junction", "channel"], flip)
    m = dict(_two([(small, 0.3), (big, 0.7)], flip)) | {"gidl": 0.0, "gate": 0.0, "total": 1.0}
    assert why._carried(m) == f"{big} 70 %, {small} 30 %"


def _why_summary(misses: dict, scored: int) -> dict:
    rules = {r: [1 if scored else 0, scored, 0.02] for r in why.RULE_ORDER}
    return {"why": {"hit": 0.005, "rules": {"tt": [{"name": r, "what": "w"} for r in why.RULE_ORDER]},
                    "switchover": [], "gate_tunnelling": {}, "kit_rule": {}, "training": ["!(A&B&C)"]},
            "cells": [{"reference": "crell_x", "function": "!(A&B)", "flavour": "01v8", "n_states": 4,
                       "corners": {"tt": {"temperature": 25.0, "why": {
                           "hit_rates": rules, "build_pick": {r: [True, 0.0] for r in why.RULE_ORDER},
                           "alg3_kit_misses": misses}}}}]}


@ORDER
def test_why_names_the_mechanism_of_most_misses(flip):
    """The per-cell verdict names the mechanism that grew most in the most of alg3_kit's
    misses."""
    misses = dict(_two([("channel", 3), ("junction", 1)], flip))
    text = "\n".join(why.summary_markdown(_why_summary(misses, 4), findings._code))
    assert "the misses' growing mechanism mostly channel (3 of 4)" in text


@pytest.mark.parametrize("scored, want", [(4, "**1/4** (2.0 %)"), (0, "**0/0** (not scored)")])
def test_why_all_row_mean_excess(scored, want):
    """The all-cells row's mean excess: the summed excess over the scored states; none scored
    is "not scored", never 0."""
    out = why.summary_markdown(_why_summary({}, scored), findings._code)
    row = next(x for x in out if x.startswith("| all | 25 C"))
    assert row.count(want) == len(why.RULE_ORDER), row


@ORDER
def test_top_summary_disub_by_m_and_largest_gate_current(flip):
    """dISUB at k = 2 listed by m rising, whichever way the rows come; the largest gate current
    as measured."""
    rows = _two([{"k": 2, "m": 3, "d_isub": 3e-12}, {"k": 2, "m": 2, "d_isub": 2e-12}, {"k": 3, "m": 2, "d_isub": 9.0}],
                flip)
    w = {"kit_rule": {}, "rules": {"tt": []}, "n_kit": {}, "n_total": {}, "hit": 0.005, "training": [],
         "gate_tunnelling": {}, "switchover": [{"device": NFET, "temperature": 25.0, "model_set": "kit", "n": None,
                                                "n_total": 3, "max_gate_current": {"value": 4e-18}, "rows": rows}]}
    s = why.top_summary(w)["switchover"][0]
    assert s["d_isub_k2"] == [2e-12, 3e-12] and s["max_gate_current"] == 4e-18


# ---- crell/reports/kit_compare.py ------------------------------------------------------------
@ORDER
def test_kit_compare_report_names_the_worst_point(flip):
    """The report's worst relative error and the cell, pin, table and point it is at."""
    row = lambda pin, err: kit_compare.Row("sky130_fd_sc_hd__nand2_1", pin, "cell_rise", 1e-10, 1e-15, 1e-10, 1e-10, err)
    text = kit_compare.report(_two([row("B", 0.2), row("A", 0.05)], flip), 0.1)
    assert text.splitlines()[-1].endswith("worst: 20.0 % (sky130_fd_sc_hd__nand2_1 B cell_rise slew 0.1 ns load 0.001 pF)")


@ORDER
def test_largest_over_side_states(flip):
    """timing.largest, the Crell values kit_compare compares (as its Liberty holds them): value
    by value the larger of two side states, each larger in a different value."""
    a = timing.Point(2e-10, 1e-10, 3e-11, 1e-11, 1e-15, 2e-15)
    b = timing.Point(1e-10, 4e-10, 1e-11, 5e-11, 3e-15, 1e-15)
    got, = timing.largest(_two([[a], [b]], flip))
    assert got == timing.Point(2e-10, 4e-10, 3e-11, 5e-11, 3e-15, 2e-15)
