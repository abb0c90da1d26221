"""`crell check` on the spine's libraries at 25 and 125 C, and planted faults caught by value.

The check shares no deck, template, reader or arc logic with the benches (crell/checks:
its own Liberty reader, arcs from the written `function`, decks, waveform reader).  Every
planted fault is a copy of a written library, changed here, checked by the same command."""
from __future__ import annotations

import re
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from crell.checks import check as ck
from crell.checks import direct
from crell.checks.check import ENTRIES, check

from conftest import CASES, JOBS, ROOT, SPINE, TEMPS

NETS = [CASES / f"{n}.spice" for n in SPINE]


@pytest.fixture(scope="session")
def spine_checked(kit, spine):
    """{temp: rows} of `crell check` on every spine library (7 off-grid points per cell)."""
    return {t: check(libs, NETS, kit, workers=JOBS) for t, (_, _, libs) in spine.items()}


def _figures(rows, what):
    for line in ck.figures(rows):
        print(f"FIGURE check {what} {line}")


@pytest.mark.parametrize("temp", TEMPS)
def test_spine_every_entry_within_its_bound(spine_checked, spine, spine_cells, temp):
    rows = spine_checked[temp]
    print()
    _figures(rows, "spine")
    assert {r.entry for r in rows} == set(ENTRIES)
    n_states = sum(2 ** len(c.inputs) for c in spine_cells)
    assert len([r for r in rows if r.entry == "leakage_power"]) == 2 * n_states          # two gates each
    groups = {c.name: len(set((a.pin, a.sense) for a in __import__("crell.benches.timing", fromlist=["arcs"]).arcs(c)))
              for c in spine_cells}
    timing = [r for r in rows if r.entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    assert len(timing) == 4 * ck.POINTS * sum(groups.values())
    # every sensitising side state and history in the direct value: OAI21 A has 3 side states x
    # (the settled start and an entry by each of its 3 inputs); XOR2's groups 1 x 3
    assert {re.search(r"of (\d+)\)", r.where).group(1) for r in timing
            if r.cell == "crell_oai21_t1" and r.where.startswith("A ")} == {"12"}
    assert {re.search(r"of (\d+)\)", r.where).group(1) for r in timing if r.cell == "crell_xor2"} == {"3"}
    assert {r.where.split()[1] for r in timing if r.cell == "crell_xor2"} == {"positive_unate", "negative_unate"}
    # every cell's load axis ends past its max_capacitance: none is the grid's edge
    # (test_check_gates holds the edge rule on its own)
    assert {r.grid_edge for r in rows if r.entry == "max_capacitance"} == {False}
    bad = [r.line() for r in rows if not r.ok]
    assert not bad, "\n".join(bad)


def test_each_deck_loads_the_fet_models_once(kit, spine):
    """Each cell's decks (at most 8 timing instances each, every instance in one of them): the
    kit's FET model files once (crell.checks.models), an .op per state in the first, a
    transient per point."""
    from crell.checks import models
    _, _, libs = spine[25.0]
    devices = models.deck_devices(direct.subckt_text(n, c.name) for _, c, n, _ in direct.lib_cells(libs, NETS))
    jobs = ck.plan(libs, NETS, lambda p: models.fet_models(kit.full_lib, p, devices))
    assert sorted({j.cell.name for j in jobs}) == sorted(SPINE)
    for name in SPINE:
        mine = [j for j in jobs if j.cell.name == name]
        got = [i for j in mine for i in direct.select(j.cell, j.pins, j.part)]
        assert got == direct.instances(mine[0].cell) and [j.leakage for j in mine] == [True] + [False] * (len(mine) - 1)
    for j in jobs:
        text, insts, states = direct.deck(j.lib, j.cell, j.netlist, j.ports, j.models, j.points + j.maxcap, pins=j.pins,
                                          leakage=j.leakage, part=j.part)
        assert 0 < len(insts) <= 8 and text.count("models_fet.spice") == 1 and "\n.lib " not in text
        assert text.count("\nop\n") == len(states) == (2 ** len(j.cell.inputs) if j.leakage else 0)
        assert text.count("\ntran ") == len(j.points) + len(j.maxcap)
        assert "optran 1 1 1 0 10u 0" in text        # no transient-op fallback
        assert "crell.benches" not in text and "Crell timing bench" not in text


# ---- planted faults: a written library changed, then checked ---------------------------------
def _lib_of(spine, temp, cell):
    return next(p for p in spine[temp][2] if p.name.startswith(f"{cell}__"))


def _planted(tmp_path, spine, temp, cell, change, tag):
    lib = parse_liberty(_lib_of(spine, temp, cell).read_text())
    change(lib.get_group("cell"))
    out = tmp_path / tag / _lib_of(spine, temp, cell).name
    out.parent.mkdir(parents=True)
    out.write_text(str(lib))
    return out


def _timing(cell_group, pin=None):
    out = cell_group.get_groups("pin")
    y = next(p for p in out if str(p["direction"]).strip('"') == "output")
    return [t for t in y.get_groups("timing") if pin is None or str(t["related_pin"]).strip('"') == pin]


def _failed(rows):
    return {(r.cell, r.entry) for r in rows if not r.ok}


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_a_scaled_table_is_caught_on_that_table(kit, spine, tmp_path, factor):
    def change(c):
        for t in _timing(c):
            tab = t.get_group("cell_rise")
            tab.set_array("values", tab.get_array("values") * factor)
    path = _planted(tmp_path, spine, 25.0, "crell_nand2", change, f"x{factor}")
    rows = check([path], NETS, kit, workers=JOBS)
    print(f"\nFIGURE check planted: crell_nand2 cell_rise x {factor}: {sum(not r.ok for r in rows)} of "
          f"{sum(r.entry == 'cell_rise' for r in rows)} cell_rise values caught")
    assert _failed(rows) == {("crell_nand2", "cell_rise")}


def test_rise_and_fall_swapped_are_caught(kit, spine, tmp_path):
    """cell_rise and cell_fall swapped on NAND2's A arc: caught on those tables of that arc."""
    def change(c):
        t = _timing(c, "A")[0]
        r, f = t.get_group("cell_rise"), t.get_group("cell_fall")
        a, b = r.get_array("values"), f.get_array("values")
        r.set_array("values", b)
        f.set_array("values", a)
    rows = check([_planted(tmp_path, spine, 25.0, "crell_nand2", change, "swap")], NETS, kit, workers=JOBS)
    assert {(r.entry, r.where.split()[0]) for r in rows if not r.ok} == {("cell_rise", "A"), ("cell_fall", "A")}


def test_a_wrong_timing_sense_is_caught(kit, spine, tmp_path):
    """NAND2's A arc written positive_unate: the measured sense has no group, and the group
    written has no measured edge."""
    def change(c):
        t = _timing(c, "A")[0]
        for a in t.attributes:
            if a.name == "timing_sense":
                a.value = "positive_unate"
    rows = check([_planted(tmp_path, spine, 25.0, "crell_nand2", change, "sense")], NETS, kit, workers=JOBS)
    bad = [r for r in rows if not r.ok]
    assert any(r.entry == "timing_sense" for r in bad)
    assert all(r.where.startswith(("A ", "pin A", "group 1 (related_pin A,")) for r in bad), [r.line() for r in bad]


def test_a_missing_group_is_caught(kit, spine, tmp_path):
    """NAND2's B arc removed: the edges measured on B belong to no group."""
    def change(c):
        y = next(p for p in c.get_groups("pin") if str(p["direction"]).strip('"') == "output")
        y.groups = [g for g in y.groups if not (g.group_name == "timing" and str(g["related_pin"]).strip('"') == "B")]
    rows = check([_planted(tmp_path, spine, 25.0, "crell_nand2", change, "nogroup")], NETS, kit, workers=JOBS)
    bad = [r for r in rows if not r.ok]
    assert bad and all(r.entry == "timing_sense" and "pin B" in r.where for r in bad), [r.line() for r in bad]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_max_capacitance_written_wrong_is_caught(kit, spine, tmp_path, factor):
    def change(c):
        y = next(p for p in c.get_groups("pin") if str(p["direction"]).strip('"') == "output")
        for a in y.attributes:
            if a.name == "max_capacitance":
                a.value = float(a.value) * factor
    # points=0: the written max_capacitance's own runs only (no off-grid points: they are
    # unchanged and checked on the library as written)
    rows = check([_planted(tmp_path, spine, 25.0, "crell_xor2", change, f"mc{factor}")], NETS, kit, 0, workers=JOBS)
    r = next(r for r in rows if r.entry == "max_capacitance")
    print(f"\nFIGURE check planted: crell_xor2 max_capacitance x {factor}: worst transition there "
          f"{r.direct * 1e9:.4g} ns against {r.written * 1e9:g} ns")
    assert _failed(rows) == {("crell_xor2", "max_capacitance")}


def _swap_whens(c, a: str, b: str):
    for g in c.get_groups("leakage_power"):
        for x in g.attributes:
            if x.name == "when":
                w = str(x.value).strip('"')
                x.value = f'"{b}"' if w == a else f'"{a}"' if w == b else x.value


def test_femtowatt_when_swap_fails_the_tight_gate(kit, spine, spine_checked, tmp_path):
    """At 25 C two of OAI21's states leak 12 and 66 fW: swapped, the headline gate (its 1 pA
    floor) passes them and the tight gate (0.5 % or 1e-17 A) fails exactly those two."""
    rows = [r for r in spine_checked[25.0] if r.cell == "crell_oai21_t1" and r.entry == "leakage_power"
            and r.gate == "tight"]
    small = sorted((r for r in rows if r.direct < 1e-12), key=lambda r: r.direct)
    a, b = (re.search(r"when '([^']+)'", r.where).group(1) for r in (small[0], small[-1]))
    got = check([_planted(tmp_path, spine, 25.0, "crell_oai21_t1", lambda c: _swap_whens(c, a, b), "fw")],
                NETS, kit, workers=JOBS)
    bad = [r for r in got if not r.ok]
    print(f"\nFIGURE check planted: crell_oai21_t1 when '{a}' <-> '{b}' at 25 C "
          f"({small[0].direct:.3g} and {small[-1].direct:.3g} W): failed {[(r.gate, r.where) for r in bad]}")
    assert {r.gate for r in bad} == {"tight"} and len(bad) == 2
    assert {re.search(r"when '([^']+)'", r.where).group(1) for r in bad} == {a, b}


def test_when_swap_fails_the_headline_gate(kit, spine, spine_checked, tmp_path):
    """At 125 C the least and the most leaky states swapped: both gates fail on those two."""
    rows = [r for r in spine_checked[125.0] if r.cell == "crell_oai21_t1" and r.entry == "leakage_power"
            and r.gate == "headline"]
    lo, hi = min(rows, key=lambda r: r.direct), max(rows, key=lambda r: r.direct)
    a, b = (re.search(r"when '([^']+)'", r.where).group(1) for r in (lo, hi))
    got = check([_planted(tmp_path, spine, 125.0, "crell_oai21_t1", lambda c: _swap_whens(c, a, b), "swap")],
                NETS, kit, workers=JOBS)
    bad = [r for r in got if not r.ok]
    assert {(r.gate, re.search(r"when '([^']+)'", r.where).group(1)) for r in bad} == {
        (g, w) for g in ("headline", "tight") for w in (a, b)}


def test_smallest_side_state_written_is_caught(kit, spine, spine_cells, tmp_path):
    """crell_oai21_t1 A's tables replaced by its smallest side state's, value by value (the
    smallest written where the largest belongs): caught on that group."""
    from crell.benches import timing
    from crell.char import characterise_corners
    from crell.liberty.header import units
    corner = spine[25.0][0]
    t1 = [c for c in spine_cells if c.name == "crell_oai21_t1"]
    r = characterise_corners(kit, t1, [corner], JOBS, screen_above=99)[corner][0]
    tabs = next(t for arc, t in r.arcs if arc.pin == "A")
    lib_units = {}

    def change(c):
        for t in _timing(c, "A"):
            for k in timing.TABLES:
                t.get_group(k).set_array("values", np.min([p[k] for p in tabs["per_side"]], axis=0) / lib_units["time"])
    lib_units.update(units(parse_liberty(_lib_of(spine, 25.0, "crell_oai21_t1").read_text())))
    rows = check([_planted(tmp_path, spine, 25.0, "crell_oai21_t1", change, "small")], NETS, kit, workers=JOBS)
    bad = {(r.cell, r.where.split()[0]) for r in rows if not r.ok}
    print(f"\nFIGURE check planted: smallest side state written for crell_oai21_t1 A: "
          f"{sum(not r.ok for r in rows)} values caught")
    assert bad == {("crell_oai21_t1", "A")}


# ---- the command ------------------------------------------------------------------------------
def test_command_exit_and_lines(spine, tmp_path):
    """`crell check` prints every entry and FIGURE lines and exits 0; a planted miss exits 1
    naming cell, entry, arc and point; bad input is one line and exit 1."""
    lib = _lib_of(spine, 25.0, "crell_inv")
    cmd = [sys.executable, "-m", "crell.cli", "check", str(lib), "--netlist", *map(str, NETS), "-j", str(JOBS)]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert any(x.startswith("FIGURE check cell_rise tt_025C_1v80: 7 values") for x in p.stdout.splitlines())
    assert all(x.startswith(("ok ", "FIGURE ")) for x in p.stdout.splitlines()), p.stdout
    bad = tmp_path / lib.name
    bad.write_text(lib.read_text().replace("max_transition : 1.5;", "max_transition : 0.75;"))
    p = subprocess.run([*cmd[:4], str(bad), *cmd[5:]], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1
    assert re.search(r"^MISS tt_025C_1v80 crell_inv max_transition .*750\.0000 ps, 1500\.0000 ps", p.stdout, re.M), p.stdout
    for args, msg in ((["nope.lib"], "nope.lib: no such file"), ([str(tmp_path)], "not a file")):
        p = subprocess.run([*cmd[:4], *args, *cmd[5:]], capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == 1 and p.stdout == "" and len(p.stderr.splitlines()) == 1 and msg in p.stderr, p.stderr
    garbled = tmp_path / "g.lib"
    garbled.write_text(lib.read_text()[:3000])
    p = subprocess.run([*cmd[:4], str(garbled), *cmd[5:]], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1 and len(p.stderr.splitlines()) == 1 and "g.lib: cannot parse Liberty" in p.stderr
    p = subprocess.run([*cmd[:4], str(lib), "--netlist", str(CASES / "crell_buf.spice")], capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode == 1 and "no .subckt crell_inv" in p.stderr
    p = subprocess.run([*cmd, "--temp", "125"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1 and "at 25 C, not the 125 C asked for" in p.stderr


# ---- the check's own integration against a fixed-step reference --------------------------------
ACC_POINTS = [direct.Point(0.0132e-9, 0.75e-15), direct.Point(1.1355e-9, 0.75e-15), direct.Point(0.2e-9, 8e-15)]
ACC_REL, ACC_ABS = 0.005, 0.2e-12       # a tenth of the check's own bound (5 % or 2 ps)


def acc_worst(pairs) -> tuple[float, str]:
    """Over (what, check's value, reference's value): the largest distance over its bound,
    ACC_REL of the reference or ACC_ABS, whichever is larger, and what it is.  A value that is
    not a number is infinitely far; no values is an error."""
    got = [(abs(a - b) / max(ACC_REL * abs(b), ACC_ABS), what) for what, a, b in pairs]
    if not got:
        raise ValueError("no values to compare with the fixed-step reference")
    return max(((r if r == r else float("inf")), what) for r, what in got)


def acc_within(worst: tuple[float, str]) -> bool:
    return worst[0] <= 1.0


@pytest.mark.parametrize("a, b, ok", [
    # relative (0.5 % of 100 ps = 0.5 ps binds), each side
    (100.49e-12, 100e-12, True), (100.51e-12, 100e-12, False), (99.51e-12, 100e-12, True), (99.49e-12, 100e-12, False),
    # absolute (0.5 % of 10 ps is 0.05 ps; the 0.2 ps floor binds), each side
    (10.19e-12, 10e-12, True), (10.21e-12, 10e-12, False), (9.81e-12, 10e-12, True), (9.79e-12, 10e-12, False),
    (float("nan"), 10e-12, False),
])
def test_the_reference_gate_just_inside_and_past(a, b, ok):
    assert acc_within(acc_worst([("x", a, b)])) == ok


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_reference_gate_takes_the_worst_in_either_order(order):
    pairs = [("near", 100.1e-12, 100e-12), ("far", 101e-12, 100e-12)]
    got = acc_worst([pairs[i] for i in order])
    assert got[1] == "far" and got[0] == pytest.approx(2.0) and not acc_within(got)
    with pytest.raises(ValueError, match="no values"):
        acc_worst([])


REFERENCE = ("reltol=1e-5 gmin=1e-15 method=gear", lambda ramp, load: max(0.1973e-12, ramp / 2000))


def test_integration_against_a_fixed_step_reference(kit, spine, monkeypatch):
    """INV and NAND2 (every history) at a fast light, a slow light and a middle point: the
    check's adaptive steps against a 0.1973 ps fixed step (a 2000th of a slow ramp) at
    reltol 1e-5, within 0.5 % or 0.2 ps (the slow light point is where a step cap tied to
    the input ramp missed by 19 %)."""
    import dataclasses
    monkeypatch.setitem(direct.ACCURACY, "reference", REFERENCE)     # the test's own; the product has none
    got = {}
    for acc in ("check", "reference"):
        jobs = [dataclasses.replace(j, points=ACC_POINTS, maxcap=[], accuracy=acc)
                for j in ck.plan([_lib_of(spine, 25.0, c) for c in ("crell_inv", "crell_nand2")], NETS,
                                 lambda p: f".lib {kit.full_lib} {p}")]
        got[acc] = {(j.cell.name, e.inst, e.point): e for j, m in zip(jobs, ck.measure_all(jobs, JOBS))
                    for e in m.edges}
    assert got["check"].keys() == got["reference"].keys() and len(got["check"]) == 3 * (4 + 12)
    pairs = []
    for k, ref in got["reference"].items():
        c = got["check"][k]
        assert c.out_up == ref.out_up
        for what in ("delay", "transition"):
            a, b = getattr(c, what), getattr(ref, what)
            pairs.append((f"{k[0]} {k[1].label} {what} at slew {k[2].slew * 1e9:.4g} ns load {k[2].load * 1e15:.3g} fF: "
                          f"{a * 1e12:.3f} ps against {b * 1e12:.3f} ps", a, b))
    worst = acc_worst(pairs)
    print(f"\nFIGURE check integration against the fixed-step reference: {2 * len(got['check'])} values, worst "
          f"{worst[0]:.2f} of 0.5 % or 0.2 ps ({worst[1]})")
    assert acc_within(worst), worst


def test_sweep_review_runs_every_slew(spine):
    """`python -m crell.checks.sweep` on INV: every grid slew at the written max_capacitance,
    the worst against the picked slews' worst; one line per cell and the FIGURE line."""
    lib = _lib_of(spine, 25.0, "crell_inv")
    p = subprocess.run([sys.executable, "-m", "crell.checks.sweep", str(lib), "--netlist", *map(str, NETS),
                        "-j", str(JOBS)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("ok   ") and "over 10 slews" in lines[0], p.stdout
    assert lines[1].startswith("FIGURE max_capacitance sweep: 1 cells"), p.stdout
