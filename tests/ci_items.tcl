# ci_items.tcl --
#
#	The checks the statement asks CI to run on every landing, each with
#	the test files that carry it.  tests/all.tcl checks, in a run of
#	every file, that each of these files ran tests (a file that stopped
#	with an error, or ran none, does not count).  Sourced by all.tcl and
#	ci_items.test.

namespace eval ::uscal::ci {
    # item -> the test files that carry it.
    variable items {
	"ngspice on a fixed sample, the models written afresh"
	    {char.test char_corners.test}
	"OpenSTA reads every Liberty and SDF written, no error or warning"
	    {sta.test sta_corners.test scale.test}
	"Yosys maps a small design onto the written library"
	    {yosys.test}
	"a model neither tool reads played back in ngspice against the transistor netlist"
	    {playback.test}
	"the reference bound against the kit's shipped tables (25 % plain, 10 % extracted)"
	    {char.test char_corners.test}
	"the independent reference: direct transistor-level runs, points the fit never saw, whole paths"
	    {indep.test indep_corner.test scale.test sta.test}
	"the planted faults, each caught by a value on its arc"
	    {faults.test scale.test}
    }
}

# ::uscal::ci::missing --
#
#	The items a run left out.  Arguments: a dictionary file tail ->
#	number of tests it ran (files that stopped with an error left
#	out).  Results: a list of "item (files)" for each item one of
#	whose files ran no test.

proc ::uscal::ci::missing {ran} {
    variable items
    set out {}
    foreach {item files} $items {
	set absent {}
	foreach f $files {
	    if {![dict exists $ran $f] || [dict get $ran $f] < 1} {
		lappend absent $f
	    }
	}
	if {[llength $absent]} {
	    lappend out "$item ([join $absent {, }] did not run)"
	}
    }
    return $out
}
