# deck.tcl --
#
#	ngspice decks, filled from the templates under templates/.  A deck is
#	plain text; the runner (runner.tcl) caches its results under the
#	SHA-256 of that text, so everything a result depends on -- the cell
#	netlist included -- is written into the deck itself.
#
#	One deck covers every arc of a cell (templates/cell_arcs.sp): the
#	kit's models load once per cell and corner, and each grid point of
#	each arc is one transient of its .control loop
#	(templates/delay_point.sp).  A deck may cover several corners of
#	one model section (deck::corners).

namespace eval ::uscal::deck {
    # Start of the first input edge, in seconds.
    variable t0 50e-12
}

# ::uscal::deck::common --
#
#	Values every deck of a kit, corner and cell shares.

proc ::uscal::deck::common {kit cond cell} {
    dict create \
	MODEL_LIB [dict get $kit models] \
	MODEL_SECTION [dict get [::uscal::kit::corner $kit [dict get $cond corner]] section] \
	CORNER [dict get $cond corner] \
	TEMP [dict get $cond temp] \
	VDD [volts $cond vdd] \
	CELL [dict get $cell name] \
	NETLIST [string trim [dict get $cell netlist]]
}

# ::uscal::deck::volts --
#
#	A threshold of the conditions (a fraction of the supply, key in_rise,
#	lo_fall ...; "vdd" for the supply itself) in volts, as the decks
#	write it.

proc ::uscal::deck::volts {cond key} {
    if {$key eq "vdd"} {
	return [format %.6g [dict get $cond vdd]]
    }
    format %.6g [expr {[dict get $cond $key] * [dict get $cond vdd]}]
}

# ::uscal::deck::ports --
#
#	The instance's node list in .subckt order: pg_pins on their supply,
#	signal pins on n_<pin><sfx> (sfx: a copy's suffix, see
#	deck::corners).

proc ::uscal::deck::ports {cell {sfx {}}} {
    set nodes {}
    foreach p [dict get $cell ports] {
	if {[dict exists $cell pg_pins $p]} {
	    lappend nodes [::uscal::cells::supply_node [dict get $cell pg_pins $p]]
	} else {
	    lappend nodes n_$p$sfx
	}
    }
    join $nodes " "
}

# ::uscal::deck::copies --
#
#	The copies of a deck for netlist variants of one cell: a list of
#	{sfx cell}, in the dictionary's order, sfx "_<variant>" in lower
#	case with every character but letters and digits made "_" (a
#	number added where two variants would get the same), from a
#	dictionary variant -> cell dictionary; a single variant gets the
#	suffix "", so that its deck is the one-copy deck.

proc ::uscal::deck::copies {byvariant} {
    if {[dict size $byvariant] == 1} {
	return [list [list {} [lindex [dict values $byvariant] 0]]]
    }
    set out {}
    set used {}
    dict for {variant cell} $byvariant {
	set sfx _[regsub -all {[^a-z0-9]} [string tolower $variant] _]
	set base $sfx
	set n 1
	while {$sfx in $used} {
	    set sfx $base[incr n]
	}
	lappend used $sfx
	lappend out [list $sfx $cell]
    }
    return $out
}

# Netlist --
#
#	A copy's netlist text: the cell's own for suffix "", else with its
#	subcircuit renamed <cell><sfx> (.subckt and .ends lines).  Errors:
#	a netlist without the cell's .subckt line.

proc ::uscal::deck::Netlist {cell sfx} {
    set text [string trim [dict get $cell netlist]]
    if {$sfx eq ""} {
	return $text
    }
    set name [dict get $cell name]
    if {![regsub -nocase -line "^(\\s*\\.subckt\\s+)${name}(?=\\s)" $text "\\1$name$sfx" text]} {
	return -code error "cell $name: no .subckt $name in its netlist\
	    ([expr {[dict exists $cell file] ? [dict get $cell file] : "copy $sfx"}])"
    }
    regsub -nocase -line "^(\\s*\\.ends\\s+)${name}\\s*\$" $text "\\1$name$sfx" text
    return $text
}

