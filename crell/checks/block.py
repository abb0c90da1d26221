"""The block check: a mapped block's standby leakage, OpenSTA's from the Liberty against the
whole block's transistors in ngspice, per vector and per instance.

Written apart from Crell's benches: the mapped netlist is read here from Yosys's structural
Verilog (read_mapped), each cell's `.subckt` text and ports by the check's own netlist reader
(crell.checks.direct), pins and pg voltages by the check's own Liberty reader
(crell.checks.liberty); the deck is templates/block.sp, run by the check's runner.  Each
instance's pg pins reach the rails through 0 V sources of its own, so one `.op` per vector
gives every instance's leakage: VDD x the current its ground-side pins return (a 0 V source
at 0 V carries no roundoff; its supply side is read too and reported beside it).

Gates (GATES): each vector's total within the statement of work's 10 %; each instance within
2 % or 1e-15 W (an instance's error can cancel in a total: a `when` swap of two states that
one vector uses once each); every net of the block at a logic level, within 2 % of VDD of a
rail (a net between the rails would make every reading behind it meaningless).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .direct import _fmt, _template, subckt_ports, subckt_text
from .liberty import CellView, CheckError, LibView

# the gates: (relative, absolute floor in W); None where there is no floor
GATES = {
    "total": (0.10, None),      # statement of work: OpenSTA's block leakage within 10 % per vector
    "instance": (0.02, 1e-15),  # per instance: 2 % or 1e-15 W (statement of work's aim for totals, 2 %)
}
LEVEL = 0.02                    # a net within 2 % of VDD of its rail is at a logic level
LEAK_OPTIONS = "gmin=1e-18 reltol=1e-5"     # a junction shunt well below femtoamp states


class BlockError(CheckError):
    pass


# ---- the mapped netlist ---------------------------------------------------------------------
@dataclass
class Port:
    name: str
    direction: str                  # 'input' | 'output'
    bits: list[str]                 # net names, from the declared left index to the right


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict[str, str]            # cell pin -> net (a constant: "1'b0" / "1'b1")


@dataclass
class Mapped:
    top: str
    ports: list[Port]
    insts: list[Inst]
    alias: dict[str, str] = field(default_factory=dict)     # net -> the net it is assigned from

    @property
    def inputs(self) -> list[Port]:
        return [p for p in self.ports if p.direction == "input"]

    def bits(self) -> list[str]:
        """Every primary input bit, ports in declared order, each from its left index."""
        return [b for p in self.inputs for b in p.bits]


_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"          # a Verilog identifier, escaped or simple
_CONST = r"\d*'[bh][01xXzZ]+|\d*'[dh]?\d+"


def _name(tok: str) -> str:
    tok = tok.strip()
    return tok[1:] if tok.startswith("\\") else tok


def _bits(name: str, rng: str | None) -> list[str]:
    if not rng:
        return [name]
    a, b = (int(x) for x in re.fullmatch(r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]", rng.strip()).groups())
    step = -1 if a > b else 1
    return [f"{name}[{i}]" for i in range(a, b + step, step)]


def _net(tok: str, where: str) -> str:
    """A connection: a net, one bit of a bus (`a[3]`), or a constant (1'h0 -> 1'b0)."""
    tok = tok.strip()
    m = re.fullmatch(r"(\d*)'([bhd])([0-9a-fA-F]+)", tok)
    if m:
        v = int(m.group(3), {"b": 2, "h": 16, "d": 10}[m.group(2)])
        if v not in (0, 1) or (m.group(1) and m.group(1) != "1"):
            raise BlockError(f"{where}: constant {tok} is not one bit")
        return f"1'b{v}"
    m = re.fullmatch(rf"({_ID})\s*(\[\s*\d+\s*\])?", tok)
    if not m:
        raise BlockError(f"{where}: connection {tok!r} is not a net, one bit of a bus, or a constant")
    return _name(m.group(1)) + (re.sub(r"\s", "", m.group(2)) if m.group(2) else "")


def read_mapped(path: Path, top: str) -> Mapped:
    """Module `top` of Yosys's structural Verilog (write_verilog -noattr -noexpr): ports,
    instances with named connections, `assign` aliases.  Anything else in the module is an
    error naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BlockError(f"{path}: cannot read the mapped netlist: {getattr(e, 'strerror', None) or e}") from None
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    # statements end with ';' (a module header too); keep each one's first line number
    stmts, line, cur, start = [], 1, "", None
    for ch in text:
        if start is None and not ch.isspace():
            start = line
        if ch == "\n":
            line += 1
        cur += ch
        if ch == ";":
            stmts.append((start, cur.strip()))
            cur, start = "", None
    if cur.strip():
        stmts.append((start, cur.strip()))
    ports: dict[str, Port] = {}
    order: list[str] = []
    insts: list[Inst] = []
    alias: dict[str, str] = {}
    inside = False
    found = False
    for ln, s in stmts:
        where = f"{path}:{ln}"
        s = s.rstrip(";").strip()
        while s.startswith("endmodule"):
            if inside:
                inside = False
            s = s[len("endmodule"):].strip()
        if not s:
            continue
        m = re.match(rf"module\s+({_ID})\s*\((.*)\)\s*$", s, re.S)
        if m:
            inside = _name(m.group(1)) == top
            found |= inside
            if inside:
                order = [_name(p) for p in m.group(2).split(",") if p.strip()]
            continue
        if not inside:
            continue
        m = re.match(r"(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.*)$", s, re.S)
        if m:
            kind, rng = m.group(1), m.group(2)
            if kind == "inout":
                raise BlockError(f"{where}: an inout port: crell block takes input and output ports")
            for n in m.group(3).split(","):
                n = _name(n)
                if kind != "wire":
                    ports[n] = Port(n, kind, _bits(n, rng))
            continue
        m = re.match(r"assign\s+(.*?)\s*=\s*(.*)$", s, re.S)
        if m:
            lhs, rhs = _net(m.group(1), where), _net(m.group(2), where)
            alias[lhs] = rhs
            continue
        m = re.match(rf"({_ID})\s+({_ID})\s*\((.*)\)\s*$", s, re.S)
        if m:
            cell, name = _name(m.group(1)), _name(m.group(2))
            pins = {}
            for pm in re.finditer(rf"\.({_ID})\s*\(\s*([^()]*?)\s*\)", m.group(3)):
                pins[_name(pm.group(1))] = _net(pm.group(2), f"{where} (instance {name})")
            if not pins:
                raise BlockError(f"{where}: instance {name} of {cell}: no named connections")
            insts.append(Inst(name, cell, pins))
            continue
        raise BlockError(f"{where}: a statement the block reader does not take: {s.splitlines()[0][:80]!r}")
    if not found:
        raise BlockError(f"{path}: no module {top}")
    missing = [p for p in order if p not in ports]
    if missing:
        raise BlockError(f"{path}: module {top}: port {missing[0]} has no input or output declaration")
    return Mapped(top, [ports[p] for p in order], insts, alias)


