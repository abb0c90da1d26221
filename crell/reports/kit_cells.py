"""`crell survey --char OUT`: every single-stage cell the survey reads, characterised at tt 25 C
and set beside the kit's own Liberty, cell by cell.

Per cell: OpenSTA reads Crell's Liberty without a warning (else its first warning), Yosys
reads it (`read_liberty -lib`, the driver's warning rules), its `function` equals the kit's
over every input state, the timing gap to the kit's tables and the leakage ratio to the kit
per state, and `crell check` (crell.checks.check, run once on every library written).

Timing gap: for each timing group of Crell's Liberty, the kit's group with the same
related_pin and timing_sense; at each of the kit's index points (its input slew, its load)
that lies inside Crell's grid, Crell's table interpolated there bilinearly (as OpenSTA
reads a table inside its grid) against the kit's value: (Crell - kit) / |kit|.  A kit point
outside Crell's grid is left out and counted with its reason (nothing is extrapolated).
Leakage: each `leakage_power` group's `when` is evaluated over every input state, and the
one state it holds in is its state (so '!A&B' and "B A'" are one state); Crell / kit per
state.

A cell the bench refuses is listed with its one-line error; a cell whose check misses, or
that OpenSTA or Yosys cannot read, or whose function differs from the kit's, or whose timing
gap or leakage ratios cannot be made, is left out of the written library (OUT/passing.txt;
its Liberty moved to OUT/missed/) and named with its reason, the check's worst measured error
for a check miss.
"""
from __future__ import annotations

import math
import re
import os
import statistics
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit, atomic_write
from ..liberty.header import kit_header, units
from ..states.states import when
from .kit_compare import cell_group_text

CORNER = Corner("tt", 1.8, 25.0)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# a kit index value within this share of Crell's grid end lies on it: both files print their
# axes rounded (the kit's 1.5 ns and Crell's 1.5 ns are one slew); this rounds, it bounds nothing
ON_GRID = 1e-6
SECTION = "## Single-stage cells at tt 25 C beside the kit's Liberty: `crell survey --char`"


# ---- truth tables and states ----------------------------------------------------------------
def _parse(text: str, inputs: list[str], what: str):
    """The evaluator of a Liberty expression over `inputs`; an unreadable one, or one naming a
    pin that is not an input, is an error naming `what` (the cell and the string)."""
    from ..checks.logic import LogicError, parse
    try:
        f, names = parse(text)
    except LogicError as e:
        raise CrellError(f"{what}: cannot read {text!r}: {e}") from None
    stray = sorted(names - set(inputs))
    if stray:
        raise CrellError(f"{what}: {text!r} names {' '.join(stray)}, not an input of {' '.join(inputs)}")
    return f


def _states(inputs: list[str]) -> list[str]:
    """Every input state as bits in input order, the first input the most significant."""
    return [format(k, f"0{len(inputs)}b") for k in range(2 ** len(inputs))]


def _values(bits: str, inputs: list[str]) -> dict[str, bool]:
    return {p: b == "1" for p, b in zip(inputs, bits)}


def function_difference(crell: str, kit: str, inputs: list[str], cell: str) -> str:
    """'' if the two functions agree in every input state, else the first state where they
    differ and how many do; either string unreadable is an error naming the cell."""
    f = _parse(crell, inputs, f"{cell}: Crell's function")
    g = _parse(kit, inputs, f"{cell}: the kit's function")
    diff = [s for s in _states(inputs) if f(_values(s, inputs)) != g(_values(s, inputs))]
    if not diff:
        return ""
    s = diff[0]
    return (f"differs in {len(diff)} of {2 ** len(inputs)} states, first {when(inputs, s)} "
            f"(Crell {int(f(_values(s, inputs)))}, kit {int(g(_values(s, inputs)))})")


def state_of(text: str, inputs: list[str], what: str) -> str:
    """The one input state (bits in input order) in which `when` string `text` holds; one that
    holds in none or in several is an error naming `what`."""
    f = _parse(text, inputs, what)
    hits = [s for s in _states(inputs) if f(_values(s, inputs))]
    if len(hits) != 1:
        raise CrellError(f"{what}: when {text!r} holds in {len(hits)} input states, not one")
    return hits[0]