# ::uscal::deck::edge_time --
#
#	Length of one input edge window in seconds for a ramp (s), a load
#	(F) and the largest load of the arc's grid (F): two ramps, then the
#	kit's settle time, which grows with the load's share of the grid's
#	largest load (the twins' grids end near the load at which the
#	output transition reaches the library's default_max_transition).

proc ::uscal::deck::edge_time {kit ramp load maxload} {
    expr {2.0 * $ramp + [dict get $kit settle_base]
	  + [dict get $kit settle_at_max_load] * $load / $maxload}
}

# ::uscal::deck::time_step --
#
#	The transient's step (its largest internal step too) for a point:
#	the settle time (s) its load is given (edge_time) over the kit's
#	settle_steps, within its time_step and time_step_max.  The settle
#	time stands for the output's edge: both grow with the load, so the
#	fast edges of small loads get fine steps and the slow ones of large
#	loads coarser ones.

proc ::uscal::deck::time_step {kit settle} {
    expr {min(max($settle / double([dict get $kit settle_steps]),
		  [dict get $kit time_step]), [dict get $kit time_step_max])}
}

# ::uscal::deck::ramp --
#
#	The 0-100 % ramp (s) of a linear input edge (rise or fall) whose
#	transition, measured between the slew thresholds of that edge and
#	derated as the library says, is the table index slew (library time
#	units).

proc ::uscal::deck::ramp {cond slew {edge rise}} {
    set between [expr {$slew * [dict get $cond time_scale] * [dict get $cond derate]}]
    expr {$between / ([dict get $cond hi_$edge] - [dict get $cond lo_$edge])}
}

# ::uscal::deck::cell --
#
#	The deck of all arcs of one cell at one corner.  Arguments: kit,
#	conditions (see kit::conditions), cell, its arcs (arcs.tcl) and, for
#	each arc in the same order, its grid {slews loads} in library units;
#	optional, the copies (deck::corners).  Results: {deck points} as
#	deck::corners gives them for one corner.

proc ::uscal::deck::cell {kit cond cell arcs grids {copies {}}} {
    corners $kit [list [list $cond $grids]] $cell $arcs $copies
}

# ::uscal::deck::corners --
#
#	The deck of all arcs of one cell at several corners of one model
#	section: the models load once, the first corner's supply and
#	temperature are the netlist's, and each further corner sets its own
#	in the .control loop (templates/corner_switch.sp) before its points.
#	Arguments: kit, a list of {conditions grids} (grids: per arc {slews
#	loads} in library units, as for deck::cell), cell, arcs and,
#	optional, the copies: a list of {sfx cell} (deck::copies), netlists
#	of the same cell (the same name, pins and function) each simulated
#	as a copy of its own, its nodes, sources and measures named with its
#	suffix; none: the cell alone, suffix "".  Results: {deck points}
#	where points is a list of {i k slew load c}: the point's number in
#	the deck, the arc's index, its index values and the corner's index
#	in the list.  For a negative_unate arc the output falls on the
#	related input's rising edge.
#	Errors: corners of different model sections; a copy of another
#	cell or without its .subckt.

