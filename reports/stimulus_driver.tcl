# stimulus_driver.tcl --
#
#	The driver-stage stimulus of reports/stimulus.tcl (which sources this
#	file; it is no part of the package): decks from
#	templates/driver_stage.sp, driver_cal.sp and driver_point.sp, the
#	calibration of the driver's capacitor by bisection, and the devices
#	the driver copies from the cell's own netlist.

# ::stimulus::device_params --
#
#	The sky130_fd_pr devices of a netlist text.  Results: a list of
#	{line-number model params-dict}.  Errors name the file and line.

proc ::stimulus::device_params {text file} {
    set out {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {![regexp -nocase {^\s*X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s*(.*)$} \
		$line -> model rest]} {
	    continue
	}
	set p {}
	foreach kv [regexp -all -inline {\S+} $rest] {
	    if {![regexp {^(\w+)=(\S+)$} $kv -> k v]} {
		return -code error "$file:$n: \"$kv\" is not name=value"
	    }
	    dict set p [string tolower $k] $v
	}
	lappend out [list $n $model $p]
    }
    return $out
}

# ::stimulus::driver_values --
#
#	Template values of the driver: DRV_K fingers of the plain netlist's
#	nfet and pfet (exactly one each, else an error naming the file).

proc ::stimulus::driver_values {plain} {
    variable drv_k
    set v [dict create DRV_K $drv_k]
    foreach d [device_params [dict get $plain netlist] [dict get $plain file]] {
	lassign $d n model p
	set kind [expr {[string match *__nfet* $model] ? "N" : "P"}]
	if {[dict exists $v DRV_${kind}MODEL]} {
	    return -code error "[dict get $plain file]:$n: a second ${kind}-device;\
		the driver copies a cell of one nfet and one pfet"
	}
	dict set v DRV_${kind}MODEL $model
	dict set v DRV_W$kind [format %.6g [expr {$drv_k * [dict get $p w]}]]
	dict set v DRV_L$kind [dict get $p l]
	dict set v DRV_${kind}STRESS [join [lmap k {sa sb sd} {
	    if {![dict exists $p $k]} continue
	    string cat $k = [dict get $p $k]
	}]]
    }
    if {![dict exists $v DRV_NMODEL] || ![dict exists $v DRV_PMODEL]} {
	return -code error "[dict get $plain file]: no nfet and pfet to size the driver"
    }
    return $v
}

# ::stimulus::copy_ports --
#
#	Node list of copy e (r or f) of the cell: supplies as the project's
#	decks tie them, signal pins on n_<pin>_<e>.

proc ::stimulus::copy_ports {cell arc e} {
    join [lmap p [dict get $cell ports] {
	if {[dict exists $cell pg_pins $p]} {
	    ::uscal::cells::supply_node [dict get $cell pg_pins $p]
	} else {
	    string cat n_ $p _ $e
	}
    }]
}

# ::stimulus::driver_deck --
#
#	A driver-stage deck (templates/driver_stage.sp) around a body of
#	.control text.  Results: the deck text.

proc ::stimulus::driver_deck {kit cond cell plain arc purpose body tin} {
    set v [::uscal::deck::common $kit $cond $cell]
    dict set v PURPOSE $purpose
    dict set v RELATED [dict get $arc related]
    dict set v OUT [dict get $arc pin]
    dict set v SENSE [dict get $arc timing_sense]
    dict set v TIN [format %.6e $tin]
    dict set v T0 $::uscal::deck::t0
    dict set v PORTS_R [copy_ports $cell $arc r]
    dict set v PORTS_F [copy_ports $cell $arc f]
    dict set v BODY $body
    set v [dict merge $v [driver_values $plain]]
    ::uscal::util::fill [::uscal::util::template driver_stage.sp] $v driver_stage.sp
}

# ::stimulus::thresholds --
#
#	Threshold voltages and output edges of the two copies.

proc ::stimulus::thresholds {cond arc} {
    set vdd [dict get $cond vdd]
    set v [dict create \
	VLO_R [expr {[dict get $cond lo_rise] * $vdd}] VHI_R [expr {[dict get $cond hi_rise] * $vdd}] \
	VLO_F [expr {[dict get $cond lo_fall] * $vdd}] VHI_F [expr {[dict get $cond hi_fall] * $vdd}] \
	VIN_R [expr {[dict get $cond in_rise] * $vdd}] VIN_F [expr {[dict get $cond in_fall] * $vdd}]]
    set neg [expr {[dict get $arc timing_sense] eq "negative_unate"}]
    foreach e {R F} out [expr {$neg ? {fall rise} : {rise fall}}] {
	dict set v OUT_$e $out
	set k [expr {$out eq "rise" ? {rise lo_rise hi_rise} : {fall hi_fall lo_fall}}]
	dict set v VOUT_$e [expr {[dict get $cond out_[lindex $k 0]] * $vdd}]
	dict set v VSLEW1_$e [expr {[dict get $cond [lindex $k 1]] * $vdd}]
	dict set v VSLEW2_$e [expr {[dict get $cond [lindex $k 2]] * $vdd}]
    }
    return $v
}

# ::stimulus::cal_deck --
#
#	The calibration deck of one netlist: one block per index slew, the
#	cell's output loaded with cal_load.

