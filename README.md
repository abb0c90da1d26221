# Crell

Crell characterises CMOS standard cells in ngspice on the sky130 kit: each input state's
leakage (one `leakage_power` group with its `when` string per state) and NLDM delay and slew
tables for every arc, written into Liberty; it writes every legal stack order of a cell, ranks
the orders by leakage within a delay budget measured in OpenSTA, and explains why one order
leaks less than another.  Each library it writes is checked against the check's own direct
SPICE runs (every entry, the tables at points off the grid) before it is released.  It is
for library engineers who choose which stack order to build, and for designers who need
state-dependent leakage in Liberty together with the evidence for it.  What is not built or not met yet is a row of `UNMET.md`.

## The two commands

```sh
python3 -m venv .venv && . .venv/bin/activate && python3 -m pip install -e '.[test]' && crell reorder tests/cases/crell_{oai21,aoi21,nand3,nor3,oai311,xor2,aoi221}{,_hvt}.spice --temp 25 --temp 125 --out out/family -j "$(nproc)"
. .venv/bin/activate && python3 -m pytest -s -ra --durations=25 tests
```

The first installs Crell into a venv in the checkout and runs the main job: `crell reorder`
on the stack-order family (seven functions in two threshold flavours, 176 orders) at 25 and
125 C, into `out/family/`.  A short cut of its findings is committed as `reports/`.  The
second runs every test.  `.ci/run` runs the install step and the second command as written,
with an empty ngspice cache, and prints `UNMET.md`; among the tests, `tests/test_reorder.py`
runs the first command's `crell reorder` as written but for the function list, cut to OAI21
(both flavours), and its `--out`.

**Their time.**  The first command's last fresh timing is 2:07:26 (run F: 03e2ac1,
2026-12-17, 6 cores, then 8), taken before `crell check` judged every entry; the command as
it stands now has not been timed fresh (not measured).  The second took 53:31 on 2 cores,
1678 tests passed (run X: `.ci/run` of 7b1fea6, 2026-12-20); the tests added since are not
timed.  Every run and its command, commit, date and cores are in `docs/runs.md`.

The machine must have `ngspice`, `sta` (OpenSTA), `yosys`, `magic`, `netgen` and coreutils'
`stdbuf` on PATH, and the sky130A kit under `$PDK_ROOT` (a test that cannot find it fails
with `nokit`).  Each command looks for the tools it runs before any run and names a missing
one in one line.  Crell takes its kit by name, its folder under `$PDK_ROOT`: `--kit NAME`,
default `sky130A`, the one it supports in this release (the second kit comes in a later
release); a kit it does not support, or one not on the machine, is refused in one line before
anything runs (`tests/test_cli.py` asks for the made-up `nokit`, and for `ihp-sg13g2`).

## The commands

Each example below is run by `tests/test_readme.py` as written, from the repository root,
with `out/` moved into a temp folder and `-j` set to `CRELL_JOBS`.  They are small: one to
three cells, or a two-instance block, each under a minute on 2 cores from an empty cache
(run E).  Bad input is refused before any ngspice run, in one line naming it: a missing or
garbled netlist, a `.subckt` defined twice (both places named), a transistor size in none of
its model's bins in the kit, a quote or control character in a name, a bad `--temp` or two
temperatures that name one corner, an unwritable or empty `--out`, a tool not on PATH, a kit
missing one of its files.  A full disk or any other OS error is one line naming the file, as
is ngspice output that is not text.  Progress goes to stderr (with no deck finished for 5
minutes, the decks still running are named); Ctrl-C, SIGTERM or SIGHUP stop a run with no file half-written,
ngspice dies with Crell, and the same command run again reuses every deck that finished.
What each command does and what of it is tested: `docs/method.md`.

### `crell char`

```sh
crell char tests/cases/crell_inv.spice --temp 25 --out out/inv -j 2
```

