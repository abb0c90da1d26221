"""crell.kit_compare.leakage without ngspice: the kit's leakage_power reader on copies of the
kit's Liberty (a value read x 2, a state's group removed, duplicated, garbled), the ratio
figures, rank correlations and the order's least on unequal inputs in both orders, the
check's leakage gate just inside and just past its tight limit (relative and floor, above and
below, one state planted among passing ones, rows missing), pin mappings by truth table, and
the review command's one-line errors before any run."""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crell.char import load_cells
from crell.checks import check as C
from crell.kit_compare import leakage as kl
from crell.kit_compare.leakage import StateRow, ratio_figure, spearman
from crell.errors import CrellError
from crell.kit import Kit
from crell.netlist.parse import read_cells
from crell.orders.write import networks

from conftest import CASES, ROOT

HD = "sky130_fd_sc_hd__"
EPS = 1e-6
ORDER = pytest.mark.parametrize("flip", [False, True], ids=["as_given", "reversed"])


def kit_cells(kit, *names):
    return read_cells(kl.cdl_path(kit), [HD + n for n in names], kit.devices())


# ---- copies of the kit's Liberty (temp folders only) --------------------------------------------
def liberty_copy(src: Path, path: Path, cells, edit=lambda name, text: text) -> Path:
    """A Liberty at `path`: `src`'s header and the cells' groups, each through edit(cell, text)."""
    text = src.read_text()
    head = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    groups = [edit(c, kl.cell_group_text(src, HD + c)) for c in cells]
    path.write_text(head + "\n".join(groups) + "\n}\n")
    return path


def leakage_group(when: str) -> re.Pattern:
    return re.compile(r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([-\d.eE+]+)\s*;\s*when\s*:\s*"'
                      + re.escape(when) + r'"\s*;\s*\}')


def times(when: str, factor: float):
    """An edit: the `when` group's value x factor (nand2_1's only)."""
    def edit(cell, text):
        if cell != "nand2_1":
            return text
        new, n = leakage_group(when).subn(lambda m: m.group(0).replace(m.group(1), f"{float(m.group(1)) * factor:.10g}"),
                                          text)
        assert n == 1, when
        return new
    return edit


def test_kit_liberty_both_corners(kit, tmp_path):
    """The kit ships tt_025C_1v80 and tt_100C_1v80, their headers at 25 and 100 C; a corner it
    does not ship, and a copy whose header names another temperature, are errors naming the file."""
    for t in kl.TEMPS:
        p = kl.kit_liberty(kit, t)
        assert p.name == f"{HD}tt_{int(t):03d}C_1v80.lib" and p.is_file()
    with pytest.raises(CrellError, match=r"tt_050C_1v80\.lib: the kit ships no Liberty at tt_050C_1v80"):
        kl.kit_liberty(kit, 50)
    fake = Kit("sky130A", tmp_path / "sky130A")
    lib = fake.root / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    src = kl.kit_liberty(kit, 100)
    text = liberty_copy(src, tmp_path / "x.lib", ["inv_1"]).read_text()
    (lib / src.name).write_text(re.sub(r"nom_temperature\s*:\s*[\d.]+", "nom_temperature : 85.0", text, count=1))
    with pytest.raises(CrellError, match=r"tt_100C_1v80\.lib: header nom_temperature 85, not the 100"):
        kl.kit_liberty(fake, 100)


@pytest.mark.parametrize("temp", kl.TEMPS)
def test_kit_reader_every_state(kit, temp):
    """Each cell of the review: one positive value per input state, in the netlist's state order."""
    lib = kl.kit_liberty(kit, temp)
    for c in kit_cells(kit, *kl.CELLS):
        got = kl.kit_leakage(lib, c)
        assert list(got) == [format(i, f"0{len(c.inputs)}b") for i in range(2 ** len(c.inputs))], c.name
        assert all(v > 0 and math.isfinite(v) for v in got.values()), c.name


