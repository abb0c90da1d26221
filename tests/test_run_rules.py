"""The run rules, read from the files: every ngspice deck, Crell's templates and the decks the
tests write themselves, runs on one thread (`set num_threads=1`; ngspice otherwise starts its
own OpenMP threads beside the pool's workers)."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ONE_THREAD = re.compile(r"^set num_threads=1$", re.M)


def whole_decks() -> list[Path]:
    """Crell's deck templates that are a whole deck (an `.end` line), not a fragment."""
    return [p for p in sorted(ROOT.glob("crell/*/templates/*.sp")) if re.search(r"^\.end$", p.read_text(), re.M)]


def test_every_template_deck_runs_one_thread():
    decks = whole_decks()
    # devices, leakage, stack tables, switchover (2), timing; the check's block, cell,
    # entries, path, path states and pin_ac
    assert len(decks) == 12, decks
    assert [p.name for p in decks if not ONE_THREAD.search(p.read_text())] == []


def test_every_deck_a_test_writes_runs_one_thread():
    """A test file that starts ngspice on a deck of its own writes `set num_threads=1` in it;
    one that runs a bench's deck (from a template above) needs nothing more."""
    starts = [p for p in sorted((ROOT / "tests").glob("test_*.py"))
              if p.name != Path(__file__).name and re.search(r'\["ngspice", "-b"', p.read_text())]
    assert starts, "no test starts ngspice itself: this test reads nothing"
    assert [p.name for p in starts if not ONE_THREAD.search(p.read_text())] == []


def test_a_deck_without_the_line_is_found(tmp_path):
    """The pattern finds a missing line and does not take a commented one."""
    assert ONE_THREAD.search("* x\n.control\nset num_threads=1\n.endc\n")
    assert not ONE_THREAD.search("* x\n.control\n* set num_threads=1\n.endc\n")
    assert not ONE_THREAD.search("* x\n.control\nset num_threads=2\n.endc\n")
