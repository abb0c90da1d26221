"""A characterisation corner: process, supply and temperature, named as the kit names its libraries."""
from __future__ import annotations

from dataclasses import dataclass

# The temperatures Crell takes (C), refused outside before any run.  The kit states no range
# for its device models (libs.tech); its own cell Liberty is characterised from -40 C (the
# _n40C_ corners) to 100 C.  Crell's hot corner is the statement of work's 125 C, so the
# range is the kit's coldest corner to 125 C.
TEMP_RANGE = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        t = int(round(self.temp))
        ts = f"n{-t:02d}" if t < 0 else f"{t:03d}"
        v = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{ts}C_{v}"
