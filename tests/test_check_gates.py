"""`crell check`'s gates, reader, parser and interpolation, without ngspice: every gate just
past and just inside its limit on both sides, for its relative term and its absolute floor;
one entry planted past its limit among many that pass; worst values in both orders; garbled
and missing inputs failing with a message that names them."""
from __future__ import annotations

import dataclasses
import math
import shutil

import numpy as np
import pytest

from crell.checks import check, direct, entries, logic
from crell.checks.check import (DELAY_ABS, DELAY_REL, LEAK_CURRENT, LEAK_REL, TIGHT_CURRENT, TIGHT_REL, Job,
                                Measured, Row, limit_rows, leakage_rows, lookup, timing_rows)
from crell.errors import CrellError
from crell.checks.liberty import CellView, CheckError, LibView, Table, TimingGroup, read

from conftest import ROOT

VDD = 1.8
TH = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
      "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
      "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}


# ---- the Boolean parser ----------------------------------------------------------------------
@pytest.mark.parametrize("text, truth", [
    ("!(A&(B|C))", lambda a, b, c: not (a and (b or c))),
    ("A B + C'", lambda a, b, c: (a and b) or not c),          # space is and; ' is not; and before or
    ("A*B|!C", lambda a, b, c: (a and b) or not c),
    ("A^B&C", lambda a, b, c: a != (b and c)),                  # and before xor
    ("A|B^C", lambda a, b, c: a or (b != c)),                   # xor before or
    ("(A+B)'*1", lambda a, b, c: not (a or b)),
    ("!A&!B&C", lambda a, b, c: (not a) and (not b) and c),
])
def test_parser_truth_tables(text, truth):
    f, _ = logic.parse(text)
    for v in logic.states(["A", "B", "C"]):
        assert f(v) == truth(v["A"], v["B"], v["C"]), (text, v)


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A|B)", "A & # B", "A&&B"])
def test_parser_refuses_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_sensitised_side_states():
    got = logic.sensitised("!(A&(B|C))", ["A", "B", "C"])
    a = [s for s in got if s.pin == "A"]
    assert [dict(s.side) for s in a] == [{"B": False, "C": True}, {"B": True, "C": False}, {"B": True, "C": True}]
    assert {s.sense for s in got} == {"negative_unate"}
    x = logic.sensitised("A^B", ["A", "B"])
    assert [(s.pin, dict(s.side), s.sense) for s in x] == [
        ("A", {"B": False}, "positive_unate"), ("A", {"B": True}, "negative_unate"),
        ("B", {"A": False}, "positive_unate"), ("B", {"A": True}, "negative_unate")]
    with pytest.raises(logic.LogicError, match="not an input pin"):
        logic.sensitised("A&D", ["A", "B"])


# ---- interpolation ----------------------------------------------------------------------------
def _table():
    """A 3 x 3 table whose values all differ (no two corners of any cell equal)."""
    return Table(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 50.0]),
                 np.array([[1.0, 3.0, 7.0], [2.0, 5.0, 11.0], [6.0, 9.0, 20.0]]))


def test_lookup_off_grid_both_axes():
    t = _table()
    # first interval of both axes: x = 1.25 (u = 0.25), y = 14 (w = 0.4)
    want = 0.75 * 0.6 * 1.0 + 0.25 * 0.6 * 2.0 + 0.75 * 0.4 * 3.0 + 0.25 * 0.4 * 5.0
    assert lookup(t, 1.25, 14.0) == pytest.approx(want, rel=1e-12)
    # last interval of both axes: x = 3.5 (u = 0.75), y = 41 (w = 0.7)
    want = 0.25 * 0.3 * 5.0 + 0.75 * 0.3 * 9.0 + 0.25 * 0.7 * 11.0 + 0.75 * 0.7 * 20.0
    assert lookup(t, 3.5, 41.0) == pytest.approx(want, rel=1e-12)
    # on the grid: the value itself; along one axis: linear
    assert lookup(t, 2.0, 20.0) == 5.0 and lookup(t, 4.0, 50.0) == 20.0
    assert lookup(t, 2.0, 35.0) == pytest.approx(8.0, rel=1e-12)
    # swapping the axes gives another value (a swapped index would be caught)
    assert lookup(Table(t.loads, t.slews, t.values), 14.0, 1.25) != lookup(t, 1.25, 14.0)