proc ::stimulus::cal_deck {kit cond cell plain arc slews tin} {
    variable cmin
    variable cmax_per_finger
    variable drv_k
    variable steps
    variable cal_load
    set tpl [::uscal::util::template driver_cal.sp]
    set th [thresholds $cond $arc]
    set blocks {}
    set cl [expr {$cal_load * [dict get $cond cap_scale]}]
    set i 0
    foreach slew $slews {
	set ramp [expr {max([::uscal::deck::ramp $cond $slew rise], [::uscal::deck::ramp $cond $slew fall])}]
	set p [dict merge $th [dict create I $i SLEW $slew \
	    TARGET [format %.6e [expr {$slew * [dict get $cond time_scale] * [dict get $cond derate]}]] \
	    CMIN $cmin CMAX [expr {$drv_k * $cmax_per_finger}] STEPS $steps \
	    CL [format %.6e $cl] \
	    TSTEP [format %.3e [::stimulus::step $kit $ramp]] \
	    TSTOP [format %.6e [expr {$::uscal::deck::t0 + $tin + 6 * $ramp}]] \
	    RELATED [dict get $arc related]]]
	lappend blocks [::uscal::util::fill $tpl $p driver_cal.sp]
	incr i
    }
    driver_deck $kit $cond $cell $plain $arc "driver calibration" [join $blocks \n] $tin
}

# ::stimulus::step --
#
#	The driver decks' transient step: a fiftieth of the ramp, from the
#	kit's time_step to 2 ps (the step of the study's measurement), so
#	that it resolves the driver's own edge.

proc ::stimulus::step {kit ramp} {
    expr {min(max($ramp / 50.0, [dict get $kit time_step]), 2e-12)}
}

# ::stimulus::grid_deck --
#
#	The driver-stage grid deck of one netlist with the calibrated
#	capacitors (cal: i -> {cdrv_r cdrv_f}).  Results: {deck points}, points
#	as ::uscal::measure::arc_tables reads them.

proc ::stimulus::grid_deck {kit cond cell plain arc slews loads cal tin} {
    set tpl [::uscal::util::template driver_point.sp]
    set th [thresholds $cond $arc]
    set blocks {}
    set points {}
    set maxload [expr {[lindex $loads end] * [dict get $cond cap_scale]}]
    set i 0
    set j 0
    foreach slew $slews {
	set ramp [expr {max([::uscal::deck::ramp $cond $slew rise], [::uscal::deck::ramp $cond $slew fall])}]
	foreach load $loads {
	    set cl [expr {$load * [dict get $cond cap_scale]}]
	    # A's tail is longer than a ramp's: allow it two ramps.  The
	    # step resolves A's edge (::stimulus::step), as in the
	    # calibration.
	    set tedge [::uscal::deck::edge_time $kit [expr {2 * $ramp}] $cl $maxload]
	    set tend [expr {$::uscal::deck::t0 + $tin + $tedge}]
	    set step [::stimulus::step $kit $ramp]
	    set p [dict merge $th [dict create I $i SLEW $slew LOAD $load \
		CD_R [dict get $cal $j cdrv_r] CD_F [dict get $cal $j cdrv_f] \
		CL [format %.6e $cl] TSTEP [format %.3e $step] \
		TEND [format %.6e $tend] \
		TSTOP [format %.6e [expr {$tend + 2 * $step}]] \
		RELATED [dict get $arc related] OUT [dict get $arc pin]]]
	    lappend blocks [::uscal::util::fill $tpl $p driver_point.sp]
	    lappend points [list $i 0 $slew $load $tedge]
	    incr i
	}
	incr j
    }
    list [driver_deck $kit $cond $cell $plain $arc "driver-stage grid" [join $blocks \n] $tin] $points
}

# ::stimulus::calibration --
#
#	The calibrated capacitors of a calibration run.  Results: i ->
#	{cdrv_r C cdrv_f C slew_r S slew_f S} (F, library time units, the
#	slews divided by the derate).  Errors: a slew that missed its
#	target by more than 1 % (the bisection's bracket is too narrow).

proc ::stimulus::calibration {cond text slews what} {
    set res [::uscal::measure::parse $text]
    set out {}
    set i 0
    foreach slew $slews {
	set where "$what calibration $i (input_net_transition $slew)"
	foreach k {cdrv_r cdrv_f} {
	    dict set out $i $k [::uscal::measure::value $res $i $k $where]
	}
	foreach e {r f} {
	    set s [expr {[::uscal::measure::value $res $i slew_$e $where]
			 / [dict get $cond time_scale] / [dict get $cond derate]}]
	    if {abs($s / $slew - 1) > 0.01} {
		return -code error "$where: A's [expr {$e eq "r" ? "rise" : "fall"}]\
		    reached $s, not $slew: widen the driver or its bracket"
	    }
	    dict set out $i slew_$e $s
	}
	incr i
    }
    return $out
}

# ::stimulus::cal_miss --
#
#	The largest relative miss of a calibration (see calibration) from
#	its index slews, either edge.

proc ::stimulus::cal_miss {cal slews} {
    ::uscal::util::max [lmap {i c} $cal {
	set s [lindex $slews $i]
	expr {max(abs([dict get $c slew_r] / $s - 1), abs([dict get $c slew_f] / $s - 1))}
    }]
}

# ::stimulus::slew_check --
#
#	A's transition over a driver-stage grid (ngspice output text):
#	checks that A settled at the end of each point and returns the
#	largest relative difference of its transition from the index slew.

proc ::stimulus::slew_check {kit cond points text what} {
    set m [::uscal::measure::parse $text]
    set dev 0.0
    foreach p $points {
	lassign $p i - slew
	foreach e {r f} out {rise fall} {
	    set where "$what point $i (input_net_transition $slew), input $out"
	    ::uscal::measure::settled $kit $cond $out \
		[::uscal::measure::value $m $i levelin_$e $where] $where
	    set s [expr {[::uscal::measure::value $m $i slewin_$e $where]
			 / [dict get $cond time_scale] / [dict get $cond derate]}]
	    set dev [expr {max($dev, abs($s / $slew - 1))}]
	}
    }
    return $dev
}
