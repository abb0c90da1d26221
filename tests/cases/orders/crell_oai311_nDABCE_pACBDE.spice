* crell_oai311_nDABCE_pACBDE: stack order 8 of 36 of crell_oai311, Y = !(D&E&(A|B|C))
* written by crell orders from crell_oai311.spice; networks from the output to the rail:
* PDN: Y-D-(A|B|C)-E-VGND
* PUN: Y-((A-C-B)|D|E)-VPWR
.subckt crell_oai311_nDABCE_pACBDE A B C D E VGND VNB VPB VPWR Y
XMND Y D n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNE n2 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNA n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 sa=0.265 sb=0.265 sd=0.28
XMNC n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPC p1 C p2 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPE Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_oai311_nDABCE_pACBDE
