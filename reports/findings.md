# Which stack order to build: findings of `crell reorder`

14 cells, 176 stack orders, each characterised by Crell's own ngspice runs (sky130A, tt, 1.8 V) at 25 C, 125 C.  Orders are named by their code: `n` then the pull-down's gates from the output to the rail, `p` the pull-up's (`crell orders`).

- Mean leakage: over input states, weighted by their probabilities (every state equally likely, as `cell_leakage_power`).
- Delay cost: OpenSTA `report_dcalc` on every arc (`cell_rise`, `cell_fall` of every timing group) of each order's Liberty at the grid's middle (input slew 0.1225 ns, load 0.00866 pF) and at its largest load (0.1225 ns, 0.15 pF); the cost is the largest change of any arc's delay against the reference order (+: slower).
- A tie: orders within 1e-04 of the least-leaky one's mean, which the bench cannot tell apart.  The order to build is the tied one with the smallest delay cost: the reference itself when it is tied, unless a tied order is faster on every arc.  Savings and the delay cost are the order to build's.
- The trade-off uses each order's worst arc delay (the slowest arc at the point), the delay cost each arc's own change: an order can be faster on its worst arc and still slow one arc down.

## Which order to build

| cell | function | orders | T | build | mean leakage | saving vs most leaky | saving vs reference | delay cost, middle / largest load | least leaky at no delay cost |
|---|---|---|---|---|---|---|---|---|---|
| crell_oai21 | `!(A&(B|C))` | 4 | 25 C | `nABC_pABC` (tie of 4) = reference | 1.52 nW | 0.00764 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC_pABC` = reference |
| crell_oai21 | `!(A&(B|C))` | 4 | 125 C | `nABC_pABC` (tie of 2) = reference | 94.6 nW | 23.9 pW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC_pABC` = reference |
| crell_oai21_hvt | `!(A&(B|C))` | 4 | 25 C | `nBCA_pABC` (tie of 2) | 1.82 pW | 0.859 fW, 0.0 % | 0.844 fW, 0.0 % | +16.2 % / +1.9 % | `nABC_pABC` = reference |
| crell_oai21_hvt | `!(A&(B|C))` | 4 | 125 C | `nABC_pABC` (tie of 2) = reference | 285 pW | 23.9 pW, 7.7 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC_pABC` = reference |
| crell_aoi21 | `!(A|(B&C))` | 4 | 25 C | `nABC_pBCA` (tie of 2) | 1.21 nW | 140 pW, 10.4 % | 140 pW, 10.4 % | +19.4 % / +2.7 % | `nABC_pABC` = reference |
| crell_aoi21 | `!(A|(B&C))` | 4 | 125 C | `nABC_pBCA` (tie of 2) | 79 nW | 7.69 nW, 8.9 % | 7.69 nW, 8.9 % | +21.0 % / +2.7 % | `nABC_pABC` = reference |
| crell_aoi21_hvt | `!(A|(B&C))` | 4 | 25 C | `nABC_pABC` (tie of 2) = reference | 1.5 pW | 747 fW, 33.2 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC_pABC` = reference |
| crell_aoi21_hvt | `!(A|(B&C))` | 4 | 125 C | `nABC_pABC` (tie of 2) = reference | 280 pW | 22.7 pW, 7.5 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC_pABC` = reference |
| crell_nand3 | `!(A&B&C)` | 6 | 25 C | `nABC` (tie of 6) = reference | 1.01 nW | 2.05 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC` = reference |
| crell_nand3 | `!(A&B&C)` | 6 | 125 C | `nABC` (tie of 4) = reference | 60.5 nW | 9.71 pW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC` = reference |
| crell_nand3_hvt | `!(A&B&C)` | 6 | 25 C | `nABC` (tie of 2) = reference | 1.09 pW | 2.06 fW, 0.2 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC` = reference |
| crell_nand3_hvt | `!(A&B&C)` | 6 | 125 C | `nABC` (tie of 2) = reference | 194 pW | 9.71 pW, 4.8 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABC` = reference |
| crell_nor3 | `!(A|B|C)` | 6 | 25 C | `pABC` (tie of 6) = reference | 692 pW | 0.0331 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `pABC` = reference |
| crell_nor3 | `!(A|B|C)` | 6 | 125 C | `pABC` (tie of 6) = reference | 50 nW | 0 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `pABC` = reference |
| crell_nor3_hvt | `!(A|B|C)` | 6 | 25 C | `pABC` (tie of 6) = reference | 1.49 pW | 0.0517 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `pABC` = reference |
| crell_nor3_hvt | `!(A|B|C)` | 6 | 125 C | `pABC` (tie of 6) = reference | 219 pW | 0.0119 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `pABC` = reference |
| crell_oai311 | `!(D&E&(A|B|C))` | 36 | 25 C | `nDEABC_pABCDE` (tie of 36) = reference | 1.35 nW | 1.96 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nDEABC_pABCDE` = reference |
| crell_oai311 | `!(D&E&(A|B|C))` | 36 | 125 C | `nDEABC_pABCDE` (tie of 12) = reference | 83 nW | 58.3 pW, 0.1 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nDEABC_pABCDE` = reference |
| crell_oai311_hvt | `!(D&E&(A|B|C))` | 36 | 25 C | `nDEABC_pABCDE` (tie of 12) = reference | 1.63 pW | 1.97 fW, 0.1 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nDEABC_pABCDE` = reference |
| crell_oai311_hvt | `!(D&E&(A|B|C))` | 36 | 125 C | `nDEABC_pABCDE` (tie of 12) = reference | 260 pW | 58.3 pW, 18.3 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nDEABC_pABCDE` = reference |
| crell_xor2 | `!((!A&!B)|(A&B))` | 8 | 25 C | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) = reference | 3.14 nW | 0.0129 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nA_B_An_Bn_pA_B_An_Bn` = reference |
| crell_xor2 | `!((!A&!B)|(A&B))` | 8 | 125 C | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) = reference | 196 nW | 0.0465 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nA_B_An_Bn_pA_B_An_Bn` = reference |
| crell_xor2_hvt | `!((!A&!B)|(A&B))` | 8 | 25 C | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) = reference | 4.31 pW | 0.0925 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nA_B_An_Bn_pA_B_An_Bn` = reference |
| crell_xor2_hvt | `!((!A&!B)|(A&B))` | 8 | 125 C | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) = reference | 742 pW | 0.0188 fW, 0.0 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nA_B_An_Bn_pA_B_An_Bn` = reference |
| crell_aoi221 | `!(E|(A&B)|(C&D))` | 24 | 25 C | `nABCDE_pABCDE` (tie of 8) | 1.13 nW | 120 pW, 9.6 % | 120 pW, 9.6 % | +29.1 % / +5.1 % | `nABCDE_pEABCD` = reference |
| crell_aoi221 | `!(E|(A&B)|(C&D))` | 24 | 125 C | `nABCDE_pABCDE` (tie of 8) | 77.4 nW | 7.57 nW, 8.9 % | 7.57 nW, 8.9 % | +32.6 % / +5.3 % | `nABCDE_pEABCD` = reference |
| crell_aoi221_hvt | `!(E|(A&B)|(C&D))` | 24 | 25 C | `nABCDE_pEABCD` (tie of 8) = reference | 1.55 pW | 974 fW, 38.6 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABCDE_pEABCD` = reference |
| crell_aoi221_hvt | `!(E|(A&B)|(C&D))` | 24 | 125 C | `nABCDE_pEABCD` (tie of 8) = reference | 321 pW | 49.8 pW, 13.4 % | 0 fW, 0.0 % | 0.0 % / 0.0 % | `nABCDE_pEABCD` = reference |

