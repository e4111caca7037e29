# lint_cell.tcl --
#
#	Cell-level checks of the Liberty lint (see lint.tcl): power pins
#	and voltage names, pin directions and functions, related power and
#	ground pins, sequential groups, and the timing arcs of each pin
#	(their when, sdf_cond and sense in lint_arcs.tcl).

# ::uscal::lint::CheckCell --
#
#	Check one cell.
#
# Arguments:
#	cell	cell group.
#	ctx	its label ("library L cell C").
# Results:
#	None.

proc ::uscal::lint::CheckCell {cell ctx} {
    set pgs [CheckPgPins $cell $ctx]
    set pins [PinNames $cell]
    foreach kid [lindex $cell 3] {
	if {[lindex $kid 0] ne "group"} continue
	set kctx "$ctx [Label $kid]"
	switch -- [lindex $kid 1] {
	    pin - bus - bundle {
		CheckPin $kid $kctx $pgs $pins 1
	    }
	    ff - ff_bank {
		CheckRequired $kid $kctx {clocked_on next_state}
	    }
	    latch - latch_bank {
		CheckRequired $kid $kctx {enable data_in}
	    }
	    statetable {
		CheckRequired $kid $kctx {table}
	    }
	    test_cell {
		set tpins [PinNames $kid]
		foreach p [::uscal::liberty::find_groups $kid pin] {
		    CheckPin $p "$kctx [Label $p]" {} $tpins 0
		}
	    }
	}
    }
    return
}

# ::uscal::lint::CheckRequired --
#
#	Report each listed attribute a group lacks.
#
# Arguments:
#	g	group.
#	ctx	its label.
#	names	attribute names that must be present.
# Results:
#	None.

proc ::uscal::lint::CheckRequired {g ctx names} {
    foreach a $names {
	if {[Attr $g $a] eq ""} {
	    Report $ctx "missing $a"
	}
    }
    return
}

# ::uscal::lint::CheckPgPins --
#
#	Each pg_pin has a known pg_type and a voltage_name found in a
#	voltage_map; the cell has at least one pg_pin.
#
# Arguments:
#	cell	cell group.
#	ctx	its label.
# Results:
#	Dict pg_pin name -> pg_type.

proc ::uscal::lint::CheckPgPins {cell ctx} {
    variable pgTypes
    variable vmap
    set pgs {}
    foreach pg [::uscal::liberty::find_groups $cell pg_pin] {
	set pctx "$ctx [Label $pg]"
	set type [Attr $pg pg_type]
	if {$type eq ""} {
	    Report $pctx "missing pg_type"
	} elseif {$type ni $pgTypes} {
	    Report $pctx "unknown pg_type '$type'"
	}
	set v [Attr $pg voltage_name]
	if {$v eq ""} {
	    Report $pctx "missing voltage_name"
	} elseif {![dict exists $vmap $v]} {
	    Report $pctx "voltage_name $v is in no voltage_map"
	}
	dict set pgs [lindex $pg 2 0] $type
    }
    if {![dict size $pgs]} {
	Report $ctx "no pg_pin"
    }
    return $pgs
}

# ::uscal::lint::PinNames --
#
#	Names of the signal pins of a cell (or test_cell): pin groups,
#	buses and their member pins, bundles and their members.
#
# Arguments:
#	cell	cell group.
# Results:
#	Dict name -> 1.

proc ::uscal::lint::PinNames {cell} {
    set names {}
    foreach kid [lindex $cell 3] {
	if {[lindex $kid 0] ne "group"
	    || [lindex $kid 1] ni {pin bus bundle}} continue
	foreach n [lindex $kid 2] {
	    dict set names $n 1
	}
	foreach m [Attr $kid members] {
	    dict set names $m 1
	}
	foreach p [::uscal::liberty::find_groups $kid pin] {
	    foreach n [lindex $p 2] {
		dict set names $n 1
	    }
	}
    }
    return $names
}

# ::uscal::lint::HasPin --
#
#	True when a name is a pin of the cell, also "B[3]" of a bus B.
#
# Arguments:
#	pins	dict from PinNames.
#	name	pin name.
# Results:
#	1 or 0.

