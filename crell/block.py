"""`crell block`: a mapped block's standby leakage, OpenSTA from Crell's Liberty against the
whole block's transistors in ngspice, per vector and per instance.

The flow: Yosys maps the design onto the given Liberty and proves the result equivalent to
the RTL (crell.yosys); per standby vector an SDC (the corner's operating conditions,
set_case_analysis on every primary input, no clock) and OpenSTA's report_power, total and
per instance (crell.sta, block.tcl); one ngspice deck of the block flattened to
transistors, an .op per vector (crell.checks.block); the verdict and the report.

Every input is read before Yosys runs and the mapping before any ngspice run; what is
written goes to a staging folder first and is renamed into OUT only when the run ends, so a
failed run leaves OUT as it was.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .checks import block as check
from .checks.direct import run as ngspice_run, subckt_ports
from .checks.liberty import CheckError, LibView, read as read_lib
from .errors import CrellError
from .kit import Kit, atomic_write

_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")


@dataclass(frozen=True)
class Vector:
    name: str
    bits: str                   # '0'/'1' per primary input bit, or '' with `ports`
    ports: tuple = ()           # ((port, bits), ...): the per-port form


def parse_vector(text: str) -> Vector:
    """NAME=BITS (every primary input bit, ports in declared order, each bus from its left
    index: Verilog's {a, b, ...}) or NAME=PORT:BITS,PORT:BITS (every input port once)."""
    name, eq, bits = text.partition("=")
    if not eq or not _NAME.fullmatch(name):
        raise CrellError(f"--vector {text!r}: not NAME=BITS (NAME of letters, digits, _ . -)")
    if ":" in bits:
        ports = []
        for part in bits.split(","):
            port, colon, b = part.partition(":")
            if not colon or not port or not b or set(b) - {"0", "1"}:
                raise CrellError(f"--vector {text!r}: {part!r} is not PORT:BITS of 0 and 1")
            ports.append((port, b))
        return Vector(name, "", tuple(ports))
    if not bits or set(bits) - {"0", "1"}:
        bad = next((c for c in bits if c not in "01"), None)
        raise CrellError(f"--vector {text!r}: " + (f"{bad!r} is not 0 or 1" if bad else "no bits"))
    return Vector(name, bits)


def vector_bits(v: Vector, mapped: check.Mapped, design: Path) -> str:
    """The vector's bits over every primary input bit of the mapped block."""
    ins = mapped.inputs
    width = sum(len(p.bits) for p in ins)
    if not v.ports:
        if len(v.bits) != width:
            raise CrellError(f"--vector {v.name}: {len(v.bits)} bits, {mapped.top} ({design}) has {width} input "
                             f"bits ({', '.join(f'{p.name}[{len(p.bits)}]' for p in ins)})")
        return v.bits
    by = {p.name: p for p in ins}
    given = {}
    for port, b in v.ports:
        if port not in by:
            raise CrellError(f"--vector {v.name}: {port} is not an input port of {mapped.top} ({design}: "
                             f"{', '.join(by)})")
        if port in given:
            raise CrellError(f"--vector {v.name}: port {port} given twice")
        if len(b) != len(by[port].bits):
            raise CrellError(f"--vector {v.name}: port {port} has {len(by[port].bits)} bits, not {len(b)}")
        given[port] = b
    missing = [p.name for p in ins if p.name not in given]
    if missing:
        raise CrellError(f"--vector {v.name}: no bits for input port {missing[0]} of {mapped.top}")
    return "".join(given[p.name] for p in ins)


def read_libraries(libs: list[Path], temp: float | None) -> tuple[LibView, dict]:
    """Every Liberty (the check's own reader), all at one corner; a cell in two files, or a
    library at another corner or temperature, is an error naming the files."""
    views, cells, where = [], {}, {}
    for p in libs:
        if not Path(p).is_file():
            raise CrellError(f"{p}: {'no such file' if not Path(p).exists() else 'not a file'}")
        lv = read_lib(p)
        if views and (lv.temp, lv.vdd, lv.operating_conditions) != (views[0].temp, views[0].vdd,
                                                                    views[0].operating_conditions):
            raise CrellError(f"{p}: at {lv.operating_conditions or '?'} ({lv.temp:g} C, {lv.vdd:g} V), "
                             f"{views[0].path} at {views[0].operating_conditions or '?'} ({views[0].temp:g} C, "
                             f"{views[0].vdd:g} V): one block is timed at one corner")
        for name, cv in lv.cells.items():
            if name in cells:
                raise CrellError(f"{p}: cell {name} also in {where[name]}")
            cells[name], where[name] = cv, p
        views.append(lv)
    if not views:
        raise CrellError("no Liberty file given (--lib)")
    if temp is not None and abs(views[0].temp - temp) > 1e-9:
        raise CrellError(f"{views[0].path}: the libraries are at {views[0].temp:g} C, not the --temp {temp:g} C")
    if not views[0].operating_conditions:
        raise CrellError(f"{views[0].path}: no default_operating_conditions (the SDC names the corner's)")
    return views[0], cells


def sdc(top: str, corner: str, vector: str, bits: list[str], values: str) -> str:
    """One vector's constraints: the corner's operating conditions, every primary input's
    constant, no clock."""
    if len(bits) != len(values):
        raise CrellError(f"--vector {vector}: {len(values)} values for {len(bits)} input bits of {top}")
    lines = [f"# crell block: standby vector {vector} of {top} at {corner}",
             f"set_operating_conditions {corner}"]
    lines += [f"set_case_analysis {v} [get_ports {{{b}}}]" for b, v in zip(bits, values)]
    return "\n".join(lines) + "\n"


def run_block(kit: Kit, design: Path, top: str, libs: list[Path], netlists: list[Path], vectors: list[str],
              out: Path, temp: float | None = None, command: str = "") -> tuple[list[check.Row], dict]:
    """The whole flow (module docstring); returns the judged rows and the report's data."""
    from .reports.findings import run_header
    from .yosys.driver import prove_equivalent, synthesize
    from .sta.driver import block_leakage
    design = Path(design)
    if not design.is_file():
        raise CrellError(f"{design}: {'no such file' if not design.exists() else 'not a file'}")
    for p in netlists:
        if not Path(p).is_file():
            raise CrellError(f"{p}: {'no such file' if not Path(p).exists() else 'not a file'}")
    vecs = [parse_vector(v) for v in vectors]
    if not vecs:
        raise CrellError("no --vector given: a block's standby leakage is per vector")
    names = [v.name for v in vecs]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise CrellError(f"--vector {twice[0]} is given twice")
    lib, cells = read_libraries(libs, temp)
    header = run_header(command, 1)
    work = Path(tempfile.mkdtemp(prefix="crell_block_"))
    mapped_v = synthesize(design, top, libs, work / "yosys")
    prove_equivalent(design, top, mapped_v.netlist, libs, work / "yosys")
    mapped = check.read_mapped(mapped_v.netlist, top)
    bits = mapped.bits()
    used = sorted({i.cell for i in mapped.insts})
    for c in used:
        try:
            subckt_ports(netlists, c)
        except CheckError:
            shown = ", ".join(map(str, netlists[:3])) + (f" and {len(netlists) - 3} more" if len(netlists) > 3 else "")
            raise CrellError(f"cell {c} (used by {top}): no .subckt {c} in the netlists given ({shown})") from None
    values = {v.name: vector_bits(v, mapped, design) for v in vecs}
    # OpenSTA, one run per vector
    sdcs, sta = {}, {}
    for v in vecs:
        sdcs[v.name] = sdc(top, lib.operating_conditions, v.name, bits, values[v.name])
        atomic_write(work / "sdc" / f"{v.name}.sdc", sdcs[v.name])
        sta[v.name] = block_leakage(libs, mapped_v.netlist, top, work / "sdc" / f"{v.name}.sdc",
                                    work / "sta" / v.name, [i.name for i in mapped.insts])
    # ngspice: the block flattened, one .op per vector
    models = f".lib {kit.full_lib} {lib.process}"
    text, flat = check.deck(mapped, lib, cells, netlists, models, values)
    label = f"block {top} at {lib.operating_conditions}"
    spice_out, _, kept = ngspice_run(text, label)
    runs = check.read(spice_out, values, bits, flat, lib.vdd, f"{label} (deck {kept})")
    rows = check.verdict(mapped, flat, sta, runs, lib.vdd)
    data = report_data(header, design, top, lib, libs, mapped_v.cells, values, rows, runs)
    # everything into OUT at once: a staging folder, then each file renamed into place
    stage = Path(out) / f".crell-block.{os.getpid()}"
    try:
        shutil.rmtree(stage, ignore_errors=True)
        files = {"mapped.v": mapped_v.netlist.read_text(), "block.sp": text,
                 "block.json": json.dumps(data, indent=1) + "\n", "block.md": report_md(data),
                 **{f"sdc/{k}.sdc": s for k, s in sdcs.items()},
                 **{f"sta/{k}.txt": (work / "sta" / k / "power.txt").read_text() for k in sdcs}}
        for name, body in files.items():
            atomic_write(stage / name, body)
        for name in files:
            (Path(out) / name).parent.mkdir(parents=True, exist_ok=True)
            os.replace(stage / name, Path(out) / name)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    shutil.rmtree(work, ignore_errors=True)
    return rows, data


# ---- the report -----------------------------------------------------------------------------
def _r(x: float) -> float:
    return float(f"{x:.6g}") if math.isfinite(x) else x


def report_data(header: dict, design: Path, top: str, lib: LibView, libs: list[Path], used: dict[str, int],
                values: dict[str, str], rows: list[check.Row], runs: dict) -> dict:
    vecs = {}
    for name, bits in values.items():
        mine = [r for r in rows if r.vector == name]
        total = next(r for r in mine if r.what == "total")
        level = next(r for r in mine if r.what == "level")
        insts = [r for r in mine if r.what == "instance"]
        worst = worst_instance(insts)
        r = runs[name]
        sides = max((abs(g - p) for g, p in r.instances.values()), default=0.0)
        vecs[name] = {
            "bits": bits,
            "total": {"sta_W": _r(total.sta), "spice_W": _r(total.spice), "error": _r(total.error),
                      "limit_W": _r(total.limit), "ok": total.ok},
            "worst_instance": {"name": worst.name, "cell": worst.cell, "state": worst.state,
                               "sta_W": _r(worst.sta), "spice_W": _r(worst.spice), "error": _r(worst.error),
                               "input_from_rail_V": _r(worst.input_off), "ok": worst.ok},
            "missed_instances": sum(not x.ok for x in insts),
            "worst_level": {"net": level.name, "from_rail_V": _r(level.spice), "ok": level.ok},
            "supply_W": _r(r.supply), "inputs_W": _r(r.inputs), "worst_sides_gap_W": _r(sides),
            "instances": [{"name": x.name, "cell": x.cell, "state": x.state, "sta_W": _r(x.sta),
                           "spice_W": _r(x.spice), "error": _r(x.error), "input_from_rail_V": _r(x.input_off),
                           "ok": x.ok} for x in insts],
        }
    return {"run": header, "design": str(design), "top": top, "corner": lib.operating_conditions,
            "temperature": lib.temp, "vdd": lib.vdd, "libraries": [str(p) for p in libs],
            "cells": dict(sorted(used.items())),
            "gates": {"total": {"relative": check.GATES["total"][0]},
                      "instance": {"relative": check.GATES["instance"][0], "floor_W": check.GATES["instance"][1]},
                      "level": {"from_rail_fraction_of_vdd": check.LEVEL}},
            "vectors": vecs, "ok": all(r.ok for r in rows)}


def worst_instance(insts: list[check.Row]) -> check.Row:
    """The instance farthest past its bound (|sta - spice| over the bound; the largest wins)."""
    if not insts:
        raise CrellError("the block has no instance")
    return max(insts, key=lambda r: abs(r.sta - r.spice) / r.limit if math.isfinite(r.sta - r.spice) else math.inf)


def _w(x: float) -> str:
    return f"{x:.4g}"


def report_md(d: dict) -> str:
    run = d["run"]
    lines = [f"# crell block: {d['top']} at {d['corner']}", "",
             f"Run: `{run['command']}` (Crell {run['commit']}, {run['date']}).", "",
             f"Design {d['design']}, mapped onto {sum(d['cells'].values())} instances: "
             + ", ".join(f"{c} x {n}" for c, n in d["cells"].items()) + ".", "",
             f"Gates: each vector's total within {d['gates']['total']['relative']:.0%} (statement of work); each "
             f"instance within {d['gates']['instance']['relative']:.0%} or {d['gates']['instance']['floor_W']:g} W; "
             f"every net within {d['gates']['level']['from_rail_fraction_of_vdd']:.0%} of VDD of a rail.", "",
             "| vector | bits | OpenSTA (W) | ngspice (W) | error | worst instance | its error | missed | worst net from its rail | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, v in d["vectors"].items():
        t, w, lv = v["total"], v["worst_instance"], v["worst_level"]
        ok = t["ok"] and not v["missed_instances"] and lv["ok"]
        lines.append(f"| {name} | {v['bits']} | {_w(t['sta_W'])} | {_w(t['spice_W'])} | {t['error']:+.3%} | "
                     f"{w['name']} ({w['cell']} {w['state']}) | {w['error']:+.3%} | {v['missed_instances']} | "
                     f"{lv['net']} {lv['from_rail_V'] * 1e3:.3g} mV | {'within' if ok else 'MISSED'} |")
    for name, v in d["vectors"].items():
        lines += ["", f"## {name}", "",
                  f"The VDD source delivers {_w(v['supply_W'])} W, the primary inputs {_w(v['inputs_W'])} W; "
                  f"an instance's supply and ground sides differ by {_w(v['worst_sides_gap_W'])} W at most.", "",
                  "| instance | cell | state | its inputs from their rails | OpenSTA (W) | ngspice (W) | error | verdict |",
                  "|---|---|---|---|---|---|---|---|"]
        for x in v["instances"]:
            lines.append(f"| {x['name']} | {x['cell']} | {x['state']} | {x['input_from_rail_V'] * 1e3:.3g} mV | "
                         f"{_w(x['sta_W'])} | {_w(x['spice_W'])} | {x['error']:+.3%} | "
                         f"{'within' if x['ok'] else 'MISSED'} |")
    return "\n".join(lines) + "\n"
