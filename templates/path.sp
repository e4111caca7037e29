* USCAL path deck (templates/path.sp): {{DESCRIPTION}}, corner {{CORNER}}
*
* One transient of the transistor-level path: the input rises at t0 and
* falls one edge time later; the delay from input to output is measured
* at the library's thresholds for both input edges.
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
.temp {{TEMP}}
.param vdd={{VDD}}

{{NETLISTS}}

Vvdd vdd 0 {vdd}
Vin n_in 0 PULSE(0 {vdd} {{T0}} {{RAMP}} {{RAMP}} {{PW}} {{PERIOD}})
{{SIDES}}
{{INSTANCES}}
Cload n_out 0 {{CL}}

.control
set num_threads=1
save v(n_in) v(n_out)
tran {{TSTEP}} {{TSTOP}}
echo "@@point 0"
meas tran delay_r trig v(n_in) val={{VIN_R}} rise=1 targ v(n_out) val={{VOUT_R}} {{OUT_R}}=1
meas tran delay_f trig v(n_in) val={{VIN_F}} fall=1 targ v(n_out) val={{VOUT_F}} {{OUT_F}}=1
echo "@@done"
.endc
.end
