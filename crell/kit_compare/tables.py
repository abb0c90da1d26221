"""The kit's own cells re-derived: Crell's timing tables and pin capacitances against the
kit's shipped Liberty, from plain and from extracted netlists.

  python -m crell.reports.kit_compare [--kind cdl --kind extracted] [--cells all|NAME,...]
      [--slew-idx 0,3,6] [--load-idx 0,3,6] [-j N] [--report FILE] [--keep-cache]

Netlist kinds (each cell read from one of them):
- `cdl`, plain: the cell's .subckt in the kit's CDL (its transistors with the kit's `sa sb sd`);
- `extracted`: the cell's layout extracted by Magic with its parasitic capacitances and
  LVS-checked by Netgen against the CDL (crell.netlist.extract), in a temp folder outside
  the repo;
- `cdl-no-lod`, a diagnostic without a gate: the CDL's cells with `sa sb sd` (BSIM4's
  length-of-diffusion stress parameters) left out of every transistor, as Magic's netlist
  writes none: set beside `cdl` and `extracted`, it parts what the missing parameters move
  from what the parasitic capacitances move.

Each cell is characterised as `crell char` characterises (crell.char: side states, screens,
entry histories; every table value the largest over its side states), on a grid of the
kit's own index points: the kit's input slews and the cell's own loads at the positions
asked for (default every one: 7 x 7).  Each timing group of the kit's cell (related_pin and
timing_sense: XOR2's pins have two) is matched with Crell's group of the same pin and sense,
and every value of its four tables at every point is compared; a group on one side only is
an error naming the cell and the group.  Pin capacitance as Crell writes it
(crell.liberty.write): per input pin the largest over its timing groups of the rise and the
fall capacitance, measured at the grid's middle point, and their mean; against the kit's
`capacitance` of the pin.  Error: (Crell - kit) / kit.  The kit's tables are read at run
time (each cell's group cut out of the Liberty and parsed); none is copied into the repo.

Figures per netlist kind and per table kind (the four tables, pin capacitance, and the four
tables pooled): median |error|, signed median (an edge bias shows as a sign), worst |error|
and where; per cell too.  The gate, per netlist kind (the statement of work's limits): the
median |error| of every table kind and of the pooled tables at most 25 % from plain
netlists and at most 10 % from extracted ones.  Every table kind is judged: a pooled median
can pass with one table kind past the limit.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import shlex
import statistics
import sys
import tempfile
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

import numpy as np
from liberty.parser import parse_liberty

from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit, atomic_write
from ..liberty.header import kit_header, units

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAP = "capacitance"         # the pin capacitance's table kind
POOLED = "timing"           # the four tables pooled
KINDS = ("cdl", "extracted", "cdl-no-lod")
LIMITS = {"cdl": 0.25, "extracted": 0.10}   # the statement of work: median error, plain / extracted
MEDIAN_MAX = LIMITS["cdl"]
LOD = ("sa", "sb", "sd")    # left out of every transistor in `cdl-no-lod`
LIB = "sky130_fd_sc_hd"
# the review's cells: every single-stage cell the statement of work names (o21ai: its _1)
CELLS = ("inv_1", "buf_1", "nand2_1", "nand3_1", "nor2_1", "nor3_1", "o21ai_1", "a21oi_1", "xor2_1",
         "a221oi_1", "o311ai_0")
CORNER = Corner("tt", 1.8, 25.0)    # the kit's Liberty's corner (tt, 1.80 V, 25 C)
# the kit's axes are printed rounded, differently in different tables (0.0230505800 and
# 0.0230506000 ns): indices within this share are one axis.  It rounds, it bounds nothing
SAME_AXIS = 1e-5


class At(NamedTuple):
    """Where a value is: cell, related pin (or input pin), table kind, input slew (s) and load
    (F) of its point (a pin capacitance: the point it is measured at), timing_sense, and the
    point's positions in the kit's index_1 and index_2."""
    cell: str
    pin: str
    table: str
    slew: float
    load: float
    sense: str = ""
    i: int = -1
    j: int = -1


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    table: str
    slew: float         # s
    load: float         # F
    crell: float        # s (F for a pin capacitance)
    kit: float
    rel_err: float      # |crell - kit| / |kit|
    sense: str = ""
    i: int = -1
    j: int = -1

    @property
    def signed(self) -> float:
        """(crell - kit) / |kit|: positive where Crell's value is the larger."""
        return (self.crell - self.kit) / abs(self.kit)

    @property
    def where(self) -> str:
        arc = f"{self.pin} {self.sense}".strip()
        short = self.cell.removeprefix(f"{LIB}__")
        if self.table == CAP:
            return f"{short} pin {self.pin}"
        return (f"{short} {arc} {self.table} slew {self.slew * 1e9:.4g} ns load {self.load * 1e12:.4g} pF"
                + (f" [{self.i},{self.j}]" if self.i >= 0 else ""))


