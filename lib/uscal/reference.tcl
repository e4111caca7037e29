# reference.tcl --
#
#	The reference proof: each table of the project's cells against the
#	same table of its twin in the corner's shipped Liberty, point by
#	point on the same grid (on a user grid, char::user_grid, the twin's
#	table read at each of our points, liberty::table_at).  The relative
#	error of a point is (ours - shipped) / |shipped|; a table is judged
#	by the median of the absolute errors over its points.

namespace eval ::uscal::reference {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # The layout check's limit on the median share of a table's delay or
    # transition that the layout's parasitics add (against_layout).
    # Measured on the default cells at tt_025C_1v80 with the layout's
    # resistance and capacitance: 8.4 % (usc_xor2_1 cell_fall) to 34.3 %
    # (usc_a22oi_1 and usc_xor2_1 rise_transition, where the kit's
    # contact resistance on p-diffusion, 585 ohm a contact, slows the
    # pull-up); a table made twice as slow adds 50 % or more.
    variable parasitic_share 0.40
    # Upper edges (percent) of the error histogram's bins.
    variable bins {5 10 15 20 25 50 100}
}

# ::uscal::reference::compare --
#
#	Arguments: kit, corner name, our library tree.  Each unconditional
#	timing group (the twins' tables have no `when') is compared with the
#	twin's group of the same pin, related pin and timing_sense.
#	The pins' capacitances, the leakage and the internal power are
#	compared too (Pins, Leakage, Power).
#	Results: a list of dictionaries, one per table: cell, twin, related,
#	pin, sense, table, class, errors (list of relative errors, ours
#	against shipped, as fractions), median (median absolute error).  Errors: a
#	grid that differs from the twin's (where the kit holds no user
#	grid), or an arc the twin lacks, naming cell, arc and table.

proc ::uscal::reference::compare {kit cname lib} {
    variable tables
    set interp [dict exists $kit grid]
    set out {}
    foreach cell [::uscal::liberty::find_groups $lib cell] {
	set name [::uscal::liberty::node_name $cell]
	set twin [TwinName $kit $name]
	set tcell [::uscal::kit::twin_cell $kit $cname $twin]
	foreach {pname rel t} [::uscal::liberty::timing_groups $cell] {
	    if {[::uscal::liberty::attr_value $t when {}] ne ""} {
		continue
	    }
	    set sense [::uscal::liberty::attr_value $t timing_sense {}]
	    set tt [::uscal::liberty::timing_match $tcell $pname $rel $sense {}]
	    if {$tt eq {}} {
		return -code error "cell $name arc $rel->$pname ($sense): twin\
		    $twin has no such arc"
	    }
	    foreach tab $tables {
		lassign [Tables $t $tt $tab "cell $name arc $rel->$pname $tab"] ours ref where
		set errs [Errors $ours $ref $where 1e-6 $interp]
		lappend out [Entry $name $twin $rel $pname $sense $tab $tab $errs]
	    }
	}
	lappend out {*}[Pins $name $twin $cell $tcell] {*}[Leakage $name $twin $cell $tcell] \
	    {*}[Power $name $twin $cell $tcell $interp]
    }
    return $out
}

# Entry --  one compared table or value set as compare gives it.

proc ::uscal::reference::Entry {cell twin rel pin sense tab class errs} {
    dict create cell $cell twin $twin related $rel pin $pin sense $sense \
	table $tab class $class errors $errs \
	median [::uscal::util::median [lmap e $errs {expr {abs($e)}}]]
}

# Pins --
#
#	The input pins' capacitances against the twin's: one entry per pin
#	and attribute (rise_capacitance, fall_capacitance), class
#	capacitance.  Errors: a pin the twin lacks, or a value missing on
#	either side, naming cell and pin.

proc ::uscal::reference::Pins {name twin cell tcell} {
    set out {}
    foreach pin [::uscal::liberty::find_groups $cell pin] {
	set pname [::uscal::liberty::node_name $pin]
	if {[::uscal::liberty::attr_value $pin direction {}] ne "input"} {
	    continue
	}
	set tpin [lindex [::uscal::liberty::find_groups $tcell pin $pname] 0]
	if {$tpin eq {}} {
	    return -code error "cell $name pin $pname: twin $twin has no such pin"
	}
	foreach attr {rise_capacitance fall_capacitance} {
	    set o [::uscal::liberty::attr_value $pin $attr {}]
	    set r [::uscal::liberty::attr_value $tpin $attr {}]
	    if {$o eq "" || $r eq ""} {
		return -code error "cell $name pin $pname: $attr missing\
		    ([expr {$o eq "" ? "ours" : "the twin's"}])"
	    }
	    lappend out [Entry $name $twin {} $pname {} $attr capacitance \
		[list [expr {($o - $r) / abs($r)}]]]
	}
    }
    return $out
}

