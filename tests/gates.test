# gates.test --
#
#	Every gate of the value checks, just past its limit on each side
#	(too fast and too slow, too high and too low) and just inside:
#	  - the reference proof's median bound (25 % plain, 10 % extracted);
#	  - the path bound (10 %, STA against ngspice);
#	  - playback's 5 % or 2 ps, in both regimes, and its level tolerance;
#	  - the settle tolerance of a measured output;
#	  - the layout check (a plain netlist no slower than its layout by
#	    5 % or 2 ps);
#	  - the max_capacitance search: a result within 1 % of either end of
#	    the search is an error (the limit lies outside it).
#	No ngspice runs here: the gates are fed synthetic values.  The lint
#	gates are in lint.test, the merge unit check in liberty.test, the
#	independent-deck tolerance in cover.test.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [::uscal::kit::load sky130A]
set cond [::uscal::kit::conditions $kit tt_025C_1v80]
set ts [dict get $cond time_scale]
set sampleFile [file join $::uscal::test::cases uscal_sample.lib]
set sample [::uscal::liberty::parse_file $sampleFile]

# A table group of the sample, and a copy of it with every value scaled.
proc sampleTable {lib tab} {
    set c [lindex [::uscal::liberty::find_groups $lib cell] 0]
    set t [lindex [::uscal::liberty::timing_groups $c] 2]
    lindex [::uscal::liberty::find_groups $t $tab] 0
}
proc scaled {table factor} {
    set rows [lmap row [::uscal::liberty::table_values $table] {
	join [lmap x $row {expr {$x * $factor}}] ", "
    }]
    set kids [lmap k [lindex $table 3] {
	expr {[lindex $k 1] eq "values" ? [list complex values $rows] : $k}
    }]
    lreplace $table 3 3 $kids
}

# The reference proof: median of |ours - shipped| / |shipped| against
# the bound of each variant.
foreach variant {plain extracted} {
    set b [::uscal::reference::bound $variant]
    foreach {side factor want} [list \
	    slow-past [expr {1 + $b + 1e-4}] 0 slow-inside [expr {1 + $b - 1e-4}] 1 \
	    fast-past [expr {1 - $b - 1e-4}] 0 fast-inside [expr {1 - $b + 1e-4}] 1] {
	test gates-1-$variant-$side "reference median bound ($variant, [expr {$b * 100}] %): $side" -body {
	    set ref [sampleTable $sample cell_rise]
	    set errs [::uscal::reference::Errors [scaled $ref $factor] $ref gate]
	    ::uscal::reference::within [::uscal::util::median [lmap e $errs {expr {abs($e)}}]] $b
	} -result $want
    }
}

test gates-1.9 {reference median: the median, not the worst point, is judged} -body {
    # Half the points far off, the other half exact but one: median of
    # the absolute errors is the middle one.
    ::uscal::reference::within [::uscal::util::median {0 0 0 0.2 0.9 0.9 0.9}] 0.25
} -result 1

# The path bound: STA against ngspice within 10 %.
foreach {side factor want} {
    slow-past 1.1001 0 slow-inside 1.0999 1 fast-past 0.8999 0 fast-inside 0.9001 1
} {
    test gates-2-$side "path bound 10 %: STA $side" -body {
	lindex [::uscal::path::within [expr {0.25 * $factor}] 0.25] 0
    } -result $want
}

# Playback: 5 % of the simulated value or 2 ps, whichever is larger.
foreach {name lib spice want} {
    rel-slow-past   1.0501 1.0 0   rel-slow-inside 1.0499 1.0 1
    rel-fast-past   0.9499 1.0 0   rel-fast-inside 0.9501 1.0 1
    abs-slow-past   0.012001 0.010 0   abs-slow-inside 0.011999 0.010 1
    abs-fast-past   0.007999 0.010 0   abs-fast-inside 0.008001 0.010 1
} {
    test gates-3-$name "playback tolerance (5 % or 2 ps): $name" -body {
	lindex [::uscal::verify::within $lib $spice $ts] 0
    } -result $want
}

# Output levels: within the kit's settle_tolerance (2 % of vdd).
set vdd [dict get $cond vdd]
set ltol [expr {[dict get $kit settle_tolerance] * $vdd}]
foreach {name level rail want} [list \
	high-low-past [expr {$vdd - $ltol - 1e-4}] $vdd 0 high-low-inside [expr {$vdd - $ltol + 1e-4}] $vdd 1 \
	high-high-past [expr {$vdd + $ltol + 1e-4}] $vdd 0 high-high-inside [expr {$vdd + $ltol - 1e-4}] $vdd 1 \
	low-high-past [expr {$ltol + 1e-4}] 0.0 0 low-high-inside [expr {$ltol - 1e-4}] 0.0 1 \
	low-low-past [expr {-$ltol - 1e-4}] 0.0 0 low-low-inside [expr {-$ltol + 1e-4}] 0.0 1] {
    test gates-4-$name "playback level tolerance: $name" -body {
	lindex [::uscal::verify::level_ok $kit $vdd $level $rail] 0
    } -result $want
}

