"""The table estimator ("Total leakage analysis with gate tunnelling", Sec. 2; crell.estimate)
against Crell's measured leakage, every state of every order of the family.

  python -m crell.reports.estimate --out DIR [--temp 25 --temp 125] [-j N] [--report reports/estimate.md]

In one run: the device tables regenerated (crell.benches.stack_tables), every order's leakage
measured by the leakage bench (char.characterise_leakage, ngspice), every state estimated from
the tables (no ngspice), both timed.  Per function and flavour and corner: the paper's
estimator and the extended one (the kit's junction and GIDL terms), their mean and worst error
against the measurement; whether ranking the orders by the estimate picks the measured
least-leaky order (within crell.orders.rank.TIE); the worst state's mechanisms, estimated and
as the device bench splits them.  Reported, not pass-marked (the statement of work).
"""
from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
import time
from collections import defaultdict
from pathlib import Path

from ..errors import CrellError
from ..kit import atomic_write

ROOT = Path(__file__).resolve().parents[2]
ORDERS = ROOT / "tests" / "cases" / "orders"


def function_of(name: str) -> tuple[str, str]:
    """(function, flavour) of an order cell: crell_oai21_hvt_nABC_pABC -> ('oai21', 'hvt')."""
    parts = name.removeprefix("crell_").split("_")
    return parts[0], ("hvt" if len(parts) > 1 and parts[1] == "hvt" else "svt")


def compare(cells, measured: dict, estimated: dict) -> dict:
    """Per (function, flavour): per state rows (cell, state, measured W, paper W, extended W)
    and the figures.  `measured`/`estimated`: {cell name: {state: W | Estimate}}."""
    from ..orders.rank import TIE
    groups = defaultdict(list)
    for c in cells:
        groups[function_of(c.name)].append(c)
    out = {}
    for (f, fl), members in sorted(groups.items()):
        rows = []
        for c in members:
            for st, m in measured[c.name].items():
                e = estimated[c.name][st]
                rows.append((c.name, st, m, e.paper_W, e.extended_W))
        err = {k: [r[i] / r[2] - 1 for r in rows] for k, i in (("paper", 3), ("extended", 4))}
        means = {c.name: sum(measured[c.name].values()) / len(measured[c.name]) for c in members}
        least = min(means.values())
        hit = {}
        for k in ("paper", "extended"):
            est_mean = {c.name: sum(getattr(e, f"{k}_W") for e in estimated[c.name].values()) / len(estimated[c.name])
                        for c in members}
            pick = min(est_mean, key=lambda n: (est_mean[n], n))
            hit[k] = {"pick": pick, "hit": means[pick] <= least * (1 + TIE),
                      "pick_excess": means[pick] / least - 1}
        worst = {k: max(range(len(rows)), key=lambda i: abs(err[k][i])) for k in err}
        out[f"{f} {fl}"] = {
            "orders": len(members), "states": len(rows),
            "mean_abs_error": {k: sum(map(abs, v)) / len(v) for k, v in err.items()},
            "worst": {k: {"cell": rows[i][0], "state": rows[i][1], "measured_W": rows[i][2],
                          "estimated_W": rows[i][3 if k == "paper" else 4], "error": err[k][i]}
                      for k, i in worst.items()},
            "ranking": hit, "errors": err,
        }
    return out


def why(kit, cell, corner, state: str, measured: dict, est) -> dict:
    """The worst state's mechanisms: the device bench's split of the state's leakage over the
    off networks (crell.orders.score.mechanisms: channel, junction, GIDL, gate; A) beside the
    estimator's parts (sub, junction, GIDL, gate), and the mechanism whose estimate is
    farthest from its measure."""
    from ..benches.devices import measure_devices_run
    from ..char import models_line
    from ..orders.score import OrderStates, mechanisms
    ops, _ = measure_devices_run(cell, corner, models_line(kit, [cell]))
    m = mechanisms(OrderStates(cell, False, measured, ops), state, corner.vdd)
    e = {"channel": est.sub - est.displaced, "junction": est.junction, "gidl": est.gidl, "gate": est.gate}
    gap = {k: e[k] - m[k] for k in e}
    return {"measured_A": {k: m[k] for k in ("channel", "junction", "gidl", "gate", "total")},
            "estimated_A": e, "farthest": max(gap, key=lambda k: abs(gap[k]))}


