* Direct entry-history deck for tests/test_histories.py, written apart from Crell's timing
* bench: one instance of the cell per run, all in one batch-mode transient; PWL inputs; the
* FULL kit library; .meas in the netlist.  Placeholders are Python str.format fields.
* cell {cell}, input slew {slew_ns} ns, load {load_ff} fF, {runs} runs, measured edges at {t0_ns} ns
{models}
.temp {temp}
.option reltol=1e-4 gmin=1e-15 method=gear
.include {netlist}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{instances}
.tran {step_ns}n {tstop_ns}n 0 {step_ns}n
{measures}
.end
