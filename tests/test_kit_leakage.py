"""The kit's leakage tables re-derived (crell.kit_compare.leakage), CI's fixed subset by fresh
runs: nand2_1 and a21oi_1 from the kit's CDL at 25 C, with Crell's AOI21 (hvt) orders against
a21oi_1.  Every state compared with the kit's tt_025C_1v80 `leakage_power`; every Crell value
the one `crell char` wrote and `crell check`'s leakage rows passed; the mechanism split and
the leaking path per state; the orders' gaps; a copy of the kit's Liberty with one state's
value x 2 halves that state's ratio alone."""
from __future__ import annotations

import dataclasses
import time

import pytest

from conftest import JOBS
from crell.benches.leakage import sides_abs, sides_limit
from crell.kit_compare import leakage as kl
from crell.liberty.read import read_library
from crell.orders.rank import TIE
from crell.orders.score import SPLIT_REL
from crell.states.states import parse_when

from test_kit_leakage_gates import liberty_copy, times

CI_CELLS = ("nand2_1", "a21oi_1")
HD = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def measured(kit, fresh_cache, tmp_path_factory):
    t0 = time.monotonic()
    res = kl.measure(kit, CI_CELLS, [25.0], JOBS, tmp_path_factory.mktemp("kit_leakage"))
    print(f"\nFIGURE kit leakage CI subset: {len(CI_CELLS)} cells and {len(res.orders)} function(s) of Crell's "
          f"family measured in {time.monotonic() - t0:.1f} s")
    print("\n".join(kl.figure_lines(res)))
    return res


def test_every_state_compared_and_checked(measured):
    """4 + 8 states compared; the check's leakage rows of the three Liberty files (the two kit
    cells and the least-leaky AOI21 order: 20 states and 3 means, headline and tight) all pass."""
    res = measured
    assert [(kl.short(r.cell), r.state) for r in res.rows[25.0]] == (
        [("nand2_1", s) for s in ("00", "01", "10", "11")] + [("a21oi_1", f"{i:03b}") for i in range(8)])
    assert res.check_misses == []
    assert len(res.check_rows) == 2 * (4 + 8 + 8 + 3) and all(r.ok for r in res.check_rows)
    assert len(res.libs) == 3


def test_values_are_the_written_ones(measured):
    """Crell's value of every state is the leakage_power Crell wrote (read back by
    crell.liberty.read, another reader than the check's) to its 6 digits."""
    res = measured
    for path in res.libs:
        lib = read_library(path)
        (name, cell), = lib.cells.items()
        if not name.startswith(HD):
            continue
        (c,) = [x for x in res.cells if x.name == name]
        ours = {r.state: r.crell for r in res.rows[25.0] if r.cell == name}
        for w, v in cell.leakage:
            st = parse_when(c.inputs, w)
            assert v * lib.units["leakage_power"] == pytest.approx(ours[st], rel=kl.SAME_DIGITS), (name, w)


def test_mechanisms_and_leaking_path(measured):
    """Per state the mechanisms sum to the supply current (score's own split), which is Crell's
    value / VDD within the bench's sides; nand2_1's leaking path: 2 off nfets in series with
    both inputs low, 1 otherwise (the pull-up's parallel pfets when both are high)."""
    res = measured
    cells = {c.name: c for c in res.cells}
    for r in res.rows[25.0]:
        m, c = res.mech[(25.0, r.cell, r.state)], cells[r.cell]
        assert abs(m["residual"]) <= max(SPLIT_REL, sides_abs(c) / m["total"]), (r.where, m)
        p = m["total"] * kl.VDD
        assert abs(p - r.crell) <= sides_limit(r.crell, p, kl.VDD, c), (r.where, p, r.crell)
    k = {r.state: res.path[(25.0, r.cell, r.state)] for r in res.rows[25.0] if r.cell == HD + "nand2_1"}
    assert k == {"00": (2, "PDN Y k=2"), "01": (1, "PDN Y k=1"), "10": (1, "PDN Y k=1"), "11": (1, "PUN Y k=1")}
    f = kl.follows_of(res, 25.0)
    assert f.n == 12 and all(f.rho[p] is not None for p in kl.PREDICTORS)