def test_kit_value_read_x2(kit, tmp_path):
    """A copy with nand2_1's A&B value x 2: that state reads twice the kit's, the others as the kit's."""
    src = kit.cell_liberty
    (c,) = kit_cells(kit, "nand2_1")
    real = kl.kit_leakage(src, c)
    planted = kl.kit_leakage(liberty_copy(src, tmp_path / "x2.lib", ["nand2_1"], times("A&B", 2)), c)
    assert planted["11"] == pytest.approx(2 * real["11"], rel=1e-9)
    assert all(planted[s] == real[s] for s in ("00", "01", "10"))


@pytest.mark.parametrize("what, match", [
    ("removed", r"nand2_1 state A=1 B=1: no leakage_power group"),
    ("twice", r"nand2_1 state A=1 B=1: two leakage_power groups"),
    ("garbled", r"nand2_1: leakage_power group \d: 'A&\(B': "),
    ("other pin", r"nand2_1: leakage_power when 'A&Z' names Z, not an input"),
    ("two states", r"nand2_1: leakage_power when 'A' holds in 2 states, not one"),
    ("not a number", r"nand2_1 state A=1 B=1: leakage_power value .* is not a (positive )?number"),
    ("zero", r"nand2_1 state A=1 B=1: leakage_power value 0.0 is not a positive number"),
])
def test_kit_reader_refuses(kit, tmp_path, what, match):
    """A state without its group (one removed), one held twice, a garbled or foreign when, a
    value that is not a positive number: a one-line error naming the cell and the state."""
    group = leakage_group("A&B")

    def edit(cell, text):
        m = group.search(text)
        g = m.group(0)
        new = {"removed": "", "twice": g + "\n" + g, "garbled": g.replace('"A&B"', '"A&(B"'),
               "other pin": g.replace('"A&B"', '"A&Z"'), "two states": g.replace('"A&B"', '"A"'),
               "not a number": g.replace(m.group(1), '"x1"'), "zero": g.replace(m.group(1), "0.0")}[what]
        return text.replace(g, new)
    (c,) = kit_cells(kit, "nand2_1")
    copy = liberty_copy(kit.cell_liberty, tmp_path / "bad.lib", ["nand2_1"], edit)
    with pytest.raises(CrellError, match=match) as e:
        kl.kit_leakage(copy, c)
    assert "\n" not in str(e.value)


def test_kit_reader_missing_file_or_cell(kit, tmp_path):
    (c,) = kit_cells(kit, "nand2_1")
    with pytest.raises(CrellError, match=r"nope\.lib: the kit's Liberty is missing"):
        kl.kit_leakage(tmp_path / "nope.lib", c)
    copy = liberty_copy(kit.cell_liberty, tmp_path / "inv.lib", ["inv_1"])
    with pytest.raises(CrellError, match=r"no cell group sky130_fd_sc_hd__nand2_1"):
        kl.kit_leakage(copy, c)


def test_measure_refuses_before_any_run(kit, tmp_path, monkeypatch):
    """measure() with a kit Liberty missing one state of a cell: the error names the cell and
    the state before any ngspice run; an unknown cell and no temperature likewise."""
    import crell.char
    monkeypatch.setattr(crell.char, "run_jobs", lambda *a, **k: pytest.fail("an ngspice run started"))
    monkeypatch.setattr(crell.char, "characterise_corners", lambda *a, **k: pytest.fail("an ngspice run started"))
    copy = liberty_copy(kit.cell_liberty, tmp_path / "cut.lib", ["nand2_1", "a21oi_1"],
                        lambda cell, text: text.replace(leakage_group("!A1&A2&B1").search(text).group(0), "")
                        if cell == "a21oi_1" else text)
    with monkeypatch.context() as m:
        m.setattr(kl, "kit_liberty", lambda kit, t: copy)       # the kit's Liberty, cut
        with pytest.raises(CrellError, match=r"a21oi_1 state A1=0 A2=1 B1=1: no leakage_power group"):
            kl.measure(kit, ["nand2_1", "a21oi_1"], [25.0], 1, tmp_path)
    with pytest.raises(CrellError, match=r"nand9_1"):
        kl.measure(kit, ["nand9_1"], [25.0], 1, tmp_path)
    with pytest.raises(CrellError, match="no temperature"):
        kl.measure(kit, ["nand2_1"], [], 1, tmp_path)


