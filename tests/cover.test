# cover.test --
#
#	Every entry of every cell under an independent deck.  The coverage
#	decks tests/cases/indep/cover_<cell>.sp (written by
#	tests/cases/indep/make_cover.tcl, never by the measurement code)
#	measure, for the six default cells, plain and extracted, at the
#	typical corner: every timing group's four tables and every
#	internal_power group's two at three points or more (the point
#	where its rise and fall tables differ most, a grid corner, an
#	interior point off the diagonal drawn with a fixed seed), the
#	input internal power at three slews, every leakage state, each
#	input's capacitance, and each output's max_capacitance bracket at
#	the inputs' max_transition.  Every library written by the shared
#	run must agree with them (indep_check.tcl, indep_power.tcl,
#	cover_check.tcl), and the comparisons must have read every entry
#	of it (cover::missing).
#
#	Also: a deck list with one entry's rows removed fails the coverage;
#	each deck's comparison just past its tolerance fails and just inside
#	passes, on its cell alone, on each side; an empty, truncated or
#	garbled ngspice output fails, naming the deck and the measure.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]
source [file join [file dirname [file normalize [info script]]] cover_lint.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set coverCells {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}
set coverDecks [::uscal::cover::load $coverCells]
foreach variant {plain extracted} {
    set coverLib($variant) [::uscal::liberty::parse_file [dict get $res $variant]]
}

# --- 0. each deck says what its table says ------------------------------

set coverPorts [::uscal::coverlint::ports $coverCells]
foreach n $coverCells {
    test cover-0.$n "deck cover_$n.sp: sources, loads, steps and measures as its table says" -body {
	::uscal::coverlint::check [dict get $coverDecks $n text] cover_$n.sp 1.8 25 $coverPorts
    } -result {}
}

# An edit of usc_inv_1's deck (the text from replaced by to): the number
# of problems the check finds.  Errors: from not in the deck.
proc coverLintEdit {from to} {
    set text [dict get $::coverDecks usc_inv_1 text]
    set t [string map [list $from $to] $text]
    if {$t eq $text} {
	error "edit \"$from\" not found"
    }
    llength [::uscal::coverlint::check $t cover_usc_inv_1.sp 1.8 25 $::coverPorts]
}
test cover-0.10 {deck check: a ramp 2e-6 too long or too short fails, 5e-7 passes} -body {
    # as0i0j6's ramp: 0.01 ns / 0.6 from 0.1 ns
    set ramp [expr {0.01e-9 / 0.6}]
    lmap f {2e-6 -2e-6 5e-7 -5e-7} {
	expr {[coverLintEdit "alter @va_pr\[pwl\] = \[ 0 0 1e-10 0 1.166666667e-10 1.8 \]" \
	    "alter @va_pr\[pwl\] = \[ 0 0 1e-10 0 [format %.12g [expr {1e-10 + $ramp * (1 + $f)}]] 1.8 \]"] > 0}
    }
} -result {1 1 0 0}
test cover-0.11 {deck check: a load of another point, an output edge swapped, a window without the load's share fail} -body {
    list [expr {[coverLintEdit "alter cl_pf 1.81284e-13" "alter cl_pf 1.81284e-14"] > 0}] \
	[expr {[coverLintEdit "targ v(y_pr) val=0.9 fall=1" "targ v(y_pr) val=0.9 rise=1"] > 0}] \
	[coverLintEdit "e_as0i0j6p_r integ i(vdd_pr) from=1e-10 to=6.633333333e-09" \
	    "e_as0i0j6p_r integ i(vdd_pr) from=1e-10 to=6.333333333e-10"]
} -result {1 1 1}
test cover-0.12 {deck check: leakage at ngspice's default gmin, two threads, another supply or temperature, a measure of the other variant's copy fail} -body {
    list [expr {[coverLintEdit "option gmin=1e-18 abstol=1e-18" ""] > 0}] \
	[coverLintEdit "set num_threads=1" "set num_threads=2"] \
	[coverLintEdit "Vdd_pr vdd_pr 0 1.8" "Vdd_pr vdd_pr 0 1.6"] \
	[coverLintEdit ".temp 25" ".temp 27"] \
	[coverLintEdit "meas tran d_as0i0j6p_r trig v(a_pr)" "meas tran d_as0i0j6p_r trig v(a_xr)"]
} -result {1 1 1 1 1}

# --- 1. run the decks ---------------------------------------------------

set coverJobs [::uscal::cover::jobs $coverDecks [::uscal::test::cells plain] \
    [::uscal::test::cells extracted]]
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir cover] $coverJobs \
	$::uscal::test::jobs} coverOut]} {
    set coverRunError $coverOut
    set coverOut {}
} else {
    set coverRunError {}
}
set coverErrors {}
foreach n $coverCells {
    set text [expr {[dict exists $coverOut cover.$n] ? [dict get $coverOut cover.$n] : ""}]
    set coverText($n) $text
    lassign [::uscal::cover::measured $n [dict get $coverDecks $n] $text] \
	coverT($n) coverP($n) errs
    lappend coverErrors {*}$errs
}

