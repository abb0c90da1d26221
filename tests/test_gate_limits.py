"""Every gate of the benches, the reorder explanation, the state probabilities and the test
comparisons just inside and just past its limit, without ngspice: above and below where the
gate has both, its relative term and its absolute floor where it has both, one item planted
past its limit among items that pass, and its input removed or garbled (which must fail).

Each expected verdict is worked out here from the gate's own constants: a value at the
limit x (1 + EPS) fails, at the limit x (1 - EPS) passes.  A gate whose comparison flips
sense, drops its floor or its relative term, or judges the wrong side fails these tests.
`crell check`'s gates are tests/test_check_gates.py.
"""
from __future__ import annotations

import dataclasses
import math
from types import SimpleNamespace

import pytest

from crell.benches import history, leakage, timing
from crell.benches import switchover as sw
from crell.benches.devices import OP_VALUES, DeviceOp, StateOp
from crell.benches.leakage import SIDES_ABS_PER_DEVICE, SIDES_REL, StateError, fingers, parse_states, sides_abs, sides_limit
from crell.benches.ngspice import NgspiceError, Run, Unreadable, printed
from crell.char import SCREEN_FLOOR, SCREEN_TOL, choose_entries, choose_sides
from crell.corner import Corner
from crell.errors import CrellError
from crell.netlist.cases import NFET, PFET
from crell.netlist.parse import read_cell
from crell.orders import score
from crell.reorder import SAME_OP, same_op
from crell.reports.kit_compare import MEDIAN_MAX, compare, median_within
from crell.states.prob import SUM_TOL, read_state_prob
from crell.states.steady import FULL

from conftest import CASES

EPS = 1e-6              # just past: limit x (1 + EPS); just inside: limit x (1 - EPS)
VDD = 1.8
CORNER = Corner("tt", VDD, 25.0)
SIGNS = (1, -1)         # above and below


def _cell(name: str):
    return read_cell(CASES / f"{name}.spice")


# ---- 1. SAME_OP (crell/reorder.py) --------------------------------------------------------------
# The device bench's supply power against the leakage bench's, state by state: the same .op, so
# within SAME_OP (1e-4) of the leakage bench's value or the leakage bench's floor for the order's
# device fingers, sides_abs x VDD (a NAND2 here: 4 fingers).
def _ops(powers: dict[str, float]) -> dict:
    """Device-bench operating points whose supply side draws these powers (W)."""
    return {st: StateOp(st, {}, {"VVPWR": -p / VDD, "VVPB": 0.0, "VVGND": p / VDD, "VVNB": 0.0}, {})
            for st, p in powers.items()}


@pytest.mark.parametrize("w", [1e-9, 1e-14])       # the relative term governs, then the floor
def test_same_op_just_inside_and_just_past(w):
    nand = _cell("crell_nand2")
    lim = max(SAME_OP * w, SIDES_ABS_PER_DEVICE * 4 * VDD)
    assert (lim == SAME_OP * w) == (w == 1e-9)
    for sign in SIGNS:
        same_op(nand, CORNER, {"01": w}, _ops({"01": w + sign * (1 - EPS) * lim}))
        with pytest.raises(CrellError, match=r"crell_nand2 state 01 at tt_025C_1v80: .*not the same operating point"):
            same_op(nand, CORNER, {"01": w}, _ops({"01": w + sign * (1 + EPS) * lim}))


@pytest.mark.parametrize("planted", ["00", "01", "10", "11"])
def test_same_op_one_state_past(planted):
    """Four states, three within half their limit (both sides), one just past: that one is named."""
    nand = _cell("crell_nand2")
    w = {"00": 2e-9, "01": 1e-14, "10": 5e-12, "11": 3e-15}
    lim = {st: max(SAME_OP * v, sides_abs(nand) * VDD) for st, v in w.items()}
    p = {st: v + (-1) ** i * 0.5 * lim[st] for i, (st, v) in enumerate(w.items())}
    same_op(nand, CORNER, w, _ops(p))
    p[planted] = w[planted] - (1 + EPS) * lim[planted]
    with pytest.raises(CrellError, match=rf"crell_nand2 state {planted} at "):
        same_op(nand, CORNER, w, _ops(p))


def test_same_op_removed_or_garbled_input_fails():
    inv = _cell("crell_inv")
    w = {"0": 1e-12, "1": 2e-12}
    ops = _ops(w)
    with pytest.raises(KeyError):                      # a state the device bench did not give
        same_op(inv, CORNER, w, {"0": ops["0"]})
    rails = dict(ops["1"].rails)
    del rails["VVPB"]
    with pytest.raises(KeyError):                      # a supply current missing
        same_op(inv, CORNER, w, {**ops, "1": StateOp("1", {}, rails, {})})
    for bad in (math.nan, math.inf):                   # the device bench's value not a number
        with pytest.raises(CrellError, match="state 1 "):
            same_op(inv, CORNER, w, _ops({"0": 1e-12, "1": bad}))
    for bad in (math.nan, math.inf):                   # the leakage bench's
        with pytest.raises(CrellError, match="state 1 "):
            same_op(inv, CORNER, {"0": 1e-12, "1": bad}, ops)


