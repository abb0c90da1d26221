"""How far entry histories move each edge, by the kind of node that holds the history.

For every timing group, side state and edge of the cells given, whatever the kind of its
inner nodes at the start state (crell.benches.history: floating and connected during the
edge, floating through the whole edge, weak), the edge is run settled and after each entry,
at seven off-grid points of the default grid (check_points).  Per
cell, group, table and node kind: the largest excess of an entry over the settled start
(what a table built from settled runs would miss) and the largest shortfall (what a hold
check would miss), relative and in ps.  This is the measurement behind the kinds of node
that give an edge histories in the product (crell.benches.history.NEEDS).

    python -m crell.reports.histories OUT [-j N] [--temp T ...] [--kit NAME] [NETLIST ...]

writes OUT/histories.md and OUT/histories.json (the summary: per function, node kind and
temperature) and OUT/histories_rows.json (every group, table and edge: bulk, not committed);
default: the family sample at 25 and 125 C.  Each begins with the run header (`run`: the command
as given, Crell's commit, the date (UTC) and the cores; crell.reports.findings.run_header) and
what was run (`note`).
"""
from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

from ..benches import history, leakage, timing
from ..benches.ngspice import pool_map
from ..char import load_cells, models_line
from ..corner import Corner
from ..kit import DEFAULT_KIT, NoKit, atomic_write, find_kit
from ..liberty.header import kit_header, thresholds
from ..netlist.cases import family_sample
from .findings import run_header

QUANTITY = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


