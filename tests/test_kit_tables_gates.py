"""The kit-table gates and readers of crell.kit_compare.tables without ngspice: each netlist
kind's median just inside and just past its limit, above and below the kit, in every table
kind, and one table kind planted past while the rest pass; the worst and signed figures,
the report's worst point and Crell's pin capacitance (the largest over timing groups) on
unequal inputs in both orders; the kit's tables read x 1.5 and / 1.5 from a copy fail; a
missing or garbled kit file, a missing cell, a group on one side only, bad index positions
and a bad netlist kind are one-line errors naming what is missing."""
from __future__ import annotations

import dataclasses
import math
import re
import subprocess
import sys
from types import SimpleNamespace

import pytest

from crell.kit_compare import tables as kt
from crell.kit_compare.tables import CAP, LIMITS, POOLED, TABLES, At, compare, figure, figures, gate
from crell.errors import CrellError
from crell.kit import Kit

from conftest import ROOT

EPS = 1e-6              # just past: limit x (1 + EPS); just inside: limit x (1 - EPS)
SIGNS = (1, -1)         # Crell above the kit, and below
ORDER = pytest.mark.parametrize("flip", [False, True], ids=["larger_first", "smaller_first"])
HD = "sky130_fd_sc_hd__"
GATED = [k for k in kt.KINDS if k in LIMITS]


# ---- copies of the kit's Liberty (temp folders only) ----------------------------------------
def kit_header_text(kit) -> str:
    """The kit's Liberty up to its first cell group."""
    text = kit.cell_liberty.read_text()
    return text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]


def liberty_copy(kit, path, cells, edit=lambda text: text):
    """A Liberty at `path`: the kit's header and the cells' groups, each through `edit`."""
    groups = [edit(kt.cell_group_text(kit.cell_liberty, HD + c)) for c in cells]
    path.write_text(kit_header_text(kit) + "\n".join(groups) + "\n}\n")
    return path


def scaled(factor: float):
    """An edit multiplying every table's values and every pin's `capacitance` by `factor`."""
    num = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")

    def edit(text: str) -> str:
        text = re.sub(r"values\s*\((.*?)\)\s*;", lambda m: "values(" + num.sub(
            lambda n: f"{float(n.group(0)) * factor:.10g}", m.group(1)) + ");", text, flags=re.S)
        return re.sub(r"(\n\s*capacitance\s*:\s*)([-\d.eE+]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.10g}",
                      text)
    return edit


# ---- rows with planted errors ---------------------------------------------------------------
def rows_with(errors: dict[str, list[float]], sign: int = 1, flip: bool = False) -> list:
    """compare() rows: per table kind the errors given, Crell above (sign 1) or below the kit."""
    crell, kit = {}, {}
    for t, errs in errors.items():
        for n, e in enumerate(errs[::-1] if flip else errs):
            key = At(HD + "inv_1", "A", t, 1e-11 * (n + 1), 1e-15, "" if t == CAP else "negative_unate", n, 0)
            kit[key] = 1e-10 * (n + 1)
            crell[key] = kit[key] * (1 + sign * e)
    return compare(crell, kit)[0]


def at_limit(limit: float, f: float, planted: str | None) -> dict[str, list[float]]:
    """Five errors per table kind: the middle one limit x f in `planted` (every table kind if
    None), half the limit elsewhere; the rest well inside and one far past."""
    mid = lambda t: limit * f if planted in (None, t) else limit / 2
    return {t: [limit / 10, limit / 5, mid(t), 1.5 * limit, 20 * limit] for t in (*TABLES, CAP)}


@pytest.mark.parametrize("kind", GATED)
@pytest.mark.parametrize("flip", [False, True])
def test_every_table_kind_at_the_limit(kind, flip):
    """Every table kind's median at the kind's limit x (1 -+ EPS), above and below the kit, in
    both orders: just inside the gate passes; just past, the pooled median misses."""
    limit = LIMITS[kind]
    for sign in SIGNS:
        for f, ok in ((1 - EPS, True), (1 + EPS, False)):
            figs = figures(rows_with(at_limit(limit, f, None), sign, flip))
            for t in (*TABLES, CAP, POOLED):
                assert figs[t].median == pytest.approx(limit * f, rel=1e-12)
                assert figs[t].signed == pytest.approx(sign * limit * f, rel=1e-12)
            missed = gate(kind, figs)
            assert missed == [] if ok else [m.split(":")[0] for m in missed] == [f"{kind} {POOLED}"]


