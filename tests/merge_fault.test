# merge_fault.test --
#
#	The planted fault "the load unit scaled by 1000 when merging": a
#	patch of tests/faults/ (merge_cells_unconverted.patch) applied to a
#	copy of the tree, under which merge takes the second library's cells
#	across without converting their values into the first library's
#	units.  It is caught by a value on the arc it touches, never by a
#	tool error.
#
#	From the plain library the shared run wrote, two input files: a
#	one-cell library of usc_nand2_2 rewritten by convert_units in
#	another capacitive_load_unit (1 ff: every capacitance, load index
#	and max_capacitance times 1000; 1 nf: divided by 1000), and the rest
#	of the library without that cell.  `uscal merge --out OUT REST ONE'
#	puts them back together, and OpenSTA times a path through the
#	merged cell (usc_inv_1 A->Y, then usc_nand2_2 A->Y into a load)
#	against one ngspice transient of the transistor netlists, both input
#	edges, at three (slew, load) points, through path::within (10 %):
#	  - the tree's own command converts the cell back to 1 pf: the
#	    written cell again, in a library OpenSTA reads silently; the
#	    path is within 10 % at every point and edge, from the 1 ff and
#	    from the 1 nf library;
#	  - the patched copy's command exits 0 and writes a library OpenSTA
#	    reads silently, usc_nand2_2's capacitances 1000 times too large
#	    (from 1 ff) or too small (from 1 nf); the path misses ngspice by
#	    more than 10 % at every point and edge, each failure naming the
#	    arc, usc_nand2_2 A -> Y;
#	  - just inside: the patched copy on a library whose unit is 5 % off
#	    1 pf either way (0.9523809524 pf: the cell's capacitances 5 %
#	    too large taken across; 1.0526315789 pf: 5 % too small) still
#	    passes: the width of the 10 % gate on this path;
#	  - the patch opens by saying it is a deliberate test bug, and a
#	    stale copy of it that no longer applies fails, naming the patch.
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
    # The planted fault.
    variable patch merge_cells_unconverted.patch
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
    # The input files: the rest of the library, and the one-cell
    # libraries by unit (inUnit).
    variable inputs [::uscal::test::dir merge-fault-inputs]
    variable restFile [file join $inputs rest.lib]
    write_file $rest $restFile
    # The patched copy of the tree, or the error that made none.
    variable copy {}
    variable copyError {}
    if {[catch {::uscal::test::patched_tree $patch merge-fault-patched} copy]} {
	set copyError $copy
	set copy {}
    }
}

# ::mergeFault::inUnit --
#
#	The one-cell library of usc_nand2_2 rewritten by convert_units in
#	another load unit, written under the inputs.  Arguments:
#	capacitive_load_unit's arguments ({1 ff}).  Results: the file's
#	path.  Errors: as convert_units.

proc ::mergeFault::inUnit {unit} {
    variable plain
    variable cellName
    variable inputs
    set f [file join $inputs one_[join $unit _].lib]
    write_file [convert_units [subset $plain [list $cellName]] \
	[dict create capacitive_load_unit $unit] one.lib] $f
    return $f
}

# ::mergeFault::merged --
#
#	`uscal merge --out OUT REST ONE' of a tree: the tree's own, or the
#	patched copy.  Arguments: a name for the output folder, tree or
#	patched, the one-cell library's load unit.  Results: {exit-code
#	output file}, the exit code as the last word of the error code (0
#	for success), the output standard error and output joined.
#	Errors: the patched copy that could not be made, naming the patch.

