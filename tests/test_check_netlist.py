"""`crell check`'s own reading of a .subckt into its deck (crell.checks.netlist): the kit's
SPICE and CDL lines as the kit writes them, Crell's own lines kept byte for byte, and the
drain/source areas it states equal to the circuit the benches characterise."""
import pytest

from crell.checks import netlist as cn
from crell.checks.liberty import CheckError
from crell.netlist import parse

SPICE = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends"""

CDL = """.SUBCKT sky130_fd_sc_hd__nand2_4 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 sndA B VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__nand2_4"""

OWN = """.subckt crell_nand2 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265
+ sb=0.265 sd=0.28
.ends crell_nand2"""


def _params(line: str) -> dict[str, str]:
    return dict(w.split("=", 1) for w in line.split()[6:])


def test_kit_spice_lines_get_the_areas_from_their_width():
    lines = cn.deck_text(SPICE, "x").splitlines()
    assert lines[0] == SPICE.splitlines()[0] and lines[-1] == ".ends"
    p, n = _params(lines[1]), _params(lines[2])
    assert (float(p["ad"]), float(p["pd"])) == pytest.approx((1.0 * 0.29, 2 * (1.0 + 0.29)))
    assert (float(n["as"]), float(n["ps"])) == pytest.approx((0.65 * 0.29, 2 * (0.65 + 0.29)))
    assert lines[2].split()[:6] == ["X1", "a_113_47#", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8"]


def test_kit_cdl_lines_become_x_lines_of_the_kit_devices():
    lines = cn.deck_text(CDL, "x").splitlines()
    assert len(lines) == 4 and not any("PININFO" in x for x in lines)
    for line in lines[1:3]:
        w = line.split()
        assert w[0] in ("XMMP0", "XMMN1") and w[5].startswith("sky130_fd_pr__")
        p = _params(line)
        assert p["m"] == "4" and p["sb"] == "0.265" and p["sd"] == "0.28"
        assert not {"topography", "area", "perim"} & set(p)
        assert float(p["ad"]) == pytest.approx(float(p["w"]) * 0.29)     # per finger: ngspice multiplies by m


def test_crell_own_lines_are_kept_byte_for_byte():
    assert cn.deck_text(OWN, "x") == OWN


def test_areas_equal_the_bench_circuit():
    """The check's stated areas and the bench's fill (crell.netlist.parse.diffusion) are one
    circuit: equal for a kit width."""
    line = cn.deck_text(SPICE, "x").splitlines()[2]
    bench = parse.diffusion(0.65)
    assert {k: float(v) for k, v in _params(line).items() if k in bench} == pytest.approx(bench, rel=1e-6)
    assert cn.DIFF_LEN_UM == parse.DIFF_LEN


@pytest.mark.parametrize("line, why", [
    ("X1 a A Y VNB sky130_fd_pr__nfet_01v8 l=150000u", "no single w="),
    ("X1 a A Y VNB sky130_fd_pr__nfet_01v8 w=1 w=2 l=150000u", "no single w="),
    ("X1 a A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29", "some of ad/as/pd/ps"),
    ("X1 a A Y VNB sky130_fd_pr__nfet_01v8 w=1x l=0.15", "not a number"),
])
def test_a_device_line_it_cannot_complete_is_an_error(line, why):
    with pytest.raises(CheckError, match=why):
        cn.deck_text(f".subckt c A Y\n{line}\n.ends", "cells.spice: .subckt c")
