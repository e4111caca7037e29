# liberty_timing.tcl --
#
#	Accessors of a cell's timing groups in the Liberty tree (format in
#	liberty.tcl): every group with the pin it sits on, and the group of
#	an arc by related pin, or by related pin, timing_sense and `when'.

# ::uscal::liberty::timing_groups --
#
#	The timing groups of a cell with the pin they sit on.
#
# Arguments:
#	cell	a cell group.
# Results:
#	A flat list pin related_pin timing_group ..., in file order
#	(related_pin "" where the group has none).

proc ::uscal::liberty::timing_groups {cell} {
    set out {}
    foreach pin [find_groups $cell pin] {
	foreach t [find_groups $pin timing] {
	    lappend out [node_name $pin] [attr_value $t related_pin {}] $t
	}
    }
    return $out
}

# ::uscal::liberty::timing_group --
#
#	The timing group of a cell's arc, or "" when it has none.
#
# Arguments:
#	cell	a cell group.
#	pin	the output (or constrained) pin.
#	related	the related_pin.

proc ::uscal::liberty::timing_group {cell pin related} {
    foreach {p r t} [timing_groups $cell] {
	if {$p eq $pin && $r eq $related} {
	    return $t
	}
    }
    return {}
}

# ::uscal::liberty::timing_match --
#
#	The timing group of a cell's arc with a given sense and condition,
#	or "" when it has none.
#
# Arguments:
#	cell	a cell group.
#	pin	the output (or constrained) pin.
#	related	the related_pin.
#	sense	the timing_sense wanted.
#	when	the `when' wanted, "" for the group without one.

proc ::uscal::liberty::timing_match {cell pin related sense when} {
    foreach {p r t} [timing_groups $cell] {
	if {$p eq $pin && $r eq $related
		&& [attr_value $t timing_sense {}] eq $sense
		&& [attr_value $t when {}] eq $when} {
	    return $t
	}
    }
    return {}
}
