"""`crell estimate`, the table estimator of "Total leakage analysis with gate tunnelling" (Sec. 2),
with no ngspice: its formulas on cells and tables made in the test (each expected number worked
out in a comment), the 2-stack table's bilinear interpolation, the extension's junction and GIDL
terms on an inverter, the command on two of Crell's cells with ngspice off PATH, and bad input
refused in one line.

Every table here is a TEST INPUT: made-up numbers of a physical shape, not the kit's.
"""
from __future__ import annotations

import json
import re
import math
import shutil

import pytest

from crell import cli
from crell.errors import CrellError
from crell.estimate import read_table, read_tables, estimate
from crell.netlist.parse import read_cell

from conftest import CASES

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
CORNER = "tt_025C_1v80"
VDD = 1.8
pA = 1e-12
WIDTHS = [0.42, 0.65, 1.0, 1.5, 2.0, 3.0]


def near(x: float):
    """Equal within 1e-9 of x (pytest.approx's default absolute 1e-12 would pass any pA)."""
    return pytest.approx(x, rel=1e-9, abs=0)


def s2(i: int, j: int, scale: float) -> float:
    """TEST INPUT 2-stack table: every corner differs, with a cross term (i top, j bottom)."""
    return (10 * i + j + 1 + 2 * i * j) * scale * pA


def table(model: str, **over) -> dict:
    """TEST INPUT tables (A, A/um, A/um^2): an n table with non-zero gate tunnelling so the
    scenarios show; the p table's igate 0, as the paper neglects PMOS Igate."""
    n = model == NFET
    t = {
        "model": model, "polarity": "n" if n else "p", "corner": CORNER, "temperature_C": 25.0, "vdd_V": VDD,
        "l_um": 0.15, "units": {"current": "A"}, "run": {"what": "test input"},
        "widths_um": WIDTHS, "unit_um": 1.0,
        "i_off": [x * pA for x in ([3.0, 4.5, 7.0, 10.0, 13.5, 20.0] if n else [2.0, 3.0, 4.5, 6.5, 8.5, 12.5])],
        "stack_factor": {"1": 1.0, "2": 0.25, "3": 0.1, "4": 0.06, "5": 0.045},
        "stack2": [[s2(i, j, 0.05 if n else 0.03) for j in range(6)] for i in range(6)],
        "igate": ({"0": 2.0 * pA, "1": 1.2 * pA, "2": 0.8 * pA, "3": 0.5 * pA, "4": 0.3 * pA} if n else
                  {str(k): 0.0 for k in range(5)}),
        "junction_per_um2": (0.5 if n else 0.4) * pA, "junction_per_um": (0.02 if n else 0.015) * pA,
        "gidl_per_um": (0.3 if n else 0.2) * pA,
        "notes": {"test": "made-up numbers"},
    }
    t.update(over)
    return t


def write_tables(folder, n_over=None, p_over=None):
    folder.mkdir(exist_ok=True)
    for model, over in ((NFET, n_over or {}), (PFET, p_over or {})):
        (folder / f"{model}__l0.15__{CORNER}.json").write_text(json.dumps(table(model, **over)))
    return folder


@pytest.fixture
def tables(tmp_path):
    return read_tables(write_tables(tmp_path / "tables"), CORNER)


def cell(tmp_path, name: str, ports: str, lines: list[str]):
    """A cell from 'name d g s w' lines (n... on VNB, p... on VPB)."""
    body = []
    for ln in lines:
        dev, d, g, s, w, *extra = ln.split()
        n = dev.startswith("n")
        length = [] if any(x.startswith("l=") for x in extra) else ["l=0.15"]
        body.append(f"X{dev} {d} {g} {s} {'VNB' if n else 'VPB'} {NFET if n else PFET} w={w} "
                    + " ".join(length + extra))
    path = tmp_path / f"{name}.spice"
    path.write_text(f".subckt {name} {ports} VGND VNB VPB VPWR Y\n" + "\n".join(body) + f"\n.ends {name}\n")
    return read_cell(path)


