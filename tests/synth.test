# synth.test --
#
#	Tests of ::uscal::synth: Liberty functions as truth tables, the
#	techmap built from a library's functions, mapping small designs onto
#	the project's inverter library and onto a function-only library of
#	the whole cell set, the drive sizing after the techmap, the
#	equivalence proof, the area of `stat -liberty' against the library's
#	areas (on a copy of the function-only library with made-up areas,
#	written into the run folder), and the failures (unmapped cell,
#	unproven netlist, a Yosys warning, a bad function, a missing or
#	wrong area).

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal

set cases [file join $::uscal::root tests cases]
set invlib [file join $cases uscal_sample.lib]
set cmoslib [file join $cases synth_cmos.lib]
# Run folders go outside the repository.
set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set rundir [file join $tmpbase uscal-synth-test-[pid]]
set admux [file join $cases synth_adder_mux.v]
set six {usc_a22oi_1 usc_inv_1 usc_inv_4 usc_mux2i_1 usc_nand2_2 usc_xor2_1}

# Made-up areas for the function-only library (not the twins' areas:
# only their sums matter here).
set areas {usc_inv_1 1.3 usc_inv_4 3.7 usc_nand2_2 4.1 usc_a22oi_1 5.3
    usc_mux2i_1 5.9 usc_xor2_1 6.7 usc_ebufn_2 7.1 usc_dlxtp_1 9.7}

# libcopy --  writes a copy of a Liberty file with cells' area attributes
# changed: changes is cell -> area, "" to remove the attribute.  Returns
# the copy's path.
proc libcopy {in out changes} {
    set tree [::uscal::liberty::parse_file $in]
    dict for {cell area} $changes {
	set g [::uscal::liberty::cell $tree $cell]
	if {$area eq ""} {
	    lset g 3 [lsearch -all -inline -not -index 1 [lindex $g 3] area]
	} else {
	    set g [::uscal::liberty::set_attr $g area $area]
	}
	set tree [::uscal::liberty::set_cell $tree $g]
    }
    file mkdir [file dirname $out]
    ::uscal::liberty::write_file $tree $out
}

# scaled --  the areas dictionary with every area (or only cell's) times f.
proc scaled {f {only ""}} {
    dict map {cell a} $::areas {
	expr {$only eq "" || $cell eq $only ? $a * $f : $a}
    }
}

# inverters --  input net -> inverter cell, from a mapped netlist.
proc inverters {netlist} {
    set out {}
    foreach {- type in} [regexp -all -inline {(usc_inv_\d+)\s+\S+\s+\(\s*\.A\(([^)]*)\)} \
	    [::uscal::util::readfile $netlist]] {
	dict set out $in $type
    }
    lsort -stride 2 $out
}

# nowarning --  the logs of a run folder that hold a warning (none: "").
proc nowarning {dir} {
    set bad {}
    foreach log {map.log size.log prove.log} {
	if {[regexp -line {^(?:ABC: )?Warning:.*$} \
		[::uscal::util::readfile [file join $dir $log]] w]} {
	    lappend bad "$log: $w"
	}
    }
    return $bad
}

set arealib [libcopy $cmoslib [file join $rundir areas.lib] $areas]

test synth-2.0 {techmap of the inverter library} -body {
    dict get [::uscal::synth::techmap $invlib] gates
} -result {{$_NOT_} usc_inv_1}

test synth-2.1 {techmap of the cell set: tristate and latch left out} -body {
    set tm [::uscal::synth::techmap $cmoslib]
    list [lsort -stride 2 [dict get $tm gates]] [lsort [dict keys [dict get $tm cells]]]
} -result {{{$_AOI4_} usc_a22oi_1 {$_NAND_} usc_nand2_2 {$_NMUX_} usc_mux2i_1\
	     {$_NOT_} usc_inv_1 {$_XOR_} usc_xor2_1}\
	   {usc_a22oi_1 usc_inv_1 usc_inv_4 usc_mux2i_1 usc_nand2_2 usc_xor2_1}}

test synth-2.2 {techmap: pins of a22oi and mux2i from their functions} -body {
    set text [dict get [::uscal::synth::techmap $cmoslib] text]
    list [regexp {usc_a22oi_1 _TECHMAP_REPLACE_ \(\.A1\(A\), \.A2\(B\), \.B1\(C\), \.B2\(D\), \.Y\(Y\)\)} $text] \
	[regexp {usc_mux2i_1 _TECHMAP_REPLACE_ \(\.A0\(A\), \.A1\(B\), \.S\(S\), \.Y\(Y\)\)} $text]
} -result {1 1}

test synth-2.3 {techmap: a bad function names file, cell and pin} -setup {
    set bad [file join $rundir bad.lib]
    ::uscal::util::writefile $bad [string map {{"(!A)"} {"(!A & Q)"}} \
	[::uscal::util::readfile $invlib]]
} -body {
    ::uscal::synth::techmap $bad
} -returnCodes error -match glob -result {*bad.lib: cell usc_inv_1 pin Y: function "(!A & Q)": "Q" is not an input pin (A)}

