# scale_method.test --
#
#	The method behind scale, on hand-made point sets with known
#	answers (no ngspice): the Latin hypercube, the MLS predictor of the
#	first reference document (eq. 7 to 9: exact at the samples,
#	reproducing its basis), leave-one-out (never using the sample left
#	out), the resampling region of eq. 10 (radius, inscribed hypercube,
#	clipping) in 2-D and 4-D, the bound's units and the solver's
#	errors.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::scaleMethod {
    # A quadratic in two variables, and in four.
    proc q2 {p} {
	lassign $p x y
	expr {1.5 - 2.0 * $x + 0.7 * $y + 3.0 * $x * $x - 1.1 * $x * $y + 0.4 * $y * $y}
    }
    proc q4 {p} {
	lassign $p a b c d
	expr {0.3 + $a - 2 * $b + 0.5 * $c * $d + $a * $a - 0.25 * $d * $d + 0.8 * $b * $c}
    }
    # A response that no quadratic reproduces.
    proc wavy {p} {
	lassign $p x y
	expr {sin(3.0 * $x) * exp($y) + 0.1}
    }
    proc close {a b rel} {
	expr {abs($a - $b) <= $rel * max(abs($b), 1e-300)}
    }
}

# --- Latin hypercube --------------------------------------------------------

test scale-method-1.1 {LHS: each of n strata of every dimension holds exactly one point} -body {
    set bad {}
    foreach {n d} {7 2 12 4 1 3} {
	set pts [::uscal::design::lhs $n $d 5 3]
	for {set k 0} {$k < $d} {incr k} {
	    set strata [lsort -integer [lmap p $pts {expr {int([lindex $p $k] * $n)}}]]
	    if {$strata ne [::uscal::scale::Seq $n]} {
		lappend bad "n $n d $d dim $k: $strata"
	    }
	}
    }
    set bad
} -result {}

test scale-method-1.2 {LHS: the same seed gives the same design, another seed another} -body {
    list [expr {[::uscal::design::lhs 8 2 1 20] eq [::uscal::design::lhs 8 2 1 20]}] \
	[expr {[::uscal::design::lhs 8 2 1 20] eq [::uscal::design::lhs 8 2 2 20]}]
} -result {1 0}

test scale-method-1.3 {LHS: the maximin of 20 tries spreads its points no less than the first try} -body {
    expr {[::uscal::design::min_distance [::uscal::design::lhs 10 2 3 20]]
	  >= [::uscal::design::min_distance [::uscal::design::lhs 10 2 3 1]]}
} -result 1

test scale-method-1.4 {LHS: a count that is not positive is an error naming it} -body {
    list [catch {::uscal::design::lhs 0 2 1} m1] $m1 [catch {::uscal::design::lhs 4 x 1} m2] $m2 \
	[catch {::uscal::design::rng 1.5} m3] $m3
} -result {1 {design lhs: point count "0" is not a positive count} 1 {design lhs: dimension "x" is not a positive count} 1 {design: seed "1.5" is not an integer}}

test scale-method-1.5 {scaling: unit cube to the feasible region and back, each variable by its span} -body {
    set spans {{1.28 1.95} {-40 100}}
    set z [::uscal::design::to_region {0.5 0.25} $spans]
    list [lmap x $z {format %.4f $x}] [lmap x [::uscal::design::to_unit $z $spans] {format %.4f $x}]
} -result {{1.6150 -5.0000} {0.5000 0.2500}}

test scale-method-1.6 {the initial (V, T) design: the four box corners, then the Latin hypercube} -body {
    set pts [::uscal::scale::initial 6 1 0 1 20]
    list [llength $pts] [lrange $pts 0 3] \
	[expr {[lrange $pts 4 end] eq [::uscal::design::lhs 2 2 1 20]}]
} -result {6 {{0.0 0.0} {1.0 0.0} {0.0 1.0} {1.0 1.0}} 1}

# --- the MLS predictor --------------------------------------------------------

