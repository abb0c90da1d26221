* crell_oai21_hvt_nABC_pABC: stack order 1 of 4 of crell_oai21_hvt, Y = !(A&(B|C)) (reference: the input netlist's own order)
* written by crell orders from crell_oai21_hvt.spice; networks from the output to the rail:
* PDN: Y-A-(B|C)-VGND
* PUN: Y-(A|(B-C))-VPWR
.subckt crell_oai21_hvt_nABC_pABC A B C VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNC n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPC p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_oai21_hvt_nABC_pABC
