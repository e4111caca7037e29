# common.tcl --
#
#	Sourced by the test files: loads the package and provides the
#	shared runs that several files check (the default cell set at the
#	kit's typical corner, plain and extracted; the corner sample; the
#	scale proof; the layouts' extraction), each made once per test run
#	into the test output folder.  When tests/all.tcl runs the files, a
#	maker process beside them (tests/shared.tcl) makes the shared runs
#	the files need while the files that need none run, and a file that
#	asks for one waits for the maker's result; a file sourced on its own
#	makes what it asks for itself.
#
#	Output goes to $USCAL_TEST_OUT, else build/test under the project.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal
if {[info commands ::uscal::timetable::measure] eq {}} {
    source [file join [file dirname [file normalize [info script]]] timetable.tcl]
}
::uscal::timetable::declare extraction "the twins' layouts of the shared runs' cells, extracted once in each RC style"
::uscal::timetable::declare char "the default cells at the typical corner, plain and extracted"
::uscal::timetable::declare corners "the corner sample: two cells at three shipped corners and one off-grid"
::uscal::timetable::declare scaleproof "the hold-out proof of scale"
::uscal::timetable::declare faults "the planted faults' playbacks and re-characterisations"

namespace eval ::uscal::test {
    variable out
    if {[info exists ::env(USCAL_TEST_OUT)] && $::env(USCAL_TEST_OUT) ne ""} {
	set out [file normalize $::env(USCAL_TEST_OUT)]
    } else {
	set out [file join $::uscal::root build test]
    }
    variable cases [file join $::uscal::root tests cases]
    # ngspice processes at once: the cores this process may use.
    variable jobs [::uscal::util::cores]
    if {[info exists ::env(USCAL_JOBS)]} {
	set jobs $::env(USCAL_JOBS)
    }
    # The folder of the maker's results ($USCAL_SHARED, set by all.tcl):
    # NAME.wanted (all.tcl asked the maker for NAME), NAME.result ({code
    # value} of the run), NAME.rows (its time table rows); "" for none.
    variable sharedDir [expr {[info exists ::env(USCAL_SHARED)] ? $::env(USCAL_SHARED) : ""}]
    # 1 in the maker itself, which makes every run it is asked for.
    variable maker 0
}

# ::uscal::test::shared --
#
#	A shared run's result, made once: waited for from the maker when
#	all.tcl asked it for the run, else made here by the script (run in
#	the caller's frame) under the time table's measure.  A run that
#	failed fails every later call with the same message.  Arguments:
#	name, script.  Results: the run's result.

proc ::uscal::test::shared {name script} {
    variable made
    variable sharedDir
    variable maker
    if {![info exists made($name)]} {
	if {!$maker && $sharedDir ne "" && [file exists [file join $sharedDir $name.wanted]]} {
	    set made($name) [Await $name]
	} else {
	    set code [catch {uplevel 1 [list ::uscal::timetable::measure shared $name $script]} v]
	    set made($name) [list $code $v]
	}
    }
    lassign $made($name) code v
    if {$code} {
	return -code error "shared run $name: $v"
    }
    return $v
}

# Await --
#
#	The maker's {code value} of a run, once its result file is there
#	(polled every half second, the event loop running, so that all.tcl
#	notes the maker's end).  {1 message} when the maker ended without
#	it.

proc ::uscal::test::Await {name} {
    variable sharedDir
    set f [file join $sharedDir $name.result]
    while {![file exists $f]} {
	if {[info commands ::uscal::all::maker_ended] ne {}
		&& [::uscal::all::maker_ended] && ![file exists $f]} {
	    return [list 1 "the maker ended without it (see\
		[file join $sharedDir maker.log])"]
	}
	after 500 [list set ::uscal::test::tick 1]
	vwait ::uscal::test::tick
    }
    ::uscal::util::readfile $f
}

# ::uscal::test::char --
#
#	The shared run's result (see char::run), made on first call.

proc ::uscal::test::char {} {
    variable out
    variable jobs
    shared char {
	::uscal::char::run [dict create kit sky130A corner {} \
	    cells {} out [file join $out char] jobs $jobs \
	    variants {plain extracted} celldir {}]
    }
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
    variable sampleCorners
    variable sampleCells
    variable offgrid
    shared corners {
	::uscal::char::run [dict merge [dict create kit sky130A \
	    corners $sampleCorners cells $sampleCells \
	    out [file join $out corners] jobs $jobs \
	    variants {plain extracted} celldir {}] $offgrid]
    }
}

# ::uscal::test::extraction --
#
#	The twins' layouts of the shared runs' cells extracted once, in the
#	RC style of each model section they run at (char::Extracted keeps
#	them for the rest of the process): the default cells in the typical
#	section's style, the corner sample's cells in each section's.
#	Results: a dictionary style -> cell name -> cell dictionary.

proc ::uscal::test::extraction {} {
    variable sampleCells
    shared extraction {
	set kit [::uscal::kit::load sky130A]
	set out {}
	foreach {section names} [list tt [dict get $kit default_cells] \
		ff $sampleCells ss $sampleCells] {
	    set cs [lmap n $names {::uscal::cells::load [::uscal::cells::path sky130A $n]}]
	    foreach c [::uscal::char::Extracted $kit $cs $section] {
		dict set out [dict get $kit rc_styles $section] [dict get $c name] $c
	    }
	}
	set out
    }
}

