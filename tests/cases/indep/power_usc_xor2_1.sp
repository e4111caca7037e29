* usc_xor2_1 -- independent check deck of the power entries, written by
* hand (tests/indep_power.test).  Nothing of lib/uscal/ or templates/ made
* it.  The test writes into the run folder models.sp (the kit's .lib line,
* tt section), cell.sp (the plain netlist cells/sky130A/usc_xor2_1.sp) and
* cell_x.sp (the netlist extracted from the twin's layout, its subcircuit
* renamed usc_xor2_1_x), so one ngspice process checks both variants.
*
* What it measures.  Every instance of the cell has a supply of its own,
* Vdd_<instance> (1.8 V), on its VPWR and VPB; VGND and VNB are on 0.  An
* input held at 1 would be tied to vdd, which feeds no VPWR or VPB (here B
* is at 0).  A supply that delivers current has a negative branch current
* in ngspice: energy below is 1.8 V times minus what it measures.  Each
* row of the table below is one grid point and variant of the arc A->X
* with B at 0 (`when' !B), and two instances of the cell: in <id>_r A
* rises from 0 to 1.8 V at 0.1 ns (X rises), in <id>_f it falls from
* 1.8 V to 0 (X falls), from the DC operating point.  Per row:
*   e_<id>_r, e_<id>_f  the charge the supply delivers from 0.1 ns to the
*                       end of the edge's window (below)
*   v_<id>_r, v_<id>_f  X at that time (settled: within 2 % of its rail)
* With E = 1.8 V * -e and C the load (pF):
*   rise_power = E(r) - C * 1.8^2 / 2,  fall_power = E(f) - C * 1.8^2 / 2
* in pJ: the supply's energy less the switching power OpenSTA counts per
* output transition.  Nothing else is subtracted: A has no input internal
* power (with B at either level X follows A), which the checker asks of
* the library too.
*
* Why these: A has two sensitising states, so the library writes one
*   internal_power group per state with its `when' (and one without,
*   their mean); this is the group of !B.  Its tables differ from those of
*   B by far more than 3 % at these points, so that the two swapped fail.
* Points: (index_1[k], index_2[k]) of the arc's grid for k = 1 and 5,
*   away from where fall_power crosses 0 (between k = 3 and 4: about
*   +0.007 and -0.006 pJ); here fall_power is about +0.015 and -0.036 pJ,
*   rise_power +0.004 and +0.056 pJ.
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25;
*                     VPWR, VPB on the instance's supply, VGND, VNB on 0
*   units             energy: capacitive_load_unit 1 pF times
*                     voltage_unit 1 V squared, 1 pJ
*   input ramps       linear, 0-100 % in slew / (0.8 - 0.2)
*                     (slew_lower_/slew_upper_threshold_pct 20 %, 80 %,
*                     slew_derate_from_library 1): index_1[1] 0.0230506,
*                     index_1[5] 0.650743 ns -> 38.41767, 1084.572 ps
*   loads             index_2[1] 0.00115738 pF = 1.15738e-15 F
*                     index_2[5] 0.0332277 pF = 3.32277e-14 F
*   C * 1.8^2 / 2     0.001874956 and 0.05382887 pJ (the checker's sums)
*   edge window       the definition integrates to the end of the edge's
*                     window in the characterisation: 2 ramps, 0.5 ns and
*                     6 ns times the load's share of the grid's largest
*                     load, index_2[6] 0.0769143 pF, after 0.1 ns:
*                     k = 1: 0.1 + 0.07683533 + 0.5 + 0.09028594 ns
*                     = 0.767121275 ns; k = 5: 0.1 + 2.169143 + 0.5 +
*                     2.592056 ns = 5.361199687 ns.  The rising output
*                     draws a slow tail after its window (measured once):
*                     at k = 1, E to 6.1 ns is 2.49 % of rise_power more
*                     (plain; 1.55 % extracted), to 40.1 ns 4.17 %
*                     (2.64 %) more, and still growing; at k = 5 0.19 %
*                     or less by 40.1 ns; the falling output 0.005 % or
*                     less.  What is checked is the definition's window
*   tran 1p           largest internal step 1 ps; with tran 0.5p no E
*                     changes by more than 0.02 % of the power (measured
*                     once); the transient stops at 6.1 ns as the other
*                     decks do
*
* The table of rows, read by tests/indep_power.tcl (k: the grid position
* (index_1[k], index_2[k]); last: the grid's largest load, index_2[6],
* which the edge's window grows with; input: the input row whose E_in a
* row subtracts, "-" for none):
*| internal id    rel pin sense          when side variant   k slew(ns)  load(pF)   last(pF)  input
*| internal a1p   A   X   positive_unate !B   B=0  plain     1 0.0230506 0.00115738 0.0769143 -
*| internal a1x   A   X   positive_unate !B   B=0  extracted 1 0.0230506 0.00115738 0.0769143 -
*| internal a5p   A   X   positive_unate !B   B=0  plain     5 0.650743  0.0332277  0.0769143 -
*| internal a5x   A   X   positive_unate !B   B=0  extracted 5 0.650743  0.0332277  0.0769143 -

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25
Vvdd vdd 0 1.8

* a1p: A->X positive_unate, when !B, plain;
* index_1[1] 0.0230506 ns (ramp 38.41767 ps), index_2[1] 0.00115738 pF
Vin_a1p_r in_a1p_r 0 PWL(0 0 1e-10 0 1.384176667e-10 1.8)
Vdd_a1p_r vdd_a1p_r 0 1.8
Xa1p_r in_a1p_r 0 0 0 vdd_a1p_r vdd_a1p_r out_a1p_r usc_xor2_1
Cl_a1p_r out_a1p_r 0 1.15738e-15
Vin_a1p_f in_a1p_f 0 PWL(0 1.8 1e-10 1.8 1.384176667e-10 0)
Vdd_a1p_f vdd_a1p_f 0 1.8
Xa1p_f in_a1p_f 0 0 0 vdd_a1p_f vdd_a1p_f out_a1p_f usc_xor2_1
Cl_a1p_f out_a1p_f 0 1.15738e-15

* a1x: A->X positive_unate, when !B, extracted;
* index_1[1] 0.0230506 ns (ramp 38.41767 ps), index_2[1] 0.00115738 pF
Vin_a1x_r in_a1x_r 0 PWL(0 0 1e-10 0 1.384176667e-10 1.8)
Vdd_a1x_r vdd_a1x_r 0 1.8
Xa1x_r in_a1x_r 0 0 0 vdd_a1x_r vdd_a1x_r out_a1x_r usc_xor2_1_x
Cl_a1x_r out_a1x_r 0 1.15738e-15
Vin_a1x_f in_a1x_f 0 PWL(0 1.8 1e-10 1.8 1.384176667e-10 0)
Vdd_a1x_f vdd_a1x_f 0 1.8
Xa1x_f in_a1x_f 0 0 0 vdd_a1x_f vdd_a1x_f out_a1x_f usc_xor2_1_x
Cl_a1x_f out_a1x_f 0 1.15738e-15

* a5p: A->X positive_unate, when !B, plain;
* index_1[5] 0.650743 ns (ramp 1084.572 ps), index_2[5] 0.0332277 pF
Vin_a5p_r in_a5p_r 0 PWL(0 0 1e-10 0 1.184571667e-09 1.8)
Vdd_a5p_r vdd_a5p_r 0 1.8
Xa5p_r in_a5p_r 0 0 0 vdd_a5p_r vdd_a5p_r out_a5p_r usc_xor2_1
Cl_a5p_r out_a5p_r 0 3.32277e-14
Vin_a5p_f in_a5p_f 0 PWL(0 1.8 1e-10 1.8 1.184571667e-09 0)
Vdd_a5p_f vdd_a5p_f 0 1.8
Xa5p_f in_a5p_f 0 0 0 vdd_a5p_f vdd_a5p_f out_a5p_f usc_xor2_1
Cl_a5p_f out_a5p_f 0 3.32277e-14

* a5x: A->X positive_unate, when !B, extracted;
* index_1[5] 0.650743 ns (ramp 1084.572 ps), index_2[5] 0.0332277 pF
Vin_a5x_r in_a5x_r 0 PWL(0 0 1e-10 0 1.184571667e-09 1.8)
Vdd_a5x_r vdd_a5x_r 0 1.8
Xa5x_r in_a5x_r 0 0 0 vdd_a5x_r vdd_a5x_r out_a5x_r usc_xor2_1_x
Cl_a5x_r out_a5x_r 0 3.32277e-14
Vin_a5x_f in_a5x_f 0 PWL(0 1.8 1e-10 1.8 1.184571667e-09 0)
Vdd_a5x_f vdd_a5x_f 0 1.8
Xa5x_f in_a5x_f 0 0 0 vdd_a5x_f vdd_a5x_f out_a5x_f usc_xor2_1_x
Cl_a5x_f out_a5x_f 0 3.32277e-14

* a1p
.meas tran e_a1p_r integ i(Vdd_a1p_r) from=1e-10 to=7.67121275e-10
.meas tran v_a1p_r find v(out_a1p_r) at=7.67121275e-10
.meas tran e_a1p_f integ i(Vdd_a1p_f) from=1e-10 to=7.67121275e-10
.meas tran v_a1p_f find v(out_a1p_f) at=7.67121275e-10
* a1x
.meas tran e_a1x_r integ i(Vdd_a1x_r) from=1e-10 to=7.67121275e-10
.meas tran v_a1x_r find v(out_a1x_r) at=7.67121275e-10
.meas tran e_a1x_f integ i(Vdd_a1x_f) from=1e-10 to=7.67121275e-10
.meas tran v_a1x_f find v(out_a1x_f) at=7.67121275e-10
* a5p
.meas tran e_a5p_r integ i(Vdd_a5p_r) from=1e-10 to=5.361199687e-09
.meas tran v_a5p_r find v(out_a5p_r) at=5.361199687e-09
.meas tran e_a5p_f integ i(Vdd_a5p_f) from=1e-10 to=5.361199687e-09
.meas tran v_a5p_f find v(out_a5p_f) at=5.361199687e-09
* a5x
.meas tran e_a5x_r integ i(Vdd_a5x_r) from=1e-10 to=5.361199687e-09
.meas tran v_a5x_r find v(out_a5x_r) at=5.361199687e-09
.meas tran e_a5x_f integ i(Vdd_a5x_f) from=1e-10 to=5.361199687e-09
.meas tran v_a5x_f find v(out_a5x_f) at=5.361199687e-09

.control
set num_threads=1
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
