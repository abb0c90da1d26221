"""The command line as a new user meets it: an unseen netlist characterised end to end; the
three commands run from the repository root with relative paths; bad input refused in one
line with nothing written; an interrupted run leaves nothing half-written and a rerun
reuses what finished; the progress line never goes backwards."""
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from crell.liberty.read import read_library
from crell.sta.driver import read_libs

from conftest import CASES, JOBS, PROGRESS, ROOT, STEP, check_progress, progress_lines, readme_commands

REL = Path("out") / "ci-relative"          # relative to the repository root, as a user's --out


def crell(*args, cwd=None, env=None):
    return subprocess.run([sys.executable, "-m", "crell.cli", *map(str, args)], capture_output=True, text=True,
                          cwd=cwd, env=env)


@pytest.fixture
def rel():
    """A relative output folder under the repository root, removed afterwards."""
    shutil.rmtree(ROOT / REL, ignore_errors=True)
    yield REL
    shutil.rmtree(ROOT / REL, ignore_errors=True)


def test_char_unseen_netlist(tmp_path):
    p = crell("char", CASES / "other_nor2.spice", "--temp", "25", "--out", tmp_path, "-j", JOBS)
    assert p.returncode == 0, p.stderr
    lib = tmp_path / "liberty" / "other_nor2__tt_025C_1v80.lib"
    assert p.stdout.split() == [str(lib)] and not (tmp_path / "rejected").exists()
    assert "Liberty checked (crell check" in p.stderr
    cell = read_library(lib).cells["other_nor2"]
    assert cell.function == "!(IN1|IN2)" and cell.output == "OUT"
    assert [w for w, _ in cell.leakage] == ["!IN1&!IN2", "!IN1&IN2", "IN1&!IN2", "IN1&IN2"]
    assert set(cell.timing) == {("IN1", "negative_unate"), ("IN2", "negative_unate")}
    read_libs([lib], tmp_path / "sta")


def test_bad_netlist_fails_and_keeps_earlier_output(tmp_path):
    old = tmp_path / "liberty" / "crell_inv__tt_025C_1v80.lib"
    old.parent.mkdir()
    old.write_text("earlier output\n")
    bad = CASES / "bad" / "unknown_device.spice"
    p = crell("char", CASES / "crell_inv.spice", bad, "--temp", "25", "--out", tmp_path)
    assert p.returncode != 0
    assert f"{bad}:3: unknown device" in p.stderr
    assert old.read_text() == "earlier output\n"
    assert sorted(str(x.relative_to(tmp_path)) for x in tmp_path.rglob("*")) == ["liberty", f"liberty/{old.name}"]


def test_ci_runs_the_readme_commands():
    """.ci/run installs with the README's install step and tests with its test command, as written."""
    install = readme_commands()[0].split(" && crell ", 1)[0]
    assert install.startswith("python3 -m venv .venv && . .venv/bin/activate && ")   # no system or user site
    assert readme_commands()[1].startswith(". .venv/bin/activate && ")
    ci = (ROOT / ".ci" / "run").read_text().splitlines()
    assert any(line.startswith(install + " ") or line == install for line in ci)
    assert readme_commands()[1] in ci


