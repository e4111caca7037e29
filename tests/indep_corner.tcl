# indep_corner.tcl --
#
#	The independent check at an off-grid corner (tests/indep_corner.test):
#	the hand-written decks tests/cases/indep/usc_<cell>_tt_063C_1v47.sp,
#	their grid points drawn with a fixed seed, run as written and with
#	the temperature or supply of another corner, compared with the
#	written off-grid library by indep_check.tcl's gate.  State in
#	namespace ::uscal::indepc (setup, run).

namespace eval ::uscal::indepc {
    variable corner tt_063C_1v47
    variable cells {usc_inv_1 usc_nand2_2}
    # The arcs {cell related pin}, one grid point each, and the seed.
    variable arcs {{usc_inv_1 A Y} {usc_nand2_2 A Y} {usc_nand2_2 B Y}}
    variable seed 6
    # What the decks are written for (indep::lint's corner).
    variable conds {vdd 1.47 temp 63 loads {
	{.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt}
	{.include "cell.sp"}}}
    variable dir [file join $::uscal::test::cases indep]
}

# ::uscal::indepc::points --
#
#	The grid points drawn for the arcs: Park-Miller's generator
#	(x <- 16807 x mod 2^31-1) from the seed, two draws per arc, each
#	mapped to a position 0..size-1.  Results: a list {cell related pin
#	i j}, i into index_1 and j into index_2.

proc ::uscal::indepc::points {seed arcs {size 7}} {
    set x $seed
    lmap a $arcs {
	set ij {}
	foreach - {1 2} {
	    set x [expr {(16807 * $x) % 2147483647}]
	    lappend ij [expr {int(double($size) * $x / 2147483647)}]
	}
	concat $a $ij
    }
}

# ::uscal::indepc::swap --
#
#	A deck's text at another corner's temperature (what temp) or supply
#	(what vdd): the .temp line, or every literal of the supply -- the
#	source, the input levels and the 50, 20 and 80 % thresholds --
#	rewritten from the value old to new.  Errors: nothing rewritten.

proc ::uscal::indepc::swap {text what old new} {
    set n 0
    if {$what eq "temp"} {
	incr n [regsub -all -line "^(\\.temp\\s+)[format %g $old]\\s*\$" $text \
	    "\\1[format %g $new]" text]
    } else {
	foreach f {1 0.5 0.2 0.8} {
	    set o [string map {. \\.} [format %g [expr {$f * $old}]]]
	    incr n [regsub -all "(^|\[\\s(=\])${o}(?=\[\\s)\]|\$)" $text \
		"\\1[format %g [expr {$f * $new}]]" text]
	}
    }
    if {!$n} {
	return -code error "no $what $old in the deck"
    }
    return $text
}

# ::uscal::indepc::misses --
#
#	Every compared value of a cell's rows: a list of {row-id table
#	library deck err}, err the difference over the gate's limit,
#	max(3 % of the deck's value, 1 ps) (1 or less passes; sign: library
#	above the deck).

proc ::uscal::indepc::misses {lib cell rows values} {
    set out {}
    set cg [::uscal::liberty::cell $lib $cell]
    foreach row $rows {
	set g [::uscal::liberty::timing_match $cg [dict get $row pin] \
	    [dict get $row related] [dict get $row sense] [dict get $row when]]
	foreach t $::uscal::indep::tables {
	    set v [::uscal::indep::TableAt $g $t $row]
	    set ref [dict get $values [dict get $row id] $t]
	    lappend out [list [dict get $row id] $t $v $ref \
		[expr {($v - $ref) / [Limit $ref]}]]
	}
    }
    return $out
}

# Limit --  the gate's limit at a deck value (ns), as indep::within's.

proc ::uscal::indepc::Limit {ref} {
    expr {max($::uscal::indep::rel_tol * abs($ref), $::uscal::indep::abs_tol)}
}

# ::uscal::indepc::lines --  printable lines of misses.

proc ::uscal::indepc::lines {cell misses} {
    lmap m $misses {
	lassign $m id t v ref err
	format "  %-11s %-6s %-16s library %8.2f ps, deck %8.2f ps: %+7.2f %% (%+7.2f ps), %5.2f x limit" \
	    $cell $id $t [expr {1000 * $v}] [expr {1000 * $ref}] \
	    [expr {100 * ($v - $ref) / $ref}] [expr {1000 * ($v - $ref)}] [expr {abs($err)}]
    }
}

