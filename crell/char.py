"""Characterise cells at one or more corners: leakage in every input state and NLDM timing,
into Liberty.

Every ngspice deck of a call, every corner's, goes to one process pool: one leakage deck
per cell and corner, one timing deck per (timing group, side state).  Workers build their
own decks and return only values and costs, so a family of a few hundred cells stays small.

Side states: a timing group's table holds, value by value, the largest over its sensitising
side states (the sign-off convention).  A group with more than SCREEN_ABOVE side states
(OAI21's A has 3, OAI311's D and E 7, AOI221's E 9) is screened first: all its side states
run, in one deck, on a screen of the grid (screen_points: 21 of 80), and only the side
states needed to reach every table's (and pin capacitance's) largest value there within
SCREEN_TOL run the rest of the grid, again in one deck.  Measured against every side state
on the whole grid (the family's 800 screened groups, 4128 side states, both flavours, 25
and 125 C): this screen misses nothing by more than 0.39 %, within the bench's own 0.5 %.
Coarser screens did not: every other input slew 0.53 %, a 3 x 3 screen 2.7 % (AOI221 E's
rise_transition at a slow input), the smallest load only 14 % (OAI311 E's fall_transition
at the largest).  tests/test_family.py holds the screen to 0.5 % on every CI run.

Entry histories (crell.benches.history): a group with an edge whose start state holds a
floating or weak node runs every entry of its side states on the screen too; each side
state then runs on the rest of the grid only the entries that exceed its settled start and
the other chosen entries by more than SCREEN_TOL at some screen point (choose_entries).  On
the family sample at 25 C, 347 of 773 entries were chosen, and no entry left out exceeded
the chosen runs by more than 0.099 % at any screen point; tests/test_family.py holds the
tables to 0.5 % against every entry run on the whole grid.
"""
from __future__ import annotations

import dataclasses
import hashlib
import sys
from collections import deque
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from .benches import history, leakage, timing
from .benches.ngspice import Run, RunStats
from .cachekey import code_key, models_key, ngspice_key
from .corner import Corner
from .errors import CrellError
from .kit import Kit, cache_dir, check_sizes, keep, kept
from .liberty.header import kit_header, thresholds, units
from .liberty.write import CellResult, library, library_name, write_library
from .netlist.parse import Cell, read_cell
from .netlist.topology import function
from .pool import Pool
from .progress import Tally

SCREEN_ABOVE = 2        # a timing group with more side states than this is screened first
SCREEN_ENTRIES = True   # entry histories screened first too (tests/test_family.py sets it off: every entry)
SCREEN_TOL = 1e-3       # a side state within 0.1 % of the chosen ones at every screen point is left out
SCREEN_FLOOR = {"time": 1e-14, "capacitance": 1e-18}    # the magnitude 0.1 % is taken of, at least


def load_cells(kit: Kit, paths: list[Path], names: list[str] | None = None) -> list[Cell]:
    """The cells, read with the kit's devices, every size inside its model's bins (check_sizes)."""
    known = kit.devices()
    names = names or [None] * len(paths)
    cells = [read_cell(p, n, known) for p, n in zip(paths, names)]
    check_sizes(kit, cells)
    return cells


def models_line(kit: Kit, cells: list[Cell], full: bool = False) -> str:
    """The model library line for a deck: the trimmed copy, or the full kit library."""
    if full:
        return kit.full_lib_line()
    return f".include {kit.trimmed_lib(set().union(*(c.models for c in cells)))}"


