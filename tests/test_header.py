"""The written Liberty's header, field by field, against its sources; a mismatch names the field
and both values.

Sources, one per field (`Want.source`):
- "kit": the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` header: `technology`, `delay_model`,
  `bus_naming_style`, the units, the `default_*` values (`default_max_transition` among them),
  the thresholds, `slew_derate_from_library`, `nom_process`, `voltage_map`, and the
  `operating_conditions`' `process` and `tree_type`;
- "corner": the corner asked for (tt, 1.8 V, the temperature): `nom_temperature`, `nom_voltage`,
  `default_operating_conditions`, the `operating_conditions`' name, `voltage` and `temperature`,
  the library's name.  Crell writes the corner's temperature by design; the kit's own other
  corner files do the same (its tt_100C_1v80 header: `nom_temperature` 100).  At 25 C the corner's
  values are the kit's own (`test_the_corner_at_25C_is_the_kits_own`);
- "kit cells": the `pg_pin` groups (names, `pg_type`, `related_bias_pin`, `voltage_name`) and the
  signal pins' `related_power_pin`/`related_ground_pin` of the kit's cells of the functions
  Crell characterises (KIT_CELLS; they agree with one another);
- "grid": the `lu_table_template`s' indexes against the grid Crell states it uses
  (crell.benches.timing SLEWS and LOADS; the README: 10 input slews x 8 loads, a load axis
  extended past 0.15 pF from the same 0.5 fF, its end rounded up to two digits, in steps no wider
  than the default's), in the kit's units; the variables against the kit's delay template
  (`del_1_7_7`); the template's name against the shape Crell names it by.

The test reads every file with its own reader (`read`, below): no Crell header code, no
liberty-parser (which reads the kit's header once more, as a check of the reader).
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from crell.benches import timing        # the grid Crell states it uses: SLEWS, LOADS

from conftest import ROOT, TEMPS

KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
# the kit's cells of the functions Crell characterises (spine and family)
KIT_CELLS = ("inv_1", "buf_1", "nand2_1", "nand3_1", "nor3_1", "o21ai_1", "a21oi_1", "o311ai_0",
             "a221oi_1", "xor2_1")
KIT_DELAY_TEMPLATE = "del_1_7_7"        # the template the kit's delay tables name
VDD = 1.8           # the corner asked for: tt at 1.8 V (Crell asks for no other supply)
SAMPLES = ROOT / "samples" / "sky130"
TEMPLATE = "crell_delay_template"


# ---- a small Liberty reader of the test's own ---------------------------------------------
class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: list[tuple[str, list[str], int]] = field(default_factory=list)     # (name, values, line)
    groups: list["Group"] = field(default_factory=list)

    def values(self, name: str) -> list[list[str]]:
        return [v for n, v, _ in self.attrs if n == name]

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


_TOKEN = re.compile(r'"[^"\n]*"|/\*.*?\*/|\\[ \t]*\n|[{}();:,]|[^\s{}();:,"\\]+|\s+', re.S)
_PUNCT = set("{}();:,")


def _tokens(text: str, where, first_line: int) -> list[tuple[str, int]]:
    out, pos, line = [], 0, first_line
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{where}:{line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group()
        if not (tok[0].isspace() or tok.startswith("/*") or tok[0] == "\\"):
            out.append((tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def read(text: str, where, first_line: int = 1) -> Group:
    """One Liberty group (`name (args) { ... }`) of simple (`a : v ;`) and complex (`a (v, ...) ;`)
    attributes and groups; quotes dropped.  Anything else is an error naming file and line."""
    toks = _tokens(text, where, first_line)
    pos = 0

    def take(want: str | None = None) -> tuple[str, int]:
        nonlocal pos
        if pos >= len(toks):
            raise LibertyError(f"{where}:{toks[-1][1] if toks else first_line}: unexpected end of file")
        tok, line = toks[pos]
        if (want is not None and tok != want) or (want is None and tok in _PUNCT):
            raise LibertyError(f"{where}:{line}: expected {want or 'a name or value'}, found {tok!r}")
        pos += 1
        return tok, line

    def value() -> str:
        tok, _ = take()
        return tok[1:-1] if tok.startswith('"') else tok

    def peek() -> str | None:
        return toks[pos][0] if pos < len(toks) else None

    def statement(parent: Group | None) -> Group | None:
        name, line = take()
        if peek() == ":" and parent is not None:
            take(":")
            v = value()
            take(";")
            parent.attrs.append((name, [v], line))
            return None
        take("(")
        args = []
        while peek() not in (")", None):
            args.append(value())
            if peek() == ",":
                take(",")
            elif peek() not in (")", None):
                raise LibertyError(f"{where}:{toks[pos][1]}: expected ',' or ')', found {toks[pos][0]!r}")
        take(")")
        if peek() == ";":
            take(";")
            if parent is None:
                raise LibertyError(f"{where}:{line}: expected a group, found attribute {name}")
            parent.attrs.append((name, args, line))
            return None
        take("{")
        g = Group(name, args, line)
        while peek() not in ("}", None):
            statement(g)
        take("}")
        if parent is not None:
            parent.groups.append(g)
        return g

    top = statement(None)
    if pos != len(toks):
        raise LibertyError(f"{where}:{toks[pos][1]}: text after the library group")
    return top


def _line_of(text: str, index: int) -> int:
    return text.count("\n", 0, index) + 1


def kit_liberty() -> Path:
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "$PDK_ROOT") / KIT_LIB
    if not root or not path.is_file():
        pytest.fail(f"nokit: the kit's Liberty {path} is not there")
    return path


def kit_header(path: Path, text: str) -> Group:
    """The kit's library group up to its first cell (closed there)."""
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise LibertyError(f"{path}: no cell group")
    return read(text[:m.start()] + "}\n", path)


