* usc_nand2_2 -- independent check deck of max_capacitance, written by
* hand (tests/indep_power.test).  Nothing of lib/uscal/ or templates/ made
* it.  The test writes into the run folder models.sp (the kit's .lib line,
* tt section), cell.sp (the plain netlist cells/sky130A/usc_nand2_2.sp) and
* cell_x.sp (the netlist extracted from the twin's layout, its subcircuit
* renamed usc_nand2_2_x), so one ngspice process checks both variants.
*
* What it measures.  The loads are the two parameters of the .param line
* below, cmax_plain and cmax_extracted (F): the test runs this deck with
* that one line replaced by the max_capacitance each written library
* states on Y (plain and extracted), and with the values of its fault and
* gate cases; as written, the line holds this deck's own estimate (below).
* Each row of the table is one arc and variant, and four instances of the
* cell, all in one transient, each with its own input source and load: in
* <id>s_r and <id>o_r the related input rises from 0 to 1.8 V at 0.1 ns
* (Y falls), in <id>s_f and <id>o_f it falls from 1.8 V to 0 (Y rises);
* the other input is tied to vdd; from the DC operating point.  The load
* of <id>s_* is the stated value, of <id>o_* 1.03 times it.  Per row:
*   t_<id>s_r, t_<id>s_f  Y's transition at the stated value: 80 % -> 20 %
*                         falling (r), 20 % -> 80 % rising (f)
*   t_<id>o_r, t_<id>o_f  the same at 1.03 times the stated value
* The check: at the stated value every transition of every arc is at most
* default_max_transition and the largest within 3 % of it; at 1.03 times
* it the largest exceeds it.
*
* Arcs: A->Y negative_unate (no when); B->Y negative_unate (no when):
*   every arc of Y (max_capacitance is the smallest over them), each
*   input with the other at 1, both output edges.
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25;
*                     VPWR, VPB on vdd (1.8 V), VGND, VNB on 0
*   0.36 V, 1.44 V    slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       the grid's largest slew, index_1[6] 1.5 ns: linear,
*                     0-100 % in 1.5 ns / (0.8 - 0.2) = 2500 ps
*                     (slew_derate_from_library 1), 0.1 ns to 2.6 ns
*   limit             default_max_transition 1.5 ns (the checker's; read
*                     from the library)
*   1.03              the check's 3 %: just past the stated value
*   .param values     this deck's estimate, interpolated between runs
*                     at 0.30, 0.34, 0.37 and 0.40 pF: 0.362 pF plain,
*                     0.2915 pF extracted, where the largest transition
*                     (Y rising) is 1.4960 ns (B->Y) and 1.4966 ns (A->Y
*                     and B->Y), and 1.5375 and 1.5383 ns at 1.03 times
*   window            8 ns (edge at 0.1 ns, end 8.1 ns): long enough for
*                     twice the deck's values at 1.03 times (the
*                     doubled-value case), whose last crossing is at
*                     5.91 ns
*   tran 5p           largest internal step 5 ps; with tran 1p every
*                     transition is the same within 0.001 % (measured once,
*                     at 0.30 to 0.40 pF)
*
* The table of rows, read by tests/indep_power.tcl (load: the parameter):
*| maxcap   id   rel pin sense          side variant   slew(ns) load
*| maxcap   yap  A   Y   negative_unate B=1  plain     1.5      cmax_plain
*| maxcap   yax  A   Y   negative_unate B=1  extracted 1.5      cmax_extracted
*| maxcap   ybp  B   Y   negative_unate A=1  plain     1.5      cmax_plain
*| maxcap   ybx  B   Y   negative_unate A=1  extracted 1.5      cmax_extracted

.include "models.sp"
.include "cell.sp"
.include "cell_x.sp"
.temp 25
Vvdd vdd 0 1.8
.param cmax_plain=3.62e-13 cmax_extracted=2.915e-13

* yap: A->Y negative_unate, no when, plain;
* index_1[6] 1.5 ns (ramp 2500 ps); loads cmax_plain (s) and 1.03 * cmax_plain (o)
Vin_yaps_r in_yaps_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xyaps_r in_yaps_r vdd 0 0 vdd vdd out_yaps_r usc_nand2_2
Cl_yaps_r out_yaps_r 0 {cmax_plain}
Vin_yaps_f in_yaps_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xyaps_f in_yaps_f vdd 0 0 vdd vdd out_yaps_f usc_nand2_2
Cl_yaps_f out_yaps_f 0 {cmax_plain}
Vin_yapo_r in_yapo_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xyapo_r in_yapo_r vdd 0 0 vdd vdd out_yapo_r usc_nand2_2
Cl_yapo_r out_yapo_r 0 {1.03*cmax_plain}
Vin_yapo_f in_yapo_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xyapo_f in_yapo_f vdd 0 0 vdd vdd out_yapo_f usc_nand2_2
Cl_yapo_f out_yapo_f 0 {1.03*cmax_plain}

* yax: A->Y negative_unate, no when, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps); loads cmax_extracted (s) and 1.03 * cmax_extracted (o)
Vin_yaxs_r in_yaxs_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xyaxs_r in_yaxs_r vdd 0 0 vdd vdd out_yaxs_r usc_nand2_2_x
Cl_yaxs_r out_yaxs_r 0 {cmax_extracted}
Vin_yaxs_f in_yaxs_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xyaxs_f in_yaxs_f vdd 0 0 vdd vdd out_yaxs_f usc_nand2_2_x
Cl_yaxs_f out_yaxs_f 0 {cmax_extracted}
Vin_yaxo_r in_yaxo_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xyaxo_r in_yaxo_r vdd 0 0 vdd vdd out_yaxo_r usc_nand2_2_x
Cl_yaxo_r out_yaxo_r 0 {1.03*cmax_extracted}
Vin_yaxo_f in_yaxo_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xyaxo_f in_yaxo_f vdd 0 0 vdd vdd out_yaxo_f usc_nand2_2_x
Cl_yaxo_f out_yaxo_f 0 {1.03*cmax_extracted}