def run(kit, temps: list[float], out: Path, jobs: int, tables: Path | None = None) -> dict:
    from ..benches.ngspice import RunStats
    from ..benches.stack_tables import write_tables
    from ..char import characterise_leakage, load_cells
    from ..corner import Corner
    from ..estimate import estimate, read_tables
    corners = [Corner("tt", 1.8, t) for t in temps]
    cells = load_cells(kit, sorted(ORDERS.glob("*.spice")))
    if tables is None:
        tables = Path(out) / "tables"
        write_tables(kit, corners, tables, jobs)
    stats = RunStats()
    t0 = time.monotonic()
    got = characterise_leakage(kit, cells, corners, jobs, stats)
    spice_wall = time.monotonic() - t0
    res = {"corners": {}, "tables": str(tables)}
    for corner in corners:
        tab = read_tables(tables, corner)
        t1 = time.perf_counter()
        est = {c.name: estimate(c, tab, corner.vdd) for c in cells}
        est_s = time.perf_counter() - t1
        meas = {r.cell.name: r.leakage for r in got[corner]}
        fig = compare(cells, meas, est)
        for g in fig.values():
            w = g["worst"]["extended"]
            cell = next(c for c in cells if c.name == w["cell"])
            g["why"] = why(kit, cell, corner, w["state"], meas[w["cell"]], est[w["cell"]][w["state"]])
        n = sum(len(m) for m in meas.values())
        res["corners"][corner.name] = {"figures": fig, "states": n, "estimator_s": est_s}
    res["ngspice_cpu_s"] = stats.cpu
    res["ngspice_wall_s"] = spice_wall
    res["kit"] = kit_section(kit, corners, tables, jobs)
    return res


def kit_cells(kit) -> tuple[list, int]:
    """(every hd cell of the kit's spice netlist that `crell char` takes: read with the kit's
    devices, a function found; the number of .subckts read)."""
    from ..netlist import topology
    from ..netlist.parse import read_each
    each = read_each(kit.cell_spice, kit.devices())
    cells = []
    for c in each.values():
        if isinstance(c, CrellError):
            continue
        try:
            topology.function(c)
        except CrellError:
            continue
        cells.append(c)
    return cells, len(each)


def longer_channels(cells) -> list:
    return [c for c in cells if any(not math.isclose(d.params["l"], 0.15, rel_tol=1e-6) for d in c.devices)]


def kit_section(kit, corners, tables: Path, jobs: int) -> dict:
    """The kit's hd cells: every one `crell char` takes estimated (timed), and those with
    channels longer than 0.15 um beside the leakage bench, every state."""
    from ..char import characterise_leakage
    from ..estimate import estimate, read_tables
    cells, n_read = kit_cells(kit)
    long = longer_channels(cells)
    got = characterise_leakage(kit, long, corners, jobs)
    out = {"netlist": str(kit.cell_spice), "subckts": n_read, "cells": len(cells), "corners": {}}
    for corner in corners:
        tab = read_tables(tables, corner)
        t1 = time.perf_counter()
        est = {c.name: estimate(c, tab, corner.vdd) for c in cells}
        rows = []
        for r in got[corner]:
            e = est[r.cell.name]
            err = {k: [getattr(e[st], f"{k}_W") / w - 1 for st, w in r.leakage.items()] for k in ("paper", "extended")}
            rows.append({"cell": r.cell.name, "lengths_um": sorted({d.params["l"] for d in r.cell.devices}),
                         "states": len(r.leakage),
                         "measured_W": {st: w for st, w in r.leakage.items()},
                         "worst": {k: max(v, key=abs) for k, v in err.items()}})
        out["corners"][corner.name] = {"estimator_s": time.perf_counter() - t1, "long": rows}
    return out


