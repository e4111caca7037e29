# crossval.tcl --
#
#	Leave-one-out cross-validation of the MLS predictor (the first
#	reference document, section 3.1, eq. 3): at every sample z_i the
#	response is predicted from all the other samples, as if z_i had not
#	been simulated, and compared with its simulated value.  The error
#	is given in units of a bound: |predicted - simulated| divided by
#	the larger of a relative part of |simulated| and an absolute floor,
#	so that 1 is the bound itself.

namespace eval ::uscal::crossval {}

# ::uscal::crossval::coefficients --
#
#	For every sample i, the MLS coefficients at z_i of the fit that
#	leaves z_i out, as a list over all samples with 0 at i.  Arguments:
#	sample points, basis order, alpha, a text naming the fit.  Results:
#	a list of n coefficient lists.  Errors: those of mls::coefficients,
#	naming the sample left out.

proc ::uscal::crossval::coefficients {pts order alpha {what "MLS fit"}} {
    set n [llength $pts]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
	set others [lreplace $pts $i $i]
	set c [::uscal::mls::coefficients $others [lindex $pts $i] $order $alpha \
	    "$what, sample $i left out"]
	lappend out [linsert $c $i 0.0]
    }
    return $out
}

# ::uscal::crossval::units --
#
#	An error in units of the bound: |p - y| / max(rel |y|, floor).
#	Errors: a bound of zero (rel and floor both 0 with y 0).

proc ::uscal::crossval::units {p y rel floor} {
    set b [expr {max($rel * abs($y), $floor)}]
    if {$b <= 0} {
	return -code error "crossval: bound is zero at value $y"
    }
    expr {abs($p - $y) / $b}
}

# ::uscal::crossval::loo --
#
#	The leave-one-out predictions of responses.  Arguments: the
#	coefficient lists of crossval::coefficients and one response (a
#	list over the samples).  Results: a list over the samples of the
#	predicted value at each, from the others.

proc ::uscal::crossval::loo {coefs y} {
    lmap c $coefs {::uscal::mls::apply $c $y}
}
