# The kit's leakage tables re-derived: Crell against the kit's `leakage_power`

- command: python -m crell.reports.kit_leakage --cells all --temp 25 --temp 100 -j 2 --report reports/kit_leakage.md
- commit: 936a662 + changes
- date: 2026-12-18T22:49:27Z
- cores: 2 workers (-j 2) on CPUs 2,3
- wall: 286 s
- runs: fresh (an empty cache)
- cells: inv_1, buf_1, nand2_1, nand3_1, nor3_1, o21ai_1, a21oi_1, xor2_1, a221oi_1, o311ai_0
- corners: tt_025C_1v80 (the kit's sky130_fd_sc_hd__tt_025C_1v80.lib), tt_100C_1v80 (the kit's sky130_fd_sc_hd__tt_100C_1v80.lib)

Crell: the leakage bench (ground side) on the kit's CDL netlist, the value `crell char` writes; kit: the `leakage_power` of the same `when` in the kit's Liberty of the corner (read at run time). ratio = Crell / kit.

## Per temperature and cell: the ratio

| T | cell | states | median | least | at | greatest | at |
|---:|---|---:|---:|---:|---|---:|---|
| 25 C | all | 108 | 0.269 | 0.0525 | o311ai_0 A1&!A2&A3&!B1&C1 | 35.6 | nor3_1 A&B&C |
| 25 C | inv_1 | 2 | 0.34 | 0.268 | A | 0.413 | !A |
| 25 C | buf_1 | 2 | 2.36 | 2.36 | !A | 2.36 | A |
| 25 C | nand2_1 | 4 | 0.295 | 0.289 | A&!B | 0.705 | A&B |
| 25 C | nand3_1 | 8 | 0.273 | 0.201 | A&!B&C | 1.16 | A&B&C |
| 25 C | nor3_1 | 8 | 1.05 | 0.129 | A&!B&!C | 35.6 | A&B&C |
| 25 C | o21ai_1 | 8 | 0.259 | 0.226 | !A1&!A2&B1 | 5.07 | A1&A2&B1 |
| 25 C | a21oi_1 | 8 | 0.619 | 0.183 | A1&A2&!B1 | 9.5 | A1&A2&B1 |
| 25 C | xor2_1 | 4 | 0.59 | 0.27 | A&!B | 1.25 | A&B |
| 25 C | a221oi_1 | 32 | 0.909 | 0.108 | A1&A2&!B1&!B2&!C1 | 14.4 | A1&A2&B1&B2&C1 |
| 25 C | o311ai_0 | 32 | 0.0801 | 0.0525 | A1&!A2&A3&!B1&C1 | 4.86 | A1&A2&A3&B1&C1 |
| 100 C | all | 108 | 0.296 | 0.0338 | inv_1 A | 1.23 | nand3_1 A&!B&!C |
| 100 C | inv_1 | 2 | 0.311 | 0.0338 | A | 0.589 | !A |
| 100 C | buf_1 | 2 | 0.523 | 0.523 | !A | 0.523 | A |
| 100 C | nand2_1 | 4 | 0.572 | 0.0628 | A&B | 0.926 | !A&!B |
| 100 C | nand3_1 | 8 | 0.804 | 0.0883 | A&B&C | 1.23 | A&!B&!C |
| 100 C | nor3_1 | 8 | 0.16 | 0.0753 | !A&!B&C | 0.418 | !A&!B&!C |
| 100 C | o21ai_1 | 8 | 0.418 | 0.144 | A1&!A2&B1 | 0.68 | !A1&!A2&!B1 |
| 100 C | a21oi_1 | 8 | 0.117 | 0.0775 | !A1&!A2&B1 | 0.581 | !A1&!A2&!B1 |
| 100 C | xor2_1 | 4 | 0.112 | 0.0462 | !A&!B | 0.191 | A&!B |
| 100 C | a221oi_1 | 32 | 0.11 | 0.0753 | !A1&!A2&!B1&!B2&C1 | 0.597 | !A1&!A2&!B1&!B2&!C1 |
| 100 C | o311ai_0 | 32 | 0.453 | 0.146 | A1&!A2&!A3&B1&C1 | 0.778 | !A1&!A2&!A3&!B1&C1 |

## What the kit's values follow

Per cell and over every state: Spearman's rho of the kit's values against (a) -k, k the fewest off devices in series on a path of the off networks to their rails, (b) Crell's channel part (the off networks' channel current into their rails), (c) Crell's total; the spread of log10(kit / part) over the states in decades (0: the kit follows that part up to one factor). '-': rho not defined (under 3 states, or k the same in every state).

| T | cell | states | rho (a) series | rho (b) channel | rho (c) total | spread (b) | spread (c) | largest rho |
|---:|---|---:|---:|---:|---:|---:|---:|---|
| 25 C | all | 108 | +0.69 | +0.79 | +0.77 | 1.63 | 2.84 | (b) Crell's channel part |
| 25 C | inv_1 | 2 | - | - | - | 1.63 | 0.19 | undefined |
| 25 C | buf_1 | 2 | - | - | - | 0.00 | 0.00 | undefined |
| 25 C | nand2_1 | 4 | +0.77 | +1.00 | +1.00 | 1.05 | 0.39 | (b) Crell's channel part and (c) Crell's total |
| 25 C | nand3_1 | 8 | +0.91 | +0.95 | +0.86 | 0.79 | 0.76 | (b) Crell's channel part |
| 25 C | nor3_1 | 8 | +0.91 | +0.81 | +0.05 | 0.85 | 2.44 | (a) -k, off devices in series |
| 25 C | o21ai_1 | 8 | +0.59 | +0.93 | +0.91 | 0.62 | 1.35 | (b) Crell's channel part |
| 25 C | a21oi_1 | 8 | +0.59 | +0.29 | +0.73 | 0.86 | 1.72 | (c) Crell's total |
| 25 C | xor2_1 | 4 | - | +0.80 | +0.40 | 0.72 | 0.66 | (b) Crell's channel part |
| 25 C | a221oi_1 | 32 | +0.73 | +0.38 | +0.37 | 0.90 | 2.12 | (a) -k, off devices in series |
| 25 C | o311ai_0 | 32 | +0.82 | +0.85 | +0.84 | 0.83 | 1.98 | (b) Crell's channel part |
| 100 C | all | 108 | +0.42 | +0.95 | +0.94 | 2.12 | 1.56 | (b) Crell's channel part |
| 100 C | inv_1 | 2 | - | - | - | 1.15 | 1.24 | undefined |
| 100 C | buf_1 | 2 | - | - | - | 0.00 | 0.00 | undefined |
| 100 C | nand2_1 | 4 | +0.77 | +1.00 | +0.80 | 0.77 | 1.17 | (b) Crell's channel part |
| 100 C | nand3_1 | 8 | +0.91 | +0.90 | +0.88 | 1.47 | 1.14 | (a) -k, off devices in series |
| 100 C | nor3_1 | 8 | +0.64 | +0.74 | +0.86 | 0.72 | 0.74 | (c) Crell's total |
| 100 C | o21ai_1 | 8 | +0.59 | +0.95 | +0.95 | 0.58 | 0.67 | (b) Crell's channel part and (c) Crell's total |
| 100 C | a21oi_1 | 8 | +0.08 | +1.00 | +0.98 | 0.64 | 0.88 | (b) Crell's channel part |
| 100 C | xor2_1 | 4 | - | +0.80 | +0.40 | 0.59 | 0.62 | (b) Crell's channel part |
| 100 C | a221oi_1 | 32 | +0.19 | +0.89 | +0.94 | 0.81 | 0.90 | (c) Crell's total |
| 100 C | o311ai_0 | 32 | +0.82 | +0.86 | +0.96 | 1.71 | 0.73 | (c) Crell's total |

Mechanism shares where the pull-up network alone is off (every single-stage cell's output-low states) and where the pull-down alone is off:

| T | off network | states | GIDL share median (least, greatest) | channel share median | junction share median |
|---:|---|---:|---|---:|---:|
| 25 C | PUN | 49 | 0.96 (0.65, 1.00) | 0.04 | 0.00 |
| 25 C | PDN | 54 | 0.00 (0.00, 0.00) | 0.94 | 0.06 |
| 100 C | PUN | 49 | 0.03 (0.00, 0.16) | 0.87 | 0.10 |
| 100 C | PDN | 54 | 0.00 (0.00, 0.00) | 0.43 | 0.57 |

The ratio Crell / kit by the mechanism that carries most of Crell's current in the state and by k (a kit table that follows the stack depth where Crell's current is GIDL, which does not fall with k, shows as a ratio that grows with k):

| T | dominant mechanism | k | states | median ratio | least | greatest |
|---:|---|---:|---:|---:|---:|---:|
| 25 C | channel | 1 | 39 | 0.241 | 0.0525 | 0.413 |
| 25 C | channel | 2 | 4 | 0.274 | 0.229 | 0.322 |
| 25 C | gidl | 1 | 40 | 0.935 | 0.108 | 5.07 |
| 25 C | gidl | 2 | 11 | 9.08 | 0.884 | 24.6 |
| 25 C | gidl | 3 | 2 | 25 | 14.4 | 35.6 |
| 25 C | junction | 2 | 10 | 0.0845 | 0.0797 | 0.285 |
| 25 C | junction | 3 | 2 | 0.198 | 0.101 | 0.295 |
| 100 C | channel | 1 | 65 | 0.157 | 0.0338 | 0.589 |
| 100 C | channel | 2 | 5 | 0.122 | 0.122 | 0.207 |
| 100 C | junction | 1 | 14 | 0.453 | 0.434 | 0.811 |
| 100 C | junction | 2 | 20 | 0.671 | 0.11 | 1.23 |
| 100 C | junction | 3 | 4 | 0.483 | 0.154 | 0.921 |

