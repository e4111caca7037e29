* Runner test library, typical load: its resistor is rload.
.inc ../shared.sp
.subckt dload a b
R1 a b {rload}
.ends dload
