# Figures not yet met

Every figure (bound, error limit, coverage) that Crell does not meet yet, one row each with
the measured value.  `.ci/run` prints this file.  No release while a row stands.

| figure | bound | measured | since |
|---|---|---|---|
| leakage: supply and ground sides must agree, absolute floor | in the 1e-18 A range | 5e-16 A used: ngspice's branch-current roundoff reaches 1.7e-16 A on the spine whatever the tolerances | issue 5 |
| benchmark: ngspice CPU per NLDM point on the spine set (`python -m crell.bench`) | at most 25 ms | 81.0 ms on 2 workers (`.ci/run` of febe862, 2026-12-17; 95.5 ms on 6 workers in the test run of 03e2ac1's code): entry histories run 4840 more edges on the 9732 of the settled starts, each about two edges long (its own edge, then the measured one) | issue 17 |
| CI's family sample | every function and flavour's reference order and one other (28 orders) at 25 and 125 C | 14 orders (the non-reference ones) at 25 C only: with entry histories `.ci/run` took 65:41 on 2 cores with the 14 at both corners (febe862, 2026-12-17, beside a run on the other 6 cores); the spine runs both corners in CI, the README's first command the whole family at both | issue 17 |
| delay, slew and `max_capacitance` checks: every direct run at the check's own integration step | the check's fixed 0.49-1.9 ps (delay) and 7.5 ps (`max_capacitance`) step | the runs after an entry use the bench's integration (within 0.5 % of the tight-step reference): through an entry's wait for the output to settle the fixed step cost more than ten times the check's CPU | issue 17 |
| family benchmark: the 176 orders at 25 and 125 C characterised | within 15 minutes on 8 cores | 1:37:31 with entry histories (the README's first command, 03e2ac1, 2026-12-17; 6 cores for 95 minutes, then 8); `python -m crell.bench --family` not run again | issue 17 |
