"""`crell survey --char`: the single-stage cells characterised and set beside the kit's Liberty
(crell.reports.kit_cells).  The pure parts on synthetic inputs; one live run on inv_1 and
nand2_1."""
import re

import numpy as np
import pytest

from crell.checks.check import Row
from crell.cli import main
from crell.errors import CrellError
from crell.reports import kit_cells as kc

NS, PF = 1e-9, 1e-12


# ---- truth tables ------------------------------------------------------------------------------
def test_equal_functions_by_truth_table():
    """Two spellings of NAND2 and of AOI21 agree in every state."""
    assert kc.function_difference("!(A&B)", "(!A) | (!B)", ["A", "B"], "c") == ""
    assert kc.function_difference("!(B1|(A1&A2))", "(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], "c") == ""


def test_a_planted_difference_is_caught():
    """NOR2 against NAND2: they differ in 2 of 4 states, the first named."""
    got = kc.function_difference("!(A|B)", "!(A&B)", ["A", "B"], "c")
    assert got == "differs in 2 of 4 states, first !A&B (Crell 0, kit 1)"
    # one state apart: AND3 against AND2 of the same pins
    assert kc.function_difference("A&B&C", "A&B", ["A", "B", "C"], "c").startswith("differs in 1 of 8 states, first A&B&!C")


@pytest.mark.parametrize("bad", ["!(A&", "A & & B", "", "A & Q"])
def test_an_unreadable_function_is_an_error_naming_the_cell(bad):
    with pytest.raises(CrellError, match=r"^cellX: Crell's function"):
        kc.function_difference(bad, "!A", ["A", "B"], "cellX")
    with pytest.raises(CrellError, match=r"^cellX: the kit's function"):
        kc.function_difference("!A", bad, ["A", "B"], "cellX")


# ---- leakage states ----------------------------------------------------------------------------
def test_two_spellings_of_one_state_match():
    """'!A&B', "B A'" and '(B)*!A' are one state; the ratios are per state, not per text."""
    ins = ["A", "B"]
    assert kc.state_of("!A&B", ins, "c") == kc.state_of("B A'", ins, "c") == kc.state_of("(B)*!A", ins, "c") == "01"
    crell = [("!A&!B", 1.0), ("!A&B", 2.0), ("A&!B", 3.0), ("A&B", 8.0)]
    kit = [("B&A", 4.0), ("!B&A", 3.0), ("B&!A", 1.0), ("!B&!A", 2.0)]
    assert kc.leakage_ratios(crell, kit, ins, "c") == {"!A&!B": 0.5, "!A&B": 2.0, "A&!B": 1.0, "A&B": 2.0}


def test_a_missing_state_is_an_error_naming_it():
    ins = ["A", "B"]
    full = [("!A&!B", 1.0), ("!A&B", 2.0), ("A&!B", 3.0), ("A&B", 4.0)]
    with pytest.raises(CrellError, match=r"^c: the kit's Liberty has no leakage_power for state A&!B$"):
        kc.leakage_ratios(full, [g for g in full if g[0] != "A&!B"], ins, "c")
    with pytest.raises(CrellError, match=r"^c: Crell's Liberty has no leakage_power for state !A&!B$"):
        kc.leakage_ratios(full[1:], full, ins, "c")


def test_a_when_of_several_states_or_twice_one_state_is_an_error():
    ins = ["A", "B"]
    with pytest.raises(CrellError, match=r"when 'A' holds in 2 input states, not one"):
        kc.state_of("A", ins, "c")
    with pytest.raises(CrellError, match=r"holds in 0 input states"):
        kc.state_of("A&!A", ins, "c")
    with pytest.raises(CrellError, match=r"two leakage_power groups for state !A&B"):
        kc.by_state([("!A&B", 1.0), ("B&!A", 2.0)], ins, "c")
    with pytest.raises(CrellError, match=r"no ratio"):
        kc.leakage_ratios([("!A", 1.0), ("A", 1.0)], [("!A", 0.0), ("A", 1.0)], ["A"], "c")


# ---- interpolation and the kit's points ----------------------------------------------------------
SLEWS, LOADS = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [11.0, 13.0, 17.0]]     # every corner of every cell differs


