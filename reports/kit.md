# The kit's library as `crell char` reads it: `crell survey`

Run: `crell survey --report reports/kit.md`; Crell c5a968c; 2026-12-18 (UTC).  Read only: nothing is simulated.

`sky130_fd_sc_hd.spice`: 437 cells, 297 read, 140 refused.

## Read, by number of stages

| stages | cells | example |
|---:|---:|---|
| 1 | 92 | `sky130_fd_sc_hd__a21oi_1`: `!(B1|(A1&A2))` |
| 2 | 138 | `sky130_fd_sc_hd__a2bb2oi_1`: `!(!(A1_N|A2_N)|(B1&B2))` |
| 3 | 44 | `sky130_fd_sc_hd__a2bb2o_1`: `!(A1_N|A2_N)|(B1&B2)` |
| 4 | 22 | `sky130_fd_sc_hd__and4bb_1`: `!A_N&!B_N&C&D` |
| 6 | 1 | `sky130_fd_sc_hd__dlymetal6s6s_1`: `A` |

## Refused, by reason

| reason | cells | example |
|---|---:|---|
| CELL has 2 outputs (Q Q_N); one is supported | 28 | `sky130_fd_sc_hd__dfbbn_1` |
| feedback loop through NODE; sequential cells are not supported | 27 | `sky130_fd_sc_hd__dfstp_1` |
| stage with nodes [nodes] drives 2 gate/output nodes; only static CMOS stages with one output are supported | 20 | `sky130_fd_sc_hd__dfrtn_1` |
| pull-up and pull-down of Z are not complementary: neither conducts at A TE_B=01 | 9 | `sky130_fd_sc_hd__ebufn_1` |
| .subckt CELL lacks supply pin(s) VNB | 8 | `sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1` |
| CELL has 2 outputs (COUT SUM); one is supported | 8 | `sky130_fd_sc_hd__fa_1` |
| .subckt CELL has no transistors | 6 | `sky130_fd_sc_hd__fill_1` |
| CELL has 0 outputs (); one is supported | 6 | `sky130_fd_sc_hd__decap_3` |
| CELL has 2 outputs (KAPWR X); one is supported | 6 | `sky130_fd_sc_hd__lpflow_clkbufkapwr_1` |
| CELL has 2 outputs (KAPWR Y); one is supported | 5 | `sky130_fd_sc_hd__lpflow_clkinvkapwr_1` |
| CELL has no inputs | 5 | `sky130_fd_sc_hd__lpflow_decapkapwr_3` |
| pull-up and pull-down of Z are not complementary: neither conducts at A TE=00 | 4 | `sky130_fd_sc_hd__einvp_1` |
| stage with nodes [nodes] drives 0 gate/output nodes; only static CMOS stages with one output are supported | 2 | `sky130_fd_sc_hd__dlymetal6s2s_1` |
| .subckt CELL lacks supply pin(s) VPB VNB | 1 | `sky130_fd_sc_hd__tapvpwrvgnd_1` |
| CELL has 2 outputs (COUT_N SUM); one is supported | 1 | `sky130_fd_sc_hd__fahcon_1` |
| CELL has 2 outputs (LOWLVPWR X); one is supported | 1 | `sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4` |
| transistor XD0 needs d g s b and a model, got VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 | 1 | `sky130_fd_sc_hd__diode_2` |
| transistor XR0 needs d g s b and a model, got VGND LO sky130_fd_pr__res_generic_po | 1 | `sky130_fd_sc_hd__conb_1` |
| transistor Xsky130_fd_sc_hd__nand2_2_1 needs d g s b and a model, got LO LO VGND VNB VPB VPWR sky130_fd_sc_hd__nor2_2_1/B sky130_fd_sc_hd__nand2_2 | 1 | `sky130_fd_sc_hd__macro_sparecell` |
