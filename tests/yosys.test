# yosys.test --
#
#	Yosys maps small designs onto every library the shared
#	characterisation run wrote (synth.tcl, synth_size.tcl): the
#	inverter design, and the adder and mux tree that needs every
#	combinational cell of the set, usc_inv_4 through the sizing step.
#	Each mapped netlist is proven equivalent to the RTL, Yosys's logs
#	hold no warning, and the chip area `stat -liberty' reports is the
#	sum over the instances of each cell's `area' in the library, within
#	1e-6; a copy of the library with one area x1.001, or one area
#	missing, fails that check.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set rtl [file join $::uscal::test::cases synth_inv.v]
set admux [file join $::uscal::test::cases synth_adder_mux.v]
set six {usc_a22oi_1 usc_inv_1 usc_inv_4 usc_mux2i_1 usc_nand2_2 usc_xor2_1}

# libcopy --  a copy of a Liberty file with one cell's area times f, or
# removed when f is "".  Returns the copy's path.
proc libcopy {in out cell f} {
    set tree [::uscal::liberty::parse_file $in]
    set g [::uscal::liberty::cell $tree $cell]
    if {$f eq ""} {
	lset g 3 [lsearch -all -inline -not -index 1 [lindex $g 3] area]
    } else {
	set g [::uscal::liberty::set_attr $g area \
	    [expr {[::uscal::liberty::attr_value $g area] * $f}]]
    }
    ::uscal::liberty::write_file [::uscal::liberty::set_cell $tree $g] $out
}

# warnings --  the lines of a run folder's Yosys logs that warn.
proc warnings {dir} {
    set out {}
    foreach log [glob -nocomplain -directory $dir *.log] {
	lappend out {*}[regexp -all -inline -line {^(?:ABC: )?Warning:.*$} \
	    [::uscal::util::readfile $log]]
    }
    return $out
}

foreach variant {plain extracted} {
    test yosys-1-$variant "Yosys maps synth_inv.v onto the $variant library, proven equivalent" -body {
	set r [::uscal::synth::map [dict get $res $variant] $rtl usc_synth_inv \
	    [::uscal::test::dir yosys-$variant]]
	list [dict get $r cells] [file exists [dict get $r netlist]]
    } -result {{usc_inv_1 5} 1}

    test yosys-2-$variant "adder and mux tree on the $variant library: all six cells, proven, no warning, stat -liberty area" -body {
	set lib [dict get $res $variant]
	set dir [::uscal::test::dir yosys-admux-$variant]
	set r [::uscal::synth::map $lib $admux usc_synth_adder_mux $dir]
	set sum [::uscal::synth::check_area $lib [dict get $r cells] [dict get $r area]]
	puts "yosys-2-$variant: cells [lsort -stride 2 [dict get $r cells]];\
	      sized [dict get $r sized]; chip area [dict get $r area]\
	      (library sum [format %.6f $sum])"
	list [lsort [dict keys [dict get $r cells]]] \
	    [regexp {Equivalence successfully proven} \
		 [::uscal::util::readfile [file join $dir prove.log]]] \
	    [warnings $dir]
    } -result [list $six 1 {}]

    test yosys-3-$variant "$variant library: usc_inv_1's area x1.001 in Yosys's copy fails the area check" -body {
	set lib [dict get $res $variant]
	set dir [::uscal::test::dir yosys-areaoff-$variant]
	set off [libcopy $lib [file join $dir off.lib] usc_inv_1 1.001]
	set r [::uscal::synth::map $off $admux usc_synth_adder_mux $dir]
	list [catch {::uscal::synth::check_area $lib [dict get $r cells] \
			 [dict get $r area]} msg] $msg
    } -match glob -result {1 {chip area * reported by Yosys stat -liberty is not *}}

    test yosys-4-$variant "$variant library: a cell without area fails the area check" -body {
	set lib [dict get $res $variant]
	set dir [::uscal::test::dir yosys-noarea-$variant]
	set bad [libcopy $lib [file join $dir noarea.lib] usc_mux2i_1 ""]
	set r [::uscal::synth::map $bad $admux usc_synth_adder_mux $dir]
	list [catch {::uscal::synth::check_area $bad [dict get $r cells] \
			 [dict get $r area]} msg] $msg
    } -match glob -result {1 {*noarea.lib: cell usc_mux2i_1 has no area (* instances in the netlist)}}
}

cleanupTests
