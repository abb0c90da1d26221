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
from ..kit import atomic_write
from ..netlist.parse import Cell
from ..pool import die_with_parent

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
    atomic_write(lib_list, "\n".join(str(Path(p).resolve()) for p in libs) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / script)],
                       capture_output=True, text=True, cwd=work, preexec_fn=die_with_parent,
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
    atomic_write(work / "leakage.v", netlist("crell_leakage", insts))
    atomic_write(work / "cases.txt", "".join(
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


def block_leakage(libs: list[Path], netlist: Path, top: str, sdc: Path, work: Path,
                  instances: list[str]) -> tuple[float, dict[str, float]]:
    """OpenSTA's leakage of a mapped block under the constraints `sdc` (block.tcl): (the
    block's total, {instance: W}), read by read_block_power.  The report is kept in `work`
    as power.txt, the file an error names."""
    work = Path(work).resolve()
    out = run_sta("block.tcl", libs, {"CRELL_NETLIST": str(Path(netlist).resolve()), "CRELL_TOP": top,
                                       "CRELL_SDC": str(Path(sdc).resolve())}, work)
    atomic_write(work / "power.txt", out)
    return read_block_power(out, instances, work / "power.txt")


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_TOTAL = re.compile(rf"^Total\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+\S+%\s*$", re.M)
_INST = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+(\S+)\s*$", re.M)


def read_block_power(out: str, instances: list[str], report: Path) -> tuple[float, dict[str, float]]:
    """(total leakage, {instance: leakage}) in W from block.tcl's output: the Total row's
    Leakage column of report_power, and each instance's row of report_power -instances
    (Internal, Switching, Leakage, Total, name).  Every instance must be there once, with the
    total; a section missing or cut short is an error naming the report."""
    if "@total" not in out or "@instances" not in out or "@end" not in out:
        raise StaError(f"{report}: OpenSTA's power report is cut short (no @total, @instances or @end mark)")
    head, rest = out.split("@instances", 1)
    body = rest.split("@end", 1)[0]
    tot = _TOTAL.findall(head.split("@total", 1)[1])
    if len(tot) != 1:
        raise StaError(f"{report}: {len(tot)} 'Total' rows in report_power, not one")
    got: dict[str, float] = {}
    for m in _INST.finditer(body):
        if m.group(5) in got:
            raise StaError(f"{report}: instance {m.group(5)} reported twice")
        got[m.group(5)] = float(m.group(3))
    missing = [i for i in instances if i not in got]
    extra = [i for i in got if i not in set(instances)]
    if missing or extra:
        raise StaError(f"{report}: report_power -instances "
                       + (f"has no row for instance {missing[0]}" if missing else f"reports {extra[0]}, not an instance of the block"))
    return float(tot[0][2]), got


def path_decks(libs: list[Path], netlist: Path, top: str, sdc: Path, spef: Path, paths: list[tuple[str, str]],
               subckts: Path, models: Path, power: str, ground: str, work: Path) -> str:
    """OpenSTA's report and write_path_spice deck (WORK/decks/<name>.sp_1.sp) of each path
    (name, report_checks' pin arguments as Tcl: '' for the block's worst), paths.tcl.  The
    report is kept in `work` as report.txt."""
    work = Path(work).resolve()
    (work / "decks").mkdir(parents=True, exist_ok=True)
    atomic_write(work / "paths.txt", "".join(f"{n} {{{a}}}\n" for n, a in paths))
    out = run_sta("paths.tcl", libs, {"CRELL_NETLIST": str(Path(netlist).resolve()), "CRELL_TOP": top,
                                       "CRELL_SDC": str(Path(sdc).resolve()), "CRELL_SPEF": str(Path(spef).resolve()),
                                       "CRELL_PATHS": str(work / "paths.txt"), "CRELL_SUBCKTS": str(Path(subckts).resolve()),
                                       "CRELL_MODELS": str(Path(models).resolve()), "CRELL_POWER": power,
                                       "CRELL_GROUND": ground, "CRELL_OUT": str(work / "decks")}, work)
    atomic_write(work / "report.txt", out)
    return out


def dcalc(libs: list[Path], points: list[tuple[Cell, str, float, float]], work: Path) -> list[dict[tuple[str, str], float]]:
    """OpenSTA report_dcalc at (cell, input pin, slew, load) points, in library units.

    Returns per point {(timing_sense, table): value} (read_dcalc).  OpenSTA's report is kept
    in the work folder as dcalc.txt, the file an error names.
    """
    insts = [instance(f"u{k}", c) for k, (c, *_) in enumerate(points)]
    work = Path(work).resolve()
    atomic_write(work / "dcalc.v", netlist("crell_dcalc", insts))
    atomic_write(work / "points.txt", "".join(
        f"{i.name} {pin} {c.output} {i.ports[pin]} {i.ports[c.output]} {s:.6g} {l:.6g}\n"
        for i, (c, pin, s, l) in zip(insts, points)))
    out = run_sta("dcalc.tcl", libs, {"CRELL_NETLIST": str(work / "dcalc.v"), "CRELL_TOP": "crell_dcalc",
                                       "CRELL_POINTS": str(work / "points.txt")}, work)
    atomic_write(work / "dcalc.txt", out)
    return read_dcalc(out, [(i.name, c, pin) for i, (c, pin, *_) in zip(insts, points)], work / "dcalc.txt")


_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\n(.*?)(?=^\S+ [\^v] -> |\Z)", re.M | re.S)
_WAY = {"^": "rise", "v": "fall"}


def read_dcalc(out: str, queries: list[tuple[str, Cell, str]], report: Path) -> list[dict[tuple[str, str], float]]:
    """Per (instance, cell, input pin) query, {(timing_sense, table): value} from OpenSTA's
    report_dcalc text `out` (kept as `report`).

    Each edge block ('A ^ -> Y v', then Delay = ..., Slew = ...) gives the sense (the output
    follows the input: positive_unate) and the tables (cell_rise / rise_transition for a
    rising output).  Every edge of every arc of the cell's function (crell.benches.timing.arcs:
    two per sense of the pin) must be there with both its Delay and its Slew, and no other:
    a missing one is an error naming the arc and the report, never a dropped arc.
    """
    from ..benches.timing import arcs
    chunks = {c.split("\n", 1)[0].strip(): c for c in out.split("@point ")[1:]}
    res = []
    for inst, cell, pin in queries:
        def arc(a: str, b: str, sense: str) -> str:
            return (f"{report}: {cell.name} arc {pin} {_WAY[a]} -> {cell.output} {_WAY[b]} ({sense}, "
                    f"instance {inst})")
        want = {a.sense for a in arcs(cell) if a.pin == pin}
        got = {}
        for m in _EDGE.finditer(chunks.get(inst, "")):
            a, b = m.group(2), m.group(4)
            sense = "positive_unate" if a == b else "negative_unate"
            if (m.group(1), m.group(3)) != (pin, cell.output) or sense not in want:
                raise StaError(f"{arc(a, b, sense)}: reported by report_dcalc, not an arc of the cell's function "
                               f"(edge '{m.group(1)} {a} -> {m.group(3)} {b}')")
            for what, table in (("Delay", f"cell_{_WAY[b]}"), ("Slew", f"{_WAY[b]}_transition")):
                v = re.search(rf"^{what} = ([-0-9.eE+]+)\s*$", m.group(5), re.M)
                if not v:
                    raise StaError(f"{arc(a, b, sense)}: no '{what} = ' line in its report_dcalc block")
                got[(sense, table)] = float(v.group(1))
        for sense in sorted(want):
            for a, b in (("^", "^"), ("v", "v")) if sense == "positive_unate" else (("^", "v"), ("v", "^")):
                if (sense, f"cell_{_WAY[b]}") not in got:
                    raise StaError(f"{arc(a, b, sense)}: no report_dcalc block for this edge")
        res.append(got)
    return res


# ---- the fixed path through each arc (crell.orders.rank.path_point) ---------------------------
@dataclass(frozen=True)
class PathDelay:
    """One arc's path, in library time units: OpenSTA's arrival at the out port (`total`) and
    the delays of its three stages: the driver inverter, the cell (pin -> output), the next
    stage."""
    total: float
    driver: float
    cell: float
    next: float


@dataclass(frozen=True)
class PathRow:
    """One pin row of a report_checks path (library units; cap on output pins and ports only)."""
    pin: str
    edge: str           # 'rise' or 'fall'
    cell: str           # the cell, or 'in' / 'out' for a port
    cap: float | None
    slew: float | None
    delay: float
    time: float


_ROW = re.compile(r"^\s*((?:[-+0-9.eE]+\s+){2,4})([\^v]) (\S+) \((\S+)\)\s*$", re.M)
_ARRIVAL = re.compile(r"^\s*([-+0-9.eE]+)\s+data arrival time\s*$", re.M)
_FLIP = {"rise": "fall", "fall": "rise"}


def path_rows(block: str) -> list[PathRow]:
    """The pin rows of one report_checks path (-fields capacitance slew input_pin), in order."""
    rows = []
    for m in _ROW.finditer(block):
        nums = [float(x) for x in m.group(1).split()]
        rows.append(PathRow(m.group(3), _WAY[m.group(2)], m.group(4), *[None] * (4 - len(nums)), *nums))
    return rows


def path_edges(sense: str, table: str) -> tuple[str, str, str, str]:
    """The edges (in port, the cell's pin, the cell's output, out port) of the arc's path:
    the driver and the next stage invert."""
    out = table.removeprefix("cell_")
    pin = out if sense == "positive_unate" else _FLIP[out]
    return _FLIP[pin], pin, out, _FLIP[out]


def inverter(libs: list[Path], name: str) -> tuple[str, str]:
    """The (input, output) pins of cell `name` in the first of `libs` that holds it; it must be
    an inverter: one input, its timing negative_unate."""
    from ..liberty.read import read_library
    for p in libs:
        lc = read_library(Path(p)).cells.get(name)
        if lc is None:
            continue
        ins = [q for q, g in lc.pins.items() if str(g["direction"]).strip('"') == "input"]
        if len(ins) != 1 or set(lc.timing) != {(ins[0], "negative_unate")}:
            raise StaError(f"{p}: cell {name} is not an inverter (inputs {ins}, timing {sorted(lc.timing)})")
        return ins[0], lc.output
    raise StaError(f"no cell {name} (the path's driver and next stage) in the Liberty given: "
                   + " ".join(str(p) for p in libs))


def path_delays(libs: list[Path], cases: list[tuple[Cell, str]], slew: float, load: float,
                work: Path) -> list[dict[tuple[str, str], PathDelay]]:
    """OpenSTA's delay of the fixed path through every arc of each (cell, input pin): in port
    (input transition `slew`) -> PATH_INVERTER -> the pin -> the cell's output -> PATH_INVERTER
    -> out port (load `load`), library units; the cell's other inputs on ports of their own,
    their arcs not timed (crell/sta/path.tcl).  The inverter is found by name among `libs`.

    Returns per case {(timing_sense, table): PathDelay} (read_path), table the cell_rise or
    cell_fall of the cell's output edge.  OpenSTA's report is kept in the work folder as
    path.txt, the file an error names.
    """
    from ..benches.timing import arcs
    from ..orders.rank import PATH_INVERTER
    a, y = inverter(libs, PATH_INVERTER)
    if not cases:
        return []
    work = Path(work).resolve()
    ports, body, paths = [], [], []
    for k, (c, pin) in enumerate(cases):
        sides = [p for p in c.inputs if p != pin]
        ports += [f"p{k}_in", f"p{k}_out", *(f"u{k}_{p}" for p in sides)]
        conns = ", ".join(f".{p}(d{k}_{y})" if p == pin else f".{p}(u{k}_{p})" for p in c.inputs)
        body += [f"  input {', '.join([f'p{k}_in', *(f'u{k}_{p}' for p in sides)])};", f"  output p{k}_out;",
                 f"  wire d{k}_{y}, u{k}_{c.output};",
                 f"  {PATH_INVERTER} d{k} (.{a}(p{k}_in), .{y}(d{k}_{y}));",
                 f"  {c.name} u{k} ({conns}, .{c.output}(u{k}_{c.output}));",
                 f"  {PATH_INVERTER} n{k} (.{a}(u{k}_{c.output}), .{y}(p{k}_out));"]
        for sense in sorted({x.sense for x in arcs(c) if x.pin == pin}):
            for table in ("cell_rise", "cell_fall"):
                e_in, e_pin, e_out, _ = path_edges(sense, table)
                paths.append(" ".join([f"u{k}", pin, c.output, sense, table, f"p{k}_in", e_in, e_pin, e_out,
                                       f"p{k}_out", f"{slew:.6g}", f"{load:.6g}", *sides]))
    atomic_write(work / "path.v", "\n".join([f"module crell_path ({', '.join(ports)});", *body, "endmodule"]) + "\n")
    atomic_write(work / "paths.txt", "\n".join(paths) + "\n")
    out = run_sta("path.tcl", libs, {"CRELL_NETLIST": str(work / "path.v"), "CRELL_TOP": "crell_path",
                                      "CRELL_PATHS": str(work / "paths.txt")}, work)
    atomic_write(work / "path.txt", out)
    return read_path(out, [(f"u{k}", c, pin) for k, (c, pin) in enumerate(cases)], (PATH_INVERTER, a, y),
                     work / "path.txt")


def _show(rows: list[tuple[str, str, str]]) -> str:
    return " -> ".join(f"{pin} {edge}" for pin, edge, _ in rows)


def read_path(out: str, queries: list[tuple[str, Cell, str]], inv: tuple[str, str, str],
              report: Path) -> list[dict[tuple[str, str], PathDelay]]:
    """Per (instance 'u<k>', cell, input pin) query, {(timing_sense, table): PathDelay} from
    path.tcl's output `out` (kept as `report`); `inv` the inverter's (cell, input, output).

    Each arc of the pin (crell.benches.timing.arcs: each sense, both output edges) has its
    block ('@path u0 A negative_unate cell_fall', then OpenSTA's path) with its arrival line,
    and the path's rows are exactly in port, driver, the cell's pin and output, next stage, out
    port, with the arc's edges: anything else is an error naming the arc and the report.
    """
    from ..benches.timing import arcs
    name, a, y = inv
    chunks = {c.split("\n", 1)[0].strip(): c for c in out.split("@path ")[1:]}
    res = []
    for inst, cell, pin in queries:
        k = inst.removeprefix("u")
        got = {}
        for sense in sorted({x.sense for x in arcs(cell) if x.pin == pin}):
            for table in ("cell_rise", "cell_fall"):
                e_in, e_pin, e_out, e_port = path_edges(sense, table)
                arc = (f"{report}: {cell.name} arc {pin} {e_pin} -> {cell.output} {e_out} ({sense} {table}, "
                       f"instance {inst})")
                block = chunks.get(f"{inst} {pin} {sense} {table}")
                if block is None:
                    raise StaError(f"{arc}: no report_checks block for this arc")
                t = _ARRIVAL.search(block)
                if not t:
                    why = " (OpenSTA: No paths found)" if "No paths found" in block else ""
                    raise StaError(f"{arc}: no 'data arrival time' line in its block{why}")
                want = [(f"p{k}_in", e_in, "in"), (f"d{k}/{a}", e_in, name), (f"d{k}/{y}", e_pin, name),
                        (f"{inst}/{pin}", e_pin, cell.name), (f"{inst}/{cell.output}", e_out, cell.name),
                        (f"n{k}/{a}", e_out, name), (f"n{k}/{y}", e_port, name), (f"p{k}_out", e_port, "out")]
                rows = path_rows(block)
                seen = [(r.pin, r.edge, r.cell) for r in rows]
                if seen != want:
                    raise StaError(f"{arc}: the reported path is '{_show(seen)}', not '{_show(want)}'")
                got[(sense, table)] = PathDelay(float(t.group(1)), rows[2].delay, rows[4].delay, rows[6].delay)
        res.append(got)
    return res