def screen_points(n_slews: int, n_loads: int) -> list[int]:
    """The screen, as indices into the slew-major grid: every input slew at the smallest and
    the largest load (delay and slew vary with the input slew in ways a coarse screen
    misses), and the middle point (the pin capacitance's): 21 of 80."""
    pts = {i * n_loads + j for i in range(n_slews) for j in (0, n_loads - 1)}
    return sorted(pts | {(n_slews // 2) * n_loads + n_loads // 2})


# ---- jobs: built and run in the workers -------------------------------------------------
@dataclass(frozen=True)
class Job:
    kind: str                   # 'leakage' | 'timing'
    cell: Cell
    corner: Corner
    models: str
    th: object = None           # Thresholds (timing)
    arc: timing.Arc | None = None
    sides: tuple = ()           # side states, one deck for all (timing.merged) if several
    points: tuple = ()          # ((slew s, load F), ...)
    screen: bool = False        # on the screen points only
    entries: tuple = ()         # per side state: (rise, fall) entries (crell.benches.history)

    @property
    def cost(self) -> int:
        # an entry's run is about two edges (its own edge, then the measured one)
        runs = sum(2 + 2 * (len(r) + len(f)) for r, f in self.entries) / 2 if self.entries else len(self.sides)
        return int(len(self.cell.devices) * max(len(self.points) * runs, 8))


SETTLE_HOLD = 4.0       # a timing deck whose output did not settle runs once more, 4 x the time after each edge


def _run(job: Job):
    """Run one job in a worker: its values (timing: [timing.Measured points] per side state)
    and its run's cost; the output text stays in the worker.  A timing deck whose measured
    output had not settled when its time bound ran out (a weak cell at a large load: the kit's
    a2111oi_0) runs once more with SETTLE_HOLD x the time after each edge; the first deck is
    kept under failed/, and a second miss is the error."""
    if job.kind == "leakage":
        got, r = leakage.measure_leakage_run(job.cell, job.corner, job.models)
        return got, dataclasses.replace(r, out="")
    try:
        got, r = _timing(job, 1.0)
    except timing.NotSettled:
        got, r = _timing(job, SETTLE_HOLD)
    return got, dataclasses.replace(r, out="")


def _timing(job: Job, hold: float):
    if len(job.sides) == 1:
        t = timing.task(job.cell, job.arc, job.sides[0], job.corner, job.th, job.models, job.points,
                        hold=hold, entries=job.entries[0])
        pts, r = timing.measure_points(t)
        return [pts], r
    deck, tasks = timing.merged(job.cell, [(job.arc, side, job.points, e) for side, e in zip(job.sides, job.entries)],
                                job.corner, job.th, job.models, accuracy="bench", hold=hold)
    return timing.measure_merged(deck, tasks, f"{job.cell.name} arc {job.arc.pin} {len(job.sides)} "
                                              f"side states {job.corner.name}", points=True)


# ---- values already read: a job's values are kept beside the deck cache, keyed by the job,
# by the bytes of every model file its deck loads, by the ngspice executable (ngspice_key)
# and by every Crell source and template
# this module reaches (crell.cachekey), so a second characterisation with nothing changed
# neither rebuilds nor re-reads its decks (2720 decks of the family: 20 s of parsing on 8
# workers before).  Only values a reader accepted are kept.
def _kept(job: Job) -> Path:
    c = job.cell
    h = hashlib.sha256(f"{code_key(__name__)}\0{models_key(job.models, c.name + ' models')}\0{ngspice_key()}".encode())
    h.update(repr((job.kind, c.subckt(), c.ports, c.inputs, c.output, job.corner, job.models, job.th, job.arc,
                   job.sides, job.points, job.screen, job.entries)).encode())
    return cache_dir() / "values" / f"{h.hexdigest()[:32]}.pickle"


def _keep(job: Job, got) -> None:
    keep(_kept(job), got)


def _read_kept(job: Job):
    return kept(_kept(job))


KEPT = Run("", Path("(values kept from an earlier run)"))


QUIET = 300.0       # s: with no deck finished for this long, the decks still running are named on stderr


def job_label(job: Job) -> str:
    """A job as a progress line names it: cell, what, arc, corner."""
    arc = f" arc {job.arc.pin}" if job.arc is not None else ""
    return f"{job.cell.name} {job.kind}{arc} {job.corner.name}"


def run_jobs(jobs: list[Job], then: Callable[[Job, object], list[Job]], workers: int, stats: RunStats,
             progress: Callable[[Job, bool], None] | None = None) -> None:
    """Run `jobs` (in the order given) on `workers` processes, their costs added to `stats`;
    `then(job, values)` may return new jobs, which go to the front of the queue.  A job whose
    values were kept by an earlier run is not run again (it counts as cached).  The first
    error stops the pool and is raised.  `progress(job, fresh)` after each job (fresh: its
    ngspice ran now)."""

    def done(job, result):
        got, r = result
        if r is not KEPT:
            _keep(job, got)
        stats.add(r, len(job.points) * len(job.sides), len(job.points) * sum(len(a) + len(b) for a, b in job.entries))
        new = then(job, got)
        if progress:
            progress(job, r.fresh)
        return new

    def kept(job) -> bool:
        got = _read_kept(job)
        if got is not None:
            queue.extendleft(reversed(done(job, (got, KEPT))))
        return got is not None

    queue = deque(jobs)
    if workers <= 1:
        while queue:
            job = queue.popleft()
            if not kept(job):
                queue.extendleft(reversed(done(job, _run(job))))
        return
    # a few jobs in flight per worker, the rest queued here (waiting on thousands of futures
    # would cost this process more CPU than the workers' ngspice); new jobs go first.  An
    # error or an interrupt stops every worker at once (crell.pool).
    with Pool(workers) as pool:
        pending = {}
        while queue or pending:
            while queue and len(pending) < 2 * workers:
                job = queue.popleft()
                if not kept(job):
                    pending[pool.submit(_run, job)] = job
            if not pending:
                continue
            finished, _ = wait(pending, timeout=QUIET, return_when=FIRST_COMPLETED)
            if not finished:        # a deck running long (a hang shows here): which ones, how long
                print(f"crell: no deck finished for {QUIET / 60:g} min; running: "
                      + "; ".join(sorted(job_label(j) for j in pending.values())), file=sys.stderr, flush=True)
            for f in finished:
                job = pending.pop(f)
                queue.extendleft(reversed(done(job, f.result())))


# ---- a characterisation -----------------------------------------------------------------
@dataclass
class _Group:
    """What one timing group's side states gave, at one corner."""
    screened: bool
    screen: dict = field(default_factory=dict)     # side index -> [Point] on the screen points
    full: dict = field(default_factory=dict)       # side index -> [Point] on the whole grid


def choose_sides(screen: dict[int, list], mid: int, where: str = "the screen") -> list[int]:
    """The side states to run on the whole grid: the one largest most often at the screen
    points, then, while some side state exceeds the chosen ones' largest value of some table
    at some screen point (or a pin capacitance at the middle point, `mid`) by more than
    SCREEN_TOL of that value (delays can be negative: of its magnitude, at least
    SCREEN_FLOOR), the one that exceeds it most."""
    sides = sorted(screen)
    rows = []
    for i in sides:
        pts = screen[i]
        rows.append([getattr(p, q) for q in timing.TABLES for p in pts]
                    + [pts[mid].rise_capacitance, pts[mid].fall_capacitance])
    floors = [SCREEN_FLOOR["time"]] * (len(rows[0]) - 2) + [SCREEN_FLOOR["capacitance"]] * 2
    v = _finite(rows, where)
    chosen = [int(np.argmax((v >= v.max(axis=0)).sum(axis=1)))]
    while True:
        top = v[chosen].max(axis=0)
        excess = ((v - top) / np.maximum(np.abs(top), floors)).max(axis=1)
        k = int(np.argmax(excess))
        if not excess[k] > SCREEN_TOL:         # a chosen side's excess is <= 0: never chosen twice
            return sorted(sides[i] for i in chosen)
        chosen.append(k)


def _finite(rows: list, where: str) -> np.ndarray:
    """The screen's values as an array; a value that is not a number is an error (the
    comparisons below would leave its side state or entry out without a word)."""
    v = np.array(rows, dtype=float)
    if not np.isfinite(v).all():
        raise CrellError(f"{where}: a screen value is not a number")
    return v


def choose_entries(pts: list, entries, where: str = "the screen") -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Per edge of the pin, the entries (crell.benches.history) to run on the rest of the grid,
    from one side state's screen points (timing.Measured, every entry run): starting from the
    settled start, while some entry's delay, slew or pin charge at some screen point exceeds
    the largest of the chosen runs' by more than SCREEN_TOL of its magnitude (at least
    SCREEN_FLOOR), the one that exceeds most.  An entry never above the settled start is
    left out: the tables hold the largest values."""
    out = []
    for j, edge in enumerate(("rise", "fall")):
        names = ("-",) + tuple(entries[j])
        rows = [[x for m in pts for x in dict(m.runs)[(edge, e)]] for e in names]
        floors = [SCREEN_FLOOR["time"], SCREEN_FLOOR["time"], SCREEN_FLOOR["capacitance"]] * len(pts)
        v = _finite(rows, f"{where} ({edge})")
        chosen = [0]
        while True:
            top = v[chosen].max(axis=0)
            excess = ((v - top) / np.maximum(np.abs(top), floors)).max(axis=1)
            k = int(np.argmax(excess))
            if not excess[k] > SCREEN_TOL:
                break
            chosen.append(k)
        out.append(tuple(names[i] for i in sorted(chosen) if i))
    return tuple(out)


def characterise_corners(kit: Kit, cells: list[Cell], corners: list[Corner], jobs: int = 1,
                         slews=None, loads=None, stats: RunStats | None = None,
                         progress: Callable[[Tally], None] | None = None,
                         screen_above: int = SCREEN_ABOVE,
                         axis_group: Callable[[Cell], object] | None = None) -> dict[Corner, list[CellResult]]:
    """Every cell at every corner; `progress(Tally)` after every deck (crell.progress).
    `screen_above` (and SCREEN_ENTRIES; tests: every side state, or every entry, on the
    whole grid) set the screens.

    The load axis: `loads` if given, else timing.LOADS, extended per cell and corner so that
    it ends past the cell's own max_capacitance (the load at which its slowest output
    transition reaches the kit's default_max_transition): a (cell, corner) whose worst
    transition at the axis's largest load is still below it runs again on an axis ending at
    EXTEND_MARGIN times the load where the last two loads' transitions, extended as a line,
    reach it (timing.loads_to); again from the extended axis's last two loads while it falls
    short, at most EXTENSIONS times; an axis that still falls short is an error naming the
    cell and corner.  Cells of one `axis_group` (the orders of one function, which
    are compared point by point) share one axis per corner: the longest any of them needs."""
    slews = list(slews or timing.SLEWS)
    if loads:
        return _characterise(kit, cells, corners, jobs, slews, lambda ci, corner: list(loads), stats, progress,
                             screen_above, "")
    got = _characterise(kit, cells, corners, jobs, slews, lambda ci, corner: list(timing.LOADS), stats, progress,
                        screen_above, "")
    header = kit_header(kit.cell_liberty)
    max_tr = float(header["default_max_transition"]) * units(header)["time"]

    def needs(got) -> dict:
        """{(cell, corner): where its axis should end, or None}: each cell's own, then within an
        axis_group the longest any member needs, for every member."""
        ends = {(r.cell.name, corner): axis_end(r, max_tr) for corner, rs in got.items() for r in rs}
        if axis_group is not None:
            for corner in corners:
                need: dict[object, float] = {}
                for c in cells:
                    if ends[(c.name, corner)] is not None:
                        need[axis_group(c)] = max(need.get(axis_group(c), 0.0), ends[(c.name, corner)])
                for c in cells:
                    if axis_group(c) in need:
                        ends[(c.name, corner)] = need[axis_group(c)]
        return ends

    ends = needs(got)
    for n in range(1, EXTENSIONS + 1):
        short = [c for c in cells if any(ends[(c.name, corner)] is not None for corner in corners)]
        if not short:
            return got
        now = {(r.cell.name, corner): r.loads for corner, rs in got.items() for r in rs}
        axes = {(c.name, corner): timing.loads_to(ends[(c.name, corner)]) if ends[(c.name, corner)] else
                list(now[(c.name, corner)]) for c in short for corner in corners}
        again = _characterise(kit, short, corners, jobs, slews, lambda ci, corner: axes[(short[ci].name, corner)],
                              stats, progress, screen_above, "load axes past max_capacitance"
                              + (f" (extension {n})" if n > 1 else ""))
        for corner in corners:
            by_name = {r.cell.name: r for r in again[corner]}
            got[corner] = [by_name.get(r.cell.name, r) for r in got[corner]]
        ends = needs(got)
    for corner in corners:
        for r in got[corner]:
            if axis_end(r, max_tr) is not None:
                raise CrellError(f"{r.cell.path}:{r.cell.line} ({r.cell.name}) at {corner.name}: the load axis "
                                 f"extended {EXTENSIONS} times, to {r.loads[-1] * 1e12:.4g} pF, still ends below "
                                 f"max_capacitance (worst output transition {_worst(r)[-1] * 1e9:.4g} ns, "
                                 f"max_transition {max_tr * 1e9:g} ns)")
    return got


EXTENSIONS = 3          # extensions of a load axis at most (each from the last axis's own two last loads)
EXTEND_MARGIN = 1.25    # an extended axis ends a quarter past the extrapolated max_capacitance


def _worst(r: CellResult) -> np.ndarray:
    """Per load: the worst output transition over arcs, tables and input slews (s)."""
    return np.max([np.max(t[k], axis=0) for _, t in r.arcs for k in ("rise_transition", "fall_transition")], axis=0)


def axis_end(r: CellResult, max_transition: float) -> float | None:
    """None if the cell's worst output transition reaches `max_transition` (s) within its load
    axis (or it has no arcs), else where its load axis should end (F): EXTEND_MARGIN times
    the load at which the line through the last two loads' worst transitions reaches it."""
    if not r.arcs:
        return None
    w, c = _worst(r), np.array(r.loads)
    if w[-1] >= max_transition:
        return None
    slope = (w[-1] - w[-2]) / (c[-1] - c[-2])
    if not slope > 0:
        raise CrellError(f"{r.cell.path}:{r.cell.line} ({r.cell.name}): the worst output transition does not grow "
                         f"with load over the axis's last two loads ({w[-2] * 1e9:.4g}, {w[-1] * 1e9:.4g} ns)")
    return EXTEND_MARGIN * (c[-1] + (max_transition - w[-1]) / slope)


def _characterise(kit: Kit, cells: list[Cell], corners: list[Corner], jobs: int, slews: list,
                  loads_of: Callable[[int, Corner], list], stats: RunStats | None,
                  progress: Callable[[Tally], None] | None, screen_above: int,
                  stage: str) -> dict[Corner, list[CellResult]]:
    """One pass: cell `ci` at `corner` on the load axis loads_of(ci, corner); `stage` names a
    later pass on its progress line."""
    screen_entries = SCREEN_ENTRIES
    th = thresholds(kit_header(kit.cell_liberty))
    # each cell's own trimmed library (only its devices): a deck depends on its cell alone, so
    # a cell characterised with other cells, or alone, finds its decks in the cache
    models = [models_line(kit, [c]) for c in cells]
    funcs = [str(function(c)) for c in cells]          # fails early on a bad network
    axes = {(ci, corner): list(loads_of(ci, corner)) for ci in range(len(cells)) for corner in corners}
    n_loads = {k: len(a) for k, a in axes.items()}
    grids = {k: tuple((s, c) for s in slews for c in a) for k, a in axes.items()}
    sub = {k: screen_points(len(slews), n) for k, n in n_loads.items()}
    rest = {k: [i for i in range(len(slews) * n) if i not in sub[k]] for k, n in n_loads.items()}
    subgrid = {k: tuple(g[i] for i in sub[k]) for k, g in grids.items()}
    restgrid = {k: tuple(g[i] for i in rest[k]) for k, g in grids.items()}
    # the pin capacitance's point, in the screen
    mid = {k: sub[k].index((len(slews) // 2) * n + n // 2) for k, n in n_loads.items()}
    index = {c.name: i for i, c in enumerate(cells)}
    if len(index) < len(cells):
        raise CrellError("two cells share a name: " + ", ".join(sorted({c.name for c in cells
                                                                         if sum(x.name == c.name for x in cells) > 1})))
    stats = stats if stats is not None else RunStats()
    # first every cell's leakage deck at every corner, in the same pool: their operating
    # points say which edges need entry histories (crell.benches.history); once the last is
    # in, the timing decks are planned (plan) and the progress line starts
    leaks: dict[tuple, dict] = {}
    leak_jobs = [Job("leakage", c, corner, models[ci]) for corner in corners for ci, c in enumerate(cells)]
    entries: dict[tuple, tuple] = {}
    groups: list[_Group] = []
    gid: dict[tuple, int] = {}          # (cell, corner, arc) -> group index
    later: dict[tuple, int] = {}
    open_decks = {ci: 0 for ci in range(len(cells))}
    tally: Tally | None = None
    leak_fresh = 0.0

    def plan() -> list[Job]:
        nonlocal tally
        entries.update({(ci, corner, arc, side): history.entries(c, arc, side, leaks[(ci, corner)], corner.vdd)
                        for corner in corners for ci, c in enumerate(cells) for arc in timing.arcs(c)
                        for side in arc.sides})
        # a group with more than `screen_above` side states, or with entry histories, runs its
        # side states and entries on the screen first, then the chosen ones on the rest
        first: list[Job] = []
        for corner in corners:
            for ci, c in enumerate(cells):
                for arc in timing.arcs(c):
                    ent = [entries[(ci, corner, arc, side)] for side in arc.sides]
                    g = _Group(len(arc.sides) > screen_above or (screen_entries and any(any(e) for e in ent)))
                    gid[(ci, corner, arc)] = len(groups)
                    groups.append(g)
                    if g.screened:      # every side state and entry on the screen, in one deck
                        first.append(Job("timing", c, corner, models[ci], th, arc, arc.sides, subgrid[(ci, corner)], True,
                                         tuple(ent)))
                    else:
                        first += [Job("timing", c, corner, models[ci], th, arc, (side,), grids[(ci, corner)], False, (e,))
                                  for side, e in zip(arc.sides, ent)]
        # cell by cell, the costliest cell first, so cells finish one after another (the progress
        # line counts them) and the cheapest decks come last (the pool's tail); in a cell its
        # screens first (each unlocks its group's whole-grid deck, which goes to the front of the
        # queue), then its costliest deck first
        cell_cost = [0.0] * len(cells)
        for j in first:
            cell_cost[index[j.cell.name]] += j.cost
        first.sort(key=lambda j: (-cell_cost[index[j.cell.name]], index[j.cell.name], not j.screen, -j.cost))
        # a screen always yields exactly one more deck (its chosen side states and entries on the
        # rest of the grid): the total is known now; that deck's cost is estimated at one side
        # state without entries.  The leakage decks are done already.
        later.update({(index[j.cell.name], j.corner, j.arc):
                      dataclasses.replace(j, points=restgrid[(index[j.cell.name], j.corner)], screen=False, sides=j.sides[:1],
                                          entries=(((), ()),)).cost for j in first if j.screen})
        tally = Tally(len(leak_jobs) + len(first) + len(later), len(cells), len(corners),
                      sum(j.cost for j in leak_jobs + first) + sum(later.values()), decks=len(leak_jobs),
                      work=sum(j.cost for j in leak_jobs), fresh=leak_fresh, stage=stage)
        for j in first:
            open_decks[index[j.cell.name]] += 1 + j.screen
        return first

    def then(job: Job, got) -> list[Job]:
        ci = index[job.cell.name]
        if job.kind == "leakage":
            leaks[(ci, job.corner)] = got
            return plan() if len(leaks) == len(leak_jobs) else []
        open_decks[ci] -= 1
        g = groups[gid[(ci, job.corner, job.arc)]]
        idx = [job.arc.sides.index(side) for side in job.sides]
        if job.screen:
            g.screen = dict(zip(idx, got))
            # the chosen side states on the rest of the grid, each with its chosen entries, in one deck
            where = f"{job.cell.name} arc {job.arc.pin} at {job.corner.name}"
            keep = (choose_sides({i: [m.hi for m in pts] for i, pts in g.screen.items()}, mid[(ci, job.corner)], where)
                    if len(job.arc.sides) > screen_above else sorted(g.screen))
            chosen = tuple(job.arc.sides[k] for k in keep)
            ent = tuple(choose_entries(g.screen[k], job.entries[k], f"{where}, side {job.arc.sides[k]}")
                        if screen_entries else job.entries[k] for k in keep)
            nxt = dataclasses.replace(job, sides=chosen, points=restgrid[(ci, job.corner)], screen=False, entries=ent)
            tally.work_total += nxt.cost - later[(ci, job.corner, job.arc)]
            return [nxt]
        for i, pts in zip(idx, got):
            if g.screened:          # the rest of the grid: put the screen's points back in place
                full = [None] * len(grids[(ci, job.corner)])
                for k, p in zip(sub[(ci, job.corner)], g.screen[i]):
                    full[k] = p
                for k, p in zip(rest[(ci, job.corner)], pts):
                    full[k] = p
                pts = full
            g.full[i] = pts
        return []

    def tick(job: Job, fresh: bool) -> None:
        nonlocal leak_fresh
        if job.kind == "leakage":   # counted when the plan is made (the last one's tick comes after)
            leak_fresh += job.cost if fresh else 0
            if tally is not None:
                tally.fresh += job.cost if fresh else 0
            return
        tally.decks += 1
        tally.work += job.cost
        tally.fresh += job.cost if fresh else 0
        if open_decks[index[job.cell.name]] == 0:
            tally.cells += 1
        if progress:
            progress(tally)

    run_jobs(leak_jobs, then, jobs, stats, tick)
    out: dict[Corner, list[CellResult]] = {}
    for corner in corners:
        results = []
        for ci, c in enumerate(cells):
            r = CellResult(c, funcs[ci], {st: x.power for st, x in leaks[(ci, corner)].items()}, [], slews,
                           axes[(ci, corner)])
            for arc in timing.arcs(c):
                g = groups[gid[(ci, corner, arc)]]
                kept_sides = sorted(g.full)
                tabs = timing.tables([[m.hi for m in g.full[i]] for i in kept_sides], len(slews),
                                     n_loads[(ci, corner)])
                tabs["sides"] = [arc.sides[i] for i in kept_sides]
                tabs["screened"] = len(arc.sides) if len(arc.sides) > screen_above else 0
                tabs["history"] = timing.history_spread([g.full[i] for i in kept_sides], tabs["sides"],
                                                        grids[(ci, corner)],
                                                        [entries[(ci, corner, arc, arc.sides[i])] for i in kept_sides])
                r.arcs.append((arc, tabs))
            results.append(r)
        out[corner] = results
    return out


def characterise_leakage(kit: Kit, cells: list[Cell], corners: list[Corner], jobs: int = 1,
                         stats: RunStats | None = None) -> dict[Corner, list[CellResult]]:
    """Leakage alone: every cell's leakage deck at every corner, no timing (a Liberty of pins,
    pg_pins, function and per-state leakage, and no timing groups)."""
    funcs = [str(function(c)) for c in cells]          # fails early on a bad network
    names = [c.name for c in cells]
    if len(set(names)) < len(names):
        raise CrellError("two cells share a name: " + ", ".join(sorted({n for n in names if names.count(n) > 1})))
    jobs_ = [Job("leakage", c, corner, models_line(kit, [c])) for corner in corners for c in cells]
    got: dict[tuple, dict] = {}

    def then(job: Job, values) -> list[Job]:
        got[(job.cell.name, job.corner)] = values
        return []

    run_jobs(jobs_, then, jobs, stats if stats is not None else RunStats())
    return {corner: [CellResult(c, f, {st: x.power for st, x in got[(c.name, corner)].items()})
                     for c, f in zip(cells, funcs)] for corner in corners}


def characterise(kit: Kit, cells: list[Cell], corner: Corner, jobs: int = 1,
                 slews=None, loads=None, stats: RunStats | None = None) -> list[CellResult]:
    """Every cell at one corner."""
    return characterise_corners(kit, cells, [corner], jobs, slews, loads, stats)[corner]


def write_cell_libraries(kit: Kit, results: list[CellResult], corner: Corner, out: Path) -> list[Path]:
    """One Liberty per cell: OUT/<cell>__<corner>.lib."""
    header = kit_header(kit.cell_liberty)
    paths = []
    for r in results:
        name = library_name(r.cell.name, corner)
        paths.append(write_library(Path(out) / f"{name}.lib", library(name, header, corner, [r], kit.cell_lef)))
    return paths
