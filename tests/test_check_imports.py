"""A check shares no reader or logic with what it checks: no module under crell/checks/ imports
Crell's benches, characterisation, orders, Liberty reader, netlist package or reports (read here
from every import statement of every module, at any depth), so the check reads Liberty and
netlists with its own readers.  The comparisons with the kit's own tables, which use the
orders and the netlist reader, live apart in crell/kit_compare/."""
from __future__ import annotations

import ast

import pytest

from conftest import ROOT

CHECKS = ROOT / "crell" / "checks"
BANNED = ("crell.benches", "crell.char", "crell.orders", "crell.liberty.read", "crell.netlist", "crell.reports",
          "crell.reorder", "crell.bench", "crell.estimate", "crell.states", "crell.sta", "crell.block")


def imports(path) -> list[tuple[int, str]]:
    """(line, absolute module) of every import in a module of crell.checks."""
    out = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            out += [(node.lineno, a.name) for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = ["crell", "checks"][: 3 - node.level] if node.level <= 2 else []
                mod = ".".join(base + ([node.module] if node.module else []))
            else:
                mod = node.module or ""
            out += [(node.lineno, f"{mod}.{a.name}" if not node.module or node.level and not node.module else mod)
                    for a in node.names]
    return out


def banned(mod: str) -> bool:
    return any(mod == b or mod.startswith(b + ".") for b in BANNED)


def test_no_check_imports_what_it_checks():
    found = [(p.name, line, mod) for p in sorted(CHECKS.glob("*.py")) for line, mod in imports(p) if banned(mod)]
    assert sorted(CHECKS.glob("*.py")) and not found, found


@pytest.mark.parametrize("line, mod", [
    ("from ..benches.ngspice import pool_map", "crell.benches.ngspice"),
    ("from .. import char", "crell.char"),
    ("    from ..orders.rank import TIE", "crell.orders.rank"),
    ("from crell.netlist.parse import read_cell", "crell.netlist.parse"),
    ("import crell.liberty.read", "crell.liberty.read"),
])
def test_the_reader_finds_a_banned_import_at_any_depth(tmp_path, line, mod):
    p = tmp_path / "m.py"
    p.write_text("def f():\n    if True:\n" + "".join(f"        {x.strip()}\n" for x in [line]))
    got = [m for _, m in imports(p)]
    assert any(m == mod or m.startswith(mod) for m in got) and any(banned(m) for m in got), got


def test_the_checks_own_modules_pass():
    p_ok = [m for _, m in imports(CHECKS / "check.py")]
    assert "crell.checks.direct" in p_ok or any(m.startswith("crell.checks") for m in p_ok), p_ok
    assert not banned("crell.checks.liberty") and not banned("crell.pool") and banned("crell.netlist.topology")
