# Checks

Each check fails CI on a miss.  What each check runs, what it shares with the code it checks,
its bound, and the tests that hold it just inside and just past its limit and against
garbled input.  The figures below are run S's (`docs/runs.md`) unless named.  The README's
table of checks sums them up.

## `crell check`: every leakage, delay, slew and limit entry against its own direct runs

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
- its own decks (`crell/checks/templates/*.sp`), per cell and corner, of at most 8 timing
  instances each (a pin's instances cut into near-equal parts: `MOST_INSTANCES` in
  `crell/checks/direct.py`; the spine's check at the stated points took 137.8 s of ngspice CPU
  in decks of at most 12, 124.1 s in decks of 8 and 131.7 s in decks of 6, the same Liberty,
  2 workers, the code committed as ba47869, 2026-12-20), the kit's FET model files loaded once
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

Before those, every value of every table (`values` rows, `sanity_rows` in
`crell/checks/check.py`), not only the check's points: each a finite number, transitions
above 0, each row rising with load (falling by at most 1e-5 relative, the six digits written),
each value within x2 of the line its two load neighbours give where that line is above 0; a
miss names the cell, pin, sense, table and index, and a missing table is a miss.
`tests/test_check_sanity.py` (no ngspice): every committed table sane; a NaN, a negative
transition and a value x10 in a cell no check point samples each caught and named by index; a
fall with load and a value against its neighbours each just inside and just past; a
transition just above 0 and at it.

The other entries (`crell/checks/entries.py`; deck `templates/entries.sp` with
`truth_state.sp`, per cell and corner, in decks of at most 8 charge instances as the timing
decks, the truth table in the first; read there; nothing from the benches or the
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
  all 216 in the committed samples (the code committed as d224013, 2026-12-18; the bench's
  integral ends earlier; the cause of the difference is not measured apart).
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
point; the code committed as bfc0304, 2026-12-18, cores 6-7). The family sample's 14 libraries
at one point (`crell check --points 1`, as CI): 1564 of 1564 entries within their bounds, the
52 `related_pin` rows' tables at worst 0.56 x the bound from the named pin's runs (10.2 min
wall on 2 cores, decks partly cached; bfc0304, 2026-12-18).

A second method beside the charge, on crell_nand2 (`python -m crell.checks.entries
samples/sky130/crell_nand2__tt_025C_1v80.lib --netlist tests/cases/crell_nand2.spice`, deck
`templates/pin_ac.sp`: a small-signal AC run at 1 kHz at 181 DC levels of the pin, 0 to VDD,
the other inputs at the side state, the output loaded with the middle load; the capacitance
is the imaginary part of the pin current over 2 pi f; 039210a plus the uncommitted working
tree of this change, 2026-12-18, one core, `taskset -c 1`):

| pin (side) | written rise / fall | charge, settled start: rise / fall | largest over histories | small-signal at 0 V / at VDD | small-signal over the swing | code |
|---|---|---|---|---|---|---|
| A (B=1) | 2.1587 / 2.1590 fF | 2.1737 / 2.1737 fF | 2.1737 / 2.1737 fF | 1.9361 / 1.7020 fF | 2.1739 fF | 039210a + tree |
| B (A=1) | 2.1402 / 2.0916 fF | 2.1470 / 2.1147 fF | 2.1470 / 2.1147 fF | 1.9136 / 1.7019 fF | 2.1429 fF | 039210a + tree |

The small-signal capacitance integrated over the swing (the same run, 039210a plus the
working tree, 2026-12-18; the charge of an infinitely slow edge
between the same two settled states) agrees with the transient's settled-start charge within
0.01 % (A) and 0.19 % (B): the charge between two settled states does not depend on the edge.
At either rail alone it is 11-22 % below (its peak, 3.9 fF at 0.92 V, is the output's Miller
charge while it switches): a small-signal value at a rail is not what Liberty means and would
miss the 5 % bound. `tests/test_check_entries.py` holds A's agreement within 0.5 % and both
rails over 5 % below.

