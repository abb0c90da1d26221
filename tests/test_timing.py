"""NLDM delay and slew: the batched bench against a tight-step reference, edges that do not
depend on the hold time, failing points named, every arc kind, max_capacitance as written.
The tables against direct runs at off-grid points are `crell check` (tests/test_check.py)."""
import importlib.util
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from crell.benches import timing
from crell.benches.ngspice import NgspiceError, Run
from crell.char import SCREEN_TOL, characterise_corners, models_line
from crell.corner import Corner
from crell.liberty.header import kit_header, thresholds
from crell.liberty.read import read_library
from crell.liberty.write import CellResult, max_capacitance

from conftest import JOBS, ROOT, TEMPS


def _cells(cells):
    return {c.name: c for c in cells}


@pytest.mark.parametrize("temp", TEMPS)
def test_liberty_timing_groups(kit, spine, spine_cells, temp):
    _, results, libs = spine[temp]
    header = kit_header(kit.cell_liberty)
    for cell, path in zip(spine_cells, libs):
        lc = read_library(path).cells[cell.name]
        assert set(lc.capacitance) == set(cell.inputs)
        assert set(lc.timing) == {(a.pin, a.sense) for a in timing.arcs(cell)}
        for (pin, sense), tabs in lc.timing.items():
            assert set(tabs) == set(timing.TABLES)
            for i1, i2, v in tabs.values():
                assert v.shape == (len(i1), len(i2)) and (v[:, -1] > v[:, 0]).all()   # slower with load
        # a 1x cell's input is a couple of fF (the kit's inv_1: 2.3 fF; xor2_1: 4.4 fF)
        assert all(1e-3 < c < 5e-3 for c in lc.capacitance.values()), lc.capacitance
        out = lc.pins[lc.output]
        assert float(out["max_transition"]) == float(header["default_max_transition"])
        # the load axis ends past max_capacitance (crell.char.characterise_corners)
        assert 0 < float(out["max_capacitance"]) < max(max(i2) for tabs in lc.timing.values() for _, i2, _ in tabs.values())
    by = {c.name: p.read_text() for c, p in zip(spine_cells, libs)}
    assert "timing_sense : negative_unate" in by["crell_inv"]
    assert "timing_sense : positive_unate" in by["crell_buf"]
    assert "related_power_pin" in by["crell_inv"] and 'pg_type : primary_power' in by["crell_inv"]


def _every_side(kit, spine_cells, corner):
    """crell_oai21_t1 A's tables with every side state on the whole grid (no screening)."""
    t1 = [c for c in spine_cells if c.name == "crell_oai21_t1"]
    r = characterise_corners(kit, t1, [corner], JOBS, screen_above=99)[corner][0]
    return next(t for arc, t in r.arcs if arc.pin == "A")


def test_arc_kinds(kit, spine, spine_cells):
    """OAI21's A has three sensitising side states: its group holds, value by value, the
    largest over them.  XOR2's pins are non-unate: one positive_unate and one negative_unate
    group each, each from its own side state."""
    cells = _cells(spine_cells)
    a = [x for x in timing.arcs(cells["crell_oai21_t1"]) if x.pin == "A"]
    assert [(x.sense, x.sides) for x in a] == [("negative_unate", ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)),
                                                                 (("B", 1), ("C", 1))))]
    assert [(x.pin, x.sense, x.sides) for x in timing.arcs(cells["crell_xor2"])] == [
        ("A", "positive_unate", ((("B", 0),),)), ("A", "negative_unate", ((("B", 1),),)),
        ("B", "positive_unate", ((("A", 0),),)), ("B", "negative_unate", ((("A", 1),),))]
    assert timing.pin_sense(cells["crell_xor2"], "A") == "non_unate"
    corner, results, libs = spine[25.0]
    r = next(r for r in results if r.cell.name == "crell_oai21_t1")
    written = next(t for arc, t in r.arcs if arc.pin == "A")        # screened: some side states on the grid
    assert 1 <= len(written["per_side"]) == len(written["sides"]) <= 3 and written["screened"] == 3
    tabs = _every_side(kit, spine_cells, corner)
    assert len(tabs["per_side"]) == 3
    for k in timing.TABLES:
        stack = np.array([p[k] for p in tabs["per_side"]])
        assert np.array_equal(tabs[k], stack.max(axis=0)), k
        # what is written is that largest over every side state, within the screen's tolerance
        assert np.allclose(written[k], tabs[k], rtol=SCREEN_TOL, atol=0), k
        # the side states differ (the max is a real choice), and no one side is the max everywhere
        assert (stack.max(axis=0) > stack.min(axis=0) * 1.01).any(), k
    assert not any(all(np.array_equal(p[k], tabs[k]) for k in timing.TABLES) for p in tabs["per_side"])
    lib = read_library(next(p for p in libs if p.name.startswith("crell_xor2__")))
    assert set(lib.cells["crell_xor2"].timing) == {("A", "positive_unate"), ("A", "negative_unate"),
                                                   ("B", "positive_unate"), ("B", "negative_unate")}


