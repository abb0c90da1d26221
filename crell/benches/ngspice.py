"""Run ngspice decks: one run folder per deck, one thread per ngspice, results cached on disk.

The cache key is a hash of the deck text and of the bytes of every model file it loads, at
every depth (crell.cachekey), so a changed deck or kit is run again.  The cache lives
outside the repo ($CRELL_CACHE, default ~/.cache/crell).  A deck that ngspice cannot
finish raises NgspiceError naming the deck.

ngspice writes results to stdout and its warnings (a failed gmin step, the silent
"Transient op" fallback, a failed .meas) to stderr.  Both go into ONE stream, stdout
line-buffered (coreutils `stdbuf`), so each message lands in the state or point block it
belongs to and a bench can name the state or point that failed.  Each run records its
CPU time (the child's rusage) and ngspice's own analysis time (`rusage all`).
"""
from __future__ import annotations

import hashlib
import os
import re
import resource
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template
from typing import Callable, Iterable

from ..cachekey import models_key, ngspice_key
from ..errors import CrellError, Interrupted
from ..kit import atomic_write, cache_dir, dropped
from ..pool import Pool, die_with_parent

TEMPLATES = Path(__file__).parent / "templates"
# what ngspice says when a run, an analysis or a measurement failed (case-blind)
FAILURES = ("simulation(s) aborted", "timestep too small", "singular matrix", "no such vector", "error:",
            "could not find", "unknown subckt", "cannot open",
            # ngspice 45's silent fallback when .op does not converge (README.optran):
            # its end state is a charging transient, never an operating point
            "transient op started", "gmin stepping failed", "source stepping failed",
            "could not be simulated", "not available or has zero length")
FAILED = re.compile("(" + "|".join(re.escape(w) for w in FAILURES) + ")", re.I)


def error_line(text: str) -> str:
    """ngspice's own error line in `text`: the first line holding a failure message, else its
    last non-empty line (what it said as it stopped)."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    return next((ln for ln in lines if FAILED.search(ln)), lines[-1] if lines else "no output")[:200]


def failure(text: str) -> str | None:
    """The first failure message in `text`, or None.  Literal search of the lower-cased text
    first: the regex alone takes 0.1 s on a large deck's 0.8 MB of output."""
    low = text.lower()
    if not any(w in low for w in FAILURES):
        return None
    return FAILED.search(text).group(0)


# every deck switches the fallback off; the messages above still catch it if it ran
NO_OPTRAN = "optran 1 1 1 0 10u 0"
_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
_RUSAGE = re.compile(r"^\s*rusage\b", re.M | re.I)        # a deck's control line that prints it


class NgspiceError(CrellError):
    pass


def template(name: str) -> Template:
    return Template((TEMPLATES / name).read_text())


def _fingerprint(deck: str) -> str:
    return hashlib.sha256(f"{deck}\0{models_key(deck)}\0{ngspice_key()}".encode()).hexdigest()[:24]


def deck_path(deck: str) -> Path:
    """Where the deck is kept once run (the error messages name it)."""
    return cache_dir() / "runs" / _fingerprint(deck) / "deck.sp"


@dataclass(frozen=True)
class Run:
    """One deck's output (stdout and stderr in order) and what it cost."""
    out: str
    deck: Path          # where the deck is kept (named in errors)
    cpu: float = 0.0    # s, ngspice's user + system CPU; 0 when served from the cache
    # s, ngspice's own 'Total analysis time' (its clock, not CPU), printed by a deck's `rusage
    # all`; None: not measured (served from the cache, a deck without `rusage`, a failed run)
    analysis: float | None = None
    wall: float = 0.0       # s, the ngspice process's wall time
    fresh: bool = False     # run now, not served from the cache
    rc: int = 0             # ngspice's exit code; non-zero runs are kept under failed/, never cached

    def raise_on_exit(self, label: str) -> None:
        """After a reader found nothing to name: a non-zero exit is still an error."""
        if self.rc != 0:
            raise NgspiceError(f"{label}: ngspice exited {self.rc}; deck {self.deck}")


