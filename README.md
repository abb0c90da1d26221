# Crell

Crell measures, in ngspice on the sky130 kit, how a CMOS cell's leakage depends on its input
state and on the order of the transistors in its stacks, and writes it into Liberty — one
`leakage_power` group with a `when` string per input state, beside NLDM delay and slew
tables — then proves every number against direct SPICE runs, OpenSTA and Yosys.

## The two commands

```sh
python3 -m pip install -e '.[test]' && crell reorder tests/cases/crell_{oai21,aoi21,nand3,nor3,oai311,xor2,aoi221}{,_hvt}.spice --temp 25 --temp 125 --out out/family -j "$(nproc)"
python3 -m pytest -s -ra --durations=25 tests
```

The first installs Crell and answers its question for the stack-order family: for each of
seven functions in two threshold flavours, which stack order to build.  It writes every
legal order (176 cells, below), characterises every input state's leakage and NLDM tables
for every arc at 25 and 125 C, ranks the orders, shows each one's delay cost in OpenSTA,
checks the numbers against direct full-library runs, and writes `out/family/findings.md`,
`findings.json` and plots (committed as `reports/`; below).  Fresh, with entry histories
(below), the whole command took 2:07:26 (03e2ac1, 2026-12-17, a fresh clone with an empty
HOME; 6 of the host's 8 cores for its first 95 minutes, CI running on the other two for 66
of them, then all 8): 1:37:31 characterising 3376 decks (35810 s of ngspice CPU over the whole run), 14:20
of Liberty, OpenSTA and checks at 25 C and 14:38 at 125 C, 0:22 explaining and 0:19 writing
the findings, committed as `reports/`.  Before entry histories it took 50:12 on 8 cores
(88acef0, 2026-12-17, 29:02 characterising 2720 decks, on a host running slow that hour).
Run again with nothing changed it reads no deck and parses no Liberty file again: 42.8 s on
8 cores (11 s of it the explanation: 21 rules scored over every order and state, in Python;
88acef0, 2026-12-17).
The second runs every check; `.ci/run` runs it with
an empty ngspice cache and prints `UNMET.md` (54:47 with 220 tests on 2 cores, `taskset -c
0,1`, 70c3d03, 2026-12-17, a fresh clone with an empty HOME, nothing else running, on a host
whose benchmark figure in that run was 44.7 s against its 25.6-26.8 s yardstick, so a host at
its usual speed runs it faster); the slowest 25 tests print their times).  The figures (worst leakage error,
worst delay error per arc kind, kit median error, the bench against its tight-step
reference, the reorder checks, the benchmarks) print as `FIGURE` lines.

CI runs the first command too, as the README writes it (`tests/test_reorder.py` reads it
from this file): from the repository root, with the seven functions' list cut to OAI21 and
NAND3 and its `--out` moved to `out/ci-readme`, every other word as written.

The machine must have `ngspice`, `sta` (OpenSTA), `yosys` and coreutils' `stdbuf` on PATH and
the sky130A kit under `$PDK_ROOT` (a test that cannot find the kit fails with `nokit`).

Other commands: `crell orders NETLIST... --out DIR` (below); `crell char NETLIST... --temp T
--out DIR -j N` on any cell; `python -m crell.reports.findings DIR` rewrites DIR's
findings.md and plots from its findings.json; `python -m crell.netlist.cases tests/cases`
rewrites the project's own cells; `python -m crell.bench [--family] -j N` is the benchmark.

## Running Crell: paths, progress, interruptions, bad input

- **Paths.**  Netlists and `--out` may be relative to where Crell is run.  Every path Crell
  hands to a tool is absolute: OpenSTA and Yosys run in work folders of their own, and ngspice
  in its run folder inside the cache (`$CRELL_CACHE` and `$PDK_ROOT` are made absolute too).
  CI runs `crell char`, `crell orders` and `crell reorder` from the repository root with
  relative netlists and a relative `--out` (`tests/test_cli.py`), and the README's first
  command as written (above).
