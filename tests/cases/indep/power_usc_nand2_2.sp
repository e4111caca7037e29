* usc_nand2_2 -- independent check deck of the power entries, written by
* hand (tests/indep_power.test).  Nothing of lib/uscal/ or templates/ made
* it.  The test writes into the run folder models.sp (the kit's .lib line,
* tt section), cell.sp (the plain netlist cells/sky130A/usc_nand2_2.sp) and
* cell_x.sp (the netlist extracted from the twin's layout, its subcircuit
* renamed usc_nand2_2_x), so one ngspice process checks both variants.
*
* What it measures.  Every instance of the cell has a supply of its own,
* Vdd_<instance> (1.8 V), on its VPWR and VPB; VGND and VNB are on 0.  An
* input held at 1 is tied to vdd, which feeds no VPWR or VPB, so an
* instance's supply delivers its VPWR and VPB current and nothing else.
* A supply that delivers current has a negative branch current in
* ngspice: energy and power below are 1.8 V times minus what it measures.
* The rows of the table below, by kind:
*   leakage   one instance per input state, every input held at its level;
*             one DC operating point (.control: op) with gmin and abstol
*             at 1e-18 prints i(Vdd_<id>): leakage_power (when <state>)
*             = 1.8 V * -i(Vdd_<id>), in nW; cell_leakage_power the mean
*             over the four states
*   input     A with B at 0, where Y stays at 1 whatever A does, Y loaded
*             with the grid's smallest load: in <id>_r A rises from 0 to
*             1.8 V at 0.1 ns, in <id>_f it falls from 1.8 V to 0; from
*             the DC operating point.  e_<id>_r, e_<id>_f: the charge the
*             supply delivers from 0.1 ns to 0.1 ns + 2 ramps + 0.5 ns;
*             1.8 V * -e is E_in, pin A's input internal rise_power
*             (rising A) and fall_power (falling A), in pJ
*   internal  the arc A->Y with B at 1: in <id>_r A rises (Y falls), in
*             <id>_f A falls (Y rises), from the DC operating point.
*             e_<id>_r, e_<id>_f: the charge the supply delivers from
*             0.1 ns to the end of the edge's window (below); v_<id>_r,
*             v_<id>_f: Y at that time (settled: within 2 % of its rail).
*             With E = 1.8 V * -e and C the load (pF):
*               fall_power = E(r) - C * 1.8^2 / 2 - E_in(r)
*               rise_power = E(f) - C * 1.8^2 / 2 - E_in(f)
*             in pJ, E_in of the input row the last column names (the
*             same pin, variant and slew): the supply's energy less the
*             switching power OpenSTA counts per output transition and
*             the input pin's internal power it counts per input edge.
*
* Why these: the library writes one leakage_power group per input state
*   (all four here); A has input internal power, since with B at 0 no
*   output follows it, and the output internal power of A->Y is what the
*   supply delivers less that; A->Y has one internal_power group, without
*   `when', as A moves Y only with B at 1.
* Points: (index_1[3], index_2[3]) of A->Y's grid, where rise_power and
*   fall_power are far from 0 (about +0.022 and -0.016 pJ); A's input
*   power at index_1[3], the same slew.
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25;
*                     VPWR, VPB on the instance's supply, VGND, VNB on 0
*   units             leakage_power_unit 1nW; energy: capacitive_load_unit
*                     1 pF times voltage_unit 1 V squared, 1 pJ
*   input ramps       linear, 0-100 % in slew / (0.8 - 0.2)
*                     (slew_lower_/slew_upper_threshold_pct 20 %, 80 %,
*                     slew_derate_from_library 1): index_1[3] 0.122474 ns
*                     -> 204.1233 ps, from 0.1 ns to 0.3041233 ns
*   loads             index_2[0] 0.0005 pF = 5e-16 F (input rows)
*                     index_2[3] 0.0121599 pF = 1.21599e-14 F
*   C * 1.8^2 / 2     0.0121599 pF * 3.24 V^2 / 2 = 0.01969904 pJ (the
*                     checker's sum, not the deck's)
*   gmin, abstol      1e-18 for the operating point only: ngspice's
*                     default 1e-12 adds some 3.6 pA at 1.8 V, 75 times
*                     the leakage of state !A&!B (measured once: 3.68 pA
*                     against 0.049 pA); with 1e-21 instead every state is
*                     the same within 0.4 % (the largest: !A&!B,
*                     extracted), with 1e-15 within 7.5 %; the operating
*                     point converges at 1e-18 (no gmin or source stepping
*                     failed, every current printed); set back to ngspice's
*                     defaults, 1e-12, before the transient
*   input window      the definition's: 0.1 ns + 2 * 204.1233 ps + 0.5 ns
*                     = 1.008246667 ns
*   edge window       the definition integrates to the end of the edge's
*                     window in the characterisation: 2 ramps, 0.5 ns and
*                     6 ns times the load's share of the grid's largest
*                     load, index_2[6] 0.295725 pF, after 0.1 ns:
*                     0.1 + 0.4082467 + 0.5 + 6 * 0.0121599 / 0.295725 ns
*                     = 1.254960336 ns; to 6.1, 10.1, 20.1 or 40.1 ns
*                     instead, E changes by at most 0.004 % of the power
*                     (measured once)
*   tran 1p           largest internal step 1 ps; with tran 0.5p no E
*                     changes by more than 0.02 % of the power (measured
*                     once); the transient stops at 6.1 ns as the other
*                     decks do
*
* The table of rows, read by tests/indep_power.tcl (k: the grid position
* (index_1[k], index_2[k]); last: the grid's largest load, index_2[6],
* which the edge's window grows with; input: the input row whose E_in the
* internal row subtracts, "-" for none):
*| leakage  id    when   side     variant
*| leakage  l00p  !A&!B  A=0,B=0  plain
*| leakage  l01p  !A&B   A=0,B=1  plain
*| leakage  l10p  A&!B   A=1,B=0  plain
*| leakage  l11p  A&B    A=1,B=1  plain
*| leakage  l00x  !A&!B  A=0,B=0  extracted
*| leakage  l01x  !A&B   A=0,B=1  extracted
*| leakage  l10x  A&!B   A=1,B=0  extracted
*| leakage  l11x  A&B    A=1,B=1  extracted
*| input    id    pin side variant   k slew(ns) load(pF)
*| input    e3p   A   B=0  plain     3 0.122474 0.0005
*| input    e3x   A   B=0  extracted 3 0.122474 0.0005
*| internal id    rel pin sense          when side variant   k slew(ns) load(pF)  last(pF)  input
*| internal a3p   A   Y   negative_unate -    B=1  plain     3 0.122474 0.0121599 0.295725  e3p
*| internal a3x   A   Y   negative_unate -    B=1  extracted 3 0.122474 0.0121599 0.295725  e3x

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25
Vvdd vdd 0 1.8

* l00p: leakage, A=0 B=0, plain
Vdd_l00p vdd_l00p 0 1.8
Xl00p 0 0 0 0 vdd_l00p vdd_l00p out_l00p usc_nand2_2

* l01p: leakage, A=0 B=1, plain
Vdd_l01p vdd_l01p 0 1.8
Xl01p 0 vdd 0 0 vdd_l01p vdd_l01p out_l01p usc_nand2_2

* l10p: leakage, A=1 B=0, plain
Vdd_l10p vdd_l10p 0 1.8
Xl10p vdd 0 0 0 vdd_l10p vdd_l10p out_l10p usc_nand2_2

* l11p: leakage, A=1 B=1, plain
Vdd_l11p vdd_l11p 0 1.8
Xl11p vdd vdd 0 0 vdd_l11p vdd_l11p out_l11p usc_nand2_2

* l00x: leakage, A=0 B=0, extracted
Vdd_l00x vdd_l00x 0 1.8
Xl00x 0 0 0 0 vdd_l00x vdd_l00x out_l00x usc_nand2_2_x

* l01x: leakage, A=0 B=1, extracted
Vdd_l01x vdd_l01x 0 1.8
Xl01x 0 vdd 0 0 vdd_l01x vdd_l01x out_l01x usc_nand2_2_x

* l10x: leakage, A=1 B=0, extracted
Vdd_l10x vdd_l10x 0 1.8
Xl10x vdd 0 0 0 vdd_l10x vdd_l10x out_l10x usc_nand2_2_x

* l11x: leakage, A=1 B=1, extracted
Vdd_l11x vdd_l11x 0 1.8
Xl11x vdd vdd 0 0 vdd_l11x vdd_l11x out_l11x usc_nand2_2_x

* e3p: input A (B = 0), plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[0] 0.0005 pF
Vin_e3p_r in_e3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Vdd_e3p_r vdd_e3p_r 0 1.8
Xe3p_r in_e3p_r 0 0 0 vdd_e3p_r vdd_e3p_r out_e3p_r usc_nand2_2
Cl_e3p_r out_e3p_r 0 5e-16
Vin_e3p_f in_e3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Vdd_e3p_f vdd_e3p_f 0 1.8
Xe3p_f in_e3p_f 0 0 0 vdd_e3p_f vdd_e3p_f out_e3p_f usc_nand2_2
Cl_e3p_f out_e3p_f 0 5e-16

* e3x: input A (B = 0), extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[0] 0.0005 pF
Vin_e3x_r in_e3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Vdd_e3x_r vdd_e3x_r 0 1.8
Xe3x_r in_e3x_r 0 0 0 vdd_e3x_r vdd_e3x_r out_e3x_r usc_nand2_2_x
Cl_e3x_r out_e3x_r 0 5e-16
Vin_e3x_f in_e3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Vdd_e3x_f vdd_e3x_f 0 1.8
Xe3x_f in_e3x_f 0 0 0 vdd_e3x_f vdd_e3x_f out_e3x_f usc_nand2_2_x
Cl_e3x_f out_e3x_f 0 5e-16

* a3p: A->Y negative_unate, no when, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0121599 pF
Vin_a3p_r in_a3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Vdd_a3p_r vdd_a3p_r 0 1.8
Xa3p_r in_a3p_r vdd 0 0 vdd_a3p_r vdd_a3p_r out_a3p_r usc_nand2_2
Cl_a3p_r out_a3p_r 0 1.21599e-14
Vin_a3p_f in_a3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Vdd_a3p_f vdd_a3p_f 0 1.8
Xa3p_f in_a3p_f vdd 0 0 vdd_a3p_f vdd_a3p_f out_a3p_f usc_nand2_2
Cl_a3p_f out_a3p_f 0 1.21599e-14

* a3x: A->Y negative_unate, no when, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0121599 pF
Vin_a3x_r in_a3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Vdd_a3x_r vdd_a3x_r 0 1.8
Xa3x_r in_a3x_r vdd 0 0 vdd_a3x_r vdd_a3x_r out_a3x_r usc_nand2_2_x
Cl_a3x_r out_a3x_r 0 1.21599e-14
Vin_a3x_f in_a3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Vdd_a3x_f vdd_a3x_f 0 1.8
Xa3x_f in_a3x_f vdd 0 0 vdd_a3x_f vdd_a3x_f out_a3x_f usc_nand2_2_x
Cl_a3x_f out_a3x_f 0 1.21599e-14

* e3p
.meas tran e_e3p_r integ i(Vdd_e3p_r) from=1e-10 to=1.008246667e-09
.meas tran e_e3p_f integ i(Vdd_e3p_f) from=1e-10 to=1.008246667e-09
* e3x
.meas tran e_e3x_r integ i(Vdd_e3x_r) from=1e-10 to=1.008246667e-09
.meas tran e_e3x_f integ i(Vdd_e3x_f) from=1e-10 to=1.008246667e-09
* a3p
.meas tran e_a3p_r integ i(Vdd_a3p_r) from=1e-10 to=1.254960336e-09
.meas tran v_a3p_r find v(out_a3p_r) at=1.254960336e-09
.meas tran e_a3p_f integ i(Vdd_a3p_f) from=1e-10 to=1.254960336e-09
.meas tran v_a3p_f find v(out_a3p_f) at=1.254960336e-09
* a3x
.meas tran e_a3x_r integ i(Vdd_a3x_r) from=1e-10 to=1.254960336e-09
.meas tran v_a3x_r find v(out_a3x_r) at=1.254960336e-09
.meas tran e_a3x_f integ i(Vdd_a3x_f) from=1e-10 to=1.254960336e-09
.meas tran v_a3x_f find v(out_a3x_f) at=1.254960336e-09

.control
set num_threads=1
* leakage: the operating point at gmin and abstol 1e-18, then ngspice's
* defaults again for the transient
option gmin=1e-18 abstol=1e-18
op
print i(Vdd_l00p)
print i(Vdd_l01p)
print i(Vdd_l10p)
print i(Vdd_l11p)
print i(Vdd_l00x)
print i(Vdd_l01x)
print i(Vdd_l10x)
print i(Vdd_l11x)
option gmin=1e-12 abstol=1e-12
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