def by_state(groups: list[tuple[str, float]], inputs: list[str], what: str) -> dict[str, float]:
    """{state bits: value} of (when, value) leakage groups; two groups of one state is an error."""
    out: dict[str, float] = {}
    for text, v in groups:
        s = state_of(text, inputs, what)
        if s in out:
            raise CrellError(f"{what}: two leakage_power groups for state {when(inputs, s)}")
        out[s] = v
    return out


def leakage_ratios(crell: list[tuple[str, float]], kit: list[tuple[str, float]], inputs: list[str],
                   cell: str) -> dict[str, float]:
    """Crell / kit leakage per input state ({when text in input order: ratio}); a state one
    side lacks, or a kit value not above zero, is an error naming the cell and the state."""
    c = by_state(crell, inputs, f"{cell}: Crell's Liberty")
    k = by_state(kit, inputs, f"{cell}: the kit's Liberty")
    for s in _states(inputs):
        for side, got in (("Crell's Liberty", c), ("the kit's Liberty", k)):
            if s not in got:
                raise CrellError(f"{cell}: {side} has no leakage_power for state {when(inputs, s)}")
    out = {}
    for s in _states(inputs):
        if not (math.isfinite(k[s]) and k[s] > 0 and math.isfinite(c[s])):
            raise CrellError(f"{cell}: state {when(inputs, s)}: Crell {c[s]!r} W against the kit's {k[s]!r} W: "
                             "no ratio is taken of these")
        out[when(inputs, s)] = c[s] / k[s]
    return out


# ---- spreads ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Spread:
    median: float
    least: float
    least_at: str
    greatest: float
    greatest_at: str


def spread(values: dict[str, float], what: str) -> Spread:
    """Median, least and greatest of `values` ({where: value}), each extreme with its where."""
    if not values:
        raise CrellError(f"{what}: no values")
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    if bad:
        raise CrellError(f"{what}: {bad[0]} is not a number")
    lo = min(values, key=values.__getitem__)
    hi = max(values, key=values.__getitem__)
    return Spread(statistics.median(values.values()), values[lo], lo, values[hi], hi)


# ---- tables -----------------------------------------------------------------------------------
def bilinear(slews, loads, values, slew: float, load: float) -> float:
    """The table at (slew, load) inside its grid: bilinear between the neighbouring index
    values on each axis (OpenSTA's reading of a table inside its grid).  A point outside is an
    error: nothing is extrapolated here."""
    s, c, v = np.asarray(slews, float), np.asarray(loads, float), np.asarray(values, float)
    if v.shape != (len(s), len(c)) or len(s) < 2 or len(c) < 2:
        raise CrellError(f"a {v.shape} table on {len(s)} slews and {len(c)} loads cannot be interpolated")
    if not (s[0] <= slew <= s[-1] and c[0] <= load <= c[-1]):
        raise CrellError(f"slew {slew:.6g}, load {load:.6g} lies outside the table's grid")

    def at(index, x):
        i = int(min(max(np.searchsorted(index, x, side="right") - 1, 0), len(index) - 2))
        return i, (x - index[i]) / (index[i + 1] - index[i])
    i, u = at(s, slew)
    j, w = at(c, load)
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
                 + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])


def outside(x: float, index, axis: str, unit: float, name: str) -> str:
    """Why kit index value `x` (SI) is outside Crell's `index` (SI) on `axis` ('slew', 'load'),
    or '' if it lies inside (within ON_GRID of an end counts as on it)."""
    lo, hi = float(index[0]), float(index[-1])
    if x > hi * (1 + ON_GRID):
        return f"kit {axis} beyond Crell's largest {axis} ({hi / unit:.4g} {name})"
    if x < lo * (1 - ON_GRID):
        return f"kit {axis} below Crell's smallest {axis} ({lo / unit:.4g} {name})"
    return ""


@dataclass(frozen=True)
class Gap:
    """The timing gap of one cell: |relative gap| median, the worst (signed), how many kit
    values were compared and how many left out, by reason."""
    median: float
    worst: float
    worst_at: str
    compared: int
    left_out: dict[str, int] = field(default_factory=dict)


