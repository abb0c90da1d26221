* crell_oai311_hvt_nABCDE_pBCADE: stack order 28 of 36 of crell_oai311_hvt, Y = !(D&E&(A|B|C))
* written by crell orders from crell_oai311_hvt.spice; networks from the output to the rail:
* PDN: Y-(A|B|C)-D-E-VGND
* PUN: Y-((B-C-A)|D|E)-VPWR
.subckt crell_oai311_hvt_nABCDE_pBCADE A B C D E VGND VNB VPB VPWR Y
XMND n1 D n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNE n2 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 sa=0.265 sb=0.265 sd=0.28
XMNC Y C n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPA p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPC p1 C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPE Y E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_oai311_hvt_nABCDE_pBCADE