def kit_cell(path: Path, text: str, name: str) -> Group:
    """The kit's cell group `name`, its braces matched."""
    m = re.search(rf'^\s*cell\s*\(\s*"{re.escape(name)}"\s*\)\s*\{{', text, re.M)
    if not m:
        raise LibertyError(f"{path}: no cell {name}")
    depth = 0
    for k in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return read(text[m.start():k + 1], path, _line_of(text, m.start()))
    raise LibertyError(f"{path}:{_line_of(text, m.start())}: cell {name} is not closed")


# ---- the specification --------------------------------------------------------------------
@dataclass(frozen=True)
class Want:
    value: tuple
    source: str         # "kit", "corner", "kit cells", "grid"
    kinds: str          # per value: "s" text, "n" number


@dataclass(frozen=True)
class Miss:
    field: str
    written: object
    want: object
    source: str
    where: str = ""

    def __str__(self) -> str:
        at = f"{self.where}: " if self.where else ""
        return f"{at}{self.field}: written {self.written!r}, {self.source} {self.want!r}"


KIT_TEXT = ("delay_model", "bus_naming_style", "time_unit", "voltage_unit", "leakage_power_unit",
            "current_unit", "pulling_resistance_unit")
KIT_NUMS = ("default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
            "default_input_pin_cap", "default_max_transition", "default_output_pin_cap",
            "default_leakage_power_density", "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process")
CORNER_ATTRS = ("nom_temperature", "nom_voltage", "default_operating_conditions")
OP_FIELDS = ("process", "voltage", "temperature", "tree_type")
PG_ATTRS = ("pg_type", "related_bias_pin", "voltage_name")
PIN_ATTRS = ("related_power_pin", "related_ground_pin")


def _convert(values: list[str], kinds: str):
    """The values as `kinds` says (numbers as floats), or None if they are not that."""
    if len(values) != len(kinds):
        return None
    try:
        return tuple(float(v) if k == "n" else v for v, k in zip(values, kinds))
    except ValueError:
        return None


def _si(text: str, scales: dict[str, float], where: str) -> float:
    m = re.fullmatch(r"([0-9.]+)([a-zA-Z]+)", text)
    if not m or m.group(2).lower() not in scales:
        raise LibertyError(f"{where}: unit {text!r} not read")
    return float(m.group(1)) * scales[m.group(2).lower()]


def corner_name(temp: float, vdd: float) -> str:
    """As the kit names its corners (tt_025C_1v80, tt_100C_1v80, ff_n40C_1v95)."""
    t = int(round(temp))
    return f"tt_{'n%02d' % -t if t < 0 else '%03d' % t}C_" + f"{vdd:.2f}".replace(".", "v")


@dataclass
class Spec:
    header: dict[str, Want]             # top-level attributes; voltage_map as "voltage_map NAME"
    op: dict[str, Want]                 # operating_conditions: "name" and OP_FIELDS
    pg: dict[str, dict[str, str]]       # pg_pin -> attribute -> value (kit cells)
    pins: dict[str, str]                # related_power_pin / related_ground_pin (kit cells)
    variables: tuple[str, str]          # the kit's delay template's variable_1, variable_2
    time_unit: float                    # s, from the kit's header
    cap_unit: float                     # F
    corner: str                         # the corner's name