* ybp: B->Y negative_unate, no when, plain;
* index_1[6] 1.5 ns (ramp 2500 ps); loads cmax_plain (s) and 1.03 * cmax_plain (o)
Vin_ybps_r in_ybps_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xybps_r vdd in_ybps_r 0 0 vdd vdd out_ybps_r usc_nand2_2
Cl_ybps_r out_ybps_r 0 {cmax_plain}
Vin_ybps_f in_ybps_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xybps_f vdd in_ybps_f 0 0 vdd vdd out_ybps_f usc_nand2_2
Cl_ybps_f out_ybps_f 0 {cmax_plain}
Vin_ybpo_r in_ybpo_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xybpo_r vdd in_ybpo_r 0 0 vdd vdd out_ybpo_r usc_nand2_2
Cl_ybpo_r out_ybpo_r 0 {1.03*cmax_plain}
Vin_ybpo_f in_ybpo_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xybpo_f vdd in_ybpo_f 0 0 vdd vdd out_ybpo_f usc_nand2_2
Cl_ybpo_f out_ybpo_f 0 {1.03*cmax_plain}

* ybx: B->Y negative_unate, no when, extracted;
* index_1[6] 1.5 ns (ramp 2500 ps); loads cmax_extracted (s) and 1.03 * cmax_extracted (o)
Vin_ybxs_r in_ybxs_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xybxs_r vdd in_ybxs_r 0 0 vdd vdd out_ybxs_r usc_nand2_2_x
Cl_ybxs_r out_ybxs_r 0 {cmax_extracted}
Vin_ybxs_f in_ybxs_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xybxs_f vdd in_ybxs_f 0 0 vdd vdd out_ybxs_f usc_nand2_2_x
Cl_ybxs_f out_ybxs_f 0 {cmax_extracted}
Vin_ybxo_r in_ybxo_r 0 PWL(0 0 1e-10 0 2.6e-09 1.8)
Xybxo_r vdd in_ybxo_r 0 0 vdd vdd out_ybxo_r usc_nand2_2_x
Cl_ybxo_r out_ybxo_r 0 {1.03*cmax_extracted}
Vin_ybxo_f in_ybxo_f 0 PWL(0 1.8 1e-10 1.8 2.6e-09 0)
Xybxo_f vdd in_ybxo_f 0 0 vdd vdd out_ybxo_f usc_nand2_2_x
Cl_ybxo_f out_ybxo_f 0 {1.03*cmax_extracted}

* yap
.meas tran t_yaps_r trig v(out_yaps_r) val=1.44 fall=1 targ v(out_yaps_r) val=0.36 fall=1
.meas tran t_yaps_f trig v(out_yaps_f) val=0.36 rise=1 targ v(out_yaps_f) val=1.44 rise=1
.meas tran t_yapo_r trig v(out_yapo_r) val=1.44 fall=1 targ v(out_yapo_r) val=0.36 fall=1
.meas tran t_yapo_f trig v(out_yapo_f) val=0.36 rise=1 targ v(out_yapo_f) val=1.44 rise=1
* yax
.meas tran t_yaxs_r trig v(out_yaxs_r) val=1.44 fall=1 targ v(out_yaxs_r) val=0.36 fall=1
.meas tran t_yaxs_f trig v(out_yaxs_f) val=0.36 rise=1 targ v(out_yaxs_f) val=1.44 rise=1
.meas tran t_yaxo_r trig v(out_yaxo_r) val=1.44 fall=1 targ v(out_yaxo_r) val=0.36 fall=1
.meas tran t_yaxo_f trig v(out_yaxo_f) val=0.36 rise=1 targ v(out_yaxo_f) val=1.44 rise=1
* ybp
.meas tran t_ybps_r trig v(out_ybps_r) val=1.44 fall=1 targ v(out_ybps_r) val=0.36 fall=1
.meas tran t_ybps_f trig v(out_ybps_f) val=0.36 rise=1 targ v(out_ybps_f) val=1.44 rise=1
.meas tran t_ybpo_r trig v(out_ybpo_r) val=1.44 fall=1 targ v(out_ybpo_r) val=0.36 fall=1
.meas tran t_ybpo_f trig v(out_ybpo_f) val=0.36 rise=1 targ v(out_ybpo_f) val=1.44 rise=1
* ybx
.meas tran t_ybxs_r trig v(out_ybxs_r) val=1.44 fall=1 targ v(out_ybxs_r) val=0.36 fall=1
.meas tran t_ybxs_f trig v(out_ybxs_f) val=0.36 rise=1 targ v(out_ybxs_f) val=1.44 rise=1
.meas tran t_ybxo_r trig v(out_ybxo_r) val=1.44 fall=1 targ v(out_ybxo_r) val=0.36 fall=1
.meas tran t_ybxo_f trig v(out_ybxo_f) val=0.36 rise=1 targ v(out_ybxo_f) val=1.44 rise=1

.control
set num_threads=1
tran 5p 8.1e-09
echo "@@done"
quit
.endc
.end