The check on the committed samples (the same commit, 039210a, tree, date and core; `capacitance`,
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
pass; on a capacitance of a tenth of a femtofarad the 0.01 fF floor x 1.01 fails and x 0.99 passes; an output 1.01 x 2 % of VDD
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
truncation-error control pass over fF nodes), `trtol=1`, and a step cap of a 50th of the
input ramp, 20 ps at least (`ACCURACY` in `crell/checks/direct.py`: without a cap the step on a
slow edge depended on what else was in the deck; with it every value of
`tests/cases/check_today.json` stays within 0.1 % in decks of 12 and of 8,
`tests/test_check_models.py`).  `tests/test_check.py` holds it against a fixed step of
0.1973 ps (or a 2000th of the ramp, if larger) at `reltol=1e-5`: INV and NAND2, every history,
at a fast light, a slow light and a middle point, 96 values, within 0.5 % or 0.2 ps; in run S,
before the step cap, the worst was 0.65 of that bound.  While these settings were chosen, a
step cap of a tenth of the input ramp at the default `chgtol` missed the tight-step reference
at a slow, light point (NAND2's A at the grid's slowest slew and lightest load); the figures of
that choice came from a script not committed and are left out.

Tested without ngspice (`tests/test_check_gates.py`): the delay and slew gate and both
leakage gates just past (x 1.01 of the limit) and just inside (x 0.99), above and below, where
the relative term governs and where the floor does; `max_capacitance` likewise, below the
limit failing only where the value is not the grid's edge; `max_transition` just inside and
just past the header's, each side, relative term and floor; each alone and as one planted
entry among many (each (pin, table, point) of a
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
  point, the code committed as f3b2a20, 2026-12-18) and `max_capacitance`: every entry within its bound,
  OAI311's D and AOI221's E against all 7 and 9 side states x 6 histories;
- planted in copies of a written library, each caught on exactly its entry (run S): NAND2's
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
  `tests/test_check.py`; the code committed as b4a5959, 2026-12-18);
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
sample at 25 C, 26 cells; run Y): the worst transition over the grid was at a picked slew in
every cell, shortfall 0.000 % (the worst at 1.5 ns, the last slew, in all 26; 1.041-1.496 ns,
within `max_transition` in every cell).

## The fixed path: OpenSTA's path delays against the path in ngspice

The delay budget is judged on OpenSTA's path delays (`crell/sta/path.tcl`: a virtual clock,
`report_checks` through the cell's pin and output with the arc's edges; the cell's other
inputs on ports of their own with their arcs to the output disabled, so their slew does not
set the next stage's).  `crell reorder` checks them for the reference, the order to build and
the best at any cost of every cell and corner against `crell/checks/path.py`: its own deck
of the same path (`crell/checks/templates/path.sp`: two `crell_inv` and the cell from their
transistor netlists, the kit's FET model files as `crell check` picks them, the input ramp by
the kit header's thresholds and
derate), every side state that sensitises the pin (found by an `.op` of the cell in every
state, a deck of its own, `templates/path_states.sp`) and every history (settled, and
entered by each input), each arc's largest, in decks of at most 16 path instances
(`MOST_PATHS` in `crell/checks/path.py`; their levels from the states deck alone) that `crell
reorder` runs in its pool.  Before, on the FULL kit library: one deck of all 960 of AOI221's
instances grew past 4 GB in the README's first command and was killed; a deck of 64 took 0.9
GB and 49 s, 4 decks for that order at 125 C (f5d24d4, 2026-12-18).  OpenSTA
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
rising: 0.0811 ns against the negative arc's own 0.0703 ns, the committed sample at 25 C;
the code committed as 7f74454, 2026-12-18).

## `crell block`: the proof

The method (the mapping, the flat deck, the wire model, the replays): `docs/method.md`.

The proof (`reports/proof.md`, `python -m crell.reports.proof --findings
reports/findings.json --out out/proof -j 2 --report reports/proof.md`, its run named there:
Crell 14be070, 2026-12-20, 2 workers):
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
cell_rise x 1.2 (caught on its paths).  `tests/test_block_gates.py`, on hand-made inputs: the
total gate (10 %, no floor), the instance gate (2 % or 1e-15 W) and the level gate (2 % of VDD)
each just inside and just past, one vector or one instance past among others, the worst
picks in either order, non-numbers refused; and the readers (OpenSTA's `report_power`,
ngspice's vectors, Yosys's netlist, `--vector`, the SDC, the SPEF) against garbled, cut and
missing input.

