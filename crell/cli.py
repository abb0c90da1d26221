"""crell: characterise CMOS cells' leakage per input state and NLDM timing into Liberty.

  crell char NETLIST... --temp 25 [--temp 125] --out DIR [-j N] [--cell NAME]
  crell orders NETLIST... --out DIR [--cell NAME]
  crell reorder NETLIST... --temp 25 [--temp 125] --out DIR [-j N] [--state-prob FILE]
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from .errors import CrellError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="crell", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    cells = argparse.ArgumentParser(add_help=False)        # what every command reads
    cells.add_argument("netlists", nargs="+", type=Path, help="SPICE netlists, one .subckt per cell (name = file stem)")
    cells.add_argument("--cell", action="append", help="subckt name to read (default: the file stem); once per netlist")
    runs = argparse.ArgumentParser(add_help=False)         # what every command that runs ngspice takes
    runs.add_argument("--temp", type=float, action="append", help="temperature in C (repeatable; default 25)")
    runs.add_argument("-j", "--jobs", type=int, default=1, help="ngspice worker processes")
    ch = sub.add_parser("char", parents=[cells, runs], help="characterise cells into one Liberty file per cell and corner")
    ch.add_argument("--out", type=Path, required=True, help="output folder")
    od = sub.add_parser("orders", parents=[cells], help="write one netlist per legal stack order of each cell")
    od.add_argument("--out", type=Path, required=True, help="output folder: one <order>.spice per order")
    ro = sub.add_parser("reorder", parents=[cells, runs], help="which stack order to build: every order "
                        "characterised, ranked by leakage, with its delay cost in OpenSTA")
    ro.add_argument("--out", type=Path, required=True, help="output folder: orders/, liberty/, findings.md/.json, plots")
    ro.add_argument("--state-prob", type=Path, help="input-state probabilities: 'PIN P' (P(PIN = 1)) or "
                                                    "'WHEN P' lines (default: every state equally likely)")
    args = ap.parse_args(argv)
    try:
        return {"char": _char, "orders": _orders, "reorder": _reorder}[args.cmd](args)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1


def _read_cells(args, kit) -> list:
    from .char import load_cells
    if args.cell and len(args.cell) != len(args.netlists):
        raise CrellError("--cell must be given once per netlist")
    return load_cells(kit, args.netlists, args.cell)


def _char(args) -> int:
    from .benches.ngspice import RunStats
    from .char import characterise_corners, write_cell_libraries
    from .corner import Corner
    from .kit import find_kit
    kit = find_kit()
    cells = _read_cells(args, kit)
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
    from .kit import find_kit
    from .orders.write import write_orders
    cells = _read_cells(args, find_kit())
    written = write_orders(cells, args.out)
    for o, _ in written:
        print(o.summary())
    print(f"crell: {len(written)} orders of {len(cells)} cells written to {args.out}", file=sys.stderr)
    return 0


def _reorder(args) -> int:
    from .benches.ngspice import RunStats
    from .kit import find_kit
    from .reorder import reorder, write_groups
    from .reports.findings import pct
    from .states.prob import read_state_prob, uniform
    kit = find_kit()
    state_prob = read_state_prob(args.state_prob) if args.state_prob else uniform()
    refs = _read_cells(args, kit)
    for r in refs:                      # every probability is there before any ngspice run
        state_prob.weights(r.inputs, r.name)
    writable(args.out)
    temps, stats, t0 = args.temp or [25.0], RunStats(), time.monotonic()
    groups = write_groups(refs, args.out)
    n = sum(len(g.orders) for g in groups)
    print(f"crell: {n} orders of {len(refs)} cells written to {args.out / 'orders'}", file=sys.stderr)
    found = reorder(kit, groups, temps, args.out, args.jobs, state_prob, stats, Progress(len(temps)))
    for e in found["cells"]:
        for corner, c in e["corners"].items():
            sr = c["saving_vs_reference"]
            print(f"{e['reference']} {corner}: build {c['build']}"
                  + (f" (a tie of {len(c['ties']) + 1} orders)" if c["ties"] else "")
                  + f", saving {pct(sr['fraction'], '')} against the reference, delay cost "
                    f"{pct(c['delay_cost']['mid']['fraction'])} (middle) / "
                    f"{pct(c['delay_cost']['max_load']['fraction'])} (largest load)")
    print(f"crell: findings in {args.out / 'findings.md'}; {stats.decks} ngspice decks run, {stats.cached} from "
          f"the cache, ngspice CPU {stats.cpu:.1f} s, wall {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return 0


def writable(folder: Path) -> None:
    """A one-line error now, not after an hour of ngspice, if the output folder cannot be written."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".crell_probe_{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as e:
        raise CrellError(f"{folder}: cannot write the output folder ({e.strerror})") from None


if __name__ == "__main__":
    sys.exit(main())
