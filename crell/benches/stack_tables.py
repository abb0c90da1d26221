"""Per-device leakage tables for the table estimator of "Total leakage analysis with gate
tunnelling" (Sec. 2, EQ 1: Isub,k = Isub,1 x Sk x st), measured on the kit by ngspice.

    python -m crell.benches.stack_tables --temp 25 [--temp 125] --out DIR [--l UM ...] [-j N]

For each device model of Crell's family (nfet_01v8, pfet_01v8, pfet_01v8_hvt) and the kit's
special FETs (on their own width grid: GRIDS), at each channel length the kit's hd cells give it
(LENGTHS; `--l` adds lengths for the three family models), at a corner, one deck holds every
circuit, each with its own sources (far rail, rail, ON gate), and one .op solves them all.
Devices are written as Crell's cells write them: ad/as/pd/ps from the width
(crell.netlist.parse.diffusion), the kit's CDL stress distances.  nfet: the far rail
is VDD, the rail 0 V; pfet: mirrored.  Off gates and every body sit at the rail.  Circuits:

- ioff_<i>: one off device of widths_um[i], drain at the far rail: i_off, the drain junction
  (the junction fit) and GIDL;
- stack_<k>: k off devices of 1 um in series (k = 2..5);
- stack2_<i>_<j>: two off devices, top (output side) widths_um[i], bottom widths_um[j];
- igate_<l>: an ON device of 1 um (gate at the far rail); l = 0: drain and source at the
  rail (scenario 1); l >= 1: drain at the far rail over l off devices (scenario 3).

Every device's BSIM4 operating point is read (crell.benches.switchover's values and signs), and
Kirchhoff's current law is checked at every circuit's far-rail node and internal nodes against
the devices' own values, so a misread value or a non-operating point is an error.  A value not
printed, a failed .op, a channel current of the wrong sign is an error naming the device model,
the corner, the table entry and the deck; nothing is ever given a default.

The stack currents are the top (output-side) device's BSIM4 `id`: the current the stack draws
from the output node through its channels, so that the output node's current is that plus its
own junction and GIDL (the estimator, crell.estimate, adds junctions only at nodes at the far
rail from their body).  The internal nodes of an off stack sit within ~0.1-0.3 V of the rail,
but the kit's junctions saturate within a few kT/q, so their junction currents are not small
and are carried by the top device's channel; the bottom (rail-side) device's `id` leaves them
out.  That rail-side current is written too (`stack_factor_rail_side`, `stack2_rail_side`).
"""
from __future__ import annotations

import json
import math
import re
import shlex
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit, atomic_write, find_kit
from ..netlist.cases import NFET, PFET, PFET_HVT
from ..netlist.parse import diffusion
from .leakage import SIDES_ABS_PER_DEVICE, StateError
from .ngspice import NO_OPTRAN, Unreadable, blocks_by, failure, keep_failed, pool_map, printed, run, template
from .switchover import KCL_ABS, KCL_REL, VALUES, _geometry, _terminals, models_line

WIDTHS = (0.42, 0.65, 1.0, 1.5, 2.0, 3.0)      # um
UNIT = 1.0                  # um: the stacks' and the ON devices' width
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
SPECIAL_PFET_HVT = "sky130_fd_pr__special_pfet_01v8_hvt"
# the kit's special FETs are binned at W 0.36-0.42 um only (their tt model cards, at L 0.15 um:
# two bins meeting at 0.39 um); the kit's cells use 0.36 and 0.39 um: their own grid and unit
SPECIAL = ((0.36, 0.39, 0.41), 0.39)
GRIDS = {NFET: (WIDTHS, UNIT), PFET: (WIDTHS, UNIT), PFET_HVT: (WIDTHS, UNIT),
         SPECIAL_NFET: SPECIAL, SPECIAL_PFET_HVT: SPECIAL}     # model -> (widths, unit), um
MODELS = tuple(GRIDS)
L = 0.15                    # um: the kit's shortest channel, every device of Crell's own cells
# the channel lengths of every device of the kit's sky130_fd_sc_hd spice netlist, per model
# (tests/test_stack_tables.py reads the netlist and holds this to it): 0.18, 0.25 and 0.5 um in
# the delay, low-power and scan flip-flop cells; the kit's width bins are the same at each
LENGTHS = {NFET: (0.15, 0.18, 0.25, 0.5), PFET: (0.15,), PFET_HVT: (0.15, 0.18, 0.25, 0.5),
           SPECIAL_NFET: (0.15,), SPECIAL_PFET_HVT: (0.15,)}
