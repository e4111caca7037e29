# minmax.test --
#
#	Every worst, least or greatest value that the project writes,
#	reports or judges, decided on unequal inputs given in both orders,
#	so that a min put where a max belongs (or the other way) fails:
#	  - the timing group without `when' as the point-wise greatest over
#	    its states, the internal power group without `when' as their
#	    mean (libbuild.tcl);
#	  - an input's max_transition: the greatest slew of its arcs' grids,
#	    or default_max_transition where that is the smaller
#	    (deck::max_transition);
#	  - the max_capacitance search: the guess from the larger of the
#	    twin's rise and fall transitions, never under the grid's first
#	    load (char::cap_guess); the deck's bisection, played here by a
#	    small reader of its control lines, gives the lower end of its
#	    last interval, under the load where either edge first passes
#	    the limit; an output's max_capacitance the least of its arcs'
#	    searches (char::pin_maxcaps); the spec check reading the larger
#	    of rise and fall transition at max_capacitance (spec_check.tcl,
#	    spec::ProblemsOf);
#	  - the hold-out proof's worst point of a table, worst entry, the
#	    worst per cell and table in the report and per point over the
#	    variants (holdout.tcl, report::holdout, scaleproof::report), and
#	    its bound, the larger of 5 % and the floor (crossval::units);
#	  - the playback: a group without `when' judged against the
#	    greatest simulated value over its states, its grid the indices
#	    most of its tables share, the tolerance the larger of 5 % and
#	    2 ps (verify.tcl);
#	  - the reference proof's worst error and the report's worst column
#	    (reference::worst, report::verdicts);
#	  - the resampling: the radius from the nearest other sample, the
#	    per-sample score as its worst leave-one-out error, the per-arc
#	    median and worst (resample::radius, scale::Judge); the samples
#	    flagged for resampling, worst first (scale::flagged); the
#	    design's maximin choice (design::lhs, design::min_distance);
#	  - the independent check's worst per table and its tolerance
#	    (indep_check.tcl), the stimulus report's worst error
#	    (stimulus::errors).
#	No ngspice run: small Liberty trees parsed from strings and
#	hand-made dictionaries.
#
#	Then each patch of tests/faults/minmax_*.patch, a deliberate swap
#	of one such value (in the project's code, or in a checker of the
#	tests), is applied to a copy of the tree, and this file is run
#	there by tests/all.tcl: exactly the tests of the swapped value
#	fail, every other test passes.  The run in the copy is told
#	by USCAL_MINMAX_INNER that it is the inner one: it leaves the patch
#	tests out (they are not defined there, so nothing counts as
#	skipped), and cannot start itself again.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] spec_check.tcl]

namespace eval ::minmax {
    # The ngspice-like variables of the bisection reader (Run).
    variable v
}

# ::minmax::lib --  a library tree from Liberty text.
proc ::minmax::lib {text} {
    ::uscal::liberty::parse_string $text
}

# ::minmax::rows --  a table's values as a list of rows, each "a, b".
proc ::minmax::rows {rows} {
    join [lmap r $rows {format {"%s"} [join $r {, }]}] {, }
}

# ::minmax::table --  a 2-D table group's Liberty text.
proc ::minmax::table {name slews loads rows} {
    format {%s (t) { index_1 ("%s"); index_2 ("%s"); values (%s); }} \
	$name [join $slews {, }] [join $loads {, }] [rows $rows]
}

# ::minmax::cellLib --  a one-output cell with one timing group A -> Y
# (negative_unate) whose cell_rise rows are given, its other three
# tables {{1.0 2.0} {3.0 4.0}}: a library's text.
proc ::minmax::cellLib {rows} {
    set t [table cell_rise {0.1 0.2} {0.01 0.02} $rows]
    foreach tab {cell_fall rise_transition fall_transition} {
	append t " " [table $tab {0.1 0.2} {0.01 0.02} {{1.0 2.0} {3.0 4.0}}]
    }
    format {library (l) { cell (c) { pin (Y) { direction : output; timing () {
	related_pin : "A"; timing_sense : negative_unate; %s } } } }} $t
}

# ::minmax::values --  a node's table values (libbuild's output), each
# as %g writes it.
proc ::minmax::values {node tab} {
    lmap r [::uscal::liberty::table_values [lindex [::uscal::liberty::find_groups $node $tab] 0]] {
	lmap x $r {format %g $x}
    }
}

# --- 1. the library: groups without `when' ------------------------------------

