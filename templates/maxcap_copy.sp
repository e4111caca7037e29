@@init
let lo{{SFX}} = ln({{CMIN}})
let hi{{SFX}} = ln({{CMAX}})
@@try
  let c{{SFX}} = exp((lo{{SFX}} + hi{{SFX}}) / 2)
@@window
  if c{{SFX}} gt cw
    let cw = c{{SFX}}
  end
@@load
  alter cload_{{OUT}}{{SFX}} = $&c{{SFX}}
@@meas
  let tr_{{E}}{{SFX}} = 1
  meas tran tr_{{E}}{{SFX}} trig v(n_{{OUT}}{{SFX}}) val={{VSLEW1}} {{OUT_EDGE}}=1 targ v(n_{{OUT}}{{SFX}}) val={{VSLEW2}} {{OUT_EDGE}}=1
  set tr_{{E}}{{SFX}}_v = "$&tr_{{E}}{{SFX}}"
@@update
  if $tr_r{{SFX}}_v gt {{LIMIT}} | $tr_f{{SFX}}_v gt {{LIMIT}}
    let hi{{SFX}} = (lo{{SFX}} + hi{{SFX}}) / 2
  else
    let lo{{SFX}} = (lo{{SFX}} + hi{{SFX}}) / 2
  end
@@result
let maxcap{{SFX}} = exp(lo{{SFX}})
print maxcap{{SFX}}
