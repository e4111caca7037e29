# scale.tcl --
#
#	The sequential computer experiment behind the scale command (the
#	first reference document, sections 3 and 4): samples of the cells'
#	tables over supply and temperature, a moving-least-squares fit,
#	leave-one-out error at every sample and resampling around the
#	samples where it exceeds the threshold.
#
#	The design.  The statement's design space is (input slew, output
#	load, supply, temperature), each scaled to its feasible region: the
#	span of the kit's shipped corners in supply and temperature, the
#	index span of the target's table in slew and load.  A Liberty table
#	is queried only on its grid, so the slew and load coordinates of
#	every sample are the grid's index values: a sample corner (V, T)
#	from a Latin hypercube in the (V, T) plane carries every (slew,
#	load) point of the grid, and each is one sample of the 4-D design
#	(one transient per input edge, giving all four tables of an arc).
#	A (V, T) corner's points run in one ngspice process with the other
#	corners of its batch (char::jobs): one model load per process.  The
#	MLS fit of a table entry is over the samples at that entry's (slew,
#	load), in the scaled (V, T) plane, and leave-one-out and the
#	resampling neighbourhood (eq. 10) act on the (V, T) corners: a
#	corner is flagged when any entry of any table it gives is over the
#	threshold, and new corners come from a Latin hypercube in the
#	largest square inside its ball, clipped to the span.
#
#	Responses are the tables of every arc (delay and transition, in
#	library time units; internal power, in library energy units), every
#	pin capacitance, the leakage of every input state, the inputs'
#	internal energies and the outputs' max_capacitance, all from the
#	same runs; the fit may act on a transform of the delay and
#	transition entries (transforms), which alone leave-one-out judges.

namespace eval ::uscal::scale {
    # Options and their defaults (scale_run.tcl checks them).
    variable defaults {
	initial 36 box 1 edge 4 seed 1 tries 50 order 3 alpha 5 transform raw
	loo_threshold 1.0 max_iter 3 max_sims 0 resample_n 1 per_process 0
    }
    # The bound that LOO errors are measured in: 5 % or 2 ps.
    variable rel 0.05
    variable floor 2e-12
}

# ::uscal::scale::transform --
#
#	A response transform, forward (dir fwd) or back (inv), of a value y
#	at supply v (V).  raw: none.  vdd: y (v - 0.45)^1.3 / v, which
#	takes out most of a delay's dependence on the supply (an
#	alpha-power drive current over the charge C v).
#	Errors: an unknown transform, naming those there are.

proc ::uscal::scale::transform {name dir y v} {
    switch -- $name,$dir {
	raw,fwd - raw,inv { return $y }
	vdd,fwd { expr {$y * ($v - 0.45) ** 1.3 / $v} }
	vdd,inv { expr {$y * $v / ($v - 0.45) ** 1.3} }
	default {
	    return -code error "scale: unknown transform \"$name\" (raw, vdd)"
	}
    }
}

# ::uscal::scale::space --
#
#	The (V, T) span of the design: that of the kit's shipped corners.
#	Results: {{vmin vmax} {tmin tmax}}.

proc ::uscal::scale::space {kit} {
    set s [::uscal::corner::span $kit]
    list [list [dict get $s vmin] [dict get $s vmax]] \
	[list [dict get $s tmin] [dict get $s tmax]]
}

# ::uscal::scale::initial --
#
#	The initial (V, T) design in the unit square: the four corners of
#	the square (when box is 1), a Latin hypercube of `edge' points along
#	each of its four edges (1-D, so that no query near an edge is an
#	extrapolation of the fit), and a maximin Latin hypercube of the rest
#	inside (design::lhs with the seed and tries).  Arguments: n (all
#	points), box, edge, seed, tries.  Results: unit points.
#	Errors: fewer points than the box corners and edges need.

