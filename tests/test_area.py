"""Liberty `area` (crell.liberty.area): the kit's cells from the kit's LEF SIZE, equal to the
kit's own Liberty; a LEF that cannot be read, or a MACRO without a readable SIZE, fails naming
file and line; Crell's own cells by the active-area estimate, counting m."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from crell.char import write_cell_libraries
from crell.corner import Corner
from crell.errors import CrellError
from crell.kit import Kit
from crell.liberty import area as A
from crell.liberty.header import kit_header
from crell.liberty.write import CellResult, library
from crell.netlist.parse import read_cell
from crell.reports.kit_compare import cell_group_text

from conftest import CASES

HD = "sky130_fd_sc_hd__"
CORNER = Corner("tt", 1.8, 25.0)


def _kit_liberty_area(kit, name: str) -> float:
    """The cell's `area` in the kit's own Liberty (the tt 25 C file), the reference."""
    lib = parse_liberty("library (x) {\n" + cell_group_text(kit.cell_liberty, name) + "\n}\n")
    return float(lib.get_group("cell", name)["area"])


def _written_area(kit, cell, lef: Path) -> float:
    """The area the Liberty writer puts on `cell` (no timing arcs)."""
    r = CellResult(cell, "", {st: 1e-12 for st in ("00", "01", "10", "11")})
    lib = library("x", kit_header(kit.cell_liberty), CORNER, [r], lef)
    return float(lib.get_groups("cell")[0]["area"])


@pytest.mark.parametrize("name", ["nand2_1", "nand2_4"])
def test_kit_cell_area_is_the_lef_size_and_the_kit_liberty_area(kit, name):
    """The written area of the kit's nand2_1 and nand2_4 (read from its SPICE netlist) equals
    the kit's own Liberty `area`, and W x H of its LEF SIZE; the device estimate does not."""
    cell = read_cell(kit.cell_spice, HD + name, kit.devices())
    want = _kit_liberty_area(kit, HD + name)
    w, h = A.macro_sizes(kit.cell_lef)[HD + name]
    assert w * h == pytest.approx(want, rel=1e-12)
    assert _written_area(kit, cell, kit.cell_lef) == pytest.approx(want, rel=1e-12)
    assert A.estimate(cell) != pytest.approx(want, rel=1e-2)     # the LEF, not the estimate, is written


def test_two_kit_cells_areas_differ_as_their_sizes(kit):
    """nand2_4 is 3x nand2_1 wide at the same height: its area 3x (written in either order)."""
    sizes = A.macro_sizes(kit.cell_lef)
    c1 = read_cell(kit.cell_spice, HD + "nand2_1", kit.devices())
    c4 = read_cell(kit.cell_spice, HD + "nand2_4", kit.devices())
    assert sizes[HD + "nand2_4"][1] == sizes[HD + "nand2_1"][1]
    assert A.area(c4, sizes) == pytest.approx(3 * A.area(c1, sizes), rel=1e-12)


GOOD = """VERSION 5.7 ;
MACRO fix_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END fix_a
MACRO fix_b
  SIZE 0.460 BY 2.720 ;
END fix_b
END LIBRARY
"""


def test_good_lef_fixture_reads(tmp_path):
    """The fixture the garbled cases below start from reads: the faults are what fails."""
    lef = tmp_path / "good.lef"
    lef.write_text(GOOD)
    assert A.macro_sizes(lef) == {"fix_a": (1.38, 2.72), "fix_b": (0.46, 2.72)}


