* USCAL path deck (templates/path.sp), corner {{CORNER}}:
* {{DESCRIPTION}}
*
* The transistor-level circuit; each (input slew, output load) point is two
* transients of the .control loop (templates/path_point.sp): the input
* rises at t0 from the DC state with it low, then falls from the DC state
* with it high, and the delay from input to output is measured at the
* library's thresholds for both input edges.
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
.temp {{TEMP}}
.param vdd={{VDD}}

{{NETLISTS}}

Vvdd vdd 0 {vdd}
Vin n_in 0 PULSE(0 0 {{T0}} 10p 10p 1n 4n)
{{INSTANCES}}
Cload n_out 0 1f

.control
set num_threads=1
save v(n_in) v(n_out)
{{POINTS}}
echo "@@done"
.endc
.end
