"""Checks of `crell reorder`'s findings (findings.json), from direct runs and the Liberty tables.

- Which order leaks least: every order's netlist, taken from where the CALLER says (in CI
  the committed tests/cases/orders, not the files the run wrote), run directly: every input
  state its own .op on the kit's FET model files (crell.checks.models; `crell check`'s
  leakage deck and reader).  Each order's mean, weighted by
  the probabilities the caller gives (computed here, not by crell.states.prob), must agree
  with the findings' mean, and the findings' least-leaky order must be the direct minimum
  (within TIE, the tie the findings allow); the savings are recomputed
  from the direct means.  So a netlist under another order's name, or a wrong weighting,
  fails on that cell.
- The delay cost: every order's worst arc delay, and every arc delay of the reference and
  of the order to build, that the findings took from OpenSTA, against the orders' Liberty
  tables interpolated here (bilinear in the tables' index values, as NLDM is looked up),
  and every order's delay cost (the order to build's in particular) recomputed from those.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit
from ..pool import Pool
from . import direct, models
from .liberty import CellView, LibView, read
from .path import header, ports

MEAN_REL, MEAN_ABS = 1e-3, 1e-17    # a mean leakage: 0.1 % or 1e-17 A (x VDD), whichever is larger
TIE = 1e-4                          # the pick may leak this much (relative) more than the direct minimum
SAVING_ABS = 2e-3                   # a saving (fraction) recomputed from the direct means
DELAY_REL, DELAY_ABS = 1e-4, 1e-15  # OpenSTA's delay against the table: 0.01 % or 1 fs
COST_ABS = 5e-4                     # a delay cost (fraction) recomputed from the tables


@dataclass(frozen=True)
class MeanRow:
    order: str
    corner: str
    findings: float     # W
    direct: float       # W
    vdd: float

    @property
    def limit(self) -> float:
        return max(MEAN_REL * abs(self.direct), MEAN_ABS * self.vdd)

    @property
    def ok(self) -> bool:
        return abs(self.findings - self.direct) <= self.limit


@dataclass(frozen=True)
class StateRow(MeanRow):
    """One state's leakage (`order` names the order and the state)."""


@dataclass(frozen=True)
class PickRow:
    cell: str           # the reference cell
    corner: str
    pick: str           # the findings' least_leaky
    pick_direct: float  # W, its direct mean
    best: str           # the direct minimum
    best_direct: float

    @property
    def ok(self) -> bool:
        return self.pick_direct <= self.best_direct * (1 + TIE)


@dataclass(frozen=True)
class SavingRow:
    cell: str
    corner: str
    against: str        # 'most_leaky' | 'reference'
    findings: float     # fraction
    direct: float

    @property
    def ok(self) -> bool:
        return abs(self.findings - self.direct) <= SAVING_ABS


@dataclass(frozen=True)
class DelayRow:
    order: str
    corner: str
    point: str
    arc: str
    findings: float     # s, OpenSTA's
    table: float        # s, the Liberty table interpolated here

    @property
    def ok(self) -> bool:
        return abs(self.findings - self.table) <= max(DELAY_REL * abs(self.table), DELAY_ABS)


@dataclass(frozen=True)
class CostRow:
    cell: str           # the reference cell (the order to build's cost) or the order
    corner: str
    point: str
    findings: float     # fraction
    table: float

    @property
    def ok(self) -> bool:
        return abs(self.findings - self.table) <= COST_ABS


def _when(inputs: list[str], bits: str) -> str:
    """'!A&B' for inputs A B and bits '01' (written here, not by crell.states)."""
    return "&".join(p if b == "1" else f"!{p}" for p, b in zip(inputs, bits))


def _all_bits(n: int) -> list[str]:
    return ["".join(b) for b in itertools.product("01", repeat=n)]


def state_weights(inputs: list[str], p_one: dict[str, float] | None) -> dict[str, float]:
    """{'when' string: probability}: uniform, or independent inputs with P(pin = 1)."""
    return {_when(inputs, bits): (0.5 ** len(inputs) if p_one is None else
                                  math.prod(p_one[p] if b == "1" else 1 - p_one[p] for p, b in zip(inputs, bits)))
            for bits in _all_bits(len(inputs))}


