"""Read cells' transistor netlists (SPICE .subckt) into devices and pins.

A file may hold one cell or a whole library, as the kit ships its cells: the hd library's
SPICE netlist (X lines, node names like `a_113_47#`) and its CDL (M lines, `+` continuation
lines, model names without the kit's `sky130_fd_pr__` prefix, `m=` multipliers, layout
annotations).  Errors name the file and line: a malformed line, a device the kit does not
have, a parameter it does not take, a missing .ends, a cell without its supplies.
"""
from __future__ import annotations

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from ..errors import CrellError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")   # the kit's power, ground, n-well and p-well pins
POWER, GROUND = "VPWR", "VGND"

# Diffusion length beside the gate (um), the one place it is stated: each device's
# ad/as/pd/ps follow from its width.  Without them BSIM4 puts a fixed 1e-14 A per junction.
DIFF_LEN = 0.29

# The kit's CDL writes these on every transistor (`topography=normal area=0.063 perim=1.14`,
# the same on every device of every cell): layout annotations, not parameters of any device
# subcircuit of the kit, read and left out
CDL_ANNOTATIONS = ("topography", "area", "perim")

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
    def m(self) -> int:
        """The instance multiplier: m devices in parallel (ngspice's own `m`, kept on the instance)."""
        return int(self.params.get("m", 1))

    @property
    def w(self) -> float:
        """The device's whole channel width, its currents' W: w x m."""
        return self.params["w"] * self.m

    def spice(self) -> str:
        p = dict(self.params)
        for k, v in diffusion(p["w"]).items():
            p.setdefault(k, v)
        ps = " ".join(f"{k}={_fmt(v)}" for k, v in p.items())
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} {ps}"


@dataclass
class Capacitor:
    """A capacitor between two nets of the cell (an extracted netlist's parasitics, Magic's
    `ext2spice`): kept in the cell's subcircuit, no part of its logic."""
    name: str
    a: str
    b: str
    farad: float
    line: int

    def spice(self) -> str:
        return f"{self.name} {self.a} {self.b} {_fmt(self.farad)}"


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device]
    path: Path
    inputs: list[str] = field(default_factory=list)
    output: str = ""
    line: int = 0
    caps: list[Capacitor] = field(default_factory=list)

    @property
    def models(self) -> set[str]:
        return {d.model for d in self.devices}

    def subckt(self) -> str:
        """The cell as a .subckt, with ad/as/pd/ps filled in from the width where missing."""
        # a capacitor of 0 F (Magic writes some) adds nothing and is left out
        body = "\n".join([d.spice() for d in self.devices] + [c.spice() for c in self.caps if c.farad])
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


def read_cell(path: Path | str, name: str | None = None, known_devices: Mapping | set[str] | None = None) -> Cell:
    """Read the .subckt `name` (default: the file stem) from `path`.

    `known_devices` are the kit's devices (crell.kit.Kit.devices: name -> the parameters it
    takes); an instance of any other, or a parameter its device does not take, is an error.
    """
    path = Path(path)
    return read_cells(path, [name or path.stem], known_devices)[0]


def read_cells(path: Path | str, names: list[str], known_devices: Mapping | set[str] | None = None) -> list[Cell]:
    """Read the .subckts `names` from `path` in one pass, in that order."""
    path = Path(path)
    got = _scan(path, set(names), known_devices, each=False)
    out = []
    for name in names:
        if name not in got:
            raise CrellError(f"{path}: no .subckt {name} ({_found(list(got))})")
        out.append(_finish(got[name]))
    return out


def read_each(path: Path | str, known_devices: Mapping | set[str] | None = None) -> dict[str, Cell | CrellError]:
    """Every .subckt of `path` in one pass, in file order: its Cell, or the one-line error that
    read_cells gives it alone (an error of the file's structure, such as a .subckt with no
    .ends, is raised)."""
    got = _scan(Path(path), None, known_devices, each=True)
    out: dict[str, Cell | CrellError] = {}
    for name, c in got.items():
        try:
            out[name] = c if isinstance(c, CrellError) else _finish(c)
        except CrellError as e:
            out[name] = e
    return out


_UNSAFE = re.compile(r'["\x00-\x1f\x7f]')


