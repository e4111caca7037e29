# verify.tcl --
#
#	Playback: a written Liberty checked against the transistor netlists
#	in ngspice, timing group by timing group.  Each group is simulated as
#	it claims: its related pin toggles, the side inputs stand at the
#	levels its `when' names (a conditional group) or at every sensitising
#	state of the claimed sense (the unconditional group, whose tables
#	must be the largest over those states), and the output is measured
#	as its timing_sense says (rising after a rising input for
#	positive_unate, falling for negative_unate), at the corners and
#	centre of its grid.  Judged on values:
#	  - the output level at the end of each input edge against the level
#	    the claimed sense implies (tolerance: the kit's settle_tolerance
#	    of the supply);
#	  - each table's value against the simulated one -- for the
#	    unconditional group the largest over its states -- (tolerance:
#	    5 % or 2 ps, whichever is larger, the statement's bound for
#	    direct runs); a table whose indices lack a point of the group's
#	    grid (the one most of its tables share) fails there, naming the
#	    index and the value it lacks.

namespace eval ::uscal::verify {
    variable rel_tol 0.05
    variable abs_tol 2e-12
}

# ::uscal::verify::playback --
#
#	Arguments: kit, corner name, library tree, cells (dictionary name ->
#	cell dictionary of cells.tcl), work folder, ngspice processes at
#	once.  One ngspice process per cell (verify::plan, runner::run_all,
#	verify::checks).  Results: a list of checks, each a dictionary:
#	cell, arc (its name with sense and when), what (level_rise_input,
#	level_fall_input or a table name), point ({slew load}), liberty,
#	spice, tolerance, pass (0/1); a table without the point has
#	liberty "none" and problem, the index and the value it lacks.

proc ::uscal::verify::playback {kit cname lib cells workdir jobs} {
    lassign [plan $kit $cname [list [list one $lib $cells]]] joblist plans
    checks $kit $cname [dict get $plans one] [::uscal::runner::run_all $kit $workdir $joblist $jobs]
}

# ::uscal::verify::plan --
#
#	The ngspice jobs of one or more playbacks at a corner, so that they
#	share processes and job slots: a cell's groups that claim the same
#	arcs on the same grid points in several playbacks are one deck, each
#	different netlist of the cell a copy of its own in it (deck::copies;
#	the same netlist is simulated once for all); a group's grid points
#	are those of the indices most of its tables share (Grid).
#	Arguments: kit, corner name, a list of playbacks {tag lib cells}: a
#	tag, a library tree and its cells (name -> cell dictionary).
#	Results: {joblist plans}: the jobs (ids verify.<tags>.<cell>) and,
#	per tag, the plan that verify::checks takes.  Errors: a cell of a
#	library without a netlist, a group whose arc the netlist's function
#	lacks.

proc ::uscal::verify::plan {kit cname cases} {
    set cond [::uscal::kit::conditions $kit $cname]
    # {cell arcs grids} -> {tag cell groups} of every playback that
    # claims them.
    set units {}
    foreach case $cases {
	lassign $case tag lib cells
	foreach cg [::uscal::liberty::find_groups $lib cell] {
	    set name [::uscal::liberty::node_name $cg]
	    if {![dict exists $cells $name]} {
		return -code error "playback: no netlist for cell $name"
	    }
	    set cell [dict get $cells $name]
	    set derived [::uscal::arcs::of_cell $cell]
	    # The arcs to simulate (each once) and, per group, which of them.
	    set arcs {}
	    set grids {}
	    set groups {}
	    foreach {pin rel t} [::uscal::liberty::timing_groups $cg] {
		set grid [Grid $name $pin $rel $t]
		set members {}
		foreach a [Claimed $name $pin $rel $t $derived] {
		    set k [lsearch -exact $arcs $a]
		    if {$k < 0} {
			set k [llength $arcs]
			lappend arcs $a
			lappend grids $grid
		    }
		    lappend members $k
		}
		lappend groups [list $t $members]
	    }
	    dict lappend units [list $name $arcs $grids] [list $tag $cell $groups]
	}
    }
    set joblist {}
    set plans {}
    dict for {unit members} $units {
	lassign $unit name arcs grids
	# One copy per different netlist, named after the first playback
	# that has it.
	set byvariant {}
	set copyOf {}
	foreach m $members {
	    lassign $m tag cell
	    set net [dict get $cell netlist]
	    if {![dict exists $copyOf $net]} {
		dict set copyOf $net $tag
		dict set byvariant $tag $cell
	    }
	}
	set copies [::uscal::deck::copies $byvariant]
	set sfx {}
	foreach cp $copies tag [dict keys $byvariant] {
	    dict set sfx $tag [lindex $cp 0]
	}
	lassign [::uscal::deck::cell $kit $cond [lindex $members 0 1] $arcs $grids $copies] \
	    deck points
	set id [join [concat verify [join [lmap m $members {lindex $m 0}] +] $name] .]
	lappend joblist [dict create id $id deck $deck]
	foreach m $members {
	    lassign $m tag cell groups
	    dict lappend plans $tag [list $id $name $arcs $groups $points \
		[dict get $sfx [dict get $copyOf [dict get $cell netlist]]]]
	}
    }
    list $joblist $plans
}

