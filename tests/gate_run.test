# gate_run.test --
#
#	The reference gate in `uscal char' runs:
#	  - at ff_n40C_1v56, where the extracted usc_a22oi_1 misses its
#	    medians (FIGURES.md names it): it is left out of the library,
#	    named on standard error, in report.md and in the library's
#	    opening comment, and usc_inv_1 is written; the same run of
#	    usc_a22oi_1 alone writes no library and exits non-zero;
#	  - planted cases, each a patch of tests/faults/ applied to a copy of
#	    the tree that lengthens one device of usc_inv_1: its largest
#	    rising (pull-up) or falling (pull-down) class lands just past 25 %
#	    at tt_025C_1v80, plain, and usc_inv_1 alone is left out while
#	    usc_nand2_2 is written; sized to land just inside, both are
#	    written.
#	The runs start together in the background (the pool of job slots
#	bounds the ngspice processes); the planted runs after the first, so
#	that usc_nand2_2's run is simulated once and then read from the cache.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::gateRun {
    variable dirs
    # patch -> {class side}: the class that must land just past or
    # inside the bound.
    variable planted {
	gate_inv_1_rise_past.patch {rise past}
	gate_inv_1_rise_inside.patch {rise inside}
	gate_inv_1_fall_past.patch {fall past}
	gate_inv_1_fall_inside.patch {fall inside}
    }
}

# ::gateRun::start --  runs `uscal char ARGS' of the tree at ROOT in the
# background (test::spawn); wait gives {exit-code output}.
proc ::gateRun::start {name root args} {
    ::uscal::test::spawn $name [list tclsh [file join $root bin uscal] char {*}$args --quiet]
}
proc ::gateRun::wait {name} {
    ::uscal::test::joined $name
}

# ::gateRun::cells --  the cell names of a Liberty file.
proc ::gateRun::cells {file} {
    lmap c [::uscal::liberty::find_groups [::uscal::liberty::parse_file $file] cell] {
	::uscal::liberty::node_name $c
    }
}

# ::gateRun::medians --
#	report.md's verdict rows of a cell: class -> median (percent, as
#	written).
proc ::gateRun::medians {report cell} {
    set out {}
    foreach {- class m} [regexp -all -inline -line \
	    "^\\| $cell \\| (\\w+) \\| \\d+ \\| (\[0-9.\]+) % \\|" [::uscal::util::readfile $report]] {
	dict set out $class $m
    }
    return $out
}

namespace eval ::gateRun {
    set d [::uscal::test::dir gate-run-ff]
    set dirs(ff) $d
    start ff $::uscal::root --corner ff_n40C_1v56 --cells usc_inv_1,usc_a22oi_1 \
	--variants extracted --jobs 2 --out [file join $d out]
    set first [lindex [dict keys $planted] 0]
    foreach patch [dict keys $planted] {
	if {[catch {::uscal::test::patched_tree $patch gate-run-$patch} d]} {
	    # The test of this patch reports its error as its result.
	    ::uscal::test::spawn $patch [list sh -c {printf '%s\n' "$1"; exit 1} sh $d]
	    continue
	}
	set dirs($patch) $d
	if {$patch eq $first} {
	    start $patch $d --corner tt_025C_1v80 --cells usc_inv_1,usc_nand2_2 \
		--variants plain --jobs 2 --out [file join $d out]
	    wait $patch
	} else {
	    start $patch $d --corner tt_025C_1v80 --cells usc_inv_1,usc_nand2_2 \
		--variants plain --jobs 2 --out [file join $d out]
	}
    }
    unset d first patch
}

test gate-run-1.1 {ff_n40C_1v56 extracted: usc_a22oi_1 left out and named on standard error; usc_inv_1 written; exit 0} -body {
    lassign [::gateRun::wait ff] code text
    set lib [file join $::gateRun::dirs(ff) out uscal_sky130A_ff_n40C_1v56_extracted.lib]
    list $code [::gateRun::cells $lib] \
	[regexp -line {^uscal char: ff_n40C_1v56 extracted: usc_a22oi_1 left out: (cell_rise|rise_transition) median [0-9.]+ % > 10 %} $text] \
	[regexp -line {^uscal char: .* usc_inv_1 left out} $text]
} -result {0 usc_inv_1 1 0}

test gate-run-1.2 {ff_n40C_1v56 extracted: the miss is a value outside 10 % on usc_a22oi_1's rising classes; usc_inv_1 within} -body {
    set report [file join $::gateRun::dirs(ff) out report.md]
    set a [::gateRun::medians $report usc_a22oi_1]
    set i [::gateRun::medians $report usc_inv_1]
    list [expr {max([dict get $a cell_rise], [dict get $a rise_transition]) > 10.0}] \
	[expr {max([dict get $a cell_fall], [dict get $a fall_transition]) <= 10.0}] \
	[lmap c {cell_rise cell_fall rise_transition fall_transition} {
	    expr {[dict get $i $c] <= 10.0}
	}]
} -result {1 1 {1 1 1 1}}

