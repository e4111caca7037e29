# synth_func.tcl --
#
#	Boolean functions in Liberty's `function' syntax, for the mapper in
#	synth.tcl: a parser that turns a function into a Tcl expression, the
#	truth table of a function over a list of pins, and the functions of
#	the Yosys internal gate cells that `abc -g' can produce, written in
#	the same syntax so that both sides are read by the same parser.
#
#	Syntax (as OpenSTA's Liberty function reader, lowest precedence
#	first):  A|B  A+B   (or);  A&B  A*B  A B  (and);  A^B  (xor);
#	!A  A'  (not);  ( ), 0, 1.

namespace eval ::uscal::synth {
    # Yosys gate cell -> {input pins, function}.  The output pin is Y.
    variable gates {
	$_NOT_    {{A}       {!A}}
	$_AND_    {{A B}     {A&B}}
	$_NAND_   {{A B}     {!(A&B)}}
	$_OR_     {{A B}     {A|B}}
	$_NOR_    {{A B}     {!(A|B)}}
	$_XOR_    {{A B}     {A^B}}
	$_XNOR_   {{A B}     {!(A^B)}}
	$_ANDNOT_ {{A B}     {A&!B}}
	$_ORNOT_  {{A B}     {A|!B}}
	$_MUX_    {{A B S}   {(A&!S)|(B&S)}}
	$_NMUX_   {{A B S}   {!((A&!S)|(B&S))}}
	$_AOI3_   {{A B C}   {!((A&B)|C)}}
	$_OAI3_   {{A B C}   {!((A|B)&C)}}
	$_AOI4_   {{A B C D} {!((A&B)|(C&D))}}
	$_OAI4_   {{A B C D} {!((A|B)&(C|D))}}
    }
}

# ::uscal::synth::truthtable --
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

proc ::uscal::synth::truthtable {func pins} {
    set body [Compile $func $pins]
    set n [llength $pins]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
	for {set k 0} {$k < $n} {incr k} {
	    set b($k) [expr {($i >> $k) & 1}]
	}
	lappend out [expr $body]
    }
    return $out
}

# ::uscal::synth::Compile --
#
#	Parses a function into a fully parenthesised Tcl expression over
#	$b(K), K being the pin's index in pins.  Errors as for truthtable.

proc ::uscal::synth::Compile {func pins} {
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

proc ::uscal::synth::ParseOr {toks posVar pins func} {
    upvar 1 $posVar pos
    set e [ParseAnd $toks pos $pins $func]
    while {[lindex $toks $pos] in {| +}} {
	incr pos
	set e "($e | [ParseAnd $toks pos $pins $func])"
    }
    return $e
}

proc ::uscal::synth::ParseAnd {toks posVar pins func} {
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

proc ::uscal::synth::ParseXor {toks posVar pins func} {
    upvar 1 $posVar pos
    set e [ParseNot $toks pos $pins $func]
    while {[lindex $toks $pos] eq "^"} {
	incr pos
	set e "($e ^ [ParseNot $toks pos $pins $func])"
    }
    return $e
}

proc ::uscal::synth::ParseNot {toks posVar pins func} {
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

proc ::uscal::synth::ParsePrimary {toks posVar pins func} {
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
    set k [lsearch -exact $pins $t]
    if {$k < 0} {
	return -code error -errorcode {USCAL FUNCTION PIN} \
	    "function \"$func\": \"$t\" is not an input pin ([join $pins {, }])"
    }
    return "\$b($k)"
}
