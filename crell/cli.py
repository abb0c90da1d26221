"""crell: characterise CMOS cells' leakage per input state and NLDM timing into Liberty.

  crell char NETLIST... --temp 25 [--temp 125] --out DIR [-j N] [--cell NAME|GLOB]... [--kit NAME]
  crell orders NETLIST... --out DIR [--cell NAME|GLOB]... [--kit NAME]
  crell reorder NETLIST... --temp 25 [--temp 125] --out DIR [-j N] [--state-prob FILE] [--max-delay-cost P]
                [--min-saving S] [--kit NAME]
  crell check LIB... --netlist NETLIST... [--temp T] [--points N] [-j N] [--kit NAME]
  crell survey [--netlist FILE] [--report FILE] [--char OUT [-j N]] [--kit NAME]
  crell estimate NETLIST... --tables DIR --temp T [--cell NAME|GLOB]... [--out FILE] [--kit NAME]
  crell block DESIGN.v --top TOP --lib LIB... --netlist NETLIST... --vector NAME=BITS... [--temp T] --out DIR
              [--leakage-only] [--through CELL]... [--input-slew NS] [--output-load PF] [-j N] [--kit NAME]
"""
from __future__ import annotations

import argparse
import os
import shlex
import signal
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from .errors import CrellError, Interrupted
from .kit import DEFAULT_KIT, SUPPORTED, cache_dir
from .pool import interruptible
from .progress import Progress, Steps


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):
        """A bad option is one line, as every other input error (argparse prints the usage too)."""
        self.exit(2, f"{self.prog}: error: {message}\n")


def _whole(what: str, least: str):
    """An argparse type: a whole number of at least 1, else `least` as the error."""
    def parse(text: str) -> int:
        try:
            n = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of {what}") from None
        if n < 1:
            raise argparse.ArgumentTypeError(f"{n}: {least}")
        return n
    return parse


_jobs = _whole("worker processes", "at least 1 worker process")
_points = _whole("points", "at least 1 off-grid point per cell (an empty check is not a pass)")


def _folder(text: str) -> Path:
    if not text.strip():
        raise argparse.ArgumentTypeError("an empty folder name (it would write into the current folder)")
    return Path(text)


def _percent(what: str, lo: float, hi: float):
    """An argparse type: a percent in [lo, hi) (not a number fails), returned as a fraction."""
    def parse(text: str) -> float:
        try:
            v = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a percent") from None
        if not lo <= v < hi:
            raise argparse.ArgumentTypeError(f"{text} %: {what} is from {lo:g} up to {hi:g} %")
        return v / 100
    return parse


def _temp(text: str) -> float:
    from .corner import TEMP_RANGE
    try:
        t = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a temperature in C") from None
    lo, hi = TEMP_RANGE
    if not lo <= t <= hi:       # NaN fails both
        raise argparse.ArgumentTypeError(f"{text} C is outside {lo:g} to {hi:g} C, the temperatures Crell takes "
                                         "(the kit's models state no range; its own Liberty spans -40 to 100 C, "
                                         "and 125 C is Crell's hot corner)")
    return t