def describe(key) -> str:
    """A value's place in words (an At, or any tuple)."""
    if isinstance(key, At):
        return Row(*key[:5], 0.0, 1.0, 0.0, *key[5:]).where
    return repr(key)


# ---- the kit's Liberty ------------------------------------------------------------------
def cell_group_text(liberty: Path, cell: str) -> str:
    """The text of `cell ("<cell>") { ... }` in the kit's Liberty, up to its matching brace."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise CrellError(f"{liberty}: the kit's Liberty is missing")
    text = liberty.read_text()
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise CrellError(f"{liberty}: no cell group {cell}")
    depth, i = 0, m.end() - 1
    in_str = False
    while i < len(text):
        ch = text[i]
        if ch == '"':
            in_str = not in_str
        elif not in_str:
            if ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
                if depth == 0:
                    return text[m.start():i + 1]
        i += 1
    raise CrellError(f"{liberty}: cell group {cell} is not closed")


@dataclass(frozen=True)
class KitCell:
    """One cell of the kit's Liberty, in SI units: its timing groups' tables by (related_pin,
    timing_sense), their shared axes, and each input pin's `capacitance`."""
    name: str
    slews: np.ndarray                   # index_1, s
    loads: np.ndarray                   # index_2, F
    groups: dict                        # (pin, sense) -> {table: values (s), len(slews) x len(loads)}
    caps: dict                          # input pin -> F


def kit_cell(liberty: Path, cell: str) -> KitCell:
    """The kit's cell group, read; a missing group, table, axis or capacitance, tables whose
    axes differ, or values that do not fill the table, is an error naming the Liberty and
    the cell's group."""
    liberty = Path(liberty)
    u = units(kit_header(liberty))
    try:
        lib = parse_liberty("library (x) {\n" + cell_group_text(liberty, cell) + "\n}\n")
    except CrellError:
        raise
    except Exception as e:          # liberty-parser raises lark errors
        raise CrellError(f"{liberty}: cannot parse cell group {cell}: {str(e).splitlines()[0]}") from None
    g = lib.get_group("cell", cell)
    where = f"{liberty}: {cell}"
    axes, groups, caps = None, {}, {}
    for pin in g.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if str(pin["direction"]).strip('"') == "input":
            if pin["capacitance"] is None:
                raise CrellError(f"{where} pin {name}: no capacitance")
            caps[name] = _number(pin["capacitance"], f"{where} pin {name} capacitance") * u["capacitance"]
        for tg in pin.get_groups("timing"):
            rp, sense = (str(tg[k]).strip('"') if tg[k] is not None else None for k in ("related_pin", "timing_sense"))
            if rp is None or sense is None:
                raise CrellError(f"{where} pin {name}: a timing group without related_pin or timing_sense")
            if (rp, sense) in groups:
                raise CrellError(f"{where}: two timing groups of related_pin {rp}, {sense}")
            tabs = {}
            for t in TABLES:
                found = tg.get_groups(t)
                if len(found) != 1:
                    raise CrellError(f"{where} related_pin {rp} {sense}: {len(found)} {t} tables")
                tw = f"{where} related_pin {rp} {sense} {t}"
                rows = [str(r).strip('"').split(",") for r in (found[0]["values"] or [])]
                try:
                    i1 = np.asarray(found[0].get_array("index_1"), dtype=float).ravel() * u["time"]
                    i2 = np.asarray(found[0].get_array("index_2"), dtype=float).ravel() * u["capacitance"]
                    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows) or not rows:
                        raise CrellError(f"{tw}: {' + '.join(str(len(r)) for r in rows) or 'no'} values for a "
                                         f"{len(i1)} x {len(i2)} table")
                    v = np.asarray([[float(x) for x in r] for r in rows], dtype=float)
                except CrellError:
                    raise
                except Exception as e:
                    raise CrellError(f"{tw}: cannot read its index or values ({str(e).splitlines()[0]})") from None
                if axes is None:
                    axes = (i1, i2)
                elif not (len(i1) == len(axes[0]) and len(i2) == len(axes[1])
                          and np.allclose(i1, axes[0], rtol=SAME_AXIS, atol=0)
                          and np.allclose(i2, axes[1], rtol=SAME_AXIS, atol=0)):
                    raise CrellError(f"{tw}: its index differs from the cell's other tables'")
                tabs[t] = v.reshape(len(i1), len(i2)) * u["time"]
            groups[(rp, sense)] = tabs
    if not groups:
        raise CrellError(f"{where}: no timing groups")
    return KitCell(cell, axes[0], axes[1], groups, caps)


