"""The check's own reading of a Liberty file, on liberty-parser's parse tree.

Apart from crell.liberty (what the writer and the benches use): every value is taken as
the file states it, in its own units, and turned into SI here; a missing or unreadable
entry is a CheckError naming the file, the cell and the entry.  Tables take their index
from the group, else from the `lu_table_template` they name.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..errors import CrellError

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
        x = float(str(v).strip())
    except ValueError:
        x = math.nan
    if not math.isfinite(x):
        raise CheckError(f"{where}: {_s(v)!r} is not a number")
    return x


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

    def need(group, key, where):
        v = group[key]
        if v is None:
            raise CheckError(f"{where}: no {key}")
        return v

    w = str(path)
    time = _unit(need(lib, "time_unit", w), "s", f"{w}: time_unit")
    power = _unit(need(lib, "leakage_power_unit", w), "w", f"{w}: leakage_power_unit")
    cu = need(lib, "capacitive_load_unit", w)
    try:
        cap = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12}[_s(cu[1]).lower()]
    except (KeyError, IndexError, TypeError, ValueError):
        raise CheckError(f"{w}: capacitive_load_unit {cu!r} is not (number, ff|pf)") from None
    th = {}
    for k in THRESHOLDS:
        th[k] = float(need(lib, k, w))
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            vmap[_s(a.value[0])] = float(a.value[1])
    oc_name = _s(lib["default_operating_conditions"] or "")
    ocs = {_s(g.args[0]): g for g in lib.get_groups("operating_conditions")}
    oc = ocs.get(oc_name)
    temp = float(oc["temperature"]) if oc is not None and oc["temperature"] is not None else float(need(lib, "nom_temperature", w))
    vdd = float(oc["voltage"]) if oc is not None and oc["voltage"] is not None else float(need(lib, "nom_voltage", w))
    process = oc_name.split("_")[0] if oc_name else ""
    dmt = lib["default_max_transition"]
    templates = {_s(g.args[0]): g for g in lib.get_groups("lu_table_template")}

    cells = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        where = f"{w}: cell {name}"
        pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
        inputs = [n for n, p in pins.items() if _s(p["direction"]) == "input"]
        outs = [n for n, p in pins.items() if _s(p["direction"]) == "output"]
        if len(outs) != 1:
            raise CheckError(f"{where}: {len(outs)} output pins (the check takes cells of one output)")
        out = pins[outs[0]]
        pg, pgv = {}, {}
        for g in c.get_groups("pg_pin"):
            n = _s(g.args[0])
            pg[n] = _s(need(g, "pg_type", f"{where} pg_pin {n}"))
            vn = _s(need(g, "voltage_name", f"{where} pg_pin {n}"))
            if vn not in vmap:
                raise CheckError(f"{where} pg_pin {n}: voltage_name {vn} has no voltage_map")
            pgv[n] = vmap[vn]
        leak = []
        for g in c.get_groups("leakage_power"):
            if g["when"] is None or g["value"] is None:
                raise CheckError(f"{where}: a leakage_power group without when or value")
            leak.append((_s(g["when"]), float(g["value"]) * power))
        groups = []
        for t in out.get_groups("timing"):
            rp = _s(need(t, "related_pin", f"{where} timing"))
            sense = _s(t["timing_sense"] or "")
            gw = f"{where} timing related_pin {rp} {sense}"
            tables = {}
            for k in TABLES:
                g = t.get_group(k) if any(x.group_name == k for x in t.groups) else None
                if g is None:
                    raise CheckError(f"{gw}: no {k} table")
                tw = f"{gw} {k}"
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
            groups.append(TimingGroup(rp, sense, tables))
        caps = {}
        for n in inputs:
            caps[n] = {}
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pins[n][k] is not None:
                    caps[n][k] = _number(pins[n][k], f"{where} pin {n} {k}") * cap
        mc, mt = out["max_capacitance"], out["max_transition"]
        cl = c["cell_leakage_power"]
        cells[name] = CellView(name, inputs, outs[0], _s(out["function"] or ""), pg, pgv, leak,
                               float(cl) * power if cl is not None else None, groups,
                               float(mc) * cap if mc is not None else None,
                               float(mt) * time if mt is not None else None, caps)
    if not cells:
        raise CheckError(f"{w}: no cell group")
    return LibView(path, time, cap, power, temp, vdd, process, th,
                   float(dmt) * time if dmt is not None else None, cells)