# ---- 2. Kirchhoff at every stack node (crell/benches/switchover.py, KCL_REL, KCL_ABS) --------------
# Every node's residual within KCL_REL (1e-3) of the stack's output current or KCL_ABS (2e-17 A),
# whichever is larger: the op's own precision at these currents.
def _stack_text(st: sw.Stack, device: str, current: float, plant: str | None = None, d: float = 0.0) -> str:
    """The `print` lines of a stack carrying `current`, Kirchhoff exact at every node, with a
    residual `d` planted at node `plant` ('out' or an internal node): a drain-to-body GIDL
    current of the first device draining that node (the body is not a stack node)."""
    sign = 1 if "nfet" in device else -1
    lines = [f"i(vout_{st.name}) = {-sign * current!r}"] + [f"v(x{st.name}.{n}) = 0.5" for n in st.nodes]
    planted = False
    for n, drain, _, _ in st.devices():
        width = 1 if n == "xc" else st.widths[int(n[2:].split("u")[0]) - 1]
        vals = dict.fromkeys(sw.VALUES, 0.0)
        vals["id"] = current / width
        if drain == plant and not planted:
            vals["igidl"], planted = d, True
        lines += [f"@m.x{st.name}.{n}.m{device}[{x}] = {v!r}" for x, v in vals.items()]
    assert planted or plant is None
    return "\n".join(lines) + "\n"


NODES_OF = sw.Stack(2, 3, "isub")       # widths 2, 1, 1: nodes nb, n1, n2


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("current", [1e-12, 1e-15])     # the relative term governs, then the floor
def test_kcl_just_inside_and_just_past(device, current):
    st = NODES_OF
    lim = max(sw.KCL_REL * current, sw.KCL_ABS)
    assert (lim == sw.KCL_ABS) == (current == 1e-15)
    op = sw.read_stack(st, device, printed(_stack_text(st, device, current)))
    assert op.kcl <= lim * 1e-3 and op.total == pytest.approx(current, rel=1e-12)
    for node in ("out", *st.nodes):
        for sign in SIGNS:
            got = sw.read_stack(st, device, printed(_stack_text(st, device, current, node, sign * (1 - EPS) * lim)))
            assert got.kcl == pytest.approx((1 - EPS) * lim, rel=1e-9)
            with pytest.raises(ValueError, match="Kirchhoff residual"):
                sw.read_stack(st, device, printed(_stack_text(st, device, current, node, sign * (1 + EPS) * lim)))


def test_kcl_removed_or_garbled_input_fails():
    st, text = NODES_OF, _stack_text(NODES_OF, NFET, 1e-12)
    key = f"@m.x{st.name}.xn2u1.m{NFET}[ibs] = "
    assert key in text
    for bad in (text.replace(key + "0.0\n", ""),                  # a value removed
                text.replace(key + "0.0\n", key + "0.0x\n"),      # a value garbled
                text.replace(f"i(vout_{st.name}) = ", f"i(vout_{st.name}) := ")):
        # a value garbled is a line the reader cannot read (crell.benches.ngspice.printed)
        with pytest.raises((ValueError, Unreadable), match="no value for|cannot be read"):
            sw.read_stack(st, NFET, printed(bad))


# ---- 3. The output's full level (crell/benches/leakage.py, FULL_LEVEL) ----------------------------
# Every state's output within FULL_LEVEL (1 %) of VDD of the rail the cell's function gives.
def _leak_text(levels: dict[str, float]) -> str:
    return "".join(f"@state {st}\ni(vvpwr) = -1e-12\ni(vvpb) = 0\ni(vvgnd) = 1e-12\ni(vvnb) = 0\nv(y) = {v!r}\n"
                   for st, v in levels.items())


NAND2_Y = {"00": VDD, "01": VDD, "10": VDD, "11": 0.0}


def test_full_level_just_inside_and_just_past():
    """Each state of a NAND2 in turn off its rail, above and below (past the rail too), while
    the other states sit on theirs: just inside passes, just past fails naming the state."""
    nand, lim = _cell("crell_nand2"), leakage.FULL_LEVEL * VDD
    assert len(parse_states(nand, CORNER, _leak_text(NAND2_Y), "leakage", None)) == 4
    for st in NAND2_Y:
        for sign in SIGNS:
            ok = {**NAND2_Y, st: NAND2_Y[st] + sign * (1 - EPS) * lim}
            assert parse_states(nand, CORNER, _leak_text(ok), "leakage", None)[st].v_out == ok[st]
            bad = {**NAND2_Y, st: NAND2_Y[st] + sign * (1 + EPS) * lim}
            who = " ".join(f"{p}={b}" for p, b in zip("AB", st))
            with pytest.raises(StateError, match=rf"crell_nand2 state {who} .*not a full logic {int(NAND2_Y[st] > 0)}"):
                parse_states(nand, CORNER, _leak_text(bad), "leakage", None)


def test_full_level_removed_or_garbled_input_fails():
    nand = _cell("crell_nand2")
    text = _leak_text(NAND2_Y)
    one = "@state 10\ni(vvpwr) = -1e-12\ni(vvpb) = 0\ni(vvgnd) = 1e-12\ni(vvnb) = 0\nv(y) = 1.8\n"
    assert one in text
    # removed: named as a value not printed; garbled: the line the reader cannot read (neither
    # is a non-convergence: no failure message)
    for bad, why in ((text.replace(one, one.replace("v(y) = 1.8\n", "")), r"printed no value for v\(y\)"),
                     (text.replace(one, one.replace("v(y) = 1.8\n", "v(y) = 1.8.0V\n")),
                      r"line \d+ of ngspice's output .*cannot be read: 'v\(y\) = 1.8.0V'")):
        with pytest.raises(StateError, match=rf"crell_nand2 state A=1 B=0 .*{why}"):
            parse_states(nand, CORNER, bad, "leakage", None)
    with pytest.raises(StateError, match="state A=1 B=0 .*never reached"):
        parse_states(nand, CORNER, text.replace(one, ""), "leakage", None)


