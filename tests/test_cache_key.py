"""The cache key (crell.cachekey): one byte changed in any input a cached deck or a kept value
depends on (a Crell source a reader calls, a deck template, a model file two levels below the
library a deck names) computes the value again; an unchanged input is served from the cache;
a missing or garbled include is a one-line error naming the file.

Sources are changed in a copy of the package and model files in a temp library tree (or a
symlink farm of the kit), never in the repo or the kit."""
from __future__ import annotations

import os
import shutil
import time

import pytest

from crell import cachekey, char
from crell.benches import ngspice
from crell.benches.ngspice import RunStats
from crell.corner import Corner
from crell.errors import CrellError
from crell.liberty import read as liberty_read

from conftest import CASES, ROOT

DECK = """* crell cache key test
.lib {lib} tt
V1 a 0 1
R1 a 0 {{rval}}
.control
set num_threads=1
op
print i(V1)
.endc
.end
"""


def _flip(path, old: bytes, new: bytes) -> None:
    """Change one byte of `path` (same size), keeping its mtime: the key must see the bytes."""
    assert len(old) == len(new) and sum(a != b for a, b in zip(old, new)) == 1
    data = path.read_bytes()
    assert data.count(old) >= 1, f"{path}: no {old!r}"
    st = os.stat(path)
    path.write_bytes(data.replace(old, new, 1))
    os.utime(path, ns=(st.st_atime_ns, st.st_mtime_ns))


@pytest.fixture
def cache(tmp_path, monkeypatch):
    path = tmp_path / "cache"
    monkeypatch.setenv("CRELL_CACHE", str(path))
    return path


