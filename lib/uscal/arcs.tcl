# arcs.tcl --
#
#	Timing arcs of a cell, derived from the Liberty function of each
#	output: for every input the function depends on, the arc's
#	timing_sense (positive_unate, negative_unate, non_unate) and one
#	sensitising state of the other inputs.
#
#	Function syntax is Liberty's: ! and ' for not, & * or blank for and,
#	| + for or, ^ for xor, parentheses, 0 and 1.

namespace eval ::uscal::arcs {}

# ::uscal::arcs::to_expr --
#
#	Translates a Liberty function into a Tcl expression over variables
#	$v(PIN).  Results: {expr pins}.  Errors name the function.

proc ::uscal::arcs::to_expr {fn} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]} $fn]
    if {[string length [join $toks ""]] != [string length [regsub -all {\s} $fn ""]]} {
	return -code error -errorcode {USCAL FUNCTION} \
	    "function \"$fn\": unknown character"
    }
    set pos 0
    set pins {}
    set e [Or $toks pos pins $fn]
    if {$pos != [llength $toks]} {
	return -code error -errorcode {USCAL FUNCTION} \
	    "function \"$fn\": unexpected \"[lindex $toks $pos]\""
    }
    list $e $pins
}

# Or, Xor, And, Unary --
#
#	Recursive descent over the token list; precedence low to high:
#	| +, ^, & * blank, ! and postfix '.

proc ::uscal::arcs::Or {toks posv pinsv fn} {
    upvar 1 $posv pos $pinsv pins
    set e [Xor $toks pos pins $fn]
    while {[lindex $toks $pos] in {| +}} {
	incr pos
	set e "($e || [Xor $toks pos pins $fn])"
    }
    return $e
}

proc ::uscal::arcs::Xor {toks posv pinsv fn} {
    upvar 1 $posv pos $pinsv pins
    set e [And $toks pos pins $fn]
    while {[lindex $toks $pos] eq "^"} {
	incr pos
	set e "($e != [And $toks pos pins $fn])"
    }
    return $e
}

proc ::uscal::arcs::And {toks posv pinsv fn} {
    upvar 1 $posv pos $pinsv pins
    set e [Unary $toks pos pins $fn]
    while {1} {
	set t [lindex $toks $pos]
	if {$t in {& *}} {
	    incr pos
	} elseif {$t eq "" || $t in {| + ^ ) '}} {
	    break
	}
	set e "($e && [Unary $toks pos pins $fn])"
    }
    return $e
}

proc ::uscal::arcs::Unary {toks posv pinsv fn} {
    upvar 1 $posv pos $pinsv pins
    set t [lindex $toks $pos]
    incr pos
    if {$t eq "!"} {
	set e "(!([Unary $toks pos pins $fn]))"
    } elseif {$t eq "("} {
	set e [Or $toks pos pins $fn]
	if {[lindex $toks $pos] ne ")"} {
	    return -code error -errorcode {USCAL FUNCTION} \
		"function \"$fn\": missing \")\""
	}
	incr pos
    } elseif {$t in {0 1}} {
	set e $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
	if {$t ni $pins} {
	    lappend pins $t
	}
	set e "\$v($t)"
    } else {
	return -code error -errorcode {USCAL FUNCTION} \
	    "function \"$fn\": unexpected \"$t\""
    }
    while {[lindex $toks $pos] eq "'"} {
	incr pos
	set e "(!$e)"
    }
    return $e
}

# ::uscal::arcs::eval_fn --
#
#	Value (0 or 1) of a translated function for a state dictionary
#	pin -> 0/1.

proc ::uscal::arcs::eval_fn {e state} {
    array set v $state
    expr {[expr $e] ? 1 : 0}
}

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
	if {[catch {to_expr [dict get $p function]} r]} {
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
	set y0 [eval_fn $e [dict replace $state $rel 0]]
	set y1 [eval_fn $e [dict replace $state $rel 1]]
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