def test_max_capacitance_rule():
    """The grid's largest load when every transition is within max_transition; else the
    load where the worst transition (over arcs, tables and input slews) reaches it."""
    loads = [1e-15, 2e-15, 4e-15]
    tr = np.array([[0.2e-9, 0.4e-9, 0.8e-9], [0.3e-9, 0.5e-9, 1.7e-9]])    # slews x loads
    r = CellResult(None, "", {}, [(None, {"rise_transition": tr, "fall_transition": tr * 0.5})], [1, 2], loads)
    assert max_capacitance(r, 2.0e-9) == 4e-15
    # worst at 2 fF is 0.5 ns, at 4 fF 1.7 ns: 1.5 ns is reached at 2 + 2 * (1.0 / 1.2) fF
    assert max_capacitance(r, 1.5e-9) == pytest.approx(2e-15 + 2e-15 * 1.0 / 1.2, rel=1e-12)
    with pytest.raises(Exception, match="already at the smallest load"):
        max_capacitance(CellResult(type("C", (), {"path": "x", "line": 1, "name": "c"})(), "", {},
                                   [(None, {"rise_transition": tr, "fall_transition": tr})], [1, 2], loads), 0.25e-9)


@pytest.mark.parametrize("temp", TEMPS)
def test_max_capacitance_written(kit, spine, spine_cells, temp):
    """At the written max_capacitance, every transition of every group, interpolated as an
    NLDM table is, stays within max_transition, and the rule's envelope meets it: every cell's
    load axis ends past its max_capacitance."""
    _, results, libs = spine[temp]
    for r, path in zip(results, libs):
        lc = read_library(path).cells[r.cell.name]
        u = read_library(path).units
        out = lc.pins[lc.output]
        mc, mt = float(out["max_capacitance"]) * u["capacitance"], float(out["max_transition"]) * u["time"]
        worst = max(np.interp(mc, np.array(i2) * u["capacitance"], v[s] * u["time"])
                    for tabs in lc.timing.values() for k in ("rise_transition", "fall_transition")
                    for i1, i2, v in [tabs[k]] for s in range(len(i1)))
        assert worst <= mt * (1 + 1e-6), (r.cell.name, worst, mt)
        # the rule's envelope (per load the worst over tables and slews, linear in load between
        # loads) meets max_transition there; a single slew's own line may stay just below it
        # where the worst slew changes within the interval (nand2 at 25 C: 1.4954 ns)
        tabs = [t[k] for t in lc.timing.values() for k in ("rise_transition", "fall_transition")]
        per_load = np.max([v.max(axis=0) for _, _, v in tabs], axis=0) * u["time"]
        envelope = np.interp(mc, np.array(tabs[0][1]) * u["capacitance"], per_load)
        assert mc < r.loads[-1] and envelope == pytest.approx(mt, rel=1e-4), r.cell.name
        print(f"FIGURE {r.cell.name} {temp:g} C: max_capacitance {mc * 1e12:.5g} pF, worst transition there "
              f"{worst * 1e9:.4g} ns (max_transition {mt * 1e9:g} ns)")


# -- the bench itself -------------------------------------------------------------------------

SAMPLE = [("crell_nand2", "A", 0), ("crell_oai21_t1", "A", 0), ("crell_oai21_t1", "C", 0),
          ("crell_xor2", "A", 1), ("crell_inv", "A", 0)]
SAMPLE_POINTS = [(timing.SLEWS[0], timing.LOADS[0]), (timing.SLEWS[4], timing.LOADS[3]),
                 (timing.SLEWS[9], timing.LOADS[7]), (timing.SLEWS[7], timing.LOADS[1])]
REF_REL, REF_ABS = 0.005, 0.2e-12          # 0.5 % or 0.2 ps


def ref_ratio(bench: float, ref: float) -> float:
    """A table value's distance from the tight-step reference's over its bound, REF_REL of the
    reference or REF_ABS, whichever is larger: within at most 1 (ref_within)."""
    return abs(bench - ref) / max(REF_REL * abs(ref), REF_ABS)


def ref_within(bench: float, ref: float) -> bool:
    return ref_ratio(bench, ref) <= 1


