* cover_grid_5x7 -- coverage deck of the independent check at tt_063C_1v47,
* written by tests/cases/indep/make_cover.tcl (tests/grid.test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, section tt) and, per
* cell, <cell>.sp (its plain netlist) and <cell>_x.sp (the netlist
* extracted from the twin's layout in the section's RC style, its
* subcircuit renamed <cell>_x).
*
* The circuit and the measures are those of the typical corner's decks
* (cover_<cell>.sp), per cell: four copies, pr and pf plain, xr and xf
* extracted, named with the cell's prefix (nand22_),
* each input on a source of its own, a supply of its own on VPWR and VPB,
* a load of its own; 21 transients and the leakage operating points.
*
* Why each number is what it is (the kit's hd library header of the
* corner; an off-grid corner's is its shipped neighbour's with the
* corner's own voltage and temperature):
*   1.47 V, .temp 63  operating_conditions voltage and temperature
*   0.735 V           input_ and output_threshold_pct_rise/fall 50 %
*   0.294 V, 1.176 V   slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       linear from 0.1 ns, 0-100 % in slew / 0.6
*   window            0.1 ns + 2 ramps + 0.5 ns + 6 ns times the load's
*                     share of the grid's largest load (an input's own
*                     energy: without the last term); the transient stops
*                     10 ps after it, its largest step the stop time over
*                     1000
*   leakage           an operating point per input state at gmin and
*                     abstol 1e-18
*   max_capacitance   the output's transition at the inputs'
*                     max_transition, the load at the low end of the
*                     bracket (the max_capacitance the library stated when
*                     the deck was written) and at 1.03 times it
*
*| timing   id related pin sense when side variant k slew(ns) load(pF) cap
*| internal id related pin sense when side variant k slew(ns) load(pF) last(pF) input
*| input    id pin side variant k slew(ns) load(pF)
*| leakage  id when side variant
*| limit    id cell related pin sense side variant slew(ns) low(pF) high(pF)
*| timing nand22_as0i0j6p A Y negative_unate - B=1 plain 0,6 0.015 0.25 no
*| internal nand22_as0i0j6p A Y negative_unate - B=1 plain 0,6 0.015 0.25 0.25 lib
*| timing nand22_as0i0j6x A Y negative_unate - B=1 extracted 0,6 0.015 0.25 no
*| internal nand22_as0i0j6x A Y negative_unate - B=1 extracted 0,6 0.015 0.25 0.25 lib
*| timing nand22_as0i2j1p A Y negative_unate - B=1 plain 2,1 0.2 0.002 no
*| internal nand22_as0i2j1p A Y negative_unate - B=1 plain 2,1 0.2 0.002 0.25 lib
*| timing nand22_as0i2j1x A Y negative_unate - B=1 extracted 2,1 0.2 0.002 no
*| internal nand22_as0i2j1x A Y negative_unate - B=1 extracted 2,1 0.2 0.002 0.25 lib
*| timing nand22_as0i2j2p A Y negative_unate - B=1 plain 2,2 0.2 0.006 yes
*| internal nand22_as0i2j2p A Y negative_unate - B=1 plain 2,2 0.2 0.006 0.25 lib
*| timing nand22_as0i2j2x A Y negative_unate - B=1 extracted 2,2 0.2 0.006 yes
*| internal nand22_as0i2j2x A Y negative_unate - B=1 extracted 2,2 0.2 0.006 0.25 lib
*| timing nand22_as0i3j6p A Y negative_unate - B=1 plain 3,6 0.5 0.25 no
*| internal nand22_as0i3j6p A Y negative_unate - B=1 plain 3,6 0.5 0.25 0.25 lib
*| timing nand22_as0i3j6x A Y negative_unate - B=1 extracted 3,6 0.5 0.25 no
*| internal nand22_as0i3j6x A Y negative_unate - B=1 extracted 3,6 0.5 0.25 0.25 lib
*| timing nand22_as0i4j6p A Y negative_unate - B=1 plain 4,6 1.2 0.25 no
*| internal nand22_as0i4j6p A Y negative_unate - B=1 plain 4,6 1.2 0.25 0.25 lib
*| timing nand22_as0i4j6x A Y negative_unate - B=1 extracted 4,6 1.2 0.25 no
*| internal nand22_as0i4j6x A Y negative_unate - B=1 extracted 4,6 1.2 0.25 0.25 lib
*| input nand22_an0k0p A B=0 plain 0 0.015 0.0008
*| input nand22_an0k0x A B=0 extracted 0 0.015 0.0008
*| input nand22_an0k1p A B=0 plain 1 0.06 0.0008
*| input nand22_an0k1x A B=0 extracted 1 0.06 0.0008
*| input nand22_an0k2p A B=0 plain 2 0.2 0.0008
*| input nand22_an0k2x A B=0 extracted 2 0.2 0.0008
*| timing nand22_bs0i0j6p B Y negative_unate - A=1 plain 0,6 0.015 0.25 no
*| internal nand22_bs0i0j6p B Y negative_unate - A=1 plain 0,6 0.015 0.25 0.25 lib
*| timing nand22_bs0i0j6x B Y negative_unate - A=1 extracted 0,6 0.015 0.25 no
*| internal nand22_bs0i0j6x B Y negative_unate - A=1 extracted 0,6 0.015 0.25 0.25 lib
*| timing nand22_bs0i1j4p B Y negative_unate - A=1 plain 1,4 0.06 0.05 no
*| internal nand22_bs0i1j4p B Y negative_unate - A=1 plain 1,4 0.06 0.05 0.25 lib
*| timing nand22_bs0i1j4x B Y negative_unate - A=1 extracted 1,4 0.06 0.05 no
*| internal nand22_bs0i1j4x B Y negative_unate - A=1 extracted 1,4 0.06 0.05 0.25 lib
*| timing nand22_bs0i2j2p B Y negative_unate - A=1 plain 2,2 0.2 0.006 yes
*| internal nand22_bs0i2j2p B Y negative_unate - A=1 plain 2,2 0.2 0.006 0.25 lib
*| timing nand22_bs0i2j2x B Y negative_unate - A=1 extracted 2,2 0.2 0.006 yes
*| internal nand22_bs0i2j2x B Y negative_unate - A=1 extracted 2,2 0.2 0.006 0.25 lib
*| timing nand22_bs0i2j6p B Y negative_unate - A=1 plain 2,6 0.2 0.25 no
*| internal nand22_bs0i2j6p B Y negative_unate - A=1 plain 2,6 0.2 0.25 0.25 lib
*| timing nand22_bs0i2j6x B Y negative_unate - A=1 extracted 2,6 0.2 0.25 no
*| internal nand22_bs0i2j6x B Y negative_unate - A=1 extracted 2,6 0.2 0.25 0.25 lib
*| timing nand22_bs0i3j6p B Y negative_unate - A=1 plain 3,6 0.5 0.25 no
*| internal nand22_bs0i3j6p B Y negative_unate - A=1 plain 3,6 0.5 0.25 0.25 lib
*| timing nand22_bs0i3j6x B Y negative_unate - A=1 extracted 3,6 0.5 0.25 no
*| internal nand22_bs0i3j6x B Y negative_unate - A=1 extracted 3,6 0.5 0.25 0.25 lib
*| timing nand22_bs0i4j6p B Y negative_unate - A=1 plain 4,6 1.2 0.25 no
*| internal nand22_bs0i4j6p B Y negative_unate - A=1 plain 4,6 1.2 0.25 0.25 lib
*| timing nand22_bs0i4j6x B Y negative_unate - A=1 extracted 4,6 1.2 0.25 no
*| internal nand22_bs0i4j6x B Y negative_unate - A=1 extracted 4,6 1.2 0.25 0.25 lib
*| input nand22_bn0k0p B A=0 plain 0 0.015 0.0008
*| input nand22_bn0k0x B A=0 extracted 0 0.015 0.0008
*| input nand22_bn0k1p B A=0 plain 1 0.06 0.0008
*| input nand22_bn0k1x B A=0 extracted 1 0.06 0.0008
*| input nand22_bn0k3p B A=0 plain 3 0.5 0.0008
*| input nand22_bn0k3x B A=0 extracted 3 0.5 0.0008
*| leakage nand22_l00p !A&!B A=0,B=0 plain
*| leakage nand22_l00x !A&!B A=0,B=0 extracted
*| leakage nand22_l01p !A&B A=0,B=1 plain
*| leakage nand22_l01x !A&B A=0,B=1 extracted
*| leakage nand22_l10p A&!B A=1,B=0 plain
*| leakage nand22_l10x A&!B A=1,B=0 extracted
*| leakage nand22_l11p A&B A=1,B=1 plain
*| leakage nand22_l11x A&B A=1,B=1 extracted
*| limit nand22_am0p usc_nand2_2 A Y negative_unate B=1 plain 1.2 0.2532 0.260796
*| limit nand22_am0x usc_nand2_2 A Y negative_unate B=1 extracted 1.2 0.2034 0.209502
*| limit nand22_bm0p usc_nand2_2 B Y negative_unate A=1 plain 1.2 0.2532 0.260796
*| limit nand22_bm0x usc_nand2_2 B Y negative_unate A=1 extracted 1.2 0.2034 0.209502

