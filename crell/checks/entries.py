"""`crell check`'s rows of the entries past leakage and timing: each input pin's `capacitance`,
`rise_capacitance` and `fall_capacitance`, each timing group's `timing_sense` and
`related_pin`, the output's `function`, and the `when` of the `leakage_power` groups.

Decks of at most 8 charge instances per cell and corner (templates/entries.sp, direct.split;
the truth table in the first), planned from the written Liberty alone
(crell.checks.liberty, crell.checks.logic) and the cell's `.subckt`, read here; nothing is
taken from Crell's benches, and no deck or reader from the check's leakage and timing runs:

- `function`: an `.op` of the cell alone (inputs of its own, output unloaded) in every input
  state; the output must sit at the rail the written function gives, within 2 % of VDD.
- Pin capacitance, by the charge into the pin over a full input edge: one transient, at the
  written tables' middle point (the middle index of the cell's written `index_1` and
  `index_2`), of every instance the written function sensitises (pin, side state, pin edge,
  and history: the settled start or an entry by each input).  Each pin source's current is
  written out (`wrdata`) and integrated here (trapezoid over the run's own steps) from the
  measured edge's start to the end of the run, by which every node has settled (1 ns + 4
  ramps + 100 ns per pF after the edge; the output checked at its rail within 2 % of VDD, and
  the last fifth of the window holding under 1 % of the charge).  The charge over VDD is the
  capacitance.  This is what Liberty means by the entry: the delay calculator loads the
  driving net with it as a lumped capacitor that takes the same charge from a full swing as
  the pin does, the Miller charge of the switching output included (a small-signal
  capacitance at either rail leaves that out: README, `crell check`, the comparison on
  crell_nand2).  `rise_capacitance` and `fall_capacitance` are, as Crell writes them, the
  largest over every sensitising side state and history of the rising and the falling
  edge's charge; `capacitance` their mean (as Crell writes it).  Bound: 5 % or 0.01 fF
  (the transient's charge tolerance, 1e-17 C, over VDD, rounded up).
  Where the bench differs: it integrates with `meas` to the time its run stops (the output
  within 2 % of its rail), at the grid point its own code names; here the run goes on until
  every node has settled and the point is read from the written tables.
- `timing_sense`, `related_pin`: the output's measured direction in the same transient, at
  every sensitising side state: each group's `related_pin` an input whose edges moved the
  output, its `timing_sense` the direction measured there (`non_unate` where both were),
  each measured (pin, sense) stood for by exactly one group.  Where the output moved, its
  edge's delay and transition are read as the timing deck's (crell.checks.direct.edge):
  crell.checks.check judges each group's tables against every input's runs at this point
  and at the timing deck's, and a `related_pin` whose pin's runs the tables miss while
  another input's they fit at every point is a miss.
- `when`: every input state held by exactly one group's `when`, each `when` naming input
  pins only and holding in at least one state (evaluated by crell.checks.logic).

A cell whose written function the `.op` contradicts has its transient's side states from a
wrong function: its capacitance and sense rows are misses naming that, and crell.checks.check
does not run its timing tables (a miss for each, naming the function rows).
"""
from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..pool import Pool
from . import direct, models
from .direct import Inst, Point, _fmt, _template, instances, subckt_text, timeline
from .liberty import CellView, CheckError, LibView
from .logic import state_text, states

CAP_REL, CAP_ABS = 0.05, 1e-17          # 5 % or 0.01 fF
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
LOGIC = ("timing_sense", "related_pin", "when")     # rows of no value: ok, or a miss naming why
ENTRIES = (*CAPS, "function", *LOGIC)
LEVEL = direct.SETTLED          # an output within 2 % of VDD of the rail the function gives
TAIL, TAIL_SHARE = 0.2, 0.01    # the window's last fifth holds under 1 % of the charge
DATA = "point_charge.txt"       # direct.run keeps the data files named point*.txt


@dataclass
class EntryJob:
    lib: LibView
    cell: CellView
    netlist: Path
    ports: list[str]
    models: str
    point: Point                # the written tables' middle (input slew, load)
    accuracy: str = "check"
    pins: tuple[str, ...] | None = None     # the pins whose charge instances this deck holds (None: all)
    truth: bool = True                      # this deck holds the truth table
    part: tuple[int, int] = (0, 1)          # of those instances, part k of n (direct.select)


