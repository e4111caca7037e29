meas tran delay_{{E}}{{SFX}} trig v(n_{{RELATED}}{{SFX}}) val={{VIN}} {{IN_EDGE}}=1 targ v(n_{{OUT}}{{SFX}}) val={{VOUT}} {{OUT_EDGE}}=1
meas tran trans_{{E}}{{SFX}} trig v(n_{{OUT}}{{SFX}}) val={{VSLEW1}} {{OUT_EDGE}}=1 targ v(n_{{OUT}}{{SFX}}) val={{VSLEW2}} {{OUT_EDGE}}=1
meas tran level_{{E}}{{SFX}} find v(n_{{OUT}}{{SFX}}) at={{TEND}}
meas tran charge_{{E}}{{SFX}} integ i(Vin_{{RELATED}}{{SFX}}) from={{QFROM}} to={{QTO}}
meas tran supply_{{E}}{{SFX}} integ i(Vpwr{{SFX}}) from={{T0}} to={{TEND}}