def test_bilinear_off_grid_in_both_axes_and_in_the_last_interval():
    # first cell: u = 0.5, w = 0.2
    assert kc.bilinear(SLEWS, LOADS, VALUES, 1.5, 12.0) == pytest.approx(0.4 * 1 + 0.4 * 3 + 0.1 * 2 + 0.1 * 7)
    # last cell of both axes, u = 0.25 (slew), w = 0.7 (load): a swap of the axes or weights gives another value
    want = 0.75 * 0.3 * 7 + 0.25 * 0.3 * 13 + 0.75 * 0.7 * 5 + 0.25 * 0.7 * 17
    assert kc.bilinear(SLEWS, LOADS, VALUES, 2.5, 41.0) == pytest.approx(want) == pytest.approx(8.15)
    assert kc.bilinear(SLEWS, LOADS, np.array(VALUES).T, 2.5, 41.0) != pytest.approx(want)
    # mixed: last slew interval, first load interval
    assert kc.bilinear(SLEWS, LOADS, VALUES, 3.0, 15.0) == pytest.approx(0.25 * (3 + 11 + 7 + 13))
    # on the grid: the value itself, the far corner included
    assert kc.bilinear(SLEWS, LOADS, VALUES, 4.0, 50.0) == 17.0
    assert kc.bilinear(SLEWS, LOADS, VALUES, 2.0, 20.0) == 7.0


def test_bilinear_never_extrapolates():
    for s, c in ((4.01, 20.0), (0.99, 20.0), (2.0, 50.5), (2.0, 9.9)):
        with pytest.raises(CrellError, match="outside the table's grid"):
            kc.bilinear(SLEWS, LOADS, VALUES, s, c)
    with pytest.raises(CrellError, match="cannot be interpolated"):
        kc.bilinear(SLEWS, LOADS, [[1.0, 2.0, 3.0]], 2.0, 20.0)


def _table(slews, loads, f):
    s, c = np.array(slews), np.array(loads)
    return s, c, np.array([[f(a, b) for b in c] for a in s])


def test_points_outside_the_grid_are_left_out_with_their_reason():
    """Kit points past Crell's largest slew or load, or below its smallest, are counted apart,
    each with its reason; the rest are compared at Crell's interpolated value."""
    f = lambda s, c: 1e-11 + 0.1 * s + 1e3 * c            # bilinear: interpolation is exact
    crell = _table([0.01 * NS, 0.1 * NS, 1.5 * NS], [0.0005 * PF, 0.01 * PF, 0.15 * PF], f)
    ks, kl = [0.01 * NS, 0.05 * NS, 1.5 * NS, 2.0 * NS], [0.0004 * PF, 0.002 * PF, 0.1666 * PF]
    kit = _table(ks, kl, lambda s, c: 1.1 * f(s, c))    # Crell 1/1.1 of the kit everywhere
    gaps, left = kc.table_gaps(crell, kit, "A negative_unate cell_rise")
    assert len(gaps) == 3 and all(v == pytest.approx(1 / 1.1 - 1) for v in gaps.values())
    assert left == {"kit load below Crell's smallest load (0.0005 pF)": 3,
                    "kit load beyond Crell's largest load (0.15 pF)": 3,
                    "kit slew beyond Crell's largest slew (1.5 ns)": 1,
                    "kit slew beyond Crell's largest slew (1.5 ns) and kit load below Crell's smallest load (0.0005 pF)": 1,
                    "kit slew beyond Crell's largest slew (1.5 ns) and kit load beyond Crell's largest load (0.15 pF)": 1}
    assert sum(left.values()) + len(gaps) == len(ks) * len(kl)


