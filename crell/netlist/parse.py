"""Read one cell's transistor netlist (a SPICE .subckt) into devices and pins.

Errors name the file and line: a malformed line, a device the kit does not have, a
missing .ends, a cell without its supplies.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import CrellError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")   # the kit's power, ground, n-well and p-well pins
POWER, GROUND = "VPWR", "VGND"

# Diffusion length beside the gate (um), the one place it is stated: each device's
# ad/as/pd/ps follow from its width.  Without them BSIM4 puts a fixed 1e-14 A per junction.
DIFF_LEN = 0.29

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    """'650000u' -> 0.65, '1e+06u' -> 1.0, '0.15' -> 0.15 (SPICE suffixes, case-blind)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def diffusion(w: float) -> dict[str, float]:
    """Drain/source area and perimeter from the width (um, um^2; the kit's scale is 1u)."""
    return {"ad": w * DIFF_LEN, "as": w * DIFF_LEN, "pd": 2 * (w + DIFF_LEN), "ps": 2 * (w + DIFF_LEN)}


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict[str, float]
    line: int

    @property
    def polarity(self) -> str:
        """'n' or 'p', from the kit device name (sky130_fd_pr__nfet_* / __pfet_*)."""
        return "n" if "nfet" in self.model else "p"

    @property
    def w(self) -> float:
        return self.params["w"]

    def spice(self) -> str:
        p = dict(self.params)
        for k, v in diffusion(p["w"]).items():
            p.setdefault(k, v)
        ps = " ".join(f"{k}={_fmt(v)}" for k, v in p.items())
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} {ps}"


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device]
    path: Path
    inputs: list[str] = field(default_factory=list)
    output: str = ""
    line: int = 0

    @property
    def models(self) -> set[str]:
        return {d.model for d in self.devices}

    def subckt(self) -> str:
        """The cell as a .subckt, with ad/as/pd/ps filled in from the width where missing."""
        body = "\n".join(d.spice() for d in self.devices)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n"


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def _logical_lines(path: Path, text: str):
    """Yield (line number, text) with '+' continuations joined and comments removed."""
    cur, start = None, 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if cur is None:
                raise CrellError(f"{path}:{n}: continuation line with nothing to continue")
            cur += " " + line[1:]
            continue
        if cur is not None:
            yield start, cur
        cur, start = line.strip(), n
    if cur is not None:
        yield start, cur


def read_text(path: Path, what: str) -> str:
    """A text input, or a one-line error naming the file (and the line of a byte that is not UTF-8)."""
    try:
        data = path.read_bytes()
    except OSError as e:
        raise CrellError(f"{path}: cannot read the {what} ({e.strerror})") from None
    try:
        return data.decode()
    except UnicodeDecodeError as e:
        line = data.count(b"\n", 0, e.start) + 1
        raise CrellError(f"{path}:{line}: not a text {what} (byte "
                         f"0x{data[e.start]:02x} is not UTF-8)") from None


def read_cell(path: Path | str, name: str | None = None, known_devices: set[str] | None = None) -> Cell:
    """Read the .subckt `name` (default: the file stem) from `path`.

    `known_devices` are the kit's device names; an instance of any other is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise CrellError(f"{path}: no such netlist")
    name = name or path.stem
    cells: dict[str, Cell] = {}
    cur: Cell | None = None
    for n, line in _logical_lines(path, read_text(path, "netlist")):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise CrellError(f"{path}:{n}: .subckt inside .subckt {cur.name} (no .ends)")
            if len(tok) < 3:
                raise CrellError(f"{path}:{n}: .subckt needs a name and ports")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Cell(tok[1], ports, [], path, line=n)
        elif key == ".ends":
            if cur is None:
                raise CrellError(f"{path}:{n}: .ends without .subckt")
            cells[cur.name] = cur
            cur = None
        elif cur is None or cur.name != name:
            continue            # outside the cell asked for: not this reader's business
        elif key[0] in "xm":
            cur.devices.append(_device(path, n, tok, known_devices))
        elif key.startswith("."):
            raise CrellError(f"{path}:{n}: '{tok[0]}' inside .subckt {cur.name} is not supported")
        else:
            raise CrellError(f"{path}:{n}: unknown element '{tok[0]}' in .subckt {cur.name} "
                             "(only kit transistors, X or M lines, are read)")
    if cur is not None:
        raise CrellError(f"{path}:{cur.line}: .subckt {cur.name} has no .ends")
    if name not in cells:
        raise CrellError(f"{path}: no .subckt {name} (found: {', '.join(cells) or 'none'})")
    cell = cells[name]
    _classify_pins(cell)
    return cell


def _device(path: Path, n: int, tok: list[str], known: set[str] | None) -> Device:
    nodes = [t for t in tok[1:] if "=" not in t]
    params = [t for t in tok[1:] if "=" in t]
    if len(nodes) != 5:
        raise CrellError(f"{path}:{n}: transistor {tok[0]} needs d g s b and a model, got {' '.join(nodes)}")
    d, g, s, b, model = nodes
    if known is not None and model not in known:
        raise CrellError(f"{path}:{n}: unknown device '{model}' (not a transistor of the kit)")
    if "fet" not in model:
        raise CrellError(f"{path}:{n}: unknown device '{model}' (only nfet/pfet devices are read)")
    vals: dict[str, float] = {}
    for p in params:
        k, _, v = p.partition("=")
        try:
            vals[k.lower()] = spice_number(v)
        except ValueError:
            raise CrellError(f"{path}:{n}: bad value '{p}' on {tok[0]}") from None
    for k in ("w", "l"):
        if k not in vals or vals[k] <= 0:
            raise CrellError(f"{path}:{n}: transistor {tok[0]} has no positive {k}=")
    name = tok[0][1:] if tok[0][0] in "xX" else tok[0]
    return Device(name, d, g, s, b, model, vals, n)


def _classify_pins(cell: Cell) -> None:
    """Supplies by the kit's names; inputs drive only gates; the output is on a channel."""
    where = f"{cell.path}:{cell.line}"
    missing = [s for s in SUPPLIES if s not in cell.ports]
    if missing:
        raise CrellError(f"{where}: .subckt {cell.name} lacks supply pin(s) {' '.join(missing)}")
    if not cell.devices:
        raise CrellError(f"{where}: .subckt {cell.name} has no transistors")
    channel = {x for d in cell.devices for x in (d.d, d.s)}
    gates = {d.g for d in cell.devices}
    signals = [p for p in cell.ports if p not in SUPPLIES]
    cell.inputs = [p for p in signals if p in gates and p not in channel]
    outputs = [p for p in signals if p in channel]
    floating = [p for p in signals if p not in gates and p not in channel]
    if floating:
        raise CrellError(f"{where}: pin(s) {' '.join(floating)} of {cell.name} connect to nothing")
    if len(outputs) != 1:
        raise CrellError(f"{where}: {cell.name} has {len(outputs)} outputs ({' '.join(outputs)}); one is supported")
    if not cell.inputs:
        raise CrellError(f"{where}: {cell.name} has no inputs")
    cell.output = outputs[0]