def main(argv: list[str] | None = None) -> int:
    ap = _Parser(prog="crell", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    cells = argparse.ArgumentParser(add_help=False)        # what every command reads
    cells.add_argument("netlists", nargs="+", type=Path,
                       help="SPICE or CDL netlists: one cell each (its .subckt named as the file stem) or a whole "
                            "library, as the kit ships them, with --cell")
    cells.add_argument("--cell", action="append", metavar="NAME|GLOB",
                       help="the .subckts to read from the netlists: a name or a glob "
                            "('sky130_fd_sc_hd__nand*'); repeatable (default: each file's stem)")
    cells.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                       help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT}; "
                            f"Crell supports {', '.join(SUPPORTED)})")
    runs = argparse.ArgumentParser(add_help=False)         # what every command that runs ngspice takes
    runs.add_argument("--temp", type=_temp, action="append", help="temperature in C (repeatable; default 25)")
    runs.add_argument("-j", "--jobs", type=_jobs, default=1, help="ngspice worker processes (at least 1)")
    ch = sub.add_parser("char", parents=[cells, runs], help="characterise cells into one Liberty file per cell and "
                        "corner, each checked by crell check before it is released")
    ch.add_argument("--out", type=_folder, required=True, help="output folder: liberty/ (the libraries whose check "
                    "passed), rejected/ (those that missed, each beside its missed entries)")
    od = sub.add_parser("orders", parents=[cells], help="write one netlist per legal stack order of each cell")
    od.add_argument("--out", type=_folder, required=True, help="output folder: one <order>.spice per order")
    ro = sub.add_parser("reorder", parents=[cells, runs], help="which stack order to build: every order "
                        "characterised, ranked by leakage, with its delay cost in OpenSTA")
    ro.add_argument("--out", type=_folder, required=True, help="output folder: orders/, liberty/ (checked), rejected/ "
                    "(missed their check), findings.md/.json, plots")
    ro.add_argument("--state-prob", type=Path, help="input-state probabilities: 'PIN P' (P(PIN = 1)) or "
                                                    "'WHEN P' lines (default: every state equally likely)")
    ro.add_argument("--max-delay-cost", metavar="P", type=_percent("the delay budget", 0, 1000), default=None,
                    help="the delay budget: the largest change, in %%, of any arc's delay on the fixed path "
                         "(driver, cell, next stage) an order to build may have (default 0: no arc slower)")
    ro.add_argument("--min-saving", metavar="S", type=_percent("the saving floor", 0, 100), default=None,
                    help="the saving floor: the least saving, in %% of the reference's mean leakage, worth a "
                         "new order (default 1)")
    ck = sub.add_parser("check", help="every entry of Liberty files (leakage, delay and slew tables, limits, pin "
                        "capacitances, senses, related pins, function, when, sdf_cond) against the check's own direct "
                        "ngspice runs of their transistor netlists",
                        description="Every entry of each Liberty file against the check's own direct ngspice runs of "
                        "its transistor netlist (one line per entry; exit 1 if any misses): leakage_power of each "
                        "when and cell_leakage_power (5 % or 1 pA x VDD; tight 0.5 % or 1e-17 A x VDD); cell_rise, "
                        "cell_fall, rise_transition, fall_transition at off-grid points (5 % or 2 ps); "
                        "max_capacitance (the transition there within max_transition) and max_transition (the kit "
                        "header's); each input pin's capacitance, rise_capacitance and fall_capacitance (the charge "
                        "over a full edge at the tables' middle point, 5 % or 0.01 fF); each timing group's "
                        "timing_sense (the output's measured direction) and related_pin (an input that moves the "
                        "output; tables that fit another input's direct runs, not its own, miss); function (an .op "
                        "truth table, within 2 % of VDD); when (every input state held by exactly one leakage_power "
                        "group; each timing group's when at exactly the side states where the function sensitises "
                        "its related_pin in its timing_sense, required where a pin has two groups) and sdf_cond "
                        "(written exactly where the group's when is, and equal to it); and before those, the values "
                        "of every table, every index: each a finite number, transitions above 0, each row rising "
                        "with load, each value within x2 of its load neighbours' line.")
    ck.add_argument("libs", nargs="+", type=Path, help="Liberty files")
    ck.add_argument("--netlist", nargs="+", type=Path, required=True, help="netlists holding each cell's .subckt")
    ck.add_argument("--temp", type=_temp, help="the temperature every library must state (default: each its own)")
    ck.add_argument("--points", type=_points, default=7, help="off-grid points per cell (default 7)")
    ck.add_argument("-j", "--jobs", type=_jobs, default=1, help="ngspice worker processes (at least 1)")
    ck.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    sv = sub.add_parser("survey", help="every cell of a library's netlist read as crell char reads it: read, or "
                        "refused with its reason (nothing simulated)")
    sv.add_argument("--netlist", type=Path, help="the library's netlist (default: the kit's sky130_fd_sc_hd SPICE)")
    sv.add_argument("--report", type=Path, help="write the counts by stages and by reason here (Markdown)")
    sv.add_argument("--char", type=Path, metavar="OUT", help="also characterise every read single-stage cell at "
                    "tt 25 C into OUT (one Liberty per cell), run crell check on them and set them beside the kit's "
                    "Liberty; OUT/passing.txt lists the cells that pass")
    sv.add_argument("-j", "--jobs", type=_jobs, default=None, help="ngspice worker processes for --char (at least 1)")
    sv.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    bl = sub.add_parser("block", help="a mapped block's standby leakage per vector and per instance: OpenSTA "
                        "from the Liberty against the whole block's transistors in ngspice",
                        description="Map DESIGN onto the Liberty (Yosys synth, abc -liberty; sequential cells are "
                        "refused), prove the mapping equivalent to the RTL, then per standby vector: OpenSTA's "
                        "report_power under set_case_analysis on every primary input, against one ngspice .op of "
                        "the block flattened to transistors (each instance's leakage read on its own supply pins). "
                        "Gates: each vector's total within 10 %% (statement of work), each instance within 2 %% "
                        "or 1e-15 W, every net within 2 %% of VDD of a rail; exit 1 if any misses.")
    bl.add_argument("design", type=Path, help="the RTL (Verilog)")
    bl.add_argument("--top", required=True, help="the top module")
    bl.add_argument("--lib", nargs="+", type=Path, required=True, help="Liberty files, all at one corner")
    bl.add_argument("--netlist", nargs="+", type=Path, required=True,
                    help="netlists holding each mapped cell's .subckt")
    bl.add_argument("--vector", action="append", required=True, metavar="NAME=BITS",
                    help="a standby vector (repeatable): NAME=BITS, every primary input bit in port order, each "
                         "bus from its left index (Verilog's {a, b, ...}), or NAME=PORT:BITS,PORT:BITS,...")
    bl.add_argument("--temp", type=_temp, help="the temperature the libraries must state (default: theirs)")
    bl.add_argument("--leakage-only", action="store_true",
                    help="leakage alone (libraries without timing groups): no SDF and no timed paths")
    bl.add_argument("--through", action="append", metavar="CELL",
                    help="time the block's worst path and one through each of these cells (repeatable; default: "
                         "one through each cell the mapping uses)")
    bl.add_argument("--input-slew", type=float, default=0.1, metavar="NS",
                    help="the primary inputs' transition, ns (default 0.1)")
    bl.add_argument("--output-load", type=float, default=0.005, metavar="PF",
                    help="each output port's load, pF (default 0.005)")
    bl.add_argument("-j", "--jobs", type=_jobs, default=1, help="ngspice worker processes for the path replays")
    bl.add_argument("--out", type=_folder, required=True, help="output folder: mapped.v, sdc/, sta/, block.sp, "
                                                           "block.md, block.json")
    bl.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    es = sub.add_parser("estimate", parents=[cells], help="leakage per input state from per-device tables, the "
                        "estimator of 'Total leakage analysis with gate tunnelling' (Sec. 2) and the kit terms it "
                        "leaves out (no ngspice run)")
    es.add_argument("--tables", type=Path, required=True, metavar="DIR",
                    help="folder of the device tables, <model>__l<l>__<corner>.json (python -m crell.benches.stack_tables)")
    es.add_argument("--temp", type=_temp, required=True, metavar="T", help="temperature in C: the corner of the tables")
    es.add_argument("--out", type=Path, metavar="FILE", help="also write the estimates here (JSON)")
    args = ap.parse_args(argv)
    args.command = shlex.join(["crell", *(sys.argv[1:] if argv is None else argv)])   # the findings' run header
    old = {s: signal.getsignal(s) for s in (signal.SIGTERM, signal.SIGHUP)}
    interruptible()
    try:
        if args.cmd != "survey" or args.char:
            require_tools(args.cmd)
        return {"char": _char, "orders": _orders, "reorder": _reorder, "check": _check, "survey": _survey,
                "block": _block, "estimate": _estimate}[args.cmd](args)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1
    except OSError as e:                # a full disk, a file that went away: one line naming it
        where = e.filename or "a file"
        print(f"crell: error: {where}: {e.strerror or e}" + (" (the disk is full)" if e.errno == 28 else ""),
              file=sys.stderr)
        return 1
    except BrokenProcessPool:           # a worker killed from outside (a signal to it, the OOM killer)
        print(f"crell: error: a worker process ended abruptly (killed by a signal or for want of memory): "
              f"every ngspice deck that finished is kept in the cache ({cache_dir()}) and the same command run "
              f"again reuses it; no output file is left half-written", file=sys.stderr)
        return 1
    except KeyboardInterrupt as e:      # Ctrl-C, or SIGTERM (crell.pool.Interrupted)
        name = e.args[0] if isinstance(e, Interrupted) and e.args else "SIGINT"
        print(f"{chr(10) if sys.stderr.isatty() else ''}crell: error: interrupted by {name}: every ngspice deck that finished is kept in the cache "
              f"({cache_dir()}) and the same command run again reuses it; no output file is left half-written",
              file=sys.stderr)
        return 128 + getattr(signal, name if name.startswith("SIG") else "SIGINT", signal.SIGINT)
    finally:
        for s, h in old.items():
            signal.signal(s, h)


