"""The findings of `crell reorder`, written into its output folder:

- findings.json: everything (machine-readable), with the run header (`run`: the command as
  given, Crell's commit, the date (UTC) and the cores);
- findings_full.md: the full report, per state (every state's least-leaky order, every
  scored state's steady states, bindings and verdicts);
- findings.md: the short report (per cell and temperature the order to build, its savings
  and delay cost, both temperatures, the per-state best in brief, why an order leaks less in
  summary: hit rates with the number of scored states and the switch-over count n, the
  entry histories' spread, the check figures, the plots);
- the plots (crell.reports.plots).

Both reports are rendered from the JSON alone; the short one from `summary(data)` alone, so
the committed cut (`python -m crell.reports.findings DIR --commit reports`: the run header,
the summary, and the CI sample's entries) regenerates its findings.md.

Numbers are SI (W, s, F) with 6 significant digits; savings and delay costs are fractions
in the JSON and % in the Markdown.  Each cell lists its input states as Liberty `when`
strings (`states`); each order's `leakage` is a list in that order.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shlex
import statistics
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..errors import CrellError
from ..kit import atomic_write
from ..netlist.topology import function
from ..orders.rank import POINTS, TIE
from ..states.states import all_states, when
from . import why as why_json

HIST_EDGES = [10.0 ** e for e in range(-9, 0)] + [1.0]     # relative error bins: 1e-9 .. 1


def _r(x: float) -> float:
    return float(f"{x:.6g}")


def _flavour(models) -> str:
    return " + ".join(sorted({m.split("__")[-1] for m in models}))


def _summary(errors: list[tuple[float, str]], bound: str) -> dict:
    """Count, worst (and where) and median of (relative error, where); no values is an error
    (check_figures summarises only entries with values)."""
    if not errors:
        raise CrellError(f"no values to summarise against {bound}: no worst or median")
    rel = [e for e, _ in errors]
    worst = max(errors)
    counts, _ = np.histogram(np.clip(rel, HIST_EDGES[0], HIST_EDGES[-1]), bins=HIST_EDGES)
    return {"values": len(rel), "worst": _r(worst[0]), "worst_at": worst[1],
            "median": _r(statistics.median(rel)), "bound": bound,
            "histogram": {"edges": HIST_EDGES, "counts": [int(c) for c in counts]}}


def _no_histograms(v):
    return {k: _no_histograms(x) for k, x in v.items() if k != "histogram"} if isinstance(v, dict) else v


def check_figures(checks: list) -> dict:
    """`crell check`'s figures: per entry type and corner, worst and median relative error
    with their histograms (the headline gates; the tight leakage gate's worst beside)."""
    from ..checks.check import BOUNDS, ENTRIES
    if not checks:
        raise CrellError("no crell check rows: the findings' checks cannot be empty (an empty check is no pass)")
    unlabelled = [e for e in ENTRIES if e not in BOUNDS]
    if unlabelled:
        raise CrellError(f"crell check's entries {', '.join(unlabelled)} have no bound to label their figures")
    entries: dict = {}
    for e in ENTRIES:
        for corner in dict.fromkeys(c.name for c, _ in checks):
            rows = [r for c, r in checks if c.name == corner and r.entry == e and r.gate == "headline" and not r.why]
            if rows:
                entries.setdefault(e, {})[corner] = _summary(
                    [(r.relative, f"{r.cell} {r.where.split(' (largest')[0]}") for r in rows],
                    BOUNDS[e])
    tight = [r for _, r in checks if r.gate == "tight" and not r.why]
    if not tight:
        first = next((r.line() for _, r in checks if r.entry == "leakage_power"), "no leakage_power row")
        raise CrellError(f"crell check gave no leakage value for the tight gate's worst (the first leakage row: {first})")
    return {"checker": "crell check: its own decks, reader and arcs (crell/checks), the kit's FET model files",
            "entries": entries,
            "tight_leakage_worst_over_limit": _r(max(r.error / r.limit for r in tight)),
            "misses": sum(not r.ok for _, r in checks),
            "all_within_bounds": all(r.ok for _, r in checks)}


def path_check_figures(rows: list) -> dict:
    """The fixed path's check (crell.checks.path rows): worst and median relative error of
    OpenSTA's path delays against the direct runs, misses."""
    from ..checks.path import PATH_REL
    if not rows:
        raise CrellError("no path check rows: the path costs cannot go unchecked")
    got = [(r.error / abs(r.direct), f"{r.corner} {r.cell} {r.arc}") for r in rows if not r.why]
    if not got:
        raise CrellError(f"no path delay compared: {rows[0].line()}")
    return {"checker": "crell.checks.path: its own decks of the path (driver, cell, next stage), the kit's FET model files",
            **_no_histograms(_summary(got, f"{100 * PATH_REL:g} %")),
            "misses": sum(not r.ok for r in rows), "all_within_bounds": all(r.ok for r in rows)}


def history_json(arcs) -> dict:
    """One order's entry-history figures per arc ('A negative_unate'): for delay and slew, the
    largest spread over a point's histories (s and relative) and the largest amount by which
    the settled start alone is below the largest (crell.benches.timing.history_spread)."""
    out = {}
    for arc, tabs in arcs:
        h, d = tabs["history"], {}
        for kind, tables in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
            got = [h[t] for t in tables if h[t]["spread"] is not None]
            if not got:
                continue
            sp = max(got, key=lambda x: x["spread"]["rel"])["spread"]
            su = max(got, key=lambda x: x["settled_under"]["rel"])["settled_under"]
            d[kind] = {"spread": _r(sp["rel"]), "spread_s": _r(sp["abs"]), "settled_under": _r(su["rel"])}
        if d:
            out[f"{arc.pin} {arc.sense}"] = d
    return out


def build(out: Path, groups, corners, rankings, checks, points, state_prob, why=None, history=None,
          run: dict | None = None, every: dict | None = None, path: dict | None = None,
          path_checks: list | None = None) -> dict:
    """The findings as written to findings.json.  `every`: per reference cell, the order to
    build at every corner (crell.orders.rank.across_corners); `path`: the fixed path the
    delay cost is measured on (input slew, load, the inverter)."""
    def rel(p) -> str:
        p = Path(p)
        try:
            return str(p.resolve().relative_to(Path(out).resolve()))
        except ValueError:
            return str(p)

    cells = []
    for g in groups:
        states = all_states(g.ref.inputs)
        entry = {"reference": g.ref.name, "function": str(function(g.ref)), "inputs": list(g.ref.inputs),
                 "output": g.ref.output, "flavour": _flavour(g.ref.models), "orders": len(g.orders),
                 "states": [when(g.ref.inputs, st) for st in states], "state_weights": None, "corners": {}}
        for corner in corners:
            rk = rankings[(g.ref.name, corner.name)]
            entry["state_weights"] = [_r(rk.weights[st]) for st in states]       # the mean's weights
            ws = lambda st: when(g.ref.inputs, st)
            c = {"temperature": corner.temp, "vdd": corner.vdd, "reference": rk.ref.name, "least_leaky": rk.least.name,
                 "ties": rk.ties, "build": rk.build.name, "reason": rk.reason(), "most_leaky": rk.most.name}
            for key, against in (("saving_vs_most_leaky", rk.most), ("saving_vs_reference", rk.ref)):
                w, f = rk.saving(against)
                c[key] = {"W": _r(w), "fraction": _r(f)}
            c["delay_cost"] = {p: {"fraction": _r(rk.costs[rk.build.name][p][0]), "arc": rk.costs[rk.build.name][p][1]}
                               for p in POINTS}
            c["path_cost"] = {"fraction": _r(rk.path_costs[rk.build.name][0]), "arc": rk.path_costs[rk.build.name][1]}
            b = rk.best_any          # the best saving there was, at any cost, and what it would cost
            w, f = rk.saving(rk.ref, b)
            c["best_any"] = {"order": b.name, "saving_vs_reference": {"W": _r(w), "fraction": _r(f)},
                             "path_cost": {"fraction": _r(rk.path_costs[b.name][0]), "arc": rk.path_costs[b.name][1]},
                             "delay_cost": {p: _r(rk.costs[b.name][p][0]) for p in POINTS}}
            c["pareto_front"] = {p: sorted(rk.front[p], key=lambda n: (rk.means[n], n)) for p in POINTS}
            c["per_state"] = {ws(st): {k: (_r(v) if isinstance(v, float) else v) for k, v in d.items()}
                              for st, d in rk.per_state().items()}
            c["orders"] = [{
                "cell": o.name, "netlist": rel(o.netlist), "reference": o.reference,
                "leakage": [_r(o.leakage[st]) for st in states],
                "mean_leakage": _r(rk.means[o.name]),
                "worst_arc_delay": {p: _r(o.worst_delay(p)) for p in POINTS},
                "worst_arc": {p: o.worst_arc(p) for p in POINTS},
                "pareto": {p: o.name in rk.front[p] for p in POINTS},
                "delay_cost": {p: _r(rk.costs[o.name][p][0]) for p in POINTS},
                "path_cost": _r(rk.path_costs[o.name][0]),
            } for o in rk.orders]
            # every arc's delay and path delay, for the orders the costs compare
            for o in c["orders"]:
                if o["cell"] in (rk.ref.name, rk.build.name, rk.best_any.name):
                    ob = rk.by_name[o["cell"]]
                    o["delays"] = {p: {k: _r(v) for k, v in sorted(ob.delays[p].items())} for p in POINTS}
                    o["paths"] = {k: _r(v) for k, v in sorted(ob.paths.items())}
            if history is not None:        # the order to build's arcs
                c["history"] = history_json(history[(rk.build.name, corner.name)])
            if why:
                c["why"] = why_json.cell_json(why["corners"][corner.name]["cells"][g.ref.name], g.ref.inputs,
                                              g.ref.name, rk.ref.name)
            entry["corners"][corner.name] = c
        picks = {c["build"] for c in entry["corners"].values()}
        entry["same_build_at_every_corner"] = len(picks) == 1
        if every is not None:
            entry["at_every_corner"] = every[g.ref.name]
        cells.append(entry)
    data = {} if run is None else {"run": run}
    data |= {
        "tool": "crell reorder",
        "units": {"leakage": "W", "delay": "s", "slew": "s", "load": "F", "saving": "fraction", "delay_cost": "fraction"},
        "state_probabilities": str(state_prob.path.name) if state_prob.path else "uniform",
        "points": {p: {"input_slew": _r(s), "load": _r(l)} for p, (s, l) in points.items()},
        "tie": TIE,
        **({"budget": {"max_delay_cost": rankings[next(iter(rankings))].max_delay_cost,
                       "min_saving": rankings[next(iter(rankings))].min_saving}} if rankings else {}),
        **({"path": {k: (_r(v) if isinstance(v, float) else v) for k, v in path.items()}} if path else {}),
        "checks": check_figures(checks),
        **({"path_check": path_check_figures(path_checks)} if path_checks is not None else {}),
        "cells": cells,
    }
    if why:
        data["why"] = why_json.top_json(why)
    return data


def dumps(obj, indent: int = 0, width: int = 0) -> str:
    """JSON, one line per dict or list whose values are all scalars (a state's leakage, an
    order's delays), indented above that: small to commit, easy to diff.  With `width`, also
    one line per dict or list that fits in `width` characters with its indentation."""
    one = lambda x: not isinstance(x, (dict, list)) or not any(isinstance(v, (dict, list)) for v in
                                                               (x.values() if isinstance(x, dict) else x))
    if one(obj) or (width and indent + len(json.dumps(obj)) <= width):
        return json.dumps(obj)
    pad, inner = " " * indent, " " * (indent + 1)
    if isinstance(obj, dict):
        items = [f"{inner}{json.dumps(k)}: {dumps(v, indent + 1, width)}" for k, v in obj.items()]
        return "{\n" + ",\n".join(items) + f"\n{pad}}}"
    return "[\n" + ",\n".join(f"{inner}{dumps(v, indent + 1, width)}" for v in obj) + f"\n{pad}]"


CUT_WIDTH = 200         # the committed cut's lines


def write_findings(out: Path, groups, corners, rankings, checks, points, state_prob, why=None, history=None,
                   run: dict | None = None, every: dict | None = None, path: dict | None = None,
                   path_checks: list | None = None, libraries: dict | None = None) -> dict:
    """findings.json, findings_full.md, findings.md and the plots into `out`.  `libraries`:
    crell.reorder.release's libraries written and rejected."""
    from .plots import plot_files, write_plots
    out = Path(out)
    data = build(out, groups, corners, rankings, checks, points, state_prob, why, history, run, every, path,
                 path_checks)
    if libraries is not None:
        data["libraries"] = libraries
    path = out / "findings.json"
    # One set: the plots, then the reports, then findings.json last, holding each plot's
    # SHA-256.  The plots stand only if the last findings equal these (the run header aside)
    # and every plot on disk is the one that findings.json names: a run stopped before it
    # wrote findings.json is found out by the next, which draws them again.
    try:
        old = json.loads(path.read_text())
    except (OSError, ValueError):
        old = None
    if not plots_stand(old, data, plot_files(data, out)):       # the plots take seconds
        write_plots(data, out)
    data["plots"] = {p.name: _sha(p) for p in plot_files(data, out)}
    atomic_write(out / "findings_full.md", markdown_full(data))
    atomic_write(out / "findings.md", markdown(summary(data)))
    atomic_write(path, dumps(data) + "\n")
    return data


def plots_stand(old, data: dict, files: list[Path]) -> bool:
    """The plots on disk are this run's: the last findings.json (`old`) equals these findings, the
    run header aside, and names each plot file by the SHA-256 it has now."""
    if not isinstance(old, dict) or not isinstance(old.get("plots"), dict):
        return False
    return _without_run(old) == _without_run(data) and all(
        _sha(p) is not None and _sha(p) == old["plots"].get(p.name) for p in files)


def _sha(p: Path) -> str | None:
    """A file's SHA-256, or None if it is not there."""
    try:
        return hashlib.sha256(Path(p).read_bytes()).hexdigest()
    except FileNotFoundError:
        return None


def _without_run(data: dict) -> str:
    return dumps({k: v for k, v in data.items() if k not in ("run", "plots")})


# ---- the run header --------------------------------------------------------------------------
RUN_KEYS = ("command", "commit", "date", "cores")
# what each field of a run header looks like; anything else is garbled
RUN_FORMS = {"command": re.compile(r"crell reorder [^\n]+"),
             "commit": re.compile(r"([0-9a-f]{7,40}( \+ changes)?|not a git checkout)"),
             "date": re.compile(r"\d{4}-\d{2}-\d{2}(T\d{2}:\d{2}:\d{2}Z)?"),
             "cores": re.compile(r"[^\n]*\d[^\n]*")}
CUT_FORMS = {"command": re.compile(r"python -m crell\.reports\.findings [^\n]+"), "commit": RUN_FORMS["commit"]}
NOT_A_CHECKOUT = "not a git checkout"


def crell_commit() -> str:
    """`git rev-parse --short HEAD` of the tree Crell runs from, with ' + changes' if a tracked
    file differs from that commit; "not a git checkout" where Crell's folder holds no `.git`
    (an installed copy).  In a checkout, git that cannot run, fails or answers something else
    is an error naming the folder, never a commit left unnamed."""
    root = Path(__file__).resolve().parents[2]
    if not (root / ".git").exists():
        return NOT_A_CHECKOUT

    def git(*args):
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
        if p.returncode:
            why = (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[0]
            raise CrellError(f"{root}: a git checkout, but `git {' '.join(args)}` failed: {why}")
        return p.stdout.strip()
    try:
        top = git("rev-parse", "--show-toplevel")
        head, status = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    except OSError as e:
        raise CrellError(f"{root}: a git checkout, but git cannot run: {e.strerror}") from None
    except subprocess.SubprocessError as e:
        raise CrellError(f"{root}: a git checkout, but git did not answer: {e}") from None
    if Path(top).resolve() != root:
        raise CrellError(f"{root}: a git checkout, but git names {top} as its top folder")
    if not re.fullmatch(r"[0-9a-f]{7,40}", head):
        raise CrellError(f"{root}: `git rev-parse --short HEAD` answered {head!r}, not a commit")
    return head + (" + changes" if status else "")


def cpus() -> int:
    """The CPUs this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_header(command: str, jobs: int) -> dict:
    """The run header of a findings.json: the command as given, Crell's commit, the date (UTC,
    ISO) and the cores (-j workers, and the CPUs available to the process)."""
    return {"command": command, "commit": crell_commit(),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
            "cores": f"{jobs} worker{'s' if jobs != 1 else ''} (-j {jobs}), {cpus()} CPU{'s' if cpus() != 1 else ''} "
                     f"available"}


def check_run(data, path) -> None:
    """A one-line error naming `path` if its findings have no run header or a garbled one (or,
    for a committed cut, a garbled cut header)."""
    run = data.get("run") if isinstance(data, dict) else None
    if not isinstance(run, dict):
        raise CrellError(f"{path}: no run header (`run`: the command, Crell commit, date and cores of the run "
                         "that made these findings)")
    heads = [("run header", run, RUN_FORMS)]
    if "sample" in data:
        heads.append(("cut header", data.get("cut") if isinstance(data.get("cut"), dict) else {}, CUT_FORMS))
    for what, head, forms in heads:
        for k, form in forms.items():
            v = head.get(k)
            if not isinstance(v, str) or not form.fullmatch(v):
                raise CrellError(f"{path}: the {what}'s {k} is garbled: {json.dumps(v)}")


def load(path: Path) -> dict:
    """A findings.json with its run header checked; every fault a one-line error naming it."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as e:
        raise CrellError(f"{path}: cannot be read ({e.strerror})") from None
    except ValueError as e:
        raise CrellError(f"{path}: not JSON ({e})") from None
    check_run(data, path)
    if not isinstance(data.get("cells"), list) or ("sample" in data and not isinstance(data["sample"], list)):
        raise CrellError(f"{path}: holds no findings of `crell reorder` (no list of cells)")
    return earlier_rows(data)


def earlier_rows(data: dict) -> dict:
    """A summary written before the delay budget (its `answer` rows named by its own `columns`:
    no path cost, no best at any cost): each row in today's columns, what it did not measure
    None (printed "not measured")."""
    cols = data.get("columns", {}).get("answer")
    if not is_summary(data) or cols is None or list(cols) == list(COLUMNS["answer"]):
        return data
    for e in data["cells"]:
        for c in e["corners"].values():
            old = dict(zip(cols, c["answer"]))
            c["answer"] = [old.get(k) for k in COLUMNS["answer"]]
    data["columns"] = {**data["columns"], "answer": list(COLUMNS["answer"])}
    return data


# ---- the summary the short report is made from, and the committed cut ----------------------------
# The CI samples: tests/test_reorder.py runs `crell reorder` on CI_SAMPLE and compares it with
# the committed cut's entries (`sample`); tests/test_why.py runs the device bench on WHY_SAMPLE
# and compares it with `why_sample`.
CI_SAMPLE = ("crell_oai21", "crell_oai21_hvt")
WHY_SAMPLE = ("crell_aoi21_hvt", "crell_xor2")
# the summary's rows, as lists (one line each in the committed JSON); `columns` names them
COLUMNS = {
    "answer": ("build", "tied", "mean_leakage", "saving_vs_most_leaky_W", "saving_vs_most_leaky_fraction",
               "saving_vs_reference_W", "saving_vs_reference_fraction", "path_cost_fraction", "delay_cost_mid_fraction",
               "delay_cost_max_load_fraction", "reference_kept_because", "best_any", "best_any_saving_fraction",
               "best_any_path_cost_fraction", "best_any_delay_cost_mid_fraction"),
    "per_state": ("states_where_another_order_leaks_least", "state", "best", "leakage", "saving_vs_reference_fraction"),
    "history": ("arcs", "delay_spread", "delay_spread_arc", "delay_settled_under", "slew_spread", "slew_spread_arc",
                "slew_settled_under"),
    "hit_rates": why_json.HIT_RATE,
    "build_pick": why_json.BUILD_PICK,
}


def row(c: dict, kind: str) -> dict:
    """A summary row by its column names."""
    return dict(zip(COLUMNS[kind], c[kind]))


def is_summary(data: dict) -> bool:
    return all("n_states" in e for e in data["cells"])


def summary(data: dict) -> dict:
    """What the short findings.md is made from: per cell and corner the answer (`answer`: the
    order to build, the number of orders tied with the least leaky, its mean leakage, savings
    and delay costs, the least-leaky order at no delay cost), the per-state best in brief, the
    entry histories' largest spreads, the why in brief (orders by their code, crell orders); the
    check figures; the rules, n and the kit's rule."""
    keys = ("run", "cut", "tool", "units", "state_probabilities", "points", "tie", "budget", "path", "columns", "checks",
            "path_check", "libraries", "cells", "why")
    if is_summary(data):        # a summary already (a committed cut)
        return {k: data[k] for k in keys if k in data}
    out = {k: data[k] for k in keys[:9] if k in data}
    out["columns"] = {k: list(v) for k, v in COLUMNS.items()}
    out["checks"] = _no_histograms(data["checks"])
    if "path_check" in data:
        out["path_check"] = data["path_check"]
    if data.get("libraries", {}).get("rejected"):
        out["libraries"] = {"rejected": data["libraries"]["rejected"]}
    out["cells"] = [cell_summary(e) for e in data["cells"]]
    if data.get("why"):
        out["why"] = why_json.top_summary(data["why"])
    return out


def cell_summary(e: dict) -> dict:
    ref = e["reference"]
    code = lambda n: _code(n, ref) if n else n
    corners = {}
    for k, c in e["corners"].items():
        orders = {o["cell"]: o for o in c["orders"]}
        sm, sr, dc = c["saving_vs_most_leaky"], c["saving_vs_reference"], c["delay_cost"]
        s = {"temperature": c["temperature"],
             "answer": [code(c["build"]), len(c["ties"]), orders[c["build"]]["mean_leakage"], sm["W"], sm["fraction"],
                        sr["W"], sr["fraction"], c["path_cost"]["fraction"], dc["mid"]["fraction"],
                        dc["max_load"]["fraction"], c["reason"], code(c["best_any"]["order"]),
                        c["best_any"]["saving_vs_reference"]["fraction"], c["best_any"]["path_cost"]["fraction"],
                        c["best_any"]["delay_cost"]["mid"]]}
        other = [(st, p) for st, p in c["per_state"].items() if p["best"] != c["reference"]]
        st, p = max(other, key=lambda x: x[1]["saving_vs_reference"], default=(None, {}))   # the first of the largest
        s["per_state"] = [len(other), st, code(p.get("best")), p.get("leakage"), p.get("saving_vs_reference")]
        if c.get("history"):
            h = c["history"]
            s["history"] = [len(h)]
            for kind in ("delay", "slew"):     # no arc of that kind moved: None ("none moved"), never 0
                sp = max(((v[kind]["spread"], a) for a, v in h.items() if kind in v), default=(None, None))
                su = max((v[kind]["settled_under"] for v in h.values() if kind in v), default=None)
                s["history"] += [sp[0], sp[1], su]
        if c.get("why"):
            s["why"] = why_json.corner_summary(c["why"])
        corners[k] = s
    return {"reference": ref, "function": e["function"], "flavour": e["flavour"], "orders": e["orders"],
            "n_states": len(e["states"]), "reference_order": code(next(iter(e["corners"].values()))["reference"]),
            "same_build_at_every_corner": e["same_build_at_every_corner"],
            **({"at_every_corner": {"build": code(e["at_every_corner"]["build"]),
                                    "reasons": e["at_every_corner"]["reasons"]}} if "at_every_corner" in e else {}),
            "corners": corners}


# each order's figures that rank.Ranking derives from its leakage and delays (kept): the
# summary's rows hold them for the build, the reference and the least-leaky order
DERIVED = ("mean_leakage", "worst_arc_delay", "worst_arc", "pareto", "delay_cost", "path_cost")


def sample_entry(e: dict) -> dict:
    """A CI sample cell's entry as the committed cut keeps it: the whole entry but the per-state
    table (`per_state`: each state's least-leaky order, derived from the orders' leakage, which
    is kept), each order's netlist path (orders/<its name>.spice) and, of the why, only its
    per-state brief (why.states_brief: each state's least-leaky order, every device's steady
    state, each rule's hit) and each order's DERIVED figures; the hit rates and the rules' picks
    are in the summary."""
    e = json.loads(json.dumps(e))
    for c in e["corners"].values():
        c.pop("per_state", None)
        for o in c["orders"]:
            for k in ("netlist",) + DERIVED:
                o.pop(k, None)
        if "why" in c:
            c["why"] = why_json.states_brief(c["why"], e["reference"])
    return e


def why_entry(e: dict) -> dict:
    """A why sample cell's entry as the committed cut keeps it: its states, and per corner its
    reference order, every order's leakage per state and the why's per-state brief."""
    return {"reference": e["reference"], "inputs": e["inputs"], "states": e["states"], "corners": {
        k: {"reference": c["reference"],
            "orders": [{x: o[x] for x in ("cell", "reference", "leakage")} for o in c["orders"]],
            "why": why_json.states_brief(c["why"], e["reference"])}
        for k, c in e["corners"].items()}}


def cut(data: dict, sample, command: str, commit: str, why_sample=WHY_SAMPLE) -> dict:
    """The committed cut of a run's full findings: its run header, the cut's own header (the
    command and Crell commit that made it), the summary the short report is made from, the CI
    sample's entries (sample_entry) and the why sample's (why_entry)."""
    names = [e["reference"] for e in data["cells"]]
    missing = [n for n in list(sample) + list(why_sample) if n not in names]
    if missing:
        raise CrellError(f"the sample's {', '.join(missing)} not among the findings' cells ({', '.join(names)})")
    s = summary(data)
    out = {"run": data["run"], "cut": {"command": command, "commit": commit}}
    out |= {k: v for k, v in s.items() if k not in ("run", "cut")}
    if out.get("why"):      # the rules' own descriptions as Crell writes them now (text, not measured)
        from ..orders.score import paper_rules
        now = {r.name: r.what for r in paper_rules({}, {})}
        out["why"]["rules"] = {k: [{**r, "what": now.get(r["name"], r["what"])} for r in rs]
                               for k, rs in out["why"]["rules"].items()}
    out["sample"] = [sample_entry(e) for e in data["cells"] if e["reference"] in sample]
    if data.get("why"):
        out["why_sample"] = [why_entry(e) for e in data["cells"] if e["reference"] in why_sample]
    return out


# ---- the Markdown, from the JSON alone ----------------------------------------------------
def _w(x: float) -> str:
    """Power in the unit that reads best."""
    for unit, s in (("nW", 1e-9), ("pW", 1e-12), ("fW", 1e-15)):
        if abs(x) >= s or unit == "fW":
            return f"{x / s:.3g} {unit}"


def pct(f: float | None, sign: str = "+", none: str = "not measured") -> str:
    """A fraction in % with one decimal; under 0.05 % it is 0.0 %, never -0.0 %; None (no
    value) is `none`."""
    if f is None:
        return none
    return f"{100 * f:{sign}.1f} %" if abs(f) >= 5e-4 else "0.0 %"


def _temp(c: dict) -> str:
    return f"{c['temperature']:g} C"


def _code(name: str, ref: str) -> str:
    """An order's name without its reference cell's prefix (the order code: nBCA_pABC)."""
    base = ref + "_"
    return name[len(base):] if name.startswith(base) else name


def _header(s: dict, full: bool) -> list[str]:
    """The run header's lines; a cut's says what made it."""
    out = []
    run = s.get("run")
    if run:
        out += [f"Run: `{run['command']}`; Crell {run['commit']}; {run['date']} (UTC); cores: {run['cores']}."]
        out += ([f"Asked: {run['budget']}."] if run.get("budget") else []) + [""]
    if s.get("cut"):
        out += [f"This text is regenerated by `{s['cut']['command']}` at Crell {s['cut']['commit']} from that run's "
                f"findings.json, cut to its summary and the CI samples' entries; the full report, per state "
                f"(`findings_full.md`), stays in the run's folder.", ""]
    elif not full:
        out += ["The full report, per state: `findings_full.md` beside this file.", ""]
    return out


def _intro(s: dict) -> list[str]:
    pts = s["points"]
    mid, big = pts["mid"], pts["max_load"]
    n_orders = sum(e["orders"] for e in s["cells"])
    return [
        f"{len(s['cells'])} cells, {n_orders} stack orders, each characterised by Crell's own ngspice runs "
        f"(sky130A, tt, 1.8 V) at {', '.join(_temp(c) for c in s['cells'][0]['corners'].values())}.  "
        f"Orders are named by their code: `n` then the pull-down's gates from the output to the rail, `p` the "
        f"pull-up's (`crell orders`).",
        "",
        f"- Mean leakage: over input states, weighted by their probabilities "
        f"({'every state equally likely, as `cell_leakage_power`' if s['state_probabilities'] == 'uniform' else 'from ' + s['state_probabilities']}).",
        *_path_lines(s),
        f"- Table cost: OpenSTA `report_dcalc` on every arc (`cell_rise`, `cell_fall` of every timing group) "
        f"of each order's Liberty at the grid's middle (input slew {mid['input_slew'] * 1e9:.4g} ns, load "
        f"{mid['load'] * 1e12:.4g} pF) and at its largest load ({big['input_slew'] * 1e9:.4g} ns, "
        f"{big['load'] * 1e12:.4g} pF); the cost is the largest change of any arc's own delay against the "
        f"reference order (+: slower).",
        f"- A tie: orders within {s['tie']:.0e} of the least-leaky one's mean, which the bench cannot tell apart.  "
        + (f"The order to build: of the orders whose path cost is at most {100 * s['budget']['max_delay_cost']:+g} % "
           f"(the delay budget) and whose saving against the reference is at least {100 * s['budget']['min_saving']:g} % "
           f"(the saving floor), the least leaky (of tied ones the least path cost); where none qualifies, keep the "
           f"reference, and the best saving at any cost is given with what it would cost.  Savings and costs are "
           f"the order to build's." if "budget" in s else
           "The order to build is the tied one with the smallest delay cost: the reference itself when it is tied, "
           "unless a tied order is faster on every arc (a report written before the delay budget).  Savings and "
           "the delay cost are the order to build's."),
        "- The trade-off uses each order's worst arc delay (the slowest arc at the point), the delay cost each "
        "arc's own change: an order can be faster on its worst arc and still slow one arc down.",
        "",
    ]


def _path_lines(s: dict) -> list[str]:
    """The intro's line on the fixed path, where the findings have one."""
    if "path" not in s:
        return []
    p = s["path"]
    return [f"- Path cost: OpenSTA on a fixed path per arc, `{p['inverter']}` driving the cell's pin (input slew "
            f"{p['input_slew'] * 1e9:.4g} ns at the driver) and the cell driving a `{p['inverter']}` loaded with "
            f"{p['load'] * 1e12:.4g} pF: the largest change of any arc's path delay against the reference order "
            f"(+: slower), so a larger pin capacitance that slows the driver counts."]


def _answers(s: dict) -> list[str]:
    corners = list(dict.fromkeys(k for e in s["cells"] for k in e["corners"]))
    temps = {k: _temp(c) for e in s["cells"] for k, c in e["corners"].items()}
    out = ["## Which order to build",
           "",
           "| cell | function | orders | T | build | mean leakage | saving vs most leaky | saving vs reference "
           "| path cost | table cost, middle / largest load | best saving at any cost: order, saving, path cost |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for e in s["cells"]:
        ref = e["reference"]
        for c in e["corners"].values():
            a = row(c, "answer")
            pick = f"`{a['build']}`" + (f" (tie of {a['tied'] + 1})" if a["tied"] else "")
            if a["build"] == e["reference_order"]:
                why = (a["reference_kept_because"] or "").replace(f"{ref}_", "")     # orders by their code
                pick += " = reference" + (f": {why}" if why else "")
            best = a["best_any"]
            best = (f"`{best}`{' = reference' if best == e['reference_order'] else ''}, "
                    f"{pct(a['best_any_saving_fraction'], '')}, {pct(a['best_any_path_cost_fraction'])}"
                    if best else "not measured (written before the delay budget)")
            out.append(f"| {ref} | `{e['function']}` | {e['orders']} | {_temp(c)} | {pick} | {_w(a['mean_leakage'])} "
                       f"| {_w(a['saving_vs_most_leaky_W'])}, {pct(a['saving_vs_most_leaky_fraction'], '')} "
                       f"| {_w(a['saving_vs_reference_W'])}, {pct(a['saving_vs_reference_fraction'], '')} "
                       f"| {pct(a['path_cost_fraction'])} "
                       f"| {pct(a['delay_cost_mid_fraction'])} / {pct(a['delay_cost_max_load_fraction'])} "
                       f"| {best} |")
    out += ["", "## Every temperature: one order", "",
            "The order within the budget and above the floor at every temperature (of several, the largest "
            "smallest saving), else the reference (each temperature's reason above).", "",
            "| cell | reference | " + " | ".join(f"build at {temps[k]}" for k in corners) + " | at every temperature |",
            "|---|---|" + "---|" * len(corners) + "---|"]
    for e in s["cells"]:
        cs = {k: row(c, "answer") for k, c in e["corners"].items()}
        if "at_every_corner" in e:
            ev = e["at_every_corner"]
            every = f"`{ev['build']}`" + (" = reference" if ev["reasons"] else "")
        else:
            every = "yes" if e["same_build_at_every_corner"] else "**no: pick one for sign-off**"
        out.append(f"| {e['reference']} | `{e['reference_order']}` | "
                   + " | ".join(f"`{cs[k]['build']}`" + (f" (tie of {cs[k]['tied'] + 1})" if cs[k]["tied"] else "")
                                if k in cs else "" for k in corners)
                   + f" | {every} |")
    return out


def _tradeoff(data: dict) -> list[str]:
    out = ["", "## The trade-off: mean leakage against worst arc delay", "",
           "Orders on the Pareto front at the grid's middle (no other order leaks less without being slower "
           "on its worst arc; tied leakages count as equal, so of tied orders the fastest), least leaky first, "
           "with their mean leakage and worst arc delay; orders whose figures are equal as written share a "
           "point.", "",
           "| cell | T | Pareto front (middle point) | front at the largest load |",
           "|---|---|---|---|"]
    for e in data["cells"]:
        ref = e["reference"]
        for c in e["corners"].values():
            orders = {o["cell"]: o for o in c["orders"]}
            # orders with the same (leakage, delay) as written share one point: name the first
            pts: dict[tuple, list[str]] = {}
            for n in c["pareto_front"]["mid"]:
                pts.setdefault((orders[n]["mean_leakage"], orders[n]["worst_arc_delay"]["mid"]), []).append(n)
            fr = "; ".join(f"`{_code(ns[0], ref)}`{f' (+{len(ns) - 1} equal)' if len(ns) > 1 else ''} {_w(lk)} "
                           f"{d * 1e12:.1f} ps" for (lk, d), ns in pts.items())
            out.append(f"| {ref} | {_temp(c)} | {fr} | {len(c['pareto_front']['max_load'])} of {len(c['orders'])} |")
    return out


def _per_state_full(data: dict) -> list[str]:
    out = ["", "## The least-leaky order per input state", "",
           "Per state (`when`): the order that leaks least in it (the reference where it is tied with it) and "
           "what it saves against the reference order in that state; states where the reference is the least "
           "leaky at every temperature are counted, not listed.", ""]
    for e in data["cells"]:
        ref = e["reference"]
        cs = list(e["corners"].values())
        rows = [st for st in e["states"] if any(c["per_state"][st]["best"] != c["reference"] for c in cs)]
        out.append(f"### {ref}: `{e['function']}`, {e['flavour']}")
        out.append("")
        if rows:
            out += ["| state | " + " | ".join(f"{_temp(c)}: least leaky | saving" for c in cs) + " |",
                    "|---|" + "---|---|" * len(cs)]
            for st in rows:
                row = [f"`{st}`"]
                for c in cs:
                    p = c["per_state"][st]
                    code = "reference" if p["best"] == c["reference"] else f"`{_code(p['best'], ref)}`"
                    row += [f"{code} {_w(p['leakage'])}", pct(p["saving_vs_reference"])]
                out.append("| " + " | ".join(row) + " |")
            out.append("")
        rest = len(e["states"]) - len(rows)
        out += [f"The reference is the least leaky in {'every' if not rows else 'the other'} {rest} state"
                f"{'s' if rest != 1 else ''} at every temperature." if rest else "", ""]
    return out


def _per_state_brief(s: dict) -> list[str]:
    out = ["", "## The least-leaky order per input state, in brief", "",
           "Per cell and temperature: in how many input states an order other than the reference leaks least "
           "(tied with the reference counts as the reference), and the state where it saves most against the "
           "reference there; the full report lists every state.", "",
           "| cell | T | states where another order leaks least | state of the largest saving | least leaky there "
           "| saving |", "|---|---|---|---|---|---|"]
    for e in s["cells"]:
        for c in e["corners"].values():
            p = row(c, "per_state")
            tail = (f"`{p['state']}` | `{p['best']}` {_w(p['leakage'])} | {pct(p['saving_vs_reference_fraction'])}"
                    if p["state"] else " | |")
            out.append(f"| {e['reference']} | {_temp(c)} | {p['states_where_another_order_leaks_least']} of "
                       f"{e['n_states']} | {tail} |")
    return out + [""]


def _spread(h: dict, kind: str) -> str:
    arc = h[f"{kind}_spread_arc"]
    return pct(h[f"{kind}_spread"], "", "none moved") + (f" ({arc})" if arc else "")


def _history(s: dict) -> list[str]:
    rows = []
    for e in s["cells"]:
        for c in e["corners"].values():
            if not c.get("history"):
                continue
            h = row(c, "history")
            rows.append(f"| {e['reference']} | {_temp(c)} | `{row(c, 'answer')['build']}` | {h['arcs']} | "
                        f"{_spread(h, 'delay')} | {_spread(h, 'slew')} | {pct(h['delay_settled_under'], '', 'none moved')} | "
                        f"{pct(h['slew_settled_under'], '', 'none moved')} |")
    if not rows:
        return []
    return ["## How far entry histories move each arc", "",
            "A node inside a stack that every device leaves off, or holds only a threshold short of a rail, keeps "
            "the charge the edge that entered the state left on it.  Each such edge is also characterised after "
            "every way of entering its start state by one input changing (`crell.benches.history`); the tables "
            "hold the largest.  Per order to build: the arcs with such edges, the largest spread of one grid "
            "point's delay and slew over its histories (smallest to largest, relative to the largest; on the "
            "screen points every history ran, elsewhere the histories the screen chose), and how far the "
            "settled start alone fell below the largest.  A hold check needs the smallest value; Crell's tables "
            "carry only the largest.", "",
            "| cell | T | build | arcs | delay spread (arc) | slew spread (arc) | settled below largest: delay "
            "| slew |", "|---|---|---|---:|---|---|---:|---:|"] + rows + [""]


def _checks_and_plots(s: dict) -> list[str]:
    ch = s["checks"]
    out = ["## Checks: the numbers above against direct runs", ""]
    if "entries" in ch:         # crell check
        out += [f"{ch['checker']}.", "",
                "| entry | corner | values | worst relative error | median | bound |", "|---|---|---|---|---|---|"]
        for e, by in ch["entries"].items():
            for corner, x in by.items():
                out.append(f"| {e} | {corner} | {x['values']} | {x['worst']:.2e} ({x['worst_at']}) | "
                           f"{x['median']:.2e} | {x['bound']} |")
        out += ["", f"The tight leakage gate's worst error over its limit: {ch['tight_leakage_worst_over_limit']:.3g}.",
                "", "Every value within its bound." if ch["all_within_bounds"] else
                f"**{ch['misses']} entries outside their bounds: see the command's error.**", ""]
    else:                       # a report written before crell check: the checks that shared the benches' code
        out += ["| what | values | worst relative error | median | bound |", "|---|---|---|---|---|"]
        for k, what in (("leakage", "leakage per state (Liberty)"), ("delay", "arc delay at the stated points (OpenSTA)"),
                        ("slew", "output slew at the stated points (OpenSTA)")):
            x = ch[k]
            out.append(f"| {what} | {x['values']} | {x['worst']:.2e} ({x['worst_at']}) | {x['median']:.2e} | "
                       f"{x['bound']} |")
        out += ["", "Every value within its bound." if ch["all_within_bounds"] else "**Values outside their bounds: "
                "see the command's error.**", "",
                "Written before `crell check`: the leakage check read its direct runs with the leakage bench's "
                "reader, and the delay and slew check ran the timing bench's decks and reader with the full library "
                "and its own fixed step; a 1 pA floor let a leakage value under 1.8 pW pass at twice its size.", ""]
    if "path_check" in s:
        pc = s["path_check"]
        out += [f"The fixed path ({pc['checker']}): {pc['values']} path delays of the reference, the order to build and "
                f"the best at any cost, OpenSTA against the direct runs: worst {pc['worst']:.2e} ({pc['worst_at']}), "
                f"median {pc['median']:.2e}, bound {pc['bound']}; "
                + ("every one within it." if pc["all_within_bounds"] else f"**{pc['misses']} outside it.**"), ""]
    out += [
            "## Plots", "",
            "- `errors.png`: histograms of the checks' relative errors."]
    stems = [plot_stem(f, s) for f in dict.fromkeys(e["function"] for e in s["cells"])]
    out.append("- `heatmap_<cell>.png`, `pareto_<cell>.png` per function: leakage per order and state (against the "
               "state's least-leaky order), and mean leakage against worst arc delay; cells " +
               ", ".join(f"`{x}`" for x in stems) + ".")
    if s.get("why"):
        out += ["- `rule_hits.png`: each rule's hit rate per cell and temperature (scored states).",
                "- `switchover.png`: 'Transistor and pin reordering', Fig. 10 on sky130: dISUB against dIRG per number of NCBs, per device "
                "and temperature, kit and what-if."]
    return out


TITLE = "# Which stack order to build: findings of `crell reorder`"


def markdown(s: dict) -> str:
    """The short report (findings.md), from `summary(data)` or a committed cut alone."""
    out = [TITLE, ""] + _header(s, full=False) + _rejected(s) + _intro(s) + _answers(s) + _per_state_brief(s)
    out += why_json.summary_markdown(s, _code) + _history(s) + _checks_and_plots(s)
    return "\n".join(out) + "\n"


def _rejected(s: dict) -> list[str]:
    """The libraries whose check missed (OUT/rejected/), each by name with its worst miss."""
    rej = s.get("libraries", {}).get("rejected") or []
    if not rej:
        return []
    out = [f"**{len(rej)} libraries missed their check and are in `rejected/`, not `liberty/`:**", ""]
    out += [f"- `{r['library']}`: {r['misses']} missed entries; the worst: {r['worst']}" for r in rej]
    return out + [""]


def markdown_full(data: dict) -> str:
    """The full report (findings_full.md), from the full findings: the short report's sections
    and every state's least-leaky order, and every scored state's steady states and verdicts."""
    s = summary(data)
    out = [TITLE + ", full report", ""] + _header(s, full=True) + _rejected(s) + _intro(s) + _answers(s)
    out += _tradeoff(data)
    out += _per_state_full(data) + why_json.summary_markdown(s, _code) + why_json.per_state_markdown(data, _code)
    out += _history(s) + _checks_and_plots(s)
    return "\n".join(out) + "\n"


def plot_stem(func: str, data: dict) -> str:
    """A file-name stem for a function: its first reference cell's name, without a flavour suffix."""
    ref = next(e["reference"] for e in data["cells"] if e["function"] == func)
    return ref[:-4] if ref.endswith("_hvt") else ref


def main(argv: list[str] | None = None) -> int:
    """python -m crell.reports.findings DIR [--commit TO [--sample CELL ...]]"""
    from .plots import write_plots
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(
        prog="python -m crell.reports.findings",
        description="Rewrite DIR's reports from DIR/findings.json alone: a run's full findings give findings.md, "
                    "findings_full.md and the plots; a committed cut gives findings.md.  With --commit TO: write "
                    "the committed cut of a run's full findings into TO (findings.json: the run header, the "
                    "summary the short report is made from and the CI sample's entries; findings.md from it; "
                    "the plots).")
    ap.add_argument("dir", type=Path, help="a folder holding findings.json")
    ap.add_argument("--commit", type=Path, metavar="TO", help="write the committed cut into this folder")
    ap.add_argument("--sample", action="append", metavar="CELL",
                    help=f"a reference cell whose entry the cut keeps (repeatable; default the CI sample: "
                         f"{', '.join(CI_SAMPLE)})")
    a = ap.parse_args(argv)
    try:
        path = a.dir / "findings.json"
        data = load(path)
        if a.commit is None:
            if "sample" in data:        # a committed cut: its short report only
                written = [a.dir / "findings.md"]
                atomic_write(written[0], markdown(summary(data)))
            else:
                written = [a.dir / "findings.md", a.dir / "findings_full.md"]
                atomic_write(written[0], markdown(summary(data)))
                atomic_write(written[1], markdown_full(data))
                written += write_plots(data, a.dir)
        else:
            if "sample" in data:
                raise CrellError(f"{path}: a committed cut already, not a run's full findings.json")
            c = cut(data, a.sample or CI_SAMPLE, "python -m crell.reports.findings " + shlex.join(argv),
                    crell_commit())
            a.commit.mkdir(parents=True, exist_ok=True)
            written = [a.commit / "findings.json", a.commit / "findings.md"]
            atomic_write(written[0], dumps(c, width=CUT_WIDTH) + "\n")
            atomic_write(written[1], markdown(summary(c)))
            written += write_plots(data, a.commit)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1
    for p in written:
        print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