def nand(tmp_path, widths: list[float]):
    """NAND of len(widths) inputs A, B, ...: nfets from Y (A) down to VGND, pfets 1 um in parallel."""
    ins = "ABCDEF"[: len(widths)]
    nodes = ["Y"] + [f"n{i}" for i in range(1, len(widths))] + ["VGND"]
    lines = [f"n{x} {nodes[i]} {x} {nodes[i + 1]} {w}" for i, (x, w) in enumerate(zip(ins, widths))]
    lines += [f"p{x} Y {x} VPWR 1" for x in ins]
    return cell(tmp_path, f"nand{len(widths)}", " ".join(ins), lines)


# ---- (a) the paper's formulas ---------------------------------------------------------------
# n table (TEST INPUT): i_off(0.65) = 4.5, i_off(1.0) = 7.0, i_off(1.5) = 10.0 pA; Igate,0..4 =
# 2.0, 1.2, 0.8, 0.5, 0.3 pA/um; S3 = 0.1; stack2(0.65, 1.5) = s2(1, 3) = 20 x 0.05 = 1.0 pA.
# The pull-up's on pfets (p table igate 0) add nothing.

def test_scenario_1_on_devices_below_an_off_one_add_igate0(tmp_path, tables):
    # NAND3 (A 0.65, B 1.0, C 1.5 um) in state 011: A off on top, B and C on below it, their
    # nodes at 0 V: scenario 1.  EQ 1, k = 1: Isub = i_off(0.65) = 4.5 pA; EQ 2: + Igate,0 x
    # (1.0 + 1.5) = 2.0 x 2.5 = 5.0 pA: 9.5 pA
    e = estimate(nand(tmp_path, [0.65, 1.0, 1.5]), tables, VDD)["011"]
    assert e.sub == near(4.5 * pA) and e.gate == near(5.0 * pA) and e.displaced == 0
    assert e.paper == near(9.5 * pA)
    assert e.paper_W == near(9.5 * pA * VDD)


def test_scenario_2_on_devices_above_the_off_one_are_ignored(tmp_path, tables):
    # state 110: A and B on, joined to the output, C off at the bottom: scenario 2, no gate
    # term.  Isub = i_off(1.5) = 10.0 pA
    e = estimate(nand(tmp_path, [0.65, 1.0, 1.5]), tables, VDD)["110"]
    assert e.gate == 0 and e.displaced == 0
    assert e.paper == near(10.0 * pA)


@pytest.mark.parametrize("igate1, want", [(1.2, 1.2), (0.6, 1.0)])
def test_scenario_3_igate_displaces_isub_the_larger_stands(tmp_path, igate1, want):
    # state 010: B on between off A above and off C below (l = 1): scenario 3.  Isub = stack2
    # (0.65, 1.5) = 1.0 pA; Igate,1 x 1.0 um = 1.2 pA (or 0.6 pA with Igate,1 = 0.6 pA/um);
    # EQ 2 takes the max: 1.2 pA (or 1.0 pA); EQ 3 and 4 keep both parts
    over = {"igate": {"0": 2.0 * pA, "1": igate1 * pA, "2": 0.8 * pA, "3": 0.5 * pA, "4": 0.3 * pA}}
    tabs = read_tables(write_tables(tmp_path / "t", n_over=over), CORNER)
    e = estimate(nand(tmp_path, [0.65, 1.0, 1.5]), tabs, VDD)["010"]
    assert e.sub == near(1.0 * pA) and e.gate == near(igate1 * pA)
    assert e.displaced == near(min(igate1, 1.0) * pA)
    assert e.paper == near(want * pA)


def test_scenario_3_counts_the_off_devices_below(tmp_path, tables):
    # NAND4 (0.65, 1.0, 0.65, 1.5) in state 0100: B on, one off device above (A), two below (C,
    # D): Igate,2 x 1.0 = 0.8 pA.  Isub, k = 3: i_off(0.65) x S3 = 4.5 x 0.1 = 0.45 pA.  max:
    # 0.8 pA
    e = estimate(nand(tmp_path, [0.65, 1.0, 0.65, 1.5]), tables, VDD)["0100"]
    assert e.sub == near(0.45 * pA) and e.gate == near(0.8 * pA)
    assert e.paper == near(0.8 * pA)


