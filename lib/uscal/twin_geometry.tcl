# twin_geometry.tcl --
#
#	The stress parameters of each transistor as the twin's layout draws
#	it (BSIM4's length-of-diffusion model), for the extracted variant:
#
#	    sa, sb  the distance in um from each side of the gate to the edge
#	            of its diffusion (the STI edge), along the channel and
#	            through any neighbouring gates on the same diffusion; sa
#	            on the side of smaller coordinate, sb on the other (the
#	            model adds their inverses, so the order does not matter).
#	            Where the edge is not straight, the gate's width is cut
#	            into slices of constant distance and BSIM4's effective
#	            value for an irregular diffusion is taken:
#	                1/(sa + l/2) = sum_i (w_i/W) / (sa_i + l/2)
#	    sd      the spacing from the gate to the nearest other gate on
#	            the same diffusion (the smallest over slices and sides);
#	            a gate with no neighbour takes the sd of the CDL device it
#	            matches (BSIM4 reads sd only for nf > 1; every line here
#	            is one finger).
#
#	Geometry: the twin's Magic view (kit key twin_layout), the file Magic
#	extracts, so that the device locations of Magic's .ext file fall on
#	it.  Layer roles: the Magic tech file the kit's magicrc loads; the
#	device line of its extract section (for the .ext's style variant)
#	gives each model's gate types and source/drain types ("*t" is t and
#	the contacts on t).  A transistor's diffusion is the union of its
#	source/drain types and the gate types of every transistor drawn on
#	the same source/drain types in the same plane.
#	The files are read by twin_magic.tcl; twin_extracted.tcl writes the
#	values into an extracted netlist.

# ::uscal::twin::layout_devices --
#
#	The transistors of a twin's Magic view with their geometry.
#
# Arguments:
#	kit, twin	the kit and the twin cell
#	extfile		the .ext file Magic wrote for the twin's view
#
# Results:
#	A list, in .ext order, of dictionaries {line model gate bulk wu lu
#	terms unit w l sa sb sd}: line the .ext line, wu lu the gate's width
#	and length in layout units, terms a list of {node area perim} in
#	layout units ({} when the .ext gives none), unit the um per layout
#	unit, w l sa sb in um, sd in um or {} when the gate has no neighbour.
#	Where resistance was extracted (a .res.ext beside the .ext), gate,
#	bulk and terminal nodes are the network's (twin_magic.tcl's
#	ResNames), as the netlist names them.
#
# Errors:
#	No Magic view, a view with subcells, no tech file, a model the tech
#	does not define, a device location on no gate, a gate that is not a
#	rectangle or disagrees with Magic's w and l, no clear channel
#	direction, no diffusion beside the gate, a .res.ext device that
#	disagrees with the .ext: each naming the file.

proc ::uscal::twin::layout_devices {kit twin extfile} {
    set kit [Kit $kit]
    set mag [file join [KitFile $kit twin_layout] $twin.mag]
    if {![file readable $mag]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "no Magic view of twin \"$twin\": $mag"
    }
    set view [ReadMag $mag]
    set unit [expr {[Lambda $kit [dict get $view tech] $mag] * [dict get $view scale]}]
    set ext [ResNames [ReadExt $extfile] [file rootname $extfile].res.ext]
    set roles [TechRoles $kit [dict get $view tech] [dict get $ext variant] $mag]
    set rects [dict get $view rects]
    set out {}
    foreach d [dict get $ext devices] {
	set where "$extfile:[dict get $d line]: [dict get $d model] at\
	    [dict get $d x] [dict get $d y]"
	if {![dict exists $roles fets [dict get $d model]]} {
	    return -code error -errorcode {USCAL TWIN LAYOUT} \
		"$where: the tech defines no transistor of this model"
	}
	set g [Gate $rects $roles $d $where]
	foreach k {w l sa sb sd} {
	    set v [dict get $g $k]
	    dict set d $k [expr {$v eq {} ? {} : round($v * $unit * 1e6) / 1e6}]
	}
	dict set d unit $unit
	lappend out $d
    }
    return $out
}

