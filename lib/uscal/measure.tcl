# measure.tcl --
#
#	Reads the .measure results that ngspice printed for a delay deck
#	(see deck.tcl) and turns them into the four NLDM tables of an arc:
#	cell_rise, cell_fall, rise_transition, fall_transition.  A measure
#	that failed, or an output that did not settle by the end of its
#	edge, is an error naming cell, arc and point; no value is ever
#	filled in.

namespace eval ::uscal::measure {}

# ::uscal::measure::parse --
#
#	Splits ngspice output at its "@@point I" lines.  Results: a
#	dictionary I -> {values {name value ...} failures {lines}}.  A
#	"name = value" line whose value is no finite number (a measure that
#	printed "failed", a line cut mid-number) gives no value and is kept
#	among the failures, saying so.

proc ::uscal::measure::parse {text} {
    # The copies of one deck parse the same text: the last one is kept.
    variable last
    if {[info exists last] && [lindex $last 0] eq $text} {
	return [lindex $last 1]
    }
    set out {}
    set i {}
    foreach line [split $text \n] {
	if {[regexp {^@@point (\d+)} $line -> i]} {
	    dict set out $i [dict create values {} failures {}]
	    continue
	}
	if {$i eq {}} {
	    continue
	}
	if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> name value]
		&& [::uscal::util::finite $value]} {
	    dict set out $i values $name $value
	} elseif {[regexp {^(\w+)\s+=} $line -> name]} {
	    dict with out $i {
		lappend failures "$name: no number in \"[string trim $line]\""
	    }
	} elseif {[regexp -nocase {failed|out of interval|not found|error} $line]} {
	    dict with out $i {
		lappend failures [string trim $line]
	    }
	}
    }
    set last [list $text $out]
    return $out
}

# ::uscal::measure::copy --
#
#	One copy's results of a deck of several (deck::corners): of every
#	point, the values whose names end in the copy's suffix, named
#	without it, and every failure line (ngspice does not say whose).
#	Arguments: parse's dictionary, the suffix ("" for a deck of one
#	copy: the results as they are).  Results: as parse's.

proc ::uscal::measure::copy {res sfx} {
    if {$sfx eq ""} {
	return $res
    }
    set n [string length $sfx]
    set sfx [string tolower $sfx]
    dict map {i r} $res {
	set values {}
	dict for {name v} [dict get $r values] {
	    if {[string tolower [string range $name end-[expr {$n - 1}] end]] eq $sfx} {
		dict set values [string range $name 0 end-$n] $v
	    }
	}
	dict set r values $values
    }
}

# ::uscal::measure::value --
#
#	One measured value of a point, or an error that names where and the
#	measure (a point ngspice printed nothing for too).

proc ::uscal::measure::value {res i name where} {
    if {![dict exists $res $i]} {
	return -code error -errorcode {USCAL MEASURE FAILED} \
	    "$where: measure $name failed (ngspice printed nothing for point $i)"
    }
    if {![dict exists $res $i values $name]} {
	set why [join [dict get $res $i failures] "; "]
	if {$why eq ""} {
	    set why "no result printed"
	}
	return -code error -errorcode {USCAL MEASURE FAILED} \
	    "$where: measure $name failed ($why)"
    }
    dict get $res $i values $name
}

# ::uscal::measure::arc_tables --
#
#	The four tables of an arc from the parsed output of its cell's deck.
#	Arguments: conditions, kit, arc, its points ({i k slew load},
#	see deck::cell), the slews and loads, and the output as parsed by
#	measure::parse; optional, the related input's internal energy (J)
#	per input edge and slew, {r {slew E ...} f {...}} (none: 0).
#	Results: a dictionary cell_rise, cell_fall, rise_transition,
#	fall_transition -> rows (one row per slew, one column per load), in
#	library time units, and rise_power, fall_power -> rows in library
#	energy units (capacitive_load_unit times voltage_unit squared): per
#	output edge, V times the supply's charge from the input edge's start
#	to the window's end, less 1/2 C_load V^2 and the input's energy.  Errors: a failed measure
#	or an output that did not settle, naming cell, arc and point.

proc ::uscal::measure::arc_tables {cond kit arc points slews loads res {ein {}}} {
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set derate [dict get $cond derate]
    set es [dict get $cond energy_scale]
    set neg [expr {[dict get $arc timing_sense] eq "negative_unate"}]
    set arcname "cell [dict get $arc cell] arc [::uscal::arcs::name $arc]"
    set tables {}
    foreach p $points {
	lassign $p i - slew load
	set where "$arcname point $i (input_net_transition $slew, load $load)"
	if {![dict exists $res $i]} {
	    return -code error -errorcode {USCAL MEASURE FAILED} \
		"$where: ngspice printed nothing for it"
	}
	set half [expr {0.5 * $load * [dict get $cond cap_scale] * $vdd * $vdd}]
	foreach e {r f} out [expr {$neg ? {fall rise} : {rise fall}}] {
	    set d [value $res $i delay_$e $where]
	    set t [value $res $i trans_$e $where]
	    settled $kit $cond $out [value $res $i level_$e $where] $where
	    dict lappend tables cell_$out [expr {$d / $ts}]
	    dict lappend tables ${out}_transition [expr {abs($t) / $ts / $derate}]
	    # Internal energy: the supply's over the edge, less the half
	    # C V^2 that STA counts as the load's switching energy and the
	    # related input's own internal energy on its edge.
	    set e_in 0.0
	    if {[dict exists $ein $e $slew]} {
		set e_in [dict get $ein $e $slew]
	    }
	    set energy [expr {$vdd * [value $res $i supply_$e $where]}]
	    dict lappend tables ${out}_power [expr {($energy - $half - $e_in) / $es}]
	}
    }
    set n [llength $loads]
    dict map {k flat} $tables {
	set rows {}
	for {set j 0} {$j < [llength $flat]} {incr j $n} {
	    lappend rows [lrange $flat $j [expr {$j + $n - 1}]]
	}
	set rows
    }
}

