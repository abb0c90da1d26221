* Crell block check: ${top} at ${temp} C, ${vdd} V (${process}): the mapped block flattened to
* transistors, every instance its cell's .subckt; one .op per standby vector.  Each instance's
* pg pins reach the rails through 0 V sources of its own (VS<k>_<pin>), so its leakage is read
* on its own; each primary input is a source of its own (VI<k>).  Written apart from Crell's
* benches; the FULL kit model library loads once.
${models}
.temp ${temp}
.option ${options}
${subckts}

VDD vdd 0 ${vdd}
* instances: ${ninst}
${instances}

* sense sources: ground pins to 0, power pins from vdd
${senses}

* primary inputs (set per vector below) and constant nets
${inputs}

.control
set num_threads=1
set numdgt=12
* a failed .op must fail, never fall back to a transient op
optran 1 1 1 0 10u 0
${vectors}
quit
.endc
.end
