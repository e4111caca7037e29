# lint_arcs.tcl --
#
#	Arc-condition and sense checks of the Liberty lint (see lint.tcl),
#	all decided by truth tables of function.tcl's parser:
#	  - a timing group's `when' parses and names pins of the cell;
#	  - its `sdf_cond' (SDF/Verilog condition syntax) parses, names pins
#	    of the cell, comes with a `when' and agrees with it state by
#	    state (and a `when' comes with an `sdf_cond');
#	  - on a combinational arc of an output pin with a function, the
#	    claimed timing_sense is one the function can show for the
#	    related pin under the `when' (every state if none), and a
#	    non-unate arc is written as a positive_unate and a negative_unate
#	    group, not as one non_unate group.
#	The sdf_cond parser is in lint_sdf.tcl.
#	Sequential and three-state enable/disable arcs, and functions that
#	read a name that is no pin (an ff or latch variable such as IQ), get
#	no sense check: their sense is not a function of the pins.  Bus bits
#	(D[0]) in a function or condition skip the truth-table checks.

namespace eval ::uscal::lint {
    # Timing types whose sense follows from the pin's function.
    variable combTypes {combinational combinational_rise combinational_fall}
}

# ::uscal::lint::CheckFunction --
#
#	A pin's function and three_state parse.  Their names are not
#	checked: a name that is no pin may be an ff or latch variable.
#
# Arguments:
#	pin	pin group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckFunction {pin ctx} {
    foreach a {function three_state} {
	set f [Attr $pin $a]
	if {$f eq ""} continue
	if {[catch {::uscal::function::compile $f {}} msg]} {
	    Report $ctx "$a \"$f\" does not parse: [ParseError $msg]"
	}
    }
    return
}

# ::uscal::lint::CheckArc --
#
#	The `when', `sdf_cond' and sense checks of one timing group.
#
# Arguments:
#	t	timing group.
#	ctx	its label.
#	pin	the pin group holding it.
#	pins	dict of the cell's pin names.
# Results:
#	None.

proc ::uscal::lint::CheckArc {t ctx pin pins} {
    set when [Attr $t when]
    set sdf [Attr $t sdf_cond]
    set wok [expr {$when eq "" ? 0 :
		   [CondBody when $when $ctx $pins wbody wnames]}]
    set sok [expr {$sdf eq "" ? 0 :
		   [CondBody sdf_cond $sdf $ctx $pins sbody snames]}]
    if {$when ne "" && $sdf eq ""} {
	Report $ctx "when \"$when\" without sdf_cond"
    } elseif {$when eq "" && $sdf ne ""} {
	Report $ctx "sdf_cond \"$sdf\" without when"
    } elseif {$wok && $sok && [Evaluable [concat $wnames $snames]]} {
	set diff [Disagree $wbody $sbody [lsort -unique [concat $wnames $snames]]]
	if {$diff ne ""} {
	    Report $ctx "sdf_cond \"$sdf\" disagrees with when \"$when\":\
		at $diff"
	}
    }
    if {$when ne "" && !$wok} {
	return
    }
    if {$when eq ""} {
	set wbody ""
	set wnames {}
    }
    CheckSense $t $ctx $pin $pins $when $wbody $wnames
    return
}

# ::uscal::lint::CondBody --
#
#	Parse a `when' (Liberty function syntax) or an `sdf_cond' (SDF
#	condition syntax); report what does not parse or names no pin.
#
# Arguments:
#	attr	when or sdf_cond.
#	text	its value.
#	ctx	label of the timing group.
#	pins	dict of the cell's pin names.
#	bodyVar	caller's variable set to the compiled expression.
#	namesVar caller's variable set to the names it reads.
# Results:
#	1 when it parses and every name is a pin, else 0 (reported).

proc ::uscal::lint::CondBody {attr text ctx pins bodyVar namesVar} {
    upvar 1 $bodyVar body $namesVar names
    if {$attr eq "when"} {
	set err [catch {::uscal::function::compile $text {}} body]
    } else {
	set err [catch {SdfCompile $text} body]
    }
    if {$err} {
	Report $ctx "$attr \"$text\" does not parse: [ParseError $body]"
	return 0
    }
    set names [BodyNames $body]
    set bad {}
    foreach n $names {
	if {![HasPin $pins $n]} {
	    lappend bad $n
	}
    }
    if {[llength $bad]} {
	Report $ctx "$attr \"$text\" names no pin of the cell:\
	    [join $bad {, }]"
	return 0
    }
    return 1
}

# ::uscal::lint::ParseError --
#
#	The reason part of a parser error ("function \"X\": reason").
#
# Arguments:
#	msg	error message of function::compile or SdfCompile.
# Results:
#	The reason.

proc ::uscal::lint::ParseError {msg} {
    regsub {^(function|sdf_cond) ".*": } $msg {} msg
    return $msg
}

# ::uscal::lint::BodyNames --
#
#	The names a compiled expression reads, sorted, each once.
#
# Arguments:
#	body	expression over $v(NAME).
# Results:
#	List of names.

