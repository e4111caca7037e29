* window {{K}}: the output is read at {{TEND}} s
tran {{TSTEP}} {{TSTOP}}
meas tran delay_{{E}} trig v(n_{{RELATED}}) val={{VIN}} {{IN_EDGE}}=1 targ v(n_{{OUT}}) val={{VOUT}} {{OUT_EDGE}}=1
meas tran trans_{{E}} trig v(n_{{OUT}}) val={{VSLEW1}} {{OUT_EDGE}}=1 targ v(n_{{OUT}}) val={{VSLEW2}} {{OUT_EDGE}}=1
meas tran level_{{E}} find v(n_{{OUT}}) at={{TEND}}
meas tran charge_{{E}} integ i(Vin_{{RELATED}}) from={{T0}} to={{TEND}}