- **Progress** goes to stderr, never into a file.  While it characterises:
  `crell: decks 408 of 2720 done (15 %), cells 24 of 176 (2 corners), 4:53 elapsed, about
  34:53 left` (the README's first command, 88acef0, 8 cores),
  rewritten in place on a terminal, else a line at the first deck and at every
  5 %.  The total is every deck the run will run, known from the start (a screened group's
  second deck, its chosen side states on the rest of the grid, is counted from the start: a
  screen always yields exactly one), so it never moves.  A cell counts as done when its last
  deck at every corner is; decks run cell by cell, the costliest cell first (a cell's screens
  first, their second decks next), so cells finish one after another from the start.  The
  time left is the ngspice work still to run (devices x points x side states per deck, a
  screen's second deck estimated at one side state until its side states are chosen) at the
  rate of the work done so far, shown once 1 % of the work has run (the first deck alone
  gave the family 8 hours).  It runs high while the costliest cells go first: in the run
  named above the characterisation took 29:02, and the estimate of its whole length was
  44:08 at 5 % of the decks, 35:53 at 40 % and 29:35 at 75 %.  Then one line per step with its time and the time since
  the start: the Liberty and OpenSTA's `report_dcalc` per corner, the leakage check and the
  delay check per corner, the explanation, the findings.  CI holds a run's progress lines to
  rising counts and fixed totals, and every step line present (the README's command on the
  sample, `crell reorder` and `crell char` with relative paths).
- **Interrupted** (Ctrl-C, or SIGTERM to Crell): the main process stops its workers at once
  (each kills its ngspice and removes its unfinished run folder; workers ignore the terminal's
  SIGINT and ngspice runs in a session of its own, so only the main process takes it), prints
  one line (`crell: error: interrupted by SIGINT: every ngspice deck that finished is kept in
  the cache ...`) and exits 130 (SIGTERM: 143).  Every file Crell writes (Liberty, netlists,
  findings, plots, cache entries, kept values) is written to a temp file and renamed, and a
  temp file is removed on an interrupt, so nothing is left half-written.  The same command run
  again reuses every deck that finished.  Tested (`tests/test_cli.py`): Ctrl-C to the process
  group during `crell char` and SIGTERM to `crell reorder`, each after its first deck; no
  Liberty or findings, no temp file, no worker or ngspice left; every cache entry whole; the
  rerun serves at least as many decks from the cache as had finished and writes the same
  Liberty as the committed sample.
- **Bad input** is refused before any ngspice run with one line naming the input and a
  non-zero exit, and nothing is written (the output folder is made only once the inputs are
  read): a netlist that is missing, a folder, not text (`x.spice:3: not a text netlist
  (byte 0xff is not UTF-8)`), or wrong in any way the reader names by file and line; `--out`
  naming a file or under a file; `-j` below 1 or not a whole number; `--temp` outside the
  temperatures Crell takes, not a number, or given twice; `--cell` not once per netlist; a
  state-probability file missing, not text or with a bad line.  26 such inputs to `crell
  char`, `crell orders` and `crell reorder` are tested, each for its one line, its exit, an
  empty stdout, no output folder and no cache entry.
- **Temperatures**: -40 to 125 C.  The kit states no temperature range for its device
  models (`libs.tech`); its own cell Liberty is characterised from -40 C (the `_n40C_`
  corners) to 100 C; 125 C is the statement of work's hot corner.  Anything else, NaN
  included, is refused by name before any run.

## Which order to build: `crell reorder`

`crell reorder NETLIST... --temp 25 --temp 125 --out DIR -j N [--state-prob FILE]` takes a
user's cells (each netlist is the reference order), and for each:

1. writes every legal stack order (`crell orders`) into `DIR/orders/`;
2. characterises them all, every corner in one pool (`crell char`: leakage in every input
   state, NLDM for every arc), into `DIR/liberty/<order>__<corner>.lib`;
3. asks OpenSTA for every arc's delay (`cell_rise`, `cell_fall` of every timing group) at
   two stated points, `report_dcalc` through `crell/sta/dcalc.tcl`: the grid's middle
   (input slew 0.1225 ns, load 0.00866 pF: the geometric middle of both indexes, off the
   grid, so OpenSTA interpolates) and its largest load (0.1225 ns, 0.15 pF);
4. ranks the orders (`crell/orders/rank.py`) and checks the numbers the ranking rests on
   against direct runs: every state's leakage against a direct `.op` with the full kit
   library, every arc at both points against a direct transient (5 % or 2 ps);
5. explains it: every device's steady state in every state of every order, the block
   bindings, the paper's rules and the kit's own scored against every order, and the
   switch-over count n measured on the kit (below: "Why an order leaks less");
6. writes `DIR/findings.json`, `DIR/findings.md` and the plots (`rule_hits.png`,
   `switchover.png` among them).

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
  with direct full-library runs within 4.9e-6 on the family, so closer orders cannot be told
  apart, and no engineer trades delay for 0.01 %.  `least_leaky` is the measured minimum;
  the *order to build* is the tied order with the smallest delay cost: the reference when
  it is tied, unless a tied order is faster on every arc.
- *Saving* of the order to build against the most leaky order and against the reference,
  in W and %.
- *Delay cost*: the largest change, in %, of any arc's delay against the reference, at each
  point (+: slower).
- *Trade-off*: every order's mean leakage against its worst arc delay (the slowest arc at
  the grid's middle), and the Pareto front (of orders that leak the same within the tie,
  the fastest); the least-leaky order that costs no delay on any arc.
- *Both temperatures*: the order to build at each, and whether it is the same (if not,
  the report says so).
- *Per state*: the least-leaky order in each input state and its saving there.

`findings.json` holds, per cell and corner: every order's cell name, netlist path, leakage
per state (in the order of the cell's `states`, Liberty `when` strings), mean leakage, worst
arc delay at both points, Pareto membership and delay cost; `least_leaky`, `build`,
`reference`, `most_leaky`, `ties`, the savings, the per-state best orders; every arc's
delay for the reference and the order to build; and the checks' worst and median errors
with their histograms.  Plots: a heat map per function (leakage per order and state, in %
above the state's least leaky order), the leakage-delay Pareto front per function, and the
checks' error histograms (`errors.png`).

**What the family shows** (`reports/findings.md`, uniform state probabilities):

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
  non-uniform probabilities (CI: P(A) = 0.9, P(B) = 0.8, P(C) = 0.1) the uniform pick of the
  OAI21 and NAND3 leaks up to 63 % more than the weighted minimum.
- Checks, over the family (8448 leakage values, 6272 delays and 6272 slews at the two
  points): leakage worst 4.9e-6 relative (median 6.4e-7); OpenSTA's delay against direct
  transients worst 2.4 % (median 0.03 %), slew worst 3.1 % (median 0.08 %), all at the
  grid's middle where OpenSTA interpolates.

**Checked in CI** (`tests/test_reorder.py`, `crell/checks/reorder.py`): `crell reorder` on a
fixed sample (OAI21 and NAND3, both flavours, 25 and 125 C, 20 orders) with fresh runs, run
as the README's first command is written (from the repository root by bash, relative
netlists and `--out`, the cell list cut to the sample), then, independently of the run:

- every order of the sample is run directly from the *committed* netlists
  (`tests/cases/orders/`, not the files the run wrote), every state its own `.op` with the
  full kit library, read by the check's own reader; each order's mean and each state's
  leakage must agree with the findings (0.1 % or 1e-17 A), the findings' `least_leaky` must
  be the direct minimum within the tie (1e-4), and the savings recomputed from the direct
  means within 0.2 points; the same with `--state-prob` (P(A) = 0.9, P(B) = 0.8,
  P(C) = 0.1), where the uniform findings must fail (their pick leaks more than the
  weighted minimum: 28-63 % for the OAI21s);
- every order's worst arc delay, and every arc delay of the reference and of the order to
  build, against the Liberty tables interpolated by the check itself (bilinear in the index
  values; 0.01 % or 1 fs), and the delay cost recomputed from them (0.05 points): worst
  4.4e-6;
- planted: two orders' netlists swapped under each other's names (OAI21 hvt at 125 C, the
  least and the most leaky): `crell reorder` characterises the swapped circuits, and the
  check fails on both orders' means, on their states and on the pick (8.4 % above the
  direct minimum); the most leaky order written as the least leaky, a saving doubled, one
  arc's delay doubled and a delay cost's sign flipped each fail exactly there; each gate
  just inside and just past its limit, both sides, relative and absolute;
- a second run with nothing changed reads no deck and gives the same findings;
- `reports/findings.md` is regenerated from `reports/findings.json` and must equal it, and
  the sample's entries in `reports/findings.json` must equal the fresh ones (names exactly,
  numbers to 1e-4).

