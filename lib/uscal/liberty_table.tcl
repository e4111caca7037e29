# liberty_table.tcl --
#
#	A table's value between its index points, as a static timing
#	engine reads an NLDM table: linear in each index between the two
#	index values around the point, and along the first or last two
#	beyond the table's ends (linear extrapolation).

namespace eval ::uscal::liberty {}

# ::uscal::liberty::table_at --
#
#	The value of a table group at a point.
#
# Arguments:
#	group	a table group of one index (index_1) or two (index_1,
#		index_2).
#	x1	the value along index_1.
#	x2	the value along index_2 (a table of two indices only).
# Results:
#	The interpolated value (double).
# Errors:
#	A table whose values do not have the shape of its indices, or a
#	point of the wrong number of coordinates, naming the table.

proc ::uscal::liberty::table_at {group x1 {x2 {}}} {
    set i1 [table_index $group 1]
    set rows [table_values $group]
    set two [expr {[attr_value $group index_2 {}] ne ""}]
    if {$two != ($x2 ne "")} {
	return -code error -errorcode {USCAL LIBERTY TABLE} \
	    "[Label $group]: a table of [expr {$two ? 2 : 1}] indices read at\
	    [expr {$x2 eq "" ? 1 : 2}] coordinates"
    }
    if {!$two} {
	set row [concat {*}$rows]
	if {[llength $row] != [llength $i1]} {
	    return -code error -errorcode {USCAL LIBERTY TABLE} \
		"[Label $group]: [llength $row] values for [llength $i1] index_1 points"
	}
	return [Linear $i1 $row $x1]
    }
    set i2 [table_index $group 2]
    if {[llength $rows] != [llength $i1]
	    || [llength [lsort -unique [lmap r $rows {llength $r}]]] != 1
	    || [llength [lindex $rows 0]] != [llength $i2]} {
	return -code error -errorcode {USCAL LIBERTY TABLE} \
	    "[Label $group]: values are not [llength $i1] rows of [llength $i2]"
    }
    # Along index_2 in each row, then along index_1.
    Linear $i1 [lmap r $rows {Linear $i2 $r $x2}] $x1
}

# Linear --
#
#	y at x from points (xs, ys), xs ascending: linear between the two
#	xs around x, along the first or last two beyond the ends; a single
#	point gives its y.

proc ::uscal::liberty::Linear {xs ys x} {
    set n [llength $xs]
    if {$n == 1} {
	return [lindex $ys 0]
    }
    set k 1
    while {$k < $n - 1 && [lindex $xs $k] < $x} {
	incr k
    }
    set x0 [lindex $xs $k-1]
    set x1 [lindex $xs $k]
    set y0 [lindex $ys $k-1]
    set y1 [lindex $ys $k]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}