@lru_cache(maxsize=4)
def _kit(path: Path) -> tuple[Group, dict, dict, tuple]:
    """The kit's header, its kit cells' pg_pins and related pins, its delay template's variables."""
    text = path.read_text()
    head = kit_header(path, text)
    pgs, pins = {}, {}
    for name in KIT_CELLS:
        cell = kit_cell(path, text, f"sky130_fd_sc_hd__{name}")
        pg = {str(g.args[0]): {n: v[0] for n, v, _ in g.attrs if n in PG_ATTRS} for g in cell.sub("pg_pin")}
        pgs[name] = pg
        for p in cell.sub("pin"):
            for a in PIN_ATTRS:
                got = p.values(a)
                if len(got) != 1:
                    raise LibertyError(f"{path}:{p.line}: {name} pin {p.args[0]}: {a} written {len(got)} times")
                pins.setdefault(a, set()).add(got[0][0])
    if len({repr(sorted((k, sorted(v.items())) for k, v in pg.items())) for pg in pgs.values()}) != 1:
        raise LibertyError(f"{path}: the kit cells' pg_pins differ: {pgs}")
    if any(len(v) != 1 for v in pins.values()) or set(pins) != set(PIN_ATTRS):
        raise LibertyError(f"{path}: the kit cells' related pins differ: {pins}")
    tmpl = [g for g in head.sub("lu_table_template") if g.args == [KIT_DELAY_TEMPLATE]]
    if len(tmpl) != 1:
        raise LibertyError(f"{path}: lu_table_template {KIT_DELAY_TEMPLATE} written {len(tmpl)} times")
    variables = tuple(tmpl[0].values(f"variable_{i}") for i in (1, 2))
    if any(len(v) != 1 for v in variables):
        raise LibertyError(f"{path}:{tmpl[0].line}: {KIT_DELAY_TEMPLATE}: variable_1 or variable_2 not once")
    return head, next(iter(pgs.values())), {a: v.pop() for a, v in pins.items()}, tuple(v[0][0] for v in variables)


def spec(temp: float, path: Path | None = None) -> Spec:
    """What a Liberty Crell writes at tt, VDD, `temp` must hold; an absent or unreadable kit
    field is an error naming the kit's file and the field."""
    path = path or kit_liberty()
    head, pg, pins, variables = _kit(path)

    def kit(name: str, kinds: str) -> tuple:
        got = head.values(name)
        value = _convert(got[0], kinds) if len(got) == 1 else None
        if value is None or any(isinstance(v, float) and math.isnan(v) for v in value):
            raise LibertyError(f"{path}: header field {name}: {got!r} is not one {kinds!r} value")
        return value

    want = {n: Want(kit(n, "s"), "kit", "s") for n in KIT_TEXT}
    want |= {n: Want(kit(n, "n"), "kit", "n") for n in KIT_NUMS}
    want["technology"] = Want(kit("technology", "s"), "kit", "s")
    want["capacitive_load_unit"] = Want(kit("capacitive_load_unit", "ns"), "kit", "ns")
    vmap = head.values("voltage_map")
    if not vmap:
        raise LibertyError(f"{path}: header field voltage_map: not written")
    for v in vmap:
        value = _convert(v, "sn")
        if value is None or f"voltage_map {value[0]}" in want:
            raise LibertyError(f"{path}: header field voltage_map: {v!r} not read, or written twice")
        want[f"voltage_map {value[0]}"] = Want(value[1:], "kit", "n")
    for pin, attrs in pg.items():           # every supply a pg_pin names has its voltage
        if f"voltage_map {attrs.get('voltage_name')}" not in want:
            raise LibertyError(f"{path}: header field voltage_map: no {attrs.get('voltage_name')} (pg_pin {pin})")
    name = corner_name(temp, VDD)
    want["nom_temperature"] = Want((float(temp),), "corner", "n")
    want["nom_voltage"] = Want((VDD,), "corner", "n")
    want["default_operating_conditions"] = Want((name,), "corner", "s")
    ops = head.sub("operating_conditions")
    if len(ops) != 1:
        raise LibertyError(f"{path}: operating_conditions written {len(ops)} times")
    op = {"name": Want((name,), "corner", "s"), "voltage": Want((VDD,), "corner", "n"),
          "temperature": Want((float(temp),), "corner", "n")}
    for f, kinds in (("process", "n"), ("tree_type", "s")):
        got = ops[0].values(f)
        value = _convert(got[0], kinds) if len(got) == 1 else None
        if value is None:
            raise LibertyError(f"{path}:{ops[0].line}: operating_conditions {f}: {got!r} not read")
        op[f] = Want(value, "kit", kinds)
    tu = _si(want["time_unit"].value[0], {"ns": 1e-9, "ps": 1e-12}, f"{path}: time_unit")
    cu = want["capacitive_load_unit"].value
    cap = cu[0] * _si(f"1{cu[1]}", {"pf": 1e-12, "ff": 1e-15}, f"{path}: capacitive_load_unit")
    return Spec(want, op, pg, pins, variables, tu, cap, name)


# ---- the grid Crell states it uses --------------------------------------------------------
def extended_loads(top: float) -> list[float]:
    """The README's extended load axis ending at `top` (pF): geometric from LOADS's first load,
    the fewest loads (at least LOADS's count) whose step is no wider than LOADS's last, each at
    4 digits as LOADS's are."""
    first, ratio = timing.LOADS[0] * 1e12, timing.LOADS[-1] / timing.LOADS[-2]
    n = len(timing.LOADS)
    while (top / first) ** (1 / (n - 1)) > ratio * (1 + 1e-12):
        n += 1
    return [float(f"{x:.4g}") for x in np.geomspace(first, top, n)]


def _same_axis(written, want) -> bool:
    # the grid's values have 4 digits, written with 6: 1e-9 relative only absorbs the
    # division by the unit (test_index_value_just_inside_and_just_past_the_reading_bound)
    return len(written) == len(want) and bool(np.allclose(written, want, rtol=1e-9, atol=0))


