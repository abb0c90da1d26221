* bad input: a device the kit does not have
.subckt unknown_device A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_99v9 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends unknown_device
