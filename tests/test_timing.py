"""NLDM delay and slew: OpenSTA's report_dcalc between grid points against direct transient runs."""
import pytest
from liberty.parser import parse_liberty

from crell.benches.timing import arcs
from crell.checks.timing import ABS, REL, check_timing
from crell.liberty.read import read_library

from conftest import JOBS, TEMPS


def _report(rows, name):
    worst = max(rows, key=lambda r: r.error / r.limit)
    rel = max(r.error / abs(r.spice) for r in rows)
    print(f"\nFIGURE delay/slew {name}: {len(rows)} values at {len(rows) // 4} off-grid points, worst error "
          f"{worst.error * 1e12:.2f} ps = {worst.error / abs(worst.spice):.1%} ({worst.cell} {worst.pin} {worst.table} "
          f"slew {worst.slew * 1e9:.3g} ns load {worst.load * 1e12:.3g} pF), worst/limit {worst.error / worst.limit:.2f}, "
          f"max relative {rel:.1%}; bound {REL:.0%} or {ABS * 1e12:g} ps")


@pytest.mark.parametrize("temp", TEMPS)
def test_dcalc_matches_direct_transient(kit, spine, spine_cells, temp, tmp_path):
    corner, _, libs = spine[temp]
    rows = check_timing(kit, {c.name: c for c in spine_cells}, libs, corner, tmp_path, jobs=JOBS)
    _report(rows, corner.name)
    assert len(rows) == 4 * 7 * sum(len(c.inputs) for c in spine_cells)
    bad = [r for r in rows if not r.ok]
    assert not bad, bad


def test_dcalc_check_catches_a_wrong_table(kit, spine, spine_cells, tmp_path):
    """cell_rise of crell_nand2 scaled by 1.1: the check must fail, on cell_rise only."""
    corner, _, libs = spine[25.0]
    path = next(p for p in libs if p.name.startswith("crell_nand2__"))
    lib = parse_liberty(path.read_text())
    for t in lib.get_group("cell").get_group("pin", "Y").get_groups("timing"):
        tab = t.get_group("cell_rise")
        tab.set_array("values", tab.get_array("values") * 1.1)
    bad = tmp_path / path.name
    bad.write_text(str(lib))
    rows = check_timing(kit, {c.name: c for c in spine_cells}, [bad], corner, tmp_path / "sta", jobs=JOBS)
    failed = {(r.cell, r.table) for r in rows if not r.ok}
    assert failed == {("crell_nand2", "cell_rise")}


@pytest.mark.parametrize("temp", TEMPS)
def test_liberty_timing_groups(spine, spine_cells, temp):
    _, results, libs = spine[temp]
    for cell, path in zip(spine_cells, libs):
        lc = read_library(path).cells[cell.name]
        assert set(lc.timing) == set(cell.inputs)
        assert set(lc.capacitance) == set(cell.inputs)
        for arc in arcs(cell):
            tabs = lc.timing[arc.pin]
            assert set(tabs) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
            for i1, i2, v in tabs.values():
                assert v.shape == (len(i1), len(i2)) and (v[:, -1] > v[:, 0]).all()   # slower with load
        # a 1x cell's input is a couple of fF (the kit's inv_1: 2.3 fF)
        assert all(1e-3 < c < 5e-3 for c in lc.capacitance.values()), lc.capacitance
    text = libs[0].read_text()
    assert "timing_sense : negative_unate" in libs[[c.name for c in spine_cells].index("crell_inv")].read_text()
    assert "timing_sense : positive_unate" in libs[[c.name for c in spine_cells].index("crell_buf")].read_text()
    assert "related_power_pin" in text and 'pg_type : primary_power' in text
