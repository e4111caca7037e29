* usc_nand2_2 -- coverage deck of the independent check, written by
* tests/cases/indep/make_cover.tcl (tests/cover.test).  Nothing of
* lib/uscal/ or templates/ made it.  The test writes into the run folder
* models.sp (the kit's .lib line, tt section), cell.sp (the plain netlist
* cells/sky130A/usc_nand2_2.sp) and cell_x.sp (the netlist extracted from the
* twin's layout, its subcircuit renamed usc_nand2_2_x).
*
* The circuit: four copies of the cell, pr and pf plain, xr and xf
* extracted, each with a source of its own on every input, a supply of
* its own (Vdd_<copy>, 1.8 V, on VPWR and VPB; VGND and VNB on 0) and a
* load Cl_<copy>.  The .control block sets the sources and loads with
* alter for each step and runs it: 22 transients, each from its own DC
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
*| timing as0i0j6p A Y negative_unate - B=1 plain 0,6 0.01 0.295725 no
*| internal as0i0j6p A Y negative_unate - B=1 plain 0,6 0.01 0.295725 0.295725 lib
*| timing as0i0j6x A Y negative_unate - B=1 extracted 0,6 0.01 0.295725 no
*| internal as0i0j6x A Y negative_unate - B=1 extracted 0,6 0.01 0.295725 0.295725 lib
*| timing as0i1j5p A Y negative_unate - B=1 plain 1,5 0.0230506 0.102071 no
*| internal as0i1j5p A Y negative_unate - B=1 plain 1,5 0.0230506 0.102071 0.295725 lib
*| timing as0i1j5x A Y negative_unate - B=1 extracted 1,5 0.0230506 0.102071 no
*| internal as0i1j5x A Y negative_unate - B=1 extracted 1,5 0.0230506 0.102071 0.295725 lib
*| timing as0i2j2p A Y negative_unate - B=1 plain 2,2 0.0531329 0.00419704 yes
*| internal as0i2j2p A Y negative_unate - B=1 plain 2,2 0.0531329 0.00419704 0.295725 lib
*| timing as0i2j2x A Y negative_unate - B=1 extracted 2,2 0.0531329 0.00419704 yes
*| internal as0i2j2x A Y negative_unate - B=1 extracted 2,2 0.0531329 0.00419704 0.295725 lib
*| timing as0i2j6p A Y negative_unate - B=1 plain 2,6 0.0531329 0.295725 no
*| internal as0i2j6p A Y negative_unate - B=1 plain 2,6 0.0531329 0.295725 0.295725 lib
*| timing as0i2j6x A Y negative_unate - B=1 extracted 2,6 0.0531329 0.295725 no
*| internal as0i2j6x A Y negative_unate - B=1 extracted 2,6 0.0531329 0.295725 0.295725 lib
*| timing as0i6j0p A Y negative_unate - B=1 plain 6,0 1.5 0.0005 no
*| internal as0i6j0p A Y negative_unate - B=1 plain 6,0 1.5 0.0005 0.295725 lib
*| timing as0i6j0x A Y negative_unate - B=1 extracted 6,0 1.5 0.0005 no
*| internal as0i6j0x A Y negative_unate - B=1 extracted 6,0 1.5 0.0005 0.295725 lib
*| timing as0i6j6p A Y negative_unate - B=1 plain 6,6 1.5 0.295725 no
*| internal as0i6j6p A Y negative_unate - B=1 plain 6,6 1.5 0.295725 0.295725 lib
*| timing as0i6j6x A Y negative_unate - B=1 extracted 6,6 1.5 0.295725 no
*| internal as0i6j6x A Y negative_unate - B=1 extracted 6,6 1.5 0.295725 0.295725 lib
*| input an0k0p A B=0 plain 0 0.01 0.0005
*| input an0k0x A B=0 extracted 0 0.01 0.0005
*| input an0k2p A B=0 plain 2 0.0531329 0.0005
*| input an0k2x A B=0 extracted 2 0.0531329 0.0005
*| input an0k5p A B=0 plain 5 0.650743 0.0005
*| input an0k5x A B=0 extracted 5 0.650743 0.0005
*| timing bs0i0j0p B Y negative_unate - A=1 plain 0,0 0.01 0.0005 no
*| internal bs0i0j0p B Y negative_unate - A=1 plain 0,0 0.01 0.0005 0.295725 lib
*| timing bs0i0j0x B Y negative_unate - A=1 extracted 0,0 0.01 0.0005 no
*| internal bs0i0j0x B Y negative_unate - A=1 extracted 0,0 0.01 0.0005 0.295725 lib
*| timing bs0i1j2p B Y negative_unate - A=1 plain 1,2 0.0230506 0.00419704 no
*| internal bs0i1j2p B Y negative_unate - A=1 plain 1,2 0.0230506 0.00419704 0.295725 lib
*| timing bs0i1j2x B Y negative_unate - A=1 extracted 1,2 0.0230506 0.00419704 no
*| internal bs0i1j2x B Y negative_unate - A=1 extracted 1,2 0.0230506 0.00419704 0.295725 lib
*| timing bs0i1j6p B Y negative_unate - A=1 plain 1,6 0.0230506 0.295725 no
*| internal bs0i1j6p B Y negative_unate - A=1 plain 1,6 0.0230506 0.295725 0.295725 lib
*| timing bs0i1j6x B Y negative_unate - A=1 extracted 1,6 0.0230506 0.295725 no
*| internal bs0i1j6x B Y negative_unate - A=1 extracted 1,6 0.0230506 0.295725 0.295725 lib
*| timing bs0i2j2p B Y negative_unate - A=1 plain 2,2 0.0531329 0.00419704 yes
*| internal bs0i2j2p B Y negative_unate - A=1 plain 2,2 0.0531329 0.00419704 0.295725 lib
*| timing bs0i2j2x B Y negative_unate - A=1 extracted 2,2 0.0531329 0.00419704 yes
*| internal bs0i2j2x B Y negative_unate - A=1 extracted 2,2 0.0531329 0.00419704 0.295725 lib
*| timing bs0i4j6p B Y negative_unate - A=1 plain 4,6 0.282311 0.295725 no
*| internal bs0i4j6p B Y negative_unate - A=1 plain 4,6 0.282311 0.295725 0.295725 lib
*| timing bs0i4j6x B Y negative_unate - A=1 extracted 4,6 0.282311 0.295725 no
*| internal bs0i4j6x B Y negative_unate - A=1 extracted 4,6 0.282311 0.295725 0.295725 lib
*| timing bs0i6j6p B Y negative_unate - A=1 plain 6,6 1.5 0.295725 no
*| internal bs0i6j6p B Y negative_unate - A=1 plain 6,6 1.5 0.295725 0.295725 lib
*| timing bs0i6j6x B Y negative_unate - A=1 extracted 6,6 1.5 0.295725 no
*| internal bs0i6j6x B Y negative_unate - A=1 extracted 6,6 1.5 0.295725 0.295725 lib
*| input bn0k0p B A=0 plain 0 0.01 0.0005
*| input bn0k0x B A=0 extracted 0 0.01 0.0005
*| input bn0k4p B A=0 plain 4 0.282311 0.0005
*| input bn0k4x B A=0 extracted 4 0.282311 0.0005
*| input bn0k5p B A=0 plain 5 0.650743 0.0005
*| input bn0k5x B A=0 extracted 5 0.650743 0.0005
*| leakage l00p !A&!B A=0,B=0 plain
*| leakage l00x !A&!B A=0,B=0 extracted
*| leakage l01p !A&B A=0,B=1 plain
*| leakage l01x !A&B A=0,B=1 extracted
*| leakage l10p A&!B A=1,B=0 plain
*| leakage l10x A&!B A=1,B=0 extracted
*| leakage l11p A&B A=1,B=1 plain
*| leakage l11x A&B A=1,B=1 extracted
*| limit am0p usc_nand2_2 A Y negative_unate B=1 plain 1.5 0.3623 0.373169
*| limit am0x usc_nand2_2 A Y negative_unate B=1 extracted 1.5 0.2914 0.300142
*| limit bm0p usc_nand2_2 B Y negative_unate A=1 plain 1.5 0.3623 0.373169
*| limit bm0x usc_nand2_2 B Y negative_unate A=1 extracted 1.5 0.2914 0.300142

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25

Va_pr a_pr 0 PWL(0 0 1 0)
Vb_pr b_pr 0 PWL(0 0 1 0)
Vdd_pr vdd_pr 0 1.8
Xpr a_pr b_pr 0 0 vdd_pr vdd_pr y_pr usc_nand2_2
Cl_pr y_pr 0 1e-15
Va_pf a_pf 0 PWL(0 0 1 0)
Vb_pf b_pf 0 PWL(0 0 1 0)
Vdd_pf vdd_pf 0 1.8
Xpf a_pf b_pf 0 0 vdd_pf vdd_pf y_pf usc_nand2_2
Cl_pf y_pf 0 1e-15
Va_xr a_xr 0 PWL(0 0 1 0)
Vb_xr b_xr 0 PWL(0 0 1 0)
Vdd_xr vdd_xr 0 1.8
Xxr a_xr b_xr 0 0 vdd_xr vdd_xr y_xr usc_nand2_2_x
Cl_xr y_xr 0 1e-15
Va_xf a_xf 0 PWL(0 0 1 0)
Vb_xf b_xf 0 PWL(0 0 1 0)
Vdd_xf vdd_xf 0 1.8
Xxf a_xf b_xf 0 0 vdd_xf vdd_xf y_xf usc_nand2_2_x
Cl_xf y_xf 0 1e-15

.control
set num_threads=1
* as0i0j6: A->Y negative_unate, no when, side B=1; index_1[0] 0.01 ns (ramp 16.66666667 ps), index_2[6] 0.295725 pF; windows to 6.633333333e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 2.95725e-13
alter cl_pf 2.95725e-13
alter cl_xr 2.95725e-13
alter cl_xf 2.95725e-13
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
* as0i1j5: A->Y negative_unate, no when, side B=1; index_1[1] 0.0230506 ns (ramp 38.41766667 ps), index_2[5] 0.102071 pF; windows to 2.747766097e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.384176667e-10 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.384176667e-10 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.384176667e-10 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.384176667e-10 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 1.02071e-13
alter cl_pf 1.02071e-13
alter cl_xr 1.02071e-13
alter cl_xf 1.02071e-13
tran 1p 2.757766097e-09 0 2.757766097e-12
meas tran d_as0i1j5p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i1j5p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i1j5p_r integ i(vdd_pr) from=1e-10 to=2.747766097e-09
meas tran v_as0i1j5p_r find v(y_pr) at=2.747766097e-09
meas tran d_as0i1j5p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i1j5p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i1j5p_f integ i(vdd_pf) from=1e-10 to=2.747766097e-09
meas tran v_as0i1j5p_f find v(y_pf) at=2.747766097e-09
meas tran d_as0i1j5x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i1j5x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i1j5x_r integ i(vdd_xr) from=1e-10 to=2.747766097e-09
meas tran v_as0i1j5x_r find v(y_xr) at=2.747766097e-09
meas tran d_as0i1j5x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i1j5x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i1j5x_f integ i(vdd_xf) from=1e-10 to=2.747766097e-09
meas tran v_as0i1j5x_f find v(y_xf) at=2.747766097e-09
destroy all
* as0i2j2: A->Y negative_unate, no when, side B=1; index_1[2] 0.0531329 ns (ramp 88.55483333 ps), index_2[2] 0.00419704 pF; windows to 8.622639147e-10 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 4.19704e-15
alter cl_pf 4.19704e-15
alter cl_xr 4.19704e-15
alter cl_xf 4.19704e-15
tran 1p 8.722639147e-10 0 8.722639147e-13
meas tran d_as0i2j2p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i2j2p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran q_as0i2j2p_r integ i(va_pr) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2p_r integ i(vdd_pr) from=1e-10 to=8.622639147e-10
meas tran v_as0i2j2p_r find v(y_pr) at=8.622639147e-10
meas tran d_as0i2j2p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i2j2p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran q_as0i2j2p_f integ i(va_pf) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2p_f integ i(vdd_pf) from=1e-10 to=8.622639147e-10
meas tran v_as0i2j2p_f find v(y_pf) at=8.622639147e-10
meas tran d_as0i2j2x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i2j2x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran q_as0i2j2x_r integ i(va_xr) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2x_r integ i(vdd_xr) from=1e-10 to=8.622639147e-10
meas tran v_as0i2j2x_r find v(y_xr) at=8.622639147e-10
meas tran d_as0i2j2x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i2j2x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran q_as0i2j2x_f integ i(va_xf) from=1.177109667e-10 to=1.708438667e-10
meas tran e_as0i2j2x_f integ i(vdd_xf) from=1e-10 to=8.622639147e-10
meas tran v_as0i2j2x_f find v(y_xf) at=8.622639147e-10
destroy all
* as0i2j6: A->Y negative_unate, no when, side B=1; index_1[2] 0.0531329 ns (ramp 88.55483333 ps), index_2[6] 0.295725 pF; windows to 6.777109667e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 2.95725e-13
alter cl_pf 2.95725e-13
alter cl_xr 2.95725e-13
alter cl_xf 2.95725e-13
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
* as0i6j0: A->Y negative_unate, no when, side B=1; index_1[6] 1.5 ns (ramp 2500 ps), index_2[0] 0.0005 pF; windows to 5.61014456e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 5.62014456e-09 0 5.62014456e-12
meas tran d_as0i6j0p_r trig v(a_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_as0i6j0p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_as0i6j0p_r integ i(vdd_pr) from=1e-10 to=5.61014456e-09
meas tran v_as0i6j0p_r find v(y_pr) at=5.61014456e-09
meas tran d_as0i6j0p_f trig v(a_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_as0i6j0p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_as0i6j0p_f integ i(vdd_pf) from=1e-10 to=5.61014456e-09
meas tran v_as0i6j0p_f find v(y_pf) at=5.61014456e-09
meas tran d_as0i6j0x_r trig v(a_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_as0i6j0x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_as0i6j0x_r integ i(vdd_xr) from=1e-10 to=5.61014456e-09
meas tran v_as0i6j0x_r find v(y_xr) at=5.61014456e-09
meas tran d_as0i6j0x_f trig v(a_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_as0i6j0x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_as0i6j0x_f integ i(vdd_xf) from=1e-10 to=5.61014456e-09
meas tran v_as0i6j0x_f find v(y_xf) at=5.61014456e-09
destroy all
* as0i6j6: A->Y negative_unate, no when, side B=1; index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.295725 pF; windows to 1.16e-08 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 2.95725e-13
alter cl_pf 2.95725e-13
alter cl_xr 2.95725e-13
alter cl_xf 2.95725e-13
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
* an0k0: input A toggles, Y stays, side B=0; index_1[0] 0.01 ns (ramp 16.66666667 ps), load index_2[0] 0.0005 pF; window to 6.333333333e-10 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1 0 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @vb_pf[pwl] = [ 0 0 1 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1 0 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @vb_xf[pwl] = [ 0 0 1 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 6.433333333e-10 0 6.433333333e-13
meas tran e_an0k0p_r integ i(vdd_pr) from=1e-10 to=6.333333333e-10
meas tran e_an0k0p_f integ i(vdd_pf) from=1e-10 to=6.333333333e-10
meas tran e_an0k0x_r integ i(vdd_xr) from=1e-10 to=6.333333333e-10
meas tran e_an0k0x_f integ i(vdd_xf) from=1e-10 to=6.333333333e-10
destroy all
* an0k2: input A toggles, Y stays, side B=0; index_1[2] 0.0531329 ns (ramp 88.55483333 ps), load index_2[0] 0.0005 pF; window to 7.771096667e-10 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1 0 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @vb_pf[pwl] = [ 0 0 1 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1 0 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @vb_xf[pwl] = [ 0 0 1 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 7.871096667e-10 0 7.871096667e-13
meas tran e_an0k2p_r integ i(vdd_pr) from=1e-10 to=7.771096667e-10
meas tran e_an0k2p_f integ i(vdd_pf) from=1e-10 to=7.771096667e-10
meas tran e_an0k2x_r integ i(vdd_xr) from=1e-10 to=7.771096667e-10
meas tran e_an0k2x_f integ i(vdd_xf) from=1e-10 to=7.771096667e-10
destroy all
* an0k5: input A toggles, Y stays, side B=0; index_1[5] 0.650743 ns (ramp 1084.571667 ps), load index_2[0] 0.0005 pF; window to 2.769143333e-09 s
alter @va_pr[pwl] = [ 0 0 1e-10 0 1.184571667e-09 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1 0 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 1.184571667e-09 0 ]
alter @vb_pf[pwl] = [ 0 0 1 0 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 1.184571667e-09 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1 0 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 1.184571667e-09 0 ]
alter @vb_xf[pwl] = [ 0 0 1 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 2.779143333e-09 0 2.779143333e-12
meas tran e_an0k5p_r integ i(vdd_pr) from=1e-10 to=2.769143333e-09
meas tran e_an0k5p_f integ i(vdd_pf) from=1e-10 to=2.769143333e-09
meas tran e_an0k5x_r integ i(vdd_xr) from=1e-10 to=2.769143333e-09
meas tran e_an0k5x_f integ i(vdd_xf) from=1e-10 to=2.769143333e-09
destroy all
* bs0i0j0: B->Y negative_unate, no when, side A=1; index_1[0] 0.01 ns (ramp 16.66666667 ps), index_2[0] 0.0005 pF; windows to 6.434778933e-10 s
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 6.534778933e-10 0 6.534778933e-13
meas tran d_bs0i0j0p_r trig v(b_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_bs0i0j0p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_bs0i0j0p_r integ i(vdd_pr) from=1e-10 to=6.434778933e-10
meas tran v_bs0i0j0p_r find v(y_pr) at=6.434778933e-10
meas tran d_bs0i0j0p_f trig v(b_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_bs0i0j0p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_bs0i0j0p_f integ i(vdd_pf) from=1e-10 to=6.434778933e-10
meas tran v_bs0i0j0p_f find v(y_pf) at=6.434778933e-10
meas tran d_bs0i0j0x_r trig v(b_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_bs0i0j0x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_bs0i0j0x_r integ i(vdd_xr) from=1e-10 to=6.434778933e-10
meas tran v_bs0i0j0x_r find v(y_xr) at=6.434778933e-10
meas tran d_bs0i0j0x_f trig v(b_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_bs0i0j0x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_bs0i0j0x_f integ i(vdd_xf) from=1e-10 to=6.434778933e-10
meas tran v_bs0i0j0x_f find v(y_xf) at=6.434778933e-10
destroy all
* bs0i1j2: B->Y negative_unate, no when, side A=1; index_1[1] 0.0230506 ns (ramp 38.41766667 ps), index_2[2] 0.00419704 pF; windows to 7.619895814e-10 s
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 1.384176667e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 1.384176667e-10 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 1.384176667e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 1.384176667e-10 0 ]
alter cl_pr 4.19704e-15
alter cl_pf 4.19704e-15
alter cl_xr 4.19704e-15
alter cl_xf 4.19704e-15
tran 1p 7.719895814e-10 0 7.719895814e-13
meas tran d_bs0i1j2p_r trig v(b_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_bs0i1j2p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_bs0i1j2p_r integ i(vdd_pr) from=1e-10 to=7.619895814e-10
meas tran v_bs0i1j2p_r find v(y_pr) at=7.619895814e-10
meas tran d_bs0i1j2p_f trig v(b_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_bs0i1j2p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_bs0i1j2p_f integ i(vdd_pf) from=1e-10 to=7.619895814e-10
meas tran v_bs0i1j2p_f find v(y_pf) at=7.619895814e-10
meas tran d_bs0i1j2x_r trig v(b_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_bs0i1j2x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_bs0i1j2x_r integ i(vdd_xr) from=1e-10 to=7.619895814e-10
meas tran v_bs0i1j2x_r find v(y_xr) at=7.619895814e-10
meas tran d_bs0i1j2x_f trig v(b_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_bs0i1j2x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_bs0i1j2x_f integ i(vdd_xf) from=1e-10 to=7.619895814e-10
meas tran v_bs0i1j2x_f find v(y_xf) at=7.619895814e-10
destroy all
* bs0i1j6: B->Y negative_unate, no when, side A=1; index_1[1] 0.0230506 ns (ramp 38.41766667 ps), index_2[6] 0.295725 pF; windows to 6.676835333e-09 s
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 1.384176667e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 1.384176667e-10 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 1.384176667e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 1.384176667e-10 0 ]
alter cl_pr 2.95725e-13
alter cl_pf 2.95725e-13
alter cl_xr 2.95725e-13
alter cl_xf 2.95725e-13
tran 1p 6.686835333e-09 0 6.686835333e-12
meas tran d_bs0i1j6p_r trig v(b_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_bs0i1j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_bs0i1j6p_r integ i(vdd_pr) from=1e-10 to=6.676835333e-09
meas tran v_bs0i1j6p_r find v(y_pr) at=6.676835333e-09
meas tran d_bs0i1j6p_f trig v(b_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_bs0i1j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_bs0i1j6p_f integ i(vdd_pf) from=1e-10 to=6.676835333e-09
meas tran v_bs0i1j6p_f find v(y_pf) at=6.676835333e-09
meas tran d_bs0i1j6x_r trig v(b_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_bs0i1j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_bs0i1j6x_r integ i(vdd_xr) from=1e-10 to=6.676835333e-09
meas tran v_bs0i1j6x_r find v(y_xr) at=6.676835333e-09
meas tran d_bs0i1j6x_f trig v(b_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_bs0i1j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_bs0i1j6x_f integ i(vdd_xf) from=1e-10 to=6.676835333e-09
meas tran v_bs0i1j6x_f find v(y_xf) at=6.676835333e-09
destroy all
* bs0i2j2: B->Y negative_unate, no when, side A=1; index_1[2] 0.0531329 ns (ramp 88.55483333 ps), index_2[2] 0.00419704 pF; windows to 8.622639147e-10 s
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 1.885548333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 1.885548333e-10 0 ]
alter cl_pr 4.19704e-15
alter cl_pf 4.19704e-15
alter cl_xr 4.19704e-15
alter cl_xf 4.19704e-15
tran 1p 8.722639147e-10 0 8.722639147e-13
meas tran d_bs0i2j2p_r trig v(b_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_bs0i2j2p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran q_bs0i2j2p_r integ i(vb_pr) from=1.177109667e-10 to=1.708438667e-10
meas tran e_bs0i2j2p_r integ i(vdd_pr) from=1e-10 to=8.622639147e-10
meas tran v_bs0i2j2p_r find v(y_pr) at=8.622639147e-10
meas tran d_bs0i2j2p_f trig v(b_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_bs0i2j2p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran q_bs0i2j2p_f integ i(vb_pf) from=1.177109667e-10 to=1.708438667e-10
meas tran e_bs0i2j2p_f integ i(vdd_pf) from=1e-10 to=8.622639147e-10
meas tran v_bs0i2j2p_f find v(y_pf) at=8.622639147e-10
meas tran d_bs0i2j2x_r trig v(b_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_bs0i2j2x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran q_bs0i2j2x_r integ i(vb_xr) from=1.177109667e-10 to=1.708438667e-10
meas tran e_bs0i2j2x_r integ i(vdd_xr) from=1e-10 to=8.622639147e-10
meas tran v_bs0i2j2x_r find v(y_xr) at=8.622639147e-10
meas tran d_bs0i2j2x_f trig v(b_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_bs0i2j2x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran q_bs0i2j2x_f integ i(vb_xf) from=1.177109667e-10 to=1.708438667e-10
meas tran e_bs0i2j2x_f integ i(vdd_xf) from=1e-10 to=8.622639147e-10
meas tran v_bs0i2j2x_f find v(y_xf) at=8.622639147e-10
destroy all
* bs0i4j6: B->Y negative_unate, no when, side A=1; index_1[4] 0.282311 ns (ramp 470.5183333 ps), index_2[6] 0.295725 pF; windows to 7.541036667e-09 s
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter cl_pr 2.95725e-13
alter cl_pf 2.95725e-13
alter cl_xr 2.95725e-13
alter cl_xf 2.95725e-13
tran 1p 7.551036667e-09 0 7.551036667e-12
meas tran d_bs0i4j6p_r trig v(b_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_bs0i4j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_bs0i4j6p_r integ i(vdd_pr) from=1e-10 to=7.541036667e-09
meas tran v_bs0i4j6p_r find v(y_pr) at=7.541036667e-09
meas tran d_bs0i4j6p_f trig v(b_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_bs0i4j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_bs0i4j6p_f integ i(vdd_pf) from=1e-10 to=7.541036667e-09
meas tran v_bs0i4j6p_f find v(y_pf) at=7.541036667e-09
meas tran d_bs0i4j6x_r trig v(b_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_bs0i4j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_bs0i4j6x_r integ i(vdd_xr) from=1e-10 to=7.541036667e-09
meas tran v_bs0i4j6x_r find v(y_xr) at=7.541036667e-09
meas tran d_bs0i4j6x_f trig v(b_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_bs0i4j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_bs0i4j6x_f integ i(vdd_xf) from=1e-10 to=7.541036667e-09
meas tran v_bs0i4j6x_f find v(y_xf) at=7.541036667e-09
destroy all
* bs0i6j6: B->Y negative_unate, no when, side A=1; index_1[6] 1.5 ns (ramp 2500 ps), index_2[6] 0.295725 pF; windows to 1.16e-08 s
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter cl_pr 2.95725e-13
alter cl_pf 2.95725e-13
alter cl_xr 2.95725e-13
alter cl_xf 2.95725e-13
tran 1p 1.161e-08 0 1.161e-11
meas tran d_bs0i6j6p_r trig v(b_pr) val=0.9 rise=1 targ v(y_pr) val=0.9 fall=1
meas tran t_bs0i6j6p_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran e_bs0i6j6p_r integ i(vdd_pr) from=1e-10 to=1.16e-08
meas tran v_bs0i6j6p_r find v(y_pr) at=1.16e-08
meas tran d_bs0i6j6p_f trig v(b_pf) val=0.9 fall=1 targ v(y_pf) val=0.9 rise=1
meas tran t_bs0i6j6p_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran e_bs0i6j6p_f integ i(vdd_pf) from=1e-10 to=1.16e-08
meas tran v_bs0i6j6p_f find v(y_pf) at=1.16e-08
meas tran d_bs0i6j6x_r trig v(b_xr) val=0.9 rise=1 targ v(y_xr) val=0.9 fall=1
meas tran t_bs0i6j6x_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran e_bs0i6j6x_r integ i(vdd_xr) from=1e-10 to=1.16e-08
meas tran v_bs0i6j6x_r find v(y_xr) at=1.16e-08
meas tran d_bs0i6j6x_f trig v(b_xf) val=0.9 fall=1 targ v(y_xf) val=0.9 rise=1
meas tran t_bs0i6j6x_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
meas tran e_bs0i6j6x_f integ i(vdd_xf) from=1e-10 to=1.16e-08
meas tran v_bs0i6j6x_f find v(y_xf) at=1.16e-08
destroy all
* bn0k0: input B toggles, Y stays, side A=0; index_1[0] 0.01 ns (ramp 16.66666667 ps), load index_2[0] 0.0005 pF; window to 6.333333333e-10 s
alter @va_pr[pwl] = [ 0 0 1 0 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @va_pf[pwl] = [ 0 0 1 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1 0 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 1.166666667e-10 1.8 ]
alter @va_xf[pwl] = [ 0 0 1 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 1.166666667e-10 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 6.433333333e-10 0 6.433333333e-13
meas tran e_bn0k0p_r integ i(vdd_pr) from=1e-10 to=6.333333333e-10
meas tran e_bn0k0p_f integ i(vdd_pf) from=1e-10 to=6.333333333e-10
meas tran e_bn0k0x_r integ i(vdd_xr) from=1e-10 to=6.333333333e-10
meas tran e_bn0k0x_f integ i(vdd_xf) from=1e-10 to=6.333333333e-10
destroy all
* bn0k4: input B toggles, Y stays, side A=0; index_1[4] 0.282311 ns (ramp 470.5183333 ps), load index_2[0] 0.0005 pF; window to 1.541036667e-09 s
alter @va_pr[pwl] = [ 0 0 1 0 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_pf[pwl] = [ 0 0 1 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter @va_xr[pwl] = [ 0 0 1 0 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 5.705183333e-10 1.8 ]
alter @va_xf[pwl] = [ 0 0 1 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 5.705183333e-10 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 1.551036667e-09 0 1.551036667e-12
meas tran e_bn0k4p_r integ i(vdd_pr) from=1e-10 to=1.541036667e-09
meas tran e_bn0k4p_f integ i(vdd_pf) from=1e-10 to=1.541036667e-09
meas tran e_bn0k4x_r integ i(vdd_xr) from=1e-10 to=1.541036667e-09
meas tran e_bn0k4x_f integ i(vdd_xf) from=1e-10 to=1.541036667e-09
destroy all
* bn0k5: input B toggles, Y stays, side A=0; index_1[5] 0.650743 ns (ramp 1084.571667 ps), load index_2[0] 0.0005 pF; window to 2.769143333e-09 s
alter @va_pr[pwl] = [ 0 0 1 0 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 1.184571667e-09 1.8 ]
alter @va_pf[pwl] = [ 0 0 1 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 1.184571667e-09 0 ]
alter @va_xr[pwl] = [ 0 0 1 0 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 1.184571667e-09 1.8 ]
alter @va_xf[pwl] = [ 0 0 1 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 1.184571667e-09 0 ]
alter cl_pr 5e-16
alter cl_pf 5e-16
alter cl_xr 5e-16
alter cl_xf 5e-16
tran 1p 2.779143333e-09 0 2.779143333e-12
meas tran e_bn0k5p_r integ i(vdd_pr) from=1e-10 to=2.769143333e-09
meas tran e_bn0k5p_f integ i(vdd_pf) from=1e-10 to=2.769143333e-09
meas tran e_bn0k5x_r integ i(vdd_xr) from=1e-10 to=2.769143333e-09
meas tran e_bn0k5x_f integ i(vdd_xf) from=1e-10 to=2.769143333e-09
destroy all
* leakage: operating points at gmin and abstol 1e-18, then ngspice's defaults again
option gmin=1e-18 abstol=1e-18
alter @va_pr[pwl] = [ 0 0 1 0 ]
alter @vb_pr[pwl] = [ 0 0 1 0 ]
alter @va_xr[pwl] = [ 0 0 1 0 ]
alter @vb_xr[pwl] = [ 0 0 1 0 ]
alter @va_pf[pwl] = [ 0 0 1 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 0 1 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
op
let l_l00p = i(vdd_pr)
print l_l00p
let l_l00x = i(vdd_xr)
print l_l00x
let l_l01p = i(vdd_pf)
print l_l01p
let l_l01x = i(vdd_xf)
print l_l01x
destroy all
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1 0 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
op
let l_l10p = i(vdd_pr)
print l_l10p
let l_l10x = i(vdd_xr)
print l_l10x
let l_l11p = i(vdd_pf)
print l_l11p
let l_l11x = i(vdd_xf)
print l_l11x
destroy all
option gmin=1e-12 abstol=1e-12
* am0l: A->Y negative_unate, side B=1; slew 1.5 ns (ramp 2500 ps), load the bracket's low end
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 3.623e-13
alter cl_pf 3.623e-13
alter cl_xr 2.914e-13
alter cl_xf 2.914e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_am0pl_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran t_am0pl_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran t_am0xl_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran t_am0xl_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
destroy all
* am0h: A->Y negative_unate, side B=1; slew 1.5 ns (ramp 2500 ps), load the bracket's high end
alter @va_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @vb_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @vb_xf[pwl] = [ 0 1.8 1 1.8 ]
alter cl_pr 3.73169e-13
alter cl_pf 3.73169e-13
alter cl_xr 3.00142e-13
alter cl_xf 3.00142e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_am0ph_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran t_am0ph_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran t_am0xh_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran t_am0xh_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
destroy all
* bm0l: B->Y negative_unate, side A=1; slew 1.5 ns (ramp 2500 ps), load the bracket's low end
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter cl_pr 3.623e-13
alter cl_pf 3.623e-13
alter cl_xr 2.914e-13
alter cl_xf 2.914e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_bm0pl_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran t_bm0pl_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran t_bm0xl_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran t_bm0xl_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
destroy all
* bm0h: B->Y negative_unate, side A=1; slew 1.5 ns (ramp 2500 ps), load the bracket's high end
alter @va_pr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_pf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_pf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter @va_xr[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.8 ]
alter @va_xf[pwl] = [ 0 1.8 1 1.8 ]
alter @vb_xf[pwl] = [ 0 1.8 1e-10 1.8 2.6e-09 0 ]
alter cl_pr 3.73169e-13
alter cl_pf 3.73169e-13
alter cl_xr 3.00142e-13
alter cl_xf 3.00142e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_bm0ph_r trig v(y_pr) val=1.44 fall=1 targ v(y_pr) val=0.36 fall=1
meas tran t_bm0ph_f trig v(y_pf) val=0.36 rise=1 targ v(y_pf) val=1.44 rise=1
meas tran t_bm0xh_r trig v(y_xr) val=1.44 fall=1 targ v(y_xr) val=0.36 fall=1
meas tran t_bm0xh_f trig v(y_xf) val=0.36 rise=1 targ v(y_xf) val=1.44 rise=1
destroy all
echo "@@done"
quit
.endc
.end