# ---- 3b. Supply and ground sides agree (crell/benches/leakage.py, SIDES_REL, SIDES_ABS_PER_DEVICE) -----
# |p - pg| within SIDES_REL of the larger side or SIDES_ABS_PER_DEVICE x the cell's device fingers
# (m counted) x VDD, whichever is larger.  The ground side moves, above and below the supply side.
def _sides_text(cell, i_supply: dict[str, float], i_ground: dict[str, float]) -> str:
    """Leakage-bench output of a NAND2-function cell: these supply and ground currents (A)."""
    return "".join(f"@state {st}\ni(vvpwr) = {-i_supply[st]!r}\ni(vvpb) = 0\ni(vvgnd) = {i_ground[st]!r}\n"
                   f"i(vvnb) = 0\nv({cell.output.lower()}) = {NAND2_Y[st]!r}\n" for st in NAND2_Y)


def _nand2_fingers(copies: int, m: int):
    """crell_nand2 with each device as `copies` parallel instances, each of multiplier `m`."""
    nand = _cell("crell_nand2")
    devs = [dataclasses.replace(d, name=f"{d.name}_{k}", params={**d.params, "m": float(m)})
            for d in nand.devices for k in range(copies)]
    return dataclasses.replace(nand, name=f"crell_nand2_x{copies}_m{m}", devices=devs)


def _sides_gaps(i: float, lim_above: float, lim_below: float, planted: str, k_planted: float, k_rest: float):
    """Ground currents off the supply's `i`: `planted` by k_planted x its limit (above, then
    below when negative), the rest by k_rest x theirs on alternating sides."""
    g = {}
    for n, st in enumerate(NAND2_Y):
        k = k_planted if st == planted else k_rest * (-1) ** n
        g[st] = i + k * (lim_above if k > 0 else lim_below)
    return g


@pytest.mark.parametrize("copies, m, i", [(1, 1, 1e-10), (1, 1, 1e-16), (4, 1, 1e-16), (1, 4, 1e-16), (4, 1, 1e-9)])
def test_sides_just_inside_and_just_past(copies, m, i):
    """The relative term (1e-10 A, 1e-9 A) and the per-finger floor (1e-16 A) of a 4-finger
    NAND2 and of 16-finger ones (16 instances; 4 of m=4): one state planted just past, above
    and below, while the others sit just inside on alternating sides; just inside passes."""
    cell = _nand2_fingers(copies, m)
    assert fingers(cell) == 4 * copies * m
    floor = SIDES_ABS_PER_DEVICE * fingers(cell)
    if i >= 1e-10:                                  # relative: of the larger side
        above, below = SIDES_REL * i / (1 - SIDES_REL), SIDES_REL * i
        assert SIDES_REL * i > floor
    else:
        above = below = floor
        assert SIDES_REL * (i + 2 * floor) < floor
    supply = dict.fromkeys(NAND2_Y, i)
    for planted in NAND2_Y:
        for sign in SIGNS:
            ok = _sides_gaps(i, above, below, planted, sign * (1 - EPS), 1 - EPS)
            got = parse_states(cell, CORNER, _sides_text(cell, supply, ok), "leakage", None)
            assert got[planted].power == pytest.approx(VDD * ok[planted], rel=1e-12)    # the ground side written
            bad = _sides_gaps(i, above, below, planted, sign * (1 + EPS), 1 - EPS)
            who = " ".join(f"{p}={b}" for p, b in zip("AB", planted))
            with pytest.raises(StateError, match=rf"{cell.name} state {who} .*disagree by .* {fingers(cell)} device "
                                                 "fingers"):
                parse_states(cell, CORNER, _sides_text(cell, supply, bad), "leakage", None)


def test_sides_floor_counts_the_device_fingers():
    """A 2-finger and a 16-finger cell's floors differ by the finger count (8x); 16 instances
    and 4 instances of m=4 have the same floor; a gap inside the 16-finger floor fails the
    4-finger NAND2, and one just past the 2-finger floor passes the 16-finger cell."""
    inv, nand = _cell("crell_inv"), _cell("crell_nand2")
    n16, m16 = _nand2_fingers(4, 1), _nand2_fingers(1, 4)
    assert (fingers(inv), fingers(nand), fingers(n16), fingers(m16)) == (2, 4, 16, 16)
    assert sides_abs(n16) == sides_abs(m16) == pytest.approx(8 * sides_abs(inv), rel=1e-15)
    assert sides_abs(inv) == pytest.approx(2 * SIDES_ABS_PER_DEVICE, rel=1e-15)
    for p, pg in ((1e-17, 2e-17), (2e-17, 1e-17)):      # both orders: the floor governs either way
        assert sides_limit(p, pg, VDD, n16) == pytest.approx(8 * sides_limit(p, pg, VDD, inv), rel=1e-15)
        assert sides_limit(p, pg, VDD, m16) == sides_limit(p, pg, VDD, n16)
    supply = dict.fromkeys(NAND2_Y, 1e-16)
    inside16 = {st: 1e-16 + (1 - EPS) * sides_abs(n16) for st in NAND2_Y}
    parse_states(n16, CORNER, _sides_text(n16, supply, inside16), "leakage", None)
    with pytest.raises(StateError, match=r"crell_nand2 state A=0 B=0 .*disagree .* 4 device fingers"):
        parse_states(nand, CORNER, _sides_text(nand, supply, inside16), "leakage", None)
    past2 = {st: 1e-16 + (1 + EPS) * sides_abs(inv) for st in NAND2_Y}
    parse_states(m16, CORNER, _sides_text(m16, supply, past2), "leakage", None)


