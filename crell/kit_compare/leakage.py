"""The kit's leakage tables re-derived: the kit's own cells through Crell's leakage bench against
the kit's shipped `leakage_power`, the mechanisms behind the gap, and what Crell's least-leaky
stack order changes against the kit's closest cell.

  python -m crell.reports.kit_leakage [--cells all|NAME,...] [--temp 25 --temp 100] [-j N]
      [--report FILE] [--keep-cache] [--kit NAME]

1. Each kit cell (the plain CDL netlist, read as `crell char` reads it) in every input state at
   tt 1.8 V and each temperature asked for, against the `leakage_power` group of that state
   in the kit's Liberty of the same corner (tt_025C_1v80, tt_100C_1v80; its `when` read by the
   check's own parser, crell.checks.logic; values read at run time, none copied).  Per state
   the ratio Crell / kit; per cell and over every state its median, least and greatest.  A
   state with no `leakage_power` group, or two, is an error naming the cell and the state.
2. The device bench (crell.benches.devices) splits each state's leakage by mechanism
   (crell.orders.score.mechanisms: the off networks' channel current into their rails,
   junction, GIDL, gate).  Which of three the kit's per-state values follow, per cell and
   over every state: (a) the number of off devices in series on the leaking path (the
   fewest over the off networks' paths to their rails: the stack depth channel leakage would
   see), (b) Crell's channel part, (c) Crell's total; by Spearman's rank correlation (with
   -k for (a): fewer off devices in series, more leakage) and, for (b) and (c), the spread in
   decades of log10(kit / Crell's part) over the states (a constant ratio, spread 0, is a
   table that follows that part exactly).
3. For each function of Crell's family in the flavour the kit's hd cells use (pfet_01v8_hvt
   pull-ups: tests/cases/crell_*_hvt.spice, its orders in tests/cases/orders) against the
   kit's closest cell: Crell's least-leaky order (least mean leakage, every state equally
   likely, crell.orders.rank.least_of as `crell reorder` ranks; each corner its own) per
   state against (a) Crell's measurement of the kit's netlist (what the order changes) and
   (b) that against the kit's table (what the kit's characterisation differs in); the
   order's state is the kit's by a pin mapping derived by matching truth tables.  Each
   side's devices and sizes are listed.
4. Every Crell leakage value compared is the leakage bench's value that `crell char` writes
   into a Liberty for the cell (a small timing grid: the check needs timing groups to plan),
   and that Liberty passes crell.checks.check's leakage rows, headline and tight gates,
   against the check's own direct runs with the kit's full model library; the written value
   must equal the bench's to its 6 digits.  The other orders' values only rank the orders.
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import math
import os
import statistics
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit, atomic_write
from ..liberty.header import kit_header, units
from ..netlist import tree
from ..netlist.parse import Cell
from ..netlist.topology import function, truth_table
from ..orders.blocks import conducts, on
from ..states.states import all_states, when
from . import tables as kit_tables
from .tables import cdl_path, cell_group_text, full_name
from ..checks.logic import LogicError, parse

LIB = "sky130_fd_sc_hd"
# the review's cells: the kit's closest to Crell's seven functions and the spine (o21ai: its _1,
# as the kit-table review takes it)
CELLS = ("inv_1", "buf_1", "nand2_1", "nand3_1", "nor3_1", "o21ai_1", "a21oi_1", "xor2_1", "a221oi_1",
         "o311ai_0")
TEMPS = (25.0, 100.0)           # the kit ships tt_025C_1v80 and tt_100C_1v80
VDD = 1.8
PROCESS = "tt"
# Crell's functions in the kit's flavour (pfet_01v8_hvt pull-ups) -> the kit's closest cell
CLOSEST = {"crell_nand3_hvt": "nand3_1", "crell_nor3_hvt": "nor3_1", "crell_oai21_hvt": "o21ai_1",
           "crell_aoi21_hvt": "a21oi_1", "crell_oai311_hvt": "o311ai_0", "crell_xor2_hvt": "xor2_1",
           "crell_aoi221_hvt": "a221oi_1"}
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
# The Liberty written for the check (its timing tables are not compared here): the first and
# fifth of the bench's input slews, its three smallest loads (a screen needs 3 loads to leave
# a point for its second deck: crell.char.screen_points)
GRID_SLEWS = (0, 4)
GRID_LOADS = (0, 1, 2)
SAME_DIGITS = 5e-6      # the Liberty's value (6 digits) against the bench's: half a unit of the 6th


def short(name: str) -> str:
    return name.removeprefix(f"{LIB}__")


def corner(temp: float) -> Corner:
    return Corner(PROCESS, VDD, float(temp))


# ---- the kit's Liberty -----------------------------------------------------------------------
def kit_liberty(kit: Kit, temp: float) -> Path:
    """The kit's tt 1.80 V Liberty at `temp` (sky130_fd_sc_hd__tt_025C_1v80.lib ...); a file not
    there, or whose header names another temperature or voltage, is an error naming it."""
    c = corner(temp)
    path = kit.root / "libs.ref" / LIB / "lib" / f"{LIB}__{c.name}.lib"
    if not path.is_file():
        raise CrellError(f"{path}: the kit ships no Liberty at {c.name} (tt, {VDD:g} V, {temp:g} C)")
    h = kit_header(path)
    for attr, want in (("nom_temperature", c.temp), ("nom_voltage", VDD)):
        try:
            got = float(h[attr])
        except (TypeError, ValueError):
            raise CrellError(f"{path}: header {attr} {h[attr]!r} is not a number") from None
        if abs(got - want) > 1e-9:
            raise CrellError(f"{path}: header {attr} {got:g}, not the {want:g} of {c.name}")
    return path


def kit_leakage(liberty: Path, cell: Cell) -> dict[str, float]:
    """{state: W} of the kit's cell from its `leakage_power` groups, states as bit strings in
    the netlist's input order.  Each `when` must hold in exactly one state and name only the
    cell's inputs; a state no group holds in, a state two hold in, a value that is not a
    positive number, is an error naming the Liberty, the cell and the state."""
    liberty = Path(liberty)
    scale = units(kit_header(liberty))["leakage_power"]
    where = f"{liberty}: {cell.name}"
    try:
        lib = parse_liberty("library (x) {\n" + cell_group_text(liberty, cell.name) + "\n}\n")
    except CrellError:
        raise
    except Exception as e:          # liberty-parser raises lark errors
        raise CrellError(f"{where}: cannot parse its cell group: {str(e).splitlines()[0]}") from None
    g = lib.get_group("cell", cell.name)
    states = all_states(cell.inputs)
    got: dict[str, float] = {}
    whens: dict[str, str] = {}
    for k, lp in enumerate(g.get_groups("leakage_power"), 1):
        w, v = lp["when"], lp["value"]
        if w is None or v is None:
            raise CrellError(f"{where}: leakage_power group {k} has no {'when' if w is None else 'value'}")
        text = str(w).strip('"')
        try:
            f, names = parse(text)
        except LogicError as e:
            raise CrellError(f"{where}: leakage_power group {k}: {e}") from None
        if names - set(cell.inputs):
            raise CrellError(f"{where}: leakage_power when '{text}' names {', '.join(sorted(names - set(cell.inputs)))}, "
                             f"not an input of the cell ({' '.join(cell.inputs)})")
        hold = [st for st in states if f({p: b == "1" for p, b in zip(cell.inputs, st)})]
        if len(hold) != 1:
            raise CrellError(f"{where}: leakage_power when '{text}' holds in {len(hold)} states, not one")
        st = hold[0]
        if st in got:
            raise CrellError(f"{where} state {state_words(cell.inputs, st)}: two leakage_power groups "
                             f"(when '{whens[st]}' and '{text}')")
        try:
            value = float(v)
        except (TypeError, ValueError):
            raise CrellError(f"{where} state {state_words(cell.inputs, st)}: leakage_power value {v!r} is not a "
                             "number") from None
        if not (math.isfinite(value) and value > 0):
            raise CrellError(f"{where} state {state_words(cell.inputs, st)}: leakage_power value {value!r} is not a "
                             "positive number")
        got[st], whens[st] = value * scale, text
    missing = [st for st in states if st not in got]
    if missing:
        raise CrellError(f"{where} state {state_words(cell.inputs, missing[0])}: no leakage_power group"
                         + (f" (and {len(missing) - 1} other states)" if len(missing) > 1 else ""))
    return {st: got[st] for st in states}


def state_words(inputs, st: str) -> str:
    """'A1=0 A2=1 B1=1'."""
    return " ".join(f"{p}={b}" for p, b in zip(inputs, st))


# ---- ratios and their figures -------------------------------------------------------------------
@dataclass(frozen=True)
class StateRow:
    """One state of one kit cell at one temperature: Crell's leakage and the kit's (W)."""
    cell: str
    temp: float
    state: str          # bits in the netlist's input order
    when: str           # the state as a Liberty when ('!A&B')
    crell: float
    kit: float

    @property
    def ratio(self) -> float:
        return self.crell / self.kit

    @property
    def where(self) -> str:
        return f"{short(self.cell)} {self.when} at {self.temp:g} C"


def ratio_of(a: float, b: float, where: str) -> float:
    """a / b of two positive finite values; anything else is an error naming `where`."""
    if not (isinstance(a, (int, float)) and isinstance(b, (int, float)) and math.isfinite(a) and math.isfinite(b)
            and a > 0 and b > 0):
        raise CrellError(f"{where}: {a!r} against {b!r}: not two positive values a ratio is taken of")
    return a / b


@dataclass(frozen=True)
class RatioFigure:
    n: int
    median: float
    least: object       # the row of the least ratio
    greatest: object    # the row of the greatest
    worst: object       # the row farthest from 1 (|log ratio|)


def ratio_figure(rows: list, ratio=lambda r: r.ratio) -> RatioFigure:
    """Median, least, greatest and worst (farthest from 1, either way) of `ratio` over `rows`;
    no rows, or a ratio that is not a positive number, is an error."""
    if not rows:
        raise CrellError("no ratios to take a figure of")
    vals = []
    for r in rows:
        x = ratio(r)
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise CrellError(f"{getattr(r, 'where', r)}: ratio {x!r} is not a positive number")
        vals.append(x)
    lo = min(range(len(rows)), key=lambda i: vals[i])
    hi = max(range(len(rows)), key=lambda i: vals[i])
    worst = max(range(len(rows)), key=lambda i: abs(math.log(vals[i])))
    return RatioFigure(len(rows), statistics.median(vals), rows[lo], rows[hi], rows[worst])


def compare(crell: dict[str, float], kit: dict[str, float], cell: Cell, temp: float) -> list[StateRow]:
    """Rows state by state; a state on one side only is an error naming it."""
    for a, b, side in ((kit, crell, "Crell"), (crell, kit, "the kit")):
        missing = [st for st in a if st not in b]
        if missing:
            raise CrellError(f"{cell.name} state {state_words(cell.inputs, missing[0])} at {temp:g} C: no value from {side}")
    rows = []
    for st in all_states(cell.inputs):
        r = StateRow(cell.name, temp, st, when(cell.inputs, st), crell[st], kit[st])
        ratio_of(r.crell, r.kit, r.where)
        rows.append(r)
    return rows


# ---- mechanisms and what the kit follows -----------------------------------------------------
def off_in_series(t, is_on) -> int:
    """The fewest off devices on any path through the (sub)network: a device 1 when off, a
    series chain the sum, a parallel group the least of its branches."""
    if isinstance(t, tree.Leaf):
        return 0 if is_on(t.device) else 1
    if isinstance(t, tree.Series):
        return sum(off_in_series(x, is_on) for x in t.items)
    return min(off_in_series(x, is_on) for x in t.items)


def leaking_path(nets, nodes: dict[str, float], vdd: float, where: str) -> tuple[int, str]:
    """(k, text): over the networks that do not conduct in a state (their gates' levels read from
    the .op's `nodes`), the fewest off devices in series between a stage node and its rail,
    and the off networks with theirs ('PUN Y k=1')."""
    def is_on(d) -> bool:
        if d.g not in nodes:
            raise CrellError(f"{where}: no .op voltage of gate node {d.g} (device {d.name})")
        try:
            return on(d.polarity, nodes[d.g], vdd)
        except CrellError as e:
            raise CrellError(f"{where}: device {d.name}: {e}") from None
    off = [(n, off_in_series(n.tree, is_on)) for n in nets if not conducts(n.tree, is_on)]
    if not off:
        raise CrellError(f"{where}: every network conducts: no leaking path")
    return min(k for _, k in off), ", ".join(f"{n.kind} {n.stage} k={k}" for n, k in off)


def ranks(xs: list[float]) -> list[float]:
    """Ranks from 1, ties the mean of their places."""
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    out = [0.0] * len(xs)
    i = 0
    while i < len(order):
        j = i
        while j + 1 < len(order) and xs[order[j + 1]] == xs[order[i]]:
            j += 1
        for k in range(i, j + 1):
            out[order[k]] = (i + j) / 2 + 1
        i = j + 1
    return out


def spearman(x: list[float], y: list[float]) -> float | None:
    """Spearman's rank correlation (Pearson's of the ranks, ties averaged); None where it says
    nothing: fewer than 3 pairs, or one side constant.  Values that are not finite are an error."""
    if len(x) != len(y):
        raise CrellError(f"{len(x)} values against {len(y)}")
    if not all(math.isfinite(v) for v in (*x, *y)):
        raise CrellError("a value that is not a number in a rank correlation")
    if len(x) < 3:
        return None
    rx, ry = ranks(x), ranks(y)
    mx, my = statistics.fmean(rx), statistics.fmean(ry)
    sx = math.fsum((a - mx) ** 2 for a in rx)
    sy = math.fsum((b - my) ** 2 for b in ry)
    if sx == 0 or sy == 0:
        return None
    return math.fsum((a - mx) * (b - my) for a, b in zip(rx, ry)) / math.sqrt(sx * sy)


def log_spread(kit: list[float], part: list[float]) -> float:
    """max - min over the states of log10(kit / part), in decades (0: a constant ratio)."""
    if not kit or len(kit) != len(part):
        raise CrellError("no pairs to take a log-ratio spread of")
    logs = [math.log10(ratio_of(a, b, "log-ratio spread")) for a, b in zip(kit, part)]
    return max(logs) - min(logs)


PREDICTORS = ("series", "channel", "total")
PREDICTOR_TEXT = {"series": "(a) -k, off devices in series", "channel": "(b) Crell's channel part",
                  "total": "(c) Crell's total"}


@dataclass(frozen=True)
class Follows:
    """What the kit's values follow over a set of states: Spearman's rho against each
    predictor (None: not defined there), the log-ratio spread (decades) against the channel
    part and the total, and the predictor(s) of the largest rho."""
    n: int
    rho: dict
    spread: dict
    best: tuple

    def text(self) -> str:
        return " and ".join(PREDICTOR_TEXT[b] for b in self.best) if self.best else "undefined"


def follows(kit: list[float], series: list[int], channel: list[float], total: list[float]) -> Follows:
    rho = {"series": spearman(kit, [-k for k in series]), "channel": spearman(kit, channel),
           "total": spearman(kit, total)}
    spread = {"channel": log_spread(kit, channel), "total": log_spread(kit, total)}
    defined = {k: v for k, v in rho.items() if v is not None}
    top = max(defined.values()) if defined else None
    best = tuple(k for k in PREDICTORS if top is not None and defined.get(k) is not None
                 and defined[k] >= top - 1e-12)
    return Follows(len(kit), rho, spread, best)


# ---- Crell's orders against the kit's cell ----------------------------------------------------
def pin_maps(src: Cell, dst: Cell) -> list[dict[str, str]]:
    """Every src pin -> dst pin mapping under which both cells' truth tables agree state by
    state, in the order of the permutations of dst's inputs; none is an error naming both cells."""
    where = f"{src.path}:{src.line} ({src.name}) against {dst.path}:{dst.line} ({dst.name})"
    if len(src.inputs) != len(dst.inputs):
        raise CrellError(f"{where}: {len(src.inputs)} inputs against {len(dst.inputs)}: no pin mapping")
    ts = truth_table(function(src), src.inputs)
    td = truth_table(function(dst), dst.inputs)
    out = []
    for perm in itertools.permutations(dst.inputs):
        m = dict(zip(src.inputs, perm))
        if all(td[map_state(st, src.inputs, dst.inputs, m)] == v for st, v in ts.items()):
            out.append(m)
    if not out:
        raise CrellError(f"{where}: no pin mapping makes their truth tables agree ({function(src)} against "
                         f"{function(dst)})")
    return out


