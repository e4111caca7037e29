# indep.test --
#
#	The independent check of the written libraries.  Hand-written
#	ngspice decks tests/cases/indep/usc_<cell>.sp -- made neither by
#	lib/uscal/deck.tcl nor from templates/ -- measure, for every input
#	of the six combinational cells, at least one conditional arc (the
#	only arc where a cell has no `when') at grid points 0, 3 and 6 of the
#	twin's grid, and each input's pin capacitance at point 2, on the
#	plain and the extracted netlist in one ngspice process per cell.
#	Every written library (plain and extracted) must agree with them:
#	all four tables within 3 % or 1 ps, whichever is larger, and the
#	capacitances within 3 % (indep_check.tcl).
#
#	Also: each deck says what its table says (indep_deck.tcl); faulty
#	library copies (values x 2, cell_rise and cell_fall swapped, a
#	`when' naming the wrong side-input level, timing_sense swapped) fail
#	on the arc they touch; and the gate's own cases just past and just
#	inside 3 % / 1 ps, too fast and too slow.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]

set res [::uscal::test::char]
set indepFile(plain) [dict get $res plain]
set indepFile(extracted) [dict get $res extracted]
set kit [::uscal::kit::load sky130A]
set indepCells {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}
set indepDir [file join $::uscal::test::cases indep]
foreach n $indepCells {
    set indepCell($n) [::uscal::cells::load [::uscal::cells::path sky130A $n] $n]
    set indepDeck($n) [::uscal::util::readfile [file join $indepDir $n.sp]]
    set indepRows($n) [::uscal::indep::rows [file join $indepDir $n.sp]]
}

# --- 1. each deck says what its table says ---------------------------

foreach n $indepCells {
    test indep-1.$n "deck $n.sp: sources, instances, loads and measures as its table says" -body {
	::uscal::indep::lint $indepDeck($n) $n.sp $indepCell($n)
    } -result {}
}

# Edits of the a22oi deck: the first one changes one number just past
# (and just inside) the 1e-6 a literal may differ from its row.
proc indepLintEdit {from to} {
    set text [string map [list $from $to] $::indepDeck(usc_a22oi_1)]
    if {$text eq $::indepDeck(usc_a22oi_1)} {
	error "edit \"$from\" not found"
    }
    llength [::uscal::indep::lint $text usc_a22oi_1.sp $::indepCell(usc_a22oi_1)]
}
test indep-1.10 {deck check: a ramp 2e-6 too long or too short fails, 5e-7 passes} -body {
    # a1n3p_r's ramp is 204.1233333 ps, from 1e-10 to 3.041233333e-10 s
    set ramp [expr {0.122474e-9 / 0.6}]
    lmap f {2e-6 -2e-6 5e-7 -5e-7} {
	indepLintEdit "in_a1n3p_r 0 PWL(0 0 1e-10 0 3.041233333e-10 1.8)" \
	    "in_a1n3p_r 0 PWL(0 0 1e-10 0 [format %.12g [expr {1e-10 + $ramp * (1 + $f)}]] 1.8)"
    }
} -result {1 1 0 0}
test indep-1.11 {deck check: a side input tied to the wrong level, or a falling edge that starts low, fails} -body {
    list [indepLintEdit "Xa1n0p_r in_a1n0p_r vdd 0 0" "Xa1n0p_r in_a1n0p_r vdd vdd 0"] \
	[indepLintEdit "in_a1n0p_f 0 PWL(0 1.8 1e-10 1.8" "in_a1n0p_f 0 PWL(0 0 1e-10 1.8"]
} -result {1 1}
test indep-1.12 {deck check: a load of another grid point fails} -body {
    indepLintEdit "Cl_b2n6x_r out_b2n6x_r 0 8.88161e-14" "Cl_b2n6x_r out_b2n6x_r 0 6.66394e-15"
} -result 1
test indep-1.13 {deck check: a falling output measured as rising fails} -body {
    indepLintEdit "targ v(out_a2n2p_r) val=0.9 fall=1" "targ v(out_a2n2p_r) val=0.9 rise=1"
} -result 1
test indep-1.14 {deck check: no set num_threads=1, or another supply, fails} -body {
    list [indepLintEdit "set num_threads=1" "set num_threads=2"] \
	[indepLintEdit "Vvdd vdd 0 1.8" "Vvdd vdd 0 1.6"]
} -result {1 1}
test indep-1.15 {deck check: a charge window to 79 % of the ramp, or over the whole edge, fails} -body {
    # b1n2x's ramp is 88.55483 ps from 0.1 ns: 20 % at 117.7110 ps, 79 %
    # at 169.9583 ps, 80 % at 170.8439 ps
    set q "q_b1n2x_f integ i(Vin_b1n2x_f) from=1.177109667e-10 to=1.708438667e-10"
    list [indepLintEdit $q "q_b1n2x_f integ i(Vin_b1n2x_f) from=1.177109667e-10 to=1.699583183e-10"] \
	[indepLintEdit $q "q_b1n2x_f integ i(Vin_b1n2x_f) from=1e-10 to=6.1e-09"]
} -result {1 1}

