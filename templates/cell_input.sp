Vin_{{PIN}}{{SFX}} n_{{PIN}}{{SFX}} 0 PULSE(0 0 {{T0}} 10p 10p 1n 4n)
