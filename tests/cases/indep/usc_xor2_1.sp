* usc_xor2_1 -- independent check deck, written by hand (tests/indep.test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, tt section), cell.sp (the
* plain netlist cells/sky130A/usc_xor2_1.sp) and cell_x.sp (the netlist
* extracted from the twin's layout, its subcircuit renamed usc_xor2_1_x), so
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
* Arcs: A->X positive_unate (when !B);
*   A->X negative_unate (when B);
*   B->X positive_unate (when !A);
*   B->X negative_unate (when A)
* Why these: X = A^B: each input is positive_unate with the other at 0 (the state
*   the pin capacitance is measured on) and negative_unate with it at 1;
*   both are measured.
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
*                     index_2[2] 0.00267906 pF = 2.67906e-15 F
*                     index_2[3] 0.00620138 pF = 6.20138e-15 F
*                     index_2[6] 0.0769143 pF = 7.69143e-14 F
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
*| ap0p   A   X  positive_unate  !B          B=0            plain     0 0.01      0.0005     no
*| ap0x   A   X  positive_unate  !B          B=0            extracted 0 0.01      0.0005     no
*| ap2p   A   X  positive_unate  !B          B=0            plain     2 0.0531329 0.00267906 yes
*| ap2x   A   X  positive_unate  !B          B=0            extracted 2 0.0531329 0.00267906 yes
*| ap3p   A   X  positive_unate  !B          B=0            plain     3 0.122474  0.00620138 no
*| ap3x   A   X  positive_unate  !B          B=0            extracted 3 0.122474  0.00620138 no
*| ap6p   A   X  positive_unate  !B          B=0            plain     6 1.5       0.0769143  no
*| ap6x   A   X  positive_unate  !B          B=0            extracted 6 1.5       0.0769143  no
*| an0p   A   X  negative_unate  B           B=1            plain     0 0.01      0.0005     no
*| an0x   A   X  negative_unate  B           B=1            extracted 0 0.01      0.0005     no
*| an3p   A   X  negative_unate  B           B=1            plain     3 0.122474  0.00620138 no
*| an3x   A   X  negative_unate  B           B=1            extracted 3 0.122474  0.00620138 no
*| an6p   A   X  negative_unate  B           B=1            plain     6 1.5       0.0769143  no
*| an6x   A   X  negative_unate  B           B=1            extracted 6 1.5       0.0769143  no
*| bp0p   B   X  positive_unate  !A          A=0            plain     0 0.01      0.0005     no
*| bp0x   B   X  positive_unate  !A          A=0            extracted 0 0.01      0.0005     no
*| bp2p   B   X  positive_unate  !A          A=0            plain     2 0.0531329 0.00267906 yes
*| bp2x   B   X  positive_unate  !A          A=0            extracted 2 0.0531329 0.00267906 yes
*| bp3p   B   X  positive_unate  !A          A=0            plain     3 0.122474  0.00620138 no
*| bp3x   B   X  positive_unate  !A          A=0            extracted 3 0.122474  0.00620138 no
*| bp6p   B   X  positive_unate  !A          A=0            plain     6 1.5       0.0769143  no
*| bp6x   B   X  positive_unate  !A          A=0            extracted 6 1.5       0.0769143  no
*| bn0p   B   X  negative_unate  A           A=1            plain     0 0.01      0.0005     no
*| bn0x   B   X  negative_unate  A           A=1            extracted 0 0.01      0.0005     no
*| bn3p   B   X  negative_unate  A           A=1            plain     3 0.122474  0.00620138 no
*| bn3x   B   X  negative_unate  A           A=1            extracted 3 0.122474  0.00620138 no
*| bn6p   B   X  negative_unate  A           A=1            plain     6 1.5       0.0769143  no
*| bn6x   B   X  negative_unate  A           A=1            extracted 6 1.5       0.0769143  no

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25
Vvdd vdd 0 1.8

* ap0p: A->X positive_unate, when !B, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_ap0p_r in_ap0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xap0p_r in_ap0p_r 0 0 0 vdd vdd out_ap0p_r usc_xor2_1
Cl_ap0p_r out_ap0p_r 0 5e-16
Vin_ap0p_f in_ap0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xap0p_f in_ap0p_f 0 0 0 vdd vdd out_ap0p_f usc_xor2_1
Cl_ap0p_f out_ap0p_f 0 5e-16

* ap0x: A->X positive_unate, when !B, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_ap0x_r in_ap0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xap0x_r in_ap0x_r 0 0 0 vdd vdd out_ap0x_r usc_xor2_1_x
Cl_ap0x_r out_ap0x_r 0 5e-16
Vin_ap0x_f in_ap0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xap0x_f in_ap0x_f 0 0 0 vdd vdd out_ap0x_f usc_xor2_1_x
Cl_ap0x_f out_ap0x_f 0 5e-16

* ap2p: A->X positive_unate, when !B, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00267906 pF
Vin_ap2p_r in_ap2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xap2p_r in_ap2p_r 0 0 0 vdd vdd out_ap2p_r usc_xor2_1
Cl_ap2p_r out_ap2p_r 0 2.67906e-15
Vin_ap2p_f in_ap2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xap2p_f in_ap2p_f 0 0 0 vdd vdd out_ap2p_f usc_xor2_1
Cl_ap2p_f out_ap2p_f 0 2.67906e-15

* ap2x: A->X positive_unate, when !B, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00267906 pF
Vin_ap2x_r in_ap2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xap2x_r in_ap2x_r 0 0 0 vdd vdd out_ap2x_r usc_xor2_1_x
Cl_ap2x_r out_ap2x_r 0 2.67906e-15
Vin_ap2x_f in_ap2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xap2x_f in_ap2x_f 0 0 0 vdd vdd out_ap2x_f usc_xor2_1_x
Cl_ap2x_f out_ap2x_f 0 2.67906e-15

* ap3p: A->X positive_unate, when !B, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_ap3p_r in_ap3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xap3p_r in_ap3p_r 0 0 0 vdd vdd out_ap3p_r usc_xor2_1
Cl_ap3p_r out_ap3p_r 0 6.20138e-15
Vin_ap3p_f in_ap3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xap3p_f in_ap3p_f 0 0 0 vdd vdd out_ap3p_f usc_xor2_1
Cl_ap3p_f out_ap3p_f 0 6.20138e-15

* ap3x: A->X positive_unate, when !B, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_ap3x_r in_ap3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xap3x_r in_ap3x_r 0 0 0 vdd vdd out_ap3x_r usc_xor2_1_x
Cl_ap3x_r out_ap3x_r 0 6.20138e-15
Vin_ap3x_f in_ap3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xap3x_f in_ap3x_f 0 0 0 vdd vdd out_ap3x_f usc_xor2_1_x
Cl_ap3x_f out_ap3x_f 0 6.20138e-15

* ap6p: A->X positive_unate, when !B, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_ap6p_r in_ap6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xap6p_r in_ap6p_r 0 0 0 vdd vdd out_ap6p_r usc_xor2_1
Cl_ap6p_r out_ap6p_r 0 7.69143e-14
Vin_ap6p_f in_ap6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xap6p_f in_ap6p_f 0 0 0 vdd vdd out_ap6p_f usc_xor2_1
Cl_ap6p_f out_ap6p_f 0 7.69143e-14

* ap6x: A->X positive_unate, when !B, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_ap6x_r in_ap6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xap6x_r in_ap6x_r 0 0 0 vdd vdd out_ap6x_r usc_xor2_1_x
Cl_ap6x_r out_ap6x_r 0 7.69143e-14
Vin_ap6x_f in_ap6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xap6x_f in_ap6x_f 0 0 0 vdd vdd out_ap6x_f usc_xor2_1_x
Cl_ap6x_f out_ap6x_f 0 7.69143e-14

* an0p: A->X negative_unate, when B, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_an0p_r in_an0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xan0p_r in_an0p_r vdd 0 0 vdd vdd out_an0p_r usc_xor2_1
Cl_an0p_r out_an0p_r 0 5e-16
Vin_an0p_f in_an0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xan0p_f in_an0p_f vdd 0 0 vdd vdd out_an0p_f usc_xor2_1
Cl_an0p_f out_an0p_f 0 5e-16

* an0x: A->X negative_unate, when B, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_an0x_r in_an0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xan0x_r in_an0x_r vdd 0 0 vdd vdd out_an0x_r usc_xor2_1_x
Cl_an0x_r out_an0x_r 0 5e-16
Vin_an0x_f in_an0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xan0x_f in_an0x_f vdd 0 0 vdd vdd out_an0x_f usc_xor2_1_x
Cl_an0x_f out_an0x_f 0 5e-16

* an3p: A->X negative_unate, when B, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_an3p_r in_an3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xan3p_r in_an3p_r vdd 0 0 vdd vdd out_an3p_r usc_xor2_1
Cl_an3p_r out_an3p_r 0 6.20138e-15
Vin_an3p_f in_an3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xan3p_f in_an3p_f vdd 0 0 vdd vdd out_an3p_f usc_xor2_1
Cl_an3p_f out_an3p_f 0 6.20138e-15

* an3x: A->X negative_unate, when B, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_an3x_r in_an3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xan3x_r in_an3x_r vdd 0 0 vdd vdd out_an3x_r usc_xor2_1_x
Cl_an3x_r out_an3x_r 0 6.20138e-15
Vin_an3x_f in_an3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xan3x_f in_an3x_f vdd 0 0 vdd vdd out_an3x_f usc_xor2_1_x
Cl_an3x_f out_an3x_f 0 6.20138e-15

* an6p: A->X negative_unate, when B, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_an6p_r in_an6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xan6p_r in_an6p_r vdd 0 0 vdd vdd out_an6p_r usc_xor2_1
Cl_an6p_r out_an6p_r 0 7.69143e-14
Vin_an6p_f in_an6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xan6p_f in_an6p_f vdd 0 0 vdd vdd out_an6p_f usc_xor2_1
Cl_an6p_f out_an6p_f 0 7.69143e-14

* an6x: A->X negative_unate, when B, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_an6x_r in_an6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xan6x_r in_an6x_r vdd 0 0 vdd vdd out_an6x_r usc_xor2_1_x
Cl_an6x_r out_an6x_r 0 7.69143e-14
Vin_an6x_f in_an6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xan6x_f in_an6x_f vdd 0 0 vdd vdd out_an6x_f usc_xor2_1_x
Cl_an6x_f out_an6x_f 0 7.69143e-14

* bp0p: B->X positive_unate, when !A, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_bp0p_r in_bp0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xbp0p_r 0 in_bp0p_r 0 0 vdd vdd out_bp0p_r usc_xor2_1
Cl_bp0p_r out_bp0p_r 0 5e-16
Vin_bp0p_f in_bp0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xbp0p_f 0 in_bp0p_f 0 0 vdd vdd out_bp0p_f usc_xor2_1
Cl_bp0p_f out_bp0p_f 0 5e-16

* bp0x: B->X positive_unate, when !A, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_bp0x_r in_bp0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xbp0x_r 0 in_bp0x_r 0 0 vdd vdd out_bp0x_r usc_xor2_1_x
Cl_bp0x_r out_bp0x_r 0 5e-16
Vin_bp0x_f in_bp0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xbp0x_f 0 in_bp0x_f 0 0 vdd vdd out_bp0x_f usc_xor2_1_x
Cl_bp0x_f out_bp0x_f 0 5e-16

* bp2p: B->X positive_unate, when !A, plain;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00267906 pF
Vin_bp2p_r in_bp2p_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xbp2p_r 0 in_bp2p_r 0 0 vdd vdd out_bp2p_r usc_xor2_1
Cl_bp2p_r out_bp2p_r 0 2.67906e-15
Vin_bp2p_f in_bp2p_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xbp2p_f 0 in_bp2p_f 0 0 vdd vdd out_bp2p_f usc_xor2_1
Cl_bp2p_f out_bp2p_f 0 2.67906e-15

* bp2x: B->X positive_unate, when !A, extracted;
* index_1[2] 0.0531329 ns (ramp 88.55483 ps), index_2[2] 0.00267906 pF
Vin_bp2x_r in_bp2x_r 0 PWL(0 0 1e-10 0 1.885548333e-10 1.8)
Xbp2x_r 0 in_bp2x_r 0 0 vdd vdd out_bp2x_r usc_xor2_1_x
Cl_bp2x_r out_bp2x_r 0 2.67906e-15
Vin_bp2x_f in_bp2x_f 0 PWL(0 1.8 1e-10 1.8 1.885548333e-10 0)
Xbp2x_f 0 in_bp2x_f 0 0 vdd vdd out_bp2x_f usc_xor2_1_x
Cl_bp2x_f out_bp2x_f 0 2.67906e-15

* bp3p: B->X positive_unate, when !A, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_bp3p_r in_bp3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xbp3p_r 0 in_bp3p_r 0 0 vdd vdd out_bp3p_r usc_xor2_1
Cl_bp3p_r out_bp3p_r 0 6.20138e-15
Vin_bp3p_f in_bp3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xbp3p_f 0 in_bp3p_f 0 0 vdd vdd out_bp3p_f usc_xor2_1
Cl_bp3p_f out_bp3p_f 0 6.20138e-15

* bp3x: B->X positive_unate, when !A, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_bp3x_r in_bp3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xbp3x_r 0 in_bp3x_r 0 0 vdd vdd out_bp3x_r usc_xor2_1_x
Cl_bp3x_r out_bp3x_r 0 6.20138e-15
Vin_bp3x_f in_bp3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xbp3x_f 0 in_bp3x_f 0 0 vdd vdd out_bp3x_f usc_xor2_1_x
Cl_bp3x_f out_bp3x_f 0 6.20138e-15

* bp6p: B->X positive_unate, when !A, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_bp6p_r in_bp6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xbp6p_r 0 in_bp6p_r 0 0 vdd vdd out_bp6p_r usc_xor2_1
Cl_bp6p_r out_bp6p_r 0 7.69143e-14
Vin_bp6p_f in_bp6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xbp6p_f 0 in_bp6p_f 0 0 vdd vdd out_bp6p_f usc_xor2_1
Cl_bp6p_f out_bp6p_f 0 7.69143e-14

* bp6x: B->X positive_unate, when !A, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_bp6x_r in_bp6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xbp6x_r 0 in_bp6x_r 0 0 vdd vdd out_bp6x_r usc_xor2_1_x
Cl_bp6x_r out_bp6x_r 0 7.69143e-14
Vin_bp6x_f in_bp6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xbp6x_f 0 in_bp6x_f 0 0 vdd vdd out_bp6x_f usc_xor2_1_x
Cl_bp6x_f out_bp6x_f 0 7.69143e-14

* bn0p: B->X negative_unate, when A, plain;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_bn0p_r in_bn0p_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xbn0p_r vdd in_bn0p_r 0 0 vdd vdd out_bn0p_r usc_xor2_1
Cl_bn0p_r out_bn0p_r 0 5e-16
Vin_bn0p_f in_bn0p_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xbn0p_f vdd in_bn0p_f 0 0 vdd vdd out_bn0p_f usc_xor2_1
Cl_bn0p_f out_bn0p_f 0 5e-16

* bn0x: B->X negative_unate, when A, extracted;
* index_1[0] 0.01 ns (ramp 16.66667 ps), index_2[0] 0.0005 pF
Vin_bn0x_r in_bn0x_r 0 PWL(0 0 1e-10 0 1.166666667e-10 1.8)
Xbn0x_r vdd in_bn0x_r 0 0 vdd vdd out_bn0x_r usc_xor2_1_x
Cl_bn0x_r out_bn0x_r 0 5e-16
Vin_bn0x_f in_bn0x_f 0 PWL(0 1.8 1e-10 1.8 1.166666667e-10 0)
Xbn0x_f vdd in_bn0x_f 0 0 vdd vdd out_bn0x_f usc_xor2_1_x
Cl_bn0x_f out_bn0x_f 0 5e-16

* bn3p: B->X negative_unate, when A, plain;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_bn3p_r in_bn3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xbn3p_r vdd in_bn3p_r 0 0 vdd vdd out_bn3p_r usc_xor2_1
Cl_bn3p_r out_bn3p_r 0 6.20138e-15
Vin_bn3p_f in_bn3p_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xbn3p_f vdd in_bn3p_f 0 0 vdd vdd out_bn3p_f usc_xor2_1
Cl_bn3p_f out_bn3p_f 0 6.20138e-15

* bn3x: B->X negative_unate, when A, extracted;
* index_1[3] 0.122474 ns (ramp 204.1233 ps), index_2[3] 0.00620138 pF
Vin_bn3x_r in_bn3x_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)
Xbn3x_r vdd in_bn3x_r 0 0 vdd vdd out_bn3x_r usc_xor2_1_x
Cl_bn3x_r out_bn3x_r 0 6.20138e-15
Vin_bn3x_f in_bn3x_f 0 PWL(0 1.8 1e-10 1.8 3.041233333e-10 0)
Xbn3x_f vdd in_bn3x_f 0 0 vdd vdd out_bn3x_f usc_xor2_1_x
Cl_bn3x_f out_bn3x_f 0 6.20138e-15

