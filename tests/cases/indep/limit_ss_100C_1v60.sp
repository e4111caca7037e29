* limit_ss_100C_1v60 -- independent check deck of max_capacitance at ss_100C_1v60,
* written by tests/cases/indep/make_cover.tcl (tests/cover_corners.test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, section ss) and, per
* cell, <cell>.sp (its plain netlist) and <cell>_x.sp (the netlist
* extracted from the twin's layout in the section's RC style, its
* subcircuit renamed <cell>_x).
*
* The circuit: per cell four copies, plain (pr, pf) and extracted (xr,
* xf), each input on a source of its own, a supply of its own on VPWR
* and VPB, a load of its own.  Per row (an arc of the output and a
* variant): the output's transition on both input edges at the inputs'
* max_transition (1.5 ns, the header's default_max_transition), with the
* load at the low end of the bracket (the max_capacitance the library
* stated when the deck was written) and at its high end, 1.03 times it.
* The check: at the low end every transition within
* default_max_transition and the largest within 3 % of it, at the high
* end the largest past it, and the library's max_capacitance within 3 %
* of the bracket.
*
* Why each number is what it is (the kit's hd library header, ss_100C_1v60):
*   1.6 V, .temp 100  operating_conditions voltage and temperature
*   0.32 V, 1.28 V       slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       linear from 0.1 ns, 0-100 % in slew / 0.6
*   window            the input's ramp and 12 ns after it
*   step              the transient's stop time over 1000
*
* Measures t_<id>l_r/f, t_<id>h_r/f: the output's transition at the low
* and the high end, the related input rising (r) and falling (f).
*| limit    id cell related pin sense side variant slew(ns) low(pF) high(pF)
*| limit inv1am0p usc_inv_1 A Y negative_unate - plain 1.5 0.112 0.11536
*| limit inv1am0x usc_inv_1 A Y negative_unate - extracted 1.5 0.102 0.10506
*| limit nand22am0p usc_nand2_2 A Y negative_unate B=1 plain 1.5 0.205 0.21115
*| limit nand22am0x usc_nand2_2 A Y negative_unate B=1 extracted 1.5 0.1774 0.182722
*| limit nand22bm0p usc_nand2_2 B Y negative_unate A=1 plain 1.5 0.205 0.21115
*| limit nand22bm0x usc_nand2_2 B Y negative_unate A=1 extracted 1.5 0.1774 0.182722

.include "models.sp"
.include "usc_inv_1.sp"
.include "usc_inv_1_x.sp"
.include "usc_nand2_2.sp"
.include "usc_nand2_2_x.sp"
.temp 100

Va_inv1pr a_inv1pr 0 PWL(0 0 1 0)
Vdd_inv1pr vdd_inv1pr 0 1.6
Xinv1pr a_inv1pr 0 0 vdd_inv1pr vdd_inv1pr y_inv1pr usc_inv_1
Cl_inv1pr y_inv1pr 0 1e-15
Va_inv1pf a_inv1pf 0 PWL(0 0 1 0)
Vdd_inv1pf vdd_inv1pf 0 1.6
Xinv1pf a_inv1pf 0 0 vdd_inv1pf vdd_inv1pf y_inv1pf usc_inv_1
Cl_inv1pf y_inv1pf 0 1e-15
Va_inv1xr a_inv1xr 0 PWL(0 0 1 0)
Vdd_inv1xr vdd_inv1xr 0 1.6
Xinv1xr a_inv1xr 0 0 vdd_inv1xr vdd_inv1xr y_inv1xr usc_inv_1_x
Cl_inv1xr y_inv1xr 0 1e-15
Va_inv1xf a_inv1xf 0 PWL(0 0 1 0)
Vdd_inv1xf vdd_inv1xf 0 1.6
Xinv1xf a_inv1xf 0 0 vdd_inv1xf vdd_inv1xf y_inv1xf usc_inv_1_x
Cl_inv1xf y_inv1xf 0 1e-15
Va_nand22pr a_nand22pr 0 PWL(0 0 1 0)
Vb_nand22pr b_nand22pr 0 PWL(0 0 1 0)
Vdd_nand22pr vdd_nand22pr 0 1.6
Xnand22pr a_nand22pr b_nand22pr 0 0 vdd_nand22pr vdd_nand22pr y_nand22pr usc_nand2_2
Cl_nand22pr y_nand22pr 0 1e-15
Va_nand22pf a_nand22pf 0 PWL(0 0 1 0)
Vb_nand22pf b_nand22pf 0 PWL(0 0 1 0)
Vdd_nand22pf vdd_nand22pf 0 1.6
Xnand22pf a_nand22pf b_nand22pf 0 0 vdd_nand22pf vdd_nand22pf y_nand22pf usc_nand2_2
Cl_nand22pf y_nand22pf 0 1e-15
Va_nand22xr a_nand22xr 0 PWL(0 0 1 0)
Vb_nand22xr b_nand22xr 0 PWL(0 0 1 0)
Vdd_nand22xr vdd_nand22xr 0 1.6
Xnand22xr a_nand22xr b_nand22xr 0 0 vdd_nand22xr vdd_nand22xr y_nand22xr usc_nand2_2_x
Cl_nand22xr y_nand22xr 0 1e-15
Va_nand22xf a_nand22xf 0 PWL(0 0 1 0)
Vb_nand22xf b_nand22xf 0 PWL(0 0 1 0)
Vdd_nand22xf vdd_nand22xf 0 1.6
Xnand22xf a_nand22xf b_nand22xf 0 0 vdd_nand22xf vdd_nand22xf y_nand22xf usc_nand2_2_x
Cl_nand22xf y_nand22xf 0 1e-15

.control
set num_threads=1
* inv1am0l: usc_inv_1 A->Y negative_unate, side -; slew 1.5 ns (ramp 2500 ps), load the bracket's low end
alter @va_inv1pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_inv1pf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @va_inv1xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_inv1xf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter cl_inv1pr 1.12e-13
alter cl_inv1pf 1.12e-13
alter cl_inv1xr 1.02e-13
alter cl_inv1xf 1.02e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_inv1am0pl_r trig v(y_inv1pr) val=1.28 fall=1 targ v(y_inv1pr) val=0.32 fall=1
meas tran t_inv1am0pl_f trig v(y_inv1pf) val=0.32 rise=1 targ v(y_inv1pf) val=1.28 rise=1
meas tran t_inv1am0xl_r trig v(y_inv1xr) val=1.28 fall=1 targ v(y_inv1xr) val=0.32 fall=1
meas tran t_inv1am0xl_f trig v(y_inv1xf) val=0.32 rise=1 targ v(y_inv1xf) val=1.28 rise=1
destroy all
* inv1am0h: usc_inv_1 A->Y negative_unate, side -; slew 1.5 ns (ramp 2500 ps), load the bracket's high end
alter @va_inv1pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_inv1pf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @va_inv1xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_inv1xf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter cl_inv1pr 1.1536e-13
alter cl_inv1pf 1.1536e-13
alter cl_inv1xr 1.0506e-13
alter cl_inv1xf 1.0506e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_inv1am0ph_r trig v(y_inv1pr) val=1.28 fall=1 targ v(y_inv1pr) val=0.32 fall=1
meas tran t_inv1am0ph_f trig v(y_inv1pf) val=0.32 rise=1 targ v(y_inv1pf) val=1.28 rise=1
meas tran t_inv1am0xh_r trig v(y_inv1xr) val=1.28 fall=1 targ v(y_inv1xr) val=0.32 fall=1
meas tran t_inv1am0xh_f trig v(y_inv1xf) val=0.32 rise=1 targ v(y_inv1xf) val=1.28 rise=1
destroy all
* nand22am0l: usc_nand2_2 A->Y negative_unate, side B=1; slew 1.5 ns (ramp 2500 ps), load the bracket's low end
alter @va_nand22pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @vb_nand22pr[pwl] = [ 0 1.6 1 1.6 ]
alter @va_nand22pf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @vb_nand22pf[pwl] = [ 0 1.6 1 1.6 ]
alter @va_nand22xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @vb_nand22xr[pwl] = [ 0 1.6 1 1.6 ]
alter @va_nand22xf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @vb_nand22xf[pwl] = [ 0 1.6 1 1.6 ]
alter cl_nand22pr 2.05e-13
alter cl_nand22pf 2.05e-13
alter cl_nand22xr 1.774e-13
alter cl_nand22xf 1.774e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_nand22am0pl_r trig v(y_nand22pr) val=1.28 fall=1 targ v(y_nand22pr) val=0.32 fall=1
meas tran t_nand22am0pl_f trig v(y_nand22pf) val=0.32 rise=1 targ v(y_nand22pf) val=1.28 rise=1
meas tran t_nand22am0xl_r trig v(y_nand22xr) val=1.28 fall=1 targ v(y_nand22xr) val=0.32 fall=1
meas tran t_nand22am0xl_f trig v(y_nand22xf) val=0.32 rise=1 targ v(y_nand22xf) val=1.28 rise=1
destroy all
* nand22am0h: usc_nand2_2 A->Y negative_unate, side B=1; slew 1.5 ns (ramp 2500 ps), load the bracket's high end
alter @va_nand22pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @vb_nand22pr[pwl] = [ 0 1.6 1 1.6 ]
alter @va_nand22pf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @vb_nand22pf[pwl] = [ 0 1.6 1 1.6 ]
alter @va_nand22xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @vb_nand22xr[pwl] = [ 0 1.6 1 1.6 ]
alter @va_nand22xf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @vb_nand22xf[pwl] = [ 0 1.6 1 1.6 ]
alter cl_nand22pr 2.1115e-13
alter cl_nand22pf 2.1115e-13
alter cl_nand22xr 1.82722e-13
alter cl_nand22xf 1.82722e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_nand22am0ph_r trig v(y_nand22pr) val=1.28 fall=1 targ v(y_nand22pr) val=0.32 fall=1
meas tran t_nand22am0ph_f trig v(y_nand22pf) val=0.32 rise=1 targ v(y_nand22pf) val=1.28 rise=1
meas tran t_nand22am0xh_r trig v(y_nand22xr) val=1.28 fall=1 targ v(y_nand22xr) val=0.32 fall=1
meas tran t_nand22am0xh_f trig v(y_nand22xf) val=0.32 rise=1 targ v(y_nand22xf) val=1.28 rise=1
destroy all
* nand22bm0l: usc_nand2_2 B->Y negative_unate, side A=1; slew 1.5 ns (ramp 2500 ps), load the bracket's low end
alter @va_nand22pr[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_nand22pf[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22pf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @va_nand22xr[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_nand22xf[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22xf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter cl_nand22pr 2.05e-13
alter cl_nand22pf 2.05e-13
alter cl_nand22xr 1.774e-13
alter cl_nand22xf 1.774e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_nand22bm0pl_r trig v(y_nand22pr) val=1.28 fall=1 targ v(y_nand22pr) val=0.32 fall=1
meas tran t_nand22bm0pl_f trig v(y_nand22pf) val=0.32 rise=1 targ v(y_nand22pf) val=1.28 rise=1
meas tran t_nand22bm0xl_r trig v(y_nand22xr) val=1.28 fall=1 targ v(y_nand22xr) val=0.32 fall=1
meas tran t_nand22bm0xl_f trig v(y_nand22xf) val=0.32 rise=1 targ v(y_nand22xf) val=1.28 rise=1
destroy all
* nand22bm0h: usc_nand2_2 B->Y negative_unate, side A=1; slew 1.5 ns (ramp 2500 ps), load the bracket's high end
alter @va_nand22pr[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22pr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_nand22pf[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22pf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter @va_nand22xr[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22xr[pwl] = [ 0 0 1e-10 0 2.6e-09 1.6 ]
alter @va_nand22xf[pwl] = [ 0 1.6 1 1.6 ]
alter @vb_nand22xf[pwl] = [ 0 1.6 1e-10 1.6 2.6e-09 0 ]
alter cl_nand22pr 2.1115e-13
alter cl_nand22pf 2.1115e-13
alter cl_nand22xr 1.82722e-13
alter cl_nand22xf 1.82722e-13
tran 1p 1.461e-08 0 1.461e-11
meas tran t_nand22bm0ph_r trig v(y_nand22pr) val=1.28 fall=1 targ v(y_nand22pr) val=0.32 fall=1
meas tran t_nand22bm0ph_f trig v(y_nand22pf) val=0.32 rise=1 targ v(y_nand22pf) val=1.28 rise=1
meas tran t_nand22bm0xh_r trig v(y_nand22xr) val=1.28 fall=1 targ v(y_nand22xr) val=0.32 fall=1
meas tran t_nand22bm0xh_f trig v(y_nand22xf) val=0.32 rise=1 targ v(y_nand22xf) val=1.28 rise=1
destroy all
echo "@@done"
quit
.endc
.end
