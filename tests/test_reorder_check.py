"""crell.checks.reorder without ngspice.  interpolate, the reorder check's NLDM lookup: off
the grid in both axes and in each axis's last interval, on a table whose four corners all
differ (each expected value from the bilinear formula), a point outside the grid
extrapolated from the edge cell as its docstring says, and garbled tables refused.  The
ranking and delay checks: findings of no cell, or a state without a value, are errors."""
from __future__ import annotations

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