EXTRA = (NFET, PFET, PFET_HVT)      # the models `--l` measures at other lengths
KS = (1, 2, 3, 4, 5)        # stack heights
BELOW = (0, 1, 2, 3, 4)     # off devices under the ON device (igate's keys)
UNITS = {"current": "A", "width": "um", "area": "um^2", "perimeter": "um"}
KEYS = ("model", "polarity", "corner", "temperature_C", "vdd_V", "l_um", "units", "run", "widths_um", "unit_um", "i_off",
        "stack_factor", "stack2", "igate", "igate_note", "junction_per_um2", "junction_per_um", "gidl_per_um",
        "stack_factor_rail_side", "stack2_rail_side", "junction", "gidl", "notes")
NOTES = ("i_off", "stack_factor", "stack2", "stack_factor_rail_side", "stack2_rail_side", "igate",
         "junction", "gidl", "isub", "kirchhoff")
_CORNER = re.compile(r"([a-z]+)_(n\d{2}|\d{3})C_(\d)v(\d{2})")


@dataclass(frozen=True)
class Circuit:
    """One circuit of the deck: devices (name, drain, gate, source, width) top down."""
    name: str
    entry: str          # the table entry it gives, as errors name it
    what: str
    devices: tuple[tuple[str, str, str, str, float], ...]

    @property
    def nodes(self) -> list[str]:
        return [n for n in dict.fromkeys(x for _, d, _, s, _ in self.devices for x in (d, s))
                if n not in ("far", "rail")]


def _off_stack(widths: list[float], top: str = "far", first: int = 1) -> list[tuple]:
    """Off devices in series from node `top` to the rail, top down."""
    devs, n = [], len(widths)
    for i, w in enumerate(widths):
        d = top if i == 0 else f"n{first + i - 1}"
        s = "rail" if i == n - 1 else f"n{first + i}"
        devs.append((f"x{first + i}", d, "rail", s, w))
    return devs


def circuits(widths=WIDTHS, unit: float = UNIT) -> list[Circuit]:
    out = [Circuit(f"ioff_{i}", f"i_off[{i}] ({w:g} um)", f"one off device of {w:g} um", tuple(_off_stack([w])))
           for i, w in enumerate(widths)]
    out += [Circuit(f"stack_{k}", f"stack_factor[{k}]", f"{k} off devices of {unit:g} um in series",
                    tuple(_off_stack([unit] * k))) for k in KS if k > 1]
    out += [Circuit(f"stack2_{i}_{j}", f"stack2[{i}][{j}] (top {wt:g} um, bottom {wb:g} um)",
                    f"off {wt:g} um over off {wb:g} um", tuple(_off_stack([wt, wb])))
            for i, wt in enumerate(widths) for j, wb in enumerate(widths)]
    for n in BELOW:
        on = ("x0", "rail", "gon", "rail", unit) if n == 0 else ("x0", "far", "gon", "n0", unit)
        below = _off_stack([unit] * n, top="n0") if n else []
        out.append(Circuit(f"igate_{n}", f"igate[{n}]", f"ON device of {unit:g} um over {n} off devices",
                           (on, *below)))
    return out


def polarity(model: str) -> str:
    return "n" if "nfet" in model else "p"


def label(model: str, l: float, corner: Corner) -> str:
    """How errors and run headers name one table."""
    return f"stack tables {model} l={l:g} {corner.name}"


def file_name(model: str, l: float, corner_name: str) -> str:
    """`<model>__l<l>__<corner>.json`: one table per model, channel length (um) and corner."""
    return f"{model}__l{l:g}__{corner_name}.json"


def tables_deck(model: str, corner: Corner, models: str, l: float = L) -> str:
    widths, unit = GRIDS[model]
    far, rail = (corner.vdd, 0.0) if polarity(model) == "n" else (0.0, corner.vdd)
    circuit_t, device_t, entry_t = template("stack_circuit.sp"), template("stack_device.sp"), template("stack_entry.sp")
    blocks, entries = [], []
    for c in circuits(widths, unit):
        devs = "\n".join(device_t.substitute(name=n, d=d, g=g, s=s, model=model, geometry=_geometry(w, l)).rstrip("\n")
                         for n, d, g, s, w in c.devices)
        blocks.append(circuit_t.substitute(circuit=c.name, what=c.what, devices=devs, v_far=f"{far:g}",
                                           v_rail=f"{rail:g}").rstrip("\n"))
        prints = "\n".join("print " + " ".join(f"@m.x{c.name}.{n}.m{model}[{v}]" for v in VALUES)
                           for n, *_ in c.devices)
        entries.append(entry_t.substitute(circuit=c.name, devices=prints,
                                          nodes=" ".join(f"v(x{c.name}.{n})" for n in c.nodes)).rstrip("\n"))
    return template("stack_tables.sp").substitute(
        model=model, l=f"{l:g}", corner=corner.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", models=models,
        no_optran=NO_OPTRAN, circuits="\n\n".join(blocks), entries="\n".join(entries))


