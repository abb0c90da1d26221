"""`crell block`: a mapped block's standby leakage, OpenSTA from Crell's Liberty against the
whole block's transistors in ngspice, per vector and per instance; and its timed paths.

The flow: Yosys maps the design onto the given Liberty and proves the result equivalent to
the RTL (crell.yosys); the block's SPEF from the kit's wire model (crell.sta.spef); per
standby vector an SDC (the corner's operating conditions, set_case_analysis on every primary
input, no clock) and OpenSTA's report_power, total and per instance (crell.sta, block.tcl);
one ngspice deck of the block flattened to transistors with the SPEF's wires, an .op per
vector (crell.checks.block); unless leakage alone: the SDF written and read back
(crell.sta.sdf) and the timed paths replayed (run_timing, crell.checks.paths); the verdict
and the report.

Every input is read before Yosys runs and the mapping before any ngspice run; what is
written goes to a staging folder first and is renamed into OUT only when the run ends, so a
failed run leaves OUT as it was.
"""
from __future__ import annotations

import dataclasses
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
from .checks.logic import sensitised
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


INPUT_SLEW = 0.1e-9     # s, the primary inputs' transition the timed paths start from (crell block's default)
OUTPUT_LOAD = 5e-15     # F, each output port's load (crell block's default)
PERIOD = 1e-6           # s, the virtual clock the paths are reported against (no constraint binds)


def timing_sdc(top: str, corner: str, lib: LibView, slew: float, load: float) -> str:
    """The timing constraints: the corner, a virtual clock with every input and output at 0
    against it, the input transition and the output load (library units)."""
    return "\n".join([f"# crell block: the timing constraints of {top} at {corner}",
                      f"set_operating_conditions {corner}",
                      f"create_clock -name crell_vclk -period {PERIOD / lib.time:.6g}",
                      "set_input_delay 0 -clock crell_vclk [all_inputs]",
                      "set_output_delay 0 -clock crell_vclk [all_outputs]",
                      f"set_input_transition {slew / lib.time:.6g} [all_inputs]",
                      f"set_load {load / lib.cap:.6g} [all_outputs]"]) + "\n"


def _pg(cells: dict, kind: str) -> str:
    """The one pg_pin of pg_type `kind` every cell shares (write_path_spice's power or ground)."""
    names = {n for cv in cells.values() for n, t in cv.pg.items() if t == kind}
    if len(names) != 1:
        raise CrellError(f"the cells' {kind} pins are {', '.join(sorted(names)) or 'none'}: write_path_spice "
                         "takes one name")
    return names.pop()


def _replay(args):
    from .checks.paths import replay
    return replay(*args)


def write_spef(kit: Kit, mapped: check.Mapped, top: str, lib: LibView, cells: dict, spef: Path) -> str:
    """The block's SPEF from the kit's wire model at the libraries' RC corner (crell.sta.spef);
    returns the model's source."""
    from .sta import spef as sp
    pins_of = {c: (cv.inputs, cv.output) for c, cv in cells.items()}
    model = sp.wire_model(kit.cell_liberty, sp.tech_lef(kit, lib.process, f"{lib.path}"))
    sp.write_spef(mapped, pins_of, model, spef, top)
    return model.source


