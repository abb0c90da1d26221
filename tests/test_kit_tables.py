"""Crell's timing bench on the kit's own inv_1 and nand2_1 against the kit's shipped tables."""
from __future__ import annotations

import time

from conftest import JOBS
from crell.reports.kit_compare import compare, measure, median_within, report


def test_kit_tables(kit):
    t0 = time.time()
    crell_vals, kit_vals = measure(kit, jobs=JOBS)
    rows, median = compare(crell_vals, kit_vals)
    worst = max(r.rel_err for r in rows)
    print()
    print(report(rows, median))
    print(f"FIGURES: median {100 * median:.1f} %, worst {100 * worst:.1f} %, points {len(rows)}, "
          f"{time.time() - t0:.1f} s")
    assert len(rows) == 3 * 4 * 9      # inv_1 (A) and nand2_1 (A, B): 3 arcs, 4 tables, 9 points
    assert median_within(median)

    # not blind: kit numbers scaled by 1.5 must fail the bound
    _, scaled = compare(crell_vals, {k: 1.5 * v for k, v in kit_vals.items()})
    print(f"FIGURES: median against kit x 1.5: {100 * scaled:.1f} %")
    assert not median_within(scaled)
    _, shrunk = compare(crell_vals, {k: v / 1.5 for k, v in kit_vals.items()})
    print(f"FIGURES: median against kit / 1.5: {100 * shrunk:.1f} %")
    assert not median_within(shrunk)
