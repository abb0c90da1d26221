"""slew_derate_from_library read as Liberty defines it: a table's transition time (an input
slew of index_1, a value of rise_transition / fall_transition) times the derate is the time
between the slew thresholds.  Both kits' headers carry 1.0, so the bench is run here on a
copy of the kit's header with derate 0.6 (a fixture, in a temp folder):

- the input ramp the bench applies, measured in ngspice by a `meas` this test adds to the
  bench's own deck (read by this test, not by the bench's reader): its lower-upper
  threshold time is the table slew x 0.6;
- the written output transitions x 0.6 equal the threshold-to-threshold times of an
  independent deck (its own netlist, PWL inputs, `.meas`, the FULL kit library), whose
  inputs' threshold-to-threshold times are index_1 x 0.6; its delays equal cell_rise and
  cell_fall;
- `crell check` passes on the 0.6 library;
- at the kit's own derate 1.0 the inverter's Liberty equals the committed sample.

Dividing where Liberty multiplies (or the reverse) moves a value by 0.6^2 = 0.36 or its
inverse, far outside these bounds; each comparison also asserts that.
"""
from __future__ import annotations

import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from crell.benches import timing
from crell.char import characterise_corners, load_cells, models_line, write_cell_libraries
from crell.checks.check import check
from crell.corner import Corner
from crell.kit import Kit
from crell.liberty.header import kit_header, thresholds
from crell.liberty.read import read_library

from conftest import CASES, JOBS, ROOT

DERATE = 0.6
CORNER = Corner("tt", 1.8, 25.0)
INV = CASES / "crell_inv.spice"
# (input slew index, load index) on the grid: the written value is the table's own, no interpolation
GRID_POINTS = [(0, 0), (2, 6), (4, 3), (7, 1), (9, 7)]
REL, ABS = 0.01, 0.5e-12        # the bench against this fixed-step deck: 1 % or 0.5 ps


@dataclasses.dataclass(frozen=True)
class HeaderCopy(Kit):
    """The kit with its Liberty header taken from a copy (only the header is read from it)."""
    header: Path | None = None

    @property
    def cell_liberty(self) -> Path:
        return self.header


@pytest.fixture(scope="module")
def kit06(kit, tmp_path_factory) -> Kit:
    """The kit with a copy of its Liberty whose header's slew_derate_from_library is 0.6."""
    text, n = re.subn(r"(slew_derate_from_library\s*:\s*)[0-9.eE+-]+", rf"\g<1>{DERATE}",
                      kit.cell_liberty.read_text())
    assert n == 1, "the kit's header has no slew_derate_from_library, or more than one"
    path = tmp_path_factory.mktemp("derate_header") / kit.cell_liberty.name
    path.write_text(text)
    k = HeaderCopy(kit.name, kit.root, kit.corner, header=path)
    assert thresholds(kit_header(k.cell_liberty)).derate == DERATE
    assert thresholds(kit_header(kit.cell_liberty)).derate == 1.0
    return k


@pytest.fixture(scope="module")
def inv06(kit06, tmp_path_factory):
    """crell_inv characterised at 25 C with the 0.6 header: (cell, Liberty path)."""
    cell = load_cells(kit06, [INV])[0]
    got = characterise_corners(kit06, [cell], [CORNER], JOBS)[CORNER]
    out = tmp_path_factory.mktemp("derate_lib")
    (path,) = write_cell_libraries(kit06, got, CORNER, out)
    assert re.search(rf"slew_derate_from_library : {DERATE}\b", path.read_text())
    return cell, path


def _ok(got: float, want: float) -> bool:
    return abs(got - want) <= max(REL * abs(want), ABS)


@pytest.mark.parametrize("want, got, ok", [
    (300e-12, 300e-12 * 1.0099, True), (300e-12, 300e-12 * 1.0101, False),     # relative, above
    (300e-12, 300e-12 * 0.9901, True), (300e-12, 300e-12 * 0.9899, False),     # relative, below
    (20e-12, 20e-12 + 0.49e-12, True), (20e-12, 20e-12 + 0.51e-12, False),     # absolute floor, above
    (20e-12, 20e-12 - 0.49e-12, True), (20e-12, 20e-12 - 0.51e-12, False),     # absolute floor, below
])
def test_the_comparison_gate_at_its_limits(want, got, ok):
    """1 % or 0.5 ps: just inside passes, just past fails, on each side and for each term."""
    assert _ok(got, want) is ok


