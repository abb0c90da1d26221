* crell_xor2_hvt: X = A^B, complex gate with inverted inputs: PDN (A-B)|(An-Bn), PUN (A|B)-(An|Bn); mixed-threshold: pfet_01v8_hvt in every pull-up
* sky130_fd_pr devices, L = 0.15 um; widths (um): nfet_01v8 0.42, nfet_01v8 0.65, pfet_01v8_hvt 0.65, pfet_01v8_hvt 1
* ad/as/pd/ps from the width with the diffusion length crell.netlist.parse.DIFF_LEN;
* sa/sb/sd: the kit's CDL stress distances
.subckt crell_xor2_hvt A B VGND VNB VPB VPWR X
XMNIA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.265 sb=0.265 sd=0.28
XMPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNA X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNAN X An n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNBN n2 Bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMPA X A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB X B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPAN p1 An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPBN p1 Bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_xor2_hvt
