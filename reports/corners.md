# Reference proof at every shipped corner (summary)

Command: `make corners` (tclsh reports/corners.tcl 6): default cells of sky130A, plain and extracted, at the kit's 16 shipped hd corners, 159 s wall with 6 ngspice processes at once (0 processes run, the rest from the cache), at most two corners of a model section per process.  Error: relative, per table point, against the twin's table in the corner's shipped Liberty; bound on each cell and class's median: 25 % plain, 10 % extracted, or the kit's wider bound for a class at a model section (extracted cell_rise and rise_transition at ss: 20 %).  A cell outside a bound is left out of that corner's library.

Largest median over the cells, per corner and arc class, plain / extracted (the cell it belongs to in brackets where a bound is missed):

| corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| ff_100C_1v65 | 24.4 / 24.1 (a22oi_1) | 19.7 / 6.4 | 23.3 / 24.0 (a22oi_1) | 20.9 / 6.6 |
| ff_100C_1v95 | 26.6 (xor2_1) / 21.5 (a22oi_1) | 19.3 / 7.4 | 23.3 / 20.9 (a22oi_1) | 21.3 / 6.7 |
| ff_n40C_1v56 | 23.5 / 26.1 (a22oi_1) | 19.8 / 4.5 | 24.8 / 30.5 (a22oi_1) | 21.8 / 5.4 |
| ff_n40C_1v65 | 23.9 / 25.2 (a22oi_1) | 20.9 / 5.1 | 24.0 / 28.9 (a22oi_1) | 22.2 / 5.5 |
| ff_n40C_1v76 | 24.2 / 24.2 (a22oi_1) | 21.4 / 5.9 | 24.1 / 27.0 (a22oi_1) | 22.5 / 5.8 |
| ff_n40C_1v95 | 25.2 (xor2_1) / 22.5 (a22oi_1) | 20.8 / 6.8 | 23.9 / 24.6 (a22oi_1) | 22.8 / 5.6 |
| ss_100C_1v40 | 23.6 / 16.7 | 13.7 / 4.3 | 20.7 / 17.8 | 12.5 / 3.4 |
| ss_100C_1v60 | 23.0 / 16.7 | 16.1 / 4.9 | 19.1 / 18.5 | 15.1 / 4.2 |
| ss_n40C_1v28 | 34.6 (mux2i_1) / 13.7 | 18.6 / 6.0 | 44.6 (mux2i_1) / 15.0 | 24.1 / 6.5 |
| ss_n40C_1v35 | 27.2 (mux2i_1) / 15.3 | 16.9 / 4.7 | 37.2 (mux2i_1) / 18.2 | 18.5 / 4.8 |
| ss_n40C_1v40 | 25.1 (mux2i_1) / 15.3 | 16.8 / 4.6 | 33.7 (mux2i_1) / 18.3 | 17.5 / 4.9 |
| ss_n40C_1v44 | 26.4 (mux2i_1) / 12.8 | 17.8 / 5.0 | 32.4 (mux2i_1) / 14.1 | 20.9 / 6.5 |
| ss_n40C_1v60 | 24.1 / 15.7 | 16.8 / 6.0 | 25.9 (mux2i_1) / 18.7 | 17.6 / 7.7 |
| ss_n40C_1v76 | 24.8 / 15.8 | 20.3 / 7.2 | 26.8 (xor2_1) / 19.3 | 22.2 / 11.2 (mux2i_1) |
| tt_025C_1v80 | 24.4 / 9.1 | 19.1 / 2.5 | 24.9 / 9.4 | 20.7 / 2.8 |
| tt_100C_1v80 | 24.8 / 8.9 | 19.3 / 3.4 | 25.5 (a22oi_1) / 8.8 | 19.4 / 3.1 |

Signed median of cell_rise (ours against shipped; negative: ours faster), plain / extracted:

| corner | a22oi_1 | inv_1 | inv_4 | mux2i_1 | nand2_2 | xor2_1 |
|---|---|---|---|---|---|---|
| ff_100C_1v65 | -8.4 / +24.1 | -2.4 / +5.0 | -24.4 / -1.8 | -18.2 / +1.3 | -20.8 / -1.1 | -23.7 / -1.0 |
| ff_100C_1v95 | -8.7 / +21.5 | -3.2 / +4.1 | -24.1 / -2.3 | -17.3 / -0.1 | -20.1 / -1.6 | -25.4 / -2.0 |
| ff_n40C_1v56 | -7.1 / +26.1 | -2.0 / +5.6 | -23.5 / -0.5 | -19.3 / +2.1 | -20.3 / -0.1 | -22.3 / +0.2 |
| ff_n40C_1v65 | -7.4 / +25.2 | -2.2 / +5.4 | -23.9 / -1.2 | -18.5 / +2.0 | -19.9 / -0.3 | -22.8 / -0.1 |
| ff_n40C_1v76 | -8.0 / +24.2 | -2.3 / +5.0 | -23.6 / -1.5 | -18.2 / +1.8 | -19.5 / -0.6 | -24.2 / -0.4 |
| ff_n40C_1v95 | -8.4 / +22.5 | -2.6 / +4.7 | -22.7 / -1.6 | -17.4 / +1.1 | -19.4 / -0.8 | -25.2 / -1.0 |
| ss_100C_1v40 | -18.2 / +11.0 | +4.5 / +16.7 | -20.6 / +6.8 | -23.6 / +4.9 | -18.1 / +5.4 | -14.4 / +8.1 |
| ss_100C_1v60 | -20.2 / +11.5 | +3.8 / +16.7 | -19.4 / +7.2 | -23.0 / +5.4 | -17.5 / +5.8 | -16.5 / +9.1 |
| ss_n40C_1v28 | -24.4 / +11.3 | +0.7 / +13.7 | -26.6 / +6.9 | -34.6 / +6.0 | -26.6 / +6.2 | -23.5 / +9.1 |
| ss_n40C_1v35 | -18.7 / +11.4 | +2.7 / +15.3 | -22.5 / +6.7 | -27.2 / +5.0 | -21.6 / +5.6 | -17.6 / +8.3 |
| ss_n40C_1v40 | -17.5 / +11.6 | +3.0 / +15.3 | -22.7 / +6.6 | -25.1 / +4.8 | -20.3 / +5.7 | -16.9 / +8.4 |
| ss_n40C_1v44 | -19.0 / +12.0 | +0.3 / +12.8 | -22.1 / +6.6 | -26.4 / +5.4 | -19.7 / +6.0 | -18.0 / +9.2 |
| ss_n40C_1v60 | -18.1 / +12.4 | +3.1 / +15.7 | -20.7 / +7.0 | -24.1 / +5.3 | -18.5 / +5.8 | -16.2 / +9.6 |
| ss_n40C_1v76 | -22.0 / +13.6 | +0.4 / +15.8 | -21.2 / +7.7 | -24.8 / +6.2 | -18.5 / +6.3 | -21.2 / +10.9 |
| tt_025C_1v80 | -24.0 / +6.1 | -2.3 / +9.1 | -22.4 / +3.0 | -24.4 / +3.4 | -19.2 / +3.0 | -22.2 / +4.8 |
| tt_100C_1v80 | -24.8 / +5.3 | -2.0 / +8.9 | -22.8 / +2.2 | -24.2 / +3.3 | -19.9 / +2.5 | -23.0 / +4.1 |

Outside the bound: 36 of 768 medians (corner, variant, cell, class):

| variant | cell | class | bound | corners | worst median |
|---|---|---|---|---|---|
| plain | usc_xor2_1 | cell_rise | 25 % | 2 | 26.6 % (ff_100C_1v95) |
| plain | usc_inv_4 | cell_rise | 25 % | 1 | 26.6 % (ss_n40C_1v28) |
| plain | usc_inv_4 | rise_transition | 25 % | 3 | 31.8 % (ss_n40C_1v28) |
| plain | usc_nand2_2 | cell_rise | 25 % | 1 | 26.6 % (ss_n40C_1v28) |
| plain | usc_nand2_2 | rise_transition | 25 % | 2 | 31.3 % (ss_n40C_1v28) |
| plain | usc_a22oi_1 | rise_transition | 25 % | 3 | 36.3 % (ss_n40C_1v28) |
| plain | usc_mux2i_1 | cell_rise | 25 % | 4 | 34.6 % (ss_n40C_1v28) |
| plain | usc_mux2i_1 | rise_transition | 25 % | 5 | 44.6 % (ss_n40C_1v28) |
| plain | usc_xor2_1 | rise_transition | 25 % | 2 | 29.7 % (ss_n40C_1v28) |
| extracted | usc_a22oi_1 | cell_rise | 10 % | 6 | 26.1 % (ff_n40C_1v56) |
| extracted | usc_a22oi_1 | rise_transition | 10 % | 6 | 30.5 % (ff_n40C_1v56) |
| extracted | usc_mux2i_1 | fall_transition | 10 % | 1 | 11.2 % (ss_n40C_1v76) |