@pytest.mark.parametrize("kind", GATED)
@pytest.mark.parametrize("planted", [*TABLES, CAP])
def test_one_table_kind_past_is_a_figure_not_the_gate(kind, planted):
    """One table kind's median just past the limit, the others at half of it: the gate (the
    pooled median) passes, and that kind's figure reads past the limit."""
    limit = LIMITS[kind]
    for sign in SIGNS:
        figs = figures(rows_with(at_limit(limit, 1 + EPS, planted), sign))
        assert gate(kind, figs) == []
        assert figs[planted].median > limit and figs[POOLED].median < limit


def test_pooled_median_planted_past_with_one_table_kind():
    """Nine timing values, four at half the limit and four far past it, the middle one at the
    limit x (1 -+ EPS): the pooled median passes just inside and misses just past, above and
    below the kit, whichever table kinds hold the far ones."""
    for kind in GATED:
        limit = LIMITS[kind]
        for sign in SIGNS:
            for f, ok in ((1 - EPS, True), (1 + EPS, False)):
                errs = {"cell_fall": [limit / 2] * 2, "rise_transition": [limit / 2] * 2,
                        "fall_transition": [5 * limit], "cell_rise": [limit * f, 5 * limit, 5 * limit, 5 * limit]}
                figs = figures(rows_with(errs, sign))
                assert figs[POOLED].median == pytest.approx(limit * f, rel=1e-12)
                assert (gate(kind, figs) == []) == ok


def test_plain_limit_passes_where_extracted_misses():
    """A median between the two limits passes the plain gate and misses the extracted one."""
    figs = figures(rows_with(at_limit(0.15, 1.0, None)))
    assert gate("cdl", figs) == [] and len(gate("extracted", figs)) == 1


def test_gate_without_values_or_kind():
    """No timing values: the gate cannot be judged and misses; the diagnostic kind has no gate;
    an unknown kind and an empty figure are errors; a median not a number fails."""
    figs = figures(rows_with({t: [0.01] for t in TABLES}))
    assert gate("cdl", figs) == []
    assert gate("extracted", {}) == [f"extracted {POOLED}: no values (the gate cannot be judged)"]
    assert gate("cdl-no-lod", figs) is None
    with pytest.raises(CrellError, match="not one of"):
        gate("spice", figs)
    with pytest.raises(CrellError, match="no values"):
        figure([])
    assert not kt.within(math.nan, 0.25) and not kt.median_within(math.nan)


@ORDER
def test_worst_is_the_largest_error_either_side(flip):
    """The worst is the largest |error|, Crell below the kit (-40 %) beating above (+30 %), in
    both orders; median |error| and signed median differ where the signs differ."""
    for errs in ([0.3, -0.4, 0.1], [-0.4, 0.3, 0.1]):
        rows = rows_with({"cell_rise": [abs(e) for e in errs]}, 1, flip)
        crell = {At(r.cell, r.pin, r.table, r.slew, r.load, r.sense, r.i, r.j): r.kit * (1 + e)
                 for r, e in zip(rows, errs[::-1] if flip else errs)}
        kit = {At(r.cell, r.pin, r.table, r.slew, r.load, r.sense, r.i, r.j): r.kit for r in rows}
        f = figure(compare(crell, kit)[0])
        assert f.worst.signed == pytest.approx(-0.4) and f.worst.rel_err == pytest.approx(0.4)
        assert f.median == pytest.approx(0.3) and f.signed == pytest.approx(0.1)


@ORDER
def test_per_cell_worst(flip):
    """Per cell: each cell's own worst, whichever cell comes first."""
    a = rows_with({"cell_rise": [0.05, 0.2]})
    b = [dataclasses.replace(r, cell=HD + "nand2_1") for r in rows_with({"cell_fall": [0.5, 0.01]})]
    per = kt.per_cell(b + a if flip else a + b)
    assert per[HD + "inv_1"][POOLED].worst.rel_err == pytest.approx(0.2)
    assert per[HD + "nand2_1"][POOLED].worst.rel_err == pytest.approx(0.5)


def test_compare_both_ways():
    """A Crell value the kit lacks, and a kit value Crell lacks, are errors naming the place."""
    rows = rows_with({"cell_rise": [0.1, 0.2]})
    keys = [At(r.cell, r.pin, r.table, r.slew, r.load, r.sense, r.i, r.j) for r in rows]
    crell = {k: r.crell for k, r in zip(keys, rows)}
    kit = {k: r.kit for k, r in zip(keys, rows)}
    with pytest.raises(CrellError, match=r"no kit value for inv_1 A negative_unate cell_rise slew 0\.02 ns"):
        compare(crell, {keys[0]: kit[keys[0]]})
    with pytest.raises(CrellError, match=r"no Crell value for inv_1 A negative_unate cell_rise slew 0\.02 ns"):
        compare({keys[0]: crell[keys[0]]}, kit)


