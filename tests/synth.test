# synth.test --
#
#	Tests of ::uscal::synth: Liberty functions as truth tables, the
#	techmap built from a library's functions, mapping small designs onto
#	the project's inverter library and onto a function-only library of
#	the whole cell set, the equivalence proof, and the failures (unmapped
#	cell, unproven netlist, a Yosys warning, a bad function).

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

test synth-2.0 {techmap of the inverter library} -body {
    dict get [::uscal::synth::techmap $invlib] gates
} -result {{$_NOT_} usc_inv_1}

test synth-2.1 {techmap of the cell set: tristate and latch left out} -body {
    set tm [::uscal::synth::techmap $cmoslib]
    list [lsort -stride 2 [dict get $tm gates]] [lsort [dict keys [dict get $tm cells]]]
} -result {{{$_AOI4_} usc_a22oi_1 {$_NAND_} usc_nand2_2 {$_NMUX_} usc_mux2i_1\
	     {$_NOT_} usc_inv_1 {$_XOR_} usc_xor2_1}\
	   {usc_a22oi_1 usc_inv_1 usc_mux2i_1 usc_nand2_2 usc_xor2_1}}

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

file delete -force $rundir
cleanupTests