def test_order_against_the_kit_cell(measured):
    """AOI21 (hvt) onto a21oi_1: pins by truth table and form (A to B1), the least-leaky order's
    mean no more than any order's (within the ranking's TIE), (a) x (b) the order against the
    kit's table in every state."""
    (oc,) = measured.orders
    assert oc.function == "crell_aoi21_hvt" and oc.kit_cell == HD + "a21oi_1"
    assert oc.mapping["A"] == "B1" and oc.same_form == oc.networks == 2
    assert len(oc.means) == 4 and all(oc.means[oc.order] <= v * (1 + TIE) for v in oc.means.values())
    assert len(oc.rows) == 8
    for r in oc.rows:
        assert r.total == pytest.approx(r.a * r.b, rel=1e-12)
    kit = {r.when: r.kit for r in measured.rows[25.0] if r.cell == oc.kit_cell}
    assert {r.kit_when: r.kit for r in oc.rows} == kit


def test_kit_value_x2_halves_its_ratio(kit, measured, tmp_path):
    """A copy of the kit's Liberty with nand2_1's A&B value x 2: that state's ratio halves in the
    per-state comparison and the report, every other state's stays; the cell's greatest ratio,
    A&B's, halves with it."""
    res = measured
    (c,) = [x for x in res.cells if x.name == HD + "nand2_1"]
    copy = liberty_copy(kit.cell_liberty, tmp_path / "x2.lib", CI_CELLS, times("A&B", 2))
    crell = {r.state: r.crell for r in res.rows[25.0] if r.cell == c.name}
    base = {r.state: r for r in res.rows[25.0] if r.cell == c.name}
    planted = {r.state: r for r in kl.compare(crell, kl.kit_leakage(copy, c), c, 25.0)}
    assert planted["11"].ratio == pytest.approx(base["11"].ratio / 2, rel=1e-9)
    assert all(planted[s].ratio == base[s].ratio for s in ("00", "01", "10"))
    before, after = kl.ratio_figure(list(base.values())), kl.ratio_figure(list(planted.values()))
    print(f"\nFIGURE kit leakage nand2_1 A&B read x 2: ratio {base['11'].ratio:.4g} -> {planted['11'].ratio:.4g}; "
          f"greatest {before.greatest.when} {before.greatest.ratio:.4g} -> {after.greatest.when} {after.greatest.ratio:.4g}")
    assert before.greatest.state == after.greatest.state == "11"
    assert after.greatest.ratio == pytest.approx(before.greatest.ratio / 2, rel=1e-9)
    rows = [planted.get(r.state, r) if r.cell == c.name else r for r in res.rows[25.0]]
    text = kl.markdown(dataclasses.replace(res, rows={25.0: rows}), {"command": "test"})
    line = next(x for x in text.splitlines() if x.startswith("| nand2_1 | A&B |"))
    assert f"| {kl._r(planted['11'].ratio)} |" in line and f"| {kl._r(base['11'].ratio)} |" not in line


def test_report_names_the_run_and_every_state(measured):
    """The Markdown names the run and holds every section, a row per state and per order state."""
    text = kl.markdown(measured, {"command": "python -m crell.reports.kit_leakage --cells nand2_1,a21oi_1",
                                  "commit": "x"})
    for part in ("- command: python -m crell.reports.kit_leakage", "## Per temperature and cell: the ratio",
                 "## What the kit's values follow", "## Crell's least-leaky order against the kit's closest cell",
                 "## Check", "## Per state", "### Orders per state"):
        assert part in text, part
    assert sum(x.startswith(("| nand2_1 |", "| a21oi_1 |")) for x in text.splitlines()) == 12
    assert sum(x.startswith("| crell_aoi21_hvt | 25 C |") for x in text.splitlines()) == 8