# The settle check of a measurement: an output not within the tolerance
# of its rail at the end of its edge is an error naming where.
foreach {name edge level want} [list \
	rise-past rise [expr {$vdd - $ltol - 1e-4}] 1 rise-inside rise [expr {$vdd - $ltol + 1e-4}] 0 \
	fall-past fall [expr {$ltol + 1e-4}] 1 fall-inside fall [expr {$ltol - 1e-4}] 0] {
    test gates-5-$name "settle tolerance: output $edge, $name" -body {
	catch {::uscal::measure::settled $kit $cond $edge $level "cell c arc A->Y point 3"} msg
    } -result $want
}

test gates-5.9 {settle: the error names cell, arc and point, level and limit} -body {
    ::uscal::measure::settled $kit $cond rise 1.7 "cell usc_x arc A->Y (negative) point 7"
} -returnCodes error -result {cell usc_x arc A->Y (negative) point 7: output at 1.7000 V at the end of the rise edge, not within 0.0360 V of 1.8 V}

# A library with every table of the sample's cell scaled.
proc scaledLib {lib factor} {
    set c [lindex [::uscal::liberty::find_groups $lib cell] 0]
    set c [lreplace $c 3 3 [lmap p [lindex $c 3] {
	if {[lindex $p 1] ne "pin"} {
	    set p
	} else {
	    lreplace $p 3 3 [lmap t [lindex $p 3] {
		if {[lindex $t 1] ne "timing"} {
		    set t
		} else {
		    lreplace $t 3 3 [lmap tab [lindex $t 3] {
			expr {[lindex $tab 0] eq "group" ? [scaled $tab $factor] : $tab}
		    }]
		}
	    }]
	}
    }]]
    ::uscal::liberty::set_cell $lib $c
}

# The layout check: the median share of a table that the parasitics
# add, (extracted - plain) / |extracted|, within [0, parasitic_share].
set share $::uscal::reference::parasitic_share
foreach {name s want} [list \
	plain-slower-past -1e-4 plain_slower plain-slower-inside 1e-4 {} \
	parasitics-past [expr {$share + 1e-4}] parasitics \
	parasitics-inside [expr {$share - 1e-4}] {}] {
    test gates-6-$name "layout check gate (share in \[0, [expr {$share * 100}] %\]): $name" -body {
	::uscal::reference::layout_side $s
    } -result $want
}

test gates-6.9 {layout check: a whole library slower by a share past the limit fails on every table} -body {
    # Every value of the sample scaled so that the share is the limit +
    # 0.1 %: extracted = plain / (1 - share).
    set f [expr {1 / (1 - $share - 1e-3)}]
    set slower [scaledLib $sample $f]
    lsort -unique [lmap v [::uscal::reference::against_layout $sample $slower] {
	list [dict get $v table] [dict get $v side]
    }]
} -result {{cell_fall parasitics} {cell_rise parasitics} {fall_transition parasitics} {rise_transition parasitics}}

# --- 7. the max_capacitance search's ends ------------------------------------

test gates-7.1 {max_capacitance: a result 0.9 % inside either end of the search fails, 1.1 % inside passes, in library units} -body {
    set arc [lindex [::uscal::arcs::of_cell [dict get [::uscal::test::cells plain] usc_inv_1]] 0]
    set x [dict create i 7 low 0.0005 high 0.4]
    lmap c {0.0005045 0.0005055 0.39644 0.39556} {
	set res [dict create 7 [dict create values [list maxcap [expr {$c * 1e-12}]] failures {}]]
	if {[catch {::uscal::measure::max_capacitance $cond $arc $x $res} v]} {
	    set v fail
	} else {
	    set v [format %.6g $v]
	}
	set v
    }
} -result {fail 0.0005055 fail 0.39556}

test gates-7.2 {max_capacitance: the error names cell, arc, the value and the search's ends} -body {
    set arc [lindex [::uscal::arcs::of_cell [dict get [::uscal::test::cells plain] usc_inv_1]] 0]
    ::uscal::measure::max_capacitance $cond $arc [dict create i 7 low 0.0005 high 0.4] \
	[dict create 7 [dict create values {maxcap 3.99e-13} failures {}]]
} -returnCodes error -result {cell usc_inv_1 arc A->Y (negative) max_capacitance (point 7): 0.399 is at an end of the search from 0.0005 to 0.4: the transition limit lies outside it}

cleanupTests
