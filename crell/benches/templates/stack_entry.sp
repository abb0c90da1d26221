echo "@entry ${circuit}"
print i(VF_${circuit}) i(VR_${circuit}) i(VG_${circuit}) ${nodes}
${devices}
