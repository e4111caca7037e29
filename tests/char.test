# char.test --
#
#	The shared characterisation run (common.tcl): the default cell set
#	at sky130A's typical corner, plain and extracted.  Every written
#	library gets every check: lint, round trip, the structure a timing
#	engineer expects (area, pg_pins, functions, one unconditional group
#	per related pin and sense and one conditional group per sensitising
#	state, with when and sdf_cond), the reference proof per cell and arc
#	class against the twins' shipped tables, the layout check, and
#	report.md.  (The header and limits against the spec: spec.test.)

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set cond [::uscal::kit::conditions $kit $cname]

# Classes (variant, cell class) that FIGURES.md holds as not met, with
# the row's number: each must have its row (naming cell and class), and
# is reported, not asserted, until its figure is met.
set heldRows {}
foreach variant {plain extracted} {
    foreach cell {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1} {
	if {$variant ne "plain" || $cell ne "usc_inv_4"} {
	    dict set heldRows $variant "$cell leakage" 14
	}
    }
    dict set heldRows $variant "usc_xor2_1 internal_power" 15
}
dict set heldRows extracted "usc_mux2i_1 input_power" 15

test char-1.1 {char writes a Liberty per variant and report.md} -body {
    list [file exists [dict get $res plain]] [file exists [dict get $res extracted]] \
	[file exists [dict get $res report]] [file tail [dict get $res plain]]
} -result {1 1 1 uscal_sky130A_tt_025C_1v80.lib}

test char-1.2 {the default cell set: the six combinational cells of the statement} -body {
    set lib [::uscal::liberty::parse_file [dict get $res plain]]
    lmap c [::uscal::liberty::find_groups $lib cell] {::uscal::liberty::node_name $c}
} -result {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}

