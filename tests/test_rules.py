"""The rules of 'Transistor and pin reordering' on networks built in the test from its figures
(no ngspice): blocks and bindings (Sec. 4, Fig. 9), Algorithms 1-3 on its own examples
(Sec. 4.2-4.3, Tables 7-10, Fig. 7), the kit's rule
family, and the hit gate of the scoring just either side of its limit."""
import itertools
import json

import pytest

from crell.benches.devices import DeviceOp, StateOp
from crell.benches.leakage import sides_abs
from crell.errors import CrellError
from crell.netlist import tree
from crell.netlist.parse import Device
from crell.orders import rules as R
from crell.orders import score
from crell.orders.blocks import block, chains, on
from crell.reports.why import RULE_ORDER

from conftest import ROOT

VDD = 1.8
L = 0.15
NMOS = "sky130_fd_pr__nfet_01v8"


def dev(name: str, g: str, wl: float, pol: str = "n") -> tree.Leaf:
    model = NMOS if pol == "n" else "sky130_fd_pr__pfet_01v8"
    return tree.Leaf(Device(name, "x", g, "y", "VNB" if pol == "n" else "VPB", model, {"w": wl * L, "l": L}, 1))


def gates(values: dict[str, int]):
    """is_on for nfets from gate logic values."""
    return lambda d: on(d.polarity, VDD * values[d.g], VDD)


def alg3(n) -> R.Rule:
    return R.Rule("alg3", "", "alg3", n=((NMOS, n),))


def best_orders(chain_items, rule, is_on) -> list[str]:
    """Every permutation of a PDN chain that follows the rule, as gate strings from the top."""
    out = []
    for perm in itertools.permutations(chain_items):
        t = tree.Series(tuple(perm))
        if R.follows(rule, t, is_on):
            out.append("".join(tree.gates(t)))
    return sorted(set(out))


def test_on_reads_full_levels_only():
    assert on("n", 1.8, VDD) and not on("n", 0.0, VDD) and on("p", 0.0, VDD) and not on("p", 1.8, VDD)
    assert on("n", 1.72, VDD) and not on("n", 0.08, VDD)        # within FULL = 0.05 VDD = 90 mV
    for v in (0.1, 0.9, 1.70):
        with pytest.raises(CrellError, match="no full logic level"):
            on("n", v, VDD)


def test_blocks_merge_parallel_devices_of_one_gate_state():
    # 'Transistor and pin reordering', Fig. 9: CB1 of three parallel devices, two on (W/L 4 + 4) and one off (W/L 8)
    cb = tree.parallel(dev("M1", "a", 4), dev("M2", "b", 4), dev("M3", "c", 8))
    b = block(cb, gates({"a": 1, "b": 1, "c": 0}))
    assert b.conducting and b.wl_ct == 8 and b.wl_nct == 8 and b.case == 2
    b1 = block(dev("M4", "d", 4), gates({"d": 1}))
    assert b1.conducting and b1.wl_ct == 4 and b1.wl_nct == 0 and b1.case == 1
    ncb = block(tree.parallel(dev("M5", "e", 4), dev("M6", "f", 12)), gates({"e": 0, "f": 0}))
    assert not ncb.conducting and ncb.wl_nct == 16 and ncb.case == 0
    # a series path's W/L is the harmonic sum
    assert block(tree.series(dev("M7", "g", 4), dev("M8", "h", 4)), gates({"g": 0, "h": 0})).wl_nct == 2


def test_only_non_conducting_chains_are_stacks():
    net = tree.series(dev("MA", "a", 4), tree.parallel(dev("MB", "b", 4), dev("MC", "c", 4)))
    assert len(chains(net, gates({"a": 0, "b": 1, "c": 0}))) == 1
    assert chains(net, gates({"a": 1, "b": 1, "c": 0})) == []          # it conducts: no stack to order


def test_fig7_bindings_put_conducting_blocks_on_top():
    # 'Transistor and pin reordering', Fig. 6-7: OAI-4211 simplified ABCD = 0011: best "on-on-off-off" (CDAB, CDBA, DCAB, DCBA)
    items = [dev("MA", "A", 16), dev("MB", "B", 8), dev("MC", "C", 4), dev("MD", "D", 4)]
    rule = R.Rule("bindings", "", "bindings")
    assert best_orders(items, rule, gates({"A": 0, "B": 0, "C": 1, "D": 1})) == ["CDAB", "CDBA", "DCAB", "DCBA"]


def test_algorithm_1_case_1_table_7():
    # 'Transistor and pin reordering', Table 7: OAI-5311, CBs of W/L 20, 12, 4 over one NCB: least leakage with the CBs by
    # W/L descending from the top (20, 12, 4)
    items = [dev("MA", "A", 20), dev("MB", "B", 12), dev("MC", "C", 4), dev("MD", "D", 4)]
    assert best_orders(items, alg3(3), gates({"A": 1, "B": 1, "C": 1, "D": 0})) == ["ABCD"]


