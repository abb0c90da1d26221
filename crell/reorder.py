"""`crell reorder`: which stack order to build, from measurement on every order.

For each cell the user gives (the reference order): write every legal stack order (`crell
orders`), characterise them all at every corner (leakage in every input state, NLDM for
every arc: crell.char, one pool over every deck; with them Crell's own inverter, the fixed
path's driver and next stage), write their Liberty, ask OpenSTA for every arc's delay at the
stated points (report_dcalc, crell/sta/dcalc.tcl) and on the fixed path (crell/sta/path.tcl),
rank the orders within the delay budget and above the saving floor (crell.orders.rank), check the numbers the ranking rests on against direct
runs (crell.checks, on the kit's FET model files), explain them (why an order leaks less: every device's
steady state from the device bench, the rules of 'Transistor and pin reordering' (Sec. 4) and
the kit's own scored against every order, the switch-over count n measured on the kit:
crell.orders.score, crell.benches.switchover), and write the findings (crell.reports.findings).

OUT/orders/<order>.spice     every order's netlist
OUT/path/crell_inv.spice     the fixed path's inverter (crell.netlist.cases)
OUT/liberty/<order>__<corner>.lib (and crell_inv's)
OUT/findings.json (with the run header: the command, Crell's commit, the date, the cores),
OUT/findings_full.md (per state), OUT/findings.md (short), OUT/*.png

Every deck is cached (crell.benches.ngspice), so a second run with nothing changed runs no
ngspice and only reads, ranks and writes.
"""
from __future__ import annotations

import math
import shlex
from dataclasses import dataclass
from pathlib import Path

from .benches import switchover
from .benches.devices import measure_devices_run
from .benches.leakage import sides_abs
from .benches.ngspice import RunStats, pool_map
from .char import characterise_corners, load_cells, models_line, write_cell_libraries
from .checks.check import check
from .release import UNCHECKED, release
from .checks.path import liberty_arcs, path_part, path_parts, path_rows, path_truth, worst
from .corner import Corner
from .errors import CrellError
from .kit import DEFAULT_KIT, Kit, atomic_write
from .liberty.header import kit_header, units
from .netlist.cases import netlist as cases_netlist
from .netlist.parse import Cell
from .orders import score
from .orders.rank import (MAX_DELAY_COST, MIN_SAVING, PATH_INVERTER, OrderResult, Ranking, across_corners, arc_key,
                          path_point, stated_points)
from .orders.write import write_orders
from .progress import Steps
from .sta.driver import dcalc, path_delays
from .states.prob import StateProb, uniform


@dataclass
class Group:
    """One reference cell and its orders: (name, netlist path, is the reference)."""
    ref: Cell
    orders: list[tuple[str, Path, bool]]


def write_groups(refs: list[Cell], out: Path) -> list[Group]:
    """Every order of every reference cell, written into OUT/orders."""
    written = write_orders(refs, Path(out) / "orders")
    return [Group(r, [(o.name, p, o.reference) for o, p in written if o.cell is r]) for r in refs]


