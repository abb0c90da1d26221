* Crell timing bench: ${cell} ${what}, ${temp} C
* ${npoints} (input slew, load) points in one ngspice process.  Every measured edge is its
* own transient from its own operating point, so every internal node starts settled; an
* entry history first enters the edge's start state by one input's edge, so a node left
* floating there holds the charge that edge left on it.
${models}
.temp ${temp}
.option ${options}

${subckt}
Xdut ${pins} ${cell}
VVPWR VPWR 0 ${vdd}
VVPB VPB 0 ${vdd}
VVGND VGND 0 0
VVNB VNB 0 0
* every input: a full-swing linear ramp whose levels, start and ramp time each edge alters
${sources}
CL ${output} 0 1f

.control
set num_threads=1
set numdgt=10
* a failed operating point is an error here, never ngspice's transient-op fallback
${no_optran}
${edges}
rusage all
quit
.endc
.end
