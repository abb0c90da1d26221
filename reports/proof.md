# The block proof: OpenSTA's standby leakage from Crell's Liberty against the whole block in ngspice

Run: `python -m crell.reports.proof --findings reports/findings.json --out out/proof -j 2 --report reports/proof.md` (Crell 14be070, 2026-12-20T05:26:00Z, 2 workers (-j 2), 6 CPUs available).

Each function's least-leaky order (standard flavour, `best_any` in `reports/findings.json`, `crell reorder`'s run) and the spine's inv, buf and nand2, characterised for leakage alone (per-state leakage, no timing groups: ABC maps by area), mapped by Yosys and proven equivalent. Per vector, OpenSTA's `report_power` under `set_case_analysis` on every primary input against one ngspice `.op` of the block flattened to transistors, each instance read on its own supply pins. Gates: each vector's total within 10 % (statement of work), each instance within 2 % or 1e-15 W, every net within 2 % of VDD of a rail.

## tt_025C_1v80

Least-leaky orders: `crell_aoi21_nABC_pBCA`, `crell_aoi221_nABCDE_pABCDE`, `crell_nand3_nABC`, `crell_nor3_pABC`, `crell_oai21_nABC_pABC`, `crell_oai311_nDEABC_pABCDE`, `crell_xor2_nA_B_An_Bn_pA_B_An_Bn`.

`addcmp` (addcmp.v): crell_aoi21_nABC_pBCA x 10, crell_aoi221_nABCDE_pABCDE x 1, crell_inv x 16, crell_nand2 x 20, crell_nand3_nABC x 2, crell_nor3_pABC x 5, crell_oai21_nABC_pABC x 4, crell_xor2_nA_B_An_Bn_pA_B_An_Bn x 9.

| vector | bits | OpenSTA (W) | ngspice (W) | total error | worst instance | its error | instances missed | worst net from its rail |
|---|---|---|---|---|---|---|---|---|
| zeros | 00000000000000 | 1.231e-07 | 1.231e-07 | +0.0001% | crell_nand2 A=1 B=0 (inputs 0.00868 mV from their rails) | -0.024% | 0 of 67 | 0.0168 mV |
| ones | 11111111111111 | 1.503e-07 | 1.503e-07 | +0.0000% | crell_nand2 A=1 B=0 (inputs 0.00868 mV from their rails) | -0.024% | 0 of 67 | 0.0168 mV |
| mixed | 10110100101101 | 1.047e-07 | 1.047e-07 | +0.0001% | crell_nand2 A=1 B=0 (inputs 0.00868 mV from their rails) | -0.024% | 0 of 67 | 0.00868 mV |

`reqgate` (reqgate.v): crell_oai311_nDEABC_pABCDE x 2.

| vector | bits | OpenSTA (W) | ngspice (W) | total error | worst instance | its error | instances missed | worst net from its rail |
|---|---|---|---|---|---|---|---|---|
| zeros | 000000000 | 1.5e-14 | 1.5e-14 | +0.0001% | crell_oai311_nDEABC_pABCDE A=0 B=0 C=0 D=0 E=0 (inputs 0 mV from their rails) | +0.000% | 0 of 2 | 6e-09 mV |
| ones | 111111111 | 1.083e-08 | 1.083e-08 | +0.0000% | crell_oai311_nDEABC_pABCDE A=1 B=1 C=1 D=1 E=1 (inputs 0 mV from their rails) | +0.000% | 0 of 2 | 0.0105 mV |
| mixed | 100011110 | 5.442e-09 | 5.442e-09 | +0.0000% | crell_oai311_nDEABC_pABCDE A=0 B=1 C=1 D=1 E=1 (inputs 0 mV from their rails) | +0.000% | 0 of 2 | 0.0119 mV |

Every least-leaky order is used by a block.

## tt_125C_1v80

Least-leaky orders: `crell_aoi21_nABC_pBCA`, `crell_aoi221_nABCDE_pABCDE`, `crell_nand3_nABC`, `crell_nor3_pABC`, `crell_oai21_nABC_pABC`, `crell_oai311_nDEABC_pABCDE`, `crell_xor2_nA_B_An_Bn_pA_B_An_Bn`.

`addcmp` (addcmp.v): crell_aoi21_nABC_pBCA x 10, crell_aoi221_nABCDE_pABCDE x 1, crell_inv x 16, crell_nand2 x 20, crell_nand3_nABC x 2, crell_nor3_pABC x 5, crell_oai21_nABC_pABC x 4, crell_xor2_nA_B_An_Bn_pA_B_An_Bn x 9.