@dataclass(frozen=True)
class CircuitOp:
    """One circuit's operating point: each device's BSIM4 values, node voltages, the current its
    far-rail source gives, the largest Kirchhoff residual (A)."""
    circuit: Circuit
    values: dict            # device -> {value: number}
    nodes: dict             # internal node -> V
    far: float              # A, into the circuit from its far-rail source
    kcl: float
    kcl_high: float         # at the VDD source's node (A)


def read_circuit(c: Circuit, model: str, v: dict[str, float]) -> CircuitOp:
    """A circuit's values from its `print` lines; a missing value, a Kirchhoff residual past the
    limit or a channel current of the wrong sign raises ValueError (its `why`)."""
    keys = [f"i(vf_{c.name})"] + [f"v(x{c.name}.{n})" for n in c.nodes]
    keys += [f"@m.x{c.name}.{n}.m{model}[{x}]" for n, *_ in c.devices for x in VALUES]
    missing = [k for k in keys if k not in v]
    if missing:
        raise ValueError(f"ngspice printed no value for {missing[0]} ({len(missing)} of {len(keys)} missing) "
                         "and no failure message")
    sign = 1 if polarity(model) == "n" else -1
    vals = {n: {x: v[f"@m.x{c.name}.{n}.m{model}[{x}]"] for x in VALUES} for n, *_ in c.devices}
    # current into the devices from each node; the body (at the rail) takes the rest
    into = {"far": 0.0, "rail": 0.0, "gon": 0.0, **{n: 0.0 for n in c.nodes}}
    for n, d, g, s, _ in c.devices:
        t = _terminals(vals[n], sign)
        for node, term in ((d, "d"), (g, "g"), (s, "s")):
            into[node] += t[term]
        into["rail"] -= t["d"] + t["g"] + t["s"]
    far = -v[f"i(vf_{c.name})"]
    # Kirchhoff at the node whose source sits at 0 V (nfet: the rail, pfet: the far rail), to
    # KCL_REL or KCL_ABS; at the source at VDD to the leakage bench's measured floor of that
    # source's roundoff, SIDES_ABS_PER_DEVICE per device (crell.benches.leakage: 1.2e-17 to
    # 1.8e-16 A per finger), which KCL_ABS is below (an nfet 2-stack of 3 um at l = 0.18 um:
    # the VDD source 2.3e-17 A from its devices' sum, the 0 V source 0)
    zero, high = ("rail", "far") if sign > 0 else ("far", "rail")
    src = {"far": far, "rail": -v[f"i(vr_{c.name})"]}
    kcl = max([abs(src[zero] - into[zero])] + [abs(into[n]) for n in c.nodes])
    limit = max(KCL_REL * abs(far), KCL_ABS)
    kcl_high = abs(src[high] - into[high])
    limit_high = max(limit, SIDES_ABS_PER_DEVICE * len(c.devices))
    if not (kcl <= limit and kcl_high <= limit_high):        # not a number fails
        raise ValueError(f"Kirchhoff residual {kcl:.3g} A at the 0 V source's node and the internal nodes "
                         f"(limit {limit:.3g} A), {kcl_high:.3g} A at the VDD source's node (limit "
                         f"{limit_high:.3g} A; far-rail current {far:.6g} A): a misread value or not an "
                         "operating point")
    for n, d, g, s, _ in c.devices:
        if g == "rail" and not vals[n]["id"] > 0:     # an off device conducts from the far side to the rail
            raise ValueError(f"off device {n}: channel current id = {vals[n]['id']:.6g} A, not from its drain "
                             "(far side) to its source")
    return CircuitOp(c, vals, {n: v[f"v(x{c.name}.{n})"] for n in c.nodes}, far, kcl, kcl_high)