def test_stack_factor_of_a_3_stack(tmp_path, tables):
    # state 000 of NAND3 (1.0, 0.65, 1.5): EQ 1 with k = 3 at the narrowest off width:
    # i_off(0.65) x S3 = 4.5 x 0.1 = 0.45 pA; no on nfet
    e = estimate(nand(tmp_path, [1.0, 0.65, 1.5]), tables, VDD)["000"]
    assert e.gate == 0 and e.paper == near(0.45 * pA)


def oai21(tmp_path, wa=0.65, wb=0.5, wc=0.5):
    """Y-A-(B|C)-VGND; pull-up Y-(A|(B-C))-VPWR."""
    return cell(tmp_path, "oai21x", "A B C", [f"nA Y A n1 {wa}", f"nB n1 B VGND {wb}", f"nC n1 C VGND {wc}",
                                             "pA Y A VPWR 1", "pB Y B p1 1", "pC p1 C VPWR 1"])


def test_parallel_group_of_one_state_is_one_device_of_summed_width(tmp_path, tables):
    # state 000: A off above the group B|C, both off: one device of 0.5 + 0.5 = 1.0 um.  k = 2:
    # stack2(0.65, 1.0) = s2(1, 2) = 17 x 0.05 = 0.85 pA (one 0.5 um device alone would be an
    # interpolation below the grid, not this)
    e = estimate(oai21(tmp_path), tables, VDD)["000"]
    assert e.gate == 0 and e.paper == near(0.85 * pA)
    # state 100: A on above the off group (scenario 2): k = 1, i_off(1.0) = 7.0 pA
    assert estimate(oai21(tmp_path), tables, VDD)["100"].paper == near(7.0 * pA)


def test_parallel_group_of_two_states_conducts_the_off_device_neglected(tmp_path, tables):
    # state 010: B on, C off: the group conducts, C is neglected.  A alone, k = 1: i_off(0.65)
    # = 4.5 pA; B (0.5 um) below the off A with the rail below: scenario 1, 2.0 x 0.5 = 1.0 pA.
    # 5.5 pA
    e = estimate(oai21(tmp_path), tables, VDD)["010"]
    assert e.sub == near(4.5 * pA) and e.gate == near(1.0 * pA)
    assert e.paper == near(5.5 * pA)


def test_parallel_stacks_add(tmp_path, tables):
    # AOI22: Y-((A-B)|(C-D))-VGND, A 0.65, B 1.0, C 1.0, D 1.5; state 0110 (Y = 1).  Stack A-B:
    # A off, B on below it (scenario 1): i_off(0.65) + 2.0 x 1.0 = 4.5 + 2.0 pA; stack C-D: C on
    # above off D (scenario 2): i_off(1.5) = 10.0 pA.  They add: 16.5 pA
    c = cell(tmp_path, "aoi22x", "A B C D", ["nA Y A n1 0.65", "nB n1 B VGND 1.0", "nC Y C n2 1.0",
                                              "nD n2 D VGND 1.5", "pA Y A p1 1", "pB Y B p1 1",
                                              "pC p1 C VPWR 1", "pD p1 D VPWR 1"])
    e = estimate(c, tables, VDD)["0110"]
    assert e.sub == near(14.5 * pA) and e.gate == near(2.0 * pA)
    assert e.paper == near(16.5 * pA)


def test_driving_network_on_devices_add_igate0(tmp_path, tables):
    # the paper's inverter (Fig. 1), input high: the pfet's Isub, i_off_p(1.0) = 4.5 pA, and the
    # on nfet's Igate,0 x 0.65 = 1.3 pA add: 5.8 pA
    e = estimate(inverter(tmp_path), tables, VDD)["1"]
    assert e.paper == near(5.8 * pA)