test synth-2.4 {techmap: of one function the smaller area, then the weaker drive} -body {
    # usc_inv_4 first in the file, no areas: the weaker drive wins.
    set tree [::uscal::liberty::parse_file $cmoslib]
    set kids [lindex $tree 3]
    set i1 [lsearch -exact -index 2 $kids usc_inv_1]
    set i4 [lsearch -exact -index 2 $kids usc_inv_4]
    set c1 [lindex $kids $i1]
    lset kids $i1 [lindex $kids $i4]
    lset kids $i4 $c1
    lset tree 3 $kids
    set swapped [file join $rundir swapped.lib]
    ::uscal::liberty::write_file $tree $swapped
    set bigger [libcopy $cmoslib [file join $rundir inv4small.lib] \
	{usc_inv_1 2.0 usc_inv_4 1.5}]
    list [dict get [::uscal::synth::techmap $swapped] gates {$_NOT_}] \
	[dict get [::uscal::synth::techmap $arealib] gates {$_NOT_}] \
	[dict get [::uscal::synth::techmap $bigger] gates {$_NOT_}]
} -result {usc_inv_1 usc_inv_1 usc_inv_4}

test synth-3.0 {inverter design on the inverter library, proven} -body {
    set r [::uscal::synth::map $invlib [file join $cases synth_inv.v] \
	       usc_synth_inv [file join $rundir inv]]
    dict get $r cells
} -result {usc_inv_1 5}

test synth-3.1 {Yosys read the library with no warning} -body {
    set log [::uscal::util::readfile [file join $rundir inv map.log]]
    list [regexp {Executing Liberty frontend} $log] [regexp -line {^Warning:} $log] \
	[regexp {Equivalence successfully proven} \
	     [::uscal::util::readfile [file join $rundir inv prove.log]]]
} -result {1 0 1}

test synth-3.2 {logic design on the cell set, proven, library cells only} -body {
    set r [::uscal::synth::map $cmoslib [file join $cases synth_logic.v] \
	       usc_synth_logic [file join $rundir logic]]
    lsort [dict keys [dict get $r cells]]
} -result {usc_a22oi_1 usc_inv_1 usc_mux2i_1 usc_nand2_2 usc_xor2_1}

test synth-4.0 {logic design on the inverter library: unmapped cell} -body {
    ::uscal::synth::map $invlib [file join $cases synth_logic.v] \
	usc_synth_logic [file join $rundir unmapped]
} -returnCodes error -match glob -result {design usc_synth_logic (synth_logic.v): unmapped cell *$_AND_*}

test synth-4.1 {a wrong netlist is not proven} -body {
    ::uscal::synth::prove $invlib [file join $cases synth_inv.v] usc_synth_inv \
	[file join $cases synth_inv_wrong.v] [file join $rundir wrong]
} -returnCodes error -match glob -result {design usc_synth_inv (synth_inv.v): equivalence not proven*q_gold \[2\]*}

test synth-4.2 {a Yosys warning fails the run} -body {
    ::uscal::synth::map $invlib [file join $cases synth_undriven.v] \
	usc_synth_undriven [file join $rundir undriven]
} -returnCodes error -match glob -result {design usc_synth_undriven (synth_undriven.v): Yosys map: Warning: *no driver*}

test synth-5.0 {drive families: the two inverters, weakest first} -body {
    ::uscal::synth::Families [dict get [::uscal::synth::techmap $cmoslib] cells]
} -result {usc_inv_1 {usc_inv_1 1 usc_inv_4 4} usc_inv_4 {usc_inv_1 1 usc_inv_4 4}}

test synth-5.1 {sizing rule: fanout 4 per unit of drive, each side of the limit} -body {
    set inv {usc_inv_1 1 usc_inv_4 4}
    set three {x_1 1 x_2 2 x_4 4}
    list [lmap n {0 1 4 5 16 17} {::uscal::synth::sized_cell $inv $n}] \
	[lmap n {4 5 8 9 16 17} {::uscal::synth::sized_cell $three $n}]
} -result {{usc_inv_1 usc_inv_1 usc_inv_1 usc_inv_4 usc_inv_4 usc_inv_4}\
	   {x_1 x_2 x_2 x_4 x_4 x_4}}

test synth-5.2 {sizing in the flow: fanout 4 keeps usc_inv_1, 5 takes usc_inv_4, ports count} -body {
    set r [::uscal::synth::map $cmoslib [file join $cases synth_fanout.v] \
	       usc_synth_fanout [file join $rundir fanout]]
    list [inverters [dict get $r netlist]] [lmap s [dict get $r sized] {lrange $s 1 3}] \
	[nowarning [file join $rundir fanout]]
} -result {{a usc_inv_1 c usc_inv_4 e usc_inv_1 f usc_inv_4}\
	   {{usc_inv_1 usc_inv_4 5} {usc_inv_1 usc_inv_4 5}} {}}

