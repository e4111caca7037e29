# faults.test --
#
#	Planted faults, each caught by a value outside its tolerance on the
#	arc it touches, never by a tool error:
#	  (a) timing_sense flipped on the inverter in a copy of the written
#	      Liberty: caught by playback against ngspice;
#	  (b) the inverter's pull-down length doubled in a copy of its
#	      netlist, re-characterised: caught by the check against the
#	      extracted layout (a plain netlist may not be slower).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set inv [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]

test faults-0.1 {playback passes on the written library as it is} -body {
    set lib [::uscal::liberty::parse_file [dict get $res plain]]
    set checks [::uscal::verify::playback $kit $cname $lib \
	[dict create usc_inv_1 $inv] [::uscal::test::dir playback-ok] 2]
    list [expr {[llength $checks] > 0}] [::uscal::verify::failures $checks]
} -result {1 {}}

test faults-a {timing_sense flipped on usc_inv_1: playback fails on arc A->Y by value} -body {
    set d [::uscal::test::dir fault-sense]
    set text [::uscal::util::readfile [dict get $res plain]]
    set n [regsub -all {timing_sense : "negative_unate"} $text \
	{timing_sense : "positive_unate"} flipped]
    ::uscal::util::writefile [file join $d flipped.lib] $flipped
    set lib [::uscal::liberty::parse_file [file join $d flipped.lib]]
    set checks [::uscal::verify::playback $kit $cname $lib \
	[dict create usc_inv_1 $inv] [file join $d runs] 2]
    set failing {}
    foreach c $checks {
	if {![dict get $c pass]} {
	    dict set failing "[dict get $c cell] [dict get $c arc] [dict get $c what]" 1
	}
    }
    list $n [lsort [dict keys $failing]]
} -result {1 {{usc_inv_1 A->Y cell_fall} {usc_inv_1 A->Y cell_rise} {usc_inv_1 A->Y level_fall_input} {usc_inv_1 A->Y level_rise_input}}}

test faults-b {pull-down length doubled in usc_inv_1: plain slower than the layout on A->Y falling tables} -body {
    set d [::uscal::test::dir fault-length]
    set text [dict get $inv netlist]
    set n [regsub {(XMN0 [^\n]* l=)0\.15} $text {\10.30} faulty]
    set cell [::uscal::cells::with_netlist $inv $faulty "usc_inv_1 with pull-down l doubled"]
    set r [::uscal::char::cells $kit $cname [list $cell] [file join $d runs] 2]
    set lib [::uscal::libbuild::library uscal_fault $kit $cname $r]
    set ext [::uscal::liberty::parse_file [dict get $res extracted]]
    set cond [::uscal::kit::conditions $kit $cname]
    set bad {}
    foreach v [::uscal::reference::against_layout $lib $ext [dict get $cond time_scale]] {
	dict incr bad "[dict get $v arc] [dict get $v table]"
    }
    list $n [lsort [dict keys $bad]]
} -result {1 {{A->Y cell_fall} {A->Y fall_transition}}}

cleanupTests