# Leakage --
#
#	The leakage_power of each input state against the twin's group of
#	the same state (its when read as a state, whatever the order of its
#	terms), and cell_leakage_power: one entry, class leakage, table
#	leakage_power.  Errors: a state the twin lacks, naming it.

proc ::uscal::reference::Leakage {name twin cell tcell} {
    set ref {}
    foreach g [::uscal::liberty::find_groups $tcell leakage_power] {
	dict set ref [State [::uscal::liberty::attr_value $g when {}]] \
	    [::uscal::liberty::attr_value $g value]
    }
    set errs {}
    foreach g [::uscal::liberty::find_groups $cell leakage_power] {
	set when [::uscal::liberty::attr_value $g when {}]
	set key [State $when]
	if {![dict exists $ref $key]} {
	    return -code error "cell $name leakage_power when \"$when\": twin $twin\
		has no group of that state"
	}
	set r [dict get $ref $key]
	lappend errs [expr {([::uscal::liberty::attr_value $g value] - $r) / abs($r)}]
    }
    set o [::uscal::liberty::attr_value $cell cell_leakage_power {}]
    set r [::uscal::liberty::attr_value $tcell cell_leakage_power {}]
    if {$o ne "" && $r ne ""} {
	lappend errs [expr {($o - $r) / abs($r)}]
    }
    if {![llength $errs]} {
	return {}
    }
    list [Entry $name $twin {} {} {} leakage_power leakage $errs]
}

# State --  a when ("A&!B") as a sorted list of {pin level}.

proc ::uscal::reference::State {when} {
    set out {}
    foreach term [split [string map {" " ""} $when] &] {
	if {$term eq ""} continue
	if {[string index $term 0] eq "!"} {
	    lappend out [list [string range $term 1 end] 0]
	} else {
	    lappend out [list $term 1]
	}
    }
    lsort -index 0 $out
}

# Power --
#
#	Internal power against the twin's: each output's internal_power
#	group without when against the twin's group of the same related
#	pin (class internal_power, tables rise_power and fall_power), and
#	each input's against the twin's input group (class input_power).
#	A group the twin lacks is left out of the proof (the twins write
#	no input power where an input always moves an output).  Errors: a
#	grid that differs, naming cell, pin and table.

proc ::uscal::reference::Power {name twin cell tcell {interp 0}} {
    set out {}
    foreach pin [::uscal::liberty::find_groups $cell pin] {
	set pname [::uscal::liberty::node_name $pin]
	set tpin [lindex [::uscal::liberty::find_groups $tcell pin $pname] 0]
	if {$tpin eq {}} {
	    continue
	}
	foreach g [::uscal::liberty::find_groups $pin internal_power] {
	    if {[::uscal::liberty::attr_value $g when {}] ne ""} {
		continue
	    }
	    set rel [::uscal::liberty::attr_value $g related_pin {}]
	    set tg {}
	    foreach c [::uscal::liberty::find_groups $tpin internal_power] {
		if {[::uscal::liberty::attr_value $c related_pin {}] eq $rel
			&& [::uscal::liberty::attr_value $c when {}] eq ""} {
		    set tg $c
		}
	    }
	    if {$tg eq {}} {
		continue
	    }
	    set class [expr {$rel eq "" ? "input_power" : "internal_power"}]
	    foreach tab {rise_power fall_power} {
		set where "cell $name pin $pname internal_power[expr {$rel eq "" ? "" : " related_pin $rel"}] $tab"
		lassign [Tables $g $tg $tab $where] ours ref
		# The twins' power grids are their timing grids written to one
		# digit more (0.1224745 against 0.122474).
		lappend out [Entry $name $twin $rel $pname {} $tab $class \
		    [Errors $ours $ref $where 1e-5 $interp]]
	    }
	}
    }
    return $out
}

