# char.tcl --
#
#	Characterisation: from cell netlists to a Liberty library tree.
#	For each cell, every arc of its function (every related input and
#	every sensitising state of the others) is simulated over the twin's
#	NLDM grid, in one ngspice process per cell and model section, which
#	covers every corner of that section the run asks for; the related
#	pin's capacitance is taken from the same runs, and the library
#	header is carried from the corner's shipped Liberty.

namespace eval ::uscal::char {
    # Header attributes carried from the shipped library, in this order.
    variable header_attrs {
	delay_model time_unit voltage_unit current_unit leakage_power_unit
	pulling_resistance_unit capacitive_load_unit
	default_max_transition default_input_pin_cap default_output_pin_cap
	default_inout_pin_cap default_fanout_load default_cell_leakage_power
	default_leakage_power_density
	in_place_swap_mode
	input_threshold_pct_fall input_threshold_pct_rise
	output_threshold_pct_fall output_threshold_pct_rise
	slew_derate_from_library
	slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
	slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
	nom_process nom_temperature nom_voltage
	operating_conditions default_operating_conditions
    }
}

# ::uscal::char::grid --
#
#	The index_1 (input_net_transition) and index_2 (load) of a cell's
#	grid: those of the twin's cell_rise table for the same arc, each
#	replaced by the user's axis where the kit dictionary holds one
#	(char::user_grid; the template then del_1_<n1>_<n2>).  Results:
#	{template slews loads}.

proc ::uscal::char::grid {kit cname cell arc} {
    set twin [::uscal::kit::twin_cell $kit $cname [dict get $cell twin]]
    set t [::uscal::liberty::timing_group $twin [dict get $arc pin] [dict get $arc related]]
    set tab [lindex [::uscal::liberty::find_groups $t cell_rise] 0]
    if {$tab eq {}} {
	return -code error "twin [dict get $cell twin]: no cell_rise table for\
	    [dict get $arc related] -> [dict get $arc pin]"
    }
    set g [list [lindex [::uscal::liberty::node_args $tab] 0] \
	[::uscal::liberty::table_index $tab 1] [::uscal::liberty::table_index $tab 2]]
    if {[dict exists $kit grid]} {
	# The user's axes in place of the twin's.
	foreach k {1 2} axis [dict get $kit grid] {
	    if {[llength $axis]} {
		lset g $k $axis
	    }
	}
	lset g 0 del_1_[llength [lindex $g 1]]_[llength [lindex $g 2]]
    }
    return $g
}

# ::uscal::char::user_grid --
#
#	The user's grid (--slews, --loads), checked before any run and put
#	into the kit dictionary, where char::grid finds it for every arc of
#	every cell and corner of the run (scale's sample corners too).
#	Values are in the library's time and capacitance units; an axis not
#	given stays the twin's.  The template is named as the field names a
#	delay template of n1 slews and n2 loads: del_1_<n1>_<n2>.
#	Arguments: kit, the run's corner names, the slews and the loads
#	(lists; both empty: the twins' grids, kit returned as it is).
#	Results: the kit.  Errors: a value that is not a positive number,
#	values that do not ascend, fewer than two, or a slew past a
#	corner's default_max_transition, naming the option and the value.

proc ::uscal::char::user_grid {kit cnames slews loads} {
    if {![llength $slews] && ![llength $loads]} {
	return $kit
    }
    foreach {opt vals} [list --slews $slews --loads $loads] {
	if {![llength $vals]} {
	    continue
	}
	if {[llength $vals] < 2} {
	    return -code error "$opt: one value ([lindex $vals 0]); a grid needs at least two"
	}
	set prev {}
	foreach v $vals {
	    if {![string is double -strict $v] || !($v > 0) || $v > 1e300} {
		return -code error "$opt: \"$v\" is not a positive number"
	    }
	    if {$prev ne "" && $v <= $prev} {
		return -code error "$opt: $v after $prev: values must ascend"
	    }
	    set prev $v
	}
    }
    if {[llength $slews]} {
	foreach cn $cnames {
	    set lim [dict get [::uscal::kit::conditions $kit $cn] max_transition]
	    if {[lindex $slews end] > $lim} {
		return -code error "--slews: [lindex $slews end] is past\
		    default_max_transition $lim of corner $cn"
	    }
	}
    }
    dict set kit grid [list [lmap v $slews {expr {double($v)}}] \
	[lmap v $loads {expr {double($v)}}]]
    return $kit
}

