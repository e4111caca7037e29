# make_cases.tcl --
#
#	Generator of the project's own Liberty test inputs in tests/cases/:
#	uscal_sample.lib, a sub-grid of the library the project's ngspice
#	characterisation of usc_inv_1 writes, and the nine broken copies
#	lint_*.lib, each the sample with one defect for tests/lint.test.
#	No number is typed here: every table value, index, capacitance and
#	limit is taken as the characterisation wrote it.
#
#	Usage (from the project root):
#	    bin/uscal char --variants plain --out DIR
#	    tclsh tests/cases/make_cases.tcl DIR/uscal_sky130A_tt_025C_1v80.lib

lappend auto_path [file join [file dirname [file dirname [file dirname \
    [file normalize [info script]]]]] lib]
package require uscal

namespace eval ::make_cases {
    namespace import ::uscal::liberty::*
    variable here [file dirname [file normalize [info script]]]
    # What the input must be.
    variable cellName usc_inv_1
    variable corner tt_025C_1v80
    # Rows (input slews) and columns (loads) of the 7x7 grid kept in the
    # sample, 0-based: first, middle and last slew; first, every second
    # and last load.  Non-square on purpose (3x4).
    variable keepRows {0 3 6}
    variable keepCols {0 2 4 6}
    variable template usc_del_3x4
    variable tableTypes {cell_rise cell_fall rise_transition fall_transition}
}

# ::make_cases::main --
#
#	Write the sample and the broken copies beside this script.
#
# Arguments:
#	argv	one element: the library written by bin/uscal char.
# Results:
#	None; prints the files written.
# Errors:
#	Wrong arguments; an input that is not the plain usc_inv_1 library
#	at tt_025C_1v80 on a 7x7 grid.

proc ::make_cases::main {argv} {
    variable here
    if {[llength $argv] != 1} {
	return -code error "usage: tclsh tests/cases/make_cases.tcl\
	    CHARDIR/uscal_sky130A_tt_025C_1v80.lib"
    }
    set src [lindex $argv 0]
    set sample [Sample [parse_file $src] [file tail $src]]
    set text [Header uscal_sample.lib [SampleComment [file tail $src]]]
    WriteCase uscal_sample.lib $text[write $sample]
    foreach {name defect script} [Defects] {
	set tree [apply [list {t} $script ::make_cases] $sample]
	lset tree 2 0 uscal_[string range $name 5 end]
	set comment [list "Broken copy of uscal_sample.lib for tests/lint.test," \
	    "made by tests/cases/make_cases.tcl; numbers as in the sample." \
	    "One defect: $defect"]
	WriteCase $name.lib [Header $name.lib $comment][write $tree]
    }
    return
}

# ::make_cases::Sample --
#
#	The sample library: the characterised library renamed uscal_sample,
#	its 7x7 template replaced by usc_del_3x4 and every table cut to the
#	kept rows and columns.  Values are kept as their text.
#
# Arguments:
#	tree	parsed characterised library.
#	what	its file name (for messages).
# Results:
#	The sample tree.
# Errors:
#	Input of another cell, corner or grid.

proc ::make_cases::Sample {tree what} {
    variable cellName
    variable corner
    set cells [lmap c [find_groups $tree cell] {node_name $c}]
    if {$cells ne [list $cellName]} {
	return -code error "$what: expected the one cell $cellName, found: $cells"
    }
    if {[attr_value $tree default_operating_conditions] ne $corner} {
	return -code error "$what: expected corner $corner"
    }
    set templates [find_groups $tree lu_table_template]
    if {[llength $templates] != 1} {
	return -code error "$what: expected one lu_table_template"
    }
    set old [node_name [lindex $templates 0]]
    lset tree 2 0 uscal_sample
    set kids {}
    foreach k [children $tree] {
	if {[node_kind $k] eq "group" && [node_type $k] eq "lu_table_template"} {
	    set k [Template $k]
	} elseif {[node_kind $k] eq "group" && [node_type $k] eq "cell"} {
	    set k [CutTables $k $old $what]
	}
	lappend kids $k
    }
    lset tree 3 $kids
    return $tree
}

# ::make_cases::Template --
#
#	The 3x4 template in place of the characterisation's 7x7 one: same
#	variables, index_1 "1, 2, 3", index_2 "1, 2, 3, 4".
#
# Arguments:
#	group	the lu_table_template group read.
# Results:
#	The new template group.

proc ::make_cases::Template {group} {
    variable template
    variable keepRows
    variable keepCols
    set kids {}
    foreach k [children $group] {
	switch -- [node_type $k] {
	    index_1 { set k [list complex index_1 [list [Ordinals $keepRows]]] }
	    index_2 { set k [list complex index_2 [list [Ordinals $keepCols]]] }
	}
	lappend kids $k
    }
    return [list group lu_table_template [list $template] $kids]
}