# ---- ratios and figures -----------------------------------------------------------------------------
def rows(ratios, cell="nand2_1"):
    return [StateRow(HD + cell, 25.0, format(i, "03b"), f"s{i}", r * 1e-12, 1e-12) for i, r in enumerate(ratios)]


@ORDER
def test_ratio_figure_unequal(flip):
    """Median, least, greatest and worst (farthest from 1 either way) on unequal ratios, in both
    orders: the worst is the greatest when it lies farther from 1, the least when it does."""
    for ratios, worst in (([0.5, 4.0, 2.0], 4.0), ([0.1, 3.0, 2.0], 0.1)):
        rs = rows(ratios)
        f = ratio_figure(rs[::-1] if flip else rs)
        assert f.n == 3 and f.median == pytest.approx(sorted(ratios)[1])
        assert f.least.ratio == pytest.approx(min(ratios)) and f.greatest.ratio == pytest.approx(max(ratios))
        assert f.worst.ratio == pytest.approx(worst)


def test_ratio_figure_refuses():
    with pytest.raises(CrellError, match="no ratios"):
        ratio_figure([])
    for bad in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(CrellError, match="not a positive number"):
            ratio_figure([StateRow(HD + "inv_1", 25.0, "0", "!A", bad, 1e-12)] + rows([1.0]))
    with pytest.raises(CrellError, match="not two positive values"):
        kl.ratio_of(1e-12, 0.0, "x")


def test_compare_state_on_one_side(kit):
    (c,) = kit_cells(kit, "nand2_1")
    full = {s: 1e-12 for s in ("00", "01", "10", "11")}
    assert [r.ratio for r in kl.compare(full, full, c, 25.0)] == [1.0] * 4
    cut = {s: v for s, v in full.items() if s != "10"}
    with pytest.raises(CrellError, match=r"nand2_1 state A=1 B=0 at 25 C: no value from Crell"):
        kl.compare(cut, full, c, 25.0)
    with pytest.raises(CrellError, match=r"nand2_1 state A=1 B=0 at 25 C: no value from the kit"):
        kl.compare(full, cut, c, 25.0)


# ---- rank correlation, log spread, what the kit follows -----------------------------------------
@ORDER
def test_spearman(flip):
    """Known values (0.8 for one swapped pair of four), -1 reversed, ties averaged; None for
    under 3 pairs or a constant side; the pairs' order does not move it."""
    def rho(x, y):
        return spearman(x[::-1], y[::-1]) if flip else spearman(x, y)
    assert rho([1, 2, 3, 4], [1, 3, 2, 4]) == pytest.approx(0.8)
    assert rho([1, 2, 3, 4], [4, 3, 2, 1]) == pytest.approx(-1.0)
    assert rho([1, 2, 3], [1, 1, 2]) == pytest.approx(math.sqrt(3) / 2)
    assert rho([1, 2], [1, 2]) is None and rho([1, 2, 3], [5, 5, 5]) is None
    with pytest.raises(CrellError, match="not a number"):
        spearman([1, 2, math.nan], [1, 2, 3])
    assert kl.ranks([3.0, 1.0, 3.0, 2.0]) == [3.5, 1.0, 3.5, 2.0]


def test_log_spread():
    assert kl.log_spread([1e-12, 1e-11], [1e-13, 1e-12]) == pytest.approx(0.0)
    assert kl.log_spread([1e-12, 1e-11], [1e-12, 1e-13]) == pytest.approx(2.0)
    with pytest.raises(CrellError):
        kl.log_spread([], [])
    with pytest.raises(CrellError, match="not two positive values"):
        kl.log_spread([1e-12], [0.0])