def reorder(kit: Kit, groups: list[Group], temps: list[float], out: Path, jobs: int = 1,
            state_prob: StateProb | None = None, stats: RunStats | None = None, progress=None,
            say=None, command: str | None = None, max_delay_cost: float = MAX_DELAY_COST,
            min_saving: float = MIN_SAVING) -> dict:
    """Characterise, rank, check and report; returns the findings (as written to findings.json).
    `say(text)` reports each step (default: a line on stderr with the step's time, crell.progress);
    `command` is the command line the findings' run header names (default: the `crell reorder`
    command written from the arguments); `max_delay_cost` and `min_saving` (fractions) the
    delay budget and the saving floor (crell.orders.rank)."""
    from .reports.findings import run_header, write_findings
    out = Path(out)
    run = run_header(command or command_line(kit, groups, temps, out, jobs, state_prob, max_delay_cost, min_saving),
                     jobs)
    run["budget"] = budget_text(max_delay_cost, min_saving)
    state_prob = state_prob or uniform()
    stats = stats if stats is not None else RunStats()
    corners = [Corner("tt", 1.8, t) for t in temps]
    paths = [p for g in groups for _, p, _ in g.orders]
    inverter = Path(out) / "path" / f"{PATH_INVERTER}.spice"     # the fixed path's driver and next stage
    atomic_write(inverter, cases_netlist(PATH_INVERTER))
    cells = load_cells(kit, paths + [inverter])
    by_name = {c.name: c for c in cells}
    for g in groups:
        for name, p, _ in g.orders:
            if name not in by_name:
                raise CrellError(f"{p}: holds no .subckt {name}")
    weights = {g.ref.name: state_prob.weights(g.ref.inputs, g.ref.name) for g in groups}
    say = say or Steps()
    group_of = {name: g.ref.name for g in groups for name, _, _ in g.orders}     # one load axis per function
    got = characterise_corners(kit, cells, corners, jobs, stats=stats, progress=progress,
                               axis_group=lambda c: group_of.get(c.name, c.name))
    say(f"{len(paths)} orders and the path's inverter characterised at {len(corners)} corner(s)")
    points = stated_points()
    path_slew, path_load = path_point()
    u = units(kit_header(kit.cell_liberty))
    rankings: dict[tuple[str, str], Ranking] = {}
    checks: list = []           # (corner, crell.checks.check.Row)
    written: dict[tuple[str, str], Path] = {}       # (cell, corner name) -> its library, not yet released
    for corner in corners:
        libs = write_cell_libraries(kit, got[corner], corner, out / UNCHECKED)     # released after the check
        written.update({(r.cell.name, corner.name): p for r, p in zip(got[corner], libs)})
        # OpenSTA's delay at the stated points, every arc of every order
        queries = [(c, pin, s / u["time"], l / u["capacitance"]) for c in cells for pin in c.inputs
                   for s, l in points.values()]
        sta = iter(dcalc(libs, queries, out / "sta" / corner.name))
        say(f"Liberty written and OpenSTA report_dcalc at {corner.name}: {len(queries)} (pin, point) queries")
        delays: dict[str, dict[str, dict[str, float]]] = {c.name: {p: {} for p in points} for c in cells}
        for c in cells:
            for pin in c.inputs:
                for p in points:
                    for (sense, table), v in next(sta).items():
                        if table.startswith("cell_"):
                            delays[c.name][p][arc_key(pin, sense, table)] = v * u["time"]
        # every arc's delay on the fixed path: driver, the cell, the next stage
        cases = [(c, pin) for g in groups for name, _, _ in g.orders for c in [by_name[name]] for pin in c.inputs]
        on_path = path_delays(libs, cases, path_slew / u["time"], path_load / u["capacitance"],
                              out / "sta" / corner.name / "path")
        path: dict[str, dict[str, float]] = {name: {} for g in groups for name, _, _ in g.orders}
        for (c, pin), got_path in zip(cases, on_path):
            for (sense, table), d in got_path.items():
                path[c.name][arc_key(pin, sense, table)] = d.total * u["time"]
        say(f"OpenSTA on the fixed path at {corner.name}: {len(cases)} (order, pin) paths")
        leak = {r.cell.name: r.leakage for r in got[corner]}
        for g in groups:
            orders = [OrderResult(name, str(p), is_ref, leak[name], delays[name], path[name])
                      for name, p, is_ref in g.orders]
            rankings[(g.ref.name, corner.name)] = Ranking(g.ref.name, orders, weights[g.ref.name], max_delay_cost,
                                                          min_saving)
        # every entry of every order against crell check's own direct runs (the kit's FET model files), its
        # delay and slew at the points the delay cost is stated at
        rows = check(libs, paths + [inverter], kit, list(points.values()), corner.temp, jobs)
        checks += [(corner, r) for r in rows]
        say(f"checked at {corner.name} (crell check): {len(rows)} entries against direct ngspice runs on the kit's FET model files")
    path_checks = check_paths(kit, groups, corners, rankings, inverter, (path_slew, path_load), jobs, written)
    say(f"the fixed path checked (crell.checks.path): {len(path_checks)} path delays of the reference, the order to "
        "build and the best at any cost against direct ngspice runs on the kit's FET model files")
    why = explain(kit, groups, by_name, corners, rankings, jobs)
    say("explained: every device's steady state in every state of every order, the rules scored and n measured")
    history = {(r.cell.name, corner.name): r.arcs for corner in corners for r in got[corner]}
    every = {g.ref.name: across_corners({c.name: rankings[(g.ref.name, c.name)] for c in corners}) for g in groups}
    libraries = release(out, [r for _, r in checks] + list(path_checks))
    say(f"Liberty released: {len(libraries['written'])} into {out / 'liberty'}, {len(libraries['rejected'])} "
        f"into {out / 'rejected'}")
    findings = write_findings(out, groups, corners, rankings, checks, points, state_prob, why, history, run, every,
                              {"input_slew": path_slew, "load": path_load, "inverter": PATH_INVERTER}, path_checks,
                              libraries)
    say("findings and plots written")
    bad = [r.line() for _, r in checks if not r.ok] + [r.line() for r in path_checks if not r.ok]
    if bad:
        raise CrellError(f"{len(bad)} value(s) outside their check bound, {len(libraries['rejected'])} libraries in "
                         f"{out / 'rejected'} (findings written to {out}): " + "; ".join(bad[:5]))
    return findings


