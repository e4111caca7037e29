# spec_check.tcl --
#
#	The spec reader of spec.test and spec_corners.test: a corner's spec
#	is the kit's shipped Liberty header, read here by regular
#	expressions of this file's own (not the project's Liberty parser),
#	and Problems lists every value of a written library that differs
#	from it.

namespace eval ::spec {
    # Header attributes whose value the written library must carry as the
    # shipped header has it.
    variable simple {
	delay_model time_unit voltage_unit current_unit leakage_power_unit
	pulling_resistance_unit default_max_transition
	input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
	slew_derate_from_library nom_process nom_temperature nom_voltage
	default_operating_conditions
    }
}

# ::spec::Header --
#	The header of a Liberty text (before its first cell group), read with
#	regular expressions: a dictionary of simple attributes (name ->
#	value, quotes removed), capacitive_load_unit -> {number unit} ({}
#	when the text has none), voltage_map -> {name value ...},
#	operating_conditions -> name -> {attribute value ...}.
proc ::spec::Header {text} {
    if {[regexp -indices {\n\s*cell\s*\(} $text m]} {
	set head [string range $text 0 [lindex $m 0]]
    } else {
	set head $text
    }
    set h {}
    foreach {- name value} [regexp -all -inline -line \
	    {^\s*([a-z_]+)\s*:\s*"?([^";]*?)"?\s*;\s*$} $head] {
	if {![dict exists $h $name]} {
	    dict set h $name [string trim $value]
	}
    }
    if {[regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)} $head -> n u]} {
	dict set h capacitive_load_unit [list $n [string tolower $u]]
    } else {
	dict set h capacitive_load_unit {}
    }
    set vm {}
    foreach {- name v} [regexp -all -inline \
	    {voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([0-9.eE+-]+)\s*\)} $head] {
	dict set vm $name $v
    }
    dict set h voltage_map $vm
    dict set h operating_conditions {}
    foreach {- name body} [regexp -all -inline \
	    {operating_conditions\s*\(\s*"?(\w+)"?\s*\)\s*\{([^\}]*)\}} $head] {
	set oc {}
	foreach {- a v} [regexp -all -inline -line {^\s*(\w+)\s*:\s*"?([^";]*?)"?\s*;} $body] {
	    dict set oc $a $v
	}
	dict set h operating_conditions $name $oc
    }
    return $h
}

# ::spec::UnitValue --  "1nW" -> 1e-09 for base "W" (this file's own reader).
proc ::spec::UnitValue {text base} {
    if {![regexp -nocase "^\\s*(\[0-9.eE+-\]+)\\s*(\[fpnum\]?)$base\\s*\$" $text -> n pre]} {
	error "unit \"$text\" is no $base unit"
    }
    expr {$n * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1} [string tolower $pre]]}
}

# ::spec::Same --  two attribute values equal: as numbers where both are.
proc ::spec::Same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
	return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-12)}]
    }
    string equal -nocase $a $b
}

# ::spec::Problems --
#	Every spec value of a written library (its text) against the shipped
#	header (its text) and against its own characterised grid.  The
#	voltage_map is checked for the supplies in used, by default every
#	pg_pin of the library.  Results: a list of problems, each naming the
#	attribute (and cell and pin).  Errors: a shipped header that lacks
#	what the check reads (Spec), naming it.
proc ::spec::Problems {ours shipped {used {}}} {
    ProblemsOf $ours [Header $shipped] $used
}

# ::spec::Spec --
#	Checks that a spec (a header dictionary) holds what ProblemsOf reads:
#	every simple attribute, capacitive_load_unit, the default
#	operating_conditions group, and the voltage_map entries of the
#	supplies used.  Errors: the first one it lacks, naming it: a spec
#	that cannot be read is no pass.
proc ::spec::Spec {s used} {
    variable simple
    foreach a $simple {
	if {![dict exists $s $a] || [dict get $s $a] eq ""} {
	    error "the shipped header has no $a: the spec cannot be read"
	}
    }
    if {[llength [dict get $s capacitive_load_unit]] != 2} {
	error "the shipped header has no capacitive_load_unit: the spec cannot be read"
    }
    set def [dict get $s default_operating_conditions]
    if {![dict exists $s operating_conditions $def]} {
	error "the shipped header has no operating_conditions group $def:\
	    the spec cannot be read"
    }
    foreach pg $used {
	if {![dict exists $s voltage_map $pg]} {
	    error "the shipped header has no voltage_map $pg: the spec cannot be read"
	}
    }
}

