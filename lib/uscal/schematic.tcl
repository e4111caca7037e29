# schematic.tcl --
#
#	A twin's schematic as an ngspice netlist: the devices of the kit's
#	CDL for the twin of a project cell (twin::cdl_devices), each finger
#	of a device with m=k on a line of its own (templates/device.sp), with
#	the CDL's w, l and stress parameters, the model names the kit's
#	models use (kit key device_prefix), under the project cell's name and
#	port order.  It is read from the kit at run time, never copied into
#	the project: playing a plain library back against it (verify.tcl)
#	checks the project's netlist against the kit's schematic by value.

namespace eval ::uscal::schematic {
    # CDL parameters that ngspice's device models take; others (mult,
    # topography, area, perim) describe the layout to the kit's tools.
    variable params {sa sb sd}
}

# ::uscal::schematic::cell --
#
#	Arguments: kit dictionary, a project cell (cells.tcl).  Results: the
#	cell with its netlist replaced by its twin's schematic.  Errors: a
#	cell without a twin, a CDL port the cell lacks or a cell port the
#	CDL lacks, naming the cell and its twin.

proc ::uscal::schematic::cell {kit cell} {
    variable params
    set name [dict get $cell name]
    set twin [dict get $cell twin]
    if {$twin eq {}} {
	return -code error "cell $name: its netlist names no twin"
    }
    set cports [::uscal::twin::cdl_ports $kit $twin]
    if {[lsort $cports] ne [lsort [dict get $cell ports]]} {
	return -code error "cell $name: its ports ([dict get $cell ports]) are not\
	    those of its twin $twin in the kit's CDL ($cports)"
    }
    set tpl [::uscal::util::template device.sp]
    set lines [list "* $name -- the schematic of its twin $twin, from the kit's CDL" \
	".subckt $name [join [dict get $cell ports]]"]
    foreach d [::uscal::twin::cdl_devices $kit $twin] {
	set ps [lmap p $params {
	    expr {[dict exists $d params $p] ? "$p=[dict get $d params $p]" : [continue]}
	}]
	for {set k 1} {$k <= [dict get $d m]} {incr k} {
	    lappend lines [string trim [::uscal::util::fill $tpl [dict create \
		NAME [dict get $d name]_$k D [dict get $d d] G [dict get $d g] \
		S [dict get $d s] B [dict get $d b] \
		MODEL [dict get $kit device_prefix][dict get $d model] \
		W [dict get $d w] L [dict get $d l] PARAMS [join $ps]] device.sp]]
	}
    }
    lappend lines ".ends $name"
    ::uscal::cells::with_netlist $cell [join $lines \n]\n "schematic of $twin"
}