@dataclass(frozen=True)
class Charge:
    """One instance's measured pin edge: the capacitance (charge over VDD, positive when the
    pin took charge on its rising edge and gave it back on its falling one), the output's
    direction (None: the output did not move) and, where it moved, its delay and transition
    at the point (read as the timing deck's are: crell.checks.direct.edge)."""
    inst: Inst
    cap: float
    out_up: bool | None
    edge: direct.Edge | None = None


@dataclass
class EntryMeasured:
    levels: dict[str, float]        # input state -> output V at the .op
    charges: list[Charge]
    deck: Path


def middle_point(cell: CellView, where: str) -> Point:
    """(index_1, index_2) at the middle index of the cell's written tables; every table of the
    cell must share the axes (one transient per cell)."""
    if not cell.timing:
        raise CheckError(f"{where}: no timing group to take the pin capacitance's point from")
    first = cell.timing[0].tables["cell_rise"]
    for g in cell.timing:
        for k, t in g.tables.items():
            if not (np.array_equal(t.slews, first.slews) and np.array_equal(t.loads, first.loads)):
                raise CheckError(f"{where}: timing related_pin {g.related_pin} {k}: its axes differ from the first "
                                 "table's (one middle point per cell)")
    return Point(float(first.slews[len(first.slews) // 2]), float(first.loads[len(first.loads) // 2]))


def plan(libs: list[Path], netlists: list[Path], models_for, temp: float | None = None,
         accuracy: str = "check") -> list[EntryJob]:
    """The jobs of every (library, cell): one deck, or one per group of pins (direct.split),
    the first holding the truth table."""
    return [j for lib, cell, net, ports in direct.lib_cells(libs, netlists, temp)
            for j in cell_jobs(lib, cell, net, ports, models_for(lib.process), accuracy)]


def cell_jobs(lib: LibView, cell: CellView, netlist: Path, ports: list[str], models: str,
              accuracy: str = "check") -> list[EntryJob]:
    """One cell's jobs: one deck, or one per group of pins (direct.split), the first with the truth table."""
    pt = middle_point(cell, f"{lib.path}: cell {cell.name}")
    return [EntryJob(lib, cell, netlist, ports, models, pt, accuracy, pins, k == 0, part)
            for k, (pins, part) in enumerate(direct.split(cell))]


def _pwl(lib: LibView, cell: CellView, inst: Inst, p: str, pt: Point, t0: float) -> str:
    """The PWL of input `p` of a charge instance: the pin's edge at t0; an entry input's edge
    at T1 into the start state (the pin itself entering from the end state)."""
    vdd, t1 = lib.vdd, direct.T1
    start = {**dict(inst.side), inst.pin: not inst.up}
    if p == inst.pin:
        v0, v1 = vdd * (not inst.up), vdd * inst.up
        r = pt.ramp(lib, inst.up)
        if p == inst.entry:
            back = pt.ramp(lib, not inst.up)
            corners = [(0, v1), (t1, v1), (t1 + back, v0), (t0, v0), (t0 + r, v1)]
        else:
            corners = [(0, v0), (t0, v0), (t0 + r, v1)]
    else:
        to = start[p]
        r = pt.ramp(lib, to)
        corners = [(0, vdd * (not to)), (t1, vdd * (not to)), (t1 + r, vdd * to)]
    return f"PWL({' '.join(f'{_fmt(a)} {_fmt(b)}' for a, b in corners)})"


def deck(job: EntryJob) -> tuple[str, list[Inst], list[str]]:
    """(deck text, charge instances, truth-table states) of one cell."""
    lib, cell, vdd = job.lib, job.cell, job.lib.vdd
    known = set(cell.inputs) | {cell.output} | set(cell.pg)
    if set(job.ports) != known or len(job.ports) != len(known):
        raise CheckError(f"cell {cell.name}: .subckt ports {' '.join(job.ports)} do not match the Liberty's pins "
                         f"{' '.join(sorted(known))}")
    for p, v in cell.pg_voltage.items():
        if v not in (0.0, vdd):
            raise CheckError(f"cell {cell.name}: pg_pin {p} at {v} V, neither 0 nor the corner's {vdd} V")
    rail = {p: "qvpos" if v == vdd else "qvneg" for p, v in cell.pg_voltage.items()}
    # the truth-table instance
    fnode = {**{p: f"f_{p}" for p in (*cell.inputs, cell.output)}, **rail}
    truth = [f"XF {' '.join(fnode[p] for p in job.ports)} {cell.name}"] if job.truth else ["* (in the cell's first deck)"]
    truth += [f"VF_{p} f_{p} 0 0" for p in cell.inputs] if job.truth else []
    st_list = [state_text(cell.inputs, s) for s in states(cell.inputs)] if job.truth else []
    blocks = [_template("truth_state.sp").substitute(
        state=st, output=f"f_{cell.output}",
        alters="\n".join(f"alter VF_{p} dc={_fmt(vdd * int(b))}" for p, b in zip(cell.inputs, st)))
        for st in st_list]
    # the charge instances
    insts = direct.select(cell, job.pins, job.part)
    pt = job.point
    _, t0, tstop = timeline(lib, pt)
    lines, vectors = [], []
    for i, t in enumerate(insts):
        node = {**{p: f"q{i}_{p}" for p in (*cell.inputs, cell.output)}, **rail}
        lines.append(f"XQ{i} {' '.join(node[p] for p in job.ports)} {cell.name}")
        side = dict(t.side)
        for p in cell.inputs:
            src = _pwl(lib, cell, t, p, pt, t0) if p in (t.pin, t.entry) else _fmt(vdd * side[p])
            lines.append(f"VQ{i}_{p} {node[p]} 0 {src}")
        lines.append(f"CQ{i} {node[cell.output]} 0 {_fmt(pt.load)}")
        vectors += [f"v(q{i}_{cell.output})", f"i(VQ{i}_{t.pin})"]
    options, tmax = direct.ACCURACY[job.accuracy]
    ramp = min(pt.ramp(lib, True), pt.ramp(lib, False))
    text = _template("entries.sp").substitute(
        cell=cell.name, temp=_fmt(lib.temp), vdd=_fmt(vdd), process=lib.process, models=job.models,
        options=direct.LEAK_OPTIONS, subckt=subckt_text(job.netlist, cell.name), slew=_fmt(pt.slew),
        load=_fmt(pt.load), truth="\n".join(truth), ninst=len(insts), charge="\n".join(lines),
        states="\n".join(blocks), t0=_fmt(t0), tstop=_fmt(tstop), tran_options=options, vectors=" ".join(vectors),
        tstep=_fmt(ramp / 50), tmax=_fmt(tmax(ramp, pt.load)), data=DATA)
    return text, insts, st_list


# ---- reading ---------------------------------------------------------------------------
_LEVEL = re.compile(r"^\s*v\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


def read_levels(out: str, cell: CellView, st_list: list[str], where: str) -> dict[str, float]:
    """{state: output V} from the .op blocks; a state without its line is an error naming it."""
    got = direct.blocks(out, "state")
    res = {}
    for st in st_list:
        if st not in got:
            raise CheckError(f"{where}: state {''.join(cell.inputs)}={st}: no .op output (the run stopped before it)")
        vals = []
        for line in got[st]:
            m = _LEVEL.match(line)
            if m and m.group(1).lower() == f"f_{cell.output}".lower():
                vals.append(float(m.group(2)))
            elif re.match(r"^\s*v\(", line, re.I):
                raise CheckError(f"{where}: state {''.join(cell.inputs)}={st}: an output line that cannot be read: "
                                 f"{line.strip()!r}")
        if len(vals) != 1:
            raise CheckError(f"{where}: state {''.join(cell.inputs)}={st}: {len(vals)} values of v(f_{cell.output}), "
                             "not one")
        res[st] = vals[0]
    return res


def read_charges(text: str, lib: LibView, cell: CellView, insts: list[Inst], pt: Point, where: str) -> list[Charge]:
    """Every instance's pin capacitance, output direction and (where the output moved) its
    edge's delay and transition from the written waveforms (a time column, then per instance
    its output and its pin source's current)."""
    _, t0, tstop = timeline(lib, pt)
    want = ["time"] + [x for i, t in enumerate(insts) for x in (f"v(q{i}_{cell.output})", f"i(vq{i}_{t.pin})")]
    arr = direct.waveform(text, want, f"time and each instance's output and pin current ({len(insts)} instances)",
                          tstop, where)
    t = arr[:, 0]
    vdd = lib.vdd
    out = []
    near = lambda x, rail: abs(x - rail) <= LEVEL * vdd
    for i, inst in enumerate(insts):
        name = f"{where}: {inst.label}"
        v, cur = arr[:, 1 + 2 * i], arr[:, 2 + 2 * i]
        v0, v1 = float(np.interp(t0, t, v)), float(v[-1])
        if not (near(v0, 0) or near(v0, vdd)):
            raise CheckError(f"{name}: output at {v0:.4g} V when the pin's edge starts, not settled at a rail")
        if not (near(v1, 0) or near(v1, vdd)):
            raise CheckError(f"{name}: output at {v1:.4g} V at the end, not settled at a rail")
        moved = near(v0, 0) != near(v1, 0)
        q = charge(t, cur, t0, t[-1])
        tail = charge(t, cur, t[-1] - TAIL * (t[-1] - t0), t[-1])
        if abs(tail) > TAIL_SHARE * abs(q):
            raise CheckError(f"{name}: the pin still took {abs(tail) / abs(q):.2%} of its charge in the last "
                             f"{TAIL:.0%} of the run: not settled")
        e = direct.edge(t, v, lib, inst, pt, name) if moved else None
        out.append(Charge(inst, q / vdd if inst.up else -q / vdd, (v0 < vdd / 2) if moved else None, e))
    return out


def charge(t: np.ndarray, i: np.ndarray, a: float, b: float) -> float:
    """The charge the pin source delivers into the pin from a to b (ngspice's branch current
    flows into the source's + node: the charge into the pin is minus its integral),
    trapezoid over the run's steps, the ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    ii = np.concatenate([[np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]])
    return -float(np.sum((tt[1:] - tt[:-1]) * (ii[1:] + ii[:-1]) / 2))


def measure(job: EntryJob) -> EntryMeasured:
    """The job's deck, run and read (a pool task)."""
    label = f"{job.lib.path.name} cell {job.cell.name} (entries{direct.part_label(job.cell, job.pins, job.part)})"
    text, insts, st_list = deck(job)
    out, data, kept = direct.run(text, label)
    where = f"{label} (deck {kept})"
    levels = read_levels(out, job.cell, st_list, where)
    if DATA not in data:
        raise CheckError(f"{where}: no waveform written")
    return EntryMeasured(levels, read_charges(data[DATA], job.lib, job.cell, insts, job.point, where), kept)


def measure_all(jobs: list[EntryJob], workers: int = 1) -> list[EntryMeasured]:
    """Every job's measurement, in the order given; on `workers` processes the decks of the
    most instances start first."""
    if workers <= 1 or len(jobs) <= 1:
        return [measure(j) for j in jobs]
    size = lambda j: len(direct.select(j.cell, j.pins, j.part))
    with Pool(min(workers, len(jobs))) as pool:
        futures = {i: pool.submit(measure, jobs[i]) for i in sorted(range(len(jobs)), key=lambda i: -size(jobs[i]))}
        return [futures[i].result() for i in range(len(jobs))]


def merged(checked: list[tuple[EntryJob, EntryMeasured]]) -> dict[tuple, tuple[EntryJob, EntryMeasured]]:
    """{(library path, cell): (job, measurement)}: each cell's decks merged (the job of all its pins)."""
    out: dict[tuple, tuple[EntryJob, EntryMeasured]] = {}
    for j, m in checked:
        key = (j.lib.path, j.cell.name)
        if key not in out:
            out[key] = (dataclasses.replace(j, pins=None, part=(0, 1), truth=True), EntryMeasured({}, [], m.deck))
        got = out[key][1]
        got.levels.update(m.levels)
        got.charges.extend(m.charges)
    return out


# ---- a second measure beside the pin charge (the README's comparison; not a gate) ----------------
AC_FREQ = 1e3           # Hz: the output follows its input's DC level at this frequency
AC_LEVELS = 181         # DC levels of the pin, 0 to VDD (10 mV apart at 1.8 V)
_IMAG = re.compile(r"^\s*imag\(i\(([\w.]+)\)\)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


@dataclass(frozen=True)
class SmallSignal:
    """One pin at one side state by small-signal AC runs: its capacitance at each DC level
    of the pin (`levels` V, `caps` F), and their integral over the swing divided by VDD (the
    charge a full, infinitely slow edge takes between the two settled states, over VDD)."""
    pin: str
    side: tuple[tuple[str, bool], ...]
    levels: np.ndarray
    caps: np.ndarray

    @property
    def swing(self) -> float:
        v, c = self.levels, self.caps
        return float(np.sum((v[1:] - v[:-1]) * (c[1:] + c[:-1]) / 2) / (v[-1] - v[0]))


def small_signal(job: EntryJob, pin: str, side: tuple[tuple[str, bool], ...]) -> SmallSignal:
    """The pin's small-signal capacitance over its DC levels at one side state (its own deck)."""
    lib, cell, vdd = job.lib, job.cell, job.lib.vdd
    rail = {p: "svpos" if v == vdd else "svneg" for p, v in cell.pg_voltage.items()}
    node = {**{p: f"s_{p}" for p in (*cell.inputs, cell.output)}, **rail}
    levels = {**{p: vdd * b for p, b in side}, pin: 0.0}
    inst = [f"XS {' '.join(node[p] for p in job.ports)} {cell.name}"]
    inst += [f"VS_{p} s_{p} 0 DC {_fmt(levels[p])}{' AC 1' if p == pin else ''}" for p in cell.inputs]
    inst.append(f"CS s_{cell.output} 0 {_fmt(job.point.load)}")
    vins = np.linspace(0.0, vdd, AC_LEVELS)
    biases = [_template("pin_ac_bias.sp").substitute(k=k, vin=_fmt(v), pin=pin, freq=_fmt(AC_FREQ))
              for k, v in enumerate(vins)]
    text = _template("pin_ac.sp").substitute(
        cell=cell.name, pin=pin, side=" ".join(f"{p}={int(b)}" for p, b in side) or "no side input",
        temp=_fmt(lib.temp), vdd=_fmt(vdd), process=lib.process, nbias=AC_LEVELS, freq=_fmt(AC_FREQ),
        load=_fmt(job.point.load), models=job.models, options=direct.LEAK_OPTIONS,
        subckt=subckt_text(job.netlist, cell.name), inst="\n".join(inst), biases="\n".join(biases))
    label = f"{job.lib.path.name} cell {cell.name} pin {pin} small-signal"
    out, _, kept = direct.run(text, label)
    got = direct.blocks(out, "bias")
    caps = []
    for k in range(AC_LEVELS):
        vals = [float(m.group(2)) for m in map(_IMAG.match, got.get(str(k), [])) if m]
        if len(vals) != 1:
            raise CheckError(f"{label} (deck {kept}): level {k}: {len(vals)} values of the pin current, not one")
        caps.append(-vals[0] / (2 * math.pi * AC_FREQ))
    return SmallSignal(pin, side, vins, np.array(caps))


def compare(job: EntryJob, m: EntryMeasured) -> list[str]:
    """Per pin and sensitising side state: the pin charge's rise and fall (settled start, and
    the largest over histories) beside the small-signal capacitance at the two rails and its
    integral over the swing."""
    out = []
    for pin in job.cell.inputs:
        for side in dict.fromkeys(c.inst.side for c in m.charges if c.inst.pin == pin):
            here = [c for c in m.charges if c.inst.pin == pin and c.inst.side == side]
            settled = {c.inst.up: c.cap for c in here if not c.inst.entry}
            top = {up: max(c.cap for c in here if c.inst.up == up) for up in (True, False)}
            ss = small_signal(job, pin, side)
            st = " ".join(f"{p}={int(b)}" for p, b in side) or "no side input"
            out.append(f"{job.cell.name} {pin} ({st}): charge rise {settled[True] * 1e15:.4f} fF settled start, "
                       f"{top[True] * 1e15:.4f} fF largest; fall {settled[False] * 1e15:.4f}, "
                       f"{top[False] * 1e15:.4f} fF; small-signal at 0 V {ss.caps[0] * 1e15:.4f} fF, at VDD "
                       f"{ss.caps[-1] * 1e15:.4f} fF, over the swing {ss.swing * 1e15:.4f} fF "
                       f"(peak {ss.caps.max() * 1e15:.3f} fF at {ss.levels[int(np.argmax(ss.caps))]:.3f} V)")
    return out


def main(argv: list[str] | None = None) -> int:
    """python -m crell.checks.entries LIB --netlist NET...: the comparison, per cell."""
    import argparse
    from ..kit import find_kit
    ap = argparse.ArgumentParser(prog="python -m crell.checks.entries", description=compare.__doc__)
    ap.add_argument("libs", nargs="+", type=Path)
    ap.add_argument("--netlist", nargs="+", type=Path, required=True)
    args = ap.parse_args(argv)
    kit = find_kit()
    devices = models.deck_devices(direct.subckt_text(net, c.name)
                                  for _, c, net, _ in direct.lib_cells(args.libs, args.netlist))
    for job in plan(args.libs, args.netlist, lambda process: models.fet_models(kit.full_lib, process, devices)):
        m = measure(job)
        for p in job.cell.inputs:
            w = job.cell.capacitance.get(p, {})
            print(f"{job.cell.name} {p}: written " + ", ".join(f"{k} {v * 1e15:.4f} fF" for k, v in w.items()))
        for line in compare(job, m):
            print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
