# Method

How Crell reads a cell, writes its stack orders, characterises it, ranks the orders and
explains them, and how it runs: the benches, the state classifier, the orders, the fitting of
the load axis, the block and the estimator.  The papers are cited by title and section:
"Transistor and pin reordering" and "Total leakage analysis with gate tunnelling".  The checks
of every number are in `docs/checks.md`; the runs every figure comes from in `docs/runs.md`.

## Running Crell: paths, progress, interruptions, bad input

- **Paths.**  Netlists and `--out` may be relative to where Crell is run.  Every path Crell
  hands to a tool is absolute: OpenSTA and Yosys run in work folders of their own, and ngspice
  in its run folder inside the cache (`$CRELL_CACHE` and `$PDK_ROOT` are made absolute too).
  CI runs `crell char`, `crell orders` and `crell reorder` from the repository root with
  relative netlists and a relative `--out` (`tests/test_cli.py`), and the README's first
  command as written (`docs/runs.md`).
- **Tools** are found on PATH before any run: `ngspice` for `crell char`, `crell check` and
  `crell survey --char`, `ngspice` and `sta` for `crell reorder`, and `ngspice`, `sta` and
  `yosys` for `crell block`; one missing is a one-line error naming it, with nothing run
  (`crell/cli.py`, `require_tools`).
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
- **Interrupted** (Ctrl-C, or SIGTERM or SIGHUP to Crell): the main process stops its workers at once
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
  Liberty as the committed sample.  Every ngspice dies with the process that started it
  (`prctl(PR_SET_PDEATHSIG)`, `crell/pool.py`), so a SIGKILL to Crell, which no handler sees,
  leaves no ngspice running; the next run removes the work folders in the cache of runs whose
  process is gone (`tests/test_cache_verify.py` holds both).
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
  smallest point; the code committed as 24b8c35, 2026-12-18).  CI's kit sample (`tests/test_kit_sample.py`): inv_1, nand2_4, nand3_1,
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
  naming a file or under a file, empty, or a symbolic link that leads nowhere; `-j` below 1
  or not a whole number; `--temp` outside the temperatures Crell takes, not a number, given
  twice, or two temperatures that name one corner (corner names round to whole degrees: 25
  and 25.4 are both `tt_025C_1v80`); a netlist given twice, a `--cell` name or glob matching
  no cell; a `.subckt` defined twice (naming both places; `tests/test_duplicate_subckt.py`);
  `crell check --points 0`; a state-probability file missing, not text or with a bad line; a
  kit not on this machine.  Each such input to `crell char`, `crell orders` and `crell
  reorder` is tested (`tests/test_cli.py`) for its one line, its exit, an empty stdout, no
  output folder and no cache entry.
- **Temperatures**: -40 to 125 C.  The kit states no temperature range for its device
  models (`libs.tech`); its own cell Liberty is characterised from -40 C (the `_n40C_`
  corners) to 100 C; 125 C is the statement of work's hot corner.  Anything else, NaN
  included, is refused by name before any run.
