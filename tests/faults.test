# faults.test --
#
#	Planted faults, each caught by a value outside its tolerance on the
#	arc it touches, never by a tool error:
#	  (a) timing_sense flipped on the inverter in a copy of the written
#	      Liberty: caught by playback against ngspice on A->Y: the output
#	      stands at the other rail after each input edge, and never makes
#	      the edge the tables claim;
#	  (b) the inverter's pull-down length doubled in a copy of its
#	      netlist, re-characterised: caught by playback against the
#	      twin's schematic (the kit's CDL) on A->Y's tables (the falling
#	      ones slower, the rising ones too where a slow input makes the
#	      two networks fight), and by the layout check (a plain table may not be slower than its
#	      twin's layout in the median);
#	  (c) cell_rise and cell_fall swapped on usc_nand2_2's arc A->Y in a
#	      copy of the written Liberty, where they differ by more than the
#	      tolerance: caught by playback on that arc;
#	  (d) one series pull-down transistor's length doubled in
#	      usc_nand2_2 (the finger XMN0 of A's device, next to the
#	      output), re-characterised: caught by playback against the
#	      twin's schematic on the falling tables of A->Y.  (The layout
#	      check cannot see it: the layout's parasitics slow the falls by
#	      more than the fault does.)
#	(The coverage decks of cover.test catch (c) too.)

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set cond [::uscal::kit::conditions $kit $cname]
set plainCells [::uscal::test::cells plain]

# The failing checks of a playback, as "cell arc what" (sorted, unique).
proc failing {checks} {
    set out {}
    foreach c $checks {
	if {![dict get $c pass]} {
	    dict set out "[dict get $c cell] [dict get $c arc] [dict get $c what]" 1
	}
    }
    lsort [dict keys $out]
}