@ORDER
def test_follows_picks_the_largest_rho(flip):
    """Kit values ranked as the channel part and not as the total: (b); swapped: (c)."""
    kit = [1.0, 2.0, 3.0, 4.0]
    series = [3, 2, 2, 1]
    a, b = [1.0, 2.0, 3.0, 4.0], [4.0, 1.0, 2.0, 3.0]
    for channel, total, want in ((a, b, ("channel",)), (b, a, ("total",))):
        args = [kit, series, channel, total]
        f = kl.follows(*[x[::-1] for x in args]) if flip else kl.follows(*args)
        assert f.best == want and f.rho["series"] < 1.0
        assert f.rho[want[0]] == pytest.approx(1.0)
    f = kl.follows([1.0, 2.0], [1, 1], [1.0, 2.0], [2.0, 1.0])
    assert f.best == () and f.text() == "undefined"


@ORDER
def test_dominant_mechanism(flip):
    for got, want in (({"channel": 1.0, "junction": 0.1, "gidl": 3.0, "gate": 0.0}, "gidl"),
                      ({"channel": 3.0, "junction": 0.1, "gidl": 1.0, "gate": 0.0}, "channel")):
        m = dict(reversed(list(got.items()))) if flip else got
        assert kl.dominant(m) == want


# ---- the leaking path ---------------------------------------------------------------------------------
def test_off_devices_in_series(kit):
    """Crell's NAND3: all inputs low, the pull-down's 3 off in series; A high, 2; all high, the
    pull-up's parallel pfets, 1; a gate at no full level is an error naming the state."""
    (c,) = load_cells(kit, [CASES / "crell_nand3_hvt.spice"])
    nets = networks(c)
    v = lambda a, b, cc: {"A": 1.8 * a, "B": 1.8 * b, "C": 1.8 * cc}
    assert kl.leaking_path(nets, v(0, 0, 0), 1.8, "s") == (3, "PDN Y k=3")
    assert kl.leaking_path(nets, v(1, 0, 0), 1.8, "s")[0] == 2
    assert kl.leaking_path(nets, v(1, 0, 1), 1.8, "s")[0] == 1
    assert kl.leaking_path(nets, v(1, 1, 1), 1.8, "s") == (1, "PUN Y k=1")
    with pytest.raises(CrellError, match="state 0x0: device MNB: nfet gate at 0.9 V is at no full logic level"):
        kl.leaking_path(nets, {"A": 0.0, "B": 0.9, "C": 0.0}, 1.8, "state 0x0")


@ORDER
def test_leaking_path_is_the_fewest_over_off_networks(kit, flip):
    """Two off networks, 3 and 1 off devices in series (NAND3's pull-down, NOR3's pull-down with
    every input low): the leaking path's k is 1 whichever comes first; both are named."""
    nand3, nor3 = load_cells(kit, [CASES / "crell_nand3_hvt.spice", CASES / "crell_nor3_hvt.spice"])
    nets = networks(nor3) + networks(nand3) if flip else networks(nand3) + networks(nor3)
    k, text = kl.leaking_path(nets, {"A": 0.0, "B": 0.0, "C": 0.0}, 1.8, "s")
    assert k == 1 and sorted(text.split(", ")) == ["PDN Y k=1", "PDN Y k=3"]


# ---- pin mappings and the orders -------------------------------------------------------------------
def test_pin_maps(kit):
    """Crell's OAI21 onto the kit's o21ai_1: A to B1 (B, C to A1, A2 either way); the order whose
    pull-up takes the kit's form is aligned to it; NAND3 onto nor3_1 and NAND3 onto nand2_1 have
    no mapping (one-line errors naming both cells)."""
    o21, nor3, nand2 = kit_cells(kit, "o21ai_1", "nor3_1", "nand2_1")
    oai21, nand3, nor3p = load_cells(kit, [CASES / "crell_oai21_hvt.spice", CASES / "crell_nand3_hvt.spice",
                                           CASES / "orders" / "crell_nor3_hvt_pABC.spice"])
    maps = kl.pin_maps(oai21, o21)
    assert maps == [{"A": "B1", "B": "A1", "C": "A2"}, {"A": "B1", "B": "A2", "C": "A1"}]
    m, n = kl.aligned_map(nor3p, nor3)
    assert m == {"A": "C", "B": "B", "C": "A"} and n == 2       # the kit's pull-up is C-B-A from Y
    assert kl.net_forms(nor3p, m) == kl.net_forms(nor3)
    assert kl.map_state("100", ["A", "B", "C"], ["A", "B", "C"], m) == "001"
    ref, = load_cells(kit, [CASES / "orders" / "crell_oai21_hvt_nABC_pABC.spice"])
    assert kl.aligned_map(ref, o21) == ({"A": "B1", "B": "A2", "C": "A1"}, 2)     # the kit's pull-up: A2-A1 from Y
    xor, = load_cells(kit, [CASES / "crell_xor2_hvt.spice"])
    assert kl.aligned_map(xor, kit_cells(kit, "xor2_1")[0]) == ({"A": "A", "B": "B"}, 0)   # no form shared: the first
    with pytest.raises(CrellError, match=r"crell_nand3_hvt\) against .*nor3_1\): no pin mapping"):
        kl.pin_maps(nand3, nor3)
    with pytest.raises(CrellError, match="3 inputs against 2"):
        kl.pin_maps(nand3, nand2)