def test_algorithm_1_case_2_table_8():
    # 'Transistor and pin reordering', Table 8: OAI-531, two CBs each a conducting and a non-conducting device, over one NCB:
    # the CB whose NCT is narrower (W/L 4) on top of the one whose NCT is wider (16)
    cb_a = tree.parallel(dev("M1", "a", 8), dev("M2", "b", 4))      # CT 8, NCT 4
    cb_b = tree.parallel(dev("M3", "c", 4), dev("M4", "d", 16))     # CT 4, NCT 16
    ncb = dev("M5", "e", 4)
    is_on = gates({"a": 1, "b": 0, "c": 1, "d": 0, "e": 0})
    assert best_orders([cb_a, cb_b, ncb], alg3(3), is_on) == ["abcde"]
    # case 1 above case 2 (Algorithm 1, line 10)
    cb1 = dev("M6", "f", 4)
    assert best_orders([cb_b, cb1, ncb], alg3(3), gates({"c": 1, "d": 0, "e": 0, "f": 1})) == ["fcde"]


@pytest.mark.parametrize("k", [2, 3, 4])
def test_algorithm_2_tables_9_and_10(k):
    # Table 9 (m = 2 NCBs, n = 3: m < n): the wide NCB on top of the NCBB; Table 10 (m = 3 >= n):
    # at the bottom.  With the kit's n (none: IRG = 0) always on top.
    cb = dev("MC", "c", 4)
    wide = tree.parallel(*(dev(f"MW{i}", f"w{i}", 4) for i in range(k)))
    is_on = lambda d: on(d.polarity, VDD if d.g == "c" else 0.0, VDD)
    two = best_orders([cb, wide, dev("MU", "u", 4)], alg3(3), is_on)
    assert two == ["c" + "".join(f"w{i}" for i in range(k)) + "u"]
    three = best_orders([cb, wide, dev("MU", "u", 4), dev("MV", "v", 4)], alg3(3), is_on)
    assert all(o.endswith("".join(f"w{i}" for i in range(k))) and o.startswith("c") for o in three) and len(three) == 2
    kit = best_orders([cb, wide, dev("MU", "u", 4), dev("MV", "v", 4)], alg3(R.INF), is_on)
    assert all(o.startswith("c" + "".join(f"w{i}" for i in range(k))) for o in kit) and len(kit) == 2


def test_placed_family_and_sorted_text():
    items = (dev("MA", "A", 4), dev("MB", "B", 8), dev("MC", "C", 4))
    is_on = gates({"A": 1, "B": 0, "C": 0})
    t = tree.Series(items)
    rail_asc = R.Rule("k", "", "placed", placement=(("n", R.Placement("rail", "asc", "alg1")),))
    out_desc = R.Rule("p", "", "placed", placement=(("n", R.Placement("output", "desc", "alg1")),))
    assert R.sorted_text(rail_asc, t, is_on) == "C-B-A"       # narrow NCB at the output, CB at the rail
    assert R.sorted_text(out_desc, t, is_on) == "A-B-C"
    assert R.sorted_text(R.Rule("b", "", "bindings"), t, is_on) == "A-B~C"      # B, C either way
    assert best_orders(list(items), rail_asc, is_on) == ["CBA"]
    assert len(R.PLACEMENTS) == 16 and len({p.name for p in R.PLACEMENTS}) == 16
    # 'alg2': Algorithm 2 with the n given: m = 2 NCBs, n = 3 -> widest at the output; n = 2 -> at the rail
    alg2 = R.Placement("output", "alg2", "alg1")
    for n, want in ((3, "ABC"), (2, "ACB"), (R.INF, "ABC")):
        rule = R.Rule("a", "", "placed", n=((NMOS, n),), placement=(("n", alg2),))
        assert best_orders(list(items), rule, is_on) == [want], n


# ---- the hit gate: 0.5 % -----------------------------------------------------------------
def _order(name: str, items, leak: float, reference=False) -> score.OrderStates:
    """A one-state order of a one-network cell (a PDN chain), with a synthetic .op: only the
    gate nodes matter to follows()."""
    from crell.netlist.parse import Cell
    t = tree.Series(tuple(items))
    nodes = ["Y"] + [f"n{i}" for i in range(len(items) - 1)] + ["VGND"]
    devs = []
    for x, a, b in zip(t.items, nodes, nodes[1:]):
        d = x.device
        devs.append(Device(d.name, a, d.g, b, "VNB", d.model, d.params, 1))
    pdevs = [Device(f"P{d.name}", "Y", d.g, "VPWR", "VPB", "sky130_fd_pr__pfet_01v8", {"w": 1.0, "l": L}, 1)
             for d in devs]
    cell = Cell(name, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], devs + pdevs, None, ["A", "B"], "Y")
    op = StateOp("01", {"A": 0.0, "B": VDD, "Y": VDD, "VGND": 0.0, "VPWR": VDD, "VNB": 0.0, "VPB": VDD},
                 {"VVPWR": -leak / VDD, "VVPB": 0.0, "VVGND": leak / VDD, "VVNB": 0.0}, {})
    return score.OrderStates(cell, reference, {"01": leak}, {"01": op})


