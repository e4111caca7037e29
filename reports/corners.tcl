# corners.tcl --
#
#	The reference proof at every shipped corner (make corners): the
#	kit's default cells, plain and extracted, characterised at all the
#	corners the kit ships an hd NLDM Liberty for, in one `char' run (one
#	ngspice process per cell, variant and model section, looping over
#	that section's corners), each library compared with its corner's
#	shipped tables.  Writes build/corners.md: median (absolute and
#	signed) and worst error per corner, cell and arc class, both
#	variants; and a summary of it to reports/corners.md and standard
#	output: per corner and class the largest median over the cells; the
#	signed median of each cell's rising delay; the medians outside their
#	bound, gathered per variant, cell and class; and the cells the gate
#	left out of each corner's library (section "Left out",
#	report::left_out, as report.md has it).
#
#	Run (from the project root):  tclsh reports/corners.tcl ?JOBS?
#	(JOBS: ngspice processes at once, default the cores).  Each process takes at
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
    # corner -> variant -> classes; corner -> variant -> class -> bound;
    # the gate's misses as {corner variant cell class median bound}, and
    # as {corner variant misses} for the Left out section.
    set by {}
    set bounds {}
    set misses {}
    set left {}
    foreach v [dict get $r comparisons] {
	lassign $v variant file cmp bound cn gm bs
	dict set by $cn $variant [::uscal::reference::classes $cmp]
	dict set bounds $cn $variant $bs
	foreach m $gm {
	    lappend misses [list $cn $variant [dict get $m cell] [dict get $m class] \
		[dict get $m median] [dict get $m bound]]
	}
	lappend left [list $cn $variant $gm]
    }
    set head "Command: `make corners` (tclsh reports/corners.tcl $jobs): default\
	cells of sky130A, plain and extracted, at the kit's [llength $cnames]\
	shipped hd corners, [format %.0f $secs] s wall with $jobs ngspice processes\
	at once ([expr {$::uscal::runner::started - $started}] processes run, the\
	rest from the cache), at most two corners of a model section per\
	process.  Error: relative, per table point, against the twin's\
	table in the corner's shipped Liberty; bound on each cell and\
	class's median: 25 % plain, 10 % extracted, or the kit's wider\
	bound for a class at a model section ([WideBounds]).  A cell\
	outside a bound is left out of that corner's library.\n"
    set full "# Reference proof at every shipped corner\n\n$head"
    set sum "# Reference proof at every shipped corner (summary)\n\n$head"
    append sum "\nLargest median over the cells, per corner and arc class,\
	plain / extracted (the cell it belongs to in brackets where a bound\
	is missed):\n\n"
    append sum "| corner | [join $tables { | }] |\n|---[string repeat |--- [llength $tables]]|\n"
    dict for {cn vs} $by {
	set row "| $cn"
	foreach tab $tables {
	    set cellv {}
	    foreach variant {plain extracted} {
		set bound [dict get $bounds $cn $variant $tab]
		set ms {}
		foreach c [dict get $vs $variant] {
		    if {[dict get $c table] eq $tab} {
			lappend ms [list [dict get $c median] [dict get $c cell]]
		    }
		}
		lassign [Worst $ms] m cell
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
	lassign $m cn variant cell tab v b
	dict lappend groups [list $variant $cell $tab] [list $v $cn $b]
    }
    set nclass [expr {[dict size $by] * [llength $cells] * [llength $tables]}]
    append sum "\nOutside the bound: [llength $misses] of [expr {2 * $nclass}]\
	medians (corner, variant, cell, class)[expr {[llength $misses] ? ":" : "."}]\n\n"
    if {[llength $misses]} {
	append sum "| variant | cell | class | bound | corners | worst median |\n|---|---|---|---|---|---|\n"
	dict for {key vs} $groups {
	    lassign $key variant cell tab
	    lassign [Worst $vs] v cn b
	    append sum [format "| %s | %s | %s | %.0f %% | %d | %.1f %% (%s) |\n" $variant \
		$cell $tab [expr {$b * 100}] [llength $vs] [expr {$v * 100}] $cn]
	}
    }
    append sum [::uscal::report::left_out $left]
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

# ::corners::Worst --
#
#	The element of a list of {median ...} whose median is the greatest
#	(the first of equals: lsort is stable).

proc ::corners::Worst {vs} {
    lindex [lsort -real -decreasing -index 0 $vs] 0
}

# ::corners::WideBounds --  the kit's wider bounds, as the header names them.

proc ::corners::WideBounds {} {
    set kit [::uscal::kit::load sky130A]
    set out {}
    foreach b [dict get $kit wide_bounds] {
	lappend out [format "%s %s at %s: %.0f %%" [dict get $b variant] \
	    [join [dict get $b classes] " and "] [dict get $b section] \
	    [expr {[dict get $b bound] * 100}]]
    }
    expr {[llength $out] ? [join $out "; "] : "none"}
}

# ::corners::Signed --  the signed median of a class's errors (fraction).

proc ::corners::Signed {cl} {
    ::uscal::util::median [dict get $cl errors]
}

# Run as a script, not sourced (tests/gate.test sources it for its procs).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set jobs [expr {[llength $argv] && [lindex $argv 0] ne "" ? [lindex $argv 0] : [::uscal::util::cores]}]
    lassign [::corners::main $jobs] full sum
    ::uscal::util::writefile [file join $root build corners.md] $full
    ::uscal::util::writefile [file join $root reports corners.md] $sum
    puts $sum
    puts "written: build/corners.md, reports/corners.md"
}
