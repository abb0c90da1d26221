"""The max_capacitance sweep review (crell.checks.sweep) without ngspice: its planning and
runs replaced by edges given here (the real crell.checks.check.merged), so the worst output
transition over the grid, the worst at the picked slews, the MISS bound (5 % or 2 ps,
whichever is larger) and the largest shortfall over cells are judged on unequal inputs,
edges and cells each listed in both orders."""
from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from crell.checks import sweep
from crell.checks.check import Measured

PS, NS = 1e-12, 1e-9
SLEWS = (0.01, 0.05, 0.2, 0.8, 1.5)     # ns, the grid's input slews
CAP = 5e-15                             # F, the written max_capacitance

# per cell: the picked slews (ns) and the output transitions (ps) of its two edges at each
# grid slew.  The grid's worst is never at a picked slew's worst, the first or the last edge
CELLS = {
    # the grid's worst 300 ps (A rise, 0.2 ns) against the picked 250 ps (A fall, 0.8 ns):
    # 50 ps short, 16.667 %: MISS
    "c_miss": ((0.05, 0.8), {0.01: (100, 90), 0.05: (120, 110), 0.2: (300, 130), 0.8: (200, 250),
                             1.5: (150, 140)}),
    # 4 ps short of 300 ps: past 2 ps, within 5 % (15 ps): ok
    "c_rel": ((0.05, 0.8), {0.01: (100, 90), 0.05: (120, 110), 0.2: (300, 130), 0.8: (200, 296),
                            1.5: (150, 140)}),
    # 1.5 ps short of 20 ps: past 5 % (1 ps), within 2 ps: ok
    "c_abs": ((0.05, 0.8), {0.01: (10, 9), 0.05: (12, 11), 0.2: (20, 13), 0.8: (15, 18.5), 1.5: (14, 14)}),
}


def _run(monkeypatch, capsys, names, flip):
    """sweep.main on the cells `names` (listed in reverse if flip, each cell's edges too):
    (exit code, {cell: its printed line}, the FIGURE line)."""
    cells = names[::-1] if flip else list(names)
    jobs = [SimpleNamespace(lib=SimpleNamespace(path=Path("x.lib")), maxcap=None,
                            cell=SimpleNamespace(name=n, max_capacitance=CAP, timing=[SimpleNamespace(
                                tables={"rise_transition": SimpleNamespace(slews=[s * NS for s in SLEWS])})]))
            for n in cells]

    def measure_all(js, workers):
        out = []
        for j in js:
            trans = CELLS[j.cell.name][1]
            edges = [SimpleNamespace(point=p, transition=t * PS, inst=SimpleNamespace(label=f"A {edge}"))
                     for p in j.maxcap for edge, t in zip(("rise", "fall"), trans[round(p.slew / NS, 6)])]
            out.append(Measured({}, [], edges[::-1] if flip else edges, Path("deck")))
        return out

    monkeypatch.setattr(sweep, "find_kit", lambda name: SimpleNamespace(full_lib=Path("none")))
    monkeypatch.setattr(sweep.direct, "lib_cells", lambda libs, nets: [])
    monkeypatch.setattr(sweep, "plan", lambda libs, nets, models_for, points: jobs)
    monkeypatch.setattr(sweep, "maxcap_points", lambda cell: [sweep.direct.Point(s * NS, CAP)
                                                              for s in CELLS[cell.name][0]])
    monkeypatch.setattr(sweep, "measure_all", measure_all)
    rc = sweep.main(["x.lib", "--netlist", "x.spice"])
    out = capsys.readouterr().out.splitlines()
    assert len(out) == len(cells) + 1, out
    return rc, {n: line for n, line in zip(cells, out)}, out[-1]


@pytest.mark.parametrize("flip", [False, True], ids=["listed", "reversed"])
def test_the_worst_over_the_grid_and_at_the_picked_slews(monkeypatch, capsys, flip):
    """Each cell's line holds the largest transition over the grid and the largest at the
    picked slews, with their edges and slews; 50 ps short of 300 ps is a MISS and exit 1."""
    rc, lines, figure = _run(monkeypatch, capsys, ["c_miss"], flip)
    assert rc == 1
    assert lines["c_miss"].startswith("MISS x.lib c_miss: max_capacitance 0.005 pF; ")
    assert lines["c_miss"].endswith("worst transition over 5 slews 300.00 ps (A rise, slew 0.2 ns); "
                                    "at the picked slews 250.00 ps (A fall, slew 0.8 ns)")
    assert figure == ("FIGURE max_capacitance sweep: 1 cells, every grid slew against the picked: largest "
                      "shortfall 16.667%; 1 past 5 % or 2 ps")