# ---- (b) the tables' interpolation -----------------------------------------------------------
def test_stack2_bilinear_off_grid_and_in_the_last_interval(tmp_path):
    t = read_table(write_tables(tmp_path / "t") / f"{NFET}__l0.15__{CORNER}.json")
    # (0.8, 1.2): top between 0.65 and 1.0 (ft = 0.15 / 0.35 = 3/7), bottom between 1.0 and 1.5
    # (fb = 0.4); corners s2(1,2) 0.85, s2(2,2) 1.55, s2(1,3) 1.0, s2(2,3) 1.8 pA:
    # 4/7 x 0.6 x 0.85 + 3/7 x 0.6 x 1.55 + 4/7 x 0.4 x 1.0 + 3/7 x 0.4 x 1.8 = 1.227143 pA
    assert t.stack2(0.8, 1.2) == near(1.2271428571 * pA)
    # swapped: top 1.2, bottom 0.8 is another point (s2 is not symmetric)
    assert t.stack2(1.2, 0.8) != near(t.stack2(0.8, 1.2))
    # last interval (2.5, 2.2): ft = 0.5, fb = 0.2; s2(4,4) 3.85, s2(5,4) 4.75, s2(4,5) 4.3,
    # s2(5,5) 5.3 pA: 0.4 x 3.85 + 0.4 x 4.75 + 0.1 x 4.3 + 0.1 x 5.3 = 4.40 pA
    assert t.stack2(2.5, 2.2) == near(4.40 * pA)
    # beyond: (4.0, 2.0) = 4/3 x (3.0, 1.5): 4/3 x s2(5,3) = 4/3 x 4.2 = 5.6 pA
    assert t.stack2(4.0, 2.0) == near(5.6 * pA)
    # i_off: linear inside (0.8: 4.5 + 3/7 x 2.5 = 5.571429 pA), in proportion outside
    assert t.i_off(0.8) == near(5.5714285714 * pA)
    assert t.i_off(4.0) == near(20.0 * 4 / 3 * pA) and t.i_off(0.3) == near(3.0 * 0.3 / 0.42 * pA)


# ---- (c) the extension ---------------------------------------------------------------------
def inverter(tmp_path):
    """nfet 0.65 um with its own ad/as/pd/ps; pfet 2 fingers of 0.5 um with none given."""
    return cell(tmp_path, "invx", "A", ["nA Y A VGND 0.65 ad=0.1885 as=0.2 pd=1.88 ps=2.0", "pA Y A VPWR 0.5 m=2"])


def test_extension_junction_and_gidl_on_an_inverter(tmp_path, tables):
    c = inverter(tmp_path)
    got = estimate(c, tables, VDD)
    # A = 0, Y = 1: the nfet's drain at VDD, reverse-biased: 0.5 x 0.1885 + 0.02 x 1.88 =
    # 0.13185 pA; the off nfet, gate 0, drain at VDD: GIDL 0.3 x 0.65 = 0.195 pA.  The pfet's
    # nodes are at its body's VDD: nothing.  Paper: i_off_n(0.65) = 4.5 pA
    e = got["0"]
    assert e.junction == near(0.13185 * pA) and e.gidl == near(0.195 * pA)
    assert e.paper == near(4.5 * pA)
    assert e.extended == near((4.5 + 0.13185 + 0.195) * pA)
    # A = 1, Y = 0: the pfet's drain at 0 V: per finger ad = 0.5 x 0.29 = 0.145, pd = 2 x
    # (0.5 + 0.29) = 1.58, x m = 2: 0.4 x 0.29 + 0.015 x 3.16 = 0.1634 pA; the off pfet, gate at
    # VDD, drain at 0: GIDL 0.2 x 1.0 = 0.2 pA.  Paper: i_off_p(1.0) 4.5 + Igate,0 x 0.65 1.3 pA
    e = got["1"]
    assert e.junction == near(0.1634 * pA) and e.gidl == near(0.2 * pA)
    assert e.extended == near((5.8 + 0.1634 + 0.2) * pA)
    assert e.extended_W == near(e.extended * VDD)


