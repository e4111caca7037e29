# scale_proof.tcl --
#
#	The hold-out proof of scale: (V, T) points inside the span of the
#	kit's shipped corners, drawn with a fixed seed, each predicted by
#	scale and characterised directly by char at the same corner, and
#	every entry of the two libraries compared (holdout::compare).  A
#	hold-out point that a sample of its scale run used is an error:
#	the proof is at points the fit never saw.

namespace eval ::uscal::scaleproof {}

# ::uscal::scaleproof::points --
#
#	n hold-out points of a process: supply uniform over the span,
#	rounded to 10 mV, temperature uniform, rounded to 1 C, from Park
#	and Miller's generator and the seed (design::uniform).  A point on
#	a shipped corner is drawn again; so is, when near names a shipped
#	corner, a point whose header and index grids come from another one
#	(corner::offgrid's nearest), so that every point shares one grid
#	and one scale experiment.  Results: a list of {vdd temp}.

proc ::uscal::scaleproof::points {kit process n seed {near {}}} {
    set span [::uscal::corner::span $kit]
    set st [::uscal::design::rng $seed]
    set out {}
    while {[llength $out] < $n} {
	set v [expr {round(100 * ([dict get $span vmin] + [::uscal::design::uniform st]
	    * ([dict get $span vmax] - [dict get $span vmin]))) / 100.0}]
	set t [expr {round([dict get $span tmin] + [::uscal::design::uniform st]
	    * ([dict get $span tmax] - [dict get $span tmin])) * 1.0}]
	set name [::uscal::corner::name $process $v $t]
	if {[dict exists $kit corners $name] || [list $v $t] in $out} {
	    continue
	}
	if {$near ne {}} {
	    lassign [::uscal::corner::offgrid $kit $process $v $t] k
	    if {[dict get $k corners $name nearest] ne $near} {
		continue
	    }
	}
	lappend out [list $v $t]
    }
    return $out
}

# ::uscal::scaleproof::run --
#
#	Arguments: options for scale::run (kit, process, cells, variants,
#	jobs and the fit's), the hold-out points ({vdd temp} each), an
#	output folder.  Each point gets scale (DIR/scale-<corner>; points
#	that share an index grid share the samples, through the run
#	cache); one char run (DIR/direct) characterises every point
#	directly.  Results: a list, per point, of a dictionary corner,
#	vdd, temp, scale (scale::run's result), direct (char::run's
#	libraries: variant -> file), cmp (variant -> holdout::compare).
#	Errors: a point that a sample used; those of scale and char.

proc ::uscal::scaleproof::run {opts pts dir} {
    set scaled {}
    foreach p $pts {
	lassign $p v t
	set o [dict merge $opts [dict create vdd $v temp $t]]
	set cn [::uscal::corner::name [dict get $opts process] $v $t]
	dict set o out [file join $dir scale-$cn]
	set s [::uscal::scale::run $o]
	foreach smp [dict get $s samples] {
	    lassign $smp sn sv st
	    if {abs($sv - $v) < 1e-9 && abs($st - $t) < 1e-9} {
		return -code error "hold-out point $v V, $t C is sample $sn of its scale run"
	    }
	}
	lappend scaled $s
    }
    set c [::uscal::char::run [dict create kit [dict get $opts kit] \
	corners [lmap s $scaled {dict get $s corner}] \
	cells [dict get $opts cells] out [file join $dir direct] \
	jobs [dict get $opts jobs] variants [dict get $opts variants] celldir {}]]
    set out {}
    foreach p $pts s $scaled {
	lassign $p v t
	set cond [::uscal::kit::conditions [dict get $s fit kit] [dict get $s corner]]
	set ts [dict get $cond time_scale]
	set direct [dict get $c libraries [dict get $s corner]]
	set cmp {}
	foreach variant [dict get $opts variants] {
	    dict set cmp $variant [::uscal::holdout::compare \
		[::uscal::liberty::parse_file [dict get $s libraries $variant]] \
		[::uscal::liberty::parse_file [dict get $direct $variant]] $ts \
		[dict get $cond energy_scale]]
	}
	# The hold-out error goes into the scale run's own report too.
	set rows [lmap variant [dict keys $cmp] {
	    list [dict get $s corner] $variant [dict get $cmp $variant]
	}]
	::uscal::util::writefile [dict get $s report] \
	    "[::uscal::util::readfile [dict get $s report]]\n## Hold-out proof\n\nThe scaled\
	    library against [file tail [dict get $direct [lindex [dict get $opts variants] 0]]],\
	    characterised directly by char at the same corner: worst error per cell and\
	    table, in units of the bound (5 % or 2 ps; capacitance 5 %).\n\n[::uscal::report::holdout $rows]"
	lappend out [dict create corner [dict get $s corner] vdd $v temp $t scale $s \
	    direct $direct cmp $cmp]
    }
    return $out
}

# ::uscal::scaleproof::report --
#
#	Markdown of a proof: per point the simulations, then the worst error
#	per cell and table kind (report::holdout), and the worst of all.
#	Errors: a point whose comparison of a variant holds no delay or
#	transition table, naming the corner and the variant: a worst of
#	nothing is no pass.

proc ::uscal::scaleproof::report {proof} {
    set md "| hold-out corner | V | T (C) | sample corners | simulations | worst delay/transition (x bound) | worst capacitance | worst internal power | worst leakage | worst max_capacitance |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    set rows {}
    foreach p $proof {
	set s [dict get $p scale]
	set w {0.0 0.0 0.0 0.0 0.0}
	if {![dict size [dict get $p cmp]]} {
	    return -code error "hold-out corner [dict get $p corner]: no variant compared,\
		no delay or transition table compared"
	}
	dict for {variant cmp} [dict get $p cmp] {
	    if {[::uscal::holdout::worst $cmp] eq {}} {
		return -code error "hold-out corner [dict get $p corner] ($variant):\
		    no delay or transition table compared"
	    }
	    set k 0
	    foreach tabs {{} {capacitance rise_capacitance fall_capacitance}
		{rise_power fall_power} {leakage_power cell_leakage_power} max_capacitance} {
		set e [::uscal::holdout::worst $cmp $tabs]
		if {$e ne {}} {
		    lset w $k [expr {max([lindex $w $k], [dict get $e worst])}]
		}
		incr k
	    }
	    lappend rows [list [dict get $p corner] $variant $cmp]
	}
	append md [format "| %s | %g | %g | %d | %d | %.3f | %.3f | %.3f | %.3f | %.3f |\n" \
	    [dict get $p corner] [dict get $p vdd] [dict get $p temp] \
	    [llength [dict get $s samples]] [dict get $s sims] {*}$w]
    }
    append md "\n[::uscal::report::holdout $rows]"
}
