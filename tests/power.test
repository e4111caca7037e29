# power.test --
#
#	OpenSTA's report_power against ngspice (power_check.tcl).  The
#	design tests/cases/power/design.v (one instance of each of the six
#	combinational cells and a second usc_nand2_2), its constraints and
#	its activity file, read by OpenSTA with every library the shared run
#	wrote (plain and extracted); the hand-written deck power_check.sp
#	runs the same design, switching the same way, at transistor level on
#	the plain and the extracted netlists in one ngspice process.  Every
#	instance's internal and leakage power must be non-zero and within
#	10 % of ngspice's.
#
#	Also: the four inputs agree with each other (lint), and edits of
#	them just past what it allows fail; the gate's own cases just past
#	and just inside 10 % on each side; a library copy with one cell's
#	internal power tables times 1.2 fails on that instance alone.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_run.tcl]
source [file join [file dirname [file normalize [info script]]] power_check.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set powerLibFile(plain) [dict get $res plain]
set powerLibFile(extracted) [dict get $res extracted]
set powerCells [::uscal::test::cells plain]
foreach w {deck design sdc saif} {
    set powerText($w) [::uscal::util::readfile [::uscal::power::path $w]]
}
set powerDeck [::uscal::power::read_deck $powerText(deck)]
set powerDesign [::uscal::power::read_design $powerText(design)]
set powerSaif [::uscal::power::read_saif $powerText(saif)]

# --- 1. the deck, the design, its constraints and activity agree ----

test power-1.0 {deck, design, constraints and activity agree} -body {
    ::uscal::power::lint $powerText(deck) $powerText(design) $powerText(sdc) \
	$powerText(saif) $powerCells
} -result {}

# The number of problems the check finds after one edit of one input:
# the first occurrence of from, after the first occurrence of anchor
# when given, becomes to.
proc powerLintEdit {which from to {anchor {}}} {
    set texts [array get ::powerText]
    set text [dict get $texts $which]
    set start [expr {$anchor eq "" ? 0 : [string first $anchor $text]}]
    set at [expr {$start < 0 ? -1 : [string first $from $text $start]}]
    if {$at < 0} {
	error "edit \"$from\" not found in $which"
    }
    dict set texts $which [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    llength [::uscal::power::lint [dict get $texts deck] [dict get $texts design] \
	[dict get $texts sdc] [dict get $texts saif] $::powerCells]
}

test power-1.1 {lint: a ramp 2e-6 too long or too short fails, 5e-7 passes} -body {
    # u3's input A first rises at 0.60 + 1 * 1 ns, for 88.55483 ps.
    set ramp [expr {0.0531329e-9 / 0.6}]
    lmap f {2e-6 -2e-6 5e-7 -5e-7} {
	powerLintEdit deck "+ 1.6e-09 0 1.688554833e-09 1.8" \
	    "+ 1.6e-09 0 [format %.12g [expr {1.6e-9 + $ramp * (1 + $f)}]] 1.8"
    }
} -result {1 1 0 0}

test power-1.2 {lint: a load of another grid point, in the deck or in the constraints, fails} -body {
    list [powerLintEdit deck "Cl_u3 u3_y 0 4.19704e-15" "Cl_u3 u3_y 0 1.21599e-14"] \
	[expr {[powerLintEdit sdc "set_load 0.00419704 \[get_ports u3_y\]" \
	    "set_load 0.0121599 \[get_ports u3_y\]"] > 0}]
} -result {1 1}

test power-1.3 {lint: an activity count one off, or an output's time at 1 one ps off, fails} -body {
    list [powerLintEdit saif "(u3_y (T0 12000) (T1 36000) (TX 0) (TC 24)" \
	    "(u3_y (T0 12000) (T1 36000) (TX 0) (TC 25)"] \
	[powerLintEdit saif "(Y (T0 21000) (T1 27000)" "(Y (T0 21000) (T1 27001)"]
} -result {1 1}

test power-1.4 {lint: a toggle order that takes one edge of the input states twice fails} -body {
    set texts [array get ::powerText]
    set deck [string map {"*| u3  usc_nand2_2  0.0531329  0.00419704  1     0.60  8    B,A,A,B,A,B,B,A"
	"*| u3  usc_nand2_2  0.0531329  0.00419704  1     0.60  8    B,A,B,A,B,A,B,A"} \
	[dict get $texts deck]]
    lsearch -all -inline -glob [::uscal::power::lint $deck [dict get $texts design] \
	[dict get $texts sdc] [dict get $texts saif] $::powerCells] "u3: the toggle order*"
} -result {{u3: the toggle order takes the edge from state 0 to 2 twice}}

test power-1.5 {lint: a window off the periods, or from the start, fails} -body {
    set texts [array get ::powerText]
    lmap w {"from=47n to=95n" "from=0 to=48n"} {
	set deck [string map [list "from=48n to=96n" $w] [dict get $texts deck]]
	expr {[llength [::uscal::power::lint $deck [dict get $texts design] \
	    [dict get $texts sdc] [dict get $texts saif] $::powerCells]] > 0}
    }
} -result {1 1}

test power-1.6 {lint: a transient step 1.000002 ps fails, 1.0000005 ps passes} -body {
    lmap step {1.000002p 1.0000005p} {
	powerLintEdit deck "tran 1p 96n" "tran $step 96n"
    }
} -result {1 0}

test power-1.7 {lint: a DC point that holds one input at the wrong level fails} -body {
    powerLintEdit deck "alter vu5_b1 dc=0" "alter vu5_b1 dc=1.8" "* state 3\n"
} -result 1

# --- 2. the deck, run once ------------------------------------------

set powerX [::uscal::test::cells extracted]
set powerJob [dict create id power_check deck $powerText(deck) files [dict create \
    models.sp [::uscal::indep::model_line] \
    cells.sp [join [lmap n [dict keys $powerCells] {dict get $powerCells $n netlist}] \n] \
    cells_x.sp [join [lmap n [dict keys $powerCells] {
	::uscal::indep::rename_subckt [dict get $powerX $n netlist] $n ${n}_x "extracted $n"
    }] \n]]]
set powerT0 [clock milliseconds]
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir power-run] \
	[list $powerJob] $::uscal::test::jobs} powerOut]} {
    set powerRunError $powerOut
    set powerOut {}
} else {
    set powerRunError {}
}
puts [format "power deck: %.1f s (a cached run takes no time)" \
    [expr {([clock milliseconds] - $powerT0) / 1000.0}]]
