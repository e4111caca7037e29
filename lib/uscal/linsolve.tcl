# linsolve.tcl --
#
#	Dense linear solves for the fits of scale (mls.tcl): Gaussian
#	elimination with partial pivoting on small systems (a basis of at
#	most 15 terms).  A system whose pivot falls below a fraction of
#	its largest entry is singular for our purpose: an error, never a
#	value made up.

namespace eval ::uscal::linsolve {
    # A pivot smaller than this times the matrix's largest entry is zero.
    variable tiny 1e-13
}

# ::uscal::linsolve::solve --
#
#	Solves A x = b.  Arguments: A (a list of n rows of n numbers), b (a
#	list of n numbers), and a text naming the system for errors.
#	Results: x, a list of n numbers.  Errors: a matrix that is not
#	square or does not match b; a singular or ill-conditioned matrix
#	(naming the system and the column).

proc ::uscal::linsolve::solve {A b {what "linear system"}} {
    variable tiny
    set n [llength $A]
    if {[llength $b] != $n} {
	return -code error "$what: $n rows but [llength $b] right-hand sides"
    }
    set scale 0.0
    foreach row $A {
	if {[llength $row] != $n} {
	    return -code error "$what: matrix is not square ($n rows, a row of [llength $row])"
	}
	foreach x $row {
	    set scale [expr {max($scale, abs($x))}]
	}
    }
    if {$scale == 0.0} {
	return -code error -errorcode {USCAL SOLVE SINGULAR} "$what: the matrix is zero"
    }
    # Augmented rows, in floating point (integer entries would divide as
    # integers).
    set M [lmap row $A r $b {lmap x [concat $row [list $r]] {expr {double($x)}}}]
    for {set c 0} {$c < $n} {incr c} {
	set p $c
	set big [expr {abs([lindex $M $c $c])}]
	for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
	    set v [expr {abs([lindex $M $r $c])}]
	    if {$v > $big} {
		set big $v
		set p $r
	    }
	}
	if {$big <= $tiny * $scale} {
	    return -code error -errorcode {USCAL SOLVE SINGULAR} \
		"$what: singular or ill-conditioned (pivot [format %.3g $big] in column $c,\
		 largest entry [format %.3g $scale])"
	}
	if {$p != $c} {
	    set tmp [lindex $M $p]
	    lset M $p [lindex $M $c]
	    lset M $c $tmp
	}
	set prow [lindex $M $c]
	set piv [lindex $prow $c]
	for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
	    set row [lindex $M $r]
	    set f [expr {[lindex $row $c] / $piv}]
	    if {$f == 0.0} {
		continue
	    }
	    for {set k $c} {$k <= $n} {incr k} {
		lset row $k [expr {[lindex $row $k] - $f * [lindex $prow $k]}]
	    }
	    lset M $r $row
	}
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
	set row [lindex $M $r]
	set s [lindex $row $n]
	for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
	    set s [expr {$s - [lindex $row $k] * [lindex $x $k]}]
	}
	lset x $r [expr {$s / [lindex $row $r]}]
    }
    return $x
}