def test_extension_stack_nodes_take_the_near_rail(tmp_path, tables):
    # NAND2 (0.65, 0.65), state 00: n1 between two off nfets at the near rail (0 V): only Y's
    # drain junction (default ad 0.1885, pd 1.88: 0.13185 pA) and one GIDL (A's drain at Y:
    # 0.195 pA).  State 10: n1 joined to Y through A at VDD: A's source, B's drain reverse-
    # biased too (3 x 0.13185 pA) and B's drain at VDD under its gate at 0 (2 x 0.195 pA)
    got = estimate(nand(tmp_path, [0.65, 0.65]), tables, VDD)
    assert got["00"].junction == near(0.13185 * pA) and got["00"].gidl == near(0.195 * pA)
    assert got["10"].junction == near(3 * 0.13185 * pA) and got["10"].gidl == near(0.195 * pA)
    # state 11, Y = 0: the two off pfets' drains at 0 V: 2 x (0.4 x 0.29 + 0.015 x 2.58) and 2 x 0.2
    assert got["11"].junction == near(2 * (0.116 + 0.0387) * pA)
    assert got["11"].gidl == near(0.4 * pA)


# ---- (d) the command, with no ngspice on PATH ------------------------------------------------
def test_estimate_command_runs_without_ngspice(tmp_path, monkeypatch, capsys):
    folder = write_tables(tmp_path / "tables")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert shutil.which("ngspice") is None
    out = tmp_path / "est.json"
    rc = cli.main(["estimate", str(CASES / "crell_nand2.spice"), str(CASES / "crell_oai21.spice"),
                   "--tables", str(folder), "--temp", "25", "--out", str(out)])
    cap = capsys.readouterr()
    assert rc == 0, cap.err
    lines = cap.out.splitlines()
    assert len(lines) == 4 + 8 and all(" W, extended " in ln for ln in lines)
    data = json.loads(out.read_text())
    assert data["corner"] == CORNER and list(data["cells"]) == ["crell_nand2", "crell_oai21"]
    assert list(data["cells"]["crell_oai21"]["states"]) == [f"{i:03b}" for i in range(8)]
    for c in data["cells"].values():
        for s in c["states"].values():
            assert math.isfinite(s["paper_A"]) and 0 < s["paper_A"] <= s["extended_A"]
    # crell_nand2 in state 00: both 0.65 um nfets off, stack2(0.65, 0.65) = s2(1,1) = 14 x 0.05 pA
    assert data["cells"]["crell_nand2"]["states"]["00"]["sub_A"] == near(0.7 * pA)
    # without --out nothing is written
    before = sorted(tmp_path.rglob("*"))
    assert cli.main(["estimate", str(CASES / "crell_nand2.spice"), "--tables", str(folder), "--temp", "25"]) == 0
    assert sorted(tmp_path.rglob("*")) == before


# ---- (e) bad input ---------------------------------------------------------------------------
@pytest.mark.parametrize("edit, key", [
    (lambda t: t.pop("stack2"), "stack2 is missing"),
    (lambda t: t["stack_factor"].pop("4"), r"stack_factor\[4\] is missing"),
    (lambda t: t["i_off"].__setitem__(2, float("nan")), r"i_off\[2\]: nan is not a finite number"),
    (lambda t: t["stack2"][3].__setitem__(1, float("inf")), r"stack2\[3\]\[1\]: inf is not a finite number"),
    (lambda t: t.__setitem__("gidl_per_um", "0.3"), "gidl_per_um: '0.3' is not a finite number"),
])
def test_a_garbled_table_is_one_line_naming_file_and_key(tmp_path, capsys, edit, key):
    folder = write_tables(tmp_path / "tables")
    path = folder / f"{NFET}__l0.15__{CORNER}.json"
    t = table(NFET)
    edit(t)
    path.write_text(json.dumps(t))
    with pytest.raises(CrellError, match=key) as e:
        read_tables(folder, CORNER)
    assert str(e.value).startswith(str(path)) and "\n" not in str(e.value)
    rc = cli.main(["estimate", str(CASES / "crell_nand2.spice"), "--tables", str(folder), "--temp", "25"])
    err = capsys.readouterr().err
    assert rc == 1 and err.count("\n") == 1 and str(path) in err


