"""README.md as a user's guide, docs/ as its reference (the issue "The README a user's guide of at
most 30 kB, with the method, the checks and the runs under docs/"):

- README.md holds at most 30000 bytes, and its first ```sh block exactly the two commands
  `.ci/run` runs (the install step and the test command, as tests/test_cli.py compares them);
- every subcommand `python -m crell.cli --help` lists has a section in README.md with a
  `crell <subcommand>` example, and each example is run here as written (by bash from the
  repository root), but for `out/` moved into a temp folder and `-j N` set to CRELL_JOBS;
- every figure (a number with a unit of time, capacitance, power, memory or a percent, or an
  h:mm:ss time) in README.md and docs/*.md lies in a paragraph, list item or table row that
  names its run: a commit (7 or more hex digits) or "run L" with L a label of docs/runs.md's
  table of runs (or a table row whose `run` column holds one).  Bounds and definitions (a
  gate's limit, the grid's points, a default) are not figures: they are listed in BOUNDS
  below, each with what it is, and each must still be in the text;
- the table of runs in docs/runs.md: one row per label, each with its command, commit, date
  and cores;
- no file of README.md, docs/, UNMET.md or crell/ names the build machine's benchmarking tool.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import JOBS, ROOT, readme_commands

README = ROOT / "README.md"
DOCS = ROOT / "docs"
RUNS = DOCS / "runs.md"
LIMIT = 30000           # bytes (the issue)


# ---- the README's size and its two commands -------------------------------------------------
def test_readme_is_at_most_30_kB():
    size = len(README.read_bytes())
    assert size <= LIMIT, f"README.md is {size} bytes, more than {LIMIT}"


def test_first_block_is_the_two_commands_ci_runs():
    """The first ```sh block holds exactly two commands: the install step (and the main job)
    and the test command; `.ci/run` runs the install step and the test command as written."""
    cmds = readme_commands()
    assert len(cmds) == 2, cmds
    install = cmds[0].split(" && crell ", 1)[0]
    assert install != cmds[0] and install.startswith("python3 -m venv .venv && . .venv/bin/activate && ")
    ci = (ROOT / ".ci" / "run").read_text().splitlines()
    assert any(line.startswith(install + " ") or line == install for line in ci), install
    assert cmds[1].startswith(". .venv/bin/activate && ") and cmds[1] in ci, cmds[1]


def test_ci_installs_the_tools_the_tests_call():
    """.ci/run installs patch, git and procps by apt where they are missing, as it does the
    venv package."""
    text = (ROOT / ".ci" / "run").read_text()
    for tool, package in (("patch", "patch"), ("git", "git"), ("pgrep", "procps")):
        assert f"command -v {tool}" in text and f'missing="$missing {package}"' in text, tool
    assert 'apt-get install -y -q $missing' in text


# ---- one example per subcommand, each run -----------------------------------------------------
def subcommands() -> list[str]:
    """The subcommands `python -m crell.cli --help` lists, in its order."""
    p = subprocess.run([sys.executable, "-m", "crell.cli", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    m = re.search(r"\{([a-z,]+)\}", p.stdout)
    assert m, p.stdout
    return m.group(1).split(",")


def examples() -> dict[str, str]:
    """{subcommand: the first ```sh block of README.md's section `### \\`crell SUB\\``}."""
    text = README.read_text()
    got = {}
    for m in re.finditer(r"^### `crell (\w+)`[^\n]*\n(.*?)(?=^#{1,3} |\Z)", text, re.S | re.M):
        block = re.search(r"```sh\n(.*?)```", m.group(2), re.S)
        if block:
            got[m.group(1)] = block.group(1)
    return got


EXAMPLES = examples()


def test_every_subcommand_has_an_example():
    subs = subcommands()
    assert sorted(EXAMPLES) == sorted(subs), (sorted(EXAMPLES), subs)
    for sub, block in EXAMPLES.items():
        assert any(line.startswith(f"crell {sub} ") for line in block.splitlines()), (sub, block)


def as_run(block: str, out: Path) -> str:
    """The example as the test runs it: `out/` (relative to the repository root) moved into
    `out`, and `-j N` set to CRELL_JOBS workers; every other word as written."""
    text = re.sub(r"(?<![\w/.-])out/", f"{out}/", block)
    return re.sub(r"(?<=\s)-j \d+\b", f"-j {JOBS}", text)


# what each example leaves, relative to the temp folder standing for out/ (README: each section)
def _char(out, stdout):
    lib = out / "inv" / "liberty" / "crell_inv__tt_025C_1v80.lib"
    assert stdout.split() == [str(lib)] and lib.is_file()
    assert not (out / "inv" / "rejected").exists()


