"""The check's own direct runs of the delay cost's path, and its gate against OpenSTA.

The path (the point crell.orders.rank.path_point states): port in -> PATH_INVERTER (the driver) -> the cell's
pin -> the cell's output -> PATH_INVERTER (the next stage) -> port out with the load; the
cell's other inputs on ideal sources at a side state.  An arc is (pin, timing_sense, the
cell's output edge as cell_rise / cell_fall); its path delay runs from `in` crossing the
input threshold to `out` crossing the output threshold (the kit header's, 50 % of VDD).

Nothing here comes from Crell's benches, its STA driver or its Liberty writer.  The kit
Liberty's header gives the thresholds, `slew_derate_from_library`, `nom_voltage` and the
`voltage_map` of the supply ports; the netlists give the ports (an input drives only gates,
the output is the one other non-supply port).  Every deck loads the kit's FET model files
that the check's own code picks from the kit's `.lib` section (crell.checks.models).  One
deck of the cell alone (templates/path_states.sp) gives its output level in every input
state by .op (so which side states sensitise a pin is measured, not taken from a function);
then decks of at most MOST_PATHS path instances (templates/path.sp), one transient each, a
path instance per pin, side state, pin edge and history (the settled start, and an entry by
each input, as crell.checks.direct builds its timing instances) whose output switches by
those levels.  Each arc's direct delay is the largest over its side
states and histories, as the Liberty's tables hold the largest.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import CrellError
from . import direct, models
from .liberty import THRESHOLDS, CheckError, header_text
from .logic import state_text

PATH_INVERTER = "crell_inv"     # the path's driver and next stage: the .subckt of the inverter netlist given
PATH_REL = 0.10     # the statement of work's bound for a path replayed in ngspice: 10 % per path
EXTRA_WAIT = 1e-9   # after direct.wait: the two stages the path adds to the cell
SENSES = ("positive_unate", "negative_unate")
DELAYS = ("cell_rise", "cell_fall")


def arc_key(pin: str, sense: str, table: str) -> str:
    """An arc as the findings name its path delay: 'A negative_unate cell_fall'."""
    return f"{pin} {sense} {table}"


# ---- what the run needs from the kit's header and the netlists -------------------------------
@dataclass(frozen=True)
class Header:
    th: dict[str, float]            # Liberty's thresholds (%) and slew_derate_from_library
    vdd: float                      # V, nom_voltage
    voltages: dict[str, float]      # voltage_map: supply name -> V


def header(kit_liberty: Path) -> Header:
    """Thresholds, derate, nom_voltage and voltage_map from the kit Liberty's header (the lines
    before its first cell), read here; a missing one is an error naming the file and attribute."""
    text = header_text(kit_liberty)

    def num(name: str) -> float:
        m = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
        if not m:
            raise CheckError(f"{kit_liberty}: no {name} in the header")
        try:
            return float(m.group(1))
        except ValueError:
            raise CheckError(f"{kit_liberty}: {name} '{m.group(1)}' is not a number") from None
    th = {k: num(k) for k in THRESHOLDS}
    volts = {}
    for m in re.finditer(r'^\s*voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([^)\s]+)\s*\)', text, re.M):
        try:
            volts[m.group(1)] = float(m.group(2))
        except ValueError:
            raise CheckError(f"{kit_liberty}: voltage_map {m.group(1)} '{m.group(2)}' is not a number") from None
    if not volts:
        raise CheckError(f"{kit_liberty}: no voltage_map in the header")
    return Header(th, num("nom_voltage"), volts)


@dataclass(frozen=True)
class Ports:
    ports: list[str]        # the .subckt line's order
    inputs: list[str]       # ports that drive only gates, in port order
    output: str
    supplies: dict[str, float]      # supply port -> V


def ports(netlist: Path, name: str, hd: Header) -> Ports:
    """The ports of transistor-level `.subckt name`: supplies by the header's voltage_map (0 or
    VDD), inputs the ports that reach only gates, the output the one other port."""
    path, got = direct.subckt_ports([netlist], name)
    text = re.sub(r"\n\s*\+", " ", direct.subckt_text(path, name))
    gates, channels = set(), set()
    for n, line in enumerate(text.splitlines()[1:-1], 2):
        w = line.split()
        if not w or w[0][0] in "*$.":
            continue
        if w[0][0].lower() not in "xm" or len(w) < 6 or not re.search(r"[np]fet", w[5], re.I):
            raise CheckError(f"{path}: .subckt {name}, device line {n} '{line.strip()[:60]}': not a transistor "
                             "(drain gate source body model)")
        gates.add(w[2])
        channels.update((w[1], w[3]))
    supplies = {p: hd.voltages[p] for p in got if p in hd.voltages}
    for p, v in supplies.items():
        if v not in (0.0, hd.vdd):
            raise CheckError(f"{path}: .subckt {name}: supply {p} at {v} V, neither 0 nor VDD {hd.vdd} V")
    signal = [p for p in got if p not in supplies]
    inputs = [p for p in signal if p in gates and p not in channels]
    outputs = [p for p in signal if p in channels]
    loose = [p for p in signal if p not in gates and p not in channels]
    if loose or len(outputs) != 1 or not inputs:
        raise CheckError(f"{path}: .subckt {name}: ports {' '.join(signal)} are not inputs and one output "
                         f"(gate-only: {' '.join(inputs) or 'none'}; on a channel: {' '.join(outputs) or 'none'}"
                         f"{'; unconnected: ' + ' '.join(loose) if loose else ''})")
    return Ports(got, inputs, outputs[0], supplies)


# ---- the instances and the deck -----------------------------------------------------------------
@dataclass(frozen=True)
class PathInst:
    """One path instance: the cell's `pin` moves (rising if `pin_up`; the driver inverts, so
    `in` moves the other way) with the other inputs at `side`, after `entry` ('' for the
    settled start, else the input whose edge enters the start state)."""
    pin: str
    side: tuple[tuple[str, bool], ...]
    pin_up: bool
    entry: str

    @property
    def start(self) -> dict[str, bool]:
        return {**dict(self.side), self.pin: not self.pin_up}

    @property
    def end(self) -> dict[str, bool]:
        return {**dict(self.side), self.pin: self.pin_up}

    @property
    def label(self) -> str:
        side = " ".join(f"{p}={int(v)}" for p, v in self.side) or "no side input"
        return (f"{self.pin} {'rise' if self.pin_up else 'fall'} (side state {side}), "
                f"{'settled start' if not self.entry else 'entered by ' + self.entry}")


def instances(inputs: list[str]) -> list[PathInst]:
    """Every pin, every side state of the other inputs, both pin edges, the settled start and
    an entry by every input (the pin itself included)."""
    out = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for levels in itertools.product((False, True), repeat=len(others)):
            side = tuple(zip(others, levels))
            out += [PathInst(pin, side, up, e) for up in (True, False) for e in ("", *inputs)]
    return out


def ramp(th: dict[str, float], slew: float, up: bool) -> float:
    """The full-swing linear ramp whose slew-threshold time is slew x derate (the rule of
    crell.checks.direct.Point.ramp, on the kit header's thresholds)."""
    lo, hi = ((th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]) if up
              else (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]))
    return slew * th["slew_derate_from_library"] / ((hi - lo) / 100)


