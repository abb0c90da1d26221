* state ${state}
${alters}
echo "@state ${state}"
destroy all
op
print i(VVPWR) i(VVPB) i(VVGND) i(VVNB) v(${output}) ${nodes}
