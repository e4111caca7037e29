* point {{I}}: input {{PIN}} toggles, input_net_transition {{SLEW}} ns, with
* the other inputs at {{STATE}}, where no output follows it: the supply's
* charge over each edge, and each output's level at the window's end
{{ALTERS_R}}
tran {{TSTEP}} {{TSTOP}}
echo "@@point {{I}}"
{{MEASURES_R}}
{{ALTERS_F}}
tran {{TSTEP}} {{TSTOP}}
{{MEASURES_F}}
destroy all
