* Crell leakage bench: ${cell} at ${temp} C, ${vdd} V, every input state by .op
* leakage = VDD x the current leaving through VGND and VNB (what VPWR and VPB deliver; body current is real leakage)
${models}
* the default gmin (1e-12) adds ~1.8 pA per junction; leakage must not see it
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
