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
    assert run_deck(DECK.format(n=1, r="1k"), "cache test") == one                    # served from the cache
    (path.parent / "stdout.txt").write_text("from the cache\n")       # no longer its checksum: run again
    assert run_deck(DECK.format(n=1, r="1k"), "cache test") == one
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


# ---- OpenSTA's report_dcalc: every edge of every arc, or an error naming it ------------------
XOR2_LIB = ROOT / "samples" / "sky130" / "crell_xor2__tt_025C_1v80.lib"
XOR2_A = {"A ^ -> X v": ("negative_unate", "cell_fall", "fall_transition", "A rise -> X fall"),
          "A v -> X ^": ("negative_unate", "cell_rise", "rise_transition", "A fall -> X rise"),
          "A ^ -> X ^": ("positive_unate", "cell_rise", "rise_transition", "A rise -> X rise"),
          "A v -> X v": ("positive_unate", "cell_fall", "fall_transition", "A fall -> X fall")}


@pytest.fixture(scope="module")
def xor2_report(kit, tmp_path_factory):
    """OpenSTA's report_dcalc of the committed XOR2 sample at one point of pin A (a non-unate
    pin: four edges), as dcalc keeps it, with the cell and dcalc's own reading."""
    from crell.char import load_cells
    from crell.sta.driver import dcalc
    cell = load_cells(kit, [ROOT / "tests" / "cases" / "crell_xor2.spice"])[0]
    work = tmp_path_factory.mktemp("dcalc")
    got = dcalc([XOR2_LIB], [(cell, "A", 0.1, 0.005)], work)
    return cell, (work / "dcalc.txt").read_text(), got[0]


def _without(text: str, edge: str, what: str | None) -> str:
    """`text` with the `what` line ('Delay' or 'Slew') of the edge block `edge` removed, or
    (what None) the whole block."""
    lines = text.splitlines(keepends=True)
    k = lines.index(edge + "\n")
    end = next(j for j in range(k, len(lines)) if lines[j].startswith("....."))
    if what is None:
        return "".join(lines[:k] + lines[end + 1:])
    j = next(j for j in range(k, end) if lines[j].startswith(f"{what} = "))
    return "".join(lines[:j] + lines[j + 1:])


def test_dcalc_reads_every_edge_of_a_non_unate_pin(xor2_report, tmp_path):
    """The whole report gives both senses' delay and slew, rising and falling, and the reader
    finds the same in the kept report."""
    from crell.sta.driver import read_dcalc
    cell, text, got = xor2_report
    assert sorted(got) == sorted((s, t) for s, d, tr, _ in XOR2_A.values() for t in (d, tr))
    assert all(v > 0 for v in got.values())
    assert read_dcalc(text, [("u0", cell, "A")], tmp_path / "dcalc.txt") == [got]


@pytest.mark.parametrize("what", ["Delay", "Slew", None])
@pytest.mark.parametrize("edge", list(XOR2_A))
def test_dcalc_edge_without_delay_or_slew_is_an_error_naming_the_arc(xor2_report, tmp_path, edge, what):
    """An edge block without its Delay or its Slew line, or without the block, is an error
    naming the cell, the arc's pins and edges, its sense and the report file: never a dropped arc."""
    from crell.errors import CrellError
    from crell.sta.driver import read_dcalc
    cell, text, _ = xor2_report
    sense, _, _, arc = XOR2_A[edge]
    report = tmp_path / "dcalc.txt"
    with pytest.raises(CrellError) as e:
        read_dcalc(_without(text, edge, what), [("u0", cell, "A")], report)
    msg = str(e.value)
    assert msg.startswith(f"{report}: crell_xor2 arc {arc} ({sense}, instance u0): "), msg
    assert (f"no '{what} = ' line" if what else "no report_dcalc block") in msg, msg


def test_dcalc_one_sense_garbled_on_both_edges_is_an_error(xor2_report, tmp_path):
    """Both edges of the positive_unate arc without their Delay: the negative_unate arc alone
    would still give whole rise and fall tables, so the pin's second arc must not vanish."""
    from crell.errors import CrellError
    from crell.sta.driver import read_dcalc
    cell, text, _ = xor2_report
    bad = _without(_without(text, "A ^ -> X ^", "Delay"), "A v -> X v", "Delay")
    with pytest.raises(CrellError, match=r"crell_xor2 arc A rise -> X rise \(positive_unate, instance u0\): no 'Delay = '"):
        read_dcalc(bad, [("u0", cell, "A")], tmp_path / "dcalc.txt")
    both = _without(_without(text, "A ^ -> X ^", None), "A v -> X v", None)
    with pytest.raises(CrellError, match=r"crell_xor2 arc A rise -> X rise \(positive_unate, instance u0\): no report_dcalc block"):
        read_dcalc(both, [("u0", cell, "A")], tmp_path / "dcalc.txt")


def test_dcalc_edge_of_another_pin_is_an_error(xor2_report, tmp_path):
    """An edge block naming another pin than the one queried is an error naming it."""
    from crell.errors import CrellError
    from crell.sta.driver import read_dcalc
    cell, text, _ = xor2_report
    bad = text.replace("A ^ -> X ^\n", "B ^ -> X ^\n")
    with pytest.raises(CrellError, match=r"crell_xor2 arc A rise -> X rise .*not an arc of the cell's function "
                                         r"\(edge 'B \^ -> X \^'\)"):
        read_dcalc(bad, [("u0", cell, "A")], tmp_path / "dcalc.txt")