def test_sides_removed_or_garbled_input_fails():
    """A side's current missing, or not a number, fails naming the state."""
    nand = _cell("crell_nand2")
    text = _sides_text(nand, dict.fromkeys(NAND2_Y, 1e-12), dict.fromkeys(NAND2_Y, 1e-12))
    one = "@state 01\ni(vvpwr) = -1e-12\ni(vvpb) = 0\ni(vvgnd) = 1e-12\ni(vvnb) = 0\n"
    assert one in text
    with pytest.raises(StateError, match=r"state A=0 B=1 .*printed no value for i\(vvgnd\)"):
        parse_states(nand, CORNER, text.replace(one, one.replace("i(vvgnd) = 1e-12\n", "")), "leakage", None)
    for bad in ("nan", "inf"):
        with pytest.raises(StateError, match=r"state A=0 B=1 .*disagree"):
            parse_states(nand, CORNER, text.replace(one, one.replace("i(vvgnd) = 1e-12", f"i(vvgnd) = {bad}")),
                         "leakage", None)
        with pytest.raises(StateError, match=r"state A=0 B=1 .*disagree"):
            parse_states(nand, CORNER, text.replace(one, one.replace("i(vvpb) = 0", f"i(vvpb) = {bad}")),
                         "leakage", None)


# ---- 4. The output settled when the measured edge starts (crell/benches/timing.py, vstart) --------
# vstart within SETTLED (2 %) of VDD of the rail the output leaves.
class _Th:
    input_rise = input_fall = output_rise = output_fall = 50.0
    slew_lower_rise = slew_lower_fall = 20.0
    slew_upper_rise = slew_upper_fall = 80.0
    derate = 1.0


def _inv_task():
    inv = _cell("crell_inv")
    arc = timing.arcs(inv)[0]
    return timing.task(inv, arc, arc.sides[0], CORNER, _Th, "* no models", [(1e-11, 1e-15), (2e-11, 2e-15)])


def _edges_text(t, vstart: dict) -> str:
    """Both points' edges of INV's arc (negative: the pin's rise takes the output from VDD to
    0), each settled at its end; `vstart` (point, edge) -> the output when the edge starts."""
    out = ""
    for k in (0, 1):
        for e in ("rise", "fall"):
            v0, v1 = (VDD, 0.0) if e == "rise" else (0.0, VDD)
            q = -3e-15 if e == "rise" else 3e-15            # a rising pin takes charge, a falling one gives it
            out += (f"@edge {k} {e} -\ndelay = 1e-11\nslew = 2e-11\ncharge = {q}\n"
                    f"vstart = {vstart.get((k, e), v0)!r}\nvlast = {v1!r}\n"
                    f"tlast = {dict(t.t_in[k])[(e, '-')] * 1e-9!r}\n@done {k} {e} -\n")
    return out


def test_vstart_just_inside_and_just_past(tmp_path, monkeypatch):
    """One edge of one point off its starting rail (above and below, past the rail too) while
    the other three start on theirs."""
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path / "cache"))
    t, lim, deck = _inv_task(), timing.SETTLED * VDD, tmp_path / "deck.sp"
    assert len(timing.read_task(t, Run(_edges_text(t, {}), deck))) == 2
    for k, load in ((0, "0.001"), (1, "0.002")):
        for e, rail in (("rise", VDD), ("fall", 0.0)):
            for sign in SIGNS:
                ok = _edges_text(t, {(k, e): rail + sign * (1 - EPS) * lim})
                assert len(timing.read_task(t, Run(ok, deck))) == 2
                bad = _edges_text(t, {(k, e): rail + sign * (1 + EPS) * lim})
                with pytest.raises(NgspiceError, match=rf"load {load} pF \(A {e}\): output not settled when"):
                    timing.read_task(t, Run(bad, deck))


def test_vstart_removed_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path / "cache"))
    t, deck = _inv_task(), tmp_path / "deck.sp"
    text = _edges_text(t, {})
    line = "@edge 1 fall -\ndelay = 1e-11\nslew = 2e-11\ncharge = 3e-15\nvstart = 0.0\n"
    assert line in text
    failed = r"point failed \(measurement\(s\) vstart failed\)"
    for v, why in (("", failed), ("vstart = 0.0x\n", r"line \d+ of ngspice's output .*cannot be read: 'vstart = 0.0x'"),
                   ("vstart = 1e999\n", failed)):          # removed, garbled, not finite
        bad = text.replace(line, line.replace("vstart = 0.0\n", v))
        with pytest.raises(NgspiceError, match=rf"load 0.002 pF \(A fall\): {why}"):
            timing.read_task(t, Run(bad, deck))


# ---- 5. The screens' floor (crell/char.py, SCREEN_TOL, SCREEN_FLOOR) ------------------------------
# A side state (an entry) is run on the whole grid when it exceeds the chosen ones' largest by
# more than SCREEN_TOL (0.1 %) of that value's magnitude, at least SCREEN_FLOOR (1e-14 s of a
# time, 1e-18 F of a capacitance).
def _pts(v: float, cap: float, n: int = 9) -> list:
    return [timing.Point(v, v, v, v, cap, cap) for _ in range(n)]


def _raise(pts: list, k: int, field: str, by: float) -> list:
    import dataclasses
    out = list(pts)
    out[k] = dataclasses.replace(out[k], **{field: getattr(out[k], field) + by})
    return out


