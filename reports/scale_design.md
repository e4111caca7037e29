# scale: designs against 50 hold-out corners

usc_inv_1 and usc_nand2_2, plain, process tt, grid of tt_025C_1v80; worst error over every table entry, in units of the bound (5 % or 2 ps), over the hold-out corners a design did not sample (all 50; the 32 strictly inside the span).  Other options: scale's defaults.

| design | seed | corners | simulations | worst, all | worst, inside | where |
|---|---|---|---|---|---|---|
| LHS 12 + box, quadratic, one-shot | 1 | 16 | 2352 | 3.72 | 2.01 | tt_n40C_1v61 usc_nand2_2 rise_transition (3, 2) |
| LHS 12 + box, quadratic, one-shot | 2 | 16 | 2352 | 8.42 | 2.36 | tt_100C_1v73 usc_inv_1 cell_fall (6, 0) |
| LHS 12 + box, quadratic, one-shot | 3 | 16 | 2352 | 2.83 | 1.78 | tt_100C_1v84 usc_nand2_2 cell_fall (6, 0) |
| LHS 12 + box, quadratic, LOO resampling | 1 | 29 | 4263 | 3.11 | 1.62 | tt_n40C_1v61 usc_nand2_2 rise_transition (3, 2) |
| LHS 12 + box, quadratic, LOO resampling | 2 | 33 | 4851 | 4.25 | 1.14 | tt_100C_1v61 usc_inv_1 cell_fall (6, 0) |
| LHS 12 + box, quadratic, LOO resampling | 3 | 35 | 5145 | 2.19 | 1.13 | tt_016C_1v95 usc_nand2_2 cell_fall (6, 0) |
| LHS 32 + box, cubic, one-shot | 1 | 36 | 5292 | 0.92 | 0.65 | tt_n40C_1v39 usc_nand2_2 rise_transition (4, 2) |
| LHS 32 + box, cubic, one-shot | 2 | 36 | 5292 | 2.25 | 0.41 | tt_100C_1v84 usc_inv_1 cell_fall (6, 0) |
| LHS 32 + box, cubic, one-shot | 3 | 36 | 5292 | 0.80 | 0.66 | tt_n40C_1v61 usc_inv_1 cell_fall (6, 0) |
| LHS 32 + box, cubic, LOO resampling | 1 | 39 | 5733 | 0.91 | 0.67 | tt_100C_1v84 usc_nand2_2 cell_fall (6, 0) |
| LHS 32 + box, cubic, LOO resampling | 2 | 42 | 6174 | 1.88 | 0.43 | tt_100C_1v84 usc_inv_1 cell_fall (6, 0) |
| LHS 32 + box, cubic, LOO resampling | 3 | 37 | 5439 | 0.78 | 0.66 | tt_n40C_1v61 usc_inv_1 cell_fall (6, 0) |
| LHS 16 + box + 4 per edge, cubic, one-shot | 1 | 36 | 5292 | 0.77 | 0.77 | tt_n12C_1v84 usc_nand2_2 cell_fall (6, 1) |
| LHS 16 + box + 4 per edge, cubic, one-shot | 2 | 36 | 5292 | 0.88 | 0.88 | tt_n12C_1v73 usc_nand2_2 cell_fall (6, 0) |
| LHS 16 + box + 4 per edge, cubic, one-shot | 3 | 36 | 5292 | 0.58 | 0.58 | tt_016C_1v61 usc_inv_1 cell_fall (6, 0) |
| LHS 16 + box + 4 per edge, cubic, LOO resampling (defaults) | 1 | 39 | 5733 | 0.46 | 0.46 | tt_075p7C_1v67 usc_inv_1 cell_fall (6, 0) |
| LHS 16 + box + 4 per edge, cubic, LOO resampling (defaults) | 2 | 37 | 5439 | 0.66 | 0.66 | tt_n12C_1v61 usc_inv_1 cell_fall (6, 0) |
| LHS 16 + box + 4 per edge, cubic, LOO resampling (defaults) | 3 | 40 | 5880 | 0.61 | 0.61 | tt_016C_1v61 usc_inv_1 cell_fall (6, 0) |
| LHS 20 + box + 4 per edge, cubic, one-shot | 1 | 40 | 5880 | 0.76 | 0.76 | tt_n00p6C_1v60 usc_inv_1 cell_fall (6, 0) |
| LHS 20 + box + 4 per edge, cubic, one-shot | 2 | 40 | 5880 | 1.22 | 1.22 | tt_n12C_1v73 usc_nand2_2 cell_fall (6, 0) |
| LHS 20 + box + 4 per edge, cubic, one-shot | 3 | 40 | 5880 | 0.95 | 0.95 | tt_n12C_1v84 usc_nand2_2 cell_fall (6, 0) |

Measured by `make scale-design` (`tclsh reports/scale_design.tcl 2`, 23.8 min wall with a cache shared with earlier runs).
