# merge_fault.test --
#
#	The planted fault "the load unit scaled by 1000 when merging",
#	caught by a value on the arc it touches, never by a tool error.
#
#	From the plain library the shared run wrote: a one-cell library of
#	usc_nand2_2 rewritten by convert_units in capacitive_load_unit 1 ff
#	(every capacitance, load index and max_capacitance times 1000), and
#	the rest of the library without that cell.  merge puts them back
#	together:
#	  - correctly: merge converts the cell back to 1 pf; the cell is
#	    the written one again, and OpenSTA times a path through it
#	    (usc_inv_1 A->Y, then usc_nand2_2 A->Y into a load) within 10 %
#	    of one ngspice transient of the transistor netlists, both input
#	    edges, at three (slew, load) points;
#	  - with the fault, planted here (faultyMerge): the cell taken
#	    across as it is, its 1 ff unit replaced by the first library's
#	    1 pf without a value converted: every load of usc_nand2_2 1000
#	    times too large, and its input capacitance too.  The path
#	    misses ngspice by far more than 10 % at every point and edge;
#	    each failure names the arc, usc_nand2_2 A -> Y;
#	  - the same fault the other way (a 1 nF library's cell: loads 1000
#	    times too small) fails too;
#	  - just inside: the cell's capacitances 5 % off either way (a
#	    library in 1.05 pf or 1/1.05 pf taken across unconverted) still
#	    passes: the width of the 10 % gate on this path.
#	convert_units is checked against OpenSTA's own reading of units: the
#	whole library in 1 ps, 1 fF, 1 mV and 1 uW times the path as the
#	original does.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set cond [::uscal::kit::conditions $kit $cname]
set ts [dict get $cond time_scale]
set plainCells [::uscal::test::cells plain]

namespace eval ::mergeFault {
    namespace import ::uscal::liberty::*
    # The merged cell and its arc on the path.
    variable cellName usc_nand2_2
    variable arc "usc_nand2_2 A -> Y"
    # (slew, load) points in ns and pF: the twins' index values, as
    # sta.test's path.
    variable points {{0.0230506 0.0013351} {0.122474 0.0095206} {0.650743 0.0678883}}
    variable path [::uscal::path::chain invnand [list \
	[::uscal::path::stage [dict get $::plainCells usc_inv_1] A] \
	[::uscal::path::stage [dict get $::plainCells usc_nand2_2] A]]]
    variable plain [parse_file [dict get $::res plain]]
    variable rest [subset $plain [lmap c [find_groups $plain cell] {
	expr {[node_name $c] eq $cellName ? [continue] : [node_name $c]}
    }]]
    # inUnit --
    #	The one-cell library of usc_nand2_2 rewritten by convert_units
    #	in another load unit.  Arguments: capacitive_load_unit's
    #	arguments ({1 ff}).  Results: the library group.  Errors: as
    #	convert_units.
    proc inUnit {unit} {
	variable plain
	variable cellName
	convert_units [subset $plain [list $cellName]] \
	    [dict create capacitive_load_unit $unit] one.lib
    }
    variable oneFF [inUnit {1 ff}]
}

# ::mergeFault::faultyMerge --
#
#	The planted fault: a merge that takes the second library's cells
#	across as they are, under the first's header, so that their load
#	unit becomes the first's with no value converted.  Arguments:
#	first, second (library groups).  Results: the faulty library.

proc ::mergeFault::faultyMerge {first second} {
    foreach c [find_groups $second cell] {
	set first [set_cell $first $c]
    }
    return $first
}

# ::mergeFault::written --
#	A library group written under the test output.  Arguments: a name
#	for its folder and file, the library group.  Results: its path.
proc ::mergeFault::written {name lib} {
    set f [file join [::uscal::test::dir merge-fault-lib-$name] $name.lib]
    write_file $lib $f
    return $f
}

# The one ngspice run: the path's transistor netlists at the points.
namespace eval ::mergeFault {
    variable spice {}
    variable runError {}
    if {[catch {::uscal::runner::run_all $::kit \
	    [file join [::uscal::test::dir merge-fault-runs] runs] \
	    [list [dict create id invnand deck [::uscal::path::spice $::kit $::cond \
		$::plainCells $path $points]]] $::uscal::test::jobs} runs]} {
	set runError $runs
    } else {
	set i 0
	foreach pt $points {
	    dict set spice $pt [::uscal::path::delays $::cond \
		[dict get $runs invnand] $i invnand]
	    incr i
	}
    }
}

# ::mergeFault::timed --
#
#	OpenSTA's latest arrival (ns) at out on a library at each point and
#	input edge.  Arguments: a name for the run folder, the Liberty
#	file, and the factors (time, capacitance) that take the points'
#	slew and load into the library's units.  Results: a dictionary
#	{slew load} -> rise|fall -> arrival.

proc ::mergeFault::timed {name file {tf 1.0} {cf 1.0}} {
    variable path
    variable points
    set d [::uscal::test::dir merge-fault-sta-$name]
    set v [file join $d invnand.v]
    ::uscal::util::writefile $v [::uscal::path::verilog $path]
    set out {}
    set i 0
    foreach pt $points {
	lassign $pt slew load
	set a [::uscal::sta::path_delay [file join $d sta$i] [list $file] $v \
	    invnand [expr {$slew * $tf}] [expr {$load * $cf}]]
	foreach edge {rise fall} {
	    dict set out $pt $edge [expr {[dict get $a max $edge] / $::ts}]
	}
	incr i
    }
    return $out
}