def timeline(th: dict[str, float], slew: float, load: float) -> tuple[float, float]:
    """(t0, tstop): an entry edge at direct.T1, every measured edge at t0."""
    r = max(ramp(th, slew, True), ramp(th, slew, False))
    wait = direct.wait(r, load) + EXTRA_WAIT
    t0 = direct.T1 + r + wait
    return t0, t0 + r + wait + 0.0137e-9        # off-round stop, as crell.checks.direct.timeline


def _pwl(pts: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{direct._fmt(a)} {direct._fmt(b)}" for a, b in pts) + ")"


def _vectors(cell: Ports, n: int) -> list[str]:
    return [v for i in range(n) for v in (f"v(p{i}c_{cell.output})", f"v(p{i}_out)")]


MOST_PATHS = 16         # path instances per deck: setup and cost per instance grow with the instances in a deck


def parts(inputs: list[str], pins: set[str], truth: dict[str, bool]) -> list[list[PathInst]]:
    """The instances of the pins asked for whose output switches (by `truth`, the .op's level
    in each state: read_states), in decks of at most MOST_PATHS."""
    insts = [t for t in instances(inputs) if t.pin in pins
             and truth[state_text(inputs, t.start)] != truth[state_text(inputs, t.end)]]
    return [insts[i:i + MOST_PATHS] for i in range(0, len(insts), MOST_PATHS)]


