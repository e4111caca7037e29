* usc_inv_1 at the off-grid corner tt_063C_1v47 -- independent check deck,
* written by hand (tests/indep_corner.test).  Nothing of lib/uscal/ or
* templates/ made it: its temperature, supply and model section are
* literal lines below, not the corner switch of the generated decks.  The
* test writes into the run folder only cell.sp (the plain netlist
* cells/sky130A/usc_inv_1.sp); ngspice expands $PDK_ROOT in the .lib line.
*
* What it measures: as the typical-corner decks (usc_inv_1.sp), two
* instances per row, all in one transient: in <id>_r the related input
* rises from 0 to 1.47 V at 0.1 ns, in <id>_f it falls from 1.47 V to 0;
* both edges start from the DC operating point.  Per row:
*   d_<id>_r, d_<id>_f  delay, input 50 % to output 50 % (0.735 V)
*   t_<id>_r, t_<id>_f  output transition 20 % -> 80 % (0.294 -> 1.176 V)
*                       rising, 80 % -> 20 % falling
* A negative_unate arc's output falls on r (cell_fall, fall_transition)
* and rises on f (cell_rise, rise_transition).
*
* Arcs: A->Y negative_unate (no when), the cell's only group.
* Point: (index_1[0], index_2[5]) of the written library
* uscal_sky130A_tt_063C_1v47.lib, drawn with the fixed seed of
* tests/indep_corner.test (one point per arc of usc_inv_1 and
* usc_nand2_2; the other two are in usc_nand2_2_tt_063C_1v47.sp).
*
* Why each number is what it is:
*   .temp 63, 1.47 V  the corner asked for: uscal char --process tt
*                     --vdd 1.47 --temp 63; VPWR, VPB on vdd, VGND, VNB on 0
*   tt                the process: model section tt of the kit's library
*   0.735 V           input_ and output_threshold_pct_rise/fall 50 % of 1.47
*   0.294, 1.176 V    slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*                     (the header of the nearest shipped corner,
*                     tt_100C_1v80, as the written library's)
*   input ramp        linear, 0-100 % in slew / (0.8 - 0.2), since
*                     slew_derate_from_library is 1: index_1[0] 0.01 ns
*                     -> 16.66667 ps
*   load              index_2[5] 0.0698825 pF = 6.98825e-14 F
*   window, tran 1p   as the typical-corner decks: edge at 0.1 ns, end
*                     6.1 ns (the last crossing read here is at 1.17 ns),
*                     largest internal step 1 ps
*
* The table of instances, read by tests/indep_check.tcl:
*|  id    rel pin sense           when        side           variant   k   slew(ns)  load(pF)   cap
*| an05p  A   Y  negative_unate  -           -              plain     0,5 0.01      0.0698825  no

.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include "cell.sp"
.temp 63
Vvdd vdd 0 1.47

* an05p: A->Y negative_unate, no when, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[5] 0.0698825 pF
Vin_an05p_r in_an05p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.47)
Xan05p_r in_an05p_r 0 0 vdd vdd out_an05p_r usc_inv_1
Cl_an05p_r out_an05p_r 0 6.98825e-14
Vin_an05p_f in_an05p_f 0 PWL(0 1.47 1e-10 1.47 1.166666667e-10 0)
Xan05p_f in_an05p_f 0 0 vdd vdd out_an05p_f usc_inv_1
Cl_an05p_f out_an05p_f 0 6.98825e-14

* an05p
.meas tran d_an05p_r trig v(in_an05p_r) val=0.735 rise=1 targ v(out_an05p_r) val=0.735 fall=1
.meas tran t_an05p_r trig v(out_an05p_r) val=1.176 fall=1 targ v(out_an05p_r) val=0.294 fall=1
.meas tran d_an05p_f trig v(in_an05p_f) val=0.735 fall=1 targ v(out_an05p_f) val=0.735 rise=1
.meas tran t_an05p_f trig v(out_an05p_f) val=0.294 rise=1 targ v(out_an05p_f) val=1.176 rise=1

.control
set num_threads=1
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