# Two states' tables, unequal at every point and each the larger at some.
namespace eval ::minmax {
    variable s1 {{1.0 5.0} {3.0 2.0}}
    variable s2 {{2.0 4.0} {1.0 6.0}}
    variable grid {del_1_2_2 {0.1 0.2} {0.01 0.02}}
}

# ::minmax::member --  an arc's result as libbuild takes it: every table
# the same rows.
proc ::minmax::member {when rows} {
    variable grid
    dict create arc [dict create cell c related A pin Y timing_sense negative_unate \
	side [dict create B [expr {$when eq "B"}]] when $when sdf_cond {}] \
	tables [dict create cell_rise $rows cell_fall $rows rise_transition $rows \
	    fall_transition $rows rise_power $rows fall_power $rows] grid $grid
}

foreach {name a b} {12 s1 s2 21 s2 s1} {
    test minmax-1.1-$name "the timing group without when: the point-wise greatest over its states, not the least (order $name)" -body {
	set g [dict create related A timing_sense negative_unate when {} sdf_cond {}]
	set t [::uscal::libbuild::Timing $g [list [::minmax::member B [set ::minmax::$a]] \
	    [::minmax::member !B [set ::minmax::$b]]]]
	lmap tab {cell_rise cell_fall rise_transition fall_transition} {
	    ::minmax::values $t $tab
	}
    } -result [lrepeat 4 {{2 5} {3 6}}]

    test minmax-1.2-$name "the internal power group without when: the mean over its states, not the greatest or least (order $name)" -body {
	set ms [list [::minmax::member B [set ::minmax::$a]] [::minmax::member !B [set ::minmax::$b]]]
	set groups [::uscal::libbuild::PowerGroups Y $ms]
	set plain [lindex $groups end]
	set node [::uscal::libbuild::OutputPower $plain VPWR]
	list [llength $groups] [lmap g $groups {lindex $g 1}] \
	    [::uscal::liberty::attr_value $node when {}] \
	    [::minmax::values $node rise_power] [::minmax::values $node fall_power]
    } -result {3 {B !B {}} {} {{1.5 4.5} {2 4}} {{1.5 4.5} {2 4}}}
}

# --- 2. limits -------------------------------------------------------------------

foreach {name sa sb} {12 {0.01 1.2} {0.01 0.9} 21 {0.01 0.9} {0.01 1.2}} {
    test minmax-2.1-$name "max_transition: the greatest slew of the pin's arcs' grids, not the least (order $name); default_max_transition where that is the smaller; none for a pin no arc is related to" -body {
	set cond [dict create max_transition 1.5]
	set arcs {{related A} {related A} {related B} {related B}}
	set slews [list $sa $sb {0.01 2.0} {0.01 0.5}]
	lmap pin {A B C} {::uscal::deck::max_transition $cond $arcs $slews $pin}
    } -result {1.2 1.5 {}}
}

# ::minmax::twinKit --
#	A kit whose one corner's Liberty (written to FILE) holds twin cell
#	tw: A -> Y with the rise and fall transition rows given, at slews
#	0.1 and 0.5 and loads 0.1, 0.2, 0.4.
proc ::minmax::twinKit {file rise fall} {
    ::uscal::util::writefile $file [format "library (k) {\ncell (tw) {\n pin (Y) {\
	timing () { related_pin : \"A\"; %s %s } }\n}\n}\n" \
	[table rise_transition {0.1 0.5} {0.1 0.2 0.4} $rise] \
	[table fall_transition {0.1 0.5} {0.1 0.2 0.4} $fall]]
    dict create name k corners [dict create c0 [dict create liberty $file]]
}

namespace eval ::minmax {
    # At slew 0.1 the first row reaches 1.0 at load 0.2, the second at
    # 0.25.
    variable fast {{0.4 0.8 1.6} {0.8 1.2 2.0}}
    variable slow {{0.5 1.0 2.0} {0.9 1.4 2.4}}
}

foreach {name rise fall} {rise-larger slow fast fall-larger fast slow} {
    test minmax-2.2-$name "the max_capacitance search's guess: the load where the larger of the twin's rise and fall transitions reaches the limit ($name); never under the grid's first load" -body {
	set kit [::minmax::twinKit [file join [::uscal::test::dir minmax-twin-$name] twin.lib] \
	    [set ::minmax::$rise] [set ::minmax::$fall]]
	lmap limit {1.0 0.3} {
	    format %.6g [::uscal::char::cap_guess $kit c0 {twin tw} {pin Y related A} $limit 0.1]
	}
    } -result {0.2 0.1}
}