.include "models.sp"
.include "usc_nand2_2.sp"
.include "usc_nand2_2_x.sp"
.temp 63

Va_nand22_pr a_nand22_pr 0 PWL(0 0 1 0)
Vb_nand22_pr b_nand22_pr 0 PWL(0 0 1 0)
Vdd_nand22_pr vdd_nand22_pr 0 1.47
Xnand22_pr a_nand22_pr b_nand22_pr 0 0 vdd_nand22_pr vdd_nand22_pr y_nand22_pr usc_nand2_2
Cl_nand22_pr y_nand22_pr 0 1e-15
Va_nand22_pf a_nand22_pf 0 PWL(0 0 1 0)
Vb_nand22_pf b_nand22_pf 0 PWL(0 0 1 0)
Vdd_nand22_pf vdd_nand22_pf 0 1.47
Xnand22_pf a_nand22_pf b_nand22_pf 0 0 vdd_nand22_pf vdd_nand22_pf y_nand22_pf usc_nand2_2
Cl_nand22_pf y_nand22_pf 0 1e-15
Va_nand22_xr a_nand22_xr 0 PWL(0 0 1 0)
Vb_nand22_xr b_nand22_xr 0 PWL(0 0 1 0)
Vdd_nand22_xr vdd_nand22_xr 0 1.47
Xnand22_xr a_nand22_xr b_nand22_xr 0 0 vdd_nand22_xr vdd_nand22_xr y_nand22_xr usc_nand2_2_x
Cl_nand22_xr y_nand22_xr 0 1e-15
Va_nand22_xf a_nand22_xf 0 PWL(0 0 1 0)
Vb_nand22_xf b_nand22_xf 0 PWL(0 0 1 0)
Vdd_nand22_xf vdd_nand22_xf 0 1.47
Xnand22_xf a_nand22_xf b_nand22_xf 0 0 vdd_nand22_xf vdd_nand22_xf y_nand22_xf usc_nand2_2_x
Cl_nand22_xf y_nand22_xf 0 1e-15

