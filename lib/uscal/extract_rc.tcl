# extract_rc.tcl --
#
#	The parasitic capacitors and the checks of a netlist that Magic
#	extracted with resistance (extresist: kits/<kit>/extract.tcl), for
#	extract.tcl:
#
#	    caps        the capacitors to write in place of Magic's
#	    port_nodes  every port is a node of the network at its label
#
#	(extract.tcl's reach counts the devices each port reaches.)
#
#	Why the capacitors are rewritten: with `ext2spice extresist on',
#	Magic gives each net's coupling capacitance a second time, to the
#	substrate, spread over the net's network nodes (extresist counts a
#	coupling capacitor as load on both nets), keeps the coupling
#	capacitors as well, and drops both the coupling and the substrate
#	capacitors of a net whose own name it removes (killnode).  Measured on
#	sky130_fd_sc_hd__inv_4: Y carries 2.09 fF instead of the .ext's
#	1.09 fF.  Here every capacitor of the .ext file is written once, as
#	without resistance:
#	    substrate capacitance of a net (its .ext node line): spread over
#	        the nodes of its network in proportion to the capacitance
#	        the .res.ext gives each node (Magic's share of the net's area
#	        at that node; a negative share, which Magic writes for some
#	        label nodes, counts as none);
#	    coupling capacitance between two nets (its .ext cap line):
#	        between the two nets' anchors, where Magic puts it: the node
#	        named as the net (for a port: its labels), or for a net
#	        Magic renamed away, its node of the largest share.
#	A net without a network (not extracted) keeps every capacitor at
#	its own name.  The substrate is the .ext's substrate node.
#	Capacitances are in aF in both files (the .ext's scale line gives the
#	factor); the netlist writes fF.

namespace eval ::uscal::extract {}

# ::uscal::extract::caps --
#
#	The capacitors of a resistance-extracted netlist.
#
# Arguments:
#	text	the netlist ext2spice wrote (its R and device lines name the
#		network's nodes)
#	extfile	the .ext file of the extraction
#	resfile	its .res.ext file
#
# Results:
#	A list of "node node value" (nodes in dictionary order, value in fF
#	with the suffix f, six digits), one per pair of nodes, sorted; no
#	zero values.
#
# Errors:
#	No substrate or scale line in the .ext, a cap line naming a net
#	without a node line, a .res.ext node of no .ext net or in no line of
#	the netlist: naming the file (and the line).

proc ::uscal::extract::caps {text extfile resfile} {
    set ext [ReadCaps $extfile]
    set sub [dict get $ext substrate]
    set known [dict keys [dict get $ext nodes]]
    lappend known $sub
    set present [NetlistNodes $text]
    # Node shares per net, summed over nodes of the same name.
    set share {}
    foreach r [ReadRes $resfile] {
	lassign $r name c line
	set net [NetOf $name $known]
	if {$net eq {}} {
	    return -code error -errorcode {USCAL EXTRACT RC} \
		"$resfile:$line: node $name belongs to no net of $extfile"
	}
	if {![dict exists $present $name]} {
	    return -code error -errorcode {USCAL EXTRACT RC} \
		"$resfile:$line: node $name is in no device or resistor of\
		 the netlist"
	}
	set was [expr {[dict exists $share $net $name] ?
		       [dict get $share $net $name] : 0.0}]
	dict set share $net $name [expr {$was + $c}]
    }
    set anchor {}
    foreach net $known {
	dict set anchor $net [Anchor $net \
	    [expr {[dict exists $share $net] ? [dict get $share $net] : {}}]]
    }
    set sum {}
    dict for {net c} [dict get $ext nodes] {
	set s [expr {[dict exists $share $net] ? [dict get $share $net] : {}}]
	set total 0.0
	dict for {n w} $s { set total [expr {$total + max($w, 0.0)}] }
	if {$total > 0} {
	    foreach n [lsort -dictionary [dict keys $s]] {
		Add sum $n [dict get $anchor $sub] \
		    [expr {$c * max([dict get $s $n], 0.0) / $total}]
	    }
	} else {
	    Add sum [dict get $anchor $net] [dict get $anchor $sub] $c
	}
    }
    foreach cp [dict get $ext couplings] {
	lassign $cp a b c
	foreach x [list $a $b] {
	    if {![dict exists $anchor $x]} {
		return -code error -errorcode {USCAL EXTRACT RC} \
		    "$extfile: a cap line names $x, which has no node line"
	    }
	}
	Add sum [dict get $anchor $a] [dict get $anchor $b] $c
    }
    set out {}
    foreach k [lsort -dictionary [dict keys $sum]] {
	set v [dict get $sum $k]
	if {$v > 0} {
	    lappend out "$k [format %.6g [expr {$v * 1e-3}]]f"
	}
    }
    return $out
}