# --- 2. run the decks and compare with every written library ---------

set indepJobs {}
set indepX [::uscal::test::cells extracted]
foreach n $indepCells {
    set x [dict get $indepX $n]
    lappend indepJobs [dict create id $n deck $indepDeck($n) files [dict create \
	models.sp [::uscal::indep::model_line] \
	cell.sp [dict get $indepCell($n) netlist] \
	cell_x.sp [::uscal::indep::rename_subckt [dict get $x netlist] $n ${n}_x \
	    "extracted $n"]]]
}
set indepT0 [clock milliseconds]
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir indep] $indepJobs \
	$::uscal::test::jobs} indepOut]} {
    set indepRunError $indepOut
    set indepOut {}
} else {
    set indepRunError {}
}
puts [format "independent decks: %d cells in %.1f s (cached runs take no time)" \
    [llength $indepCells] [expr {([clock milliseconds] - $indepT0) / 1000.0}]]
set indepErrors {}
foreach n $indepCells {
    set text [expr {[dict exists $indepOut $n] ? [dict get $indepOut $n] : ""}]
    lassign [::uscal::indep::measured $n $indepRows($n) [::uscal::indep::parse $text]] \
	indepValues($n) errs
    lappend indepErrors {*}$errs
}

test indep-2.0 {every deck ran and every measure has a value} -body {
    list $indepRunError [lrange $indepErrors 0 9] [llength $indepErrors]
} -result {{} {} 0}

foreach variant {plain extracted} {
    set indepLib($variant) [::uscal::liberty::parse_file $indepFile($variant)]
    foreach n $indepCells {
	test indep-2.$n-$variant "$variant library agrees with deck $n.sp" -body {
	    lassign [::uscal::indep::compare $indepLib($variant) $n $variant \
		$indepRows($n) $indepValues($n)] failures worst
	    set indepWorst($n,$variant) $worst
	    set failures
	} -result {}
    }
}
puts "independent decks: worst error per table (library - deck) / deck"
foreach variant {plain extracted} {
    set all {}
    foreach n $indepCells {
	if {![info exists indepWorst($n,$variant)]} {
	    continue
	}
	puts "$n, $variant:"
	puts [join [::uscal::indep::worst_lines $indepWorst($n,$variant)] \n]
	dict for {t w} $indepWorst($n,$variant) {
	    if {![dict exists $all $t] || abs([lindex $w 0]) > abs([lindex [dict get $all $t] 0])} {
		dict set all $t $w
	    }
	}
    }
    puts "all cells, $variant:"
    puts [join [::uscal::indep::worst_lines $all] \n]
}