## Why an order leaks less: states, bindings, the paper's rules on this kit

`crell reorder` also explains its answer (000 Sec. 2-4), from its own runs, and writes it into
the same findings (`findings.md`: "Why an order leaks less"; `findings.json`: `why`):

1. **The device bench** (`crell/benches/devices.py`, `templates/devices*.sp`) runs every order
   in every input state (one `.op` each) and reads every node voltage and every device's BSIM4
   operating point: channel `id`, junctions `ibd`/`ibs`, GIDL `igidl`/`igisl`, gate
   `igs`/`igd`/`igb`/`igcs`/`igcd`.  Its supply current must equal the leakage bench's (the
   same operating point; 1e-4 or 5e-16 A x VDD, else an error naming order, state, corner).
2. **The five steady states** (`crell/states/steady.py`, 000 Sec. 2.1, Fig. 1), decided from
   each device's terminal voltages, never from logic.  *Near a rail*: a terminal within VDD/3
   of the device's body rail is near, within VDD/3 of the other rail far; a far level within
   0.05 VDD of its rail is *full*, else *weak* (passed through a conducting device).  Gate off
   with both ends near: S1 (LEAST); on, both near: S2 (GATE); off, one end far: S3 (SUB2 if
   full, SUB1 if weak: 000 Sec. 3, Fig. 2); on, both far: S4 (LG); off, both far: S5 (RG).  A
   device that fits none (a terminal between the bands, a gate at no full level, a conducting
   device with the swing across it) is flagged `none`.  The bands sit in the gaps of the
   family's measured levels (176 orders, every state, 25 and 125 C): an inner node between off
   devices lies within 0.19 V of its rail, a weak level 0.20-0.47 V short of its rail, a full
   one within 2 mV; no device of the family is `none`.
3. **Mechanisms**: each state's leakage splits over the off networks into channel current
   into the rail (subthreshold), junction, GIDL and gate currents; they must sum to the
   supply current (1e-3 or 5e-16 A), else an error.
4. **Blocks and bindings** (`crell/orders/blocks.py`, 000 Sec. 4, Figs. 6-9): in each state,
   every non-conducting series chain of an off network; its elements are blocks, CB if a
   path through it conducts (case 1: conducting devices only; case 2: with a non-conducting
   one in parallel), else NCB; parallel devices of one gate state merge into one W/L.
5. **The rules** (`crell/orders/rules.py`): `bindings` (all CBs on the output side: [14],
   Algorithm 3 step 2); Algorithm 3 with the paper's n = 3 (`alg3_n3`), with n measured on
   the kit (`alg3_kit`), and with Algorithm 2's n asked of the total leakage
   (`alg3_total`); and the kit's own rule (`kit`, below).
6. **The switch-over count n** (`crell/benches/switchover.py`, `python -m
   crell.benches.switchover --out DIR`; 000 Sec. 4.2, Tables 9-10, Fig. 10): OAI-k11..1 stacks,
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
   scored states of NAND3, NOR3 and OAI21 (both flavours; ties to the member closest to the
   paper), scored on AOI21, OAI311, XOR2 and AOI221.  It is frozen in
   `crell/orders/score.py` (`FROZEN`) so `crell reorder` applies it to any cell; the family
   run forms it again and the report says whether the two agree (CI holds them equal).