def _direct_states(job) -> list[dict[str, float]]:
    """[{state bits: W}] of several cells of one number of inputs from one full-library deck of
    every state (`crell check`'s leakage instances and reader: the power each cell draws, read
    on its 0 V side)."""
    kit, cells, corner = job
    pg = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    views = [(CellView(name, list(cell.inputs), cell.output, "", pg,
                       {p: (corner.vdd if p in ("VPWR", "VPB") else 0.0) for p in pg}, [], None, [], None, None),
              Path(path), list(cell.ports)) for name, cell, path in cells]
    lib = LibView(views[0][1], 1e-9, 1e-12, 1e-9, corner.temp, corner.vdd, corner.process, {}, None, {})
    devices = models.deck_devices(direct.subckt_text(path, v.name) for v, path, _ in views)
    text, states = direct.leakage_deck(lib, views, models.fet_models(kit.full_lib, corner.process, devices))
    label = f"{len(cells)} orders at {corner.name} (reorder check)"
    out, _, kept = direct.run(text, label)
    return [direct.read_leakage(out, v, corner.vdd, states, f"{label}, deck {kept}", str(k))
            for k, (v, _, _) in enumerate(views)]


def direct_leakage(kit: Kit, netlists: dict[str, Path], corners: list[Corner], jobs: int = 1):
    """{(order, corner name): {'when': W}} by direct runs of the netlists given: one deck per
    corner and number of inputs (the model files load once per deck).  The ports, inputs and
    output from the check's own reading of each .subckt (crell.checks.path.ports)."""
    hd = header(kit.cell_liberty)
    cells = {n: ports(Path(p), n, hd) for n, p in netlists.items()}
    groups: dict[int, list] = {}
    for n, c in cells.items():
        groups.setdefault(len(c.inputs), []).append((n, c, netlists[n]))
    todo = [(kit, g, corner) for corner in corners for g in groups.values()]
    if len(todo) > 1 and jobs > 1:
        with Pool(min(jobs, len(todo))) as pool:
            futures = [pool.submit(_direct_states, t) for t in todo]
            results = [f.result() for f in futures]
    else:
        results = [_direct_states(t) for t in todo]
    out = {}
    for (_, g, corner), got in zip(todo, results):
        for (name, cell, _), states in zip(g, got):
            out[(name, corner.name)] = {_when(cell.inputs, st): w for st, w in states.items()}
    return out


def check_leakage_ranking(findings: dict, direct: dict, p_one: dict[str, float] | None = None):
    """(MeanRows, PickRows, SavingRows) of every cell and corner in the findings; the MeanRows
    hold a StateRow for every state of every order too.  Findings of no cell, a corner of no
    order, or an order without a findings or direct value for every state: an error (an
    empty check is no pass, a missing state no 0 in the mean)."""
    means, picks, savings = [], [], []
    if not findings.get("cells"):
        raise CrellError("the findings hold no cell: nothing to check")
    for e in findings["cells"]:
        w = state_weights(e["inputs"], p_one)
        if not e["corners"]:
            raise CrellError(f"{e['reference']}: the findings hold no corner")
        for cname, c in e["corners"].items():
            vdd = c["vdd"]
            if not c["orders"]:
                raise CrellError(f"{e['reference']} at {cname}: the findings hold no order")
            for o in c["orders"]:
                got = direct.get((o["cell"], cname), {})
                if set(got) != set(w) or set(e["states"]) != set(w) or len(o["leakage"]) != len(w):
                    gone = sorted(set(w) - set(got)) or sorted(set(w) - set(e["states"]))
                    raise CrellError(f"{o['cell']} at {cname}: {len(got)} direct and {len(o['leakage'])} findings "
                                     f"leakage values for {len(w)} states{' (missing: ' + ', '.join(gone) + ')' if gone else ''}")
            d = {o["cell"]: sum(w[s] * v for s, v in direct[(o["cell"], cname)].items()) for o in c["orders"]}
            means += [MeanRow(o["cell"], cname, o["mean_leakage"], d[o["cell"]], vdd) for o in c["orders"]]
            means += [StateRow(f"{o['cell']} {st}", cname, v, direct[(o["cell"], cname)][st], vdd)
                      for o in c["orders"] for st, v in zip(e["states"], o["leakage"])]
            best = min(d, key=d.get)
            picks.append(PickRow(e["reference"], cname, c["least_leaky"], d[c["least_leaky"]], best, d[best]))
            build = d[c["build"]]
            for against, name in (("most_leaky", max(d, key=d.get)), ("reference", c["reference"])):
                savings.append(SavingRow(e["reference"], cname, against, c[f"saving_vs_{against}"]["fraction"],
                                         (d[name] - build) / d[name]))
    return means, picks, savings


