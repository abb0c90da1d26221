"""The findings' "why" part ('Transistor and pin reordering', Sec. 2-4 on this kit): JSON from crell.reorder.explain, and its
Markdown from the JSON alone.

JSON, per cell and corner (`why`): the devices in netlist order; per state (by `when`) whether
it is scored, the spread over orders, the least-leaky order, the off networks' bindings, every
device's steady state (LEAST, GATE, SUB1, SUB2, LG, RG, none) for the reference and, where it
is another order, the state's least-leaky order, their off networks annotated with states, the
reference's leakage split by mechanism (A), and, in a scored state, each rule's verdict as a
list (RULE_FIELDS: hit, excess, how many orders follow the rule, the worst of them by its order
code, the rule's pick as text, and for a miss the mechanism that grew most and by how much, A;
`verdict` reads it); per rule the hit rate and its pick of the order to build.  At the top: the
rules per corner, the switch-over measurement (n and every delta), the gate-tunnelling
parameters and the kit's rule (frozen, formed, evidence).  Compact, to stay a short report:
the family's findings.json is under 1 MB.
"""
from __future__ import annotations

from ..orders.score import HIT, SHORT, TRAINING, net_name
from ..states.states import when

RULE_ORDER = ("bindings", "alg3_n3", "alg3_kit", "alg3_total", "kit")
RULE_FIELDS = ("hit", "excess", "orders", "worst", "pick", "miss_mechanism", "miss_grew_A")


def order_code(name: str, ref: str) -> str:
    """An order's name without its reference cell's prefix (nBCA_pABC)."""
    return name[len(ref) + 1:] if name.startswith(ref + "_") else name


def verdict(state: dict, rule: str) -> dict:
    """A scored state's verdict for `rule`, as a dict of RULE_FIELDS (`miss` when it missed)."""
    v = dict(zip(RULE_FIELDS, state["rules"][rule]))
    if "miss_mechanism" in v:
        v["miss"] = {"mechanism": v.pop("miss_mechanism"), "grew_A": v.pop("miss_grew_A")}
    return v


def off_network(state: dict, who: str) -> str:
    return state["off_networks"].get(who, state["off_networks"]["reference"])