# ::uscal::reference::classes --
#
#	The comparison (see compare) gathered per cell and class: a timing
#	table's class is its kind (cell_rise: rising-output delay,
#	cell_fall, rise_transition, fall_transition); the other entries'
#	are capacitance, leakage, internal_power and input_power.  Results: a list of
#	dictionaries cell, table, arcs (how many), errors (all points of the
#	cell's arcs of that class), median.

proc ::uscal::reference::classes {cmp} {
    set by {}
    foreach t $cmp {
	set class [expr {[dict exists $t class] ? [dict get $t class] : [dict get $t table]}]
	dict lappend by [list [dict get $t cell] $class] $t
    }
    set out {}
    dict for {key ts} $by {
	lassign $key cell tab
	set errs [concat {*}[lmap t $ts {dict get $t errors}]]
	lappend out [dict create cell $cell table $tab arcs [llength $ts] \
	    errors $errs median [::uscal::util::median [lmap e $errs {expr {abs($e)}}]]]
    }
    return $out
}

# ::uscal::reference::worst --
#
#	The largest absolute value of a list of relative errors.

proc ::uscal::reference::worst {errs} {
    ::uscal::util::max [lmap e $errs {expr {abs($e)}}]
}

# ::uscal::reference::within --
#
#	The gate of the reference proof: a median absolute error (fraction)
#	against a bound (fraction).  Results: 1 when median <= bound.

proc ::uscal::reference::within {median bound} {
    expr {$median <= $bound}
}

# TwinName --
#
#	The twin of one of our cells, from the cell's netlist file.

proc ::uscal::reference::TwinName {kit name} {
    set c [::uscal::cells::load [::uscal::cells::path [dict get $kit name] $name]]
    if {[dict get $c twin] eq {}} {
	return -code error "cell $name: its netlist names no twin"
    }
    dict get $c twin
}

# Tables --
#
#	The same table of two timing groups, or an error naming where.
#	Results: {ours ref where}.

proc ::uscal::reference::Tables {t tt tab where} {
    set ours [lindex [::uscal::liberty::find_groups $t $tab] 0]
    set ref [lindex [::uscal::liberty::find_groups $tt $tab] 0]
    if {$ours eq {} || $ref eq {}} {
	return -code error "$where: table missing"
    }
    list $ours $ref $where
}

# Errors --
#
#	Point-wise relative errors of two tables on the same grid (to tol
#	relative, see same_grid), or, with interp true, of our table's
#	points against the twin's table read there (liberty::table_at).
#	Errors: a grid that differs (without interp), or values not of
#	their indices' shape, ours or the twin's (same_shape, table_at),
#	naming where.

proc ::uscal::reference::Errors {ours ref where {tol 1e-6} {interp 0}} {
    if {$interp} {
	same_shape $ours $where "our"
	set i1 [::uscal::liberty::table_index $ours 1]
	set rows [::uscal::liberty::table_values $ours]
	set errs {}
	if {[::uscal::liberty::attr_value $ours index_2 {}] eq ""} {
	    foreach x1 $i1 o [concat {*}$rows] {
		set r [::uscal::liberty::table_at $ref $x1]
		lappend errs [expr {($o - $r) / abs($r)}]
	    }
	    return $errs
	}
	set i2 [::uscal::liberty::table_index $ours 2]
	foreach x1 $i1 ro $rows {
	    foreach x2 $i2 o $ro {
		set r [::uscal::liberty::table_at $ref $x1 $x2]
		lappend errs [expr {($o - $r) / abs($r)}]
	    }
	}
	return $errs
    }
    same_grid $ours $ref $where "the twin's" $tol
    same_shape $ours $where "our"
    same_shape $ref $where "the twin's"
    set errs {}
    foreach ro [::uscal::liberty::table_values $ours] rr [::uscal::liberty::table_values $ref] {
	foreach o $ro r $rr {
	    lappend errs [expr {($o - $r) / abs($r)}]
	}
    }
    return $errs
}

# ::uscal::reference::same_grid --
#
#	Checks that two tables have the same index_1 and index_2 (neither
#	has index_2: a table of one index) (to 1e-6
#	relative, or tol).  Arguments: the two table groups, where (for
#	errors), whose the second is ("the twin's") and, optional, tol.  Errors: a count or a value that
#	differs, naming where.

