# twin_extracted.tcl --
#
#	The stress parameters of an extracted netlist from its layout: each
#	transistor line Magic wrote (ext2spice) is paired with the device of
#	Magic's .ext file it came from, and takes the sa, sb, sd that
#	twin_geometry.tcl measures at that device's place in the twin's view
#	(with_geometry); a netlist is checked against them (check_geometry).
#	Each line must also match a device of the twin's CDL (model, w, l,
#	gate; twin_stress.tcl's Match), but takes none of its values except
#	sd where the gate has no neighbouring gate.
#
#	Pairing: a line and a .ext device of the same model, gate, bulk, w
#	and l (on the layout grid), whose two terminals carry the line's
#	source and drain nodes with its junction areas and perimeters (as ps,
#	ad pd) on the layout grid, in the order ext2spice writes them (else
#	the other way round).  Lines the pairing cannot
#	tell apart are identical but for sa, sb, sd, so either pairing gives
#	the same circuit.  When resistance was extracted, the nodes are those
#	the line names (Y.t5), which layout_devices reads from the .res.ext
#	beside the .ext; the CDL match sees the nets the resistor networks
#	join (Nets, used by twin.tcl's Subckts).

# ::uscal::twin::with_geometry --
#
#	Gives every transistor of an extracted netlist text the sa, sb, sd
#	of its layout.
#
# Arguments:
#	kit, twin	the kit and the twin cell whose view was extracted
#	text		the netlist text (one .subckt, as ext2spice writes it)
#	extfile		the .ext file of the same extraction
#	what		a file name or description, for errors
#
# Results:
#	The text with " sa=.. sb=.. sd=.." (um) added at the end of each
#	transistor line that lacks them.
#
# Errors:
#	A line that matches no CDL device or no .ext device, a .ext device
#	left without a line, a value already written that differs from the
#	layout's, or any error of layout_devices: naming twin, what and line.

proc ::uscal::twin::with_geometry {kit twin text extfile {what netlist}} {
    variable stress
    lassign [GeoReview $kit $twin $text $extfile $what] rows extra
    set lines [split $text \n]
    foreach r $rows {
	lassign $r dev want probs
	foreach p $stress {
	    if {![llength $probs] && [dict exists $dev params $p]
		    && ![Same [dict get $dev params $p] [dict get $want $p]]} {
		lappend probs "[Where $twin $what $dev]: $p=[dict get $dev params $p],\
		    the layout gives $p=[dict get $want $p]"
	    }
	}
	if {[llength $probs]} {
	    return -code error -errorcode {USCAL TWIN GEOMETRY} [lindex $probs 0]
	}
	set add [lmap p $stress {
	    expr {[dict exists $dev params $p] ? [continue] : "$p=[dict get $want $p]"}
	}]
	if {[llength $add]} {
	    set i [expr {[dict get $dev line] - 1}]
	    lset lines $i "[string trimright [lindex $lines $i]] [join $add]"
	}
    }
    if {[llength $extra]} {
	return -code error -errorcode {USCAL TWIN GEOMETRY} [lindex $extra 0]
    }
    join $lines \n
}

# ::uscal::twin::check_geometry --
#
#	The problems of an extracted netlist's stress parameters: a line
#	without a CDL match or a .ext device, a .ext device without a line,
#	a missing sa, sb or sd, one that is not a positive number, or one
#	that differs from the layout's (relative tolerance tol).  Arguments
#	as with_geometry.  Results: a list of messages naming twin, what,
#	line and device; empty when all is well.  Errors: those of
#	layout_devices (a view that cannot be measured).

proc ::uscal::twin::check_geometry {kit twin text extfile {what netlist}} {
    variable stress
    lassign [GeoReview $kit $twin $text $extfile $what] rows extra
    set out {}
    foreach r $rows {
	lassign $r dev want probs
	lappend out {*}$probs
	if {[llength $probs]} continue
	foreach p $stress {
	    set w [dict get $want $p]
	    if {![dict exists $dev params $p]} {
		lappend out "[Where $twin $what $dev]: no $p (the layout gives $p=$w)"
		continue
	    }
	    set v [dict get $dev params $p]
	    if {[catch {Number $v} x] || $x <= 0} {
		lappend out "[Where $twin $what $dev]: $p=$v is not a positive length"
	    } elseif {![Same $v $w]} {
		lappend out "[Where $twin $what $dev]: $p=$v, the layout gives $p=$w"
	    }
	}
    }
    concat $out $extra
}

# GeoReview --
#
#	Each transistor line of a netlist text with what its layout gives.
#	Results: {rows extra}: rows one {dev want probs} per line, in text
#	order, want a dictionary {sa sb sd} (sd the CDL match's when the
#	gate has no neighbour), probs the messages for no CDL match or no
#	.ext device (want then {}); extra one message per .ext device that
#	no line took.