def test_lookup_extends_past_the_ends():
    t = _table()
    assert lookup(t, 5.0, 50.0) == pytest.approx(20.0 + (20.0 - 11.0) / 2.0, rel=1e-12)
    assert lookup(t, 4.0, 5.0) == pytest.approx(6.0 - (9.0 - 6.0) / 2.0, rel=1e-12)


@pytest.mark.parametrize("which", ["check", "reorder check"])
def test_lookup_outward_past_both_ends_at_once(which):
    """Past the last index on both axes (the last interval's cell extended, u = w = 1.5) and
    before the first on both (u = w = -0.5), worked from _table(): crell check's lookup and the
    reorder check's own interpolate alike."""
    from crell.checks.reorder import interpolate
    t = _table()
    f = (lambda x, y: lookup(t, x, y)) if which == "check" else \
        (lambda x, y: interpolate(t.slews, t.loads, t.values, x, y))
    # x = 5 (u = (5 - 2) / 2), y = 65 (w = (65 - 20) / 30): 0.25 x 5 - 0.75 x 9 - 0.75 x 11 + 2.25 x 20
    assert f(5.0, 65.0) == pytest.approx(31.25, rel=1e-12)
    # x = 0.5 (u = -0.5), y = 5 (w = -0.5): 2.25 x 1 - 0.75 x 2 - 0.75 x 3 + 0.25 x 5
    assert f(0.5, 5.0) == pytest.approx(-0.25, rel=1e-12)


def test_check_points_off_the_grid():
    s, c = np.geomspace(0.01e-9, 1.5e-9, 10), np.geomspace(0.5e-15, 0.15e-12, 8)
    pts = check.choose_points(s, c, 7)
    assert len(pts) == 7 and len(set(pts)) == 7
    assert all(p.slew not in s and p.load not in c for p in pts)
    assert all(s[0] < p.slew < s[-1] and c[0] < p.load < c[-1] for p in pts)
    # the last interval of both axes is the first point
    assert s[-2] < pts[0].slew < s[-1] and c[-2] < pts[0].load < c[-1]
    assert check.choose_points(s, c, 7) == pts                   # a fixed order
    assert len(check.choose_points(s, c, 200)) == 9 * 7          # every middle once


# ---- the gates --------------------------------------------------------------------------------
def _row(entry, written, direct_, rel, floor, **kw):
    return Row(entry, "tt_025C_1v80", "c", "w", written, direct_, rel, floor, **kw)


@pytest.mark.parametrize("rel, floor, big, small", [
    (DELAY_REL, DELAY_ABS, 300e-12, 20e-12),                         # delay and slew: 5 % or 2 ps
    (LEAK_REL, LEAK_CURRENT * VDD, 1e-9, 1e-13),                     # leakage headline: 5 % or 1 pA x VDD
    (TIGHT_REL, TIGHT_CURRENT * VDD, 1e-12, 1e-16),                  # leakage tight: 0.5 % or 1e-17 A x VDD
])
def test_gate_just_past_and_just_inside(rel, floor, big, small):
    """Where the relative term governs (big) and where the floor does (small), above and below."""
    assert rel * big > floor and rel * small < floor
    for x in (big, small):
        lim = max(rel * x, floor)
        for sign in (1, -1):
            assert not _row("cell_rise", x + sign * 1.01 * lim, x, rel, floor).ok
            assert _row("cell_rise", x + sign * 0.99 * lim, x, rel, floor).ok
    # the statement of work's own examples: 300 ps x 1.051 and x 0.949; 20 ps +-2.01 ps
    if floor == DELAY_ABS:
        assert not _row("cell_fall", 300e-12 * 1.051, 300e-12, rel, floor).ok
        assert not _row("cell_fall", 300e-12 * 0.949, 300e-12, rel, floor).ok
        assert _row("cell_fall", 300e-12 * 1.049, 300e-12, rel, floor).ok
        assert not _row("cell_fall", 22.01e-12, 20e-12, rel, floor).ok
        assert not _row("cell_fall", 17.99e-12, 20e-12, rel, floor).ok
        assert _row("cell_fall", 21.99e-12, 20e-12, rel, floor).ok


