* calibration {{I}}: input_net_transition {{SLEW}} ns, i.e. {{TARGET}} s
* between the slew thresholds at the cell's input.  Bisection on the
* logarithm of each driver capacitor over [{{CMIN}}, {{CMAX}}] F, a fixed
* count of {{STEPS}} steps; a measure that fails counts as too slow.
alter cload_r = {{CL}}
alter cload_f = {{CL}}
let lo_r = ln({{CMIN}})
let hi_r = ln({{CMAX}})
let lo_f = ln({{CMIN}})
let hi_f = ln({{CMAX}})
let step = 0
while step < {{STEPS}}
  let c_r = exp((lo_r + hi_r) / 2)
  let c_f = exp((lo_f + hi_f) / 2)
  alter cdrv_r = $&c_r
  alter cdrv_f = $&c_f
  tran {{TSTEP}} {{TSTOP}}
  let s_r = 1
  let s_f = 1
  meas tran s_r trig v(n_{{RELATED}}_r) val={{VLO_R}} rise=1 targ v(n_{{RELATED}}_r) val={{VHI_R}} rise=1
  meas tran s_f trig v(n_{{RELATED}}_f) val={{VHI_F}} fall=1 targ v(n_{{RELATED}}_f) val={{VLO_F}} fall=1
  set s_r_v = "$&s_r"
  set s_f_v = "$&s_f"
  destroy all
  if $s_r_v > {{TARGET}}
    let hi_r = (lo_r + hi_r) / 2
  else
    let lo_r = (lo_r + hi_r) / 2
  end
  if $s_f_v > {{TARGET}}
    let hi_f = (lo_f + hi_f) / 2
  else
    let lo_f = (lo_f + hi_f) / 2
  end
  let step = step + 1
end
let c_r = exp((lo_r + hi_r) / 2)
let c_f = exp((lo_f + hi_f) / 2)
alter cdrv_r = $&c_r
alter cdrv_f = $&c_f
tran {{TSTEP}} {{TSTOP}}
echo "@@point {{I}}"
meas tran slew_r trig v(n_{{RELATED}}_r) val={{VLO_R}} rise=1 targ v(n_{{RELATED}}_r) val={{VHI_R}} rise=1
meas tran slew_f trig v(n_{{RELATED}}_f) val={{VHI_F}} fall=1 targ v(n_{{RELATED}}_f) val={{VLO_F}} fall=1
echo "cdrv_r = $&c_r"
echo "cdrv_f = $&c_f"
destroy all