# ---- the deck -------------------------------------------------------------------------------
@dataclass
class Flat:
    """The flattened block: SPICE node of every net, the instances' sense sources."""
    node: dict[str, str]                            # net -> node
    inputs: dict[str, str]                          # input bit -> its source (VI<k>)
    senses: dict[str, list[tuple[str, str, bool]]]  # instance -> [(pg pin, source, ground side)]
    cells: dict[str, CellView]                      # instance -> its cell


def root(net: str, alias: dict[str, str]) -> str:
    """The net an `assign` chain starts from (OpenSTA names the merged net by it)."""
    seen = set()
    while net in alias and net not in seen:
        seen.add(net)
        net = alias[net]
    return net


@dataclass
class NetPar:
    """One SPEF *D_NET: its driver node (first *CONN with direction O for a cell, I for a port),
    ground caps (F) and resistors (ohm) between its nodes ('inst:PIN' or a port)."""
    driver: str
    caps: dict[str, float]
    res: list[tuple[str, str, float]]


_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6, "OHM": 1.0, "KOHM": 1e3}


def read_spef(path: Path) -> dict[str, NetPar]:
    """{net: NetPar} of a SPEF (the check's own reader: *C_UNIT, *R_UNIT, *D_NET, *CONN,
    *CAP ground caps, *RES); a coupling cap, a line that does not read or a net without *END
    is an error naming the file and line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise BlockError(f"{path}: cannot read the SPEF: {getattr(e, 'strerror', None) or e}") from None
    unit = {"C": None, "R": None}
    nets: dict[str, NetPar] = {}
    cur, section, start = None, None, 0
    name = lambda t: t.replace("\\", "")
    for ln, line in enumerate(lines, 1):
        w = line.split()
        if not w or w[0].startswith("//"):
            continue
        where = f"{path}:{ln}"
        try:
            if w[0] in ("*C_UNIT", "*R_UNIT"):
                unit[w[0][1]] = float(w[1]) * _UNITS[w[2].upper()]
            elif w[0] == "*D_NET":
                if cur is not None:
                    raise BlockError(f"{where}: *D_NET before the *END of net {cur[0]} (line {start})")
                cur, section, start = (name(w[1]), NetPar("", {}, [])), None, ln
            elif cur is None:
                continue
            elif w[0] in ("*CONN", "*CAP", "*RES"):
                section = w[0]
            elif w[0] == "*END":
                nets[cur[0]] = cur[1]
                cur = None
            elif section == "*CONN":
                if not cur[1].driver and ((w[0] == "*I" and w[2] == "O") or (w[0] == "*P" and w[2] == "I")):
                    cur[1].driver = name(w[1])
            elif section == "*CAP":
                if len(w) != 3:
                    raise BlockError(f"{where}: a coupling or garbled *CAP line (the block check takes ground caps)")
                cur[1].caps[name(w[1])] = float(w[2]) * unit["C"]
            elif section == "*RES":
                cur[1].res.append((name(w[1]), name(w[2]), float(w[3]) * unit["R"]))
            else:
                raise BlockError(f"{where}: a line the SPEF reader does not take: {line.strip()[:60]!r}")
        except (IndexError, ValueError, KeyError, TypeError):
            raise BlockError(f"{where}: a SPEF line that does not read: {line.strip()[:60]!r}") from None
    if cur is not None:
        raise BlockError(f"{path}: net {cur[0]} (line {start}) has no *END: the SPEF is cut short")
    if not nets:
        raise BlockError(f"{path}: no *D_NET")
    for n, par in nets.items():
        if (par.caps or par.res) and not par.driver:
            raise BlockError(f"{path}: net {n} has parasitics and no driver in its *CONN")
    return nets


def flatten(mapped: Mapped, cells: dict[str, CellView], netlists: list[Path], vdd: float,
            spef: dict[str, NetPar] | None = None) -> tuple[list[str], list[str], list[str], str, Flat]:
    """(instance lines, sense lines, input lines, .subckt texts, Flat): every instance its
    cell's .subckt, pins by the subckt's port names, pg pins through sense sources; with
    `spef` (read_spef), each net's resistors and ground caps between its pins' own nodes, the
    net's node (its levels) at its driver."""
    node: dict[str, str] = {"1'b0": "0", "1'b1": "vdd"}
    spef = spef or {}
    par_node: dict[str, str] = {}           # SPEF node -> SPICE node

    def n(net: str) -> str:
        net = root(net, mapped.alias)
        if net not in node:
            node[net] = f"n{len(node) - 1}"
            if net in spef and spef[net].driver:
                par_node[spef[net].driver] = node[net]
        return node[net]

    def pin_node(net: str, spef_node: str) -> str:
        base = n(net)
        net = root(net, mapped.alias)
        if net not in spef or spef_node == spef[net].driver or spef_node not in _nodes(spef[net]):
            return base
        return par_node.setdefault(spef_node, f"{base}_{len(par_node)}")

    inputs: dict[str, str] = {}
    in_lines = []
    for k, b in enumerate(mapped.bits()):
        if root(b, mapped.alias) != b:
            raise BlockError(f"{mapped.top}: input {b} is assigned from {root(b, mapped.alias)}")
        inputs[b] = f"VI{k}"
        in_lines.append(f"VI{k} {n(b)} 0 0")
    lines, sense_lines, subckts = [], [], {}
    senses: dict[str, list] = {}
    of: dict[str, CellView] = {}
    for k, i in enumerate(mapped.insts):
        cv = cells.get(i.cell)
        if cv is None:
            raise BlockError(f"{mapped.top}: instance {i.name} is a {i.cell}, a cell in none of the libraries")
        path, ports = subckt_ports(netlists, i.cell)
        subckts.setdefault(i.cell, subckt_text(path, i.cell))
        logic = set(cv.inputs) | {cv.output}
        if set(i.pins) != logic:
            raise BlockError(f"{mapped.top}: instance {i.name} of {i.cell} connects {' '.join(sorted(i.pins))}, "
                             f"the Liberty's pins are {' '.join(sorted(logic))}")
        if set(ports) != logic | set(cv.pg):
            raise BlockError(f"cell {i.cell}: .subckt ports {' '.join(ports)} ({path}) are not the Liberty's pins "
                             f"and pg_pins {' '.join(sorted(logic | set(cv.pg)))}")
        conn, senses[i.name] = [], []
        for p in ports:
            if p in logic:
                conn.append(pin_node(i.pins[p], f"{i.name}:{p}"))
                continue
            v = cv.pg_voltage[p]
            if v not in (0.0, vdd):
                raise BlockError(f"cell {i.cell}: pg_pin {p} at {v:g} V, neither 0 nor the corner's {vdd:g} V")
            s, src = f"s{k}_{p}", f"VS{k}_{p}"
            conn.append(s)
            ground = v == 0.0
            # a ground pin's source from the pin to 0, a power pin's from vdd to the pin: each
            # reads the current the instance returns (ground) or draws (power), positive
            sense_lines.append(f"{src} {s} 0 0" if ground else f"{src} vdd {s} 0")
            senses[i.name].append((p, src, ground))
        lines.append(f"X{k} {' '.join(conn)} {i.cell}")
        of[i.name] = cv
    for p in mapped.ports:                  # output ports: their own nodes where the SPEF has them
        for b in p.bits:
            if p.direction == "output":
                pin_node(b, b)
    unknown = [x for net, par in spef.items() if root(net, mapped.alias) in node
               for x in _nodes(par) if x not in par_node]
    if unknown:
        raise BlockError(f"{mapped.top}: the SPEF names node {unknown[0]}, no pin or port of the block")
    parasitics = []
    for net, par in spef.items():
        if root(net, mapped.alias) not in node:
            continue
        for a, b, r in par.res:
            parasitics.append(f"RW{len(parasitics)} {par_node[a]} {par_node[b]} {_fmt(r)}")
        for x, c in par.caps.items():
            parasitics.append(f"CW{len(parasitics)} {par_node[x]} 0 {_fmt(c)}")
    names = [f"* SPEF node {x} = {par_node[x]}" for net, par in spef.items() if root(net, mapped.alias) in node
             for x in sorted(_nodes(par))]
    return (lines + (["* wires (the SPEF)", *names, *parasitics] if parasitics else []), sense_lines, in_lines,
            "\n".join(subckts.values()), Flat(node, inputs, senses, of))