def interpolate(index_1, index_2, values, x: float, y: float, where: str = "table") -> float:
    """Bilinear interpolation of an NLDM table at (x, y) (index_1, index_2), in the cell of
    the grid around the point; a point outside the grid is extrapolated linearly from the
    edge cell on that side (the bilinear formula with a factor below 0 or above 1).  A table
    whose values are not len(index_1) x len(index_2), whose index has fewer than 2 values or
    does not increase, or that holds a value that is not finite raises naming `where`."""
    try:
        i1, i2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CrellError(f"{where}: an index or values that are not a grid of numbers (rows of unequal "
                         "length?)") from None
    if i1.ndim != 1 or i2.ndim != 1 or len(i1) < 2 or len(i2) < 2:
        raise CrellError(f"{where}: an index of fewer than 2 values ({i1.size} x {i2.size})")
    if v.shape != (len(i1), len(i2)):
        raise CrellError(f"{where}: values are {' x '.join(map(str, v.shape))}, the index {len(i1)} x {len(i2)}")
    if (np.diff(i1) <= 0).any() or (np.diff(i2) <= 0).any():
        raise CrellError(f"{where}: index not increasing")
    if not (np.isfinite(v).all() and np.isfinite(i1).all() and np.isfinite(i2).all()):
        raise CrellError(f"{where}: a value that is not a finite number")

    def at(index, p):
        i = int(np.clip(np.searchsorted(index, p) - 1, 0, len(index) - 2))
        return i, (p - index[i]) / (index[i + 1] - index[i])
    i, fx = at(i1, x)
    j, fy = at(i2, y)
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])


def check_delay_cost(findings: dict, libs: dict[tuple[str, str], Path]):
    """(DelayRows, CostRows): `libs` maps (order, corner name) to its Liberty file.  Findings
    of no cell or no point, or an order whose Liberty has no arc: an error, never no rows."""
    rows, costs = [], []
    if not findings.get("cells") or not findings.get("points"):
        raise CrellError("the findings hold no cell or no point: no delay to check")
    for e in findings["cells"]:
        for cname, c in e["corners"].items():
            table: dict[str, dict[str, dict[str, float]]] = {}
            for o in c["orders"]:
                where = f"{libs[(o['cell'], cname)]}: cell {o['cell']}"
                lc = read(Path(libs[(o["cell"], cname)])).cells.get(o["cell"])
                if lc is None or not lc.timing:
                    raise CrellError(f"{where}: no timing arc to check")
                table[o["cell"]] = {}
                for point, pt in findings["points"].items():
                    got = {}
                    for g in lc.timing:
                        for kind in ("cell_rise", "cell_fall"):
                            tab = g.tables[kind]
                            got[f"{g.related_pin} {g.sense} {kind}"] = interpolate(
                                tab.slews, tab.loads, tab.values, pt["input_slew"], pt["load"],
                                f"{where} {g.related_pin} {g.sense} {kind}")
                    table[o["cell"]][point] = got
                    worst = max(got, key=got.get)
                    rows.append(DelayRow(o["cell"], cname, point, f"worst arc ({worst})", o["worst_arc_delay"][point],
                                         got[worst]))
                    if "delays" not in o:
                        continue
                    if set(got) != set(o["delays"][point]):
                        raise CrellError(f"{o['cell']} at {cname}: the findings' arcs {sorted(o['delays'][point])} "
                                         f"are not the Liberty's {sorted(got)}")
                    rows += [DelayRow(o["cell"], cname, point, k, o["delays"][point][k], got[k]) for k in sorted(got)]
            ref = table[c["reference"]]
            for point in findings["points"]:
                cost = {n: max((tab[point][k] - ref[point][k]) / abs(ref[point][k]) for k in ref[point])
                        for n, tab in table.items()}
                costs.append(CostRow(e["reference"], cname, point, c["delay_cost"][point]["fraction"],
                                     cost[c["build"]]))
                costs += [CostRow(o["cell"], cname, point, o["delay_cost"][point], cost[o["cell"]])
                          for o in c["orders"]]
    return rows, costs
