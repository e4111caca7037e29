# cover_corners.test --
#
#	Every entry of the corner sample's libraries under an independent
#	deck: tests/cases/indep/cover_<corner>.sp (written by
#	tests/cases/indep/make_cover.tcl, as the typical corner's decks of
#	cover.test) measures usc_inv_1 and usc_nand2_2, plain and extracted,
#	at each corner the corner run writes (tt_100C_1v80, ff_n40C_1v95,
#	ss_100C_1v60 and the off-grid tt_063C_1v47): every timing and
#	internal_power group at three points or more, the input power, every
#	leakage state, the pin capacitances and max_capacitance at the
#	inputs' max_transition (1.5 ns; at ss the grid runs to 5 ns).  Every
#	library of those corners must agree with its deck, and every entry
#	of it must have been compared (cover::missing).  Also: a
#	max_capacitance found at the grid's largest slew fails at ss.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]
source [file join [file dirname [file normalize [info script]]] cover_lint.tcl]

set res [::uscal::test::corners]
set kit [::uscal::kit::load sky130A]
set ccCells $::uscal::test::sampleCells
set ccC [::uscal::cover::corners $res $ccCells]
set ccCorners [dict keys $ccC]
set ccJobs [lmap cn $ccCorners {dict get $ccC $cn job}]
foreach cn $ccCorners {
    set ccDeck($cn) [dict get $ccC $cn deck]
}
set ccPorts [::uscal::coverlint::ports $ccCells]
foreach cn $ccCorners {
    set vdd [dict get $ccC $cn vdd]
    set temp [dict get $ccC $cn temp]
    test cover-corners-0.$cn "deck cover_$cn.sp says what its table says, at $vdd V and $temp C" -body {
	::uscal::coverlint::check [dict get $ccDeck($cn) text] cover_$cn.sp $vdd $temp $ccPorts
    } -result {}
}
test cover-corners-0.10 {the corners' supply and temperature are the library headers' (an off-grid corner's its own)} -body {
    lmap cn $ccCorners {
	set lib [::uscal::liberty::parse_file [dict get $res libraries $cn plain]]
	set oc [lindex [::uscal::liberty::find_groups $lib operating_conditions] 0]
	list [expr {abs([::uscal::liberty::attr_value $oc voltage] - [dict get $ccC $cn vdd]) < 1e-9}] \
	    [expr {abs([::uscal::liberty::attr_value $oc temperature] - [dict get $ccC $cn temp]) < 1e-9}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir cover_corners] $ccJobs \
	$::uscal::test::jobs} ccOut]} {
    set ccRunError $ccOut
    set ccOut {}
} else {
    set ccRunError {}
}
set ccErrors {}
foreach cn $ccCorners {
    set text [expr {[dict exists $ccOut cover.$cn] ? [dict get $ccOut cover.$cn] : ""}]
    lassign [::uscal::cover::measured $cn $ccDeck($cn) $text [dict get $ccC $cn vdd]] \
	ccT($cn) ccP($cn) errs
    lappend ccErrors {*}$errs
}

test cover-corners-1.0 "the corner decks ran and every measure has a value" -body {
    list $ccRunError [lrange $ccErrors 0 4] [llength $ccErrors]
} -result {{} {} 0}

# The misses FIGURES.md holds, each a failure line the comparison gives
# (a glob) under its corner, cell, variant and check, and the row: they
# stay in the run, listed and not failing it, until they pass.
set ccHeld {
    {ff_n40C_1v95 usc_nand2_2 extracted power}
	{{usc_nand2_2 leakage_power (when A&!B), extracted: library * nW, deck * nW: *} 31}
}

foreach cn $ccCorners {
    foreach v {plain extracted} {
	set ccLib($cn,$v) [::uscal::liberty::parse_file [dict get $res libraries $cn $v]]
	foreach n $ccCells {
	    set d [::uscal::cover::subset $ccDeck($cn) $n]
	    lassign [::uscal::cover::check $ccLib($cn,$v) $n $v $d $ccT($cn) $ccP($cn)] f c
	    dict for {check lines} $f {
		set held [expr {[dict exists $ccHeld [list $cn $n $v $check]]
		    ? [dict get $ccHeld [list $cn $n $v $check]] : {}}]
		test cover-corners-2.$cn-$n-$v-$check "$cn $v library, $n: the $check comparison with cover_$cn.sp[expr {[llength $held] ? " (held: FIGURES.md row [lindex $held 1])" : ""}]" -body {
		    # A held miss must still be there, once; nothing else may.
		    set rest [lmap l $lines {
			expr {[llength $held] && [string match [lindex $held 0] $l] ? [continue] : $l}
		    }]
		    list $rest [expr {[llength $lines] - [llength $rest]}]
		} -result [list {} [expr {[llength $held] ? 1 : 0}]]
		if {[llength $held]} {
		    puts "held (FIGURES.md row [lindex $held 1]): [join [lsearch -all -inline -glob $lines [lindex $held 0]] {; }]"
		}
	    }
	    test cover-corners-3.$cn-$n-$v "$cn $v library, $n: every entry compared at its points" -body {
		::uscal::cover::missing $ccLib($cn,$v) $n $c
	    } -result {}
	}
    }
}