def test_the_grid_ends_hold_printed_rounding_only():
    """A kit value within ON_GRID of Crell's end lies on it; just past it is left out."""
    idx = [1.0, 2.0]
    assert kc.outside(2.0 * (1 + 0.5 * kc.ON_GRID), idx, "slew", 1, "u") == ""
    assert kc.outside(2.0 * (1 + 2 * kc.ON_GRID), idx, "slew", 1, "u").startswith("kit slew beyond")
    assert kc.outside(1.0 * (1 - 0.5 * kc.ON_GRID), idx, "load", 1, "u") == ""
    assert kc.outside(1.0 * (1 - 2 * kc.ON_GRID), idx, "load", 1, "u").startswith("kit load below")


def test_a_kit_value_of_zero_or_a_garbled_table_is_an_error():
    crell = _table([1.0, 2.0], [1.0, 2.0], lambda s, c: s + c)
    with pytest.raises(CrellError, match=r"slew 1e\+09 ns load 1e\+12 pF: the kit's value 0.0 s"):
        kc.table_gaps(crell, _table([1.0, 2.0], [1.0, 2.0], lambda s, c: 0.0), "A x cell_rise")
    s, c, v = crell
    with pytest.raises(CrellError, match=r"the kit's table is \(2, 1\)"):
        kc.table_gaps(crell, (s, c, v[:, :1]), "A x cell_rise")
    with pytest.raises(CrellError, match="no kit index point lies inside"):
        kc.timing_gap({("A", "n"): dict.fromkeys(kc.TABLES, crell)},
                      {("A", "n"): dict.fromkeys(kc.TABLES, _table([5.0], [5.0], lambda s, c: 1.0))}, "c")


def test_timing_groups_match_by_pin_and_sense():
    t = _table([1.0, 2.0], [1.0, 2.0], lambda s, c: s + c)
    both = dict.fromkeys(kc.TABLES, t)
    got = kc.timing_gap({("A", "negative_unate"): both}, {("A", "negative_unate"): both}, "c")
    assert got.worst == 0 and got.compared == 16 and got.left_out == {}
    with pytest.raises(CrellError, match=r"^c: no timing group related_pin A positive_unate in the kit's Liberty"):
        kc.timing_gap({("A", "positive_unate"): both}, {("A", "negative_unate"): both}, "c")
    with pytest.raises(CrellError, match=r"^c: no timing group related_pin B negative_unate in Crell's Liberty"):
        kc.timing_gap({("A", "negative_unate"): both}, {("A", "negative_unate"): both, ("B", "negative_unate"): both}, "c")
    with pytest.raises(CrellError, match=r"Crell's timing group related_pin A negative_unate has no cell_fall"):
        kc.timing_gap({("A", "negative_unate"): {k: t for k in kc.TABLES if k != "cell_fall"}},
                      {("A", "negative_unate"): both}, "c")


