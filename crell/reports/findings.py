"""The findings of `crell reorder`: findings.json (machine-readable), findings.md (rendered
from the JSON alone, so a committed findings.json regenerates its findings.md) and the
plots (crell.reports.plots, also from the JSON alone).

Numbers are SI (W, s, F) with 6 significant digits; savings and delay costs are fractions
in the JSON and % in the Markdown.  Each cell lists its input states as Liberty `when`
strings (`states`); each order's `leakage` is a list in that order.
"""
from __future__ import annotations

import json
import statistics
from pathlib import Path

import numpy as np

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
    rel = [e for e, _ in errors]
    worst = max(errors) if errors else (0.0, "")
    counts, _ = np.histogram(np.clip(rel, HIST_EDGES[0], HIST_EDGES[-1]), bins=HIST_EDGES)
    return {"values": len(rel), "worst": _r(worst[0]), "worst_at": worst[1],
            "median": _r(statistics.median(rel)) if rel else 0.0, "bound": bound,
            "histogram": {"edges": HIST_EDGES, "counts": [int(c) for c in counts]}}


def check_figures(checks: dict) -> dict:
    """Worst and median relative error of each checked kind, with their histograms."""
    leak = [(r.error / abs(r.direct) if r.direct else 0.0, f"{r.cell} {r.when} {c.name}") for c, r in checks["leakage"]]
    out = {"leakage": _summary(leak, "5 % or 1 pA (direct .op, full kit library)")}
    for kind, tables in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
        rows = [(r.error / abs(r.spice), f"{r.cell} {r.pin} {r.sense} {r.table} slew {r.slew * 1e9:.4g} ns "
                 f"load {r.load * 1e12:.4g} pF {c.name}") for c, r in checks["delay"] if r.table in tables]
        out[kind] = _summary(rows, "5 % or 2 ps (OpenSTA report_dcalc against direct transient runs, "
                                   "full kit library)")
    ok = all(r.ok for _, r in checks["leakage"]) and all(r.ok for _, r in checks["delay"])
    out["all_within_bounds"] = ok
    return out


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


def build(out: Path, groups, corners, rankings, checks, points, state_prob, why=None, history=None) -> dict:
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
                 "ties": rk.ties, "build": rk.build.name, "most_leaky": rk.most.name}
            for key, against in (("saving_vs_most_leaky", rk.most), ("saving_vs_reference", rk.ref)):
                w, f = rk.saving(against)
                c[key] = {"W": _r(w), "fraction": _r(f)}
            c["delay_cost"] = {p: {"fraction": _r(rk.costs[rk.build.name][p][0]), "arc": rk.costs[rk.build.name][p][1]}
                               for p in POINTS}
            c["best_at_no_delay_cost"] = rk.best_free.name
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
            } for o in rk.orders]
            # every arc's delay, for the two orders the delay cost compares
            for o in c["orders"]:
                if o["cell"] in (rk.ref.name, rk.build.name):
                    o["delays"] = {p: {k: _r(v) for k, v in sorted(rk.by_name[o["cell"]].delays[p].items())}
                                   for p in POINTS}
            if history is not None:        # the order to build's arcs
                c["history"] = history_json(history[(rk.build.name, corner.name)])
            if why:
                c["why"] = why_json.cell_json(why["corners"][corner.name]["cells"][g.ref.name], g.ref.inputs,
                                              g.ref.name, rk.ref.name)
            entry["corners"][corner.name] = c
        picks = {c["build"] for c in entry["corners"].values()}
        entry["same_build_at_every_corner"] = len(picks) == 1
        cells.append(entry)
    data = {
        "tool": "crell reorder",
        "units": {"leakage": "W", "delay": "s", "slew": "s", "load": "F", "saving": "fraction", "delay_cost": "fraction"},
        "state_probabilities": str(state_prob.path.name) if state_prob.path else "uniform",
        "points": {p: {"input_slew": _r(s), "load": _r(l)} for p, (s, l) in points.items()},
        "tie": TIE,
        "checks": check_figures(checks),
        "cells": cells,
    }
    if why:
        data["why"] = why_json.top_json(why)
    return data


def dumps(obj, indent: int = 0) -> str:
    """JSON, one line per dict or list whose values are all scalars (a state's leakage, an
    order's delays), indented above that: small to commit, easy to diff."""
    flat = lambda x: not isinstance(x, (dict, list)) or not any(isinstance(v, (dict, list)) for v in
                                                                (x.values() if isinstance(x, dict) else x))
    if flat(obj):
        return json.dumps(obj)
    pad, inner = " " * indent, " " * (indent + 1)
    if isinstance(obj, dict):
        items = [f"{inner}{json.dumps(k)}: {dumps(v, indent + 1)}" for k, v in obj.items()]
        return "{\n" + ",\n".join(items) + f"\n{pad}}}"
    return "[\n" + ",\n".join(f"{inner}{dumps(v, indent + 1)}" for v in obj) + f"\n{pad}]"


