# Figures not yet met

Every figure (bound, error limit, coverage) that Crell does not meet yet, one row each with
the measured value.  `.ci/run` prints this file.  No release while a row stands.

| figure | bound | measured | since |
|---|---|---|---|
| leakage: supply and ground sides must agree, absolute floor | in the 1e-18 A range | 5e-16 A used: ngspice's branch-current roundoff reaches 1.7e-16 A on the spine whatever the tolerances | issue 5 |
| the family (176 cells, 25 and 125 C) on 8 cores, wall | at most 15 min | 16.5 min (`python -m crell.bench --family -j 8`, efficiency 0.92 met); the spine yardstick ran 1.2 x slower than the host's usual speed in that run, 13.6 min scaled; an earlier run at usual speed without one deck per group: 16.1 min | issue 6 |
