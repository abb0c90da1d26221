* bad input: no n-well pin
.subckt no_supply A VGND VNB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends no_supply
