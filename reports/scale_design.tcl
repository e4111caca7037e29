# scale_design.tcl --
#
#	make scale-design: the measurement behind scale's defaults.  On
#	usc_inv_1 and usc_nand2_2 (plain, process tt, the grid of
#	tt_025C_1v80), a fixed set of 50 hold-out corners is characterised
#	directly: the 42 corners of a 7 x 6 grid over the span (supply 1.28
#	to 1.95 V, temperature -40 to 100 C) less the four box corners, which
#	every design below samples, plus 12 drawn uniformly with seed 11.
#	Each design is then run by scale (three seeds each) and its fit
#	predicts every entry of every table at every hold-out corner that it
#	did not sample; the worst error, in units of the bound (5 % or
#	2 ps), is printed per design and seed, over all 50 corners and over
#	the 32 strictly inside the span.  Writes build/scale-design.md.
#
#	Run (from the project root):  tclsh reports/scale_design.tcl ?JOBS?
#	(default 4).  Work under build/scale-design; the cache is shared.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require uscal

namespace eval ::sdesign {
    variable cells {usc_inv_1 usc_nand2_2}
    variable dir [file join $::root build scale-design]
    # label -> options on top of scale's defaults.
    variable designs {
	"LHS 12 + box, quadratic, one-shot"   {initial 16 edge 0 order 2 max_iter 0 tries 20}
	"LHS 12 + box, quadratic, LOO resampling" {initial 16 edge 0 order 2 max_iter 4 tries 20}
	"LHS 32 + box, cubic, one-shot"       {initial 36 edge 0 max_iter 0}
	"LHS 32 + box, cubic, LOO resampling" {initial 36 edge 0 max_iter 3}
	"LHS 16 + box + 4 per edge, cubic, one-shot" {initial 36 max_iter 0}
	"LHS 16 + box + 4 per edge, cubic, LOO resampling (defaults)" {}
	"LHS 20 + box + 4 per edge, cubic, one-shot" {initial 40 max_iter 0}
    }
}

# ::sdesign::holdouts --
#	The hold-out corners {v t}: the 7 x 6 grid less its box corners, and
#	12 uniform draws of seed 11 (10 mV, 0.1 C).
proc ::sdesign::holdouts {} {
    set out {}
    foreach v {1.28 1.39 1.50 1.61 1.73 1.84 1.95} {
	foreach t {-40 -12 16 44 72 100} {
	    if {$v in {1.28 1.95} && $t in {-40 100}} {
		continue
	    }
	    lappend out [list $v [expr {double($t)}]]
	}
    }
    set st [::uscal::design::rng 11]
    for {set k 0} {$k < 12} {incr k} {
	set v [expr {round(100 * (1.28 + 0.67 * [::uscal::design::uniform st])) / 100.0}]
	set t [expr {round(10 * (-40 + 140 * [::uscal::design::uniform st])) / 10.0}]
	lappend out [list $v $t]
    }
    return $out
}

# ::sdesign::direct --
#	The hold-out corners characterised directly on the grid of the
#	target tt_030C_1v50 (that of tt_025C_1v80).  Results: corner name ->
#	{v t res}, res as scale's data of one corner (cell -> {cell arcs caps}).
proc ::sdesign::direct {jobs} {
    variable cells
    variable dir
    set kit [::uscal::kit::load sky130A]
    lassign [::uscal::corner::offgrid $kit tt 1.5 30] kit target
    set spans [::uscal::scale::space $kit]
    set names {}
    set vt {}
    foreach p [holdouts] {
	lassign [::uscal::scale::sample_corner $kit tt $target \
	    [::uscal::design::to_unit $p $spans] $spans] kit cn v t
	lappend names $cn
	dict set vt $cn [list $v $t]
    }
    set cs [lmap n $cells {::uscal::cells::load [::uscal::cells::path sky130A $n] $n}]
    lassign [::uscal::scale::simulate $kit $names [dict create plain $cs] \
	[file join $dir direct] $jobs 6] data
    set out {}
    foreach cn $names {
	dict set out $cn [concat [dict get $vt $cn] [list [dict get $data plain $cn]]]
    }
    return $out
}

# ::sdesign::worst --
#	The worst error of a scale run's fit over hold-out corners it did
#	not sample.  Results: {all inside where}.
proc ::sdesign::worst {r direct} {
    set fit [dict get $r fit]
    set sampled [lmap s [dict get $r samples] {lrange $s 1 2}]
    set all 0.0
    set inside 0.0
    set where {}
    dict for {cn d} $direct {
	lassign $d v t res
	if {[list $v $t] in $sampled} {
	    continue
	}
	set z [::uscal::design::to_unit [list $v $t] [dict get $fit spans]]
	set pred [::uscal::scale::predict [dict get $fit pts] [dict get $fit vs] \
	    [dict get $fit resp] [dict get $fit opts] $z $v]
	set w 0.0
	dict for {key p} $pred {
	    lassign $key variant cell k tab i j
	    if {$tab eq "cap"} {
		continue
	    }
	    set y [lindex [dict get [lindex [dict get $res $cell arcs] $k] tables $tab] $i $j]
	    set u [::uscal::crossval::units $p $y 0.05 2e-3]
	    if {$u > $w} {
		set w $u
		set wat "$cn $cell $tab ($i, $j)"
	    }
	}
	if {$w > $all} {
	    set all $w
	    set where $wat
	}
	if {$v > 1.28 && $v < 1.95 && $t > -40 && $t < 100} {
	    set inside [expr {max($inside, $w)}]
	}
    }
    list $all $inside $where
}

proc ::sdesign::main {jobs} {
    variable designs
    variable cells
    variable dir
    ::uscal::runner::configure -quiet 1
    set direct [direct $jobs]
    set md "# scale: designs against 50 hold-out corners\n\n"
    append md "usc_inv_1 and usc_nand2_2, plain, process tt, grid of tt_025C_1v80;\
	worst error over every table entry, in units of the bound (5 % or 2 ps),\
	over the hold-out corners a design did not sample (all 50; the 32\
	strictly inside the span).  Other options: scale's defaults.\n\n"
    append md "| design | seed | corners | simulations | worst, all | worst, inside | where |\n"
    append md "|---|---|---|---|---|---|---|\n"
    foreach {label o} $designs {
	foreach seed {1 2 3} {
	    set r [::uscal::scale::run [dict merge [dict create kit sky130A process tt \
		vdd 1.5 temp 30 cells $cells out [file join $dir run] jobs $jobs \
		variants plain] $o [dict create seed $seed]]]
	    lassign [worst $r $direct] all inside where
	    set line [format "| %s | %d | %d | %d | %.2f | %.2f | %s |" $label $seed \
		[llength [dict get $r samples]] [dict get $r sims] $all $inside $where]
	    puts $line
	    append md $line\n
	}
    }
    ::uscal::util::writefile [file join $::root build scale-design.md] $md
}

::sdesign::main [expr {[llength $argv] && [lindex $argv 0] ne "" ? [lindex $argv 0] : [::uscal::util::cores]}]