# --- 3. faulty libraries fail on the arc they touch -------------------

# The failures of a library tree over all cells for a variant.
proc indepFailures {lib {variant plain} {cells {}}} {
    if {![llength $cells]} {
	set cells $::indepCells
    }
    set out {}
    foreach n $cells {
	lappend out {*}[lindex [::uscal::indep::compare $lib $n $variant \
	    $::indepRows($n) $::indepValues($n)] 0]
    }
    return $out
}
# The failures of a faulty copy that the written library does not have.
proc indepNew {bad {variant plain}} {
    set base [indepFailures $::indepLib($variant) $variant]
    lmap m [indepFailures $bad $variant] {
	if {$m in $base} {
	    continue
	}
	set m
    }
}
# How many values the check compares for a variant.
proc indepChecks {variant} {
    set k 0
    foreach n $::indepCells {
	foreach r $::indepRows($n) {
	    if {[dict get $r variant] eq $variant} {
		incr k [expr {[dict get $r cap] eq "yes" ? 6 : 4}]
	    }
	}
    }
    return $k
}

foreach variant {plain extracted} {
    test indep-3.1-$variant "$variant library with every value x 2: every value compared fails, too slow or too large" -body {
	set f [indepFailures [::uscal::indep::scale $indepLib($variant) 2] $variant]
	list [llength $f] [llength [lsearch -all -glob $f "* library *, deck *: +*%*"]]
    } -result [list [indepChecks $variant] [indepChecks $variant]]
}

test indep-3.2 {cell_rise and cell_fall swapped on usc_nand2_2 A->Y: fails there by value} -body {
    set bad [::uscal::indep::swap_tables $indepLib(plain) \
	{cell usc_nand2_2 related A} cell_rise cell_fall]
    set f [indepNew $bad]
    set where [lsort -unique [lmap m $f {
	if {![regexp {^(\S+ \S+) .*\), plain: (cell_\w+) library .*%} $m -> a t]} {
	    set m
	} else {
	    list $a $t
	}
    }]]
    list [expr {[llength $f] > 0}] $where
} -result {1 {{{usc_nand2_2 A->Y} cell_fall} {{usc_nand2_2 A->Y} cell_rise}}}

test indep-3.3 {a22oi B1 when naming the wrong level of A1 (the whens of A1=0 and A1=1 swapped): fails on B1->Y by value} -body {
    set m0 {cell usc_a22oi_1 related B1 sense negative_unate}
    set bad [::uscal::indep::set_timing_attr $indepLib(plain) \
	[dict merge $m0 {when !A1&!A2&B2}] when TMP]
    set bad [::uscal::indep::set_timing_attr $bad \
	[dict merge $m0 {when A1&!A2&B2}] when !A1&!A2&B2]
    set bad [::uscal::indep::set_timing_attr $bad [dict merge $m0 {when TMP}] when A1&!A2&B2]
    set f [indepNew $bad]
    list [expr {[llength $f] > 0}] \
	[llength [lsearch -all -inline -not -glob $f \
	    "usc_a22oi_1 B1->Y negative_unate (when !A1&!A2&B2) at *: * library * ns, deck * ns: *%*"]]
} -result {1 0}

test indep-3.4 {xor2 A->X when !B written as B: the group is missing, named with cell, arc and what the library has} -body {
    set bad [::uscal::indep::set_timing_attr $indepLib(plain) \
	{cell usc_xor2_1 related A sense positive_unate when !B} when B]
    lsort -unique [lmap m [indepNew $bad] {regsub { at \(.*\), plain:} $m ":"}]
} -result {{usc_xor2_1 A->X positive_unate (when !B): no timing group with related_pin A, timing_sense positive_unate and when !B; the library has A->X: positive_unate (when B), negative_unate (when B), positive_unate (no when), negative_unate (no when)}}