def cap_within(bench: float, ref: float) -> bool:
    """A pin capacitance within REF_REL of the reference's (no floor)."""
    return abs(bench - ref) <= REF_REL * abs(ref)


def _sample_tasks(kit, cells, accuracy, corner):
    th = thresholds(kit_header(kit.cell_liberty))
    models = models_line(kit, list(cells.values()))
    out = []
    for name, pin, k in SAMPLE:
        arc = [a for a in timing.arcs(cells[name]) if a.pin == pin][k if name == "crell_xor2" else 0]
        out.append(timing.task(cells[name], arc, arc.sides[0], corner, th, models, SAMPLE_POINTS, accuracy))
    return out


def test_bench_agrees_with_tight_step_reference(kit, spine_cells):
    """The bench (no small fixed step, chgtol 1e-16, trtol 0.5) against a reference with a
    0.2 ps maximum step and reltol 1e-5, on a fixed sample of arcs and points: 0.5 % or 0.2 ps."""
    from crell.benches.ngspice import pool_map
    cells, corner = _cells(spine_cells), Corner("tt", 1.8, 25.0)
    bench = _sample_tasks(kit, cells, "bench", corner)
    ref = _sample_tasks(kit, cells, "reference", corner)
    got = pool_map(timing.measure, bench + ref, JOBS)
    worst, cap = (0.0, None), 0.0
    for t, (b, _), (r, _) in zip(bench, got[:len(bench)], got[len(bench):]):
        for (s, l), pb, pr in zip(t.points, b, r):
            for k in timing.TABLES:
                x, y = getattr(pb, k), getattr(pr, k)
                ratio = ref_ratio(x, y)
                if ratio > worst[0]:
                    worst = (ratio, (t.label, k, s, l, x, y))
                assert ref_within(x, y), (t.label, k, s, l, x, y)
            # pin charge too (trap integration, 21 % cheaper, was off by up to 52 % here)
            for k in ("rise_capacitance", "fall_capacitance"):
                x, y = getattr(pb, k), getattr(pr, k)
                cap = max(cap, abs(x - y) / abs(y))
                assert cap_within(x, y), (t.label, k, s, l, x, y)
    print(f"\nFIGURE bench vs tight-step reference: {len(bench) * len(SAMPLE_POINTS) * 4} values, "
          f"worst/limit {worst[0]:.2f} ({worst[1][0]} {worst[1][1]} slew {worst[1][2] * 1e9:.3g} ns "
          f"load {worst[1][3] * 1e12:.3g} pF: {worst[1][4] * 1e12:.3f} vs {worst[1][5] * 1e12:.3f} ps); "
          f"bound {REF_REL:.1%} or {REF_ABS * 1e12:g} ps; pin capacitance worst {cap:.2%}, bound {REF_REL:.1%}")


def _changes(one, two, got):
    """Worst relative change of a table value and of a pin capacitance between two runs."""
    worst = {}
    for t, (a, _), (b, _) in zip(one, got[:len(one)], got[len(one):]):
        for (s, l), pa, pb in zip(t.points, a, b):
            for k in timing.TABLES + ("rise_capacitance", "fall_capacitance"):
                rel = abs(getattr(pa, k) - getattr(pb, k)) / abs(getattr(pa, k))
                kind = "table" if k in timing.TABLES else "capacitance"
                if rel >= worst.get(kind, (0.0,))[0]:
                    worst[kind] = (rel, f"{t.label} {k} slew {s * 1e9:.3g} ns load {l * 1e12:.3g} pF")
    return worst


def hold_gate(table: float, capacitance: float, bound: float) -> bool:
    """The hold and lead test's gate: every table value within `bound`, pin capacitance within 1 %."""
    return table <= bound and capacitance <= 0.01


@pytest.mark.parametrize("table, cap, ok", [
    (0.99 * 0.002, 0.0099, True), (1.01 * 0.002, 0.0, False), (0.0, 0.0101, False), (float("nan"), 0.0, False),
    (0.0, float("nan"), False)])
def test_the_hold_gate_just_inside_and_past(table, cap, ok):
    assert hold_gate(table, cap, 0.002) == ok


@pytest.mark.parametrize("hold, lead, bound", [
    # doubling the time after each edge moves no table value by more than 0.2 %
    (2.0, 0.0, 0.002),
    # 0.5 ns at the operating point before the edge: nothing moves (a true DC solution) beyond
    # the bench's own accuracy against the reference (the step sequence differs)
    (1.0, 0.5, 0.005)])
