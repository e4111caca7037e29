# ci_items.tcl --
#
#	The checks the statement asks CI to run on every landing, each with
#	the test files that carry it.  tests/all.tcl checks, in a run of
#	every file, that each of these files ran tests (a file that stopped
#	with an error, or ran none, does not count).  Also the check of the
#	budget line in FIGURES.md: CI's measured wall time on two cores.
#	Sourced by all.tcl and ci_items.test.

namespace eval ::uscal::ci {
    # CI's budget on two cores, in seconds: 30 minutes, half the
    # statement's 60, so that the checks still to come have room.
    variable limit 1800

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
	    {cover.test cover_corners.test scale.test sta.test}
	"the planted faults, each caught by a value on its arc"
	    {faults.test merge_fault.test grid.test minmax.test mutants.test}
    }
}

# ::uscal::ci::items --
#
#	The statement's CI items.  Results: a dictionary item -> the test
#	files that carry it.

proc ::uscal::ci::items {} {
    variable items
    return $items
}

# ::uscal::ci::limit --  CI's budget on two cores, in seconds.

proc ::uscal::ci::limit {} {
    variable limit
    return $limit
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

# ::uscal::ci::verdict --
#
#	The check of a run of every file.  Arguments: as ci::missing.
#	Results: {ok line}: ok 1 when every item ran, and the line to print
#	("CI items run: N of N", or "CI items not run: " and the items
#	left out).

proc ::uscal::ci::verdict {ran} {
    set absent [missing $ran]
    if {[llength $absent]} {
	return [list 0 "CI items not run: [join $absent {; }]"]
    }
    set n [dict size [items]]
    list 1 "CI items run: $n of $n"
}

# ::uscal::ci::budget --
#
#	The budget line of FIGURES.md's header text, checked: one line
#
#	    CI wall time on two cores: M min S s, measured by `COMMAND` ...
#
#	whose COMMAND runs .ci/run pinned to two cores with an empty HOME
#	(`taskset -c 0,1`, `HOME=$(mktemp -d)`, `bash .ci/run`), and whose
#	time is at most the limit.  Arguments: the text of FIGURES.md, the
#	limit in seconds.  Results: the measured time in seconds.  Errors:
#	no budget line, or more than one; a line with no time, or a time of
#	zero (no run measured); a command not pinned to two cores, with
#	HOME set, or not running .ci/run; a time past the limit; each
#	naming the line.

proc ::uscal::ci::budget {text limit} {
    set prefix "CI wall time on two cores:"
    set lines {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {[string match "$prefix*" $line]} {
	    lappend lines $n $line
	}
    }
    if {![llength $lines]} {
	return -code error "FIGURES.md: no budget line (\"$prefix M min S s,\
	    measured by `COMMAND`\")"
    }
    if {[llength $lines] > 2} {
	return -code error "FIGURES.md: budget lines at lines\
	    [join [dict keys $lines] {, }]; one is wanted"
    }
    lassign $lines n line
    set rest [string range $line [string length $prefix] end]
    # scan reads "08" as 8, where expr and format would take it for octal.
    if {![regexp {^\s*(\d+) min (\d+) s\M} $rest -> m sec]
	    || [scan $m %d m] != 1 || [scan $sec %d sec] != 1 || $sec > 59} {
	return -code error "FIGURES.md line $n: the budget line gives no time\
	    as \"M min S s\": $line"
    }
    if {![regexp {measured by `([^`]+)`} $rest -> cmd]} {
	return -code error "FIGURES.md line $n: the budget line names no command\
	    (\"measured by `COMMAND`\")"
    }
    foreach {re what} {
	{(^|\s)taskset -c 0,1\s} "pinned to two cores (taskset -c 0,1)"
	{(^|\s)HOME=\$\(mktemp -d\)\s} "run with an empty HOME (HOME=\$(mktemp -d))"
	{(^|\s)bash \.ci/run$} "running .ci/run"
    } {
	if {![regexp $re $cmd]} {
	    return -code error "FIGURES.md line $n: the budget's command is not\
		$what: $cmd"
	}
    }
    set secs [expr {60 * $m + $sec}]
    if {$secs == 0} {
	return -code error "FIGURES.md line $n: the budget line gives a time of\
	    0 min 0 s, which no run measured: $line"
    }
    if {$secs > $limit} {
	return -code error [format "FIGURES.md line %d: CI took %d min %d s on\
	    two cores, past the budget of %d min %d s" $n $m $sec \
	    [expr {$limit / 60}] [expr {$limit % 60}]]
    }
    return $secs
}
