"""`crell reorder`: which stack order to build, from measurement on every order.

For each cell the user gives (the reference order): write every legal stack order (`crell
orders`), characterise them all at every corner (leakage in every input state, NLDM for
every arc: crell.char, one pool over every deck), write their Liberty, ask OpenSTA for
every arc's delay at the stated points (report_dcalc, crell/sta/dcalc.tcl), rank the
orders (crell.orders.rank), prove the numbers the ranking rests on against direct
full-library runs (crell.checks), and write the findings (crell.reports.findings).

OUT/orders/<order>.spice     every order's netlist
OUT/liberty/<order>__<corner>.lib
OUT/findings.json, OUT/findings.md, OUT/*.png

Every deck is cached (crell.benches.ngspice), so a second run with nothing changed runs no
ngspice and only reads, ranks and writes.
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .benches.ngspice import RunStats
from .char import characterise_corners, load_cells, write_cell_libraries
from .checks.leakage import check_leakage
from .checks.timing import check_timing
from .corner import Corner
from .errors import CrellError
from .kit import Kit
from .liberty.header import kit_header, units
from .netlist.parse import Cell
from .orders.rank import OrderResult, Ranking, arc_key, stated_points
from .orders.write import write_orders
from .sta.driver import dcalc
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
            say=lambda text: print(text, file=sys.stderr, flush=True)) -> dict:
    """Characterise, rank, check and report; returns the findings (as written to findings.json)."""
    from .reports.findings import write_findings
    out = Path(out)
    state_prob = state_prob or uniform()
    stats = stats if stats is not None else RunStats()
    corners = [Corner("tt", 1.8, t) for t in temps]
    paths = [p for g in groups for _, p, _ in g.orders]
    cells = load_cells(kit, paths)
    by_name = {c.name: c for c in cells}
    for g in groups:
        for name, p, _ in g.orders:
            if name not in by_name:
                raise CrellError(f"{p}: holds no .subckt {name}")
    weights = {g.ref.name: state_prob.weights(g.ref.inputs, g.ref.name) for g in groups}
    t0 = time.monotonic()
    lap = lambda: f"{time.monotonic() - t0:.1f} s"
    got = characterise_corners(kit, cells, corners, jobs, stats=stats, progress=progress)
    say(f"crell: {len(cells)} orders characterised at {len(corners)} corner(s), {lap()}")
    points = stated_points()
    u = units(kit_header(kit.cell_liberty))
    rankings: dict[tuple[str, str], Ranking] = {}
    checks = {"leakage": [], "delay": []}
    for corner in corners:
        libs = write_cell_libraries(kit, got[corner], corner, out / "liberty")
        # OpenSTA's delay at the stated points, every arc of every order
        queries = [(c, pin, s / u["time"], l / u["capacitance"]) for c in cells for pin in c.inputs
                   for s, l in points.values()]
        sta = iter(dcalc(libs, queries, out / "sta" / corner.name))
        say(f"crell: OpenSTA report_dcalc at {corner.name}: {len(queries)} (pin, point) queries, {lap()}")
        delays: dict[str, dict[str, dict[str, float]]] = {c.name: {p: {} for p in points} for c in cells}
        for c in cells:
            for pin in c.inputs:
                for p in points:
                    for (sense, table), v in next(sta).items():
                        if table.startswith("cell_"):
                            delays[c.name][p][arc_key(pin, sense, table)] = v * u["time"]
        leak = {r.cell.name: r.leakage for r in got[corner]}
        for g in groups:
            orders = [OrderResult(name, str(p), is_ref, leak[name], delays[name]) for name, p, is_ref in g.orders]
            rankings[(g.ref.name, corner.name)] = Ranking(g.ref.name, orders, weights[g.ref.name])
        # the numbers the ranking rests on, against direct full-library runs
        checks["leakage"] += [(corner, r) for r in check_leakage(kit, by_name, libs, corner, jobs)]
        grid = lambda i1, i2: [(s / u["time"], l / u["capacitance"]) for s, l in points.values()]
        checks["delay"] += [(corner, r) for r in check_timing(kit, by_name, libs, corner, out / "check" / corner.name,
                                                              grid=grid, jobs=jobs)]
        say(f"crell: checked at {corner.name}: every state's leakage and every arc at the stated points against "
            f"direct full-library ngspice runs, {lap()}")
    findings = write_findings(out, groups, corners, rankings, checks, points, state_prob)
    say(f"crell: findings and plots written, {lap()}")
    bad = [f"{r.cell} state {r.state} at {c.name}: Liberty {r.liberty:.6g} W, direct {r.direct:.6g} W"
           for c, r in checks["leakage"] if not r.ok]
    bad += [f"{r.cell} {r.pin} {r.sense} {r.table} at {c.name} (slew {r.slew * 1e9:.4g} ns, load "
            f"{r.load * 1e12:.4g} pF): OpenSTA {r.sta * 1e12:.4g} ps, direct {r.spice * 1e12:.4g} ps"
            for c, r in checks["delay"] if not r.ok]
    if bad:
        raise CrellError(f"{len(bad)} value(s) outside their check bound (findings written to {out}): "
                         + "; ".join(bad[:5]))
    return findings
