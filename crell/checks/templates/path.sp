* Crell check: the delay cost's path through ${cell} at ${temp} C, ${vdd} V (${process}),
* direct runs written apart from Crell's benches and OpenSTA.  The kit's FET model files load
* once.  One transient of every path instance: port in -> ${inverter} (the driver) -> the pin
* -> the cell's output -> ${inverter} (the next stage) -> port out with the load; one instance
* per (pin, side state, edge, history) whose output switches (the states deck's .op levels),
* every measured edge starting together at t0.
${models}
.temp ${temp}
.option ${options}
${subckts}

VP_VPOS pvpos 0 ${vdd}
VP_VNEG pvneg 0 0

* path instances: ${ninst}
${paths}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
* a failed .op must fail, never fall back to a transient op
optran 1 1 1 0 10u 0
echo @point 0 slew ${slew} load ${load} t0 ${t0} tstop ${tstop}
destroy all
* only the vectors read are kept: with every node kept, one deck of the family at 125 C grew to 4 GB
save ${vectors}
tran ${tstep} ${tstop} 0 ${tmax}
wrdata ${data} ${vectors}
echo @end
quit
.endc
.end