# ::uscal::test::cells --
#
#	The default cells of the shared run as cell dictionaries (name ->
#	cell), with the netlists of a variant: plain (cells/sky130A) or
#	extracted (the very netlists the shared run at the typical corner
#	simulated, char::run's netlists).

proc ::uscal::test::cells {variant} {
    variable cellsOf
    if {![info exists cellsOf($variant)]} {
	if {$variant eq "extracted"} {
	    set cellsOf($variant) [dict get [char] netlists extracted tt]
	} else {
	    set kit [::uscal::kit::load sky130A]
	    set cellsOf($variant) {}
	    foreach n [dict get $kit default_cells] {
		dict set cellsOf($variant) $n [::uscal::cells::load [::uscal::cells::path sky130A $n]]
	    }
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

# ::uscal::test::spawn, ::uscal::test::joined --
#
#	A command run in the background, its standard error with its
#	output: spawn starts the command (a list of words) under a name;
#	joined waits for it (the event loop running) and gives {exit-code
#	output}, the exit code as the last word of the error code (0 for
#	success), the output without its trailing newlines.

namespace eval ::uscal::test {
    variable bgOut
    variable bgRc
}

proc ::uscal::test::spawn {name cmd} {
    variable bgOut
    variable bgRc
    unset -nocomplain bgOut($name) bgRc($name)
    set bgOut($name) ""
    set chan [open |[concat $cmd [list 2>@1]] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::uscal::test::BgRead $name $chan]
}

proc ::uscal::test::BgRead {name chan} {
    variable bgOut
    variable bgRc
    append bgOut($name) [read $chan]
    if {[eof $chan]} {
	fconfigure $chan -blocking 1
	set bgRc($name) [expr {[catch {close $chan} - opts]
	    ? [lindex [dict get $opts -errorcode] end] : 0}]
    }
}

proc ::uscal::test::joined {name} {
    variable bgOut
    variable bgRc
    while {![info exists bgRc($name)]} {
	vwait ::uscal::test::bgRc($name)
    }
    list $bgRc($name) [string trimright $bgOut($name) \n]
}

# ::uscal::test::patched_tree --
#
#	A copy of the project (everything but tests/, build/ and .git) in
#	a fresh folder under the test output, with a patch of tests/faults/
#	applied to it: the way a planted fault in the project's code or
#	netlists is run, never in the tree itself.  Arguments: the patch's
#	file name in tests/faults/ (or a path), the folder's name.  Results:
#	the copy's root.  Errors: a patch that is missing or no longer
#	applies, naming it and patch's own words.

proc ::uscal::test::patched_tree {patch name} {
    set p [file join $::uscal::root tests faults $patch]
    if {![file isfile $p]} {
	return -code error "patch $patch: no such file in tests/faults"
    }
    set d [dir $name]
    foreach f [glob -directory $::uscal::root -tails *] {
	if {$f ni {tests build}} {
	    file copy [file join $::uscal::root $f] [file join $d $f]
	}
    }
    if {[catch {exec patch -p1 --batch --forward -s -d $d -i $p 2>@1} msg]} {
	return -code error "patch $patch does not apply to the tree: $msg"
    }
    return $d
}

# ::uscal::test::scaleproof --
#
#	The shared hold-out proof of scale, made on first call, on the
#	smallest sample that has a cell of several arcs: usc_nand2_2, plain
#	netlist, process tt, at tt_063C_1v47 (the off-grid corner whose
#	hand-written decks the independent check runs) and at two (V, T)
#	points drawn with the proof's seed among those whose header and
#	index grids are tt_063C_1v47's (scaleproof::points), so that the
#	three targets share one sample set.  Each point gets a scale run
#	with the defaults; one char run characterises the three directly.
#	Results: as scaleproof::run.

namespace eval ::uscal::test {
    variable scaleCells {usc_nand2_2}
    variable scaleSeed 2027
    variable scaleHeld 2
    variable scaleExtra {1.47 63}
}

# ::uscal::test::scalepoints --
#
#	The proof's hold-out points, {vdd temp} each: the seed's draws,
#	then tt_063C_1v47.

proc ::uscal::test::scalepoints {} {
    variable scaleSeed
    variable scaleHeld
    variable scaleExtra
    set kit [::uscal::kit::load sky130A]
    lassign [::uscal::corner::offgrid $kit tt {*}$scaleExtra] k cn
    set pts [::uscal::scaleproof::points $kit tt $scaleHeld $scaleSeed \
	[dict get $k corners $cn nearest]]
    lappend pts $scaleExtra
}

proc ::uscal::test::scaleproof {} {
    variable out
    variable jobs
    variable scaleCells
    shared scaleproof {
	::uscal::scaleproof::run [dict create kit sky130A process tt \
	    cells $scaleCells variants plain jobs $jobs] [scalepoints] [file join $out scale]
    }
}