# ::uscal::measure::settled --
#
#	Checks that an output stood at the rail its edge (rise or fall) goes
#	to at the end of the edge's window: within the kit's
#	settle_tolerance of the supply.  Errors name where, the level and
#	the limit.

proc ::uscal::measure::settled {kit cond out level where} {
    set vdd [dict get $cond vdd]
    set tol [expr {[dict get $kit settle_tolerance] * $vdd}]
    set want [expr {$out eq "rise" ? $vdd : 0.0}]
    if {abs($level - $want) > $tol} {
	return -code error -errorcode {USCAL MEASURE SETTLE} \
	    "$where: output at [format %.4f $level] V at the end of\
	     the $out edge, not within [format %.4f $tol] V of $want V"
    }
}

# ::uscal::measure::pin_cap --
#
#	Rise and fall capacitance of the related pin, in library units, from
#	the charge its source delivered over each edge of one grid point
#	(parsed output): C = |Q| / vdd.  Results: {rise fall}.

proc ::uscal::measure::pin_cap {cond arc i res} {
    set where "cell [dict get $arc cell] pin [dict get $arc related] point $i"
    if {![dict exists $res $i]} {
	return -code error -errorcode {USCAL MEASURE FAILED} \
	    "$where: ngspice printed nothing for it"
    }
    set scale [expr {[dict get $cond vdd] * [dict get $cond cap_scale]}]
    lmap e {r f} edge {rise fall} {
	set swing [expr {[dict get $cond hi_$edge] - [dict get $cond lo_$edge]}]
	expr {abs([value $res $i charge_$e $where]) / $swing / $scale}
    }
}

# ::uscal::measure::leakage --
#
#	The leakage power of one input state, in the library's
#	leakage_power_unit: the supply times the current the copy drew from
#	it at the state's DC operating point.  Arguments: conditions, cell
#	name, the extra's dictionary (deck::corners: i, state), parsed
#	output.  Errors: a failed operating point, naming cell and state.

proc ::uscal::measure::leakage {cond cname extra res} {
    set where "cell $cname leakage state [::uscal::arcs::when [dict get $extra state]]\
	(point [dict get $extra i])"
    set i [dict get $extra i]
    if {![dict exists $res $i]} {
	return -code error -errorcode {USCAL MEASURE FAILED} \
	    "$where: ngspice printed nothing for it"
    }
    expr {[dict get $cond vdd] * [value $res $i leakage $where] / [dict get $cond power_scale]}
}

# ::uscal::measure::input_energy --
#
#	The internal energy of an input edge where no output follows it, in
#	joules: {rise fall}, V times the supply's charge over each edge.
#	Arguments: kit, conditions, cell dictionary, the extra (pin, slew,
#	state, i), parsed output.  Errors: a failed measure, or an output
#	not at its level at the end of an edge (the state would make it
#	follow the input), naming cell, pin, state and slew.

proc ::uscal::measure::input_energy {kit cond cell extra res} {
    set pin [dict get $extra pin]
    set state [dict get $extra state]
    set i [dict get $extra i]
    set where "cell [dict get $cell name] input $pin toggling with\
	[::uscal::arcs::when $state], input_net_transition [dict get $extra slew] (point $i)"
    if {![dict exists $res $i]} {
	return -code error -errorcode {USCAL MEASURE FAILED} \
	    "$where: ngspice printed nothing for it"
    }
    dict for {out p} [dict get $cell pins] {
	if {![dict exists $p function]} {
	    continue
	}
	set y [::uscal::function::value [::uscal::function::compile [dict get $p function] {}] \
	    [dict replace $state $pin 0]]
	foreach e {r f} {
	    settled $kit $cond [expr {$y ? "rise" : "fall"}] \
		[value $res $i level_${e}_[string tolower $out] $where] "$where, output $out"
	}
    }
    lmap e {r f} {
	expr {[dict get $cond vdd] * [value $res $i supply_$e $where]}
    }
}

# ::uscal::measure::max_capacitance --
#
#	The largest load an arc's output drives within the transition
#	limit, in library capacitance units, from the bisection's result
#	(deck::MaxCap).  Arguments: conditions, arc, the extra (i; low and
#	high, the search's ends in library units), parsed output.  Errors:
#	a result within 1 % of either end (the limit lies outside the
#	search), naming cell and arc.

proc ::uscal::measure::max_capacitance {cond arc extra res} {
    set i [dict get $extra i]
    set where "cell [dict get $arc cell] arc [::uscal::arcs::name $arc] max_capacitance (point $i)"
    if {![dict exists $res $i]} {
	return -code error -errorcode {USCAL MEASURE FAILED} \
	    "$where: ngspice printed nothing for it"
    }
    set c [expr {[value $res $i maxcap $where] / [dict get $cond cap_scale]}]
    set low [dict get $extra low]
    set high [dict get $extra high]
    if {$c < 1.01 * $low || $c > 0.99 * $high} {
	return -code error -errorcode {USCAL MEASURE LIMIT} \
	    "$where: [format %.6g $c] is at an end of the search from [format %.6g $low]\
	     to [format %.6g $high]: the transition limit lies outside it"
    }
    return $c
}
