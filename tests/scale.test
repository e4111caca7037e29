# scale.test --
#
#	The scale command against direct ngspice runs (common.tcl's shared
#	proof, ::uscal::test::scaleproof): usc_nand2_2, plain netlist,
#	process tt, at tt_063C_1v47 and at two (V, T) points drawn with a
#	fixed seed among those of its index grid, each predicted by scale
#	with its defaults and characterised directly by char.
#	  - the hold-out proof: every entry of every table (conditional
#	    groups too) within 5 % or 2 ps, whichever is larger, every
#	    capacitance, leakage and max_capacitance within 5 %, every
#	    internal energy (outputs' and inputs') within 5 % or 0.5 fJ;
#	    the gate just past and inside its limit;
#	  - the scaled libraries pass lint and the round trip, OpenSTA reads
#	    them with no warning, their headers are the target's;
#	  - hand-written decks at tt_063C_1v47 agree with the scaled library
#	    within the bound; a library predicted with supply and temperature
#	    swapped in the query, or with every value doubled, fails;
#	  (the planted fault of a non-square table's axes transposed by
#	  scale is grid.test's: a patch of the code, on a 5 x 7 user grid);
#	  - OpenSTA times a path of four cells (usc_nand2_2 through A, B, A,
#	    B) on the scaled library within 10 % of one ngspice transient of
#	    the transistor netlists at the target corner;
#	  - scale.md; bad input.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]

namespace eval ::scaleTest {
    variable kit [::uscal::kit::load sky130A]
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable caps {capacitance rise_capacitance fall_capacitance}
    variable proof {}
    if {[catch {::uscal::test::scaleproof} proof]} {
	variable err $proof
	set proof {}
    }
}

# ::scaleTest::point --
#	The proof's entry of a corner name.  Errors: the proof run's own
#	error, or a corner it lacks.
proc ::scaleTest::point {cn} {
    variable proof
    variable err
    if {[info exists err]} {
	return -code error "the scale proof failed: $err"
    }
    foreach p $proof {
	if {[dict get $p corner] eq $cn} {
	    return $p
	}
    }
    return -code error "the scale proof has no corner $cn"
}

# ::scaleTest::verdict --
#	"within" when a worst error (units of the bound) is at most 1, else
#	the entry printed.
proc ::scaleTest::verdict {e} {
    if {$e eq {}} {
	return "no entry"
    }
    if {[dict get $e worst] <= 1.0} {
	return within
    }
    lassign [dict get $e at] i j p d
    format "%s %s->%s (%s%s) %s at (%d, %d): scaled %.6g, direct %.6g, %.2f x the bound" \
	[dict get $e cell] [dict get $e related] [dict get $e pin] [dict get $e sense] \
	[expr {[dict get $e when] eq "" ? "" : ", when [dict get $e when]"}] \
	[dict get $e table] $i $j $p $d [dict get $e worst]
}

namespace eval ::scaleTest {
    variable corners [lmap p [::uscal::test::scalepoints] {
	::uscal::corner::name tt {*}$p
    }]
}

# --- 1. the hold-out points ---------------------------------------------------

test scale-1.1 {the hold-out points: the seed's draw and tt_063C_1v47, inside the span, each a target of its own scale run, all on one index grid} -body {
    set span [::uscal::corner::span $::scaleTest::kit]
    set out {}
    set near {}
    foreach cn $::scaleTest::corners {
	set p [::scaleTest::point $cn]
	lappend out [expr {[dict get $p vdd] >= [dict get $span vmin] && [dict get $p vdd] <= [dict get $span vmax]
	    && [dict get $p temp] >= [dict get $span tmin] && [dict get $p temp] <= [dict get $span tmax]}]
	lappend near [dict get [dict get $p scale fit kit] corners $cn nearest]
    }
    list [llength $::scaleTest::corners] [lindex $::scaleTest::corners end] $out [lsort -unique $near]
} -result {3 tt_063C_1v47 {1 1 1} tt_100C_1v80}

