# cover_check.tcl --
#
#	The coverage of the independent check (tests/cover.test): what the
#	coverage decks tests/cases/indep/cover_<cell>.sp measure (their
#	timing rows read by indep_check.tcl, the others by indep_power.tcl),
#	the comparisons those files do not make, and the list of what was
#	compared against every entry of a library.
#
#	Comparisons made here, per cell and variant:
#	  - a timing group without `when' over several sensitising states
#	    against the largest of the deck's values over those states, at
#	    each point the deck measured them all (3 % or 1 ps; a point of
#	    one state alone is its conditional group's, and the coverage
#	    asks the group without `when' for its own points);
#	  - an internal_power group without `when' against the mean over the
#	    states of its related pin (3 %), the library's input energy of
#	    that pin taken off each state's value where the row says "lib";
#	  - max_capacitance: the deck's bracket [low, high] of the limit
#	    (at low every arc's transition at max_transition within
#	    default_max_transition and the largest within 3 % of it, at high
#	    = 1.03 low the largest past it) and the library's value within
#	    3 % of the bracket: 0.97 low to 1.03 high.
#
#	Every comparison names the entry it read (indep::entry_key); the
#	coverage (missing) asks every entry of the library for at least
#	three points of each table: a grid corner, an interior point off
#	the diagonal and the point where its rise and fall tables differ
#	most; a scalar once.  Sourced after indep_check.tcl and
#	indep_power.tcl.

namespace eval ::uscal::cover {
    variable rel_tol 0.03
    variable past 1.03
    # The tables of a timing group and of an internal_power group, in
    # rise/fall pairs.
    variable pairs {
	cell_rise cell_fall cell_fall cell_rise
	rise_transition fall_transition fall_transition rise_transition
	rise_power fall_power fall_power rise_power
    }
}

# ::uscal::cover::Family --  a row's key without its state: the arc and
#	the point.

proc ::uscal::cover::Rows {rows variant kind} {
    lmap r $rows {
	expr {[dict get $r variant] eq $variant
	      && (![dict exists $r kind] || [dict get $r kind] eq $kind) ? $r : [continue]}
    }
}

# ::uscal::cover::states_compare --
#
#	The groups without `when' against the deck's states.  Arguments:
#	library tree, cell, variant, timing rows (indep::rows) and their
#	values (indep::measured), power rows (indepp::rows) and their values
#	(indepp::measured).  Results: {failures compared}.

