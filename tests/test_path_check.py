"""The delay cost's path replayed in the check's own direct ngspice runs (crell.checks.path):
the gate against OpenSTA just inside and just past 10 % on both sides, one arc planted past
among passing ones, missing and garbled inputs failing; the direct side the largest over
side states and histories in both orders; the waveform reader on constructed waveforms;
NAND2's path through crell_inv run once."""
from __future__ import annotations

import json
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from crell.checks import direct, path
from crell.checks.liberty import CheckError
from crell.checks.path import PATH_REL, Header, PathEdge, PathInst, Ports, path_rows, worst
from crell.orders.rank import PATH_INVERTER, arc_key, path_point

from conftest import CASES, JOBS, ROOT

VDD = 1.8
TH = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
      "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
      "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0}
HD = Header(TH, VDD, {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD})
NAND2 = Ports(["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], "Y",
              {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD})
NAND2_TRUTH = {"00": True, "01": True, "10": True, "11": False}
ARCS = [("A", "negative_unate", "cell_rise"), ("A", "negative_unate", "cell_fall"),
        ("B", "negative_unate", "cell_rise"), ("B", "negative_unate", "cell_fall")]
SAMPLES = ROOT / "samples" / "sky130"


# ---- the gate ----------------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, ok", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["inside", "past"])
def test_gate_just_inside_and_just_past(sign, factor, ok):
    """OpenSTA above and below the direct value: within 10 % passes, just past fails."""
    d = 150e-12
    sta = d * (1 + sign * PATH_REL * factor)
    rows = path_rows({ARCS[0]: sta}, {ARCS[0]: d}, "crell_nand2", "tt_025C_1v80")
    assert len(rows) == 1 and rows[0].ok is ok, rows[0].line()


def test_one_arc_planted_past_among_passing():
    """Three arcs within the bound and one just past it: exactly that one fails."""
    d = {a: (120 + 10 * k) * 1e-12 for k, a in enumerate(ARCS)}
    sta = {a: v * (1 + (-1) ** k * PATH_REL * 0.5) for k, (a, v) in enumerate(d.items())}
    sta[ARCS[2]] = d[ARCS[2]] * (1 - PATH_REL * (1 + 1e-6))
    rows = path_rows(sta, d, "crell_nand2")
    assert len(rows) == 4
    assert [r.arc for r in rows if not r.ok] == [arc_key(*ARCS[2])]


def test_keys_as_arc_key_text_are_the_same_arcs():
    """An arc named by arc_key's text on one side meets its tuple on the other."""
    rows = path_rows({arc_key(*ARCS[0]): 100e-12}, {ARCS[0]: 100e-12})
    assert len(rows) == 1 and rows[0].ok


@pytest.mark.parametrize("side", ["sta", "direct"])
def test_arc_missing_on_one_side_fails(side):
    """An arc the other side lacks is a MISS naming the side without a value."""
    full = {a: 130e-12 for a in ARCS}
    cut = {a: 130e-12 for a in ARCS[1:]}
    sta, d = (cut, full) if side == "sta" else (full, cut)
    rows = path_rows(sta, d)
    bad = [r for r in rows if not r.ok]
    assert [r.arc for r in bad] == [arc_key(*ARCS[0])]
    assert ("OpenSTA: no value" if side == "sta" else "direct: no value") in bad[0].why


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "1.3e-10", True])
@pytest.mark.parametrize("side", ["sta", "direct"])
def test_garbled_value_fails(side, value):
    """A value that is not a finite number fails on either side."""
    good = {a: 130e-12 for a in ARCS}
    bad = {**good, ARCS[3]: value}
    rows = path_rows(bad, good) if side == "sta" else path_rows(good, bad)
    assert [r.arc for r in rows if not r.ok] == [arc_key(*ARCS[3])]
    assert "not a number" in next(r for r in rows if not r.ok).why


@pytest.mark.parametrize("key", [("A", "negative_unate"), ("A", "unate", "cell_rise"), ("A", "negative_unate",
                                 "rise_transition"), "A cell_rise", 3])
def test_garbled_key_fails(key):
    """A key that is no (pin, timing_sense, cell_rise|cell_fall) is a MISS naming it."""
    good = {a: 130e-12 for a in ARCS}
    rows = path_rows({**good, key: 130e-12}, good)
    bad = [r for r in rows if not r.ok]
    assert len(bad) == 1 and "is not an arc" in bad[0].why and repr(key) in bad[0].why


