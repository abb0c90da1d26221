"""How far Crell's diffusion areas, and the CDL's stress distances, move one kit cell's leakage and timing.

    python -m crell.benches.diffusion [-j N] [--cell NAME]

Crell fills each device's missing ad/as/pd/ps from its width (crell.netlist.parse.diffusion:
ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um)); a device line that gives them keeps them.
Stress distances (sa, sb, sd) it passes to the device as the line gives them, and writes none
where the line has none.  Two comparisons, each of two characterisations (crell.char,
tt 25 C; the first on the default grid, the second on the first's slews and loads):

- areas: the cell from the kit's SPICE netlist (which gives no areas and no stress
  distances) as Crell reads it, against a copy with ad=0 as=0 pd=0 ps=0 on every device: what
  ngspice runs from the kit's netlist as shipped.  Every FET subcircuit of the kit's
  models_fet.spice declares `ad = 0 as = 0 pd = 0 ps = 0` and `sa = 0 sb = 0 sd = 0` in its
  .param line and hands them to its M line, so a missing area and an area of 0 are the same
  device.  Its model cards set junction saturation currents per area and per perimeter (nfet_01v8:
  jss = 2.75e-3, jsws = 6e-10; pfet_01v8_hvt: jss = 2.17e-5, jsws = 8.2e-10) with geomod = 0,
  permod = 1, and nothing of their own for a zero area: what a zero area gives is BSIM4's.
- stress (where the CDL gives stress distances): the cell from the kit's CDL as Crell reads it
  (its sa/sb/sd), against a copy without them, as the kit's SPICE netlist gives none: the
  device subcircuits then pass sa = sb = sd = 0, and BSIM4 applies its stress (LOD) terms
  (the cards' saref, sbref, ku0, kvth0) only where sa > 0 and sb > 0.

Printed per comparison: per input state the leakage ratio (copy / as read), and per timing
group and table the median and the largest relative change over the grid (copy against as
read), the pin capacitances' change.  The copies are written to a temp folder, removed after.
"""
from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from ..char import characterise_corners, load_cells
from ..corner import Corner
from ..errors import CrellError
from ..kit import Kit, atomic_write, find_kit
from ..liberty.write import CellResult
from ..netlist.parse import Cell
from .timing import TABLES, side_text

AREAS = ("ad", "as", "pd", "ps")
STRESS = ("sa", "sb", "sd")
CORNER = Corner("tt", 1.8, 25.0)
CAPS = ("rise_capacitance", "fall_capacitance")


def cdl_path(kit: Kit) -> Path:
    return kit.root / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"


def copy_text(cell: Cell, what: str, give: dict[str, float] | None = None, drop: tuple[str, ...] = ()) -> str:
    """`cell`'s .subckt, every device as read with the parameters `give` set and `drop` left out."""
    lines = [f"* crell.benches.diffusion: {cell.name} from {cell.path}:{cell.line}, {what}",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for d in cell.devices:
        p = {k: v for k, v in d.params.items() if k not in drop}
        p.update(give or {})
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} " + " ".join(f"{k}={v!r}" for k, v in p.items()))
    return "\n".join(lines + [f".ends {cell.name}", ""])


def zero_areas(cell: Cell, folder: Path) -> Path:
    """A copy of `cell` with ad=0 as=0 pd=0 ps=0 on every device, in `folder`."""
    path = Path(folder) / f"{cell.name}.zero_areas.spice"
    atomic_write(path, copy_text(cell, "ad=0 as=0 pd=0 ps=0 on every device", dict.fromkeys(AREAS, 0.0)))
    return path


def no_stress(cell: Cell, folder: Path) -> Path:
    """A copy of `cell` without sa/sb/sd, in `folder`."""
    path = Path(folder) / f"{cell.name}.no_stress.spice"
    atomic_write(path, copy_text(cell, "sa/sb/sd left out", drop=STRESS))
    return path


def change(base, other, where: str) -> tuple[float, float, int]:
    """(median, largest by magnitude (signed), its flat index) of (other - base) / |base|
    over two equal-shaped arrays; a base of 0 or a value that is not finite is an error."""
    b, o = np.asarray(base, float).ravel(), np.asarray(other, float).ravel()
    if b.shape != o.shape or not b.size:
        raise CrellError(f"{where}: {b.size} values against {o.size}")
    if not (np.all(np.isfinite(b)) and np.all(np.isfinite(o)) and np.all(b != 0)):
        raise CrellError(f"{where}: a value that is zero or not finite, no relative change")
    rel = (o - b) / np.abs(b)
    k = int(np.argmax(np.abs(rel)))
    return float(np.median(rel)), float(rel[k]), k