proc ::uscal::cover::states_compare {lib cell variant trows tvalues prows pvalues} {
    set failures {}
    set compared {}
    if {[catch {::uscal::liberty::cell $lib $cell} cg]} {
	return [list [list "$cell: not in the library ($cg)"] {}]
    }
    # Timing: rows with a `when', by arc and point.
    set fam {}
    foreach r [Rows $trows $variant timing] {
	if {[dict get $r when] eq ""} {
	    continue
	}
	dict lappend fam [list [dict get $r related] [dict get $r pin] [dict get $r sense] \
	    [dict get $r k1] [dict get $r k2] [dict get $r slew] [dict get $r load]] $r
    }
    dict for {key rs} $fam {
	lassign $key rel pin sense k1 k2 slew load
	set arc "$cell $rel->$pin $sense (no when)"
	set where "$arc at (index_1\[$k1\] $slew ns, index_2\[$k2\] $load pF), $variant"
	set g [::uscal::liberty::timing_match $cg $pin $rel $sense ""]
	if {$g eq ""} {
	    lappend failures "$where: no timing group with related_pin $rel,\
		timing_sense $sense and no when"
	    continue
	}
	# Only where the deck measured every state of the library's
	# conditional groups (a point of one state's own is its group's).
	set whens [lsort -unique [lmap r $rs {dict get $r when}]]
	if {$whens ne [ConditionalWhens $cg $pin $rel $sense]} {
	    continue
	}
	foreach t {cell_rise cell_fall rise_transition fall_transition} {
	    set vals {}
	    foreach r $rs {
		set id [dict get $r id]
		if {[dict exists $tvalues $id $t]} {
		    lappend vals [list [dict get $tvalues $id $t] [dict get $r when]]
		}
	    }
	    if {[llength $vals] != [llength $rs]} {
		lappend failures "$where: $t: the deck gave no value for every state"
		continue
	    }
	    lassign [lindex [lsort -real -decreasing -index 0 $vals] 0] ref state
	    if {[catch {::uscal::indep::TableAt $g $t [lindex $rs 0]} v]} {
		lappend failures "$where: $t: $v"
		continue
	    }
	    set bad [::uscal::indep::within time $ref $v]
	    if {$bad ne ""} {
		lappend failures [format "%s: %s library %.6g ns, largest of the deck's\
		    states %.6g ns (when %s): %s" $where $t $v $ref $state $bad]
	    }
	    lappend compared [::uscal::indep::entry_key timing $rel $pin $sense "" $t $k1,$k2]
	}
    }
    # Internal power: rows by related pin and point, every state.
    set fam {}
    foreach r [Rows $prows $variant internal] {
	if {[dict get $r when] eq ""} {
	    continue
	}
	dict lappend fam [list [dict get $r related] [dict get $r pin] \
	    [dict get $r k1] [dict get $r k2] [dict get $r slew] [dict get $r load]] $r
    }
    dict for {key rs} $fam {
	lassign $key rel pin k1 k2 slew load
	set where "$cell pin $pin internal_power $rel->$pin (no when) at\
	    (index_1\[$k1\] $slew ns, index_2\[$k2\] $load pF), $variant"
	set pg [lindex [::uscal::liberty::find_groups $cg pin $pin] 0]
	set g [expr {$pg eq "" ? "" : [::uscal::indepp::PowerGroup $pg $rel ""]}]
	if {$g eq ""} {
	    lappend failures "$where: no internal_power group with related_pin $rel and no when"
	    continue
	}
	set whens [lsort -unique [lmap r $rs {dict get $r when}]]
	set lib [lsort [lmap w [PowerWhens $pg $rel] {expr {$w eq "" ? [continue] : $w}}]]
	if {[lsort [lmap w $whens {::uscal::indepp::Terms $w}]] ne [lsort [lmap w $lib {::uscal::indepp::Terms $w}]]} {
	    continue
	}
	foreach t {rise_power fall_power} {
	    set sum 0.0
	    set n 0
	    foreach r $rs {
		set id [dict get $r id]
		if {![dict exists $pvalues $id $t]} {
		    continue
		}
		set x [dict get $pvalues $id $t]
		if {[dict get $r input] eq "lib"} {
		    if {[catch {::uscal::indepp::InputEnergy $cg $r} add]} {
			lappend failures "$where: $add"
			continue
		    }
		    set x [expr {$x - [dict get $add $t]}]
		}
		set sum [expr {$sum + $x}]
		incr n
	    }
	    if {$n != [llength $rs]} {
		lappend failures "$where: $t: the deck gave no value for every state"
		continue
	    }
	    set ref [expr {$sum / $n}]
	    if {[catch {::uscal::indepp::PowerAt $g $t [lindex $rs 0] 2} v]} {
		lappend failures "$where: $t: $v"
		continue
	    }
	    set bad [::uscal::indepp::within $ref $v pJ]
	    if {$bad ne ""} {
		lappend failures [format "%s: %s library %.6g pJ, mean of the deck's %d\
		    states %.6g pJ: %s" $where $t $v $n $ref $bad]
	    }
	    lappend compared [::uscal::indep::entry_key internal $pin $rel "" $t $k1,$k2]
	}
    }
    list $failures $compared
}

# ConditionalWhens --  the sorted `when's of the conditional timing
#	groups of an arc and sense.

proc ::uscal::cover::ConditionalWhens {cg pin rel sense} {
    set out {}
    foreach {p r t} [::uscal::liberty::timing_groups $cg] {
	set w [::uscal::liberty::attr_value $t when {}]
	if {$p eq $pin && $r eq $rel && $w ne ""
		&& [::uscal::liberty::attr_value $t timing_sense {}] eq $sense} {
	    lappend out $w
	}
    }
    lsort $out
}

proc ::uscal::cover::PowerWhens {pg rel} {
    lmap g [::uscal::liberty::find_groups $pg internal_power] {
	if {[::uscal::liberty::attr_value $g related_pin {}] ne $rel} {
	    continue
	}
	::uscal::liberty::attr_value $g when {}
    }
}

# ::uscal::cover::limit_verdict --
#
#	The gate on max_capacitance against a bracket.  Arguments: the
#	limit (ns), low and high (pF), the transitions at low and at high
#	(dictionaries name -> ns), the library's value (pF).  Results: a
#	list of problems: the deck's bracket does not hold (a transition
#	at low past the limit, the largest there more than 3 % below it,
#	the largest at high not past it), or the library's value outside
#	0.97 low to 1.03 high.

