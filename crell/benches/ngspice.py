"""Run ngspice decks: one run folder per deck, one thread per ngspice, results cached on disk.

The cache key is a hash of the deck text and of every model file it loads (path, size,
mtime), so a changed deck or kit is run again.  The cache lives outside the repo
($CRELL_CACHE, default ~/.cache/crell).  A deck that ngspice cannot finish raises
NgspiceError naming the deck.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template
from typing import Callable, Iterable

from ..errors import CrellError
from ..kit import atomic_write, cache_dir

TEMPLATES = Path(__file__).parent / "templates"
FAILED = re.compile(r"(simulation\(s\) aborted|Timestep too small|singular matrix|"
                   r"no such vector|Error:|error:|could not find|unknown subckt|cannot open)", re.I)


class NgspiceError(CrellError):
    pass


def template(name: str) -> Template:
    return Template((TEMPLATES / name).read_text())


def _fingerprint(deck: str) -> str:
    h = hashlib.sha256(deck.encode())
    for m in re.finditer(r"^\s*\.(?:lib|include)\s+\"?([^\s\"]+)", deck, re.M | re.I):
        p = Path(m.group(1))
        if p.exists():
            st = p.stat()
            h.update(f"{p}:{st.st_size}:{st.st_mtime_ns}".encode())
    return h.hexdigest()[:24]


def deck_path(deck: str) -> Path:
    """Where the deck is kept once run (the error messages name it)."""
    return cache_dir() / "runs" / _fingerprint(deck) / "deck.sp"


def run_deck(deck: str, label: str, check: bool = True) -> str:
    """Run `deck` (text) in batch mode and return its stdout; `label` names it in errors.

    check=False leaves reading failures to the caller (a bench that names the failing state).
    """
    key = _fingerprint(deck)
    folder = cache_dir() / "runs" / key
    done = folder / "stdout.txt"
    if done.exists():
        return done.read_text()
    work = folder.with_name(f".{key}.{os.getpid()}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    (work / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    out = p.stdout
    bad = FAILED.search(out + "\n" + p.stderr)
    if p.returncode != 0 or (bad and check):
        keep = cache_dir() / "failed" / key
        shutil.rmtree(keep, ignore_errors=True)
        keep.parent.mkdir(parents=True, exist_ok=True)
        (work / "stderr.txt").write_text(p.stderr)
        (work / "stdout.txt").write_text(out)
        os.replace(work, keep)
        why = bad.group(0) if bad else f"exit {p.returncode}"
        raise NgspiceError(f"{label}: ngspice failed ({why}); deck {keep / 'deck.sp'}")
    atomic_write(work / "stdout.txt", out)
    if folder.exists():
        shutil.rmtree(work, ignore_errors=True)   # another worker finished the same deck
    else:
        os.replace(work, folder)
    return out


def pool_map(fn: Callable, tasks: Iterable, jobs: int) -> list:
    """fn over tasks on `jobs` worker processes (in order); jobs <= 1 runs in this process."""
    tasks = list(tasks)
    if jobs <= 1 or len(tasks) <= 1:
        return [fn(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, tasks))


_PRINT = re.compile(r"^([\w()@\[\].:]+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(text: str) -> dict[str, float]:
    """The `name = value` lines that `print` wrote, names lower-case."""
    vals = {}
    for line in text.splitlines():
        m = _PRINT.match(line.strip())
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals
