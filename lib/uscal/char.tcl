# char.tcl --
#
#	Characterisation: from cell netlists to a Liberty library tree.
#	For each cell, every arc of its function (every related input and
#	every sensitising state of the others) is simulated over the twin's
#	NLDM grid, in one ngspice process per cell and corner; the related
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

# ::uscal::char::cells --
#
#	Characterises cells at one corner: one ngspice process per cell
#	covers all its arcs (deck::cell).  Arguments: kit dictionary, corner
#	name, list of cell dictionaries (cells.tcl), a work folder for the
#	run folders, and the number of ngspice processes at once.  Results:
#	a dictionary cell name -> {cell C arcs {{arc A tables T grid
#	{template slews loads}} ...} caps {pin {rise fall}}}, arcs in the
#	order of arcs::of_cell.

proc ::uscal::char::cells {kit cname cells workdir jobs} {
    set cond [::uscal::kit::conditions $kit $cname]
    set joblist {}
    set plan {}
    foreach cell $cells {
	set name [dict get $cell name]
	set arcs [::uscal::arcs::of_cell $cell]
	set grids [lmap arc $arcs {grid $kit $cname $cell $arc}]
	lassign [::uscal::deck::cell $kit $cond $cell $arcs \
	    [lmap g $grids {lrange $g 1 2}]] deck points
	set id "$name.$cname"
	lappend joblist [dict create id $id deck $deck]
	lappend plan [list $cell $id $arcs $grids $points]
    }
    set out [::uscal::runner::run_all $kit $workdir $joblist $jobs]
    set result {}
    foreach p $plan {
	lassign $p cell id arcs grids points
	set res [::uscal::measure::parse [dict get $out $id]]
	set done {}
	set caps {}
	set k 0
	foreach arc $arcs grid $grids {
	    lassign $grid tpl slews loads
	    set mine [lsearch -all -inline -index 1 -integer $points $k]
	    set tables [::uscal::measure::arc_tables $cond $kit $arc $mine \
		$slews $loads $res]
	    lappend done [dict create arc $arc tables $tables grid $grid]
	    if {![dict exists $caps [dict get $arc related]]} {
		dict set caps [dict get $arc related] [::uscal::measure::pin_cap \
		    $cond $arc [CapPoint $kit $mine] $res]
	    }
	    incr k
	}
	dict set result [dict get $cell name] [dict create cell $cell arcs $done caps $caps]
    }
    return $result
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

# ::uscal::char::run --
#
#	The char command: characterises cells of a kit at a corner, for each
#	variant (plain: the project's netlists; extracted: the twins' layout
#	extracted with Magic), writes one Liberty per variant and report.md
#	into out.  Options (dictionary): kit corner cells out jobs variants
#	celldir.  Results: a dictionary variant -> Liberty file, plus report.

proc ::uscal::char::run {opts} {
    set t0 [clock milliseconds]
    set kit [::uscal::kit::load [dict get $opts kit]]
    set cname [dict get $opts corner]
    if {$cname eq {}} {
	set cname [dict get $kit default_corner]
    }
    ::uscal::kit::corner $kit $cname
    set names [dict get $opts cells]
    if {![llength $names]} {
	set names [dict get $kit default_cells]
    }
    set out [file normalize [dict get $opts out]]
    file mkdir $out
    set work [file join $out runs]
    set cells [lmap n $names {
	if {[dict get $opts celldir] ne {}} {
	    set f [file join [dict get $opts celldir] $n.sp]
	} else {
	    set f [::uscal::cells::path [dict get $kit name] $n]
	}
	::uscal::cells::load $f $n
    }]
    set started0 $::uscal::runner::started
    set points 0
    set result {}
    set variants {}
    foreach variant [dict get $opts variants] {
	switch -- $variant {
	    plain { set vcells $cells }
	    extracted { set vcells [Extracted $kit $cells] }
	    default {
		return -code error "unknown variant \"$variant\" (plain, extracted)"
	    }
	}
	set res [cells $kit $cname $vcells $work [dict get $opts jobs]]
	dict for {n r} $res {
	    foreach a [dict get $r arcs] {
		lassign [dict get $a grid] - s l
		incr points [expr {[llength $s] * [llength $l]}]
	    }
	}
	set libname uscal_[dict get $kit name]_$cname
	if {$variant ne "plain"} {
	    append libname _$variant
	}
	set lib [::uscal::libbuild::library $libname $kit $cname $res]
	set file [file join $out $libname.lib]
	::uscal::liberty::write_file $lib $file
	dict set result $variant $file
	lappend variants [list $variant $file \
	    [::uscal::reference::compare $kit $cname $lib] \
	    [::uscal::reference::bound $variant]]
    }
    set report [::uscal::report::char [dict create kit [dict get $kit name] \
	corner $cname cells [join $names ", "] jobs [dict get $opts jobs] \
	runs [expr {$::uscal::runner::started - $started0}] points $points \
	seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] \
	variants $variants]]
    dict set result report [::uscal::util::writefile [file join $out report.md] $report]
    dict set result comparisons $variants
    return $result
}

# Extracted --
#
#	The cells with their netlists replaced by the extraction of their
#	twins' layouts, made afresh in a folder beside the run cache,
#	outside the repository.

proc ::uscal::char::Extracted {kit cells} {
    lmap cell $cells {
	set dir [file join [::uscal::runner::cache_dir] extract \
	    [dict get $kit name] [dict get $cell name]]
	set f [::uscal::extract::cell [dict get $kit dir] [dict get $cell twin] \
	    [dict get $cell name] $dir [dict get $cell ports]]
	::uscal::cells::with_netlist $cell [::uscal::util::readfile $f] $f
    }
}
