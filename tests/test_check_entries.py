"""`crell check`'s rows of the other entries (crell.checks.entries): pin `capacitance`,
`rise_capacitance`, `fall_capacitance`, `timing_sense`, `related_pin`, `function`, `when`.
Each gate on synthetic measurements just past and just inside its limit, above and below,
relative and floor; the largest over side states and histories in both orders; faults
planted in copies of the committed samples, measured by the check's own deck in ngspice
(one deck per cell, cached between the tests); garbled and missing input failing with a
message that names it."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from crell.checks import check, direct, entries
from crell.checks.check import Row, capacitance_rows, entry_rows, entry_unchecked, function_rows, sense_rows, when_rows
from crell.checks.liberty import CheckError, read
from crell.checks.logic import parse, state_text, states

from conftest import CASES, ROOT

SAMPLES = ROOT / "samples" / "sky130"
NAND2 = SAMPLES / "crell_nand2__tt_025C_1v80.lib"
XOR2 = SAMPLES / "crell_xor2__tt_025C_1v80.lib"
NETS = [CASES / "crell_nand2.spice", CASES / "crell_xor2.spice"]
VDD = 1.8


def _job(path: Path, models: str = "") -> entries.EntryJob:
    """The cell's job as its decks merge it (every instance, the truth table)."""
    jobs = entries.plan([path], NETS, lambda process: models)
    assert len({j.cell.name for j in jobs}) == 1
    return dataclasses.replace(jobs[0], pins=None, part=(0, 1), truth=True)


def _measure(path: Path, models: str) -> tuple[entries.EntryJob, entries.EntryMeasured]:
    """The cell's decks as `crell check` plans them (direct.split), run and merged."""
    jobs = entries.plan([path], NETS, lambda process: models)
    (ej, em), = entries.merged([(j, entries.measure(j)) for j in jobs]).values()
    return ej, em


def _fake(ej: entries.EntryJob, caps=None) -> entries.EntryMeasured:
    """What the cell measures if the written entries are right: outputs at the function's
    rails, each pin edge's charge its written rise or fall capacitance (or caps(inst))."""
    cell = ej.cell
    f, _ = parse(cell.function)
    levels = {state_text(cell.inputs, s): VDD * f(s) for s in states(cell.inputs)}
    charge = caps or (lambda i: cell.capacitance[i.pin]["rise_capacitance" if i.up else "fall_capacitance"])
    return entries.EntryMeasured(levels, [entries.Charge(i, charge(i), i.up == (i.sense == "positive_unate"))
                                          for i in direct.instances(cell)], Path("entries.sp"))


def _bad(rows: list[Row]) -> list[tuple]:
    return sorted(((r.entry, r.item[1:]) for r in rows if not r.ok), key=str)


def _with_caps(ej: entries.EntryJob, pin: str, values: dict[str, float]) -> entries.EntryJob:
    caps = {**ej.cell.capacitance, pin: {**ej.cell.capacitance[pin], **values}}
    return dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, capacitance=caps))


# ---- the capacitance gate ---------------------------------------------------------------------
@pytest.mark.parametrize("entry", entries.CAPS)
@pytest.mark.parametrize("k, ok", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_capacitance_gate_relative(entry, k, ok):
    """Every edge of a pin measures 2.2 fF; the written value x 1.051 and x 0.949 fails, x
    1.049 and x 0.951 passes, on one pin while the other pin (written right) passes."""
    ej = _job(NAND2)
    d = 2.2e-15
    m = _fake(ej, lambda i: d)
    ej = _with_caps(ej, "A", {e: d for e in entries.CAPS})
    ej = _with_caps(ej, "B", {e: d for e in entries.CAPS})
    ej = _with_caps(ej, "A", {entry: d * k})
    rows = capacitance_rows(ej, m)
    assert len(rows) == 6
    r = next(x for x in rows if x.item == (entry, "A"))
    assert r.direct == pytest.approx(d) and r.limit == pytest.approx(entries.CAP_REL * d)
    assert r.error / r.limit == pytest.approx(abs(k - 1) / 0.05, rel=1e-9)
    assert _bad(rows) == ([] if ok else [(entry, ("A",))]), [x.line() for x in rows]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("k, ok", [(1.01, False), (0.99, True)])
def test_capacitance_gate_floor(sign, k, ok):
    """At 0.1 fF the 0.01 fF floor governs (5 % is 0.005 fF): written k x the floor away from
    the direct value, above and below."""
    ej = _job(NAND2)
    d = 0.1e-15
    m = _fake(ej, lambda i: d)
    for p in "AB":
        ej = _with_caps(ej, p, {e: d for e in entries.CAPS})
    ej = _with_caps(ej, "B", {"fall_capacitance": d + sign * k * entries.CAP_ABS})
    rows = capacitance_rows(ej, m)
    r = next(x for x in rows if x.item == ("fall_capacitance", "B"))
    assert r.limit == entries.CAP_ABS and r.error / r.limit == pytest.approx(k, rel=1e-6)
    assert _bad(rows) == ([] if ok else [("fall_capacitance", ("B",))])


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
@pytest.mark.parametrize("by", ["side", "history"])
def test_capacitance_is_the_largest_over_side_states_and_histories(order, by):
    """XOR2's A rises at two side states (B=0, B=1), each after three histories: unequal
    charges, in both orders; the direct value is the larger, so the written larger passes and
    the written smaller fails (capacitance, the mean of rise and fall, with it)."""
    ej = _job(XOR2)
    base = 3.0e-15

    def cap(i):
        if i.pin != "A" or not i.up:
            return base
        if by == "side":
            return base * (order[0] if dict(i.side)["B"] is False else order[1])
        return base * (order[0] if i.entry == "" else order[1]) if dict(i.side)["B"] else base

    m = _fake(ej, cap)
    for p in "AB":
        ej = _with_caps(ej, p, {e: base for e in entries.CAPS})
    good = _with_caps(ej, "A", {"rise_capacitance": 1.2 * base, "capacitance": 1.1 * base})
    rows = capacitance_rows(good, m)
    assert _bad(rows) == []
    r = next(x for x in rows if x.item == ("rise_capacitance", "A"))
    assert r.direct == pytest.approx(1.2 * base) and "of 6" in r.where
    small = _with_caps(ej, "A", {"rise_capacitance": base, "capacitance": base})
    assert _bad(capacitance_rows(small, m)) == [("capacitance", ("A",)), ("rise_capacitance", ("A",))]


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_comparison_reports_the_largest_and_the_settled_start(monkeypatch, order):
    """The comparison's lines (python -m crell.checks.entries): the settled start's value and
    the largest over histories, unequal in both orders; the small-signal swing integral."""
    ej = _job(NAND2)
    m = _fake(ej, lambda i: 2e-15 * (order[0] if i.entry == "" else order[1] if i.entry == "A" else 1.1))
    flat = lambda job, pin, side: entries.SmallSignal(pin, side, np.linspace(0, VDD, 3), np.array([1e-15, 3e-15, 1e-15]))
    monkeypatch.setattr(entries, "small_signal", flat)
    line = entries.compare(ej, m)[0]
    assert line.startswith(f"crell_nand2 A (B=1): charge rise {2 * order[0]:.4f} fF settled start, 2.4000 fF largest")
    assert "over the swing 2.0000 fF (peak 3.000 fF at 0.900 V)" in line


def test_capacitance_misses_without_a_value():
    """A pin with no capacitance written, and a pin no edge was measured on: misses naming why."""
    ej = _job(NAND2)
    m = _fake(ej)
    caps = {**ej.cell.capacitance, "A": {k: v for k, v in ej.cell.capacitance["A"].items() if k != "rise_capacitance"}}
    ej = dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, capacitance=caps))
    m = dataclasses.replace(m, charges=[c for c in m.charges if c.inst.pin != "B"])
    rows = capacitance_rows(ej, m)
    bad = {r.item: r.why for r in rows if not r.ok}
    assert bad[("rise_capacitance", "A")] == "not written"
    assert set(bad) == {("rise_capacitance", "A"), *(((e, "B")) for e in entries.CAPS)}
    assert all("no edge of B measured" in bad[(e, "B")] for e in entries.CAPS)


