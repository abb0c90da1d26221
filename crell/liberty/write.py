"""Write a cell's Liberty: the kit's header, then area (crell.liberty.area), pg_pins, function,
leakage per state, NLDM tables.  A pin with two timing groups (XOR2's: one per sense) gives
each its side states as `when` and `sdf_cond`: OpenSTA's write_sdf writes COND from sdf_cond
alone, and without it read_sdf puts one IOPATH's delays on both arcs.

Groups are built as liberty-parser objects and written with its formatter; the file is
written to a temp name and renamed, so a failed run leaves the last good file in place.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from ..corner import Corner
from ..errors import CrellError
from ..kit import atomic_write
from ..netlist.parse import Cell
from ..states.states import when
from .area import area, macro_sizes
from .header import TAKEN, units

Q = EscapedString
TEMPLATE = "crell_delay_template"
# the kit's pg_pin types (sky130_fd_sc_hd): (pin, pg_type, related_bias_pin)
PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class CellResult:
    """What the benches measured for one cell at one corner (SI units)."""
    cell: Cell
    function: str
    leakage: dict[str, float]                       # state -> W
    arcs: list = field(default_factory=list)        # [(Arc, tables)] from benches.timing
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)


def _attr(g: Group, name: str, value) -> None:
    g.attributes.append(Attribute(name, value))


def _nums(values) -> EscapedString:
    return Q(", ".join(f"{v:.6g}" for v in values))


def library_name(cell_name: str, corner: Corner) -> str:
    return f"{cell_name}__{corner.name}"


def library(name: str, header: Group, corner: Corner, results: list[CellResult], lef: Path) -> Group:
    """The Liberty library of `results`: the kit's header (`header`), each cell's area from the
    kit's LEF (`lef`) where it has a MACRO (crell.liberty.area)."""
    sizes = macro_sizes(lef)
    lib = Group("library", [Q(name)])
    for a in header.attributes:
        if a.name in TAKEN:
            value = a.value
            if a.name == "nom_temperature":
                value = float(corner.temp)
            elif a.name == "nom_voltage" and float(a.value) != corner.vdd:     # the corner's supply
                value = float(corner.vdd)
            lib.attributes.append(Attribute(a.name, value))
    op = Group("operating_conditions", [Q(corner.name)])
    for k, v in (("process", float(header["nom_process"])), ("voltage", corner.vdd),
                 ("temperature", float(corner.temp))):
        _attr(op, k, v)
    _attr(op, "tree_type", Q("balanced_tree"))
    lib.groups.append(op)
    _attr(lib, "default_operating_conditions", Q(corner.name))
    u = units(header)
    done = set()
    for r in results:           # one template per table size (a cell's own load axis may be longer)
        if r.arcs and template_name(r) not in done:
            done.add(template_name(r))
            lib.groups.append(_template(r, u))
    max_tr = float(header["default_max_transition"])
    for r in results:
        lib.groups.append(_cell(r, u, max_tr, sizes))
    return lib


def template_name(r: CellResult) -> str:
    """TEMPLATE for the default grid's size (10 x 8), else TEMPLATE_<slews>x<loads>_<last load
    in fF>fF (an extended load axis: crell.char); each table gives its own index_1 and index_2 too."""
    n = (len(r.slews), len(r.loads))
    return TEMPLATE if n == (10, 8) else f"{TEMPLATE}_{n[0]}x{n[1]}_{r.loads[-1] * 1e15:.4g}fF"


def _template(r: CellResult, u) -> Group:
    t = Group("lu_table_template", [Q(template_name(r))])
    _attr(t, "variable_1", "input_net_transition")
    _attr(t, "variable_2", "total_output_net_capacitance")
    t.attributes.append(Attribute("index_1", [_nums(np.array(r.slews) / u["time"])]))
    t.attributes.append(Attribute("index_2", [_nums(np.array(r.loads) / u["capacitance"])]))
    return t


