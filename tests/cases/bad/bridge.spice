* a bridge pull-down (C across the middle), not series-parallel: Crell cannot reorder it
.subckt bridge A B C D E VGND VNB VPB VPWR Y
XMNA Y A a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC a C b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND a D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE b E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPE Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends bridge