def test_doubling_the_hold_changes_nothing(kit, spine, spine_cells, hold, lead, bound, monkeypatch):
    """Every edge starts from its own operating point, so no table value of OAI21 (all its
    side states) or XOR2 depends on the bench's hold times; pin capacitance (the integral of
    the pin's current over the edge's base window) within 1 %."""
    from crell.benches.ngspice import pool_map
    cells, corner = _cells(spine_cells), Corner("tt", 1.8, 25.0)
    th = thresholds(kit_header(kit.cell_liberty))
    models = models_line(kit, spine_cells)
    grid = [(s, c) for s in timing.SLEWS for c in timing.LOADS]
    names = ("crell_oai21_t1", "crell_xor2")
    one = [t for n in names for t in timing.tasks(cells[n], corner, th, models, grid)]
    with monkeypatch.context() as m:
        m.setattr(timing, "LEAD", lead)         # the wait before the edge (the product's is 0)
        two = [t for n in names for t in timing.tasks(cells[n], corner, th, models, grid, hold=hold)]
    worst = _changes(one, two, pool_map(timing.measure, one + two, JOBS))
    print(f"\nFIGURE hold x{hold:g}, {lead:g} ns at the operating point first: {len(one) * len(grid) * 4} table "
          f"values, worst change {worst['table'][0]:.2e} ({worst['table'][1]}), bound {bound:.1%}; pin capacitance "
          f"worst {worst['capacitance'][0]:.2e} ({worst['capacitance'][1]}), bound 1 %")
    assert hold_gate(worst["table"][0], worst["capacitance"][0], bound), worst


def _cut_short_bench(tmp_path):
    """crell.benches.timing from a copy with tests/patches/cut_point_short.diff applied (a
    deliberate test bug: the second point of every deck stops at 5 % of its stop time),
    imported beside the real module (its relative imports are the real package's)."""
    copy = tmp_path / "patched"
    (copy / "crell" / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "crell" / "benches" / "timing.py", copy / "crell" / "benches" / "timing.py")
    p = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "patches" / "cut_point_short.diff")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    name = "crell.benches._timing_cut_point_short"
    spec = importlib.util.spec_from_file_location(name, copy / "crell" / "benches" / "timing.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod         # dataclasses look their module up by name
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return mod


def test_failing_point_is_named_and_nothing_taken(kit, spine_cells, tmp_path, monkeypatch):
    """One point of a batched deck cut short (its transient stops before the output has
    settled; a patched copy of the bench, tests/patches/cut_point_short.diff): the error
    names the cell, arc, side state, slew, load and the deck; the deck leaves the cache; no
    value of it is returned."""
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path))
    cut = _cut_short_bench(tmp_path)
    cells, corner = _cells(spine_cells), Corner("tt", 1.8, 25.0)
    th = thresholds(kit_header(kit.cell_liberty))
    models = models_line(kit, [cells["crell_nand2"]])
    arc = timing.arcs(cells["crell_nand2"])[0]
    pts = [(timing.SLEWS[2], timing.LOADS[2]), (timing.SLEWS[5], timing.LOADS[6]), (timing.SLEWS[8], timing.LOADS[1])]
    t = cut.task(cells["crell_nand2"], arc, arc.sides[0], corner, th, models, pts)
    assert t.deck != timing.task(cells["crell_nand2"], arc, arc.sides[0], corner, th, models, pts).deck
    with pytest.raises(NgspiceError) as e:
        cut.measure(t)
    msg = str(e.value)
    print(f"\nFIGURE failing point: {msg}")
    s, l = pts[1]
    assert re.search(rf"crell_nand2 arc A->Y negative_unate side B=1 tt_025C_1v80 slew {s * 1e9:.4g} ns "
                     rf"load {l * 1e12:.4g} pF \(A rise\): .*; deck \S+/failed/\w+/deck\.sp$", msg), msg
    assert not list((tmp_path / "runs").glob("*/stdout.txt"))      # never served from the cache
    # the same deck with every point whole gives values
    ok = timing.task(cells["crell_nand2"], arc, arc.sides[0], corner, th, models, pts)
    assert len(timing.measure(ok)[0]) == 3