def max_capacitance(r: CellResult, max_transition: float, time_unit: float | None = None) -> float:
    """The largest load (F) at which every output transition of every arc, at every input
    slew of the grid, is within `max_transition` (s): the grid's largest load if it is,
    else the load where the worst transition reaches it (linear in load, as NLDM tables
    interpolate; the worst over slews interpolated this way is never below the true one).
    With `time_unit`, from the table values as written (6 digits in that unit), so a reader
    interpolating the Liberty finds every transition there within max_transition."""
    written = (lambda v: v) if time_unit is None else np.vectorize(lambda v: float(f"{v / time_unit:.6g}") * time_unit)
    worst = np.max([np.max(written(t[k]), axis=0) for _, t in r.arcs for k in ("rise_transition", "fall_transition")],
                   axis=0)               # per load: the worst over arcs, tables and input slews
    loads = np.array(r.loads)
    if worst[-1] <= max_transition:
        return float(loads[-1])
    j = int(np.argmax(worst > max_transition))
    if j == 0:
        raise CrellError(f"{r.cell.path}:{r.cell.line} ({r.cell.name}): output transition "
                         f"{worst[0] * 1e9:.4g} ns exceeds max_transition {max_transition * 1e9:g} ns "
                         f"already at the smallest load {loads[0] * 1e12:.4g} pF")
    f = (max_transition - worst[j - 1]) / (worst[j] - worst[j - 1])
    return float(loads[j - 1] + f * (loads[j] - loads[j - 1]))


def _condition(sides, literal, conj: str, disj: str) -> str:
    """The OR over side states of the AND of each side state's literals."""
    terms = [conj.join(literal(p, v) for p, v in side) for side in sides]
    if any(not t for t in terms):
        raise CrellError("a timing group's side state names no input: no condition to write")
    return terms[0] if len(terms) == 1 else disj.join(f"({t})" if len(side) > 1 else t
                                                      for t, side in zip(terms, sides))


def timing_when(sides) -> str:
    """A timing group's `when` from its side states (benches.timing.Arc.sides): '!B', 'A&!C',
    '(A&!C)|(!A&C)'."""
    return _condition(sides, lambda p, v: p if v else f"!{p}", "&", "|")


def sdf_cond(sides) -> str:
    """The same condition as SDF writes it (Liberty's sdf_cond): "B==1'b0",
    "A==1'b1 && C==1'b0", "(A==1'b1 && C==1'b0) || (A==1'b0 && C==1'b1)"."""
    return _condition(sides, lambda p, v: f"{p}==1'b{int(v)}", " && ", " || ")


def pin_capacitances(r: CellResult) -> dict[str, tuple[float, float]]:
    """{input pin: (rise, fall) capacitance F}, each the largest over the pin's timing groups
    (benches.timing.tables).  A result with no timing groups (leakage alone) has none; else an
    input without one, or a value missing, negative or not finite, is an error naming the
    cell and pin."""
    where = f"{r.cell.path}:{r.cell.line} ({r.cell.name})"
    caps: dict[str, tuple[float, float]] = {}
    for arc, t in r.arcs:
        got = []
        for k in ("rise_capacitance", "fall_capacitance"):
            if k not in t:
                raise CrellError(f"{where}: pin {arc.pin} {arc.sense} timing group: no {k} measured")
            v = float(t[k])
            if not (math.isfinite(v) and v >= 0):
                raise CrellError(f"{where}: pin {arc.pin} {arc.sense} timing group: {k} {v:.4g} F "
                                 "is not a pin capacitance")
            got.append(v)
        old = caps.get(arc.pin)
        caps[arc.pin] = tuple(got) if old is None else (max(old[0], got[0]), max(old[1], got[1]))
    lack = [p for p in r.cell.inputs if p not in caps]
    if r.arcs and lack:
        raise CrellError(f"{where}: input pin {lack[0]}: no pin capacitance (no timing group of it)")
    return caps