def test_a_6_stack_is_refused_naming_the_cell(tmp_path, tables):
    with pytest.raises(CrellError, match=r"cell nand6, state 000000 .*6 off devices in series") as e:
        estimate(nand(tmp_path, [0.65] * 6), tables, VDD)
    assert "\n" not in str(e.value)


def test_a_model_without_a_table_is_refused_naming_cell_and_model(tmp_path, tables):
    tabs = {(NFET, 0.15): tables[(NFET, 0.15)]}
    with pytest.raises(CrellError, match=f"cell invx: no table for model {PFET} at l = 0.15 um"):
        estimate(inverter(tmp_path), tabs, VDD)


# ---- (f) one table per model and channel length ---------------------------------------------
def long_tables(folder, l: float = 0.18, scale: float = 0.4):
    """TEST INPUT: the tables above at l = 0.15 and, for the nfet, a second table at `l` whose
    currents are `scale` x the first's."""
    write_tables(folder)
    t = table(NFET, l_um=l)
    t["i_off"] = [x * scale for x in t["i_off"]]
    t["stack2"] = [[x * scale for x in row] for row in t["stack2"]]
    (folder / f"{NFET}__l{l:g}__{CORNER}.json").write_text(json.dumps(t))
    return folder


def test_each_device_takes_the_table_of_its_own_length(tmp_path):
    # NAND2 in state 00 (Y = 1): A (top, 0.65 um) and B (bottom, 1.0 um) off; at l = 0.15 the
    # 2-stack is s2(1, 2) = (10 + 2 + 1 + 4) x 0.05 = 0.85 pA, at l = 0.18 0.4 x that = 0.34 pA.  Inverter
    # (A = 0): the nfet off, i_off(0.65) = 4.5 pA at l = 0.15, 1.8 pA at l = 0.18
    tabs = read_tables(long_tables(tmp_path / "t"), CORNER)
    assert set(tabs) == {(NFET, 0.15), (NFET, 0.18), (PFET, 0.15)}
    short = cell(tmp_path, "n2s", "A B", ["nA Y A m 0.65", "nB m B VGND 1.0", "pA Y A VPWR 1", "pB Y B VPWR 1"])
    long = cell(tmp_path, "n2l", "A B", ["nA Y A m 0.65 l=0.18", "nB m B VGND 1.0 l=0.18", "pA Y A VPWR 1",
                                         "pB Y B VPWR 1"])
    assert estimate(short, tabs, VDD)["00"].sub == near(0.85 * pA)
    assert estimate(long, tabs, VDD)["00"].sub == near(0.34 * pA)
    inv = cell(tmp_path, "invl", "A", ["nA Y A VGND 0.65 l=0.18", "pA Y A VPWR 1"])
    assert estimate(inv, tabs, VDD)["0"].sub == near(1.8 * pA)