test gate-run-1.3 {ff_n40C_1v56 extracted: report.md's Left out table and the library's opening comment name usc_a22oi_1 alone} -body {
    set md [::uscal::util::readfile [file join $::gateRun::dirs(ff) out report.md]]
    set lib [::uscal::util::readfile [file join $::gateRun::dirs(ff) out \
	uscal_sky130A_ff_n40C_1v56_extracted.lib]]
    list [regexp -all -line {^\| ff_n40C_1v56 \| extracted \| usc_a22oi_1 \| (cell_rise|rise_transition) median [0-9.]+ % > 10 %(, (cell_rise|rise_transition) median [0-9.]+ % > 10 %)? \|$} $md] \
	[regexp -all -line {^\| ff_n40C_1v56 \| extracted \| usc_inv_1 \|} $md] \
	[regexp {^/\*\nLeft out of this library[^*]*\n  usc_a22oi_1: [^\n]*\n\*/\nlibrary \(} $lib] \
	[regexp {usc_inv_1:} [lindex [split $lib /] 1]]
} -result {1 0 1 0}

test gate-run-1.4 {ff_n40C_1v56 extracted: the library with a cell left out passes lint and OpenSTA reads it} -body {
    set f [file join $::gateRun::dirs(ff) out uscal_sky130A_ff_n40C_1v56_extracted.lib]
    list [::uscal::lint::check [::uscal::liberty::parse_file $f] $f] \
	[::uscal::sta::read_check [::uscal::test::dir gate-run-sta] [list $f]]
} -result {{} {}}

test gate-run-1.5 {a run whose every cell is left out writes no library, keeps report.md and exits non-zero} -body {
    ::gateRun::wait ff
    set d [::uscal::test::dir gate-run-empty]
    ::gateRun::start empty $::uscal::root --corner ff_n40C_1v56 --cells usc_a22oi_1 \
	--variants extracted --jobs 2 --out [file join $d out]
    lassign [::gateRun::wait empty] code text
    list $code [file exists [file join $d out uscal_sky130A_ff_n40C_1v56_extracted.lib]] \
	[file exists [file join $d out report.md]] \
	[regexp -line {^uscal char: ff_n40C_1v56 extracted: usc_a22oi_1 left out: } $text] \
	[regexp -line {^uscal char: every cell is left out at ff_n40C_1v56 extracted: no library written there} $text]
} -result {1 0 1 1 1}

# The planted cases.
dict for {patch what} $::gateRun::planted {
    lassign $what edge side
    set classes [expr {$edge eq "rise" ? {cell_rise rise_transition} : {cell_fall fall_transition}}]
    set others [expr {$edge eq "rise" ? {cell_fall fall_transition} : {cell_rise rise_transition}}]
    if {$side eq "past"} {
	test gate-run-2-$patch "$patch: usc_inv_1's largest $edge class just past 25 %, usc_inv_1 alone left out" -body {
	    lassign [::gateRun::wait $patch] code text
	    set d $::gateRun::dirs($patch)
	    set m [::gateRun::medians [file join $d out report.md] usc_inv_1]
	    set worst [::tcl::mathfunc::max {*}[lmap c $classes {dict get $m $c}]]
	    list $code [::gateRun::cells [file join $d out uscal_sky130A_tt_025C_1v80.lib]] \
		[regexp -all -line {^uscal char: tt_025C_1v80 plain: \S+ left out: } $text] \
		[regexp -line "^uscal char: tt_025C_1v80 plain: usc_inv_1 left out: ([join $classes |]) median \[0-9.\]+ % > 25 %\$" $text] \
		[expr {$worst > 25.0 && $worst <= 26.0}] \
		[lmap c $others {expr {[dict get $m $c] <= 25.0}}]
	} -result {0 usc_nand2_2 1 1 1 {1 1}}
    } else {
	test gate-run-2-$patch "$patch: usc_inv_1's largest $edge class just inside 25 %, both cells written" -body {
	    lassign [::gateRun::wait $patch] code text
	    set d $::gateRun::dirs($patch)
	    set m [::gateRun::medians [file join $d out report.md] usc_inv_1]
	    set worst [::tcl::mathfunc::max {*}[lmap c $classes {dict get $m $c}]]
	    list $code [::gateRun::cells [file join $d out uscal_sky130A_tt_025C_1v80.lib]] \
		[regexp -line {^uscal char: .* left out: } $text] [expr {$worst > 24.0 && $worst <= 25.0}] \
		[lmap c $others {expr {[dict get $m $c] <= 25.0}}]
	} -result {0 {usc_inv_1 usc_nand2_2} 0 1 {1 1}}
    }
}
unset patch what edge side classes others

test gate-run-3.1 {a patch that no longer applies fails, naming the patch} -body {
    set d [::uscal::test::dir gate-run-badpatch]
    set p [file join $::uscal::root tests faults gate_inv_1_rise_past.patch]
    set text [string map {{w=1 l=0.15} {w=1 l=0.14}} [::uscal::util::readfile $p]]
    if {$text eq [::uscal::util::readfile $p]} {
	error "the stale copy is the patch itself"
    }
    ::uscal::util::writefile [file join $d stale.patch] $text
    ::uscal::test::patched_tree [file join $d stale.patch] gate-run-stale
} -returnCodes error -match glob -result {patch *stale.patch does not apply to the tree: *}

test gate-run-3.2 {the planted patches open by saying they are deliberate test bugs} -body {
    lmap p [dict keys $::gateRun::planted] {
	string match -nocase "*deliberate test bug*" [join [lrange [split \
	    [::uscal::util::readfile [file join $::uscal::root tests faults $p]] \n] 0 4] " "]
    }
} -result {1 1 1 1}

cleanupTests