def read_deck(out: str, model: str, corner: Corner, l: float = L) -> dict[str, CircuitOp]:
    """Every circuit's values out of ngspice's output (`@entry` blocks, stderr merged in).
    Raises StateError naming model, length, corner and table entry (the caller adds the deck)."""
    head = out.split("@entry ")[0]
    segs = blocks_by(out, "@entry ")
    bad = failure(head)
    if bad:     # one .op for every circuit: it failed for all of them
        raise StateError(f"{label(model, l, corner)}, every entry (one .op solves them all)",
                         f"operating point did not converge ({bad})")
    ops = {}
    for c in circuits(*GRIDS[model]):
        where = f"{label(model, l, corner)} {c.entry}: circuit {c.name}"
        if c.name not in segs:
            raise StateError(where, "ngspice never reached this circuit")
        seg, first = segs[c.name]
        bad = failure(seg)
        if bad:
            raise StateError(where, f"ngspice failed ({bad})")
        try:
            ops[c.name] = read_circuit(c, model, printed(seg, first))
        except (ValueError, Unreadable) as e:
            raise StateError(where, str(e)) from e
    return ops


def _g(x: float) -> str:
    return f"{x:.4g}"


def tables(ops: dict[str, CircuitOp], model: str, corner: Corner, l: float = L) -> dict:
    """The JSON table (without its run header) from every circuit's operating point."""
    widths, UNIT = GRIDS[model]         # the model's own grid and unit width
    widths = list(widths)
    n = len(widths)
    unit = widths.index(UNIT)
    dev = lambda name, x="x1": ops[name].values[x]
    i_off = [dev(f"ioff_{i}")["id"] for i in range(n)]
    i1 = i_off[unit]
    top = {k: dev(f"stack_{k}")["id"] for k in KS if k > 1}
    bottom = {k: dev(f"stack_{k}", f"x{k}")["id"] for k in KS if k > 1}
    s2_top = [[dev(f"stack2_{i}_{j}")["id"] for j in range(n)] for i in range(n)]
    s2_bot = [[dev(f"stack2_{i}_{j}", "x2")["id"] for j in range(n)] for i in range(n)]
    sign = 1 if polarity(model) == "n" else -1
    igate = {str(k): abs(_terminals(ops[f"igate_{k}"].values["x0"], sign)["g"]) / UNIT for k in BELOW}
    # the drain junction (reverse biased by VDD) of each off device: |ibd| = a x ad + p x pd
    dif = [diffusion(w) for w in widths]
    junc = [abs(dev(f"ioff_{i}")["ibd"]) for i in range(n)]
    for i, x in enumerate(junc):
        if not x > 0:
            raise StateError(f"{label(model, l, corner)} i_off[{i}]: circuit ioff_{i}",
                             f"the drain junction current ibd = {x!r} A: no reverse-biased junction")
    A = np.array([[d["ad"], d["pd"]] for d in dif])
    (ja, jp), *_ = np.linalg.lstsq(A, np.array(junc), rcond=None)
    fit_err = max(abs(A[i] @ [ja, jp] - junc[i]) / junc[i] for i in range(n))
    src = max(abs(dev(f"ioff_{i}")["ibs"]) for i in range(n))
    gidl = [abs(dev(f"ioff_{i}")["igidl"]) + abs(dev(f"ioff_{i}")["igisl"]) for i in range(n)]
    g_per = gidl[unit] / UNIT
    per = [g / w / g_per for g, w in zip(gidl, widths)] if g_per > 0 else []
    g_spread = (f"GIDL / W of the {n} widths is {min(per):.3g} to {max(per):.3g} x this (per width: `gidl`)"
                if per else "every width's igidl and igisl printed exactly 0")
    i_per = [x / w / (i1 / UNIT) for x, w in zip(i_off, widths)]
    isub = [abs(dev(f"ioff_{i}")["isub"]) / i_off[i] for i in range(n)]
    inner = (top[2] - bottom[2]) / top[2]
    v_int = ops["stack_2"].nodes["n1"]
    twin = abs(s2_top[unit][unit] / top[2] - 1)
    gates_zero = all(v == 0.0 for v in igate.values())
    allgate = max(abs(x) for c in ops.values() for d in c.values.values() for k, x in d.items() if k.startswith("ig")
                  and k not in ("igidl", "igisl"))
    rail = "0 V" if sign > 0 else f"{corner.vdd:g} V"
    far = f"{corner.vdd:g} V" if sign > 0 else "0 V"
    return {
        "model": model, "polarity": polarity(model), "corner": corner.name, "temperature_C": float(corner.temp),
        "vdd_V": float(corner.vdd), "l_um": float(l), "units": dict(UNITS),
        "widths_um": widths, "unit_um": UNIT,
        "i_off": i_off,
        "stack_factor": {"1": 1.0, **{str(k): top[k] / i1 for k in top}},
        "stack2": s2_top,
        "igate": igate,
        "igate_note": ("exactly 0 on this kit: every model card sets igcmod = igbmod = 0 (BSIM4 gate tunnelling "
                       "off); measured: igs igd igb igcs igcd of every device of every circuit printed 0"
                       if gates_zero and allgate == 0.0 else
                       f"measured, not 0: largest gate current of any device {allgate:.3g} A"),
        "junction_per_um2": float(ja), "junction_per_um": float(jp),
        "gidl_per_um": g_per,
        "junction": junc,
        "gidl": gidl,
        "stack_factor_rail_side": {"1": 1.0, **{str(k): bottom[k] / i1 for k in bottom}},
        "stack2_rail_side": s2_bot,
        "notes": {
            "i_off": f"BSIM4 id of one off device, l = {l:g} um, ad/as/pd/ps from the width "
                     "(crell.netlist.parse.diffusion), sa = sb = 0.265 sd = 0.28; drain at the far rail "
                     f"({far}), gate, source and body at the rail ({rail}); junction, GIDL and impact "
                     f"ionisation are not in id.  i_off / W is {min(i_per):.3g} to {max(i_per):.3g} x "
                     f"i_off({UNIT:g} um) / {UNIT:g} um over the widths: the kit's model cards are binned by width",
            "stack_factor": f"k off devices of {UNIT:g} um in series (gates and bodies at the rail): BSIM4 id of "
                            f"the top (output-side) device / i_off({UNIT:g} um); k = 1 is i_off itself.  The top "
                            "id is the current the stack draws from the output node, its internal nodes' "
                            f"junction currents included (k = 2: {inner:.3g} of it, internal node at "
                            f"{v_int:.4g} V): output-node current = this + the output node's own junction, "
                            "GIDL and isub",
            "stack2": "2-stacks: BSIM4 id of the top device (as stack_factor), A; row i the top width "
                      f"widths_um[i], column j the bottom width.  Precision: the {UNIT:g} um diagonal and the "
                      f"stack_factor[2] circuit, two copies of one circuit in the deck, differ by {twin:.2g}",
            "stack_factor_rail_side": "as stack_factor, from the bottom (rail-side) device's id: the channel "
                                      "current reaching the rail, without the internal nodes' junction currents",
            "stack2_rail_side": "as stack2, from the bottom (rail-side) device's id, A",
            "igate": f"|total gate current| (igs + igd + igb + igcs + igcd) / W of an ON device of {UNIT:g} um "
                     f"(gate at {far}, body at {rail}): key 0 drain and source at the rail (scenario 1), key l "
                     "drain at the far rail over l off devices (scenario 3)",
            "junction": f"|ibd| of each i_off device (drain junction reverse biased by VDD; `junction`, A per "
                        f"width) fit over the {n} widths by least squares as junction_per_um2 x ad + "
                        "junction_per_um x pd, ad = W x 0.29, pd = 2 (W + 0.29) "
                        f"(crell.netlist.parse.diffusion): worst residual {fit_err:.2g} of a width's |ibd|"
                        + ("; the area term is negative: the cards set permod = 1 (sidewall along pd - W) and no "
                           "jswgs (the gate edge's, BSIM4's default 0), and their area current jss is small, so "
                           "under this rule the current grows with W slower than pd does; the sum is the "
                           "measured current at every width" if ja < 0 else "")
                        + f"; the source junction (0 V across it) carries {src:.3g} A at most",
            "gidl": "|igidl| + |igisl| of the i_off device of "
                    f"{UNIT:g} um (gate at the rail, drain at the far rail: |Vdg| = VDD) / {UNIT:g} um; {g_spread}",
            "isub": f"impact ionisation (BSIM4 isub, drain to body) of the i_off devices, in no entry: "
                    f"{min(isub):.3g} to {max(isub):.3g} of i_off",
            "kirchhoff": "every circuit's sources and internal nodes checked against the devices' own values: "
                         f"worst residual {max(c.kcl for c in ops.values()):.3g} A at the 0 V source's node and "
                         f"the internal nodes (limit max({KCL_REL:g} x the far-rail current, {KCL_ABS:g} A)), "
                         f"{max(c.kcl_high for c in ops.values()):.3g} A at the VDD source's node (limit "
                         f"{SIDES_ABS_PER_DEVICE:g} A per device, ngspice's roundoff in a source at VDD: "
                         "crell.benches.leakage)",
        },
    }


