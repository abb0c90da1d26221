"""Planted faults of the statement of work beyond tests/test_check.py's, each caught by `crell
check` by value on the entry it was planted in, the rest of the cell passing: rise_transition and
fall_transition swapped on one arc; a unit off by 1000 (`time_unit`, `capacitive_load_unit`,
`leakage_power_unit`); one half of XOR2's pin written with the wrong timing_sense; the least over
side states written where the largest belongs (tests/patches/least_side_state.diff on a copy of
crell/); one transistor's length doubled in the netlist a Liberty is written from.  Each fault
is planted in a copy (tmp_path) of a library this run wrote, and prints a `FIGURE planted:` line."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from crell.checks import check as ck
from crell.checks.check import check
from crell.checks.liberty import TABLES, Table, read

from conftest import CASES, JOBS, ROOT
from test_check import NETS, _lib_of, _planted, _timing

PATCH = ROOT / "tests" / "patches" / "least_side_state.diff"


def _s(v) -> str:
    return str(v).strip('"')


def _value(r: ck.Row, x: float) -> str:
    return f"{x:.4g} W" if "leakage" in r.entry else f"{x * 1e12:.4f} ps"


def _figures(fault: str, rows: list[ck.Row]) -> list[ck.Row]:
    """Print one FIGURE line per failed entry (its row furthest past its limit); the failed rows."""
    bad = [r for r in rows if not r.ok]
    for entry in dict.fromkeys(r.entry for r in bad):
        rs = [r for r in bad if r.entry == entry]
        r = max(rs, key=lambda r: r.error / r.limit if not r.why else float("inf"))
        what = f"{r.why}" if r.why else (
            f"written {_value(r, r.written)}{' (max_transition)' if entry == 'max_capacitance' else ''}, "
            f"simulated {_value(r, r.direct)}{' (the worst transition there)' if entry == 'max_capacitance' else ''}")
        print(f"FIGURE planted: {fault}: caught on {entry} {r.where}: {what} ({len(rs)} of "
              f"{sum(x.entry == entry for x in rows)} {entry} rows failed)")
    return bad


def _apart(a: Table, b: Table, pt) -> float:
    """|a - b| at a check point over the check's delay bound (5 % of the smaller, or 2 ps)."""
    x, y = ck.lookup(a, pt.slew, pt.load), ck.lookup(b, pt.slew, pt.load)
    return abs(x - y) / max(ck.DELAY_REL * min(abs(x), abs(y)), ck.DELAY_ABS)


def _points(cell) -> list:
    first = cell.timing[0].tables["cell_rise"]
    return ck.choose_points(first.slews, first.loads, ck.POINTS)


# ---- rise_transition and fall_transition swapped ------------------------------------------------
def test_transitions_swapped_are_caught(kit, spine, tmp_path):
    """Of the spine's arcs at 25 C, the one whose written rise_transition and fall_transition are
    furthest apart at every check point (more than twice the bound) gets them swapped: caught on
    exactly those two tables of that arc, at every point."""
    best = None
    for path in spine[25.0][2]:
        for c in read(path).cells.values():
            pts = _points(c)
            for g in c.timing:
                apart = min(_apart(g.tables["rise_transition"], g.tables["fall_transition"], pt) for pt in pts)
                if best is None or apart > best[0]:
                    best = (apart, c.name, g.related_pin, g.sense)
    apart, cell, pin, sense = best
    print(f"\nthe arc: {cell} {pin} {sense}: rise_transition and fall_transition at least {apart:.2f} bounds apart")
    # twice the bound: the swapped value misses even where the written one is a bound off
    assert apart > 2, best

    def change(c):
        t = next(t for t in _timing(c, pin) if _s(t["timing_sense"]) == sense)
        r, f = t.get_group("rise_transition"), t.get_group("fall_transition")
        a, b = r.get_array("values"), f.get_array("values")
        r.set_array("values", b)
        f.set_array("values", a)
    rows = check([_planted(tmp_path, spine, 25.0, cell, change, "tswap")], NETS, kit, workers=JOBS)
    bad = _figures(f"{cell} {pin} {sense} rise_transition <-> fall_transition", rows)
    assert all(not r.why for r in bad)
    assert {(r.entry, *r.where.split()[:2]) for r in bad} == {("rise_transition", pin, sense),
                                                              ("fall_transition", pin, sense)}
    assert len(bad) == 2 * ck.POINTS


