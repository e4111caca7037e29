# cover_corners.test --
#
#	max_capacitance at an ss corner of the corner sample, under an
#	independent deck: tests/cases/indep/limit_ss_100C_1v60.sp (written by
#	tests/cases/indep/make_cover.tcl) measures every arc of usc_inv_1's
#	and usc_nand2_2's output at the inputs' max_transition (1.5 ns,
#	where the grid's largest slew is 5 ns), plain and extracted, with
#	the load at the low end of a bracket and at 1.03 times it; each
#	library the corner run writes there must state a max_capacitance
#	within 3 % of the bracket (cover::limit_check).  Also: the same
#	check with the limit found at the grid's largest slew fails.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]

set res [::uscal::test::corners]
set kit [::uscal::kit::load sky130A]
set ccCorner ss_100C_1v60
set ccCells $::uscal::test::sampleCells
set ccFile [file join $::uscal::test::cases indep limit_$ccCorner.sp]
set ccDeck [::uscal::util::readfile $ccFile]
set ccRows [::uscal::indepp::rows $ccFile $ccDeck]
set ccFiles [dict create models.sp ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice\" ss\n"]
foreach n $ccCells {
    dict set ccFiles $n.sp [dict get [::uscal::cells::load [::uscal::cells::path sky130A $n]] netlist]
    dict set ccFiles ${n}_x.sp [::uscal::indep::rename_subckt \
	[dict get $res netlists extracted ss $n netlist] $n ${n}_x "extracted $n"]
}
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir cover_corners] \
	[list [dict create id limit.$ccCorner deck $ccDeck files $ccFiles]] \
	$::uscal::test::jobs} ccOut]} {
    set ccRunError $ccOut
    set ccOut {}
} else {
    set ccRunError {}
}
set ccText [expr {[dict exists $ccOut limit.$ccCorner] ? [dict get $ccOut limit.$ccCorner] : ""}]
lassign [::uscal::indepp::measured "limit_$ccCorner.sp" $ccRows [::uscal::indepp::parse $ccText]] \
    ccValues ccErrors
if {![string match *@@done* $ccText]} {
    lappend ccErrors "limit_$ccCorner.sp: ngspice's output does not end with the deck's @@done"
}

test cover-corners-1.0 "the deck at $ccCorner ran and every measure has a value" -body {
    list $ccRunError [lrange $ccErrors 0 4] [llength $ccErrors]
} -result {{} {} 0}

foreach v {plain extracted} {
    set ccLib($v) [::uscal::liberty::parse_file [dict get $res libraries $ccCorner $v]]
    foreach n $ccCells {
	test cover-corners-2.$n-$v "$ccCorner $v library: $n's max_capacitance within 3 % of the deck's bracket" -body {
	    lassign [::uscal::cover::limit_check $ccLib($v) $n $v $ccRows $ccValues] f c
	    list $f $c
	} -result [list {} [list "max_capacitance [expr {$n eq "usc_xor2_1" ? "X" : "Y"}]"]]
    }
}

test cover-corners-3.1 "the deck's slew is every input's max_transition, not the grid's largest slew (5 ns at $ccCorner)" -body {
    set g [::uscal::liberty::timing_match [::uscal::liberty::cell $ccLib(plain) usc_inv_1] Y A negative_unate ""]
    set largest [lindex [::uscal::liberty::table_index [lindex [::uscal::liberty::find_groups $g cell_rise] 0] 1] end]
    list [lsort -unique [lmap r $ccRows {dict get $r slew}]] [expr {$largest > 4}]
} -result {1.5 1}

test cover-corners-3.2 "a max_capacitance found at the grid's largest slew (the limit at 5 ns, about 40 % of the deck's) fails on every cell and variant" -body {
    set out {}
    foreach v {plain extracted} {
	foreach n $ccCells {
	    set pg [::uscal::liberty::find_path $ccLib($v) cell $n pin Y]
	    set c [::uscal::liberty::attr_value $pg max_capacitance]
	    set bad [::uscal::indep::set_pin_attr $ccLib($v) $n Y max_capacitance [expr {0.4 * $c}]]
	    lassign [::uscal::cover::limit_check $bad $n $v $ccRows $ccValues] f
	    lappend out [llength [lsearch -all -glob $f "$n pin Y max_capacitance, $v: max_capacitance library *"]]
	}
    }
    set out
} -result {1 1 1 1}

cleanupTests