def _orders(out, stdout):
    written = sorted(p.name for p in (out / "orders").iterdir())
    assert written == sorted(p.name for p in (ROOT / "tests" / "cases" / "orders").glob("crell_oai21_n*.spice"))
    assert len(stdout.splitlines()) == len(written) == 4


def _reorder(out, stdout):
    for name in ("findings.md", "findings.json", "findings_full.md"):
        assert (out / "nand2" / name).is_file(), name
    assert sorted(p.name for p in (out / "nand2" / "liberty").glob("*.lib"))
    assert not (out / "nand2" / "rejected").exists()
    assert ": build " in stdout


def _check(out, stdout):
    lines = stdout.splitlines()
    assert any(line.startswith("ok ") for line in lines) and not any(line.startswith("MISS") for line in lines)
    assert any(line.startswith("FIGURE check") for line in lines)


def _survey(out, stdout):
    assert (out / "kit.md").is_file() and "sky130_fd_sc_hd__inv_1" in stdout


def _block(out, stdout):
    for name in ("block.md", "block.json", "mapped.v", "block.spef", "block.sdf"):
        assert (out / "reqgate" / name).is_file(), name


def _estimate(out, stdout):
    tables = sorted(p.name for p in (out / "tables").glob("*.json"))
    assert "sky130_fd_pr__nfet_01v8__l0.15__tt_025C_1v80.json" in tables, tables
    assert all(re.fullmatch(r"sky130_fd_pr__\w+__l[0-9.]+__tt_025C_1v80\.json", t) for t in tables), tables
    assert "crell_nand2" in stdout


LEAVES = {"char": _char, "orders": _orders, "reorder": _reorder, "check": _check, "survey": _survey,
          "block": _block, "estimate": _estimate}


@pytest.mark.parametrize("sub", sorted(EXAMPLES))
def test_the_example_runs(sub, tmp_path):
    """Each README example, by bash from the repository root: exit 0 and what its section says
    it writes.  All are small (one to three cells, a two-instance block): under a minute each
    on 2 cores from an empty cache (docs/runs.md, run E)."""
    assert sub in LEAVES, f"README.md has an example of crell {sub} that no check here reads"
    cmd = as_run(EXAMPLES[sub], tmp_path)
    p = subprocess.run(["bash", "-e", "-c", cmd], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "PATH": f"{Path(sys.executable).parent}:{os.environ['PATH']}"})
    assert p.returncode == 0, f"{cmd}\n{p.stdout[-2000:]}\n{p.stderr[-4000:]}"
    LEAVES[sub](tmp_path, p.stdout)


def test_examples_are_rewritten_only_where_stated(tmp_path):
    """as_run moves out/ and sets -j, nothing else."""
    block = "crell char a/out/x.spice --out out/inv -j 2\ncrell check --points 2 -j 12 x.lib > out/c.txt\n"
    assert as_run(block, tmp_path) == (f"crell char a/out/x.spice --out {tmp_path}/inv -j {JOBS}\n"
                                       f"crell check --points 2 -j {JOBS} x.lib > {tmp_path}/c.txt\n")


def fenced(text: str) -> list[tuple[str, str]]:
    """(info string, body) of every fenced code block, in order."""
    out, info, body = [], None, []
    for line in text.splitlines(keepends=True):
        if line.startswith("```"):
            if info is None:
                info, body = line[3:].strip(), []
            else:
                out.append((info, "".join(body)))
                info = None
        elif info is not None:
            body.append(line)
    assert info is None, "an unclosed ``` block"
    return out


def test_the_liberty_excerpt_is_the_committed_sample():
    """The README's Liberty excerpt (its plain ``` blocks: a leakage_power group with its when,
    one timing arc) is copied from the committed sample as it is."""
    sample = (ROOT / "samples" / "sky130" / "crell_nand2__tt_025C_1v80.lib").read_text()
    blocks = [body for info, body in fenced(README.read_text()) if info == ""]
    assert len(blocks) == 2, blocks
    assert "leakage_power () {" in blocks[0] and "when : " in blocks[0]
    assert blocks[1].lstrip().startswith("timing () {") and "cell_rise" in blocks[1]
    for b in blocks:
        assert b in sample, b[:200]


# ---- every figure names its run -----------------------------------------------------------------
UNIT = r"(?:ms|s|min|minutes|h|hours|%|pF|fF|ns|ps|fs|nW|pW|fW|uW|GB)"
FIGURE = re.compile(rf"(?<![\w.])\d+(?:\.\d+)?(?:[eE][-+]?\d+)?\s?{UNIT}(?![\w/])"
                    r"|(?<![\w.:])\d{1,2}:\d\d(?::\d\d)?(?![\w:])")