## Both temperatures

| cell | reference | build at 25 C | build at 125 C | the same? |
|---|---|---|---|---|
| crell_oai21 | `nABC_pABC` | `nABC_pABC` (tie of 4) | `nABC_pABC` (tie of 2) | yes |
| crell_oai21_hvt | `nABC_pABC` | `nBCA_pABC` (tie of 2) | `nABC_pABC` (tie of 2) | **no: pick one for sign-off** |
| crell_aoi21 | `nABC_pABC` | `nABC_pBCA` (tie of 2) | `nABC_pBCA` (tie of 2) | yes |
| crell_aoi21_hvt | `nABC_pABC` | `nABC_pABC` (tie of 2) | `nABC_pABC` (tie of 2) | yes |
| crell_nand3 | `nABC` | `nABC` (tie of 6) | `nABC` (tie of 4) | yes |
| crell_nand3_hvt | `nABC` | `nABC` (tie of 2) | `nABC` (tie of 2) | yes |
| crell_nor3 | `pABC` | `pABC` (tie of 6) | `pABC` (tie of 6) | yes |
| crell_nor3_hvt | `pABC` | `pABC` (tie of 6) | `pABC` (tie of 6) | yes |
| crell_oai311 | `nDEABC_pABCDE` | `nDEABC_pABCDE` (tie of 36) | `nDEABC_pABCDE` (tie of 12) | yes |
| crell_oai311_hvt | `nDEABC_pABCDE` | `nDEABC_pABCDE` (tie of 12) | `nDEABC_pABCDE` (tie of 12) | yes |
| crell_xor2 | `nA_B_An_Bn_pA_B_An_Bn` | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) | yes |
| crell_xor2_hvt | `nA_B_An_Bn_pA_B_An_Bn` | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) | `nA_B_An_Bn_pA_B_An_Bn` (tie of 8) | yes |
| crell_aoi221 | `nABCDE_pEABCD` | `nABCDE_pABCDE` (tie of 8) | `nABCDE_pABCDE` (tie of 8) | yes |
| crell_aoi221_hvt | `nABCDE_pEABCD` | `nABCDE_pEABCD` (tie of 8) | `nABCDE_pEABCD` (tie of 8) | yes |

## The trade-off: mean leakage against worst arc delay

Orders on the Pareto front at the grid's middle (no other order leaks less without being slower on its worst arc; tied leakages count as equal, so of tied orders the fastest), least leaky first, with their mean leakage and worst arc delay; orders whose figures are equal as written share a point.

