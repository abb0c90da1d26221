"""The table estimator (crell.estimate) on CI's fixed sample: the device tables regenerated at
25 C by fresh runs (crell.benches.stack_tables), then every state of the spine cells and of
the family sample estimated and set beside the leakage bench's values of this session.  The
errors are printed as figures, reported and not pass-marked (the statement of work); the
test holds only that every state was estimated and compared."""
from __future__ import annotations

import math

import pytest

from crell.benches.stack_tables import write_tables
from crell.estimate import estimate, read_tables


@pytest.fixture(scope="module")
def tables(kit, spine, tmp_path_factory):
    corner = spine[25.0][0]
    out = tmp_path_factory.mktemp("tables")
    write_tables(kit, [corner], out)
    return corner, read_tables(out, corner)


@pytest.mark.parametrize("which", ["spine", "family"])
def test_estimates_beside_the_bench(tables, spine, family, which):
    corner, tab = tables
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