# ::minmax::Block --
#	The statements of an ngspice control block (the lines in the list
#	named by var, consumed up to the `end' or `else' that closes the
#	block): let, while, if/else, meas, set from a vector, alter of the
#	load, print.  Lines that do not steer the search (comments, source
#	alters, tran, destroy, echo) are passed over; any other line is an
#	error.  Results: {statements closer}.
proc ::minmax::Block {var} {
    upvar 1 $var lines
    set out {}
    while {[llength $lines]} {
	set line [string trim [lindex $lines 0]]
	set lines [lrange $lines 1 end]
	if {$line in {end else}} {
	    return [list $out $line]
	} elseif {[regexp {^while (.+)$} $line -> c]} {
	    lassign [Block lines] body
	    lappend out [list while $c $body]
	} elseif {[regexp {^if (.+)$} $line -> c]} {
	    lassign [Block lines] then closer
	    set else {}
	    if {$closer eq "else"} {
		lassign [Block lines] else
	    }
	    lappend out [list if $c $then $else]
	} elseif {[regexp {^let (\w+) = (.+)$} $line -> n e]} {
	    lappend out [list let $n $e]
	} elseif {[regexp {^meas tran (tr_[rf]) } $line -> n]} {
	    lappend out [list meas $n]
	} elseif {[regexp {^set (\w+) = "\$&(\w+)"$} $line -> n from]} {
	    lappend out [list let $n $from]
	} elseif {[regexp {^alter cload_\w+ = \$&(\w+)$} $line -> n]} {
	    lappend out [list load $n]
	} elseif {[regexp {^print (\w+)$} $line -> n]} {
	    lappend out [list print $n]
	} elseif {$line ne "" && ![regexp {^(\*|alter @|alter cload_\w+ = [0-9]|tran |destroy all$|echo )} $line]} {
	    error "bisection reader: no such line: $line"
	}
    }
    list $out {}
}

