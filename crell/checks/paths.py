"""The path check: OpenSTA's timed paths through a mapped block, replayed in ngspice.

OpenSTA writes each path as a deck (write_path_spice, crell/sta/paths.tcl): the path's
stages, each gate with its side inputs on sources and the loads of its output net, the
nets' parasitics from the block's SPEF, a ramp on the input port.  The check amends the deck
(amend), runs it with the check's runner and reads the waveforms itself:
- the kit's FULL model library at the libraries' process, `.temp` the libraries'
  temperature, the KLU solver (ngspice's sparse solver fails the deck's operating point
  where a net carries write_path_spice's 1e-4 ohm connection) and the check's integration
  options, a 1 ps print step (OpenSTA's 0.1 ps makes every run 4 x longer);
- the side inputs of a non-unate gate (XOR2) at a side state that sensitises the arc's own
  sense: OpenSTA takes the first cube of the gate function's Boolean difference, whatever
  the arc, so an XOR2's negative_unate arc would be replayed as its positive_unate one;
- each output port's load (the SDC's set_load), which the deck leaves out;
- the cells' subckts (replay_subckts): each device through a wrapper subckt defined before
  the cells, since write_path_spice takes the last word of a subckt's X line as the subckt
  it calls, and a device's last word is a parameter.
A path's replayed delay: the 50 % crossing of its end pin less that of its input port (the
libraries' thresholds are 50 %), against OpenSTA's arrival; each stage is read too, and
every stage's output must move in the direction OpenSTA's path gives it.
Gate: within 10 % per path (statement of work).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .direct import _subckts, run, subckt_text
from .liberty import CellView, CheckError, LibView
from .logic import sensitised

BOUND = 0.10                    # statement of work: a path within 10 % of its replay
OPTIONS = "klu gmin=1e-15 reltol=1e-4 method=gear chgtol=1e-17 trtol=1"
STEP = 1e-12                    # s, the replay's print (and largest) step
SETTLE = 1.5                    # the replay runs 1.5 x OpenSTA's stop time


class PathError(CheckError):
    pass


# ---- the cells as write_path_spice takes them ----------------------------------------------
def replay_subckts(cells: list[str], netlists: list[Path]) -> str:
    """The cells' .subckt texts (the check's netlist reader), each device line calling a
    wrapper subckt that holds the device with its parameters; the wrappers come first."""
    wrappers: dict[str, str] = {}
    bodies = []
    for c in cells:
        path = next((Path(n) for n in netlists if c in _subckts(Path(n))), None)
        if path is None:
            raise PathError(f"cell {c}: no .subckt {c} in the netlists given")
        out = []
        for line in subckt_text(path, c).splitlines():
            w = line.split()
            if w and w[0][0] in "xX" and len(w) > 6:
                key = " ".join(w[5:])
                name = wrappers.setdefault(key, f"crell_dev{len(wrappers)}")
                out.append(" ".join(w[:5] + [name]))
            else:
                out.append(line)
        bodies.append("\n".join(out))
    heads = [f".subckt {n} d g s b\nX0 d g s b {k}\n.ends {n}" for k, n in wrappers.items()]
    return "\n".join(heads + bodies) + "\n"


# ---- OpenSTA's report --------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    pin: str            # 'inst/PIN' or a port
    edge: str           # 'rise' | 'fall'
    cell: str           # the cell, or 'in' / 'out'
    time: float         # arrival, library time units


@dataclass
class Timed:
    name: str
    rows: list[Stage]
    arrival: float      # library time units

    @property
    def start(self) -> Stage:
        return self.rows[0]


_ROW = re.compile(r"^\s*((?:[-+0-9.eE]+\s+){1,4})([\^v]) (\S+) \((\S+)\)\s*$", re.M)
_ARRIVAL = re.compile(r"^\s*([-+0-9.eE]+)\s+data arrival time\s*$", re.M)


def read_report(out: str, names: list[str], where: str) -> dict[str, Timed]:
    """Each path's report_checks block of paths.tcl's output: its pin rows from the input
    port to the end, and its data arrival time; a path missing, or one without its arrival or
    with no row, is an error naming it."""
    if "@end" not in out:
        raise PathError(f"{where}: OpenSTA's path report is cut short (no @end)")
    blocks = {b.split("\n", 1)[0].strip(): b for b in out.split("@end", 1)[0].split("@path ")[1:]}
    got = {}
    for n in names:
        b = blocks.get(n)
        if b is None:
            raise PathError(f"{where}: path {n}: no report")
        a = _ARRIVAL.search(b)
        rows = [Stage(m.group(3), "rise" if m.group(2) == "^" else "fall", m.group(4),
                      float(m.group(1).split()[-1])) for m in _ROW.finditer(b.split("data arrival time")[0])]
        if not a or len(rows) < 2 or rows[0].cell != "in":
            raise PathError(f"{where}: path {n}: no data arrival time or no path from an input port"
                            + (" (OpenSTA: No paths found)" if "No paths found" in b else ""))
        got[n] = Timed(n, rows, float(a.group(1)))
    return got


# ---- amending the deck ---------------------------------------------------------------------
@dataclass(frozen=True)
class Amended:
    text: str
    observed: list[Stage]       # the input port, each gate's output, the end pin
    sides: list[str]            # the side inputs set apart from OpenSTA's: 'inst/PIN=1 (cell ... sense)'


_GATE = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)$")
_SRC = re.compile(r"^(v\d+) (\S+) 0 ([-+0-9.eE]+)$")


def side_state(cell: CellView, pin: str, sense: str) -> dict[str, bool] | None:
    """The first side state (over the cell's other inputs) in which the function moves the
    output with `pin` in `sense`; None if none does."""
    for s in sensitised(cell.function, cell.inputs):
        if s.pin == pin and s.sense == sense:
            return dict(s.side)
    return None


def amend(deck: str, subckts: str, timed: Timed, lib: LibView, cells: dict[str, CellView],
          inst_cell: dict[str, str], outputs: list[str], load: float, models: str) -> Amended:
    """OpenSTA's deck of one path made the check's (module docstring).  `inst_cell`: instance ->
    cell; `outputs`: the block's output port bits; `load`: their load (F)."""
    vdd = lib.vdd
    edge = {r.pin: r.edge for r in timed.rows}
    lines = deck.splitlines()
    out, sides = [], []
    gate = None
    includes = iter([models, subckts])     # write_path_spice includes the model file, then the cells'
    body: set[str] | None = None            # the R and C nodes of the stage subckt being read
    loaded: list[str] = []
    for line in lines:
        m = _GATE.match(line)
        if m:
            gate = m.groups()
        elif not line.strip():
            gate = None
        s = _SRC.match(line)
        if gate and s and "/" in s.group(2):
            inst, pin, o = gate
            p = s.group(2).split("/", 1)[1]
            cv = cells[inst_cell[inst]]
            if p in cv.inputs and p != pin:
                senses = {x.sense for x in sensitised(cv.function, cv.inputs) if x.pin == pin}
                if len(senses) > 1:         # non-unate: the side state of the arc's own sense
                    sense = "positive_unate" if edge[f"{inst}/{pin}"] == edge[f"{inst}/{o}"] else "negative_unate"
                    want = side_state(cv, pin, sense)
                    v = vdd if want[p] else 0.0
                    if abs(float(s.group(3)) - v) > 1e-9:
                        sides.append(f"{inst}/{p}={int(want[p])} ({inst_cell[inst]} {pin} {sense})")
                    line = f"{s.group(1)} {s.group(2)} 0 {v:.3f}"
        if line.startswith(".include"):
            line = next(includes, None)
            if line is None:
                raise PathError(f"path {timed.name}: OpenSTA's deck includes more than the model and cell files")
        elif line.startswith(".tran"):
            stop = float(line.split()[2]) * SETTLE
            line = f".temp {lib.temp:g}\n.option {OPTIONS}\n.tran {STEP:g} {stop:.4g}"
        elif line.startswith(".print"):
            continue
        elif line.strip() == ".end":
            continue
        elif line.startswith(".ends") and body:
            # an output port's load, in the stage subckt whose net reaches the port (a node
            # named as the port inside a subckt is that subckt's own unless it is a port of it)
            ports = [o for o in outputs if o in body and o not in loaded]
            out += [f"CPORT{len(loaded) + k} {o} 0 {load:.6g}" for k, o in enumerate(ports)]
            loaded += ports
            body = set()
        elif line.startswith(".subckt"):
            body = set()
        elif body is not None and line[:1] in "RCrc":
            body |= set(line.split()[1:3])
        out.append(line)
    observed = [timed.rows[0]] + [r for r in timed.rows[1:] if r.cell != "in" and
                                  (r.cell == "out" or r.pin.split("/", 1)[1] == _out(cells, r.cell))]
    obs = [f"EOBS{k} obs{k} 0 {r.pin} 0 1" for k, r in enumerate(observed)]
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
           "wrdata point0.txt " + " ".join(f"v(obs{k})" for k in range(len(observed))), "quit", ".endc", ".end"]
    missing = [o for o in outputs if o == timed.rows[-1].pin and o not in loaded]
    if missing:
        raise PathError(f"path {timed.name}: the end port {missing[0]} is on no net of OpenSTA's deck")
    return Amended("\n".join(out + ["* observed: the input port, each gate's output, the end", *obs, *ctl]) + "\n",
                   observed, sides)


