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
#	maker has not finished.  Every ngspice process of the run, the
#	maker's and the files', takes a slot of one pool of as many slots
#	as the cores (runner.tcl).  The maker's progress lines are printed
#	after the files' output.
#
#	Before the closing line it prints the time table (timetable.tcl):
#	a row per test file and per shared run, and a check that no file
#	and, in a run of every file, no declared shared run lacks its row;
#	in a run of every file, it checks too that each of the statement's
#	CI items (ci_items.tcl) ran.  Exit status 1 on any failure.
#
#	The run's own state lives in namespace ::uscal::all, out of reach
#	of the test files, which run at the global level.
#
#	Usage: tclsh tests/all.tcl ?FILE.test ...?

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::uscal::all {
    variable here [file dirname [file normalize [info script]]]
    # The maker's runs, in the order it makes them.
    variable order {extraction char corners scaleproof}
    # file tail -> tests it ran (a file that stopped with an error: 0).
    variable ran {}
    variable fileErrors {}
    variable current {}
    array set total {Passed 0 Failed 0 Skipped 0 Total 0}
}
source [file join $::uscal::all::here timetable.tcl]
source [file join $::uscal::all::here ci_items.tcl]
lappend auto_path [file join [file dirname $::uscal::all::here] lib]
package require uscal
configure -verbose e

# ::uscal::all::needs --
#
#	The shared runs a test file names (common.tcl's accessors), in the
#	maker's order.

proc ::uscal::all::needs {file} {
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

# ::uscal::all::order_files --
#
#	The files in the order they run: by the place in the maker's order
#	of the last shared run each names (none first); lsort is stable, so
#	the files of one place keep theirs.  Results: {files wanted}, wanted
#	the shared runs the files name.

proc ::uscal::all::order_files {files} {
    variable order
    set level {}
    set wanted {}
    foreach f $files {
	set n [needs $f]
	dict set level $f [tcl::mathfunc::max 0 {*}[lmap x $n {expr {[lsearch $order $x] + 1}}]]
	lappend wanted {*}$n
    }
    list [lsort -command [list apply {{level a b} {
	expr {[dict get $level $a] - [dict get $level $b]}
    }} $level] $files] $wanted
}

# ::uscal::all::start_maker --
#
#	The pool of job slots, and the maker of the shared runs wanted (the
#	extraction first when char or corners is).  Results: the runs the
#	maker makes, in order.

proc ::uscal::all::start_maker {sharedDir wanted} {
    variable order
    variable here
    variable maker
    file delete -force $sharedDir
    file mkdir $sharedDir
    if {"char" in $wanted || "corners" in $wanted} {
	lappend wanted extraction
    }
    set makes [lmap x $order {expr {$x in $wanted ? $x : [continue]}}]
    # One pool of job slots for every ngspice process of the run: as
    # many as the cores ($USCAL_JOBS where set, the files' job count).
    file mkdir [file join $sharedDir slots]
    ::uscal::util::writefile [file join $sharedDir slots count] \
	[expr {[info exists ::env(USCAL_JOBS)] ? $::env(USCAL_JOBS) : [::uscal::util::cores]}]\n
    set ::env(USCAL_SLOTS) [file join $sharedDir slots]
    if {![llength $makes]} {
	return {}
    }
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
    fileevent $maker readable ::uscal::all::MakerOutput
    return $makes
}

# MakerOutput --  the maker's pipe: at its end, the maker has ended.

proc ::uscal::all::MakerOutput {} {
    variable maker
    read $maker
    if {[eof $maker]} {
	# The maker's CPU is in its own rows, not in the row of the file
	# that runs when it ends.
	::uscal::timetable::leave_out {
	    fconfigure $maker -blocking 1
	    catch {close $maker}
	}
	variable makerEnded 1
    }
}

# ::uscal::all::maker_ended --
#
#	Whether the maker of the shared runs has ended.  Results: 1 or 0.

proc ::uscal::all::maker_ended {} {
    variable makerEnded
    info exists makerEnded
}

# ::uscal::all::finish_maker --
#
#	Waits for the maker's end, prints its output and adds its rows to
#	the time table.

proc ::uscal::all::finish_maker {sharedDir makes} {
    if {![llength $makes]} {
	return
    }
    while {![maker_ended]} {
	vwait ::uscal::all::makerEnded
    }
    puts "\n== shared runs, made beside the test files: [join $makes {, }]"
    puts -nonewline [::uscal::util::readfile [file join $sharedDir maker.log]]
    foreach name $makes {
	if {![catch {::uscal::util::readfile [file join $sharedDir $name.rows]} rows]} {
	    ::uscal::timetable::add $rows
	}
    }
}

# ::uscal::all::run_files --  sources each file, measured, counting its tests.

proc ::uscal::all::run_files {files} {
    variable ran
    variable fileErrors
    variable current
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
}

# ::uscal::all::count_file --
#
#	Adds the counts of the file that has just run to the run's.
#	Arguments: tcltest's numTests as a list (Passed, Failed, Skipped
#	and Total, each with its count).  Results: none.

proc ::uscal::all::count_file {counts} {
    variable total
    variable ran
    variable current
    foreach {k n} $counts {
	incr total($k) $n
    }
    dict incr ran $current [dict get $counts Total]
    return
}

# cleanupTests, at the end of each file, reports that file's counts to
# this hook before it resets them.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    ::uscal::all::count_file [array get numTests]
}

