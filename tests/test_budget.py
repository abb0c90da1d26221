"""The order to build within the user's delay budget and above the saving floor
(crell.orders.rank): each limit just inside and just past, one cell of several planted just
past, the selection on unequal inputs in both orders, across corners, and garbled input.
Worked out in the tests from the definitions (no ngspice)."""
import pytest

from crell.orders.rank import MAX_DELAY_COST, MIN_SAVING, TIE, OrderResult, Ranking, across_corners

EPS = 1e-6
W = {"0": 0.5, "1": 0.5}
REF_PATH = 500e-12          # the reference's path delay on both arcs (s)
ARCS = ("A negative_unate cell_rise", "A negative_unate cell_fall")


def order(name, mean, cost=0.0, ref=False, arc=0):
    """An order of mean leakage `mean` (W, both states equal) whose path delay on ARCS[arc] is
    the reference's x (1 + cost), the other arc the reference's."""
    paths = {a: REF_PATH for a in ARCS}
    paths[ARCS[arc]] = REF_PATH * (1 + cost)
    table = {"mid": dict(paths), "max_load": dict(paths)}
    return OrderResult(name, f"{name}.spice", ref, {"0": mean, "1": mean}, table, paths)


def rank(orders, flip=False, **kw):
    return Ranking("cell", orders[::-1] if flip else orders, W, **kw)


def test_defaults_are_the_stated_ones():
    """No arc may get slower on the path, and a saving must be at least 1 % (README)."""
    assert (MAX_DELAY_COST, MIN_SAVING) == (0.0, 0.01)
    rk = rank([order("ref", 1.0, ref=True), order("a", 0.9, cost=1e-9)])
    assert (rk.max_delay_cost, rk.min_saving) == (0.0, 0.01) and rk.build.name == "ref"


# ---- the budget: path cost at most P ------------------------------------------------------------
@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("budget", [0.05, 0.0, 0.2])
@pytest.mark.parametrize("arc", [0, 1])
def test_budget_just_inside_and_just_past(budget, arc, flip):
    """A cost of P x (1 -+ EPS) (or -+ EPS at P = 0) on either arc: within builds the order,
    past keeps the reference (the next order saves too little)."""
    for k, within in ((-1, True), (1, False)):
        cost = budget * (1 + k * EPS) if budget else k * EPS
        rk = rank([order("ref", 1.0, ref=True), order("a", 0.8, cost=cost, arc=arc), order("b", 0.995)], flip,
                  max_delay_cost=budget)
        # a negative change on one arc: the other arc's 0 is the largest
        assert rk.path_costs["a"] == ((pytest.approx(cost, abs=1e-12), ARCS[arc]) if cost > 0 else (0.0, ARCS[1 - arc]))
        assert rk.build.name == ("a" if within else "ref"), (cost, within)
        assert rk.best_any.name == "a"
        if not within:
            assert "costs more than" in rk.reason() and "a," in rk.reason()


def test_a_faster_order_is_within_any_budget():
    o = order("a", 0.8)
    o.paths = {ARCS[0]: REF_PATH * 0.7, ARCS[1]: REF_PATH * 0.8}
    rk = rank([order("ref", 1.0, ref=True), o])
    assert rk.path_costs["a"] == (pytest.approx(-0.2), ARCS[1]) and rk.build.name == "a"


# ---- the floor: saving at least S ---------------------------------------------------------------
@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("floor", [0.01, 0.2])
def test_floor_just_inside_and_just_past(floor, flip):
    for k, within in ((1, True), (-1, False)):
        saving = floor * (1 + k * EPS)
        rk = rank([order("ref", 1.0, ref=True), order("a", 1.0 - saving)], flip, min_saving=floor)
        assert rk.saving(rk.ref, rk.by_name["a"])[1] == pytest.approx(saving)
        assert rk.build.name == ("a" if within else "ref")
        if not within:
            assert rk.reason().startswith(f"no order saves {floor:.1%}")