| cell | T | Pareto front (middle point) | front at the largest load |
|---|---|---|---|
| crell_oai21 | 25 C | `nBCA_pABC` (+1 equal) 1.52 nW 162.9 ps | 2 of 4 |
| crell_oai21 | 125 C | `nABC_pABC` (+1 equal) 94.6 nW 156.1 ps; `nBCA_pACB` (+1 equal) 94.6 nW 144.2 ps | 4 of 4 |
| crell_oai21_hvt | 25 C | `nBCA_pABC` (+1 equal) 1.82 pW 215.2 ps | 2 of 4 |
| crell_oai21_hvt | 125 C | `nABC_pABC` (+1 equal) 285 pW 209.2 ps; `nBCA_pACB` (+1 equal) 309 pW 191.5 ps | 4 of 4 |
| crell_aoi21 | 25 C | `nACB_pBCA` (+1 equal) 1.21 nW 182.7 ps; `nABC_pABC` (+1 equal) 1.35 nW 177.6 ps | 4 of 4 |
| crell_aoi21 | 125 C | `nABC_pBCA` (+1 equal) 79 nW 161.4 ps; `nACB_pABC` (+1 equal) 86.7 nW 156.1 ps | 4 of 4 |
| crell_aoi21_hvt | 25 C | `nACB_pABC` (+1 equal) 1.5 pW 235.0 ps | 2 of 4 |
| crell_aoi21_hvt | 125 C | `nACB_pABC` (+1 equal) 280 pW 209.5 ps | 2 of 4 |
| crell_nand3 | 25 C | `nBAC` (+1 equal) 1.01 nW 133.0 ps | 2 of 6 |
| crell_nand3 | 125 C | `nBAC` (+1 equal) 60.5 nW 148.3 ps | 2 of 6 |
| crell_nand3_hvt | 25 C | `nBAC` 1.09 pW 148.3 ps; `nABC` 1.09 pW 148.3 ps | 2 of 6 |
| crell_nand3_hvt | 125 C | `nABC` (+1 equal) 194 pW 148.3 ps | 2 of 6 |
| crell_nor3 | 25 C | `pBCA` (+5 equal) 692 pW 241.3 ps | 6 of 6 |
| crell_nor3 | 125 C | `pBCA` (+5 equal) 50 nW 213.8 ps | 6 of 6 |
| crell_nor3_hvt | 25 C | `pBAC` 1.49 pW 320.5 ps; `pABC` 1.49 pW 320.5 ps; `pBCA` (+1 equal) 1.49 pW 320.5 ps; `pACB` (+1 equal) 1.49 pW 320.5 ps | 6 of 6 |
| crell_nor3_hvt | 125 C | `pBCA` (+5 equal) 219 pW 287.0 ps | 6 of 6 |
| crell_oai311 | 25 C | `nABCDE_pBACDE` (+3 equal) 1.35 nW 251.3 ps | 4 of 36 |
| crell_oai311 | 125 C | `nEDABC_pBACDE` (+1 equal) 83 nW 262.3 ps; `nEDABC_pABCDE` (+1 equal) 83 nW 262.3 ps; `nEABCD_pCABDE` (+1 equal) 83.1 nW 245.0 ps; `nEABCD_pACBDE` (+1 equal) 83.1 nW 245.0 ps; `nABCED_pCBADE` (+1 equal) 83.1 nW 224.9 ps | 12 of 36 |
| crell_oai311_hvt | 25 C | `nEDABC_pBACDE` (+3 equal) 1.63 pW 393.8 ps; `nABCED_pABCDE` 1.63 pW 334.8 ps; `nABCDE_pABCDE` 1.63 pW 334.8 ps; `nABCED_pBACDE` (+1 equal) 1.63 pW 334.8 ps | 8 of 36 |
| crell_oai311_hvt | 125 C | `nEDABC_pABCDE` (+3 equal) 260 pW 353.7 ps; `nEABCD_pBACDE` (+3 equal) 281 pW 328.4 ps; `nABCDE_pABCDE` (+3 equal) 319 pW 300.0 ps | 12 of 36 |
| crell_xor2 | 25 C | `nA_B_An_Bn_pAn_Bn_A_B` (+1 equal) 3.14 nW 190.0 ps | 2 of 8 |
| crell_xor2 | 125 C | `nA_B_An_Bn_pAn_Bn_A_B` (+1 equal) 196 nW 180.5 ps | 2 of 8 |
| crell_xor2_hvt | 25 C | `nB_A_Bn_An_pAn_Bn_A_B` (+1 equal) 4.31 pW 245.6 ps | 2 of 8 |
| crell_xor2_hvt | 125 C | `nA_B_An_Bn_pAn_Bn_A_B` (+1 equal) 742 pW 219.6 ps | 2 of 8 |
| crell_aoi221 | 25 C | `nABCDE_pABCDE` (+7 equal) 1.13 nW 316.5 ps; `nBADCE_pABECD` (+7 equal) 1.14 nW 309.5 ps; `nABDCE_pEABCD` (+7 equal) 1.25 nW 307.2 ps | 24 of 24 |
| crell_aoi221 | 125 C | `nBADCE_pCDABE` (+7 equal) 77.4 nW 283.3 ps; `nABDCE_pCDEAB` (+7 equal) 78.8 nW 276.2 ps; `nABDCE_pECDAB` (+7 equal) 85 nW 274.2 ps | 24 of 24 |
| crell_aoi221_hvt | 25 C | `nABDCE_pEABCD` (+1 equal) 1.55 pW 408.9 ps; `nBACDE_pEABCD` (+1 equal) 1.55 pW 408.9 ps; `nABDCE_pECDAB` 1.55 pW 408.9 ps; `nBADCE_pECDAB` (+1 equal) 1.55 pW 408.9 ps; `nABCDE_pECDAB` 1.55 pW 408.9 ps | 1 of 24 |
| crell_aoi221_hvt | 125 C | `nBACDE_pECDAB` (+7 equal) 321 pW 368.1 ps | 8 of 24 |

## The least-leaky order per input state

Per state (`when`): the order that leaks least in it (the reference where it is tied with it) and what it saves against the reference order in that state; states where the reference is the least leaky at every temperature are counted, not listed.

### crell_oai21: `!(A&(B|C))`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `nBCA_pABC` 12 fW | +17.6 % | reference 32.6 pW | 0.0 % |
| `!A&!B&C` | `nBCA_pABC` 66.1 fW | +18.3 % | reference 39.1 pW | 0.0 % |
| `!A&B&!C` | `nBCA_pACB` 66.1 fW | +18.3 % | reference 39.1 pW | 0.0 % |
| `!A&B&C` | `nBCA_pACB` 67.2 fW | +17.0 % | reference 39.1 pW | 0.0 % |
| `A&!B&!C` | reference 123 fW | 0.0 % | `nBCA_pABC` 78.3 pW | +22.8 % |
| `A&B&!C` | `nABC_pACB` 4.06 nW | +24.6 % | `nBCA_pACB` 258 nW | +19.7 % |