def _state_lines(cell_name: str, cell: Ports, vdd: float) -> tuple[list[str], list[str]]:
    """(netlist lines, control lines) of the cell alone, its output level in every input state."""
    rail = lambda v: "pvpos" if v == vdd else "pvneg"
    state_cell = [f"XS {' '.join(f's_{p}' if p not in cell.supplies else rail(cell.supplies[p]) for p in cell.ports)} "
                  f"{cell_name}"]
    state_cell += [f"VS_{p} s_{p} 0 0" for p in cell.inputs]
    states = []
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        st = dict(zip(cell.inputs, bits))
        states += [f"echo @state {state_text(cell.inputs, st)}",
                   *(f"alter VS_{p} dc={direct._fmt(vdd * st[p])}" for p in cell.inputs),
                   "destroy all", "op", f"print v(s_{cell.output})", "echo @end"]
    return state_cell, states


def _models(kit, cell_name: str, *subckts: str) -> str:
    """The kit's FET model files for the devices of these .subckt texts (crell.checks.models);
    a device the kit's section does not define is an error naming the cell."""
    try:
        return models.fet_models(kit.full_lib, kit.corner, models.deck_devices(subckts))
    except CrellError as e:
        raise CheckError(f"cell {cell_name} path: {e}") from None


def states_deck(kit, hd: Header, cell_name: str, cell_net: Path, cell: Ports, temp: float) -> str:
    """The deck of the cell's output level in every input state (templates/path_states.sp)."""
    state_cell, states = _state_lines(cell_name, cell, hd.vdd)
    options, _ = direct.ACCURACY["check"]
    subckt = direct.subckt_text(cell_net, cell_name)
    return direct._template("path_states.sp").substitute(
        cell=cell_name, temp=direct._fmt(temp), vdd=direct._fmt(hd.vdd), process=kit.corner,
        models=_models(kit, cell_name, subckt), options=options, subckts=subckt,
        state_cell="\n".join(state_cell), states="\n".join(states))


