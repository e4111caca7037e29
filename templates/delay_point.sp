* point {{I}}: arc {{ARC}}, input_net_transition {{SLEW}} ns, load {{LOAD}} pF
echo "@@point {{I}}"
* the related input rises, from the circuit's DC state with it low
{{ALTERS_R}}
{{EDGE_R}}
* the related input falls, from the circuit's DC state with it high
{{ALTERS_F}}
{{EDGE_F}}
destroy all
