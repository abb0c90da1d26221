# The runs behind the figures

Every figure in `README.md` and under `docs/` names its run: a label of the table below, or a
command, commit and date given beside it.  A figure whose run could not be named was left out.
`tests/test_readme.py` fails on a figure (a number with a unit of time, capacitance, power or
memory, a percent, or an h:mm:ss time) whose paragraph, list item or table row names neither a
commit nor a label of this table; a gate's bound, the grid's points and a default are not
figures (that test lists them).

What was run and what not: each run below was run once as written unless its row says more.
The README's first command has not been timed fresh since `crell check` judged every entry,
and not since the changes of 2026-12-20 (the check's decks of at most 8 timing instances on
the kit's FET model files, `crell char`'s own check and release, the check's `values` rows,
the cache's checksums, the stack tables per channel length); CI's time (run X) is from
7b1fea6, before those changes.  `python -m crell.bench --family` has not been run since entry
histories.

## The table of runs

| run | command | commit, date | cores |
|---|---|---|---|
| F | the README's first command, fresh (an empty cache, a fresh clone, an empty HOME); its output is `reports/` | 03e2ac1, 2026-12-17 | 6 for its first 95 minutes (CI on the other two), then 8 |
| F0 | the README's first command, fresh, before entry histories | 88acef0, 2026-12-17 | 8 |
| G | the README's first command in a clone (`CRELL_CACHE` holding the decks of its earlier runs that day, `taskset -c 4-7`) | 4446179, 2026-12-18, beside other work | 4 |
| I | the same command in the working tree (`CRELL_CACHE` as G's, `taskset -c 0-3`); its output is `reports/` | 14325bb, 2026-12-18 | 4 |
| C | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | b9b2733, 2026-12-17, nothing else running on the host | 2 |
| T | the README's second command with `CRELL_JOBS=6 taskset -c 0-5` and an empty `CRELL_CACHE`, Crell installed in a venv of its own | f8ee0d9, 2026-12-17 (269 tests passed in 21:16) | 6 |
| H | `python -m crell.reports.histories OUT -j 2` on the family sample (`reports/histories.md`) | c4f943b, 2026-12-17 | 2 |
| S | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | d3e53f0, 2026-12-18, nothing else running on the host | 2 |
| U | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` (its own venv) | 0930b1b, 2026-12-18, nothing else running on the host | 2 |
| V | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | f3b2a20, 2026-12-18, nothing else running on the host (48:05 of tests, 1456 passed, 1 failed: fixed in c2bd3e1) | 2 |
| W | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | 4ef6080, 2026-12-20, other work pinned to the other cores (56:54 of tests, 1677 passed, 1 failed: fixed after it) | 2 |
| X | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | 7b1fea6, 2026-12-20, light work pinned to the other cores (53:31 of tests, 1678 passed) | 2 |
| Y | `python -m crell.checks.sweep samples/sky130/*.lib samples/sky130/family/*.lib --netlist tests/cases/*.spice tests/cases/orders/*.spice -j 2` (an empty cache; labelled W until a second run took that label) | c2b07ab's decks, its per-cell report as in 0c07d56, 2026-12-18 | 2 |
| R1 | the README's first command in a fresh clone, an empty HOME and cache, `taskset -c 2-7`; stopped by SIGTERM at 788 of 3380 decks after 27:24 (its progress line then estimating 1:06:56 more for the characterisation alone), so not timed to its end | 4ddf5cd, 2026-12-20, CI on the other two cores | 6 |
| C1 | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | 3ab8377, 2026-12-20, other runs on the other 6 cores (39:35 of tests, 1723 passed) | 2 |
| B | `python -m crell.bench -j 2`, `taskset` to 2 cores, an empty cache | ba47869, 2026-12-20 | 2 |
| E | each example of the README's sections on the subcommands, as `tests/test_readme.py` runs it, `taskset -c 6,7`, an empty cache | 05adc8a and the working tree of this change, 2026-12-20 | 2 |

## The README's examples

Each example of the README's sections on the subcommands, as `tests/test_readme.py` runs it
(`out/` in a temp folder, `-j 2`), one after another in this order from an empty cache, the
test's call time (run E):

| example | seconds | run |
|---|---:|---|
| `crell block` on `reqgate.v` (two OAI311, two vectors, the timed paths) | 32.1 | E |
| `crell char` on `crell_inv` at 25 C, with its check | 9.3 | E |
| `crell check` on the committed `crell_inv` sample, 7 points | 4.4 | E |
| the stack tables at 25 C and `crell estimate` on `crell_nand2` | 10.7 | E |
| `crell orders` on `crell_oai21` | 0.8 | E |
| `crell reorder` on `crell_nand2` at 25 C | 40.9 | E |
| `crell survey` of the kit's SPICE netlist | 1.9 | E |

## The first command

It installs Crell and answers its question for the stack-order family: for each of seven
functions in two threshold flavours, which stack order to build.  It writes every legal order
(176 cells), characterises every input state's leakage and NLDM tables for every arc at 25 and
125 C, ranks the orders, shows each one's delay cost in OpenSTA, checks the numbers against
the check's own direct runs, and writes `out/family/findings.md`, `findings.json` and plots (a
short cut of them is committed as `reports/`).

The committed `reports/` are run I's: the command at 14325bb, every deck kept from the day's
earlier runs of it (so not a fresh timing: 1:45 on 4 cores, no deck run; b4b084d's run, 11:38,
ran the path check's decks), beside other work, before `crell check` judged pin capacitances,
`timing_sense`, `related_pin`, `function` and `when` (its findings hold the leakage, table and
limit entries only; a run of the command now adds those); its `crell check` of all 352 (order,
corner) libraries judged 15440 entries at each corner, every one within its bound, and the
fixed path's 246 path delays were within 10 % of their direct runs (worst 6.06 %, OAI311 at
125 C; median 1.20 %; runs G and I).

The check's cost when its decks are not kept: 1:15:27 at 125 C alone on 6 cores (the run of
78a0f46, 2026-12-18, whose path check then ran out of memory: the path decks are now split).

The last fresh timing of the whole command is run F's, before `crell check`: with entry
histories the whole command took 2:07:26 (run F): 1:37:31 characterising 3376 decks (35810 s
of ngspice CPU over the whole run), 14:20 of Liberty, OpenSTA and checks at 25 C and 14:38 at
125 C, 0:22 explaining and 0:19 writing the findings.  Before entry histories it took 50:12 on
8 cores (run F0: 29:02 characterising 2720 decks, on a host running slow that hour).  Run
again with nothing changed it reads no deck and parses no Liberty file again: 42.8 s on 8
cores (11 s of it the explanation: 21 rules scored over every order and state, in Python; a
second run of F0's command at 88acef0, 2026-12-17).

CI runs the first command too, as the README writes it (`tests/test_reorder.py` reads it from
the README): from the repository root, with the seven functions' list cut to OAI21 (both
flavours) and its `--out` moved to `out/ci-readme`, every other word as written.

## The second command, in CI

It runs every test; `.ci/run` runs it with an empty ngspice cache and prints `UNMET.md`
(run X: 53:31 of tests on 2 cores, all 1678 passed; the slowest 25 tests print their times,
and every test file its own).  The figures (worst leakage error, worst delay error per arc
kind, kit median error, the bench against its tight-step reference, the reorder checks, the
benchmarks) print as `FIGURE` lines.

**CI's time per test file** (run W: `.ci/run` on a clean clone with an empty HOME, `taskset -c
0,1`, 4ef6080, 2026-12-20, other work pinned to the other cores; `FIGURE test file time`
lines: each test's setup, call and teardown, a session fixture counted in the file whose test
first asks for it):

| test file | minutes | what takes the time | run |
|---|---:|---|---|
| `tests/test_reorder.py` | 12.6 | the README's first command on the sample (OAI21, both flavours: 8 orders and the path's inverter at 2 corners) with `crell check` and the fixed path's check; the state-probability run; the planted swap | W |
| `tests/test_family.py` | 8.3 | `crell check` on the family sample (every entry), screening against every side state and entry | W |
| `tests/test_estimate_sample.py` | 6.4 | the family sample (7 orders) characterised (its first user); the device tables; the estimator beside the bench | W |
| `tests/test_block_timing.py` | 5.6 | the spine characterised (its first user); the proof blocks' SPEF, SDF and paths replayed; the planted cell_rise | W |
| `tests/test_check.py` | 4.6 | `crell check` on the spine at both corners, the integration reference, the planted faults, the sweep | W |
| `tests/test_kit_sample.py` | 2.9 | six kit cells from the SPICE netlist and two from the CDL through `crell char` and `crell check` | W |
| `tests/test_cli.py` | 2.8 | interrupted and rerun `crell char` and `crell reorder` | W |
| `tests/test_histories.py` | 2.0 | the settled-only copy characterised and checked, the XOR2s checked at five points | W |
| `tests/test_check_models.py` | 1.7 | the check's decks with the kit's whole `.lib` and with its FET files; today's values | W |
| `tests/test_check_entries.py`, `tests/test_block.py`, `tests/test_kit.py`, `tests/test_timing.py` | 4.5 | the other entries' gates; the block proof's leakage at 25 and 125 C; the trimmed library; the bench's tight-step reference | W |
| the other files | 5.8 | | W |
| all | 56.8 | the install (a fresh venv) and `UNMET.md` about 1 more | W |

Run V (f3b2a20, 2026-12-18, before the block proof, the estimator and the check on the FET
files) took 48:05 of tests.

Run U (0930b1b, 2026-12-18, before the other entries' checks, with 14 family orders and the
NAND3 reorder sample) took 49:55.  A run of the tree before the two samples were cut, beside
the kit's survey and other work on the other six cores, took 1:07:45 (b2a0366, 2026-12-18).

Run S (d3e53f0, before the fixed path, its check and this release's tests) took 37:25; a run
of 7f74454 beside the unfinished README's first command on the other six cores took 1:10:08
(its test files 1.5 to 3 times as long).  An earlier run, before the committed orders' direct
leakage ran one deck per corner (it loaded the FULL library once per order and corner: 2:23)
and before `crell check` started its costliest decks first, took 40:52 (`.ci/run` of 0c07d56,
2026-12-18, the same conditions but a one-cell `crell check` beside it for a minute).

## The benchmark

`python -m crell.bench -j N` characterises a fixed set (the six spine cells at 25 and 125 C,
44 decks: OAI21's A is screened) with an empty cache and prints decks, NLDM points, summed
ngspice CPU, wall, parallel efficiency, CPU ms per NLDM point and ngspice's share of its own
time in analysis; then it runs `crell check` on the Liberty it wrote, at the points `crell
reorder` states its delay cost at, and prints the check's ngspice CPU beside the
characterisation's.  `.ci/run` prints the same figures for its own run (`FIGURE bench:`; its
leakage decks were run, and cached, by an earlier test).  NLDM points are counted two ways:
written (timing groups x 10 slews x 8 loads x 2 corners = 2240) and simulated (every timing
deck's points).

**The check against the characterisation** (target: the check's ngspice CPU at most 0.5 of
the characterisation's on the set): run B, check 117.2 s of ngspice CPU (72 decks),
characterisation 244.0 s, ratio 0.48.  In run B 3 of the set's 6 cells ran a second pass of
16 decks on an extended load axis (`UNMET.md`).

Target: at most 25 ms CPU per NLDM point, averaged over the set.  **Not met since entry
histories**: 70.2 ms on 2 workers in run C (157 s of ngspice CPU, 81 s wall); 99.3 ms on 6
workers in run T; 81.0 ms on 2 workers (`.ci/run` of febe862, 2026-12-17, beside other work).
20 of the set's 28 timing groups x corners have an edge with entry histories, and 4840 edges
run after an entry beside the 9732 settled ones, each about two edges long (the entry's own
edge, then the measured one; `FIGURE bench:` of the test run of 03e2ac1, 2026-12-17, 6
workers, as febe862 reports it).  A row in `UNMET.md`.  Before entry histories it was met:

| run (settled starts only) | code | wall | ngspice CPU | CPU per NLDM point, written | per simulated point |
|---|---|---|---|---|---|
| 2 workers, `taskset -c 0,1`, median of 3 (whole-process timing) | 1dd0ebb, 2026-12-16 | 22.7 s | 41 s | 18.2 ms | 14.1 ms |
| 8 workers, 2 runs | 1dd0ebb, 2026-12-16 | 7.2-7.4 s | 47-48 s | 21.0-21.5 ms | 16.3-16.7 ms |
| with `sa`/`sb`/`sd` and screening: `.ci/run`, 2 workers, 2 runs | 90d9f4a, 2026-12-16 | 25.6-26.8 s | 47-49 s | 20.9-22.0 ms | 18.6-19.9 ms |

Per cell (2 workers, 1dd0ebb): inv 5.2 ms, buf 12.3, nand2 9.6, OAI21 11.9, XOR2 27.8 ms per
simulated point; the cost per time point grows with the devices (18 us for inv, 64 us for
XOR2).

### The family benchmark

`python -m crell.bench --family -j 8` writes the family's reference cells and every order
(`crell orders`) into a temp folder and characterises all 176 at 25 and 125 C with an empty
cache: every state's leakage, NLDM for every arc.  Targets: at most 15 minutes wall on 8
cores, parallel efficiency (summed ngspice CPU / (wall x workers)) at least 0.8.

With entry histories the family's characterisation took 1:37:31 (3376 decks) inside run F
(6 workers for its first 95 minutes, then 8): the 15 minutes are not met, a row in
`UNMET.md`; `python -m crell.bench --family` itself has not been run since entry histories.
Before them (settled starts only, 8 workers, empty cache):

| run | code | decks | NLDM points simulated | ngspice CPU | wall | efficiency |
|---|---|---|---|---|---|---|
| 3 x 3 screen, groups above 3 side states (rejected: missed 2.7 %) | efc2f0c, 2026-12-16 | 6336 | 274240 | 6542 s | 14.8 min | 0.92 |
| 21-point screen, one deck per side state | efc2f0c, 2026-12-16 | 7100 | 257396 | 7150 s | 16.1 min | 0.93 |
| 13-point screen, one deck per group (rejected: missed 0.53 %) | efc2f0c, 2026-12-16 | 2720 | 238920 | 8306 s | 18.9 min | 0.92 |
| 21-point screen, one deck per group, host running slow | efc2f0c, 2026-12-16 | 2720 | 257396 | 7297 s | 16.5 min | 0.92 |
| **the same, host at its usual speed** | eea8fc8, 2026-12-16 | 2720 | 257396 | **5884 s** | **13.3 min** | **0.92** |

Without screening the family simulates 391680 points (every side state on the whole grid,
4896 timing decks); screening runs 257396.  Per edge (one input transition and its
transient), in the 16.1 min run of efc2f0c: 7 ms for NAND3, NOR3 and OAI21, 11-16 ms for
OAI311 and AOI221, 17 ms for XOR2 (12 devices).  The parent waits on at most two decks per
worker: with every deck submitted at once it spent more CPU in `wait` than a worker in ngspice.
