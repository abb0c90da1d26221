"""crell.benches.diffusion without ngspice: its netlist copies (areas 0, stress distances left
out) against the cell as read, Crell's filling of ad/as/pd/ps from the width, and the
relative changes it prints."""
import numpy as np
import pytest

from crell.benches import diffusion
from crell.benches.timing import TABLES, Arc
from crell.char import load_cells
from crell.errors import CrellError
from crell.liberty.write import CellResult
from crell.netlist.parse import DIFF_LEN, read_cell

NAND2 = "sky130_fd_sc_hd__nand2_1"
# one device gives all four areas, one gives ad only, one none
GIVEN = """\
.subckt t_given A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.5 as=0.6 pd=3 ps=4 sa=0.265 sb=0.265 sd=0.28
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.2
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends t_given
"""


def _same_but(a, b, params_of):
    """b is a as read, each device's parameters params_of(device params)."""
    assert (b.name, b.ports, b.inputs, b.output) == (a.name, a.ports, a.inputs, a.output)
    assert len(b.devices) == len(a.devices)
    for x, y in zip(a.devices, b.devices):
        assert (y.name, y.d, y.g, y.s, y.b, y.model) == (x.name, x.d, x.g, x.s, x.b, x.model)
        assert y.params == params_of(x.params)


def _zeroed(p):
    return {**p, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}


def _unstressed(p):
    return {k: v for k, v in p.items() if k not in ("sa", "sb", "sd")}


@pytest.fixture(scope="module")
def kit_cells(kit):
    """nand2_1 read from the kit's SPICE netlist and its CDL."""
    return [load_cells(kit, [p], [NAND2])[0] for p in (kit.cell_spice, diffusion.cdl_path(kit))]


@pytest.fixture
def given(tmp_path):
    p = tmp_path / "t_given.spice"
    p.write_text(GIVEN)
    return read_cell(p)


def test_zero_area_copy_sets_the_four_and_nothing_else(kit, kit_cells, given, tmp_path):
    """The copy gives ad=as=pd=ps=0 on every device (given areas too) and reads back as the
    cell did otherwise; its deck writes the zeros, not areas from the width."""
    for cell in kit_cells + [given]:
        known = kit.devices() if cell is not given else None
        copy = read_cell(diffusion.zero_areas(cell, tmp_path / cell.name), cell.name, known)
        _same_but(cell, copy, _zeroed)
        lines = [ln for ln in copy.subckt().splitlines() if ln.startswith("X")]
        assert len(lines) == len(cell.devices)
        for ln in lines:
            given_here = dict(t.split("=") for t in ln.split() if "=" in t)
            assert [given_here[k] for k in diffusion.AREAS] == ["0"] * 4, ln
        assert f"{DIFF_LEN * 0.65:g}" not in copy.subckt()


def test_no_stress_copy_drops_sa_sb_sd_only(kit, kit_cells, given, tmp_path):
    """The copy without stress distances reads back as the cell did but for sa/sb/sd; the
    kit's CDL gives them on every device of nand2_1, its SPICE netlist on none."""
    spice, cdl = kit_cells
    assert all({"sa", "sb", "sd"} <= set(d.params) for d in cdl.devices)
    assert not any(k in d.params for d in spice.devices for k in diffusion.STRESS)
    for cell in (cdl, given):
        known = kit.devices() if cell is cdl else None
        copy = read_cell(diffusion.no_stress(cell, tmp_path / cell.name), cell.name, known)
        _same_but(cell, copy, _unstressed)


def test_given_areas_are_kept_missing_ones_filled(given):
    """A device line's own ad/as/pd/ps stay; only the missing ones come from the width."""
    lines = {ln.split()[0]: ln for ln in given.subckt().splitlines() if ln.startswith("X")}
    assert "ad=0.5 as=0.6 pd=3 ps=4" in lines["XP0"]
    assert f"ad=0.2 as={DIFF_LEN:g} pd={2 * (1 + DIFF_LEN):g} ps={2 * (1 + DIFF_LEN):g}" in lines["XP1"]
    a, p = f"{0.65 * DIFF_LEN:g}", f"{2 * (0.65 + DIFF_LEN):g}"
    assert f"ad={a} as={a} pd={p} ps={p}" in lines["XN0"] and f"ad={a} as={a} pd={p} ps={p}" in lines["XN1"]


def test_change_largest_by_magnitude_either_order():
    """The largest relative change is the one of greatest magnitude, with its sign and place,
    whichever way round the points lie; the median is the middle one."""
    base = np.array([1.0, 2.0, 4.0])
    for other, big, at in (([0.9, 2.6, 4.2], 0.3, 1), ([1.3, 1.8, 4.2], 0.3, 0), ([1.1, 1.2, 4.2], -0.4, 1),
                           ([0.6, 2.2, 4.2], -0.4, 0)):
        med, got, k = diffusion.change(base, other, "t")
        assert (got, k) == (pytest.approx(big), at)
        med2, got2, k2 = diffusion.change(base[::-1], other[::-1], "t")
        assert (got2, k2, med2) == (pytest.approx(big), 2 - at, pytest.approx(med))
    assert diffusion.change([1.0, 1.0, 1.0], [1.1, 1.3, 0.95], "t")[0] == pytest.approx(0.1)


@pytest.mark.parametrize("base, other, why", [
    ([1.0, 0.0], [1.0, 1.0], "zero or not finite"),
    ([1.0, np.nan], [1.0, 1.0], "zero or not finite"),
    ([1.0, 1.0], [1.0, np.inf], "zero or not finite"),
    ([1.0, 1.0], [1.0], "2 values against 1"),
    ([], [], "0 values against 0")])
def test_change_refuses_what_has_no_relative_change(base, other, why):
    """A zero or non-finite value, unequal lengths or nothing: an error naming the place."""
    with pytest.raises(CrellError, match=f"^here: .*{why}"):
        diffusion.change(base, other, "here")


def _result(cell, leak, scale=1.0, cap=2e-15):
    tab = {t: np.full((2, 2), 1e-11 * scale) for t in TABLES}
    tab.update(rise_capacitance=cap, fall_capacitance=cap, sides=[(("B", 1),)])
    return CellResult(cell, "!(A&B)", leak, [(Arc("A", "negative_unate", ((("B", 1),),)), tab)],
                      [1e-11, 1e-10], [1e-15, 1e-14])


def test_compare_prints_ratios_and_refuses_mismatches(given):
    """Per state the leakage ratio and per table the changes; different states, a zero
    leakage or different grids are errors naming the cell."""
    a = _result(given, {"00": 1e-12, "11": 4e-12})
    out = "\n".join(diffusion.compare(a, _result(given, {"00": 3e-12, "11": 2e-12}, 1.1, 2.2e-15), "t"))
    assert "00" in out and " 3.0000" in out and " 0.5000" in out
    assert out.count("  10.000%   10.000%") == len(TABLES)
    with pytest.raises(CrellError, match="t_given .*input states differ"):
        diffusion.compare(a, _result(given, {"00": 1e-12}), "t")
    with pytest.raises(CrellError, match="t_given .*state 11: leakage"):
        diffusion.compare(a, _result(given, {"00": 1e-12, "11": 0.0}), "t")
    other = _result(given, {"00": 1e-12, "11": 4e-12})
    other.loads = [1e-15, 2e-14]
    with pytest.raises(CrellError, match="grids differ"):
        diffusion.compare(a, other, "t")
