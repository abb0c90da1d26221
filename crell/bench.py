"""The characterisation benchmark: a fixed set of cells at fixed corners, with fresh ngspice
runs, and what it cost.

  python -m crell.bench [-j N] [--keep-cache]

The set is the spine cells and the XOR2 (written by crell.netlist.cases into a temp folder)
at 25 and 125 C.  It prints decks, NLDM points, summed ngspice CPU, wall, CPU ms per NLDM
point and the share of ngspice's time spent in its own analysis.  Speed is a printed figure
here, never a timed test; the target (at most 25 ms CPU per NLDM point) and the measured
figures are in the README, and a target not met is a row in UNMET.md.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from .benches import timing
from .benches.ngspice import RunStats
from .corner import Corner

SET = ("crell_inv", "crell_buf", "crell_nand2", "crell_oai21_t1", "crell_oai21_t2", "crell_xor2")
TEMPS = (25.0, 125.0)
TARGET_MS = 25.0        # CPU per NLDM point, averaged over the set


@dataclass
class Figures:
    cells: int
    corners: int
    jobs: int
    stats: RunStats
    wall: float             # s, the whole characterisation
    nldm_points: int        # written: timing groups x input slews x loads, every corner
    simulated_points: int   # run: (timing group, side state) x input slews x loads, every corner

    @property
    def ms_per_nldm_point(self) -> float:
        return 1e3 * self.stats.cpu / self.nldm_points

    @property
    def ms_per_simulated_point(self) -> float:
        return 1e3 * self.stats.cpu / self.simulated_points

    @property
    def analysis_share(self) -> float:
        """ngspice's own analysis time over its processes' wall time (both ngspice's clocks)."""
        return self.stats.analysis / self.stats.wall if self.stats.wall else 0.0

    def lines(self) -> list[str]:
        s = self.stats
        return [
            f"set: {self.cells} cells x {self.corners} corners, {self.jobs} workers",
            f"decks: {s.decks} run, {s.cached} from the cache",
            f"NLDM points: {self.nldm_points} written (timing groups x slews x loads), "
            f"{self.simulated_points} simulated (x side states)",
            f"ngspice CPU (summed): {s.cpu:.1f} s; wall: {self.wall:.1f} s",
            f"CPU per NLDM point: {self.ms_per_nldm_point:.1f} ms (target {TARGET_MS:g} ms); "
            f"per simulated point: {self.ms_per_simulated_point:.1f} ms",
            f"ngspice analysis share: {self.analysis_share:.0%} of ngspice's process time "
            f"({s.analysis:.1f} s of {s.wall:.1f} s)",
        ]


def characterise_set(kit, cells, temps=TEMPS, jobs: int = 1) -> tuple[dict, Figures]:
    """{temp: (corner, results)} for `cells` at `temps`, and the run's figures."""
    from .char import characterise
    stats = RunStats()
    out = {}
    t0 = time.monotonic()
    for t in temps:
        corner = Corner("tt", 1.8, t)
        out[t] = (corner, characterise(kit, cells, corner, jobs, stats=stats))
    wall = time.monotonic() - t0
    grid = len(timing.SLEWS) * len(timing.LOADS)
    groups = sum(len(timing.arcs(c)) for c in cells)
    sides = sum(len(a.sides) for c in cells for a in timing.arcs(c))
    return out, Figures(len(cells), len(temps), jobs, stats, wall,
                        groups * grid * len(temps), sides * grid * len(temps))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.bench", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice worker processes")
    ap.add_argument("--keep-cache", action="store_true",
                    help="use $CRELL_CACHE as it is (default: a fresh empty cache, so every deck runs)")
    args = ap.parse_args(argv)
    from .char import load_cells
    from .kit import find_kit
    from .netlist.cases import netlist
    with tempfile.TemporaryDirectory(prefix="crell_bench_") as tmp:
        if not args.keep_cache:
            os.environ["CRELL_CACHE"] = str(Path(tmp) / "cache")
        paths = []
        for name in SET:
            p = Path(tmp) / f"{name}.spice"
            p.write_text(netlist(name))
            paths.append(p)
        kit = find_kit()
        _, fig = characterise_set(kit, load_cells(kit, paths), TEMPS, args.jobs)
    print("crell bench: " + ", ".join(SET) + f" at {', '.join(f'{t:g}' for t in TEMPS)} C")
    for line in fig.lines():
        print("  " + line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