def _measure(task) -> tuple[dict, str]:
    """Pool job: one model, channel length and corner -> (its table without the run header, its deck)."""
    kit, model, l, corner = task
    if model not in MODELS:
        raise CrellError(f"stack tables: {model} is not one of {', '.join(MODELS)}")
    if not (isinstance(l, (int, float)) and math.isfinite(l) and l >= L):
        raise CrellError(f"stack tables {model}: channel length {l!r} um is not a length of at least {L:g} um "
                         "(the kit's shortest)")
    if l not in LENGTHS[model] and model not in EXTRA:
        raise CrellError(f"stack tables {model}: measured at l = {', '.join(f'{x:g}' for x in LENGTHS[model])} "
                         f"um only (its width bins), not {l:g} um")
    if corner.process != kit.corner:
        raise CrellError(f"stack tables: corner {corner.name}: the kit's models are loaded at {kit.corner}")
    deck = tables_deck(model, corner, models_line(kit, model, "kit"), l)
    name = label(model, l, corner)
    r = run(deck, name, check=False)
    try:
        data = tables(read_deck(r.out, model, corner, l), model, corner, l)
        check_table(data, name, header=False)
    except (StateError, TableError) as e:   # a rejected run leaves the cache; the error names the kept deck
        raise keep_failed(r, e.where, e.why) from e
    r.raise_on_exit(name)
    return data, str(r.deck)


