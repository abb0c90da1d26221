* Crell check, a second measure of pin capacitance beside the pin charge (compared on one
* cell, not a gate): ${cell} pin ${pin} (${side}) at ${temp} C, ${vdd} V (${process}).
* Small-signal: at each of ${nbias} DC levels of the pin, the other inputs at their side
* state, an AC run at ${freq} Hz; the pin's capacitance there is the imaginary part of its
* source's current over 2 pi f (the output, loaded with ${load} F, follows at that frequency).
${models}
.temp ${temp}
.option ${options}
${subckt}

VS_VPOS svpos 0 ${vdd}
VS_VNEG svneg 0 0
${inst}

.control
set num_threads=1
set numdgt=12
* a failed .op must fail, never fall back to a transient op
optran 1 1 1 0 10u 0
${biases}
quit
.endc
.end
