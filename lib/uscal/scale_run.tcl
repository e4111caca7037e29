# scale_run.tcl --
#
#	The scale command: a complete Liberty of the cells at a target
#	supply and temperature that no sample used, predicted from a
#	sequential experiment over (V, T) (scale.tcl), plus scale.md.  The
#	library has everything char writes at an off-grid corner (header,
#	every timing group and table, capacitances), named as char names it.
#	Every option and the target are checked before anything runs or is
#	written.

namespace eval ::uscal::scale {}

# ::uscal::scale::options --
#
#	Checks the fit and design options (scale::defaults' keys) of an
#	options dictionary, defaults filled in.  Results: the dictionary.
#	Errors: an unknown transform, or a value that is not a count or
#	number as its option needs, naming the option.

proc ::uscal::scale::options {opts} {
    variable defaults
    set o [dict merge $defaults $opts]
    foreach {key least} {initial 1 tries 1 resample_n 1 per_process 0
	max_iter 0 seed 0 max_sims 0 order 0 edge 0} {
	set v [dict get $o $key]
	if {![string is integer -strict $v] || $v < $least} {
	    return -code error "--[Option $key]: \"$v\" is not a count"
	}
    }
    if {[dict get $o order] > 3} {
	return -code error "--order: [dict get $o order] (0, 1, 2 or 3)"
    }
    foreach key {alpha loo_threshold} {
	set v [dict get $o $key]
	if {![string is double -strict $v] || $v < 0} {
	    return -code error "--[Option $key]: \"$v\" is not a number >= 0"
	}
    }
    if {![string is boolean -strict [dict get $o box]]} {
	return -code error "--box: \"[dict get $o box]\" is not 0 or 1"
    }
    transform [dict get $o transform] fwd 1.0 1.8
    return $o
}

# Option --  the command's option of a fit or design key.

proc ::uscal::scale::Option {key} {
    expr {$key eq "per_process" ? "corners-per-process" : [string map {_ -} $key]}
}

# ::uscal::scale::run --
#
#	Options (dictionary): kit, process, vdd, temp, cells (list), out,
#	jobs, variants (list), celldir, the fit and design options of
#	scale::defaults and, optional, slews and loads (a user grid,
#	char::user_grid: every sample corner and the target on it).  Results: a dictionary: corner (the target's name),
#	libraries (variant -> file), report (scale.md), samples (list of
#	{name v t iteration}), history (one entry per iteration: corners,
#	sims, loo per {variant cell arc} -> {median worst over}),
#	sims (simulations in all), per_corner (simulations of one corner),
#	stop (why the iterations ended), fit (what predicts another point:
#	pts vs resp opts spans, and data first kit for scale::results).
#	Errors: an unknown kit, process or cell, a target outside the span,
#	a bad option or a grid the run cannot honour, before anything is
#	written; a failed run or
#	measure, naming cell, arc and point; a singular fit.

