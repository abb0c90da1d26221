"""The check's own reading of a Liberty file, on liberty-parser's parse tree.

Apart from crell.liberty (what the writer and the benches use): every value is taken as
the file states it, in its own units, and turned into SI here; a missing or unreadable
entry is a CheckError naming the file, the cell and the entry.  Tables take their index
from the group, else from the `lu_table_template` they name.  An entry that does not read
(a number that is not one, a `function`, `when` or `sdf_cond` that does not parse, a
`timing_sense` not one of the three, a `related_pin` not one pin name) is an error naming the
file and its line.  A timing group's `when` and `sdf_cond` are None where not written.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..errors import CrellError
from .logic import LogicError, parse, parse_sdf

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class CheckError(CrellError):
    """A check that cannot run or read its input: it names the file, cell, entry or deck."""


def header_text(kit_liberty: Path) -> str:
    """The kit Liberty's header: its lines before the first cell, read here as text (apart
    from crell.liberty.header); unreadable is an error naming the file."""
    head = []
    try:
        with open(kit_liberty) as f:
            for line in f:
                if re.match(r"\s*cell\s*\(", line):
                    break
                head.append(line)
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{kit_liberty}: cannot read the kit's Liberty: {getattr(e, 'strerror', None) or e}") from None
    return "".join(head)


def _s(v) -> str:
    return str(v).strip().strip('"')


def _nums(v, where: str) -> list[float]:
    parts = v if isinstance(v, list) else [v]
    try:
        return [float(x) for p in parts for x in _s(p).replace("\\", "").split(",") if x.strip()]
    except ValueError:
        raise CheckError(f"{where}: not a list of numbers: {v}") from None


def _number(v, where: str) -> float:
    """A single finite number, else an error naming the entry."""
    try:
        x = float(_s(v))
    except ValueError:
        x = math.nan
    if not math.isfinite(x):
        raise CheckError(f"{where}: {_s(v)!r} is not a number")
    return x


def _group(kind: str, name: str | None = None) -> str:
    """A pattern of the line opening a group: `kind (name)`, or any `kind (...)`."""
    return rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)' if name is not None else rf"\b{kind}\s*\("


def _attr(name: str) -> str:
    """A pattern of the line of a simple attribute `name : ...` (not `other_name : ...`)."""
    return rf"(?:^|[\s;{{]){name}\s*:"


SENSES = ("positive_unate", "negative_unate", "non_unate")
_PIN_NAME = re.compile(r"[A-Za-z_][\w\[\]\.]*")


def _unit(text, what: str, where: str) -> float:
    """SI value of a Liberty unit string such as "1ns", "1nW", "1mA"."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]?)([a-zA-Z]+)\s*", _s(text))
    if not m or m.group(3).lower() != what or m.group(2).lower() not in _SI:
        raise CheckError(f"{where}: {text!r} is not a unit of {what}")
    return float(m.group(1)) * _SI[m.group(2).lower()]


@dataclass
class Table:
    slews: np.ndarray       # s, index_1 (input_net_transition)
    loads: np.ndarray       # F, index_2 (total_output_net_capacitance)
    values: np.ndarray      # s, [slew, load]


@dataclass
class TimingGroup:
    related_pin: str
    sense: str
    tables: dict[str, Table]
    when: str | None = None         # None: not written
    sdf_cond: str | None = None


@dataclass
class CellView:
    name: str
    inputs: list[str]                   # input pins, in file order
    output: str
    function: str
    pg: dict[str, str]                  # pg_pin -> pg_type
    pg_voltage: dict[str, float]        # pg_pin -> V, from its voltage_name in voltage_map
    leakage: list[tuple[str, float]]    # (when, W), file order
    cell_leakage: float | None          # W
    timing: list[TimingGroup]
    max_capacitance: float | None       # F
    max_transition: float | None        # s, the output pin's
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)   # pin -> attr -> F