The reference is the least leaky in the other 2 states at every temperature.

### crell_oai21_hvt: `!(A&(B|C))`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `nBCA_pACB` 12 fW | +17.5 % | reference 32.6 pW | 0.0 % |
| `!A&!B&C` | `nBCA_pACB` 66.1 fW | +18.3 % | reference 39.1 pW | 0.0 % |
| `!A&B&!C` | `nBCA_pACB` 66.1 fW | +18.3 % | reference 39.1 pW | 0.0 % |
| `!A&B&C` | `nBCA_pABC` 67.2 fW | +17.0 % | reference 39.1 pW | 0.0 % |
| `A&!B&!C` | reference 123 fW | 0.0 % | `nBCA_pACB` 78.3 pW | +22.8 % |
| `A&B&!C` | `nBCA_pACB` 3.08 pW | +45.1 % | `nABC_pACB` 748 pW | +4.1 % |

The reference is the least leaky in the other 2 states at every temperature.

### crell_aoi21: `!(A|(B&C))`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `nABC_pBCA` 90 fW | 0.0 % | reference 69.6 pW | 0.0 % |
| `!A&!B&C` | `nACB_pABC` 145 fW | +10.7 % | reference 78.3 pW | 0.0 % |
| `!A&B&!C` | reference 144 fW | 0.0 % | `nACB_pABC` 78.3 pW | +27.0 % |
| `A&!B&!C` | `nABC_pBCA` 1.45 nW | +46.1 % | `nACB_pBCA` 103 nW | +36.3 % |
| `A&!B&C` | `nABC_pBCA` 1.37 nW | +49.1 % | `nABC_pBCA` 97 nW | +39.6 % |
| `A&B&!C` | `nACB_pBCA` 1.37 nW | +49.1 % | `nACB_pBCA` 97 nW | +39.6 % |
| `A&B&C` | `nACB_pBCA` 71.9 pW | +40.4 % | `nABC_pBCA` 15.9 nW | +42.5 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_aoi21_hvt: `!(A|(B&C))`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `nABC_pBCA` 90 fW | 0.0 % | reference 69.6 pW | 0.0 % |
| `!A&!B&C` | `nACB_pABC` 145 fW | +10.7 % | reference 78.3 pW | 0.0 % |
| `!A&B&!C` | reference 145 fW | 0.0 % | `nACB_pBCA` 78.3 pW | +27.0 % |
| `A&!B&!C` | `nABC_pBCA` 311 fW | +88.9 % | reference 390 pW | 0.0 % |

The reference is the least leaky in the other 4 states at every temperature.

### crell_nand3: `!(A&B&C)`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `nBAC` 7.36 fW | +0.2 % | reference 30.4 pW | 0.0 % |
| `!A&!B&C` | `nBAC` 9.16 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `!A&B&!C` | `nCAB` 10.6 fW | +28.1 % | `nACB` 31.5 pW | +7.3 % |
| `!A&B&C` | `nBAC` 63.7 fW | +21.3 % | reference 39.1 pW | 0.0 % |
| `A&!B&!C` | `nCBA` 10.6 fW | +29.3 % | `nBCA` 31.5 pW | +50.2 % |
| `A&!B&C` | reference 63.7 fW | 0.0 % | `nBCA` 39.1 pW | +42.5 % |
| `A&B&!C` | `nBAC` 104 fW | 0.0 % | `nCAB` 56.6 pW | +51.2 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_nand3_hvt: `!(A&B&C)`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `nBAC` 7.34 fW | 0.0 % | reference 30.4 pW | 0.0 % |
| `!A&!B&C` | `nBAC` 9.15 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `!A&B&!C` | `nCAB` 10.5 fW | +28.0 % | `nACB` 31.5 pW | +7.3 % |
| `!A&B&C` | `nBAC` 63.7 fW | +21.3 % | reference 39.1 pW | 0.0 % |
| `A&!B&!C` | `nCBA` 10.6 fW | +29.2 % | `nBCA` 31.5 pW | +50.2 % |
| `A&!B&C` | reference 63.7 fW | 0.0 % | `nBCA` 39.1 pW | +42.5 % |
| `A&B&!C` | reference 104 fW | 0.0 % | `nCBA` 56.6 pW | +51.2 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_nor3: `!(A|B|C)`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `pBCA` 243 fW | 0.0 % | reference 117 pW | 0.0 % |
| `!A&B&!C` | `pACB` 1.26 nW | +8.1 % | `pCAB` 90.7 nW | +6.2 % |
| `A&!B&!C` | `pBCA` 1.26 nW | +53.3 % | `pBCA` 90.7 nW | +43.2 % |
| `A&!B&C` | `pBCA` 60.1 pW | +8.3 % | `pBAC` 14.4 nW | +3.7 % |
| `A&B&!C` | `pCBA` 60.1 pW | +8.3 % | `pCBA` 14.4 nW | +3.5 % |

The reference is the least leaky in the other 3 states at every temperature.

