# bench.tcl --
#
#	make bench: how close a characterisation run comes to the floor of
#	its ngspice work.  In one run, with the same number of ngspice
#	processes at once (JOBS) and an empty cache each time, it times
#	`char' on the default cells (plain netlists) at one corner and at
#	four corners of the same model section in one run, and prints for
#	each:
#	    wall   the run's wall time;
#	    floor  (ngspice's own transient time summed over the run's
#	           processes, from each one's `rusage trantime', plus one
#	           model load per process) / JOBS;
#	    ratio  wall / floor (goal: within 1.3);
#	and the ratio of the two walls.  The model load is measured first:
#	ngspice loading the kit's model entry and section with a one-
#	resistor circuit (templates/model_load.sp), the median of three.
#
#	Run (from the project root):  tclsh reports/bench.tcl ?JOBS?
#	(default 2).  Run folders and caches under build/bench.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require uscal

namespace eval ::bench {
    variable one {ss_100C_1v60}
    variable four {ss_100C_1v60 ss_100C_1v40 ss_n40C_1v28 ss_n40C_1v44}
}

# ::bench::load_time --
#
#	Seconds ngspice takes to start and load a model section (median of
#	three runs of templates/model_load.sp in a folder of its own).

proc ::bench::load_time {kit section dir} {
    file mkdir $dir
    ::uscal::util::writefile [file join $dir deck.sp] [::uscal::util::fill \
	[::uscal::util::template model_load.sp] [dict create \
	MODEL_LIB [dict get $kit models] MODEL_SECTION $section] model_load.sp]
    file copy -force [dict get $kit spiceinit] [file join $dir .spiceinit]
    set ts {}
    for {set i 0} {$i < 3} {incr i} {
	set t0 [clock milliseconds]
	exec sh -c {cd "$1" && exec ngspice -b deck.sp > ngspice.out 2>&1} sh $dir
	lappend ts [expr {([clock milliseconds] - $t0) / 1000.0}]
	if {![regexp -line {^@@done} [::uscal::util::readfile [file join $dir ngspice.out]]]} {
	    return -code error "model load run failed: see $dir/ngspice.out"
	}
    }
    ::uscal::util::median $ts
}

# ::bench::measure --
#
#	One timed char run with an empty cache.  Results: a dictionary wall,
#	processes, trantime (summed), floor, ratio.

proc ::bench::measure {name corners jobs load} {
    set dir [file join $::root build bench $name]
    file delete -force $dir
    set ::env(USCAL_CACHE) [file join $dir cache]
    set t0 [clock milliseconds]
    ::uscal::char::run [dict create kit sky130A corners $corners cells {} \
	out [file join $dir out] jobs $jobs variants plain celldir {}]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set tran 0.0
    set n 0
    foreach f [glob [file join $dir out runs * ngspice.out]] {
	set text [::uscal::util::readfile $f]
	set ts [regexp -all -inline -line {^Transient analysis time = ([0-9.eE+-]+)} $text]
	if {![llength $ts]} {
	    return -code error "$f: no transient time printed"
	}
	set tran [expr {$tran + [lindex $ts end]}]
	incr n
    }
    set floor [expr {($tran + $n * $load) / $jobs}]
    dict create wall $wall processes $n trantime $tran floor $floor \
	ratio [expr {$wall / $floor}]
}

proc ::bench::main {jobs} {
    variable one
    variable four
    set kit [::uscal::kit::load sky130A]
    ::uscal::runner::configure -quiet 1
    set load [load_time $kit ss [file join $::root build bench load]]
    set a [measure one $one $jobs $load]
    set b [measure four $four $jobs $load]
    puts "bench: default cells, plain netlists, $jobs ngspice processes at once,\
	empty cache; model load (start + ss section) [format %.2f $load] s"
    puts [format "%-28s %8s %10s %14s %9s %7s" run wall processes "transient (s)" floor ratio]
    foreach {label r} [list "one corner ([join $one ,])" $a \
			  "four corners, one run" $b] {
	puts [format "%-28s %8.1f %10d %14.1f %9.1f %7.2f" [string range $label 0 27] \
	    [dict get $r wall] [dict get $r processes] [dict get $r trantime] \
	    [dict get $r floor] [dict get $r ratio]]
    }
    puts "four corners: [join $four {, }]"
    puts [format "wall of four corners / wall of one: %.2f" \
	[expr {[dict get $b wall] / [dict get $a wall]}]]
}

::bench::main [expr {[llength $argv] ? [lindex $argv 0] : 2}]
