"""The table estimator's device tables (crell.benches.stack_tables), measured fresh for nfet_01v8 and
pfet_01v8 at 25 C: the physics a wrong number cannot pass, one value against a single-device deck
this test writes itself, and read_table's refusals (each a one-line error naming file and key)."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess

import pytest

from crell.benches import stack_tables as S
from crell.benches.leakage import StateError
from crell.benches.ngspice import deck_path
from crell.benches.switchover import models_line
from crell.corner import Corner
from crell.errors import CrellError

CORNER = Corner("tt", 1.8, 25.0)
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def tables(kit, fresh_cache):
    return {m: S.measure(kit, m, CORNER) for m in (NFET, PFET)}


def _unit(t: dict) -> int:
    return t["widths_um"].index(t["unit_um"])


@pytest.mark.parametrize("model", [NFET, PFET])
def test_i_off_grows_with_width(tables, model):
    t = tables[model]
    assert t["widths_um"] == list(S.WIDTHS) and len(t["i_off"]) == len(S.WIDTHS)
    assert all(b > a > 0 for a, b in zip(t["i_off"], t["i_off"][1:])), t["i_off"]


# i_off is not in proportion to width: the kit's model cards are binned by width, and i_off / W
# at the listed widths spans 0.45-2.85 x i_off(1 um) / 1 um (nfet_01v8) and 0.13-1.0 x
# (pfet_01v8) at 25 C; the estimator interpolates the listed widths (crell.estimate).


@pytest.mark.parametrize("model", [NFET, PFET])
def test_stack_factors_fall_with_height(tables, model):
    for key in ("stack_factor", "stack_factor_rail_side"):
        s = [tables[model][key][str(k)] for k in S.KS]
        assert s[0] == 1.0
        assert all(b < a for a, b in zip(s, s[1:])), (key, s)
        assert 0 < s[1] < 0.5, (key, s)
    # the rail-side channel current is the top one less the internal nodes' junction currents
    assert all(tables[model]["stack_factor_rail_side"][str(k)] <= tables[model]["stack_factor"][str(k)]
               for k in S.KS)


@pytest.mark.parametrize("model", [NFET, PFET])
def test_stack2_diagonal_is_the_two_stack(tables, model):
    t = tables[model]
    u = _unit(t)
    want = t["stack_factor"]["2"] * t["i_off"][u]
    assert t["stack2"][u][u] == pytest.approx(want, rel=1e-3)
    # a wider device in either place leaks more
    s2 = t["stack2"]
    assert all(s2[i + 1][u] > s2[i][u] and s2[u][i + 1] > s2[u][i] for i in range(len(s2) - 1)), s2


def test_pfet_leaks_more_than_nfet(tables):
    """Measured: the kit's pfet_01v8 at l = 0.15 leaks ~2e4 x its nfet_01v8 at 25 C (1.5 nA against
    75 fA at 1 um), so the pfet's is asserted above; the committed inverter library shows the same (samples/sky130/crell_inv__tt_025C_1v80.lib: 2.69 nW with the pfet off, 8.1e-5 nW
    with the nfet off)."""
    n, p = (tables[m]["i_off"][_unit(tables[m])] for m in (NFET, PFET))
    assert p > 1000 * n, (n, p)


@pytest.mark.parametrize("model", [NFET, PFET])
def test_gate_current_is_exactly_zero(tables, model):
    t = tables[model]
    assert list(t["igate"]) == [str(k) for k in S.BELOW]
    assert all(v == 0.0 for v in t["igate"].values())
    assert t["igate_note"].startswith("exactly 0 on this kit")


@pytest.mark.parametrize("model", [NFET, PFET])
def test_junction_fit_gives_every_width(tables, model):
    """junction_per_um2 x ad + junction_per_um x pd with Crell's area rule is the measured drain
    junction current at every width; GIDL per um is the 1 um device's."""
    t = tables[model]
    for w, j in zip(t["widths_um"], t["junction"]):
        ad, pd = w * 0.29, 2 * (w + 0.29)
        assert t["junction_per_um2"] * ad + t["junction_per_um"] * pd == pytest.approx(j, rel=1e-3)
    assert t["gidl_per_um"] == t["gidl"][_unit(t)] / t["unit_um"]
    assert (t["gidl_per_um"] == 0.0) == (model == NFET)     # the nfet cards' GIDL prints exactly 0


INDEPENDENT = """* single off devices of 1 um, the kit's full library (not Crell's trimmed copy)
.lib {lib} tt
.option gmin=1e-18
.temp 25
VDN dn 0 1.8
XN dn 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
VDP dp 0 0
VSP sp 0 1.8
XP dp sp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.control
set num_threads=1
set numdgt=10
optran 1 1 1 0 10u 0
op
print @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[id]
.endc
.end
"""


