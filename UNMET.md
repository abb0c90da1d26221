# Not yet built or not yet met

Every part of the statement of work that Crell has not built, and every figure it does not
meet, one row each: the part or figure, its bound and where the bound comes from, what exists
today (the measured value and the run that made it, or "not built"), and why.  `.ci/run`
prints this file; `tests/test_unmet.py` fails if a row lacks any of the four.  No release
while a row stands.  Accuracy gates that are built (leakage against direct runs, delay and
slew at unseen points, the kit-table median from plain netlists) are not rows: they fail CI
when missed.  No test is skipped or expected to fail.  The committed report against a fresh
run of the CI sample is held by `tests/test_reorder.py`: equal since run G (its row is gone;
the test fails if a difference comes back without a row, or a row stands with none).

## Figures not met

| part or figure | bound (source) | measured | reason |
|---|---|---|---|
| leakage bench: supply and ground sides agree, absolute floor | a floor in the 1e-18 A range (the statement of work's two-sides agreement) | 2.2e-16 A per device finger used (m counted): the two sides differ by up to 1.7e-16 A on the spine whatever `reltol`, `abstol`, `gmin` or `pivtol` (spine leakage decks, 0553780, 2026-12-16), and by 1.2e-17 to 1.8e-16 A per finger over 14 kit cells of 2 to 40 fingers (`python -m crell.benches.sides_floor -j 2`, cc48ac1, 2026-12-18) | ngspice's branch-current roundoff in the VDD sources: a NAND2's p-body current, which is 0, prints as 4.16e-17 A = 0.75 x 2^-54; the value written is the ground side, whose 0 V sources carry no such roundoff |
| benchmark: ngspice CPU per NLDM point on the spine set | at most 25 ms (statement of work) | 108.9 ms on 2 workers: 244.0 s of ngspice CPU over the 2240 NLDM points written, from an empty cache (`python -m crell.bench -j 2`, run B: ba47869, 2026-12-20, 2 cores; the bench printed the per-point line as not measured then, its load axis's second pass counting 6 of its own decks as cached, which it now measures); 70.2 ms on 2 workers before the load axis was extended up to 3 times (`.ci/run` of b9b2733, 2026-12-17) | entry histories run 5062 of the 11554 edges simulated (run B), each about two edges long, and 3 of the 6 cells run a second pass on an extended load axis (16 decks) |
| family benchmark: the 176 orders at 25 and 125 C characterised | within 15 minutes on 8 cores (statement of work) | 1:37:31, 3376 decks (the README's first command, 03e2ac1, 2026-12-17; 6 cores for its first 95 minutes, then 8); the same command fresh at 4ddf5cd (2026-12-20, `taskset -c 2-7`: 6 cores, an empty HOME and cache) was stopped at 788 of 3380 decks after 27:24 of characterisation, its progress line then estimating 1:06:56 more for the characterisation alone, so it was not timed to its end; `python -m crell.bench --family -j 8` not run since entry histories | entry histories: 728 of the family's 784 timing groups at each corner have an edge that runs after every entry (from the operating points of the README's first command, 03e2ac1, 2026-12-17) |
| CI's family sample, within `.ci/run`'s 60 minutes on 2 cores | every function and flavour's reference order and one other (28 orders) at 25 and 125 C, and `.ci/run` within 60 minutes on 2 cores (statement of work) | 7 orders (one non-reference order per function, the flavours in turn) at 25 C only, `crell check` on them (every entry) at 1 off-grid point per cell, and the reorder sample OAI21 alone (both flavours, 25 and 125 C): `.ci/run`'s tests took 39:35 (run C1: 3ab8377, 2026-12-20, clean clone, empty HOME, `taskset -c 0,1`, other runs on the other 6 cores), from 53:31 (run X, 7b1fea6) before the check's smaller decks; the tests added since (the path check against its earlier values, the estimator on every kit cell, the rejected library, the README's examples) take about 5 minutes more | the 21 orders and the 125 C corner still out take about 8 minutes of the family fixture and its check per corner on 2 cores; NAND3's 12 orders in the reorder sample about as long: with them `.ci/run` would pass 55 minutes, too near its 60 |
| CI's block timing libraries characterised fresh in CI | every number of a CI gate from CI's own ngspice runs (statement of work: `.ci/run` within 60 minutes on 2 cores) | the proof blocks' paths, SDF and SPEF run fresh in CI (`tests/test_block_timing.py`) on Liberty that `crell char` wrote outside CI and that is committed in `tests/cases/proof_lib/` (10 cells at 25 C); CI re-derives 4 of the 10 (inv, buf, nand2 and the XOR2 order, the spine's own circuits) and compares them within 1e-4, not the other 6 orders: characterising those 7 orders at 25 C took 7:05 on 2 cores (`crell char ... --temp 25 -j 2`, a732af8 + changes, 2026-12-20, `taskset -c 4,5`) | `.ci/run`'s tests take 53:31 (run X, 7b1fea6, 2026-12-20): the 7 orders' 7 minutes do not fit beside them within 60 minutes |

## Parts of the statement of work not built

| part or figure | bound (source) | measured | reason |
|---|---|---|---|
| `crell char`'s release check at every point `crell check` judges by default | a library whose check misses is not released where users take libraries from (statement of work) | not built: `crell char` releases a library after `crell check` at the two points `crell reorder` states its delay cost (the grid's middle and its largest load at the middle slew); the planted settled-only tables (tests/patches/settled_only.diff) pass there and are released, while `crell check` at its default 7 points per cell fails both XOR2 orders (`tests/test_histories.py`, 2026-12-20) | 7 points per cell would make the check's CPU about 3.5 times today's 0.48 of the characterisation's (run B); a screen that picks the points where the tables are least certain is the way, not built |
| `crell.cachekey.PACKAGE` repointed by tests | no product name that only tests use or set: a test patches a copy, run apart (the third review of the statement of work's rules) | not built: `PACKAGE` is the source tree the product's code key hashes; `tests/test_cache_key.py` points it, and the benches' template folder, at a copy of the tree in its own process to change a byte there and see the keys move | running those tests against a copy in a process of its own (as `tests/test_reject.py` runs a patched copy) means each test starts Crell again; not done yet |
| decks bound by iteration counts of their own | every deck bound by ngspice's iteration counts (`itl` options), never by seconds (statement of work: limits by count) | not built: Crell's decks set no `itl` option; ngspice's defaults bound each operating point's and each time point's Newton iterations, and a transient may still run long through many small steps; with no deck finished for 5 minutes, the decks still running are named on stderr (`tests/test_no_defaults.py`) | no deck of the spine, the family or the kit sample has hung in CI; a bound on a transient's steps that no valid deck meets needs each deck's step count measured first |
| one process pool across characterisation, check, path check and device bench | a cell's check starts as soon as its Liberty is written (statement of work, the check at a fraction of the characterisation) | not built: `crell reorder` characterises every order, then per corner writes the Liberty, runs OpenSTA and `crell check` on its own pool, then the path check and the device bench each on theirs | the check's own cost came down first (decks of at most 8 instances with a step cap, the kit's FET files, path decks of 16 on the states deck's levels: the check's ngspice CPU is 0.48 of the characterisation's on the bench set, `python -m crell.bench -j 2`, ba47869, 2026-12-20); one pool across the phases is the next step |
| the load axis decided before the first pass | no cell characterised twice (statement of work, the check at a fraction of the characterisation) | not built: a cell whose slowest transition at the axis's largest load is below max_transition is characterised again on an extended axis: 3 of the bench set's 6 cells ran a second pass of 16 decks (`python -m crell.bench -j 2`, ba47869, 2026-12-20) | an axis decided before any run needs the transitions at the axis's last two loads over every arc, side state and history (what the first pass measures), or a prediction that moves the committed samples' axes and so every check value held to today's |
| the path delays of every order against direct runs of the path | OpenSTA within 10 % per path of Crell's own ngspice run of it (statement of work) | checked for the reference, the order to build and the best at any cost of every cell and corner: 246 path delays of the family, worst 6.06 % (OAI311 `nDEABC_pABCDE` D `cell_rise` at 125 C), median 1.20 % (runs G and I: the README's first command, 4446179 and 14325bb, 2026-12-18); the other orders' path costs, which decide whether they are within the budget, are not compared | not built for every order: the family's 246 took 450 s on 4 cores in decks of at most 64 instances; every order and corner is 352 order-corners |
| the kit's single-stage cells characterised and compared | every single-stage logic cell `crell survey` reads characterised at tt 25 C, with OpenSTA, Yosys, function by truth table, timing gap and leakage ratio to the kit in `reports/kit.md`, Crell's checks on every cell written; CI runs six kit cells through `crell char` and its checks (statement of work) | built, not run to its end on the library: `crell survey --char out/kit -j 4 --report reports/kit.md` (6556fb5, 2026-12-18, 4 cores, decks of earlier runs in its cache) characterised 87 of the 92 single-stage cells in 20:09 and refused 5: `inv_12`, `inv_16`, `clkinv_8`, `clkinv_16` (the load axis extended once, to 1.4 pF for inv_12, still ended below max_capacitance: worst transition 1.267 ns against 1.5 ns; the axis is now extended up to 3 times) and `a2111oi_0` (C1 fall at slew 0.01 ns, load 0.15 pF: the output at 1.752 V, not within 2 % of 1.8 V, at the end of the 19.12 ns run; a deck that does not settle now runs once more with 4 x the time after each edge); with both changes `crell char` characterises each of the five alone (2026-12-18, decks of the run above in the cache): max_capacitance inv_12 1.665, inv_16 2.218, clkinv_8 1.665, clkinv_16 3.332 pF, a2111oi_0 0.0195 pF (the kit's 1.417, 1.682, 1.382, 2.348, 0.0211 pF); its `crell check` of the 87 (190 decks, 7 points per table, the costliest first) had finished about 45 decks, the 5-input cells, after 2 h when the run was stopped for CI; the finished decks are in its cache. CI's kit sample (`tests/test_kit_sample.py`): inv_1, nand2_4, nand3_1, nor2_1, a21oi_1, o21ai_0 from the SPICE netlist and nand2_4, a21oi_1 from the CDL, every entry within its bound | the check's direct decks of the kit's 4- and 5-input cells take 10-50 min and 3-7 GB each at 7 points per table: the whole library's run did not fit beside CI |
| the kit's own cells re-derived from extracted netlists, per table kind | each table kind's median within the 10 % the statement of work holds the extracted median to (the gate itself, the median over every timing value, passes: 5.4 %) | `cell_fall` median 11.0 % (signed +11.0 %) over 1568 values of 11 cells at the kit's 7 x 7 index points (`python -m crell.reports.kit_compare --kind cdl --kind extracted --cells all -j 2 --report reports/kit_tables.md`, 1da35c0, 2026-12-18); the other table kinds 3.6-6.4 % | extracted fall edges run slower than the kit's throughout (signed +11.0 %): not explained yet (no resistance is extracted; the kit's own characterisation netlists are not known) |
| pin reordering from state probabilities ("Total leakage analysis with gate tunnelling", Sec. 4; "Transistor and pin reordering", Sec. 5) | the next release (statement of work) | not built: `--state-prob` weights the ranking of stack orders, no pin is reordered | planned for the next release |
| the second kit, ihp-sg13g2: its devices through every bench and check | the next release (statement of work) | not built: `--kit ihp-sg13g2` is refused with a one-line error | planned for the next release |