# ---- function -----------------------------------------------------------------------------------
@pytest.mark.parametrize("state, level", [("00", VDD), ("11", 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("k, ok", [(1.01, False), (0.99, True)])
def test_function_gate(state, level, sign, k, ok):
    """An output k x 2 % of VDD off the rail the function gives, above and below: only that
    state's row moves."""
    ej = _job(NAND2)
    m = _fake(ej)
    m.levels[state] = level + sign * k * entries.LEVEL * VDD
    rows = function_rows(ej, m)
    assert len(rows) == 4
    assert _bad(rows) == ([] if ok else [("function", (state,))])


def test_function_one_row_changed():
    """The written function with one truth-table row changed (NAND2's 00 written 0): exactly
    that state fails; the capacitance and sense rows are misses naming the function."""
    ej = _job(NAND2)
    m = _fake(ej)
    wrong = dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, function="!(A&B)&(A|B)"))
    rows = entry_rows(wrong, m)
    assert [r.item for r in rows if r.entry == "function" and not r.ok] == [("function", "00")]
    assert all(not r.ok and "function rows" in r.why for r in rows if r.entry in (*entries.CAPS, "timing_sense"))
    assert not check.function_ok(wrong, m) and check.function_ok(ej, m)


@pytest.mark.parametrize("function, why", [("!(A&C)", "names C, not an input pin"), ("!(A&", "ends too soon")])
def test_function_garbled_is_a_miss_in_every_state(function, why):
    ej = _job(NAND2)
    bad = dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, function=function))
    rows = function_rows(bad, _fake(ej))
    assert len(rows) == 4 and all(not r.ok and why in r.why for r in rows)


def test_function_without_a_state_fails_naming_it():
    ej = _job(NAND2)
    m = _fake(ej)
    del m.levels["10"]
    rows = function_rows(ej, m)
    assert _bad(rows) == [("function", ("10",))] and "no .op of this state" in next(r.why for r in rows if not r.ok)


# ---- timing_sense and related_pin -------------------------------------------------------------
def _groups(ej, *pairs):
    """The cell with its timing groups' (related_pin, timing_sense) replaced, tables kept."""
    gs = [dataclasses.replace(g, related_pin=p, sense=s) for g, (p, s) in zip(ej.cell.timing, pairs)]
    return dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, timing=gs))


def test_senses_right():
    for lib in (NAND2, XOR2):
        ej = _job(lib)
        rows = sense_rows(ej, _fake(ej))
        assert rows and _bad(rows) == []


def test_sense_flipped():
    """NAND2's A group written positive_unate: that group's sense fails and A's measured
    negative_unate has no group."""
    ej = _job(NAND2)
    rows = sense_rows(_groups(ej, ("A", "positive_unate"), ("B", "negative_unate")), _fake(ej))
    assert _bad(rows) == [("timing_sense", ("A", "negative_unate")), ("timing_sense", (0,))]
    assert "the output measured negative_unate at B=1" in next(r.why for r in rows if r.item == ("timing_sense", 0))


def test_related_pin_swapped():
    """XOR2's A-positive group written for B and B-negative for A: A positive and B negative
    have no group, A negative and B positive two each."""
    ej = _job(XOR2)
    pairs = [(g.related_pin, g.sense) for g in ej.cell.timing]
    assert pairs == [("A", "positive_unate"), ("A", "negative_unate"), ("B", "positive_unate"), ("B", "negative_unate")]
    rows = sense_rows(_groups(ej, ("B", "positive_unate"), pairs[1], pairs[2], ("A", "negative_unate")), _fake(ej))
    assert _bad(rows) == [("timing_sense", (p, s)) for p, s in sorted(pairs)]
    assert "groups 2, 4 all stand for it" in next(r.why for r in rows if r.item == ("timing_sense", "A", "negative_unate"))


def test_related_pin_not_an_input_or_never_moving():
    ej = _job(NAND2)
    m = _fake(ej)
    rows = sense_rows(_groups(ej, ("Y", "negative_unate"), ("B", "negative_unate")), m)
    assert ("related_pin", (0,)) in _bad(rows)
    assert "not an input pin" in next(r.why for r in rows if r.item == ("related_pin", 0))
    still = dataclasses.replace(m, charges=[dataclasses.replace(c, out_up=None) if c.inst.pin == "B" else c
                                            for c in m.charges])
    rows = sense_rows(ej, still)
    assert _bad(rows) == [("related_pin", (1,)), ("timing_sense", (1,))]


@pytest.mark.parametrize("sense, ok", [("non_unate", True), ("", False), ("sideways", False)])
def test_non_unate_and_garbled_senses(sense, ok):
    """XOR2 with one non_unate group per pin passes (both senses measured); a missing or
    unknown timing_sense is a miss."""
    ej = _job(XOR2)
    rows = sense_rows(_groups(ej, ("A", sense), ("B", sense)), _fake(ej))
    if ok:
        assert _bad(rows) == []
    else:
        assert ("timing_sense", (0,)) in _bad(rows) and ("timing_sense", (1,)) in _bad(rows)


def test_sense_of_a_non_unate_pin_in_a_unate_cell_fails():
    """NAND2 with A written non_unate: A measured only negative_unate, so the group fails."""
    ej = _job(NAND2)
    rows = sense_rows(_groups(ej, ("A", "non_unate"), ("B", "negative_unate")), _fake(ej))
    assert _bad(rows) == [("timing_sense", (0,))]


# ---- related_pin by the group's tables ---------------------------------------------------------------
def _off(x: float, rho: float, above: bool) -> float:
    """The direct value whose error to written x is rho times its limit (5 % or 2 ps), above or below x."""
    if above:
        rel = x / (1 - check.DELAY_REL * rho)
        return rel if check.DELAY_REL * rel >= check.DELAY_ABS else x + rho * check.DELAY_ABS
    rel = x / (1 + check.DELAY_REL * rho)
    return rel if check.DELAY_REL * rel >= check.DELAY_ABS else x - rho * check.DELAY_ABS