Characterises each cell (a netlist of one `.subckt` named as the file, or a whole library
such as the kit's SPICE netlist or CDL with `--cell NAME` or a glob) at each `--temp`
(repeatable, -40 to 125 C, the tt corner at 1.8 V): every input state's leakage, and NLDM
tables for every arc, each table value the largest over the arc's side states and entry
histories.  Then `crell check` judges what it wrote, at the two points `crell reorder` states its delay cost at, and each
library is released: into `OUT/liberty/<cell>__<corner>.lib` if every entry passed, else
into `OUT/rejected/` beside `NAME.check.txt`, its missed entries.  It prints each released
library's path and exits 1 if any was rejected.  Decks are cached under `$CRELL_CACHE`
(default `~/.cache/crell`); the cache verifies each entry by its checksum (kept values also by
their own key, model files by their name, their text's hash) and is keyed by everything that
builds or reads it, the ngspice executable included: a cut, garbled or swapped entry is named
on stderr, removed and computed again, and the next run removes the work folders of a run
killed outright.

### `crell orders`

```sh
crell orders tests/cases/crell_oai21.spice --out out/orders
```

Writes one netlist per legal stack order of each cell (every permutation of every series
chain, at every nesting level, in both networks; parallel groups move as one block) and
prints one line per order.  The name tells the order, each network's gates from the output
to the rail: `crell_oai21_nBCA_pABC` is the OAI21 with B|C above A in the pull-down.  A cell
that is not series-parallel is a one-line error naming file and line, with nothing written.

### `crell reorder`

```sh
crell reorder tests/cases/crell_nand2.spice --temp 25 --out out/nand2 -j 2
```

Answers which stack order to build.  For each cell (its netlist is the reference order) it
writes every order into `OUT/orders/`, characterises them all, asks OpenSTA for every arc's
delay at the grid's middle (input slew 0.1225 ns, load 0.00866 pF) and its largest load, and
on a fixed path (Crell's own `crell_inv` drives the pin and loads the output); ranks the
orders; checks the ranking, the path delays and every library against direct ngspice runs;
releases each library into `OUT/liberty/` or `OUT/rejected/` as `crell char` does; explains
the answer (every device's steady state, the blocks, the rules of "Transistor and pin
reordering" scored on this kit); and writes `OUT/findings.md`, `findings_full.md`,
`findings.json` and plots.  It prints one answer line per cell and corner, and one per cell
for every corner.

- `--state-prob FILE`: lines of `PIN P` (P(PIN = 1)) or `WHEN P`; default: every state
  equally likely (as `cell_leakage_power`).
- `--max-delay-cost P`: the largest change, in %, of any arc's delay on the fixed path that
  an order to build may have (default 0: no arc slower).
- `--min-saving S`: the least saving worth a new layout, in % of the reference's mean
  leakage (default 1).  Orders within 1e-4 of the least leaky one's mean are a tie.

On the family (run F), the order mattered on the mean in few cells: AOI21 and AOI221 in the
standard flavour save 10.4 % and 9.6 % at 25 C by moving the pull-up's single device to the
rail, at +19 to +33 % delay on one arc at the grid's middle; per state the best order saves
up to 92 % (NOR3 hvt at 25 C).
The findings are in `reports/findings.md`; the method and the rest of the family's findings in
`docs/method.md`.

### `crell check`

```sh
crell check samples/sky130/crell_inv__tt_025C_1v80.lib --netlist tests/cases/crell_inv.spice -j 2
```

Judges every entry of any Liberty file against its own direct ngspice runs of the
transistor netlist it was written from (any cell whose `.subckt` ports are the Liberty's
pins): one line per entry (`ok` or `MISS`, the written and the direct value, the error and
the limit), `FIGURE check` lines per entry type and corner, and exit 1 on any miss.  It
shares no code with the benches it checks: its own Liberty reader, Boolean parser, decks (at
most 8 timing instances each, on the kit's FET model files) and waveform reader.  `--points
N` sets the off-grid points per cell (default 7), `--temp` the temperature every library must
state.  Its entries and bounds are in the table of checks below; each check and its tests in
`docs/checks.md`.

### `crell survey`

```sh
crell survey --report out/kit.md
```

Reads every cell of a library's netlist (default: the kit's `sky130_fd_sc_hd.spice`) as `crell
char` would and prints one line per cell, read (function, devices, stages) or refused with its
reason; `--report` writes the counts by stages and by reason (`reports/kit.md`: 437 cells,
297 read, 140 refused; `tests/test_survey.py` holds it to a fresh survey).  Nothing is
simulated.  `--char OUT -j N` also characterises every single-stage cell read, at tt 25 C,
checks it, sets it beside the kit's Liberty and lists the cells that pass in
`OUT/passing.txt` (not run to its end on the whole library: `UNMET.md`).

### `crell block`

```sh
crell block tests/cases/reqgate.v --top reqgate --lib tests/cases/proof_lib/*.lib --netlist tests/cases/crell_{inv,buf,nand2}.spice tests/cases/orders/*.spice --vector zeros=000000000 --vector mixed=req0:100,req1:011,en:1,free:10 --out out/reqgate -j 2
```

Maps a design onto the Liberty files with Yosys and proves the mapping equivalent to the RTL
(sequential cells are refused), then per standby vector sets OpenSTA's `report_power` under
`set_case_analysis` against one ngspice `.op` of the whole block flattened to transistors,
each instance read on its own supply pins; with timing groups it also writes a SPEF from the
kit's wire model and the SDF, and replays the worst path and one through each cell in
ngspice.  A vector is `NAME=BITS` over every primary input bit or `NAME=PORT:BITS,...`.  OUT
gets `mapped.v`, `block.spef`, `block.sdf`, `block.sp`, `block.md`, `block.json`, written
only when the run ends; exit 1 on any miss.  `--leakage-only` is for libraries without timing.

### `crell estimate`

```sh
python -m crell.benches.stack_tables --temp 25 --out out/tables -j 2
crell estimate tests/cases/crell_nand2.spice --tables out/tables --temp 25
```

The table estimator of "Total leakage analysis with gate tunnelling" (Sec. 2): leakage per
input state from per-device tables, with no ngspice run, beside an extended estimate that adds
the kit's junction and GIDL terms.  The first line measures the tables, one file per device
model, channel length and corner (`<model>__l<l>__<corner>.json`; the kit's lengths, and
`--l UM` adds others); a device with no table at its length is refused naming the command
that measures one.  Reported, not pass-marked: `reports/estimate.md`.

### Other entry points

The benchmark (`python -m crell.bench`), the writers of the committed reports (`python -m
crell.reports.findings`, `.proof`, `.estimate`, `.kit_compare`, `.kit_leakage`,
`.histories`), the `max_capacitance` review (`python -m crell.checks.sweep`) and the
project's own cells (`python -m crell.netlist.cases`): `docs/method.md`, "Other commands".

## What a written Liberty holds

One library per cell and corner.  The header (units, thresholds, `voltage_map`, `nom_*`) is
the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, with the corner's `operating_conditions`; per
cell the `pg_pin`s, `area`, the output's `function` derived from the transistors,
`leakage_power` per input state and `cell_leakage_power` (their mean), each input's
`capacitance`, `rise_capacitance` and `fall_capacitance`, the output's `max_transition` and
`max_capacitance`, and `timing` groups (`related_pin`, `timing_sense`, `cell_rise`,
`cell_fall`, `rise_transition`, `fall_transition` over 10 input slews x 8 loads, the load axis
extended past `max_capacitance` where the worst transition at the last load is below
`max_transition`).  From `samples/sky130/crell_nand2__tt_025C_1v80.lib` (leakage in the
header's `1nW`, times in ns, loads in pF), the state with both inputs high and pin A's arc:

```
    leakage_power () {
      value : 5.382;
      when : "A&B";
    }
```

```
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0176711, 0.0208285, 0.0274326, 0.0413567, 0.0711205, 0.135704, 0.276427, 0.583849, 1.25533", \
            "0.0201666, 0.0232738, 0.0298814, 0.043881, 0.0737527, 0.13841, 0.279157, 0.586721, 1.25812", \
            "0.0248292, 0.0279097, 0.0344141, 0.0483944, 0.0783475, 0.143099, 0.283923, 0.591492, 1.26315", \
            "0.0303275, 0.0346994, 0.0426107, 0.056568, 0.0865011, 0.151323, 0.29228, 0.599891, 1.27141", \
            "0.0363595, 0.0422581, 0.0529523, 0.070841, 0.101065, 0.165829, 0.306776, 0.614484, 1.28596", \
            "0.0423046, 0.0501642, 0.0645377, 0.0887592, 0.126653, 0.191526, 0.33234, 0.639894, 1.3115", \
            "0.0475911, 0.0576458, 0.0764506, 0.108837, 0.160154, 0.237134, 0.377389, 0.684707, 1.35633", \
            "0.0511848, 0.0637674, 0.0875452, 0.129608, 0.19827, 0.302547, 0.457028, 0.76342, 1.43448", \
            "0.0506235, 0.0663604, 0.0960619, 0.149189, 0.23841, 0.378401, 0.58473, 0.902223, 1.57164", \
            "0.0411259, 0.0606143, 0.0977841, 0.164219, 0.277185, 0.460479, 0.738529, 1.14193, 1.81346" \
          );
        }
        rise_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.015103, 0.0193396, 0.028597, 0.048837, 0.0930034, 0.189641, 0.400869, 0.862105, 1.87077", \
            "0.015161, 0.019339, 0.0285919, 0.048837, 0.093006, 0.189722, 0.400685, 0.862157, 1.87076", \
            "0.0176664, 0.0209839, 0.0290835, 0.0488284, 0.0930343, 0.189708, 0.400686, 0.862421, 1.86992", \
            "0.0243595, 0.0269726, 0.0333998, 0.0503685, 0.0930286, 0.189697, 0.400755, 0.862123, 1.8706", \
            "0.033095, 0.0371748, 0.044645, 0.0584793, 0.0956483, 0.189724, 0.400652, 0.862109, 1.87077", \
            "0.0453473, 0.0509407, 0.0609609, 0.0778296, 0.109007, 0.192656, 0.40085, 0.862052, 1.86984", \
            "0.0620592, 0.0696243, 0.0834283, 0.106347, 0.142179, 0.212578, 0.40303, 0.862368, 1.87003", \
            "0.086306, 0.0958227, 0.113941, 0.14538, 0.194073, 0.267285, 0.429823, 0.862577, 1.87049", \
            "0.123504, 0.135064, 0.157593, 0.198465, 0.265151, 0.363668, 0.515971, 0.893818, 1.86971", \
            "0.183004, 0.19668, 0.223942, 0.274385, 0.361362, 0.497056, 0.692162, 1.02179, 1.89652" \
          );
        }
        cell_fall ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.022093, 0.0257644, 0.033547, 0.0500986, 0.0857118, 0.163157, 0.33205, 0.701085, 1.50715", \
            "0.0242413, 0.0279463, 0.0358133, 0.0525008, 0.0882433, 0.165783, 0.334729, 0.70379, 1.50985", \
            "0.0285076, 0.0321812, 0.0400641, 0.0568544, 0.092747, 0.170403, 0.339423, 0.708522, 1.51468", \
            "0.0355292, 0.0398914, 0.0480029, 0.064756, 0.100747, 0.178547, 0.347665, 0.716854, 1.52295", \
            "0.0441567, 0.0498981, 0.0605957, 0.0791476, 0.11502, 0.192898, 0.362111, 0.73139, 1.53753", \
            "0.054955, 0.0623857, 0.0763426, 0.10072, 0.140611, 0.21825, 0.38749, 0.756774, 1.56293", \
            "0.0688651, 0.0783383, 0.0962767, 0.127867, 0.179952, 0.263291, 0.432097, 0.801249, 1.60745", \
            "0.0871456, 0.0992203, 0.122031, 0.162456, 0.229827, 0.337023, 0.510898, 0.879352, 1.68524", \
            "0.111564, 0.126887, 0.155883, 0.207295, 0.29347, 0.432382, 0.647424, 1.01688, 1.82167", \
            "0.145169, 0.16442, 0.201061, 0.26625, 0.375806, 0.553359, 0.832823, 1.26011, 2.06134" \
          );
        }
        fall_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0167411, 0.0212724, 0.0311538, 0.0527196, 0.09979, 0.202643, 0.427358, 0.918533, 1.99156", \
            "0.0167112, 0.0212566, 0.0311516, 0.0527194, 0.0997906, 0.202704, 0.427366, 0.918593, 1.99155", \
            "0.0173633, 0.0214991, 0.0311068, 0.0527183, 0.0997932, 0.202659, 0.427368, 0.918529, 1.99208", \
            "0.0215182, 0.0248974, 0.0330316, 0.0529324, 0.0997944, 0.202684, 0.427326, 0.918666, 1.99147", \
            "0.0281772, 0.0325434, 0.0407284, 0.0575226, 0.100331, 0.202725, 0.427327, 0.918877, 1.99167", \
            "0.038027, 0.0434005, 0.05357, 0.0717609, 0.10828, 0.203126, 0.427439, 0.918584, 1.99138", \
            "0.0529268, 0.059569, 0.0721581, 0.094562, 0.132779, 0.214595, 0.427417, 0.918618, 1.99164", \
            "0.0759839, 0.0842516, 0.099763, 0.127452, 0.174736, 0.254282, 0.441271, 0.918648, 1.99163", \
            "0.112031, 0.122399, 0.141888, 0.17615, 0.234777, 0.332085, 0.501014, 0.930578, 1.99203", \
            "0.16965, 0.182519, 0.207022, 0.250217, 0.32273, 0.443523, 0.640252, 1.0148, 1.99641" \
          );
        }
      }
```

A unate pin with several sensitising side states holds, value by value, the largest
over them and over entry histories; a non-unate pin (XOR2's) gets one `positive_unate` and one
`negative_unate` group, each with its side states as `when` and `sdf_cond`.  `area` is the
kit's LEF size for the kit's cells and a device estimate for Crell's own, not a layout area.

## Checks

Each fails CI on a miss.  The source column says where each bound comes from: the statement
of work, or Crell (its reason in `docs/checks.md`).  A figure is the worst over what its run
checked; a row without one has no run that reports it.

| check | bound | source of the bound | figure | run |
|---|---|---|---|---|
| `leakage_power` (each `when`) and `cell_leakage_power` against a direct `.op` per state | 5 % or 1 pA x VDD, and 0.5 % or 1e-17 A x VDD | statement of work; the tight bound Crell's (a femtowatt state doubled or two swapped fail) | spine: worst 0.003 %, the tight gate's worst 0.01 of its limit | S |
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` at 7 off-grid points, the largest over every side state and history | 5 % or 2 ps | statement of work | spine: worst 0.62 of the limit at 25 C, 0.92 at 125 C | S |
| `max_capacitance` (the worst transition there reaches `max_transition`) and `max_transition` (the kit header's) | 5 % or 2 ps | statement of work; the kit's header | spine: at most 1.57 % below `max_transition` | S |
| the leakage, table and limit entries of every order of the family, both corners | as above | as above | 15440 entries at each corner, every one within its bound | I |
| `capacitance`, `rise_capacitance`, `fall_capacitance`: the charge over a full edge at the tables' middle point, over VDD | 5 % or 0.01 fF | Crell: the floor is the transient's `chgtol` over VDD | family sample, 48 pins: worst 1.44 % | 039210a |
| `function` (an `.op` truth table, output within 2 % of VDD), `timing_sense`, `related_pin`, `when` | exact | Liberty's meaning of each | every row passes on the committed samples | 039210a |
| `sdf_cond` beside each timing group's `when` | exact | OpenSTA's SDF `COND` | | |
| `values`: every table value finite, transitions above 0, each row rising with load, each value within x2 of its load neighbours' line | as stated | Crell | | |
| the ranking: each order's leakage against direct runs of the committed orders; the pick against the direct minimum | 0.1 % or 1e-17 A x VDD; the tie, 1e-4 | Crell | a planted netlist swap caught, its pick 8.4 % above the direct minimum | T |
| the fixed path: OpenSTA's path delays against the path in ngspice | 10 % per path | statement of work | 246 path delays: worst 6.06 %, median 1.20 % | G |
| a block's standby leakage: OpenSTA against the block in ngspice | total 10 %; each instance 2 % or 1e-15 W | statement of work; the instance bound Crell's | the proof blocks: every total within 0.005 %, every instance within 0.75 % | 14be070 |
| a block's timed paths replayed in ngspice | 10 % per path | statement of work | every path within 5 % | 14be070 |
| the kit's cells re-derived by Crell's bench against the kit's tables, median error | 25 % plain, 10 % extracted | statement of work | 5.5 % plain, 5.4 % extracted | 1da35c0 |
| the leakage bench's two sides (supply and ground) agree | 1e-3 or 2.2e-16 A per device finger x VDD | Crell: ngspice's roundoff (the statement of work asks for 1e-18 A: `UNMET.md`) | | |
| the timing bench against a tight-step reference, 80 values | 0.5 % or 0.2 ps | Crell | worst 0.25 % | T |
| side-state screening against every side state on the whole grid | 0.5 % | Crell (the bench's accuracy) | 800 screened groups: worst 0.39 % | efc2f0c |
| the check's ngspice CPU over the characterisation's, the benchmark's set | at most 0.5 | Crell's target for the statement of work's check at a fraction of the characterisation | check 117.2 s, characterisation 244.0 s: 0.48 | B |
| OpenSTA's `report_power` per state against the Liberty | 1e-5 | Crell | | |
| Yosys's mapping onto Crell's cells against the RTL | proven equivalent | Crell | | |

Runs S, I, T, G, B and the others: `docs/runs.md`.  The figures of rows with a commit come
from the run of that commit, named with its command and date in `docs/checks.md` or, for the
screen, `docs/method.md`.  The tests hold each gate as `docs/checks.md` says: some just inside
and just past their limits on each side, some on one side only, and the readers against
garbled, cut and missing input.

## Limits

Every part of the statement of work not built or not met is a row of `UNMET.md`, with its
bound, the measured value and its run, and the reason; `.ci/run` prints it.  In short:

- the benchmark's 25 ms of ngspice CPU per NLDM point is not met since entry histories (70.2 ms
  on 2 workers, run C); the family's characterisation took 1:37:31, not 15 minutes on 8
  cores (run F);
- CI runs a sample of the family (7 orders at 25 C) and re-derives 4 of the proof's 10 timing
  libraries, to fit `.ci/run` within 60 minutes on 2 cores (run X: 53:31);
- the leakage bench's two sides agree to 2.2e-16 A per device finger, not to a floor in the
  1e-18 A range (ngspice's roundoff);
- path delays are checked for the reference, the order to build and the best at any cost,
  not every order; the kit's 92 single-stage cells were not all characterised and checked;
  the extracted `cell_fall` median against the kit is 11.0 % (1da35c0);
- not built: one process pool across characterisation and check, the load axis decided
  before the first pass, pin reordering from state probabilities, the second kit
  (ihp-sg13g2).  Crell characterises combinational cells at the tt corner, 1.8 V; sequential
  cells are refused.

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