proc ::uscal::lint::HasPin {pins name} {
    if {[dict exists $pins $name]} {
	return 1
    }
    return [expr {[regexp {^(.+)\[[0-9:]+\]$} $name -> base]
		  && [dict exists $pins $base]}]
}

# ::uscal::lint::CheckPin --
#
#	Direction, function of outputs (present and parsing), related power
#	and ground pins, and the pin's timing and internal_power groups.
#
# Arguments:
#	pin	pin, bus or bundle group.
#	ctx	its label.
#	pgs	dict pg_pin name -> pg_type of the cell.
#	pins	dict of the cell's pin names.
#	power	1 to require related_power_pin/related_ground_pin.
# Results:
#	None.

proc ::uscal::lint::CheckPin {pin ctx pgs pins power} {
    variable directions
    set dir [Attr $pin direction]
    if {$dir eq ""} {
	Report $ctx "missing direction"
    } elseif {$dir ni $directions} {
	Report $ctx "unknown direction '$dir'"
    }
    if {$dir in {output inout} && [Attr $pin function] eq ""
	&& [Attr $pin state_function] eq ""} {
	Report $ctx "$dir pin without function"
    }
    CheckFunction $pin $ctx
    if {$power} {
	CheckRelatedPg $pin $ctx $pgs related_power_pin power
	CheckRelatedPg $pin $ctx $pgs related_ground_pin ground
    }
    foreach kid [lindex $pin 3] {
	if {[lindex $kid 0] ne "group"} continue
	switch -- [lindex $kid 1] {
	    timing {
		CheckTiming $kid "$ctx [Label $kid]" $pins
		CheckArc $kid "$ctx [Label $kid]" $pin $pins
	    }
	    internal_power {
		set rel [Attr $kid related_pin]
		foreach r $rel {
		    if {![HasPin $pins $r]} {
			Report "$ctx [Label $kid]" "related_pin $r names no\
			    pin of the cell"
		    }
		}
	    }
	}
    }
    return
}

# ::uscal::lint::CheckRelatedPg --
#
#	A related_power_pin or related_ground_pin is present and names a
#	pg_pin of the matching kind (power or ground).
#
# Arguments:
#	pin	pin group.
#	ctx	its label.
#	pgs	dict pg_pin name -> pg_type.
#	attr	related_power_pin or related_ground_pin.
#	kind	power or ground.
# Results:
#	None.

proc ::uscal::lint::CheckRelatedPg {pin ctx pgs attr kind} {
    set v [Attr $pin $attr]
    if {$v eq ""} {
	Report $ctx "missing $attr"
    } elseif {![dict exists $pgs $v]} {
	Report $ctx "$attr $v names no pg_pin of the cell"
    } elseif {![string match *_$kind [dict get $pgs $v]]} {
	Report $ctx "$attr $v is a [dict get $pgs $v] pg_pin, not a $kind\
	    pin"
    }
    return
}

# ::uscal::lint::CheckTiming --
#
#	A timing group: related_pin present and naming pins of the cell,
#	known timing_type, timing_sense valid and present on delay arcs.
#
# Arguments:
#	t	timing group.
#	ctx	its label.
#	pins	dict of the cell's pin names.
# Results:
#	None.

proc ::uscal::lint::CheckTiming {t ctx pins} {
    variable timingTypes
    variable delayTypes
    variable timingSenses
    set rel [Attr $t related_pin]
    if {$rel eq ""} {
	Report $ctx "timing without related_pin"
    }
    foreach r $rel {
	if {![HasPin $pins $r]} {
	    Report $ctx "related_pin $r names no pin of the cell"
	}
    }
    foreach r [Attr $t related_output_pin] {
	if {![HasPin $pins $r]} {
	    Report $ctx "related_output_pin $r names no pin of the cell"
	}
    }
    set type [Attr $t timing_type]
    if {$type eq ""} {
	set type combinational
    } elseif {$type ni $timingTypes} {
	Report $ctx "unknown timing_type '$type'"
    }
    set sense [Attr $t timing_sense]
    if {$sense ne "" && $sense ni $timingSenses} {
	Report $ctx "timing_sense '$sense' is not one of [join $timingSenses\
	    {, }]"
    } elseif {$sense eq "" && $type in $delayTypes} {
	Report $ctx "$type arc without timing_sense"
    }
    return
}