def table_gaps(crell: tuple, kit: tuple, where: str) -> tuple[dict[str, float], dict[str, int]]:
    """One table pair, each (index_1 slews s, index_2 loads F, values s): {point: relative gap}
    at the kit's index points inside Crell's grid, and {reason: count} of those left out."""
    cs, cl, cv = (np.asarray(x, float) for x in crell)
    ks, kl, kv = (np.asarray(x, float) for x in kit)
    if kv.shape != (len(ks), len(kl)):
        raise CrellError(f"{where}: the kit's table is {kv.shape}, its axes {len(ks)} x {len(kl)}")
    gaps, left = {}, {}
    for a, s in enumerate(ks):
        for b, c in enumerate(kl):
            why = " and ".join(w for w in (outside(s, cs, "slew", 1e-9, "ns"), outside(c, cl, "load", 1e-12, "pF")) if w)
            if why:
                left[why] = left.get(why, 0) + 1
                continue
            at = f"{where} slew {s * 1e9:.4g} ns load {c * 1e12:.4g} pF"
            k = float(kv[a, b])
            if not (math.isfinite(k) and k != 0):
                raise CrellError(f"{at}: the kit's value {k!r} s: no relative gap is taken of it")
            got = bilinear(cs, cl, cv, min(max(s, cs[0]), cs[-1]), min(max(c, cl[0]), cl[-1]))
            gaps[f"{at}: Crell {got * 1e12:.4g} ps, kit {k * 1e12:.4g} ps"] = (got - k) / abs(k)
    return gaps, left


def worst_gap(gaps: dict[str, float], left: dict[str, int], what: str) -> Gap:
    """The median |gap| and the gap of largest magnitude (with its sign and where)."""
    if not gaps:
        raise CrellError(f"{what}: no kit index point lies inside Crell's grid"
                         + "".join(f"; {n} {w}" for w, n in left.items()))
    mags = spread({k: abs(v) for k, v in gaps.items()}, what)
    return Gap(mags.median, gaps[mags.greatest_at], mags.greatest_at, len(gaps), dict(left))


def timing_gap(crell: dict, kit: dict, cell: str) -> Gap:
    """Every table of every timing group; `crell` and `kit` are {(related_pin, timing_sense):
    {table: (slews s, loads F, values s)}}.  A group one side lacks is an error naming it."""
    for a, b, side in ((crell, kit, "the kit's"), (kit, crell, "Crell's")):
        lack = sorted(set(a) - set(b))
        if lack:
            raise CrellError(f"{cell}: no timing group related_pin {lack[0][0]} {lack[0][1]} in {side} Liberty")
    gaps, left = {}, {}
    for key in sorted(crell):
        for t in TABLES:
            for side, tabs in (("Crell's", crell[key]), ("the kit's", kit[key])):
                if t not in tabs:
                    raise CrellError(f"{cell}: {side} timing group related_pin {key[0]} {key[1]} has no {t}")
            g, lo = table_gaps(crell[key][t], kit[key][t], f"{key[0]} {key[1]} {t}")
            gaps.update(g)
            for w, n in lo.items():
                left[w] = left.get(w, 0) + n
    return worst_gap(gaps, left, f"{cell}: timing gap")


# ---- reading both Liberty files -------------------------------------------------------------
@dataclass
class Side:
    """One cell as one Liberty states it, in SI."""
    output: str
    function: str
    leakage: list[tuple[str, float]]            # (when, W)
    timing: dict[tuple[str, str], dict[str, tuple]]


def _s(v) -> str:
    return str(v).strip().strip('"')


def _nums(v) -> list[float]:
    parts = v if isinstance(v, list) else [v]
    return [float(x) for p in parts for x in _s(p).replace("\\", "").split(",") if x.strip()]