@dataclass
class RunStats:
    """Summed over runs: decks run now, decks from the cache, CPU and analysis seconds.
    `analysis` sums the fresh runs that measured it, `analysis_wall` their wall time; no such
    run: analysis_share is None (not measured), never 0."""
    decks: int = 0
    cached: int = 0
    cpu: float = 0.0
    analysis: float = 0.0
    wall: float = 0.0
    analysis_wall: float = 0.0      # s, the wall time of the runs whose analysis time is measured
    analysis_runs: int = 0
    points: int = 0         # NLDM points simulated in the decks run now (timing decks)
    entry_edges: int = 0    # of their edges, those run after an entry (crell.benches.history)

    def add(self, r: Run, points: int = 0, entry_edges: int = 0) -> None:
        if r.fresh:
            self.decks += 1
            self.points += points
            self.entry_edges += entry_edges
            self.cpu += r.cpu
            self.wall += r.wall
            if r.analysis is not None:
                self.analysis += r.analysis
                self.analysis_wall += r.wall
                self.analysis_runs += 1
        else:
            self.cached += 1

    @property
    def analysis_share(self) -> float | None:
        """ngspice's analysis time over its wall time, on the runs that measured it; None if none did."""
        return self.analysis / self.analysis_wall if self.analysis_runs and self.analysis_wall > 0 else None

    def analysis_text(self) -> str:
        share = self.analysis_share
        return ("not measured (no deck run now printed its analysis time)" if share is None else
                f"{share:.0%} of ngspice's process time ({self.analysis:.1f} s of {self.analysis_wall:.1f} s, "
                f"{self.analysis_runs} decks)")


def _child_cpu() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def run_deck(deck: str, label: str, check: bool = True) -> str:
    """Run `deck` (text) in batch mode and return its output; `label` names it in errors.

    check=False leaves reading failures to the caller (a bench that names the failing state).
    """
    return run(deck, label, check).out


def run(deck: str, label: str, check: bool = True) -> Run:
    """As run_deck, with the run's cost.  With check=False a failed run (a non-zero exit) is
    returned, not raised, so the caller's reader can name the state or point that failed
    (then `raise_on_exit`); it is kept under failed/, never cached."""
    key = _fingerprint(deck)
    folder = cache_dir() / "runs" / key
    done = folder / "stdout.txt"
    if done.exists():
        out, why = _verified(folder)
        if not why:
            return Run(out, folder / "deck.sp")
        dropped(folder, why)
    work = folder.with_name(f".{key}.{os.getpid()}")
    try:
        return _run_in(work, folder, key, deck, label, check)
    except BaseException:       # interrupted anywhere (crell.pool): no unfinished run folder is left
        shutil.rmtree(work, ignore_errors=True)
        raise


def _verified(folder: Path) -> tuple[str, str]:
    """(a cached run's output, why it does not verify: '' if its SHA-256 is the one kept with it)."""
    try:
        out = (folder / "stdout.txt").read_text()
        want = (folder / "stdout.sha256").read_text().strip()
    except FileNotFoundError as e:
        return "", f"no {Path(e.filename).name}"
    except (OSError, UnicodeDecodeError) as e:
        return "", f"its output does not read ({type(e).__name__})"
    return out, "" if hashlib.sha256(out.encode()).hexdigest() == want else "its output does not match its checksum"


