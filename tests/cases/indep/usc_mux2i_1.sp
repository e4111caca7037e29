* usc_mux2i_1 -- independent check deck, written by hand (tests/indep.test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, tt section), cell.sp (the
* plain netlist cells/sky130A/usc_mux2i_1.sp) and cell_x.sp (the netlist
* extracted from the twin's layout, its subcircuit renamed usc_mux2i_1_x), so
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
* Arcs: A0->Y negative_unate (when !A1&!S);
*   A1->Y negative_unate (when !A0&S);
*   S->Y negative_unate (when !A0&A1);
*   S->Y positive_unate (when A0&!A1)
* Why these: Y = !(S ? A1 : A0): A0 moves Y with S = 0, A1 with S = 1 (the other
*   data input at 0 here, its first state); S moves Y when A0 != A1:
*   negative_unate with A0 = 0, A1 = 1 (the state the pin capacitance is
*   measured on) and positive_unate with A0 = 1, A1 = 0 (both senses of
*   the non-unate input).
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
*                     index_2[2] 0.00257976 pF = 2.57976e-15 F
*                     index_2[3] 0.0058598 pF = 5.8598e-15 F
*                     index_2[6] 0.0686745 pF = 6.86745e-14 F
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
*| a0n0p  A0  Y  negative_unate  !A1&!S      A1=0,S=0       plain     0 0.01      0.0005     no
*| a0n0x  A0  Y  negative_unate  !A1&!S      A1=0,S=0       extracted 0 0.01      0.0005     no
*| a0n2p  A0  Y  negative_unate  !A1&!S      A1=0,S=0       plain     2 0.0531329 0.00257976 yes
*| a0n2x  A0  Y  negative_unate  !A1&!S      A1=0,S=0       extracted 2 0.0531329 0.00257976 yes
*| a0n3p  A0  Y  negative_unate  !A1&!S      A1=0,S=0       plain     3 0.122474  0.0058598  no
*| a0n3x  A0  Y  negative_unate  !A1&!S      A1=0,S=0       extracted 3 0.122474  0.0058598  no
*| a0n6p  A0  Y  negative_unate  !A1&!S      A1=0,S=0       plain     6 1.5       0.0686745  no
*| a0n6x  A0  Y  negative_unate  !A1&!S      A1=0,S=0       extracted 6 1.5       0.0686745  no
*| a1n0p  A1  Y  negative_unate  !A0&S       A0=0,S=1       plain     0 0.01      0.0005     no
*| a1n0x  A1  Y  negative_unate  !A0&S       A0=0,S=1       extracted 0 0.01      0.0005     no
*| a1n2p  A1  Y  negative_unate  !A0&S       A0=0,S=1       plain     2 0.0531329 0.00257976 yes
*| a1n2x  A1  Y  negative_unate  !A0&S       A0=0,S=1       extracted 2 0.0531329 0.00257976 yes
*| a1n3p  A1  Y  negative_unate  !A0&S       A0=0,S=1       plain     3 0.122474  0.0058598  no
*| a1n3x  A1  Y  negative_unate  !A0&S       A0=0,S=1       extracted 3 0.122474  0.0058598  no
*| a1n6p  A1  Y  negative_unate  !A0&S       A0=0,S=1       plain     6 1.5       0.0686745  no
*| a1n6x  A1  Y  negative_unate  !A0&S       A0=0,S=1       extracted 6 1.5       0.0686745  no
*| sn0p   S   Y  negative_unate  !A0&A1      A0=0,A1=1      plain     0 0.01      0.0005     no
*| sn0x   S   Y  negative_unate  !A0&A1      A0=0,A1=1      extracted 0 0.01      0.0005     no
*| sn2p   S   Y  negative_unate  !A0&A1      A0=0,A1=1      plain     2 0.0531329 0.00257976 yes
*| sn2x   S   Y  negative_unate  !A0&A1      A0=0,A1=1      extracted 2 0.0531329 0.00257976 yes
*| sn3p   S   Y  negative_unate  !A0&A1      A0=0,A1=1      plain     3 0.122474  0.0058598  no
*| sn3x   S   Y  negative_unate  !A0&A1      A0=0,A1=1      extracted 3 0.122474  0.0058598  no
*| sn6p   S   Y  negative_unate  !A0&A1      A0=0,A1=1      plain     6 1.5       0.0686745  no
*| sn6x   S   Y  negative_unate  !A0&A1      A0=0,A1=1      extracted 6 1.5       0.0686745  no
*| sp0p   S   Y  positive_unate  A0&!A1      A0=1,A1=0      plain     0 0.01      0.0005     no
*| sp0x   S   Y  positive_unate  A0&!A1      A0=1,A1=0      extracted 0 0.01      0.0005     no
*| sp3p   S   Y  positive_unate  A0&!A1      A0=1,A1=0      plain     3 0.122474  0.0058598  no
*| sp3x   S   Y  positive_unate  A0&!A1      A0=1,A1=0      extracted 3 0.122474  0.0058598  no
*| sp6p   S   Y  positive_unate  A0&!A1      A0=1,A1=0      plain     6 1.5       0.0686745  no
*| sp6x   S   Y  positive_unate  A0&!A1      A0=1,A1=0      extracted 6 1.5       0.0686745  no

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25
Vvdd vdd 0 1.8

* a0n0p: A0->Y negative_unate, when !A1&!S, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a0n0p_r in_a0n0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa0n0p_r in_a0n0p_r 0 0 0 0 vdd vdd out_a0n0p_r usc_mux2i_1
Cl_a0n0p_r out_a0n0p_r 0 5e-16
Vin_a0n0p_f in_a0n0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa0n0p_f in_a0n0p_f 0 0 0 0 vdd vdd out_a0n0p_f usc_mux2i_1
Cl_a0n0p_f out_a0n0p_f 0 5e-16

* a0n0x: A0->Y negative_unate, when !A1&!S, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a0n0x_r in_a0n0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa0n0x_r in_a0n0x_r 0 0 0 0 vdd vdd out_a0n0x_r usc_mux2i_1_x
Cl_a0n0x_r out_a0n0x_r 0 5e-16
Vin_a0n0x_f in_a0n0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa0n0x_f in_a0n0x_f 0 0 0 0 vdd vdd out_a0n0x_f usc_mux2i_1_x
Cl_a0n0x_f out_a0n0x_f 0 5e-16

* a0n2p: A0->Y negative_unate, when !A1&!S, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00257976 pF
Vin_a0n2p_r in_a0n2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa0n2p_r in_a0n2p_r 0 0 0 0 vdd vdd out_a0n2p_r usc_mux2i_1
Cl_a0n2p_r out_a0n2p_r 0 2.57976e-15
Vin_a0n2p_f in_a0n2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa0n2p_f in_a0n2p_f 0 0 0 0 vdd vdd out_a0n2p_f usc_mux2i_1
Cl_a0n2p_f out_a0n2p_f 0 2.57976e-15

* a0n2x: A0->Y negative_unate, when !A1&!S, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00257976 pF
Vin_a0n2x_r in_a0n2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa0n2x_r in_a0n2x_r 0 0 0 0 vdd vdd out_a0n2x_r usc_mux2i_1_x
Cl_a0n2x_r out_a0n2x_r 0 2.57976e-15
Vin_a0n2x_f in_a0n2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa0n2x_f in_a0n2x_f 0 0 0 0 vdd vdd out_a0n2x_f usc_mux2i_1_x
Cl_a0n2x_f out_a0n2x_f 0 2.57976e-15

* a0n3p: A0->Y negative_unate, when !A1&!S, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_a0n3p_r in_a0n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa0n3p_r in_a0n3p_r 0 0 0 0 vdd vdd out_a0n3p_r usc_mux2i_1
Cl_a0n3p_r out_a0n3p_r 0 5.8598e-15
Vin_a0n3p_f in_a0n3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa0n3p_f in_a0n3p_f 0 0 0 0 vdd vdd out_a0n3p_f usc_mux2i_1
Cl_a0n3p_f out_a0n3p_f 0 5.8598e-15

* a0n3x: A0->Y negative_unate, when !A1&!S, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_a0n3x_r in_a0n3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa0n3x_r in_a0n3x_r 0 0 0 0 vdd vdd out_a0n3x_r usc_mux2i_1_x
Cl_a0n3x_r out_a0n3x_r 0 5.8598e-15
Vin_a0n3x_f in_a0n3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa0n3x_f in_a0n3x_f 0 0 0 0 vdd vdd out_a0n3x_f usc_mux2i_1_x
Cl_a0n3x_f out_a0n3x_f 0 5.8598e-15

* a0n6p: A0->Y negative_unate, when !A1&!S, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_a0n6p_r in_a0n6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa0n6p_r in_a0n6p_r 0 0 0 0 vdd vdd out_a0n6p_r usc_mux2i_1
Cl_a0n6p_r out_a0n6p_r 0 6.86745e-14
Vin_a0n6p_f in_a0n6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa0n6p_f in_a0n6p_f 0 0 0 0 vdd vdd out_a0n6p_f usc_mux2i_1
Cl_a0n6p_f out_a0n6p_f 0 6.86745e-14

* a0n6x: A0->Y negative_unate, when !A1&!S, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_a0n6x_r in_a0n6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa0n6x_r in_a0n6x_r 0 0 0 0 vdd vdd out_a0n6x_r usc_mux2i_1_x
Cl_a0n6x_r out_a0n6x_r 0 6.86745e-14
Vin_a0n6x_f in_a0n6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa0n6x_f in_a0n6x_f 0 0 0 0 vdd vdd out_a0n6x_f usc_mux2i_1_x
Cl_a0n6x_f out_a0n6x_f 0 6.86745e-14

* a1n0p: A1->Y negative_unate, when !A0&S, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a1n0p_r in_a1n0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa1n0p_r 0 in_a1n0p_r vdd 0 0 vdd vdd out_a1n0p_r usc_mux2i_1
Cl_a1n0p_r out_a1n0p_r 0 5e-16
Vin_a1n0p_f in_a1n0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa1n0p_f 0 in_a1n0p_f vdd 0 0 vdd vdd out_a1n0p_f usc_mux2i_1
Cl_a1n0p_f out_a1n0p_f 0 5e-16

* a1n0x: A1->Y negative_unate, when !A0&S, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_a1n0x_r in_a1n0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xa1n0x_r 0 in_a1n0x_r vdd 0 0 vdd vdd out_a1n0x_r usc_mux2i_1_x
Cl_a1n0x_r out_a1n0x_r 0 5e-16
Vin_a1n0x_f in_a1n0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xa1n0x_f 0 in_a1n0x_f vdd 0 0 vdd vdd out_a1n0x_f usc_mux2i_1_x
Cl_a1n0x_f out_a1n0x_f 0 5e-16

* a1n2p: A1->Y negative_unate, when !A0&S, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00257976 pF
Vin_a1n2p_r in_a1n2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa1n2p_r 0 in_a1n2p_r vdd 0 0 vdd vdd out_a1n2p_r usc_mux2i_1
Cl_a1n2p_r out_a1n2p_r 0 2.57976e-15
Vin_a1n2p_f in_a1n2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa1n2p_f 0 in_a1n2p_f vdd 0 0 vdd vdd out_a1n2p_f usc_mux2i_1
Cl_a1n2p_f out_a1n2p_f 0 2.57976e-15

* a1n2x: A1->Y negative_unate, when !A0&S, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00257976 pF
Vin_a1n2x_r in_a1n2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xa1n2x_r 0 in_a1n2x_r vdd 0 0 vdd vdd out_a1n2x_r usc_mux2i_1_x
Cl_a1n2x_r out_a1n2x_r 0 2.57976e-15
Vin_a1n2x_f in_a1n2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xa1n2x_f 0 in_a1n2x_f vdd 0 0 vdd vdd out_a1n2x_f usc_mux2i_1_x
Cl_a1n2x_f out_a1n2x_f 0 2.57976e-15

* a1n3p: A1->Y negative_unate, when !A0&S, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_a1n3p_r in_a1n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa1n3p_r 0 in_a1n3p_r vdd 0 0 vdd vdd out_a1n3p_r usc_mux2i_1
Cl_a1n3p_r out_a1n3p_r 0 5.8598e-15
Vin_a1n3p_f in_a1n3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa1n3p_f 0 in_a1n3p_f vdd 0 0 vdd vdd out_a1n3p_f usc_mux2i_1
Cl_a1n3p_f out_a1n3p_f 0 5.8598e-15

* a1n3x: A1->Y negative_unate, when !A0&S, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_a1n3x_r in_a1n3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xa1n3x_r 0 in_a1n3x_r vdd 0 0 vdd vdd out_a1n3x_r usc_mux2i_1_x
Cl_a1n3x_r out_a1n3x_r 0 5.8598e-15
Vin_a1n3x_f in_a1n3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xa1n3x_f 0 in_a1n3x_f vdd 0 0 vdd vdd out_a1n3x_f usc_mux2i_1_x
Cl_a1n3x_f out_a1n3x_f 0 5.8598e-15

* a1n6p: A1->Y negative_unate, when !A0&S, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_a1n6p_r in_a1n6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa1n6p_r 0 in_a1n6p_r vdd 0 0 vdd vdd out_a1n6p_r usc_mux2i_1
Cl_a1n6p_r out_a1n6p_r 0 6.86745e-14
Vin_a1n6p_f in_a1n6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa1n6p_f 0 in_a1n6p_f vdd 0 0 vdd vdd out_a1n6p_f usc_mux2i_1
Cl_a1n6p_f out_a1n6p_f 0 6.86745e-14

* a1n6x: A1->Y negative_unate, when !A0&S, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_a1n6x_r in_a1n6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xa1n6x_r 0 in_a1n6x_r vdd 0 0 vdd vdd out_a1n6x_r usc_mux2i_1_x
Cl_a1n6x_r out_a1n6x_r 0 6.86745e-14
Vin_a1n6x_f in_a1n6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xa1n6x_f 0 in_a1n6x_f vdd 0 0 vdd vdd out_a1n6x_f usc_mux2i_1_x
Cl_a1n6x_f out_a1n6x_f 0 6.86745e-14

* sn0p: S->Y negative_unate, when !A0&A1, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_sn0p_r in_sn0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xsn0p_r 0 vdd in_sn0p_r 0 0 vdd vdd out_sn0p_r usc_mux2i_1
Cl_sn0p_r out_sn0p_r 0 5e-16
Vin_sn0p_f in_sn0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xsn0p_f 0 vdd in_sn0p_f 0 0 vdd vdd out_sn0p_f usc_mux2i_1
Cl_sn0p_f out_sn0p_f 0 5e-16

* sn0x: S->Y negative_unate, when !A0&A1, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_sn0x_r in_sn0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xsn0x_r 0 vdd in_sn0x_r 0 0 vdd vdd out_sn0x_r usc_mux2i_1_x
Cl_sn0x_r out_sn0x_r 0 5e-16
Vin_sn0x_f in_sn0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xsn0x_f 0 vdd in_sn0x_f 0 0 vdd vdd out_sn0x_f usc_mux2i_1_x
Cl_sn0x_f out_sn0x_f 0 5e-16

* sn2p: S->Y negative_unate, when !A0&A1, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00257976 pF
Vin_sn2p_r in_sn2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xsn2p_r 0 vdd in_sn2p_r 0 0 vdd vdd out_sn2p_r usc_mux2i_1
Cl_sn2p_r out_sn2p_r 0 2.57976e-15
Vin_sn2p_f in_sn2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xsn2p_f 0 vdd in_sn2p_f 0 0 vdd vdd out_sn2p_f usc_mux2i_1
Cl_sn2p_f out_sn2p_f 0 2.57976e-15

* sn2x: S->Y negative_unate, when !A0&A1, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00257976 pF
Vin_sn2x_r in_sn2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xsn2x_r 0 vdd in_sn2x_r 0 0 vdd vdd out_sn2x_r usc_mux2i_1_x
Cl_sn2x_r out_sn2x_r 0 2.57976e-15
Vin_sn2x_f in_sn2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xsn2x_f 0 vdd in_sn2x_f 0 0 vdd vdd out_sn2x_f usc_mux2i_1_x
Cl_sn2x_f out_sn2x_f 0 2.57976e-15

* sn3p: S->Y negative_unate, when !A0&A1, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_sn3p_r in_sn3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xsn3p_r 0 vdd in_sn3p_r 0 0 vdd vdd out_sn3p_r usc_mux2i_1
Cl_sn3p_r out_sn3p_r 0 5.8598e-15
Vin_sn3p_f in_sn3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xsn3p_f 0 vdd in_sn3p_f 0 0 vdd vdd out_sn3p_f usc_mux2i_1
Cl_sn3p_f out_sn3p_f 0 5.8598e-15

* sn3x: S->Y negative_unate, when !A0&A1, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_sn3x_r in_sn3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xsn3x_r 0 vdd in_sn3x_r 0 0 vdd vdd out_sn3x_r usc_mux2i_1_x
Cl_sn3x_r out_sn3x_r 0 5.8598e-15
Vin_sn3x_f in_sn3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xsn3x_f 0 vdd in_sn3x_f 0 0 vdd vdd out_sn3x_f usc_mux2i_1_x
Cl_sn3x_f out_sn3x_f 0 5.8598e-15

* sn6p: S->Y negative_unate, when !A0&A1, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_sn6p_r in_sn6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xsn6p_r 0 vdd in_sn6p_r 0 0 vdd vdd out_sn6p_r usc_mux2i_1
Cl_sn6p_r out_sn6p_r 0 6.86745e-14
Vin_sn6p_f in_sn6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xsn6p_f 0 vdd in_sn6p_f 0 0 vdd vdd out_sn6p_f usc_mux2i_1
Cl_sn6p_f out_sn6p_f 0 6.86745e-14

* sn6x: S->Y negative_unate, when !A0&A1, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_sn6x_r in_sn6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xsn6x_r 0 vdd in_sn6x_r 0 0 vdd vdd out_sn6x_r usc_mux2i_1_x
Cl_sn6x_r out_sn6x_r 0 6.86745e-14
Vin_sn6x_f in_sn6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xsn6x_f 0 vdd in_sn6x_f 0 0 vdd vdd out_sn6x_f usc_mux2i_1_x
Cl_sn6x_f out_sn6x_f 0 6.86745e-14

* sp0p: S->Y positive_unate, when A0&!A1, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_sp0p_r in_sp0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xsp0p_r vdd 0 in_sp0p_r 0 0 vdd vdd out_sp0p_r usc_mux2i_1
Cl_sp0p_r out_sp0p_r 0 5e-16
Vin_sp0p_f in_sp0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xsp0p_f vdd 0 in_sp0p_f 0 0 vdd vdd out_sp0p_f usc_mux2i_1
Cl_sp0p_f out_sp0p_f 0 5e-16

* sp0x: S->Y positive_unate, when A0&!A1, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_sp0x_r in_sp0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xsp0x_r vdd 0 in_sp0x_r 0 0 vdd vdd out_sp0x_r usc_mux2i_1_x
Cl_sp0x_r out_sp0x_r 0 5e-16
Vin_sp0x_f in_sp0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xsp0x_f vdd 0 in_sp0x_f 0 0 vdd vdd out_sp0x_f usc_mux2i_1_x
Cl_sp0x_f out_sp0x_f 0 5e-16

* sp3p: S->Y positive_unate, when A0&!A1, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_sp3p_r in_sp3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xsp3p_r vdd 0 in_sp3p_r 0 0 vdd vdd out_sp3p_r usc_mux2i_1
Cl_sp3p_r out_sp3p_r 0 5.8598e-15
Vin_sp3p_f in_sp3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xsp3p_f vdd 0 in_sp3p_f 0 0 vdd vdd out_sp3p_f usc_mux2i_1
Cl_sp3p_f out_sp3p_f 0 5.8598e-15

* sp3x: S->Y positive_unate, when A0&!A1, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.0058598 pF
Vin_sp3x_r in_sp3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xsp3x_r vdd 0 in_sp3x_r 0 0 vdd vdd out_sp3x_r usc_mux2i_1_x
Cl_sp3x_r out_sp3x_r 0 5.8598e-15
Vin_sp3x_f in_sp3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xsp3x_f vdd 0 in_sp3x_f 0 0 vdd vdd out_sp3x_f usc_mux2i_1_x
Cl_sp3x_f out_sp3x_f 0 5.8598e-15

* sp6p: S->Y positive_unate, when A0&!A1, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_sp6p_r in_sp6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xsp6p_r vdd 0 in_sp6p_r 0 0 vdd vdd out_sp6p_r usc_mux2i_1
Cl_sp6p_r out_sp6p_r 0 6.86745e-14
Vin_sp6p_f in_sp6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xsp6p_f vdd 0 in_sp6p_f 0 0 vdd vdd out_sp6p_f usc_mux2i_1
Cl_sp6p_f out_sp6p_f 0 6.86745e-14

* sp6x: S->Y positive_unate, when A0&!A1, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0686745 pF
Vin_sp6x_r in_sp6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xsp6x_r vdd 0 in_sp6x_r 0 0 vdd vdd out_sp6x_r usc_mux2i_1_x
Cl_sp6x_r out_sp6x_r 0 6.86745e-14
Vin_sp6x_f in_sp6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xsp6x_f vdd 0 in_sp6x_f 0 0 vdd vdd out_sp6x_f usc_mux2i_1_x
Cl_sp6x_f out_sp6x_f 0 6.86745e-14

* a0n0p
.meas tran d_a0n0p_r trig v(in_a0n0p_r) val=0.9 rise=1 targ v(out_a0n0p_r) val=0.9 fall=1
.meas tran t_a0n0p_r trig v(out_a0n0p_r) val=1.44 fall=1 targ v(out_a0n0p_r) val=0.36 fall=1
.meas tran d_a0n0p_f trig v(in_a0n0p_f) val=0.9 fall=1 targ v(out_a0n0p_f) val=0.9 rise=1
.meas tran t_a0n0p_f trig v(out_a0n0p_f) val=0.36 rise=1 targ v(out_a0n0p_f) val=1.44 rise=1
* a0n0x
.meas tran d_a0n0x_r trig v(in_a0n0x_r) val=0.9 rise=1 targ v(out_a0n0x_r) val=0.9 fall=1
.meas tran t_a0n0x_r trig v(out_a0n0x_r) val=1.44 fall=1 targ v(out_a0n0x_r) val=0.36 fall=1
.meas tran d_a0n0x_f trig v(in_a0n0x_f) val=0.9 fall=1 targ v(out_a0n0x_f) val=0.9 rise=1
.meas tran t_a0n0x_f trig v(out_a0n0x_f) val=0.36 rise=1 targ v(out_a0n0x_f) val=1.44 rise=1
* a0n2p
.meas tran d_a0n2p_r trig v(in_a0n2p_r) val=0.9 rise=1 targ v(out_a0n2p_r) val=0.9 fall=1
.meas tran t_a0n2p_r trig v(out_a0n2p_r) val=1.44 fall=1 targ v(out_a0n2p_r) val=0.36 fall=1
.meas tran q_a0n2p_r integ i(Vin_a0n2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_a0n2p_f trig v(in_a0n2p_f) val=0.9 fall=1 targ v(out_a0n2p_f) val=0.9 rise=1
.meas tran t_a0n2p_f trig v(out_a0n2p_f) val=0.36 rise=1 targ v(out_a0n2p_f) val=1.44 rise=1
.meas tran q_a0n2p_f integ i(Vin_a0n2p_f) from=1.177109667e-10 to=1.708438667e-10
* a0n2x
.meas tran d_a0n2x_r trig v(in_a0n2x_r) val=0.9 rise=1 targ v(out_a0n2x_r) val=0.9 fall=1
.meas tran t_a0n2x_r trig v(out_a0n2x_r) val=1.44 fall=1 targ v(out_a0n2x_r) val=0.36 fall=1
.meas tran q_a0n2x_r integ i(Vin_a0n2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_a0n2x_f trig v(in_a0n2x_f) val=0.9 fall=1 targ v(out_a0n2x_f) val=0.9 rise=1
.meas tran t_a0n2x_f trig v(out_a0n2x_f) val=0.36 rise=1 targ v(out_a0n2x_f) val=1.44 rise=1
.meas tran q_a0n2x_f integ i(Vin_a0n2x_f) from=1.177109667e-10 to=1.708438667e-10
* a0n3p
.meas tran d_a0n3p_r trig v(in_a0n3p_r) val=0.9 rise=1 targ v(out_a0n3p_r) val=0.9 fall=1
.meas tran t_a0n3p_r trig v(out_a0n3p_r) val=1.44 fall=1 targ v(out_a0n3p_r) val=0.36 fall=1
.meas tran d_a0n3p_f trig v(in_a0n3p_f) val=0.9 fall=1 targ v(out_a0n3p_f) val=0.9 rise=1
.meas tran t_a0n3p_f trig v(out_a0n3p_f) val=0.36 rise=1 targ v(out_a0n3p_f) val=1.44 rise=1
* a0n3x
.meas tran d_a0n3x_r trig v(in_a0n3x_r) val=0.9 rise=1 targ v(out_a0n3x_r) val=0.9 fall=1
.meas tran t_a0n3x_r trig v(out_a0n3x_r) val=1.44 fall=1 targ v(out_a0n3x_r) val=0.36 fall=1
.meas tran d_a0n3x_f trig v(in_a0n3x_f) val=0.9 fall=1 targ v(out_a0n3x_f) val=0.9 rise=1
.meas tran t_a0n3x_f trig v(out_a0n3x_f) val=0.36 rise=1 targ v(out_a0n3x_f) val=1.44 rise=1
* a0n6p
.meas tran d_a0n6p_r trig v(in_a0n6p_r) val=0.9 rise=1 targ v(out_a0n6p_r) val=0.9 fall=1
.meas tran t_a0n6p_r trig v(out_a0n6p_r) val=1.44 fall=1 targ v(out_a0n6p_r) val=0.36 fall=1
.meas tran d_a0n6p_f trig v(in_a0n6p_f) val=0.9 fall=1 targ v(out_a0n6p_f) val=0.9 rise=1
.meas tran t_a0n6p_f trig v(out_a0n6p_f) val=0.36 rise=1 targ v(out_a0n6p_f) val=1.44 rise=1
* a0n6x
.meas tran d_a0n6x_r trig v(in_a0n6x_r) val=0.9 rise=1 targ v(out_a0n6x_r) val=0.9 fall=1
.meas tran t_a0n6x_r trig v(out_a0n6x_r) val=1.44 fall=1 targ v(out_a0n6x_r) val=0.36 fall=1
.meas tran d_a0n6x_f trig v(in_a0n6x_f) val=0.9 fall=1 targ v(out_a0n6x_f) val=0.9 rise=1
.meas tran t_a0n6x_f trig v(out_a0n6x_f) val=0.36 rise=1 targ v(out_a0n6x_f) val=1.44 rise=1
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
* sn0p
.meas tran d_sn0p_r trig v(in_sn0p_r) val=0.9 rise=1 targ v(out_sn0p_r) val=0.9 fall=1
.meas tran t_sn0p_r trig v(out_sn0p_r) val=1.44 fall=1 targ v(out_sn0p_r) val=0.36 fall=1
.meas tran d_sn0p_f trig v(in_sn0p_f) val=0.9 fall=1 targ v(out_sn0p_f) val=0.9 rise=1
.meas tran t_sn0p_f trig v(out_sn0p_f) val=0.36 rise=1 targ v(out_sn0p_f) val=1.44 rise=1
* sn0x
.meas tran d_sn0x_r trig v(in_sn0x_r) val=0.9 rise=1 targ v(out_sn0x_r) val=0.9 fall=1
.meas tran t_sn0x_r trig v(out_sn0x_r) val=1.44 fall=1 targ v(out_sn0x_r) val=0.36 fall=1
.meas tran d_sn0x_f trig v(in_sn0x_f) val=0.9 fall=1 targ v(out_sn0x_f) val=0.9 rise=1
.meas tran t_sn0x_f trig v(out_sn0x_f) val=0.36 rise=1 targ v(out_sn0x_f) val=1.44 rise=1
* sn2p
.meas tran d_sn2p_r trig v(in_sn2p_r) val=0.9 rise=1 targ v(out_sn2p_r) val=0.9 fall=1
.meas tran t_sn2p_r trig v(out_sn2p_r) val=1.44 fall=1 targ v(out_sn2p_r) val=0.36 fall=1
.meas tran q_sn2p_r integ i(Vin_sn2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_sn2p_f trig v(in_sn2p_f) val=0.9 fall=1 targ v(out_sn2p_f) val=0.9 rise=1
.meas tran t_sn2p_f trig v(out_sn2p_f) val=0.36 rise=1 targ v(out_sn2p_f) val=1.44 rise=1
.meas tran q_sn2p_f integ i(Vin_sn2p_f) from=1.177109667e-10 to=1.708438667e-10
* sn2x
.meas tran d_sn2x_r trig v(in_sn2x_r) val=0.9 rise=1 targ v(out_sn2x_r) val=0.9 fall=1
.meas tran t_sn2x_r trig v(out_sn2x_r) val=1.44 fall=1 targ v(out_sn2x_r) val=0.36 fall=1
.meas tran q_sn2x_r integ i(Vin_sn2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_sn2x_f trig v(in_sn2x_f) val=0.9 fall=1 targ v(out_sn2x_f) val=0.9 rise=1
.meas tran t_sn2x_f trig v(out_sn2x_f) val=0.36 rise=1 targ v(out_sn2x_f) val=1.44 rise=1
.meas tran q_sn2x_f integ i(Vin_sn2x_f) from=1.177109667e-10 to=1.708438667e-10
* sn3p
.meas tran d_sn3p_r trig v(in_sn3p_r) val=0.9 rise=1 targ v(out_sn3p_r) val=0.9 fall=1
.meas tran t_sn3p_r trig v(out_sn3p_r) val=1.44 fall=1 targ v(out_sn3p_r) val=0.36 fall=1
.meas tran d_sn3p_f trig v(in_sn3p_f) val=0.9 fall=1 targ v(out_sn3p_f) val=0.9 rise=1
.meas tran t_sn3p_f trig v(out_sn3p_f) val=0.36 rise=1 targ v(out_sn3p_f) val=1.44 rise=1
* sn3x
.meas tran d_sn3x_r trig v(in_sn3x_r) val=0.9 rise=1 targ v(out_sn3x_r) val=0.9 fall=1
.meas tran t_sn3x_r trig v(out_sn3x_r) val=1.44 fall=1 targ v(out_sn3x_r) val=0.36 fall=1
.meas tran d_sn3x_f trig v(in_sn3x_f) val=0.9 fall=1 targ v(out_sn3x_f) val=0.9 rise=1
.meas tran t_sn3x_f trig v(out_sn3x_f) val=0.36 rise=1 targ v(out_sn3x_f) val=1.44 rise=1
* sn6p
.meas tran d_sn6p_r trig v(in_sn6p_r) val=0.9 rise=1 targ v(out_sn6p_r) val=0.9 fall=1
.meas tran t_sn6p_r trig v(out_sn6p_r) val=1.44 fall=1 targ v(out_sn6p_r) val=0.36 fall=1
.meas tran d_sn6p_f trig v(in_sn6p_f) val=0.9 fall=1 targ v(out_sn6p_f) val=0.9 rise=1
.meas tran t_sn6p_f trig v(out_sn6p_f) val=0.36 rise=1 targ v(out_sn6p_f) val=1.44 rise=1
* sn6x
.meas tran d_sn6x_r trig v(in_sn6x_r) val=0.9 rise=1 targ v(out_sn6x_r) val=0.9 fall=1
.meas tran t_sn6x_r trig v(out_sn6x_r) val=1.44 fall=1 targ v(out_sn6x_r) val=0.36 fall=1
.meas tran d_sn6x_f trig v(in_sn6x_f) val=0.9 fall=1 targ v(out_sn6x_f) val=0.9 rise=1
.meas tran t_sn6x_f trig v(out_sn6x_f) val=0.36 rise=1 targ v(out_sn6x_f) val=1.44 rise=1
* sp0p
.meas tran d_sp0p_r trig v(in_sp0p_r) val=0.9 rise=1 targ v(out_sp0p_r) val=0.9 rise=1
.meas tran t_sp0p_r trig v(out_sp0p_r) val=0.36 rise=1 targ v(out_sp0p_r) val=1.44 rise=1
.meas tran d_sp0p_f trig v(in_sp0p_f) val=0.9 fall=1 targ v(out_sp0p_f) val=0.9 fall=1
.meas tran t_sp0p_f trig v(out_sp0p_f) val=1.44 fall=1 targ v(out_sp0p_f) val=0.36 fall=1
* sp0x
.meas tran d_sp0x_r trig v(in_sp0x_r) val=0.9 rise=1 targ v(out_sp0x_r) val=0.9 rise=1
.meas tran t_sp0x_r trig v(out_sp0x_r) val=0.36 rise=1 targ v(out_sp0x_r) val=1.44 rise=1
.meas tran d_sp0x_f trig v(in_sp0x_f) val=0.9 fall=1 targ v(out_sp0x_f) val=0.9 fall=1
.meas tran t_sp0x_f trig v(out_sp0x_f) val=1.44 fall=1 targ v(out_sp0x_f) val=0.36 fall=1
* sp3p
.meas tran d_sp3p_r trig v(in_sp3p_r) val=0.9 rise=1 targ v(out_sp3p_r) val=0.9 rise=1
.meas tran t_sp3p_r trig v(out_sp3p_r) val=0.36 rise=1 targ v(out_sp3p_r) val=1.44 rise=1
.meas tran d_sp3p_f trig v(in_sp3p_f) val=0.9 fall=1 targ v(out_sp3p_f) val=0.9 fall=1
.meas tran t_sp3p_f trig v(out_sp3p_f) val=1.44 fall=1 targ v(out_sp3p_f) val=0.36 fall=1
* sp3x
.meas tran d_sp3x_r trig v(in_sp3x_r) val=0.9 rise=1 targ v(out_sp3x_r) val=0.9 rise=1
.meas tran t_sp3x_r trig v(out_sp3x_r) val=0.36 rise=1 targ v(out_sp3x_r) val=1.44 rise=1
.meas tran d_sp3x_f trig v(in_sp3x_f) val=0.9 fall=1 targ v(out_sp3x_f) val=0.9 fall=1
.meas tran t_sp3x_f trig v(out_sp3x_f) val=1.44 fall=1 targ v(out_sp3x_f) val=0.36 fall=1
* sp6p
.meas tran d_sp6p_r trig v(in_sp6p_r) val=0.9 rise=1 targ v(out_sp6p_r) val=0.9 rise=1
.meas tran t_sp6p_r trig v(out_sp6p_r) val=0.36 rise=1 targ v(out_sp6p_r) val=1.44 rise=1
.meas tran d_sp6p_f trig v(in_sp6p_f) val=0.9 fall=1 targ v(out_sp6p_f) val=0.9 fall=1
.meas tran t_sp6p_f trig v(out_sp6p_f) val=1.44 fall=1 targ v(out_sp6p_f) val=0.36 fall=1
* sp6x
.meas tran d_sp6x_r trig v(in_sp6x_r) val=0.9 rise=1 targ v(out_sp6x_r) val=0.9 rise=1
.meas tran t_sp6x_r trig v(out_sp6x_r) val=0.36 rise=1 targ v(out_sp6x_r) val=1.44 rise=1
.meas tran d_sp6x_f trig v(in_sp6x_f) val=0.9 fall=1 targ v(out_sp6x_f) val=0.9 fall=1
.meas tran t_sp6x_f trig v(out_sp6x_f) val=1.44 fall=1 targ v(out_sp6x_f) val=0.36 fall=1

.control
set num_threads=1
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
