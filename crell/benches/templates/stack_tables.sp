* Crell stack tables ("Total leakage analysis with gate tunnelling", Sec. 2, EQ 1): ${model}, l = ${l} um, ${corner}
* ${temp} C, ${vdd} V: off devices alone and in series stacks, ON devices over off stacks; every
* circuit its own sources (far rail, rail, ON gate), one .op for all
${models}
* the default gmin (1e-12) adds ~1.8 pA per junction; leakage must not see it
.option gmin=1e-18
.temp ${temp}

${circuits}

.control
set num_threads=1
set numdgt=10
* no transient-op fallback: a failed .op must fail, not report a charging transient
${no_optran}
op
${entries}
.endc
.end
