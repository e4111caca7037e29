# stimulus_report.tcl --
#
#	The comparison and the Markdown of reports/stimulus.tcl (which
#	sources this file; it is no part of the package): errors against the
#	twin's shipped tables, where the two stimuli differ, what the shipped
#	header says of the stimulus, and the report with its verdict.

# ::stimulus::errors --
#
#	Absolute relative errors |ours - twin| / |twin| of one table.
#	Results: dict median worst (fractions).

proc ::stimulus::errors {ours twin} {
    set abs [concat {*}[lmap ro $ours rt $twin {
	lmap o $ro t $rt {expr {abs(($o - $t) / $t)}}
    }]]
    dict create median [::uscal::util::median $abs] worst [::uscal::util::max $abs]
}

# ::stimulus::differ --
#
#	Compares the stimuli where they differ by more than a fraction of
#	the twin's value.  The table's bias is the median signed error of
#	the ramp where they do not (the netlist's own offset, which no
#	stimulus explains).  Results: {count ramp-closer driver-closer bias
#	ramp-closer-once-the-bias-is-removed driver-closer-so}.

proc ::stimulus::differ {ramp driver twin frac} {
    set pts {}
    set same {}
    foreach rr $ramp rd $driver rt $twin {
	foreach a $rr b $rd t $rt {
	    set ea [expr {($a - $t) / abs($t)}]
	    set eb [expr {($b - $t) / abs($t)}]
	    if {abs($ea - $eb) > $frac} {
		lappend pts [list $ea $eb]
	    } else {
		lappend same $ea
	    }
	}
    }
    set bias [expr {[llength $same] ? [::uscal::util::median $same] : 0.0}]
    lassign {0 0 0 0} r d rb db
    foreach p $pts {
	lassign $p ea eb
	incr [expr {abs($ea) <= abs($eb) ? "r" : "d"}]
	incr [expr {abs($ea - $bias) <= abs($eb - $bias) ? "rb" : "db"}]
    }
    list [llength $pts] $r $d $bias $rb $db
}

# ::stimulus::twin_tables --
#
#	The twin's four tables of the arc: table -> rows.

proc ::stimulus::twin_tables {kit cname cell arc} {
    variable tables
    set tc [::uscal::kit::twin_cell $kit $cname [dict get $cell twin]]
    set t [::uscal::liberty::timing_match $tc [dict get $arc pin] [dict get $arc related] \
	[dict get $arc timing_sense] {}]
    set out {}
    foreach tab $tables {
	set g [lindex [::uscal::liberty::find_groups $t $tab] 0]
	dict set out $tab [::uscal::liberty::table_values $g]
    }
    return $out
}

# ::stimulus::header_facts --
#
#	What the shipped header (and the twin's input pin) says of the
#	stimulus, as Markdown lines: quoted values and what they imply, no
#	table copied.

proc ::stimulus::header_facts {kit cname cell arc cond} {
    set lib [::uscal::kit::header $kit $cname]
    set path [dict get [::uscal::kit::corner $kit $cname] liberty]
    set lines {}
    lappend lines "- `driver_model : \"[::uscal::liberty::attr_value $lib driver_model {(absent)}]\"`"
    set w [lindex [::uscal::liberty::find_groups $lib normalized_driver_waveform] 0]
    if {$w eq {}} {
	lappend lines "- no `normalized_driver_waveform` group"
    } else {
	set s [::uscal::liberty::table_index $w 1]
	set v [::uscal::liberty::table_index $w 2]
	set rows [::uscal::liberty::table_values $w]
	set lin 0.0
	set ratios {}
	foreach slew $s row $rows {
	    lappend ratios [expr {[lindex $row end] / $slew}]
	    foreach vn $v t $row {
		set lin [expr {max($lin, abs($t - $vn * [lindex $row end]) / [lindex $row end])}]
	    }
	}
	lappend lines "- `normalized_driver_waveform`, `driver_waveform_name :\
	    \"[::uscal::liberty::attr_value $w driver_waveform_name {}]\"`: normalized\
	    voltages [join $v {, }]; at input_net_transition [lindex $s 0] ns the times\
	    are [join [lindex $rows 0] {, }] ns.  Over its [llength $s] rows\
	    (index_1 [lindex $s 0] to [lindex $s end] ns) the time to full swing is\
	    [format %.4f [::tcl::mathfunc::min {*}$ratios]] to\
	    [format %.4f [::tcl::mathfunc::max {*}$ratios]] times the transition\
	    (1 / (upper - lower slew threshold) =\
	    [format %.4f [expr {1.0 / ([dict get $cond hi_rise] - [dict get $cond lo_rise])}]])\
	    and every point lies within [format %.1e $lin] of the straight line: a linear\
	    ramp, 0-100 % over slew / (upper - lower)."
    }
    set tc [::uscal::kit::twin_cell $kit $cname [dict get $cell twin]]
    foreach a {driver_waveform_rise driver_waveform_fall} {
	lappend lines "- cell [dict get $cell twin]: `$a : \"[::uscal::liberty::attr_value $tc $a {(absent)}]\"`"
    }
    lappend lines "- (all from `[string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $path]`)"
    join $lines \n
}