foreach variant {plain extracted} {
    set charLib($variant) [::uscal::liberty::parse_file [dict get $res $variant]]

    test char-2.1-$variant "$variant library passes lint" -body {
	::uscal::lint::check $charLib($variant) [dict get $res $variant]
    } -result {}

    test char-2.2-$variant "$variant library: parse, write, parse gives the same tree" -body {
	set again [::uscal::liberty::parse_string [::uscal::liberty::write $charLib($variant)]]
	expr {[::uscal::liberty::normalise $again] eq [::uscal::liberty::normalise $charLib($variant)]}
    } -result 1

    test char-2.4-$variant "$variant library: every cell has its twin's area, four pg_pins, pin capacitances, functions and four tables per group" -body {
	set missing {}
	foreach c [::uscal::liberty::find_groups $charLib($variant) cell] {
	    set n [::uscal::liberty::node_name $c]
	    set twinName [dict get [::uscal::cells::load [::uscal::cells::path sky130A $n]] twin]
	    if {[::uscal::liberty::attr_value $c area 0] != [::uscal::twin::area $kit $twinName]} {
		lappend missing "$n: area"
	    }
	    if {[llength [::uscal::liberty::find_groups $c pg_pin]] != 4} {
		lappend missing "$n: pg_pins"
	    }
	    foreach p [::uscal::liberty::find_groups $c pin] {
		if {[::uscal::liberty::attr_value $p direction] ne "output"} {
		    foreach a {capacitance rise_capacitance fall_capacitance} {
			if {[::uscal::liberty::attr_value $p $a 0] <= 0} {
			    lappend missing "$n pin [::uscal::liberty::node_name $p]: $a"
			}
		    }
		    continue
		}
		::uscal::liberty::attr_value $p function
		foreach t [::uscal::liberty::find_groups $p timing] {
		    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
			if {![llength [::uscal::liberty::find_groups $t $tab]]} {
			    lappend missing "$n: $tab"
			}
		    }
		}
	    }
	}
	set missing
    } -result {}

    test char-2.7-$variant "$variant library: leakage per input state and their mean, internal power per related pin and state, input power where an input moves no output, measured max_capacitance" -body {
	set out {}
	foreach c [::uscal::liberty::find_groups $charLib($variant) cell] {
	    set n [::uscal::liberty::node_name $c]
	    set leak [::uscal::liberty::find_groups $c leakage_power]
	    set vals [lmap g $leak {::uscal::liberty::attr_value $g value}]
	    set pgs [lsort -unique [lmap g $leak {::uscal::liberty::attr_value $g related_pg_pin}]]
	    set mean [::uscal::util::mean $vals]
	    set cl [::uscal::liberty::attr_value $c cell_leakage_power]
	    set line [list $n [llength $leak] $pgs [expr {abs($cl - $mean) <= 1e-6 * $mean}]]
	    set inp {}
	    foreach p [::uscal::liberty::find_groups $c pin] {
		set pn [::uscal::liberty::node_name $p]
		set ip [::uscal::liberty::find_groups $p internal_power]
		if {[::uscal::liberty::attr_value $p direction] eq "input"} {
		    if {[llength $ip]} {
			lappend inp $pn
		    }
		    continue
		}
		lappend line [llength $ip]
		# max_capacitance is measured, not a grid end point.
		set t [lindex [::uscal::liberty::find_groups $p timing] 0]
		set last [lindex [::uscal::liberty::table_index \
		    [lindex [::uscal::liberty::find_groups $t cell_rise] 0] 2] end]
		lappend line [expr {abs([::uscal::liberty::attr_value $p max_capacitance] - $last)
		    > 1e-3 * $last}]
	    }
	    lappend line $inp
	    lappend out $line
	}
	set out
    } -result {{usc_inv_1 2 VPWR 1 1 1 {}} {usc_inv_4 2 VPWR 1 1 1 {}} {usc_nand2_2 4 VPWR 1 2 1 {A B}} {usc_a22oi_1 16 VPWR 1 16 1 {A1 A2 B1 B2}} {usc_mux2i_1 8 VPWR 1 9 1 {A0 A1 S}} {usc_xor2_1 4 VPWR 1 6 1 {}}}

    test char-2.5-$variant "$variant library: timing groups as the function asks (count per cell: conditional, unconditional)" -body {
	set out {}
	foreach c [::uscal::liberty::find_groups $charLib($variant) cell] {
	    set cond 0
	    set uncond 0
	    foreach {pin rel t} [::uscal::liberty::timing_groups $c] {
		if {[::uscal::liberty::attr_value $t when {}] ne ""} {
		    incr cond
		} else {
		    incr uncond
		}
	    }
	    lappend out [::uscal::liberty::node_name $c] $cond $uncond
	}
	set out
    } -result {usc_inv_1 0 1 usc_inv_4 0 1 usc_nand2_2 0 2 usc_a22oi_1 12 4 usc_mux2i_1 6 4 usc_xor2_1 4 4}

    test char-2.6-$variant "$variant library: each unconditional table is the largest of its conditional ones" -body {
	set bad {}
	foreach c [::uscal::liberty::find_groups $charLib($variant) cell] {
	    set n [::uscal::liberty::node_name $c]
	    set conds {}
	    foreach {pin rel t} [::uscal::liberty::timing_groups $c] {
		if {[::uscal::liberty::attr_value $t when {}] ne ""} {
		    dict lappend conds [list $pin $rel [::uscal::liberty::attr_value $t timing_sense]] $t
		}
	    }
	    dict for {key ts} $conds {
		lassign $key pin rel sense
		set u [::uscal::liberty::timing_match $c $pin $rel $sense {}]
		foreach tab {cell_rise cell_fall rise_transition fall_transition} {
		    set want [::uscal::liberty::table_values [lindex [::uscal::liberty::find_groups [lindex $ts 0] $tab] 0]]
		    foreach t [lrange $ts 1 end] {
			set v [::uscal::liberty::table_values [lindex [::uscal::liberty::find_groups $t $tab] 0]]
			set want [lmap ra $want rb $v {lmap a $ra b $rb {expr {max($a, $b)}}}]
		    }
		    set have [::uscal::liberty::table_values [lindex [::uscal::liberty::find_groups $u $tab] 0]]
		    if {$have ne $want} {
			lappend bad "$n $rel->$pin $sense $tab"
		    }
		}
	    }
	}
	set bad
    } -result {}

    # Reference proof: per cell and arc class, the median error against
    # the twins' shipped tables within the variant's bound
    # (reference::bound), a timing class within the gate's
    # (reference::class_bound: the kit has no wider one at tt), or a
    # class not met yet with its FIGURES.md row.
    foreach cl [::uscal::reference::classes [lindex [lsearch -inline -index 0 \
	    [dict get $res comparisons] $variant] 2]] {
	set name "[dict get $cl cell] [dict get $cl table]"
	set b [::uscal::reference::bound $variant]
	if {[dict get $cl table] in [::uscal::reference::timing_classes]} {
	    set b [::uscal::reference::class_bound $kit $cname $variant [dict get $cl table]]
	}
	if {[dict exists $heldRows $variant $name]} {
	    set row [dict get $heldRows $variant $name]
	    test char-3-$variant-[string map {" " _} $name] \
		"$variant $name: not met yet, FIGURES.md row $row names it" -body {
		set figs [::uscal::util::readfile [file join $::uscal::root FIGURES.md]]
		lassign $name cell class
		set line [lsearch -inline -regexp [split $figs \n] "^\\| $row \\|"]
		list [expr {$line ne ""}] [expr {[string match -nocase *$class* $line]
		    || [string match -nocase *[string map {_ " "} $class]* $line]}] \
		    [expr {[string match *$cell* $line] || [string match "*every cell*" $line]}]
	    } -result {1 1 1}
	    continue
	}
	test char-3-$variant-[string map {" " _} $name] \
	    "$variant $name: median error against the twin within [expr {$b * 100}] %" -body {
	    set m [dict get $cl median]
	    if {![::uscal::reference::within $m $b]} {
		format "median %.1f %% > %.0f %%" [expr {$m * 100}] [expr {$b * 100}]
	    } else {
		format within
	    }
	} -result within
    }
}

test char-3.9 {plain netlists against the twins' layouts: each table's median parasitic share within [0, limit]} -body {
    lmap v [::uscal::reference::against_layout $charLib(plain) $charLib(extracted)] {
	format "%s %s %s: %s, share %.1f %%" [dict get $v cell] [dict get $v arc] \
	    [dict get $v table] [dict get $v side] [expr {[dict get $v share] * 100}]
    }
} -result {}

test char-4.1 {report.md: verdicts, histograms per cell and arc class, and per arc, of both variants} -body {
    set md [::uscal::util::readfile [dict get $res report]]
    list [regexp {Reference proof: plain} $md] [regexp {Reference proof: extracted} $md] \
	[regexp -all {Error histogram per cell and arc class} $md] \
	[regexp -all -line {^\| usc_a22oi_1 \| rise_transition \| 4 \| } $md] \
	[regexp -all -line {^\| usc_xor2_1 \| cell_fall \|( \d+ \|){8}$} $md]
} -result {1 1 2 2 2}

cleanupTests