def write_findings(out: Path, groups, corners, rankings, checks, points, state_prob, why=None, history=None) -> dict:
    from .plots import plot_files, write_plots
    data = build(out, groups, corners, rankings, checks, points, state_prob, why, history)
    text, path = dumps(data) + "\n", Path(out) / "findings.json"
    same = path.exists() and path.read_text() == text
    atomic_write(path, text)
    atomic_write(Path(out) / "findings.md", markdown(data))
    if not (same and all(p.exists() for p in plot_files(data, Path(out)))):    # the plots take seconds
        write_plots(data, Path(out))
    return data


# ---- the Markdown, from the JSON alone ----------------------------------------------------
def _w(x: float) -> str:
    """Power in the unit that reads best."""
    for unit, s in (("nW", 1e-9), ("pW", 1e-12), ("fW", 1e-15)):
        if abs(x) >= s or unit == "fW":
            return f"{x / s:.3g} {unit}"


def pct(f: float, sign: str = "+") -> str:
    """A fraction in % with one decimal; under 0.05 % it is 0.0 %, never -0.0 %."""
    return f"{100 * f:{sign}.1f} %" if abs(f) >= 5e-4 else "0.0 %"


def _temp(c: dict) -> str:
    return f"{c['temperature']:g} C"


def _code(name: str, ref: str) -> str:
    """An order's name without its reference cell's prefix (the order code: nBCA_pABC)."""
    base = ref + "_"
    return name[len(base):] if name.startswith(base) else name


