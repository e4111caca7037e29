# playback.test --
#
#	Playback of every library the shared run wrote (plain and extracted)
#	against its own transistor netlists in ngspice (verify.tcl): every
#	timing group simulated as it claims -- its related pin, its sense,
#	the side levels of its `when', or, for an unconditional group, every
#	sensitising state, whose largest value its tables must hold -- at
#	the corners and centre of its grid.  Tolerance 5 % or 2 ps, output
#	levels within the settle tolerance (their gates: gates.test).  The
#	plain library is also played back against the twins' schematics,
#	read from the kit's CDL (schematic.tcl): the project's netlists must
#	time as the kit's schematics do.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80

# The libraries played back: each variant's against its own netlists,
# the plain one against the twins' schematics, and the plain usc_a22oi_1
# with A1->Y's unconditional tables replaced by those of its fastest
# state (the one with both B inputs low).
namespace eval ::playback {
    variable libs
    variable cells
    foreach variant {plain extracted} {
	set libs($variant) [::uscal::liberty::parse_file [dict get $::res $variant]]
	set cells($variant) [::uscal::test::cells $variant]
    }
    set libs(schematic) $libs(plain)
    set cells(schematic) {}
    dict for {n c} $cells(plain) {
	dict set cells(schematic) $n [::uscal::schematic::cell $::kit $c]
    }
    set lib [::uscal::liberty::subset $libs(plain) usc_a22oi_1]
    set cell [::uscal::liberty::cell $lib usc_a22oi_1]
    set pin [::uscal::liberty::find_path $cell pin Y]
    set fast [::uscal::liberty::timing_match $cell Y A1 negative_unate A2&!B1&!B2]
    set kids {}
    foreach k [lindex $pin 3] {
	if {[lindex $k 1] eq "timing" && [::uscal::liberty::attr_value $k related_pin] eq "A1"
		&& [::uscal::liberty::attr_value $k when {}] eq ""} {
	    set k [lreplace $fast 3 3 [lmap x [lindex $fast 3] {
		expr {[lindex $x 1] in {when sdf_cond} ? [continue] : $x}
	    }]]
	}
	lappend kids $k
    }
    set libs(min) [::uscal::liberty::set_cell $lib [lreplace $cell 3 3 [lmap k [lindex $cell 3] {
	expr {[lindex $k 1] eq "pin" && [lindex $k 2 0] eq "Y" ? [lreplace $pin 3 3 $kids] : $k}
    }]]]
    set cells(min) [dict create usc_a22oi_1 [dict get $cells(plain) usc_a22oi_1]]
    unset lib cell pin fast kids k

    # Every playback's runs in one run_all, one process per cell, each
    # netlist a copy in its deck (verify::plan); checks(case), or
    # runError for the tests to report.
    variable checks
    variable runError {}
    try {
	lassign [::uscal::verify::plan $::kit $::cname [lmap case {plain extracted schematic min} {
	    list $case $libs($case) $cells($case)
	}]] joblist plans
	set out [::uscal::runner::run_all $::kit [file join [::uscal::test::dir playback] runs] \
	    $joblist $::uscal::test::jobs]
	foreach case {plain extracted schematic min} {
	    set checks($case) [::uscal::verify::checks $::kit $::cname [dict get $plans $case] $out]
	}
    } on error {msg} {
	set runError $msg
    }
    unset -nocomplain joblist plans out n c
}

# ::playback::checks --  the checks of a case.
proc ::playback::checks {case} {
    variable runError
    variable checks
    if {$runError ne ""} {
	return -code error $runError
    }
    return $checks($case)
}

foreach variant {plain extracted} {
    test playback-1-$variant "playback of the $variant library: every group, level and table within tolerance" -body {
	set lib $::playback::libs($variant)
	set checks [::playback::checks $variant]
	set groups 0
	foreach c [::uscal::liberty::find_groups $lib cell] {
	    incr groups [expr {[llength [::uscal::liberty::timing_groups $c]] / 3}]
	}
	puts "playback $variant: [llength $checks] checks over $groups timing groups"
	list [expr {[llength $checks] >= 36 * $groups}] [::uscal::verify::failures $checks]
    } -result {1 {}}
}

test playback-1.3 {the plain library against the twins' schematics (the kit's CDL): every group within tolerance} -body {
    ::uscal::verify::failures [::playback::checks schematic]
} -result {}

test playback-2.1 {an unconditional group must hold the largest over its states: the smallest fails} -body {
    set bad {}
    foreach c [::playback::checks min] {
	if {![dict get $c pass]} {
	    dict set bad "[dict get $c arc] [dict get $c what]" 1
	}
    }
    lsort [dict keys $bad]
} -result {{A1->Y (negative_unate) cell_rise} {A1->Y (negative_unate) fall_transition} {A1->Y (negative_unate) rise_transition}}

cleanupTests
