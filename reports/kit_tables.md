# The kit's cells re-derived: Crell against the kit's Liberty

- command: python -m crell.reports.kit_compare --kind cdl --kind extracted --cells all -j 2 --report reports/kit_tables.md
- commit: 1da35c0
- date: 2026-12-18T22:20:54Z
- cores: 2 workers (-j 2) on CPUs 6,7
- wall: 365 s
- runs: fresh (an empty cache)
- cells: inv_1, buf_1, nand2_1, nand3_1, nor2_1, nor3_1, o21ai_1, a21oi_1, xor2_1, a221oi_1, o311ai_0
- points: the kit's index_1 positions all x its index_2 positions all of each cell, tt 25 C

## Per netlist kind and table kind

error = (Crell - kit) / kit; median and worst of |error|; gate: the median over every timing value (`timing`; the statement of work: 25 % plain, 10 % extracted); each table kind's and the pin capacitances' median set beside the same limit

| kind | table | values | median | signed median | worst | worst at | against the limit |
|---|---|---:|---:|---:|---:|---|---|
| cdl | cell_rise | 1568 | 6.0 % | -5.6 % | 29.3 % | xor2_1 A positive_unate cell_rise slew 1.5 ns load 0.0005 pF [6,0] | within 25 % |
| cdl | cell_fall | 1568 | 8.4 % | +6.5 % | 1217.9 % | a21oi_1 B1 negative_unate cell_fall slew 1.5 ns load 0.0005 pF [6,0] | within 25 % |
| cdl | rise_transition | 1568 | 4.6 % | -2.7 % | 21.6 % | xor2_1 A positive_unate rise_transition slew 0.01 ns load 0.0005 pF [0,0] | within 25 % |
| cdl | fall_transition | 1568 | 4.1 % | +2.8 % | 24.6 % | a221oi_1 A1 negative_unate fall_transition slew 0.05313 ns load 0.0005 pF [2,0] | within 25 % |
| cdl | capacitance | 30 | 13.7 % | -13.7 % | 31.1 % | o311ai_0 pin A2 | within 25 % |
| cdl | timing | 6272 | 5.5 % | +0.7 % | 1217.9 % | a21oi_1 B1 negative_unate cell_fall slew 1.5 ns load 0.0005 pF [6,0] | gate: pass (<= 25 %) |
| extracted | cell_rise | 1568 | 4.1 % | -2.5 % | 47.3 % | xor2_1 A positive_unate cell_rise slew 1.5 ns load 0.0005 pF [6,0] | within 10 % |
| extracted | cell_fall | 1568 | 11.0 % | +11.0 % | 1462.6 % | a21oi_1 B1 negative_unate cell_fall slew 1.5 ns load 0.0005 pF [6,0] | above 10 % (a figure, not the gate) |
| extracted | rise_transition | 1568 | 3.6 % | +2.3 % | 22.6 % | inv_1 A negative_unate rise_transition slew 0.01 ns load 0.0005 pF [0,0] | within 10 % |
| extracted | fall_transition | 1568 | 6.4 % | +6.4 % | 30.9 % | a221oi_1 A1 negative_unate fall_transition slew 0.02305 ns load 0.0005 pF [1,0] | within 10 % |
| extracted | capacitance | 30 | 7.8 % | +7.8 % | 15.9 % | o311ai_0 pin C1 | within 10 % |
| extracted | timing | 6272 | 5.4 % | +4.1 % | 1462.6 % | a21oi_1 B1 negative_unate cell_fall slew 1.5 ns load 0.0005 pF [6,0] | gate: pass (<= 10 %) |

## Per cell

median, signed median and worst over the cell's four tables; signed median per table; pin capacitance error per pin