def _axis(text: str) -> list[float] | None:
    try:
        return [float(x) for x in text.split(",")]
    except ValueError:
        return None


# ---- the comparison -----------------------------------------------------------------------
def _field(misses: list[Miss], name: str, got: list[list[str]], want: Want, where: str = "") -> None:
    if not got:
        misses.append(Miss(name, "missing", want.value, want.source, where))
    elif len(got) > 1:
        misses.append(Miss(name, f"written {len(got)} times: {got}", want.value, want.source, where))
    else:
        value = _convert(got[0], want.kinds)
        if value != want.value:
            misses.append(Miss(name, tuple(got[0]) if value is None else value, want.value, want.source, where))


def compare(path: Path, s: Spec) -> list[Miss]:
    """Every header field of the written Liberty `path` against the spec; [] if all agree."""
    lib = read(Path(path).read_text(), path)
    misses: list[Miss] = []
    cells = lib.sub("cell")
    if lib.kind != "library" or len(lib.args) != 1 or not cells:
        return [Miss("library", f"{lib.kind} {lib.args}, {len(cells)} cells", "library (name) with cells", "Liberty")]
    if len(cells) == 1:
        _field(misses, "library name", [lib.args], Want((f"{cells[0].args[0]}__{s.corner}",), "corner", "s"))
    # top-level attributes: every one written has a source
    names = {n for n, _, _ in lib.attrs}
    for name, want in s.header.items():
        if name.startswith("voltage_map "):
            continue
        _field(misses, name, lib.values(name), want)
    written_map = {}
    for v in lib.values("voltage_map"):
        written_map.setdefault(v[0] if v else "", []).append(v[1:])
    for key, want in s.header.items():
        if key.startswith("voltage_map "):
            _field(misses, key, written_map.pop(key.split(" ", 1)[1], []), want)
    for k, vs in written_map.items():
        misses.append(Miss(f"voltage_map {k}", vs, "no such supply", "kit"))
    for name in sorted(names - set(s.header) - {"voltage_map"}):
        misses.append(Miss(name, lib.values(name), "no such field", "kit"))
    # operating_conditions
    ops = lib.sub("operating_conditions")
    if len(ops) != 1:
        misses.append(Miss("operating_conditions", f"written {len(ops)} times", 1, "corner"))
    for op in ops:
        _field(misses, "operating_conditions name", [op.args], s.op["name"])
        for f in OP_FIELDS:
            _field(misses, f"operating_conditions {f}", op.values(f), s.op[f])
        for n in sorted({n for n, _, _ in op.attrs} - set(OP_FIELDS)):
            misses.append(Miss(f"operating_conditions {n}", op.values(n), "no such field", "kit"))
    # table templates
    tables = [t for c in cells for p in c.sub("pin") for tg in p.sub("timing") for t in tg.groups]
    templates = lib.sub("lu_table_template")
    if tables and not templates:
        misses.append(Miss("lu_table_template", "missing", f"{TEMPLATE}...", "grid"))
    for t in templates:
        _template(misses, t, s)
    for g in lib.groups:
        if g.kind not in ("cell", "operating_conditions", "lu_table_template"):
            misses.append(Miss(g.kind, g.args, "no such group", "kit"))
    # per cell: pg_pins and the signal pins' related pins
    for c in cells:
        where = f"cell {c.args[0]}"
        pgs = {}
        for g in c.sub("pg_pin"):
            pgs.setdefault(g.args[0] if g.args else "", []).append(g)
        for pin, attrs in s.pg.items():
            got = pgs.pop(pin, [])
            if len(got) != 1:
                misses.append(Miss(f"pg_pin {pin}", f"written {len(got)} times", 1, "kit cells", where))
                continue
            for a in sorted(set(PG_ATTRS) | {n for n, _, _ in got[0].attrs}):
                if a in attrs:
                    _field(misses, f"pg_pin {pin} {a}", got[0].values(a), Want((attrs[a],), "kit cells", "s"), where)
                elif got[0].values(a):      # (the kit's physical_connection is not one Crell writes)
                    misses.append(Miss(f"pg_pin {pin} {a}", got[0].values(a), "no such field", "kit cells", where))
        for pin in pgs:
            misses.append(Miss(f"pg_pin {pin}", "written", "no such pg_pin", "kit cells", where))
        for p in c.sub("pin"):
            for a in PIN_ATTRS:
                _field(misses, f"pin {p.args[0]} {a}", p.values(a), Want((s.pins[a],), "kit cells", "s"), where)
    return misses


