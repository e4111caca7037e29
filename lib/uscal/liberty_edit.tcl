# liberty_edit.tcl --
#
#	Whole-library edits on Liberty trees: subset (keep some cells),
#	merge (cells of two libraries of one corner under the header of the
#	first, the second's values converted into the first's units; what
#	converts by which unit: liberty_units.tcl), set_cell (replace or add
#	one cell).

namespace eval ::uscal::liberty {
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
#	Cells of two libraries under the header of the first.  Where a unit
#	attribute of the second differs from the first's (by more than
#	1e-9 relative, float rounding), every value of the second's cells
#	and table templates that carries the unit is converted into the
#	first's units first (liberty_units.tcl: convert_units' rules).
#	Table templates of the second that the first lacks are added;
#	templates of the same name must be identical once converted.
#
# Arguments:
#	tree1, tree2	library groups.
#	name1, name2	names for messages (default: the library names).
# Results:
#	The merged library group.
# Errors:
#	All "cannot merge: ...": a unit attribute that cannot be read
#	(naming the library and the attribute) or that only one library has,
#	-errorcode {USCAL LIBERTY UNITS}; a value of the second that cannot
#	be converted (naming the library and where), the same code; another
#	corner: nom_voltage, nom_temperature, nom_process or the default
#	operating conditions differ (naming both libraries and values),
#	{USCAL LIBERTY CORNER}; a cell in both, or a template that differs,
#	{USCAL LIBERTY DUPLICATE}.

proc ::uscal::liberty::merge {tree1 tree2 {name1 ""} {name2 ""}} {
    variable templateGroups
    if {$name1 eq ""} { set name1 [lindex $tree1 2 0] }
    if {$name2 eq ""} { set name2 [lindex $tree2 2 0] }
    if {[catch {UnitFactors $tree2 $tree1 $name2 $name1} ufac opts]} {
	dict set opts -level 1
	return -options $opts "cannot merge: $ufac"
    }
    CheckCorner $tree1 $tree2 $name1 $name2 [dict get $ufac voltage_unit]
    set kf [KindFactors $ufac]
    set convert 0
    dict for {k f} $kf {
	if {$f != 1.0} { set convert 1 }
    }
    set templates [Templates $tree2]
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
	if {$type ne "cell" && $type ni $templateGroups} continue
	if {$convert && [catch {ConvertGroup $kid $kf $templates $name2 \
		library [Label $tree2]} kid opts]} {
	    dict set opts -level 1
	    return -options $opts "cannot merge: $kid"
	}
	if {$type eq "cell"} {
	    if {[dict exists $cells $name]} {
		return -code error -errorcode {USCAL LIBERTY DUPLICATE} \
		    "cannot merge: cell $name is in both $name1 and $name2"
	    }
	    dict set cells $name 1
	    lappend added $kid
	} else {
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
