alter @vin_{{PIN}}{{SFX}}[pulse] = [ {{V1}} {{V2}} {{T0}} {{TR}} {{TF}} {{PW}} {{PERIOD}} ]