## Crell's least-leaky order against the kit's closest cell

Least-leaky: least mean leakage over the states (each equally likely) of every committed order of the function in the hvt flavour, at that corner. (a) = order / kit's netlist (Crell's runs of both): what the order changes; (b) = kit's netlist (Crell) / kit's table: what the kit's characterisation differs in; order / kit's table = (a) x (b) state by state. Pins: of the mappings that match the truth tables, the one under which most of the order's networks take the kit cell's form (chosen from the netlists, never from a leakage value); 'form' counts them. Means: over the states, which no pin mapping moves.

| function | kit cell | T | least-leaky order (tied) | pins (Crell -> kit) | form | (a) median (least, greatest) | (b) median (least, greatest) | order / kit table median | (a) of means | (b) of means |
|---|---|---:|---|---|---:|---|---|---:|---:|---:|
| crell_nand3_hvt | nand3_1 | 25 C | nABC (1 tied) | A->A B->B C->C | 2 of 2 | 1.04 (1, 1.62) | 0.273 (0.201, 1.16) | 0.349 | 1.01 | 1.05 |
| crell_nand3_hvt | nand3_1 | 100 C | nABC (1 tied) | A->A B->B C->C | 2 of 2 | 1 (1, 1.21) | 0.804 (0.0883, 1.23) | 0.855 | 1.01 | 0.11 |
| crell_nor3_hvt | nor3_1 | 25 C | pABC (5 tied) | A->C B->B C->A | 2 of 2 | 1 (1, 1) | 1.05 (0.129, 35.6) | 1.05 | 1 | 1.61 |
| crell_nor3_hvt | nor3_1 | 100 C | pABC (5 tied) | A->C B->B C->A | 2 of 2 | 1 (1, 1) | 0.16 (0.0753, 0.418) | 0.16 | 1 | 0.119 |
| crell_oai21_hvt | o21ai_1 | 25 C | nBCA_pABC (1 tied) | A->B1 B->A2 C->A1 | 1 of 2 | 0.925 (0.816, 1.32) | 0.259 (0.226, 5.07) | 0.257 | 1.02 | 1.7 |
| crell_oai21_hvt | o21ai_1 | 100 C | nABC_pABC (1 tied) | A->B1 B->A2 C->A1 | 2 of 2 | 1 (1, 1.13) | 0.418 (0.144, 0.68) | 0.418 | 1.08 | 0.187 |
| crell_aoi21_hvt | a21oi_1 | 25 C | nABC_pABC (1 tied) | A->B1 B->A1 C->A2 | 2 of 2 | 1 (1, 1) | 0.619 (0.183, 9.5) | 0.619 | 1 | 0.909 |
| crell_aoi21_hvt | a21oi_1 | 100 C | nABC_pABC (1 tied) | A->B1 B->A1 C->A2 | 2 of 2 | 1 (1, 1) | 0.117 (0.0775, 0.581) | 0.117 | 1 | 0.0983 |
| crell_oai311_hvt | o311ai_0 | 25 C | nDEABC_pABCDE (11 tied) | A->A3 B->A2 C->A1 D->C1 E->B1 | 2 of 2 | 2.25 (1.04, 3.08) | 0.0801 (0.0525, 4.86) | 0.19 | 1.06 | 2.4 |
| crell_oai311_hvt | o311ai_0 | 100 C | nDEABC_pABCDE (11 tied) | A->A3 B->A2 C->A1 D->C1 E->B1 | 2 of 2 | 1.61 (1.25, 2) | 0.453 (0.146, 0.778) | 0.754 | 1.32 | 0.171 |
| crell_xor2_hvt | xor2_1 | 25 C | nA_B_An_Bn_pA_B_An_Bn (7 tied) | A->A B->B | 0 of 4 | 2.19 (0.205, 6.49) | 0.59 (0.27, 1.25) | 1.3 | 1.81 | 0.558 |
| crell_xor2_hvt | xor2_1 | 100 C | nA_B_An_Bn_pA_B_An_Bn (7 tied) | A->A B->B | 0 of 4 | 1.25 (0.89, 1.93) | 0.112 (0.0462, 0.191) | 0.144 | 1.4 | 0.0907 |
| crell_aoi221_hvt | a221oi_1 | 25 C | nABCDE_pEABCD (7 tied) | A->B1 B->B2 C->A1 D->A2 E->C1 | 2 of 2 | 1 (1, 1) | 0.909 (0.108, 14.4) | 0.909 | 1 | 0.871 |
| crell_aoi221_hvt | a221oi_1 | 100 C | nABCDE_pEABCD (7 tied) | A->B1 B->B2 C->A1 D->A2 E->C1 | 2 of 2 | 1 (1, 1) | 0.11 (0.0753, 0.597) | 0.11 | 1 | 0.0989 |

Devices (gate W/L in um, the networks from the output to the rail; Crell's gates named as the kit's pins):

- nand3_1 (kit CDL): nfet_01v8: A 0.65/0.15, B 0.65/0.15, C 0.65/0.15; pfet_01v8_hvt: A 1/0.15, B 1/0.15, C 1/0.15 | PDN Y: A-B-C, PUN Y: A|B|C
  - crell_nand3_hvt_nABC (Crell, least-leaky at 25 C): nfet_01v8: A 0.65/0.15, B 0.65/0.15, C 1/0.15; pfet_01v8_hvt: A 1/0.15, B 1/0.15, C 1/0.15 | PDN Y: A-B-C, PUN Y: A|B|C
  - crell_nand3_hvt_nABC (Crell, least-leaky at 100 C): nfet_01v8: A 0.65/0.15, B 0.65/0.15, C 1/0.15; pfet_01v8_hvt: A 1/0.15, B 1/0.15, C 1/0.15 | PDN Y: A-B-C, PUN Y: A|B|C
- nor3_1 (kit CDL): nfet_01v8: A 0.65/0.15, B 0.65/0.15, C 0.65/0.15; pfet_01v8_hvt: A 1/0.15, B 1/0.15, C 1/0.15 | PDN Y: A|B|C, PUN Y: C-B-A
  - crell_nor3_hvt_pABC (Crell, least-leaky at 25 C): nfet_01v8: C 0.65/0.15, B 0.65/0.15, A 0.65/0.15; pfet_01v8_hvt: C 1/0.15, B 1/0.15, A 1/0.15 | PDN Y: A|B|C, PUN Y: C-B-A
  - crell_nor3_hvt_pABC (Crell, least-leaky at 100 C): nfet_01v8: C 0.65/0.15, B 0.65/0.15, A 0.65/0.15; pfet_01v8_hvt: C 1/0.15, B 1/0.15, A 1/0.15 | PDN Y: A|B|C, PUN Y: C-B-A
- o21ai_1 (kit CDL): nfet_01v8: A1 0.65/0.15, A2 0.65/0.15, B1 0.65/0.15; pfet_01v8_hvt: A1 1/0.15, A2 1/0.15, B1 0.7/0.15 | PDN Y: B1-(A1|A2), PUN Y: (A2-A1)|B1
  - crell_oai21_hvt_nBCA_pABC (Crell, least-leaky at 25 C): nfet_01v8: B1 0.65/0.15, A2 0.65/0.15, A1 0.65/0.15; pfet_01v8_hvt: B1 1/0.15, A2 1/0.15, A1 1/0.15 | PDN Y: (A1|A2)-B1, PUN Y: (A2-A1)|B1
  - crell_oai21_hvt_nABC_pABC (Crell, least-leaky at 100 C): nfet_01v8: B1 0.65/0.15, A2 0.65/0.15, A1 0.65/0.15; pfet_01v8_hvt: B1 1/0.15, A2 1/0.15, A1 1/0.15 | PDN Y: B1-(A1|A2), PUN Y: (A2-A1)|B1
- a21oi_1 (kit CDL): nfet_01v8: A1 0.65/0.15, A2 0.65/0.15, B1 0.65/0.15; pfet_01v8_hvt: A1 1/0.15, A2 1/0.15, B1 1/0.15 | PDN Y: (A1-A2)|B1, PUN Y: B1-(A1|A2)
  - crell_aoi21_hvt_nABC_pABC (Crell, least-leaky at 25 C): nfet_01v8: B1 0.65/0.15, A1 0.65/0.15, A2 0.65/0.15; pfet_01v8_hvt: B1 1/0.15, A1 1/0.15, A2 1/0.15 | PDN Y: (A1-A2)|B1, PUN Y: B1-(A1|A2)
  - crell_aoi21_hvt_nABC_pABC (Crell, least-leaky at 100 C): nfet_01v8: B1 0.65/0.15, A1 0.65/0.15, A2 0.65/0.15; pfet_01v8_hvt: B1 1/0.15, A1 1/0.15, A2 1/0.15 | PDN Y: (A1-A2)|B1, PUN Y: B1-(A1|A2)
- o311ai_0 (kit CDL): nfet_01v8: A1 0.42/0.15, A2 0.42/0.15, A3 0.42/0.15, B1 0.42/0.15, C1 0.42/0.15; pfet_01v8_hvt: A1 0.64/0.15, A2 0.64/0.15, A3 0.64/0.15, B1 0.64/0.15, C1 0.64/0.15 | PDN Y: C1-B1-(A1|A2|A3), PUN Y: (A3-A2-A1)|B1|C1
  - crell_oai311_hvt_nDEABC_pABCDE (Crell, least-leaky at 25 C): nfet_01v8: C1 0.65/0.15, B1 0.65/0.15, A3 0.65/0.15, A2 0.55/0.15, A1 0.42/0.15; pfet_01v8_hvt: A3 1/0.15, A2 1/0.15, A1 1/0.15, C1 1/0.15, B1 1/0.15 | PDN Y: C1-B1-(A1|A2|A3), PUN Y: (A3-A2-A1)|B1|C1
  - crell_oai311_hvt_nDEABC_pABCDE (Crell, least-leaky at 100 C): nfet_01v8: C1 0.65/0.15, B1 0.65/0.15, A3 0.65/0.15, A2 0.55/0.15, A1 0.42/0.15; pfet_01v8_hvt: A3 1/0.15, A2 1/0.15, A1 1/0.15, C1 1/0.15, B1 1/0.15 | PDN Y: C1-B1-(A1|A2|A3), PUN Y: (A3-A2-A1)|B1|C1