## Other checks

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

  | kind | timing median (gate) | signed | cell_rise | cell_fall | rise_transition | fall_transition | pin capacitance | code |
  |---|---|---|---|---|---|---|---|---|
  | plain (CDL) | 5.5 % (25 %) | +0.7 % | 6.0 % (-5.6) | 8.4 % (+6.5) | 4.6 % (-2.7) | 4.1 % (+2.8) | 13.7 % (-13.7) | 1da35c0 |
  | extracted | 5.4 % (10 %) | +4.1 % | 4.1 % (-2.5) | 11.0 % (+11.0) | 3.6 % (+2.3) | 6.4 % (+6.4) | 7.8 % (+7.8) | 1da35c0 |

  (median |error|, signed median in brackets; 1da35c0).  Both gates pass; the extracted `cell_fall`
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
  flavours.  `crell check` judges the written `function` by an `.op` truth table of the cell
  in every input state ("The other entries" above), beside the leakage bench's own
  output-level test.
- the family, in CI (`tests/test_family.py`): one order other than the reference per
  function, the flavours in turn (7 cells; 14, one per function and flavour, until the check
  judged every entry), at 25 C by fresh runs, entry histories included, under every check
  above (the reference orders and 125 C are out of CI since entry histories, a row in
  `UNMET.md`; the spine runs both corners).  `crell check` at 1 point per cell on the 14 (run S):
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
  orders' netlists, the committed report regenerated: "`crell reorder`, checked in CI" below.
- `UNMET.md` (`tests/test_unmet.py`): every row has its part or figure, bound and source,
  measured value with its run (or "not built") and reason; no test is skipped or expected to
  fail.
- The gates of the benches, the reorder explanation, the state probabilities and the test
  comparisons listed here, each just inside and just past its limit
  (`tests/test_gate_limits.py`, no ngspice):
  the leakage bench's two sides and full output level, the device bench against the leakage
  bench (`SAME_OP`), Kirchhoff at every stack node, the timing bench's start level (`vstart`),
  the screen's floor, the history level tests, the mechanism split, the state probabilities'
  sum, the kit-table median, OpenSTA's `report_power` against the Liberty, the bench's and the
  check's integration against their fixed-step references and the entry histories' 5 % or
  2 ps: each at its limit x (1 -+ 1e-6), above and below where the gate has both sides, its
  relative term and its floor where it has both, one item
  planted just past among many, and its input removed or not a number.  `crell check`'s own
  gates are in `tests/test_check_gates.py`.
- The worst, least and greatest values listed here, on unequal inputs given in both orders
  (`tests/test_extremes.py`; the pin capacitance over timing groups and side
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


## `crell reorder`, checked in CI

`tests/test_reorder.py`, `crell/checks/reorder.py`: `crell reorder` on a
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
  arc's delay doubled and a delay cost's sign flipped each fail exactly there; the mean,
  delay, delay-cost and saving gates at 0.99 and 1.01 of their limits above and below (the
  mean and delay gates where the relative term governs and where the floor does), and the
  pick at 0.99 and 1.01 of the tie (`tests/test_reorder.py`);
- a second run with nothing changed reads no deck and gives the same findings;
- `reports/findings.md` is regenerated from `reports/findings.json` alone and must equal
  it byte for byte; the two hold at most 40 kB and 100 kB and name their run (command,
  commit, date, cores), and a findings.json without that header, or with a garbled one
  (eight plants), fails the regeneration with a one-line error naming it; the sample's
  entries in `reports/findings.json`, and its rows of the summary, must equal the fresh ones
  (names exactly, numbers to 1e-4); the fresh run's own `findings.md` is the one a cut of its
  findings.json regenerates.


## Why an order leaks less, checked in CI

`tests/test_steady.py`, `test_rules.py`, `test_why.py`, `test_switchover.py`, and the sample
of `test_reorder.py`, by fresh runs (the method: `docs/method.md`):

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
