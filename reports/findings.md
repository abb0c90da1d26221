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
| crell_nand3 | 25 C | `nBAC` (+1 equal) 1.01 nW 133.2 ps | 2 of 6 |
| crell_nand3 | 125 C | `nBAC` (+1 equal) 60.5 nW 148.4 ps | 2 of 6 |
| crell_nand3_hvt | 25 C | `nBAC` 1.09 pW 148.3 ps; `nABC` 1.09 pW 148.3 ps | 2 of 6 |
| crell_nand3_hvt | 125 C | `nABC` (+1 equal) 194 pW 148.3 ps | 2 of 6 |
| crell_nor3 | 25 C | `pBCA` (+5 equal) 692 pW 241.3 ps | 6 of 6 |
| crell_nor3 | 125 C | `pBCA` (+5 equal) 50 nW 213.8 ps | 6 of 6 |
| crell_nor3_hvt | 25 C | `pBAC` 1.49 pW 320.5 ps; `pABC` 1.49 pW 320.5 ps; `pBCA` (+1 equal) 1.49 pW 320.5 ps; `pACB` (+1 equal) 1.49 pW 320.5 ps | 6 of 6 |
| crell_nor3_hvt | 125 C | `pBCA` (+5 equal) 219 pW 287.0 ps | 6 of 6 |
| crell_oai311 | 25 C | `nABCDE_pBACDE` (+3 equal) 1.35 nW 251.3 ps | 4 of 36 |
| crell_oai311 | 125 C | `nEDABC_pBACDE` (+1 equal) 83 nW 262.3 ps; `nEDABC_pABCDE` (+1 equal) 83 nW 262.3 ps; `nEABCD_pCABDE` (+1 equal) 83.1 nW 245.0 ps; `nEABCD_pACBDE` (+1 equal) 83.1 nW 245.0 ps; `nABCED_pCBADE` (+1 equal) 83.1 nW 224.9 ps | 10 of 36 |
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

## Why an order leaks less (000 Sec. 2-4, on this kit)

Every device of every order is classified in every input state from the device bench's `.op` (terminal voltages read from ngspice, never from logic): a terminal within VDD/3 of the device's body rail is near it, within VDD/3 of the other rail far, and a far level within 0.05 VDD of the rail full (else weak: passed through a conducting device).  Then 000 Fig. 1: gate off, both ends near: S1 (LEAST); on, both near: S2 (GATE); off, one end far: S3 (SUB2 if the far end is full, SUB1 if weak: 000 Sec. 3, Fig. 2); on, both far: S4 (LG); off, both far: S5 (RG).  A device that fits none is flagged `none`.  Each state's leakage splits by mechanism over the off networks: channel current into the rail (subthreshold), junction, GIDL, and gate currents (BSIM4's own operating-point values; they sum to the cell's leakage within the bench's roundoff).

Rules scored, per state, against every order's measured leakage: a **hit** when every order that follows the rule leaks within 0.5 % of the state's least-leaky order, else its **excess** (the worst such order's).  States where all orders lie within 0.5 % cannot tell rules apart and are not scored.

- `bindings`: all CBs on the output side of the NCBs ([14]; 000 Sec. 3, Algorithm 3 step 2)
- `alg3_n3`: Algorithm 3 with the paper's n = 3 (000 Sec. 4.3, 32 nm)
- `alg3_kit`: Algorithm 3 with n measured on this kit (000 Sec. 4.2, Fig. 10; crell.benches.switchover)
- `alg3_total`: Algorithm 3, Algorithm 2's n asked of the total leakage: the m from which the IRG order leaks less in total on this kit (junction and GIDL in IRG's place)
- `kit`: formed on this kit: nfet_01v8: CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1; pfet_01v8: CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1; pfet_01v8_hvt: CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1

### The switch-over count n on sky130 (000 Sec. 4.2, Tables 9-10, Fig. 10)

OAI-k11..1 stacks (one CB of W/L 4 over m NCBs, one of them k parallel unit devices), k = 2..4, m = 2..5: dISUB (what the ISUB order saves in subthreshold) against dIRG (what the IRG order saves in reverse gate current).  n is the smallest m at which dISUB < dIRG for every k.

| device | T | n, kit | n, what-if | dISUB, kit (m = 2 .. 5, k = 2) | largest gate current, kit / what-if | m from which the IRG order leaks less in total |
|---|---|---|---|---|---|---|
| `nfet_01v8` | 25 C | none (m <= 5) | none (m <= 5) | 1.78 fA / 290 aA / 107 aA / 49.8 aA | 0 / 3e-19 A | 3 |
| `nfet_01v8` | 125 C | none (m <= 5) | none (m <= 5) | 103 fA / 3.65 fA / 257 aA / 18.4 aA | 0 / 4.4e-19 A | 2 |
| `pfet_01v8` | 25 C | none (m <= 5) | none (m <= 5) | 21 pA / 3.86 pA / 1.6 pA / 871 fA | 0 / 3.36 aA | none (m <= 5) |
| `pfet_01v8` | 125 C | none (m <= 5) | none (m <= 5) | 3.31 nA / 641 pA / 294 pA / 170 pA | 0 / 3.85 aA | none (m <= 5) |
| `pfet_01v8_hvt` | 25 C | none (m <= 5) | none (m <= 5) | 4.3 fA / 894 aA / 382 aA / 209 aA | 0 / 2.7e-19 A | 2 |
| `pfet_01v8_hvt` | 125 C | none (m <= 5) | none (m <= 5) | 10.6 pA / 2.01 pA / 787 fA / 370 fA | 0 / 5.4e-19 A | 2 |

Gate tunnelling in the kit's model cards (the bin the unit device uses):

| device | bin | igcmod | igbmod | toxe (m) | aigc | bigc | cigc | nigc | agidl |
|---|---|---|---|---|---|---|---|---|---|
| `nfet_01v8` | nshort_model.40 | 0 | 0 | 4.148e-09 | 0.43 | 0.054 | 0.075 | 0 | 0 |
| `pfet_01v8` | pshort_model.40 | 0 | 0 | 4.23e-09 | 0.43 | 0.054 | 0.075 | 1 | -1.22336e-08 |
| `pfet_01v8_hvt` | phighvt_model.40 | 0 | 0 | 4.23e-09 | 0.43 | 0.054 | 0.075 | 1 | -1.16671e-08 |

**The kit has no gate tunnelling**: every card sets igcmod = igbmod = 0, so every gate current is exactly 0, dIRG = 0 and n does not exist: Algorithm 2 sorts the NCBs for ISUB (widest on the output side) at every m, and Algorithm 3 with the kit's n is the paper's rule with the IRG branch never taken.  The what-if copy of the models (written at run time outside the repository, labelled *not the kit*: igcmod = igbmod = 1, the kit's own tunnelling parameters) gives gate currents of at most the what-if column above, orders below dISUB: n still does not exist.  What the paper's IRG does at 32 nm, junction leakage and GIDL do here: the last column gives the m from which the IRG order leaks less *in total*.

### Do the rules pick the least-leaky order?

Per cell and temperature: hits of scored states, the mean excess over them, and the rule's pick of the order to build (the orders that follow it in the largest share of the reference's leakage) against the order `crell reorder` builds.