test cover-corners-5.1 {every held miss stands in FIGURES.md under its row, naming cell, entry and corner} -body {
    set fig [::uscal::util::readfile [file join $::uscal::root FIGURES.md]]
    set out {}
    dict for {key held} $ccHeld {
	lassign $key cn n v
	lassign $held pat row
	regexp {leakage_power \(when ([^)]*)\)} $pat -> state
	set line [lsearch -inline -regexp [split $fig \n] "^\\| $row \\|"]
	lappend out [expr {[string first $n $line] >= 0 && [string first $cn $line] >= 0
	    && [string first $state $line] >= 0 && [string first $v $line] >= 0}]
    }
    set out
} -result 1

test cover-corners-6.1 {a library of another corner fails the deck's timing comparison on values: tt_100C_1v80's against tt_063C_1v47's deck and back (the same grids)} -body {
    set out {}
    foreach {lc dc} {tt_100C_1v80 tt_063C_1v47 tt_063C_1v47 tt_100C_1v80} {
	foreach n $ccCells {
	    set d [::uscal::cover::subset $ccDeck($dc) $n]
	    lassign [::uscal::indep::compare $ccLib($lc,plain) $n plain [dict get $d trows] $ccT($dc)] f
	    lappend out [expr {[llength $f] > 0
		&& [llength [lsearch -all -inline -regexp $f {library \S+ (ns|pF), deck \S+ (ns|pF): [-+]}]] == [llength $f]}]
	}
    }
    set out
} -result {1 1 1 1}

# The cells with a new failure, of the plain library of corner cn with
# one of usc_inv_1's cell_rise values set to its deck's value times
# factor.
proc ccNudge {cn factor} {
    set base {}
    set got {}
    # The plain row of the largest cell_rise: far above the 1 ps floor.
    set row {}
    set ref 0
    foreach r [dict get [::uscal::cover::subset $::ccDeck($cn) usc_inv_1] trows] {
	if {[dict get $r variant] eq "plain"
		&& [dict get $::ccT($cn) [dict get $r id] cell_rise] > $ref} {
	    set row $r
	    set ref [dict get $::ccT($cn) [dict get $r id] cell_rise]
	}
    }
    set lib [::uscal::indep::set_value $::ccLib($cn,plain) \
	[dict create cell usc_inv_1 related A sense negative_unate when {}] cell_rise \
	[dict get $row k1] [dict get $row k2] [format %.10g [expr {$ref * $factor}]]]
    set new {}
    foreach n $::ccCells {
	set d [::uscal::cover::subset $::ccDeck($cn) $n]
	set f0 [lindex [::uscal::cover::check $::ccLib($cn,plain) $n plain $d $::ccT($cn) $::ccP($cn)] 0]
	set f1 [lindex [::uscal::cover::check $lib $n plain $d $::ccT($cn) $::ccP($cn)] 0]
	if {$f0 ne $f1} {
	    lappend new $n
	}
    }
    return $new
}
foreach cn $ccCorners {
    test cover-corners-7.$cn "deck cover_$cn.sp: usc_inv_1's cell_rise 3.1 % off either way fails on usc_inv_1 alone, 2.9 % passes" -body {
	lmap f {1.031 0.969 1.029 0.971} {ccNudge $cn $f}
    } -result {usc_inv_1 usc_inv_1 {} {}}
}

set ccSs ss_100C_1v60
test cover-corners-4.1 "the max_capacitance rows' slew at $ccSs is every input's max_transition, not the grid's largest slew" -body {
    set g [::uscal::liberty::timing_match [::uscal::liberty::cell $ccLib($ccSs,plain) usc_inv_1] Y A negative_unate ""]
    set largest [lindex [::uscal::liberty::table_index [lindex [::uscal::liberty::find_groups $g cell_rise] 0] 1] end]
    list [lsort -unique [lmap r [dict get $ccDeck($ccSs) prows] {
	expr {[dict get $r kind] eq "limit" ? [dict get $r slew] : [continue]}
    }]] [expr {$largest > 4}]
} -result {1.5 1}

test cover-corners-4.2 "at $ccSs a max_capacitance found at the grid's largest slew (0.4 times the deck's) fails on every cell and variant" -body {
    set out {}
    foreach v {plain extracted} {
	foreach n $ccCells {
	    set pg [::uscal::liberty::find_path $ccLib($ccSs,$v) cell $n pin Y]
	    set c [::uscal::liberty::attr_value $pg max_capacitance]
	    set bad [::uscal::indep::set_pin_attr $ccLib($ccSs,$v) $n Y max_capacitance [expr {0.4 * $c}]]
	    lassign [::uscal::cover::limit_check $bad $n $v [dict get $ccDeck($ccSs) prows] $ccP($ccSs)] f
	    lappend out [llength [lsearch -all -glob $f "$n pin Y max_capacitance, $v: max_capacitance library *"]]
	}
    }
    set out
} -result {1 1 1 1}

cleanupTests
