# liberty_write.tcl --
#
#	Liberty writer and tree normaliser.  write turns a tree back into
#	Liberty text in the layout of the kits' shipped files (4-space
#	indentation, numbers bare, strings quoted, values() one row per line
#	with backslash continuation).  normalise gives a canonical tree so two
#	trees can be compared with string equality.

namespace eval ::uscal::liberty {
    # A plain decimal or exponent number, written bare.
    variable numberRE {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # Simple attributes whose values are strings by definition: always
    # quoted, even when they look like numbers (e.g. function : "1").
    variable stringAttrs {
	function when three_state x_function next_state clocked_on
	clocked_on_also clear preset data_in enable enable_also table
	state_function internal_node power_down_function sdf_cond
	related_pin related_output_pin related_power_pin related_ground_pin
	related_bias_pin voltage_name pg_type direction cell_footprint
	default_operating_conditions driver_waveform_rise
	driver_waveform_fall driver_waveform_name bus_type
	clear_preset_var1 clear_preset_var2 signal_type input_signal_level
	output_signal_level
    }
    variable indentStep "    "
}

# ::uscal::liberty::write --
#
#	Liberty text of a tree.
#
# Arguments:
#	tree	a node (normally the library group).
# Results:
#	The text, ending in a newline.

proc ::uscal::liberty::write {tree} {
    set lines {}
    WriteNode $tree "" lines
    return "[join $lines \n]\n"
}

# ::uscal::liberty::write_file --
#
#	Write a tree to a file.  The text goes to PATH.tmp first and is
#	renamed over PATH only when complete, so an error never leaves a
#	half-written file or loses the previous one.
#
# Arguments:
#	tree	a node.
#	path	destination file.
#	comment	optional: text of a comment that opens the file.
# Results:
#	path.
# Errors:
#	File system errors; the temporary file is removed.

proc ::uscal::liberty::write_file {tree path {comment {}}} {
    set tmp $path.tmp[pid]
    try {
	set text [write $tree]
	if {$comment ne ""} {
	    set text "/*\n[string map {*/ {* /}} [string trimright $comment]]\n*/\n$text"
	}
	set f [open $tmp w]
	try {
	    fconfigure $f -encoding utf-8 -translation lf
	    puts -nonewline $f $text
	} finally {
	    close $f
	}
	file rename -force $tmp $path
    } on error {msg opts} {
	file delete -force $tmp
	return -options $opts $msg
    }
    return $path
}

# ::uscal::liberty::WriteNode --
#
#	Append the lines of one node to a list variable.
#
# Arguments:
#	node	the node.
#	ind	current indentation string.
#	var	name of the caller's list of lines.
# Results:
#	None.
# Errors:
#	Unknown node kind.

proc ::uscal::liberty::WriteNode {node ind var} {
    upvar 1 $var lines
    variable indentStep
    switch -- [lindex $node 0] {
	attr {
	    lassign $node - name value
	    lappend lines "$ind$name : [AttrText $name $value];"
	}
	complex {
	    lassign $node - name args
	    if {$name eq "values" && [llength $args] > 1} {
		set cont ", \\\n$ind$indentStep"
		set q [lmap a $args { ArgText $a }]
		lappend lines "$ind$name\([join $q $cont]);"
	    } else {
		set q [lmap a $args { ArgText $a }]
		lappend lines "$ind$name\([join $q {, }]);"
	    }
	}
	group {
	    lassign $node - type args kids
	    set q [lmap a $args { ArgText $a }]
	    lappend lines "$ind$type ([join $q {, }]) \{"
	    foreach kid $kids {
		WriteNode $kid $ind$indentStep lines
	    }
	    lappend lines "$ind\}"
	}
	default {
	    return -code error -errorcode {USCAL LIBERTY TREE} \
		"not a Liberty node: [string range $node 0 60]"
	}
    }
    return
}

# ::uscal::liberty::AttrText --
#
#	Value text of a simple attribute: bare when a number (and the
#	attribute is not string-typed), quoted otherwise.
#
# Arguments:
#	name	attribute name.
#	value	unquoted value.
# Results:
#	Text to write after "name : ".

proc ::uscal::liberty::AttrText {name value} {
    variable numberRE
    variable stringAttrs
    if {[regexp $numberRE $value] && $name ni $stringAttrs} {
	return $value
    }
    return [Quote $value]
}

# ::uscal::liberty::ArgText --
#
#	Text of a group or complex-attribute argument: bare when a number,
#	quoted otherwise.
#
# Arguments:
#	value	unquoted argument.
# Results:
#	Argument text.

proc ::uscal::liberty::ArgText {value} {
    variable numberRE
    if {[regexp $numberRE $value]} {
	return $value
    }
    return [Quote $value]
}

# ::uscal::liberty::Quote --
#
#	Quote a string, escaping backslashes and double quotes.
#
# Arguments:
#	s	raw string.
# Results:
#	"s" with escapes.

proc ::uscal::liberty::Quote {s} {
    return "\"[string map {\\ \\\\ \" \\\"} $s]\""
}

# ::uscal::liberty::normalise --
#
#	Canonical form of a tree for comparison: every value and argument
#	canonicalised by CanonValue; order of children kept.
#
# Arguments:
#	tree	a node.
# Results:
#	The canonical node.

proc ::uscal::liberty::normalise {tree} {
    switch -- [lindex $tree 0] {
	attr {
	    return [list attr [lindex $tree 1] [CanonValue [lindex $tree 2]]]
	}
	complex {
	    return [list complex [lindex $tree 1] \
			[lmap a [lindex $tree 2] { CanonValue $a }]]
	}
	group {
	    lassign $tree - type args kids
	    return [list group $type [lmap a $args { CanonValue $a }] \
			[lmap k $kids { normalise $k }]]
	}
	default {
	    return -code error -errorcode {USCAL LIBERTY TREE} \
		"not a Liberty node: [string range $tree 0 60]"
	}
    }
}

# ::uscal::liberty::CanonValue --
#
#	Canonical text of one value: a number becomes [format %.10g]; a
#	list of numbers separated by commas and/or white space becomes the
#	canonical numbers joined by ", "; anything else has its white space
#	trimmed and collapsed to single spaces.
#
# Arguments:
#	v	unquoted value.
# Results:
#	Canonical string.

proc ::uscal::liberty::CanonValue {v} {
    variable numberRE
    set v [string trim $v]
    if {[regexp $numberRE $v]} {
	return [format %.10g $v]
    }
    if {[regexp {^[-+0-9.eE,\s]+$} $v]} {
	set parts [regexp -all -inline {[^,\s]+} $v]
	set ok [expr {[llength $parts] > 0}]
	foreach p $parts {
	    if {![regexp $numberRE $p]} { set ok 0; break }
	}
	if {$ok} {
	    return [join [lmap p $parts { format %.10g $p }] ", "]
	}
    }
    return [regsub -all {\s+} $v " "]
}