# ::make_cases::Ordinals --
#
#	"1, 2, ... N" for a list of N elements.
#
# Arguments:
#	l	a list.
# Results:
#	The index text.

proc ::make_cases::Ordinals {l} {
    set n 0
    return [join [lmap x $l {incr n}] ", "]
}

# ::make_cases::CutTables --
#
#	Walk a group and cut every NLDM table under it (groups of type in
#	tableTypes using template OLD) to the kept rows and columns.
#
# Arguments:
#	group	a cell, pin or timing group.
#	old	name of the characterisation's template.
#	what	file name for messages.
# Results:
#	The new group.
# Errors:
#	A table on another template.

proc ::make_cases::CutTables {group old what} {
    variable tableTypes
    variable template
    set kids {}
    foreach k [children $group] {
	if {[node_kind $k] eq "group"} {
	    if {[node_type $k] in $tableTypes} {
		if {[node_name $k] ne $old} {
		    return -code error "$what: [node_type $k] on template\
			[node_name $k], expected $old"
		}
		set k [Cut $k $what]
		lset k 2 0 $template
	    } else {
		set k [CutTables $k $old $what]
	    }
	}
	lappend kids $k
    }
    lset group 3 $kids
    return $group
}

# ::make_cases::Cut --
#
#	One table cut to the kept rows and columns; numbers kept as text.
#
# Arguments:
#	table	a table group with index_1, index_2 and values.
#	what	file name for messages.
# Results:
#	The cut table.
# Errors:
#	A table that is not 7x7.

proc ::make_cases::Cut {table what} {
    variable keepRows
    variable keepCols
    set kids {}
    foreach k [children $table] {
	switch -- [node_type $k] {
	    index_1 {
		set k [list complex index_1 \
		    [list [Pick [Split [node_args $k] $what] $keepRows]]]
	    }
	    index_2 {
		set k [list complex index_2 \
		    [list [Pick [Split [node_args $k] $what] $keepCols]]]
	    }
	    values {
		set rows [node_args $k]
		if {[llength $rows] != 7} {
		    return -code error "$what: [node_type $table] has\
			[llength $rows] rows, expected 7"
		}
		set k [list complex values [lmap r $keepRows {
		    Pick [Split [list [lindex $rows $r]] $what] $keepCols
		}]]
	    }
	}
	lappend kids $k
    }
    return [list group [node_type $table] [node_args $table] $kids]
}

# ::make_cases::Split --
#
#	The number texts of a one-argument list "a, b, c" (7 expected).
#
# Arguments:
#	args1	argument list of an index or one values row.
#	what	file name for messages.
# Results:
#	List of the 7 texts, unchanged.
# Errors:
#	Not 7 of them.

proc ::make_cases::Split {args1 what} {
    set parts [regexp -all -inline {[^,\s]+} [join $args1 ,]]
    if {[llength $parts] != 7} {
	return -code error "$what: expected 7 numbers, got: $args1"
    }
    return $parts
}

# ::make_cases::Pick --
#
#	The chosen elements joined by ", ".
#
# Arguments:
#	parts	list of texts.
#	which	0-based positions.
# Results:
#	The joined text.

proc ::make_cases::Pick {parts which} {
    return [join [lmap i $which {lindex $parts $i}] ", "]
}

# ::make_cases::Defects --
#
#	The broken copies: file name, defect, and a script that takes the
#	sample tree in t and returns it with that one defect.
#
# Arguments:
#	None.
# Results:
#	Flat list NAME DEFECT SCRIPT ...

proc ::make_cases::Defects {} {
    return {
	lint_no_direction {pin A has no direction.} {
	    Edit $t {cell usc_inv_1 pin A} {Drop $g direction}
	}
	lint_no_delay_model {no delay_model.} {
	    Drop $t delay_model
	}
	lint_no_thresholds {no input_threshold_pct_rise.} {
	    Drop $t input_threshold_pct_rise
	}
	lint_no_voltage_map {no voltage_map.} {
	    Drop $t voltage_map
	}
	lint_misspelt_sense {timing_sense misspelt timming_sense.} {
	    Edit $t {cell usc_inv_1 pin Y timing {}} {Rename $g timing_sense timming_sense}
	}
	lint_misspelt_cap {capacitance misspelt capacitence.} {
	    Edit $t {cell usc_inv_1 pin A} {Rename $g capacitance capacitence}
	}
	lint_bad_related_pin {related_pin names B, which is no pin of the cell.} {
	    Edit $t {cell usc_inv_1 pin Y timing {}} {set_attr $g related_pin B}
	}
	lint_bad_timing_sense {timing_sense is negative, not negative_unate.} {
	    Edit $t {cell usc_inv_1 pin Y timing {}} {set_attr $g timing_sense negative}
	}
	lint_table_shape {cell_rise row 2 has 3 values, index_2 has 4.} {
	    Edit $t {cell usc_inv_1 pin Y timing {} cell_rise usc_del_3x4} {
		set i [lsearch -index 1 [children $g] values]
		set row [Split4 [lindex $g 3 $i 2 1]]
		lset g 3 $i 2 1 [join [lrange $row 0 end-1] ", "]
		set g
	    }
	}
    }
}