# Add --  adds c (aF) between nodes a and b to the dictionary sumVar.

proc ::uscal::extract::Add {sumVar a b c} {
    upvar 1 $sumVar sum
    if {$a eq $b} {
	return
    }
    set k [join [lsort -dictionary [list $a $b]]]
    set was [expr {[dict exists $sum $k] ? [dict get $sum $k] : 0.0}]
    dict set sum $k [expr {$was + $c}]
}

# Anchor --
#
#	Where a net's coupling capacitors go: its own name when its network
#	has a node of that name or it has no network (shares empty), else
#	its node of the largest share (the first in dictionary order among
#	equals).

proc ::uscal::extract::Anchor {net shares} {
    if {![dict size $shares] || [dict exists $shares $net]} {
	return $net
    }
    set best {}
    foreach n [lsort -dictionary [dict keys $shares]] {
	if {$best eq {} || [dict get $shares $n] > [dict get $shares $best]} {
	    set best $n
	}
    }
    return $best
}

# NetOf --
#
#	The net of a network node: its own name when that is a net, else
#	its name without Magic's ".t<i>" or ".n<i>" suffix, as it is or with
#	the "#" or "!" Magic strips from a net's name when it numbers its
#	nodes; {} when none of these is a net of known.

proc ::uscal::extract::NetOf {name known} {
    if {$name in $known} {
	return $name
    }
    if {[regexp {^(.+)\.[tn]\d+$} $name -> base]} {
	foreach n [list $base $base# $base!] {
	    if {$n in $known} {
		return $n
	    }
	}
    }
    return {}
}

# ReadCaps --
#
#	The capacitances of a .ext file.  Results: a dictionary {substrate
#	nodes couplings}: the substrate node's name, nodes a dictionary net
#	-> capacitance to the substrate (aF), couplings a list of {net net
#	aF}, in file order.  Errors: no such file, no scale or substrate
#	line, a node or cap line that cannot be read, naming file and line.

