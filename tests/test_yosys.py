"""Yosys maps a small design onto the spine cells' Liberty (25 C) and proves the result equivalent.

The check must not be blind: mutants of the mapped netlist (one cell swapped for another type,
one connection swapped) must fail the proof.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from crell.errors import CrellError
from crell.yosys.driver import foreign_cells, prove_equivalent, synthesize

RTL = Path(__file__).resolve().parent / "cases" / "adder4.v"
TOP = "adder4"

# one instance:  crell_xxx NAME ( .P(net), ... );
INST = re.compile(r"^(\s*)(crell_\w+)(\s+\S+\s*\((.*?)\);)", re.M | re.S)


@pytest.fixture(scope="module")
def mapped(spine, tmp_path_factory):
    _, _, libs = spine[25.0]
    work = tmp_path_factory.mktemp("yosys")
    result = synthesize(RTL, TOP, libs, work)
    print(f"\nadder4 mapped onto Crell cells: {result.cells} ({sum(result.cells.values())} instances)")
    return libs, work, result


def test_mapped_holds_only_crell_cells(mapped):
    _, _, result = mapped
    assert sum(result.cells.values()) >= 1, result.cells
    assert not foreign_cells(result.cells), f"non-Crell cells left: {foreign_cells(result.cells)}"
    text = result.netlist.read_text()
    assert "$_" not in text and "\\$" not in text, "internal Yosys gates in the mapped netlist"
    used = set(m.group(2) for m in INST.finditer(text))
    assert used == set(result.cells), (used, result.cells)


def test_mapped_is_equivalent(mapped):
    libs, work, result = mapped
    log = prove_equivalent(RTL, TOP, result.netlist, libs, work)
    assert "SUCCESS" in log


# cell types with the same input pins, and their output pins: one becomes the other
SWAPS = {"crell_inv": ("crell_buf", "Y", "X"), "crell_buf": ("crell_inv", "X", "Y"),
         "crell_xor2": ("crell_nand2", "X", "Y"), "crell_nand2": ("crell_xor2", "Y", "X")}


def _swap_cell_type(text: str) -> str:
    """The first instance of a swappable type becomes the other type (an inverter a buffer,
    an XOR2 a NAND2, ... with the output pin renamed)."""
    for m in INST.finditer(text):
        if m.group(2) in SWAPS:
            other, old, new = SWAPS[m.group(2)]
            return text[:m.start()] + m.group(1) + other + m.group(3).replace(f".{old}(", f".{new}(") + text[m.end():]
    raise AssertionError("no instance of a swappable cell type to mutate")


def _swap_connection(text: str) -> str:
    """Two input pins of one instance trade nets, on a pin pair where that changes the function:
    A and B of an OAI21 (!(A&(B|C))), else the A inputs of two NAND2s with different nets."""
    insts = list(INST.finditer(text))
    pin = re.compile(r"\.(\w+)\(([^()]*)\)")
    for m in insts:
        if m.group(2).startswith("crell_oai21"):
            pins = dict(pin.findall(m.group(4)))
            if pins["A"].strip() != pins["B"].strip():
                body = m.group(3)
                body = body.replace(f".A({pins['A']})", ".A(@@)").replace(f".B({pins['B']})", f".B({pins['A']})")
                body = body.replace(".A(@@)", f".A({pins['B']})")
                return text[:m.start()] + m.group(1) + m.group(2) + body + text[m.end():]
    nands = [m for m in insts if m.group(2) == "crell_nand2"]
    for x in nands:
        for y in nands:
            ax, ay = dict(pin.findall(x.group(4)))["A"], dict(pin.findall(y.group(4)))["A"]
            if x.start() < y.start() and ax.strip() != ay.strip():
                bx = x.group(3).replace(f".A({ax})", f".A({ay})")
                by = y.group(3).replace(f".A({ay})", f".A({ax})")
                return (text[:x.start()] + x.group(1) + x.group(2) + bx + text[x.end():y.start()]
                        + y.group(1) + y.group(2) + by + text[y.end():])
    raise AssertionError("no instance pair to mutate")


@pytest.mark.parametrize("mutate", [_swap_cell_type, _swap_connection])
def test_broken_netlist_is_not_equivalent(mapped, mutate):
    libs, work, result = mapped
    good = result.netlist.read_text()
    bad = mutate(good)
    assert bad != good
    broken = work / f"{TOP}.{mutate.__name__.strip('_')}.v"
    broken.write_text(bad)
    with pytest.raises(CrellError) as e:
        prove_equivalent(RTL, TOP, broken, libs, work)
    assert "proof did fail" in str(e.value), str(e.value)   # a SAT counterexample, not some other error
    print(f"\n{mutate.__name__}: not proven, as it must be: {str(e.value).splitlines()[0]}")