def _out(cells: dict[str, CellView], cell: str) -> str:
    return cells[cell].output if cell in cells else ""


# ---- reading the replay ----------------------------------------------------------------------
def crossings(data: str, observed: list[Stage], vdd: float, where: str) -> list[float]:
    """Per observed pin, the time (s) of its first 50 % crossing in OpenSTA's direction; a
    pin that never crosses that way (a side input at the wrong level, a run cut short) is an
    error naming it."""
    try:
        rows = [ln.split() for ln in data.strip().splitlines()]
        vals = np.array([[float(x) for x in r] for r in rows[1:]])    # rows[0]: the vectors' names
    except (IndexError, ValueError):
        raise PathError(f"{where}: the replay's waveforms do not read") from None
    if vals.ndim != 2 or vals.shape[1] != len(observed) + 1 or len(vals) < 3:
        raise PathError(f"{where}: the replay's waveforms are cut short ({len(vals)} rows)")
    t = vals[:, 0]
    res = []
    for k, r in enumerate(observed):
        v = vals[:, k + 1] - vdd / 2
        up = r.edge == "rise"
        hit = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) if up else (v[:-1] > 0) & (v[1:] <= 0))[0]
        if not len(hit):
            raise PathError(f"{where}: {r.pin} never {'rises' if up else 'falls'} through 50 % "
                            f"(OpenSTA's path has it {r.edge})")
        i = hit[0]
        res.append(float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])))
    return res


