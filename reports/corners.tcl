# corners.tcl --
#
#	The reference proof at every shipped corner (make corners): the
#	kit's default cells, plain and extracted, characterised at all the
#	corners the kit ships an hd NLDM Liberty for, in one `char' run (one
#	ngspice process per cell, variant and model section, looping over
#	that section's corners), each library compared with its corner's
#	shipped tables.  Writes build/corners.md: median (absolute and
#	signed) and worst error per corner, cell and arc class, both
#	variants; and a summary of it to standard output, which
#	reports/corners.md holds a copy of: per corner and class the largest
#	median over the cells; the signed median of each cell's rising delay;
#	the medians outside the bound, gathered per variant, cell and class.
#
#	Run (from the project root):  tclsh reports/corners.tcl ?JOBS?
#	(JOBS: ngspice processes at once, default 4).  Each process takes at
#	most two corners of a model section (char's per_process), so that
#	the eight ss corners of one cell are four processes, not one of
#	eight times the length.  Output folder build/corners; results cached
#	like every USCAL run.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require uscal

namespace eval ::corners {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# ::corners::main --
#
#	Arguments: jobs.  Results: {full summary} Markdown texts.

proc ::corners::main {jobs} {
    variable tables
    set kit [::uscal::kit::load sky130A]
    set cnames [dict keys [dict get $kit corners]]
    set t0 [clock milliseconds]
    set started $::uscal::runner::started
    set r [::uscal::char::run [dict create kit sky130A corners $cnames \
	cells {} out [file join $::root build corners] jobs $jobs \
	variants {plain extracted} celldir {} per_process 2]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    # corner -> variant -> classes
    set by {}
    foreach v [dict get $r comparisons] {
	lassign $v variant file cmp bound cn
	dict set by $cn $variant [::uscal::reference::classes $cmp]
    }
    set head "Command: `make corners` (tclsh reports/corners.tcl $jobs): default\
	cells of sky130A, plain and extracted, at the kit's [llength $cnames]\
	shipped hd corners, [format %.0f $secs] s wall with $jobs ngspice processes\
	at once ([expr {$::uscal::runner::started - $started}] processes run, the\
	rest from the cache), at most two corners of a model section per process.  Error: relative, per table point, against the twin's\
	table in the corner's shipped Liberty; bound on each cell and\
	class's median: 25 % plain, 10 % extracted.\n"
    set full "# Reference proof at every shipped corner\n\n$head"
    set sum "# Reference proof at every shipped corner (summary)\n\n$head"
    append sum "\nLargest median over the cells, per corner and arc class,\
	plain / extracted (the cell it belongs to in brackets where a bound\
	is missed):\n\n"
    append sum "| corner | [join $tables { | }] |\n|---[string repeat |--- [llength $tables]]|\n"
    set misses {}
    dict for {cn vs} $by {
	set row "| $cn"
	foreach tab $tables {
	    set cellv {}
	    foreach variant {plain extracted} {
		set bound [::uscal::reference::bound $variant]
		set worst {}
		foreach c [dict get $vs $variant] {
		    if {[dict get $c table] ne $tab} continue
		    set m [dict get $c median]
		    if {$worst eq {} || $m > [lindex $worst 0]} {
			set worst [list $m [dict get $c cell]]
		    }
		    if {![::uscal::reference::within $m $bound]} {
			lappend misses [list $cn $variant [dict get $c cell] $tab $m]
		    }
		}
		lassign $worst m cell
		set s [format %.1f [expr {$m * 100}]]
		if {![::uscal::reference::within $m $bound]} {
		    append s " ([string map {usc_ {}} $cell])"
		}
		lappend cellv $s
	    }
	    append row " | [join $cellv { / }]"
	}
	append sum "$row |\n"
    }
    # Signed medians of the rising delay: which way each cell misses.
    set cells [lsort -unique [lmap c [dict get [lindex [dict values $by] 0] plain] {
	dict get $c cell}]]
    append sum "\nSigned median of cell_rise (ours against shipped; negative:\
	ours faster), plain / extracted:\n\n"
    append sum "| corner | [join [lmap c $cells {string map {usc_ {}} $c}] { | }] |\n"
    append sum "|---[string repeat |--- [llength $cells]]|\n"
    dict for {cn vs} $by {
	set row "| $cn"
	foreach cell $cells {
	    set pair {}
	    foreach variant {plain extracted} {
		foreach c [dict get $vs $variant] {
		    if {[dict get $c cell] eq $cell && [dict get $c table] eq "cell_rise"} {
			lappend pair [format %+.1f [expr {[Signed $c] * 100}]]
		    }
		}
	    }
	    append row " | [join $pair { / }]"
	}
	append sum "$row |\n"
    }
    # The misses, gathered per variant, cell and class over the corners.
    set groups {}
    foreach m $misses {
	lassign $m cn variant cell tab v
	dict lappend groups [list $variant $cell $tab] [list $v $cn]
    }
    set nclass [expr {[dict size $by] * [llength $cells] * [llength $tables]}]
    append sum "\nOutside the bound: [llength $misses] of [expr {2 * $nclass}]\
	medians (corner, variant, cell, class)[expr {[llength $misses] ? ":" : "."}]\n\n"
    if {[llength $misses]} {
	append sum "| variant | cell | class | corners | worst median |\n|---|---|---|---|---|\n"
	dict for {key vs} $groups {
	    lassign $key variant cell tab
	    lassign [lindex [lsort -real -decreasing -index 0 $vs] 0] v cn
	    append sum [format "| %s | %s | %s | %d | %.1f %% (%s) |\n" $variant \
		$cell $tab [llength $vs] [expr {$v * 100}] $cn]
	}
    }
    # The full tables.
    dict for {cn vs} $by {
	append full "\n## $cn\n\n| cell | class | plain median | plain signed | plain worst\
	    | extracted median | extracted signed | extracted worst |\n"
	append full "|---|---|---|---|---|---|---|---|\n"
	foreach cp [dict get $vs plain] ce [dict get $vs extracted] {
	    append full [format "| %s | %s | %.1f %% | %+.1f %% | %.1f %% | %.1f %% | %+.1f %% | %.1f %% |\n" \
		[dict get $cp cell] [dict get $cp table] \
		[expr {[dict get $cp median] * 100}] [expr {[Signed $cp] * 100}] \
		[expr {[::uscal::reference::worst [dict get $cp errors]] * 100}] \
		[expr {[dict get $ce median] * 100}] [expr {[Signed $ce] * 100}] \
		[expr {[::uscal::reference::worst [dict get $ce errors]] * 100}]]
	}
    }
    list $full $sum
}

# ::corners::Signed --  the signed median of a class's errors (fraction).

proc ::corners::Signed {cl} {
    ::uscal::util::median [dict get $cl errors]
}

set jobs [expr {[llength $argv] && [lindex $argv 0] ne "" ? [lindex $argv 0] : [::uscal::util::cores]}]
lassign [::corners::main $jobs] full sum
::uscal::util::writefile [file join $root build corners.md] $full
puts $sum
puts "written: build/corners.md"