def _survey(args) -> int:
    from .kit import find_kit
    from .survey import main_survey
    if args.jobs is not None and args.char is None:
        raise CrellError("-j is for --char: the survey alone runs nothing")
    if args.report is not None:
        writable(Path(args.report).parent)
    if args.char is not None:
        writable(args.char)
    return main_survey(find_kit(args.kit), args.netlist, args.report, shlex.split(args.command)[2:], args.char,
                       args.jobs or 1)


def _temps(args) -> list[float]:
    """The temperatures asked for; two that are equal, or that name one corner (names round to
    whole degrees: 25 and 25.4 are both tt_025C_1v80), are refused before any run."""
    from .corner import Corner
    temps = args.temp or [25.0]
    twice = sorted({t for t in temps if temps.count(t) > 1})
    if twice:
        raise CrellError(f"--temp {twice[0]:g} is given twice")
    seen: dict[str, float] = {}
    for t in temps:
        name = Corner("tt", 1.8, t).name
        if name in seen:
            raise CrellError(f"--temp {seen[name]:g} and --temp {t:g} both name the corner {name} (corner names "
                             "round to whole degrees): one library would hold the other's values")
        seen[name] = t
    return temps


def _read_cells(args, kit) -> list:
    """The cells --cell picks from the netlists (crell.netlist.parse.select), each file read once."""
    from .netlist.parse import read_cells, select
    pairs = select(args.netlists, args.cell)
    known = kit.devices()
    by_file: dict[Path, list[str]] = {}
    for path, name in pairs:
        by_file.setdefault(path, []).append(name)
    got = {(p, c.name): c for p, names in by_file.items() for c in read_cells(p, names, known)}
    from .kit import check_sizes
    check_sizes(kit, got.values())          # every size inside its model's bins, before any run
    return [got[pair] for pair in pairs]