.control
set num_threads=1
* nand22_as0i0j6: A->Y negative_unate, no when, side B=1; index_1[0] 0.015 ns (ramp 25 ps), index_2[6] 0.25 pF; windows to 6.65e-09 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 6.66e-09 0 6.66e-12
meas tran d_nand22_as0i0j6p_r trig v(a_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_as0i0j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_as0i0j6p_r integ i(vdd_nand22_pr) from=1e-10 to=6.65e-09
meas tran v_nand22_as0i0j6p_r find v(y_nand22_pr) at=6.65e-09
meas tran d_nand22_as0i0j6p_f trig v(a_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_as0i0j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_as0i0j6p_f integ i(vdd_nand22_pf) from=1e-10 to=6.65e-09
meas tran v_nand22_as0i0j6p_f find v(y_nand22_pf) at=6.65e-09
meas tran d_nand22_as0i0j6x_r trig v(a_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_as0i0j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_as0i0j6x_r integ i(vdd_nand22_xr) from=1e-10 to=6.65e-09
meas tran v_nand22_as0i0j6x_r find v(y_nand22_xr) at=6.65e-09
meas tran d_nand22_as0i0j6x_f trig v(a_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_as0i0j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_as0i0j6x_f integ i(vdd_nand22_xf) from=1e-10 to=6.65e-09
meas tran v_nand22_as0i0j6x_f find v(y_nand22_xf) at=6.65e-09
destroy all
* nand22_as0i2j1: A->Y negative_unate, no when, side B=1; index_1[2] 0.2 ns (ramp 333.3333333 ps), index_2[1] 0.002 pF; windows to 1.314666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 2e-15
alter cl_nand22_pf 2e-15
alter cl_nand22_xr 2e-15
alter cl_nand22_xf 2e-15
tran 1p 1.324666667e-09 0 1.324666667e-12
meas tran d_nand22_as0i2j1p_r trig v(a_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_as0i2j1p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_as0i2j1p_r integ i(vdd_nand22_pr) from=1e-10 to=1.314666667e-09
meas tran v_nand22_as0i2j1p_r find v(y_nand22_pr) at=1.314666667e-09
meas tran d_nand22_as0i2j1p_f trig v(a_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_as0i2j1p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_as0i2j1p_f integ i(vdd_nand22_pf) from=1e-10 to=1.314666667e-09
meas tran v_nand22_as0i2j1p_f find v(y_nand22_pf) at=1.314666667e-09
meas tran d_nand22_as0i2j1x_r trig v(a_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_as0i2j1x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_as0i2j1x_r integ i(vdd_nand22_xr) from=1e-10 to=1.314666667e-09
meas tran v_nand22_as0i2j1x_r find v(y_nand22_xr) at=1.314666667e-09
meas tran d_nand22_as0i2j1x_f trig v(a_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_as0i2j1x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_as0i2j1x_f integ i(vdd_nand22_xf) from=1e-10 to=1.314666667e-09
meas tran v_nand22_as0i2j1x_f find v(y_nand22_xf) at=1.314666667e-09
destroy all
* nand22_as0i2j2: A->Y negative_unate, no when, side B=1; index_1[2] 0.2 ns (ramp 333.3333333 ps), index_2[2] 0.006 pF; windows to 1.410666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 6e-15
alter cl_nand22_pf 6e-15
alter cl_nand22_xr 6e-15
alter cl_nand22_xf 6e-15
tran 1p 1.420666667e-09 0 1.420666667e-12
meas tran d_nand22_as0i2j2p_r trig v(a_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_as0i2j2p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran q_nand22_as0i2j2p_r integ i(va_nand22_pr) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_as0i2j2p_r integ i(vdd_nand22_pr) from=1e-10 to=1.410666667e-09
meas tran v_nand22_as0i2j2p_r find v(y_nand22_pr) at=1.410666667e-09
meas tran d_nand22_as0i2j2p_f trig v(a_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_as0i2j2p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran q_nand22_as0i2j2p_f integ i(va_nand22_pf) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_as0i2j2p_f integ i(vdd_nand22_pf) from=1e-10 to=1.410666667e-09
meas tran v_nand22_as0i2j2p_f find v(y_nand22_pf) at=1.410666667e-09
meas tran d_nand22_as0i2j2x_r trig v(a_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_as0i2j2x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran q_nand22_as0i2j2x_r integ i(va_nand22_xr) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_as0i2j2x_r integ i(vdd_nand22_xr) from=1e-10 to=1.410666667e-09
meas tran v_nand22_as0i2j2x_r find v(y_nand22_xr) at=1.410666667e-09
meas tran d_nand22_as0i2j2x_f trig v(a_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_as0i2j2x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran q_nand22_as0i2j2x_f integ i(va_nand22_xf) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_as0i2j2x_f integ i(vdd_nand22_xf) from=1e-10 to=1.410666667e-09
meas tran v_nand22_as0i2j2x_f find v(y_nand22_xf) at=1.410666667e-09
destroy all
* nand22_as0i3j6: A->Y negative_unate, no when, side B=1; index_1[3] 0.5 ns (ramp 833.3333333 ps), index_2[6] 0.25 pF; windows to 8.266666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 9.333333333e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 9.333333333e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 9.333333333e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 9.333333333e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 8.276666667e-09 0 8.276666667e-12
meas tran d_nand22_as0i3j6p_r trig v(a_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_as0i3j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_as0i3j6p_r integ i(vdd_nand22_pr) from=1e-10 to=8.266666667e-09
meas tran v_nand22_as0i3j6p_r find v(y_nand22_pr) at=8.266666667e-09
meas tran d_nand22_as0i3j6p_f trig v(a_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_as0i3j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_as0i3j6p_f integ i(vdd_nand22_pf) from=1e-10 to=8.266666667e-09
meas tran v_nand22_as0i3j6p_f find v(y_nand22_pf) at=8.266666667e-09
meas tran d_nand22_as0i3j6x_r trig v(a_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_as0i3j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_as0i3j6x_r integ i(vdd_nand22_xr) from=1e-10 to=8.266666667e-09
meas tran v_nand22_as0i3j6x_r find v(y_nand22_xr) at=8.266666667e-09
meas tran d_nand22_as0i3j6x_f trig v(a_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_as0i3j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_as0i3j6x_f integ i(vdd_nand22_xf) from=1e-10 to=8.266666667e-09
meas tran v_nand22_as0i3j6x_f find v(y_nand22_xf) at=8.266666667e-09
destroy all
* nand22_as0i4j6: A->Y negative_unate, no when, side B=1; index_1[4] 1.2 ns (ramp 2000 ps), index_2[6] 0.25 pF; windows to 1.06e-08 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 1.061e-08 0 1.061e-11
meas tran d_nand22_as0i4j6p_r trig v(a_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_as0i4j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_as0i4j6p_r integ i(vdd_nand22_pr) from=1e-10 to=1.06e-08
meas tran v_nand22_as0i4j6p_r find v(y_nand22_pr) at=1.06e-08
meas tran d_nand22_as0i4j6p_f trig v(a_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_as0i4j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_as0i4j6p_f integ i(vdd_nand22_pf) from=1e-10 to=1.06e-08
meas tran v_nand22_as0i4j6p_f find v(y_nand22_pf) at=1.06e-08
meas tran d_nand22_as0i4j6x_r trig v(a_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_as0i4j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_as0i4j6x_r integ i(vdd_nand22_xr) from=1e-10 to=1.06e-08
meas tran v_nand22_as0i4j6x_r find v(y_nand22_xr) at=1.06e-08
meas tran d_nand22_as0i4j6x_f trig v(a_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_as0i4j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_as0i4j6x_f integ i(vdd_nand22_xf) from=1e-10 to=1.06e-08
meas tran v_nand22_as0i4j6x_f find v(y_nand22_xf) at=1.06e-08
destroy all
* nand22_an0k0: input A toggles, Y stays, side B=0; index_1[0] 0.015 ns (ramp 25 ps), load index_2[0] 0.0008 pF; window to 6.5e-10 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 0 1 0 ]
alter cl_nand22_pr 8e-16
alter cl_nand22_pf 8e-16
alter cl_nand22_xr 8e-16
alter cl_nand22_xf 8e-16
tran 1p 6.6e-10 0 6.6e-13
meas tran e_nand22_an0k0p_r integ i(vdd_nand22_pr) from=1e-10 to=6.5e-10
meas tran e_nand22_an0k0p_f integ i(vdd_nand22_pf) from=1e-10 to=6.5e-10
meas tran e_nand22_an0k0x_r integ i(vdd_nand22_xr) from=1e-10 to=6.5e-10
meas tran e_nand22_an0k0x_f integ i(vdd_nand22_xf) from=1e-10 to=6.5e-10
destroy all
* nand22_an0k1: input A toggles, Y stays, side B=0; index_1[1] 0.06 ns (ramp 100 ps), load index_2[0] 0.0008 pF; window to 8e-10 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 2e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 2e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 0 1 0 ]
alter cl_nand22_pr 8e-16
alter cl_nand22_pf 8e-16
alter cl_nand22_xr 8e-16
alter cl_nand22_xf 8e-16
tran 1p 8.1e-10 0 8.1e-13
meas tran e_nand22_an0k1p_r integ i(vdd_nand22_pr) from=1e-10 to=8e-10
meas tran e_nand22_an0k1p_f integ i(vdd_nand22_pf) from=1e-10 to=8e-10
meas tran e_nand22_an0k1x_r integ i(vdd_nand22_xr) from=1e-10 to=8e-10
meas tran e_nand22_an0k1x_f integ i(vdd_nand22_xf) from=1e-10 to=8e-10
destroy all
* nand22_an0k2: input A toggles, Y stays, side B=0; index_1[2] 0.2 ns (ramp 333.3333333 ps), load index_2[0] 0.0008 pF; window to 1.266666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @vb_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @vb_nand22_xf[pwl] = [ 0 0 1 0 ]
alter cl_nand22_pr 8e-16
alter cl_nand22_pf 8e-16
alter cl_nand22_xr 8e-16
alter cl_nand22_xf 8e-16
tran 1p 1.276666667e-09 0 1.276666667e-12
meas tran e_nand22_an0k2p_r integ i(vdd_nand22_pr) from=1e-10 to=1.266666667e-09
meas tran e_nand22_an0k2p_f integ i(vdd_nand22_pf) from=1e-10 to=1.266666667e-09
meas tran e_nand22_an0k2x_r integ i(vdd_nand22_xr) from=1e-10 to=1.266666667e-09
meas tran e_nand22_an0k2x_f integ i(vdd_nand22_xf) from=1e-10 to=1.266666667e-09
destroy all
* nand22_bs0i0j6: B->Y negative_unate, no when, side A=1; index_1[0] 0.015 ns (ramp 25 ps), index_2[6] 0.25 pF; windows to 6.65e-09 s
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 6.66e-09 0 6.66e-12
meas tran d_nand22_bs0i0j6p_r trig v(b_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_bs0i0j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_bs0i0j6p_r integ i(vdd_nand22_pr) from=1e-10 to=6.65e-09
meas tran v_nand22_bs0i0j6p_r find v(y_nand22_pr) at=6.65e-09
meas tran d_nand22_bs0i0j6p_f trig v(b_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_bs0i0j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_bs0i0j6p_f integ i(vdd_nand22_pf) from=1e-10 to=6.65e-09
meas tran v_nand22_bs0i0j6p_f find v(y_nand22_pf) at=6.65e-09
meas tran d_nand22_bs0i0j6x_r trig v(b_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_bs0i0j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_bs0i0j6x_r integ i(vdd_nand22_xr) from=1e-10 to=6.65e-09
meas tran v_nand22_bs0i0j6x_r find v(y_nand22_xr) at=6.65e-09
meas tran d_nand22_bs0i0j6x_f trig v(b_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_bs0i0j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_bs0i0j6x_f integ i(vdd_nand22_xf) from=1e-10 to=6.65e-09
meas tran v_nand22_bs0i0j6x_f find v(y_nand22_xf) at=6.65e-09
destroy all
* nand22_bs0i1j4: B->Y negative_unate, no when, side A=1; index_1[1] 0.06 ns (ramp 100 ps), index_2[4] 0.05 pF; windows to 2e-09 s
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 2e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 2e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2e-10 0 ]
alter cl_nand22_pr 5e-14
alter cl_nand22_pf 5e-14
alter cl_nand22_xr 5e-14
alter cl_nand22_xf 5e-14
tran 1p 2.01e-09 0 2.01e-12
meas tran d_nand22_bs0i1j4p_r trig v(b_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_bs0i1j4p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_bs0i1j4p_r integ i(vdd_nand22_pr) from=1e-10 to=2e-09
meas tran v_nand22_bs0i1j4p_r find v(y_nand22_pr) at=2e-09
meas tran d_nand22_bs0i1j4p_f trig v(b_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_bs0i1j4p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_bs0i1j4p_f integ i(vdd_nand22_pf) from=1e-10 to=2e-09
meas tran v_nand22_bs0i1j4p_f find v(y_nand22_pf) at=2e-09
meas tran d_nand22_bs0i1j4x_r trig v(b_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_bs0i1j4x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_bs0i1j4x_r integ i(vdd_nand22_xr) from=1e-10 to=2e-09
meas tran v_nand22_bs0i1j4x_r find v(y_nand22_xr) at=2e-09
meas tran d_nand22_bs0i1j4x_f trig v(b_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_bs0i1j4x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_bs0i1j4x_f integ i(vdd_nand22_xf) from=1e-10 to=2e-09
meas tran v_nand22_bs0i1j4x_f find v(y_nand22_xf) at=2e-09
destroy all
* nand22_bs0i2j2: B->Y negative_unate, no when, side A=1; index_1[2] 0.2 ns (ramp 333.3333333 ps), index_2[2] 0.006 pF; windows to 1.410666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter cl_nand22_pr 6e-15
alter cl_nand22_pf 6e-15
alter cl_nand22_xr 6e-15
alter cl_nand22_xf 6e-15
tran 1p 1.420666667e-09 0 1.420666667e-12
meas tran d_nand22_bs0i2j2p_r trig v(b_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_bs0i2j2p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran q_nand22_bs0i2j2p_r integ i(vb_nand22_pr) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_bs0i2j2p_r integ i(vdd_nand22_pr) from=1e-10 to=1.410666667e-09
meas tran v_nand22_bs0i2j2p_r find v(y_nand22_pr) at=1.410666667e-09
meas tran d_nand22_bs0i2j2p_f trig v(b_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_bs0i2j2p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran q_nand22_bs0i2j2p_f integ i(vb_nand22_pf) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_bs0i2j2p_f integ i(vdd_nand22_pf) from=1e-10 to=1.410666667e-09
meas tran v_nand22_bs0i2j2p_f find v(y_nand22_pf) at=1.410666667e-09
meas tran d_nand22_bs0i2j2x_r trig v(b_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_bs0i2j2x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran q_nand22_bs0i2j2x_r integ i(vb_nand22_xr) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_bs0i2j2x_r integ i(vdd_nand22_xr) from=1e-10 to=1.410666667e-09
meas tran v_nand22_bs0i2j2x_r find v(y_nand22_xr) at=1.410666667e-09
meas tran d_nand22_bs0i2j2x_f trig v(b_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_bs0i2j2x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran q_nand22_bs0i2j2x_f integ i(vb_nand22_xf) from=1.666666667e-10 to=3.666666667e-10
meas tran e_nand22_bs0i2j2x_f integ i(vdd_nand22_xf) from=1e-10 to=1.410666667e-09
meas tran v_nand22_bs0i2j2x_f find v(y_nand22_xf) at=1.410666667e-09
destroy all
* nand22_bs0i2j6: B->Y negative_unate, no when, side A=1; index_1[2] 0.2 ns (ramp 333.3333333 ps), index_2[6] 0.25 pF; windows to 7.266666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 4.333333333e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 4.333333333e-10 0 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 7.276666667e-09 0 7.276666667e-12
meas tran d_nand22_bs0i2j6p_r trig v(b_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_bs0i2j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_bs0i2j6p_r integ i(vdd_nand22_pr) from=1e-10 to=7.266666667e-09
meas tran v_nand22_bs0i2j6p_r find v(y_nand22_pr) at=7.266666667e-09
meas tran d_nand22_bs0i2j6p_f trig v(b_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_bs0i2j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_bs0i2j6p_f integ i(vdd_nand22_pf) from=1e-10 to=7.266666667e-09
meas tran v_nand22_bs0i2j6p_f find v(y_nand22_pf) at=7.266666667e-09
meas tran d_nand22_bs0i2j6x_r trig v(b_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_bs0i2j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_bs0i2j6x_r integ i(vdd_nand22_xr) from=1e-10 to=7.266666667e-09
meas tran v_nand22_bs0i2j6x_r find v(y_nand22_xr) at=7.266666667e-09
meas tran d_nand22_bs0i2j6x_f trig v(b_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_bs0i2j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_bs0i2j6x_f integ i(vdd_nand22_xf) from=1e-10 to=7.266666667e-09
meas tran v_nand22_bs0i2j6x_f find v(y_nand22_xf) at=7.266666667e-09
destroy all
* nand22_bs0i3j6: B->Y negative_unate, no when, side A=1; index_1[3] 0.5 ns (ramp 833.3333333 ps), index_2[6] 0.25 pF; windows to 8.266666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 9.333333333e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 9.333333333e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 9.333333333e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 9.333333333e-10 0 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 8.276666667e-09 0 8.276666667e-12
meas tran d_nand22_bs0i3j6p_r trig v(b_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_bs0i3j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_bs0i3j6p_r integ i(vdd_nand22_pr) from=1e-10 to=8.266666667e-09
meas tran v_nand22_bs0i3j6p_r find v(y_nand22_pr) at=8.266666667e-09
meas tran d_nand22_bs0i3j6p_f trig v(b_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_bs0i3j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_bs0i3j6p_f integ i(vdd_nand22_pf) from=1e-10 to=8.266666667e-09
meas tran v_nand22_bs0i3j6p_f find v(y_nand22_pf) at=8.266666667e-09
meas tran d_nand22_bs0i3j6x_r trig v(b_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_bs0i3j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_bs0i3j6x_r integ i(vdd_nand22_xr) from=1e-10 to=8.266666667e-09
meas tran v_nand22_bs0i3j6x_r find v(y_nand22_xr) at=8.266666667e-09
meas tran d_nand22_bs0i3j6x_f trig v(b_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_bs0i3j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_bs0i3j6x_f integ i(vdd_nand22_xf) from=1e-10 to=8.266666667e-09
meas tran v_nand22_bs0i3j6x_f find v(y_nand22_xf) at=8.266666667e-09
destroy all
* nand22_bs0i4j6: B->Y negative_unate, no when, side A=1; index_1[4] 1.2 ns (ramp 2000 ps), index_2[6] 0.25 pF; windows to 1.06e-08 s
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter cl_nand22_pr 2.5e-13
alter cl_nand22_pf 2.5e-13
alter cl_nand22_xr 2.5e-13
alter cl_nand22_xf 2.5e-13
tran 1p 1.061e-08 0 1.061e-11
meas tran d_nand22_bs0i4j6p_r trig v(b_nand22_pr) val=0.735 rise=1 targ v(y_nand22_pr) val=0.735 fall=1
meas tran t_nand22_bs0i4j6p_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran e_nand22_bs0i4j6p_r integ i(vdd_nand22_pr) from=1e-10 to=1.06e-08
meas tran v_nand22_bs0i4j6p_r find v(y_nand22_pr) at=1.06e-08
meas tran d_nand22_bs0i4j6p_f trig v(b_nand22_pf) val=0.735 fall=1 targ v(y_nand22_pf) val=0.735 rise=1
meas tran t_nand22_bs0i4j6p_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran e_nand22_bs0i4j6p_f integ i(vdd_nand22_pf) from=1e-10 to=1.06e-08
meas tran v_nand22_bs0i4j6p_f find v(y_nand22_pf) at=1.06e-08
meas tran d_nand22_bs0i4j6x_r trig v(b_nand22_xr) val=0.735 rise=1 targ v(y_nand22_xr) val=0.735 fall=1
meas tran t_nand22_bs0i4j6x_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran e_nand22_bs0i4j6x_r integ i(vdd_nand22_xr) from=1e-10 to=1.06e-08
meas tran v_nand22_bs0i4j6x_r find v(y_nand22_xr) at=1.06e-08
meas tran d_nand22_bs0i4j6x_f trig v(b_nand22_xf) val=0.735 fall=1 targ v(y_nand22_xf) val=0.735 rise=1
meas tran t_nand22_bs0i4j6x_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
meas tran e_nand22_bs0i4j6x_f integ i(vdd_nand22_xf) from=1e-10 to=1.06e-08
meas tran v_nand22_bs0i4j6x_f find v(y_nand22_xf) at=1.06e-08
destroy all
* nand22_bn0k0: input B toggles, Y stays, side A=0; index_1[0] 0.015 ns (ramp 25 ps), load index_2[0] 0.0008 pF; window to 6.5e-10 s
alter @va_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 1.25e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 1.25e-10 0 ]
alter cl_nand22_pr 8e-16
alter cl_nand22_pf 8e-16
alter cl_nand22_xr 8e-16
alter cl_nand22_xf 8e-16
tran 1p 6.6e-10 0 6.6e-13
meas tran e_nand22_bn0k0p_r integ i(vdd_nand22_pr) from=1e-10 to=6.5e-10
meas tran e_nand22_bn0k0p_f integ i(vdd_nand22_pf) from=1e-10 to=6.5e-10
meas tran e_nand22_bn0k0x_r integ i(vdd_nand22_xr) from=1e-10 to=6.5e-10
meas tran e_nand22_bn0k0x_f integ i(vdd_nand22_xf) from=1e-10 to=6.5e-10
destroy all
* nand22_bn0k1: input B toggles, Y stays, side A=0; index_1[1] 0.06 ns (ramp 100 ps), load index_2[0] 0.0008 pF; window to 8e-10 s
alter @va_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 2e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 2e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2e-10 0 ]
alter cl_nand22_pr 8e-16
alter cl_nand22_pf 8e-16
alter cl_nand22_xr 8e-16
alter cl_nand22_xf 8e-16
tran 1p 8.1e-10 0 8.1e-13
meas tran e_nand22_bn0k1p_r integ i(vdd_nand22_pr) from=1e-10 to=8e-10
meas tran e_nand22_bn0k1p_f integ i(vdd_nand22_pf) from=1e-10 to=8e-10
meas tran e_nand22_bn0k1x_r integ i(vdd_nand22_xr) from=1e-10 to=8e-10
meas tran e_nand22_bn0k1x_f integ i(vdd_nand22_xf) from=1e-10 to=8e-10
destroy all
* nand22_bn0k3: input B toggles, Y stays, side A=0; index_1[3] 0.5 ns (ramp 833.3333333 ps), load index_2[0] 0.0008 pF; window to 2.266666667e-09 s
alter @va_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 9.333333333e-10 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 9.333333333e-10 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 9.333333333e-10 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 9.333333333e-10 0 ]
alter cl_nand22_pr 8e-16
alter cl_nand22_pf 8e-16
alter cl_nand22_xr 8e-16
alter cl_nand22_xf 8e-16
tran 1p 2.276666667e-09 0 2.276666667e-12
meas tran e_nand22_bn0k3p_r integ i(vdd_nand22_pr) from=1e-10 to=2.266666667e-09
meas tran e_nand22_bn0k3p_f integ i(vdd_nand22_pf) from=1e-10 to=2.266666667e-09
meas tran e_nand22_bn0k3x_r integ i(vdd_nand22_xr) from=1e-10 to=2.266666667e-09
meas tran e_nand22_bn0k3x_f integ i(vdd_nand22_xf) from=1e-10 to=2.266666667e-09
destroy all
* leakage: operating points at gmin and abstol 1e-18, then ngspice's defaults again
option gmin=1e-18 abstol=1e-18
alter @va_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_pf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 0 1 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
op
let l_nand22_l00p = i(vdd_nand22_pr)
print l_nand22_l00p
let l_nand22_l00x = i(vdd_nand22_xr)
print l_nand22_l00x
let l_nand22_l01p = i(vdd_nand22_pf)
print l_nand22_l01p
let l_nand22_l01x = i(vdd_nand22_xf)
print l_nand22_l01x
destroy all
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1 0 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
op
let l_nand22_l10p = i(vdd_nand22_pr)
print l_nand22_l10p
let l_nand22_l10x = i(vdd_nand22_xr)
print l_nand22_l10x
let l_nand22_l11p = i(vdd_nand22_pf)
print l_nand22_l11p
let l_nand22_l11x = i(vdd_nand22_xf)
print l_nand22_l11x
destroy all
option gmin=1e-12 abstol=1e-12
* nand22_am0l: A->Y negative_unate, side B=1; slew 1.2 ns (ramp 2000 ps), load the bracket's low end
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 2.532e-13
alter cl_nand22_pf 2.532e-13
alter cl_nand22_xr 2.034e-13
alter cl_nand22_xf 2.034e-13
tran 1p 1.411e-08 0 1.411e-11
meas tran t_nand22_am0pl_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran t_nand22_am0pl_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran t_nand22_am0xl_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran t_nand22_am0xl_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
destroy all
* nand22_am0h: A->Y negative_unate, side B=1; slew 1.2 ns (ramp 2000 ps), load the bracket's high end
alter @va_nand22_pr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter cl_nand22_pr 2.60796e-13
alter cl_nand22_pf 2.60796e-13
alter cl_nand22_xr 2.09502e-13
alter cl_nand22_xf 2.09502e-13
tran 1p 1.411e-08 0 1.411e-11
meas tran t_nand22_am0ph_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran t_nand22_am0ph_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran t_nand22_am0xh_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran t_nand22_am0xh_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
destroy all
* nand22_bm0l: B->Y negative_unate, side A=1; slew 1.2 ns (ramp 2000 ps), load the bracket's low end
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter cl_nand22_pr 2.532e-13
alter cl_nand22_pf 2.532e-13
alter cl_nand22_xr 2.034e-13
alter cl_nand22_xf 2.034e-13
tran 1p 1.411e-08 0 1.411e-11
meas tran t_nand22_bm0pl_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran t_nand22_bm0pl_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran t_nand22_bm0xl_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran t_nand22_bm0xl_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
destroy all
* nand22_bm0h: B->Y negative_unate, side A=1; slew 1.2 ns (ramp 2000 ps), load the bracket's high end
alter @va_nand22_pr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @va_nand22_pf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_pf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter @va_nand22_xr[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xr[pwl] = [ 0 0 1e-10 0 2.1e-09 1.47 ]
alter @va_nand22_xf[pwl] = [ 0 1.47 1 1.47 ]
alter @vb_nand22_xf[pwl] = [ 0 1.47 1e-10 1.47 2.1e-09 0 ]
alter cl_nand22_pr 2.60796e-13
alter cl_nand22_pf 2.60796e-13
alter cl_nand22_xr 2.09502e-13
alter cl_nand22_xf 2.09502e-13
tran 1p 1.411e-08 0 1.411e-11
meas tran t_nand22_bm0ph_r trig v(y_nand22_pr) val=1.176 fall=1 targ v(y_nand22_pr) val=0.294 fall=1
meas tran t_nand22_bm0ph_f trig v(y_nand22_pf) val=0.294 rise=1 targ v(y_nand22_pf) val=1.176 rise=1
meas tran t_nand22_bm0xh_r trig v(y_nand22_xr) val=1.176 fall=1 targ v(y_nand22_xr) val=0.294 fall=1
meas tran t_nand22_bm0xh_f trig v(y_nand22_xf) val=0.294 rise=1 targ v(y_nand22_xf) val=1.176 rise=1
destroy all
echo "@@done"
quit
.endc
.end