COMMIT = re.compile(r"(?<![\w.])[0-9a-f]{7,40}(?!\w)")
RUN = re.compile(r"\b[Rr]uns? ([A-Z][A-Z0-9]*)\b")

# Not figures: bounds (a gate's limit, a target), definitions (the grid, a default, a
# setting) and durations that are part of a method.  Each is written in the text as here.
BOUNDS = {
    # the statement of work's and Crell's gates and targets (docs/checks.md)
    "5 %": "leakage, delay, slew and capacitance gate", "2 ps": "delay and slew floor",
    "0.5 %": "tight leakage gate; timing bench accuracy; screen; hit gate", "10 %": "path and block total gate",
    "2 %": "settled level (of VDD); block instance gate", "0.01 fF": "pin capacitance floor",
    "0.2 ps": "integration references' floor", "25 %": "kit-table median, plain", "0.1 %": "reorder leakage gate; screen",
    "1 %": "default saving floor; charge tail", "0.2 %": "bench's doubled-wait bound", "25 ms": "benchmark target",
    "15 minutes": "family benchmark target", "60 minutes": "CI's time on 2 cores", "0.5 ns": "the bench's lead",
    "60 ns": "the bench's wait per pF", "1.5 ns": "the grid's largest slew; default_max_transition",
    "0.01 %": "a saving no engineer trades delay for", "0.05 %": "run F's advice named as not worth building",
    "0.49 %": "the hit gate's tested values", "0.51 %": "the hit gate's tested values",
    # the grid and the stated points (crell.benches.timing; docs/method.md)
    "0.1225 ns": "the grid's middle slew", "0.00866 pF": "the grid's middle load", "0.5 fF": "the grid's first load",
    "0.15 pF": "the grid's last load", "300 ps": "the statement of work's example delay",
    "2.01 ps": "the statement of work's example offset",
    # the block's defaults and the replay's settings
    "0.1 ns": "crell block's --input-slew default", "0.005 pF": "crell block's --output-load default", "1 ps": "the replay's print step",
    "0.1 ps": "OpenSTA's print step", "20 ps": "the check's smallest step cap",
}


def units(text: str) -> list[str]:
    """The paragraphs, list items and table rows of a Markdown text, outside fenced code,
    inline code removed."""
    text = re.sub(r"```.*?```", "\n\n", text, flags=re.S)
    out, cur = [], []
    for line in text.splitlines():
        s = line.strip()
        starts_item = re.match(r"([-*]|\d+\.) ", s) is not None
        if not s or s.startswith("|") or s.startswith("#") or starts_item:
            if cur:
                out.append(" ".join(cur))
            cur = []
            if s.startswith("|") or s.startswith("#"):
                out.append(s)
                continue
        if s:
            cur.append(s)
    if cur:
        out.append(" ".join(cur))
    return [re.sub(r"`[^`]*`", " ", u) for u in out]


def run_labels() -> dict[str, str]:
    """{label: its row} of the table of runs in docs/runs.md (its header's first cell is `run`)."""
    lines = RUNS.read_text().splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.startswith("|") and ln.strip("|").split("|")[0].strip() == "run")
    labels: dict[str, str] = {}
    for ln in lines[head + 2:]:
        if not ln.startswith("|"):
            break
        label = ln.strip("|").split("|")[0].strip()
        assert re.fullmatch(r"[A-Z][A-Z0-9]*", label), f"docs/runs.md: {label!r} is not a run label"
        assert label not in labels, f"docs/runs.md: run {label} defined twice"
        labels[label] = ln
    return labels


def names_run(unit: str, labels: dict[str, str]) -> bool:
    return bool(COMMIT.search(unit)) or any(m.group(1) in labels for m in RUN.finditer(unit))


def unnamed(text: str, labels: dict[str, str]) -> list[tuple[str, str]]:
    """(figure, its paragraph or row) for every figure that is not in BOUNDS and whose
    paragraph, list item or table row names no run."""
    misses = []
    runcol = None
    for u in units(text):
        if u.startswith("|"):
            cells = [c.strip() for c in u.strip("|").split("|")]
            if runcol is None and all(re.fullmatch(r":?-+:?", c) for c in cells):
                continue
            if all(re.fullmatch(r":?-+:?", c) for c in cells):
                continue
            if runcol is None:          # a table's header row
                runcol = cells.index("run") if "run" in cells else -1
                continue
            named = names_run(u, labels) or (runcol >= 0 and runcol < len(cells) and cells[runcol] in labels)
        else:
            runcol = None
            named = names_run(u, labels)
        if not named:
            for m in FIGURE.finditer(u):
                fig = re.sub(r"\s+", " ", m.group(0))
                if fig not in BOUNDS:
                    misses.append((fig, u[:160]))
    return misses


