# cells.tcl --
#
#	The project's own cells: one SPICE file per cell under
#	cells/<kit>/<cell>.sp, holding one .subckt and, in comment lines
#	starting "*@", what Liberty needs to know of the cell:
#
#	    *@ twin    NAME                 the kit cell it is sized like
#	    *@ pin     NAME input
#	    *@ pin     NAME output FUNCTION  Liberty function syntax
#	    *@ pg_pin  NAME PG_TYPE          primary_power, primary_ground,
#	                                     nwell or pwell

namespace eval ::uscal::cells {}

# ::uscal::cells::path --
#
#	The netlist file of a cell, or an error naming cell and kit.

proc ::uscal::cells::path {kitname cell} {
    set p [file join $::uscal::root cells $kitname $cell.sp]
    if {![file exists $p]} {
	return -code error -errorcode {USCAL CELL UNKNOWN} \
	    "kit $kitname: no cell \"$cell\" (no cells/$kitname/$cell.sp)"
    }
    return $p
}

# ::uscal::cells::load --
#
#	Reads a cell netlist file.  Results: a dictionary with keys name,
#	file, netlist (the text), ports (the .subckt order), twin, pins (name
#	-> {direction D ?function F?}, in file order) and pg_pins (name ->
#	pg_type).  Errors name the file and line.

proc ::uscal::cells::load {file {name {}}} {
    if {$name eq {}} {
	set name [file rootname [file tail $file]]
    }
    set text [::uscal::util::readfile $file]
    set cell [dict create name $name file $file netlist $text \
	twin {} pins {} pg_pins {} ports {}]
    set n 0
    foreach line [split $text \n] {
	incr n
	if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> sub ports]} {
	    if {$sub ne $name} {
		return -code error -errorcode {USCAL CELL NETLIST} \
		    "$file:$n: .subckt $sub, expected $name"
	    }
	    dict set cell ports [regexp -all -inline {\S+} $ports]
	    continue
	}
	if {![regexp {^\*@\s*(\S+)\s*(.*)$} $line -> key rest]} {
	    continue
	}
	set words [regexp -all -inline {\S+} $rest]
	switch -- $key {
	    twin {
		dict set cell twin [lindex $words 0]
	    }
	    pin {
		lassign $words pin dir
		set fn [join [lrange $words 2 end] " "]
		if {$dir ni {input output inout}} {
		    return -code error -errorcode {USCAL CELL NETLIST} \
			"$file:$n: pin $pin: direction \"$dir\" is not\
			 input, output or inout"
		}
		set p [dict create direction $dir]
		if {$fn ne {}} {
		    dict set p function $fn
		}
		dict set cell pins $pin $p
	    }
	    pg_pin {
		lassign $words pin type
		if {$type ni {primary_power primary_ground nwell pwell}} {
		    return -code error -errorcode {USCAL CELL NETLIST} \
			"$file:$n: pg_pin $pin: pg_type \"$type\" unknown"
		}
		dict set cell pg_pins $pin $type
	    }
	    default {
		return -code error -errorcode {USCAL CELL NETLIST} \
		    "$file:$n: unknown cell line \"*@ $key\""
	    }
	}
    }
    if {![llength [dict get $cell ports]]} {
	return -code error -errorcode {USCAL CELL NETLIST} \
	    "$file: no .subckt $name"
    }
    foreach p [concat [dict keys [dict get $cell pins]] \
	    [dict keys [dict get $cell pg_pins]]] {
	if {$p ni [dict get $cell ports]} {
	    return -code error -errorcode {USCAL CELL NETLIST} \
		"$file: pin $p is not a port of .subckt $name"
	}
    }
    return $cell
}

# ::uscal::cells::supply_node --
#
#	The deck node a pg_pin is tied to: "vdd" for power and n-well,
#	"0" for ground and p-well.

proc ::uscal::cells::supply_node {pgtype} {
    expr {$pgtype in {primary_power nwell} ? "vdd" : "0"}
}

# ::uscal::cells::with_netlist --
#
#	A copy of a cell with another netlist text (an extracted layout or a
#	planted fault), checked to define the same .subckt and ports.

proc ::uscal::cells::with_netlist {cell text what} {
    set name [dict get $cell name]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
	return -code error -errorcode {USCAL CELL NETLIST} \
	    "$what: no .subckt $name"
    }
    if {[regexp -all -inline {\S+} $ports] ne [dict get $cell ports]} {
	return -code error -errorcode {USCAL CELL NETLIST} \
	    "$what: ports \"$ports\" differ from [dict get $cell ports]"
    }
    dict set cell netlist $text
    dict set cell file $what
    return $cell
}
