"""The characterisation benchmark: a fixed set of cells at fixed corners, with fresh ngspice
runs, and what it cost.

  python -m crell.bench [-j N] [--keep-cache] [--family] [--kit NAME]

The set is the spine cells and the XOR2 (written by crell.netlist.cases into a temp folder)
at 25 and 125 C; with --family, the stack-order family instead: the seven functions'
reference cells in both flavours, every order written by `crell orders` (176 cells).  It
prints decks, NLDM points, summed ngspice CPU, wall, CPU ms per NLDM point, parallel
efficiency (summed ngspice CPU / (wall x workers)) and the share of ngspice's time spent in
its own analysis; then `crell check` on the Liberty written, at the points `crell reorder`
checks (crell.orders.rank.stated_points), and one line of the check's ngspice CPU, the
characterisation's and their ratio (target at most CHECK_RATIO; `--no-check` leaves it out).  Speed is a printed figure here, never a timed test; the targets (at most
25 ms CPU per NLDM point on the set; the family within 15 minutes on 8 cores at an
efficiency of at least 0.8) and the measured figures are in the README, and a target not
met is a row in UNMET.md.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import timing
from .benches.ngspice import RunStats
from .corner import Corner
from .errors import CrellError
from .kit import DEFAULT_KIT, atomic_write

SET = ("crell_inv", "crell_buf", "crell_nand2", "crell_oai21_t1", "crell_oai21_t2", "crell_xor2")
TEMPS = (25.0, 125.0)
TARGET_MS = 25.0        # CPU per NLDM point, averaged over the set
FAMILY_WALL = 15 * 60   # s, the whole family on 8 cores
FAMILY_EFFICIENCY = 0.8
CHECK_RATIO = 0.5       # the check's ngspice CPU over the characterisation's, the same set
YARDSTICK_MS = 17.5     # the spine set's ms per simulated point taken as the host's usual speed (a scale, not a figure)


@dataclass
class Figures:
    cells: int
    corners: int
    jobs: int
    stats: RunStats
    wall: float             # s, the whole characterisation
    nldm_points: int        # written: timing groups x input slews x loads, every corner
    simulated_points: int   # run: every timing deck's points (side states, screens), every corner
    spine: bool = False     # the spine set, whose CPU per NLDM point has a target
    groups: int = 0         # timing groups x corners
    history_groups: int = 0     # of them, those with an edge run after entries
    from_empty: bool = False    # the cache was empty at the start: a deck from it is one this run ran already

    def _per(self, what: str, n: int | float, every: bool = False) -> float:
        """A figure over `n` (points, wall seconds): an error when no deck ran now (or, with
        `every`, when any came from the cache), never a 0 or NaN."""
        s = self.stats
        if not n > 0 or not s.decks > 0 or (every and s.cached):
            raise CrellError(f"crell bench: {s.decks} decks run now and {s.cached} from the cache, "
                             f"so no {what} was measured")
        return n

    @property
    def ms_per_nldm_point(self) -> float:
        """Fresh CPU over every point written: measured only when every deck ran now, or the
        cache was empty at the start (the load axis's second pass repeats some of the run's
        own decks, served from the cache: their CPU is counted once, as it was spent)."""
        return 1e3 * self.stats.cpu / self._per("CPU per NLDM point", self.nldm_points, every=not self.from_empty)

    @property
    def ms_per_simulated_point(self) -> float:
        return 1e3 * self.stats.cpu / self._per("CPU per simulated point", self.simulated_points)

    @property
    def efficiency(self) -> float:
        """Summed ngspice CPU over the wall time the workers had."""
        return self.stats.cpu / (self._per("parallel efficiency", self.wall) * self.jobs)

    def _text(self, name: str, form: str, unit: str = "") -> str:
        """A figure as printed: its value, or 'not measured' and why (decks from the cache)."""
        try:
            return f"{getattr(self, name):{form}}{unit}"
        except CrellError as e:
            return f"not measured ({str(e).removeprefix('crell bench: ')})"

    def lines(self) -> list[str]:
        s = self.stats
        return [
            f"set: {self.cells} cells x {self.corners} corners, {self.jobs} workers",
            f"decks: {s.decks} run, {s.cached} from the cache",
            f"NLDM points: {self.nldm_points} written (timing groups x slews x loads), "
            f"{self.simulated_points} simulated (side states and screens)",
            f"entry histories: {self.history_groups} of {self.groups} timing groups x corners have an edge with "
            f"them; {s.entry_edges} of the {2 * self.simulated_points + s.entry_edges} edges simulated ran after "
            f"an entry (crell.benches.history)",
            f"ngspice CPU (summed): {s.cpu:.1f} s; wall: {self.wall:.1f} s; "
            f"parallel efficiency {self._text('efficiency', '.2f')} (CPU / (wall x {self.jobs} workers))",
            f"CPU per NLDM point: {self._text('ms_per_nldm_point', '.1f', ' ms')}"
            + (f" (target {TARGET_MS:g} ms)" if self.spine else "") + "; "
            f"per simulated point: {self._text('ms_per_simulated_point', '.1f', ' ms')}",
            f"ngspice analysis share: {s.analysis_text()}",
        ]


def characterise_set(kit, cells, temps=TEMPS, jobs: int = 1, progress=None) -> tuple[dict, Figures]:
    """{temp: (corner, results)} for `cells` at `temps` (one pool), and the run's figures."""
    from .char import characterise_corners
    stats = RunStats()
    corners = [Corner("tt", 1.8, t) for t in temps]
    t0 = time.monotonic()
    got = characterise_corners(kit, cells, corners, jobs, stats=stats, progress=progress)
    wall = time.monotonic() - t0
    grid = len(timing.SLEWS) * len(timing.LOADS)
    groups = sum(len(timing.arcs(c)) for c in cells)
    hist = sum(any(h["spread"] is not None for h in tabs["history"].values())
               for c in corners for r in got[c] for _, tabs in r.arcs)
    return ({c.temp: (c, got[c]) for c in corners},
            Figures(len(cells), len(temps), jobs, stats, wall, groups * grid * len(temps), stats.points,
                    {c.name for c in cells} == set(SET), groups * len(temps), hist))


