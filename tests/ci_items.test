# ci_items.test --
#
#	The check that a run of every test file ran each of the statement's
#	CI items (ci_items.tcl, checked at the end of tests/all.tcl): it
#	passes a run in which every file ran tests, and names the item of a
#	planted file that ran none, once for each file the items name; a
#	file named by the items exists among the test files.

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
    foreach {item fs} $::uscal::ci::items {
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
	foreach {item fs} $::uscal::ci::items {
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
    expr {[llength $::uscal::ci::items] / 2}
} -result 7

cleanupTests
