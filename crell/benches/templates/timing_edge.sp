* point ${k} ${edge}: input slew ${slew} ns (ramp ${ramp} ns), load ${load} pF; ${output} ${out_edge}s
destroy all
delete all
${levels}
alter @VIN_${pin}[pulse] = [ ${v0} ${v1} ${t0}n ${ramp}n ${ramp}n 1 2 ]
alter CL ${load}p
* stop once the input edge is over and the output is within ${settled} % of VDD of its rail
stop when v(${output}) ${cmp} ${vsettled} when time > ${tin}n
echo @edge ${k} ${edge}
tran ${tran}
meas tran delay TRIG v(${pin}) VAL=${vin} ${EDGE}=1 TARG v(${output}) VAL=${vout} ${OUT_EDGE}=1
meas tran slew TRIG v(${output}) VAL=${s1} ${OUT_EDGE}=1 TARG v(${output}) VAL=${s2} ${OUT_EDGE}=1
let tlast = time[length(time)-1]
let vlast = v(${output})[length(time)-1]
* input pin charge from the start to the stop (Miller included) -> pin capacitance
meas tran charge INTEG i(VIN_${pin}) FROM=0 TO=$$&tlast
print tlast
print vlast
echo @done ${k} ${edge}
