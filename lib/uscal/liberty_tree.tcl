# liberty_tree.tcl --
#
#	Accessors of the Liberty tree (format in liberty.tcl): node parts,
#	child groups, attributes and NLDM tables.  Trees are Tcl values, so
#	the procs that change something (set_attr) return a new node.

# ::uscal::liberty::node_kind --
#
#	Kind of a node.
#
# Arguments:
#	node	a node.
# Results:
#	group, attr or complex.

proc ::uscal::liberty::node_kind {node} {
    return [lindex $node 0]
}

# ::uscal::liberty::node_type --
#
#	Group type (cell, pin, timing ...) or attribute name.
#
# Arguments:
#	node	a node.
# Results:
#	The second element of the node.

proc ::uscal::liberty::node_type {node} {
    return [lindex $node 1]
}

# ::uscal::liberty::node_name --
#
#	Name of a group: its first argument ("" for groups without one,
#	such as timing ()).
#
# Arguments:
#	node	a group node.
# Results:
#	The first argument or "".

proc ::uscal::liberty::node_name {node} {
    return [lindex $node 2 0]
}

# ::uscal::liberty::node_args --
#
#	Arguments of a group or complex attribute; the one-element list of
#	the value for a simple attribute.
#
# Arguments:
#	node	a node.
# Results:
#	List of unquoted strings.

proc ::uscal::liberty::node_args {node} {
    if {[lindex $node 0] eq "attr"} {
	return [list [lindex $node 2]]
    }
    return [lindex $node 2]
}

# ::uscal::liberty::children --
#
#	Children of a group.
#
# Arguments:
#	node	a group node.
# Results:
#	List of nodes ("" for attributes).

proc ::uscal::liberty::children {node} {
    if {[lindex $node 0] ne "group"} {
	return {}
    }
    return [lindex $node 3]
}

# ::uscal::liberty::find_groups --
#
#	Direct child groups of a given type, optionally with a given name.
#
# Arguments:
#	node	a group node.
#	type	group type wanted.
#	name	optional first argument wanted.
# Results:
#	List of group nodes in file order.

proc ::uscal::liberty::find_groups {node type args} {
    if {[llength $args] > 1} {
	return -code error "wrong # args: should be \"find_groups node type\
	    ?name?\""
    }
    set found {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq $type
	    && (![llength $args] || [lindex $kid 2 0] eq [lindex $args 0])} {
	    lappend found $kid
	}
    }
    return $found
}

# ::uscal::liberty::cell --
#
#	The cell group of a given name in a library tree.
#
# Arguments:
#	tree	library group.
#	name	cell name.
# Results:
#	The cell group.
# Errors:
#	"library L: no cell NAME", -errorcode {USCAL LIBERTY MISSING}.

proc ::uscal::liberty::cell {tree name} {
    return [find_path $tree cell $name]
}

# ::uscal::liberty::find_path --
#
#	Walk down groups by type and name, e.g.
#	find_path $lib cell usc_inv_1 pin Y.
#
# Arguments:
#	node	starting group.
#	args	pairs TYPE NAME; NAME "*" takes the first group of TYPE.
# Results:
#	The group reached.
# Errors:
#	Names the path walked so far and the missing step.

proc ::uscal::liberty::find_path {node args} {
    if {[llength $args] % 2} {
	return -code error "find_path: expected TYPE NAME pairs, got: $args"
    }
    set where [Label $node]
    foreach {type name} $args {
	if {$name eq "*"} {
	    set hits [find_groups $node $type]
	} else {
	    set hits [find_groups $node $type $name]
	}
	if {![llength $hits]} {
	    return -code error -errorcode {USCAL LIBERTY MISSING} \
		"$where: no $type $name"
	}
	set node [lindex $hits 0]
	append where " [Label $node]"
    }
    return $node
}

# ::uscal::liberty::Label --
#
#	Short label of a group for messages: "TYPE NAME" or "TYPE ()".
#
# Arguments:
#	node	a group node.
# Results:
#	Label string.

proc ::uscal::liberty::Label {node} {
    set args [lindex $node 2]
    if {![llength $args]} {
	return "[lindex $node 1] ()"
    }
    return "[lindex $node 1] [join $args ,]"
}

# ::uscal::liberty::attr_value --
#
#	Value of an attribute of a group: the value of a simple attribute,
#	or the argument list of a complex one.  The first one found counts.
#
# Arguments:
#	group	a group node.
#	name	attribute name.
#	default	optional value when the attribute is missing.
# Results:
#	The value.
# Errors:
#	"GROUP: no attribute NAME" when missing and no default given,
#	-errorcode {USCAL LIBERTY MISSING}.

proc ::uscal::liberty::attr_value {group name args} {
    foreach kid [lindex $group 3] {
	if {[lindex $kid 1] eq $name} {
	    switch -- [lindex $kid 0] attr - complex {
		return [lindex $kid 2]
	    }
	}
    }
    if {[llength $args] == 1} {
	return [lindex $args 0]
    }
    if {[llength $args] > 1} {
	return -code error "wrong # args: should be \"attr_value group name\
	    ?default?\""
    }
    return -code error -errorcode {USCAL LIBERTY MISSING} \
	"[Label $group]: no attribute $name"
}

# ::uscal::liberty::set_attr --
#
#	Set a simple attribute of a group: replaces the first attribute of
#	that name in place or appends one after the last attribute.
#
# Arguments:
#	group	a group node.
#	name	attribute name.
#	value	unquoted value.
# Results:
#	The new group node.

proc ::uscal::liberty::set_attr {group name value} {
    set kids [lindex $group 3]
    set last -1
    set i 0
    foreach kid $kids {
	if {[lindex $kid 0] eq "attr" && [lindex $kid 1] eq $name} {
	    lset group 3 $i [list attr $name $value]
	    return $group
	}
	if {[lindex $kid 0] ne "group"} {
	    set last $i
	}
	incr i
    }
    lset group 3 [linsert $kids [expr {$last + 1}] [list attr $name $value]]
    return $group
}

# ::uscal::liberty::table_values --
#
#	Rows of a table group's values() attribute.
#
# Arguments:
#	group	a table group (cell_rise, rise_power ...).
# Results:
#	List of rows, each a list of doubles.  A 1-D table is one row.
# Errors:
#	No values attribute; a value that is not a number.

proc ::uscal::liberty::table_values {group} {
    return [lmap row [attr_value $group values] {
	NumberList $group values $row
    }]
}

# ::uscal::liberty::table_index --
#
#	An index of a table group.
#
# Arguments:
#	group	a table or template group.
#	n	1, 2 or 3.
# Results:
#	List of doubles.
# Errors:
#	No index_N attribute; a value that is not a number.

proc ::uscal::liberty::table_index {group n} {
    set a [attr_value $group index_$n]
    return [NumberList $group index_$n [join $a ,]]
}

# ::uscal::liberty::NumberList --
#
#	Split "1, 2, 3" into doubles.
#
# Arguments:
#	group	group it comes from (for messages).
#	what	attribute name (for messages).
#	s	the string.
# Results:
#	List of doubles.
# Errors:
#	"GROUP: WHAT: 'x' is not a number".

proc ::uscal::liberty::NumberList {group what s} {
    set out {}
    foreach p [regexp -all -inline {[^,\s]+} $s] {
	if {![string is double -strict $p]} {
	    return -code error -errorcode {USCAL LIBERTY VALUE} \
		"[Label $group]: $what: '$p' is not a number"
	}
	lappend out [expr {double($p)}]
    }
    return $out
}