# ---- the kit's Liberty: copies scaled, garbled, cut -------------------------------------------
CELLS = ("inv_1", "xor2_1")


@pytest.mark.parametrize("factor", [1.5, 1 / 1.5])
def test_kit_tables_scaled_fail(kit, tmp_path, factor):
    """Against the kit's own values every gate passes; against a copy of the kit's tables and
    pin capacitances read x 1.5 or / 1.5 every table kind reads past and both gates miss."""
    real = kt.reference(kit.cell_liberty, CELLS, (0, 3, 6), (0, 3, 6))
    assert len(real) == (1 + 4) * 4 * 9 + 3        # inv_1 one group, xor2_1 four; three input pins
    for kind in GATED:
        assert gate(kind, figures(compare(real, real)[0])) == []
    copy = liberty_copy(kit, tmp_path / "scaled.lib", CELLS, scaled(factor))
    planted = kt.reference(copy, CELLS, (0, 3, 6), (0, 3, 6))
    assert set(planted) == set(real)
    figs = figures(compare(real, planted)[0])
    for t, f in figs.items():
        assert f.median == pytest.approx(abs(1 / factor - 1), rel=1e-6), t
    for kind in GATED:
        assert len(gate(kind, figs)) == 1 and all(f.median > LIMITS[kind] for f in figs.values())


def test_kit_reader_names_both_groups_of_a_non_unate_pin(kit):
    """XOR2's pins: two timing groups each, by timing_sense, all 7 x 7 on one axis."""
    k = kt.kit_cell(kit.cell_liberty, HD + "xor2_1")
    assert sorted(k.groups) == [("A", "negative_unate"), ("A", "positive_unate"),
                                ("B", "negative_unate"), ("B", "positive_unate")]
    assert (len(k.slews), len(k.loads)) == (7, 7) and sorted(k.caps) == ["A", "B"]
    assert all(v.shape == (7, 7) for tabs in k.groups.values() for v in tabs.values())


def test_missing_kit_files_and_cells(kit, tmp_path, monkeypatch):
    """A missing Liberty, a cell the Liberty or the CDL does not hold, a kit without its CDL or
    layout view: each a one-line error naming the file or the cell."""
    gone = tmp_path / "gone.lib"
    with pytest.raises(CrellError, match=f"{re.escape(str(gone))}: the kit's Liberty is missing"):
        kt.kit_cell(gone, HD + "inv_1")
    with pytest.raises(CrellError, match=f"no cell group {HD}nokit_1"):
        kt.kit_cell(kit.cell_liberty, HD + "nokit_1")
    with pytest.raises(CrellError, match=f"no .subckt {HD}nokit_1"):
        kt.read_kind(kit, "cdl", ["nokit_1"], tmp_path)
    with pytest.raises(CrellError, match="the kit has no layout view"):
        kt.read_kind(kit, "extracted", ["nokit_1"], tmp_path)
    empty = Kit(kit.name, tmp_path / "nokit")
    with pytest.raises(CrellError, match=r"sky130_fd_sc_hd\.cdl: the kit's CDL is missing"):
        kt.read_kind(empty, "cdl", ["inv_1"], tmp_path)
    with pytest.raises(CrellError, match="not one of cdl, extracted, cdl-no-lod"):
        kt.read_kind(kit, "spice", ["inv_1"], tmp_path)
    # measure() reads the kit's cells before any run: a missing Liberty stops it there
    cells = kt.read_kind(kit, "cdl", ["inv_1"], tmp_path)
    with monkeypatch.context() as m:
        m.setattr(type(kit), "cell_liberty", property(lambda self: gone))
        with pytest.raises(CrellError, match="the kit's Liberty is missing"):
            kt.measure(kit, cells)


def in_timing(edit):
    """`edit` applied from the cell's first timing group on (its power tables are not read)."""
    def f(text: str) -> str:
        k = text.index("timing ()")
        return text[:k] + edit(text[k:])
    return f