def _char(args) -> int:
    from .benches.ngspice import RunStats
    from .char import characterise_corners, write_cell_libraries
    from .checks.check import check
    from .corner import Corner
    from .kit import find_kit
    from .orders.rank import stated_points
    from .release import UNCHECKED, release
    temps = _temps(args)
    kit = find_kit(args.kit)
    cells = _read_cells(args, kit)
    writable(args.out)
    stats, t0 = RunStats(), time.monotonic()
    corners = [Corner("tt", 1.8, t) for t in temps]
    steps = Steps()
    got = characterise_corners(kit, cells, corners, args.jobs, stats=stats, progress=Progress())
    steps(f"{len(cells)} cells characterised at {len(corners)} corner(s)")
    rows = []
    for corner in corners:
        libs = write_cell_libraries(kit, got[corner], corner, args.out / UNCHECKED)
        rows += check(libs, list(dict.fromkeys(c.path for c in cells)), kit, list(stated_points().values()),
                      corner.temp, args.jobs)
    steps(f"Liberty checked (crell check, at the points crell reorder states its delay cost): {len(rows)} entries")
    libraries = release(args.out, rows)
    for p in libraries["written"]:
        print(args.out / p)
    print(f"crell: {len(cells)} cells x {len(temps)} corners: {stats.decks} ngspice decks run, "
          f"{stats.cached} from the cache, ngspice CPU {stats.cpu:.1f} s, wall {time.monotonic() - t0:.1f} s",
          file=sys.stderr)
    for r in libraries["rejected"]:
        print(f"crell: {args.out / r['library']}: {r['misses']} entries missed their check (not in "
              f"{args.out / 'liberty'}); the worst: {r['worst']}", file=sys.stderr)
    return 1 if libraries["rejected"] else 0


