# all.tcl --
#
#	Runs the tests/*.test files in this one interpreter (so that the
#	shared characterisation run of common.tcl is made once) and ends
#	with the line "N passed, N failed".  A test file that stops with an
#	error counts as one failure; a skipped test counts as a failure too,
#	since nothing may be skipped.  Exit status 1 on any failure.
#
#	Usage: tclsh tests/all.tcl ?FILE.test ...?

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -verbose e
set files [lmap f $argv {file join $here $f}]
if {![llength $files]} {
    set files [lsort [glob -directory $here *.test]]
}

# cleanupTests, at the end of each file, reports that file's counts to
# this hook before it resets them.
array set total {Passed 0 Failed 0 Skipped 0 Total 0}
proc ::tcltest::cleanupTestsHook {} {
    foreach k {Passed Failed Skipped Total} {
	incr ::total($k) $::tcltest::numTests($k)
    }
}
set fileErrors {}
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} msg]} {
	puts "Test file error in [file tail $f]: $msg"
	lappend fileErrors [file tail $f]
    }
}
set failed [expr {$total(Failed) + $total(Skipped) + [llength $fileErrors]}]
if {[llength $fileErrors]} {
    puts "test files that stopped with an error: [join $fileErrors {, }]"
}
puts ""
puts "$total(Passed) passed, $failed failed"
exit [expr {$failed > 0 || $total(Total) == 0}]