- xor2_1 (kit CDL): nfet_01v8: A 0.65/0.15, B 0.65/0.15, A 0.65/0.15, B 0.65/0.15, inor 0.65/0.15; pfet_01v8_hvt: A 1/0.15, B 1/0.15, A 1/0.15, B 1/0.15, inor 1/0.15 | PDN X: (B-A)|inor, PUN X: inor-(A|B), PDN inor: A|B, PUN inor: B-A
  - crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn (Crell, least-leaky at 25 C): nfet_01v8: A 0.42/0.15, B 0.42/0.15, A 0.65/0.15, B 0.65/0.15, An 0.65/0.15, Bn 0.65/0.15; pfet_01v8_hvt: A 0.65/0.15, B 0.65/0.15, A 1/0.15, B 1/0.15, An 1/0.15, Bn 1/0.15 | PDN An: A, PUN An: A, PDN Bn: B, PUN Bn: B, PDN X: (A-B)|(An-Bn), PUN X: (A|B)-(An|Bn)
  - crell_xor2_hvt_nA_B_An_Bn_pA_B_An_Bn (Crell, least-leaky at 100 C): nfet_01v8: A 0.42/0.15, B 0.42/0.15, A 0.65/0.15, B 0.65/0.15, An 0.65/0.15, Bn 0.65/0.15; pfet_01v8_hvt: A 0.65/0.15, B 0.65/0.15, A 1/0.15, B 1/0.15, An 1/0.15, Bn 1/0.15 | PDN An: A, PUN An: A, PDN Bn: B, PUN Bn: B, PDN X: (A-B)|(An-Bn), PUN X: (A|B)-(An|Bn)
- a221oi_1 (kit CDL): nfet_01v8: A1 0.65/0.15, A2 0.65/0.15, B1 0.65/0.15, B2 0.65/0.15, C1 0.65/0.15; pfet_01v8_hvt: A1 1/0.15, A2 1/0.15, B1 1/0.15, B2 1/0.15, C1 1/0.15 | PDN Y: (A1-A2)|(B1-B2)|C1, PUN Y: C1-(B1|B2)-(A1|A2)
  - crell_aoi221_hvt_nABCDE_pEABCD (Crell, least-leaky at 25 C): nfet_01v8: B1 0.65/0.15, B2 0.65/0.15, A1 0.65/0.15, A2 0.65/0.15, C1 0.65/0.15; pfet_01v8_hvt: C1 1/0.15, B1 1/0.15, B2 1/0.15, A1 1/0.15, A2 1/0.15 | PDN Y: (A1-A2)|(B1-B2)|C1, PUN Y: C1-(B1|B2)-(A1|A2)
  - crell_aoi221_hvt_nABCDE_pEABCD (Crell, least-leaky at 100 C): nfet_01v8: B1 0.65/0.15, B2 0.65/0.15, A1 0.65/0.15, A2 0.65/0.15, C1 0.65/0.15; pfet_01v8_hvt: C1 1/0.15, B1 1/0.15, B2 1/0.15, A1 1/0.15, A2 1/0.15 | PDN Y: (A1-A2)|(B1-B2)|C1, PUN Y: C1-(B1|B2)-(A1|A2)

## Check

`crell check`'s leakage rows on the Liberty Crell wrote for the 10 kit cells and the least-leaky orders (900 rows, headline and tight): 0 missed; tight gate worst error / limit 0.01 (tt_025C_1v80 sky130_fd_sc_hd__nand2_1 state AB=10 (when 'A&!B')).

## Per state

Crell and kit in W; shares of the device bench's supply current: channel / junction / GIDL (gate is 0: the kit's models have igcmod = igbmod = 0); the mechanisms sum to that current within crell.orders.score's split limit (0.1% or 2.2e-16 A per device finger), so a femtowatt state's shares can sum past 1; k: off devices in series on the leaking path.

### 25 C