def kit_side(liberty: Path, cell: str, u: dict[str, float]) -> Side:
    """The kit's cell group, cut out of its Liberty (kit_compare.cell_group_text) and parsed;
    `u` the kit's units (crell.liberty.header.units)."""
    where = f"{liberty}: {cell}"
    text = cell_group_text(liberty, cell)
    try:
        g = parse_liberty("library (x) {\n" + text + "\n}\n").get_group("cell", cell)
    except Exception as e:
        raise CrellError(f"{where}: cannot parse the kit's cell group: {e}") from None
    outs = [p for p in g.get_groups("pin") if _s(p["direction"]) == "output"]
    if len(outs) != 1:
        raise CrellError(f"{where}: {len(outs)} output pins")
    out = outs[0]
    timing: dict = {}
    for tg in out.get_groups("timing"):
        key = (_s(tg["related_pin"]), _s(tg["timing_sense"]))
        if key in timing:
            raise CrellError(f"{where}: two timing groups related_pin {key[0]} {key[1]}")
        tabs = {}
        for t in tg.groups:
            if t.group_name not in TABLES:
                continue
            if t["index_1"] is None or t["index_2"] is None:
                raise CrellError(f"{where}: related_pin {key[0]} {t.group_name} states no index_1 / index_2")
            try:
                i1, i2 = np.array(_nums(t["index_1"])) * u["time"], np.array(_nums(t["index_2"])) * u["capacitance"]
                tabs[t.group_name] = (i1, i2, np.array(_nums(t["values"])).reshape(len(i1), len(i2)) * u["time"])
            except ValueError as e:
                raise CrellError(f"{where}: related_pin {key[0]} {t.group_name}: not a table: {e}") from None
        timing[key] = tabs
    return Side(_s(out.args[0]), _s(out["function"]),
                [(_s(lp["when"]), float(lp["value"]) * u["leakage_power"]) for lp in g.get_groups("leakage_power")],
                timing)


def crell_side(path: Path, cell: str) -> Side:
    """Crell's written cell, read back (crell.liberty.read)."""
    from ..liberty.read import read_library
    lib = read_library(path)
    if cell not in lib.cells:
        raise CrellError(f"{path}: no cell {cell}")
    c, u = lib.cells[cell], lib.units
    timing = {k: {t: (np.asarray(i1) * u["time"], np.asarray(i2) * u["capacitance"], np.asarray(v) * u["time"])
                  for t, (i1, i2, v) in tabs.items()} for k, tabs in c.timing.items()}
    return Side(c.output, c.function, [(w, v * u["leakage_power"]) for w, v in c.leakage], timing)


# ---- OpenSTA and Yosys ------------------------------------------------------------------------
def sta_reads(lib: Path, work: Path) -> str:
    """'' if OpenSTA reads `lib` without a warning or error, else its first such line."""
    from ..sta.driver import StaError, read_libs
    try:
        read_libs([lib], work)
    except StaError as e:
        lines = [ln.strip() for ln in str(e).splitlines()[1:] if ln.strip()]
        return lines[0] if lines else str(e).splitlines()[0]
    return ""


def yosys_reads(lib: Path, work: Path) -> str:
    """'' if Yosys reads `lib` with `read_liberty -lib` (crell.yosys.driver's rules: no ERROR,
    no Liberty warning) and imports one cell type, else the first line of what went wrong."""
    from ..yosys import driver
    work = Path(work).resolve()
    try:
        log = driver.read_liberty(lib, work)
    except CrellError as e:
        first = str(e).splitlines()
        bad = [ln for ln in first[1:] if "warning" in ln.lower() or ln.startswith("ERROR")]
        return (bad or first)[0].strip()
    if "Imported 1 cell types from liberty file" not in log:
        return f"yosys read {lib}: no 'Imported 1 cell types' line in its log ({work / 'read.log'})"
    return ""


# ---- the check ------------------------------------------------------------------------------
def check_cells(libs: list[Path], netlist: Path, kit: Kit, jobs: int) -> dict[Path, str]:
    """crell check on every library (crell.checks.check.check, at 25 C): {library: '' if every
    entry is within its bounds, else its worst measured miss}.  A check that cannot run on the
    whole set runs library by library, so each library that cannot be checked is a miss with
    the check's own error."""
    from ..checks.check import POINTS, check
    try:
        rows = check(libs, [netlist], kit, POINTS, CORNER.temp, jobs)
    except CrellError as e:
        if len(libs) == 1:
            return {libs[0]: f"the check cannot run: {str(e).splitlines()[0]}"}
        out = {}
        for p in libs:
            out.update(check_cells([p], netlist, kit, jobs))
        return out
    out = {}
    for p in libs:
        try:
            out[p] = check_rows(rows, _cell_of(p))
        except CrellError as e:
            out[p] = f"the check's rows cannot be read: {str(e).splitlines()[0]}"
    return out


