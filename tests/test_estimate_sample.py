"""The table estimator (crell.estimate) on CI's fixed sample: the device tables regenerated at
25 C by fresh runs (crell.benches.stack_tables), then every state of the spine cells and of
the family sample estimated and set beside the leakage bench's values of this session.  The
errors are printed as figures, reported and not pass-marked (the statement of work); the
test holds only that every state was estimated and compared."""
from __future__ import annotations

import math

import pytest

from crell.benches.stack_tables import write_tables
from crell.corner import Corner
from crell.estimate import estimate, read_tables
from crell.reports.estimate import longer_channels


@pytest.fixture(scope="module")
def tables(kit, tmp_path_factory):
    corner = Corner("tt", 1.8, 25.0)
    out = tmp_path_factory.mktemp("tables")
    write_tables(kit, [corner], out)
    return corner, read_tables(out, corner)


@pytest.mark.parametrize("which", ["spine", "family"])
def test_estimates_beside_the_bench(tables, spine, family, which):
    corner, tab = tables
    assert spine[25.0][0] == corner
    results = (spine if which == "spine" else family)[25.0][1]
    cells = [r.cell for r in results]
    measured = {r.cell.name: r.leakage for r in results}
    estimated = {c.name: estimate(c, tab, corner.vdd) for c in cells}
    for c in cells:
        assert set(estimated[c.name]) == set(measured[c.name]), c.name
    for name in sorted(measured):
        for k in ("paper", "extended"):
            errs = [getattr(estimated[name][st], f"{k}_W") / w - 1 for st, w in measured[name].items()]
            assert all(math.isfinite(e) for e in errs), (name, k, errs)
            worst = max(errs, key=abs)
            print(f"\nFIGURE estimate {which} {name} {k}: mean abs error {sum(map(abs, errs)) / len(errs):.1%}, "
                  f"worst {worst:+.1%} over {len(errs)} states")


# ---- every cell `crell char` accepts, the kit's hd library ---------------------------------------
@pytest.fixture(scope="module")
def kit_cells(kit):
    """Every hd cell that `crell char` takes (crell.reports.estimate.kit_cells: read with the
    kit's devices, a function found)."""
    from crell.reports.estimate import kit_cells
    cells, n = kit_cells(kit)
    assert n == 437, n
    return cells


def test_every_cell_crell_char_accepts_is_estimated(tables, kit_cells):
    """The kit's cells with channels longer than 0.15 um (the delay and low-power cells) among
    them: none is refused, every state has a finite, positive estimate."""
    corner, tab = tables
    long = longer_channels(kit_cells)
    assert len(kit_cells) >= 290 and len(long) >= 10, (len(kit_cells), len(long))
    for c in kit_cells:
        got = estimate(c, tab, corner.vdd)
        assert len(got) == 2 ** len(c.inputs), c.name
        assert all(math.isfinite(e.extended_W) and e.extended_W > 0 and e.paper_W > 0 for e in got.values()), c.name
    print(f"\nFIGURE estimate kit: {len(kit_cells)} hd cells estimated at {corner.name}, "
          f"{len(long)} with channels longer than 0.15 um")


def test_longer_channel_cells_beside_the_bench(kit, tables, kit_cells):
    """The cells with longer channels, every state against the leakage bench (ngspice):
    printed as figures, reported and not pass-marked (the statement of work)."""
    from crell.char import characterise_leakage
    corner, tab = tables
    long = longer_channels(kit_cells)
    got = characterise_leakage(kit, long, [corner], jobs=2)[corner]
    for r in got:
        est = estimate(r.cell, tab, corner.vdd)
        assert set(est) == set(r.leakage), r.cell.name
        for k in ("paper", "extended"):
            errs = [getattr(est[st], f"{k}_W") / w - 1 for st, w in r.leakage.items()]
            assert all(math.isfinite(e) for e in errs), (r.cell.name, k, errs)
            print(f"\nFIGURE estimate kit {r.cell.name} {k}: worst {max(errs, key=abs):+.1%} over {len(errs)} states")
