# Figures not yet met

Every figure (bound, error limit, coverage) that Crell does not meet yet, one row each with
the measured value.  `.ci/run` prints this file.  No release while a row stands.

| figure | bound | measured | since |
|---|---|---|---|
