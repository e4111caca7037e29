# kit.tcl --
#
#	Process kits.  A kit is described by kits/<name>/kit.tcl (models,
#	corners, the twins' shipped Liberty and layout); everything a corner's
#	shipped Liberty already says (supply, temperature, thresholds, slew
#	derate, units, operating conditions) is read from that file's header
#	with the project's parser, never retyped.

namespace eval ::uscal::kit {
    # Parsed headers and twin cells, by file and cell name, for this run.
    variable headers
    array set headers {}
    variable twins
    array set twins {}
}

# ::uscal::kit::names --
#
#	The kits the project describes.

proc ::uscal::kit::names {} {
    set out {}
    foreach f [glob -nocomplain [file join $::uscal::root kits * kit.tcl]] {
	lappend out [file tail [file dirname $f]]
    }
    lsort $out
}

# ::uscal::kit::load --
#
#	Reads a kit description.  Results:
#	a dictionary with keys name, dir, models, spiceinit, corners (name ->
#	{section liberty}), rc_styles (model section -> Magic extraction
#	style), default_corner, default_cells, the stimulus settings and
#	wide_bounds (read_bounds of the bounds.tcl beside kit.tcl; none
#	without one).  Errors: an unknown kit, naming the kits there are; a
#	kit or bounds file that fails, naming the file; PDK_ROOT unset.

proc ::uscal::kit::load {name} {
    set file [file join $::uscal::root kits $name kit.tcl]
    if {![file exists $file]} {
	return -code error -errorcode {USCAL KIT UNKNOWN} \
	    "unknown kit \"$name\": no kits/$name/kit.tcl (kits: [join [names] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
	return -code error -errorcode {USCAL KIT NOPDK} \
	    "kit $name: PDK_ROOT is not set"
    }
    set kit [dict create name $name dir [file dirname $file] corners {} rc_styles {}]
    set aliases [dict create corner ::uscal::kit::Corner rc_style ::uscal::kit::RcStyle]
    foreach key {description models spiceinit twin_prefix twin_layout
	twin_cdl twin_lef device_prefix magicrc default_corner default_cells settle_base settle_at_max_load
	settle_tolerance settle_retries settle_growth settle_steps time_step time_step_max
	cap_point leakage_gmin spice_gmin spice_abstol max_cap_span max_cap_resolution} {
	dict set aliases $key [list ::uscal::kit::Set $key]
    }
    EvalFile $file {USCAL KIT FILE} kit $aliases
    foreach key {models spiceinit default_corner} {
	if {![dict exists $kit $key]} {
	    return -code error -errorcode {USCAL KIT FILE} "$file: no $key"
	}
    }
    set bfile [file join [file dirname $file] bounds.tcl]
    dict set kit wide_bounds [expr {[file exists $bfile] ? [read_bounds $kit $bfile] : {}}]
    return $kit
}

# ::uscal::kit::read_bounds --
#
#	The wider bounds on the reference proof's median that a kit's
#	bounds.tcl gives (beside its kit.tcl), each one figure for a class
#	of arcs at a named group of corners, as the statement allows:
#	    wide_bound {section S variant V classes {C ...} bound B
#	        reason R report FILE command CMD}
#	S a model section of the kit (its shipped corners), V plain or
#	extracted, each C one of reference::timing_classes, B a fraction
#	above the statement's bound for V (reference::bound) and at most
#	twice it, R the measured reason, FILE a report of the project
#	(relative to its root) that holds the measure, CMD the command that
#	made it.
#	Arguments: the kit dictionary (its corners), the file.  Results: a
#	list of those dictionaries.  Errors: a bound that breaks any of the
#	above, or a file that fails, naming the file and the bound.

