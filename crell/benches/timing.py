"""Timing bench: NLDM cell_rise / cell_fall / rise_transition / fall_transition per arc, and
input pin capacitance, from transient runs (one deck per arc, input slew and load).

Side inputs sit at a non-controlling (sensitising) state.  Delay and slew thresholds are
the kit header's.  Results are SI: seconds and farads.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from ..corner import Corner
from ..errors import CrellError
from ..liberty.header import Thresholds
from ..netlist.parse import Cell
from ..netlist.topology import function
from .ngspice import deck_path, pool_map, run_deck, template

# default NLDM grid (SI), geometric over the kit's hd_1 range: 10 input slews 0.01-1.5 ns,
# 8 loads 0.5 fF-0.15 pF.  A 3x3 grid put OpenSTA's interpolation up to 24 % off SPICE
# between points (delay is not monotonic in slew at light load); this grid keeps it under 4 %.
SLEWS = [float(f"{x:.4g}") * 1e-9 for x in np.geomspace(0.01, 1.5, 10)]
LOADS = [float(f"{x:.4g}") * 1e-12 for x in np.geomspace(0.0005, 0.15, 8)]
SETTLED = 0.02          # the output must be within 2 % of VDD of its rail before the next edge


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple[tuple[str, int], ...]     # the other inputs' sensitising values
    sense: str                            # Liberty timing_sense over all side states
    positive: bool                        # the output follows the pin in this side state

    @property
    def side_text(self) -> str:
        return " ".join(f"{p}={v}" for p, v in self.side) or "none"


def arcs(cell: Cell) -> list[Arc]:
    """One arc per input pin, the first sensitising side state in binary order."""
    f = function(cell)
    out = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        pos = neg = False
        first = None
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, map(bool, bits)))
            lo, hi = f.eval({**v, pin: False}), f.eval({**v, pin: True})
            if lo != hi:
                pos |= hi
                neg |= lo
                if first is None:
                    first = (tuple(zip(others, bits)), hi)
        if first is None:
            raise CrellError(f"{cell.path}:{cell.line} ({cell.name}): output does not depend on {pin}")
        sense = "non_unate" if pos and neg else ("positive_unate" if pos else "negative_unate")
        out.append(Arc(pin, first[0], sense, first[1]))
    return out


@dataclass(frozen=True)
class Point:
    """One measured grid point of one arc (SI units)."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_capacitance: float     # input pin, charge over its rising edge / VDD
    fall_capacitance: float


def timing_deck(cell: Cell, arc: Arc, corner: Corner, th: Thresholds, models: str,
                slew: float, load: float) -> str:
    """Deck for one arc at input slew `slew` (s) and load `load` (F)."""
    vdd = corner.vdd
    ns = 1e9
    # 0-100 % ramp times (ns) whose lower-upper threshold time, derated, is the input slew
    ramp = slew / th.derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0) * ns
    ramp_f = slew / th.derate / ((th.slew_upper_fall - th.slew_lower_fall) / 100.0) * ns
    hold = 3 * max(ramp, ramp_f) + 0.5 + 60.0 * load * 1e12     # ns: 60 ns per pF of load
    t1 = 0.1
    t2 = t1 + ramp
    t3 = t2 + hold
    t4 = t3 + ramp_f
    tstop = t4 + hold
    # step cap (ns): a round cap (0.002) let ngspice end on a ~1e-24 s sliver and abort
    # ('timestep too small'); an off-round cap does not
    tmax = max(0.00049, min(0.0019, min(ramp, ramp_f) / 41))
    d1 = "RISE" if arc.positive else "FALL"
    d2 = "FALL" if arc.positive else "RISE"

    def slew_vals(d):   # trigger first crossing, target second, in the edge's direction
        if d == "RISE":
            return th.slew_lower_rise / 100 * vdd, th.slew_upper_rise / 100 * vdd
        return th.slew_upper_fall / 100 * vdd, th.slew_lower_fall / 100 * vdd

    s1a, s1b = slew_vals(d1)
    s2a, s2b = slew_vals(d2)
    out_th = lambda d: (th.output_rise if d == "RISE" else th.output_fall) / 100 * vdd
    g = lambda x: f"{x:.6g}"
    return template("timing.sp").substitute(
        cell=cell.name, pin=arc.pin, output=cell.output, sense=arc.sense, side=arc.side_text,
        slew=g(slew * ns), load=g(load * 1e12), slew_lo=g(th.slew_lower_rise), slew_hi=g(th.slew_upper_rise),
        derate=g(th.derate), temp=g(corner.temp), vdd=g(vdd), models=models, subckt=cell.subckt(),
        pins=" ".join(cell.ports),
        sources="\n".join(f"VIN_{p} {p} 0 {vdd * v:g}" for p, v in arc.side),
        t1=g(t1), t2=g(t2), t3=g(t3), t4=g(t4), tstop=g(tstop), tend=g(tstop + 0.05), tstep=g(tmax), tmax=g(tmax),
        dir1=d1.lower(), dir2=d2.lower(), DIR1=d1, DIR2=d2,
        vin_r=g(th.input_rise / 100 * vdd), vin_f=g(th.input_fall / 100 * vdd),
        vout1=g(out_th(d1)), vout2=g(out_th(d2)), s1a=g(s1a), s1b=g(s1b), s2a=g(s2a), s2b=g(s2b))