def run_timing(kit: Kit, mapped: check.Mapped, netlist: Path, top: str, lib: LibView, cells: dict, libs: list[Path],
               netlists: list[Path], through: list[str], slew: float, load: float, spef: Path, work: Path,
               jobs: int = 1) -> dict:
    """The block's SDF round trip and timed paths replayed in ngspice, on its SPEF;
    {'sdf', 'sdf_arcs', 'sdc', 'paths': [PathRow], 'decks': {name: amended deck}}."""
    from .checks import paths as pc
    from .pool import Pool
    from .sta.driver import path_decks
    from .sta.sdf import round_trip
    used = sorted({i.cell for i in mapped.insts})
    unknown = [c for c in through if c not in used]
    if unknown:
        raise CrellError(f"--through {unknown[0]}: {top} uses no {unknown[0]} (it uses {', '.join(used)})")
    sdc_t = work / "timing.sdc"
    atomic_write(sdc_t, timing_sdc(top, lib.operating_conditions, lib, slew, load))
    arcs = round_trip(libs, netlist, top, sdc_t, work / "block.sdf", work / "sdf", spef)
    wanted = [("worst", "")] + [(f"through_{c}", "-through {" + " ".join(f"{i.name}/{cells[c].output}" for i in
                                                                        mapped.insts if i.cell == c) + "}")
                                for c in (through or used)]
    label = {"worst": ""} | {f"through_{c}": c for c in (through or used)}
    # a non-unate cell's pin: a path through its first instance in each sense (OpenSTA's
    # worst through the cell may take one sense only)
    for c in (through or used):
        first = next(i for i in mapped.insts if i.cell == c)
        senses: dict[str, set] = {}
        for x in sensitised(cells[c].function, cells[c].inputs):
            senses.setdefault(x.pin, set()).add(x.sense)
        for s in ("positive_unate", "negative_unate"):
            for pin in sorted(p for p, ss in senses.items() if len(ss) > 1):
                out_edge = "fall" if s == "negative_unate" else "rise"
                wanted.append((f"{c}_{pin}_{s}", f"-rise_through {first.name}/{pin} "
                                                 f"-{out_edge}_through {first.name}/{cells[c].output}"))
                label[wanted[-1][0]] = f"{c} {pin} {s} ({first.name})"
    subckts = work / "replay_cells.sp"
    atomic_write(subckts, pc.replay_subckts(used, netlists))
    models = work / "models.sp"
    models_line = f".lib {kit.full_lib} {lib.process}"
    atomic_write(models, models_line + "\n")
    report = path_decks(libs, netlist, top, sdc_t, spef, wanted, subckts, models, _pg(cells, "primary_power"),
                        _pg(cells, "primary_ground"), work / "paths")
    timed = pc.read_report(report, [n for n, _ in wanted], str(work / "paths" / "report.txt"))
    inst_cell = {i.name: i.cell for i in mapped.insts}
    outputs = [b for p in mapped.ports if p.direction == "output" for b in p.bits]
    sub_text = subckts.read_text()
    # write_path_spice names the deck of -spice_file F 'F_1.sp' (its first path)
    args = [(n, label[n], work / "paths" / "decks" / f"{n}.sp_1.sp", sub_text,
             timed[n], lib, cells, inst_cell, outputs, load, models_line) for n, _ in wanted]
    # paths OpenSTA reports alike (the worst through several cells) are replayed once
    first_of: dict[tuple, int] = {}
    for k, (n, _) in enumerate(wanted):
        first_of.setdefault(tuple(timed[n].rows), k)
    unique = sorted(set(first_of.values()))
    if jobs > 1:
        with Pool(jobs) as pool:
            ran = dict(zip(unique, pool.map(_replay, [args[k] for k in unique])))
    else:
        ran = {k: _replay(args[k]) for k in unique}
    got = []
    for k, (n, _) in enumerate(wanted):
        row, deck = ran[first_of[tuple(timed[n].rows)]]
        got.append((dataclasses.replace(row, name=n, through=args[k][1]), deck))
    return {"sdf": (work / "block.sdf").read_text(), "sdf_arcs": arcs,
            "sdc": sdc_t.read_text(), "paths": [r for r, _ in got],
            "decks": {n: d for (n, _), (_, d) in zip(wanted, got)}}


