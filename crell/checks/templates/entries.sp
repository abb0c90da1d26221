* Crell check of the other entries: ${cell} at ${temp} C, ${vdd} V (${process}), its written
* function, input pin capacitances and timing senses against this deck alone (apart from
* Crell's benches and from the check's leakage and timing decks).  The FULL kit model
* library loads once.  First the truth table: the cell alone, inputs its own, output
* unloaded, an .op in every input state; then one transient at the written tables' middle
* point (input slew ${slew} s, load ${load} F) of every instance (pin, side state, edge,
* history), whose pin sources' currents and outputs are written out: the reader integrates
* the charge into each pin over its whole edge.
${models}
.temp ${temp}
.option ${options}
${subckt}

* the truth-table instance
${truth}

* charge instances: ${ninst}
VQ_VPOS qvpos 0 ${vdd}
VQ_VNEG qvneg 0 0
${charge}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
* a failed .op must fail, never fall back to a transient op
optran 1 1 1 0 10u 0
${states}
echo @charge t0 ${t0} tstop ${tstop}
destroy all
option ${tran_options}
save ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
wrdata ${data} ${vectors}
echo @end
quit
.endc
.end
