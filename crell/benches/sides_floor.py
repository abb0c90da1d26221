"""The measurement behind the leakage bench's two-sides floor (SIDES_ABS_PER_DEVICE).

    python -m crell.benches.sides_floor [--kit-cell NAME ...] [--netlist FILE ...] [--temp T ...] [-j N]

Runs the leakage bench's own deck (crell.benches.leakage.leakage_deck) of each cell and prints,
per cell and temperature, the device fingers (m counted), the largest supply-minus-ground gap
|p - pg| over its input states (W), that gap per finger, and the state.  The gap is read here
from ngspice's printed currents, before any gate: nothing is refused, so the floor can be
measured where it would refuse.  Default: the kit cells the floor was set on, at 25 and 125 C.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..char import models_line
from ..corner import Corner
from ..errors import CrellError
from ..kit import find_kit
from ..netlist.parse import read_cell
from .leakage import fingers, leakage_deck
from .ngspice import blocks_by, failure, pool_map, printed, run

KIT_CELLS = ("inv_1", "nand2_1", "nand3_1", "nand4_1", "a221oi_1", "nand2_4", "inv_8", "nand3_4", "nand4_4",
             "nor4_4", "inv_16", "clkinv_16", "a2111oi_4", "a41oi_4")


def gaps(out: str, vdd: float, where: str) -> dict[str, float]:
    """{state: |p - pg|, W} from the bench's printed currents; a state with a failure message
    or without its four supply currents is an error naming it."""
    got = {}
    for st, (text, first) in blocks_by(out, "@state ").items():
        bad = failure(text)
        v = printed(text, first)
        need = ("i(vvpwr)", "i(vvpb)", "i(vvgnd)", "i(vvnb)")
        if bad or not all(k in v for k in need):
            raise CrellError(f"{where} state {st}: {bad or 'no supply currents printed'}")
        got[st] = abs(-vdd * (v["i(vvpwr)"] + v["i(vvpb)"]) - vdd * (v["i(vvgnd)"] + v["i(vvnb)"]))
    if not got:
        raise CrellError(f"{where}: no state printed")
    return got


def measure(task) -> tuple[str, float, int, str, float]:
    """Pool job: (cell, temp, fingers, worst state, its gap W)."""
    path, name, temp = task
    kit = find_kit()
    cell = read_cell(path, name, kit.devices())
    corner = Corner("tt", 1.8, temp)
    r = run(leakage_deck(cell, corner, models_line(kit, [cell])), f"{cell.name} sides floor", check=False)
    g = gaps(r.out, corner.vdd, f"{cell.name} at {temp:g} C (deck {r.deck})")
    st = max(g, key=lambda s: (g[s], s))
    return cell.name, temp, fingers(cell), st, g[st]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.benches.sides_floor", description=__doc__.splitlines()[0])
    ap.add_argument("--kit-cell", action="append", help="a kit cell (without the library prefix); repeatable")
    ap.add_argument("--netlist", action="append", type=Path, help="a netlist whose stem names its cell")
    ap.add_argument("--temp", action="append", type=float, help="C (default 25 and 125)")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    kit = find_kit()
    temps = a.temp or [25.0, 125.0]
    cells = [(kit.cell_spice, f"sky130_fd_sc_hd__{n}") for n in (a.kit_cell or ([] if a.netlist else KIT_CELLS))]
    cells += [(p, None) for p in a.netlist or []]
    try:
        rows = pool_map(measure, [(p, n, t) for p, n in cells for t in temps], a.jobs)
    except CrellError as e:
        print(f"{ap.prog}: error: {e}", file=sys.stderr)
        return 1
    print(f"{'cell':36s} {'T':>5s} {'fingers':>7s} {'worst |p-pg| W':>15s} {'per finger W':>13s} state")
    for name, temp, n, st, g in rows:
        print(f"{name:36s} {temp:5g} {n:7d} {g:15.4g} {g / n:13.4g} {st}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
