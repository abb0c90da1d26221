* bad input: pull-up is not the complement of the pull-down (both NAND-like stacks)
.subckt not_complementary A B VGND VNB VPB VPWR Y
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends not_complementary
