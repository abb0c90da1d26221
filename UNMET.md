# Figures not yet met

Every figure (bound, error limit, coverage) that Crell does not meet yet, one row each with
the measured value.  `.ci/run` prints this file.  No release while a row stands.

| figure | bound | measured | since |
|---|---|---|---|
| leakage: supply and ground sides must agree, absolute floor | in the 1e-18 A range | 5e-16 A used: ngspice's branch-current roundoff reaches 1.7e-16 A on the spine whatever the tolerances | issue 5 |
| `.ci/run` on 2 cores, fresh clone, empty HOME | at most 60 minutes | 62 minutes (59:20 of tests, ~3 of `pip install`) on 2026-12-17, on a host whose benchmark (`python -m crell.bench -j 2`, `taskset -c 0,1`) ran 43.6 s against its 25.6-26.8 s yardstick; the family's `max_capacitance` direct runs (FULL library, fixed step, every slew, group and side state) take 20 of the 59 minutes | issue 8 |
