* point ${k} ${edge}: input slew ${slew} ns (ramp ${ramp} ns), load ${load} pF; ${output} ${out_edge}s
destroy all
alter @VIN_${pin}[pulse] = [ ${v0} ${v1} ${t0}n ${ramp}n ${ramp}n 1 2 ]
alter CL ${load}p
echo @edge ${k} ${edge}
tran ${tran}
meas tran delay TRIG v(${pin}) VAL=${vin} ${EDGE}=1 TARG v(${output}) VAL=${vout} ${OUT_EDGE}=1
meas tran slew TRIG v(${output}) VAL=${s1} ${OUT_EDGE}=1 TARG v(${output}) VAL=${s2} ${OUT_EDGE}=1
* input pin charge over the edge's base window (Miller included) -> pin capacitance
meas tran charge INTEG i(VIN_${pin}) FROM=0 TO=${tq}n
* settled at the end
meas tran vend FIND v(${output}) AT=${tend}n
let tlast = time[length(time)-1]
print tlast
echo @done ${k} ${edge}