test scale-1.2 {no hold-out point is a sample of its scale run, nor within 1 mV and 0.1 C of one} -body {
    set bad {}
    foreach cn $::scaleTest::corners {
	set p [::scaleTest::point $cn]
	foreach s [dict get $p scale samples] {
	    lassign $s sn v t
	    if {abs($v - [dict get $p vdd]) < 0.001 && abs($t - [dict get $p temp]) < 0.1} {
		lappend bad "$cn: sample $sn"
	    }
	}
    }
    set bad
} -result {}

# --- 2. the proof -----------------------------------------------------------

# The entry kinds beside the timing tables, each with the tables it
# covers and its bound.
namespace eval ::scaleTest {
    variable kinds [dict create \
	capacitance [list $caps "5 %"] \
	rise_power {rise_power "5 % or 0.5 fJ"} fall_power {fall_power "5 % or 0.5 fJ"} \
	leakage {{leakage_power cell_leakage_power} "5 %"} \
	max_capacitance {max_capacitance "5 %"}]
}
foreach ::scaleTest::cn $::scaleTest::corners {
    foreach ::scaleTest::tab [concat $::scaleTest::tables [dict keys $::scaleTest::kinds]] {
	test scale-2-$::scaleTest::cn-$::scaleTest::tab "$::scaleTest::cn: every\
		$::scaleTest::tab entry of the scaled library within the bound of the\
		direct one ([expr {[dict exists $::scaleTest::kinds $::scaleTest::tab]
		    ? [lindex [dict get $::scaleTest::kinds $::scaleTest::tab] 1] : "5 % or 2 ps"}])" \
	    -body [format {
		set p [::scaleTest::point %1$s]
		set cmp [dict get $p cmp plain]
		set tabs [expr {[dict exists $::scaleTest::kinds %2$s]
		    ? [lindex [dict get $::scaleTest::kinds %2$s] 0] : "%2$s"}]
		set e [::uscal::holdout::worst $cmp $tabs]
		set n 0
		foreach x $cmp {
		    if {[dict get $x table] in $tabs} {
			incr n
		    }
		}
		puts [format "scale proof %%s %%s: worst %%.3f x the bound over %%d entries" \
		    %1$s %2$s [dict get $e worst] $n]
		::scaleTest::verdict $e
	    } $::scaleTest::cn $::scaleTest::tab] -result within
    }
}

test scale-2.1 {the proof covers every timing group the direct library has, four tables each: nand2_2 two} -body {
    set p [::scaleTest::point [lindex $::scaleTest::corners 0]]
    set by {}
    foreach e [dict get $p cmp plain] {
	if {[dict get $e table] in $::scaleTest::tables} {
	    dict incr by [dict get $e cell]
	}
    }
    set by
} -result {usc_nand2_2 8}

# ::scaleTest::nudged --
#	The worst error of a copy of the direct library at a corner with one
#	entry moved by f times the bound, against the direct library.
proc ::scaleTest::nudged {cn match tab i j f} {
    set p [point $cn]
    set direct [::uscal::liberty::parse_file [dict get $p direct plain]]
    set g [::uscal::liberty::timing_match [::uscal::liberty::cell $direct [dict get $match cell]] \
	Y [dict get $match related] [dict get $match sense] {}]
    set d [lindex [::uscal::liberty::table_values [lindex [::uscal::liberty::find_groups $g $tab] 0]] $i $j]
    set v [expr {$d + $f * max(0.05 * abs($d), 0.002)}]
    set copy [::uscal::indep::set_value $direct $match $tab $i $j [format %.12g $v]]
    set cmp [::uscal::holdout::compare $copy $direct 1e-9]
    format %.3f [dict get [::uscal::holdout::worst $cmp] worst]
}

