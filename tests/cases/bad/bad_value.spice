* bad input: a malformed width
.subckt bad_value A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6.5 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends bad_value