def _nodes(par: NetPar) -> set[str]:
    return {par.driver, *par.caps, *(x for a, b, _ in par.res for x in (a, b))}


def deck(mapped: Mapped, lib: LibView, cells: dict[str, CellView], netlists: list[Path], models: str,
         vectors: dict[str, str], spef: Path | None = None) -> tuple[str, Flat]:
    """The block's deck: one .op per vector (`vectors`: name -> bits over mapped.bits()); the
    nets' parasitics from `spef` if given."""
    vdd = lib.vdd
    inst, sense, ins, subckts, flat = flatten(mapped, cells, netlists, vdd, read_spef(spef) if spef else None)
    nodes = sorted({v for v in flat.node.values() if v not in ("0", "vdd")}, key=lambda x: int(x[1:]))
    currents = ["i(VDD)", *(f"i({src})" for s in flat.senses.values() for _, src, _ in s),
                *(f"i({src})" for src in flat.inputs.values())]
    blocks = []
    for name, bits in vectors.items():
        alters = [f"alter {flat.inputs[b]} dc={_fmt(vdd * int(v))}" for b, v in zip(mapped.bits(), bits)]
        prints = [f"print {' '.join(chunk)}" for chunk in _chunks(currents + [f"v({x})" for x in nodes], 40)]
        blocks.append("\n".join([f"echo @vector {name}", *alters, "op", *prints, "echo @end"]))
    text = _template("block.sp").substitute(
        top=mapped.top, temp=_fmt(lib.temp), vdd=_fmt(vdd), process=lib.process, models=models,
        options=LEAK_OPTIONS, subckts=subckts, ninst=len(inst), instances="\n".join(inst),
        senses="\n".join(sense), inputs="\n".join(ins), vectors="\n".join(blocks))
    return text, flat


