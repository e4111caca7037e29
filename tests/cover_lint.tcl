# cover_lint.tcl --
#
#	Checks that a coverage deck (tests/cases/indep/cover_*.sp) says what
#	its table says, without running it: the deck's .control block is
#	followed step by step (the sources and loads each alter sets, each
#	transient and operating point, the options in force), and every
#	row's measures are checked against the step they read.  Sourced
#	after indep_check.tcl and indep_power.tcl.
#
#	Per row kind, on both edges (r: the related input rises, f: falls):
#	  timing    d_/t_<id>: the copy of the row's variant and edge, its
#	            related input a ramp from 0.1 ns over slew / 0.6 to the
#	            other rail, every other input at its side level, the
#	            load the row's; delay from the input's 50 % to the
#	            output's 50 %, the output's edge as the sense says;
#	            transition between 20 % and 80 %; q_<id> (cap yes) the
#	            input source's charge between the ramp's 20 % and 80 %
#	  internal  e_/v_<id>: the same step; the supply's charge from 0.1 ns
#	            to the window's end (0.1 ns + 2 ramps + 0.5 ns + 6 ns
#	            times load / last) and the output there; a longer
#	            window's (suffix 1, 2) 4 and 16 times the settle time
#	  input     e_<id>: the pin ramping, the others at the side levels,
#	            the load the row's, to 0.1 ns + 2 ramps + 0.5 ns
#	  leakage   l_<id>: an operating point with gmin and abstol 1e-18,
#	            every input of the copy at the state's level
#	  limit     t_<id>l/h: the ramp at the row's slew, the load the
#	            bracket's low or high end
#	and for the deck: every supply and the .temp the corner's, one
#	thread, each transient's largest step its stop time over 1000 and
#	at gmin and abstol 1e-12.

namespace eval ::uscal::coverlint {
    variable t1 1e-10
}

# ::uscal::coverlint::check --
#
#	Arguments: the deck's text, a name for messages, the supply (V),
#	the temperature (C), the cells' ports (cell -> list of ports in the
#	netlist's order).  Results: a list of problems, each naming the
#	deck and the row or line; empty when the deck agrees with its
#	table.  Errors: a malformed table (rows).

proc ::uscal::coverlint::check {text name vdd temp ports} {
    set problems {}
    set trows [::uscal::indep::rows $name $text]
    set prows [::uscal::indepp::rows $name $text]
    lassign [Steps $text $name] steps meas copies deck
    lappend problems {*}$deck
    # The netlist.
    foreach {n line} [dict get $copies lines] {
	lassign $line kind w
	switch -- $kind {
	    supply {
		if {![Same [lindex $w 3] $vdd]} {
		    lappend problems "$name:$n: supply [lindex $w 0] at [lindex $w 3] V, not $vdd V"
		}
	    }
	    temp {
		if {![Same [lindex $w 1] $temp]} {
		    lappend problems "$name:$n: .temp [lindex $w 1], not $temp"
		}
	    }
	}
    }
    foreach {c info} [dict get $copies copies] {
	set cell [dict get $info cell]
	if {![dict exists $ports $cell]} {
	    lappend problems "$name: copy $c of an unknown cell [dict get $info sub]"
	    continue
	}
	set want [lmap p [dict get $ports $cell] {
	    switch -- $p {
		VGND - VNB {expr 0}
		VPB - VPWR {format vdd_%s $c}
		default {format %s_%s [string tolower $p] $c}
	    }
	}]
	if {[dict get $info nodes] ne $want} {
	    lappend problems "$name: X$c's nodes are \"[dict get $info nodes]\", not \"$want\""
	}
    }
    foreach r $trows {
	lappend problems {*}[Timing $name $r $steps $meas $copies $vdd]
    }
    foreach r $prows {
	lappend problems {*}[Power $name $r $steps $meas $copies $vdd]
    }
    return $problems
}

# Steps --
#
#	Follows a deck.  Results: {steps meas copies problems}: steps, a
#	list of {kind stop tmax gmin pwl loads} per tran or op (pwl: source
#	-> its vector, loads: copy -> F); meas, name -> {step words}; copies
#	{lines {n {kind words} ...} copies {copy {cell sub nodes variant}}};
#	problems of the deck as a whole.