def pin_map(src: Cell, dst: Cell) -> dict[str, str]:
    """The first mapping of pin_maps."""
    return pin_maps(src, dst)[0]


def canonical(t, rename: dict[str, str] | None = None) -> str:
    """A network's form with its gates renamed: series in order from the stage node to the
    rail, parallel branches sorted (their order is not an order)."""
    rn = rename or {}
    if isinstance(t, tree.Leaf):
        return rn.get(t.device.g, t.device.g)
    if isinstance(t, tree.Series):
        return "-".join(canonical(x, rn) if not isinstance(x, tree.Parallel) else f"({canonical(x, rn)})"
                        for x in t.items)
    return "|".join(sorted(canonical(x, rn) if isinstance(x, tree.Leaf) else f"({canonical(x, rn)})" for x in t.items))


def net_forms(cell: Cell, rename: dict[str, str] | None = None) -> list[str]:
    """Each network's kind and canonical form ('PDN B1-(A1|A2)'), stage nodes left out."""
    from ..orders.write import networks
    return sorted(f"{n.kind} {canonical(n.tree, rename)}" for n in networks(cell))


def aligned_map(src: Cell, dst: Cell) -> tuple[dict[str, str], int]:
    """Of the mappings that match the truth tables (pins a symmetric function lets the user
    wire either way), the one under which most of src's networks take dst's form, the first
    on a tie; with how many networks match.  Chosen from the netlists alone, never from a
    leakage value."""
    want = net_forms(dst)
    best, score = None, -1
    for m in pin_maps(src, dst):
        got = net_forms(src, m)
        n = sum(min(got.count(f), want.count(f)) for f in set(got))
        if n > score:
            best, score = m, n
    return best, score


