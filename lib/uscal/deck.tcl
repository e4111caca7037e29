# deck.tcl --
#
#	ngspice decks, filled from the templates under templates/.  A deck is
#	plain text; the runner (runner.tcl) caches its results under the
#	SHA-256 of that text, so everything a result depends on -- the cell
#	netlist included -- is written into the deck itself.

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
	VDD [dict get $cond vdd] \
	CELL [dict get $cell name] \
	NETLIST [string trim [dict get $cell netlist]]
}

# ::uscal::deck::ports --
#
#	The instance's node list in .subckt order: pg_pins on their supply,
#	signal pins on n_<pin>.

proc ::uscal::deck::ports {cell} {
    set nodes {}
    foreach p [dict get $cell ports] {
	if {[dict exists $cell pg_pins $p]} {
	    lappend nodes [::uscal::cells::supply_node [dict get $cell pg_pins $p]]
	} else {
	    lappend nodes n_$p
	}
    }
    join $nodes " "
}

# ::uscal::deck::supplies --
#
#	The supply source and one source for each side input of an arc
#	(side: pin -> 0/1).

proc ::uscal::deck::supplies {side} {
    set lines [list "Vvdd vdd 0 {vdd}"]
    dict for {pin v} $side {
	lappend lines "Vside_$pin n_$pin 0 [expr {$v ? "{vdd}" : 0}]"
    }
    join $lines \n
}

# ::uscal::deck::edge_time --
#
#	Length of one input edge window in seconds for a ramp (s) and a load
#	(F): two ramps, then the kit's settle time for that load.

proc ::uscal::deck::edge_time {kit ramp load} {
    expr {2.0 * $ramp + [dict get $kit settle_base]
	  + [dict get $kit settle_per_pf] * $load / 1e-12}
}

# ::uscal::deck::ramp --
#
#	The 0-100 % ramp (s) of a linear input whose transition, measured
#	between the slew thresholds and derated as the library says, is the
#	table index slew (library time units).

proc ::uscal::deck::ramp {cond slew} {
    set between [expr {$slew * [dict get $cond time_scale] * [dict get $cond derate]}]
    expr {$between / ([dict get $cond hi_rise] - [dict get $cond lo_rise])}
}

# ::uscal::deck::delay --
#
#	The deck of one arc over a grid.  Arguments: kit, conditions (see
#	kit::conditions), cell, arc (see arcs.tcl), the index_1 slews and
#	index_2 loads in library units.  Results: {deck points} where points
#	is a list of {i slew load tedge}.  For a negative_unate arc the
#	output falls on the input's rising edge.

proc ::uscal::deck::delay {kit cond cell arc slews loads} {
    variable t0
    set vdd [dict get $cond vdd]
    set neg [expr {[dict get $arc timing_sense] eq "negative_unate"}]
    set v [common $kit $cond $cell]
    dict set v RELATED [dict get $arc related]
    dict set v OUT [dict get $arc pin]
    dict set v SENSE [dict get $arc timing_sense]
    dict set v PORTS [ports $cell]
    dict set v SUPPLIES [supplies [dict get $arc side]]
    dict set v RAMP_SCALE [format %.6g [expr {[ramp $cond 1.0] / [dict get $cond time_scale]}]]
    set blocks {}
    set points {}
    set tpl [::uscal::util::template delay_point.sp]
    set i 0
    foreach slew $slews {
	foreach load $loads {
	    set ramp [ramp $cond $slew]
	    set cl [expr {$load * [dict get $cond cap_scale]}]
	    set tedge [edge_time $kit $ramp $cl]
	    set p [dict create I $i SLEW $slew LOAD $load \
		RAMP [format %.6e $ramp] CL [format %.6e $cl] \
		TEDGE [format %.6e $tedge] \
		TSTEP [dict get $kit time_step] \
		TSTOP [format %.6e [expr {2 * $t0 + 2 * $tedge}]] \
		T0 $t0 RELATED [dict get $arc related] OUT [dict get $arc pin] \
		VIN_R [expr {[dict get $cond in_rise] * $vdd}] \
		VIN_F [expr {[dict get $cond in_fall] * $vdd}] \
		TEND_R [format %.6e [expr {$t0 + $tedge}]] \
		TEND_F [format %.6e [expr {$t0 + 2 * $tedge}]]]
	    # After the rising input edge the output goes the way of the
	    # arc's sense; after the falling edge the other way.
	    foreach e {R F} out [expr {$neg ? {fall rise} : {rise fall}}] {
		dict set p OUT_$e $out
		if {$out eq "rise"} {
		    dict set p VOUT_$e [expr {[dict get $cond out_rise] * $vdd}]
		    dict set p VSLEW1_$e [expr {[dict get $cond lo_rise] * $vdd}]
		    dict set p VSLEW2_$e [expr {[dict get $cond hi_rise] * $vdd}]
		} else {
		    dict set p VOUT_$e [expr {[dict get $cond out_fall] * $vdd}]
		    dict set p VSLEW1_$e [expr {[dict get $cond hi_fall] * $vdd}]
		    dict set p VSLEW2_$e [expr {[dict get $cond lo_fall] * $vdd}]
		}
	    }
	    lappend blocks [::uscal::util::fill $tpl $p delay_point.sp]
	    lappend points [list $i $slew $load $tedge]
	    incr i
	}
    }
    dict set v POINTS [join $blocks \n]
    list [::uscal::util::fill [::uscal::util::template delay_arc.sp] $v delay_arc.sp] $points
}