proc ::uscal::coverlint::Steps {text name} {
    set steps {}
    set meas {}
    set lines {}
    set copies {}
    set problems {}
    set pwl {}
    set loads {}
    set gmin {1e-12 1e-12}
    set threads 0
    set inControl 0
    set n 0
    foreach line [split $text \n] {
	incr n
	set l [string trim $line]
	if {$l eq "" || [string index $l 0] eq "*"} {
	    continue
	}
	set w [regexp -all -inline {\S+} [string tolower $l]]
	if {!$inControl} {
	    switch -glob -- [lindex $w 0] {
		.control {set inControl 1}
		.temp {lappend lines $n [list temp $w]}
		vdd_* {lappend lines $n [list supply $w]}
		x* {
		    set c [string range [lindex $w 0] 1 end]
		    set sub [lindex $w end]
		    set cell [regsub {_x$} $sub ""]
		    dict set copies $c [dict create cell $cell sub $sub \
			nodes [lrange $w 1 end-1] \
			variant [expr {[string match *_x $sub] ? "extracted" : "plain"}]]
		}
		cl_* {dict set loads [string range [lindex $w 0] 3 end] [lindex $w 3]}
	    }
	    continue
	}
	switch -- [lindex $w 0] {
	    set {
		if {$l eq "set num_threads=1"} {
		    set threads 1
		}
	    }
	    alter {
		if {[regexp {^alter @(\S+)\[pwl\] = \[(.*)\]$} [string tolower $l] -> src v]} {
		    dict set pwl $src [regexp -all -inline {\S+} $v]
		} elseif {[regexp {^alter cl_(\S+) (\S+)$} [string tolower $l] -> c v]} {
		    dict set loads $c $v
		} else {
		    lappend problems "$name:$n: an alter of neither a source's pwl nor a load: $l"
		}
	    }
	    option {
		if {[regexp {gmin=(\S+) abstol=(\S+)} $l -> g a]} {
		    set gmin [list $g $a]
		}
	    }
	    tran {
		lassign $w - - stop - tmax
		lappend steps [list tran $stop $tmax $gmin $pwl $loads]
		if {![Same [expr {$stop / 1000.0}] $tmax]} {
		    lappend problems "$name:$n: largest step $tmax, not the stop time over 1000"
		}
		if {$gmin ne {1e-12 1e-12}} {
		    lappend problems "$name:$n: a transient at gmin and abstol $gmin"
		}
	    }
	    op {
		lappend steps [list op {} {} $gmin $pwl $loads]
	    }
	    meas {
		dict set meas [lindex $w 2] [list [expr {[llength $steps] - 1}] $w]
	    }
	    let {
		if {[regexp {^let (l_\w+) = i\(vdd_(\w+)\)$} [string tolower $l] -> m c]} {
		    dict set meas $m [list [expr {[llength $steps] - 1}] [list let $c]]
		}
	    }
	}
    }
    if {!$threads} {
	lappend problems "$name: no \"set num_threads=1\""
    }
    list $steps $meas [dict create lines $lines copies $copies] $problems
}

proc ::uscal::coverlint::Same {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b]
	  && abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-30)}
}

# Copy --  the copy a measure's node names (v(<pin>_<copy>), i(v<pin>_<copy>),
#	i(vdd_<copy>)) belong to, given the pin.

proc ::uscal::coverlint::Copy {node pin} {
    regexp "^(?:v|i)\\((?:v?[string tolower $pin])_(\\w+)\\)$" $node -> c
    expr {[info exists c] ? $c : ""}
}

# Drive --  problems of a step's sources for a copy: the related pin
#	ramping on edge e over ramp (s), or "" for none; every other input
#	at its side level (a dictionary pin -> 0/1; a leakage state gives
#	every input).

proc ::uscal::coverlint::Drive {where step c rel e ramp side ins vdd} {
    variable t1
    set pwl [lindex $step 4]
    set out {}
    foreach p $ins {
	set src v[string tolower $p]_$c
	if {![dict exists $pwl $src]} {
	    lappend out "$where: source $src never set"
	    continue
	}
	set v [dict get $pwl $src]
	if {$p eq $rel} {
	    lassign [expr {$e eq "r" ? [list 0 $vdd] : [list $vdd 0]}] a b
	    set want [list 0 $a $t1 $a [expr {$t1 + $ramp}] $b]
	} elseif {[dict exists $side $p]} {
	    set x [expr {[dict get $side $p] ? $vdd : 0}]
	    set want [list 0 $x 1 $x]
	} else {
	    lappend out "$where: input $p has no level"
	    continue
	}
	set ok [expr {[llength $v] == [llength $want]
	    && [lsearch -exact [lmap a $v b $want {Same $a $b}] 0] < 0}]
	# The ramp's length itself within 1e-6 of the row's.
	if {$ok && $p eq $rel && ![Same [expr {[lindex $v 4] - [lindex $v 2]}] $ramp]} {
	    set ok 0
	}
	if {!$ok} {
	    lappend out "$where: $src is \[$v\], the row asks \[$want\]"
	}
    }
    return $out
}

# Ins --  a copy's inputs, from its cell's ports.

proc ::uscal::coverlint::Ins {copies c} {
    set out {}
    foreach node [dict get $copies copies $c nodes] {
	if {[regexp "^(\\w+)_$c\$" $node -> p] && $p ni {vdd y x}} {
	    lappend out [string toupper $p]
	}
    }
    return $out
}

