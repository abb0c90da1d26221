"""Netlist reading and the function derived from the transistor network."""
import re

import pytest

from crell.errors import CrellError
from crell.netlist import cases
from crell.netlist.parse import DIFF_LEN, read_cell, spice_number
from crell.netlist.topology import function, truth_table

from conftest import CASES, SPINE

WANT = {"crell_inv": "!A", "crell_buf": "A", "crell_nand2": "!(A&B)",
        "crell_oai21_t1": "!(A&(B|C))", "crell_oai21_t2": "!(A&(B|C))",
        "crell_xor2": "!((!A&!B)|(A&B))"}


def test_committed_cases_are_what_the_generator_writes():
    for name in SPINE:
        assert (CASES / f"{name}.spice").read_text() == cases.netlist(name), name


@pytest.mark.parametrize("name", SPINE)
def test_function_from_network(kit, name):
    cell = read_cell(CASES / f"{name}.spice", known_devices=kit.devices())
    assert str(function(cell)) == WANT[name]
    assert cell.name == name


def test_oai21_orders_give_identical_function(kit):
    t1 = read_cell(CASES / "crell_oai21_t1.spice", known_devices=kit.devices())
    t2 = read_cell(CASES / "crell_oai21_t2.spice", known_devices=kit.devices())
    # the networks differ ('Transistor and pin reordering', Fig. 3 (a) vs (b)) ...
    assert {(d.d, d.g, d.s) for d in t1.devices} != {(d.d, d.g, d.s) for d in t2.devices}
    # ... the function string does not
    assert str(function(t1)) == str(function(t2)) == "!(A&(B|C))"
    tt = truth_table(function(t1), t1.inputs)
    assert [s for s, v in tt.items() if not v] == ["101", "110", "111"]


def test_device_geometry_from_width(kit):
    cell = read_cell(CASES / "crell_nand2.spice", known_devices=kit.devices())
    for d in cell.devices:
        assert d.params["ad"] == pytest.approx(d.w * DIFF_LEN)
        assert d.params["ps"] == pytest.approx(2 * (d.w + DIFF_LEN))


def test_unseen_netlist_and_missing_geometry(kit):
    cell = read_cell(CASES / "other_nor2.spice", known_devices=kit.devices())
    assert (cell.inputs, cell.output, str(function(cell))) == (["IN1", "IN2"], "OUT", "!(IN1|IN2)")
    assert "ad=0.145 " in cell.subckt()      # 0.5 um x DIFF_LEN, filled in


@pytest.mark.parametrize("name, kit_function", [
    ("sky130_fd_sc_hd__inv_1", "!A"), ("sky130_fd_sc_hd__nand2_1", "!(A&B)"),
    ("sky130_fd_sc_hd__o21ai_1", "!(B1&(A1|A2))"), ("sky130_fd_sc_hd__and2_1", "A&B")])
def test_kit_cells(kit, name, kit_function):
    assert str(function(read_cell(kit.cell_spice, name, kit.devices()))) == kit_function


@pytest.mark.parametrize("case, line, words", [
    ("unknown_device", 3, "unknown device 'sky130_fd_pr__nfet_99v9'"),
    ("no_ends", 2, "has no .ends"),
    ("bad_value", 3, "bad value 'w=0.6.5'"),
    ("no_supply", 2, "lacks supply pin(s) VPB"),
])
def test_bad_netlists_name_file_and_line(kit, case, line, words):
    path = CASES / "bad" / f"{case}.spice"
    with pytest.raises(CrellError) as e:
        read_cell(path, known_devices=kit.devices())
    assert f"{path}:{line}:" in str(e.value) and words in str(e.value)


def test_not_complementary_is_refused(kit):
    cell = read_cell(CASES / "bad" / "not_complementary.spice", known_devices=kit.devices())
    with pytest.raises(CrellError, match="not complementary"):
        function(cell)


def test_spice_numbers():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("2MEG") == 2e6


CAPPED = """.subckt capinv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A VNB 0.03907f
C1 Y VGND 0
C2 VPWR Y 1.2e-16
.ends
"""