| cell | state | Crell W | kit W | ratio | ch / jn / GIDL | off networks |
|---|---|---:|---:|---:|---|---|
| inv_1 | !A | 8.084e-14 | 1.958e-13 | 0.413 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| inv_1 | A | 2.8e-12 | 1.046e-11 | 0.268 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| buf_1 | !A | 2.782e-12 | 1.181e-12 | 2.36 | 0.06 / 0.00 / 0.94 | PDN Ab k=1, PUN X k=1 |
| buf_1 | A | 2.782e-12 | 1.181e-12 | 2.36 | 0.06 / 0.00 / 0.94 | PUN Ab k=1, PDN X k=1 |
| nand2_1 | !A&!B | 9.063e-15 | 3.006e-14 | 0.302 | 0.64 / 0.37 / 0.00 | PDN Y k=2 |
| nand2_1 | !A&B | 8.084e-14 | 2.796e-13 | 0.289 | 0.99 / 0.02 / 0.00 | PDN Y k=1 |
| nand2_1 | A&!B | 6.357e-14 | 2.199e-13 | 0.289 | 0.94 / 0.06 / 0.00 | PDN Y k=1 |
| nand2_1 | A&B | 5.6e-12 | 7.942e-12 | 0.705 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| nand3_1 | !A&!B&!C | 6.677e-15 | 2.263e-14 | 0.295 | 0.35 / 0.64 / 0.00 | PDN Y k=3 |
| nand3_1 | !A&!B&C | 9.063e-15 | 3.956e-14 | 0.229 | 0.63 / 0.37 / 0.00 | PDN Y k=2 |
| nand3_1 | !A&B&!C | 1.087e-14 | 3.372e-14 | 0.322 | 0.50 / 0.49 / 0.00 | PDN Y k=2 |
| nand3_1 | !A&B&C | 8.084e-14 | 3.124e-13 | 0.259 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| nand3_1 | A&!B&!C | 1.122e-14 | 3.936e-14 | 0.285 | 0.49 / 0.51 / 0.00 | PDN Y k=2 |
| nand3_1 | A&!B&C | 6.357e-14 | 3.155e-13 | 0.201 | 0.94 / 0.06 / 0.00 | PDN Y k=1 |
| nand3_1 | A&B&!C | 6.38e-14 | 2.441e-13 | 0.261 | 0.90 / 0.10 / 0.00 | PDN Y k=1 |
| nand3_1 | A&B&C | 8.399e-12 | 7.212e-12 | 1.16 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| nor3_1 | !A&!B&!C | 2.425e-13 | 1.008e-12 | 0.241 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| nor3_1 | !A&!B&C | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| nor3_1 | !A&B&!C | 2.767e-13 | 9.729e-13 | 0.284 | 0.27 / 0.01 / 0.72 | PUN Y k=1 |
| nor3_1 | !A&B&C | 2.712e-12 | 1.104e-13 | 24.6 | 0.00 / 0.00 / 0.99 | PUN Y k=2 |
| nor3_1 | A&!B&!C | 2.362e-13 | 1.833e-12 | 0.129 | 0.31 / 0.03 / 0.66 | PUN Y k=1 |
| nor3_1 | A&!B&C | 2.714e-12 | 2.132e-13 | 12.7 | 0.00 / 0.00 / 0.99 | PUN Y k=2 |
| nor3_1 | A&B&!C | 2.245e-13 | 1.922e-13 | 1.17 | 0.04 / 0.03 / 0.93 | PUN Y k=2 |
| nor3_1 | A&B&C | 2.708e-12 | 7.615e-14 | 35.6 | 0.00 / 0.00 / 1.00 | PUN Y k=3 |
| o21ai_1 | !A1&!A2&!B1 | 1.449e-14 | 5.897e-14 | 0.246 | 0.71 / 0.28 / 0.00 | PDN Y k=2 |
| o21ai_1 | !A1&!A2&B1 | 1.225e-13 | 5.413e-13 | 0.226 | 0.96 / 0.04 / 0.00 | PDN Y k=1 |
| o21ai_1 | !A1&A2&!B1 | 8.084e-14 | 3.116e-13 | 0.259 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| o21ai_1 | !A1&A2&B1 | 5.495e-12 | 2.84e-12 | 1.94 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| o21ai_1 | A1&!A2&!B1 | 8.084e-14 | 3.116e-13 | 0.259 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| o21ai_1 | A1&!A2&B1 | 2.972e-12 | 2.932e-12 | 1.01 | 0.06 / 0.00 / 0.94 | PUN Y k=1 |
| o21ai_1 | A1&A2&!B1 | 8.084e-14 | 3.116e-13 | 0.259 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| o21ai_1 | A1&A2&B1 | 5.407e-12 | 1.067e-12 | 5.07 | 0.02 / 0.00 / 0.98 | PUN Y k=1 |
| a21oi_1 | !A1&!A2&!B1 | 8.991e-14 | 3.427e-13 | 0.262 | 0.95 / 0.05 / 0.00 | PDN Y k=1 |
| a21oi_1 | !A1&!A2&B1 | 2.8e-12 | 2.869e-12 | 0.976 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a21oi_1 | !A1&A2&!B1 | 1.617e-13 | 7.136e-13 | 0.227 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| a21oi_1 | !A1&A2&B1 | 2.8e-12 | 2.869e-12 | 0.976 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a21oi_1 | A1&!A2&!B1 | 1.444e-13 | 5.573e-13 | 0.259 | 0.97 / 0.03 / 0.00 | PDN Y k=1 |
| a21oi_1 | A1&!A2&B1 | 2.8e-12 | 2.869e-12 | 0.976 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a21oi_1 | A1&A2&!B1 | 4.949e-13 | 2.709e-12 | 0.183 | 0.30 / 0.01 / 0.69 | PUN Y k=1 |
| a21oi_1 | A1&A2&B1 | 2.721e-12 | 2.865e-13 | 9.5 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| xor2_1 | !A&!B | 2.961e-12 | 9.526e-12 | 0.311 | 0.09 / 0.00 / 0.91 | PUN X k=1, PDN inor k=1 |
| xor2_1 | !A&B | 2.944e-12 | 3.39e-12 | 0.868 | 0.08 / 0.00 / 0.92 | PDN X k=1, PUN inor k=1 |
| xor2_1 | A&!B | 4.384e-13 | 1.623e-12 | 0.27 | 0.53 / 0.01 / 0.45 | PDN X k=1, PUN inor k=1 |
| xor2_1 | A&B | 3.207e-12 | 2.572e-12 | 1.25 | 0.05 / 0.00 / 0.95 | PUN X k=1, PUN inor k=2 |
| a221oi_1 | !A1&!A2&!B1&!B2&!C1 | 9.897e-14 | 3.73e-13 | 0.265 | 0.92 / 0.08 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&!A2&!B1&!B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&!B1&B2&!C1 | 1.708e-13 | 6.432e-13 | 0.265 | 0.96 / 0.03 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&!A2&!B1&B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&B1&!B2&!C1 | 1.535e-13 | 6.424e-13 | 0.239 | 0.95 / 0.05 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&!A2&B1&!B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&B1&B2&!C1 | 4.949e-13 | 2.833e-12 | 0.175 | 0.30 / 0.01 / 0.69 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&B1&B2&C1 | 2.721e-12 | 2.996e-13 | 9.08 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| a221oi_1 | !A1&A2&!B1&!B2&!C1 | 1.708e-13 | 6.277e-13 | 0.272 | 0.96 / 0.03 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&A2&!B1&!B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | !A1&A2&!B1&B2&!C1 | 2.425e-13 | 8.98e-13 | 0.27 | 0.98 / 0.02 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&A2&!B1&B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | !A1&A2&B1&!B2&!C1 | 2.253e-13 | 8.971e-13 | 0.251 | 0.97 / 0.03 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&A2&B1&!B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | !A1&A2&B1&B2&!C1 | 4.949e-13 | 2.833e-12 | 0.175 | 0.30 / 0.01 / 0.69 | PUN Y k=1 |
| a221oi_1 | !A1&A2&B1&B2&C1 | 2.721e-12 | 2.996e-13 | 9.08 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| a221oi_1 | A1&!A2&!B1&!B2&!C1 | 1.535e-13 | 5.802e-13 | 0.265 | 0.95 / 0.05 / 0.00 | PDN Y k=1 |
| a221oi_1 | A1&!A2&!B1&!B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | A1&!A2&!B1&B2&!C1 | 2.253e-13 | 8.505e-13 | 0.265 | 0.97 / 0.03 / 0.00 | PDN Y k=1 |
| a221oi_1 | A1&!A2&!B1&B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | A1&!A2&B1&!B2&!C1 | 2.08e-13 | 8.496e-13 | 0.245 | 0.96 / 0.04 / 0.00 | PDN Y k=1 |
| a221oi_1 | A1&!A2&B1&!B2&C1 | 2.8e-12 | 2.996e-12 | 0.935 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| a221oi_1 | A1&!A2&B1&B2&!C1 | 4.949e-13 | 2.833e-12 | 0.175 | 0.30 / 0.01 / 0.69 | PUN Y k=1 |
| a221oi_1 | A1&!A2&B1&B2&C1 | 2.721e-12 | 2.996e-13 | 9.08 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| a221oi_1 | A1&A2&!B1&!B2&!C1 | 4.482e-13 | 4.135e-12 | 0.108 | 0.32 / 0.02 / 0.65 | PUN Y k=1 |
| a221oi_1 | A1&A2&!B1&!B2&C1 | 2.724e-12 | 4.348e-13 | 6.26 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| a221oi_1 | A1&A2&!B1&B2&!C1 | 6.803e-13 | 4.096e-12 | 0.166 | 0.21 / 0.01 / 0.78 | PUN Y k=1 |
| a221oi_1 | A1&A2&!B1&B2&C1 | 2.724e-12 | 4.361e-13 | 6.25 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| a221oi_1 | A1&A2&B1&!B2&!C1 | 6.803e-13 | 4.006e-12 | 0.17 | 0.21 / 0.01 / 0.78 | PUN Y k=1 |
| a221oi_1 | A1&A2&B1&!B2&C1 | 2.724e-12 | 4.363e-13 | 6.24 | 0.01 / 0.00 / 0.99 | PUN Y k=2 |
| a221oi_1 | A1&A2&B1&B2&!C1 | 3.922e-13 | 4.438e-13 | 0.884 | 0.05 / 0.02 / 0.93 | PUN Y k=2 |
| a221oi_1 | A1&A2&B1&B2&C1 | 2.713e-12 | 1.882e-13 | 14.4 | 0.00 / 0.00 / 0.99 | PUN Y k=3 |
| o311ai_0 | !A1&!A2&!A3&!B1&!C1 | 3.748e-15 | 3.723e-14 | 0.101 | 0.24 / 0.90 / 0.00 | PDN Y k=3 |
| o311ai_0 | !A1&!A2&!A3&!B1&C1 | 8.646e-15 | 1.085e-13 | 0.0797 | 0.45 / 0.61 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&!A2&!A3&B1&!C1 | 8.228e-15 | 1.021e-13 | 0.0806 | 0.50 / 0.59 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&!A2&!A3&B1&C1 | 5.888e-14 | 1.096e-12 | 0.0537 | 0.90 / 0.11 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&!A2&A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.45 / 0.68 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&!A2&A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.89 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&!A2&A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.99 / 0.04 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&!A2&A3&B1&C1 | 8.016e-12 | 2.064e-12 | 3.88 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| o311ai_0 | !A1&A2&!A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.45 / 0.68 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&A2&!A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.89 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&!A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.99 / 0.04 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&!A3&B1&C1 | 5.627e-12 | 1.972e-12 | 2.85 | 0.05 / 0.00 / 0.95 | PUN Y k=1 |
| o311ai_0 | !A1&A2&A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.42 / 0.62 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&A2&A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.88 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.97 / 0.03 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&A3&B1&C1 | 7.931e-12 | 1.646e-12 | 4.82 | 0.03 / 0.00 / 0.97 | PUN Y k=1 |
| o311ai_0 | A1&!A2&!A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.45 / 0.68 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&!A2&!A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.89 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&!A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.99 / 0.04 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&!A3&B1&C1 | 5.588e-12 | 2.368e-12 | 2.36 | 0.05 / 0.00 / 0.95 | PUN Y k=1 |
| o311ai_0 | A1&!A2&A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.44 / 0.65 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&!A2&A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.88 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.97 / 0.03 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&A3&B1&C1 | 7.933e-12 | 1.693e-12 | 4.69 | 0.03 / 0.00 / 0.97 | PUN Y k=1 |
| o311ai_0 | A1&A2&!A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.44 / 0.65 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&A2&!A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.89 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&!A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.98 / 0.04 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&!A3&B1&C1 | 5.575e-12 | 1.694e-12 | 3.29 | 0.04 / 0.00 / 0.96 | PUN Y k=1 |
| o311ai_0 | A1&A2&A3&!B1&!C1 | 4.029e-15 | 4.769e-14 | 0.0845 | 0.42 / 0.62 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&A2&A3&!B1&C1 | 2.149e-14 | 4.09e-13 | 0.0525 | 0.88 / 0.13 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&A3&B1&!C1 | 2.624e-14 | 3.979e-13 | 0.0659 | 0.98 / 0.04 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&A3&B1&C1 | 7.925e-12 | 1.631e-12 | 4.86 | 0.03 / 0.00 / 0.97 | PUN Y k=1 |

### 100 C