| vector | bits | OpenSTA (W) | ngspice (W) | total error | worst instance | its error | instances missed | worst net from its rail |
|---|---|---|---|---|---|---|---|---|
| zeros | 00000000000000 | 7.629e-06 | 7.628e-06 | +0.0050% | crell_nor3_pABC A=0 B=0 C=0 (inputs 0.679 mV from their rails) | -0.558% | 0 of 67 | 1.32 mV |
| ones | 11111111111111 | 9.07e-06 | 9.07e-06 | +0.0021% | crell_inv A=0 (inputs 0.679 mV from their rails) | -0.744% | 0 of 67 | 1.32 mV |
| mixed | 10110100101101 | 6.435e-06 | 6.435e-06 | +0.0024% | crell_inv A=0 (inputs 0.678 mV from their rails) | -0.742% | 0 of 67 | 0.679 mV |

`reqgate` (reqgate.v): crell_oai311_nDEABC_pABCDE x 2.

| vector | bits | OpenSTA (W) | ngspice (W) | total error | worst instance | its error | instances missed | worst net from its rail |
|---|---|---|---|---|---|---|---|---|
| zeros | 000000000 | 6.088e-11 | 6.088e-11 | -0.0001% | crell_oai311_nDEABC_pABCDE A=0 B=0 C=0 D=0 E=0 (inputs 0 mV from their rails) | -0.000% | 0 of 2 | 2.42e-05 mV |
| ones | 111111111 | 6.619e-07 | 6.619e-07 | -0.0001% | crell_oai311_nDEABC_pABCDE A=1 B=1 C=1 D=1 E=1 (inputs 0 mV from their rails) | -0.000% | 0 of 2 | 0.84 mV |
| mixed | 100011110 | 3.369e-07 | 3.369e-07 | -0.0000% | crell_oai311_nDEABC_pABCDE A=0 B=1 C=1 D=1 E=1 (inputs 0 mV from their rails) | -0.000% | 0 of 2 | 0.956 mV |

Every least-leaky order is used by a block.

## Timed paths at tt_025C_1v80

The blocks' cells with NLDM timing (`tests/cases/proof_lib/`), mapped and timed by OpenSTA with input transition 0.1 ns and output load 5 fF, the nets from the wire model (sky130_fd_sc_hd__tt_025C_1v80.lib wire_load("Small") (its default_wire_load); sky130_fd_sc_hd__nom.tlef LAYER met1 at WIDTH 0.14 um).  Each path written by `write_path_spice` and replayed in ngspice; bound 10 % per path (statement of work).

`addcmp`: SDF written and read back with no warning, 320 arcs annotated, each equal to OpenSTA's own delay.

| path | from -> to | stages | OpenSTA (ns) | ngspice (ns) | error | side inputs set |
|---|---|---|---|---|---|---|
| worst | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_aoi21_nABC_pBCA | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_aoi221_nABCDE_pABCDE | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_inv | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_nand2 | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_nand3_nABC | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_nor3_pABC | b[0] -> eq | 11 | 1.515 | 1.491 | +1.55% | - |
| through_crell_oai21_nABC_pABC | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| through_crell_xor2_nA_B_An_Bn_pA_B_An_Bn | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| crell_xor2_nA_B_An_Bn_pA_B_An_Bn_A_positive_unate | a[0] -> gt | 11 | 1.605 | 1.534 | +4.64% | - |
| crell_xor2_nA_B_An_Bn_pA_B_An_Bn_B_positive_unate | b[0] -> gt | 11 | 1.611 | 1.54 | +4.62% | - |
| crell_xor2_nA_B_An_Bn_pA_B_An_Bn_A_negative_unate | a[0] -> gt | 11 | 1.457 | 1.392 | +4.64% | _074_/B=1 (crell_xor2_nA_B_An_Bn_pA_B_An_Bn A negative_unate), _098_/B=1 (crell_xor2_nA_B_An_Bn_pA_B_An_Bn A negative_unate) |
| crell_xor2_nA_B_An_Bn_pA_B_An_Bn_B_negative_unate | b[0] -> gt | 11 | 1.462 | 1.397 | +4.63% | _074_/A=1 (crell_xor2_nA_B_An_Bn_pA_B_An_Bn B negative_unate), _098_/B=1 (crell_xor2_nA_B_An_Bn_pA_B_An_Bn A negative_unate) |

`reqgate`: SDF written and read back with no warning, 20 arcs annotated, each equal to OpenSTA's own delay.

| path | from -> to | stages | OpenSTA (ns) | ngspice (ns) | error | side inputs set |
|---|---|---|---|---|---|---|
| worst | req0[1] -> grant_n[0] | 2 | 0.2643 | 0.2646 | -0.11% | - |
| through_crell_oai311_nDEABC_pABCDE | req0[1] -> grant_n[0] | 2 | 0.2643 | 0.2646 | -0.11% | - |
