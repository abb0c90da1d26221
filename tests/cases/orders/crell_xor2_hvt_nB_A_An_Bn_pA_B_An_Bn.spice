* crell_xor2_hvt_nB_A_An_Bn_pA_B_An_Bn: stack order 5 of 8 of crell_xor2_hvt, X = !((!A&!B)|(A&B))
* written by crell orders from crell_xor2_hvt.spice; networks from the output to the rail:
* PDN: An-A-VGND
* PUN: An-A-VPWR
* PDN: Bn-B-VGND
* PUN: Bn-B-VPWR
* PDN: X-((B-A)|(An-Bn))-VGND
* PUN: X-(A|B)-(An|Bn)-VPWR
.subckt crell_xor2_hvt_nB_A_An_Bn_pA_B_An_Bn A B VGND VNB VPB VPWR X
XMNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB X B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNAN X An n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNBN n2 Bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMPA X A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB X B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPAN p1 An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPBN p1 Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_xor2_hvt_nB_A_An_Bn_pA_B_An_Bn
