# arcs.tcl --
#
#	Timing arcs of a cell, derived from the Liberty function of each
#	output.  An arc is one related input, one output and one
#	sensitising state of the other inputs (the side inputs): a state in
#	which the output follows the related input.  Its timing_sense is
#	positive_unate when the output follows, negative_unate when it
#	opposes.  A non-unate input (xor, a mux's select) gives arcs of both
#	senses.  Every arc carries the Liberty `when' and `sdf_cond' of its
#	state.
#
#	The timing groups that a library writes are formed from the arcs by
#	::uscal::arcs::groups: one conditional group per arc where the
#	related input has more than one sensitising state, and one
#	unconditional group per related pin and sense, whose tables are the
#	largest over its arcs (libbuild.tcl).
#
#	Functions are read by function.tcl.

namespace eval ::uscal::arcs {}

# ::uscal::arcs::of_cell --
#
#	The combinational arcs of a cell (see cells.tcl).  Results: a list of
#	dictionaries with keys cell, related (input pin), pin (output),
#	timing_sense, timing_type, side (pin -> 0/1 for the other inputs, in
#	the cell's pin order), when and sdf_cond ("" for a cell with no side
#	inputs).  Arcs come in the order output, related input (pin order),
#	side state (binary order, first side pin most significant).  Errors
#	name the cell and pin.

proc ::uscal::arcs::of_cell {cell} {
    set arcs {}
    set inputs [inputs $cell]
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
	foreach rel $inputs {
	    if {$rel ni $used} {
		continue
	    }
	    set sides {}
	    foreach s $inputs {
		if {$s ne $rel && $s in $used} {
		    lappend sides $s
		}
	    }
	    set found [States $cell $out $e $rel $sides]
	    if {![llength $found]} {
		return -code error "cell [dict get $cell name] pin $out: the\
		    function does not depend on $rel"
	    }
	    lappend arcs {*}$found
	}
    }
    return $arcs
}

# ::uscal::arcs::inputs --
#
#	The input pins of a cell in pin order.

proc ::uscal::arcs::inputs {cell} {
    set out {}
    dict for {pin p} [dict get $cell pins] {
	if {[dict get $p direction] eq "input"} {
	    lappend out $pin
	}
    }
    return $out
}

# ::uscal::arcs::states --
#
#	Every state of a cell's inputs: a list of dictionaries pin -> 0/1
#	over the input pins in pin order, in binary order (the first pin
#	most significant).  A cell without inputs has one empty state.

proc ::uscal::arcs::states {cell} {
    Combos [inputs $cell]
}

# Combos --
#
#	Every state of some pins: a list of dictionaries pin -> 0/1 in
#	binary order, the first pin most significant.

proc ::uscal::arcs::Combos {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
	set state {}
	for {set j 0} {$j < $n} {incr j} {
	    dict set state [lindex $pins $j] [expr {($k >> ($n - 1 - $j)) & 1}]
	}
	lappend out $state
    }
    return $out
}

# ::uscal::arcs::quiet --
#
#	The states of the other inputs in which no output of a cell depends
#	on one input: the input may toggle and every output stays.  Results:
#	a list of dictionaries pin -> 0/1 over the other inputs, in binary
#	order; empty when some output follows the input in every state.
#	Errors: a function that does not parse, naming cell and pin.

proc ::uscal::arcs::quiet {cell pin} {
    set inputs [inputs $cell]
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set funcs {}
    dict for {out p} [dict get $cell pins] {
	if {[dict exists $p function]} {
	    if {[catch {::uscal::function::compile [dict get $p function] {}} e]} {
		return -code error "cell [dict get $cell name] pin $out: $e"
	    }
	    lappend funcs $e
	}
    }
    set out {}
    foreach state [Combos $others] {
	set still 1
	foreach e $funcs {
	    if {[::uscal::function::value $e [dict replace $state $pin 0]]
		    != [::uscal::function::value $e [dict replace $state $pin 1]]} {
		set still 0
		break
	    }
	}
	if {$still} {
	    lappend out $state
	}
    }
    return $out
}

# States --
#
#	The arcs of one related input: every state of the side inputs in
#	which the output changes with the related input.

proc ::uscal::arcs::States {cell out e rel sides} {
    set arcs {}
    foreach state [Combos $sides] {
	set y0 [::uscal::function::value $e [dict replace $state $rel 0]]
	set y1 [::uscal::function::value $e [dict replace $state $rel 1]]
	if {$y0 == $y1} {
	    continue
	}
	lappend arcs [dict create cell [dict get $cell name] related $rel \
	    pin $out timing_sense [expr {$y1 ? "positive_unate" : "negative_unate"}] \
	    timing_type combinational side $state \
	    when [when $state] sdf_cond [sdf_cond $state]]
    }
    return $arcs
}

# ::uscal::arcs::when --
#
#	The Liberty `when' of a side state: "A2&!B1&!B2" ("" when empty).

proc ::uscal::arcs::when {state} {
    set terms {}
    dict for {pin v} $state {
	lappend terms [expr {$v ? $pin : "!$pin"}]
    }
    join $terms &
}

# ::uscal::arcs::sdf_cond --
#
#	The same state as an SDF condition, in the form OpenSTA's write_sdf
#	and read_sdf use: "A2 == 1'b1 && B1 == 1'b0".

proc ::uscal::arcs::sdf_cond {state} {
    set terms {}
    dict for {pin v} $state {
	lappend terms "$pin == 1'b$v"
    }
    join $terms " && "
}

# ::uscal::arcs::name --
#
#	A short name of an arc for messages and run ids: "A1->Y" with its
#	sense, and its when in brackets if it has one.

proc ::uscal::arcs::name {arc} {
    set s "[dict get $arc related]->[dict get $arc pin]"
    if {[dict get $arc timing_sense] eq "positive_unate"} {
	append s " (positive)"
    } else {
	append s " (negative)"
    }
    if {[dict get $arc when] ne ""} {
	append s " \[[dict get $arc when]\]"
    }
    return $s
}

# ::uscal::arcs::groups --
#
#	The timing groups a library writes for a cell's arcs.  Results: a
#	list of dictionaries {pin related timing_sense when sdf_cond arcs},
#	where arcs lists the indices (into the arcs given) the group's
#	tables come from: one arc for a conditional group, every arc of its
#	related pin and sense for the unconditional group (when "").  A
#	related input with a single sensitising state gets only the
#	unconditional group, which is then that arc.

proc ::uscal::arcs::groups {arcs} {
    set byrel {}
    set i 0
    foreach a $arcs {
	dict lappend byrel [list [dict get $a pin] [dict get $a related]] $i
	incr i
    }
    set out {}
    dict for {key idx} $byrel {
	lassign $key pin rel
	set senses {}
	foreach k $idx {
	    dict lappend senses [dict get [lindex $arcs $k] timing_sense] $k
	}
	if {[llength $idx] > 1} {
	    foreach k $idx {
		set a [lindex $arcs $k]
		lappend out [dict create pin $pin related $rel \
		    timing_sense [dict get $a timing_sense] \
		    when [dict get $a when] sdf_cond [dict get $a sdf_cond] \
		    arcs [list $k]]
	    }
	}
	dict for {sense members} $senses {
	    lappend out [dict create pin $pin related $rel timing_sense $sense \
		when "" sdf_cond "" arcs $members]
	}
    }
    return $out
}