proc ::uscal::cover::limit_verdict {limit low high at over stated} {
    variable rel_tol
    set out {}
    set top {}
    dict for {name t} $at {
	if {$t > $limit} {
	    lappend out [format "the deck's bracket: %s at %.6g pF: %.6g ns, past\
		default_max_transition %g ns" $name $low $t $limit]
	}
	if {$top eq "" || $t > [lindex $top 1]} {
	    set top [list $name $t]
	}
    }
    lassign $top name t
    if {$t eq "" || $t < (1 - $rel_tol) * $limit} {
	lappend out [format "the deck's bracket: the largest transition at %.6g pF\
	    is %s ns (%s), more than 3 %% below default_max_transition %g ns" \
	    $low $t $name $limit]
    }
    set top {}
    dict for {name t} $over {
	if {$top eq "" || $t > [lindex $top 1]} {
	    set top [list $name $t]
	}
    }
    lassign $top name t
    if {$t eq "" || $t <= $limit} {
	lappend out [format "the deck's bracket: the largest transition at %.6g pF\
	    is %s ns (%s), not past default_max_transition %g ns" $high $t $name $limit]
    }
    if {$stated < (1 - $rel_tol) * $low || $stated > (1 + $rel_tol) * $high} {
	lappend out [format "max_capacitance library %.6g pF, deck's bracket %.6g to\
	    %.6g pF: %+.2f %%, limit 3 %%" $stated $low $high \
	    [expr {$stated < $low ? 100.0 * ($stated - $low) / $low
		   : 100.0 * ($stated - $high) / $high}]]
    }
    return $out
}

# ::uscal::cover::limit_check --
#
#	A library's max_capacitance against the limit rows of a deck.
#	Arguments: library tree, cell, variant, rows (indepp::rows),
#	values (indepp::measured).  Each row's slew must be its related
#	pin's max_transition.  Results: {failures compared}.

proc ::uscal::cover::limit_check {lib cell variant rows values} {
    set failures {}
    set compared {}
    if {[catch {::uscal::liberty::cell $lib $cell} cg]} {
	return [list [list "$cell: not in the library ($cg)"] {}]
    }
    set limit [::uscal::liberty::attr_value $lib default_max_transition {}]
    set bypin {}
    foreach r [Rows $rows $variant limit] {
	if {[dict get $r cell] eq $cell} {
	    dict lappend bypin [dict get $r pin] $r
	}
    }
    dict for {pin rs} $bypin {
	set where "$cell pin $pin max_capacitance, $variant"
	set at {}
	set over {}
	set lows [lsort -unique -real [lmap r $rs {dict get $r low}]]
	set highs [lsort -unique -real [lmap r $rs {dict get $r high}]]
	if {[llength $lows] != 1 || [llength $highs] != 1} {
	    lappend failures "$where: the deck's rows give several brackets"
	    continue
	}
	foreach r $rs {
	    set rel [dict get $r related]
	    set rp [lindex [::uscal::liberty::find_groups $cg pin $rel] 0]
	    set mt [expr {$rp eq "" ? "" : [::uscal::liberty::attr_value $rp max_transition {}]}]
	    if {![string is double -strict $mt] || abs($mt - [dict get $r slew]) > 1e-6 * $mt} {
		lappend failures "$where: the deck's slew [dict get $r slew] ns ($rel->$pin)\
		    is not pin $rel's max_transition ($mt)"
	    }
	    set m [expr {[dict exists $values [dict get $r id]] ? [dict get $values [dict get $r id]] : {}}]
	    set neg [expr {[dict get $r sense] eq "negative_unate"}]
	    foreach s {r f} out [expr {$neg ? {fall rise} : {rise fall}}] {
		set name "$rel->$pin [dict get $r side] ${out}_transition"
		if {[dict exists $m l_$s]} {
		    dict set at $name [dict get $m l_$s]
		}
		if {[dict exists $m h_$s]} {
		    dict set over $name [dict get $m h_$s]
		}
	    }
	}
	set pg [lindex [::uscal::liberty::find_groups $cg pin $pin] 0]
	set stated [expr {$pg eq "" ? "" : [::uscal::liberty::attr_value $pg max_capacitance {}]}]
	if {![string is double -strict $stated]} {
	    lappend failures "$where: no max_capacitance"
	    continue
	}
	if {![string is double -strict $limit]} {
	    lappend failures "$where: the library has no default_max_transition"
	    continue
	}
	foreach p [limit_verdict $limit [lindex $lows 0] [lindex $highs 0] $at $over $stated] {
	    lappend failures "$where: $p"
	}
	lappend compared [::uscal::indep::entry_key max_capacitance $pin]
    }
    list $failures $compared
}

