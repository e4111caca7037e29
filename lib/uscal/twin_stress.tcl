# twin_stress.tcl --
#
#	Netlists against their twin's CDL (twin.tcl reads the views): each
#	transistor of a project netlist, plain or extracted by Magic, is
#	matched to the CDL device it stands for; from that match it takes
#	the stress parameters sa, sb, sd (with_stress), is checked for them
#	(check_stress), and the whole netlist is compared with the CDL device
#	by device and connection by connection (compare).
#
#	A netlist transistor matches a CDL device of the same model (see
#	twin.tcl), the same w and l and, when the transistor's gate is a port
#	of the subcircuit, the same gate net (else a CDL device whose gate is
#	internal too); the fingers of a CDL device with m=k match k lines.

# ::uscal::twin::with_stress --
#
#	Gives every transistor of a netlist text the stress parameters of
#	the CDL device it matches (see Match).  A device that already
#	carries one of them is checked against the CDL, not changed.
#
# Arguments:
#	kit, twin	the kit and the twin cell
#	text		netlist text: a .subckt of X or M device lines (for
#			example as Magic extracts it, with ad as pd ps)
#	what		a file name or description, for errors
#
# Results:
#	The text with " sa=.. sb=.. sd=.." (as the CDL writes them) added
#	at the end of each transistor line that lacks them.
#
# Errors:
#	A device with no match or whose candidates disagree, or a value
#	that differs from its match: naming the twin, what, the line and
#	the device line.

proc ::uscal::twin::with_stress {kit twin text {what netlist}} {
    set lines [split $text \n]
    foreach r [Review $kit $twin $text $what] {
	lassign $r dev add probs
	if {[llength $probs]} {
	    return -code error -errorcode {USCAL TWIN STRESS} [lindex $probs 0]
	}
	if {[llength $add]} {
	    set i [expr {[dict get $dev line] - 1}]
	    lset lines $i "[string trimright [lindex $lines $i]] [join $add]"
	}
    }
    join $lines \n
}

# ::uscal::twin::check_stress --
#
#	The problems of a netlist text's stress parameters: a transistor
#	without a match in the twin's CDL, without sa, sb or sd, or with a
#	value that differs from its CDL match.  Results: a list of messages
#	(each naming twin, what, line and device), empty when all is well.

proc ::uscal::twin::check_stress {kit twin text {what netlist}} {
    set out {}
    foreach r [Review $kit $twin $text $what] {
	lassign $r dev add probs
	lappend out {*}$probs
	foreach a $add {
	    lassign [split $a =] p want
	    lappend out "[Where $twin $what $dev]: no $p\
		(CDL device [dict get $dev cdl] has $p=$want)"
	}
    }
    return $out
}

# Review --
#
#	Each transistor's stress parameters against its CDL match: a list
#	{dev add probs} per transistor, add the name=value pairs it lacks,
#	probs the messages for no match or a differing value.  dev gets the
#	key cdl, the matched CDL device's name.

proc ::uscal::twin::Review {kit twin text what} {
    variable stress
    set out {}
    foreach r [Match $kit $twin $text $what] {
	lassign $r dev ok cdev msg
	if {!$ok} {
	    lappend out [list $dev {} [list $msg]]
	    continue
	}
	dict set dev cdl [dict get $cdev name]
	set add {}
	set probs {}
	foreach p $stress {
	    set want [dict get $cdev params $p]
	    if {![dict exists $dev params $p]} {
		lappend add $p=$want
	    } elseif {![Same [dict get $dev params $p] $want]} {
		lappend probs "[Where $twin $what $dev]:\
		    $p=[dict get $dev params $p], CDL device\
		    [dict get $cdev name] has $p=$want"
	    }
	}
	lappend out [list $dev $add $probs]
    }
    return $out
}

# ::uscal::twin::compare --
#
#	Compares a netlist text with its twin's CDL.  Results: a list of
#	problems, empty when the .subckt has the CDL's port order, every
#	transistor matches a CDL device (model, w, l, gate), every CDL device
#	is matched by exactly m lines (its fingers), and some renaming of
#	the internal nodes maps each line onto its CDL device's terminals
#	(gate and bulk equal, drain and source in either order), so that
#	series stacks are in the same order and share the same nodes.

