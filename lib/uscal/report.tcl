# report.tcl --
#
#	report.md of a characterisation run: what was run, and the
#	reference proof (median error and histogram per table, per variant).

namespace eval ::uscal::report {}

# ::uscal::report::char --
#
#	Arguments: a dictionary with keys kit, corner (the corners' names),
#	cells, jobs, runs (ngspice processes started), points (grid points
#	simulated), seconds, corners (a line per corner, optional) and
#	variants: a list of {name library_file comparison bound ?corner?},
#	where comparison is the result of reference::compare (empty for a
#	corner with no shipped tables).  Results: Markdown, one reference
#	section per corner and variant.

proc ::uscal::report::char {info} {
    set md "# USCAL characterisation report\n\n"
    append md "| what | value |\n|---|---|\n"
    foreach {k label} {kit kit corner corner cells cells jobs "ngspice processes at once"
	runs "ngspice processes run (not cached)" points "grid points simulated"
	seconds "wall time (s)"} {
	append md "| $label | [dict get $info $k] |\n"
    }
    if {[dict exists $info corners]} {
	append md "\nCorners:\n\n"
	foreach line [dict get $info corners] {
	    append md "- $line\n"
	}
    }
    append md [left_out [lmap v [dict get $info variants] {
	lassign $v name file cmp bound corner misses
	list $corner $name $misses
    }]]
    foreach v [dict get $info variants] {
	lassign $v name file cmp bound corner misses bounds
	set title [expr {$corner eq "" ? "" : ", corner $corner"}]
	set written [expr {$file eq "" ? "no library written" : [file tail $file]}]
	append md "\n## Reference proof: $name netlist$title ($written)\n\n"
	if {![llength $cmp]} {
	    append md "The kit ships no Liberty at this corner: no reference tables,\
		and no cell is gated by the kit's medians here.  The gate of\
		this corner is the independent hand-written decks of the\
		tests (`make check`).\n"
	    continue
	}
	set classes [::uscal::reference::classes $cmp]
	append md "Relative error of each table point against the twin's table in the\
	    kit's shipped Liberty at the same corner and grid (unconditional\
	    groups; the twins have no conditional ones); bound on the median\
	    of each cell's arc class: [format %.0f [expr {$bound * 100}]] %"
	dict for {class b} $bounds {
	    if {$b != $bound} {
		append md ", $class [format %.0f [expr {$b * 100}]] % (the kit's wider bound)"
	    }
	}
	append md ".  A cell with a timing class outside its bound is left\
	    out of the library; the other classes are reported, not gated.\n\n"
	append md [verdicts $classes $bound $bounds]
	append md "\nError histogram per cell and arc class (absolute relative error,\
	    points per bin):\n\n"
	set labels [dict keys [::uscal::reference::histogram {0}]]
	append md "| cell | class | [join $labels { | }] |\n|---|---[string repeat |--- [llength $labels]]|\n"
	foreach c $classes {
	    set h [::uscal::reference::histogram [dict get $c errors]]
	    append md "| [dict get $c cell] | [dict get $c table] | [join [dict values $h] { | }] |\n"
	}
	append md "\nPer arc and table:\n\n"
	append md "| cell | arc | sense | table | median | worst | points |\n"
	append md "|---|---|---|---|---|---|---|\n"
	foreach t $cmp {
	    set worst [::uscal::reference::worst [dict get $t errors]]
	    append md [format "| %s | %s->%s | %s | %s | %.1f %% | %.1f %% | %d |\n" \
		[dict get $t cell] [dict get $t related] [dict get $t pin] \
		[dict get $t sense] [dict get $t table] \
		[expr {[dict get $t median] * 100}] [expr {$worst * 100}] \
		[llength [dict get $t errors]]]
	}
    }
    return $md
}

# ::uscal::report::verdicts --
#
#	The verdict table of a reference proof: per cell and arc class
#	(reference::classes) the median and worst error, the points, the
#	bound and "within" or "OUTSIDE" it.  Arguments: the classes, the
#	statement's bound, optional: class -> bound for the classes whose
#	bound is another (char::run's bounds).  Results: a Markdown table,
#	which `uscal char' also prints.

proc ::uscal::report::verdicts {classes bound {bounds {}}} {
    set md "| cell | class | arcs | median | worst | points | bound | verdict |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    foreach c $classes {
	set worst [::uscal::reference::worst [dict get $c errors]]
	set b [expr {[dict exists $bounds [dict get $c table]]
	    ? [dict get $bounds [dict get $c table]] : $bound}]
	append md [format "| %s | %s | %d | %.1f %% | %.1f %% | %d | %.0f %% | %s |\n" \
	    [dict get $c cell] [dict get $c table] [dict get $c arcs] \
	    [expr {[dict get $c median] * 100}] [expr {$worst * 100}] \
	    [llength [dict get $c errors]] [expr {$b * 100}] \
	    [expr {[::uscal::reference::within [dict get $c median] $b]
		   ? "within" : "OUTSIDE"}]]
    }
    return $md
}

# ::uscal::report::left_out --
#
#	The "Left out" section of report.md and of make corners' summary:
#	one row per corner, variant and cell that the reference gate left
#	out of that corner's library, with every class it missed
#	(reference::left_out's words).  Argument: a list of {corner variant
#	misses}, misses as reference::gate gives them.  Results: Markdown,
#	"None." under the heading where no cell was left out.

proc ::uscal::report::left_out {groups} {
    set md "\n## Left out\n\nCells left out of a corner's library by the reference\
	gate: a timing class's median error against the twins' tables outside\
	its bound (one row per corner, variant and cell; every class it\
	missed).\n\n"
    set rows {}
    foreach g $groups {
	lassign $g corner variant misses
	dict for {cell why} [::uscal::reference::left_out $misses] {
	    append rows "| $corner | $variant | $cell | $why |\n"
	}
    }
    if {$rows eq ""} {
	return "${md}None.\n"
    }
    append md "| corner | variant | cell | classes outside |\n|---|---|---|---|\n$rows"
}