def map_state(st: str, src_inputs, dst_inputs, m: dict[str, str]) -> str:
    """src's state as dst's (bits in dst's input order) under the pin mapping `m`."""
    bits = {m[p]: b for p, b in zip(src_inputs, st)}
    return "".join(bits[p] for p in dst_inputs)


def least_order(means: dict[str, float]) -> str:
    """The least-leaky order by mean leakage, as `crell reorder` ranks (crell.orders.rank.least_of:
    ties within its TIE to the name); a mean that is not a positive number is an error."""
    from ..orders.rank import least_of
    if not means:
        raise CrellError("no orders to rank")
    bad = [n for n, v in means.items() if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0)]
    if bad:
        raise CrellError(f"{bad[0]}: mean leakage {means[bad[0]]!r} W is not a measured leakage")
    return least_of(means)


@dataclass(frozen=True)
class OrderRow:
    """One state: Crell's least-leaky order, Crell's run of the kit's netlist, the kit's table (W)."""
    function: str
    temp: float
    order_state: str    # bits in the order's input order
    kit_when: str       # the kit cell's state
    order: float
    netlist: float
    kit: float

    @property
    def a(self) -> float:
        """What the order changes: the order against the kit's netlist."""
        return self.order / self.netlist

    @property
    def b(self) -> float:
        """What the kit's characterisation differs in: the kit's netlist (Crell) against the kit's table."""
        return self.netlist / self.kit

    @property
    def total(self) -> float:
        return self.order / self.kit

    @property
    def where(self) -> str:
        return f"{self.function} {self.kit_when} at {self.temp:g} C"