def _number(value, where: str) -> float:
    try:
        return float(value)
    except (TypeError, ValueError):
        raise CrellError(f"{where}: {value!r} is not a number") from None


def kit_tables(liberty: Path, cell: str) -> dict:
    """{(related_pin, timing_sense): {table: (index_1 s, index_2 F, values s)}} of the kit's cell."""
    k = kit_cell(liberty, cell)
    return {key: {t: (k.slews, k.loads, v) for t, v in tabs.items()} for key, tabs in k.groups.items()}


def positions(given, n: int, axis: str, cell: str) -> tuple[int, ...]:
    """The index positions asked for (None: all n), each in range, rising, none twice."""
    pos = tuple(range(n)) if given is None else tuple(int(p) for p in given)
    if not pos:
        raise CrellError(f"{cell}: no {axis} index position asked for")
    bad = [p for p in pos if not 0 <= p < n]
    if bad:
        raise CrellError(f"{cell}: {axis} index position {bad[0]} is not one of the kit's {n} (0 to {n - 1})")
    if any(b <= a for a, b in zip(pos, pos[1:])):
        raise CrellError(f"{cell}: {axis} index positions {','.join(map(str, pos))} do not rise")
    return pos


@dataclass(frozen=True)
class Grid:
    """A cell's grid: the kit's index positions asked for and their values (SI)."""
    cell: str
    si: tuple[int, ...]
    li: tuple[int, ...]
    slews: tuple[float, ...]
    loads: tuple[float, ...]

    @property
    def mid(self) -> tuple[int, int]:
        """The grid's middle point (crell.benches.timing.tables: the pin capacitance's)."""
        return len(self.si) // 2, len(self.li) // 2


def grid(k: KitCell, slew_idx=None, load_idx=None) -> Grid:
    si = positions(slew_idx, len(k.slews), "input slew", k.name)
    li = positions(load_idx, len(k.loads), "load", k.name)
    return Grid(k.name, si, li, tuple(float(k.slews[a]) for a in si), tuple(float(k.loads[b]) for b in li))


def kit_values(k: KitCell, g: Grid) -> dict[At, float]:
    """The kit's values at the grid's points, and its pin capacitances (at the grid's middle)."""
    out = {}
    for (pin, sense), tabs in k.groups.items():
        for t in TABLES:
            for a, (i, s) in enumerate(zip(g.si, g.slews)):
                for b, (j, ld) in enumerate(zip(g.li, g.loads)):
                    out[At(k.name, pin, t, s, ld, sense, i, j)] = float(tabs[t][i, j])
    a, b = g.mid
    for pin, c in k.caps.items():
        out[At(k.name, pin, CAP, g.slews[a], g.loads[b], "", g.si[a], g.li[b])] = float(c)
    return out


def reference(liberty: Path, names, slew_idx=None, load_idx=None) -> dict[At, float]:
    """The kit's values of the cells `names` (short or full) at the index positions asked for."""
    out = {}
    for n in names:
        k = kit_cell(liberty, full_name(n))
        out.update(kit_values(k, grid(k, slew_idx, load_idx)))
    return out


# ---- the netlists -------------------------------------------------------------------------
def full_name(cell: str) -> str:
    return cell if cell.startswith(f"{LIB}__") else f"{LIB}__{cell}"


def cdl_path(kit: Kit) -> Path:
    return kit.root / "libs.ref" / LIB / "cdl" / f"{LIB}.cdl"


def without_lod(cell):
    """The cell with `sa sb sd` left out of every transistor (the `cdl-no-lod` diagnostic)."""
    devs = [dataclasses.replace(d, params={k: v for k, v in d.params.items() if k not in LOD}) for d in cell.devices]
    return dataclasses.replace(cell, devices=devs)


