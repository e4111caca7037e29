* USCAL driver-stage deck (templates/driver_stage.sp)
* cell {{CELL}}, arc {{RELATED}} -> {{OUT}} ({{SENSE}}), corner {{CORNER}}: {{PURPOSE}}
*
* The related input is not driven by a source but by a driver stage, as
* commercial characterisers do: an inverter of {{DRV_K}} fingers, each
* finger sized like the cell's own devices, fed by a fast linear ramp
* ({{TIN}} s, 0-100 %), with a capacitor on its output (the cell's input).
* The capacitor sets the transition at the cell's input.  Two copies of
* the cell run side by side: in copy _r the related input rises, in copy
* _f it falls; each has its own driver capacitor (Cdrv_r, Cdrv_f) and
* its own output load (Cload_r, Cload_f), changed with `alter' in the
* .control block, so the models load once per deck.
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
.temp {{TEMP}}
.param vdd={{VDD}} tin={{TIN}} t0={{T0}}

{{NETLIST}}

* the driver stage: one inverter, {{DRV_K}} fingers of the cell's devices
.subckt usc_driver in out vdd vss
XMN out in vss vss {{DRV_NMODEL}} w={{DRV_WN}} l={{DRV_LN}} nf={{DRV_K}} {{DRV_NSTRESS}}
XMP out in vdd vdd {{DRV_PMODEL}} w={{DRV_WP}} l={{DRV_LP}} nf={{DRV_K}} {{DRV_PSTRESS}}
.ends usc_driver

Vvdd vdd 0 {vdd}

* copy _r: the driver's input falls at t0, so the cell's input rises
Vdin_r din_r 0 PULSE({vdd} 0 {t0} {tin} {tin} 1 2)
Xdrv_r din_r n_{{RELATED}}_r vdd 0 usc_driver
Cdrv_r n_{{RELATED}}_r 0 1f
Cload_r n_{{OUT}}_r 0 1f
Xdut_r {{PORTS_R}} {{CELL}}

* copy _f: the driver's input rises at t0, so the cell's input falls
Vdin_f din_f 0 PULSE(0 {vdd} {t0} {tin} {tin} 1 2)
Xdrv_f din_f n_{{RELATED}}_f vdd 0 usc_driver
Cdrv_f n_{{RELATED}}_f 0 1f
Cload_f n_{{OUT}}_f 0 1f
Xdut_f {{PORTS_F}} {{CELL}}

.control
set num_threads=1
save v(n_{{RELATED}}_r) v(n_{{OUT}}_r) v(n_{{RELATED}}_f) v(n_{{OUT}}_f)
{{BODY}}
echo "@@done"
.endc
.end