proc ::uscal::reference::same_grid {ours ref where whose {tol 1e-6}} {
    foreach k {1 2} {
	if {[::uscal::liberty::attr_value $ours index_$k {}] eq ""
		&& [::uscal::liberty::attr_value $ref index_$k {}] eq ""} {
	    continue
	}
	set a [::uscal::liberty::table_index $ours $k]
	set b [::uscal::liberty::table_index $ref $k]
	if {[llength $a] != [llength $b]} {
	    return -code error "$where: index_$k has [llength $a] points, $whose [llength $b]"
	}
	foreach x $a y $b {
	    if {abs($x - $y) > $tol * max(abs($y), 1e-12)} {
		return -code error "$where: index_$k $x differs from $whose $y"
	    }
	}
    }
}

# ::uscal::reference::same_shape --
#
#	Checks that a table's values have the shape of its indices: as
#	many rows as index_1 has points, each of as many values as index_2
#	has; a table of one index, as many values as index_1 has points;
#	a table of none (a scalar), one value.
#
# Arguments:
#	tab	a table group.
#	where	the table's place, for errors.
#	whose	whose table it is, for errors ("our", "the twin's").
# Results:
#	None.
# Errors:
#	"WHERE: WHOSE table's values are not N rows of M" (one index:
#	"are not N values").

proc ::uscal::reference::same_shape {tab where whose} {
    set n1 1
    if {[::uscal::liberty::attr_value $tab index_1 {}] ne ""} {
	set n1 [llength [::uscal::liberty::table_index $tab 1]]
    }
    set rows [::uscal::liberty::table_values $tab]
    if {[::uscal::liberty::attr_value $tab index_2 {}] eq ""} {
	if {[llength [concat {*}$rows]] != $n1} {
	    return -code error "$where: $whose table's values are not $n1\
		value[expr {$n1 == 1 ? "" : "s"}]"
	}
	return
    }
    set n2 [llength [::uscal::liberty::table_index $tab 2]]
    if {[llength $rows] != $n1} {
	return -code error "$where: $whose table's values are not $n1 rows of $n2"
    }
    foreach r $rows {
	if {[llength $r] != $n2} {
	    return -code error "$where: $whose table's values are not $n1 rows of $n2"
	}
    }
}

# ::uscal::reference::histogram --
#
#	Counts of absolute errors (fractions) in the bins, as a list of
#	{label count}.

proc ::uscal::reference::histogram {errs} {
    variable bins
    set lo 0
    set out {}
    foreach hi [concat $bins inf] {
	set n 0
	foreach e $errs {
	    set pct [expr {abs($e) * 100.0}]
	    if {$pct >= $lo && ($hi eq "inf" || $pct < $hi)} {
		incr n
	    }
	}
	lappend out [expr {$hi eq "inf" ? ">=$lo%" : "$lo-$hi%"}] $n
	set lo $hi
    }
    return $out
}

# ::uscal::reference::bound --
#
#	The statement's bound on the median error of a table: 25 % for plain
#	netlists, 10 % for extracted ones.

proc ::uscal::reference::bound {variant} {
    dict get {plain 0.25 extracted 0.10} $variant
}

# ::uscal::reference::timing_classes --
#
#	The classes of the timing gate: the four NLDM tables.

proc ::uscal::reference::timing_classes {} {
    variable tables
    return $tables
}

# ::uscal::reference::class_bound --
#
#	The bound on the median of one class at one corner and variant: the
#	kit's wider bound for the class at the corner's model section
#	(kit::read_bounds), else the statement's (bound).  Results: the
#	bound (fraction).

proc ::uscal::reference::class_bound {kit cname variant class} {
    set section [dict get [::uscal::kit::corner $kit $cname] section]
    set wide [expr {[dict exists $kit wide_bounds] ? [dict get $kit wide_bounds] : {}}]
    foreach b $wide {
	if {[dict get $b section] eq $section && [dict get $b variant] eq $variant
		&& $class in [dict get $b classes]} {
	    return [dict get $b bound]
	}
    }
    bound $variant
}

# ::uscal::reference::gate --
#
#	The gate on a library at a corner the kit ships tables for: every
#	cell and timing class whose median (classes: the median of the
#	absolute errors over all the points of the cell's arcs of that
#	class) exceeds its bound (class_bound).  A cell with any such class
#	is left out of the library.  Arguments: kit, corner, variant, the
#	comparison (compare), optional: the cells it must judge.  Results:
#	a list of dictionaries cell, class, median, bound, one per class
#	missed, in the comparison's order.  Errors: a cell of those named
#	that the comparison lacks a timing class of, naming it: a cell the
#	gate cannot judge is never passed.