def test_max_capacitance_gate():
    """written: max_transition; direct: the worst transition at max_capacitance.  Above the
    limit fails always; below it fails only where the value is not the grid's edge."""
    for mt in (1.5e-9, 20e-12):                                   # relative term, then the 2 ps floor
        lim = max(DELAY_REL * mt, DELAY_ABS)
        for edge in (True, False):
            r = _row("max_capacitance", mt, mt, DELAY_REL, DELAY_ABS, grid_edge=edge)
            assert r.limit == lim
            assert not dataclasses.replace(r, direct=mt + 1.01 * lim).ok
            assert dataclasses.replace(r, direct=mt + 0.99 * lim).ok
            assert dataclasses.replace(r, direct=mt - 1.01 * lim).ok == edge
            assert dataclasses.replace(r, direct=mt - 0.99 * lim).ok


def test_a_miss_is_never_ok():
    assert not _row("cell_rise", math.nan, math.nan, 1, 1, why="no group").ok


# ---- a small library, built here, through the verdict -----------------------------------------
S = np.array([0.01e-9, 0.1e-9, 1.0e-9])
L = np.array([1e-15, 10e-15, 100e-15])


def _tab(base: float) -> Table:
    return Table(S, L, base * (1 + np.add.outer(np.arange(3), 2 * np.arange(3)) + 0.1 * np.arange(9).reshape(3, 3)))


def _cell(name="nand", function="!(A&B)", senses=("negative_unate", "negative_unate")) -> CellView:
    groups = [TimingGroup(p, s, {k: _tab(b) for k, b in zip(("cell_rise", "cell_fall", "rise_transition",
                                                                 "fall_transition"), (30e-12, 10e-12, 80e-12, 60e-12))})
              for p, s in zip(("A", "B"), senses)]
    leak = [("!A&!B", 1e-14), ("!A&B", 2e-14), ("A&!B", 3e-14), ("A&B", 4e-9)]
    return CellView(name, ["A", "B"], "Y", function, {"VPWR": "primary_power", "VGND": "primary_ground"},
                    {"VPWR": VDD, "VGND": 0.0}, leak, float(np.mean([v for _, v in leak])), groups,
                    50e-15, 1.5e-9)


def _lib(cells) -> LibView:
    return LibView(ROOT / "x.lib", 1e-9, 1e-12, 1e-9, 25.0, VDD, "tt", dict(TH), 1.5e-9, {c.name: c for c in cells})


def _job(cell, pts=None, maxcap=None) -> Job:
    return Job(_lib([cell]), cell, ROOT / "x.spice", [], "", pts or [direct.Point(0.3e-9, 30e-15)],
               maxcap if maxcap is not None else [direct.Point(1e-9, cell.max_capacitance)])


def _measured(job: Job, scale=None, mt=1.45e-9) -> Measured:
    """Direct values equal to what the tables give, times scale[(pin, table, point)]."""
    scale = scale or {}
    edges = []
    cell = job.cell
    for inst in direct.instances(cell):
        g = next(x for x in cell.timing if x.related_pin == inst.pin)
        out_up = inst.up == (inst.sense == "positive_unate")
        d, t = ("cell_rise", "rise_transition") if out_up else ("cell_fall", "fall_transition")
        for pt in job.points:
            edges.append(direct.Edge(inst, pt, out_up,
                                     lookup(g.tables[d], pt.slew, pt.load) * scale.get((inst.pin, d, pt), 1),
                                     lookup(g.tables[t], pt.slew, pt.load) * scale.get((inst.pin, t, pt), 1)))
    maxcap = [direct.Edge(inst, pt, True, 0.0, mt) for inst in direct.instances(cell)[:1] for pt in job.maxcap]
    leak = {"00": 1e-14, "01": 2e-14, "10": 3e-14, "11": 4e-9}
    return Measured(leak, edges, maxcap, ROOT / "deck.sp")


def test_verdict_passes_a_right_library():
    job = _job(_cell())
    rows = leakage_rows(job, _measured(job)) + timing_rows(job, _measured(job)) + limit_rows(job, _measured(job), 1.5e-9)
    assert rows and all(r.ok for r in rows), [r.line() for r in rows if not r.ok]
    # the rest: test_check_entries, and every table's values: tests/test_check_sanity.py
    assert {r.entry for r in rows} == set(check.ENTRIES) - set(check.OTHER) - {"values"}