# ---- relative paths, from the repository root ----------------------------------------------
def test_char_and_orders_with_relative_paths(rel):
    """`crell char` and `crell orders` from the repository root, relative netlist and --out:
    the Liberty is where the user asked and OpenSTA reads it by its relative path."""
    p = crell("char", "tests/cases/crell_inv.spice", "--temp", "25", "--out", rel / "char", "-j", JOBS, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    lib = rel / "char" / "liberty" / "crell_inv__tt_025C_1v80.lib"
    assert p.stdout.split() == [str(lib)] and (ROOT / lib).is_file()
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        read_libs([lib], rel / "sta")       # a relative Liberty and a relative work folder
    finally:
        os.chdir(cwd)
    p = crell("orders", "tests/cases/crell_oai21.spice", "--out", rel / "orders", cwd=ROOT)
    assert p.returncode == 0, p.stderr
    written = sorted(x.name for x in (ROOT / rel / "orders").iterdir())
    assert written == sorted(x.name for x in (CASES / "orders").glob("crell_oai21_n*.spice"))
    for name in written:
        assert (ROOT / rel / "orders" / name).read_text() == (CASES / "orders" / name).read_text()


class _Lines:
    """A stream that is not a terminal, keeping what is written."""
    def __init__(self):
        self.text = ""

    def isatty(self):
        return False

    def write(self, text):
        self.text += text

    def flush(self):
        pass


def _progress(costs: list[float], cells: int = 1):
    """The progress lines of a run whose decks cost `costs`, in order ((percent, decks done)
    of each line), the text, and the Progress."""
    from crell.progress import Progress, Tally
    out = _Lines()
    p = Progress(out)
    t = Tally(total=len(costs), cells_total=cells, corners=2, work_total=float(sum(costs)))
    for k, c in enumerate(costs):
        t.decks, t.work, t.fresh = k + 1, t.work + c, t.fresh + c
        t.cells = cells * (k + 1) // len(costs)
        p(t)
    check_progress(out.text, cells)
    return [(int(m.group(3)), int(m.group(1))) for m in map(PROGRESS.match, out.text.splitlines()) if m], out.text, p


def test_progress_line_never_goes_backwards():
    """Equal decks: a line at every deck that passes a 1 % step of the work; the estimate
    appears once 1 % of the work has run; the last line is complete."""
    from crell.progress import Tally
    got, text, p = _progress([10.0] * 40, cells=4)
    assert [n for _, n in got] == list(range(1, 41))        # each deck is 2.5 % of the work
    assert [pc for pc, _ in got] == [int(2.5 * k) for k in range(1, 40)] + [100]
    # no estimate before 1 % of the work has run, one from then on
    assert p.line(Tally(40, 4, 2, 1000.0, decks=1, work=9.9, fresh=9.9)).endswith("time left not known yet")
    assert "left" in p.line(Tally(40, 4, 2, 1000.0, decks=1, work=10.0, fresh=10.0)).split("elapsed")[1]
    assert "about" in p.line(Tally(40, 4, 2, 1000.0, decks=1, work=10.0, fresh=10.0))
    assert "about 0:00 left" in text.splitlines()[-2] and "left" not in text.splitlines()[-1]


def test_progress_counts_the_work_not_the_decks():
    """One deck holding 90 % of the work shows 90 % once it is done, not 1 of 201 decks; small
    decks then give a line at every 1 % of the work.  In the other order: a line at every 1 %
    up to 10 %, then the end.  The percent never goes back when a screen raises the work total."""
    big_first, _, _ = _progress([900.0] + [0.5] * 200, cells=3)
    assert big_first[0] == (90, 1)
    assert big_first == [(90 + k, 1 + 20 * k) for k in range(11)]       # 91 % after 20 small decks ... 100 %
    big_last, _, _ = _progress([0.5] * 200 + [900.0], cells=3)
    assert big_last == [(0, 1)] + [(k, 20 * k) for k in range(1, 11)] + [(100, 201)]
    # a screen raises the work total from 40 to 80 after 20 are done: 37 % by the work, the line holds 50 %
    from crell.progress import Progress, Tally
    p = Progress(_Lines())
    assert "(50 % of the work)" in p.line(Tally(4, 1, 2, 40.0, decks=2, work=20.0, fresh=20.0))
    assert "(50 % of the work)" in p.line(Tally(4, 1, 2, 80.0, decks=3, work=30.0, fresh=30.0))
    assert "(37 % of the work)" in Progress(_Lines()).line(Tally(4, 1, 2, 80.0, decks=3, work=30.0, fresh=30.0))


def test_sighup_is_an_interrupt_as_sigterm_is():
    """The terminal closed (SIGHUP) raises Interrupted in the main process, as SIGTERM does, so a
    run stops with its one line and keeps what finished (crell.pool.interruptible)."""
    from crell.errors import Interrupted
    from crell.pool import interruptible
    old = {s: signal.getsignal(s) for s in (signal.SIGTERM, signal.SIGHUP)}
    try:
        interruptible()
        for sig in (signal.SIGHUP, signal.SIGTERM):
            with pytest.raises(Interrupted, match=sig.name):
                os.kill(os.getpid(), sig)
                signal.sigtimedwait([], 0.5) if hasattr(signal, "sigtimedwait") else None
    finally:
        for s, h in old.items():
            signal.signal(s, h)


def test_reorder_with_relative_paths_interrupted_then_rerun(rel, tmp_path):
    """`crell reorder` from the repository root, relative netlist and --out, on one small cell
    at one temperature: stopped by SIGTERM while it characterises, it leaves no Liberty,
    findings or half-written cache entry; run again, it reuses every deck that finished and
    goes end to end through OpenSTA and the findings, its progress never going backwards."""
    env = {**os.environ, "CRELL_CACHE": str(tmp_path / "cache")}
    args = ["reorder", "tests/cases/crell_nand2.spice", "--temp", "25", "--out", rel / "reorder", "-j", JOBS]
    stopped = _interrupt(args, env, signal.SIGTERM, group=False)
    assert stopped.returncode == 128 + signal.SIGTERM
    out = ROOT / rel / "reorder"
    assert not list(out.glob("liberty/*.lib")) and not (out / "findings.json").exists()
    finished = _cache_is_whole(tmp_path / "cache")
    p = crell(*args, cwd=ROOT, env=env)
    assert p.returncode == 0, p.stderr
    m = re.search(r"(\d+) ngspice decks run, (\d+) from the cache", p.stderr)
    assert m and int(m.group(2)) >= max(finished, 1), (finished, p.stderr)
    check_progress(p.stderr, 3)                         # NAND2's two orders and the path's inverter
    for step in ("characterised", "OpenSTA report_dcalc", "OpenSTA on the fixed path", "(crell check)",
                 "the fixed path checked", "explained", "findings and plots written"):
        assert any(step in line and STEP.match(line) for line in p.stderr.splitlines()), (step, p.stderr)
    assert not any(PROGRESS.match(line) or STEP.match(line) for line in p.stdout.splitlines())
    assert (out / "findings.json").is_file() and (out / "findings.md").is_file()
    assert sorted(x.name for x in (out / "liberty").iterdir()) == ["crell_inv__tt_025C_1v80.lib",
                                                                   "crell_nand2_nAB__tt_025C_1v80.lib",
                                                                   "crell_nand2_nBA__tt_025C_1v80.lib"]
    assert (out / "sta" / "tt_025C_1v80" / "libs.txt").is_file()


def test_char_interrupted_by_ctrl_c_then_rerun(rel, tmp_path):
    """Ctrl-C (SIGINT to the whole process group) while `crell char` runs: exit 130, one
    line, no Liberty, no half-written cache entry, no ngspice left running; the rerun
    reuses the decks that finished and writes the same Liberty as the committed sample."""
    env = {**os.environ, "CRELL_CACHE": str(tmp_path / "cache")}
    args = ["char", "tests/cases/crell_xor2.spice", "tests/cases/crell_inv.spice", "--temp", "25",
            "--out", rel / "char", "-j", JOBS]
    stopped = _interrupt(args, env, signal.SIGINT, group=True)
    assert stopped.returncode == 128 + signal.SIGINT
    assert not list((ROOT / rel / "char").glob("**/*.lib"))
    finished = _cache_is_whole(tmp_path / "cache")
    p = crell(*args, cwd=ROOT, env=env)
    assert p.returncode == 0, p.stderr
    m = re.search(r"(\d+) ngspice decks run, (\d+) from the cache", p.stderr)
    assert m and int(m.group(2)) >= max(finished, 1), (finished, p.stderr)
    check_progress(p.stderr, 2)
    new = read_library(ROOT / rel / "char" / "liberty" / "crell_xor2__tt_025C_1v80.lib").cells["crell_xor2"]
    old = read_library(ROOT / "samples" / "sky130" / "crell_xor2__tt_025C_1v80.lib").cells["crell_xor2"]
    assert [w for w, _ in new.leakage] == [w for w, _ in old.leakage]
    assert [v for _, v in new.leakage] == pytest.approx([v for _, v in old.leakage], rel=1e-4)


def _sigint_default() -> None:
    """In the child, before it runs: SIGINT at its default.  A shell starts a background job
    (`nohup .ci/run &`) with SIGINT ignored, a child inherits that, and Crell keeps an ignored
    SIGINT ignored; subprocess's restore_signals does not cover SIGINT."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def _start(cmd: list, **kw) -> subprocess.Popen:
    """A child in a session of its own, with SIGINT at its default, whatever the test's own."""
    return subprocess.Popen(cmd, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            start_new_session=True, preexec_fn=_sigint_default, **kw)


def test_interrupted_child_takes_sigint_though_the_tests_ignore_it():
    """Run under SIGINT ignored (a background job), the child `_interrupt` starts still has
    SIGINT at its default, so Python gives it its KeyboardInterrupt handler."""
    old = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        p = _start([sys.executable, "-c", "import signal; print(signal.getsignal(signal.SIGINT) is signal.default_int_handler)"])
        out, err = p.communicate(timeout=60)
    finally:
        signal.signal(signal.SIGINT, old)
    assert p.returncode == 0 and out.split() == ["True"], (out, err)


def _interrupt(args, env, sig, group: bool) -> subprocess.CompletedProcess:
    """Start crell, wait for its first progress line (a deck has finished, others are
    running), send `sig` to it (group: to its whole process group, as a terminal's Ctrl-C)."""
    p = _start([sys.executable, "-m", "crell.cli", *map(str, args)], cwd=ROOT, env=env)
    err = []
    for line in p.stderr:
        err.append(line)
        if PROGRESS.match(line.strip()):
            break
    got = progress_lines("".join(err))
    assert got and got[-1][0] < got[-1][1], "".join(err)      # stopped before the last deck
    (os.killpg if group else os.kill)(p.pid, sig)
    out, rest = p.communicate(timeout=120)
    err = "".join(err) + rest
    tail = [line for line in err.splitlines() if not PROGRESS.match(line)]
    assert tail[-1].startswith(f"crell: error: interrupted by {signal.Signals(sig).name}: "), err
    assert "Traceback" not in err and len([x for x in tail if "error" in x]) == 1, err
    assert subprocess.run(["pgrep", "-g", str(p.pid)], capture_output=True).returncode == 1   # no worker left
    assert not _ngspice_in(Path(env["CRELL_CACHE"]))
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


def _ngspice_in(cache: Path) -> list[int]:
    """ngspice processes still running in a run folder of `cache`."""
    pids = subprocess.run(["pgrep", "-x", "ngspice"], capture_output=True, text=True).stdout.split()
    left = []
    for pid in map(int, pids):
        try:
            if os.readlink(f"/proc/{pid}/cwd").startswith(str(cache)):
                left.append(pid)
        except OSError:
            pass            # ended meanwhile
    return left


def _cache_is_whole(cache: Path) -> int:
    """Every entry of the cache is whole (a run folder holds its deck and its output; no
    temp file or run folder is left): the number of finished decks."""
    runs = sorted((cache / "runs").iterdir()) if (cache / "runs").exists() else []
    assert not [r for r in runs if r.name.startswith(".")], runs
    for r in runs:
        assert sorted(x.name for x in r.iterdir()) == ["deck.sp", "stdout.sha256", "stdout.txt"], r
        assert (r / "stdout.txt").stat().st_size > 0, r
    assert not (cache / "failed").exists()
    assert not [x for x in cache.rglob("*") if x.name.startswith(".") or x.name.endswith(".tmp")]
    return len(runs)


# ---- bad input: one line naming the input, a non-zero exit, nothing written ---------------
BINARY = b"* a netlist\n.subckt x A Y VPWR VGND VPB VNB\n\xff\xfe\x00\x01 not text\n.ends\n"


SAMPLE_LIB = ROOT / "samples" / "sky130" / "crell_inv__tt_025C_1v80.lib"


def _bad_cases(tmp: Path) -> list[tuple[str, list, str]]:
    """(what, arguments, what the one line must name)."""
    binary = tmp / "binary.spice"
    binary.write_bytes(BINARY)
    a_file = tmp / "a_file.txt"
    a_file.write_text("not a folder\n")
    prob_binary = tmp / "prob.txt"
    prob_binary.write_bytes(b"A 0.5\n\xff\xfe 0.5\n")
    prob_bad = tmp / "prob_bad.txt"
    prob_bad.write_text("A 0.5\nB 2\n")
    inv, out = CASES / "crell_inv.spice", tmp / "out"
    loop = tmp / "loop"
    if not loop.is_symlink():
        os.symlink(loop.name, loop)          # a link to itself
    return [
        ("char: binary netlist", ["char", binary, "--out", out], f"{binary}:3: not a text netlist"),
        ("orders: binary netlist", ["orders", binary, "--out", out], f"{binary}:3: not a text netlist"),
        ("reorder: binary netlist", ["reorder", binary, "--out", out], f"{binary}:3: not a text netlist"),
        ("char: missing netlist", ["char", tmp / "none.spice", "--out", out], f"{tmp / 'none.spice'}: no such"),
        ("char: a folder as netlist", ["char", tmp, "--out", out], f"{tmp}: no such netlist"),
        ("char: --out is a file", ["char", inv, "--out", a_file], f"{a_file}: the output folder names a file"),
        ("orders: --out is a file", ["orders", inv, "--out", a_file], f"{a_file}: the output folder names a file"),
        ("reorder: --out is a file", ["reorder", inv, "--out", a_file], f"{a_file}: the output folder names a file"),
        ("char: --out cannot be made", ["char", inv, "--out", a_file / "sub"],
         f"{a_file / 'sub'}: cannot write the output folder ({a_file} is a file"),
        ("orders: --out cannot be made", ["orders", inv, "--out", a_file / "sub"],
         f"{a_file / 'sub'}: cannot write the output folder ({a_file} is a file"),
        ("char: -j 0", ["char", inv, "-j", "0", "--out", out], "-j/--jobs: 0: at least 1 worker"),
        ("check: --points 0", ["check", SAMPLE_LIB, "--netlist", inv, "--points", "0"],
         "--points: 0: at least 1 off-grid point per cell"),
        ("char: --out ''", ["char", inv, "--out", ""], "--out: an empty folder name"),
        ("char: --out a symbolic link to itself", ["char", inv, "--out", loop],
         f"{loop}: the output folder is a symbolic link that leads nowhere"),
        ("char: -j -3", ["char", inv, "-j", "-3", "--out", out], "-j/--jobs: -3: at least 1 worker"),
        ("reorder: -j 0", ["reorder", inv, "-j", "0", "--out", out], "-j/--jobs: 0: at least 1 worker"),
        ("char: -j two", ["char", inv, "-j", "two", "--out", out], "'two' is not a whole number"),
        ("char: --temp 1e6", ["char", inv, "--temp", "1e6", "--out", out], "--temp: 1e6 C is outside -40 to 125 C"),
        ("reorder: --temp 1e6", ["reorder", inv, "--temp", "1e6", "--out", out],
         "--temp: 1e6 C is outside -40 to 125 C"),
        ("char: --temp -41", ["char", inv, "--temp", "-41", "--out", out], "--temp: -41 C is outside -40 to 125 C"),
        ("char: --temp 125.5", ["char", inv, "--temp", "125.5", "--out", out],
         "--temp: 125.5 C is outside -40 to 125 C"),
        ("char: --temp nan", ["char", inv, "--temp", "nan", "--out", out], "--temp: nan C is outside"),
        ("char: --temp hot", ["char", inv, "--temp", "hot", "--out", out], "'hot' is not a temperature"),
        ("char: --temp twice", ["char", inv, "--temp", "25", "--temp", "25.0", "--out", out], "--temp 25 is given twice"),
        ("char: --temp 25 and 25.4", ["char", inv, "--temp", "25", "--temp", "25.4", "--out", out],
         "--temp 25 and --temp 25.4 both name the corner tt_025C_1v80"),
        ("reorder: --temp 124.6 and 125", ["reorder", inv, "--temp", "124.6", "--temp", "125", "--out", out],
         "--temp 124.6 and --temp 125 both name the corner tt_125C_1v80"),
        ("reorder: a cell named as the path's inverter", ["reorder", inv, "--temp", "25", "--out", out],
         "cell crell_inv: the name of the fixed path's driver and next stage"),
        ("char: a netlist given twice", ["char", inv, inv, "--cell", "crell_inv", "--out", out],
         f"{inv}: the netlist is given twice"),
        ("char: --cell matching no cell", ["char", inv, "--cell", "crell_nand*", "--out", out],
         f"--cell crell_nand*: no .subckt matches it in {inv}"),
        ("reorder: binary --state-prob", ["reorder", inv, "--state-prob", prob_binary, "--out", out],
         f"{prob_binary}:2: not a text state-probability file"),
        ("reorder: bad --state-prob line", ["reorder", inv, "--state-prob", prob_bad, "--out", out],
         f"{prob_bad}:2: probability 2 is outside [0, 1]"),
        ("reorder: missing --state-prob", ["reorder", inv, "--state-prob", tmp / "none.txt", "--out", out],
         f"{tmp / 'none.txt'}: no such state-probability file"),
        ("orders: a bridge", ["orders", CASES / "bad" / "bridge.spice", "--out", out],
         f"{CASES / 'bad' / 'bridge.spice'}:2 (bridge)"),
        ("char: --kit nokit", ["char", inv, "--kit", "nokit", "--out", out],
         f"kit nokit: not on this machine (PDK_ROOT={os.environ.get('PDK_ROOT')}; Crell supports sky130A)"),
        ("orders: --kit nokit", ["orders", inv, "--kit", "nokit", "--out", out], "kit nokit: not on this machine"),
        ("reorder: --kit nokit", ["reorder", inv, "--kit", "nokit", "--out", out], "kit nokit: not on this machine"),
        ("char: --kit ihp-sg13g2", ["char", inv, "--kit", "ihp-sg13g2", "--out", out],
         "kit ihp-sg13g2: not supported in this release (Crell supports sky130A)"),
        ("reorder: --kit ihp-sg13g2", ["reorder", inv, "--kit", "ihp-sg13g2", "--out", out],
         "kit ihp-sg13g2: not supported in this release"),
    ]


def test_bad_input_is_one_line_naming_it_and_nothing_is_written(tmp_path):
    cases = _bad_cases(tmp_path)
    cache = tmp_path / "cache"
    env = {**os.environ, "CRELL_CACHE": str(cache)}
    before = {p: p.read_bytes() for p in tmp_path.iterdir() if p.is_file()}
    for what, args, names in cases:
        p = crell(*args, env=env)
        lines = p.stderr.splitlines()
        assert p.returncode != 0, what
        assert len(lines) == 1 and "error:" in lines[0] and names in lines[0], (what, p.stderr)
        assert not p.stdout, (what, p.stdout)
        assert not (tmp_path / "out").exists(), what                   # nothing written
        assert {q: q.read_bytes() for q in tmp_path.iterdir() if q.is_file()} == before, what
        assert not (cache / "runs").exists(), what                     # refused before any ngspice run
    assert len(cases) >= 13


def _unwritable(tmp: Path) -> list[tuple[str, Path]]:
    """(what, --out) for output folders no file can be written in.  As root os.access passes
    /proc (its mkdir and its file creation fail), so that is the read-only case; not as root,
    a folder with mode 555."""
    cases = [("cannot be made", Path("/proc/nope/x"))]
    if os.geteuid() == 0:
        cases.append(("read-only", Path("/proc")))
    else:
        ro = tmp / "ro"
        ro.mkdir()
        ro.chmod(0o555)
        cases += [("read-only", ro), ("cannot be made in a read-only folder", ro / "x")]
    return cases


@pytest.mark.parametrize("cmd", ["char", "orders", "reorder"])
def test_unwritable_output_folder_is_refused_before_any_run(tmp_path, monkeypatch, capsys, cmd):
    """An output folder that cannot be made, or made in but not written: exit 1, one line
    naming the folder, no deck started, no cache entry, nothing left behind."""
    import crell.char
    from crell.cli import main

    def no_run(*a, **k):
        raise AssertionError("a deck was started")
    monkeypatch.setattr(crell.char, "run_jobs", no_run)
    cache = tmp_path / "cache"
    monkeypatch.setenv("CRELL_CACHE", str(cache))
    for what, out in _unwritable(tmp_path):
        before = sorted(p for p in tmp_path.rglob("*") if cache not in p.parents and p != cache)
        assert main([cmd, str(CASES / "crell_inv.spice"), "--out", str(out)]) == 1, (what, out)
        got = capsys.readouterr()
        lines = got.err.splitlines()
        assert len(lines) == 1 and lines[0].startswith(f"crell: error: {out}: cannot write the output folder ("), \
            (what, got.err)
        assert not got.out, (what, got.out)
        assert not (cache / "runs").exists() or not list((cache / "runs").iterdir()), what
        assert sorted(p for p in tmp_path.rglob("*") if cache not in p.parents and p != cache) == before, what
        assert not Path("/proc/nope").exists()


def test_writable_leaves_nothing_behind(tmp_path):
    """The output folder's check makes the folders and a probe file, then removes exactly what
    it made: a folder to be made is gone again, an existing one keeps its files as they were."""
    from crell.cli import writable
    writable(tmp_path / "a" / "b")
    assert not list(tmp_path.iterdir())
    (tmp_path / "kept").mkdir()
    (tmp_path / "kept" / "old.lib").write_text("earlier output\n")
    writable(tmp_path / "kept")
    writable(tmp_path / "kept" / "new")
    assert [p.name for p in tmp_path.rglob("*")] == ["kept", "old.lib"]
    assert (tmp_path / "kept" / "old.lib").read_text() == "earlier output\n"


@pytest.mark.parametrize("pdk_root", [None, "empty"])
def test_kit_not_found_is_one_line_and_nothing_is_written(tmp_path, pdk_root):
    """$PDK_ROOT unset, or naming a folder without the kit: one line naming the kit, a
    non-zero exit, nothing written, no ngspice run."""
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env["CRELL_CACHE"] = str(tmp_path / "cache")
    if pdk_root:
        (tmp_path / pdk_root).mkdir()
        env["PDK_ROOT"] = str(tmp_path / pdk_root)
    want = ("kit sky130A: not on this machine (PDK_ROOT is not set; Crell supports sky130A)" if pdk_root is None
            else f"kit sky130A: not on this machine ({tmp_path / pdk_root / 'sky130A'}/libs.tech/")
    for cmd in ("char", "reorder"):
        p = crell(cmd, CASES / "crell_inv.spice", "--out", tmp_path / "out", env=env)
        lines = p.stderr.splitlines()
        assert p.returncode == 1 and not p.stdout, (cmd, p.stdout, p.stderr)
        assert len(lines) == 1 and lines[0].startswith(f"crell: error: {want}"), (cmd, p.stderr)
        assert not (tmp_path / "out").exists() and not (tmp_path / "cache" / "runs").exists(), cmd


def test_a_worker_killed_from_outside_is_one_line(monkeypatch, tmp_path, capsys):
    """A pool worker killed by a signal sent to it alone (or by the kernel for want of memory)
    breaks the pool: one line naming what happened and the cache, exit 1, no traceback."""
    from concurrent.futures.process import BrokenProcessPool
    import crell.cli as cli

    def broken(args):
        raise BrokenProcessPool("A process in the process pool was terminated abruptly")
    monkeypatch.setattr(cli, "_survey", broken)
    assert cli.main(["survey", "--report", str(tmp_path / "kit.md")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("crell: error: a worker process ended abruptly") and "cache" in err[0]
    assert not (tmp_path / "kit.md").exists()


@pytest.mark.parametrize("cmd, args, missing", [
    ("reorder", ["tests/cases/crell_nand2.spice", "--temp", "25"], "sta"),
    ("char", ["tests/cases/crell_nand2.spice", "--temp", "25"], "ngspice"),
])
def test_a_missing_tool_is_found_before_any_run(tmp_path, cmd, args, missing):
    """A PATH without the tool a command runs: one line naming it, exit 1, no deck run, nothing
    written (OpenSTA was found missing only after characterisation before)."""
    import shutil as sh
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for tool in ("ngspice", "sta", "yosys", "stdbuf"):
        if tool != missing and sh.which(tool):
            os.symlink(sh.which(tool), bin_ / tool)
    env = {**os.environ, "PATH": str(bin_), "CRELL_CACHE": str(tmp_path / "cache")}
    p = crell(cmd, *args, "--out", tmp_path / "out", cwd=ROOT, env=env)
    assert p.returncode == 1 and p.stderr.splitlines() == [
        f"crell: error: {missing}: not on PATH (it is run by crell {cmd}; nothing was run)"], p.stderr
    assert not (tmp_path / "out").exists() and not (tmp_path / "cache" / "runs").exists()
