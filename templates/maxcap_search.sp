* point {{I}}: max_capacitance of {{OUT}} on arc {{ARC}}, input_net_transition
* {{SLEW}} ns (the related pin's max_transition): bisection on ln(load)
* over [{{CMIN}}, {{CMAX}}] F, a fixed count of {{STEPS}} steps, each copy
* its own.  A load is too large when the output transition on either
* edge, between the slew thresholds, passes {{LIMIT}} s
* (default_max_transition times the derate) or does not finish within
* the window; the lower end of the last interval is the result.  Each
* trial's window ends at {{TA}} s plus {{TB}} s a farad of
* the largest load the copies try.
{{INIT}}
let step = 0
while step < {{STEPS}}
{{TRY}}
  let cw = 0
{{WINDOW}}
  let tstop = {{TA}} + {{TB}} * cw
{{ALTERS_R}}
{{LOADS}}
  tran {{TSTEP}} $&tstop
{{MEAS_R}}
  destroy all
{{ALTERS_F}}
{{LOADS}}
  tran {{TSTEP}} $&tstop
{{MEAS_F}}
  destroy all
{{UPDATE}}
  let step = step + 1
end
echo "@@point {{I}}"
{{RESULT}}
