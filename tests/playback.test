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

foreach variant {plain extracted} {
    test playback-1-$variant "playback of the $variant library: every group, level and table within tolerance" -body {
	set lib [::uscal::liberty::parse_file [dict get $res $variant]]
	set checks [::uscal::verify::playback $kit $cname $lib \
	    [::uscal::test::cells $variant] [::uscal::test::dir playback-$variant] \
	    $::uscal::test::jobs]
	set groups 0
	foreach c [::uscal::liberty::find_groups $lib cell] {
	    incr groups [expr {[llength [::uscal::liberty::timing_groups $c]] / 3}]
	}
	puts "playback $variant: [llength $checks] checks over $groups timing groups"
	list [expr {[llength $checks] >= 36 * $groups}] [::uscal::verify::failures $checks]
    } -result {1 {}}
}

test playback-1.3 {the plain library against the twins' schematics (the kit's CDL): every group within tolerance} -body {
    set lib [::uscal::liberty::parse_file [dict get $res plain]]
    set schem {}
    dict for {n c} [::uscal::test::cells plain] {
	dict set schem $n [::uscal::schematic::cell $kit $c]
    }
    ::uscal::verify::failures [::uscal::verify::playback $kit $cname $lib $schem \
	[::uscal::test::dir playback-schematic] $::uscal::test::jobs]
} -result {}

test playback-2.1 {an unconditional group must hold the largest over its states: the smallest fails} -body {
    # usc_a22oi_1 A1->Y: its unconditional tables replaced by those of
    # its fastest state (the one with both B inputs low).
    set lib [::uscal::liberty::parse_file [dict get $res plain]]
    set lib [::uscal::liberty::subset $lib usc_a22oi_1]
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
    set lib [::uscal::liberty::set_cell $lib [lreplace $cell 3 3 [lmap k [lindex $cell 3] {
	expr {[lindex $k 1] eq "pin" && [lindex $k 2 0] eq "Y" ? [lreplace $pin 3 3 $kids] : $k}
    }]]]
    set checks [::uscal::verify::playback $kit $cname $lib \
	[dict create usc_a22oi_1 [dict get [::uscal::test::cells plain] usc_a22oi_1]] \
	[::uscal::test::dir playback-min] $::uscal::test::jobs]
    set bad {}
    foreach c $checks {
	if {![dict get $c pass]} {
	    dict set bad "[dict get $c arc] [dict get $c what]" 1
	}
    }
    lsort [dict keys $bad]
} -result {{A1->Y (negative_unate) cell_rise} {A1->Y (negative_unate) fall_transition} {A1->Y (negative_unate) rise_transition}}

cleanupTests
