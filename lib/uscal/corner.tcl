# corner.tcl --
#
#	Corners as a run asks for them: a shipped corner by name, a list of
#	them, or a process with any supply and temperature inside the span
#	of the kit's shipped corners (an off-grid corner).  An off-grid
#	corner is added to the kit dictionary under a name of the kit's
#	pattern (tt_063C_1v47) with its own vdd and temp and its nearest
#	shipped corner of the same process as the source of everything else
#	(thresholds, derate, units, index grids): kit::conditions and the
#	Liberty header read them from there.

namespace eval ::uscal::corner {}

# ::uscal::corner::span --
#
#	The span of the kit's shipped corners.  Results: a dictionary
#	vmin vmax (V) tmin tmax (C) processes (model sections, sorted).

proc ::uscal::corner::span {kit} {
    set vs {}
    set ts {}
    set ps {}
    dict for {name c} [dict get $kit corners] {
	if {[dict exists $c nearest]} {
	    continue
	}
	set cond [::uscal::kit::conditions $kit $name]
	lappend vs [dict get $cond vdd]
	lappend ts [dict get $cond temp]
	if {[dict get $c section] ni $ps} {
	    lappend ps [dict get $c section]
	}
    }
    dict create vmin [::tcl::mathfunc::min {*}$vs] vmax [::tcl::mathfunc::max {*}$vs] \
	tmin [::tcl::mathfunc::min {*}$ts] tmax [::tcl::mathfunc::max {*}$ts] \
	processes [lsort $ps]
}

# ::uscal::corner::describe --  "1.28 to 1.95 V, -40 to 100 C" of a span.

proc ::uscal::corner::describe {span} {
    format "%g to %g V, %g to %g C" [dict get $span vmin] [dict get $span vmax] \
	[dict get $span tmin] [dict get $span tmax]
}

# ::uscal::corner::name --
#
#	The kit's pattern for a corner: process, temperature in whole
#	degrees in three characters (n and two digits below zero), supply
#	with two decimals (more where the value has them): tt 63 1.47 ->
#	tt_063C_1v47, ss -40 1.6 -> ss_n40C_1v60.  A temperature with a
#	fraction writes it after a p: 63.5 -> 063p5C.

proc ::uscal::corner::name {process vdd temp} {
    set t [expr {abs($temp)}]
    set whole [expr {int($t)}]
    set tname [format [expr {$temp < 0 ? "%02d" : "%03d"}] $whole]
    if {$t != $whole} {
	set frac [string trimright [format %.6f [expr {$t - $whole}]] 0]
	append tname p [string range $frac 2 end]
    }
    if {$temp < 0} {
	set tname n$tname
    }
    set v [format %.2f $vdd]
    if {abs($v - $vdd) > 1e-9} {
	set v [string trimright [format %.6f $vdd] 0]
    }
    return ${process}_${tname}C_[string map {. v} $v]
}

# ::uscal::corner::parse --
#
#	The process, supply and temperature a corner name of the kit's
#	pattern (corner::name) spells: tt_063C_1v47 -> {tt 1.47 63},
#	ss_n40C_1v60 -> {ss 1.6 -40}, tt_063p5C_1v47 -> {tt 1.47 63.5}.
#	Results: {process vdd temp}, or {} for a name of another form.

proc ::uscal::corner::parse {name} {
    if {![regexp {^([a-z]+)_(n?)(\d+)(?:p(\d+))?C_(\d+)v(\d+)$} $name - \
	    p neg t frac vi vf]} {
	return {}
    }
    set temp [expr {[scan $t %d] + ($frac eq "" ? 0.0 : double("0.$frac"))}]
    if {$neg ne ""} {
	set temp [expr {-$temp}]
    }
    list $p [expr {double("[scan $vi %d].$vf")}] [expr {$temp == int($temp) ? int($temp) : $temp}]
}

# ::uscal::corner::offgrid --
#
#	Resolves a process with a supply and temperature.  Arguments: kit
#	dictionary, process (a model section of the kit's corners), vdd (V),
#	temp (C).  Results: {kit name}: the kit dictionary with the corner
#	added (unless it is a shipped corner, whose name is returned) and
#	the corner's name.  The corner's entry holds section, liberty and
#	nearest (the nearest shipped corner of the process, distances scaled
#	by the span), vdd and temp.
#	Errors: an unknown process, naming the kit's; a value that is not a
#	number or lies outside the span, naming the span.

