* Crell steady-state deck (tests/test_steady.py): ONE sky130 nfet and ONE pfet, each terminal
* driven by its own voltage source, biased into one steady state of "Transistor and pin reordering", Fig. 1 (${state}); one .op.
* string.Template: $$models $$temp $$state and the terminal voltages $$gn $$dn $$sn $$bn, $$gp $$dp $$sp $$bp.
${models}
* the default gmin (1e-12) adds ~1.8 pA per junction
.option gmin=1e-18
.temp ${temp}

Xn dn gn sn bn sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
Xp dp gp sp bp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
VGN gn 0 ${gn}
VDN dn 0 ${dn}
VSN sn 0 ${sn}
VBN bn 0 ${bn}
VGP gp 0 ${gp}
VDP dp 0 ${dp}
VSP sp 0 ${sp}
VBP bp 0 ${bp}

.control
set num_threads=1
set numdgt=10
* no transient-op fallback: a failed .op must fail
optran 1 1 1 0 10u 0
op
print v(gn) v(dn) v(sn) v(bn) v(gp) v(dp) v(sp) v(bp)
print @m.xn.msky130_fd_pr__nfet_01v8[vgs] @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[vbs]
print @m.xp.msky130_fd_pr__pfet_01v8[vgs] @m.xp.msky130_fd_pr__pfet_01v8[vds] @m.xp.msky130_fd_pr__pfet_01v8[vbs]
.endc
.end