def _chunks(xs: list[str], n: int) -> list[list[str]]:
    return [xs[i:i + n] for i in range(0, len(xs), n)]


# ---- reading --------------------------------------------------------------------------------
@dataclass
class VectorRun:
    """One vector's .op: per instance (ground side, supply side) in W, per net its voltage."""
    instances: dict[str, tuple[float, float]]
    supply: float           # W the VDD source delivers
    inputs: float           # W the primary inputs' sources deliver
    levels: dict[str, float]    # net -> V


_LINE = re.compile(r"^\s*([iv]\([\w.#]+\))\s*=\s*(\S+)\s*$", re.I)


def read(out: str, vectors: dict[str, str], bits: list[str], flat: Flat, vdd: float,
         where: str) -> dict[str, VectorRun]:
    """Every vector's block of the run's output (`vectors`: name -> its bits over `bits`, the
    primary input bits): each printed value must be there and read; a vector missing, cut
    short, or a value line that does not read is an error naming it."""
    got: dict[str, list[str]] = {}
    cur = None
    for line in out.splitlines():
        if line.startswith("@vector "):
            cur = line.split(maxsplit=1)[1].strip()
            got[cur] = []
        elif line.startswith("@end"):
            if cur is not None:
                got[cur].append("@end")
            cur = None
        elif cur is not None:
            got[cur].append(line)
    res = {}
    for vec in vectors:
        if vec not in got:
            raise BlockError(f"{where}: vector {vec}: no output (the run stopped before it)")
        if not got[vec] or got[vec][-1] != "@end":
            raise BlockError(f"{where}: vector {vec}: output cut short (no @end)")
        vals = {}
        for line in got[vec][:-1]:
            m = _LINE.match(line)
            if m:
                try:
                    x = float(m.group(2))
                except ValueError:
                    x = math.nan
                if not math.isfinite(x):
                    raise BlockError(f"{where}: vector {vec}: {m.group(1)} = {m.group(2)!r} is not a number")
                vals[m.group(1).lower()] = x
            elif re.match(r"^\s*[iv]\(", line, re.I):
                raise BlockError(f"{where}: vector {vec}: an output line that cannot be read: {line.strip()!r}")

        def need(key: str) -> float:
            if key.lower() not in vals:
                raise BlockError(f"{where}: vector {vec}: no value of {key}")
            return vals[key.lower()]

        insts = {}
        for name, s in flat.senses.items():
            g = vdd * sum(need(f"i({src})") for _, src, ground in s if ground)
            p = vdd * sum(need(f"i({src})") for _, src, ground in s if not ground)
            insts[name] = (g, p)
        supply = -vdd * need("i(VDD)")
        # a source at V delivers -V x i (ngspice's branch current flows into its + node)
        inputs = sum(-vdd * int(v) * need(f"i({flat.inputs[b]})") for b, v in zip(bits, vectors[vec]))
        levels = {net: need(f"v({x})") for net, x in flat.node.items() if x not in ("0", "vdd")}
        res[vec] = VectorRun(insts, supply, inputs, levels)
    return res


