meas tran level_{{E}}_{{OUT}}{{SFX}} find v(n_{{OUT}}{{SFX}}) at={{TEND}}
