# make_cover.tcl --
#
#	Writer of the coverage decks tests/cases/indep/cover_<cell>.sp:
#	for every cell of the default set, one ngspice deck that measures,
#	on the plain and the extracted netlist side by side, every entry
#	kind the libraries of the typical corner hold.  Nothing of
#	lib/uscal/deck.tcl, measure.tcl or templates/ is used: the states
#	come from each cell's `function', the edges, windows and measures
#	are written out here, every number literal in the deck.  The
#	libraries are read for what they hold (groups, `when's, index
#	values) and to pick the points:
#	  - per related pin, for every state in which the output follows
#	    it: the grid point where each of its tables' rise and fall
#	    differ most (cell_rise/cell_fall, rise_transition/
#	    fall_transition, rise_power/fall_power, of every group of that
#	    pin in either variant's library), one grid corner and one
#	    interior point off the diagonal drawn with seed 34;
#	  - per input with input internal_power, for every state in which
#	    no output follows it: the slew where rise_power and fall_power
#	    differ most, one end of the slew index and one interior slew,
#	    drawn with the same seed;
#	  - every input state for the leakage;
#	  - per pin, the pin capacitance at (index_1[2], index_2[2]) on the
#	    state of the library's first timing group of the pin, where the
#	    characterisation measures it;
#	  - per output and arc, the transition at the input's
#	    max_transition with the load at the low end of a bracket of the
#	    limit (the max_capacitance the library states when the deck is
#	    written) and at its high end, 1.03 times it: the deck's run
#	    shows whether the limit lies between them.
#
#	The decks of the corner sample's corners, cover_<corner>.sp, measure
#	usc_inv_1 and usc_nand2_2 the same way, each in one deck (corner);
#	so does the deck of a user grid's libraries, cover_grid_5x7.sp
#	(usc_nand2_2 at tt_063C_1v47 on grid.test's 5 x 7 grid).
#
#	Usage (from the project root):
#	    bin/uscal char --out DIR
#	    tclsh tests/cases/indep/make_cover.tcl DIR/uscal_sky130A_tt_025C_1v80.lib \
#		DIR/uscal_sky130A_tt_025C_1v80_extracted.lib
#	    bin/uscal char --corners CORNER --cells usc_inv_1,usc_nand2_2 --out DIR
#	    tclsh tests/cases/indep/make_cover.tcl corner CORNER SECTION VDD TEMP \
#		DIR/uscal_sky130A_CORNER.lib DIR/uscal_sky130A_CORNER_extracted.lib \
#		"usc_inv_1 usc_nand2_2"
#	    bin/uscal char --corners tt_063C_1v47 --cells usc_nand2_2 \
#		--slews 0.015,0.06,0.2,0.5,1.2 \
#		--loads 0.0008,0.002,0.006,0.018,0.05,0.12,0.25 --out DIR
#	    tclsh tests/cases/indep/make_cover.tcl corner tt_063C_1v47 tt 1.47 63 \
#		DIR/uscal_sky130A_tt_063C_1v47.lib \
#		DIR/uscal_sky130A_tt_063C_1v47_extracted.lib usc_nand2_2 grid_5x7 grid.test

lappend auto_path [file join [file dirname [file dirname [file dirname \
    [file dirname [file normalize [info script]]]]]] lib]
package require uscal

namespace eval ::cover {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]
    variable cells {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}
    variable vdd 1.8
    variable seed 34
    # The copies of the cell in the deck: plain and extracted, the
    # related input rising (r) and falling (f).
    variable copies {pr pf xr xf}
    # The transient's largest step: its stop time over this.
    variable steps 1000
    # The past factor of the max_capacitance bracket.
    variable past 1.03
    # The pin capacitance's point (kit.tcl's cap_point).
    variable capPoint {2 2}
}

proc ::cover::main {argv} {
    variable cells
    variable seed
    if {[llength $argv] != 2} {
	return -code error "usage: tclsh tests/cases/indep/make_cover.tcl PLAIN.lib EXTRACTED.lib"
    }
    lassign $argv plain extracted
    set libs [dict create plain [::uscal::liberty::parse_file $plain] \
	extracted [::uscal::liberty::parse_file $extracted]]
    expr {srand($seed)}
    foreach cell $cells {
	Write cover_$cell.sp [Deck $cell $libs [Limits $libs $cell]] ""
    }
}

# Write --  a deck's text into this folder, and a line saying so.

proc ::cover::Write {name text note} {
    set f [file join $::cover::here $name]
    set ch [open $f w]
    puts -nonewline $ch $text
    close $ch
    puts "wrote $f$note"
}

