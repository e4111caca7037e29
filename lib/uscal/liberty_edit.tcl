# liberty_edit.tcl --
#
#	Whole-library edits on Liberty trees: subset (keep some cells),
#	merge (cells of two libraries under the header of the first, refusing
#	different units), set_cell (replace or add one cell), and unit_value
#	(a unit attribute in SI terms).

namespace eval ::uscal::liberty {
    # Library unit attributes that must agree between merged libraries.
    variable unitAttrs {
	time_unit capacitive_load_unit voltage_unit current_unit
	pulling_resistance_unit leakage_power_unit
    }
    # Table templates copied from the second library by merge.
    variable templateGroups {
	lu_table_template power_lut_template output_current_template
    }
}

# ::uscal::liberty::subset --
#
#	Keep the header of a library and the named cells only.
#
# Arguments:
#	tree		library group.
#	cellnames	cells to keep (kept in library order).
# Results:
#	The new library group.
# Errors:
#	"library L: no cell NAME" for a name the library lacks.

proc ::uscal::liberty::subset {tree cellnames} {
    set have {}
    foreach c [find_groups $tree cell] {
	dict set have [lindex $c 2 0] 1
    }
    foreach name $cellnames {
	if {![dict exists $have $name]} {
	    return -code error -errorcode {USCAL LIBERTY MISSING} \
		"[Label $tree]: no cell $name"
	}
    }
    set kids {}
    foreach kid [lindex $tree 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq "cell"
	    && [lindex $kid 2 0] ni $cellnames} {
	    continue
	}
	lappend kids $kid
    }
    lset tree 3 $kids
    return $tree
}

# ::uscal::liberty::merge --
#
#	Cells of two libraries under the header of the first.  Table
#	templates of the second that the first lacks are added; templates of
#	the same name must be identical.
#
# Arguments:
#	tree1, tree2	library groups.
#	name1, name2	names for messages (default: the library names).
# Results:
#	The merged library group.
# Errors:
#	A unit attribute differs in value (message gives both names and both
#	values); a cell exists in both; a template differs.

proc ::uscal::liberty::merge {tree1 tree2 {name1 ""} {name2 ""}} {
    variable unitAttrs
    variable templateGroups
    if {$name1 eq ""} { set name1 [lindex $tree1 2 0] }
    if {$name2 eq ""} { set name2 [lindex $tree2 2 0] }
    foreach u $unitAttrs {
	set v1 [attr_value $tree1 $u {}]
	set v2 [attr_value $tree2 $u {}]
	if {![SameUnit $v1 $v2]} {
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"cannot merge: $u differs: $name1 has\
		 [UnitText $v1], $name2 has [UnitText $v2]"
	}
    }
    set cells {}
    foreach c [find_groups $tree1 cell] {
	dict set cells [lindex $c 2 0] 1
    }
    set kids [lindex $tree1 3]
    set added {}
    foreach kid [lindex $tree2 3] {
	if {[lindex $kid 0] ne "group"} continue
	set type [lindex $kid 1]
	set name [lindex $kid 2 0]
	if {$type eq "cell"} {
	    if {[dict exists $cells $name]} {
		return -code error -errorcode {USCAL LIBERTY DUPLICATE} \
		    "cannot merge: cell $name is in both $name1 and $name2"
	    }
	    dict set cells $name 1
	    lappend added $kid
	} elseif {$type in $templateGroups} {
	    set mine [find_groups $tree1 $type $name]
	    if {![llength $mine]} {
		set kids [InsertHeader $kids $kid]
	    } elseif {[normalise [lindex $mine 0]] ne [normalise $kid]} {
		return -code error -errorcode {USCAL LIBERTY DUPLICATE} \
		    "cannot merge: $type $name differs between $name1 and\
		     $name2"
	    }
	}
    }
    lset tree1 3 [concat $kids $added]
    return $tree1
}

# ::uscal::liberty::InsertHeader --
#
#	Insert a header group before the first cell of a child list.
#
# Arguments:
#	kids	children of a library.
#	node	group to insert.
# Results:
#	New child list.

proc ::uscal::liberty::InsertHeader {kids node} {
    set i 0
    foreach kid $kids {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq "cell"} {
	    break
	}
	incr i
    }
    return [linsert $kids $i $node]
}

# ::uscal::liberty::set_cell --
#
#	Replace the cell of the same name, or append the cell.
#
# Arguments:
#	tree	library group.
#	cell	cell group.
# Results:
#	The new library group.

proc ::uscal::liberty::set_cell {tree cell} {
    set name [lindex $cell 2 0]
    set i 0
    foreach kid [lindex $tree 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq "cell"
	    && [lindex $kid 2 0] eq $name} {
	    lset tree 3 $i $cell
	    return $tree
	}
	incr i
    }
    lset tree 3 end+1 $cell
    return $tree
}

# ::uscal::liberty::unit_value --
#
#	A unit attribute in SI terms: "1ns" -> 1e-9, "1mA" -> 1e-3,
#	{1.0 pf} (capacitive_load_unit's arguments) -> 1e-12.
#
# Arguments:
#	v	the attribute value (simple value or complex argument list).
# Results:
#	The multiplier as a double.
# Errors:
#	"bad unit 'v'" when it cannot be read.

proc ::uscal::liberty::unit_value {v} {
    set s [string tolower [join $v ""]]
    if {![regexp {^([-+0-9.e]*)([munpfk]?)(s|v|a|w|ohm|f)$} $s \
	      -> num prefix base]} {
	return -code error -errorcode {USCAL LIBERTY VALUE} "bad unit '$v'"
    }
    if {$num eq ""} { set num 1 }
    if {![string is double -strict $num]} {
	return -code error -errorcode {USCAL LIBERTY VALUE} "bad unit '$v'"
    }
    set scale [dict get {"" 1.0 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} \
		   $prefix]
    return [expr {$num * $scale}]
}

# ::uscal::liberty::SameUnit --
#
#	True when two unit values mean the same (both missing counts as the
#	same; unreadable ones compare as canonical text).
#
# Arguments:
#	v1, v2	unit attribute values, "" when missing.
# Results:
#	1 or 0.

proc ::uscal::liberty::SameUnit {v1 v2} {
    if {$v1 eq "" || $v2 eq ""} {
	return [expr {$v1 eq $v2}]
    }
    if {[catch {unit_value $v1} a] || [catch {unit_value $v2} b]} {
	return [expr {[lmap x $v1 {CanonValue $x}] eq
		      [lmap x $v2 {CanonValue $x}]}]
    }
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}

# ::uscal::liberty::UnitText --
#
#	Unit value as written in the library, for messages.
#
# Arguments:
#	v	attribute value or "".
# Results:
#	Text such as "1ns" or "1.0 pf" or "(none)".

proc ::uscal::liberty::UnitText {v} {
    if {$v eq ""} {
        return "(none)"
    }
    return [join $v " "]
}
