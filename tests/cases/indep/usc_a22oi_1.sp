* usc_a22oi_1 -- independent check deck, written by hand (tests/indep.test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, tt section), cell.sp (the
* plain netlist cells/sky130A/usc_a22oi_1.sp) and cell_x.sp (the netlist
* extracted from the twin's layout, its subcircuit renamed usc_a22oi_1_x), so
* one ngspice process checks both variants.
*
* What it measures.  Each row of the table below is one arc, grid point
* and variant, and two instances of the cell, each with its own input
* source and load, all in one transient: in <id>_r the arc's related
* input rises from 0 to 1.8 V at 0.1 ns, in <id>_f it falls from 1.8 V
* to 0 at 0.1 ns; the other inputs are tied to vdd (1) or 0 (0) as the
* row's side levels (its `when') say.  Both edges start from the DC
* operating point, so every internal node has its settled level:
* usc_a22oi_1's pull-up node between the A and B pfets, left floating
* near 0.8 V by a rising A1, leaks away over microseconds, and the A1->Y
* rising delay at point 0 grows from 39.6 ps 0.27 ns after that edge to
* 41.8 ps after 10 ns and 43.2 ps from DC (measured once).  Per row:
*   d_<id>_r, d_<id>_f  delay from the input's 50 % crossing on its rising
*                       (r) or falling (f) edge to the output's 50 % crossing
*   t_<id>_r, t_<id>_f  output transition: 20 % -> 80 % when it rises,
*                       80 % -> 20 % when it falls
*   q_<id>_r, q_<id>_f  (capacitance points only) charge the input source
*                       delivers while its ramp is between 20 % and 80 %
*                       of 1.8 V ("charge window" below);
*                       |q| / (0.6 * 1.8 V) is rise_ / fall_capacitance.
* A negative_unate arc's output falls on r (cell_fall, fall_transition)
* and rises on f (cell_rise, rise_transition); positive_unate the reverse.
*
* Arcs: A1->Y negative_unate (when A2&!B1&!B2);
*   A2->Y negative_unate (when A1&!B1&!B2);
*   B1->Y negative_unate (when !A1&!A2&B2);
*   B2->Y negative_unate (when !A1&!A2&B1)
* Why these: Y = !((A1&A2)|(B1&B2)): an input moves Y when its partner is 1 and
*   the other pair is not both 1 (three states each).  Each input's first
*   state in binary order (the one the library also measures its pin
*   capacitance on): A1 and A2 with B1 = B2 = 0, B1 and B2 with A1 = A2 = 0.
* Points: (index_1[k], index_2[k]) of the arc's table for k = 0, 3, 6
* (both grid corners and the middle); k = 2 also, for every input, for the
* pin capacitance (the point the library measures it at).
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25;
*                     VPWR, VPB on vdd (1.8 V), VGND, VNB on 0
*   0.9 V             input_ and output_threshold_pct_rise/fall 50 %
*   0.36 V, 1.44 V    slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       linear, 0-100 % in slew / (0.8 - 0.2), since
*                     slew_derate_from_library is 1: index_1 0.01,
*                     0.0531329, 0.122474, 1.5 ns -> 16.66667, 88.55483,
*                     204.1233, 2500 ps
*   loads             index_2[0] 0.0005 pF = 5e-16 F
*                     index_2[2] 0.00281067 pF = 2.81067e-15 F
*                     index_2[3] 0.00666394 pF = 6.66394e-15 F
*                     index_2[6] 0.0888161 pF = 8.88161e-14 F
*   window            6 ns (edge at 0.1 ns, end 6.1 ns): the last
*                     crossing any measure of the six decks reads is at
*                     4.08 ns; against a 10 ns window every delay and
*                     transition is the same to 0.0001 ps
*   charge window     the ramp's 20 % and 80 % crossings at index_1[2]
*                     0.0531329 ns (ramp 88.55483 ps): from 0.1 ns +
*                     0.2 * 88.55483 ps = 117.7110 ps to 0.1 ns + 0.8 *
*                     88.55483 ps = 170.8439 ps, on both edges (a
*                     falling input crosses 80 % first); ngspice's integ
*                     interpolates at both ends (a 1 fF capacitor on
*                     such a ramp gives 1.08 fC to 5 digits with 1 ps or
*                     7 ps steps)
*   tran 1p           largest internal step 1p; with tran 0.5p no delay
*                     or transition of the six decks changes by more than
*                     0.1 ps (largest 0.070 ps), no capacitance by more
*                     than 0.2 % (largest 0.18 %, usc_nand2_2's B)
*
* The table of instances, read by tests/indep_check.tcl:
*|  id    rel pin sense           when        side           variant   k slew(ns)  load(pF)   cap
*| a1n0p  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 plain     0 0.01      0.0005     no
*| a1n0x  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 extracted 0 0.01      0.0005     no
*| a1n2p  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 plain     2 0.0531329 0.00281067 yes
*| a1n2x  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 extracted 2 0.0531329 0.00281067 yes
*| a1n3p  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 plain     3 0.122474  0.00666394 no
*| a1n3x  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 extracted 3 0.122474  0.00666394 no
*| a1n6p  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 plain     6 1.5       0.0888161  no
*| a1n6x  A1  Y  negative_unate  A2&!B1&!B2  A2=1,B1=0,B2=0 extracted 6 1.5       0.0888161  no
*| a2n0p  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 plain     0 0.01      0.0005     no
*| a2n0x  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 extracted 0 0.01      0.0005     no
*| a2n2p  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 plain     2 0.0531329 0.00281067 yes
*| a2n2x  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 extracted 2 0.0531329 0.00281067 yes
*| a2n3p  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 plain     3 0.122474  0.00666394 no
*| a2n3x  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 extracted 3 0.122474  0.00666394 no
*| a2n6p  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 plain     6 1.5       0.0888161  no
*| a2n6x  A2  Y  negative_unate  A1&!B1&!B2  A1=1,B1=0,B2=0 extracted 6 1.5       0.0888161  no
*| b1n0p  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 plain     0 0.01      0.0005     no
*| b1n0x  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 extracted 0 0.01      0.0005     no
*| b1n2p  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 plain     2 0.0531329 0.00281067 yes
*| b1n2x  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 extracted 2 0.0531329 0.00281067 yes
*| b1n3p  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 plain     3 0.122474  0.00666394 no
*| b1n3x  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 extracted 3 0.122474  0.00666394 no
*| b1n6p  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 plain     6 1.5       0.0888161  no
*| b1n6x  B1  Y  negative_unate  !A1&!A2&B2  A1=0,A2=0,B2=1 extracted 6 1.5       0.0888161  no
*| b2n0p  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 plain     0 0.01      0.0005     no
*| b2n0x  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 extracted 0 0.01      0.0005     no
*| b2n2p  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 plain     2 0.0531329 0.00281067 yes
*| b2n2x  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 extracted 2 0.0531329 0.00281067 yes
*| b2n3p  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 plain     3 0.122474  0.00666394 no
*| b2n3x  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 extracted 3 0.122474  0.00666394 no
*| b2n6p  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 plain     6 1.5       0.0888161  no
*| b2n6x  B2  Y  negative_unate  !A1&!A2&B1  A1=0,A2=0,B1=1 extracted 6 1.5       0.0888161  no

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25
Vvdd vdd 0 1.8

* a1n0p: A1->Y negative_unate, when A2&!B1&!B2, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a1n0p_r in_a1n0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa1n0p_r in_a1n0p_r vdd 0 0 0 0 vdd vdd out_a1n0p_r usc_a22oi_1
Cl_a1n0p_r out_a1n0p_r 0 5e-16
Vin_a1n0p_f in_a1n0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa1n0p_f in_a1n0p_f vdd 0 0 0 0 vdd vdd out_a1n0p_f usc_a22oi_1
Cl_a1n0p_f out_a1n0p_f 0 5e-16

* a1n0x: A1->Y negative_unate, when A2&!B1&!B2, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a1n0x_r in_a1n0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa1n0x_r in_a1n0x_r vdd 0 0 0 0 vdd vdd out_a1n0x_r usc_a22oi_1_x
Cl_a1n0x_r out_a1n0x_r 0 5e-16
Vin_a1n0x_f in_a1n0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa1n0x_f in_a1n0x_f vdd 0 0 0 0 vdd vdd out_a1n0x_f usc_a22oi_1_x
Cl_a1n0x_f out_a1n0x_f 0 5e-16

* a1n2p: A1->Y negative_unate, when A2&!B1&!B2, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_a1n2p_r in_a1n2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa1n2p_r in_a1n2p_r vdd 0 0 0 0 vdd vdd out_a1n2p_r usc_a22oi_1
Cl_a1n2p_r out_a1n2p_r 0 2.81067e-15
Vin_a1n2p_f in_a1n2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa1n2p_f in_a1n2p_f vdd 0 0 0 0 vdd vdd out_a1n2p_f usc_a22oi_1
Cl_a1n2p_f out_a1n2p_f 0 2.81067e-15

* a1n2x: A1->Y negative_unate, when A2&!B1&!B2, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_a1n2x_r in_a1n2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa1n2x_r in_a1n2x_r vdd 0 0 0 0 vdd vdd out_a1n2x_r usc_a22oi_1_x
Cl_a1n2x_r out_a1n2x_r 0 2.81067e-15
Vin_a1n2x_f in_a1n2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa1n2x_f in_a1n2x_f vdd 0 0 0 0 vdd vdd out_a1n2x_f usc_a22oi_1_x
Cl_a1n2x_f out_a1n2x_f 0 2.81067e-15

* a1n3p: A1->Y negative_unate, when A2&!B1&!B2, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_a1n3p_r in_a1n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa1n3p_r in_a1n3p_r vdd 0 0 0 0 vdd vdd out_a1n3p_r usc_a22oi_1
Cl_a1n3p_r out_a1n3p_r 0 6.66394e-15
Vin_a1n3p_f in_a1n3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa1n3p_f in_a1n3p_f vdd 0 0 0 0 vdd vdd out_a1n3p_f usc_a22oi_1
Cl_a1n3p_f out_a1n3p_f 0 6.66394e-15

* a1n3x: A1->Y negative_unate, when A2&!B1&!B2, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_a1n3x_r in_a1n3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa1n3x_r in_a1n3x_r vdd 0 0 0 0 vdd vdd out_a1n3x_r usc_a22oi_1_x
Cl_a1n3x_r out_a1n3x_r 0 6.66394e-15
Vin_a1n3x_f in_a1n3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa1n3x_f in_a1n3x_f vdd 0 0 0 0 vdd vdd out_a1n3x_f usc_a22oi_1_x
Cl_a1n3x_f out_a1n3x_f 0 6.66394e-15

* a1n6p: A1->Y negative_unate, when A2&!B1&!B2, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_a1n6p_r in_a1n6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa1n6p_r in_a1n6p_r vdd 0 0 0 0 vdd vdd out_a1n6p_r usc_a22oi_1
Cl_a1n6p_r out_a1n6p_r 0 8.88161e-14
Vin_a1n6p_f in_a1n6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa1n6p_f in_a1n6p_f vdd 0 0 0 0 vdd vdd out_a1n6p_f usc_a22oi_1
Cl_a1n6p_f out_a1n6p_f 0 8.88161e-14

* a1n6x: A1->Y negative_unate, when A2&!B1&!B2, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_a1n6x_r in_a1n6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa1n6x_r in_a1n6x_r vdd 0 0 0 0 vdd vdd out_a1n6x_r usc_a22oi_1_x
Cl_a1n6x_r out_a1n6x_r 0 8.88161e-14
Vin_a1n6x_f in_a1n6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa1n6x_f in_a1n6x_f vdd 0 0 0 0 vdd vdd out_a1n6x_f usc_a22oi_1_x
Cl_a1n6x_f out_a1n6x_f 0 8.88161e-14

* a2n0p: A2->Y negative_unate, when A1&!B1&!B2, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a2n0p_r in_a2n0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa2n0p_r vdd in_a2n0p_r 0 0 0 0 vdd vdd out_a2n0p_r usc_a22oi_1
Cl_a2n0p_r out_a2n0p_r 0 5e-16
Vin_a2n0p_f in_a2n0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa2n0p_f vdd in_a2n0p_f 0 0 0 0 vdd vdd out_a2n0p_f usc_a22oi_1
Cl_a2n0p_f out_a2n0p_f 0 5e-16

* a2n0x: A2->Y negative_unate, when A1&!B1&!B2, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a2n0x_r in_a2n0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa2n0x_r vdd in_a2n0x_r 0 0 0 0 vdd vdd out_a2n0x_r usc_a22oi_1_x
Cl_a2n0x_r out_a2n0x_r 0 5e-16
Vin_a2n0x_f in_a2n0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa2n0x_f vdd in_a2n0x_f 0 0 0 0 vdd vdd out_a2n0x_f usc_a22oi_1_x
Cl_a2n0x_f out_a2n0x_f 0 5e-16

* a2n2p: A2->Y negative_unate, when A1&!B1&!B2, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_a2n2p_r in_a2n2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa2n2p_r vdd in_a2n2p_r 0 0 0 0 vdd vdd out_a2n2p_r usc_a22oi_1
Cl_a2n2p_r out_a2n2p_r 0 2.81067e-15
Vin_a2n2p_f in_a2n2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa2n2p_f vdd in_a2n2p_f 0 0 0 0 vdd vdd out_a2n2p_f usc_a22oi_1
Cl_a2n2p_f out_a2n2p_f 0 2.81067e-15

* a2n2x: A2->Y negative_unate, when A1&!B1&!B2, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_a2n2x_r in_a2n2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa2n2x_r vdd in_a2n2x_r 0 0 0 0 vdd vdd out_a2n2x_r usc_a22oi_1_x
Cl_a2n2x_r out_a2n2x_r 0 2.81067e-15
Vin_a2n2x_f in_a2n2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa2n2x_f vdd in_a2n2x_f 0 0 0 0 vdd vdd out_a2n2x_f usc_a22oi_1_x
Cl_a2n2x_f out_a2n2x_f 0 2.81067e-15

* a2n3p: A2->Y negative_unate, when A1&!B1&!B2, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_a2n3p_r in_a2n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa2n3p_r vdd in_a2n3p_r 0 0 0 0 vdd vdd out_a2n3p_r usc_a22oi_1
Cl_a2n3p_r out_a2n3p_r 0 6.66394e-15
Vin_a2n3p_f in_a2n3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa2n3p_f vdd in_a2n3p_f 0 0 0 0 vdd vdd out_a2n3p_f usc_a22oi_1
Cl_a2n3p_f out_a2n3p_f 0 6.66394e-15

* a2n3x: A2->Y negative_unate, when A1&!B1&!B2, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_a2n3x_r in_a2n3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa2n3x_r vdd in_a2n3x_r 0 0 0 0 vdd vdd out_a2n3x_r usc_a22oi_1_x
Cl_a2n3x_r out_a2n3x_r 0 6.66394e-15
Vin_a2n3x_f in_a2n3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa2n3x_f vdd in_a2n3x_f 0 0 0 0 vdd vdd out_a2n3x_f usc_a22oi_1_x
Cl_a2n3x_f out_a2n3x_f 0 6.66394e-15

* a2n6p: A2->Y negative_unate, when A1&!B1&!B2, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_a2n6p_r in_a2n6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa2n6p_r vdd in_a2n6p_r 0 0 0 0 vdd vdd out_a2n6p_r usc_a22oi_1
Cl_a2n6p_r out_a2n6p_r 0 8.88161e-14
Vin_a2n6p_f in_a2n6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa2n6p_f vdd in_a2n6p_f 0 0 0 0 vdd vdd out_a2n6p_f usc_a22oi_1
Cl_a2n6p_f out_a2n6p_f 0 8.88161e-14

* a2n6x: A2->Y negative_unate, when A1&!B1&!B2, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_a2n6x_r in_a2n6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa2n6x_r vdd in_a2n6x_r 0 0 0 0 vdd vdd out_a2n6x_r usc_a22oi_1_x
Cl_a2n6x_r out_a2n6x_r 0 8.88161e-14
Vin_a2n6x_f in_a2n6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa2n6x_f vdd in_a2n6x_f 0 0 0 0 vdd vdd out_a2n6x_f usc_a22oi_1_x
Cl_a2n6x_f out_a2n6x_f 0 8.88161e-14

* b1n0p: B1->Y negative_unate, when !A1&!A2&B2, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_b1n0p_r in_b1n0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xb1n0p_r 0 0 in_b1n0p_r vdd 0 0 vdd vdd out_b1n0p_r usc_a22oi_1
Cl_b1n0p_r out_b1n0p_r 0 5e-16
Vin_b1n0p_f in_b1n0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xb1n0p_f 0 0 in_b1n0p_f vdd 0 0 vdd vdd out_b1n0p_f usc_a22oi_1
Cl_b1n0p_f out_b1n0p_f 0 5e-16

* b1n0x: B1->Y negative_unate, when !A1&!A2&B2, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_b1n0x_r in_b1n0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xb1n0x_r 0 0 in_b1n0x_r vdd 0 0 vdd vdd out_b1n0x_r usc_a22oi_1_x
Cl_b1n0x_r out_b1n0x_r 0 5e-16
Vin_b1n0x_f in_b1n0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xb1n0x_f 0 0 in_b1n0x_f vdd 0 0 vdd vdd out_b1n0x_f usc_a22oi_1_x
Cl_b1n0x_f out_b1n0x_f 0 5e-16

* b1n2p: B1->Y negative_unate, when !A1&!A2&B2, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_b1n2p_r in_b1n2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xb1n2p_r 0 0 in_b1n2p_r vdd 0 0 vdd vdd out_b1n2p_r usc_a22oi_1
Cl_b1n2p_r out_b1n2p_r 0 2.81067e-15
Vin_b1n2p_f in_b1n2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xb1n2p_f 0 0 in_b1n2p_f vdd 0 0 vdd vdd out_b1n2p_f usc_a22oi_1
Cl_b1n2p_f out_b1n2p_f 0 2.81067e-15

* b1n2x: B1->Y negative_unate, when !A1&!A2&B2, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_b1n2x_r in_b1n2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xb1n2x_r 0 0 in_b1n2x_r vdd 0 0 vdd vdd out_b1n2x_r usc_a22oi_1_x
Cl_b1n2x_r out_b1n2x_r 0 2.81067e-15
Vin_b1n2x_f in_b1n2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xb1n2x_f 0 0 in_b1n2x_f vdd 0 0 vdd vdd out_b1n2x_f usc_a22oi_1_x
Cl_b1n2x_f out_b1n2x_f 0 2.81067e-15

* b1n3p: B1->Y negative_unate, when !A1&!A2&B2, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_b1n3p_r in_b1n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xb1n3p_r 0 0 in_b1n3p_r vdd 0 0 vdd vdd out_b1n3p_r usc_a22oi_1
Cl_b1n3p_r out_b1n3p_r 0 6.66394e-15
Vin_b1n3p_f in_b1n3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xb1n3p_f 0 0 in_b1n3p_f vdd 0 0 vdd vdd out_b1n3p_f usc_a22oi_1
Cl_b1n3p_f out_b1n3p_f 0 6.66394e-15

* b1n3x: B1->Y negative_unate, when !A1&!A2&B2, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_b1n3x_r in_b1n3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xb1n3x_r 0 0 in_b1n3x_r vdd 0 0 vdd vdd out_b1n3x_r usc_a22oi_1_x
Cl_b1n3x_r out_b1n3x_r 0 6.66394e-15
Vin_b1n3x_f in_b1n3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xb1n3x_f 0 0 in_b1n3x_f vdd 0 0 vdd vdd out_b1n3x_f usc_a22oi_1_x
Cl_b1n3x_f out_b1n3x_f 0 6.66394e-15

* b1n6p: B1->Y negative_unate, when !A1&!A2&B2, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_b1n6p_r in_b1n6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xb1n6p_r 0 0 in_b1n6p_r vdd 0 0 vdd vdd out_b1n6p_r usc_a22oi_1
Cl_b1n6p_r out_b1n6p_r 0 8.88161e-14
Vin_b1n6p_f in_b1n6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xb1n6p_f 0 0 in_b1n6p_f vdd 0 0 vdd vdd out_b1n6p_f usc_a22oi_1
Cl_b1n6p_f out_b1n6p_f 0 8.88161e-14

* b1n6x: B1->Y negative_unate, when !A1&!A2&B2, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_b1n6x_r in_b1n6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xb1n6x_r 0 0 in_b1n6x_r vdd 0 0 vdd vdd out_b1n6x_r usc_a22oi_1_x
Cl_b1n6x_r out_b1n6x_r 0 8.88161e-14
Vin_b1n6x_f in_b1n6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xb1n6x_f 0 0 in_b1n6x_f vdd 0 0 vdd vdd out_b1n6x_f usc_a22oi_1_x
Cl_b1n6x_f out_b1n6x_f 0 8.88161e-14

* b2n0p: B2->Y negative_unate, when !A1&!A2&B1, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_b2n0p_r in_b2n0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xb2n0p_r 0 0 vdd in_b2n0p_r 0 0 vdd vdd out_b2n0p_r usc_a22oi_1
Cl_b2n0p_r out_b2n0p_r 0 5e-16
Vin_b2n0p_f in_b2n0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xb2n0p_f 0 0 vdd in_b2n0p_f 0 0 vdd vdd out_b2n0p_f usc_a22oi_1
Cl_b2n0p_f out_b2n0p_f 0 5e-16

* b2n0x: B2->Y negative_unate, when !A1&!A2&B1, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_b2n0x_r in_b2n0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xb2n0x_r 0 0 vdd in_b2n0x_r 0 0 vdd vdd out_b2n0x_r usc_a22oi_1_x
Cl_b2n0x_r out_b2n0x_r 0 5e-16
Vin_b2n0x_f in_b2n0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xb2n0x_f 0 0 vdd in_b2n0x_f 0 0 vdd vdd out_b2n0x_f usc_a22oi_1_x
Cl_b2n0x_f out_b2n0x_f 0 5e-16

* b2n2p: B2->Y negative_unate, when !A1&!A2&B1, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_b2n2p_r in_b2n2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xb2n2p_r 0 0 vdd in_b2n2p_r 0 0 vdd vdd out_b2n2p_r usc_a22oi_1
Cl_b2n2p_r out_b2n2p_r 0 2.81067e-15
Vin_b2n2p_f in_b2n2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xb2n2p_f 0 0 vdd in_b2n2p_f 0 0 vdd vdd out_b2n2p_f usc_a22oi_1
Cl_b2n2p_f out_b2n2p_f 0 2.81067e-15

* b2n2x: B2->Y negative_unate, when !A1&!A2&B1, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00281067 pF
Vin_b2n2x_r in_b2n2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xb2n2x_r 0 0 vdd in_b2n2x_r 0 0 vdd vdd out_b2n2x_r usc_a22oi_1_x
Cl_b2n2x_r out_b2n2x_r 0 2.81067e-15
Vin_b2n2x_f in_b2n2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xb2n2x_f 0 0 vdd in_b2n2x_f 0 0 vdd vdd out_b2n2x_f usc_a22oi_1_x
Cl_b2n2x_f out_b2n2x_f 0 2.81067e-15

* b2n3p: B2->Y negative_unate, when !A1&!A2&B1, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_b2n3p_r in_b2n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xb2n3p_r 0 0 vdd in_b2n3p_r 0 0 vdd vdd out_b2n3p_r usc_a22oi_1
Cl_b2n3p_r out_b2n3p_r 0 6.66394e-15
Vin_b2n3p_f in_b2n3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xb2n3p_f 0 0 vdd in_b2n3p_f 0 0 vdd vdd out_b2n3p_f usc_a22oi_1
Cl_b2n3p_f out_b2n3p_f 0 6.66394e-15

* b2n3x: B2->Y negative_unate, when !A1&!A2&B1, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00666394 pF
Vin_b2n3x_r in_b2n3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xb2n3x_r 0 0 vdd in_b2n3x_r 0 0 vdd vdd out_b2n3x_r usc_a22oi_1_x
Cl_b2n3x_r out_b2n3x_r 0 6.66394e-15
Vin_b2n3x_f in_b2n3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xb2n3x_f 0 0 vdd in_b2n3x_f 0 0 vdd vdd out_b2n3x_f usc_a22oi_1_x
Cl_b2n3x_f out_b2n3x_f 0 6.66394e-15

* b2n6p: B2->Y negative_unate, when !A1&!A2&B1, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_b2n6p_r in_b2n6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xb2n6p_r 0 0 vdd in_b2n6p_r 0 0 vdd vdd out_b2n6p_r usc_a22oi_1
Cl_b2n6p_r out_b2n6p_r 0 8.88161e-14
Vin_b2n6p_f in_b2n6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xb2n6p_f 0 0 vdd in_b2n6p_f 0 0 vdd vdd out_b2n6p_f usc_a22oi_1
Cl_b2n6p_f out_b2n6p_f 0 8.88161e-14

* b2n6x: B2->Y negative_unate, when !A1&!A2&B1, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0888161 pF
Vin_b2n6x_r in_b2n6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xb2n6x_r 0 0 vdd in_b2n6x_r 0 0 vdd vdd out_b2n6x_r usc_a22oi_1_x
Cl_b2n6x_r out_b2n6x_r 0 8.88161e-14
Vin_b2n6x_f in_b2n6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xb2n6x_f 0 0 vdd in_b2n6x_f 0 0 vdd vdd out_b2n6x_f usc_a22oi_1_x
Cl_b2n6x_f out_b2n6x_f 0 8.88161e-14

* a1n0p
.meas tran d_a1n0p_r trig v(in_a1n0p_r) val=0.9 rise=1 targ v(out_a1n0p_r) val=0.9 fall=1
.meas tran t_a1n0p_r trig v(out_a1n0p_r) val=1.44 fall=1 targ v(out_a1n0p_r) val=0.36 fall=1
.meas tran d_a1n0p_f trig v(in_a1n0p_f) val=0.9 fall=1 targ v(out_a1n0p_f) val=0.9 rise=1
.meas tran t_a1n0p_f trig v(out_a1n0p_f) val=0.36 rise=1 targ v(out_a1n0p_f) val=1.44 rise=1
* a1n0x
.meas tran d_a1n0x_r trig v(in_a1n0x_r) val=0.9 rise=1 targ v(out_a1n0x_r) val=0.9 fall=1
.meas tran t_a1n0x_r trig v(out_a1n0x_r) val=1.44 fall=1 targ v(out_a1n0x_r) val=0.36 fall=1
.meas tran d_a1n0x_f trig v(in_a1n0x_f) val=0.9 fall=1 targ v(out_a1n0x_f) val=0.9 rise=1
.meas tran t_a1n0x_f trig v(out_a1n0x_f) val=0.36 rise=1 targ v(out_a1n0x_f) val=1.44 rise=1
* a1n2p
.meas tran d_a1n2p_r trig v(in_a1n2p_r) val=0.9 rise=1 targ v(out_a1n2p_r) val=0.9 fall=1
.meas tran t_a1n2p_r trig v(out_a1n2p_r) val=1.44 fall=1 targ v(out_a1n2p_r) val=0.36 fall=1
.meas tran q_a1n2p_r integ i(Vin_a1n2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_a1n2p_f trig v(in_a1n2p_f) val=0.9 fall=1 targ v(out_a1n2p_f) val=0.9 rise=1
.meas tran t_a1n2p_f trig v(out_a1n2p_f) val=0.36 rise=1 targ v(out_a1n2p_f) val=1.44 rise=1
.meas tran q_a1n2p_f integ i(Vin_a1n2p_f) from=1.177109667e-10 to=1.708438667e-10
* a1n2x
.meas tran d_a1n2x_r trig v(in_a1n2x_r) val=0.9 rise=1 targ v(out_a1n2x_r) val=0.9 fall=1
.meas tran t_a1n2x_r trig v(out_a1n2x_r) val=1.44 fall=1 targ v(out_a1n2x_r) val=0.36 fall=1
.meas tran q_a1n2x_r integ i(Vin_a1n2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_a1n2x_f trig v(in_a1n2x_f) val=0.9 fall=1 targ v(out_a1n2x_f) val=0.9 rise=1
.meas tran t_a1n2x_f trig v(out_a1n2x_f) val=0.36 rise=1 targ v(out_a1n2x_f) val=1.44 rise=1
.meas tran q_a1n2x_f integ i(Vin_a1n2x_f) from=1.177109667e-10 to=1.708438667e-10
* a1n3p
.meas tran d_a1n3p_r trig v(in_a1n3p_r) val=0.9 rise=1 targ v(out_a1n3p_r) val=0.9 fall=1
.meas tran t_a1n3p_r trig v(out_a1n3p_r) val=1.44 fall=1 targ v(out_a1n3p_r) val=0.36 fall=1
.meas tran d_a1n3p_f trig v(in_a1n3p_f) val=0.9 fall=1 targ v(out_a1n3p_f) val=0.9 rise=1
.meas tran t_a1n3p_f trig v(out_a1n3p_f) val=0.36 rise=1 targ v(out_a1n3p_f) val=1.44 rise=1
* a1n3x
.meas tran d_a1n3x_r trig v(in_a1n3x_r) val=0.9 rise=1 targ v(out_a1n3x_r) val=0.9 fall=1
.meas tran t_a1n3x_r trig v(out_a1n3x_r) val=1.44 fall=1 targ v(out_a1n3x_r) val=0.36 fall=1
.meas tran d_a1n3x_f trig v(in_a1n3x_f) val=0.9 fall=1 targ v(out_a1n3x_f) val=0.9 rise=1
.meas tran t_a1n3x_f trig v(out_a1n3x_f) val=0.36 rise=1 targ v(out_a1n3x_f) val=1.44 rise=1
* a1n6p
.meas tran d_a1n6p_r trig v(in_a1n6p_r) val=0.9 rise=1 targ v(out_a1n6p_r) val=0.9 fall=1
.meas tran t_a1n6p_r trig v(out_a1n6p_r) val=1.44 fall=1 targ v(out_a1n6p_r) val=0.36 fall=1
.meas tran d_a1n6p_f trig v(in_a1n6p_f) val=0.9 fall=1 targ v(out_a1n6p_f) val=0.9 rise=1
.meas tran t_a1n6p_f trig v(out_a1n6p_f) val=0.36 rise=1 targ v(out_a1n6p_f) val=1.44 rise=1
* a1n6x
.meas tran d_a1n6x_r trig v(in_a1n6x_r) val=0.9 rise=1 targ v(out_a1n6x_r) val=0.9 fall=1
.meas tran t_a1n6x_r trig v(out_a1n6x_r) val=1.44 fall=1 targ v(out_a1n6x_r) val=0.36 fall=1
.meas tran d_a1n6x_f trig v(in_a1n6x_f) val=0.9 fall=1 targ v(out_a1n6x_f) val=0.9 rise=1
.meas tran t_a1n6x_f trig v(out_a1n6x_f) val=0.36 rise=1 targ v(out_a1n6x_f) val=1.44 rise=1
* a2n0p
.meas tran d_a2n0p_r trig v(in_a2n0p_r) val=0.9 rise=1 targ v(out_a2n0p_r) val=0.9 fall=1
.meas tran t_a2n0p_r trig v(out_a2n0p_r) val=1.44 fall=1 targ v(out_a2n0p_r) val=0.36 fall=1
.meas tran d_a2n0p_f trig v(in_a2n0p_f) val=0.9 fall=1 targ v(out_a2n0p_f) val=0.9 rise=1
.meas tran t_a2n0p_f trig v(out_a2n0p_f) val=0.36 rise=1 targ v(out_a2n0p_f) val=1.44 rise=1
* a2n0x
.meas tran d_a2n0x_r trig v(in_a2n0x_r) val=0.9 rise=1 targ v(out_a2n0x_r) val=0.9 fall=1
.meas tran t_a2n0x_r trig v(out_a2n0x_r) val=1.44 fall=1 targ v(out_a2n0x_r) val=0.36 fall=1
.meas tran d_a2n0x_f trig v(in_a2n0x_f) val=0.9 fall=1 targ v(out_a2n0x_f) val=0.9 rise=1
.meas tran t_a2n0x_f trig v(out_a2n0x_f) val=0.36 rise=1 targ v(out_a2n0x_f) val=1.44 rise=1
* a2n2p
.meas tran d_a2n2p_r trig v(in_a2n2p_r) val=0.9 rise=1 targ v(out_a2n2p_r) val=0.9 fall=1
.meas tran t_a2n2p_r trig v(out_a2n2p_r) val=1.44 fall=1 targ v(out_a2n2p_r) val=0.36 fall=1
.meas tran q_a2n2p_r integ i(Vin_a2n2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_a2n2p_f trig v(in_a2n2p_f) val=0.9 fall=1 targ v(out_a2n2p_f) val=0.9 rise=1
.meas tran t_a2n2p_f trig v(out_a2n2p_f) val=0.36 rise=1 targ v(out_a2n2p_f) val=1.44 rise=1
.meas tran q_a2n2p_f integ i(Vin_a2n2p_f) from=1.177109667e-10 to=1.708438667e-10
* a2n2x
.meas tran d_a2n2x_r trig v(in_a2n2x_r) val=0.9 rise=1 targ v(out_a2n2x_r) val=0.9 fall=1
.meas tran t_a2n2x_r trig v(out_a2n2x_r) val=1.44 fall=1 targ v(out_a2n2x_r) val=0.36 fall=1
.meas tran q_a2n2x_r integ i(Vin_a2n2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_a2n2x_f trig v(in_a2n2x_f) val=0.9 fall=1 targ v(out_a2n2x_f) val=0.9 rise=1
.meas tran t_a2n2x_f trig v(out_a2n2x_f) val=0.36 rise=1 targ v(out_a2n2x_f) val=1.44 rise=1
.meas tran q_a2n2x_f integ i(Vin_a2n2x_f) from=1.177109667e-10 to=1.708438667e-10
* a2n3p
.meas tran d_a2n3p_r trig v(in_a2n3p_r) val=0.9 rise=1 targ v(out_a2n3p_r) val=0.9 fall=1
.meas tran t_a2n3p_r trig v(out_a2n3p_r) val=1.44 fall=1 targ v(out_a2n3p_r) val=0.36 fall=1
.meas tran d_a2n3p_f trig v(in_a2n3p_f) val=0.9 fall=1 targ v(out_a2n3p_f) val=0.9 rise=1
.meas tran t_a2n3p_f trig v(out_a2n3p_f) val=0.36 rise=1 targ v(out_a2n3p_f) val=1.44 rise=1
* a2n3x
.meas tran d_a2n3x_r trig v(in_a2n3x_r) val=0.9 rise=1 targ v(out_a2n3x_r) val=0.9 fall=1
.meas tran t_a2n3x_r trig v(out_a2n3x_r) val=1.44 fall=1 targ v(out_a2n3x_r) val=0.36 fall=1
.meas tran d_a2n3x_f trig v(in_a2n3x_f) val=0.9 fall=1 targ v(out_a2n3x_f) val=0.9 rise=1
.meas tran t_a2n3x_f trig v(out_a2n3x_f) val=0.36 rise=1 targ v(out_a2n3x_f) val=1.44 rise=1
* a2n6p
.meas tran d_a2n6p_r trig v(in_a2n6p_r) val=0.9 rise=1 targ v(out_a2n6p_r) val=0.9 fall=1
.meas tran t_a2n6p_r trig v(out_a2n6p_r) val=1.44 fall=1 targ v(out_a2n6p_r) val=0.36 fall=1
.meas tran d_a2n6p_f trig v(in_a2n6p_f) val=0.9 fall=1 targ v(out_a2n6p_f) val=0.9 rise=1
.meas tran t_a2n6p_f trig v(out_a2n6p_f) val=0.36 rise=1 targ v(out_a2n6p_f) val=1.44 rise=1
* a2n6x
.meas tran d_a2n6x_r trig v(in_a2n6x_r) val=0.9 rise=1 targ v(out_a2n6x_r) val=0.9 fall=1
.meas tran t_a2n6x_r trig v(out_a2n6x_r) val=1.44 fall=1 targ v(out_a2n6x_r) val=0.36 fall=1
.meas tran d_a2n6x_f trig v(in_a2n6x_f) val=0.9 fall=1 targ v(out_a2n6x_f) val=0.9 rise=1
.meas tran t_a2n6x_f trig v(out_a2n6x_f) val=0.36 rise=1 targ v(out_a2n6x_f) val=1.44 rise=1
* b1n0p
.meas tran d_b1n0p_r trig v(in_b1n0p_r) val=0.9 rise=1 targ v(out_b1n0p_r) val=0.9 fall=1
.meas tran t_b1n0p_r trig v(out_b1n0p_r) val=1.44 fall=1 targ v(out_b1n0p_r) val=0.36 fall=1
.meas tran d_b1n0p_f trig v(in_b1n0p_f) val=0.9 fall=1 targ v(out_b1n0p_f) val=0.9 rise=1
.meas tran t_b1n0p_f trig v(out_b1n0p_f) val=0.36 rise=1 targ v(out_b1n0p_f) val=1.44 rise=1
* b1n0x
.meas tran d_b1n0x_r trig v(in_b1n0x_r) val=0.9 rise=1 targ v(out_b1n0x_r) val=0.9 fall=1
.meas tran t_b1n0x_r trig v(out_b1n0x_r) val=1.44 fall=1 targ v(out_b1n0x_r) val=0.36 fall=1
.meas tran d_b1n0x_f trig v(in_b1n0x_f) val=0.9 fall=1 targ v(out_b1n0x_f) val=0.9 rise=1
.meas tran t_b1n0x_f trig v(out_b1n0x_f) val=0.36 rise=1 targ v(out_b1n0x_f) val=1.44 rise=1
* b1n2p
.meas tran d_b1n2p_r trig v(in_b1n2p_r) val=0.9 rise=1 targ v(out_b1n2p_r) val=0.9 fall=1
.meas tran t_b1n2p_r trig v(out_b1n2p_r) val=1.44 fall=1 targ v(out_b1n2p_r) val=0.36 fall=1
.meas tran q_b1n2p_r integ i(Vin_b1n2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_b1n2p_f trig v(in_b1n2p_f) val=0.9 fall=1 targ v(out_b1n2p_f) val=0.9 rise=1
.meas tran t_b1n2p_f trig v(out_b1n2p_f) val=0.36 rise=1 targ v(out_b1n2p_f) val=1.44 rise=1
.meas tran q_b1n2p_f integ i(Vin_b1n2p_f) from=1.177109667e-10 to=1.708438667e-10
* b1n2x
.meas tran d_b1n2x_r trig v(in_b1n2x_r) val=0.9 rise=1 targ v(out_b1n2x_r) val=0.9 fall=1
.meas tran t_b1n2x_r trig v(out_b1n2x_r) val=1.44 fall=1 targ v(out_b1n2x_r) val=0.36 fall=1
.meas tran q_b1n2x_r integ i(Vin_b1n2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_b1n2x_f trig v(in_b1n2x_f) val=0.9 fall=1 targ v(out_b1n2x_f) val=0.9 rise=1
.meas tran t_b1n2x_f trig v(out_b1n2x_f) val=0.36 rise=1 targ v(out_b1n2x_f) val=1.44 rise=1
.meas tran q_b1n2x_f integ i(Vin_b1n2x_f) from=1.177109667e-10 to=1.708438667e-10
* b1n3p
.meas tran d_b1n3p_r trig v(in_b1n3p_r) val=0.9 rise=1 targ v(out_b1n3p_r) val=0.9 fall=1
.meas tran t_b1n3p_r trig v(out_b1n3p_r) val=1.44 fall=1 targ v(out_b1n3p_r) val=0.36 fall=1
.meas tran d_b1n3p_f trig v(in_b1n3p_f) val=0.9 fall=1 targ v(out_b1n3p_f) val=0.9 rise=1
.meas tran t_b1n3p_f trig v(out_b1n3p_f) val=0.36 rise=1 targ v(out_b1n3p_f) val=1.44 rise=1
* b1n3x
.meas tran d_b1n3x_r trig v(in_b1n3x_r) val=0.9 rise=1 targ v(out_b1n3x_r) val=0.9 fall=1
.meas tran t_b1n3x_r trig v(out_b1n3x_r) val=1.44 fall=1 targ v(out_b1n3x_r) val=0.36 fall=1
.meas tran d_b1n3x_f trig v(in_b1n3x_f) val=0.9 fall=1 targ v(out_b1n3x_f) val=0.9 rise=1
.meas tran t_b1n3x_f trig v(out_b1n3x_f) val=0.36 rise=1 targ v(out_b1n3x_f) val=1.44 rise=1
* b1n6p
.meas tran d_b1n6p_r trig v(in_b1n6p_r) val=0.9 rise=1 targ v(out_b1n6p_r) val=0.9 fall=1
.meas tran t_b1n6p_r trig v(out_b1n6p_r) val=1.44 fall=1 targ v(out_b1n6p_r) val=0.36 fall=1
.meas tran d_b1n6p_f trig v(in_b1n6p_f) val=0.9 fall=1 targ v(out_b1n6p_f) val=0.9 rise=1
.meas tran t_b1n6p_f trig v(out_b1n6p_f) val=0.36 rise=1 targ v(out_b1n6p_f) val=1.44 rise=1
* b1n6x
.meas tran d_b1n6x_r trig v(in_b1n6x_r) val=0.9 rise=1 targ v(out_b1n6x_r) val=0.9 fall=1
.meas tran t_b1n6x_r trig v(out_b1n6x_r) val=1.44 fall=1 targ v(out_b1n6x_r) val=0.36 fall=1
.meas tran d_b1n6x_f trig v(in_b1n6x_f) val=0.9 fall=1 targ v(out_b1n6x_f) val=0.9 rise=1
.meas tran t_b1n6x_f trig v(out_b1n6x_f) val=0.36 rise=1 targ v(out_b1n6x_f) val=1.44 rise=1
* b2n0p
.meas tran d_b2n0p_r trig v(in_b2n0p_r) val=0.9 rise=1 targ v(out_b2n0p_r) val=0.9 fall=1
.meas tran t_b2n0p_r trig v(out_b2n0p_r) val=1.44 fall=1 targ v(out_b2n0p_r) val=0.36 fall=1
.meas tran d_b2n0p_f trig v(in_b2n0p_f) val=0.9 fall=1 targ v(out_b2n0p_f) val=0.9 rise=1
.meas tran t_b2n0p_f trig v(out_b2n0p_f) val=0.36 rise=1 targ v(out_b2n0p_f) val=1.44 rise=1
* b2n0x
.meas tran d_b2n0x_r trig v(in_b2n0x_r) val=0.9 rise=1 targ v(out_b2n0x_r) val=0.9 fall=1
.meas tran t_b2n0x_r trig v(out_b2n0x_r) val=1.44 fall=1 targ v(out_b2n0x_r) val=0.36 fall=1
.meas tran d_b2n0x_f trig v(in_b2n0x_f) val=0.9 fall=1 targ v(out_b2n0x_f) val=0.9 rise=1
.meas tran t_b2n0x_f trig v(out_b2n0x_f) val=0.36 rise=1 targ v(out_b2n0x_f) val=1.44 rise=1
* b2n2p
.meas tran d_b2n2p_r trig v(in_b2n2p_r) val=0.9 rise=1 targ v(out_b2n2p_r) val=0.9 fall=1
.meas tran t_b2n2p_r trig v(out_b2n2p_r) val=1.44 fall=1 targ v(out_b2n2p_r) val=0.36 fall=1
.meas tran q_b2n2p_r integ i(Vin_b2n2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_b2n2p_f trig v(in_b2n2p_f) val=0.9 fall=1 targ v(out_b2n2p_f) val=0.9 rise=1
.meas tran t_b2n2p_f trig v(out_b2n2p_f) val=0.36 rise=1 targ v(out_b2n2p_f) val=1.44 rise=1
.meas tran q_b2n2p_f integ i(Vin_b2n2p_f) from=1.177109667e-10 to=1.708438667e-10
* b2n2x
.meas tran d_b2n2x_r trig v(in_b2n2x_r) val=0.9 rise=1 targ v(out_b2n2x_r) val=0.9 fall=1
.meas tran t_b2n2x_r trig v(out_b2n2x_r) val=1.44 fall=1 targ v(out_b2n2x_r) val=0.36 fall=1
.meas tran q_b2n2x_r integ i(Vin_b2n2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_b2n2x_f trig v(in_b2n2x_f) val=0.9 fall=1 targ v(out_b2n2x_f) val=0.9 rise=1
.meas tran t_b2n2x_f trig v(out_b2n2x_f) val=0.36 rise=1 targ v(out_b2n2x_f) val=1.44 rise=1
.meas tran q_b2n2x_f integ i(Vin_b2n2x_f) from=1.177109667e-10 to=1.708438667e-10
* b2n3p
.meas tran d_b2n3p_r trig v(in_b2n3p_r) val=0.9 rise=1 targ v(out_b2n3p_r) val=0.9 fall=1
.meas tran t_b2n3p_r trig v(out_b2n3p_r) val=1.44 fall=1 targ v(out_b2n3p_r) val=0.36 fall=1
.meas tran d_b2n3p_f trig v(in_b2n3p_f) val=0.9 fall=1 targ v(out_b2n3p_f) val=0.9 rise=1
.meas tran t_b2n3p_f trig v(out_b2n3p_f) val=0.36 rise=1 targ v(out_b2n3p_f) val=1.44 rise=1
* b2n3x
.meas tran d_b2n3x_r trig v(in_b2n3x_r) val=0.9 rise=1 targ v(out_b2n3x_r) val=0.9 fall=1
.meas tran t_b2n3x_r trig v(out_b2n3x_r) val=1.44 fall=1 targ v(out_b2n3x_r) val=0.36 fall=1
.meas tran d_b2n3x_f trig v(in_b2n3x_f) val=0.9 fall=1 targ v(out_b2n3x_f) val=0.9 rise=1
.meas tran t_b2n3x_f trig v(out_b2n3x_f) val=0.36 rise=1 targ v(out_b2n3x_f) val=1.44 rise=1
* b2n6p
.meas tran d_b2n6p_r trig v(in_b2n6p_r) val=0.9 rise=1 targ v(out_b2n6p_r) val=0.9 fall=1
.meas tran t_b2n6p_r trig v(out_b2n6p_r) val=1.44 fall=1 targ v(out_b2n6p_r) val=0.36 fall=1
.meas tran d_b2n6p_f trig v(in_b2n6p_f) val=0.9 fall=1 targ v(out_b2n6p_f) val=0.9 rise=1
.meas tran t_b2n6p_f trig v(out_b2n6p_f) val=0.36 rise=1 targ v(out_b2n6p_f) val=1.44 rise=1
* b2n6x
.meas tran d_b2n6x_r trig v(in_b2n6x_r) val=0.9 rise=1 targ v(out_b2n6x_r) val=0.9 fall=1
.meas tran t_b2n6x_r trig v(out_b2n6x_r) val=1.44 fall=1 targ v(out_b2n6x_r) val=0.36 fall=1
.meas tran d_b2n6x_f trig v(in_b2n6x_f) val=0.9 fall=1 targ v(out_b2n6x_f) val=0.9 rise=1
.meas tran t_b2n6x_f trig v(out_b2n6x_f) val=0.36 rise=1 targ v(out_b2n6x_f) val=1.44 rise=1

.control
set num_threads=1
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