@ORDER
def test_least_order(flip):
    """The least mean on unequal means in both orders; within crell.orders.rank.TIE the name decides."""
    from crell.orders.rank import TIE
    means = {"o_b": 3e-12, "o_a": 2e-12, "o_c": 5e-12}
    m = dict(reversed(list(means.items()))) if flip else means
    assert kl.least_order(m) == "o_a"
    tie = {"o_z": 1e-12, "o_y": 1e-12 * (1 + TIE / 2)}
    assert kl.least_order(dict(reversed(list(tie.items()))) if flip else tie) == "o_y"
    with pytest.raises(CrellError, match="no orders"):
        kl.least_order({})
    with pytest.raises(CrellError, match="o_a: mean leakage nan"):
        kl.least_order({"o_a": math.nan, "o_b": 1e-12})


def test_order_rows_split():
    """(a) x (b) is the order against the kit's table, state by state."""
    r = kl.OrderRow("f", 25.0, "01", "!A&B", 3e-12, 2e-12, 4e-12)
    assert r.a == pytest.approx(1.5) and r.b == pytest.approx(0.5) and r.total == pytest.approx(r.a * r.b)


# ---- the check's leakage gate -------------------------------------------------------------------------
CN = "tt_025C_1v80"
VDD = 1.8


def check_rows(direct: dict[str, float], written: dict[str, float], lib_inputs=("A", "B"), cell="c"):
    """crell.checks.check rows as leakage_rows writes them: each state (bits in the Liberty's
    input order) and the mean, headline and tight."""
    out = []
    for st, d in list(direct.items()) + [("mean", sum(direct.values()) / len(direct))]:
        w = written.get(st, d) if st != "mean" else sum(written.get(s, v) for s, v in direct.items()) / len(direct)
        item = ("cell_leakage_power",) if st == "mean" else ("leakage_power", st)
        entry = "cell_leakage_power" if st == "mean" else "leakage_power"
        for gate, rel, cur in (("headline", C.LEAK_REL, C.LEAK_CURRENT), ("tight", C.TIGHT_REL, C.TIGHT_CURRENT)):
            out.append(C.Row(entry, CN, cell, f"state {st}", w, d, rel, cur * VDD, gate, _vdd=VDD, item=item))
    return out, {(CN, cell): list(lib_inputs)}


STATES = ("00", "01", "10", "11")


