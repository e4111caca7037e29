# yosys.test --
#
#	Yosys maps a small design onto every library the shared
#	characterisation run wrote, and the mapped netlist is proven
#	equivalent to the RTL (synth.tcl; Yosys's logs must hold no warning).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set rtl [file join $::uscal::test::cases synth_inv.v]

foreach variant {plain extracted} {
    test yosys-1-$variant "Yosys maps synth_inv.v onto the $variant library, proven equivalent" -body {
	set r [::uscal::synth::map [dict get $res $variant] $rtl usc_synth_inv \
	    [::uscal::test::dir yosys-$variant]]
	list [dict get $r cells] [file exists [dict get $r netlist]]
    } -result {{usc_inv_1 5} 1}
}

cleanupTests
