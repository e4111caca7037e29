# common.tcl --
#
#	Sourced by the test files: loads the package and provides the one
#	characterisation run that several files check (the default cell set
#	at the kit's typical corner, plain and extracted), made once per
#	test run into the test output folder.
#
#	Output goes to $USCAL_TEST_OUT, else build/test under the project.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal

namespace eval ::uscal::test {
    variable out
    if {[info exists ::env(USCAL_TEST_OUT)] && $::env(USCAL_TEST_OUT) ne ""} {
	set out [file normalize $::env(USCAL_TEST_OUT)]
    } else {
	set out [file join $::uscal::root build test]
    }
    variable cases [file join $::uscal::root tests cases]
    variable jobs 2
    if {[info exists ::env(USCAL_JOBS)]} {
	set jobs $::env(USCAL_JOBS)
    }
}

# ::uscal::test::char --
#
#	The shared run's result (see char::run), made on first call.

proc ::uscal::test::char {} {
    variable out
    variable jobs
    variable charres
    if {![info exists charres]} {
	set charres [::uscal::char::run [dict create kit sky130A corner {} \
	    cells {} out [file join $out char] jobs $jobs \
	    variants {plain extracted} celldir {}]]
    }
    return $charres
}

# ::uscal::test::corners --
#
#	The shared run at other corners, made on first call: a fixed sample
#	of three shipped corners other than the typical one (one each of
#	tt, ff and ss) and one off-grid corner (tt at 1.47 V and 63 C), two
#	cells, plain and extracted, in one char run (the tt process covers
#	both tt corners).  Results: as char::run.

namespace eval ::uscal::test {
    variable sampleCorners {tt_100C_1v80 ff_n40C_1v95 ss_100C_1v60}
    variable sampleCells {usc_inv_1 usc_nand2_2}
    variable offgrid {process tt vdd 1.47 temp 63}
}

proc ::uscal::test::corners {} {
    variable out
    variable jobs
    variable cornersres
    variable sampleCorners
    variable sampleCells
    variable offgrid
    if {![info exists cornersres]} {
	set cornersres [::uscal::char::run [dict merge [dict create kit sky130A \
	    corners $sampleCorners cells $sampleCells \
	    out [file join $out corners] jobs $jobs \
	    variants {plain extracted} celldir {}] $offgrid]]
    }
    return $cornersres
}

# ::uscal::test::cells --
#
#	The default cells of the shared run as cell dictionaries (name ->
#	cell), with the netlists of a variant: plain (cells/sky130A) or
#	extracted (the twins' layouts, as the shared run extracted them).

proc ::uscal::test::cells {variant} {
    variable cellsOf
    if {![info exists cellsOf($variant)]} {
	set kit [::uscal::kit::load sky130A]
	set cs [lmap n [dict get $kit default_cells] {
	    ::uscal::cells::load [::uscal::cells::path sky130A $n]
	}]
	if {$variant eq "extracted"} {
	    set cs [::uscal::char::Extracted $kit $cs]
	}
	set cellsOf($variant) {}
	foreach c $cs {
	    dict set cellsOf($variant) [dict get $c name] $c
	}
    }
    return $cellsOf($variant)
}

# ::uscal::test::dir --  a fresh folder under the test output.

proc ::uscal::test::dir {name} {
    variable out
    set d [file join $out $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# ::uscal::test::scaleproof --
#
#	The shared hold-out proof of scale, made on first call: two cells,
#	plain netlists, process tt, at two (V, T) points drawn with the
#	proof's seed (scaleproof::points) and at tt_063C_1v47, the off-grid
#	corner whose hand-written decks the independent check runs (chosen
#	for issue 6, before scale existed).  Each point gets a scale run
#	with the defaults and a direct char run.  Results: as
#	scaleproof::run.

namespace eval ::uscal::test {
    variable scaleCells {usc_inv_1 usc_nand2_2}
    variable scaleSeed 2027
    variable scaleHeld 2
    variable scaleExtra {1.47 63}
}

proc ::uscal::test::scaleproof {} {
    variable out
    variable jobs
    variable scaleres
    variable scaleCells
    variable scaleSeed
    variable scaleHeld
    variable scaleExtra
    if {![info exists scaleres]} {
	set kit [::uscal::kit::load sky130A]
	set pts [::uscal::scaleproof::points $kit tt $scaleHeld $scaleSeed]
	lappend pts $scaleExtra
	set scaleres [::uscal::scaleproof::run [dict create kit sky130A process tt \
	    cells $scaleCells variants plain jobs $jobs] $pts [file join $out scale]]
    }
    return $scaleres
}