# Limits --  {plain low extracted low}: each library's max_capacitance
#	on the cell's output, to 4 digits, the low end of the bracket.

proc ::cover::Limits {libs cell} {
    set out [lindex [lindex [Pins $cell] 2] 0]
    set limits {}
    foreach v {plain extracted} {
	set cg [::uscal::liberty::cell [dict get $libs $v] $cell]
	dict set limits $v [format %.4g [::uscal::liberty::attr_value \
	    [lindex [::uscal::liberty::find_groups $cg pin $out] 0] max_capacitance]]
    }
    return $limits
}

# Pins --  {inputs outputs} of a cell in its netlist's order.

proc ::cover::Pins {cell} {
    variable root
    set text [::uscal::util::readfile [file join $root cells sky130A $cell.sp]]
    regexp -line -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $text -> ports
    set ins {}
    set outs {}
    foreach p $ports {
	if {$p in {VGND VNB VPB VPWR}} {
	    continue
	}
	if {$p in {Y X}} {
	    lappend outs $p
	} else {
	    lappend ins $p
	}
    }
    list $ports $ins $outs
}

# Eval --  the value (0/1) of a Liberty function at a state (pin -> 0/1).

proc ::cover::Eval {func state} {
    set e [string map {& " && " | " || " ! " ! " * " && " + " || "} $func]
    dict for {p v} $state {
	set e [regsub -all "\\m$p\\M" $e $v]
    }
    expr "($e) ? 1 : 0"
}

# States --  every assignment of the pins in ins, as dictionaries.

proc ::cover::States {ins} {
    set out {}
    set n [llength $ins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
	set s {}
	for {set b 0} {$b < $n} {incr b} {
	    dict set s [lindex $ins $b] [expr {($k >> ($n - 1 - $b)) & 1}]
	}
	lappend out $s
    }
    return $out
}

# Sensitising --  per related pin, {side sense} of every state of the
#	other inputs in which the output follows it; and {side} of every
#	state in which it does not.

proc ::cover::Arcs {func ins rel} {
    set others [lsearch -all -inline -not -exact $ins $rel]
    set follow {}
    set stay {}
    foreach s [States $others] {
	set y0 [Eval $func [dict merge $s [dict create $rel 0]]]
	set y1 [Eval $func [dict merge $s [dict create $rel 1]]]
	if {$y0 != $y1} {
	    lappend follow [list $s [expr {$y1 ? "positive_unate" : "negative_unate"}]]
	} else {
	    lappend stay $s
	}
    }
    list $follow $stay
}

# Terms --  a `when' as its sorted literals.

proc ::cover::Terms {when} {
    lsort [split [string map {" " ""} $when] &]
}

proc ::cover::StateTerms {side} {
    lsort [lmap {p v} $side {expr {$v ? $p : "!$p"}}]
}

# When --  the `when' of the library's conditional timing group for a
#	state, "" when the library has none for it.

proc ::cover::When {cg pin rel sense side} {
    foreach {p r t} [::uscal::liberty::timing_groups $cg] {
	set w [::uscal::liberty::attr_value $t when {}]
	if {$p eq $pin && $r eq $rel && $w ne ""
		&& [::uscal::liberty::attr_value $t timing_sense {}] eq $sense
		&& [Terms $w] eq [StateTerms $side]} {
	    return $w
	}
    }
    return ""
}

# LeakWhen --  the `when' of the library's leakage_power group of a state.

proc ::cover::LeakWhen {cg state} {
    foreach g [::uscal::liberty::find_groups $cg leakage_power] {
	set w [::uscal::liberty::attr_value $g when {}]
	if {[Terms $w] eq [StateTerms $state]} {
	    return $w
	}
    }
    return -code error "no leakage_power group for state $state"
}

# DiffPoint --  {i j} where two tables of a group differ most.

proc ::cover::DiffPoint {g a b} {
    set ta [lindex [::uscal::liberty::find_groups $g $a] 0]
    set tb [lindex [::uscal::liberty::find_groups $g $b] 0]
    if {$ta eq "" || $tb eq ""} {
	return {}
    }
    set va [::uscal::liberty::table_values $ta]
    set vb [::uscal::liberty::table_values $tb]
    set best {}
    set bd -1
    set i 0
    foreach ra $va rb $vb {
	set j 0
	foreach x $ra y $rb {
	    if {abs($x - $y) > $bd} {
		set bd [expr {abs($x - $y)}]
		set best [list $i $j]
	    }
	    incr j
	}
	incr i
    }
    return $best
}

proc ::cover::Rand {n} {
    expr {int(rand() * $n)}
}

# Grid --  {index_1 index_2} of a cell's first timing table.