# ::uscal::char::cap_guess --
#
#	The guess that sets the top of an arc's max_capacitance search
#	(library units; deck::MaxCap): the load at which the twin's rise and
#	fall transitions, the larger of the two, reach the limit at the
#	search's slew, the related pin's max_transition
#	(deck::max_transition) -- the table's row at that slew, or linear
#	in slew between the two rows around it (along the last or first two
#	beyond the table); along that row linear between the two
#	neighbouring index_2 values, or along the last (first) two beyond
#	the table.  Only a guess: the search measures the project's own cell
#	from the grid's smallest load to the kit's max_cap_span times it,
#	and a limit outside that is an error.  Arguments: kit, corner, cell,
#	arc, the limit and the slew (library time units).

proc ::uscal::char::cap_guess {kit cname cell arc limit slew} {
    set twin [::uscal::kit::twin_cell $kit $cname [dict get $cell twin]]
    set t [::uscal::liberty::timing_group $twin [dict get $arc pin] [dict get $arc related]]
    set rows {}
    foreach tab {rise_transition fall_transition} {
	set g [lindex [::uscal::liberty::find_groups $t $tab] 0]
	if {$g eq {}} {
	    return -code error "twin [dict get $cell twin]: no $tab table for\
		[dict get $arc related] -> [dict get $arc pin]"
	}
	lappend rows [RowAt [::uscal::liberty::table_index $g 1] \
	    [::uscal::liberty::table_values $g] $slew]
	set loads [::uscal::liberty::table_index $g 2]
    }
    set row [lmap a [lindex $rows 0] b [lindex $rows 1] {expr {max($a, $b)}}]
    set k 1
    while {$k < [llength $loads] - 1 && [lindex $row $k] < $limit} {
	incr k
    }
    set x0 [lindex $loads $k-1]
    set x1 [lindex $loads $k]
    set y0 [lindex $row $k-1]
    set y1 [lindex $row $k]
    set c [expr {$y1 > $y0 ? $x0 + ($x1 - $x0) * ($limit - $y0) / ($y1 - $y0) : $x1}]
    expr {max($c, [lindex $loads 0])}
}

# RowAt --
#
#	A table's row at a slew: the row of that index_1 value where it is
#	one, else linear in slew between the two rows around it, or along
#	the last (first) two beyond the table.  Arguments: index_1, the
#	rows, the slew.

proc ::uscal::char::RowAt {slews rows slew} {
    foreach s $slews row $rows {
	if {abs($s - $slew) <= 1e-9 * max(abs($slew), 1e-12)} {
	    return $row
	}
    }
    if {[llength $slews] < 2} {
	return [lindex $rows 0]
    }
    set k 1
    while {$k < [llength $slews] - 1 && [lindex $slews $k] < $slew} {
	incr k
    }
    set s0 [lindex $slews $k-1]
    set s1 [lindex $slews $k]
    set w [expr {($slew - $s0) / double($s1 - $s0)}]
    lmap a [lindex $rows $k-1] b [lindex $rows $k] {
	expr {$a + ($b - $a) * $w}
    }
}

# ::uscal::char::jobs --
#
#	The ngspice jobs of cells at corners: one job per cell and model
#	section covers all its arcs at every corner of that section
#	(deck::corners), so the models load once per process.  Arguments:
#	kit dictionary, corner names, cell dictionaries (cells.tcl), a tag
#	for the job ids (the variant) and the most corners one process
#	takes (0: all of its section; more processes of fewer corners
#	shorten a run that has more job slots than processes).  Results:
#	{joblist plan}: joblist for runner::run_all (ids
#	<cell>.<section>[.<n>].<tag>, with their point counts), plan for
#	char::collect.

proc ::uscal::char::jobs {kit cnames cells tag {per 0}} {
    lassign [variant_jobs $kit $cnames [dict create $tag $cells] $per] joblist plans
    list $joblist [dict get $plans $tag]
}

# ::uscal::char::variant_jobs --
#
#	As char::jobs, for netlist variants of the same cells: one job per
#	cell and model section covers every variant, each netlist a copy of
#	its own in the deck (deck::copies), so that the models load once
#	for all of them.  Arguments: kit, corner names, a dictionary variant
#	-> cell dictionaries (the same cells in the same order for each),
#	the most corners a process takes.  Results: {joblist plans}: job ids
#	<cell>.<section>[.<n>].<variant>[+<variant> ...], plans variant ->
#	plan for char::collect.  Errors: variants of different cells.