def check_set(kit, got: dict, netlists: list[Path], folder: Path, jobs: int) -> tuple[float, int]:
    """`crell check` (crell.checks.check.check) of every cell of `got` ({temp: (corner,
    results)}) at the points `crell reorder` checks, on the Liberty written into `folder`:
    (the check's summed ngspice CPU, its decks).  Measured only into an empty check cache."""
    from .char import write_cell_libraries
    from .checks.check import check
    from .checks.direct import cpu_seconds
    from .kit import cache_dir
    from .orders.rank import stated_points
    before = cpu_seconds(cache_dir())
    if before[1]:
        raise CrellError(f"crell bench: {before[1]} check decks already in the cache {cache_dir()}, so the "
                         "check's CPU is not measured")
    for corner, results in got.values():
        libs = write_cell_libraries(kit, results, corner, Path(folder) / corner.name)
        rows = check(libs, netlists, kit, list(stated_points().values()), corner.temp, jobs)
        bad = [r for r in rows if not r.ok]
        if bad:
            raise CrellError(f"crell bench: crell check at {corner.name}: {len(bad)} of {len(rows)} entries missed, "
                             f"the first: {bad[0].line()}")
    return cpu_seconds(cache_dir())


def ratio_line(check_cpu: float, check_decks: int, char: RunStats, from_empty: bool) -> str:
    """The check's CPU over the characterisation's: an error, never a 0 or NaN, when either
    ran no deck now, or the characterisation took decks from a cache that was not empty when
    it started (from an empty one, a deck from the cache is one this run ran already: the
    load axis's second pass repeats some)."""
    char_cpu = char.cpu
    if not (check_decks > 0 and char.decks > 0 and char_cpu > 0 and (from_empty or not char.cached)):
        raise CrellError(f"crell bench: {check_decks} check decks run, the characterisation {char.decks} decks "
                         f"run now and {char.cached} from a cache not empty at the start: no ratio measured")
    return (f"check/characterisation ngspice CPU: check {check_cpu:.1f} s ({check_decks} decks), "
            f"characterisation {char_cpu:.1f} s, ratio {check_cpu / char_cpu:.2f} (target at most {CHECK_RATIO:g})")


def family_netlists(folder: Path, kit) -> list[Path]:
    """Every order of the family's reference cells, written as `crell orders` writes them."""
    from .char import load_cells
    from .netlist.cases import FAMILY, netlist
    from .orders.write import write_orders
    refs = []
    for name in FAMILY:
        p = Path(folder) / "refs" / f"{name}.spice"
        atomic_write(p, netlist(name))
        refs.append(p)
    return [p for _, p in write_orders(load_cells(kit, refs), Path(folder) / "orders")]


