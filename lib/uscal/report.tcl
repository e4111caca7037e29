# report.tcl --
#
#	report.md of a characterisation run: what was run, and the
#	reference proof (median error and histogram per table, per variant).

namespace eval ::uscal::report {}

# ::uscal::report::char --
#
#	Arguments: a dictionary with keys kit, corner, cells, jobs, runs
#	(ngspice processes started), points (grid points simulated), seconds,
#	and variants: a list of {name library_file comparison bound}, where
#	comparison is the result of reference::compare.  Results: Markdown.

proc ::uscal::report::char {info} {
    set md "# USCAL characterisation report\n\n"
    append md "| what | value |\n|---|---|\n"
    foreach {k label} {kit kit corner corner cells cells jobs "ngspice processes at once"
	runs "ngspice processes run (not cached)" points "grid points simulated"
	seconds "wall time (s)"} {
	append md "| $label | [dict get $info $k] |\n"
    }
    foreach v [dict get $info variants] {
	lassign $v name file cmp bound
	append md "\n## Reference proof: $name netlist ([file tail $file])\n\n"
	append md "Relative error of each table point against the twin's table in the\
	    kit's shipped Liberty at the same corner and grid; bound on the\
	    median: [format %.0f [expr {$bound * 100}]] %.\n\n"
	append md "| cell | arc | table | median | worst | points | verdict |\n"
	append md "|---|---|---|---|---|---|---|\n"
	foreach t $cmp {
	    set worst [::uscal::util::max [lmap e [dict get $t errors] {expr {abs($e)}}]]
	    append md [format "| %s | %s->%s | %s | %.1f %% | %.1f %% | %d | %s |\n" \
		[dict get $t cell] [dict get $t related] [dict get $t pin] \
		[dict get $t table] [expr {[dict get $t median] * 100}] \
		[expr {$worst * 100}] [llength [dict get $t errors]] \
		[expr {[dict get $t median] <= $bound ? "within" : "OUTSIDE"}]]
	}
	append md "\nError histogram (absolute relative error, points per bin):\n\n"
	set first [lindex $cmp 0]
	set labels [dict keys [::uscal::reference::histogram [dict get $first errors]]]
	append md "| table | [join $labels { | }] |\n|---[string repeat |--- [llength $labels]]|\n"
	foreach t $cmp {
	    set h [::uscal::reference::histogram [dict get $t errors]]
	    append md "| [dict get $t cell] [dict get $t table] | [join [dict values $h] { | }] |\n"
	}
    }
    return $md
}