@pytest.mark.parametrize("above, hit", [(0.0049, True), (0.005, True), (0.0051, False)])
def test_hit_gate_just_past_its_limit(above, hit):
    a, b = dev("MA", "A", 4), dev("MB", "B", 4)
    # state A=0 B=1: B conducts; the bindings rule wants B on top (nBA)
    orders = [_order("c_nAB", [a, b], 1e-12, reference=True), _order("c_nBA", [b, a], 1e-12 * (1 + above))]
    s = score.score_state([R.Rule("bindings", "", "bindings")], orders, "01", VDD, explain=False)
    assert s.least == "c_nAB" and s.scored == (above > score.HIT)
    v = s.rules["bindings"]
    assert v["worst"] == "c_nBA" and v["hit"] is hit and v["excess"] == pytest.approx(above, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_least_within_the_tie_goes_to_the_name(swap):
    """Leakages within rank.TIE (1e-4) of the least tie (mirror orders) and the least is the
    first name, whichever is a hair less; just past the tie the less leaky one, in both
    orders; the rule's worst is the larger either way."""
    from crell.orders.rank import TIE
    a, b = dev("MA", "A", 4), dev("MB", "B", 4)
    for f, tied in ((0.99, True), (1.01, False)):
        lo, hi = (1e-12, 1e-12 * (1 + f * TIE))[::-1 if swap else 1]
        orders = [_order("c_nAB", [a, b], lo, reference=True), _order("c_nBA", [b, a], hi)]
        s = score.score_state([R.Rule("bindings", "", "bindings")], orders, "01", VDD, explain=False)
        assert s.least == ("c_nBA" if swap and not tied else "c_nAB"), f
        assert s.rules["bindings"]["worst"] == "c_nBA"         # the only order that follows it


def test_split_gate_just_past_its_limits():
    """The mechanisms must sum to the supply current within 1e-3 relative or the bench's floor
    for the cell's device fingers (sides_abs)."""
    a, b = dev("MA", "A", 4), dev("MB", "B", 4)
    vals = dict.fromkeys(("id", "ibd", "ibs", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "isub", "vth"), 0.0)

    def with_channel(total: float, channel: float):
        o = _order("c_nAB", [a, b], total * VDD, reference=True)
        op = o.ops["01"]
        ds = {d.name: DeviceOp(d.name, d.polarity, 4.0, 0, 0, 0, 0, dict(vals, id=channel if d.s == "VGND" else 0.0))
              for d in o.cell.devices}
        o.ops["01"] = StateOp("01", op.nodes, op.rails, ds)
        return o
    big = 1e-11
    score.mechanisms(with_channel(big, big * (1 + 0.99e-3)), "01", VDD)
    with pytest.raises(CrellError, match="missing from the split"):
        score.mechanisms(with_channel(big, big * (1 + 1.01e-3)), "01", VDD)
    small = 1e-15           # under the absolute floor: sides_abs decides
    floor = sides_abs(with_channel(small, small).cell)
    score.mechanisms(with_channel(small, small + 0.99 * floor), "01", VDD)
    with pytest.raises(CrellError, match="missing from the split"):
        score.mechanisms(with_channel(small, small + 1.01 * floor), "01", VDD)


def test_frozen_kit_rule_is_the_one_the_family_formed():
    """The kit's rule in crell.orders.score.FROZEN is what reports/findings.json formed."""
    data = json.loads((ROOT / "reports" / "findings.json").read_text())
    for cname, k in data["why"]["kit_rule"].items():
        temp = next(c["temperature"] for e in data["cells"] for n, c in e["corners"].items() if n == cname)
        frozen = {score.net_name(m): pl.name for m, pl in score.frozen_kit_rule(temp).items()}
        assert k["formed"] == frozen == k["frozen"] and k["same"], (cname, k["formed"], frozen)
        for net, ev in k["evidence"].items():
            assert ev["members"][0]["training"]["scored"] > 0 and ev["members"][0]["scored_on"]["scored"] > 0
    assert list(data["why"]["rules"].values())[0][-1]["name"] == RULE_ORDER[-1]
