# Crell

Crell measures, in ngspice on the sky130 kit, how a CMOS cell's leakage depends on its input
state and on the order of the transistors in its stacks, and writes it into Liberty — one
`leakage_power` group with a `when` string per input state, beside NLDM delay and slew
tables — then checks its numbers against direct SPICE runs, OpenSTA and Yosys.  What each
check runs, and what it still shares with the benches it checks, is under "Checks" below;
every part of the statement of work not built or not met yet is a row of `UNMET.md`.

## The two commands

```sh
python3 -m venv .venv && . .venv/bin/activate && python3 -m pip install -e '.[test]' && crell reorder tests/cases/crell_{oai21,aoi21,nand3,nor3,oai311,xor2,aoi221}{,_hvt}.spice --temp 25 --temp 125 --out out/family -j "$(nproc)"
. .venv/bin/activate && python3 -m pytest -s -ra --durations=25 tests
```

The first installs Crell and answers its question for the stack-order family: for each of
seven functions in two threshold flavours, which stack order to build.  It writes every
legal order (176 cells, below), characterises every input state's leakage and NLDM tables
for every arc at 25 and 125 C, ranks the orders, shows each one's delay cost in OpenSTA,
checks the numbers against direct full-library runs, and writes `out/family/findings.md`,
`findings.json` and plots (a short cut of them is committed as `reports/`; below).  The
committed `reports/` are run I's: the command at 14325bb, every deck kept from the day's
earlier runs of it (so not a fresh timing: 1:45 on 4 cores, no deck run; b4b084d's run,
11:38, ran the path check's decks), beside other work, before `crell check` judged pin
capacitances, `timing_sense`, `related_pin`, `function` and `when` (its findings hold the
leakage, table and limit entries only; a run of the command now adds those); its
`crell check` of all 352 (order, corner) libraries judged 15440 entries at each corner, every
one within its bound, and the fixed path's 246 path delays were within 10 % of their direct
runs (worst 6.06 %, OAI311 at 125 C; median 1.20 %).  The check's cost when its decks are not
kept: 1:15:27 at 125 C alone on 6 cores (the run of 78a0f46, 2026-12-18, whose path check
then ran out of memory: the path decks are now split, below).  The last fresh timing of the
whole command is run F's, before `crell check`: with entry histories (below), the whole command took 2:07:26 (run F): 1:37:31
characterising 3376 decks (35810 s of ngspice CPU over the whole run), 14:20 of Liberty,
OpenSTA and checks at 25 C and 14:38 at 125 C, 0:22 explaining and 0:19 writing the
findings.  Before entry histories it took 50:12 on 8 cores (run F0: 29:02 characterising
2720 decks, on a host running slow that hour).  Run again with nothing changed it reads no
deck and parses no Liberty file again: 42.8 s on 8 cores (11 s of it the explanation: 21
rules scored over every order and state, in Python; a second run of F0's command at
88acef0, 2026-12-17).
The second runs every test; `.ci/run` runs it with an empty ngspice cache and prints
`UNMET.md` (run X below: 53:31 of tests on 2 cores, all 1678 passed; the slowest 25 tests
print their times, and every test file its own: "CI's time per test file" below).  The figures (worst leakage error, worst delay error per arc kind, kit median
error, the bench against its tight-step reference, the reorder checks, the benchmarks) print
as `FIGURE` lines.

**The runs this file's figures come from.**  Each figure below names its run: one of these,
or a command, commit and date given beside it.

| run | command | commit, date | cores |
|---|---|---|---|
| F | the README's first command, fresh (an empty cache, a fresh clone, an empty HOME); its output is `reports/` | 03e2ac1, 2026-12-17 | 6 for its first 95 minutes (CI on the other two), then 8 |
| F0 | the same, before entry histories | 88acef0, 2026-12-17 | 8 |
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
| W | `python -m crell.checks.sweep samples/sky130/*.lib samples/sky130/family/*.lib --netlist tests/cases/*.spice tests/cases/orders/*.spice -j 2` (an empty cache) | c2b07ab's decks, its per-cell report as in 0c07d56, 2026-12-18 | 2 |


CI runs the first command too, as the README writes it (`tests/test_reorder.py` reads it
from this file): from the repository root, with the seven functions' list cut to OAI21 (both
flavours) and its `--out` moved to `out/ci-readme`, every other word as written.