test scale-method-2.1 {MLS is exact at every sample: relative 1e-9, 2-D and 4-D, every order} -body {
    set bad {}
    foreach {d n f} {2 15 ::scaleMethod::wavy 4 40 ::scaleMethod::q4} {
	set pts [::uscal::design::lhs $n $d 11 1]
	set ys [lmap p $pts {$f [expr {$d == 2 ? $p : $p}]}]
	foreach order {1 2} {
	    foreach p $pts y $ys {
		set got [::uscal::mls::predict $pts $ys $p $order 5.0]
		if {![::scaleMethod::close $got $y 1e-9]} {
		    lappend bad "d $d order $order at $p: $got, sample $y"
		}
	    }
	}
    }
    set bad
} -result {}

test scale-method-2.2 {MLS reproduces a polynomial of its basis anywhere (quadratic, 2-D and 4-D)} -body {
    set bad {}
    foreach {d n f} {2 12 ::scaleMethod::q2 4 30 ::scaleMethod::q4} {
	set pts [::uscal::design::lhs $n $d 4 1]
	set ys [lmap p $pts {$f $p}]
	foreach z [::uscal::design::lhs 5 $d 99 1] {
	    set got [::uscal::mls::predict $pts $ys $z 2 3.0]
	    if {![::scaleMethod::close $got [$f $z] 1e-8]} {
		lappend bad "d $d at $z: $got, exact [$f $z]"
	    }
	}
    }
    set bad
} -result {}

test scale-method-2.3 {MLS weights: the paper's exp(-alpha d^2)/d^2; a larger alpha follows near samples more} -body {
    # Two samples on a line, constant basis: the prediction is the
    # weighted mean, w = exp(-alpha d^2) / d^2.
    set pts {{0.0 0.0} {1.0 0.0}}
    set ys {0.0 1.0}
    set z {0.25 0.0}
    set w0 [expr {exp(-2.0 * 0.0625) / 0.0625}]
    set w1 [expr {exp(-2.0 * 0.5625) / 0.5625}]
    list [::scaleMethod::close [::uscal::mls::predict $pts $ys $z 0 2.0] [expr {$w1 / ($w0 + $w1)}] 1e-12] \
	[expr {[::uscal::mls::predict $pts $ys $z 0 20.0] < [::uscal::mls::predict $pts $ys $z 0 2.0]}]
} -result {1 1}

test scale-method-2.4 {MLS: fewer samples than basis terms, or samples on a line for a quadratic, are errors naming the fit} -body {
    list [catch {::uscal::mls::predict {{0 0} {1 1}} {1 2} {0.5 0.2} 2 1.0 "fit F"} m1] $m1 \
	[catch {::uscal::mls::predict {{0 0} {0.2 0} {0.4 0} {0.6 0} {0.8 0} {1 0}} {1 2 3 4 5 6} \
	    {0.5 0.5} 2 1.0 "fit G"} m2] [string match "fit G: singular or ill-conditioned*" $m2]
} -result {1 {fit F: 2 samples for a basis of 6 terms (order 2)} 1 1}

test scale-method-2.5 {the solver: a known 3x3 system; a singular one is an error} -body {
    set x [::uscal::linsolve::solve {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}]
    list [lmap v $x {format %.6f $v}] \
	[catch {::uscal::linsolve::solve {{1 2} {2 4}} {1 2} "sys S"} m] [string match "sys S: singular*" $m]
} -result {{1.000000 1.000000 1.000000} 1 1}

# --- leave-one-out ------------------------------------------------------------

test scale-method-3.1 {LOO at a sample never uses it: its own coefficient is 0, the others sum to 1} -body {
    set pts [::uscal::design::lhs 10 2 8 1]
    set bad {}
    set i 0
    foreach c [::uscal::crossval::coefficients $pts 2 5.0] {
	set sum 0.0
	foreach x $c {
	    set sum [expr {$sum + $x}]
	}
	if {[lindex $c $i] != 0.0 || abs($sum - 1.0) > 1e-9} {
	    lappend bad "sample $i: own [lindex $c $i], sum $sum"
	}
	incr i
    }
    set bad
} -result {}

