# corner.test --
#
#	Corners as a run asks for them (lib/uscal/corner.tcl): the kit's
#	naming pattern and its names parsed back, the span of the shipped
#	corners with a case just inside and just outside each of its four
#	edges, the nearest shipped corner of an off-grid one, off-grid
#	corners asked by name, and bad input through bin/uscal -- --vdd
#	3.3, --temp -100, --process xx, a corner the kit lacks -- each a
#	clear error naming the span, with nothing written.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::cornerTest {
    variable kit [::uscal::kit::load sky130A]
    variable uscal [file join $::uscal::root bin uscal]
    variable span {1.28 to 1.95 V, -40 to 100 C}
}

# ::cornerTest::Cli --  runs bin/uscal; results {exit-code output}.
proc ::cornerTest::Cli {args} {
    variable uscal
    set rc [catch {exec tclsh $uscal {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    list $rc $out
}

test corner-1.1 {names follow the kit's pattern} -body {
    lmap {p v t} {tt 1.47 63 tt 1.8 25 ss 1.6 -40 ff 1.95 100 tt 1.565 -12.5 ss 1.28 -5} {
	::uscal::corner::name $p $v $t
    }
} -result {tt_063C_1v47 tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95 tt_n12p5C_1v565 ss_n05C_1v28}

test corner-1.2 {every shipped corner's name is the pattern of its header's supply and temperature} -body {
    set bad {}
    dict for {cn c} [dict get $::cornerTest::kit corners] {
	set cond [::uscal::kit::conditions $::cornerTest::kit $cn]
	set n [::uscal::corner::name [dict get $c section] [dict get $cond vdd] [dict get $cond temp]]
	if {$n ne $cn} {
	    lappend bad "$cn: $n"
	}
    }
    set bad
} -result {}

test corner-1.3 {a shipped corner asked by supply and temperature is that corner} -body {
    lassign [::uscal::corner::offgrid $::cornerTest::kit ss 1.6 100] k n
    list $n [dict exists $k corners $n nearest]
} -result {ss_100C_1v60 0}

test corner-1.4 {an off-grid corner: nearest shipped corner of its process, scaled by the span} -body {
    lmap {p v t} {tt 1.47 63 ss 1.30 -30 ff 1.60 80 tt 1.80 40} {
	lassign [::uscal::corner::offgrid $::cornerTest::kit $p $v $t] k n
	list $n [dict get $k corners $n nearest] [dict get $k corners $n section]
    }
} -result {{tt_063C_1v47 tt_100C_1v80 tt} {ss_n30C_1v30 ss_n40C_1v28 ss} {ff_080C_1v60 ff_100C_1v65 ff} {tt_040C_1v80 tt_025C_1v80 tt}}

# The span's edges: just inside passes, just outside fails, each side of
# supply and temperature.
foreach {name v t ok} {
    vmin-in 1.28 25 1   vmin-out 1.2799 25 0
    vmax-in 1.95 25 1   vmax-out 1.9501 25 0
    tmin-in 1.5 -40 1   tmin-out 1.5 -40.01 0
    tmax-in 1.5 100 1   tmax-out 1.5 100.01 0
} {
    test corner-2-$name "span edge: $v V, $t C" -body {
	set rc [catch {::uscal::corner::offgrid $::cornerTest::kit tt $v $t} msg]
	list [expr {!$rc}] [expr {$rc ? [string match "*outside the span of the shipped corners ($::cornerTest::span)" $msg] : 1}]
    } -result [list $ok 1]
}

# Bad input through the command: a clear error naming the span, the
# output folder never made.
foreach {name argv want} {
    vdd-3.3 {--process tt --vdd 3.3 --temp 25}
	{uscal char: kit sky130A: supply 3.3 V is outside the span of the shipped corners (1.28 to 1.95 V, -40 to 100 C)}
    temp-minus-100 {--temp -100 --vdd 1.8 --process tt}
	{uscal char: kit sky130A: temperature -100 C is outside the span of the shipped corners (1.28 to 1.95 V, -40 to 100 C)}
    process-xx {--vdd 1.8 --process xx --temp 25}
	{uscal char: kit sky130A: no process "xx" (processes: ff, ss, tt)}
    vdd-alone {--vdd 3.3}
	{uscal char: an off-grid corner needs --process, --vdd and --temp together (span of kit sky130A: 1.28 to 1.95 V, -40 to 100 C)}
    corner-nokit {--corners tt_025C_1v80,nokit_corner}
	{uscal char: kit sky130A: no corner "nokit_corner" (corners: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80; or --process, --vdd and --temp within 1.28 to 1.95 V, -40 to 100 C)}
} {
    test corner-3-$name "bad input $argv: a clear error, nothing written" -body {
	set d [file join [::uscal::test::dir corner-bad-$name] out]
	lassign [::cornerTest::Cli char {*}$argv --cells usc_inv_1 --out $d] rc out
	list $rc $out [file exists $d]
    } -result [list 1 $want 0]
}

test corner-3.6 {a failing run keeps what an earlier run wrote} -body {
    set d [file join [::uscal::test::dir corner-keep] out]
    file mkdir $d
    ::uscal::util::writefile [file join $d report.md] "earlier\n"
    lassign [::cornerTest::Cli char --corners nokit_corner --out $d] rc out
    list $rc [::uscal::util::readfile [file join $d report.md]]
} -result [list 1 "earlier\n"]

test corner-4.1 {resolve: corners in the order asked, an off-grid one after, no duplicates} -body {
    lassign [::uscal::corner::resolve $::cornerTest::kit [dict create \
	corners {ss_100C_1v60 ff_n40C_1v95 ss_100C_1v60} process tt vdd 1.47 temp 63]] k names
    set names
} -result {ss_100C_1v60 ff_n40C_1v95 tt_063C_1v47}

test corner-4.1.1 {names of the kit's pattern parse back to their process, supply and temperature; other names do not} -body {
    lmap n {tt_063C_1v47 ss_n40C_1v60 tt_n12p5C_1v565 ff_100C_1v95 tt_063C foo tt_063X_1v47} {
	::uscal::corner::parse $n
    }
} -result {{tt 1.47 63} {ss 1.6 -40} {tt 1.565 -12.5} {ff 1.95 100} {} {} {}}

test corner-4.1.2 {resolve: --corners takes off-grid corners by name, each with its nearest corner's header; a name outside the span or of an unknown process is an error naming it} -body {
    lassign [::uscal::corner::resolve $::cornerTest::kit {corners {tt_063C_1v47 ff_n40C_1v95 tt_048C_1v29}}] k names
    set out [list $names [dict get $k corners tt_063C_1v47 nearest] [dict get $k corners tt_048C_1v29 nearest]]
    foreach bad {tt_063C_2v47 tt_n41C_1v47 xx_063C_1v47} {
	lappend out [catch {::uscal::corner::resolve $::cornerTest::kit [list corners $bad]} m] \
	    [string match "corner $bad: kit sky130A: *" $m]
    }
    set out
} -result {{tt_063C_1v47 ff_n40C_1v95 tt_048C_1v29} tt_100C_1v80 tt_025C_1v80 1 1 1 1 1 1}

test corner-4.2 {resolve: nothing asked is the kit's default corner} -body {
    lindex [::uscal::corner::resolve $::cornerTest::kit {}] 1
} -result {tt_025C_1v80}

test corner-4.3 {one deck per model section: corners of two sections in one deck are an error} -body {
    set k $::cornerTest::kit
    set cell [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    set arcs [::uscal::arcs::of_cell $cell]
    set g [list [list {0.0531329} {0.0041970}]]
    ::uscal::deck::corners $k [list [list [::uscal::kit::conditions $k tt_025C_1v80] $g] \
	[list [::uscal::kit::conditions $k ss_100C_1v60] $g]] $cell $arcs
} -returnCodes error -result {cell usc_inv_1: corners tt_025C_1v80 and ss_100C_1v60 need model sections tt and ss: one deck loads one section}

test corner-4.4 {a deck of two corners of a section: the second's temperature and supply set before its points} -body {
    set k $::cornerTest::kit
    set cell [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    set arcs [::uscal::arcs::of_cell $cell]
    set g [list [list {0.0531329} {0.0041970}]]
    lassign [::uscal::deck::corners $k [list [list [::uscal::kit::conditions $k ss_100C_1v60] $g] \
	[list [::uscal::kit::conditions $k ss_n40C_1v28] $g]] $cell $arcs] deck points
    list [regexp -all -line {^\.lib .* ss$} $deck] [regexp -line {^\.temp 100\.0+$} $deck] \
	[regexp -line {^\.param vdd=1\.6$} $deck] \
	[regexp {option temp=-40\.0+\nalter vvdd dc=1\.28\n} $deck] \
	[lmap p $points {lindex $p 4}] \
	[expr {[string first "alter vvdd dc=1.28" $deck] < [string first "@@point 1\"" $deck]}]
} -result {1 1 1 1 {0 1} 1}

test corner-4.5 {corners per process: a section's corners in processes of at most N, in the order asked (a share that fills up opens the next); 0 takes all} -body {
    set k $::cornerTest::kit
    set cell [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    set cns {ss_100C_1v60 tt_025C_1v80 ss_n40C_1v28 ss_n40C_1v35}
    set out {}
    foreach per {2 0 1} {
	lassign [::uscal::char::jobs $k $cns [list $cell] plain $per] jl plan
	lappend out [lmap j $jl p $plan {list [dict get $j id] [lindex $p 3]}]
    }
    set out
} -result {{{usc_inv_1.ss.plain {ss_100C_1v60 ss_n40C_1v28}} {usc_inv_1.tt.plain tt_025C_1v80} {usc_inv_1.ss.1.plain ss_n40C_1v35}} {{usc_inv_1.ss.plain {ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35}} {usc_inv_1.tt.plain tt_025C_1v80}} {{usc_inv_1.ss.plain ss_100C_1v60} {usc_inv_1.tt.plain tt_025C_1v80} {usc_inv_1.ss.1.plain ss_n40C_1v28} {usc_inv_1.ss.2.plain ss_n40C_1v35}}}

test corner-4.6 {--corners-per-process takes a count, else a clear error and nothing written} -body {
    set d [file join [::uscal::test::dir corner-per] out]
    lassign [::cornerTest::Cli char --corners-per-process -1 --out $d] rc out
    list $rc $out [file exists $d]
} -result {1 {uscal char: --corners-per-process: "-1" is not a count (0: every corner of a model section in one process)} 0}

cleanupTests
