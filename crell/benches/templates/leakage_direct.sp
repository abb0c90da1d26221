* Crell direct leakage check: ${cell} in state ${state} at ${temp} C, its own deck, the FULL kit library
${models}
.option gmin=1e-18
.temp ${temp}

${subckt}
Xdut ${pins} ${cell}
VVPWR VPWR 0 ${vdd}
VVPB VPB 0 ${vdd}
VVGND VGND 0 0
VVNB VNB 0 0
${sources}

.control
set num_threads=1
set numdgt=10
* no transient-op fallback: a failed .op must fail, not report a charging transient
${no_optran}
op
print i(VVPWR) i(VVPB) i(VVGND) i(VVNB) v(${output})
.endc
.end