def test_failed_block_never_reads_another_points_values(spine_cells, tmp_path):
    """A point whose block holds an ngspice error (here a transient that aborted) fails, even
    though its measurements printed (e.g. from another plot): no value is taken from it."""
    cells, corner = _cells(spine_cells), Corner("tt", 1.8, 25.0)
    arc = timing.arcs(cells["crell_inv"])[0]

    class Th:
        input_rise = input_fall = output_rise = output_fall = 50.0
        slew_lower_rise = slew_lower_fall = 20.0
        slew_upper_rise = slew_upper_fall = 80.0
        derate = 1.0
    t = timing.task(cells["crell_inv"], arc, arc.sides[0], corner, Th, "* no models", [(1e-11, 1e-15), (2e-11, 2e-15)])
    end = lambda k, e: dict(t.t_in[k])[(e, "-")]
    good = lambda k, e, vend: (f"@edge {k} {e} -\ndelay = 1e-11\nslew = 2e-11\ncharge = {-3e-15 if e == 'rise' else 3e-15}\n"
                               f"vstart = {1.8 if e == 'rise' else 0.0}\nvlast = {vend}\n"
                               f"tlast = {end(k, e) * 1e-9}\n@done {k} {e} -\n")
    out = good(0, "rise", 0.0) + good(0, "fall", 1.8) + good(1, "rise", 0.0) + good(1, "fall", 1.8)
    deck = tmp_path / "deck.sp"
    assert len(timing.read_task(t, Run(out, deck))) == 2
    bad = out.replace("@edge 1 rise -\n", "@edge 1 rise -\ndoAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    with pytest.raises(NgspiceError, match=r"crell_inv arc A->Y .* slew 0.02 ns load 0.002 pF \(A rise\): "
                                           r"point failed \(Timestep too small\)"):
        timing.read_task(t, Run(bad, deck))
    cut = out.replace("@done 1 fall -\n", "")
    with pytest.raises(NgspiceError, match=r"slew 0.02 ns load 0.002 pF \(A fall\): ngspice never finished"):
        timing.read_task(t, Run(cut, deck))
    # the settled gate (the output within 2 % of VDD of its rail at the end), just inside and
    # just past, at both rails; and a transient that ended just before its input edge was over
    vdd, lim = corner.vdd, timing.SETTLED * corner.vdd
    for edge, rail, sign in (("rise", 0.0, 1), ("fall", vdd, -1)):
        for f, fails in ((0.99, False), (1.01, True)):
            v = rail + sign * f * lim
            o = good(0, "rise", v if edge == "rise" else 0.0) + good(0, "fall", v if edge == "fall" else vdd)
            o += good(1, "rise", 0.0) + good(1, "fall", vdd)
            if fails:
                with pytest.raises(NgspiceError, match=rf"slew 0.01 ns load 0.001 pF \(A {edge}\): output did not settle"):
                    timing.read_task(t, Run(o, deck))
            else:
                assert len(timing.read_task(t, Run(o, deck))) == 2
    # the pin's charge: a rising pin takes it (INTEG below 0), a falling one gives it back; the
    # other sign, or none, is no pin capacitance
    for edge, q, why in (("rise", 3e-15, "gave charge back"), ("fall", -3e-15, "took charge"), ("rise", 0.0, "gave"),
                         ("fall", 0.0, "took")):
        wrong = out.replace(f"@edge 1 {edge} -\ndelay = 1e-11\nslew = 2e-11\ncharge = {-3e-15 if edge == 'rise' else 3e-15}",
                            f"@edge 1 {edge} -\ndelay = 1e-11\nslew = 2e-11\ncharge = {q}")
        assert wrong != out
        with pytest.raises(NgspiceError, match=rf"\(A {edge}\): pin charge .* over its {edge} edge: the pin {why}"):
            timing.read_task(t, Run(wrong, deck))
    got = timing.read_task(t, Run(out, deck))
    assert got[0].rise_capacitance == pytest.approx(3e-15 / 1.8, abs=0) and \
        got[0].fall_capacitance == pytest.approx(3e-15 / 1.8, abs=0)
    head, tail = out.split("@edge 1 fall -\n")
    short = head + "@edge 1 fall -\n" + tail.replace(f"tlast = {end(1, 'fall') * 1e-9}",
                                                      f"tlast = {end(1, 'fall') * 1e-9 * (1 - 2e-5)}")
    assert short != out
    with pytest.raises(NgspiceError, match=r"\(A fall\): transient ended at .* before the input edge"):
        timing.read_task(t, Run(short, deck))


def test_bench_figures(spine_run):
    """The benchmark's figures for this run (the set is the session's spine + XOR2 run)."""
    _, fig = spine_run
    print()
    for line in fig.lines():
        print(f"FIGURE bench: {line}")
    assert fig.nldm_points == sum(len(timing.arcs(c)) for c in fig_cells(spine_run)) * 80 * len(TEMPS)


def fig_cells(spine_run):
    results = spine_run[0][TEMPS[0]][1]
    return [r.cell for r in results]