test scale-2.2 {the gate: an entry moved 1.01 x the bound either way fails, 0.99 x passes; where 5 % governs and where 2 ps does} -body {
    set cn [lindex $::scaleTest::corners 0]
    set m [dict create cell usc_nand2_2 related A sense negative_unate when {}]
    set out {}
    # cell_rise at the largest slew and load: 5 % governs; rise_transition
    # at the smallest: 2 ps governs.
    foreach {tab i j} {cell_rise 6 6 rise_transition 0 0} {
	foreach fac {1.01 -1.01 0.99 -0.99} {
	    set w [::scaleTest::nudged $cn $m $tab $i $j $fac]
	    lappend out [expr {$w > 1.0 ? "fail" : "pass"}]
	}
    }
    set out
} -result {fail fail pass pass fail fail pass pass}

test scale-2.3 {the gate of internal energy and leakage: 1.01 x the bound either way fails, 0.99 x passes; where 5 % governs and where 0.5 fJ does} -body {
    # A 2 x 2 internal energy table in pJ: 0.2 (5 % governs) and -0.0001
    # (0.5 fJ governs), and a leakage_power group (5 %).
    proc ::scaleTest::ptab {a b} {
	list group rise_power {power_outputs_2_2} [list \
	    {complex index_1 {"0.01, 0.1"}} {complex index_2 {"0.001, 0.1"}} \
	    [list complex values [list "0.01, $a" "$b, 0.3"]]]
    }
    proc ::scaleTest::leak {v} {
	list group cell {usc_x} [list [list group leakage_power {} [list \
	    {attr when A} [list attr value $v]]]]
    }
    set out {}
    foreach fac {1.01 -1.01 0.99 -0.99} {
	foreach {d b} {0.2 0.01 -0.0001 0.0005} {
	    set p [expr {$d + $fac * $b}]
	    set t [expr {$d == 0.2 ? [list [::scaleTest::ptab -0.0001 $p] [::scaleTest::ptab -0.0001 0.2]]
		: [list [::scaleTest::ptab $p 0.2] [::scaleTest::ptab -0.0001 0.2]]}]
	    set w [dict get [::uscal::holdout::Table {*}$t 0.0005 x] worst]
	    lappend out [expr {$w > 1.0 ? "fail" : "pass"}]
	}
	set w [dict get [lindex [::uscal::holdout::Leakage [::scaleTest::leak [expr {0.004 * (1 + 0.05 * $fac)}]] \
	    [::scaleTest::leak 0.004] usc_x] 0] worst]
	lappend out [expr {$w > 1.0 ? "fail" : "pass"}]
    }
    set out
} -result {fail fail fail fail fail fail pass pass pass pass pass pass}

# --- 3. the scaled libraries ----------------------------------------------------

foreach ::scaleTest::cn $::scaleTest::corners {
    test scale-3.1-$::scaleTest::cn "$::scaleTest::cn: the scaled library is named as the kit's corners, passes lint and the round trip" -body [format {
	set lf [dict get [::scaleTest::point %1$s] scale libraries plain]
	set lib [::uscal::liberty::parse_file $lf]
	list [file tail $lf] [::uscal::lint::check $lib $lf] \
	    [expr {[::uscal::liberty::normalise $lib] eq [::uscal::liberty::normalise \
		[::uscal::liberty::parse_string [::uscal::liberty::write $lib]]]}]
    } $::scaleTest::cn] -result [list uscal_sky130A_$::scaleTest::cn.lib {} 1]

    test scale-3.2-$::scaleTest::cn "$::scaleTest::cn: the header is the target's, as char writes it" -body [format {
	set p [::scaleTest::point %1$s]
	set s [::uscal::liberty::parse_file [dict get $p scale libraries plain]]
	set d [::uscal::liberty::parse_file [dict get $p direct plain]]
	set bad {}
	foreach a {nom_voltage nom_temperature default_operating_conditions time_unit
	    capacitive_load_unit slew_derate_from_library input_threshold_pct_rise
	    slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall} {
	    if {[::uscal::liberty::attr_value $s $a {}] ne [::uscal::liberty::attr_value $d $a {}]} {
		lappend bad $a
	    }
	}
	list [::uscal::liberty::attr_value $s nom_voltage] \
	    [::uscal::liberty::attr_value $s nom_temperature] $bad
    } $::scaleTest::cn] -result [list [format %g [dict get [::scaleTest::point $::scaleTest::cn] vdd]] \
	[format %g [dict get [::scaleTest::point $::scaleTest::cn] temp]] {}]
}