| cell | state | Crell W | kit W | ratio | ch / jn / GIDL | off networks |
|---|---|---:|---:|---:|---|---|
| inv_1 | !A | 9.652e-12 | 1.639e-11 | 0.589 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| inv_1 | A | 7.779e-11 | 2.3e-09 | 0.0338 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| buf_1 | !A | 7.879e-11 | 1.506e-10 | 0.523 | 0.91 / 0.06 / 0.03 | PDN Ab k=1, PUN X k=1 |
| buf_1 | A | 7.879e-11 | 1.506e-10 | 0.523 | 0.91 / 0.06 / 0.03 | PUN Ab k=1, PDN X k=1 |
| nand2_1 | !A&!B | 5.568e-12 | 6.013e-12 | 0.926 | 0.09 / 0.91 / 0.00 | PDN Y k=2 |
| nand2_1 | !A&B | 9.652e-12 | 2.119e-11 | 0.455 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| nand2_1 | A&!B | 1.293e-11 | 1.88e-11 | 0.688 | 0.43 / 0.57 / 0.00 | PDN Y k=1 |
| nand2_1 | A&B | 1.556e-10 | 2.477e-09 | 0.0628 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| nand3_1 | !A&!B&!C | 5.529e-12 | 6.003e-12 | 0.921 | 0.01 / 0.99 / 0.00 | PDN Y k=3 |
| nand3_1 | !A&!B&C | 5.568e-12 | 6.981e-12 | 0.798 | 0.09 / 0.91 / 0.00 | PDN Y k=2 |
| nand3_1 | !A&B&!C | 6.635e-12 | 7.508e-12 | 0.884 | 0.05 / 0.95 / 0.00 | PDN Y k=2 |
| nand3_1 | !A&B&C | 9.652e-12 | 2.308e-11 | 0.418 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| nand3_1 | A&!B&!C | 1.015e-11 | 8.263e-12 | 1.23 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| nand3_1 | A&!B&C | 1.293e-11 | 2.455e-11 | 0.527 | 0.43 / 0.57 / 0.00 | PDN Y k=1 |
| nand3_1 | A&B&!C | 1.766e-11 | 2.178e-11 | 0.811 | 0.30 / 0.70 / 0.00 | PDN Y k=1 |
| nand3_1 | A&B&C | 2.334e-10 | 2.642e-09 | 0.0883 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| nor3_1 | !A&!B&!C | 2.895e-11 | 6.932e-11 | 0.418 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| nor3_1 | !A&!B&C | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| nor3_1 | !A&B&!C | 6.635e-11 | 4.739e-10 | 0.14 | 0.85 / 0.14 / 0.00 | PUN Y k=1 |
| nor3_1 | !A&B&C | 2.028e-11 | 9.801e-11 | 0.207 | 0.48 / 0.38 / 0.13 | PUN Y k=2 |
| nor3_1 | A&!B&!C | 7.113e-11 | 7.223e-10 | 0.0985 | 0.78 / 0.22 / 0.00 | PUN Y k=1 |
| nor3_1 | A&!B&C | 2.37e-11 | 1.58e-10 | 0.15 | 0.39 / 0.50 / 0.11 | PUN Y k=2 |
| nor3_1 | A&B&!C | 2.356e-11 | 1.382e-10 | 0.17 | 0.40 / 0.59 / 0.01 | PUN Y k=2 |
| nor3_1 | A&B&C | 1.69e-11 | 6.573e-11 | 0.257 | 0.25 / 0.59 / 0.16 | PUN Y k=3 |
| o21ai_1 | !A1&!A2&!B1 | 6.365e-12 | 9.355e-12 | 0.68 | 0.12 / 0.88 / 0.00 | PDN Y k=2 |
| o21ai_1 | !A1&!A2&B1 | 2.071e-11 | 4.158e-11 | 0.498 | 0.52 / 0.48 / 0.00 | PDN Y k=1 |
| o21ai_1 | !A1&A2&!B1 | 9.652e-12 | 2.308e-11 | 0.418 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| o21ai_1 | !A1&A2&B1 | 1.439e-10 | 9.173e-10 | 0.157 | 0.92 / 0.04 / 0.04 | PUN Y k=1 |
| o21ai_1 | A1&!A2&!B1 | 9.652e-12 | 2.308e-11 | 0.418 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| o21ai_1 | A1&!A2&B1 | 1.325e-10 | 9.198e-10 | 0.144 | 0.89 / 0.09 / 0.02 | PUN Y k=1 |
| o21ai_1 | A1&A2&!B1 | 9.652e-12 | 2.308e-11 | 0.418 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| o21ai_1 | A1&A2&B1 | 8.643e-11 | 2.872e-10 | 0.301 | 0.82 / 0.12 / 0.06 | PUN Y k=1 |
| a21oi_1 | !A1&!A2&!B1 | 1.522e-11 | 2.618e-11 | 0.581 | 0.50 / 0.50 / 0.00 | PDN Y k=1 |
| a21oi_1 | !A1&!A2&B1 | 7.779e-11 | 1.004e-09 | 0.0775 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a21oi_1 | !A1&A2&!B1 | 1.93e-11 | 4.768e-11 | 0.405 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| a21oi_1 | !A1&A2&B1 | 7.779e-11 | 1.004e-09 | 0.0775 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a21oi_1 | A1&!A2&!B1 | 2.258e-11 | 4.028e-11 | 0.561 | 0.56 / 0.44 / 0.00 | PDN Y k=1 |
| a21oi_1 | A1&!A2&B1 | 7.779e-11 | 1.004e-09 | 0.0775 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a21oi_1 | A1&A2&!B1 | 1.244e-10 | 1.157e-09 | 0.108 | 0.90 / 0.10 / 0.00 | PUN Y k=1 |
| a21oi_1 | A1&A2&B1 | 2.85e-11 | 2.254e-10 | 0.126 | 0.59 / 0.31 / 0.09 | PUN Y k=2 |
| xor2_1 | !A&!B | 9.71e-11 | 2.103e-09 | 0.0462 | 0.89 / 0.08 / 0.03 | PUN X k=1, PDN inor k=1 |
| xor2_1 | !A&B | 1.004e-10 | 9.998e-10 | 0.1 | 0.84 / 0.13 / 0.03 | PDN X k=1, PUN inor k=1 |
| xor2_1 | A&!B | 8.566e-11 | 4.491e-10 | 0.191 | 0.83 / 0.17 / 0.00 | PDN X k=1, PUN inor k=1 |
| xor2_1 | A&B | 1.446e-10 | 1.166e-09 | 0.124 | 0.84 / 0.14 / 0.02 | PUN X k=1, PUN inor k=2 |
| a221oi_1 | !A1&!A2&!B1&!B2&!C1 | 2.079e-11 | 3.483e-11 | 0.597 | 0.39 / 0.61 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&!A2&!B1&!B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&!B1&B2&!C1 | 2.487e-11 | 5.125e-11 | 0.485 | 0.60 / 0.40 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&!A2&!B1&B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&B1&!B2&!C1 | 2.815e-11 | 5.182e-11 | 0.543 | 0.47 / 0.53 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&!A2&B1&!B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&B1&B2&!C1 | 1.244e-10 | 1.192e-09 | 0.104 | 0.90 / 0.10 / 0.00 | PUN Y k=1 |
| a221oi_1 | !A1&!A2&B1&B2&C1 | 2.85e-11 | 2.33e-10 | 0.122 | 0.59 / 0.31 / 0.09 | PUN Y k=2 |
| a221oi_1 | !A1&A2&!B1&!B2&!C1 | 2.487e-11 | 5.017e-11 | 0.496 | 0.60 / 0.40 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&A2&!B1&!B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | !A1&A2&!B1&B2&!C1 | 2.895e-11 | 6.659e-11 | 0.435 | 0.74 / 0.26 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&A2&!B1&B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | !A1&A2&B1&!B2&!C1 | 3.223e-11 | 6.716e-11 | 0.48 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| a221oi_1 | !A1&A2&B1&!B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | !A1&A2&B1&B2&!C1 | 1.244e-10 | 1.192e-09 | 0.104 | 0.90 / 0.10 / 0.00 | PUN Y k=1 |
| a221oi_1 | !A1&A2&B1&B2&C1 | 2.85e-11 | 2.33e-10 | 0.122 | 0.59 / 0.31 / 0.09 | PUN Y k=2 |
| a221oi_1 | A1&!A2&!B1&!B2&!C1 | 2.815e-11 | 4.865e-11 | 0.578 | 0.47 / 0.53 / 0.00 | PDN Y k=1 |
| a221oi_1 | A1&!A2&!B1&!B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | A1&!A2&!B1&B2&!C1 | 3.223e-11 | 6.507e-11 | 0.495 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| a221oi_1 | A1&!A2&!B1&B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | A1&!A2&B1&!B2&!C1 | 3.55e-11 | 6.564e-11 | 0.541 | 0.51 / 0.49 / 0.00 | PDN Y k=1 |
| a221oi_1 | A1&!A2&B1&!B2&C1 | 7.779e-11 | 1.033e-09 | 0.0753 | 0.92 / 0.04 / 0.03 | PUN Y k=1 |
| a221oi_1 | A1&!A2&B1&B2&!C1 | 1.244e-10 | 1.192e-09 | 0.104 | 0.90 / 0.10 / 0.00 | PUN Y k=1 |
| a221oi_1 | A1&!A2&B1&B2&C1 | 2.85e-11 | 2.33e-10 | 0.122 | 0.59 / 0.31 / 0.09 | PUN Y k=2 |
| a221oi_1 | A1&A2&!B1&!B2&!C1 | 1.349e-10 | 1.55e-09 | 0.087 | 0.81 / 0.19 / 0.00 | PUN Y k=1 |
| a221oi_1 | A1&A2&!B1&!B2&C1 | 3.318e-11 | 3.008e-10 | 0.11 | 0.46 / 0.46 / 0.08 | PUN Y k=2 |
| a221oi_1 | A1&A2&!B1&B2&!C1 | 1.342e-10 | 1.532e-09 | 0.0876 | 0.81 / 0.19 / 0.00 | PUN Y k=1 |
| a221oi_1 | A1&A2&!B1&B2&C1 | 3.318e-11 | 3.008e-10 | 0.11 | 0.46 / 0.46 / 0.08 | PUN Y k=2 |
| a221oi_1 | A1&A2&B1&!B2&!C1 | 1.342e-10 | 1.511e-09 | 0.0888 | 0.81 / 0.19 / 0.00 | PUN Y k=1 |
| a221oi_1 | A1&A2&B1&!B2&C1 | 3.318e-11 | 3.008e-10 | 0.11 | 0.46 / 0.46 / 0.08 | PUN Y k=2 |
| a221oi_1 | A1&A2&B1&B2&!C1 | 4.059e-11 | 3.129e-10 | 0.13 | 0.46 / 0.53 / 0.01 | PUN Y k=2 |
| a221oi_1 | A1&A2&B1&B2&C1 | 2.324e-11 | 1.508e-10 | 0.154 | 0.32 / 0.56 / 0.12 | PUN Y k=3 |
| o311ai_0 | !A1&!A2&!A3&!B1&!C1 | 3.464e-12 | 4.889e-12 | 0.709 | 0.01 / 0.99 / 0.00 | PDN Y k=3 |
| o311ai_0 | !A1&!A2&!A3&!B1&C1 | 7.24e-12 | 9.305e-12 | 0.778 | 0.03 / 0.97 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&!A2&!A3&B1&!C1 | 4.164e-12 | 8.61e-12 | 0.484 | 0.05 / 0.95 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&!A2&!A3&B1&C1 | 1.919e-11 | 4.422e-11 | 0.434 | 0.33 / 0.67 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&!A2&A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&!A2&A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&!A2&A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&!A2&A3&B1&C1 | 1.828e-10 | 1.108e-09 | 0.165 | 0.92 / 0.04 / 0.04 | PUN Y k=1 |
| o311ai_0 | !A1&A2&!A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&A2&!A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&!A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&!A3&B1&C1 | 1.75e-10 | 1.065e-09 | 0.164 | 0.90 / 0.07 / 0.03 | PUN Y k=1 |
| o311ai_0 | !A1&A2&A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | !A1&A2&A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | !A1&A2&A3&B1&C1 | 1.401e-10 | 8.748e-10 | 0.16 | 0.87 / 0.08 / 0.06 | PUN Y k=1 |
| o311ai_0 | A1&!A2&!A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&!A2&!A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&!A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&!A3&B1&C1 | 1.788e-10 | 1.221e-09 | 0.146 | 0.87 / 0.10 / 0.03 | PUN Y k=1 |
| o311ai_0 | A1&!A2&A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&!A2&A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&!A2&A3&B1&C1 | 1.426e-10 | 9.066e-10 | 0.157 | 0.85 / 0.10 / 0.05 | PUN Y k=1 |
| o311ai_0 | A1&A2&!A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&A2&!A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&!A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&!A3&B1&C1 | 1.422e-10 | 9.038e-10 | 0.157 | 0.85 / 0.11 / 0.04 | PUN Y k=1 |
| o311ai_0 | A1&A2&A3&!B1&!C1 | 3.467e-12 | 5.17e-12 | 0.671 | 0.04 / 0.96 / 0.00 | PDN Y k=2 |
| o311ai_0 | A1&A2&A3&!B1&C1 | 7.773e-12 | 1.714e-11 | 0.453 | 0.29 / 0.71 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&A3&B1&!C1 | 4.833e-12 | 1.632e-11 | 0.296 | 0.62 / 0.38 / 0.00 | PDN Y k=1 |
| o311ai_0 | A1&A2&A3&B1&C1 | 1.366e-10 | 8.577e-10 | 0.159 | 0.85 / 0.09 / 0.06 | PUN Y k=1 |