test indep-3.5 {timing_sense flipped on usc_inv_1: the group is missing, named with cell, arc and the sense it has} -body {
    set bad [::uscal::indep::set_timing_attr $indepLib(plain) \
	{cell usc_inv_1 related A} timing_sense positive_unate]
    lsort -unique [lmap m [indepNew $bad] {regsub { at \(.*\), plain:} $m ":"}]
} -result {{usc_inv_1 A->Y negative_unate (no when): no timing group with related_pin A, timing_sense negative_unate and no when; the library has A->Y: positive_unate (no when)}}

test indep-3.6 {timing_sense swapped between xor2's two conditional A->X groups: both named} -body {
    set m0 {cell usc_xor2_1 related A}
    set bad [::uscal::indep::set_timing_attr $indepLib(plain) \
	[dict merge $m0 {when !B}] timing_sense negative_unate]
    set bad [::uscal::indep::set_timing_attr $bad \
	[dict merge $m0 {sense negative_unate when B}] timing_sense positive_unate]
    lsort -unique [lmap m [indepNew $bad] {
	if {![regexp {^(.*?) at .*: (no timing group)} $m -> a b]} {
	    set m
	} else {
	    list $a $b
	}
    }]
} -result {{{usc_xor2_1 A->X negative_unate (when B)} {no timing group}} {{usc_xor2_1 A->X positive_unate (when !B)} {no timing group}}}

# --- 4. the gate: just past 3 % / 1 ps fails, just inside passes -------

test indep-4.1 {gate: 3 % governs above 33 ps, 1 ps below; capacitance 3 %} -body {
    set out {}
    foreach {kind ref vals} {
	time 0.1   {0.1031 0.0969 0.1029 0.0971}
	time 0.02  {0.0211 0.0189 0.0209 0.0191}
	cap  0.002 {0.002061 0.001939 0.002059 0.001941}
    } {
	foreach v $vals {
	    lappend out [expr {[::uscal::indep::within $kind $ref $v] eq "" ? "pass" : "fail"}]
	}
    }
    set out
} -result {fail fail pass pass fail fail pass pass fail fail pass pass}

# One value of usc_inv_1's plain library set relative to the deck's,
# through the whole comparison: the failures on that value only.
proc indepOne {table k id factor {add 0}} {
    set ref [dict get $::indepValues(usc_inv_1) $id $table]
    set v [expr {$ref * $factor + $add}]
    if {[string match *capacitance $table]} {
	set bad [::uscal::indep::set_pin_attr $::indepLib(plain) usc_inv_1 A $table $v]
    } else {
	set bad [::uscal::indep::set_value $::indepLib(plain) \
	    {cell usc_inv_1 related A sense negative_unate when {}} $table $k $k $v]
    }
    set f [indepFailures $bad plain usc_inv_1]
    if {[string match *capacitance $table]} {
	set pat "usc_inv_1 pin A (at instance $id, plain): $table library *: *%*"
    } else {
	set pat "usc_inv_1 A->Y * at (index_1\\\[$k\\\]*plain: $table library *: *%*"
    }
    llength [lsearch -all -glob $f $pat]
}
test indep-4.2 {gate through the comparison: cell_fall at point 6 3.1 % off fails, 2.9 % passes} -body {
    lmap f {1.031 0.969 1.029 0.971} {indepOne cell_fall 6 an6p $f}
} -result {1 1 0 0}
test indep-4.3 {gate through the comparison: rise_transition at point 0 1.1 ps off fails, 0.9 ps passes} -body {
    lmap a {0.0011 -0.0011 0.0009 -0.0009} {indepOne rise_transition 0 an0p 1 $a}
} -result {1 1 0 0}
test indep-4.4 {gate through the comparison: rise_capacitance 3.1 % off fails, 2.9 % passes} -body {
    lmap f {1.031 0.969 1.029 0.971} {indepOne rise_capacitance 2 an2p $f}
} -result {1 1 0 0}

cleanupTests
