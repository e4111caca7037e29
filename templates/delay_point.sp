* grid point {{I}}: input_net_transition {{SLEW}} ns, load {{LOAD}} pF
alterparam ramp={{RAMP}}
alterparam cl={{CL}}
alterparam tedge={{TEDGE}}
reset
tran {{TSTEP}} {{TSTOP}}
echo "@@point {{I}}"
meas tran delay_r trig v(n_{{RELATED}}) val={{VIN_R}} rise=1 targ v(n_{{OUT}}) val={{VOUT_R}} {{OUT_R}}=1
meas tran trans_r trig v(n_{{OUT}}) val={{VSLEW1_R}} {{OUT_R}}=1 targ v(n_{{OUT}}) val={{VSLEW2_R}} {{OUT_R}}=1
meas tran level_r find v(n_{{OUT}}) at={{TEND_R}}
meas tran delay_f trig v(n_{{RELATED}}) val={{VIN_F}} fall=1 targ v(n_{{OUT}}) val={{VOUT_F}} {{OUT_F}}=1
meas tran trans_f trig v(n_{{OUT}}) val={{VSLEW1_F}} {{OUT_F}}=1 targ v(n_{{OUT}}) val={{VSLEW2_F}} {{OUT_F}}=1
meas tran level_f find v(n_{{OUT}}) at={{TEND_F}}
meas tran charge_r integ i(Vrel) from={{T0}} to={{TEND_R}}
meas tran charge_f integ i(Vrel) from={{TEND_R}} to={{TEND_F}}
destroy all