GARBLED = {
    "a values row with a word": (in_timing(lambda t: re.sub(r'(values\s*\(\s*"[^"]*?)\d\.\d+', r"\1zero", t, count=1)),
                                 "cannot read its index or values"),
    "a values row cut short": (in_timing(lambda t: re.sub(r'(values\s*\(\s*"[^"]*?),\s*[^,"]+"', r'\1"', t, count=1)),
                               "6 + 7 + 7 + 7 + 7 + 7 + 7 values for a 7 x 7 table"),
    "an index off the cell's": (lambda t: t.replace('index_2("0.0005000000, 0.0013351700', 'index_2("0.0006000000, 0.0013351700', 1),
                                "its index differs from the cell's other tables'"),
    "the pin capacitance gone": (lambda t: re.sub(r"\n\s*capacitance\s*:[^;]*;", "", t, count=1),
                                 "pin A: no capacitance"),
    "a timing_sense gone": (lambda t: re.sub(r'\n\s*timing_sense\s*:[^;]*;', "", t, count=1),
                            "a timing group without related_pin or timing_sense"),
    "a table gone": (lambda t: re.sub(r'cell_rise\s*\("del_1_7_7"\)\s*\{.*?\}', "", t, count=1, flags=re.S),
                     "0 cell_rise tables"),
    "the group not closed": (lambda t: t[:-1], "is not closed"),
}


@pytest.mark.parametrize("what", list(GARBLED))
def test_garbled_kit_table_fails(kit, tmp_path, what):
    edit, message = GARBLED[what]
    path = tmp_path / "garbled.lib"
    text = kit_header_text(kit) + edit(kt.cell_group_text(kit.cell_liberty, HD + "inv_1")) + "\n"
    path.write_text(text if what == "the group not closed" else text + "}\n")
    with pytest.raises(CrellError, match=re.escape(message)) as e:
        kt.kit_cell(path, HD + "inv_1")
    assert str(path) in str(e.value) and "\n" not in str(e.value)


def test_a_group_on_one_side_only(kit, tmp_path):
    """The kit's XOR2 with one group's timing_sense changed: Crell's group of that sense has
    no kit group (and the kit's two groups of one sense are refused)."""
    cell, = kt.read_kind(kit, "cdl", ["xor2_1"], tmp_path)
    good = kt.kit_cell(kit.cell_liberty, HD + "xor2_1")
    kt.check_arcs(cell, good, kit.cell_liberty)
    cut = kt.KitCell(good.name, good.slews, good.loads,
                     {k: v for k, v in good.groups.items() if k != ("B", "negative_unate")}, good.caps)
    with pytest.raises(CrellError, match="the kit has no timing group of related_pin B negative_unate"):
        kt.check_arcs(cell, cut, kit.cell_liberty)
    more = kt.KitCell(good.name, good.slews, good.loads, {**good.groups, ("C", "positive_unate"): {}}, good.caps)
    with pytest.raises(CrellError, match="Crell has no timing group of related_pin C positive_unate"):
        kt.check_arcs(cell, more, kit.cell_liberty)
    copy = liberty_copy(kit, tmp_path / "twice.lib", ["xor2_1"],
                        lambda t: t.replace('timing_sense : "negative_unate"', 'timing_sense : "positive_unate"', 1))
    with pytest.raises(CrellError, match="two timing groups of related_pin A, positive_unate"):
        kt.kit_cell(copy, HD + "xor2_1")


def test_index_positions(kit):
    """Positions: default all seven; out of range, not rising, twice or none is an error."""
    k = kt.kit_cell(kit.cell_liberty, HD + "inv_1")
    g = kt.grid(k)
    assert g.si == g.li == tuple(range(7)) and g.mid == (3, 3)
    assert kt.grid(k, (0, 3, 6), (0, 3, 6)).mid == (1, 1)
    for bad, message in (((0, 7), "input slew index position 7 is not one of the kit's 7"),
                         ((3, 0), "do not rise"), ((3, 3), "do not rise"), ((), "no input slew index position")):
        with pytest.raises(CrellError, match=re.escape(message)):
            kt.grid(k, bad, None)


def test_lod_left_out(kit, tmp_path):
    """cdl-no-lod: the CDL's cells with sa, sb, sd gone from every transistor, nothing else."""
    plain, = kt.read_kind(kit, "cdl", ["nand2_1"], tmp_path)
    bare, = kt.read_kind(kit, "cdl-no-lod", ["nand2_1"], tmp_path)
    assert all(set(kt.LOD) <= set(d.params) for d in plain.devices)
    for p, b in zip(plain.devices, bare.devices):
        assert b.params == {k: v for k, v in p.params.items() if k not in kt.LOD}
    assert (bare.inputs, bare.output, bare.ports) == (plain.inputs, plain.output, plain.ports)