def budget_text(max_delay_cost: float, min_saving: float) -> str:
    """The delay budget and saving floor as the run header states them."""
    return (f"delay budget {100 * max_delay_cost:g} % on the fixed path, saving floor {100 * min_saving:g} % "
            "of the reference's mean leakage")


def command_line(kit: Kit, groups: list[Group], temps: list[float], out: Path, jobs: int,
                 state_prob: StateProb | None, max_delay_cost: float = MAX_DELAY_COST,
                 min_saving: float = MIN_SAVING) -> str:
    """The `crell reorder` command these arguments stand for (the findings' run header when
    `reorder` is called from Python; the CLI passes its own command line)."""
    words = ["crell", "reorder", *(str(g.ref.path) for g in groups), *sum((["--temp", f"{t:g}"] for t in temps), []),
             "--out", str(out), "-j", str(jobs)]
    if state_prob is not None and state_prob.path:
        words += ["--state-prob", str(state_prob.path)]
    if max_delay_cost != MAX_DELAY_COST:
        words += ["--max-delay-cost", f"{100 * max_delay_cost:g}"]
    if min_saving != MIN_SAVING:
        words += ["--min-saving", f"{100 * min_saving:g}"]
    if kit.name != DEFAULT_KIT:
        words += ["--kit", kit.name]
    return shlex.join(words)


def _path_truth(task):
    """Pool job: one order's output level in every state at one corner (crell.checks.path)."""
    return path_truth(*task)


def _direct_path(task):
    """Pool job: one deck of one order's path check at one corner (crell.checks.path)."""
    return path_part(*task)


def check_paths(kit: Kit, groups: list[Group], corners: list[Corner], rankings: dict, inverter: Path,
                point: tuple[float, float], jobs: int, libs: dict[tuple[str, str], Path]) -> list:
    """OpenSTA's path delays of the orders the costs compare (the reference, the order to build,
    the best at any cost) against the check's own direct ngspice runs of the same path:
    crell.checks.path rows, one per arc of the order's Liberty under check (`libs`: (cell,
    corner name) -> its file; crell.checks.path.liberty_arcs), an arc the ranking has no path
    delay for a miss; each order's decks (crell.checks.path.parts) share the pool."""
    keys = []
    for c in corners:
        for g in groups:
            rk = rankings[(g.ref.name, c.name)]
            for name in dict.fromkeys([rk.ref.name, rk.build.name, rk.best_any.name]):
                o = rk.by_name[name]
                keys.append((o, c, liberty_arcs(libs[(o.name, c.name)], o.name)))
    truths = pool_map(_path_truth, [(kit, Path(o.netlist), o.name, inverter, c.temp, arcs) for o, c, arcs in keys],
                      jobs)
    tasks, owner = [], []
    for i, ((o, c, arcs), truth) in enumerate(zip(keys, truths)):
        for part in range(path_parts(kit, Path(o.netlist), o.name, inverter, arcs, truth)):
            tasks.append((kit, Path(o.netlist), o.name, inverter, c.temp, arcs, *point, truth, part))
            owner.append(i)
    order = sorted(range(len(tasks)), key=lambda i: -len(tasks[i][5]))       # the most arcs first
    edges = [[] for _ in keys]
    for i, got in zip(order, pool_map(_direct_path, [tasks[i] for i in order], jobs)):
        edges[owner[i]] += got
    got = {i: worst(edges[i], arcs, f"cell {o.name} path at {c.temp:g} C") for i, (o, c, arcs) in enumerate(keys)}
    rows = []
    for i, (o, c, _) in enumerate(keys):
        rows += path_rows(o.paths, got[i], o.name, c.name)
    return rows