proc ::uscal::deck::corners {kit corners cell arcs {copies {}}} {
    variable t0
    if {![llength $copies]} {
	set copies [list [list {} $cell]]
    }
    foreach cp $copies {
	lassign $cp sfx c
	if {[dict get $c name] ne [dict get $cell name] || [dict get $c ports] ne [dict get $cell ports]} {
	    return -code error "cell [dict get $cell name]: copy $sfx is [dict get $c name]\
		with ports [dict get $c ports]"
	}
    }
    set cond [lindex $corners 0 0]
    set section [dict get [::uscal::kit::corner $kit [dict get $cond corner]] section]
    foreach c $corners {
	set s [dict get [::uscal::kit::corner $kit [dict get [lindex $c 0] corner]] section]
	if {$s ne $section} {
	    return -code error "cell [dict get $cell name]: corners\
		[dict get $cond corner] and [dict get [lindex $c 0] corner] need\
		model sections $section and $s: one deck loads one section"
	}
    }
    set inputs [::uscal::arcs::inputs $cell]
    set outputs {}
    dict for {pin p} [dict get $cell pins] {
	if {[dict get $p direction] ne "input"} {
	    lappend outputs $pin
	}
    }
    set v [common $kit $cond $cell]
    set sfxs [lmap cp $copies {lindex $cp 0}]
    dict set v NETLIST [join [lmap cp $copies {Netlist [lindex $cp 1] [lindex $cp 0]}] \n\n]
    dict set v COPIES [expr {[llength $copies] == 1 ? "one, the cell's netlist"
	: [join [lmap cp $copies {
	    set c [lindex $cp 1]
	    format "%s (%s)" [lindex $cp 0] \
		[expr {[dict exists $c file] ? [file tail [dict get $c file]] : "netlist"}]
	}] ", "]}]
    dict set v CORNER [join [lmap c $corners {dict get [lindex $c 0] corner}] ", "]
    dict set v T0 $t0
    dict set v INSTANCES [join [lmap sfx $sfxs {
	format "Xdut%s %s %s%s" $sfx [ports $cell $sfx] [dict get $cell name] $sfx
    }] \n]
    dict set v RAMP_SCALE [format %.6g [expr {[ramp $cond 1.0] / [dict get $cond time_scale]}]]
    set itpl [::uscal::util::template cell_input.sp]
    set ltpl [::uscal::util::template cell_load.sp]
    set ins {}
    set lds {}
    set saves {}
    foreach sfx $sfxs {
	foreach p $inputs {
	    append ins [::uscal::util::fill $itpl [dict create PIN $p SFX $sfx T0 $t0] cell_input.sp]
	}
	foreach p $outputs {
	    append lds [::uscal::util::fill $ltpl [dict create PIN $p SFX $sfx] cell_load.sp]
	}
	lappend saves {*}[lmap p [concat $inputs $outputs] {format v(n_%s%s) $p $sfx}] \
	    {*}[lmap p $inputs {format i(Vin_%s%s) $p $sfx}]
    }
    dict set v INPUTS [string trim $ins]
    dict set v LOADS [string trim $lds]
    dict set v SAVES [join $saves]
    set tpl [::uscal::util::template delay_point.sp]
    set switch [::uscal::util::template corner_switch.sp]
    set blocks {}
    set points {}
    set i 0
    set c 0
    foreach corner $corners {
	lassign $corner cond grids
	set vdd [volts $cond vdd]
	if {$c > 0} {
	    lappend blocks [::uscal::util::fill $switch [dict create \
		CORNER [dict get $cond corner] TEMP [dict get $cond temp] \
		VDD $vdd] corner_switch.sp]
	}
	set k 0
	foreach arc $arcs grid $grids {
	    lassign $grid slews loads
	    set maxload [expr {[lindex $loads end] * [dict get $cond cap_scale]}]
	    foreach slew $slews {
		foreach load $loads {
		    set p [Point $kit $cond $arc $slew $load $maxload]
		    dict set p I $i
		    dict set p ALTERS_R [join [lmap sfx $sfxs {
			Alters $arc $inputs $outputs $vdd $p rise $sfx
		    }] \n]
		    dict set p ALTERS_F [join [lmap sfx $sfxs {
			Alters $arc $inputs $outputs $vdd $p fall $sfx
		    }] \n]
		    dict set p EDGE_R [Edge $kit $cond $p R $sfxs]
		    dict set p EDGE_F [Edge $kit $cond $p F $sfxs]
		    lappend blocks [::uscal::util::fill $tpl $p delay_point.sp]
		    lappend points [list $i $k $slew $load $c]
		    incr i
		}
	    }
	    incr k
	}
	incr c
    }
    dict set v NARCS [llength $arcs]
    dict set v NPOINTS $i
    dict set v POINTS [join $blocks \n]
    list [::uscal::util::fill [::uscal::util::template cell_arcs.sp] $v cell_arcs.sp] $points
}

