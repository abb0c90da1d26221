"""Progress of a long run, on stderr (never into a file Crell writes).

The characterisation line: decks done of a total that never moves (each screened group's
second deck is counted from the start: a screen always yields exactly one), the share of
the ngspice work done (decks' costs differ a hundredfold, so a share of the decks would
stall for minutes and then leap), cells done (a cell is done when its last deck at every
corner is), the time since the start and an estimate of the time left, from the work still
to run at the rate the run has done it so far (a screened group's second deck is estimated
at one side state until the screen has chosen its side states), once 1 % of the work has
run (the first deck to finish alone gave the family 8 hours).  The percent and the estimate
count the same work (Tally.work of Tally.work_total).  After the characterisation, one line
per step with the step's time and the time since the start (`Steps`).
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass


KNOWN = 0.01       # the time left is estimated once this share of the work has been run


@dataclass
class Tally:
    """What a characterisation has done: decks, cells, and ngspice work in cost units
    (devices x points x side states, crell.char.Job.cost)."""
    total: int                  # decks in all, known from the start
    cells_total: int
    corners: int
    work_total: float           # every deck's cost (a screen's second deck estimated)
    decks: int = 0
    cells: int = 0
    work: float = 0.0           # cost of the decks done
    fresh: float = 0.0          # cost of the decks run now (not served from the cache)
    stage: str = ""             # a later pass's name (its line is its own: counts start again)


def clock(seconds: float) -> str:
    s = int(round(seconds))
    return f"{s // 3600}:{s // 60 % 60:02d}:{s % 60:02d}" if s >= 3600 else f"{s // 60}:{s % 60:02d}"


class Progress:
    """'crell: decks 340 of 2566 done (13 % of the work), cells 12 of 176 (2 corners), 2:05 elapsed,
    about 13:40 left' on stderr, the percent being of the ngspice work (not of the decks): rewritten in place
    on a terminal, else a line at every 1 % of the work and at the end."""
    STEPS = 100

    def __init__(self, stream=None):
        self.stream = stream or sys.stderr
        self.t0 = time.monotonic()
        self.step = -1          # the last step printed (not a terminal)
        self.most = 0           # the most work shown, in steps
        self.tty = self.stream.isatty()
        self.stage = ""

    def steps(self, t: Tally) -> int:
        """The work done, in steps of 1 / STEPS of the work: STEPS when every deck is done,
        below it until then.  Never less than before: a screen that chooses more side states
        than its estimate raises the work total, and the share then holds until the work
        done catches up."""
        if t.decks >= t.total:
            return self.STEPS
        now = min(int(self.STEPS * t.work / t.work_total) if t.work_total > 0 else 0, self.STEPS - 1)
        self.most = max(self.most, now)
        return self.most

    def line(self, t: Tally) -> str:
        elapsed = time.monotonic() - self.t0
        text = (f"crell: {t.stage + ': ' if t.stage else ''}decks {t.decks} of {t.total} done ({100 * self.steps(t) // self.STEPS} % of the work), "
                f"cells {t.cells} "
                f"of {t.cells_total} ({t.corners} corner{'s' if t.corners != 1 else ''}), {clock(elapsed)} elapsed")
        if t.decks == t.total:
            return text
        if t.fresh >= KNOWN * t.work_total:
            return text + f", about {clock(elapsed * max(t.work_total - t.work, 0.0) / t.fresh)} left"
        return text + ", time left not known yet"

    def __call__(self, t: Tally) -> None:
        if t.stage != self.stage:       # a later pass: its own totals, shares and clock
            self.stage, self.most, self.step, self.t0 = t.stage, 0, -1, time.monotonic()
        text = self.line(t)
        if self.tty:
            print("\r\033[K" + text, end="\n" if t.decks == t.total else "", file=self.stream, flush=True)
        elif self.steps(t) > self.step or t.decks == t.total:
            self.step = self.steps(t)
            print(text, file=self.stream, flush=True)


class Steps:
    """'crell: <what>, 12.3 s (0:45 since the start)': one line per step, on stderr."""

    def __init__(self, stream=None):
        self.stream = stream or sys.stderr
        self.t0 = self.last = time.monotonic()

    def __call__(self, text: str) -> None:
        now = time.monotonic()
        print(f"crell: {text}, {now - self.last:.1f} s ({clock(now - self.t0)} since the start)",
              file=self.stream, flush=True)
        self.last = now