# ::minmax::Expr --  an ngspice expression of the block, evaluated.
proc ::minmax::Expr {e} {
    variable v
    set e [string map {ln( log( { gt } { > } { | } { || }} $e]
    regsub -all {\$?\m([A-Za-z_]\w*)\M(?!\s*\()} $e {$::minmax::v(\1)} e
    expr $e
}

# ::minmax::Exec --  runs statements; model is called with the edge (r
# or f) and the load (F) and gives the output transition (s).
proc ::minmax::Exec {stmts model} {
    variable v
    foreach s $stmts {
	switch -- [lindex $s 0] {
	    let { set v([lindex $s 1]) [Expr [lindex $s 2]] }
	    while {
		while {[Expr [lindex $s 1]]} {
		    Exec [lindex $s 2] $model
		}
	    }
	    if {
		if {[Expr [lindex $s 1]]} {
		    Exec [lindex $s 2] $model
		} else {
		    Exec [lindex $s 3] $model
		}
	    }
	    meas { set v([lindex $s 1]) [{*}$model [string index [lindex $s 1] end] $v(@load)] }
	    load { set v(@load) $v([lindex $s 1]) }
	    print { lappend v(@printed) [lindex $s 1] $v([lindex $s 1]) }
	}
    }
}

# ::minmax::Run --  a control block run on a model: what it printed.
proc ::minmax::Run {block model} {
    variable v
    array unset v
    set v(@printed) {}
    set lines [split $block \n]
    lassign [Block lines] stmts
    Exec $stmts $model
    return $v(@printed)
}

# ::minmax::Linear --  a model: edge e's transition reaches limit at load at($e).
proc ::minmax::Linear {limit at e c} {
    expr {$limit * $c / [dict get $at $e]}
}

namespace eval ::minmax {
    variable kit [::uscal::kit::load sky130A]
    variable cond [::uscal::kit::conditions $kit tt_025C_1v80]
    variable nand [::uscal::cells::load [::uscal::cells::path sky130A usc_nand2_2]]
}

foreach {name rise fall} {rise-first 1e-13 2e-13 fall-first 2e-13 1e-13} {
    test minmax-2.3-$name "the max_capacitance deck's bisection: the lower end of its last interval, at most the load where the first edge passes the limit and within the resolution of it ($name)" -body {
	set arcs [::uscal::arcs::of_cell $::minmax::nand]
	lassign [::uscal::deck::cell $::minmax::kit $::minmax::cond $::minmax::nand \
	    $arcs [lrepeat [llength $arcs] {{0.01 1.5} {0.0005 0.295725}}] {} {max_capacitance}] \
	    deck points extras
	set i [dict get [lindex $extras 0] i]
	if {![regexp "\n(\\* point $i: max_capacitance .*?\nprint maxcap)\n" $deck -> block]} {
	    error "no max_capacitance block for point $i"
	}
	set limit [expr {[dict get $::minmax::cond max_transition] * [dict get $::minmax::cond time_scale]
	    * [dict get $::minmax::cond derate]}]
	set printed [::minmax::Run $block [list ::minmax::Linear $limit [dict create r $rise f $fall]]]
	set c [dict get $printed maxcap]
	set first [expr {min($rise, $fall)}]
	list [dict keys $printed] [expr {$c <= $first}] \
	    [expr {$c >= $first / (1 + [dict get $::minmax::kit max_cap_resolution])}]
    } -result {maxcap 1 1}
}

foreach {name pairs} {
    12 {{Y 0.3} {Y 0.2}}
    21 {{Y 0.2} {Y 0.3}}
} {
    test minmax-2.4-$name "an output's max_capacitance: the least of its arcs' searches, not the greatest, per pin (order $name)" -body {
	set two [expr {$name eq "12" ? {{X 0.5} {Y 0.3} {X 0.4} {Y 0.2}}
	    : {{Y 0.2} {X 0.4} {Y 0.3} {X 0.5}}}]
	list [::uscal::char::pin_maxcaps $pairs] \
	    [dict get [::uscal::char::pin_maxcaps $two] X] [dict get [::uscal::char::pin_maxcaps $two] Y] \
	    [::uscal::char::pin_maxcaps {}]
    } -result {{Y 0.2} 0.4 0.2 {}}
}

# ::minmax::specLib --
#	The sample library's header with one cell c: input A (max_transition
#	1.5, default_max_transition), output Y (max_capacitance 0.2) and a
#	timing group A -> Y at slews 0.5, 1.5 and loads 0.1, 0.3 whose
#	rise_transition and fall_transition rows at slew 1.5 are given: at
#	load 0.2 each reads the mean of its row.
namespace eval ::minmax {
    variable sampleText [::uscal::util::readfile [file join $::uscal::test::cases uscal_sample.lib]]
    variable sampleHead [string range $sampleText 0 \
	[expr {[string first "\n    cell (" $sampleText] - 1}]]
}
proc ::minmax::specLib {rise fall} {
    variable sampleHead
    set t {}
    foreach {tab row} [list cell_rise {0.3 0.4} rise_transition $rise fall_transition $fall] {
	append t [table $tab {0.5 1.5} {0.1 0.3} [list {0.1 0.2} $row]] "\n"
    }
    set cell [format {
    cell ("c") {
	pin ("A") { direction : "input"; max_transition : 1.5; }
	pin ("Y") { direction : "output"; max_capacitance : 0.2;
	    timing () { related_pin : "A"; timing_sense : "negative_unate";
		%s } }
    }} $t]
    return "$sampleHead$cell\n\}\n"
}

foreach {name order} {rise-larger {a b} fall-larger {b a}} {
    test minmax-2.5-$name "spec check: an output's transition at max_capacitance is the larger of rise_transition and fall_transition, not the smaller ($name)" -body {
	set h [::spec::Header $::minmax::sampleText]
	# The larger at the limit, the smaller at half of it; then the
	# larger at 0.9 of it.
	lmap {a b} {{1.0 2.0} {0.5 1.0} {0.6 1.2} {0.5 1.0}} {
	    set rows [dict create a $a b $b]
	    ::spec::ProblemsOf [::minmax::specLib [dict get $rows [lindex $order 0]] \
		[dict get $rows [lindex $order 1]]] $h
	}
    } -result {{} {{cell c pin Y max_capacitance: 0.2, where its transition at the related pin's max_transition (1.5) is 0.9, not within 5 % of default_max_transition 1.5000000000}}}
}

# --- 3. the hold-out proof ---------------------------------------------------------

# Direct cell_rise {{1 2} {3 4}} ns; predicted off at (0, 1) and (1, 0)
# by 0.3 and 0.8 times the bound (5 %: 0.1 and 0.15 ns), and the other
# way round.
foreach {name d01 d10 want} {
    12 0.03 0.12 {0.800000 {1 0 3.12 3.0}}
    21 0.08 0.045 {0.800000 {0 1 2.08 2.0}}
} {
    test minmax-3.1-$name "hold-out: a table's worst point is its largest error, not its least (order $name)" -body {
	set direct [::minmax::lib [::minmax::cellLib {{1.0 2.0} {3.0 4.0}}]]
	set pred [::minmax::lib [::minmax::cellLib [list [list 1.0 [expr {2.0 + $d01}]] \
	    [list [expr {3.0 + $d10}] 4.0]]]]
	set e [lindex [::uscal::holdout::compare $pred $direct 1e-9] 0]
	list [format %.6f [dict get $e worst]] [lmap x [dict get $e at] {format %.6g $x}]
    } -result [list [lindex $want 0] [lmap x [lindex $want 1] {format %.6g $x}]]
}

# ::minmax::entry --  a hold-out comparison entry.
proc ::minmax::entry {table related worst} {
    dict create cell c pin Y related $related sense negative_unate when {} \
	table $table worst $worst at [list 0 1 1.1 1.0] points 4
}

namespace eval ::minmax {
    variable small [entry cell_rise A 0.4]
    variable large [entry cell_fall B 1.3]
    variable cap [entry capacitance {} 5.0]
}

foreach {name order} {12 {small large cap} 21 {cap large small}} {
    test minmax-3.2-$name "hold-out: the worst entry is the largest, named by its arc; the kinds asked for only (order $name)" -body {
	set cmp [lmap n $order {set ::minmax::$n}]
	set w [::uscal::holdout::worst $cmp]
	set c [::uscal::holdout::worst $cmp {capacitance}]
	list [dict get $w worst] [dict get $w related] [dict get $w table] [dict get $c worst] \
	    [::uscal::holdout::worst $cmp {leakage_power}]
    } -result {1.3 B cell_fall 5.0 {}}

    test minmax-3.3-$name "hold-out report: per cell and table the worst of its groups (order $name)" -body {
	set a [::minmax::entry cell_rise A 0.4]
	set b [::minmax::entry cell_rise B 1.3]
	set cmp [expr {$name eq "12" ? [list $a $b] : [list $b $a]}]
	lindex [split [::uscal::report::holdout [list [list x plain $cmp]]] \n] 2
    } -result {| x | plain | c | cell_rise | 2 | 1.300 | (0, 1): 1.1 / 1 |}

    test minmax-3.4-$name "scale proof report: per point and kind the worst over the variants and their entries, not the least (order $name)" -body {
	set lo [list [::minmax::entry cell_rise A 0.4] [::minmax::entry cell_fall A 0.1] \
	    [::minmax::entry rise_power A 0.2] [::minmax::entry leakage_power {} 0.9]]
	set hi [list [::minmax::entry cell_fall A 0.2] [::minmax::entry cell_rise A 1.3] \
	    [::minmax::entry rise_power A 0.7] [::minmax::entry leakage_power {} 0.1]]
	set cmp [expr {$name eq "12" ? [dict create plain $lo extracted $hi]
	    : [dict create extracted $hi plain $lo]}]
	set proof [list [dict create corner x vdd 1.5 temp 30 cmp $cmp \
	    scale [dict create samples {a b c} sims 30]]]
	lindex [split [::uscal::scaleproof::report $proof] \n] 2
    } -result {| x | 1.5 | 30 | 3 | 30 | 1.300 | 0.000 | 0.700 | 0.900 | 0.000 |}
}

test minmax-3.5 {the bound of an error: the larger of 5 % and the floor, where 5 % is larger and where the floor is} -body {
    list [format %.4f [::uscal::crossval::units 0.10501 0.1 0.05 0.002]] \
	[format %.4f [::uscal::crossval::units 0.01199 0.01 0.05 0.002]]
} -result {1.0020 0.9950}

# --- 4. the playback -------------------------------------------------------------

# ::minmax::group --  a timing group A -> Y (positive_unate) of one
# point, slew 0.1 and load 0.01, its four tables' values given.
proc ::minmax::group {cr rt cf ft} {
    set t {}
    foreach {tab x} [list cell_rise $cr rise_transition $rt cell_fall $cf fall_transition $ft] {
	append t [format {%s (t) { index_1 ("0.1"); index_2 ("0.01"); values ("%s"); } } $tab $x]
    }
    set lib [lib "library (l) { cell (c) { pin (Y) { direction : output; timing () {\
	related_pin : \"A\"; timing_sense : positive_unate; $t } } } }"]
    lindex [::uscal::liberty::timing_groups [lindex [::uscal::liberty::find_groups $lib cell] 0]] 2
}

# ::minmax::sims --  one point's measures: delays and transitions (ns).
proc ::minmax::sims {dr tr df tf} {
    dict create values [dict create level_r 1.8 level_f 0.0 delay_r [expr {$dr * 1e-9}] \
	trans_r [expr {$tr * 1e-9}] delay_f [expr {$df * 1e-9}] trans_f [expr {$tf * 1e-9}]] \
	failures {}
}

foreach {name first second} {12 {2.0 0.3 1.5 0.6} {1.0 0.5 1.0 0.4} 21 {1.0 0.5 1.0 0.4} {2.0 0.3 1.5 0.6}} {
    test minmax-4.1-$name "playback: a group without when is judged against the greatest simulated value over its states, not the least (order $name)" -body {
	set cond [dict create vdd 1.8 time_scale 1e-9 derate 1.0]
	set kit [dict create settle_tolerance 0.02]
	set arcs [lmap w {B !B} {
	    dict create cell c related A pin Y timing_sense positive_unate \
		side [dict create B [expr {$w eq "B"}]] when $w sdf_cond {}
	}]
	set t [::minmax::group 2.0 0.5 1.5 0.6]
	set res [dict create 0 [::minmax::sims {*}$first] 1 [::minmax::sims {*}$second]]
	set checks [::uscal::verify::Judge $cond $kit c $arcs $t {0 1} \
	    {{0 0 0.1 0.01} {1 1 0.1 0.01}} $res]
	lmap c $checks {
	    if {[string match level_* [dict get $c what]]} continue
	    list [dict get $c what] [format %.6g [dict get $c spice]] [dict get $c pass]
	}
    } -result {{cell_rise 2 1} {rise_transition 0.5 1} {cell_fall 1.5 1} {fall_transition 0.6 1}}
}

foreach {name odd} {first cell_rise last fall_transition} {
    test minmax-4.2-$name "playback grid: the indices most of a group's tables share, not the fewest (the odd table $name)" -body {
	set t {}
	foreach tab {cell_rise cell_fall rise_transition fall_transition} {
	    set s [expr {$tab eq $odd ? {0.2 0.6 1.2} : {0.1 0.5 1.0}}]
	    append t "[::minmax::table $tab $s {0.01 0.02 0.04} {{1 2 3} {1 2 3} {1 2 3}}] "
	}
	set lib [::minmax::lib "library (l) { cell (c) { pin (Y) { timing () {\
	    related_pin : \"A\"; timing_sense : positive_unate; $t } } } }"]
	::uscal::verify::Grid c Y A [lindex [::uscal::liberty::timing_groups \
	    [lindex [::uscal::liberty::find_groups $lib cell] 0]] 2]
    } -result {{0.1 0.5 1.0} {0.01 0.02 0.04}}
}

test minmax-4.3 {playback tolerance: the larger of 5 % and 2 ps, where 5 % is larger and where 2 ps is} -body {
    lmap {lib spice} {1.0499 1.0 0.0119 0.01} {
	lassign [::uscal::verify::within $lib $spice 1e-9] pass tol
	list $pass [format %.6g $tol]
    }
} -result {{1 0.05} {1 0.002}}

# --- 5. the reference proof ------------------------------------------------------

foreach {name errs} {12 {0.1 -0.3 0.05} 21 {0.05 -0.3 0.1}} {
    test minmax-5.1-$name "reference proof: the worst error is the largest absolute one, a negative one too, and the report's worst column shows it (order $name)" -body {
	set c [dict create cell c table cell_rise arcs 1 errors $errs \
	    median [::uscal::util::median [lmap e $errs {expr {abs($e)}}]]]
	list [::uscal::reference::worst $errs] \
	    [lindex [split [::uscal::report::verdicts [list $c] 0.25] \n] 2]
    } -result {0.3 {| c | cell_rise | 1 | 10.0 % | 30.0 % | 3 | 25 % | within |}}
}

# --- 6. the resampling and the design --------------------------------------------

foreach {name pts} {
    12 {{0.5 0.5} {0.9 0.5} {0.5 0.7}}
    21 {{0.5 0.5} {0.5 0.7} {0.9 0.5}}
} {
    test minmax-6.1-$name "resampling: the radius is half the distance to the nearest other sample, not the farthest (order $name)" -body {
	format %.6f [::uscal::resample::radius $pts 0]
    } -result 0.100000
}

foreach {name order} {12 {0 1} 21 {1 0}} {
    test minmax-6.2-$name "leave-one-out: a sample's score is its worst error over the table responses; per arc the median and the worst (order $name)" -body {
	set resp [list [list {plain c 0 cell_rise 0 0}] [list {plain c 0 cell_fall 0 0}] \
	    [list {plain c 0 cap 0 0}]]
	set errs {{0.2 1.5 0.1} {0.9 0.3 0.4}}
	set resp [concat [lmap k $order {lindex $resp $k}] [lrange $resp 2 2]]
	set errs [lmap k $order {lindex $errs $k}]
	::uscal::scale::Judge $resp $errs 3 1.0
    } -result {{0.9 1.5 0.4} {{plain c 0} {0.35 1.5 1}}}
}

foreach {name score want} {
    12 {0.5 2.0 1.2 0.1 1.0} {{1 2.0} {2 1.2}}
    21 {0.5 1.2 2.0 0.1 1.0} {{2 2.0} {1 1.2}}
} {
    test minmax-6.5-$name "resampling: the flagged samples are those over the threshold, the worst first, not the least (order $name)" -body {
	::uscal::scale::flagged $score 1.0
    } -result $want
}

test minmax-6.3 {design: a set's smallest distance between two points, whatever their order} -body {
    set pts {{0.0 0.0} {0.3 0.4} {1.0 1.0}}
    list [format %.6f [::uscal::design::min_distance $pts]] \
	[format %.6f [::uscal::design::min_distance [lreverse $pts]]]
} -result {0.500000 0.500000}

test minmax-6.4 {design: of more tries, the one whose smallest distance is the greatest is kept (never less than fewer tries keep, and more at some count)} -body {
    set mds [lmap tries {1 2 3 4 5 6 7 8} {
	::uscal::design::min_distance [::uscal::design::lhs 6 2 11 $tries]
    }]
    set up 0
    set down 0
    foreach a [lrange $mds 0 end-1] b [lrange $mds 1 end] {
	incr up [expr {$b > $a}]
	incr down [expr {$b < $a}]
    }
    list [expr {$up > 0}] $down
} -result {1 0}

# --- 8. the independent check and the stimulus report ---------------------------

source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
namespace eval ::stimulus {}
source [file join $::uscal::root reports stimulus_report.tcl]

foreach {name vs} {12 {1.02 0.96} 21 {0.96 1.02}} {
    test minmax-8.1-$name "independent check: a table's worst is its largest relative error, a negative one too, named where (order $name)" -body {
	set failures {}
	set worst {}
	foreach v $vs {
	    ::uscal::indep::Check failures worst time cell_rise 1.0 $v "at $v" "at $v"
	}
	list [lmap x [dict get $worst cell_rise] {
	    expr {[string is double -strict $x] ? [format %.6g $x] : $x}
	}] [llength $failures]
    } -result {{-0.04 -0.04 {at 0.96}} 1}

    test minmax-8.2-$name "stimulus report: a table's worst error is its largest absolute relative error (order $name)" -body {
	set ours [expr {$name eq "12" ? {{1.1 1.02} {2.0 1.0}} : {{1.0 1.02} {2.0 1.1}}}]
	set e [::stimulus::errors $ours {{1.0 1.0} {2.0 1.0}}]
	list [format %.6g [dict get $e worst]] [format %.6g [dict get $e median]]
    } -result {0.1 0.01}
}

test minmax-8.3 {independent check tolerance on time: the larger of 3 % and 1 ps, where 3 % is larger and where 1 ps is} -body {
    list [::uscal::indep::within time 1.0 1.0299] [::uscal::indep::within time 0.01 0.0109] \
	[expr {[::uscal::indep::within time 1.0 1.0301] ne ""}] \
	[expr {[::uscal::indep::within time 0.01 0.0111] ne ""}]
} -result {{} {} 1 1}

# --- 7. the planted swaps ---------------------------------------------------------

# patch -> the tests it must turn red, and they alone.
namespace eval ::minmax {
    variable faults {
	minmax_libbuild_largest.patch {minmax-1.1-12 minmax-1.1-21}
	minmax_max_transition.patch {minmax-2.1-12 minmax-2.1-21}
	minmax_cap_guess.patch {minmax-2.2-fall-larger minmax-2.2-rise-larger}
	minmax_maxcap_lower_end.patch {minmax-2.3-fall-first minmax-2.3-rise-first}
	minmax_holdout_worst.patch {minmax-3.2-12 minmax-3.2-21 minmax-3.3-12 minmax-3.3-21
	    minmax-3.4-12 minmax-3.4-21}
	minmax_holdout_table.patch {minmax-3.1-12 minmax-3.1-21}
	minmax_scaleproof_variants.patch {minmax-3.4-12 minmax-3.4-21}
	minmax_crossval_bound.patch {minmax-3.1-12 minmax-3.1-21 minmax-3.5}
	minmax_verify_states.patch {minmax-4.1-12 minmax-4.1-21}
	minmax_reference_worst.patch {minmax-5.1-12 minmax-5.1-21}
	minmax_resample_radius.patch {minmax-6.1-12 minmax-6.1-21}
	minmax_loo_score.patch {minmax-6.2-12 minmax-6.2-21}
	minmax_pin_maxcaps.patch {minmax-2.4-12 minmax-2.4-21}
	minmax_scale_flagged.patch {minmax-6.5-12 minmax-6.5-21}
	minmax_spec_transition.patch {minmax-2.5-fall-larger minmax-2.5-rise-larger}
    }
}

# ::minmax::tree --
#	A copy of the tree, tests/ included, with a patch of tests/faults/
#	applied: a patch of the project's code through patched_tree, the
#	tests copied after; a patch of the tests' own checkers (its files
#	under tests/) to a copy of everything but build/, tests included.
#	Results: the copy's root.  Errors: a patch that does not apply,
#	naming it.
proc ::minmax::tree {patch name} {
    set p [file join $::uscal::root tests faults $patch]
    if {![regexp -line {^\+\+\+ b/tests/} [::uscal::util::readfile $p]]} {
	set d [::uscal::test::patched_tree $patch $name]
	file copy [file join $::uscal::root tests] [file join $d tests]
	return $d
    }
    set d [::uscal::test::dir $name]
    foreach f [glob -directory $::uscal::root -tails *] {
	if {$f ne "build"} {
	    file copy [file join $::uscal::root $f] [file join $d $f]
	}
    }
    if {[catch {exec patch -p1 --batch --forward -s -d $d -i $p 2>@1} msg]} {
	return -code error "patch $patch does not apply to the tree: $msg"
    }
    return $d
}

# ::minmax::inner --
#	This file run by tests/all.tcl in a copy of the tree with a patch
#	applied (tree).  Results: {failed-tests passed failed} from its
#	output, the failed tests sorted.  Errors: a patch that does not
#	apply, naming it; output without the closing count.
proc ::minmax::inner {patch} {
    set d [tree $patch minmax-[file rootname $patch]]
    set out [::uscal::test::dir minmax-[file rootname $patch]-out]
    catch {exec env -u USCAL_SHARED USCAL_MINMAX_INNER=1 USCAL_TEST_OUT=$out \
	[info nameofexecutable] [file join $d tests all.tcl] minmax.test 2>@1} text
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
	error "$patch: the run in the copy printed no closing count:\n$text"
    }
    set names [lmap {- n} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set n}]
    list [lsort $names] $passed $failed
}

if {![info exists ::env(USCAL_MINMAX_INNER)]} {
    dict for {patch want} $::minmax::faults {
	test minmax-7-$patch "$patch, applied to a copy: exactly [join $want {, }] fail, every other test of this file passes" -body {
	    lassign [::minmax::inner $patch] names passed failed
	    list $names [expr {$failed == [llength $names]}] [expr {$passed > 20}]
	} -result [list [lsort $want] 1 1]
    }

    test minmax-7.1 {a patch that no longer applies fails, naming the patch} -body {
	set d [::uscal::test::dir minmax-stale]
	set p [file join $::uscal::root tests faults minmax_libbuild_largest.patch]
	set text [string map {{max($a, $b)} {max($b, $a)}} [::uscal::util::readfile $p]]
	if {$text eq [::uscal::util::readfile $p]} {
	    error "the stale copy is the patch itself"
	}
	::uscal::util::writefile [file join $d stale.patch] $text
	::uscal::test::patched_tree [file join $d stale.patch] minmax-stale-tree
    } -returnCodes error -match glob -result {patch *stale.patch does not apply to the tree: *}

    test minmax-7.2 {the swap patches open by saying they are deliberate test bugs, and each is listed here} -body {
	list [lmap p [dict keys $::minmax::faults] {
	    string match -nocase "*deliberate test bug*" [join [lrange [split \
		[::uscal::util::readfile [file join $::uscal::root tests faults $p]] \n] 0 4] " "]
	}] [lsort [lmap f [glob -directory [file join $::uscal::root tests faults] -tails minmax_*.patch] {set f}]] 
    } -result [list [lrepeat [dict size $::minmax::faults] 1] [lsort [dict keys $::minmax::faults]]]
}

cleanupTests
