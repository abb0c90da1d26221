"""crell: characterise CMOS cells' leakage per input state and NLDM timing into Liberty.

  crell char NETLIST... --temp 25 [--temp 125] --out DIR [-j N] [--cell NAME]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .errors import CrellError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="crell", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    ch = sub.add_parser("char", help="characterise cells into one Liberty file per cell and corner")
    ch.add_argument("netlists", nargs="+", type=Path, help="SPICE netlists, one .subckt per cell (name = file stem)")
    ch.add_argument("--cell", action="append", help="subckt name to read (default: the file stem); once per netlist")
    ch.add_argument("--temp", type=float, action="append", help="temperature in C (repeatable; default 25)")
    ch.add_argument("--out", type=Path, required=True, help="output folder")
    ch.add_argument("-j", "--jobs", type=int, default=1, help="ngspice worker processes")
    args = ap.parse_args(argv)
    try:
        return _char(args)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1


def _char(args) -> int:
    from .benches.ngspice import RunStats
    from .char import characterise, load_cells, write_cell_libraries
    from .corner import Corner
    from .kit import find_kit
    kit = find_kit()
    if args.cell and len(args.cell) != len(args.netlists):
        raise CrellError("--cell must be given once per netlist")
    cells = load_cells(kit, args.netlists, args.cell)
    temps, stats, t0 = args.temp or [25.0], RunStats(), time.monotonic()
    for t in temps:
        corner = Corner("tt", 1.8, t)
        for p in write_cell_libraries(kit, characterise(kit, cells, corner, args.jobs, stats=stats), corner, args.out):
            print(p)
    print(f"crell: {len(cells)} cells x {len(temps)} corners: {stats.decks} ngspice decks run, "
          f"{stats.cached} from the cache, ngspice CPU {stats.cpu:.1f} s, wall {time.monotonic() - t0:.1f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