@dataclass
class OrderCompare:
    function: str           # Crell's reference cell (crell_nand3_hvt)
    kit_cell: str
    temp: float
    order: str              # the least-leaky order's cell name
    mapping: dict           # Crell pin -> kit pin
    means: dict             # order -> mean W
    rows: list
    same_form: int = 0      # the order's networks that take the kit cell's form under `mapping`
    networks: int = 0       # the kit cell's networks

    def mean_ratios(self) -> tuple[float, float]:
        """(order / kit netlist, kit netlist / kit table) of the means over the states: the pin
        mapping does not move them."""
        o, n, k = (statistics.fmean(getattr(r, x) for r in self.rows) for x in ("order", "netlist", "kit"))
        return o / n, n / k

    @property
    def tied(self) -> list[str]:
        """The other orders whose mean is within crell.orders.rank.TIE of the least."""
        from ..orders.rank import TIE
        lo = self.means[self.order]
        return sorted(n for n, v in self.means.items() if n != self.order and v <= lo * (1 + TIE))


def order_rows(function_name: str, temp: float, order: Cell, leak: dict[str, float], kit_cell: Cell,
               netlist: dict[str, float], kit: dict[str, float], mapping: dict[str, str]) -> list[OrderRow]:
    rows = []
    for st in all_states(order.inputs):
        ks = map_state(st, order.inputs, kit_cell.inputs, mapping)
        r = OrderRow(function_name, temp, st, when(kit_cell.inputs, ks), leak[st], netlist[ks], kit[ks])
        for x, y in ((r.order, r.netlist), (r.netlist, r.kit)):
            ratio_of(x, y, r.where)
        rows.append(r)
    return rows


def sizes(cell: Cell, rename: dict[str, str] | None = None) -> str:
    """Each device's gate and W/L (um; x m where m > 1) by model, the networks' series-parallel
    form beside: 'nfet_01v8: A1 0.65/0.15, ... | PDN Y: B1-(A1|A2)'.  `rename`: gate names shown
    as the other cell's pins."""
    from ..orders.write import networks
    rn = rename or {}
    by_model: dict[str, list[str]] = {}
    for d in cell.devices:
        m = f"x{d.m}" if d.m > 1 else ""
        by_model.setdefault(d.model.replace("sky130_fd_pr__", ""), []).append(
            f"{rn.get(d.g, d.g)} {d.params['w']:g}/{d.params['l']:g}{m}")
    devs = "; ".join(f"{k}: {', '.join(v)}" for k, v in sorted(by_model.items()))
    nets = ", ".join(f"{n.kind} {n.stage}: {canonical(n.tree, rn)}" for n in networks(cell))
    return f"{devs} | {nets}"


# ---- the check's leakage rows ----------------------------------------------------------------------
def leakage_check(kit: Kit, libs: list[Path], netlists: list[Path], workers: int = 1):
    """crell.checks.check's leakage rows (leakage_power per `when`, cell_leakage_power; headline
    and tight gates) of the Liberty files against the check's own direct runs with the kit's
    full model library, on decks that hold the cells' leakage states only.  Returns (rows,
    {(corner name, cell): the Liberty's input pins in its order})."""
    from ..checks import check as C
    models_for = lambda process: f".lib {kit.full_lib} {process}"
    jobs = [dataclasses.replace(j, pins=(), points=[], maxcap=[]) for j in C.plan(libs, netlists, models_for, 1)
            if j.leakage]
    if not jobs:
        raise CrellError("no cell to check: an empty check is not a pass")
    measured = C.measure_all(jobs, workers)
    rows, pins = [], {}
    for j, m in C.merged(jobs, measured):
        rows += C.leakage_rows(j, m)
        pins[(C.corner_name(j.lib), j.cell.name)] = list(j.cell.inputs)
    return rows, pins