proc ::uscal::twin::GeoReview {kit twin text extfile what} {
    set layout [layout_devices $kit $twin $extfile]
    set used {}
    set rows {}
    foreach r [Match $kit $twin $text $what] {
	lassign $r dev ok cdev msg
	set probs [expr {$ok ? {} : [list $msg]}]
	set k [Pair $dev $layout $used]
	set want {}
	if {$k < 0} {
	    lappend probs "[Where $twin $what $dev] ([dict get $dev text]): no\
		transistor of $extfile has its model, gate, bulk, w, l and\
		junctions"
	} else {
	    lappend used $k
	    set g [lindex $layout $k]
	    set want [dict filter $g key sa sb sd]
	    if {[dict get $want sd] eq {}} {
		dict set want sd [expr {$ok ? [dict get $cdev params sd] : {}}]
	    }
	}
	lappend rows [list $dev $want $probs]
    }
    set extra {}
    set k 0
    foreach g $layout {
	if {$k ni $used} {
	    lappend extra "$twin: $what: $extfile:[dict get $g line]:\
		[dict get $g model] (gate [dict get $g gate]) has no line"
	}
	incr k
    }
    list $rows $extra
}

# Pair --
#
#	The index in layout (layout_devices) of the first device not in
#	used that a netlist transistor dev (twin.tcl's Device) stands for,
#	or -1: the .ext's first terminal as the line's source and its second
#	as the drain (as ext2spice writes them), else the other way round.
#	Lengths and areas are compared in layout units, rounded to the grid:
#	a value off by a whole unit does not pair.

proc ::uscal::twin::Pair {dev layout used} {
    foreach order {{0 1} {1 0}} {
	set k -1
	foreach g $layout {
	    incr k
	    if {$k ni $used && [Fit $dev $g $order]} {
		return $k
	    }
	}
    }
    return -1
}

# Fit --
#
#	Whether netlist transistor dev can be .ext device g, g's terminals
#	taken in the given order as source and drain (the nodes the line
#	names: dev's raw).

proc ::uscal::twin::Fit {dev g order} {
    set raw [dict get $dev raw]
    if {[dict get $g model] ne [dict get $dev model] || [dict get $dev m] != 1
	    || [dict get $g gate] ne [dict get $raw g]
	    || [dict get $g bulk] ne [dict get $raw b]
	    || [llength [dict get $g terms]] != 2} {
	return 0
    }
    set u [dict get $g unit]
    foreach k {w l} {
	if {[dict exists $g ${k}u] && [Grid [dict get $dev $k] $u] != [dict get $g ${k}u]} {
	    return 0
	}
    }
    # The line's source and drain as {node area perim} in layout units.
    foreach {n a p} {s as ps d ad pd} i $order {
	set t [list [dict get $raw $n]]
	foreach k [list $a $p] power {2 1} {
	    lappend t [expr {[dict exists $dev params $k] ?
			     [Grid [dict get $dev params $k] [expr {$u ** $power}]] : {}}]
	}
	foreach x [lindex [dict get $g terms] $i] y $t {
	    if {$x ne {} && $y ne {} && $x ne $y} {
		return 0
	    }
	}
    }
    return 1
}

# Grid --
#
#	A length (or area) in um as a whole number of layout units of size
#	unit (um, or um^2 for areas).

proc ::uscal::twin::Grid {v unit} {
    expr {round([Number $v] / $unit)}
}

# Nets --
#
#	The net of each node of a subcircuit's parasitic resistor networks.
#
# Arguments:
#	res	the resistors: a list of {node node line}
#	what	a file name or description, for errors
#
# Results:
#	A dictionary node -> net for every node of a resistor: the nodes a
#	chain of resistors joins form one net, named by its node whose name
#	has no ".t<i>" or ".n<i>" suffix (Magic's names for a network's
#	device terminals and inner nodes), else by the name those share
#	without it.
#
# Errors:
#	Resistors that join nodes of two nets (names that differ once the
#	suffix and a final # or ! are dropped), naming what and the line of
#	a resistor on that net.

proc ::uscal::twin::Nets {res what} {
    # Union-find over the nodes; line: a resistor's line per node.
    set up {}
    set line {}
    foreach r $res {
	lassign $r a b n
	foreach x [list $a $b] {
	    if {![dict exists $up $x]} { dict set up $x $x; dict set line $x $n }
	}
	set ra [Root up $a]
	set rb [Root up $b]
	if {$ra ne $rb} { dict set up $ra $rb }
    }
    set members {}
    foreach x [lsort [dict keys $up]] {
	dict lappend members [Root up $x] $x
    }
    set out {}
    dict for {root nodes} $members {
	# Magic numbers a net's nodes by its name less a final # or !.
	set bases [lsort -unique [lmap x $nodes {
	    regsub {[#!]$} [regsub {\.[tn]\d+$} $x {}] {}
	}]]
	set bare [lsort -unique [lmap x $nodes {
	    expr {[regexp {\.[tn]\d+$} $x] ? [continue] : $x}
	}]]
	if {[llength $bases] != 1 || [llength $bare] > 1} {
	    return -code error -errorcode {USCAL TWIN NETLIST} \
		"$what:[dict get $line [lindex $nodes 0]]: resistors join the\
		 nets [join $bases { and }]"
	}
	set name [expr {[llength $bare] ? [lindex $bare 0] : [lindex $bases 0]}]
	foreach x $nodes { dict set out $x $name }
    }
    return $out
}

# Root --  the root of node x in the union-find dictionary upVar.

proc ::uscal::twin::Root {upVar x} {
    upvar 1 $upVar up
    while {[dict get $up $x] ne $x} {
	set x [dict get $up $x]
    }
    return $x
}
