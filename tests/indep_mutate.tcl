# indep_mutate.tcl --
#
#	Faulty copies of a written library for the independent check's own
#	tests (cover.test, mutants.test): every value scaled, two tables of an arc
#	swapped, a timing group's `when' or timing_sense changed, one table
#	value or pin capacitance set.  Trees only (liberty.tcl's format); the
#	copy is what the check then reads.

# ::uscal::indep::edit --
#
#	Rewrites every group of a tree below node for which match holds.
#	Arguments: node; match, a dictionary over the keys cell, pin,
#	related, sense, when, table (the enclosing cell, pin, timing group's
#	related_pin, timing_sense and when, and the group's own type) whose
#	values must all be equal; fn, a command prefix called with the group
#	and its context dictionary, returning the new group.  Results: the
#	new node.

proc ::uscal::indep::edit {node match fn {ctx {}}} {
    if {[lindex $node 0] ne "group"} {
	return $node
    }
    set type [lindex $node 1]
    switch -- $type {
	cell - pin {
	    dict set ctx $type [lindex $node 2 0]
	}
	timing {
	    dict set ctx related [::uscal::liberty::attr_value $node related_pin {}]
	    dict set ctx sense [::uscal::liberty::attr_value $node timing_sense {}]
	    dict set ctx when [::uscal::liberty::attr_value $node when {}]
	}
    }
    dict set ctx table $type
    set kids {}
    foreach kid [lindex $node 3] {
	lappend kids [edit $kid $match $fn $ctx]
    }
    lset node 3 $kids
    dict for {k v} $match {
	if {![dict exists $ctx $k] || [dict get $ctx $k] ne $v} {
	    return $node
	}
    }
    {*}$fn $node $ctx
}

# ::uscal::indep::scale --
#
#	Every timing table value and every pin capacitance times factor.

proc ::uscal::indep::scale {lib factor} {
    edit $lib {} [list ::uscal::indep::ScaleGroup $factor]
}

proc ::uscal::indep::ScaleGroup {factor node ctx} {
    set kids {}
    foreach kid [lindex $node 3] {
	set name [lindex $kid 1]
	if {[lindex $kid 0] eq "complex" && $name eq "values"
		&& [dict exists $ctx related]} {
	    set rows [lmap row [::uscal::liberty::table_values $node] {
		join [lmap x $row {format %.10g [expr {$x * $factor}]}] ", "
	    }]
	    lset kid 2 $rows
	} elseif {[lindex $kid 0] eq "attr" && [lindex $node 1] eq "pin"
		&& $name in {capacitance rise_capacitance fall_capacitance}} {
	    lset kid 2 [format %.10g [expr {[lindex $kid 2] * $factor}]]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}

# ::uscal::indep::swap_tables --
#
#	In the timing groups that match (see edit), the tables of types a
#	and b trade places (cell_rise <-> cell_fall: the group named a is
#	renamed b and the other way round).

proc ::uscal::indep::swap_tables {lib match a b} {
    dict set match table timing
    edit $lib $match [list ::uscal::indep::SwapGroup $a $b]
}

proc ::uscal::indep::SwapGroup {a b node ctx} {
    set kids {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "group"} {
	    switch -- [lindex $kid 1] [list $a {lset kid 1 $b} $b {lset kid 1 $a}]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}

# ::uscal::indep::set_timing_attr --
#
#	Sets attribute name to value in the timing groups that match.

proc ::uscal::indep::set_timing_attr {lib match name value} {
    dict set match table timing
    edit $lib $match [list ::uscal::indep::SetAttr $name $value]
}

# ::uscal::indep::set_pin_attr --
#
#	Sets attribute name to value on pin pin of cell cell.

proc ::uscal::indep::set_pin_attr {lib cell pin name value} {
    edit $lib [dict create cell $cell pin $pin table pin] \
	[list ::uscal::indep::SetAttr $name $value]
}

proc ::uscal::indep::SetAttr {name value node ctx} {
    ::uscal::liberty::set_attr $node $name $value
}

# ::uscal::indep::set_value --
#
#	Sets the value at [k1][k2] of table type table in the timing groups
#	that match.

proc ::uscal::indep::set_value {lib match table k1 k2 value} {
    dict set match table $table
    edit $lib $match [list ::uscal::indep::SetValue $k1 $k2 $value]
}

proc ::uscal::indep::SetValue {k1 k2 value node ctx} {
    set rows [::uscal::liberty::table_values $node]
    lset rows $k1 $k2 $value
    set_rows $node $rows
}

# ::uscal::indep::set_rows --  a table group with its values set to rows
#	(a list of rows, each a list of numbers).

proc ::uscal::indep::set_rows {node rows} {
    set kids {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "complex" && [lindex $kid 1] eq "values"} {
	    lset kid 2 [lmap row $rows {join $row ", "}]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}