# Meas --  a measure's step and words, or a problem.

proc ::uscal::coverlint::Meas {meas m where svar wvar} {
    upvar 1 $svar step $wvar words
    if {![dict exists $meas $m]} {
	return "$where: no measure $m"
    }
    lassign [dict get $meas $m] step words
    return ""
}

# Edge --  checks a trig/targ measure: its nodes, levels and edges.
#	words: "meas tran NAME trig v(A) val=X E=1 targ v(B) val=Y F=1".

proc ::uscal::coverlint::Edge {where words n1 v1 e1 n2 v2 e2} {
    lassign $words - - - trig a va ea targ b vb eb
    set got [list $a $va $ea $b $vb $eb]
    if {$trig ne "trig" || $targ ne "targ" || $a ne "v($n1)" || $b ne "v($n2)"
	    || ![Same [string range $va 4 end] $v1] || ![Same [string range $vb 4 end] $v2]
	    || $ea ne "$e1=1" || $eb ne "$e2=1"} {
	return [list "$where: measures \"[join [lrange $words 3 end]]\", the row asks\
	    trig v($n1) val=$v1 $e1=1 targ v($n2) val=$v2 $e2=1"]
    }
    return {}
}

proc ::uscal::coverlint::Timing {name r steps meas copies vdd} {
    variable t1
    set out {}
    set id [dict get $r id]
    set rel [dict get $r related]
    set pin [dict get $r pin]
    set neg [expr {[dict get $r sense] eq "negative_unate"}]
    set ramp [expr {[dict get $r slew] * 1e-9 / 0.6}]
    foreach e {r f} {
	set where "$name row $id ($e)"
	set p [Meas $meas d_${id}_$e $where k words]
	if {$p ne ""} {
	    lappend out $p
	    continue
	}
	set c [Copy [lindex $words 4] $rel]
	if {$c eq "" || ![dict exists $copies copies $c] || [string index $c end] ne $e
		|| [dict get $copies copies $c variant] ne [dict get $r variant]} {
	    lappend out "$where: d_${id}_$e reads copy \"$c\", not one of the row's variant and edge"
	    continue
	}
	set step [lindex $steps $k]
	lappend out {*}[Drive $where $step $c $rel $e $ramp [dict get $r side] [Ins $copies $c] $vdd]
	if {![Same [dict get [lindex $step 5] $c] [expr {[dict get $r load] * 1e-12}]]} {
	    lappend out "$where: load of $c [dict get [lindex $step 5] $c] F, the row asks [dict get $r load] pF"
	}
	set in [expr {$e eq "r" ? "rise" : "fall"}]
	set oe [expr {($e eq "r") != $neg ? "rise" : "fall"}]
	set o [string tolower $pin]_$c
	lappend out {*}[Edge $where $words [string tolower $rel]_$c [expr {$vdd / 2.0}] $in \
	    $o [expr {$vdd / 2.0}] $oe]
	if {[Meas $meas t_${id}_$e $where kt tw] ne "" || $kt != $k} {
	    lappend out "$where: no t_${id}_$e in the same step"
	} else {
	    lassign [expr {$oe eq "rise" ? {0.2 0.8} : {0.8 0.2}}] a b
	    lappend out {*}[Edge $where $tw $o [expr {$a * $vdd}] $oe $o [expr {$b * $vdd}] $oe]
	}
	if {[dict get $r cap] eq "yes"} {
	    if {[Meas $meas q_${id}_$e $where kq qw] ne "" || $kq != $k} {
		lappend out "$where: no q_${id}_$e in the same step"
	    } elseif {[lrange $qw 3 4] ne [list integ i(v[string tolower $rel]_$c)]
		    || ![Same [string range [lindex $qw 5] 5 end] [expr {$t1 + 0.2 * $ramp}]]
		    || ![Same [string range [lindex $qw 6] 3 end] [expr {$t1 + 0.8 * $ramp}]]} {
		lappend out "$where: q_${id}_$e is \"[join [lrange $qw 3 end]]\", not the\
		    input's charge between its ramp's 20 and 80 %"
	    }
	}
    }
    return $out
}