set powerRes [::uscal::power::parse \
    [expr {[dict exists $powerOut power_check] ? [dict get $powerOut power_check] : ""}]]
lassign [::uscal::power::spice $powerDeck $powerDesign $powerSaif $powerCells $powerRes] \
    powerSpice powerSpiceErrors

test power-2.0 {the deck ran and every figure has a value} -body {
    list $powerRunError $powerSpiceErrors
} -result {{} {}}

# --- 3. OpenSTA on every written library ----------------------------

foreach variant {plain extracted} {
    lassign [::uscal::power::sta [::uscal::test::dir power-sta-$variant] \
	[list $powerLibFile($variant)]] powerSta($variant) powerStaProblems($variant)
    lassign [::uscal::power::compare $powerSta($variant) $powerSpice $variant] \
	powerFail($variant) powerRows($variant)
    puts "power, $variant library: OpenSTA against ngspice (internal, leakage; err = (OpenSTA - ngspice) / ngspice)"
    puts [join [::uscal::power::format_rows $powerRows($variant)] \n]

    test power-3.0-$variant "OpenSTA reads the $variant library, the design, constraints and activity with no warning, every pin annotated" -body {
	set powerStaProblems($variant)
    } -result {}

    test power-3.1-$variant "$variant library: every instance's internal and leakage power non-zero and within 10 % of ngspice" -body {
	list [llength $powerRows($variant)] $powerFail($variant)
    } -result [list [dict size [dict get $powerDesign insts]] {}]
}

# --- 4. the gate: just past 10 % fails, just inside passes ------------

test power-4.1 {gate: 10.1 % off on either side fails, 9.9 % passes} -body {
    lmap v {1.101 0.899 1.099 0.901} {
	expr {[::uscal::power::within 1.0 $v] eq "" ? "pass" : "fail"}
    }
} -result {fail fail pass pass}

# The failures of the plain comparison with ngspice's figure q of
# instance inst set so that OpenSTA's is factor times it.
proc powerOne {inst q factor} {
    set spice $::powerSpice
    dict set spice $inst plain $q \
	[expr {[dict get $::powerSta(plain) $inst $q] / $factor}]
    set f [lindex [::uscal::power::compare $::powerSta(plain) $spice plain] 0]
    llength [lsearch -all -glob $f "$inst * (plain): $q power OpenSTA *"]
}
test power-4.2 {gate through the comparison: u1's internal power 10.1 % off fails, 9.9 % passes} -body {
    lmap f {1.101 0.899 1.099 0.901} {powerOne u1 internal $f}
} -result {1 1 0 0}
test power-4.3 {gate through the comparison: u5's leakage 10.1 % off fails, 9.9 % passes} -body {
    lmap f {1.101 0.899 1.099 0.901} {powerOne u5 leakage $f}
} -result {1 1 0 0}

test power-4.4 {gate: an OpenSTA figure of 0 fails, named as not above 0} -body {
    set sta $powerSta(plain)
    dict set sta u1 internal 0.0
    dict set sta u3 leakage 0.0
    lsort [lmap m [lindex [::uscal::power::compare $sta $powerSpice plain] 0] {
	regsub { W, .*} $m { W}
    }]
} -result {{u1 usc_inv_1 (plain): internal power OpenSTA 0 W} {u3 usc_nand2_2 (plain): leakage power OpenSTA 0 W}}

test power-4.5 {planted: usc_xor2_1's internal power tables x 1.2 fail u7's internal power, and change no other instance's figures} -body {
    set d [::uscal::test::dir power-planted]
    set bad [file join $d xor_internal_x1.2.lib]
    ::uscal::liberty::write_file [::uscal::power::scale_internal \
	[::uscal::liberty::parse_file $powerLibFile(plain)] usc_xor2_1 1.2] $bad
    lassign [::uscal::power::sta [file join $d sta] [list $bad]] sta problems
    set f [lindex [::uscal::power::compare $sta $powerSpice plain] 0]
    set new [lmap m $f {expr {$m in $powerFail(plain) ? [continue] : [regsub {:.*} $m {}]}}]
    set moved {}
    dict for {inst v} $sta {
	foreach q {internal leakage} {
	    if {$inst ne "u7" && [dict get $v $q] != [dict get $powerSta(plain) $inst $q]} {
		lappend moved "$inst $q"
	    }
	}
    }
    list $problems $new $moved
} -result {{} {{u7 usc_xor2_1 (plain)}} {}}

cleanupTests