# ::uscal::cover::entries --
#
#	Every entry of a cell in a library, as the coverage names them
#	(indep::entry_key without the point): each timing group's four
#	tables, each internal_power group's two, each leakage_power state,
#	cell_leakage_power, each input's three capacitances, each output's
#	max_capacitance.  Results: a list of {key dims diff}: dims 0 for a
#	scalar, 1 or 2 for a table; diff the point where its rise and fall
#	tables differ most ("i,j" or "k").

proc ::uscal::cover::entries {lib cell} {
    variable pairs
    set cg [::uscal::liberty::cell $lib $cell]
    set out {}
    foreach {pin rel t} [::uscal::liberty::timing_groups $cg] {
	set sense [::uscal::liberty::attr_value $t timing_sense {}]
	set when [::uscal::liberty::attr_value $t when {}]
	foreach {a b} [lrange $pairs 0 7] {
	    lappend out [list [Unpointed [::uscal::indep::entry_key timing $rel $pin $sense $when $a ""]] \
		2 [Diff $t $a $b]]
	}
    }
    foreach pg [::uscal::liberty::find_groups $cg pin] {
	set pin [::uscal::liberty::node_name $pg]
	set dir [::uscal::liberty::attr_value $pg direction {}]
	foreach g [::uscal::liberty::find_groups $pg internal_power] {
	    set rel [::uscal::liberty::attr_value $g related_pin {}]
	    set when [::uscal::liberty::attr_value $g when {}]
	    foreach {a b} [lrange $pairs 8 11] {
		set dims [expr {$rel eq "" ? 1 : 2}]
		lappend out [list [Unpointed [::uscal::indep::entry_key internal $pin $rel $when $a ""]] \
		    $dims [Diff $g $a $b]]
	    }
	}
	if {$dir eq "input"} {
	    foreach t {rise_capacitance fall_capacitance capacitance} {
		lappend out [list [::uscal::indep::entry_key capacitance $pin $t] 0 {}]
	    }
	} elseif {$dir eq "output"} {
	    lappend out [list [::uscal::indep::entry_key max_capacitance $pin] 0 {}]
	}
    }
    foreach g [::uscal::liberty::find_groups $cg leakage_power] {
	lappend out [list [::uscal::indep::entry_key leakage [::uscal::liberty::attr_value $g when {}]] 0 {}]
    }
    lappend out [list cell_leakage_power 0 {}]
    return $out
}

proc ::uscal::cover::Unpointed {key} {
    join [lrange [split $key " "] 0 end-1] " "
}

# Diff --  where tables a and b of a group differ most: "i,j" (2-D) or
#	"k" (1-D), "" without both.

proc ::uscal::cover::Diff {g a b} {
    set ta [lindex [::uscal::liberty::find_groups $g $a] 0]
    set tb [lindex [::uscal::liberty::find_groups $g $b] 0]
    if {$ta eq "" || $tb eq ""} {
	return ""
    }
    set best ""
    set bd -1
    set i 0
    foreach ra [::uscal::liberty::table_values $ta] rb [::uscal::liberty::table_values $tb] {
	set j 0
	foreach x $ra y $rb {
	    if {[string is double -strict $x] && [string is double -strict $y] && abs($x - $y) > $bd} {
		set bd [expr {abs($x - $y)}]
		set best [expr {[llength [::uscal::liberty::table_values $ta]] == 1 ? $j : "$i,$j"}]
	    }
	    incr j
	}
	incr i
    }
    return $best
}

# ::uscal::cover::missing --
#
#	What of a cell's library the comparisons did not read.  Arguments:
#	library tree, cell, the compared keys (the comparisons' lists
#	joined), and the grid's size (7; or {n1 n2}, the index_1 and
#	index_2 counts of a grid that is not square).  Results: a list of "<entry>:
#	<what is missing>", empty when every entry was compared: a scalar
#	once; a table at three points or more, among them a grid corner,
#	an interior point off the diagonal (a 1-D table: an interior
#	index) and the point where its rise and fall tables differ most.

