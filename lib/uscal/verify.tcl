# verify.tcl --
#
#	Playback: a written Liberty checked against the transistor netlists
#	in ngspice, arc by arc.  Each timing group is simulated as its own
#	timing_sense claims (the output rises after a rising input for
#	positive_unate, falls for negative_unate) at the corners and centre
#	of its grid, and judged on values:
#	  - the output level at the end of each input edge against the level
#	    the claimed sense implies (tolerance: the kit's settle_tolerance
#	    of the supply);
#	  - each table's value against the simulated one (tolerance: 5 % or
#	    2 ps, whichever is larger, the statement's bound for direct runs).

namespace eval ::uscal::verify {
    variable rel_tol 0.05
    variable abs_tol 2e-12
}

# ::uscal::verify::playback --
#
#	Arguments: kit, corner name, library tree, cells (dictionary name ->
#	cell dictionary of cells.tcl), work folder, ngspice processes at
#	once.  Results: a list of checks, each a dictionary: cell, arc
#	("A->Y"), what (level_rise, level_fall or a table name), point
#	({slew load}), liberty, spice, tolerance, pass (0/1).

proc ::uscal::verify::playback {kit cname lib cells workdir jobs} {
    set cond [::uscal::kit::conditions $kit $cname]
    set joblist {}
    set plan {}
    foreach cg [::uscal::liberty::find_groups $lib cell] {
	set name [::uscal::liberty::node_name $cg]
	if {![dict exists $cells $name]} {
	    return -code error "playback: no netlist for cell $name"
	}
	set cell [dict get $cells $name]
	set derived [::uscal::arcs::of_cell $cell]
	foreach {pin rel t} [::uscal::liberty::timing_groups $cg] {
	    set arc [LibertyArc $name $pin $rel $t $derived]
	    set tab [lindex [::uscal::liberty::find_groups $t cell_rise] 0]
	    set slews [Pick [::uscal::liberty::table_index $tab 1]]
	    set loads [Pick [::uscal::liberty::table_index $tab 2]]
	    lassign [::uscal::deck::delay $kit $cond $cell $arc $slews $loads] deck points
	    set id "verify.$name.[dict get $arc related].[dict get $arc pin]"
	    lappend joblist [dict create id $id deck $deck]
	    lappend plan [list $id $arc $t $points]
	}
    }
    set out [::uscal::runner::run_all $kit $workdir $joblist $jobs]
    set checks {}
    foreach p $plan {
	lassign $p id arc t points
	lappend checks {*}[Judge $cond $kit $arc $t $points [dict get $out $id]]
    }
    return $checks
}

# LibertyArc --
#
#	The arc a timing group claims: related pin and sense from the
#	Liberty, side inputs from the cell's function.

proc ::uscal::verify::LibertyArc {name pin rel t derived} {
    set sense [::uscal::liberty::attr_value $t timing_sense]
    foreach a $derived {
	if {[dict get $a related] eq $rel && [dict get $a pin] eq $pin} {
	    dict set a timing_sense $sense
	    return $a
	}
    }
    return -code error "playback: cell $name arc $rel->$pin is not in the\
	netlist's function"
}

# Pick -- first, middle and last index values.

proc ::uscal::verify::Pick {index} {
    lsort -unique -real [list [lindex $index 0] \
	[lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]
}

# Judge --
#
#	The checks of one arc from its deck's output.

proc ::uscal::verify::Judge {cond kit arc t points text} {
    variable rel_tol
    variable abs_tol
    set res [::uscal::measure::parse $text]
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set ltol [expr {[dict get $kit settle_tolerance] * $vdd}]
    set neg [expr {[dict get $arc timing_sense] eq "negative_unate"}]
    set arcname "[dict get $arc related]->[dict get $arc pin]"
    set base [dict create cell [dict get $arc cell] arc $arcname]
    set checks {}
    foreach p $points {
	lassign $p i slew load
	set where "cell [dict get $arc cell] arc $arcname point $i"
	foreach e {r f} out [expr {$neg ? {fall rise} : {rise fall}}] {
	    set level [::uscal::measure::value $res $i level_$e $where]
	    set want [expr {$out eq "rise" ? $vdd : 0.0}]
	    lappend checks [dict merge $base [dict create \
		what level_[expr {$e eq "r" ? "rise" : "fall"}]_input \
		point [list $slew $load] liberty $want spice $level \
		tolerance $ltol pass [expr {abs($level - $want) <= $ltol}]]]
	    set sim [dict create cell_$out \
		[expr {[::uscal::measure::value $res $i delay_$e $where] / $ts}] \
		${out}_transition [expr {abs([::uscal::measure::value $res $i trans_$e $where])
		    / $ts / [dict get $cond derate]}]]
	    dict for {tab v} $sim {
		set lv [Lookup $t $tab $slew $load]
		set tol [expr {max($rel_tol * abs($v), $abs_tol / $ts)}]
		lappend checks [dict merge $base [dict create what $tab \
		    point [list $slew $load] liberty $lv spice $v \
		    tolerance $tol pass [expr {abs($lv - $v) <= $tol}]]]
	    }
	}
    }
    return $checks
}

# Lookup --
#
#	A table's value at a grid point of its own indices.

proc ::uscal::verify::Lookup {t tab slew load} {
    set g [lindex [::uscal::liberty::find_groups $t $tab] 0]
    set i [Index [::uscal::liberty::table_index $g 1] $slew]
    set j [Index [::uscal::liberty::table_index $g 2] $load]
    lindex [::uscal::liberty::table_values $g] $i $j
}

proc ::uscal::verify::Index {index x} {
    set k 0
    foreach v $index {
	if {abs($v - $x) <= 1e-9 * max(abs($x), 1e-12)} {
	    return $k
	}
	incr k
    }
    return -code error "playback: $x is no index value"
}

# ::uscal::verify::failures --
#
#	The failing checks, each as one line naming cell, arc, what and
#	the values.

proc ::uscal::verify::failures {checks} {
    set out {}
    foreach c $checks {
	if {![dict get $c pass]} {
	    lappend out [format "cell %s arc %s %s at %s: liberty %.5g, ngspice %.5g, tolerance %.3g" \
		[dict get $c cell] [dict get $c arc] [dict get $c what] \
		[dict get $c point] [dict get $c liberty] [dict get $c spice] \
		[dict get $c tolerance]]
	}
    }
    return $out
}