def read_kind(kit: Kit, kind: str, names, workdir: Path | str) -> list:
    """The cells `names` read from one netlist kind; `extracted` extracts each into `workdir`."""
    from ..netlist.parse import read_cell, read_cells
    names = [full_name(n) for n in names]
    if kind in ("cdl", "cdl-no-lod"):
        cdl = cdl_path(kit)
        if not cdl.is_file():
            raise CrellError(f"{cdl}: the kit's CDL is missing")
        cells = read_cells(cdl, names, kit.devices())
        return [without_lod(c) for c in cells] if kind == "cdl-no-lod" else cells
    if kind == "extracted":
        from ..netlist.extract import extract
        known = kit.devices()
        return [read_cell(extract(kit, n, workdir), n, known) for n in names]
    raise CrellError(f"netlist kind {kind!r}: not one of {', '.join(KINDS)}")


# ---- Crell's values ---------------------------------------------------------------------------
def crell_values(r, g: Grid) -> dict[At, float]:
    """A characterised cell's (crell.liberty.write.CellResult) tables at the grid's points and
    its pin capacitances as its Liberty holds them."""
    out, caps = {}, {}
    for arc, tabs in r.arcs:
        for t in TABLES:
            v = np.asarray(tabs[t])
            if v.shape != (len(g.si), len(g.li)):
                raise CrellError(f"{r.cell.name} {arc.pin} {arc.sense} {t}: {v.shape} values for a "
                                 f"{len(g.si)} x {len(g.li)} grid")
            for a, (i, s) in enumerate(zip(g.si, g.slews)):
                for b, (j, ld) in enumerate(zip(g.li, g.loads)):
                    out[At(r.cell.name, arc.pin, t, s, ld, arc.sense, i, j)] = float(v[a, b])
        old = caps.get(arc.pin, (-math.inf, -math.inf))
        caps[arc.pin] = (max(old[0], tabs["rise_capacitance"]), max(old[1], tabs["fall_capacitance"]))
    a, b = g.mid
    for pin, (rc, fc) in caps.items():
        out[At(r.cell.name, pin, CAP, g.slews[a], g.loads[b], "", g.si[a], g.li[b])] = (rc + fc) / 2
    return out


def check_arcs(cell, k: KitCell, liberty: Path) -> None:
    """Crell's timing groups of the cell are the kit's, by related_pin and timing_sense, and
    its input pins the kit's: else an error naming the cell, before any run."""
    from ..benches import timing
    ours = {(a.pin, a.sense) for a in timing.arcs(cell)}
    theirs = set(k.groups)
    for what, keys in (("the kit has no timing group", ours - theirs), ("Crell has no timing group", theirs - ours)):
        if keys:
            pin, sense = sorted(keys)[0]
            raise CrellError(f"{cell.path}:{cell.line} ({cell.name}): {what} of related_pin {pin} {sense} "
                             f"(the kit's Liberty {liberty})")
    if set(cell.inputs) != set(k.caps):
        raise CrellError(f"{cell.path}:{cell.line} ({cell.name}): input pins {' '.join(sorted(cell.inputs))}, "
                         f"the kit's Liberty {liberty} has {' '.join(sorted(k.caps)) or 'none'}")


def measure(kit: Kit, cells, slew_idx=None, load_idx=None, jobs: int = 1,
            stats=None, progress=None) -> tuple[dict[At, float], dict[At, float]]:
    """Crell's values and the kit's, {At: value} each, for `cells` (crell.netlist.parse.Cell)
    on the kit's index positions `slew_idx` x `load_idx` (None: every one).  The kit's cells
    are read and the groups matched before any ngspice run."""
    from .. import char
    liberty = kit.cell_liberty
    kits = [kit_cell(liberty, c.name) for c in cells]
    for c, k in zip(cells, kits):
        check_arcs(c, k, liberty)
    grids = [grid(k, slew_idx, load_idx) for k in kits]
    kit_vals, crell_vals = {}, {}
    for g, k in zip(grids, kits):
        kit_vals.update(kit_values(k, g))
    # one characterisation per input-slew axis (the kit's cells share one), each cell on its own loads
    by_slews: dict[tuple, list[int]] = {}
    for n, g in enumerate(grids):
        by_slews.setdefault(g.slews, []).append(n)
    for slews, ns in by_slews.items():
        group = [cells[n] for n in ns]
        got = char._characterise(kit, group, [CORNER], jobs, list(slews), lambda ci, corner: list(grids[ns[ci]].loads),
                                 stats, progress, char.SCREEN_ABOVE, "")[CORNER]
        for n, r in zip(ns, got):
            crell_vals.update(crell_values(r, grids[n]))
    return crell_vals, kit_vals


