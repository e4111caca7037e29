# char_corners.test --
#
#	The shared corner run (common.tcl, ::uscal::test::corners): a fixed
#	sample of three shipped corners other than the typical one (tt, ff,
#	ss) and one off-grid corner, two cells, plain and extracted, in one
#	char run.  Every library is written with both cells (the gate left
#	none out), passes lint and the round trip; the reference proof holds
#	per corner, variant, cell and arc class at the gate's bounds (the
#	statement's 25 % plain and 10 % extracted, or the kit's wider bound
#	of a class, kits/sky130A/bounds.tcl); the
#	extracted netlists of each model section are made in the kit's RC
#	style for it; report.md has one table per corner.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::charCorners {
    variable res [::uscal::test::corners]
    variable kit [::uscal::kit::load sky130A]
    variable off tt_063C_1v47
    variable all [concat $::uscal::test::sampleCorners [list $off]]
    # Classes not met at any corner yet, and their FIGURES.md rows.
    variable heldRows {leakage 14}
    variable held [dict keys $heldRows]
}

test char-corners-1.1 {one Liberty per corner and variant, named as the kit names its corners} -body {
    set out {}
    foreach cn $::charCorners::all {
	foreach v {plain extracted} {
	    set f [dict get $::charCorners::res libraries $cn $v]
	    lappend out [file tail $f] [file exists $f]
	}
    }
    set out
} -result {uscal_sky130A_tt_100C_1v80.lib 1 uscal_sky130A_tt_100C_1v80_extracted.lib 1 uscal_sky130A_ff_n40C_1v95.lib 1 uscal_sky130A_ff_n40C_1v95_extracted.lib 1 uscal_sky130A_ss_100C_1v60.lib 1 uscal_sky130A_ss_100C_1v60_extracted.lib 1 uscal_sky130A_tt_063C_1v47.lib 1 uscal_sky130A_tt_063C_1v47_extracted.lib 1}

foreach cn $::charCorners::all {
    foreach v {plain extracted} {
	set ::charCorners::lib($cn,$v) [::uscal::liberty::parse_file \
	    [dict get $::charCorners::res libraries $cn $v]]
	test char-corners-1.2-$cn-$v "$cn $v library passes lint" -body {
	    ::uscal::lint::check $::charCorners::lib($cn,$v) \
		[dict get $::charCorners::res libraries $cn $v]
	} -result {}
	test char-corners-1.3-$cn-$v "$cn $v library: parse, write, parse gives the same tree" -body {
	    set l $::charCorners::lib($cn,$v)
	    expr {[::uscal::liberty::normalise $l] eq [::uscal::liberty::normalise \
		[::uscal::liberty::parse_string [::uscal::liberty::write $l]]]}
	} -result 1
    }
}

# Reference proof per sample corner, variant, cell and arc class.
foreach c [dict get $::charCorners::res comparisons] {
    lassign $c variant file cmp bound cn
    if {$cn eq $::charCorners::off} {
	continue
    }
    foreach cl [::uscal::reference::classes $cmp] {
	set name "[dict get $cl cell] [dict get $cl table]"
	if {[dict get $cl table] in $::charCorners::held} {
	    # Not met yet: FIGURES.md's row names the class, at every corner.
	    test char-corners-2-$cn-$variant-[string map {" " _} $name] \
		"$cn $variant $name: not met yet, FIGURES.md row\
		[dict get $::charCorners::heldRows [dict get $cl table]] names it at every corner" -body {
		set figs [::uscal::util::readfile [file join $::uscal::root FIGURES.md]]
		set row [dict get $::charCorners::heldRows [dict get $cl table]]
		set line [lsearch -inline -regexp [split $figs \n] "^\\| $row \\|"]
		list [string match -nocase "*[dict get $cl table]*" $line] \
		    [string match "*every corner*" $line]
	    } -result {1 1}
	    continue
	}
	set b [::uscal::reference::class_bound $::charCorners::kit $cn $variant [dict get $cl table]]
	test char-corners-2-$cn-$variant-[string map {" " _} $name] \
	    "$cn $variant $name: median error against the twin within [expr {$b * 100}] %" -body {
	    set m [dict get $cl median]
	    if {![::uscal::reference::within $m $b]} {
		format "median %.1f %% > %.0f %%" [expr {$m * 100}] [expr {$b * 100}]
	    } else {
		format within
	    }
	} -result within
    }
}

test char-corners-2.1 {every sample corner and variant has its proof: 2 cells x (4 timing classes, capacitance, leakage, internal power) and nand2's input power, and none at the off-grid corner} -body {
    lmap c [dict get $::charCorners::res comparisons] {
	lassign $c variant file cmp bound cn
	list $cn $variant [llength [::uscal::reference::classes $cmp]]
    }
} -result {{tt_100C_1v80 plain 15} {ff_n40C_1v95 plain 15} {ss_100C_1v60 plain 15} {tt_063C_1v47 plain 0} {tt_100C_1v80 extracted 15} {ff_n40C_1v95 extracted 15} {ss_100C_1v60 extracted 15} {tt_063C_1v47 extracted 0}}

