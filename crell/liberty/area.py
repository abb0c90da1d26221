"""A cell's Liberty `area` (um^2: the kit's Liberty states no unit; its own areas are the LEF
SIZE in um^2, nand2_1 1.38 x 2.72 = 3.7536).

- A cell the kit's LEF has a MACRO for (the kit's own cells): W x H of that MACRO's
  `SIZE W BY H ;`, the one number besides the Liberty header Crell takes from the kit.
- Crell's own cells (crell_*: no MACRO): an active-area estimate, each device's W x
  (L + 2 DIFF_LEN) with W = w x m (Device.w), not a layout area.

A LEF that cannot be read, a MACRO without SIZE (or with two), a SIZE that is not two positive
numbers, a MACRO without its END, or a MACRO named twice is an error naming file and line.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from ..cachekey import version
from ..errors import CrellError
from ..netlist.parse import DIFF_LEN, Cell, read_text

_SIZES: dict[tuple, dict[str, tuple[float, float]]] = {}
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SIZE = re.compile(rf"SIZE\s+({_NUM})\s+BY\s+({_NUM})\s*;")


def macro_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    """MACRO name -> (W, H) in um from the LEF's SIZE lines (read once per version of the file)."""
    lef = Path(lef)
    try:
        key = (lef.resolve(), version(lef))
    except OSError as e:
        raise CrellError(f"{lef}: cannot read the kit's LEF ({e.strerror})") from None
    if key not in _SIZES:
        _SIZES[key] = _read(lef, read_text(lef, "LEF"))
    return _SIZES[key]


def _read(lef: Path, text: str) -> dict[str, tuple[float, float]]:
    sizes: dict[str, tuple[float, float]] = {}
    macro, start, size = None, 0, None
    for n, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "MACRO":
            if macro is not None:
                raise CrellError(f"{lef}:{start}: MACRO {macro} has no END before line {n}")
            if len(words) != 2:
                raise CrellError(f"{lef}:{n}: not 'MACRO <name>': {raw.strip()!r}")
            macro, start, size = words[1], n, None
            if macro in sizes:
                raise CrellError(f"{lef}:{n}: MACRO {macro} named twice")
        elif macro is not None and words[0] == "SIZE":
            m = _SIZE.fullmatch(" ".join(words))
            if not m:
                raise CrellError(f"{lef}:{n}: SIZE of MACRO {macro} is not 'SIZE <W> BY <H> ;': {raw.strip()!r}")
            w, h = float(m.group(1)), float(m.group(2))
            if not (w > 0 and h > 0 and math.isfinite(w * h)):
                raise CrellError(f"{lef}:{n}: SIZE of MACRO {macro} is {w:g} BY {h:g}: not a positive area")
            if size is not None:
                raise CrellError(f"{lef}:{n}: MACRO {macro} has a second SIZE")
            size = (w, h)
        elif macro is not None and words == ["END", macro]:
            if size is None:
                raise CrellError(f"{lef}:{start}: MACRO {macro} has no SIZE")
            sizes[macro], macro = size, None
    if macro is not None:
        raise CrellError(f"{lef}:{start}: MACRO {macro} has no END")
    return sizes


def estimate(cell: Cell) -> float:
    """Active-area estimate (um^2): each device's W x (L + 2 DIFF_LEN), W = w x m."""
    return sum(d.w * (d.params["l"] + 2 * DIFF_LEN) for d in cell.devices)


def area(cell: Cell, sizes: dict[str, tuple[float, float]]) -> float:
    """The cell's `area` (um^2): its MACRO's W x H in `sizes` (macro_sizes), else the estimate."""
    if cell.name in sizes:
        w, h = sizes[cell.name]
        return w * h
    return estimate(cell)