proc ::uscal::lint::BodyNames {body} {
    set out {}
    foreach {- n} [regexp -all -inline {\$v\(([^)]+)\)} $body] {
	lappend out $n
    }
    return [lsort -unique $out]
}

# ::uscal::lint::Evaluable --
#
#	True when function::value can evaluate expressions over the names:
#	a bus bit such as D[0] cannot (expr would take [0] as a command),
#	so the truth-table checks skip conditions and functions with one.
#
# Arguments:
#	names	list of names.
# Results:
#	1 or 0.

proc ::uscal::lint::Evaluable {names} {
    foreach n $names {
	if {[regexp {[][]} $n]} {
	    return 0
	}
    }
    return 1
}

# ::uscal::lint::States --
#
#	Every state of some names: list of dicts name -> 0/1, the first
#	name least significant.
#
# Arguments:
#	names	list of names.
# Results:
#	2**n dicts.

proc ::uscal::lint::States {names} {
    set n [llength $names]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
	set s {}
	set k 0
	foreach name $names {
	    dict set s $name [expr {($i >> $k) & 1}]
	    incr k
	}
	lappend out $s
    }
    return $out
}

# ::uscal::lint::Disagree --
#
#	The first state where two conditions differ.
#
# Arguments:
#	wbody, sbody	compiled when and sdf_cond.
#	names		the names both read.
# Results:
#	"" when they agree in every state, else text such as
#	"A2=1 B1=0: when is 1, sdf_cond is 0".

proc ::uscal::lint::Disagree {wbody sbody names} {
    foreach s [States $names] {
	set w [::uscal::function::value $wbody $s]
	set c [::uscal::function::value $sbody $s]
	if {$w != $c} {
	    set at [join [lmap {k v} $s {string cat $k = $v}] " "]
	    return "$at: when is $w, sdf_cond is $c"
	}
    }
    return ""
}

# ::uscal::lint::CheckSense --
#
#	The claimed timing_sense of a combinational arc of an output pin
#	with a function against the senses the function shows for each
#	related pin in the states where the `when' holds (before and after
#	the related pin changes).
#
# Arguments:
#	t	timing group.
#	ctx	its label.
#	pin	the pin group holding it.
#	pins	dict of the cell's pin names.
#	when	the when text ("" for none).
#	wbody	compiled when ("" for none).
#	wnames	names the when reads.
# Results:
#	None.

proc ::uscal::lint::CheckSense {t ctx pin pins when wbody wnames} {
    variable combTypes
    variable timingSenses
    set func [Attr $pin function]
    set type [Attr $t timing_type]
    set sense [Attr $t timing_sense]
    if {[Attr $pin direction] ni {output inout} || $func eq ""
	|| ($type ne "" && $type ni $combTypes)
	|| $sense ni $timingSenses
	|| [catch {::uscal::function::compile $func {}} fbody]} {
	return
    }
    set fnames [BodyNames $fbody]
    foreach n $fnames {
	if {![HasPin $pins $n]} {
	    return
	}
    }
    if {![Evaluable [concat $fnames $wnames]]} {
	return
    }
    set under [expr {$when eq "" ? "" : " under when \"$when\""}]
    foreach r [Attr $t related_pin] {
	if {![HasPin $pins $r]} continue
	set can [Senses $fbody $wbody $r [concat $fnames $wnames]]
	if {$sense eq "non_unate" && [llength $can] == 2} {
	    Report $ctx "non_unate arc written as one group: $r both raises\
		and lowers function \"$func\"$under; write one\
		positive_unate and one negative_unate group"
	} elseif {$sense ni $can} {
	    if {![llength $can]} {
		set what "none: the output does not change with $r"
	    } else {
		set what "only [join $can { and }]"
	    }
	    Report $ctx "timing_sense $sense, but function \"$func\"$under\
		allows $what"
	}
    }
    return
}

# ::uscal::lint::Senses --
#
#	The unate changes a related pin gives a function.
#
# Arguments:
#	fbody	compiled function.
#	wbody	compiled when ("" for every state).
#	r	the related pin.
#	names	the names the function and when read.
# Results:
#	Sublist of {positive_unate negative_unate}: positive_unate when a
#	rise of r raises the output in some state where the when holds
#	with r at 0 and at 1, negative_unate when one lowers it.

proc ::uscal::lint::Senses {fbody wbody r names} {
    set others [lsearch -all -inline -not -exact [lsort -unique $names] $r]
    set pos 0
    set neg 0
    foreach s [States $others] {
	set s0 [dict replace $s $r 0]
	set s1 [dict replace $s $r 1]
	if {$wbody ne "" && !([::uscal::function::value $wbody $s0]
			      && [::uscal::function::value $wbody $s1])} {
	    continue
	}
	set f0 [::uscal::function::value $fbody $s0]
	set f1 [::uscal::function::value $fbody $s1]
	if {$f0 < $f1} {
	    set pos 1
	} elseif {$f0 > $f1} {
	    set neg 1
	}
    }
    set out {}
    if {$pos} { lappend out positive_unate }
    if {$neg} { lappend out negative_unate }
    return $out
}