def _scan(path: Path, want: set[str] | None, known_devices, each: bool) -> dict:
    """name -> Cell (devices and capacitors read, pins not yet classified) of every .subckt in
    `want` (None: all).  each=True: an error inside a .subckt is its value, not raised."""
    if not path.is_file():
        raise CrellError(f"{path}: no such netlist")
    cells: dict = {}
    first_line: dict[str, int] = {}
    cur: Cell | None = None
    bad: CrellError | None = None
    for n, line in _logical_lines(path, read_text(path, "netlist")):
        tok = line.split()
        key = tok[0].lower()
        odd = next((t for t in tok if _UNSAFE.search(t)), None)
        if odd is not None and (key == ".subckt" or (cur is not None and (want is None or cur.name in want))):
            raise CrellError(f"{path}:{n}: {odd!r}: a quote or control character in a name, which ngspice "
                             "cannot take")
        if key == ".subckt":
            if cur is not None:
                raise CrellError(f"{path}:{n}: .subckt inside .subckt {cur.name} (no .ends)")
            if len(tok) < 3:
                raise CrellError(f"{path}:{n}: .subckt needs a name and ports")
            ports = [t for t in tok[2:] if "=" not in t]
            cur, bad = Cell(tok[1], ports, [], path, line=n), None
        elif key == ".ends":
            if cur is None:
                raise CrellError(f"{path}:{n}: .ends without .subckt")
            if cur.name in first_line:
                raise CrellError(f"{path}:{cur.line}: .subckt {cur.name} defined again (first at line "
                                 f"{first_line[cur.name]})")
            cells[cur.name] = bad or cur
            first_line[cur.name] = cur.line
            cur = None
        elif cur is None or (want is not None and cur.name not in want) or bad is not None:
            continue            # outside the cells asked for: not this reader's business
        else:
            try:
                if key[0] in "xm":
                    cur.devices.append(_device(path, n, tok, known_devices))
                elif key[0] == "c":
                    cur.caps.append(_capacitor(path, n, tok, cur.name))
                elif key.startswith("."):
                    raise CrellError(f"{path}:{n}: '{tok[0]}' inside .subckt {cur.name} is not supported")
                else:
                    raise CrellError(f"{path}:{n}: unknown element '{tok[0]}' in .subckt {cur.name} "
                                     "(only kit transistors, X or M lines, and capacitors, C lines, are read)")
            except CrellError as e:
                if not each:
                    raise
                bad = e
    if cur is not None:
        raise CrellError(f"{path}:{cur.line}: .subckt {cur.name} has no .ends")
    return cells


def _finish(c: Cell) -> Cell:
    """Capacitors on the cell's nets, pins classified."""
    nets = set(c.ports) | {x for d in c.devices for x in (d.d, d.g, d.s, d.b)} | {"0"}
    for cap in c.caps:
        stray = [x for x in (cap.a, cap.b) if x not in nets]
        if stray:
            raise CrellError(f"{c.path}:{cap.line}: capacitor {cap.name} in .subckt {c.name}: net {stray[0]} "
                             "is neither a port nor a transistor's terminal")
    _classify_pins(c)
    return c


def _capacitor(path: Path, n: int, tok: list[str], cell: str) -> Capacitor:
    """`Cname a b value`: two nets and a value of at least 0 F (SPICE suffixes)."""
    if len(tok) != 4 or "=" in "".join(tok[1:3]):
        raise CrellError(f"{path}:{n}: capacitor {tok[0]} in .subckt {cell}: want 'C<name> <net> <net> <farads>'")
    try:
        v = spice_number(tok[3])
    except ValueError:
        raise CrellError(f"{path}:{n}: capacitor {tok[0]} in .subckt {cell}: value {tok[3]!r} is not a number") from None
    if not (math.isfinite(v) and v >= 0):
        raise CrellError(f"{path}:{n}: capacitor {tok[0]} in .subckt {cell}: value {tok[3]!r} is not at least 0 F")
    return Capacitor(tok[0], tok[1], tok[2], v, n)


def _found(names: list[str]) -> str:
    if not names:
        return "found: none"
    more = f", and {len(names) - 8} more; pick cells with --cell NAME or a glob" if len(names) > 8 else ""
    return f"found: {', '.join(names[:8])}{more}"