proc ::uscal::reference::gate {kit cname variant cmp {cells {}}} {
    variable tables
    set out {}
    set seen {}
    foreach c [classes $cmp] {
	set class [dict get $c table]
	if {$class ni $tables} {
	    continue
	}
	dict lappend seen [dict get $c cell] $class
	set b [class_bound $kit $cname $variant $class]
	if {![within [dict get $c median] $b]} {
	    lappend out [dict create cell [dict get $c cell] class $class \
		median [dict get $c median] bound $b]
	}
    }
    foreach cell $cells {
	foreach class $tables {
	    if {![dict exists $seen $cell] || $class ni [dict get $seen $cell]} {
		return -code error "cell $cell at $cname ($variant): no $class\
		    compared with the twin, the gate cannot judge it"
	    }
	}
    }
    return $out
}

# ::uscal::reference::left_out --
#
#	The gate's misses (gate) by cell.  Results: a dictionary cell ->
#	"class median % > bound %, ..." text.

proc ::uscal::reference::left_out {misses} {
    set out {}
    foreach m $misses {
	set t [format "%s median %.1f %% > %.0f %%" [dict get $m class] \
	    [expr {[dict get $m median] * 100}] [expr {[dict get $m bound] * 100}]]
	if {[dict exists $out [dict get $m cell]]} {
	    dict append out [dict get $m cell] ", $t"
	} else {
	    dict set out [dict get $m cell] $t
	}
    }
    return $out
}

# ::uscal::reference::against_layout --
#
#	The plain netlists against the extraction of the twins' layouts.
#	They differ by the layout's parasitics (resistance and capacitance)
#	and by the layout's stress parameters; per table, the median over
#	its points of the share (extracted - plain) / |extracted| must lie
#	in [0, parasitic_share]:
#	  - below 0 (side plain_slower), the plain netlist would be slower
#	    than its own layout in the median: a weak device or a wrong size
#	    in the plain netlist, or a table of the extracted library made
#	    too fast;
#	  - above parasitic_share (side parasitics), the layout would add
#	    more than any cell's parasitics do: a table of the extracted
#	    library made too slow, or a plain one too fast.
#	The median, not every point: at a slow input and a small load, the
#	layout's resistance in the opposing network lets the output move
#	sooner, and a few points of a table are faster extracted.
#	Arguments: the two library trees.  Results: a list of violations,
#	each a dictionary cell, arc (with its sense and when), table, side,
#	share, limits {lower upper}.

proc ::uscal::reference::against_layout {plain extracted} {
    variable tables
    variable parasitic_share
    set out {}
    foreach cell [::uscal::liberty::find_groups $plain cell] {
	set name [::uscal::liberty::node_name $cell]
	set xcell [::uscal::liberty::cell $extracted $name]
	foreach {pname rel t} [::uscal::liberty::timing_groups $cell] {
	    set sense [::uscal::liberty::attr_value $t timing_sense {}]
	    set when [::uscal::liberty::attr_value $t when {}]
	    set arc "$rel->$pname ($sense[expr {$when eq {} ? {} : " when $when"}])"
	    set xt [::uscal::liberty::timing_match $xcell $pname $rel $sense $when]
	    if {$xt eq {}} {
		return -code error "cell $name arc $arc: not in the extracted library"
	    }
	    foreach tab $tables {
		lassign [Tables $t $xt $tab "cell $name arc $arc $tab"] a b
		set shares {}
		foreach ra [::uscal::liberty::table_values $a] rb [::uscal::liberty::table_values $b] {
		    foreach p $ra x $rb {
			lappend shares [expr {($x - $p) / abs($x)}]
		    }
		}
		set m [::uscal::util::median $shares]
		set side [layout_side $m]
		if {$side ne ""} {
		    lappend out [dict create cell $name arc $arc table $tab \
			side $side share $m limits [list 0 $parasitic_share]]
		}
	    }
	}
    }
    return $out
}

# ::uscal::reference::layout_side --
#
#	The gate of the layout check on a table's median share (see
#	against_layout): "" within [0, parasitic_share], plain_slower
#	below, parasitics above.

proc ::uscal::reference::layout_side {share} {
    variable parasitic_share
    if {$share < 0} {
	return plain_slower
    } elseif {$share > $parasitic_share} {
	return parasitics
    }
    return ""
}
