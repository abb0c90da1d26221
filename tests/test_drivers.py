"""Job control and tool drivers: the deck cache, ngspice failures named, OpenSTA warnings fatal."""
import pytest

from crell.benches import ngspice
from crell.benches.ngspice import NgspiceError, deck_path, run_deck
from crell.errors import Interrupted
from crell.sta.driver import StaError, read_libs

from conftest import ROOT

DECK = """* crell cache test {n}
V1 a 0 1
R1 a 0 {r}
.control
set num_threads=1
op
print i(V1)
.endc
.end
"""


def test_cache_keyed_by_deck_text(tmp_path, monkeypatch):
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path))
    one = run_deck(DECK.format(n=1, r="1k"), "cache test")
    assert "i(v1) = -1.000000000e-03" in one.lower() or "-1.00000e-03" in one.lower()
    path = deck_path(DECK.format(n=1, r="1k"))
    assert path.is_file() and path.parent.parent == tmp_path / "runs"
    (path.parent / "stdout.txt").write_text("from the cache\n")
    assert run_deck(DECK.format(n=1, r="1k"), "cache test") == "from the cache\n"
    assert "from the cache" not in run_deck(DECK.format(n=1, r="2k"), "cache test")   # new text, new run


def test_failed_deck_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path))
    bad = "* crell failing deck\nX1 a 0 no_such_subckt\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NgspiceError) as e:
        run_deck(bad, "crell_x leakage tt_025C_1v80")
    msg = str(e.value)
    assert msg.startswith("crell_x leakage tt_025C_1v80: ngspice failed") and "deck.sp" in msg
    assert not list((tmp_path / "runs").glob("*/stdout.txt"))      # a failure is never cached as a result


@pytest.mark.parametrize("where", ["_child_cpu", "atomic_write"])
def test_an_interrupt_anywhere_in_a_run_leaves_no_run_folder(tmp_path, monkeypatch, where):
    """SIGTERM reaches a pool worker as Interrupted wherever it is in a run (crell.pool): before
    ngspice starts (the first CPU reading, just after the run folder is made) or after it has
    finished (writing its output).  The run folder goes either way; the rerun runs afresh."""
    monkeypatch.setenv("CRELL_CACHE", str(tmp_path))
    calls = []

    def interrupt(*a, **k):
        calls.append(where)
        raise Interrupted("SIGTERM")
    real = getattr(ngspice, where)
    monkeypatch.setattr(ngspice, where, interrupt)
    with pytest.raises(Interrupted):
        ngspice.run(DECK.format(n=3, r="1k"), "interrupt test")
    assert calls == [where]
    assert not list((tmp_path / "runs").iterdir()), list((tmp_path / "runs").iterdir())
    monkeypatch.setattr(ngspice, where, real)
    assert ngspice.run(DECK.format(n=3, r="1k"), "interrupt test").fresh


def test_opensta_warning_fails_the_read(tmp_path):
    good = ROOT / "samples" / "sky130" / "crell_inv__tt_025C_1v80.lib"
    text = good.read_text().replace("timing_sense : negative_unate;", "timing_sense : sideways_unate;")
    bad = tmp_path / "crell_inv__bad.lib"
    bad.write_text(text)
    read_libs([good], tmp_path / "ok")
    with pytest.raises(StaError, match=r"(?i)warning|error"):
        read_libs([bad], tmp_path / "bad")
