"""Entry histories: the tables hold the largest over side states and over every way of entering
an edge's start state, against a direct deck written apart from the bench.

The direct deck (tests/decks/entry_direct.sp) shares nothing with crell.benches.timing: its
own template (str.format), one instance of the cell per run in one batch-mode transient,
PWL inputs, .meas in the netlist, its own reader, the FULL kit library, and the arcs of XOR2
written out here (X = A ^ B: the pin's edge is positive with the other input at 0).  It runs
every history (settled, and entered by each input's edge) of every arc at fixed off-grid
points; OpenSTA (report_dcalc) reads Crell's Liberty at the same points.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from crell.benches import history, timing
from crell.char import SCREEN_TOL, choose_entries
from crell.sta.driver import dcalc

from conftest import CASES, JOBS, ROOT

DECK = ROOT / "tests" / "decks" / "entry_direct.sp"
PATCH = ROOT / "tests" / "patches" / "settled_only.diff"
VDD = 1.8
REL, ABS = 0.05, 2e-12          # the specification's bound: 5 % or 2 ps
# fixed off-grid points (s, F): none on the grid's slews or loads (crell.benches.timing); the
# last is in the grid's last slew interval, where B's history moves the reordered XOR2 most
POINTS = [(0.021e-9, 8.2e-15), (0.40e-9, 1.73e-15), (0.12e-9, 0.75e-15), (0.065e-9, 40e-15), (1.1e-9, 0.75e-15)]
XOR2 = {"crell_xor2": CASES / "crell_xor2.spice",        # A at the output of both nfet stacks
        # a reordered XOR2 whose B devices sit at the output
        "crell_xor2_nB_A_Bn_An_pAn_Bn_A_B": CASES / "orders" / "crell_xor2_nB_A_Bn_An_pAn_Bn_A_B.spice"}


# ---- the direct deck ----------------------------------------------------------------------
def _runs():
    """Every run of XOR2: (pin, other input's level, pin edge, entry) with entry '' for the
    settled start or the input whose edge enters the start state."""
    return [(pin, q, edge, entry) for pin in "AB" for q in (0, 1) for edge in ("rise", "fall")
            for entry in ("", "A", "B")]


def _out_rises(q: int, edge: str) -> bool:
    return (edge == "rise") == (q == 0)      # X = A ^ B


def direct_deck(name: str, netlist: Path, slew: float, load: float, models: str) -> tuple[str, list]:
    ramp = slew / 0.6                        # 20-80 % thresholds, slew_derate 1: the full ramp
    wait = 1e-9 + 4 * ramp + 100e-9 / 1e-12 * load      # 1 ns + 4 ramps + 100 ns per pF (settling is read)
    t1 = 0.1e-9                              # the entry edge starts
    t0 = t1 + ramp + wait                    # every measured edge starts
    # off-round stop and step: a round pair let ngspice end on a ~1e-24 s sliver ("timestep too small")
    tstop = t0 + ramp + wait + 0.0137e-9
    step = min(1.73e-12, max(0.437e-12, ramp / 47))
    inst, meas, runs = [], [], _runs()
    for i, (pin, q, edge, entry) in enumerate(runs):
        other = "B" if pin == "A" else "A"
        start = {pin: 0 if edge == "rise" else 1, other: q}
        wave = {}
        for p in "AB":
            v_start = VDD * start[p]
            if p == entry:           # the neighbouring state, then this input's edge into the start state
                pts = [(0, VDD - v_start), (t1, VDD - v_start), (t1 + ramp, v_start)]
            else:
                pts = [(0, v_start)]
            if p == pin:             # the measured edge
                pts += [(t0, v_start), (t0 + ramp, VDD - v_start)]
            wave[p] = " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in pts)
        inst.append(f"X{i} a{i} b{i} VGND VNB VPB VPWR x{i} {name}\n"
                    f"VA{i} a{i} 0 PWL({wave['A']})\nVB{i} b{i} 0 PWL({wave['B']})\nC{i} x{i} 0 {load * 1e15:.6g}f")
        up = _out_rises(q, edge)
        io, oo = ("RISE" if edge == "rise" else "FALL"), ("RISE" if up else "FALL")
        a, b = (0.2, 0.8) if up else (0.8, 0.2)
        td = f"TD={t0 * 1e9:.6g}n"
        meas += [f".meas tran d{i} TRIG v({pin.lower()}{i}) VAL={VDD / 2:.6g} {td} {io}=1 "
                 f"TARG v(x{i}) VAL={VDD / 2:.6g} {td} {oo}=1",
                 f".meas tran s{i} TRIG v(x{i}) VAL={VDD * a:.6g} {td} {oo}=1 TARG v(x{i}) VAL={VDD * b:.6g} {td} {oo}=1",
                 f".meas tran v{i} FIND v(x{i}) AT={t0 * 1e9:.6g}n"]
    text = DECK.read_text().format(cell=name, slew_ns=f"{slew * 1e9:.6g}", load_ff=f"{load * 1e15:.6g}",
                                   runs=len(runs), t0_ns=f"{t0 * 1e9:.6g}", models=models, temp="25", netlist=netlist,
                                   vdd=VDD, instances="\n".join(inst), step_ns=f"{step * 1e9:.6g}",
                                   tstop_ns=f"{tstop * 1e9:.6g}", measures="\n".join(meas))
    return text, runs


def read_direct(out: str, runs: list, where: str) -> list[tuple[float, float]]:
    """(delay, slew) per run; a missing or failed measurement, or an output not settled when
    its measured edge starts, fails the test naming the run and the deck."""
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^\s*([dsv]\d+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    res = []
    for i, (pin, q, edge, entry) in enumerate(runs):
        name = f"{where} run {i} ({pin} {edge}, other input {q}, entered by {entry or 'none'})"
        assert all(f"{k}{i}" in got for k in "dsv"), f"{name}: a measurement failed"
        want_start = 0.0 if _out_rises(q, edge) else VDD
        assert abs(got[f"v{i}"] - want_start) <= 0.02 * VDD, f"{name}: output not settled at the edge"
        res.append((got[f"d{i}"], got[f"s{i}"]))
    return res


def _run_direct(job):
    name, netlist, (slew, load), models, work = job
    deck, runs = direct_deck(name, netlist, slew, load, models)
    path = work / f"{name}_{slew * 1e12:.0f}ps_{load * 1e18:.0f}aF.sp"
    path.write_text(deck)
    p = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
    assert p.returncode == 0, f"{path}: ngspice exited {p.returncode}: {p.stderr[-500:]}"
    assert "error" not in p.stdout.lower() + p.stderr.lower(), f"{path}: {p.stdout[-500:]}"
    return read_direct(p.stdout, runs, str(path))


@pytest.fixture(scope="module")
def direct(kit, tmp_path_factory):
    """{(cell, pin, sense, table, point): {entry: value}} from the direct decks."""
    work = tmp_path_factory.mktemp("entry_direct")
    jobs = [(n, p, pt, kit.full_lib_line(), work) for n, p in XOR2.items() for pt in POINTS]
    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        got = list(ex.map(_run_direct, jobs))
    out: dict[tuple, dict] = {}
    for (name, _, pt, _, _), vals in zip(jobs, got):
        for (pin, q, edge, entry), (d, s) in zip(_runs(), vals):
            sense = "positive_unate" if q == 0 else "negative_unate"
            up = _out_rises(q, edge)
            out.setdefault((name, pin, sense, "cell_rise" if up else "cell_fall", pt), {})[entry] = d
            out.setdefault((name, pin, sense, "rise_transition" if up else "fall_transition", pt), {})[entry] = s
    return out


def _libs(spine, family) -> list[Path]:
    return ([p for p in spine[25.0][2] if p.name.startswith("crell_xor2__")]
            + [p for p in family[25.0][2] if p.name.startswith("crell_xor2_nB_A_Bn_An_pAn_Bn_A_B__")])


def compare(libs: list[Path], direct: dict, work: Path, cells: dict) -> list[tuple]:
    """(cell, pin, sense, table, point, OpenSTA s, direct largest s, settled s, ok) rows."""
    pts = [(cells[n], pin, s * 1e9, l * 1e12) for n in XOR2 for pin in "AB" for s, l in POINTS]
    sta = dcalc(libs, pts, work)
    rows = []
    for (c, pin, s, l), st in zip(pts, sta):
        pt = (s * 1e-9, l * 1e-12)
        pt = min(POINTS, key=lambda p: abs(p[0] - pt[0]) + abs(p[1] - pt[1]) * 1e3)
        for (sense, table), v in st.items():
            runs = direct[(c.name, pin, sense, table, pt)]
            top = max(runs.values())
            rows.append((c.name, pin, sense, table, pt, v * 1e-9, top, runs[""],
                         abs(v * 1e-9 - top) <= max(REL * top, ABS)))
    return rows


def test_direct_deck_conventions_are_the_kits(kit):
    """The direct deck writes its own thresholds (50 % delays, 20-80 % slews, derate 1): they
    must be what the kit's Liberty header says, read here with a regex of its own."""
    text = kit.cell_liberty.read_text()[:20000]
    got = {k: float(v) for k, v in re.findall(r"^\s*(\w+_threshold_pct_\w+|slew_derate_from_library)\s*:\s*([0-9.]+)",
                                             text, re.M)}
    want = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
            "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
            "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1}
    assert got == want, got


def test_direct_deck_sees_history(direct):
    """The direct deck itself: some arc moves past the bound with its history (else the tests
    below could not tell settled-only tables from the new ones)."""
    moved = [(k, r) for k, r in direct.items() if max(r.values()) - r[""] > max(REL * r[""], ABS)]
    assert moved, "no history moved any XOR2 arc past 5 % or 2 ps"
    print(f"\nFIGURE xor2 direct histories: {len(moved)} of {len(direct)} (arc, table, point) values move past "
          f"the bound; largest {max((max(r.values()) - r['']) / r[''] for _, r in moved):.1%} above settled")


def test_tables_hold_the_largest_history(spine, family, direct, kit, tmp_path):
    from crell.char import load_cells
    cells = {c.name: c for c in load_cells(kit, list(XOR2.values()))}
    rows = compare(_libs(spine, family), direct, tmp_path, cells)
    assert len(rows) == 2 * 2 * 8 * len(POINTS)          # cells x pins x (2 senses x 4 tables) x points
    bad = [r for r in rows if not r[-1]]
    worst = max(rows, key=lambda r: abs(r[5] - r[6]) / r[6])
    print(f"\nFIGURE xor2 tables against the largest direct history: {len(rows)} values, worst "
          f"{abs(worst[5] - worst[6]) / worst[6]:.2%} ({worst[0]} {worst[1]} {worst[2]} {worst[3]} at "
          f"{worst[4][0] * 1e9:.3g} ns {worst[4][1] * 1e15:.3g} fF)")
    assert not bad, bad


def test_settled_only_tables_fail(kit, direct, tmp_path):
    """A copy of Crell with tests/patches/settled_only.diff (a deliberate test bug: no edge gets
    entry histories) writes XOR2 tables that miss the largest history past the bound."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "crell", copy / "crell", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    out = tmp_path / "lib"
    cmd = [sys.executable, "-m", "crell.cli", "char", *map(str, XOR2.values()), "--out", str(out), "-j", str(JOBS)]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=copy,
                       env={**__import__("os").environ, "PYTHONPATH": str(copy)})
    assert r.returncode == 0, r.stderr[-2000:]
    from crell.char import load_cells
    cells = {c.name: c for c in load_cells(kit, list(XOR2.values()))}
    libs = sorted(out.glob("*__tt_025C_1v80.lib"))
    assert len(libs) == 2, list(out.iterdir())
    rows = compare(libs, direct, tmp_path / "sta", cells)
    bad = [r for r in rows if not r[-1]]
    for r in bad:
        print(f"\nFIGURE settled-only tables: {r[0]} {r[1]} {r[2]} {r[3]} at {r[4][0] * 1e9:.3g} ns "
              f"{r[4][1] * 1e15:.3g} fF: OpenSTA {r[5] * 1e12:.1f} ps, largest direct history {r[6] * 1e12:.1f} ps "
              f"({abs(r[5] - r[6]) / r[6]:.1%}; bound 5 % or 2 ps)")
    assert bad, "the settled-only tables passed"
    assert {r[0] for r in bad} == set(XOR2), "the settled-only tables fail on one XOR2 only"
    # crell check, with its own entries and points, fails the same tables on both cells
    from crell.checks.check import check
    got = check(libs, list(XOR2.values()), kit, workers=JOBS)
    missed = [r for r in got if not r.ok]
    for r in missed:
        print(f"FIGURE settled-only tables, crell check: {r.line()}")
    assert {r.cell for r in missed} == set(XOR2)
    assert {r.entry for r in missed} <= {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


# ---- the largest over entries, and which entries run the whole grid ------------------------
def _measured(values: dict[str, float]) -> timing.Measured:
    """A fake point whose pin-rise runs give these delays (slew and charge fixed)."""
    pt = lambda d: timing.Point(d, 1e-10, 2e-11, 2e-11, 1e-15, 1e-15)
    return timing.Measured(pt(max(values.values())), pt(min(values.values())), pt(values["-"]),
                           tuple((("rise", e), (d, 2e-11, 1e-15)) for e, d in values.items())
                           + ((("fall", "-"), (1e-10, 2e-11, 1e-15)),))


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_choose_entries_takes_the_larger_entry(order):
    """Unequal entries in both orders: the one above the settled start is chosen, the one
    below it never; an entry just past SCREEN_TOL above is chosen, one just inside is not."""
    hi, lo = order
    pts = [_measured({"-": 1e-10, hi: 1.1e-10, lo: 0.9e-10})]
    assert choose_entries(pts, (order, ())) == ((hi,), ())
    for f, chosen in ((1 + 1.01 * SCREEN_TOL, (hi,)), (1 + 0.99 * SCREEN_TOL, ())):
        pts = [_measured({"-": 1e-10, hi: 1e-10 * f, lo: 0.9e-10})]
        assert choose_entries(pts, (order, ())) == (chosen, ())


def test_read_points_largest_and_smallest_over_entries(tmp_path):
    """read_points on a fake run: per table the largest and the smallest over the settled start
    and the entries, whichever run gives them (entries in both orders)."""
    from crell.benches.ngspice import Run
    from crell.corner import Corner
    from crell.netlist.parse import read_cell

    class Th:
        input_rise = input_fall = output_rise = output_fall = 50.0
        slew_lower_rise = slew_lower_fall = 20.0
        slew_upper_rise = slew_upper_fall = 80.0
        derate = 1.0
    cell = read_cell(CASES / "crell_xor2.spice")
    arc = [a for a in timing.arcs(cell) if a.pin == "A" and not a.positive][0]
    for order in (("A", "B"), ("B", "A")):
        t = timing.task(cell, arc, arc.sides[0], Corner("tt", VDD, 25.0), Th, "* no models", [(1e-11, 1e-15)],
                        entries=((), order))
        ends = dict(t.t_in[0])
        delays = {"-": 1.0e-10, order[0]: 1.2e-10, order[1]: 0.8e-10}
        out = ""
        for edge, entries in (("rise", ("-",)), ("fall", ("-",) + order)):
            for e in entries:
                d = delays[e] if edge == "fall" else 5e-11
                vend, vstart = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
                out += (f"@edge 0 {edge} {e}\ndelay = {d}\nslew = 2e-11\ncharge = -3e-15\nvstart = {vstart}\n"
                        f"vlast = {vend}\ntlast = {ends[(edge, e)] * 1e-9}\n@done 0 {edge} {e}\n")
        m, = timing.read_points(t, Run(out, tmp_path / "deck.sp"))
        # negative_unate: the pin's fall gives cell_rise
        assert (m.hi.cell_rise, m.lo.cell_rise, m.settled.cell_rise) == (1.2e-10, 0.8e-10, 1.0e-10)
        assert m.hi.cell_fall == m.lo.cell_fall == 5e-11
        assert timing.read_task(t, Run(out, tmp_path / "deck.sp"))[0].cell_rise == 1.2e-10
        # an output not settled when the measured edge starts, after an entry: an error naming it
        bad = out.replace(f"@edge 0 fall {order[0]}\ndelay = 1.2e-10\nslew = 2e-11\ncharge = -3e-15\nvstart = 0.0",
                          f"@edge 0 fall {order[0]}\ndelay = 1.2e-10\nslew = 2e-11\ncharge = -3e-15\nvstart = 0.04")
        assert bad != out
        with pytest.raises(Exception, match=rf"\(A fall after {order[0]} (rose|fell)\): output not settled when"):
            timing.read_points(t, Run(bad, tmp_path / "deck.sp"))


def test_entries_only_where_a_floating_node_is_shared_or_a_node_is_weak(kit):
    """From the operating points: INV and BUF have no inner node and get no entries; XOR2's
    n2 floats in A=1 B=1 and is connected when A falls (A's arc, side B=1, pin fall)."""
    from crell.benches import leakage
    from crell.char import load_cells, models_line
    from crell.corner import Corner
    corner = Corner("tt", VDD, 25.0)
    for name in ("crell_inv", "crell_buf", "crell_xor2"):
        c, = load_cells(kit, [CASES / f"{name}.spice"])
        ops = leakage.measure_leakage(c, corner, models_line(kit, [c]))
        got = {(a.pin, a.sense, side): history.entries(c, a, side, ops, VDD) for a in timing.arcs(c) for side in a.sides}
        if name != "crell_xor2":
            assert all(v == ((), ()) for v in got.values()), got
            continue
        k = history.kinds(c, timing.arcs(c)[1], (("B", 1),), "fall", ops, VDD)
        assert "n2" in k["floating"], k
        assert got[("A", "negative_unate", (("B", 1),))][1] == ("A", "B")


# ---- the largest spread, excess and shortfall reported: unequal inputs, both orders --------
@pytest.mark.parametrize("flip", [False, True])
def test_history_spread_reports_the_largest(flip):
    """timing.history_spread over two side states whose spreads differ: the larger is reported,
    whichever comes first; the settled shortfall likewise."""
    def m(hi, lo, st):
        p = lambda d: timing.Point(d, d, d, d, 1e-15, 1e-15)
        return timing.Measured(p(hi), p(lo), p(st))
    small, big = [m(1.0e-10, 0.99e-10, 1.0e-10)], [m(1.2e-10, 0.9e-10, 1.0e-10)]
    sides = [big, small] if flip else [small, big]
    names = [(("B", 1),), (("B", 0),)] if flip else [(("B", 0),), (("B", 1),)]
    h = timing.history_spread(sides, names, [(1e-11, 1e-15)], [((), ("A",)), ((), ("A",))])
    for t in timing.TABLES:
        assert h[t]["spread"]["abs"] == pytest.approx(0.3e-10) and h[t]["spread"]["at"][0] == "B=1"
        assert h[t]["settled_under"]["rel"] == pytest.approx(0.2e-10 / 1.2e-10)


@pytest.mark.parametrize("flip", [False, True])
def test_findings_and_survey_report_the_largest(flip):
    from crell.reports import findings, histories
    arc = timing.Arc("A", "negative_unate", ((("B", 1),),))

    def tabs(d_rel, s_rel):
        cell = lambda r: {"spread": {"rel": r, "abs": r * 1e-10, "at": ("B=1", 1e-11, 1e-15)},
                          "settled_under": {"rel": r / 2, "abs": 0.0, "at": ("B=1", 1e-11, 1e-15)}}
        return {"history": {"cell_rise": cell(d_rel[0]), "cell_fall": cell(d_rel[1]),
                            "rise_transition": cell(s_rel[0]), "fall_transition": cell(s_rel[1])}}
    pair = ((0.02, 0.07), (0.05, 0.01))
    got = findings.history_json([(arc, tabs(*(p[::-1] if flip else p for p in pair)))])["A negative_unate"]
    assert got["delay"]["spread"] == 0.07 and got["slew"]["spread"] == 0.05
    assert got["delay"]["settled_under"] == 0.035
    row = lambda c, ex: {"temp": 25.0, "cell": f"crell_nand3_{c}", "pin": "A", "sense": "negative_unate",
                         "side": "B=1 C=1", "table": "cell_fall", "kind": "weak", "excess": ex, "excess_ps": ex * 100,
                         "excess_at": None, "shortfall": 0.5 - ex, "shortfall_ps": 1.0, "shortfall_at": None}
    rows = [row("nABC", 0.02), row("nCBA", 0.09)]
    s, = histories.summary(rows[::-1] if flip else rows)
    assert s["excess"]["excess"] == 0.09 and "nCBA" in s["excess"]["where"]
    assert s["shortfall"]["shortfall"] == 0.48 and "nABC" in s["shortfall"]["where"]