# ---- a unit off by 1000 ---------------------------------------------------------------------------
CAPS = {"capacitance", "rise_capacitance", "fall_capacitance"}     # every input pin's, in the load unit

# (fault, as written (a pattern), planted, what the check then reads it as, the entries that must fail)
UNITS = [
    ('time_unit "1ps" for "1ns"', r'time_unit : "1ns";', 'time_unit : "1ps";', ("time", 1e-12),
     {*TABLES, "max_transition", "max_capacitance"}),
    ('capacitive_load_unit (1.0, "ff") for (1.0, "pf")', r'(capacitive_load_unit \( \\\n\s*1\.0, \\\n\s*)"pf"',
     r'\1"ff"', ("cap", 1e-15), {*TABLES, "max_capacitance", *CAPS}),
    ('leakage_power_unit "1uW" for "1nW"', r'leakage_power_unit : "1nW";', 'leakage_power_unit : "1uW";',
     ("power", 1e-6), {"leakage_power", "cell_leakage_power"}),
]


@pytest.mark.parametrize("fault, written, planted, reads, entries", UNITS, ids=[u[0].split()[0] for u in UNITS])
def test_a_unit_off_by_1000_is_caught(kit, spine, tmp_path, fault, written, planted, reads, entries):
    """NAND2's library (25 C) with one unit attribute off by 1000, its tables unchanged: the check
    reads every value in that unit, so every entry in it fails by value (no parse or run error)
    and every other entry passes.  A wrong time unit also scales the check points' input slews
    and a wrong load unit their loads: the check simulates there, and the tables, written at
    the true points, miss the direct values."""
    lib = _lib_of(spine, 25.0, "crell_nand2")
    text, n = re.subn(written, planted, lib.read_text())
    assert n == 1, f"{lib}: no {written!r}"
    out = tmp_path / lib.name
    out.write_text(text)
    assert getattr(read(out), reads[0]) == pytest.approx(reads[1])
    rows = check([out], NETS, kit, workers=JOBS)
    bad = _figures(f"crell_nand2 {fault}", rows)
    assert bad and all(not r.why for r in bad)          # by value: every failed row has a direct value
    assert {r.entry for r in bad} == entries
    assert all(not r.ok for r in rows if r.entry in entries)   # every entry in that unit is off
    assert all(r.ok for r in rows if r.entry not in entries)


# ---- one half of a non-unate pin with the wrong timing_sense ------------------------------------
def test_wrong_sense_on_one_half_of_xor2s_pin_is_caught(kit, spine, tmp_path):
    """crell_xor2's A is written as two groups; the positive_unate one written negative_unate:
    the edges measured positive_unate on A have no group, the arc has no rows, the group's
    tables, now given A's negative-unate edges, fail by value, and its when ('!B') misses the
    side state the function sensitises A negative_unate at (B=1); A's true negative_unate group
    and every group of B pass."""
    def change(c):
        t = next(t for t in _timing(c, "A") if _s(t["timing_sense"]) == "positive_unate")
        for a in t.attributes:
            if a.name == "timing_sense":
                a.value = "negative_unate"
    path = _planted(tmp_path, spine, 25.0, "crell_xor2", change, "sense")
    rows = check([path], NETS, kit, workers=JOBS)
    bad = _figures("crell_xor2 A positive_unate group written negative_unate", rows)
    assert bad and all(r.where.startswith(("A ", "pin A")) for r in bad), [r.line() for r in bad]
    assert any(r.entry == "timing_sense" and "measured positive_unate" in r.why for r in bad)
    assert any(r.entry == "timing_sense" and r.where == "pin A positive_unate" for r in bad)
    assert [r.why for r in bad if r.entry == "when"] == [
        "holds at B=0; does not hold at B=1; the function sensitises A negative_unate at B=1"]
    # A's two groups as written, told apart by their values: the planted one's rows and the true one's
    written = {g.sense: g for g in read(_lib_of(spine, 25.0, "crell_xor2")).cells["crell_xor2"].timing
               if g.related_pin == "A"}
    planted, true = written["positive_unate"], written["negative_unate"]
    tables = [r for r in rows if r.entry in TABLES and r.where.startswith("A ")]
    at = lambda g, r: ck.lookup(g.tables[r.entry], r.item[3].slew, r.item[3].load)
    mine = [r for r in tables if r.written == at(planted, r) != at(true, r)]
    theirs = [r for r in tables if r.written == at(true, r) != at(planted, r)]
    assert len(mine) == len(theirs) == len(TABLES) * ck.POINTS
    assert all(r.ok for r in theirs)
    assert any(not r.ok and not r.why for r in mine)        # caught by value on the planted group
    print(f"FIGURE planted: crell_xor2 A positive_unate group written negative_unate: its tables against "
          f"A's negative-unate edges, {sum(not r.ok for r in mine)} of {len(mine)} values caught")