def measure_kind(kit: Kit, kind: str, names, slew_idx=None, load_idx=None, jobs: int = 1,
                 workdir: Path | str | None = None, stats=None, progress=None):
    """measure() on the cells `names` read from one netlist kind; extraction goes into
    `workdir`, or a temp folder removed afterwards."""
    if workdir is not None:
        return measure(kit, read_kind(kit, kind, names, workdir), slew_idx, load_idx, jobs, stats, progress)
    with tempfile.TemporaryDirectory(prefix="crell_kit_tables_") as tmp:
        return measure(kit, read_kind(kit, kind, names, tmp), slew_idx, load_idx, jobs, stats, progress)


# ---- comparison and figures ---------------------------------------------------------------
def compare(crell_vals: dict, kit_vals: dict) -> tuple[list[Row], float]:
    """Rows value by value and the median |crell - kit| / |kit|.  Every kit value needs Crell's
    and every Crell value the kit's; a value that is not finite, or a kit value of 0, is an
    error naming it."""
    if not kit_vals:
        raise CrellError("nothing to compare")
    rows = []
    for key, k in kit_vals.items():
        if key not in crell_vals:
            raise CrellError(f"no Crell value for {describe(key)}")
        c = crell_vals[key]
        if not (isinstance(c, (int, float)) and isinstance(k, (int, float)) and math.isfinite(c)
                and math.isfinite(k) and k != 0):
            raise CrellError(f"{describe(key)}: Crell {c!r} against the kit's {k!r}: not a value a relative "
                             "error is taken of")
        rows.append(Row(*key[:5], c, k, abs(c - k) / abs(k), *key[5:]))
    extra = [key for key in crell_vals if key not in kit_vals]
    if extra:
        raise CrellError(f"no kit value for {describe(extra[0])}")
    return rows, statistics.median(r.rel_err for r in rows)


def within(median: float, limit: float) -> bool:
    """A median |error| at most `limit`; not a number fails."""
    return median <= limit


def median_within(median: float) -> bool:
    """The plain-netlist gate: the median |error| at most MEDIAN_MAX (not a number fails)."""
    return within(median, MEDIAN_MAX)


@dataclass(frozen=True)
class Figure:
    values: int
    median: float       # median |error|
    signed: float       # median (crell - kit) / |kit|
    worst: Row          # the largest |error|


def figure(rows: list[Row]) -> Figure:
    if not rows:
        raise CrellError("no values to take a figure of")
    return Figure(len(rows), statistics.median(r.rel_err for r in rows), statistics.median(r.signed for r in rows),
                  max(rows, key=lambda r: r.rel_err))


def figures(rows: list[Row]) -> dict[str, Figure]:
    """Per table kind present (TABLES, CAP) and the four tables pooled (POOLED)."""
    out = {t: figure([r for r in rows if r.table == t]) for t in (*TABLES, CAP) if any(r.table == t for r in rows)}
    timing_rows = [r for r in rows if r.table in TABLES]
    if timing_rows:
        out[POOLED] = figure(timing_rows)
    return out


def per_cell(rows: list[Row]) -> dict[str, dict[str, Figure]]:
    """figures() of each cell's rows, cells in the order first seen."""
    cells = list(dict.fromkeys(r.cell for r in rows))
    return {c: figures([r for r in rows if r.cell == c]) for c in cells}


def gate(kind: str, figs: dict[str, Figure]) -> list[str] | None:
    """The gate of one netlist kind, the statement of work's figure: the median |error| over
    every timing value (POOLED) at most the kind's limit; a line if it is past the limit or
    has no values, [] when it passes; None for a kind without a gate (the diagnostic).  Each
    table kind's median and the pin capacitances' are figures, reported, not gated."""
    if kind not in KINDS:
        raise CrellError(f"netlist kind {kind!r}: not one of {', '.join(KINDS)}")
    if kind not in LIMITS:
        return None
    limit = LIMITS[kind]
    out = []
    for t in (POOLED,):
        f = figs.get(t)
        if f is None:
            out.append(f"{kind} {t}: no values (the gate cannot be judged)")
        elif not within(f.median, limit):
            out.append(f"{kind} {t}: median |error| {100 * f.median:.2f} % past {100 * limit:g} % "
                       f"(signed median {100 * f.signed:+.2f} %, worst {100 * f.worst.rel_err:.1f} % at {f.worst.where})")
    return out