# ::uscal::verify::checks --
#
#	The checks of a playback from its runs.  Arguments: kit, corner
#	name, the plan of one playback (verify::plan's, for its tag), the
#	runs' output (id -> text, as runner::run_all gives it; other ids
#	may be there).  Results: as verify::playback.  Errors: a measure
#	that failed, naming cell, arc and point.

proc ::uscal::verify::checks {kit cname plan out} {
    set cond [::uscal::kit::conditions $kit $cname]
    set checks {}
    foreach p $plan {
	lassign $p id name arcs groups points sfx
	set res [::uscal::measure::copy [::uscal::measure::parse [dict get $out $id]] $sfx]
	foreach g $groups {
	    lassign $g t members
	    lappend checks {*}[Judge $cond $kit $name $arcs $t $members $points $res]
	}
    }
    return $checks
}

# Claimed --
#
#	The arcs a timing group claims, as arcs.tcl dictionaries: related
#	pin and sense from the Liberty; side levels from its `when', or, for
#	a group without one, every sensitising state of the cell's function
#	for that pin, related pin and sense (every sensitising state, with
#	the claimed sense, when the function shows none of that sense).

proc ::uscal::verify::Claimed {name pin rel t derived} {
    set sense [::uscal::liberty::attr_value $t timing_sense]
    set when [::uscal::liberty::attr_value $t when {}]
    set mine {}
    foreach a $derived {
	if {[dict get $a related] eq $rel && [dict get $a pin] eq $pin} {
	    lappend mine $a
	}
    }
    if {![llength $mine]} {
	return -code error "playback: cell $name arc $rel->$pin is not in the\
	    netlist's function"
    }
    if {$when ne ""} {
	set side [WhenState $name $rel $pin $when [dict keys [dict get [lindex $mine 0] side]]]
	set a [lindex $mine 0]
	dict set a side $side
	dict set a when [::uscal::arcs::when $side]
	dict set a sdf_cond [::uscal::arcs::sdf_cond $side]
	dict set a timing_sense $sense
	return [list $a]
    }
    set same [lmap a $mine {
	expr {[dict get $a timing_sense] eq $sense ? $a : [continue]}
    }]
    if {[llength $same]} {
	return $same
    }
    lmap a $mine {dict set a timing_sense $sense}
}

# WhenState --
#
#	The side levels a `when' names: a conjunction of pins and negated
#	pins ("A2&!B1&!B2"), which must name every side input once.  Errors
#	name cell and arc.

proc ::uscal::verify::WhenState {name rel pin when sides} {
    set state {}
    foreach term [split [string map {" " ""} $when] &] {
	if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> neg p]} {
	    return -code error "playback: cell $name arc $rel->$pin: when\
		\"$when\" is not a conjunction of pin levels"
	}
	dict set state $p [expr {$neg eq "" ? 1 : 0}]
    }
    if {[lsort [dict keys $state]] ne [lsort $sides]} {
	return -code error "playback: cell $name arc $rel->$pin: when\
	    \"$when\" does not name the side inputs [join $sides {, }]"
    }
    set out {}
    foreach s $sides {
	dict set out $s [dict get $state $s]
    }
    return $out
}

