"""The check's model lines (crell.checks.models): the kit section's FET files instead of the
whole `.lib` section.  A deck built both ways, same text otherwise, prints the same numbers
(the spine samples, a family order, a kit cell with a special_ FET, which needs the corner
file); garbled input is a one-line error naming it; `crell check` on the spine samples gives
the values recorded with the whole library (tests/cases/check_today.json) within 0.1 %."""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crell.checks import check, direct, models
from crell.checks.liberty import CellView, CheckError, LibView

from conftest import CASES, JOBS, ROOT

SAMPLES = ROOT / "samples" / "sky130"
SPINE = [SAMPLES / f"crell_{c}__tt_{t}C_1v80.lib" for c in ("inv", "nand2", "xor2", "oai21_t1") for t in ("025", "125")]
FAMILY = SAMPLES / "family" / "crell_aoi21_nACB_pBCA__tt_025C_1v80.lib"
NETS = sorted(CASES.glob("crell_*.spice"))
TODAY = CASES / "check_today.json"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
MUX = "sky130_fd_sc_hd__mux4_2"         # a combinational kit cell with special_nfet_01v8 devices
FET = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")
VALUE = re.compile(r"^\s*i\([\w.]+\)\s*=\s*\S+\s*$", re.I)
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _same_printed(a: str, b: str) -> bool:
    """Equal text, or every number equal to its last printed digit (and every word equal)."""
    if a == b:
        return True
    wa, wb = a.split(), b.split()
    if len(wa) != len(wb):
        return False
    for x, y in zip(wa, wb):
        if x == y:
            continue
        if not (NUM.match(x) and NUM.match(y)):
            return False
        mant = NUM.match(x)
        digits = len(mant.group(1).split(".")[1]) if "." in mant.group(1) else 0
        exp = int(mant.group(2)[1:]) if mant.group(2) else 0
        if abs(float(x) - float(y)) > 10.0 ** (exp - digits) * (1 + 1e-9):
            return False
    return True


def _printed(out: str, data: dict[str, str]) -> dict[str, str]:
    """What a run prints: each leakage state's `i(...) = value` lines, each point's waveform
    file (ngspice's progress lines, `Reference value : ...`, come and go with the wall clock)."""
    leak = {f"leak {k}": "\n".join(ln for ln in v if VALUE.match(ln)) for k, v in direct.blocks(out, "leak").items()}
    assert all(leak.values()), "a leakage state printed no value"
    return {**leak, **data}


def _both(pairs: list[tuple[str, str, str]]) -> list[tuple[str, dict, dict]]:
    """(label, whole library's printed, FET files' printed) for each (label, whole text, FET text)."""
    with ThreadPoolExecutor(max(JOBS, 2)) as pool:
        runs = [(label, pool.submit(direct.run, a, f"{label} (whole .lib)"), pool.submit(direct.run, b, f"{label} (FET files)"))
                for label, a, b in pairs]
        return [(label, _printed(*fa.result()[:2]), _printed(*fb.result()[:2])) for label, fa, fb in runs]


def _differs(label: str, whole: dict, fet: dict) -> list[str]:
    if whole.keys() != fet.keys() or not whole:
        return [f"{label}: printed {sorted(whole)} with the whole .lib, {sorted(fet)} with the FET files"]
    return [f"{label}: {k} differs" for k in whole if not _same_printed(whole[k], fet[k])]


# ---- the lines ---------------------------------------------------------------------------
def test_spine_devices_take_the_fet_files_alone(kit):
    """Crell's cells use nfet_01v8 and pfet_01v8(_hvt): the section's .param lines, in order, and
    its five FET files, by absolute path; no other file, no .lib call."""
    devices = models.deck_devices(direct.subckt_text(n, n.stem) for n in NETS)
    assert devices and all(d.startswith("sky130_fd_pr__") and "special" not in d for d in devices), devices
    text = models.fet_models(kit.full_lib, "tt", devices)
    lines = text.splitlines()
    assert [ln for ln in lines if ln.startswith(".param")] == [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
        ".param mismatch_factor=1"]
    inc = [Path(ln.split()[1]) for ln in lines if ln.startswith(".include")]
    assert [p.stem for p in inc] == list(FET) and all(p.is_absolute() and p.is_file() for p in inc)
    assert len(lines) == 10 and ".lib" not in text
    print(f"\nFIGURE check model lines: {len(lines)} ({', '.join(p.name for p in inc)})")


