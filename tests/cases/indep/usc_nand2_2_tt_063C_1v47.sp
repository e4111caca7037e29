* usc_nand2_2 at the off-grid corner tt_063C_1v47 -- independent check
* deck, written by hand (tests/indep_corner.test).  Nothing of lib/uscal/
* or templates/ made it: its temperature, supply and model section are
* literal lines below, not the corner switch of the generated decks.  The
* test writes into the run folder only cell.sp (the plain netlist
* cells/sky130A/usc_nand2_2.sp); ngspice expands $PDK_ROOT in the .lib line.
*
* What it measures: as the typical-corner decks (usc_nand2_2.sp), two
* instances per row, all in one transient: in <id>_r the related input
* rises from 0 to 1.47 V at 0.1 ns, in <id>_f it falls from 1.47 V to 0;
* the other input is tied to vdd; both edges start from the DC operating
* point.  Per row:
*   d_<id>_r, d_<id>_f  delay, input 50 % to output 50 % (0.735 V)
*   t_<id>_r, t_<id>_f  output transition 20 % -> 80 % (0.294 -> 1.176 V)
*                       rising, 80 % -> 20 % falling
* A negative_unate arc's output falls on r (cell_fall, fall_transition)
* and rises on f (cell_rise, rise_transition).
*
* Arcs: A->Y negative_unate (no when); B->Y negative_unate (no when).
* Y = !(A&B): each input moves Y only with the other at 1, so the library
* has one group per input, without `when'.
* Points: (index_1[3], index_2[5]) for A, (index_1[1], index_2[2]) for B,
* of the written library uscal_sky130A_tt_063C_1v47.lib, drawn with the
* fixed seed of tests/indep_corner.test (one point per arc of usc_inv_1
* and usc_nand2_2; the third is in usc_inv_1_tt_063C_1v47.sp).
*
* Why each number is what it is:
*   .temp 63, 1.47 V  the corner asked for: uscal char --process tt
*                     --vdd 1.47 --temp 63; VPWR, VPB on vdd, VGND, VNB on 0
*   tt                the process: model section tt of the kit's library
*   0.735 V           input_ and output_threshold_pct_rise/fall 50 % of 1.47
*   0.294, 1.176 V    slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*                     (the header of the nearest shipped corner,
*                     tt_100C_1v80, as the written library's)
*   input ramps       linear, 0-100 % in slew / (0.8 - 0.2), since
*                     slew_derate_from_library is 1: index_1[1] 0.0230506,
*                     index_1[3] 0.122474 ns -> 38.41767, 204.1233 ps
*   loads             index_2[2] 0.00426941 pF = 4.26941e-15 F
*                     index_2[5] 0.106528 pF = 1.06528e-13 F
*   window, tran 1p   as the typical-corner decks: edge at 0.1 ns, end
*                     6.1 ns (the last crossing read here is at 1.17 ns),
*                     largest internal step 1 ps
*
* The table of instances, read by tests/indep_check.tcl:
*|  id    rel pin sense           when        side           variant   k   slew(ns)  load(pF)   cap
*| an35p  A   Y  negative_unate  -           B=1            plain     3,5 0.122474  0.106528   no
*| bn12p  B   Y  negative_unate  -           A=1            plain     1,2 0.0230506 0.00426941 no

.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include "cell.sp"
.temp 63
Vvdd vdd 0 1.47

* an35p: A->Y negative_unate, no when, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[5] 0.106528 pF
Vin_an35p_r in_an35p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.47)
Xan35p_r in_an35p_r vdd 0 0 vdd vdd out_an35p_r usc_nand2_2
Cl_an35p_r out_an35p_r 0 1.06528e-13
Vin_an35p_f in_an35p_f 0 PWL(0 1.47 1e-10 1.47 3.041233333e-10 0)
Xan35p_f in_an35p_f vdd 0 0 vdd vdd out_an35p_f usc_nand2_2
Cl_an35p_f out_an35p_f 0 1.06528e-13

* bn12p: B->Y negative_unate, no when, plain;
* index_1[1] 0.0230506 ns (ramp 38.41767 ps), index_2[2] 0.00426941 pF
Vin_bn12p_r in_bn12p_r 0 PWL(0 0 1e-10 0 1.384176667e-10 1.47)
Xbn12p_r vdd in_bn12p_r 0 0 vdd vdd out_bn12p_r usc_nand2_2
Cl_bn12p_r out_bn12p_r 0 4.26941e-15
Vin_bn12p_f in_bn12p_f 0 PWL(0 1.47 1e-10 1.47 1.384176667e-10 0)
Xbn12p_f vdd in_bn12p_f 0 0 vdd vdd out_bn12p_f usc_nand2_2
Cl_bn12p_f out_bn12p_f 0 4.26941e-15

* an35p
.meas tran d_an35p_r trig v(in_an35p_r) val=0.735 rise=1 targ v(out_an35p_r) val=0.735 fall=1
.meas tran t_an35p_r trig v(out_an35p_r) val=1.176 fall=1 targ v(out_an35p_r) val=0.294 fall=1
.meas tran d_an35p_f trig v(in_an35p_f) val=0.735 fall=1 targ v(out_an35p_f) val=0.735 rise=1
.meas tran t_an35p_f trig v(out_an35p_f) val=0.294 rise=1 targ v(out_an35p_f) val=1.176 rise=1
* bn12p
.meas tran d_bn12p_r trig v(in_bn12p_r) val=0.735 rise=1 targ v(out_bn12p_r) val=0.735 fall=1
.meas tran t_bn12p_r trig v(out_bn12p_r) val=1.176 fall=1 targ v(out_bn12p_r) val=0.294 fall=1
.meas tran d_bn12p_f trig v(in_bn12p_f) val=0.735 fall=1 targ v(out_bn12p_f) val=0.735 rise=1
.meas tran t_bn12p_f trig v(out_bn12p_f) val=0.294 rise=1 targ v(out_bn12p_f) val=1.176 rise=1

.control
set num_threads=1
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