| cell | kind | values | median | signed | worst | cell_rise | cell_fall | rise_tr | fall_tr | pin capacitance |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| inv_1 | cdl | 196 | 2.9 % | +1.8 % | 15.7 % | +6.0 % | +1.0 % | +7.7 % | -1.0 % | A -10.1 % |
| inv_1 | extracted | 196 | 5.9 % | +5.9 % | 29.4 % | +9.6 % | +2.6 % | +13.3 % | +1.8 % | A +5.8 % |
| buf_1 | cdl | 196 | 4.3 % | -3.9 % | 17.0 % | -1.4 % | -9.4 % | -0.6 % | -1.9 % | A -21.1 % |
| buf_1 | extracted | 196 | 4.4 % | +4.4 % | 36.9 % | +5.8 % | +3.6 % | +3.3 % | +4.4 % | A +7.1 % |
| nand2_1 | cdl | 392 | 5.8 % | +5.7 % | 134.8 % | +1.2 % | +12.5 % | +4.8 % | +12.3 % | A -10.6 % B -12.8 % |
| nand2_1 | extracted | 392 | 7.2 % | +7.2 % | 153.3 % | +2.5 % | +13.0 % | +5.4 % | +12.9 % | A +7.8 % B +4.6 % |
| nand3_1 | cdl | 588 | 8.8 % | +2.0 % | 88.6 % | -6.7 % | +14.2 % | -2.9 % | +12.9 % | A -10.1 % B -15.4 % C -14.2 % |
| nand3_1 | extracted | 588 | 8.0 % | +6.2 % | 108.0 % | -3.1 % | +17.2 % | +0.8 % | +17.4 % | A +8.9 % B +7.8 % C +4.6 % |
| nor2_1 | cdl | 392 | 5.5 % | +5.5 % | 415.3 % | +3.8 % | +6.2 % | +8.4 % | +2.7 % | A -13.7 % B -12.1 % |
| nor2_1 | extracted | 392 | 6.4 % | +6.4 % | 524.8 % | +5.2 % | +6.7 % | +9.2 % | +4.1 % | A +3.9 % B +6.7 % |
| nor3_1 | cdl | 588 | 2.1 % | +0.2 % | 170.7 % | -1.6 % | +4.1 % | +1.5 % | -0.4 % | A -16.2 % B -14.1 % C -11.1 % |
| nor3_1 | extracted | 588 | 4.1 % | +4.0 % | 269.0 % | +1.4 % | +7.5 % | +6.4 % | +2.8 % | A +7.0 % B +15.0 % C +8.4 % |
| o21ai_1 | cdl | 588 | 3.4 % | +3.1 % | 198.9 % | -0.8 % | +7.2 % | +3.5 % | +2.1 % | A1 -14.2 % A2 -17.7 % B1 -12.6 % |
| o21ai_1 | extracted | 588 | 3.4 % | +3.2 % | 222.3 % | +1.0 % | +8.7 % | +4.0 % | +1.9 % | A1 +1.5 % A2 +10.3 % B1 +11.0 % |
| a21oi_1 | cdl | 588 | 5.8 % | +0.8 % | 1217.9 % | -6.5 % | +11.1 % | -3.9 % | +5.5 % | A1 -13.0 % A2 -13.7 % B1 -11.0 % |
| a21oi_1 | extracted | 588 | 5.8 % | +2.0 % | 1462.6 % | -6.2 % | +12.5 % | -3.5 % | +6.0 % | A1 +11.7 % A2 +2.9 % B1 +10.9 % |
| xor2_1 | cdl | 784 | 8.8 % | -4.6 % | 86.5 % | -7.1 % | +1.3 % | -5.6 % | +2.7 % | A -9.9 % B -20.4 % |
| xor2_1 | extracted | 784 | 4.3 % | +1.7 % | 105.9 % | -2.9 % | +9.3 % | -1.7 % | +7.6 % | A +3.2 % B +2.4 % |
| a221oi_1 | cdl | 980 | 8.1 % | -4.4 % | 36.4 % | -8.2 % | +6.0 % | -9.6 % | +7.3 % | A1 -11.5 % A2 -13.0 % B1 -12.0 % B2 -14.5 % C1 -8.1 % |
| a221oi_1 | extracted | 980 | 5.7 % | +2.1 % | 113.4 % | -4.8 % | +12.3 % | -2.6 % | +11.6 % | A1 +9.7 % A2 +6.4 % B1 +10.3 % B2 +5.8 % C1 +10.9 % |
| o311ai_0 | cdl | 980 | 4.4 % | -3.1 % | 25.1 % | -9.5 % | +3.0 % | -4.3 % | -0.8 % | A1 -27.5 % A2 -31.1 % A3 -23.0 % B1 -24.2 % C1 -22.4 % |
| o311ai_0 | extracted | 980 | 5.1 % | +4.3 % | 43.7 % | -3.2 % | +7.4 % | +2.4 % | +6.1 % | A1 +4.5 % A2 +10.0 % A3 +8.1 % B1 +14.1 % C1 +15.9 % |