### crell_nor3_hvt: `!(A|B|C)`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C` | `pBAC` 243 fW | 0.0 % | reference 117 pW | 0.0 % |
| `!A&!B&C` | reference 236 fW | 0.0 % | `pBCA` 358 pW | +9.7 % |
| `!A&B&!C` | `pACB` 236 fW | +14.6 % | reference 358 pW | 0.0 % |
| `!A&B&C` | reference 225 fW | 0.0 % | `pBCA` 111 pW | +26.1 % |
| `A&!B&!C` | `pBCA` 236 fW | +91.6 % | `pBAC` 358 pW | +8.2 % |
| `A&!B&C` | `pBCA` 225 fW | +91.7 % | `pACB` 111 pW | +16.8 % |
| `A&B&!C` | `pCAB` 225 fW | +91.7 % | reference 111 pW | 0.0 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_oai311: `!(D&E&(A|B|C))`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C&!D&!E` | `nEDABC_pCABDE` 7.49 fW | +0.1 % | reference 30.4 pW | 0.0 % |
| `!A&!B&!C&!D&E` | `nABCDE_pABCDE` 13.3 fW | +20.1 % | `nDABCE_pCABDE` 33.4 pW | +4.4 % |
| `!A&!B&!C&D&!E` | `nABCED_pABCDE` 13.3 fW | +21.0 % | `nEABCD_pCABDE` 33.4 pW | +48.2 % |
| `!A&!B&!C&D&E` | `nEDABC_pBACDE` 125 fW | 0.0 % | `nABCED_pBACDE` 95.1 pW | +36.2 % |
| `!A&!B&C&!D&!E` | `nDEABC_pACBDE` 9.04 fW | +0.3 % | reference 30.5 pW | 0.0 % |
| `!A&!B&C&!D&E` | `nEDABC_pBACDE` 63.6 fW | +21.4 % | reference 39.1 pW | 0.0 % |
| `!A&!B&C&D&!E` | reference 63.6 fW | 0.0 % | `nEABCD_pCABDE` 39.1 pW | +42.5 % |
| `!A&B&!C&!D&!E` | `nEDABC_pABCDE` 9.05 fW | +0.2 % | reference 30.5 pW | 0.0 % |
| `!A&B&!C&!D&E` | `nEDABC_pBACDE` 63.5 fW | +21.4 % | reference 39.1 pW | 0.0 % |
| `!A&B&!C&D&!E` | `nDEABC_pACBDE` 63.6 fW | 0.0 % | `nEABCD_pBCADE` 39.1 pW | +42.5 % |
| `!A&B&!C&D&E` | `nABCED_pCABDE` 6.64 nW | +1.6 % | `nDEABC_pACBDE` 413 nW | +1.4 % |
| `!A&B&C&!D&!E` | `nEDABC_pACBDE` 9.05 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `!A&B&C&!D&E` | `nEDABC_pBACDE` 63.6 fW | +21.5 % | reference 39.1 pW | 0.0 % |
| `!A&B&C&D&!E` | reference 63.6 fW | 0.0 % | `nEABCD_pBCADE` 39.1 pW | +42.5 % |
| `A&!B&!C&!D&!E` | `nDEABC_pBACDE` 9.05 fW | +0.7 % | reference 30.5 pW | 0.0 % |
| `A&!B&!C&!D&E` | `nEDABC_pBACDE` 63.6 fW | +21.4 % | reference 39.1 pW | 0.0 % |
| `A&!B&!C&D&!E` | `nDEABC_pACBDE` 63.6 fW | +0.1 % | `nEDABC_pABCDE` 39.1 pW | +42.5 % |
| `A&!B&!C&D&E` | `nDEABC_pBCADE` 6.64 nW | +17.8 % | `nABCDE_pBCADE` 413 nW | +14.3 % |
| `A&!B&C&!D&!E` | `nEDABC_pCABDE` 9.05 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `A&!B&C&!D&E` | `nEDABC_pCBADE` 63.6 fW | +21.5 % | reference 39.1 pW | 0.0 % |
| `A&!B&C&D&!E` | reference 63.6 fW | 0.0 % | `nEDABC_pCABDE` 39.1 pW | +42.5 % |
| `A&!B&C&D&E` | `nDABCE_pBCADE` 5.44 nW | +0.1 % | `nDEABC_pBACDE` 337 nW | +0.2 % |
| `A&B&!C&!D&!E` | `nEDABC_pBACDE` 9.05 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `A&B&!C&!D&E` | `nEDABC_pACBDE` 63.6 fW | +21.4 % | reference 39.1 pW | 0.0 % |
| `A&B&!C&D&!E` | `nDEABC_pACBDE` 63.6 fW | +0.2 % | `nEABCD_pBACDE` 39.1 pW | +42.5 % |
| `A&B&!C&D&E` | `nABCDE_pCBADE` 5.44 nW | +0.1 % | `nDABCE_pCABDE` 337 nW | +0.2 % |
| `A&B&C&!D&!E` | `nDEABC_pCABDE` 9.05 fW | +0.6 % | reference 30.5 pW | 0.0 % |
| `A&B&C&!D&E` | `nEDABC_pCBADE` 63.7 fW | +21.3 % | reference 39.1 pW | 0.0 % |
| `A&B&C&D&!E` | `nDEABC_pACBDE` 63.7 fW | 0.0 % | `nEDABC_pCBADE` 39.1 pW | +42.5 % |

The reference is the least leaky in the other 3 states at every temperature.

### crell_oai311_hvt: `!(D&E&(A|B|C))`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C&!D&!E` | `nDEABC_pCABDE` 7.57 fW | +0.2 % | reference 30.4 pW | 0.0 % |
| `!A&!B&!C&!D&E` | `nABCDE_pBCADE` 13.4 fW | +19.9 % | `nDABCE_pBACDE` 33.4 pW | +4.4 % |
| `!A&!B&!C&D&!E` | `nABCED_pABCDE` 13.4 fW | +20.6 % | `nEABCD_pBACDE` 33.4 pW | +48.2 % |
| `!A&!B&!C&D&E` | `nEDABC_pACBDE` 125 fW | 0.0 % | `nABCED_pBACDE` 95.1 pW | +36.2 % |
| `!A&!B&C&!D&!E` | `nEDABC_pBCADE` 9.14 fW | +0.2 % | reference 30.5 pW | 0.0 % |
| `!A&!B&C&!D&E` | `nEDABC_pACBDE` 63.7 fW | +21.3 % | reference 39.1 pW | 0.0 % |
| `!A&!B&C&D&!E` | reference 63.7 fW | 0.0 % | `nEABCD_pBACDE` 39.1 pW | +42.5 % |
| `!A&!B&C&D&E` | reference 5.84 pW | 0.0 % | `nDABCE_pBCADE` 1.14 nW | +3.3 % |
| `!A&B&!C&!D&!E` | `nDEABC_pBACDE` 9.14 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `!A&B&!C&!D&E` | `nEDABC_pACBDE` 63.7 fW | +21.4 % | reference 39.1 pW | 0.0 % |
| `!A&B&!C&D&!E` | `nDEABC_pBCADE` 63.6 fW | 0.0 % | `nEABCD_pACBDE` 39.1 pW | +42.5 % |
| `!A&B&!C&D&E` | `nEDABC_pCABDE` 5.84 pW | +0.7 % | reference 1.14 nW | 0.0 % |
| `!A&B&C&!D&!E` | `nDEABC_pCABDE` 9.14 fW | +0.2 % | reference 30.5 pW | 0.0 % |
| `!A&B&C&!D&E` | `nEDABC_pBCADE` 63.5 fW | +21.6 % | reference 39.1 pW | 0.0 % |
| `!A&B&C&D&!E` | `nDEABC_pCBADE` 63.6 fW | +0.3 % | `nEABCD_pACBDE` 39.1 pW | +42.5 % |
| `!A&B&C&D&E` | reference 5.82 pW | 0.0 % | `nEDABC_pCBADE` 891 pW | +4.2 % |
| `A&!B&!C&!D&!E` | `nEDABC_pCBADE` 9.13 fW | +0.2 % | reference 30.5 pW | 0.0 % |
| `A&!B&!C&!D&E` | `nEDABC_pBACDE` 63.7 fW | +21.3 % | reference 39.1 pW | 0.0 % |
| `A&!B&!C&D&!E` | reference 63.6 fW | 0.0 % | `nEABCD_pBCADE` 39.1 pW | +42.5 % |
| `A&!B&!C&D&E` | `nDEABC_pCBADE` 5.84 pW | +30.5 % | `nDEABC_pCABDE` 1.14 nW | +2.7 % |
| `A&!B&C&!D&!E` | `nEDABC_pCABDE` 9.13 fW | +0.8 % | reference 30.5 pW | 0.0 % |
| `A&!B&C&!D&E` | `nEDABC_pABCDE` 63.4 fW | +21.7 % | reference 39.1 pW | 0.0 % |
| `A&!B&C&D&!E` | reference 63.5 fW | 0.0 % | `nEDABC_pCBADE` 39.1 pW | +42.5 % |
| `A&!B&C&D&E` | `nABCED_pBCADE` 5.82 pW | +29.9 % | `nEABCD_pCABDE` 891 pW | +2.4 % |
| `A&B&!C&!D&!E` | `nDEABC_pACBDE` 8.95 fW | +2.8 % | reference 30.5 pW | 0.0 % |
| `A&B&!C&!D&E` | `nEDABC_pCBADE` 63.6 fW | +21.5 % | reference 39.1 pW | 0.0 % |
| `A&B&!C&D&!E` | `nDEABC_pACBDE` 63.4 fW | +0.5 % | `nEABCD_pACBDE` 39.1 pW | +42.5 % |
| `A&B&!C&D&E` | `nEDABC_pCABDE` 5.82 pW | +29.9 % | reference 891 pW | 0.0 % |
| `A&B&C&!D&!E` | `nEDABC_pABCDE` 9.2 fW | +0.1 % | reference 30.5 pW | 0.0 % |
| `A&B&C&!D&E` | `nEDABC_pBCADE` 63.5 fW | +21.8 % | reference 39.1 pW | 0.0 % |
| `A&B&C&D&!E` | `nDEABC_pBCADE` 63.5 fW | +0.2 % | `nEABCD_pBACDE` 39.1 pW | +42.5 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_xor2: `!((!A&!B)|(A&B))`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&B` | reference 1.11 nW | 0.0 % | `nA_B_Bn_An_pA_B_An_Bn` 67.8 nW | 0.0 % |
| `A&!B` | reference 1.11 nW | 0.0 % | `nB_A_An_Bn_pA_B_An_Bn` 67.8 nW | 0.0 % |
| `A&B` | `nA_B_An_Bn_pAn_Bn_A_B` 4.95 nW | +34.9 % | `nA_B_An_Bn_pAn_Bn_A_B` 329 nW | +27.9 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_xor2_hvt: `!((!A&!B)|(A&B))`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&B` | `nB_A_An_Bn_pAn_Bn_A_B` 2.83 pW | +0.6 % | `nA_B_Bn_An_pAn_Bn_A_B` 392 pW | +6.9 % |
| `A&!B` | `nA_B_Bn_An_pA_B_An_Bn` 2.83 pW | +0.6 % | `nB_A_An_Bn_pA_B_An_Bn` 392 pW | +6.9 % |
| `A&B` | `nA_B_An_Bn_pAn_Bn_A_B` 5.91 pW | +46.1 % | `nA_B_An_Bn_pAn_Bn_A_B` 1.3 nW | +4.7 % |

