# function.tcl --
#
#	Boolean functions in Liberty's `function' syntax: a parser that
#	turns a function into a Tcl expression over $v(PIN), its value for
#	a state of the pins, the pins it reads, and its truth table.  Used
#	by arcs.tcl (timing arcs and their sense) and synth.tcl (matching
#	cells to Yosys gates).
#
#	Syntax (as OpenSTA's Liberty function reader, lowest precedence
#	first):  A|B  A+B   (or);  A&B  A*B  A B  (and);  A^B  (xor);
#	!A  A'  (not);  ( ), 0, 1.

namespace eval ::uscal::function {}

# ::uscal::function::truthtable --
#
#	The truth table of a Liberty function.
#
# Arguments:
#	func	function text, e.g. "(!A)" or "!((A1&B1)|(A2&B2))"
#	pins	the input pins, first pin least significant
#
# Results:
#	A list of 2**n bits: element i is the function's value when pin k
#	has the value of bit k of i.
#
# Errors:
#	A syntax error, or a name that is not one of the pins, both naming
#	the function.

proc ::uscal::function::truthtable {func pins} {
    set body [compile $func $pins]
    set n [llength $pins]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
	set state {}
	for {set k 0} {$k < $n} {incr k} {
	    dict set state [lindex $pins $k] [expr {($i >> $k) & 1}]
	}
	lappend out [value $body $state]
    }
    return $out
}

# ::uscal::function::value --
#
#	The value (0 or 1) of a compiled function for a state dictionary
#	pin -> 0/1.

proc ::uscal::function::value {body state} {
    array set v $state
    expr {[expr $body] ? 1 : 0}
}

# ::uscal::function::pins --
#
#	The pin names a function reads, in order of first use.

proc ::uscal::function::pins {func} {
    set out {}
    foreach {- name} [regexp -all -inline {\$v\(([^)]+)\)} [compile $func {}]] {
	if {$name ni $out} {
	    lappend out $name
	}
    }
    return $out
}

# ::uscal::function::compile --
#
#	Parses a function into a fully parenthesised Tcl expression over
#	$v(PIN); with a non-empty pins list, every name must be one of them.
#	Errors as for truthtable.

proc ::uscal::function::compile {func pins} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.\[\]]*|[01]|[!'^&*|+()]|\S} $func]
    set pos 0
    set e [ParseOr $toks pos $pins $func]
    if {$pos < [llength $toks]} {
	return -code error -errorcode {USCAL FUNCTION SYNTAX} \
	    "function \"$func\": unexpected \"[lindex $toks $pos]\""
    }
    return $e
}

# ParseOr, ParseAnd, ParseXor, ParseNot, ParsePrimary --
#
#	Recursive descent over the tokens, one level of precedence each;
#	posVar names the caller's token index.

proc ::uscal::function::ParseOr {toks posVar pins func} {
    upvar 1 $posVar pos
    set e [ParseAnd $toks pos $pins $func]
    while {[lindex $toks $pos] in {| +}} {
	incr pos
	set e "($e | [ParseAnd $toks pos $pins $func])"
    }
    return $e
}

proc ::uscal::function::ParseAnd {toks posVar pins func} {
    upvar 1 $posVar pos
    set e [ParseXor $toks pos $pins $func]
    while {1} {
	set t [lindex $toks $pos]
	if {$t in {& *}} {
	    incr pos
	} elseif {$t eq "" || $t in {| + ) ^ '}} {
	    break
	}
	# Anything else starts an operand: juxtaposition is and.
	set e "($e & [ParseXor $toks pos $pins $func])"
    }
    return $e
}

proc ::uscal::function::ParseXor {toks posVar pins func} {
    upvar 1 $posVar pos
    set e [ParseNot $toks pos $pins $func]
    while {[lindex $toks $pos] eq "^"} {
	incr pos
	set e "($e ^ [ParseNot $toks pos $pins $func])"
    }
    return $e
}

proc ::uscal::function::ParseNot {toks posVar pins func} {
    upvar 1 $posVar pos
    if {[lindex $toks $pos] eq "!"} {
	incr pos
	return "(!([ParseNot $toks pos $pins $func]))"
    }
    set e [ParsePrimary $toks pos $pins $func]
    while {[lindex $toks $pos] eq "'"} {
	incr pos
	set e "(!($e))"
    }
    return $e
}

proc ::uscal::function::ParsePrimary {toks posVar pins func} {
    upvar 1 $posVar pos
    set t [lindex $toks $pos]
    incr pos
    if {$t eq "("} {
	set e [ParseOr $toks pos $pins $func]
	if {[lindex $toks $pos] ne ")"} {
	    return -code error -errorcode {USCAL FUNCTION SYNTAX} \
		"function \"$func\": missing \")\""
	}
	incr pos
	return $e
    }
    if {$t in {0 1}} {
	return $t
    }
    if {$t eq ""} {
	return -code error -errorcode {USCAL FUNCTION SYNTAX} \
	    "function \"$func\": unexpected end"
    }
    if {![regexp {^[A-Za-z_]} $t]} {
	return -code error -errorcode {USCAL FUNCTION SYNTAX} \
	    "function \"$func\": unexpected \"$t\""
    }
    if {[llength $pins] && $t ni $pins} {
	return -code error -errorcode {USCAL FUNCTION PIN} \
	    "function \"$func\": \"$t\" is not an input pin ([join $pins {, }])"
    }
    return "\$v($t)"
}
