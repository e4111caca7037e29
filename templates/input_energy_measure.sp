meas tran supply_{{E}}{{SFX}} integ i(Vpwr{{SFX}}) from={{T0}} to={{TEND}}