def _cell_of(lib: Path) -> str:
    from ..liberty.read import read_library
    cells = list(read_library(lib).cells)
    if len(cells) != 1:
        raise CrellError(f"{lib}: {len(cells)} cells, not one")
    return cells[0]


def check_rows(rows: list, cell: str) -> str:
    """'' if the check's rows (crell.checks.check.Row) of `cell` are all within their bounds,
    else the worst miss: of those with a value, the largest error over its limit; else the
    first without one.  No row for the cell is a miss (a cell not checked has not passed)."""
    mine = [r for r in rows if r.cell == cell]
    if not mine:
        return "no entry of the cell was checked"
    bad = [r for r in mine if not r.ok]
    if not bad:
        return ""
    valued = [r for r in bad if not r.why]
    w = max(valued, key=lambda r: r.error / r.limit) if valued else bad[0]
    return f"{len(bad)} of {len(mine)} entries missed; worst: " + w.line().split(f" {cell} ", 1)[-1]


# ---- the run ---------------------------------------------------------------------------------
@dataclass
class CellRow:
    name: str
    function: str
    refused: str = ""           # the bench's one-line error: nothing else was done
    library: Path | None = None
    sta: str = ""               # '' read without a warning, else the first warning
    yosys: str = ""
    same: str = ""              # '' equal to the kit's, else the difference or the error
    timing: Gap | str = ""      # str: why there is no gap
    leakage: Spread | str = ""
    check: str = ""             # '' passed, else the worst miss

    @property
    def passing(self) -> bool:
        """Every step passed, and a timing gap and leakage ratios were made (their error, or
        nothing compared, is not a pass)."""
        return not (self.refused or self.sta or self.yosys or self.same or self.check
                    or self._failed(self.timing, Gap) or self._failed(self.leakage, Spread))

    @staticmethod
    def _failed(value, kind) -> str:
        """'' if `value` is a `kind`, else its error ('not compared' where it holds none)."""
        return "" if isinstance(value, kind) else (value or "not compared")

    def why_out(self) -> str:
        if self.refused:
            return f"the bench refused it: {self.refused}"
        return "; ".join(f"{k}: {v}" for k, v in (("crell check", self.check), ("OpenSTA", self.sta),
                                                   ("Yosys", self.yosys), ("function", self.same),
                                                   ("timing gap", self._failed(self.timing, Gap)),
                                                   ("leakage ratio", self._failed(self.leakage, Spread))) if v)


@dataclass
class CharRun:
    rows: list[CellRow]
    jobs: int
    cores: int
    wall: float
    decks: int
    cached: int
    out: Path


def _named(message: str, cells: list) -> list:
    """The cells an error names (as a whole word: nand2_1 is not nand2_12)."""
    return [c for c in cells if re.search(rf"(?<![\w]){re.escape(c.name)}(?![\w])", message)]


def characterise_each(kit: Kit, cells: list, jobs: int, stats, progress) -> tuple[dict[str, object], dict[str, str]]:
    """Every cell at CORNER: ({name: CellResult}, {name: the bench's one-line error}).  All
    cells in one pool; when it stops on an error that names cells, those are refused with
    it and the rest run again in one pool (decks that finished are in the cache); an error
    that names no cell runs each cell alone, so a cell the bench refuses is named with its
    error and the rest go on."""
    from ..char import characterise_corners
    left, refused = list(cells), {}
    while left:
        try:
            got = characterise_corners(kit, left, [CORNER], jobs, stats=stats, progress=progress)[CORNER]
            return {r.cell.name: r for r in got}, refused
        except CrellError as e:
            bad = _named(str(e), left)
            if not bad:
                break
            for c in bad:
                refused[c.name] = str(e).splitlines()[0]
            left = [c for c in left if c not in bad]
    done = {}
    for c in left:
        try:
            done[c.name] = characterise_corners(kit, [c], [CORNER], jobs, stats=stats)[CORNER][0]
        except CrellError as e:
            refused[c.name] = str(e).splitlines()[0]
    return done, refused


