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
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
LONG = ((NFET, 0.18), (PFET_HVT, 0.25))       # two of the kit's longer channels (S.LENGTHS)


@pytest.fixture(scope="module")
def tables(kit, fresh_cache):
    return {m: S.measure(kit, m, CORNER) for m in (NFET, PFET)}


@pytest.fixture(scope="module")
def long_tables(kit, fresh_cache):
    return {(m, l): S.measure(kit, m, CORNER, l=l) for m, l in ((*LONG[0],), (*LONG[1],), (PFET_HVT, 0.15))}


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
XN dn 0 0 0 {n} w=1 l={ln} ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
VDP dp 0 0
VSP sp 0 1.8
XP dp sp sp sp {p} w=1 l={lp} ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.control
set num_threads=1
set numdgt=10
optran 1 1 1 0 10u 0
op
print @m.xn.m{n}[id] @m.xp.m{p}[id]
.endc
.end
"""


def _independent(kit, tmp_path, n, p) -> dict[str, float]:
    """BSIM4 id of one off nfet (n: model, l) and one off pfet (p), by a deck written here."""
    deck = tmp_path / "single.sp"
    deck.write_text(INDEPENDENT.format(lib=kit.full_lib, n=n[0], ln=n[1], p=p[0], lp=p[1]))
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "transient op" not in out.lower(), out[-2000:]
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^@m\.x[np]\.m(\S+)\[id\] = (\S+)$", r.stdout, re.M)}


def test_i_off_matches_a_deck_of_its_own(kit, tables, tmp_path):
    got = _independent(kit, tmp_path, (NFET, 0.15), (PFET, 0.15))
    for model in (NFET, PFET):
        t = tables[model]
        assert got[model] == pytest.approx(t["i_off"][_unit(t)], rel=1e-3), (model, got)


# ---- read_table --------------------------------------------------------------------------
@pytest.fixture
def table_file(tables, tmp_path):
    path = tmp_path / f"{NFET}__l0.15__{CORNER.name}.json"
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
    data["stack_factor_rail_side"]["3"] = data["stack_factor_rail_side"]["2"] * 1.01
    table_file.write_text(json.dumps(data))
    _refused(table_file, "key stack_factor_rail_side[3]:", "taller stack")
    data["stack_factor_rail_side"]["3"] = 1.5
    table_file.write_text(json.dumps(data))
    _refused(table_file, "key stack_factor_rail_side[3]:", "not in (0, 1]")


@pytest.mark.parametrize("past, refused", [(1.01, True), (0.99, False)])
def test_a_taller_stack_may_rise_within_the_kirchhoff_precision_only(table_file, past, refused):
    """The rail side's rise from k = 2 to 3, as a current (x i_off at 1 um), just past and just
    inside KCL_ABS (2e-17 A)."""
    data = json.loads(table_file.read_text())
    i1 = data["i_off"][_unit(data)]
    r = data["stack_factor_rail_side"]
    r["3"] = r["2"] + past * S.KCL_ABS / i1
    for k in ("3", "4", "5"):
        data["stack_factor"][k] = max(data["stack_factor"][k], r[k])
    table_file.write_text(json.dumps(data))
    if refused:
        _refused(table_file, "key stack_factor_rail_side[3]:", "taller stack")
    else:
        assert S.read_table(table_file)["stack_factor_rail_side"]["3"] == r["3"]


def test_read_table_refuses_a_top_side_below_the_rail_side(table_file):
    data = json.loads(table_file.read_text())
    data["stack_factor"]["4"] = data["stack_factor_rail_side"]["4"] * 0.99
    table_file.write_text(json.dumps(data))
    _refused(table_file, "key stack_factor[4]:", "below the rail side's")


# ---- a failed run is an error naming device, entry and deck -------------------------------------
def _output(kit, model=NFET) -> str:
    deck = S.tables_deck(model, CORNER, models_line(kit, model, "kit"))
    return (deck_path(deck).parent / "stdout.txt").read_text()


def test_a_value_not_printed_names_the_entry(kit, tables):
    out = _output(kit)
    cut = re.sub(r"^@m\.xstack2_1_3\.x2\.\S+\[id\] = .*\n", "", out, flags=re.M)
    assert cut != out
    with pytest.raises(StateError, match=r"^stack tables sky130_fd_pr__nfet_01v8 l=0\.15 tt_025C_1v80 stack2\[1\]\[3\] "
                                         r"\(top 0\.65 um, bottom 1\.5 um\): circuit stack2_1_3: ngspice printed "
                                         r"no value for @m\.xstack2_1_3\.x2\.msky130_fd_pr__nfet_01v8\[id\]"):
        S.read_deck(cut, NFET, CORNER)


def test_a_failed_op_names_every_entry(kit, tables):
    out = _output(kit)
    bad = out.replace("@entry ioff_0", "Note: Transient op started\n@entry ioff_0", 1)
    with pytest.raises(StateError, match=r"(?i)nfet_01v8 l=0\.15 tt_025C_1v80, every entry .*did not converge \(transient op started\)"):
        S.read_deck(bad, NFET, CORNER)


def test_write_tables_and_the_command(kit, tables, long_tables, tmp_path, capsys):
    """The command writes every model's table at each of its lengths, and at `--l 0.2` for the
    three family models (those measured above come from the cache), each read back whole; its
    run header names the command."""
    assert S.main(["--temp", "25", "--out", str(tmp_path), "--l", "0.2", "-j", "2"]) == 0
    names = sorted(p.name for p in tmp_path.iterdir())
    want = [(m, l) for m in S.MODELS for l in S.LENGTHS[m]] + [(m, 0.2) for m in S.EXTRA]
    assert names == sorted(f"{m}__l{l:g}__{CORNER.name}.json" for m, l in want)
    assert S.pairs([0.2]) == sorted(S.pairs([0.2]), key=lambda p: (S.MODELS.index(p[0]), p[1]))
    done = {**{(m, 0.15): t for m, t in tables.items()}, **long_tables}
    for m, l in want:
        t = S.read_table(tmp_path / f"{m}__l{l:g}__{CORNER.name}.json")
        assert t["run"]["command"] == f"python -m crell.benches.stack_tables --temp 25 --out {tmp_path} --l 0.2 -j 2"
        assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", t["run"]["date"])
        assert (t["model"], t["l_um"]) == (m, l)
        if (m, l) in done:
            assert {k: v for k, v in t.items() if k != "run"} == {k: v for k, v in done[m, l].items() if k != "run"}
    out = capsys.readouterr().out
    assert "sky130_fd_pr__pfet_01v8_hvt" in out and " l=0.2 " in out


# ---- one table per channel length ------------------------------------------------------------
_DEVICE = re.compile(r"^[XM]\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s.*?\bl=([\d.e+-]+)(u?)(?=\s|$)", re.I)


def test_the_lengths_are_every_length_of_the_kit_cells(kit):
    """S.LENGTHS against the kit's hd spice netlist, read here with a pattern of its own: every
    (model, l) of every transistor of every cell, the decap cells aside (no input and no output,
    so nothing for `crell char` or the estimator: their channels are 0.59-4.73 um long)."""
    found: dict[str, set] = {}
    decap: set = set()
    cell = None
    for line in kit.cell_spice.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            cell = line.split()[1]
        m = _DEVICE.match(line)
        if m:
            l = round(float(m.group(2)) * (1e-6 if m.group(3) else 1), 4)
            if "decap" in cell:
                decap.add(l)
            else:
                found.setdefault(m.group(1), set()).add(l)
    assert found and decap == {0.59, 1.05, 1.97, 2.89, 4.73}, (kit.cell_spice, sorted(decap))
    # pfet_01v8 is in no hd cell: Crell's standard-flavour cells use it, at l = 0.15 um
    assert set(found) == set(S.MODELS) - {PFET}, sorted(found)
    assert S.LENGTHS[PFET] == (0.15,)
    for model, ls in found.items():
        assert sorted(ls) == sorted(S.LENGTHS[model]), (model, sorted(ls))


def test_a_longer_channel_leaks_less_at_every_width(tables, long_tables):
    for model, l in LONG:
        short = tables[model] if model in tables else long_tables[model, 0.15]
        long = long_tables[model, l]
        assert long["l_um"] == l and long["widths_um"] == short["widths_um"]
        assert all(0 < b < a for a, b in zip(short["i_off"], long["i_off"])), (model, short["i_off"], long["i_off"])
        assert 0 < long["stack_factor"]["2"] < 1


def test_long_i_off_matches_a_deck_of_its_own(kit, long_tables, tmp_path):
    got = _independent(kit, tmp_path, LONG[0], LONG[1])       # nfet at l = 0.18, pfet_01v8_hvt at 0.25
    for model, l in LONG:
        t = long_tables[model, l]
        assert got[model] == pytest.approx(t["i_off"][_unit(t)], rel=1e-3), (model, got)


@pytest.mark.parametrize("model, l, why", [
    ("sky130_fd_pr__special_nfet_01v8", 0.18, "measured at l = 0.15 um only (its width bins), not 0.18 um"),
    (NFET, 0.1, "channel length 0.1 um is not a length of at least 0.15 um"),
])
def test_a_length_a_model_is_not_measured_at_is_refused(kit, model, l, why):
    with pytest.raises(CrellError, match=re.escape(why)):
        S.measure(kit, model, CORNER, l=l)


@pytest.mark.parametrize("arg", ["0.1", "abc", "nan"])
def test_the_command_refuses_a_bad_length(arg, tmp_path, capsys):
    with pytest.raises(SystemExit) as e:
        S.main(["--out", str(tmp_path), "--l", arg])
    assert e.value.code == 2 and "--l" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