test cover-1.0 {every coverage deck ran and every measure has a value} -body {
    list $coverRunError [lrange $coverErrors 0 9] [llength $coverErrors]
} -result {{} {} 0}

# --- 2. every library agrees, and every entry was compared ---------------

set coverAll {}
foreach variant {plain extracted} {
    foreach n $coverCells {
	lassign [::uscal::cover::check $coverLib($variant) $n $variant \
	    [dict get $coverDecks $n] $coverT($n) $coverP($n)] f c
	set coverCompared($n,$variant) $c
	dict for {check lines} $f {
	    test cover-2.$n-$variant-$check "$variant library, $n: the $check comparison with cover_$n.sp" -body {
		set lines
	    } -result {}
	}
	test cover-3.$n-$variant "$variant library, $n: every entry compared at its points" -body {
	    ::uscal::cover::missing $coverLib($variant) $n $c
	} -result {}
	lappend coverAll {*}[lmap k $c {list $variant $n $k}]
    }
}
puts "coverage decks: [llength $coverAll] comparisons (variant, cell, entry and point)"

# The coverage table: per cell and entry kind, the entries and points.
proc coverTable {} {
    set out {}
    foreach n $::coverCells {
	set kinds {}
	foreach k $::coverCompared($n,plain) {
	    dict incr kinds [lindex [split $k " "] 0]
	}
	lappend out "$n: [join [lmap {k c} $kinds {format "%s %d" $k $c}] {, }]"
    }
    return $out
}
puts "coverage decks, comparisons per cell and kind (plain):"
puts [join [coverTable] \n]

# --- 3. the coverage assertion's planted case ----------------------------

