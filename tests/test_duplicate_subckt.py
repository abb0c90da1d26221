"""A `.subckt` defined twice is an error naming both places: in one file for the netlist reader
(crell char, crell orders, crell reorder) and for crell check; in two netlists given to crell
check.  Which definition is meant is never guessed."""
from __future__ import annotations

import pytest

from crell.checks import direct
from crell.checks.liberty import CheckError
from crell.errors import CrellError
from crell.netlist.parse import read_cell, read_each

from conftest import CASES

INV = (CASES / "crell_inv.spice").read_text()


def test_the_reader_refuses_a_cell_defined_twice_in_a_file(tmp_path, kit):
    p = tmp_path / "twice.spice"
    p.write_text(INV + "\n" + INV)
    second = INV.count("\n") + 2 + next(i for i, ln in enumerate(INV.splitlines()) if ln.lower().startswith(".subckt"))
    first = 1 + next(i for i, ln in enumerate(INV.splitlines()) if ln.lower().startswith(".subckt"))
    for read in (lambda: read_cell(p, "crell_inv", kit.devices()), lambda: read_each(p, kit.devices())):
        with pytest.raises(CrellError, match=rf"^{p}:{second}: \.subckt crell_inv defined again \(first at line "
                                             rf"{first}\)$"):
            read()


def test_the_check_refuses_a_cell_defined_twice(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(INV)
    b.write_text(INV.replace("w=1 ", "w=2 "))
    assert direct.subckt_ports([a], "crell_inv")[0] == a
    with pytest.raises(CheckError, match=rf"cell crell_inv: \.subckt crell_inv defined in {a}:\d+ and in {b}:\d+"):
        direct.subckt_ports([a, b], "crell_inv")
    both = tmp_path / "both.spice"
    both.write_text(INV + "\n" + INV)
    with pytest.raises(CheckError, match=rf"\.subckt crell_inv defined twice in {both} \(lines \d+ and \d+\)"):
        direct.subckt_ports([both], "crell_inv")
