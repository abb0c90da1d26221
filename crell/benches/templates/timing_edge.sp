* point ${k} ${edge} (${entry}): input slew ${slew} ns (ramp ${ramp} ns), load ${load} pF; ${output} ${out_edge}s at ${t0} ns
destroy all
delete all
${levels}
alter @VIN_${pin}[pulse] = [ ${pin_pulse} ]
alter CL ${load}p
* stop once the input edge is over and the output is within ${settled} % of VDD of its rail
stop when v(${output}) ${cmp} ${vsettled} when time > ${tin}n
echo @edge ${k} ${edge} ${entry}
tran ${tran}
* every measurement starts at the measured edge (TD): an entry edge before it is not measured
meas tran delay TRIG v(${pin}) VAL=${vin} TD=${t0}n ${EDGE}=1 TARG v(${output}) VAL=${vout} TD=${t0}n ${OUT_EDGE}=1
meas tran slew TRIG v(${output}) VAL=${s1} TD=${t0}n ${OUT_EDGE}=1 TARG v(${output}) VAL=${s2} TD=${t0}n ${OUT_EDGE}=1
* the output's level as the measured edge starts: settled after any entry edge
meas tran vstart FIND v(${output}) AT=${t0}n
let tlast = time[length(time)-1]
let vlast = v(${output})[length(time)-1]
* input pin charge over the measured edge (Miller included) -> pin capacitance
meas tran charge INTEG i(VIN_${pin}) FROM=${t0}n TO=$$&tlast
print tlast
print vlast
echo @done ${k} ${edge} ${entry}