### Orders per state

| function | T | kit state | order W | kit netlist W | kit table W | (a) | (b) |
|---|---:|---|---:|---:|---:|---:|---:|
| crell_nand3_hvt | 25 C | !A&!B&!C | 7.269e-15 | 6.677e-15 | 2.263e-14 | 1.09 | 0.295 |
| crell_nand3_hvt | 25 C | !A&!B&C | 9.063e-15 | 9.063e-15 | 3.956e-14 | 1 | 0.229 |
| crell_nand3_hvt | 25 C | !A&B&!C | 1.457e-14 | 1.087e-14 | 3.372e-14 | 1.34 | 0.322 |
| crell_nand3_hvt | 25 C | !A&B&C | 8.084e-14 | 8.084e-14 | 3.124e-13 | 1 | 0.259 |
| crell_nand3_hvt | 25 C | A&!B&!C | 1.483e-14 | 1.122e-14 | 3.936e-14 | 1.32 | 0.285 |
| crell_nand3_hvt | 25 C | A&!B&C | 6.357e-14 | 6.357e-14 | 3.155e-13 | 1 | 0.201 |
| crell_nand3_hvt | 25 C | A&B&!C | 1.036e-13 | 6.38e-14 | 2.441e-13 | 1.62 | 0.261 |
| crell_nand3_hvt | 25 C | A&B&C | 8.399e-12 | 8.399e-12 | 7.212e-12 | 1 | 1.16 |
| crell_nand3_hvt | 100 C | !A&!B&!C | 5.536e-12 | 5.529e-12 | 6.003e-12 | 1 | 0.921 |
| crell_nand3_hvt | 100 C | !A&!B&C | 5.568e-12 | 5.568e-12 | 6.981e-12 | 1 | 0.798 |
| crell_nand3_hvt | 100 C | !A&B&!C | 6.853e-12 | 6.635e-12 | 7.508e-12 | 1.03 | 0.884 |
| crell_nand3_hvt | 100 C | !A&B&C | 9.652e-12 | 9.652e-12 | 2.308e-11 | 1 | 0.418 |
| crell_nand3_hvt | 100 C | A&!B&!C | 1.045e-11 | 1.015e-11 | 8.263e-12 | 1.03 | 1.23 |
| crell_nand3_hvt | 100 C | A&!B&C | 1.293e-11 | 1.293e-11 | 2.455e-11 | 1 | 0.527 |
| crell_nand3_hvt | 100 C | A&B&!C | 2.137e-11 | 1.766e-11 | 2.178e-11 | 1.21 | 0.811 |
| crell_nand3_hvt | 100 C | A&B&C | 2.334e-10 | 2.334e-10 | 2.642e-09 | 1 | 0.0883 |
| crell_nor3_hvt | 25 C | !A&!B&!C | 2.425e-13 | 2.425e-13 | 1.008e-12 | 1 | 0.241 |
| crell_nor3_hvt | 25 C | A&!B&!C | 2.362e-13 | 2.362e-13 | 1.833e-12 | 1 | 0.129 |
| crell_nor3_hvt | 25 C | !A&B&!C | 2.767e-13 | 2.767e-13 | 9.729e-13 | 1 | 0.284 |
| crell_nor3_hvt | 25 C | A&B&!C | 2.245e-13 | 2.245e-13 | 1.922e-13 | 1 | 1.17 |
| crell_nor3_hvt | 25 C | !A&!B&C | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_nor3_hvt | 25 C | A&!B&C | 2.714e-12 | 2.714e-12 | 2.132e-13 | 1 | 12.7 |
| crell_nor3_hvt | 25 C | !A&B&C | 2.712e-12 | 2.712e-12 | 1.104e-13 | 1 | 24.6 |
| crell_nor3_hvt | 25 C | A&B&C | 2.708e-12 | 2.708e-12 | 7.615e-14 | 1 | 35.6 |
| crell_nor3_hvt | 100 C | !A&!B&!C | 2.895e-11 | 2.895e-11 | 6.932e-11 | 1 | 0.418 |
| crell_nor3_hvt | 100 C | A&!B&!C | 7.113e-11 | 7.113e-11 | 7.223e-10 | 1 | 0.0985 |
| crell_nor3_hvt | 100 C | !A&B&!C | 6.635e-11 | 6.635e-11 | 4.739e-10 | 1 | 0.14 |
| crell_nor3_hvt | 100 C | A&B&!C | 2.356e-11 | 2.356e-11 | 1.382e-10 | 1 | 0.17 |
| crell_nor3_hvt | 100 C | !A&!B&C | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_nor3_hvt | 100 C | A&!B&C | 2.37e-11 | 2.37e-11 | 1.58e-10 | 1 | 0.15 |
| crell_nor3_hvt | 100 C | !A&B&C | 2.028e-11 | 2.028e-11 | 9.801e-11 | 1 | 0.207 |
| crell_nor3_hvt | 100 C | A&B&C | 1.69e-11 | 1.69e-11 | 6.573e-11 | 1 | 0.257 |
| crell_oai21_hvt | 25 C | !A1&!A2&!B1 | 1.193e-14 | 1.449e-14 | 5.897e-14 | 0.824 | 0.246 |
| crell_oai21_hvt | 25 C | A1&!A2&!B1 | 6.598e-14 | 8.084e-14 | 3.116e-13 | 0.816 | 0.259 |
| crell_oai21_hvt | 25 C | !A1&A2&!B1 | 6.598e-14 | 8.084e-14 | 3.116e-13 | 0.816 | 0.259 |
| crell_oai21_hvt | 25 C | A1&A2&!B1 | 6.711e-14 | 8.084e-14 | 3.116e-13 | 0.83 | 0.259 |
| crell_oai21_hvt | 25 C | !A1&!A2&B1 | 1.617e-13 | 1.225e-13 | 5.413e-13 | 1.32 | 0.226 |
| crell_oai21_hvt | 25 C | A1&!A2&B1 | 3.076e-12 | 2.972e-12 | 2.932e-12 | 1.04 | 1.01 |
| crell_oai21_hvt | 25 C | !A1&A2&B1 | 5.6e-12 | 5.495e-12 | 2.84e-12 | 1.02 | 1.94 |
| crell_oai21_hvt | 25 C | A1&A2&B1 | 5.512e-12 | 5.407e-12 | 1.067e-12 | 1.02 | 5.07 |
| crell_oai21_hvt | 100 C | !A1&!A2&!B1 | 6.365e-12 | 6.365e-12 | 9.355e-12 | 1 | 0.68 |
| crell_oai21_hvt | 100 C | A1&!A2&!B1 | 9.652e-12 | 9.652e-12 | 2.308e-11 | 1 | 0.418 |
| crell_oai21_hvt | 100 C | !A1&A2&!B1 | 9.652e-12 | 9.652e-12 | 2.308e-11 | 1 | 0.418 |
| crell_oai21_hvt | 100 C | A1&A2&!B1 | 9.652e-12 | 9.652e-12 | 2.308e-11 | 1 | 0.418 |
| crell_oai21_hvt | 100 C | !A1&!A2&B1 | 2.071e-11 | 2.071e-11 | 4.158e-11 | 1 | 0.498 |
| crell_oai21_hvt | 100 C | A1&!A2&B1 | 1.441e-10 | 1.325e-10 | 9.198e-10 | 1.09 | 0.144 |
| crell_oai21_hvt | 100 C | !A1&A2&B1 | 1.556e-10 | 1.439e-10 | 9.173e-10 | 1.08 | 0.157 |
| crell_oai21_hvt | 100 C | A1&A2&B1 | 9.808e-11 | 8.643e-11 | 2.872e-10 | 1.13 | 0.301 |
| crell_aoi21_hvt | 25 C | !A1&!A2&!B1 | 8.991e-14 | 8.991e-14 | 3.427e-13 | 1 | 0.262 |
| crell_aoi21_hvt | 25 C | !A1&A2&!B1 | 1.617e-13 | 1.617e-13 | 7.136e-13 | 1 | 0.227 |
| crell_aoi21_hvt | 25 C | A1&!A2&!B1 | 1.444e-13 | 1.444e-13 | 5.573e-13 | 1 | 0.259 |
| crell_aoi21_hvt | 25 C | A1&A2&!B1 | 4.949e-13 | 4.949e-13 | 2.709e-12 | 1 | 0.183 |
| crell_aoi21_hvt | 25 C | !A1&!A2&B1 | 2.8e-12 | 2.8e-12 | 2.869e-12 | 1 | 0.976 |
| crell_aoi21_hvt | 25 C | !A1&A2&B1 | 2.8e-12 | 2.8e-12 | 2.869e-12 | 1 | 0.976 |
| crell_aoi21_hvt | 25 C | A1&!A2&B1 | 2.8e-12 | 2.8e-12 | 2.869e-12 | 1 | 0.976 |
| crell_aoi21_hvt | 25 C | A1&A2&B1 | 2.721e-12 | 2.721e-12 | 2.865e-13 | 1 | 9.5 |
| crell_aoi21_hvt | 100 C | !A1&!A2&!B1 | 1.522e-11 | 1.522e-11 | 2.618e-11 | 1 | 0.581 |
| crell_aoi21_hvt | 100 C | !A1&A2&!B1 | 1.93e-11 | 1.93e-11 | 4.768e-11 | 1 | 0.405 |
| crell_aoi21_hvt | 100 C | A1&!A2&!B1 | 2.258e-11 | 2.258e-11 | 4.028e-11 | 1 | 0.561 |
| crell_aoi21_hvt | 100 C | A1&A2&!B1 | 1.244e-10 | 1.244e-10 | 1.157e-09 | 1 | 0.108 |
| crell_aoi21_hvt | 100 C | !A1&!A2&B1 | 7.779e-11 | 7.779e-11 | 1.004e-09 | 1 | 0.0775 |
| crell_aoi21_hvt | 100 C | !A1&A2&B1 | 7.779e-11 | 7.779e-11 | 1.004e-09 | 1 | 0.0775 |
| crell_aoi21_hvt | 100 C | A1&!A2&B1 | 7.779e-11 | 7.779e-11 | 1.004e-09 | 1 | 0.0775 |
| crell_aoi21_hvt | 100 C | A1&A2&B1 | 2.85e-11 | 2.85e-11 | 2.254e-10 | 1 | 0.126 |
| crell_oai311_hvt | 25 C | !A1&!A2&!A3&!B1&!C1 | 7.502e-15 | 3.748e-15 | 3.723e-14 | 2 | 0.101 |
| crell_oai311_hvt | 25 C | !A1&!A2&!A3&B1&!C1 | 1.666e-14 | 8.228e-15 | 1.021e-13 | 2.03 | 0.0806 |
| crell_oai311_hvt | 25 C | !A1&!A2&!A3&!B1&C1 | 1.682e-14 | 8.646e-15 | 1.085e-13 | 1.94 | 0.0797 |
| crell_oai311_hvt | 25 C | !A1&!A2&!A3&B1&C1 | 1.251e-13 | 5.888e-14 | 1.096e-12 | 2.12 | 0.0537 |
| crell_oai311_hvt | 25 C | A1&!A2&!A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | A1&!A2&!A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | A1&!A2&!A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | A1&!A2&!A3&B1&C1 | 5.836e-12 | 5.588e-12 | 2.368e-12 | 1.04 | 2.36 |
| crell_oai311_hvt | 25 C | !A1&A2&!A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | !A1&A2&!A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | !A1&A2&!A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | !A1&A2&!A3&B1&C1 | 5.876e-12 | 5.627e-12 | 1.972e-12 | 1.04 | 2.85 |
| crell_oai311_hvt | 25 C | A1&A2&!A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | A1&A2&!A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | A1&A2&!A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | A1&A2&!A3&B1&C1 | 5.824e-12 | 5.575e-12 | 1.694e-12 | 1.04 | 3.29 |
| crell_oai311_hvt | 25 C | !A1&!A2&A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | !A1&!A2&A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | !A1&!A2&A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | !A1&!A2&A3&B1&C1 | 8.399e-12 | 8.016e-12 | 2.064e-12 | 1.05 | 3.88 |
| crell_oai311_hvt | 25 C | A1&!A2&A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | A1&!A2&A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | A1&!A2&A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | A1&!A2&A3&B1&C1 | 8.313e-12 | 7.933e-12 | 1.693e-12 | 1.05 | 4.69 |
| crell_oai311_hvt | 25 C | !A1&A2&A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | !A1&A2&A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | !A1&A2&A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | !A1&A2&A3&B1&C1 | 8.312e-12 | 7.931e-12 | 1.646e-12 | 1.05 | 4.82 |
| crell_oai311_hvt | 25 C | A1&A2&A3&!B1&!C1 | 9.063e-15 | 4.029e-15 | 4.769e-14 | 2.25 | 0.0845 |
| crell_oai311_hvt | 25 C | A1&A2&A3&B1&!C1 | 8.084e-14 | 2.624e-14 | 3.979e-13 | 3.08 | 0.0659 |
| crell_oai311_hvt | 25 C | A1&A2&A3&!B1&C1 | 6.357e-14 | 2.149e-14 | 4.09e-13 | 2.96 | 0.0525 |
| crell_oai311_hvt | 25 C | A1&A2&A3&B1&C1 | 8.307e-12 | 7.925e-12 | 1.631e-12 | 1.05 | 4.86 |
| crell_oai311_hvt | 100 C | !A1&!A2&!A3&!B1&!C1 | 5.546e-12 | 3.464e-12 | 4.889e-12 | 1.6 | 0.709 |
| crell_oai311_hvt | 100 C | !A1&!A2&!A3&B1&!C1 | 7.274e-12 | 4.164e-12 | 8.61e-12 | 1.75 | 0.484 |
| crell_oai311_hvt | 100 C | !A1&!A2&!A3&!B1&C1 | 1.097e-11 | 7.24e-12 | 9.305e-12 | 1.52 | 0.778 |
| crell_oai311_hvt | 100 C | !A1&!A2&!A3&B1&C1 | 2.791e-11 | 1.919e-11 | 4.422e-11 | 1.45 | 0.434 |
| crell_oai311_hvt | 100 C | A1&!A2&!A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | A1&!A2&!A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | A1&!A2&!A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | A1&!A2&!A3&B1&C1 | 2.267e-10 | 1.788e-10 | 1.221e-09 | 1.27 | 0.146 |
| crell_oai311_hvt | 100 C | !A1&A2&!A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | !A1&A2&!A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | !A1&A2&!A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | !A1&A2&!A3&B1&C1 | 2.219e-10 | 1.75e-10 | 1.065e-09 | 1.27 | 0.164 |
| crell_oai311_hvt | 100 C | A1&A2&!A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | A1&A2&!A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | A1&A2&!A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | A1&A2&!A3&B1&C1 | 1.791e-10 | 1.422e-10 | 9.038e-10 | 1.26 | 0.157 |
| crell_oai311_hvt | 100 C | !A1&!A2&A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | !A1&!A2&A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | !A1&!A2&A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | !A1&!A2&A3&B1&C1 | 2.334e-10 | 1.828e-10 | 1.108e-09 | 1.28 | 0.165 |
| crell_oai311_hvt | 100 C | A1&!A2&A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | A1&!A2&A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | A1&!A2&A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | A1&!A2&A3&B1&C1 | 1.793e-10 | 1.426e-10 | 9.066e-10 | 1.26 | 0.157 |
| crell_oai311_hvt | 100 C | !A1&A2&A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | !A1&A2&A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | !A1&A2&A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | !A1&A2&A3&B1&C1 | 1.759e-10 | 1.401e-10 | 8.748e-10 | 1.25 | 0.16 |
| crell_oai311_hvt | 100 C | A1&A2&A3&!B1&!C1 | 5.568e-12 | 3.467e-12 | 5.17e-12 | 1.61 | 0.671 |
| crell_oai311_hvt | 100 C | A1&A2&A3&B1&!C1 | 9.652e-12 | 4.833e-12 | 1.632e-11 | 2 | 0.296 |
| crell_oai311_hvt | 100 C | A1&A2&A3&!B1&C1 | 1.293e-11 | 7.773e-12 | 1.714e-11 | 1.66 | 0.453 |
| crell_oai311_hvt | 100 C | A1&A2&A3&B1&C1 | 1.725e-10 | 1.366e-10 | 8.577e-10 | 1.26 | 0.159 |
| crell_xor2_hvt | 25 C | !A&!B | 6.059e-13 | 2.961e-12 | 9.526e-12 | 0.205 | 0.311 |
| crell_xor2_hvt | 25 C | !A&B | 2.847e-12 | 2.944e-12 | 3.39e-12 | 0.967 | 0.868 |
| crell_xor2_hvt | 25 C | A&!B | 2.847e-12 | 4.384e-13 | 1.623e-12 | 6.49 | 0.27 |
| crell_xor2_hvt | 25 C | A&B | 1.095e-11 | 3.207e-12 | 2.572e-12 | 3.41 | 1.25 |
| crell_xor2_hvt | 100 C | !A&!B | 1.424e-10 | 9.71e-11 | 2.103e-09 | 1.47 | 0.0462 |
| crell_xor2_hvt | 100 C | !A&B | 8.933e-11 | 1.004e-10 | 9.998e-10 | 0.89 | 0.1 |
| crell_xor2_hvt | 100 C | A&!B | 8.933e-11 | 8.566e-11 | 4.491e-10 | 1.04 | 0.191 |
| crell_xor2_hvt | 100 C | A&B | 2.794e-10 | 1.446e-10 | 1.166e-09 | 1.93 | 0.124 |
| crell_aoi221_hvt | 25 C | !A1&!A2&!B1&!B2&!C1 | 9.897e-14 | 9.897e-14 | 3.73e-13 | 1 | 0.265 |
| crell_aoi221_hvt | 25 C | !A1&!A2&!B1&!B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | !A1&A2&!B1&!B2&!C1 | 1.708e-13 | 1.708e-13 | 6.277e-13 | 1 | 0.272 |
| crell_aoi221_hvt | 25 C | !A1&A2&!B1&!B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | A1&!A2&!B1&!B2&!C1 | 1.535e-13 | 1.535e-13 | 5.802e-13 | 1 | 0.265 |
| crell_aoi221_hvt | 25 C | A1&!A2&!B1&!B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | A1&A2&!B1&!B2&!C1 | 4.482e-13 | 4.482e-13 | 4.135e-12 | 1 | 0.108 |
| crell_aoi221_hvt | 25 C | A1&A2&!B1&!B2&C1 | 2.724e-12 | 2.724e-12 | 4.348e-13 | 1 | 6.26 |
| crell_aoi221_hvt | 25 C | !A1&!A2&!B1&B2&!C1 | 1.708e-13 | 1.708e-13 | 6.432e-13 | 1 | 0.265 |
| crell_aoi221_hvt | 25 C | !A1&!A2&!B1&B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | !A1&A2&!B1&B2&!C1 | 2.425e-13 | 2.425e-13 | 8.98e-13 | 1 | 0.27 |
| crell_aoi221_hvt | 25 C | !A1&A2&!B1&B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | A1&!A2&!B1&B2&!C1 | 2.253e-13 | 2.253e-13 | 8.505e-13 | 1 | 0.265 |
| crell_aoi221_hvt | 25 C | A1&!A2&!B1&B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | A1&A2&!B1&B2&!C1 | 6.803e-13 | 6.803e-13 | 4.096e-12 | 1 | 0.166 |
| crell_aoi221_hvt | 25 C | A1&A2&!B1&B2&C1 | 2.724e-12 | 2.724e-12 | 4.361e-13 | 1 | 6.25 |
| crell_aoi221_hvt | 25 C | !A1&!A2&B1&!B2&!C1 | 1.535e-13 | 1.535e-13 | 6.424e-13 | 1 | 0.239 |
| crell_aoi221_hvt | 25 C | !A1&!A2&B1&!B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | !A1&A2&B1&!B2&!C1 | 2.253e-13 | 2.253e-13 | 8.971e-13 | 1 | 0.251 |
| crell_aoi221_hvt | 25 C | !A1&A2&B1&!B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | A1&!A2&B1&!B2&!C1 | 2.08e-13 | 2.08e-13 | 8.496e-13 | 1 | 0.245 |
| crell_aoi221_hvt | 25 C | A1&!A2&B1&!B2&C1 | 2.8e-12 | 2.8e-12 | 2.996e-12 | 1 | 0.935 |
| crell_aoi221_hvt | 25 C | A1&A2&B1&!B2&!C1 | 6.803e-13 | 6.803e-13 | 4.006e-12 | 1 | 0.17 |
| crell_aoi221_hvt | 25 C | A1&A2&B1&!B2&C1 | 2.724e-12 | 2.724e-12 | 4.363e-13 | 1 | 6.24 |
| crell_aoi221_hvt | 25 C | !A1&!A2&B1&B2&!C1 | 4.949e-13 | 4.949e-13 | 2.833e-12 | 1 | 0.175 |
| crell_aoi221_hvt | 25 C | !A1&!A2&B1&B2&C1 | 2.721e-12 | 2.721e-12 | 2.996e-13 | 1 | 9.08 |
| crell_aoi221_hvt | 25 C | !A1&A2&B1&B2&!C1 | 4.949e-13 | 4.949e-13 | 2.833e-12 | 1 | 0.175 |
| crell_aoi221_hvt | 25 C | !A1&A2&B1&B2&C1 | 2.721e-12 | 2.721e-12 | 2.996e-13 | 1 | 9.08 |
| crell_aoi221_hvt | 25 C | A1&!A2&B1&B2&!C1 | 4.949e-13 | 4.949e-13 | 2.833e-12 | 1 | 0.175 |
| crell_aoi221_hvt | 25 C | A1&!A2&B1&B2&C1 | 2.721e-12 | 2.721e-12 | 2.996e-13 | 1 | 9.08 |
| crell_aoi221_hvt | 25 C | A1&A2&B1&B2&!C1 | 3.922e-13 | 3.922e-13 | 4.438e-13 | 1 | 0.884 |
| crell_aoi221_hvt | 25 C | A1&A2&B1&B2&C1 | 2.713e-12 | 2.713e-12 | 1.882e-13 | 1 | 14.4 |
| crell_aoi221_hvt | 100 C | !A1&!A2&!B1&!B2&!C1 | 2.079e-11 | 2.079e-11 | 3.483e-11 | 1 | 0.597 |
| crell_aoi221_hvt | 100 C | !A1&!A2&!B1&!B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | !A1&A2&!B1&!B2&!C1 | 2.487e-11 | 2.487e-11 | 5.017e-11 | 1 | 0.496 |
| crell_aoi221_hvt | 100 C | !A1&A2&!B1&!B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | A1&!A2&!B1&!B2&!C1 | 2.815e-11 | 2.815e-11 | 4.865e-11 | 1 | 0.578 |
| crell_aoi221_hvt | 100 C | A1&!A2&!B1&!B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | A1&A2&!B1&!B2&!C1 | 1.349e-10 | 1.349e-10 | 1.55e-09 | 1 | 0.087 |
| crell_aoi221_hvt | 100 C | A1&A2&!B1&!B2&C1 | 3.318e-11 | 3.318e-11 | 3.008e-10 | 1 | 0.11 |
| crell_aoi221_hvt | 100 C | !A1&!A2&!B1&B2&!C1 | 2.487e-11 | 2.487e-11 | 5.125e-11 | 1 | 0.485 |
| crell_aoi221_hvt | 100 C | !A1&!A2&!B1&B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | !A1&A2&!B1&B2&!C1 | 2.895e-11 | 2.895e-11 | 6.659e-11 | 1 | 0.435 |
| crell_aoi221_hvt | 100 C | !A1&A2&!B1&B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | A1&!A2&!B1&B2&!C1 | 3.223e-11 | 3.223e-11 | 6.507e-11 | 1 | 0.495 |
| crell_aoi221_hvt | 100 C | A1&!A2&!B1&B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | A1&A2&!B1&B2&!C1 | 1.342e-10 | 1.342e-10 | 1.532e-09 | 1 | 0.0876 |
| crell_aoi221_hvt | 100 C | A1&A2&!B1&B2&C1 | 3.318e-11 | 3.318e-11 | 3.008e-10 | 1 | 0.11 |
| crell_aoi221_hvt | 100 C | !A1&!A2&B1&!B2&!C1 | 2.815e-11 | 2.815e-11 | 5.182e-11 | 1 | 0.543 |
| crell_aoi221_hvt | 100 C | !A1&!A2&B1&!B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | !A1&A2&B1&!B2&!C1 | 3.223e-11 | 3.223e-11 | 6.716e-11 | 1 | 0.48 |
| crell_aoi221_hvt | 100 C | !A1&A2&B1&!B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | A1&!A2&B1&!B2&!C1 | 3.55e-11 | 3.55e-11 | 6.564e-11 | 1 | 0.541 |
| crell_aoi221_hvt | 100 C | A1&!A2&B1&!B2&C1 | 7.779e-11 | 7.779e-11 | 1.033e-09 | 1 | 0.0753 |
| crell_aoi221_hvt | 100 C | A1&A2&B1&!B2&!C1 | 1.342e-10 | 1.342e-10 | 1.511e-09 | 1 | 0.0888 |
| crell_aoi221_hvt | 100 C | A1&A2&B1&!B2&C1 | 3.318e-11 | 3.318e-11 | 3.008e-10 | 1 | 0.11 |
| crell_aoi221_hvt | 100 C | !A1&!A2&B1&B2&!C1 | 1.244e-10 | 1.244e-10 | 1.192e-09 | 1 | 0.104 |
| crell_aoi221_hvt | 100 C | !A1&!A2&B1&B2&C1 | 2.85e-11 | 2.85e-11 | 2.33e-10 | 1 | 0.122 |
| crell_aoi221_hvt | 100 C | !A1&A2&B1&B2&!C1 | 1.244e-10 | 1.244e-10 | 1.192e-09 | 1 | 0.104 |
| crell_aoi221_hvt | 100 C | !A1&A2&B1&B2&C1 | 2.85e-11 | 2.85e-11 | 2.33e-10 | 1 | 0.122 |
| crell_aoi221_hvt | 100 C | A1&!A2&B1&B2&!C1 | 1.244e-10 | 1.244e-10 | 1.192e-09 | 1 | 0.104 |
| crell_aoi221_hvt | 100 C | A1&!A2&B1&B2&C1 | 2.85e-11 | 2.85e-11 | 2.33e-10 | 1 | 0.122 |
| crell_aoi221_hvt | 100 C | A1&A2&B1&B2&!C1 | 4.059e-11 | 4.059e-11 | 3.129e-10 | 1 | 0.13 |
| crell_aoi221_hvt | 100 C | A1&A2&B1&B2&C1 | 2.324e-11 | 2.324e-11 | 1.508e-10 | 1 | 0.154 |
