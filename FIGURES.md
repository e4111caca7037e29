# Figures of the statement not met yet

Each row is a figure of `STATEMENT.md` that no test asserts yet: what,
the value measured (with the command that measured it), and the bound.
A row leaves only when a test asserts its figure.  No release is cut
while a row is here.

| # | what | measured | bound |
|---|---|---|---|
| 1 | Reference proof, extracted netlists, rising-output tables of usc_inv_1 (cell_rise, rise_transition) against the twin's shipped tables | median 25.7 % (cell_rise), 29.6 % (rise_transition); `bin/uscal char` report.md. Measured reason: falling-output tables of the same extraction agree (3.9 %, 3.2 %), and at the heaviest load, where the output transition depends on the pull-up alone, our rise_transition is 1.91 ns against the shipped 1.47 ns: the kit's current hvt pfet model drives about 30 % less than the one the shipped tables were made with. That is past the widest bound allowed (twice 10 %). | 10 % median (20 % at most with a measured reason) |
| 2 | Milestone 1 cell set: twins of inv_4, nand2_2, a22oi_1, mux2i_1, xor2_1, ebufn_2 (three_state), dlxtp_1 (latch group, setup and hold) | only usc_inv_1 is characterised | all eight cells, each within 25 % median (plain) |
| 3 | Error histograms per arc class (combinational, three_state, setup/hold) | histograms per table of the inverter's one combinational arc only | one per arc class |
| 4 | scale: complete Liberty at an unsampled supply and temperature (LHS, moving least squares, leave-one-out, resampling) | not built | worst error <= 5 % or 2 ps (larger) at points the fit never saw, delay and transition |
| 5 | scale over a two-cell path | not built | <= 10 % |
| 6 | Kriging (simple, ordinary) and quadratic least-squares options, compared by RMSE, R² and worst error at the same budget | not built | comparison reported |
| 7 | Second kit: the cell set on SG13G2 devices | not built | same figures as sky130A |
| 8 | Planted fault: rise and fall swapped on the nand2 arc | no nand2 yet | caught by a value on that arc |
| 9 | Planted fault: load unit scaled by 1000 when merging | not planted yet | caught by a value on that arc |
| 10 | Planted fault: one series pull-down length doubled in the own nand2 | no nand2 yet (the inverter's pull-down is planted and caught) | caught by a value on that arc |
| 11 | Planted fault: table axes transposed by scale on a non-square table | no scale yet | caught by a value on that arc |
| 12 | OpenSTA reads every SPEF and SDF file written | none written yet | no warning, no error |