# ::uscal::indepc::setup --
#
#	Loads the kit, the written off-grid library (test::corners), the
#	cells and the decks with their rows; makes the swapped cases {name
#	what old new} from two other corners' conditions.  Results: none.

proc ::uscal::indepc::setup {} {
    variable corner
    variable cells
    variable dir
    variable conds
    variable kit [::uscal::kit::load sky130A]
    variable lib [::uscal::liberty::parse_file \
	[dict get [::uscal::test::corners] libraries $corner plain]]
    variable cell
    variable deck
    variable rows
    set tt100 [::uscal::kit::conditions $kit tt_100C_1v80]
    set ffn40 [::uscal::kit::conditions $kit ff_n40C_1v95]
    set t [dict get $conds temp]
    set v [dict get $conds vdd]
    variable faults [list \
	[list temp_tt_100C_1v80 temp $t [format %g [dict get $tt100 temp]]] \
	[list temp_ff_n40C_1v95 temp $t [format %g [dict get $ffn40 temp]]] \
	[list vdd_tt_100C_1v80 vdd $v [format %g [dict get $tt100 vdd]]]]
    foreach n $cells {
	set cell($n) [::uscal::cells::load [::uscal::cells::path sky130A $n] $n]
	set deck($n) [::uscal::util::readfile [file join $dir ${n}_$corner.sp]]
	set rows($n) [::uscal::indep::rows ${n}_$corner.sp $deck($n)]
    }
}

# ::uscal::indepc::run --
#
#	Runs the decks as written (case "corner") and each swapped case, in
#	one run_all, and parses the measures.  Results: none; sets values
#	(case.cell -> measured's values), errors ({case.cell message} of
#	every failed measure) and runError (run_all's error, or "").

proc ::uscal::indepc::run {} {
    variable kit
    variable cells
    variable faults
    variable deck
    variable cell
    variable rows
    variable values
    variable errors {}
    variable runError {}
    set jobs {}
    foreach case [concat corner [lmap f $faults {lindex $f 0}]] {
	foreach n $cells {
	    set text $deck($n)
	    if {$case ne "corner"} {
		lassign [lsearch -inline -index 0 $faults $case] - what old new
		set text [swap $text $what $old $new]
	    }
	    lappend jobs [dict create id $case.$n deck $text \
		files [dict create cell.sp [dict get $cell($n) netlist]]]
	}
    }
    set t0 [clock milliseconds]
    if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir indep_corner] \
	    $jobs $::uscal::test::jobs} out]} {
	set runError $out
	set out {}
    }
    puts [format "independent decks at %s: %d runs in %.1f s (cached runs take no time)" \
	$::uscal::indepc::corner [llength $jobs] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach j $jobs {
	set id [dict get $j id]
	set n [lindex [split $id .] 1]
	set text [expr {[dict exists $out $id] ? [dict get $out $id] : ""}]
	lassign [::uscal::indep::measured $n $rows($n) [::uscal::indep::parse $text]] \
	    values($id) errs
	lappend errors {*}[lmap e $errs {list $id $e}]
    }
}

# ::uscal::indepc::check --
#
#	The check of one case over both cells against a library (the
#	written one unless given).  Results: {failures misses}: compare's
#	failures, and cell -> misses.

proc ::uscal::indepc::check {case {lib {}}} {
    variable cells
    variable rows
    variable values
    if {$lib eq {}} {
	set lib $::uscal::indepc::lib
    }
    set failures {}
    set misses {}
    foreach n $cells {
	lappend failures {*}[lindex [::uscal::indep::compare $lib $n plain \
	    $rows($n) $values($case.$n)] 0]
	dict set misses $n [misses $lib $n $rows($n) $values($case.$n)]
    }
    list $failures $misses
}

# ::uscal::indepc::report --
#
#	Prints the misses of a case under a title.  Results: the number of
#	values compared, the smallest and the largest miss (err of misses,
#	absolute).

proc ::uscal::indepc::report {title misses} {
    puts $title
    set errs {}
    dict for {n m} $misses {
	puts [join [lines $n $m] \n]
	foreach x $m {
	    lappend errs [expr {abs([lindex $x 4])}]
	}
    }
    set errs [lsort -real $errs]
    puts [format "  smallest %.2f, largest %.2f x the limit" [lindex $errs 0] [lindex $errs end]]
    list [llength $errs] [lindex $errs 0] [lindex $errs end]
}

