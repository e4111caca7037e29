# indep_corner.test --
#
#	The independent check at an off-grid corner.  Hand-written ngspice
#	decks tests/cases/indep/usc_<cell>_tt_063C_1v47.sp -- made neither
#	by lib/uscal/deck.tcl nor from templates/, with a literal .temp 63,
#	supply 1.47 V and model section tt -- measure usc_inv_1 and
#	usc_nand2_2 (plain netlists) at three grid points, one per arc of the
#	two cells, drawn with a fixed seed.  The off-grid library that the
#	shared corner run writes (test::corners, uscal_sky130A_tt_063C_1v47.lib)
#	must agree with them at every point in cell_rise, cell_fall,
#	rise_transition and fall_transition within 3 % or 1 ps, whichever is
#	larger (indep_check.tcl's gate).
#
#	Also: the decks say what their tables say at 1.47 V and 63 C, and the
#	seed drew their points; the same decks with the temperature of
#	another corner (100 C of tt_100C_1v80, -40 C of ff_n40C_1v95) or the
#	supply of another (1.8 V of tt_100C_1v80: source, input levels and
#	thresholds) fail the check on values; and the gate just past and just
#	inside its limit at each point, on each side.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_corner.tcl]

::uscal::indepc::setup

# --- 1. the decks: what their tables say, at the corner; the seed's points

foreach ::uscal::indepc::n $::uscal::indepc::cells {
    test indepc-1.$::uscal::indepc::n "deck ${::uscal::indepc::n}_tt_063C_1v47.sp\
	    says what its table says, at 1.47 V and 63 C" -body [format {
	::uscal::indep::lint $::uscal::indepc::deck(%1$s) %1$s_tt_063C_1v47.sp \
	    $::uscal::indepc::cell(%1$s) $::uscal::indepc::conds
    } $::uscal::indepc::n] -result {}
}
test indepc-1.3 {the decks' points are the ones seed 6 draws, one per arc} -body {
    ::uscal::indepc::seeded
} -result same
test indepc-1.4 {each swapped deck is a consistent deck at its own corner, and not at tt_063C_1v47} -body {
    ::uscal::indepc::lint_swapped
} -result {0 1 0 1 0 1 0 1 0 1 0 1}
test indepc-1.5 {deck check at the corner: a second .temp, an option temp, an alter of the supply, .temp 25 fail} -body {
    list [::uscal::indepc::lint_edit ".temp 63\n" ".temp 63\n.temp 100\n"] \
	[::uscal::indepc::lint_edit "set num_threads=1\n" "set num_threads=1\noption temp=100\n"] \
	[::uscal::indepc::lint_edit "set num_threads=1\n" "set num_threads=1\nalter vvdd dc=1.8\n"] \
	[::uscal::indepc::lint_edit ".temp 63\n" ".temp 25\n"]
} -result {1 1 1 1}

# --- 2. run the decks, as written and swapped; compare with the library

::uscal::indepc::run

test indepc-2.0 {every deck ran and every measure has a value, as written and swapped} -body {
    list $::uscal::indepc::runError [lrange $::uscal::indepc::errors 0 5] \
	[llength $::uscal::indepc::errors]
} -result {{} {} 0}
test indepc-2.1 {the off-grid library agrees with the hand decks at tt_063C_1v47: 3 points x 4 tables within 3 % or 1 ps} -body {
    lassign [::uscal::indepc::check corner] ::uscal::indepc::failures ::uscal::indepc::misses
    list [lindex [::uscal::indepc::report "independent decks at tt_063C_1v47,\
	library - deck:" $::uscal::indepc::misses] 0] $::uscal::indepc::failures
} -result {12 {}}
foreach ::uscal::indepc::f $::uscal::indepc::faults {
    lassign $::uscal::indepc::f ::uscal::indepc::fname ::uscal::indepc::what \
	::uscal::indepc::old ::uscal::indepc::new
    test indepc-2.$::uscal::indepc::fname "the decks with the $::uscal::indepc::what\
	    of another corner ($::uscal::indepc::new for $::uscal::indepc::old)\
	    fail the check on values" -body [list ::uscal::indepc::fault $::uscal::indepc::fname] \
	-result {1 0}
}

# --- 3. the gate: just past the limit fails, just inside passes ---------

test indepc-3.1 {gate on synthetic values: 3 % governs above 33.3 ps, 1 ps below} -body {
    ::uscal::indepc::synthetic {
	0.2 0.2061 0.2 0.1939 0.2 0.2059 0.2 0.1941
	0.025 0.02601 0.025 0.02399 0.025 0.02599 0.025 0.02401
    }
} -result {fail fail pass pass fail fail pass pass}
test indepc-3.2 {gate through the check at every point and table: 1.01 x the limit off fails, 0.99 x passes, both sides} -body {
    ::uscal::indepc::gate
} -result {}

cleanupTests
