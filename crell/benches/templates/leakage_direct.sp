* Crell direct leakage check: ${cell} at ${temp} C, ${vdd} V, the FULL kit library loaded once,
* then every state the Liberty holds, each its own .op (its own `@state` block)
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
${states}
.endc
.end