# Alters --
#
#	The alter lines of one point and input edge (rise or fall) of the
#	related input (templates/input_point.sp, load_point.sp): every
#	input's pulse -- the related input from 0 to vdd (rise) or from vdd
#	to 0 (fall), each side input at its level throughout -- and every
#	output's load.  Each edge is one transient from the DC state before
#	it.  Arguments: arc, input and output pins, vdd, the point's values
#	(Point), the edge, the copy's suffix.

proc ::uscal::deck::Alters {arc inputs outputs vdd p edge {sfx {}}} {
    set itpl [::uscal::util::template input_point.sp]
    set ltpl [::uscal::util::template load_point.sp]
    lassign [expr {$edge eq "rise" ? [list RAMP_R RAMP_F] : [list RAMP_F RAMP_R]}] first second
    set lines {}
    foreach pin $inputs {
	if {$pin eq [dict get $arc related]} {
	    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v1 v2
	} elseif {[dict exists $arc side $pin]} {
	    set v1 [expr {[dict get $arc side $pin] ? $vdd : 0}]
	    set v2 $v1
	} else {
	    return -code error "cell [dict get $arc cell] arc\
		[::uscal::arcs::name $arc]: input $pin has no level"
	}
	# The pulse never returns within the longest window: its width and
	# period are twice and four times that window.
	set last [lindex [dict get $p WINDOWS] end 1]
	lappend lines [string trim [::uscal::util::fill $itpl [dict create \
	    PIN [string tolower $pin] SFX $sfx V1 $v1 V2 $v2 T0 [dict get $p T0] \
	    TR [dict get $p $first] TF [dict get $p $second] \
	    PW [format %.6e [expr {2 * $last}]] \
	    PERIOD [format %.6e [expr {4 * $last}]]] input_point.sp]]
    }
    foreach pin $outputs {
	lappend lines [string trim [::uscal::util::fill $ltpl [dict create \
	    PIN [string tolower $pin] SFX $sfx CL [dict get $p CL]] load_point.sp]]
    }
    join $lines \n
}

# Point --
#
#	The values of one grid point's block of delay_point.sp (but I, the
#	alters and the edges): ramps, load, edge windows, step, thresholds
#	and the edge the output makes after each input edge.  The first
#	window (TEND: t0 plus two ramps and the settle time; the transient
#	runs 10 ps past it) is followed by the kit's settle_retries longer
#	ones, each settle_growth times the settle time of the one before:
#	WINDOWS is a list of {tend tstop}.

