"""A SPEF (IEEE 1481) of a mapped block's nets, from a wire model whose numbers are the kit's own.

The wire model:
- a net's length by its fanout k: the kit Liberty's `default_wire_load` group, its
  `fanout_length(k, L)` pairs; past the last fanout kmax, Liberty's rule
  L = L(kmax) + slope x (k - kmax); between two listed fanouts, the straight line.
- per um of wire: the tech LEF's met1 at its minimum WIDTH w: C = CPERSQDIST x w +
  2 x EDGECAPACITANCE, R = RPERSQ / w.  LEF states CPERSQDIST in pF/um^2, EDGECAPACITANCE in
  pF/um, RPERSQ in ohm per square and WIDTH in um.
- the RC corner: the tech LEF of the process's RC (RC_CORNER).

The topology (nets()): a star per net, from its driver (a cell's output pin or an input port)
to each load (a cell's input pin or an output port): the length L(k) split equally over the k
branches, each branch a pi: R = r x L/k from the driver node to the load node, C = c x L/k half
at each end; the driver node holds the sum of its halves.  Nets left out (no entry): a net
tied to a constant (1'b0, 1'b1: a tie, not a wire), and a net with no cell pin (ports only: an
unused input, an input assigned straight to an output).  A net with no load gets an entry with
no RC and a comment in the SPEF.

Every value is rounded once, to DIGITS significant digits in the SPEF's unit (pF, ohm), and
nets() holds the rounded values: the SPEF prints exactly what nets() returns.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

from ..checks.block import Mapped, root as _root
from ..errors import CrellError
from ..kit import atomic_write

# the tech LEF of each process's RC: the kit ships nom, min and max tech LEFs
# (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{nom,min,max}.tlef)
RC_CORNER = {"tt": "nom", "ss": "max", "ff": "min"}
LAYER = "met1"      # the routing layer of the wire model
DIGITS = 6          # significant digits of every value in the SPEF
C_UNIT = 1e-12      # F per SPEF capacitance unit (*C_UNIT 1 PF)
R_UNIT = 1.0        # ohm per SPEF resistance unit (*R_UNIT 1 OHM)


class SpefError(CrellError):
    pass


@dataclass(frozen=True)
class WireModel:
    lengths: tuple[tuple[int, float], ...]      # (fanout, um), ascending fanout
    slope: float                                # um per fanout past the last one
    c_per_um: float                             # F/um
    r_per_um: float                             # ohm/um
    source: str                                 # the files, groups and layer the numbers come from


@dataclass
class NetRC:
    """One net's star.  Nodes are named as the SPEF names them: `inst:PIN`, a port by its name."""
    net: str                                    # the net's name in the mapped netlist
    driver: str                                 # node
    loads: list[str]                            # nodes: cell pins in netlist order, then output ports
    res: dict[str, float] = field(default_factory=dict)     # load node -> R of its branch (ohm)
    cap: dict[str, float] = field(default_factory=dict)     # node -> ground C (F)
    conn: list[tuple[str, str, str]] = field(default_factory=list)  # (*P|*I, node, I|O)

    @property
    def total(self) -> float:
        """The net's wire C (F), rounded as the SPEF's *D_NET line prints it."""
        return _round(sum(self.cap.values()), C_UNIT)


# ---- the model ------------------------------------------------------------------------------
def _lines(path: Path, what: str) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise SpefError(f"{path}: cannot read the {what}: {getattr(e, 'strerror', None) or e}") from None


