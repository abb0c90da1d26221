"""crell.reports.estimate.compare on hand-made figures: the worst error and the ranking pick on
unequal inputs, in both orders (a max taken for a min, or the other way, fails)."""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from crell.reports.estimate import compare, function_of


def _est(w: float) -> SimpleNamespace:
    return SimpleNamespace(paper_W=w, extended_W=w)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_and_pick_in_both_orders(flip):
    # two orders of one function, two states each; measured means 1.5 (a) and 3.0 (b) W:
    # the least-leaky is a.  The estimated means are 1.05 (a) and 1.0 (b): b ranks first (a
    # miss, excess 3.0 / 1.5 - 1 = 100 %).  Errors: a +10 % and -50 %, b -50 % and
    # 1.0 / 4.0 - 1 = -75 % (state 11), the worst.
    names = ["crell_nand2_nAB", "crell_nand2_nBA"]
    measured = {names[0]: {"01": 1.0, "11": 2.0}, names[1]: {"01": 2.0, "11": 4.0}}
    estimated = {names[0]: {"01": _est(1.1), "11": _est(1.0)}, names[1]: {"01": _est(1.0), "11": _est(1.0)}}
    cells = [SimpleNamespace(name=n) for n in (reversed(names) if flip else names)]
    g = compare(cells, measured, estimated)["nand2 svt"]
    assert g["worst"]["paper"]["cell"] == names[1] and g["worst"]["paper"]["state"] == "11"
    assert g["worst"]["paper"]["error"] == pytest.approx(-0.75)
    assert g["ranking"]["paper"]["pick"] == names[1] and not g["ranking"]["paper"]["hit"]
    assert g["ranking"]["paper"]["pick_excess"] == pytest.approx(1.0)
    assert g["mean_abs_error"]["paper"] == pytest.approx((0.1 + 0.5 + 0.5 + 0.75) / 4)


def test_a_right_pick_is_a_hit():
    measured = {"crell_nor3_pABC": {"0": 1.0}, "crell_nor3_pCBA": {"0": 2.0}}
    estimated = {"crell_nor3_pABC": {"0": _est(1.2)}, "crell_nor3_pCBA": {"0": _est(1.9)}}
    g = compare([SimpleNamespace(name=n) for n in measured], measured, estimated)["nor3 svt"]
    assert g["ranking"]["extended"]["hit"] and g["ranking"]["extended"]["pick"] == "crell_nor3_pABC"


def test_function_and_flavour_of_an_order():
    assert function_of("crell_oai21_hvt_nABC_pABC") == ("oai21", "hvt")
    assert function_of("crell_xor2_nA_B_An_Bn_pA_B_An_Bn") == ("xor2", "svt")