def _template(misses: list[Miss], t: Group, s: Spec) -> None:
    where = f"lu_table_template {t.args[0] if t.args else ''}"
    for i in (1, 2):
        _field(misses, f"lu_table_template variable_{i}", t.values(f"variable_{i}"),
               Want((s.variables[i - 1],), "kit", "s"), where)
    slews = [x / s.time_unit for x in timing.SLEWS]
    axes = []
    for i in (1, 2):
        got = t.values(f"index_{i}")
        axes.append(_axis(got[0][0]) if len(got) == 1 and len(got[0]) == 1 else None)
        if len(got) != 1:
            misses.append(Miss(f"lu_table_template index_{i}", "missing" if not got else f"written {len(got)} times",
                               slews if i == 1 else "LOADS or its extension", "grid", where))
        elif axes[-1] is None:
            misses.append(Miss(f"lu_table_template index_{i}", got[0], slews if i == 1 else "LOADS or its extension",
                               "grid", where))
    if axes[0] is not None and not _same_axis(axes[0], slews):
        misses.append(Miss("lu_table_template index_1", axes[0], slews, "grid", where))
    loads = axes[1]
    if loads is None:
        return
    default = [x / s.cap_unit for x in timing.LOADS]
    top_pf = loads[-1] * s.cap_unit * 1e12
    if len(loads) == len(default) and math.isclose(loads[-1], default[-1], rel_tol=1e-9):
        want_loads, want_name = default, TEMPLATE
    else:       # extended past LOADS's last load, its end rounded up to two digits
        want_loads = [x * 1e-12 / s.cap_unit for x in extended_loads(float(f"{top_pf:.2g}"))]
        want_name = f"{TEMPLATE}_{len(slews)}x{len(want_loads)}_{top_pf * 1e3:.4g}fF"
        if top_pf * 1e-12 <= timing.LOADS[-1]:
            want_loads = default        # an axis that ends short of LOADS's is no extension
    if not _same_axis(loads, want_loads):
        misses.append(Miss("lu_table_template index_2", loads, want_loads, "grid", where))
    _field(misses, "lu_table_template name", [t.args], Want((want_name,), "grid", "s"))
    for n in sorted({n for n, _, _ in t.attrs} - {"variable_1", "variable_2", "index_1", "index_2"}):
        misses.append(Miss(f"lu_table_template {n}", t.values(n), "no such field", "kit", where))


def assert_header(path: Path, s: Spec) -> None:
    misses = compare(path, s)
    assert not misses, f"{path}:\n" + "\n".join(map(str, misses))


# ---- the written libraries ----------------------------------------------------------------
def test_the_grid_is_the_one_the_readme_states():
    """crell.benches.timing's grid is the README's: 10 input slews x 8 loads, loads from 0.5 fF
    to 0.15 pF, the middle of both at 0.1225 ns and 0.00866 pF."""
    readme = (ROOT / "README.md").read_text()
    assert "over 10 input slews x 8 loads" in " ".join(readme.split())
    assert (len(timing.SLEWS), len(timing.LOADS)) == (10, 8)
    assert timing.LOADS[0] == pytest.approx(0.5e-15, rel=1e-12)
    assert timing.LOADS[-1] == pytest.approx(0.15e-12, rel=1e-12)
    # "input slew 0.1225 ns, load 0.00866 pF: the geometric middle of both indexes"
    assert "input slew 0.1225 ns, load 0.00866 pF" in " ".join(readme.split())
    assert float(f"{math.sqrt(timing.SLEWS[0] * timing.SLEWS[-1]) * 1e9:.4g}") == 0.1225
    assert float(f"{math.sqrt(timing.LOADS[0] * timing.LOADS[-1]) * 1e12:.3g}") == 0.00866


@pytest.mark.parametrize("temp", TEMPS)
def test_written_header_is_its_sources(spine, temp):
    """Every Liberty the spine run writes (6 cells) at 25 and 125 C: every header field, each
    cell's pg_pins and related pins, equal to their sources."""
    _, _, libs = spine[temp]
    assert len(libs) == 6
    s = spec(temp)
    for path in libs:
        assert Path(path).name.endswith(f"__{s.corner}.lib"), path
        assert_header(path, s)


def _samples() -> list[tuple[float, Path]]:
    got = [(t, p) for t in TEMPS for p in sorted(SAMPLES.rglob(f"*__{corner_name(t, VDD)}.lib"))]
    assert len(got) == len(list(SAMPLES.rglob("*.lib"))), "a sample at a corner other than TEMPS'"
    return got


@pytest.mark.parametrize("temp,path", _samples(), ids=lambda x: x.name if isinstance(x, Path) else f"{x:g}C")
def test_committed_sample_header_is_its_sources(temp, path):
    """The committed samples (samples/sky130, samples/sky130/family), read-only."""
    assert_header(path, spec(temp))


def test_the_corner_at_25C_is_the_kits_own():
    """The corner's fields at 25 C equal the kit's own header (whose corner that is)."""
    s = spec(25.0)
    head, _, _, _ = _kit(kit_liberty())
    op = head.sub("operating_conditions")[0]
    assert (s.op["name"].value[0],) == tuple(op.args) == tuple(head.values("default_operating_conditions")[0])
    for f in ("voltage", "temperature"):
        assert s.op[f].value == _convert(op.values(f)[0], "n"), f
    assert s.header["nom_temperature"].value == _convert(head.values("nom_temperature")[0], "n")
    assert s.header["nom_voltage"].value == _convert(head.values("nom_voltage")[0], "n")