def test_empty_or_not_a_dict_cannot_pass():
    """Nothing to compare, or input that is not {arc: s}, is an error, never a pass."""
    with pytest.raises(CheckError, match="empty path check is not a pass"):
        path_rows({}, {}, "crell_nand2")
    with pytest.raises(CheckError, match="not given as"):
        path_rows([(ARCS[0], 1e-10)], {ARCS[0]: 1e-10})
    # one side empty: every arc of the other a MISS
    rows = path_rows({}, {a: 1e-10 for a in ARCS})
    assert len(rows) == 4 and not any(r.ok for r in rows)


# ---- the direct side: the largest over side states and histories --------------------------------
def _edge(pin, side, up, entry, delay, table="cell_fall"):
    return PathEdge(PathInst(pin, side, up, entry), "negative_unate", table, delay)


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_direct_takes_the_largest_over_side_states_and_histories(order):
    """Unequal per-side-state and per-history delays, in both orders: the arc's value is the
    largest, and OpenSTA at the largest passes while the smallest is 40 % below it."""
    edges = [_edge("A", (("B", True), ("C", False)), True, "", 100e-12),
             _edge("A", (("B", True), ("C", True)), True, "", 140e-12),
             _edge("A", (("B", True), ("C", False)), True, "C", 120e-12),
             _edge("A", (("B", True), ("C", True)), True, "B", 90e-12, table="cell_rise")][::order]
    got = worst(edges, [("A", "negative_unate", "cell_fall"), ("A", "negative_unate", "cell_rise")], "test")
    assert got == {("A", "negative_unate", "cell_fall"): 140e-12, ("A", "negative_unate", "cell_rise"): 90e-12}
    rows = path_rows({("A", "negative_unate", "cell_fall"): 140e-12}, {k: v for k, v in got.items()
                                                                          if k[2] == "cell_fall"})
    assert rows[0].ok
    assert not path_rows({("A", "negative_unate", "cell_fall"): 140e-12},
                         {("A", "negative_unate", "cell_fall"): 100e-12})[0].ok


def test_arc_not_measured_is_an_error():
    """An arc asked for that no instance measured fails naming it and what was measured."""
    with pytest.raises(CheckError, match=r"arc A positive_unate cell_rise: no measured edge \(measured: A "
                                         r"negative_unate cell_fall\)"):
        worst([_edge("A", (("B", True),), True, "", 1e-10)], [("A", "positive_unate", "cell_rise")], "cell x")


def test_path_ramp_is_the_direct_checks_rule():
    """The input ramp at `in` follows crell.checks.direct.Point.ramp on the same thresholds and
    derate (the 20-80 % time is the slew x derate)."""
    for th in (TH, {**TH, "slew_derate_from_library": 0.5, "slew_lower_threshold_pct_fall": 10.0,
                    "slew_upper_threshold_pct_fall": 90.0}):
        lib = SimpleNamespace(th=th)
        for up in (True, False):
            assert path.ramp(th, 1.225e-10, up) == direct.Point(1.225e-10, 1e-15).ramp(lib, up)
    assert path.ramp(TH, 1.2e-10, True) == pytest.approx(2e-10, rel=1e-12)


# ---- the waveform reader, on constructed waveforms -----------------------------------------------
SLEW, LOAD = 1.225e-10, 8.66e-15


def _waves(insts, delays: dict[int, float], hold: set[int] = frozenset(), cut: float = 0.0) -> str:
    """A wrdata text for NAND2's instances: each switching instance's `out` crosses 50 % at
    t_in + delays[i] (a 20 ps linear edge, the cell's output 10 ps ahead); `hold`: instances
    whose outputs never move; `cut`: end the transient this much early."""
    t0, tstop = path.timeline(TH, SLEW, LOAD)
    kinks, cols = [0.0, t0, tstop - cut], []
    for i, inst in enumerate(insts):
        y0 = NAND2_TRUTH[path.state_text(NAND2.inputs, inst.start)]
        y1 = NAND2_TRUTH[path.state_text(NAND2.inputs, inst.end)]
        r = path.ramp(TH, SLEW, not inst.pin_up)
        t_mid = t0 + r / 2 + delays.get(i, 0.0)
        for lo, hi, at in ((y0, y1, t_mid - 10e-12), (not y0, not y1, t_mid)):
            if y0 == y1 or i in hold:
                cols.append(([0.0, tstop], [VDD * lo, VDD * lo]))
            else:
                cols.append(([0.0, at - 10e-12, at + 10e-12, tstop], [VDD * lo, VDD * lo, VDD * hi, VDD * hi]))
                kinks += [at - 10e-12, at + 10e-12]
    t = np.unique(np.concatenate([np.linspace(0.0, tstop - cut, 4001), kinks]))
    t = t[t <= tstop - cut]
    arr = np.column_stack([t] + [np.interp(t, a, b) for a, b in cols])
    head = " ".join(["time", *path._vectors(NAND2, len(insts))])
    return head + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in arr) + "\n"