@pytest.mark.parametrize("f, within", [(1 - 0.01, False), (1 + 0.01, True)])
def test_a_floor_of_zero_still_needs_a_saving_past_the_tie(f, within):
    """--min-saving 0: an order within TIE of the reference saves nothing the bench can tell."""
    rk = rank([order("ref", 1.0, ref=True), order("a", 1.0 - TIE * f)], min_saving=0.0)
    assert rk.build.name == ("a" if within else "ref")


# ---- several cells, one just past -------------------------------------------------------------
@pytest.mark.parametrize("side", ["budget", "floor"])
@pytest.mark.parametrize("planted", [0, 1, 2])
def test_one_cell_of_several_just_past(side, planted):
    """Three cells whose candidate sits just inside both limits, one of them planted just past
    one limit: only that cell keeps its reference."""
    got = []
    for k in range(3):
        past = k == planted
        cost = 0.05 * (1 + EPS) if past and side == "budget" else 0.05 * (1 - EPS)
        saving = 0.02 * (1 - EPS) if past and side == "floor" else 0.02 * (1 + EPS)
        rk = rank([order("ref", 1.0, ref=True), order("a", 1.0 - saving, cost=cost)], max_delay_cost=0.05,
                  min_saving=0.02)
        got.append(rk.build.name)
    assert got == ["ref" if k == planted else "a" for k in range(3)]


# ---- the selection on unequal inputs, both orders ----------------------------------------------
@pytest.mark.parametrize("flip", [False, True])
def test_the_least_leaky_qualifying_order_not_the_most(flip):
    """Two qualifying orders: the less leaky is built; a less leaky one past the budget is
    the best at any cost."""
    rk = rank([order("ref", 1.0, ref=True), order("lo", 0.7), order("hi", 0.9), order("best", 0.5, cost=0.3)], flip)
    assert rk.build.name == "lo" and rk.best_any.name == "best" and rk.most.name == "ref"
    assert rk.saving(rk.ref) == (pytest.approx(0.3), pytest.approx(0.3))


@pytest.mark.parametrize("flip", [False, True])
def test_of_tied_qualifying_orders_the_cheapest_not_the_dearest(flip):
    """b_dear (0.8, +2 % path) and c_cheap (0.8 x (1 + TIE/2), +1 %) tie in leakage: the least
    is b_dear (the least leaky, and the first name of the tie), c_cheap the one tie, and
    c_cheap is built: the tie's least path cost, not its largest nor its first name.  a_fast
    (0.9, +0 %) qualifies too but leaks more than the tie."""
    rk = rank([order("ref", 1.0, ref=True), order("a_fast", 0.9), order("b_dear", 0.8, cost=0.02),
               order("c_cheap", 0.8 * (1 + TIE / 2), cost=0.01)], flip, max_delay_cost=0.05)
    assert {n: c for n, (c, _) in rk.path_costs.items()} == {
        "ref": 0.0, "a_fast": 0.0, "b_dear": pytest.approx(0.02), "c_cheap": pytest.approx(0.01)}
    assert (rk.least.name, rk.ties, rk.build.name, rk.best_any.name) == ("b_dear", ["c_cheap"], "c_cheap", "c_cheap")


@pytest.mark.parametrize("flip", [False, True])
def test_path_cost_is_the_largest_change_over_arcs(flip):
    """The cost is the slowest arc's change, not the fastest's: +4 % on one arc, -6 % on the
    other costs +4 %, past a 3 % budget."""
    o = order("a", 0.8)
    o.paths = {ARCS[0]: REF_PATH * 1.04, ARCS[1]: REF_PATH * 0.94}
    if flip:
        o.paths = dict(reversed(list(o.paths.items())))
    rk = rank([order("ref", 1.0, ref=True), o], max_delay_cost=0.03)
    assert rk.path_costs["a"] == (pytest.approx(0.04), ARCS[0]) and rk.build.name == "ref"