def report(rows: list[Row], median: float) -> str:
    """Every row, the median per table and the worst point (plain text)."""
    worst = max(rows, key=lambda r: r.rel_err)
    lines = [f"{'cell':26} {'pin':3} {'table':15} {'slew ns':>8} {'load pF':>8} "
             f"{'crell ns':>9} {'kit ns':>9} {'err %':>6}"]
    for r in rows:
        lines.append(f"{r.cell:26} {r.pin:3} {r.table:15} {r.slew * 1e9:8.4f} {r.load * 1e12:8.5f} "
                     f"{r.crell * 1e9:9.5f} {r.kit * 1e9:9.5f} {100 * r.rel_err:6.1f}")
    per = {}
    for r in rows:
        per.setdefault(r.table, []).append(r.rel_err)
    for t, e in per.items():
        lines.append(f"median {t}: {100 * statistics.median(e):.1f} %")
    lines.append(f"points: {len(rows)}  median error: {100 * median:.1f} %  worst: {100 * worst.rel_err:.1f} % "
                 f"({worst.cell} {worst.pin} {worst.table} slew {worst.slew * 1e9:.4g} ns "
                 f"load {worst.load * 1e12:.4g} pF)")
    return "\n".join(lines)


def figure_lines(kind: str, rows: list[Row]) -> list[str]:
    """One line per table kind: 'FIGURE kit tables <kind> <table>: ...'."""
    return [f"FIGURE kit tables {kind} {t}: median {100 * f.median:.2f} %, signed median {100 * f.signed:+.2f} %, "
            f"worst {100 * f.worst.rel_err:.1f} % ({f.worst.where}), {f.values} values"
            for t, f in figures(rows).items()]


# ---- the review's report ----------------------------------------------------------------------
def _pct(x: float, sign: bool = False) -> str:
    return f"{100 * x:+.1f} %" if sign else f"{100 * x:.1f} %"