proc ::uscal::kit::read_bounds {kit file} {
    set bounds {}
    EvalFile $file {USCAL KIT BOUNDS} bounds {wide_bound ::uscal::kit::WideBound}
    set sections {}
    dict for {cn c} [dict get $kit corners] {
	lappend sections [dict get $c section]
    }
    set k 0
    set classes [::uscal::reference::timing_classes]
    set keys {section variant classes bound reason report command}
    foreach b $bounds {
	incr k
	set where "$file: wide_bound $k"
	if {[catch {dict size $b}]} {
	    return -code error -errorcode {USCAL KIT BOUNDS} "$where: not a list of keys and values"
	}
	foreach key $keys {
	    if {![dict exists $b $key] || [string trim [dict get $b $key]] eq ""} {
		return -code error -errorcode {USCAL KIT BOUNDS} "$where: no $key"
	    }
	}
	foreach key [dict keys $b] {
	    if {$key ni $keys} {
		return -code error -errorcode {USCAL KIT BOUNDS} "$where: unknown key \"$key\""
	    }
	}
	append where " ([dict get $b section], [dict get $b variant])"
	if {[dict get $b section] ni $sections} {
	    return -code error -errorcode {USCAL KIT BOUNDS} "$where: the kit has no\
		model section \"[dict get $b section]\""
	}
	if {[dict get $b variant] ni {plain extracted}} {
	    return -code error -errorcode {USCAL KIT BOUNDS} "$where: unknown variant\
		\"[dict get $b variant]\" (plain, extracted)"
	}
	foreach c [dict get $b classes] {
	    if {$c ni $classes} {
		return -code error -errorcode {USCAL KIT BOUNDS} "$where: \"$c\" is no\
		    class of the reference proof ([join $classes {, }])"
	    }
	}
	set s [::uscal::reference::bound [dict get $b variant]]
	set v [dict get $b bound]
	if {![string is double -strict $v] || $v <= $s || $v > 2 * $s} {
	    return -code error -errorcode {USCAL KIT BOUNDS} "$where: bound \"$v\" is not\
		above the statement's $s and at most twice it ([expr {2 * $s}])"
	}
	if {![file isfile [file join $::uscal::root [dict get $b report]]]} {
	    return -code error -errorcode {USCAL KIT BOUNDS} "$where: report\
		\"[dict get $b report]\" does not exist"
	}
    }
    return $bounds
}

# EvalFile --
#
#	Evaluates a kit's file in a safe interpreter whose only commands
#	are the aliases given, each called with the name of the caller's
#	variable var (which it sets through upvar) before its arguments.
#	Arguments: file, the errorcode of a failure, the variable's name,
#	a dictionary command -> {proc ?leading arguments?}.  Errors: the
#	file's, naming it.

proc ::uscal::kit::EvalFile {file code var aliases} {
    upvar 1 $var state
    set i [interp create -safe]
    try {
	dict for {cmd target} $aliases {
	    interp alias $i $cmd {} [lindex $target 0] state {*}[lrange $target 1 end]
	}
	$i eval [::uscal::util::readfile $file]
    } on error {msg} {
	return -code error -errorcode $code "$file: $msg"
    } finally {
	interp delete $i
    }
}

proc ::uscal::kit::WideBound {var spec} {
    upvar 1 $var bounds
    lappend bounds $spec
}

# Set, Corner, RcStyle --
#
#	The commands of a kit file; paths have $PDK_ROOT expanded.

proc ::uscal::kit::Set {var key value} {
    upvar 1 $var kit
    dict set kit $key [Expand $value]
}

proc ::uscal::kit::Corner {var name section liberty} {
    upvar 1 $var kit
    dict set kit corners $name [dict create section $section \
	liberty [Expand $liberty]]
}

proc ::uscal::kit::RcStyle {var section style} {
    upvar 1 $var kit
    dict set kit rc_styles $section $style
}

proc ::uscal::kit::Expand {value} {
    string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $value
}

# ::uscal::kit::corner --
#
#	Returns the corner dictionary {section liberty} or an error naming
#	the corners the kit has.

proc ::uscal::kit::corner {kit name} {
    if {![dict exists $kit corners $name]} {
	return -code error -errorcode {USCAL KIT CORNER} \
	    "kit [dict get $kit name]: no corner \"$name\" (corners:\
	     [join [dict keys [dict get $kit corners]] {, }])"
    }
    dict get $kit corners $name
}

# ::uscal::kit::header --
#
#	The library group of a corner's shipped Liberty, holding only its
#	header (everything before the first cell group).  Parsed once a run.

proc ::uscal::kit::header {kit cname} {
    variable headers
    set path [dict get [corner $kit $cname] liberty]
    if {![info exists headers($path)]} {
	set text [::uscal::util::readfile $path]
	set at [FirstCell $text]
	if {$at < 0} {
	    return -code error "$path: no cell group"
	}
	set head "[string range $text 0 $at-1]\n\}\n"
	set headers($path) [::uscal::liberty::parse_string $head $path]
    }
    return $headers($path)
}