KIT_CELL = """library (k) {
  cell ("c") {
    leakage_power () { value : 2.0; when : "!A"; }
    leakage_power () { value : 4.0; when : "A"; }
    pin ("A") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""
U = {"time": NS, "capacitance": PF, "leakage_power": 1e-9}


def test_the_kit_cell_read_in_si_and_a_garbled_table_named(tmp_path):
    lib = tmp_path / "kit.lib"
    lib.write_text(KIT_CELL)
    k = kc.kit_side(lib, "c", U)
    assert (k.output, k.function, k.leakage) == ("Y", "(!A)", [("!A", 2e-9), ("A", 4e-9)])
    s, c, v = k.timing[("A", "negative_unate")]["cell_rise"]
    assert np.allclose(s, [0.1 * NS, 0.2 * NS]) and np.allclose(c, [0.01 * PF, 0.02 * PF])
    assert np.allclose(v, [[1 * NS, 2 * NS], [3 * NS, 4 * NS]])
    lib.write_text(KIT_CELL.replace('values ("1, 2", "3, 4")', 'values ("1, 2", "3")'))
    with pytest.raises(CrellError, match=r"kit.lib: c: related_pin A cell_rise: not a table"):
        kc.kit_side(lib, "c", U)
    lib.write_text(KIT_CELL.replace('index_2 ("0.01, 0.02"); ', ""))
    with pytest.raises(CrellError, match=r"kit.lib: c: related_pin A cell_rise states no index_1 / index_2"):
        kc.kit_side(lib, "c", U)
    with pytest.raises(CrellError, match=r"no cell group d"):
        kc.kit_side(lib, "d", U)


# ---- median, least, greatest --------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_spread_on_unequal_inputs_in_both_orders(order):
    vals = dict(list({"x": 0.25, "y": 4.0, "z": 1.0, "w": 2.0}.items())[::order])
    s = kc.spread(vals, "c")
    assert (s.least, s.least_at, s.greatest, s.greatest_at, s.median) == (0.25, "x", 4.0, "y", 1.5)
    with pytest.raises(CrellError, match="no values"):
        kc.spread({}, "c")
    with pytest.raises(CrellError, match="y is not a number"):
        kc.spread({**vals, "y": float("nan")}, "c")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gap_is_the_largest_magnitude_with_its_sign(order):
    gaps = dict(list({"a": 0.1, "b": -0.5, "c": 0.3}.items())[::order])
    g = kc.worst_gap(gaps, {"r": 2}, "c")
    assert (g.worst, g.worst_at, g.median, g.compared, g.left_out) == (-0.5, "b", 0.3, 3, {"r": 2})


def _row(cell, error, limit=1.0, why=""):
    return Row("cell_rise", "tt", cell, f"where {error}", written=error, direct=0.0, rel=0.0, floor=limit, why=why)


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_miss_named_is_the_worst(order):
    """Of a cell's missed rows, the one with the largest error over its limit; another cell's
    rows, and rows within bounds, do not count."""
    rows = [_row("c", 0.5), _row("c", 3.0), _row("c", 2.0), _row("d", 9.0)][::order]
    got = kc.check_rows(rows, "c")
    assert got.startswith("2 of 3 entries missed; worst: cell_rise (headline) where 3.0:"), got
    assert kc.check_rows([_row("c", 0.5)], "c") == ""
    assert kc.check_rows([_row("d", 0.5)], "c") == "no entry of the cell was checked"
    assert "no value here" in kc.check_rows([_row("c", 0.0, why="no value here")], "c")


# ---- the written library and the report ---------------------------------------------------------
def _run(tmp_path) -> kc.CharRun:
    libs = []
    for n in ("good", "missed", "unread"):
        p = tmp_path / f"{n}.lib"
        p.write_text("x")
        libs.append(p)
    gap = kc.Gap(0.1, -0.3, "A negative_unate cell_fall slew 1 ns load 0.1 pF", 10, {"kit load beyond": 2})
    leak = kc.Spread(0.7, 0.5, "!A", 0.9, "A")
    rows = [kc.CellRow("good", "!A", library=libs[0], timing=gap, leakage=leak),
            kc.CellRow("missed", "!A", library=libs[1], timing=gap, leakage=leak, check="1 of 9 entries missed; worst: X"),
            kc.CellRow("unread", "!A", library=libs[2], timing="c: no timing group", leakage=leak, sta="Warning: w"),
            kc.CellRow("refused", "!(A&B)", refused="l.spice:3 (refused): ngspice failed")]
    return kc.CharRun(rows, 2, 2, 61.0, 5, 7, tmp_path)


def test_a_cell_left_out_leaves_the_written_library_and_is_named(tmp_path):
    r = _run(tmp_path)
    kc.place(r.rows, tmp_path)
    assert (tmp_path / "passing.txt").read_text() == "good.lib\n"
    assert sorted(p.name for p in tmp_path.glob("*.lib")) == ["good.lib"]
    assert sorted(p.name for p in (tmp_path / "missed").glob("*.lib")) == ["missed.lib", "unread.lib"]
    md = kc.section(r)
    assert "4 cells of one stage: 3 characterised, 1 refused by the bench; 1 pass every step" in md
    assert "- `missed`: crell check: 1 of 9 entries missed; worst: X" in md
    assert "- `unread`: OpenSTA: Warning: w" in md
    assert "- `refused`: the bench refused it: l.spice:3 (refused): ngspice failed" in md
    assert "| `good` | `!A` | yes | yes | yes | 10.0 % | -30.0 % (A negative_unate" in md
    lines = [ln for ln in md.splitlines() if ln.startswith("| `")]
    assert len(lines) == 4 and all(ln.count(" | ") == lines[0].count(" | ") for ln in lines)
    out = kc.summary(r)
    assert out[0].startswith("crell: 4 single-stage cells: 3 characterised, 1 refused by the bench; "
                             "2 within every bound of crell check; 1 in the written library")
    assert [ln.split(":")[1] for ln in out[1:]] == [" left out missed", " left out unread", " left out refused"]


def test_a_cell_whose_timing_gap_or_leakage_ratio_failed_does_not_pass(tmp_path):
    """A cell whose timing gap or leakage ratios hold an error, or were never made, is left out
    of the written library with that reason; one with both passes."""
    gap = kc.Gap(0.1, -0.3, "A negative_unate cell_fall", 10)
    leak = kc.Spread(0.7, 0.5, "!A", 0.9, "A")
    cases = {"good": (gap, leak), "no_gap": ("c: no kit index point lies inside Crell's grid", leak),
             "no_leak": (gap, "c: state A: Crell nan W against the kit's 1e-12 W: no ratio is taken of these"),
             "never": ("", leak)}
    rows = []
    for n, (t, lk) in cases.items():
        (tmp_path / f"{n}.lib").write_text("x")
        rows.append(kc.CellRow(n, "!A", library=tmp_path / f"{n}.lib", timing=t, leakage=lk))
    assert [r.passing for r in rows] == [True, False, False, False]
    assert [r.why_out() for r in rows] == [
        "", "timing gap: c: no kit index point lies inside Crell's grid",
        "leakage ratio: c: state A: Crell nan W against the kit's 1e-12 W: no ratio is taken of these",
        "timing gap: not compared"]
    kc.place(rows, tmp_path)
    assert (tmp_path / "passing.txt").read_text() == "good.lib\n"
    assert sorted(p.name for p in (tmp_path / "missed").glob("*.lib")) == ["never.lib", "no_gap.lib", "no_leak.lib"]
    run = kc.CharRun(rows, 2, 2, 1.0, 1, 0, tmp_path)
    assert "- `no_gap`: timing gap: c: no kit index point" in kc.section(run)
    assert [ln.split(":")[1] for ln in kc.summary(run)[1:]] == [" left out no_gap", " left out no_leak", " left out never"]


def test_j_without_char_is_an_error(capsys):
    assert main(["survey", "-j", "2"]) == 1
    assert capsys.readouterr().err.strip() == "crell: error: -j is for --char: the survey alone runs nothing"


# ---- live: inv_1 and nand2_1 through the whole command -----------------------------------------
def test_two_kit_cells_through_the_command(kit, tmp_path, capsys):
    """inv_1 and nand2_1: characterised, checked, read by OpenSTA and Yosys, equal to the kit's
    functions, each with its timing gap and leakage ratios in the report."""
    text = kit.cell_spice.read_text()
    net = tmp_path / "two.spice"
    net.write_text("\n".join(re.search(rf"^\.subckt sky130_fd_sc_hd__{n} .*?^\.ends", text, re.M | re.S | re.I).group(0)
                             for n in ("inv_1", "nand2_1")) + "\n")
    out, rep = tmp_path / "libs", tmp_path / "kit.md"
    assert main(["survey", "--netlist", str(net), "--char", str(out), "-j", "2", "--report", str(rep)]) == 0
    md = rep.read_text()
    assert re.search(r"^Run: `crell survey --netlist \S+ --char \S+ -j 2 --report \S+`; Crell .*; \d{4}-\d\d-\d\d \(UTC\)\.  "
                     r"The single-stage cells are simulated: -j 2 ngspice workers on \d+ cores; wall \d+:\d\d; ", md, re.M)
    assert "`two.spice`: 2 cells, 2 read, 0 refused." in md
    for n in ("inv_1", "nand2_1"):
        row = next(ln for ln in md.splitlines() if ln.startswith(f"| `sky130_fd_sc_hd__{n}` |"))
        cols = [c.strip() for c in row.strip("|").split(" | ")]
        assert cols[2:5] == ["yes", "yes", "yes"], row             # OpenSTA, Yosys, function = kit's
        assert re.fullmatch(r"\d+\.\d %", cols[5]) and re.match(r"[-+]\d+\.\d % \(A negative_unate ", cols[6]), row
        assert re.match(r"\d+ of \d+: \d+ kit load beyond Crell's largest load", cols[7]), row
        assert float(cols[9].split()[0]) <= float(cols[8]) <= float(cols[10].split()[0]), row
        assert cols[11] == "passed", row
    assert (out / "passing.txt").read_text().split() == [f"sky130_fd_sc_hd__{n}__tt_025C_1v80.lib"
                                                          for n in ("inv_1", "nand2_1")]
    err = capsys.readouterr().err
    assert "crell: 2 single-stage cells: 2 characterised, 0 refused by the bench; 2 within every bound" in err


def test_a_cell_the_bench_refuses_is_named_and_the_rest_go_on(monkeypatch):
    """One pool for all cells; when it stops on an error naming a cell, that cell is refused
    with its one-line error and the rest run again in one pool (a name is matched whole:
    `a` is not `a_1`); an error naming no cell runs each cell alone."""
    from types import SimpleNamespace as N
    import crell.char as char
    calls = []

    def fake(kit, cells, corners, jobs, stats=None, progress=None):
        calls.append([c.name for c in cells])
        for c in cells:
            if c.name.startswith("bad"):
                raise CrellError(f"l.spice:7 ({c.name}): ngspice failed\nmore")
            if c.name == "anon":
                raise CrellError("ngspice failed in deck /tmp/x/deck.sp\nmore")
        return {corners[0]: [N(cell=c) for c in cells]}
    monkeypatch.setattr(char, "characterise_corners", fake)
    cells = [N(name=n) for n in ("a", "bad_1", "a_1", "bad", "b")]
    done, refused = kc.characterise_each(None, cells, 2, None, None)
    assert sorted(done) == ["a", "a_1", "b"]
    assert refused == {"bad_1": "l.spice:7 (bad_1): ngspice failed", "bad": "l.spice:7 (bad): ngspice failed"}
    assert calls == [["a", "bad_1", "a_1", "bad", "b"], ["a", "a_1", "bad", "b"], ["a", "a_1", "b"]]
    calls.clear()
    done, refused = kc.characterise_each(None, [cells[0], N(name="anon"), cells[4]], 2, None, None)
    assert sorted(done) == ["a", "b"] and refused == {"anon": "ngspice failed in deck /tmp/x/deck.sp"}
    assert calls == [["a", "anon", "b"], ["a"], ["anon"], ["b"]]
    done, refused = kc.characterise_each(None, [cells[0], cells[4]], 2, None, None)
    assert sorted(done) == ["a", "b"] and refused == {}


def test_a_library_the_check_cannot_run_on_is_a_miss_and_the_rest_are_checked(monkeypatch, tmp_path):
    import crell.checks.check as check
    libs = [tmp_path / f"{n}.lib" for n in ("a", "bad", "b")]

    def fake(paths, netlists, kit, points, temp, jobs):
        assert temp == 25.0
        if any(p.stem == "bad" for p in paths):
            raise CrellError("bad.lib: cell bad: no timing group")
        return [_row(p.stem, 0.5) for p in paths]
    monkeypatch.setattr(check, "check", fake)
    monkeypatch.setattr(kc, "_cell_of", lambda p: p.stem)
    got = kc.check_cells(libs, tmp_path / "n.spice", None, 2)
    assert got == {libs[0]: "", libs[1]: "the check cannot run: bad.lib: cell bad: no timing group", libs[2]: ""}