# Grid --
#
#	The grid points a timing group is played back at: the first,
#	middle and last index values (Pick) of the index_1 and index_2 that
#	most of its four tables (cell_rise, cell_fall, rise_transition,
#	fall_transition) share, compared as numbers, cell_rise's among
#	equals; so that a table of other indices fails alone (Judge).
#	Arguments: cell name, pin, related pin, the timing group.  Results:
#	{slews loads}.  Errors: a group with none of the four tables.

proc ::uscal::verify::Grid {name pin rel t} {
    set count {}
    set first {}
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
	set g [lindex [::uscal::liberty::find_groups $t $tab] 0]
	if {$g eq {}} {
	    continue
	}
	set idx [list [::uscal::liberty::table_index $g 1] [::uscal::liberty::table_index $g 2]]
	set key [lmap i $idx {lmap v $i {format %.9g $v}}]
	if {![dict exists $first $key]} {
	    dict set first $key $idx
	}
	dict incr count $key
    }
    set best {}
    dict for {key n} $count {
	if {$best eq {} || $n > [dict get $count $best]} {
	    set best $key
	}
    }
    if {$best eq {}} {
	return -code error "playback: cell $name arc $rel->$pin has no delay or\
	    transition table"
    }
    lassign [dict get $first $best] slews loads
    list [Pick $slews] [Pick $loads]
}

# Pick -- first, middle and last index values.