def _switching(insts):
    return [i for i, t in enumerate(insts) if NAND2_TRUTH[path.state_text(NAND2.inputs, t.start)]
            != NAND2_TRUTH[path.state_text(NAND2.inputs, t.end)]]


def test_reader_delays_and_the_largest_per_arc():
    """Constructed waveforms: every switching instance's delay read back, each arc the largest."""
    insts = path.instances(NAND2.inputs)
    sw = _switching(insts)
    assert len(insts) == 24 and len(sw) == 12          # 2 pins x 2 side states x 2 edges x 3 histories
    delays = {i: (100 + 3 * k) * 1e-12 for k, i in enumerate(sw)}
    edges = path.read_paths(_waves(insts, delays), NAND2, insts, NAND2_TRUTH, HD, SLEW, LOAD, "test")
    assert len(edges) == 12
    for e in edges:
        assert e.delay == pytest.approx(delays[insts.index(e.inst)], abs=1e-16)
        assert e.sense == "negative_unate" and dict(e.inst.side)[{"A": "B", "B": "A"}[e.inst.pin]] is True
        assert e.table == ("cell_rise" if not e.inst.pin_up else "cell_fall")
    got = worst(edges, ARCS, "test")
    for a in ARCS:
        assert got[a] == pytest.approx(max(delays[i] for i in sw if (insts[i].pin, "negative_unate",
                                       "cell_fall" if insts[i].pin_up else "cell_rise") == a), abs=1e-16)


def test_reader_an_output_that_never_moves_fails_naming_arc_side_and_history():
    """A sensitised instance whose outputs hold: an error naming the arc, side state and history."""
    insts = path.instances(NAND2.inputs)
    i = next(k for k in _switching(insts) if insts[k].entry == "B" and insts[k].pin == "A")
    with pytest.raises(CheckError) as e:
        path.read_paths(_waves(insts, {}, hold={i}), NAND2, insts, NAND2_TRUTH, HD, SLEW, LOAD, "cell crell_nand2")
    msg = str(e.value)
    inst = insts[i]
    want = "cell_fall" if inst.pin_up else "cell_rise"
    assert f"arc A negative_unate {want}" in msg and "side state B=1" in msg and "entered by B" in msg
    assert "at the end" in msg


def test_reader_a_not_sensitised_instance_that_moves_fails():
    """An instance the .op says holds (B=0 for pin A) but whose output moves: an error."""
    insts = path.instances(NAND2.inputs)
    truth = {**NAND2_TRUTH, "01": False}        # the .op levels garbled: state 01 read as low
    with pytest.raises(CheckError, match="not at"):
        path.read_paths(_waves(insts, {}), NAND2, insts, truth, HD, SLEW, LOAD, "test")


@pytest.mark.parametrize("garble", ["cut", "columns", "text", "empty"])
def test_reader_garbled_waveform_fails(garble):
    """A cut-off transient, wrong columns, an unreadable line or no rows: an error, never a value."""
    insts = path.instances(NAND2.inputs)
    text = _waves(insts, {}, cut=1e-9 if garble == "cut" else 0.0)
    if garble == "columns":
        text = text.replace("v(p3_out)", "v(p3c_y)", 1)
    elif garble == "text":
        lines = text.splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        text = "\n".join(lines)
    elif garble == "empty":
        text = text.splitlines()[0] + "\n"
    with pytest.raises(CheckError, match={"cut": "ended at", "columns": "columns", "text": "unreadable",
                                          "empty": "no waveform"}[garble]):
        path.read_paths(text, NAND2, insts, NAND2_TRUTH, HD, SLEW, LOAD, "test")


def test_read_states_levels_and_failures():
    """The .op's output per state: a level, a missing state or a mid-rail output fails naming it."""
    out = "".join(f"@state {s}\nv(s_y) = {v}\n@end\n" for s, v in
                  (("00", "1.8e+00"), ("01", "1.799e+00"), ("10", "1.8e+00"), ("11", "8.6e-06")))
    assert path.read_states(out, NAND2, VDD, "test") == NAND2_TRUTH
    with pytest.raises(CheckError, match="state AB=11: no output level"):
        path.read_states(out.split("@state 11")[0], NAND2, VDD, "test")
    with pytest.raises(CheckError, match="state AB=01: output Y at 0.9 V, not at a rail"):
        path.read_states(out.replace("1.799e+00", "0.9"), NAND2, VDD, "test")