proc ::uscal::twin::compare {kit twin text {what netlist}} {
    set net [netlist $text $what]
    set cports [cdl_ports $kit $twin]
    set cdevs [cdl_devices $kit $twin]
    set out {}
    if {[dict get $net ports] ne $cports} {
	lappend out "$twin: $what: ports \"[dict get $net ports]\",\
	    the CDL's are \"$cports\""
    }
    set used {}
    foreach r [Match $kit $twin $text $what] {
	lassign $r dev ok cdev msg
	if {!$ok} {
	    lappend out $msg
	} else {
	    dict incr used [dict get $cdev name] [dict get $dev m]
	}
    }
    foreach c $cdevs {
	set k [expr {[dict exists $used [dict get $c name]] ?
		     [dict get $used [dict get $c name]] : 0}]
	if {$k != [dict get $c m]} {
	    lappend out "$twin: $what: CDL device [dict get $c name]\
		([dict get $c model] w=[dict get $c w] l=[dict get $c l]\
		m=[dict get $c m]) is matched by $k lines"
	}
    }
    if {![llength $out]} {
	set left [lmap c $cdevs {dict get $c m}]
	set devs [dict get $net devices]
	if {![Place $devs 0 $cdevs $left $cports {} {}]} {
	    lappend out "$twin: $what: connections differ from the CDL's (no\
		renaming of internal nodes maps the devices onto the CDL\
		devices: stacking order or shared nodes differ)"
	}
    }
    return $out
}

# Match --
#
#	Matches the transistors of a netlist text to the twin's CDL devices.
#	Each finger of a CDL device is a slot; each line (m=k: k units)
#	takes slots of its candidates, by augmenting paths (a maximum
#	bipartite matching), so a matching is found whenever one exists.
#	Results: one element per transistor, in text order, {dev ok cdev
#	msg}: ok 1 with the CDL device matched, or ok 0 with a message
#	naming the twin, the line and the device line (no candidate, the
#	candidates disagree on a stress parameter, or every finger of its
#	candidates is matched by other lines).

proc ::uscal::twin::Match {kit twin text what} {
    variable stress
    variable owner {}
    variable cands {}
    set cdevs [cdl_devices $kit $twin]
    set cports [cdl_ports $kit $twin]
    set net [netlist $text $what]
    set ports [dict get $net ports]
    # Finger slots: slotsOf (CDL index -> slots), slotDev (slot -> index).
    set slotsOf {}
    set slotDev {}
    foreach c $cdevs {
	set l {}
	for {set j 0} {$j < [dict get $c m]} {incr j} {
	    lappend l [llength $slotDev]
	    lappend slotDev [llength $slotsOf]
	}
	lappend slotsOf $l
    }
    set owner [lrepeat [llength $slotDev] -1]
    set res {}
    set u 0
    foreach d [dict get $net devices] {
	set where "[Where $twin $what $d] ([dict get $d text])"
	set cand {}
	set slots {}
	foreach c $cdevs l $slotsOf {
	    if {[Fits $d $c $ports $cports]} {
		lappend cand $c
		lappend slots {*}$l
	    }
	}
	set names [join [lmap c $cand {format %s(m=%d) [dict get $c name] [dict get $c m]}] {, }]
	set msg {}
	if {![llength $cand]} {
	    set msg "$where: no device of twin $twin's CDL has its model,\
		w, l and gate"
	}
	foreach p $stress {
	    set vals [lsort -unique [lmap c $cand {
		expr {[dict exists $c params $p] ? [dict get $c params $p] : "(none)"}
	    }]]
	    if {$msg eq {} && ([llength $vals] > 1 || $vals eq "(none)")} {
		set msg "$where: candidates $names of twin $twin's CDL give\
		    $p = [join $vals { or }]"
	    }
	}
	set units {}
	for {set j 0} {$msg eq {} && $j < [dict get $d m]} {incr j} {
	    dict set cands $u $slots
	    variable seen {}
	    if {![Augment $u]} {
		set msg "$where: every finger of its candidates $names in\
		    twin $twin's CDL is matched by other lines (a finger too many)"
	    }
	    lappend units $u
	    incr u
	}
	lappend res [list $d [expr {$msg eq {}}] $units $msg]
    }
    # The CDL device of each matched line: that of its first unit's slot
    # (known only when every line has been matched).
    lmap r $res {
	lassign $r d ok units msg
	if {$ok} {
	    set s [lsearch -exact $owner [lindex $units 0]]
	    set c [lindex $cdevs [lindex $slotDev $s]]
	} else {
	    set c {}
	}
	list $d $ok $c $msg
    }
}