proc ::uscal::verify::Pick {index} {
    lsort -unique -real [list [lindex $index 0] \
	[lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]
}

# ::uscal::verify::within --
#
#	The gate of a table value against a simulated one (both in library
#	time units; ts the time unit in seconds): |liberty - spice| within
#	5 % of spice or 2 ps, whichever is larger.  Results: {pass tolerance}.

proc ::uscal::verify::within {liberty spice ts} {
    variable rel_tol
    variable abs_tol
    set tol [expr {max($rel_tol * abs($spice), $abs_tol / $ts)}]
    list [expr {abs($liberty - $spice) <= $tol}] $tol
}

# ::uscal::verify::level_ok --
#
#	The gate of an output level (V) against the rail a sense implies:
#	within the kit's settle_tolerance of vdd.  Results: {pass tolerance}.

proc ::uscal::verify::level_ok {kit vdd level want} {
    set tol [expr {[dict get $kit settle_tolerance] * $vdd}]
    list [expr {abs($level - $want) <= $tol}] $tol
}

# Judge --
#
#	The checks of one timing group from its cell deck's parsed output:
#	the levels of every member arc, and each table against the largest
#	simulated value over the members.

proc ::uscal::verify::Judge {cond kit name arcs t members points res} {
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set rel [::uscal::liberty::attr_value $t related_pin]
    set sense [::uscal::liberty::attr_value $t timing_sense]
    set when [::uscal::liberty::attr_value $t when {}]
    set arcname "[dict get [lindex $arcs [lindex $members 0]] related]->[dict get [lindex $arcs [lindex $members 0]] pin]\
	($sense[expr {$when eq {} ? {} : " when $when"}])"
    set base [dict create cell $name arc $arcname]
    set checks {}
    set sims {}
    foreach k $members {
	set arc [lindex $arcs $k]
	set neg [expr {[dict get $arc timing_sense] eq "negative_unate"}]
	foreach p [lsearch -all -inline -index 1 -integer $points $k] {
	    lassign $p i - slew load
	    set where "cell $name arc [::uscal::arcs::name $arc] point $i"
	    foreach e {r f} out [expr {$neg ? {fall rise} : {rise fall}}] {
		set level [::uscal::measure::value $res $i level_$e $where]
		set want [expr {$out eq "rise" ? $vdd : 0.0}]
		lassign [level_ok $kit $vdd $level $want] pass tol
		lappend checks [dict merge $base [dict create \
		    what level_[expr {$e eq "r" ? "rise" : "fall"}]_input \
		    point [list $slew $load] liberty $want spice $level \
		    tolerance $tol pass $pass]]
		# An output that never makes the claimed edge has no delay: the
		# table's value is then judged against none, and fails.
		set d none
		set tr none
		if {![catch {::uscal::measure::value $res $i delay_$e $where} v]} {
		    set d [expr {$v / $ts}]
		}
		if {![catch {::uscal::measure::value $res $i trans_$e $where} v]} {
		    set tr [expr {abs($v) / $ts / [dict get $cond derate]}]
		}
		dict lappend sims [list cell_$out $slew $load] $d
		dict lappend sims [list ${out}_transition $slew $load] $tr
	    }
	}
    }
    dict for {key vs} $sims {
	lassign $key tab slew load
	# A table without the group's grid point fails, saying which index
	# lacks which value; the other tables are judged as ever.
	try {
	    set lv [Lookup $t $tab $slew $load]
	} trap {USCAL PLAYBACK INDEX} {msg} {
	    lappend checks [dict merge $base [dict create what $tab \
		point [list $slew $load] liberty none \
		spice [expr {"none" in $vs ? "no edge" : [::uscal::util::max $vs]}] \
		tolerance {} pass 0 problem $msg]]
	    continue
	}
	if {"none" in $vs} {
	    lappend checks [dict merge $base [dict create what $tab \
		point [list $slew $load] liberty $lv spice "no edge" \
		tolerance {} pass 0]]
	    continue
	}
	set v [::uscal::util::max $vs]
	lassign [within $lv $v $ts] pass tol
	lappend checks [dict merge $base [dict create what $tab \
	    point [list $slew $load] liberty $lv spice $v \
	    tolerance $tol pass $pass]]
    }
    return $checks
}

# Lookup --
#
#	A table's value at a grid point of its own indices.  Errors (code
#	USCAL PLAYBACK INDEX): no such table, or an index without the
#	point's value, naming which index lacks which value.

proc ::uscal::verify::Lookup {t tab slew load} {
    set g [lindex [::uscal::liberty::find_groups $t $tab] 0]
    if {$g eq {}} {
	return -code error -errorcode {USCAL PLAYBACK INDEX} "no $tab table"
    }
    set i [Index [::uscal::liberty::table_index $g 1] $slew]
    set j [Index [::uscal::liberty::table_index $g 2] $load]
    set lacks {}
    if {$i < 0} {
	lappend lacks "index_1 lacks the slew $slew"
    }
    if {$j < 0} {
	lappend lacks "index_2 lacks the load $load"
    }
    if {[llength $lacks]} {
	return -code error -errorcode {USCAL PLAYBACK INDEX} [join $lacks ", "]
    }
    lindex [::uscal::liberty::table_values $g] $i $j
}

# Index --  the position of a value in an index list, -1 where it is none.

proc ::uscal::verify::Index {index x} {
    set k 0
    foreach v $index {
	if {abs($v - $x) <= 1e-9 * max(abs($x), 1e-12)} {
	    return $k
	}
	incr k
    }
    return -1
}

# ::uscal::verify::failures --
#
#	The failing checks, each as one line naming cell, arc, what and
#	the values.

proc ::uscal::verify::failures {checks} {
    set out {}
    foreach c $checks {
	if {![dict get $c pass]} {
	    if {[dict exists $c problem]} {
		lappend out [format "cell %s arc %s %s at %s: %s" \
		    [dict get $c cell] [dict get $c arc] [dict get $c what] \
		    [dict get $c point] [dict get $c problem]]
	    } elseif {[string is double -strict [dict get $c spice]]} {
		lappend out [format "cell %s arc %s %s at %s: liberty %.5g, ngspice %.5g, tolerance %.3g" \
		    [dict get $c cell] [dict get $c arc] [dict get $c what] \
		    [dict get $c point] [dict get $c liberty] [dict get $c spice] \
		    [dict get $c tolerance]]
	    } else {
		lappend out [format "cell %s arc %s %s at %s: liberty %.5g, ngspice: %s" \
		    [dict get $c cell] [dict get $c arc] [dict get $c what] \
		    [dict get $c point] [dict get $c liberty] [dict get $c spice]]
	    }
	}
    }
    return $out
}