def test_a_length_without_a_table_is_refused_naming_device_and_the_command(tmp_path, tables):
    inv = cell(tmp_path, "invl", "A", ["nA Y A VGND 0.65 l=0.25", "pA Y A VPWR 1"])
    with pytest.raises(CrellError, match=r"cell invl: no table for model sky130_fd_pr__nfet_01v8 at l = 0\.25 um "
                                         r"\(device nA; its tables are at l = 0\.15 um; `python -m "
                                         r"crell\.benches\.stack_tables --l 0\.25` measures one\)") as e:
        estimate(inv, tables, VDD)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("la, lb, want", [
    # A (top, 0.65 um) at l = 0.18: i_off alone 0.4 x 4.5 = 1.8 pA; B (1.0 um) at 0.15: 7.0 pA.
    # The least, A's, x A's S2 (0.3 at l = 0.18): 0.54 pA
    (0.18, 0.15, 0.54),
    # swapped: A at 0.15 alone 4.5 pA, B at 0.18 alone 0.4 x 7.0 = 2.8 pA: 2.8 x 0.3 = 0.84 pA
    (0.15, 0.18, 0.84),
])
def test_a_stack_of_two_lengths_takes_its_least_leaky_position(tmp_path, la, lb, want):
    """EQ 1 with the limiting device as Isub,1: min, not max (max would give 7.0 x 0.25 = 1.75
    and 4.5 x 0.25 = 1.125 pA), and that device's own S2."""
    folder = long_tables(tmp_path / "t")
    t = json.loads((folder / f"{NFET}__l0.18__{CORNER}.json").read_text())
    t["stack_factor"]["2"] = 0.3
    (folder / f"{NFET}__l0.18__{CORNER}.json").write_text(json.dumps(t))
    tabs = read_tables(folder, CORNER)
    mixed = cell(tmp_path, "n2m", "A B", [f"nA Y A m 0.65 l={la}", f"nB m B VGND 1.0 l={lb}", "pA Y A VPWR 1",
                                          "pB Y B VPWR 1"])
    assert estimate(mixed, tabs, VDD)["00"].sub == near(want * pA)


def test_a_parallel_group_of_two_lengths_is_one_position_of_its_leakiest_branch(tmp_path):
    """(A || B) over C, every input 0.  X: A at 0.15 (0.65 um, 4.5 pA alone) the leakiest, B at
    0.18 (1.0 um, 2.8 pA): one l = 0.15 position of 1.0 x 7.3 / 7.0 um, over C (l = 0.15, 1.0 um):
    the l = 0.15 2-stack there.  Y: B at 0.18 (3.0 um, 8.0 pA) the leakiest, A at 0.15 (0.42 um,
    3.0 pA): one l = 0.18 position of 1.0 x 11.0 / 2.8 um over C at 0.18."""
    tabs = read_tables(long_tables(tmp_path / "t"), CORNER)
    t15, t18 = tabs[(NFET, 0.15)], tabs[(NFET, 0.18)]
    x = cell(tmp_path, "grpx", "A B C", ["nA Y A m 0.65", "nB Y B m 1.0 l=0.18", "nC m C VGND 1.0",
                                         "pA Y A p1 1", "pB p1 B VPWR 1", "pC Y C VPWR 1"])
    got = estimate(x, tabs, VDD)["000"].sub
    assert got == near(t15.stack2(7.3 / 7.0, 1.0))
    assert got == near(1.61 * pA)       # worked from the TEST INPUT: 1.55 + (0.3 / 3.5) x 0.7 pA
    y = cell(tmp_path, "grpy", "A B C", ["nA Y A m 0.42", "nB Y B m 3.0 l=0.18", "nC m C VGND 1.0 l=0.18",
                                         "pA Y A p1 1", "pB p1 B VPWR 1", "pC Y C VPWR 1"])
    assert estimate(y, tabs, VDD)["000"].sub == near(t18.stack2(11.0 / 2.8, 1.0))


@pytest.mark.parametrize("name, why", [
    (f"{NFET}__l0.25__{CORNER}.json", "key l_um: 0.18, but the file name says 0.25"),
    (f"{NFET}__{CORNER}.json", f"the file name is not <model>__l<l>__{CORNER}.json"),
    (f"{NFET}__lx__{CORNER}.json", f"the file name is not <model>__l<l>__{CORNER}.json"),
])
def test_a_table_file_named_for_another_length_is_refused(tmp_path, name, why):
    folder = write_tables(tmp_path / "t")
    (folder / name).write_text(json.dumps(table(NFET, l_um=0.18)))
    with pytest.raises(CrellError, match=re.escape(f"{folder / name}: {why}")):
        read_tables(folder, CORNER)
