"""Leakage per input state: the bench's reader and its failures, and OpenSTA against the Liberty.
The Liberty against direct runs is `crell check` (tests/test_check.py)."""
import numpy as np
import pytest

from crell.benches import leakage, ngspice
from crell.benches.leakage import SIDES_ABS_PER_DEVICE, SIDES_REL, fingers, leakage_deck, parse_states
from crell.errors import CrellError
from crell.liberty.read import read_library
from crell.sta.driver import leakage_per_state, read_libs
from crell.states.states import parse_when

from conftest import CASES, TEMPS


REPORT_POWER_REL = 1e-5     # OpenSTA's report_power against the Liberty it reads: what it reads, printed


def report_power_within(worst: float) -> bool:
    """The gate: the worst relative difference below REPORT_POWER_REL (not a number fails)."""
    return worst < REPORT_POWER_REL


def opensta_against_liberty(libs, cells: dict, work) -> tuple[int, float]:
    """OpenSTA's report_power per state (set_case_analysis on every input) against every
    leakage_power of `libs`: (states, worst relative difference)."""
    want = {}
    for path in libs:
        lib = read_library(path)
        for name, lc in lib.cells.items():
            for w, v in lc.leakage:
                assert np.isfinite(v) and v > 0, f"{path}: {name} when {w}: leakage_power {v} not a measured leakage"
                want[(name, parse_when(cells[name].inputs, w))] = v * lib.units["leakage_power"]
            # cell_leakage_power is the mean over the states
            assert lc.cell_leakage_power == pytest.approx(np.mean([v for _, v in lc.leakage]), rel=1e-5)
    got = leakage_per_state(libs, [(cells[n], st) for n, st in want], work)
    errs = [abs(got[k] - want[k]) / abs(want[k]) for k in want]
    return len(want), (max(errs) if np.isfinite(errs).all() else float("nan"))     # max() would pass over a NaN


@pytest.mark.parametrize("temp", TEMPS)
def test_opensta_leakage_per_state_equals_liberty(spine, spine_cells, temp, tmp_path):
    _, _, libs = spine[temp]
    read_libs(libs, tmp_path / "read")       # any Warning/Error line raises
    n, worst = opensta_against_liberty(libs, {c.name: c for c in spine_cells}, tmp_path / "power")
    print(f"\nFIGURE OpenSTA report_power vs Liberty at {temp:g} C: {n} states, worst {worst:.1e}")
    assert report_power_within(worst)


def test_bench_errors_name_cell_and_state(spine_cells):
    from crell.corner import Corner
    nand = next(c for c in spine_cells if c.name == "crell_nand2")
    corner = Corner("tt", 1.8, 25.0)
    ok = "i(vvpwr) = -1e-12\ni(vvpb) = 0\ni(vvgnd) = 1e-12\ni(vvnb) = 0\nv(y) = {v}\n"
    out = "".join(f"@state {s}\n" + ok.format(v=0.0 if s == "11" else 1.8) for s in ("00", "01", "10"))
    with pytest.raises(CrellError, match=r"crell_nand2 state A=1 B=1 .*never reached"):
        parse_states(nand, corner, out, "leakage", "deck.sp")
    out2 = out + "@state 11\ndoAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
    with pytest.raises(CrellError, match=r"crell_nand2 state A=1 B=1 .*did not converge"):
        parse_states(nand, corner, out2, "leakage", "deck.sp")
    out3 = out + "@state 11\n" + ok.format(v=0.9)
    with pytest.raises(CrellError, match=r"crell_nand2 state A=1 B=1 .*not a full logic 0"):
        parse_states(nand, corner, out3, "leakage", "deck.sp")


@pytest.mark.parametrize("temp", TEMPS)
def test_the_kits_nand2_4_passes_the_sides_floor(kit, temp):
    """The kit's nand2_4 as its SPICE netlist ships it (16 fingers): every state through the
    bench, each within its per-finger limit; printed: the worst gap against its limit."""
    from crell.char import models_line
    from crell.corner import Corner
    from crell.netlist.parse import read_cell
    cell = read_cell(kit.cell_spice, "sky130_fd_sc_hd__nand2_4", kit.devices())
    corner = Corner("tt", 1.8, temp)
    assert fingers(cell) == 16
    got = leakage.measure_leakage(cell, corner, models_line(kit, [cell]))
    assert sorted(got) == ["00", "01", "10", "11"]
    gaps = {st: (abs(x.power_supply - x.power), leakage.sides_limit(x.power, x.power_supply, corner.vdd, cell))
            for st, x in got.items()}
    assert all(g <= lim for g, lim in gaps.values()), gaps
    st, (g, lim) = max(gaps.items(), key=lambda kv: kv[1][0])
    print(f"\nFIGURE sides gap of the kit's nand2_4 at {temp:g} C: worst {g:.3g} W (state {st}), limit {lim:.3g} W")


def _nand2_deck(kit, spine_cells, optran):
    """The real bench deck for the spine NAND2 at 25 C, its NO_OPTRAN line replaced by `optran`."""
    from crell.char import models_line
    from crell.corner import Corner
    nand = next(c for c in spine_cells if c.name == "crell_nand2")
    corner = Corner("tt", 1.8, 25.0)
    deck = leakage_deck(nand, corner, models_line(kit, [nand]))
    assert f"\n{ngspice.NO_OPTRAN}\n" in deck
    return nand, corner, deck.replace(ngspice.NO_OPTRAN, optran)