def _cell(r: CellResult, u, max_transition: float, sizes: dict[str, tuple[float, float]]) -> Group:
    """The cell group; `sizes`: the kit's LEF MACRO sizes (crell.liberty.area.macro_sizes)."""
    cell = r.cell
    g = Group("cell", [Q(cell.name)])
    _attr(g, "area", round(area(cell, sizes), 4))
    leak = {st: p / u["leakage_power"] for st, p in r.leakage.items()}
    _attr(g, "cell_leakage_power", float(f"{np.mean(list(leak.values())):.6g}"))
    for st, p in leak.items():
        lp = Group("leakage_power", [])
        _attr(lp, "value", float(f"{p:.6g}"))
        _attr(lp, "when", Q(when(cell.inputs, st)))
        g.groups.append(lp)
    for pin, pg_type, bias in PG_PINS:
        pg = Group("pg_pin", [Q(pin)])
        _attr(pg, "pg_type", pg_type)
        if bias:
            _attr(pg, "related_bias_pin", Q(bias))
        _attr(pg, "voltage_name", Q(pin))
        g.groups.append(pg)
    caps = pin_capacitances(r)
    for p in cell.inputs:
        pin = Group("pin", [Q(p)])
        _attr(pin, "direction", "input")
        if caps:                # none in a result of leakage alone
            rc, fc = caps[p][0] / u["capacitance"], caps[p][1] / u["capacitance"]
            _attr(pin, "capacitance", float(f"{(rc + fc) / 2:.6g}"))
            _attr(pin, "rise_capacitance", float(f"{rc:.6g}"))
            _attr(pin, "fall_capacitance", float(f"{fc:.6g}"))
        _attr(pin, "related_power_pin", Q("VPWR"))
        _attr(pin, "related_ground_pin", Q("VGND"))
        g.groups.append(pin)
    out = Group("pin", [Q(cell.output)])
    _attr(out, "direction", "output")
    _attr(out, "function", Q(r.function))
    if r.arcs:
        mc = max_capacitance(r, max_transition * u["time"], u["time"]) / u["capacitance"]
        step = 10.0 ** (math.floor(math.log10(mc)) - 5)       # 6 digits, rounded down
        _attr(out, "max_capacitance", float(f"{math.floor(mc / step) * step:.6g}"))
        _attr(out, "max_transition", max_transition)
    _attr(out, "related_power_pin", Q("VPWR"))
    _attr(out, "related_ground_pin", Q("VGND"))
    groups = {}                 # pin -> its number of timing groups
    for arc, _ in r.arcs:
        groups[arc.pin] = groups.get(arc.pin, 0) + 1
    for arc, tables in r.arcs:
        t = Group("timing", [])
        _attr(t, "related_pin", Q(arc.pin))
        _attr(t, "timing_sense", arc.sense)
        _attr(t, "timing_type", "combinational")
        if groups[arc.pin] > 1:     # a non-unate pin: each group's side states, so SDF tells them apart
            _attr(t, "when", Q(timing_when(arc.sides)))
            _attr(t, "sdf_cond", Q(sdf_cond(arc.sides)))
        for name in TABLES:
            tab = Group(name, [Q(template_name(r))])
            tab.attributes.append(Attribute("index_1", [_nums(np.array(r.slews) / u["time"])]))
            tab.attributes.append(Attribute("index_2", [_nums(np.array(r.loads) / u["capacitance"])]))
            tab.attributes.append(Attribute("values", [_nums(row) for row in tables[name] / u["time"]]))
            t.groups.append(tab)
        out.groups.append(t)
    g.groups.append(out)
    return g


def write_library(path: Path, lib: Group) -> Path:
    atomic_write(path, f"/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */\n{lib}\n")
    return path


def merge_libraries(paths: list[Path], out: Path, name: str = "crell_merged") -> Path:
    """One Liberty holding the cells of several (ABC maps onto a single library).

    The files must share their header (one corner): anything but the library name, the table
    templates and the cell groups differing is an error.  Each template (one per load axis,
    crell.char) is written once, before the cells; two of one name that differ are an error.
    """
    from liberty.parser import parse_liberty
    from ..errors import CrellError
    merged, first, seen, templates, cell_groups = None, None, {}, {}, []
    for p in map(Path, paths):
        lib = parse_liberty(Path(p).read_text())
        cells = lib.get_groups("cell")
        rest = Group("library", [], lib.attributes, [g for g in lib.groups
                                                     if g.group_name not in ("cell", "lu_table_template")])
        if merged is None:
            merged, first, head = Group("library", [Q(name)], list(lib.attributes), list(rest.groups)), p, str(rest)
        elif str(rest) != head:
            raise CrellError(f"{p}: library header differs from {first}; cannot merge")
        for t in lib.get_groups("lu_table_template"):       # one per load axis (crell.char)
            tname = str(t.args[0]).strip('"')
            if tname in templates and str(templates[tname][0]) != str(t):
                raise CrellError(f"{p}: lu_table_template {tname} differs from {templates[tname][1]}'s; cannot merge")
            if tname not in templates:
                templates[tname] = (t, p)
        for c in cells:
            cname = str(c.args[0]).strip('"')
            if cname in seen:
                raise CrellError(f"{p}: cell {cname} also in {seen[cname]}")
            seen[cname] = p
            cell_groups.append(c)
    if merged is None:
        raise CrellError("no Liberty files to merge")
    merged.groups += [t for t, _ in templates.values()] + cell_groups     # templates before the tables naming them
    return write_library(Path(out), merged)