def check_gate(rows, pins: dict, want: dict) -> list[str]:
    """The check's verdict on the values compared: `want` {(corner name, cell): netlist inputs};
    every state of each and the cell's mean need a headline and a tight row that pass.  A line
    per miss, [] when every one passes; no rows at all is a miss."""
    if not want:
        return ["no cell's leakage to check: an empty check is not a pass"]
    out = [r.line() for r in rows if not r.ok and (r.corner, r.cell) in want]
    have = {(r.corner, r.cell, r.item, r.gate) for r in rows if r.ok}
    for (cn, cell), inputs in want.items():
        lib_inputs = pins.get((cn, cell))
        if lib_inputs is None:
            out.append(f"MISS {cn} {cell}: no check row (the cell's Liberty was not checked)")
            continue
        if sorted(lib_inputs) != sorted(inputs):
            out.append(f"MISS {cn} {cell}: the Liberty's inputs {' '.join(lib_inputs)}, the netlist's {' '.join(inputs)}")
            continue
        for st in all_states(inputs):
            bits = dict(zip(inputs, st))
            item = ("leakage_power", "".join(bits[p] for p in lib_inputs))
            for gate in ("headline", "tight"):
                if (cn, cell, item, gate) not in have:
                    out.append(f"MISS {cn} {cell} leakage_power ({gate}) state {state_words(inputs, st)}: "
                               "no passing row")
        for gate in ("headline", "tight"):
            if (cn, cell, ("cell_leakage_power",), gate) not in have:
                out.append(f"MISS {cn} {cell} cell_leakage_power ({gate}): no passing row")
    return list(dict.fromkeys(out))


def written_values(rows, pins: dict, cn: str, cell: Cell) -> dict[str, float]:
    """The Liberty's leakage_power per state (W, netlist input order) as the check read it."""
    lib_inputs = pins[(cn, cell.name)]
    by = {r.item[1]: r.written for r in rows if r.corner == cn and r.cell == cell.name and r.gate == "tight"
          and r.item[:1] == ("leakage_power",) and not r.why}
    out = {}
    for st in all_states(cell.inputs):
        bits = dict(zip(cell.inputs, st))
        k = "".join(bits[p] for p in lib_inputs)
        if k not in by:
            raise CrellError(f"{cn} {cell.name} state {state_words(cell.inputs, st)}: no value the check read")
        out[st] = by[k]
    return out


def same_as_written(bench: dict[str, float], written: dict[str, float], where: str) -> None:
    """Each bench value is the one the Liberty holds, to its 6 digits (within SAME_DIGITS of the
    written value); else an error naming the state."""
    for st, v in bench.items():
        w = written.get(st)
        if w is None or not abs(w - v) <= SAME_DIGITS * abs(w):
            raise CrellError(f"{where} state {st}: the bench's {v!r} W, the checked Liberty's {w!r} W")


# ---- the measurement -----------------------------------------------------------------------------
@dataclass
class Result:
    temps: list
    cells: list                         # the kit's cells (crell.netlist.parse.Cell)
    liberty: dict                       # temp -> the kit's Liberty
    rows: dict                          # temp -> [StateRow]
    mech: dict                          # (temp, cell, state) -> score.mechanisms dict (A)
    path: dict                          # (temp, cell, state) -> (k, off networks text)
    orders: list                        # [OrderCompare]
    order_cells: dict                   # order name -> Cell
    check_rows: list
    check_misses: list
    libs: list                          # the Liberty files Crell wrote and the check read
    functions: dict = field(default_factory=dict)   # Crell's reference -> (kit cell, sizes texts)


def _devices(arg):
    from ..benches.devices import measure_devices_run
    cell, c, models = arg
    return measure_devices_run(cell, c, models)[0]


def order_cells(kit: Kit, reference: str) -> list[Cell]:
    """Every committed order of a Crell reference (tests/cases/orders/<reference>_*.spice)."""
    from ..char import load_cells
    paths = sorted((CASES / "orders").glob(f"{reference}_[np]*.spice"))
    if not paths:
        raise CrellError(f"{CASES / 'orders'}: no order of {reference}")
    return load_cells(kit, paths)


