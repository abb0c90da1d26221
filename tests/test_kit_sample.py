"""CI's kit sample: six of the kit's cells, from its SPICE netlist as it ships, through `crell
char` at 25 C and `crell check` (every entry within its bound), and two from its CDL.  The
sample holds nand2_4 (16 fingers; m=4 in the CDL: its load axis runs past 0.15 pF to its own
max_capacitance) and cells with `#` nodes (nand2_4's a_27_47#, nand3_1's, a21oi_1's)."""
import re
import subprocess
import sys

import numpy as np
import pytest

from crell.liberty.header import kit_header, units
from crell.liberty.read import read_library
from crell.sta.driver import read_libs

from conftest import JOBS

HD = "sky130_fd_sc_hd__"
SPICE_SAMPLE = ("inv_1", "nand2_4", "nand3_1", "nor2_1", "a21oi_1", "o21ai_0")
CDL_SAMPLE = ("nand2_4", "a21oi_1")


def _files(kit):
    ref = kit.root / "libs.ref" / "sky130_fd_sc_hd"
    return {"spice": ref / "spice" / "sky130_fd_sc_hd.spice", "cdl": ref / "cdl" / "sky130_fd_sc_hd.cdl"}


def _crell(*args):
    return subprocess.run([sys.executable, "-m", "crell.cli", *map(str, args)], capture_output=True, text=True)


@pytest.fixture(scope="module", params=["spice", "cdl"])
def written(request, kit, tmp_path_factory):
    """(netlist, [Liberty]) of the sample characterised from one of the kit's files."""
    kind = request.param
    names = SPICE_SAMPLE if kind == "spice" else CDL_SAMPLE
    out = tmp_path_factory.mktemp(f"kit_{kind}")
    cells = [a for n in names for a in ("--cell", HD + n)]
    p = _crell("char", _files(kit)[kind], *cells, "--temp", "25", "-j", JOBS, "--out", out)
    assert p.returncode == 0, p.stderr[-3000:]
    libs = sorted((out / "liberty").glob("*.lib"))     # each released after crell char's own check
    assert sorted(x.name.split("__tt_")[0] for x in libs) == sorted(HD + n for n in names)
    return _files(kit)[kind], libs


def test_sample_checked_entry_by_entry(written):
    """`crell check` with its own decks: every leakage, delay, slew and limit entry of every
    cell within its bound."""
    netlist, libs = written
    p = _crell("check", *libs, "--netlist", netlist, "-j", JOBS)
    last = p.stderr.strip().splitlines()[-1]
    print(f"\nFIGURE kit sample ({netlist.suffix}): {last}")
    m = re.match(r"crell: (\d+) of (\d+) entries within their bounds$", last)
    assert p.returncode == 0 and m and m.group(1) == m.group(2) and int(m.group(2)) > 0, p.stderr[-3000:]


def test_load_axis_ends_past_max_capacitance(kit, written):
    """Every cell's max_capacitance lies inside its own load axis, where the worst written
    transition reaches the kit's default_max_transition; nand2_4's axis runs past 0.15 pF."""
    _, libs = written
    header = kit_header(kit.cell_liberty)
    mt = float(header["default_max_transition"]) * units(header)["time"]
    for path in libs:
        lib = read_library(path)
        u = lib.units
        (name, cell), = lib.cells.items()
        mc = float(cell.pins[cell.output]["max_capacitance"]) * u["capacitance"]
        tabs = [t for g in cell.timing.values() for k, t in g.items() if k.endswith("_transition")]
        top = max(i2[-1] for _, i2, _ in tabs) * u["capacitance"]
        worst_top = max(v[:, -1].max() for _, _, v in tabs) * u["time"]
        assert mc < top and worst_top >= mt, (name, mc, top, worst_top)
        if name.endswith("nand2_4"):
            assert top > 0.15e-12 and mc > 0.3e-12, (mc, top)
        print(f"FIGURE kit sample {name}: max_capacitance {mc * 1e12:.4g} pF, axis to {top * 1e12:.4g} pF")


def test_opensta_reads_the_sample(written):
    _, libs = written
    read_libs(libs)     # fails on any warning
