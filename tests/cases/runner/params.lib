* Runner test library: the load resistor's value by section.
.lib typ
.param rload=1k
.endl typ
.lib slow
.param rload=3k
.endl slow