# ---- the input ramp: measured in the bench's own deck ------------------------------------
def _with_input_meas(deck: str, pin: str, lo: float, hi: float) -> str:
    """The bench's deck with a `meas` of the input's lower-upper threshold time after every
    transient, from the start of the measured edge (the PULSE's delay)."""
    out, edge, td = [], None, None
    for line in deck.splitlines():
        out.append(line)
        m = re.match(r"\* point \d+ (rise|fall) ", line)
        if m:
            edge = m.group(1)
        m = re.match(rf"alter @VIN_{pin}\[pulse\] = \[ \S+ \S+ (\S+) ", line)
        if m:
            td = m.group(1)
        if line.startswith("tran "):
            a, b, d = (lo, hi, "RISE") if edge == "rise" else (hi, lo, "FALL")
            out.append(f"meas tran inslew TRIG v({pin}) VAL={a:.6g} TD={td} {d}=1 "
                       f"TARG v({pin}) VAL={b:.6g} TD={td} {d}=1")
    return "\n".join(out) + "\n"


def test_input_ramp_threshold_time_is_table_slew_times_derate(kit, kit06, tmp_path):
    cell = load_cells(kit06, [INV])[0]
    th = thresholds(kit_header(kit06.cell_liberty))
    arc = timing.arcs(cell)[0]
    slews = [timing.SLEWS[i] for i in (0, 3, 6, 9)]
    t = timing.task(cell, arc, arc.sides[0], CORNER, th, models_line(kit06, [cell]),
                    [(s, timing.LOADS[0]) for s in slews])
    vdd = CORNER.vdd
    lo, hi = th.slew_lower_rise / 100 * vdd, th.slew_upper_rise / 100 * vdd
    assert (th.slew_lower_fall, th.slew_upper_fall) == (th.slew_lower_rise, th.slew_upper_rise)
    deck = tmp_path / "deck.sp"
    deck.write_text(_with_input_meas(t.deck, arc.pin, lo, hi))
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr[-1000:]
    got = {}
    for part in re.split(r"^@edge ", p.stdout, flags=re.M)[1:]:
        k, edge, entry = part.split("\n", 1)[0].split()
        m = re.search(r"^\s*inslew\s*=\s*([-+0-9.eE]+)", part, re.M)
        assert m, f"{deck}: point {k} {edge}: the input measurement failed"
        got[(int(k), edge)] = float(m.group(1))
    assert len(got) == 2 * len(slews)
    for (k, edge), v in sorted(got.items()):
        want = slews[k] * DERATE
        print(f"FIGURE derate {DERATE}: input {edge} at table slew {slews[k] * 1e12:.4g} ps: "
              f"{th.slew_lower_rise:g}-{th.slew_upper_rise:g} % time in ngspice {v * 1e12:.4g} ps "
              f"(table slew x {DERATE}: {want * 1e12:.4g} ps)")
        assert v == pytest.approx(want, rel=1e-3), (k, edge, v, want)
        assert v != pytest.approx(slews[k] / DERATE, rel=0.1)         # dividing would be 1 / 0.36 of it


# ---- the written transitions: against an independent deck --------------------------------
DIRECT = """\
* Direct inverter deck for tests/test_derate.py, written apart from Crell's timing bench:
* one instance per (grid point, input edge), PWL inputs, .meas in the netlist, the FULL kit
* library.  Each input's linear ramp has a {lo:g}-{hi:g} % time of index_1 x {derate:g}.
.control
set num_threads=1
.endc
{models}
.temp {temp:g}
.option reltol=1e-4 gmin=1e-15 method=gear
.include {netlist}
VPWR VPWR 0 {vdd:g}
VPB VPB 0 {vdd:g}
VGND VGND 0 0
VNB VNB 0 0
{instances}
.tran {step:g} {tstop:g} 0 {step:g}
{measures}
.end
"""