def test_the_readers_agree_on_the_kits_header():
    """liberty-parser reads the kit's header to the same values as the test's reader."""
    from liberty.parser import parse_liberty
    path = kit_liberty()
    text = path.read_text()
    lib = parse_liberty(text[:re.search(r"^\s*cell\s*\(", text, re.M).start()] + "}\n")
    s = spec(25.0)
    for name in KIT_TEXT:
        assert str(lib[name]).strip('"') == s.header[name].value[0], name
    for name in KIT_NUMS:
        assert float(lib[name]) == s.header[name].value[0], name
    cap = lib["capacitive_load_unit"]
    assert (float(cap[0]), str(cap[1]).strip('"')) == s.header["capacitive_load_unit"].value
    vmap = {str(a.value[0]).strip('"'): float(a.value[1]) for a in lib.attributes if a.name == "voltage_map"}
    assert vmap == {k.split(" ", 1)[1]: w.value[0] for k, w in s.header.items() if k.startswith("voltage_map ")}
    assert len(vmap) == 8


# ---- planted: one field changed, removed or garbled ---------------------------------------
# (field, where, pattern): `val` is the value a plant changes, `stmt` the statement it removes
_V = r'"?(?P<val>[^";]*)"?'
PLANTS = [(n, "", rf"(?m)^(?P<stmt>  {n} : {_V};\n)") for n in KIT_TEXT + KIT_NUMS + CORNER_ATTRS] + [
    ("technology", "", r'(?P<stmt>  technology \( \\\n\s*"(?P<val>cmos)" \\\n\s*\);\n)'),
    ("capacitive_load_unit", "", r'(?P<stmt>  capacitive_load_unit \( \\\n\s*(?P<val>1\.0), \\\n[^;]*;\n)'),
    ("capacitive_load_unit", "", r'(?P<stmt>  capacitive_load_unit \( \\\n\s*1\.0, \\\n\s*"(?P<val>pf)"[^;]*;\n)'),
    ("voltage_map VPWR", "", r'(?P<stmt>  voltage_map \( \\\n\s*"VPWR", \\\n\s*(?P<val>[^ ]*) \\\n\s*\);\n)'),
    ("voltage_map VGND", "", r'(?P<stmt>  voltage_map \( \\\n\s*"VGND", \\\n\s*(?P<val>[^ ]*) \\\n\s*\);\n)'),
    ("operating_conditions name", "", r'operating_conditions \("(?P<val>[^"]*)"\)'),
    ("library name", "", r'library \("(?P<val>[^"]*)"\)'),
] + [(f"operating_conditions {f}", "", rf'operating_conditions \([^{{]*\{{[^}}]*?(?P<stmt>    {f} : {_V};\n)')
     for f in OP_FIELDS] + [
    ("lu_table_template name", "", r'lu_table_template \("(?P<val>[^"]*)"\)'),
    ("lu_table_template variable_1", "T", rf'lu_table_template \([^{{]*\{{[^}}]*?(?P<stmt>    variable_1 : {_V};\n)'),
    ("lu_table_template variable_2", "T", rf'lu_table_template \([^{{]*\{{[^}}]*?(?P<stmt>    variable_2 : {_V};\n)'),
    # a value inside an index: index_1's third slew, index_2's second load (not its last, which
    # names the template)
    ("lu_table_template index_1", "T",
     r'lu_table_template \([^{]*\{[^}]*?(?P<stmt>    index_1 \( \\\n\s*"[^,]*, [^,]*, (?P<val>[^,]*),[^;]*;\n)'),
    ("lu_table_template index_2", "T",
     r'lu_table_template \([^{]*\{[^}]*?(?P<stmt>    index_2 \( \\\n\s*"[^,]*, (?P<val>[^,]*),[^;]*;\n)'),
] + [(f"pg_pin {p} {a}", "C", rf'pg_pin \("{p}"\) \{{[^}}]*?(?P<stmt>      {a} : {_V};\n)')
     for p, a in (("VGND", "pg_type"), ("VGND", "related_bias_pin"), ("VGND", "voltage_name"),
                  ("VNB", "pg_type"), ("VNB", "voltage_name"), ("VPB", "pg_type"), ("VPB", "voltage_name"),
                  ("VPWR", "pg_type"), ("VPWR", "related_bias_pin"), ("VPWR", "voltage_name"))] + [
    (f"pin {p} {a}", "C", rf'pin \("{p}"\) \{{[^}}]*?(?P<stmt>      {a} : {_V};\n)')
    for p in ("A", "B", "Y") for a in PIN_ATTRS]
NUMERIC = set(KIT_NUMS) | {"nom_temperature", "nom_voltage", "voltage_map VPWR", "voltage_map VGND",
                           "operating_conditions process", "operating_conditions voltage",
                           "operating_conditions temperature", "lu_table_template index_1",
                           "lu_table_template index_2"}
PLANT_CELL = "crell_nand2"


def _changed(old: str, numeric: bool) -> str:
    return repr(float(old) * 2 + 1) if numeric else old + "x"


