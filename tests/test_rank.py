"""Ranking stack orders and reading state probabilities, on cases worked out step by step in the tests (no ngspice)."""
import pytest

from crell.errors import CrellError
from crell.orders.rank import TIE, OrderResult, Ranking, delay_cost, pareto
from crell.states.prob import read_state_prob, uniform

CASES = "tests/cases"


def _order(name, leak, mid, big=None, ref=False, paths=None):
    """An order with leakage {state: W}, arc delays {arc: s} at both stated points, and path
    delays {arc: s} (default: its delays at the middle point)."""
    return OrderResult(name, f"{name}.spice", ref, leak, {"mid": mid, "max_load": big or mid}, dict(paths or mid))


def test_pareto_front():
    pts = {"a": (1.0, 3.0), "b": (2.0, 2.0), "c": (3.0, 1.0), "d": (3.0, 3.0), "e": (2.0, 2.5), "f": (1.0, 3.0)}
    # d is dominated by b, e by b; a and f are equal: neither dominates the other
    assert pareto(pts) == {"a", "b", "c", "f"}
    # leakages within the tie are equal: the faster one dominates; just past the tie, not
    for f, front in ((0.99, {"b"}), (1.01, {"a", "b"})):
        assert pareto({"a": (1.0, 3.0), "b": (1.0 + 1e-4 * f, 2.0)}, tie=1e-4) == front, f


@pytest.mark.parametrize("flip", [False, True])
def test_pareto_front_in_both_orders(flip):
    """The front is the same whichever order the points come in, and the dominated one is the
    slower of two equal leakages and the leakier of two equal delays (not the faster or the
    less leaky)."""
    pts = [("slow", (1.0, 3.0)), ("fast", (1.0, 2.0)), ("leaky", (2.0, 1.0)), ("tight", (1.5, 1.0))]
    got = pareto(dict(pts[::-1] if flip else pts))
    assert got == {"fast", "tight"}


def test_delay_cost_is_the_worst_arcs_change():
    ref = _order("r", {"0": 1.0}, {"A cell_rise": 100e-12, "A cell_fall": 200e-12}, ref=True)
    o = _order("o", {"0": 1.0}, {"A cell_rise": 110e-12, "A cell_fall": 150e-12})
    assert delay_cost(o, ref, "mid") == (pytest.approx(0.10), "A cell_rise")
    faster = _order("f", {"0": 1.0}, {"A cell_rise": 90e-12, "A cell_fall": 190e-12})
    assert delay_cost(faster, ref, "mid") == (pytest.approx(-0.05), "A cell_fall")
    with pytest.raises(ValueError):
        delay_cost(_order("x", {"0": 1.0}, {"B cell_rise": 1e-12}), ref, "mid")


def _three(w_ref=3.0, w_a=1.0, w_b=2.0):
    d = lambda r, f: {"A cell_rise": r, "A cell_fall": f}
    return [_order("ref", {"0": w_ref, "1": 1.0}, d(100e-12, 100e-12), ref=True),
            _order("a", {"0": w_a, "1": 1.0}, d(120e-12, 100e-12)),      # least leaky, slower
            _order("b", {"0": w_b, "1": 1.0}, d(100e-12, 95e-12))]       # leaks less than ref, no slower


def test_ranking_uniform():
    rk = Ranking("cell", _three(), {"0": 0.5, "1": 0.5})
    assert rk.means == {"ref": 2.0, "a": 1.0, "b": 1.5}
    assert rk.least.name == rk.best_any.name == "a" and rk.most.name == "ref" and rk.ties == []
    assert rk.build.name == "b"                         # a costs 20 % on A's rise; b costs none
    assert rk.saving(rk.ref) == (pytest.approx(0.5), pytest.approx(0.25))
    assert rk.saving(rk.ref, rk.best_any) == (pytest.approx(1.0), pytest.approx(0.5))
    assert rk.costs["a"]["mid"] == (pytest.approx(0.2), "A cell_rise")
    assert rk.path_costs["a"] == (pytest.approx(0.2), "A cell_rise") and rk.reason() is None
    assert rk.front["mid"] == {"a", "b"}                # ref: b leaks less and is as fast
    ps = rk.per_state()
    assert ps["0"]["best"] == "a" and ps["0"]["saving_vs_reference"] == pytest.approx(2 / 3)
    assert ps["1"]["best"] == "ref" and ps["1"]["saving_vs_reference"] == 0     # all equal: the reference


def test_ranking_follows_the_state_probabilities():
    orders = _three()
    orders[1].leakage["1"] = 3.0          # a leaks least in state 0 only
    assert Ranking("cell", orders, {"0": 0.9, "1": 0.1}).least.name == "a"     # a: 1.2, b: 1.9, ref: 2.8
    assert Ranking("cell", orders, {"0": 0.1, "1": 0.9}).least.name == "b"     # a: 2.8, b: 1.1, ref: 1.2