The reference is the least leaky in the other 1 state at every temperature.

### crell_aoi221: `!(E|(A&B)|(C&D))`, nfet_01v8 + pfet_01v8

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C&!D&!E` | `nABCDE_pECDAB` 99 fW | 0.0 % | reference 100 pW | 0.0 % |
| `!A&!B&!C&!D&E` | `nBACDE_pCDABE` 1.34 nW | +50.2 % | `nABCDE_pABCDE` 96.3 nW | +40.0 % |
| `!A&!B&!C&D&!E` | `nBADCE_pEABCD` 154 fW | +10.1 % | reference 109 pW | 0.0 % |
| `!A&!B&!C&D&E` | `nABDCE_pABCDE` 1.28 nW | +52.6 % | `nABDCE_pABCDE` 92.4 nW | +42.3 % |
| `!A&!B&C&!D&!E` | reference 154 fW | 0.0 % | `nABDCE_pABCDE` 109 pW | +21.0 % |
| `!A&!B&C&!D&E` | `nABCDE_pABCDE` 1.28 nW | +52.6 % | `nABCDE_pABCDE` 92.4 nW | +42.3 % |
| `!A&!B&C&D&!E` | `nABCDE_pABECD` 2.38 nW | +2.4 % | `nABCDE_pABECD` 174 nW | +1.3 % |
| `!A&!B&C&D&E` | `nABDCE_pABCDE` 64.9 pW | +46.2 % | `nABDCE_pABCDE` 15.5 nW | +44.1 % |
| `!A&B&!C&!D&!E` | `nBADCE_pEABCD` 154 fW | +10.1 % | reference 109 pW | 0.0 % |
| `!A&B&!C&!D&E` | `nBACDE_pCDABE` 1.28 nW | +52.6 % | `nBACDE_pCDABE` 92.4 nW | +42.3 % |
| `!A&B&!C&D&!E` | `nBADCE_pCDEAB` 208 fW | +14.3 % | reference 117 pW | 0.0 % |
| `!A&B&!C&D&E` | `nBADCE_pCDABE` 1.26 nW | +53.2 % | `nABCDE_pABCDE` 90.8 nW | +43.2 % |
| `!A&B&C&!D&!E` | `nBACDE_pABECD` 208 fW | +7.7 % | `nABDCE_pCDEAB` 117 pW | +19.8 % |
| `!A&B&C&!D&E` | `nBACDE_pABCDE` 1.26 nW | +53.2 % | `nABCDE_pCDABE` 90.8 nW | +43.2 % |
| `!A&B&C&D&E` | `nABDCE_pABCDE` 67.1 pW | +44.4 % | `nBACDE_pABCDE` 15.4 nW | +44.4 % |
| `A&!B&!C&!D&!E` | reference 154 fW | 0.0 % | `nBADCE_pEABCD` 109 pW | +21.0 % |
| `A&!B&!C&!D&E` | `nABCDE_pCDABE` 1.28 nW | +52.6 % | `nABCDE_pCDABE` 92.4 nW | +42.3 % |
| `A&!B&!C&D&!E` | `nABDCE_pABECD` 208 fW | +7.7 % | `nBACDE_pCDEAB` 117 pW | +19.8 % |
| `A&!B&!C&D&E` | `nABDCE_pCDABE` 1.26 nW | +53.2 % | `nABCDE_pABCDE` 90.8 nW | +43.2 % |
| `A&!B&C&!D&!E` | reference 208 fW | 0.0 % | `nBADCE_pCDEAB` 117 pW | +33.0 % |
| `A&!B&C&!D&E` | `nBADCE_pABCDE` 1.26 nW | +53.2 % | `nBADCE_pCDABE` 90.8 nW | +43.2 % |
| `A&!B&C&D&E` | `nABDCE_pABCDE` 67.1 pW | +44.4 % | `nABDCE_pABCDE` 15.4 nW | +44.4 % |
| `A&B&!C&!D&!E` | `nABCDE_pCDEAB` 2.38 nW | +7.2 % | `nABCDE_pCDEAB` 174 nW | +5.0 % |
| `A&B&!C&!D&E` | `nABDCE_pCDABE` 64.9 pW | +46.2 % | `nABCDE_pCDABE` 15.5 nW | +43.9 % |
| `A&B&!C&D&!E` | `nABDCE_pECDAB` 2.35 nW | +8.5 % | `nABDCE_pECDAB` 171 nW | +6.4 % |
| `A&B&!C&D&E` | `nBACDE_pCDABE` 67.1 pW | +44.4 % | `nBACDE_pCDABE` 15.4 nW | +44.2 % |
| `A&B&C&!D&!E` | `nABCDE_pECDAB` 2.35 nW | +8.5 % | `nABCDE_pECDAB` 171 nW | +6.4 % |
| `A&B&C&!D&E` | `nABDCE_pCDABE` 67.1 pW | +44.4 % | `nABCDE_pCDABE` 15.4 nW | +44.2 % |
| `A&B&C&D&E` | `nBACDE_pCDABE` 42.5 pW | +27.5 % | `nBACDE_pABCDE` 11.3 nW | +29.9 % |

The reference is the least leaky in the other 3 states at every temperature.

### crell_aoi221_hvt: `!(E|(A&B)|(C&D))`, nfet_01v8 + pfet_01v8_hvt

| state | 25 C: least leaky | saving | 125 C: least leaky | saving |
|---|---|---|---|---|
| `!A&!B&!C&!D&!E` | `nBACDE_pCDEAB` 99 fW | 0.0 % | reference 100 pW | 0.0 % |
| `!A&!B&!C&!D&E` | `nABCDE_pABCDE` 268 fW | +90.4 % | reference 390 pW | 0.0 % |
| `!A&!B&!C&D&!E` | `nBADCE_pEABCD` 154 fW | +10.1 % | reference 109 pW | 0.0 % |
| `!A&!B&!C&D&E` | `nBACDE_pABECD` 311 fW | +88.9 % | reference 390 pW | 0.0 % |
| `!A&!B&C&!D&!E` | `nBACDE_pCDABE` 154 fW | 0.0 % | `nBADCE_pCDABE` 109 pW | +21.0 % |
| `!A&!B&C&!D&E` | `nABDCE_pABECD` 311 fW | +88.9 % | reference 390 pW | 0.0 % |
| `!A&!B&C&D&!E` | `nABCDE_pABECD` 436 fW | +2.7 % | `nABCDE_pECDAB` 660 pW | +11.0 % |
| `!A&!B&C&D&E` | `nABDCE_pABECD` 264 fW | +90.3 % | `nBADCE_pECDAB` 155 pW | +15.9 % |
| `!A&B&!C&!D&!E` | `nBADCE_pCDABE` 154 fW | +10.1 % | reference 109 pW | 0.0 % |
| `!A&B&!C&!D&E` | `nABDCE_pCDEAB` 311 fW | +88.9 % | reference 390 pW | 0.0 % |
| `!A&B&!C&D&!E` | `nBADCE_pABCDE` 208 fW | +14.2 % | reference 117 pW | 0.0 % |
| `!A&B&C&!D&!E` | `nBACDE_pABECD` 208 fW | +7.7 % | `nABDCE_pCDEAB` 117 pW | +19.8 % |
| `!A&B&C&D&!E` | `nABCDE_pECDAB` 495 fW | +27.2 % | `nBACDE_pECDAB` 660 pW | +10.4 % |
| `!A&B&C&D&E` | `nABCDE_pECDAB` 2.72 pW | +0.1 % | `nBADCE_pECDAB` 155 pW | +15.9 % |
| `A&!B&!C&!D&!E` | reference 154 fW | 0.0 % | `nBADCE_pCDEAB` 109 pW | +21.0 % |
| `A&!B&!C&!D&E` | `nBACDE_pCDEAB` 311 fW | +88.9 % | reference 390 pW | 0.0 % |
| `A&!B&!C&D&!E` | `nABDCE_pCDABE` 208 fW | +7.7 % | `nBACDE_pCDEAB` 117 pW | +19.8 % |
| `A&!B&C&!D&!E` | reference 208 fW | 0.0 % | `nBADCE_pECDAB` 117 pW | +33.0 % |
| `A&!B&C&D&!E` | `nBACDE_pECDAB` 495 fW | +27.2 % | `nABDCE_pECDAB` 660 pW | +10.4 % |
| `A&!B&C&D&E` | `nBACDE_pECDAB` 2.72 pW | +0.1 % | `nABDCE_pECDAB` 155 pW | +15.9 % |
| `A&B&!C&!D&!E` | `nABCDE_pCDEAB` 436 fW | +11.9 % | reference 660 pW | 0.0 % |
| `A&B&!C&!D&E` | `nABCDE_pCDEAB` 264 fW | +90.3 % | reference 155 pW | 0.0 % |
| `A&B&C&D&!E` | `nABDCE_pEABCD` 392 fW | 0.0 % | `nBADCE_pCDABE` 222 pW | +12.4 % |

The reference is the least leaky in the other 9 states at every temperature.

## Checks: the numbers above against direct runs

| what | values | worst relative error | median | bound |
|---|---|---|---|---|
| leakage per state (Liberty) | 8448 | 4.92e-06 (crell_aoi221_nBACDE_pCDEAB !A&!B&!C&!D&!E tt_125C_1v80) | 6.42e-07 | 5 % or 1 pA (direct .op, full kit library) |
| arc delay at the stated points (OpenSTA) | 6272 | 2.39e-02 (crell_nand3_nBCA B negative_unate cell_rise slew 0.1225 ns load 0.00866 pF tt_125C_1v80) | 2.96e-04 | 5 % or 2 ps (OpenSTA report_dcalc against direct transient runs, full kit library) |
| output slew at the stated points (OpenSTA) | 6272 | 3.14e-02 (crell_oai311_hvt_nEABCD_pCBADE E negative_unate fall_transition slew 0.1225 ns load 0.00866 pF tt_025C_1v80) | 7.57e-04 | 5 % or 2 ps (OpenSTA report_dcalc against direct transient runs, full kit library) |

Every value within its bound.

## Plots

- `errors.png`: histograms of the checks' relative errors.
- `heatmap_crell_oai21.png`, `pareto_crell_oai21.png`: `!(A&(B|C))`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
- `heatmap_crell_aoi21.png`, `pareto_crell_aoi21.png`: `!(A|(B&C))`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
- `heatmap_crell_nand3.png`, `pareto_crell_nand3.png`: `!(A&B&C)`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
- `heatmap_crell_nor3.png`, `pareto_crell_nor3.png`: `!(A|B|C)`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
- `heatmap_crell_oai311.png`, `pareto_crell_oai311.png`: `!(D&E&(A|B|C))`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
- `heatmap_crell_xor2.png`, `pareto_crell_xor2.png`: `!((!A&!B)|(A&B))`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
- `heatmap_crell_aoi221.png`, `pareto_crell_aoi221.png`: `!(E|(A&B)|(C&D))`: leakage per order and state (against the state's least-leaky order), and mean leakage against worst arc delay.
