"""crell check's sanity of every table value (crell.checks.check.sanity_rows), before and beside
its direct runs at a few points: a value that is not a number, a transition not above 0, a row
that falls with load, or a value far from what its load neighbours give fails naming the cell,
pin, sense, table and index, wherever in the grid it sits.  No ngspice."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from crell.checks import check as ck
from crell.checks.liberty import Table, read

from conftest import ROOT

SAMPLES = ROOT / "samples" / "sky130"
NAND2 = SAMPLES / "crell_nand2__tt_025C_1v80.lib"
FIRST_ROW = "0.0248292, 0.0279097, 0.0344141, 0.0483944"      # pin A's first cell_rise row, the first values


def _rows(path: Path):
    lib = read(path)
    return [r for c in lib.cells.values() for r in ck.sanity_rows(lib, c)]


def test_every_committed_table_is_sane():
    libs = sorted(SAMPLES.glob("**/*.lib")) + sorted((ROOT / "tests" / "cases" / "proof_lib").glob("*.lib"))
    rows = [r for p in libs for r in _rows(p)]
    assert len(libs) > 30 and len(rows) > 400 and all(r.ok for r in rows), [r.line() for r in rows if not r.ok][:3]


@pytest.mark.parametrize("value, why", [
    ("nan", "nan at index (3, 3)"),                    # the reproduction of the review
    ("-0.0344141", "-34.4141 ps at index (3, 3)"),      # negative: far below its neighbours' line
    ("0.344141", "is below 344.141 ps"),               # x10: the next load's value falls from it
    ("inf", "inf at index (3, 3)"),
])
def test_a_corrupt_value_anywhere_is_a_miss_naming_it(tmp_path, value, why):
    text = NAND2.read_text()
    assert text.count(FIRST_ROW) == 1
    bad = tmp_path / NAND2.name
    bad.write_text(text.replace(FIRST_ROW, FIRST_ROW.replace("0.0344141", value)))
    miss = [r for r in _rows(bad) if not r.ok]
    assert len(miss) == 1, [r.line() for r in miss]
    line = miss[0].line()
    assert line.startswith("MISS tt_025C_1v80 crell_nand2 values cell_rise of A negative_unate, every value: ") \
        and why in line, line


def _table(values, loads=(1e-15, 2e-15, 4e-15, 8e-15)):
    return Table(np.array([1e-11, 1e-10]), np.array(loads), np.array(values, dtype=float) * 1e-12)


GOOD = [[10.0, 12.0, 16.0, 24.0], [20.0, 22.0, 26.0, 34.0]]     # ps; every value on its neighbours' line


def test_a_good_table_is_sane():
    for name in ck.TABLES:
        assert ck._insane(_table(GOOD), name) == ""


@pytest.mark.parametrize("f, ok", [(1 - 0.9e-5, True), (1 - 1.1e-5, False)])
def test_a_fall_with_load_just_inside_and_past_the_rounding(f, ok):
    """MONOTONE_TOL (1e-5): the second load's value just under the first's."""
    v = [[10.0, 10.0 * f, 16.0, 24.0], [20.0, 22.0, 26.0, 34.0]]
    assert (ck._insane(_table(v), "cell_fall") == "") == ok


@pytest.mark.parametrize("j", [0, 1, 3])
@pytest.mark.parametrize("k, ok", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_a_value_against_its_neighbours_just_inside_and_past(j, k, ok):
    """x2 (NEIGHBOUR_FACTOR) of the line its two load neighbours give, above and below: at the
    first load (the line through the next two), inside, and at the last (the two before it)."""
    loads = np.array([1.0, 2.0, 4.0, 8.0])
    row = np.array([10.0, 20.0, 40.0, 80.0])          # on one line: each value what its neighbours give
    p = ck.neighbours(row, loads, j)
    assert p == pytest.approx(row[j])
    assert ck.near_neighbours(k * p, p) == ok


def test_a_value_far_from_its_neighbours_is_named_by_its_index():
    v = [[10.0, 12.0, 16.0, 24.0], [20.0, 22.0, 26.0, 34.0 * 3]]       # the last load x3: still rising
    got = ck._insane(_table(v), "cell_rise")
    assert "index (2, 4)" in got and "x the" in got, got


def test_below_zero_neighbours_leave_the_value_to_the_rise_rule():
    assert ck.near_neighbours(-5.0, -1.0) and ck.near_neighbours(123.0, 0.0)
    assert not ck.near_neighbours(float("nan"), 1.0)


@pytest.mark.parametrize("v, ok", [(1e-6, True), (0.0, False), (-1e-3, False)])
def test_a_transition_just_above_zero_and_at_it(v, ok):
    """The first load's transition just above 0 and at it (its neighbours' line is below 0 there,
    so only the rule under test decides)."""
    vals = [[v, 1.0, 4.0, 8.0], [20.0, 22.0, 26.0, 34.0]]
    got = ck._insane(_table(vals), "rise_transition")
    assert (got == "" if ok else "a transition not above 0" in got), got


def test_a_delay_below_zero_whose_neighbours_predict_below_zero_is_held_by_the_rise_alone():
    """A slow input and a light load: cell_rise below 0 at the smallest loads, rising."""
    vals = [[-3.0, -2.0, 0.0, 4.0], [20.0, 22.0, 26.0, 34.0]]
    assert ck._insane(_table(vals), "cell_rise") == ""


def test_a_missing_table_is_a_miss():
    lib = read(NAND2)
    cell = lib.cells["crell_nand2"]
    del cell.timing[0].tables["fall_transition"]
    miss = [r for r in ck.sanity_rows(lib, cell) if not r.ok]
    assert [r.item[3] for r in miss] == ["fall_transition"] and "no table" in miss[0].line()