# ::uscal::indepc::seeded --
#
#	"same" when the decks' rows are the points the seed draws, in the
#	arcs' order; else both lists.

proc ::uscal::indepc::seeded {} {
    variable cells
    variable rows
    variable seed
    variable arcs
    set got {}
    foreach n $cells {
	foreach r $rows($n) {
	    lappend got [list $n [dict get $r related] [dict get $r pin] \
		[dict get $r k1] [dict get $r k2]]
	}
    }
    set want [points $seed $arcs]
    expr {$got eq $want ? "same" : "decks: $got; seed $seed: $want"}
}

# ::uscal::indepc::lint_swapped --
#
#	For each swapped case and cell: the number of lint problems of the
#	swapped deck at its own corner, and 1 if it has some at the corner
#	it was written for.

proc ::uscal::indepc::lint_swapped {} {
    variable faults
    variable cells
    variable deck
    variable cell
    variable conds
    set out {}
    foreach f $faults {
	lassign $f name what old new
	set c [dict merge $conds [list $what $new]]
	foreach n $cells {
	    set text [swap $deck($n) $what $old $new]
	    lappend out [llength [::uscal::indep::lint $text $n $cell($n) $c]] \
		[expr {[llength [::uscal::indep::lint $text $n $cell($n) $conds]] > 0}]
	}
    }
    return $out
}

# ::uscal::indepc::lint_edit --
#
#	The number of lint problems of usc_inv_1's deck with from replaced
#	by to.  Errors: from not found.

proc ::uscal::indepc::lint_edit {from to} {
    variable deck
    variable cell
    variable conds
    set text [string map [list $from $to] $deck(usc_inv_1)]
    if {$text eq $deck(usc_inv_1)} {
	return -code error "edit \"$from\" not found"
    }
    llength [::uscal::indep::lint $text usc_inv_1 $cell(usc_inv_1) $conds]
}

# ::uscal::indepc::fault --
#
#	The check of a swapped case, printed.  Results: {failed other}:
#	failed 1 when the check fails; other the number of failures that
#	are not a value outside the gate on a named arc and point.

proc ::uscal::indepc::fault {name} {
    variable faults
    lassign [lsearch -inline -index 0 $faults $name] - what old new
    lassign [check $name] failures misses
    report "decks with $what $new instead of $old, library - deck\
	([llength $failures] values outside the gate):" $misses
    list [expr {[llength $failures] > 0}] [llength [lsearch -all -inline -not -glob \
	$failures "* at (index_1*plain: * library * ns, deck * ns: *%*"]]
}

# ::uscal::indepc::nudge --
#
#	The number of failures of the corner's check with one library value
#	(table t at a row's point of cell n) set to the deck's plus factor
#	times the gate's limit there.

proc ::uscal::indepc::nudge {n row t factor} {
    variable lib
    variable values
    set ref [dict get $values(corner.$n) [dict get $row id] $t]
    set v [expr {$ref + $factor * [Limit $ref]}]
    set bad [::uscal::indep::set_value $lib [dict create cell $n \
	related [dict get $row related] sense [dict get $row sense] when {}] \
	$t [dict get $row k1] [dict get $row k2] [format %.10g $v]]
    llength [lindex [check corner $bad] 0]
}

# ::uscal::indepc::gate --
#
#	nudge at every point and table by 1.01, -1.01, 0.99 and -0.99:
#	the points where that is not "1 1 0 0".

proc ::uscal::indepc::gate {} {
    variable cells
    variable rows
    set out {}
    foreach n $cells {
	foreach row $rows($n) {
	    foreach t $::uscal::indep::tables {
		set r [lmap f {1.01 -1.01 0.99 -0.99} {nudge $n $row $t $f}]
		if {$r ne {1 1 0 0}} {
		    lappend out "$n [dict get $row id] $t: $r"
		}
	    }
	}
    }
    return $out
}

# ::uscal::indepc::synthetic --
#
#	The gate (indep::within) on pairs {deck library} in ns: pass or fail
#	for each.

proc ::uscal::indepc::synthetic {pairs} {
    lmap {ref v} $pairs {
	expr {[::uscal::indep::within time $ref $v] eq "" ? "pass" : "fail"}
    }
}