proc ::uscal::scale::run {opts} {
    set t0 [clock milliseconds]
    set o [options $opts]
    set kit [::uscal::kit::load [dict get $o kit]]
    foreach key {process vdd temp} {
	if {![dict exists $o $key] || [dict get $o $key] eq ""} {
	    return -code error "scale needs --process, --vdd and --temp (span of kit\
		[dict get $kit name]: [::uscal::corner::describe [::uscal::corner::span $kit]])"
	}
    }
    set process [dict get $o process]
    lassign [::uscal::corner::offgrid $kit $process [dict get $o vdd] [dict get $o temp]] \
	kit target
    set kit [::uscal::char::user_grid $kit [list $target] \
	{*}[::uscal::char::GridOptions $o]]
    set names [dict get $o cells]
    if {![llength $names]} {
	set names [dict get $kit default_cells]
    }
    set variants [dict get $o variants]
    set cells [::uscal::char::Inputs $kit $names $o]
    set cellsets {}
    foreach variant $variants {
	dict set cellsets $variant [expr {$variant eq "plain" ? $cells
	    : [::uscal::char::Extracted $kit $cells $process]}]
    }
    set cond [::uscal::kit::conditions $kit $target]
    set spans [space $kit]
    set zt [::uscal::design::to_unit [list [dict get $cond vdd] [dict get $cond temp]] $spans]
    set new [initial [dict get $o initial] [dict get $o box] [dict get $o edge] \
	[dict get $o seed] [dict get $o tries]]
    set out [file normalize [dict get $o out]]
    set work [file join $out runs]
    file mkdir $out
    # The experiment.
    set samples {}
    set pts {}
    set vs {}
    set data {}
    set history {}
    set sims 0
    set percorner 0
    set iter 0
    while 1 {
	set cnames {}
	foreach u $new {
	    lassign [sample_corner $kit $process $target $u $spans] kit cn v t z
	    if {$cn in [lmap s $samples {lindex $s 0}] || $cn in $cnames} {
		continue
	    }
	    lappend cnames $cn
	    lappend samples [list $cn $v $t $iter]
	    lappend pts $z
	    lappend vs $v
	}
	lassign [simulate $kit $cnames $cellsets $work [dict get $o jobs] \
	    [dict get $o per_process]] d n
	incr sims $n
	if {$percorner == 0} {
	    set percorner [expr {$n / [llength $cnames]}]
	}
	dict for {variant byc} $d {
	    dict for {cn r} $byc {
		dict set data $variant $cn $r
	    }
	}
	set snames [lmap s $samples {lindex $s 0}]
	set resp [responses $data $variants $snames]
	set errs [loo $pts $vs $resp $o [dict get $cond time_scale]]
	lassign [Judge $resp $errs [llength $samples] [dict get $o loo_threshold]] \
	    score stats
	set flagged [flagged $score [dict get $o loo_threshold]]
	lappend history [dict create iteration $iter corners [llength $samples] \
	    new [llength $cnames] sims $sims loo $stats flagged [llength $flagged]]
	if {![llength $flagged]} {
	    set stop "no sample over the threshold"
	    break
	}
	if {$iter >= [dict get $o max_iter]} {
	    set stop "--max-iter [dict get $o max_iter] reached"
	    break
	}
	incr iter
	set new {}
	set room [expr {[dict get $o max_sims] > 0
	    ? ([dict get $o max_sims] - $sims) / $percorner : 1 << 30}]
	foreach f $flagged {
	    lassign $f k
	    if {[llength $new] + [dict get $o resample_n] > $room} {
		break
	    }
	    lappend new {*}[::uscal::resample::around $pts $k [dict get $o resample_n] \
		[expr {[dict get $o seed] * 7919 + $iter * 104729 + $k}]]
	}
	if {![llength $new]} {
	    set stop "--max-sims [dict get $o max_sims] reached"
	    break
	}
    }
    # The prediction at the target.
    set pred [predict $pts $vs $resp $o $zt [dict get $cond vdd]]
    set result [dict create corner $target libraries {} samples $samples \
	history $history sims $sims per_corner $percorner stop $stop \
	fit [dict create pts $pts vs $vs resp $resp opts $o spans $spans \
	    data $data first [lindex $samples 0 0] kit $kit]]
    foreach variant $variants {
	set libname uscal_[dict get $kit name]_$target
	if {$variant ne "plain"} {
	    append libname _$variant
	}
	set res [results $data $variant [lindex $samples 0 0] $pred]
	set lib [::uscal::libbuild::library $libname $kit $target $res]
	set file [file join $out $libname.lib]
	::uscal::liberty::write_file $lib $file
	dict set result libraries $variant $file
    }
    dict set result seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    dict set result report [::uscal::util::writefile [file join $out scale.md] \
	[::uscal::report::scale $kit $target $cond $names $variants $o $result]]
    return $result
}

# Seq --  0 .. n-1.

proc ::uscal::scale::Seq {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} {
	lappend l $i
    }
    return $l
}

# Judge --
#
#	Per sample, its worst LOO error over every table response; per
#	{variant cell arc}, the median and worst error and the count of
#	errors over the threshold.  Results: {scores stats}.

proc ::uscal::scale::Judge {resp errs n threshold} {
    set score [lrepeat $n 0.0]
    set by {}
    set r 0
    foreach re $resp {
	lassign $re key
	if {![is_table $key]} {
	    continue
	}
	set e [lindex $errs $r]
	incr r
	lassign $key variant cell k
	dict lappend by [list $variant $cell $k] {*}$e
	set i 0
	foreach x $e {
	    if {$x > [lindex $score $i]} {
		lset score $i $x
	    }
	    incr i
	}
    }
    set stats {}
    dict for {key es} $by {
	set over 0
	foreach x $es {
	    if {$x > $threshold} {
		incr over
	    }
	}
	dict set stats $key [list [::uscal::util::median $es] [::uscal::util::max $es] $over]
    }
    list $score $stats
}

# ::uscal::scale::flagged --
#
#	The samples to resample around, worst first.
#
# Arguments:
#	score		per sample, its score (Judge's scores: the worst
#			leave-one-out error over the table responses).
#	threshold	the score a sample must exceed to be flagged.
# Results:
#	A list of {k s}, k the sample's position in score and s its
#	score, of every sample whose score exceeds threshold, the
#	greatest score first.
# Errors:
#	None.

proc ::uscal::scale::flagged {score threshold} {
    set out {}
    foreach s $score k [Seq [llength $score]] {
	if {$s > $threshold} {
	    lappend out [list $k $s]
	}
    }
    lsort -real -decreasing -index 1 $out
}
