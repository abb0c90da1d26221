* Crell check: ${cell} at ${temp} C, ${vdd} V (${process}), direct runs written apart from
* Crell's benches.  The kit's FET model files load once; each leakage state is an .op of
* the leakage instance (its supplies and inputs its own), each timing point one transient
* of every timing instance (one per pin, side state, pin edge and history), all of whose
* measured edges start together at t0.
${models}
.temp ${temp}
.option ${options}
${subckt}

* leakage instance
${leak}

* timing instances: ${ninst}
VT_VPOS tvpos 0 ${vdd}
VT_VNEG tvneg 0 0
${timing}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
* a failed .op must fail, never fall back to a transient op
optran 1 1 1 0 10u 0
${blocks}
quit
.endc
.end