@pytest.mark.parametrize("d, ok", [(0.0355, True), (0.0365, False)])
@pytest.mark.parametrize("rail", ["high", "low"])
def test_read_states_a_rail_just_inside_and_just_past(d, ok, rail):
    """SETTLED (2 % of VDD: 36 mV) from each rail: 35.5 mV off reads as that rail, 36.5 mV is
    not at a rail."""
    lv = {"00": 1.8, "01": 1.8, "10": 1.8, "11": 0.0}
    lv["01" if rail == "high" else "11"] += -d if rail == "high" else d
    out = "".join(f"@state {s}\nv(s_y) = {v:.6g}\n@end\n" for s, v in lv.items())
    if ok:
        assert path.read_states(out, NAND2, VDD, "test") == NAND2_TRUTH
    else:
        with pytest.raises(CheckError, match="not at a rail"):
            path.read_states(out, NAND2, VDD, "test")


# ---- inputs: the kit header and the netlists -------------------------------------------------------
def test_ports_from_the_netlist(kit):
    """Inputs are the ports that reach only gates, the output the one other; supplies from the
    kit header's voltage_map."""
    hd = path.header(kit.cell_liberty)
    assert hd.th == TH and hd.vdd == VDD
    assert path.ports(CASES / "crell_nand2.spice", "crell_nand2", hd) == NAND2
    inv = path.ports(CASES / f"{PATH_INVERTER}.spice", PATH_INVERTER, hd)
    assert (inv.inputs, inv.output) == (["A"], "Y")


def test_garbled_netlist_and_header_fail(kit, tmp_path):
    """A device line that is no transistor, a port on no device, or a header missing a threshold:
    one-line errors naming the file and what is wrong."""
    hd = path.header(kit.cell_liberty)
    text = (CASES / "crell_nand2.spice").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace("XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8", "XMNB n1 B VGND VNB some_block"))
    with pytest.raises(CheckError, match=r"bad.spice: .subckt crell_nand2, device line \d+ .*not a transistor"):
        path.ports(bad, "crell_nand2", hd)
    bad.write_text(text.replace("VPWR Y\n", "VPWR Y C\n", 1))
    with pytest.raises(CheckError, match="unconnected: C"):
        path.ports(bad, "crell_nand2", hd)
    with pytest.raises(CheckError, match="no .subckt crell_nand3"):
        path.ports(CASES / "crell_nand2.spice", "crell_nand3", hd)
    head = tmp_path / "head.lib"
    head.write_text(re.sub(r"^\s*slew_derate_from_library.*\n", "", kit.cell_liberty.read_text()[:20000], flags=re.M))
    with pytest.raises(CheckError, match="head.lib: no slew_derate_from_library in the header"):
        path.header(head)


def test_bad_arguments_fail_before_any_run(kit):
    """No arc, an arc of no input, and a non-positive load fail before ngspice runs."""
    s, l = path_point()
    args = (kit, CASES / "crell_nand2.spice", "crell_nand2", CASES / "crell_inv.spice", 25.0)
    with pytest.raises(CheckError, match="no arc asked for"):
        path.direct_paths(*args, [], s, l)
    with pytest.raises(CheckError, match="arc C negative_unate cell_rise: not"):
        path.direct_paths(*args, [("C", "negative_unate", "cell_rise")], s, l)
    with pytest.raises(CheckError, match="path load 0 is not a positive number"):
        path.direct_paths(*args, ARCS, s, 0)


def test_deck_shape(kit):
    """One deck: the kit's FET model files once and no .lib, no .op (the levels come from the
    states deck), 24 path instances for NAND2, `in` ramped at the path's slew."""
    s, l = path_point()
    hd = path.header(kit.cell_liberty)
    inv = path.ports(CASES / "crell_inv.spice", PATH_INVERTER, hd)
    text, insts = path.deck(kit, hd, "crell_nand2", CASES / "crell_nand2.spice", NAND2, PATH_INVERTER,
                            CASES / "crell_inv.spice", inv, 25.0, s, l)
    assert len(insts) == 24 and text.count("models_fet.spice") == 1 and "\n.lib " not in text
    assert text.count("\ntran ") == 1 and "\nop\n" not in text and "XS " not in text
    pwl = [float(x) for x in re.search(r"^VP0_in p0_in 0 PWL\((.*)\)$", text, re.M).group(1).split()]
    assert pwl[-2] - pwl[-4] == pytest.approx(s / 0.6, rel=1e-8)      # 20-80 % in `slew`, derate 1
    assert re.search(rf"^CP0 p0_out 0 {l:.9g}$", text, re.M)