proc ::uscal::deck::Point {kit cond arc slew load maxload} {
    variable t0
    set neg [expr {[dict get $arc timing_sense] eq "negative_unate"}]
    set ramp [expr {max([ramp $cond $slew rise], [ramp $cond $slew fall])}]
    set cl [expr {$load * [dict get $cond cap_scale]}]
    set tedge [edge_time $kit $ramp $cl $maxload]
    set settle [expr {$tedge - 2 * $ramp}]
    set windows {}
    for {set k 0} {$k <= [dict get $kit settle_retries]} {incr k} {
	set tend [expr {$t0 + 2 * $ramp + $settle * [dict get $kit settle_growth] ** $k}]
	lappend windows [list [format %.6e $tend] [format %.6e [expr {$tend + 10e-12}]]]
    }
    set p [dict create ARC [::uscal::arcs::name $arc] SLEW $slew LOAD $load \
	RAMP_R [format %.6e [ramp $cond $slew rise]] \
	RAMP_F [format %.6e [ramp $cond $slew fall]] CL [format %.6e $cl] \
	WINDOWS $windows \
	TSTEP [format %.3e [time_step $kit $settle]] \
	T0 $t0 RELATED [dict get $arc related] OUT [dict get $arc pin] \
	VIN_R [volts $cond in_rise] \
	VIN_F [volts $cond in_fall]]
    # After the rising input edge the output goes the way of the arc's
    # sense; after the falling edge the other way.
    foreach e {R F} out [expr {$neg ? {fall rise} : {rise fall}}] {
	dict set p OUT_$e $out
	if {$out eq "rise"} {
	    dict set p VOUT_$e [volts $cond out_rise]
	    dict set p VSLEW1_$e [volts $cond lo_rise]
	    dict set p VSLEW2_$e [volts $cond hi_rise]
	} else {
	    dict set p VOUT_$e [volts $cond out_fall]
	    dict set p VSLEW1_$e [volts $cond hi_fall]
	    dict set p VSLEW2_$e [volts $cond lo_fall]
	}
    }
    return $p
}

# Edge --
#
#	The transients and measures of one input edge (R: the related input
#	rises, F: it falls) of a point: its first window
#	(templates/delay_window.sp, each copy's measures delay_measure.sp)
#	and, nested in an ngspice `if' on the outputs' levels at that
#	window's end (templates/delay_retry.sp: any copy's output off its
#	rail), each longer window, whose measures replace the earlier ones.
#	The level is checked again in Tcl (measure::settled) after the last
#	window.  Arguments: kit, conditions, the point's values, the edge,
#	the copies' suffixes.

proc ::uscal::deck::Edge {kit cond p e {sfxs {{}}}} {
    set wtpl [::uscal::util::template delay_window.sp]
    set mtpl [::uscal::util::template delay_measure.sp]
    set rtpl [::uscal::util::template delay_retry.sp]
    set out [dict get $p OUT_$e]
    set vdd [dict get $cond vdd]
    set v [dict create E [string tolower $e] TSTEP [dict get $p TSTEP] \
	T0 [dict get $p T0] RELATED [dict get $p RELATED] OUT [dict get $p OUT] \
	VIN [dict get $p VIN_$e] IN_EDGE [expr {$e eq "R" ? "rise" : "fall"}] \
	VOUT [dict get $p VOUT_$e] OUT_EDGE $out \
	VSLEW1 [dict get $p VSLEW1_$e] VSLEW2 [dict get $p VSLEW2_$e] \
	VFINAL [expr {$out eq "rise" ? [volts $cond vdd] : 0}] \
	TOL [format %.6g [expr {[dict get $kit settle_tolerance] * $vdd}]] \
	GROWTH [dict get $kit settle_growth]]
    dict set v UNSETTLED [join [lmap sfx $sfxs {
	format "abs(level_%s%s - %s) gt %s" [dict get $v E] $sfx [dict get $v VFINAL] [dict get $v TOL]
    }] " | "]
    set text ""
    set k [llength [dict get $p WINDOWS]]
    foreach w [lreverse [dict get $p WINDOWS]] {
	incr k -1
	lassign $w tend tstop
	set wv [dict merge $v [dict create K $k TEND $tend TSTOP $tstop]]
	dict set wv MEASURES [string trimright [join [lmap sfx $sfxs {
	    ::uscal::util::fill $mtpl [dict merge $wv [dict create SFX $sfx]] delay_measure.sp
	}] ""]]
	set win [string trimright [::uscal::util::fill $wtpl $wv delay_window.sp]]
	if {$text ne ""} {
	    append win \n [string trimright [::uscal::util::fill $rtpl \
		[dict merge $v [dict create WINDOW $text]] delay_retry.sp]]
	}
	set text $win
    }
    return $text
}
