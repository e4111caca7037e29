# synth_size.tcl --
#
#	Drive sizing after the techmap, the instance counts of a mapped
#	netlist, and the area check of Yosys's `stat -liberty'; sourced by
#	synth.tcl, whose ::uscal::synth::map runs the sizing step and the
#	report (synth/size.ys).
#
#	Why a sizing step: the techmap (synth.tcl) matches cells by their
#	Liberty function only, so of usc_inv_1 and usc_inv_4, which share
#	one, it always takes the same (the smaller area, then the weaker
#	drive).  Drive strength matters only through the load a cell drives,
#	and that is known once the netlist is mapped: so this step counts,
#	for every instance of a cell with stronger siblings, the inputs its
#	output drives, and gives it the weakest drive that keeps its
#	electrical effort within `effort' (below).
#
#	A family is the usable cells (synth.tcl's Cells) with the same input
#	pins, output pin and truth table; a cell's drive is the number that
#	ends its name (usc_inv_4: 4), the library's naming rule, as the
#	twins' (drive 4 = four times the unit drive).  Only the inverters
#	form a family in the USCAL set; the rule is written for any.

namespace eval ::uscal::synth {
    # Largest fanout per unit of drive: a cell of drive d keeps up to
    # effort*d inputs.  4 is the fanout-of-4 rule of logical effort
    # (Sutherland, Sproull and Harris, "Logical Effort", 1999): a chain
    # of inverters is fastest at a stage effort of about 4 (3.6 with the
    # inverter's parasitic delay), so an inv_1 that drives more than four
    # inputs is past its best effort, and inv_4, with four times the
    # drive, keeps it up to 16.  Every input counts as one unit (one
    # inv_1 input) and so does every output port of the design: the
    # function-only library has no pin capacitance, and counting keeps
    # the mapping the same on every library, characterised or not.
    # Each input of the set's cells gates at least the devices of an
    # inv_1's input (one 0.65 um nfet and one 1 um pfet, as in
    # cells/sky130A), so a unit per input does not overstate the load.
    variable effort 4
}

# ::uscal::synth::size --
#
#	The sizing step: which instances of a mapped netlist take another
#	drive of their family.
#
# Arguments:
#	cells	usable cells of the library (Cells: cell -> {inputs output
#		function area})
#	json	the mapped design as written by Yosys's write_json
#	top	top module
#
# Results:
#	A list of {instance from to loads}, one per instance whose cell
#	changes, in instance order.
#
# Errors:
#	A JSON file that does not hold the top module.

proc ::uscal::synth::size {cells json top} {
    package require json
    set fam [Families $cells]
    set design [::json::json2dict [::uscal::util::readfile $json]]
    if {![dict exists $design modules $top]} {
	return -code error -errorcode {USCAL SYNTH SIZE} \
	    "$json: no module $top"
    }
    set mod [dict get $design modules $top]
    # loads: net bit -> number of inputs (cell input pins and output
    # ports of the design) it drives.  Constant bits are strings.
    set loads {}
    dict for {- port} [dict get $mod ports] {
	if {[dict get $port direction] eq "output"} {
	    foreach bit [dict get $port bits] { dict incr loads $bit }
	}
    }
    dict for {- cell} [dict get $mod cells] {
	if {![dict exists $cell port_directions]} continue
	dict for {pin dir} [dict get $cell port_directions] {
	    if {$dir ne "input"} continue
	    foreach bit [dict get $cell connections $pin] { dict incr loads $bit }
	}
    }
    set out {}
    foreach name [lsort -dictionary [dict keys [dict get $mod cells]]] {
	set type [dict get $mod cells $name type]
	if {![dict exists $fam $type]} continue
	set pin [dict get $cells $type output]
	set bit {}
	if {[dict exists $mod cells $name connections $pin]} {
	    set bit [dict get $mod cells $name connections $pin]
	}
	set n [expr {[dict exists $loads $bit] ? [dict get $loads $bit] : 0}]
	set to [sized_cell [dict get $fam $type] $n]
	if {$to ne $type} {
	    lappend out [list $name $type $to $n]
	}
    }
    return $out
}

# ::uscal::synth::sized_cell --
#
#	The sizing rule: the weakest member of a family whose drive d keeps
#	loads <= effort*d, or the strongest when none does.
#
# Arguments:
#	members	the family, {cell drive ...} weakest first (Families)
#	loads	the number of inputs the instance drives
#
# Results:
#	A cell name.

proc ::uscal::synth::sized_cell {members loads} {
    variable effort
    foreach {cell drive} $members {
	if {$loads <= $effort * $drive} {
	    return $cell
	}
    }
    return $cell
}

# ::uscal::synth::Families --
#
#	The drive families of a library's usable cells.  Results: cell ->
#	{cell drive ...} weakest first, for every cell whose family has two
#	members or more with a drive number.  Cells whose name ends in no
#	number take no part.