# ---- one real run ------------------------------------------------------------------------------------
NAND2_ARGS = (CASES / "crell_nand2.spice", "crell_nand2", CASES / "crell_inv.spice", 25.0)


@pytest.fixture(scope="module")
def nand2_direct(kit):
    """NAND2's four arcs' direct path delays (s) at 25 C at the path point: one deck."""
    return path.direct_paths(kit, *NAND2_ARGS, ARCS, *path_point())


def test_nand2_path_direct(kit, nand2_direct):
    """NAND2 between two crell_inv at 25 C at the path point: every arc's direct path delay, the
    largest over its side states and histories; an arc NAND2 lacks fails naming it and the deck."""
    s, l = path_point()
    print()
    for a in ARCS:
        print(f"FIGURE path crell_nand2 {arc_key(*a)} at slew {s * 1e9:g} ns, load {l * 1e12:g} pF: "
              f"{nand2_direct[a] * 1e9:.6f} ns direct")
    assert set(nand2_direct) == set(ARCS)
    assert all(50e-12 < v < 1e-9 for v in nand2_direct.values())
    with pytest.raises(CheckError, match=r"cell crell_nand2 path at 25 C: arc A positive_unate "
                                         r"cell_rise: no measured edge \(measured: A negative_unate"):
        path.direct_paths(kit, *NAND2_ARGS, [("A", "positive_unate", "cell_rise")], s, l)


def test_nand2_path_against_opensta(kit, nand2_direct, tmp_path):
    """OpenSTA's path delay (crell.sta.driver.path_delays) on the committed samples
    crell_{inv,nand2}__tt_025C_1v80.lib against the direct run, every arc within 10 %."""
    from crell.char import load_cells
    from crell.liberty.read import read_library
    from crell.sta.driver import path_delays
    libs = [SAMPLES / f"crell_{n}__tt_025C_1v80.lib" for n in ("inv", "nand2")]
    u = read_library(libs[0]).units
    s, l = path_point()
    nand2 = load_cells(kit, [CASES / "crell_nand2.spice"])[0]
    got = path_delays(libs, [(nand2, p) for p in nand2.inputs], s / u["time"], l / u["capacitance"], tmp_path)
    sta = {(p, sense, table): d.total * u["time"]
           for p, per in zip(nand2.inputs, got) for (sense, table), d in per.items()}
    rows = path_rows(sta, nand2_direct, "crell_nand2", "tt_025C_1v80")
    print()
    for r in rows:
        print(f"FIGURE {r.line()}")
    assert len(rows) == 4 and all(r.ok for r in rows), "\n".join(r.line() for r in rows)


def test_failed_run_names_the_cell_and_deck(kit, tmp_path):
    """A device model the kit lacks is an error naming the cell and the device (the model files
    are picked before ngspice runs), never a value."""
    bad = tmp_path / "crell_nand2.spice"
    bad.write_text((CASES / "crell_nand2.spice").read_text().replace(
        "XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8", "XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8_nokit"))
    s, l = path_point()
    with pytest.raises(CheckError, match=r"^cell crell_nand2 path: .*sky130\.lib\.spice: section tt: no file defines "
                                         r"device sky130_fd_pr__nfet_01v8_nokit$"):
        path.direct_paths(kit, bad, "crell_nand2", CASES / "crell_inv.spice", 25.0, ARCS, s, l)


def test_a_level_line_that_does_not_read_is_an_error():
    """An output-level line of the state .op that names the output but does not read fails,
    never a skipped line."""
    cell = Ports(["A", "Y"], ["A"], "Y", {})
    for bad in ("v(s_Y) = 1.8x", "v(s_Y) = "):
        out = f"@state 0\n{bad}\n@end\n@state 1\nv(s_Y) = 0.0\n@end\n"
        with pytest.raises(CheckError, match="cannot be read"):
            path.read_states(out, cell, 1.8, "w")


