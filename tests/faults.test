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
#	(The independent decks of indep.test catch (c) too.)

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

# Playback of one cell of a library text.
proc playbackCell {text cell dir} {
    set lib [::uscal::liberty::subset [::uscal::liberty::parse_string $text] $cell]
    ::uscal::verify::playback $::kit $::cname $lib \
	[dict create $cell [dict get $::plainCells $cell]] $dir $::uscal::test::jobs
}

# A plain cell re-characterised from a changed netlist: its library,
# the failing checks of its playback against the twin's schematic, and
# the layout check against the shared run's extracted library, each as
# "arc what" (sorted, unique).
proc refaulted {cell} {
    set name [dict get $cell name]
    set r [::uscal::char::cells $::kit $::cname [list $cell] \
	[::uscal::test::dir fault-$name-runs] $::uscal::test::jobs]
    set lib [::uscal::libbuild::library uscal_fault $::kit $::cname $r]
    set schem [::uscal::schematic::cell $::kit [dict get $::plainCells $name]]
    set checks [::uscal::verify::playback $::kit $::cname $lib \
	[dict create $name $schem] [::uscal::test::dir fault-$name-schem] \
	$::uscal::test::jobs]
    set sch [lmap f [failing $checks] {join [lrange $f 1 end]}]
    set ext [::uscal::liberty::parse_file [dict get $::res extracted]]
    set lay {}
    foreach v [::uscal::reference::against_layout $lib $ext] {
	if {[dict get $v side] eq "plain_slower"} {
	    dict set lay "[dict get $v arc] [dict get $v table]" 1
	}
    }
    list $sch [lsort [dict keys $lay]]
}

test faults-0.1 {playback passes on the unchanged inverter and nand2} -body {
    set text [::uscal::util::readfile [dict get $res plain]]
    list [failing [playbackCell $text usc_inv_1 [::uscal::test::dir fault-ok-inv]]] \
	[failing [playbackCell $text usc_nand2_2 [::uscal::test::dir fault-ok-nand]]]
} -result {{} {}}

test faults-a {timing_sense flipped on usc_inv_1: playback fails on arc A->Y by value} -body {
    set text [::uscal::util::readfile [dict get $res plain]]
    set i [string first {cell ("usc_inv_1")} $text]
    set j [string first {cell ("usc_inv_4")} $text]
    set cellText [string range $text $i $j-1]
    set n [regsub -all {timing_sense : "negative_unate"} $cellText \
	{timing_sense : "positive_unate"} flipped]
    set text [string replace $text $i $j-1 $flipped]
    list $n [failing [playbackCell $text usc_inv_1 [::uscal::test::dir fault-sense]]]
} -result {1 {{usc_inv_1 A->Y (positive_unate) cell_fall} {usc_inv_1 A->Y (positive_unate) cell_rise} {usc_inv_1 A->Y (positive_unate) fall_transition} {usc_inv_1 A->Y (positive_unate) level_fall_input} {usc_inv_1 A->Y (positive_unate) level_rise_input} {usc_inv_1 A->Y (positive_unate) rise_transition}}}

test faults-b {pull-down length doubled in usc_inv_1: A->Y falling tables off the schematic and slower than the layout} -body {
    set inv [dict get $plainCells usc_inv_1]
    set n [regsub {(XMN0 [^\n]* l=)0\.15} [dict get $inv netlist] {\10.30} faulty]
    list $n {*}[refaulted [::uscal::cells::with_netlist $inv $faulty \
	"usc_inv_1 with pull-down l doubled"]]
} -result {1 {{A->Y (negative_unate) cell_fall} {A->Y (negative_unate) cell_rise} {A->Y (negative_unate) fall_transition} {A->Y (negative_unate) rise_transition}} {{A->Y (negative_unate) cell_fall} {A->Y (negative_unate) fall_transition}}}

test faults-c {cell_rise and cell_fall swapped on usc_nand2_2 A->Y: playback fails on that arc by value} -body {
    set text [::uscal::util::readfile [dict get $res plain]]
    set i [string first {cell ("usc_nand2_2")} $text]
    set j [string first {related_pin : "B"} $text $i]
    set part [string range $text $i $j-1]
    set n [regsub -all {cell_(rise|fall) \(} $part {cell_X\1 (} part]
    set part [string map {cell_Xrise cell_fall cell_Xfall cell_rise} $part]
    set text [string replace $text $i $j-1 $part]
    list $n [failing [playbackCell $text usc_nand2_2 [::uscal::test::dir fault-swap]]]
} -result {2 {{usc_nand2_2 A->Y (negative_unate) cell_fall} {usc_nand2_2 A->Y (negative_unate) cell_rise}}}

test faults-d {series pull-down finger length doubled in usc_nand2_2: A->Y falling tables off the schematic} -body {
    set nand [dict get $plainCells usc_nand2_2]
    set n [regsub {(XMN0 Y A \S+ VNB sky130_fd_pr__nfet_01v8 w=0\.65 l=)0\.15} \
	[dict get $nand netlist] {\10.30} faulty]
    lassign [refaulted [::uscal::cells::with_netlist $nand $faulty \
	"usc_nand2_2 with XMN0's l doubled"]] sch lay
    list $n [lsearch -all -inline $sch {A->Y*}]
} -result {1 {{A->Y (negative_unate) cell_fall} {A->Y (negative_unate) fall_transition}}}

cleanupTests
