"""A library whose check misses is not written where users take libraries from: `crell reorder`
writes each library into OUT/.unchecked, and after the check moves it into OUT/liberty/ or, if
any of its cell's rows missed, into OUT/rejected/ beside its missed rows; the findings name it
with its worst miss and the command exits non-zero.  The planted fault is
tests/patches/reject_doubled_cell_rise.diff (a deliberate test bug) applied to a copy of crell/."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from types import SimpleNamespace

import pytest

from crell.errors import CrellError
from crell.release import UNCHECKED, release

from conftest import CASES, JOBS, ROOT, patched_copy

PATCH = ROOT / "tests" / "patches" / "reject_doubled_cell_rise.diff"
BAD = "crell_nand2_nBA__tt_025C_1v80.lib"


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("deliberate test bug")


def test_a_library_that_misses_its_check_is_rejected(tmp_path):
    copy = patched_copy(tmp_path, PATCH)
    out = tmp_path / "out"
    (out / "liberty").mkdir(parents=True)
    (out / "liberty" / BAD).write_text("an earlier run's library, judged good then\n")
    env = {**os.environ, "PYTHONPATH": str(copy)}
    run = subprocess.run([sys.executable, "-m", "crell.cli", "reorder", str(CASES / "crell_nand2.spice"), "--temp",
                          "25", "--out", str(out), "-j", str(JOBS)], cwd=copy, env=env, capture_output=True,
                         text=True)
    assert run.returncode == 1, run.stderr
    assert "value(s) outside their check bound, 1 libraries in" in run.stderr, run.stderr
    assert sorted(x.name for x in (out / "liberty").iterdir()) == ["crell_inv__tt_025C_1v80.lib",
                                                                   "crell_nand2_nAB__tt_025C_1v80.lib"]
    assert sorted(x.name for x in (out / "rejected").iterdir()) == sorted([BAD, BAD.replace(".lib", ".check.txt")])
    assert not (out / UNCHECKED).exists()
    misses = (out / "rejected" / BAD.replace(".lib", ".check.txt")).read_text().splitlines()
    assert misses and all(m.startswith("MISS tt_025C_1v80 crell_nand2_nBA") for m in misses), misses
    assert any(" cell_rise " in m for m in misses), misses
    findings = json.loads((out / "findings.json").read_text())
    (rej,) = findings["libraries"]["rejected"]
    assert rej["library"] == f"rejected/{BAD}" and rej["cell"] == "crell_nand2_nBA" and rej["misses"] == len(misses)
    assert rej["worst"] == misses[0] and rej["worst_error_over_limit"] > 1
    assert sorted(findings["libraries"]["written"]) == ["liberty/crell_inv__tt_025C_1v80.lib",
                                                        "liberty/crell_nand2_nAB__tt_025C_1v80.lib"]
    md = (out / "findings.md").read_text()
    assert f"`rejected/{BAD}`" in md and "missed their check" in md


def test_crell_char_rejects_the_same_library(tmp_path):
    """`crell char` on NAND2's two orders (written by `crell orders`) with the same planted bug:
    nBA's library in rejected/ beside its misses, nAB's in liberty/, one line naming it, exit 1."""
    copy = patched_copy(tmp_path, PATCH)
    env = {**os.environ, "PYTHONPATH": str(copy)}
    cli = lambda *a: subprocess.run([sys.executable, "-m", "crell.cli", *map(str, a)], cwd=copy, env=env,
                                    capture_output=True, text=True)
    p = cli("orders", CASES / "crell_nand2.spice", "--out", tmp_path / "orders")
    assert p.returncode == 0, p.stderr
    out = tmp_path / "char"
    p = cli("char", *sorted((tmp_path / "orders").glob("*.spice")), "--temp", "25", "--out", out, "-j", JOBS)
    assert p.returncode == 1, p.stderr
    assert p.stdout.split() == [str(out / "liberty" / "crell_nand2_nAB__tt_025C_1v80.lib")]
    assert sorted(x.name for x in (out / "rejected").iterdir()) == sorted([BAD, BAD.replace(".lib", ".check.txt")])
    line = next(ln for ln in p.stderr.splitlines() if BAD in ln)
    assert "entries missed their check" in line and "cell_rise" in line, p.stderr


# ---- release() alone, on rows made here -----------------------------------------------------
def _row(cell: str, ok: bool, ratio: float, corner: str = "tt_025C_1v80", why: str = ""):
    return SimpleNamespace(cell=cell, corner=corner, ok=ok, why=why, error=ratio, limit=1.0,
                           line=lambda: f"{'ok  ' if ok else 'MISS'} {corner} {cell} x{ratio}")


def _stage(out, *names):
    (out / UNCHECKED).mkdir(parents=True)
    for n in names:
        (out / UNCHECKED / f"{n}__tt_025C_1v80.lib").write_text(f"library ({n}) {{}}\n")


@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_release_names_the_worst_miss_in_either_order(tmp_path, first, second):
    _stage(tmp_path, "a", "b")
    got = release(tmp_path, [_row("a", True, 0.5), _row("b", False, first), _row("b", False, second)])
    assert got["written"] == ["liberty/a__tt_025C_1v80.lib"]
    (rej,) = got["rejected"]
    assert rej["worst"] == "MISS tt_025C_1v80 b x3.0" and rej["worst_error_over_limit"] == 3.0 and rej["misses"] == 2
    assert (tmp_path / "rejected" / "b__tt_025C_1v80.check.txt").read_text().splitlines()[0].endswith("x3.0")


def test_release_a_miss_with_no_value_is_the_worst(tmp_path):
    _stage(tmp_path, "a")
    rej = release(tmp_path, [_row("a", False, 9.0), _row("a", False, 0.0, why="no timing group")])["rejected"][0]
    assert rej["worst"].endswith("x0.0") and rej["worst_error_over_limit"] is None


def test_release_removes_the_other_folders_earlier_copy(tmp_path):
    """A library judged good now replaces last run's rejected copy and its report, and the
    other way round; just inside its limit is good, just past rejected."""
    _stage(tmp_path, "a", "b")
    for folder, name in (("rejected", "a__tt_025C_1v80.lib"), ("rejected", "a__tt_025C_1v80.check.txt"),
                         ("liberty", "b__tt_025C_1v80.lib")):
        (tmp_path / folder).mkdir(exist_ok=True)
        (tmp_path / folder / name).write_text("old\n")
    release(tmp_path, [_row("a", True, 0.999), _row("b", False, 1.001)])
    assert sorted(x.name for x in (tmp_path / "liberty").iterdir()) == ["a__tt_025C_1v80.lib"]
    assert sorted(x.name for x in (tmp_path / "rejected").iterdir()) == ["b__tt_025C_1v80.check.txt",
                                                                         "b__tt_025C_1v80.lib"]
    assert (tmp_path / "liberty" / "a__tt_025C_1v80.lib").read_text() == "library (a) {}\n"


def test_release_refuses_a_miss_of_a_library_not_written(tmp_path):
    _stage(tmp_path, "a")
    with pytest.raises(CrellError, match=r"check rows missed for zz__tt_025C_1v80\.lib, a library not written"):
        release(tmp_path, [_row("zz", False, 2.0)])
    assert (tmp_path / UNCHECKED / "a__tt_025C_1v80.lib").exists()      # nothing moved
