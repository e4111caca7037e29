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
#	grid: those of the twin's cell_rise table for the same arc.  Results:
#	{template slews loads}.

proc ::uscal::char::grid {kit cname cell arc} {
    set twin [::uscal::kit::twin_cell $kit $cname [dict get $cell twin]]
    set t [::uscal::liberty::timing_group $twin [dict get $arc pin] [dict get $arc related]]
    set tab [lindex [::uscal::liberty::find_groups $t cell_rise] 0]
    if {$tab eq {}} {
	return -code error "twin [dict get $cell twin]: no cell_rise table for\
	    [dict get $arc related] -> [dict get $arc pin]"
    }
    list [lindex [::uscal::liberty::node_args $tab] 0] \
	[::uscal::liberty::table_index $tab 1] [::uscal::liberty::table_index $tab 2]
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
	    set corners [lmap cond $conds gs $gridsets {
		list $cond [lmap g $gs {lrange $g 1 2}]
	    }]
	    set copies [::uscal::deck::copies $each]
	    lassign [::uscal::deck::corners $kit $corners $cell $arcs $copies] deck points
	    set id "$name.$section.$tag"
	    lappend joblist [dict create id $id deck $deck points \
		[expr {[llength $points] * [llength $variants]}]]
	    foreach variant $variants cp $copies {
		dict lappend plans $variant [list [dict get $each $variant] $id $arcs $group \
		    $conds $gridsets $points [lindex $cp 0]]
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
	lassign $p cell id arcs group conds gridsets points sfx
	set res [::uscal::measure::copy [::uscal::measure::parse [dict get $out $id]] $sfx]
	set c 0
	foreach cn $group cond $conds grids $gridsets {
	    set done {}
	    set caps {}
	    set k 0
	    foreach arc $arcs grid $grids {
		lassign $grid tpl slews loads
		set mine {}
		foreach pt $points {
		    if {[lindex $pt 1] == $k && [lindex $pt 4] == $c} {
			lappend mine $pt
		    }
		}
		set tables [::uscal::measure::arc_tables $cond $kit $arc $mine \
		    $slews $loads $res]
		lappend done [dict create arc $arc tables $tables grid $grid]
		if {![dict exists $caps [dict get $arc related]]} {
		    dict set caps [dict get $arc related] [::uscal::measure::pin_cap \
			$cond $arc [CapPoint $kit $mine] $res]
		}
		incr k
	    }
	    dict set result $cn [dict get $cell name] \
		[dict create cell $cell arcs $done caps $caps]
	    incr c
	}
    }
    return $result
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
#	The grid point nearest the kit's cap_slew and cap_load.

proc ::uscal::char::CapPoint {kit points} {
    set best {}
    foreach p $points {
	lassign $p i - slew load
	set d [expr {abs(log($slew / [dict get $kit cap_slew]))
		     + abs(log($load / [dict get $kit cap_load]))}]
	if {$best eq {} || $d < [lindex $best 1]} {
	    set best [list $i $d]
	}
    }
    lindex $best 0
}

