* crell_oai21_t2: Y = !(A&(B|C)), Fig. 3(b) Type 2: B||C below A
* sky130_fd_pr devices, L = 0.15 um; widths (um): nfet_01v8 0.65, pfet_01v8 1
* ad/as/pd/ps from the width with the diffusion length crell.netlist.parse.DIFF_LEN;
* sa/sb/sd: the kit's CDL stress distances
.subckt crell_oai21_t2 A B C VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMNC n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.265 sb=0.265 sd=0.28
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
XMPC p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.265 sb=0.265 sd=0.28
.ends crell_oai21_t2