def planted(written: float, k: float, rel: float, floor: float) -> float:
    """The direct value d with |written - d| = |k| x max(rel x d, floor), d above written for
    k > 0, below for k < 0: just past the limit for |k| = 1.01, just inside for 0.99."""
    d = written / (1 - k * rel)                 # where the relative term governs
    if rel * d < floor:
        d = written + k * floor                 # where the floor does
    return d


def test_verdict_one_planted_entry_each_side():
    """Each (pin, table, point) in turn moved just past its limit, up and down, while every
    other entry is right: exactly that entry fails; moved just inside, every entry passes.
    The two points put the relative term (5 %) and the floor (2 ps) in charge."""
    pts = [direct.Point(0.3e-9, 30e-15), direct.Point(0.02e-9, 2e-15)]
    job = _job(_cell(), pts=pts)
    base = timing_rows(job, _measured(job))
    key = lambda r: (r.where.split()[0], r.entry, next(p for p in pts if f"slew {p.slew * 1e9:.5g} ns" in r.where))
    assert len(base) == 2 * 4 * 2 and len({key(r) for r in base}) == len(base)
    assert {r.limit == DELAY_ABS for r in base} == {True, False}
    for r in base:
        for k in (1.01, -1.01, 0.99, -0.99):
            d = planted(r.written, k, DELAY_REL, DELAY_ABS)
            rows = timing_rows(job, _measured(job, {key(r): d / r.direct}))
            moved = next(x for x in rows if key(x) == key(r))
            assert moved.direct == pytest.approx(d, rel=1e-12)
            assert moved.error / moved.limit == pytest.approx(abs(k), rel=1e-9)
            bad = [key(x) for x in rows if not x.ok]
            assert bad == ([] if abs(k) < 1 else [key(r)]), (key(r), k, bad)


def test_verdict_floor_and_relative_both_reached():
    """The library above puts some values under 40 ps (2 ps floor) and some above (5 %)."""
    job = _job(_cell(), pts=[direct.Point(0.3e-9, 30e-15), direct.Point(0.02e-9, 2e-15)])
    rows = timing_rows(job, _measured(job))
    assert {r.limit == DELAY_ABS for r in rows} == {True, False}


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_largest_side_state_in_both_orders(order):
    """Two edges of one table at one point with unequal values, in both orders: the direct
    value is the larger, so a table written from the smaller fails."""
    cell = _cell()
    job = _job(cell)
    m = _measured(job)
    pt = job.points[0]
    g = cell.timing[0]
    want = lookup(g.tables["cell_fall"], pt.slew, pt.load)
    edges = [e for e in m.edges if not (e.inst.pin == "A" and e.out_up is False)]
    a_fall = [e for e in m.edges if e.inst.pin == "A" and e.out_up is False]
    assert len(a_fall) >= 2
    # unequal values, the larger equal to the written one, the rest smaller
    vals = [want * order[0] / 1.2, want * order[1] / 1.2] + [want / 1.2] * (len(a_fall) - 2)
    edges += [dataclasses.replace(e, delay=v) for e, v in zip(a_fall, vals)]
    rows = timing_rows(job, dataclasses.replace(m, edges=edges))
    r = next(x for x in rows if x.entry == "cell_fall" and x.where.startswith("A "))
    assert r.direct == pytest.approx(want) and r.ok
    # written from the smaller: fails
    edges2 = [e for e in edges if not (e.inst.pin == "A" and e.out_up is False)]
    edges2 += [dataclasses.replace(e, delay=v * 1.2) for e, v in zip(a_fall, vals)]
    rows = timing_rows(job, dataclasses.replace(m, edges=edges2))
    assert not next(x for x in rows if x.entry == "cell_fall" and x.where.startswith("A ")).ok


def test_measured_sense_decides_the_table():
    """Edges measured the other way (a swapped sense): rise values land in cell_fall and the
    function's prediction and the group's timing_sense are both named as misses."""
    cell = _cell()
    job = _job(cell)
    m = _measured(job)
    flipped = [dataclasses.replace(e, out_up=not e.out_up) if e.inst.pin == "B" else e for e in m.edges]
    rows = timing_rows(job, dataclasses.replace(m, edges=flipped))
    bad = {(r.entry, r.where.split(":")[0]) for r in rows if not r.ok}
    assert ("function", "pin B") in bad and ("timing_sense", "pin B") in bad
    assert all(r.ok for r in rows if r.where.startswith("A "))


