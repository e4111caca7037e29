# lint_sdf.tcl --
#
#	The SDF condition parser of the Liberty lint (see lint_arcs.tcl):
#	an sdf_cond in SDF/Verilog syntax ("A2 == 1'b1 && B1 == 1'b0")
#	turned into the same kind of Tcl expression over $v(NAME) that
#	function.tcl makes of a Liberty `when', so that the two can be
#	compared by truth table with ::uscal::function::value.

# ::uscal::lint::SdfCompile --
#
#	Parse an SDF condition (IEEE 1497 / Verilog expression of one-bit
#	values) into a Tcl expression over $v(NAME), as function::compile
#	does: names; constants 0, 1, 1'b0, 1'b1 ('b0, 1'B1); unary ! and ~;
#	binary == != === !== & ^ | && || with Verilog precedence (equality
#	binds tighter than &, then ^, |, &&, ||); parentheses.
#
# Arguments:
#	text	the sdf_cond value.
# Results:
#	The expression; every subexpression is 0 or 1.
# Errors:
#	"sdf_cond \"TEXT\": reason" with errorcode USCAL LINT SDF.

proc ::uscal::lint::SdfCompile {text} {
    set toks [regexp -all -inline \
	{===|!==|==|!=|&&|\|\||[0-9]*'[bBhHdDoO][0-9a-zA-Z_]+|[A-Za-z_][A-Za-z0-9_.\[\]]*|[0-9]+|[!~&|^()]|\S} \
	$text]
    set pos 0
    set e [SdfBinary $toks pos 0 $text]
    if {$pos < [llength $toks]} {
	SdfError $text "unexpected \"[lindex $toks $pos]\""
    }
    return $e
}

# ::uscal::lint::SdfError --
#
#	Raise a parse error of an sdf_cond.
#
# Arguments:
#	text	the sdf_cond.
#	reason	what is wrong.
# Results:
#	None; always an error.

proc ::uscal::lint::SdfError {text reason} {
    return -code error -errorcode {USCAL LINT SDF} \
	"sdf_cond \"$text\": $reason"
}

# ::uscal::lint::SdfBinary --
#
#	One precedence level of binary operators, lowest first: || && | ^
#	& and equality; below them SdfUnary.
#
# Arguments:
#	toks	tokens.
#	posVar	caller's token index.
#	level	0..5, the level parsed.
#	text	the sdf_cond (for errors).
# Results:
#	Expression text.

proc ::uscal::lint::SdfBinary {toks posVar level text} {
    upvar 1 $posVar pos
    set ops [lindex {{||} {&&} {|} {^} {&} {== != === !==}} $level]
    if {$level == 5} {
	set e [SdfUnary $toks pos $text]
    } else {
	set e [SdfBinary $toks pos [expr {$level + 1}] $text]
    }
    while {[lindex $toks $pos] in $ops} {
	set op [lindex $toks $pos]
	incr pos
	if {$level == 5} {
	    set rhs [SdfUnary $toks pos $text]
	} else {
	    set rhs [SdfBinary $toks pos [expr {$level + 1}] $text]
	}
	set tclop [dict get {|| | && & | | ^ ^ & & == == != != === == !== !=} $op]
	set e "($e $tclop $rhs)"
    }
    return $e
}

# ::uscal::lint::SdfUnary --
#
#	A unary ! or ~ (both are not on one-bit values), a parenthesised
#	condition, a name or a one-bit constant.
#
# Arguments:
#	toks	tokens.
#	posVar	caller's token index.
#	text	the sdf_cond (for errors).
# Results:
#	Expression text.

proc ::uscal::lint::SdfUnary {toks posVar text} {
    upvar 1 $posVar pos
    set t [lindex $toks $pos]
    incr pos
    if {$t in {! ~}} {
	return "(!([SdfUnary $toks pos $text]))"
    }
    if {$t eq "("} {
	set e [SdfBinary $toks pos 0 $text]
	if {[lindex $toks $pos] ne ")"} {
	    SdfError $text "missing \")\""
	}
	incr pos
	return $e
    }
    if {$t eq ""} {
	SdfError $text "unexpected end"
    }
    if {[regexp {^(?:[0-9]*'[bB])?([01])$} $t -> bit]} {
	return $bit
    }
    if {[regexp {^[A-Za-z_]} $t]} {
	return "\$v($t)"
    }
    if {[regexp {^[0-9]*'} $t]} {
	SdfError $text "\"$t\" is not a one-bit constant"
    }
    SdfError $text "unexpected \"$t\""
}