def test_i_off_matches_a_deck_of_its_own(kit, tables, tmp_path):
    deck = tmp_path / "single.sp"
    deck.write_text(INDEPENDENT.format(lib=kit.full_lib))
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "transient op" not in out.lower(), out[-2000:]
    got = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^@m\.x[np]\.m(\S+)\[id\] = (\S+)$", p.stdout, re.M)}
    for model in (NFET, PFET):
        t = tables[model]
        assert got[model] == pytest.approx(t["i_off"][_unit(t)], rel=1e-3), (model, got)


# ---- read_table --------------------------------------------------------------------------
@pytest.fixture
def table_file(tables, tmp_path):
    path = tmp_path / f"{NFET}__{CORNER.name}.json"
    path.write_text(json.dumps(tables[NFET], indent=1))
    return path


def _refused(path, *words):
    with pytest.raises(CrellError) as e:
        S.read_table(path)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{path}:"), msg
    for w in words:
        assert w in msg, msg
    return msg


def test_read_table_takes_what_measure_gives(table_file, tables):
    assert S.read_table(table_file) == tables[NFET]
    assert set(S.KEYS) <= set(tables[NFET]) and set(S.NOTES) <= set(tables[NFET]["notes"])


def test_read_table_refuses_a_garbled_file(table_file):
    table_file.write_text(table_file.read_text()[:-40])
    _refused(table_file, "not a JSON stack table")


@pytest.mark.parametrize("key", ["stack2", "igate_note", "junction_per_um"])
def test_read_table_refuses_a_missing_key(table_file, key):
    data = json.loads(table_file.read_text())
    del data[key]
    table_file.write_text(json.dumps(data))
    _refused(table_file, f"key {key}: missing")


@pytest.mark.parametrize("key, where, value", [("i_off", 0, -1e-14), ("stack2", (1, 2), -3e-15),
                                               ("i_off", 2, math.inf)])
def test_read_table_refuses_a_negative_or_infinite_current(table_file, key, where, value):
    data = json.loads(table_file.read_text())
    if isinstance(where, tuple):
        data[key][where[0]][where[1]] = value
        name = f"{key}[{where[0]}][{where[1]}]"
    else:
        data[key][where] = value
        name = f"{key}[{where}]"
    table_file.write_text(json.dumps(data))       # inf is written as Infinity, which json reads back
    _refused(table_file, f"key {name}:")


def test_read_table_refuses_a_taller_stack_leaking_more(table_file):
    data = json.loads(table_file.read_text())
    data["stack_factor"]["3"] = data["stack_factor"]["2"] * 1.01
    table_file.write_text(json.dumps(data))
    _refused(table_file, "key stack_factor[3]:", "taller stack")
    data["stack_factor"]["3"] = 1.5
    table_file.write_text(json.dumps(data))
    _refused(table_file, "key stack_factor[3]:", "not in (0, 1]")


# ---- a failed run is an error naming device, entry and deck -------------------------------------
def _output(kit, model=NFET) -> str:
    deck = S.tables_deck(model, CORNER, models_line(kit, model, "kit"))
    return (deck_path(deck).parent / "stdout.txt").read_text()


def test_a_value_not_printed_names_the_entry(kit, tables):
    out = _output(kit)
    cut = re.sub(r"^@m\.xstack2_1_3\.x2\.\S+\[id\] = .*\n", "", out, flags=re.M)
    assert cut != out
    with pytest.raises(StateError, match=r"^stack tables sky130_fd_pr__nfet_01v8 tt_025C_1v80 stack2\[1\]\[3\] "
                                         r"\(top 0\.65 um, bottom 1\.5 um\): circuit stack2_1_3: ngspice printed "
                                         r"no value for @m\.xstack2_1_3\.x2\.msky130_fd_pr__nfet_01v8\[id\]"):
        S.read_deck(cut, NFET, CORNER)


def test_a_failed_op_names_every_entry(kit, tables):
    out = _output(kit)
    bad = out.replace("@entry ioff_0", "Note: Transient op started\n@entry ioff_0", 1)
    with pytest.raises(StateError, match=r"(?i)nfet_01v8 tt_025C_1v80, every entry .*did not converge \(transient op started\)"):
        S.read_deck(bad, NFET, CORNER)


def test_write_tables_and_the_command(kit, tables, tmp_path, capsys):
    """The command writes every model's table (nfet and pfet from the cache above), each
    read back whole; its run header names the command."""
    assert S.main(["--temp", "25", "--out", str(tmp_path), "-j", "2"]) == 0
    names = sorted(p.name for p in tmp_path.iterdir())
    assert names == sorted(f"{m}__{CORNER.name}.json" for m in S.MODELS)
    for m in S.MODELS:
        t = S.read_table(tmp_path / f"{m}__{CORNER.name}.json")
        assert t["run"]["command"] == f"python -m crell.benches.stack_tables --temp 25 --out {tmp_path} -j 2"
        assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", t["run"]["date"])
        if m in tables:
            assert {k: v for k, v in t.items() if k != "run"} == {k: v for k, v in tables[m].items() if k != "run"}
    assert "sky130_fd_pr__pfet_01v8_hvt" in capsys.readouterr().out
