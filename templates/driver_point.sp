* grid point {{I}}: input_net_transition {{SLEW}} ns, load {{LOAD}} pF
alter cdrv_r = {{CD_R}}
alter cdrv_f = {{CD_F}}
alter cload_r = {{CL}}
alter cload_f = {{CL}}
tran {{TSTEP}} {{TSTOP}}
echo "@@point {{I}}"
meas tran delay_r trig v(n_{{RELATED}}_r) val={{VIN_R}} rise=1 targ v(n_{{OUT}}_r) val={{VOUT_R}} {{OUT_R}}=1
meas tran trans_r trig v(n_{{OUT}}_r) val={{VSLEW1_R}} {{OUT_R}}=1 targ v(n_{{OUT}}_r) val={{VSLEW2_R}} {{OUT_R}}=1
meas tran level_r find v(n_{{OUT}}_r) at={{TEND}}
meas tran slewin_r trig v(n_{{RELATED}}_r) val={{VLO_R}} rise=1 targ v(n_{{RELATED}}_r) val={{VHI_R}} rise=1
meas tran levelin_r find v(n_{{RELATED}}_r) at={{TEND}}
meas tran delay_f trig v(n_{{RELATED}}_f) val={{VIN_F}} fall=1 targ v(n_{{OUT}}_f) val={{VOUT_F}} {{OUT_F}}=1
meas tran trans_f trig v(n_{{OUT}}_f) val={{VSLEW1_F}} {{OUT_F}}=1 targ v(n_{{OUT}}_f) val={{VSLEW2_F}} {{OUT_F}}=1
meas tran level_f find v(n_{{OUT}}_f) at={{TEND}}
meas tran slewin_f trig v(n_{{RELATED}}_f) val={{VHI_F}} fall=1 targ v(n_{{RELATED}}_f) val={{VLO_F}} fall=1
meas tran levelin_f find v(n_{{RELATED}}_f) at={{TEND}}
destroy all
