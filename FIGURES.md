# Figures of the statement not met yet

Each row is a figure of `STATEMENT.md` that no test asserts yet, or a
model left out of the libraries the project writes: what, the value
measured (with the command that measured it), and the bound.  A row
leaves only when a test asserts its figure, or when its cell passes the
reference gate at every corner it names.  No release is cut while a
row is here.

Rows 16 to 22: the cells that `char`'s reference gate leaves out of a
shipped corner's library (a timing class's median error against the
twins' tables past its bound), per variant, with the corners where it
does so and the worst median there, as the "Left out" table of
`reports/corners.md` lists them (`make corners`; the same sets are
checked by `gate.test`).

Rows 23 to 30: the mutants of `tests/mutants/list.txt` that no check
kills (`mutants.test` checks that these rows name its survivors, no
more and no fewer).

Row 31: an entry of a written library that its hand-written deck does
not confirm (`cover_corners.test` holds it, listed, and fails when it
passes or another appears).  Row 32: libraries CI writes that no
coverage deck reads yet.

CI wall time on two cores: 19 min 35 s (1175 s) for the tree before the user grids, code-fault patches, min/max and garbled-input tests, as CI measured it on landing; measured by `time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone with an empty ngspice cache on a slower machine (a sky130 model load there 39.6 s of CPU, against 12 to 17 s), that tree took 51 min 44 s (5646 CPU seconds, 82 ngspice processes, 1262 passed) and this one 47 min 21 s (5163 CPU seconds, 86 ngspice processes, 1469 passed), at different times of day, when that machine's speed differs; the budget is 30 min.

| # | what | measured | bound |
|---|---|---|---|
| 2 | Milestone 1 cell set: twins of ebufn_2 (three_state) and dlxtp_1 (latch group, setup and hold) | the six combinational cells are characterised and asserted (`make check`, char.test); usc_ebufn_2 and usc_dlxtp_1 are not built, nor the constraint tables' grid option (`--constraint-slews`) that the latch's setup and hold tables take | all eight cells, each within 25 % median (plain) |
| 3 | Error histograms per arc class (combinational, three_state, setup/hold) | per cell and class of the combinational arcs in report.md (`make`); no three_state or setup/hold arcs yet | one per arc class |
| 6 | Kriging (simple, ordinary) and quadratic least-squares options, compared by RMSE, R² and worst error at the same budget | not built | comparison reported |
| 7 | Second kit: the cell set on SG13G2 devices | not built | same figures as sky130A |
| 12 | OpenSTA reads every SPEF file written | none written yet (SDF: written and read back by sta.test with no warning) | no warning, no error |
| 14 | Leakage against the twins' tables, every cell at every corner: the median over its leakage_power states and cell_leakage_power | `make` (report.md, tt_025C_1v80): plain 46.4 to 78.1 % (usc_inv_4 20.7 %, within), extracted 24.4 to 78.0 %.  Ours is lower in most states: usc_inv_1 with A high draws 0.45 pA from VPWR and 0.80 pA from the n-well at 1.8 V, 2.24 pW against the twin's 10.46 pW; with A low 0.097 pW against 0.196 pW (DC operating point at gmin 1e-18, within 0.4 % of 1e-21).  The same at tt_100C_1v80, ff_n40C_1v95 and ss_100C_1v60 (char_corners.test's sample).  The kit's models leak 2 to 5 times less than the twins' tables say | 25 % plain, 10 % extracted |
| 15 | Internal power where the twins' convention differs: usc_xor2_1's output groups, usc_mux2i_1's input groups | `make` (report.md): usc_xor2_1 internal_power median 35.5 % plain, 22.3 % extracted: the twin's group of A->X without when matches one sensitising state (against ours with when B: 9.8 % rise_power, 18.3 % fall_power, plain), where ours is the mean over both states; usc_mux2i_1 input_power 11.2 % extracted (24.2 % plain, within) | 25 % plain, 10 % extracted |
| 16 | Left out of the plain libraries: usc_xor2_1 | at ff_100C_1v95, ff_n40C_1v95, ss_n40C_1v28, ss_n40C_1v76: worst median rise_transition 29.7 % (ss_n40C_1v28), `make corners` | 25 % (plain) |
| 17 | Left out of the plain libraries: usc_inv_4 | at ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40: worst median rise_transition 31.8 % (ss_n40C_1v28), `make corners` | 25 % (plain) |
| 18 | Left out of the plain libraries: usc_nand2_2 | at ss_n40C_1v28, ss_n40C_1v35: worst median rise_transition 31.3 % (ss_n40C_1v28), `make corners` | 25 % (plain) |
| 19 | Left out of the plain libraries: usc_a22oi_1 | at ss_n40C_1v28, ss_n40C_1v76, tt_100C_1v80: worst median rise_transition 36.3 % (ss_n40C_1v28), `make corners` | 25 % (plain) |
| 20 | Left out of the plain libraries: usc_mux2i_1 | at ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60: worst median rise_transition 44.6 % (ss_n40C_1v28), `make corners` | 25 % (plain) |
| 21 | Left out of the extracted libraries: usc_a22oi_1 | at ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95: worst median rise_transition 30.5 % (ff_n40C_1v56), `make corners` | 10 % (extracted) |
| 22 | Left out of the extracted libraries: usc_mux2i_1 | at ss_n40C_1v76: worst median fall_transition 11.2 % (ss_n40C_1v76), `make corners` | 10 % (extracted) |
| 23 | Mutant inv_1.entry_x1.5 survives: usc_inv_1 A->Y cell_rise[4][2] x 1.5 | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): no deck reads that entry | killed by a check |
| 24 | Mutant inv_4.entry_x1.5 survives: usc_inv_4 A->Y cell_rise[4][2] x 1.5 | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): no deck reads that entry | killed by a check |
| 25 | Mutant nand2_2.entry_x1.5 survives: usc_nand2_2 A->Y cell_rise[4][2] x 1.5 | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): no deck reads that entry | killed by a check |
| 26 | Mutant a22oi_1.entry_x1.5 survives: usc_a22oi_1 A1->Y (when A2&!B1&!B2) cell_rise[4][2] x 1.5 | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): no deck reads that entry | killed by a check |
| 27 | Mutant mux2i_1.entry_x1.5 survives: usc_mux2i_1 A0->Y (when !A1&!S) cell_rise[4][2] x 1.5 | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): no deck reads that entry | killed by a check |
| 28 | Mutant xor2_1.entry_x1.5 survives: usc_xor2_1 A->X (when !B) cell_rise[4][2] x 1.5 | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): no deck reads that entry | killed by a check |
| 29 | Mutant nand2_2.swap_capacitance survives: usc_nand2_2 pin A rise_capacitance and fall_capacitance swapped | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): they differ by 1.5 %, inside the decks' 3 % | killed by a check |
| 30 | Mutant a22oi_1.swap_capacitance survives: usc_a22oi_1 pin A1 rise_capacitance and fall_capacitance swapped | passed timing, states, power, capacitance, limit (`tclsh tests/all.tcl mutants.test`): they differ by 0.4 %, inside the decks' 3 % | killed by a check |
| 31 | usc_nand2_2 extracted, leakage_power (when A&!B) at ff_n40C_1v95 against its hand-written deck | library 0.0540 pW, deck 0.0818 pW: -33.9 % (`tclsh tests/all.tcl cover_corners.test`); the deck's value is the same DC operating point run alone, and the library's own state !A&B (0.0818 pW) is the deck's too: the characterisation's operating point of that state, after the others in one process, lands elsewhere | 3 % |
| 32 | Hand-written decks of every entry for the libraries CI characterises besides the shared char and corner runs: `scale.test`'s hold-out corners (usc_nand2_2 plain at tt_076C_1v90, tt_080C_1v52), `gate_run.test`'s ff_n40C_1v56 (usc_inv_1, usc_a22oi_1 extracted) and `grid.test`'s tt_025C_1v80 on the 5 x 7 user grid (usc_nand2_2 plain and extracted; its tt_063C_1v47 libraries have their deck) | not built; those libraries are checked against `char` (scale) and by the reference gate | every entry compared at three points or more |