def measure(kit: Kit, names, temps=TEMPS, jobs: int = 1, workdir: Path | str | None = None,
            progress=None) -> Result:
    """Everything the review reports, for the kit cells `names` at `temps`: the kit's tables
    (kit_liberty) are read and the pin mappings derived before any ngspice run; `workdir`
    holds the Liberty files Crell writes (a temp folder if None)."""
    from .. import char
    from ..benches import timing
    from ..benches.ngspice import RunStats
    from ..netlist.parse import read_cells
    from ..orders.score import OrderStates, mechanisms
    from ..pool import Pool
    say = progress or (lambda text: None)
    temps = [float(t) for t in temps]
    if not temps:
        raise CrellError("no temperature asked for")
    names = [full_name(n) for n in names]
    if not names:
        raise CrellError("no kit cell asked for")
    cdl = cdl_path(kit)
    if not cdl.is_file():
        raise CrellError(f"{cdl}: the kit's CDL is missing")
    cells = read_cells(cdl, names, kit.devices())
    by_name = {c.name: c for c in cells}
    liberty = {t: Path(kit_liberty(kit, t)) for t in temps}
    kit_vals = {(t, c.name): kit_leakage(liberty[t], c) for t in temps for c in cells}
    funcs = {ref: by_name[full_name(k)] for ref, k in CLOSEST.items() if full_name(k) in by_name}
    orders = {ref: order_cells(kit, ref) for ref in funcs}
    # each order's pins mapped onto the kit cell's by truth table (the orders of a function
    # share its inputs and truth table, so one mapping each; derived now, before any run)
    maps = {o.name: aligned_map(o, funcs[ref]) for ref, os_ in orders.items() for o in os_}
    corners = {t: corner(t) for t in temps}

    # every order's leakage (ranking only), on the pool, as `crell char` runs it
    leak: dict[tuple, dict] = {}
    ojobs = [char.Job("leakage", o, corners[t], char.models_line(kit, [o]))
             for t in temps for os_ in orders.values() for o in os_]

    def then(job, got):
        leak[(job.corner.temp, job.cell.name)] = {st: x.power for st, x in got.items()}
        return []
    if ojobs:
        say(f"leakage of {len(ojobs) // len(temps)} orders at {len(temps)} corners")
        char.run_jobs(ojobs, then, jobs, RunStats())
    least = {}
    for t in temps:
        for ref, os_ in orders.items():
            means = {o.name: statistics.fmean(leak[(t, o.name)].values()) for o in os_}
            least[(t, ref)] = (least_order(means), means)

    # the kit's cells and each corner's least-leaky orders through `crell char` (small grid),
    # written to Liberty; the leakage values compared are these
    slews = [timing.SLEWS[i] for i in GRID_SLEWS]
    loads = [timing.LOADS[i] for i in GRID_LOADS]
    ocell = {o.name: o for os_ in orders.values() for o in os_}
    results, libs = {}, []
    tmp = None
    if workdir is None:
        tmp = tempfile.TemporaryDirectory(prefix="crell_kit_leakage_")
        workdir = tmp.name
    out = Path(workdir) / "liberty"
    out.mkdir(parents=True, exist_ok=True)
    try:
        for t in temps:
            chosen = sorted({least[(t, ref)][0] for ref in orders})
            group = cells + [ocell[n] for n in chosen]
            say(f"crell char of {len(group)} cells at {corners[t].name}")
            got = char.characterise_corners(kit, group, [corners[t]], jobs, slews, loads)[corners[t]]
            for r in got:
                results[(t, r.cell.name)] = r
            libs += char.write_cell_libraries(kit, got, corners[t], out)
        say(f"crell check (leakage rows) of {len(libs)} Liberty files")
        netlists = [cdl] + sorted({ocell[n].path for (t, n) in results if n in ocell})
        check_rows, pins = leakage_check(kit, libs, netlists, jobs)
        want = {(corners[t].name, n): list(results[(t, n)].cell.inputs) for (t, n) in results}
        misses = check_gate(check_rows, pins, want)
        for (t, n), r in results.items():
            same_as_written(r.leakage, written_values(check_rows, pins, corners[t].name, r.cell),
                            f"{corners[t].name} {n}")

        # the device bench on the kit's cells
        say(f"device bench of {len(cells)} cells at {len(temps)} corners")
        args = [(c, corners[t], char.models_line(kit, [c])) for t in temps for c in cells]
        if jobs > 1 and len(args) > 1:
            with Pool(min(jobs, len(args))) as pool:
                ops = pool.map(_devices, args)
        else:
            ops = [_devices(a) for a in args]
        from ..orders.write import networks
        rows, mech, path = {}, {}, {}
        for (c, cn, _), op in zip(args, ops):
            t = cn.temp
            r = results[(t, c.name)]
            o = OrderStates(c, True, dict(r.leakage), op)
            nets = networks(c)
            for st in all_states(c.inputs):
                where = f"{c.name} state {state_words(c.inputs, st)} at {cn.name}"
                mech[(t, c.name, st)] = mechanisms(o, st, cn.vdd)
                path[(t, c.name, st)] = leaking_path(nets, op[st].nodes, cn.vdd, where)
        for t in temps:
            rows[t] = [x for c in cells for x in compare(results[(t, c.name)].leakage, kit_vals[(t, c.name)], c, t)]

        comps, texts = [], {}
        for ref, kc in funcs.items():
            for t in temps:
                name, means = least[(t, ref)]
                o = ocell[name]
                m, same = maps[name]
                rows_t = order_rows(ref, t, o, results[(t, name)].leakage, kc, results[(t, kc.name)].leakage,
                                    kit_vals[(t, kc.name)], m)
                comps.append(OrderCompare(ref, kc.name, t, name, m, means, rows_t, same, len(net_forms(kc))))
                texts.setdefault(ref, (kc.name, sizes(kc), {}))[2][t] = (name, sizes(o, m))
    finally:
        if tmp is not None:
            tmp.cleanup()
    return Result(temps, cells, liberty, rows, mech, path, comps, ocell, check_rows, misses,
                  libs if tmp is None else [], texts)


# ---- figures and the report ---------------------------------------------------------------------
def follows_of(res: Result, t: float, cell: str | None = None) -> Follows:
    rows = [r for r in res.rows[t] if cell is None or r.cell == cell]
    ms = [res.mech[(t, r.cell, r.state)] for r in rows]
    return follows([r.kit for r in rows], [res.path[(t, r.cell, r.state)][0] for r in rows],
                   [m["channel"] for m in ms], [m["total"] for m in ms])


def dominant(m: dict) -> str:
    """The mechanism that carries the largest share of the state's current."""
    return max(("channel", "junction", "gidl", "gate"), key=lambda k: (m[k], k))


def by_stack(res: Result, t: float) -> dict[tuple[str, int], RatioFigure]:
    """The ratio Crell / kit over the states grouped by (dominant mechanism in Crell's device
    bench, k off devices in series on the leaking path), at temperature t."""
    groups: dict[tuple[str, int], list] = {}
    for r in res.rows[t]:
        key = (dominant(res.mech[(t, r.cell, r.state)]), res.path[(t, r.cell, r.state)][0])
        groups.setdefault(key, []).append(r)
    return {k: ratio_figure(v) for k, v in sorted(groups.items())}


def shares(m: dict) -> dict[str, float]:
    """Each mechanism's share of the state's supply current."""
    return {k: m[k] / m["total"] for k in ("channel", "junction", "gidl", "gate")}


def _w(x: float) -> str:
    return f"{x:.4g}"


def _r(x: float) -> str:
    return f"{x:.3g}"


def _rho(x) -> str:
    return "-" if x is None else f"{x:+.2f}"


def _fig(f: RatioFigure, ratio=lambda r: r.ratio) -> str:
    return (f"median {_r(f.median)}, least {_r(ratio(f.least))} ({f.least.where}), greatest {_r(ratio(f.greatest))} "
            f"({f.greatest.where})")


