# bench_loo.tcl --
#
#	make bench, first part: is Tcl fast enough for scale's linear
#	solves?  In one run it times, in this interpreter:
#	    - one full leave-one-out pass of the MLS predictor at 500
#	      samples of a 4-D design (a maximin-free Latin hypercube,
#	      quadratic basis of 15 terms, alpha 5): 500 fits of 499 samples;
#	    - the LOO pass of scale's own design at its default size: the
#	      (V, T) corners of scale's defaults (2-D, its basis order),
#	      with the responses of usc_inv_1 and usc_nand2_2 (3 arcs x 4
#	      tables x 49 entries), on synthetic values;
#	and prints each beside the wall time of what it stands beside: the
#	ngspice run of one sample corner of those two cells (plain, one
#	process, empty cache), measured in the same run, and their ratio.
#
#	Run (from the project root): tclsh reports/bench_loo.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require uscal

namespace eval ::bench_loo {}

proc ::bench_loo::ms {script} {
    set t0 [clock microseconds]
    uplevel 1 $script
    expr {([clock microseconds] - $t0) / 1e6}
}

namespace eval ::bench_loo {
    # 500 samples, 4-D, quadratic.
    set pts [::uscal::design::lhs 500 4 1 1]
    set ys [lmap p $pts {lassign $p a b c d; expr {sin(3 * $a) + $b * $c + exp($d)}}]
    set t500 [ms {
	set coefs [::uscal::crossval::coefficients $pts 2 5.0]
	set loo [::uscal::crossval::loo $coefs $ys]
    }]
    # scale's design at its defaults.
    set d $::uscal::scale::defaults
    set spts [::uscal::scale::initial [dict get $d initial] [dict get $d box] \
	[dict get $d edge] [dict get $d seed] [dict get $d tries]]
    set nresp [expr {3 * 4 * 49}]
    set tscale [ms {
	set coefs [::uscal::crossval::coefficients $spts [dict get $d order] [dict get $d alpha]]
	for {set r 0} {$r < $nresp} {incr r} {
	    set y [lmap p $spts {lassign $p v t; expr {1.0 / ($v + 0.5 + 0.01 * $r) + 0.1 * $t}}]
	    ::uscal::crossval::loo $coefs $y
	}
    }]
    # One sample corner in ngspice, empty cache.
    set dir [file join $::root build bench loo]
    file delete -force $dir
    set ::env(USCAL_CACHE) [file join $dir cache]
    ::uscal::runner::configure -quiet 1
    set kit [::uscal::kit::load sky130A]
    lassign [::uscal::corner::offgrid $kit tt 1.5 30] kit target
    lassign [::uscal::scale::sample_corner $kit tt $target {0.5 0.5} \
	[::uscal::scale::space $kit]] kit cn
    set cells [lmap n {usc_inv_1 usc_nand2_2} {::uscal::cells::load [::uscal::cells::path sky130A $n] $n}]
    set tsim [ms {
	::uscal::scale::simulate $kit [list $cn] [dict create plain $cells] \
	    [file join $dir runs] 1 1
    }]
    puts "bench loo: Tcl [info patchlevel], one thread; ngspice one process"
    puts [format "%-62s %9s %12s" "" seconds "/ one corner"]
    puts [format "%-62s %9.2f %12s" "ngspice: one sample corner, usc_inv_1 + usc_nand2_2 (147 points)" \
	$tsim 1.00]
    puts [format "%-62s %9.2f %12.3f" "LOO pass, 500 samples, 4-D, quadratic (500 fits of 499)" \
	$t500 [expr {$t500 / $tsim}]]
    puts [format "%-62s %9.2f %12.3f" "LOO pass, scale defaults: [llength $spts] corners x $nresp\
	responses, order [dict get $d order]" $tscale [expr {$tscale / $tsim}]]
}