proc ::uscal::synth::Families {cells} {
    set byfunc {}
    dict for {cell c} $cells {
	set drive [Drive $cell]
	if {$drive eq ""} continue
	set inputs [dict get $c inputs]
	set key [list $inputs [dict get $c output] \
	    [::uscal::function::truthtable [dict get $c function] $inputs]]
	dict lappend byfunc $key [list $cell $drive]
    }
    set out {}
    dict for {- members} $byfunc {
	if {[llength $members] < 2} continue
	set flat [concat {*}[lsort -integer -index 1 $members]]
	foreach m $members {
	    dict set out [lindex $m 0] $flat
	}
    }
    return $out
}

# ::uscal::synth::Drive --
#
#	The drive number that ends a cell name (usc_inv_4 -> 4), or "".

proc ::uscal::synth::Drive {cell} {
    if {[regexp {_([1-9][0-9]*)$} $cell -> d]} {
	return $d
    }
    return ""
}

# ::uscal::synth::RankNotBelow --
#
#	Whether a cell's {area drive} is not below another's (area first;
#	a missing drive counts as 0).

proc ::uscal::synth::RankNotBelow {r1 r2} {
    lassign $r1 a1 d1
    lassign $r2 a2 d2
    expr {$a1 != $a2 ? $a1 > $a2 : [scan 0$d1 %d] >= [scan 0$d2 %d]}
}

# ::uscal::synth::check_area --
#
#	Checks the chip area Yosys's `stat -liberty' reported against the
#	library: the sum over instances of each cell's `area'.  The
#	tolerance is 1e-6 of the sum, plus half a unit of the last digit
#	Yosys printed (it prints six decimals).
#
# Arguments:
#	libfile		Liberty file the areas are read from (with
#			::uscal::liberty::parse_file)
#	cells		cell -> instance count (map's result `cells')
#	reported	the chip area as Yosys printed it (map's `area')
#
# Results:
#	The sum of the library's areas.
#
# Errors:
#	An instantiated cell that the library lacks, or whose area is
#	missing, not a number or not above zero (file and cell); a reported
#	area that is no number or differs from the sum by more than the
#	tolerance (both values and the relative difference).

proc ::uscal::synth::check_area {libfile cells reported} {
    set lib [::uscal::liberty::parse_file $libfile]
    set sum 0.0
    dict for {cell n} $cells {
	if {[catch {::uscal::liberty::cell $lib $cell} group]} {
	    return -code error -errorcode {USCAL SYNTH AREA} \
		"$libfile: no cell $cell ($n instances in the netlist)"
	}
	set a [::uscal::liberty::attr_value $group area ""]
	if {$a eq ""} {
	    return -code error -errorcode {USCAL SYNTH AREA} \
		"$libfile: cell $cell has no area ($n instances in the netlist)"
	}
	if {![string is double -strict $a] || $a <= 0} {
	    return -code error -errorcode {USCAL SYNTH AREA} \
		"$libfile: cell $cell: area \"$a\" is not a number above zero"
	}
	set sum [expr {$sum + $n * $a}]
    }
    if {![string is double -strict $reported]} {
	return -code error -errorcode {USCAL SYNTH AREA} \
	    "Yosys reported no chip area (\"$reported\")"
    }
    set digits [expr {[regexp {\.([0-9]+)$} $reported -> frac]
		      ? [string length $frac] : 0}]
    set tol [expr {1e-6 * abs($sum) + 0.5 * 10.0 ** -$digits}]
    if {abs($reported - $sum) > $tol} {
	return -code error -errorcode {USCAL SYNTH AREA} \
	    [format "chip area %s reported by Yosys stat -liberty is not %.6f,\
		the sum of the areas in %s over the instances (relative\
		difference %.3g, tolerance 1e-6)" $reported $sum $libfile \
		 [expr {$sum != 0 ? ($reported - $sum) / $sum : "inf"}]]
    }
    return $sum
}

# ::uscal::synth::ChipArea --
#
#	The chip area of the top module in a Yosys log of `stat -liberty',
#	as printed, or "" when the log has none.

proc ::uscal::synth::ChipArea {log top} {
    set text [::uscal::util::readfile $log]
    set re "Chip area for module '\\\\?[regsub -all {\W} $top {\\&}]': (\\S+)"
    if {[regexp $re $text -> area]} {
	return $area
    }
    return ""
}

# ::uscal::synth::Instances --
#
#	Counts the cell instances of a netlist written by write_verilog
#	-noexpr.  Results: cell type -> count, Yosys's escaped names
#	unescaped (\$_AND_ -> $_AND_).

proc ::uscal::synth::Instances {file} {
    set out {}
    foreach {- type} [regexp -all -inline -line \
	    {^\s+(\\?[^\s(]+)\s+(?:#\s*\(|\\?[^\s(]+\s*\()} \
	    [::uscal::util::readfile $file]] {
	if {$type in {always initial if else case for module}} continue
	dict incr out [string trimleft $type \\]
    }
    return $out
}