proc ::uscal::char::variant_jobs {kit cnames byvariant {per 0}} {
    set sections {}
    foreach cn $cnames {
	set section [dict get [::uscal::kit::corner $kit $cn] section]
	if {$per > 0 && [dict exists $sections $section]
		&& [llength [dict get $sections $section]] >= $per} {
	    # A section of more corners than a process takes: the next
	    # process's share is named section.1, section.2 ...
	    set n 1
	    while {[dict exists $sections $section.$n]
		   && [llength [dict get $sections $section.$n]] >= $per} {
		incr n
	    }
	    set section $section.$n
	}
	dict lappend sections $section $cn
    }
    set variants [dict keys $byvariant]
    set tag [join $variants +]
    set joblist {}
    set plans {}
    dict for {section group} $sections {
	set conds [lmap cn $group {::uscal::kit::conditions $kit $cn}]
	set k 0
	foreach cell [dict get $byvariant [lindex $variants 0]] {
	    set name [dict get $cell name]
	    set each {}
	    foreach variant $variants {
		set c [lindex [dict get $byvariant $variant] $k]
		if {$c eq {} || [dict get $c name] ne $name} {
		    return -code error "variant $variant has no cell $name in the place\
			variant [lindex $variants 0] has it"
		}
		dict set each $variant $c
	    }
	    incr k
	    set arcs [::uscal::arcs::of_cell $cell]
	    set gridsets [lmap cn $group {
		lmap arc $arcs {grid $kit $cn $cell $arc}
	    }]
	    # Each arc's grid, and the guess the max_capacitance search's top
	    # end comes from, at the search's slew: the related pin's
	    # max_transition.
	    set corners [lmap cond $conds gs $gridsets cn $group {
		set slewsets [lmap g $gs {lindex $g 1}]
		list $cond [lmap g $gs arc $arcs {
		    list {*}[lrange $g 1 2] [cap_guess $kit $cn $cell $arc \
			[dict get $cond max_transition] [::uscal::deck::max_transition \
			$cond $arcs $slewsets [dict get $arc related]]]
		}]
	    }]
	    set copies [::uscal::deck::copies $each]
	    lassign [::uscal::deck::corners $kit $corners $cell $arcs $copies \
		{leakage input_energy max_capacitance}] deck points extras
	    set id "$name.$section.$tag"
	    lappend joblist [dict create id $id deck $deck points \
		[expr {[llength $points] * [llength $variants]}]]
	    foreach variant $variants cp $copies {
		dict lappend plans $variant [list [dict get $each $variant] $id $arcs $group \
		    $conds $gridsets $points [lindex $cp 0] $extras]
	    }
	}
    }
    list $joblist $plans
}

# ::uscal::char::collect --
#
#	Tables from the runs of char::jobs.  Arguments: kit, the plan, the
#	runs' output (id -> text).  Results: a dictionary corner -> cell name
#	-> {cell C arcs {{arc A tables T grid {template slews loads}} ...}
#	caps {pin {rise fall}}}, arcs in the order of arcs::of_cell.
#	Errors: a failed measure, naming cell, arc and point (measure.tcl).

proc ::uscal::char::collect {kit plan out} {
    set result {}
    foreach p $plan {
	lassign $p cell id arcs group conds gridsets points sfx extras
	set res [::uscal::measure::copy [::uscal::measure::parse [dict get $out $id]] $sfx]
	set c 0
	foreach cn $group cond $conds grids $gridsets {
	    set mine {}
	    foreach x $extras {
		if {[dict get $x c] == $c} {
		    dict lappend mine [dict get $x kind] $x
		}
	    }
	    # The inputs' own internal energies first: the arcs' tables
	    # take them off.
	    lassign [InputEnergies $kit $cond $cell $mine $res] ein inputs
	    set done {}
	    set caps {}
	    set k 0
	    foreach arc $arcs grid $grids {
		lassign $grid tpl slews loads
		set pts {}
		foreach pt $points {
		    if {[lindex $pt 1] == $k && [lindex $pt 4] == $c} {
			lappend pts $pt
		    }
		}
		set rel [dict get $arc related]
		set tables [::uscal::measure::arc_tables $cond $kit $arc $pts \
		    $slews $loads $res [expr {[dict exists $ein $rel] ? [dict get $ein $rel] : {}}]]
		lappend done [dict create arc $arc tables $tables grid $grid]
		if {![dict exists $caps $rel]} {
		    dict set caps $rel [::uscal::measure::pin_cap \
			$cond $arc [CapPoint $kit $pts $slews $loads] $res]
		}
		incr k
	    }
	    set leakage {}
	    if {[dict exists $mine leakage]} {
		foreach x [dict get $mine leakage] {
		    lappend leakage [list [dict get $x state] \
			[::uscal::measure::leakage $cond [dict get $cell name] $x $res]]
		}
	    }
	    set pairs {}
	    if {[dict exists $mine max_capacitance]} {
		foreach x [dict get $mine max_capacitance] {
		    set a [lindex $done [dict get $x arc]]
		    lappend pairs [list [dict get $a arc pin] \
			[::uscal::measure::max_capacitance $cond [dict get $a arc] $x $res]]
		}
	    }
	    set maxcap [pin_maxcaps $pairs]
	    dict set result $cn [dict get $cell name] [dict create cell $cell \
		arcs $done caps $caps leakage $leakage inputs $inputs maxcap $maxcap]
	    incr c
	}
    }
    return $result
}

