"""The max_capacitance check's fixed step against the delay check's, on written Liberty.

    python -m crell.checks.max_capacitance_step OUT -j N [--temp 25 --temp 125] [--kit NAME]

OUT is a `crell reorder` output folder (OUT/orders, OUT/liberty) holding the family's
sample (crell.netlist.cases.family_sample: every function and flavour's reference order
and one other), e.g. the README's first command's out/family.  For each sample cell and
temperature, the max_capacitance check's direct runs (every input slew at the written
max_capacitance, every group, side state and edge; FULL library) are run with the
"max_capacitance" step and with the "check" step (crell.benches.timing.ACCURACY), each into
a cache of its own under OUT/max_capacitance_step; printed: the transitions compared, their
largest relative difference, and each step's ngspice CPU.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from ..char import load_cells
from ..corner import Corner
from ..kit import DEFAULT_KIT, NoKit, find_kit
from ..liberty.header import kit_header, thresholds
from ..netlist.cases import family_sample
from .timing import _per_cell, max_capacitance_tasks


def _children_cpu() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m crell.checks.max_capacitance_step", description=__doc__.splitlines()[0])
    ap.add_argument("out", type=Path, help="a crell reorder output folder holding the family sample")
    ap.add_argument("--temp", type=float, action="append", help="temperature in C (repeatable; default 25 and 125)")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--kit", default=DEFAULT_KIT, metavar="NAME",
                    help=f"process kit, by its folder under $PDK_ROOT (default {DEFAULT_KIT})")
    args = ap.parse_args(argv)
    try:
        kit = find_kit(args.kit)
    except NoKit as e:
        ap.exit(1, f"{ap.prog}: error: {e}\n")
    th = thresholds(kit_header(kit.cell_liberty))
    names = family_sample(Path(__file__).resolve().parents[2] / "tests" / "cases" / "orders")
    cells = {c.name: c for c in load_cells(kit, [args.out / "orders" / f"{n}.spice" for n in names])}
    got, cpu = {}, {}
    for step in ("check", "max_capacitance"):
        os.environ["CRELL_CACHE"] = str((args.out / "max_capacitance_step" / step).resolve())
        vals, cpu0 = [], _children_cpu()
        for t in args.temp or [25.0, 125.0]:
            corner = Corner("tt", 1.8, t)
            libs = [args.out / "liberty" / f"{n}__{corner.name}.lib" for n in cells]
            tasks = [t for *_, ts in max_capacitance_tasks(cells, libs) for t in ts]
            for _, pts in _per_cell(tasks, corner, th, kit.full_lib_line(), args.jobs, step):
                vals += [v for p in pts for v in (p.rise_transition, p.fall_transition)]
        cpu[step] = _children_cpu() - cpu0         # the pool's workers are joined: their ngspice counted
        got[step] = np.array(vals)
    d = np.abs(got["max_capacitance"] - got["check"]) / got["check"]
    print(f"{len(cells)} cells at {', '.join(f'{t:g}' for t in args.temp or [25.0, 125.0])} C: {d.size} transitions "
          f"({got['check'].min() * 1e12:.0f}-{got['check'].max() * 1e12:.0f} ps); the 'max_capacitance' step against "
          f"the 'check' step: largest difference {d.max():.2e} relative; ngspice CPU {cpu['max_capacitance']:.0f} s "
          f"against {cpu['check']:.0f} s ({cpu['max_capacitance'] / cpu['check']:.0%})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
