* point {{I}}: arc {{ARC}}, input_net_transition {{SLEW}} ns, load {{LOAD}} pF
* the related input rises, from the circuit's DC state with it low
{{ALTERS_R}}
tran {{TSTEP}} {{TSTOP}}
echo "@@point {{I}}"
meas tran delay_r trig v(n_{{RELATED}}) val={{VIN_R}} rise=1 targ v(n_{{OUT}}) val={{VOUT_R}} {{OUT_R}}=1
meas tran trans_r trig v(n_{{OUT}}) val={{VSLEW1_R}} {{OUT_R}}=1 targ v(n_{{OUT}}) val={{VSLEW2_R}} {{OUT_R}}=1
meas tran level_r find v(n_{{OUT}}) at={{TEND}}
meas tran charge_r integ i(Vin_{{RELATED}}) from={{T0}} to={{TEND}}
* the related input falls, from the circuit's DC state with it high
{{ALTERS_F}}
tran {{TSTEP}} {{TSTOP}}
meas tran delay_f trig v(n_{{RELATED}}) val={{VIN_F}} fall=1 targ v(n_{{OUT}}) val={{VOUT_F}} {{OUT_F}}=1
meas tran trans_f trig v(n_{{OUT}}) val={{VSLEW1_F}} {{OUT_F}}=1 targ v(n_{{OUT}}) val={{VSLEW2_F}} {{OUT_F}}=1
meas tran level_f find v(n_{{OUT}}) at={{TEND}}
meas tran charge_f integ i(Vin_{{RELATED}}) from={{T0}} to={{TEND}}
destroy all
