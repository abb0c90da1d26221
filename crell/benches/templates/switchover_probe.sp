* Crell switch-over probe: the BSIM4 model card ngspice binds to one ${device} (w=${w} l=${l}), ${temp} C
${models}
.option gmin=1e-18
.temp ${temp}

X1 d g s b ${device} ${geometry}
VD d 0 0
VG g 0 0
VS s 0 0
VB b 0 0

.control
set num_threads=1
${no_optran}
op
echo "@showmod"
showmod m.x1.m${device}
.endc
.end