def _header(command: str | None, model: str, l: float, corner: Corner, deck: str) -> dict:
    from ..reports.findings import crell_commit
    return {"command": command or f"crell.benches.stack_tables.measure({model}, l={l:g}, {corner.name})",
            "commit": crell_commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
            "deck": deck}


def measure(kit: Kit, model: str, corner: Corner, jobs: int = 1, command: str | None = None, l: float = L) -> dict:
    """One model's table at channel length `l` (um) and `corner` (the JSON dict).  One deck: it
    runs in this process whatever `jobs` is (write_tables spreads tables over workers)."""
    data, deck = _measure((kit, model, l, corner))
    return {**data, "run": _header(command, model, l, corner, deck)}


def pairs(lengths=()) -> list[tuple[str, float]]:
    """(model, channel length) of every table: LENGTHS, and `lengths` for the EXTRA models."""
    extra = sorted({float(x) for x in lengths})
    return [(m, l) for m in MODELS for l in sorted(set(LENGTHS[m]) | (set(extra) if m in EXTRA else set()))]


def write_tables(kit: Kit, corners, out: Path, jobs: int = 1, command: str | None = None,
                 lengths=()) -> list[Path]:
    """Every model's table at each of its lengths (pairs) and every corner,
    `<out>/<model>__l<l>__<corner name>.json`, over `jobs` ngspice workers; every table is
    measured and checked before any file is written."""
    corners = list(corners)
    for m in MODELS:        # the model files are written here, once, not raced by the workers
        models_line(kit, m, "kit")
    tasks = [(kit, m, l, c) for c in corners for m, l in pairs(lengths)]
    got = pool_map(_measure, tasks, jobs)
    out = Path(out)
    paths = []
    for (_, m, l, c), (data, deck) in zip(tasks, got):
        p = out / file_name(m, l, c.name)
        atomic_write(p, json.dumps({**data, "run": _header(command, m, l, c, deck)}, indent=1) + "\n")
        paths.append(p)
    return paths


# ---- reading and checking a table ---------------------------------------------------------
class TableError(CrellError):
    """A table key that is missing or wrong: `where` (the file, or the run) and `why` (the key)."""
    def __init__(self, where, why: str):
        super().__init__(f"{where}: {why}")
        self.where, self.why = where, why


def _bad(where, key: str, why: str) -> TableError:
    return TableError(where, f"key {key}: {why}")


def _num(where, key: str, v, lo: float | None = None, strict: bool = False) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise _bad(where, key, f"{v!r} is not a finite number")
    if lo is not None and (v < lo or (strict and v == lo)):
        raise _bad(where, key, f"{v!r} is {'not above' if strict else 'below'} {lo:g}"
                               + (" (a negative current)" if v < 0 else ""))
    return float(v)


def _current(where, key: str, v, strict: bool = True) -> float:
    return _num(where, key, v, 0.0, strict)


def _keyed(where, key: str, v, keys) -> dict:
    want = [str(k) for k in keys]
    if not isinstance(v, dict):
        raise _bad(where, key, f"not an object with keys {', '.join(want)}")
    for k in want:
        if k not in v:
            raise _bad(where, f"{key}[{k}]", "missing")
    extra = sorted(set(v) - set(want))
    if extra:
        raise _bad(where, f"{key}[{extra[0]}]", f"not one of {', '.join(want)}")
    return v