# Augment --
#
#	Kuhn's augmenting path from unit u over the slots (owner: slot ->
#	unit or -1; cands: unit -> slots; seen: slots visited this round).

proc ::uscal::twin::Augment {u} {
    variable owner
    variable cands
    variable seen
    foreach s [dict get $cands $u] {
	if {[dict exists $seen $s]} continue
	dict set seen $s 1
	set o [lindex $owner $s]
	if {$o < 0 || [Augment $o]} {
	    lset owner $s $u
	    return 1
	}
    }
    return 0
}

# Fits --
#
#	Whether a netlist transistor can stand for a CDL device: model, w,
#	l, and the gate (the same port, or internal on both sides).

proc ::uscal::twin::Fits {d c ports cports} {
    set m [dict get $c model]
    if {[dict get $d model] ne $m && ![string match *__$m [dict get $d model]]} {
	return 0
    }
    if {![Same [dict get $d w] [dict get $c w]] || ![Same [dict get $d l] [dict get $c l]]} {
	return 0
    }
    set g [dict get $d g]
    if {$g in $ports} {
	return [expr {[dict get $c g] eq $g}]
    }
    expr {[dict get $c g] ni $cports}
}

# Where --  "twin: what:line: device" for messages.

proc ::uscal::twin::Where {twin what dev} {
    return "$twin: $what:[dict get $dev line]: [dict get $dev name]"
}

# Place --
#
#	Backtracking search for compare: places the netlist devices from
#	index i on onto CDL devices with fingers left (left, a list by CDL
#	index), extending the renaming map (netlist internal node -> CDL
#	internal node) and its inverse rev.  Results: 1 when all are placed.

proc ::uscal::twin::Place {devs i cdevs left cports map rev} {
    if {$i >= [llength $devs]} {
	return 1
    }
    set d [lindex $devs $i]
    set k -1
    foreach c $cdevs {
	incr k
	if {[lindex $left $k] < [dict get $d m] || ![Fits $d $c $cports $cports]} {
	    continue
	}
	foreach {x y} {d s s d} {
	    set m $map
	    set r $rev
	    set ok 1
	    foreach {a b} [list g g b b d $x s $y] {
		if {![Unify m r [dict get $d $a] [dict get $c $b] $cports]} {
		    set ok 0
		    break
		}
	    }
	    if {$ok && [Place $devs [expr {$i + 1}] $cdevs \
			    [lreplace $left $k $k [expr {[lindex $left $k] - [dict get $d m]}]] \
			    $cports $m $r]} {
		return 1
	    }
	}
    }
    return 0
}

# Unify --
#
#	Maps netlist node a onto CDL node b if that agrees with the map so
#	far: ports map to themselves only, and the map stays one to one.

proc ::uscal::twin::Unify {mapVar revVar a b cports} {
    upvar 1 $mapVar map $revVar rev
    if {$a in $cports || $b in $cports} {
	return [expr {$a eq $b}]
    }
    if {[dict exists $map $a]} {
	return [expr {[dict get $map $a] eq $b}]
    }
    if {[dict exists $rev $b]} {
	return 0
    }
    dict set map $a $b
    dict set rev $b $a
    return 1
}
