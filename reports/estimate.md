# The table estimator against the leakage bench

Run: `python -m crell.reports.estimate --out /tmp/runs/estimate2 -j 1 --report reports/estimate.md` (Crell baa5d43, 2026-12-20T18:53:17Z, 1 worker (-j 1), 1 CPU available).

The estimator of "Total leakage analysis with gate tunnelling" (Sec. 2; EQ 1, the three scenarios, the parallel-collapse rules; its EQ 2-4 rebuilt from the text: `crell/estimate.py`) on device tables from Crell's own ngspice runs (`crell/benches/stack_tables.py`), beside the extended estimator (the kit's junction and GIDL terms, which the paper's tables leave out), against the leakage bench on every state of every order (8448 states).  Gate tunnelling is 0 in this kit (igcmod = igbmod = 0), so the paper's scenarios change nothing here.  Reported, not pass-marked.

Speed: the estimator took 2.09 s for the 8448 states, ngspice 56.69 s of CPU (90.7 s wall) for the same states in the same run: 27.2 x.

![errors](estimate_hist.png)

## tt_025C_1v80

| function | orders | states | paper: mean abs error | worst | extended: mean abs error | worst | ranking picks the least-leaky (paper / extended) | worst state (extended): mechanism farthest |
|---|---|---|---|---|---|---|---|---|
| aoi21 hvt | 4 | 32 | 59.1% | -99.7% | 136.0% | +1021.3% | no (+49.7%) / yes | crell_aoi21_hvt_nACB_pABC 011: gidl (estimated 3e-12 A, measured 1.9e-13 A) |
| aoi21 svt | 4 | 32 | 27.3% | +96.5% | 26.7% | +97.0% | yes / yes | crell_aoi21_nABC_pBCA 101: channel (estimated 1.49e-09 A, measured 7.59e-10 A) |
| aoi221 hvt | 24 | 768 | 68.1% | -99.9% | 240.9% | +1509.9% | no (+62.9%) / yes | crell_aoi221_hvt_nBADCE_pEABCD 01110: gidl (estimated 6e-12 A, measured 2.93e-13 A) |
| aoi221 svt | 24 | 768 | 37.5% | +113.6% | 37.1% | +114.6% | yes / yes | crell_aoi221_nABDCE_pABCDE 10011: channel (estimated 1.49e-09 A, measured 6.98e-10 A) |
| nand3 hvt | 6 | 48 | 31.4% | -96.4% | 12.5% | +36.9% | no (+0.2%) / no (+0.2%) | crell_nand3_hvt_nABC 110: channel (estimated 7.52e-14 A, measured 5.39e-14 A) |
| nand3 svt | 6 | 48 | 19.3% | -36.9% | 12.5% | +36.9% | yes / yes | crell_nand3_nABC 110: channel (estimated 7.52e-14 A, measured 5.39e-14 A) |
| nor3 hvt | 6 | 48 | 76.6% | -99.7% | 388.7% | +1109.2% | yes / yes | crell_nor3_hvt_pCBA 110: gidl (estimated 1.5e-12 A, measured 1.16e-13 A) |
| nor3 svt | 6 | 48 | 29.1% | +114.1% | 27.6% | +114.3% | yes / yes | crell_nor3_pBCA 100: channel (estimated 1.49e-09 A, measured 6.98e-10 A) |
| oai21 hvt | 4 | 32 | 55.8% | +128.7% | 31.3% | +132.7% | yes / no (+0.0%) | crell_oai21_hvt_nABC_pACB 100: channel (estimated 1.56e-13 A, measured 6.53e-14 A) |
| oai21 svt | 4 | 32 | 23.9% | +128.7% | 25.1% | +132.7% | yes / yes | crell_oai21_nABC_pABC 100: channel (estimated 1.56e-13 A, measured 6.53e-14 A) |
| oai311 hvt | 36 | 1152 | 45.6% | +249.0% | 25.9% | +255.5% | no (+0.0%) / yes | crell_oai311_hvt_nDEABC_pBACDE 00011: channel (estimated 2.42e-13 A, measured 6.5e-14 A) |
| oai311 svt | 36 | 1152 | 25.8% | +249.0% | 23.2% | +255.5% | yes / yes | crell_oai311_nEDABC_pABCDE 00011: channel (estimated 2.42e-13 A, measured 6.5e-14 A) |
| xor2 hvt | 8 | 32 | 89.3% | -96.8% | 126.3% | +825.0% | yes / yes | crell_xor2_hvt_nB_A_An_Bn_pA_B_An_Bn 00: gidl (estimated 3e-12 A, measured 2.2e-13 A) |
| xor2 svt | 8 | 32 | 16.7% | +71.0% | 16.6% | +71.2% | yes / yes | crell_xor2_nB_A_Bn_An_pA_B_An_Bn 00: channel (estimated 2.6e-09 A, measured 1.52e-09 A) |

