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
#	The instance's node list in .subckt order: power and n-well pg_pins
#	on pwr<sfx>, fed from vdd through the copy's own Vpwr<sfx>, ground
#	and p-well on 0, signal pins on n_<pin><sfx> (sfx: a copy's suffix,
#	see deck::corners).

proc ::uscal::deck::ports {cell {sfx {}}} {
    set nodes {}
    foreach p [dict get $cell ports] {
	if {[dict exists $cell pg_pins $p]} {
	    set node [::uscal::cells::supply_node [dict get $cell pg_pins $p]]
	    # The copy's supply comes through its own Vpwr<sfx>, whose
	    # current is the copy's alone (templates/cell_supply.sp).
	    lappend nodes [expr {$node eq "vdd" ? "pwr$sfx" : $node}]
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
#	optional, the copies and the measures beside the grid
#	(deck::corners).  Results: {deck points extras} as deck::corners
#	gives them for one corner.

proc ::uscal::deck::cell {kit cond cell arcs grids {copies {}} {with {}}} {
    corners $kit [list [list $cond $grids]] $cell $arcs $copies $with
}

# ::uscal::deck::corners --
#
#	The deck of all arcs of one cell at several corners of one model
#	section: the models load once, the first corner's supply and
#	temperature are the netlist's, and each further corner sets its own
#	in the .control loop (templates/corner_switch.sp) before its points.
#	Arguments: kit, a list of {conditions grids} (grids: per arc {slews
#	loads ?centre?} in library units, as for deck::cell; centre: see
#	MaxCap), cell, arcs and,
#	optional, the copies: a list of {sfx cell} (deck::copies), netlists
#	of the same cell (the same name, pins and function) each simulated
#	as a copy of its own, its nodes, sources and measures named with its
#	suffix; none: the cell alone, suffix "".  Optional, with: the
#	measures beside the delay grid each corner gets, any of leakage
#	(deck::Leakage), input_energy (deck::InputEnergy) and
#	max_capacitance (deck::MaxCap).  Results: {deck points extras}
#	where points is a list of {i k slew load c}: the point's number in
#	the deck, the arc's index, its index values and the corner's index
#	in the list; extras a list of dictionaries, one per further point,
#	each with kind (one of with's), i (its number) and c (the corner's
#	index), and what that kind's proc says.  For a negative_unate arc
#	the output falls on the related input's rising edge.
#	Errors: corners of different model sections; a copy of another
#	cell or without its .subckt; an unknown measure in with.

proc ::uscal::deck::corners {kit corners cell arcs {copies {}} {with {}}} {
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
    foreach m $with {
	if {$m ni {leakage input_energy max_capacitance}} {
	    return -code error "cell [dict get $cell name]: no measure \"$m\"\
		(leakage, input_energy, max_capacitance)"
	}
    }
    set itpl [::uscal::util::template cell_input.sp]
    set ltpl [::uscal::util::template cell_load.sp]
    set stpl [::uscal::util::template cell_supply.sp]
    set ins {}
    set lds {}
    set sups {}
    set saves {}
    foreach sfx $sfxs {
	append sups [::uscal::util::fill $stpl [dict create SFX $sfx] cell_supply.sp]
	foreach p $inputs {
	    append ins [::uscal::util::fill $itpl [dict create PIN $p SFX $sfx T0 $t0] cell_input.sp]
	}
	foreach p $outputs {
	    append lds [::uscal::util::fill $ltpl [dict create PIN $p SFX $sfx] cell_load.sp]
	}
	lappend saves {*}[lmap p [concat $inputs $outputs] {format v(n_%s%s) $p $sfx}] \
	    {*}[lmap p $inputs {format i(Vin_%s%s) $p $sfx}] i(Vpwr$sfx)
    }
    dict set v SUPPLIES [string trim $sups]
    dict set v INPUTS [string trim $ins]
    dict set v LOADS [string trim $lds]
    dict set v SAVES [join $saves]
    set tpl [::uscal::util::template delay_point.sp]
    set switch [::uscal::util::template corner_switch.sp]
    set blocks {}
    set points {}
    set extras {}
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
	foreach m $with {
	    set proc [dict get {leakage Leakage input_energy InputEnergy
		max_capacitance MaxCap} $m]
	    foreach {block extra} [$proc $kit $cond $cell $arcs $grids $inputs $outputs $sfxs $i] {
		lappend blocks $block
		lappend extras [dict merge [dict create kind $m i $i c $c] $extra]
		incr i
	    }
	}
	incr c
    }
    dict set v NARCS [llength $arcs]
    dict set v NPOINTS $i
    dict set v POINTS [join $blocks \n]
    list [::uscal::util::fill [::uscal::util::template cell_arcs.sp] $v cell_arcs.sp] \
	$points $extras
}

# Leakage --
#
#	The leakage points of one corner: one DC operating point per state
#	of the cell's inputs (arcs::states), every input held at its level
#	(templates/leakage_state.sp).  Arguments: as deck::corners has
#	them, and the first point's number.  Results: a list {block extra
#	...}, extra {state S} with S the state.

proc ::uscal::deck::Leakage {kit cond cell arcs grids inputs outputs sfxs i} {
    variable t0
    set tpl [::uscal::util::template leakage_state.sp]
    set ptpl [::uscal::util::template leakage_print.sp]
    set vdd [volts $cond vdd]
    set out {}
    foreach state [::uscal::arcs::states $cell] {
	set levels [dict map {pin b} $state {
	    set x [expr {$b ? $vdd : 0}]
	    list $x $x
	}]
	set p [dict create T0 $t0 RAMP_R 1e-12 RAMP_F 1e-12 WINDOWS {{1e-9 1e-9}}]
	lappend out [::uscal::util::fill $tpl [dict create I $i \
	    STATE [::uscal::arcs::when $state] \
	    ALTERS [join [lmap sfx $sfxs {InputAlters $levels $p $sfx}] \n] \
	    PRINTS [string trimright [join [lmap sfx $sfxs {
		::uscal::util::fill $ptpl [dict create SFX $sfx] leakage_print.sp
	    }] ""]] \
	    GMIN [dict get $kit leakage_gmin] GMIN_TRAN [dict get $kit spice_gmin] \
	    ABSTOL_TRAN [dict get $kit spice_abstol]] leakage_state.sp] \
	    [dict create state $state]
	incr i
    }
    return $out
}

# InputEnergy --
#
#	The input energy points of one corner: for every input with states
#	of the others in which no output follows it (arcs::quiet), at every
#	slew of its first arc's grid and in every such state, the input
#	rises and then falls, each edge one transient from the DC state
#	before it, the outputs at the grid's smallest load; measured: the
#	supply's charge over each edge (from its start to two ramps and the
#	kit's settle_base later) and each output's level at the end
#	(templates/input_energy.sp).  Results: a list {block extra ...},
#	extra {pin P slew X state S}.

proc ::uscal::deck::InputEnergy {kit cond cell arcs grids inputs outputs sfxs i} {
    variable t0
    set tpl [::uscal::util::template input_energy.sp]
    set mtpl [::uscal::util::template input_energy_measure.sp]
    set ltpl [::uscal::util::template input_energy_level.sp]
    set vdd [volts $cond vdd]
    set out {}
    foreach pin $inputs {
	set states [::uscal::arcs::quiet $cell $pin]
	if {![llength $states]} {
	    continue
	}
	set k [lsearch -exact [lmap a $arcs {dict get $a related}] $pin]
	if {$k < 0} {
	    continue
	}
	lassign [lindex $grids $k] slews loads
	set cl [format %.6e [expr {[lindex $loads 0] * [dict get $cond cap_scale]}]]
	foreach slew $slews {
	    set rr [ramp $cond $slew rise]
	    set rf [ramp $cond $slew fall]
	    set tend [format %.6e [expr {$t0 + 2 * max($rr, $rf) + [dict get $kit settle_base]}]]
	    set p [dict create T0 $t0 RAMP_R [format %.6e $rr] RAMP_F [format %.6e $rf] \
		CL $cl WINDOWS [list [list $tend $tend]]]
	    foreach state $states {
		set v [dict create I $i PIN $pin SLEW $slew STATE [::uscal::arcs::when $state] \
		    TSTEP [format %.3e [time_step $kit [dict get $kit settle_base]]] \
		    TSTOP [format %.6e [expr {$tend + 10e-12}]]]
		foreach e {r f} {
		    set levels {}
		    foreach q $inputs {
			if {$q eq $pin} {
			    dict set levels $q [expr {$e eq "r" ? [list 0 $vdd] : [list $vdd 0]}]
			} else {
			    set x [expr {[dict get $state $q] ? $vdd : 0}]
			    dict set levels $q [list $x $x]
			}
		    }
		    dict set v ALTERS_[string toupper $e] [join [lmap sfx $sfxs {
			InputAlters $levels $p $sfx $outputs
		    }] \n]
		    set m ""
		    foreach sfx $sfxs {
			append m [::uscal::util::fill $mtpl [dict create E $e SFX $sfx T0 $t0 \
			    TEND $tend] input_energy_measure.sp]
			foreach o $outputs {
			    append m [::uscal::util::fill $ltpl [dict create E $e SFX $sfx \
				OUT $o TEND $tend] input_energy_level.sp]
			}
		    }
		    dict set v MEASURES_[string toupper $e] [string trimright $m]
		}
		lappend out [::uscal::util::fill $tpl $v input_energy.sp] \
		    [dict create pin $pin slew $slew state $state]
		incr i
	    }
	}
    }
    return $out
}

# ::uscal::deck::max_transition --
#
#	An input pin's max_transition as the library writes it
#	(libbuild.tcl): the header's default_max_transition where the grids
#	of the arcs the pin is related to reach it, else the largest slew
#	they were characterised at.  Arguments: conditions, arcs, for each
#	arc its slews (library units), the pin.  Results: the slew in
#	library units (the grid's own value where that is the smaller), ""
#	for a pin no arc is related to.

proc ::uscal::deck::max_transition {cond arcs slewsets pin} {
    set top {}
    foreach arc $arcs slews $slewsets {
	if {[dict get $arc related] eq $pin
		&& ($top eq {} || [lindex $slews end] > $top)} {
	    set top [lindex $slews end]
	}
    }
    if {$top eq {} || $top <= [dict get $cond max_transition]} {
	return $top
    }
    dict get $cond max_transition
}

# MaxCap --
#
#	The max_capacitance points of one corner: per arc, a bisection on
#	the logarithm of its output's load at an input slew of the related
#	pin's max_transition (deck::max_transition), for the largest load
#	at which the output transition on both edges stays within the
#	header's default_max_transition
#	(templates/maxcap_search.sp, maxcap_copy.sp).  The search runs from
#	the grid's smallest load to the kit's max_cap_span times the arc's
#	guess -- the third element of its grid (char::cap_guess), else its
#	largest load -- in as many steps as leave the last interval
#	max_cap_resolution wide; each trial's window is as long as its load
#	needs.  Results: a list {block extra ...}, extra {arc K low L high
#	H} (the arc's index, the search's ends in library units).

proc ::uscal::deck::MaxCap {kit cond cell arcs grids inputs outputs sfxs i} {
    variable t0
    set tpl [::uscal::util::template maxcap_search.sp]
    set parts [::uscal::util::template_sections maxcap_copy.sp]
    set vdd [volts $cond vdd]
    set limit [format %.6e [expr {[dict get $cond max_transition] * [dict get $cond time_scale]
	* [dict get $cond derate]}]]
    set out {}
    set k 0
    foreach arc $arcs grid $grids {
	lassign $grid slews loads guess
	if {$guess eq ""} {
	    set guess [lindex $loads end]
	}
	set slew [max_transition $cond $arcs [lmap g $grids {lindex $g 0}] \
	    [dict get $arc related]]
	set cs [dict get $cond cap_scale]
	set maxload [expr {[lindex $loads end] * $cs}]
	set low [lindex $loads 0]
	set high [expr {$guess * [dict get $kit max_cap_span]}]
	set cmin [format %.6e [expr {$low * $cs}]]
	set cmax [format %.6e [expr {$high * $cs}]]
	# Steps enough for the last interval to be max_cap_resolution wide.
	set steps [expr {int(ceil(log(log($high / $low) / log(1 + [dict get $kit max_cap_resolution]))
	    / log(2)))}]
	# Each trial's window is as long as its largest load needs (the
	# edge window of deck::edge_time, t0 + ta + tb * load), at the step
	# of the grid's largest point.
	set p [Point $kit $cond $arc $slew $high $maxload]
	set q [Point $kit $cond $arc $slew [lindex $loads end] $maxload]
	set ramp [expr {max([ramp $cond $slew rise], [ramp $cond $slew fall])}]
	set ta [format %.6e [expr {$t0 + 10e-12 + [edge_time $kit $ramp 0.0 $maxload]}]]
	set tb [format %.6e [expr {([edge_time $kit $ramp $maxload $maxload]
	    - [edge_time $kit $ramp 0.0 $maxload]) / $maxload}]]
	set v [dict create I $i OUT [dict get $arc pin] ARC [::uscal::arcs::name $arc] \
	    SLEW $slew CMIN $cmin CMAX $cmax STEPS $steps \
	    LIMIT $limit TSTEP [dict get $q TSTEP] TA $ta TB $tb]
	foreach part {init try window load update result} {
	    dict set v [string toupper $part] [string trimright [join [lmap sfx $sfxs {
		::uscal::util::fill [dict get $parts $part] [dict create SFX $sfx \
		    OUT [dict get $arc pin] CMIN $cmin CMAX $cmax LIMIT $limit] maxcap_copy.sp
	    }] ""]]
	}
	dict set v LOADS [dict get $v LOAD]
	dict unset v LOAD
	foreach e {R F} {
	    dict set v ALTERS_$e [join [lmap sfx $sfxs {
		Alters $arc $inputs $outputs $vdd $p [expr {$e eq "R" ? "rise" : "fall"}] $sfx
	    }] \n]
	    dict set v MEAS_$e [string trimright [join [lmap sfx $sfxs {
		::uscal::util::fill [dict get $parts meas] [dict create SFX $sfx \
		    E [string tolower $e] OUT [dict get $arc pin] \
		    VSLEW1 [dict get $p VSLEW1_$e] VSLEW2 [dict get $p VSLEW2_$e] \
		    OUT_EDGE [dict get $p OUT_$e]] maxcap_copy.sp
	    }] ""]]
	}
	lappend out [::uscal::util::fill $tpl $v maxcap_search.sp] \
	    [dict create arc $k low $low high $high]
	incr i
	incr k
    }
    return $out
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
    set levels {}
    foreach pin $inputs {
	if {$pin eq [dict get $arc related]} {
	    dict set levels $pin [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
	} elseif {[dict exists $arc side $pin]} {
	    set v1 [expr {[dict get $arc side $pin] ? $vdd : 0}]
	    dict set levels $pin [list $v1 $v1]
	} else {
	    return -code error "cell [dict get $arc cell] arc\
		[::uscal::arcs::name $arc]: input $pin has no level"
	}
    }
    InputAlters $levels $p $sfx $outputs
}

# InputAlters --
#
#	The alter lines that give every input its pulse from v1 to v2
#	(templates/input_point.sp; v1 = v2 holds it) and, for each output
#	named, its load (load_point.sp).  Arguments: a dictionary pin ->
#	{v1 v2}, the point's values (T0, RAMP_R, RAMP_F, WINDOWS; CL where
#	outputs are named), the copy's suffix, the outputs.  A rising pulse
#	takes RAMP_R, a falling one RAMP_F.

proc ::uscal::deck::InputAlters {levels p sfx {outputs {}}} {
    set itpl [::uscal::util::template input_point.sp]
    set ltpl [::uscal::util::template load_point.sp]
    # The pulse never returns within the longest window: its width and
    # period are twice and four times that window.
    set last [lindex [dict get $p WINDOWS] end 1]
    set lines {}
    dict for {pin vv} $levels {
	lassign $vv v1 v2
	lassign [expr {$v2 < $v1 ? [list RAMP_F RAMP_R] : [list RAMP_R RAMP_F]}] first second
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
    # The input's transition window, between its slew thresholds: the
    # pin capacitance is its source's charge over it.  A linear ramp
    # crosses a fraction x of the supply at t0 + x ramp when it rises,
    # at t0 + (1 - x) ramp when it falls.
    set rr [ramp $cond $slew rise]
    set rf [ramp $cond $slew fall]
    dict set p QFROM_R [format %.6e [expr {$t0 + [dict get $cond lo_rise] * $rr}]]
    dict set p QTO_R [format %.6e [expr {$t0 + [dict get $cond hi_rise] * $rr}]]
    dict set p QFROM_F [format %.6e [expr {$t0 + (1 - [dict get $cond hi_fall]) * $rf}]]
    dict set p QTO_F [format %.6e [expr {$t0 + (1 - [dict get $cond lo_fall]) * $rf}]]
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
	QFROM [dict get $p QFROM_$e] QTO [dict get $p QTO_$e] \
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