# Gate --
#
#	The geometry of the .ext device d (dictionary from ReadExt) in the
#	view's rects (type -> rects): {w l sa sb sd} in layout units (sd {}
#	without a neighbour).  Errors as layout_devices, prefixed by where.

proc ::uscal::twin::Gate {rects roles d where} {
    set fet [dict get $roles fets [dict get $d model]]
    set x [dict get $d x]; set y [dict get $d y]
    set gts [dict get $fet gates]
    # The gate: the rects of the model's gate types connected to the one
    # under the device's location.
    set todo {}
    foreach t $gts {
	foreach r [TypeRects $rects $t] {
	    lassign $r x0 y0 x1 y1
	    if {$x0 <= $x && $x < $x1 && $y0 <= $y && $y < $y1} {
		set todo [list $r]
	    }
	}
    }
    if {![llength $todo]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "$where: no gate ([join $gts ,]) of the view lies there"
    }
    set all [concat {*}[lmap t $gts {TypeRects $rects $t}]]
    set region {}
    while {[llength $todo]} {
	set todo [lassign $todo r]
	if {$r in $region} continue
	lappend region $r
	foreach o $all {
	    if {$o ni $region && [Abut $r $o]} { lappend todo $o }
	}
    }
    lassign [Bbox $region] gx0 gy0 gx1 gy1
    set area 0
    foreach r $region {
	lassign $r a b c e
	incr area [expr {($c - $a) * ($e - $b)}]
    }
    if {$area != ($gx1 - $gx0) * ($gy1 - $gy0)} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "$where: the gate is not a rectangle"
    }
    # Channel direction: the side the source/drain types abut.
    set gate [list $gx0 $gy0 $gx1 $gy1]
    set along {}
    foreach r [concat {*}[lmap t [dict get $fet sds] {TypeRects $rects $t}]] {
	if {[Abut $gate $r]} {
	    lassign $r a b c e
	    lappend along [expr {$c == $gx0 || $a == $gx1 ? "x" : "y"}]
	}
    }
    set along [lsort -unique $along]
    if {[llength $along] != 1} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "$where: source/drain on [expr {[llength $along] ? "both axes" : "no side"}]\
	    of the gate: no channel direction"
    }
    # Work with the channel along x: transpose when it runs along y.
    set flip [expr {$along eq "y"}]
    set od {}
    set others {}
    foreach t [dict get $fet od] {
	foreach r [TypeRects $rects $t] {
	    set isgate [expr {$t in [dict get $roles gatetypes] && $r ni $region}]
	    if {$flip} { set r [Transpose $r] }
	    lappend od $r
	    if {$isgate} { lappend others $r }
	}
    }
    if {$flip} { set gate [Transpose $gate] }
    lassign $gate gx0 gy0 gx1 gy1
    foreach {k v} [list l [expr {$gx1 - $gx0}] w [expr {$gy1 - $gy0}]] {
	if {[dict exists $d ${k}u] && [dict get $d ${k}u] != $v} {
	    return -code error -errorcode {USCAL TWIN LAYOUT} \
		"$where: the gate's $k is $v, Magic's is [dict get $d ${k}u]"
	}
    }
    if {[catch {lod $gate $od $others} res]} {
	if {$flip} { append res " (x and y exchanged: the channel runs along y)" }
	return -code error -errorcode {USCAL TWIN LAYOUT} "$where: $res"
    }
    lassign $res sa sb sd
    dict create w [expr {$gy1 - $gy0}] l [expr {$gx1 - $gx0}] sa $sa sb $sb sd $sd
}