@pytest.mark.parametrize("flip", [False, True], ids=["listed", "reversed"])
def test_the_bound_is_the_larger_and_the_figure_the_largest_shortfall(monkeypatch, capsys, flip):
    """A shortfall within 5 % but past 2 ps, and one within 2 ps but past 5 %, are both ok (the
    larger bound); over three cells in both orders the FIGURE's shortfall is the largest,
    16.667 % (c_miss), not 1.333 % (c_rel) nor 7.5 % (c_abs)."""
    rc, lines, figure = _run(monkeypatch, capsys, ["c_miss", "c_rel", "c_abs"], flip)
    assert rc == 1
    assert [lines[n][:4] for n in ("c_miss", "c_rel", "c_abs")] == ["MISS", "ok  ", "ok  "]
    assert lines["c_rel"].endswith("300.00 ps (A rise, slew 0.2 ns); at the picked slews 296.00 ps (A fall, slew 0.8 ns)")
    assert lines["c_abs"].endswith("20.00 ps (A rise, slew 0.2 ns); at the picked slews 18.50 ps (A fall, slew 0.8 ns)")
    assert figure.endswith("largest shortfall 16.667%; 1 past 5 % or 2 ps")
    rc, lines, figure = _run(monkeypatch, capsys, ["c_rel", "c_abs"], flip)
    assert rc == 0 and figure.endswith("largest shortfall 7.500%; 0 past 5 % or 2 ps")


@pytest.mark.parametrize("name, pick, miss", [
    # relative (5 % of 300 ps = 15 ps binds): 14.7 ps short ok, 15.3 ps short MISS
    ("rel_in", 285.3, False), ("rel_past", 284.7, True),
    # absolute (5 % of 20 ps is 1 ps; the 2 ps floor binds): 1.9 ps short ok, 2.1 ps short MISS
    ("abs_in", 18.1, False), ("abs_past", 17.9, True),
])
def test_the_miss_just_inside_and_just_past_each_bound(monkeypatch, capsys, name, pick, miss):
    top = 300 if name.startswith("rel") else 20
    CELLS_HERE = {name: ((0.05, 0.8), {0.01: (1, 1), 0.05: (1, 1), 0.2: (top, 1), 0.8: (1, pick), 1.5: (1, 1)})}
    monkeypatch.setattr(sys.modules[__name__], "CELLS", CELLS_HERE)
    rc, lines, figure = _run(monkeypatch, capsys, [name], False)
    assert lines[name].startswith("MISS" if miss else "ok  ") and rc == (1 if miss else 0), lines


def test_a_cell_with_no_edge_at_the_picked_slews_is_an_error(monkeypatch, capsys):
    """Edges at grid slews other than the picked ones only: an error naming the cell, exit 1,
    never an ok line."""
    CELLS_HERE = {"c_none": ((0.3,), {s: (10, 10) for s in SLEWS})}
    monkeypatch.setattr(sys.modules[__name__], "CELLS", CELLS_HERE)
    monkeypatch.setattr(sweep, "find_kit", lambda name: SimpleNamespace(full_lib=Path("none")))
    monkeypatch.setattr(sweep.direct, "lib_cells", lambda libs, nets: [])
    job = SimpleNamespace(lib=SimpleNamespace(path=Path("x.lib")), maxcap=None,
                          cell=SimpleNamespace(name="c_none", max_capacitance=CAP, timing=[SimpleNamespace(
                              tables={"rise_transition": SimpleNamespace(slews=[s * NS for s in SLEWS])})]))
    monkeypatch.setattr(sweep, "plan", lambda libs, nets, models_for, points: [job])
    monkeypatch.setattr(sweep, "maxcap_points", lambda cell: [sweep.direct.Point(0.3 * NS, CAP)])
    monkeypatch.setattr(sweep, "measure_all", lambda js, workers: [Measured({}, [], [SimpleNamespace(
        point=p, transition=10 * PS, inst=SimpleNamespace(label="A rise")) for p in js[0].maxcap], Path("deck"))])
    assert sweep.main(["x.lib", "--netlist", "x.spice"]) == 1
    captured = capsys.readouterr()
    assert "c_none: no edge measured at the picked slews" in captured.err and "ok  " not in captured.out