# ::spec::ProblemsOf --  as Problems, with the spec a header dictionary.
proc ::spec::ProblemsOf {ours s {used {}}} {
    variable simple
    set o [Header $ours]
    set out {}
    # voltage_map of every pg_pin our cells use, as the shipped header.
    if {![llength $used]} {
	foreach u [lsort -unique [regexp -all -inline {pg_pin\s*\(\s*"?\w+"?\s*\)} $ours]] {
	    regexp {\(\s*"?(\w+)"?\s*\)} $u -> pg
	    lappend used $pg
	}
    }
    Spec $s $used
    foreach a $simple {
	if {![dict exists $o $a]} {
	    lappend out "$a: missing"
	} elseif {![Same [dict get $o $a] [dict get $s $a]]} {
	    lappend out "$a: [dict get $o $a], the shipped header [dict get $s $a]"
	}
    }
    lassign [dict get $o capacitive_load_unit] on ou
    lassign [dict get $s capacitive_load_unit] sn su
    if {![llength [dict get $o capacitive_load_unit]]} {
	lappend out "capacitive_load_unit: missing"
    } elseif {$ou ne $su || ![Same $on $sn]} {
	lappend out "capacitive_load_unit: $on $ou, the shipped header $sn $su"
    }
    # Operating conditions: the default one, with the shipped values.
    set def [dict get $s default_operating_conditions]
    if {![dict exists $o operating_conditions $def]} {
	lappend out "operating_conditions $def: missing"
    } else {
	dict for {a v} [dict get $s operating_conditions $def] {
	    set w [expr {[dict exists $o operating_conditions $def $a]
		? [dict get $o operating_conditions $def $a] : "(missing)"}]
	    if {![Same $w $v]} {
		lappend out "operating_conditions $def $a: $w, the shipped header $v"
	    }
	}
    }
    # voltage_map of every pg_pin our cells use (above), as the shipped
    # header.
    foreach pg $used {
	if {![dict exists $o voltage_map $pg]} {
	    lappend out "voltage_map $pg: missing"
	} elseif {![Same [dict get $o voltage_map $pg] [dict get $s voltage_map $pg]]} {
	    lappend out "voltage_map $pg: [dict get $o voltage_map $pg], the shipped\
		header [dict get $s voltage_map $pg]"
	}
    }
    # Limits.  An input's max_transition is the header's
    # default_max_transition, and its arcs were characterised up to it.
    # An output's max_capacitance is where its transition reaches
    # default_max_transition at an input slew of the related pin's
    # max_transition: the largest transition of its unconditional groups
    # there, read from the library's own tables (At: linear in slew
    # between the two rows around the related pin's max_transition, and
    # linear in load between the two neighbouring loads, or beyond the
    # last two), lies within 5 % of the limit (the statement's bound on
    # a value against direct runs: a max_capacitance beyond the grid's
    # last load is read by extrapolation, 3.5 % short on usc_inv_4; the
    # hand-written decks of cover.test hold it to 3 % in ngspice
    # itself).
    set limit [dict get $s default_max_transition]
    set lib [::uscal::liberty::parse_string $ours]
    foreach c [::uscal::liberty::find_groups $lib cell] {
	set cn [::uscal::liberty::node_name $c]
	set slews {}
	set groups {}
	foreach {pin rel t} [::uscal::liberty::timing_groups $c] {
	    foreach tab [::uscal::liberty::find_groups $t cell_rise] {
		dict lappend slews $rel {*}[::uscal::liberty::table_index $tab 1]
	    }
	    if {[::uscal::liberty::attr_value $t when {}] eq ""} {
		dict lappend groups $pin [list $rel $t]
	    }
	}
	set maxtran {}
	foreach p [::uscal::liberty::find_groups $c pin] {
	    dict set maxtran [::uscal::liberty::node_name $p] \
		[::uscal::liberty::attr_value $p max_transition (missing)]
	}
	foreach p [::uscal::liberty::find_groups $c pin] {
	    set pn [::uscal::liberty::node_name $p]
	    if {[dict exists $slews $pn]} {
		set have [dict get $maxtran $pn]
		set top [::uscal::util::max [dict get $slews $pn]]
		if {![Same $have $limit]} {
		    lappend out "cell $cn pin $pn max_transition: $have, the shipped\
			default_max_transition $limit"
		} elseif {$top < $limit * (1 - 1e-9)} {
		    lappend out "cell $cn pin $pn max_transition: $have, characterised up to $top"
		}
	    }
	    if {[dict exists $groups $pn]} {
		set cmax [::uscal::liberty::attr_value $p max_capacitance (missing)]
		if {![string is double -strict $cmax]} {
		    lappend out "cell $cn pin $pn max_capacitance: $cmax"
		    continue
		}
		set worst 0.0
		set at {}
		foreach rt [dict get $groups $pn] {
		    lassign $rt rel t
		    set slew [expr {[dict exists $maxtran $rel] ? [dict get $maxtran $rel] : "(missing)"}]
		    if {![string is double -strict $slew]} {
			lappend out "cell $cn pin $pn max_capacitance: related pin $rel has\
			    max_transition $slew"
			continue
		    }
		    lappend at $slew
		    foreach tab {rise_transition fall_transition} {
			set g [lindex [::uscal::liberty::find_groups $t $tab] 0]
			if {$g eq ""} {
			    lappend out "cell $cn pin $pn max_capacitance: the group of\
				related pin $rel has no $tab table to read it at"
			    continue
			}
			set worst [expr {max($worst, [At $g $slew $cmax])}]
		    }
		}
		if {[llength $at] && abs($worst - $limit) > 0.05 * $limit} {
		    lappend out "cell $cn pin $pn max_capacitance: $cmax, where its transition\
			at the related pin's max_transition ([join [lsort -unique -real $at] {, }])\
			is [format %.4g $worst], not within 5 % of default_max_transition $limit"
		}
	    }
	}
    }
    return $out
}


