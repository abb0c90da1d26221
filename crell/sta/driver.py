"""Run OpenSTA (`sta`) on Crell's Liberty with the Tcl drivers beside this file.

Any Warning or Error line from OpenSTA fails the run: a model that STA reads with a
warning is not signed off.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..errors import CrellError
from ..netlist.parse import Cell

HERE = Path(__file__).parent
_BAD = re.compile(r"^(Warning|Error)\b.*", re.M | re.I)


class StaError(CrellError):
    pass


def run_sta(script: str, libs: list[Path], env: dict[str, str], work: Path) -> str:
    """Run `script` in `work`.  OpenSTA runs with `work` as its current folder, so every path
    it is handed (the Liberty list, the files named in `env`) is absolute."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lib_list = work / "libs.txt"
    lib_list.write_text("\n".join(str(Path(p).resolve()) for p in libs) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / script)],
                       capture_output=True, text=True, cwd=work,
                       env={**os.environ, "CRELL_LIBS": str(lib_list), **env})
    out = p.stdout + p.stderr
    bad = _BAD.findall(out)
    if p.returncode != 0 or bad:
        lines = [l for l in out.splitlines() if _BAD.match(l)] or out.splitlines()[-10:]
        raise StaError(f"sta {script} (work {work}): exit {p.returncode}:\n  " + "\n  ".join(lines))
    return out


def read_libs(libs: list[Path], work: Path | None = None) -> str:
    """Read every Liberty file; raises StaError on any warning or error."""
    work = work or Path(tempfile.mkdtemp(prefix="crell_sta_"))
    return run_sta("read_libs.tcl", libs, {}, work)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: Cell
    ports: dict[str, str]       # cell pin -> top port


def netlist(top: str, instances: list[Instance]) -> str:
    """A flat Verilog top with each instance's pins on ports of their own."""
    ports = [p for i in instances for p in i.ports.values()]
    lines = [f"module {top} ({', '.join(ports)});"]
    for i in instances:
        ins = [i.ports[p] for p in i.cell.inputs]
        lines.append(f"  input {', '.join(ins)};")
        lines.append(f"  output {i.ports[i.cell.output]};")
    for i in instances:
        conns = ", ".join(f".{p}({q})" for p, q in i.ports.items())
        lines.append(f"  {i.cell.name} {i.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def instance(name: str, cell: Cell) -> Instance:
    return Instance(name, cell, {p: f"{name}_{p}" for p in cell.inputs + [cell.output]})


def leakage_per_state(libs: list[Path], cases: list[tuple[Cell, str]], work: Path) -> dict[tuple[str, str], float]:
    """OpenSTA's leakage (W) for each (cell, state), state bits in the cell's input order."""
    insts = [instance(f"u{k}", c) for k, (c, _) in enumerate(cases)]
    work = Path(work).resolve()
    (work / "leakage.v").parent.mkdir(parents=True, exist_ok=True)
    (work / "leakage.v").write_text(netlist("crell_leakage", insts))
    (work / "cases.txt").write_text("".join(
        f"{b} {i.ports[p]}\n" for i, (c, st) in zip(insts, cases) for p, b in zip(c.inputs, st)))
    out = run_sta("leakage.tcl", libs, {"CRELL_NETLIST": str(work / "leakage.v"), "CRELL_TOP": "crell_leakage",
                                         "CRELL_CASES": str(work / "cases.txt")}, work)
    power = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 5 and re.fullmatch(r"u\d+", f[4]):
            power[f[4]] = float(f[2])
    missing = [i.name for i in insts if i.name not in power]
    if missing:
        raise StaError(f"sta leakage.tcl (work {work}): no power reported for {' '.join(missing)}")
    return {(c.name, st): power[i.name] for i, (c, st) in zip(insts, cases)}


def dcalc(libs: list[Path], points: list[tuple[Cell, str, float, float]], work: Path) -> list[dict[tuple[str, str], float]]:
    """OpenSTA report_dcalc at (cell, input pin, slew, load) points, in library units.

    Returns per point {(timing_sense, table): value}: each edge OpenSTA reports ('A ^ -> Y v')
    gives the sense (the output follows the input: positive_unate) and the table
    (cell_rise / rise_transition for a rising output).  A non-unate pin gives both senses.
    """
    insts = [instance(f"u{k}", c) for k, (c, *_) in enumerate(points)]
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "dcalc.v").write_text(netlist("crell_dcalc", insts))
    (work / "points.txt").write_text("".join(
        f"{i.name} {pin} {c.output} {i.ports[pin]} {i.ports[c.output]} {s:.6g} {l:.6g}\n"
        for i, (c, pin, s, l) in zip(insts, points)))
    out = run_sta("dcalc.tcl", libs, {"CRELL_NETLIST": str(work / "dcalc.v"), "CRELL_TOP": "crell_dcalc",
                                       "CRELL_POINTS": str(work / "points.txt")}, work)
    res = []
    chunks = {c.split("\n", 1)[0].strip(): c for c in out.split("@point ")[1:]}
    for i in insts:
        text = chunks.get(i.name, "")
        got = {}
        # each edge block: 'A ^ -> Y v' then Delay = ..., Slew = ...
        for m in re.finditer(r"^\S+ ([\^v]) -> \S+ ([\^v])\n(.*?)(?=^\S+ [\^v] -> |\Z)", text, re.M | re.S):
            out_edge = "rise" if m.group(2) == "^" else "fall"
            sense = "positive_unate" if m.group(1) == m.group(2) else "negative_unate"
            d = re.search(r"^Delay = ([-0-9.eE+]+)", m.group(3), re.M)
            s = re.search(r"^Slew = ([-0-9.eE+]+)", m.group(3), re.M)
            if d and s:
                got[(sense, f"cell_{out_edge}")] = float(d.group(1))
                got[(sense, f"{out_edge}_transition")] = float(s.group(1))
        if not got or len(got) % 4:
            raise StaError(f"sta dcalc.tcl (work {work}): incomplete report_dcalc for {i.name}")
        res.append(got)
    return res