proc ::cover::Grid {cg} {
    lassign [::uscal::liberty::timing_groups $cg] p r t
    set tab [lindex [::uscal::liberty::find_groups $t cell_rise] 0]
    list [::uscal::liberty::table_index $tab 1] [::uscal::liberty::table_index $tab 2]
}

proc ::cover::Num {x} {
    format %.10g $x
}

# Ramp --  the full ramp (s) of a slew (ns): 20-80 % over 0.6 of it.

proc ::cover::Ramp {slew} {
    expr {$slew * 1e-9 / 0.6}
}

proc ::cover::Pwl {edge ramp} {
    variable vdd
    set t1 1e-10
    set t2 [Num [expr {1e-10 + $ramp}]]
    if {$edge eq "r"} {
	return "\[ 0 0 $t1 0 $t2 $vdd \]"
    }
    return "\[ 0 $vdd $t1 $vdd $t2 0 \]"
}

proc ::cover::Level {v} {
    variable vdd
    set x [expr {$v ? $vdd : 0}]
    return "\[ 0 $x 1 $x \]"
}

# Drive --  the alter lines that set every input of copy c: the related
#	pin rel ramping (edge r or f) and the others at their side levels.

proc ::cover::Drive {ins c rel edge ramp side} {
    set out {}
    foreach p $ins {
	set src v[string tolower $p]_$c
	if {$p eq $rel} {
	    lappend out "alter @$src\[pwl\] = [Pwl $edge $ramp]"
	} else {
	    lappend out "alter @$src\[pwl\] = [Level [dict get $side $p]]"
	}
    }
    return $out
}

proc ::cover::Tran {stop} {
    variable steps
    # 10 ps past the window's end, where its measures read.
    set stop [expr {$stop + 1e-11}]
    format "tran 1p %s 0 %s" [Num $stop] [Num [expr {$stop / $steps}]]
}

# Deck --  the text of one cell's coverage deck.

