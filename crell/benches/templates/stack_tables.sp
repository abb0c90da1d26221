* Crell stack tables ("Total leakage analysis with gate tunnelling", Sec. 2, EQ 1): ${model}, l = ${l} um, ${corner}
* ${temp} C, ${vdd} V: off devices alone and in series stacks, ON devices over off stacks; every
* circuit its own sources (far rail, rail, ON gate), one .op for all
${models}
* the default gmin (1e-12) adds ~1.8 pA per junction; leakage must not see it.  reltol: at the
* default 1e-3 a node 1 mV from its rail stops short (pfet_01v8_hvt at l = 0.25 um, 125 C: a
* 3-stack's inner node off Kirchhoff by 1.7e-14 A of 5e-14 A; at 1e-4 by 6e-18 A); at 1e-5 the
* same model's .op at 25 C does not converge
.option gmin=1e-18 reltol=1e-4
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