## tt_125C_1v80

| function | orders | states | paper: mean abs error | worst | extended: mean abs error | worst | ranking picks the least-leaky (paper / extended) | worst state (extended): mechanism farthest |
|---|---|---|---|---|---|---|---|---|
| aoi21 hvt | 4 | 32 | 31.0% | -58.9% | 8.7% | -32.3% | no (+8.1%) / yes | crell_aoi21_hvt_nABC_pBCA 011: channel (estimated 2.65e-10 A, measured 4.05e-10 A) |
| aoi21 svt | 4 | 32 | 36.2% | +66.4% | 17.8% | +66.5% | yes / yes | crell_aoi21_nABC_pBCA 101: channel (estimated 8.97e-08 A, measured 5.38e-08 A) |
| aoi221 hvt | 24 | 768 | 37.9% | -62.3% | 12.1% | -32.3% | no (+15.5%) / yes | crell_aoi221_hvt_nABCDE_pABCDE 11000: channel (estimated 2.65e-10 A, measured 4.05e-10 A) |
| aoi221 svt | 24 | 768 | 39.3% | +77.8% | 25.0% | +78.0% | yes / yes | crell_aoi221_nABCDE_pABCDE 01101: channel (estimated 8.97e-08 A, measured 5.03e-08 A) |
| nand3 hvt | 6 | 48 | 56.2% | -82.4% | 4.1% | -12.1% | yes / yes | crell_nand3_hvt_nCBA 000: junction (estimated 1.32e-11 A, measured 2.32e-11 A) |
| nand3 svt | 6 | 48 | 55.4% | -82.4% | 4.1% | -12.1% | yes / yes | crell_nand3_nCAB 000: junction (estimated 1.32e-11 A, measured 2.32e-11 A) |
| nor3 hvt | 6 | 48 | 23.8% | -43.7% | 8.1% | +21.8% | yes / yes | crell_nor3_hvt_pACB 001: channel (estimated 2.02e-10 A, measured 1.6e-10 A) |
| nor3 svt | 6 | 48 | 24.2% | +77.9% | 18.8% | +78.1% | yes / yes | crell_nor3_pABC 001: channel (estimated 8.97e-08 A, measured 5.03e-08 A) |
| oai21 hvt | 4 | 32 | 35.5% | -78.5% | 6.1% | +30.2% | yes / yes | crell_oai21_hvt_nABC_pABC 100: channel (estimated 3.54e-11 A, measured 1.84e-11 A) |
| oai21 svt | 4 | 32 | 36.3% | -78.5% | 7.9% | +30.2% | yes / yes | crell_oai21_nABC_pABC 100: channel (estimated 3.54e-11 A, measured 1.84e-11 A) |
| oai311 hvt | 36 | 1152 | 53.1% | -88.7% | 5.3% | +51.2% | yes / yes | crell_oai311_hvt_nEABCD_pCABDE 00011: channel (estimated 5.38e-11 A, measured 2.07e-11 A) |
| oai311 svt | 36 | 1152 | 52.3% | -88.7% | 5.8% | +51.2% | yes / yes | crell_oai311_nEABCD_pCABDE 00011: channel (estimated 5.38e-11 A, measured 2.07e-11 A) |
| xor2 hvt | 8 | 32 | 26.5% | -39.9% | 9.2% | -30.5% | yes / yes | crell_xor2_hvt_nA_B_An_Bn_pAn_Bn_A_B 00: channel (estimated 2.76e-10 A, measured 4.16e-10 A) |
| xor2 svt | 8 | 32 | 11.8% | +47.5% | 11.8% | +47.6% | yes / yes | crell_xor2_nA_B_An_Bn_pA_B_An_Bn 00: channel (estimated 1.59e-07 A, measured 1.08e-07 A) |

