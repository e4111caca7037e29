# resample.tcl --
#
#	Where the next experiment goes (the first reference document,
#	section 4.2, eq. 10): around a sample z_i whose cross-validation
#	error exceeds the threshold, the neighbourhood is the ball of radius
#
#	    r(i) = 0.5 min_{j != i} ||z_i - z_j||                   (eq. 10)
#
#	in the scaled coordinates (each variable divided by the length of
#	the design space along it: the unit cube), half the distance so
#	that the neighbourhoods of two samples never overlap.  The
#	experimental region is the largest hypercube inside that ball --
#	centred on z_i, half side r / sqrt(d) -- clipped to the design
#	space, and the new samples are a Latin hypercube in it.

namespace eval ::uscal::resample {}

# ::uscal::resample::radius --
#
#	r(i) of eq. 10.  Arguments: the sample points (unit cube), i.
#	Errors: fewer than two samples.

proc ::uscal::resample::radius {pts i} {
    if {[llength $pts] < 2} {
	return -code error "resample: a radius needs two samples or more"
    }
    set zi [lindex $pts $i]
    set best 1e300
    set j 0
    foreach p $pts {
	if {$j != $i} {
	    set best [expr {min($best, [::uscal::design::distance $zi $p])}]
	}
	incr j
    }
    expr {0.5 * $best}
}

# ::uscal::resample::cube --
#
#	The experimental region around z of radius r: the hypercube of half
#	side r / sqrt(d) centred on z (the largest inside the ball), clipped
#	to the unit cube.  Results: a list of {lo hi} per coordinate.

proc ::uscal::resample::cube {z r} {
    set h [expr {$r / sqrt([llength $z])}]
    lmap x $z {
	list [expr {max(0.0, $x - $h)}] [expr {min(1.0, $x + $h)}]
    }
}

# ::uscal::resample::around --
#
#	New samples around sample i: a Latin hypercube of n points (seed)
#	in its experimental region (cube, radius).  Results: the points,
#	in unit-cube coordinates.

proc ::uscal::resample::around {pts i n seed} {
    set region [cube [lindex $pts $i] [radius $pts $i]]
    lmap u [::uscal::design::lhs $n [llength $region] $seed] {
	::uscal::design::to_region $u $region
    }
}
