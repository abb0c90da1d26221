"""crell.checks.reorder without ngspice.  interpolate, the reorder check's NLDM lookup: off
the grid in both axes and in each axis's last interval, on a table whose four corners all
differ (each expected value from the bilinear formula), a point outside the grid
extrapolated from the edge cell as its docstring says, and garbled tables refused.  The
ranking and delay checks: findings of no cell, or a state without a value, are errors.  The
least-leaky order, the most leaky, the worst arc and the delay cost (the largest change over
arcs), each on unequal inputs listed in both orders; a mean and a delay judged within the
larger of their two bounds, each bound the larger in turn."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from crell.checks.reorder import check_delay_cost, check_leakage_ranking, interpolate
from crell.errors import CrellError

I1 = [0.01, 0.1, 0.5, 1.5]          # ns, input slew
I2 = [0.5, 2.0, 10.0]               # fF, load
# every value differs, and no two rows or columns differ by a constant: a swapped corner moves the result
V = [[1.0, 3.0, 11.0],
     [2.0, 5.0, 17.0],
     [4.0, 8.5, 26.0],
     [9.0, 15.0, 41.0]]


def bilinear(x: float, y: float, i: int, j: int) -> float:
    """The bilinear formula on the cell (i, j) of the grid, written out here."""
    fx = (x - I1[i]) / (I1[i + 1] - I1[i])
    fy = (y - I2[j]) / (I2[j + 1] - I2[j])
    return ((1 - fx) * (1 - fy) * V[i][j] + fx * (1 - fy) * V[i + 1][j]
            + (1 - fx) * fy * V[i][j + 1] + fx * fy * V[i + 1][j + 1])


@pytest.mark.parametrize("x, y, i, j", [
    (0.04, 1.1, 0, 0),          # off the grid in both axes, the first cell
    (0.3, 4.0, 1, 1),           # an inner cell
    (1.2, 1.1, 2, 0),           # the last interval of index_1
    (0.3, 7.5, 1, 1),
    (0.04, 9.0, 0, 1),          # the last interval of index_2
    (1.2, 9.0, 2, 1),           # the last interval of both
])
def test_off_the_grid_in_both_axes(x, y, i, j):
    corners = {V[i][j], V[i + 1][j], V[i][j + 1], V[i + 1][j + 1]}
    assert len(corners) == 4                                # the cell's four corners differ
    assert I1[i] < x < I1[i + 1] and I2[j] < y < I2[j + 1]
    want = bilinear(x, y, i, j)
    assert interpolate(I1, I2, V, x, y) == pytest.approx(want, rel=1e-12)
    # the neighbouring cell's formula gives another value (a cell off by one is caught)
    other = bilinear(x, y, i - 1 if i else i + 1, j)
    assert abs(other - want) > 1e-3 * want


def test_on_the_grid_and_the_axes_not_swapped():
    for a, x in enumerate(I1):
        for b, y in enumerate(I2):
            assert interpolate(I1, I2, V, x, y) == pytest.approx(V[a][b], rel=1e-12)
    vt = np.array(V).T.tolist()
    assert interpolate(I2, I1, vt, 1.1, 0.04) == pytest.approx(bilinear(0.04, 1.1, 0, 0), rel=1e-12)


@pytest.mark.parametrize("x, y, i, j", [
    (2.5, 5.0, 2, 1),           # past the last slew: the last cell, factor above 1
    (0.001, 5.0, 0, 1),         # below the first slew: the first cell, factor below 0
    (0.3, 20.0, 1, 1),          # past the last load
    (0.3, 0.1, 1, 0),           # below the first load
    (3.0, 30.0, 2, 1),          # past both
])
def test_outside_the_grid_extrapolates_from_the_edge_cell(x, y, i, j):
    """As the docstring says: linear extrapolation from the edge cell on that side."""
    assert "extrapolated linearly from the\n    edge cell" in interpolate.__doc__
    assert interpolate(I1, I2, V, x, y) == pytest.approx(bilinear(x, y, i, j), rel=1e-12)


@pytest.mark.parametrize("i1, i2, values, match", [
    (I1, I2, [row[:2] for row in V], "values are 4 x 2, the index 4 x 3"),
    (I1, I2, V[:3], "values are 3 x 3, the index 4 x 3"),
    (I1, I2, [V[0], V[1], V[2], V[3][:2]], "not a grid of numbers"),
    (I1, I2, np.array(V).T, "values are 3 x 4, the index 4 x 3"),
    (I1, I2, sum(V, []), "values are 12, the index 4 x 3"),
    (I1[:1], I2, V[:1], "fewer than 2"),
    ([0.01, 0.5, 0.1, 1.5], I2, V, "not increasing"),
    (I1, [0.5, 0.5, 10.0], V, "not increasing"),
    (I1, I2, [V[0], V[1], [4.0, float("nan"), 26.0], V[3]], "not a finite number"),
])
def test_a_garbled_table_raises(i1, i2, values, match):
    with pytest.raises(CrellError, match=rf"lib x: cell c A negative_unate cell_rise: .*{match}"):
        interpolate(i1, i2, values, 0.3, 4.0, "lib x: cell c A negative_unate cell_rise")


# ---- the ranking and delay checks: nothing to check is an error -------------------------------
def _findings(leak=(1e-12, 3e-12)):
    o = {"cell": "c_n", "mean_leakage": sum(leak) / 2, "leakage": list(leak)}
    c = {"vdd": 1.8, "orders": [o], "least_leaky": "c_n", "build": "c_n", "reference": "c_n",
         "saving_vs_most_leaky": {"fraction": 0.0}, "saving_vs_reference": {"fraction": 0.0}}
    return {"cells": [{"reference": "c_n", "inputs": ["A"], "states": ["!A", "A"], "corners": {"tt": c}}]}


def test_the_ranking_check_of_every_state():
    direct = {("c_n", "tt"): {"!A": 1e-12, "A": 3e-12}}
    means, picks, savings = check_leakage_ranking(_findings(), direct)
    assert len(means) == 3 and all(r.ok for r in means + picks + savings)


@pytest.mark.parametrize("what", ["no cell", "no order", "a direct state missing", "a findings state missing"])
def test_the_ranking_check_of_nothing_or_a_missing_state_fails(what):
    f, direct = _findings(), {("c_n", "tt"): {"!A": 1e-12, "A": 3e-12}}
    match = "c_n at tt: .*missing: A"
    if what == "no cell":
        f["cells"], match = [], "no cell"
    elif what == "no order":
        f["cells"][0]["corners"]["tt"]["orders"], match = [], "c_n at tt: the findings hold no order"
    elif what == "a direct state missing":
        del direct[("c_n", "tt")]["A"]
    else:
        f["cells"][0]["corners"]["tt"]["orders"][0]["leakage"], match = [1e-12], "c_n at tt: 2 direct and 1 findings"
    with pytest.raises(CrellError, match=match):
        check_leakage_ranking(f, direct)


def test_the_delay_check_of_nothing_fails():
    with pytest.raises(CrellError, match="no cell or no point"):
        check_delay_cost({"cells": [], "points": {}}, {})
    with pytest.raises(CrellError, match="no cell or no point"):
        check_delay_cost({**_findings(), "points": {}}, {})


# ---- the least, most and worst on unequal inputs, in both orders ------------------------------
ORDER = pytest.mark.parametrize("flip", [False, True], ids=["listed", "reversed"])
LEAK = {"c_b": 1e-12, "c_c": 2e-12, "c_a": 4e-12}   # W, uniform over both states; names not in leakage order


def _ranked(flip, least="c_b", most_saving=0.75):
    """Findings of three orders (least c_b, reference c_c, most c_a), listed least first or
    most first; the findings' least_leaky and saving against the most leaky as given."""
    names = list(LEAK)[::-1] if flip else list(LEAK)
    orders = [{"cell": n, "mean_leakage": LEAK[n], "leakage": [LEAK[n], LEAK[n]]} for n in names]
    c = {"vdd": 1.8, "orders": orders, "least_leaky": least, "build": "c_b", "reference": "c_c",
         "saving_vs_most_leaky": {"fraction": most_saving}, "saving_vs_reference": {"fraction": 0.5}}
    f = {"cells": [{"reference": "c_c", "inputs": ["A"], "states": ["!A", "A"], "corners": {"tt": c}}]}
    direct = {(n, "tt"): {"!A": LEAK[n], "A": LEAK[n]} for n in names}
    return f, direct