def _r(x):
    if isinstance(x, float):
        return float(f"{x:.6g}")
    if isinstance(x, dict):
        return {k: _r(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_r(v) for v in x]
    return x


def cell_json(scored: dict, inputs: list[str], ref: str, reference: str) -> dict:
    """One cell at one corner; `ref` the reference cell's name (order codes), `reference` its
    reference order."""
    out = {"devices": scored["devices"], "hit_rates": _r(scored["hit_rates"]), "build_pick": _r(scored["build_pick"]),
           "states": {}}
    for st, s in scored["states"].items():
        other = s["least"] != reference
        e = {"scored": s["scored"], "spread": s["spread"], "least": s["least"], "bindings": s["bindings"],
             "labels": {k: [SHORT[x] for x in v] for k, v in s["labels"].items() if k == "reference" or other},
             "off_networks": {k: v for k, v in s["off_networks"].items() if k == "reference" or other},
             "mechanisms": {"reference": {m: v for m, v in s["mechanisms"]["reference"].items() if m != "residual"}}}
        if s["scored"]:
            e["rules"] = {}
            for r, v in s["rules"].items():
                row = [v["hit"], v["excess"], v["orders"], order_code(v["worst"], ref), v["pick"]]
                if "miss" in v:
                    k = v["miss"]["mechanism"]
                    row += [k, v["miss"]["grew_A"][k]]
                e["rules"][r] = row
        out["states"][when(inputs, st)] = _r(e)
    return out


def top_json(why: dict) -> dict:
    """The parts of the findings that are not per cell."""
    kit_rule = {}
    for cname, c in why["corners"].items():
        choice, evidence = c["formed"]
        kit_rule[cname] = {
            "frozen": {net_name(p): pl.name for p, pl in sorted(c["frozen"].items())},
            "formed": {net_name(p): pl.name for p, pl in sorted(choice.items())},
            "evidence": _r(evidence)}
        kit_rule[cname]["same"] = all(kit_rule[cname]["frozen"].get(k) == v for k, v in kit_rule[cname]["formed"].items())
    return {
        "rules": {cname: [{"name": r.name, "what": r.what} for r in c["rules"]] for cname, c in why["corners"].items()},
        "n_kit": {cname: c["n_kit"] for cname, c in why["corners"].items()},
        "n_total": {cname: c["n_total"] for cname, c in why["corners"].items()},
        "hit": HIT,
        "training": list(TRAINING),
        "kit_rule": kit_rule,
        "switchover": [_switchover(s.to_json()) for s in why["switchover"]],
        "gate_tunnelling": _r(why["gate_tunnelling"]),
    }


def _switchover(e: dict) -> dict:
    """A switch-over entry with its deltas per (k, m), without each stack's own values
    (`python -m crell.benches.switchover` writes them all)."""
    keep = ("k", "m", "d_isub", "d_irg", "d_total", "d_junction", "d_gidl")
    return {**e, "rows": [{k: r[k] for k in keep} for r in e["rows"]]}


# ---- the summary the short report is made from ----------------------------------------------
PAPER_PLACEMENT = "CBs at the output, NCBs desc, CBs alg1"      # the kit's rule table compares with it
GATE_PARAMS = ("bin", "igcmod", "igbmod", "toxe", "aigc", "bigc", "cigc", "nigc", "agidl")


HIT_RATE = ("hits", "scored", "mean_excess")      # a rule's hit rate in the summary, as a list
BUILD_PICK = ("hit", "excess")                     # a rule's pick of the order to build, as a list


def corner_summary(w: dict) -> dict:
    """One cell's `why` at one corner, in brief: per rule [hits, scored states, mean excess]
    and its pick of the order to build [hit, excess]; the mechanism that grew most in each of
    `alg3_kit`'s misses, counted (in the order the states come)."""
    misses: dict[str, int] = {}
    for s in w["states"].values():
        if s["scored"] and not verdict(s, "alg3_kit")["hit"]:
            k = verdict(s, "alg3_kit")["miss"]["mechanism"]
            misses[k] = misses.get(k, 0) + 1
    return {"hit_rates": {r: [h[k] for k in HIT_RATE] for r, h in w["hit_rates"].items()},
            "build_pick": {r: [b[k] for k in BUILD_PICK] for r, b in w["build_pick"].items()},
            "alg3_kit_misses": misses}


def _named(y: dict) -> dict:
    """A corner_summary with its lists named."""
    return {"hit_rates": {r: dict(zip(HIT_RATE, v)) for r, v in y["hit_rates"].items()},
            "build_pick": {r: dict(zip(BUILD_PICK, v)) for r, v in y["build_pick"].items()},
            "alg3_kit_misses": y["alg3_kit_misses"]}


def states_brief(w: dict, ref: str) -> dict:
    """One cell's `why` per state, as the committed cut keeps it for a CI sample: per state
    whether it is scored, its least-leaky order (code), the steady state of every device of the
    reference (and of the least-leaky order where it is another), space-separated in the order
    of `devices`, and where scored whether each rule hits, in the order of RULE_ORDER ('1' a
    hit, '0' a miss)."""
    out = {}
    for st, s in w["states"].items():
        e = {"scored": s["scored"], "least": order_code(s["least"], ref),
             "labels": " ".join(s["labels"]["reference"])}
        if "least" in s["labels"]:
            e["least_labels"] = " ".join(s["labels"]["least"])
        if s["scored"]:
            e["hit"] = "".join("1" if verdict(s, r)["hit"] else "0" for r in RULE_ORDER)
        out[st] = e
    return {"devices": w["devices"], "states": out}


def top_summary(w: dict) -> dict:
    """The parts of `why` that are not per cell, in brief: the rules, n, the kit's rule with the
    chosen and the member placed as in 'Transistor and pin reordering' (PAPER_PLACEMENT), the
    switch-over count n with dISUB at k = 2 (m = 2, 3, ..) and the largest gate current, the
    gate-tunnelling parameters the report prints; the rules' descriptions of the first corner
    (the report lists those)."""
    kit_rule = {}
    for cname, k in w["kit_rule"].items():
        ev = {net: {"chosen": e["chosen"],
                    "members": [next(m for m in e["members"] if m["rule"] == e["chosen"])]
                    + [m for m in e["members"] if m["rule"] == PAPER_PLACEMENT and m["rule"] != e["chosen"]]}
              for net, e in k["evidence"].items()}
        kit_rule[cname] = {**k, "evidence": ev}
    sw = [{**{k: e[k] for k in ("device", "temperature", "model_set", "n", "n_total")},
           "max_gate_current": e["max_gate_current"]["value"],
           "d_isub_k2": [r["d_isub"] for r in sorted((r for r in e["rows"] if r["k"] == 2), key=lambda r: r["m"])]}
          for e in w["switchover"]]
    first = next(iter(w["rules"]))
    return {"rules": {first: w["rules"][first]}, "n_kit": w["n_kit"], "n_total": w["n_total"], "hit": w["hit"],
            "training": w["training"], "kit_rule": kit_rule, "switchover": sw,
            "gate_tunnelling": {d: {k: p[k] for k in GATE_PARAMS} for d, p in w["gate_tunnelling"].items()}}


# ---- Markdown ------------------------------------------------------------------------------
def _pct(f: float | None) -> str:
    return "not scored" if f is None else f"{100 * f:.1f} %"


def _n(n) -> str:
    return "none (m <= 5)" if n is None else str(n)


def _amp(x: float) -> str:
    for unit, s in (("nA", 1e-9), ("pA", 1e-12), ("fA", 1e-15), ("aA", 1e-18)):
        if abs(x) >= s:
            return f"{x / s:.3g} {unit}"
    return f"{x:.2g} A"


def _t(text: str) -> str:
    """Text for a table cell: a parallel group's '|' escaped (GFM)."""
    return text.replace("|", "\\|")


def _carried(m: dict) -> str:
    """'channel 62 %, junction 38 %': the mechanisms carrying at least 5 % of a state's leakage."""
    parts = sorted(((m[k] / m["total"], k) for k in ("channel", "junction", "gidl", "gate") if m["total"]), reverse=True)
    return ", ".join(f"{k} {100 * f:.0f} %" for f, k in parts if f >= 0.05)


def _verdict(v: dict) -> str:
    return "hit" if v["hit"] else f"+{_pct(v['excess'])}"


def summary_markdown(summ: dict, code) -> list[str]:
    """The "why" sections of the short report, from the summary (crell.reports.findings.summary:
    `why` from top_summary, each cell's corners' `why` from corner_summary); `code(name, ref)`
    shortens an order's name."""
    w = summ.get("why")
    if not w:
        return []
    out = ["## Why an order leaks less ('Transistor and pin reordering', Sec. 2-4, on this kit)", "",
           "Every device of every order is classified in every input state from the device bench's `.op` "
           "(terminal voltages read from ngspice, never from logic): a terminal within VDD/3 of the device's "
           "body rail is near it, within VDD/3 of the other rail far, and a far level within 0.05 VDD of the "
           "rail full (else weak: passed through a conducting device).  Then the paper's Fig. 1: gate off, both ends "
           "near: S1 (LEAST); on, both near: S2 (GATE); off, one end far: S3 (SUB2 if the far end is full, "
           "SUB1 if weak: Sec. 3, Fig. 2); on, both far: S4 (LG); off, both far: S5 (RG).  A device that "
           "fits none is flagged `none`.  Each state's leakage splits by mechanism over the off networks: "
           "channel current into the rail (subthreshold), junction, GIDL, and gate currents (BSIM4's "
           "operating-point values, summing to the cell's leakage within the bench's roundoff).",
           "",
           f"Rules scored, per state, against every order's measured leakage: a **hit** when every order that "
           f"follows the rule leaks within {100 * w['hit']:.1f} % of the state's least-leaky order, else its "
           f"**excess** (the worst such order's).  States where all orders lie within {100 * w['hit']:.1f} % "
           f"cannot tell rules apart and are not scored.", ""]
    first = next(iter(w["rules"].values()))
    out += [f"- `{r['name']}`: {r['what']}" for r in first]
    out += ["", "### The switch-over count n on sky130 ('Transistor and pin reordering', Sec. 4.2, Tables 9-10, Fig. 10)", "",
            "OAI-k11..1 stacks (one CB of W/L 4 over m NCBs, one of them k parallel unit devices), k = 2..4, "
            "m = 2..5: dISUB (what the ISUB order saves in subthreshold) against dIRG (what the IRG order saves "
            "in reverse gate current).  n is the smallest m at which dISUB < dIRG for every k.", "",
            "| device | T | n, kit | n, what-if | dISUB, kit (m = 2 .. 5, k = 2) | largest gate current, kit / what-if "
            "| m from which the IRG order leaks less in total |", "|---|---|---|---|---|---|---|"]
    sw = w["switchover"]
    for e in sw:
        if e["model_set"] != "kit":
            continue
        wi = next((x for x in sw if x["device"] == e["device"] and x["temperature"] == e["temperature"]
                   and x["model_set"] == "whatif"), None)
        out.append(f"| `{e['device'].replace('sky130_fd_pr__', '')}` | {e['temperature']:g} C | {_n(e['n'])} | "
                   f"{_n(wi['n']) if wi else '-'} | {' / '.join(_amp(x) for x in e['d_isub_k2'])} | "
                   f"{_amp(e['max_gate_current']) if e['max_gate_current'] else '0'} / "
                   f"{_amp(wi['max_gate_current']) if wi else '-'} | {_n(e['n_total'])} |")
    gt = w["gate_tunnelling"]
    out += ["", "Gate tunnelling in the kit's model cards (the bin the unit device uses):", "",
            "| device | bin | igcmod | igbmod | toxe (m) | aigc | bigc | cigc | nigc | agidl |", "|---|---|---|---|---|---|---|---|---|---|"]
    for d, p in gt.items():
        out.append(f"| `{d.replace('sky130_fd_pr__', '')}` | {p['bin']} | {p['igcmod']:g} | {p['igbmod']:g} | "
                   f"{p['toxe']:.4g} | {p['aigc']:g} | {p['bigc']:g} | {p['cigc']:g} | {p['nigc']:g} | {p['agidl']:g} |")
    no_gate = all(p["igcmod"] == 0 and p["igbmod"] == 0 for p in gt.values())
    if no_gate:
        out += ["", "**The kit has no gate tunnelling**: every card sets igcmod = igbmod = 0, so every gate current "
                "is exactly 0, dIRG = 0 and n does not exist: Algorithm 2 sorts the NCBs for ISUB (widest on the "
                "output side) at every m, and Algorithm 3 with the kit's n is that of 'Transistor and pin "
                "reordering' (Sec. 4.3) with the IRG branch never taken.  The what-if copy of the models "
                "(written at run time outside the repository, "
                "labelled *not the kit*: igcmod = igbmod = 1, the kit's own tunnelling parameters) gives gate "
                "currents of at most the what-if column above, orders below dISUB: n still does not exist.  What "
                "IRG does in 'Transistor and pin reordering' (Sec. 4.2, on the paper's process), junction "
                "leakage and GIDL do here: the last column gives the m "
                "from which the IRG order leaks less *in total*."]
    # hit rates
    out += ["", "### Do the rules pick the least-leaky order?", "",
            "Per cell and temperature: hits of scored states, the mean excess over them, and the rule's pick of "
            "the order to build (the orders that follow it in the largest share of the reference's leakage) "
            "against the order `crell reorder` builds.", "",
            "| cell | T | scored states | " + " | ".join(f"`{r}`" for r in RULE_ORDER) + " | build: "
            + " / ".join(f"`{r}`" for r in RULE_ORDER) + " |",
            "|---|---|---|" + "---|" * len(RULE_ORDER) + "---|"]
    totals: dict = {}
    for e in summ["cells"]:
        for c in e["corners"].values():
            y = _named(c["why"])
            hr = y["hit_rates"]
            scored = hr[RULE_ORDER[0]]["scored"]
            cells = [f"{hr[r]['hits']}/{hr[r]['scored']} ({_pct(hr[r]['mean_excess'])})" for r in RULE_ORDER]
            picks = " / ".join(_verdict(y["build_pick"][r]) for r in RULE_ORDER)
            out.append(f"| {e['reference']} | {c['temperature']:g} C | {scored} of {e['n_states']} | "
                       + " | ".join(cells) + f" | {picks} |")
            for r in RULE_ORDER:
                t = totals.setdefault((c["temperature"], r), [0, 0, 0.0, 0])
                t[0] += hr[r]["hits"]
                t[1] += hr[r]["scored"]
                if hr[r]["scored"]:
                    t[2] += hr[r]["mean_excess"] * hr[r]["scored"]
                t[3] += y["build_pick"][r]["hit"]
    for temp in sorted({t for t, _ in totals}):
        cells = [f"**{totals[(temp, r)][0]}/{totals[(temp, r)][1]}** "
                 f"({_pct(totals[(temp, r)][2] / totals[(temp, r)][1] if totals[(temp, r)][1] else None)})"
                 for r in RULE_ORDER]
        n_cells = sum(1 for e in summ["cells"] for c in e["corners"].values() if c["temperature"] == temp)
        out.append(f"| all | {temp:g} C | | " + " | ".join(cells) + " | "
                   + " / ".join(f"{totals[(temp, r)][3]} of {n_cells}" for r in RULE_ORDER) + " |")
    # the kit's rule
    out += ["", "### The kit's rule: formed on some functions, scored on the others", "",
            f"Formed per temperature and network device on `{'`, `'.join(w['training'])}` (both flavours): "
            "the member of the family (CBs on the output or the rail side; NCBs by Algorithm 2 with the total's "
            "n, by W/L descending, ascending or free from the output side; CBs by Algorithm 1 or free) that hits "
            "most scored states there, then the least mean excess, then the one closest to Algorithm 3 of "
            "'Transistor and pin reordering' (Sec. 4.3); scored on "
            "the other functions.  States whose off chains are of several devices are left out of the forming.", "",
            "| corner | network device | chosen | training: hits (mean excess) | scored on: hits (mean excess) | "
            "the paper's placement (CBs at the output, NCBs desc, Alg. 1): "
            "training / scored on |", "|---|---|---|---|---|---|"]
    for cname, k in w["kit_rule"].items():
        for net, ev in k["evidence"].items():
            ch = next(m for m in ev["members"] if m["rule"] == ev["chosen"])
            paper = next(m for m in ev["members"] if m["rule"] == PAPER_PLACEMENT)
            f = lambda m, s: f"{m[s]['hits']}/{m[s]['scored']} ({_pct(m[s]['mean_excess'])})"
            out.append(f"| {cname} | {net} | {ev['chosen']} | {f(ch, 'training')} | {f(ch, 'scored_on')} | "
                       f"{f(paper, 'training')} / {f(paper, 'scored_on')} |")
        if not k["same"]:
            out.append(f"| {cname} | | **formed here {k['formed']} differs from the frozen rule {k['frozen']}** | | | |")
    # the verdict per cell
    out += ["", "### Per function and flavour: do the paper's rules pick the order to build, and why", ""]
    for e in summ["cells"]:
        ref = e["reference"]
        lines = []
        for c in e["corners"].values():
            y = _named(c["why"])
            bp = y["build_pick"]["alg3_kit"]
            misses = y["alg3_kit_misses"]
            mech = max(misses, key=misses.get) if misses else None      # the first of the most
            hr = y["hit_rates"]["alg3_kit"]
            lines.append(f"{c['temperature']:g} C: Algorithm 3 {'picks' if bp['hit'] else 'does not pick'} the order "
                         f"to build" + ("" if bp["hit"] else f" (its pick leaks {_pct(bp['excess'])} more)")
                         + f"; {hr['hits']} of {hr['scored']} scored states hit"
                         + (f", the misses' growing mechanism mostly {mech} ({misses[mech]} of {sum(misses.values())})"
                            if mech else "")
                         + f"; the kit's rule: {'picks' if y['build_pick']['kit']['hit'] else 'does not pick'} it, "
                         f"{y['hit_rates']['kit']['hits']} of {y['hit_rates']['kit']['scored']} states.")
        out.append(f"- **{ref}** (`{e['function']}`, {e['flavour']}): " + " ".join(lines))
    out.append("")
    return out


def per_state_markdown(data: dict, code) -> list[str]:
    """The full report's per-state tables, from the full findings."""
    if not data.get("why"):
        return []
    out = ["### Per state: steady states, bindings and each rule's verdict", "",
            "Scored states only.  The off networks' non-conducting chains as the reference stands (CB1/CB2: "
            "conducting block of Algorithm 1's case 1 or 2, with its conducting (CT) and non-conducting (NCT) "
            "W/L; NCB with its W/L); the off networks from the output to the rail, each device with its steady "
            "state (LEAST, GATE, SUB1, SUB2, LG, RG), for the state's least-leaky order and the reference, and "
            "the mechanisms that carry the reference's leakage (5 % or more of it); what "
            "Algorithm 3 with the kit's n and the kit's rule build (`~`: either order); the verdicts in the order "
            + ", ".join(f"`{r}`" for r in RULE_ORDER) + "; where `alg3_kit` misses, the mechanism that grew most "
            "from the least-leaky order to its worst order.", ""]
    for e in data["cells"]:
        ref = e["reference"]
        out += [f"#### {ref}: `{e['function']}`, {e['flavour']}", "",
                "| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds "
                "| verdicts | `alg3_kit` miss |", "|---|---|---|---|---|---|---|---|---|---|"]
        for c in e["corners"].values():
            for stw, s in c["why"]["states"].items():
                if not s["scored"]:
                    continue
                v = " / ".join(_verdict(verdict(s, r)) for r in RULE_ORDER)
                miss = verdict(s, "alg3_kit").get("miss")
                mtxt = f"{miss['mechanism']} +{_amp(miss['grew_A'])}" if miss else ""
                least = "reference" if s["least"] == c["reference"] else f"`{code(s['least'], ref)}`"
                bind = "; ".join(b.split(": ", 1)[1] for b in s["bindings"])
                out.append(f"| {c['temperature']:g} C | `{stw}` | {_t(bind)} | {least}: {_t(off_network(s, 'least'))} | "
                           f"{_t(off_network(s, 'reference'))} | {_carried(s['mechanisms']['reference'])} | "
                           f"{_t(verdict(s, 'alg3_kit')['pick'])} | "
                           f"{_t(verdict(s, 'kit')['pick'])} | {v} | {mtxt} |")
        out.append("")
    return out

