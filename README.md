# Crell

Crell measures, in ngspice on the sky130 kit, how a CMOS cell's leakage depends on its input
state and on the order of the transistors in its stacks, and writes it into Liberty — one
`leakage_power` group with a `when` string per input state, beside NLDM delay and slew
tables — then proves every number against direct SPICE runs, OpenSTA and Yosys.

## The two commands

```sh
python3 -m pip install -e '.[test]' && crell char tests/cases/crell_*.spice --temp 25 --temp 125 --out out/sky130 -j "$(nproc)"
python3 -m pytest -s -ra tests
```

The first installs Crell and characterises the five bundled spine cells at 25 and 125 C into
`out/sky130/<cell>__tt_025C_1v80.lib` and `..._tt_125C_1v80.lib` (about 8 minutes on 2 cores; `.ci/run` takes about 20).
The second runs every check; `.ci/run` runs it with an empty ngspice cache and prints `UNMET.md`.
The figures (worst leakage error, worst delay error, kit median error) print as `FIGURE` lines.

The machine must have `ngspice`, `sta` (OpenSTA), `yosys` on PATH and the sky130A kit under
`$PDK_ROOT` (a test that cannot find the kit fails with `nokit`).

## What comes out

- `DIR/<cell>__<corner>.lib`: one Liberty library per cell and corner. Header (units,
  thresholds, `voltage_map`, `nom_*`) from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`,
  with the corner's `operating_conditions`; per cell `pg_pin`s (VPWR, VGND, VPB, VNB with the
  kit's `pg_type`s), the output's `function` derived from the transistor network,
  `related_power_pin`/`related_ground_pin`, `leakage_power` per input state, `cell_leakage_power`
  (the mean), input `capacitance` (`rise_`/`fall_capacitance`), and a `timing` group per input
  (`related_pin`, `timing_sense`, `cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition` over 10 input slews x 8 loads).  `area` is an active-area estimate from
  the devices (W x (L + 2 diffusion lengths)), not a layout area.
- `samples/sky130/`: the spine cells' Liberty at 25 and 125 C, regenerated and compared in CI.

## The flow, one folder a step

| step | where |
|---|---|
| netlist reading (file:line errors), spine cells' generator | `crell/netlist/parse.py`, `crell/netlist/cases.py` |
| function from the pull-down / pull-up networks | `crell/netlist/topology.py` |
| input states and `when` strings | `crell/states/states.py` |
| kit discovery, trimmed model library | `crell/kit.py` |
| benches: deck templates and measurement | `crell/benches/templates/*.sp`, `crell/benches/{leakage,timing,ngspice}.py` |
| Liberty header, writing, reading | `crell/liberty/{header,write,read}.py` |
| OpenSTA drivers (Tcl) | `crell/sta/*.tcl`, `crell/sta/driver.py` |
| Yosys drivers (Tcl) | `crell/yosys/*.tcl`, `crell/yosys/driver.py` |
| independent checks | `crell/checks/{leakage,timing}.py`, `crell/reports/kit_compare.py` |

Decks run on a process pool (`-j N`), one run folder and one ngspice thread each, cached
by a hash of the deck text and model files under `$CRELL_CACHE` (default `~/.cache/crell`),
outside the repo.  A trimmed model file (the tt parameters and only the device subcircuits
used) is written there at run time: it loads in ~0.07 s where the full library takes ~4 s, and
the tests prove it gives the full library's numbers.

## Checks (each fails CI on a miss)

- leakage: every `leakage_power` against a direct `.op` of that state in its own deck with the
  FULL kit library: 5 % or 1 pA, whichever is larger; OpenSTA `report_power -instances` with
  `set_case_analysis` on every input equals the Liberty per state; a planted swap of two `when`
  strings is caught on exactly that cell and those states.
- delay and slew: OpenSTA `report_dcalc` at off-grid points against direct transient runs
  (FULL library): 5 % or 2 ps; a table scaled by 1.1 is caught.
- kit tables: the kit's `sky130_fd_sc_hd__inv_1` and `__nand2_1` netlists through Crell's timing
  bench at the kit's index points, against the kit's shipped tables: median error at most 25 %.
- Yosys: a 4-bit ripple adder (`tests/cases/adder4.v`) mapped with `abc -liberty` holds only
  Crell cells and is proven equivalent to the RTL (`miter -equiv`, `sat -prove`); broken
  netlists are not.
- functions: the two OAI21 stack orders (paper 000, Fig. 3 (a)/(b)) give the identical string.

## Dependencies

- `liberty-parser` (PyPI): reads the kit's Liberty header and Crell's own Liberty, and
  formats the Liberty groups Crell writes.  Chosen as the field's Liberty library on PyPI.
- `numpy`: NLDM tables.
- `pytest`: the tests.
- Tools used where they lie: ngspice 45, OpenSTA (`sta`), Yosys; the sky130A kit in `$PDK_ROOT`.