def figure_lines(res: Result) -> list[str]:
    """'FIGURE kit leakage ...' lines: per temperature the ratio over every state, per cell,
    what the kit follows, and per function the order's gaps."""
    out = []
    for t in res.temps:
        f = ratio_figure(res.rows[t])
        out.append(f"FIGURE kit leakage {t:g} C: Crell / kit over {f.n} states: {_fig(f)}; worst {_r(f.worst.ratio)} "
                   f"({f.worst.where})")
        for c in res.cells:
            fc = ratio_figure([r for r in res.rows[t] if r.cell == c.name])
            out.append(f"FIGURE kit leakage {t:g} C {short(c.name)}: {_fig(fc)}")
        fo = follows_of(res, t)
        out.append(f"FIGURE kit leakage {t:g} C follows: rho series {_rho(fo.rho['series'])}, channel "
                   f"{_rho(fo.rho['channel'])}, total {_rho(fo.rho['total'])}; log10 spread channel "
                   f"{fo.spread['channel']:.2f}, total {fo.spread['total']:.2f} decades; {fo.text()}")
        for (mech, k), f in by_stack(res, t).items():
            out.append(f"FIGURE kit leakage {t:g} C {mech}-dominated states k={k}: {f.n} states, Crell / kit median "
                       f"{_r(f.median)} (least {_r(f.least.ratio)}, greatest {_r(f.greatest.ratio)})")
    for oc in res.orders:
        fa = ratio_figure(oc.rows, lambda r: r.a)
        fb = ratio_figure(oc.rows, lambda r: r.b)
        ft = ratio_figure(oc.rows, lambda r: r.total)
        ma, mb = oc.mean_ratios()
        out.append(f"FIGURE kit leakage order {oc.function} vs {short(oc.kit_cell)} {oc.temp:g} C: least-leaky "
                   f"{oc.order}; (a) order / kit netlist median {_r(fa.median)}, (b) kit netlist / kit table median "
                   f"{_r(fb.median)}, order / kit table median {_r(ft.median)}; of the means (a) {_r(ma)}, (b) {_r(mb)}")
    return out


def markdown(res: Result, run: dict) -> str:
    from ..benches.leakage import SIDES_ABS_PER_DEVICE
    from ..orders.score import SPLIT_REL
    L = ["# The kit's leakage tables re-derived: Crell against the kit's `leakage_power`", ""]
    L += [f"- {k}: {v}" for k, v in run.items()]
    L += ["", "Crell: the leakage bench (ground side) on the kit's CDL netlist, the value `crell char` writes; kit: the "
          "`leakage_power` of the same `when` in the kit's Liberty of the corner (read at run time). ratio = Crell / "
          "kit.", "", "## Per temperature and cell: the ratio", "",
          "| T | cell | states | median | least | at | greatest | at |", "|---:|---|---:|---:|---:|---|---:|---|"]
    for t in res.temps:
        for label, rows in [("all", res.rows[t])] + [(short(c.name), [r for r in res.rows[t] if r.cell == c.name])
                                                      for c in res.cells]:
            f = ratio_figure(rows)
            at = lambda r: f"{short(r.cell)} {r.when}" if label == "all" else r.when
            L.append(f"| {t:g} C | {label} | {f.n} | {_r(f.median)} | {_r(f.least.ratio)} | {at(f.least)} | "
                     f"{_r(f.greatest.ratio)} | {at(f.greatest)} |")
    L += ["", "## What the kit's values follow", "",
          "Per cell and over every state: Spearman's rho of the kit's values against (a) -k, k the fewest off devices "
          "in series on a path of the off networks to their rails, (b) Crell's channel part (the off networks' "
          "channel current into their rails), (c) Crell's total; the spread of log10(kit / part) over the states in "
          "decades (0: the kit follows that part up to one factor). '-': rho not defined (under 3 states, or k the "
          "same in every state).", "",
          "| T | cell | states | rho (a) series | rho (b) channel | rho (c) total | spread (b) | spread (c) | largest rho |",
          "|---:|---|---:|---:|---:|---:|---:|---:|---|"]
    for t in res.temps:
        for label, cell in [("all", None)] + [(short(c.name), c.name) for c in res.cells]:
            fo = follows_of(res, t, cell)
            L.append(f"| {t:g} C | {label} | {fo.n} | {_rho(fo.rho['series'])} | {_rho(fo.rho['channel'])} | "
                     f"{_rho(fo.rho['total'])} | {fo.spread['channel']:.2f} | {fo.spread['total']:.2f} | {fo.text()} |")
    L += ["", "Mechanism shares where the pull-up network alone is off (every single-stage cell's output-low "
          "states) and where the pull-down alone is off:", "",
          "| T | off network | states | GIDL share median (least, greatest) | channel share median | junction share median |",
          "|---:|---|---:|---|---:|---:|"]
    for t in res.temps:
        for kind in ("PUN", "PDN"):
            sel = [shares(res.mech[(t, r.cell, r.state)]) for r in res.rows[t]
                   if all(p.startswith(kind) for p in res.path[(t, r.cell, r.state)][1].split(", "))]
            if not sel:
                continue
            g = [s["gidl"] for s in sel]
            L.append(f"| {t:g} C | {kind} | {len(sel)} | {statistics.median(g):.2f} ({min(g):.2f}, {max(g):.2f}) | "
                     f"{statistics.median(s['channel'] for s in sel):.2f} | "
                     f"{statistics.median(s['junction'] for s in sel):.2f} |")
    L += ["", "The ratio Crell / kit by the mechanism that carries most of Crell's current in the state and by k "
          "(a kit table that follows the stack depth where Crell's current is GIDL, which does not fall with k, "
          "shows as a ratio that grows with k):", "",
          "| T | dominant mechanism | k | states | median ratio | least | greatest |", "|---:|---|---:|---:|---:|---:|---:|"]
    for t in res.temps:
        for (mech, k), f in by_stack(res, t).items():
            L.append(f"| {t:g} C | {mech} | {k} | {f.n} | {_r(f.median)} | {_r(f.least.ratio)} | {_r(f.greatest.ratio)} |")
    L += ["", "## Crell's least-leaky order against the kit's closest cell", "",
          "Least-leaky: least mean leakage over the states (each equally likely) of every committed order of the "
          "function in the hvt flavour, at that corner. (a) = order / kit's netlist (Crell's runs of both): what the "
          "order changes; (b) = kit's netlist (Crell) / kit's table: what the kit's characterisation differs in; "
          "order / kit's table = (a) x (b) state by state. Pins: of the mappings that match the truth tables, the one "
          "under which most of the order's networks take the kit cell's form (chosen from the netlists, never from a "
          "leakage value); 'form' counts them. Means: over the states, which no pin mapping moves.", "",
          "| function | kit cell | T | least-leaky order (tied) | pins (Crell -> kit) | form | (a) median (least, greatest) | "
          "(b) median (least, greatest) | order / kit table median | (a) of means | (b) of means |",
          "|---|---|---:|---|---|---:|---|---|---:|---:|---:|"]
    for oc in res.orders:
        fa, fb, ft = (ratio_figure(oc.rows, k) for k in (lambda r: r.a, lambda r: r.b, lambda r: r.total))
        ma, mb = oc.mean_ratios()
        tied = f" ({len(oc.tied)} tied)" if oc.tied else ""
        order = oc.order.removeprefix(oc.function + "_")
        L.append(f"| {oc.function} | {short(oc.kit_cell)} | {oc.temp:g} C | {order}{tied} | "
                 f"{' '.join(f'{a}->{b}' for a, b in oc.mapping.items())} | {oc.same_form} of {oc.networks} | "
                 f"{_r(fa.median)} ({_r(fa.least.a)}, {_r(fa.greatest.a)}) | {_r(fb.median)} ({_r(fb.least.b)}, "
                 f"{_r(fb.greatest.b)}) | {_r(ft.median)} | {_r(ma)} | {_r(mb)} |")
    L += ["", "Devices (gate W/L in um, the networks from the output to the rail; Crell's gates named as the kit's "
          "pins):", ""]
    for ref, (kc, ktext, per_t) in res.functions.items():
        L.append(f"- {short(kc)} (kit CDL): {ktext}")
        for t, (name, otext) in sorted(per_t.items()):
            L.append(f"  - {name} (Crell, least-leaky at {t:g} C): {otext}")
    L += ["", "## Check", ""]
    tight = [r for r in res.check_rows if r.gate == "tight" and not r.why]
    if tight:
        w = max(tight, key=lambda r: r.error / r.limit)
        L.append(f"`crell check`'s leakage rows on the Liberty Crell wrote for the {len(res.cells)} kit cells and the "
                 f"least-leaky orders ({len(res.check_rows)} rows, headline and tight): "
                 f"{sum(not r.ok for r in res.check_rows)} missed; tight gate worst error / limit "
                 f"{w.error / w.limit:.2f} ({w.corner} {w.cell} {w.where}).")
    for m in res.check_misses:
        L.append(f"- {m}")
    L += ["", "## Per state", "",
          "Crell and kit in W; shares of the device bench's supply current: channel / junction / GIDL (gate is 0: "
          "the kit's models have igcmod = igbmod = 0); the mechanisms sum to that current within "
          f"crell.orders.score's split limit ({SPLIT_REL:.1%} or {SIDES_ABS_PER_DEVICE:g} A per device finger), so a "
          "femtowatt state's shares can "
          "sum past 1; k: off devices in series on the leaking path.", ""]
    for t in res.temps:
        L += [f"### {t:g} C", "", "| cell | state | Crell W | kit W | ratio | ch / jn / GIDL | off networks |",
              "|---|---|---:|---:|---:|---|---|"]
        for r in res.rows[t]:
            s = shares(res.mech[(t, r.cell, r.state)])
            L.append(f"| {short(r.cell)} | {r.when} | {_w(r.crell)} | {_w(r.kit)} | {_r(r.ratio)} | "
                     f"{s['channel']:.2f} / {s['junction']:.2f} / {s['gidl']:.2f} | {res.path[(t, r.cell, r.state)][1]} |")
        L.append("")
    L += ["### Orders per state", "", "| function | T | kit state | order W | kit netlist W | kit table W | (a) | (b) |",
          "|---|---:|---|---:|---:|---:|---:|---:|"]
    for oc in res.orders:
        for r in oc.rows:
            L.append(f"| {oc.function} | {oc.temp:g} C | {r.kit_when} | {_w(r.order)} | {_w(r.netlist)} | {_w(r.kit)} | "
                     f"{_r(r.a)} | {_r(r.b)} |")
    return "\n".join(L) + "\n"