# ::uscal::twin::lod --
#
#	BSIM4's length of diffusion of one gate, channel along x.
#
# Arguments:
#	gate	the gate {x0 y0 x1 y1}
#	od	the rects of its diffusion (gates on it included), not
#		overlapping one another
#	others	the rects of the other gates on it
#
# Results:
#	{sa sb sd}: sa and sb the effective distances from the left and the
#	right gate edge to the diffusion's edge (slices of constant distance
#	across the gate's width, combined as 1/(s + l/2) = sum (w_i/W) /
#	(s_i + l/2)); sd the smallest spacing to another gate on the same
#	diffusion, {} when there is none.  In the rects' units.
#
# Errors:
#	A slice where the gate lies in no diffusion or touches its edge.

proc ::uscal::twin::lod {gate od others} {
    lassign $gate gx0 gy0 gx1 gy1
    set L [expr {double($gx1 - $gx0)}]
    set W [expr {double($gy1 - $gy0)}]
    set ys [list $gy0 $gy1]
    foreach r $od {
	foreach v [list [lindex $r 1] [lindex $r 3]] {
	    if {$v > $gy0 && $v < $gy1} { lappend ys $v }
	}
    }
    set ys [lsort -real -unique $ys]
    set inva 0.0; set invb 0.0; set sd {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
	set ym [expr {($ya + $yb) / 2.0}]
	# The runs of diffusion along the line y = ym, and the one that
	# holds the gate.
	set runs {}
	foreach r [lsort -real -index 0 $od] {
	    lassign $r a b c e
	    if {!($b < $ym && $ym < $e)} continue
	    if {[llength $runs] && $a <= [lindex $runs end 1]} {
		lset runs end 1 [expr {max([lindex $runs end 1], $c)}]
	    } else {
		lappend runs [list $a $c]
	    }
	}
	set run {}
	foreach r $runs {
	    if {[lindex $r 0] <= $gx0 && $gx1 <= [lindex $r 1]} { set run $r }
	}
	if {![llength $run]} {
	    return -code error "gate $gate: no diffusion under it at y $ym"
	}
	lassign $run r0 r1
	set sa [expr {$gx0 - $r0}]
	set sb [expr {$r1 - $gx1}]
	if {$sa <= 0 || $sb <= 0} {
	    return -code error "gate $gate: no diffusion beside it at y $ym\
		(sa $sa, sb $sb)"
	}
	set share [expr {($yb - $ya) / $W}]
	set inva [expr {$inva + $share / ($sa + $L / 2)}]
	set invb [expr {$invb + $share / ($sb + $L / 2)}]
	foreach o $others {
	    lassign $o a b c e
	    if {!($b < $ym && $ym < $e) || $a < $r0 || $c > $r1} continue
	    if {$c <= $gx0} {
		set gap [expr {$gx0 - $c}]
	    } elseif {$a >= $gx1} {
		set gap [expr {$a - $gx1}]
	    } else {
		continue
	    }
	    if {$sd eq {} || $gap < $sd} { set sd $gap }
	}
    }
    list [expr {1.0 / $inva - $L / 2}] [expr {1.0 / $invb - $L / 2}] $sd
}

# Abut, Bbox, TypeRects, Transpose --
#
#	Whether two rects share an edge segment of positive length; the
#	bounding box of rects; the rects of one type ({} when none); a rect
#	mirrored about the diagonal (x and y exchanged).

proc ::uscal::twin::Abut {r o} {
    lassign $r a b c d
    lassign $o e f g h
    expr {(($c == $e || $g == $a) && min($d, $h) > max($b, $f))
	  || (($d == $f || $h == $b) && min($c, $g) > max($a, $e))}
}

proc ::uscal::twin::Bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
	lassign $r a b c d
	set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
	set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}

proc ::uscal::twin::TypeRects {rects t} {
    expr {[dict exists $rects $t] ? [dict get $rects $t] : {}}
}

proc ::uscal::twin::Transpose {r} {
    lassign $r a b c d
    list $b $a $d $c
}