def histogram(res: dict, path: Path) -> Path:
    """One PNG: per corner, the paper's and the extended estimator's errors (estimate /
    measured - 1, every state of every order) as histograms on a log axis of the ratio."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    corners = list(res["corners"])
    fig, axes = plt.subplots(1, len(corners), figsize=(5 * len(corners), 3.4), squeeze=False)
    for ax, name in zip(axes[0], corners):
        figs = res["corners"][name]["figures"]
        for k, colour in (("paper", "tab:orange"), ("extended", "tab:blue")):
            r = np.array([1 + e for g in figs.values() for e in g["errors"][k]])
            ax.hist(np.log10(r), bins=40, alpha=0.6, color=colour, label=f"{k} ({len(r)} states)")
        ax.set_title(f"{name}: estimate / measured")
        ax.set_xlabel("log10(estimate / measured)")
        ax.set_ylabel("states")
        ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    tmp.replace(path)
    return path


def _p(x: float) -> str:
    return f"{x:+.1%}" if math.isfinite(x) else "inf"


def report(res: dict, command: str, header: dict) -> str:
    speed = res["ngspice_cpu_s"] / max(sum(c["estimator_s"] for c in res["corners"].values()), 1e-9)
    n = sum(c["states"] for c in res["corners"].values())
    lines = ["# The table estimator against the leakage bench", "",
             f"Run: `{command}` (Crell {header['commit']}, {header['date']}, {header['cores']}).", "",
             "The estimator of \"Total leakage analysis with gate tunnelling\" (Sec. 2; EQ 1, the three scenarios, "
             "the parallel-collapse rules; its EQ 2-4 rebuilt from the text: `crell/estimate.py`) on device tables "
             "from Crell's own ngspice runs (`crell/benches/stack_tables.py`), beside the extended estimator (the "
             "kit's junction and GIDL terms, which the paper's tables leave out), against the leakage bench on "
             f"every state of every order ({n} states).  Gate tunnelling is 0 in this kit (igcmod = igbmod = 0), "
             "so the paper's scenarios change nothing here.  Reported, not pass-marked.", "",
             f"Speed: the estimator took {sum(c['estimator_s'] for c in res['corners'].values()):.3g} s for the "
             f"{n} states, ngspice {res['ngspice_cpu_s']:.4g} s of CPU ({res['ngspice_wall_s']:.3g} s wall) for the "
             f"same states in the same run: {speed:.3g} x.", "", "![errors](estimate_hist.png)", ""]
    for corner, c in res["corners"].items():
        lines += [f"## {corner}", "",
                  "| function | orders | states | paper: mean abs error | worst | extended: mean abs error | worst | "
                  "ranking picks the least-leaky (paper / extended) | worst state (extended): mechanism farthest |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for name, g in c["figures"].items():
            mw, rk, w = g["mean_abs_error"], g["ranking"], g["worst"]
            why = g["why"]
            lines.append(
                f"| {name} | {g['orders']} | {g['states']} | {mw['paper']:.1%} | {_p(w['paper']['error'])} | "
                f"{mw['extended']:.1%} | {_p(w['extended']['error'])} | "
                f"{'yes' if rk['paper']['hit'] else 'no (+' + format(rk['paper']['pick_excess'], '.1%') + ')'} / "
                f"{'yes' if rk['extended']['hit'] else 'no (+' + format(rk['extended']['pick_excess'], '.1%') + ')'} | "
                f"{w['extended']['cell']} {w['extended']['state']}: {why['farthest']} (estimated "
                f"{why['estimated_A'][why['farthest']]:.3g} A, measured {why['measured_A'][why['farthest']]:.3g} A) |")
        lines.append("")
    k = res.get("kit")
    if k:
        lines += ["## The kit's hd cells", "",
                  f"`crell char` takes {k['cells']} of the {k['subckts']} cells of `{Path(k['netlist']).name}` (read with "
                  "the kit's devices, a function found); the estimator gives every state of every one of them, at each "
                  "corner (" + ", ".join(f"{c}: {v['estimator_s']:.3g} s" for c, v in k["corners"].items()) + ").  "
                  "Those with channels longer than 0.15 um (tables per model and channel length) against the leakage "
                  "bench, every state.  The kit's netlist gives no diffusion areas: the bench's BSIM4 then uses its "
                  "placeholder junction, the estimator's junction term the areas Crell's cells carry "
                  "(`crell.netlist.parse.diffusion`), so the extended estimate's junction part is not the bench's.", "",
                  "| corner | cell | channel lengths (um) | states | paper: worst | extended: worst |",
                  "|---|---|---|---|---|---|"]
        for corner, c in k["corners"].items():
            for r in c["long"]:
                lines.append(f"| {corner} | {r['cell']} | {', '.join(f'{x:g}' for x in r['lengths_um'])} | "
                             f"{r['states']} | {_p(r['worst']['paper'])} | {_p(r['worst']['extended'])} |")
        lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    from ..kit import find_kit
    from .findings import run_header
    ap = argparse.ArgumentParser(prog="python -m crell.reports.estimate", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, required=True, help="output folder: tables/, estimate.json, estimate.md, PNG")
    ap.add_argument("--temp", type=float, action="append", help="temperatures, C (default 25 and 125)")
    ap.add_argument("--tables", type=Path, help="device tables already written (default: regenerated into OUT/tables)")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--report", type=Path, help="also write the Markdown here (and its PNG beside it)")
    args = ap.parse_args(argv)
    command = shlex.join(["python", "-m", "crell.reports.estimate", *(sys.argv[1:] if argv is None else argv)])
    try:
        res = run(find_kit(), args.temp or [25.0, 125.0], args.out, args.jobs, args.tables)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1
    text = report(res, command, run_header(command, args.jobs))
    slim = {**res, "corners": {k: {**c, "figures": {n: {x: y for x, y in g.items() if x != "errors"}
                                                    for n, g in c["figures"].items()}}
                               for k, c in res["corners"].items()}}
    atomic_write(Path(args.out) / "estimate.json", json.dumps(slim, indent=1) + "\n")
    atomic_write(Path(args.out) / "estimate.md", text)
    histogram(res, Path(args.out) / "estimate_hist.png")
    if args.report:
        atomic_write(args.report, text)
        histogram(res, args.report.parent / "estimate_hist.png")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