- **Other commands**: `python -m crell.reports.findings DIR` rewrites a run's findings.md,
  findings_full.md and plots from its findings.json (from a committed cut, only findings.md),
  and `python -m crell.reports.findings DIR --commit reports` writes the committed cut;
  `python -m crell.netlist.cases tests/cases` rewrites the project's own cells; `python -m
  crell.bench [--family] -j N` is the benchmark (`docs/runs.md`); `python -m
  crell.checks.sweep` reviews `crell check`'s `max_capacitance` over every input slew
  (`docs/checks.md`).  `crell char`, `crell orders`, `crell reorder`, `crell check`, `python
  -m crell.bench`, `python -m crell.checks.sweep`, `python -m crell.reports.histories` and
  `python -m crell.benches.switchover` take `--kit NAME`.


## Which order to build: `crell reorder`

`crell reorder NETLIST... --temp 25 --temp 125 --out DIR -j N [--state-prob FILE] [--max-delay-cost P] [--min-saving S]` takes a
user's cells (each netlist is the reference order), and for each:

1. writes every legal stack order (`crell orders`) into `DIR/orders/`;
2. characterises them all, every corner in one pool (`crell char`: leakage in every input
   state, NLDM for every arc), each library written into `DIR/.unchecked/` until it is
   judged (step 4);
3. asks OpenSTA for every arc's delay (`cell_rise`, `cell_fall` of every timing group) at
   two stated points, `report_dcalc` through `crell/sta/dcalc.tcl`: the grid's middle
   (input slew 0.1225 ns, load 0.00866 pF: the geometric middle of both indexes, off the
   grid, so OpenSTA interpolates) and its largest load (0.1225 ns, 0.15 pF), and every arc's
   delay on a fixed path (`crell/sta/path.tcl`: Crell's own `crell_inv`, characterised beside
   the orders, drives the pin and loads the output; below);
4. ranks the orders within the delay budget and above the saving floor
   (`crell/orders/rank.py`), checks the path delays of the reference, the order to build and
   the best at any cost against its own ngspice runs of the path (`crell/checks/path.py`,
   `docs/checks.md`), and runs `crell check` on every order's Liberty (`docs/checks.md`):
   every state's leakage, every arc's delay and slew at both points over every side state
   and history, `max_capacitance`, `max_transition` and every other entry and table value,
   against the check's own direct runs on the kit's FET model files; then releases each
   library (`crell/release.py`, shared with `crell char`): into
   `DIR/liberty/<order>__<corner>.lib` if every row of its cell and corner passed, else into
   `DIR/rejected/` beside `<order>__<corner>.check.txt`, its missed rows, the worst first
   (`tests/test_reject.py` plants a doubled `cell_rise` by a patch on a copy);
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
cell, state or arc, after the findings are written; the findings name each rejected library,
and the command exits 1.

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

- On the mean, the order matters in few cells (run F).  AOI21 and AOI221 in the standard flavour
  save 10.4 % / 8.9 % (AOI21, 25 / 125 C) and 9.6 % / 8.9 % (AOI221) against the reference
  by moving the pull-up's single device (A, E) from the output to the rail, the parallel
  pairs up to the output, at a delay cost of +19 to +21 % (AOI21) and +29 to +33 %
  (AOI221) on one arc at the grid's middle, +3 to +5 % at the largest load.  Everywhere
  else the reference order is the least leaky or tied with it, while the least leaky order
  leaks up to 39 % less than the most leaky one (AOI221 hvt at 25 C), 33 % (AOI21 hvt),
  18 % (OAI311 hvt at 125 C): the reference cells were drawn well.
- The OAI21 hvt changes its pick with temperature (run F): at 25 C its least-leaky order saves
  only 0.05 % against the reference for +16 % delay on one arc (the report names the
  reference as the least leaky order at no delay cost); at 125 C the reference is the
  least leaky.
- Per state the order matters far more: the best order in a state saves up to 92 %
  against the reference there (NOR3 hvt at 25 C, states with A = 1; AOI221 hvt 90 %),
  51 % in NAND3 at 125 C.  With
  non-uniform probabilities (P(A) = 0.9, P(B) = 0.8, P(C) = 0.1, on the CI sample in run T)
  the uniform pick of the OAI21 and NAND3 leaks up to 63 % more than the weighted minimum
  (OAI21 hvt at 25 C; on the committed report's values OAI21 alone moves by 3.6-63 %).
- Checks, over the family (run F; 8448 leakage values, 6272 delays and 6272 slews at the two
  points): leakage worst 4.9e-6 relative (median 6.4e-7); OpenSTA's delay against direct
  transients worst 2.4 % (median 0.025 %), slew worst 3.1 % (median 0.027 %), the worst at
  the grid's middle where OpenSTA interpolates.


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
- *The rules of "Transistor and pin reordering"* (Sec. 4) hit few states on this kit (run F):
  Algorithm 3 with the kit's n hits 99 of 181 scored states at 25 C (mean excess 13.6 %)
  and 46 of 181 at 125 C (101.8 %); the bindings rule (the earlier reordering rule it
  cites, Sec. 4.3) 81 and 32; Algorithm 3 with its n = 3 (Sec. 4.2), 102 and 50.  Of the
  misses, the mechanism that grows is the junction current in almost every one (the hvt
  pull-ups' GIDL in 22 at 25 C): an off device under a conducting block keeps its node a
  threshold below VDD (SUB1), and that node's n+ junctions leak more than SUB1 saves in
  subthreshold current ("Transistor and pin reordering", Sec. 3, Fig. 2: SUB1 below SUB2).
  The junction carries a median 2 % of a state's leakage at 25 C but 44 % at 125 C.
- *Per cell* (run F) Algorithm 3 still picks the order to build in 12 of 14 cells at 25 C and 9 of 14
  at 125 C, because the state-by-state misses mostly cancel on the mean; it does not for
  AOI21 hvt and AOI221 hvt (+50 % and +63 % at 25 C: the hvt pull-up's GIDL), and at 125 C
  the hvt OAI21, AOI21, NAND3, OAI311 (+5 to +8 %) and AOI221 (+16 %).
- *The kit's rule* (formed on NAND3, NOR3, OAI21; scored on AOI21, OAI311, XOR2, AOI221):
  Algorithm 3 with Algorithm 2's n asked of the total leakage (run F), and at 125 C the CBs of
  `nfet_01v8` and `pfet_01v8_hvt` networks at the rail instead of the output.  On the
  functions it was not formed on it hits 129 of 141 scored states at 125 C (Algorithm 3: 36)
  and 76 of 141 at 25 C (Algorithm 3: 71); over the family 164 / 181 at 125 C (mean excess
  1.0 %) and 106 / 181 at 25 C (11.1 %); it picks the order to build in 13 of 14 cells at
  125 C (NAND3 hvt: +1.7 %) and in the same 12 of 14 at 25 C.  At 25 C the nfet stacks stay the hard case (25 of 72 scored states on the other
  functions): subthreshold and junction currents are of one size there and no placement
  rule of this family orders both.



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

| function | flavour | 25 C: least / most leaky order, saving | 125 C | run |
|---|---|---|---|---|
| OAI21 | std | 1520 / 1520 pW, 0 % | 94.6 / 94.6 nW, 0 % | F |
| OAI21 | hvt | 1.82 / 1.82 pW, 0 % | 285 / 309 pW, 8 % | F |
| AOI21 | std | 1210 / 1350 pW, 10 % | 79.0 / 86.7 nW, 9 % | F |
| AOI21 | hvt | 1.50 / 2.25 pW, 33 % | 280 / 303 pW, 7 % | F |
| NAND3 | std | 1010 / 1010 pW, 0 % | 60.5 / 60.5 nW, 0 % | F |
| NAND3 | hvt | 1.09 / 1.09 pW, 0 % | 194 / 204 pW, 5 % | F |
| NOR3 | std | 692 / 692 pW, 0 % | 50.0 / 50.0 nW, 0 % | F |
| NOR3 | hvt | 1.49 / 1.49 pW, 0 % | 219 / 219 pW, 0 % | F |
| OAI311 | std | 1350 / 1350 pW, 0 % | 83.0 / 83.1 nW, 0 % | F |
| OAI311 | hvt | 1.63 / 1.63 pW, 0 % | 260 / 319 pW, 18 % | F |
| XOR2 | std | 3140 / 3140 pW, 0 % | 196 / 196 nW, 0 % | F |
| XOR2 | hvt | 4.31 / 4.31 pW, 0 % | 742 / 742 pW, 0 % | F |
| AOI221 | std | 1130 / 1250 pW, 10 % | 77.4 / 85.0 nW, 9 % | F |
| AOI221 | hvt | 1.55 / 2.52 pW, 39 % | 321 / 371 pW, 13 % | F |

**Stress distances.**  Every device of the project's cells carries `sa=0.265 sb=0.265
sd=0.28` (um), the values the kit's own CDL netlists give its hd cells: without them BSIM4's
stress model is off, and the hvt pfet drives 16 % weaker and the nfet 6 % stronger than in
the kit's cells, which was most of the 17-19 % rise gap against the kit's tables (the kit-table
comparison with and without them, 25f915a, 2026-12-16).


## What comes out

- `crell char`: one Liberty library per cell and corner, checked before it is released
  (`crell/release.py`, as in `crell reorder`): `crell check` judges every entry at the two
  points `crell reorder` states its delay cost at, and the library goes to
  `DIR/liberty/<cell>__<corner>.lib` if every row passed, else to `DIR/rejected/` beside
  `<cell>__<corner>.check.txt`, its missed rows, the worst first; the command prints each
  released library's path and exits 1 if any was rejected (`tests/test_reject.py`).  Header (units,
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
  passes every entry (the code committed as 24b8c35, 2026-12-18).  Written in `samples/` (and written again and compared in run T, before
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
| a library released into `liberty/` or `rejected/` after its check (`crell char`, `crell reorder`) | `crell/release.py` |
| a block's leakage and timed paths (`crell block`): mapping, SPEF, SDF, the flat deck, the replays | `crell/block.py`, `crell/checks/block.py`, `crell/checks/paths.py`, `crell/sta/{spef,sdf}.py`, `crell/sta/block.tcl` |
| the table estimator (`crell estimate`) and its device tables | `crell/estimate.py`, `crell/benches/stack_tables.py` |
| the cache's keys and their checks | `crell/cachekey.py`, `crell/kit.py` |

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
42.8 s in all, run F0's second run, `docs/runs.md`).  One rule keys them all (`crell/cachekey.py`), by everything that builds or reads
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
key and every kept value's hold the bytes of the ngspice executable on PATH, and every kept
value's the installed versions of liberty-parser and numpy, so a new ngspice or reader
library computes every value again (`tests/test_cache_key.py` changes one byte of each kind
of input: a source a reader calls, a template, a model file two levels down, the ngspice
executable).

The cache proves what it serves: a kept value carries its own key and a checksum, a cached
run (the benches' and the check's) its output's checksum, and a cached model file a name that
is its text's hash; a cut, garbled or swapped entry is named on stderr, removed and computed
again (`tests/test_cache_verify.py`: a kept value cut, garbled or swapped with another, a bench
run cut, a check run garbled, a model file cut, another ngspice first on PATH).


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


## A block's standby leakage and timed paths: `crell block`

`crell block DESIGN.v --top TOP --lib LIB... --netlist NETLIST... --vector NAME=BITS... --out
OUT` (an example that CI runs is in the README).  Yosys maps the design onto the Liberty files (`synth`, `abc -liberty`) and proves the mapping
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
needs it (measured on the proof block; the code committed as 14be070, 2026-12-20):
- an XOR2's side input on a path is set to the level that sensitises the arc's own sense:
  `write_path_spice` takes the first cube of the gate's Boolean difference whatever the arc
  (its source says "Need to know timing arc sense to get this right"), so it holds the side
  input at 0 and an XOR2's negative_unate arc replays as the positive_unate one, its output
  moving the wrong way (`tests/test_block_timing.py` puts OpenSTA's level back and the replay
  fails by that edge);
- each output port's load (`set_load`), which the deck leaves out: in a first trial (14be070)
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
proof block, +33 to +142 %; the code committed as 14be070, 2026-12-20).  Crell's Liberty therefore gives each timing group of a pin with
two groups its side states as `when` and `sdf_cond` (XOR2's A: `!B` / `B==1'b0` for
positive_unate, `B` / `B==1'b1` for negative_unate), and `crell check` judges them (each must
hold exactly the side states in which the function moves the output with that sense).