# ::make_cases::Split4 --
#
#	The number texts of one values row of the sample.
#
# Arguments:
#	row	"a, b, c, d".
# Results:
#	List of texts.

proc ::make_cases::Split4 {row} {
    return [regexp -all -inline {[^,\s]+} $row]
}

# ::make_cases::Edit --
#
#	Apply a script to the first group at a path below a group.
#
# Arguments:
#	node	a group.
#	path	pairs TYPE NAME ("" for an unnamed group such as timing ()).
#	script	evaluated with the reached group in g; its result replaces it.
# Results:
#	The new group.
# Errors:
#	A missing step of the path.

proc ::make_cases::Edit {node path script} {
    if {![llength $path]} {
	return [apply [list {g} $script ::make_cases] $node]
    }
    lassign $path type name
    set kids [children $node]
    set i 0
    foreach k $kids {
	if {[node_kind $k] eq "group" && [node_type $k] eq $type
		&& [node_name $k] eq $name} {
	    lset node 3 $i [Edit $k [lrange $path 2 end] $script]
	    return $node
	}
	incr i
    }
    return -code error "no $type $name under [node_type $node] [node_name $node]"
}

# ::make_cases::Drop --
#
#	A group without its attributes (simple or complex) of one name.
#
# Arguments:
#	g	a group.
#	name	attribute name.
# Results:
#	The new group.
# Errors:
#	No such attribute (the edit would not make its defect).

proc ::make_cases::Drop {g name} {
    set kids [lmap k [children $g] {
	if {[node_kind $k] ne "group" && [node_type $k] eq $name} continue
	set k
    }]
    if {[llength $kids] == [llength [children $g]]} {
	return -code error "[node_type $g] [node_name $g]: no $name to drop"
    }
    lset g 3 $kids
    return $g
}

# ::make_cases::Rename --
#
#	A group with one simple attribute renamed.
#
# Arguments:
#	g	a group.
#	from	attribute name.
#	to	new name.
# Results:
#	The new group.
# Errors:
#	No attribute FROM.

proc ::make_cases::Rename {g from to} {
    set i [lsearch -exact -index 1 [children $g] $from]
    if {$i < 0} {
	return -code error "[node_type $g] [node_name $g]: no $from to rename"
    }
    lset g 3 $i 1 $to
    return $g
}

# ::make_cases::SampleComment --
#
#	Comment lines saying how the sample was made.
#
# Arguments:
#	srcname	file name of the characterised library.
# Results:
#	List of lines.

proc ::make_cases::SampleComment {srcname} {
    variable keepRows
    variable keepCols
    variable cellName
    variable corner
    return [list \
	"The project's own small Liberty for the tests.  Made by" \
	"    bin/uscal char --variants plain --out DIR" \
	"    tclsh tests/cases/make_cases.tcl DIR/$srcname" \
	"Every number is as the characterisation wrote it: ngspice" \
	"measurements of $cellName (plain netlist) at sky130A $corner;" \
	"units, thresholds and operating conditions from the kit's hd header." \
	"Renamed uscal_sample; each 7x7 table cut to input slews (rows)" \
	"[Plus1 $keepRows] and loads (columns) [Plus1 $keepCols] of the grid," \
	"on the 3x4 template usc_del_3x4; no value rounded or changed."]
}

# ::make_cases::Plus1 --
#
#	1-based positions for a comment.
#
# Arguments:
#	l	0-based positions.
# Results:
#	"1, 4, 7".

proc ::make_cases::Plus1 {l} {
    return [join [lmap i $l {expr {$i + 1}}] ", "]
}

# ::make_cases::Header --
#
#	A C comment block opening a case file.
#
# Arguments:
#	name	file name.
#	lines	comment lines.
# Results:
#	The comment text, ending in a newline.

proc ::make_cases::Header {name lines} {
    set text "/* $name --\n *\n"
    foreach l $lines {
	append text " * $l\n"
    }
    return "$text */\n"
}

# ::make_cases::WriteCase --
#
#	Write one case file beside this script.
#
# Arguments:
#	name	file name.
#	text	contents.
# Results:
#	None; prints the path relative to the project root.

proc ::make_cases::WriteCase {name text} {
    variable here
    ::uscal::util::writefile [file join $here $name] $text
    puts "wrote tests/cases/$name"
}

::make_cases::main $argv