proc ::uscal::extract::ReadCaps {file} {
    if {![file readable $file]} {
	return -code error -errorcode {USCAL EXTRACT RC} "no .ext file $file"
    }
    set scale {}
    set sub {}
    set nodes {}
    set caps {}
    set n 0
    foreach line [split [::uscal::util::readfile $file] \n] {
	incr n
	set w [lmap t [regexp -all -inline {"[^"]*"|\S+} $line] {string trim $t \"}]
	switch -- [lindex $w 0] {
	    scale { set scale [lindex $w 2] }
	    substrate { set sub [lindex $w 1] }
	    node - cap {
		# node "A" R C x y ...; cap "A" "B" C
		set v [lindex $w 3]
		if {![string is double -strict $v]} {
		    return -code error -errorcode {USCAL EXTRACT RC} \
			"$file:$n: cannot read this [lindex $w 0] line"
		}
		if {[lindex $w 0] eq "node"} {
		    dict set nodes [lindex $w 1] $v
		} else {
		    lappend caps [list [lindex $w 1] [lindex $w 2] $v]
		}
	    }
	}
    }
    if {![string is double -strict $scale] || $sub eq {}} {
	return -code error -errorcode {USCAL EXTRACT RC} \
	    "$file: no [expr {$sub eq {} ? "substrate" : "scale"}] line"
    }
    dict create substrate $sub \
	nodes [dict map {k v} $nodes { expr {$v * $scale} }] \
	couplings [lmap c $caps { lreplace $c 2 2 [expr {[lindex $c 2] * $scale}] }]
}

# ReadRes --
#
#	The network nodes of a .res.ext file: a list of {name capacitance
#	line}, in file order (a name may recur: every label of a port is a
#	node of the port's name).  Errors: no such file, an rnode line that
#	cannot be read, naming file and line.

proc ::uscal::extract::ReadRes {file} {
    if {![file readable $file]} {
	return -code error -errorcode {USCAL EXTRACT RC} "no .res.ext file $file"
    }
    set out {}
    set n 0
    foreach line [split [::uscal::util::readfile $file] \n] {
	incr n
	if {![string match "rnode *" $line]} continue
	if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)} \
		  $line -> name c x y] || ![string is double -strict $c]} {
	    return -code error -errorcode {USCAL EXTRACT RC} \
		"$file:$n: cannot read this rnode line"
	}
	lappend out [list $name $c $n $x $y]
    }
    return $out
}

# NetlistNodes --
#
#	The nodes of a netlist's .subckt line, device lines (X or M: the
#	words before the first name=value, name and model excepted) and R
#	lines: a dictionary node -> 1.

proc ::uscal::extract::NetlistNodes {text} {
    set out {}
    foreach line [split $text \n] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [string tolower [lindex $w 0]] {
	    .subckt { set nodes [lrange $w 2 end] }
	    r* { set nodes [lrange $w 1 2] }
	    [xm]* {
		set nodes [lrange [lsearch -all -inline -not $w *=*] 1 end-1]
	    }
	    default { set nodes {} }
	}
	foreach x $nodes { dict set out $x 1 }
    }
    return $out
}

# ::uscal::extract::port_nodes --
#
#	Checks that each port of a resistance-extracted netlist is a node
#	of its net's network at a label of the port: the network has nodes
#	of the port's name (Magic names so the node at each label of a
#	port, which ext2spice joins into one) and each lies on the corner
#	of a port label of that name in the .ext, or the net has no network
#	and the port is a device's terminal.
#
# Arguments:
#	text	the netlist ext2spice wrote
#	extfile, resfile  the .ext and .res.ext files
#
# Results:
#	A list of problems (naming the file, line and port), empty when
#	every port passes.

proc ::uscal::extract::port_nodes {text extfile resfile} {
    set ports {}
    regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports
    set labels {}
    set n 0
    foreach line [split [::uscal::util::readfile $extfile] \n] {
	incr n
	if {[regexp {^port\s+"([^"]+)"\s+\S+\s+(-?\d+)\s+(-?\d+)} $line -> p x y]} {
	    dict lappend labels $p "$x $y"
	}
    }
    set at {}
    set nets {}
    foreach r [ReadRes $resfile] {
	lassign $r name c line x y
	dict lappend at $name [list $line "$x $y"]
	if {[regexp {^(.+)\.[tn]\d+$} $name -> base]} { dict set nets $base 1 }
    }
    set present [NetlistNodes $text]
    set out {}
    foreach p [regexp -all -inline {\S+} $ports] {
	if {![dict exists $at $p]} {
	    if {[dict exists $nets $p]} {
		lappend out "$resfile: port $p: the network of $p has no node at a\
		    label of the port (no node named $p)"
	    } elseif {![dict exists $present $p]} {
		lappend out "$resfile: port $p: in no device or resistor"
	    }
	    continue
	}
	foreach node [dict get $at $p] {
	    lassign $node line xy
	    if {![dict exists $labels $p] || $xy ni [dict get $labels $p]} {
		lappend out "$resfile:$line: port $p: node at $xy, no label of\
		    $p in $extfile lies there"
	    }
	}
    }
    return $out
}
