Vpwr{{SFX}} vdd pwr{{SFX}} 0