def markdown(results: dict[str, list[Row]], run: dict) -> str:
    """The review's short Markdown: the run, per netlist kind and table kind the figures and
    the gate, per cell and kind the figures over its four tables and its pin capacitances."""
    lines = ["# The kit's cells re-derived: Crell against the kit's Liberty", ""]
    lines += [f"- {k}: {v}" for k, v in run.items()]
    lines += ["", "## Per netlist kind and table kind", "",
              "error = (Crell - kit) / kit; median and worst of |error|; gate: the median over every timing value "
              "(`timing`; the statement of work: 25 % plain, 10 % extracted); each table kind's and the pin "
              "capacitances' median set beside the same limit", "",
              "| kind | table | values | median | signed median | worst | worst at | against the limit |",
              "|---|---|---:|---:|---:|---:|---|---|"]
    for kind, rows in results.items():
        figs = figures(rows)
        limit = LIMITS.get(kind)
        for t, f in figs.items():
            ok = within(f.median, limit) if limit is not None else None
            g = ("no gate (diagnostic)" if limit is None else
                 (f"gate: pass (<= {100 * limit:g} %)" if ok else f"gate: MISS (> {100 * limit:g} %)") if t == POOLED else
                 (f"within {100 * limit:g} %" if ok else f"above {100 * limit:g} % (a figure, not the gate)"))
            lines.append(f"| {kind} | {t} | {f.values} | {_pct(f.median)} | {_pct(f.signed, True)} | "
                         f"{_pct(f.worst.rel_err)} | {f.worst.where} | {g} |")
    lines += ["", "## Per cell", "",
              "median, signed median and worst over the cell's four tables; signed median per table; pin capacitance "
              "error per pin", "",
              "| cell | kind | values | median | signed | worst | cell_rise | cell_fall | rise_tr | fall_tr | pin capacitance |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    cells = list(dict.fromkeys(r.cell for rows in results.values() for r in rows))
    for c in cells:
        for kind, rows in results.items():
            mine = [r for r in rows if r.cell == c]
            if not mine:
                continue
            f = figures(mine)
            caps = " ".join(f"{r.pin} {_pct(r.signed, True)}" for r in mine if r.table == CAP)
            tabs = " | ".join(_pct(f[t].signed, True) if t in f else "-" for t in TABLES)
            p = f.get(POOLED)
            lines.append(f"| {c.removeprefix(LIB + '__')} | {kind} | {p.values if p else 0} | "
                         f"{_pct(p.median) if p else '-'} | {_pct(p.signed, True) if p else '-'} | "
                         f"{_pct(p.worst.rel_err) if p else '-'} | {tabs} | {caps} |")
    return "\n".join(lines) + "\n"


def run_header(argv: list[str], jobs: int, wall: float, fresh: bool, module: str = "crell.reports.kit_compare") -> dict:
    """A review's run: `python -m <module>` and its words, the commit, date, cores, wall time
    and whether its runs were fresh."""
    from ..reports.findings import crell_commit
    try:
        cores = ",".join(map(str, sorted(os.sched_getaffinity(0))))
    except AttributeError:
        cores = str(os.cpu_count())
    return {"command": f"python -m {module} " + shlex.join(argv),
            "commit": crell_commit(),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
            "cores": f"{jobs} worker{'s' if jobs != 1 else ''} (-j {jobs}) on CPUs {cores}",
            "wall": f"{wall:.0f} s",
            "runs": "fresh (an empty cache)" if fresh else "the cache as it was ($CRELL_CACHE)"}


def _idx(text: str) -> list[int]:
    try:
        return [int(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: want positions like 0,3,6") from None


def _pos(given) -> str:
    return "all" if given is None else ",".join(map(str, given))


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m crell.reports.kit_compare", description=__doc__.splitlines()[0])
    ap.add_argument("--kind", action="append", choices=KINDS,
                    help="netlist kind (repeatable; default cdl and extracted)")
    ap.add_argument("--cells", action="append", metavar="all|NAME,...",
                    help=f"cells, short or full names, or all ({', '.join(CELLS)}); default all")
    ap.add_argument("--slew-idx", type=_idx, metavar="I,...", help="the kit's index_1 positions (default all)")
    ap.add_argument("--load-idx", type=_idx, metavar="J,...", help="the kit's index_2 positions (default all)")
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice worker processes")
    ap.add_argument("--report", type=Path, metavar="FILE", help="also write the Markdown report to FILE")
    ap.add_argument("--keep-cache", action="store_true",
                    help="use $CRELL_CACHE as it is (default: a fresh empty cache, so every deck runs)")
    args = ap.parse_args(argv)
    kinds = list(dict.fromkeys(args.kind or ["cdl", "extracted"]))
    names: list[str] = []
    for text in args.cells or ["all"]:
        for n in (x.strip() for x in text.split(",")):
            names += list(CELLS) if n == "all" else ([n] if n else [])
    names = list(dict.fromkeys(full_name(n) for n in names))
    from ..kit import find_kit
    from ..progress import Progress
    t0 = time.monotonic()
    try:
        kit = find_kit()
        with tempfile.TemporaryDirectory(prefix="crell_kit_tables_") as tmp:
            if not args.keep_cache:
                os.environ["CRELL_CACHE"] = str(Path(tmp) / "cache")
            results = {}
            for kind in kinds:
                print(f"crell: kit tables: {kind}, {len(names)} cells", file=sys.stderr)
                crell_vals, kit_vals = measure_kind(kit, kind, names, args.slew_idx, args.load_idx, args.jobs,
                                                    workdir=Path(tmp) / "extract", progress=Progress())
                results[kind] = compare(crell_vals, kit_vals)[0]
        run = run_header(argv, args.jobs, time.monotonic() - t0, not args.keep_cache)
        run["cells"] = ", ".join(n.removeprefix(LIB + "__") for n in names)
        run["points"] = (f"the kit's index_1 positions {_pos(args.slew_idx)} x its index_2 positions "
                         f"{_pos(args.load_idx)} of each cell, tt 25 C")
        text = markdown(results, run)
        if args.report:
            atomic_write(args.report, text)
    except CrellError as e:
        print(f"{ap.prog}: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    missed = [line for kind, rows in results.items() for line in (gate(kind, figures(rows)) or [])]
    for line in missed:
        print(f"{ap.prog}: gate missed: {line}", file=sys.stderr)
    return 1 if missed else 0
