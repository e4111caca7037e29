* Runner test library, slow load: its resistor is rload plus rextra.
.include "../shared.sp"
.subckt dload a b
R1 a b {rload+rextra}
.ends dload