def _matrix(where, key: str, v, n: int) -> None:
    if not isinstance(v, list) or len(v) != n:
        raise _bad(where, key, f"not a list of {n} rows (one per width)")
    for i, row in enumerate(v):
        if not isinstance(row, list) or len(row) != n:
            raise _bad(where, f"{key}[{i}]", f"not a list of {n} values (one per width)")
        for j, x in enumerate(row):
            _current(where, f"{key}[{i}][{j}]", x)


def _factors(where, key: str, v, i1: float, below=None) -> None:
    """Stack factors, k = 1 exactly 1.  The rail side (below=None): in (0, 1], falling with k
    unless the rise, as a current (x i1, i_off at the unit width), is within KCL_ABS, these
    circuits' Kirchhoff precision (pfet_01v8_hvt at l = 0.5 um: 1.6e-20 A at k = 3, 2.9e-20 A at 4).
    The top side: at or above the rail side's at every k (its channel current carries the
    internal nodes' junction currents too), not bound to fall: where junctions outweigh the
    channel (pfet_01v8_hvt at l = 0.25 um, 25 C: i_off 5.4e-16 A at 1 um) it is flat in k."""
    s = _keyed(where, key, v, KS)
    if s["1"] != 1.0:
        raise _bad(where, f"{key}[1]", f"{s['1']!r}, not 1 (one device is i_off itself)")
    for k in KS[1:]:
        x = _num(where, f"{key}[{k}]", s[str(k)])
        if below is not None:
            if not (x > 0 and x >= below[str(k)]):
                raise _bad(where, f"{key}[{k}]", f"{x!r} is below the rail side's {below[str(k)]!r}: the top "
                                                 "device passing less than reaches the rail")
            continue
        if not 0 < x <= 1:
            raise _bad(where, f"{key}[{k}]", f"{x!r} is not in (0, 1]")
        if not (x - s[str(k - 1)]) * i1 <= KCL_ABS:
            raise _bad(where, f"{key}[{k}]", f"{x!r} is above {key}[{k - 1}] = {s[str(k - 1)]!r} by "
                                             f"{(x - s[str(k - 1)]) * i1:.3g} A (past {KCL_ABS:g} A): "
                                             "a taller stack leaking more")


def check_table(data, where, header: bool = True) -> None:
    """Every key and value of a table; a bad one is a one-line TableError naming `where` and the
    key.  header=False: a table just measured, before its run header is added."""
    if not isinstance(data, dict):
        raise TableError(where, "not a JSON object (a stack table)")
    for k in KEYS:
        if k not in data and (header or k != "run"):
            raise _bad(where, k, "missing")
    if data["model"] not in MODELS:
        raise _bad(where, "model", f"{data['model']!r} is not one of {', '.join(MODELS)}")
    if data["polarity"] != polarity(data["model"]):
        raise _bad(where, "polarity", f"{data['polarity']!r}, but {data['model']} is {polarity(data['model'])!r}")
    temp = _num(where, "temperature_C", data["temperature_C"])
    vdd = _num(where, "vdd_V", data["vdd_V"], 0.0, True)
    m = _CORNER.fullmatch(data["corner"]) if isinstance(data["corner"], str) else None
    if not m or data["corner"] != Corner(m.group(1), vdd, temp).name:
        raise _bad(where, "corner", f"{data['corner']!r} is not the corner of {temp:g} C, {vdd:g} V")
    _num(where, "l_um", data["l_um"], 0.0, True)
    if data["units"] != UNITS:
        raise _bad(where, "units", f"not {UNITS}")
    if header:
        if not isinstance(data["run"], dict):
            raise _bad(where, "run", "not an object")
        for k in ("command", "commit", "date"):
            if not isinstance(data["run"].get(k), str) or not data["run"][k]:
                raise _bad(where, f"run.{k}", "missing or empty")
    ws = data["widths_um"]
    if not isinstance(ws, list) or len(ws) < 2:
        raise _bad(where, "widths_um", "not a list of 2 or more widths")
    ws = [_num(where, f"widths_um[{i}]", w, 0.0, True) for i, w in enumerate(ws)]
    if any(b <= a for a, b in zip(ws, ws[1:])):
        raise _bad(where, "widths_um", "not strictly increasing")
    unit = _num(where, "unit_um", data["unit_um"], 0.0, True)
    if unit not in ws:
        raise _bad(where, "unit_um", f"{unit:g} um is not one of widths_um (the stack factors' width)")
    n = len(ws)
    for k in ("i_off", "junction", "gidl"):
        if not isinstance(data[k], list) or len(data[k]) != n:
            raise _bad(where, k, f"not a list of {n} values (one per width)")
        for i, x in enumerate(data[k]):
            _current(where, f"{k}[{i}]", x, strict=k != "gidl")
    i1 = data["i_off"][ws.index(unit)]
    _factors(where, "stack_factor_rail_side", data["stack_factor_rail_side"], i1)
    _factors(where, "stack_factor", data["stack_factor"], i1, data["stack_factor_rail_side"])
    for k in ("stack2", "stack2_rail_side"):
        _matrix(where, k, data[k], n)
    g = _keyed(where, "igate", data["igate"], BELOW)
    for k in g:
        _current(where, f"igate[{k}]", g[k], strict=False)
    if not isinstance(data["igate_note"], str) or not data["igate_note"]:
        raise _bad(where, "igate_note", "missing or empty")
    for k in ("junction_per_um", "gidl_per_um"):
        _current(where, k, data[k], strict=False)
    # the area term may be negative (notes.junction); the current it gives at each width may not
    ja = _num(where, "junction_per_um2", data["junction_per_um2"])
    for i, w in enumerate(ws):
        d = diffusion(w)
        if not ja * d["ad"] + data["junction_per_um"] * d["pd"] > 0:
            raise _bad(where, "junction_per_um2", f"{ja!r} x ad + junction_per_um x pd is not a current above 0 "
                                                  f"at {w:g} um")
    notes = data["notes"]
    if not isinstance(notes, dict):
        raise _bad(where, "notes", "not an object")
    for k in NOTES:
        if not isinstance(notes.get(k), str) or not notes[k]:
            raise _bad(where, f"notes.{k}", "missing or empty")