def compare(base: CellResult, other: CellResult, what: str) -> list[str]:
    """The printed lines of one comparison (`other` against `base`); states, groups or grids
    that differ are an error naming the cell."""
    where = f"{base.cell.name} ({what})"
    if set(base.leakage) != set(other.leakage):
        raise CrellError(f"{where}: input states differ: {sorted(base.leakage)} against {sorted(other.leakage)}")
    if (base.slews, base.loads) != (other.slews, other.loads):
        raise CrellError(f"{where}: the two runs' grids differ")
    out = [f"== {what}", f"grid: {len(base.slews)} input slews {base.slews[0] * 1e9:.4g}-{base.slews[-1] * 1e9:.4g} ns "
                         f"x {len(base.loads)} loads {', '.join(f'{c * 1e12:.4g}' for c in base.loads)} pF",
           f"{'state':8s} {'as read W':>11s} {'copy W':>11s} {'ratio':>8s}"]
    for st in sorted(base.leakage):
        a, b = base.leakage[st], other.leakage[st]
        if not (a > 0 and b > 0):
            raise CrellError(f"{where} state {st}: leakage {a:g} W against {b:g} W, no ratio")
        out.append(f"{st:8s} {a:11.4g} {b:11.4g} {b / a:8.4f}")
    groups = {(a.pin, a.sense): t for a, t in other.arcs}
    if set(groups) != {(a.pin, a.sense) for a, _ in base.arcs}:
        raise CrellError(f"{where}: timing groups differ")
    n_loads = len(base.loads)
    out.append(f"{'group':22s} {'table':16s} {'median':>9s} {'largest':>9s} at (slew ns, load pF): as read -> copy")
    for arc, t in base.arcs:
        u = groups[(arc.pin, arc.sense)]
        name = f"{arc.pin} {arc.sense}"
        for table in TABLES:
            med, big, k = change(t[table], u[table], f"{where} {name} {table}")
            at = (f"({base.slews[k // n_loads] * 1e9:.4g}, {base.loads[k % n_loads] * 1e12:.4g}): "
                  f"{np.ravel(t[table])[k] * 1e12:.4g} -> {np.ravel(u[table])[k] * 1e12:.4g} ps")
            out.append(f"{name:22s} {table:16s} {med * 100:8.3f}% {big * 100:8.3f}% {at}")
        for cap in CAPS:
            _, big, _ = change([t[cap]], [u[cap]], f"{where} {name} {cap}")
            out.append(f"{name:22s} {cap:16s} {big * 100:8.3f}% {'':9s} (pin capacitance, "
                       f"{t[cap] * 1e15:.4g} fF as read; sides {', '.join(side_text(s) for s in t['sides'])})")
    return out


def run(kit: Kit, path: Path, name: str, make, what: str, jobs: int, folder: Path) -> list[str]:
    """The cell as Crell reads it, then the copy `make(cell, folder)` on its grid: the lines."""
    cell = load_cells(kit, [path], [name])[0]
    base = characterise_corners(kit, [cell], [CORNER], jobs)[CORNER][0]
    copy = load_cells(kit, [make(cell, folder)], [name])[0]
    other = characterise_corners(kit, [copy], [CORNER], jobs, slews=base.slews, loads=base.loads)[CORNER][0]
    return [f"{what}: {path} (line {cell.line})"] + compare(base, other, what)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.benches.diffusion", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="sky130_fd_sc_hd__nand2_1", help="a cell of the kit's SPICE netlist (and CDL)")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        kit = find_kit()
        with tempfile.TemporaryDirectory(prefix="crell_diffusion_") as tmp:
            lines = run(kit, kit.cell_spice, a.cell, zero_areas,
                        "areas: ad=as=pd=ps=0 (as shipped) against from width (Crell)", a.jobs, Path(tmp))
            cdl = load_cells(kit, [cdl_path(kit)], [a.cell])[0]
            if any(k in d.params for d in cdl.devices for k in STRESS):
                lines += [""] + run(kit, cdl_path(kit), a.cell, no_stress,
                                    "stress: no sa/sb/sd against the CDL's (areas from width in both)", a.jobs,
                                    Path(tmp))
            else:
                lines += ["", f"stress: {cdl_path(kit)} gives {a.cell} no sa/sb/sd; no comparison"]
    except CrellError as e:
        print(f"{ap.prog}: error: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
