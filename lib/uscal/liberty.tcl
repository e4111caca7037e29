# liberty.tcl --
#
#	Liberty (.lib) core of USCAL: namespace ::uscal::liberty and the
#	tree format shared by the reader, writer, editor and lint.  The
#	procs live in the files sourced at the end of this one:
#
#	    liberty_parse.tcl   parse_file, parse_string (text -> tree)
#	    liberty_write.tcl   write, write_file, normalise (tree -> text)
#	    liberty_tree.tcl    accessors (node_*, children, find_groups,
#	                        cell, find_path, attr_value, set_attr,
#	                        table_values, table_index)
#	    liberty_table.tcl   table_at (a table's value between its
#	                        index points)
#	    liberty_timing.tcl  timing groups (timing_groups, timing_group,
#	                        timing_match)
#	    liberty_edit.tcl    subset, merge, set_cell
#	    liberty_units.tcl   units, unit_value, convert_units (and the
#	                        table of what converts by which unit)
#
#	Tree nodes are plain Tcl lists:
#
#	    group TYPE ARGS CHILDREN   e.g. {group cell {usc_inv_1} {...}}
#	    attr NAME VALUE            e.g. {attr direction input}
#	    complex NAME ARGS          e.g. {complex index_1 {{0.01, 0.02}}}
#
#	ARGS are lists of unquoted strings, CHILDREN a list of nodes in file
#	order, VALUE an unquoted string.  A library file is one top node
#	{group library {NAME} {...}}.

namespace eval ::uscal::liberty {
    namespace export parse_file parse_string write write_file normalise \
	node_kind node_type node_name node_args children find_groups cell \
	find_path attr_value set_attr table_values table_index table_at \
	subset merge set_cell timing_groups timing_group timing_match \
	units unit_value convert_units
}

foreach ::uscal::liberty::f {
    liberty_parse.tcl
    liberty_write.tcl
    liberty_tree.tcl
    liberty_table.tcl
    liberty_timing.tcl
    liberty_edit.tcl
    liberty_units.tcl
} {
    source [file join [file dirname [info script]] $::uscal::liberty::f]
}
unset ::uscal::liberty::f