proc ::uscal::cover::missing {lib cell compared {size 7}} {
    set pts {}
    foreach k $compared {
	set w [split $k " "]
	if {[lindex $w 0] in {timing internal}} {
	    dict lappend pts [join [lrange $w 0 end-1] " "] [lindex $w end]
	} else {
	    dict set pts $k {}
	}
    }
    set lasts [lmap n [lrange [concat $size $size] 0 1] {expr {$n - 1}}]
    set out {}
    foreach e [entries $lib $cell] {
	lassign $e key dims diff
	if {$dims == 0} {
	    if {![dict exists $pts $key]} {
		lappend out "$cell $key: not compared"
	    }
	    continue
	}
	set have [expr {[dict exists $pts $key] ? [lsort -unique [dict get $pts $key]] : {}}]
	set why {}
	if {[llength $have] < 3} {
	    lappend why "[llength $have] points, not 3"
	}
	set corner 0
	set inner 0
	foreach p $have {
	    set ij [split $p ,]
	    set edge [lmap x $ij last $lasts {
		expr {$x eq "" ? [break] : $x == 0 || $x == $last}
	    }]
	    if {[lsearch -exact $edge 0] < 0} {
		set corner 1
	    }
	    if {[lsearch -exact $edge 1] < 0 && ([llength $ij] == 1 || [lindex $ij 0] != [lindex $ij 1])} {
		set inner 1
	    }
	}
	if {!$corner} {
	    lappend why "no grid corner"
	}
	if {!$inner} {
	    lappend why [expr {$dims == 1 ? "no interior index" : "no interior point off the diagonal"}]
	}
	if {$diff ne "" && $diff ni $have} {
	    lappend why "not at $diff, where its rise and fall tables differ most"
	}
	if {[llength $why]} {
	    lappend out "$cell $key: [join $why {; }] (compared at: [expr {[llength $have] ? [join $have { }] : {none}}])"
	}
    }
    return $out
}

# ::uscal::cover::load --
#
#	The coverage deck of each cell: a dictionary cell -> {file text
#	trows prows}, the deck's timing rows (indep::rows) and its other
#	rows (indepp::rows).

proc ::uscal::cover::load {cells} {
    set out {}
    foreach n $cells {
	set f [file join $::uscal::test::cases indep cover_$n.sp]
	set text [::uscal::util::readfile $f]
	dict set out $n [dict create file $f text $text \
	    trows [::uscal::indep::rows $f $text] prows [::uscal::indepp::rows $f $text]]
    }
    return $out
}

# ::uscal::cover::jobs --
#
#	The runner's jobs of the coverage decks: each deck with models.sp
#	(the tt section), cell.sp (the plain netlist) and cell_x.sp (the
#	extracted one, renamed <cell>_x).  Arguments: the decks (load),
#	plain and extracted cells (name -> cell dictionary).

proc ::uscal::cover::jobs {decks plain extracted} {
    set out {}
    dict for {n d} $decks {
	lappend out [dict create id cover.$n deck [dict get $d text] files [dict create \
	    models.sp [::uscal::indep::model_line] \
	    cell.sp [dict get $plain $n netlist] \
	    cell_x.sp [::uscal::indep::rename_subckt [dict get $extracted $n netlist] \
		$n ${n}_x "extracted $n"]]]
    }
    return $out
}

# ::uscal::cover::measured --
#
#	What a coverage deck measured, from ngspice's output text, at the
#	deck's supply (V; 1.8 at the typical corner).  Results: {tvalues
#	pvalues errors}, errors naming the deck and the measure
#	(indep::measured, indepp::measured).

proc ::uscal::cover::measured {n deck text {vdd 1.8}} {
    set name "[file tail [dict get $deck file]] ($n)"
    set res [::uscal::indepp::parse $text]
    # The supply the thresholds, charges and energies are taken at.
    set saved [list $::uscal::indep::vdd $::uscal::indepp::vdd]
    set ::uscal::indep::vdd $vdd
    set ::uscal::indepp::vdd $vdd
    set code [catch {
	lassign [::uscal::indep::measured $name [dict get $deck trows] $res] tv e1
	lassign [::uscal::indepp::measured $name [dict get $deck prows] $res] pv e2
    } msg opts]
    lassign $saved ::uscal::indep::vdd ::uscal::indepp::vdd
    if {$code} {
	return -options $opts $msg
    }
    if {![string match *@@done* $text]} {
	lappend e2 "$name: ngspice's output does not end with the deck's @@done"
    }
    list $tv $pv [concat $e1 $e2]
}

# ::uscal::cover::check --
#
#	Every comparison of a coverage deck with one library.  Arguments:
#	library tree, cell, variant, deck (load), values (measured).
#	Results: {failures compared}: failures by check name (timing,
#	states, power, capacitance, limit), compared the keys of every
#	entry read.  A comparison that stops with an error is the error
#	under its check's name, prefixed "stopped: ".