# ::stimulus::report --
#
#	The Markdown report from main's info and results.

proc ::stimulus::report {info res} {
    variable tables
    variable drv_k
    variable steps
    variable cmin
    variable cal_load
    variable cmax_per_finger
    dict with info {}
    set pct {x {format %.1f [expr {100.0 * $x}]}}
    set L {}
    lappend L "# Input stimulus: linear ramp against a driver stage" ""
    lappend L "usc_inv_1, arc [dict get $arc related] -> [dict get $arc pin], kit\
	[dict get $kit name] corner $cname, the twin's 7x7 grid.  Written by\
	`tclsh reports/stimulus.tcl`: [format %.0f $seconds] s wall time, $runs ngspice\
	processes started (runs found in the cache are not run again), at most 2 at once." ""
    lappend L "## What the shipped header says of the stimulus" "" $header ""
    lappend L "## Set-up" ""
    lappend L "- Models: the kit's `models` entry, section `[dict get [::uscal::kit::corner $kit $cname] section]`,\
	with its `spiceinit` as `.spiceinit`; vdd [format %g [dict get $cond vdd]] V,\
	[format %g [dict get $cond temp]] C, thresholds and slew derate\
	([format %g [dict get $cond derate]]) from the header (`::uscal::kit::conditions`)."
    lappend L "- Netlists: plain `cells/sky130A/usc_inv_1.sp`; extracted: the twin's layout through\
	`::uscal::extract::cell` (parasitic resistance and capacitance, each device's sa/sb/sd\
	from the layout)."
    lappend L "- Ramp: `::uscal::deck::cell`, as `bin/uscal char` runs it (0-100 % over\
	slew * derate / (upper - lower threshold))."
    lappend L "- Driver: an inverter of $drv_k fingers of usc_inv_1's own devices\
	(`templates/driver_stage.sp`), its input a [format %.1f [expr {$tin * 1e12}]] ps\
	0-100 % ramp (the smallest index slew's).  Its output capacitor is bisected,\
	$steps steps on ln C over \[$cmin, [expr {$drv_k * $cmax_per_finger}]\] F, per index\
	slew and edge, with the cell's output at\
	$cal_load pF (`templates/driver_cal.sp`); it met each index within\
	[format %.2f [expr {100.0 * $calmiss}]] %.  Over the grid\
	(`templates/driver_point.sp`) A's transition then differs from the index by at most\
	[apply $pct [dict get $res plain slew_dev]] % (plain) and\
	[apply $pct [dict get $res extracted slew_dev]] % (extracted): the cell's input\
	charge changes with its load." ""
    lappend L "## Calibrated driver capacitances (fF)" ""
    lappend L "| input_net_transition (ns) | plain, A rising | plain, A falling | extracted, A rising | extracted, A falling |"
    lappend L "|---|---|---|---|---|"
    set i 0
    foreach s $slews {
	set row "| $s"
	foreach v {plain extracted} {
	    foreach e {r f} {
		append row " | [format %.3f [expr {[dict get $plan $v cal $i cdrv_$e] * 1e15}]]"
	    }
	}
	lappend L "$row |"
	incr i
    }
    lappend L "" "## Errors against the twin's tables (median / worst absolute, %)" ""
    lappend L "| netlist | stimulus | [join $tables { | }] |" "|---|---|---|---|---|---|"
    set mean {}
    dict for {v r} $res {
	foreach stim {ramp driver} {
	    set row "| $v | $stim"
	    set ms {}
	    foreach tab $tables {
		set e [dict get $r $stim err $tab]
		append row " | [apply $pct [dict get $e median]] / [apply $pct [dict get $e worst]]"
		lappend ms [dict get $e median]
	    }
	    lappend L "$row |"
	    dict set mean $v $stim [expr {[::tcl::mathop::+ {*}$ms] / [llength $ms]}]
	}
    }
    lappend L "" "## Where the two stimuli differ by more than 3 % of the twin's value" ""
    lappend L "Bias: the median signed error of the ramp at the points where the\
	stimuli differ by less (the netlist's own offset there, which no stimulus\
	explains).  Closer: smaller absolute error against the twin; once the bias is\
	removed: smaller absolute difference from the bias." ""
    lappend L "| netlist | table | points | ramp closer | driver closer | bias (%) |\
	ramp closer, bias removed | driver closer, bias removed |" "|---|---|---|---|---|---|---|---|"
    dict for {v r} $res {
	foreach tab $tables {
	    set c [differ [dict get $r ramp tables $tab] [dict get $r driver tables $tab] \
		[dict get $twin $tab] 0.03]
	    dict set info differ $v $tab $c
	    lset c 3 [format %+.1f [expr {100.0 * [lindex $c 3]}]]
	    lappend L "| $v | $tab | [join $c { | }] |"
	}
    }
    lappend L "" "## cell_fall at input_net_transition [lindex $slews end] ns (ns)" ""
    lappend L "| netlist | load (pF) | ours, ramp | ours, driver | twin |" "|---|---|---|---|---|"
    foreach v {plain extracted} {
	foreach j {0 1} {
	    set at [list end $j]
	    lappend L "| $v | [lindex $loads $j] |\
		[format %.4f [lindex [dict get $res $v ramp tables cell_fall] {*}$at]] |\
		[format %.4f [lindex [dict get $res $v driver tables cell_fall] {*}$at]] |\
		[format %.4f [lindex [dict get $twin cell_fall] {*}$at]] |"
	}
    }
    lappend L "" "## Verdict" "" [verdict $info $mean $res]
    return "[join $L \n]\n"
}