@ORDER
def test_the_direct_minimum_is_the_least_leaky_order(flip):
    """The pick is judged against the order of least direct mean (c_b, 1 pA), not the most
    leaky nor the first or last listed; a findings pick of the reference or of the most
    leaky order fails."""
    means, picks, savings = check_leakage_ranking(*_ranked(flip))
    (p,) = picks
    assert (p.best, p.best_direct, p.pick_direct) == ("c_b", 1e-12, 1e-12) and p.ok
    assert all(r.ok for r in means + savings)
    for wrong in ("c_c", "c_a"):
        (p,) = check_leakage_ranking(*_ranked(flip, least=wrong))[1]
        assert p.best == "c_b" and not p.ok, wrong


@ORDER
def test_the_saving_against_the_most_leaky_order(flip):
    """The saving against the most leaky is recomputed against c_a (4 pA): (4 - 1) / 4; a
    findings saving taken against the reference's 2 pA, (2 - 1) / 2, fails."""
    savings = check_leakage_ranking(*_ranked(flip))[2]
    most = {s.against: s for s in savings}["most_leaky"]
    assert most.direct == pytest.approx(0.75, rel=1e-12) and most.ok
    bad = {s.against: s for s in check_leakage_ranking(*_ranked(flip, most_saving=0.5))[2]}["most_leaky"]
    assert bad.direct == pytest.approx(0.75, rel=1e-12) and not bad.ok


