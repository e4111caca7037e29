# schematic.test --
#
#	The twins' schematics read from the kit's CDL (schematic.tcl): one
#	line per finger with the CDL's sizes and stress parameters and the
#	models' device names, under the project cell's name and ports; and
#	the errors for a cell without a twin and for ports that differ.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [::uscal::kit::load sky130A]

test schematic-1.1 {inv_4: four fingers of each device, the project's name and ports} -body {
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_4]]
    set text [dict get [::uscal::schematic::cell $kit $c] netlist]
    list [regexp -line {^\.subckt usc_inv_4 A VGND VNB VPB VPWR Y$} $text] \
	[regexp -all -line {^X\S+ Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1\.0 l=0\.15 sa=0\.265 sb=0\.265 sd=0\.28$} $text] \
	[regexp -all -line {^X\S+ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0\.65 l=0\.15 sa=0\.265 sb=0\.265 sd=0\.28$} $text] \
	[regexp -line {^\.ends usc_inv_4$} $text]
} -result {1 4 4 1}

test schematic-1.2 {every default cell: as many devices as the CDL's fingers} -body {
    set out {}
    foreach n [dict get $kit default_cells] {
	set c [::uscal::cells::load [::uscal::cells::path sky130A $n]]
	set text [dict get [::uscal::schematic::cell $kit $c] netlist]
	set m 0
	foreach d [::uscal::twin::cdl_devices $kit [dict get $c twin]] {
	    incr m [dict get $d m]
	}
	lappend out [expr {[regexp -all -line {^X} $text] == $m}]
    }
    set out
} -result {1 1 1 1 1 1}

test schematic-2.1 {a cell naming no twin is an error naming the cell} -body {
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    dict set c twin {}
    ::uscal::schematic::cell $kit $c
} -returnCodes error -result {cell usc_inv_1: its netlist names no twin}

test schematic-2.2 {ports that differ from the twin's are an error naming cell and twin} -body {
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    dict set c ports {A VGND VNB VPB VPWR Z}
    ::uscal::schematic::cell $kit $c
} -returnCodes error -result {cell usc_inv_1: its ports (A VGND VNB VPB VPWR Z) are not those of its twin sky130_fd_sc_hd__inv_1 in the kit's CDL (A VGND VNB VPB VPWR Y)}

cleanupTests
