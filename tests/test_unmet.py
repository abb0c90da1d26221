"""UNMET.md, the one list: every row names its part or figure, its bound and the bound's source,
what exists today (a measured value with the run that made it, or "not built") and why.
Nothing else in the tests is skipped or expected to fail."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["part or figure", "bound (source)", "measured", "reason"]
RUN = re.compile(r"\b[0-9a-f]{7}\b.*\b20\d\d-\d\d-\d\d\b")     # a commit and a date


class UnmetError(ValueError):
    pass


def rows(text: str, name: str = "UNMET.md") -> list[dict[str, str]]:
    """Every table row of UNMET.md as {column: cell}; a one-line UnmetError naming file and line
    for a table whose header is not COLUMNS, a row with another number of cells, an empty cell,
    a measured cell with neither a figure and its run nor "not built"."""
    out, header = [], None
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            header = None if not line.strip() else header
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            if cells != COLUMNS:
                raise UnmetError(f"{name}:{n}: table header {cells} is not {COLUMNS}")
            header = cells
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(COLUMNS):
            raise UnmetError(f"{name}:{n}: {len(cells)} cells, want {len(COLUMNS)}")
        row = dict(zip(COLUMNS, cells))
        for k, v in row.items():
            if not v:
                raise UnmetError(f"{name}:{n}: empty '{k}'")
        m = row["measured"]
        if not m.startswith("not built") and not (re.search(r"\d", m) and RUN.search(m)):
            raise UnmetError(f"{name}:{n}: 'measured' is neither \"not built ...\" nor a figure "
                             f"with the run (commit and date) that made it")
        if "(" not in row["bound (source)"]:
            raise UnmetError(f"{name}:{n}: the bound names no source")
        out.append(row)
    return out


def test_every_row_complete():
    got = rows((ROOT / "UNMET.md").read_text())
    names = [r["part or figure"] for r in got]
    assert len(names) == len(set(names)), "a row stands twice"
    # the parts of the statement of work not built yet each have their row (the planted faults,
    # the header, the other Liberty entries, the least-leaky order against the kit's cell and
    # the block proof, the timed paths and SDF and SPEF and the table estimator left the list
    # as tests/test_planted.py, tests/test_header.py, crell check's entries,
    # tests/test_kit_leakage.py, tests/test_block.py, tests/test_block_timing.py and
    # tests/test_estimate*.py passed)
    parts = ("extracted",
             "ihp-sg13g2", "pin reordering", "CI's family sample")
    for part in parts:
        assert any(part in r["part or figure"] or part in r["bound (source)"] for r in got), part
    assert len(got) >= len(parts)


GOOD = ("| part or figure | bound (source) | measured | reason |\n|---|---|---|---|\n"
        "| a figure | at most 1 (statement of work) | 2 (`.ci/run`, 028f7be, 2026-12-17) | slow |\n"
        "| a part | built (statement of work) | not built | not built yet |\n")


def test_checker_passes_a_good_table():
    assert len(rows(GOOD)) == 2


@pytest.mark.parametrize("bad, why", [
    (GOOD.replace("| 2 (`.ci/run`, 028f7be, 2026-12-17) |", "|  |"), "empty 'measured'"),
    (GOOD.replace("2 (`.ci/run`, 028f7be, 2026-12-17)", "2 (`.ci/run`)"), "neither"),
    (GOOD.replace("028f7be, 2026-12-17", "2026-12-17"), "neither"),
    (GOOD.replace("| slow |", "|  |"), "empty 'reason'"),
    (GOOD.replace(" | slow |", " |"), "3 cells"),
    (GOOD.replace("at most 1 (statement of work)", "at most 1"), "names no source"),
    (GOOD.replace("| reason |", "| why |", 1), "table header"),
    (GOOD.replace("| not built |", "| soon |"), "neither"),
])
def test_checker_refuses_a_garbled_row(bad, why):
    with pytest.raises(UnmetError, match=re.escape(why)) as e:
        rows(bad, "copy.md")
    assert str(e.value).startswith("copy.md:") and "\n" not in str(e.value)


def test_missing_list_fails():
    with pytest.raises(FileNotFoundError):
        rows((ROOT / "no-such-UNMET.md").read_text())


def test_nothing_skipped_or_xfailed():
    """UNMET.md is the one list: no test skips itself or is expected to fail."""
    pat = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    hits = [f"{p.name}:{n}" for p in sorted((ROOT / "tests").glob("*.py")) if p.name != "test_unmet.py"
            for n, line in enumerate(p.read_text().splitlines(), 1) if pat.search(line)]
    assert not hits, hits
