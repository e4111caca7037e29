# arcs.tcl --
#
#	Timing arcs of a cell, derived from the Liberty function of each
#	output: for every input the function depends on, the arc's
#	timing_sense (positive_unate, negative_unate, non_unate) and one
#	sensitising state of the other inputs.
#
#	Functions are read by function.tcl.

namespace eval ::uscal::arcs {}

# ::uscal::arcs::of_cell --
#
#	The combinational arcs of a cell (see cells.tcl).  Results: a list of
#	dictionaries with keys cell, related (input pin), pin (output),
#	timing_sense, timing_type and side (pin -> 0/1 for the other inputs:
#	the first state, in binary order, in which the output follows the
#	related pin).  Errors name the cell and pin.

proc ::uscal::arcs::of_cell {cell} {
    set arcs {}
    set inputs {}
    dict for {pin p} [dict get $cell pins] {
	if {[dict get $p direction] eq "input"} {
	    lappend inputs $pin
	}
    }
    dict for {out p} [dict get $cell pins] {
	if {![dict exists $p function]} {
	    continue
	}
	set fn [dict get $p function]
	if {[catch {list [::uscal::function::compile $fn {}] \
		[::uscal::function::pins $fn]} r]} {
	    return -code error "cell [dict get $cell name] pin $out: $r"
	}
	lassign $r e used
	foreach pin $used {
	    if {$pin ni $inputs} {
		return -code error "cell [dict get $cell name] pin $out:\
		    function uses \"$pin\", which is no input"
	    }
	}
	foreach rel $used {
	    lappend arcs [Arc $cell $out $e $rel [lsearch -all -inline -not $used $rel]]
	}
    }
    return $arcs
}

# Arc --
#
#	One arc: walks the states of the side inputs.

proc ::uscal::arcs::Arc {cell out e rel sides} {
    set senses {}
    set side {}
    set n [llength $sides]
    for {set k 0} {$k < (1 << $n)} {incr k} {
	set state {}
	for {set j 0} {$j < $n} {incr j} {
	    dict set state [lindex $sides $j] [expr {($k >> ($n - 1 - $j)) & 1}]
	}
	set y0 [::uscal::function::value $e [dict replace $state $rel 0]]
	set y1 [::uscal::function::value $e [dict replace $state $rel 1]]
	if {$y0 == $y1} {
	    continue
	}
	set s [expr {$y1 ? "positive_unate" : "negative_unate"}]
	if {$s ni $senses} {
	    lappend senses $s
	}
	if {$side eq {} && $n > 0} {
	    set side $state
	}
    }
    if {![llength $senses]} {
	return -code error "cell [dict get $cell name] pin $out: the function\
	    does not depend on $rel"
    }
    set sense [expr {[llength $senses] > 1 ? "non_unate" : [lindex $senses 0]}]
    dict create cell [dict get $cell name] related $rel pin $out \
	timing_sense $sense timing_type combinational side $side
}
