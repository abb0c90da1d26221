"""crell: characterise CMOS cells' leakage per input state and NLDM timing into Liberty.

  crell char NETLIST... --temp 25 [--temp 125] --out DIR [-j N] [--cell NAME]
  crell orders NETLIST... --out DIR [--cell NAME]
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
    od = sub.add_parser("orders", help="write one netlist per legal stack order of each cell")
    od.add_argument("netlists", nargs="+", type=Path, help="SPICE netlists, one .subckt per cell (name = file stem)")
    od.add_argument("--cell", action="append", help="subckt name to read (default: the file stem); once per netlist")
    od.add_argument("--out", type=Path, required=True, help="output folder: one <order>.spice per order")
    args = ap.parse_args(argv)
    try:
        return _char(args) if args.cmd == "char" else _orders(args)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1


def _char(args) -> int:
    from .benches.ngspice import RunStats
    from .char import characterise_corners, load_cells, write_cell_libraries
    from .corner import Corner
    from .kit import find_kit
    kit = find_kit()
    if args.cell and len(args.cell) != len(args.netlists):
        raise CrellError("--cell must be given once per netlist")
    cells = load_cells(kit, args.netlists, args.cell)
    temps, stats, t0 = args.temp or [25.0], RunStats(), time.monotonic()
    corners = [Corner("tt", 1.8, t) for t in temps]
    got = characterise_corners(kit, cells, corners, args.jobs, stats=stats, progress=Progress(len(corners)))
    for corner in corners:
        for p in write_cell_libraries(kit, got[corner], corner, args.out):
            print(p)
    print(f"crell: {len(cells)} cells x {len(temps)} corners: {stats.decks} ngspice decks run, "
          f"{stats.cached} from the cache, ngspice CPU {stats.cpu:.1f} s, wall {time.monotonic() - t0:.1f} s",
          file=sys.stderr)
    return 0


class Progress:
    """'crell: decks 340 of 4981 done, cells 12 of 176 (2 corners)' on stderr: rewritten in
    place on a terminal, else a line at every tenth of the decks."""
    def __init__(self, corners: int):
        self.corners, self.step = corners, 0
        self.tty = sys.stderr.isatty()

    def __call__(self, decks: int, known: int, cells: int, total: int) -> None:
        text = f"crell: decks {decks} of {known} done, cells {cells} of {total} ({self.corners} corners)"
        if self.tty:
            print("\r" + text, end="\n" if decks == known else "", file=sys.stderr, flush=True)
        elif decks * 10 // known > self.step or decks == known:
            self.step = decks * 10 // known
            print(text, file=sys.stderr, flush=True)


def _orders(args) -> int:
    from .char import load_cells
    from .kit import find_kit
    from .orders.write import write_orders
    if args.cell and len(args.cell) != len(args.netlists):
        raise CrellError("--cell must be given once per netlist")
    cells = load_cells(find_kit(), args.netlists, args.cell)
    written = write_orders(cells, args.out)
    for o, _ in written:
        print(o.summary())
    print(f"crell: {len(written)} orders of {len(cells)} cells written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