@pytest.mark.parametrize("swap", [False, True])
def test_least_within_the_tie_goes_to_the_name(swap):
    """Means within TIE of the least tie and the least leaky is the first name; just past the
    tie the less leaky one, in both orders; the most leaky is the reference either way."""
    for f, tie in ((0.99, True), (1.01, False)):
        x, y = 1.0, 1.0 + 2 * f * TIE     # means 1 and 1 + f * TIE (state 1 leaks 1 in both)
        if swap:
            x, y = y, x
        rk = Ranking("cell", _three(w_ref=3.0, w_a=x, w_b=y), {"0": 0.5, "1": 0.5})
        want = "a" if tie or not swap else "b"
        assert rk.least.name == want and rk.most.name == "ref", (x, y)


@pytest.mark.parametrize("f, tied", [(1 - 0.01, True), (1 + 0.01, False)])
def test_tie_gate_just_past_its_limit(f, tied):
    """An order within TIE of the least leaky is a tie, and the faster tied order is built;
    just past TIE it is not."""
    orders = _three(w_a=1.0, w_b=1.0 + 2 * TIE * f)     # means: a 1.0, b 1.0 + TIE * f
    rk = Ranking("cell", orders, {"0": 0.5, "1": 0.5}, max_delay_cost=0.5)     # both within the budget
    assert rk.least.name == "a"
    assert (rk.ties == ["b"]) == tied
    assert rk.build.name == ("b" if tied else "a")     # b costs no delay, a 20 % on A's rise


def test_a_tied_reference_is_built():
    """Orders that leak the same as the reference save nothing: keep the reference, even
    where a tied order is faster on every arc (Crell answers a question of leakage)."""
    orders = _three(w_ref=1.0, w_a=1.0, w_b=1.5)
    rk = Ranking("cell", orders, {"0": 0.5, "1": 0.5})
    assert sorted([rk.least.name] + rk.ties) == ["a", "ref"] and rk.build.name == rk.best_any.name == "ref"
    assert rk.saving(rk.ref) == (0.0, 0.0) and rk.reason() == "the reference leaks least"
    faster = {"A cell_rise": 99e-12, "A cell_fall": 90e-12}                      # a: faster on every arc
    orders[1] = _order("a", {"0": 1.0, "1": 1.0}, faster)
    assert Ranking("cell", orders, {"0": 0.5, "1": 0.5}, min_saving=0.0).build.name == "ref"


def test_state_prob_file(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("# P(pin = 1)\nA 0.9\nB 0.5  # half\nC 0\n!A&B 0.25\nA&B 0.25\n!A&!B 0.25\nA&!B 0.25\n")
    sp = read_state_prob(p)
    w = sp.weights(["A", "B", "C"], "x")              # no state lines over A B C: the inputs
    assert w["100"] == pytest.approx(0.9 * 0.5 * 1.0) and w["111"] == 0.0
    assert sum(w.values()) == pytest.approx(1.0)
    assert sp.weights(["A", "B"], "y") == {"00": 0.25, "01": 0.25, "10": 0.25, "11": 0.25}
    assert uniform().weights(["A", "B"], "z") == {"00": 0.25, "01": 0.25, "10": 0.25, "11": 0.25}


@pytest.mark.parametrize("text, error", [
    ("A 1.5\n", "p.txt:1: probability 1.5 is outside [0, 1]"),
    ("A 0.5\nB x\n", "p.txt:2: 'x' is not a probability"),
    ("A 0.5 0.2\n", "p.txt:1: want 'PIN P' or 'WHEN P'"),
    ("A 0.5\nA 0.6\n", "p.txt:2: 'A' is given twice (line 1)"),
    ("A&A 0.5\n", "p.txt:1: 'A&A' is neither a pin name nor a full `when` state"),
    ("# nothing\n", "p.txt: no probabilities in the file"),
])
def test_state_prob_errors_name_file_and_line(tmp_path, text, error):
    p = tmp_path / "p.txt"
    p.write_text(text)
    with pytest.raises(CrellError) as e:
        read_state_prob(p)
    assert str(e.value).startswith(str(tmp_path / error.split(":")[0]) + error[len(error.split(":")[0]):])


def test_state_prob_missing_input_or_bad_sum(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("A 0.5\nB 0.5\n")
    with pytest.raises(CrellError, match=r"p.txt: no probability for input\(s\) C of crell_nand3"):
        read_state_prob(p).weights(["A", "B", "C"], "crell_nand3")
    p.write_text("!A&!B 0.5\nA&B 0.4\n")
    with pytest.raises(CrellError, match=r"p.txt:1: the state probabilities of nand2 \(A B\) sum to 0.9, not 1"):
        read_state_prob(p).weights(["A", "B"], "nand2")
    with pytest.raises(CrellError, match="none.txt: no such state-probability file"):
        read_state_prob(tmp_path / "none.txt")