def _meas(out: str) -> dict[str, float]:
    vals = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                vals[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    return vals


def _run(task) -> dict[str, float]:
    deck, label = task
    return _meas(run_deck(deck, label))


def point_tasks(cell: Cell, arc: Arc, corner: Corner, th: Thresholds, models: str,
                points: list[tuple[float, float]]) -> list[tuple[str, str]]:
    """(deck, label) per (input slew, load) point, to run with run_point."""
    return [(timing_deck(cell, arc, corner, th, models, s, c),
             f"{cell.name} arc {arc.pin}->{cell.output} slew {s * 1e9:.4g} ns load {c * 1e12:.4g} pF {corner.name}")
            for s, c in points]


def run_point(task: tuple[str, str]) -> dict[str, float]:
    """Run one timing deck; its .meas values by name.  Pool-friendly."""
    deck, label = task
    return _meas(run_deck(deck, label))


def read_point(cell: Cell, arc: Arc, corner: Corner, task: tuple[str, str], m: dict[str, float]) -> Point:
    deck, label = task
    need = ("delay1", "delay2", "slew1", "slew2", "q1", "q2", "vend1", "vend2")
    miss = [k for k in need if k not in m or not math.isfinite(m[k])]
    if miss:
        raise CrellError(f"{label}: measurement(s) {' '.join(miss)} failed; deck {deck_path(deck)}")
    vdd = corner.vdd
    end1 = vdd if arc.positive else 0.0
    for k, want in (("vend1", end1), ("vend2", vdd - end1)):
        if abs(m[k] - want) > SETTLED * vdd:
            raise CrellError(f"{label}: output did not settle ({k} = {m[k]:.4g} V, want {want:g}); "
                             f"deck {deck_path(deck)}")
    # edge 1 is the pin rising; the output rises on it if the arc is positive
    rise_d, fall_d = (m["delay1"], m["delay2"]) if arc.positive else (m["delay2"], m["delay1"])
    rise_s, fall_s = (m["slew1"], m["slew2"]) if arc.positive else (m["slew2"], m["slew1"])
    return Point(rise_d, fall_d, rise_s, fall_s, abs(m["q1"]) / vdd, abs(m["q2"]) / vdd)


def tables(points: list[Point], n_slews: int, n_loads: int) -> dict:
    """NLDM tables (index_1 = input_net_transition, index_2 = total_output_net_capacitance)
    from the grid's points in slew-major order, and the pin capacitance at the grid's middle."""
    shape = (n_slews, n_loads)
    out = {k: np.array([getattr(p, k) for p in points]).reshape(shape)
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    mid = points[(n_slews // 2) * n_loads + n_loads // 2]
    out["rise_capacitance"] = mid.rise_capacitance
    out["fall_capacitance"] = mid.fall_capacitance
    return out
