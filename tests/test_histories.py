"""Entry histories: the tables hold the largest over side states and over every way of entering
an edge's start state, against `crell check` (its own decks, reader and arcs from the
written function; every history: the settled start and an entry by each input).

Two XOR2s: `crell_xor2` (A at the output of both nfet stacks) and a reordered one with B
there, at five fixed off-grid points, one in the grid's last input-slew interval, where B's
history moves the reordered XOR2 most.  A copy of Crell with tests/patches/settled_only.diff
(a deliberate test bug: no edge gets entry histories) writes tables the check fails.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crell.benches import history, timing
from crell.char import SCREEN_TOL, choose_entries
from crell.checks import check as ck

from conftest import CASES, JOBS, ROOT

PATCH = ROOT / "tests" / "patches" / "settled_only.diff"
VDD = 1.8
# fixed off-grid points (s, F): none on the grid's slews or loads (crell.benches.timing); the
# last is in the grid's last slew interval, where B's history moves the reordered XOR2 most
POINTS = [(0.021e-9, 8.2e-15), (0.40e-9, 1.73e-15), (0.12e-9, 0.75e-15), (0.065e-9, 40e-15), (1.1e-9, 0.75e-15)]
XOR2 = {"crell_xor2": CASES / "crell_xor2.spice",        # A at the output of both nfet stacks
        # a reordered XOR2 whose B devices sit at the output
        "crell_xor2_nB_A_Bn_An_pAn_Bn_A_B": CASES / "orders" / "crell_xor2_nB_A_Bn_An_pAn_Bn_A_B.spice"}


def _libs(spine, family) -> list[Path]:
    return ([p for p in spine[25.0][2] if p.name.startswith("crell_xor2__")]
            + [p for p in family[25.0][2] if p.name.startswith("crell_xor2_nB_A_Bn_An_pAn_Bn_A_B__")])


@pytest.fixture(scope="module")
def xor2_checked(kit, spine, family):
    """(rows, {(cell, pin, up, side, point): {history: (delay, transition)}}) of crell check on
    both XOR2s at POINTS."""
    jobs = ck.plan(_libs(spine, family), list(XOR2.values()), lambda p: f".lib {kit.full_lib} {p}", POINTS)
    got = ck.measure_all(jobs, JOBS)
    rows = ck.verdict(jobs, got, ck.header_max_transition(kit.cell_liberty))
    runs: dict = {}
    for j, m in zip(jobs, got):
        for e in m.edges:
            key = (j.cell.name, e.inst.pin, e.inst.up, e.inst.side, e.point)
            runs.setdefault(key, {})[e.inst.entry] = (e.delay, e.transition)
    return rows, runs


MOVED_REL, MOVED_ABS = 0.05, 2e-12       # crell check's delay and slew bound: 5 % or 2 ps


def history_moves(r: dict, i: int) -> bool:
    """Whether an edge's direct runs (`r`: history -> (delay, transition), '' the settled
    start) put quantity `i` (0 delay, 1 transition) more than MOVED_REL of the settled start's
    value or MOVED_ABS, whichever is larger, above it with some history (not a number: not moved)."""
    return max(v[i] for v in r.values()) - r[""][i] > max(MOVED_REL * r[""][i], MOVED_ABS)


def test_the_check_sees_history(xor2_checked):
    """The direct runs themselves: some edge moves past the bound with its history (else the
    tests below could not tell settled-only tables from the written ones)."""
    _, runs = xor2_checked
    moved = [(k, r) for k, r in runs.items() for i in (0, 1) if history_moves(r, i)]
    assert moved, "no history moved any XOR2 edge past 5 % or 2 ps"
    assert all(set(r) == {"", "A", "B"} for r in runs.values())
    print(f"\nFIGURE xor2 direct histories (crell check): {len(moved)} of {2 * len(runs)} (edge, point, quantity) "
          f"values move past the bound; largest "
          f"{max((max(v[i] for v in r.values()) - r[''][i]) / r[''][i] for (k, r) in moved for i in (0, 1)):.1%} "
          f"above settled")


def test_tables_hold_the_largest_history(xor2_checked):
    rows, _ = xor2_checked
    tim = [r for r in rows if r.entry in timing.TABLES]
    assert len(tim) == 2 * 2 * 2 * 4 * len(POINTS)          # cells x pins x senses x tables x points
    worst = max(tim, key=lambda r: r.error / r.limit)
    print(f"\nFIGURE xor2 tables against the largest direct history (crell check): {len(tim)} values, worst "
          f"{worst.relative:.2%}, {worst.error / worst.limit:.2f} of the limit ({worst.cell} {worst.entry} {worst.where})")
    bad = [r.line() for r in rows if not r.ok]
    assert not bad, bad


def test_settled_only_tables_fail(kit, tmp_path):
    """A copy of Crell with tests/patches/settled_only.diff (a deliberate test bug: no edge gets
    entry histories) writes XOR2 tables that `crell check` at its points fails, on both cells, on
    tables only."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "crell", copy / "crell", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    out = tmp_path / "lib"
    cmd = [sys.executable, "-m", "crell.cli", "char", *map(str, XOR2.values()), "--out", str(out), "-j", str(JOBS)]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=copy,
                       env={**__import__("os").environ, "PYTHONPATH": str(copy)})
    # crell char's own check runs at the two points crell reorder states its delay cost (the
    # grid's middle, its largest load); the settled-only tables pass there (measured: exit 0)
    assert r.returncode in (0, 1), r.stderr[-2000:]
    libs = sorted(out.glob("*/*__tt_025C_1v80.lib"))          # liberty/ or rejected/
    assert len(libs) == 2, list(out.rglob("*"))
    got = ck.check(libs, list(XOR2.values()), kit, POINTS, workers=JOBS)
    missed = [r for r in got if not r.ok]
    for r in missed:
        print(f"FIGURE settled-only tables, crell check: {r.line()}")
    assert {r.cell for r in missed} == set(XOR2), "the settled-only tables fail on one XOR2 only"
    assert {r.entry for r in missed} <= set(timing.TABLES)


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
                q = -3e-15 if edge == "rise" else 3e-15        # a rising pin takes charge, a falling one gives it
                out += (f"@edge 0 {edge} {e}\ndelay = {d}\nslew = 2e-11\ncharge = {q}\nvstart = {vstart}\n"
                        f"vlast = {vend}\ntlast = {ends[(edge, e)] * 1e-9}\n@done 0 {edge} {e}\n")
        m, = timing.read_points(t, Run(out, tmp_path / "deck.sp"))
        # negative_unate: the pin's fall gives cell_rise
        assert (m.hi.cell_rise, m.lo.cell_rise, m.settled.cell_rise) == (1.2e-10, 0.8e-10, 1.0e-10)
        assert m.hi.cell_fall == m.lo.cell_fall == 5e-11
        assert timing.read_task(t, Run(out, tmp_path / "deck.sp"))[0].cell_rise == 1.2e-10
        # an output not settled when the measured edge starts, after an entry: an error naming it
        bad = out.replace(f"@edge 0 fall {order[0]}\ndelay = 1.2e-10\nslew = 2e-11\ncharge = 3e-15\nvstart = 0.0",
                          f"@edge 0 fall {order[0]}\ndelay = 1.2e-10\nslew = 2e-11\ncharge = 3e-15\nvstart = 0.04")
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