@pytest.mark.parametrize("base, cap", [(1e-12, 1e-15), (1e-16, 1e-20), (-1e-16, 1e-20), (-1e-12, 1e-15)])
def test_choose_sides_at_the_floor_and_the_relative_term(base, cap):
    """Side 0 is needed (it is largest on cell_fall and fall_transition at point 0); side 1
    exceeds it at one place by the limit x (1 -+ EPS): left out just inside, chosen just past.
    |base| above SCREEN_FLOOR: the relative term; below it: the floor.  A side lower by any
    amount is never chosen."""
    mid = 4
    side0 = _raise(_raise(_pts(base, cap), 0, "cell_fall", 1e-9), 0, "fall_transition", 1e-9)
    for k, field, mag, floor in ((3, "cell_rise", base, SCREEN_FLOOR["time"]),
                                 (8, "rise_transition", base, SCREEN_FLOOR["time"]),
                                 (mid, "rise_capacitance", cap, SCREEN_FLOOR["capacitance"]),
                                 (mid, "fall_capacitance", cap, SCREEN_FLOOR["capacitance"])):
        lim = SCREEN_TOL * max(abs(mag), floor)
        assert (lim == SCREEN_TOL * floor) == (abs(mag) < floor)
        assert choose_sides({0: side0, 1: _raise(_pts(base, cap), k, field, (1 - EPS) * lim)}, mid) == [0]
        assert choose_sides({0: side0, 1: _raise(_pts(base, cap), k, field, (1 + EPS) * lim)}, mid) == [0, 1]
        assert choose_sides({0: side0, 1: _raise(_pts(base, cap), k, field, -1e3 * lim)}, mid) == [0]
    # a pin capacitance counts at the middle point only
    lim = SCREEN_TOL * max(abs(cap), SCREEN_FLOOR["capacitance"])
    assert choose_sides({0: side0, 1: _raise(_pts(base, cap), 3, "rise_capacitance", 10 * lim)}, mid) == [0]


def _measured(delays: dict[str, float], slews: dict[str, float], charges: dict[str, float]) -> timing.Measured:
    """A point whose pin-rise runs give these delays, slews and pin charges (/VDD) by entry."""
    p = timing.Point(0, 0, 0, 0, 0, 0)
    return timing.Measured(p, p, p, tuple((("rise", e), (delays[e], slews[e], charges[e])) for e in delays)
                           + ((("fall", "-"), (1e-10, 2e-11, 1e-15)),))


@pytest.mark.parametrize("base, cap", [(1e-12, 1e-15), (1e-16, 1e-20)])
@pytest.mark.parametrize("which", [0, 1, 2])        # delay, slew, pin charge
def test_choose_entries_at_the_floor_and_the_relative_term(base, cap, which):
    """Entry B is above the settled start by the limit x (1 -+ EPS) in one quantity at one of
    three points (A equals the settled start): chosen only just past; lower never."""
    floor = SCREEN_FLOOR["capacitance"] if which == 2 else SCREEN_FLOOR["time"]
    mag = cap if which == 2 else base
    lim = SCREEN_TOL * max(abs(mag), floor)
    for f, want in ((1 - EPS, ()), (1 + EPS, ("B",)), (-1e3, ())):
        pts = []
        for k in range(3):
            vals = [{e: base for e in "-AB"}, {e: base for e in "-AB"}, {e: cap for e in "-AB"}]
            if k == 1:
                vals[which]["B"] += f * lim
            pts.append(_measured(*vals))
        assert choose_entries(pts, (("A", "B"), ())) == (want, ()), f


def test_screens_removed_input_fails():
    """A side state with a screen point missing, or an entry with no run at a point, is an error."""
    with pytest.raises(ValueError):
        choose_sides({0: _pts(1e-12, 1e-15), 1: _pts(1e-12, 1e-15, 8)}, 4)
    p = timing.Point(0, 0, 0, 0, 0, 0)
    no_b = timing.Measured(p, p, p, ((("rise", "-"), (1e-10, 2e-11, 1e-15)), (("rise", "A"), (1e-10, 2e-11, 1e-15)),
                                     (("fall", "-"), (1e-10, 2e-11, 1e-15))))
    with pytest.raises(KeyError):
        choose_entries([no_b], (("A", "B"), ()))