# ::mergeFault::check --
#
#	A merged library's path against ngspice: each point and input edge
#	through path::within (10 %).  Arguments: a name, the library group.
#	Results: {rows failures}: rows "point edge sta spice error" for
#	the printout, failures one line per point and edge outside 10 %,
#	naming the arc.

proc ::mergeFault::check {name lib} {
    variable spice
    variable runError
    variable arc
    variable path
    if {$runError ne ""} {
	return -code error $runError
    }
    set sta [timed $name [written $name $lib]]
    set rows {}
    set bad {}
    dict for {pt edges} $sta {
	foreach edge {rise fall} {
	    set s [dict get $edges $edge]
	    set n [dict get $spice $pt $edge]
	    lassign [::uscal::path::within $s $n] pass e
	    lappend rows [format "%s %s input %s: STA %.1f ps, ngspice %.1f ps, %+.2f %%" \
		$name $pt $edge [expr {$s * 1000}] [expr {$n * 1000}] [expr {$e * 100}]]
	    if {!$pass} {
		lappend bad [format "%s (path %s) at slew %s, load %s, input %s:\
		    STA %.1f ps, ngspice %.1f ps, %+.1f %%" $arc \
		    [::uscal::path::describe $path] {*}$pt $edge \
		    [expr {$s * 1000}] [expr {$n * 1000}] [expr {$e * 100}]]
	    }
	}
    }
    foreach r $rows {
	puts "merge_fault $r"
    }
    list $rows $bad
}

# ::mergeFault::allFail --
#	Arguments: check's rows and failures.  Results: 1 when every point
#	and edge failed, each failure naming the arc, else 0.
proc ::mergeFault::allFail {rows bad} {
    variable arc
    set named [lsearch -all -inline -glob $bad "$arc (path *"]
    expr {[llength $rows] == 6 && [llength $bad] == 6 && [llength $named] == 6}
}

namespace eval ::mergeFault {
    test merge_fault-1.1 {the one-cell library in 1 ff: every capacitance of usc_nand2_2 times 1000, its times as written} -body {
	set a [cell $plain usc_nand2_2]
	set b [cell $oneFF usc_nand2_2]
	set ya [find_path $a pin Y]
	set yb [find_path $b pin Y]
	set ta [find_path $ya timing * cell_fall *]
	set tb [find_path $yb timing * cell_fall *]
	list [attr_value $oneFF capacitive_load_unit] \
	    [format %.6g [expr {[attr_value [find_path $b pin A] capacitance]
				/ [attr_value [find_path $a pin A] capacitance]}]] \
	    [format %.6g [expr {[attr_value $yb max_capacitance]
				/ [attr_value $ya max_capacitance]}]] \
	    [format %.6g [expr {[lindex [table_index $tb 2] end]
				/ [lindex [table_index $ta 2] end]}]] \
	    [expr {[table_values $ta] eq [table_values $tb]}]
    } -result {{1 ff} 1000 1000 1000 1}

    test merge_fault-1.2 {the correct merge converts usc_nand2_2 back: the written cell, in a library OpenSTA reads silently} -body {
	set m [merge $rest $oneFF rest.lib one.lib]
	list [expr {[normalise [cell $m usc_nand2_2]]
		    eq [normalise [cell $plain usc_nand2_2]]}] \
	    [llength [find_groups $m cell]] \
	    [::uscal::sta::read_check [::uscal::test::dir merge-fault-read] \
		[list [written correct $m]]]
    } -result {1 6 {}}

    test merge_fault-1.3 {convert_units against OpenSTA's units: the library in 1 ps, 1 fF, 1 mV, 1 uW times the path as the original, within 1e-5} -body {
	set c [convert_units $plain {time_unit 1ps capacitive_load_unit {1 ff}
	    voltage_unit 1mV leakage_power_unit 1uW}]
	set a [timed orig [dict get $::res plain]]
	set b [timed units [written units $c] 1000.0 1000.0]
	set bad {}
	dict for {pt edges} $a {
	    foreach edge {rise fall} {
		set x [dict get $edges $edge]
		set y [dict get $b $pt $edge]
		if {abs($x - $y) > 1e-5 * $x} {
		    lappend bad "$pt $edge: $x ns, in other units $y ns"
		}
	    }
	}
	set bad
    } -result {}

    test merge_fault-2.1 {correct merge: the path through usc_nand2_2 A -> Y within 10 % of ngspice at every point and edge} -body {
	lassign [check correct [merge $rest $oneFF rest.lib one.lib]] rows bad
	set bad
    } -result {}

    test merge_fault-2.2 {planted fault, the load unit scaled by 1000 when merging: the path misses ngspice by more than 10 % at every point and edge, each naming usc_nand2_2 A -> Y} -body {
	lassign [check fault1000 [faultyMerge $rest $oneFF]] rows bad
	foreach b $bad {
	    puts "merge_fault fault: $b"
	}
	allFail $rows $bad
    } -result 1

    test merge_fault-2.3 {the fault the other way (a 1 nF library taken unconverted, loads 1000 times too small): fails the same, naming the arc} -body {
	lassign [check fault0.001 [faultyMerge $rest [inUnit {1 nf}]]] rows bad
	allFail $rows $bad
    } -result 1

    # Just inside: the cell's capacitances 5 % off, either way.
    set n 0
    foreach {unit what} {{0.952380952 pf} {5 % too large} {1.05 pf} {5 % too small}} {
	test merge_fault-2.4.[incr n] "just inside: usc_nand2_2's capacitances $what (a $unit library taken unconverted): within 10 %" -body {
	    lassign [check inside$n [faultyMerge $rest [inUnit $unit]]] rows bad
	    set bad
	} -result {}
    }
}

cleanupTests