The block's checks (the proof in `reports/proof.md` and the tests of its gates and readers):
`docs/checks.md`, "`crell block`: the proof".


## Leakage without a simulator: `crell estimate`

`python -m crell.benches.stack_tables --temp T... --out DIR [--l UM]... -j N` measures the
tables, `crell estimate NETLIST... --tables DIR --temp T [--out FILE]` uses them (an example
that CI runs is in the README).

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
another), one file per model, channel length and corner, `<model>__l<l>__<corner>.json`
(`sky130_fd_pr__nfet_01v8__l0.15__tt_025C_1v80.json`), so every one of the 297 hd cells `crell
char` takes is estimated; a device with no table at its length is refused naming it and the
command that measures one.  `reports/estimate.md` (its run named there: Crell baa5d43,
2026-12-20) sets both against the leakage bench on every state of the 176 orders at 25 and
125 C: per function and flavour the mean and worst error, a histogram, whether ranking the
orders by the estimate picks the measured least-leaky one, the worst state's mechanism, and
the speed-up measured in the same run; and, for the kit's hd cells, every one `crell char`
takes estimated, the ten with channels longer than 0.15 um against the leakage bench (their
extended estimate -9 to -80 % at 25 C and -19 to +229 % at 125 C: the kit's netlist gives no
diffusion areas, so the bench's junctions are BSIM4's placeholder and the estimator's Crell's
areas).  Reported, not
pass-marked (the statement of work); `tests/test_estimate.py` holds the formulas on cases
worked out from the paper (each scenario, a 3-stack, both parallel collapses, the 2-stack
interpolation off the grid in both axes and in its last interval), `tests/test_stack_tables.py`
the tables against an independent single-device deck, and `tests/test_estimate_sample.py`
prints the errors on CI's sample.

