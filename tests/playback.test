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
#	time as the kit's schematics do.  A table whose indices are not its
#	group's grid (index_1 and index_2 swapped) fails alone, named, while
#	every other check runs; its playback shares the plain library's
#	decks.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80

namespace eval ::playback {}

# ::playback::SwapIndices --
#	A library with index_1 and index_2 swapped in one table: tab of the
#	group of cell cname, pin pin, related pin rel and sense without
#	`when'.
proc ::playback::SwapIndices {lib cname pin rel sense tab} {
    set cell [::uscal::liberty::cell $lib $cname]
    set n 0
    set ci 0
    foreach p [lindex $cell 3] {
	if {[lindex $p 0] eq "group" && [lindex $p 1] eq "pin" && [lindex $p 2 0] eq $pin} {
	    set ti 0
	    foreach t [lindex $p 3] {
		if {[lindex $t 0] eq "group" && [lindex $t 1] eq "timing"
			&& [::uscal::liberty::attr_value $t related_pin] eq $rel
			&& [::uscal::liberty::attr_value $t timing_sense] eq $sense
			&& [::uscal::liberty::attr_value $t when {}] eq ""} {
		    set gi 0
		    foreach g [lindex $t 3] {
			if {[lindex $g 0] eq "group" && [lindex $g 1] eq $tab} {
			    set a1 [lsearch -exact -index 1 [lindex $g 3] index_1]
			    set a2 [lsearch -exact -index 1 [lindex $g 3] index_2]
			    set i1 [lindex $g 3 $a1 2]
			    lset cell 3 $ci 3 $ti 3 $gi 3 $a1 2 [lindex $g 3 $a2 2]
			    lset cell 3 $ci 3 $ti 3 $gi 3 $a2 2 $i1
			    incr n
			}
			incr gi
		    }
		}
		incr ti
	    }
	}
	incr ci
    }
    if {$n != 1} {
	error "$cname $rel->$pin ($sense): $n $tab tables without when"
    }
    ::uscal::liberty::set_cell $lib $cell
}

# The libraries played back: each variant's against its own netlists,
# the plain one against the twins' schematics, the plain usc_a22oi_1
# with A1->Y's unconditional tables replaced by those of its fastest
# state (the one with both B inputs low), and the plain library with
# index_1 and index_2 swapped in usc_xor2_1's B->X (positive_unate)
# fall_transition without `when' (the same decks as the plain library's: verify::plan
# takes a group's grid from the indices most of its tables share).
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
    set libs(swapped) [SwapIndices $libs(plain) usc_xor2_1 X B positive_unate fall_transition]
    set cells(swapped) $cells(plain)

    # Every playback's runs in one run_all, one process per cell, each
    # netlist a copy in its deck (verify::plan); checks(case), or
    # runError for the tests to report.
    variable checks
    variable runError {}
    try {
	lassign [::uscal::verify::plan $::kit $::cname [lmap case {plain extracted schematic min swapped} {
	    list $case $libs($case) $cells($case)
	}]] joblist plans
	set out [::uscal::runner::run_all $::kit [file join [::uscal::test::dir playback] runs] \
	    $joblist $::uscal::test::jobs]
	foreach case {plain extracted schematic min swapped} {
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

test playback-2.2 {a table with index_1 and index_2 swapped (usc_xor2_1 B->X positive_unate fall_transition, no when) fails its own checks, each naming cell, arc and table and which index lacks which value; every other check of the playback runs, with the plain library's verdict} -body {
    set plain [::playback::checks plain]
    set swapped [::playback::checks swapped]
    set table {usc_xor2_1 {B->X (positive_unate)} fall_transition}
    set other 0
    set same 0
    set lines {}
    foreach a $plain b $swapped {
	set ka [lmap k {cell arc what point} {dict get $a $k}]
	if {$ka ne [lmap k {cell arc what point} {dict get $b $k}]} {
	    incr other
	} elseif {[lrange $ka 0 2] eq $table} {
	    lappend lines {*}[::uscal::verify::failures [list $b]]
	} elseif {[dict get $a pass] == [dict get $b pass]} {
	    incr same
	}
    }
    set named [lmap l $lines {
	regexp {^cell usc_xor2_1 arc B->X \(positive_unate\) fall_transition at \S+ \S+: index_1 lacks the slew [0-9.eE+-]+, index_2 lacks the load [0-9.eE+-]+$} $l
    }]
    puts "playback swapped: [llength $swapped] checks, [llength $lines] failing in the table, e.g. [lindex $lines 0]"
    # The table's nine points (three slews by three loads) fail, named;
    # every other check keeps the plain library's verdict.
    list [expr {[llength $plain] == [llength $swapped]}] $other [llength $lines] \
	[lsort -unique $named] [expr {$same == [llength $plain] - 9}]
} -result {1 0 9 1 1}

cleanupTests