proc ::uscal::scale::initial {n box edge seed tries} {
    set pts {}
    if {$box} {
	set pts [::uscal::design::box_corners 2]
    }
    if {$edge > 0} {
	set k 0
	foreach {axis at} {0 0.0 0 1.0 1 0.0 1 1.0} {
	    foreach u [::uscal::design::lhs $edge 1 [expr {$seed * 31 + $k}] 1] {
		lappend pts [expr {$axis == 0 ? [list [lindex $u 0] $at] : [list $at [lindex $u 0]]}]
	    }
	    incr k
	}
    }
    set rest [expr {$n - [llength $pts]}]
    if {$rest < 0} {
	return -code error "scale: --initial $n is fewer than the [llength $pts] points of\
	    the box corners and edges"
    }
    if {$rest > 0} {
	lappend pts {*}[::uscal::design::lhs $rest 2 $seed $tries]
    }
    return $pts
}

# ::uscal::scale::sample_corner --
#
#	A sample corner of the design, added to the kit: supply rounded to
#	1 mV and temperature to 0.1 C, named in the kit's pattern, with the
#	target's header and grids (so that every sample lies on the
#	target's grid).  A name that is a shipped corner's gets "_s" after
#	it.  Arguments: kit, process, target corner name, unit point,
#	spans.  Results: {kit name v t u}, u the rounded point's unit
#	coordinates.

proc ::uscal::scale::sample_corner {kit process target u spans} {
    lassign [::uscal::design::to_region $u $spans] v t
    lassign $spans vs ts
    set v [expr {min(max(round($v * 1000) / 1000.0, [lindex $vs 0]), [lindex $vs 1])}]
    set t [expr {min(max(round($t * 10) / 10.0, [lindex $ts 0]), [lindex $ts 1])}]
    set name [::uscal::corner::name $process $v $t]
    if {[dict exists $kit corners $name]
	    && ![dict exists $kit corners $name sample_of]} {
	append name _s
    }
    set tc [::uscal::kit::corner $kit $target]
    set near [expr {[dict exists $tc nearest] ? [dict get $tc nearest] : $target}]
    dict set kit corners $name [dict create section $process \
	liberty [dict get $tc liberty] nearest $near vdd $v temp $t sample_of $target]
    list $kit $name $v $t [::uscal::design::to_unit [list $v $t] $spans]
}

# ::uscal::scale::per_process --
#
#	The corners one process of a cell takes when --corners-per-process
#	is 0: a share of the batch's grid points over the job slots, so
#	that the processes fill the slots and end together, each paying its
#	model load for as many corners as that allows.  Arguments: corners,
#	the cell's grid points per corner, every cell's, job slots.
#	Results: a count from 1 to the corners.

proc ::uscal::scale::per_process {ncorners points counts jobs} {
    set total [expr {$ncorners * [tcl::mathop::+ {*}$counts]}]
    set share [expr {($total + max(1, $jobs) - 1) / max(1, $jobs)}]
    expr {min($ncorners, max(1, ($share + $points - 1) / $points))}
}

# ::uscal::scale::simulate --
#
#	Runs every cell of every variant at new sample corners.  Arguments:
#	kit, corner names (one model section), cells per variant (variant ->
#	cell dictionaries; one process runs every variant of a cell,
#	char::variant_jobs), work folder, job slots, corners per process (0:
#	per cell, its share of the batch's grid points over the job slots,
#	scale::per_process).
#	Results: {data points}: variant -> corner -> cell name -> {cell arcs
#	caps} (char::collect), and the simulations run (grid points, one
#	per (slew, load, V, T)).  Errors: a failed run or measure, naming
#	cell, arc and point.

proc ::uscal::scale::simulate {kit cnames cellsets work jobs per} {
    if {$per > 0} {
	lassign [::uscal::char::variant_jobs $kit $cnames $cellsets $per] joblist plans
    } else {
	# Each cell's corners in shares of about the same number of grid
	# points, every variant of a cell in the same processes.
	set first [lindex [dict values $cellsets] 0]
	set counts [lmap cell $first {
	    set n 0
	    foreach arc [::uscal::arcs::of_cell $cell] {
		lassign [::uscal::char::grid $kit [lindex $cnames 0] $cell $arc] - slews loads
		incr n [expr {[llength $slews] * [llength $loads]}]
	    }
	    set n
	}]
	set joblist {}
	set plans {}
	set k 0
	foreach cell $first n $counts {
	    set one [dict map {variant cells} $cellsets {list [lindex $cells $k]}]
	    lassign [::uscal::char::variant_jobs $kit $cnames $one \
		[per_process [llength $cnames] $n $counts $jobs]] jl pl
	    lappend joblist {*}$jl
	    dict for {variant plan} $pl {
		dict lappend plans $variant {*}$plan
	    }
	    incr k
	}
    }
    lassign [::uscal::char::execute $kit $work $joblist $jobs] runs points
    set data {}
    dict for {variant plan} $plans {
	dict set data $variant [::uscal::char::collect $kit $plan $runs]
    }
    list $data $points
}