proc ::uscal::coverlint::Power {name r steps meas copies vdd} {
    variable t1
    set out {}
    set id [dict get $r id]
    set kind [dict get $r kind]
    if {$kind eq "leakage"} {
	set where "$name row $id"
	if {![dict exists $meas l_$id]} {
	    return [list "$where: no l_$id"]
	}
	lassign [dict get $meas l_$id] k words
	set c [lindex $words 1]
	set step [lindex $steps $k]
	if {[lindex $step 0] ne "op" || [lindex $step 3] ne {1e-18 1e-18}} {
	    lappend out "$where: l_$id reads a [lindex $step 0] at gmin and abstol [lindex $step 3],\
		not an operating point at 1e-18"
	}
	if {![dict exists $copies copies $c] || [dict get $copies copies $c variant] ne [dict get $r variant]} {
	    lappend out "$where: l_$id reads copy $c, not one of the row's variant"
	    return $out
	}
	lappend out {*}[Drive $where $step $c "" "" 0 [dict get $r side] [Ins $copies $c] $vdd]
	return $out
    }
    foreach e {r f} {
	set where "$name row $id ($e)"
	if {$kind eq "limit"} {
	    foreach lh {l h} bound {low high} {
		set p [Meas $meas t_${id}${lh}_$e $where k words]
		if {$p ne ""} {
		    lappend out $p
		    continue
		}
		set c [Copy [lindex $words 4] [dict get $r pin]]
		if {$c eq "" || [string index $c end] ne $e
			|| [dict get $copies copies $c variant] ne [dict get $r variant]} {
		    lappend out "$where: t_${id}${lh}_$e reads copy \"$c\""
		    continue
		}
		set step [lindex $steps $k]
		lappend out {*}[Drive $where $step $c [dict get $r related] $e \
		    [expr {[dict get $r slew] * 1e-9 / 0.6}] [dict get $r side] [Ins $copies $c] $vdd]
		if {![Same [dict get [lindex $step 5] $c] [expr {[dict get $r $bound] * 1e-12}]]} {
		    lappend out "$where: load of $c at the $bound end [dict get [lindex $step 5] $c] F,\
			the row asks [dict get $r $bound] pF"
		}
	    }
	    continue
	}
	set p [Meas $meas e_${id}_$e $where k words]
	if {$p ne ""} {
	    lappend out $p
	    continue
	}
	set c [regsub {^i\(vdd_(\w+)\)$} [lindex $words 4] {\1}]
	if {![dict exists $copies copies $c] || [string index $c end] ne $e
		|| [dict get $copies copies $c variant] ne [dict get $r variant]} {
	    lappend out "$where: e_${id}_$e reads \"[lindex $words 4]\", not the supply of\
		a copy of the row's variant and edge"
	    continue
	}
	set step [lindex $steps $k]
	set ramp [expr {[dict get $r slew] * 1e-9 / 0.6}]
	set rel [expr {$kind eq "input" ? [dict get $r pin] : [dict get $r related]}]
	lappend out {*}[Drive $where $step $c $rel $e $ramp [dict get $r side] [Ins $copies $c] $vdd]
	if {![Same [dict get [lindex $step 5] $c] [expr {[dict get $r load] * 1e-12}]]} {
	    lappend out "$where: load of $c [dict get [lindex $step 5] $c] F, the row asks [dict get $r load] pF"
	}
	set settle [expr {0.5e-9 + ($kind eq "internal" ? 6e-9 * [dict get $r load] / [dict get $r last] : 0)}]
	foreach sfx {{} 1 2} grow {1 4 16} {
	    if {$sfx ne "" && ![dict exists $meas e_${id}_$e$sfx]} {
		break
	    }
	    set end [expr {$t1 + 2 * $ramp + $grow * $settle}]
	    lassign [dict get $meas e_${id}_$e$sfx] ke ew
	    if {$ke != $k || [lrange $ew 3 4] ne [list integ i(vdd_$c)]
		    || ![Same [string range [lindex $ew 5] 5 end] $t1]
		    || ![Same [string range [lindex $ew 6] 3 end] $end]} {
		lappend out "$where: e_${id}_$e$sfx is \"[join [lrange $ew 3 end]]\", not the\
		    supply's charge from 0.1 ns to [format %.10g $end] s"
	    }
	    if {$kind eq "internal"} {
		set vm v_${id}_$e$sfx
		if {![dict exists $meas $vm] || [lindex [dict get $meas $vm] 0] != $k
			|| ![Same [string range [lindex [dict get $meas $vm] 1 5] 3 end] $end]} {
		    lappend out "$where: no $vm of the output at [format %.10g $end] s"
		}
	    }
	    if {[lindex $step 1] < $end} {
		lappend out "$where: the transient stops at [lindex $step 1] s, before the window's end"
	    }
	}
    }
    return $out
}

# ::uscal::coverlint::ports --
#
#	The ports of cells, in their plain netlists' order (cells/sky130A):
#	a dictionary cell -> ports, as check takes it.

proc ::uscal::coverlint::ports {cells} {
    set out {}
    foreach n $cells {
	set t [dict get [::uscal::cells::load [::uscal::cells::path sky130A $n]] netlist]
	if {![regexp -line -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $t -> p]} {
	    return -code error "cell $n: no .subckt line"
	}
	dict set out $n [regexp -all -inline {\S+} $p]
    }
    return $out
}
