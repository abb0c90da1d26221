"""Input-state probabilities for ranking stack orders (`crell reorder --state-prob FILE`).

A cell's standby leakage is the mean of its per-state leakage weighted by how often each
state occurs ('Transistor and pin reordering', Sec. 2.2: leakage depends on the state; Sec. 5 ranks with state
probabilities).  Without a file every state is equally likely, as Liberty's
`cell_leakage_power` assumes.

The file, one entry a line (`#` starts a comment):

    A 0.9                 the probability that input A is 1 (inputs independent)
    !A&B&C 0.25           the probability of one full input state, as a Liberty `when` string

A cell uses the state lines over exactly its inputs if there are any (they must cover
every state with probabilities summing to 1); otherwise the input lines, one for each of
its inputs.  An error names the file and line, or the cell and what is missing.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CrellError
from .states import all_states, parse_when

SUM_TOL = 1e-6      # state probabilities must sum to 1 within this


@dataclass
class StateProb:
    path: Path | None = None
    inputs: dict[str, float] = field(default_factory=dict)              # pin -> P(pin = 1)
    states: dict[frozenset, dict[str, float]] = field(default_factory=dict)   # pin set -> when -> P
    lines: dict[tuple, int] = field(default_factory=dict)               # what -> line, for errors

    def weights(self, inputs: list[str], cell: str) -> dict[str, float]:
        """{state bits in `inputs` order: probability} for a cell with these inputs."""
        states = all_states(inputs)
        if self.path is None:
            return {st: 1.0 / len(states) for st in states}
        given = self.states.get(frozenset(inputs))
        if given is not None:
            w = {st: 0.0 for st in states}
            for text, p in given.items():
                w[parse_when(inputs, text)] = p
            total = sum(w.values())
            if abs(total - 1.0) > SUM_TOL:
                first = min(self.lines[("state", text)] for text in given)
                raise CrellError(f"{self.path}:{first}: the state probabilities of {cell} "
                                 f"({' '.join(inputs)}) sum to {total:.6g}, not 1")
            return w
        missing = [p for p in inputs if p not in self.inputs]
        if missing:
            raise CrellError(f"{self.path}: no probability for input(s) {' '.join(missing)} of {cell} "
                             f"(give 'PIN P' for each input, or every state over {' '.join(inputs)})")
        w = {}
        for st in states:
            w[st] = math.prod(self.inputs[p] if b == "1" else 1.0 - self.inputs[p] for p, b in zip(inputs, st))
        return w


def uniform() -> StateProb:
    return StateProb()


def read_state_prob(path: Path | str) -> StateProb:
    from ..netlist.parse import read_text
    path = Path(path)
    if not path.is_file():
        raise CrellError(f"{path}: no such state-probability file")
    text = read_text(path, "state-probability file")
    sp = StateProb(path)
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if len(tok) != 2:
            raise CrellError(f"{path}:{n}: want 'PIN P' or 'WHEN P', got '{line}'")
        what, value = tok
        try:
            p = float(value)
        except ValueError:
            raise CrellError(f"{path}:{n}: '{value}' is not a probability") from None
        if not 0.0 <= p <= 1.0:
            raise CrellError(f"{path}:{n}: probability {p:g} is outside [0, 1]")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", what):
            key = ("input", what)
            target = sp.inputs
        else:
            lits = what.split("&")
            pins = [x.lstrip("!") for x in lits]
            if not all(re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", x) for x in lits) or len(set(pins)) != len(pins):
                raise CrellError(f"{path}:{n}: '{what}' is neither a pin name nor a full `when` state "
                                 "(literals joined by &, each pin once)")
            key = ("state", "&".join(sorted(lits, key=lambda x: x.lstrip("!"))))
            target = sp.states.setdefault(frozenset(pins), {})
        name = key[1]
        if key in sp.lines:
            raise CrellError(f"{path}:{n}: '{what}' is given twice (line {sp.lines[key]})")
        sp.lines[key] = n
        target[name] = p
    if not sp.inputs and not sp.states:
        raise CrellError(f"{path}: no probabilities in the file")
    return sp