**CI's time per test file** (run W: `.ci/run` on a clean clone with an empty HOME, `taskset -c
0,1`, 4ef6080, 2026-12-20, other work pinned to the other cores; `FIGURE test file time` lines: each test's setup,
call and teardown, a session fixture counted in the file whose test first asks for it):

| test file | minutes | what takes the time |
|---|---:|---|
| `tests/test_reorder.py` | 12.6 | the README's first command on the sample (OAI21, both flavours: 8 orders and the path's inverter at 2 corners) with `crell check` and the fixed path's check; the state-probability run; the planted swap |
| `tests/test_family.py` | 8.3 | `crell check` on the family sample (every entry), screening against every side state and entry |
| `tests/test_estimate_sample.py` | 6.4 | the family sample (7 orders) characterised (its first user); the device tables; the estimator beside the bench |
| `tests/test_block_timing.py` | 5.6 | the spine characterised (its first user); the proof blocks' SPEF, SDF and paths replayed; the planted cell_rise |
| `tests/test_check.py` | 4.6 | `crell check` on the spine at both corners, the integration reference, the planted faults, the sweep |
| `tests/test_kit_sample.py` | 2.9 | six kit cells from the SPICE netlist and two from the CDL through `crell char` and `crell check` |
| `tests/test_cli.py` | 2.8 | interrupted and rerun `crell char` and `crell reorder` |
| `tests/test_histories.py` | 2.0 | the settled-only copy characterised and checked, the XOR2s checked at five points |
| `tests/test_check_models.py` | 1.7 | the check's decks with the kit's whole `.lib` and with its FET files; today's values |
| `tests/test_check_entries.py`, `tests/test_block.py`, `tests/test_kit.py`, `tests/test_timing.py` | 4.5 | the other entries' gates; the block proof's leakage at 25 and 125 C; the trimmed library; the bench's tight-step reference |
| the other files | 5.8 | |
| all | 56.8 | the install (a fresh venv) and `UNMET.md` about 1 more |

Run V (f3b2a20, 2026-12-18, before the block proof, the estimator and the check on the FET
files) took 48:05 of tests.
Run U (0930b1b, 2026-12-18, before the other entries' checks, with 14 family orders and the
NAND3 reorder sample) took 49:55.  A run of the tree before the two samples were cut, beside
the kit's survey and other work on the other six cores, took 1:07:45 (2026-12-18).
Run S (d3e53f0, before the fixed path, its check and this release's tests) took 37:25; a
run of 7f74454 beside the unfinished README's first command on the other six cores took
1:10:08 (its test files 1.5 to 3 times as long).  An earlier run, before the committed orders' direct leakage ran one deck per corner (it loaded
the FULL library once per order and corner: 2:23) and before `crell check` started its
costliest decks first, took 40:52 (`.ci/run` of 0c07d56, 2026-12-18, the same conditions but a
one-cell `crell check` beside it for a minute).

The machine must have `ngspice`, `sta` (OpenSTA), `yosys`, `magic`, `netgen` and coreutils' `stdbuf` on PATH and
the sky130A kit under `$PDK_ROOT` (a test that cannot find it fails with `nokit`).  Crell
takes its kit by name, its folder under `$PDK_ROOT`: `--kit NAME`, default `sky130A`, the one
it supports in this release (the second kit comes in a later release).  A kit it does not
support, or one not on the machine, is a one-line error naming it before anything runs
(`tests/test_cli.py` asks for the made-up `nokit`, and for `ihp-sg13g2`).

Other commands: `crell orders NETLIST... --out DIR` (below); `crell char NETLIST... --temp T
--out DIR -j N` on any cell; `python -m crell.reports.findings DIR` rewrites a run's
findings.md, findings_full.md and plots from its findings.json (from a committed cut, only
findings.md), and `python -m crell.reports.findings DIR --commit reports` writes the
committed cut (below); `python -m crell.netlist.cases tests/cases`
rewrites the project's own cells; `python -m crell.bench [--family] -j N` is the benchmark;
`crell check LIB... --netlist NETLIST...` checks any Liberty against its own direct runs of
the netlists (under "Checks"), and `python -m crell.checks.sweep` reviews its
`max_capacitance` over every input slew.  `crell char`, `crell orders`, `crell reorder`,
`crell check`, `python -m crell.bench`, `python -m crell.checks.sweep`, `python -m
crell.reports.histories` and `python -m crell.benches.switchover` take `--kit NAME`.

## Running Crell: paths, progress, interruptions, bad input

- **Paths.**  Netlists and `--out` may be relative to where Crell is run.  Every path Crell
  hands to a tool is absolute: OpenSTA and Yosys run in work folders of their own, and ngspice
  in its run folder inside the cache (`$CRELL_CACHE` and `$PDK_ROOT` are made absolute too).
  CI runs `crell char`, `crell orders` and `crell reorder` from the repository root with
  relative netlists and a relative `--out` (`tests/test_cli.py`), and the README's first
  command as written (above).
- **Progress** goes to stderr, never into a file.  While it characterises:
  `crell: decks 408 of 2720 done (15 %), cells 24 of 176 (2 corners), 4:53 elapsed, about
  34:53 left` (run F0; its percent counted decks, now written `(15 % of the work)`),
  rewritten in place on a terminal, else a line at the first deck and at every 1 % of the
  ngspice work.  The percent is the share of that work done (the same cost units as the time
  left, below), not of the decks, whose costs differ a hundredfold: counted by decks, run F went
  from 10 % at 0:25 to 15 % at 9:27 and printed nothing between (the line above is run F0's,
  which counted decks too).  The total is every deck the run will run, known from the start (a screened group's
  second deck, its chosen side states on the rest of the grid, is counted from the start: a
  screen always yields exactly one), so it never moves.  A cell counts as done when its last
  deck at every corner is; decks run cell by cell, the costliest cell first (a cell's screens
  first, their second decks next), so cells finish one after another from the start.  The
  time left is the ngspice work still to run (devices x points x side states per deck, a
  screen's second deck estimated at one side state until its side states are chosen) at the
  rate of the work done so far, shown once 1 % of the work has run (the first deck alone
  gave the family 8 hours: run F0, whose code showed it from the first deck; 70c3d03,
  2026-12-17, added the 1 %).  It runs high while the costliest cells go first: in the run
  F0 the characterisation took 29:02, and the estimate of its whole length was
  44:08 at 5 % of the decks, 35:53 at 40 % and 29:35 at 75 % (of the decks: run F0 counted
  decks).  Then one line per step with its time and the time since
  the start: the Liberty and OpenSTA's `report_dcalc` per corner, `crell check` per corner,
  the explanation, the findings.  CI holds a run's progress lines to
  rising counts and fixed totals, and every step line present (the README's command on the
  sample, `crell reorder` and `crell char` with relative paths).
- **Interrupted** (Ctrl-C, or SIGTERM to Crell): the main process stops its workers at once
  (each kills its ngspice and removes its unfinished run folder; workers ignore the terminal's
  SIGINT and ngspice runs in a session of its own, so only the main process takes it), prints
  one line (`crell: error: interrupted by SIGINT: every ngspice deck that finished is kept in
  the cache ...`) and exits 130 (SIGTERM: 143).  Every file Crell writes (Liberty, netlists,
  findings, plots, OpenSTA's inputs, cache entries, kept values) is written to a temp file and
  renamed, and a temp file is removed on an interrupt, so nothing is left half-written
  (`tests/test_writes.py` reads `crell/` for any other write).  The files Yosys writes itself
  (its mapped netlist, statistics and log, in its own work folder) are Yosys's writes, not
  renamed.  The same command run
  again reuses every deck that finished.  Tested (`tests/test_cli.py`): Ctrl-C to the process
  group during `crell char` and SIGTERM to `crell reorder`, each after its first deck; no
  Liberty or findings, no temp file, no worker or ngspice left; every cache entry whole; the
  rerun serves at least as many decks from the cache as had finished and writes the same
  Liberty as the committed sample.
- **The kit's netlists as they ship.**  `crell char` takes a whole library file, the kit's
  SPICE netlist (`libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`) or its CDL, with
  `--cell NAME` repeatable or a glob (`--cell 'sky130_fd_sc_hd__nand*'`): node names as the kit
  writes them (`a_113_47#`), every FET the kit's corner file defines (`special_nfet_01v8`
  too), `m=` kept as ngspice's instance multiplier (and counted in W), CDL model names without
  the `sky130_fd_pr__` prefix, `+` continuation lines, layout annotations (`topography`,
  `area`, `perim`) left out; any other parameter a device does not take is refused with file
  and line (ngspice would ignore it).  The ngspice output readers (the benches', `crell
  check`'s, the path check's) fail on a value line they cannot read, naming the line and the
  deck; only ngspice's own failure message is called a non-convergence.  Of inv_1, nand2_1,
  nand3_1, nand4_1, nor2_1, nor3_1, a21oi_1, o21ai_1, a22oi_1, a221oi_1, o311ai_0, xor2_1,
  xnor2_1, mux2i_1 and nand2_4, all read from both files and 14 characterise at 25 C from the
  SPICE file (`nand2_4`, 16 fingers, was refused by the flat two-sides floor; with the floor
  per finger (below) it characterises at 25 C, `tests/test_leakage.py` runs it at 25 and 125
  C through the bench); the CDL's `nand2_4` (`m=4`) and `a21oi_1` characterise too, and OpenSTA
  read every Liberty without a warning (`crell char` with `-j 1`, e39e204's code, 2026-12-18).
  `tests/test_kit_netlists.py` cuts cells out of the kit's files where they lie at test time.
  A kit cell's Liberty `area` is W x H of its MACRO's `SIZE` in the kit's LEF
  (`libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`; equal to the kit's own Liberty `area`);
  Crell's own cells keep the device estimate, W x m x (L + 2 x 0.29 um) (`crell/liberty/area.py`).
  `crell survey [--netlist FILE] [--report FILE]` reads every cell of the library as `crell
  char` would and prints one line per cell, read (function, devices, stages) or refused with
  its reason; `reports/kit.md` holds its counts for the kit's `sky130_fd_sc_hd.spice`: 437
  cells, 297 read (92 of one stage), 140 refused (sequential cells, two outputs, tri-state
  outputs, cells without transistors, ...), each reason with an example (`tests/test_survey.py`
  holds it to a fresh survey).
  Neither kit netlist gives diffusion areas, and the SPICE netlist gives no stress distances
  (the CDL gives `sa=0.265 sb=0.265 sd=0.28` on every device).  Crell fills a device's missing
  ad/as/pd/ps from its width, ad = as = W x 0.29 um and pd = ps = 2 (W + 0.29 um)
  (`crell/netlist/parse.py`, `diffusion`); a line's own values are kept.  It passes sa/sb/sd on
  as a line gives them and writes none where it gives none; the kit's device subcircuits then
  take sa = sb = sd = 0, which leaves BSIM4's stress terms off.  How far that moves nand2_1
  (`python -m crell.benches.diffusion`, tt 25 C, default grid):
  with ad = as = pd = ps = 0 on every device (ngspice with the SPICE netlist as shipped)
  instead of areas from width, leakage is 3.10, 1.08, 1.31 and 1.006 times higher in states
  00, 01, 10 and 11.  The median change in cell_rise is -4.5 % (A) and -5.9 % (B), in cell_fall
  -5.2 % and -7.9 %, and in the transitions -5.3 % to -6.6 %.  At the lightest load, cell_rise
  moves up to -25 % and the transitions up to -37 %.  Where cell_fall is near zero (1.5 ns
  input, 0.5 fF) it goes from 12.4 to -27.4 ps.  Pin capacitance moves by 0.06 % or less.
  Leaving out the CDL's sa/sb/sd (areas from width in both) is what Crell does with the SPICE
  netlist: the copy without them leaked what the SPICE file's nand2_1 leaked, to four digits
  in every state.  Without them, leakage is 2.09, 2.54, 2.50 and 0.967 times the CDL's in the
  same states.  Median cell_rise changes by +14.2 % and +14.5 % (largest +41 %, 1.5 ns input at
  0.5 fF), cell_fall by -6.4 % (78.0 to 12.4 ps at that point), rise_transition by +13.6 % and
  +14.6 %, and fall_transition by -5.0 % and -5.3 %.  Pin capacitance moves by -1.2 % to -1.4 %.
  Run: `taskset -c 0,1 python -m crell.benches.diffusion -j 2` on 2 cores with an empty cache,
  18.6 s, 78a0f46 plus working tree, 2026-12-18.  The CDL's axis was extended to 0.2 pF;
  `tests/test_diffusion.py` checks the copies and the filling without ngspice.
  `crell check` reads the kit's SPICE netlist and CDL with its own reader
  (`crell/checks/netlist.py`, nothing from `crell/netlist/`): CDL's M lines become X lines of
  the kit's devices, annotations go, and a device without areas gets the same stated areas
  (ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um)), so the check simulates the circuit the
  Liberty was written from; Crell's own device lines, which give every parameter, stay byte
  for byte.  Before it, the check copied the kit's lines as they are, and the kit's inv_1
  missed 11 of its 36 entries (its direct `cell_rise` 17 % below the written one at the
  smallest point).  CI's kit sample (`tests/test_kit_sample.py`): inv_1, nand2_4, nand3_1,
  nor2_1, a21oi_1 and o21ai_0 from the SPICE netlist through `crell char` at 25 C and `crell
  check` (484 of 484 entries within their bounds), nand2_4 and a21oi_1 from the CDL (172 of
  172), OpenSTA reading every Liberty (the working tree of 78a0f46, 2026-12-18, 2 cores, 3.0
  min).  `crell survey --char OUT -j N --report FILE` characterises every single-stage cell
  the survey reads at tt 25 C and writes, per cell, whether OpenSTA and Yosys read it, its
  function against the kit's by truth table, the timing gap to the kit's tables at the kit's
  index points inside Crell's grid (the points left out counted by reason), the leakage ratio
  to the kit per state, and `crell check`'s verdict; a cell that misses any of them is left
  out of `OUT/passing.txt` (its Liberty moved to `OUT/missed/`) and named
  (`crell/reports/kit_cells.py`, `tests/test_kit_cells.py`).
- **Bad input** is refused before any ngspice run with one line naming the input and a
  non-zero exit, and nothing is written (the output folder is made only once the inputs are
  read): a netlist that is missing, a folder, not text (`x.spice:3: not a text netlist
  (byte 0xff is not UTF-8)`), or wrong in any way the reader names by file and line; `--out`
  naming a file or under a file; `-j` below 1 or not a whole number; `--temp` outside the
  temperatures Crell takes, not a number, or given twice; a netlist given twice, a `--cell` name or glob matching no cell; a
  state-probability file missing, not text or with a bad line; a kit not on this machine.
  Each such input to `crell char`, `crell orders` and `crell reorder` is tested
  (`tests/test_cli.py`) for its one line, its exit, an empty stdout, no output folder and no
  cache entry.
- **Temperatures**: -40 to 125 C.  The kit states no temperature range for its device
  models (`libs.tech`); its own cell Liberty is characterised from -40 C (the `_n40C_`
  corners) to 100 C; 125 C is the statement of work's hot corner.  Anything else, NaN
  included, is refused by name before any run.

## Which order to build: `crell reorder`

`crell reorder NETLIST... --temp 25 --temp 125 --out DIR -j N [--state-prob FILE] [--max-delay-cost P] [--min-saving S]` takes a
user's cells (each netlist is the reference order), and for each:

1. writes every legal stack order (`crell orders`) into `DIR/orders/`;
2. characterises them all, every corner in one pool (`crell char`: leakage in every input
   state, NLDM for every arc), into `DIR/liberty/<order>__<corner>.lib`;
3. asks OpenSTA for every arc's delay (`cell_rise`, `cell_fall` of every timing group) at
   two stated points, `report_dcalc` through `crell/sta/dcalc.tcl`: the grid's middle
   (input slew 0.1225 ns, load 0.00866 pF: the geometric middle of both indexes, off the
   grid, so OpenSTA interpolates) and its largest load (0.1225 ns, 0.15 pF), and every arc's
   delay on a fixed path (`crell/sta/path.tcl`: Crell's own `crell_inv`, characterised beside
   the orders, drives the pin and loads the output; below);
4. ranks the orders within the delay budget and above the saving floor
   (`crell/orders/rank.py`), checks the path delays of the reference, the order to build and
   the best at any cost against its own ngspice runs of the path (`crell/checks/path.py`,
   below, "Checks"), and runs `crell check` on every order's Liberty
   (below, "Checks"): every state's leakage, every arc's delay and slew at both points over
   every side state and history, `max_capacitance` and `max_transition`, against the check's
   own direct runs on the kit's FET model files;
5. explains it: every device's steady state in every state of every order, the block
   bindings, the rules of "Transistor and pin reordering" (Sec. 4) and the kit's own scored
   against every order, and the switch-over count n measured on the kit (below: "Why an
   order leaks less");
6. writes `DIR/findings.json` (everything), `DIR/findings_full.md` (the full report, per
   state), a short `DIR/findings.md` and the plots (`rule_hits.png`, `switchover.png` among
   them); the JSON and both reports begin with the run header: the command as given,
   Crell's commit (`git rev-parse --short HEAD` of the tree Crell runs from, "+ changes" if
   a tracked file differs from it; "not a git checkout" where
   Crell runs from no checkout; in a checkout a failing git is an error), the date (UTC) and the
   cores (`-j` workers and the CPUs available to the process).

A wrong input is refused before any run, with a one-line error: a state-probability file's
bad line (`p.txt:2: probability 2 is outside [0, 1]`), an input it leaves out, an output
folder that cannot be written.  A value outside its check bound is an error naming the
cell, state or arc, after the findings are written.

**The answer, per cell and temperature** (`findings.md`, one row each):

- *Mean leakage*: over input states, weighted by their probabilities: uniform by default
  (as `cell_leakage_power`), or from `--state-prob FILE`, lines of `PIN P` (P(PIN = 1),
  inputs independent) or `WHEN P` (a state as a Liberty `when` string; a cell with state
  lines over its inputs uses them, and they must sum to 1).
- *Ties*: orders within 1e-4 of the least leaky one's mean are a tie.  The bench agrees
  with direct full-library runs within 4.9e-6 on the family (run F), so closer orders cannot be told
  apart, and no engineer trades delay for 0.01 %.  `least_leaky` is the measured minimum.
- *The order to build*, within the user's budget: `--max-delay-cost P` (%, default 0: no
  arc may get slower on the path) and `--min-saving S` (% of the reference's mean leakage,
  default 1).  Of the orders whose path cost is at most P and whose saving against the
  reference is at least S (and more than the tie), the least leaky; of those tied with it,
  the least path cost.  Where none qualifies: keep the reference, with the reason (no order
  saves S; or every order that does costs more than P, naming the cheapest and its arc).
  Beside it, the best saving at any cost (the least-leaky order) and what it would cost.
  The default floor of 1 %: a new stack order is a new layout, with its DRC, LVS,
  extraction and characterisation, and a library team does not take that on for less than
  a percent of one cell's leakage; run F advised `crell_oai21_hvt`'s `nBCA_pABC` at 25 C
  for 0.05 % at +16.2 % delay, which no engineer would build.  Set S to 0 to see every
  saving the bench can tell apart.
- *Saving* of the order to build against the most leaky order and against the reference,
  in W and %.
- *Path cost* (the budget's): the largest change, in %, of any arc's delay on a fixed path
  against the reference's (+: slower): Crell's own `crell_inv` drives the cell's pin (input
  slew at the driver: the grid's middle) and the cell drives a `crell_inv` loaded with the
  grid's middle load, in OpenSTA from the written Liberty (`crell/sta/path.tcl`).  The
  pin capacitance a reorder moves slows or speeds the driver, and the output slew the next
  stage: both count.  `tests/test_path.py` builds two orders whose pin capacitances differ
  and fails if the path ignores or swaps them.
- *Table cost*: the largest change, in %, of any arc's own table delay against the
  reference, at each stated point (+: slower).
- *Trade-off*: every order's mean leakage against its worst arc delay (the slowest arc at
  the grid's middle), and the Pareto front (of orders that leak the same within the tie,
  the fastest: `findings_full.md` and the Pareto plots).
- *Every temperature*: the order to build at each, and one order for all of them: of the
  orders within the budget and above the floor at every temperature, the one whose smallest
  saving is largest; else the reference, with each temperature's reason.
- *Per state*: the least-leaky order in each input state and its saving there
  (`findings_full.md`; `findings.md` gives, per cell and temperature, in how many states an
  order other than the reference leaks least and the state where it saves most).

`findings.json` holds, per cell and corner: every order's cell name, netlist path, leakage
per state (in the order of the cell's `states`, Liberty `when` strings), mean leakage, worst
arc delay at both points, Pareto membership, table and path cost; `least_leaky`, `build`
(and `reason` where the reference is kept), `best_any`, `reference`, `most_leaky`, `ties`,
the savings, the per-state best orders; every arc's delay and path delay for the
reference, the order to build and the best at any cost; per cell, `at_every_corner`; the
budget, the floor and the path (`budget`, `path`); and the checks' worst and median errors
with their histograms.  Plots: a heat map per function (leakage per order and state, in %
above the state's least leaky order), the leakage-delay Pareto front per function, and the
checks' error histograms (`errors.png`).

`reports/` holds a short cut of run F, written by `python -m crell.reports.findings
out/family --commit reports` from that run's findings.json: `reports/findings.json` (at most
100 kB: the run header, the cut's own (the command and Crell commit that made it), the
summary `findings.md` is made from (`cells`, `why`, the check figures; its rows are lists
named by `columns`), the CI sample's entries (`sample`: OAI21, both flavours, whole
but for the per-state table, the netlist paths and, of the why, all but each state's
least-leaky order, every device's steady state and each rule's hit) and the why sample's
(`why_sample`: AOI21 hvt and XOR2, every order's leakage per state, the same why per state)),
`reports/findings.md` (at most 40 kB) made from that JSON alone, and the plots, made from
the full findings.  `python -m crell.reports.findings DIR` writes DIR's reports again from
DIR/findings.json alone (from a cut, its findings.md); a findings.json without its run
header, or with a garbled one, is a one-line error naming it.

**What the family shows** (run F, `reports/findings.md`, uniform state probabilities):

- On the mean, the order matters in few cells.  AOI21 and AOI221 in the standard flavour
  save 10.4 % / 8.9 % (AOI21, 25 / 125 C) and 9.6 % / 8.9 % (AOI221) against the reference
  by moving the pull-up's single device (A, E) from the output to the rail, the parallel
  pairs up to the output, at a delay cost of +19 to +21 % (AOI21) and +29 to +33 %
  (AOI221) on one arc at the grid's middle, +3 to +5 % at the largest load.  Everywhere
  else the reference order is the least leaky or tied with it, while the least leaky order
  leaks up to 39 % less than the most leaky one (AOI221 hvt at 25 C), 33 % (AOI21 hvt),
  18 % (OAI311 hvt at 125 C): the reference cells were drawn well.
- The OAI21 hvt changes its pick with temperature: at 25 C its least-leaky order saves
  only 0.05 % against the reference for +16 % delay on one arc (the report names the
  reference as the least leaky order at no delay cost); at 125 C the reference is the
  least leaky.
- Per state the order matters far more: the best order in a state saves up to 92 %
  against the reference there (NOR3 hvt at 25 C, states with A = 1; AOI221 hvt 90 %),
  51 % in NAND3 at 125 C.  With
  non-uniform probabilities (P(A) = 0.9, P(B) = 0.8, P(C) = 0.1, on the CI sample in run T)
  the uniform pick of the OAI21 and NAND3 leaks up to 63 % more than the weighted minimum
  (OAI21 hvt at 25 C; on the committed report's values OAI21 alone moves by 3.6-63 %).
- Checks, over the family (8448 leakage values, 6272 delays and 6272 slews at the two
  points): leakage worst 4.9e-6 relative (median 6.4e-7); OpenSTA's delay against direct
  transients worst 2.4 % (median 0.025 %), slew worst 3.1 % (median 0.027 %), the worst at
  the grid's middle where OpenSTA interpolates.

**Checked in CI** (`tests/test_reorder.py`, `crell/checks/reorder.py`): `crell reorder` on a
fixed sample (OAI21, both flavours, 25 and 125 C, 8 orders; NAND3's 12 left the sample so that
`.ci/run` stays within 60 minutes on 2 cores once `crell check` judged every entry) with fresh runs, run
as the README's first command is written (from the repository root by bash, relative
netlists and `--out`, the cell list cut to the sample), then, apart from the run:

- every order of the sample is run directly from the *committed* netlists
  (`tests/cases/orders/`, not the files the run wrote), every state its own `.op` on the
  kit's FET model files, read by the check's own reader; each order's mean and each state's
  leakage must agree with the findings (0.1 % or 1e-17 A), the findings' `least_leaky` must
  be the direct minimum within the tie (1e-4), and the savings recomputed from the direct
  means within 0.2 points; the same with `--state-prob` (P(A) = 0.9, P(B) = 0.8,
  P(C) = 0.1), where the uniform findings must fail (their pick leaks more than the
  weighted minimum: for the OAI21 28.5 % and 21.5 % at 25 and 125 C, for the OAI21 hvt 63.3 %
  and 3.6 %; run T);
- every order's worst arc delay, and every arc delay of the reference and of the order to
  build, against the Liberty tables interpolated by the check itself (bilinear in the index
  values; 0.01 % or 1 fs), and the delay cost recomputed from them (0.05 points): worst
  4.4e-6 (run T);
- planted: two orders' netlists swapped under each other's names (OAI21 hvt at 125 C, the
  least and the most leaky): `crell reorder` characterises the swapped circuits, and the
  check fails on both orders' means, on their states and on the pick (8.4 % above the
  direct minimum, run T); the most leaky order written as the least leaky, a saving doubled, one
  arc's delay doubled and a delay cost's sign flipped each fail exactly there; each gate
  just inside and just past its limit, both sides, relative and absolute;
- a second run with nothing changed reads no deck and gives the same findings;
- `reports/findings.md` is regenerated from `reports/findings.json` alone and must equal
  it byte for byte; the two hold at most 40 kB and 100 kB and name their run (command,
  commit, date, cores), and a findings.json without that header, or with a garbled one
  (eight plants), fails the regeneration with a one-line error naming it; the sample's
  entries in `reports/findings.json`, and its rows of the summary, must equal the fresh ones
  (names exactly, numbers to 1e-4); the fresh run's own `findings.md` is the one a cut of its
  findings.json regenerates.

## Why an order leaks less: states, bindings, the rules of "Transistor and pin reordering" on this kit

`crell reorder` also explains its answer ("Transistor and pin reordering", Sec. 2-4), from its own runs, and writes it into
the same findings (`findings.md`: "Why an order leaks less"; `findings.json`: `why`):

1. **The device bench** (`crell/benches/devices.py`, `templates/devices*.sp`) runs every order
   in every input state (one `.op` each) and reads every node voltage and every device's BSIM4
   operating point: channel `id`, junctions `ibd`/`ibs`, GIDL `igidl`/`igisl`, gate
   `igs`/`igd`/`igb`/`igcs`/`igcd`.  Its supply current must equal the leakage bench's (the
   same operating point; 1e-4 or 2.2e-16 A per device finger x VDD, else an error naming order, state, corner).
2. **The five steady states** (`crell/states/steady.py`, "Transistor and pin reordering", Sec. 2.1, Fig. 1), decided from
   each device's terminal voltages, never from logic.  *Near a rail*: a terminal within VDD/3
   of the device's body rail is near, within VDD/3 of the other rail far; a far level within
   0.05 VDD of its rail is *full*, else *weak* (passed through a conducting device).  Gate off
   with both ends near: S1 (LEAST); on, both near: S2 (GATE); off, one end far: S3 (SUB2 if
   full, SUB1 if weak: "Transistor and pin reordering", Sec. 3, Fig. 2); on, both far: S4 (LG); off, both far: S5 (RG).  A
   device that fits none (a terminal between the bands, a gate at no full level, a conducting
   device with the swing across it) is flagged `none`.  The bands sit in the gaps of the
   measured levels: in the NAND3 and the NOR3 hvt at 25 and 125 C (`tests/test_steady.py`,
   run T) an inner node between off devices lies within 0.076 V of its rail, a weak level
   0.255-0.404 V short of its rail, a full one within 1.3 mV.  No device is `none` in
   those two cells, nor among the 6654 device labels of run F's report (every state's
   reference and least-leaky order of all 14 cells at both corners).
3. **Mechanisms**: each state's leakage splits over the off networks into channel current
   into the rail (subthreshold), junction, GIDL and gate currents; they must sum to the
   supply current (1e-3 or 2.2e-16 A per device finger), else an error.
4. **Blocks and bindings** (`crell/orders/blocks.py`, "Transistor and pin reordering", Sec. 4, Figs. 6-9): in each state,
   every non-conducting series chain of an off network; its elements are blocks, CB if a
   path through it conducts (case 1: conducting devices only; case 2: with a non-conducting
   one in parallel), else NCB; parallel devices of one gate state merge into one W/L.
5. **The rules** (`crell/orders/rules.py`): `bindings` (all CBs on the output side: the earlier input and
   transistor reordering rule that "Transistor and pin reordering" cites, Sec. 4.3, Algorithm 3
   step 2); Algorithm 3 with its n = 3 (Sec. 4.2, on the paper's process; `alg3_n3`), with n measured on
   the kit (`alg3_kit`), and with Algorithm 2's n asked of the total leakage
   (`alg3_total`); and the kit's own rule (`kit`, below).
6. **The switch-over count n** (`crell/benches/switchover.py`, `python -m
   crell.benches.switchover --out DIR`; "Transistor and pin reordering", Sec. 4.2, Tables 9-10, Fig. 10): OAI-k11..1 stacks,
   one CB of W/L 4 over m NCBs (one of k parallel unit devices), k = 2..4, m = 2..5, both NCB
   orders, for `nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt` at every corner, with the kit's
   models and with a what-if copy that switches gate tunnelling on (igcmod = igbmod = 1;
   written at run time into the cache, its first line `WHAT-IF, NOT THE KIT`).  Every stack
   node is checked against Kirchhoff's law from the devices' own currents.
7. **Scoring** (`crell/orders/score.py`): per state, the orders that follow a rule against
   the state's least-leaky order: a *hit* if every one of them leaks within 0.5 % of it,
   else its *excess*; states where all orders lie within 0.5 % are not scored.  A miss names
   the mechanism that grew most from the least-leaky order to the rule's worst.  Per cell, a
   rule's pick of the order to build (the orders that follow it in the largest share of the
   reference's mean leakage) against the order `crell reorder` builds.
8. **The kit's rule**, formed, not assumed: per temperature and network polarity, the
   member of a 16-rule family (CBs on the output or rail side; NCBs by Algorithm 2 with the
   total's n, descending, ascending or free; CBs by Algorithm 1 or free) that hits most
   scored states of NAND3, NOR3 and OAI21 (both flavours; ties to the member closest to
   Algorithm 3 of "Transistor and pin reordering", Sec. 4.3), scored on AOI21, OAI311, XOR2
   and AOI221.  It is frozen in
   `crell/orders/score.py` (`FROZEN`) so `crell reorder` applies it to any cell; the family
   run forms it again and the report says whether the two agree (`tests/test_rules.py`
   compares the frozen rule with the one formed in the committed report: equal in run F).

**What the family shows** (run F, `reports/findings.md`, "Why an order leaks less"):

- *The kit has no gate tunnelling*: every card of `nfet_01v8`, `pfet_01v8` and
  `pfet_01v8_hvt` sets igcmod = igbmod = 0 (toxe 4.15 / 4.23 nm; aigc 0.43, bigc 0.054,
  cigc 0.075 carried but inert), so every gate current is exactly 0 and the n of "Transistor
  and pin reordering" (Sec. 4.2, Algorithm 2) does not exist (dIRG = 0 < dISUB at every
  m = 2..5, every k, both temperatures): Algorithm 2 always sorts for ISUB.  Switched on in
  the what-if copy, the kit's own parameters give at most 5.4e-19 A of gate current (3.9e-18 A in a CB), orders below dISUB (50 aA to 3.3 nA):
  n still does not exist.  What IRG does in "Transistor and pin reordering" (Sec. 4.2, on the
  paper's process), junction leakage (and the hvt pfet's GIDL) do here: the m from which the
  IRG order leaks less *in total* is 3 for `nfet_01v8` at 25 C, 2 at 125 C, 2 for
  `pfet_01v8_hvt`, never for `pfet_01v8`.
- *The rules of "Transistor and pin reordering"* (Sec. 4) hit few states on this kit:
  Algorithm 3 with the kit's n hits 99 of 181 scored states at 25 C (mean excess 13.6 %)
  and 46 of 181 at 125 C (101.8 %); the bindings rule (the earlier reordering rule it
  cites, Sec. 4.3) 81 and 32; Algorithm 3 with its n = 3 (Sec. 4.2), 102 and 50.  Of the
  misses, the mechanism that grows is the junction current in almost every one (the hvt
  pull-ups' GIDL in 22 at 25 C): an off device under a conducting block keeps its node a
  threshold below VDD (SUB1), and that node's n+ junctions leak more than SUB1 saves in
  subthreshold current ("Transistor and pin reordering", Sec. 3, Fig. 2: SUB1 below SUB2).
  The junction carries a median 2 % of a state's leakage at 25 C but 44 % at 125 C.
- *Per cell* Algorithm 3 still picks the order to build in 12 of 14 cells at 25 C and 9 of 14
  at 125 C, because the state-by-state misses mostly cancel on the mean; it does not for
  AOI21 hvt and AOI221 hvt (+50 % and +63 % at 25 C: the hvt pull-up's GIDL), and at 125 C
  the hvt OAI21, AOI21, NAND3, OAI311 (+5 to +8 %) and AOI221 (+16 %).
- *The kit's rule* (formed on NAND3, NOR3, OAI21; scored on AOI21, OAI311, XOR2, AOI221):
  Algorithm 3 with Algorithm 2's n asked of the total leakage, and at 125 C the CBs of
  `nfet_01v8` and `pfet_01v8_hvt` networks at the rail instead of the output.  On the
  functions it was not formed on it hits 129 of 141 scored states at 125 C (Algorithm 3: 36)
  and 76 of 141 at 25 C (Algorithm 3: 71); over the family 164 / 181 at 125 C (mean excess
  1.0 %) and 106 / 181 at 25 C (11.1 %); it picks the order to build in 13 of 14 cells at
  125 C (NAND3 hvt: +1.7 %) and in the same 12 of 14 at 25 C.  At 25 C the nfet stacks stay the hard case (25 of 72 scored states on the other
  functions): subthreshold and junction currents are of one size there and no placement
  rule of this family orders both.


**Checked in CI** (`tests/test_steady.py`, `test_rules.py`, `test_why.py`,
`test_switchover.py`, and the sample of `test_reorder.py`), by fresh runs:

- the classifier on cases worked out in the tests from the definitions: every state of Fig. 1 for nfet and pfet, SUB1 and
  SUB2, every way to fit no state, each band edge 1 mV either side; NAND2 in 10 and 01 as
  "Transistor and pin reordering", Fig. 2(a) works them (SLG over SUB1; SUB2 over SGATE; the pull-ups too); OAI21 Type 1
  and Type 2 in the states of Table 2, worked out from the circuit in the test's comments; one
  deck per state kind, written in the test (a lone nfet and pfet driven into each state); drain and source swapped
  give the same state, a pfet read as an nfet does not; no device of a NAND3 / NOR3 hvt
  sample at 25 and 125 C fits no state, and every level keeps 0.05 VDD from the bands;
- Algorithms 1-3 on the examples of "Transistor and pin reordering", Sec. 4 (Table 7: CBs
  by W/L from the top; Table 8: CBs by NCT W/L from the bottom; Tables 9-10: the wide NCB
  on top for m = 2 < n = 3, at the rail for m = 3, on top at every m with the kit's n; Fig. 7: the four on-on-off-off orders); the
  hit gate at 0.49 %, 0.5 % and 0.51 %; the mechanism split just inside and just past its
  limits (relative and absolute); the frozen kit rule equal to the one the family formed;
- AOI21 hvt and XOR2 (functions the kit's rule was not formed on), every order at 25 and
  125 C through the device bench: its leakage equals the report's, and every device's
  steady state (reference and each state's least-leaky order), every rule's hit in every
  scored state, every hit count and mean excess equal the committed report (its
  `why_sample`; the committed cut holds no per-state excess or worst order, so those are not
  compared); a planted wrong label and a flipped hit are caught; OAI21 (both flavours) the
  same through `crell reorder`;
- n recomputed (nfet at 25 C, hvt pfet at 125 C, kit and what-if): n, the total-leakage n,
  dISUB at k = 2 and the largest gate current equal the committed report's; the kit's gate currents exactly 0, the what-if's not; the
  what-if library outside the repository and labelled; a broken deck named.

## Stack orders: `crell orders`

`crell orders NETLIST... --out DIR` reads any cell `crell char` reads and writes one netlist
per legal stack order: in every stage's pull-down and pull-up, every permutation of the
elements of every series chain, at every nesting level; a parallel group moves as one block,
and the order of parallel branches is not an order ("Transistor and pin reordering", Sec. 3-4).  Each device keeps
its name, input, body, model and every instance parameter; internal stack nodes are renamed
(`n1`.. in pull-downs, `p1`.. in pull-ups).  Two orders that are the same circuit (equal
devices on one input swapped) are written once.

- The name tells the order: `<cell>_n<gates>_p<gates>`, each network's gates from the output
  to the rail (device names where one input drives several devices), a network with one
  order left out: `crell_oai21_nBCA_pABC` is the OAI21 with B|C above A in the pull-down.
  Names are legal in SPICE, Liberty and Verilog and unique.
- The header states each network from the output to the rail, e.g. `* PDN: Y-(B|C)-A-VGND`,
  `* PUN: Y-(A|(B-C))-VPWR`, and marks the input's own order `(reference: the input
  netlist's own order)`.  One line per order is printed (name, networks, `(reference)`).
- A cell that is not series-parallel (a bridge) or has a device leading nowhere is a one-line
  error naming the file and line (`tests/cases/bad/bridge.spice:2 (bridge): network from Y to
  VGND is not series-parallel`), exit 1, and nothing is written: every netlist is built
  before the first file is, and each is written whole (temp file, then rename).

### The family (`tests/cases/`, `tests/cases/orders/`)

Reference cells written by `python -m crell.netlist.cases` (`crell/netlist/cases.py`), in
two flavours: standard (`nfet_01v8` + `pfet_01v8`, `crell_<f>`) and mixed-threshold
(`pfet_01v8_hvt` in every pull-up, the input inverters' too, `crell_<f>_hvt`).  L = 0.15 um;
widths near the kit's hd_1 drive: nfet 0.65, pfet 1.0 um unless stated.

| function | `function` (derived) | reference order | widths | orders |
|---|---|---|---|---|
| OAI21 `crell_oai21` | `!(A&(B|C))` | PDN Y-A-(B|C), PUN Y-(A|(B-C)) (= `crell_oai21_t2`) | | 4 |
| AOI21 `crell_aoi21` | `!(A|(B&C))` | PDN Y-(A|(B-C)), PUN Y-A-(B|C) | | 4 |
| NAND3 `crell_nand3` | `!(A&B&C)` | PDN Y-A-B-C | C's nfet widened to 1.0 | 6 |
| NOR3 `crell_nor3` | `!(A|B|C)` | PUN Y-A-B-C | | 6 |
| OAI311 `crell_oai311` | `!(D&E&(A|B|C))` | PDN Y-D-E-(A|B|C), PUN Y-((A-B-C)|D|E) | A/B/C nfets 0.65/0.55/0.42 | 36 |
| XOR2 `crell_xor2` | `!((!A&!B)|(A&B))` | input inverters (nfet 0.42, pfet 0.65); PDN X-((A-B)|(An-Bn)), PUN X-(A|B)-(An|Bn) | | 8 |
| AOI221 `crell_aoi221` | `!(E|(A&B)|(C&D))` | PDN Y-((A-B)|(C-D)|E), PUN Y-E-(A|B)-(C|D) | | 24 |

88 orders per flavour, 176 cells, committed in `tests/cases/orders/` (written by `crell orders
tests/cases/crell_{oai21,aoi21,nand3,nor3,oai311,xor2,aoi221}{,_hvt}.spice --out
tests/cases/orders`; CI writes them again and compares).  Unequal widths where the paper's
rules ("Transistor and pin reordering", Sec. 4) need W/L to differ between blocks: NAND3's widened nfet, OAI311's graded
A|B|C block; parallel blocks differ from single devices in every other function.  The spine's
`crell_oai21_t1` and `_t2` are two of the OAI21's orders (`crell_oai21_nBCA_pABC`,
`crell_oai21_nABC_pABC`; tested).  The `function` string is identical for every order of a
function and both flavours (tested on all 176), and every order's leakage bench confirms its
truth table in every state (each state's output must be a full level of the function).

What the family's Liberty shows (run F, `out/family/liberty`, `cell_leakage_power`, the mean over
input states): the least and the most leaky order of each function, and how much the least
saves.
The standard-flavour cells leak through their `pfet_01v8` pull-ups (nW where the hvt
flavour leaks pW, as the kit's own hvt cells do: its `nand3_1` 1.03 pW (the cell's
`cell_leakage_power`, no `when`, in the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, tt, 1.8 V,
25 C), Crell's hvt NAND3 1.09 pW at 25 C), and there the order changes little; in the
mixed-threshold flavour the order matters.  Which order to build, per state and with its delay cost, is `crell reorder`
(above; `reports/findings.md`).

| function | flavour | 25 C: least / most leaky order, saving | 125 C |
|---|---|---|---|
| OAI21 | std | 1520 / 1520 pW, 0 % | 94.6 / 94.6 nW, 0 % |
| OAI21 | hvt | 1.82 / 1.82 pW, 0 % | 285 / 309 pW, 8 % |
| AOI21 | std | 1210 / 1350 pW, 10 % | 79.0 / 86.7 nW, 9 % |
| AOI21 | hvt | 1.50 / 2.25 pW, 33 % | 280 / 303 pW, 7 % |
| NAND3 | std | 1010 / 1010 pW, 0 % | 60.5 / 60.5 nW, 0 % |
| NAND3 | hvt | 1.09 / 1.09 pW, 0 % | 194 / 204 pW, 5 % |
| NOR3 | std | 692 / 692 pW, 0 % | 50.0 / 50.0 nW, 0 % |
| NOR3 | hvt | 1.49 / 1.49 pW, 0 % | 219 / 219 pW, 0 % |
| OAI311 | std | 1350 / 1350 pW, 0 % | 83.0 / 83.1 nW, 0 % |
| OAI311 | hvt | 1.63 / 1.63 pW, 0 % | 260 / 319 pW, 18 % |
| XOR2 | std | 3140 / 3140 pW, 0 % | 196 / 196 nW, 0 % |
| XOR2 | hvt | 4.31 / 4.31 pW, 0 % | 742 / 742 pW, 0 % |
| AOI221 | std | 1130 / 1250 pW, 10 % | 77.4 / 85.0 nW, 9 % |
| AOI221 | hvt | 1.55 / 2.52 pW, 39 % | 321 / 371 pW, 13 % |

**Stress distances.**  Every device of the project's cells carries `sa=0.265 sb=0.265
sd=0.28` (um), the values the kit's own CDL netlists give its hd cells: without them BSIM4's
stress model is off, and the hvt pfet drives 16 % weaker and the nfet 6 % stronger than in
the kit's cells, which was most of the 17-19 % rise gap against the kit's tables (the kit-table
comparison with and without them, 25f915a, 2026-12-16).

## What comes out

- `crell char`: `DIR/<cell>__<corner>.lib` (`crell reorder`: `DIR/liberty/...`), one
  Liberty library per cell and corner. Header (units,
  thresholds, `voltage_map`, `nom_*`) from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`,
  with the corner's `operating_conditions`; per cell `pg_pin`s (VPWR, VGND, VPB, VNB with the
  kit's `pg_type`s), the output's `function` derived from the transistor network,
  `related_power_pin`/`related_ground_pin`, `leakage_power` per input state, `cell_leakage_power`
  (the mean), input `capacitance` (`rise_`/`fall_capacitance`), and `timing` groups
  (`related_pin`, `timing_sense`, `cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition` over 10 input slews x 8 loads).  `area` is an active-area estimate from
  the devices (W x (L + 2 diffusion lengths)), not a layout area.
- Timing groups, by arc kind (`crell/benches/timing.py`, `arcs`):
  - a unate pin gets one group; where it has several sensitising side states (OAI21's A:
    B C = 01, 10, 11) each is characterised and the group holds, **value by value, the largest
    over them** (the sign-off convention; input pin capacitances likewise take the largest);
  - a non-unate pin (XOR2's A and B) gets one `positive_unate` and one `negative_unate` group,
    each from its own side states, as the kit's `xor2_1` does.
- Output pins carry `max_transition` (the header's `default_max_transition`, 1.5 ns) and
  `max_capacitance`: the load where the worst output transition (every group, both edges,
  every input slew of the grid) reaches `max_transition`, interpolated linearly in load as
  the NLDM table is (written rounded down, from the table values as written, so a reader
  interpolating the Liberty finds every transition there within `max_transition`).  The
  load axis ends past it, per cell and corner: a cell whose worst transition at 0.15 pF is
  still below 1.5 ns is characterised again on a longer axis from the same 0.5 fF, ending
  1.25 x past the load where the line through the last two loads' worst transitions reaches
  1.5 ns (rounded up to two digits), in steps no wider than the default's (so 9 or more
  loads; the table names its template, `crell_delay_template_10x9` ...); if that axis still
  falls short the run stops naming the cell and corner (`crell/char.py`,
  `tests/test_load_axis.py`).  On the kit's `nand2_4` an 8-load axis to 0.75 pF put its
  written `cell_fall` 5.4 % below `crell check`'s direct run at 0.019 pF; the 10-load axis
  passes every entry.  Written in `samples/` (and written again and compared in run T, before
  the extension): inv 0.197 pF, buf 0.208 pF, nand2 0.188 pF at 25 C (axes to 0.26-0.27 pF);
  0.095 pF (25 C) for the OAI21s and 0.093 pF for the XOR2 (the kit's `xor2_1`: 0.077 pF, pin
  X's `max_capacitance` in `sky130_fd_sc_hd__tt_025C_1v80.lib`, tt, 1.8 V, 25 C);
  0.049-0.151 pF over the family sample (`crell char`, the working tree of 78a0f46,
  2026-12-18, 2 cores); the kit's `nand2_4` 0.549 pF from its SPICE netlist and 0.629 pF from its CDL
  (its stress distances), against 0.530 pF in the kit's Liberty (`tests/test_kit_sample.py`).
- `tests/cases/crell_xor2.spice`: XOR2 as a complex gate with inverted inputs ("Transistor and pin reordering",
  Sec. 3.1, Fig. 4): two input inverters inside the cell and one stage with PDN (A-B)|(An-Bn),
  PUN (A|B)-(An|Bn); its `function`, derived from the transistors, is `!((!A&!B)|(A&B))`.
- `samples/sky130/`: the six spine cells' Liberty at 25 and 125 C; `samples/sky130/family/`:
  one non-reference order per function and flavour at 25 C (14 files; never the whole
  family's output).  All regenerated by fresh runs and compared in CI.

## The flow, one folder a step

| step | where |
|---|---|
| netlist reading (file:line errors), the project's cells (spine, family) | `crell/netlist/parse.py`, `crell/netlist/cases.py` |
| series-parallel trees of the pull-down / pull-up networks; the function read from them | `crell/netlist/tree.py`, `crell/netlist/topology.py` |
| stack orders: every order of the trees, the netlists (`crell orders`) | `crell/orders/write.py` |
| input states and `when` strings; state probabilities (`--state-prob`) | `crell/states/{states,prob}.py` |
| kit discovery, trimmed model library | `crell/kit.py` |
| benches: deck templates and measurement | `crell/benches/templates/*.sp`, `crell/benches/{leakage,timing,ngspice}.py` |
| device bench: every device's voltages and BSIM4 currents per state | `crell/benches/devices.py`, `templates/devices*.sp` |
| the five steady states of a device, from its voltages | `crell/states/steady.py` |
| blocks and bindings; the rules of "Transistor and pin reordering" (Sec. 4) and the kit's; scoring against every order | `crell/orders/{blocks,rules,score}.py` |
| the switch-over count n (OAI-k11..1 stacks, kit and what-if models) | `crell/benches/switchover.py`, `templates/switchover*.sp` |
| characterisation: one pool over every deck of every corner, side-state screening | `crell/char.py` |
| the process pool and what an interrupt does to it; the progress line and step lines | `crell/pool.py`, `crell/progress.py` |
| which order to build: orders, characterisation, OpenSTA, checks, findings (`crell reorder`) | `crell/reorder.py` |
| ranking the orders: mean leakage, ties, savings, the delay budget and saving floor, path and table cost, every corner, Pareto front, per state | `crell/orders/rank.py` |
| the findings: JSON, Markdown (from the JSON alone), plots; their "why" part | `crell/reports/{findings,plots,why,plot_switchover}.py` |
| the benchmark (`python -m crell.bench`) | `crell/bench.py` |
| Liberty header, writing, reading | `crell/liberty/{header,write,read}.py` |
| OpenSTA drivers (Tcl): reading, `report_dcalc`, `report_power`, the fixed path | `crell/sta/{read_libs,dcalc,leakage,path}.tcl`, `crell/sta/driver.py` |
| Yosys drivers (Tcl) | `crell/yosys/*.tcl`, `crell/yosys/driver.py` |
| `crell check`: its own Liberty reader, Boolean parser, decks and waveform reader; gates, interpolation, figures; the `max_capacitance` sweep | `crell/checks/{liberty,logic,direct,check,sweep}.py`, `crell/checks/templates/*.sp` |
| the reorder findings' checks; the fixed path in ngspice; the kit's tables re-derived (plain and extracted netlists) | `crell/checks/reorder.py`, `crell/checks/path.py`, `crell/kit_compare/tables.py` (`python -m crell.reports.kit_compare`) |
| the kit's cells extracted (Magic) and LVS-checked (Netgen) | `crell/netlist/extract.py`, `crell/netlist/{extract,lvs_setup}.tcl` |

Decks run on a process pool (`-j N`), every corner's at once, one run folder and one ngspice
thread each; workers build their own decks and send back values only, and a few decks are
in flight per worker (waiting on thousands of futures cost the parent more CPU than the
workers' ngspice); decks are cached under `$CRELL_CACHE` (default `~/.cache/crell`),
outside the repo; a run the bench rejects is moved to `failed/` and never served again.
ngspice's stderr is merged into its stdout, line-buffered (`stdbuf -oL`), so each warning
lands in the state or point block it belongs to.  A trimmed model file (the tt parameters and
only the device subcircuits a cell uses) is written there at run time: it loads in 0.04 s of
ngspice CPU where the full library takes 6.8 to 7.7 s (`ngspice -b` on a one-transistor `.op`
deck, each run three times, dc6cfcd, 2026-12-18, beside other work); `tests/test_kit.py` compares its leakage with the
full library's on the spine at 25 and 125 C (worst relative difference 0 at both, run T).
Each cell gets its own (one per set of devices), so a cell's decks are the same text, and
found in the cache, whichever cells it is characterised with (the values are bit-identical
to those from a shared file); its name is a hash of its text.  The values a reader accepted
are kept beside the cache, so a second characterisation with nothing changed neither
rebuilds nor re-reads its decks (the README's first command run again with nothing changed:
42.8 s in all, run F0's second run above).  One rule keys them all (`crell/cachekey.py`), by everything that builds or reads
them.  A deck's run: its text and the bytes (sha256, not mtime) of every model file it
loads, at every depth, as ngspice reads them (`.lib FILE SECTION` follows that section only,
`.include` the whole file but the `.lib` sections it defines; a relative name is taken from
the including file's folder); the full library is 119 files, hashed once per process and
then stat-ed per deck (46 ms, then 0.88 ms a deck in run T; `FIGURE keying` in
`tests/test_cache_key.py`).  A missing or
unreadable file, an absent section or an include naming no file is a one-line error naming
it, before ngspice runs.  A kept value (`crell/char.py`, the device bench, a parsed Liberty
file in `crell/liberty/read.py`): the job, or the deck, or the Liberty text, and every Crell
source its module imports, transitively (read with `ast`, imports inside functions too),
with the templates and Tcl files in those modules' folders; so an edit to any file the
builder or reader reaches, a comment included, computes the values again, and one to a
module it does not reach (a report, a plot) does not.  The tools are in the key too: a deck's
key holds the bytes of the ngspice executable on PATH, and every kept value's the installed
versions of liberty-parser and numpy, so a new ngspice or reader library computes every
value again (`tests/test_cache_key.py` changes one byte of each kind of input: a source a
reader calls, a template, a model file two levels down, the ngspice executable).

## The timing bench

- **One ngspice process per timing group**: every side state's grid points (and, for an
  edge with entry histories, every chosen entry's) run in it, each point by `alter` of the
  input ramps (a `PULSE` with the point's ramp time on every input) and of the load, with
  control-mode `meas` and `destroy all` before each point (a point whose transient fails can
  never read the previous point's vectors), and `quit` (without it batch mode runs twice).
- **Every measured edge is its own transient**: the rising and the falling input edge of a
  point are two runs, each from its own operating point (or, after an entry, from the
  neighbouring state's), so every internal node starts where the state puts it whatever the
  hold times.  Each run stops (`stop when`) once its input edge is over and the output is
  within 2 % of VDD of its rail; an output not there within 2 x (3 ramps + 0.5 ns + 60 ns
  per pF of load) after the edge is an error.  Doubling that time moves no table value by
  more than 0.2 % (the test's bound) on OAI21 (all side states) and XOR2; waiting 0.5 ns at
  the operating point first moves none by more than 0.5 % (the bench's own accuracy; the
  step sequence differs): measured doubling moved none of 2880 values at all, the 0.5 ns wait at most 0.15 % (pin capacitance 0.51 %, bound 1 %) (`tests/test_timing.py`, run T).  Pin capacitance
  is the pin's charge from the start of the edge to the stop, over VDD.
- **Thresholds**: delays between the header's input and output thresholds; a table slew is
  the time between the slew thresholds divided by `slew_derate_from_library` (Liberty's
  convention: table value x derate = threshold-to-threshold time), and the input ramp is
  built the same way round.  The kit's header carries derate 1.0; a header copy with 0.6 is
  tested (`tests/test_derate.py`).
- **Integration**: gear, `reltol=1e-4`, `chgtol=1e-16`, `trtol=0.5`, no small fixed step (the
  cap is a tenth of the edge's base stop time).  Against a tight-step reference (0.2 ps
  maximum step, `reltol=1e-5`) on a fixed sample (5 arcs of inv, nand2, OAI21, XOR2 x 4
  points, 80 values; bound 0.5 % or 0.2 ps): worst 0.25 % (0.50 of the bound; pin capacitance 0.13 %) (`tests/test_timing.py`, run T);
  pin capacitance within the same bound.  `method=trap` was tried and left: its input-pin
  current rings, which spoils the pin charge.
- **Side-state screening** (`crell/char.py`): a group with more than two sensitising side
  states (OAI21's A: 3, OAI311's D and E: 7, AOI221's E: 9) first runs every side state on
  a screen of 21 grid points (every input slew at the smallest and the largest load, and the
  middle point, where pin capacitance is read); only the side states needed to reach every
  table's and pin capacitance's largest value there within 0.1 % (of its magnitude: delays
  can be negative) run the other 59 points, and the group holds the largest over those.
  Measured against every side state on the whole grid, over the family's 800 screened groups
  (4128 side states, both flavours, 25 and 125 C; `python -m crell.bench --family
  --every-side crell_oai311 --every-side crell_aoi221 --every-side crell_oai21 --every-side
  crell_aoi21 -j 8`, efc2f0c, 2026-12-16, 8 cores, settled starts only): worst 0.39 % (an hvt
  OAI311's D `cell_fall`), within the bench's own 0.5 %, with 1852 of the 4128 side states
  run on the rest of the grid.  Coarser screens, measured the same way at efc2f0c (the
  family benchmark's table below), missed more: a 3 x 3 screen AOI221 E's `rise_transition`
  by 2.7 % (slew index 8 of 10, where no screen point was), every other input slew (13
  points) 0.53 %.  CI holds the screen to 0.5 % on the family sample
  (`tests/test_family.py`, run T: 0.008 % over 7 screened groups; the smallest side state written instead is 65.7 % off), and `crell check` runs every side state
  directly.
- **Entry histories** (`crell/benches/history.py`): a settled start is not the only start a
  cell sees.  A node inside a stack that every device leaves off keeps, for about a
  millisecond, the charge that the edge which entered the state left on it; a node held only
  through a device that passes a level a threshold short of its rail (a *weak* node) sits
  wherever that edge left it, not at its operating-point level.  From the leakage bench's
  operating point of every state (the gate levels and every internal node's voltage), an
  edge gets entry histories when its start state has a floating node that a device connects
  at its end state, or a weak node.  It then also runs once per input: the transient starts
  at the operating point of the neighbouring state (that input at its other level), that
  input's edge (at the point's input slew) enters the start state, and the measured edge
  follows after 2 x (3 ramps + 0.5 ns + 60 ns per pF), the output checked settled (within 2 %
  of VDD) when it starts.  Each table value is the largest over side states and entries.
  Measured over every edge of the family sample (28 orders), settled and after every entry,
  at the seven off-grid check points (run H, `reports/histories.md`): at 25 C through
  floating nodes (XOR2) an entry put a value up to 10.7 % above the settled start (15.7 % at
  125 C); through weak nodes up to 11.6 % (AOI221 with hvt pull-ups; NAND3 8.8 %, NOR3 7.8 %,
  OAI311 10.4 %, AOI21 5.2 %, OAI21 6.0 %); through nodes floating during the whole edge at
  most 0.12 % (0.5 ps), 0.39 % (0.1 ps) at 125 C, within the bench's 0.5 %, so those get
  none.  The smallest over entries fell up to 25 % below the settled start (an hvt XOR2's B
  `cell_rise`).  Every function but INV and BUF has such edges: in the family's 176 orders,
  728 of the 784 timing groups at each corner, 2992 of the 4896 (side state, edge) pairs
  (run F).  The smallest value over histories (what a hold check needs) is not in Liberty's
  tables; the findings give each arc's spread.
- **Entry screening**: a group with entry histories runs every entry of its side states on
  the 21 screen points; each side state then runs on the other 59 points only the entries
  that exceed its settled start and the entries already chosen by more than 0.1 % somewhere
  on the screen.  CI holds the screened tables to 0.5 % against every entry run on the whole
  grid, on an OAI21 and an XOR2 (`tests/test_family.py`, run T: 0.159 % over 6 groups; the settled start alone up to 8.7 % below).
- **A failing point** (an ngspice error in its block, a measurement missing, the transient
  ended before its input edge, the output not within 2 % of its rail at the end, or after an
  entry not settled when the measured edge starts) is an error naming the cell, arc, side
  state, input slew, load, edge, entry and the kept deck; no value of that deck is used.
  Tested by a copy of the bench with one point's run cut short
  (`tests/patches/cut_point_short.diff`, a deliberate test bug).

## Leakage: a failed `.op` is an error, never a value

- ngspice 45, when `.op` does not converge, silently falls back to a "transient op" and reports
  its end state (capacitor charging currents, not leakage).  Every
  deck switches that fallback off (`optran 1 1 1 0 10u 0`: a zero step deselects it), and the
  fallback's messages (`Transient op started`, `gmin stepping failed`, ...) and a failed op
  (`could not be simulated`) are errors naming the cell and state.  Tested by forcing both.
- Each state is read on both sides: current absorbed by VGND and VNB times VDD (the value
  written), and power delivered by VPWR and VPB; they must agree within 1e-3 relative or
  **2.2e-16 A per device finger** (m counted) x VDD, whichever is larger.  The floor is
  ngspice's own roundoff in the VDD sources' branch currents, and it grows with the cell: the
  worst gap per finger was 1.2e-17 to 1.8e-16 A over 14 kit cells of 2 to 40 fingers at 25 and
  125 C (the kit's `nand2_4`, 16 fingers: 1.12e-15 W; `clkinv_16`, 40: 7.1e-15 W), and at most
  5.5e-17 A on Crell's own 196 cells and orders (`python -m crell.benches.sides_floor -j 2`,
  cc48ac1, 2026-12-18); the floor is twice the worst per finger over this check, the device
  bench's and the mechanism split's (9.9e-17 and 1.08e-16 A).  Before, a flat 5e-16 A: on the spine the two sides differ by up to 1.7e-16 A whatever
  `reltol`, `abstol`, `gmin` or `pivtol` (a NAND2's p-body current, which is 0, prints as
  +4.163336342344e-17 A = 0.75 x 2^-54 in two states; measured on the spine's leakage decks
  at 0553780, 2026-12-16).  The 0 V sources carry no such roundoff, so the ground side is
  written: with the supply side written, `crell check`'s tight gate (0.5 % or 1e-17 A) found
  32 of 282 femtowatt states of the spine and family sample at 25 C off by 0.55-2.6 % (an hvt
  OAI311's state 11100: 9.30 fW written, 9.06 fW direct; `crell check` at 64cc236 on
  `samples/sky130/*025C*.lib` and `samples/sky130/family/*.lib` as committed at 1c6c500,
  2026-12-18).  The statement of work asks for a two-sides floor in
  the 1e-18 A range: a row of `UNMET.md`.

## The benchmark

`python -m crell.bench -j N` characterises a fixed set (the six spine cells at 25 and
125 C, 44 decks: OAI21's A is screened) with an empty cache and prints decks, NLDM points,
summed ngspice CPU, wall, parallel efficiency, CPU ms per NLDM point and ngspice's share of
its own time in analysis.  `.ci/run` prints the same figures for its own run (`FIGURE
bench:`; its leakage decks were run, and cached, by an earlier test).  NLDM points are
counted two ways: written (timing groups x 10 slews x 8 loads x 2 corners = 2240) and
simulated (every timing deck's points).

Target: at most 25 ms CPU per NLDM point, averaged over the set.  **Not met since entry
histories**: 70.2 ms on 2 workers in run C (157 s of ngspice CPU, 81 s wall); 99.3 ms on 6
workers in run T; 81.0 ms on 2 workers (`.ci/run` of febe862, 2026-12-17, beside other work).  20 of the set's 28 timing groups x
corners have an edge with entry histories, and 4840 edges run after an entry beside the
9732 settled ones, each about two edges long (the entry's own edge, then the measured one;
`FIGURE bench:` of the test run of 03e2ac1, 2026-12-17, 6 workers, as febe862 reports it).
A row in `UNMET.md`.  Before entry histories it was met:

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
`UNMET.md`; `python -m crell.bench --family` itself has not been run since entry
histories.  Before them (settled starts only, 8 workers, empty cache):

| run | code | decks | NLDM points simulated | ngspice CPU | wall | efficiency |
|---|---|---|---|---|---|---|
| 3 x 3 screen, groups above 3 side states (rejected: missed 2.7 %) | efc2f0c, 2026-12-16 | 6336 | 274240 | 6542 s | 14.8 min | 0.92 |
| 21-point screen, one deck per side state | efc2f0c, 2026-12-16 | 7100 | 257396 | 7150 s | 16.1 min | 0.93 |
| 13-point screen, one deck per group (rejected: missed 0.53 %) | efc2f0c, 2026-12-16 | 2720 | 238920 | 8306 s | 18.9 min | 0.92 |
| 21-point screen, one deck per group, host running slow | efc2f0c, 2026-12-16 | 2720 | 257396 | 7297 s | 16.5 min | 0.92 |
| **the same, host at its usual speed** | eea8fc8, 2026-12-16 | 2720 | 257396 | **5884 s** | **13.3 min** | **0.92** |

Without screening the family simulates 391680 points (every side state on the whole grid,
4896 timing decks); screening runs 257396.  Per edge (one input transition and its
transient), in the 16.1 min run: 7 ms for NAND3, NOR3 and OAI21, 11-16 ms for OAI311 and
AOI221, 17 ms for XOR2 (12 devices).  The parent waits on at most two decks per worker: with
every deck submitted at once it spent more CPU in `wait` than a worker in ngspice.

## A block's standby leakage and timed paths: `crell block`

```sh
crell block tests/cases/addcmp.v --top addcmp --lib LIB... --netlist NETLIST... \
    --vector zeros=00000000000000 --vector mixed=a:1011,b:0100,cin:1,c:01101 --out out/addcmp
```

Yosys maps the design onto the Liberty files (`synth`, `abc -liberty`) and proves the mapping
equivalent to the RTL; a design with flip-flops or latches is refused (Crell characterises no
sequential cell yet).  The block's nets get a SPEF from the kit's own wire model (below).

- **Leakage, per standby vector:** OpenSTA's `report_power` (total and `-instances`) under an
  SDC of the corner's `set_operating_conditions` and `set_case_analysis` on every primary
  input, no clock (`crell/sta/block.tcl`), against one ngspice deck of the block flattened to
  transistors (every instance its cell's `.subckt`, the kit's FULL model library, the SPEF's
  resistors and capacitors), an `.op` per vector, each instance's pg pins on 0 V sources of
  its own so that every instance's leakage is read apart.  A vector is `NAME=BITS` over every
  primary input bit (ports in declared order, each bus from its left index, as Verilog's
  `{a, b, ...}`) or `NAME=PORT:BITS,...`.  Gates: each vector's total within 10 %
  (statement of work), each instance within 2 % or 1e-15 W (a `when` swap of two states that
  one vector uses once each cancels in its total), every net within 2 % of VDD of a rail.
- **Timing** (unless `--leakage-only`, for libraries without timing groups): a virtual clock,
  `--input-slew` (default 0.1 ns) on every input and `--output-load` (default 0.005 pF) on
  every output.  OpenSTA writes the SDF and reads it back in a fresh session: no warning, and
  every annotated delay equal to OpenSTA's own (`crell/sta/sdf.py`).  Then the block's worst
  path, the worst through each cell the mapping uses (or each `--through CELL`), and through
  the first instance of each non-unate pin in each sense are written by OpenSTA's
  `write_path_spice` and replayed in ngspice (`crell/checks/paths.py`): within 10 % per path
  (statement of work).
- Exit 1 on any miss.  OUT gets `mapped.v`, `block.spef`, `block.sdf`, `sdc/`, `sta/`
  (OpenSTA's reports), `block.sp` (the leakage deck), `paths/` (each replayed deck),
  `block.md` and `block.json`, written together when the run ends: a run that fails leaves OUT
  as it was.  An unknown top or port, a vector of the wrong width or with a character other
  than 0/1, a cell with no netlist, an instance of a cell in no library, libraries at two
  corners, a library without timing unless `--leakage-only`, or an unwritable OUT are one-line
  errors.

**The wire model** (`crell/sta/spef.py`): a net's length by its fanout from the kit Liberty's
`default_wire_load` ("Small": 23.27 um at fanout 1 to 84.26 um at 6, then 8.3631 um per fanout);
per um, the kit's tech LEF layer met1 at its minimum width (0.14 um): C = CPERSQDIST x W + 2 x
EDGECAPACITANCE = 0.0847 fF/um, R = RPERSQ / W = 0.893 ohm/um (`sky130_fd_sc_hd__nom.tlef`; a
tt corner pairs with the kit's nominal tech LEF, ss with max, ff with min).  Each net a star
from its driver, the length split over its loads, each branch a pi.

**What the replay changes in OpenSTA's deck**, each because this machine's OpenSTA 3.1.0
needs it (measured on the proof block):
- an XOR2's side input on a path is set to the level that sensitises the arc's own sense:
  `write_path_spice` takes the first cube of the gate's Boolean difference whatever the arc
  (its source says "Need to know timing arc sense to get this right"), so it holds the side
  input at 0 and an XOR2's negative_unate arc replays as the positive_unate one, its output
  moving the wrong way (`tests/test_block_timing.py` puts OpenSTA's level back and the replay
  fails by that edge);
- each output port's load (`set_load`), which the deck leaves out: in a first trial
  without it (0.05 ns input slew, no SPEF) the proof's worst path replayed 1.085 ns against
  OpenSTA's 1.218 ns, 0.036 ns of the gap at one inverter that drives an output port;
- the KLU solver: ngspice's sparse solver fails the operating point where a net carries the
  deck's 1e-4 ohm connection; a 1 ps print step (OpenSTA's 0.1 ps made each run 4 x longer);
- the cells' device lines through wrapper subckts defined before the cells:
  `write_path_spice` takes an X line's last word as the subckt it calls, and a device line of
  the kit ends in a parameter.

**SDF and non-unate pins:** OpenSTA writes an SDF `COND` only from a timing group's
`sdf_cond`.  Without it, an XOR2 pin's two timing groups gave two IOPATHs with no COND and
`read_sdf` put the second one's delays on both arcs with no warning (36 of 320 arcs of the
proof block, +33 to +142 %).  Crell's Liberty therefore gives each timing group of a pin with
two groups its side states as `when` and `sdf_cond` (XOR2's A: `!B` / `B==1'b0` for
positive_unate, `B` / `B==1'b1` for negative_unate), and `crell check` judges them (each must
hold exactly the side states in which the function moves the output with that sense).

**The proof** (`reports/proof.md`, `python -m crell.reports.proof --findings
reports/findings.json --out out/proof -j 2 --report reports/proof.md`, its run named there):
each function's least-leaky order (standard flavour, from `reports/findings.json`) and the
spine's inv, buf and nand2.  Leakage: characterised for leakage alone (no timing groups, so ABC
maps by area) at 25 and 125 C, in `tests/cases/addcmp.v` (67 instances of 8 cell types; it
leaves the OAI311 out) and `tests/cases/reqgate.v` (two OAI311), three vectors each; every total
within 0.005 % of the whole block, every instance within 0.75 % (the worst: an inverter whose
input, a driven logic 0, sits 0.68 mV above ground at 125 C, so it leaks 0.74 % more than its
table's state, which holds its input at 0 V).  Timing: the same cells with NLDM tables at 25 C
(`tests/cases/proof_lib/`, written by `crell char` on the ten netlists with `--temp 25`), every
path within 5 % (OpenSTA above the replay: its tables hold the slowest side state and entry
history, the replay OpenSTA's one side state from a settled start).  `tests/test_block.py` and
`tests/test_block_timing.py` run both fresh in CI (the timing libraries are committed, not
re-derived in CI but for the four spine circuits: `UNMET.md`), and plant `when` swaps (two
nanowatt and two femtowatt states, each caught on exactly its instances, by value) and a
cell_rise x 1.2 (caught on its paths); `tests/test_block_gates.py` holds every gate just inside
and just past its limit on each side, and every reader against missing, cut-short and garbled
input.

## Leakage without a simulator: `crell estimate`

```sh
python -m crell.benches.stack_tables --temp 25 --temp 125 --out out/tables -j 2
crell estimate tests/cases/crell_nand2.spice --tables out/tables --temp 25
```

The table estimator of "Total leakage analysis with gate tunnelling" (Sec. 2): per device
model, one off device's channel current by width, the stack factors of 1 to 5 off devices in
series and a table of 2-stacks of unequal widths, and the gate currents of its three
scenarios (all 0 in this kit: igcmod = igbmod = 0; the terms are kept), each measured by one
ngspice deck per model and corner (`crell/benches/stack_tables.py`, JSON with units).  Then
every input state of a cell from the tables alone, with no ngspice call (`crell/estimate.py`):
EQ 1 on each off stack, parallel stacks added, parallel devices collapsed as the paper says;
its EQ 2-4 did not survive the text extraction and are rebuilt from its text.  Beside it, a
separately named extended estimate adds the kit's terms the paper's tables leave out:
reverse-biased junctions (per area and perimeter) and GIDL, from node levels read off the
logic.  The tables hold `nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt` and the kit's
`special_nfet_01v8` and `special_pfet_01v8_hvt` (on their own width grid, 0.36-0.41 um: their
model bins), one table per channel length the kit's hd cells use (0.15, and 0.18, 0.25, 0.5 um
for `nfet_01v8` and `pfet_01v8_hvt` in the delay, low-power and scan cells; `--l UM` measures
another), so every one of the 297 hd cells `crell char` takes is estimated; a device with no
table at its length is refused naming it and the command that measures one.
`reports/estimate.md`
(its run named there) sets both against the leakage bench on
every state of the 176 orders at 25 and 125 C: per function and flavour the mean and worst
error, a histogram, whether ranking the orders by the estimate picks the measured least-leaky
one, the worst state's mechanism, and the speed-up measured in the same run.  Reported, not
pass-marked (the statement of work); `tests/test_estimate.py` holds the formulas on cases
worked out from the paper (each scenario, a 3-stack, both parallel collapses, the 2-stack
interpolation off the grid in both axes and in its last interval), `tests/test_stack_tables.py`
the tables against an independent single-device deck, and `tests/test_estimate_sample.py`
prints the errors on CI's sample.

## Checks (each fails CI on a miss)

What each check runs, and what it shares with the code it checks.  The figures below are
run S's (above) unless named.

### `crell check`: every leakage, delay, slew and limit entry against its own direct runs

```sh
crell check LIB... --netlist NETLIST... [--temp T] [--points N] [-j N] [--kit NAME]
```

It takes Liberty files and the transistor netlists they were written from (any cell whose
`.subckt` ports are the Liberty's pins), prints one line per entry (`ok` or `MISS`, corner,
cell, entry, state or arc and point, the written value, its own simulated value, the error
and the limit), `FIGURE check` lines per entry type and corner (values, worst and median
relative error, worst error over its limit), and exits 1 on any miss.  It lives in
`crell/checks/` and shares nothing with `crell/benches/`:

- its own Liberty reader (`crell/checks/liberty.py`, on liberty-parser's parse tree: units,
  thresholds, `slew_derate_from_library`, `voltage_map`, tables with their templates); an
  entry that does not read (a value that is not a number, a `function` or `when` that does
  not parse or names no input pin, a `timing_sense` not one of the three, a `related_pin`
  not one pin name) is a one-line error naming the file and its line, exit 1;
- arcs, senses and sensitising side states from the written `function` alone, by its own
  parser of Liberty's Boolean syntax (`crell/checks/logic.py`); a `when` is evaluated over
  every state and must hold in exactly one;
- its own decks (`crell/checks/templates/*.sp`): one per cell and corner (a cell of more than
  64 timing instances gets one per group of pins), the kit's FET model files loaded once
  (`crell/checks/models.py` picks them from the kit's `.lib` section: its `.param` switches,
  the FET parameters and models, and a corner file only where a device, such as
  `special_nfet_01v8`, is defined there alone; printed values byte-identical to the whole
  section's on the spine and an order, at 0.29 of its ngspice CPU on the 12 spine
  libraries with `--points 1`: 116.4 s against 397.9 s, b16e08d, 2026-12-20, 2 workers).  Each
  input state is an `.op` of a leakage instance with sources of its own; its leakage is VDD x
  the current its 0 V sources absorb (by Kirchhoff what the VDD sources deliver, without their
  branch-current roundoff).  Each check point is one transient of every timing instance: one
  per pin, side state, pin edge and history, the history being the settled start or an entry
  by each input (the instance starts one input away and that input's edge enters the start
  state; the measured edges all start together once every output has settled, checked within
  2 % of VDD).  No screen: every side state and every history runs at every point;
- its own reader of the waveforms (`wrdata`): the output's measured direction decides the
  table (`cell_rise` or `cell_fall`) and the sense (the group it belongs to), delays and slews
  between the Liberty's own thresholds, slews divided by its derate; a sense the function
  does not predict, or an edge with no group of that `related_pin` and `timing_sense`, is a
  miss;
- its own NLDM interpolation (bilinear in the index values, linear past the ends).

Gates: `leakage_power` and `cell_leakage_power` (the mean over every state) within 5 % or
1 pA x VDD (the statement of work's headline bound) **and** 0.5 % or 1e-17 A x VDD (tight: a
femtowatt value doubled, or two femtowatt states swapped, fails); `cell_rise`, `cell_fall`,
`rise_transition`, `fall_transition` at points off the grid in both axes (the geometric
middles of the index intervals, the last intervals first: `--points 7` gives the last of both
axes, the first of both, the two mixed corners, the middle and two edge middles) within 5 %
or 2 ps of the largest direct value over every side state and history; `max_capacitance`: at
that load, at the input slews where the written transition tables (interpolated to that load)
are largest, the largest direct transition over every arc, side state and history is within
`max_transition` (5 % or 2 ps), and reaches it where the value is below the grid's largest
load (in every library Crell writes now it is: the axis ends past it; a value at its grid's
largest load is held to `max_transition` only, not to reaching it); `max_transition` equal to the kit header's `default_max_transition`.

The other entries (`crell/checks/entries.py`; deck `templates/entries.sp` with
`truth_state.sp`, one per cell and corner, one per group of pins where a cell has more than
64 charge instances, the truth table in the first; read there; nothing from the benches or the
leakage and timing decks):

- `function`: an `.op` of the cell alone (inputs its own, output unloaded) in every input
  state; the output within 2 % of VDD of the rail the written string gives. A cell the `.op`
  contradicts has no timing deck run: its tables, `max_capacitance`, capacitances and senses
  are misses naming the function rows.
- `capacitance`, `rise_capacitance`, `fall_capacitance` of every input pin, by the charge into
  the pin over a full input edge: one transient, at the written tables' middle point (the
  middle index of the cell's own `index_1` and `index_2`, read from the file), of every
  instance the written function sensitises (pin, side state, pin edge, settled start or an
  entry by each input); each pin source's current is written out and integrated by the
  check's reader (trapezoid over the run's steps) from the edge's start to the end of the run,
  when every node has settled (the output within 2 % of its rail, the run's last fifth under
  1 % of the charge). Charge over VDD is the capacitance Liberty means: the delay calculator
  loads the driving net with a lumped capacitor that takes the same charge from a full swing
  as the pin does, the Miller charge of the switching output included. `rise_capacitance` and
  `fall_capacitance` must be the largest over every sensitising side state and history (as
  Crell writes them), `capacitance` their mean (as Crell writes it); bound 5 % or 0.01 fF
  (the transient's `chgtol`, 1e-17 C, over VDD, rounded up). The bench's figure (the timing
  deck's `meas ... INTEG` of the source current up to where its run stops, the output within
  2 % of its rail, at the grid point its own code names) differs in where the integral ends
  and where the point comes from: the check's values are 0.03-1.46 % above the written ones,
  all 216 in the committed samples (the bench's integral ends earlier; the cause of the
  difference is not measured apart).
- `timing_sense`, `related_pin`: the output's measured direction in that transient at every
  sensitising side state. Each group's `related_pin` must be an input whose edges moved the
  output, its `timing_sense` the direction measured there (`non_unate`: both), and each
  measured (pin, sense) must be held by exactly one group.  The group's tables are judged
  against each input's direct runs of that sense (the largest over side states and
  histories, as the table rows take it) at every point measured: this transient's (its
  output edges read as the timing deck's, at the tables' middle) and the timing deck's check
  points. `related_pin` misses where the tables are within 5 % or 2 ps of another input's
  runs at every point both were measured and outside it of the named pin's at one (the group
  is the other pin's: two pins' groups swapped); tables that fit no one pin everywhere are
  the tables' fault, their rows' miss (a `cell_rise` x 1.1 on NAND2 comes near B's runs at
  the middle but not at the other points: its table rows miss, `related_pin` does not).
- `when`: every input state held by exactly one `leakage_power` group's `when`, each naming
  input pins only and holding in some state.

A swap of two pins' groups (A's tables labelled B, B's labelled A), the numbers (crell_nand2,
the check's direct runs, largest over side states and histories, A / B, the difference in
units of the 5 % or 2 ps bound): at the 7 check points and the middle, `cell_rise` differs by
16.9 x the bound at slew 1.136 ns, load 0.00074 pF (54.7 / 101.0 ps), 3.3 x at 0.0132 ns,
0.00074 pF, 1.17 x at the middle (0.1618 ns, 0.0114 pF: 126.6 / 134.0 ps); at the largest load
(0.1759 pF) the worst table differs by 0.15-0.68 x (at 1.136 ns `cell_fall` 1445.1 / 1397.4
ps). The pin capacitances are the pins' own entries, not the groups', so a swap leaves them;
A's and B's differ by 0.9 % (rise) and 3.2 % (fall) as written. Before this judgement the swap
passed `crell check --points 1` (the family's CI setting: one point, at the largest slew and
load, where A and B are within the bound of each other) and failed at 7 points only through 18
table rows, the `related_pin` rows passing. Now both `related_pin` rows miss at one point: the
tables are within the bound of the other pin's runs at both points measured (worst 0.42 and
0.40 x) and 1.10 and 1.17 x the bound from the named pin's at the middle: a thin margin, since
at the middle NAND2's pins differ by little more than the bound. crell_oai21_t1's A and B
swapped (A / B at the middle: `cell_rise` 150.0 / 206.7 ps, 7.6 x the bound apart,
`rise_transition` 140.8 / 223.7 ps, 11.8 x): both miss, worst at the check point (1.136 ns,
0.0998 pF), 8.29 and 15.61 x the bound from the named pin's runs, within 0.47 and 0.49 x of
the other's at both points (`tests/test_check_entries.py`, both cells through `check()` at one
point; 2026-12-18, cores 6-7). The family sample's 14 libraries at one point (`crell check
--points 1`, as CI): 1564 of 1564 entries within their bounds, the 52 `related_pin` rows'
tables at worst 0.56 x the bound from the named pin's runs (10.2 min wall on 2 cores, decks
partly cached).

A second method beside the charge, on crell_nand2 (`python -m crell.checks.entries
samples/sky130/crell_nand2__tt_025C_1v80.lib --netlist tests/cases/crell_nand2.spice`, deck
`templates/pin_ac.sp`: a small-signal AC run at 1 kHz at 181 DC levels of the pin, 0 to VDD,
the other inputs at the side state, the output loaded with the middle load; the capacitance
is the imaginary part of the pin current over 2 pi f; 039210a plus the uncommitted working
tree of this change, 2026-12-18, one core, `taskset -c 1`):

| pin (side) | written rise / fall | charge, settled start: rise / fall | largest over histories | small-signal at 0 V / at VDD | small-signal over the swing |
|---|---|---|---|---|---|
| A (B=1) | 2.1587 / 2.1590 fF | 2.1737 / 2.1737 fF | 2.1737 / 2.1737 fF | 1.9361 / 1.7020 fF | 2.1739 fF |
| B (A=1) | 2.1402 / 2.0916 fF | 2.1470 / 2.1147 fF | 2.1470 / 2.1147 fF | 1.9136 / 1.7019 fF | 2.1429 fF |

The small-signal capacitance integrated over the swing (the charge of an infinitely slow edge
between the same two settled states) agrees with the transient's settled-start charge within
0.01 % (A) and 0.19 % (B): the charge between two settled states does not depend on the edge.
At either rail alone it is 11-22 % below (its peak, 3.9 fF at 0.92 V, is the output's Miller
charge while it switches): a small-signal value at a rail is not what Liberty means and would
miss the 5 % bound. `tests/test_check_entries.py` holds A's agreement within 0.5 % and both
rails over 5 % below.

The check on the committed samples (the same commit, tree, date and core; `capacitance`,
`rise_capacitance`, `fall_capacitance` worst / median error): the spine at 25 C, 12 pins:
0.79 / 0.67 %, 0.92 / 0.44 %, 1.15 / 0.64 %; at 125 C: 0.73 / 0.59 %, 0.75 / 0.39 %, 1.17 /
0.67 %; the family sample at 25 C, 48 pins: 0.85 / 0.70 %, 1.04 / 0.57 %, 1.44 / 0.70 %; every
`function`, `timing_sense`, `related_pin` and `when` row passes. CPU: 113 s for the spine's 12
libraries, 464 s for the family's 14 (AOI221's 252 and OAI311's 204 charge instances in 4 and
5 decks). These rows come with every `crell check`, so CI runs them on every library it writes
and checks (`tests/test_check.py`, `tests/test_family.py`, the reorder and kit samples), with
`FIGURE check` lines per entry and corner, for the capacitances worst and median error.

Tested (`tests/test_check_entries.py`): each gate on synthetic measurements just past and
inside its limit, above and below (capacitance x 1.051 and x 0.949 fail, x 1.049 and x 0.951
pass; at 0.1 fF the 0.01 fF floor x 1.01 fails and x 0.99 passes; an output 1.01 x 2 % of VDD
off its rail fails, 0.99 passes), one pin past while the other passes; the largest over side
states (XOR2's A at B=0 and B=1) and over histories, unequal, in both orders; in copies of the
committed NAND2 and XOR2 samples, measured in ngspice: each pin's three entries written at x
1.051, 0.949, 1.049 and 0.951 of the check's own value (exactly that entry fails past, none
inside) and a capacitance x 2; a sense flipped; a `related_pin` changed (NAND2) and two
swapped (XOR2); a `when` removed, one duplicated, one naming the output; one truth-table row
changed, through `check()` (exactly that state fails, the timing not run); a garbled leakage
value, `when`, capacitance, `timing_sense`, `related_pin`, `function`, `cell_leakage_power`
and `max_capacitance`, each an error naming file and line (and through the CLI one line on
stderr, exit 1, nothing on stdout); a missing entry, waveform, state or `.op` line each
failing with a message naming it; each entry held to a row (`entry_unchecked`); a large cell
split and merged. The `related_pin` judgement on synthetic runs: a group holding A's tables
labelled B, B's runs 1.01 x the bound off them fails and 0.99 x passes, above and below, at 5
% (the middle) and at the 2 ps floor (the first point); the largest over histories, the worst
point, and A's runs within the bound at one point but not the other (no miss), each in both
orders; tables off every pin not a `related_pin` miss; in ngspice, NAND2's and OAI21's A and B
swapped through `check()`. Every entry has its own bound label in the findings
(`check.BOUNDS`; only the delay-bound entries say ps) and is named by `crell check --help`.

Integration: gear, `reltol=1e-4`, `chgtol=1e-17` (ngspice's default 1e-14 C lets the
truncation-error control pass over fF nodes), `trtol=1`, no step cap of its own.  Against a
fixed step of 0.1973 ps (or a 2000th of the ramp, if larger) at `reltol=1e-5`: INV and NAND2,
every history, at a fast light, a slow light and a middle point, 96 values, worst 0.65 of
0.5 % or 0.2 ps (`tests/test_check.py`, run S).  While these settings were chosen (with the
check's own decks and its "reference" accuracy, 2026-12-18; a script not committed, so these
figures name no repeatable run): a step cap of a tenth of the input ramp at the default
`chgtol` missed the reference by 19 % at a slow, light point (NAND2's A, 1.5 ns, 0.5 fF); the
settings above came within 0.37 of the bound over NAND2, OAI21 and XOR2 at 5 points (760
values) at about a third of the CPU of that cap with `chgtol=1e-17`; the reference itself took
3097 s of CPU, too much for CI.

Tested without ngspice (`tests/test_check_gates.py`): every gate just past (x 1.01 of its
limit) and just inside (x 0.99), above and below, where the relative term governs and where
the floor does, alone and as one planted entry among many (each (pin, table, point) of a
library in turn: exactly it fails); the statement of work's examples (300 ps x 1.051 and x
0.949, 20 ps +-2.01 ps); the largest over side states, `max_capacitance`'s worst transition
and worst slews, `cell_leakage_power` as the mean, and the figures' worst and median, each
with unequal inputs in both orders; the interpolation off the grid in both axes and in the
last interval on a 3 x 3 table whose values all differ, and past the ends; the parser's
truth tables and precedence; garbled input failing with a message naming it: a cut-off,
unsettled, flat, mis-columned, unreadable or empty waveform, a missing state or current, a
garbled, cut or unit-less Liberty, a short row, a missing table, a missing `.subckt`, ports
that do not match, ngspice absent or printing an error.

With ngspice (`tests/test_check.py`, `tests/test_family.py`, `tests/test_derate.py`,
`tests/test_histories.py`), on libraries written in the same CI run:

- the spine at 25 and 125 C, 7 points: every entry within its bound (FIGURE lines per entry
  and corner); OAI21's A against 12 edges per table and point (3 side states x 4 histories),
  XOR2's two groups per pin against their own side states.  Run S: leakage worst 0.003 %
  (the tight gate's worst 0.01 of its limit); delay and slew worst 0.62 of the limit at 25 C
  (NAND2's A `cell_rise`, 3.09 %) and 0.92 at 125 C (the same arc: 45 % of a near-zero delay,
  under the 2 ps floor), slews at most 0.49; `max_capacitance` at most 1.57 % below
  `max_transition`;
- the family sample (7 orders since the check judges every entry: one per function, the
  flavours in turn; 25 C), 1 point per cell (the last intervals of both axes; CI's time: at 2
  points the check of the 14 orders before took 541 s of `.ci/run`'s 46:24 on 2 cores,
  c2b07ab, 2026-12-18, beside other work; with the entries' decks the 14 took 709 s at 1
  point) and `max_capacitance`: every entry within its bound,
  OAI311's D and AOI221's E against all 7 and 9 side states x 6 histories;
- planted in copies of a written library, each caught on exactly its entry: NAND2's
  `cell_rise` x 1.1 and x 0.9; `cell_rise` and `cell_fall` swapped on A; A written
  `positive_unate`; B's group removed; XOR2's `max_capacitance` x 2 and x 0.5 (worst
  transition there 2.712 and 0.953 ns against 1.5 ns); OAI21's two femtowatt states swapped
  at 25 C (12 and 162 fW: the headline gate passes them, the tight gate fails exactly
  those two); OAI21's least and most leaky states swapped at 125 C (both gates); OAI21's A
  written from its smallest side state; XOR2 tables from a copy of Crell with
  `tests/patches/settled_only.diff` (no entry histories);
- planted by `tests/test_planted.py` (each prints the entry it was caught on, written and
  simulated): XOR2's B `rise_transition` and `fall_transition` swapped (the arc whose two
  differ most: at least 7.85 bounds apart; 14 rows fail, those two tables only); NAND2's
  `time_unit` 1ps for 1ns, `capacitive_load_unit` ff for pf (the pin capacitances too),
  `leakage_power_unit` 1uW for 1nW (every table of that kind fails by value: the check reads the units from the file and
  simulates what they say); XOR2's A positive_unate half written negative_unate (caught on A's
  timing_sense and 20 of that group's 28 values; A's other half and B pass); OAI21_t1
  characterised by a copy of Crell with `tests/patches/least_side_state.diff` (the least over
  side states): caught on A, the one pin with side states apart; NAND2 with one device's L
  doubled (0.15 to 0.3 um), characterised and checked against the true netlist: the
  pull-down XMNA on both pins' fall arcs and on states 00, 01, 10 (tight gate; 00 at
  0.586 % against 0.5 %), the pull-up XMPA on A's rise arcs only and state 11 (49.997 %),
  each also on A's pin capacitances (its gate) and on no other pin's;
  (`tests/test_planted.py`: 3.8 min alone on 2 cores, 114 s of it the spine it shares with
  `tests/test_check.py`; 2026-12-18);
- the derate-0.6 library passes (the check reads the derate from the file);
- the command: exit 0 with `ok` and `FIGURE` lines only, a planted miss exits 1 naming it, a
  missing, folder, garbled or wrong-temperature input is one line and exit 1.

It reads the kit's own cells too: the kit's `sky130_fd_sc_hd__inv_1` group cut from
`sky130_fd_sc_hd__tt_025C_1v80.lib` (with the header) and the kit's `sky130_fd_sc_hd.spice` as
shipped run through the command end to end, and 30 of its 36 entries miss: `cell_rise` off by
10-23 %, state A=1's leakage 10.5 pW written against 2.7 pW direct, the pin's `max_transition`
1.49835 ns against the header's 1.5 ns, the worst transition at its `max_capacitance` 1.91 ns
(`crell check kit_inv_1.lib --netlist .../sky130_fd_sc_hd.spice -j 2`, 0c07d56, 2026-12-18; not
in CI).  The netlist as shipped has no diffusion areas or parasitics; the kit's cells against
their own tables are a later part of the statement of work (rows of `UNMET.md`).

`crell reorder` runs the same check on every order it writes, at the points its delay cost is
stated at.  The leakage ranking's check (`crell/checks/reorder.py`) runs its direct leakage
with `crell check`'s deck and reader.

The whole-grid review of `max_capacitance`: `python -m crell.checks.sweep LIB... --netlist
NETLIST... -j N` runs every input slew of the grid at the written value (every arc, side state
and history) and prints, per cell, the worst transition over the grid against the worst at the
slews `crell check` picks.  On the committed samples (the spine at 25 and 125 C and the family
sample at 25 C, 26 cells; run W): the worst transition over the grid was at a picked slew in
every cell, shortfall 0.000 % (the worst at 1.5 ns, the last slew, in all 26; 1.041-1.496 ns,
within `max_transition` in every cell).

### The fixed path: OpenSTA's path delays against the path in ngspice

The delay budget is judged on OpenSTA's path delays (`crell/sta/path.tcl`: a virtual clock,
`report_checks` through the cell's pin and output with the arc's edges; the cell's other
inputs on ports of their own with their arcs to the output disabled, so their slew does not
set the next stage's).  `crell reorder` checks them for the reference, the order to build and
the best at any cost of every cell and corner against `crell/checks/path.py`: its own deck
of the same path (`crell/checks/templates/path.sp`: two `crell_inv` and the cell from their
transistor netlists, the FULL kit library, the input ramp by the kit header's thresholds and
derate), every side state that sensitises the pin (found by an `.op` of the cell in every
state, a deck of its own, `templates/path_states.sp`) and every history (settled, and
entered by each input), each arc's largest, in decks of at most 64 path instances that
`crell reorder` runs in its pool (one deck of all 960 of AOI221's instances grew past 4 GB
in the README's first command and was killed; a deck of 64 took 0.9 GB and 49 s, 4 decks
for that order at 125 C, f5d24d4, 2026-12-18); OpenSTA
within 10 % of it per path (the statement of work's bound for a path replayed in ngspice),
above or below.  Measured on NAND2 at 25 C (`crell reorder tests/cases/crell_nand2.spice
--temp 25`, dc6cfcd and this release's changes, 2026-12-18): worst 1.28 % (pin B
`cell_rise`), median 1.16 %.  Tests: `tests/test_path.py` (every arc of NAND2 and XOR2, the
stages equal to `report_dcalc` in the same netlist, the driver's and cell's delays equal to
the Liberty tables at the loads and slews the report shows, two orders whose pin
capacitances differ: the driver's delay and the path cost follow them and flip when they are
swapped; 60 garbled reports each naming its arc), `tests/test_path_check.py` (the 10 % gate
just inside and past, one arc of four planted, the largest over side states and histories
in both orders, NAND2 against OpenSTA).  A non-unate pin (XOR2): OpenSTA keeps one slew per
pin, the larger of the two senses', so each arc's next stage sees that one (XOR2 pin A,
rising: 0.0811 ns against the negative arc's own 0.0703 ns, the committed sample at 25 C).

- OpenSTA `report_power -instances` with `set_case_analysis` on every input equals the
  Liberty per state within 1e-5 (spine at both corners, family sample).
- kit tables (`crell/kit_compare/tables.py`): the kit's cells re-derived by Crell's bench (side
  states, screens and entry histories as `crell char` runs them) at the kit's own index points,
  every timing group of the kit's cell (XOR2's pins two each) and every input pin's
  capacitance, against the kit's Liberty (read at run time, never copied), from two netlist
  kinds: plain (the kit's CDL, with its `sa sb sd`) and extracted (`crell.netlist.extract`:
  Magic's `extract all` and `ext2spice lvs` with `cthresh 0`, the kit's rc and tech files, no
  resistance; Netgen's LVS against the CDL must report a unique match first; the flow's
  `make lvs` is not used).  Magic writes no stress distances, so each extracted transistor
  gets the one set of `sa sb sd` the CDL gives the cell's transistors (0.265, 0.265, 0.28 on
  every hd cell); without them the rise tables read 10-14 points slower (measured with the
  diagnostic kind `cdl-no-lod`: the CDL without `sa sb sd`, cell_rise median +8.2 % signed
  against the CDL's -5.6 %).  The gate is the statement of work's: the median |error| over
  every timing value, at most 25 % plain and 10 % extracted; each table kind's median and the
  pin capacitances' are reported beside it.  CI (`tests/test_kit_tables.py`): inv_1, nand2_1,
  xor2_1, o21ai_1, both kinds, 3 x 3 index positions (0, 3, 6), fresh runs; the kit's tables
  read x 1.5 and / 1.5 fail both gates; nand2_1's extracted output capacitance doubled moves its
  median from 7.3 % to 10.1 %.  The review, all 7 x 7 points of 11 cells (inv_1, buf_1,
  nand2_1, nand3_1, nor2_1, nor3_1, o21ai_1, a21oi_1, xor2_1, a221oi_1, o311ai_0), 6272 timing
  values and 30 pin capacitances per kind (`python -m crell.reports.kit_compare --kind cdl
  --kind extracted --cells all -j 2 --report reports/kit_tables.md`, 1da35c0, 2026-12-18, fresh
  runs, 365 s on 2 cores; the report is committed as `reports/kit_tables.md`, per cell too):

  | kind | timing median (gate) | signed | cell_rise | cell_fall | rise_transition | fall_transition | pin capacitance |
  |---|---|---|---|---|---|---|---|
  | plain (CDL) | 5.5 % (25 %) | +0.7 % | 6.0 % (-5.6) | 8.4 % (+6.5) | 4.6 % (-2.7) | 4.1 % (+2.8) | 13.7 % (-13.7) |
  | extracted | 5.4 % (10 %) | +4.1 % | 4.1 % (-2.5) | 11.0 % (+11.0) | 3.6 % (+2.3) | 6.4 % (+6.4) | 7.8 % (+7.8) |

  (median |error|, signed median in brackets).  Both gates pass; the extracted `cell_fall`
  median, 11.0 %, is above the 10 % the gate holds the whole to (a row of `UNMET.md`).  The
  worst values are at the kit's fastest corner of a table (slew 1.5 ns, load 0.5 fF: a21oi_1
  B1 `cell_fall`, the kit's 0.0032 ns against Crell's 0.042 ns), where the kit's delay is near
  zero.  Extraction and LVS of 12 cells: `tests/test_extract.py` (planted LVS faults: gate
  nets swapped, a gate net changed, a device removed; Netgen's tolerances on w and l).
- kit leakage (`crell/kit_compare/leakage.py`; review `python -m crell.reports.kit_leakage
  --cells all --temp 25 --temp 100 -j 2 --report reports/kit_leakage.md`, committed: 936a662
  with this README's edits uncommitted, 2026-12-18, fresh runs, 286 s on 2 cores): the
  kit's inv_1, buf_1, nand2_1, nand3_1, nor3_1, o21ai_1, a21oi_1, xor2_1, a221oi_1, o311ai_0
  from the kit's CDL through Crell's leakage bench in every input state at 25 C and 100 C,
  against the kit's `tt_025C_1v80` and `tt_100C_1v80` Liberty per `when` (read, never copied;
  a state the kit lacks or holds twice is an error naming cell and state).  Crell / kit per
  state: median 0.269 at 25 C (0.0525 to 35.6 over 108 states), 0.296 at 100 C (0.0338 to
  1.23).  The device bench splits each state by mechanism: an off hvt pull-up at 25 C leaks
  mostly by GIDL (median share 0.96 over 49 states), at 100 C mostly by its channel (0.87);
  the kit's values fall with the number of off devices in series where Crell's current is
  GIDL and does not (GIDL-led states at 25 C: median ratio 0.935 with one off device, 9.08
  with two, 25 with three; channel-led states flat at 0.24-0.27), so the kit's 25 C tables
  follow a channel-leakage picture the models do not give (Spearman against the series count
  +0.69, against Crell's channel part +0.79 at 25 C; +0.42 and +0.95 at 100 C).  Each
  family function's least-leaky order (hvt flavour, fresh runs) against the kit's closest
  cell, split into (a) the order against Crell's run of the kit's netlist and (b) Crell's run
  of the kit's netlist against the kit's table, with both sides' W/L: e.g. NAND3 (a) 1.04,
  (b) 0.273 at 25 C; OAI311 (a) 2.25 (the kit's devices are narrower), (b) 0.0801.  Every
  Crell value used passes `crell check`'s headline and tight leakage gates (900 rows, worst
  0.01 of the tight limit).  CI (`tests/test_kit_leakage.py`, fresh): nand2_1 and a21oi_1 at
  25 C and the AOI21 hvt orders; a copy of the kit's Liberty with one state x 2 halves that
  state's ratio and no other.
- Yosys: a 4-bit ripple adder (`tests/cases/adder4.v`) mapped with `abc -liberty` holds only
  Crell cells and is proven equivalent to the RTL (`miter -equiv`, `sat -prove`); broken
  netlists are not.
- functions: the two OAI21 stack orders ("Transistor and pin reordering", Fig. 3 (a)/(b))
  give the identical string; so do all 176 orders of the family, per function, in both
  flavours.  The written `function` has no check by truth table apart from the leakage
  bench's own output-level test (a row of `UNMET.md`).
- the family, in CI (`tests/test_family.py`): for each function and flavour one order other
  than the reference (14 cells) at 25 C by fresh runs, entry histories included, under every
  check above (the reference orders and 125 C are out of CI since entry histories, a row in
  `UNMET.md`; the spine runs both corners).  `crell check` at 1 point per cell (run S):
  leakage worst 0.002 % over 200 states (the tight gate's worst 0.00 of its limit); delay and
  slew worst 2.81 % (0.56 of the limit, an hvt NOR3's C `cell_fall`) over 208 values;
  `max_capacitance` worst 1.52 % below `max_transition` (0.30 of the limit).
- entry histories (`tests/test_histories.py`): `crell_xor2` (A at the output of both nfet
  stacks) and the reordered `crell_xor2_nB_A_Bn_An_pAn_Bn_A_B` (B there) under `crell check`
  at five fixed off-grid points, one in the grid's last input-slew interval: every arc, every
  history (settled, entered by A's edge, by B's edge).  The written tables hold the largest
  history within 5 % or 2 ps; a copy of Crell with `tests/patches/settled_only.diff` (a
  deliberate test bug: no entries) writes tables the check fails on both cells.  (Until this
  release a deck of the test's own, `tests/decks/entry_direct.sp`, did this through OpenSTA:
  worst 2.90 % of 160 values, the settled-only tables up to 10.3 % off, run T.)
- `crell orders` in CI: the 176 netlists written again and compared with
  `tests/cases/orders/`; counts per function; every device kept; headers read back against
  the wiring; a bridge and a dead-end device refused with nothing written.
- `crell reorder` in CI: the least-leaky order against direct runs of the committed orders
  (uniform and weighted), the delay cost against the Liberty tables, a planted swap of two
  orders' netlists, the committed report regenerated: see "Checked in CI" above.
- `UNMET.md` (`tests/test_unmet.py`): every row has its part or figure, bound and source,
  measured value with its run (or "not built") and reason; no test is skipped or expected to
  fail.
- Every gate just inside and just past its limit (`tests/test_gate_limits.py`, no ngspice):
  the leakage bench's two sides and full output level, the device bench against the leakage
  bench (`SAME_OP`), Kirchhoff at every stack node, the timing bench's start level (`vstart`),
  the screen's floor, the history level tests, the mechanism split, the state probabilities'
  sum, the kit-table median, OpenSTA's `report_power` against the Liberty, the bench's and the
  check's integration against their fixed-step references and the entry histories' 5 % or
  2 ps: each at its limit x (1 -+ 1e-6), above and below, relative term and floor, one item
  planted just past among many, and its input removed or not a number.  `crell check`'s own
  gates are in `tests/test_check_gates.py`.
- Every worst, least and greatest value written, judged or reported, on unequal inputs given
  in both orders (`tests/test_extremes.py`; the pin capacitance over timing groups and side
  states, `max_capacitance`, the ranking's least, most, build and delay cost, the scoring's
  picks and excesses, the switch-over count, the findings' worsts, the histories' spreads,
  the kit comparison's worst point; `tests/test_rank.py` the Pareto front).
- No value stands in for one not measured (`tests/test_no_defaults.py`): a fresh ngspice
  run that prints no analysis time is an error, a least leakage of 0, below 0 or not a
  number is an error naming the state, an empty summary is an error, the benchmark's
  figures from cached decks print "not measured", a failing git in a checkout is an error.
- A check with fewer rows than the cell has states, or arcs x points, fails
  (`tests/test_check_complete.py`): a removed `leakage_power` group, timing group or table,
  `max_capacitance` without `max_transition`, an empty library.
- The reorder check's interpolation off the grid in both axes and in each axis's last
  interval, on a table whose corners all differ, and garbled tables
  (`tests/test_reorder_check.py`).
- Every file written through a temp file and a rename (`tests/test_writes.py` reads `crell/`
  for any other write), every deck on one ngspice thread (`tests/test_run_rules.py`), every
  third-party import declared in `pyproject.toml`, and the deliberate test bug applying to a
  copy exactly (`tests/test_settled_only_patch.py`).

## Dependencies

- `liberty-parser` (PyPI): reads the kit's Liberty header and Crell's own Liberty, and
  formats the Liberty groups Crell writes.  Chosen as the field's Liberty library on PyPI.
- `matplotlib` (PyPI): the findings' plots (heat maps, Pareto fronts, error histograms).
- `numpy`: NLDM tables.
- `Pillow` (PyPI, matplotlib's own dependency, declared because Crell imports it): cuts the
  plots to 128 colours before they are renamed into place, so the committed PNGs stay small.
- `pytest`: the tests.
- Tools used where they lie: ngspice 45, OpenSTA (`sta`), Yosys, coreutils' `stdbuf`, Magic
  and Netgen (the kit's cells extracted and LVS-checked, `crell.netlist.extract`); the sky130A
  kit in `$PDK_ROOT` (its Liberty, SPICE, CDL, LEF, Magic views, and the Magic and Netgen
  setup files).
