"""`crell estimate`: the table estimator of "Total leakage analysis with gate tunnelling" (Sec. 2)
on the kit's per-device tables, per input state, with no ngspice run.

In each state every stage's output has a logic value; the network between the output and the
rail it does not drive (the off network) leaks.  The paper's estimator, as its Sec. 2 states it:
  - parallel stacks add; in a stack, a parallel group of one gate state is one device of the
    summed width, of two states it conducts (the off device is neglected); on devices are shorts;
  - EQ 1, Isub,k = Isub,1 x Sk x st, from the tables: k = 1 i_off at the width (linear between
    listed widths, in proportion to width outside them); k = 2 the 2-stack table, bilinear in
    (top, bottom) width; 3 <= k <= 5 i_off at the narrowest off width x stack_factor[k];
  - gate tunnelling of an on device tn by the three scenarios of Fig. 2: (1) only on devices
    below, an off one above: Igate,0 x W adds; (2) only on devices above: ignored; (3) off
    devices above and below (l of them below): Igate,l x W displaces the stack's Isub, the
    stack's total taking the larger.
The paper's EQ 2-4 did not survive the text extraction of the copy Crell works from; they are
rebuilt here from its surrounding text and Table 2 (its Igate and Isub columns are each summed
whole; Itotal takes the max in scenario 3):
    Itotal = sum_scen1 Igate,0 x W + max(sum_scen3 Igate,l x W, Isub)      (EQ 2)
    Isub   = EQ 1 of the stack                                            (EQ 3)
    Igate  = sum_scen1 Igate,0 x W + sum_scen3 Igate,l x W                (EQ 4)
so Itotal = Isub + Igate - displaced, displaced = min(sum_scen3, Isub).  On devices of the
network that drives the output have the rail on both sides (the paper's inverter, Fig. 1, and its
NAND with every input high): Igate,0 x W each.  The paper leaves out PMOS Igate; here every
device takes its own model's table (the kit's tables are 0 for every device).

Rules where the paper is silent (each used only where it speaks of nothing):
  - an on device inside a non-conducting branch of a conducting parallel group belongs to the
    neglected off branch: no gate term;
  - a non-conducting parallel group in a stack with a series branch (none of Crell's cells):
    one off device whose width is its branches' own Isub over i_off at the table's unit width (EQ 1 linear in
    size), a leaf branch its own width; on devices inside count the off positions above and
    below them along the path through the group;
  - the tables are per model and channel length (a kind); a device with no table at its
    length is refused.  A stack whose k >= 2 off positions are of several kinds (the kit's
    mux4: an nfet_01v8 over a special_nfet_01v8): the least of its positions' i_off alone x
    S_k of that position's kind (EQ 1 with the limiting device as Isub,1); a parallel group
    of several kinds: one position of its leakiest branch's kind, of the width whose i_off is
    the branches' summed Isub;
  - the 2-stack table outside its grid: both widths scaled by one factor into the grid, the
    current by the same factor (c parallel copies of one stack), a width still outside clamped.

The extension, named apart (not the paper's): the kit terms its tables leave out, per device,
from node levels read off the logic: a node joined through on devices to a rail is at that rail,
to the stage's output at the output's value; any other (between off devices) at the near rail
of its stack, the rail of its own network (the stack effect's node near its rail).  Then
  - junction: each drain/source at the far rail from its body (n at VDD, p at 0):
    junction_per_um2 x ad (as) + junction_per_um x pd (ps), x m; ad/as/pd/ps from the width
    (crell.netlist.parse.diffusion) where the netlist gives none;
  - GIDL: an off device, gate at its off level, x gidl_per_um x W for each of its drain and
    source at the far rail from the gate (|Vdg| = VDD).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .corner import Corner
from .errors import CrellError
from .netlist import topology, tree
from .orders.blocks import conducts
from .netlist.parse import GROUND, POWER, Cell, Device, diffusion
from .states.states import all_states, when

MAX_STACK = 5           # stack_factor's largest k
MAX_BELOW = 4           # igate's largest l (scenario 3)


# ---- the tables --------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    path: Path
    model: str
    polarity: str
    corner: str
    temperature_C: float
    vdd_V: float
    l_um: float
    widths_um: tuple[float, ...]
    unit_um: float                  # the width stack_factor is stated at
    i_off_A: tuple[float, ...]
    stack_factor: dict[int, float]
    stack2_A: tuple[tuple[float, ...], ...]
    igate_per_um: dict[int, float]
    junction_per_um2: float
    junction_per_um: float
    gidl_per_um: float

    def i_off(self, w: float) -> float:
        """One off device of width w (um): linear between listed widths, in proportion to
        width below the first and beyond the last."""
        ws, ys = self.widths_um, self.i_off_A
        if w <= ws[0]:
            return ys[0] * w / ws[0]
        if w >= ws[-1]:
            return ys[-1] * w / ws[-1]
        i = _interval(ws, w)
        f = (w - ws[i]) / (ws[i + 1] - ws[i])
        return ys[i] + f * (ys[i + 1] - ys[i])

    def stack2(self, top: float, bottom: float) -> float:
        """Two off devices in series (top at the output side), bilinear in (top, bottom) width.
        Outside the grid both widths scale by one factor into it, the current by the same."""
        ws = self.widths_um
        c = 1.0
        if max(top, bottom) > ws[-1]:
            c = max(top, bottom) / ws[-1]
        elif min(top, bottom) < ws[0]:
            c = min(top, bottom) / ws[0]
        t = min(max(top / c, ws[0]), ws[-1])
        b = min(max(bottom / c, ws[0]), ws[-1])
        i, j = _interval(ws, t), _interval(ws, b)
        ft = (t - ws[i]) / (ws[i + 1] - ws[i])
        fb = (b - ws[j]) / (ws[j + 1] - ws[j])
        s = self.stack2_A
        return c * ((1 - ft) * (1 - fb) * s[i][j] + ft * (1 - fb) * s[i + 1][j]
                    + (1 - ft) * fb * s[i][j + 1] + ft * fb * s[i + 1][j + 1])


def _interval(ws, w: float) -> int:
    """i with ws[i] <= w <= ws[i + 1] (w within the grid)."""
    for i in range(len(ws) - 2):
        if w <= ws[i + 1]:
            return i
    return len(ws) - 2


def _num(path: Path, key: str, v, lo: float = 0.0, strict: bool = False) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise CrellError(f"{path}: key {key}: {v!r} is not a finite number")
    if v < lo or (strict and v == lo):
        raise CrellError(f"{path}: key {key}: {v!r} is not {'above' if strict else 'at least'} {lo:g}")
    return float(v)


def _list(path: Path, key: str, v, n: int | None) -> list:
    if not isinstance(v, list) or (n is not None and len(v) != n):
        raise CrellError(f"{path}: key {key}: not a list" + (f" of {n} values (one per width)" if n else ""))
    return v


def _keyed(path: Path, key: str, v, keys: range, lo: float, strict: bool) -> dict[int, float]:
    want = [str(k) for k in keys]
    if not isinstance(v, dict):
        raise CrellError(f"{path}: key {key}: not an object with keys {', '.join(want)}")
    missing = [k for k in want if k not in v]
    if missing:
        raise CrellError(f"{path}: key {key}[{missing[0]}] is missing")
    extra = sorted(set(v) - set(want))
    if extra:
        raise CrellError(f"{path}: key {key}[{extra[0]}] is not one of {', '.join(want)}")
    return {int(k): _num(path, f"{key}[{k}]", v[k], lo, strict) for k in want}


def read_table(path: Path | str) -> Table:
    """One table file; every key checked, a bad one a one-line error naming file and key."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise CrellError(f"{path}: cannot read the table ({e.strerror})") from None
    except (UnicodeDecodeError, ValueError) as e:
        raise CrellError(f"{path}: not a JSON table ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict):
        raise CrellError(f"{path}: not a JSON object")
    keys = ("model", "polarity", "corner", "temperature_C", "vdd_V", "l_um", "units", "run", "widths_um",
            "unit_um", "i_off", "stack_factor", "stack2", "igate", "junction_per_um2", "junction_per_um", "gidl_per_um",
            "notes")
    for k in keys:
        if k not in data:
            raise CrellError(f"{path}: key {k} is missing")
    for k in ("model", "corner"):
        if not isinstance(data[k], str) or not data[k]:
            raise CrellError(f"{path}: key {k}: {data[k]!r} is not a name")
    if data["polarity"] not in ("n", "p"):
        raise CrellError(f"{path}: key polarity: {data['polarity']!r} is neither 'n' nor 'p'")
    for k in ("units", "run", "notes"):
        if not isinstance(data[k], dict):
            raise CrellError(f"{path}: key {k}: not an object")
    ws = [_num(path, f"widths_um[{i}]", v, 0.0, True)
          for i, v in enumerate(_list(path, "widths_um", data["widths_um"], None))]
    if len(ws) < 2:
        raise CrellError(f"{path}: key widths_um: fewer than 2 widths")
    if any(b <= a for a, b in zip(ws, ws[1:])):
        raise CrellError(f"{path}: key widths_um: not strictly increasing")
    unit = _num(path, "unit_um", data["unit_um"], 0.0, True)
    if unit not in ws:
        raise CrellError(f"{path}: key unit_um: {unit:g} um is not one of widths_um")
    n = len(ws)
    i_off = [_num(path, f"i_off[{i}]", v, 0.0, True) for i, v in enumerate(_list(path, "i_off", data["i_off"], n))]
    s2 = []
    for i, row in enumerate(_list(path, "stack2", data["stack2"], n)):
        s2.append(tuple(_num(path, f"stack2[{i}][{j}]", v, 0.0, True)
                        for j, v in enumerate(_list(path, f"stack2[{i}]", row, n))))
    ja = _num(path, "junction_per_um2", data["junction_per_um2"], -math.inf)
    jp = _num(path, "junction_per_um", data["junction_per_um"])
    for w in ws:
        d = diffusion(w)
        if ja * d["ad"] + jp * d["pd"] < 0:
            raise CrellError(f"{path}: key junction_per_um2: the junction current at width {w:g} um is below 0")
    return Table(
        path=path, model=data["model"], polarity=data["polarity"], corner=data["corner"],
        temperature_C=_num(path, "temperature_C", data["temperature_C"], -math.inf),
        vdd_V=_num(path, "vdd_V", data["vdd_V"], 0.0, True), l_um=_num(path, "l_um", data["l_um"], 0.0, True),
        widths_um=tuple(ws), unit_um=unit, i_off_A=tuple(i_off),
        stack_factor=_keyed(path, "stack_factor", data["stack_factor"], range(1, MAX_STACK + 1), 0.0, True),
        stack2_A=tuple(s2),
        igate_per_um=_keyed(path, "igate", data["igate"], range(0, MAX_BELOW + 1), 0.0, False),
        # the area term may be below 0 (the kit's pfet cards: a junction's current grows with
        # width more slowly than its perimeter does); the junction current at every listed
        # width, under Crell's area rule, may not
        junction_per_um2=ja, junction_per_um=jp,
        gidl_per_um=_num(path, "gidl_per_um", data["gidl_per_um"]))


def key(model: str, l: float) -> tuple[str, float]:
    """A table's key: its model and channel length (um, to the nm)."""
    return model, round(float(l), 4)


def read_tables(folder: Path | str, corner: Corner | str) -> dict[tuple[str, float], Table]:
    """{(model, l): Table} from the folder's `<model>__l<l>__<corner>.json` files
    (crell.benches.stack_tables).  A Corner also fixes the temperature and VDD each file must state."""
    folder = Path(folder)
    name = corner.name if isinstance(corner, Corner) else corner
    if not folder.is_dir():
        raise CrellError(f"{folder}: no such table folder")
    suffix = f"__{name}.json"
    out: dict[tuple[str, float], Table] = {}
    for p in sorted(folder.glob(f"*{suffix}")):
        t = read_table(p)
        model, sep, length = p.name[: -len(suffix)].rpartition("__l")
        try:
            l_name = float(length) if sep else None
        except ValueError:
            l_name = None
        if l_name is None:
            raise CrellError(f"{p}: the file name is not <model>__l<l>{suffix}")
        if t.model != model:
            raise CrellError(f"{p}: key model: {t.model!r}, but the file name says {model!r}")
        if not math.isclose(t.l_um, l_name, rel_tol=1e-9):
            raise CrellError(f"{p}: key l_um: {t.l_um:g}, but the file name says {length}")
        if t.corner != name:
            raise CrellError(f"{p}: key corner: {t.corner!r}, but the file name says {name!r}")
        if isinstance(corner, Corner):
            for k, got, want in (("temperature_C", t.temperature_C, corner.temp), ("vdd_V", t.vdd_V, corner.vdd)):
                if not math.isclose(got, want, rel_tol=1e-9, abs_tol=1e-9):
                    raise CrellError(f"{p}: key {k}: {got:g}, not the corner's {want:g}")
        out[key(t.model, t.l_um)] = t
    if not out:
        raise CrellError(f"{folder}: no table for corner {name} (want files <model>__l<l>{suffix})")
    return out


# ---- the estimate ------------------------------------------------------------------------
@dataclass(frozen=True)
class Estimate:
    """One state's leakage, A.  paper = sub + gate - displaced (EQ 2-4 as rebuilt above);
    extended = paper + junction + gidl."""
    vdd: float
    sub: float              # EQ 3: the off stacks' Isub (EQ 1)
    gate: float             # EQ 4: Igate of on devices in scenarios 1 and 3, and of the driving network
    displaced: float        # what EQ 2's max takes away: min(scenario-3 Igate, Isub) per stack
    junction: float         # extension: reverse-biased drain/source junctions
    gidl: float             # extension: GIDL of off devices at |Vdg| = VDD

    @property
    def paper(self) -> float:
        return self.sub + self.gate - self.displaced

    @property
    def extended(self) -> float:
        return self.paper + self.junction + self.gidl

    @property
    def paper_W(self) -> float:
        return self.paper * self.vdd

    @property
    def extended_W(self) -> float:
        return self.extended * self.vdd

    def to_dict(self) -> dict[str, float]:
        return {"paper_A": self.paper, "extended_A": self.extended, "paper_W": self.paper_W,
                "extended_W": self.extended_W, "sub_A": self.sub, "gate_A": self.gate,
                "displaced_A": self.displaced, "junction_A": self.junction, "gidl_A": self.gidl}


def _on_path(t, is_on) -> list[Device]:
    """The devices of a conducting subtree that carry its current (non-conducting parallel
    branches neglected: the paper's collapse rule 2)."""
    if isinstance(t, tree.Leaf):
        return [t.device]
    if isinstance(t, tree.Series):
        return [d for x in t.items for d in _on_path(x, is_on)]
    return [d for x in t.items if conducts(x, is_on) for d in _on_path(x, is_on)]


class _State:
    """The paper's estimator on one state of one cell."""

    def __init__(self, cell: Cell, tables: dict[tuple[str, float], Table], state: str, is_on):
        self.cell, self.tables, self.state, self.is_on = cell, tables, state, is_on

    def table(self, d: Device) -> Table:
        return self.tables[kind(d)]

    def where(self) -> str:
        return f"{self.cell.path}: cell {self.cell.name}, state {self.state} ({when(self.cell.inputs, self.state)})"

    def isub(self, t) -> float:
        """Isub of a non-conducting subtree (EQ 1; parallel stacks add)."""
        if isinstance(t, tree.Leaf):
            return self.table(t.device).i_off(t.device.w)
        if isinstance(t, tree.Parallel):
            return sum(self.isub(b) for b in t.items)
        offs = [self.off_position(x) for x in t.items if not conducts(x, self.is_on)]
        k = len(offs)
        if k > MAX_STACK:
            raise CrellError(f"{self.where()}: stack {tree.text(t)} has {k} off devices in series; "
                             f"the stack tables stop at {MAX_STACK}")
        if len({m for _, m in offs}) > 1:       # kinds mixed: the leakiest-limited rule (module text)
            alone = [(self.tables[m].i_off(w), m) for w, m in offs]
            i1, m = min(alone, key=lambda x: (x[0], x[1]))
            return i1 * self.tables[m].stack_factor[k]
        table = self.tables[offs[0][1]]
        if k == 1:
            return table.i_off(offs[0][0])
        if k == 2:
            return table.stack2(offs[0][0], offs[1][0])
        return table.i_off(min(w for w, _ in offs)) * table.stack_factor[k]

    def off_position(self, t) -> tuple[float, tuple[str, float]]:
        """(width, table key) of one off element of a stack: a device; a parallel group of one
        gate state as one device of the summed width (a series branch by its equivalent
        width, unit x Isub / i_off(unit): EQ 1's size factor).  A group of several kinds: one
        device of the kind of its leakiest branch, of the width that gives the branches' summed
        Isub (module text)."""
        if isinstance(t, tree.Leaf):
            return t.device.w, kind(t.device)
        models = {kind(d) for d in t.devices()}
        if len(models) == 1:
            model = models.pop()
            tab = self.tables[model]
            w = sum(b.device.w if isinstance(b, tree.Leaf) else tab.unit_um * self.isub(b) / tab.i_off(tab.unit_um)
                    for b in t.items)
            return w, model
        branches = [(self.isub(b), kind(next(iter(b.devices())))) if isinstance(b, tree.Leaf)
                    else (self.isub(b), self.leakiest(b)) for b in t.items]
        total = sum(i for i, _ in branches)
        _, model = max(branches, key=lambda x: (x[0], x[1]))
        tab = self.tables[model]
        return tab.unit_um * total / tab.i_off(tab.unit_um), model

    def leakiest(self, t) -> tuple[str, float]:
        """The table key of a subtree's device that leaks most alone (i_off at its width)."""
        return max(((self.table(d).i_off(d.w), kind(d)) for d in t.devices()), key=lambda x: (x[0], x[1]))[1]

    def gate_terms(self, t, above: int, below: int, out: list) -> None:
        """(above, below, device) of every on device that carries gate current in a
        non-conducting subtree: off positions above and below it along its path."""
        if isinstance(t, tree.Leaf):
            if self.is_on(t.device):
                out.append((above, below, t.device))
            return
        if isinstance(t, tree.Parallel):
            if conducts(t, self.is_on):
                out.extend((above, below, d) for d in _on_path(t, self.is_on))
            else:
                for b in t.items:
                    self.gate_terms(b, above, below, out)
            return
        off = [not conducts(x, self.is_on) for x in t.items]
        for i, x in enumerate(t.items):
            a, b = above + sum(off[:i]), below + sum(off[i + 1:])
            if off[i]:
                self.gate_terms(x, a, b, out)
            else:
                out.extend((a, b, d) for d in _on_path(x, self.is_on))

    def stack(self, t) -> tuple[float, float, float]:
        """(Isub, Igate, displaced) of one stack of the off network: EQ 2-4 as rebuilt."""
        isub = self.isub(t)
        terms: list = []
        self.gate_terms(t, 0, 0, terms)
        g1 = g3 = 0.0
        for above, below, d in terms:
            ig = self.table(d).igate_per_um
            if above >= 1 and below == 0:           # scenario 1: adds
                g1 += ig[0] * d.w
            elif above >= 1:                        # scenario 3: displaces Isub
                if below > MAX_BELOW:
                    raise CrellError(f"{self.where()}: device {d.name} has {below} off devices below it; "
                                     f"the igate table stops at {MAX_BELOW}")
                g3 += ig[below] * d.w
            # above == 0: scenario 2, ignored
        return isub, g1 + g3, min(g3, isub)

    def off_network(self, t) -> tuple[float, float, float]:
        """Parallel stacks add."""
        parts = [self.stack(s) for s in (t.items if isinstance(t, tree.Parallel) else (t,))]
        return tuple(sum(p[i] for p in parts) for i in range(3))


def _far(polarity: str) -> bool:
    """The level (True = VDD) at the far rail from a device's body: n at VDD, p at 0."""
    return polarity == "n"


def _levels(stage: topology.Stage, is_on, value: bool) -> dict[str, bool]:
    """Each node of the stage at a logic level (True = VDD): joined through on devices to a
    rail, that rail; to the output, its value; else the rail of its own network."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for d in stage.devices:
        find(d.d), find(d.s)
        if is_on(d):
            parent[find(d.d)] = find(d.s)
    fixed = {find(GROUND): False, find(POWER): True, find(stage.node): value}
    near = {x: d.polarity == "p" for d in stage.devices for x in (d.d, d.s)}
    return {x: fixed.get(find(x), near[x]) for x in near}


def _diffusion(d: Device) -> dict[str, float]:
    """ad, as (um^2), pd, ps (um) of the whole device (m fingers)."""
    base = diffusion(d.params["w"])
    return {k: d.params.get(k, base[k]) * d.m for k in base}


def kind(d: Device) -> tuple[str, float]:
    """The key of a device's table: its model and channel length."""
    return key(d.model, d.params["l"])


def _kinds(keys) -> str:
    return ", ".join(f"{m} l={l:g}" for m, l in sorted(keys))


def estimate(cell: Cell, tables: dict[tuple[str, float], Table], vdd: float) -> dict[str, Estimate]:
    """{state: Estimate} for every input state of the cell (bits in its input order); `tables`
    as read_tables gives them, one per model and channel length."""
    cite = f"{cell.path}: cell {cell.name}"
    topology.function(cell)                 # static CMOS, no loop: else a one-line error
    stages = topology.stages(cell)
    for d in cell.devices:
        t = tables.get(kind(d))
        if t is None:
            have = sorted(f"{l:g}" for m, l in tables if m == d.model)
            raise CrellError(f"{cite}: no table for model {d.model} at l = {d.params['l']:g} um (device {d.name}; "
                             + (f"its tables are at l = {', '.join(have)} um; "
                                f"`python -m crell.benches.stack_tables --l {d.params['l']:g}` measures one)"
                                if have else f"tables for {_kinds(tables) or 'none'})"))
        if t.polarity != d.polarity:
            raise CrellError(f"{t.path}: key polarity: {t.polarity!r}, but {cell.name}'s {d.name} is a {d.polarity}fet")
        if not math.isclose(t.vdd_V, vdd, rel_tol=1e-9):
            raise CrellError(f"{t.path}: key vdd_V: {t.vdd_V:g}, not the estimate's VDD {vdd:g}")
    where = f"{cell.path}:{cell.line} ({cell.name})"
    nets = []
    for st in stages:
        nets.append((st, *(tree.network([d for d in st.devices if d.polarity == pol], st.node, rail, where)
                           for pol, rail in (("n", GROUND), ("p", POWER)))))
    out: dict[str, Estimate] = {}
    for state in all_states(cell.inputs):
        val = dict(zip(cell.inputs, (b == "1" for b in state)))
        while len(val) < len(cell.inputs) + len(stages):       # stages in the order they resolve
            ready = [st for st in stages if st.node not in val and st.function.vars() <= set(val)]
            if not ready:
                raise CrellError(f"{where}: stage nodes {', '.join(st.node for st in stages if st.node not in val)} "
                                 "resolve from no input")
            for st in ready:
                val[st.node] = st.function.eval(val)
        is_on = lambda d: val[d.g] == (d.polarity == "n")
        ev = _State(cell, tables, state, is_on)
        sub = gate = displaced = junction = gidl = 0.0
        for st, down, up in nets:
            v = val[st.node]
            off_net, on_net = (down, up) if v else (up, down)
            s, g, x = ev.off_network(off_net)
            sub, gate, displaced = sub + s, gate + g, displaced + x
            # the driving network: every on device has its rail on both sides (Fig. 1)
            gate += sum(tables[kind(d)].igate_per_um[0] * d.w for d in on_net.devices() if is_on(d))
            # the extension
            lv = _levels(st, is_on, v)
            for d in st.devices:
                t, far = tables[kind(d)], _far(d.polarity)
                dif = _diffusion(d)
                for node, area, perim in ((d.d, "ad", "pd"), (d.s, "as", "ps")):
                    if lv[node] == far:
                        junction += t.junction_per_um2 * dif[area] + t.junction_per_um * dif[perim]
                    if not is_on(d) and lv[node] != val[d.g]:
                        gidl += t.gidl_per_um * d.w
        out[state] = Estimate(vdd, sub, gate, displaced, junction, gidl)
    return out