def _texts() -> dict[str, str]:
    return {p.relative_to(ROOT).as_posix(): p.read_text() for p in [README, *sorted(DOCS.glob("*.md"))]}


def test_the_docs_are_there():
    assert sorted(p.name for p in DOCS.glob("*.md")) == ["checks.md", "method.md", "runs.md"]


def test_table_of_runs():
    """One row per label, each with its command (in code), commit, date and cores."""
    labels = run_labels()
    assert len(labels) >= 10, labels
    for label, row in labels.items():
        cells = [c.strip() for c in row.strip("|").split("|")]
        assert "`" in cells[1] or "command" in cells[1], (label, "no command")
        assert COMMIT.search(row) and re.search(r"\b20\d\d-\d\d-\d\d\b", row), (label, "no commit or date")
        assert re.match(r"\d+", cells[-1]), (label, "no cores")


def test_run_commits_are_in_the_history():
    """Each run's commit is a commit of this repository (where the checkout has its history)."""
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
    if git("rev-parse", "--is-shallow-repository").stdout.strip() != "false":
        return          # not a checkout, or a shallow one: the commits cannot be looked up here
    for label, row in run_labels().items():
        for sha in COMMIT.findall(row):
            assert git("cat-file", "-e", f"{sha}^{{commit}}").returncode == 0, (label, sha)


def test_every_figure_names_its_run():
    labels = run_labels()
    misses = {name: unnamed(text, labels) for name, text in _texts().items()}
    assert not any(misses.values()), "\n".join(f"{n}: {f!r} in: {u}" for n, ms in misses.items() for f, u in ms)


def test_every_run_named_is_defined():
    """A "run L" in the text names a label of the table of runs."""
    labels = run_labels()
    for name, text in _texts().items():
        for u in units(text):
            for m in RUN.finditer(u):
                if re.fullmatch(r"[A-Z][0-9]?", m.group(1)):
                    assert m.group(1) in labels, (name, m.group(0), u[:160])


def test_every_bound_is_in_the_text():
    """BOUNDS holds no figure the text no longer has (each is written as listed)."""
    text = " ".join(" ".join(units(t)) for t in _texts().values())
    found = {re.sub(r"\s+", " ", m.group(0)) for m in FIGURE.finditer(text)}
    assert not set(BOUNDS) - found, sorted(set(BOUNDS) - found)


def test_the_figure_test_sees_figures():
    """The figure test itself, on text written here: a figure without a run fails, one whose
    paragraph, item or row names a commit or a defined run passes, a bound passes."""
    labels = {"F": "", "X": ""}
    assert [f for f, _ in unnamed("It took 12.5 min on 2 cores.\n", labels)] == ["12.5 min"]
    assert [f for f, _ in unnamed("Worst 3.1 % and 1:37:31.\n", labels)] == ["3.1 %", "1:37:31"]
    assert not unnamed("It took 12.5 min (run F).\n\nWithin 5 % or 2 ps.\n", labels)
    assert not unnamed("Worst 0.25 % (ba47869, 2026-12-20).\n", labels)
    assert unnamed("Worst 0.25 % (run Q).\n", labels)                      # Q is no run
    assert unnamed("Worst 0.25 % (4.163336342344e-17 A).\n", labels)       # a mantissa is no commit
    assert unnamed("- a 1.2 % item\n- run F item\n", labels) == [("1.2 %", "- a 1.2 % item")]
    table = "| what | time | run |\n|---|---|---|\n| a | 3 s | F |\n| b | 4 s | Q |\n"
    assert [f for f, _ in unnamed(table, labels)] == ["4 s"]
    assert not unnamed("```sh\nsleep 5 s\n```\n\n`took 5 s`\n", labels)     # code is no figure
    assert not unnamed("crell_delay_template_10x9_260fF and fF/um 0.0847 fF/um\n", labels)


# ---- names ------------------------------------------------------------------------------------------
def test_no_file_names_the_build_machines_benchmarking_tool():
    tool = re.compile("farm" + r"[-\s_]?" + "bench", re.I)
    files = [README, ROOT / "UNMET.md", *DOCS.rglob("*"), *(ROOT / "crell").rglob("*")]
    for p in files:
        if p.is_file() and "__pycache__" not in p.parts:
            text = p.read_bytes().decode("utf-8", "replace")
            assert not tool.search(text), p


def test_the_papers_are_cited_by_title_and_section():
    method = (DOCS / "method.md").read_text()
    for title in ("Transistor and pin reordering", "Total leakage analysis with gate tunnelling"):
        assert re.search(rf'"{title}",? \(?Sec\. \d', method), title