def subckt_names(path: Path | str) -> list[str]:
    """The names of the .subckts in `path`, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CrellError(f"{path}: no such netlist")
    return [line.split()[1] for _, line in _logical_lines(path, read_text(path, "netlist"))
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]


def select(paths: list[Path], patterns: list[str] | None) -> list[tuple[Path, str]]:
    """(netlist, cell) pairs to read.  Without `patterns`, each file's cell named by its stem.
    Each pattern, a name or a glob (`sky130_fd_sc_hd__nand*`, case as written), picks every
    matching .subckt of every file.  Errors: a file given twice, a pattern matching no cell,
    a file no cell is picked from, one cell picked from two files."""
    paths = [Path(p) for p in paths]
    twice = [p for i, p in enumerate(paths) if p.resolve() in {q.resolve() for q in paths[:i]}]
    if twice:
        raise CrellError(f"{twice[0]}: the netlist is given twice")
    if not patterns:
        pairs = [(p, p.stem) for p in paths]
    else:
        names = {p: subckt_names(p) for p in paths}
        pairs = [(p, c) for p in paths for c in names[p]
                 if any(fnmatchcase(c, pat) for pat in patterns)]
        for pat in patterns:
            if not any(fnmatchcase(c, pat) for _, c in pairs):
                raise CrellError(f"--cell {pat}: no .subckt matches it in {', '.join(map(str, paths))}")
        for p in paths:
            if not any(q == p for q, _ in pairs):
                raise CrellError(f"{p}: no .subckt in it matches --cell {' '.join(patterns)}")
    seen: dict[str, Path] = {}
    for p, c in pairs:
        if c in seen:
            raise CrellError(f"cell {c} is asked for twice ({seen[c]} and {p})")
        seen[c] = p
    return pairs


def _model(path: Path, n: int, model: str, known: Mapping | set[str] | None) -> str:
    """The kit's device name: as written, or the one kit device named `<prefix>__<model>` (the
    CDL's `nfet_01v8` is the kit's `sky130_fd_pr__nfet_01v8`)."""
    if known is None or model in known:
        return model
    full = [k for k in known if k.endswith(f"__{model}")]
    if len(full) == 1:
        return full[0]
    raise CrellError(f"{path}:{n}: unknown device '{model}' (not a transistor of the kit)")


def _device(path: Path, n: int, tok: list[str], known: Mapping | set[str] | None) -> Device:
    nodes = [t for t in tok[1:] if "=" not in t]
    params = [t for t in tok[1:] if "=" in t]
    if len(nodes) != 5:
        raise CrellError(f"{path}:{n}: transistor {tok[0]} needs d g s b and a model, got {' '.join(nodes)}")
    d, g, s, b, model = nodes
    model = _model(path, n, model, known)
    if "fet" not in model:
        raise CrellError(f"{path}:{n}: unknown device '{model}' (only nfet/pfet devices are read)")
    takes = known.get(model) if isinstance(known, Mapping) else None
    vals: dict[str, float] = {}
    for p in params:
        k, _, v = p.partition("=")
        k = k.lower()
        if k in CDL_ANNOTATIONS and (takes is None or k not in takes):
            continue
        if k in vals:
            raise CrellError(f"{path}:{n}: {k}= given twice on {tok[0]}")
        if takes is not None and k != "m" and k not in takes:
            raise CrellError(f"{path}:{n}: parameter '{p}' on {tok[0]}: {model} takes no {k} "
                             f"(it takes m and {', '.join(sorted(takes))})")
        try:
            vals[k] = spice_number(v)
        except ValueError:
            raise CrellError(f"{path}:{n}: bad value '{p}' on {tok[0]}") from None
    for k in ("w", "l"):
        if k not in vals or not vals[k] > 0:
            raise CrellError(f"{path}:{n}: transistor {tok[0]} has no positive {k}=")
    if "m" in vals and not (vals["m"] >= 1 and vals["m"].is_integer()):
        raise CrellError(f"{path}:{n}: m={vals['m']:g} on {tok[0]} is not a whole number of devices (1 or more)")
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