**What the family shows** (`reports/findings.md`, "Why an order leaks less"):

- *The kit has no gate tunnelling*: every card of `nfet_01v8`, `pfet_01v8` and
  `pfet_01v8_hvt` sets igcmod = igbmod = 0 (toxe 4.15 / 4.23 nm; aigc 0.43, bigc 0.054,
  cigc 0.075 carried but inert), so every gate current is exactly 0 and the paper's n does
  not exist (dIRG = 0 < dISUB at every m = 2..5, every k, both temperatures): Algorithm 2
  always sorts for ISUB.  Switched on in the what-if copy, the kit's own parameters give at
  most 5.4e-19 A of gate current (3.9e-18 A in a CB), orders below dISUB (50 aA to 3.3 nA):
  n still does not exist.  What the paper's IRG does at 32 nm, junction leakage (and the
  hvt pfet's GIDL) do here: the m from which the IRG order leaks less *in total* is 3 for
  `nfet_01v8` at 25 C, 2 at 125 C, 2 for `pfet_01v8_hvt`, never for `pfet_01v8`.
- *The paper's rules* hit few states on this kit: Algorithm 3 with the kit's n hits 99 of
  181 scored states at 25 C (mean excess 13.6 %) and 46 of 181 at 125 C (101.8 %); the
  bindings rule of [14] 81 and 32; Algorithm 3 with the paper's n = 3, 102 and 50.  Of the
  misses, the mechanism that grows is the junction current in almost every one (the hvt
  pull-ups' GIDL in 22 at 25 C): an off device under a conducting block keeps its node a
  threshold below VDD (SUB1), and that node's n+ junctions leak more than the paper's SUB1
  saves in subthreshold current.  The junction carries a median 2 % of a state's leakage at
  25 C but 44 % at 125 C.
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
  000 Fig. 2(a) works them (SLG over SUB1; SUB2 over SGATE; the pull-ups too); OAI21 Type 1
  and Type 2 in the states of Table 2, worked out from the circuit in the test's comments; one
  deck per state kind, written in the test (a lone nfet and pfet driven into each state); drain and source swapped
  give the same state, a pfet read as an nfet does not; no device of a NAND3 / NOR3 hvt
  sample at 25 and 125 C fits no state, and every level keeps 0.05 VDD from the bands;
- Algorithms 1-3 on the paper's own examples (Table 7: CBs by W/L from the top; Table 8: CBs
  by NCT W/L from the bottom; Tables 9-10: the wide NCB on top for m = 2 < n = 3, at the rail
  for m = 3, on top at every m with the kit's n; Fig. 7: the four on-on-off-off orders); the
  hit gate at 0.49 %, 0.5 % and 0.51 %; the mechanism split just inside and just past its
  limits (relative and absolute); the frozen kit rule equal to the one the family formed;
- AOI21 hvt and XOR2 (functions the kit's rule was not formed on), every order at 25 and
  125 C through the device bench: its leakage equals the report's, and every device's
  steady state (reference and least-leaky order), every rule's verdict, worst order and
  excess, and every hit count equal the committed report; a planted wrong label and a
  flipped hit are caught; OAI21 and NAND3 (both flavours) the same through `crell reorder`;
- n recomputed (nfet at 25 C, hvt pfet at 125 C, kit and what-if): n and every dISUB, dIRG,
  dTotal equal the report's; the kit's gate currents exactly 0, the what-if's not; the
  what-if library outside the repository and labelled; a broken deck named.

## Stack orders: `crell orders`

`crell orders NETLIST... --out DIR` reads any cell `crell char` reads and writes one netlist
per legal stack order: in every stage's pull-down and pull-up, every permutation of the
elements of every series chain, at every nesting level; a parallel group moves as one block,
and the order of parallel branches is not an order (paper 000 Sec. 3-4).  Each device keeps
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
rules (000 Sec. 4) need W/L to differ between blocks: NAND3's widened nfet, OAI311's graded
A|B|C block; parallel blocks differ from single devices in every other function.  The spine's
`crell_oai21_t1` and `_t2` are two of the OAI21's orders (`crell_oai21_nBCA_pABC`,
`crell_oai21_nABC_pABC`; tested).  The `function` string is identical for every order of a
function and both flavours (tested on all 176), and every order's leakage bench confirms its
truth table in every state (each state's output must be a full level of the function).

What the family's Liberty shows (`out/family/liberty`, `cell_leakage_power`, the mean over
input states): the least and the most leaky order of each function, and how much the least
saves.
The standard-flavour cells leak through their `pfet_01v8` pull-ups (nW where the hvt
flavour leaks pW, as the kit's own hvt cells do: its `nand3_1` 1.03 pW, Crell's hvt NAND3
1.09 pW at 25 C), and there the order changes little; in the mixed-threshold flavour the
order matters.  Which order to build, per state and with its delay cost, is `crell reorder`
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
the kit's cells, which was most of the 17-19 % rise gap against the kit's tables.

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
  `max_capacitance`: the largest load characterised if every output transition there (every
  group, both edges, every input slew of the grid) is within `max_transition`, else the load
  where the worst transition reaches it, interpolated linearly in load as the NLDM table is
  (written rounded down, from the table values as written, so a reader interpolating the
  Liberty finds every transition there within `max_transition`).  Measured: 0.15 pF for inv,
  buf, nand2; 0.095 pF (25 C) for the OAI21s and 0.093 pF for the XOR2 (the kit's `xor2_1`:
  0.077 pF); 0.049-0.15 pF over the family sample.
- `tests/cases/crell_xor2.spice`: XOR2 as a complex gate with inverted inputs (paper 000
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
| blocks and bindings; the paper's rules and the kit's; scoring against every order | `crell/orders/{blocks,rules,score}.py` |
| the switch-over count n (OAI-k11..1 stacks, kit and what-if models) | `crell/benches/switchover.py`, `templates/switchover*.sp` |
| characterisation: one pool over every deck of every corner, side-state screening | `crell/char.py` |
| the process pool and what an interrupt does to it; the progress line and step lines | `crell/pool.py`, `crell/progress.py` |
| which order to build: orders, characterisation, OpenSTA, checks, findings (`crell reorder`) | `crell/reorder.py` |
| ranking the orders: mean leakage, ties, savings, delay cost, Pareto front, per state | `crell/orders/rank.py` |
| the findings: JSON, Markdown (from the JSON alone), plots; their "why" part | `crell/reports/{findings,plots,why,plot_switchover}.py` |
| the benchmark (`python -m crell.bench`) | `crell/bench.py` |
| Liberty header, writing, reading | `crell/liberty/{header,write,read}.py` |
| OpenSTA drivers (Tcl) | `crell/sta/*.tcl`, `crell/sta/driver.py` |
| Yosys drivers (Tcl) | `crell/yosys/*.tcl`, `crell/yosys/driver.py` |
| independent checks | `crell/checks/{leakage,timing,reorder}.py`, `crell/reports/kit_compare.py` |
| the max_capacitance check's step against the delay check's (`python -m crell.checks.max_capacitance_step`) | `crell/checks/max_capacitance_step.py` |

Decks run on a process pool (`-j N`), every corner's at once, one run folder and one ngspice
thread each; workers build their own decks and send back values only, and a few decks are
in flight per worker (waiting on thousands of futures cost the parent more CPU than the
workers' ngspice); decks are cached
by a hash of the deck text and model files under `$CRELL_CACHE` (default `~/.cache/crell`),
outside the repo; a run the bench rejects is moved to `failed/` and never served again.
ngspice's stderr is merged into its stdout, line-buffered (`stdbuf -oL`), so each warning
lands in the state or point block it belongs to.  A trimmed model file (the tt parameters and
only the device subcircuits a cell uses) is written there at run time: it loads in ~0.07 s
where the full library takes ~4 s, and the tests prove it gives the full library's numbers.
Each cell gets its own (one per set of devices), so a cell's decks are the same text, and
found in the cache, whichever cells it is characterised with (the values are bit-identical
to those from a shared file).  The values a reader accepted are kept beside the cache, keyed
by the job and by the source of the code that builds and reads its deck (`crell/char.py`),
so a second characterisation with nothing changed neither rebuilds nor re-reads its decks:
the family's 2720 decks took 20 s of parsing on 8 workers, now 3 s.

## The timing bench

- **One ngspice process per (timing group, side state)**: all 80 grid points run in it, each
  by `alter` of the input ramp (a `PULSE` with the point's ramp time) and of the load, with
  control-mode `meas` and `destroy all` before each point (a point whose transient fails can
  never read the previous point's vectors), and `quit` (without it batch mode runs twice).
- **Every measured edge is its own transient from its own operating point**: the rising and
  the falling input edge of a point are two runs, so every internal node (the one between
  series pull-up devices too) starts settled whatever the hold times.  Each run stops
  (`stop when`) once its input edge is over and the output is within 2 % of VDD of its rail;
  an output not there within 2 x (3 ramps + 0.5 ns + 60 ns per pF of load) after the edge is
  an error.  Tested: doubling that time changes no table value at all on OAI21 (all side
  states) and XOR2 (2880 values); waiting 0.5 ns at the operating point first changes none
  by more than 0.13 % (the step sequence differs; bound 0.5 %, the bench's own accuracy).
  The previous bench's two edges in one run moved OAI21 A's rising slew by 1.1 % when its
  hold was halved.  Pin capacitance is the pin's charge from the start of the edge to the
  stop, over VDD.
- **Integration**: gear, `reltol=1e-4`, `chgtol=1e-16`, `trtol=0.5`, no small fixed step (the
  cap is a tenth of the edge's base stop time).  Against a tight-step reference (0.2 ps
  maximum step, `reltol=1e-5`) on a fixed sample (5 arcs of inv, nand2, OAI21, XOR2 x 4
  points, 80 values): worst 0.25 % (half the 0.5 % / 0.2 ps bound); pin capacitance within
  0.5 % too.  `method=trap` costs 21 % fewer iterations, but its input-pin current rings: the
  pin charge came out up to 52 % off, so the bench keeps gear.
- **Side-state screening** (`crell/char.py`): a group with more than two sensitising side
  states (OAI21's A: 3, OAI311's D and E: 7, AOI221's E: 9) first runs every side state on
  a screen of 21 grid points (every input slew at the smallest and the largest load, and the
  middle point, where pin capacitance is read); only the side states needed to reach every
  table's and pin capacitance's largest value there within 0.1 % (of its magnitude: delays
  can be negative) run the other 59 points, and the group holds the largest over those.  A
  3 x 3 screen was tried first and missed AOI221 E's `rise_transition` by 2.7 % at a slow
  input (slew index 8 of 10, where no screen point was).  Measured against every side state
  on the whole grid, over the family's 800 screened groups (4128 side states, both flavours,
  25 and 125 C; `python -m crell.bench --family --every-side crell_oai311 --every-side
  crell_aoi221 --every-side crell_oai21 --every-side crell_aoi21`): worst 0.39 %
  (an hvt OAI311's D `cell_fall`), within the bench's own 0.5 %, with 1852 of the 4128 side
  states run on the rest of the grid.  Coarser screens did not hold: every other input slew
  (13 points) 0.53 %, the smallest load only 14 % (OAI311 E's `fall_transition` at the
  largest load).  CI holds the screen on the sample to 0.5 %, and the delay check runs every
  side state directly.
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
  at the seven off-grid check points (`python -m crell.reports.histories OUT -j 2`, c4f943b,
  2026-12-17, `reports/histories.md`): at 25 C through floating nodes (XOR2) an entry put a
  value up to 10.7 % above the settled start (15.7 % at 125 C); through weak nodes up to
  11.6 % (AOI221 with hvt pull-ups; NAND3 8.8 %, NOR3 7.8 %, OAI311 10.4 %, AOI21 5.2 %,
  OAI21 6.0 %); through nodes floating during the whole edge at most 0.12 % (0.5 ps), 0.39 %
  (0.1 ps) at 125 C, within the bench's 0.5 %, so those get none.  The smallest over entries
  fell up to 25 % below the settled start (an hvt XOR2's B `cell_rise`).  Every function but INV and BUF
  has such edges: in the family's 176 orders, 728 of the 784 timing groups at each corner,
  2992 of the 4896 (side state, edge) pairs (from the operating points of the README's first
  command's run, 03e2ac1).  Their tables moved; INV's and BUF's samples are byte for byte what
  they were.  The smallest value over histories (what a hold check needs) is not in Liberty's
  tables; the findings give each arc's spread.
- **Entry screening**: a group with entry histories runs every entry of its side states on
  the 21 screen points; each side state then runs on the other 59 points only the entries
  that exceed its settled start and the entries already chosen by more than 0.1 % somewhere
  on the screen.  On the family sample at 25 C: 347 of 773 entries chosen; no entry left out
  exceeded the chosen runs by more than 0.099 % at any screen point.  Lighter screens (the
  smallest load at 3, 5 or 10 input slews) missed up to 0.62 %.  CI holds the tables to
  0.5 % against every entry run on the whole grid (an OAI21 and an XOR2).
- **A failing point** (an ngspice error in its block, a measurement missing, the transient
  ended before its input edge, the output not within 2 % of its rail at the end, or after an
  entry not settled when the measured edge starts) is an error naming the cell, arc, side
  state, input slew, load, edge, entry and the kept deck; no value of that deck is used.

## Leakage that cannot be silently wrong

- ngspice 45, when `.op` does not converge, silently falls back to a "transient op" and reports
  its end state (capacitor charging currents, ~1e-7 A where the leakage is ~1e-14 A).  Every
  deck switches that fallback off (`optran 1 1 1 0 10u 0`: a zero step deselects it), and the
  fallback's messages (`Transient op started`, `gmin stepping failed`, ...) and a failed op
  (`could not be simulated`) are errors naming the cell and state.  Tested by forcing both.
- Each state is read on both sides: power delivered by VPWR and VPB, and current absorbed by
  VGND and VNB times VDD; they must agree within 1e-3 relative or **5e-16 A** x VDD, whichever
  is larger.  The floor is ngspice's own roundoff, measured: on the spine the two sides differ
  by up to 1.7e-16 A whatever `reltol`, `abstol`, `gmin` or `pivtol` (a NAND2's p-body
  current, which is 0, prints as +4.163336342344e-17 A = 0.75 x 2^-54 in two states); at
  25 C the lowest states (1e-14 A) differ by 0.49 %.  The issue asked for a floor in the
  1e-18 A range; that row is in `UNMET.md`.

## The benchmark

`python -m crell.bench -j N` characterises a fixed set (the six spine cells at 25 and
125 C, 44 decks: OAI21's A is screened) with an empty cache and prints decks, NLDM points,
summed ngspice CPU, wall, parallel efficiency, CPU ms per NLDM point and ngspice's share of
its own time in analysis.  `.ci/run` prints the same figures for its own run (`FIGURE
bench:`; its 12 leakage decks were run, and cached, by an earlier test, so it counts 32
decks).  NLDM points are counted two ways: written (timing groups x 10 slews x 8 loads x 2
corners = 2240) and simulated (every timing deck's points: 2478 with OAI21 A's screen, 2880
before it).

| run | wall | ngspice CPU | CPU per NLDM point, written | per simulated point | analysis share |
|---|---|---|---|---|---|
| 2 workers, `taskset -c 0,1`, median of 3 (`farm-bench`) | 22.7 s | 41 s | 18.2 ms | 14.1 ms | 88 % |
| 2 workers, later runs and `.ci/run` (`FIGURE bench:`) | 22-29 s | 43-53 s | 19.9-23.7 ms | 15.5-18.4 ms | 88-89 % |
| 8 workers, 2 runs | 7.2-7.4 s | 47-48 s | 21.0-21.5 ms | 16.3-16.7 ms | 88 % |
| with `sa`/`sb`/`sd` and screening: `.ci/run`, 2 workers, 2 runs | 25.6-26.8 s | 47-49 s | 20.9-22.0 ms | 18.6-19.9 ms | 90 % |
| the same, 8 workers, as the family benchmark's yardstick (6 runs over 2 hours) | 6.5-9.5 s | 45-67 s | 20-30 ms | 17.8-27.0 ms | 87-88 % |

Target: at most 25 ms CPU per NLDM point, averaged over the set: met in every run on 2
cores before entry histories (18.2 ms median; 20.9-22.0 ms in `.ci/run`).  **Not met with
them**: 81.0 ms on 2 workers (`.ci/run` of febe862, 2026-12-17; 181 s of ngspice CPU, 93 s
wall) and 95.5 ms on 6 workers (the test run of 03e2ac1's code): 20
of the set's 28 timing groups x corners have an edge with entry histories, and 4840 edges run
after an entry beside the 9732 settled ones, each about two edges long (the entry's own edge,
then the measured one).  A row in `UNMET.md`.  On 8 workers it reached 29.9 ms in
the evening the family ran, when the shared host ran 1.5 x slower than its usual speed (8
busy workers also cost more CPU per point than 2).  Per cell (one run, 2
workers): inv 5.2 ms, buf 12.3, nand2 9.6, OAI21 11.9, XOR2 27.8 ms per simulated point; the
cost per time point grows with the devices (18 us for inv, 64 us for XOR2).  Stopping each
edge once the output has settled saved a third of the time points (27.6 ms per written point
before).  The previous bench ran one ngspice per point at 0.33-0.43 s CPU a point.

### The family benchmark

`python -m crell.bench --family -j 8` writes the family's reference cells and every order
(`crell orders`) into a temp folder and characterises all 176 at 25 and 125 C with an empty
cache: every state's leakage, NLDM for every arc.  Targets: at most 15 minutes wall on 8
cores, parallel efficiency (summed ngspice CPU / (wall x workers)) at least 0.8.

| run (8 workers, empty cache) | decks | NLDM points simulated | ngspice CPU | wall | efficiency | yardstick, ms/point |
|---|---|---|---|---|---|---|
| 3 x 3 screen, groups above 3 side states (rejected: missed 2.7 %) | 6336 | 274240 | 6542 s | 14.8 min | 0.92 | |
| 21-point screen, groups above 2 side states, one deck per side state | 7100 | 257396 | 7150 s | 16.1 min | 0.93 | 17.8 (after) |
| 13-point screen, one deck per group (rejected: missed 0.53 %) | 2720 | 238920 | 8306 s | 18.9 min | 0.92 | 26.8 (after) |
| 21-point screen, one deck per group (as committed), host slow | 2720 | 257396 | 7297 s | 16.5 min | 0.92 | 22.2 / 20.3 |
| **the same, host at its usual speed** | 2720 | 257396 | **5884 s** | **13.3 min** | **0.92** | 14.7 / 18.4 |

With entry histories the family's characterisation took 1:37:31 (3376 decks; 6 workers on 6
cores for its first 95 minutes, then 8), inside the README's first command (03e2ac1,
2026-12-17): the target of 15 minutes is not met, a row in `UNMET.md`; `python -m crell.bench
--family` itself was not run again.  728 of the family's 784 timing groups (at each corner)
have an edge with entry histories.

Without screening the family simulates 391680 points (every side state on the whole grid,
4896 timing decks); screening runs 257396.  The yardstick is the spine set run fresh on the
same 8 workers just before and after (printed by the benchmark): 17.5 ms ngspice CPU per
simulated point at this host's usual speed, 20-27 ms in the hours the middle runs took, so
the same work took up to 1.5 x longer then.  Both targets are met by the committed bench:
13.3 min wall (target 15) and a parallel efficiency of 0.92 (target 0.8; the rest is the
workers' Python, building decks and reading their output, ~0.1 s a deck).  On a slow
evening the same bench took 16.5 min.  Per edge (one input transition and its transient),
measured in the 16.1 min run: 7 ms for NAND3, NOR3 and OAI21,
11-16 ms for OAI311 and AOI221, 17 ms for XOR2 (12 devices).  ngspice's own analysis is
91 % of its process time.  The parent waits on at most two decks per worker: with all 7000
decks submitted at once it spent more CPU in `wait` than a worker in ngspice.

## Checks (each fails CI on a miss)

- leakage: every `leakage_power` against a direct `.op` of that state with the FULL kit
  library (one deck per cell and corner loads it once, each state its own `.op`): 5 % or
  1 pA, whichever is larger; OpenSTA `report_power -instances` with
  `set_case_analysis` on every input equals the Liberty per state; a planted swap of two `when`
  strings is caught on exactly that cell and those states.
- delay and slew: OpenSTA `report_dcalc` at 7 off-grid points per timing group against direct
  transient runs (FULL library, a 0.49-1.9 ps fixed step, one deck per cell; a screened
  group against every side state): 5 % or 2 ps, on every arc kind
  (unate with one side state, unate with several where the direct value is the largest over
  them, non-unate per sense).  An edge with entry histories also runs after every entry (no
  screen), in a second deck per cell, and the direct value is the largest over side states
  and entries.  Those entry runs use the bench's integration (within 0.5 % of the tight-step
  reference), not the check's fixed step: through an entry's wait for the output to settle
  the fixed step cost more than ten times the check's CPU (measured on the 14 sample orders
  at 25 C, stopped after 9 minutes on 6 cores against 224 s of CPU for the settled runs);
  `UNMET.md` holds this row.  Worst 3.6 % at 25 C, 3.1 % at 125 C (NLDM interpolation between
  grid points).  A table scaled by 1.1 is caught on that table only; OAI21 A's tables written
  from its smallest side state are caught on that group.
- `max_capacitance`: direct runs (FULL library) at each cell's written value, every input
  slew of the grid, every group and side state: the worst output transition is within
  `max_transition` (5 % or 2 ps), and reaches it where the value is below the grid's largest
  load.  Measured 1.481-1.483 ns for the OAI21s and XOR2 (1.5 ns), at most 1.38 ns for the
  cells at the grid edge; XOR2's value written x2 (2.77 ns) and x0.5 (0.93 ns) is caught.
  These runs judge only output transitions, so their fixed step is 7.5 ps (a 200th of
  `max_transition`) where the delay check's is 0.49-1.9 ps.  Run both ways on the family
  sample (28 cells at 25 and 125 C, 9280 transitions of 228-1497 ps: every slew, group, side
  state and edge), the two agree within 7.0e-4 relative, and the 7.5 ps step takes 32 % of
  the CPU (667 s against 2077 s): `python -m crell.checks.max_capacitance_step out/family -j
  2` on the README's first command's output, d979f1e, 2026-12-17, 2 cores.  Before it, the
  family's `max_capacitance` check took 18.3 of CI's 57.6 minutes of tests on 2 cores (7aed68d,
  2026-12-17, with other jobs on the host's other cores).
- kit tables: the kit's `sky130_fd_sc_hd__inv_1` and `__nand2_1` netlists through Crell's timing
  bench at the kit's index points, against the kit's shipped tables: median error at most 25 %
  (measured 7.6 %; before the stress distances `sa`/`sb`/`sd` the rise tables were 17-19 % off).
- Yosys: a 4-bit ripple adder (`tests/cases/adder4.v`) mapped with `abc -liberty` holds only
  Crell cells and is proven equivalent to the RTL (`miter -equiv`, `sat -prove`); broken
  netlists are not.
- functions: the two OAI21 stack orders (paper 000, Fig. 3 (a)/(b)) give the identical string;
  so do all 176 orders of the family, per function, in both flavours.
- the family, in CI (`tests/test_family.py`): for each function and flavour one order other
  than the reference (14 cells) at 25 C by fresh runs, entry histories included, under every
  check above (the reference orders and 125 C left CI with entry histories, a row in
  `UNMET.md`; the spine runs both corners).  Measured in the test run of the code committed
  as 03e2ac1 (2026-12-17, 6 workers, then still at both corners): delay and slew worst/limit
  0.70 (25 C) and 0.81 (125 C), worst 3.5 % / 11.9 ps at 25 C; `max_capacitance`
  transitions at the written value 1.476-1.482 ns against 1.5 ns;
  the screened tables of OAI311's D, E and AOI221's A-E within 0.008 % of every side state on
  the whole grid (bound 0.5 %; the smallest side state written instead: 66 % off, caught);
  the screened entries of an OAI21 and an XOR2 within 0.159 % of every entry on the whole
  grid (bound 0.5 %; the settled start alone up to 8.7 % below).  The characterisation: 88
  of 104 timing groups x corners have an edge with entry histories; 1750 s of ngspice CPU.
- entry histories against a direct deck (`tests/test_histories.py`): `crell_xor2` (A at the
  output of both nfet stacks) and the reordered `crell_xor2_nB_A_Bn_An_pAn_Bn_A_B` (B there),
  every arc, every history (settled, entered by A's edge, by B's edge) at five off-grid
  points, one in the grid's last input-slew interval.  The deck shares nothing with the bench
  (`tests/decks/entry_direct.sp`: one instance per run in one batch transient, PWL inputs,
  `.meas` in the netlist, its own reader and arcs, the FULL library).  OpenSTA on Crell's
  Liberty against the largest history: worst 2.90 % of 160 values (bound 5 % or 2 ps).  A copy
  of Crell with `tests/patches/settled_only.diff` (a deliberate test bug: no entries) fails
  on both cells.
- `crell orders` in CI: the 176 netlists written again and compared with
  `tests/cases/orders/`; counts per function; every device kept; headers read back against
  the wiring; a bridge and a dead-end device refused with nothing written.
- `crell reorder` in CI: the least-leaky order against direct runs of the committed orders
  (uniform and weighted), the delay cost against the Liberty tables, a planted swap of two
  orders' netlists, the committed report regenerated: see "Checked in CI" above.

## Dependencies

- `liberty-parser` (PyPI): reads the kit's Liberty header and Crell's own Liberty, and
  formats the Liberty groups Crell writes.  Chosen as the field's Liberty library on PyPI.
- `matplotlib` (PyPI): the findings' plots (heat maps, Pareto fronts, error histograms).
- `numpy`: NLDM tables.
- `pytest`: the tests.
- Tools used where they lie: ngspice 45, OpenSTA (`sta`), Yosys, coreutils' `stdbuf`; the
  sky130A kit in `$PDK_ROOT`.