def _num(text: str, where: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise SpefError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(x):
        raise SpefError(f"{where}: {what} {text!r} is not a number")
    return x


def _wire_load(path: Path) -> tuple[str, tuple[tuple[int, float], ...], float]:
    """(group name, fanout lengths, slope) of the Liberty's default_wire_load group."""
    lines = _lines(path, "kit's Liberty")
    head = []
    for ln, line in enumerate(lines, 1):
        if re.match(r"\s*cell\s*\(", line):
            break
        head.append((ln, re.sub(r"/\*.*?\*/", "", line)))
    name = None
    for ln, line in head:
        m = re.match(r'\s*default_wire_load\s*:\s*(.*?)\s*;?\s*$', line)
        if m:
            name, name_ln = m.group(1).strip('"'), ln
            if not re.fullmatch(r"[\w.\-]+", name):
                raise SpefError(f"{path}:{ln}: default_wire_load {m.group(1)!r} is not a group name")
            break
    if name is None:
        raise SpefError(f"{path}: no default_wire_load in the library's header")
    start = next((ln for ln, line in head
                  if re.match(rf'\s*wire_load\s*\(\s*"?{re.escape(name)}"?\s*\)', line)), None)
    if start is None:
        raise SpefError(f"{path}:{name_ln}: default_wire_load \"{name}\": no wire_load(\"{name}\") group")
    lengths: dict[int, float] = {}
    slope = None
    for ln, line in head[start - 1:]:      # head[i] is line i + 1
        m = re.match(r"\s*fanout_length\s*\((.*)\)\s*;?\s*$", line)
        if m:
            parts = [p.strip() for p in m.group(1).split(",")]
            if len(parts) != 2 or not re.fullmatch(r"\d+", parts[0]):
                raise SpefError(f"{path}:{ln}: fanout_length({m.group(1)}) is not (fanout, length)")
            k, length = int(parts[0]), _num(parts[1], f"{path}:{ln}", "fanout_length's length")
            if k < 1 or length < 0 or k in lengths:
                raise SpefError(f"{path}:{ln}: fanout_length({m.group(1)}): a fanout below 1, "
                                "a negative length or a fanout listed twice")
            lengths[k] = length
            continue
        m = re.match(r"\s*slope\s*:\s*(.*?)\s*;?\s*$", line)
        if m:
            slope = _num(m.group(1), f"{path}:{ln}", "slope")
            continue
        if "}" in line:
            break
    if not lengths:
        raise SpefError(f"{path}:{start}: wire_load(\"{name}\") has no fanout_length")
    if slope is None:
        raise SpefError(f"{path}:{start}: wire_load(\"{name}\") has no slope")
    return name, tuple(sorted(lengths.items())), slope


def _layer(path: Path, layer: str) -> tuple[float, float, float, float]:
    """(WIDTH um, CPERSQDIST pF/um^2, EDGECAPACITANCE pF/um, RPERSQ ohm) of `layer` in a tech LEF."""
    lines = _lines(path, "tech LEF")
    start = next((ln for ln, line in enumerate(lines, 1) if re.match(rf"\s*LAYER\s+{re.escape(layer)}\s*$",
                                                                    line.split("#")[0])), None)
    if start is None:
        raise SpefError(f"{path}: no LAYER {layer}")
    # the layer's statements, each ending in ';', with the line it starts on
    stmts, cur, at = [], "", None
    for ln in range(start + 1, len(lines) + 1):
        text = lines[ln - 1].split("#")[0]
        if re.match(rf"\s*END\s+{re.escape(layer)}\s*$", text):
            break
        for piece in re.split(r"(;)", text):
            if piece == ";":
                stmts.append((at, cur.split()))
                cur, at = "", None
            elif piece.strip():
                at = at or ln
                cur += " " + piece
    keys = {("WIDTH",): "WIDTH", ("CAPACITANCE", "CPERSQDIST"): "CAPACITANCE CPERSQDIST",
            ("EDGECAPACITANCE",): "EDGECAPACITANCE", ("RESISTANCE", "RPERSQ"): "RESISTANCE RPERSQ"}
    got: dict[str, float] = {}
    for ln, words in stmts:
        for key, label in keys.items():
            if tuple(words[:len(key)]) == key and label not in got:
                rest = words[len(key):]
                if len(rest) != 1:
                    raise SpefError(f"{path}:{ln}: LAYER {layer} {label}: not one number: {' '.join(words)}")
                x = _num(rest[0], f"{path}:{ln}", f"LAYER {layer} {label}")
                if x <= 0:
                    raise SpefError(f"{path}:{ln}: LAYER {layer} {label} {rest[0]} is not above 0")
                got[label] = x
    for label in keys.values():
        if label not in got:
            raise SpefError(f"{path}:{start}: LAYER {layer} has no {label}")
    return (got["WIDTH"], got["CAPACITANCE CPERSQDIST"], got["EDGECAPACITANCE"], got["RESISTANCE RPERSQ"])


def wire_model(kit_liberty: Path, tech_lef: Path) -> WireModel:
    """The wire model from the kit's Liberty (default_wire_load) and a tech LEF (LAYER)."""
    name, lengths, slope = _wire_load(Path(kit_liberty))
    w, cpsd, edge, rpsq = _layer(Path(tech_lef), LAYER)
    c = (cpsd * w + 2 * edge) * 1e-12       # pF/um -> F/um
    r = rpsq / w                            # ohm/um
    source = (f"{Path(kit_liberty).name} wire_load(\"{name}\") (its default_wire_load); "
              f"{Path(tech_lef).name} LAYER {LAYER} at WIDTH {w:g} um")
    return WireModel(lengths, slope, c, r, source)


def length(model: WireModel, fanout: int) -> float:
    """A net's length (um) at `fanout` loads: the table, the line between two entries, the
    slope past the last; below the first entry, the first entry's length."""
    if fanout <= 0:
        return 0.0
    table = dict(model.lengths)
    if fanout in table:
        return table[fanout]
    kmax, lmax = model.lengths[-1]
    if fanout > kmax:
        return lmax + model.slope * (fanout - kmax)
    below = [(k, v) for k, v in model.lengths if k < fanout]
    if not below:
        return model.lengths[0][1]
    (k0, l0), (k1, l1) = below[-1], next((k, v) for k, v in model.lengths if k > fanout)
    return l0 + (l1 - l0) * (fanout - k0) / (k1 - k0)


def tech_lef(kit, process: str, where: str = "") -> Path:
    """The tech LEF of `process`'s RC corner (RC_CORNER) beside `kit`'s cell library; an
    unknown process is a one-line error (naming `where`, the file that states it, if given)."""
    rc = RC_CORNER.get(process)
    if rc is None:
        raise SpefError(f"{where + ': ' if where else ''}process {process!r}: no RC corner "
                        f"(crell.sta.spef.RC_CORNER knows {', '.join(RC_CORNER)})")
    lib = Path(kit.cell_liberty).parents[1]        # libs.ref/<library>
    return lib / "techlef" / f"{lib.name}__{rc}.tlef"


# ---- the nets -------------------------------------------------------------------------------
def _round(x: float, unit: float) -> float:
    return float(_fmt(x, unit)) * unit


def _fmt(x: float, unit: float) -> str:
    return f"{x / unit:.{DIGITS}g}"


def escape(name: str) -> str:
    """A SPEF name: every character but letters, digits and '_' escaped, a trailing bus
    index `[n]` kept (*BUS_DELIMITER [ ]).  OpenSTA 3.1.0 finds Verilog's `\\u.x ` as `u\\.x`."""
    m = re.fullmatch(r"(.*?)(\[\d+\])?", name)
    base = re.sub(r"([^A-Za-z0-9_])", r"\\\1", m.group(1))
    return base + (m.group(2) or "")


def nets(mapped: Mapped, pins_of: dict[str, tuple[list[str], str]], model: WireModel) -> dict[str, NetRC]:
    """Every wired net's star (see the module's docstring), by its mapped net name; a cell
    missing from `pins_of`, a pin neither input nor output, a net with two drivers or loads
    and no driver is a one-line error naming the block and the net or instance."""
    top = mapped.top
    drivers: dict[str, list[tuple[str, str, str]]] = {}
    loads: dict[str, list[tuple[str, str, str]]] = {}
    has_cell: set[str] = set()
    order: list[str] = []

    def add(net: str, to: dict, item: tuple[str, str, str], cell: bool) -> None:
        net = _root(net, mapped.alias)
        if net in ("1'b0", "1'b1"):
            return                      # a constant: a tie, not a wire
        if net not in drivers:
            order.append(net)
            drivers[net], loads[net] = [], []
        to[net].append(item)
        if cell:
            has_cell.add(net)

    for p in mapped.ports:
        if p.direction == "input":
            for b in p.bits:
                add(b, drivers, ("*P", escape(b), "I"), False)
    for i in mapped.insts:
        if i.cell not in pins_of:
            raise SpefError(f"{top}: instance {i.name} is a {i.cell}, a cell with no pins given (no Liberty names it)")
        ins, out = pins_of[i.cell]
        for pin, net in i.pins.items():
            node = f"{escape(i.name)}:{pin}"
            if pin == out:
                add(net, drivers, ("*I", node, "O"), True)
            elif pin in ins:
                add(net, loads, ("*I", node, "I"), True)
            else:
                raise SpefError(f"{top}: instance {i.name} of {i.cell}: pin {pin} is neither an input "
                                f"({' '.join(ins)}) nor the output ({out})")
    for p in mapped.ports:
        if p.direction == "output":
            for b in p.bits:
                add(b, loads, ("*P", escape(b), "O"), False)
    res: dict[str, NetRC] = {}
    for net in order:
        if net not in has_cell:
            continue                    # ports only: no cell drives or loads it
        d, ld = drivers[net], loads[net]
        if len(d) > 1:
            raise SpefError(f"{top}: net {net} has {len(d)} drivers: {' '.join(n for _, n, _ in d)}")
        if not d:
            raise SpefError(f"{top}: net {net} has loads ({' '.join(n for _, n, _ in ld)}) and no driver")
        rc = NetRC(net, d[0][1], [n for _, n, _ in ld], conn=d + ld)
        k = len(ld)
        if k:
            branch = length(model, k) / k                   # um per branch
            r = _round(model.r_per_um * branch, R_UNIT)
            half = _round(model.c_per_um * branch / 2, C_UNIT)
            rc.cap[rc.driver] = _round(k * half, C_UNIT)      # the sum of its k halves
            for n in rc.loads:
                rc.res[n] = r
                rc.cap[n] = half
        res[net] = rc
    return res


# ---- the SPEF -------------------------------------------------------------------------------
def _version() -> str:
    try:
        return metadata.version("crell")
    except metadata.PackageNotFoundError:
        return "unknown"


def spef_text(mapped: Mapped, pins_of: dict[str, tuple[list[str], str]], model: WireModel,
              design: str) -> str:
    """The SPEF of nets(), as write_spef writes it."""
    rcs = nets(mapped, pins_of, model)
    out = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"',
        '*VENDOR "Crell"',
        '*PROGRAM "crell"',
        f'*VERSION "{_version()}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',      # pin caps come from the Liberty, not from here
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// wire model: {model.source}",
        f"// c {model.c_per_um:.6g} F/um, r {model.r_per_um:.6g} ohm/um; a star per net, "
        "L(fanout) split over its branches, each branch a pi",
        "",
        "*PORTS",
    ]
    out += [f"{escape(b)} {'I' if p.direction == 'input' else 'O'}" for p in mapped.ports for b in p.bits]
    for net, rc in rcs.items():
        out.append("")
        if not rc.loads:
            out.append(f"// net {escape(net)}: no load (fanout 0): no RC")
            continue
        out.append(f"*D_NET {escape(net)} {_fmt(rc.total, C_UNIT)}")
        out.append("*CONN")
        out += [f"{kind} {node} {d}" for kind, node, d in rc.conn]
        out.append("*CAP")
        out += [f"{k} {node} {_fmt(c, C_UNIT)}" for k, (node, c) in enumerate(rc.cap.items(), 1)]
        out.append("*RES")
        out += [f"{k} {rc.driver} {node} {_fmt(r, R_UNIT)}" for k, (node, r) in enumerate(rc.res.items(), 1)]
        out.append("*END")
    return "\n".join(out) + "\n"


def write_spef(mapped: Mapped, pins_of: dict[str, tuple[list[str], str]], model: WireModel,
               path: Path, design: str) -> None:
    """Write the SPEF of nets() to `path` (atomically)."""
    atomic_write(Path(path), spef_text(mapped, pins_of, model, design))