@pytest.mark.parametrize("direct, off, ok", [
    (1e-12, 5e-16, True),       # the relative bound (1e-15) the larger: 5e-16 within it
    (1e-12, 2e-15, False),
    (1e-16, 1e-17, True),       # the absolute bound (1.8e-17) the larger: 1e-17 within it
    (1e-16, 3e-17, False),
])
def test_a_mean_is_judged_within_the_larger_bound(direct, off, ok):
    """A mean leakage within 0.1 % or 1e-17 A x VDD, whichever is larger, each bound the
    larger in turn."""
    from crell.checks.reorder import MeanRow
    assert MeanRow("c", "tt", direct + off, direct, 1.8).ok is ok


@pytest.mark.parametrize("table, off, ok", [
    (1e-10, 5e-15, True),       # the relative bound (1e-14) the larger
    (1e-10, 2e-14, False),
    (1e-12, 5e-16, True),       # the absolute bound (1e-15) the larger
    (1e-12, 2e-15, False),
])
def test_a_delay_is_judged_within_the_larger_bound(table, off, ok):
    """OpenSTA's delay within 0.01 % or 1 fs of the table, whichever is larger."""
    from crell.checks.reorder import DelayRow
    assert DelayRow("c", "tt", "mid", "worst arc", table + off, table).ok is ok


# the reference's arc delays (s) and the other order's change on each: B rise the slowest arc
# of both, A rise the largest change (+4 %), A fall the smallest (-6 %)
REF_DELAY = {("A", "cell_rise"): 100e-12, ("A", "cell_fall"): 80e-12,
             ("B", "cell_rise"): 120e-12, ("B", "cell_fall"): 90e-12}
