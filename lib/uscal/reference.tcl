# reference.tcl --
#
#	The reference proof: each table of the project's cells against the
#	same table of its twin in the corner's shipped Liberty, point by
#	point on the same grid.  The relative error of a point is
#	(ours - shipped) / |shipped|; a table is judged by the median of the
#	absolute errors over its points.

namespace eval ::uscal::reference {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # Upper edges (percent) of the error histogram's bins.
    variable bins {5 10 15 20 25 50 100}
}

# ::uscal::reference::compare --
#
#	Arguments: kit, corner name, our library tree.  Results: a list of
#	dictionaries, one per table: cell, twin, related, pin, table, errors
#	(list of relative errors, ours against shipped, as fractions), median
#	(median absolute error).  Errors: a grid that differs from the twin's,
#	naming cell, arc and table.

proc ::uscal::reference::compare {kit cname lib} {
    variable tables
    set out {}
    foreach cell [::uscal::liberty::find_groups $lib cell] {
	set name [::uscal::liberty::node_name $cell]
	set twin [TwinName $kit $name]
	set tcell [::uscal::kit::twin_cell $kit $cname $twin]
	foreach {pname rel t} [::uscal::liberty::timing_groups $cell] {
	    set tt [::uscal::liberty::timing_group $tcell $pname $rel]
	    if {$tt eq {}} {
		return -code error "cell $name arc $rel->$pname: twin $twin has no such arc"
	    }
	    foreach tab $tables {
		lassign [Tables $t $tt $tab "cell $name arc $rel->$pname $tab"] ours ref where
		set errs [Errors $ours $ref $where]
		lappend out [dict create cell $name twin $twin related $rel \
		    pin $pname table $tab errors $errs \
		    median [::uscal::util::median [lmap e $errs {expr {abs($e)}}]]]
	    }
	}
    }
    return $out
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
#	Point-wise relative errors of two tables on the same grid.

proc ::uscal::reference::Errors {ours ref where} {
    foreach k {1 2} {
	set a [::uscal::liberty::table_index $ours $k]
	set b [::uscal::liberty::table_index $ref $k]
	if {[llength $a] != [llength $b]} {
	    return -code error "$where: index_$k has [llength $a] points, the twin's [llength $b]"
	}
	foreach x $a y $b {
	    if {abs($x - $y) > 1e-6 * max(abs($y), 1e-12)} {
		return -code error "$where: index_$k $x differs from the twin's $y"
	    }
	}
    }
    set errs {}
    foreach ro [::uscal::liberty::table_values $ours] rr [::uscal::liberty::table_values $ref] {
	foreach o $ro r $rr {
	    lappend errs [expr {($o - $r) / abs($r)}]
	}
    }
    return $errs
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

# ::uscal::reference::against_layout --
#
#	The plain netlists against the extraction of the twins' layouts: a
#	plain netlist has no parasitics, so none of its delays or
#	transitions may exceed the extracted one's at the same point by more
#	than the direct-run tolerance (5 % or 2 ps, whichever is larger).  A
#	wrong device size in a plain netlist shows here.  Arguments: the two
#	library trees; the time unit's scale (s).  Results: a list of
#	violations, each a dictionary cell, arc, table, point {i j}, plain,
#	extracted, tolerance.

proc ::uscal::reference::against_layout {plain extracted time_scale} {
    variable tables
    set out {}
    foreach cell [::uscal::liberty::find_groups $plain cell] {
	set name [::uscal::liberty::node_name $cell]
	set xcell [::uscal::liberty::cell $extracted $name]
	foreach {pname rel t} [::uscal::liberty::timing_groups $cell] {
	    set xt [::uscal::liberty::timing_group $xcell $pname $rel]
	    if {$xt eq {}} {
		return -code error "cell $name arc $rel->$pname: not in the extracted library"
	    }
	    foreach tab $tables {
		lassign [Tables $t $xt $tab "cell $name arc $rel->$pname $tab"] a b
		set i 0
		foreach ra [::uscal::liberty::table_values $a] rb [::uscal::liberty::table_values $b] {
		    set j 0
		    foreach p $ra x $rb {
			set tol [expr {max(0.05 * abs($x), 2e-12 / $time_scale)}]
			if {$p - $x > $tol} {
			    lappend out [dict create cell $name arc $rel->$pname \
				table $tab point [list $i $j] plain $p extracted $x \
				tolerance $tol]
			}
			incr j
		    }
		    incr i
		}
	    }
	}
    }
    return $out
}
