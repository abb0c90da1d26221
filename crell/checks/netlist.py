"""The check's own reading of a `.subckt`'s text into its deck (nothing from crell.netlist).

The kit ships its cells two ways: SPICE (X lines, the device subcircuits' full names,
`w=650000u` in the kit's scale of 1u, no drain/source areas) and CDL (M lines, names without
`sky130_fd_pr__`, `m=`, `+` continuation lines, layout annotations `topography`, `area` and
`perim` that no device subcircuit takes).  The deck needs X lines naming the kit's device
subcircuits.  A device that gives no ad/as/pd/ps is, in the circuit Crell characterises,
given them from its width (README, "The kit's netlists as they ship"): ad = as = W x 0.29 um,
pd = ps = 2 (W + 0.29 um), W per finger.  The check states that circuit here from its own
constant, so the Liberty and the check describe one circuit; without the areas BSIM4 puts a
fixed junction current per device and a cell runs faster (kit's inv_1: its cell_rise 17 %
below the written one at the smallest point).

A device line that needs none of this is kept byte for byte (Crell's own cells give every
parameter), so those decks are the same text as before.
"""
from __future__ import annotations

import re

from .liberty import CheckError

DIFF_LEN_UM = 0.29                       # the drain/source length the areas assume
PREFIX = "sky130_fd_pr__"
ANNOTATIONS = {"topography", "area", "perim"}
AREAS = ("ad", "as", "pd", "ps")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def number(text: str) -> float:
    """A SPICE number with its scale suffix ('650000u' = 0.65, '1e+06u' = 1)."""
    m = re.fullmatch(r"([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not m:
        raise CheckError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def _g(v: float) -> str:
    return f"{v:.6g}"


def deck_text(text: str, where: str) -> str:
    """The `.subckt` ... `.ends` text as the deck holds it; `where` names the cell and file in
    an error (a device line without a width)."""
    lines = text.splitlines()
    out: list[str] = []
    i = 0
    while i < len(lines):
        group = [lines[i]]
        i += 1
        while i < len(lines) and lines[i].lstrip().startswith("+"):
            group.append(lines[i])
            i += 1
        head = group[0].split()
        if not head or head[0][0] not in "mMxX":
            out += [ln for ln in group if not ln.lstrip().startswith("*.")]     # *.PININFO: CDL's
            continue
        words = " ".join([group[0]] + [ln.lstrip()[1:] for ln in group[1:]]).split()
        if len(words) < 6:
            out += group
            continue
        name, nodes, model = words[0], words[1:5], words[5]
        params = [w for w in words[6:]]
        keys = [p.split("=", 1)[0].lower() for p in params]
        change = (name[0] in "mM" or not model.lower().startswith(PREFIX) or ANNOTATIONS & set(keys)
                  or not set(AREAS) <= set(keys))
        if not change:
            out += group
            continue
        kept = [p for p, k in zip(params, keys) if k not in ANNOTATIONS]
        if not set(AREAS) & set(keys):
            ws = [p.split("=", 1)[1] for p, k in zip(params, keys) if k == "w"]
            if len(ws) != 1:
                raise CheckError(f"{where}: device {name}: no single w= to give its drain/source areas from")
            w = number(ws[0])           # in the kit's scale (1u): 650000u and 0.65 are both 0.65 um
            kept += [f"ad={_g(w * DIFF_LEN_UM)}", f"as={_g(w * DIFF_LEN_UM)}",
                     f"pd={_g(2 * (w + DIFF_LEN_UM))}", f"ps={_g(2 * (w + DIFF_LEN_UM))}"]
        elif not set(AREAS) <= set(keys):
            raise CheckError(f"{where}: device {name}: gives some of ad/as/pd/ps, not all")
        model = model if model.lower().startswith(PREFIX) else PREFIX + model
        name = name if name[0] in "xX" else "X" + name
        out.append(" ".join([name, *nodes, model, *kept]))
    return "\n".join(out)
