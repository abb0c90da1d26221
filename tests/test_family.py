"""The stack-order family's CI sample (each function and flavour: one order other than the
reference, at 25 C, entry histories included), by fresh ngspice runs, under every check;
side-state screening held against every side state on the whole grid, and entry screening
against every entry on the whole grid."""
import dataclasses

import numpy as np
import pytest

import crell.char

from crell.benches import timing
from crell.char import SCREEN_TOL, choose_sides, characterise_corners
from crell.checks.check import ENTRIES, check, figures
from crell.corner import Corner
from crell.liberty.read import read_library
from crell.sta.driver import read_libs
from crell.states.states import all_states, parse_when

from conftest import FAMILY_POINTS, FAMILY_TEMPS, JOBS, family_sample_names
from test_leakage import opensta_against_liberty, report_power_within
from test_orders import FUNCTION


def _cells(cells):
    return {c.name: c for c in cells}


def test_sample_covers_every_function_and_both_flavours(family_cells):
    """One order per function, the flavours in turn: both flavours are in the sample."""
    names = family_sample_names()
    assert len(names) == len(set(names)) == len(FUNCTION) == 7
    for i, f in enumerate(FUNCTION):
        flavour = "" if i % 2 else "_hvt"
        got = [n for n in names if n.startswith(f"crell_{f}{flavour}_") and (flavour or "_hvt_" not in n)]
        assert len(got) == 1, (f, flavour, got)
    assert sum("_hvt_" in n for n in names) == 4


@pytest.mark.parametrize("temp", FAMILY_TEMPS)
def test_family_liberty(family, family_cells, temp, tmp_path):
    """OpenSTA reads every sample library with no warning; each holds its function, a
    leakage_power per state and the mean, and every timing group of the function."""
    corner, results, libs = family[temp]
    read_libs(libs, tmp_path / "read")              # any Warning/Error line raises
    cells = _cells(family_cells)
    for path in libs:
        for name, lc in read_library(path).cells.items():
            f = name.split("_")[1]
            assert lc.function == FUNCTION[f], name
            c = cells[name]
            assert sorted(parse_when(c.inputs, w) for w, _ in lc.leakage) == all_states(c.inputs)
            assert lc.cell_leakage_power == pytest.approx(np.mean([v for _, v in lc.leakage]), rel=1e-5)
            assert set(lc.timing) == {(a.pin, a.sense) for a in timing.arcs(c)}


@pytest.mark.parametrize("temp", FAMILY_TEMPS)
def test_family_check(kit, family, family_cells, temp, tmp_path):
    """`crell check` on every sample library: every entry within its bound; screened groups
    are checked against every side state (OAI311's D and E: 7, AOI221's E: 9), each with
    every history (the settled start and an entry by each input)."""
    corner, _, libs = family[temp]
    rows = check(libs, [c.path for c in family_cells], kit, FAMILY_POINTS, temp, JOBS)
    print()
    for line in figures(rows):
        print(f"FIGURE check family {line}")
    assert {r.entry for r in rows} == set(ENTRIES)
    assert len([r for r in rows if r.entry == "leakage_power"]) == 2 * sum(2 ** len(c.inputs) for c in family_cells)
    edges = lambda prefix, pin: {int(r.where.split(" of ")[1].rstrip(")")) for r in rows
                                 if r.cell.startswith(prefix) and r.where.startswith(f"{pin} ") and " of " in r.where}
    assert edges("crell_oai311_", "D") == {7 * 6} and edges("crell_aoi221_", "E") == {9 * 6}
    bad = [r.line() for r in rows if not r.ok]
    assert not bad, "\n".join(bad)
    # OpenSTA's report_power per state (set_case_analysis) equals the Liberty
    n, worst = opensta_against_liberty(libs, _cells(family_cells), tmp_path / "power")
    assert n == sum(2 ** len(c.inputs) for c in family_cells) and report_power_within(worst)


# ---- side-state screening -----------------------------------------------------------------
def _pt(v):
    return timing.Point(v, v, v, v, v, v)


def test_choose_sides_gate_just_past_its_limit():
    """A side state is run on the whole grid if it exceeds the chosen ones anywhere at a
    screen point by more than SCREEN_TOL; just under that it is left out, on either side."""
    base = [_pt(1.0)] * 9
    for sign in (+1, -1):
        over = [dataclasses.replace(_pt(1.0), cell_rise=1.0 + sign * SCREEN_TOL * 1.1)] + [_pt(1.0)] * 8
        under = [dataclasses.replace(_pt(1.0), cell_fall=1.0 + sign * SCREEN_TOL * 0.9)] + [_pt(1.0)] * 8
        got = choose_sides({0: base, 1: over, 2: under}, mid=4)
        # above: side 1 is needed (it covers side 0 too), side 2 is not; below: side 0 alone
        assert got == ([1] if sign > 0 else [0]), (sign, got)
    # delays can be negative (a slow input, a light load): larger is less negative
    neg = lambda v: [timing.Point(v, v, v, v, 1e-15, 1e-15)] * 9
    assert choose_sides({0: neg(-1e-12), 1: neg(-2e-12), 2: neg(-0.5e-12)}, mid=4) == [2]
    first = [dataclasses.replace(neg(-1e-12)[0], cell_fall=-0.9e-12)] + neg(-1e-12)[1:]   # needed for cell_fall
    for f, want in ((1.1, [0, 1]), (0.9, [0])):
        second = [dataclasses.replace(neg(-1e-12)[0], cell_rise=-1e-12 * (1 - SCREEN_TOL * f))] + neg(-1e-12)[1:]
        assert choose_sides({0: first, 1: second}, mid=4) == want, f
    # the pin capacitance counts at the middle point only
    cap = ([dataclasses.replace(_pt(1.0), cell_rise=0.9)] + [_pt(1.0)] * 3
           + [dataclasses.replace(_pt(1.0), rise_capacitance=1.01)] + [_pt(1.0)] * 4)
    assert choose_sides({0: base, 1: cap}, mid=4) == [0, 1]
    assert choose_sides({0: base, 1: cap}, mid=3) == [0]


