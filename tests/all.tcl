# all.tcl --
#
#	Runs the tests/*.test files in this one interpreter and ends with
#	the line "N passed, N failed".  A test file that stops with an
#	error counts as one failure; a skipped test counts as a failure too,
#	since nothing may be skipped.
#
#	The shared runs of common.tcl (the characterisation at the typical
#	corner, the corner sample, the scale proof, and the extraction they
#	start from) are made once, by a maker process (tests/shared.tcl)
#	started first, while the files that need none of them run here;
#	the files run in the order of the last shared run they name
#	(none, char, corners, scaleproof), and a file waits for a run the
#	maker has not finished.  The maker's progress lines are printed
#	after the files' output.
#
#	Before the closing line it prints the time table (timetable.tcl):
#	a row per test file and per shared run, and a check that no file
#	and, in a run of every file, no declared shared run lacks its row;
#	in a run of every file, it checks too that each of the statement's
#	CI items (ci_items.tcl) ran.  Exit status 1 on any failure.
#
#	Usage: tclsh tests/all.tcl ?FILE.test ...?

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here timetable.tcl]
source [file join $here ci_items.tcl]
lappend auto_path [file join [file dirname $here] lib]
package require uscal
configure -verbose e
set files [lmap f $argv {file join $here $f}]
set everyFile [expr {![llength $files]}]
if {$everyFile} {
    set files [lsort [glob -directory $here *.test]]
}
set t0 [clock milliseconds]

# The shared runs a file names (common.tcl's accessors), in the order
# the maker makes them.
set order {extraction char corners scaleproof}
proc needs {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set out {}
    foreach {name re} {char {test::char\M|test::cells (extracted|\$variant)}
		       corners {test::corners\M} scaleproof {test::scaleproof\M}} {
	if {[regexp $re $text]} {
	    lappend out $name
	}
    }
    return $out
}
# A file's level: the place in the maker's order of the last run it
# names (0: none), by which the files run.
set levels {}
set wanted {}
foreach f $files {
    set n [needs $f]
    dict set levels $f [tcl::mathfunc::max 0 {*}[lmap x $n {expr {[lsearch $order $x] + 1}}]]
    lappend wanted {*}$n
}
# (lsort is stable: the files of one level keep their order.)
set files [lsort -command {apply {{a b} {
    expr {[dict get $::levels $a] - [dict get $::levels $b]}
}}} $files]

# The maker: the runs the files need, in the order they are needed.
if {[info exists ::env(USCAL_TEST_OUT)] && $::env(USCAL_TEST_OUT) ne ""} {
    set testOut [file normalize $::env(USCAL_TEST_OUT)]
} else {
    set testOut [file join [file dirname $here] build test]
}
set sharedDir [file join $testOut shared]
file delete -force $sharedDir
file mkdir $sharedDir
# The extraction first, for the char and corner runs to take.
if {"char" in $wanted || "corners" in $wanted} {
    lappend wanted extraction
}
set makes [lmap x $order {expr {$x in $wanted ? $x : [continue]}}]
# One pool of job slots for every ngspice process of the run, the
# maker's and the files' (runner.tcl, Acquire): as many as the cores
# ($USCAL_JOBS where set, as the files' own job count).
file mkdir [file join $sharedDir slots]
set f [open [file join $sharedDir slots count] w]
puts $f [expr {[info exists ::env(USCAL_JOBS)] ? $::env(USCAL_JOBS) : [::uscal::util::cores]}]
close $f
set ::env(USCAL_SLOTS) [file join $sharedDir slots]
if {[llength $makes]} {
    foreach name $makes {
	close [open [file join $sharedDir $name.wanted] w]
    }
    set ::env(USCAL_SHARED) $sharedDir
    # The shell stays until the maker ends, its output in maker.log: the
    # pipe's end of file is the maker's end.
    set maker [open |[list sh -c {"$@" > "$0" 2>&1; echo "exit $?"} \
	[file join $sharedDir maker.log] [info nameofexecutable] \
	[file join $here shared.tcl] $sharedDir {*}$makes] r]
    fconfigure $maker -blocking 0
    namespace eval ::uscal::test {}
    fileevent $maker readable {
	read $maker
	if {[eof $maker]} {
	    # The maker's CPU is in its own rows, not in the file's that
	    # runs when it ends.
	    ::uscal::timetable::leave_out {
		fconfigure $maker -blocking 1
		catch {close $maker}
	    }
	    set ::uscal::test::makerEnded 1
	}
    }
}

# cleanupTests, at the end of each file, reports that file's counts to
# this hook before it resets them.
# ran: file tail -> tests it ran (files that stopped with an error: 0).
array set total {Passed 0 Failed 0 Skipped 0 Total 0}
set ran {}
proc ::tcltest::cleanupTestsHook {} {
    foreach k {Passed Failed Skipped Total} {
	incr ::total($k) $::tcltest::numTests($k)
    }
    dict incr ::ran $::current $::tcltest::numTests(Total)
}
set fileErrors {}
foreach f $files {
    set current [file tail $f]
    puts "== $current"
    if {[catch {::uscal::timetable::measure file $current \
	    [list uplevel #0 [list source $f]]} msg]} {
	puts "Test file error in $current: $msg"
	lappend fileErrors $current
	dict set ran $current 0
    }
}
# The maker's end, its output, and its rows in the time table.
if {[llength $makes]} {
    while {![info exists ::uscal::test::makerEnded]} {
	vwait ::uscal::test::makerEnded
    }
    puts "\n== shared runs, made beside the test files: [join $makes {, }]"
    puts -nonewline [read [set f [open [file join $sharedDir maker.log]]]]
    close $f
    foreach name $makes {
	if {![catch {open [file join $sharedDir $name.rows]} f]} {
	    lappend ::uscal::timetable::rows {*}[read $f]
	    close $f
	}
    }
}

# The time table, and its check: every file that ran and, when every
# file ran, every shared run common.tcl declares has its row.
set rows [::uscal::timetable::rows]
puts "\n== time table (wall and CPU seconds; CPU counts every child process;\
    the shared runs' rows are the maker's, beside the files)"
puts [::uscal::timetable::format_table $rows]
puts [format "elapsed: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
set missing [::uscal::timetable::missing $rows [lmap f $files {file tail $f}] \
    [expr {$everyFile ? [dict keys $::uscal::timetable::shared] : {}}]]
if {[llength $missing]} {
    puts "time table: no row for [join $missing {, }]"
    incr total(Failed)
} else {
    incr total(Passed)
}
# The statement's CI items, in a run of every file: each carried by
# files that ran tests.
if {$everyFile} {
    set absent [::uscal::ci::missing $ran]
    if {[llength $absent]} {
	puts "CI items not run: [join $absent {; }]"
	incr total(Failed)
    } else {
	puts "CI items run: [expr {[llength $::uscal::ci::items] / 2}] of\
	    [expr {[llength $::uscal::ci::items] / 2}]"
	incr total(Passed)
    }
}
set failed [expr {$total(Failed) + $total(Skipped) + [llength $fileErrors]}]
if {[llength $fileErrors]} {
    puts "test files that stopped with an error: [join $fileErrors {, }]"
}
puts ""
puts "$total(Passed) passed, $failed failed"
exit [expr {$failed > 0 || $total(Total) == 0}]