def _plant(text: str, pattern: str, mode: str, numeric: bool) -> str:
    hits = list(re.finditer(pattern, text))
    assert len(hits) == 1, (pattern, len(hits))
    m = hits[0]
    if mode == "remove":
        return text[:m.start("stmt")] + text[m.end("stmt"):]
    new = {"change": _changed(m["val"], numeric), "garble": "1.8V"}[mode]
    return text[:m.start("val")] + new + text[m.end("val"):]


def _where(kind: str, text: str) -> str:
    if kind == "T":
        return "lu_table_template " + re.search(r'lu_table_template \("([^"]*)"\)', text)[1]
    return f"cell {PLANT_CELL}" if kind == "C" else ""


def _planted(spine, temp, tmp_path, pattern, mode, numeric, cell=PLANT_CELL) -> tuple[Path, str]:
    lib = next(p for p in spine[temp][2] if Path(p).name.startswith(cell + "__"))
    text = Path(lib).read_text()
    copy = tmp_path / Path(lib).name
    copy.write_text(_plant(text, pattern, mode, numeric))
    return copy, text


TEMPLATE_PLANTS = [p for p in PLANTS if p[0].startswith("lu_table_template")]


@pytest.mark.parametrize("name,kind,pattern", TEMPLATE_PLANTS, ids=[p[0] for p in TEMPLATE_PLANTS])
def test_default_grid_template_changed_fails_on_that_field_alone(spine, tmp_path, name, kind, pattern):
    """The same plants in a template of the default grid (10 x 8: OAI21's at 25 C), whose
    index_2 is LOADS itself, and the NAND2's is an extended axis (10 x 9)."""
    copy, text = _planted(spine, 25.0, tmp_path, pattern, "change", name in NUMERIC, "crell_oai21_t1")
    assert 'lu_table_template ("crell_delay_template")' in text
    misses = compare(copy, spec(25.0))
    assert [(m.field, m.where) for m in misses] == [(name, _where(kind, text))], misses


@pytest.mark.parametrize("cell", ["crell_oai21_t1", PLANT_CELL])
@pytest.mark.parametrize("index", [1, 2])
@pytest.mark.parametrize("factor,fails", [(1 + 0.999e-9, False), (1 - 0.999e-9, False),
                                          (1 + 1.001e-9, True), (1 - 1.001e-9, True)])
def test_index_value_just_inside_and_just_past_the_reading_bound(spine, tmp_path, cell, index, factor, fails):
    """An index value is the grid's to 1e-9 relative (far below the 6 digits written: any digit
    changed fails): one value moved by 0.999e-9 of itself passes, by 1.001e-9 fails, above
    and below."""
    pattern = next(p[2] for p in PLANTS if p[0] == f"lu_table_template index_{index}")
    lib = next(p for p in spine[25.0][2] if Path(p).name.startswith(cell + "__"))
    text = Path(lib).read_text()
    m = re.search(pattern, text)
    copy = tmp_path / "copy.lib"
    copy.write_text(text[:m.start("val")] + repr(float(m["val"]) * factor) + text[m.end("val"):])
    misses = compare(copy, spec(25.0))
    assert [m.field for m in misses] == ([f"lu_table_template index_{index}"] if fails else []), misses


@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("name,kind,pattern", PLANTS, ids=[f"{p[0]}-{i}" for i, p in enumerate(PLANTS)])
def test_one_field_changed_fails_on_that_field_alone(spine, tmp_path, temp, name, kind, pattern):
    """A copy of the written NAND2 Liberty with one field's value changed fails on that field
    alone, naming both values."""
    copy, text = _planted(spine, temp, tmp_path, pattern, "change", name in NUMERIC)
    s = spec(temp)
    assert compare(Path(spine[temp][2][0]), s) == []
    misses = compare(copy, s)
    assert [(m.field, m.where) for m in misses] == [(name, _where(kind, text))], misses
    assert misses[0].written != misses[0].want and "missing" not in str(misses[0].written)


REMOVABLE = [p for p in PLANTS if "(?P<stmt>" in p[2]]


@pytest.mark.parametrize("name,kind,pattern", REMOVABLE, ids=[f"{p[0]}-{i}" for i, p in enumerate(REMOVABLE)])
def test_one_field_removed_fails_on_that_field_alone(spine, tmp_path, name, kind, pattern):
    """A copy with one field's statement removed fails on that field as missing."""
    copy, text = _planted(spine, TEMPS[-1], tmp_path, pattern, "remove", name in NUMERIC)
    misses = compare(copy, spec(TEMPS[-1]))
    assert [(m.field, m.where, m.written) for m in misses] == [(name, _where(kind, text), "missing")], misses


GARBLED = [p for p in PLANTS if p[0] in NUMERIC and "lu_table_template" not in p[0]] + \
          [p for p in PLANTS if p[0].startswith("lu_table_template index")]


