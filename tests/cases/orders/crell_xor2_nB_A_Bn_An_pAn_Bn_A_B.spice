* crell_xor2_nB_A_Bn_An_pAn_Bn_A_B: stack order 8 of 8 of crell_xor2, X = !((!A&!B)|(A&B))
* written by crell orders from crell_xor2.spice; networks from the output to the rail:
* PDN: An-A-VGND
* PUN: An-A-VPWR
* PDN: Bn-B-VGND
* PUN: Bn-B-VPWR
* PDN: X-((B-A)|(Bn-An))-VGND
* PUN: X-(An|Bn)-(A|B)-VPWR
.subckt crell_xor2_nB_A_Bn_An_pAn_Bn_A_B A B VGND VNB VPB VPWR X
XMNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPIA An A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB X B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNAN n2 An VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNBN X Bn n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPAN X An p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPBN X Bn p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_xor2_nB_A_Bn_An_pAn_Bn_A_B
