"""Read Crell's Liberty back with liberty-parser (the checks read what was written, not memory).

A file read once is kept, parsed, beside the deck cache (keyed by the file's bytes and by
every Crell source this reader reaches, crell.cachekey), so a second `crell reorder` with
nothing changed does not parse its 352 libraries again (13 s of liberty-parser on the
family)."""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from ..cachekey import code_key
from ..errors import CrellError
from ..kit import cache_dir, keep, kept
from .header import units


@dataclass
class LibCell:
    name: str
    function: str
    output: str
    cell_leakage_power: float                            # library units
    leakage: list[tuple[str, float]]                     # (when, value) in file order, library units
    # (related_pin, timing_sense) -> table -> (index_1, index_2, values)
    timing: dict[tuple[str, str], dict[str, tuple]] = field(default_factory=dict)
    capacitance: dict[str, float] = field(default_factory=dict)
    pins: dict[str, Group] = field(default_factory=dict)    # every pin group by name

    def pin_timing(self, pin: str) -> dict[str, dict[str, tuple]]:
        """timing_sense -> tables of the groups whose related_pin is `pin`."""
        return {sense: t for (p, sense), t in self.timing.items() if p == pin}


@dataclass
class Library:
    path: Path
    name: str
    group: Group
    units: dict[str, float]
    cells: dict[str, LibCell]


def _s(v) -> str:
    return str(v).strip('"')


def _floats(v) -> list[float]:
    parts = v if isinstance(v, list) else [v]
    return [float(x) for p in parts for x in _s(p).replace("\\", "").split(",") if x.strip()]


def read_library(path: Path) -> Library:
    """The library in `path`, parsed once per file version (path, size, mtime): several
    checks read the same files; treat the result as read-only."""
    path = Path(path)
    st = path.stat() if path.exists() else None
    return _read(path, st and (st.st_size, st.st_mtime_ns))


@lru_cache(maxsize=1024)
def _read(path: Path, version) -> Library:
    try:
        text = path.read_text()
    except OSError as e:
        raise CrellError(f"{path}: cannot read Liberty: {e.strerror}") from None
    key = hashlib.sha256(f"{code_key(__name__)}\0{text}".encode()).hexdigest()[:24]
    where = cache_dir() / "liberty" / f"{key}.pickle"
    got = kept(where)
    if got is not None:
        got.path = path
        return got
    got = _parse(path, text)
    keep(where, got)
    return got


def _parse(path: Path, text: str) -> Library:
    try:
        lib = parse_liberty(text)
    except Exception as e:
        raise CrellError(f"{path}: cannot parse Liberty: {e}") from None
    cells = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        outs = [p for p in c.get_groups("pin") if _s(p["direction"]) == "output"]
        if len(outs) != 1:
            raise CrellError(f"{path}: cell {name} has {len(outs)} output pins")
        out = outs[0]
        lc = LibCell(name, _s(out["function"]), _s(out.args[0]), float(c["cell_leakage_power"]),
                     [(_s(g["when"]), float(g["value"])) for g in c.get_groups("leakage_power")])
        for p in c.get_groups("pin"):
            lc.pins[_s(p.args[0])] = p
            if _s(p["direction"]) == "input" and p["capacitance"] is not None:
                lc.capacitance[_s(p.args[0])] = float(p["capacitance"])
        for t in out.get_groups("timing"):
            tabs = {}
            for g in t.groups:
                tabs[g.group_name] = (np.array(_floats(g["index_1"])), np.array(_floats(g["index_2"])),
                                      np.array([_floats(r) for r in g.get_attributes("values")[0]]
                                               if isinstance(g["values"], list) else [_floats(g["values"])]))
            key = (_s(t["related_pin"]), _s(t["timing_sense"]))
            if key in lc.timing:
                raise CrellError(f"{path}: cell {name}: two timing groups for related_pin {key[0]} {key[1]}")
            lc.timing[key] = tabs
        cells[name] = lc
    return Library(path, _s(lib.args[0]), lib, units(lib), cells)