def test_leakage_rows_gates_and_whens():
    job = _job(_cell())
    m = _measured(job)
    rows = leakage_rows(job, m)
    assert all(r.ok for r in rows)
    assert len([r for r in rows if r.entry == "leakage_power"]) == 8      # 4 states x 2 gates
    # a femtowatt state doubled: the tight gate fails, the headline passes (its 1 pA floor)
    m2 = dataclasses.replace(m, leakage={**m.leakage, "01": 1e-14})
    r2 = [r for r in leakage_rows(job, m2) if "01" in r.where and r.entry == "leakage_power"]
    assert {r.gate: r.ok for r in r2} == {"headline": True, "tight": False}
    # two femtowatt states swapped in the file: both caught by the tight gate
    cell = dataclasses.replace(job.cell, leakage=[("!A&!B", 2e-14), ("!A&B", 1e-14), ("A&!B", 3e-14), ("A&B", 4e-9)])
    bad = {r.where for r in leakage_rows(dataclasses.replace(job, cell=cell), m) if not r.ok}
    assert bad == {"state AB=00 (when '!A&!B')", "state AB=01 (when '!A&B')"}
    # a when that holds in two states, one given twice, one state with none
    cell = dataclasses.replace(job.cell, leakage=[("!A", 1e-14), ("A&!B", 3e-14), ("B&A", 4e-9), ("A&B", 4e-9)])
    why = [r.why for r in leakage_rows(dataclasses.replace(job, cell=cell), m) if r.why]
    assert any("holds in 2 states" in w for w in why) and any("also has when" in w for w in why)
    assert sum("no leakage_power group" in w for w in why) == 2


@pytest.mark.parametrize("order", [(1.0, 1.3), (1.3, 1.0)])
def test_cell_leakage_is_the_mean_not_the_largest(order):
    job = _job(_cell())
    m = _measured(job)
    m = dataclasses.replace(m, leakage={"00": 1e-12 * order[0], "01": 1e-12 * order[1], "10": 1e-12, "11": 1e-12})
    want = float(np.mean(list(m.leakage.values())))
    r = next(r for r in leakage_rows(job, m) if r.entry == "cell_leakage_power")
    assert r.direct == pytest.approx(want) and r.direct < max(m.leakage.values())


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_max_capacitance_takes_the_worst_transition(order):
    job = _job(_cell(), maxcap=[direct.Point(0.1e-9, 50e-15), direct.Point(1e-9, 50e-15)])
    m = _measured(job)
    inst = direct.instances(job.cell)[0]
    m = dataclasses.replace(m, maxcap=[direct.Edge(inst, p, True, 0, 1.2e-9 * f) for p, f in zip(job.maxcap, order)])
    r = next(r for r in limit_rows(job, m, 1.5e-9) if r.entry == "max_capacitance")
    assert r.direct == pytest.approx(1.44e-9)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_max_capacitance_slews_where_the_tables_are_largest(order):
    """The slews the written transition tables are largest at, at max_capacitance, for every
    table whose largest value there is within 10 % of the largest of all (9 at the last slew;
    8.5 at the middle one: kept; 7.5 at the first: left out), whichever table holds which."""
    cell = _cell()
    big = Table(S, L, np.array([[1, 2, 3], [2, 3, 4], [9, 9, 9]]) * 1e-10)
    near = Table(S, L, np.array([[1, 2, 3], [8.5, 8.5, 8.5], [1, 1, 1]]) * 1e-10)
    far = Table(S, L, np.array([[7.5, 7.5, 7.5], [1, 1, 1], [1, 1, 1]]) * 1e-10)
    tabs = (big, near) if order[0] > order[1] else (near, big)
    cell.timing[0].tables["rise_transition"], cell.timing[0].tables["fall_transition"] = tabs
    cell.timing[1].tables["rise_transition"], cell.timing[1].tables["fall_transition"] = (far, far)
    assert {p.slew for p in check.maxcap_points(cell)} == {S[2], S[1]}
    assert all(p.load == cell.max_capacitance for p in check.maxcap_points(cell))