def _direct(kit, lib_path, tmp_path):
    """{(slew index, load index, input edge): (delay, output threshold time)} and the tables."""
    lib = read_library(lib_path)
    lc = lib.cells["crell_inv"]
    u = lib.units
    tabs = lc.timing[("A", "negative_unate")]
    i1 = np.asarray(tabs["cell_rise"][0]) * u["time"]
    i2 = np.asarray(tabs["cell_rise"][1]) * u["capacitance"]
    vdd, lo, hi = CORNER.vdd, 0.2, 0.8          # the kit's slew thresholds, 20 and 80 %
    start = 0.1e-9
    inst, meas, runs = [], [], []
    for i, j in GRID_POINTS:
        for edge in ("rise", "fall"):
            n = len(runs)
            runs.append((i, j, edge))
            ramp = i1[i] * DERATE / (hi - lo)        # its 20-80 % time is index_1 x derate
            v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            inst.append(f"X{n} a{n} VGND VNB VPB VPWR y{n} crell_inv\n"
                        f"VA{n} a{n} 0 PWL(0 {v0:g} {start:.6g} {v0:g} {start + ramp:.6g} {v1:g})\n"
                        f"C{n} y{n} 0 {i2[j]:.6g}")
            ie, oe = ("RISE", "FALL") if edge == "rise" else ("FALL", "RISE")
            a, b = (hi, lo) if oe == "FALL" else (lo, hi)
            meas += [f".meas tran d{n} TRIG v(a{n}) VAL={vdd / 2:g} {ie}=1 TARG v(y{n}) VAL={vdd / 2:g} {oe}=1",
                     f".meas tran s{n} TRIG v(y{n}) VAL={a * vdd:g} {oe}=1 TARG v(y{n}) VAL={b * vdd:g} {oe}=1"]
    tstop = start + max(i1) / (hi - lo) + 8e-9          # the slowest ramp, then 8 ns for the heaviest load
    text = DIRECT.format(lo=100 * lo, hi=100 * hi, derate=DERATE, models=kit.full_lib_line(), temp=CORNER.temp,
                         netlist=INV, vdd=vdd, instances="\n".join(inst), step=0.5e-12, tstop=tstop,
                         measures="\n".join(meas))
    deck = tmp_path / "direct.sp"
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr[-1000:]
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^\s*([ds]\d+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    out = {}
    for n, run in enumerate(runs):
        assert f"d{n}" in got and f"s{n}" in got, f"{deck}: run {n} {run}: a measurement failed"
        out[run] = (got[f"d{n}"], got[f"s{n}"])
    return out, {k: np.asarray(v[2]) * u["time"] for k, v in tabs.items()}, i1, i2


def test_written_transition_times_derate_is_measured_time(kit, inv06, tmp_path):
    cell, path = inv06
    direct, tabs, i1, i2 = _direct(kit, path, tmp_path)
    worst = 0.0
    for (i, j, edge), (delay, slew) in sorted(direct.items()):
        out = "fall" if edge == "rise" else "rise"          # crell_inv: negative unate
        written_tr, written_d = tabs[f"{out}_transition"][i, j], tabs[f"cell_{out}"][i, j]
        print(f"FIGURE derate {DERATE}: input slew {i1[i] * 1e12:.4g} ps (table), load {i2[j] * 1e15:.4g} fF, "
              f"output {out}: written {out}_transition {written_tr * 1e12:.4g} ps x {DERATE} = "
              f"{written_tr * DERATE * 1e12:.4g} ps, direct 20-80 % time {slew * 1e12:.4g} ps; "
              f"cell_{out} {written_d * 1e12:.4g} ps, direct {delay * 1e12:.4g} ps")
        assert _ok(written_tr * DERATE, slew), (i, j, edge, written_tr, slew)
        assert _ok(written_d, delay), (i, j, edge, written_d, delay)
        # the other conventions are far outside the bound
        assert not _ok(written_tr / DERATE, slew) and not _ok(written_tr, slew)
        worst = max(worst, abs(written_tr * DERATE - slew) / slew, abs(written_d - delay) / abs(delay))
    print(f"FIGURE derate {DERATE}: {len(direct)} (point, edge) pairs, worst relative difference {worst:.3%}")


def test_checks_pass_on_the_derated_library(kit06, inv06):
    """`crell check` on the 0.6 library (its own reader takes the derate from the file): every
    entry within its bound, delay, slew and max_capacitance included."""
    cell, path = inv06
    rows = check([path], [INV], kit06, workers=JOBS)
    assert rows and all(r.ok for r in rows), [r.line() for r in rows if not r.ok]
    tim = [r for r in rows if r.entry in timing.TABLES]
    worst = max(tim, key=lambda r: r.error / r.limit)
    cap = next(r for r in rows if r.entry == "max_capacitance")
    print(f"FIGURE derate {DERATE}: crell check, {len(tim)} delay/slew values, worst/limit "
          f"{worst.error / worst.limit:.2f} ({worst.entry}); max_capacitance: direct worst transition "
          f"{cap.direct * 1e9:.4g} ns (max_transition {cap.written * 1e9:g} ns)")


# ---- derate 1.0: unchanged --------------------------------------------------------------
def test_derate_one_equals_the_committed_sample(kit, tmp_path):
    """At the kit's own derate 1.0 the inverter's Liberty equals samples/sky130's (written
    before the derate was read as Liberty defines it), table for table."""
    assert thresholds(kit_header(kit.cell_liberty)).derate == 1.0
    cell = load_cells(kit, [INV])[0]
    got = characterise_corners(kit, [cell], [CORNER], JOBS)[CORNER]
    (path,) = write_cell_libraries(kit, got, CORNER, tmp_path)
    a = read_library(path).cells["crell_inv"]
    b = read_library(ROOT / "samples" / "sky130" / path.name).cells["crell_inv"]
    assert set(a.timing) == set(b.timing)
    for key in a.timing:
        for k in timing.TABLES:
            for x, y in zip(a.timing[key][k], b.timing[key][k]):
                assert np.allclose(x, y, rtol=1e-4, atol=0), (key, k)
    assert a.capacitance == pytest.approx(b.capacitance, rel=1e-4)
    for attr in ("max_capacitance", "max_transition"):
        assert float(a.pins[a.output][attr]) == pytest.approx(float(b.pins[b.output][attr]), rel=1e-4)
