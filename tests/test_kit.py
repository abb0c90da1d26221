"""The trimmed model library gives the numbers of the full kit library, on the spine cells."""
import os
from dataclasses import astuple
from pathlib import Path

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


def same_leakage(trimmed: float, full: float) -> bool:
    """The trimmed model file's leakage against the full library's: within 1e-6 relative."""
    return abs(trimmed - full) < 1e-6 * abs(full)


@pytest.mark.parametrize("a, ok", [(1 + 0.99e-6, True), (1 - 0.99e-6, True), (1 + 1.01e-6, False),
                                   (1 - 1.01e-6, False), (float("nan"), False)])
def test_the_trimmed_library_gate_just_inside_and_past(a, ok):
    assert same_leakage(a * 2e-9, 2e-9) == ok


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
            assert same_leakage(t[st].power, f[st].power), (cell.name, st, t[st].power, f[st].power)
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


def _one_line(e) -> str:
    msg = str(e.value)
    assert "\n" not in msg, msg
    return msg


def test_unknown_kit_is_named(kit):
    """A kit asked for by a name Crell does not know, here the made-up `nokit`: one line
    naming it, where it looked and what Crell supports."""
    root = os.environ["PDK_ROOT"]
    with pytest.raises(NoKit) as e:
        find_kit("nokit")
    assert _one_line(e) == f"kit nokit: not on this machine (PDK_ROOT={root}; Crell supports sky130A)"


def test_later_kit_is_not_supported_in_this_release(kit):
    """ihp-sg13g2 is under $PDK_ROOT on this machine, but this release does not support it."""
    assert (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2").is_dir()
    with pytest.raises(NoKit) as e:
        find_kit("ihp-sg13g2")
    assert _one_line(e) == "kit ihp-sg13g2: not supported in this release (Crell supports sky130A)"


def test_default_kit_is_sky130a(kit):
    assert find_kit() == find_kit("sky130A") == kit and kit.name == "sky130A"


def test_pdk_root_unset_is_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for name in ("sky130A", "nokit"):
        with pytest.raises(NoKit) as e:
            find_kit(name)
        assert _one_line(e) == f"kit {name}: not on this machine (PDK_ROOT is not set; Crell supports sky130A)"


def test_kit_missing_under_pdk_root_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit) as e:
        find_kit()
    assert _one_line(e).startswith(f"kit sky130A: not on this machine ({tmp_path}/sky130A/libs.tech/")
