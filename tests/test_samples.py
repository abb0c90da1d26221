"""The committed samples/sky130 Liberty equals what fresh ngspice runs give (regenerated, not trusted)."""
import numpy as np
import pytest

from crell.liberty.read import read_library

from conftest import ROOT, TEMPS

SAMPLES = ROOT / "samples" / "sky130"
REL = 1e-4      # same kit, same ngspice: only the last printed digit may move


@pytest.mark.parametrize("temp", TEMPS)
def test_samples_equal_fresh_runs(spine, temp):
    corner, _, libs = spine[temp]
    assert sorted(p.name for p in SAMPLES.glob(f"*__{corner.name}.lib")) == sorted(p.name for p in libs)
    _same(libs, SAMPLES)


def test_family_samples_equal_fresh_runs(family):
    """samples/sky130/family: one non-reference order per function and flavour at 25 C; CI's
    family sample (one flavour per function, in turn) is compared with its 7."""
    corner, _, libs = family[25.0]
    committed = sorted(p.name for p in (SAMPLES / "family").glob("*.lib"))
    assert len(committed) == 14
    fresh = [p for p in libs if p.name in committed]
    assert len(fresh) == len(libs) == 7
    assert not any("(reference" in (ROOT / "tests" / "cases" / "orders" / f"{p.name.split('__')[0]}.spice")
                   .read_text().splitlines()[0] for p in fresh)
    _same(fresh, SAMPLES / "family")


def _same(libs, folder):
    for fresh in libs:
        a, b = read_library(fresh).cells, read_library(folder / fresh.name).cells
        for name in a:
            x, y = a[name], b[name]
            assert x.function == y.function
            assert [w for w, _ in x.leakage] == [w for w, _ in y.leakage]
            assert np.allclose([v for _, v in x.leakage], [v for _, v in y.leakage], rtol=REL, atol=0), name
            assert x.capacitance == pytest.approx(y.capacitance, rel=REL)
            assert set(x.timing) == set(y.timing), name
            for key in x.timing:
                for t in x.timing[key]:
                    for u, v in zip(x.timing[key][t], y.timing[key][t]):
                        assert np.allclose(u, v, rtol=REL, atol=0), (name, key, t)
            for attr in ("max_capacitance", "max_transition"):
                assert float(x.pins[x.output][attr]) == pytest.approx(float(y.pins[y.output][attr]), rel=REL)


def test_samples_hold_no_kit_cell():
    for p in SAMPLES.rglob("*.lib"):
        assert "sky130_fd_sc_hd__" not in p.read_text().split("cell (", 1)[1]