def _twins(ej):
    """NAND2 with both timing groups holding A's tables (group 2 labelled B): B's tables are A's."""
    a = ej.cell.timing[0]
    return dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, timing=[a, dataclasses.replace(a, related_pin="B")]))


def _edges(ej, pt: direct.Point, value) -> list[direct.Edge]:
    """NAND2's edges at pt: each instance's delay and transition value(inst, table, A's written value there)."""
    a, out = ej.cell.timing[0], []
    for i in direct.instances(ej.cell):
        d, t = ("cell_fall", "fall_transition") if i.up else ("cell_rise", "rise_transition")
        w = lambda k: check.lookup(a.tables[k], pt.slew, pt.load)
        out.append(direct.Edge(i, pt, not i.up, value(i, d, w(d)), value(i, t, w(t))))
    return out


def _related_bad(ej, edges) -> tuple[list, list[Row]]:
    rows = sense_rows(ej, _fake(ej), edges=edges)
    return _bad(rows), rows


@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("where", ["relative", "floor"])
@pytest.mark.parametrize("rho, ok", [(1.01, False), (0.99, True)])
def test_related_pin_gate(above, where, rho, ok):
    """Group 2 labelled B holds A's tables; A's direct runs equal them, B's are rho times the
    bound away (above or below; 5 % at the tables' middle, the 2 ps floor at their first
    point): rho 1.01 fails group 2's related_pin (its tables fit A, not B), 0.99 passes;
    group 1 passes."""
    ej = _twins(_job(NAND2))
    t = ej.cell.timing[0].tables["cell_rise"]
    pt = ej.point if where == "relative" else direct.Point(float(t.slews[0]), float(t.loads[0]))
    edges = _edges(ej, pt, lambda i, k, x: x if i.pin == "A" else _off(x, rho, above))
    bad, rows = _related_bad(ej, edges)
    assert bad == ([] if ok else [("related_pin", (1,))]), [r.line() for r in rows if not r.ok]
    r = next(x for x in rows if x.item == ("related_pin", 1))
    if ok:
        assert f"its tables against B's direct runs at 1 points: worst {rho:.2f} x the limit" in r.where, r.where
    else:
        assert r.why == ("its tables are A's, not B's: within the limit (5% or 2 ps) of A's direct runs at every point "
                         f"both were measured (1; worst 0.00 x), {rho:.2f} x the limit from B's at slew "
                         f"{pt.slew * 1e9:.5g} ns load {pt.load * 1e12:.5g} pF"), r.why


@pytest.mark.parametrize("order", [1, -1])
def test_related_pin_takes_the_largest_over_histories(order):
    """B's settled starts equal A's tables, its entries are 1.5 x the bound above them: the
    largest (the entries) misses, in either order of the edges (the least would pass)."""
    ej = _twins(_job(NAND2))
    edges = _edges(ej, ej.point, lambda i, k, x: _off(x, 1.5, True) if i.pin == "B" and i.entry else x)[::order]
    bad, rows = _related_bad(ej, edges)
    assert bad == [("related_pin", (1,))], [r.line() for r in rows]
    assert "1.50 x the limit from B's" in next(r.why for r in rows if not r.ok)


@pytest.mark.parametrize("order", [1, -1])
def test_related_pin_names_the_worst_point(order):
    """B's runs 1.5 x the bound off at one point and 3 x at another: the miss names the 3 x
    point, in either order of the points."""
    ej = _twins(_job(NAND2))
    t = ej.cell.timing[0].tables["cell_rise"]
    far = direct.Point(float(t.slews[1]), float(t.loads[1]))
    edges = [_edges(ej, ej.point, lambda i, k, x: x if i.pin == "A" else _off(x, 1.5, True)),
             _edges(ej, far, lambda i, k, x: x if i.pin == "A" else _off(x, 3.0, True))][::order]
    bad, rows = _related_bad(ej, edges[0] + edges[1])
    why = next(r.why for r in rows if not r.ok)
    assert bad == [("related_pin", (1,))] and f"3.00 x the limit from B's at slew {far.slew * 1e9:.5g} ns" in why, why


@pytest.mark.parametrize("order", [1, -1])
def test_related_pin_needs_the_other_pin_at_every_point(order):
    """Group 2's tables (A's) 1.5 x the bound off B's runs at two points; A's runs within
    the bound at one (0.5 x) and 1.5 x off at the other: the tables are neither pin's, no
    related_pin miss (a table fault, its rows'), in either order of the points (A's worst
    point decides, not its best)."""
    ej = _twins(_job(NAND2))
    t = ej.cell.timing[0].tables["cell_rise"]
    far = direct.Point(float(t.slews[1]), float(t.loads[1]))
    edges = [_edges(ej, ej.point, lambda i, k, x: _off(x, 0.5 if i.pin == "A" else 1.5, True)),
             _edges(ej, far, lambda i, k, x: _off(x, 1.5, i.pin == "A"))][::order]
    bad, rows = _related_bad(ej, edges[0] + edges[1])
    assert bad == [], [r.line() for r in rows if not r.ok]


def test_related_pin_tables_fitting_no_pin_are_the_tables_fault():
    """Tables 3 x the bound off both pins' runs: not a related_pin miss (the table rows
    catch it); no edge of the group's sense: its tables not judged (its timing_sense misses)."""
    ej = _twins(_job(NAND2))
    bad, _ = _related_bad(ej, _edges(ej, ej.point, lambda i, k, x: _off(x, 3.0, True)))
    assert bad == []
    bad, rows = _related_bad(_groups(ej, ("A", "negative_unate"), ("B", "positive_unate")),
                             _edges(ej, ej.point, lambda i, k, x: x if i.pin == "A" else _off(x, 3.0, True)))
    assert ("related_pin", (1,)) not in bad
    assert "its tables not judged (no edge of B of timing_sense positive_unate measured)" in next(
        r.where for r in rows if r.item == ("related_pin", 1))


# ---- when -----------------------------------------------------------------------------------------
def _whens(ej, whens):
    return dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, leakage=[(w, 1e-12) for w in whens]))