def deck(kit, hd: Header, cell_name: str, cell_net: Path, cell: Ports, inv_name: str, inv_net: Path, inv: Ports,
         temp: float, slew: float, load: float, insts: list[PathInst] | None = None) -> tuple[str, list[PathInst]]:
    """(deck text, path instances) of one cell's paths at one (slew, load): `insts`, or every
    instance of every pin."""
    vdd, th = hd.vdd, hd.th
    rail = lambda v: "pvpos" if v == vdd else "pvneg"
    t0, tstop = timeline(th, slew, load)
    insts = instances(cell.inputs) if insts is None else insts
    lines = []
    for i, t in enumerate(insts):
        node = {p: f"p{i}c_{p}" for p in (*cell.inputs, cell.output)}
        conn = lambda ports, nodes: " ".join(nodes.get(p) or rail(ports.supplies[p]) for p in ports.ports)
        lines.append(f"XD{i} {conn(inv, {inv.inputs[0]: f'p{i}_in', inv.output: node[t.pin]})} {inv_name}")
        lines.append(f"XC{i} {conn(cell, node)} {cell_name}")
        lines.append(f"XN{i} {conn(inv, {inv.inputs[0]: node[cell.output], inv.output: f'p{i}_out'})} {inv_name}")
        lines.append(f"CP{i} p{i}_out 0 {direct._fmt(load)}")
        # `in`: the pin's level inverted; an entry by the pin returns it from the end state at T1
        in_up = not t.pin_up
        lo, hi = vdd * (not in_up), vdd * in_up
        meas = [(t0, lo), (t0 + ramp(th, slew, in_up), hi)]
        if t.entry == t.pin:
            pts = [(0, hi), (direct.T1, hi), (direct.T1 + ramp(th, slew, not in_up), lo), *meas]
        else:
            pts = [(0, lo), *meas]
        lines.append(f"VP{i}_in p{i}_in 0 {_pwl(pts)}")
        for q, v in t.side:
            if q == t.entry:      # from its other level into the start state at T1
                pts = [(0, vdd * (not v)), (direct.T1, vdd * (not v)), (direct.T1 + ramp(th, slew, v), vdd * v)]
                lines.append(f"VP{i}_{q} {node[q]} 0 {_pwl(pts)}")
            else:
                lines.append(f"VP{i}_{q} {node[q]} 0 {direct._fmt(vdd * v)}")
    options, tmax = direct.ACCURACY["check"]
    r = min(ramp(th, slew, True), ramp(th, slew, False))
    texts = tuple(dict.fromkeys((direct.subckt_text(cell_net, cell_name), direct.subckt_text(inv_net, inv_name))))
    text = direct._template("path.sp").substitute(
        cell=cell_name, inverter=inv_name, temp=direct._fmt(temp), vdd=direct._fmt(vdd), process=kit.corner,
        models=_models(kit, cell_name, *texts), options=options, subckts="\n".join(texts),
        ninst=len(insts), paths="\n".join(lines), slew=direct._fmt(slew),
        load=direct._fmt(load), t0=direct._fmt(t0), tstop=direct._fmt(tstop), tstep=direct._fmt(r / 50),
        tmax=direct._fmt(tmax(r, load)), data="point0.txt", vectors=" ".join(_vectors(cell, len(insts))))
    return text, insts


# ---- reading -----------------------------------------------------------------------------------
def read_states(out: str, cell: Ports, vdd: float, where: str) -> dict[str, bool]:
    """{state bits: output high} from the .op of every input state; an output not within
    direct.SETTLED of a rail, or a state with no value, is an error naming the state."""
    got = direct.blocks(out, "state")
    res = {}
    for bits in itertools.product((False, True), repeat=len(cell.inputs)):
        st = state_text(cell.inputs, dict(zip(cell.inputs, bits)))
        lines = [ln for ln in got.get(st, []) if re.match(rf"^\s*v\(s_{re.escape(cell.output)}\)\s*=", ln, re.I)]
        vals = [m.group(1) for ln in lines
                for m in [re.match(rf"^\s*v\(s_{re.escape(cell.output)}\)\s*=\s*([-+0-9.eE]+)\s*$", ln, re.I)] if m]
        if len(vals) != len(lines):         # a level line that does not read: never skipped
            bad = next(ln for ln in lines if not re.search(r"=\s*[-+0-9.eE]+\s*$", ln)).strip()
            raise CheckError(f"{where}: state {''.join(cell.inputs)}={st}: an output line that cannot be read: {bad!r}")
        if not vals:
            raise CheckError(f"{where}: state {''.join(cell.inputs)}={st}: no output level (the run stopped before it)")
        v = float(vals[0])
        if abs(v) <= direct.SETTLED * vdd or abs(v - vdd) <= direct.SETTLED * vdd:
            res[st] = v > vdd / 2
        else:
            raise CheckError(f"{where}: state {''.join(cell.inputs)}={st}: output {cell.output} at {v:.4g} V, "
                             "not at a rail")
    return res