# The planted faults, made before any run:
#   text(case) and cell(case), for the playbacks of one cell of a library
#   text: ok-inv and ok-nand (the written library), sense (a) and swap
#   (c), with n(case) the edits made;
#   faulty(case), for the re-characterisations: the plain cell with one
#   transistor's length doubled, (b) inv and (d) nand, with n(case).
namespace eval ::faults {
    variable text
    variable cell
    variable n
    variable faulty
    set lib [::uscal::util::readfile [dict get $::res plain]]
    foreach {case c} {ok-inv usc_inv_1 ok-nand usc_nand2_2} {
	set text($case) $lib
	set cell($case) $c
	set n($case) 0
    }
    # (a) timing_sense flipped on usc_inv_1.
    set i [string first {cell ("usc_inv_1")} $lib]
    set j [string first {cell ("usc_inv_4")} $lib]
    set n(sense) [regsub -all {timing_sense : "negative_unate"} [string range $lib $i $j-1] \
	{timing_sense : "positive_unate"} flipped]
    set text(sense) [string replace $lib $i $j-1 $flipped]
    set cell(sense) usc_inv_1
    # (c) cell_rise and cell_fall swapped on usc_nand2_2 A->Y.
    set i [string first {cell ("usc_nand2_2")} $lib]
    set j [string first {related_pin : "B"} $lib $i]
    set part [string range $lib $i $j-1]
    set n(swap) [regsub -all {cell_(rise|fall) \(} $part {cell_X\1 (} part]
    set part [string map {cell_Xrise cell_fall cell_Xfall cell_rise} $part]
    set text(swap) [string replace $lib $i $j-1 $part]
    set cell(swap) usc_nand2_2
    # (b) the inverter's pull-down length doubled.
    set inv [dict get $::plainCells usc_inv_1]
    set n(inv) [regsub {(XMN0 [^\n]* l=)0\.15} [dict get $inv netlist] {\10.30} net]
    set faulty(inv) [::uscal::cells::with_netlist $inv $net "usc_inv_1 with pull-down l doubled"]
    # (d) the nand2's series pull-down finger next to the output.
    set nand [dict get $::plainCells usc_nand2_2]
    set n(nand) [regsub {(XMN0 Y A \S+ VNB sky130_fd_pr__nfet_01v8 w=0\.65 l=)0\.15} \
	[dict get $nand netlist] {\10.30} net]
    set faulty(nand) [::uscal::cells::with_netlist $nand $net "usc_nand2_2 with XMN0's l doubled"]
    unset lib i j flipped part inv nand net
}

# ::faults::runAll --
#
#	Every ngspice run of the faults, in two run_all calls that fill the
#	job slots: first the playbacks of the library texts and the
#	re-characterisations of the faulty cells, then the faulty
#	libraries' playbacks against the twins' schematics.  Sets
#	checks(case) for each playback case and for schem-inv, schem-nand,
#	faultLib(inv|nand) (the re-characterised libraries); runError, a
#	run's error, for the tests to report.

proc ::faults::runAll {} {
    variable text
    variable cell
    variable faulty
    variable checks
    variable faultLib
    variable runError {}
    set kit $::kit
    set cn $::cname
    try {
	set cases {}
	foreach case {ok-inv ok-nand sense swap} {
	    set lib [::uscal::liberty::subset [::uscal::liberty::parse_string $text($case)] \
		$cell($case)]
	    lappend cases [list $case $lib \
		[dict create $cell($case) [dict get $::plainCells $cell($case)]]]
	}
	lassign [::uscal::verify::plan $kit $cn $cases] joblist plans
	foreach f {inv nand} {
	    lassign [::uscal::char::jobs $kit [list $cn] [list $faulty($f)] fault-$f] jl pl
	    lappend joblist {*}$jl
	    dict set plans fault-$f $pl
	}
	set out [::uscal::runner::run_all $kit [file join [::uscal::test::dir fault-runs] runs] \
	    $joblist $::uscal::test::jobs]
	foreach case {ok-inv ok-nand sense swap} {
	    set checks($case) [::uscal::verify::checks $kit $cn [dict get $plans $case] $out]
	}
	set cases {}
	foreach f {inv nand} {
	    set r [dict get [::uscal::char::collect $kit [dict get $plans fault-$f] $out] $cn]
	    set faultLib($f) [::uscal::libbuild::library uscal_fault $kit $cn $r]
	    set name [dict get $faulty($f) name]
	    set schem [::uscal::schematic::cell $kit [dict get $::plainCells $name]]
	    lappend cases [list schem-$f $faultLib($f) [dict create $name $schem]]
	}
	lassign [::uscal::verify::plan $kit $cn $cases] joblist plans
	set out [::uscal::runner::run_all $kit [file join [::uscal::test::dir fault-schem] runs] \
	    $joblist $::uscal::test::jobs]
	foreach f {inv nand} {
	    set checks(schem-$f) [::uscal::verify::checks $kit $cn [dict get $plans schem-$f] $out]
	}
    } on error {msg} {
	set runError $msg
    }
}
::uscal::test::shared faults ::faults::runAll

# ::faults::playback --  the failing checks of a playback case.
proc ::faults::playback {case} {
    variable runError
    variable checks
    if {$runError ne ""} {
	return -code error $runError
    }
    failing $checks($case)
}

# ::faults::refaulted --
#
#	A plain cell re-characterised from a changed netlist: the failing
#	checks of its library's playback against the twin's schematic, and
#	the layout check against the shared run's extracted library, each
#	as "arc what" (sorted, unique).
proc ::faults::refaulted {f} {
    variable runError
    variable checks
    variable faultLib
    if {$runError ne ""} {
	return -code error $runError
    }
    set sch [lmap x [failing $checks(schem-$f)] {join [lrange $x 1 end]}]
    set ext [::uscal::liberty::parse_file [dict get $::res extracted]]
    set lay {}
    foreach v [::uscal::reference::against_layout $faultLib($f) $ext] {
	if {[dict get $v side] eq "plain_slower"} {
	    dict set lay "[dict get $v arc] [dict get $v table]" 1
	}
    }
    list $sch [lsort [dict keys $lay]]
}

# ::faults::largest --
#	Prints the number of a playback case's failing checks and the one
#	that misses ngspice by the most tolerances, named by cell, arc,
#	what and point: the value that catches the fault.
proc ::faults::largest {case} {
    variable checks
    variable runError
    if {$runError ne ""} {
	return
    }
    set bad {}
    set worst {}
    set w -1
    foreach c $checks($case) {
	if {[dict get $c pass]} {
	    continue
	}
	lappend bad $c
	if {[string is double -strict [dict get $c spice]] && [dict exists $c tolerance]
		&& [dict get $c tolerance] > 0} {
	    set e [expr {abs([dict get $c liberty] - [dict get $c spice]) / [dict get $c tolerance]}]
	    if {$e > $w} {
		set w $e
		set worst $c
	    }
	}
    }
    puts [format "faults %s: %d failing checks; largest miss: %s" $case [llength $bad] \
	[expr {$worst eq {} ? [lindex [::uscal::verify::failures $bad] 0]
	    : [lindex [::uscal::verify::failures [list $worst]] 0]}]]
}

test faults-0.1 {playback passes on the unchanged inverter and nand2} -body {
    list [::faults::playback ok-inv] [::faults::playback ok-nand]
} -result {{} {}}

test faults-a {timing_sense flipped on usc_inv_1: playback fails on arc A->Y by value} -body {
    ::faults::largest sense
    list $::faults::n(sense) [::faults::playback sense]
} -result {1 {{usc_inv_1 A->Y (positive_unate) cell_fall} {usc_inv_1 A->Y (positive_unate) cell_rise} {usc_inv_1 A->Y (positive_unate) fall_transition} {usc_inv_1 A->Y (positive_unate) level_fall_input} {usc_inv_1 A->Y (positive_unate) level_rise_input} {usc_inv_1 A->Y (positive_unate) rise_transition}}}

test faults-b {pull-down length doubled in usc_inv_1: A->Y falling tables off the schematic and slower than the layout} -body {
    ::faults::largest schem-inv
    list $::faults::n(inv) {*}[::faults::refaulted inv]
} -result {1 {{A->Y (negative_unate) cell_fall} {A->Y (negative_unate) cell_rise} {A->Y (negative_unate) fall_transition} {A->Y (negative_unate) rise_transition}} {{A->Y (negative_unate) cell_fall} {A->Y (negative_unate) fall_transition}}}

test faults-c {cell_rise and cell_fall swapped on usc_nand2_2 A->Y: playback fails on that arc by value} -body {
    ::faults::largest swap
    list $::faults::n(swap) [::faults::playback swap]
} -result {2 {{usc_nand2_2 A->Y (negative_unate) cell_fall} {usc_nand2_2 A->Y (negative_unate) cell_rise}}}

test faults-d {series pull-down finger length doubled in usc_nand2_2: A->Y falling tables off the schematic} -body {
    ::faults::largest schem-nand
    lassign [::faults::refaulted nand] sch lay
    list $::faults::n(nand) [lsearch -all -inline $sch {A->Y*}]
} -result {1 {{A->Y (negative_unate) cell_fall} {A->Y (negative_unate) fall_transition}}}

cleanupTests