proc ::cover::Body {cell libs limits pre} {
    variable copies
    variable vdd
    variable capPoint
    variable past
    lassign [Pins $cell] ports ins outs
    set cgs [dict create]
    foreach v {plain extracted} {
	dict set cgs $v [::uscal::liberty::cell [dict get $libs $v] $cell]
    }
    set cg [dict get $cgs plain]
    lassign [Grid $cg] idx1 idx2
    set last [lindex $idx2 end]
    set rows {}
    set ctl {}
    set out [lindex $outs 0]
    set opin [lindex [::uscal::liberty::find_groups $cg pin $out] 0]
    set func [::uscal::liberty::attr_value $opin function]
    set o [string tolower $out]
    set tcount 0
    set capDone {}
    foreach rel $ins {
	lassign [Arcs $func $ins $rel] follow stay
	# The points of this related pin: per `when' (its own groups'),
	# and for every state (the groups without `when').
	set own {}
	set pts {}
	foreach v {plain extracted} {
	    set c [dict get $cgs $v]
	    foreach {p r t} [::uscal::liberty::timing_groups $c] {
		if {$r ne $rel} {
		    continue
		}
		set w [::uscal::liberty::attr_value $t when {}]
		set d [list [DiffPoint $t cell_rise cell_fall] \
		    [DiffPoint $t rise_transition fall_transition]]
		if {$w eq ""} {
		    lappend pts {*}$d
		} else {
		    dict lappend own [Terms $w] {*}$d
		}
	    }
	    set pg [lindex [::uscal::liberty::find_groups $c pin $out] 0]
	    foreach g [::uscal::liberty::find_groups $pg internal_power] {
		if {[::uscal::liberty::attr_value $g related_pin {}] eq $rel} {
		    set w [::uscal::liberty::attr_value $g when {}]
		    if {$w eq ""} {
			lappend pts [DiffPoint $g rise_power fall_power]
		    } else {
			dict lappend own [Terms $w] [DiffPoint $g rise_power fall_power]
		    }
		}
	    }
	}
	set n1 [llength $idx1]
	set n2 [llength $idx2]
	lappend pts [list [expr {[Rand 2] * ($n1 - 1)}] [expr {[Rand 2] * ($n2 - 1)}]]
	while 1 {
	    set i [expr {1 + [Rand [expr {$n1 - 2}]]}]
	    set j [expr {1 + [Rand [expr {$n2 - 2}]]}]
	    if {$i != $j} {
		break
	    }
	}
	lappend pts [list $i $j]
	set pts [lsort -unique [lmap p $pts {expr {$p eq {} ? [continue] : $p}}]]
	# Three points at least: more interior points off the diagonal.
	while {[llength $pts] < 3} {
	    set i [expr {1 + [Rand [expr {$n1 - 2}]]}]
	    set j [expr {1 + [Rand [expr {$n2 - 2}]]}]
	    if {$i != $j} {
		set pts [lsort -unique [concat $pts [list [list $i $j]]]]
	    }
	}
	# The state the pin capacitance is measured on: the library's first
	# timing group of the pin (its `when'), else the one state.
	set capState [lindex $follow 0]
	foreach {p r t} [::uscal::liberty::timing_groups $cg] {
	    if {$r ne $rel} {
		continue
	    }
	    set w [::uscal::liberty::attr_value $t when {}]
	    foreach f $follow {
		if {$w ne "" && [StateTerms [lindex $f 0]] eq [Terms $w]} {
		    set capState $f
		}
	    }
	    break
	}
	set capPts [list $capPoint]
	set sn 0
	foreach f $follow {
	    lassign $f side sense
	    set when [When $cg $out $rel $sense $side]
	    set sideText [join [lmap {p v} $side {format %s=%s $p $v}] ,]
	    if {$sideText eq ""} {
		set sideText -
	    }
	    set neg [expr {$sense eq "negative_unate"}]
	    set mypts $pts
	    if {[dict exists $own [StateTerms $side]]} {
		set mypts [lsort -unique [concat $mypts [dict get $own [StateTerms $side]]]]
	    }
	    if {$f eq $capState} {
		set mypts [lsort -unique [concat $mypts $capPts]]
	    }
	    foreach pt $mypts {
		lassign $pt i j
		set slew [lindex $idx1 $i]
		set load [lindex $idx2 $j]
		set ramp [Ramp $slew]
		set base $pre[string tolower $rel]s${sn}i${i}j${j}
		set cap [expr {$f eq $capState && $pt eq $capPoint ? "yes" : "no"}]
		set windows [Window $cgs $out $rel $sense $i $j $ramp $load $last]
		set wend [lindex $windows end]
		foreach v {plain extracted} vc {p x} {
		    set id $base$vc
		    lappend rows [list timing $id $rel $out $sense \
			[expr {$when eq "" ? "-" : $when}] $sideText $v $i,$j $slew $load $cap]
		    lappend rows [list internal $id $rel $out $sense \
			[expr {$when eq "" ? "-" : $when}] $sideText $v $i,$j $slew $load $last \
			[expr {[HasInputPower [dict get $cgs $v] $rel] ? "lib" : "-"}]]
		}
		lappend ctl "* $base: $rel->$out $sense, [expr {$when eq {} ? {no when} : "when $when"}],\
		    side $sideText; index_1\[$i\] $slew ns (ramp [Num [expr {$ramp * 1e12}]] ps),\
		    index_2\[$j\] $load pF; windows to [join [lmap w $windows {Num $w}] {, }] s"
		foreach c $copies {
		    set edge [string index $c 1]
		    lappend ctl {*}[Drive $ins $pre$c $rel $edge $ramp $side]
		}
		foreach c $copies {
		    lappend ctl "alter cl_$pre$c [Num [expr {$load * 1e-12}]]"
		}
		lappend ctl [Tran $wend]
		foreach c $copies vc {p p x x} {
		    set id $base$vc
		    set edge [string index $c 1]
		    set inEdge [expr {$edge eq "r" ? "rise" : "fall"}]
		    set outEdge [expr {($edge eq "r") != $neg ? "rise" : "fall"}]
		    set r [string tolower $rel]
		    lappend ctl "meas tran d_${id}_$edge trig v(${r}_$pre$c) val=[expr {$vdd / 2}] $inEdge=1\
			targ v(${o}_$pre$c) val=[expr {$vdd / 2}] $outEdge=1"
		    lappend ctl [Transition t_${id}_$edge ${o}_$pre$c $outEdge]
		    if {$cap eq "yes"} {
			lappend ctl "meas tran q_${id}_$edge integ i(v${r}_$pre$c)\
			    from=[Num [expr {1e-10 + 0.2 * $ramp}]] to=[Num [expr {1e-10 + 0.8 * $ramp}]]"
		    }
		    foreach w $windows k [lrange {{} 1 2} 0 [llength $windows]-1] {
			lappend ctl "meas tran e_${id}_$edge$k integ i(vdd_$pre$c) from=1e-10 to=[Num $w]"
			lappend ctl "meas tran v_${id}_$edge$k find v(${o}_$pre$c) at=[Num $w]"
		    }
		}
		lappend ctl "destroy all"
		incr tcount
	    }
	    incr sn
	}
	# Input internal power: every state in which the output stays.
	if {[HasInputPower $cg $rel] || [HasInputPower [dict get $cgs extracted] $rel]} {
	    set ipts {}
	    foreach v {plain extracted} {
		set pg [lindex [::uscal::liberty::find_groups [dict get $cgs $v] pin $rel] 0]
		set g [PinPower $pg]
		lappend ipts [lindex [DiffPoint $g rise_power fall_power] 1]
	    }
	    set gi [PinPower [lindex [::uscal::liberty::find_groups $cg pin $rel] 0]]
	    set islews [::uscal::liberty::table_index [lindex [::uscal::liberty::find_groups $gi rise_power] 0] 1]
	    set ni [llength $islews]
	    lappend ipts [expr {[Rand 2] * ($ni - 1)}] [expr {1 + [Rand [expr {$ni - 2}]]}]
	    set ipts [lsort -unique -integer $ipts]
	    while {[llength $ipts] < 3} {
		set ipts [lsort -unique -integer [concat $ipts [expr {1 + [Rand [expr {$ni - 2}]]}]]]
	    }
	    set sn 0
	    foreach side $stay {
		set sideText [join [lmap {p v} $side {format %s=%s $p $v}] ,]
		foreach k $ipts {
		    set slew [lindex $islews $k]
		    set ramp [Ramp $slew]
		    set load [lindex $idx2 0]
		    set base $pre[string tolower $rel]n${sn}k$k
		    set wend [expr {1e-10 + 2 * $ramp + 0.5e-9}]
		    foreach v {plain extracted} vc {p x} {
			lappend rows [list input $base$vc $rel $sideText $v $k $slew $load]
		    }
		    lappend ctl "* $base: input $rel toggles, $out stays, side $sideText;\
			index_1\[$k\] $slew ns (ramp [Num [expr {$ramp * 1e12}]] ps),\
			load index_2\[0\] $load pF; window to [Num $wend] s"
		    foreach c $copies {
			lappend ctl {*}[Drive $ins $pre$c $rel [string index $c 1] $ramp $side]
		    }
		    foreach c $copies {
			lappend ctl "alter cl_$pre$c [Num [expr {$load * 1e-12}]]"
		    }
		    lappend ctl [Tran $wend]
		    foreach c $copies vc {p p x x} {
			set edge [string index $c 1]
			lappend ctl "meas tran e_${base}${vc}_$edge integ i(vdd_$pre$c) from=1e-10 to=[Num $wend]"
		    }
		    lappend ctl "destroy all"
		    incr tcount
		}
		incr sn
	    }
	}
    }
    # Leakage: every input state, two per copy pair and operating point.
    set states [States $ins]
    set leak {}
    lappend ctl "* leakage: operating points at gmin and abstol 1e-18, then\
	ngspice's defaults again"
    lappend ctl "option gmin=1e-18 abstol=1e-18"
    for {set k 0} {$k < [llength $states]} {incr k 2} {
	set pair [lrange $states $k [expr {$k + 1}]]
	set ids {}
	foreach s $pair c1 {pr pf} c2 {xr xf} {
	    set w [LeakWhen $cg $s]
	    set sideText [join [lmap {p v} $s {format %s=%s $p $v}] ,]
	    set base ${pre}l[join [dict values $s] ""]
	    foreach v {plain extracted} vc {p x} c [list $c1 $c2] {
		lappend rows [list leakage $base$vc $w $sideText $v]
		foreach p $ins {
		    lappend ctl "alter @v[string tolower $p]_$pre$c\[pwl\] = [Level [dict get $s $p]]"
		}
		lappend ids $base$vc $c
	    }
	}
	lappend ctl "op"
	foreach {id c} $ids {
	    lappend ctl "let l_$id = i(vdd_$pre$c)" "print l_$id"
	}
	lappend ctl "destroy all"
    }
    lappend ctl "option gmin=1e-12 abstol=1e-12"
    # max_capacitance: every arc of the output at max_transition.
    set mt [::uscal::liberty::attr_value [lindex [::uscal::liberty::find_groups $cg pin [lindex $ins 0]] 0] max_transition]
    foreach rel $ins {
	lassign [Arcs $func $ins $rel] follow stay
	set sn 0
	foreach f $follow {
	    lassign $f side sense
	    set neg [expr {$sense eq "negative_unate"}]
	    set sideText [join [lmap {p v} $side {format %s=%s $p $v}] ,]
	    if {$sideText eq ""} {
		set sideText -
	    }
	    set ramp [Ramp $mt]
	    set base $pre[string tolower $rel]m$sn
	    foreach v {plain extracted} vc {p x} {
		set lo [dict get $limits $v]
		lappend rows [list limit $base$vc $cell $rel $out $sense $sideText $v $mt \
		    $lo [Num [expr {$lo * $past}]]]
	    }
	    foreach lh {l h} {
		set stop [expr {1e-10 + $ramp + 12e-9}]
		lappend ctl "* $base$lh: $rel->$out $sense, side $sideText; slew $mt ns\
		    (ramp [Num [expr {$ramp * 1e12}]] ps), load the [expr {$lh eq "l" ? "bracket's low end" : "bracket's high end"}]"
		foreach c $copies {
		    lappend ctl {*}[Drive $ins $pre$c $rel [string index $c 1] $ramp $side]
		}
		foreach c $copies v {plain plain extracted extracted} {
		    set lo [dict get $limits $v]
		    set ld [expr {$lh eq "l" ? $lo : $lo * $past}]
		    lappend ctl "alter cl_$pre$c [Num [expr {$ld * 1e-12}]]"
		}
		lappend ctl [Tran $stop]
		foreach c $copies vc {p p x x} {
		    set edge [string index $c 1]
		    set outEdge [expr {($edge eq "r") != $neg ? "rise" : "fall"}]
		    set id $base$vc$lh
		    lappend ctl [Transition t_${id}_$edge ${o}_$pre$c $outEdge]
		}
		lappend ctl "destroy all"
		incr tcount
	    }
	    incr sn
	}
    }
    # The netlist: four copies, every input on a source of its own.
    set net {}
    foreach c $copies {
	set sub [expr {[string index $c 0] eq "x" ? "${cell}_x" : $cell}]
	set nodes {}
	foreach p $ports {
	    switch -- $p {
		VGND - VNB {lappend nodes 0}
		VPB - VPWR {lappend nodes vdd_$pre$c}
		default {lappend nodes [string tolower $p]_$pre$c}
	    }
	}
	foreach p $ins {
	    lappend net "V[string tolower $p]_$pre$c [string tolower $p]_$pre$c 0 PWL(0 0 1 0)"
	}
	lappend net "Vdd_$pre$c vdd_$pre$c 0 $vdd" "X$pre$c [join $nodes] $sub" "Cl_$pre$c ${o}_$pre$c 0 1e-15"
    }
    list $rows $ctl $net $tcount
}

