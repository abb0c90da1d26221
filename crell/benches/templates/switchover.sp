* Crell switch-over bench ("Transistor and pin reordering", Sec. 4.2, Tables 9-10, Fig. 10, Algorithm 2): ${device}, models ${model_set}
* ${temp} C, ${vdd} V: one conducting block (CB, on) over m non-conducting blocks (NCBs, off),
* the NCBs in the ISUB order and the IRG order; every stack its own output source, one .op for all
${models}
* the default gmin (1e-12) adds ~1.8 pA per junction; leakage must not see it
.option gmin=1e-18
.temp ${temp}

${stacks}
VGON gon 0 ${v_on}
VGOFF goff 0 ${v_off}
VRAIL rail 0 ${v_rail}
VBODY body 0 ${v_rail}

.control
set num_threads=1
set numdgt=10
* no transient-op fallback: a failed .op must fail, not report a charging transient
${no_optran}
op
${prints}
.endc
.end
