# ci_items.test --
#
#	The check that a run of every test file ran each of the statement's
#	CI items (ci_items.tcl, checked at the end of tests/all.tcl): it
#	passes a run in which every file ran tests, and names the item of a
#	planted file that ran none, once for each file the items name; a
#	file named by the items exists among the test files.  The budget
#	line of FIGURES.md: the measured time within the budget, and a line
#	just past it, with no time, with a command not pinned to two cores,
#	with HOME kept, not running .ci/run, missing or doubled, each
#	refused.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] ci_items.tcl]

namespace eval ::ciTest {
    variable here [file dirname [file normalize [info script]]]
    variable files [lmap f [lsort [glob -directory $here *.test]] {file tail $f}]
    variable all {}
    foreach f $files {
	dict set all $f 3
    }
    variable named {}
    dict for {item fs} [::uscal::ci::items] {
	foreach f $fs {
	    if {$f ni $named} {
		lappend named $f
	    }
	}
    }
}

test ci_items-1.1 {a run in which every file ran tests carries every item} -body {
    ::uscal::ci::missing $::ciTest::all
} -result {}

test ci_items-1.2 {every file the items name is a test file} -body {
    lmap f $::ciTest::named {expr {$f in $::ciTest::files ? [continue] : $f}}
} -result {}

test ci_items-1.3 {each named file planted as having run no test fails the check on the items it carries, and only those} -body {
    set bad {}
    foreach f $::ciTest::named {
	set want {}
	dict for {item fs} [::uscal::ci::items] {
	    if {$f in $fs} {
		lappend want "$item ($f did not run)"
	    }
	}
	set got [::uscal::ci::missing [dict replace $::ciTest::all $f 0]]
	if {$got ne $want} {
	    lappend bad "$f: $got"
	}
    }
    set bad
} -result {}

test ci_items-1.4 {a named file absent from the run fails the check} -body {
    llength [::uscal::ci::missing [dict remove $::ciTest::all yosys.test]]
} -result 1

test ci_items-1.5 {the items: the statement's seven} -body {
    dict size [::uscal::ci::items]
} -result 7

test ci_items-1.6 {the verdict on a run of every file: seven of seven} -body {
    ::uscal::ci::verdict $::ciTest::all
} -result {1 {CI items run: 7 of 7}}

test ci_items-1.7 {the verdict on a run in which yosys.test ran no test: fails, naming its item} -body {
    ::uscal::ci::verdict [dict replace $::ciTest::all yosys.test 0]
} -result {0 {CI items not run: Yosys maps a small design onto the written library (yosys.test did not run)}}

# ---------------------------------------------------------------------
# The budget line.

namespace eval ::ciTest {
    variable figures [::uscal::util::readfile \
	[file join [file dirname $here] FIGURES.md]]
    variable cmd {time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run}
}

# ::ciTest::line --  a FIGURES.md text whose budget line is the one given.
proc ::ciTest::line {time {command {}}} {
    if {$command eq {}} {
	set command $::ciTest::cmd
    }
    return "# Figures\n\nCI wall time on two cores: $time, measured by `$command` on a\
	clean clone.\n\n| # | what |\n"
}

test ci_items-2.1 {the budget: 30 minutes on two cores} -body {
    ::uscal::ci::limit
} -result 1800

test ci_items-2.2 {FIGURES.md's budget line: CI's measured time within the budget} -body {
    set s [::uscal::ci::budget $::ciTest::figures [::uscal::ci::limit]]
    expr {$s > 0 && $s <= 1800}
} -result 1

test ci_items-2.3 {a budget line of 30 min 0 s passes} -body {
    ::uscal::ci::budget [::ciTest::line "30 min 0 s"] 1800
} -result 1800

test ci_items-2.4 {a budget line of 30 min 1 s fails, naming the line and the budget} -body {
    ::uscal::ci::budget [::ciTest::line "30 min 1 s"] 1800
} -returnCodes error -result {FIGURES.md line 3: CI took 30 min 1 s on two cores, past the budget of 30 min 0 s}

test ci_items-2.5 {a budget line with no time is refused} -body {
    ::uscal::ci::budget [::ciTest::line "about twenty minutes"] 1800
} -returnCodes error -match glob -result {FIGURES.md line 3: the budget line gives no time*}

test ci_items-2.6 {a budget line whose seconds are past 59 is refused} -body {
    ::uscal::ci::budget [::ciTest::line "20 min 75 s"] 1800
} -returnCodes error -match glob -result {FIGURES.md line 3: the budget line gives no time*}

test ci_items-2.7 {a command not pinned to two cores is refused} -body {
    ::uscal::ci::budget [::ciTest::line "20 min 0 s" \
	{time HOME=$(mktemp -d) bash .ci/run}] 1800
} -returnCodes error -match glob -result {*not pinned to two cores*}

test ci_items-2.8 {a command pinned to other cores than two is refused} -body {
    ::uscal::ci::budget [::ciTest::line "20 min 0 s" \
	{time HOME=$(mktemp -d) taskset -c 0-3 bash .ci/run}] 1800
} -returnCodes error -match glob -result {*not pinned to two cores*}

test ci_items-2.9 {a command run with the user's HOME is refused} -body {
    ::uscal::ci::budget [::ciTest::line "20 min 0 s" \
	{time taskset -c 0,1 bash .ci/run}] 1800
} -returnCodes error -match glob -result {*not run with an empty HOME*}

test ci_items-2.10 {a command that is not .ci/run is refused} -body {
    ::uscal::ci::budget [::ciTest::line "20 min 0 s" \
	{time HOME=$(mktemp -d) taskset -c 0,1 make check}] 1800
} -returnCodes error -match glob -result {*not running .ci/run*}

test ci_items-2.13 {minutes and seconds with leading zeros are decimal: 08 min 05 s is 485 s, 031 min 0 s past the budget} -body {
    list [::uscal::ci::budget [::ciTest::line "08 min 05 s"] 1800] \
	[catch {::uscal::ci::budget [::ciTest::line "031 min 0 s"] 1800} msg] $msg
} -result {485 1 {FIGURES.md line 3: CI took 31 min 0 s on two cores, past the budget of 30 min 0 s}}

test ci_items-2.11 {a text with no budget line is refused} -body {
    ::uscal::ci::budget "# Figures\n\n| # | what |\n" 1800
} -returnCodes error -match glob -result {FIGURES.md: no budget line*}

test ci_items-2.12 {a text with two budget lines is refused} -body {
    ::uscal::ci::budget "[::ciTest::line {20 min 0 s}][::ciTest::line {21 min 0 s}]" 1800
} -returnCodes error -result {FIGURES.md: budget lines at lines 3, 8; one is wanted}

cleanupTests
