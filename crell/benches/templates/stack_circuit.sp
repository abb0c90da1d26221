* ${circuit}: ${what}
.subckt ${circuit} far rail gon
${devices}
.ends ${circuit}
X${circuit} f_${circuit} r_${circuit} g_${circuit} ${circuit}
VF_${circuit} f_${circuit} 0 ${v_far}
VR_${circuit} r_${circuit} 0 ${v_rail}
VG_${circuit} g_${circuit} 0 ${v_far}