proc ::uscal::corner::offgrid {kit process vdd temp} {
    set span [span $kit]
    set kname [dict get $kit name]
    if {$process ni [dict get $span processes]} {
	return -code error -errorcode {USCAL CORNER PROCESS} \
	    "kit $kname: no process \"$process\" (processes: [join [dict get $span processes] {, }])"
    }
    foreach {what v unit lo hi} [list supply $vdd V vmin vmax temperature $temp C tmin tmax] {
	if {![string is double -strict $v]} {
	    return -code error -errorcode {USCAL CORNER VALUE} \
		"kit $kname: $what \"$v\" is not a number (span of the shipped corners: [describe $span])"
	}
	if {$v < [dict get $span $lo] - 1e-9 || $v > [dict get $span $hi] + 1e-9} {
	    return -code error -errorcode {USCAL CORNER SPAN} \
		"kit $kname: $what $v $unit is outside the span of the shipped corners ([describe $span])"
	}
    }
    set name [name $process $vdd $temp]
    if {[dict exists $kit corners $name]} {
	return [list $kit $name]
    }
    set dv [expr {max([dict get $span vmax] - [dict get $span vmin], 1e-9)}]
    set dt [expr {max([dict get $span tmax] - [dict get $span tmin], 1e-9)}]
    set best {}
    dict for {cn c} [dict get $kit corners] {
	if {[dict get $c section] ne $process || [dict exists $c nearest]} {
	    continue
	}
	set cond [::uscal::kit::conditions $kit $cn]
	set d [expr {hypot(([dict get $cond vdd] - $vdd) / $dv,
			   ([dict get $cond temp] - $temp) / $dt)}]
	if {$best eq {} || $d < [lindex $best 1]} {
	    set best [list $cn $d]
	}
    }
    set near [lindex $best 0]
    dict set kit corners $name [dict create section $process \
	liberty [dict get $kit corners $near liberty] nearest $near \
	vdd [expr {double($vdd)}] temp [expr {double($temp)}]]
    list $kit $name
}

# ::uscal::corner::shipped --  1 if the corner has a shipped Liberty of its own.

proc ::uscal::corner::shipped {kit name} {
    expr {![dict exists [::uscal::kit::corner $kit $name] nearest]}
}

# ::uscal::corner::resolve --
#
#	The corners a run asks for.  Arguments: kit dictionary and an
#	options dictionary with keys corner, corners (a list), process, vdd,
#	temp (any may be empty).  Results: {kit names}.  --corners and
#	--corner name shipped corners, or off-grid corners by a name of the
#	kit's pattern (tt_063C_1v47: corner::parse); --process with --vdd
#	and --temp adds one off-grid corner; with none of them, the kit's
#	default corner.
#	Errors: a corner name the kit lacks (naming its corners and span),
#	--vdd or --temp without --process and the other, and those of
#	offgrid.

proc ::uscal::corner::resolve {kit opts} {
    set names {}
    foreach key {corner corners} {
	if {[dict exists $opts $key]} {
	    lappend names {*}[dict get $opts $key]
	}
    }
    set p [expr {[dict exists $opts process] ? [dict get $opts process] : ""}]
    set v [expr {[dict exists $opts vdd] ? [dict get $opts vdd] : ""}]
    set t [expr {[dict exists $opts temp] ? [dict get $opts temp] : ""}]
    if {$p ne "" || $v ne "" || $t ne ""} {
	if {$p eq "" || $v eq "" || $t eq ""} {
	    return -code error -errorcode {USCAL CORNER OPTIONS} \
		"an off-grid corner needs --process, --vdd and --temp together\
		 (span of kit [dict get $kit name]: [describe [span $kit]])"
	}
	lassign [offgrid $kit $p $v $t] kit n
	lappend names $n
    }
    if {![llength $names]} {
	lappend names [dict get $kit default_corner]
    }
    set out {}
    foreach n $names {
	if {![dict exists $kit corners $n] && [set pvt [parse $n]] ne {}} {
	    try {
		lassign [offgrid $kit {*}$pvt] kit n
	    } trap USCAL {msg opts} {
		return -code error -errorcode [dict get $opts -errorcode] "corner $n: $msg"
	    }
	}
	if {![dict exists $kit corners $n]} {
	    return -code error -errorcode {USCAL KIT CORNER} \
		"kit [dict get $kit name]: no corner \"$n\" (corners:\
		 [join [dict keys [dict get $kit corners]] {, }]; or --process,\
		 --vdd and --temp within [describe [span $kit]])"
	}
	if {$n ni $out} {
	    lappend out $n
	}
    }
    list $kit $out
}