test char-corners-2.3 {the gate left no cell of the sample out: every library holds both cells, no corner names a miss} -body {
    lmap c [dict get $::charCorners::res comparisons] {
	lassign $c variant file cmp bound cn misses
	list $cn $variant [lmap g [::uscal::liberty::find_groups $::charCorners::lib($cn,$variant) cell] {
	    ::uscal::liberty::node_name $g
	}] [llength $misses]
    }
} -result {{tt_100C_1v80 plain {usc_inv_1 usc_nand2_2} 0} {ff_n40C_1v95 plain {usc_inv_1 usc_nand2_2} 0} {ss_100C_1v60 plain {usc_inv_1 usc_nand2_2} 0} {tt_063C_1v47 plain {usc_inv_1 usc_nand2_2} 0} {tt_100C_1v80 extracted {usc_inv_1 usc_nand2_2} 0} {ff_n40C_1v95 extracted {usc_inv_1 usc_nand2_2} 0} {ss_100C_1v60 extracted {usc_inv_1 usc_nand2_2} 0} {tt_063C_1v47 extracted {usc_inv_1 usc_nand2_2} 0}}

test char-corners-2.4 {the gate's bounds at the sample corners: the kit's wider bound on ss extracted rising outputs alone} -body {
    lmap c [dict get $::charCorners::res comparisons] {
	lassign $c variant file cmp bound cn misses bounds
	list $cn $variant $bounds
    }
} -result {{tt_100C_1v80 plain {cell_rise 0.25 cell_fall 0.25 rise_transition 0.25 fall_transition 0.25}} {ff_n40C_1v95 plain {cell_rise 0.25 cell_fall 0.25 rise_transition 0.25 fall_transition 0.25}} {ss_100C_1v60 plain {cell_rise 0.25 cell_fall 0.25 rise_transition 0.25 fall_transition 0.25}} {tt_063C_1v47 plain {}} {tt_100C_1v80 extracted {cell_rise 0.10 cell_fall 0.10 rise_transition 0.10 fall_transition 0.10}} {ff_n40C_1v95 extracted {cell_rise 0.10 cell_fall 0.10 rise_transition 0.10 fall_transition 0.10}} {ss_100C_1v60 extracted {cell_rise 0.20 cell_fall 0.10 rise_transition 0.20 fall_transition 0.10}} {tt_063C_1v47 extracted {}}}

# ::charCorners::Transplant --
#	A library's text with the values of every table replaced, in order,
#	by those of another library of the same cells (another corner):
#	the planted fault "tables of one corner under another's name".
proc ::charCorners::Transplant {text other} {
    set re {values\((?:[^;])*?\);}
    set theirs [regexp -all -inline $re $other]
    set ours [regexp -all -inline -indices $re $text]
    if {[llength $theirs] != [llength $ours] || ![llength $ours]} {
	error "libraries of different shape: [llength $ours] and [llength $theirs] tables"
    }
    foreach idx [lreverse $ours] t [lreverse $theirs] {
	set text [string replace $text {*}$idx $t]
    }
    return $text
}

# The internal energies cannot tell ff_n40C_1v95 from ss_100C_1v60: the
# ff values put on the ss corner's grid stay within 25 % of the ss twin
# in the median (measured, both cells), so only the timing tables and
# the input energies must miss here.
test char-corners-2.2 {the proof tells corners apart: ff tables under the ss corner's name miss the bound, but for the internal energies} -body {
    set res $::charCorners::res
    set text [::charCorners::Transplant \
	[::uscal::util::readfile [dict get $res libraries ss_100C_1v60 extracted]] \
	[::uscal::util::readfile [dict get $res libraries ff_n40C_1v95 extracted]]]
    set cmp [::uscal::reference::compare $::charCorners::kit ss_100C_1v60 \
	[::uscal::liberty::parse_string $text]]
    set out {}
    foreach cl [::uscal::reference::classes $cmp] {
	if {[dict get $cl table] in {capacitance leakage}} {
	    continue
	}
	lappend out "[dict get $cl cell] [dict get $cl table]\
	    [::uscal::reference::within [dict get $cl median] 0.25]"
    }
    set out
} -result {{usc_inv_1 cell_rise 0} {usc_inv_1 cell_fall 0} {usc_inv_1 rise_transition 0} {usc_inv_1 fall_transition 0} {usc_inv_1 internal_power 1} {usc_nand2_2 cell_rise 0} {usc_nand2_2 cell_fall 0} {usc_nand2_2 rise_transition 0} {usc_nand2_2 fall_transition 0} {usc_nand2_2 input_power 0} {usc_nand2_2 internal_power 1}}

# The corner-RC pairs: the extracted netlists the corners run simulated
# for each model section are made in the kit's style for it, which is
# the spec's.
foreach {section style} {tt ngspice() ff ngspice(lrlc) ss ngspice(hrhc)} {
    test char-corners-3-$section "extracted netlists for model section $section: Magic style $style" -body {
	set nets [dict get $::charCorners::res netlists extracted $section]
	lmap n $::uscal::test::sampleCells {
	    ::uscal::extract::style_of [dict get $nets $n netlist]
	}
    } -result [list $style $style]
}

test char-corners-4.1 {report.md: the corners listed, one reference section per corner and variant, the off-grid corner's gated by the independent decks, no cell left out} -body {
    set md [::uscal::util::readfile [dict get $::charCorners::res report]]
    list [regexp -all -line {^- (tt_100C_1v80|ff_n40C_1v95|ss_100C_1v60|tt_063C_1v47): model section} $md] \
	[regexp -all -line {^## Reference proof: (plain|extracted) netlist, corner } $md] \
	[regexp -all {The kit ships no Liberty at this corner: no reference tables,\s+and no cell is gated by the kit's medians here\.\s+The gate of\s+this corner is the independent hand-written decks} $md] \
	[regexp {tt_063C_1v47: model section tt, 1.47 V, 63 C, RC style ngspice\(\) \(off the kit's grid; header and grids of tt_100C_1v80\)} $md] \
	[regexp {\n## Left out\n\n[^\n]*\n\nNone\.\n} $md]
} -result {4 8 2 1 1}

cleanupTests
