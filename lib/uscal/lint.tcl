# lint.tcl --
#
#	Liberty lint: checks a parsed library (see liberty.tcl) for the
#	mistakes OpenSTA reads without a word: missing header attributes
#	(delay model, units, thresholds, nominal and operating conditions,
#	voltage map), power pins and their use, pin directions and
#	functions, timing arcs (related_pin, timing_type, timing_sense and
#	whether the function allows it, when and sdf_cond agreeing),
#	table templates and shapes, and attribute or group names unknown for
#	their group (misspellings).  This file holds the entry points and the
#	library header checks; lint_cell.tcl the cell, pin and arc checks;
#	lint_table.tcl the name and table checks; lint_names.tcl the names;
#	lint_arcs.tcl the when, sdf_cond and timing_sense checks, with
#	lint_sdf.tcl the sdf_cond parser.
#
#	Every message reads "FILE: library L cell C pin P ...: problem".

namespace eval ::uscal::lint {
    namespace export check check_file
    # State of one check run: file name, messages, templates, defines,
    # voltage_map names.
    variable file ""
    variable msgs {}
    variable templates {}
    variable defines {}
    variable vmap {}
    # Library attributes that must be present.
    variable requiredLib {
	delay_model time_unit voltage_unit capacitive_load_unit current_unit
	leakage_power_unit input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
	slew_derate_from_library nom_voltage nom_temperature nom_process
	default_operating_conditions
    }
    # Unit attribute -> base unit (see ::uscal::liberty::unit_value).
    variable unitBase {
	time_unit s voltage_unit v current_unit a capacitive_load_unit f
	leakage_power_unit w pulling_resistance_unit ohm
    }
}

foreach ::uscal::lint::f {lint_names.tcl lint_cell.tcl lint_table.tcl
    lint_arcs.tcl lint_sdf.tcl} {
    source [file join [file dirname [info script]] $::uscal::lint::f]
}
unset ::uscal::lint::f

# ::uscal::lint::check_file --
#
#	Parse and check one Liberty file.
#
# Arguments:
#	path	the file.
# Results:
#	List of messages, empty when clean.
# Errors:
#	Read and syntax errors of ::uscal::liberty::parse_file.

proc ::uscal::lint::check_file {path} {
    return [check [::uscal::liberty::parse_file $path] $path]
}

# ::uscal::lint::check --
#
#	Check a library tree.
#
# Arguments:
#	tree		library group.
#	filename	name put in front of every message.
# Results:
#	List of messages "FILE: CONTEXT: problem", empty when clean.

proc ::uscal::lint::check {tree {filename <tree>}} {
    variable file $filename
    variable msgs {}
    variable templates {}
    variable defines {}
    variable vmap {}
    set ctx [Label $tree]
    if {[lindex $tree 0] ne "group" || [lindex $tree 1] ne "library"} {
	Report $ctx "top group is not a library group"
	return $msgs
    }
    CheckHeader $tree $ctx
    CheckNames $tree $ctx
    set seen {}
    foreach cell [::uscal::liberty::find_groups $tree cell] {
	set name [lindex $cell 2 0]
	if {[dict exists $seen $name]} {
	    Report "$ctx [Label $cell]" "duplicate cell"
	}
	dict set seen $name 1
	CheckCell $cell "$ctx [Label $cell]"
    }
    # A library cut or emptied down to its header reads clean otherwise.
    if {![dict size $seen]} {
	Report $ctx "no cell group"
    }
    return $msgs
}

# ::uscal::lint::Report --
#
#	Record one message.
#
# Arguments:
#	ctx	context ("library L cell C ...").
#	msg	the problem.
# Results:
#	None.

proc ::uscal::lint::Report {ctx msg} {
    variable file
    variable msgs
    lappend msgs "$file: $ctx: $msg"
    return
}

# ::uscal::lint::Label --
#
#	Context label of a group: "cell NAME", "timing (A)" for a timing or
#	internal_power group (its related_pin), "TYPE ()" without name,
#	'TYPE ("")' with an empty one.
#
# Arguments:
#	g	a group node.
# Results:
#	Label string.

proc ::uscal::lint::Label {g} {
    set type [lindex $g 1]
    set args [lindex $g 2]
    if {![llength $args] && $type in {timing internal_power}} {
	set rel [::uscal::liberty::attr_value $g related_pin ""]
	return "$type ($rel)"
    }
    if {![llength $args]} {
	return "$type ()"
    }
    if {[join $args ""] eq ""} {
	return "$type (\"\")"
    }
    return "$type [join $args ,]"
}

# ::uscal::lint::Attr --
#
#	Value of a simple or complex attribute, "" when missing.
#
# Arguments:
#	g	group.
#	name	attribute name.
# Results:
#	The value.

proc ::uscal::lint::Attr {g name} {
    return [::uscal::liberty::attr_value $g $name ""]
}

