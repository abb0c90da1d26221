"""The kit's own cells re-derived (crell.kit_compare.tables), CI's fixed subset by fresh runs:
inv_1, nand2_1, xor2_1 and o21ai_1 from the kit's CDL and from their extracted layouts, at
3 x 3 of the kit's index points (positions 0, 3, 6 of each axis, whose middle is the whole
grid's, where the pin capacitance is measured), every timing group, its four tables and every
input pin's capacitance, against the kit's Liberty.  Each netlist kind's gate fails its test
on a miss; the kit's tables read x 1.5 and / 1.5 from a copy fail both gates; nand2_1's
extracted netlist with its largest output capacitance doubled (a copy) shows a larger error."""
from __future__ import annotations

import re
import time

import pytest

from conftest import JOBS
from crell.kit_compare import tables as kt
from crell.kit_compare.tables import CAP, POOLED, TABLES, compare, figure_lines, figures, gate, per_cell
from crell.netlist.parse import read_cell

from test_kit_tables_gates import liberty_copy, scaled

CI_CELLS = ("inv_1", "nand2_1", "xor2_1", "o21ai_1")
POS = (0, 3, 6)
KINDS = ("cdl", "extracted")
HD = "sky130_fd_sc_hd__"
GROUPS = 1 + 2 + 4 + 3          # inv_1 A; nand2_1 A, B; xor2_1 A, B both senses; o21ai_1 A1, A2, B1
PINS = 1 + 2 + 2 + 3


@pytest.fixture(scope="module")
def measured(kit, fresh_cache, tmp_path_factory):
    """{kind: (Crell's values, the kit's)} of the subset, fresh; and the extraction folder."""
    work = tmp_path_factory.mktemp("extract")
    out = {}
    for kind in KINDS:
        t0 = time.monotonic()
        out[kind] = kt.measure_kind(kit, kind, CI_CELLS, POS, POS, JOBS, workdir=work)
        print(f"\nFIGURE kit tables {kind}: {len(CI_CELLS)} cells measured in {time.monotonic() - t0:.1f} s")
    return out, work


@pytest.mark.parametrize("kind", KINDS)
def test_kit_tables_gate(measured, kind):
    """Every value compared; the kind's gate (the median over every timing value); each table
    kind's median printed."""
    crell_vals, kit_vals = measured[0][kind]
    rows, _ = compare(crell_vals, kit_vals)
    print()
    print("\n".join(figure_lines(kind, rows)))
    for c, figs in per_cell(rows).items():
        f = figs[POOLED]
        print(f"FIGURE kit tables {kind} cell {c.removeprefix(HD)}: median {100 * f.median:.2f} %, "
              f"signed median {100 * f.signed:+.2f} %, worst {100 * f.worst.rel_err:.1f} % ({f.worst.where})")
    assert sum(r.table in TABLES for r in rows) == GROUPS * len(TABLES) * len(POS) ** 2
    assert sum(r.table == CAP for r in rows) == PINS
    missed = gate(kind, figures(rows))
    assert missed == [], "\n".join(missed)


@pytest.mark.parametrize("factor", [1.5, 1 / 1.5])
def test_kit_tables_read_scaled_fail(kit, measured, tmp_path, factor):
    """Crell's values against a copy of the kit's tables and pin capacitances x 1.5 or / 1.5:
    both kinds' gates miss, the pooled median among the misses."""
    copy = liberty_copy(kit, tmp_path / "scaled.lib", CI_CELLS, scaled(factor))
    for kind in KINDS:
        crell_vals, kit_vals = measured[0][kind]
        planted = kt.reference(copy, CI_CELLS, POS, POS)
        assert set(planted) == set(kit_vals)
        figs = figures(compare(crell_vals, planted)[0])
        missed = gate(kind, figs)
        print(f"FIGURE kit tables {kind} against the kit x {factor:.4g}: pooled median "
              f"{100 * figs[POOLED].median:.1f} %, {sum(f.median > kt.LIMITS[kind] for f in figs.values())} of 6 "
              f"table kinds past the limit")
        assert any(m.startswith(f"{kind} {POOLED}:") for m in missed), missed


def test_doubled_capacitance_shows(kit, measured, tmp_path):
    """nand2_1's extracted netlist, a copy with its largest capacitance on the output Y doubled:
    that cell's median |error| and signed median over its four tables grow."""
    (results, work) = measured
    name = HD + "nand2_1"
    src = work / f"{name}.spice"
    text = src.read_text()
    caps = [(m.group(0), float(m.group(4))) for m in re.finditer(r"^(C\d+) (\S+) (\S+) ([\d.]+)f$", text, re.M)
            if "Y" in (m.group(2), m.group(3))]
    line, farads = max(caps, key=lambda c: c[1])
    copy = tmp_path / f"{name}.spice"
    copy.write_text(text.replace(line + "\n", re.sub(r"[\d.]+f$", f"{2 * farads:g}f", line) + "\n", 1))
    assert copy.read_text() != text
    cell = read_cell(copy, name, kit.devices())
    planted = per_cell(compare(*kt.measure(kit, [cell], POS, POS, JOBS))[0])[name][POOLED]
    crell_vals, kit_vals = results["extracted"]
    base = per_cell(compare(crell_vals, kit_vals)[0])[name][POOLED]
    print(f"\nFIGURE kit tables extracted nand2_1 with {line.split()[0]} ({farads:g} fF) doubled: median "
          f"{100 * base.median:.2f} % -> {100 * planted.median:.2f} %, signed {100 * base.signed:+.2f} % -> "
          f"{100 * planted.signed:+.2f} %")
    assert planted.median > base.median and planted.signed > base.signed

