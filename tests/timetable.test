# timetable.test --
#
#	The test run's time table (timetable.tcl): its check finds a test
#	file or a shared run without a row, and passes a table that has
#	them all; a measure nested in another gets a row of its own, and
#	the outer row keeps only the rest, so that the rows add up to the
#	whole; the printed table has a line per row and a total.  The check
#	itself runs at the end of tests/all.tcl over the run's own table.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::ttTest {
    variable here [file dirname [file normalize [info script]]]
    # A table with a row for every test file and every declared shared
    # run, as a whole run makes it.
    variable files [lmap f [lsort [glob -directory $here *.test]] {file tail $f}]
    variable shared [::uscal::timetable::declared]
    variable rows [concat \
	[lmap f $files {list file $f 1.0 1.0 0 0 0.0}] \
	[lmap s $shared {list shared $s 1.0 1.0 1 10 1.0}]]
}

# ::ttTest::aside / back --
#	Set the run's own table aside for a test that measures, and put it
#	back, so that the test's rows and time touch neither this file's
#	row nor the table all.tcl prints.
proc ::ttTest::aside {} {
    variable saved [::uscal::timetable::state]
}
proc ::ttTest::back {} {
    variable saved
    ::uscal::timetable::restore $saved
}

test timetable-1.1 {a table with every file and shared run passes the check} -body {
    ::uscal::timetable::missing $::ttTest::rows $::ttTest::files $::ttTest::shared
} -result {}

test timetable-1.2 {a planted test file that the table misses fails the check, naming it} -body {
    ::uscal::timetable::missing $::ttTest::rows [concat $::ttTest::files planted.test] \
	$::ttTest::shared
} -result {{file planted.test}}

test timetable-1.3 {each shared run dropped from the table in turn fails the check, naming it; the others pass} -body {
    set out {}
    foreach s $::ttTest::shared {
	set rows [lsearch -all -inline -not -exact -index 1 $::ttTest::rows $s]
	lappend out [::uscal::timetable::missing $rows $::ttTest::files $::ttTest::shared]
    }
    expr {$out eq [lmap s $::ttTest::shared {list "shared $s"}]}
} -result 1

test timetable-1.4 {a file's row under the kind shared does not stand for the file} -body {
    set rows [lmap r $::ttTest::rows {
	expr {[lindex $r 1] eq "char.test" ? [lreplace $r 0 0 shared] : $r}
    }]
    ::uscal::timetable::missing $rows $::ttTest::files $::ttTest::shared
} -result {{file char.test}}

test timetable-1.5 {the shared runs the check expects: the characterisation at tt, the corner sample, the extraction, the scale proof and the fault runs} -body {
    lsort $::ttTest::shared
} -result {char corners extraction faults scaleproof}

test timetable-2.1 {a nested measure gets its own row and the outer row only the rest: the rows add up to the whole} -setup ::ttTest::aside -body {
    set t0 [clock milliseconds]
    set r [::uscal::timetable::measure file outer.test {
	after 120
	::uscal::timetable::measure shared inner {
	    after 200
	    set x inner-result
	}
    }]
    set whole [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rows [::uscal::timetable::rows]
    lassign [lsearch -inline -index 1 $rows inner] - - inner
    lassign [lsearch -inline -index 1 $rows outer.test] - - outer
    # Each row has at least its own sleep; counted twice, the inner
    # sleep would put the sum 0.2 s over the whole.
    list $r [lmap x $rows {lrange $x 0 1}] [expr {$inner >= 0.2}] \
	[expr {$outer >= 0.12}] [expr {abs($inner + $outer - $whole) < 0.05}]
} -cleanup ::ttTest::back -result {inner-result {{shared inner} {file outer.test}} 1 1 1}

test timetable-2.2 {an error inside a measure passes through, with its row added} -setup ::ttTest::aside -body {
    set rc [catch {::uscal::timetable::measure file broken.test {error "planted"}} msg]
    list $rc $msg [lmap x [::uscal::timetable::rows] {lrange $x 0 1}]
} -cleanup ::ttTest::back -result {1 planted {{file broken.test}}}

test timetable-2.5 {a child's CPU time under leave_out is in no row; the same child outside it is} -setup ::ttTest::aside -body {
    # A fixed amount of work (about a second of CPU), however busy the
    # machine is.
    set burn {for {set i 0} {$i < 4000000} {incr i} {}}
    ::uscal::timetable::measure file in.test {
	exec [info nameofexecutable] << $burn
    }
    ::uscal::timetable::measure file out.test {
	::uscal::timetable::leave_out {
	    exec [info nameofexecutable] << $burn
	}
    }
    lassign [::uscal::timetable::rows] in out
    list [expr {[lindex $in 3] >= 0.5}] [expr {[lindex $out 3] < 0.1}]
} -cleanup ::ttTest::back -result {1 1}

test timetable-2.3 {the printed table: a header, a line per row, shared runs first, and a total} -body {
    set t [::uscal::timetable::format_table {
	{file a.test 2.0 3.0 0 0 0.0} {shared char 10.0 19.5 12 2548 19.0}
	{file b.test 1.5 1.0 2 9 0.8}}]
    set lines [split $t \n]
    list [llength $lines] [lindex $lines 0 1] [lrange [lindex $lines 1] 0 1] \
	[lrange [lindex $lines end] 0 5]
} -result {5 name {shared char} {total 13.5 23.5 14 2557 19.8}}

test timetable-2.4 {the ngspice counters grow by the processes, points and CPU of a run} -body {
    set c0 [::uscal::runner::counters]
    set lib [::runner_test::lib timetable]
    lassign [::runner_test::run $lib [list [::runner_test::job $lib tt1 typ 1 3] \
	[::runner_test::job $lib tt2 typ 1 4]] 2] n
    set c1 [::uscal::runner::counters]
    list $n [expr {[dict get $c1 processes] - [dict get $c0 processes]}] \
	[expr {[dict get $c1 points] - [dict get $c0 points]}] \
	[expr {[dict get $c1 cpu] >= [dict get $c0 cpu]}]
} -setup {
    source [file join $::ttTest::here runner_common.tcl]
} -result {2 2 7 1}

cleanupTests