# ---- across corners ---------------------------------------------------------------------------
@pytest.mark.parametrize("flip", [False, True])
def test_across_corners_one_order_that_holds_at_every_corner(flip):
    """At 25 C 'a' saves most but is past the budget at 125 C; 'b' holds at both: b.  Of two
    that hold at both, the larger smallest saving."""
    cold = rank([order("ref", 1.0, ref=True), order("a", 0.6), order("b", 0.8), order("c", 0.9)], flip)
    hot = rank([order("ref", 1.0, ref=True), order("a", 0.5, cost=0.1), order("b", 0.95), order("c", 0.7)], flip)
    assert (cold.build.name, hot.build.name) == ("a", "c")
    got = across_corners({"tt_025C_1v80": cold, "tt_125C_1v80": hot})
    assert got == {"build": "c", "reasons": {}}              # smallest savings: b 5 %, c 10 %
    hot2 = rank([order("ref", 1.0, ref=True), order("a", 0.5, cost=0.1), order("b", 0.95), order("c", 0.5, cost=0.1)],
                flip)
    assert across_corners({"tt_025C_1v80": cold, "tt_125C_1v80": hot2})["build"] == "b"


def test_across_corners_keeps_the_reference_with_each_corners_reason():
    cold = rank([order("ref", 1.0, ref=True), order("a", 0.6)])
    hot = rank([order("ref", 1.0, ref=True), order("a", 0.5, cost=0.1)])
    got = across_corners({"tt_025C_1v80": cold, "tt_125C_1v80": hot})
    assert got["build"] == "ref"
    assert got["reasons"]["tt_025C_1v80"] == "its answer a is not within the budget and floor at tt_125C_1v80"
    assert "costs more than" in got["reasons"]["tt_125C_1v80"]
    with pytest.raises(ValueError, match="no corner"):
        across_corners({})


# ---- garbled input ----------------------------------------------------------------------------
def test_missing_paths_or_arcs_are_errors_naming_them():
    o = order("a", 0.8)
    o.paths = None
    with pytest.raises(ValueError, match="a: no path delays measured"):
        rank([order("ref", 1.0, ref=True), o])
    o = order("a", 0.8)
    del o.paths[ARCS[1]]
    with pytest.raises(ValueError, match=f"different path arcs: \\['{ARCS[1]}'\\]"):
        rank([order("ref", 1.0, ref=True), o])
    with pytest.raises(ValueError, match="ref: mean leakage 0.0 W: not a measured leakage"):
        rank([order("ref", 0.0, ref=True), order("a", 0.8)])


# ---- the command line --------------------------------------------------------------------------
@pytest.mark.parametrize("args, error", [
    (["--max-delay-cost", "-1"], "-1 %: the delay budget is from 0 up to 1000 %"),
    (["--max-delay-cost", "nan"], "nan %: the delay budget is from 0 up to 1000 %"),
    (["--min-saving", "100"], "100 %: the saving floor is from 0 up to 100 %"),
    (["--min-saving", "x"], "'x' is not a percent"),
])
def test_budget_and_floor_refused_out_of_range(tmp_path, capsys, args, error):
    from crell.cli import main
    with pytest.raises(SystemExit) as e:
        main(["reorder", "tests/cases/crell_nand2.spice", "--temp", "25", "--out", str(tmp_path / "o"), *args])
    assert e.value.code == 2 and error in capsys.readouterr().err
    assert not (tmp_path / "o").exists()


def test_the_run_header_states_budget_and_floor(kit):
    from types import SimpleNamespace

    from crell.reorder import budget_text, command_line
    g = SimpleNamespace(ref=SimpleNamespace(path="c.spice"))
    assert "--max-delay-cost" not in command_line(kit, [g], [25.0], "o", 1, None)
    line = command_line(kit, [g], [25.0], "o", 1, None, 0.05, 0.02)
    assert line.endswith("--max-delay-cost 5 --min-saving 2")
    assert budget_text(0.05, 0.02) == ("delay budget 5 % on the fixed path, saving floor 2 % of the reference's "
                                       "mean leakage")