SAME_OP = 1e-4      # the device bench's supply current against the leakage bench's (the same .op)


def same_op(order: Cell, corner: Corner, leakage: dict[str, float], ops: dict) -> None:
    """The device bench's supply power in every state of `order` (`ops`: state -> its
    crell.benches.devices.StateOp) against the leakage bench's (`leakage`, W): within SAME_OP
    of the latter or the leakage bench's floor for the order's device fingers,
    sides_abs(order) x VDD, else an error naming the state.  A value that is not a number fails."""
    floor = sides_abs(order) * corner.vdd
    for st, w in leakage.items():
        op = ops[st]
        p = -corner.vdd * (op.rails["VVPWR"] + op.rails["VVPB"])
        # an infinite leakage would make the limit infinite: only a finite value is compared
        if not (math.isfinite(w) and abs(p - w) <= max(SAME_OP * abs(w), floor)):
            raise CrellError(f"{order.name} state {st} at {corner.name}: the device bench draws {p:.6g} W, the "
                             f"leakage bench {w:.6g} W: not the same operating point")


def _devices(task):
    """Pool job: one order's device operating points in every state at one corner."""
    cell, corner, models = task
    return measure_devices_run(cell, corner, models)[0]


def explain(kit: Kit, groups: list[Group], cells: dict[str, Cell], corners: list[Corner],
            rankings: dict[tuple[str, str], Ranking], jobs: int) -> dict:
    """Why the orders leak as measured: the device bench on every order at every corner, the
    switch-over count n on the kit (and on the what-if models), the rules scored per state
    and per cell (crell.orders.score), and the kit's rule formed where the training
    functions are among the cells."""
    tasks = [(cells[name], c, models_line(kit, [cells[name]])) for c in corners for g in groups for name, _, _ in g.orders]
    ops = {(t[0].name, t[1].name): got for t, got in zip(tasks, pool_map(_devices, tasks, jobs))}
    for c in corners:       # the classified .op is the one whose leakage was ranked
        for g in groups:
            for o in rankings[(g.ref.name, c.name)].orders:
                same_op(cells[o.name], c, o.leakage, ops[(o.name, c.name)])
    devices = sorted({d.model for g in groups for d in g.ref.devices} & set(switchover.DEVICES))
    sw = switchover.measure_switchover(kit, devices=devices, temps=[c.temp for c in corners], jobs=jobs)
    params = {d: switchover.gate_tunnelling_params(kit, d) for d in devices}
    out = {"switchover": sw, "gate_tunnelling": params, "corners": {}}
    for c in corners:
        n_kit = {s.device: s.n for s in sw if s.temp == c.temp and s.model_set == "kit"}
        n_total = {s.device: s.n_total for s in sw if s.temp == c.temp and s.model_set == "kit"}
        rules = score.paper_rules(n_kit, n_total) + [score.kit_rule(score.frozen_kit_rule(c.temp), n_total)]
        cases = []
        for g in groups:
            rk = rankings[(g.ref.name, c.name)]
            orders = [score.OrderStates(cells[o.name], o.reference, o.leakage, ops[(o.name, c.name)]) for o in rk.orders]
            cases.append((score.function_of(g.ref), orders, g.ref.name))
        formed = score.form_kit_rule(cases, c.vdd, n_total)
        out["corners"][c.name] = {
            "rules": rules, "n_kit": n_kit, "n_total": n_total, "formed": formed, "frozen": score.frozen_kit_rule(c.temp),
            "cells": {ref: score.score_cell(rules, orders, rankings[(ref, c.name)], c.vdd) for _, orders, ref in cases}}
    return out