def _orders(args) -> int:
    from .kit import find_kit
    from .orders.write import write_orders
    cells = _read_cells(args, find_kit(args.kit))
    writable(args.out)
    written = write_orders(cells, args.out)
    for o, _ in written:
        print(o.summary())
    print(f"crell: {len(written)} orders of {len(cells)} cells written to {args.out}", file=sys.stderr)
    return 0


def _reorder(args) -> int:
    from .benches.ngspice import RunStats
    from .kit import find_kit
    from .reorder import reorder, write_groups
    from .reports.findings import pct
    from .states.prob import read_state_prob, uniform
    temps = _temps(args)
    kit = find_kit(args.kit)
    state_prob = read_state_prob(args.state_prob) if args.state_prob else uniform()
    refs = _read_cells(args, kit)
    for r in refs:                      # every probability is there before any ngspice run
        state_prob.weights(r.inputs, r.name)
    writable(args.out)
    from .orders.rank import PATH_INVERTER
    for r in refs:                      # nothing written yet: a name the fixed path uses is refused here
        if r.name == PATH_INVERTER:
            raise CrellError(f"{r.path}:{r.line}: cell {r.name}: the name of the fixed path's driver and next "
                             "stage (Crell's own inverter, characterised beside the orders); rename the cell")
    stats, t0 = RunStats(), time.monotonic()
    groups = write_groups(refs, args.out)
    n = sum(len(g.orders) for g in groups)
    print(f"crell: {n} orders of {len(refs)} cells written to {args.out / 'orders'}", file=sys.stderr)
    budget = {k: v for k, v in (("max_delay_cost", args.max_delay_cost), ("min_saving", args.min_saving))
              if v is not None}
    found = reorder(kit, groups, temps, args.out, args.jobs, state_prob, stats, Progress(), command=args.command,
                    **budget)
    for e in found["cells"]:
        for corner, c in e["corners"].items():
            sr = c["saving_vs_reference"]
            print(f"{e['reference']} {corner}: build {c['build']}"
                  + (f" (keep the reference: {c['reason']})" if c["reason"] else
                     f", saving {pct(sr['fraction'], '')} against the reference, path cost "
                     f"{pct(c['path_cost']['fraction'])}"))
        if len(e["corners"]) > 1:
            a = e["at_every_corner"]
            print(f"{e['reference']} at every corner: build {a['build']}"
                  + ("" if not a["reasons"] else " (keep the reference: "
                     + "; ".join(f"{k}: {v}" for k, v in a["reasons"].items()) + ")"))
    print(f"crell: findings in {args.out / 'findings.md'}; {stats.decks} ngspice decks run, {stats.cached} from "
          f"the cache, ngspice CPU {stats.cpu:.1f} s, wall {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return 0


def _check(args) -> int:
    from .checks.check import check, figures
    from .kit import find_kit
    kit = find_kit(args.kit)
    for p in [*args.libs, *args.netlist]:
        if not p.is_file():
            raise CrellError(f"{p}: {'no such file' if not p.exists() else 'not a file'}")
    rows = check(args.libs, args.netlist, kit, args.points, args.temp, args.jobs)
    for r in rows:
        print(r.line())
    for line in figures(rows):
        print(f"FIGURE check {line}")
    bad = [r for r in rows if not r.ok]
    print(f"crell: {len(rows) - len(bad)} of {len(rows)} entries within their bounds"
          + (f"; {len(bad)} missed, the first: {bad[0].line()}" if bad else ""), file=sys.stderr)
    return 1 if bad else 0


def _block(args) -> int:
    from .block import run_block
    from .kit import find_kit
    kit = find_kit(args.kit)
    writable(args.out)
    for what, v in (("--input-slew", args.input_slew), ("--output-load", args.output_load)):
        if not 0 < v < 1e3:         # NaN fails too
            raise CrellError(f"{what} {v:g}: not a positive number below 1000")
    rows, data = run_block(kit, args.design, args.top, args.lib, args.netlist, args.vector, args.out, args.temp,
                           args.command, timing=not args.leakage_only, through=args.through,
                           slew=args.input_slew * 1e-9, load=args.output_load * 1e-12, jobs=args.jobs)
    for r in rows:
        if getattr(r, "what", "path") != "instance" or not r.ok:
            print(r.line())
    bad = [r for r in rows if not r.ok]
    n_inst = sum(getattr(r, "what", "") == "instance" for r in rows)
    print(f"crell: {data['top']} at {data['corner']}: {len(data['vectors'])} vectors, {n_inst} instance readings; "
          + (f"{len(bad)} missed, the first: {bad[0].line()}" if bad else
             "every total, instance, net" + ("" if args.leakage_only else " and path") + " within its gate")
          + f"; report in {args.out / 'block.md'}", file=sys.stderr)
    return 1 if bad else 0


def _estimate(args) -> int:
    import json
    from .corner import Corner
    from .estimate import estimate, read_tables
    from .kit import atomic_write, find_kit
    from .states.states import when
    corner = Corner("tt", 1.8, args.temp)
    cells = _read_cells(args, find_kit(args.kit))
    tables = read_tables(args.tables, corner)
    if args.out is not None:
        if args.out.is_dir():
            raise CrellError(f"{args.out}: --out names a folder, not a file")
        writable(args.out.parent)
    got = {c.name: estimate(c, tables, corner.vdd) for c in cells}      # every error before any output
    data = {"corner": corner.name, "vdd_V": corner.vdd, "tables": str(args.tables), "cells": {}}
    for c in cells:
        states = data["cells"].setdefault(c.name, {"netlist": str(c.path), "inputs": c.inputs, "states": {}})["states"]
        for state, e in got[c.name].items():
            print(f"{c.name} {corner.name} {state} {when(c.inputs, state)}: paper {e.paper_W:.4g} W, "
                  f"extended {e.extended_W:.4g} W")
            states[state] = {"when": when(c.inputs, state), **e.to_dict()}
    if args.out is not None:
        atomic_write(args.out, json.dumps(data, indent=1) + "\n")
        print(f"crell: estimates of {len(cells)} cells written to {args.out}", file=sys.stderr)
    return 0


TOOLS = {"char": ("ngspice",), "reorder": ("ngspice", "sta"), "check": ("ngspice",), "block": ("ngspice", "sta", "yosys"),
         "survey": ("ngspice",)}      # what each command runs (survey: with --char)


def require_tools(cmd: str) -> None:
    """Every tool the command runs is on PATH, found before any run (not after an hour of
    characterisation): else one line naming the tools missing."""
    import shutil
    missing = [t for t in TOOLS.get(cmd, ()) if shutil.which(t) is None]
    if missing:
        raise CrellError(f"{', '.join(missing)}: not on PATH ({'they are' if len(missing) > 1 else 'it is'} run by "
                         f"crell {cmd}; nothing was run)")


def writable(folder: Path) -> None:
    """A one-line error now, not after an hour of ngspice, if the output folder cannot be
    made or written.  Asking the OS (os.access) is not proof: as root it passes a folder in
    /proc where no file can be made.  So the folder is made and a probe file created in it;
    then exactly what was made here is removed, so a later input error leaves nothing behind."""
    folder = Path(folder)
    if folder.is_symlink() and not folder.exists():
        raise CrellError(f"{folder}: the output folder is a symbolic link that leads nowhere (a loop or a missing "
                         "target)")
    if folder.exists() and not folder.is_dir():
        raise CrellError(f"{folder}: the output folder names a file that is not a folder")
    missing, base = [], folder
    while not base.exists() and not base.is_symlink():     # the nearest folder that exists: the output is made in it
        missing.append(base)
        base = base.parent
    if not base.is_dir():
        raise CrellError(f"{folder}: cannot write the output folder ({base} is a file, not a folder)")
    made: list[Path] = []
    try:
        for d in reversed(missing):
            try:
                d.mkdir()
            except OSError as e:
                raise CrellError(f"{folder}: cannot write the output folder (making {d}: {e.strerror})") from None
            made.append(d)
        probe = folder / f".crell_probe.{os.getpid()}.tmp"
        try:
            os.close(os.open(probe, os.O_WRONLY | os.O_CREAT | os.O_EXCL))
        except OSError as e:
            raise CrellError(f"{folder}: cannot write the output folder (a file in it: {e.strerror})") from None
        probe.unlink()
    finally:
        for d in reversed(made):
            try:
                d.rmdir()
            except OSError:
                pass        # no longer empty: something else wrote there meanwhile; it stays


if __name__ == "__main__":
    sys.exit(main())
