"""A characterisation corner: process, supply and temperature, named as the kit names its libraries."""
from __future__ import annotations

from dataclasses import dataclass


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