@pytest.mark.parametrize("whens, bad", [
    (["!A&!B", "!A&B", "A&!B", "A&B"], []),
    (["!A&!B", "A&!B", "A&B"], [("when", ("01",))]),                                       # one removed
    (["!A&!B", "!A&B", "A&!B", "A&B", "!A&B"], [("when", ("01",))]),                       # one duplicated
    (["!A&!B", "!A&!B", "A&!B", "A&B"], [("when", ("00",)), ("when", ("01",))]),           # one written twice
    (["!A&!B", "!A&B&Y", "A&!B", "A&B"], [("when", ("01",)), ("when", ("group", 1))]),     # a non-input pin
    (["!A&!B", "!A&&B", "A&!B", "A&B"], [("when", ("01",)), ("when", ("group", 1))]),      # garbled
    (["!A&!B", "!A&B", "A&!B", "A&B", "A&!A"], [("when", ("group", 4))]),                  # holds in no state
    (["!A", "A&!B", "A&B"], []),                                                             # two states, once each
])
def test_when_coverage(whens, bad):
    ej = _whens(_job(NAND2), whens)
    rows = when_rows(ej)
    assert _bad(rows) == bad, [r.line() for r in rows if not r.ok]
    assert len(rows) == len(whens) + 4


def test_when_messages_name_the_fault():
    rows = when_rows(_whens(_job(NAND2), ["!A&!B", "!A&B&Y", "!A&!B", "A&B"]))
    why = {r.item: r.why for r in rows if not r.ok}
    assert why[("when", "group", 1)] == "names Y, not an input pin"
    assert why[("when", "00")] == "held by group 1 '!A&!B', group 3 '!A&!B': covered 2 times"
    assert why[("when", "01")] == why[("when", "10")] == "no leakage_power group's when holds in it"


# ---- every entry has a row ----------------------------------------------------------------------
def test_every_entry_has_a_row_and_fewer_rows_fail():
    """entry_unchecked: with all rows none; with rows taken out, one MISS per entry taken."""
    ej = _job(XOR2)
    rows = entry_rows(ej, _fake(ej))
    assert all(r.ok for r in rows) and entry_unchecked(ej, rows) == []
    assert {r.entry for r in rows} == set(check.OTHER)
    n = {e: sum(r.entry == e for r in rows) for e in check.OTHER}
    assert n == {"capacitance": 2, "rise_capacitance": 2, "fall_capacitance": 2, "function": 4, "related_pin": 4,
                 "timing_sense": 8, "when": 12, "sdf_cond": 4}
    drop = {("rise_capacitance", "B"), ("function", "10"), ("timing_sense", 2), ("related_pin", 0),
            ("timing_sense", "A", "negative_unate"), ("when", "11"), ("when", "group", 0), ("when", "timing", 1),
            ("sdf_cond", 3)}
    got = entry_unchecked(ej, [r for r in rows if r.item not in drop])
    assert {r.item for r in got} == drop and all(not r.ok and r.why == "no row checks it" for r in got)


def test_a_large_cell_is_split_and_merged():
    """AOI221 (252 charge instances): decks of at most 8 instances, a pin's cut into near-equal
    parts, every instance in exactly one deck, the truth table in the first; the merged
    measurement has every pin's edges and passes; a deck left out leaves its pin's rows missing."""
    lib = SAMPLES / "family" / "crell_aoi221_nBADCE_pECDAB__tt_025C_1v80.lib"
    jobs = entries.plan([lib], [CASES / "orders" / "crell_aoi221_nBADCE_pECDAB.spice"], lambda process: "")
    cell = jobs[0].cell
    share = [direct.select(j.cell, j.pins, j.part) for j in jobs]
    assert len(jobs) > 1 and [j.truth for j in jobs] == [True] + [False] * (len(jobs) - 1)
    assert [i for s in share for i in s] == direct.instances(cell) and len(direct.instances(cell)) == 252
    assert all(0 < len(s) <= direct.MOST_INSTANCES == 8 for s in share)
    for pin in cell.inputs:         # a pin's parts differ by at most one instance
        sizes = [len(s) for j, s in zip(jobs, share) if j.pins == (pin,)]
        assert sizes and max(sizes) - min(sizes) <= 1, (pin, sizes)
    assert "@state" not in entries.deck(jobs[1])[0] and entries.deck(jobs[1])[2] == []
    assert " part 2/" in direct.part_label(cell, jobs[1].pins, jobs[1].part)

    def part(j):
        m = _fake(dataclasses.replace(j, pins=None, part=(0, 1)))
        mine = direct.select(j.cell, j.pins, j.part)
        return entries.EntryMeasured(m.levels if j.truth else {}, [c for c in m.charges if c.inst in mine], m.deck)
    (ej, em), = entries.merged([(j, part(j)) for j in jobs]).values()
    rows = entry_rows(ej, em)
    assert all(r.ok for r in rows) and entry_unchecked(ej, rows) == []
    left = jobs[-1].pins            # every part of the last pin's decks left out
    (ej, em), = entries.merged([(j, part(j)) for j in jobs if j.pins != left]).values()
    assert {r.item[1] for r in entry_rows(ej, em) if not r.ok and r.entry in entries.CAPS} == set(left)


@pytest.mark.parametrize("n, most, want", [(2, 12, [2]), (12, 12, [12]), (13, 12, [6, 7]), (50, 12, [10, 10, 10, 10, 10]),
                                           (252, 64, [63, 63, 63, 63])])
