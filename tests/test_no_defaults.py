"""Missing values are errors or plainly "not measured", never 0, without real ngspice runs:
ngspice's analysis time (a fake ngspice), the rules' excess over a least leakage of 0 or
below, the check figures' worst and median over no values, the run header's commit (in this
checkout, with git failing, and in a copy that is no checkout), and the Liberty writer's pin
capacitances (missing, negative or not a number)."""
from __future__ import annotations

import math
import shutil
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from crell.benches import ngspice, timing
from crell.checks.check import DELAY_ABS, DELAY_REL, LEAK_CURRENT, LEAK_REL, TIGHT_CURRENT, TIGHT_REL, Row
from crell.errors import CrellError
from crell.liberty import write as W
from crell.netlist.parse import read_cell
from crell.orders.score import score_state
from crell.reports import findings as F

from conftest import CASES, ROOT


# ---- ngspice's analysis time ----------------------------------------------------------------
def _fake_ngspice(tmp_path, monkeypatch, text: str, rc: int = 0):
    """An `ngspice` on PATH that prints `text` and exits `rc`; an empty deck cache."""
    fake = tmp_path / "bin"
    fake.mkdir(exist_ok=True)
    (fake / "out.txt").write_text(text)
    (fake / "ngspice").write_text(f"#!/bin/sh\ncat '{fake / 'out.txt'}'\nexit {rc}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path / "cache"))


ASKS = "* a deck that asks for its analysis time\n.control\nop\nrusage all\nquit\n.endc\n.end\n"
QUIET = "* a deck that does not\n.control\nop\nquit\n.endc\n.end\n"


def test_a_fresh_run_that_prints_no_analysis_time_it_was_asked_for_fails(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "v(a) = 1.0\n")
    for check in (True, False):
        with pytest.raises(ngspice.NgspiceError, match=r"cell x: ngspice failed \(no 'Total analysis time'.*deck .*failed"):
            ngspice.run(ASKS, "cell x", check)
    assert not (tmp_path / "cache" / "runs").exists() or not any((tmp_path / "cache" / "runs").iterdir())


def test_analysis_time_fresh_cached_and_not_asked_for(tmp_path, monkeypatch):
    """Printed: read; from the cache or from a deck without `rusage`: None (not measured),
    summed as nothing and reported as "not measured", never 0."""
    _fake_ngspice(tmp_path, monkeypatch, "v(a) = 1.0\nTotal analysis time (seconds) = 0.25\n")
    fresh = ngspice.run(ASKS, "cell x")
    assert fresh.fresh and fresh.analysis == 0.25
    cached = ngspice.run(ASKS, "cell x")
    assert not cached.fresh and cached.analysis is None
    _fake_ngspice(tmp_path, monkeypatch, "v(a) = 1.0\n")
    quiet = ngspice.run(QUIET, "cell y")
    assert quiet.fresh and quiet.analysis is None
    stats = ngspice.RunStats()
    assert stats.analysis_share is None and stats.analysis_text().startswith("not measured")
    for r in (quiet, cached):
        stats.add(r)
    assert (stats.decks, stats.cached, stats.analysis_runs) == (1, 1, 0)
    assert stats.analysis_share is None and stats.analysis_text().startswith("not measured")
    stats.add(fresh)
    assert stats.analysis == 0.25 and stats.analysis_runs == 1 and stats.analysis_wall == fresh.wall
    assert fresh.wall > 0           # a process ran: its wall time is measured
    assert stats.analysis_share == pytest.approx(0.25 / fresh.wall)


def test_a_failed_run_carries_no_analysis_time(tmp_path, monkeypatch):
    """A run that failed (non-zero exit) returned to its reader: not measured, and no
    second error in place of ngspice's own."""
    _fake_ngspice(tmp_path, monkeypatch, "Error: something\n", rc=1)
    r = ngspice.run(ASKS, "cell x", check=False)
    assert r.rc == 1 and r.analysis is None


# ---- the rules' excess over the least leakage ------------------------------------------------
def _orders(leak: dict[str, float]):
    # a cell of no devices: the tie's absolute floor (sides_abs) is 0
    return [SimpleNamespace(cell=SimpleNamespace(name=n, devices=()), leakage={"01": v}, reference=i == 0)
            for i, (n, v) in enumerate(leak.items())]


@pytest.mark.parametrize("least", [0.0, -1e-15, math.nan])
@pytest.mark.parametrize("flip", [False, True])
def test_a_least_leakage_that_is_not_measured_fails(least, flip):
    """0, below 0 or NaN: an error naming the order and the state (in both orders of input)."""
    leak = {"c_nAB": 2e-12, "c_nBA": least}
    if flip:
        leak = dict(reversed(leak.items()))
    with pytest.raises(CrellError, match=r"cell c_nBA state 01: leakage .* is not a measured"):
        score_state([], _orders(leak), "01", 1.8)


@pytest.mark.parametrize("flip", [False, True])
def test_a_positive_least_leakage_scores(flip):
    leak = {"c_nAB": 2e-12, "c_nBA": 1e-12}
    if flip:
        leak = dict(reversed(leak.items()))
    s = score_state([], _orders(leak), "01", 1.8)
    assert s.least == "c_nBA" and s.spread == pytest.approx(1.0) and s.scored


# ---- the check figures ------------------------------------------------------------------------
def _row(entry, written, direct, rel, floor, gate="headline", why=""):
    return Row(entry, "tt_025C_1v80", "c", "state AB=01", written, direct, rel, floor, gate, why, _vdd=1.8)


def test_summary_of_no_values_fails():
    with pytest.raises(CrellError, match="no values"):
        F._summary([], "5 %")
    got = F._summary([(0.01, "a"), (0.03, "b"), (0.02, "c")], "5 %")
    assert (got["worst"], got["worst_at"], got["median"]) == (0.03, "b", 0.02)


def test_check_figures_of_no_rows_or_no_leakage_value_fail():
    corner = SimpleNamespace(name="tt_025C_1v80")
    with pytest.raises(CrellError, match="no crell check rows"):
        F.check_figures([])
    missed = [(corner, _row("leakage_power", math.nan, 1e-12, 0, 0, why="no leakage_power group holds"))]
    with pytest.raises(CrellError, match="no leakage value for the tight gate.*no leakage_power group holds"):
        F.check_figures(missed)
    rows = [(corner, _row("leakage_power", 1e-12 * f, 1e-12, rel, cur * 1.8, gate))
            for f in (1.001, 1.003) for gate, rel, cur in (("headline", LEAK_REL, LEAK_CURRENT),
                                                           ("tight", TIGHT_REL, TIGHT_CURRENT))]
    rows.append((corner, _row("cell_rise", 100e-12, 100e-12, DELAY_REL, DELAY_ABS)))
    got = F.check_figures(rows)
    assert got["all_within_bounds"] and got["misses"] == 0
    # the larger of 0.001 and 0.003 over the tight limit (0.5 % of 1 pA): 0.6, not 0.2
    assert got["tight_leakage_worst_over_limit"] == pytest.approx(0.003e-12 / max(TIGHT_REL * 1e-12, TIGHT_CURRENT * 1.8),
                                                                  rel=1e-4)
    got = F.check_figures(rows + missed)
    assert not got["all_within_bounds"] and got["misses"] == 1


# ---- the run header's commit ----------------------------------------------------------------------
def test_commit_in_this_checkout():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    assert (ROOT / ".git").exists() and head
    got = F.crell_commit()
    assert got.split(" + ")[0] == head and F.RUN_FORMS["commit"].fullmatch(got)


@pytest.mark.parametrize("how", ["fails", "absent", "garbled"])
def test_commit_when_git_fails_in_a_checkout_is_an_error(monkeypatch, how):
    real = subprocess.run

    def fake(cmd, *a, **kw):
        if cmd[0] != "git":
            return real(cmd, *a, **kw)
        if how == "absent":
            raise FileNotFoundError(2, "No such file or directory", "git")
        if how == "fails":
            return subprocess.CompletedProcess(cmd, 128, "", "fatal: bad object HEAD\n")
        return subprocess.CompletedProcess(cmd, 0, str(ROOT) if "--show-toplevel" in cmd else "HEAD", "")
    monkeypatch.setattr(F.subprocess, "run", fake)
    match = {"fails": "failed: fatal: bad object HEAD", "absent": "git cannot run", "garbled": "not a commit"}[how]
    with pytest.raises(CrellError, match=rf"{ROOT}: .*{match}"):
        F.crell_commit()


def test_commit_outside_a_checkout_says_so(tmp_path):
    """An installed copy (crell/ with no .git beside it): "not a git checkout", a form the run
    header accepts; no git is asked."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "crell", copy / "crell", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run([sys.executable, "-c", "from crell.reports.findings import crell_commit; print(crell_commit())"],
                       cwd=copy, capture_output=True, text=True, env={"PATH": "/nonexistent", "HOME": str(tmp_path)})
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == "not a git checkout"
    assert F.RUN_FORMS["commit"].fullmatch("not a git checkout") and not F.RUN_FORMS["commit"].fullmatch("unknown")


# ---- the benchmark's figures: nothing run now is "not measured", never 0 or NaN ----------------
def test_bench_figures_not_measured_from_the_cache():
    from crell.bench import Figures
    from crell.benches.ngspice import RunStats
    cached = Figures(2, 1, 2, RunStats(decks=0, cached=5), 3.0, 160, 0, True, 4, 1)
    for name in ("ms_per_nldm_point", "ms_per_simulated_point", "efficiency"):
        with pytest.raises(CrellError, match="0 decks run now and 5 from the cache"):
            getattr(cached, name)
    text = "\n".join(cached.lines())
    assert text.count("not measured") == 4 and "nan" not in text and " 0.0 ms" not in text, text
    # one deck from the cache among fresh ones: per simulated point measured, per NLDM point not
    part = Figures(2, 1, 2, RunStats(decks=3, cached=1, cpu=6.0, points=30), 3.0, 160, 30, True, 4, 1)
    assert part.ms_per_simulated_point == pytest.approx(200.0)
    with pytest.raises(CrellError, match="no CPU per NLDM point"):
        part.ms_per_nldm_point
    fresh = Figures(2, 1, 2, RunStats(decks=4, cpu=8.0, points=40), 2.0, 160, 40, True, 4, 1)
    assert fresh.ms_per_nldm_point == pytest.approx(50.0) and fresh.efficiency == pytest.approx(2.0)


def test_bench_check_ratio_never_from_nothing(tmp_path):
    """The check/characterisation CPU line: the ratio of the two, the target named; an error
    (never 0 or NaN) when the check ran no deck or the characterisation took any from the cache;
    the check's CPU read from every run.json, one without its cpu_s an error naming it."""
    import json
    from crell.bench import CHECK_RATIO, ratio_line
    from crell.benches.ngspice import RunStats
    from crell.checks.direct import cpu_seconds
    from crell.checks.liberty import CheckError
    line = ratio_line(30.0, 12, RunStats(decks=8, cpu=120.0), True)
    assert line == ("check/characterisation ngspice CPU: check 30.0 s (12 decks), characterisation 120.0 s, "
                    f"ratio 0.25 (target at most {CHECK_RATIO:g})")
    assert "ratio 4.00" in ratio_line(120.0, 12, RunStats(decks=8, cpu=30.0), True)       # not the inverse
    # from an empty cache, the run's own repeated decks count as cached: measured
    assert "ratio 0.25" in ratio_line(30.0, 12, RunStats(decks=8, cached=2, cpu=120.0), True)
    for args in ((0.0, 0, RunStats(decks=8, cpu=120.0), True), (30.0, 12, RunStats(decks=8, cached=1, cpu=120.0), False),
                 (30.0, 12, RunStats(), True)):
        with pytest.raises(CrellError, match="no ratio measured"):
            ratio_line(*args)
    for i, cpu in enumerate((1.5, 2.25)):
        (tmp_path / "check" / f"k{i}").mkdir(parents=True)
        (tmp_path / "check" / f"k{i}" / "run.json").write_text(json.dumps({"out": "", "data": {}, "cpu_s": cpu}))
    assert cpu_seconds(tmp_path) == (3.75, 2)
    assert cpu_seconds(tmp_path / "none") == (0.0, 0)
    (tmp_path / "check" / "k1" / "run.json").write_text(json.dumps({"out": "", "data": {}}))
    with pytest.raises(CheckError, match=r"k1/run\.json: no cpu_s"):
        cpu_seconds(tmp_path)


# ---- the Liberty writer's pin capacitances: never 0 for a missing or negative one --------------
def _written(groups):
    """NAND2's pin groups as written from a hand-made result of `groups` [(pin, sense, rise F,
    fall F)] (None: that capacitance left out of the tables)."""
    arcs = []
    for pin, sense, rc, fc in groups:
        t = {k: np.full((2, 3), 1e-10) for k in timing.TABLES}
        t |= {k: v for k, v in (("rise_capacitance", rc), ("fall_capacitance", fc)) if v is not None}
        arcs.append((timing.Arc(pin, sense, ()), t))
    r = W.CellResult(read_cell(CASES / "crell_nand2.spice"), "!(A&B)", {"00": 1e-12}, arcs, [1e-11, 1e-10],
                     [1e-15, 2e-15, 3e-15])
    g = W._cell(r, {"time": 1e-9, "capacitance": 1e-12, "leakage_power": 1e-9}, 1.5, {})
    return {str(p.args[0]).strip('"'): p for p in g.groups if p.group_name == "pin"}


WHERE = r"^\S*crell_nand2\.spice:\d+ \(crell_nand2\): "


def test_measured_pin_capacitances_are_written():
    pins = _written([("A", "negative_unate", 2e-15, 4e-15), ("B", "negative_unate", 1e-15, 0.5e-15)])
    got = {p: (pins[p]["rise_capacitance"], pins[p]["fall_capacitance"], pins[p]["capacitance"]) for p in "AB"}
    assert got == {"A": (0.002, 0.004, 0.003), "B": (0.001, 0.0005, 0.00075)}


def test_an_input_without_a_pin_capacitance_fails_naming_the_cell_and_pin():
    """NAND2 with a timing group of A only: B has no capacitance (it was written without one)."""
    with pytest.raises(CrellError, match=WHERE + r"input pin B: no pin capacitance \(no timing group of it\)$"):
        _written([("A", "negative_unate", 2e-15, 2e-15)])


@pytest.mark.parametrize("which", ["rise", "fall"])
def test_a_timing_group_without_its_pin_capacitance_fails(which):
    caps = (None, 1e-15) if which == "rise" else (1e-15, None)
    with pytest.raises(CrellError, match=WHERE + rf"pin B negative_unate timing group: no {which}_capacitance measured$"):
        _written([("A", "negative_unate", 2e-15, 2e-15), ("B", "negative_unate", *caps)])


@pytest.mark.parametrize("value, shown", [(-1e-15, "-1e-15"), (math.nan, "nan"), (math.inf, "inf")])
@pytest.mark.parametrize("flip", [False, True])
def test_a_negative_or_unmeasured_pin_capacitance_fails_never_floored(value, shown, flip):
    """A negative (or NaN, inf) fall capacitance in one of pin A's two groups, a good one in the
    other, in both orders: an error naming the cell, pin and value, not the other group's value
    or 0."""
    groups = [("A", "positive_unate", 2e-15, value), ("A", "negative_unate", 2e-15, 3e-15)]
    groups = (groups[::-1] if flip else groups) + [("B", "negative_unate", 1e-15, 1e-15)]
    with pytest.raises(CrellError, match=WHERE + rf"pin A positive_unate timing group: fall_capacitance {shown} F "
                                                 r"is not a pin capacitance$"):
        _written(groups)


def test_findings_and_plots_stand_as_one_set(tmp_path):
    """write_findings draws the plots again unless the last findings.json equals these findings
    (the run header aside) and names every plot by the SHA-256 it has now: a run stopped between
    its plots and its findings.json, or a plot cut or replaced, is found out by the next run."""
    import hashlib
    from crell.reports.findings import plots_stand
    png = tmp_path / "a.png"
    png.write_bytes(b"plot of this run")
    data = {"run": {"date": "today"}, "cells": [1, 2]}
    old = {"run": {"date": "yesterday"}, "cells": [1, 2], "plots": {"a.png": hashlib.sha256(b"plot of this run").hexdigest()}}
    assert plots_stand(old, data, [png])
    assert not plots_stand({**old, "cells": [1, 3]}, data, [png])              # other findings
    assert not plots_stand({k: v for k, v in old.items() if k != "plots"}, data, [png])   # no manifest
    assert not plots_stand(None, data, [png])                                  # no findings.json
    png.write_bytes(b"plot of a run that stopped before its findings.json")
    assert not plots_stand(old, data, [png])
    png.unlink()
    assert not plots_stand(old, data, [png])                                   # a plot missing


def _slow_job(job):
    """TEST STAND-IN for a deck's run: 0.7 s, no values (a pool worker runs it)."""
    import time
    from crell import char
    time.sleep(0.7)
    return {}, char.KEPT


def test_a_deck_running_long_is_named_while_it_runs(monkeypatch, capsys):
    """With no deck finished for QUIET, the decks still running are named on stderr (here QUIET
    set to 0.2 s and each job held 0.7 s): a hung ngspice shows which deck hangs."""
    from types import SimpleNamespace
    from crell import char
    from crell.benches.ngspice import RunStats
    monkeypatch.setattr(char, "QUIET", 0.2)
    monkeypatch.setattr(char, "_run", _slow_job)
    monkeypatch.setattr(char, "_read_kept", lambda job: None)
    monkeypatch.setattr(char, "_keep", lambda job, got: None)
    cell = SimpleNamespace(name="crell_slow")
    jobs = [SimpleNamespace(cell=cell, kind="timing", arc=SimpleNamespace(pin=p), corner=SimpleNamespace(
        name="tt_025C_1v80"), points=[], sides=[], entries=[]) for p in "AB"]
    char.run_jobs(jobs, lambda job, got: [], 2, RunStats())
    err = capsys.readouterr().err
    assert "crell: no deck finished for 0.00333333 min; running: crell_slow timing arc A tt_025C_1v80; " \
           "crell_slow timing arc B tt_025C_1v80" in err, err


def test_bench_per_nldm_point_from_an_empty_cache():
    """From a cache empty at the start, the decks served from it are the run's own repeats (the
    load axis's second pass): CPU per NLDM point is measured; from a cache not empty at the
    start it is not (a deck's CPU spent by another run is not in the sum)."""
    from crell.bench import Figures
    from crell.benches.ngspice import RunStats
    f = Figures(2, 1, 2, RunStats(decks=4, cached=2, cpu=8.0, points=40), 2.0, 160, 40, True, 4, 1, from_empty=True)
    assert f.ms_per_nldm_point == pytest.approx(50.0)
    f.from_empty = False
    with pytest.raises(CrellError, match="no CPU per NLDM point"):
        f.ms_per_nldm_point