# ::uscal::all::verdict --
#
#	The time table and the run's own checks (the table's rows; in a
#	run of every file, the CI items), then the closing line.  Results:
#	the exit status.

proc ::uscal::all::verdict {files everyFile start} {
    variable total
    variable ran
    variable fileErrors
    set rows [::uscal::timetable::rows]
    puts "\n== time table (wall and CPU seconds; CPU counts every child process;\
	the shared runs' rows are the maker's, beside the files)"
    puts [::uscal::timetable::format_table $rows]
    puts [format "elapsed: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    # Every file that ran and, when every file ran, every shared run
    # common.tcl declares has its row.
    set missing [::uscal::timetable::missing $rows [lmap f $files {file tail $f}] \
	[expr {$everyFile ? [::uscal::timetable::declared] : {}}]]
    if {[llength $missing]} {
	puts "time table: no row for [join $missing {, }]"
	incr total(Failed)
    } else {
	incr total(Passed)
    }
    # The statement's CI items, in a run of every file: each carried by
    # files that ran tests.
    if {$everyFile} {
	lassign [::uscal::ci::verdict $ran] ok line
	puts $line
	incr total([expr {$ok ? "Passed" : "Failed"}])
    }
    set failed [expr {$total(Failed) + $total(Skipped) + [llength $fileErrors]}]
    if {[llength $fileErrors]} {
	puts "test files that stopped with an error: [join $fileErrors {, }]"
    }
    puts ""
    puts "$total(Passed) passed, $failed failed"
    expr {$failed > 0 || $total(Total) == 0}
}

# ::uscal::all::main --  the run: argv the files to run (none: every one).

proc ::uscal::all::main {argv} {
    variable here
    set start [clock milliseconds]
    set files [lmap f $argv {file join $here $f}]
    set everyFile [expr {![llength $files]}]
    if {$everyFile} {
	set files [lsort [glob -directory $here *.test]]
    }
    lassign [order_files $files] files wanted
    if {[info exists ::env(USCAL_TEST_OUT)] && $::env(USCAL_TEST_OUT) ne ""} {
	set testOut [file normalize $::env(USCAL_TEST_OUT)]
    } else {
	set testOut [file join [file dirname $here] build test]
    }
    set sharedDir [file join $testOut shared]
    set makes [start_maker $sharedDir $wanted]
    run_files $files
    finish_maker $sharedDir $makes
    verdict $files $everyFile $start
}

exit [::uscal::all::main $argv]
