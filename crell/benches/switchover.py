"""The switch-over count n of 'Transistor and pin reordering', Sec. 4.2 (Tables 9-10, Fig. 10, Algorithm 2), measured on the kit.

A stack: one conducting block (CB, W/L = 4, on) next to the output over m non-conducting blocks
(NCBs, off): one wide NCB of k parallel unit devices (W/L = 4k) and m-1 unit NCBs (W/L = 4).
The ISUB order puts the wide NCB next to the CB (widths descending from the top of the NCB
binding), the IRG order puts it at the rail (ascending).  dISUB = ISUB(IRG order) - ISUB(ISUB
order), dIRG = IRG(ISUB order) - IRG(IRG order); n is the number of NCBs at which dISUB < dIRG
(Algorithm 2: m < n sorts the NCBs for ISUB, else for IRG).  'Transistor and pin reordering', Sec. 4.2,
gives n = 3 on the paper's process.

nfet: a pull-down, output held at VDD, CB gate at VDD, NCB gates, rail and body at 0.  pfet: the
mirrored pull-up, output at 0, CB gate at 0, NCB gates, rail and body at VDD.  One deck per
device, temperature and model set holds every stack, each with its own output source; one .op.
Every device's BSIM4 operating point is read (`print @m.<path>[id]` ...).  ngspice gives a pfet's
currents in the nfet's signs: `_terminals` turns them into currents into each terminal, and each
stack's output current is checked against its CB's drain terminal and every internal node against
Kirchhoff's current law.  A value missing or misread, or an op that is not one, is an error naming
device, temperature, model set, k, m, order and the deck.

Model sets: "kit" (the trimmed kit library: igcmod = igbmod = 0, every gate current exactly 0) and
"whatif" (Kit.whatif_gate_tunnelling_lib: gate tunnelling switched on; NOT the kit).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from ..errors import CrellError
from ..kit import DEFAULT_KIT, Kit, NoKit, atomic_write, find_kit
from ..netlist.cases import NFET, PFET, PFET_HVT, STRESS
from ..netlist.parse import diffusion
from .leakage import StateError
from .ngspice import NO_OPTRAN, Unreadable, blocks_by, failure, keep_failed, pool_map, printed, run, template

DEVICES = (NFET, PFET, PFET_HVT)
TEMPS = (25.0, 125.0)
MODEL_SETS = ("kit", "whatif")
KS = (2, 3, 4)              # units in the wide NCB: OAI-k11..1, W/L = 4k (Tables 9-10)
MS = (2, 3, 4, 5)           # NCBs in the binding
ORDERS = ("isub", "irg")
W, L = 0.6, 0.15            # um: the unit device, W/L = 4 as in 'Transistor and pin reordering', Sec. 4.2
VDD = 1.8
VALUES = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd")
# Kirchhoff at every stack node, from the devices' own values: within KCL_REL of the stack's
# output current or KCL_ABS, whichever is larger.  Measured worst over the full sweep: 7.5e-18 A
# (nfet, 25 C, output current 8.4e-15 A), 0.38 of its limit: the op's own precision at these
# currents (the output source's current is quantised, as leakage.py notes), not physics.
KCL_REL, KCL_ABS = 1e-3, 2e-17
# 'Transistor and pin reordering', Sec. 4.2 gate-tunnelling (and GIDL) parameters read from the bound model card
TUNNEL_PARAMS = ("igcmod", "igbmod", "toxe", "toxref", "aigc", "bigc", "cigc", "nigc", "aigsd", "bigsd",
                 "cigsd", "aigbacc", "bigbacc", "cigbacc", "aigbinv", "bigbinv", "cigbinv", "nigbacc",
                 "nigbinv", "agidl", "bgidl", "cgidl", "egidl")


def _r(x: float) -> float:
    return float(f"{x:.6g}")


@dataclass(frozen=True)
class Stack:
    """One stack: its NCB widths (in unit devices) from the boundary node to the rail."""
    k: int
    m: int
    order: str

    @property
    def name(self) -> str:
        return f"k{self.k}m{self.m}{self.order}"

    @property
    def widths(self) -> list[int]:
        units = [1] * (self.m - 1)
        return [self.k] + units if self.order == "isub" else units + [self.k]

    @property
    def nodes(self) -> list[str]:
        """Internal nodes, top down: nb (CB / NCB binding boundary), n1 (NCB1's source: Vincb1) ..."""
        return ["nb"] + [f"n{j}" for j in range(1, self.m)]

    def devices(self) -> list[tuple[str, str, str, str]]:
        """(name, drain, gate, source): the CB, then each NCB's unit devices, top down."""
        devs = [("xc", "out", "gon", "nb")]
        for j, w in enumerate(self.widths, 1):
            d, s = self.nodes[j - 1], "rail" if j == self.m else f"n{j}"
            devs += [(f"xn{j}u{u}", d, "goff", s) for u in range(1, w + 1)]
        return devs

    def where(self, device: str, temp: float, model_set: str) -> str:
        return f"switchover {device} {temp:g} C models {model_set}: k={self.k} m={self.m} order {self.order}"


def stacks(ks=KS, ms=MS) -> list[Stack]:
    return [Stack(k, m, o) for k in ks for m in ms for o in ORDERS]


def _levels(device: str, vdd: float) -> dict[str, float]:
    """Pull-down (nfet) or the mirrored pull-up (pfet): output, on-gate, off-gate, rail/body."""
    if "nfet" in device:
        return {"v_out": vdd, "v_on": vdd, "v_off": 0.0, "v_rail": 0.0}
    return {"v_out": 0.0, "v_on": 0.0, "v_off": vdd, "v_rail": vdd}


def models_line(kit: Kit, device: str, model_set: str) -> str:
    if model_set == "kit":
        return f".include {kit.trimmed_lib({device})}"
    if model_set == "whatif":
        return f".include {kit.whatif_gate_tunnelling_lib({device})}"
    raise CrellError(f"switchover: unknown model set {model_set!r} (kit, whatif)")


def _geometry(w: float = W, l: float = L) -> str:
    """w, l, ad/as/pd/ps from the width and the kit's sa/sb/sd, as the family cells carry them."""
    return " ".join(f"{p}={v:.6g}" for p, v in {"w": w, "l": l, **diffusion(w), **STRESS}.items())


def switchover_deck(device: str, temp: float, models: str, model_set: str, ks=KS, ms=MS, vdd: float = VDD) -> str:
    lv = _levels(device, vdd)
    geo, stack_t, blocks, prints = _geometry(), template("switchover_stack.sp"), [], []
    for st in stacks(ks, ms):
        devs = "\n".join(f"{n} {d} {g} {s} body {device} {geo}" for n, d, g, s in st.devices())
        blocks.append(stack_t.substitute(stack=st.name, widths=" ".join(map(str, st.widths)), devices=devs,
                                         v_out=f"{lv['v_out']:g}"))
        prints += [f'echo "@stack {st.name}"',
                   f"print i(VOUT_{st.name}) " + " ".join(f"v(x{st.name}.{n})" for n in st.nodes)]
        prints += ["print " + " ".join(f"@m.x{st.name}.{n}.m{device}[{v}]" for v in VALUES) for n, *_ in st.devices()]
    return template("switchover.sp").substitute(
        device=device, model_set=model_set, temp=f"{temp:g}", vdd=f"{vdd:g}", models=models, no_optran=NO_OPTRAN,
        stacks="\n".join(blocks), prints="\n".join(prints), **{n: f"{x:g}" for n, x in lv.items() if n != "v_out"})


def _terminals(v: dict[str, float], sign: int) -> dict[str, float]:
    """BSIM4 values -> currents into the drain, gate and source (A; the body takes the rest).
    ngspice gives id (drain to source), ibd (body to drain), igidl, isub (drain to body), igd, igcd
    (gate to drain) ... in nfet signs: `sign` -1 for a pfet (checked: Kirchhoff holds on every pfet stack)."""
    return {"d": sign * (v["id"] + v["igidl"] + v["isub"] - v["ibd"] - v["igd"] - v["igcd"]),
            "g": sign * (v["igs"] + v["igd"] + v["igb"] + v["igcs"] + v["igcd"]),
            "s": sign * (-v["id"] + v["igisl"] - v["ibs"] - v["igs"] - v["igcs"])}


@dataclass(frozen=True)
class StackOp:
    """One stack's operating point (A, V); the paper's components ('Transistor and pin reordering', Sec. 4.2, Tables 9-10)."""
    stack: Stack
    isub: float         # channel current into the rail through the bottom NCB
    irg: float          # sum over NCB devices of |total gate current|
    ifg: float          # the CB's |total gate current|
    junction: float     # sum |ibd| + |ibs|, every device
    gidl: float         # sum |igidl| + |igisl|, every device
    total: float        # drawn from (pfet: sunk into) the output node's source
    nodes: dict[str, float]     # internal node voltages, top down
    max_gate: tuple[float, str]     # the largest |total gate current| of one device, and which
    kcl: float          # the largest Kirchhoff residual over the stack's nodes (A)

    @property
    def components(self) -> float:
        """ISUB + IRG + IFG + junction + GIDL ('Transistor and pin reordering', Tables 9-10:
        ITotal is IFG + IRG + ISUB)."""
        return self.isub + self.irg + self.ifg + self.junction + self.gidl

    def to_json(self) -> dict:
        return {"widths": self.stack.widths, "isub": _r(self.isub), "irg": _r(self.irg), "ifg": _r(self.ifg),
                "junction": _r(self.junction), "gidl": _r(self.gidl), "total": _r(self.total),
                "components": _r(self.components), "v_boundary": _r(self.nodes["nb"]),
                "v_incb1": _r(self.nodes.get("n1", float("nan"))), "nodes": {n: _r(x) for n, x in self.nodes.items()},
                "max_gate": _r(self.max_gate[0]), "kcl_residual": _r(self.kcl)}


def read_stack(st: Stack, device: str, v: dict[str, float]) -> StackOp:
    """A stack's values out of its `print` lines; raises StateError's `why` as ValueError."""
    keys = [f"i(vout_{st.name})"] + [f"v(x{st.name}.{n})" for n in st.nodes]
    keys += [f"@m.x{st.name}.{n}.m{device}[{x}]" for n, *_ in st.devices() for x in VALUES]
    missing = [k for k in keys if k not in v]
    if missing:
        raise ValueError(f"no value for {missing[0]} ({len(missing)} of {len(keys)} missing)")
    sign = 1 if "nfet" in device else -1
    vals = {n: {x: v[f"@m.x{st.name}.{n}.m{device}[{x}]"] for x in VALUES} for n, *_ in st.devices()}
    into = {"out": 0.0, **{n: 0.0 for n in st.nodes}}      # current into the devices from each node
    gates = {}
    for n, d, _, s in st.devices():
        t = _terminals(vals[n], sign)
        gates[n] = abs(t["g"])
        for node, term in ((d, "d"), (s, "s")):
            if node in into:
                into[node] += t[term]
    total = -v[f"i(vout_{st.name})"]        # the source's current into the output node
    kcl = max([abs(total - into["out"])] + [abs(into[n]) for n in st.nodes])
    limit = max(KCL_REL * abs(total), KCL_ABS)
    if not kcl <= limit:        # not a number fails
        raise ValueError(f"Kirchhoff residual {kcl:.3g} A over the stack's nodes (output current {total:.6g} A, "
                         f"limit {limit:.3g} A): a misread value or not an operating point")
    bottom = [n for n, _, _, s in st.devices() if s == "rail"]
    big = max(gates, key=gates.get)
    return StackOp(st, isub=abs(sum(vals[n]["id"] for n in bottom)),
                   irg=sum(g for n, g in gates.items() if n != "xc"), ifg=gates["xc"],
                   junction=sum(abs(x["ibd"]) + abs(x["ibs"]) for x in vals.values()),
                   gidl=sum(abs(x["igidl"]) + abs(x["igisl"]) for x in vals.values()),
                   total=abs(total), nodes={n: v[f"v(x{st.name}.{n})"] for n in st.nodes},
                   max_gate=(gates[big], big), kcl=kcl)


@dataclass(frozen=True)
class Row:
    """Both NCB orders of one (k, m): the deltas of 'Transistor and pin reordering', Sec. 4.2, Fig. 10."""
    k: int
    m: int
    isub_order: StackOp
    irg_order: StackOp

    @property
    def d_isub(self) -> float:
        return self.irg_order.isub - self.isub_order.isub

    @property
    def d_irg(self) -> float:
        return self.isub_order.irg - self.irg_order.irg

    @property
    def d_total(self) -> float:
        return self.irg_order.total - self.isub_order.total

    @property
    def d_junction(self) -> float:
        """As dIRG, for the junctions: what the IRG order saves of them (sky130's width- and
        position-dependent leakage at the boundary node, with GIDL)."""
        return self.isub_order.junction - self.irg_order.junction

    @property
    def d_gidl(self) -> float:
        return self.isub_order.gidl - self.irg_order.gidl

    @property
    def less_total(self) -> str:
        """The order that draws less from the output source (measured)."""
        return "isub" if self.d_total > 0 else "irg" if self.d_total < 0 else "equal"

    def to_json(self) -> dict:
        return {"k": self.k, "m": self.m, "isub_order": self.isub_order.to_json(),
                "irg_order": self.irg_order.to_json(), "d_isub": _r(self.d_isub), "d_irg": _r(self.d_irg),
                "d_total": _r(self.d_total), "d_junction": _r(self.d_junction),
                "d_gidl": _r(self.d_gidl), "irg_wins": self.d_isub < self.d_irg, "less_total": self.less_total}


def _irg_wins(r: Row) -> bool:
    return r.d_isub < r.d_irg


def switch_n(rows, k: int | None = None, wins=_irg_wins) -> int | None:
    """Algorithm 2's n: the smallest m at which dISUB < dIRG (`wins`) for every k (or for `k`);
    None if none."""
    rows = [r for r in rows if k is None or r.k == k]
    for m in sorted({r.m for r in rows}):
        if all(wins(r) for r in rows if r.m == m):
            return m
    return None


@dataclass
class Switchover:
    """One device, temperature and model set: every (k, m) row and the n they give."""
    device: str
    temp: float
    model_set: str
    vdd: float
    rows: tuple[Row, ...]
    deck: Path
    cpu: float = 0.0

    @property
    def n(self) -> int | None:
        return switch_n(self.rows)

    @property
    def n_per_k(self) -> dict[int, int | None]:
        return {k: switch_n(self.rows, k) for k in sorted({r.k for r in self.rows})}

    @property
    def n_total(self) -> int | None:
        """The same question asked of the total: the smallest m from which the IRG order draws
        less from the output source for every k; None if it never does."""
        return switch_n(self.rows, wins=lambda r: r.d_total < 0)

    @cached_property
    def max_gate(self) -> tuple[float, str]:
        """The largest |total gate current| of any device in any stack, and where."""
        ops = [op for r in self.rows for op in (r.isub_order, r.irg_order)]
        op = max(ops, key=lambda o: o.max_gate[0])
        return op.max_gate[0], f"{op.stack.name}.{op.max_gate[1]}" if op.max_gate[0] else "none: every gate current is 0"

    def to_json(self) -> dict:
        n = self.n
        return {"device": self.device, "temperature": self.temp, "model_set": self.model_set, "vdd": self.vdd,
                "unit": {"w": W, "l": L}, "n": n, "n_per_k": {str(k): x for k, x in self.n_per_k.items()},
                "n_total": self.n_total,
                "algorithm_2": "every m: sort for ISUB (dISUB >= dIRG everywhere)" if n is None else
                               f"m < {n}: sort for ISUB; m >= {n}: sort for IRG",
                "max_gate_current": {"value": _r(self.max_gate[0]), "where": self.max_gate[1]},
                "max_kcl_residual": _r(max(o.kcl for r in self.rows for o in (r.isub_order, r.irg_order))),
                "rows": [r.to_json() for r in self.rows]}


def read_switchover(out: str, device: str, temp: float, model_set: str, ks=KS, ms=MS) -> tuple[Row, ...]:
    """Every stack's values out of ngspice's output (`@stack` blocks, stderr merged in).  Raises
    StateError naming device, temperature, model set, k, m and order (the caller adds the deck)."""
    head = out.split("@stack ")[0]
    segs = blocks_by(out, "@stack ")
    sts = stacks(ks, ms)
    bad = failure(head)
    if bad:     # one .op for every stack: it failed for all of them
        raise StateError(sts[0].where(device, temp, model_set),
                         f"operating point did not converge ({bad}), for every stack of the deck")
    ops = {}
    for st in sts:
        where = st.where(device, temp, model_set)
        if st.name not in segs:
            raise StateError(where, "ngspice never reached this stack")
        seg, first = segs[st.name]
        bad = failure(seg)
        if bad:
            raise StateError(where, f"ngspice failed ({bad})")
        try:
            ops[st] = read_stack(st, device, printed(seg, first))
        except (ValueError, Unreadable) as e:
            raise StateError(where, str(e)) from e
    return tuple(Row(k, m, ops[Stack(k, m, "isub")], ops[Stack(k, m, "irg")]) for k in ks for m in ms)


def measure_deck(deck: str, device: str, temp: float, model_set: str, ks=KS, ms=MS, vdd: float = VDD) -> Switchover:
    label = f"switchover {device} {temp:g} C models {model_set}"
    r = run(deck, label, check=False)
    try:
        rows = read_switchover(r.out, device, temp, model_set, ks, ms)
    except StateError as e:     # a rejected run leaves the cache; the error names the kept deck
        raise keep_failed(r, e.where, e.why) from e
    r.raise_on_exit(label)
    return Switchover(device, temp, model_set, vdd, rows, r.deck, r.cpu)


def _measure(task) -> Switchover:
    """Pool job: one device, temperature and model set."""
    kit, device, temp, model_set, ks, ms, vdd = task
    deck = switchover_deck(device, temp, models_line(kit, device, model_set), model_set, ks, ms, vdd)
    return measure_deck(deck, device, temp, model_set, ks, ms, vdd)


def measure_switchover(kit: Kit, devices=DEVICES, temps=TEMPS, model_sets=MODEL_SETS, ks=KS, ms=MS,
                       vdd: float = VDD, jobs: int = 3) -> list[Switchover]:
    """Every device, temperature and model set: one deck each, over `jobs` ngspice workers."""
    for d in devices:       # the model files are written here, once, not raced by the workers
        for s in model_sets:
            models_line(kit, d, s)
    tasks = [(kit, d, t, s, tuple(ks), tuple(ms), vdd) for d in devices for t in temps for s in model_sets]
    return pool_map(_measure, tasks, jobs)


def gate_tunnelling_params(kit: Kit, device: str, w: float = W, l: float = L, temp: float = 25.0,
                           model_set: str = "kit") -> dict:
    """The gate-tunnelling and GIDL parameters of the model card ngspice binds to one device of
    width w and length l (um): `showmod` on the instance in a probe deck, so the bin is ngspice's
    own choice.  Card values; a card's l/w/p terms of these names are given when not 0.  The
    bin's name is under "bin"."""
    deck = template("switchover_probe.sp").substitute(
        device=device, w=f"{w:g}", l=f"{l:g}", temp=f"{temp:g}", models=models_line(kit, device, model_set),
        no_optran=NO_OPTRAN, geometry=_geometry(w, l))
    label = f"switchover probe {device} w={w:g} l={l:g} {temp:g} C models {model_set}"
    r = run(deck, label, check=False)
    text = r.out.partition("@showmod")[2]
    card = re.search(r"^\s*model\s+\S+:(\S+)\s*$", text, re.M)
    vals = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s+([-+0-9.eE]+)\s*", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    missing = [p for p in TUNNEL_PARAMS if p not in vals]
    if failure(r.out) or r.rc or not card or missing:
        raise keep_failed(r, label, f"showmod gave no model card or no {', '.join(missing) or 'bin'} "
                                    f"({failure(r.out) or 'no failure message'})")
    got = {"bin": card.group(1), **{p: vals[p] for p in TUNNEL_PARAMS}}
    got.update({f"{x}{p}": vals[f"{x}{p}"] for p in TUNNEL_PARAMS for x in "lwp" if vals.get(f"{x}{p}")})
    return got


def table(results: list[Switchover]) -> str:
    """The dISUB / dIRG table (A), one line per device, temperature, model set and (k, m)."""
    lines = [f"{'device':28} {'T':>4} {'models':7} {'k':>2} {'m':>2} {'dISUB':>11} {'dIRG':>11} "
             f"{'dTotal':>11} {'less total':10} {'Vincb1 isub/irg':>16}"]
    for s in results:
        for r in s.rows:
            lines.append(f"{s.device:28} {s.temp:4g} {s.model_set:7} {r.k:2} {r.m:2} {r.d_isub:11.4e} "
                         f"{r.d_irg:11.4e} {r.d_total:11.4e} {r.less_total:10} "
                         f"{r.isub_order.nodes['n1']:7.4f}/{r.irg_order.nodes['n1']:.4f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.benches.switchover",
                                 description="'Transistor and pin reordering', Sec. 4.2's switch-over count n on the kit: writes "
                                             "OUT/switchover.json and OUT/switchover.png")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    a = ap.parse_args(argv)
    try:
        kit = find_kit(a.kit)
    except NoKit as e:
        print(f"python -m crell.benches.switchover: error: {e}", file=sys.stderr)
        return 1
    t0 = time.monotonic()
    res = measure_switchover(kit, jobs=a.jobs)
    wall = time.monotonic() - t0
    params = {d: {s: gate_tunnelling_params(kit, d, model_set=s) for s in MODEL_SETS} for d in DEVICES}
    data = {"switchover": [s.to_json() for s in res], "gate_tunnelling_params": params}
    a.out.mkdir(parents=True, exist_ok=True)
    atomic_write(a.out / "switchover.json", json.dumps(data, indent=1) + "\n")
    from ..reports.plot_switchover import write_plot
    write_plot(data["switchover"], a.out / "switchover.png")
    print(table(res))
    for s in res:
        print(f"n {s.device} {s.temp:g} C {s.model_set}: {s.n} (per k {s.n_per_k}); largest |gate current| "
              f"{s.max_gate[0]:.3e} A at {s.max_gate[1]}")
    print(f"{len(res)} decks, {sum(s.cpu for s in res):.1f} s ngspice CPU, {wall:.1f} s wall, {a.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