def test_max_transition_against_the_header():
    job = _job(_cell())
    m = _measured(job)
    r = next(r for r in limit_rows(job, m, 1.5e-9) if r.entry == "max_transition")
    assert r.ok
    assert not next(r for r in limit_rows(job, m, 0.75e-9) if r.entry == "max_transition").ok
    assert not next(r for r in limit_rows(job, m, 1.5e-9 * (1 + 2e-6)) if r.entry == "max_transition").ok


@pytest.mark.parametrize("header, written, ok", [
    # relative: SAME (1e-6) of the header's 1.5 ns = 1.5 fs, above the 1 fs floor
    (1.5e-9, 1.5e-9 * (1 + 0.9e-6), True), (1.5e-9, 1.5e-9 * (1 + 1.1e-6), False),
    (1.5e-9, 1.5e-9 * (1 - 0.9e-6), True), (1.5e-9, 1.5e-9 * (1 - 1.1e-6), False),
    # absolute floor: a header of 0.1 ns, 1e-6 of it is 0.1 fs, the floor 1 fs binds
    (0.1e-9, 0.1e-9 + 0.9e-15, True), (0.1e-9, 0.1e-9 + 1.1e-15, False),
    (0.1e-9, 0.1e-9 - 0.9e-15, True), (0.1e-9, 0.1e-9 - 1.1e-15, False),
])
def test_max_transition_just_inside_and_just_past_each_side(header, written, ok):
    cell = _cell()
    cell.max_transition = written
    job = _job(cell)
    r = next(r for r in limit_rows(job, _measured(job), header) if r.entry == "max_transition")
    assert r.ok == ok, r.line()


def test_max_transition_missing_everywhere_is_a_miss():
    """Neither the pin nor the library states one: a miss naming that, never the header's value."""
    cell = _cell()
    cell.max_transition = None
    job = _job(cell)
    job.lib.default_max_transition = None
    r = next(r for r in limit_rows(job, _measured(job), 1.5e-9) if r.entry == "max_transition")
    assert not r.ok and "neither the pin nor the library states one" in r.line()


def test_figures_worst_and_median_in_both_orders():
    rows = [_row("cell_rise", 100e-12 * f, 100e-12, DELAY_REL, DELAY_ABS) for f in (1.01, 1.03, 1.02)]
    for rs in (rows, rows[::-1]):
        line = next(x for x in check.figures(rs) if x.startswith("cell_rise"))
        assert "worst 3.000%" in line and "median 2.000%" in line, line


# ---- garbled and missing inputs ---------------------------------------------------------------
def _wave(lines):
    return "\n".join(lines) + "\n"


def _point_text(insts, t, vs):
    head = "time " + " ".join(f"v(t{i}_y)" for i in range(len(insts)))
    return _wave([head] + [" ".join(f"{x:.9e}" for x in (tt, *row)) for tt, row in zip(t, vs)])


def _ramp_job():
    cell = _cell(function="!A", senses=("negative_unate",))
    cell = dataclasses.replace(cell, inputs=["A"], timing=cell.timing[:1])
    lib = _lib([cell])
    pt = direct.Point(0.1e-9, 10e-15)
    insts = direct.instances(cell)
    return lib, cell, pt, insts


def _waves(lib, pt, insts, cut=False, unsettled=False, flat=False, short=0.0):
    """The outputs' ramps; `short` (V): each ends that far from its rail."""
    _, t0, tstop = direct.timeline(lib, pt)
    t = np.linspace(0, tstop, 4001)
    vs = []
    for tt in t:
        row = []
        for inst in insts:
            start = VDD if inst.up else 0.0          # INV: the output starts opposite the input
            end = VDD - start + (short if start else -short)
            x = np.clip((tt - t0 - 20e-12) / 100e-12, 0, 1)
            v = start + (end - start) * x if not flat else start
            if unsettled and inst.entry:
                v = 0.5 * VDD if tt < t0 + 1e-12 else v
            row.append(v)
        vs.append(row)
    if cut:
        t, vs = t[:2000], vs[:2000]
    return _point_text(insts, t, vs)


