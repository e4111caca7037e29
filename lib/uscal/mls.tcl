# mls.tcl --
#
#	The moving-least-squares predictor of the first reference document
#	(section 3.2, eq. 7 to 9): at a query point z the response is the
#	polynomial a(z)^T b(z) whose coefficients minimise the sum of the
#	squared errors at the samples weighted by
#
#	    w_i(z) = exp(-alpha ||z - z_i||^2) / ||z - z_i||^2     (eq. 9)
#
#	i.e. they solve B W(z) B^T a = B W(z) phi (eq. 8).  The basis is
#	every monomial of the coordinates up to a total degree (the basis
#	order: 0 constant, 1 linear, 2 full quadratic), centred on z, which
#	keeps the system well scaled; then the prediction is a's constant
#	term.  As the weight of a sample grows without bound at it, the
#	predictor is exact there: a query that coincides with a sample (to
#	1e-10 of the unit cube) returns that sample's value.
#
#	The prediction is linear in the responses, so a query gives one
#	coefficient per sample (mls::coefficients) and every response
#	sampled at the same points -- every entry of every table of a cell
#	-- is predicted by one dot product.

namespace eval ::uscal::mls {
    # Squared distance under which a query is the sample itself.
    variable same 1e-20
}

# ::uscal::mls::exponents --
#
#	The exponents of the monomials of d variables up to total degree
#	order, lowest degree first.  Results: a list of d-lists.

proc ::uscal::mls::exponents {d order} {
    if {![string is integer -strict $order] || $order < 0 || $order > 3} {
	return -code error "mls: basis order \"$order\" is not 0, 1, 2 or 3"
    }
    set out {}
    for {set deg 0} {$deg <= $order} {incr deg} {
	foreach e [Compositions $d $deg] {
	    lappend out $e
	}
    }
    return $out
}

# Compositions --  every list of d non-negative integers that sum to s.

proc ::uscal::mls::Compositions {d s} {
    if {$d == 1} {
	return [list [list $s]]
    }
    set out {}
    for {set first $s} {$first >= 0} {incr first -1} {
	foreach rest [Compositions [expr {$d - 1}] [expr {$s - $first}]] {
	    lappend out [concat [list $first] $rest]
	}
    }
    return $out
}

# ::uscal::mls::basis --
#
#	The basis at a point x centred on z: each monomial of (x - z).

proc ::uscal::mls::basis {exps x z} {
    set dx [lmap a $x b $z {expr {$a - $b}}]
    lmap e $exps {
	set v 1.0
	foreach p $e u $dx {
	    if {$p} {
		set v [expr {$v * $u ** $p}]
	    }
	}
	set v
    }
}

# ::uscal::mls::coefficients --
#
#	The MLS prediction at z as weights on the samples: the prediction
#	of responses y (one per sample) is sum_i c_i y_i.  Arguments: the
#	sample points (unit-cube coordinates), the query z, the basis
#	order, alpha, and a text naming the fit for errors.  Results: the
#	list c.  Where z is a sample (or several coinciding samples) c puts
#	all weight on it (them, shared equally).
#	Errors: fewer samples than basis terms, or a singular system
#	(linsolve), naming the fit.

proc ::uscal::mls::coefficients {pts z order alpha {what "MLS fit"}} {
    variable same
    set n [llength $pts]
    set exps [exponents [llength $z] $order]
    set q [llength $exps]
    set d2s [lmap p $pts {
	set s 0.0
	foreach a $p b $z {
	    set s [expr {$s + ($a - $b) ** 2}]
	}
	set s
    }]
    set hits [lsearch -all -exact [lmap s $d2s {expr {$s <= $same}}] 1]
    if {[llength $hits]} {
	set c [lrepeat $n 0.0]
	foreach i $hits {
	    lset c $i [expr {1.0 / [llength $hits]}]
	}
	return $c
    }
    if {$n < $q} {
	return -code error -errorcode {USCAL MLS FEW} \
	    "$what: $n samples for a basis of $q terms (order $order)"
    }
    # Weights, scaled by the largest so that near samples do not overflow.
    set logw [lmap s $d2s {expr {-$alpha * $s - log($s)}}]
    set top [::tcl::mathfunc::max {*}$logw]
    set ws [lmap l $logw {expr {exp($l - $top)}}]
    set bs [lmap p $pts {basis $exps $p $z}]
    set A {}
    for {set r 0} {$r < $q} {incr r} {
	lappend A [lrepeat $q 0.0]
    }
    foreach w $ws b $bs {
	if {$w == 0.0} {
	    continue
	}
	for {set r 0} {$r < $q} {incr r} {
	    set wr [expr {$w * [lindex $b $r]}]
	    for {set k $r} {$k < $q} {incr k} {
		lset A $r $k [expr {[lindex $A $r $k] + $wr * [lindex $b $k]}]
	    }
	}
    }
    for {set r 1} {$r < $q} {incr r} {
	for {set k 0} {$k < $r} {incr k} {
	    lset A $r $k [lindex $A $k $r]
	}
    }
    set e0 [lrepeat $q 0.0]
    lset e0 0 1.0
    set g [::uscal::linsolve::solve $A $e0 $what]
    lmap w $ws b $bs {
	set s 0.0
	foreach gi $g bi $b {
	    set s [expr {$s + $gi * $bi}]
	}
	expr {$w * $s}
    }
}

# ::uscal::mls::apply --
#
#	The dot product of coefficients and responses.

proc ::uscal::mls::apply {c y} {
    set s 0.0
    foreach a $c b $y {
	set s [expr {$s + $a * $b}]
    }
    return $s
}

# ::uscal::mls::predict --
#
#	The MLS prediction of one response at z (coefficients, apply).

proc ::uscal::mls::predict {pts y z order alpha {what "MLS fit"}} {
    apply [coefficients $pts $z $order $alpha $what] $y
}