def check_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Seven off-grid points: the geometric midpoints between neighbouring index values, at
    the corners, the middle and two edge middles of the midpoint grid (the points the survey
    in reports/histories.md was run at)."""
    s = [math.sqrt(a * b) for a, b in zip(slews, slews[1:])]
    c = [math.sqrt(a * b) for a, b in zip(loads, loads[1:])]
    ls, lc = len(s) - 1, len(c) - 1
    picks = [(0, 0), (ls, 0), (0, lc), (ls, lc), (ls // 2, lc // 2), (ls, lc // 2 + 1), (ls // 2, 0)]
    return [(s[i], c[j]) for i, j in dict.fromkeys(picks)]

def _leak(job):
    cell, corner, models = job
    return leakage.measure_leakage_run(cell, corner, models)[0]


def _measure(t):
    return timing.measure_points(t)[0]


def survey(kit, cells, corner: Corner, jobs: int) -> list[dict]:
    th = thresholds(kit_header(kit.cell_liberty))
    models = {c.name: models_line(kit, [c]) for c in cells}
    ops = dict(zip((c.name for c in cells), pool_map(_leak, [(c, corner, models[c.name]) for c in cells], jobs)))
    pts = check_points(timing.SLEWS, timing.LOADS)
    tasks, info = [], []
    for c in cells:
        for arc in timing.arcs(c):
            for side in arc.sides:
                ks = {e: history.kinds(c, arc, side, e, ops[c.name], corner.vdd) for e in ("rise", "fall")}
                ent = tuple(tuple(c.inputs) if any(ks[e].values()) else () for e in ("rise", "fall"))
                if any(ent):
                    tasks.append(timing.task(c, arc, side, corner, th, models[c.name], pts, entries=ent))
                    info.append((c, arc, side, ks))
    rows = []
    for (c, arc, side, ks), got in zip(info, pool_map(_measure, tasks, jobs)):
        for table in timing.TABLES:
            # the pin edge that gives this table: the output rises on the pin's rise if positive
            out_rise = table in ("cell_rise", "rise_transition")
            edge = "rise" if out_rise == arc.positive else "fall"
            kind = "+".join(sorted(k for k, v in ks[edge].items() if v)) or "none"
            nodes = sorted(set().union(*ks[edge].values()))
            up, dn = largest_moves(pts, got, table)
            rows.append({"temp": corner.temp, "cell": c.name, "pin": arc.pin, "sense": arc.sense, "side": timing.side_text(side),
                         "table": table, "edge": edge, "kind": kind, "nodes": nodes,
                         "excess": up[0], "excess_ps": up[1] * 1e12, "excess_at": _at(up[2]),
                         "shortfall": dn[0], "shortfall_ps": dn[1] * 1e12, "shortfall_at": _at(dn[2])})
    return rows


def largest_moves(pts, got, table: str) -> tuple[tuple, tuple]:
    """Over the check points `pts` and their Measured `got`: the largest excess of an entry
    over the settled start and the largest shortfall below it, each (relative, s, point);
    (0.0, 0.0, None) where none is above 0."""
    up = dn = (0.0, 0.0, None)
    for (s, l), m in zip(pts, got):
        st, hi, lo = (getattr(x, table) for x in (m.settled, m.hi, m.lo))
        up = max(up, ((hi - st) / st, hi - st, (s, l)), key=lambda x: x[0])
        dn = max(dn, ((st - lo) / st, st - lo, (s, l)), key=lambda x: x[0])
    return up, dn


def _at(p):
    return None if p is None else {"slew_ns": round(p[0] * 1e9, 4), "load_pf": round(p[1] * 1e12, 5)}


def function_of(name: str) -> str:
    return name.split("_")[1]


def summary(rows: list[dict]) -> list[dict]:
    """Per function, node kind and temperature: the largest excess and shortfall, and where."""
    out: dict[tuple, dict] = {}
    for r in rows:
        key = (function_of(r["cell"]), r["kind"], r["temp"])
        s = out.setdefault(key, {"function": key[0], "kind": key[1], "temp": key[2], "edges": 0, "excess": None,
                                 "shortfall": None})
        s["edges"] += 1
        for what in ("excess", "shortfall"):
            if s[what] is None or r[what] > s[what][what]:
                s[what] = {what: r[what], f"{what}_ps": r[f"{what}_ps"], "at": r[f"{what}_at"],
                           "where": f"{r['cell']} {r['pin']} {r['sense']} side {r['side']} {r['table']}"}
    return [out[k] for k in sorted(out)]


def markdown(summ: list[dict], run: dict, note: str = "") -> str:
    """The report; `run` the run header, `note` what was run."""
    lines = ["# How far entry histories move each edge, by node kind", "",
             f"Run: `{run['command']}`; Crell {run['commit']}; {run['date']} (UTC); cores: {run['cores']}"
             + (f"; {note}." if note else "."), "",
             "Per function and kind of inner node at the edge's start state (crell.benches.history): "
             "the largest excess of an entry over the settled start (what settled runs miss in a table "
             "of largest values) and the largest shortfall (what a hold check would need), over every "
             "group, side state, table and the seven off-grid check points.", "",
             "| function | node kinds | T | tables | largest excess | where | largest shortfall | where |",
             "|---|---|---:|---:|---:|---|---:|---|"]
    for s in summ:
        e, d = s["excess"], s["shortfall"]
        lines.append(f"| {s['function']} | {s['kind']} | {s['temp']:g} C | {s['edges']} | {100 * e['excess']:.2f} % "
                     f"({e['excess_ps']:.1f} ps) | {e['where']} | {100 * d['shortfall']:.2f} % "
                     f"({d['shortfall_ps']:.1f} ps) | {d['where']} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.reports.histories")
    ap.add_argument("out", type=Path)
    ap.add_argument("netlists", nargs="*", type=Path)
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--temp", type=float, action="append", help="C (repeatable; default 25 and 125)")
    ap.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    a = ap.parse_args(argv)
    try:
        kit = find_kit(a.kit)
    except NoKit as e:
        ap.exit(1, f"{ap.prog}: error: {e}\n")
    paths = a.netlists or [Path("tests/cases/orders") / f"{n}.spice" for n in family_sample(Path("tests/cases/orders"))]
    cells = load_cells(kit, paths)
    rows = [r for t in (a.temp or [25.0, 125.0]) for r in survey(kit, cells, Corner("tt", 1.8, t), a.j)]
    summ = summary(rows)
    temps = a.temp or [25.0, 125.0]
    note = (f"{'the family sample' if not a.netlists else 'the netlists given'}: {len(cells)} orders at "
            + " and ".join(f"{t:g}" for t in temps) + " C")
    run = run_header("python -m crell.reports.histories " + shlex.join(list(sys.argv[1:] if argv is None else argv)),
                     a.j)
    a.out.mkdir(parents=True, exist_ok=True)
    atomic_write(a.out / "histories.json", json.dumps({"run": run, "note": note, "summary": summ}, indent=1) + "\n")
    atomic_write(a.out / "histories_rows.json", json.dumps({"run": run, "note": note, "rows": rows}) + "\n")
    atomic_write(a.out / "histories.md", markdown(summ, run, note))
    sys.stdout.write(markdown(summ, run, note))
    return 0


if __name__ == "__main__":
    sys.exit(main())