def test_read_point_reads_a_clean_waveform():
    lib, cell, pt, insts = _ramp_job()
    got = direct.read_point(_waves(lib, pt, insts), lib, cell, insts, 0, pt, "deck")
    for e in got:
        assert e.out_up == (not e.inst.up)
        assert e.transition == pytest.approx(60e-12, rel=1e-3)       # 20-80 % of a 100 ps ramp


@pytest.mark.parametrize("short, ok", [(0.0355, True), (0.0365, False)])
def test_read_point_an_end_just_inside_and_just_past_its_rail(short, ok):
    """SETTLED (2 % of VDD: 36 mV): outputs ending 35.5 mV short of their rail (rising and
    falling alike) are measured, 36.5 mV short are not at the other rail."""
    lib, cell, pt, insts = _ramp_job()
    assert {i.up for i in insts} == {True, False}
    text = _waves(lib, pt, insts, short=short)
    if ok:
        assert len(direct.read_point(text, lib, cell, insts, 0, pt, "deck")) == len(insts)
    else:
        with pytest.raises(CheckError, match="not at the other rail"):
            direct.read_point(text, lib, cell, insts, 0, pt, "deck")


@pytest.mark.parametrize("kind, match", [("cut", "ended at"), ("unsettled", "not settled"), ("flat", "not at the other rail"),
                                         ("columns", "columns"), ("garbled", "unreadable"), ("empty", "no waveform")])
def test_read_point_refuses_garbled(kind, match):
    lib, cell, pt, insts = _ramp_job()
    text = _waves(lib, pt, insts, cut=kind == "cut", unsettled=kind == "unsettled", flat=kind == "flat")
    if kind == "columns":
        text = text.replace("v(t1_y)", "v(t9_y)")
    if kind == "garbled":
        lines = text.splitlines()
        lines[50] = lines[50][:20] + " x!"
        text = "\n".join(lines)
    if kind == "empty":
        text = ""
    with pytest.raises(CheckError, match=match):
        direct.read_point(text, lib, cell, insts, 0, pt, "deck")


def test_read_leakage_refuses_missing():
    cell = _cell()
    out = "@leak 00\ni(vl_vpwr) = -1.1e-14\ni(vl_vgnd) = 1e-14\ni(vl_a) = 0\ni(vl_b) = 0\n@end\n"
    got = direct.read_leakage(out, cell, VDD, ["00"], "deck")
    assert got["00"] == pytest.approx(1.8e-14)
    with pytest.raises(CheckError, match="state 01: no output"):
        direct.read_leakage(out, cell, VDD, ["00", "01"], "deck")
    with pytest.raises(CheckError, match="no current of source VL_VGND"):
        direct.read_leakage(out.replace("i(vl_vgnd) = 1e-14\n", ""), cell, VDD, ["00"], "deck")


def test_liberty_reader_refuses_garbled(tmp_path):
    good = ROOT / "samples" / "sky130" / "crell_nand2__tt_025C_1v80.lib"
    text = good.read_text()
    cases = {
        "missing": None,
        "cut": text[: len(text) // 2],
        "no_unit": text.replace('time_unit : "1ns";', ""),
        "bad_unit": text.replace('time_unit : "1ns";', 'time_unit : "1nV";'),
        "no_table": text.replace("cell_rise (", "cell_rose (", 1),
        "short_row": text.replace('values ( \\\n            "', 'values ( \\\n            "9, ', 1),
    }
    for name, t in cases.items():
        p = tmp_path / f"{name}.lib"
        if t is not None:
            p.write_text(t)
        with pytest.raises(CheckError) as e:
            read(p)
        assert str(p) in str(e.value), (name, e.value)
    assert read(good).cells


def test_subckt_and_ports(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt nand A B VGND\n+ VPWR Y\nX1 Y A VGND VGND n\n.ends\n")
    assert direct.subckt_ports([net], "nand") == (net, ["A", "B", "VGND", "VPWR", "Y"])
    with pytest.raises(CheckError, match="no .subckt nor2"):
        direct.subckt_ports([net], "nor2")
    lib = _lib([_cell()])
    with pytest.raises(CheckError, match="do not match the Liberty's pins"):
        direct.deck(lib, lib.cells["nand"], net, ["A", "B", "VGND", "VPWR", "Y", "VPB"], "", [])


def test_ngspice_absent_fails(tmp_path, monkeypatch):
    """No ngspice on PATH: the run fails naming the deck's cell, never a value."""
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path / "cache"))
    assert shutil.which("ngspice") is None
    with pytest.raises(CrellError, match="ngspice"):
        direct.run("* nothing\n.end\n", "cell x")


