* A netlist Crell has never seen: other cell, pin names and widths, no ad/as/pd/ps
* (Crell fills them from the width), devices in M-less X form as the kit writes them.
.subckt other_nor2 IN1 IN2 VGND VNB VPB VPWR OUT
XN1 OUT IN1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN2 OUT IN2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP1 mid IN1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XP2 OUT IN2 mid VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends other_nor2