test scale-method-3.2 {planted duplicate: LOO error 0 at a duplicated sample, not 0 once the duplicate is removed} -body {
    set pts [::uscal::design::lhs 10 2 8 1]
    set ys [lmap p $pts {::scaleMethod::wavy $p}]
    set dup [concat $pts [list [lindex $pts 3]]]
    set dys [concat $ys [list [lindex $ys 3]]]
    set with [lindex [::uscal::crossval::loo [::uscal::crossval::coefficients $dup 2 5.0] $dys] 3]
    set without [lindex [::uscal::crossval::loo [::uscal::crossval::coefficients $pts 2 5.0] $ys] 3]
    list [expr {abs($with - [lindex $ys 3])}] [expr {abs($without - [lindex $ys 3]) > 1e-3}]
} -result {0.0 1}

test scale-method-3.3 {LOO of a quadratic with a quadratic basis: zero error at every sample} -body {
    set pts [::uscal::design::lhs 12 2 2 1]
    set ys [lmap p $pts {::scaleMethod::q2 $p}]
    set worst 0.0
    foreach p [::uscal::crossval::loo [::uscal::crossval::coefficients $pts 2 5.0] $ys] y $ys {
	set worst [expr {max($worst, abs($p - $y))}]
    }
    expr {$worst < 1e-9}
} -result 1

test scale-method-3.4 {the bound's units: 5 % of the value or the floor, whichever is larger; just past 1 on each side and of each kind, and just inside} -body {
    # 0.1 ns: 5 % governs (5 ps); 0.01 ns: the 2 ps floor governs.
    set out {}
    foreach {p y} {0.10501 0.1 0.09499 0.1 0.10499 0.1 0.09501 0.1
		   0.01201 0.01 0.00799 0.01 0.01199 0.01 0.00801 0.01} {
	lappend out [expr {[::uscal::crossval::units $p $y 0.05 0.002] > 1.0 ? "over" : "within"}]
    }
    set out
} -result {over over within within over over within within}

# --- the resampling region (eq. 10) -------------------------------------------

test scale-method-4.1 {radius: half the smallest scaled distance to another sample (2-D and 4-D)} -body {
    list [format %.12f [::uscal::resample::radius {{0.5 0.5} {0.9 0.5} {0.5 0.1} {0.1 0.1}} 0]] \
	[format %.12f [::uscal::resample::radius {{0.2 0.2 0.2 0.2} {0.6 0.6 0.6 0.6} {0.2 0.2 0.2 1.0}} 0]]
} -result {0.200000000000 0.400000000000}

test scale-method-4.2 {the largest hypercube in the ball: half side r / sqrt(d), centred (2-D and 4-D)} -body {
    set c2 [::uscal::resample::cube {0.5 0.5} 0.2]
    set c4 [::uscal::resample::cube {0.5 0.5 0.5 0.5} 0.4]
    list [lmap s $c2 {lmap x $s {format %.6f $x}}] [lmap s $c4 {lmap x $s {format %.6f $x}}]
} -result {{{0.358579 0.641421} {0.358579 0.641421}} {{0.300000 0.700000} {0.300000 0.700000} {0.300000 0.700000} {0.300000 0.700000}}}

test scale-method-4.3 {clipping: the cube of a sample at the design space's edge and corner stays inside it} -body {
    set a [::uscal::resample::cube {0.0 0.5} 0.2]
    set b [::uscal::resample::cube {1.0 1.0 0.0 0.95} 0.4]
    list [lmap s $a {lmap x $s {format %.6f $x}}] [lmap s $b {lmap x $s {format %.6f $x}}]
} -result {{{0.000000 0.141421} {0.358579 0.641421}} {{0.800000 1.000000} {0.800000 1.000000} {0.000000 0.200000} {0.750000 1.000000}}}