@pytest.mark.parametrize("level", [1e-12, 1e-16], ids=["relative", "floor"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_check_gate_at_the_tight_limit(level, sign):
    """One state's written value at the tight limit x (1 -+ EPS), the others exact: just inside
    every state passes, just past that state misses; relative (1 pW) and floor (1e-16 W) alike."""
    direct = {s: level * (1 + i) for i, s in enumerate(STATES)}
    d = direct["10"]
    limit = max(C.TIGHT_REL * d, C.TIGHT_CURRENT * VDD)
    for f, ok in ((1 - EPS, True), (1 + EPS, False)):
        rs, pins = check_rows(direct, {"10": d + sign * limit * f})
        miss = kl.check_gate(rs, pins, {(CN, "c"): ["A", "B"]})
        if ok:
            assert miss == []
        else:
            assert any("(tight) state 10" in m for m in miss) and any("A=1 B=0" in m for m in miss), miss
            assert not any("state 01" in m or "state 11" in m or "A=0" in m for m in miss), miss


def test_check_gate_maps_the_liberty_pin_order():
    """The Liberty's inputs in another order than the netlist's: a state planted past the limit in
    the Liberty's 'B A' order is named in the netlist's 'A B' words."""
    direct = {s: 1e-12 for s in STATES}
    rs, pins = check_rows(direct, {"01": 1.1e-12}, lib_inputs=("B", "A"))
    miss = kl.check_gate(rs, pins, {(CN, "c"): ["A", "B"]})
    assert any("state A=1 B=0: no passing row" in m for m in miss), miss


def test_check_gate_missing_rows():
    """A state with no row, a cell never checked, no cell at all: misses, never a pass."""
    direct = {s: 1e-12 for s in STATES}
    rs, pins = check_rows(direct, {})
    cut = [r for r in rs if r.item != ("leakage_power", "11")]
    assert kl.check_gate(rs, pins, {(CN, "c"): ["A", "B"]}) == []
    assert any("state A=1 B=1: no passing row" in m for m in kl.check_gate(cut, pins, {(CN, "c"): ["A", "B"]}))
    assert kl.check_gate([], {}, {(CN, "c"): ["A", "B"]}) == [
        f"MISS {CN} c: no check row (the cell's Liberty was not checked)"]
    assert kl.check_gate(rs, pins, {}) != []
    why = [C.Row("leakage_power", CN, "c", "when 'Q'", 1e-12, math.nan, 0, 0, why="names Q")]
    assert any("names Q" in m for m in kl.check_gate(rs + why, pins, {(CN, "c"): ["A", "B"]}))


def test_values_used_are_the_written_ones():
    """The bench's values equal the Liberty's (as the check read them, to 6 digits): just inside
    passes, just past or a state missing fails naming the state."""
    direct = {s: 1e-12 * (1 + i) for i, s in enumerate(STATES)}
    rs, pins = check_rows(direct, {})
    cell = type("Cell", (), {"name": "c", "inputs": ["A", "B"]})()
    written = kl.written_values(rs, pins, CN, cell)
    assert written == direct
    for sign in (1, -1):
        for f, ok in ((1 - EPS, True), (1 + EPS, False)):
            bench = dict(direct, **{"01": direct["01"] * (1 + sign * kl.SAME_DIGITS * f)})
            if ok:
                kl.same_as_written(bench, written, "c")
            else:
                with pytest.raises(CrellError, match="c state 01"):
                    kl.same_as_written(bench, written, "c")
    with pytest.raises(CrellError, match="c state 11"):
        kl.same_as_written(direct, {s: v for s, v in written.items() if s != "11"}, "c")


# ---- the review command --------------------------------------------------------------------------------
def _review(*args):
    return subprocess.run([sys.executable, "-m", "crell.reports.kit_leakage", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("args, match", [
    (["--cells", "nand9_1", "--temp", "25"], r"nand9_1"),
    (["--cells", "nand2_1", "--temp", "50"], r"tt_050C_1v80\.lib: the kit ships no Liberty"),
    (["--cells", "nand2_1", "--kit", "nokit"], r"kit nokit"),
])
def test_review_command_refuses_before_any_run(tmp_path, args, match):
    """A cell the kit lacks, a corner it ships no Liberty for, an unknown kit: one line, exit 1,
    the report file left as it was."""
    report = tmp_path / "r.md"
    report.write_text("earlier\n")
    p = _review(*args, "-j", 1, "--report", report)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 1 and len(err) == 1 and re.search(match, err[0]), p.stderr
    assert err[0].startswith("python -m crell.reports.kit_leakage: error: ")
    assert report.read_text() == "earlier\n"


def test_review_command_bad_temperature():
    p = _review("--temp", "warm")
    assert p.returncode == 2 and "want a temperature in C" in p.stderr