def every_side(kit, cells, got: dict, jobs: int) -> list[str]:
    """The screened groups of `got` ({temp: (corner, results)}) against every side state run
    on the whole grid: the worst relative difference of any table or pin capacitance."""
    from .char import characterise_corners
    corners = [corner for corner, _ in got.values()]
    screened = [c for c in cells if any(len(a.sides) > 2 for a in timing.arcs(c))]
    full = characterise_corners(kit, screened, corners, jobs, screen_above=10 ** 6)
    worst, where, groups, chosen, sides = 0.0, "", 0, 0, 0
    for corner, results in got.values():
        by_name = {r.cell.name: r for r in results}
        for rf in full[corner]:
            for (arc, ts), (_, tf) in zip(by_name[rf.cell.name].arcs, rf.arcs):
                if not ts["screened"]:
                    continue
                groups, chosen, sides = groups + 1, chosen + len(ts["sides"]), sides + len(arc.sides)
                for k in timing.TABLES + ("rise_capacitance", "fall_capacitance"):
                    d = float(np.max(np.abs(np.asarray(ts[k]) - tf[k]) / np.abs(tf[k])))
                    if d > worst:
                        worst, where = d, f"{rf.cell.name} {arc.pin} {k} {corner.name}"
    return [f"screening against every side state on the whole grid: {groups} screened groups, "
            f"{chosen} of {sides} side states run on the whole grid; worst difference {worst:.3%} ({where})"]


def _yardstick(kit, cells, jobs: int, cache: Path) -> float:
    """ms of ngspice CPU per simulated point of the spine set, run fresh into its own cache."""
    old = os.environ.get("CRELL_CACHE")
    os.environ["CRELL_CACHE"] = str(cache)
    try:
        _, fig = characterise_set(kit, cells, TEMPS, jobs)
    finally:
        if old is None:
            os.environ.pop("CRELL_CACHE")
        else:
            os.environ["CRELL_CACHE"] = old
    return fig.ms_per_simulated_point


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.bench", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice worker processes")
    ap.add_argument("--keep-cache", action="store_true",
                    help="use $CRELL_CACHE as it is (default: a fresh empty cache, so every deck runs)")
    ap.add_argument("--family", action="store_true",
                    help="the stack-order family (176 cells) instead of the spine set")
    ap.add_argument("--every-side", metavar="PREFIX", action="append",
                    help="then run every side state of the screened groups of the cells named PREFIX* on "
                         "the whole grid and print the screen's worst difference (repeatable)")
    ap.add_argument("--no-check", action="store_true", help="leave out crell check and its CPU ratio")
    ap.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    args = ap.parse_args(argv)
    from .char import load_cells
    from .kit import NoKit, find_kit
    from .netlist.cases import FUNCTIONS, netlist
    try:
        kit = find_kit(args.kit)
    except NoKit as e:
        ap.exit(1, f"{ap.prog}: error: {e}\n")
    from .progress import Progress
    with tempfile.TemporaryDirectory(prefix="crell_bench_") as tmp:
        if not args.keep_cache:
            os.environ["CRELL_CACHE"] = str(Path(tmp) / "cache")
        spine = []
        for name in SET:
            p = Path(tmp) / f"{name}.spice"
            atomic_write(p, netlist(name))
            spine.append(p)
        yardstick = []
        if args.family:
            # the host's speed drifts: the spine set, fresh, just before and just after is the yardstick
            yardstick.append(_yardstick(kit, load_cells(kit, spine), args.jobs, Path(tmp) / "y1"))
            paths = family_netlists(Path(tmp), kit)
            what = f"the family ({len(paths)} orders of {len(FUNCTIONS)} functions x 2 flavours)"
        else:
            paths, what = spine, ", ".join(SET)
        cells = load_cells(kit, paths)
        got, fig = characterise_set(kit, cells, TEMPS, args.jobs, Progress())
        fig.from_empty = not args.keep_cache
        if args.family:
            yardstick.append(_yardstick(kit, load_cells(kit, spine), args.jobs, Path(tmp) / "y2"))
        checked = [c for c in cells if any(c.name.startswith(p) for p in args.every_side or [])]
        extra = every_side(kit, checked, got, args.jobs) if checked else []
        if not args.no_check:
            try:
                cpu, decks = check_set(kit, got, paths, Path(tmp) / "liberty", args.jobs)
                extra.append(ratio_line(cpu, decks, fig.stats, not args.keep_cache))
            except CrellError as e:
                print(f"{ap.prog}: error: {e}", file=sys.stderr)
                return 1
    print(f"crell bench: {what} at {', '.join(f'{t:g}' for t in TEMPS)} C")
    for line in fig.lines() + extra:
        print("  " + line)
    if args.family:
        print(f"  targets: wall at most {FAMILY_WALL / 60:g} min on 8 cores ({fig.wall / 60:.1f} min on {args.jobs} "
              f"workers), efficiency at least {FAMILY_EFFICIENCY} ({fig.efficiency:.2f})")
        print(f"  yardstick: the spine set, fresh, on {args.jobs} workers just before and after: "
              f"{yardstick[0]:.1f} and {yardstick[1]:.1f} ms ngspice CPU per simulated point "
              f"(taken as {YARDSTICK_MS:g} ms at the host's usual speed, not a measured figure); the family's wall at "
              f"that speed: "
              f"{fig.wall * YARDSTICK_MS / (sum(yardstick) / 2) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