def compare_cell(row: CellRow, kit: Kit, ku: dict[str, float], inputs: list[str], work: Path) -> None:
    """The tools' reads, the function, the timing gap and the leakage ratios of one written
    cell; each part that cannot be made holds its one-line error."""
    lib, name = row.library, row.name
    row.sta = sta_reads(lib, work / "sta")
    row.yosys = yosys_reads(lib, work / "yosys")
    try:
        k = kit_side(kit.cell_liberty, name, ku)
        c = crell_side(lib, name)
    except CrellError as e:
        row.same = row.timing = row.leakage = str(e).splitlines()[0]
        return
    try:
        row.same = (f"output {c.output}, the kit's {k.output}" if c.output != k.output
                    else function_difference(c.function, k.function, inputs, name))
    except CrellError as e:
        row.same = str(e).splitlines()[0]
    try:
        row.timing = timing_gap(c.timing, k.timing, name)
    except CrellError as e:
        row.timing = str(e).splitlines()[0]
    try:
        row.leakage = spread(leakage_ratios(c.leakage, k.leakage, inputs, name), f"{name}: leakage ratio")
    except CrellError as e:
        row.leakage = str(e).splitlines()[0]


def run(kit: Kit, netlist: Path, entries: list, out: Path, jobs: int) -> CharRun:
    """Every read single-stage cell of the survey (`entries`, crell.survey.Entry): characterised,
    written under `out`, checked and set beside the kit."""
    from ..benches.ngspice import RunStats
    from ..char import write_cell_libraries
    from ..netlist.parse import read_cells
    from ..progress import Progress, Steps
    t0 = time.monotonic()
    one = [e for e in entries if e.read and e.stages == 1]
    if not one:
        raise CrellError(f"{netlist}: no single-stage cell read: nothing to characterise")
    cells = read_cells(netlist, [e.name for e in one], kit.devices())
    out = Path(out)
    (out / "passing.txt").unlink(missing_ok=True)    # an earlier run's list never stands for this run's files
    steps, stats = Steps(), RunStats()
    done, refused = characterise_each(kit, cells, jobs, stats, Progress())
    steps(f"{len(done)} of {len(cells)} cells characterised at {CORNER.name}" + (f", {len(refused)} refused" if refused else ""))
    rows = []
    for e, c in zip(one, cells):
        rows.append(CellRow(e.name, e.function, refused=refused.get(e.name, "")))
        if e.name in done:
            rows[-1].library = write_cell_libraries(kit, [done[e.name]], CORNER, out)[0]
    written = [r for r in rows if r.library]
    steps(f"{len(written)} Liberty files written to {out}")
    if written:
        checked = check_cells([r.library for r in written], netlist, kit, jobs)
        for r in written:
            r.check = checked[r.library]
        steps(f"crell check: {sum(not r.check for r in written)} of {len(written)} cells within every bound")
    ku = units(kit_header(kit.cell_liberty))
    inputs = {c.name: list(c.inputs) for c in cells}
    with tempfile.TemporaryDirectory(prefix="crell_kit_cells_") as tmp:
        for r in written:
            compare_cell(r, kit, ku, inputs[r.name], Path(tmp) / r.name)
    steps("OpenSTA, Yosys and the kit's Liberty compared")
    place(rows, out)
    return CharRun(rows, jobs, len(os.sched_getaffinity(0)), time.monotonic() - t0, stats.decks, stats.cached, out)


def place(rows: list[CellRow], out: Path) -> None:
    """OUT/passing.txt: the passing cells' Liberty files, one a line; every other written
    cell's Liberty moved to OUT/missed/ (and a passing cell's copy left there by an earlier
    run removed), so OUT/*.lib is the passing library."""
    missed = out / "missed"
    for r in rows:
        if r.library is None:
            continue
        there = missed / r.library.name
        if r.passing:
            there.unlink(missing_ok=True)
        else:
            missed.mkdir(exist_ok=True)
            os.replace(r.library, there)
            r.library = there
    atomic_write(out / "passing.txt", "".join(f"{r.library.name}\n" for r in rows if r.passing))