@pytest.mark.parametrize("name,kind,pattern", GARBLED, ids=[f"{p[0]}-{i}" for i, p in enumerate(GARBLED)])
def test_one_number_garbled_fails_on_that_field_alone(spine, tmp_path, name, kind, pattern):
    """A copy with one number written `1.8V` (not a number) fails on that field."""
    copy, text = _planted(spine, TEMPS[-1], tmp_path, pattern, "garble", True)
    misses = compare(copy, spec(TEMPS[-1]))
    assert [(m.field, m.where) for m in misses] == [(name, _where(kind, text))], misses
    assert "1.8V" in str(misses[0].written)


def test_kit_temperature_copied_at_125C_fails(spine, tmp_path):
    """At 125 C, nom_temperature and the operating_conditions' temperature written as the
    kit's 25 C fail on those two fields."""
    lib = next(p for p in spine[125.0][2] if Path(p).name.startswith(PLANT_CELL + "__"))
    text = Path(lib).read_text()
    assert text.count("nom_temperature : 125.0;") == 1 and text.count("    temperature : 125.0;") == 1
    copy = tmp_path / "copy.lib"
    copy.write_text(text.replace("nom_temperature : 125.0;", "nom_temperature : 25.0;")
                    .replace("    temperature : 125.0;", "    temperature : 25.0;"))
    misses = compare(copy, spec(125.0))
    assert sorted((m.field, m.written, m.want, m.source) for m in misses) == [
        ("nom_temperature", (25.0,), (125.0,), "corner"), ("operating_conditions temperature", (25.0,), (125.0,), "corner")]


@pytest.mark.parametrize("edit,field", [
    (lambda t: t.replace("  time_unit :", '  time_unit : "1ns";\n  time_unit :', 1), "time_unit"),
    (lambda t: t.replace("  default_max_transition :", "  crell_extra : 1.0;\n  default_max_transition :", 1),
     "crell_extra"),
    (lambda t: re.sub(r'(  operating_conditions \("[^"]*"\) \{\n)', r"\1    crell_extra : 1.0;\n", t), "operating_conditions crell_extra"),
    (lambda t: re.sub(r'  operating_conditions \([^}]*\}\n', "", t), "operating_conditions"),
    (lambda t: re.sub(r'    pg_pin \("VNB"\) \{[^}]*\}\n', "", t), "pg_pin VNB"),
    (lambda t: re.sub(r'  lu_table_template \([^}]*\}\n', "", t), "lu_table_template"),
])
def test_a_field_twice_extra_or_a_group_missing_fails(spine, tmp_path, edit, field):
    """A field written twice, one with no source, or a group removed fails naming it."""
    lib = next(p for p in spine[25.0][2] if Path(p).name.startswith(PLANT_CELL + "__"))
    text = Path(lib).read_text()
    copy = tmp_path / "copy.lib"
    copy.write_text(edit(text))
    assert copy.read_text() != text
    misses = compare(copy, spec(25.0))
    assert misses and {m.field for m in misses} == {field}, misses


@pytest.mark.parametrize("old,new", [('  time_unit : "1ns";', '  time_unit : "1ns'),
                                     ("  nom_voltage : 1.8;", "  nom_voltage : 1.8"),
                                     ("  nom_process : 1.0;", "  nom_process 1.0;")])
def test_garbled_syntax_fails_naming_the_line(spine, tmp_path, old, new):
    """A header statement garbled (an open quote, no ';', no ':') is an error naming file and line."""
    lib = next(p for p in spine[25.0][2] if Path(p).name.startswith(PLANT_CELL + "__"))
    text = Path(lib).read_text()
    assert text.count(old) == 1
    copy = tmp_path / "copy.lib"
    copy.write_text(text.replace(old, new))
    line = text[:text.index(old)].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(copy))}:({line}|{line + 1}): "):
        compare(copy, spec(25.0))


@pytest.mark.parametrize("line", ['    time_unit : "1ns";\n', "    nom_process : 1.0000000000;\n",
                                  '    voltage_map("VPWR", 1.8000000000);\n', "        process : 1.0000000000;\n",
                                  "    slew_derate_from_library : 1.0000000000;\n"])
def test_a_kit_field_removed_fails_naming_it(tmp_path, line):
    """The kit's Liberty with one header field removed: the specification is an error naming
    the kit's file and the field, never a default."""
    text = kit_liberty().read_text()
    assert text.count(line) == 1
    copy = tmp_path / KIT_LIB.name
    copy.write_text(text.replace(line, ""))
    name = re.match(r"\s*(\w+)", line)[1]
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(copy))}.*{name}"):
        spec(25.0, copy)


@pytest.mark.parametrize("cut", [0, 400, 2000])
def test_a_cut_short_liberty_fails_naming_its_end(spine, tmp_path, cut):
    """A written Liberty cut short (empty, inside the header, inside the template) is an
    error naming the file, never a pass on the fields read so far."""
    lib = next(p for p in spine[25.0][2] if Path(p).name.startswith(PLANT_CELL + "__"))
    copy = tmp_path / "cut.lib"
    copy.write_text(Path(lib).read_text()[:cut])
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(copy))}:\d+: (unexpected end of file|cannot read)"):
        compare(copy, spec(25.0))
