"""The cache proves what it serves: each kept value carries its own key and a checksum, each
cached ngspice run (the benches' and the check's) its output's checksum, each cached model file
a name that is its text's hash; a cut, garbled or swapped entry is named on stderr, removed and
computed again, never served and never blamed on ngspice.  Kept values and runs are keyed by the
ngspice executable: another ngspice first on PATH runs every deck again."""
from __future__ import annotations

import os
import pickle
import stat
from pathlib import Path

import pytest

from crell import char
from crell.benches import ngspice as ng
from crell.checks import direct
from crell.corner import Corner
from crell.kit import keep, kept
from crell.netlist.parse import read_cell

from conftest import CASES

DECK = """* cache test deck
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
print i(V1)
quit
.endc
.end
"""


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path / "cache"))
    return tmp_path / "cache"


# ---- kept values -------------------------------------------------------------------------------------
def test_a_kept_value_reads_back(cache):
    p = cache / "values" / "aaa.pickle"
    keep(p, {"x": 1.5})
    assert kept(p) == {"x": 1.5} and kept(cache / "values" / "none.pickle") is None


@pytest.mark.parametrize("fault, why", [
    ("cut", "does not match its checksum"),
    ("garbled", "does not match its checksum"),
    ("headless", "no header"),
    ("header cut", "its header is cut"),
])
def test_a_bad_kept_value_is_named_removed_and_none(cache, capsys, fault, why):
    p = cache / "values" / "aaa.pickle"
    keep(p, list(range(100)))
    data = p.read_bytes()
    p.write_bytes({"cut": data[:-20], "garbled": data[:-5] + b"XXXXX", "headless": pickle.dumps(list(range(100))),
                   "header cut": data[:25]}[fault])
    assert kept(p) is None and not p.exists()
    err = capsys.readouterr().err.strip()
    assert err.startswith(f"crell: {p}: a cache entry that does not verify") and why in err and "\n" not in err


def test_two_kept_values_swapped_are_both_refused(cache, capsys):
    a, b = cache / "values" / "aaa.pickle", cache / "values" / "bbb.pickle"
    keep(a, "value of a")
    keep(b, "value of b")
    da, db = a.read_bytes(), b.read_bytes()
    a.write_bytes(db)
    b.write_bytes(da)
    assert kept(a) is None and kept(b) is None
    assert "holds the value of 'bbb', not of its own name" in capsys.readouterr().err


def test_the_kept_values_key_holds_the_ngspice_executable(kit, monkeypatch):
    cell = read_cell(CASES / "crell_inv.spice")
    job = char.Job("leakage", cell, Corner("tt", 1.8, 25.0), "* models")
    before = char._kept(job)
    monkeypatch.setattr(char, "ngspice_key", lambda: "another ngspice")
    assert char._kept(job) != before


