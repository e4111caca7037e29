let leakage{{SFX}} = i(Vpwr{{SFX}})
print leakage{{SFX}}