@pytest.mark.parametrize("optran, why", [
    # the fallback forced on (no direct, gmin or source stepping): ngspice 45 reports a charging
    # transient (~1e-7 A) as the operating point, saying so only on stderr
    ("optran 0 0 0 100n 10u 0", r"Transient op"),
    # every op method and the fallback off: the op fails, no values, exit 1
    ("optran 0 0 0 0 10u 0", r"did not converge \((Error|could not be simulated)")])
def test_failed_operating_point_is_rejected(kit, spine_cells, monkeypatch, optran, why):
    """The bench rejects the first state, naming the cell and state; the run is kept under
    failed/ and never served from the cache."""
    nand, corner, deck = _nand2_deck(kit, spine_cells, optran)
    r = ngspice.run(deck, "nand2 forced op failure", check=False)
    with pytest.raises(CrellError, match=rf"crell_nand2 state A=0 B=0 \(leakage tt, deck .*\): .*{why}"):
        parse_states(nand, corner, r.out, "leakage tt", r.deck)
    monkeypatch.setattr(leakage, "leakage_deck", lambda *a: deck)
    with pytest.raises(ngspice.NgspiceError, match=rf"crell_nand2 state A=0 B=0 .*{why}.*deck .*failed"):
        leakage.measure_leakage(nand, corner, "unused")
    assert not ngspice.deck_path(deck).exists()
    assert (ngspice.deck_path(deck).parents[2] / "failed" / ngspice.deck_path(deck).parent.name / "deck.sp").exists()


@pytest.mark.parametrize("i_supply", [1e-10, 1e-15])
def test_supply_and_ground_sides_must_agree(spine_cells, i_supply):
    """Ground side off by just beyond / just inside the gate: 1e-3 relative at 1e-10 A, the
    floor (2.2e-16 A per device finger: 8.8e-16 A for the NAND2's 4) at 1e-15 A.  Both
    directions, both sides of each limit."""
    from crell.corner import Corner
    nand = next(c for c in spine_cells if c.name == "crell_nand2")
    corner = Corner("tt", 1.8, 25.0)
    assert (SIDES_REL, SIDES_ABS_PER_DEVICE, fingers(nand)) == (1e-3, 2.2e-16, 4)
    gate = 1e-3 * i_supply if i_supply == 1e-10 else 4 * 2.2e-16     # A: relative, then the floor governs

    def out(i_gnd_01):
        blk = "@state {s}\ni(vvpwr) = {p!r}\ni(vvpb) = 0\ni(vvgnd) = {g!r}\ni(vvnb) = 0\nv(y) = {v}\n"
        return "".join(blk.format(s=s, p=-i_supply, g=i_gnd_01 if s == "01" else i_supply,
                                  v=0.0 if s == "11" else 1.8) for s in ("00", "01", "10", "11"))

    for sign in (1, -1):
        # relative gate is of the larger side; 0.99 x keeps inside whichever side is larger
        inside = i_supply + sign * 0.99 * gate
        got = parse_states(nand, corner, out(inside), "leakage tt", "deck.sp")
        assert got["01"].power == pytest.approx(1.8 * inside, rel=1e-12)            # the ground side is written
        assert got["01"].power_supply == pytest.approx(1.8 * i_supply, rel=1e-12)
        with pytest.raises(CrellError, match=r"crell_nand2 state A=0 B=1 \(leakage tt, deck deck.sp\): supply side "
                                             r"\S+ W and ground side \S+ W disagree"):
            parse_states(nand, corner, out(i_supply + sign * 1.01 * gate * (1 + 1e-3)), "leakage tt", "deck.sp")


def test_the_floor_measurement_runs_and_reads_only_supply_currents(kit):
    """`python -m crell.benches.sides_floor`: the kit's inv_1 at 25 C, its gap per finger within
    the floor set from it; a state without its currents or with a failure is an error."""
    from crell.benches import sides_floor
    name, temp, n, st, gap = sides_floor.measure((kit.cell_spice, "sky130_fd_sc_hd__inv_1", 25.0))
    assert (name, n) == ("sky130_fd_sc_hd__inv_1", 2) and st in ("0", "1")
    assert 0 <= gap / n <= leakage.SIDES_ABS_PER_DEVICE
    good = "@state 0\ni(vvpwr) = -1e-12\ni(vvpb) = 0\ni(vvgnd) = 1e-12\ni(vvnb) = 0\n"
    assert sides_floor.gaps(good, 1.8, "w") == {"0": 0.0}
    for bad in (good.replace("i(vvnb) = 0\n", ""), good + "Error: no convergence\n", ""):
        with pytest.raises(CrellError):
            sides_floor.gaps(bad, 1.8, "w")


def test_ngspice_stopping_before_any_state_is_named_as_such(kit, tmp_path, monkeypatch):
    """A model file ngspice cannot take (a formula it refuses): ngspice stops, or fails, before
    the first state; the error gives its exit status or its own line, never "ngspice never
    reached this state"."""
    from crell.benches.leakage import measure_leakage_run
    from crell.benches.ngspice import NgspiceError
    from crell.corner import Corner
    from crell.netlist.parse import read_cell
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path))
    cell = read_cell(CASES / "crell_inv.spice", "crell_inv", kit.devices())
    bad = tmp_path / "bad_models.spice"
    bad.write_text(".param broken = {1 / }\n")
    with pytest.raises(NgspiceError) as e:
        measure_leakage_run(cell, Corner("tt", 1.8, 25.0), f".include {bad}")
    msg = str(e.value)
    assert msg.startswith("crell_inv leakage tt_025C_1v80: ngspice ") and "never reached" not in msg, msg
    assert ("exited" in msg or "before the first state" in msg) and "deck " in msg, msg