@dataclass(frozen=True)
class PathEdge:
    """One path instance's measured edge: its arc and path delay (s)."""
    inst: PathInst
    sense: str
    table: str          # cell_rise / cell_fall: the cell's output edge
    delay: float

    @property
    def arc(self) -> tuple[str, str, str]:
        return (self.inst.pin, self.sense, self.table)


def read_paths(text: str, cell: Ports, insts: list[PathInst], truth: dict[str, bool], hd: Header,
               slew: float, load: float, where: str) -> list[PathEdge]:
    """Every sensitised instance's path delay from the `wrdata` file (time, then the cell's
    output and `out` per instance).  The .op's levels (`truth`) say which instances switch:
    each must start and end at the levels they give, and a switching one must cross; a
    missing, cut-off or unsettled waveform or a missing crossing is an error naming the arc,
    the side state and the history."""
    th, vdd = hd.th, hd.vdd
    t0, tstop = timeline(th, slew, load)
    arr = direct.waveform(text, ["time", *_vectors(cell, len(insts))],
                          f"time and the {len(insts)} instances' two outputs", tstop, where)
    t = arr[:, 0]
    out = []
    for i, inst in enumerate(insts):
        y0, y1 = truth[state_text(cell.inputs, inst.start)], truth[state_text(cell.inputs, inst.end)]
        sense = "positive_unate" if y1 == inst.pin_up else "negative_unate"
        table = "cell_rise" if y1 else "cell_fall"
        name = (f"{where}: slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF: "
                + (f"arc {arc_key(inst.pin, sense, table)}, " if y0 != y1 else "not sensitised, ") + inst.label)
        for k, (node, lo, hi) in enumerate(((cell.output, y0, y1), ("out", not y0, not y1))):
            v = arr[:, 1 + 2 * i + k]
            at0, at_end = float(np.interp(t0, t, v)), float(v[-1])
            for when, got, level in (("when the measured edge starts", at0, lo), ("at the end", at_end, hi)):
                if abs(got - vdd * level) > direct.SETTLED * vdd:
                    raise CheckError(f"{name}: {node} at {got:.4g} V {when}, not at {vdd * level:g} V "
                                     "(the .op's level in that state)")
        if y0 == y1:
            continue
        in_up = not inst.pin_up
        r = ramp(th, slew, in_up)
        in_th = th["input_threshold_pct_rise" if in_up else "input_threshold_pct_fall"] / 100
        t_in = t0 + r * (in_th if in_up else 1 - in_th)
        out_up = not y1
        out_th = th["output_threshold_pct_rise" if out_up else "output_threshold_pct_fall"] / 100
        t_out = direct._crossing(t, arr[:, 2 + 2 * i], out_th * vdd, out_up, t0)
        if t_out is None:
            raise CheckError(f"{name}: out crosses no threshold after t0")
        out.append(PathEdge(inst, sense, table, t_out - t_in))
    return out


def worst(edges: list[PathEdge], cases: list[tuple[str, str, str]], where: str) -> dict[tuple[str, str, str], float]:
    """Each case's path delay: the largest over the edges measured on that arc (every
    sensitising side state and history); a case with none is an error naming the arc and
    the arcs measured."""
    res = {}
    for case in cases:
        got = [e.delay for e in edges if e.arc == tuple(case)]
        if not got:
            have = sorted({arc_key(*e.arc) for e in edges})
            raise CheckError(f"{where}: arc {arc_key(*case)}: no measured edge (measured: {', '.join(have) or 'none'})")
        res[tuple(case)] = max(got)
    return res