* bn6p: B->X negative_unate, when A, plain;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_bn6p_r in_bn6p_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xbn6p_r vdd in_bn6p_r 0 0 vdd vdd out_bn6p_r usc_xor2_1
Cl_bn6p_r out_bn6p_r 0 7.69143e-14
Vin_bn6p_f in_bn6p_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xbn6p_f vdd in_bn6p_f 0 0 vdd vdd out_bn6p_f usc_xor2_1
Cl_bn6p_f out_bn6p_f 0 7.69143e-14

* bn6x: B->X negative_unate, when A, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.0769143 pF
Vin_bn6x_r in_bn6x_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xbn6x_r vdd in_bn6x_r 0 0 vdd vdd out_bn6x_r usc_xor2_1_x
Cl_bn6x_r out_bn6x_r 0 7.69143e-14
Vin_bn6x_f in_bn6x_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xbn6x_f vdd in_bn6x_f 0 0 vdd vdd out_bn6x_f usc_xor2_1_x
Cl_bn6x_f out_bn6x_f 0 7.69143e-14

* ap0p
.meas tran d_ap0p_r trig v(in_ap0p_r) val=0.9 rise=1 targ v(out_ap0p_r) val=0.9 rise=1
.meas tran t_ap0p_r trig v(out_ap0p_r) val=0.36 rise=1 targ v(out_ap0p_r) val=1.44 rise=1
.meas tran d_ap0p_f trig v(in_ap0p_f) val=0.9 fall=1 targ v(out_ap0p_f) val=0.9 fall=1
.meas tran t_ap0p_f trig v(out_ap0p_f) val=1.44 fall=1 targ v(out_ap0p_f) val=0.36 fall=1
* ap0x
.meas tran d_ap0x_r trig v(in_ap0x_r) val=0.9 rise=1 targ v(out_ap0x_r) val=0.9 rise=1
.meas tran t_ap0x_r trig v(out_ap0x_r) val=0.36 rise=1 targ v(out_ap0x_r) val=1.44 rise=1
.meas tran d_ap0x_f trig v(in_ap0x_f) val=0.9 fall=1 targ v(out_ap0x_f) val=0.9 fall=1
.meas tran t_ap0x_f trig v(out_ap0x_f) val=1.44 fall=1 targ v(out_ap0x_f) val=0.36 fall=1
* ap2p
.meas tran d_ap2p_r trig v(in_ap2p_r) val=0.9 rise=1 targ v(out_ap2p_r) val=0.9 rise=1
.meas tran t_ap2p_r trig v(out_ap2p_r) val=0.36 rise=1 targ v(out_ap2p_r) val=1.44 rise=1
.meas tran q_ap2p_r integ i(Vin_ap2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_ap2p_f trig v(in_ap2p_f) val=0.9 fall=1 targ v(out_ap2p_f) val=0.9 fall=1
.meas tran t_ap2p_f trig v(out_ap2p_f) val=1.44 fall=1 targ v(out_ap2p_f) val=0.36 fall=1
.meas tran q_ap2p_f integ i(Vin_ap2p_f) from=1.177109667e-10 to=1.708438667e-10
* ap2x
.meas tran d_ap2x_r trig v(in_ap2x_r) val=0.9 rise=1 targ v(out_ap2x_r) val=0.9 rise=1
.meas tran t_ap2x_r trig v(out_ap2x_r) val=0.36 rise=1 targ v(out_ap2x_r) val=1.44 rise=1
.meas tran q_ap2x_r integ i(Vin_ap2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_ap2x_f trig v(in_ap2x_f) val=0.9 fall=1 targ v(out_ap2x_f) val=0.9 fall=1
.meas tran t_ap2x_f trig v(out_ap2x_f) val=1.44 fall=1 targ v(out_ap2x_f) val=0.36 fall=1
.meas tran q_ap2x_f integ i(Vin_ap2x_f) from=1.177109667e-10 to=1.708438667e-10
* ap3p
.meas tran d_ap3p_r trig v(in_ap3p_r) val=0.9 rise=1 targ v(out_ap3p_r) val=0.9 rise=1
.meas tran t_ap3p_r trig v(out_ap3p_r) val=0.36 rise=1 targ v(out_ap3p_r) val=1.44 rise=1
.meas tran d_ap3p_f trig v(in_ap3p_f) val=0.9 fall=1 targ v(out_ap3p_f) val=0.9 fall=1
.meas tran t_ap3p_f trig v(out_ap3p_f) val=1.44 fall=1 targ v(out_ap3p_f) val=0.36 fall=1
* ap3x
.meas tran d_ap3x_r trig v(in_ap3x_r) val=0.9 rise=1 targ v(out_ap3x_r) val=0.9 rise=1
.meas tran t_ap3x_r trig v(out_ap3x_r) val=0.36 rise=1 targ v(out_ap3x_r) val=1.44 rise=1
.meas tran d_ap3x_f trig v(in_ap3x_f) val=0.9 fall=1 targ v(out_ap3x_f) val=0.9 fall=1
.meas tran t_ap3x_f trig v(out_ap3x_f) val=1.44 fall=1 targ v(out_ap3x_f) val=0.36 fall=1
* ap6p
.meas tran d_ap6p_r trig v(in_ap6p_r) val=0.9 rise=1 targ v(out_ap6p_r) val=0.9 rise=1
.meas tran t_ap6p_r trig v(out_ap6p_r) val=0.36 rise=1 targ v(out_ap6p_r) val=1.44 rise=1
.meas tran d_ap6p_f trig v(in_ap6p_f) val=0.9 fall=1 targ v(out_ap6p_f) val=0.9 fall=1
.meas tran t_ap6p_f trig v(out_ap6p_f) val=1.44 fall=1 targ v(out_ap6p_f) val=0.36 fall=1
* ap6x
.meas tran d_ap6x_r trig v(in_ap6x_r) val=0.9 rise=1 targ v(out_ap6x_r) val=0.9 rise=1
.meas tran t_ap6x_r trig v(out_ap6x_r) val=0.36 rise=1 targ v(out_ap6x_r) val=1.44 rise=1
.meas tran d_ap6x_f trig v(in_ap6x_f) val=0.9 fall=1 targ v(out_ap6x_f) val=0.9 fall=1
.meas tran t_ap6x_f trig v(out_ap6x_f) val=1.44 fall=1 targ v(out_ap6x_f) val=0.36 fall=1
* an0p
.meas tran d_an0p_r trig v(in_an0p_r) val=0.9 rise=1 targ v(out_an0p_r) val=0.9 fall=1
.meas tran t_an0p_r trig v(out_an0p_r) val=1.44 fall=1 targ v(out_an0p_r) val=0.36 fall=1
.meas tran d_an0p_f trig v(in_an0p_f) val=0.9 fall=1 targ v(out_an0p_f) val=0.9 rise=1
.meas tran t_an0p_f trig v(out_an0p_f) val=0.36 rise=1 targ v(out_an0p_f) val=1.44 rise=1
* an0x
.meas tran d_an0x_r trig v(in_an0x_r) val=0.9 rise=1 targ v(out_an0x_r) val=0.9 fall=1
.meas tran t_an0x_r trig v(out_an0x_r) val=1.44 fall=1 targ v(out_an0x_r) val=0.36 fall=1
.meas tran d_an0x_f trig v(in_an0x_f) val=0.9 fall=1 targ v(out_an0x_f) val=0.9 rise=1
.meas tran t_an0x_f trig v(out_an0x_f) val=0.36 rise=1 targ v(out_an0x_f) val=1.44 rise=1
* an3p
.meas tran d_an3p_r trig v(in_an3p_r) val=0.9 rise=1 targ v(out_an3p_r) val=0.9 fall=1
.meas tran t_an3p_r trig v(out_an3p_r) val=1.44 fall=1 targ v(out_an3p_r) val=0.36 fall=1
.meas tran d_an3p_f trig v(in_an3p_f) val=0.9 fall=1 targ v(out_an3p_f) val=0.9 rise=1
.meas tran t_an3p_f trig v(out_an3p_f) val=0.36 rise=1 targ v(out_an3p_f) val=1.44 rise=1
* an3x
.meas tran d_an3x_r trig v(in_an3x_r) val=0.9 rise=1 targ v(out_an3x_r) val=0.9 fall=1
.meas tran t_an3x_r trig v(out_an3x_r) val=1.44 fall=1 targ v(out_an3x_r) val=0.36 fall=1
.meas tran d_an3x_f trig v(in_an3x_f) val=0.9 fall=1 targ v(out_an3x_f) val=0.9 rise=1
.meas tran t_an3x_f trig v(out_an3x_f) val=0.36 rise=1 targ v(out_an3x_f) val=1.44 rise=1
* an6p
.meas tran d_an6p_r trig v(in_an6p_r) val=0.9 rise=1 targ v(out_an6p_r) val=0.9 fall=1
.meas tran t_an6p_r trig v(out_an6p_r) val=1.44 fall=1 targ v(out_an6p_r) val=0.36 fall=1
.meas tran d_an6p_f trig v(in_an6p_f) val=0.9 fall=1 targ v(out_an6p_f) val=0.9 rise=1
.meas tran t_an6p_f trig v(out_an6p_f) val=0.36 rise=1 targ v(out_an6p_f) val=1.44 rise=1
* an6x
.meas tran d_an6x_r trig v(in_an6x_r) val=0.9 rise=1 targ v(out_an6x_r) val=0.9 fall=1
.meas tran t_an6x_r trig v(out_an6x_r) val=1.44 fall=1 targ v(out_an6x_r) val=0.36 fall=1
.meas tran d_an6x_f trig v(in_an6x_f) val=0.9 fall=1 targ v(out_an6x_f) val=0.9 rise=1
.meas tran t_an6x_f trig v(out_an6x_f) val=0.36 rise=1 targ v(out_an6x_f) val=1.44 rise=1
* bp0p
.meas tran d_bp0p_r trig v(in_bp0p_r) val=0.9 rise=1 targ v(out_bp0p_r) val=0.9 rise=1
.meas tran t_bp0p_r trig v(out_bp0p_r) val=0.36 rise=1 targ v(out_bp0p_r) val=1.44 rise=1
.meas tran d_bp0p_f trig v(in_bp0p_f) val=0.9 fall=1 targ v(out_bp0p_f) val=0.9 fall=1
.meas tran t_bp0p_f trig v(out_bp0p_f) val=1.44 fall=1 targ v(out_bp0p_f) val=0.36 fall=1
* bp0x
.meas tran d_bp0x_r trig v(in_bp0x_r) val=0.9 rise=1 targ v(out_bp0x_r) val=0.9 rise=1
.meas tran t_bp0x_r trig v(out_bp0x_r) val=0.36 rise=1 targ v(out_bp0x_r) val=1.44 rise=1
.meas tran d_bp0x_f trig v(in_bp0x_f) val=0.9 fall=1 targ v(out_bp0x_f) val=0.9 fall=1
.meas tran t_bp0x_f trig v(out_bp0x_f) val=1.44 fall=1 targ v(out_bp0x_f) val=0.36 fall=1
* bp2p
.meas tran d_bp2p_r trig v(in_bp2p_r) val=0.9 rise=1 targ v(out_bp2p_r) val=0.9 rise=1
.meas tran t_bp2p_r trig v(out_bp2p_r) val=0.36 rise=1 targ v(out_bp2p_r) val=1.44 rise=1
.meas tran q_bp2p_r integ i(Vin_bp2p_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_bp2p_f trig v(in_bp2p_f) val=0.9 fall=1 targ v(out_bp2p_f) val=0.9 fall=1
.meas tran t_bp2p_f trig v(out_bp2p_f) val=1.44 fall=1 targ v(out_bp2p_f) val=0.36 fall=1
.meas tran q_bp2p_f integ i(Vin_bp2p_f) from=1.177109667e-10 to=1.708438667e-10
* bp2x
.meas tran d_bp2x_r trig v(in_bp2x_r) val=0.9 rise=1 targ v(out_bp2x_r) val=0.9 rise=1
.meas tran t_bp2x_r trig v(out_bp2x_r) val=0.36 rise=1 targ v(out_bp2x_r) val=1.44 rise=1
.meas tran q_bp2x_r integ i(Vin_bp2x_r) from=1.177109667e-10 to=1.708438667e-10
.meas tran d_bp2x_f trig v(in_bp2x_f) val=0.9 fall=1 targ v(out_bp2x_f) val=0.9 fall=1
.meas tran t_bp2x_f trig v(out_bp2x_f) val=1.44 fall=1 targ v(out_bp2x_f) val=0.36 fall=1
.meas tran q_bp2x_f integ i(Vin_bp2x_f) from=1.177109667e-10 to=1.708438667e-10
* bp3p
.meas tran d_bp3p_r trig v(in_bp3p_r) val=0.9 rise=1 targ v(out_bp3p_r) val=0.9 rise=1
.meas tran t_bp3p_r trig v(out_bp3p_r) val=0.36 rise=1 targ v(out_bp3p_r) val=1.44 rise=1
.meas tran d_bp3p_f trig v(in_bp3p_f) val=0.9 fall=1 targ v(out_bp3p_f) val=0.9 fall=1
.meas tran t_bp3p_f trig v(out_bp3p_f) val=1.44 fall=1 targ v(out_bp3p_f) val=0.36 fall=1
* bp3x
.meas tran d_bp3x_r trig v(in_bp3x_r) val=0.9 rise=1 targ v(out_bp3x_r) val=0.9 rise=1
.meas tran t_bp3x_r trig v(out_bp3x_r) val=0.36 rise=1 targ v(out_bp3x_r) val=1.44 rise=1
.meas tran d_bp3x_f trig v(in_bp3x_f) val=0.9 fall=1 targ v(out_bp3x_f) val=0.9 fall=1
.meas tran t_bp3x_f trig v(out_bp3x_f) val=1.44 fall=1 targ v(out_bp3x_f) val=0.36 fall=1
* bp6p
.meas tran d_bp6p_r trig v(in_bp6p_r) val=0.9 rise=1 targ v(out_bp6p_r) val=0.9 rise=1
.meas tran t_bp6p_r trig v(out_bp6p_r) val=0.36 rise=1 targ v(out_bp6p_r) val=1.44 rise=1
.meas tran d_bp6p_f trig v(in_bp6p_f) val=0.9 fall=1 targ v(out_bp6p_f) val=0.9 fall=1
.meas tran t_bp6p_f trig v(out_bp6p_f) val=1.44 fall=1 targ v(out_bp6p_f) val=0.36 fall=1
* bp6x
.meas tran d_bp6x_r trig v(in_bp6x_r) val=0.9 rise=1 targ v(out_bp6x_r) val=0.9 rise=1
.meas tran t_bp6x_r trig v(out_bp6x_r) val=0.36 rise=1 targ v(out_bp6x_r) val=1.44 rise=1
.meas tran d_bp6x_f trig v(in_bp6x_f) val=0.9 fall=1 targ v(out_bp6x_f) val=0.9 fall=1
.meas tran t_bp6x_f trig v(out_bp6x_f) val=1.44 fall=1 targ v(out_bp6x_f) val=0.36 fall=1
* bn0p
.meas tran d_bn0p_r trig v(in_bn0p_r) val=0.9 rise=1 targ v(out_bn0p_r) val=0.9 fall=1
.meas tran t_bn0p_r trig v(out_bn0p_r) val=1.44 fall=1 targ v(out_bn0p_r) val=0.36 fall=1
.meas tran d_bn0p_f trig v(in_bn0p_f) val=0.9 fall=1 targ v(out_bn0p_f) val=0.9 rise=1
.meas tran t_bn0p_f trig v(out_bn0p_f) val=0.36 rise=1 targ v(out_bn0p_f) val=1.44 rise=1
* bn0x
.meas tran d_bn0x_r trig v(in_bn0x_r) val=0.9 rise=1 targ v(out_bn0x_r) val=0.9 fall=1
.meas tran t_bn0x_r trig v(out_bn0x_r) val=1.44 fall=1 targ v(out_bn0x_r) val=0.36 fall=1
.meas tran d_bn0x_f trig v(in_bn0x_f) val=0.9 fall=1 targ v(out_bn0x_f) val=0.9 rise=1
.meas tran t_bn0x_f trig v(out_bn0x_f) val=0.36 rise=1 targ v(out_bn0x_f) val=1.44 rise=1
* bn3p
.meas tran d_bn3p_r trig v(in_bn3p_r) val=0.9 rise=1 targ v(out_bn3p_r) val=0.9 fall=1
.meas tran t_bn3p_r trig v(out_bn3p_r) val=1.44 fall=1 targ v(out_bn3p_r) val=0.36 fall=1
.meas tran d_bn3p_f trig v(in_bn3p_f) val=0.9 fall=1 targ v(out_bn3p_f) val=0.9 rise=1
.meas tran t_bn3p_f trig v(out_bn3p_f) val=0.36 rise=1 targ v(out_bn3p_f) val=1.44 rise=1
* bn3x
.meas tran d_bn3x_r trig v(in_bn3x_r) val=0.9 rise=1 targ v(out_bn3x_r) val=0.9 fall=1
.meas tran t_bn3x_r trig v(out_bn3x_r) val=1.44 fall=1 targ v(out_bn3x_r) val=0.36 fall=1
.meas tran d_bn3x_f trig v(in_bn3x_f) val=0.9 fall=1 targ v(out_bn3x_f) val=0.9 rise=1
.meas tran t_bn3x_f trig v(out_bn3x_f) val=0.36 rise=1 targ v(out_bn3x_f) val=1.44 rise=1
* bn6p
.meas tran d_bn6p_r trig v(in_bn6p_r) val=0.9 rise=1 targ v(out_bn6p_r) val=0.9 fall=1
.meas tran t_bn6p_r trig v(out_bn6p_r) val=1.44 fall=1 targ v(out_bn6p_r) val=0.36 fall=1
.meas tran d_bn6p_f trig v(in_bn6p_f) val=0.9 fall=1 targ v(out_bn6p_f) val=0.9 rise=1
.meas tran t_bn6p_f trig v(out_bn6p_f) val=0.36 rise=1 targ v(out_bn6p_f) val=1.44 rise=1
* bn6x
.meas tran d_bn6x_r trig v(in_bn6x_r) val=0.9 rise=1 targ v(out_bn6x_r) val=0.9 fall=1
.meas tran t_bn6x_r trig v(out_bn6x_r) val=1.44 fall=1 targ v(out_bn6x_r) val=0.36 fall=1
.meas tran d_bn6x_f trig v(in_bn6x_f) val=0.9 fall=1 targ v(out_bn6x_f) val=0.9 rise=1
.meas tran t_bn6x_f trig v(out_bn6x_f) val=0.36 rise=1 targ v(out_bn6x_f) val=1.44 rise=1

.control
set num_threads=1
tran 1p 6.1e-09
echo "@@done"
quit
.endc
.end
