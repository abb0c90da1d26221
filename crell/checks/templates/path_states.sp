* Crell check: ${cell}'s output level in every input state at ${temp} C, ${vdd} V (${process}),
* the cell alone (.op), before its path decks: only the instances whose output switches are
* then built.  The kit's FET model files load once.
${models}
.temp ${temp}
.option ${options}
${subckts}

VP_VPOS pvpos 0 ${vdd}
VP_VNEG pvneg 0 0

${state_cell}

.control
set num_threads=1
set numdgt=12
* a failed .op must fail, never fall back to a transient op
optran 1 1 1 0 10u 0
${states}
quit
.endc
.end
