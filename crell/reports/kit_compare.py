"""Compare Crell's timing bench with the kit's shipped NLDM tables.

The kit's own cells (its .subckt netlists) are characterised by Crell's timing bench at the
kit's own index points, and each value is compared with the kit's Liberty table at that
point.  The kit's tables are read at run time from the kit's Liberty (only the cell group
asked for is cut out and parsed); none is copied into the repo.
"""
from __future__ import annotations

import re
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..benches import timing
from ..benches.ngspice import pool_map
from ..char import models_line
from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit
from ..liberty.header import kit_header, thresholds, units
from ..netlist.parse import read_cell

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
SLEW_IDX = (0, 3, 5)        # positions in the kit's index_1 (input transition)
LOAD_IDX = (0, 3, 5)        # positions in the kit's index_2 (output load)
MEDIAN_MAX = 0.25           # the statement of work: median error at most 25 % (plain netlists)


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    table: str
    slew: float         # s
    load: float         # F
    crell: float        # s
    kit: float          # s
    rel_err: float      # |crell - kit| / kit


def cell_group_text(liberty: Path, cell: str) -> str:
    """The text of `cell ("<cell>") { ... }` in the kit's Liberty, up to its matching brace."""
    text = Path(liberty).read_text()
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


def kit_tables(liberty: Path, cell: str) -> dict[str, dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]]]:
    """{related_pin: {table: (index_1, index_2, values)}} for the cell's output timing groups,
    in the library's units (ns, pF)."""
    lib = parse_liberty("library (x) {\n" + cell_group_text(liberty, cell) + "\n}\n")
    g = lib.get_group("cell", cell)
    out: dict[str, dict] = {}
    for pin in g.get_groups("pin"):
        for tg in pin.get_groups("timing"):
            rp = str(tg["related_pin"]).strip('"')
            tabs = {}
            for name in TABLES:
                t = tg.get_groups(name)
                if len(t) != 1:
                    raise CrellError(f"{liberty}: {cell} pin {pin.args[0]} related_pin {rp}: "
                                     f"{len(t)} {name} tables")
                t = t[0]
                i1 = np.asarray(t.get_array("index_1")).ravel()
                i2 = np.asarray(t.get_array("index_2")).ravel()
                v = np.asarray(t.get_array("values")).reshape(len(i1), len(i2))
                tabs[name] = (i1, i2, v)
            out[rp] = tabs
    if not out:
        raise CrellError(f"{liberty}: {cell} has no timing groups")
    return out


def measure(kit: Kit, cells=CELLS, slew_idx=SLEW_IDX, load_idx=LOAD_IDX, jobs: int = 1,
            corner: Corner | None = None):
    """Crell's bench at the kit's index points.

    Returns (crell, kit) where both are {(cell, pin, table, slew_s, load_F): seconds}.
    """
    corner = corner or Corner("tt", 1.8, 25.0)
    header = kit_header(kit.cell_liberty)
    th = thresholds(header)
    u = units(header)
    known = kit.devices()
    cs = [read_cell(kit.cell_spice, n, known) for n in cells]
    models = models_line(kit, cs)
    jobs_of, kit_vals = [], {}
    for c in cs:
        ktab = kit_tables(kit.cell_liberty, c.name)
        for arc in timing.arcs(c):
            if arc.pin not in ktab:
                raise CrellError(f"{kit.cell_liberty}: {c.name} has no timing group for pin {arc.pin}")
            tabs = ktab[arc.pin]
            i1, i2, _ = tabs["cell_rise"]
            for name, (j1, j2, _) in tabs.items():
                if not (np.allclose(j1, i1) and np.allclose(j2, i2)):
                    raise CrellError(f"{c.name} {arc.pin}: {name} indices differ from cell_rise's")
            pts = [(float(i1[a]) * u["time"], float(i2[b]) * u["capacitance"])
                   for a in slew_idx for b in load_idx]
            for name, (_, _, v) in tabs.items():
                for (a, b), (s, l) in zip([(a, b) for a in slew_idx for b in load_idx], pts):
                    kit_vals[(c.name, arc.pin, name, s, l)] = float(v[a, b]) * u["time"]
            jobs_of.append((c, arc, pts, [timing.task(c, arc, side, corner, th, models, pts) for side in arc.sides]))
    flat = [t for *_, ts in jobs_of for t in ts]
    meas = iter(pool_map(timing.measure, flat, jobs))
    crell_vals = {}
    for c, arc, pts, tasks in jobs_of:
        # the largest over side states, as Crell's Liberty holds
        for (s, l), p in zip(pts, timing.largest([next(meas)[0] for _ in tasks])):
            for name in TABLES:
                crell_vals[(c.name, arc.pin, name, s, l)] = getattr(p, name)
    return crell_vals, kit_vals


def compare(crell_vals: dict, kit_vals: dict) -> tuple[list[Row], float]:
    """Rows point by point and the median relative error |crell - kit| / kit."""
    rows = []
    for key, k in kit_vals.items():
        if key not in crell_vals:
            raise CrellError(f"no Crell value for {key}")
        c = crell_vals[key]
        if not (math.isfinite(c) and math.isfinite(k) and k != 0):
            raise CrellError(f"{key}: Crell {c!r} against the kit's {k!r}: not a value a relative error is taken of")
        rows.append(Row(*key, c, k, abs(c - k) / abs(k)))
    if not rows:
        raise CrellError("nothing to compare")
    return rows, statistics.median(r.rel_err for r in rows)


def median_within(median: float) -> bool:
    """The kit-table gate: the median relative error at most MEDIAN_MAX (not a number fails)."""
    return median <= MEDIAN_MAX


def kit_compare(kit: Kit, jobs: int = 1, **kw) -> tuple[list[Row], float]:
    return compare(*measure(kit, jobs=jobs, **kw))


def report(rows: list[Row], median: float) -> str:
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
