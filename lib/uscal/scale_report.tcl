# scale_report.tcl --
#
#	scale.md of a scale run: the target, the design and fit options, the
#	samples, and per iteration the simulation count and the
#	leave-one-out error per arc (median, worst, entries over the
#	threshold, in units of the bound: 5 % or 2 ps).  Neither the LOO
#	error nor the count is a pass mark; a hold-out proof, where one is
#	run, adds its own section (report::holdout).

namespace eval ::uscal::report {}

# ::uscal::report::scale --
#
#	Arguments: kit, target corner name, its conditions, cell names,
#	variants, the options (scale::options) and scale::run's result.
#	Results: Markdown.

proc ::uscal::report::scale {kit target cond names variants o r} {
    set md "# USCAL scale report\n\n"
    append md "| what | value |\n|---|---|\n"
    set rows [list kit [dict get $kit name] \
	"target corner" "$target ([dict get $cond vdd] V, [dict get $cond temp] C)" \
	cells [join $names ", "] variants [join $variants ", "] \
	"design" "[dict get $o initial] (V, T) corners, box corners [expr {[dict get $o box] ? "in" : "out"}],\
	    maximin Latin hypercube of [dict get $o tries] tries, seed [dict get $o seed]; each\
	    corner carries the target's whole (slew, load) grid" \
	"predictor" "moving least squares, basis order [dict get $o order], alpha\
	    [dict get $o alpha], transform [dict get $o transform]" \
	"LOO threshold" "[dict get $o loo_threshold] (units of the bound)" \
	"limits" "--max-iter [dict get $o max_iter], --max-sims [dict get $o max_sims]\
	    (0: none), [dict get $o resample_n] new corner(s) per flagged one" \
	"simulations" "[dict get $r sims] ([llength [dict get $r samples]] corners of\
	    [dict get $r per_corner])" \
	"direct corners the same simulations buy" [format %.1f [expr {double([dict get $r sims]) /
	    max(1, [dict get $r per_corner])}]] \
	"iterations ended" [dict get $r stop] \
	"wall time (s)" [dict get $r seconds]]
    foreach {k v} $rows {
	append md "| $k | $v |\n"
    }
    append md "\nThe LOO error and the simulation count are not pass marks: the\
	proof is against direct ngspice runs at points the fit never saw\
	(`make scale-proof`).\n"
    append md "\n## Samples\n\n| corner | V | T (C) | iteration |\n|---|---|---|---|\n"
    foreach s [dict get $r samples] {
	lassign $s cn v t it
	append md "| $cn | $v | $t | $it |\n"
    }
    append md "\n## Leave-one-out error per iteration\n\n"
    append md "Per arc: median and worst LOO error over its table entries and\
	samples, in units of the bound, and the entries over the threshold.\n\n"
    append md "| iteration | corners | new | simulations | corners flagged | variant | cell | arc | median | worst | over |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach h [dict get $r history] {
	dict for {key st} [dict get $h loo] {
	    lassign $key variant cell k
	    lassign $st med worst over
	    append md [format "| %d | %d | %d | %d | %d | %s | %s | %s | %.3f | %.3f | %d |\n" \
		[dict get $h iteration] [dict get $h corners] [dict get $h new] \
		[dict get $h sims] [dict get $h flagged] $variant $cell \
		[::uscal::arcs::name [dict get [lindex [dict get $r fit data $variant \
		    [dict get $r fit first] $cell arcs] $k] arc]] $med $worst $over]
	}
    }
    return $md
}

# ::uscal::report::holdout --
#
#	The hold-out section: per hold-out corner, variant, cell and table
#	kind, the worst error in units of the bound and where.  Arguments:
#	a list of {corner variant comparison} (holdout::compare).  Results:
#	Markdown.

proc ::uscal::report::holdout {rows} {
    set md "| corner | variant | cell | table | groups | worst (x bound) | at (i, j): scaled / direct |\n"
    append md "|---|---|---|---|---|---|---|\n"
    foreach row $rows {
	lassign $row cn variant cmp
	set by {}
	foreach e $cmp {
	    dict lappend by [list [dict get $e cell] [dict get $e table]] $e
	}
	dict for {key es} $by {
	    lassign $key cell tab
	    set w [::uscal::holdout::worst $es [list $tab]]
	    lassign [dict get $w at] i j p d
	    append md [format "| %s | %s | %s | %s | %d | %.3f | (%d, %d): %.5g / %.5g |\n" \
		$cn $variant $cell $tab [llength $es] [dict get $w worst] $i $j $p $d]
	}
    }
    return $md
}