proc ::uscal::kit::FirstCell {text} {
    if {[regexp -indices {\n\s*cell\s*\(} $text m]} {
	return [lindex $m 0]
    }
    return -1
}

# ::uscal::kit::twin_cell --
#
#	The cell group of a twin in a corner's shipped Liberty: the text of
#	that one cell is cut out by brace matching and parsed.  Errors name
#	the twin and the file.

proc ::uscal::kit::twin_cell {kit cname twin} {
    variable twins
    set path [dict get [corner $kit $cname] liberty]
    if {[info exists twins($path,$twin)]} {
	return $twins($path,$twin)
    }
    set text [::uscal::util::readfile $path]
    set re "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $twin]\"?\\s*\\)\\s*\\x7b"
    if {![regexp -indices $re $text m]} {
	return -code error -errorcode {USCAL KIT TWIN} \
	    "$path: no cell \"$twin\""
    }
    set start [expr {[lindex $m 0] + 1}]
    set depth 0
    set end -1
    for {set i [lindex $m 1]} {$i < [string length $text]} {incr i} {
	set c [string index $text $i]
	if {$c eq "\{"} {
	    incr depth
	} elseif {$c eq "\}"} {
	    if {[incr depth -1] == 0} {
		set end $i
		break
	    }
	}
    }
    if {$end < 0} {
	return -code error "$path: cell \"$twin\" is not closed"
    }
    set lib [::uscal::liberty::parse_string \
	"library (twin) \{\n[string range $text $start $end]\n\}\n" $path]
    set twins($path,$twin) [lindex [::uscal::liberty::children $lib] 0]
}

# ::uscal::kit::conditions --
#
#	What a corner's header says that a deck needs: vdd, temp, the delay
#	and slew thresholds as fractions, slew_derate and the units.  For a
#	corner off the kit's grid (corner::offgrid) vdd and temp are its own
#	and the rest is read from its nearest shipped corner's header.  An
#	attribute the header lacks is an error naming the file.

proc ::uscal::kit::conditions {kit cname} {
    set lib [header $kit $cname]
    set path [dict get [corner $kit $cname] liberty]
    set c [dict create corner $cname]
    foreach {key attr} {
	vdd nom_voltage temp nom_temperature derate slew_derate_from_library
	in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
	out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
	lo_rise slew_lower_threshold_pct_rise lo_fall slew_lower_threshold_pct_fall
	hi_rise slew_upper_threshold_pct_rise hi_fall slew_upper_threshold_pct_fall
	time_unit time_unit
    } {
	if {[catch {::uscal::liberty::attr_value $lib $attr} v]} {
	    return -code error -errorcode {USCAL KIT HEADER} \
		"$path: header has no $attr"
	}
	if {[string match *_pct_* $attr]} {
	    set v [expr {$v / 100.0}]
	}
	dict set c $key $v
    }
    # A corner the kit ships no Liberty for (corner.tcl) has its own
    # supply and temperature; the rest is its nearest shipped corner's.
    set corner [corner $kit $cname]
    foreach key {vdd temp} {
	if {[dict exists $corner $key]} {
	    dict set c $key [dict get $corner $key]
	}
    }
    dict set c time_scale [UnitScale [dict get $c time_unit] s $path]
    set cap [Complex $lib capacitive_load_unit]
    if {[llength $cap] != 2} {
	return -code error "$path: header has no capacitive_load_unit"
    }
    dict set c cap_scale [expr {[lindex $cap 0] *
	[UnitScale 1[lindex $cap 1] f $path]}]
    # Leakage in leakage_power_unit; internal energy in
    # capacitive_load_unit times voltage_unit squared, as OpenSTA reads
    # internal_power tables.
    foreach {key attr base} {power_scale leakage_power_unit W volt_scale voltage_unit V
	max_transition default_max_transition {}} {
	if {[catch {::uscal::liberty::attr_value $lib $attr} v]} {
	    return -code error -errorcode {USCAL KIT HEADER} "$path: header has no $attr"
	}
	dict set c $key [expr {$base eq "" ? $v : [UnitScale $v $base $path]}]
    }
    dict set c energy_scale [expr {[dict get $c cap_scale] * [dict get $c volt_scale] ** 2}]
    return $c
}

# UnitScale --
#
#	"1ns" -> 1e-9 for base "s"; "1pf" -> 1e-12 for base "f"; read by
#	liberty::unit_value.  Errors: a unit it cannot read, or of another
#	base, naming the file.

proc ::uscal::kit::UnitScale {text base path} {
    if {[catch {::uscal::liberty::unit_value $text} v]
	    || ![string match -nocase *$base [string trim $text]]} {
	return -code error "$path: unit \"$text\" is not understood as one of $base"
    }
    return $v
}

# Complex --
#
#	The arguments of a library's complex attribute, or "".

proc ::uscal::kit::Complex {lib name} {
    foreach n [::uscal::liberty::children $lib] {
	if {[::uscal::liberty::node_kind $n] eq "complex"
		&& [::uscal::liberty::node_type $n] eq $name} {
	    return [::uscal::liberty::node_args $n]
	}
    }
    return {}
}
