# How far entry histories move each edge, by node kind

Run: `python -m crell.reports.histories OUT -j 2`; Crell c4f943b; 2026-12-17 (UTC); cores: 2 (-j 2); the family sample's 28 orders at 25 and 125 C; this header was added to the files that run wrote, without running it again.

Per function and kind of inner node at the edge's start state (crell.benches.history): the largest excess of an entry over the settled start (what settled runs miss in a table of largest values) and the largest shortfall (what a hold check would need), over every group, side state, table and the seven off-grid check points.

| function | node kinds | T | tables | largest excess | where | largest shortfall | where |
|---|---|---:|---:|---:|---|---:|---|
| aoi21 | isolated | 25 C | 12 | 0.07 % (0.0 ps) | crell_aoi21_hvt_nABC_pABC A negative_unate side B=0 C=0 cell_fall | 0.11 % (0.5 ps) | crell_aoi21_hvt_nABC_pABC A negative_unate side B=0 C=0 rise_transition |
| aoi21 | isolated | 125 C | 12 | 0.14 % (1.6 ps) | crell_aoi21_nABC_pABC A negative_unate side B=0 C=0 rise_transition | 0.09 % (0.1 ps) | crell_aoi21_hvt_nABC_pABC A negative_unate side B=0 C=0 rise_transition |
| aoi21 | isolated+weak | 25 C | 4 | 4.55 % (8.8 ps) | crell_aoi21_hvt_nACB_pBCA A negative_unate side B=0 C=0 rise_transition | 7.16 % (4.6 ps) | crell_aoi21_hvt_nACB_pBCA A negative_unate side B=0 C=0 cell_rise |
| aoi21 | isolated+weak | 125 C | 4 | 2.66 % (1.7 ps) | crell_aoi21_hvt_nACB_pBCA A negative_unate side B=0 C=0 rise_transition | 4.56 % (2.7 ps) | crell_aoi21_hvt_nACB_pBCA A negative_unate side B=0 C=0 cell_rise |
| aoi21 | none | 25 C | 16 | 0.00 % (0.0 ps) | crell_aoi21_nABC_pABC A negative_unate side B=1 C=0 cell_rise | 0.00 % (0.0 ps) | crell_aoi21_nABC_pABC A negative_unate side B=1 C=0 cell_rise |
| aoi21 | none | 125 C | 16 | 0.00 % (0.0 ps) | crell_aoi21_nABC_pABC A negative_unate side B=1 C=0 cell_rise | 0.00 % (0.0 ps) | crell_aoi21_nABC_pABC A negative_unate side B=1 C=0 cell_rise |
| aoi21 | weak | 25 C | 32 | 5.15 % (8.5 ps) | crell_aoi21_hvt_nABC_pABC B negative_unate side A=0 C=1 rise_transition | 6.62 % (4.5 ps) | crell_aoi21_hvt_nABC_pABC B negative_unate side A=0 C=1 cell_rise |
| aoi21 | weak | 125 C | 32 | 2.64 % (1.5 ps) | crell_aoi21_hvt_nABC_pABC B negative_unate side A=0 C=1 rise_transition | 5.00 % (0.9 ps) | crell_aoi21_hvt_nABC_pABC A negative_unate side B=1 C=0 fall_transition |
| aoi221 | isolated | 25 C | 80 | 0.11 % (0.1 ps) | crell_aoi221_hvt_nABCDE_pEABCD E negative_unate side A=0 B=0 C=0 D=0 rise_transition | 0.09 % (0.5 ps) | crell_aoi221_hvt_nABCDE_pEABCD E negative_unate side A=0 B=0 C=0 D=0 fall_transition |
| aoi221 | isolated | 125 C | 80 | 0.14 % (0.2 ps) | crell_aoi221_nABCDE_pEABCD E negative_unate side A=0 B=0 C=0 D=0 rise_transition | 0.10 % (0.2 ps) | crell_aoi221_nABCDE_pEABCD E negative_unate side A=0 B=1 C=0 D=0 rise_transition |
| aoi221 | isolated+weak | 25 C | 64 | 12.78 % (21.7 ps) | crell_aoi221_hvt_nABCDE_pEABCD C negative_unate side A=0 B=0 D=1 E=0 rise_transition | 13.73 % (17.9 ps) | crell_aoi221_hvt_nABCDE_pEABCD C negative_unate side A=0 B=0 D=1 E=0 cell_rise |
| aoi221 | isolated+weak | 125 C | 64 | 3.61 % (7.7 ps) | crell_aoi221_hvt_nABCDE_pEABCD C negative_unate side A=0 B=0 D=1 E=0 rise_transition | 9.70 % (11.8 ps) | crell_aoi221_hvt_nABCDE_pEABCD C negative_unate side A=0 B=0 D=1 E=0 cell_rise |
| aoi221 | none | 25 C | 40 | 0.00 % (0.0 ps) | crell_aoi221_nABCDE_pEABCD A negative_unate side B=1 C=0 D=1 E=0 cell_fall | 0.00 % (0.0 ps) | crell_aoi221_nABCDE_pEABCD A negative_unate side B=1 C=0 D=1 E=0 cell_fall |
| aoi221 | none | 125 C | 40 | 0.00 % (0.0 ps) | crell_aoi221_nABCDE_pEABCD A negative_unate side B=1 C=0 D=1 E=0 cell_fall | 0.00 % (0.0 ps) | crell_aoi221_nABCDE_pEABCD A negative_unate side B=1 C=0 D=1 E=0 cell_fall |
| aoi221 | weak | 25 C | 136 | 11.58 % (20.0 ps) | crell_aoi221_hvt_nABCDE_pEABCD C negative_unate side A=0 B=1 D=1 E=0 rise_transition | 13.97 % (3.5 ps) | crell_aoi221_hvt_nABCDE_pEABCD E negative_unate side A=1 B=0 C=1 D=0 fall_transition |
| aoi221 | weak | 125 C | 136 | 3.17 % (6.8 ps) | crell_aoi221_hvt_nABCDE_pEABCD C negative_unate side A=0 B=1 D=1 E=0 rise_transition | 10.21 % (3.0 ps) | crell_aoi221_hvt_nABCDE_pEABCD E negative_unate side A=1 B=0 C=1 D=0 fall_transition |
| nand3 | none | 25 C | 16 | 0.00 % (0.0 ps) | crell_nand3_nABC B negative_unate side A=1 C=1 cell_rise | 0.00 % (0.0 ps) | crell_nand3_nABC B negative_unate side A=1 C=1 cell_rise |
| nand3 | none | 125 C | 16 | 0.00 % (0.0 ps) | crell_nand3_nABC B negative_unate side A=1 C=1 cell_rise | 0.00 % (0.0 ps) | crell_nand3_nABC B negative_unate side A=1 C=1 cell_rise |
| nand3 | weak | 25 C | 16 | 8.75 % (11.8 ps) | crell_nand3_hvt_nCBA A negative_unate side B=1 C=1 fall_transition | 9.05 % (4.7 ps) | crell_nand3_nCBA A negative_unate side B=1 C=1 cell_fall |
| nand3 | weak | 125 C | 16 | 2.92 % (3.8 ps) | crell_nand3_hvt_nABC C negative_unate side A=1 B=1 fall_transition | 6.74 % (4.2 ps) | crell_nand3_hvt_nCBA A negative_unate side B=1 C=1 cell_fall |
| nor3 | none | 25 C | 16 | 0.00 % (0.0 ps) | crell_nor3_pABC B negative_unate side A=0 C=0 cell_fall | 0.00 % (0.0 ps) | crell_nor3_pABC B negative_unate side A=0 C=0 cell_fall |
| nor3 | none | 125 C | 16 | 0.00 % (0.0 ps) | crell_nor3_pABC B negative_unate side A=0 C=0 cell_fall | 0.00 % (0.0 ps) | crell_nor3_pABC B negative_unate side A=0 C=0 cell_fall |
| nor3 | weak | 25 C | 16 | 7.78 % (14.0 ps) | crell_nor3_hvt_pABC C negative_unate side A=0 B=0 rise_transition | 9.43 % (11.5 ps) | crell_nor3_hvt_pABC C negative_unate side A=0 B=0 cell_rise |
| nor3 | weak | 125 C | 16 | 1.06 % (0.8 ps) | crell_nor3_pABC B negative_unate side A=0 C=0 cell_rise | 6.43 % (7.3 ps) | crell_nor3_hvt_pABC C negative_unate side A=0 B=0 cell_rise |
| oai21 | isolated | 25 C | 12 | 0.12 % (0.1 ps) | crell_oai21_nBCA_pACB A negative_unate side B=1 C=1 rise_transition | 0.55 % (0.1 ps) | crell_oai21_nABC_pABC A negative_unate side B=1 C=1 fall_transition |
| oai21 | isolated | 125 C | 12 | 0.29 % (0.1 ps) | crell_oai21_nABC_pABC A negative_unate side B=1 C=1 cell_fall | 0.31 % (0.1 ps) | crell_oai21_nABC_pABC A negative_unate side B=1 C=1 cell_fall |
| oai21 | isolated+weak | 25 C | 4 | 6.22 % (2.0 ps) | crell_oai21_nBCA_pACB A negative_unate side B=1 C=1 fall_transition | 6.51 % (2.0 ps) | crell_oai21_hvt_nBCA_pACB A negative_unate side B=1 C=1 cell_fall |
| oai21 | isolated+weak | 125 C | 4 | 3.83 % (1.4 ps) | crell_oai21_hvt_nBCA_pACB A negative_unate side B=1 C=1 fall_transition | 4.83 % (1.7 ps) | crell_oai21_hvt_nBCA_pACB A negative_unate side B=1 C=1 cell_fall |
| oai21 | none | 25 C | 16 | 0.00 % (0.0 ps) | crell_oai21_nABC_pABC A negative_unate side B=0 C=1 cell_fall | 0.00 % (0.0 ps) | crell_oai21_nABC_pABC A negative_unate side B=0 C=1 cell_fall |
| oai21 | none | 125 C | 16 | 0.00 % (0.0 ps) | crell_oai21_nABC_pABC A negative_unate side B=0 C=1 cell_fall | 0.00 % (0.0 ps) | crell_oai21_nABC_pABC A negative_unate side B=0 C=1 cell_fall |
| oai21 | weak | 25 C | 32 | 5.99 % (1.7 ps) | crell_oai21_hvt_nABC_pABC B negative_unate side A=1 C=0 fall_transition | 7.82 % (2.7 ps) | crell_oai21_hvt_nABC_pABC A negative_unate side B=0 C=1 rise_transition |
| oai21 | weak | 125 C | 32 | 3.50 % (1.2 ps) | crell_oai21_hvt_nABC_pABC B negative_unate side A=1 C=0 fall_transition | 6.29 % (2.3 ps) | crell_oai21_hvt_nABC_pABC A negative_unate side B=0 C=1 rise_transition |
| oai311 | isolated | 25 C | 56 | 0.12 % (0.5 ps) | crell_oai311_hvt_nEDABC_pCBADE D negative_unate side A=0 B=1 C=1 E=1 rise_transition | 0.38 % (0.1 ps) | crell_oai311_nDEABC_pABCDE D negative_unate side A=1 B=1 C=1 E=1 rise_transition |
| oai311 | isolated | 125 C | 56 | 0.39 % (0.1 ps) | crell_oai311_nEDABC_pCBADE D negative_unate side A=0 B=1 C=1 E=1 cell_rise | 0.33 % (0.1 ps) | crell_oai311_nDEABC_pABCDE D negative_unate side A=1 B=1 C=1 E=1 rise_transition |
| oai311 | isolated+weak | 25 C | 40 | 3.21 % (1.2 ps) | crell_oai311_nDEABC_pABCDE E negative_unate side A=1 B=1 C=1 D=1 fall_transition | 7.62 % (2.6 ps) | crell_oai311_nDEABC_pABCDE D negative_unate side A=0 B=1 C=1 E=1 rise_transition |
| oai311 | isolated+weak | 125 C | 40 | 9.89 % (1.0 ps) | crell_oai311_nDEABC_pABCDE D negative_unate side A=0 B=1 C=1 E=1 cell_rise | 10.70 % (1.1 ps) | crell_oai311_nDEABC_pABCDE D negative_unate side A=0 B=1 C=1 E=1 cell_rise |
| oai311 | none | 25 C | 40 | 0.00 % (0.0 ps) | crell_oai311_nDEABC_pABCDE A negative_unate side B=0 C=0 D=1 E=1 cell_rise | 0.00 % (0.0 ps) | crell_oai311_nDEABC_pABCDE A negative_unate side B=0 C=0 D=1 E=1 cell_rise |
| oai311 | none | 125 C | 40 | 0.00 % (0.0 ps) | crell_oai311_nDEABC_pABCDE A negative_unate side B=0 C=0 D=1 E=1 cell_rise | 0.00 % (0.0 ps) | crell_oai311_nDEABC_pABCDE A negative_unate side B=0 C=0 D=1 E=1 cell_rise |
| oai311 | weak | 25 C | 112 | 10.43 % (15.1 ps) | crell_oai311_hvt_nEDABC_pCBADE C negative_unate side A=0 B=0 D=1 E=1 fall_transition | 10.88 % (7.7 ps) | crell_oai311_hvt_nEDABC_pCBADE C negative_unate side A=0 B=0 D=1 E=1 cell_fall |
| oai311 | weak | 125 C | 112 | 4.49 % (6.6 ps) | crell_oai311_hvt_nDEABC_pABCDE A negative_unate side B=0 C=0 D=1 E=1 fall_transition | 8.10 % (6.6 ps) | crell_oai311_hvt_nEDABC_pCBADE C negative_unate side A=0 B=0 D=1 E=1 cell_fall |
| xor2 | floating | 25 C | 16 | 10.73 % (4.6 ps) | crell_xor2_nA_B_An_Bn_pA_B_An_Bn A negative_unate side B=1 rise_transition | 18.16 % (10.0 ps) | crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn A negative_unate side B=1 rise_transition |
| xor2 | floating | 125 C | 16 | 10.97 % (4.6 ps) | crell_xor2_nA_B_An_Bn_pA_B_An_Bn A negative_unate side B=1 rise_transition | 18.80 % (10.0 ps) | crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn A negative_unate side B=1 rise_transition |
| xor2 | floating+weak | 25 C | 16 | 7.84 % (9.8 ps) | crell_xor2_nB_A_Bn_An_pAn_Bn_A_B B negative_unate side A=1 cell_rise | 25.10 % (20.1 ps) | crell_xor2_hvt_nB_A_Bn_An_pAn_Bn_A_B B negative_unate side A=1 cell_rise |
| xor2 | floating+weak | 125 C | 16 | 15.74 % (7.3 ps) | crell_xor2_nB_A_Bn_An_pAn_Bn_A_B B negative_unate side A=1 cell_rise | 23.60 % (17.7 ps) | crell_xor2_hvt_nB_A_Bn_An_pAn_Bn_A_B B negative_unate side A=1 cell_rise |
| xor2 | weak | 25 C | 32 | 3.43 % (1.1 ps) | crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn B negative_unate side A=1 fall_transition | 3.94 % (1.3 ps) | crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn B negative_unate side A=1 cell_fall |
| xor2 | weak | 125 C | 32 | 1.98 % (0.7 ps) | crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn B negative_unate side A=1 fall_transition | 2.89 % (1.1 ps) | crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn B negative_unate side A=1 cell_fall |
