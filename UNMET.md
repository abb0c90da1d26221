# Figures not yet met

Every figure (bound, error limit, coverage) that Crell does not meet yet, one row each with
the measured value.  `.ci/run` prints this file.  No release while a row stands.

| figure | bound | measured | since |
|---|---|---|---|
| leakage: supply and ground sides must agree, absolute floor | in the 1e-18 A range | 5e-16 A used: ngspice's branch-current roundoff reaches 1.7e-16 A on the spine whatever the tolerances | issue 5 |