# ---- the verdict ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    """One judged figure: a vector's total, one instance in one vector, or a vector's worst net level."""
    vector: str
    what: str               # 'total' | 'instance' | 'level'
    name: str               # the top, the instance, or the net
    sta: float | None       # W (OpenSTA); None for a level
    spice: float            # W (ngspice), or V from the net's rail for a level
    limit: float            # the largest |sta - spice| (W) or deviation (V) within the gate
    ok: bool
    cell: str = ""
    state: str = ""
    input_off: float = 0.0  # V: an instance's input farthest from its rail (a driven 0 above ground)

    @property
    def error(self) -> float:
        """(sta - spice) / |spice|; a level's deviation in V."""
        if self.sta is None:
            return self.spice
        if not self.spice:
            return 0.0 if self.sta == self.spice else math.inf
        return (self.sta - self.spice) / abs(self.spice)

    def line(self) -> str:
        verdict = "within" if self.ok else "MISSED"
        if self.what == "level":
            return (f"{self.vector}: worst net {self.name} {self.spice * 1e3:.3g} mV from its rail, {verdict} "
                    f"{self.limit * 1e3:.3g} mV")
        who = (f"instance {self.name} ({self.cell} {self.state})" if self.what == "instance"
               else f"total of {self.name}")
        return (f"{self.vector}: {who}: OpenSTA {self.sta:.6g} W, ngspice {self.spice:.6g} W, "
                f"{_pct(self.error)}, {verdict} {self.limit:.3g} W")