@pytest.mark.parametrize("old, new, line, why", [
    ("  SIZE 1.380 BY 2.720 ;\n", "", 2, "MACRO fix_a has no SIZE"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY ;", 5, "SIZE of MACRO fix_a is not 'SIZE <W> BY <H> ;'"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 X 2.720 ;", 5, "SIZE of MACRO fix_a is not"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1.38O BY 2.720 ;", 5, "SIZE of MACRO fix_a is not"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY 2.720", 5, "SIZE of MACRO fix_a is not"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 0 BY 2.720 ;", 5, "SIZE of MACRO fix_a is 0 BY 2.72: not a positive area"),
    ("SIZE 0.460 BY 2.720 ;", "SIZE 0.460 BY -2.720 ;", 11, "SIZE of MACRO fix_b is 0.46 BY -2.72: not a positive"),
    ("  PIN A\n", "  SIZE 1 BY 1 ;\n  PIN A\n", 6, "MACRO fix_a has a second SIZE"),
    ("END fix_a\n", "", 2, "MACRO fix_a has no END before line"),
    ("END fix_b\n", "", 10, "MACRO fix_b has no END"),
    ("MACRO fix_b\n", "MACRO fix_a\n", 10, "MACRO fix_a named twice"),
    ("MACRO fix_b\n", "MACRO fix_b extra\n", 10, "not 'MACRO <name>'"),
])
def test_garbled_lef_fails_naming_the_line(tmp_path, old, new, line, why):
    """One fault planted in the fixture: one error naming the file and the line."""
    assert GOOD.count(old) == 1
    lef = tmp_path / "garbled.lef"
    lef.write_text(GOOD.replace(old, new))
    with pytest.raises(CrellError, match=rf"^{re.escape(str(lef))}:{line}: {why}"):
        A.macro_sizes(lef)


def test_unreadable_lef_fails_naming_the_file(tmp_path):
    """A LEF missing, a folder, or not text: an error naming the file (and the line of the byte)."""
    with pytest.raises(CrellError, match=rf"^{tmp_path / 'none.lef'}: cannot read the kit's LEF"):
        A.macro_sizes(tmp_path / "none.lef")
    with pytest.raises(CrellError, match=rf"^{tmp_path}: cannot read the LEF"):
        A.macro_sizes(tmp_path)
    lef = tmp_path / "bytes.lef"
    lef.write_bytes(GOOD.encode().replace(b"fix_b\n  SIZE", b"fix_b\n\xff SIZE"))
    with pytest.raises(CrellError, match=rf"^{lef}:11: not a text LEF \(byte 0xff"):
        A.macro_sizes(lef)


@dataclasses.dataclass(frozen=True)
class LefCopy(Kit):
    """The kit with its LEF taken from elsewhere."""
    lef: Path | None = None

    @property
    def cell_lef(self) -> Path:
        return self.lef


def test_garbled_lef_writes_no_liberty(kit, tmp_path):
    """`crell char`'s writer with a garbled LEF: the error names the LEF's line; no Liberty written."""
    lef = tmp_path / "garbled.lef"
    lef.write_text(GOOD.replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY ;"))
    cell = read_cell(CASES / "crell_nand2.spice")
    r = CellResult(cell, "!(A&B)", {st: 1e-12 for st in ("00", "01", "10", "11")})
    out = tmp_path / "out"
    with pytest.raises(CrellError, match=rf"^{lef}:5: SIZE of MACRO fix_a"):
        write_cell_libraries(LefCopy(kit.name, kit.root, kit.corner, lef=lef), [r], CORNER, out)
    assert not out.exists() or not any(out.iterdir())


def _netlist(tmp_path, name: str, nfets: list[str]) -> Path:
    """A Crell inverter (no LEF MACRO) whose pull-down is the `nfets` lines."""
    path = tmp_path / f"{name}.spice"
    path.write_text(f".subckt {name} A VGND VNB VPB VPWR Y\n" + "\n".join(nfets) +
                    "\nXMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                    f".ends {name}\n")
    return path


def test_crell_cell_area_counts_m(kit, tmp_path):
    """A Crell cell (no LEF MACRO): a device of m=2 adds what two parallel devices add, twice
    one device's W x (L + 2 DIFF_LEN); the LEF's sizes leave it alone."""
    nf = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    one = read_cell(_netlist(tmp_path, "crell_one", [f"XMN Y A VGND VNB {nf}"]), None, kit.devices())
    m2 = read_cell(_netlist(tmp_path, "crell_m2", [f"XMN Y A VGND VNB {nf} m=2"]), None, kit.devices())
    two = read_cell(_netlist(tmp_path, "crell_two", [f"XMN Y A VGND VNB {nf}", f"XMN2 Y A VGND VNB {nf}"]),
                    None, kit.devices())
    sizes = A.macro_sizes(kit.cell_lef)
    assert not {"crell_one", "crell_m2", "crell_two"} & set(sizes)
    nfet = 0.65 * (0.15 + 2 * A.DIFF_LEN)
    assert A.area(m2, sizes) == pytest.approx(A.area(two, sizes), rel=1e-12)
    assert A.area(m2, sizes) - A.area(one, sizes) == pytest.approx(nfet, rel=1e-12)
    assert A.area(one, sizes) == pytest.approx(nfet + 1.0 * (0.15 + 2 * A.DIFF_LEN), rel=1e-12)
    assert _written_area(kit, m2, kit.cell_lef) == round(A.area(two, sizes), 4)