def run_header(argv: list[str], jobs: int, wall: float, fresh: bool) -> dict:
    return kit_tables.run_header(argv, jobs, wall, fresh, "crell.reports.kit_leakage")


def _temp(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: want a temperature in C, like 25") from None


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m crell.reports.kit_leakage", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", action="append", metavar="all|NAME,...",
                    help=f"kit cells, short or full names, or all ({', '.join(CELLS)}); default all")
    ap.add_argument("--temp", action="append", type=_temp, help="C (repeatable; default 25 and 100)")
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice worker processes")
    ap.add_argument("--report", type=Path, metavar="FILE", help="also write the Markdown report to FILE")
    ap.add_argument("--keep-cache", action="store_true",
                    help="use $CRELL_CACHE as it is (default: a fresh empty cache, so every deck runs)")
    ap.add_argument("--kit", default=None, help="the kit's folder under $PDK_ROOT (default sky130A)")
    args = ap.parse_args(argv)
    names: list[str] = []
    for text in args.cells or ["all"]:
        for n in (x.strip() for x in text.split(",")):
            names += list(CELLS) if n == "all" else ([n] if n else [])
    names = list(dict.fromkeys(full_name(n) for n in names))
    temps = list(dict.fromkeys(args.temp or TEMPS))
    from ..kit import find_kit
    t0 = time.monotonic()
    say = lambda text: print(f"crell: kit leakage: {text}, {time.monotonic() - t0:.1f} s", file=sys.stderr)
    try:
        kit = find_kit(args.kit) if args.kit else find_kit()
        with tempfile.TemporaryDirectory(prefix="crell_kit_leakage_") as tmp:
            if not args.keep_cache:
                os.environ["CRELL_CACHE"] = str(Path(tmp) / "cache")
            res = measure(kit, names, temps, args.jobs, Path(tmp) / "work", progress=say)
        run = run_header(argv, args.jobs, time.monotonic() - t0, not args.keep_cache)
        run["cells"] = ", ".join(short(n) for n in names)
        run["corners"] = ", ".join(f"{corner(t).name} (the kit's {res.liberty[t].name})" for t in temps)
        text = markdown(res, run)
        if args.report:
            atomic_write(args.report, text)
    except CrellError as e:
        print(f"{ap.prog}: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    for line in figure_lines(res):
        print(line, file=sys.stderr)
    for line in res.check_misses:
        print(f"{ap.prog}: check missed: {line}", file=sys.stderr)
    return 1 if res.check_misses else 0


if __name__ == "__main__":
    sys.exit(main())