# ::spec::At --
#	A table's value at a slew and a load: along each row linear in load
#	between the two neighbouring index_2 values, or along the last
#	(first) two beyond the grid's end (start); across the rows, the row
#	of the slew where it is an index_1 value, else linear in slew
#	between the two rows around it (the last or first two beyond).
proc ::spec::At {tab slew load} {
    set slews [::uscal::liberty::table_index $tab 1]
    set rows [::uscal::liberty::table_values $tab]
    set loads [::uscal::liberty::table_index $tab 2]
    foreach s $slews row $rows {
	if {abs($s - $slew) <= 1e-9 * max(abs($slew), 1e-12)} {
	    return [Lin $loads $row $load]
	}
    }
    if {[llength $slews] < 2} {
	return [Lin $loads [lindex $rows 0] $load]
    }
    Lin $slews [lmap row $rows {Lin $loads $row $load}] $slew
}

# ::spec::Lin --
#	y at x, linear between the two neighbouring points of xs, or along
#	the last (first) two beyond their end (start).
proc ::spec::Lin {xs ys x} {
    set k 1
    while {$k < [llength $xs] - 1 && [lindex $xs $k] < $x} {
	incr k
    }
    set x0 [lindex $xs $k-1]
    set x1 [lindex $xs $k]
    set y0 [lindex $ys $k-1]
    set y1 [lindex $ys $k]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}

# ::spec::Asked --
#	The spec of an off-grid corner: its nearest shipped corner's header
#	(a dictionary of Header) with the values asked for put in: name,
#	supply and temperature in nom_voltage, nom_temperature,
#	default_operating_conditions, the operating_conditions group (named
#	as the corner) and every voltage_map entry at the shipped supply.
proc ::spec::Asked {near name vdd temp} {
    set h $near
    set nv [dict get $near nom_voltage]
    set oc [dict get $near operating_conditions [dict get $near default_operating_conditions]]
    dict set oc voltage $vdd
    dict set oc temperature $temp
    dict set h operating_conditions [dict create $name $oc]
    dict set h nom_voltage $vdd
    dict set h nom_temperature $temp
    dict set h default_operating_conditions $name
    dict for {pg v} [dict get $near voltage_map] {
	if {[Same $v $nv]} {
	    dict set h voltage_map $pg $vdd
	}
    }
    return $h
}