## Left out

Cells left out of a corner's library by the reference gate: a timing class's median error against the twins' tables outside its bound (one row per corner, variant and cell; every class it missed).

| corner | variant | cell | classes outside |
|---|---|---|---|
| ff_100C_1v95 | plain | usc_xor2_1 | cell_rise median 26.6 % > 25 % |
| ff_n40C_1v95 | plain | usc_xor2_1 | cell_rise median 25.2 % > 25 % |
| ss_n40C_1v28 | plain | usc_inv_4 | cell_rise median 26.6 % > 25 %, rise_transition median 31.8 % > 25 % |
| ss_n40C_1v28 | plain | usc_nand2_2 | cell_rise median 26.6 % > 25 %, rise_transition median 31.3 % > 25 % |
| ss_n40C_1v28 | plain | usc_a22oi_1 | rise_transition median 36.3 % > 25 % |
| ss_n40C_1v28 | plain | usc_mux2i_1 | cell_rise median 34.6 % > 25 %, rise_transition median 44.6 % > 25 % |
| ss_n40C_1v28 | plain | usc_xor2_1 | rise_transition median 29.7 % > 25 % |
| ss_n40C_1v35 | plain | usc_inv_4 | rise_transition median 27.3 % > 25 % |
| ss_n40C_1v35 | plain | usc_nand2_2 | rise_transition median 25.7 % > 25 % |
| ss_n40C_1v35 | plain | usc_mux2i_1 | cell_rise median 27.2 % > 25 %, rise_transition median 37.2 % > 25 % |
| ss_n40C_1v40 | plain | usc_inv_4 | rise_transition median 25.4 % > 25 % |
| ss_n40C_1v40 | plain | usc_mux2i_1 | cell_rise median 25.1 % > 25 %, rise_transition median 33.7 % > 25 % |
| ss_n40C_1v44 | plain | usc_mux2i_1 | cell_rise median 26.4 % > 25 %, rise_transition median 32.4 % > 25 % |
| ss_n40C_1v60 | plain | usc_mux2i_1 | rise_transition median 25.9 % > 25 % |
| ss_n40C_1v76 | plain | usc_a22oi_1 | rise_transition median 26.7 % > 25 % |
| ss_n40C_1v76 | plain | usc_xor2_1 | rise_transition median 26.8 % > 25 % |
| tt_100C_1v80 | plain | usc_a22oi_1 | rise_transition median 25.5 % > 25 % |
| ff_100C_1v65 | extracted | usc_a22oi_1 | cell_rise median 24.1 % > 10 %, rise_transition median 24.0 % > 10 % |
| ff_100C_1v95 | extracted | usc_a22oi_1 | cell_rise median 21.5 % > 10 %, rise_transition median 20.9 % > 10 % |
| ff_n40C_1v56 | extracted | usc_a22oi_1 | cell_rise median 26.1 % > 10 %, rise_transition median 30.5 % > 10 % |
| ff_n40C_1v65 | extracted | usc_a22oi_1 | cell_rise median 25.2 % > 10 %, rise_transition median 28.9 % > 10 % |
| ff_n40C_1v76 | extracted | usc_a22oi_1 | cell_rise median 24.2 % > 10 %, rise_transition median 27.0 % > 10 % |
| ff_n40C_1v95 | extracted | usc_a22oi_1 | cell_rise median 22.5 % > 10 %, rise_transition median 24.6 % > 10 % |
| ss_n40C_1v76 | extracted | usc_mux2i_1 | fall_transition median 11.2 % > 10 % |