def run_block(kit: Kit, design: Path, top: str, libs: list[Path], netlists: list[Path], vectors: list[str],
              out: Path, temp: float | None = None, command: str = "", timing: bool = True,
              through: list[str] | None = None, slew: float = INPUT_SLEW, load: float = OUTPUT_LOAD,
              jobs: int = 1) -> tuple[list, dict]:
    """The whole flow (module docstring); returns the judged rows (leakage rows, then path
    rows) and the report's data.  `timing` False: leakage alone (libraries without timing)."""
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
    if timing:
        bare = sorted(c for c, cv in cells.items() if not cv.timing)
        if bare:
            raise CrellError(f"cell {bare[0]}: no timing groups in its Liberty: the block's paths cannot be timed "
                             "(--leakage-only checks leakage alone)")
    header = run_header(command, jobs)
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
    # the nets' wires, the same in the leakage deck, OpenSTA's timing and the path replays
    spef = work / "block.spef"
    wire_model = write_spef(kit, mapped, top, lib, cells, spef)
    models = f".lib {kit.full_lib} {lib.process}"
    text, flat = check.deck(mapped, lib, cells, netlists, models, values, spef)
    label = f"block {top} at {lib.operating_conditions}"
    spice_out, _, kept = ngspice_run(text, label)
    runs = check.read(spice_out, values, bits, flat, lib.vdd, f"{label} (deck {kept})")
    rows = check.verdict(mapped, flat, sta, runs, lib.vdd)
    timed = (run_timing(kit, mapped, mapped_v.netlist, top, lib, cells, libs, netlists, list(through or []), slew,
                        load, spef, work / "timing", jobs) if timing else None)
    data = report_data(header, design, top, lib, libs, mapped_v.cells, values, rows, runs)
    data["wire_model"] = wire_model
    if timed:
        data["timing"] = timing_data(timed, slew, load)
        data["ok"] = data["ok"] and all(r.ok for r in timed["paths"])
    # everything into OUT at once: a staging folder, then each file renamed into place
    stage = Path(out) / f".crell-block.{os.getpid()}"
    try:
        shutil.rmtree(stage, ignore_errors=True)
        files = {"mapped.v": mapped_v.netlist.read_text(), "block.sp": text,
                 "block.json": json.dumps(data, indent=1) + "\n", "block.md": report_md(data),
                 **{f"sdc/{k}.sdc": s for k, s in sdcs.items()},
                 **{f"sta/{k}.txt": (work / "sta" / k / "power.txt").read_text() for k in sdcs},
                 "block.spef": spef.read_text(),
                 **({"block.sdf": timed["sdf"], "sdc/timing.sdc": timed["sdc"],
                     **{f"paths/{n}.sp": d for n, d in timed["decks"].items()}} if timed else {})}
        for name, body in files.items():
            atomic_write(stage / name, body)
        for name in files:
            (Path(out) / name).parent.mkdir(parents=True, exist_ok=True)
            os.replace(stage / name, Path(out) / name)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    shutil.rmtree(work, ignore_errors=True)
    return rows + (timed["paths"] if timed else []), data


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


def timing_data(t: dict, slew: float, load: float) -> dict:
    return {"input_slew_s": slew, "output_load_F": load, "sdf_arcs": t["sdf_arcs"],
            "bound": 0.10,
            "paths": [{"name": r.name, "through": r.through, "start": r.start, "end": r.end, "stages": r.stages,
                       "sta_s": _r(r.sta), "spice_s": _r(r.spice), "error": _r(r.error), "ok": r.ok,
                       "sides_set": list(r.sides), "observed": [list(x) for x in r.observed],
                       "stage_delays": [[p, _r(a), _r(b)] for p, a, b in r.stage_delays]} for r in t["paths"]]}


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
    if "timing" in d:
        t = d["timing"]
        lines += ["", "## Timed paths", "",
                  f"Input transition {t['input_slew_s'] * 1e9:g} ns, output load {t['output_load_F'] * 1e15:g} fF; "
                  f"nets from the wire model ({d['wire_model']}); SDF written and read back, {t['sdf_arcs']} arcs "
                  f"annotated, each equal to OpenSTA's own.  Each path written by write_path_spice and replayed in "
                  f"ngspice; bound {t['bound']:.0%} per path.", "",
                  "| path | from | to | stages | OpenSTA (ns) | ngspice (ns) | error | side inputs set | verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for p in t["paths"]:
            lines.append(f"| {p['name']} | {p['start']} | {p['end']} | {p['stages']} | {p['sta_s'] * 1e9:.5g} | "
                         f"{p['spice_s'] * 1e9:.5g} | {p['error']:+.2%} | {', '.join(p['sides_set']) or '-'} | "
                         f"{'within' if p['ok'] else 'MISSED'} |")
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
