"""The trimmed model library gives the numbers of the full kit library, on the spine cells."""
from dataclasses import astuple

import pytest

from crell.benches import timing
from crell.benches.leakage import measure_leakage
from crell.benches.ngspice import pool_map
from crell.char import models_line
from crell.corner import Corner
from crell.kit import NoKit, find_kit
from crell.liberty.header import kit_header, thresholds

from conftest import JOBS


def _leak(task):
    cell, corner, models = task
    return measure_leakage(cell, corner, models)


@pytest.mark.parametrize("temp", [25.0, 125.0])
def test_trimmed_library_leakage_equals_full(kit, spine_cells, temp):
    corner = Corner("tt", 1.8, temp)
    trimmed, full = models_line(kit, spine_cells), models_line(kit, spine_cells, full=True)
    assert "sky130.lib.spice" in full and "sky130.lib.spice" not in trimmed
    got = pool_map(_leak, [(c, corner, m) for m in (trimmed, full) for c in spine_cells], JOBS)
    n = len(spine_cells)
    worst = 0.0
    for cell, t, f in zip(spine_cells, got[:n], got[n:]):
        for st in t:
            rel = abs(t[st].power - f[st].power) / abs(f[st].power)
            worst = max(worst, rel)
            assert rel < 1e-6, (cell.name, st, t[st].power, f[st].power)
    print(f"FIGURE trimmed vs full library, leakage at {temp:g} C: worst relative difference {worst:.2e}")


def test_trimmed_library_timing_equals_full(kit, spine_cells):
    corner = Corner("tt", 1.8, 25.0)
    th = thresholds(kit_header(kit.cell_liberty))
    tasks = []
    for cell in spine_cells:
        arc = timing.arcs(cell)[0]
        for m in (models_line(kit, spine_cells), models_line(kit, spine_cells, full=True)):
            tasks.append(timing.task(cell, arc, arc.sides[0], corner, th, m, [(0.1e-9, 0.01e-12), (1e-9, 0.1e-12)]))
    meas = pool_map(timing.measure, tasks, JOBS)
    for t, (a, _), (b, _) in zip(tasks[::2], meas[::2], meas[1::2]):
        for pa, pb in zip(a, b):
            assert astuple(pa) == pytest.approx(astuple(pb), rel=1e-6), t.label


def test_trimmed_library_holds_only_used_devices(kit, spine_cells):
    text = open(models_line(kit, spine_cells).split()[1]).read()
    assert ".subckt  sky130_fd_pr__nfet_01v8 " in text and ".subckt  sky130_fd_pr__pfet_01v8 " in text
    assert ".subckt  sky130_fd_pr__pfet_01v8_hvt " not in text
    assert len(text) < 0.5 * kit.models_fet.stat().st_size


def test_missing_kit_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match="nokit"):
        find_kit()