def markdown(data: dict) -> str:
    pts = data["points"]
    mid, big = pts["mid"], pts["max_load"]
    corners = list(dict.fromkeys(k for e in data["cells"] for k in e["corners"]))
    temps = {k: _temp(c) for e in data["cells"] for k, c in e["corners"].items()}
    n_orders = sum(e["orders"] for e in data["cells"])
    out = [
        "# Which stack order to build: findings of `crell reorder`",
        "",
        f"{len(data['cells'])} cells, {n_orders} stack orders, each characterised by Crell's own ngspice runs "
        f"(sky130A, tt, 1.8 V) at {', '.join(_temp(c) for c in data['cells'][0]['corners'].values())}.  "
        f"Orders are named by their code: `n` then the pull-down's gates from the output to the rail, `p` the "
        f"pull-up's (`crell orders`).",
        "",
        f"- Mean leakage: over input states, weighted by their probabilities "
        f"({'every state equally likely, as `cell_leakage_power`' if data['state_probabilities'] == 'uniform' else 'from ' + data['state_probabilities']}).",
        f"- Delay cost: OpenSTA `report_dcalc` on every arc (`cell_rise`, `cell_fall` of every timing group) "
        f"of each order's Liberty at the grid's middle (input slew {mid['input_slew'] * 1e9:.4g} ns, load "
        f"{mid['load'] * 1e12:.4g} pF) and at its largest load ({big['input_slew'] * 1e9:.4g} ns, "
        f"{big['load'] * 1e12:.4g} pF); the cost is the largest change of any arc's delay against the "
        f"reference order (+: slower).",
        f"- A tie: orders within {data['tie']:.0e} of the least-leaky one's mean, which the bench cannot tell apart.  "
        f"The order to build is the tied one with the smallest delay cost: the reference itself when it is tied, "
        f"unless a tied order is faster on every arc.  Savings and the delay cost are the order to build's.",
        "- The trade-off uses each order's worst arc delay (the slowest arc at the point), the delay cost each "
        "arc's own change: an order can be faster on its worst arc and still slow one arc down.",
        "",
        "## Which order to build",
        "",
        "| cell | function | orders | T | build | mean leakage | saving vs most leaky | saving vs reference "
        "| delay cost, middle / largest load | least leaky at no delay cost |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for e in data["cells"]:
        ref = e["reference"]
        for c in e["corners"].values():
            least = next(o for o in c["orders"] if o["cell"] == c["build"])
            pick = f"`{_code(c['build'], ref)}`" + (f" (tie of {len(c['ties']) + 1})" if c["ties"] else "")
            if c["build"] == c["reference"]:
                pick += " = reference"
            sm, sr = c["saving_vs_most_leaky"], c["saving_vs_reference"]
            dc = c["delay_cost"]
            free = c["best_at_no_delay_cost"]
            out.append(f"| {ref} | `{e['function']}` | {e['orders']} | {_temp(c)} | {pick} | {_w(least['mean_leakage'])} "
                       f"| {_w(sm['W'])}, {pct(sm['fraction'], '')} | {_w(sr['W'])}, {pct(sr['fraction'], '')} "
                       f"| {pct(dc['mid']['fraction'])} / {pct(dc['max_load']['fraction'])} "
                       f"| `{_code(free, ref)}`{' = reference' if free == c['reference'] else ''} |")
    out += ["", "## Both temperatures", "",
            "| cell | reference | " + " | ".join(f"build at {temps[k]}" for k in corners) + " | the same? |",
            "|---|---|" + "---|" * len(corners) + "---|"]
    for e in data["cells"]:
        ref = e["reference"]
        cs = e["corners"]
        same = "yes" if e["same_build_at_every_corner"] else "**no: pick one for sign-off**"
        out.append(f"| {ref} | `{_code(next(iter(cs.values()))['reference'], ref)}` | "
                   + " | ".join(f"`{_code(cs[k]['build'], ref)}`" + (f" (tie of {len(cs[k]['ties']) + 1})"
                                                                       if cs[k]["ties"] else "") if k in cs else ""
                                for k in corners)
                   + f" | {same} |")
    out += ["", "## The trade-off: mean leakage against worst arc delay", "",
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
    out += ["", "## The least-leaky order per input state", "",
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
    out += why_json.markdown(data, _code)
    out += history_markdown(data)
    ch = data["checks"]
    out += ["## Checks: the numbers above against direct runs", "",
            "| what | values | worst relative error | median | bound |", "|---|---|---|---|---|"]
    for k, what in (("leakage", "leakage per state (Liberty)"), ("delay", "arc delay at the stated points (OpenSTA)"),
                    ("slew", "output slew at the stated points (OpenSTA)")):
        x = ch[k]
        out.append(f"| {what} | {x['values']} | {x['worst']:.2e} ({x['worst_at']}) | {x['median']:.2e} | {x['bound']} |")
    out += ["", "Every value within its bound." if ch["all_within_bounds"] else "**Values outside their bounds: see "
            "the command's error.**", "",
            "## Plots", "",
            "- `errors.png`: histograms of the checks' relative errors."]
    for f in dict.fromkeys(e["function"] for e in data["cells"]):
        stem = plot_stem(f, data)
        out.append(f"- `heatmap_{stem}.png`, `pareto_{stem}.png`: `{f}`: leakage per order and state "
                   f"(against the state's least-leaky order), and mean leakage against worst arc delay.")
    if data.get("why"):
        out += ["- `rule_hits.png`: each rule's hit rate per cell and temperature (scored states).",
                "- `switchover.png`: 000 Fig. 10 on sky130: dISUB against dIRG per number of NCBs, per device "
                "and temperature, kit and what-if."]
    return "\n".join(out) + "\n"


def history_markdown(data: dict) -> list[str]:
    rows = []
    for e in data["cells"]:
        for k, c in e["corners"].items():
            h = c.get("history")
            if not h:
                continue
            worst = lambda kind, key: max(((v[kind][key], a) for a, v in h.items() if kind in v), default=(0.0, ""))
            d, sl = worst("delay", "spread"), worst("slew", "spread")
            du, su = worst("delay", "settled_under"), worst("slew", "settled_under")
            rows.append(f"| {e['reference']} | {_temp(c)} | `{_code(c['build'], e['reference'])}` | {len(h)} | "
                        f"{pct(d[0], '')} ({d[1]}) | {pct(sl[0], '')} ({sl[1]}) | {pct(du[0], '')} | {pct(su[0], '')} |")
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


def plot_stem(func: str, data: dict) -> str:
    """A file-name stem for a function: its first reference cell's name, without a flavour suffix."""
    ref = next(e["reference"] for e in data["cells"] if e["function"] == func)
    return ref[:-4] if ref.endswith("_hvt") else ref


def main(argv: list[str] | None = None) -> int:
    """python -m crell.reports.findings DIR: rewrite DIR/findings.md and the plots from
    DIR/findings.json alone (as CI does for reports/)."""
    import sys
    from .plots import write_plots
    folder = Path((argv if argv is not None else sys.argv[1:])[0])
    data = json.loads((folder / "findings.json").read_text())
    atomic_write(folder / "findings.md", markdown(data))
    for p in [folder / "findings.md"] + write_plots(data, folder):
        print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
