"""Run Yosys on Crell's Liberty: map an RTL design onto Crell cells and prove the result equivalent.

The Yosys logic lives in synth.tcl and equiv.tcl next to this file; this module only passes file
names to them through CRELL_* environment variables, runs `yosys` from PATH, and reads the log.

A run fails (CrellError with the log tail) when Yosys exits non-zero, prints an ERROR, prints a
warning about a Liberty file, or ABC skips a cell of the merged library.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from ..errors import CrellError
from ..liberty.write import merge_libraries
from ..pool import die_with_parent

HERE = Path(__file__).resolve().parent
SYNTH_SCRIPT = HERE / "synth.tcl"
EQUIV_SCRIPT = HERE / "equiv.tcl"
READ_SCRIPT = HERE / "read.tcl"
TAIL = 40              # log lines quoted in an error


class Mapped(NamedTuple):
    netlist: Path                 # structural Verilog over Crell cells
    cells: dict[str, int]         # cell type -> instance count in the top module


def foreign_cells(cells: dict[str, int]) -> dict[str, int]:
    """The cell types of a mapped design that are not Crell cells (e.g. Yosys' internal $_AND_)."""
    return {t: n for t, n in cells.items() if not t.startswith("crell_")}


# --- running yosys ------------------------------------------------------------------------------

def _yosys() -> str:
    exe = shutil.which("yosys")
    if not exe:
        raise CrellError("yosys not found on PATH")
    return exe


def _tail(log: str) -> str:
    return "\n".join(log.splitlines()[-TAIL:])


def _liberty_problems(log: str, libs: list[Path]) -> list[str]:
    names = {p.name for p in libs}
    bad = []
    for line in log.splitlines():
        low = line.lower()
        if "warning" in low and ("liberty" in low or "librar" in low or ".lib" in low
                                 or any(n in line for n in names)):
            bad.append(line.strip())
        m = re.search(r'Library ".*" from ".*" has \d+ cells \((\d+) skipped', line)
        if m and int(m.group(1)):
            bad.append(line.strip())
    return bad


def _run(script: Path, env_vars: dict[str, str], libs: list[Path], workdir: Path, tag: str) -> str:
    workdir = Path(workdir).resolve()       # Yosys runs in it: the log path must not be relative to it
    workdir.mkdir(parents=True, exist_ok=True)
    log_path = workdir / f"{tag}.log"
    env = dict(os.environ, TMPDIR="/tmp", **env_vars)    # abc hangs with other TMPDIRs
    cmd = [_yosys(), "-q", "-l", str(log_path), "-c", str(script)]
    proc = subprocess.run(cmd, cwd=workdir, env=env, capture_output=True, text=True, preexec_fn=die_with_parent)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += proc.stdout + proc.stderr
    errors = [l for l in log.splitlines() if "ERROR:" in l]
    if proc.returncode != 0 or errors:
        first = _first_error(errors, env_vars)
        if first:
            raise CrellError(first)
        raise CrellError(f"yosys {script.name} failed (exit {proc.returncode}, log {log_path}):\n"
                         f"{_tail(log)}")
    bad = _liberty_problems(log, libs)
    if bad:
        raise CrellError(f"yosys {script.name}: Liberty warnings (log {log_path}):\n" + "\n".join(bad)
                         + f"\n--- log tail ---\n{_tail(log)}")
    return log


def _first_error(errors: list[str], env_vars: dict[str, str]) -> str | None:
    """A one-line error for the design faults a user meets (a syntax error, no such top, a
    module that is no cell of the libraries), else None (the caller quotes the log)."""
    top, rtl = env_vars.get("CRELL_TOP", ""), env_vars.get("CRELL_RTL", "").replace("\n", ", ")
    for line in errors:
        m = re.search(r"Module `\\?([^']+)' not found", line)
        if m and m.group(1) == top:
            return f"{rtl}: no module {top}"
        m = re.search(r"Module `\\?([^']+)' referenced in module `\\?([^']+)' in cell `\\?([^']+)' is not part", line)
        if m:
            return (f"{rtl}: module {m.group(2)} instantiates {m.group(1)} (instance {m.group(3)}), a cell in none "
                    f"of the libraries and no module of the design")
        m = re.match(r"(\S+:\d+): ERROR: (.*)", line)
        if m:
            return f"{m.group(1)}: {m.group(2)}"
    return None


SEQUENTIAL = re.compile(r"^\$_(S?DFF|DFFE|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|DLATCHSR|SR)_")


def read_liberty(libs, workdir) -> str:
    """Yosys reads `libs` as cell types (read.tcl); its log, or a CrellError on an ERROR or a
    Liberty warning (the same rules as synthesis)."""
    libs = _as_list(libs)
    return _run(READ_SCRIPT, {"CRELL_LIBS": _lines(libs)}, libs, workdir, "read")


def _lines(paths) -> str:
    return "\n".join(str(Path(p).resolve()) for p in paths)


def _as_list(x) -> list[Path]:
    return [Path(x)] if isinstance(x, (str, Path)) else [Path(p) for p in x]


def synthesize(rtl, top: str, libs, workdir) -> Mapped:
    """Map RTL (one Verilog path or several) onto the Crell cells in libs; return the mapped netlist
    (WORKDIR/<top>.mapped.v) and its cell counts by type."""
    rtl, libs, workdir = _as_list(rtl), _as_list(libs), Path(workdir)
    merged = merge_libraries(libs, workdir / "crell_merged.lib")
    mapped = workdir / f"{top}.mapped.v"
    stat = workdir / f"{top}.stat.json"
    for p in (mapped, stat):
        p.unlink(missing_ok=True)
    _run(SYNTH_SCRIPT, {"CRELL_RTL": _lines(rtl), "CRELL_TOP": top, "CRELL_LIBS": _lines(libs),
                        "CRELL_LIBERTY": str(merged.resolve()), "CRELL_MAPPED": str(mapped.resolve()),
                        "CRELL_STAT": str(stat.resolve())},
         libs + [merged], workdir, f"{top}.synth")
    if not mapped.exists() or not stat.exists():
        raise CrellError(f"yosys synth.tcl wrote no {mapped.name} / {stat.name} in {workdir}")
    cells = cell_counts(stat, top)
    seq = {t: n for t, n in cells.items() if SEQUENTIAL.match(t)}
    if seq:
        raise CrellError(f"{', '.join(map(str, rtl))}: {top} holds flip-flops or latches ("
                         + ", ".join(f"{t} x {n}" for t, n in sorted(seq.items()))
                         + "): Crell characterises combinational cells only, so a block with sequential cells "
                           "cannot be mapped onto its libraries")
    return Mapped(mapped, cells)


def cell_counts(stat_json: Path, top: str) -> dict[str, int]:
    """Cell type -> count of the top module, from `stat -json` output."""
    text = Path(stat_json).read_text()
    data = json.loads(text[text.index("{"):])         # tee may precede the JSON with a blank line
    mods = data.get("modules", {})
    mod = mods.get(f"\\{top}") or mods.get(top)
    if mod is None:
        raise CrellError(f"{stat_json}: no module {top} in the statistics ({', '.join(mods)})")
    return {t.lstrip("\\"): int(n) for t, n in mod.get("num_cells_by_type", {}).items()}


def prove_equivalent(rtl, top: str, mapped, libs, workdir) -> str:
    """Prove the mapped netlist equivalent to the RTL (SAT on a miter over the cells' Liberty
    functions). Raises CrellError unless proven; returns the yosys log."""
    rtl, libs, workdir = _as_list(rtl), _as_list(libs), Path(workdir)
    log = _run(EQUIV_SCRIPT, {"CRELL_RTL": _lines(rtl), "CRELL_TOP": top, "CRELL_LIBS": _lines(libs),
                              "CRELL_MAPPED": str(Path(mapped).resolve())},
               libs, workdir, f"{Path(mapped).stem}.equiv")
    if "SAT proof finished - no model found: SUCCESS" not in log:
        raise CrellError(f"yosys equiv.tcl: no SAT proof in the log:\n{_tail(log)}")
    return log