# ::uscal::lint::CheckHeader --
#
#	Library-level checks: required attributes, delay model, units,
#	thresholds, nominal and operating conditions, voltage map, table
#	templates.  Fills the templates, defines and vmap state.
#
# Arguments:
#	lib	library group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckHeader {lib ctx} {
    variable requiredLib
    variable templates
    variable defines
    variable vmap
    foreach a $requiredLib {
	if {[Attr $lib $a] eq ""} {
	    Report $ctx "missing $a"
	}
    }
    set dm [Attr $lib delay_model]
    if {$dm ne "" && $dm ne "table_lookup"} {
	Report $ctx "delay_model is '$dm', not table_lookup"
    }
    CheckUnits $lib $ctx
    CheckThresholds $lib $ctx
    CheckConditions $lib $ctx
    foreach kid [lindex $lib 3] {
	switch -- [lindex $kid 0],[lindex $kid 1] {
	    complex,voltage_map {
		lassign [lindex $kid 2] vname v
		if {[llength [lindex $kid 2]] != 2
		    || ![string is double -strict $v]} {
		    Report $ctx "bad voltage_map([join [lindex $kid 2] ,])"
		}
		dict set vmap $vname 1
	    }
	    complex,define {
		lassign [lindex $kid 2] aname gtype
		dict lappend defines $gtype $aname
	    }
	}
    }
    if {![dict size $vmap]} {
	Report $ctx "no voltage_map"
    }
    foreach kid [lindex $lib 3] {
	if {[lindex $kid 0] eq "group"
	    && [string match *_template [lindex $kid 1]]} {
	    dict set templates [lindex $kid 2 0] $kid
	    CheckTemplate $kid "$ctx [Label $kid]"
	}
    }
    return
}

# ::uscal::lint::CheckUnits --
#
#	Unit attributes readable and of the right kind.
#
# Arguments:
#	lib	library group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckUnits {lib ctx} {
    variable unitBase
    dict for {a base} $unitBase {
	set v [Attr $lib $a]
	if {$v eq ""} continue
	set s [string tolower [join $v ""]]
	if {[catch {::uscal::liberty::unit_value $v}]
	    || ![string match *$base $s]
	    || ($base eq "f" && ![regexp {[munpf]f$} $s])} {
	    Report $ctx "$a: bad unit '[join $v { }]'"
	}
    }
    return
}

# ::uscal::lint::CheckThresholds --
#
#	Threshold percentages within 0..100, lower below upper, slew
#	derate positive.
#
# Arguments:
#	lib	library group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckThresholds {lib ctx} {
    foreach a {input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
	set v [Attr $lib $a]
	if {$v ne "" && (![string is double -strict $v] || $v < 0
			 || $v > 100)} {
	    Report $ctx "$a is '$v', not a percentage"
	}
    }
    foreach e {rise fall} {
	set lo [Attr $lib slew_lower_threshold_pct_$e]
	set hi [Attr $lib slew_upper_threshold_pct_$e]
	if {[string is double -strict $lo] && [string is double -strict $hi]
	    && $lo >= $hi} {
	    Report $ctx "slew_lower_threshold_pct_$e $lo is not below\
		slew_upper_threshold_pct_$e $hi"
	}
    }
    set d [Attr $lib slew_derate_from_library]
    if {$d ne "" && (![string is double -strict $d] || $d <= 0)} {
	Report $ctx "slew_derate_from_library is '$d', not a positive number"
    }
    return
}

# ::uscal::lint::CheckConditions --
#
#	Nominal conditions are numbers; operating_conditions groups exist,
#	have process, voltage and temperature; the default names one.
#
# Arguments:
#	lib	library group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckConditions {lib ctx} {
    foreach a {nom_voltage nom_temperature nom_process} {
	set v [Attr $lib $a]
	if {$v ne "" && ![string is double -strict $v]} {
	    Report $ctx "$a is '$v', not a number"
	}
    }
    set ocs [::uscal::liberty::find_groups $lib operating_conditions]
    if {![llength $ocs]} {
	Report $ctx "no operating_conditions group"
    }
    foreach oc $ocs {
	foreach a {process voltage temperature} {
	    if {![string is double -strict [Attr $oc $a]]} {
		Report "$ctx [Label $oc]" "missing or bad $a"
	    }
	}
    }
    set def [Attr $lib default_operating_conditions]
    if {$def ne ""
	&& ![llength [::uscal::liberty::find_groups $lib \
			  operating_conditions $def]]} {
	Report $ctx "default_operating_conditions names no\
	    operating_conditions group: $def"
    }
    return
}

# ::uscal::lint::CheckTemplate --
#
#	A table template: each index_N has its variable_N; indices rise.
#
# Arguments:
#	t	template group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckTemplate {t ctx} {
    if {[lindex $t 2 0] eq ""} {
	Report $ctx "template without a name"
    }
    foreach n {1 2 3 4} {
	set idx [Attr $t index_$n]
	if {$idx ne "" && [Attr $t variable_$n] eq ""} {
	    Report $ctx "index_$n without variable_$n"
	}
	if {$idx ne ""} {
	    CheckIndex $t $n $ctx
	}
    }
    return
}