proc ::mergeFault::merged {name which unit} {
    variable copy
    variable copyError
    variable restFile
    if {$which eq "tree"} {
	set root $::uscal::root
    } elseif {$copyError ne ""} {
	return -code error $copyError
    } else {
	set root $copy
    }
    set f [file join [::uscal::test::dir merge-fault-lib-$name] $name.lib]
    set code [catch {exec tclsh [file join $root bin uscal] merge --out $f \
	$restFile [inUnit $unit] 2>@1} out opts]
    if {$code} {
	set code [lindex [dict get $opts -errorcode] end]
    }
    list $code $out $f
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
#	through path::within (10 %).  Arguments: a name, the Liberty file.
#	Results: {rows failures}: rows "point edge sta spice error" for
#	the printout, failures one line per point and edge outside 10 %,
#	naming the arc.  Errors: the ngspice run's.

proc ::mergeFault::check {name file} {
    variable spice
    variable runError
    variable arc
    variable path
    if {$runError ne ""} {
	return -code error $runError
    }
    set sta [timed $name $file]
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

# ::mergeFault::capRatio --
#	Arguments: a merged Liberty file.  Results: usc_nand2_2's pin A
#	capacitance there over the written library's, to six digits.
proc ::mergeFault::capRatio {file} {
    variable plain
    variable cellName
    set m [cell [parse_file $file] $cellName]
    format %.6g [expr {[attr_value [find_path $m pin A] capacitance]
		       / [attr_value [find_path [cell $plain $cellName] pin A] capacitance]}]
}

namespace eval ::mergeFault {
    test merge_fault-1.1 {the one-cell library in 1 ff: every capacitance of usc_nand2_2 times 1000, its times as written} -body {
	set a [cell $plain usc_nand2_2]
	set oneFF [parse_file [inUnit {1 ff}]]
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

    test merge_fault-1.2 {the tree's uscal merge converts usc_nand2_2 back from 1 ff: exit 0, the written cell, in a library OpenSTA reads silently} -body {
	lassign [merged tree-1ff tree {1 ff}] code out f
	set m [parse_file $f]
	list $code $out [expr {[normalise [cell $m usc_nand2_2]]
		    eq [normalise [cell $plain usc_nand2_2]]}] \
	    [llength [find_groups $m cell]] \
	    [::uscal::sta::read_check [::uscal::test::dir merge-fault-read-tree] [list $f]]
    } -result {0 {} 1 6 {}}

    test merge_fault-1.3 {convert_units against OpenSTA's units: the library in 1 ps, 1 fF, 1 mV, 1 uW times the path as the original, within 1e-5} -body {
	set c [convert_units $plain {time_unit 1ps capacitive_load_unit {1 ff}
	    voltage_unit 1mV leakage_power_unit 1uW}]
	set f [file join [::uscal::test::dir merge-fault-lib-units] units.lib]
	write_file $c $f
	set a [timed orig [dict get $::res plain]]
	set b [timed units $f 1000.0 1000.0]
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

    test merge_fault-1.4 {the patch opens by saying it is a deliberate test bug} -body {
	string match -nocase "*deliberate test bug*" [join [lrange [split \
	    [::uscal::util::readfile [file join $::uscal::root tests faults $patch]] \n] 0 4] " "]
    } -result 1

    test merge_fault-1.5 {a stale copy of the patch that no longer applies fails, naming the patch} -body {
	set d [::uscal::test::dir merge-fault-badpatch]
	set p [file join $::uscal::root tests faults $patch]
	set text [string map {{$convert && [catch} {$convert || [catch}} \
	    [::uscal::util::readfile $p]]
	if {$text eq [::uscal::util::readfile $p]} {
	    error "the stale copy is the patch itself"
	}
	::uscal::util::writefile [file join $d stale_$patch] $text
	::uscal::test::patched_tree [file join $d stale_$patch] merge-fault-stale
    } -returnCodes error -match glob -result "patch *stale_$patch does not apply to the tree: *"

    test merge_fault-2.1 {the tree's uscal merge from 1 ff: the path through usc_nand2_2 A -> Y within 10 % of ngspice at every point and edge} -body {
	lassign [merged tree-1ff tree {1 ff}] code out f
	lassign [check tree-1ff $f] rows bad
	list $code [llength $rows] [capRatio $f] $bad
    } -result {0 6 1 {}}

    test merge_fault-2.2 {the tree's uscal merge from 1 nf: within 10 % at every point and edge} -body {
	lassign [merged tree-1nf tree {1 nf}] code out f
	lassign [check tree-1nf $f] rows bad
	list $code [llength $rows] [capRatio $f] $bad
    } -result {0 6 1 {}}

    test merge_fault-3.1 {planted fault, the load unit scaled by 1000 when merging (the patched copy's uscal merge, 1 ff library): exit 0, a library OpenSTA reads silently, usc_nand2_2's capacitances 1000 times too large; the path misses ngspice by more than 10 % at every point and edge, each naming usc_nand2_2 A -> Y} -body {
	lassign [merged patched-1ff patched {1 ff}] code out f
	set read [::uscal::sta::read_check [::uscal::test::dir merge-fault-read-1ff] [list $f]]
	lassign [check patched-1ff $f] rows bad
	foreach b $bad {
	    puts "merge_fault fault: $b"
	}
	list $code $out $read [capRatio $f] [allFail $rows $bad]
    } -result {0 {} {} 1000 1}

    test merge_fault-3.2 {the fault the other way (the patched copy's uscal merge, 1 nf library: loads 1000 times too small): exit 0, read silently, fails the same, naming the arc} -body {
	lassign [merged patched-1nf patched {1 nf}] code out f
	set read [::uscal::sta::read_check [::uscal::test::dir merge-fault-read-1nf] [list $f]]
	lassign [check patched-1nf $f] rows bad
	foreach b $bad {
	    puts "merge_fault fault: $b"
	}
	list $code $out $read [capRatio $f] [allFail $rows $bad]
    } -result {0 {} {} 0.001 1}

    # Just inside: the cell's capacitances 5 % off, either way, through
    # the patched copy.  The units are those whose table templates come
    # back to the written ones (1..7) at merge's ten digits.
    set n 0
    foreach {unit what ratio} {
	{0.9523809524 pf} {5 % too large} 1.05
	{1.0526315789 pf} {5 % too small} 0.95
    } {
	test merge_fault-3.3.[incr n] "just inside: the patched copy's uscal merge from a $unit library, usc_nand2_2's capacitances $what: within 10 %" -body {
	    lassign [merged patched-inside$n patched $unit] code out f
	    lassign [check patched-inside$n $f] rows bad
	    list $code $out [capRatio $f] [llength $rows] $bad
	} -result [list 0 {} $ratio 6 {}]
    }
    unset n unit what ratio
}

cleanupTests
