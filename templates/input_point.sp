alter @vin_{{PIN}}[pulse] = [ {{V1}} {{V2}} {{T0}} {{TR}} {{TF}} {{PW}} {{PERIOD}} ]