| cell | T | scored states | `bindings` | `alg3_n3` | `alg3_kit` | `alg3_total` | `kit` | build: `bindings` / `alg3_n3` / `alg3_kit` / `alg3_total` / `kit` |
|---|---|---|---|---|---|---|---|---|
| crell_oai21 | 25 C | 7 of 8 | 6/7 (3.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | hit / hit / hit / hit / hit |
| crell_oai21 | 125 C | 7 of 8 | 2/7 (84.2 %) | 2/7 (84.2 %) | 2/7 (84.2 %) | 3/7 (73.2 %) | 7/7 (0.0 %) | hit / hit / hit / hit / hit |
| crell_oai21_hvt | 25 C | 7 of 8 | 6/7 (3.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | hit / hit / hit / hit / hit |
| crell_oai21_hvt | 125 C | 7 of 8 | 2/7 (84.2 %) | 2/7 (84.2 %) | 2/7 (84.2 %) | 3/7 (73.2 %) | 5/7 (1.2 %) | +8.4 % / +8.4 % / +8.4 % / hit / hit |
| crell_aoi21 | 25 C | 7 of 8 | 6/7 (9.7 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | 7/7 (0.0 %) | hit / hit / hit / hit / hit |
| crell_aoi21 | 125 C | 7 of 8 | 4/7 (21.1 %) | 5/7 (10.6 %) | 5/7 (10.6 %) | 5/7 (10.6 %) | 7/7 (0.0 %) | hit / hit / hit / hit / hit |
| crell_aoi21_hvt | 25 C | 7 of 8 | 4/7 (17.5 %) | 4/7 (17.5 %) | 4/7 (17.5 %) | 5/7 (3.4 %) | 5/7 (3.4 %) | +49.7 % / +49.7 % / +49.7 % / +49.7 % / +49.7 % |
| crell_aoi21_hvt | 125 C | 7 of 8 | 1/7 (13.3 %) | 1/7 (13.3 %) | 1/7 (13.3 %) | 2/7 (12.5 %) | 6/7 (2.6 %) | +8.1 % / +8.1 % / +8.1 % / +8.1 % / hit |
| crell_nand3 | 25 C | 7 of 8 | 1/7 (19.2 %) | 2/7 (11.4 %) | 1/7 (12.4 %) | 2/7 (11.4 %) | 2/7 (11.4 %) | hit / hit / hit / hit / hit |
| crell_nand3 | 125 C | 7 of 8 | 0/7 (134.8 %) | 1/7 (129.4 %) | 0/7 (134.8 %) | 1/7 (120.2 %) | 7/7 (0.0 %) | hit / hit / hit / hit / hit |
| crell_nand3_hvt | 25 C | 7 of 8 | 1/7 (19.2 %) | 2/7 (11.4 %) | 1/7 (12.4 %) | 2/7 (11.4 %) | 2/7 (11.4 %) | hit / hit / hit / hit / hit |
| crell_nand3_hvt | 125 C | 7 of 8 | 0/7 (134.8 %) | 1/7 (129.4 %) | 0/7 (134.8 %) | 1/7 (120.2 %) | 7/7 (0.0 %) | hit / hit / +5.0 % / hit / +1.7 % |
| crell_nor3 | 25 C | 6 of 8 | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | hit / hit / hit / hit / hit |
| crell_nor3 | 125 C | 6 of 8 | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | hit / hit / hit / hit / hit |
| crell_nor3_hvt | 25 C | 6 of 8 | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | 6/6 (0.0 %) | hit / hit / hit / hit / hit |
| crell_nor3_hvt | 125 C | 6 of 8 | 0/6 (23.0 %) | 0/6 (23.0 %) | 0/6 (23.0 %) | 0/6 (23.0 %) | 3/6 (4.5 %) | hit / hit / hit / hit / hit |
| crell_oai311 | 25 C | 28 of 32 | 4/28 (24.2 %) | 4/28 (21.8 %) | 4/28 (23.3 %) | 4/28 (21.8 %) | 4/28 (21.8 %) | hit / hit / hit / hit / hit |
| crell_oai311 | 125 C | 28 of 32 | 3/28 (244.3 %) | 4/28 (239.3 %) | 3/28 (244.2 %) | 4/28 (231.3 %) | 28/28 (0.0 %) | hit / hit / hit / hit / hit |
| crell_oai311_hvt | 25 C | 31 of 32 | 7/31 (21.6 %) | 8/31 (19.4 %) | 7/31 (20.8 %) | 8/31 (19.4 %) | 8/31 (19.4 %) | hit / hit / hit / hit / hit |
| crell_oai311_hvt | 125 C | 31 of 32 | 0/31 (221.4 %) | 1/31 (216.9 %) | 0/31 (221.3 %) | 1/31 (209.6 %) | 28/31 (0.3 %) | +22.4 % / +8.0 % / +8.0 % / +8.0 % / hit |
| crell_xor2 | 25 C | 2 of 4 | 2/2 (0.0 %) | 2/2 (0.0 %) | 2/2 (0.0 %) | 2/2 (0.0 %) | 2/2 (0.0 %) | hit / hit / hit / hit / hit |
| crell_xor2 | 125 C | 2 of 4 | 2/2 (0.0 %) | 2/2 (0.0 %) | 2/2 (0.0 %) | 2/2 (0.0 %) | 2/2 (0.0 %) | hit / hit / hit / hit / hit |
| crell_xor2_hvt | 25 C | 4 of 4 | 4/4 (0.0 %) | 4/4 (0.0 %) | 4/4 (0.0 %) | 4/4 (0.0 %) | 4/4 (0.0 %) | hit / hit / hit / hit / hit |
| crell_xor2_hvt | 125 C | 4 of 4 | 2/4 (7.4 %) | 2/4 (7.4 %) | 2/4 (7.4 %) | 2/4 (7.4 %) | 2/4 (3.3 %) | hit / hit / hit / hit / hit |
| crell_aoi221 | 25 C | 31 of 32 | 18/31 (15.4 %) | 30/31 (1.2 %) | 31/31 (0.0 %) | 31/31 (0.0 %) | 31/31 (0.0 %) | hit / hit / hit / hit / hit |
| crell_aoi221 | 125 C | 31 of 32 | 10/31 (25.0 %) | 22/31 (11.2 %) | 23/31 (9.8 %) | 23/31 (9.8 %) | 31/31 (0.0 %) | hit / hit / hit / hit / hit |
| crell_aoi221_hvt | 25 C | 31 of 32 | 10/31 (201.9 %) | 13/31 (24.8 %) | 12/31 (28.0 %) | 15/31 (19.8 %) | 15/31 (19.8 %) | +62.8 % / +62.8 % / +62.8 % / +62.8 % / +62.8 % |
| crell_aoi221_hvt | 125 C | 31 of 32 | 0/31 (33.1 %) | 1/31 (31.8 %) | 0/31 (32.9 %) | 1/31 (30.2 %) | 25/31 (3.5 %) | +15.5 % / +15.5 % / +15.5 % / +15.5 % / hit |
| all | 25 C | | **81/181** (47.4 %) | **102/181** (12.7 %) | **99/181** (13.6 %) | **106/181** (11.1 %) | **106/181** (11.1 %) | 12 of 14 / 12 of 14 / 12 of 14 / 12 of 14 / 12 of 14 |
| all | 125 C | | **32/181** (104.9 %) | **50/181** (99.9 %) | **46/181** (101.8 %) | **54/181** (95.3 %) | **164/181** (1.0 %) | 10 of 14 / 10 of 14 / 9 of 14 / 11 of 14 / 13 of 14 |

### The kit's rule: formed on some functions, scored on the others

Formed per temperature and network device on `!(A&B&C)`, `!(A|B|C)`, `!(A&(B|C))` (both flavours): the member of the family (CBs on the output or the rail side; NCBs by Algorithm 2 with the total's n, by W/L descending, ascending or free from the output side; CBs by Algorithm 1 or free) that hits most scored states there, then the least mean excess, then the one closest to the paper; scored on the other functions.  States whose off chains are of several devices are left out of the forming.

| corner | network device | chosen | training: hits (mean excess) | scored on: hits (mean excess) | paper's placement (CBs at the output, NCBs desc, Alg. 1): training / scored on |
|---|---|---|---|---|---|
| tt_025C_1v80 | nfet_01v8 | CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1 | 14/24 (6.7 %) | 25/72 (16.8 %) | 12/24 (7.3 %) / 24/72 (18.0 %) |
| tt_025C_1v80 | pfet_01v8 | CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1 | 8/8 (0.0 %) | 33/33 (0.0 %) | 8/8 (0.0 %) / 33/33 (0.0 %) |
| tt_025C_1v80 | pfet_01v8_hvt | CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1 | 8/8 (0.0 %) | 18/36 (17.7 %) | 8/8 (0.0 %) / 14/36 (27.5 %) |
| tt_125C_1v80 | nfet_01v8 | CBs at the rail, NCBs by Algorithm 2 with the total's n, CBs alg1 | 24/24 (0.0 %) | 72/72 (0.0 %) | 0/24 (127.7 %) / 0/72 (200.8 %) |
| tt_125C_1v80 | pfet_01v8 | CBs at the output, NCBs by Algorithm 2 with the total's n, CBs alg1 | 8/8 (0.0 %) | 33/33 (0.0 %) | 8/8 (0.0 %) / 33/33 (0.0 %) |
| tt_125C_1v80 | pfet_01v8_hvt | CBs at the rail, NCBs by Algorithm 2 with the total's n, CBs alg1 | 3/8 (4.4 %) | 24/36 (4.2 %) | 2/8 (17.3 %) / 3/36 (21.1 %) |

### Per function and flavour: do the paper's rules pick the order to build, and why

- **crell_oai21** (`!(A&(B|C))`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 7 of 7 scored states hit; the kit's rule: picks it, 7 of 7 states. 125 C: Algorithm 3 picks the order to build; 2 of 7 scored states hit, the misses' growing mechanism mostly junction (5 of 5); the kit's rule: picks it, 7 of 7 states.
- **crell_oai21_hvt** (`!(A&(B|C))`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 picks the order to build; 7 of 7 scored states hit; the kit's rule: picks it, 7 of 7 states. 125 C: Algorithm 3 does not pick the order to build (its pick leaks 8.4 % more); 2 of 7 scored states hit, the misses' growing mechanism mostly junction (5 of 5); the kit's rule: picks it, 5 of 7 states.
- **crell_aoi21** (`!(A|(B&C))`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 7 of 7 scored states hit; the kit's rule: picks it, 7 of 7 states. 125 C: Algorithm 3 picks the order to build; 5 of 7 scored states hit, the misses' growing mechanism mostly junction (2 of 2); the kit's rule: picks it, 7 of 7 states.
- **crell_aoi21_hvt** (`!(A|(B&C))`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 does not pick the order to build (its pick leaks 49.7 % more); 4 of 7 scored states hit, the misses' growing mechanism mostly gidl (3 of 3); the kit's rule: does not pick it, 5 of 7 states. 125 C: Algorithm 3 does not pick the order to build (its pick leaks 8.1 % more); 1 of 7 scored states hit, the misses' growing mechanism mostly junction (6 of 6); the kit's rule: picks it, 6 of 7 states.
- **crell_nand3** (`!(A&B&C)`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 1 of 7 scored states hit, the misses' growing mechanism mostly junction (6 of 6); the kit's rule: picks it, 2 of 7 states. 125 C: Algorithm 3 picks the order to build; 0 of 7 scored states hit, the misses' growing mechanism mostly junction (7 of 7); the kit's rule: picks it, 7 of 7 states.
- **crell_nand3_hvt** (`!(A&B&C)`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 picks the order to build; 1 of 7 scored states hit, the misses' growing mechanism mostly junction (6 of 6); the kit's rule: picks it, 2 of 7 states. 125 C: Algorithm 3 does not pick the order to build (its pick leaks 5.0 % more); 0 of 7 scored states hit, the misses' growing mechanism mostly junction (7 of 7); the kit's rule: does not pick it, 7 of 7 states.
- **crell_nor3** (`!(A|B|C)`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 6 of 6 scored states hit; the kit's rule: picks it, 6 of 6 states. 125 C: Algorithm 3 picks the order to build; 6 of 6 scored states hit; the kit's rule: picks it, 6 of 6 states.
- **crell_nor3_hvt** (`!(A|B|C)`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 picks the order to build; 6 of 6 scored states hit; the kit's rule: picks it, 6 of 6 states. 125 C: Algorithm 3 picks the order to build; 0 of 6 scored states hit, the misses' growing mechanism mostly junction (6 of 6); the kit's rule: picks it, 3 of 6 states.
- **crell_oai311** (`!(D&E&(A|B|C))`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 4 of 28 scored states hit, the misses' growing mechanism mostly junction (24 of 24); the kit's rule: picks it, 4 of 28 states. 125 C: Algorithm 3 picks the order to build; 3 of 28 scored states hit, the misses' growing mechanism mostly junction (25 of 25); the kit's rule: picks it, 28 of 28 states.
- **crell_oai311_hvt** (`!(D&E&(A|B|C))`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 picks the order to build; 7 of 31 scored states hit, the misses' growing mechanism mostly junction (24 of 24); the kit's rule: picks it, 8 of 31 states. 125 C: Algorithm 3 does not pick the order to build (its pick leaks 8.0 % more); 0 of 31 scored states hit, the misses' growing mechanism mostly junction (31 of 31); the kit's rule: picks it, 28 of 31 states.
- **crell_xor2** (`!((!A&!B)|(A&B))`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 2 of 2 scored states hit; the kit's rule: picks it, 2 of 2 states. 125 C: Algorithm 3 picks the order to build; 2 of 2 scored states hit; the kit's rule: picks it, 2 of 2 states.
- **crell_xor2_hvt** (`!((!A&!B)|(A&B))`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 picks the order to build; 4 of 4 scored states hit; the kit's rule: picks it, 4 of 4 states. 125 C: Algorithm 3 picks the order to build; 2 of 4 scored states hit, the misses' growing mechanism mostly junction (2 of 2); the kit's rule: picks it, 2 of 4 states.
- **crell_aoi221** (`!(E|(A&B)|(C&D))`, nfet_01v8 + pfet_01v8): 25 C: Algorithm 3 picks the order to build; 31 of 31 scored states hit; the kit's rule: picks it, 31 of 31 states. 125 C: Algorithm 3 picks the order to build; 23 of 31 scored states hit, the misses' growing mechanism mostly junction (8 of 8); the kit's rule: picks it, 31 of 31 states.
- **crell_aoi221_hvt** (`!(E|(A&B)|(C&D))`, nfet_01v8 + pfet_01v8_hvt): 25 C: Algorithm 3 does not pick the order to build (its pick leaks 62.8 % more); 12 of 31 scored states hit, the misses' growing mechanism mostly gidl (19 of 19); the kit's rule: does not pick it, 15 of 31 states. 125 C: Algorithm 3 does not pick the order to build (its pick leaks 15.5 % more); 0 of 31 scored states hit, the misses' growing mechanism mostly junction (31 of 31); the kit's rule: picks it, 25 of 31 states.

### Per state: steady states, bindings and each rule's verdict

Scored states only.  The off networks' non-conducting chains as the reference stands (CB1/CB2: conducting block of Algorithm 1's case 1 or 2, with its conducting (CT) and non-conducting (NCT) W/L; NCB with its W/L); the off networks from the output to the rail, each device with its steady state (LEAST, GATE, SUB1, SUB2, LG, RG), for the state's least-leaky order and the reference, and the mechanisms that carry the reference's leakage (5 % or more of it); what Algorithm 3 with the kit's n and the kit's rule build (`~`: either order); the verdicts in the order `bindings`, `alg3_n3`, `alg3_kit`, `alg3_total`, `kit`; where `alg3_kit` misses, the mechanism that grew most from the least-leaky order to its worst order.

#### crell_oai21: `!(A&(B|C))`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB (B\|C) W/L 8.67] | `nBCA_pABC`: PDN Y-(B:SUB2\|C:SUB2)-A:LEAST-VGND | PDN Y-A:SUB2-(B:LEAST\|C:LEAST)-VGND | channel 71 %, junction 28 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | +21.3 % / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | `nBCA_pABC`: PDN Y-(B:RG\|C:LG)-A:SUB1-VGND | PDN Y-A:SUB2-(B:LEAST\|C:GATE)-VGND | channel 98 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | `nBCA_pACB`: PDN Y-(B:LG\|C:RG)-A:SUB1-VGND | PDN Y-A:SUB2-(B:GATE\|C:LEAST)-VGND | channel 98 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C` | CBB [CB1 (B\|C) CT 8.67] NCBB [NCB A W/L 4.33] | `nBCA_pACB`: PDN Y-(B:LG\|C:LG)-A:SUB1-VGND | PDN Y-A:SUB2-(B:GATE\|C:GATE)-VGND | channel 98 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB (B\|C) W/L 8.67] | `nABC_pACB`: PDN Y-A:LG-(B:SUB1\|C:SUB1)-VGND | PDN Y-A:LG-(B:SUB1\|C:SUB1)-VGND | channel 96 % | PDN Y-A-(B\|C)-VGND | PDN Y-A-(B\|C)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | channel 100 % | PUN Y-(A\|(B-C))-VPWR | PUN Y-(A\|(B-C))-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nABC_pACB`: PUN Y-(A:SUB2\|(C:LG-B:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:SUB2-C:GATE))-VPWR | channel 100 % | PUN Y-(A\|(C-B))-VPWR | PUN Y-(A\|(C-B))-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB (B\|C) W/L 8.67] | `nABC_pACB`: PDN Y-A:SUB2-(B:LEAST\|C:LEAST)-VGND | PDN Y-A:SUB2-(B:LEAST\|C:LEAST)-VGND | junction 95 %, channel 5 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +76.8 % / +76.8 % / +76.8 % / hit / hit | junction +14.1 pA |
| 125 C | `!A&!B&C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | reference: PDN Y-A:SUB2-(B:LEAST\|C:GATE)-VGND | PDN Y-A:SUB2-(B:LEAST\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +160.8 % / +160.8 % / +160.8 % / +160.8 % / hit | junction +37.9 pA |
| 125 C | `!A&B&!C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | `nABC_pACB`: PDN Y-A:SUB2-(B:GATE\|C:LEAST)-VGND | PDN Y-A:SUB2-(B:GATE\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +160.8 % / +160.8 % / +160.8 % / +160.8 % / hit | junction +37.9 pA |
| 125 C | `!A&B&C` | CBB [CB1 (B\|C) CT 8.67] NCBB [NCB A W/L 4.33] | reference: PDN Y-A:SUB2-(B:GATE\|C:GATE)-VGND | PDN Y-A:SUB2-(B:GATE\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +161.7 % / +161.7 % / +161.7 % / +161.7 % / hit | junction +37.9 pA |
| 125 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB (B\|C) W/L 8.67] | `nBCA_pABC`: PDN Y-(B:SUB2\|C:SUB2)-A:GATE-VGND | PDN Y-A:LG-(B:SUB1\|C:SUB1)-VGND | junction 67 %, channel 33 % | PDN Y-A-(B\|C)-VGND | PDN Y-(B\|C)-A-VGND | +29.5 % / +29.5 % / +29.5 % / +29.5 % / hit | junction +19 pA |
| 125 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | `nBCA_pABC`: PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | channel 100 % | PUN Y-(A\|(B-C))-VPWR | PUN Y-(A\|(B-C))-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nBCA_pACB`: PUN Y-(A:SUB2\|(C:LG-B:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:SUB2-C:GATE))-VPWR | channel 100 % | PUN Y-(A\|(C-B))-VPWR | PUN Y-(A\|(C-B))-VPWR | hit / hit / hit / hit / hit |  |

#### crell_oai21_hvt: `!(A&(B|C))`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB (B\|C) W/L 8.67] | `nBCA_pACB`: PDN Y-(B:SUB2\|C:SUB2)-A:LEAST-VGND | PDN Y-A:SUB2-(B:LEAST\|C:LEAST)-VGND | channel 71 %, junction 28 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | +21.2 % / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | `nBCA_pACB`: PDN Y-(B:RG\|C:LG)-A:SUB1-VGND | PDN Y-A:SUB2-(B:LEAST\|C:GATE)-VGND | channel 98 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | `nBCA_pACB`: PDN Y-(B:LG\|C:RG)-A:SUB1-VGND | PDN Y-A:SUB2-(B:GATE\|C:LEAST)-VGND | channel 98 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C` | CBB [CB1 (B\|C) CT 8.67] NCBB [NCB A W/L 4.33] | `nBCA_pABC`: PDN Y-(B:LG\|C:LG)-A:SUB1-VGND | PDN Y-A:SUB2-(B:GATE\|C:GATE)-VGND | channel 98 % | PDN Y-(B\|C)-A-VGND | PDN Y-(B\|C)-A-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB (B\|C) W/L 8.67] | `nABC_pACB`: PDN Y-A:LG-(B:SUB1\|C:SUB1)-VGND | PDN Y-A:LG-(B:SUB1\|C:SUB1)-VGND | channel 96 % | PDN Y-A-(B\|C)-VGND | PDN Y-A-(B\|C)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | gidl 94 %, channel 6 % | PUN Y-(A\|(B-C))-VPWR | PUN Y-(A\|(B-C))-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nBCA_pACB`: PUN Y-(A:SUB2\|(C:LG-B:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:SUB2-C:GATE))-VPWR | gidl 96 % | PUN Y-(A\|(C-B))-VPWR | PUN Y-(A\|(C-B))-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB (B\|C) W/L 8.67] | `nABC_pACB`: PDN Y-A:SUB2-(B:LEAST\|C:LEAST)-VGND | PDN Y-A:SUB2-(B:LEAST\|C:LEAST)-VGND | junction 95 %, channel 5 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +76.8 % / +76.8 % / +76.8 % / hit / hit | junction +14.1 pA |
| 125 C | `!A&!B&C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | reference: PDN Y-A:SUB2-(B:LEAST\|C:GATE)-VGND | PDN Y-A:SUB2-(B:LEAST\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +160.8 % / +160.8 % / +160.8 % / +160.8 % / hit | junction +37.9 pA |
| 125 C | `!A&B&!C` | CBB [CB2 (B\|C) CT 4.33 NCT 4.33] NCBB [NCB A W/L 4.33] | reference: PDN Y-A:SUB2-(B:GATE\|C:LEAST)-VGND | PDN Y-A:SUB2-(B:GATE\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +160.8 % / +160.8 % / +160.8 % / +160.8 % / hit | junction +37.9 pA |
| 125 C | `!A&B&C` | CBB [CB1 (B\|C) CT 8.67] NCBB [NCB A W/L 4.33] | reference: PDN Y-A:SUB2-(B:GATE\|C:GATE)-VGND | PDN Y-A:SUB2-(B:GATE\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-(B\|C)-A-VGND | PDN Y-A-(B\|C)-VGND | +161.7 % / +161.7 % / +161.7 % / +161.7 % / hit | junction +37.9 pA |
| 125 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB (B\|C) W/L 8.67] | `nBCA_pACB`: PDN Y-(B:SUB2\|C:SUB2)-A:GATE-VGND | PDN Y-A:LG-(B:SUB1\|C:SUB1)-VGND | junction 67 %, channel 33 % | PDN Y-A-(B\|C)-VGND | PDN Y-(B\|C)-A-VGND | +29.5 % / +29.5 % / +29.5 % / +29.5 % / hit | junction +19 pA |
| 125 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:LG-C:SUB1))-VPWR | channel 87 %, junction 12 % | PUN Y-(A\|(B-C))-VPWR | PUN Y-(A\|(C-B))-VPWR | hit / hit / hit / hit / +4.3 % |  |
| 125 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nABC_pACB`: PUN Y-(A:SUB2\|(C:LG-B:SUB1))-VPWR | PUN Y-(A:SUB2\|(B:SUB2-C:GATE))-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|(C-B))-VPWR | PUN Y-(A\|(B-C))-VPWR | hit / hit / hit / hit / +4.3 % |  |

#### crell_aoi21: `!(A|(B&C))`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&C` | CBB [CB1 C CT 4.33] NCBB [NCB B W/L 4.33] | `nACB_pABC`: PDN Y-(A:SUB2\|(C:LG-B:SUB1))-VGND | PDN Y-(A:SUB2\|(B:SUB2-C:GATE))-VGND | channel 98 % | PDN Y-(A\|(C-B))-VGND | PDN Y-(A\|(C-B))-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB C W/L 4.33] | reference: PDN Y-(A:SUB2\|(B:LG-C:SUB1))-VGND | PDN Y-(A:SUB2\|(B:LG-C:SUB1))-VGND | channel 97 % | PDN Y-(A\|(B-C))-VGND | PDN Y-(A\|(B-C))-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB (B\|C) W/L 13.3] | reference: PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | channel 100 % | PUN Y-A-(B\|C)-VPWR | PUN Y-A-(B\|C)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C` | CBB [CB1 (B\|C) CT 13.3] NCBB [NCB A W/L 6.67] | `nABC_pBCA`: PUN Y-(B:LG\|C:LG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:GATE\|C:GATE)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nABC_pBCA`: PUN Y-(B:LG\|C:RG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:GATE\|C:LEAST)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nACB_pBCA`: PUN Y-(B:RG\|C:LG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:GATE)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&C` | CBB [] NCBB [NCB A W/L 6.67; NCB (B\|C) W/L 13.3] | `nACB_pBCA`: PUN Y-(B:SUB2\|C:SUB2)-A:LEAST-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:LEAST)-VPWR | channel 98 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | +67.9 % / hit / hit / hit / hit |  |
| 125 C | `!A&!B&C` | CBB [CB1 C CT 4.33] NCBB [NCB B W/L 4.33] | `nABC_pBCA`: PDN Y-(A:SUB2\|(B:SUB2-C:GATE))-VGND | PDN Y-(A:SUB2\|(B:SUB2-C:GATE))-VGND | channel 56 %, junction 44 % | PDN Y-(A\|(C-B))-VGND | PDN Y-(A\|(B-C))-VGND | +36.9 % / +36.9 % / +36.9 % / +36.9 % / hit | junction +19 pA |
| 125 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB C W/L 4.33] | `nACB_pABC`: PDN Y-(A:SUB2\|(C:SUB2-B:GATE))-VGND | PDN Y-(A:SUB2\|(B:LG-C:SUB1))-VGND | junction 64 %, channel 36 % | PDN Y-(A\|(B-C))-VGND | PDN Y-(A\|(C-B))-VGND | +36.9 % / +36.9 % / +36.9 % / +36.9 % / hit | junction +19 pA |
| 125 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB (B\|C) W/L 13.3] | reference: PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | channel 100 % | PUN Y-A-(B\|C)-VPWR | PUN Y-A-(B\|C)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&!C` | CBB [CB1 (B\|C) CT 13.3] NCBB [NCB A W/L 6.67] | `nACB_pBCA`: PUN Y-(B:LG\|C:LG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:GATE\|C:GATE)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nABC_pBCA`: PUN Y-(B:LG\|C:RG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:GATE\|C:LEAST)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&!C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nACB_pBCA`: PUN Y-(B:RG\|C:LG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:GATE)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&C` | CBB [] NCBB [NCB A W/L 6.67; NCB (B\|C) W/L 13.3] | `nABC_pBCA`: PUN Y-(B:SUB2\|C:SUB2)-A:LEAST-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:LEAST)-VPWR | channel 100 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | +74.0 % / hit / hit / hit / hit |  |

#### crell_aoi21_hvt: `!(A|(B&C))`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&C` | CBB [CB1 C CT 4.33] NCBB [NCB B W/L 4.33] | `nACB_pABC`: PDN Y-(A:SUB2\|(C:LG-B:SUB1))-VGND | PDN Y-(A:SUB2\|(B:SUB2-C:GATE))-VGND | channel 98 % | PDN Y-(A\|(C-B))-VGND | PDN Y-(A\|(C-B))-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB C W/L 4.33] | reference: PDN Y-(A:SUB2\|(B:LG-C:SUB1))-VGND | PDN Y-(A:SUB2\|(B:LG-C:SUB1))-VGND | channel 97 % | PDN Y-(A\|(B-C))-VGND | PDN Y-(A\|(B-C))-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB (B\|C) W/L 13.3] | reference: PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | gidl 69 %, channel 30 % | PUN Y-A-(B\|C)-VPWR | PUN Y-A-(B\|C)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C` | CBB [CB1 (B\|C) CT 13.3] NCBB [NCB A W/L 6.67] | `nABC_pBCA`: PUN Y-(B:LG\|C:LG)-A:SUB1-VPWR | PUN Y-A:SUB2-(B:GATE\|C:GATE)-VPWR | gidl 96 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nACB_pABC`: PUN Y-A:SUB2-(B:GATE\|C:LEAST)-VPWR | PUN Y-A:SUB2-(B:GATE\|C:LEAST)-VPWR | gidl 96 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | +11.9 % / +11.9 % / +11.9 % / +11.9 % / +11.9 % | gidl +197 fA |
| 25 C | `A&B&!C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nACB_pABC`: PUN Y-A:SUB2-(B:LEAST\|C:GATE)-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:GATE)-VPWR | gidl 96 % | PUN Y-(B\|C)-A-VPWR | PUN Y-(B\|C)-A-VPWR | +11.9 % / +11.9 % / +11.9 % / +11.9 % / +11.9 % | gidl +197 fA |
| 25 C | `A&B&C` | CBB [] NCBB [NCB A W/L 6.67; NCB (B\|C) W/L 13.3] | `nACB_pABC`: PUN Y-A:SUB2-(B:LEAST\|C:LEAST)-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:LEAST)-VPWR | gidl 99 % | PUN Y-(B\|C)-A-VPWR | PUN Y-A-(B\|C)-VPWR | +99.0 % / +99.0 % / +99.0 % / hit / hit | gidl +1.5 pA |
| 125 C | `!A&!B&C` | CBB [CB1 C CT 4.33] NCBB [NCB B W/L 4.33] | `nABC_pBCA`: PDN Y-(A:SUB2\|(B:SUB2-C:GATE))-VGND | PDN Y-(A:SUB2\|(B:SUB2-C:GATE))-VGND | channel 56 %, junction 44 % | PDN Y-(A\|(C-B))-VGND | PDN Y-(A\|(B-C))-VGND | +36.9 % / +36.9 % / +36.9 % / +36.9 % / hit | junction +19 pA |
| 125 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB C W/L 4.33] | `nACB_pBCA`: PDN Y-(A:SUB2\|(C:SUB2-B:GATE))-VGND | PDN Y-(A:SUB2\|(B:LG-C:SUB1))-VGND | junction 64 %, channel 36 % | PDN Y-(A\|(B-C))-VGND | PDN Y-(A\|(C-B))-VGND | +36.9 % / +36.9 % / +36.9 % / +36.9 % / hit | junction +19 pA |
| 125 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB (B\|C) W/L 13.3] | reference: PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | PUN Y-A:LG-(B:SUB1\|C:SUB1)-VPWR | channel 86 %, junction 14 % | PUN Y-A-(B\|C)-VPWR | PUN Y-(B\|C)-A-VPWR | hit / hit / hit / hit / +18.3 % |  |
| 125 C | `A&!B&!C` | CBB [CB1 (B\|C) CT 13.3] NCBB [NCB A W/L 6.67] | reference: PUN Y-A:SUB2-(B:GATE\|C:GATE)-VPWR | PUN Y-A:SUB2-(B:GATE\|C:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(B\|C)-A-VPWR | PUN Y-A-(B\|C)-VPWR | +4.9 % / +4.9 % / +4.9 % / +4.9 % / hit | junction +51.2 pA |
| 125 C | `A&!B&C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nACB_pABC`: PUN Y-A:SUB2-(B:GATE\|C:LEAST)-VPWR | PUN Y-A:SUB2-(B:GATE\|C:LEAST)-VPWR | channel 93 %, junction 6 % | PUN Y-(B\|C)-A-VPWR | PUN Y-A-(B\|C)-VPWR | +4.2 % / +4.2 % / +4.2 % / +4.2 % / hit | junction +51.2 pA |
| 125 C | `A&B&!C` | CBB [CB2 (B\|C) CT 6.67 NCT 6.67] NCBB [NCB A W/L 6.67] | `nACB_pABC`: PUN Y-A:SUB2-(B:LEAST\|C:GATE)-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(B\|C)-A-VPWR | PUN Y-A-(B\|C)-VPWR | +4.2 % / +4.2 % / +4.2 % / +4.2 % / hit | junction +51.2 pA |
| 125 C | `A&B&C` | CBB [] NCBB [NCB A W/L 6.67; NCB (B\|C) W/L 13.3] | reference: PUN Y-A:SUB2-(B:LEAST\|C:LEAST)-VPWR | PUN Y-A:SUB2-(B:LEAST\|C:LEAST)-VPWR | channel 58 %, junction 41 % | PUN Y-(B\|C)-A-VPWR | PUN Y-A-(B\|C)-VPWR | +5.7 % / +5.7 % / +5.7 % / hit / hit | junction +20.8 pA |

#### crell_nand3: `!(A&B&C)`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33; NCB C W/L 6.67] | `nBAC`: PDN Y-B:SUB2-A:LEAST-C:LEAST-VGND | PDN Y-A:SUB2-B:LEAST-C:LEAST-VGND | junction 57 %, channel 42 % | PDN Y-C-A~B-VGND | PDN Y-A~B-C-VGND | +12.2 % / hit / +7.0 % / hit / hit | junction +640 aA |
| 25 C | `!A&!B&C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 4.33; NCB B W/L 4.33] | `nBAC`: PDN Y-B:SUB2-A:LEAST-C:GATE-VGND | PDN Y-A:SUB2-B:LEAST-C:GATE-VGND | channel 62 %, junction 36 % | PDN Y-C-A~B-VGND | PDN Y-C-A~B-VGND | +34.3 % / +34.3 % / +34.3 % / +34.3 % / +34.3 % | junction +1.85 fA |
| 25 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33; NCB C W/L 6.67] | `nCAB`: PDN Y-C:SUB2-A:LEAST-B:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:LEAST-VGND | channel 62 %, junction 37 % | PDN Y-B-C-A-VGND | PDN Y-B-C-A-VGND | +41.3 % / +20.6 % / +20.6 % / +20.6 % / +20.6 % | junction +1.32 fA |
| 25 C | `!A&B&C` | CBB [CB1 B CT 4.33; CB1 C CT 6.67] NCBB [NCB A W/L 4.33] | `nBAC`: PDN Y-B:LG-A:SUB1-C:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:GATE-VGND | channel 98 % | PDN Y-C-B-A-VGND | PDN Y-C-B-A-VGND | +2.7 % / +2.2 % / +2.2 % / +2.2 % / +2.2 % | junction +1.88 fA |
| 25 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33; NCB C W/L 6.67] | `nCBA`: PDN Y-C:SUB2-B:LEAST-A:GATE-VGND | PDN Y-A:LG-B:SUB1-C:LEAST-VGND | channel 60 %, junction 40 % | PDN Y-A-C-B-VGND | PDN Y-A-C-B-VGND | +41.4 % / +20.7 % / +20.7 % / +20.7 % / +20.7 % | junction +1.32 fA |
| 25 C | `A&!B&C` | CBB [CB1 A CT 4.33; CB1 C CT 6.67] NCBB [NCB B W/L 4.33] | reference: PDN Y-A:LG-B:SUB1-C:GATE-VGND | PDN Y-A:LG-B:SUB1-C:GATE-VGND | channel 94 %, junction 6 % | PDN Y-C-A-B-VGND | PDN Y-C-A-B-VGND | +2.7 % / +2.2 % / +2.2 % / +2.2 % / +2.2 % | junction +1.88 fA |
| 25 C | `A&B&!C` | CBB [CB1 A CT 4.33; CB1 B CT 4.33] NCBB [NCB C W/L 6.67] | `nBAC`: PDN Y-B:LG-A:LG-C:SUB1-VGND | PDN Y-A:LG-B:LG-C:SUB1-VGND | channel 94 %, junction 6 % | PDN Y-A~B-C-VGND | PDN Y-A~B-C-VGND | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33; NCB C W/L 6.67] | `nBAC`: PDN Y-B:SUB2-A:LEAST-C:LEAST-VGND | PDN Y-A:SUB2-B:LEAST-C:LEAST-VGND | junction 100 % | PDN Y-C-A~B-VGND | PDN Y-A~B-C-VGND | +37.6 % / hit / +37.6 % / hit / hit | junction +6.36 pA |
| 125 C | `!A&!B&C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 4.33; NCB B W/L 4.33] | `nBAC`: PDN Y-B:SUB2-A:LEAST-C:GATE-VGND | PDN Y-A:SUB2-B:LEAST-C:GATE-VGND | junction 96 % | PDN Y-C-A~B-VGND | PDN Y-A~B-C-VGND | +148.8 % / +148.8 % / +148.8 % / +148.8 % / hit | junction +25.3 pA |
| 125 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33; NCB C W/L 6.67] | `nACB`: PDN Y-A:SUB2-C:LEAST-B:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:LEAST-VGND | junction 97 % | PDN Y-B-C-A-VGND | PDN Y-A-C-B-VGND | +132.8 % / +132.8 % / +132.8 % / +100.6 % / hit | junction +23.4 pA |
| 125 C | `!A&B&C` | CBB [CB1 B CT 4.33; CB1 C CT 6.67] NCBB [NCB A W/L 4.33] | `nACB`: PDN Y-A:SUB2-C:GATE-B:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:GATE-VGND | channel 56 %, junction 44 % | PDN Y-C-B-A-VGND | PDN Y-A-C-B-VGND | +193.4 % / +193.4 % / +193.4 % / +193.4 % / hit | junction +45.3 pA |
| 125 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33; NCB C W/L 6.67] | `nBCA`: PDN Y-B:SUB2-C:LEAST-A:GATE-VGND | PDN Y-A:LG-B:SUB1-C:LEAST-VGND | junction 98 % | PDN Y-A-C-B-VGND | PDN Y-B-C-A-VGND | +132.8 % / +132.8 % / +132.8 % / +100.6 % / hit | junction +23.4 pA |
| 125 C | `A&!B&C` | CBB [CB1 A CT 4.33; CB1 C CT 6.67] NCBB [NCB B W/L 4.33] | `nBCA`: PDN Y-B:SUB2-C:GATE-A:GATE-VGND | PDN Y-A:LG-B:SUB1-C:GATE-VGND | junction 75 %, channel 25 % | PDN Y-C-A-B-VGND | PDN Y-B-C-A-VGND | +193.4 % / +193.4 % / +193.4 % / +193.4 % / hit | junction +45.3 pA |
| 125 C | `A&B&!C` | CBB [CB1 A CT 4.33; CB1 B CT 4.33] NCBB [NCB C W/L 6.67] | `nCAB`: PDN Y-C:SUB2-A:GATE-B:GATE-VGND | PDN Y-A:LG-B:LG-C:SUB1-VGND | junction 79 %, channel 21 % | PDN Y-A~B-C-VGND | PDN Y-C-A~B-VGND | +104.8 % / +104.8 % / +104.8 % / +104.8 % / hit | junction +37.9 pA |

#### crell_nand3_hvt: `!(A&B&C)`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33; NCB C W/L 6.67] | `nBAC`: PDN Y-B:SUB2-A:LEAST-C:LEAST-VGND | PDN Y-A:SUB2-B:LEAST-C:LEAST-VGND | junction 57 %, channel 42 % | PDN Y-C-A~B-VGND | PDN Y-A~B-C-VGND | +12.2 % / hit / +7.3 % / hit / hit | junction +640 aA |
| 25 C | `!A&!B&C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 4.33; NCB B W/L 4.33] | `nBAC`: PDN Y-B:SUB2-A:LEAST-C:GATE-VGND | PDN Y-A:SUB2-B:LEAST-C:GATE-VGND | channel 62 %, junction 37 % | PDN Y-C-A~B-VGND | PDN Y-C-A~B-VGND | +34.1 % / +34.1 % / +34.1 % / +34.1 % / +34.1 % | junction +1.85 fA |
| 25 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33; NCB C W/L 6.67] | `nCAB`: PDN Y-C:SUB2-A:LEAST-B:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:LEAST-VGND | channel 62 %, junction 37 % | PDN Y-B-C-A-VGND | PDN Y-B-C-A-VGND | +41.5 % / +20.7 % / +20.7 % / +20.7 % / +20.7 % | junction +1.32 fA |
| 25 C | `!A&B&C` | CBB [CB1 B CT 4.33; CB1 C CT 6.67] NCBB [NCB A W/L 4.33] | `nBAC`: PDN Y-B:LG-A:SUB1-C:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:GATE-VGND | channel 98 % | PDN Y-C-B-A-VGND | PDN Y-C-B-A-VGND | +2.6 % / +2.2 % / +2.2 % / +2.2 % / +2.2 % | junction +1.88 fA |
| 25 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33; NCB C W/L 6.67] | `nCBA`: PDN Y-C:SUB2-B:LEAST-A:GATE-VGND | PDN Y-A:LG-B:SUB1-C:LEAST-VGND | channel 60 %, junction 40 % | PDN Y-A-C-B-VGND | PDN Y-A-C-B-VGND | +41.3 % / +20.5 % / +20.5 % / +20.5 % / +20.5 % | junction +1.32 fA |
| 25 C | `A&!B&C` | CBB [CB1 A CT 4.33; CB1 C CT 6.67] NCBB [NCB B W/L 4.33] | reference: PDN Y-A:LG-B:SUB1-C:GATE-VGND | PDN Y-A:LG-B:SUB1-C:GATE-VGND | channel 94 %, junction 6 % | PDN Y-C-A-B-VGND | PDN Y-C-A-B-VGND | +2.6 % / +2.2 % / +2.2 % / +2.2 % / +2.2 % | junction +1.88 fA |
| 25 C | `A&B&!C` | CBB [CB1 A CT 4.33; CB1 B CT 4.33] NCBB [NCB C W/L 6.67] | `nBAC`: PDN Y-B:LG-A:LG-C:SUB1-VGND | PDN Y-A:LG-B:LG-C:SUB1-VGND | channel 94 %, junction 6 % | PDN Y-A~B-C-VGND | PDN Y-A~B-C-VGND | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&!C` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33; NCB C W/L 6.67] | reference: PDN Y-A:SUB2-B:LEAST-C:LEAST-VGND | PDN Y-A:SUB2-B:LEAST-C:LEAST-VGND | junction 100 % | PDN Y-C-A~B-VGND | PDN Y-A~B-C-VGND | +37.6 % / hit / +37.6 % / hit / hit | junction +6.36 pA |
| 125 C | `!A&!B&C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 4.33; NCB B W/L 4.33] | reference: PDN Y-A:SUB2-B:LEAST-C:GATE-VGND | PDN Y-A:SUB2-B:LEAST-C:GATE-VGND | junction 96 % | PDN Y-C-A~B-VGND | PDN Y-A~B-C-VGND | +148.8 % / +148.8 % / +148.8 % / +148.8 % / hit | junction +25.3 pA |
| 125 C | `!A&B&!C` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33; NCB C W/L 6.67] | `nACB`: PDN Y-A:SUB2-C:LEAST-B:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:LEAST-VGND | junction 97 % | PDN Y-B-C-A-VGND | PDN Y-A-C-B-VGND | +132.8 % / +132.8 % / +132.8 % / +100.6 % / hit | junction +23.4 pA |
| 125 C | `!A&B&C` | CBB [CB1 B CT 4.33; CB1 C CT 6.67] NCBB [NCB A W/L 4.33] | reference: PDN Y-A:SUB2-B:GATE-C:GATE-VGND | PDN Y-A:SUB2-B:GATE-C:GATE-VGND | channel 56 %, junction 44 % | PDN Y-C-B-A-VGND | PDN Y-A-C-B-VGND | +193.4 % / +193.4 % / +193.4 % / +193.4 % / hit | junction +45.3 pA |
| 125 C | `A&!B&!C` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33; NCB C W/L 6.67] | `nBCA`: PDN Y-B:SUB2-C:LEAST-A:GATE-VGND | PDN Y-A:LG-B:SUB1-C:LEAST-VGND | junction 98 % | PDN Y-A-C-B-VGND | PDN Y-B-C-A-VGND | +132.8 % / +132.8 % / +132.8 % / +100.6 % / hit | junction +23.4 pA |
| 125 C | `A&!B&C` | CBB [CB1 A CT 4.33; CB1 C CT 6.67] NCBB [NCB B W/L 4.33] | `nBCA`: PDN Y-B:SUB2-C:GATE-A:GATE-VGND | PDN Y-A:LG-B:SUB1-C:GATE-VGND | junction 75 %, channel 25 % | PDN Y-C-A-B-VGND | PDN Y-B-C-A-VGND | +193.4 % / +193.4 % / +193.4 % / +193.4 % / hit | junction +45.3 pA |
| 125 C | `A&B&!C` | CBB [CB1 A CT 4.33; CB1 B CT 4.33] NCBB [NCB C W/L 6.67] | `nCBA`: PDN Y-C:SUB2-B:GATE-A:GATE-VGND | PDN Y-A:LG-B:LG-C:SUB1-VGND | junction 79 %, channel 21 % | PDN Y-A~B-C-VGND | PDN Y-C-A~B-VGND | +104.8 % / +104.8 % / +104.8 % / +104.8 % / hit | junction +37.9 pA |

#### crell_nor3: `!(A|B|C)`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&C` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-A:LG-B:LG-C:SUB1-VPWR | PUN Y-A:LG-B:LG-C:SUB1-VPWR | channel 100 % | PUN Y-A~B-C-VPWR | PUN Y-A~B-C-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `pACB`: PUN Y-A:LG-C:LG-B:SUB1-VPWR | PUN Y-A:LG-B:SUB1-C:GATE-VPWR | channel 100 % | PUN Y-A~C-B-VPWR | PUN Y-A~C-B-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB B W/L 6.67; NCB C W/L 6.67] | reference: PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | channel 99 % | PUN Y-A-B~C-VPWR | PUN Y-A-B~C-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `pBCA`: PUN Y-B:LG-C:LG-A:SUB1-VPWR | PUN Y-A:SUB2-B:GATE-C:GATE-VPWR | channel 100 % | PUN Y-B~C-A-VPWR | PUN Y-B~C-A-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB A W/L 6.67; NCB C W/L 6.67] | `pBCA`: PUN Y-B:LG-C:SUB1-A:LEAST-VPWR | PUN Y-A:SUB2-B:GATE-C:LEAST-VPWR | channel 96 % | PUN Y-B-A~C-VPWR | PUN Y-B-A~C-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 6.67; NCB B W/L 6.67] | `pCBA`: PUN Y-C:LG-B:SUB1-A:LEAST-VPWR | PUN Y-A:SUB2-B:LEAST-C:GATE-VPWR | channel 96 % | PUN Y-C-A~B-VPWR | PUN Y-C-A~B-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&C` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-A:LG-B:LG-C:SUB1-VPWR | PUN Y-A:LG-B:LG-C:SUB1-VPWR | channel 100 % | PUN Y-A~B-C-VPWR | PUN Y-A~B-C-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&!C` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `pCAB`: PUN Y-C:LG-A:LG-B:SUB1-VPWR | PUN Y-A:LG-B:SUB1-C:GATE-VPWR | channel 100 % | PUN Y-A~C-B-VPWR | PUN Y-A~C-B-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB B W/L 6.67; NCB C W/L 6.67] | reference: PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | channel 99 % | PUN Y-A-B~C-VPWR | PUN Y-A-B~C-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&!C` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `pBCA`: PUN Y-B:LG-C:LG-A:SUB1-VPWR | PUN Y-A:SUB2-B:GATE-C:GATE-VPWR | channel 100 % | PUN Y-B~C-A-VPWR | PUN Y-B~C-A-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB A W/L 6.67; NCB C W/L 6.67] | `pBAC`: PUN Y-B:LG-A:SUB1-C:LEAST-VPWR | PUN Y-A:SUB2-B:GATE-C:LEAST-VPWR | channel 99 % | PUN Y-B-A~C-VPWR | PUN Y-B-A~C-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 6.67; NCB B W/L 6.67] | `pCBA`: PUN Y-C:LG-B:SUB1-A:LEAST-VPWR | PUN Y-A:SUB2-B:LEAST-C:GATE-VPWR | channel 100 % | PUN Y-C-A~B-VPWR | PUN Y-C-A~B-VPWR | hit / hit / hit / hit / hit |  |

#### crell_nor3_hvt: `!(A|B|C)`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&C` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-A:LG-B:LG-C:SUB1-VPWR | PUN Y-A:LG-B:LG-C:SUB1-VPWR | gidl 66 %, channel 31 % | PUN Y-A~B-C-VPWR | PUN Y-A~B-C-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `pACB`: PUN Y-A:LG-C:LG-B:SUB1-VPWR | PUN Y-A:LG-B:SUB1-C:GATE-VPWR | gidl 72 %, channel 27 % | PUN Y-A~C-B-VPWR | PUN Y-A~C-B-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB B W/L 6.67; NCB C W/L 6.67] | reference: PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | gidl 93 % | PUN Y-A-B~C-VPWR | PUN Y-A-B~C-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `pBCA`: PUN Y-B:LG-C:LG-A:SUB1-VPWR | PUN Y-A:SUB2-B:GATE-C:GATE-VPWR | gidl 96 % | PUN Y-B~C-A-VPWR | PUN Y-B~C-A-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB A W/L 6.67; NCB C W/L 6.67] | `pBCA`: PUN Y-B:LG-C:SUB1-A:LEAST-VPWR | PUN Y-A:SUB2-B:GATE-C:LEAST-VPWR | gidl 99 % | PUN Y-B-A~C-VPWR | PUN Y-B-A~C-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 6.67; NCB B W/L 6.67] | `pCAB`: PUN Y-C:LG-A:SUB1-B:LEAST-VPWR | PUN Y-A:SUB2-B:LEAST-C:GATE-VPWR | gidl 99 % | PUN Y-C-A~B-VPWR | PUN Y-C-A~B-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&C` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | `pBCA`: PUN Y-B:LG-C:SUB1-A:GATE-VPWR | PUN Y-A:LG-B:LG-C:SUB1-VPWR | channel 71 %, junction 29 % | PUN Y-A~B-C-VPWR | PUN Y-C-A~B-VPWR | +10.7 % / +10.7 % / +10.7 % / +10.7 % / +8.9 % | junction +25.6 pA |
| 125 C | `!A&B&!C` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `pCBA`: PUN Y-C:LG-B:SUB1-A:GATE-VPWR | PUN Y-A:LG-B:SUB1-C:GATE-VPWR | channel 81 %, junction 19 % | PUN Y-A~C-B-VPWR | PUN Y-B-A~C-VPWR | +10.7 % / +10.7 % / +10.7 % / +10.7 % / +8.9 % | junction +25.6 pA |
| 125 C | `!A&B&C` | CBB [CB1 A CT 6.67] NCBB [NCB B W/L 6.67; NCB C W/L 6.67] | `pBCA`: PUN Y-B:SUB2-C:LEAST-A:GATE-VPWR | PUN Y-A:LG-B:SUB1-C:LEAST-VPWR | junction 66 %, channel 33 % | PUN Y-A-B~C-VPWR | PUN Y-B~C-A-VPWR | +35.4 % / +35.4 % / +35.4 % / +35.4 % / hit | junction +24.6 pA |
| 125 C | `A&!B&!C` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `pBAC`: PUN Y-B:LG-A:SUB1-C:GATE-VPWR | PUN Y-A:SUB2-B:GATE-C:GATE-VPWR | channel 93 %, junction 6 % | PUN Y-B~C-A-VPWR | PUN Y-A-B~C-VPWR | +10.7 % / +10.7 % / +10.7 % / +10.7 % / +8.9 % | junction +25.6 pA |
| 125 C | `A&!B&C` | CBB [CB1 B CT 6.67] NCBB [NCB A W/L 6.67; NCB C W/L 6.67] | `pACB`: PUN Y-A:SUB2-C:LEAST-B:GATE-VPWR | PUN Y-A:SUB2-B:GATE-C:LEAST-VPWR | junction 61 %, channel 37 % | PUN Y-B-A~C-VPWR | PUN Y-A~C-B-VPWR | +35.4 % / +35.4 % / +35.4 % / +35.4 % / hit | junction +24.6 pA |
| 125 C | `A&B&!C` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 6.67; NCB B W/L 6.67] | `pBAC`: PUN Y-B:SUB2-A:LEAST-C:GATE-VPWR | PUN Y-A:SUB2-B:LEAST-C:GATE-VPWR | junction 50 %, channel 48 % | PUN Y-C-A~B-VPWR | PUN Y-A~B-C-VPWR | +35.4 % / +35.4 % / +35.4 % / +35.4 % / hit | junction +24.6 pA |

#### crell_oai311: `!(D&E&(A|B|C))`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C&!D&!E` | CBB [] NCBB [NCB D W/L 4.33; NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nEDABC_pCABDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 59 %, channel 41 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +44.1 % / +1.6 % / +44.1 % / +1.6 % / +1.6 % | junction +2.12 fA |
| 25 C | `!A&!B&!C&!D&E` | CBB [CB1 E CT 4.33] NCBB [NCB D W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nABCDE_pABCDE`: PDN Y-(A:SUB2\|B:SUB2\|C:SUB2)-D:LEAST-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | channel 61 %, junction 39 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +27.0 % / +17.1 % / +17.1 % / +17.1 % / +17.1 % | junction +1.3 fA |
| 25 C | `!A&!B&!C&D&!E` | CBB [CB1 D CT 4.33] NCBB [NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nABCED_pABCDE`: PDN Y-(A:SUB2\|B:SUB2\|C:SUB2)-E:LEAST-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | channel 59 %, junction 41 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +27.2 % / +17.2 % / +17.2 % / +17.2 % / +17.2 % | junction +1.3 fA |
| 25 C | `!A&!B&!C&D&E` | CBB [CB1 D CT 4.33; CB1 E CT 4.33] NCBB [NCB (A\|B\|C) W/L 10.8] | `nEDABC_pBACDE`: PDN Y-E:LG-D:LG-(A:SUB1\|B:SUB1\|C:SUB1)-VGND | PDN Y-D:LG-E:LG-(A:SUB1\|B:SUB1\|C:SUB1)-VGND | channel 94 %, junction 6 % | PDN Y-D~E-(A\|B\|C)-VGND | PDN Y-D~E-(A\|B\|C)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +68.7 % / +68.7 % / +68.7 % / +68.7 % / +68.7 % | junction +3.53 fA |
| 25 C | `!A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33] | `nEDABC_pBACDE`: PDN Y-E:LG-D:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +5.3 % / +4.2 % / +4.2 % / +4.2 % / +4.2 % | junction +3.57 fA |
| 25 C | `!A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +5.3 % / +4.2 % / +4.2 % / +4.2 % / +4.2 % | junction +3.57 fA |
| 25 C | `!A&!B&C&D&E` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-((A:LG-B:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | channel 100 % | PUN Y-((A~B-C)\|D\|E)-VPWR | PUN Y-((A~B-C)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +68.8 % / +68.8 % / +68.8 % / +68.8 % / +68.8 % | junction +3.53 fA |
| 25 C | `!A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33] | `nEDABC_pBACDE`: PDN Y-E:LG-D:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +6.5 % / +6.1 % / +6.1 % / +6.1 % / +6.1 % | junction +3.57 fA |
| 25 C | `!A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +6.4 % / +6.1 % / +6.1 % / +6.1 % / +6.1 % | junction +3.57 fA |
| 25 C | `!A&B&!C&D&E` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nABCED_pCABDE`: PUN Y-((C:LG-A:LG-B:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:SUB1-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 100 % | PUN Y-((A~C-B)\|D\|E)-VPWR | PUN Y-((A~C-B)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pACBDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +69.1 % / +69.1 % / +69.1 % / +69.1 % / +69.1 % | junction +3.53 fA |
| 25 C | `!A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33] | `nEDABC_pBACDE`: PDN Y-E:LG-D:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +6.7 % / +6.7 % / +6.7 % / +6.7 % / +6.7 % | junction +3.57 fA |
| 25 C | `!A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB E W/L 4.33] | reference: PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +6.7 % / +6.7 % / +6.7 % / +6.7 % / +6.7 % | junction +3.57 fA |
| 25 C | `A&!B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +69.0 % / +69.0 % / +69.0 % / +69.0 % / +69.0 % | junction +3.53 fA |
| 25 C | `A&!B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33] | `nEDABC_pBACDE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +6.8 % / +6.7 % / +6.7 % / +6.7 % / +6.7 % | junction +3.57 fA |
| 25 C | `A&!B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +6.7 % / +6.7 % / +6.7 % / +6.7 % / +6.7 % | junction +3.57 fA |
| 25 C | `A&!B&!C&D&E` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `nDEABC_pBCADE`: PUN Y-((B:LG-C:LG-A:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:GATE-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 100 % | PUN Y-((B~C-A)\|D\|E)-VPWR | PUN Y-((B~C-A)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pCABDE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +69.2 % / +69.2 % / +69.2 % / +69.2 % / +69.2 % | junction +3.53 fA |
| 25 C | `A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +7.1 % / +7.1 % / +7.1 % / +7.1 % / +7.1 % | junction +3.57 fA |
| 25 C | `A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB E W/L 4.33] | reference: PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +7.1 % / +7.1 % / +7.1 % / +7.1 % / +7.1 % | junction +3.57 fA |
| 25 C | `A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pBACDE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +69.0 % / +69.0 % / +69.0 % / +69.0 % / +69.0 % | junction +3.53 fA |
| 25 C | `A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33] | `nEDABC_pACBDE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +7.5 % / +7.5 % / +7.5 % / +7.5 % / +7.5 % | junction +3.57 fA |
| 25 C | `A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +7.4 % / +7.4 % / +7.4 % / +7.4 % / +7.4 % | junction +3.57 fA |
| 25 C | `A&B&C&!D&!E` | CBB [CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pCABDE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 63 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +69.2 % / +69.2 % / +69.2 % / +69.2 % / +69.2 % | junction +3.54 fA |
| 25 C | `A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 98 % | PDN Y-(A\|B\|C)-E-D-VGND | PDN Y-(A\|B\|C)-E-D-VGND | +7.5 % / +7.0 % / +7.0 % / +7.0 % / +7.0 % | junction +3.57 fA |
| 25 C | `A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-(A\|B\|C)-D-E-VGND | PDN Y-(A\|B\|C)-D-E-VGND | +7.5 % / +7.0 % / +7.0 % / +7.0 % / +7.0 % | junction +3.57 fA |
| 125 C | `!A&!B&!C&!D&!E` | CBB [] NCBB [NCB D W/L 4.33; NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 100 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +136.6 % / hit / +136.6 % / hit / hit | junction +23.1 pA |
| 125 C | `!A&!B&!C&!D&E` | CBB [CB1 E CT 4.33] NCBB [NCB D W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nDABCE_pCABDE`: PDN Y-D:SUB2-(A:LEAST\|B:LEAST\|C:LEAST)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 97 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +205.2 % / +205.2 % / +205.2 % / +93.1 % / hit | junction +38.4 pA |
| 125 C | `!A&!B&!C&D&!E` | CBB [CB1 D CT 4.33] NCBB [NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nEABCD_pCABDE`: PDN Y-E:SUB2-(A:LEAST\|B:LEAST\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 98 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +205.2 % / +205.2 % / +205.2 % / +93.1 % / hit | junction +38.4 pA |
| 125 C | `!A&!B&!C&D&E` | CBB [CB1 D CT 4.33; CB1 E CT 4.33] NCBB [NCB (A\|B\|C) W/L 10.8] | `nABCED_pBACDE`: PDN Y-(A:SUB2\|B:SUB2\|C:SUB2)-E:GATE-D:GATE-VGND | PDN Y-D:LG-E:LG-(A:SUB1\|B:SUB1\|C:SUB1)-VGND | junction 76 %, channel 24 % | PDN Y-D~E-(A\|B\|C)-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +56.7 % / +56.7 % / +56.7 % / +56.7 % / hit | junction +37.9 pA |
| 125 C | `!A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pCABDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.0 % / +287.0 % / +287.0 % / +287.0 % / hit | junction +48.7 pA |
| 125 C | `!A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33] | `nDABCE_pCABDE`: PDN Y-D:SUB2-(A:LEAST\|B:LEAST\|C:GATE)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +300.9 % / +300.5 % / +300.5 % / +300.5 % / hit | junction +68.9 pA |
| 125 C | `!A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB E W/L 4.33] | `nEABCD_pCABDE`: PDN Y-E:SUB2-(A:LEAST\|B:LEAST\|C:GATE)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +300.9 % / +300.5 % / +300.5 % / +300.5 % / hit | junction +68.9 pA |
| 125 C | `!A&!B&C&D&E` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | reference: PUN Y-((A:LG-B:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | channel 100 % | PUN Y-((A~B-C)\|D\|E)-VPWR | PUN Y-((A~B-C)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | reference: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.5 % / +287.5 % / +287.5 % / +287.5 % / hit | junction +48.8 pA |
| 125 C | `!A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33] | `nDABCE_pBCADE`: PDN Y-D:SUB2-(A:LEAST\|B:GATE\|C:LEAST)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.5 % / +301.0 % / +301.0 % / +301.0 % / hit | junction +68.9 pA |
| 125 C | `!A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB E W/L 4.33] | `nEABCD_pBCADE`: PDN Y-E:SUB2-(A:LEAST\|B:GATE\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.5 % / +301.0 % / +301.0 % / +301.0 % / hit | junction +68.9 pA |
| 125 C | `!A&B&!C&D&E` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nDEABC_pACBDE`: PUN Y-((A:LG-C:LG-B:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:SUB1-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 100 % | PUN Y-((A~C-B)\|D\|E)-VPWR | PUN Y-((A~C-B)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.8 % / +287.8 % / +287.8 % / +287.8 % / hit | junction +48.8 pA |
| 125 C | `!A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33] | `nDABCE_pBCADE`: PDN Y-D:SUB2-(A:LEAST\|B:GATE\|C:GATE)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.8 % / +301.3 % / +301.3 % / +301.3 % / hit | junction +68.9 pA |
| 125 C | `!A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB E W/L 4.33] | `nEABCD_pBCADE`: PDN Y-E:SUB2-(A:LEAST\|B:GATE\|C:GATE)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.8 % / +301.3 % / +301.3 % / +301.3 % / hit | junction +68.9 pA |
| 125 C | `A&!B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.7 % / +287.7 % / +287.7 % / +287.7 % / hit | junction +48.8 pA |
| 125 C | `A&!B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33] | reference: PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.6 % / +301.2 % / +301.2 % / +301.2 % / hit | junction +68.9 pA |
| 125 C | `A&!B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB E W/L 4.33] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.6 % / +301.2 % / +301.2 % / +301.2 % / hit | junction +68.9 pA |
| 125 C | `A&!B&!C&D&E` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `nABCDE_pBCADE`: PUN Y-((B:LG-C:LG-A:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:GATE-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 100 % | PUN Y-((B~C-A)\|D\|E)-VPWR | PUN Y-((B~C-A)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pCABDE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +288.0 % / +288.0 % / +288.0 % / +288.0 % / hit | junction +48.8 pA |
| 125 C | `A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33] | `nDEABC_pCABDE`: PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.8 % / +301.4 % / +301.4 % / +301.4 % / hit | junction +68.9 pA |
| 125 C | `A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB E W/L 4.33] | `nEDABC_pCABDE`: PDN Y-E:SUB2-D:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.8 % / +301.4 % / +301.4 % / +301.4 % / hit | junction +68.9 pA |
| 125 C | `A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +288.2 % / +288.2 % / +288.2 % / +288.2 % / hit | junction +48.9 pA |
| 125 C | `A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33] | `nDABCE_pBACDE`: PDN Y-D:SUB2-(A:GATE\|B:GATE\|C:LEAST)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +302.0 % / +301.6 % / +301.6 % / +301.6 % / hit | junction +68.9 pA |
| 125 C | `A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB E W/L 4.33] | `nEABCD_pBACDE`: PDN Y-E:SUB2-(A:GATE\|B:GATE\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +302.0 % / +301.6 % / +301.6 % / +301.6 % / hit | junction +68.9 pA |
| 125 C | `A&B&C&!D&!E` | CBB [CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pCBADE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +288.3 % / +288.3 % / +288.3 % / +288.3 % / hit | junction +48.9 pA |
| 125 C | `A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33] | `nDEABC_pCBADE`: PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-(A\|B\|C)-E-D-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +302.1 % / +302.1 % / +302.1 % / +302.1 % / hit | junction +68.9 pA |
| 125 C | `A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB E W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:SUB2-D:GATE-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-(A\|B\|C)-D-E-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +302.1 % / +302.1 % / +302.1 % / +302.1 % / hit | junction +68.9 pA |

#### crell_oai311_hvt: `!(D&E&(A|B|C))`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C&!D&!E` | CBB [] NCBB [NCB D W/L 4.33; NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nDEABC_pCABDE`: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 58 %, channel 40 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +42.5 % / hit / +42.5 % / hit / hit | junction +2.12 fA |
| 25 C | `!A&!B&!C&!D&E` | CBB [CB1 E CT 4.33] NCBB [NCB D W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nABCDE_pBCADE`: PDN Y-(A:SUB2\|B:SUB2\|C:SUB2)-D:LEAST-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | channel 61 %, junction 39 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +26.0 % / +16.2 % / +16.2 % / +16.2 % / +16.2 % | junction +1.3 fA |
| 25 C | `!A&!B&!C&D&!E` | CBB [CB1 D CT 4.33] NCBB [NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nABCED_pABCDE`: PDN Y-(A:SUB2\|B:SUB2\|C:SUB2)-E:LEAST-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | channel 58 %, junction 41 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +26.1 % / +16.2 % / +16.2 % / +16.2 % / +16.2 % | junction +1.3 fA |
| 25 C | `!A&!B&!C&D&E` | CBB [CB1 D CT 4.33; CB1 E CT 4.33] NCBB [NCB (A\|B\|C) W/L 10.8] | `nEDABC_pACBDE`: PDN Y-E:LG-D:LG-(A:SUB1\|B:SUB1\|C:SUB1)-VGND | PDN Y-D:LG-E:LG-(A:SUB1\|B:SUB1\|C:SUB1)-VGND | channel 93 %, junction 6 % | PDN Y-D~E-(A\|B\|C)-VGND | PDN Y-D~E-(A\|B\|C)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pBCADE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 62 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +67.0 % / +67.0 % / +67.0 % / +67.0 % / +67.0 % | junction +3.53 fA |
| 25 C | `!A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33] | `nEDABC_pACBDE`: PDN Y-E:LG-D:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +5.2 % / +4.1 % / +4.1 % / +4.1 % / +4.1 % | junction +3.57 fA |
| 25 C | `!A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB E W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +5.1 % / +4.1 % / +4.1 % / +4.1 % / +4.1 % | junction +3.57 fA |
| 25 C | `!A&!B&C&D&E` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | `nDEABC_pBACDE`: PUN Y-((B:LG-A:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | gidl 95 % | PUN Y-((A~B-C)\|D\|E)-VPWR | PUN Y-((A~B-C)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 62 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +67.2 % / +67.2 % / +67.2 % / +67.2 % / +67.2 % | junction +3.53 fA |
| 25 C | `!A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33] | `nEDABC_pACBDE`: PDN Y-E:LG-D:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +6.3 % / +5.9 % / +5.9 % / +5.9 % / +5.9 % | junction +3.57 fA |
| 25 C | `!A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB E W/L 4.33] | `nDEABC_pBCADE`: PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +6.3 % / +6.0 % / +6.0 % / +6.0 % / +6.0 % | junction +3.57 fA |
| 25 C | `!A&B&!C&D&E` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nEDABC_pCABDE`: PUN Y-((C:LG-A:LG-B:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:SUB1-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | gidl 95 % | PUN Y-((A~C-B)\|D\|E)-VPWR | PUN Y-((A~C-B)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pCABDE`: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 62 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +68.5 % / +68.5 % / +68.5 % / +68.5 % / +68.5 % | junction +3.53 fA |
| 25 C | `!A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33] | `nEDABC_pBCADE`: PDN Y-E:LG-D:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +6.9 % / +6.9 % / +6.9 % / +6.9 % / +6.9 % | junction +3.57 fA |
| 25 C | `!A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB E W/L 4.33] | `nDEABC_pCBADE`: PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +6.9 % / +6.8 % / +6.8 % / +6.8 % / +6.8 % | junction +3.57 fA |
| 25 C | `!A&B&C&D&E` | CBB [CB1 A CT 6.67] NCBB [NCB B W/L 6.67; NCB C W/L 6.67] | `nABCDE_pABCDE`: PUN Y-((A:LG-B:SUB1-C:LEAST)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:SUB1-C:LEAST)\|D:SUB2\|E:SUB2)-VPWR | gidl 96 % | PUN Y-((A-B~C)\|D\|E)-VPWR | PUN Y-((A-B~C)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 62 %, junction 37 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +67.5 % / +67.5 % / +67.5 % / +67.5 % / +67.5 % | junction +3.53 fA |
| 25 C | `A&!B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33] | `nEDABC_pBACDE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +6.6 % / +6.5 % / +6.5 % / +6.5 % / +6.5 % | junction +3.57 fA |
| 25 C | `A&!B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB E W/L 4.33] | reference: PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +6.6 % / +6.6 % / +6.6 % / +6.6 % / +6.6 % | junction +3.57 fA |
| 25 C | `A&!B&!C&D&E` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `nDEABC_pCBADE`: PUN Y-((C:LG-B:LG-A:SUB1)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:GATE-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | gidl 96 % | PUN Y-((B~C-A)\|D\|E)-VPWR | PUN Y-((B~C-A)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pCABDE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 62 %, junction 36 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +68.1 % / +68.1 % / +68.1 % / +68.1 % / +68.1 % | junction +3.53 fA |
| 25 C | `A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33] | `nEDABC_pABCDE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +7.5 % / +7.5 % / +7.5 % / +7.5 % / +7.5 % | junction +3.57 fA |
| 25 C | `A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB E W/L 4.33] | reference: PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +7.3 % / +7.3 % / +7.3 % / +7.3 % / +7.3 % | junction +3.57 fA |
| 25 C | `A&!B&C&D&E` | CBB [CB1 B CT 6.67] NCBB [NCB A W/L 6.67; NCB C W/L 6.67] | `nABCED_pBCADE`: PUN Y-((B:LG-C:SUB1-A:LEAST)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:GATE-C:LEAST)\|D:SUB2\|E:SUB2)-VPWR | gidl 97 % | PUN Y-((B-A~C)\|D\|E)-VPWR | PUN Y-((B-A~C)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 62 %, junction 36 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +72.1 % / +72.1 % / +72.1 % / +72.1 % / +72.1 % | junction +3.53 fA |
| 25 C | `A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 98 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +7.8 % / +7.8 % / +7.8 % / +7.8 % / +7.8 % | junction +3.57 fA |
| 25 C | `A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 94 %, junction 6 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +8.2 % / +8.2 % / +8.2 % / +8.2 % / +8.2 % | junction +3.57 fA |
| 25 C | `A&B&!C&D&E` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 6.67; NCB B W/L 6.67] | `nEDABC_pCABDE`: PUN Y-((C:LG-A:SUB1-B:LEAST)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:LEAST-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | gidl 97 % | PUN Y-((C-A~B)\|D\|E)-VPWR | PUN Y-((C-A~B)\|D\|E)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&C&!D&!E` | CBB [CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 62 %, junction 36 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +67.0 % / +67.0 % / +67.0 % / +67.0 % / +67.0 % | junction +3.54 fA |
| 25 C | `A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33] | `nEDABC_pBCADE`: PDN Y-E:LG-D:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 98 % | PDN Y-(A\|B\|C)-E-D-VGND | PDN Y-(A\|B\|C)-E-D-VGND | +8.3 % / +7.5 % / +7.5 % / +7.5 % / +7.5 % | junction +3.57 fA |
| 25 C | `A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB E W/L 4.33] | `nDEABC_pBCADE`: PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 94 %, junction 6 % | PDN Y-(A\|B\|C)-D-E-VGND | PDN Y-(A\|B\|C)-D-E-VGND | +8.2 % / +7.6 % / +7.6 % / +7.6 % / +7.6 % | junction +3.57 fA |
| 125 C | `!A&!B&!C&!D&!E` | CBB [] NCBB [NCB D W/L 4.33; NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 100 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +136.6 % / hit / +136.6 % / hit / hit | junction +23.1 pA |
| 125 C | `!A&!B&!C&!D&E` | CBB [CB1 E CT 4.33] NCBB [NCB D W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nDABCE_pBACDE`: PDN Y-D:SUB2-(A:LEAST\|B:LEAST\|C:LEAST)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 97 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +205.2 % / +205.2 % / +205.2 % / +93.1 % / hit | junction +38.4 pA |
| 125 C | `!A&!B&!C&D&!E` | CBB [CB1 D CT 4.33] NCBB [NCB E W/L 4.33; NCB (A\|B\|C) W/L 10.8] | `nEABCD_pBACDE`: PDN Y-E:SUB2-(A:LEAST\|B:LEAST\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:LEAST)-VGND | junction 98 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +205.2 % / +205.2 % / +205.2 % / +93.1 % / hit | junction +38.4 pA |
| 125 C | `!A&!B&!C&D&E` | CBB [CB1 D CT 4.33; CB1 E CT 4.33] NCBB [NCB (A\|B\|C) W/L 10.8] | `nABCED_pBACDE`: PDN Y-(A:SUB2\|B:SUB2\|C:SUB2)-E:GATE-D:GATE-VGND | PDN Y-D:LG-E:LG-(A:SUB1\|B:SUB1\|C:SUB1)-VGND | junction 76 %, channel 24 % | PDN Y-D~E-(A\|B\|C)-VGND | PDN Y-(A\|B\|C)-D~E-VGND | +56.7 % / +56.7 % / +56.7 % / +56.7 % / hit | junction +37.9 pA |
| 125 C | `!A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:LEAST\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.0 % / +287.0 % / +287.0 % / +287.0 % / hit | junction +48.7 pA |
| 125 C | `!A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB D W/L 4.33] | `nDEABC_pBACDE`: PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:LEAST\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +300.9 % / +300.4 % / +300.4 % / +300.4 % / hit | junction +68.9 pA |
| 125 C | `!A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 2.8 NCT 8] NCBB [NCB E W/L 4.33] | `nEABCD_pBACDE`: PDN Y-E:SUB2-(A:LEAST\|B:LEAST\|C:GATE)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:LEAST\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +300.9 % / +300.5 % / +300.5 % / +300.5 % / hit | junction +68.9 pA |
| 125 C | `!A&!B&C&D&E` | CBB [CB1 A CT 6.67; CB1 B CT 6.67] NCBB [NCB C W/L 6.67] | `nDABCE_pBCADE`: PUN Y-((B:LG-C:SUB1-A:GATE)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:LG-C:SUB1)\|D:SUB2\|E:SUB2)-VPWR | channel 86 %, junction 14 % | PUN Y-((A~B-C)\|D\|E)-VPWR | PUN Y-((C-A~B)\|D\|E)-VPWR | +3.4 % / +3.4 % / +3.4 % / +3.4 % / +2.8 % | junction +25.6 pA |
| 125 C | `!A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nDEABC_pACBDE`: PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:LEAST)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.5 % / +287.5 % / +287.5 % / +287.5 % / hit | junction +48.8 pA |
| 125 C | `!A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB D W/L 4.33] | `nDEABC_pCABDE`: PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.5 % / +301.0 % / +301.0 % / +301.0 % / hit | junction +68.9 pA |
| 125 C | `!A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 3.67 NCT 7.13] NCBB [NCB E W/L 4.33] | `nEABCD_pACBDE`: PDN Y-E:SUB2-(A:LEAST\|B:GATE\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:LEAST)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.5 % / +301.0 % / +301.0 % / +301.0 % / hit | junction +68.9 pA |
| 125 C | `!A&B&!C&D&E` | CBB [CB1 A CT 6.67; CB1 C CT 6.67] NCBB [NCB B W/L 6.67] | `nEABCD_pCBADE`: PUN Y-((C:LG-B:SUB1-A:GATE)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:SUB1-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 89 %, junction 10 % | PUN Y-((A~C-B)\|D\|E)-VPWR | PUN Y-((B-A~C)\|D\|E)-VPWR | +3.4 % / +3.4 % / +3.4 % / +3.4 % / +2.8 % | junction +25.6 pA |
| 125 C | `!A&B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pABCDE`: PDN Y-E:SUB2-D:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:LEAST\|B:GATE\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.8 % / +287.8 % / +287.8 % / +287.8 % / hit | junction +48.8 pA |
| 125 C | `!A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB D W/L 4.33] | `nDABCE_pABCDE`: PDN Y-D:SUB2-(A:LEAST\|B:GATE\|C:GATE)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:LEAST\|B:GATE\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.8 % / +301.3 % / +301.3 % / +301.3 % / hit | junction +68.9 pA |
| 125 C | `!A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 6.47 NCT 4.33] NCBB [NCB E W/L 4.33] | `nEABCD_pACBDE`: PDN Y-E:SUB2-(A:LEAST\|B:GATE\|C:GATE)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:LEAST\|B:GATE\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.8 % / +301.3 % / +301.3 % / +301.3 % / hit | junction +68.9 pA |
| 125 C | `!A&B&C&D&E` | CBB [CB1 A CT 6.67] NCBB [NCB B W/L 6.67; NCB C W/L 6.67] | `nEDABC_pCBADE`: PUN Y-((C:SUB2-B:LEAST-A:GATE)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:LG-B:SUB1-C:LEAST)\|D:SUB2\|E:SUB2)-VPWR | channel 84 %, junction 16 % | PUN Y-((A-B~C)\|D\|E)-VPWR | PUN Y-((B~C-A)\|D\|E)-VPWR | +4.4 % / +4.4 % / +4.4 % / +4.4 % / hit | junction +24.6 pA |
| 125 C | `A&!B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pBCADE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:LEAST)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +287.7 % / +287.7 % / +287.7 % / +287.7 % / hit | junction +48.8 pA |
| 125 C | `A&!B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB D W/L 4.33] | `nDEABC_pCBADE`: PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.6 % / +301.2 % / +301.2 % / +301.2 % / hit | junction +68.9 pA |
| 125 C | `A&!B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 4.33 NCT 6.47] NCBB [NCB E W/L 4.33] | `nEABCD_pBCADE`: PDN Y-E:SUB2-(A:GATE\|B:LEAST\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:LEAST)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.6 % / +301.2 % / +301.2 % / +301.2 % / hit | junction +68.9 pA |
| 125 C | `A&!B&!C&D&E` | CBB [CB1 B CT 6.67; CB1 C CT 6.67] NCBB [NCB A W/L 6.67] | `nDEABC_pCABDE`: PUN Y-((C:LG-A:SUB1-B:GATE)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:GATE-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 93 %, junction 6 % | PUN Y-((B~C-A)\|D\|E)-VPWR | PUN Y-((A-B~C)\|D\|E)-VPWR | +3.4 % / +3.4 % / +3.4 % / +3.4 % / +2.8 % | junction +25.6 pA |
| 125 C | `A&!B&C&!D&!E` | CBB [CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:LEAST\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +288.0 % / +288.0 % / +288.0 % / +288.0 % / hit | junction +48.8 pA |
| 125 C | `A&!B&C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB D W/L 4.33] | `nDEABC_pCBADE`: PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +301.8 % / +301.4 % / +301.4 % / +301.4 % / hit | junction +68.9 pA |
| 125 C | `A&!B&C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 7.13 NCT 3.67] NCBB [NCB E W/L 4.33] | `nEDABC_pCBADE`: PDN Y-E:SUB2-D:GATE-(A:GATE\|B:LEAST\|C:GATE)-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:LEAST\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +301.8 % / +301.4 % / +301.4 % / +301.4 % / hit | junction +68.9 pA |
| 125 C | `A&!B&C&D&E` | CBB [CB1 B CT 6.67] NCBB [NCB A W/L 6.67; NCB C W/L 6.67] | `nEABCD_pCABDE`: PUN Y-((C:SUB2-A:LEAST-B:GATE)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:GATE-C:LEAST)\|D:SUB2\|E:SUB2)-VPWR | channel 85 %, junction 14 % | PUN Y-((B-A~C)\|D\|E)-VPWR | PUN Y-((A~C-B)\|D\|E)-VPWR | +4.4 % / +4.4 % / +4.4 % / +4.4 % / hit | junction +24.6 pA |
| 125 C | `A&B&!C&!D&!E` | CBB [CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | `nEDABC_pBCADE`: PDN Y-E:SUB2-D:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:LEAST)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +288.2 % / +288.2 % / +288.2 % / +288.2 % / hit | junction +48.9 pA |
| 125 C | `A&B&!C&!D&E` | CBB [CB1 E CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB D W/L 4.33] | `nDABCE_pACBDE`: PDN Y-D:SUB2-(A:GATE\|B:GATE\|C:LEAST)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:LEAST)-VGND | channel 56 %, junction 44 % | PDN Y-E-(A\|B\|C)-D-VGND | PDN Y-D-E-(A\|B\|C)-VGND | +302.0 % / +301.6 % / +301.6 % / +301.6 % / hit | junction +68.9 pA |
| 125 C | `A&B&!C&D&!E` | CBB [CB1 D CT 4.33; CB2 (A\|B\|C) CT 8 NCT 2.8] NCBB [NCB E W/L 4.33] | `nEABCD_pACBDE`: PDN Y-E:SUB2-(A:GATE\|B:GATE\|C:LEAST)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:LEAST)-VGND | junction 75 %, channel 25 % | PDN Y-D-(A\|B\|C)-E-VGND | PDN Y-E-D-(A\|B\|C)-VGND | +302.0 % / +301.6 % / +301.6 % / +301.6 % / hit | junction +68.9 pA |
| 125 C | `A&B&!C&D&E` | CBB [CB1 C CT 6.67] NCBB [NCB A W/L 6.67; NCB B W/L 6.67] | `nEDABC_pBACDE`: PUN Y-((B:SUB2-A:LEAST-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | PUN Y-((A:SUB2-B:LEAST-C:GATE)\|D:SUB2\|E:SUB2)-VPWR | channel 88 %, junction 11 % | PUN Y-((C-A~B)\|D\|E)-VPWR | PUN Y-((A~B-C)\|D\|E)-VPWR | +4.4 % / +4.4 % / +4.4 % / +4.4 % / hit | junction +24.6 pA |
| 125 C | `A&B&C&!D&!E` | CBB [CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33; NCB E W/L 4.33] | reference: PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | PDN Y-D:SUB2-E:LEAST-(A:GATE\|B:GATE\|C:GATE)-VGND | junction 96 % | PDN Y-(A\|B\|C)-D~E-VGND | PDN Y-D~E-(A\|B\|C)-VGND | +288.3 % / +288.3 % / +288.3 % / +288.3 % / hit | junction +48.9 pA |
| 125 C | `A&B&C&!D&E` | CBB [CB1 E CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB D W/L 4.33] | `nDABCE_pBACDE`: PDN Y-D:SUB2-(A:GATE\|B:GATE\|C:GATE)-E:GATE-VGND | PDN Y-D:SUB2-E:GATE-(A:GATE\|B:GATE\|C:GATE)-VGND | channel 56 %, junction 44 % | PDN Y-(A\|B\|C)-E-D-VGND | PDN Y-D-(A\|B\|C)-E-VGND | +302.1 % / +302.1 % / +302.1 % / +302.1 % / hit | junction +68.9 pA |
| 125 C | `A&B&C&D&!E` | CBB [CB1 D CT 4.33; CB1 (A\|B\|C) CT 10.8] NCBB [NCB E W/L 4.33] | `nEABCD_pBACDE`: PDN Y-E:SUB2-(A:GATE\|B:GATE\|C:GATE)-D:GATE-VGND | PDN Y-D:LG-E:SUB1-(A:GATE\|B:GATE\|C:GATE)-VGND | junction 75 %, channel 25 % | PDN Y-(A\|B\|C)-D-E-VGND | PDN Y-E-(A\|B\|C)-D-VGND | +302.1 % / +302.1 % / +302.1 % / +302.1 % / hit | junction +68.9 pA |

#### crell_xor2: `!((!A&!B)|(A&B))`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB (An\|Bn) W/L 13.3] | reference: PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | channel 100 % | PUN X-(A\|B)-(An\|Bn)-VPWR | PUN X-(A\|B)-(An\|Bn)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B` | CBB [CB1 (An\|Bn) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nA_B_An_Bn_pAn_Bn_A_B`: PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(An:LG\|Bn:LG)-(A:SUB1\|B:SUB1)-VPWR | PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(A:SUB2\|B:SUB2)-(An:GATE\|Bn:GATE)-VPWR | channel 100 % | PUN X-(An\|Bn)-(A\|B)-VPWR | PUN X-(An\|Bn)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB (An\|Bn) W/L 13.3] | reference: PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | channel 100 % | PUN X-(A\|B)-(An\|Bn)-VPWR | PUN X-(A\|B)-(An\|Bn)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B` | CBB [CB1 (An\|Bn) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nA_B_An_Bn_pAn_Bn_A_B`: PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(An:LG\|Bn:LG)-(A:SUB1\|B:SUB1)-VPWR | PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(A:SUB2\|B:SUB2)-(An:GATE\|Bn:GATE)-VPWR | channel 100 % | PUN X-(An\|Bn)-(A\|B)-VPWR | PUN X-(An\|Bn)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |

#### crell_xor2_hvt: `!((!A&!B)|(A&B))`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB (An\|Bn) W/L 13.3] | `nB_A_An_Bn_pA_B_An_Bn`: PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | gidl 65 %, channel 33 % | PUN X-(A\|B)-(An\|Bn)-VPWR | PUN X-(A\|B)-(An\|Bn)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 An CT 4.33] NCBB [NCB Bn W/L 4.33] | `nB_A_An_Bn_pAn_Bn_A_B`: PDN An-A:SUB2-VGND; PUN Bn-B:SUB2-VPWR; PDN X-((B:LG-A:SUB1)\|(An:LG-Bn:SUB1))-VGND | PDN An-A:SUB2-VGND; PUN Bn-B:SUB2-VPWR; PDN X-((A:SUB2-B:GATE)\|(An:LG-Bn:SUB1))-VGND | gidl 90 %, channel 9 % | PDN X-((B-A)\|(An-Bn))-VGND | PDN X-((B-A)\|(An-Bn))-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 Bn CT 4.33] NCBB [NCB An W/L 4.33] | `nA_B_Bn_An_pA_B_An_Bn`: PUN An-A:SUB2-VPWR; PDN Bn-B:SUB2-VGND; PDN X-((A:LG-B:SUB1)\|(Bn:LG-An:SUB1))-VGND | PUN An-A:SUB2-VPWR; PDN Bn-B:SUB2-VGND; PDN X-((A:LG-B:SUB1)\|(An:SUB2-Bn:GATE))-VGND | gidl 90 %, channel 9 % | PDN X-((A-B)\|(Bn-An))-VGND | PDN X-((A-B)\|(Bn-An))-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&B` | CBB [CB1 (An\|Bn) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nA_B_An_Bn_pAn_Bn_A_B`: PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(An:LG\|Bn:LG)-(A:SUB1\|B:SUB1)-VPWR | PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(A:SUB2\|B:SUB2)-(An:GATE\|Bn:GATE)-VPWR | gidl 96 % | PUN X-(An\|Bn)-(A\|B)-VPWR | PUN X-(An\|Bn)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB (An\|Bn) W/L 13.3] | reference: PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | PDN An-A:SUB2-VGND; PDN Bn-B:SUB2-VGND; PUN X-(A:LG\|B:LG)-(An:SUB1\|Bn:SUB1)-VPWR | channel 78 %, junction 22 % | PUN X-(A\|B)-(An\|Bn)-VPWR | PUN X-(An\|Bn)-(A\|B)-VPWR | hit / hit / hit / hit / +8.4 % |  |
| 125 C | `!A&B` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 An CT 4.33] NCBB [NCB Bn W/L 4.33] | `nA_B_Bn_An_pAn_Bn_A_B`: PDN An-A:SUB2-VGND; PUN Bn-B:SUB2-VPWR; PDN X-((A:SUB2-B:GATE)\|(Bn:SUB2-An:GATE))-VGND | PDN An-A:SUB2-VGND; PUN Bn-B:SUB2-VPWR; PDN X-((A:SUB2-B:GATE)\|(An:LG-Bn:SUB1))-VGND | channel 76 %, junction 23 % | PDN X-((B-A)\|(An-Bn))-VGND | PDN X-((A-B)\|(Bn-An))-VGND | +14.7 % / +14.7 % / +14.7 % / +14.7 % / hit | junction +37.9 pA |
| 125 C | `A&!B` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 Bn CT 4.33] NCBB [NCB An W/L 4.33] | `nB_A_An_Bn_pA_B_An_Bn`: PUN An-A:SUB2-VPWR; PDN Bn-B:SUB2-VGND; PDN X-((B:SUB2-A:GATE)\|(An:SUB2-Bn:GATE))-VGND | PUN An-A:SUB2-VPWR; PDN Bn-B:SUB2-VGND; PDN X-((A:LG-B:SUB1)\|(An:SUB2-Bn:GATE))-VGND | channel 76 %, junction 23 % | PDN X-((A-B)\|(Bn-An))-VGND | PDN X-((B-A)\|(An-Bn))-VGND | +14.7 % / +14.7 % / +14.7 % / +14.7 % / hit | junction +37.9 pA |
| 125 C | `A&B` | CBB [CB1 (An\|Bn) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nA_B_An_Bn_pAn_Bn_A_B`: PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(An:LG\|Bn:LG)-(A:SUB1\|B:SUB1)-VPWR | PUN An-A:SUB2-VPWR; PUN Bn-B:SUB2-VPWR; PUN X-(A:SUB2\|B:SUB2)-(An:GATE\|Bn:GATE)-VPWR | channel 93 %, junction 6 % | PUN X-(An\|Bn)-(A\|B)-VPWR | PUN X-(A\|B)-(An\|Bn)-VPWR | hit / hit / hit / hit / +4.9 % |  |

#### crell_aoi221: `!(E|(A&B)|(C&D))`, nfet_01v8 + pfet_01v8

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nBACDE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:LG\|B:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&!C&D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBADCE_pEABCD`: PDN Y-((B:SUB2-A:LEAST)\|(D:LG-C:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 96 % | PDN Y-((A~B)\|(D-C)\|E)-VGND | PDN Y-((A~B)\|(D-C)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&!C&D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:LG\|D:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +2.3 % / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&!D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBACDE_pABECD`: PDN Y-((B:SUB2-A:LEAST)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | channel 95 %, junction 5 % | PDN Y-((A~B)\|(C-D)\|E)-VGND | PDN Y-((A~B)\|(C-D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:RG\|D:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +2.3 % / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB1 (A\|B) CT 13.3] NCBB [NCB (C\|D) W/L 13.3] | `nABCDE_pABECD`: PUN Y-(A:LG\|B:LG)-E:LG-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:LG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | channel 100 % | PUN Y-(A\|B)-E-(C\|D)-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +2.4 % / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&D&E` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:SUB1\|D:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | channel 98 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +72.8 % / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nBADCE_pEABCD`: PDN Y-((B:LG-A:SUB1)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | channel 96 % | PDN Y-((B-A)\|(C~D)\|E)-VGND | PDN Y-((B-A)\|(C~D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nBACDE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:LG\|B:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +2.3 % / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBADCE_pCDEAB`: PDN Y-((B:LG-A:SUB1)\|(D:LG-C:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 98 % | PDN Y-((B-A)\|(D-C)\|E)-VGND | PDN Y-((B-A)\|(D-C)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBADCE_pCDABE`: PUN Y-(C:LG\|D:RG)-(A:LG\|B:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBACDE_pABECD`: PDN Y-((B:LG-A:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | channel 97 % | PDN Y-((B-A)\|(C-D)\|E)-VGND | PDN Y-((B-A)\|(C-D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBACDE_pABCDE`: PUN Y-(A:LG\|B:RG)-(C:RG\|D:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nBACDE_pEABCD`: PUN Y-E:LG-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-VPWR | channel 100 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pABCDE`: PUN Y-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | channel 98 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +69.8 % / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | reference: PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | channel 95 %, junction 5 % | PDN Y-((A-B)\|(C~D)\|E)-VGND | PDN Y-((A-B)\|(C~D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nABCDE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:RG\|B:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +2.3 % / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nABDCE_pABECD`: PDN Y-((A:LG-B:SUB1)\|(D:LG-C:SUB1)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 97 % | PDN Y-((A-B)\|(D-C)\|E)-VGND | PDN Y-((A-B)\|(D-C)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pCDABE`: PUN Y-(C:LG\|D:RG)-(A:RG\|B:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | reference: PDN Y-((A:LG-B:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | channel 96 % | PDN Y-((A-B)\|(C-D)\|E)-VGND | PDN Y-((A-B)\|(C-D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBADCE_pABCDE`: PUN Y-(A:RG\|B:LG)-(C:RG\|D:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nABDCE_pEABCD`: PUN Y-E:LG-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | channel 100 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pABCDE`: PUN Y-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | channel 98 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +69.8 % / hit / hit / hit / hit |  |
| 25 C | `A&B&!C&!D&!E` | CBB [CB1 E CT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nABCDE_pCDEAB`: PUN Y-(C:LG\|D:LG)-E:LG-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-E-(A\|B)-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +2.4 % / hit / hit / hit / hit |  |
| 25 C | `A&B&!C&!D&E` | CBB [CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABDCE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:SUB1\|B:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | channel 98 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +72.8 % / hit / hit / hit / hit |  |
| 25 C | `A&B&!C&D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | `nABDCE_pECDAB`: PUN Y-E:LG-(C:LG\|D:RG)-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&!C&D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nBACDE_pCDABE`: PUN Y-(C:LG\|D:RG)-(A:SUB1\|B:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | channel 98 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +69.8 % / hit / hit / hit / hit |  |
| 25 C | `A&B&C&!D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | `nABCDE_pECDAB`: PUN Y-E:LG-(C:RG\|D:LG)-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&C&!D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABDCE_pCDABE`: PUN Y-(C:RG\|D:LG)-(A:SUB1\|B:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | channel 98 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +69.8 % / hit / hit / hit / hit |  |
| 25 C | `A&B&C&D&!E` | CBB [CB1 E CT 6.67] NCBB [NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nABDCE_pEABCD`: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | channel 99 % | PUN Y-E-(A\|B)~(C\|D)-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&C&D&E` | CBB [] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nBACDE_pCDABE`: PUN Y-(C:SUB2\|D:SUB2)-(A:LEAST\|B:LEAST)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | channel 96 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +37.9 % / +37.9 % / hit / hit / hit |  |
| 125 C | `!A&!B&!C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nABCDE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:LG\|D:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&!B&!C&D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBACDE_pABCDE`: PDN Y-((B:SUB2-A:LEAST)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((A~B)\|(D-C)\|E)-VGND | PDN Y-((A~B)\|(C-D)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `!A&!B&!C&D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:LG\|D:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +1.2 % / hit / hit / hit / hit |  |
| 125 C | `!A&!B&C&!D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nABDCE_pABCDE`: PDN Y-((A:SUB2-B:LEAST)\|(D:SUB2-C:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | junction 71 %, channel 29 % | PDN Y-((A~B)\|(C-D)\|E)-VGND | PDN Y-((A~B)\|(D-C)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `!A&!B&C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:RG\|D:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +1.2 % / hit / hit / hit / hit |  |
| 125 C | `!A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB1 (A\|B) CT 13.3] NCBB [NCB (C\|D) W/L 13.3] | `nABCDE_pABECD`: PUN Y-(A:LG\|B:LG)-E:LG-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:LG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | channel 100 % | PUN Y-(A\|B)-E-(C\|D)-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +1.4 % / hit / hit / hit / hit |  |
| 125 C | `!A&!B&C&D&E` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:SUB1\|D:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | channel 99 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +70.6 % / hit / hit / hit / hit |  |
| 125 C | `!A&B&!C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nABDCE_pEABCD`: PDN Y-((A:SUB2-B:GATE)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((B-A)\|(C~D)\|E)-VGND | PDN Y-((A-B)\|(C~D)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `!A&B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nBACDE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:LG\|B:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +1.2 % / hit / hit / hit / hit |  |
| 125 C | `!A&B&!C&D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nABCDE_pCDABE`: PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 56 %, junction 44 % | PDN Y-((B-A)\|(D-C)\|E)-VGND | PDN Y-((A-B)\|(C-D)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `!A&B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pABCDE`: PUN Y-(A:LG\|B:RG)-(C:LG\|D:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nABDCE_pCDEAB`: PDN Y-((A:SUB2-B:GATE)\|(D:SUB2-C:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((B-A)\|(C-D)\|E)-VGND | PDN Y-((A-B)\|(D-C)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `!A&B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pCDABE`: PUN Y-(C:RG\|D:LG)-(A:LG\|B:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nBACDE_pEABCD`: PUN Y-E:LG-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-VPWR | channel 100 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `!A&B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nBACDE_pABCDE`: PUN Y-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | channel 99 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +70.0 % / hit / hit / hit / hit |  |
| 125 C | `A&!B&!C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nBADCE_pEABCD`: PDN Y-((B:SUB2-A:GATE)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | junction 71 %, channel 29 % | PDN Y-((A-B)\|(C~D)\|E)-VGND | PDN Y-((B-A)\|(C~D)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `A&!B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nABCDE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:RG\|B:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +1.2 % / hit / hit / hit / hit |  |
| 125 C | `A&!B&!C&D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBACDE_pCDEAB`: PDN Y-((B:SUB2-A:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((A-B)\|(D-C)\|E)-VGND | PDN Y-((B-A)\|(C-D)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `A&!B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pABCDE`: PUN Y-(A:RG\|B:LG)-(C:LG\|D:RG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBADCE_pCDEAB`: PDN Y-((B:SUB2-A:GATE)\|(D:SUB2-C:GATE)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | junction 68 %, channel 32 % | PDN Y-((A-B)\|(C-D)\|E)-VGND | PDN Y-((B-A)\|(D-C)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `A&!B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBADCE_pCDABE`: PUN Y-(C:RG\|D:LG)-(A:RG\|B:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | reference: PUN Y-E:LG-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | channel 100 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&!B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pABCDE`: PUN Y-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | channel 99 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +70.0 % / hit / hit / hit / hit |  |
| 125 C | `A&B&!C&!D&!E` | CBB [CB1 E CT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nABCDE_pCDEAB`: PUN Y-(C:LG\|D:LG)-E:LG-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-E-(A\|B)-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +1.4 % / hit / hit / hit / hit |  |
| 125 C | `A&B&!C&!D&E` | CBB [CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABCDE_pCDABE`: PUN Y-(C:LG\|D:LG)-(A:SUB1\|B:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +70.6 % / hit / hit / hit / hit |  |
| 125 C | `A&B&!C&D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | `nABDCE_pECDAB`: PUN Y-E:LG-(C:LG\|D:RG)-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&!C&D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nBACDE_pCDABE`: PUN Y-(C:LG\|D:RG)-(A:SUB1\|B:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +70.0 % / hit / hit / hit / hit |  |
| 125 C | `A&B&C&!D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | `nABCDE_pECDAB`: PUN Y-E:LG-(C:RG\|D:LG)-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&C&!D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABCDE_pCDABE`: PUN Y-(C:RG\|D:LG)-(A:SUB1\|B:SUB1)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | channel 100 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +70.0 % / hit / hit / hit / hit |  |
| 125 C | `A&B&C&D&!E` | CBB [CB1 E CT 6.67] NCBB [NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nBACDE_pEABCD`: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | channel 99 % | PUN Y-E-(A\|B)~(C\|D)-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 125 C | `A&B&C&D&E` | CBB [] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nBACDE_pABCDE`: PUN Y-(A:SUB2\|B:SUB2)-(C:LEAST\|D:LEAST)-E:LEAST-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | channel 99 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +42.7 % / +42.7 % / hit / hit / hit |  |

#### crell_aoi221_hvt: `!(E|(A&B)|(C&D))`, nfet_01v8 + pfet_01v8_hvt

| T | state | bindings | least leaky | reference | reference leaks by | `alg3_kit` builds | `kit` builds | verdicts | `alg3_kit` miss |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | `!A&!B&!C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nABCDE_pABCDE`: PUN Y-(A:LG\|B:LG)-(C:LG\|D:LG)-E:SUB1-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:GATE)-VPWR | gidl 96 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&!C&D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBADCE_pEABCD`: PDN Y-((B:SUB2-A:LEAST)\|(D:LG-C:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 96 % | PDN Y-((A~B)\|(D-C)\|E)-VGND | PDN Y-((A~B)\|(D-C)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&!C&D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBACDE_pABECD`: PUN Y-(A:LG\|B:LG)-E:SUB1-(C:GATE\|D:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | gidl 96 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +904.8 % / +82.4 % / +82.4 % / +82.4 % / +82.4 % | gidl +141 fA |
| 25 C | `!A&!B&C&!D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBACDE_pCDABE`: PDN Y-((B:SUB2-A:LEAST)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | channel 95 %, junction 5 % | PDN Y-((A~B)\|(C-D)\|E)-VGND | PDN Y-((A~B)\|(C-D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pABECD`: PUN Y-(A:LG\|B:LG)-E:SUB1-(C:LEAST\|D:GATE)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | gidl 96 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +904.8 % / +82.4 % / +82.4 % / +82.4 % / +82.4 % | gidl +141 fA |
| 25 C | `!A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB1 (A\|B) CT 13.3] NCBB [NCB (C\|D) W/L 13.3] | `nABCDE_pABECD`: PUN Y-(A:LG\|B:LG)-E:LG-(C:SUB1\|D:SUB1)-VPWR | PUN Y-E:LG-(A:LG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | gidl 65 %, channel 32 % | PUN Y-(A\|B)-E-(C\|D)-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +2.8 % / hit / hit / hit / hit |  |
| 25 C | `!A&!B&C&D&E` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pABECD`: PUN Y-(A:LG\|B:LG)-E:SUB1-(C:LEAST\|D:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | gidl 99 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +67.0 % / +67.0 % / +67.0 % / hit / hit | gidl +101 fA |
| 25 C | `!A&B&!C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nBADCE_pCDABE`: PDN Y-((B:LG-A:SUB1)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | channel 96 % | PDN Y-((B-A)\|(C~D)\|E)-VGND | PDN Y-((B-A)\|(C~D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nABDCE_pCDEAB`: PUN Y-(C:LG\|D:LG)-E:SUB1-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | gidl 96 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +904.1 % / +82.2 % / +82.2 % / +82.2 % / +82.2 % | gidl +141 fA |
| 25 C | `!A&B&!C&D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBADCE_pABCDE`: PDN Y-((B:LG-A:SUB1)\|(D:LG-C:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 98 % | PDN Y-((B-A)\|(D-C)\|E)-VGND | PDN Y-((B-A)\|(D-C)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pECDAB`: PUN Y-E:SUB2-(C:GATE\|D:LEAST)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | gidl 96 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +20.1 % / +20.1 % / +20.1 % / +20.1 % / +20.1 % | gidl +323 fA |
| 25 C | `!A&B&C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBACDE_pABECD`: PDN Y-((B:LG-A:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | channel 97 % | PDN Y-((B-A)\|(C-D)\|E)-VGND | PDN Y-((B-A)\|(C-D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `!A&B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:GATE)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | gidl 96 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +20.1 % / +20.1 % / +20.1 % / +20.1 % / +20.1 % | gidl +323 fA |
| 25 C | `!A&B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nABCDE_pECDAB`: PUN Y-E:LG-(C:SUB1\|D:SUB1)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:LG-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-VPWR | gidl 78 %, channel 21 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +561.8 % / +37.4 % / +37.4 % / +37.4 % / +37.4 % | gidl +103 fA |
| 25 C | `!A&B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABCDE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | gidl 99 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +18.5 % / +18.5 % / +18.5 % / +13.5 % / +13.5 % | gidl +281 fA |
| 25 C | `A&!B&!C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nABDCE_pCDABE`: PDN Y-((A:LG-B:SUB1)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | channel 95 %, junction 5 % | PDN Y-((A-B)\|(C~D)\|E)-VGND | PDN Y-((A-B)\|(C~D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nBACDE_pCDEAB`: PUN Y-(C:LG\|D:LG)-E:SUB1-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:GATE)-VPWR | gidl 96 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +904.1 % / +82.3 % / +82.3 % / +82.3 % / +82.3 % | gidl +141 fA |
| 25 C | `A&!B&!C&D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nABDCE_pCDABE`: PDN Y-((A:LG-B:SUB1)\|(D:LG-C:SUB1)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 97 % | PDN Y-((A-B)\|(D-C)\|E)-VGND | PDN Y-((A-B)\|(D-C)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pECDAB`: PUN Y-E:SUB2-(C:GATE\|D:LEAST)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | gidl 96 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +20.1 % / +20.1 % / +20.1 % / +20.1 % / +20.1 % | gidl +323 fA |
| 25 C | `A&!B&C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nABCDE_pCDABE`: PDN Y-((A:LG-B:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | channel 96 % | PDN Y-((A-B)\|(C-D)\|E)-VGND | PDN Y-((A-B)\|(C-D)\|E)-VGND | hit / hit / hit / hit / hit |  |
| 25 C | `A&!B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABDCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:GATE)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | gidl 96 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +20.1 % / +20.1 % / +20.1 % / +20.1 % / +20.1 % | gidl +323 fA |
| 25 C | `A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nBACDE_pECDAB`: PUN Y-E:LG-(C:SUB1\|D:SUB1)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:LG-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | gidl 78 %, channel 21 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +561.8 % / +37.4 % / +37.4 % / +37.4 % / +37.4 % | gidl +103 fA |
| 25 C | `A&!B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nBACDE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | gidl 99 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +18.5 % / +18.5 % / +18.5 % / +13.5 % / +13.5 % | gidl +281 fA |
| 25 C | `A&B&!C&!D&!E` | CBB [CB1 E CT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nABCDE_pCDEAB`: PUN Y-(C:LG\|D:LG)-E:LG-(A:SUB1\|B:SUB1)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:GATE)-VPWR | gidl 69 %, channel 30 % | PUN Y-(C\|D)-E-(A\|B)-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +2.8 % / hit / hit / hit / hit |  |
| 25 C | `A&B&!C&!D&E` | CBB [CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABCDE_pCDEAB`: PUN Y-(C:LG\|D:LG)-E:SUB1-(A:LEAST\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | gidl 99 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +67.0 % / +67.0 % / +67.0 % / hit / hit | gidl +101 fA |
| 25 C | `A&B&!C&D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | reference: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:LEAST)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:LEAST)-VPWR | gidl 69 %, channel 30 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +562.1 % / +37.4 % / +37.4 % / +37.4 % / +37.4 % | gidl +103 fA |
| 25 C | `A&B&!C&D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | reference: PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | gidl 99 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +18.6 % / +18.6 % / +18.6 % / +13.5 % / +13.5 % | gidl +281 fA |
| 25 C | `A&B&C&!D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | reference: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:GATE)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:GATE)-VPWR | gidl 69 %, channel 30 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +562.1 % / +37.4 % / +37.4 % / +37.4 % / +37.4 % | gidl +103 fA |
| 25 C | `A&B&C&!D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABDCE_pEABCD`: PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | gidl 99 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +18.6 % / +18.6 % / +18.6 % / +13.5 % / +13.5 % | gidl +281 fA |
| 25 C | `A&B&C&D&!E` | CBB [CB1 E CT 6.67] NCBB [NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nABDCE_pEABCD`: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | gidl 93 %, channel 5 % | PUN Y-E-(A\|B)~(C\|D)-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | hit / hit / hit / hit / hit |  |
| 25 C | `A&B&C&D&E` | CBB [] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nBADCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:LEAST\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | gidl 99 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +99.5 % / hit / +99.5 % / hit / hit | gidl +1.5 pA |
| 125 C | `!A&!B&!C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nBADCE_pEABCD`: PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:GATE)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +26.4 % / +26.4 % / +26.4 % / +26.4 % / hit | junction +102 pA |
| 125 C | `!A&!B&!C&D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBACDE_pCDABE`: PDN Y-((B:SUB2-A:LEAST)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((A~B)\|(D-C)\|E)-VGND | PDN Y-((A~B)\|(C-D)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `!A&!B&!C&D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | reference: PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +26.4 % / +25.7 % / +25.7 % / +25.7 % / hit | junction +102 pA |
| 125 C | `!A&!B&C&!D&!E` | CBB [] NCBB [NCB A W/L 4.33; NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBADCE_pCDABE`: PDN Y-((B:SUB2-A:LEAST)\|(D:SUB2-C:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:LEAST)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | junction 71 %, channel 29 % | PDN Y-((A~B)\|(C-D)\|E)-VGND | PDN Y-((A~B)\|(D-C)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `!A&!B&C&!D&E` | CBB [CB1 (A\|B) CT 13.3; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBADCE_pEABCD`: PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +26.4 % / +25.7 % / +25.7 % / +25.7 % / hit | junction +102 pA |
| 125 C | `!A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB1 (A\|B) CT 13.3] NCBB [NCB (C\|D) W/L 13.3] | `nABCDE_pECDAB`: PUN Y-E:LG-(C:SUB1\|D:SUB1)-(A:GATE\|B:GATE)-VPWR | PUN Y-E:LG-(A:LG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | channel 75 %, junction 25 % | PUN Y-(A\|B)-E-(C\|D)-VPWR | PUN Y-(C\|D)-(A\|B)-E-VPWR | +12.3 % / +12.2 % / +12.2 % / +12.2 % / +18.3 % | junction +51.2 pA |
| 125 C | `!A&!B&C&D&E` | CBB [CB1 (A\|B) CT 13.3] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nBADCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:GATE\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | junction 56 %, channel 42 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +59.7 % / +59.7 % / +59.7 % / +51.8 % / hit | junction +70.9 pA |
| 125 C | `!A&B&!C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nABDCE_pCDEAB`: PDN Y-((A:SUB2-B:GATE)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((B-A)\|(C~D)\|E)-VGND | PDN Y-((A-B)\|(C~D)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `!A&B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nABCDE_pECDAB`: PUN Y-E:SUB2-(C:GATE\|D:GATE)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +26.4 % / +25.7 % / +25.7 % / +25.7 % / hit | junction +102 pA |
| 125 C | `!A&B&!C&D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nABCDE_pABCDE`: PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | channel 56 %, junction 44 % | PDN Y-((B-A)\|(D-C)\|E)-VGND | PDN Y-((A-B)\|(C-D)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `!A&B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pECDAB`: PUN Y-E:SUB2-(C:GATE\|D:LEAST)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +25.8 % / +25.8 % / +25.8 % / +25.8 % / hit | junction +102 pA |
| 125 C | `!A&B&C&!D&!E` | CBB [CB1 B CT 4.33] NCBB [NCB A W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nABDCE_pCDEAB`: PDN Y-((A:SUB2-B:GATE)\|(D:SUB2-C:GATE)\|E:SUB2)-VGND | PDN Y-((A:SUB2-B:GATE)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((B-A)\|(C-D)\|E)-VGND | PDN Y-((A-B)\|(D-C)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `!A&B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nABCDE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:GATE)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +25.8 % / +25.8 % / +25.8 % / +25.8 % / hit | junction +102 pA |
| 125 C | `!A&B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nBACDE_pECDAB`: PUN Y-E:LG-(C:SUB1\|D:SUB1)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:LG-(A:LG\|B:RG)-(C:SUB1\|D:SUB1)-VPWR | channel 75 %, junction 25 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +12.0 % / +11.6 % / +11.6 % / +11.6 % / +18.3 % | junction +51.2 pA |
| 125 C | `!A&B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nBADCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:GATE\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:GATE\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | junction 56 %, channel 42 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +61.3 % / +61.3 % / +61.3 % / +53.1 % / hit | junction +70.7 pA |
| 125 C | `A&!B&!C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [] NCBB [NCB C W/L 4.33; NCB D W/L 4.33] | `nBADCE_pCDEAB`: PDN Y-((B:SUB2-A:GATE)\|(D:SUB2-C:LEAST)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:LEAST)\|E:SUB2)-VGND | junction 71 %, channel 29 % | PDN Y-((A-B)\|(C~D)\|E)-VGND | PDN Y-((B-A)\|(C~D)\|E)-VGND | +26.6 % / +26.6 % / +26.6 % / +26.6 % / hit | junction +19 pA |
| 125 C | `A&!B&!C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67] | `nBACDE_pECDAB`: PUN Y-E:SUB2-(C:GATE\|D:GATE)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +26.4 % / +25.7 % / +25.7 % / +25.7 % / hit | junction +102 pA |
| 125 C | `A&!B&!C&D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 D CT 4.33] NCBB [NCB C W/L 4.33] | `nBACDE_pCDEAB`: PDN Y-((B:SUB2-A:GATE)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:SUB2-D:GATE)\|E:SUB2)-VGND | junction 58 %, channel 42 % | PDN Y-((A-B)\|(D-C)\|E)-VGND | PDN Y-((B-A)\|(C-D)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `A&!B&!C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBACDE_pECDAB`: PUN Y-E:SUB2-(C:GATE\|D:LEAST)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:GATE\|D:LEAST)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +25.8 % / +25.8 % / +25.8 % / +25.8 % / hit | junction +102 pA |
| 125 C | `A&!B&C&!D&!E` | CBB [CB1 A CT 4.33] NCBB [NCB B W/L 4.33]; CBB [CB1 C CT 4.33] NCBB [NCB D W/L 4.33] | `nBADCE_pECDAB`: PDN Y-((B:SUB2-A:GATE)\|(D:SUB2-C:GATE)\|E:SUB2)-VGND | PDN Y-((A:LG-B:SUB1)\|(C:LG-D:SUB1)\|E:SUB2)-VGND | junction 68 %, channel 32 % | PDN Y-((A-B)\|(C-D)\|E)-VGND | PDN Y-((B-A)\|(D-C)\|E)-VGND | +49.2 % / +49.2 % / +49.2 % / +49.2 % / hit | junction +37.9 pA |
| 125 C | `A&!B&C&!D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67] | `nBADCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:GATE)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:GATE)-VPWR | channel 93 %, junction 6 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +25.8 % / +25.8 % / +25.8 % / +25.8 % / hit | junction +102 pA |
| 125 C | `A&!B&C&D&!E` | CBB [CB1 E CT 6.67; CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB (C\|D) W/L 13.3] | `nABDCE_pECDAB`: PUN Y-E:LG-(C:SUB1\|D:SUB1)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:LG-(A:RG\|B:LG)-(C:SUB1\|D:SUB1)-VPWR | channel 75 %, junction 25 % | PUN Y-E-(A\|B)-(C\|D)-VPWR | PUN Y-(C\|D)-E-(A\|B)-VPWR | +12.0 % / +11.6 % / +11.6 % / +11.6 % / +18.3 % | junction +51.2 pA |
| 125 C | `A&!B&C&D&E` | CBB [CB2 (A\|B) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (C\|D) W/L 13.3] | `nABDCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:LEAST\|B:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:GATE)-(C:LEAST\|D:LEAST)-VPWR | junction 56 %, channel 42 % | PUN Y-(A\|B)-(C\|D)-E-VPWR | PUN Y-E-(C\|D)-(A\|B)-VPWR | +61.3 % / +61.3 % / +61.3 % / +53.1 % / hit | junction +70.7 pA |
| 125 C | `A&B&!C&!D&!E` | CBB [CB1 E CT 6.67; CB1 (C\|D) CT 13.3] NCBB [NCB (A\|B) W/L 13.3] | `nBADCE_pEABCD`: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:GATE)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:GATE)-VPWR | channel 86 %, junction 14 % | PUN Y-(C\|D)-E-(A\|B)-VPWR | PUN Y-(A\|B)-(C\|D)-E-VPWR | +12.3 % / +12.2 % / +12.2 % / +12.2 % / +18.3 % | junction +51.2 pA |
| 125 C | `A&B&!C&!D&E` | CBB [CB1 (C\|D) CT 13.3] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nBACDE_pEABCD`: PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:GATE)-VPWR | channel 58 %, junction 41 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +59.7 % / +59.7 % / +59.7 % / +51.8 % / hit | junction +70.9 pA |
| 125 C | `A&B&!C&D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | `nABDCE_pEABCD`: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:LEAST)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:GATE\|D:LEAST)-VPWR | channel 86 %, junction 14 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +12.0 % / +11.6 % / +11.6 % / +11.6 % / +18.3 % | junction +51.2 pA |
| 125 C | `A&B&!C&D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | `nABDCE_pEABCD`: PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:GATE\|D:LEAST)-VPWR | channel 58 %, junction 41 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +61.3 % / +61.3 % / +61.3 % / +53.1 % / hit | junction +70.7 pA |
| 125 C | `A&B&C&!D&!E` | CBB [CB1 E CT 6.67; CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB (A\|B) W/L 13.3] | `nBACDE_pEABCD`: PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:GATE)-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:GATE)-VPWR | channel 86 %, junction 14 % | PUN Y-E-(C\|D)-(A\|B)-VPWR | PUN Y-(A\|B)-E-(C\|D)-VPWR | +12.0 % / +11.6 % / +11.6 % / +11.6 % / +18.3 % | junction +51.2 pA |
| 125 C | `A&B&C&!D&E` | CBB [CB2 (C\|D) CT 6.67 NCT 6.67] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3] | reference: PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:GATE)-VPWR | channel 58 %, junction 41 % | PUN Y-(C\|D)-(A\|B)-E-VPWR | PUN Y-E-(A\|B)-(C\|D)-VPWR | +61.3 % / +61.3 % / +61.3 % / +53.1 % / hit | junction +70.7 pA |
| 125 C | `A&B&C&D&!E` | CBB [CB1 E CT 6.67] NCBB [NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nBADCE_pCDABE`: PUN Y-(C:SUB2\|D:SUB2)-(A:LEAST\|B:LEAST)-E:GATE-VPWR | PUN Y-E:LG-(A:SUB1\|B:SUB1)-(C:LEAST\|D:LEAST)-VPWR | junction 60 %, channel 39 % | PUN Y-E-(A\|B)~(C\|D)-VPWR | PUN Y-(A\|B)~(C\|D)-E-VPWR | +14.2 % / +14.2 % / +14.2 % / +14.2 % / hit | junction +23.3 pA |
| 125 C | `A&B&C&D&E` | CBB [] NCBB [NCB E W/L 6.67; NCB (A\|B) W/L 13.3; NCB (C\|D) W/L 13.3] | `nABDCE_pECDAB`: PUN Y-E:SUB2-(C:LEAST\|D:LEAST)-(A:LEAST\|B:LEAST)-VPWR | PUN Y-E:SUB2-(A:LEAST\|B:LEAST)-(C:LEAST\|D:LEAST)-VPWR | junction 69 %, channel 29 % | PUN Y-(A\|B)~(C\|D)-E-VPWR | PUN Y-E-(A\|B)~(C\|D)-VPWR | +36.3 % / hit / +36.3 % / hit / hit | junction +29.3 pA |

## How far entry histories move each arc

A node inside a stack that every device leaves off, or holds only a threshold short of a rail, keeps the charge the edge that entered the state left on it.  Each such edge is also characterised after every way of entering its start state by one input changing (`crell.benches.history`); the tables hold the largest.  Per order to build: the arcs with such edges, the largest spread of one grid point's delay and slew over its histories (smallest to largest, relative to the largest; on the screen points every history ran, elsewhere the histories the screen chose), and how far the settled start alone fell below the largest.  A hold check needs the smallest value; Crell's tables carry only the largest.

| cell | T | build | arcs | delay spread (arc) | slew spread (arc) | settled below largest: delay | slew |
|---|---|---|---:|---|---|---:|---:|
| crell_oai21 | 25 C | `nABC_pABC` | 3 | 4.5 % (B negative_unate) | 4.5 % (B negative_unate) | 0.0 % | 4.5 % |
| crell_oai21 | 125 C | `nABC_pABC` | 3 | 3.3 % (B negative_unate) | 2.7 % (B negative_unate) | 0.1 % | 2.7 % |
| crell_oai21_hvt | 25 C | `nBCA_pABC` | 2 | 8.5 % (A negative_unate) | 6.3 % (A negative_unate) | 3.0 % | 3.9 % |
| crell_oai21_hvt | 125 C | `nABC_pABC` | 3 | 3.6 % (B negative_unate) | 3.4 % (B negative_unate) | 0.0 % | 3.4 % |
| crell_aoi21 | 25 C | `nABC_pBCA` | 2 | 3.8 % (A negative_unate) | 3.1 % (A negative_unate) | 0.8 % | 2.5 % |
| crell_aoi21 | 125 C | `nABC_pBCA` | 2 | 1.9 % (C negative_unate) | 1.4 % (C negative_unate) | 0.6 % | 1.4 % |
| crell_aoi21_hvt | 25 C | `nABC_pABC` | 3 | 4.7 % (B negative_unate) | 6.3 % (B negative_unate) | 0.0 % | 6.3 % |
| crell_aoi21_hvt | 125 C | `nABC_pABC` | 3 | 3.7 % (B negative_unate) | 3.0 % (B negative_unate) | 0.0 % | 3.0 % |
| crell_nand3 | 25 C | `nABC` | 2 | 6.6 % (C negative_unate) | 7.6 % (C negative_unate) | 0.2 % | 7.6 % |
| crell_nand3 | 125 C | `nABC` | 2 | 4.9 % (C negative_unate) | 4.2 % (C negative_unate) | 0.0 % | 4.2 % |
| crell_nand3_hvt | 25 C | `nABC` | 2 | 10.3 % (C negative_unate) | 7.9 % (C negative_unate) | 0.3 % | 7.9 % |
| crell_nand3_hvt | 125 C | `nABC` | 2 | 4.6 % (C negative_unate) | 4.0 % (C negative_unate) | 0.0 % | 4.0 % |
| crell_nor3 | 25 C | `pABC` | 2 | 4.5 % (C negative_unate) | 2.8 % (C negative_unate) | 1.4 % | 2.8 % |
| crell_nor3 | 125 C | `pABC` | 2 | 2.1 % (C negative_unate) | 0.1 % (B negative_unate) | 1.2 % | 0.0 % |
| crell_nor3_hvt | 25 C | `pABC` | 2 | 5.7 % (C negative_unate) | 7.3 % (C negative_unate) | 0.0 % | 7.3 % |
| crell_nor3_hvt | 125 C | `pABC` | 2 | 5.3 % (C negative_unate) | 3.2 % (C negative_unate) | 0.5 % | 3.2 % |
| crell_oai311 | 25 C | `nDEABC_pABCDE` | 5 | 7.4 % (A negative_unate) | 7.7 % (A negative_unate) | 3.4 % | 7.7 % |
| crell_oai311 | 125 C | `nDEABC_pABCDE` | 5 | 17.0 % (D negative_unate) | 4.3 % (A negative_unate) | 11.2 % | 4.3 % |
| crell_oai311_hvt | 25 C | `nDEABC_pABCDE` | 5 | 10.7 % (A negative_unate) | 9.6 % (A negative_unate) | 0.1 % | 9.6 % |
| crell_oai311_hvt | 125 C | `nDEABC_pABCDE` | 5 | 5.0 % (C negative_unate) | 3.7 % (A negative_unate) | 0.0 % | 3.7 % |
| crell_xor2 | 25 C | `nA_B_An_Bn_pA_B_An_Bn` | 4 | 8.2 % (A negative_unate) | 13.4 % (A negative_unate) | 6.2 % | 2.4 % |
| crell_xor2 | 125 C | `nA_B_An_Bn_pA_B_An_Bn` | 4 | 10.9 % (A negative_unate) | 12.1 % (A negative_unate) | 11.2 % | 2.0 % |
| crell_xor2_hvt | 25 C | `nA_B_An_Bn_pA_B_An_Bn` | 4 | 5.6 % (B positive_unate) | 15.9 % (A negative_unate) | 3.6 % | 6.0 % |
| crell_xor2_hvt | 125 C | `nA_B_An_Bn_pA_B_An_Bn` | 4 | 8.0 % (A negative_unate) | 14.2 % (A negative_unate) | 4.2 % | 5.2 % |
| crell_aoi221 | 25 C | `nABCDE_pABCDE` | 5 | 7.9 % (E negative_unate) | 5.0 % (E negative_unate) | 2.8 % | 5.4 % |
| crell_aoi221 | 125 C | `nABCDE_pABCDE` | 5 | 5.7 % (E negative_unate) | 2.6 % (B negative_unate) | 2.9 % | 1.1 % |
| crell_aoi221_hvt | 25 C | `nABCDE_pEABCD` | 5 | 10.6 % (C negative_unate) | 13.5 % (C negative_unate) | 1.6 % | 11.7 % |
| crell_aoi221_hvt | 125 C | `nABCDE_pEABCD` | 5 | 8.7 % (C negative_unate) | 6.4 % (C negative_unate) | 2.2 % | 4.6 % |

## Checks: the numbers above against direct runs

| what | values | worst relative error | median | bound |
|---|---|---|---|---|
| leakage per state (Liberty) | 8448 | 4.92e-06 (crell_aoi221_nBACDE_pCDEAB !A&!B&!C&!D&!E tt_125C_1v80) | 6.42e-07 | 5 % or 1 pA (direct .op, full kit library) |
| arc delay at the stated points (OpenSTA) | 6272 | 2.39e-02 (crell_nand3_nBCA B negative_unate cell_rise slew 0.1225 ns load 0.00866 pF tt_125C_1v80) | 2.49e-04 | 5 % or 2 ps (OpenSTA report_dcalc against direct transient runs, full kit library) |
| output slew at the stated points (OpenSTA) | 6272 | 3.14e-02 (crell_oai311_hvt_nEABCD_pCBADE E negative_unate fall_transition slew 0.1225 ns load 0.00866 pF tt_025C_1v80) | 2.66e-04 | 5 % or 2 ps (OpenSTA report_dcalc against direct transient runs, full kit library) |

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
- `rule_hits.png`: each rule's hit rate per cell and temperature (scored states).
- `switchover.png`: 000 Fig. 10 on sky130: dISUB against dIRG per number of NCBs, per device and temperature, kit and what-if.