def _pct(x: float) -> str:
    return f"{x:+.3%}" if math.isfinite(x) else "inf"


def limit(what: str, spice: float) -> float:
    """The gate's bound on |sta - spice| (W) for a figure of kind `what` (GATES)."""
    rel, floor = GATES[what]
    return max(rel * abs(spice), floor or 0.0)


def within(sta: float, spice: float, bound: float) -> bool:
    """|sta - spice| <= bound; not a number, or an infinite value, fails."""
    return math.isfinite(sta) and math.isfinite(spice) and abs(sta - spice) <= bound


def states(mapped: Mapped, flat: Flat, run: VectorRun, vdd: float) -> dict[str, str]:
    """Each instance's input state in the run, from its input nets' levels ('A=1 B=0')."""
    out = {}
    for i in mapped.insts:
        cv = flat.cells[i.name]
        out[i.name] = " ".join(f"{p}={int(_level(i.pins[p], mapped, run, vdd) > vdd / 2)}" for p in cv.inputs)
    return out


def _level(net: str, mapped: Mapped, run: VectorRun, vdd: float) -> float:
    net = root(net, mapped.alias)
    return {"1'b0": 0.0, "1'b1": vdd}.get(net, run.levels.get(net, math.nan))


def verdict(mapped: Mapped, flat: Flat, sta: dict[str, tuple[float, dict[str, float]]],
            runs: dict[str, VectorRun], vdd: float) -> list[Row]:
    """Per vector: its total, every instance, and its worst net level, each judged (GATES,
    LEVEL).  An instance OpenSTA did not report, or ngspice did not measure, is an error."""
    rows = []
    for vec, r in runs.items():
        total, per = sta[vec]
        spice_total = sum(g for g, _ in r.instances.values())
        lim = limit("total", spice_total)
        rows.append(Row(vec, "total", mapped.top, total, spice_total, lim, within(total, spice_total, lim)))
        st = states(mapped, flat, r, vdd)
        for i in mapped.insts:
            if i.name not in per:
                raise BlockError(f"vector {vec}: OpenSTA reported no leakage of instance {i.name}")
            if i.name not in r.instances:
                raise BlockError(f"vector {vec}: ngspice measured no leakage of instance {i.name}")
            g = r.instances[i.name][0]
            lim = limit("instance", g)
            off = max(min(abs(x), abs(x - vdd)) for x in (_level(i.pins[p], mapped, r, vdd)
                                                          for p in flat.cells[i.name].inputs))
            rows.append(Row(vec, "instance", i.name, per[i.name], g, lim, within(per[i.name], g, lim), i.cell,
                            st[i.name], off))
        net, dev = worst_level(r.levels, vdd)
        rows.append(Row(vec, "level", net, None, dev, LEVEL * vdd, dev <= LEVEL * vdd))
    return rows


def worst_level(levels: dict[str, float], vdd: float) -> tuple[str, float]:
    """(net, V): the net farthest from its nearer rail (not a number is farthest of all)."""
    worst, dev = "", -1.0
    for net, v in sorted(levels.items()):
        d = min(abs(v), abs(v - vdd)) if math.isfinite(v) else math.inf
        if d > dev:
            worst, dev = net, d
    if not worst:
        raise BlockError("the block has no net to read a level of")
    return worst, dev
