echo @leak ${state}
${alters}
destroy all
op
print ${currents}
echo @end