test scale-3.3 {OpenSTA reads every scaled library with no warning or error} -body {
    ::uscal::sta::read_check [::uscal::test::dir scale-sta-read] [lmap cn $::scaleTest::corners {
	dict get [::scaleTest::point $cn] scale libraries plain
    }]
} -result {}

test scale-3.4 {scale.md: the target, the design, per iteration and arc (nand2_2: A and B) the LOO error, the simulations} -body {
    set p [::scaleTest::point [lindex $::scaleTest::corners 0]]
    set md [::uscal::util::readfile [dict get $p scale report]]
    set s [dict get $p scale]
    list [regexp {\| target corner \| tt_\S+ \(} $md] \
	[regexp "\\| simulations \\| [dict get $s sims] \\(" $md] \
	[expr {[regexp -all -line {^\| \d+ \| \d+ \| \d+ \| \d+ \| \d+ \| plain \| usc_} $md]
	       == 2 * [llength [dict get $s history]]}] \
	[expr {[regexp -all -line {^\| tt_\S+ \| [0-9.]+ \| -?[0-9.]+ \| \d+ \|$} $md]
	       == [llength [dict get $s samples]]}]
} -result {1 1 1 1}

test scale-3.5 {scale.md of a proven target carries its hold-out error per cell and table: twelve rows of nand2_2 (four timing tables, three capacitances, two internal energies, leakage, cell_leakage_power, max_capacitance)} -body {
    set p [::scaleTest::point [lindex $::scaleTest::corners 0]]
    set md [::uscal::util::readfile [dict get $p scale report]]
    list [regexp {## Hold-out proof} $md] \
	[regexp -all -line "^\\| [dict get $p corner] \\| plain \\| usc_" $md]
} -result {1 12}

# --- 4. independent decks at tt_063C_1v47 ------------------------------------

# The coverage deck of the corner sample at tt_063C_1v47
# (cover_corners.test runs the same job; the cache serves it).
namespace eval ::scaleTest {
    variable off [dict get [::uscal::cover::corners [::uscal::test::corners] \
	$::uscal::test::sampleCells] tt_063C_1v47]
    variable offOut {}
    variable offError {}
    if {[catch {::uscal::runner::run_all [::uscal::kit::load sky130A] \
	    [::uscal::test::dir scale_indep] [list [dict get $off job]] \
	    $::uscal::test::jobs} offOut]} {
	set offError $offOut
	set offOut {}
    }
    lassign [::uscal::cover::measured tt_063C_1v47 [dict get $off deck] \
	[expr {[dict exists $offOut cover.tt_063C_1v47] ? [dict get $offOut cover.tt_063C_1v47] : ""}] \
	[dict get $off vdd]] offT - offErrors
}

test scale-4.0 {the deck at tt_063C_1v47 ran, every measure has a value} -body {
    list $::scaleTest::offError [llength $::scaleTest::offErrors]
} -result {{} 0}

# ::scaleTest::indep --
#	The worst error (units of the bound: 5 % or 2 ps) of a library
#	against the hand-written deck at tt_063C_1v47, over the proof's
#	cells, the deck's plain timing rows and four tables, and the count
#	over 1.
proc ::scaleTest::indep {lib} {
    variable off
    variable offT
    set worst 0.0
    set over 0
    foreach n $::uscal::test::scaleCells {
	set rows [dict get [::uscal::cover::subset [dict get $off deck] $n] trows]
	foreach m [::uscal::cover::misses $lib $n plain $rows $offT] {
	    lassign $m id t v ref
	    set u [::uscal::crossval::units $v $ref 0.05 0.002]
	    set worst [expr {max($worst, $u)}]
	    if {$u > 1.0} {
		incr over
	    }
	}
    }
    list [format %.3f $worst] $over
}

# ::scaleTest::swapped --
#	The library at tt_063C_1v47 predicted with the target's scaled
#	supply and temperature swapped in the query.
proc ::scaleTest::swapped {} {
    set s [dict get [point tt_063C_1v47] scale]
    set fit [dict get $s fit]
    set kit [dict get $fit kit]
    set cond [::uscal::kit::conditions $kit tt_063C_1v47]
    set z [::uscal::design::to_unit [list [dict get $cond vdd] [dict get $cond temp]] \
	[dict get $fit spans]]
    set pred [::uscal::scale::predict [dict get $fit pts] [dict get $fit vs] [dict get $fit resp] \
	[dict get $fit opts] [lreverse $z] [dict get $cond vdd]]
    ::uscal::libbuild::library swapped $kit tt_063C_1v47 \
	[::uscal::scale::results [dict get $fit data] plain [dict get $fit first] $pred]
}

test scale-4.1 {the hand-written deck at tt_063C_1v47 agrees with the scaled library within the bound at every point of its plain usc_nand2_2 rows, 4 tables} -body {
    set lib [::uscal::liberty::parse_file [dict get [::scaleTest::point tt_063C_1v47] scale libraries plain]]
    set r [::scaleTest::indep $lib]
    puts "scaled library at tt_063C_1v47 against the hand decks: worst [lindex $r 0] x the bound"
    lindex $r 1
} -result 0

test scale-4.2 {the check fails on a library predicted with supply and temperature swapped in the query} -body {
    set r [::scaleTest::indep [::scaleTest::swapped]]
    puts "swapped query: worst [lindex $r 0] x the bound"
    expr {[lindex $r 1] > 0}
} -result 1

test scale-4.3 {the check fails on the scaled library with every value doubled} -body {
    set lib [::uscal::liberty::parse_file [dict get [::scaleTest::point tt_063C_1v47] scale libraries plain]]
    set r [::scaleTest::indep [::uscal::indep::scale $lib 2.0]]
    expr {[lindex $r 1] > 0}
} -result 1

# --- 6. a path on the scaled library against ngspice ---------------------------

namespace eval ::scaleTest {
    variable cells [::uscal::test::cells plain]
    variable path [::uscal::path::chain nands [list \
	[::uscal::path::stage [dict get $cells usc_nand2_2] A] \
	[::uscal::path::stage [dict get $cells usc_nand2_2] B] \
	[::uscal::path::stage [dict get $cells usc_nand2_2] A] \
	[::uscal::path::stage [dict get $cells usc_nand2_2] B]]]
    variable pathPoints {{0.0230506 0.0013351} {0.122474 0.0095206} {0.650743 0.0678883}}
}

test scale-6.1 {OpenSTA on the scaled library times nand2_2 A -> B -> A -> B within 10 % of ngspice at every hold-out corner} -body {
    set bad {}
    set d [::uscal::test::dir scale-path]
    set jobs {}
    foreach cn $::scaleTest::corners {
	set kit [dict get [::scaleTest::point $cn] scale fit kit]
	lappend jobs [dict create id nands.$cn deck [::uscal::path::spice $kit \
	    [::uscal::kit::conditions $kit $cn] $::scaleTest::cells $::scaleTest::path \
	    $::scaleTest::pathPoints]]
    }
    set out [::uscal::runner::run_all $::scaleTest::kit [file join $d runs] $jobs \
	$::uscal::test::jobs]
    set v [file join $d nands.v]
    ::uscal::util::writefile $v [::uscal::path::verilog $::scaleTest::path]
    foreach cn $::scaleTest::corners {
	set p [::scaleTest::point $cn]
	set cond [::uscal::kit::conditions [dict get $p scale fit kit] $cn]
	set ts [dict get $cond time_scale]
	set i 0
	foreach pt $::scaleTest::pathPoints {
	    lassign $pt slew load
	    set sta [::uscal::sta::path_delay [file join $d sta-$cn-$i] \
		[list [dict get $p scale libraries plain]] $v nands $slew $load]
	    set spice [::uscal::path::delays $cond [dict get $out nands.$cn] $i nands]
	    foreach edge {rise fall} {
		set s [expr {[dict get $sta max $edge] / $ts}]
		lassign [::uscal::path::within $s [dict get $spice $edge]] pass e
		puts [format "scaled path %s %s input %s: STA %.4f ns, ngspice %.4f ns, %+.2f %%" \
		    $cn $pt $edge $s [dict get $spice $edge] [expr {$e * 100}]]
		if {!$pass} {
		    lappend bad [format "%s %s %s: %+.1f %%" $cn $pt $edge [expr {$e * 100}]]
		}
	    }
	    incr i
	}
    }
    set bad
} -result {}

# --- 7. bad input -----------------------------------------------------------

test scale-7.1 {a target outside the span, an unknown process, a missing --temp, an unknown kit: clear errors, nothing written} -body {
    set d [file join [::uscal::test::dir scale-bad] out]
    set out {}
    foreach {o} {
	{kit sky130A process tt vdd 2.5 temp 25}
	{kit sky130A process tt vdd 1.5 temp 125}
	{kit sky130A process xx vdd 1.5 temp 25}
	{kit sky130A process tt vdd 1.5 temp {}}
	{kit nokit process tt vdd 1.5 temp 25}
	{kit sky130A process tt vdd 1.5 temp 25 order 5}
	{kit sky130A process tt vdd 1.5 temp 25 transform cube}
	{kit sky130A process tt vdd 1.5 temp 25 initial 3 box 1 edge 0}
    } {
	set r [catch {::uscal::scale::run [dict merge [dict create cells usc_inv_1 out $d jobs 1 \
	    variants plain] $o]} msg]
	lappend out $r [lindex [split $msg \n] 0]
    }
    lappend out [file exists $d]
} -result {1 {kit sky130A: supply 2.5 V is outside the span of the shipped corners (1.28 to 1.95 V, -40 to 100 C)} 1 {kit sky130A: temperature 125 C is outside the span of the shipped corners (1.28 to 1.95 V, -40 to 100 C)} 1 {kit sky130A: no process "xx" (processes: ff, ss, tt)} 1 {scale needs --process, --vdd and --temp (span of kit sky130A: 1.28 to 1.95 V, -40 to 100 C)} 1 {unknown kit "nokit": no kits/nokit/kit.tcl (kits: sky130A)} 1 {--order: 5 (0, 1, 2 or 3)} 1 {scale: unknown transform "cube" (raw, vdd)} 1 {scale: --initial 3 is fewer than the 4 points of the box corners and edges} 0}

test scale-7.2 {bin/uscal scale: a target outside the span exits 1 naming the span, options in any order, nothing written} -body {
    set d [file join [::uscal::test::dir scale-cli] out]
    set r [catch {exec tclsh [file join $::uscal::root bin uscal] scale --out $d --temp 20 \
	--vdd 2.5 --process tt --cells usc_inv_1} msg]
    list $r [lindex [split $msg \n] 0] [file exists $d]
} -result {1 {uscal scale: kit sky130A: supply 2.5 V is outside the span of the shipped corners (1.28 to 1.95 V, -40 to 100 C)} 0}

cleanupTests