# Window --
#
#	The ends (s) of the windows an edge's energy is measured to, as the
#	characterisation makes them: 0.1 ns, 2 ramps and a settle time of
#	0.5 ns plus 6 ns times the load's share of the grid's largest load;
#	where the output has not settled within 2 % of its rail by then,
#	the settle time 4 times longer, at most twice (kit.tcl's
#	settle_base, settle_at_max_load, settle_tolerance, settle_growth,
#	settle_retries).  The deck measures the energy and the output's
#	level at the first window and at each longer one the output may
#	need, and the checker takes the first at which it has settled
#	(indepp::measured): the first window alone, or all three where the
#	output may not have settled by the first's end, judged from the
#	libraries' own tables of the arc's group without `when' at the
#	point, the larger of the two variants': the output's 50 % crossing,
#	0.1 ns + half a ramp + the delay, and from there 2.32 transitions
#	(ln 25 / ln 4, an exponential's 50 % to 98 % over its 20 % to 80 %;
#	the outputs measured settle sooner).

proc ::cover::Window {cgs out rel sense i j ramp load last} {
    set d 0.0
    set tr 0.0
    foreach v {plain extracted} {
	set g [::uscal::liberty::timing_match [dict get $cgs $v] $out $rel $sense ""]
	foreach t {cell_rise cell_fall} {
	    set d [expr {max($d, [lindex [::uscal::liberty::table_values \
		[lindex [::uscal::liberty::find_groups $g $t] 0]] $i $j])}]
	}
	foreach t {rise_transition fall_transition} {
	    set tr [expr {max($tr, [lindex [::uscal::liberty::table_values \
		[lindex [::uscal::liberty::find_groups $g $t] 0]] $i $j])}]
	}
    }
    set settled [expr {1e-10 + $ramp / 2 + ($d + 2.32 * $tr) * 1e-9}]
    set settle [expr {0.5e-9 + 6e-9 * $load / $last}]
    set out [list [expr {1e-10 + 2 * $ramp + $settle}]]
    if {$settled > [lindex $out 0]} {
	foreach k {1 2} {
	    set settle [expr {4 * $settle}]
	    lappend out [expr {1e-10 + 2 * $ramp + $settle}]
	}
    }
    return $out
}