def read_table(path) -> dict:
    """One table file, every key and value checked; a bad one is a one-line CrellError naming the
    file and the key."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise CrellError(f"{path}: cannot read the stack table ({e.strerror})") from None
    except (UnicodeDecodeError, ValueError) as e:
        raise CrellError(f"{path}: not a JSON stack table ({str(e).splitlines()[0]})") from None
    check_table(data, path)
    return data


# ---- command line ---------------------------------------------------------------------------
def summary(data: dict) -> str:
    """One line: i_off per um, S2..S5, junction and GIDL per unit."""
    u = data["unit_um"]
    i1 = data["i_off"][data["widths_um"].index(u)]
    s = " ".join(_g(data["stack_factor"][str(k)]) for k in KS[1:])
    r = " ".join(_g(data["stack_factor_rail_side"][str(k)]) for k in KS[1:])
    return (f"{data['model']:34} l={data['l_um']:<4g} {data['corner']}: i_off {_g(i1 / u)} A/um; S2..S5 {s} (rail side {r}); "
            f"junction {_g(data['junction_per_um2'])} A/um^2 + {_g(data['junction_per_um'])} A/um; "
            f"GIDL {_g(data['gidl_per_um'])} A/um; igate {'0' if not any(data['igate'].values()) else data['igate']}")


def _length(text: str) -> float:
    import argparse
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of um") from None
    if not (math.isfinite(v) and L <= v <= 100):
        raise argparse.ArgumentTypeError(f"{text} um is not a channel length from {L:g} to 100 um")
    return v


def main(argv: list[str] | None = None) -> int:
    from ..cli import _jobs, _Parser, _temp
    prog = "python -m crell.benches.stack_tables"
    ap = _Parser(prog=prog, description=__doc__.splitlines()[0])
    ap.add_argument("--temp", type=_temp, action="append", help="temperature in C (repeatable; default 25)")
    ap.add_argument("--out", type=Path, required=True, help="folder for <model>__l<l>__<corner>.json")
    ap.add_argument("--l", type=_length, action="append", default=[],
                    help=f"a channel length, um, to measure {', '.join(EXTRA)} at beside their kit lengths "
                         "(repeatable)")
    ap.add_argument("-j", "--jobs", type=_jobs, default=1)
    a = ap.parse_args(argv)
    command = shlex.join([*prog.split(), *(sys.argv[1:] if argv is None else argv)])
    t0 = time.monotonic()
    try:
        kit = find_kit()
        paths = write_tables(kit, [Corner(kit.corner, 1.8, t) for t in a.temp or [25.0]], a.out, a.jobs, command,
                             a.l)
        for p in paths:
            print(summary(read_table(p)))
    except CrellError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    print(f"{len(paths)} tables in {a.out}, {time.monotonic() - t0:.1f} s wall, {a.jobs} worker(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