def test_deck_devices_read_the_device_lines():
    """M and X lines (continued by '+'), the model before the first name=value; a subcircuit the
    texts define is no device."""
    text = (".subckt c A Y VGND VPWR\nM1 Y A VGND VGND nshort w=1 l=0.15\nXP Y A VPWR VPWR\n+ sky130_fd_pr__pfet_01v8 "
            "w=1\nXI A Y inner\nR1 A Y 1k\n.ends c\n.subckt inner A Y\nX2 A Y 0 0 sky130_fd_pr__NFET_01v8\n.ends inner")
    assert models.deck_devices([text]) == {"nshort", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"}


# ---- the same numbers both ways --------------------------------------------------------------
def _cell_decks(kit, lib_path: Path, nets: list[Path]) -> tuple[str, str, str]:
    """(label, deck with the whole .lib, deck with the FET files) of the cell's leakage states
    and one timing point (the first intervals' middle) of its first pin."""
    [(lib, cell, net, ports)] = list(direct.lib_cells([lib_path], nets))
    first = cell.timing[0].tables["cell_rise"]
    pt = check.choose_points(first.slews, first.loads, 2)[1]
    whole = f".lib {kit.full_lib} {lib.process}"
    fet = models.fet_models(kit.full_lib, lib.process, models.deck_devices([direct.subckt_text(net, cell.name)]))
    a, insts, _ = direct.deck(lib, cell, net, ports, whole, [pt], pins=(cell.inputs[0],))
    b, _, _ = direct.deck(lib, cell, net, ports, fet, [pt], pins=(cell.inputs[0],))
    assert insts and a.count(whole) == 1 and a.replace(whole, fet) == b and "corners" not in fet
    return f"{lib_path.name} cell {cell.name}", a, b


def test_spine_and_family_print_the_same_both_ways(kit):
    """INV, NAND2, XOR2, OAI21_T1 at 25 and 125 C and the AOI21 order nACB_pBCA: the cell's
    deck (its leakage states, one timing point of its first pin) with the whole `.lib tt`
    and with the FET files prints every number the same."""
    pairs = [_cell_decks(kit, p, NETS) for p in SPINE]
    pairs.append(_cell_decks(kit, FAMILY, [CASES / "orders" / "crell_aoi21_nACB_pBCA.spice"]))
    got = _both(pairs)
    bad = [d for label, a, b in got for d in _differs(label, a, b)]
    assert not bad, "\n".join(bad)
    n = sum(len(a) for _, a, _ in got)
    print(f"\nFIGURE check model lines: {len(got)} cells, {n} printed blocks (leakage states, waveforms) the same "
          "with the FET files as with the whole .lib")


def test_special_fet_cell_takes_the_corner_file(kit):
    """The kit's mux4_2 uses special_nfet_01v8, which only corners/tt.spice (of the section's
    files) defines: the lines include it, and its leakage deck (64 states) prints the same
    as with the whole `.lib tt`."""
    text = direct.subckt_text(kit.cell_spice, MUX)
    devices = models.deck_devices([text])
    assert SPECIAL in devices
    fet = models.fet_models(kit.full_lib, "tt", devices)
    inc = [Path(ln.split()[1]) for ln in fet.splitlines() if ln.startswith(".include")]
    assert [p.stem for p in inc] == [*FET, "tt"] and inc[-1].parent.name == "corners"
    _, ports = direct.subckt_ports([kit.cell_spice], MUX)
    pg = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    inputs = [p for p in ports if p not in pg and p != "X"]
    assert inputs == ["A0", "A1", "A2", "A3", "S0", "S1"]
    view = CellView(MUX, inputs, "X", "", pg, {p: 1.8 if p in ("VPWR", "VPB") else 0.0 for p in pg}, [], None, [],
                    None, None)
    lib = LibView(kit.cell_spice, 1e-9, 1e-12, 1e-9, 25.0, 1.8, "tt", {}, None, {})
    cells = [(view, kit.cell_spice, ports)]
    whole = f".lib {kit.full_lib} tt"
    a, states = direct.leakage_deck(lib, cells, whole)
    b, _ = direct.leakage_deck(lib, cells, fet)
    assert a.replace(whole, fet) == b and len(states) == 64
    [(label, pa, pb)] = _both([(f"kit {MUX} leakage", a, b)])
    assert not _differs(label, pa, pb), "\n".join(_differs(label, pa, pb))
    assert len(pa) == 64


# ---- garbled input ---------------------------------------------------------------------------
def _one_line(e: pytest.ExceptionInfo, *words: str) -> None:
    msg = str(e.value)
    assert "\n" not in msg and all(w in msg for w in words), msg


def test_garbled_model_input_is_one_line_naming_it(kit, tmp_path):
    """A missing library file, a missing section, a device no file defines, a missing file of
    the section, a section without .endl: each a one-line CheckError naming the file (and
    section or device)."""
    with pytest.raises(CheckError) as e:
        models.fet_models(tmp_path / "none.lib.spice", "tt", {"sky130_fd_pr__nfet_01v8"})
    _one_line(e, str(tmp_path / "none.lib.spice"), "cannot read")
    with pytest.raises(CheckError) as e:
        models.fet_models(kit.full_lib, "nosuch", {"sky130_fd_pr__nfet_01v8"})
    _one_line(e, str(kit.full_lib), ".lib nosuch section")
    with pytest.raises(CheckError) as e:
        models.fet_models(kit.full_lib, "tt", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nosuch_fet"})
    _one_line(e, str(kit.full_lib), "section tt", "sky130_fd_pr__nosuch_fet")
    lib = tmp_path / "k.lib.spice"
    lib.write_text(".lib tt\n.param x=1\n.include sub/models_fet.spice\n.endl tt\n.lib ss\n.param x=2\n")
    with pytest.raises(CheckError) as e:
        models.fet_models(lib, "tt", {"n"})
    _one_line(e, str(tmp_path / "sub" / "models_fet.spice"), "cannot read")
    with pytest.raises(CheckError) as e:
        models.fet_models(lib, "ss", {"n"})
    _one_line(e, str(lib), ".lib ss", ".endl")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "models_fet.spice").write_text(".subckt n d g s b\n.model inner nmos\n.ends n\n")
    assert models.fet_models(lib, "tt", {"n"}) == f".param x=1\n.include {tmp_path / 'sub' / 'models_fet.spice'}"
    with pytest.raises(CheckError) as e:             # a model inside a .subckt defines nothing outside it
        models.fet_models(lib, "tt", {"inner"})
    _one_line(e, str(lib), "inner")


# ---- today's values --------------------------------------------------------------------------
def _value_rows(rows: list[check.Row], libs: list[Path]) -> dict[str, dict[str, dict[str, float]]]:
    """{library file: {entry: {cell and where: direct value}}} of the headline value rows, keyed
    as tests/cases/check_today.json is."""
    from crell.checks.liberty import read
    names = {(check.corner_name(v), c): p.name for p in libs for v in [read(p)] for c in v.cells}
    out: dict = {}
    for r in rows:
        if r.why or r.gate != "headline" or r.entry in check.LOGIC:
            continue
        where = re.split(r" \((?:largest|worst): ", r.where)[0]
        out.setdefault(names[(r.corner, r.cell)], {}).setdefault(r.entry, {})[f"{r.cell} {where}"] = r.direct
    return out


def test_check_gives_todays_values(kit, monkeypatch):
    """`crell check` on samples/sky130/*.lib with --points 1, its decks on the FET files: every
    value recorded with the whole library (check_today.json) within 0.1 %, every entry passing."""
    today = json.loads(TODAY.read_text())
    libs = sorted(SAMPLES.glob("*.lib"))
    assert sorted(today["values"]) == [p.name for p in libs]
    lines = set()
    plan = check.plan

    def spy(*a, **k):
        jobs = plan(*a, **k)
        lines.update(j.models for j in jobs)
        return jobs
    monkeypatch.setattr(check, "plan", spy)
    rows = check.check(libs, NETS, kit, points=1, workers=JOBS)
    assert lines and all(".lib" not in m and "models_fet.spice" in m for m in lines), lines
    got = _value_rows(rows, libs)
    moved, worst, n = [], (0.0, ""), 0
    for lib, entries in today["values"].items():
        for entry, vals in entries.items():
            for key, want in vals.items():
                have = got.get(lib, {}).get(entry, {}).get(key)
                if have is None:
                    moved.append(f"{lib} {entry} {key}: no row")
                    continue
                rel = abs(have - want) / abs(want) if want else abs(have)
                n += 1
                worst = max(worst, (rel, f"{lib} {entry} {key}"))
                if rel > 1e-3:
                    moved.append(f"{lib} {entry} {key}: {have:.6g}, recorded {want:.6g} ({rel:.3%})")
    print(f"\nFIGURE check today's values: {n} values of commit {today['commit']} ({today['date']}), worst "
          f"{worst[0]:.2e} relative ({worst[1]})")
    assert not moved, "\n".join(moved)
    assert n == sum(len(v) for e in today["values"].values() for v in e.values())
    assert all(r.ok for r in rows), "\n".join(r.line() for r in rows if not r.ok)


def test_a_check_run_records_its_own_cpu(kit, tmp_path, monkeypatch):
    """direct.run keeps ngspice's own CPU seconds (wait4) with each run; cpu_seconds sums them."""
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path))
    deck = ("* cpu\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 20n\nprint v(b)[10]\nquit\n.endc\n.end\n")
    direct.run(deck, "cpu test deck")
    (f,) = (tmp_path / "check").glob("*/run.json")
    cpu = json.loads(f.read_text())["cpu_s"]
    assert isinstance(cpu, float) and 0 < cpu < 60, cpu
    assert direct.cpu_seconds(tmp_path) == (cpu, 1)