# Transition --  the measure of an output's transition between the
#	slew thresholds, 20 % and 80 % of the supply, on its edge.

proc ::cover::Transition {name node edge} {
    variable vdd
    lassign [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}] a b
    format "meas tran %s trig v(%s) val=%s %s=1 targ v(%s) val=%s %s=1" $name $node \
	[Num [expr {$a * $vdd}]] $edge $node [Num [expr {$b * $vdd}]] $edge
}

# Deck --  the text of one cell's coverage deck at the typical corner.

proc ::cover::Deck {cell libs limits} {
    lassign [Body $cell $libs $limits ""] rows ctl net tcount
    set hdr [Header $cell $tcount]
    set table {}
    foreach r $rows {
	lappend table "*| [join $r]"
    }
    return "$hdr\n[join $table \n]\n\n.include \"models.sp\"\n.include \"cell.sp\"\n.include \"cell_x.sp\"\n.temp 25\n\n[join $net \n]\n\n.control\nset num_threads=1\n[join $ctl \n]\necho \"@@done\"\nquit\n.endc\n.end\n"
}

proc ::cover::HasInputPower {cg pin} {
    set pg [lindex [::uscal::liberty::find_groups $cg pin $pin] 0]
    expr {[PinPower $pg] ne ""}
}

proc ::cover::PinPower {pg} {
    foreach g [::uscal::liberty::find_groups $pg internal_power] {
	if {[::uscal::liberty::attr_value $g related_pin {}] eq ""} {
	    return $g
	}
    }
    return ""
}

