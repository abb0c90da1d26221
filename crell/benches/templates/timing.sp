* Crell timing bench: ${cell} arc ${pin} -> ${output} (${sense}), side inputs ${side}
* input slew ${slew} ns (${slew_lo}-${slew_hi} % x derate ${derate}), load ${load} pF, ${temp} C
${models}
.temp ${temp}
.option reltol=1e-4 gmin=1e-15 method=gear

${subckt}
Xdut ${pins} ${cell}
VVPWR VPWR 0 ${vdd}
VVPB VPB 0 ${vdd}
VVGND VGND 0 0
VVNB VNB 0 0
${sources}
* full-swing linear ramp: its ${slew_lo}-${slew_hi} % time is the table's input slew
VIN_${pin} ${pin} 0 PWL(0 0 ${t1}n 0 ${t2}n ${vdd} ${t3}n ${vdd} ${t4}n 0)
CL ${output} 0 ${load}p

.tran ${tstep}n ${tend}n 0 ${tmax}n

* edge 1: ${pin} rises, ${output} ${dir1}s; edge 2: ${pin} falls, ${output} ${dir2}s
.meas tran delay1 TRIG v(${pin}) VAL=${vin_r} RISE=1 TARG v(${output}) VAL=${vout1} ${DIR1}=1
.meas tran delay2 TRIG v(${pin}) VAL=${vin_f} FALL=1 TARG v(${output}) VAL=${vout2} ${DIR2}=1
.meas tran slew1 TRIG v(${output}) VAL=${s1a} ${DIR1}=1 TARG v(${output}) VAL=${s1b} ${DIR1}=1
.meas tran slew2 TRIG v(${output}) VAL=${s2a} ${DIR2}=1 TARG v(${output}) VAL=${s2b} ${DIR2}=1
* input pin charge over each edge (Miller included) -> pin capacitance
.meas tran q1 INTEG i(VIN_${pin}) FROM=${t1}n TO=${t3}n
.meas tran q2 INTEG i(VIN_${pin}) FROM=${t3}n TO=${tstop}n
* settled before the next edge
.meas tran vend1 FIND v(${output}) AT=${t3}n
.meas tran vend2 FIND v(${output}) AT=${tstop}n

.control
set num_threads=1
run
.endc
.end