def test_capacitors_are_read_and_kept(kit, tmp_path):
    """An extracted netlist's parasitic capacitors (Magic's ext2spice): read, in the subckt the
    benches run (a 0 F one left out), no part of the logic."""
    p = tmp_path / "capinv.spice"
    p.write_text(CAPPED)
    c = read_cell(p, known_devices=kit.devices())
    assert [(x.name, x.a, x.b, x.farad) for x in c.caps] == [
        ("C0", "A", "VNB", pytest.approx(3.907e-17)), ("C1", "Y", "VGND", 0.0), ("C2", "VPWR", "Y", pytest.approx(1.2e-16))]
    sub = c.subckt()
    assert "C0 A VNB 3.907e-17" in sub and "C2 VPWR Y 1.2e-16" in sub and "C1 " not in sub
    assert c.inputs == ["A"] and c.output == "Y" and str(function(c)) == "!A"


@pytest.mark.parametrize("bad, words", [
    ("C0 A VNB", "want 'C<name> <net> <net> <farads>'"),
    ("C0 A VNB 1f 2f", "want 'C<name> <net> <net> <farads>'"),
    ("C0 A VNB x1f", "is not a number"),
    ("C0 A VNB -1f", "is not at least 0 F"),
    ("C0 A nowhere 1f", "net nowhere is neither a port nor a transistor's terminal"),
])
def test_bad_capacitors_name_file_and_line(kit, tmp_path, bad, words):
    p = tmp_path / "capinv.spice"
    p.write_text(CAPPED.replace("C0 A VNB 0.03907f", bad))
    with pytest.raises(CrellError) as e:
        read_cell(p, known_devices=kit.devices())
    assert f"{p}:4:" in str(e.value) and words in str(e.value), str(e.value)



@pytest.mark.parametrize("size, why", [
    ("w=1e999", "w = inf um"), ("w=1e6", "w = 1000000.0 um"), ("w=1e-9", "w = 1e-09 um"), ("l=0.01", "l = 0.01 um"),
])
def test_a_size_outside_the_kit_bins_is_refused_before_any_run(kit, tmp_path, size, why):
    """w=1e999, w=1e6, w=1e-9 or l=0.01 um: in none of the model's bins (crell.kit.Kit.bins),
    one line naming the file, line, cell, device and size, before any ngspice run."""
    from crell.char import load_cells
    from crell.errors import CrellError
    text = (CASES / "crell_inv.spice").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XMN "))
    key = size.split("=")[0]
    new = re.sub(rf"\b{key}=\S+", size, line, count=1)
    p = tmp_path / "crell_inv.spice"
    p.write_text(text.replace(line, new))
    n = text.splitlines().index(line) + 1
    with pytest.raises(CrellError, match=rf"^{re.escape(str(p))}:{n}: cell crell_inv, device MN "
                                         rf"\(sky130_fd_pr__nfet_01v8\): .*{re.escape(why)}.*in none of the model's bins"):
        load_cells(kit, [p])


def test_the_kit_cells_and_crells_own_are_inside_their_bins(kit):
    from crell.kit import check_sizes
    from crell.netlist.parse import read_cell, read_each
    cells = [c for c in read_each(kit.cell_spice, kit.devices()).values() if not isinstance(c, Exception)]
    cells += [read_cell(p, None, kit.devices()) for p in sorted(CASES.glob("crell_*.spice"))]
    check_sizes(kit, cells)
    assert len(cells) > 300 and len(kit.bins("sky130_fd_pr__nfet_01v8")) == 48
    assert len(kit.bins("sky130_fd_pr__special_nfet_01v8")) == 2



@pytest.mark.parametrize("bad", ['"Y"', "Y\x01"])
def test_a_name_ngspice_cannot_take_is_refused(kit, tmp_path, bad):
    from crell.errors import CrellError
    from crell.netlist.parse import read_cell
    text = (CASES / "crell_inv.spice").read_text()
    p = tmp_path / "crell_inv.spice"
    p.write_text(text.replace("XMN Y ", f"XMN {bad} ", 1))
    with pytest.raises(CrellError, match="a quote or control character in a name, which ngspice cannot take"):
        read_cell(p, "crell_inv", kit.devices())