# ---- the least over side states written for the largest -----------------------------------------
def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("deliberate test bug")


def test_least_over_side_states_is_caught_on_those_groups(kit, spine, tmp_path):
    """A copy of Crell with tests/patches/least_side_state.diff (a deliberate test bug: the least
    over a group's side states written, not the largest) characterises crell_oai21_t1 at 25 C:
    `crell check` fails exactly the groups whose kept side states differ beyond the bound at a
    check point (the side-state values from this run's own characterisation), at least on
    every table and point where they differ by twice the bound, and nothing else; crell char's
    own check rejects the library it wrote."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "crell", copy / "crell", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "offset" not in p.stdout and "fuzz" not in p.stdout, p.stdout
    net = CASES / "crell_oai21_t1.spice"
    out = tmp_path / "lib"
    r = subprocess.run([sys.executable, "-m", "crell.cli", "char", str(net), "--out", str(out), "-j", str(JOBS)],
                       capture_output=True, text=True, cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)})
    # crell char's own check already misses it: released into rejected/, never liberty/, exit 1
    assert r.returncode == 1 and "entries missed their check" in r.stderr, r.stderr[-2000:]
    assert not (out / "liberty").exists() or not list((out / "liberty").glob("*.lib"))
    lib = out / "rejected" / "crell_oai21_t1__tt_025C_1v80.lib"
    pts = _points(read(lib).cells["crell_oai21_t1"])
    # the side states' own tables, from this run's characterisation (the same decks, unpatched)
    res = next(x for x in spine[25.0][1] if x.cell.name == "crell_oai21_t1")
    spread = {}
    for arc, tabs in res.arcs:
        sides = [{k: Table(np.array(res.slews), np.array(res.loads), t[k]) for k in TABLES} for t in tabs["per_side"]]
        for k in TABLES:
            for pt in pts:
                vals = [ck.lookup(t[k], pt.slew, pt.load) for t in sides]
                spread[(arc.pin, k, pt)] = (max(vals) - min(vals)) / max(ck.DELAY_REL * abs(max(vals)), ck.DELAY_ABS)
                if len(vals) > 1:
                    print(f"{arc.pin} {k} slew {pt.slew * 1e9:.4g} ns load {pt.load * 1e12:.4g} pF: side states "
                          f"{', '.join(' '.join(f'{q}={v}' for q, v in s) for s in tabs['sides'])}: "
                          f"{', '.join(f'{v * 1e12:.3f}' for v in vals)} ps, {spread[(arc.pin, k, pt)]:.2f} bounds apart")
    beyond = {pin for (pin, _, _), x in spread.items() if x > 1}
    assert beyond, "no group's side states differ beyond the bound: the planted bug would change nothing"
    rows = check([lib], [net], kit, workers=JOBS)
    bad = _figures("crell_oai21_t1 the least over side states (tests/patches/least_side_state.diff)", rows)
    assert all(r.entry in TABLES and not r.why for r in bad), [r.line() for r in bad]
    assert {r.item[1] for r in bad} == beyond
    caught = {(r.item[1], r.entry, r.item[3]) for r in bad}
    assert {k for k, x in spread.items() if x > 2} <= caught


# ---- one transistor's length doubled in the netlist the Liberty is written from ------------------
# (device, what it is, the input states whose leakage must fail, the pins whose arcs must fail):
# XMNA is A's nfet at the top of the series stack: the stack carries the leakage of every state
# with the output high (00, 01, 10) and every falling output of A and B; XMPA is A's pfet, in
# parallel with B's: it leaks in the state with both pfets off (11) and is on A's arcs only
# (B's arcs have A=1, it off).
DEVICES = [("XMNA", "pull-down", {"00", "01", "10"}, {"A", "B"}),
           ("XMPA", "pull-up", {"11"}, {"A"})]


@pytest.mark.parametrize("dev, kind, states, pins", DEVICES, ids=[d[0] for d in DEVICES])
def test_a_doubled_length_is_caught_on_its_arcs_and_states(kit, tmp_path, dev, kind, states, pins):
    """crell_nand2 with one device's L doubled (0.15 to 0.3 um) characterised at 25 C, its Liberty
    checked against the true netlist: the failures are the states and arcs that device shapes,
    by value; the rest passes."""
    from crell.char import characterise_corners, load_cells, write_cell_libraries
    from crell.corner import Corner
    true = CASES / "crell_nand2.spice"
    text = true.read_text()
    line = next(x for x in text.splitlines() if x.startswith(f"{dev} "))
    assert line.count(" l=0.15 ") == 1, line
    net = tmp_path / "long" / "crell_nand2.spice"
    net.parent.mkdir()
    net.write_text(text.replace(line, line.replace(" l=0.15 ", " l=0.3 ")))
    corner = Corner("tt", 1.8, 25.0)
    got = characterise_corners(kit, load_cells(kit, [net]), [corner], JOBS)
    libs = write_cell_libraries(kit, got[corner], corner, tmp_path / "lib")
    rows = check(libs, [true], kit, workers=JOBS)
    bad = _figures(f"crell_nand2 {dev} ({kind}) L doubled", rows)
    assert all(not r.why for r in bad)
    failed_states = {r.item[1] for r in bad if r.entry == "leakage_power"}
    failed = {(r.item[1], r.entry) for r in bad if r.entry in TABLES}
    print(f"failed: leakage states {sorted(failed_states)} ("
          + ", ".join(f"{r.item[1]} {r.gate} {r.relative:.3%}" for r in sorted(
              (r for r in bad if r.entry == "leakage_power"), key=lambda r: (r.item[1], r.gate))) + "); tables "
          + ", ".join(f"{pin} {k} {sum(r.entry == k and r.item[1] == pin for r in bad)} of {ck.POINTS}"
                      for pin, k in sorted(failed))
          + f"; other: {sorted({r.entry for r in bad} - set(TABLES) - {'leakage_power'})}")
    assert failed_states == states
    assert {pin for pin, _ in failed} == pins
    if kind == "pull-down":     # every falling output goes through it
        assert {(pin, k) for pin in pins for k in ("cell_fall", "fall_transition")} <= failed
    else:                       # A's rising output goes through it alone: every point
        assert sum(r.entry == "cell_rise" and r.item[1] == "A" for r in bad) == ck.POINTS
    assert {r.entry for r in bad} <= {*TABLES, "leakage_power", "cell_leakage_power", "max_capacitance", *CAPS}
    # its gate is A: only A's pin capacitance may move, and L doubled doubles its gate area
    caps = {(r.item[1], r.entry) for r in bad if r.entry in CAPS}
    print(f"pin capacitances failed: {sorted(caps)}")
    assert caps and {pin for pin, _ in caps} == {"A"}