# ---- the review command -----------------------------------------------------------------------
def test_markdown_names_the_run_and_the_gates():
    """The report: the run's fields, every table kind per netlist kind with its gate, and a
    row per cell and kind."""
    inside = rows_with(at_limit(0.1, 0.5, None))
    past = rows_with(at_limit(0.1, 1.2, None))
    text = kt.markdown({"cdl": inside, "extracted": past, "cdl-no-lod": inside},
                       {"command": "python -m crell.reports.kit_compare --cells inv_1", "commit": "abc1234"})
    assert "- command: python -m crell.reports.kit_compare --cells inv_1\n- commit: abc1234\n" in text
    for t in (*TABLES, CAP, POOLED):
        ok, miss = (("gate: pass (<= 25 %)", "gate: MISS (> 10 %)") if t == POOLED else
                    ("within 25 %", "above 10 % (a figure, not the gate)"))
        assert re.search(rf"^\| cdl \| {t} \| \d+ \| 5\.0 % \| \+5\.0 % \| .*\| {re.escape(ok)} \|$", text, re.M), t
        assert re.search(rf"^\| extracted \| {t} \| \d+ \| 12\.0 % \| .*\| {re.escape(miss)} \|$", text, re.M), t
        assert re.search(rf"^\| cdl-no-lod \| {t} \| .*\| no gate \(diagnostic\) \|$", text, re.M), t
    assert re.search(r"^\| inv_1 \| extracted \| 20 \| 12\.0 % \| \+12\.0 % \| 200\.0 % \|", text, re.M)


def _review(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "crell.reports.kit_compare", *args], capture_output=True,
                          text=True, cwd=cwd or ROOT)


def test_review_command_refuses_before_any_run(tmp_path):
    """A cell the kit does not hold: a one-line error naming it, exit 1, an existing report
    left as it was; an unknown kind: argparse's error."""
    report = tmp_path / "kit.md"
    report.write_text("the last good report\n")
    p = _review("--kind", "cdl", "--cells", "inv_1,nokit_1", "-j", "1", "--report", str(report))
    assert p.returncode == 1 and p.stdout == ""
    last = p.stderr.strip().splitlines()[-1]
    assert re.fullmatch(rf"python -m crell\.reports\.kit_compare: error: .*no \.subckt {HD}nokit_1 .*", last), p.stderr
    assert report.read_text() == "the last good report\n"
    p = _review("--kind", "spice")
    assert p.returncode == 2 and "invalid choice: 'spice'" in p.stderr


@ORDER
def test_report_names_the_worst_point(flip):
    """report()'s worst point is the largest |error| (40 %), listed first or last, Crell above
    the kit or below."""
    for sign in SIGNS:
        rows = rows_with({"cell_rise": [0.4, 0.1, 0.05, 0.2]}, sign, flip)
        last = kt.report(rows, 0.15).splitlines()[-1]
        slew = "0.04" if flip else "0.01"
        assert last == (f"points: 4  median error: 15.0 %  worst: 40.0 % ({HD}inv_1 A cell_rise slew {slew} ns "
                        "load 0.001 pF)"), last


@ORDER
def test_pin_capacitance_is_the_largest_over_timing_groups(flip):
    """Crell's pin capacitance: per pin the larger rise (3 fF) and the larger fall (5 fF)
    capacitance over its timing groups, averaged (4 fF), groups in both orders; a pin of one
    group its own mean."""
    g = kt.Grid(HD + "xor2_1", (0, 3), (0, 3), (1e-11, 1e-10), (1e-15, 1e-14))
    tabs = lambda rc, fc: {**{t: [[1e-10, 2e-10], [3e-10, 4e-10]] for t in TABLES},
                           "rise_capacitance": rc * 1e-15, "fall_capacitance": fc * 1e-15}
    arcs = [(SimpleNamespace(pin="A", sense="negative_unate"), tabs(2.0, 5.0)),
            (SimpleNamespace(pin="A", sense="positive_unate"), tabs(3.0, 4.0)),
            (SimpleNamespace(pin="B", sense="negative_unate"), tabs(1.0, 1.5))]
    r = SimpleNamespace(cell=SimpleNamespace(name=HD + "xor2_1"), arcs=arcs[::-1] if flip else arcs)
    got = {k.pin: v * 1e15 for k, v in kt.crell_values(r, g).items() if k.table == CAP}     # fF
    assert got == {"A": pytest.approx(4.0, rel=1e-12), "B": pytest.approx(1.25, rel=1e-12)}