@dataclass
class LibView:
    path: Path
    time: float                 # s per time unit
    cap: float                  # F per capacitive load unit
    power: float                # W per leakage power unit
    temp: float                 # C, nom_temperature
    vdd: float                  # V, nom_voltage
    process: str                # the default operating conditions' process name ("tt")
    th: dict[str, float]        # Liberty's threshold and derate attributes, as numbers
    default_max_transition: float | None    # s
    cells: dict[str, CellView]
    operating_conditions: str = ""          # the default operating conditions' name ("tt_025C_1v80")


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def read(path: Path) -> LibView:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: cannot read Liberty: {getattr(e, 'strerror', None) or e}") from None
    try:
        lib = parse_liberty(text)
    except Exception as e:
        raise CheckError(f"{path}: cannot parse Liberty: {str(e).splitlines()[0] if str(e) else type(e).__name__}") from None

    w = str(path)
    lines = text.splitlines()

    def at(what: str, *steps: tuple[str, int]) -> str:
        """`what`, after the file and, where found, its line: each step (pattern, n) goes to the
        n-th (from 0) line matching the pattern, searching on from the last step's line (a
        group, a group in it, then an entry of it)."""
        i = 0
        for pat, n in steps:
            rx = re.compile(pat)
            i = next(itertools.islice((j for j in range(i, len(lines)) if rx.search(lines[j])), n, None), None)
            if i is None:
                return f"{w}: {what}"
        return f"{w}:{i + 1}: {what}"

    def need(group, key, where):
        v = group[key]
        if v is None:
            raise CheckError(f"{where}: no {key}")
        return v

    time = _unit(need(lib, "time_unit", w), "s", f"{w}: time_unit")
    power = _unit(need(lib, "leakage_power_unit", w), "w", f"{w}: leakage_power_unit")
    cu = need(lib, "capacitive_load_unit", w)
    try:
        cap = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12}[_s(cu[1]).lower()]
    except (KeyError, IndexError, TypeError, ValueError):
        raise CheckError(f"{w}: capacitive_load_unit {cu!r} is not (number, ff|pf)") from None
    th = {}
    for k in THRESHOLDS:
        th[k] = _number(need(lib, k, w), at(k, (_attr(k), 0)))
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            n = _s(a.value[0])
            vmap[n] = _number(a.value[1] if len(a.value) > 1 else None,
                              at(f"voltage_map ({n})", (rf'\bvoltage_map\s*\(\s*"?{re.escape(n)}"?\s*,', 0)))
    oc_name = _s(lib["default_operating_conditions"] or "")
    ocs = {_s(g.args[0]): g for g in lib.get_groups("operating_conditions")}
    oc = ocs.get(oc_name)
    oc_at = ((_group("operating_conditions", oc_name), 0),) if oc is not None else ()
    temp = (_number(oc["temperature"], at("temperature", *oc_at, (_attr("temperature"), 0)))
            if oc is not None and oc["temperature"] is not None
            else _number(need(lib, "nom_temperature", w), at("nom_temperature", (_attr("nom_temperature"), 0))))
    vdd = (_number(oc["voltage"], at("voltage", *oc_at, (_attr("voltage"), 0)))
           if oc is not None and oc["voltage"] is not None
           else _number(need(lib, "nom_voltage", w), at("nom_voltage", (_attr("nom_voltage"), 0))))
    process = oc_name.split("_")[0]     # the models' section: "tt" of "tt_025C_1v80"
    if not process:
        raise CheckError(f"{at('default_operating_conditions', (_attr('default_operating_conditions'), 0))}: "
                         f"{oc_name!r} names no process before '_'" if oc_name
                         else f"{w}: no default_operating_conditions: no process for the models")
    dmt = lib["default_max_transition"]
    dmt = _number(dmt, at("default_max_transition", (_attr("default_max_transition"), 0))) if dmt is not None else None
    templates = {_s(g.args[0]): g for g in lib.get_groups("lu_table_template")}

    cells = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        where = f"{w}: cell {name}"
        cg = (_group("cell", name), 0)
        pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
        inputs = [n for n, p in pins.items() if _s(p["direction"]) == "input"]
        outs = [n for n, p in pins.items() if _s(p["direction"]) == "output"]
        if len(outs) != 1:
            raise CheckError(f"{where}: {len(outs)} output pins (the check takes cells of one output)")
        out = pins[outs[0]]
        og = (_group("pin", outs[0]), 0)
        pg, pgv = {}, {}
        for g in c.get_groups("pg_pin"):
            n = _s(g.args[0])
            pg[n] = _s(need(g, "pg_type", f"{where} pg_pin {n}"))
            vn = _s(need(g, "voltage_name", f"{where} pg_pin {n}"))
            if vn not in vmap:
                raise CheckError(f"{where} pg_pin {n}: voltage_name {vn} has no voltage_map")
            pgv[n] = vmap[vn]
        leak = []
        for k, g in enumerate(c.get_groups("leakage_power")):
            lg = (_group("leakage_power"), k)
            lw = f"cell {name} leakage_power group {k + 1}"
            if g["when"] is None or g["value"] is None:
                raise CheckError(f"{at(lw, cg, lg)}: a leakage_power group without when or value")
            when = _s(g["when"])
            try:
                parse(when)
            except LogicError as e:
                raise CheckError(f"{at(lw + ' when', cg, lg, (_attr('when'), 0))}: {e}") from None
            leak.append((when, _number(g["value"], at(lw + " value", cg, lg, (_attr("value"), 0))) * power))
        if out["function"] is None:
            raise CheckError(f"{at(f'cell {name} pin {outs[0]}', cg, og)}: no function")
        function = _s(out["function"])
        try:
            _, names = parse(function)
            if names - set(inputs):
                raise LogicError(f"'{function}' names {', '.join(sorted(names - set(inputs)))}, not an input pin")
        except LogicError as e:
            raise CheckError(f"{at(f'cell {name} pin {outs[0]} function', cg, og, (_attr('function'), 0))}: {e}") from None
        groups = []
        for i, t in enumerate(out.get_groups("timing")):
            tg = (_group("timing"), i)
            gat = lambda what, *more: at(f"cell {name} timing group {i + 1}{what}", cg, og, tg, *more)
            rp = _s(need(t, "related_pin", gat("")))
            if not _PIN_NAME.fullmatch(rp):
                raise CheckError(f"{gat(' related_pin', (_attr('related_pin'), 0))}: {rp!r} is not one pin name")
            sense = _s(t["timing_sense"] or "")
            if t["timing_sense"] is not None and sense not in SENSES:
                raise CheckError(f"{gat(' timing_sense', (_attr('timing_sense'), 0))}: {sense!r} is not "
                                 f"{', '.join(SENSES[:-1])} or {SENSES[-1]}")
            cond = {}
            for k, reader in (("when", parse), ("sdf_cond", parse_sdf)):
                cond[k] = _s(t[k]) if t[k] is not None else None
                try:
                    if cond[k] is not None:
                        reader(cond[k])
                except LogicError as e:
                    raise CheckError(f"{gat(' ' + k, (_attr(k), 0))}: {e}") from None
            gw = at(f"cell {name} timing related_pin {rp} {sense}", cg, og, tg)
            tables = {}
            for k in TABLES:
                g = t.get_group(k) if any(x.group_name == k for x in t.groups) else None
                if g is None:
                    raise CheckError(f"{gw}: no {k} table")
                tw = at(f"cell {name} timing related_pin {rp} {sense} {k}", cg, og, tg, (_group(k), 0))
                tpl = templates.get(_s(g.args[0])) if g.args else None
                i1 = g["index_1"] if g["index_1"] is not None else (tpl["index_1"] if tpl is not None else None)
                i2 = g["index_2"] if g["index_2"] is not None else (tpl["index_2"] if tpl is not None else None)
                if i1 is None or i2 is None or g["values"] is None:
                    raise CheckError(f"{tw}: no index_1, index_2 or values")
                rows = g.get_attributes("values")[0]
                vals = [_nums(r, tw) for r in (rows if isinstance(rows, list) else [rows])]
                if len({len(r) for r in vals}) != 1:
                    raise CheckError(f"{tw}: rows of values of unequal length")
                vals = np.array(vals)
                s, l = np.array(_nums(i1, tw)) * time, np.array(_nums(i2, tw)) * cap
                if vals.shape != (len(s), len(l)):
                    raise CheckError(f"{tw}: values are {vals.shape[0]} x {vals.shape[1] if vals.ndim > 1 else 0}, "
                                     f"the index {len(s)} x {len(l)}")
                if (np.diff(s) <= 0).any() or (np.diff(l) <= 0).any():
                    raise CheckError(f"{tw}: index not increasing")
                tables[k] = Table(s, l, vals * time)
            groups.append(TimingGroup(rp, sense, tables, cond["when"], cond["sdf_cond"]))
        caps = {}
        for n in inputs:
            caps[n] = {}
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pins[n][k] is not None:
                    caps[n][k] = _number(pins[n][k], at(f"cell {name} pin {n} {k}", cg, (_group("pin", n), 0),
                                                        (_attr(k), 0))) * cap
        num = lambda v, what, *steps: _number(v, at(f"cell {name} {what}", cg, *steps)) if v is not None else None
        mc = num(out["max_capacitance"], f"pin {outs[0]} max_capacitance", og, (_attr("max_capacitance"), 0))
        mt = num(out["max_transition"], f"pin {outs[0]} max_transition", og, (_attr("max_transition"), 0))
        cl = num(c["cell_leakage_power"], "cell_leakage_power", (_attr("cell_leakage_power"), 0))
        cells[name] = CellView(name, inputs, outs[0], function, pg, pgv, leak,
                               cl * power if cl is not None else None, groups,
                               mc * cap if mc is not None else None,
                               mt * time if mt is not None else None, caps)
    if not cells:
        raise CheckError(f"{w}: no cell group")
    return LibView(path, time, cap, power, temp, vdd, process, th,
                   dmt * time if dmt is not None else None, cells, oc_name)