proc ::cover::Header {cell n} {
    return [string trim [subst -nocommands {
* $cell -- coverage deck of the independent check, written by
* tests/cases/indep/make_cover.tcl (tests/cover.test).  Nothing of
* lib/uscal/ or templates/ made it.  The test writes into the run folder
* models.sp (the kit's .lib line, tt section), cell.sp (the plain netlist
* cells/sky130A/$cell.sp) and cell_x.sp (the netlist extracted from the
* twin's layout, its subcircuit renamed ${cell}_x).
*
* The circuit: four copies of the cell, pr and pf plain, xr and xf
* extracted, each with a source of its own on every input, a supply of
* its own (Vdd_<copy>, 1.8 V, on VPWR and VPB; VGND and VNB on 0) and a
* load Cl_<copy>.  The .control block sets the sources and loads with
* alter for each step and runs it: $n transients, each from its own DC
* operating point, and the leakage operating points.
*
* Why each number is what it is (the kit's hd library header, tt_025C_1v80):
*   1.8 V, .temp 25   operating_conditions voltage 1.8, temperature 25
*   0.9 V             input_ and output_threshold_pct_rise/fall 50 %
*   0.36 V, 1.44 V    slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       linear from 0.1 ns, 0-100 % in slew / (0.8 - 0.2):
*                     slew_derate_from_library is 1
*   window            the definition of internal power integrates to the
*                     end of the edge's window: 0.1 ns + 2 ramps + 0.5 ns
*                     + 6 ns times the load's share of the grid's largest
*                     load; an input's own energy to 0.1 ns + 2 ramps +
*                     0.5 ns; the transient stops there
*   step              the transient's largest step is its stop time over
*                     1000: against 1 ps everywhere, on usc_a22oi_1 at
*                     index (0,0) and (6,6), every delay and transition
*                     within 0.01 ps (measured once)
*   leakage           an operating point per input state at gmin and
*                     abstol 1e-18; P = -1.8 V * i(Vdd_<copy>)
*   max_capacitance   the output's transition at the inputs'
*                     max_transition with the load at the low end of the
*                     deck's bracket and at 1.03 times it: at the low end
*                     every arc within default_max_transition, at the
*                     high end one past it
*
* Measures, per row id and edge (r: the related input rises, f: falls):
*   d_<id>_r/f  delay, 50 % to 50 %;  t_<id>_r/f  the output's transition
*   q_<id>_r/f  (cap yes) the input source's charge between the ramp's
*               20 % and 80 % crossings
*   e_<id>_r/f  the supply's charge from 0.1 ns to the window's end
*   v_<id>_r/f  the output at the window's end; where the output may
*               not have settled by then, also e_<id>_r1/f1, v_<id>_r1/f1
*               (and r2/f2) at the ends of the longer windows
*   l_<id>      the supply's current at the operating point
*   t_<id>l_r/f, t_<id>h_r/f  the output's transition at the bracket's ends
*
* The table of rows, read by tests/indep_check.tcl and
* tests/indep_power.tcl (kind first; k the grid position i,j or k;
* input "lib": the library's input internal power of the related pin
* at the row's slew is added to the library's value):
*| timing   id related pin sense when side variant k slew(ns) load(pF) cap
*| internal id related pin sense when side variant k slew(ns) load(pF) last(pF) input
*| input    id pin side variant k slew(ns) load(pF)
*| leakage  id when side variant
*| limit    id cell related pin sense side variant slew(ns) low(pF) high(pF)
    }]]
}

# ::cover::corner --
#
#	The coverage deck of a corner of the corner sample: cover_<corner>.sp,
#	for the given cells, plain and extracted, as the typical corner's
#	decks measure one cell (Body), each cell's copies and rows named
#	with its own prefix (inv1_, nand22_).  Arguments: corner name,
#	process section, supply (V), temperature (C), the plain and
#	extracted libraries written at that corner, the cells.

proc ::cover::corner {corner section v temp plain extracted cells {name ""} {test cover_corners.test}} {
    if {$name eq ""} {
	set name $corner
    }
    variable vdd
    variable seed
    set vdd $v
    expr {srand($seed)}
    set libs [dict create plain [::uscal::liberty::parse_file $plain] \
	extracted [::uscal::liberty::parse_file $extracted]]
    set rows {}
    set ctl {}
    set net {}
    set inc {}
    set tcount 0
    foreach cell $cells {
	lassign [Body $cell $libs [Limits $libs $cell] [Prefix $cell]] r c n k
	lappend rows {*}$r
	lappend ctl {*}$c
	lappend net {*}$n
	incr tcount $k
	lappend inc ".include \"$cell.sp\"" ".include \"${cell}_x.sp\""
    }
    set table [join [lmap r $rows {format "*| %s" [join $r]}] \n]
    set inc [join $inc \n]
    set net [join $net \n]
    set ctl [join $ctl \n]
    set lo [Num [expr {0.2 * $vdd}]]
    set hi [Num [expr {0.8 * $vdd}]]
    set mid [Num [expr {0.5 * $vdd}]]
    set prefixes [join [lmap c $cells {Prefix $c}] {, }]
    set text [string trim [subst -nocommands {
* cover_$name -- coverage deck of the independent check at $corner,
* written by tests/cases/indep/make_cover.tcl (tests/$test).
* Nothing of lib/uscal/ or templates/ made it.  The test writes into the
* run folder models.sp (the kit's .lib line, section $section) and, per
* cell, <cell>.sp (its plain netlist) and <cell>_x.sp (the netlist
* extracted from the twin's layout in the section's RC style, its
* subcircuit renamed <cell>_x).
*
* The circuit and the measures are those of the typical corner's decks
* (cover_<cell>.sp), per cell: four copies, pr and pf plain, xr and xf
* extracted, named with the cell's prefix ($prefixes),
* each input on a source of its own, a supply of its own on VPWR and VPB,
* a load of its own; $tcount transients and the leakage operating points.
*
* Why each number is what it is (the kit's hd library header of the
* corner; an off-grid corner's is its shipped neighbour's with the
* corner's own voltage and temperature):
*   $v V, .temp $temp  operating_conditions voltage and temperature
*   $mid V           input_ and output_threshold_pct_rise/fall 50 %
*   $lo V, $hi V   slew_lower_ / slew_upper_threshold_pct 20 %, 80 %
*   input ramps       linear from 0.1 ns, 0-100 % in slew / 0.6
*   window            0.1 ns + 2 ramps + 0.5 ns + 6 ns times the load's
*                     share of the grid's largest load (an input's own
*                     energy: without the last term); the transient stops
*                     10 ps after it, its largest step the stop time over
*                     1000
*   leakage           an operating point per input state at gmin and
*                     abstol 1e-18
*   max_capacitance   the output's transition at the inputs'
*                     max_transition, the load at the low end of the
*                     bracket (the max_capacitance the library stated when
*                     the deck was written) and at 1.03 times it
*
*| timing   id related pin sense when side variant k slew(ns) load(pF) cap
*| internal id related pin sense when side variant k slew(ns) load(pF) last(pF) input
*| input    id pin side variant k slew(ns) load(pF)
*| leakage  id when side variant
*| limit    id cell related pin sense side variant slew(ns) low(pF) high(pF)
$table

.include "models.sp"
$inc
.temp $temp

$net

.control
set num_threads=1
$ctl
echo "@@done"
quit
.endc
.end
    }]]\n
    Write cover_$name.sp $text " ($tcount transients)"
}

# ::cover::Prefix --  a cell's prefix in a deck of several cells.

proc ::cover::Prefix {cell} {
    return "[string map {usc_ "" _ ""} $cell]_"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "corner"} {
	::cover::corner {*}[lrange $argv 1 end]
    } else {
	::cover::main $argv
    }
}