# ::uscal::scale::responses --
#
#	The responses of the samples: one per table entry of every arc, and
#	per pin capacitance edge, each a list over the samples.  Arguments:
#	data (simulate's, merged), the variants, the sample corner names.
#	Results: a list of {key values}; key is {variant cell k table i j}
#	for a table entry (k the arc's index; table a delay, transition or
#	internal power table), {variant cell pin cap e} (e 0 rise, 1 fall)
#	for a capacitance, {variant cell n leakage -} for the leakage of the
#	n-th input state, {variant cell pin input table s} for an input's
#	internal energy at its s-th slew and {variant cell pin maxcap -} for
#	an output's max_capacitance.

proc ::uscal::scale::responses {data variants samples} {
    set out {}
    set first [lindex $samples 0]
    foreach variant $variants {
	dict for {cname r} [dict get $data $variant $first] {
	    set k 0
	    foreach a [dict get $r arcs] {
		foreach tab [dict keys [dict get $a tables]] {
		    set per [lmap cn $samples {
			concat {*}[dict get [lindex [dict get $data $variant $cn $cname arcs] $k] \
			    tables $tab]
		    }]
		    set rows [dict get $a tables $tab]
		    set ncol [llength [lindex $rows 0]]
		    set e 0
		    for {set i 0} {$i < [llength $rows]} {incr i} {
			for {set j 0} {$j < $ncol} {incr j} {
			    lappend out [list [list $variant $cname $k $tab $i $j] \
				[lmap flat $per {lindex $flat $e}]]
			    incr e
			}
		    }
		}
		incr k
	    }
	    dict for {pin rf} [dict get $r caps] {
		foreach e {0 1} {
		    lappend out [list [list $variant $cname $pin cap $e] [lmap cn $samples {
			lindex [dict get $data $variant $cn $cname caps $pin] $e
		    }]]
		}
	    }
	    set n 0
	    foreach sv [dict get $r leakage] {
		lappend out [list [list $variant $cname $n leakage -] [lmap cn $samples {
		    lindex [dict get $data $variant $cn $cname leakage] $n 1
		}]]
		incr n
	    }
	    dict for {pin t} [dict get $r inputs] {
		foreach tab {rise_power fall_power} {
		    for {set j 0} {$j < [llength [dict get $t slews]]} {incr j} {
			lappend out [list [list $variant $cname $pin input $tab $j] [lmap cn $samples {
			    lindex [dict get $data $variant $cn $cname inputs $pin $tab] $j
			}]]
		    }
		}
	    }
	    dict for {pin c} [dict get $r maxcap] {
		lappend out [list [list $variant $cname $pin maxcap -] [lmap cn $samples {
		    dict get $data $variant $cn $cname maxcap $pin
		}]]
	    }
	}
    }
    return $out
}

# ::uscal::scale::kind --
#
#	The kind of a response key: timing (a delay or transition table
#	entry, which leave-one-out judges and the transform acts on),
#	power (an internal power table entry), cap, leakage, input or
#	maxcap.

proc ::uscal::scale::kind {key} {
    set k [lindex $key 3]
    if {$k in {cap leakage input maxcap}} {
	return $k
    }
    expr {[lindex $key 3] in {rise_power fall_power} ? "power" : "timing"}
}

# ::uscal::scale::is_table --  1 for a response key of a delay or
# transition table entry (the ones leave-one-out judges).

proc ::uscal::scale::is_table {key} {
    expr {[kind $key] eq "timing"}
}

# ::uscal::scale::loo --
#
#	Leave-one-out errors of every table response at every sample, in
#	units of the bound.  Arguments: the samples' unit points and
#	supplies, the responses, the fit's options (order, alpha,
#	transform) and the library time unit (s).  Results: a list, per
#	table response in order, of its errors per sample.