def test_select_cuts_near_equal_parts_in_order(n, most, want):
    cell = jobs_cell()
    insts = direct.instances(cell)
    fake = (insts * (n // len(insts) + 1))[:n]
    import unittest.mock as um
    with um.patch.object(direct, "instances", lambda c: fake):
        k = -(-n // most)
        parts = [direct.select(cell, None, (i, k)) for i in range(k)]
    assert sorted(len(p) for p in parts) == sorted(want) and [x for p in parts for x in p] == fake


def jobs_cell():
    return entries.plan([SAMPLES / "crell_nand2__tt_025C_1v80.lib"], NETS, lambda process: "")[0].cell


@pytest.mark.parametrize("part", [(2, 2), (-1, 3), (0, 0)])
def test_select_refuses_a_part_outside_its_count(part):
    with pytest.raises(CheckError, match=f"deck part {part[0]} of {part[1]}"):
        direct.select(jobs_cell(), None, part)


def test_verdict_needs_each_cells_other_entries():
    """The verdict without a cell's other-entries measurement, or with one of a cell it has
    no deck of, is an error."""
    jobs = check.plan([NAND2], NETS, lambda process: "", 1)
    m = [check.Measured({}, [], [], Path("deck.sp")) for _ in jobs]
    with pytest.raises(CheckError, match="crell_nand2: no measurement of its capacitance"):
        check.verdict(jobs, m, 1.5e-9, [])
    ej = _job(XOR2)
    nj = _job(NAND2)
    with pytest.raises(CheckError, match="with no deck of their leakage and timing"):
        check.verdict(jobs, m, 1.5e-9, [(nj, _fake(nj)), (ej, _fake(ej))])


def test_figures_give_capacitance_worst_and_median():
    """FIGURE lines: worst and median capacitance error per corner, in both orders of the
    rows; the logical entries counted."""
    ej = _job(NAND2)
    m = _fake(ej)
    ej = _with_caps(ej, "A", {"capacitance": ej.cell.capacitance["A"]["capacitance"] * 1.03})
    for rows in (entry_rows(ej, m), entry_rows(ej, m)[::-1]):
        line = next(x for x in check.figures(rows) if x.startswith("capacitance "))
        assert re.match(r"capacitance tt_025C_1v80: 2 values, worst 3\.000%, median 1\.500%", line), line
        assert any(x.startswith("when tt_025C_1v80: 10 entries; 0 missed") for x in check.figures(rows))
        assert any(x.startswith("sdf_cond tt_025C_1v80: 2 entries; 0 missed") for x in check.figures(rows))


# ---- the middle point, the readers ----------------------------------------------------------------
def test_the_point_is_the_written_tables_middle():
    ej = _job(NAND2)
    t = read(NAND2).cells["crell_nand2"].timing[0].tables["cell_rise"]
    assert len(t.slews) == 10 and len(t.loads) == 9
    assert ej.point == direct.Point(float(t.slews[5]), float(t.loads[4]))
    assert ej.point.slew == pytest.approx(0.1618e-9) and ej.point.load == pytest.approx(0.0114e-12)


def test_unequal_axes_are_an_error(tmp_path):
    text = NAND2.read_text()
    i = text.rindex('"0.0005, 0.001093')
    lib = tmp_path / NAND2.name
    lib.write_text(text[:i] + '"0.0006, 0.001093' + text[i + len('"0.0005, 0.001093'):])
    with pytest.raises(CheckError, match=r"crell_nand2: timing related_pin B fall_transition: its axes differ"):
        _job(lib)


def _wave(ej, rows_fn):
    """A waveform file for the cell's instances: rows_fn(t) -> per instance (v_out, i_pin)."""
    insts = direct.instances(ej.cell)
    head = "time " + " ".join(f"v(q{i}_{ej.cell.output}) i(vq{i}_{t.pin})" for i, t in enumerate(insts))
    _, t0, tstop = direct.timeline(ej.lib, ej.point)
    ts = np.linspace(0, tstop, 4000)
    lines = [head] + [" ".join(f"{x:.12g}" for x in [t, *rows_fn(t, insts, t0)]) for t in ts]
    return "\n".join(lines) + "\n", insts


def _pulse(t, insts, t0, tail=0.0, v_end=None):
    """Each instance's output switching rail at t0 and the pin taking 1 fC over 0.2 ns."""
    out = []
    for inst in insts:
        rise = inst.up == (inst.sense == "positive_unate")
        v = (VDD if rise else 0.0) if t > t0 + 0.1e-9 else (0.0 if rise else VDD)
        if v_end is not None and t > t0 + 0.1e-9:
            v = v_end
        i = -(1e-15 / 0.2e-9) * (1 if inst.up else -1) if t0 <= t <= t0 + 0.2e-9 else 0.0
        out += [v, i + (tail if t > t0 + 0.2e-9 else 0.0)]
    return out


def test_read_charges_integrates_the_pin_charge():
    ej = _job(NAND2)
    text, insts = _wave(ej, _pulse)
    got = entries.read_charges(text, ej.lib, ej.cell, insts, ej.point, "deck.sp")
    assert [c.cap for c in got] == pytest.approx([1e-15 / VDD] * len(insts), rel=0.03)
    assert all(c.out_up == (c.inst.up == (c.inst.sense == "positive_unate")) for c in got)


@pytest.mark.parametrize("fault, msg", [
    ("cut", "the transient ended at"),
    ("columns", "waveform columns"),
    ("garbled", "an unreadable waveform line"),
    ("empty", "no waveform written"),
    ("unsettled", "not settled at a rail"),
    ("tail", "in the last 20% of the run: not settled"),
])
def test_read_charges_fails_on_bad_waveforms(fault, msg):
    ej = _job(NAND2)
    fn = {"unsettled": lambda t, i, t0: _pulse(t, i, t0, v_end=0.9),
          "tail": lambda t, i, t0: _pulse(t, i, t0, tail=-5e-7)}.get(fault, _pulse)
    text, insts = _wave(ej, fn)
    lines = text.splitlines()
    text = {"cut": "\n".join(lines[:200]), "columns": text.replace("i(vq0_A)", "i(vq0_B)", 1),
            "garbled": "\n".join(lines[:10] + ["1.0 x 2"] + lines[10:]), "empty": ""}.get(fault, text)
    with pytest.raises(CheckError, match=re.escape(msg)):
        entries.read_charges(text, ej.lib, ej.cell, insts, ej.point, "deck.sp")


@pytest.mark.parametrize("share, ok", [(0.0097, True), (0.0103, False)])
def test_the_charge_tail_just_inside_and_just_past(share, ok):
    """Each pin keeps taking charge after its pulse, in the pulse's own direction, at a current
    that puts `share` of the whole charge in the window's last fifth (TAIL_SHARE 1 %): 0.97 %
    reads, 1.03 % is refused as not settled (the sampled waveform's trapezoids move the share
    by under 0.02 %)."""
    ej = _job(NAND2)
    _, t0, tstop = direct.timeline(ej.lib, ej.point)
    span, pulse = tstop - t0, 0.2e-9
    x = share * 1e-15 / (entries.TAIL * span - share * (span - pulse))        # A, the tail current
    assert entries.TAIL == 0.2 and entries.TAIL_SHARE == 0.01

    def rows(t, insts, t0):
        out = _pulse(t, insts, t0)
        for k, inst in enumerate(insts):
            if t > t0 + pulse:
                out[2 * k + 1] += -x * (1 if inst.up else -1)
        return out
    text, insts = _wave(ej, rows)
    if ok:
        got = entries.read_charges(text, ej.lib, ej.cell, insts, ej.point, "deck.sp")
        assert len(got) == len(insts)
    else:
        with pytest.raises(CheckError, match=r"in the last 20% of the run: not settled"):
            entries.read_charges(text, ej.lib, ej.cell, insts, ej.point, "deck.sp")


@pytest.mark.parametrize("short, ok", [(0.0355, True), (0.0365, False)])
def test_read_charges_an_end_just_inside_and_just_past_its_rail(short, ok):
    """LEVEL (2 % of VDD: 36 mV): outputs ending 35.5 mV short of their rail (rising and falling
    alike) are read, 36.5 mV short are not settled at a rail."""
    ej = _job(NAND2)

    def rows(t, insts, t0):
        out = _pulse(t, insts, t0)
        if t > t0 + 0.1e-9:
            for k in range(len(insts)):
                out[2 * k] += -short if out[2 * k] > VDD / 2 else short
        return out
    text, insts = _wave(ej, rows)
    if ok:
        assert len(entries.read_charges(text, ej.lib, ej.cell, insts, ej.point, "deck.sp")) == len(insts)
    else:
        with pytest.raises(CheckError, match="at the end, not settled at a rail"):
            entries.read_charges(text, ej.lib, ej.cell, insts, ej.point, "deck.sp")


def test_read_levels_fails_on_a_missing_or_unreadable_state():
    ej = _job(NAND2)
    sts = ["00", "01", "10", "11"]
    good = "".join(f"@state {s}\nv(f_y) = {VDD * (s != '11'):g}\n@end\n" for s in sts)
    assert entries.read_levels(good, ej.cell, sts, "deck.sp") == {"00": VDD, "01": VDD, "10": VDD, "11": 0.0}
    with pytest.raises(CheckError, match="state AB=11: no .op output"):
        entries.read_levels(good.split("@state 11")[0], ej.cell, sts, "deck.sp")
    with pytest.raises(CheckError, match="cannot be read"):
        entries.read_levels(good.replace("v(f_y) = 0", "v(f_y) = nope"), ej.cell, sts, "deck.sp")
    with pytest.raises(CheckError, match="0 values of v"):
        entries.read_levels(good.replace("v(f_y) = 0\n", ""), ej.cell, sts, "deck.sp")


# ---- garbled and missing Liberty input --------------------------------------------------------------
def _pin_span(text: str, pin: str) -> tuple[int, int]:
    a = text.index(f'pin ("{pin}")')
    return a, text.index("}", a)


def _set(text: str, pin: str, entry: str, value: str | None) -> str:
    """The text with `entry : ...;` of input pin `pin` set to value (None: the line removed)."""
    a, b = _pin_span(text, pin)
    body, n = re.subn(rf"^(\s*){entry} : [^;\n]*;\n", (lambda m: f"{m.group(1)}{entry} : {value};\n") if value else "",
                      text[a:b], count=1, flags=re.M)
    assert n == 1, (pin, entry)
    return text[:a] + body + text[b:]


def _copy(tmp_path: Path, src: Path, text: str) -> Path:
    p = tmp_path / src.name
    p.write_text(text)
    return p


@pytest.mark.parametrize("entry", entries.CAPS)
@pytest.mark.parametrize("value", ["abc", '"x"', "1.2.3", "nan"])
def test_garbled_capacitance_is_an_error_naming_it(tmp_path, entry, value):
    """A capacitance that is not a number: an error naming the file, its line, pin and entry."""
    text = _set(NAND2.read_text(), "B", entry, value)
    lib = _copy(tmp_path, NAND2, text)
    with pytest.raises(CheckError, match=rf"{re.escape(str(lib))}:(\d+): cell crell_nand2 pin B {entry}: .* is not a number") as e:
        _job(lib)
    assert _named_line(text, str(e.value)) == f"{entry} : {value};"


@pytest.mark.parametrize("entry", entries.CAPS)
def test_missing_capacitance_is_a_miss(tmp_path, entry):
    lib = _copy(tmp_path, NAND2, _set(NAND2.read_text(), "A", entry, None))
    ej = _job(lib)
    m = _fake(_job(NAND2))
    rows = entry_rows(ej, m)
    assert _bad(rows + entry_unchecked(ej, rows)) == [(entry, ("A",))]
    assert next(r.why for r in rows if not r.ok) == "not written"


def test_missing_or_garbled_logic_entries(tmp_path):
    """A missing related_pin, function or when is an error naming it; a missing timing_sense a
    miss."""
    text = NAND2.read_text()
    lib = _copy(tmp_path, NAND2, text.replace('related_pin : "A";\n', "", 1))
    with pytest.raises(CheckError, match=r":145: cell crell_nand2 timing group 1: no related_pin"):
        _job(lib)
    lib = _copy(tmp_path, NAND2, text.replace('when : "A&!B";\n', "", 1))
    with pytest.raises(CheckError, match=r":96: cell crell_nand2 leakage_power group 3: a leakage_power group without "
                                         "when or value"):
        _job(lib)
    lib = _copy(tmp_path, NAND2, text.replace('function : "!(A&B)";\n', "", 1))
    with pytest.raises(CheckError, match=r":138: cell crell_nand2 pin Y: no function"):
        _job(lib)
    lib = _copy(tmp_path, NAND2, text.replace("timing_sense : negative_unate;\n", "", 1))
    ej = _job(lib)
    rows = entry_rows(ej, _fake(_job(NAND2)))
    assert _bad(rows) == [("timing_sense", ("A", "negative_unate")), ("timing_sense", (0,))]


def _named_line(text: str, msg: str) -> str:
    """The line of `text` that an error `FILE.lib:N: ...` names, stripped."""
    return text.splitlines()[int(re.search(r"\.lib:(\d+): ", msg).group(1)) - 1].strip()


GARBLED = [     # (the sample's line, garbled, the error after "FILE:LINE: cell crell_nand2 ")
    ("value : 8.08437e-05;", "value : abc;", "leakage_power group 2 value: 'abc' is not a number"),
    ("value : 8.08437e-05;", "value : nan;", "leakage_power group 2 value: 'nan' is not a number"),
    ("value : 8.08437e-05;", '"value : 1.2.3";', None),
    ('when : "!A&B";', 'when : "!A&&B";', "leakage_power group 2 when: '!A&&B': unexpected '&'"),
    ("capacitance : 0.00211588;", "capacitance : two;", "pin B capacitance: 'two' is not a number"),
    ("timing_sense : negative_unate;", "timing_sense : sideways;",
     "timing group 1 timing_sense: 'sideways' is not positive_unate, negative_unate or non_unate"),
    ('related_pin : "B";', 'related_pin : "A B";', "timing group 2 related_pin: 'A B' is not one pin name"),
    ('related_pin : "B";', "related_pin : 1.5;", "timing group 2 related_pin: '1.5' is not one pin name"),
    ('function : "!(A&B)";', 'function : "!(A&&B";', "pin Y function: '!(A&&B': unexpected '&'"),
    ('function : "!(A&B)";', 'function : "!(A&Q)";', "pin Y function: '!(A&Q)' names Q, not an input pin"),
    ("cell_leakage_power : 1.34554;", "cell_leakage_power : lots;", "cell_leakage_power: 'lots' is not a number"),
    ("max_capacitance : 0.18804;", "max_capacitance : -;", "pin Y max_capacitance: '-' is not a number"),
]


def _garbled(tmp_path: Path, line: str, bad: str) -> tuple[Path, str]:
    text = NAND2.read_text()
    assert line in text, line
    text = text.replace(line, bad, 1)
    return _copy(tmp_path, NAND2, text), text


@pytest.mark.parametrize("line, bad, msg", [g for g in GARBLED if g[2]])
def test_garbled_entry_is_an_error_naming_file_and_line(tmp_path, line, bad, msg):
    """A garbled leakage value, when, capacitance, timing_sense, related_pin, function,
    cell_leakage_power or max_capacitance: an error naming the file, the line holding it, the
    cell and the entry."""
    lib, text = _garbled(tmp_path, line, bad)
    with pytest.raises(CheckError) as e:
        read(lib)
    assert re.fullmatch(rf"{re.escape(str(lib))}:\d+: cell crell_nand2 {re.escape(msg)}", str(e.value)), str(e.value)
    assert _named_line(text, str(e.value)) == bad


@pytest.mark.parametrize("line, bad, msg", [g for g in GARBLED if g[0].split()[0] in
                                            ("value", "when", "capacitance", "timing_sense", "related_pin", "function")])
def test_garbled_entry_through_the_cli_is_one_line(tmp_path, line, bad, msg):
    """`crell check` on a library with one entry garbled: exit 1, one line on stderr naming
    file and line (no traceback), nothing on stdout; the parser's own refusal likewise."""
    import subprocess
    import sys
    lib, text = _garbled(tmp_path, line, bad)
    p = subprocess.run([sys.executable, "-m", "crell.cli", "check", str(lib), "--netlist", str(NETS[0])],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 1 and p.stdout == "" and len(p.stderr.splitlines()) == 1, p.stderr
    if msg:
        assert p.stderr.startswith(f"crell: error: {lib}:") and p.stderr.rstrip().endswith(msg), p.stderr
        assert _named_line(text, p.stderr) == bad
    else:
        assert p.stderr.startswith(f"crell: error: {lib}: cannot parse Liberty: Error on line"), p.stderr


def test_check_help_names_every_entry():
    """`crell check --help` names every entry the check judges (crell.checks.check.ENTRIES)."""
    import subprocess
    import sys
    p = subprocess.run([sys.executable, "-m", "crell.cli", "check", "--help"], capture_output=True, text=True)
    assert p.returncode == 0
    text = " ".join(p.stdout.split())
    assert [e for e in check.ENTRIES if not re.search(rf"(?<![\w]){e}(?![\w])", text)] == []


def test_every_entry_has_its_own_bound_label():
    """The findings' check figures: every entry of check.ENTRIES labelled with its own bound
    (check.BOUNDS, from the gates' constants); only the entries held to the delay bound (the
    four tables, max_capacitance's transition and related_pin's tables) say ps; the
    capacitances say fF, function VDD."""
    from types import SimpleNamespace
    from crell.reports import findings
    corner = SimpleNamespace(name="tt_025C_1v80")
    rows = [SimpleNamespace(entry=e, gate="headline", why="", relative=0.01, cell="c", where="w", error=0.1, limit=1.0,
                            ok=True) for e in check.ENTRIES]
    rows.append(SimpleNamespace(entry="leakage_power", gate="tight", why="", relative=0.01, cell="c", where="w",
                                error=0.1, limit=1.0, ok=True))
    got = {e: v["tt_025C_1v80"]["bound"] for e, v in findings.check_figures([(corner, r) for r in rows])["entries"].items()}
    assert got == check.BOUNDS and set(got) == set(check.ENTRIES)
    delay = {*check.TABLES, "max_capacitance", "related_pin"}
    assert {e for e, b in got.items() if re.search(r"\bps\b", b)} == delay
    assert all(got[e] == "5% or 0.01 fF" for e in entries.CAPS)
    assert got["function"] == "the rail the function gives, within 2% of VDD"
    assert len(set(got[e] for e in ("timing_sense", "related_pin", "when", "function", "max_transition"))) == 5


# ---- with ngspice: the samples and faults planted in copies -------------------------------------------
@pytest.fixture(scope="module")
def models(kit):
    return f".lib {kit.full_lib} tt"


@pytest.fixture(scope="module")
def measured(models):
    """{sample: (job, its deck's measurement)} of the unedited samples."""
    out = {}
    for lib in (NAND2, XOR2):
        out[lib] = _measure(lib, models)
    return out


def _rows(path: Path, models: str) -> list[Row]:
    ej, em = _measure(path, models)        # the decks are the sample's: their runs come from the cache
    rows = entry_rows(ej, em)
    return rows + entry_unchecked(ej, rows)


def test_samples_pass(measured):
    """The committed samples: every entry row passes; FIGURE lines of their capacitance."""
    for lib, (ej, m) in measured.items():
        rows = entry_rows(ej, m)
        assert rows and all(r.ok for r in rows), [r.line() for r in rows if not r.ok]
        assert entry_unchecked(ej, rows) == []
        assert len(m.charges) == len(direct.instances(ej.cell)) and len(m.levels) == 4
        print()
        for line in check.figures(rows):
            if line.split()[0] in entries.CAPS:
                print(f"FIGURE check entries {ej.cell.name} {line}")


@pytest.mark.parametrize("entry", entries.CAPS)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("k, ok", [(1.051, False), (0.949, False), (1.049, True), (0.951, True)])
def test_planted_capacitance(tmp_path, measured, models, entry, pin, k, ok):
    """NAND2 with one pin's entry written k x its direct value (the check's own measurement):
    x 1.051 and x 0.949 fail on exactly that entry, x 1.049 and x 0.951 pass; the other pin
    passes."""
    ej, m = measured[NAND2]
    d = next(r.direct for r in entry_rows(ej, m) if r.item == (entry, pin))
    lib = _copy(tmp_path, NAND2, _set(NAND2.read_text(), pin, entry, f"{d * k / 1e-12:.9g}"))
    rows = _rows(lib, models)
    assert _bad(rows) == ([] if ok else [(entry, (pin,))]), [r.line() for r in rows if not r.ok]
    r = next(x for x in rows if x.item == (entry, pin))
    assert r.error / r.limit == pytest.approx(abs(k - 1) / entries.CAP_REL, rel=1e-6)


def test_verdict_without_the_other_entries_runs_them(models, measured):
    """verdict() given no other-entries measurement runs the cell's deck itself: its rows are
    there and pass (the leakage and timing rows, from an empty measurement, are misses)."""
    jobs = check.plan([NAND2], NETS, lambda process: models, 1)
    rows = check.verdict(jobs, [check.Measured({}, [], [], Path("deck.sp")) for _ in jobs], 1.5e-9)
    mine = [r for r in rows if r.entry in check.OTHER]
    assert {r.entry for r in mine} == set(check.OTHER) and all(r.ok for r in mine), \
        [r.line() for r in mine if not r.ok]


def test_planted_capacitance_doubled(tmp_path, measured, models):
    """The statement of work's example: a capacitance written x 2 fails."""
    text = NAND2.read_text()
    lib = _copy(tmp_path, NAND2, _set(text, "B", "capacitance", f"{2 * 0.00211588:.9g}"))
    assert _bad(_rows(lib, models)) == [("capacitance", ("B",))]


def test_planted_sense_flipped(tmp_path, models, measured):
    text = NAND2.read_text()
    lib = _copy(tmp_path, NAND2, text.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;", 1))
    assert _bad(_rows(lib, models)) == [("timing_sense", ("A", "negative_unate")), ("timing_sense", (0,))]


def test_planted_related_pin(tmp_path, models, measured):
    """NAND2's A group written for B (its tables fit A's runs, not B's, at the deck's point; B's
    two groups have no when); XOR2's A-positive and B-negative groups' related_pins swapped
    (their whens name their new related_pin)."""
    text = NAND2.read_text()
    lib = _copy(tmp_path, NAND2, text.replace('related_pin : "A";', 'related_pin : "B";', 1))
    assert _bad(_rows(lib, models)) == [("related_pin", (0,)), ("timing_sense", ("A", "negative_unate")),
                                        ("timing_sense", ("B", "negative_unate")), ("when", ("timing", 0)),
                                        ("when", ("timing", 1))]
    text = XOR2.read_text()
    first = text.index('related_pin : "A";\n        timing_sense : positive_unate;')
    last = text.index('related_pin : "B";\n        timing_sense : negative_unate;')
    n = len('related_pin : "A"')
    text = text[:first] + 'related_pin : "B"' + text[first + n:last] + 'related_pin : "A"' + text[last + n:]
    lib = _copy(tmp_path, XOR2, text)
    assert [(g.related_pin, g.sense) for g in read(lib).cells["crell_xor2"].timing] == [
        ("B", "positive_unate"), ("A", "negative_unate"), ("B", "positive_unate"), ("A", "negative_unate")]
    assert _bad(_rows(lib, models)) == [("timing_sense", (p, s)) for p in "AB"
                                        for s in ("negative_unate", "positive_unate")] + [("when", ("timing", 0)),
                                                                                          ("when", ("timing", 3))]


def _swap(text: str, p: str, q: str) -> str:
    """The Liberty text with the timing groups of related_pin p and q swapped in name (p's
    tables labelled q, q's labelled p)."""
    a, b = f'related_pin : "{p}";', f'related_pin : "{q}";'
    assert text.count(a) == 1 and text.count(b) == 1
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


@pytest.mark.parametrize("cell, p, q, net", [
    ("crell_nand2", "A", "B", "crell_nand2.spice"),
    ("crell_oai21_t1", "A", "B", "crell_oai21_t1.spice"),
])
def test_planted_related_pin_swap_through_the_check(tmp_path, kit, cell, p, q, net):
    """Two pins' timing groups swapped in name, `crell check` at one off-grid point (the last
    intervals': NAND2's A and B runs there are within the bound of each other, so its table
    rows pass): both groups' related_pin rows miss, naming the pin whose runs their tables
    fit; the other rows as the check finds them."""
    src = SAMPLES / f"{cell}__tt_025C_1v80.lib"
    lib = _copy(tmp_path, src, _swap(src.read_text(), p, q))
    rows = check.check([lib], [CASES / net], kit, 1)
    bad = [r for r in rows if not r.ok]
    rel = {r.item: r.why for r in bad if r.entry == "related_pin"}
    assert sorted(rel) == [("related_pin", 0), ("related_pin", 1)], [r.line() for r in bad]
    assert rel[("related_pin", 0)].startswith(f"its tables are {p}'s, not {q}'s: within the limit")
    assert rel[("related_pin", 1)].startswith(f"its tables are {q}'s, not {p}'s: within the limit")
    assert all(r.entry in (*check.TABLES, "related_pin") for r in bad), [r.line() for r in bad]
    if cell == "crell_nand2":
        assert {r.entry for r in bad} == {"related_pin"}, [r.line() for r in bad]
    print()
    for r in bad:
        if r.entry == "related_pin":
            print(f"FIGURE check entries {cell} {p}/{q} swapped: {r.why}")


@pytest.mark.parametrize("edit, bad", [
    (lambda t: t.replace('when : "!A&B";', 'when : "!A&!B";'), [("when", ("00",)), ("when", ("01",))]),
    (lambda t: t.replace('when : "!A&B";', 'when : "!A&B&Y";'), [("when", ("01",)), ("when", ("group", 1))]),
    (lambda t: re.sub(r'\s*leakage_power \(\) \{\s*value : [^;]+;\s*when : "A&B";\s*\}', "", t),
     [("when", ("11",))]),
])
def test_planted_when(tmp_path, models, measured, edit, bad):
    lib = _copy(tmp_path, NAND2, edit(NAND2.read_text()))
    assert _bad([r for r in _rows(lib, models) if r.entry == "when"]) == bad


def test_planted_function_row_through_the_check(tmp_path, kit):
    """NAND2 written with row 00 of its truth table changed: `crell check` fails that
    function row and no other; the timing tables are not run (a miss each, naming the
    function rows); leakage and max_transition still pass."""
    lib = _copy(tmp_path, NAND2, NAND2.read_text().replace('function : "!(A&B)";', 'function : "!(A&B)&(A|B)";'))
    rows = check.check([lib], NETS, kit, 1)
    bad = [r for r in rows if not r.ok]
    assert [r.item for r in bad if r.entry == "function"] == [("function", "00")], [r.line() for r in bad]
    assert "'!(A&B)&(A|B)' gives 0): written, direct 0 V, 1.8 V" in next(r.line() for r in bad if r.entry == "function")
    assert all("function rows" in r.why for r in bad if r.entry != "function"), [r.line() for r in bad]
    assert {r.entry for r in bad} == {"function", *entries.CAPS, "timing_sense", "related_pin", *check.TABLES,
                                      "max_capacitance"}
    assert all(r.ok for r in rows if r.entry in ("leakage_power", "cell_leakage_power", "max_transition", "when"))


def small_signal_gate(swing: float, at_0: float, at_vdd: float, q: float) -> bool:
    """The small-signal integral over the swing within 0.5 % of the charge's capacitance, and
    at each rail over 5 % below it."""
    return abs(swing / q - 1) < 0.005 and at_0 < 0.95 * q and at_vdd < 0.95 * q


@pytest.mark.parametrize("swing, at_0, at_vdd, ok", [
    (1.0049, 0.9, 0.9, True), (0.9951, 0.9, 0.9, True), (1.0051, 0.9, 0.9, False), (0.9949, 0.9, 0.9, False),
    (1.0, 0.9499, 0.9, True), (1.0, 0.9501, 0.9, False), (1.0, 0.9, 0.9501, False), (float("nan"), 0.9, 0.9, False)])
def test_the_small_signal_gate_just_inside_and_past(swing, at_0, at_vdd, ok):
    assert small_signal_gate(swing * 2e-15, at_0 * 2e-15, at_vdd * 2e-15, 2e-15) == ok


def test_small_signal_beside_the_charge(measured):
    """The second method on NAND2's A (B=1): small-signal AC capacitance over the pin's DC
    levels; its integral over the swing equals the settled start's charge (both the charge
    between the same two settled states) within 0.5 %, and at either rail it is over 5 %
    below it (the Miller charge of the switching output left out)."""
    ej, m = measured[NAND2]
    ss = entries.small_signal(ej, "A", (("B", True),))
    q = next(c.cap for c in m.charges if c.inst.pin == "A" and c.inst.up and not c.inst.entry)
    assert small_signal_gate(ss.swing, ss.caps[0], ss.caps[-1], q), (ss, q)
    print(f"\nFIGURE check entries crell_nand2 A (B=1): charge {q * 1e15:.4f} fF, small-signal over the swing "
          f"{ss.swing * 1e15:.4f} fF, at 0 V {ss.caps[0] * 1e15:.4f} fF, at VDD {ss.caps[-1] * 1e15:.4f} fF")
