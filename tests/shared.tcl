# shared.tcl --
#
#	The maker of the shared runs (common.tcl), started by tests/all.tcl
#	beside the test files: it makes each run it is named, in order, and
#	writes into DIR, for each, NAME.rows (its time table rows) and then
#	NAME.result ({code value}: 0 and the run's result, or 1 and its
#	error), each through a temporary file and a rename, so that a file
#	waiting for NAME never reads half of it.  One run's error does not
#	stop the next.
#
#	Usage: tclsh tests/shared.tcl DIR NAME ...
#	(NAME: extraction, char, corners or scaleproof.)  Exit status 0.

set ::env(USCAL_SHARED) ""
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::uscal::test::maker 1

set dir [lindex $argv 0]
foreach name [lrange $argv 1 end] {
    set before [llength [::uscal::timetable::rows]]
    set code [catch {::uscal::test::$name} value]
    ::uscal::util::writefile [file join $dir $name.rows] \
	[lrange [::uscal::timetable::rows] $before end]
    if {$code} {
	# shared's message, without its "shared run NAME: " prefix.
	regsub "^shared run $name: " $value {} value
	puts "shared run $name failed: $value"
    }
    ::uscal::util::writefile [file join $dir $name.result] [list $code $value]
}
exit 0
