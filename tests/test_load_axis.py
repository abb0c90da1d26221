"""The load axis ends past each cell's own max_capacitance (crell.char.characterise_corners):
the extension's rule on tables whose worst transition falls short, lies past, or comes from
either of two arcs, and its errors; the written template per table size; a timing deck whose
output did not settle at a large load runs once more with more time."""
import re

import numpy as np
import pytest

import crell.char as ch
from crell.benches import timing
from crell.corner import Corner
from crell.errors import CrellError
from crell.liberty.write import CellResult, template_name

LOADS = [1e-15, 2e-15, 4e-15]
CELL = type("C", (), {"path": "cells.spice", "line": 3, "name": "c"})()


def _result(rise, fall, loads=LOADS):
    return CellResult(CELL, "", {}, [(None, {"rise_transition": np.array(rise), "fall_transition": np.array(fall)})],
                      [1e-11, 1e-10], loads)


# slews x loads; worst at the last two loads: 0.6 and 1.0 ns
LOW = [[0.1e-9, 0.3e-9, 0.5e-9], [0.2e-9, 0.4e-9, 0.6e-9]]
HIGH = [[0.1e-9, 0.5e-9, 0.9e-9], [0.2e-9, 0.6e-9, 1.0e-9]]


def test_axis_that_reaches_max_transition_is_kept():
    assert ch.axis_end(_result(LOW, HIGH), 1.0e-9) is None
    assert ch.axis_end(_result(LOW, HIGH), 0.99e-9) is None


@pytest.mark.parametrize("rise, fall", [(LOW, HIGH), (HIGH, LOW)])
def test_axis_end_from_the_worst_table_in_either_order(rise, fall):
    """The worst (largest) transition sets the end: 1.0 ns at 4 fF growing 0.4 ns per 2 fF
    reaches 1.5 ns at 6.5 fF; from the least one (0.6 ns, 0.2 ns per 2 fF) it would be 13 fF."""
    assert ch.axis_end(_result(rise, fall), 1.5e-9) == pytest.approx(ch.EXTEND_MARGIN * 6.5e-15, rel=1e-12)


def test_just_below_max_transition_extends():
    assert ch.axis_end(_result(LOW, HIGH), 1.0e-9 * (1 + 1e-9)) == pytest.approx(ch.EXTEND_MARGIN * 4e-15, rel=1e-6)


def test_a_transition_that_does_not_grow_with_load_is_an_error():
    flat = [[0.1e-9, 0.5e-9, 0.5e-9], [0.2e-9, 0.6e-9, 0.6e-9]]
    with pytest.raises(CrellError, match=r"cells.spice:3 \(c\): the worst output transition does not grow"):
        ch.axis_end(_result(flat, flat), 1.5e-9)


@pytest.mark.parametrize("end", [0.151e-12, 0.5301e-12, 0.75e-12, 2.0e-12])
def test_loads_to_ends_past_and_is_no_coarser_than_loads(end):
    got = timing.loads_to(end)
    assert got[0] == timing.LOADS[0] and got[-1] >= end and len(got) >= len(timing.LOADS)
    assert max(b / a for a, b in zip(got, got[1:])) <= max(b / a for a, b in zip(timing.LOADS, timing.LOADS[1:])) * (1 + 1e-3)
    assert got == sorted(got) and len(set(got)) == len(got)


def test_an_axis_still_short_after_the_extensions_is_an_error(monkeypatch, kit):
    """An axis whose worst transition still falls short after EXTENSIONS extensions stops the
    run, naming the cell and corner (never a max_capacitance at the grid's edge without a
    word); each extension runs once, limited by count."""
    corner = Corner("tt", 1.8, 25.0)
    calls = []

    def fake(kit_, cells, corners, jobs, slews, loads_of, *rest):
        calls.append(loads_of(0, corners[0]))
        # far below the kit's default_max_transition (1.5 ns) on every axis
        return {c: [CellResult(CELL, "", {}, [(None, {"rise_transition": np.array(LOW), "fall_transition":
                                                      np.array(LOW)})], [1e-11, 1e-10], loads_of(0, c))]
                for c in corners}
    monkeypatch.setattr(ch, "_characterise", fake)
    with pytest.raises(CrellError, match=rf"cells.spice:3 \(c\) at tt_025C_1v80: the load axis extended "
                                         rf"{ch.EXTENSIONS} times, to .* still ends below max_capacitance"):
        ch.characterise_corners(kit, [CELL], [corner])
    assert len(calls) == 1 + ch.EXTENSIONS
    assert [a[-1] for a in calls] == sorted(a[-1] for a in calls) and len({a[-1] for a in calls}) == len(calls)


@pytest.mark.parametrize("reached", [1, 2, 3])
def test_an_axis_that_reaches_it_on_a_later_extension_is_kept(monkeypatch, kit, reached):
    """An axis whose worst transition reaches max_transition on extension `reached` stops
    there: no error, no further run; the result is that extension's."""
    corner = Corner("tt", 1.8, 25.0)
    calls = []
    done = [[0.1e-9, 0.5e-9, 1.6e-9], [0.2e-9, 0.6e-9, 1.6e-9]]

    def fake(kit_, cells, corners, jobs, slews, loads_of, *rest):
        calls.append(loads_of(0, corners[0]))
        t = done if len(calls) == 1 + reached else LOW
        return {c: [CellResult(CELL, "", {}, [(None, {"rise_transition": np.array(t), "fall_transition":
                                                      np.array(t)})], [1e-11, 1e-10], loads_of(0, c))]
                for c in corners}
    monkeypatch.setattr(ch, "_characterise", fake)
    got = ch.characterise_corners(kit, [CELL], [corner])[corner][0]
    assert len(calls) == 1 + reached and got.loads == calls[-1]