test scale-method-4.4 {new samples: a Latin hypercube inside the clipped cube, none outside the ball or the space} -body {
    set bad {}
    foreach {pts i d} {
	{{0.0 0.0} {0.3 0.1} {0.8 0.9}} 0 2
	{{0.5 0.5 0.5 0.5} {0.9 0.5 0.5 0.1} {0.1 0.1 0.2 0.3}} 0 4
	{{1.0 0.2 0.0 0.7} {0.6 0.2 0.3 0.7} {0.1 0.9 0.9 0.1}} 0 4
    } {
	set r [::uscal::resample::radius $pts $i]
	set new [::uscal::resample::around $pts $i 5 3]
	set region [::uscal::resample::cube [lindex $pts $i] $r]
	foreach p $new {
	    if {[::uscal::design::distance $p [lindex $pts $i]] > $r + 1e-12} {
		lappend bad "outside the ball: $p"
	    }
	    foreach x $p s $region {
		if {$x < [lindex $s 0] || $x > [lindex $s 1] || $x < 0 || $x > 1} {
		    lappend bad "outside the region: $p"
		}
	    }
	}
	if {[llength $new] != 5} {
	    lappend bad "[llength $new] points"
	}
    }
    set bad
} -result {}

# --- 5. the proof's hold-out points and the processes of a design ------------

test scale-method-5.1 {hold-out points: the seed's draws; with a grid named, only draws whose header and grid are that corner's, in the seed's order} -body {
    set kit [::uscal::kit::load sky130A]
    set all [::uscal::scaleproof::points $kit tt 6 2027]
    set near [::uscal::scaleproof::points $kit tt 2 2027 tt_100C_1v80]
    set nearest [lmap p $near {
	lassign [::uscal::corner::offgrid $kit tt {*}$p] k n
	dict get $k corners $n nearest
    }]
    # The grid's draws are the first of the seed's own that fall on it.
    set first [lrange [lmap p $all {
	lassign [::uscal::corner::offgrid $kit tt {*}$p] k n
	expr {[dict get $k corners $n nearest] eq "tt_100C_1v80" ? $p : [continue]}
    }] 0 1]
    list [llength $near] $nearest [expr {$near eq $first}]
} -result {2 {tt_100C_1v80 tt_100C_1v80} 1}

test scale-method-5.2 {--corners-per-process 0: each cell's corners in shares of the batch's grid points over the job slots; a count below 0 is refused} -body {
    # The six default cells' points per corner (49 49 98 588 294 196), 36
    # corners: the heavy cell in several processes, the light ones whole.
    set six {49 49 98 588 294 196}
    set out [lmap {n jobs} {98 2  588 4  49 4  294 4  588 8  49 8  588 1} {
	::uscal::scale::per_process 36 $n [expr {$n == 98 && $jobs == 2 ? {98} : $six}] $jobs
    }]
    lappend out [catch {::uscal::scale::options [dict create per_process -1]} m] $m
} -result {18 20 36 36 10 36 36 1 {--corners-per-process: "-1" is not a count}}

test scale-method-5.3 {the jobs of a batch: one process per cell and share of corners runs every variant} -body {
    set kit [::uscal::kit::load sky130A]
    set cell [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    set cns {}
    foreach t {-30 -10 10 30 50} {
	lassign [::uscal::corner::offgrid $kit tt 1.5 $t] kit cn
	lappend cns $cn
    }
    lassign [::uscal::char::variant_jobs $kit $cns [dict create plain [list $cell] \
	extracted [list $cell]] 2] jl plans
    list [lmap j $jl {dict get $j id}] [lmap j $jl {dict get $j points}] [dict keys $plans] \
	[llength [dict get $plans plain]]
} -result {{usc_inv_1.tt.plain+extracted usc_inv_1.tt.1.plain+extracted usc_inv_1.tt.2.plain+extracted} {196 196 98} {plain extracted} 3}

cleanupTests
