* point {{I}}: input slew {{SLEW}}, load {{LOAD}}
alter cload = {{CL}}
* the input rises, from the circuit's DC state with it low
alter @vin[pulse] = [ 0 {{VDD}} {{T0}} {{RAMP_R}} {{RAMP_F}} {{PW}} {{PERIOD}} ]
tran {{TSTEP}} {{TSTOP}}
echo "@@point {{I}}"
meas tran delay_r trig v(n_in) val={{VIN_R}} rise=1 targ v(n_out) val={{VOUT_R}} {{OUT_R}}=1
* the input falls, from the circuit's DC state with it high
alter @vin[pulse] = [ {{VDD}} 0 {{T0}} {{RAMP_F}} {{RAMP_R}} {{PW}} {{PERIOD}} ]
tran {{TSTEP}} {{TSTOP}}
meas tran delay_f trig v(n_in) val={{VIN_F}} fall=1 targ v(n_out) val={{VOUT_F}} {{OUT_F}}=1
destroy all