test cover-4.1 {a deck list without the rows of one point of an entry: the coverage names that entry} -body {
    # Every compared key of usc_xor2_1's A->X group of !B at its
    # interior point taken out.
    set c $coverCompared(usc_xor2_1,plain)
    set pts [lsort -unique [lmap k $c {
	expr {[string match "timing A->X positive_unate !B cell_rise *" $k] ? [lindex [split $k " "] end] : [continue]}
    }]]
    set inner [lsearch -all -inline -regexp $pts {^[1-5],[1-5]$}]
    set inner [lmap p $inner {lassign [split $p ,] i j; expr {$i != $j ? $p : [continue]}}]
    set cut [lmap k $c {
	expr {[string match "timing A->X positive_unate !B *" $k]
	      && [lindex [split $k " "] end] in $inner ? [continue] : $k}
    }]
    lsort -unique [lmap m [::uscal::cover::missing $coverLib(plain) usc_xor2_1 $cut] {
	regsub { \(compared at.*} $m ""
    }]
} -result {{usc_xor2_1 timing A->X positive_unate !B cell_fall: no interior point off the diagonal} {usc_xor2_1 timing A->X positive_unate !B cell_rise: no interior point off the diagonal} {usc_xor2_1 timing A->X positive_unate !B fall_transition: no interior point off the diagonal} {usc_xor2_1 timing A->X positive_unate !B rise_transition: no interior point off the diagonal}}

test cover-4.2 {a deck list without one leakage state: the coverage names it} -body {
    set c [lmap k $coverCompared(usc_nand2_2,plain) {
	expr {[string match "leakage *" $k] && $k eq [lindex [lsearch -all -inline -glob $coverCompared(usc_nand2_2,plain) "leakage *"] 0] ? [continue] : $k}
    }]
    llength [::uscal::cover::missing $coverLib(plain) usc_nand2_2 $c]
} -result 1

test cover-4.3 {the full list passes; a list without the max_capacitance check fails on every output} -body {
    list [llength [::uscal::cover::missing $coverLib(plain) usc_inv_1 $coverCompared(usc_inv_1,plain)]] \
	[::uscal::cover::missing $coverLib(plain) usc_inv_1 \
	    [lsearch -all -inline -not -glob $coverCompared(usc_inv_1,plain) "max_capacitance *"]]
} -result {0 {{usc_inv_1 max_capacitance Y: not compared}}}

# --- 4. each deck's gate, just past and just inside, on its cell alone ---

# The failures of every cell's checks with one library, by cell.
proc coverFailures {lib variant} {
    set out {}
    foreach n $::coverCells {
	lassign [::uscal::cover::check $lib $n $variant [dict get $::coverDecks $n] \
	    $::coverT($n) $::coverP($n)] f
	dict for {check lines} $f {
	    foreach l $lines {
		dict lappend out $n $l
	    }
	}
    }
    return $out
}

# The plain library with one timing value of cell n set to the deck's
# value times factor: the first timing row of the deck, cell_rise.
proc coverNudge {n factor} {
    set row [lindex [dict get $::coverDecks $n] 0]
    set rows [dict get $::coverDecks $n trows]
    set row [lindex [lmap r $rows {expr {[dict get $r variant] eq "plain" ? $r : [continue]}}] 0]
    set ref [dict get $::coverT($n) [dict get $row id] cell_rise]
    set m [dict create cell $n related [dict get $row related] \
	sense [dict get $row sense] when [dict get $row when]]
    ::uscal::indep::set_value $::coverLib(plain) $m cell_rise \
	[dict get $row k1] [dict get $row k2] [format %.10g [expr {$ref * $factor}]]
}

foreach n $coverCells {
    test cover-5.$n "deck cover_$n.sp: cell_rise 3.1 % off either way fails on $n alone, 2.9 % passes" -body {
	set base [coverFailures $coverLib(plain) plain]
	lmap f {1.031 0.969 1.029 0.971} {
	    set got [coverFailures [coverNudge $n $f] plain]
	    set new {}
	    dict for {c lines} $got {
		foreach l $lines {
		    if {![dict exists $base $c] || $l ni [dict get $base $c]} {
			lappend new $c
		    }
		}
	    }
	    lsort -unique $new
	}
    } -result [list $n $n {} {}]
}

# The plain library with one internal energy of cell n set to the deck's
# value times factor: of the output's internal rows, the one whose
# rise_power is the largest in size (far above the 0.025 fJ floor).
proc coverNudgePower {n factor} {
    set best {}
    foreach r [dict get $::coverDecks $n prows] {
	if {[dict get $r kind] ne "internal" || [dict get $r variant] ne "plain"
		|| ![dict exists $::coverP($n) [dict get $r id] rise_power]} {
	    continue
	}
	set x [dict get $::coverP($n) [dict get $r id] rise_power]
	if {$best eq "" || abs($x) > abs([lindex $best 1])} {
	    set best [list $r $x]
	}
    }
    lassign $best row ref
    set add 0.0
    if {[dict get $row input] eq "lib"} {
	set cg [::uscal::liberty::cell $::coverLib(plain) $n]
	set add [dict get [::uscal::indepp::InputEnergy $cg $row] rise_power]
    }
    ::uscal::indepp::set_power $::coverLib(plain) $n [dict get $row pin] \
	[dict get $row related] [dict get $row when] rise_power \
	[dict get $row k1] [dict get $row k2] [format %.10g [expr {$ref * $factor - $add}]]
}

# The plain library with the leakage of cell n's first state set to the
# deck's value times factor.
proc coverNudgeLeakage {n factor} {
    foreach r [dict get $::coverDecks $n prows] {
	if {[dict get $r kind] eq "leakage" && [dict get $r variant] eq "plain"} {
	    set ref [dict get $::coverP($n) [dict get $r id] leakage]
	    return [::uscal::indepp::set_leakage $::coverLib(plain) $n [dict get $r when] \
		[format %.10g [expr {$ref * $factor}]]]
	}
    }
}

# The cells with a new failure in a library, against the written one.
proc coverNewCells {lib} {
    set base [coverFailures $::coverLib(plain) plain]
    set got [coverFailures $lib plain]
    set new {}
    dict for {c lines} $got {
	foreach l $lines {
	    if {![dict exists $base $c] || $l ni [dict get $base $c]} {
		lappend new $c
	    }
	}
    }
    lsort -unique $new
}

foreach n $coverCells {
    test cover-5.$n-power "deck cover_$n.sp: an internal energy 3.1 % off either way fails on $n alone, 2.9 % passes" -body {
	lmap f {1.031 0.969 1.029 0.971} {coverNewCells [coverNudgePower $n $f]}
    } -result [list $n $n {} {}]
    test cover-5.$n-leakage "deck cover_$n.sp: a leakage state 3.1 % off either way fails on $n alone, 2.9 % passes" -body {
	lmap f {1.031 0.969 1.029 0.971} {coverNewCells [coverNudgeLeakage $n $f]}
    } -result [list $n $n {} {}]
}

test cover-5.10 {the max_capacitance gate: past 0.97 low or 1.03 high fails, just inside passes} -body {
    set at {a 1.49}
    set over {a 1.52}
    lmap s {0.969 1.0612 0.971 1.0606} {
	llength [::uscal::cover::limit_verdict 1.5 1.0 1.03 $at $over $s]
    }
} -result {1 1 0 0}

test cover-5.11 {the bracket's own check: a transition at low past the limit, 3.1 % under it, or none past it at high fails} -body {
    list [llength [::uscal::cover::limit_verdict 1.5 1.0 1.03 {a 1.49 b 1.51} {a 1.52} 1.0]] \
	[llength [::uscal::cover::limit_verdict 1.5 1.0 1.03 {a 1.4535} {a 1.52} 1.0]] \
	[llength [::uscal::cover::limit_verdict 1.5 1.0 1.03 {a 1.4565} {a 1.52} 1.0]] \
	[llength [::uscal::cover::limit_verdict 1.5 1.0 1.03 {a 1.49} {a 1.5 b 1.49} 1.0]]
} -result {1 1 0 1}

test cover-5.12 {the group without when: the largest of the states, not the least (unequal states, both orders)} -body {
    # usc_a22oi_1's A1->Y group without when set, at one point, to the
    # largest of the deck's states and to the least.
    set rows [lmap r [dict get $coverDecks usc_a22oi_1 trows] {
	expr {[dict get $r variant] eq "plain" && [dict get $r related] eq "A1" ? $r : [continue]}
    }]
    set r0 [lindex $rows 0]
    set pt [list [dict get $r0 k1] [dict get $r0 k2]]
    set vals [lmap r $rows {
	expr {[list [dict get $r k1] [dict get $r k2]] eq $pt ? [dict get $coverT(usc_a22oi_1) [dict get $r id] cell_rise] : [continue]}
    }]
    set out [llength $vals]
    foreach v [list [tcl::mathfunc::max {*}$vals] [tcl::mathfunc::min {*}$vals]] {
	set lib [::uscal::indep::set_value $coverLib(plain) \
	    {cell usc_a22oi_1 related A1 sense negative_unate when {}} cell_rise {*}$pt $v]
	lassign [::uscal::cover::states_compare $lib usc_a22oi_1 plain \
	    [dict get $coverDecks usc_a22oi_1 trows] $coverT(usc_a22oi_1) \
	    [dict get $coverDecks usc_a22oi_1 prows] $coverP(usc_a22oi_1)] f
	lappend out [llength [lsearch -all -glob $f "*A1->Y*cell_rise*"]]
    }
    set out
} -result {3 0 1}

# --- 5. empty, truncated or garbled output fails, naming deck and measure --

test cover-6.1 {an empty output: every measure of the deck fails, naming the deck} -body {
    lassign [::uscal::cover::measured usc_inv_1 [dict get $coverDecks usc_inv_1] ""] t p e
    list [expr {[llength $e] > 10}] [llength [lsearch -all -not -glob $e "cover_usc_inv_1.sp (usc_inv_1)*"]]
} -result {1 0}

test cover-6.2 {a truncated output: the measures past the cut fail, naming them} -body {
    set text $coverText(usc_nand2_2)
    set cut [string range $text 0 [expr {[string length $text] / 2}]]
    lassign [::uscal::cover::measured usc_nand2_2 [dict get $coverDecks usc_nand2_2] $cut] t p e
    list [expr {[llength $e] > 0}] [llength [lsearch -all -glob $e "*@@done*"]] \
	[expr {[llength [lsearch -all -regexp $e {measure [a-z]_\w+ failed}]] > 0}]
} -result {1 1 1}

test cover-6.3 {one .measure line missing, or its value unparsable: fails naming the deck and the measure} -body {
    set text $coverText(usc_xor2_1)
    set id [dict get [lindex [dict get $coverDecks usc_xor2_1 trows] 0] id]
    set out {}
    foreach {from to} [list "\nd_${id}_r " "\nX_${id}_r " "\nd_${id}_r " "\nd_${id}_r = 1.2.3e-9 x\nY "] {
	set t [string map [list $from $to] $text]
	lassign [::uscal::cover::measured usc_xor2_1 [dict get $coverDecks usc_xor2_1] $t] tv pv e
	lappend out [llength [lsearch -all -glob $e "cover_usc_xor2_1.sp (usc_xor2_1)* measure d_${id}_r *"]]
    }
    set out
} -result {1 1}

cleanupTests
