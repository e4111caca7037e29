# design.tcl --
#
#	Experimental designs for scale (the first reference document,
#	sections 3 and 4.1): a Latin hypercube in the unit cube from a fixed
#	seed, the corners of the cube, and the map between the unit cube and
#	the feasible region (a box: one {lo hi} span per variable).  The
#	random numbers are Park and Miller's minimal standard generator
#	(x <- 16807 x mod 2^31-1), so a seed gives the same design on every
#	machine and Tcl build.

namespace eval ::uscal::design {}

# ::uscal::design::rng --
#
#	A generator's state from a seed (a positive integer; 0 and the
#	modulus are moved into range).  Results: the state.  Errors: a seed
#	that is not an integer.

proc ::uscal::design::rng {seed} {
    if {![string is entier -strict $seed]} {
	return -code error "design: seed \"$seed\" is not an integer"
    }
    set s [expr {abs($seed) % 2147483647}]
    expr {$s == 0 ? 1 : $s}
}

# ::uscal::design::uniform --
#
#	The next number in [0, 1) of the generator whose state is in the
#	variable named var (rng), which is advanced.

proc ::uscal::design::uniform {var} {
    upvar 1 $var x
    set x [expr {(16807 * $x) % 2147483647}]
    expr {($x - 1) / 2147483646.0}
}

# ::uscal::design::lhs --
#
#	A Latin hypercube of n points in the unit cube of d dimensions: in
#	each dimension the n points fall one in each of n equal strata, at
#	a uniform position inside it, the strata shuffled independently per
#	dimension.  Of `tries' such hypercubes drawn in turn from the seed,
#	the one whose smallest distance between two points is largest
#	(maximin) is kept.  Arguments: n, d, seed, tries (default 1).
#	Results: a list of n points, each a list of d numbers in [0, 1).
#	Errors: n or d not a positive count, tries not a positive count.

proc ::uscal::design::lhs {n d seed {tries 1}} {
    foreach {what v} [list "point count" $n dimension $d tries $tries] {
	if {![string is integer -strict $v] || $v < 1} {
	    return -code error "design lhs: $what \"$v\" is not a positive count"
	}
    }
    set st [rng $seed]
    set best {}
    set bestd -1
    for {set t 0} {$t < $tries} {incr t} {
	set cols {}
	for {set k 0} {$k < $d} {incr k} {
	    set perm [Shuffle st $n]
	    lappend cols [lmap p $perm {expr {($p + [uniform st]) / double($n)}}]
	}
	set pts {}
	for {set i 0} {$i < $n} {incr i} {
	    lappend pts [lmap c $cols {lindex $c $i}]
	}
	set md [min_distance $pts]
	if {$md > $bestd} {
	    set best $pts
	    set bestd $md
	}
    }
    return $best
}

# Shuffle --
#
#	0 .. n-1 in the order of a Fisher-Yates shuffle driven by the
#	generator in var.

proc ::uscal::design::Shuffle {var n} {
    upvar 1 $var st
    set l {}
    for {set i 0} {$i < $n} {incr i} {
	lappend l $i
    }
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
	set j [expr {int([uniform st] * ($i + 1))}]
	set tmp [lindex $l $i]
	lset l $i [lindex $l $j]
	lset l $j $tmp
    }
    return $l
}

# ::uscal::design::box_corners --
#
#	The 2^d corners of the unit cube, in binary order.

proc ::uscal::design::box_corners {d} {
    set out {}
    for {set m 0} {$m < (1 << $d)} {incr m} {
	set p {}
	for {set k 0} {$k < $d} {incr k} {
	    lappend p [expr {($m >> $k) & 1 ? 1.0 : 0.0}]
	}
	lappend out $p
    }
    return $out
}

# ::uscal::design::distance --  Euclidean distance of two points.

proc ::uscal::design::distance {a b} {
    set s 0.0
    foreach x $a y $b {
	set s [expr {$s + ($x - $y) ** 2}]
    }
    expr {sqrt($s)}
}

# ::uscal::design::min_distance --
#
#	The smallest distance between two points of a set (a large number
#	for fewer than two points).

proc ::uscal::design::min_distance {pts} {
    set best 1e300
    set n [llength $pts]
    for {set i 0} {$i < $n} {incr i} {
	for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
	    set best [expr {min($best, [distance [lindex $pts $i] [lindex $pts $j]])}]
	}
    }
    return $best
}

# ::uscal::design::to_region --
#
#	A point of the unit cube in the feasible region: per variable
#	lo + u (hi - lo).  Arguments: the point, the spans (a list of
#	{lo hi}).  Errors: as many spans as coordinates.

proc ::uscal::design::to_region {u spans} {
    if {[llength $u] != [llength $spans]} {
	return -code error "design: point of [llength $u] coordinates, [llength $spans] spans"
    }
    lmap x $u s $spans {
	lassign $s lo hi
	expr {$lo + $x * ($hi - $lo)}
    }
}

# ::uscal::design::to_unit --
#
#	A point of the feasible region in the unit cube: each coordinate
#	scaled by the length of its span (the scaling of the reference's
#	section 4.2).  A span of zero length maps to 0.

proc ::uscal::design::to_unit {z spans} {
    if {[llength $z] != [llength $spans]} {
	return -code error "design: point of [llength $z] coordinates, [llength $spans] spans"
    }
    lmap x $z s $spans {
	lassign $s lo hi
	expr {$hi == $lo ? 0.0 : ($x - $lo) / double($hi - $lo)}
    }
}