CHANGE = {("A", "cell_rise"): 0.04, ("A", "cell_fall"): -0.06, ("B", "cell_rise"): -0.01, ("B", "cell_fall"): 0.02}


def _arc(pin, kind):
    return f"{pin} negative_unate {kind}"


def _lib_cell(delays, flip):
    """A cell view whose timing groups (A, B; B first if flip) hold constant cell_rise and
    cell_fall tables of the delays given."""
    from crell.checks.liberty import Table, TimingGroup
    groups = [TimingGroup(pin, "negative_unate",
                          {k: Table(np.array(I1) * 1e-9, np.array(I2) * 1e-15, np.full((4, 3), delays[(pin, k)]))
                           for k in ("cell_rise", "cell_fall")}) for pin in ("A", "B")]
    return SimpleNamespace(timing=groups[::-1] if flip else groups)


def _delay_findings(flip, worst=None, cost=0.04):
    """Findings of the reference c_r and the order c_o (built) at one point, from the tables
    of REF_DELAY and CHANGE; `worst` and `cost` the findings' worst arc delay of c_o and its
    delay cost."""
    other = {k: v * (1 + CHANGE[k]) for k, v in REF_DELAY.items()}
    delays = {"c_r": REF_DELAY, "c_o": other}
    orders = [{"cell": n, "worst_arc_delay": {"mid": max(d.values()) if n == "c_r" or worst is None else worst},
               "delays": {"mid": {_arc(*k): v for k, v in d.items()}},
               "delay_cost": {"mid": 0.0 if n == "c_r" else cost}} for n, d in delays.items()]
    c = {"orders": orders[::-1] if flip else orders, "reference": "c_r", "build": "c_o",
         "delay_cost": {"mid": {"fraction": cost}}}
    f = {"cells": [{"reference": "c_r", "corners": {"tt": c}}], "points": {"mid": {"input_slew": 0.3e-9, "load": 4e-15}}}
    cells = {n: _lib_cell(d, flip) for n, d in delays.items()}
    return f, cells, other


@ORDER
def test_the_worst_arc_and_the_delay_cost_are_the_largest(monkeypatch, flip):
    """The worst arc row holds each order's slowest arc (B rise: 120 ps, 118.8 ps) and the
    delay cost the largest change over arcs (+4 % on A rise, not -6 % on A fall), arcs and
    orders in both orders; findings that give c_o's fastest arc, or its smallest change,
    fail."""
    from crell.checks import reorder
    f, cells, other = _delay_findings(flip)
    monkeypatch.setattr(reorder, "read", lambda path: SimpleNamespace(cells=cells))
    libs = {(n, "tt"): f"{n}.lib" for n in cells}
    rows, costs = check_delay_cost(f, libs)
    worst = {r.order: r for r in rows if r.arc.startswith("worst arc")}
    assert worst["c_r"].arc == worst["c_o"].arc == f"worst arc ({_arc('B', 'cell_rise')})"
    assert worst["c_r"].table / 1e-12 == pytest.approx(120) and worst["c_o"].table / 1e-12 == pytest.approx(118.8)
    assert len(rows) == 2 * (1 + 4) and all(r.ok for r in rows)
    assert [(c.cell, c.table) for c in costs] == [("c_r", pytest.approx(0.04)), *(
        (n, pytest.approx(0.04 if n == "c_o" else 0.0, abs=1e-12)) for n in (["c_o", "c_r"] if flip else ["c_r", "c_o"]))]
    assert all(c.ok for c in costs)

    f, _, _ = _delay_findings(flip, worst=min(other.values()), cost=-0.06)
    rows, costs = check_delay_cost(f, libs)
    assert [r.ok for r in rows if r.arc.startswith("worst arc")] == ([False, True] if flip else [True, False])
    assert [c.ok for c in costs if c.table != pytest.approx(0.0, abs=1e-12)] == [False, False]
