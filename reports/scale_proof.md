# scale hold-out proof

Cells: usc_inv_1, usc_inv_4, usc_nand2_2, usc_a22oi_1, usc_mux2i_1, usc_xor2_1; plain netlists; process tt; hold-out points drawn with seed 2027; scale's defaults (initial 36, box 1, edge 4, seed 1, tries 50, order 3, alpha 5, transform raw, loo_threshold 1.0, max_iter 3, max_sims 0, resample_n 1, per_process 0).  Errors in units of the bound: 5 % or 2 ps, whichever is larger (capacitance: 5 %).  Wall time 2524 s, 4 ngspice processes at once.

| hold-out corner | V | T (C) | sample corners | simulations | worst delay/transition (x bound) | worst capacitance (x bound) |
|---|---|---|---|---|---|---|
| tt_048C_1v29 | 1.29 | 48 | 40 | 50960 | 0.098 | 0.016 |
| tt_056C_1v69 | 1.69 | 56 | 40 | 50960 | 0.294 | 0.049 |
| tt_076C_1v90 | 1.9 | 76 | 40 | 50960 | 0.220 | 0.020 |

Worst error per cell over its four tables and every timing group, in units of the bound (full table per cell and table kind: `build/scale-proof.md`):

| cell | tt_048C_1v29 | tt_056C_1v69 | tt_076C_1v90 |
|---|---|---|---|
| usc_inv_1 | 0.075 | 0.249 | 0.205 |
| usc_inv_4 | 0.098 | 0.294 | 0.220 |
| usc_nand2_2 | 0.076 | 0.227 | 0.199 |
| usc_a22oi_1 | 0.076 | 0.242 | 0.198 |
| usc_mux2i_1 | 0.076 | 0.140 | 0.199 |
| usc_xor2_1 | 0.076 | 0.152 | 0.156 |

Iterations (each hold-out corner's scale run; the two at tt_025C_1v80's grid share one design, through the run cache): 36 initial corners, LOO flagged 3, then 1, then 0; 40 corners, 50960 simulations (40 x 1274 grid points of the six cells), the same at tt_076C_1v90 (tt_100C_1v80's grid).  The three hold-out corners are characterised directly by one char run.

Measured by `make scale-proof` (`tclsh reports/scale_proof.tcl 4`).