proc ::uscal::cover::check {lib cell variant deck tvalues pvalues} {
    set trows [dict get $deck trows]
    set prows [dict get $deck prows]
    set failures {}
    set compared {}
    foreach {name script} {
	timing {::uscal::indep::compare $lib $cell $variant $trows $tvalues}
	states {::uscal::cover::states_compare $lib $cell $variant $trows $tvalues $prows $pvalues}
	power {::uscal::indepp::compare $lib $cell $variant $prows $pvalues}
	capacitance {::uscal::indepp::compare_caps $lib $cell $variant $trows $tvalues}
	limit {::uscal::cover::limit_check $lib $cell $variant $prows $pvalues}
    } {
	if {[catch $script res]} {
	    dict set failures $name [list "stopped: $res"]
	    continue
	}
	dict set failures $name [lindex $res 0]
	lappend compared {*}[lindex $res end]
    }
    list $failures $compared
}

# ::uscal::cover::load_file --  a deck as load gives it, from its file.

proc ::uscal::cover::load_file {f} {
    set text [::uscal::util::readfile $f]
    dict create file $f text $text \
	trows [::uscal::indep::rows $f $text] prows [::uscal::indepp::rows $f $text]
}

# ::uscal::cover::subset --
#
#	A deck of several cells (make_cover.tcl's corner decks) cut to one
#	cell's rows: those whose id starts with the cell's prefix (its name
#	without "usc_" and "_", then "_": inv1_, nand22_).

proc ::uscal::cover::subset {deck cell} {
    set pre "[string map {usc_ "" _ ""} $cell]_"
    foreach k {trows prows} {
	dict set deck $k [lmap r [dict get $deck $k] {
	    expr {[string match $pre* [dict get $r id]] ? $r : [continue]}
	}]
    }
    return $deck
}

# ::uscal::cover::corners --
#
#	The corner sample's coverage decks (cover_<corner>.sp) and their
#	runner jobs: models.sp (the corner's model section) and, per cell,
#	<cell>.sp (its plain netlist) and <cell>_x.sp (the extracted
#	netlist the corner run simulated in that section, renamed
#	<cell>_x).  Arguments: the corner run's result (test::corners), the
#	cells.  Results: a dictionary corner -> {deck DECK job JOB vdd V
#	temp C}, the supply and temperature the deck is written for.

proc ::uscal::cover::corners {res cells} {
    set out {}
    foreach {cn section vdd temp} {tt_100C_1v80 tt 1.8 100 ff_n40C_1v95 ff 1.95 -40
	    ss_100C_1v60 ss 1.6 100 tt_063C_1v47 tt 1.47 63} {
	set deck [load_file [file join $::uscal::test::cases indep cover_$cn.sp]]
	set files [dict create models.sp \
	    ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice\" $section\n"]
	foreach n $cells {
	    dict set files $n.sp [dict get [::uscal::cells::load [::uscal::cells::path sky130A $n]] netlist]
	    dict set files ${n}_x.sp [::uscal::indep::rename_subckt \
		[dict get $res netlists extracted $section $n netlist] $n ${n}_x "extracted $n"]
	}
	dict set out $cn [dict create deck $deck vdd $vdd temp $temp \
	    job [dict create id cover.$cn deck [dict get $deck text] files $files]]
    }
    return $out
}

# ::uscal::cover::misses --
#
#	Every timing table value of a cell's library against a deck's
#	timing rows of one variant: {id table library deck units}, units
#	the difference in units of the independent gate's limit (3 % or
#	1 ps).  Errors: a group or table the library lacks.

proc ::uscal::cover::misses {lib cell variant rows values} {
    set out {}
    set cg [::uscal::liberty::cell $lib $cell]
    foreach row $rows {
	if {[dict get $row variant] ne $variant} {
	    continue
	}
	set g [::uscal::liberty::timing_match $cg [dict get $row pin] \
	    [dict get $row related] [dict get $row sense] [dict get $row when]]
	foreach t $::uscal::indep::tables {
	    set v [::uscal::indep::TableAt $g $t $row]
	    set ref [dict get $values [dict get $row id] $t]
	    set lim [expr {max($::uscal::indep::rel_tol * abs($ref), $::uscal::indep::abs_tol)}]
	    lappend out [list [dict get $row id] $t $v $ref [expr {($v - $ref) / $lim}]]
	}
    }
    return $out
}