# ::uscal::char::pin_maxcaps --
#
#	An output pin's max_capacitance: the least of its arcs' searches,
#	the load at which the first of them reaches the limit.
#
# Arguments:
#	pairs	a list of {pin value}, one per arc's max_capacitance search
#		(measure::max_capacitance), in any order.
# Results:
#	A dictionary pin -> the least value of its pairs, the pins in the
#	order of their first pair.
# Errors:
#	None.

proc ::uscal::char::pin_maxcaps {pairs} {
    set out {}
    foreach pv $pairs {
	lassign $pv pin v
	if {![dict exists $out $pin] || $v < [dict get $out $pin]} {
	    dict set out $pin $v
	}
    }
    return $out
}

# InputEnergies --
#
#	The inputs' own internal energies at one corner, from its
#	input_energy points: per input and slew the mean over the states in
#	which no output follows it.  Arguments: kit, conditions, cell, the
#	corner's extras by kind, parsed output.  Results: {ein inputs}: ein
#	pin -> {r {slew J ...} f {...}} for measure::arc_tables; inputs pin
#	-> {slews S rise_power R fall_power F} in library energy units, the
#	tables the library writes.

proc ::uscal::char::InputEnergies {kit cond cell mine res} {
    # pin -> slew -> the {rise fall} energies of its states.
    set by {}
    if {[dict exists $mine input_energy]} {
	foreach x [dict get $mine input_energy] {
	    set key [list [dict get $x pin] [dict get $x slew]]
	    set e [::uscal::measure::input_energy $kit $cond $cell $x $res]
	    dict set by {*}$key [concat [expr {[dict exists $by {*}$key]
		? [dict get $by {*}$key] : {}}] [list $e]]
	}
    }
    set ein {}
    set inputs {}
    set es [dict get $cond energy_scale]
    dict for {pin byslew} $by {
	set t [dict create slews [dict keys $byslew] rise_power {} fall_power {}]
	dict for {slew states} $byslew {
	    foreach e {r f} tab {rise_power fall_power} k {0 1} {
		set m [::uscal::util::mean [lmap rf $states {lindex $rf $k}]]
		dict set ein $pin $e $slew $m
		dict lappend t $tab [expr {$m / $es}]
	    }
	}
	dict set inputs $pin $t
    }
    list $ein $inputs
}

# ::uscal::char::cells --
#
#	Characterises cells at one corner (char::jobs, char::collect).
#	Arguments: kit dictionary, corner name, cell dictionaries, a work
#	folder for the run folders, and the number of ngspice processes at
#	once.  Results: a dictionary cell name -> {cell arcs caps} as
#	char::collect gives it for the corner.

proc ::uscal::char::cells {kit cname cells workdir jobs} {
    lassign [jobs $kit [list $cname] $cells plain] joblist plan
    set out [::uscal::runner::run_all $kit $workdir $joblist $jobs]
    dict get [collect $kit $plan $out] $cname
}

# CapPoint --
#
#	The number of the point at which a pin's capacitance is read: the
#	grid point at the kit's cap_point, index positions into the arc's
#	index_1 and index_2 (the last where the grid is shorter).
#	Arguments: kit, the arc's points at the corner ({i k slew load c}),
#	its slews and loads.

proc ::uscal::char::CapPoint {kit points slews loads} {
    lassign [dict get $kit cap_point] a b
    set slew [lindex $slews [expr {min($a, [llength $slews] - 1)}]]
    set load [lindex $loads [expr {min($b, [llength $loads] - 1)}]]
    foreach p $points {
	if {[lindex $p 2] == $slew && [lindex $p 3] == $load} {
	    return [lindex $p 0]
	}
    }
    return -code error "no grid point at input_net_transition $slew, load $load"
}