@dataclass(frozen=True)
class PathRow:
    name: str
    through: str            # the cell the path was asked through, or '' for the worst path
    start: str
    end: str
    stages: int
    sta: float              # s
    spice: float            # s
    ok: bool
    sides: tuple = ()
    stage_delays: tuple = ()    # (pin, OpenSTA s, ngspice s) per observed gate output and the end
    observed: tuple = ()        # (pin, edge) of the input port, each gate's output and the end

    @property
    def error(self) -> float:
        return (self.sta - self.spice) / self.spice if self.spice else math.inf

    def line(self) -> str:
        return (f"path {self.name} ({self.start} -> {self.end}, {self.stages} stages"
                + (f", through {self.through}" if self.through else ", the worst") + f"): OpenSTA "
                f"{self.sta * 1e9:.5g} ns, ngspice {self.spice * 1e9:.5g} ns, {self.error:+.2%}, "
                f"{'within' if self.ok else 'MISSED'} {BOUND:.0%}")


def judge(name: str, through: str, timed: Timed, amended: Amended, times: list[float], time_unit: float) -> PathRow:
    sta = timed.arrival * time_unit
    spice = times[-1] - times[0]
    ok = math.isfinite(sta) and spice > 0 and abs(sta - spice) <= BOUND * spice
    stages = []
    for k in range(1, len(times)):
        r, before = amended.observed[k], amended.observed[k - 1]
        stages.append((r.pin, (r.time - before.time) * time_unit, times[k] - times[k - 1]))
    return PathRow(name, through, timed.start.pin, timed.rows[-1].pin, len(amended.observed) - 1, sta, spice,
                   ok, tuple(amended.sides), tuple(stages), tuple((r.pin, r.edge) for r in amended.observed))


def replay(name: str, through: str, deck: Path, subckts: str, timed: Timed, lib: LibView,
           cells: dict[str, CellView], inst_cell: dict[str, str], outputs: list[str], load: float,
           models: str) -> tuple[PathRow, str]:
    """One path: OpenSTA's deck amended, run, read and judged; (row, the amended deck)."""
    where = f"path {name} ({deck})"
    try:
        text = Path(deck).read_text()
    except OSError as e:
        raise PathError(f"{where}: OpenSTA wrote no deck: {e.strerror}") from None
    if ".end" not in text.split() or "* Stage subckts" not in text:
        raise PathError(f"{where}: OpenSTA's deck is cut short (no stage subckts or no .end)")
    a = amend(text, subckts, timed, lib, cells, inst_cell, outputs, load, models)
    _, data, kept = run(a.text, f"path {name}")
    if "point0.txt" not in data:
        raise PathError(f"{where}: the replay wrote no waveforms (deck {kept})")
    times = crossings(data["point0.txt"], a.observed, lib.vdd, f"path {name} (deck {kept})")
    return judge(name, through, timed, a, times, lib.time), a.text
