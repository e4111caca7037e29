* USCAL delay and transition deck (templates/delay_arc.sp)
* cell {{CELL}}, arc {{RELATED}} -> {{OUT}} ({{SENSE}}), corner {{CORNER}}
*
* The related input rises at t0 and falls one edge time later; every
* grid point is one transient in the .control loop below, so the models
* load once per arc.  Input ramps are linear, 0-100 % over {{RAMP_SCALE}}
* times the table's input_net_transition.
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
.temp {{TEMP}}
.param vdd={{VDD}} ramp=10p cl=1f tedge=1n t0=50p

{{NETLIST}}

* supplies and side inputs
{{SUPPLIES}}
* related input: one rising edge, then one falling edge
Vrel n_{{RELATED}} 0 PULSE(0 {vdd} {t0} {ramp} {ramp} {tedge-ramp} {4*tedge})
* load on the output under test; the charge drawn from Vrel over each
* edge gives the related pin's capacitance
Cload n_{{OUT}} 0 {cl}

Xdut {{PORTS}} {{CELL}}

.control
set num_threads=1
save v(n_{{RELATED}}) v(n_{{OUT}}) i(Vrel)
{{POINTS}}
echo "@@done"
.endc
.end