# ---- the report --------------------------------------------------------------------------------
def clock(seconds: float) -> str:
    from ..progress import clock as c
    return c(seconds)


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def _cell(text: str) -> str:
    return text.replace("|", "/").replace("\n", " ")


def run_line(r: CharRun) -> str:
    """What the run was: its workers, its cores, its wall time and its decks."""
    return (f"-j {r.jobs} ngspice workers on {r.cores} cores; wall {clock(r.wall)}; "
            f"characterisation: {r.decks} ngspice decks run, {r.cached} from the cache")


def section(r: CharRun) -> str:
    """The per-cell table as Markdown."""
    rows = r.rows
    n_pass = sum(x.passing for x in rows)
    out = [SECTION, "",
           f"{len(rows)} cells of one stage: {len(rows) - sum(bool(x.refused) for x in rows)} characterised, "
           f"{sum(bool(x.refused) for x in rows)} refused by the bench; {n_pass} pass every step and make the "
           f"written library (`{r.out / 'passing.txt'}`).", "",
           "Timing gap: (Crell - kit) / |kit| at the kit's index points inside Crell's grid, Crell's table "
           "interpolated bilinearly; median of its magnitude and the worst, over every table of every timing "
           "group (matched by related_pin and timing_sense).  Leakage: Crell / kit per input state, states "
           "matched by what their `when` describes.  OpenSTA, Yosys: the Liberty read without a warning "
           "(else the first).  = kit: the output's function equal to the kit's in every input state.", "",
           "| cell | function | OpenSTA | Yosys | = kit | gap median | gap worst | kit values left out | "
           "leakage median | least | greatest | crell check |",
           "|---|---|---|---|---|---:|---|---|---:|---|---|---|"]
    for x in rows:
        if x.refused:
            out.append(f"| `{x.name}` | `{x.function}` | refused by the bench: {_cell(x.refused)} "
                       + "| – " * 9 + "|")
            continue
        if isinstance(x.timing, Gap):
            g = x.timing
            left = sum(g.left_out.values())
            gap = [f"{100 * g.median:.1f} %", f"{_pct(g.worst)} ({_cell(g.worst_at)})",
                   f"{left} of {left + g.compared}" + "".join(f": {n} {w}" for w, n in g.left_out.items())]
        else:
            gap = [_cell(x.timing), "–", "–"]
        if isinstance(x.leakage, Spread):
            s = x.leakage
            leak = [f"{s.median:.3g}", f"{s.least:.3g} (`{s.least_at}`)", f"{s.greatest:.3g} (`{s.greatest_at}`)"]
        else:
            leak = [_cell(x.leakage), "–", "–"]
        out.append("| " + " | ".join([f"`{x.name}`", f"`{x.function}`", "yes" if not x.sta else f"no: {_cell(x.sta)}",
                                      "yes" if not x.yosys else f"no: {_cell(x.yosys)}",
                                      "yes" if not x.same else f"no: {_cell(x.same)}", *gap, *leak,
                                      "passed" if not x.check else f"missed: {_cell(x.check)}"]) + " |")
    gone = [x for x in rows if not x.passing]
    out += ["", "### Left out of the written library", ""]
    out += [f"- `{x.name}`: {x.why_out()}" for x in gone] or ["None."]
    return "\n".join(out) + "\n"


def summary(r: CharRun) -> list[str]:
    """The command's closing lines (stderr): the counts, then each cell left out and why."""
    rows = r.rows
    gone = [x for x in rows if not x.passing]
    lines = [f"crell: {len(rows)} single-stage cells: {sum(not x.refused for x in rows)} characterised, "
             f"{sum(bool(x.refused) for x in rows)} refused by the bench; "
             f"{sum(bool(x.library) and not x.check for x in rows)} within every bound of crell check; "
             f"{len(rows) - len(gone)} in the written library ({r.out / 'passing.txt'}); {run_line(r)}"]
    lines += [f"crell: left out {x.name}: {x.why_out()}" for x in gone]
    return lines
