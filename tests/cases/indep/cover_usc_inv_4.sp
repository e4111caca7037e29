* usc_inv_4 -- coverage deck of the independent check, written by
* tests/cases/indep/make_cover.tcl (tests/cover.test).  Nothing of
* lib/uscal/ or templates/ made it.  The test writes into the run folder
* models.sp (the kit's .lib line, tt section), cell.sp (the plain netlist
* cells/sky130A/usc_inv_4.sp) and cell_x.sp (the netlist extracted from the
* twin's layout, its subcircuit renamed usc_inv_4_x).
*
* The circuit: four copies of the cell, pr and pf plain, xr and xf
* extracted, each with a source of its own on every input, a supply of
* its own (Vdd_<copy>, 1.8 V, on VPWR and VPB; VGND and VNB on 0) and a
* load Cl_<copy>.  The .control block sets the sources and loads with
* alter for each step and runs it: 9 transients, each from its own DC
* operating point, and the leakage operating points.
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25
*   0.9 V             input_ and output_threshold_pct_rise/fall 50 %
*   0.36 V, 1.44 V    slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       linear from 0.1 ns, 0-100 % in slew / (0.8 - 0.2):
*                     slew_derate_from_library is 1
*   window            the definition of internal power integrates to the
*                     end of the edge's window: 0.1 ns + 2 ramps + 0.5 ns
*                     + 6 ns times the load's share of the grid's largest
*                     load; an input's own energy to 0.1 ns + 2 ramps +
*                     0.5 ns; the transient stops there
*   step              the transient's largest step is its stop time over
*                     1000: against 1 ps everywhere, on usc_a22oi_1 at
*                     index (0,0) and (6,6), every delay and transition
*                     within 0.01 ps (measured once)
*   leakage           an operating point per input state at gmin and
*                     abstol 1e-18; P = -1.8 V * i(Vdd_<copy>)
*   max_capacitance   the output's transition at the inputs'
*                     max_transition with the load at the low end of the
*                     deck's bracket and at 1.03 times it: at the low end
*                     every arc within default_max_transition, at the
*                     high end one past it
*
* Measures, per row id and edge (r: the related input rises, f: falls):
*   d_<id>_r/f  delay, 50 % to 50 %;  t_<id>_r/f  the output's transition
*   q_<id>_r/f  (cap yes) the input source's charge between the ramp's
*               20 % and 80 % crossings
*   e_<id>_r/f  the supply's charge from 0.1 ns to the window's end
*   v_<id>_r/f  the output at the window's end; where the output may
*               not have settled by then, also e_<id>_r1/f1, v_<id>_r1/f1
*               (and r2/f2) at the ends of the longer windows
*   l_<id>      the supply's current at the operating point
*   t_<id>l_r/f, t_<id>h_r/f  the output's transition at the bracket's ends
*
* The table of rows, read by tests/indep_check.tcl and
* tests/indep_power.tcl (kind first; k the grid position i,j or k;
* input "lib": the library's input internal power of the related pin
* at the row's slew is added to the library's value):
*| timing   id related pin sense when side variant k slew(ns) load(pF) cap
*| internal id related pin sense when side variant k slew(ns) load(pF) last(pF) input
*| input    id pin side variant k slew(ns) load(pF)
*| leakage  id when side variant
*| limit    id cell related pin sense side variant slew(ns) low(pF) high(pF)
*| timing as0i0j6p A Y negative_unate - - plain 0,6 0.01 0.563059 no
*| internal as0i0j6p A Y negative_unate - - plain 0,6 0.01 0.563059 0.563059 -
*| timing as0i0j6x A Y negative_unate - - extracted 0,6 0.01 0.563059 no
*| internal as0i0j6x A Y negative_unate - - extracted 0,6 0.01 0.563059 0.563059 -
*| timing as0i2j2p A Y negative_unate - - plain 2,2 0.0531329 0.00520193 yes
*| internal as0i2j2p A Y negative_unate - - plain 2,2 0.0531329 0.00520193 0.563059 -
*| timing as0i2j2x A Y negative_unate - - extracted 2,2 0.0531329 0.00520193 yes
*| internal as0i2j2x A Y negative_unate - - extracted 2,2 0.0531329 0.00520193 0.563059 -
*| timing as0i2j6p A Y negative_unate - - plain 2,6 0.0531329 0.563059 no
*| internal as0i2j6p A Y negative_unate - - plain 2,6 0.0531329 0.563059 0.563059 -
*| timing as0i2j6x A Y negative_unate - - extracted 2,6 0.0531329 0.563059 no
*| internal as0i2j6x A Y negative_unate - - extracted 2,6 0.0531329 0.563059 0.563059 -
*| timing as0i3j6p A Y negative_unate - - plain 3,6 0.122474 0.563059 no
*| internal as0i3j6p A Y negative_unate - - plain 3,6 0.122474 0.563059 0.563059 -
*| timing as0i3j6x A Y negative_unate - - extracted 3,6 0.122474 0.563059 no
*| internal as0i3j6x A Y negative_unate - - extracted 3,6 0.122474 0.563059 0.563059 -
*| timing as0i4j1p A Y negative_unate - - plain 4,1 0.282311 0.00161275 no
*| internal as0i4j1p A Y negative_unate - - plain 4,1 0.282311 0.00161275 0.563059 -
*| timing as0i4j1x A Y negative_unate - - extracted 4,1 0.282311 0.00161275 no
*| internal as0i4j1x A Y negative_unate - - extracted 4,1 0.282311 0.00161275 0.563059 -
*| timing as0i4j6p A Y negative_unate - - plain 4,6 0.282311 0.563059 no
*| internal as0i4j6p A Y negative_unate - - plain 4,6 0.282311 0.563059 0.563059 -
*| timing as0i4j6x A Y negative_unate - - extracted 4,6 0.282311 0.563059 no
*| internal as0i4j6x A Y negative_unate - - extracted 4,6 0.282311 0.563059 0.563059 -
*| timing as0i6j6p A Y negative_unate - - plain 6,6 1.5 0.563059 no
*| internal as0i6j6p A Y negative_unate - - plain 6,6 1.5 0.563059 0.563059 -
*| timing as0i6j6x A Y negative_unate - - extracted 6,6 1.5 0.563059 no
*| internal as0i6j6x A Y negative_unate - - extracted 6,6 1.5 0.563059 0.563059 -
*| leakage l0p !A A=0 plain
*| leakage l0x !A A=0 extracted
*| leakage l1p A A=1 plain
*| leakage l1x A A=1 extracted
*| limit am0p usc_inv_4 A Y negative_unate - plain 1.5 0.7271 0.748913
*| limit am0x usc_inv_4 A Y negative_unate - extracted 1.5 0.5501 0.566603

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25

Va_pr a_pr 0 PWL(0 0 1 0)
Vdd_pr vdd_pr 0 1.8
Xpr a_pr 0 0 vdd_pr vdd_pr y_pr usc_inv_4
Cl_pr y_pr 0 1e-15
Va_pf a_pf 0 PWL(0 0 1 0)
Vdd_pf vdd_pf 0 1.8
Xpf a_pf 0 0 vdd_pf vdd_pf y_pf usc_inv_4
Cl_pf y_pf 0 1e-15
Va_xr a_xr 0 PWL(0 0 1 0)
Vdd_xr vdd_xr 0 1.8
Xxr a_xr 0 0 vdd_xr vdd_xr y_xr usc_inv_4_x
Cl_xr y_xr 0 1e-15
Va_xf a_xf 0 PWL(0 0 1 0)
Vdd_xf vdd_xf 0 1.8
Xxf a_xf 0 0 vdd_xf vdd_xf y_xf usc_inv_4_x
Cl_xf y_xf 0 1e-15

.control
set num_threads=1
* as0i0j6: A->Y negative_unate, no when, side -; index_1[0] 0.01 ns (ramp 16.66666667 ps), index_2[6] 0.563059 pF; windows to 6.633333333e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter cl_pr 5.63059e-13
alter cl_pf 5.63059e-13
alter cl_xr 5.63059e-13
alter cl_xf 5.63059e-13
tran 1p 6.643333333e-09 0 6.643333333e-12
meas tran d_as0i0j6p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i0j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i0j6p_r integ i(vdd_pr) from=1e-10 to=6.633333333e-09
meas tran v_as0i0j6p_r find v(y_pr) at=6.633333333e-09
meas tran d_as0i0j6p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i0j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i0j6p_f integ i(vdd_pf) from=1e-10 to=6.633333333e-09
meas tran v_as0i0j6p_f find v(y_pf) at=6.633333333e-09
meas tran d_as0i0j6x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i0j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i0j6x_r integ i(vdd_xr) from=1e-10 to=6.633333333e-09
meas tran v_as0i0j6x_r find v(y_xr) at=6.633333333e-09
meas tran d_as0i0j6x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i0j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i0j6x_f integ i(vdd_xf) from=1e-10 to=6.633333333e-09
meas tran v_as0i0j6x_f find v(y_xf) at=6.633333333e-09
destroy all
* as0i2j2: A->Y negative_unate, no when, side -; index_1[2] 0.0531329 ns (ramp 88.55483333 ps), index_2[2] 0.00520193 pF; windows to 8.325418327e-10 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter cl_pr 5.20193e-15
alter cl_pf 5.20193e-15
alter cl_xr 5.20193e-15
alter cl_xf 5.20193e-15
tran 1p 8.425418327e-10 0 8.425418327e-13
meas tran d_as0i2j2p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i2j2p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran q_as0i2j2p_r integ i(va_pr) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2p_r integ i(vdd_pr) from=1e-10 to=8.325418327e-10
meas tran v_as0i2j2p_r find v(y_pr) at=8.325418327e-10
meas tran d_as0i2j2p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i2j2p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran q_as0i2j2p_f integ i(va_pf) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2p_f integ i(vdd_pf) from=1e-10 to=8.325418327e-10
meas tran v_as0i2j2p_f find v(y_pf) at=8.325418327e-10
meas tran d_as0i2j2x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i2j2x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran q_as0i2j2x_r integ i(va_xr) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2x_r integ i(vdd_xr) from=1e-10 to=8.325418327e-10
meas tran v_as0i2j2x_r find v(y_xr) at=8.325418327e-10
meas tran d_as0i2j2x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i2j2x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran q_as0i2j2x_f integ i(va_xf) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2x_f integ i(vdd_xf) from=1e-10 to=8.325418327e-10
meas tran v_as0i2j2x_f find v(y_xf) at=8.325418327e-10
destroy all
* as0i2j6: A->Y negative_unate, no when, side -; index_1[2] 0.0531329 ns (ramp 88.55483333 ps), index_2[6] 0.563059 pF; windows to 6.777109667e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter cl_pr 5.63059e-13
alter cl_pf 5.63059e-13
alter cl_xr 5.63059e-13
alter cl_xf 5.63059e-13
tran 1p 6.787109667e-09 0 6.787109667e-12
meas tran d_as0i2j6p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i2j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i2j6p_r integ i(vdd_pr) from=1e-10 to=6.777109667e-09
meas tran v_as0i2j6p_r find v(y_pr) at=6.777109667e-09
meas tran d_as0i2j6p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i2j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i2j6p_f integ i(vdd_pf) from=1e-10 to=6.777109667e-09
meas tran v_as0i2j6p_f find v(y_pf) at=6.777109667e-09
meas tran d_as0i2j6x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i2j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i2j6x_r integ i(vdd_xr) from=1e-10 to=6.777109667e-09
meas tran v_as0i2j6x_r find v(y_xr) at=6.777109667e-09
meas tran d_as0i2j6x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i2j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i2j6x_f integ i(vdd_xf) from=1e-10 to=6.777109667e-09
meas tran v_as0i2j6x_f find v(y_xf) at=6.777109667e-09
destroy all
* as0i3j6: A->Y negative_unate, no when, side -; index_1[3] 0.122474 ns (ramp 204.1233333 ps), index_2[6] 0.563059 pF; windows to 7.008246667e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 3.041233333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 3.041233333e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 3.041233333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 3.041233333e-10 0 ]
alter cl_pr 5.63059e-13
alter cl_pf 5.63059e-13
alter cl_xr 5.63059e-13
alter cl_xf 5.63059e-13
tran 1p 7.018246667e-09 0 7.018246667e-12
meas tran d_as0i3j6p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i3j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i3j6p_r integ i(vdd_pr) from=1e-10 to=7.008246667e-09
meas tran v_as0i3j6p_r find v(y_pr) at=7.008246667e-09
meas tran d_as0i3j6p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i3j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i3j6p_f integ i(vdd_pf) from=1e-10 to=7.008246667e-09
meas tran v_as0i3j6p_f find v(y_pf) at=7.008246667e-09
meas tran d_as0i3j6x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i3j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i3j6x_r integ i(vdd_xr) from=1e-10 to=7.008246667e-09
meas tran v_as0i3j6x_r find v(y_xr) at=7.008246667e-09
meas tran d_as0i3j6x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i3j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i3j6x_f integ i(vdd_xf) from=1e-10 to=7.008246667e-09
meas tran v_as0i3j6x_f find v(y_xf) at=7.008246667e-09
destroy all
* as0i4j1: A->Y negative_unate, no when, side -; index_1[4] 0.282311 ns (ramp 470.5183333 ps), index_2[1] 0.00161275 pF; windows to 1.558222255e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter cl_pr 1.61275e-15
alter cl_pf 1.61275e-15
alter cl_xr 1.61275e-15
alter cl_xf 1.61275e-15
tran 1p 1.568222255e-09 0 1.568222255e-12
meas tran d_as0i4j1p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i4j1p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i4j1p_r integ i(vdd_pr) from=1e-10 to=1.558222255e-09
meas tran v_as0i4j1p_r find v(y_pr) at=1.558222255e-09
meas tran d_as0i4j1p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i4j1p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i4j1p_f integ i(vdd_pf) from=1e-10 to=1.558222255e-09
meas tran v_as0i4j1p_f find v(y_pf) at=1.558222255e-09
meas tran d_as0i4j1x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i4j1x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i4j1x_r integ i(vdd_xr) from=1e-10 to=1.558222255e-09
meas tran v_as0i4j1x_r find v(y_xr) at=1.558222255e-09
meas tran d_as0i4j1x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i4j1x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i4j1x_f integ i(vdd_xf) from=1e-10 to=1.558222255e-09
meas tran v_as0i4j1x_f find v(y_xf) at=1.558222255e-09
destroy all
* as0i4j6: A->Y negative_unate, no when, side -; index_1[4] 0.282311 ns (ramp 470.5183333 ps), index_2[6] 0.563059 pF; windows to 7.541036667e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter cl_pr 5.63059e-13
alter cl_pf 5.63059e-13
alter cl_xr 5.63059e-13
alter cl_xf 5.63059e-13
tran 1p 7.551036667e-09 0 7.551036667e-12
meas tran d_as0i4j6p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i4j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i4j6p_r integ i(vdd_pr) from=1e-10 to=7.541036667e-09
meas tran v_as0i4j6p_r find v(y_pr) at=7.541036667e-09
meas tran d_as0i4j6p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i4j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i4j6p_f integ i(vdd_pf) from=1e-10 to=7.541036667e-09
meas tran v_as0i4j6p_f find v(y_pf) at=7.541036667e-09
meas tran d_as0i4j6x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i4j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i4j6x_r integ i(vdd_xr) from=1e-10 to=7.541036667e-09
meas tran v_as0i4j6x_r find v(y_xr) at=7.541036667e-09
meas tran d_as0i4j6x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i4j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i4j6x_f integ i(vdd_xf) from=1e-10 to=7.541036667e-09
meas tran v_as0i4j6x_f find v(y_xf) at=7.541036667e-09
destroy all
* as0i6j6: A->Y negative_unate, no when, side -; index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.563059 pF; windows to 1.16e-08 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter cl_pr 5.63059e-13
alter cl_pf 5.63059e-13
alter cl_xr 5.63059e-13
alter cl_xf 5.63059e-13
tran 1p 1.161e-08 0 1.161e-11
meas tran d_as0i6j6p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i6j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i6j6p_r integ i(vdd_pr) from=1e-10 to=1.16e-08
meas tran v_as0i6j6p_r find v(y_pr) at=1.16e-08
meas tran d_as0i6j6p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i6j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i6j6p_f integ i(vdd_pf) from=1e-10 to=1.16e-08
meas tran v_as0i6j6p_f find v(y_pf) at=1.16e-08
meas tran d_as0i6j6x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i6j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i6j6x_r integ i(vdd_xr) from=1e-10 to=1.16e-08
meas tran v_as0i6j6x_r find v(y_xr) at=1.16e-08
meas tran d_as0i6j6x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i6j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i6j6x_f integ i(vdd_xf) from=1e-10 to=1.16e-08
meas tran v_as0i6j6x_f find v(y_xf) at=1.16e-08
destroy all
* leakage: operating points at gmin and abstol 1e-18, then ngspice's defaults again
option gmin=1e-18 abstol=1e-18
alter @va_pr[pwl] = [ 0 0 1 0 ]
alter @va_xr[pwl] = [ 0 0 1 0 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
op
let l_l0p = i(vdd_pr)
print l_l0p
let l_l0x = i(vdd_xr)
print l_l0x
let l_l1p = i(vdd_pf)
print l_l1p
let l_l1x = i(vdd_xf)
print l_l1x
destroy all
option gmin=1e-12 abstol=1e-12
* am0l: A->Y negative_unate, side -; slew 1.5 ns (ramp 2500 ps), load the bracket's low end
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter cl_pr 7.271e-13
alter cl_pf 7.271e-13
alter cl_xr 5.501e-13
alter cl_xf 5.501e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_am0pl_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran t_am0pl_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran t_am0xl_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran t_am0xl_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
destroy all
* am0h: A->Y negative_unate, side -; slew 1.5 ns (ramp 2500 ps), load the bracket's high end
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter cl_pr 7.48913e-13
alter cl_pf 7.48913e-13
alter cl_xr 5.66603e-13
alter cl_xf 5.66603e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_am0ph_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran t_am0ph_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran t_am0xh_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran t_am0xh_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
destroy all
echo "@@done"
quit
.endc
.end
