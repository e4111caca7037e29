* power_check -- the power check deck, written by hand (tests/power.test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, tt section), cells.sp (the
* six plain netlists cells/sky130A/usc_*.sp) and cells_x.sp (the six
* netlists the shared characterisation run extracted from the twins'
* layouts, each subcircuit renamed usc_<cell>_x), so one ngspice process
* measures both variants.
*
* What it is.  The design tests/cases/power/design.v at transistor level,
* twice: Xu1 .. Xu7 on the plain netlists, Xu1x .. Xu7x on the extracted
* ones.  Each instance has a supply source of its own, Vdd_<inst> (1.8 V
* on VPWR and VPB; VGND and VNB on 0), and its output is loaded with the
* capacitor Cl_<inst>, the set_load of its port in design.sdc.  Each input
* pin is driven by the ideal source V<inst>_<pin> on the node
* <inst>_<pin>, the name of its port in design.v; the plain and the
* extracted copy of an instance share it.
*
* The stimulus.  The inputs of an instance toggle one at a time, one
* toggle every delta ns from t0 ns, in the order of its row in the table
* at the end of this header (the input that toggles at each step), and the
* order repeats (PWL ... r=0) with the period delta * (number of steps).
* The order walks every edge between the instance's input states once in
* each direction: an Euler circuit of the cube of its n inputs with each
* edge taken both ways, n * 2^n toggles (2, 8, 24 and 64 for 1 to 4
* inputs).  So in one period:
*   - every input rises once and falls once in every state of the other
*     inputs: each sensitising state of a related pin gets one rising and
*     one falling edge, as does each state in which the input toggles
*     alone (its input internal power);
*   - every input state is entered n times and lasts delta each time:
*     each input is at 1 half of the time and the inputs' levels are
*     independent, which is how OpenSTA weights the groups of a cell's
*     power (the probability of a state from the inputs' duties).
* OpenSTA gives every output internal_power group of one related pin the
* same weight (each `when' state and the group without `when'), so a
* stimulus that visited one sensitising state more often than another
* would compare that state against the mean of all.  activity.saif holds
* the resulting times and counts over the window.
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25
*   input ramps       linear, 0-100 % in slew / (0.8 - 0.2), since the slew
*                     thresholds are 20 % and 80 % and
*                     slew_derate_from_library is 1: design.sdc's
*                     set_input_transition 0.0531329 ns -> 88.55483 ps,
*                     u4's 0.122474 ns -> 204.1233 ps
*   loads             design.sdc's set_load, pF -> F
*   delta             1 ns; 0.75 ns for u5, whose 64 toggles then fill
*                     48 ns.  The slowest output edge of the design, u5's
*                     rising one, has 0.17 ns delay and 0.15 ns transition
*                     in the plain library: every output has settled long
*                     before the next toggle
*   t0                0.50, 0.55, 0.60, 0.65 ns for u1 .. u4, 0.75 and
*                     0.80 ns for u6 and u7, 0.45 ns for u5: no two
*                     sources have a break point at the same time (the
*                     starts differ by no multiple of 0.25 ns; with one t0
*                     for all, ngspice stopped, "timestep too small", at a
*                     time where sources of different periods had break
*                     points, one of them reached by PWL's repetition), and
*                     every period's last ramp ends before the period does
*                     (u5: 0.45 + 63 * 0.75 ns + 88.55 ps = 47.79 ns)
*   window            48 to 96 ns (the q_<inst> measures; activity.saif's
*                     DURATION 48000 ps): a whole number of periods of
*                     every instance (u1, u2: 24 of 2 ns; u3, u4, u7: 6 of
*                     8 ns; u6: 2 of 24 ns; u5: 1 of 48 ns), after 48 ns
*                     that take every instance through at least one whole
*                     period, so that a floating internal node holds the
*                     level the cycle leaves it at and not its DC start
*   tran 1p           largest step 1 ps, at every edge and between
*   op 0 .. op 15     after the transient, option gmin=1e-18 abstol=1e-18
*                     (the default gmin, 1e-12 S, adds 3.6 pA at 1.8 V,
*                     more than a cell's leakage), as the characterisation
*                     measures leakage; op k holds input i of each instance
*                     (netlist order, the first is bit 0) at bit i of
*                     k mod 2^n: every state of every instance (u5's 16
*                     once, the others' several times); the supplies'
*                     currents are printed after "@@state k"
*
* What the test computes from it, per instance and variant, T = 48 ns:
*   leakage power  P_leak: 1.8 V * the supply's current of each state,
*                  weighted by the state's probability from activity.saif's
*                  input duties, the inputs independent (OpenSTA's weights
*                  of the leakage_power groups); P_time: the same,
*                  weighted by the state's time in the window (equal
*                  weights here too)
*   internal power (1.8 V * |q_<inst>| - 1/2 * C_load * 1.8^2 * N - P_time * T) / T,
*                  N the output's transitions in the window
*                  (activity.saif's TC)
*
* The table of instances, read by tests/power_check.tcl: instance, cell,
* input transition (ns), load (pF), delta (ns), t0 (ns), period (ns), and
* the input that toggles at each step of one period.
*| inst cell         slew       load        delta t0    period toggles
*| u1  usc_inv_1    0.0531329  0.00356533  1     0.50  2    A,A
*| u2  usc_inv_4    0.0531329  0.0167788   1     0.55  2    A,A
*| u3  usc_nand2_2  0.0531329  0.00419704  1     0.60  8    B,A,A,B,A,B,B,A
*| u4  usc_nand2_2  0.122474   0.0121599   1     0.65  8    B,A,A,B,A,B,B,A
*| u5  usc_a22oi_1  0.0531329  0.00666394  0.75  0.45  48   B2,B1,A2,A1,A1,A2,A1,A2,A2,A1,B1,A2,B1,B1,A1,B1,B1,A1,A2,A1,B1,B1,A2,A2,A1,B2,B1,B2,B2,A2,B2,B2,A1,B2,B2,A1,A2,A1,B2,B2,A2,A2,A1,B1,A2,B2,B2,B1,B1,A1,B2,B2,B1,B1,A1,A2,A1,B2,B2,B1,B1,A2,A2,A1
*| u6  usc_mux2i_1  0.0531329  0.0058598   1     0.75  24   S,A1,A0,A0,A1,A0,A1,A1,A0,S,A1,S,S,A0,S,S,A0,A1,A0,S,S,A1,A1,A0
*| u7  usc_xor2_1   0.0531329  0.00620138  1     0.80  8    B,A,A,B,A,B,B,A

.include "models.sp"
.include "cells.sp"
.include "cells_x.sp"
.temp 25

* u1 usc_inv_1: edges every 1 ns from 0.50 ns, ramp 88.55483 ps (0.0531329 ns / 0.6), period 2 ns
Vu1_a u1_a 0 dc 0 PWL(0 0
+ 5e-10 0 5.885548333e-10 1.8
+ 1.5e-09 1.8 1.588554833e-09 0
+ 2e-09 0) r=0

* u2 usc_inv_4: edges every 1 ns from 0.55 ns, ramp 88.55483 ps (0.0531329 ns / 0.6), period 2 ns
Vu2_a u2_a 0 dc 0 PWL(0 0
+ 5.5e-10 0 6.385548333e-10 1.8
+ 1.55e-09 1.8 1.638554833e-09 0
+ 2e-09 0) r=0

* u3 usc_nand2_2: edges every 1 ns from 0.60 ns, ramp 88.55483 ps (0.0531329 ns / 0.6), period 8 ns
Vu3_a u3_a 0 dc 0 PWL(0 0
+ 1.6e-09 0 1.688554833e-09 1.8
+ 2.6e-09 1.8 2.688554833e-09 0
+ 4.6e-09 0 4.688554833e-09 1.8
+ 7.6e-09 1.8 7.688554833e-09 0
+ 8e-09 0) r=0
Vu3_b u3_b 0 dc 0 PWL(0 0
+ 6e-10 0 6.885548333e-10 1.8
+ 3.6e-09 1.8 3.688554833e-09 0
+ 5.6e-09 0 5.688554833e-09 1.8
+ 6.6e-09 1.8 6.688554833e-09 0
+ 8e-09 0) r=0

* u4 usc_nand2_2: edges every 1 ns from 0.65 ns, ramp 204.1233 ps (0.122474 ns / 0.6), period 8 ns
Vu4_a u4_a 0 dc 0 PWL(0 0
+ 1.65e-09 0 1.854123333e-09 1.8
+ 2.65e-09 1.8 2.854123333e-09 0
+ 4.65e-09 0 4.854123333e-09 1.8
+ 7.65e-09 1.8 7.854123333e-09 0
+ 8e-09 0) r=0
Vu4_b u4_b 0 dc 0 PWL(0 0
+ 6.5e-10 0 8.541233333e-10 1.8
+ 3.65e-09 1.8 3.854123333e-09 0
+ 5.65e-09 0 5.854123333e-09 1.8
+ 6.65e-09 1.8 6.854123333e-09 0
+ 8e-09 0) r=0

* u5 usc_a22oi_1: edges every 0.75 ns from 0.45 ns, ramp 88.55483 ps (0.0531329 ns / 0.6), period 48 ns
Vu5_a1 u5_a1 0 dc 0 PWL(0 0
+ 2.7e-09 0 2.788554833e-09 1.8
+ 3.45e-09 1.8 3.538554833e-09 0
+ 4.95e-09 0 5.038554833e-09 1.8
+ 7.2e-09 1.8 7.288554833e-09 0
+ 1.095e-08 0 1.103855483e-08 1.8
+ 1.32e-08 1.8 1.328855483e-08 0
+ 1.47e-08 0 1.478855483e-08 1.8
+ 1.845e-08 1.8 1.853855483e-08 0
+ 2.445e-08 0 2.453855483e-08 1.8
+ 2.67e-08 1.8 2.678855483e-08 0
+ 2.82e-08 0 2.828855483e-08 1.8
+ 3.195e-08 1.8 3.203855483e-08 0
+ 3.72e-08 0 3.728855483e-08 1.8
+ 4.095e-08 1.8 4.103855483e-08 0
+ 4.245e-08 0 4.253855483e-08 1.8
+ 4.77e-08 1.8 4.778855483e-08 0
+ 4.8e-08 0) r=0
Vu5_a2 u5_a2 0 dc 0 PWL(0 0
+ 1.95e-09 0 2.038554833e-09 1.8
+ 4.2e-09 1.8 4.288554833e-09 0
+ 5.7e-09 0 5.788554833e-09 1.8
+ 6.45e-09 1.8 6.538554833e-09 0
+ 8.7e-09 0 8.788554833e-09 1.8
+ 1.395e-08 1.8 1.403855483e-08 0
+ 1.695e-08 0 1.703855483e-08 1.8
+ 1.77e-08 1.8 1.778855483e-08 0
+ 2.22e-08 0 2.228855483e-08 1.8
+ 2.745e-08 1.8 2.753855483e-08 0
+ 3.045e-08 0 3.053855483e-08 1.8
+ 3.12e-08 1.8 3.128855483e-08 0
+ 3.345e-08 0 3.353855483e-08 1.8
+ 4.17e-08 1.8 4.178855483e-08 0
+ 4.62e-08 0 4.628855483e-08 1.8
+ 4.695e-08 1.8 4.703855483e-08 0
+ 4.8e-08 0) r=0
Vu5_b1 u5_b1 0 dc 0 PWL(0 0
+ 1.2e-09 0 1.288554833e-09 1.8
+ 7.95e-09 1.8 8.038554833e-09 0
+ 9.45e-09 0 9.538554833e-09 1.8
+ 1.02e-08 1.8 1.028855483e-08 0
+ 1.17e-08 0 1.178855483e-08 1.8
+ 1.245e-08 1.8 1.253855483e-08 0
+ 1.545e-08 0 1.553855483e-08 1.8
+ 1.62e-08 1.8 1.628855483e-08 0
+ 1.995e-08 0 2.003855483e-08 1.8
+ 3.27e-08 1.8 3.278855483e-08 0
+ 3.57e-08 0 3.578855483e-08 1.8
+ 3.645e-08 1.8 3.653855483e-08 0
+ 3.945e-08 0 3.953855483e-08 1.8
+ 4.02e-08 1.8 4.028855483e-08 0
+ 4.47e-08 0 4.478855483e-08 1.8
+ 4.545e-08 1.8 4.553855483e-08 0
+ 4.8e-08 0) r=0
Vu5_b2 u5_b2 0 dc 0 PWL(0 0
+ 4.5e-10 0 5.385548333e-10 1.8
+ 1.92e-08 1.8 1.928855483e-08 0
+ 2.07e-08 0 2.078855483e-08 1.8
+ 2.145e-08 1.8 2.153855483e-08 0
+ 2.295e-08 0 2.303855483e-08 1.8
+ 2.37e-08 1.8 2.378855483e-08 0
+ 2.52e-08 0 2.528855483e-08 1.8
+ 2.595e-08 1.8 2.603855483e-08 0
+ 2.895e-08 0 2.903855483e-08 1.8
+ 2.97e-08 1.8 2.978855483e-08 0
+ 3.42e-08 0 3.428855483e-08 1.8
+ 3.495e-08 1.8 3.503855483e-08 0
+ 3.795e-08 0 3.803855483e-08 1.8
+ 3.87e-08 1.8 3.878855483e-08 0
+ 4.32e-08 0 4.328855483e-08 1.8
+ 4.395e-08 1.8 4.403855483e-08 0
+ 4.8e-08 0) r=0

* u6 usc_mux2i_1: edges every 1 ns from 0.75 ns, ramp 88.55483 ps (0.0531329 ns / 0.6), period 24 ns
Vu6_a0 u6_a0 0 dc 0 PWL(0 0
+ 2.75e-09 0 2.838554833e-09 1.8
+ 3.75e-09 1.8 3.838554833e-09 0
+ 5.75e-09 0 5.838554833e-09 1.8
+ 8.75e-09 1.8 8.838554833e-09 0
+ 1.375e-08 0 1.383855483e-08 1.8
+ 1.675e-08 1.8 1.683855483e-08 0
+ 1.875e-08 0 1.883855483e-08 1.8
+ 2.375e-08 1.8 2.383855483e-08 0
+ 2.4e-08 0) r=0
Vu6_a1 u6_a1 0 dc 0 PWL(0 0
+ 1.75e-09 0 1.838554833e-09 1.8
+ 4.75e-09 1.8 4.838554833e-09 0
+ 6.75e-09 0 6.838554833e-09 1.8
+ 7.75e-09 1.8 7.838554833e-09 0
+ 1.075e-08 0 1.083855483e-08 1.8
+ 1.775e-08 1.8 1.783855483e-08 0
+ 2.175e-08 0 2.183855483e-08 1.8
+ 2.275e-08 1.8 2.283855483e-08 0
+ 2.4e-08 0) r=0
Vu6_s u6_s 0 dc 0 PWL(0 0
+ 7.5e-10 0 8.385548333e-10 1.8
+ 9.75e-09 1.8 9.838554833e-09 0
+ 1.175e-08 0 1.183855483e-08 1.8
+ 1.275e-08 1.8 1.283855483e-08 0
+ 1.475e-08 0 1.483855483e-08 1.8
+ 1.575e-08 1.8 1.583855483e-08 0
+ 1.975e-08 0 1.983855483e-08 1.8
+ 2.075e-08 1.8 2.083855483e-08 0
+ 2.4e-08 0) r=0

* u7 usc_xor2_1: edges every 1 ns from 0.80 ns, ramp 88.55483 ps (0.0531329 ns / 0.6), period 8 ns
Vu7_a u7_a 0 dc 0 PWL(0 0
+ 1.8e-09 0 1.888554833e-09 1.8
+ 2.8e-09 1.8 2.888554833e-09 0
+ 4.8e-09 0 4.888554833e-09 1.8
+ 7.8e-09 1.8 7.888554833e-09 0
+ 8e-09 0) r=0
Vu7_b u7_b 0 dc 0 PWL(0 0
+ 8e-10 0 8.885548333e-10 1.8
+ 3.8e-09 1.8 3.888554833e-09 0
+ 5.8e-09 0 5.888554833e-09 1.8
+ 6.8e-09 1.8 6.888554833e-09 0
+ 8e-09 0) r=0


* plain netlists
Vdd_u1 vdd_u1 0 1.8
Xu1 u1_a 0 0 vdd_u1 vdd_u1 u1_y usc_inv_1
Cl_u1 u1_y 0 3.56533e-15
Vdd_u2 vdd_u2 0 1.8
Xu2 u2_a 0 0 vdd_u2 vdd_u2 u2_y usc_inv_4
Cl_u2 u2_y 0 1.67788e-14
Vdd_u3 vdd_u3 0 1.8
Xu3 u3_a u3_b 0 0 vdd_u3 vdd_u3 u3_y usc_nand2_2
Cl_u3 u3_y 0 4.19704e-15
Vdd_u4 vdd_u4 0 1.8
Xu4 u4_a u4_b 0 0 vdd_u4 vdd_u4 u4_y usc_nand2_2
Cl_u4 u4_y 0 1.21599e-14
Vdd_u5 vdd_u5 0 1.8
Xu5 u5_a1 u5_a2 u5_b1 u5_b2 0 0 vdd_u5 vdd_u5 u5_y usc_a22oi_1
Cl_u5 u5_y 0 6.66394e-15
Vdd_u6 vdd_u6 0 1.8
Xu6 u6_a0 u6_a1 u6_s 0 0 vdd_u6 vdd_u6 u6_y usc_mux2i_1
Cl_u6 u6_y 0 5.8598e-15
Vdd_u7 vdd_u7 0 1.8
Xu7 u7_a u7_b 0 0 vdd_u7 vdd_u7 u7_x usc_xor2_1
Cl_u7 u7_x 0 6.20138e-15

* extracted netlists
Vdd_u1x vdd_u1x 0 1.8
Xu1x u1_a 0 0 vdd_u1x vdd_u1x u1x_y usc_inv_1_x
Cl_u1x u1x_y 0 3.56533e-15
Vdd_u2x vdd_u2x 0 1.8
Xu2x u2_a 0 0 vdd_u2x vdd_u2x u2x_y usc_inv_4_x
Cl_u2x u2x_y 0 1.67788e-14
Vdd_u3x vdd_u3x 0 1.8
Xu3x u3_a u3_b 0 0 vdd_u3x vdd_u3x u3x_y usc_nand2_2_x
Cl_u3x u3x_y 0 4.19704e-15
Vdd_u4x vdd_u4x 0 1.8
Xu4x u4_a u4_b 0 0 vdd_u4x vdd_u4x u4x_y usc_nand2_2_x
Cl_u4x u4x_y 0 1.21599e-14
Vdd_u5x vdd_u5x 0 1.8
Xu5x u5_a1 u5_a2 u5_b1 u5_b2 0 0 vdd_u5x vdd_u5x u5x_y usc_a22oi_1_x
Cl_u5x u5x_y 0 6.66394e-15
Vdd_u6x vdd_u6x 0 1.8
Xu6x u6_a0 u6_a1 u6_s 0 0 vdd_u6x vdd_u6x u6x_y usc_mux2i_1_x
Cl_u6x u6x_y 0 5.8598e-15
Vdd_u7x vdd_u7x 0 1.8
Xu7x u7_a u7_b 0 0 vdd_u7x vdd_u7x u7x_x usc_xor2_1_x
Cl_u7x u7x_x 0 6.20138e-15

.meas tran q_u1 integ i(Vdd_u1) from=48n to=96n
.meas tran q_u2 integ i(Vdd_u2) from=48n to=96n
.meas tran q_u3 integ i(Vdd_u3) from=48n to=96n
.meas tran q_u4 integ i(Vdd_u4) from=48n to=96n
.meas tran q_u5 integ i(Vdd_u5) from=48n to=96n
.meas tran q_u6 integ i(Vdd_u6) from=48n to=96n
.meas tran q_u7 integ i(Vdd_u7) from=48n to=96n
.meas tran q_u1x integ i(Vdd_u1x) from=48n to=96n
.meas tran q_u2x integ i(Vdd_u2x) from=48n to=96n
.meas tran q_u3x integ i(Vdd_u3x) from=48n to=96n
.meas tran q_u4x integ i(Vdd_u4x) from=48n to=96n
.meas tran q_u5x integ i(Vdd_u5x) from=48n to=96n
.meas tran q_u6x integ i(Vdd_u6x) from=48n to=96n
.meas tran q_u7x integ i(Vdd_u7x) from=48n to=96n

.control
set num_threads=1
tran 1p 96n
option gmin=1e-18 abstol=1e-18
* state 0
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=0
alter vu4_a dc=0
alter vu4_b dc=0
alter vu5_a1 dc=0
alter vu5_a2 dc=0
alter vu5_b1 dc=0
alter vu5_b2 dc=0
alter vu6_a0 dc=0
alter vu6_a1 dc=0
alter vu6_s dc=0
alter vu7_a dc=0
alter vu7_b dc=0
op
echo "@@state 0"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 1
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=0
alter vu4_a dc=1.8
alter vu4_b dc=0
alter vu5_a1 dc=1.8
alter vu5_a2 dc=0
alter vu5_b1 dc=0
alter vu5_b2 dc=0
alter vu6_a0 dc=1.8
alter vu6_a1 dc=0
alter vu6_s dc=0
alter vu7_a dc=1.8
alter vu7_b dc=0
op
echo "@@state 1"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 2
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=1.8
alter vu4_a dc=0
alter vu4_b dc=1.8
alter vu5_a1 dc=0
alter vu5_a2 dc=1.8
alter vu5_b1 dc=0
alter vu5_b2 dc=0
alter vu6_a0 dc=0
alter vu6_a1 dc=1.8
alter vu6_s dc=0
alter vu7_a dc=0
alter vu7_b dc=1.8
op
echo "@@state 2"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 3
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=1.8
alter vu4_a dc=1.8
alter vu4_b dc=1.8
alter vu5_a1 dc=1.8
alter vu5_a2 dc=1.8
alter vu5_b1 dc=0
alter vu5_b2 dc=0
alter vu6_a0 dc=1.8
alter vu6_a1 dc=1.8
alter vu6_s dc=0
alter vu7_a dc=1.8
alter vu7_b dc=1.8
op
echo "@@state 3"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 4
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=0
alter vu4_a dc=0
alter vu4_b dc=0
alter vu5_a1 dc=0
alter vu5_a2 dc=0
alter vu5_b1 dc=1.8
alter vu5_b2 dc=0
alter vu6_a0 dc=0
alter vu6_a1 dc=0
alter vu6_s dc=1.8
alter vu7_a dc=0
alter vu7_b dc=0
op
echo "@@state 4"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 5
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=0
alter vu4_a dc=1.8
alter vu4_b dc=0
alter vu5_a1 dc=1.8
alter vu5_a2 dc=0
alter vu5_b1 dc=1.8
alter vu5_b2 dc=0
alter vu6_a0 dc=1.8
alter vu6_a1 dc=0
alter vu6_s dc=1.8
alter vu7_a dc=1.8
alter vu7_b dc=0
op
echo "@@state 5"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 6
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=1.8
alter vu4_a dc=0
alter vu4_b dc=1.8
alter vu5_a1 dc=0
alter vu5_a2 dc=1.8
alter vu5_b1 dc=1.8
alter vu5_b2 dc=0
alter vu6_a0 dc=0
alter vu6_a1 dc=1.8
alter vu6_s dc=1.8
alter vu7_a dc=0
alter vu7_b dc=1.8
op
echo "@@state 6"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 7
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=1.8
alter vu4_a dc=1.8
alter vu4_b dc=1.8
alter vu5_a1 dc=1.8
alter vu5_a2 dc=1.8
alter vu5_b1 dc=1.8
alter vu5_b2 dc=0
alter vu6_a0 dc=1.8
alter vu6_a1 dc=1.8
alter vu6_s dc=1.8
alter vu7_a dc=1.8
alter vu7_b dc=1.8
op
echo "@@state 7"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 8
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=0
alter vu4_a dc=0
alter vu4_b dc=0
alter vu5_a1 dc=0
alter vu5_a2 dc=0
alter vu5_b1 dc=0
alter vu5_b2 dc=1.8
alter vu6_a0 dc=0
alter vu6_a1 dc=0
alter vu6_s dc=0
alter vu7_a dc=0
alter vu7_b dc=0
op
echo "@@state 8"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 9
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=0
alter vu4_a dc=1.8
alter vu4_b dc=0
alter vu5_a1 dc=1.8
alter vu5_a2 dc=0
alter vu5_b1 dc=0
alter vu5_b2 dc=1.8
alter vu6_a0 dc=1.8
alter vu6_a1 dc=0
alter vu6_s dc=0
alter vu7_a dc=1.8
alter vu7_b dc=0
op
echo "@@state 9"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 10
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=1.8
alter vu4_a dc=0
alter vu4_b dc=1.8
alter vu5_a1 dc=0
alter vu5_a2 dc=1.8
alter vu5_b1 dc=0
alter vu5_b2 dc=1.8
alter vu6_a0 dc=0
alter vu6_a1 dc=1.8
alter vu6_s dc=0
alter vu7_a dc=0
alter vu7_b dc=1.8
op
echo "@@state 10"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 11
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=1.8
alter vu4_a dc=1.8
alter vu4_b dc=1.8
alter vu5_a1 dc=1.8
alter vu5_a2 dc=1.8
alter vu5_b1 dc=0
alter vu5_b2 dc=1.8
alter vu6_a0 dc=1.8
alter vu6_a1 dc=1.8
alter vu6_s dc=0
alter vu7_a dc=1.8
alter vu7_b dc=1.8
op
echo "@@state 11"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 12
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=0
alter vu4_a dc=0
alter vu4_b dc=0
alter vu5_a1 dc=0
alter vu5_a2 dc=0
alter vu5_b1 dc=1.8
alter vu5_b2 dc=1.8
alter vu6_a0 dc=0
alter vu6_a1 dc=0
alter vu6_s dc=1.8
alter vu7_a dc=0
alter vu7_b dc=0
op
echo "@@state 12"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 13
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=0
alter vu4_a dc=1.8
alter vu4_b dc=0
alter vu5_a1 dc=1.8
alter vu5_a2 dc=0
alter vu5_b1 dc=1.8
alter vu5_b2 dc=1.8
alter vu6_a0 dc=1.8
alter vu6_a1 dc=0
alter vu6_s dc=1.8
alter vu7_a dc=1.8
alter vu7_b dc=0
op
echo "@@state 13"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 14
alter vu1_a dc=0
alter vu2_a dc=0
alter vu3_a dc=0
alter vu3_b dc=1.8
alter vu4_a dc=0
alter vu4_b dc=1.8
alter vu5_a1 dc=0
alter vu5_a2 dc=1.8
alter vu5_b1 dc=1.8
alter vu5_b2 dc=1.8
alter vu6_a0 dc=0
alter vu6_a1 dc=1.8
alter vu6_s dc=1.8
alter vu7_a dc=0
alter vu7_b dc=1.8
op
echo "@@state 14"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
* state 15
alter vu1_a dc=1.8
alter vu2_a dc=1.8
alter vu3_a dc=1.8
alter vu3_b dc=1.8
alter vu4_a dc=1.8
alter vu4_b dc=1.8
alter vu5_a1 dc=1.8
alter vu5_a2 dc=1.8
alter vu5_b1 dc=1.8
alter vu5_b2 dc=1.8
alter vu6_a0 dc=1.8
alter vu6_a1 dc=1.8
alter vu6_s dc=1.8
alter vu7_a dc=1.8
alter vu7_b dc=1.8
op
echo "@@state 15"
print vdd_u1#branch vdd_u2#branch vdd_u3#branch vdd_u4#branch vdd_u5#branch vdd_u6#branch vdd_u7#branch vdd_u1x#branch vdd_u2x#branch vdd_u3x#branch vdd_u4x#branch vdd_u5x#branch vdd_u6x#branch vdd_u7x#branch
echo "@@done"
quit
.endc
.end
