"""The load axis ends past each cell's own max_capacitance (crell.char.characterise_corners):
the extension's rule on tables whose worst transition falls short, lies past, or comes from
either of two arcs, and its errors; the written template per table size."""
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


def test_an_axis_still_short_after_the_extension_is_an_error(monkeypatch, kit):
    """A second pass whose worst transition still falls short stops the run, naming the cell
    and corner (never a max_capacitance at the grid's edge without a word)."""
    corner = Corner("tt", 1.8, 25.0)

    def fake(kit_, cells, corners, jobs, slews, loads_of, *rest):
        # far below the kit's default_max_transition (1.5 ns) on every axis
        return {c: [CellResult(CELL, "", {}, [(None, {"rise_transition": np.array(LOW), "fall_transition":
                                                      np.array(LOW)})], [1e-11, 1e-10], loads_of(0, c))]
                for c in corners}
    monkeypatch.setattr(ch, "_characterise", fake)
    with pytest.raises(CrellError, match=r"cells.spice:3 \(c\) at tt_025C_1v80: the load axis extended to .* "
                                         r"still ends below max_capacitance"):
        ch.characterise_corners(kit, [CELL], [corner])


def test_template_per_table_size():
    assert template_name(CellResult(CELL, "", {}, [], timing.SLEWS, timing.LOADS)) == "crell_delay_template"
    assert template_name(CellResult(CELL, "", {}, [], timing.SLEWS, timing.loads_to(0.6e-12))) == \
        "crell_delay_template_10x10"