def test_ngspice_error_fails(tmp_path, monkeypatch):
    """ngspice's own error text in the output fails the run, naming the kept deck."""
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path / "cache"))
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: unknown subckt: xdut'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(CheckError, match=r"cell x: ngspice failed \(Error: unknown subckt.*deck "):
        direct.run("* a deck\n.end\n", "cell x")
    assert not (tmp_path / "cache" / "check").exists() or not any((tmp_path / "cache" / "check").iterdir())


@pytest.mark.parametrize("gate", ["headline", "tight"])
def test_leakage_one_state_just_past_among_many(gate):
    """Each state in turn moved just past its limit (above and below; the tight gate's floor
    and relative term, the headline's floor), every other state right: exactly that state's
    row of that gate fails; moved just inside, none does."""
    leak = [("!A&!B", 1e-15), ("!A&B", 2e-14), ("A&!B", 3e-14), ("A&B", 4e-9)]     # 1 fW: the tight floor governs
    job = _job(dataclasses.replace(_cell(), leakage=leak))
    m = _measured(job)
    m = dataclasses.replace(m, leakage=dict(zip(("00", "01", "10", "11"), (v for _, v in leak))))
    rel, cur = (LEAK_REL, LEAK_CURRENT) if gate == "headline" else (TIGHT_REL, TIGHT_CURRENT)
    floors = set()
    for st, written in zip(("00", "01", "10", "11"), (v for _, v in job.cell.leakage)):
        for k in (1.01, -1.01, 0.99, -0.99):
            d = planted(written, k, rel, cur * VDD)
            rows = [r for r in leakage_rows(job, dataclasses.replace(m, leakage={**m.leakage, st: d}))
                    if r.entry == "leakage_power"]
            bad = [(r.gate, r.where.split()[1]) for r in rows if not r.ok and r.gate == gate]
            assert bad == ([] if abs(k) < 1 else [(gate, f"AB={st}")]), (st, k, bad)
            floors.add(max(rel * abs(d), cur * VDD) == cur * VDD)
    assert floors == {True, False}          # both terms governed somewhere


def test_max_capacitance_one_cell_just_past_among_several():
    """Two cells, one below the grid's edge: each in turn moved just past max_transition (and,
    below the edge, just short of it) fails alone; just inside passes."""
    cells = [_cell("a"), dataclasses.replace(_cell("b"), max_capacitance=100e-15)]
    for i, c in enumerate(cells):
        for d, ok in ((1.5e-9 * 1.0505, False), (1.5e-9 * 1.0495, True), (1.5e-9 * 0.9495, c.max_capacitance >= 100e-15),
                      (1.5e-9 * 0.9505, True)):
            got = []
            for j, other in enumerate(cells):
                job = _job(other)
                got += limit_rows(job, _measured(job, mt=d if j == i else 1.5e-9), 1.5e-9)
            bad = [r.cell for r in got if not r.ok]
            assert bad == ([] if ok else [c.name]), (c.name, d, bad)


def test_a_leakage_current_line_that_does_not_read_is_an_error():
    """The check's leakage reader fails on a current line it cannot read, never skips it."""
    from types import SimpleNamespace
    from crell.checks import direct
    cell = SimpleNamespace(name="c", inputs=["A"], pg_voltage={"VGND": 0.0, "VPWR": 1.8})
    good = "i(vl_vgnd) = 1e-12\ni(vl_vpwr) = -1e-12\ni(vl_a) = 0\n"
    out = f"@leak 0\n{good}@end\n@leak 1\n{good}@end\n"
    assert direct.read_leakage(out, cell, 1.8, ["0", "1"], "w")["0"] == pytest.approx(1.8e-12)
    bad = out.replace("i(vl_a) = 0\n@end\n@leak 1", "i(vl_a) = 0x\n@end\n@leak 1", 1)
    with pytest.raises(CheckError, match="cannot be read"):
        direct.read_leakage(bad, cell, 1.8, ["0", "1"], "w")