def test_template_per_table_size():
    assert template_name(CellResult(CELL, "", {}, [], timing.SLEWS, timing.LOADS)) == "crell_delay_template"
    assert template_name(CellResult(CELL, "", {}, [], timing.SLEWS, timing.loads_to(0.6e-12))) == \
        "crell_delay_template_10x10_600fF"


def test_axis_group_shares_the_longest_axis(monkeypatch, kit):
    """Cells of one axis group (the orders of one function) get one axis per corner, the
    longest any needs; a cell of another group keeps its own; in either order of the cells."""
    corner = Corner("tt", 1.8, 25.0)
    mk = lambda n: type("C", (), {"path": "cells.spice", "line": 3, "name": n})()
    a, b, c = mk("a"), mk("b"), mk("c")
    # worst transitions (ns) at the last two loads: a 1.0/1.4 (short), b 1.0/1.6 (reaches), c 0.4/0.6
    tr = {"a": HIGH, "b": [[0.1e-9, 0.5e-9, 1.0e-9], [0.2e-9, 1.0e-9, 1.6e-9]], "c": LOW}
    tr["a"] = [[0.1e-9, 0.5e-9, 0.9e-9], [0.2e-9, 1.0e-9, 1.4e-9]]
    seen = {}

    def fake(kit_, cells, corners, jobs, slews, loads_of, *rest):
        out = {}
        for k in corners:
            rs = []
            for i, x in enumerate(cells):
                loads = loads_of(i, k)
                seen.setdefault(x.name, []).append(loads[-1])
                t = np.array(tr[x.name]) * (1 if loads[-1] <= LOADS[-1] else 10)     # a longer axis reaches 1.5 ns
                rs.append(CellResult(x, "", {}, [(None, {"rise_transition": t, "fall_transition": t})], [1e-11, 1e-10],
                                     loads))
            out[k] = rs
        return out
    monkeypatch.setattr(ch, "_characterise", fake)
    monkeypatch.setattr(ch.timing, "LOADS", LOADS)
    for cells in ([a, b, c], [c, b, a]):
        seen.clear()
        ch.characterise_corners(kit, cells, [corner], axis_group=lambda x: "ab" if x.name in "ab" else x.name)
        # per fF a grows 0.2 ns, c 0.1 ns: a needs 4 + 0.1 / 0.2 = 4.5 fF, c 4 + 0.9 / 0.1 = 13 fF; b shares a's
        assert seen["a"][1] == seen["b"][1] == timing.loads_to(ch.EXTEND_MARGIN * 4.5e-15)[-1]
        assert seen["c"][1] == timing.loads_to(ch.EXTEND_MARGIN * 13e-15)[-1]


def test_merge_keeps_each_axis_template_once_before_the_cells(tmp_path):
    """Libraries on different load axes merge (the Yosys flow): each template once, before the
    cells, OpenSTA reading the result; two templates of one name that differ are an error."""
    from crell.liberty.write import merge_libraries
    from crell.sta.driver import read_libs
    from conftest import ROOT
    s = ROOT / "samples" / "sky130"
    libs = [s / "crell_inv__tt_025C_1v80.lib", s / "crell_nand2__tt_025C_1v80.lib", s / "crell_xor2__tt_025C_1v80.lib",
            s / "crell_buf__tt_025C_1v80.lib"]
    text = merge_libraries(libs, tmp_path / "m.lib").read_text()
    names = re.findall(r'lu_table_template \("([^"]+)"\)', text)
    assert sorted(names) == sorted({"crell_delay_template", "crell_delay_template_10x9_260fF",
                                    "crell_delay_template_10x9_270fF"}) and len(names) == 3
    assert text.rindex("lu_table_template") < text.index("cell (")
    read_libs([tmp_path / "m.lib"])
    bad = tmp_path / "bad.lib"
    src = (s / "crell_nand2__tt_025C_1v80.lib").read_text()
    bad.write_text(src.replace('"0.0005, 0.001093', '"0.0005, 0.001094', 1))     # its template's index_2 only
    assert src != bad.read_text()
    with pytest.raises(CrellError, match=r"lu_table_template crell_delay_template_10x9_260fF differs from .*inv"):
        merge_libraries([libs[0], bad], tmp_path / "m2.lib")


@pytest.mark.parametrize("misses", [0, 1, 2])
def test_a_deck_that_did_not_settle_runs_once_more_with_more_time(monkeypatch, misses):
    """A timing deck whose output had not settled when its time bound ran out runs once more
    with SETTLE_HOLD x the time after each edge (the kit's a2111oi_0 at 0.15 pF); a second
    miss is the error, never a value."""
    from types import SimpleNamespace as N
    from crell.benches.timing import NotSettled
    holds = []

    def task(*a, hold=1.0, **k):
        holds.append(hold)
        return hold

    def measure_points(t):
        if len(holds) <= misses:
            raise NotSettled(f"cell c: output did not settle (run {len(holds)})")
        return ["points"], N(out="x")
    monkeypatch.setattr(ch.timing, "task", task)
    monkeypatch.setattr(ch.timing, "measure_points", measure_points)
    job = N(kind="timing", sides=[{}], cell=None, arc=None, corner=None, th=None, models="", points=[], entries=[((), ())])
    monkeypatch.setattr(ch.dataclasses, "replace", lambda r, **k: r)
    if misses < 2:
        got, r = ch._run(job)
        assert got == [["points"]] and holds == [1.0, ch.SETTLE_HOLD][:misses + 1]
    else:
        with pytest.raises(NotSettled, match=r"run 2"):
            ch._run(job)
        assert holds == [1.0, ch.SETTLE_HOLD]