test synth-6.0 {adder and mux tree: all six combinational cells, proven, no warning} -body {
    set dir [file join $rundir admux]
    set r [::uscal::synth::map $cmoslib $admux usc_synth_adder_mux $dir]
    list [lsort [dict keys [dict get $r cells]]] \
	[regexp {Equivalence successfully proven} \
	     [::uscal::util::readfile [file join $dir prove.log]]] \
	[nowarning $dir] [dict get $r area]
} -result [list $six 1 {} {}]

test synth-6.1 {the proof reads the sized netlist: with usc_inv_4 a buffer it fails} -body {
    set dir [file join $rundir admux]
    set ys [::uscal::util::readfile [file join $dir prove.ys]]
    set netlist [file join $dir usc_synth_adder_mux.mapped.v]
    set buf [file join $rundir inv4buf.lib]
    set tree [::uscal::liberty::parse_file $cmoslib]
    set g [::uscal::liberty::cell $tree usc_inv_4]
    set i [lsearch -exact -index 2 [lindex $g 3] Y]
    lset g 3 $i [::uscal::liberty::set_attr [lindex $g 3 $i] function "(A)"]
    ::uscal::liberty::write_file [::uscal::liberty::set_cell $tree $g] $buf
    list [string match "*\"$netlist\"*" $ys] \
	[regexp {usc_inv_4} [::uscal::util::readfile $netlist]] \
	[catch {::uscal::synth::prove $buf $admux usc_synth_adder_mux $netlist \
		    [file join $rundir inv4buf]} msg] \
	[string match "*equivalence not proven*Unproven*y_gate*" $msg] \
	[regexp -all {pin \("Y"\)} [::uscal::util::readfile $buf]]
} -result {1 1 1 1 5}

test synth-7.0 {stat -liberty: chip area is the sum of the library's areas} -body {
    set dir [file join $rundir area]
    set r [::uscal::synth::map $arealib $admux usc_synth_adder_mux $dir]
    set sum 0.0
    dict for {cell n} [dict get $r cells] {
	set sum [expr {$sum + $n * [dict get $areas $cell]}]
    }
    set log [::uscal::util::readfile [file join $dir size.log]]
    list [expr {abs([::uscal::synth::check_area $arealib [dict get $r cells] \
		      [dict get $r area]] - $sum) < 1e-9}] \
	[expr {abs([dict get $r area] - $sum) < 1e-6}] \
	[regexp {is unknown} $log] [nowarning $dir]
} -result {1 1 0 {}}

# Yosys reads a copy whose areas are off; the check reads the right ones.
foreach {n f only ok} {
    1 1.001     usc_inv_1 0
    2 1.0000011 {}        0
    3 0.9999989 {}        0
    4 1.0000009 {}        1
    5 0.9999991 {}        1
} {
    test synth-7.$n "stat -liberty's area against the library: areas x $f\
		     ([expr {$only eq {} ? {all cells} : $only}]) [expr {$ok ? {pass} : {fail}}]" -body {
	set lib [libcopy $cmoslib [file join $rundir off$n.lib] [scaled $f $only]]
	set r [::uscal::synth::map $lib $admux usc_synth_adder_mux [file join $rundir off$n]]
	set bad [catch {::uscal::synth::check_area $arealib [dict get $r cells] \
			    [dict get $r area]} msg]
	list $bad [expr {$bad ? [string match "chip area * reported by Yosys stat -liberty is not *" $msg] : 1}]
    } -result [list [expr {!$ok}] 1]
}

test synth-7.6 {a library cell without area fails the check, named} -body {
    set lib [libcopy $arealib [file join $rundir noarea.lib] {usc_xor2_1 ""}]
    set r [::uscal::synth::map $lib $admux usc_synth_adder_mux [file join $rundir noarea]]
    list [regexp {Area for cell type \\usc_xor2_1 is unknown} \
	      [::uscal::util::readfile [file join $rundir noarea size.log]]] \
	[catch {::uscal::synth::check_area $lib [dict get $r cells] [dict get $r area]} msg] $msg
} -match glob -result {1 1 {*noarea.lib: cell usc_xor2_1 has no area (7 instances in the netlist)}}

test synth-7.7 {an area of zero fails; no area reported fails} -body {
    set lib [libcopy $arealib [file join $rundir zeroarea.lib] {usc_nand2_2 0}]
    list [catch {::uscal::synth::check_area $lib {usc_nand2_2 3} 0.000000} m1] $m1 \
	[catch {::uscal::synth::check_area $arealib {usc_nand2_2 3} ""} m2] $m2
} -match glob -result {1 {*zeroarea.lib: cell usc_nand2_2: area "0" is not a number above zero}\
			 1 {Yosys reported no chip area ("")}}

file delete -force $rundir
cleanupTests