## The kit's hd cells

`crell char` takes 297 of the 437 cells of `sky130_fd_sc_hd.spice` (read with the kit's devices, a function found); the estimator gives every state of every one of them, at each corner (tt_025C_1v80: 1.62 s, tt_125C_1v80: 1.34 s).  Those with channels longer than 0.15 um (tables per model and channel length) against the leakage bench, every state.  The kit's netlist gives no diffusion areas: the bench's BSIM4 then uses its placeholder junction, the estimator's junction term the areas Crell's cells carry (`crell.netlist.parse.diffusion`), so the extended estimate's junction part is not the bench's.

| corner | cell | channel lengths (um) | states | paper: worst | extended: worst |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__clkdlybuf4s18_1 | 0.15, 0.18 | 2 | -95.4% | -21.0% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkdlybuf4s18_2 | 0.15, 0.18 | 2 | -95.7% | -21.4% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkdlybuf4s25_1 | 0.15, 0.25 | 2 | -93.6% | -8.9% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkdlybuf4s25_2 | 0.15, 0.25 | 2 | -94.8% | -9.6% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkdlybuf4s50_1 | 0.15, 0.5 | 2 | -94.8% | -10.8% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkdlybuf4s50_2 | 0.15, 0.5 | 2 | -95.4% | -11.4% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkinvlp_2 | 0.15, 0.25 | 2 | -97.5% | -48.6% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkinvlp_4 | 0.15, 0.25 | 2 | -97.5% | -48.6% |
| tt_025C_1v80 | sky130_fd_sc_hd__dlygate4sd2_1 | 0.15, 0.18 | 2 | -98.4% | -79.9% |
| tt_025C_1v80 | sky130_fd_sc_hd__dlygate4sd3_1 | 0.15, 0.5 | 2 | -96.1% | -71.7% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkdlybuf4s18_1 | 0.15, 0.18 | 2 | +120.4% | +158.9% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkdlybuf4s18_2 | 0.15, 0.18 | 2 | +182.4% | +218.4% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkdlybuf4s25_1 | 0.15, 0.25 | 2 | +110.6% | +150.9% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkdlybuf4s25_2 | 0.15, 0.25 | 2 | +178.0% | +215.1% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkdlybuf4s50_1 | 0.15, 0.5 | 2 | +122.3% | +166.0% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkdlybuf4s50_2 | 0.15, 0.5 | 2 | +189.4% | +228.7% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkinvlp_2 | 0.15, 0.25 | 2 | -83.4% | -18.7% |
| tt_125C_1v80 | sky130_fd_sc_hd__clkinvlp_4 | 0.15, 0.25 | 2 | -83.4% | -18.7% |
| tt_125C_1v80 | sky130_fd_sc_hd__dlygate4sd2_1 | 0.15, 0.18 | 2 | +156.9% | +199.7% |
| tt_125C_1v80 | sky130_fd_sc_hd__dlygate4sd3_1 | 0.15, 0.5 | 2 | +131.0% | +169.8% |