# ---- 6. The mechanism split (crell/orders/score.py, SPLIT_REL) -----------------------------------
# The mechanisms must sum to the supply current within SPLIT_REL (1e-3) or the leakage bench's
# floor for the cell's device fingers (sides_abs: a NAND2, 4 x 2.2e-16 A), whichever is larger.  Below: a current missing from the split; above: one
# counted twice.  (tests/test_rules.py holds the upper side at 1 %.)
def _nand2_order(total: float, channel: float) -> score.OrderStates:
    """NAND2 in state A=0 B=1 (the nfet stack off): supply current `total`, the bottom nfet's
    channel current `channel`, every other current 0."""
    nand = _cell("crell_nand2")
    nodes = {"A": 0.0, "B": VDD, "Y": VDD, "n1": 0.1, "VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
    devs = {}
    for d in nand.devices:
        vals = dict.fromkeys(OP_VALUES, 0.0)
        if d.s == "VGND":
            vals["id"] = channel
        devs[d.name] = DeviceOp(d.name, d.polarity, 4.0, nodes[d.g], nodes[d.d], nodes[d.s], nodes[d.b], vals)
    op = StateOp("01", nodes, {"VVPWR": -total, "VVPB": 0.0, "VVGND": total, "VVNB": 0.0}, devs)
    return score.OrderStates(nand, True, {"01": total * VDD}, {"01": op})


@pytest.mark.parametrize("total", [1e-11, 1e-13])      # the relative term governs, then the floor
def test_split_just_inside_and_just_past(total):
    lim = max(score.SPLIT_REL * total, SIDES_ABS_PER_DEVICE * 4)
    assert (lim == SIDES_ABS_PER_DEVICE * 4) == (total == 1e-13)
    for sign in SIGNS:                                  # -1: the lower side, a current missing
        got = score.mechanisms(_nand2_order(total, total + sign * (1 - EPS) * lim), "01", VDD)
        assert got["channel"] == pytest.approx(total + sign * (1 - EPS) * lim, rel=1e-12)
        with pytest.raises(CrellError, match=r"crell_nand2 state 01: the mechanisms sum to .*missing from the split"):
            score.mechanisms(_nand2_order(total, total + sign * (1 + EPS) * lim), "01", VDD)


def test_split_removed_input_fails():
    o = _nand2_order(1e-12, 1e-12)
    op = o.ops["01"]
    rails = {k: v for k, v in op.rails.items() if k != "VVPB"}
    with pytest.raises(KeyError):                       # a supply current missing
        score.mechanisms(score.OrderStates(o.cell, True, o.leakage, {"01": StateOp("01", op.nodes, rails, op.devices)}),
                         "01", VDD)
    devs = dict(op.devices)
    devs.pop(next(d.name for d in o.cell.devices if d.s == "VGND"))
    with pytest.raises(KeyError):                       # a device's operating point missing
        score.mechanisms(score.OrderStates(o.cell, True, o.leakage, {"01": StateOp("01", op.nodes, op.rails, devs)}),
                         "01", VDD)


# ---- 7. The state probabilities sum to 1 (crell/states/prob.py, SUM_TOL) --------------------------
# A cell's state lines must sum to 1 within SUM_TOL (1e-6, absolute; a sum has no relative term).
def _prob_file(tmp_path, lines: list[str]):
    p = tmp_path / "prob.txt"
    p.write_text("# state probabilities\n" + "\n".join(lines) + "\n")
    return read_state_prob(p)


def _ab(extra: float, pins=("A", "B")) -> list[str]:
    a, b = pins
    vals = [0.25, 0.25, 0.25, 0.25 + extra]
    return [f"{w} {v!r}" for w, v in zip((f"!{a}&!{b}", f"!{a}&{b}", f"{a}&!{b}", f"{a}&{b}"), vals)]


def test_sum_just_inside_and_just_past(tmp_path):
    for sign in SIGNS:
        w = _prob_file(tmp_path, _ab(sign * (1 - EPS) * SUM_TOL)).weights(["A", "B"], "c")
        assert sum(w.values()) == pytest.approx(1 + sign * (1 - EPS) * SUM_TOL, abs=1e-15)
        with pytest.raises(CrellError, match=r"prob.txt:2: the state probabilities of c \(A B\) sum to .*, not 1"):
            _prob_file(tmp_path, _ab(sign * (1 + EPS) * SUM_TOL)).weights(["A", "B"], "c")


def test_sum_one_pin_set_past(tmp_path):
    """Two cells' pin sets in one file: the one past (1.5 x SUM_TOL) fails, naming its first
    line; the other (0.5 x SUM_TOL below) gives its weights."""
    for past in ("AB", "CD"):
        lines = (_ab(1.5 * SUM_TOL if past == "AB" else -0.5 * SUM_TOL)
                 + _ab(1.5 * SUM_TOL if past == "CD" else -0.5 * SUM_TOL, ("C", "D")))
        sp = _prob_file(tmp_path, lines)
        good, bad = (["C", "D"], ["A", "B"]) if past == "AB" else (["A", "B"], ["C", "D"])
        assert len(sp.weights(good, "good")) == 4
        with pytest.raises(CrellError, match=rf"prob.txt:{2 if past == 'AB' else 6}: the state probabilities of bad"):
            sp.weights(bad, "bad")


def test_sum_removed_or_garbled_input_fails(tmp_path):
    lines = _ab(0.0)
    assert len(_prob_file(tmp_path, lines).weights(["A", "B"], "c")) == 4
    with pytest.raises(CrellError, match=r"prob.txt:2: the state probabilities of c \(A B\) sum to 0.75, not 1"):
        _prob_file(tmp_path, lines[:3]).weights(["A", "B"], "c")          # a state removed
    with pytest.raises(CrellError, match=r"prob.txt:3: '0.25x' is not a probability"):
        _prob_file(tmp_path, [lines[0], lines[1].replace("0.25", "0.25x")] + lines[2:])
    with pytest.raises(CrellError, match=r"prob.txt: no probability for input\(s\) A B of c"):
        _prob_file(tmp_path, ["C 0.5"]).weights(["A", "B"], "c")


# ---- 8. The level tests of entry histories (crell/benches/history.py) -------------------------------
# A device is on when its gate is on the conducting side of VDD/2; a connected inner node is
# weak when it is more than FULL (5 %) of VDD from both rails (crell.states.steady.FULL).
@pytest.mark.parametrize("pol, cell, node, gate", [("n", "crell_nand2", "n1", "A"), ("p", "crell_nor3", "p1", "A")])
def test_on_at_half_vdd(pol, cell, node, gate):
    """The one device that connects `node` (its other neighbour held off) at VDD/2 -+ a step:
    n on just above, p on just below; at VDD/2 itself neither."""
    c = _cell(cell)
    off = {"n": 0.0, "p": VDD}[pol]
    base = {p: off for p in c.inputs}
    half = VDD / 2
    for v, on in ((half * (1 + EPS), pol == "n"), (half * (1 - EPS), pol == "p"), (half, False)):
        nodes = {**base, gate: v, **{n: 0.5 * VDD for n in history.inner_nodes(c)}}
        assert history.connected(c, node, nodes, VDD) is on, v
        assert (node in history.floating(c, nodes, VDD)) is not on, v


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_weak_at_full(rail):
    """NAND2's n1, connected to Y (A on): just inside FULL x VDD of either rail it is not weak,
    just past it is, on either side of the rail."""
    c, lim = _cell("crell_nand2"), FULL * VDD
    for sign in SIGNS:
        for f, weak in ((1 - EPS, False), (1 + EPS, True)):
            nodes = {"A": VDD, "B": 0.0, "n1": rail + sign * f * lim}
            assert history.weak(c, nodes, VDD) == ({"n1"} if weak else set()), (rail, sign, f)


@pytest.mark.parametrize("planted", ["n1", "n2"])
def test_weak_one_node_past(planted):
    """NAND3 with A and B on (n1 and n2 connected to Y): one node just past FULL x VDD below VDD,
    the other just inside: only the planted one is weak."""
    c, lim = _cell("crell_nand3"), FULL * VDD
    nodes = {"A": VDD, "B": VDD, "C": 0.0, "n1": VDD - (1 - EPS) * lim, "n2": VDD - (1 - EPS) * lim}
    assert history.weak(c, nodes, VDD) == set()
    nodes[planted] = VDD - (1 + EPS) * lim
    assert history.weak(c, nodes, VDD) == {planted}


def test_levels_removed_input_fails():
    c = _cell("crell_nand2")
    with pytest.raises(KeyError):                      # the inner node's level missing
        history.weak(c, {"A": VDD, "B": 0.0}, VDD)
    with pytest.raises(KeyError):                      # a gate's level missing (the other gate off)
        history.floating(c, {"B": 0.0, "n1": 0.5}, VDD)


# ---- 9. The kit-table median (crell/reports/kit_compare.py, MEDIAN_MAX) ------------------------------
# The statement of work: the median error of the kit's own cells re-derived from plain netlists
# at most 25 % (tests/test_kit_tables.py).
def _kit_rows(errors: list[float], sign: int):
    keys = [("sky130_fd_sc_hd__inv_1", "A", "cell_rise", 1e-11 * (i + 1), 1e-15) for i in range(len(errors))]
    kit = {k: 1e-10 * (i + 1) for i, k in enumerate(keys)}
    crell = {k: kit[k] * (1 + sign * e) for k, e in zip(keys, errors)}
    return crell, kit


@pytest.mark.parametrize("flip", [False, True])
def test_median_just_inside_and_just_past(flip):
    """Five values, the middle one at MEDIAN_MAX x (1 -+ EPS), above and below the kit's, in
    both orders; one value far past among values inside is not the median."""
    for sign in SIGNS:
        for f, ok in ((1 - EPS, True), (1 + EPS, False)):
            errors = [0.1, 0.2, MEDIAN_MAX * f, 0.3, 0.4]
            rows, median = compare(*_kit_rows(errors[::-1] if flip else errors, sign))
            assert median == pytest.approx(MEDIAN_MAX * f, rel=1e-12)
            assert median_within(median) is ok
    rows, median = compare(*_kit_rows([0.1, 0.2, 0.2, 0.3, 10.0][::-1 if flip else 1], 1))
    assert median_within(median) and max(r.rel_err for r in rows) == pytest.approx(10.0)


def test_median_removed_or_garbled_input_fails():
    crell, kit = _kit_rows([0.1, 0.2, 0.3], 1)
    missing = dict(crell)
    missing.pop(next(iter(missing)))
    with pytest.raises(CrellError, match="no Crell value for"):
        compare(missing, kit)
    with pytest.raises(CrellError, match="nothing to compare"):
        compare(crell, {})
    k = next(iter(kit))
    for c, kv in ((math.nan, kit[k]), (kit[k], math.nan), (math.inf, kit[k]), (kit[k], 0.0)):
        with pytest.raises(CrellError, match="not a value a relative error is taken of"):
            compare({k: c}, {k: kv})
    assert not median_within(math.nan)


# ---- 10a. OpenSTA's report_power against the Liberty (tests/test_leakage.py, 1e-5) ------------------
# opensta_against_liberty gives the worst relative difference over every state; its callers
# (tests/test_leakage.py, tests/test_family.py) hold it under 1e-5.  OpenSTA and the Liberty
# reader are replaced here by the numbers given.
def _opensta(monkeypatch, tmp_path, liberty: dict, opensta: dict) -> float:
    import test_leakage
    lib = SimpleNamespace(units={"leakage_power": 1e-9}, cells={
        "c": SimpleNamespace(leakage=[(w, v) for w, v in liberty.items()],
                             cell_leakage_power=sum(liberty.values()) / len(liberty))})
    monkeypatch.setattr(test_leakage, "read_library", lambda path: lib)
    monkeypatch.setattr(test_leakage, "leakage_per_state", lambda libs, cases, work: dict(opensta))
    n, worst = test_leakage.opensta_against_liberty(["c.lib"], {"c": SimpleNamespace(inputs=["A", "B"])}, tmp_path)
    assert n == len(liberty)
    return worst


LIB = {"!A&!B": 2.0, "!A&B": 3.0, "A&!B": 5.0, "A&B": 7.0}       # nW
BITS = {"!A&!B": "00", "!A&B": "01", "A&!B": "10", "A&B": "11"}


@pytest.mark.parametrize("planted", list(LIB))
def test_opensta_worst_state(monkeypatch, tmp_path, planted):
    """One state's OpenSTA value off the Liberty's by 1e-5 x (1 -+ EPS), above and below, the
    others by half that on alternating sides: the worst is that state's."""
    for sign in SIGNS:
        for f in (1 - EPS, 1 + EPS):
            got = {("c", BITS[w]): v * 1e-9 * (1 + (-1) ** i * 0.5e-5) for i, (w, v) in enumerate(LIB.items())}
            got[("c", BITS[planted])] = LIB[planted] * 1e-9 * (1 + sign * f * 1e-5)
            worst = _opensta(monkeypatch, tmp_path, LIB, got)
            import test_leakage
            assert worst == pytest.approx(f * 1e-5, rel=1e-6) and test_leakage.report_power_within(worst) is (f < 1)


def test_opensta_removed_state_fails(monkeypatch, tmp_path):
    got = {("c", BITS[w]): v * 1e-9 for w, v in LIB.items()}
    del got[("c", "10")]
    with pytest.raises(KeyError):
        _opensta(monkeypatch, tmp_path, LIB, got)


def test_opensta_garbled_values_fail(monkeypatch, tmp_path):
    """A Liberty leakage of 0, below 0 or not a number, or an OpenSTA value not a number, fails."""
    import test_leakage
    good = {("c", BITS[w]): v * 1e-9 for w, v in LIB.items()}
    for bad in (0.0, -3.0, math.nan):
        with pytest.raises(AssertionError, match="not a measured leakage"):
            _opensta(monkeypatch, tmp_path, {**LIB, "A&B": bad}, good)
    worst = _opensta(monkeypatch, tmp_path, LIB, {**good, ("c", "11"): math.nan})
    assert not test_leakage.report_power_within(worst)


# ---- 10b. The bench's integration against its tight-step reference (tests/test_timing.py) ------------
# Table values within REF_REL (0.5 %) of the reference or REF_ABS (0.2 ps), whichever is larger;
# pin capacitance within REF_REL, no floor.
@pytest.mark.parametrize("ref", [300e-12, 20e-12, -20e-12, -300e-12])
def test_bench_reference_just_inside_and_just_past(ref):
    from test_timing import REF_ABS, REF_REL, ref_within
    lim = max(REF_REL * abs(ref), REF_ABS)
    assert (lim == REF_ABS) == (abs(ref) == 20e-12)
    for sign in SIGNS:
        assert ref_within(ref + sign * (1 - EPS) * lim, ref)
        assert not ref_within(ref + sign * (1 + EPS) * lim, ref)


@pytest.mark.parametrize("ref", [2e-15, 1e-19])
def test_bench_reference_pin_capacitance(ref):
    from test_timing import REF_REL, cap_within
    for sign in SIGNS:
        assert cap_within(ref * (1 + sign * (1 - EPS) * REF_REL), ref)
        assert not cap_within(ref * (1 + sign * (1 + EPS) * REF_REL), ref)


def test_bench_reference_garbled_fails():
    from test_timing import cap_within, ref_within
    for a, b in ((math.nan, 1e-10), (1e-10, math.nan), (math.inf, 1e-10)):
        assert not ref_within(a, b) and not cap_within(a, b)


# ---- 10c. The check's integration against its fixed-step reference (tests/test_check.py) --------------
# Every delay and transition within ACC_REL (0.5 %) of the reference or ACC_ABS (0.2 ps).
@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("ref", [300e-12, 20e-12])
def test_check_reference_one_value_past(flip, ref):
    """Four values: three at half their limit, one at the limit x (1 -+ EPS) above or below; the
    worst is that one, in either order."""
    from test_check import ACC_ABS, ACC_REL, acc_within, acc_worst
    lim = lambda b: max(ACC_REL * abs(b), ACC_ABS)
    others = [("a", 100e-12 + 0.5 * lim(100e-12), 100e-12), ("b", 5e-12 - 0.5 * lim(5e-12), 5e-12),
              ("c", 2e-9 + 0.5 * lim(2e-9), 2e-9)]
    for sign in SIGNS:
        for f in (1 - EPS, 1 + EPS):
            pairs = others + [("planted", ref + sign * f * lim(ref), ref)]
            worst = acc_worst(pairs[::-1] if flip else pairs)
            assert worst[1] == "planted" and worst[0] == pytest.approx(f, rel=1e-9)
            assert acc_within(worst) is (f < 1)


def test_check_reference_removed_or_garbled_fails():
    from test_check import acc_within, acc_worst
    with pytest.raises(ValueError, match="no values"):
        acc_worst([])
    worst = acc_worst([("a", 1e-10, 1e-10), ("nan", math.nan, 1e-10), ("b", 2e-10, 2e-10)])
    assert worst[1] == "nan" and not acc_within(worst)


# ---- 10d. The XOR2 direct entry runs move past 5 % or 2 ps (tests/test_histories.py) ------------------
# Some edge's largest history above its settled start by more than MOVED_REL (5 %) of it or
# MOVED_ABS (2 ps), crell check's bound: only above (the tables hold the largest).
@pytest.mark.parametrize("settled", [100e-12, 20e-12])
@pytest.mark.parametrize("i", [0, 1])
def test_history_moves_just_inside_and_just_past(settled, i):
    from test_histories import MOVED_ABS, MOVED_REL, history_moves
    lim = max(MOVED_REL * settled, MOVED_ABS)
    assert (lim == MOVED_ABS) == (settled == 20e-12)
    other = 50e-12

    def runs(a: float, b: float) -> dict:
        pair = lambda x: (x, other) if i == 0 else (other, x)
        return {"": pair(settled), "A": pair(a), "B": pair(b)}
    for a, b, moved in ((settled + (1 - EPS) * lim, settled, False), (settled + (1 + EPS) * lim, settled, True),
                        (settled - 10 * lim, settled, False),              # below never counts
                        (settled - 10 * lim, settled + (1 + EPS) * lim, True),   # one entry of two past
                        (settled + (1 + EPS) * lim, settled - 10 * lim, True)):
        assert history_moves(runs(a, b), i) is moved, (a, b)
        assert history_moves(runs(a, b), 1 - i) is False          # the other quantity did not move


def test_history_moves_removed_or_garbled_fails():
    from test_histories import history_moves
    with pytest.raises(KeyError):                      # no settled start
        history_moves({"A": (30e-12, 1e-11), "B": (20e-12, 1e-11)}, 0)
    assert history_moves({"": (math.nan, 1e-11), "A": (30e-12, 1e-11)}, 0) is False