proc ::uscal::scale::loo {pts vs resp opts time_scale} {
    variable rel
    variable floor
    set fl [expr {$floor / $time_scale}]
    set coefs [::uscal::crossval::coefficients $pts [dict get $opts order] \
	[dict get $opts alpha] "scale LOO"]
    set tf [dict get $opts transform]
    set out {}
    foreach r $resp {
	lassign $r key ys
	if {![is_table $key]} {
	    continue
	}
	set yt [lmap y $ys v $vs {transform $tf fwd $y $v}]
	lappend out [lmap c $coefs y $ys v $vs {
	    ::uscal::crossval::units [transform $tf inv [::uscal::mls::apply $c $yt] $v] \
		$y $rel $fl
	}]
    }
    return $out
}

# ::uscal::scale::predict --
#
#	Every response at a target (V, T): the MLS fit of each (transformed
#	for delay and transition entries, the logarithm for leakage, as
#	is for the rest).  Arguments: unit points
#	and supplies of the samples, responses, options, the target's unit
#	point and supply.  Results: a dictionary key -> value.
#	Errors: a singular fit (mls).

proc ::uscal::scale::predict {pts vs resp opts z v} {
    set c [::uscal::mls::coefficients $pts $z [dict get $opts order] \
	[dict get $opts alpha] "scale fit at the target"]
    set tf [dict get $opts transform]
    set out {}
    foreach r $resp {
	lassign $r key ys
	switch -- [kind $key] {
	    timing {
		set yt [lmap y $ys vv $vs {transform $tf fwd $y $vv}]
		dict set out $key [transform $tf inv [::uscal::mls::apply $c $yt] $v]
	    }
	    leakage {
		# Leakage grows about exponentially with temperature: the
		# fit is of its logarithm.
		foreach y $ys {
		    if {$y <= 0} {
			return -code error "scale: cell [lindex $key 1] leakage state\
			    [lindex $key 2] is $y at a sample: no logarithm to fit"
		    }
		}
		dict set out $key [expr {exp([::uscal::mls::apply $c [lmap y $ys {expr {log($y)}}]])}]
	    }
	    default {
		dict set out $key [::uscal::mls::apply $c $ys]
	    }
	}
    }
    return $out
}

# ::uscal::scale::results --
#
#	The characterisation results of a variant at the target, in
#	char::collect's form (cell name -> {cell arcs caps}), from the first
#	sample's structure and the predicted values.

proc ::uscal::scale::results {data variant first pred} {
    set out {}
    dict for {cname r} [dict get $data $variant $first] {
	set arcs {}
	set k 0
	foreach a [dict get $r arcs] {
	    set tables {}
	    dict for {tab rows} [dict get $a tables] {
		set new {}
		for {set i 0} {$i < [llength $rows]} {incr i} {
		    set row {}
		    for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} {
			lappend row [dict get $pred [list $variant $cname $k $tab $i $j]]
		    }
		    lappend new $row
		}
		dict set tables $tab $new
	    }
	    lappend arcs [dict replace $a tables $tables]
	    incr k
	}
	set caps {}
	dict for {pin rf} [dict get $r caps] {
	    dict set caps $pin [list [dict get $pred [list $variant $cname $pin cap 0]] \
		[dict get $pred [list $variant $cname $pin cap 1]]]
	}
	set leakage {}
	set n 0
	foreach sv [dict get $r leakage] {
	    lappend leakage [list [lindex $sv 0] \
		[dict get $pred [list $variant $cname $n leakage -]]]
	    incr n
	}
	set inputs {}
	dict for {pin t} [dict get $r inputs] {
	    foreach tab {rise_power fall_power} {
		set vals {}
		for {set j 0} {$j < [llength [dict get $t slews]]} {incr j} {
		    lappend vals [dict get $pred [list $variant $cname $pin input $tab $j]]
		}
		dict set t $tab $vals
	    }
	    dict set inputs $pin $t
	}
	set maxcap {}
	dict for {pin c} [dict get $r maxcap] {
	    dict set maxcap $pin [dict get $pred [list $variant $cname $pin maxcap -]]
	}
	dict set out $cname [dict create cell [dict get $r cell] arcs $arcs caps $caps \
	    leakage $leakage inputs $inputs maxcap $maxcap]
    }
    return $out
}