def direct_paths(kit, cell_netlist: Path, cell_name: str, inverter_netlist: Path, temp: float,
                 cases: list[tuple[str, str, str]], slew: float, load: float,
                 jobs: int = 1) -> dict[tuple[str, str, str], float]:
    """{(pin, timing_sense, cell_rise|cell_fall): path delay, s} of `cell_name` at `temp` C, at
    input slew `slew` (s, at `in`) and load `load` (F, at `out`): the cell's levels by .op
    (path_truth), then decks of at most MOST_PATHS switching instances (path_part), with
    the kit's FET model files, one after another (`jobs` is not used: `crell reorder` runs the
    decks in its own pool).  A failed run or a missing crossing is an error naming the cell,
    arc, side state and deck."""
    del jobs
    truth = path_truth(kit, cell_netlist, cell_name, inverter_netlist, temp, cases)
    n = path_parts(kit, cell_netlist, cell_name, inverter_netlist, cases, truth)
    edges = [e for k in range(n) for e in path_part(kit, cell_netlist, cell_name, inverter_netlist, temp, cases,
                                                    slew, load, truth, k)]
    return worst(edges, cases, f"cell {cell_name} path at {temp:g} C")


def _setup(kit, cell_netlist: Path, cell_name: str, inverter_netlist: Path, cases: list[tuple[str, str, str]]):
    hd = header(kit.cell_liberty)
    cell = ports(Path(cell_netlist), cell_name, hd)
    inv = ports(Path(inverter_netlist), PATH_INVERTER, hd)
    if len(inv.inputs) != 1:
        raise CheckError(f"{inverter_netlist}: .subckt {PATH_INVERTER} has inputs {' '.join(inv.inputs)}, not one")
    if not cases:
        raise CheckError(f"cell {cell_name}: no arc asked for: an empty path check is not a pass")
    for pin, sense, table in cases:
        if pin not in cell.inputs or sense not in SENSES or table not in DELAYS:
            raise CheckError(f"cell {cell_name}: arc {arc_key(pin, sense, table)}: not (an input of "
                             f"{' '.join(cell.inputs)}, {' or '.join(SENSES)}, {' or '.join(DELAYS)})")
    return hd, cell, inv


def path_truth(kit, cell_netlist: Path, cell_name: str, inverter_netlist: Path, temp: float,
               cases: list[tuple[str, str, str]]) -> dict[str, bool]:
    """{state bits: output high} of the cell alone at `temp`, by .op (states_deck)."""
    hd, cell, _ = _setup(kit, cell_netlist, cell_name, inverter_netlist, cases)
    label = f"cell {cell_name} states at {temp:g} C"
    out, _, kept = direct.run(states_deck(kit, hd, cell_name, Path(cell_netlist), cell, temp), label)
    return read_states(out, cell, hd.vdd, f"{label} (deck {kept})")


def path_parts(kit, cell_netlist: Path, cell_name: str, inverter_netlist: Path,
               cases: list[tuple[str, str, str]], truth: dict[str, bool]) -> int:
    """How many decks the path check of these arcs takes."""
    _, cell, _ = _setup(kit, cell_netlist, cell_name, inverter_netlist, cases)
    return len(parts(cell.inputs, {c[0] for c in cases}, truth))


def path_part(kit, cell_netlist: Path, cell_name: str, inverter_netlist: Path, temp: float,
              cases: list[tuple[str, str, str]], slew: float, load: float, truth: dict[str, bool],
              part: int) -> list[PathEdge]:
    """The measured edges of deck `part` (parts()) of the path check, whose instances `truth`
    (the states deck's levels) picks."""
    hd, cell, inv = _setup(kit, cell_netlist, cell_name, inverter_netlist, cases)
    for what, v in (("slew", slew), ("load", load), ("temp", temp)):
        if not isinstance(v, (int, float)) or not math.isfinite(v) or (what != "temp" and v <= 0):
            raise CheckError(f"cell {cell_name}: path {what} {v!r} is not a positive number")
    chunk = parts(cell.inputs, {c[0] for c in cases}, truth)[part]
    text, insts = deck(kit, hd, cell_name, Path(cell_netlist), cell, PATH_INVERTER, Path(inverter_netlist), inv,
                       temp, slew, load, chunk)
    label = f"cell {cell_name} path at {temp:g} C"
    out, data, kept = direct.run(text, label)
    where = f"{label} (deck {kept})"
    if "point0.txt" not in data:
        raise CheckError(f"{where}: no waveform written")
    return read_paths(data["point0.txt"], cell, insts, truth, hd, slew, load, where)


