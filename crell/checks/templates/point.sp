echo @point ${k} slew ${slew} load ${load} t0 ${t0} tstop ${tstop}
destroy all
${alters}
tran ${tstep} ${tstop} 0 ${tmax}
wrdata ${data} ${vectors}
echo @end