def test_path_decks_hold_only_switching_instances(kit):
    """The path check's decks: only instances whose output switches by the states deck's .op
    levels, at most MOST_PATHS per deck; a pin not asked for has none."""
    hd = path.header(kit.cell_liberty)
    truth = path.path_truth(kit, *NAND2_ARGS[:3], 25.0, ARCS)
    assert truth == {"00": True, "01": True, "10": True, "11": False}
    got = path.parts(["A", "B"], {"A", "B"}, truth)
    insts = [t for p in got for t in p]
    # A switches only with B=1, B only with A=1: 2 pins x 2 edges x 3 histories
    assert len(insts) == 12 and all(len(p) <= path.MOST_PATHS for p in got)
    assert all(dict(t.side) == ({"B": True} if t.pin == "A" else {"A": True}) for t in insts)
    assert {t.pin for p in path.parts(["A", "B"], {"A"}, truth) for t in p} == {"A"}
    big = {f"{a}{b}{c}{d}{e}": not ((a == "1" and b == "1") or (c == "1" and d == "1") or e == "1")
           for a in "01" for b in "01" for c in "01" for d in "01" for e in "01"}
    chunks = path.parts(list("ABCDE"), set("ABCDE"), big)
    assert max(len(p) for p in chunks) == path.MOST_PATHS and len(chunks) > 1
    del hd


@pytest.mark.parametrize("which, deck", [("cell", "states"), ("inverter", "path")])
def test_a_failed_ngspice_run_names_the_cell_and_the_kept_deck(kit, tmp_path, which, deck):
    """A device ngspice refuses (nf=-1: a channel width <= 0) in the cell fails its states deck,
    in the path's inverter its path deck: each an error naming the cell and the kept deck."""
    nets = {"cell": CASES / "crell_nand2.spice", "inverter": CASES / "crell_inv.spice"}
    bad = tmp_path / nets[which].name
    text = nets[which].read_text()
    first = next(ln for ln in text.splitlines() if ln.startswith("X"))
    bad.write_text(text.replace(first, first + " nf=-1", 1))
    args = {"cell": bad if which == "cell" else nets["cell"], "inv": bad if which == "inverter" else nets["inverter"]}
    s, l = path_point()
    with pytest.raises(CheckError, match=rf"^cell crell_nand2 {deck} at 25 C: ngspice failed \(.*Effective channel "
                                         r"width <= 0\); deck .*check-failed/\w+/deck\.sp$"):
        path.direct_paths(kit, args["cell"], "crell_nand2", args["inv"], 25.0, ARCS, s, l)


# ---- today's values ----------------------------------------------------------------------------------
PATH_TODAY = CASES / "path_today.json"


def test_path_check_gives_todays_values(kit):
    """The path check's every arc of the spine cells and the reorder sample's OAI21 orders (both
    flavours) at 25 and 125 C, on the kit's FET model files in decks of at most 16 paths with
    the levels from the states deck alone, against the values its earlier form gave (the whole
    .lib section, decks of 64 paths that solved the levels again: tests/cases/path_today.json,
    `python tests/path_today.py` at the commit it names): each within 0.1 %."""
    from concurrent.futures import ThreadPoolExecutor
    today = json.loads(PATH_TODAY.read_text())
    want: dict = {}
    for key, v in today["values"].items():
        name, temp, pin, sense, table = key.split()
        want.setdefault((name, float(temp)), {})[(pin, sense, table)] = v
    net = lambda n: CASES / f"{n}.spice" if (CASES / f"{n}.spice").is_file() else CASES / "orders" / f"{n}.spice"

    def one(item):
        (name, temp), arcs = item
        return path.direct_paths(kit, net(name), name, CASES / "crell_inv.spice", temp, sorted(arcs),
                                 today["slew_s"], today["load_F"])
    with ThreadPoolExecutor(JOBS) as pool:
        got = dict(zip(want, pool.map(one, want.items())))
    moved, worst = [], (0.0, "")
    for (name, temp), arcs in want.items():
        for arc, v in arcs.items():
            rel = abs(got[(name, temp)][arc] / v - 1)
            worst = max(worst, (rel, f"{name} {temp:g} C {' '.join(arc)}"))
            if not rel <= 1e-3:
                moved.append(f"{name} {temp:g} C {' '.join(arc)}: {got[(name, temp)][arc]:.6g}, recorded {v:.6g}")
    n = sum(len(a) for a in want.values())
    print(f"\nFIGURE path check today's values: {n} arcs of commit {today['commit']}, worst {worst[0]:.2e} ({worst[1]})")
    assert n == len(today["values"]) == 140 and not moved, moved