SCREEN = 0.005      # the bench's own accuracy: a screened table against every side state or entry


def screen_gate(worst: float, planted: float) -> bool:
    """The screening gates: the screened tables within SCREEN of the full run, and the planted
    choice (the smallest side state, the settled start alone) past it, so the gate could fail."""
    return worst <= SCREEN < planted


@pytest.mark.parametrize("worst, planted, ok", [
    (0.99 * SCREEN, 1.01 * SCREEN, True), (1.01 * SCREEN, 1.01 * SCREEN, False),
    (0.99 * SCREEN, 0.99 * SCREEN, False), (0.0, 0.0, False), (float("nan"), 1.0, False), (0.0, float("nan"), False),
])
def test_the_screen_gate_just_inside_and_past(worst, planted, ok):
    assert screen_gate(worst, planted) == ok


def test_screened_tables_equal_every_side_state(kit, family_cells):
    """OAI311's D and E (7 side states) and AOI221's A-D (3) and E (9), the sample's order of each at 25 C: the
    screened tables against the largest over every side state run on the whole grid.  Bound:
    0.5 %, the bench's own accuracy.  Choosing the side states that give the smallest values
    instead must fail it."""
    cells = [c for c in family_cells if c.name.startswith(("crell_oai311_", "crell_aoi221_"))]
    assert len(cells) == 2
    corner = Corner("tt", 1.8, 25.0)
    screened = characterise_corners(kit, cells, [corner], JOBS)[corner]
    full = characterise_corners(kit, cells, [corner], JOBS, screen_above=99)[corner]
    worst, planted, n = 0.0, 0.0, 0
    for rs, rf in zip(screened, full):
        for (arc, ts), (_, tf) in zip(rs.arcs, rf.arcs):
            if not ts["screened"]:
                continue
            n += 1
            assert len(ts["sides"]) <= len(arc.sides) == len(tf["per_side"])
            smallest = {k: np.min([p[k] for p in tf["per_side"]], axis=0) for k in timing.TABLES}
            for k in timing.TABLES + ("rise_capacitance", "fall_capacitance"):
                d = np.abs(np.asarray(ts[k]) / tf[k] - 1)
                # Python's max drops a NaN depending on order: every difference must be a number
                assert np.isfinite(d).all(), f"{rs.cell.name} {arc.pin} {arc.sense} {k}: {d}"
                worst = max(worst, float(np.max(d)))
                if k in timing.TABLES:
                    low = np.abs(smallest[k] / tf[k] - 1)
                    assert np.isfinite(low).all(), f"{rs.cell.name} {arc.pin} {arc.sense} {k} smallest: {low}"
                    planted = max(planted, float(np.max(low)))
            print(f"\nFIGURE screening {rs.cell.name} {arc.pin}: {len(ts['sides'])} of {len(arc.sides)} side "
                  f"states on the whole grid")
    print(f"FIGURE screening: {n} groups, worst difference against every side state {worst:.3%} (bound 0.5 %); "
          f"the smallest side state instead: {planted:.1%}")
    assert n == sum(len(a.sides) > 2 for c in cells for a in timing.arcs(c)) == 7
    assert screen_gate(worst, planted), (worst, planted)


def test_screened_entries_equal_every_entry(kit, family_cells):
    """Entry histories: the tables with screened entries (choose_entries) against every entry
    of every side state run on the whole grid, for an OAI21 (weak and floating nodes) and an
    XOR2 (B at the output) at 25 C.  Bound: 0.5 %, the bench's own accuracy.  The settled
    start alone must miss the largest by more than that somewhere (else the gate could not
    fail)."""
    cells = [c for c in family_cells if c.name.startswith(("crell_oai21_", "crell_xor2_"))]
    assert len(cells) == 2
    corner = Corner("tt", 1.8, 25.0)
    screened = characterise_corners(kit, cells, [corner], JOBS)[corner]
    with pytest.MonkeyPatch.context() as m:
        m.setattr(crell.char, "SCREEN_ENTRIES", False)      # every entry of every side state
        every = characterise_corners(kit, cells, [corner], JOBS)[corner]
    worst, under, n = (0.0, ""), 0.0, 0
    for rs, rf in zip(screened, every):
        for (arc, ts), (_, tf) in zip(rs.arcs, rf.arcs):
            if all(h["spread"] is None for h in tf["history"].values()):
                continue
            n += 1
            for k in timing.TABLES + ("rise_capacitance", "fall_capacitance"):
                d = np.abs(np.asarray(ts[k]) / tf[k] - 1)
                # a NaN never compares greater: every difference must be a number
                assert np.isfinite(d).all(), f"{rs.cell.name} {arc.pin} {arc.sense} {k}: {d}"
                if float(np.max(d)) > worst[0]:
                    worst = (float(np.max(d)), f"{rs.cell.name} {arc.pin} {arc.sense} {k}")
            rels = [h["settled_under"]["rel"] for h in tf["history"].values() if h["settled_under"]]
            assert all(np.isfinite(rels)), f"{rs.cell.name} {arc.pin} {arc.sense} settled_under: {rels}"
            under = max([under] + rels)
    print(f"\nFIGURE entry screening: {n} groups with entry histories, worst difference against every entry "
          f"{worst[0]:.3%} ({worst[1]}; bound 0.5 %); the settled start alone up to {under:.1%} below")
    assert n >= 6
    assert screen_gate(worst[0], under), (worst, under)
