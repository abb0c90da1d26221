"""`crell survey`: every cell of a library's netlist read as `crell char` reads it.

One line per cell on stdout: `read NAME: FUNCTION, N devices, K stages` (K: the cell's
output stage and every internal node that drives a gate), or `refused NAME: REASON` (the
reader's own one-line error, never a traceback).  `--report FILE` writes the counts: cells
read by number of stages, cells refused by reason (the reason with its file, line, cell and
node names taken out, so like refusals count together), each with an example, under the
run's header (the command, Crell's commit, the date).  Nothing is simulated.

`--char OUT [-j N]`: every read single-stage cell is characterised at tt 25 C too, checked and
set beside the kit's Liberty (crell.reports.kit_cells); its table follows the counts, and the
header names the run's workers, cores and wall time.
"""
from __future__ import annotations

import re
import shlex
from collections import Counter
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .errors import CrellError
from .kit import Kit, atomic_write
from .netlist.parse import SUPPLIES, Cell, read_cells, read_each, subckt_names
from .netlist.topology import function


@dataclass(frozen=True)
class Entry:
    name: str
    reason: str = ""            # empty: read
    function: str = ""
    devices: int = 0
    stages: int = 0

    @property
    def read(self) -> bool:
        return not self.reason


def stages(cell: Cell) -> int:
    """The output stage and every internal node that drives a transistor gate."""
    inner = {d.g for d in cell.devices} - set(cell.ports) - set(SUPPLIES)
    return 1 + len(inner)


def survey(kit: Kit, netlist: Path) -> list[Entry]:
    """Every .subckt of `netlist`, read with the kit's devices, in file order (one pass; a file
    whose structure is broken is read a cell at a time, so each cell gets its own error)."""
    known = kit.devices()
    try:
        each = read_each(netlist, known)
    except CrellError:
        each = {}
        for name in subckt_names(netlist):
            try:
                each[name] = read_cells(netlist, [name], known)[0]
            except CrellError as e:
                each[name] = e
    out = []
    for name, cell in each.items():
        try:
            if isinstance(cell, CrellError):
                raise cell
            out.append(Entry(name, function=str(function(cell)), devices=sum(d.m for d in cell.devices),
                             stages=stages(cell)))
        except CrellError as e:
            out.append(Entry(name, reason=str(e).splitlines()[0]))
    return out


def reason_kind(reason: str, name: str) -> str:
    """A refusal with what differs from cell to cell taken out: the file and line, the cell's
    name, node names and counts of nodes."""
    r = re.sub(r"^\S+?:\d+ \([^)]*\): |^\S+?:\d+: |^\S+?: ", "", reason)
    r = re.sub(rf"(?<![\w.]){re.escape(name)}(?![\w])", "CELL", r)
    r = re.sub(r"\[[^]]*\]", "[nodes]", r)
    r = re.sub(r"\b(a_\d+_\d+#|net\d+)\b|\S*#", "NODE", r)
    return r


def report(entries: list[Entry], command: str, commit: str, netlist: Path, run: str = "", cells: str = "") -> str:
    """The counts as Markdown; with a characterisation (`--char`), `run` (its workers, cores and
    wall time) in the header and `cells` (its table) after the counts."""
    read = [e for e in entries if e.read]
    by_stage = Counter(e.stages for e in read)
    kinds: dict[str, list[str]] = {}
    for e in entries:
        if not e.read:
            kinds.setdefault(reason_kind(e.reason, e.name), []).append(e.name)
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    out = ["# The kit's library as `crell char` reads it: `crell survey`", "",
           f"Run: `{command}`; Crell {commit}; {date} (UTC).  "
           + (f"The single-stage cells are simulated: {run}." if run else "Read only: nothing is simulated."), "",
           f"`{netlist.name}`: {len(entries)} cells, {len(read)} read, {len(entries) - len(read)} refused.", "",
           "## Read, by number of stages", "", "| stages | cells | example |", "|---:|---:|---|"]
    for k in sorted(by_stage):
        ex = next(e for e in read if e.stages == k)
        out.append(f"| {k} | {by_stage[k]} | `{ex.name}`: `{ex.function}` |")
    out += ["", "## Refused, by reason", "", "| reason | cells | example |", "|---|---:|---|"]
    for kind, names in sorted(kinds.items(), key=lambda kv: (-len(kv[1]), kv[0])):
        out.append(f"| {kind.replace('|', '/')} | {len(names)} | `{names[0]}` |")
    return "\n".join(out) + "\n" + (f"\n{cells}" if cells else "")


def main_survey(kit: Kit, netlist: Path | None, report_path: Path | None, argv: list[str],
                char: Path | None = None, jobs: int = 1) -> int:
    """The command: lines on stdout, the report if asked; 0 when the survey ran (refusals are
    its findings, not its failure).  With `char`, the single-stage cells characterised there
    (crell.reports.kit_cells): 1 if any of them is left out of the written library."""
    import time
    from .reports.findings import crell_commit
    t0 = time.monotonic()
    netlist = Path(netlist or kit.cell_spice)
    entries = survey(kit, netlist)
    for e in entries:
        print(f"read {e.name}: {e.function}, {e.devices} devices, {e.stages} stage{'s' * (e.stages != 1)}" if e.read
              else f"refused {e.name}: {e.reason}")
    got = None
    if char is not None:
        import sys
        from .reports import kit_cells
        got = kit_cells.run(kit, netlist, entries, char, jobs)
        got.wall = time.monotonic() - t0        # the whole run's, the survey's reading included
        print("\n".join(kit_cells.summary(got)), file=sys.stderr)
    if report_path is not None:
        atomic_write(report_path, report(entries, shlex.join(["crell", "survey", *argv]), crell_commit(), netlist,
                                         *((kit_cells.run_line(got), kit_cells.section(got)) if got else ())))
    return 1 if got and not all(r.passing for r in got.rows) else 0