@pytest.fixture
def package(tmp_path, monkeypatch):
    """A copy of the crell package that the code key reads (and the benches' templates)."""
    copy = tmp_path / "src" / "crell"
    shutil.copytree(cachekey.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(cachekey, "PACKAGE", copy)
    monkeypatch.setattr(ngspice, "TEMPLATES", copy / "benches" / "templates")
    cachekey._code_key.cache_clear()
    yield copy
    cachekey._code_key.cache_clear()


def _new_process() -> None:
    """What a new process starts from: no code key, no parsed Liberty."""
    cachekey._code_key.cache_clear()
    liberty_read._read.cache_clear()


@pytest.fixture
def library(tmp_path):
    """top.lib's section tt includes a/mid.spice, which includes b/leaf.spice (rval); section
    ff includes c/ff.spice, which a `.lib top.lib tt` never loads."""
    root = tmp_path / "models"
    (root / "a" / "b").mkdir(parents=True)
    (root / "c").mkdir()
    (root / "top.lib").write_text("* top\n.lib tt\n.include a/mid.spice\n.endl tt\n"
                                  ".lib ff\n.include c/ff.spice\n.endl ff\n")
    (root / "a" / "mid.spice").write_text("* mid\n.include \"b/leaf.spice\"\n")
    (root / "a" / "b" / "leaf.spice").write_text("* leaf\n.param rval=1k\n")
    (root / "c" / "ff.spice").write_text("* ff\n.param rval=3k\n")
    return root


def test_reaches_the_sources_readers_call():
    """The files the old keys, listed file by file in the code, missed are reached; a module no reader imports is not."""
    files = {e: {str(f.relative_to(cachekey.PACKAGE)) for f in cachekey.code_files((e,), cachekey.PACKAGE)}
             for e in ("crell.char", "crell.liberty.read", "crell.benches.devices")}
    assert {"netlist/topology.py", "states/states.py", "netlist/parse.py", "liberty/header.py", "corner.py",
            "benches/templates/leakage.sp", "benches/templates/timing.sp", "cachekey.py"} <= files["crell.char"]
    assert {"liberty/read.py", "liberty/header.py"} <= files["crell.liberty.read"]
    assert {"benches/devices.py", "benches/leakage.py", "states/states.py",
            "benches/templates/devices.sp"} <= files["crell.benches.devices"]
    assert "reports/why.py" not in files["crell.char"] and "sta/dcalc.tcl" not in files["crell.char"]


def test_one_byte_of_a_source_changes_the_code_key(package):
    key = cachekey.code_key("crell.char")
    assert cachekey.code_key("crell.char") == key
    for rel in ("netlist/topology.py", "states/states.py", "benches/templates/leakage.sp"):
        _flip(package / rel, b"e", b"E")
        _new_process()
        assert cachekey.code_key("crell.char") != key, rel
        key = cachekey.code_key("crell.char")
    read_key = cachekey.code_key("crell.liberty.read")
    _flip(package / "liberty" / "header.py", b"e", b"E")
    _new_process()
    assert cachekey.code_key("crell.liberty.read") != read_key
    key = cachekey.code_key("crell.char")
    _flip(package / "reports" / "why.py", b"e", b"E")     # no reader imports it
    _new_process()
    assert cachekey.code_key("crell.char") == key


def test_model_file_two_levels_down_runs_the_deck_again(cache, library):
    deck = DECK.format(lib=library / "top.lib")
    leaf = library / "a" / "b" / "leaf.spice"
    assert [p for p, _ in cachekey.models_files(deck)] == [str(library / "top.lib"), str(library / "a" / "mid.spice"),
                                                          str(leaf)]
    one = ngspice.run(deck, "key test")
    assert one.fresh and "-1.0000" in one.out.lower()
    again = ngspice.run(deck, "key test")
    assert not again.fresh and again.out == one.out                 # unchanged: from the cache
    _flip(library / "c" / "ff.spice", b"3k", b"4k")                 # a section the deck does not load
    assert not ngspice.run(deck, "key test").fresh
    key = cachekey.models_key(deck)
    _flip(leaf, b"1k", b"2k")                                       # same size, same mtime
    assert cachekey.models_key(deck) != key
    two = ngspice.run(deck, "key test")
    assert two.fresh and "-5.0000" in two.out.lower()
    assert not ngspice.run(deck, "key test").fresh
    key = cachekey.models_key(deck)
    cachekey._scan.cache_clear()                                    # the per-file hashes kept in-process agree
    assert cachekey.models_key(deck) == key


def test_kit_file_two_levels_down_changes_the_key(kit, tmp_path):
    """The kit's full library, at every depth: a symlink farm of it with one file two levels
    below sky130.lib.spice (through corners/tt.spice) changed by one byte."""
    farm = tmp_path / kit.name
    for sub in ("libs.tech/combined", "libs.ref/sky130_fd_pr/spice"):
        for folder, _, names in os.walk(kit.root / sub):
            to = farm / os.path.relpath(folder, kit.root)
            to.mkdir(parents=True, exist_ok=True)
            for n in names:
                (to / n).symlink_to(os.path.join(folder, n))
    deck = f".lib {farm / 'libs.tech/combined/sky130.lib.spice'} tt\n"
    t = time.perf_counter()
    key = cachekey.models_key(deck)                                 # every file read and hashed once
    first = time.perf_counter() - t
    files = cachekey.models_files(deck)
    leaf = farm / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
    assert (str(farm / "libs.tech/combined/corners/tt.spice"), None) in files and (str(leaf), None) in files
    t = time.perf_counter()
    for _ in range(20):
        assert cachekey.models_key(deck) == key
    print(f"\nFIGURE keying the full library: {len(files)} files, first {first * 1e3:.0f} ms, "
          f"then {(time.perf_counter() - t) / 20 * 1e3:.2f} ms a deck")
    data = leaf.read_bytes()
    leaf.unlink()                                                   # the link, not the kit's file
    i = data.index(b"*") + 1                                        # a byte of its first comment
    leaf.write_bytes(data[:i] + bytes([data[i] ^ 1]) + data[i + 1:])
    assert cachekey.models_key(deck) != key


def _job(kit, models: str | None = None) -> char.Job:
    cell = char.load_cells(kit, [CASES / "crell_inv.spice"])[0]
    return char.Job("leakage", cell, Corner("tt", 1.8, 25.0), models or char.models_line(kit, [cell]))


def _run_counted(job, monkeypatch) -> tuple[int, RunStats, list[bool]]:
    """run_jobs in this process: (times the job was built and read, stats, ngspice fresh per job)."""
    calls, fresh, stats = [], [], RunStats()
    real = char._run

    def counted(j):
        calls.append(j)
        return real(j)
    with monkeypatch.context() as m:
        m.setattr(char, "_run", counted)
        char.run_jobs([job], lambda j, got: [], 1, stats, lambda j, f: fresh.append(f))
    return len(calls), stats, fresh


def test_kept_values_follow_sources_and_templates(kit, cache, package, monkeypatch):
    job = _job(kit)
    assert _run_counted(job, monkeypatch)[0] == 1
    n, stats, fresh = _run_counted(job, monkeypatch)
    assert n == 0 and stats.cached == 1 and fresh == [False]         # unchanged: the kept values
    _flip(package / "states" / "states.py", b"e", b"E")             # a source the reader calls
    _new_process()
    n, _, fresh = _run_counted(job, monkeypatch)
    assert n == 1 and fresh == [False]                              # read again; the deck is the same
    assert _run_counted(job, monkeypatch)[0] == 0
    _flip(package / "benches" / "templates" / "leakage.sp", b"e", b"E")     # the deck template
    _new_process()
    n, _, fresh = _run_counted(job, monkeypatch)
    assert n == 1 and fresh == [True]                               # a new deck, run now


def test_kept_values_follow_model_files_at_every_depth(kit, cache, tmp_path, monkeypatch):
    """A job whose models line names a library through two levels of includes."""
    trimmed = char.models_line(kit, [_job(kit).cell]).split(None, 1)[1]
    root = tmp_path / "lib"
    (root / "a" / "b").mkdir(parents=True)
    (root / "top.lib").write_text(".lib tt\n.include a/mid.spice\n.endl tt\n")
    (root / "a" / "mid.spice").write_text(".include b/leaf.spice\n")
    shutil.copy(trimmed, root / "a" / "b" / "leaf.spice")
    job = _job(kit, f".lib {root / 'top.lib'} tt")
    assert _run_counted(job, monkeypatch)[2] == [True]
    assert _run_counted(job, monkeypatch)[0] == 0
    _flip(root / "a" / "b" / "leaf.spice", b"Crell", b"Crelm")     # its first line, a comment
    n, _, fresh = _run_counted(job, monkeypatch)
    assert n == 1 and fresh == [True]


def test_liberty_read_follows_the_header_source(cache, package, monkeypatch):
    lib = ROOT / "samples" / "sky130" / "crell_inv__tt_025C_1v80.lib"
    parsed = []
    real = liberty_read._parse
    monkeypatch.setattr(liberty_read, "_parse", lambda *a: parsed.append(1) or real(*a))
    _new_process()
    liberty_read.read_library(lib)
    _new_process()
    liberty_read.read_library(lib)
    assert len(parsed) == 1                                         # unchanged: the kept parse
    _flip(package / "liberty" / "header.py", b"e", b"E")            # units are read there
    _new_process()
    assert liberty_read.read_library(lib).cells and len(parsed) == 2


@pytest.mark.parametrize("mid, why", [
    ('.include "b/nothere.spice"\n', r"b/nothere\.spice: cannot read model file: No such file .*\(\.include in .*mid\.spice:1\)"),
    (".include\n", r"mid\.spice:1: \.include '': expected FILE"),
    (".lib b/leaf.spice ss\n", r"leaf\.spice: no \.lib section ss \(\.lib in .*mid\.spice:1\)"),
])
def test_missing_or_garbled_include_is_named(cache, library, mid, why):
    (library / "a" / "mid.spice").write_text(mid)
    with pytest.raises(CrellError, match=why) as e:
        ngspice.run(DECK.format(lib=library / "top.lib"), "key test")
    assert "\n" not in str(e.value)
    assert not (cache / "runs").exists()                            # refused before ngspice


def test_relative_deck_include_is_named(cache):
    with pytest.raises(CrellError, match=r"deck:2: \.lib models/top\.lib: a deck names its model files by absolute path"):
        ngspice.run(DECK.format(lib="models/top.lib"), "key test")


def test_a_new_ngspice_runs_the_deck_again(cache, library, tmp_path, monkeypatch):
    """The deck key holds the ngspice executable's bytes: a wrapper on PATH that runs the real
    ngspice, then the same wrapper with one byte changed, runs the deck again; no ngspice on
    PATH is an error naming it."""
    real = shutil.which("ngspice")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    wrapper = bin_ / "ngspice"
    wrapper.write_text(f"#!/bin/sh\n# version 1\nexec {real} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    deck = DECK.format(lib=library / "top.lib")
    assert ngspice.run(deck, "key test").fresh
    assert not ngspice.run(deck, "key test").fresh
    _flip(wrapper, b"version 1", b"version 2")
    assert ngspice.run(deck, "key test").fresh
    assert not ngspice.run(deck, "key test").fresh
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CrellError, match=r"^ngspice: not on PATH"):
        ngspice.run(deck, "key test")


def test_a_new_reader_package_changes_the_code_key(package, monkeypatch):
    """The code key holds the installed versions of liberty-parser and numpy; a package
    missing is an error naming it."""
    before = cachekey.code_key("crell.liberty.read")
    real = cachekey.importlib.metadata.version
    monkeypatch.setattr(cachekey.importlib.metadata, "version",
                        lambda n: "0.0.0-other" if n == "numpy" else real(n))
    cachekey._code_key.cache_clear()
    assert cachekey.code_key("crell.liberty.read") != before

    def missing(n):
        raise cachekey.importlib.metadata.PackageNotFoundError(n)
    monkeypatch.setattr(cachekey.importlib.metadata, "version", missing)
    cachekey._code_key.cache_clear()
    with pytest.raises(CrellError, match=r"^liberty-parser: not installed"):
        cachekey.code_key("crell.liberty.read")
    cachekey._code_key.cache_clear()