# ::stimulus::verdict --
#
#	One paragraph: which stimulus agrees better with the twin's tables,
#	by the mean over the four tables of the median error, and where the
#	two differ by which is closer to the twin.

proc ::stimulus::verdict {info mean res} {
    dict with info {}
    set f {x {format %.1f [expr {100.0 * $x}]}}
    set name {ramp "the linear ramp" driver "the driver stage"}
    foreach stim {ramp driver} {
	dict set tot $stim [expr {([dict get $mean plain $stim] + [dict get $mean extracted $stim]) / 2}]
    }
    set by_median [expr {[dict get $tot ramp] <= [dict get $tot driver] ? "ramp" : "driver"}]
    set t "Averaged over the four tables, the median error against the twin is\
	[apply $f [dict get $mean plain ramp]] % (ramp) and\
	[apply $f [dict get $mean plain driver]] % (driver) on the plain netlist,\
	[apply $f [dict get $mean extracted ramp]] % and\
	[apply $f [dict get $mean extracted driver]] % on the extracted one:\
	[dict get $name $by_median] is ahead by\
	[apply $f [expr {abs([dict get $tot ramp] - [dict get $tot driver])}]] percentage\
	points on average."
    lassign {0 0 0 0 0} n r d rb db
    foreach v {plain extracted} {
	dict for {tab c} [dict get $differ $v] {
	    lassign $c a b e - g h
	    incr n $a; incr r $b; incr d $e; incr rb $g; incr db $h
	}
    }
    set by_shape [expr {$rb >= $db ? "ramp" : "driver"}]
    append t " Where the two differ by more than 3 % of the twin's value ($n of\
	[expr {8 * [llength $slews] * [llength $loads]}] table points), the ramp is the\
	closer at $r and the driver stage at $d; once each table's bias (its error where\
	the stimuli agree) is removed, the ramp is the closer at $rb and the driver\
	stage at $db."
    if {$by_median eq $by_shape} {
	append t " Verdict: [dict get $name $by_median] agrees better with the twin's tables,\
	    by [apply $f [expr {abs([dict get $tot ramp] - [dict get $tot driver])}]] points\
	    of median error and at [expr {max($rb, $db)}] of $n differing points in shape."
    } else {
	append t " Verdict: by median error [dict get $name $by_median] is ahead, by shape\
	    [dict get $name $by_shape]; neither is clearly better."
    }
    set cr [lindex [dict get $res extracted ramp tables cell_fall] end 0]
    set cd [lindex [dict get $res extracted driver tables cell_fall] end 0]
    set ct [lindex [dict get $twin cell_fall] end 0]
    append t " At [lindex $slews end] ns and [lindex $loads 0] pF the extracted\
	cell_fall is [format %.4f $cr] ns (ramp) and [format %.4f $cd] ns (driver)\
	against the twin's [format %.4f $ct] ns[expr {abs($cd - $cr) < min(abs($cr - $ct), abs($cd - $ct))
	? ": the stimulus moves it by less than either misses the twin" : ""}]."
    set lib [::uscal::kit::header $kit $cname]
    append t " The shipped header names `driver_model\
	\"[::uscal::liberty::attr_value $lib driver_model {}]\"` and a linear\
	`normalized_driver_waveform`: they declare that the kit's tables were made with a linear ramp at the\
	cell's input, the stimulus the project uses."
    return $t
}