# ---- cached runs -------------------------------------------------------------------------------------
def test_a_cut_bench_run_runs_again(cache, capsys):
    first = ng.run(DECK, "cache test")
    assert first.fresh and "i(v1)" in first.out.lower()
    out = first.deck.parent / "stdout.txt"
    assert not ng.run(DECK, "cache test").fresh                      # served from the cache
    out.write_text(out.read_text()[: len(out.read_text()) // 2])     # cut
    again = ng.run(DECK, "cache test")
    assert again.fresh and again.out == first.out
    assert f"crell: {first.deck.parent}: a cache entry that does not verify (its output does not match its " \
           "checksum)" in capsys.readouterr().err


def test_a_garbled_check_run_runs_again(cache, capsys):
    out1, _, kept_deck = direct.run(DECK, "cache test (check)")
    run_json = kept_deck.parent / "run.json"
    run_json.write_text(run_json.read_text().replace('"out"', '"oot"', 1))
    out2, _, _ = direct.run(DECK, "cache test (check)")
    assert out2 == out1
    assert "run.json does not match its checksum" in capsys.readouterr().err


def test_a_cut_model_file_is_written_again(kit, cache, capsys):
    path = kit.trimmed_lib({"sky130_fd_pr__nfet_01v8"})
    text = path.read_text()
    path.write_text(text[: len(text) // 3])
    assert kit.trimmed_lib({"sky130_fd_pr__nfet_01v8"}) == path and path.read_text() == text
    assert "its text does not hash to its name" in capsys.readouterr().err


def test_another_ngspice_first_on_path_runs_the_deck_again(cache, tmp_path, monkeypatch):
    """A deck cached by the real ngspice; then a script named ngspice that exits 1 first on PATH:
    the deck runs again (with it) and fails, never the old value."""
    ng.run(DECK, "cache test")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'fake ngspice'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ng.NgspiceError, match=r"cache test: ngspice failed \(exit 1\)"):
        ng.run(DECK, "cache test")


def test_work_folders_of_killed_runs_are_removed(tmp_path):
    """A work folder of a process that is gone (a SIGKILL mid-run) is removed by the next run in
    the cache; one of a living process (this one) stays."""
    from crell.kit import sweep_work_folders
    dead = tmp_path / "runs" / ".abcdef.999999999"
    alive = tmp_path / "check" / f".abcdef.{os.getpid()}"
    finished = tmp_path / "runs" / "abcdef"
    for d in (dead, alive, finished):
        d.mkdir(parents=True)
        (d / "deck.sp").write_text("* x\n")
    assert sweep_work_folders(tmp_path) == [dead]
    assert not dead.exists() and alive.exists() and finished.exists()


def test_a_tool_process_dies_with_the_process_that_started_it(tmp_path):
    """crell.pool.die_with_parent: a process started in a session of its own (as ngspice is)
    gets SIGKILL when its parent is killed outright (SIGKILL, no clean-up), so none outlives
    Crell; the places that start ngspice, OpenSTA and Yosys pass it."""
    import signal
    import subprocess
    import sys
    import time
    from conftest import ROOT
    code = ("import subprocess, sys, time\nfrom crell.pool import die_with_parent\n"
            "p = subprocess.Popen(['sleep', '60'], start_new_session=True, preexec_fn=die_with_parent)\n"
            "print(p.pid, flush=True)\ntime.sleep(60)\n")
    parent = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    child = int(parent.stdout.readline())
    os.kill(child, 0)                                   # running
    parent.kill()
    parent.wait()
    for _ in range(50):
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        time.sleep(0.05)
    else:
        os.kill(child, signal.SIGKILL)
        pytest.fail("the child outlived its parent")
    for f in ("crell/benches/ngspice.py", "crell/checks/direct.py"):
        assert "start_new_session=True, preexec_fn=die_with_parent" in " ".join((ROOT / f).read_text().split()), f
    for f in ("crell/sta/driver.py", "crell/yosys/driver.py"):       # OpenSTA and Yosys likewise
        assert "preexec_fn=die_with_parent" in (ROOT / f).read_text(), f


def _fake_ngspice(tmp_path, monkeypatch, body: bytes):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_bytes(b"#!/bin/sh\n" + body)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")


def test_ngspice_output_that_is_not_utf8_is_an_error_naming_the_deck(cache, tmp_path, monkeypatch):
    """A run whose output is not text (here a fake ngspice writing bytes 0xff 0xfe): one error
    naming the label, the byte and the kept deck, from the benches' runner and the check's."""
    _fake_ngspice(tmp_path, monkeypatch, b"printf 'abc\\377\\376def\\n'\n")
    with pytest.raises(ng.NgspiceError, match=r"^cache test: ngspice wrote output that is not UTF-8 \(byte 3\); "
                                               r"deck .*failed/\w+/deck\.sp$"):
        ng.run(DECK, "cache test")
    with pytest.raises(direct.CheckError, match=r"cache test \(check\): ngspice failed \(error: ngspice wrote output "
                                                r"that is not UTF-8 \(byte 3\)\); deck .*check-failed"):
        direct.run(DECK, "cache test (check)")


def test_a_kit_without_its_fet_model_file_is_one_line(tmp_path, monkeypatch):
    from crell.kit import NoKit, find_kit
    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text("* a kit cut short\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NoKit, match=r"kit sky130A: its FET model file .*models_fet\.spice is missing"):
        find_kit("sky130A")


def test_a_full_disk_is_one_line(monkeypatch, capsys, tmp_path):
    """An OSError (here ENOSPC, the disk full) anywhere in a command: one line naming the file."""
    import errno
    from crell import cli

    def full(args):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(tmp_path / "out" / "x.lib"))
    monkeypatch.setattr(cli, "_orders", full)
    assert cli.main(["orders", str(CASES / "crell_inv.spice"), "--out", str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert err == f"crell: error: {tmp_path / 'out' / 'x.lib'}: {os.strerror(errno.ENOSPC)} (the disk is full)\n"
