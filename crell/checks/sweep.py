"""Review: the max_capacitance check at every input slew of the grid, against the slews the
written transition tables show to be worst (what `crell check` runs).

    python -m crell.checks.sweep LIB... --netlist NETLIST... [-j N] [--kit NAME]

For each cell: direct runs (crell.checks.direct: every sensitised pin, side state, edge and
history; the kit's FET model files, crell.checks.models) at the written max_capacitance and
every index_1 slew.
Printed per cell and in all: the worst output transition over the whole grid against the
worst at the slews `crell check` picks, and where each was found.  A pick that misses the
grid's worst by more than the check's own bound (5 % or 2 ps) is printed as MISS and the
command exits 1.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..errors import CrellError
from ..kit import DEFAULT_KIT, find_kit
from . import direct, models
from .check import DELAY_ABS, DELAY_REL, maxcap_points, measure_all, merged, plan


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.checks.sweep", description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="+", type=Path)
    ap.add_argument("--netlist", nargs="+", type=Path, required=True)
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME")
    args = ap.parse_args(argv)
    try:
        kit = find_kit(args.kit)
        devices = models.deck_devices(direct.subckt_text(net, c.name)
                                      for _, c, net, _ in direct.lib_cells(args.libs, args.netlist))
        jobs = plan(args.libs, args.netlist, lambda process: models.fet_models(kit.full_lib, process, devices),
                    points=0)
        picked = {}
        for j in jobs:
            picked[(j.lib.path, j.cell.name)] = {p.slew for p in maxcap_points(j.cell)}
            tab = j.cell.timing[0].tables["rise_transition"]
            j.maxcap = [direct.Point(float(s), j.cell.max_capacitance) for s in tab.slews]
        got = measure_all(jobs, args.jobs)
    except CrellError as e:
        print(f"{ap.prog}: error: {e}", file=sys.stderr)
        return 1
    cells = merged(jobs, got)
    if not cells:
        print(f"{ap.prog}: error: no cell with max_capacitance to sweep in {' '.join(map(str, args.libs))}",
              file=sys.stderr)
        return 1
    worst_gap, bad = 0.0, 0
    for j, m in cells:
        edges = m.maxcap
        chosen = [e for e in edges if e.point.slew in picked[(j.lib.path, j.cell.name)]]
        if not edges or not chosen:
            print(f"{ap.prog}: error: {j.lib.path} {j.cell.name}: no edge measured at "
                  f"{'any grid slew' if not edges else 'the picked slews'}", file=sys.stderr)
            return 1
        top = max(edges, key=lambda e: e.transition)
        pick = max(chosen, key=lambda e: e.transition)
        gap = top.transition - pick.transition
        miss = gap > max(DELAY_REL * top.transition, DELAY_ABS)
        bad += miss
        worst_gap = max(worst_gap, gap / top.transition)
        print(f"{'MISS' if miss else 'ok  '} {j.lib.path.name} {j.cell.name}: max_capacitance "
              f"{j.cell.max_capacitance * 1e12:.5g} pF; worst transition over {len(j.maxcap)} slews "
              f"{top.transition * 1e12:.2f} ps ({top.inst.label}, slew {top.point.slew * 1e9:.4g} ns); at the picked "
              f"slews {pick.transition * 1e12:.2f} ps ({pick.inst.label}, slew {pick.point.slew * 1e9:.4g} ns)")
    print(f"FIGURE max_capacitance sweep: {len(cells)} cells, every grid slew against the picked: largest shortfall "
          f"{worst_gap:.3%}; {bad} past 5 % or 2 ps")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