def _run_in(work: Path, folder: Path, key: str, deck: str, label: str, check: bool) -> Run:
    """Run `deck` in the temp folder `work`, then move it into the cache as `folder` (or under
    failed/); the caller removes `work` if anything stops this half way."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    (work / "deck.sp").write_text(deck)
    # one process runs one ngspice at a time (a pool worker), so the children's CPU delta is this run's
    cpu0, t0 = _child_cpu(), time.monotonic()
    # a session of its own: a Ctrl-C reaches Crell's main process only (crell.pool); an
    # interrupt here makes subprocess.run kill ngspice
    p = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=work,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True,
                       preexec_fn=die_with_parent,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    cpu, wall = _child_cpu() - cpu0, time.monotonic() - t0
    if p.returncode in (-signal.SIGINT, -signal.SIGTERM, -signal.SIGKILL, -signal.SIGHUP):
        shutil.rmtree(work, ignore_errors=True)     # stopped from outside: neither a result nor a failure
        raise Interrupted(f"ngspice stopped by signal {-p.returncode}; deck not kept ({label})")
    try:
        out = p.stdout.decode()
    except UnicodeDecodeError as e:     # never read as text: kept as it came, named
        keep = cache_dir() / "failed" / key
        shutil.rmtree(keep, ignore_errors=True)
        keep.parent.mkdir(parents=True, exist_ok=True)
        (work / "stdout.bin").write_bytes(p.stdout)
        os.replace(work, keep)
        raise NgspiceError(f"{label}: ngspice wrote output that is not UTF-8 (byte {e.start}); deck "
                           f"{keep / 'deck.sp'}") from None
    m = _ANALYSIS.search(out)
    analysis = float(m.group(1)) if m else None
    bad = failure(out)
    if analysis is None and p.returncode == 0 and not bad and _RUSAGE.search(deck):
        bad = "no 'Total analysis time' though the deck asks for it (rusage all)"
        check = True            # a run that printed less than it was asked for: never a result
    if p.returncode != 0 or (bad and check):
        keep = cache_dir() / "failed" / key
        shutil.rmtree(keep, ignore_errors=True)
        keep.parent.mkdir(parents=True, exist_ok=True)
        (work / "stdout.txt").write_text(out)
        os.replace(work, keep)
        if not check:
            return Run(out, keep / "deck.sp", cpu, analysis, wall, True, p.returncode)
        why = bad or f"exit {p.returncode}"
        raise NgspiceError(f"{label}: ngspice failed ({why}); deck {keep / 'deck.sp'}")
    atomic_write(work / "stdout.txt", out)
    atomic_write(work / "stdout.sha256", hashlib.sha256(out.encode()).hexdigest() + "\n")
    if folder.exists():
        shutil.rmtree(work, ignore_errors=True)   # another worker finished the same deck
    else:
        os.replace(work, folder)
    return Run(out, folder / "deck.sp", cpu, analysis, wall, True)


def keep_failed(r: Run, label: str, why: str) -> NgspiceError:
    """A run whose output a bench found wrong: move it out of the cache (a failure is never
    served as a result) and return the error naming `label`, `why` and the kept deck."""
    folder = r.deck.parent
    keep = cache_dir() / "failed" / folder.name
    if folder.exists() and folder.parent == cache_dir() / "runs":
        shutil.rmtree(keep, ignore_errors=True)
        keep.parent.mkdir(parents=True, exist_ok=True)
        os.replace(folder, keep)
    return NgspiceError(f"{label}: {why}; deck {keep / 'deck.sp'}")


def pool_map(fn: Callable, tasks: Iterable, jobs: int) -> list:
    """fn over tasks on `jobs` worker processes (in order); jobs <= 1 runs in this process."""
    tasks = list(tasks)
    if jobs <= 1 or len(tasks) <= 1:
        return [fn(t) for t in tasks]
    with Pool(jobs) as pool:
        return pool.map(fn, tasks)


# `print` writes 'name = value'; control-mode `meas` writes 'name = value targ= ... trig= ...'
# (or 'from= ... to= ...').  A name is any run of characters but blanks and '=': the kit's
# node names hold '#' (`v(xdut.a_113_47#)`), device paths '@', '.', '[', ']'.  A line whose
# first word is followed by '=' is such a line and must read whole; every other line
# (ngspice's notes, "Doing analysis at TEMP = ...", the initial solution's table) names no value.
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_VALUE_LINE = re.compile(r"^\s*[^\s=]+\s*=")
_PRINT = re.compile(rf"^\s*([^\s=]+)\s*=\s*({_NUM})((?:\s+\w+=\s*(?:{_NUM}))*)\s*$", re.I)


class Unreadable(CrellError):
    """A line of ngspice's output that names a value but cannot be read."""
    def __init__(self, line_no: int, line: str):
        super().__init__(f"line {line_no} of ngspice's output (stdout.txt beside the deck) cannot be read: "
                         f"{line.strip()!r}")


def printed(text: str, first_line: int = 1) -> dict[str, float]:
    """The `name = value` lines that `print` and `meas` wrote, names lower-case.  A line that
    names a value and cannot be read, or names one twice, raises Unreadable with its line
    number (`text` begins at line `first_line` of the output), never a silent skip.  `text` is
    one state's or point's block: ngspice's `rusage` report ('Stack = 0 bytes.') is no value
    line, and the timing decks print it after their last block."""
    vals = {}
    for i, line in enumerate(text.splitlines()):
        if not _VALUE_LINE.match(line):
            continue
        m = _PRINT.match(line)
        if not m or m.group(1).lower() in vals:
            raise Unreadable(first_line + i, line)
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def blocks_by(out: str, marker: str) -> dict[str, tuple[str, int]]:
    """ngspice's output cut at each `marker` line ('@state 01'): the text after the marker
    up to the next marker or the end, and the line number where that text begins."""
    found, starts = {}, [m for m in re.finditer(rf"^{re.escape(marker)}(.*)$", out, re.M)]
    for i, m in enumerate(starts):
        end = starts[i + 1].start() if i + 1 < len(starts) else len(out)
        found[m.group(1).strip()] = (out[m.end() + 1:end], out.count("\n", 0, m.start()) + 2)
    return found
