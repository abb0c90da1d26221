"""Input states of a cell and their Liberty `when` strings ('Transistor and pin reordering', Sec. 2.2: leakage depends on the state)."""
from __future__ import annotations

import itertools


def all_states(inputs: list[str]) -> list[str]:
    """Every input state as a bit string in pin order: '00', '01', '10', '11' for A B."""
    return ["".join(b) for b in itertools.product("01", repeat=len(inputs))]


def when(inputs: list[str], state: str) -> str:
    """'!A&B' for inputs A B in state '01'."""
    return "&".join(p if b == "1" else f"!{p}" for p, b in zip(inputs, state))


def parse_when(inputs: list[str], text: str) -> str:
    """The state a full-vector `when` string names ('!A&B' -> '01'); error if it is not one."""
    lits = {}
    for lit in text.replace(" ", "").split("&"):
        neg = lit.startswith("!")
        name = lit.lstrip("!")
        if name not in inputs or name in lits:
            raise ValueError(f"when '{text}' is not a full input vector of {' '.join(inputs)}")
        lits[name] = "0" if neg else "1"
    if set(lits) != set(inputs):
        raise ValueError(f"when '{text}' is not a full input vector of {' '.join(inputs)}")
    return "".join(lits[p] for p in inputs)
