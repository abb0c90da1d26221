echo @state ${state}
${alters}
destroy all
op
print v(${output})
echo @end