# ---- the gate ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class PathRow:
    """One arc's path delay: OpenSTA's against the direct run's (s)."""
    cell: str
    corner: str
    arc: str            # arc_key
    sta: float
    direct: float
    rel: float = PATH_REL
    why: str = ""       # a miss with no value to compare

    @property
    def error(self) -> float:
        return abs(self.sta - self.direct)

    @property
    def limit(self) -> float:
        return self.rel * abs(self.direct)

    @property
    def ok(self) -> bool:
        return not self.why and self.error <= self.limit

    def line(self) -> str:
        head = f"{'ok  ' if self.ok else 'MISS'} {self.corner} {self.cell} path {self.arc}"
        if self.why:
            return f"{head}: {self.why}"
        return (f"{head}: OpenSTA, direct {self.sta * 1e12:.4f} ps, {self.direct * 1e12:.4f} ps, error "
                f"{self.error * 1e12:.4f} ps ({self.error / abs(self.direct) if self.direct else math.inf:.3%}), "
                f"limit {self.limit * 1e12:.4f} ps ({self.rel:.0%})")


def liberty_arcs(lib: Path, cell_name: str) -> list[tuple[str, str, str]]:
    """(pin, timing_sense, cell_rise|cell_fall) of every timing group of `cell_name` in the
    Liberty under check (crell.checks.liberty's reader): the arcs its path check runs."""
    from .liberty import read
    cell = read(Path(lib)).cells.get(cell_name)
    if cell is None or not cell.timing:
        raise CheckError(f"{lib}: cell {cell_name}: no timing group, no arc for the path check")
    return sorted({(g.related_pin, g.sense, t) for g in cell.timing for t in DELAYS})


def _arc(key) -> tuple[str, str, str] | None:
    """(pin, sense, table) of a key given as that tuple or as arc_key's text; None if neither."""
    if isinstance(key, str):
        key = tuple(key.split())
    if (isinstance(key, tuple) and len(key) == 3 and all(isinstance(k, str) for k in key)
            and key[1] in SENSES and key[2] in DELAYS):
        return key
    return None


def _number(v) -> float | None:
    if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)):
        return None
    return float(v) if math.isfinite(v) else None


def path_rows(sta: dict, direct: dict, cell: str = "", corner: str = "", rel: float = PATH_REL) -> list[PathRow]:
    """One row per arc on either side: OpenSTA's path delay against the direct one, within
    `rel` of the direct value (above or below).  An arc on one side only, a key that is no
    arc, or a value that is not a finite number is a MISS; no arc on either side is an error."""
    if not isinstance(sta, dict) or not isinstance(direct, dict):
        raise CheckError(f"cell {cell}: path delays are not given as {{arc: s}} on both sides")
    if not sta and not direct:
        raise CheckError(f"cell {cell}: no path delay on either side: an empty path check is not a pass")
    rows, sides = [], {}
    for side, got in (("OpenSTA", sta), ("direct", direct)):
        for k, v in got.items():
            a = _arc(k)
            if a is None:
                rows.append(PathRow(cell, corner, str(k), math.nan, math.nan, rel,
                                    f"{side}: key {k!r} is not an arc (pin, timing_sense, cell_rise|cell_fall)"))
                continue
            sides.setdefault(a, {})[side] = v
    for a in sorted(sides):
        got = sides[a]
        s, d = _number(got.get("OpenSTA")), _number(got.get("direct"))
        why = "; ".join(f"{side}: {'no value' if side not in got else f'{got[side]!r} is not a number'}"
                        for side, x in (("OpenSTA", s), ("direct", d)) if x is None)
        rows.append(PathRow(cell, corner, arc_key(*a), s if s is not None else math.nan,
                            d if d is not None else math.nan, rel, why))
    return rows
