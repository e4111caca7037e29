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
    foreach v [dict get $info variants] {
	lassign $v name file cmp bound corner
	set title [expr {$corner eq "" ? "" : ", corner $corner"}]
	append md "\n## Reference proof: $name netlist$title ([file tail $file])\n\n"
	if {![llength $cmp]} {
	    append md "The kit ships no Liberty at this corner: no reference tables.\n"
	    continue
	}
	set classes [::uscal::reference::classes $cmp]
	append md "Relative error of each table point against the twin's table in the\
	    kit's shipped Liberty at the same corner and grid (unconditional\
	    groups; the twins have no conditional ones); bound on the median\
	    of each cell's arc class: [format %.0f [expr {$bound * 100}]] %.\n\n"
	append md [verdicts $classes $bound]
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
#	(reference::classes) the median and worst error, the points and
#	"within" or "OUTSIDE" the bound.  Results: a Markdown table, which
#	`uscal char' also prints.

proc ::uscal::report::verdicts {classes bound} {
    set md "| cell | class | arcs | median | worst | points | verdict |\n"
    append md "|---|---|---|---|---|---|---|\n"
    foreach c $classes {
	set worst [::uscal::reference::worst [dict get $c errors]]
	append md [format "| %s | %s | %d | %.1f %% | %.1f %% | %d | %s |\n" \
	    [dict get $c cell] [dict get $c table] [dict get $c arcs] \
	    [expr {[dict get $c median] * 100}] [expr {$worst * 100}] \
	    [llength [dict get $c errors]] \
	    [expr {[::uscal::reference::within [dict get $c median] $bound]
		   ? "within" : "OUTSIDE"}]]
    }
    return $md
}
