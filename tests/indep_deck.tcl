# indep_deck.tcl --
#
#	Checks that a hand-written deck of the independent check says what
#	its instance table ("*|" rows, see indep_check.tcl) says.  Every row
#	has two instances, <id>_r and <id>_f: in each the related input's
#	source ramps linearly from its DC level at 0.1 ns (0 -> vdd in _r,
#	vdd -> 0 in _f; vdd 1.8 V unless the caller names another corner's),
#	0-100 % in slew / 0.6 (20-80 % thresholds,
#	slew_derate_from_library 1); the instance ties the related input to
#	that source, the output to its own load of the row's value, the side
#	inputs to vdd or 0 as the row's side levels (which agree with its
#	`when'), the supplies to vdd and 0; its measures are the ones the
#	row's sense needs, with the charge measure (where cap is yes)
#	between the ramp's 20 % and 80 % crossings.  Also the deck's supply,
#	temperature, includes, thread count and stop time.  Nothing is
#	generated here: the deck is only read.

namespace eval ::uscal::indep {
    # The decks' timeline (s): the input edge's start, the end.
    variable t1 1e-10
    variable tend 6.1e-09
    # Literal numbers must equal what the row implies to this fraction
    # (they are written with 10 significant digits).
    variable exact 1e-6
    # The corner the decks are written for, unless lint is told another:
    # supply (V), temperature (C) and the lines that load models and
    # netlists (compared in lower case).
    variable conds {vdd 1.8 temp 25 loads {{.include "models.sp"}
	{.include "cell.sp"} {.include "cell_x.sp"}}}
}

# ::uscal::indep::lint --
#
#	Arguments: the deck's text, a name for messages (its file), the
#	plain cell (cells::load: ports and pins), optionally the corner as a
#	dictionary over the keys of conds (vdd, temp, loads; missing keys
#	from conds).  Results: a list of problems, each naming the deck and
#	line or instance (empty when the deck agrees with its table); the
#	deck must set its temperature and supply once each, literally, with
#	no .option temp or alter to change them.  Errors: a malformed table
#	(rows).

proc ::uscal::indep::lint {text name cell {corner {}}} {
    variable t1
    variable tend
    variable conds
    set corner [dict merge $conds $corner]
    set vdd [dict get $corner vdd]
    set rows [rows $name $text]
    # Lines by their first word, in lower case with single spaces.
    set lines [::uscal::indep::deck_lines $text]
    set problems {}
    if {[string first "\{\{" $text] >= 0} {
	lappend problems "$name: template marks \"\{\{\" in the deck"
    }
    foreach want [concat [dict get $corner loads] [list \
	    [format ".temp %g" [dict get $corner temp]] \
	    [format "vvdd vdd 0 %g" $vdd] {set num_threads=1}]] {
	set want [string tolower $want]
	if {[lsearch -exact -index 1 [Lines $lines [lindex $want 0]] $want] < 0} {
	    lappend problems "$name: no line \"$want\""
	}
    }
    foreach word {.temp vvdd} {
	if {[llength [Lines $lines $word]] > 1} {
	    lappend problems "$name: [llength [Lines $lines $word]] lines\
		\"$word ...\", expected one"
	}
    }
    foreach word {.option .options option alter altermod} {
	foreach l [Lines $lines $word] {
	    if {$word in {alter altermod} || [regexp {\m(temp|tnom)\s*=} [lindex $l 1]]} {
		lappend problems "$name:[lindex $l 0]: \"[lindex $l 1]\" changes the corner"
	    }
	}
    }
    set tran [lindex [Lines $lines tran] 0 1]
    if {[llength $tran] != 3 || ![Same [lindex $tran 2] $tend]} {
	lappend problems "$name: the transient must stop at $tend s (\"$tran\")"
    }
    set inputs [::uscal::arcs::inputs $cell]
    set cname [dict get $cell name]
    foreach row $rows {
	set id [dict get $row id]
	set where "$name:[dict get $row line]: instance $id"
	set rel [dict get $row related]
	set out [dict get $row pin]
	# The side levels cover the other inputs and agree with the when.
	set want [lsearch -all -inline -not -exact $inputs $rel]
	if {[lsort [dict keys [dict get $row side]]] ne [lsort $want]} {
	    lappend problems "$where: side levels for\
		[join [dict keys [dict get $row side]] ,], the cell's other\
		inputs are [join $want ,]"
	}
	foreach term [expr {[dict get $row when] eq "" ? {} : [split [dict get $row when] &]}] {
	    set v [expr {[string index $term 0] ne "!"}]
	    set p [string trimleft $term !]
	    if {![dict exists $row side $p] || [dict get $row side $p] != $v} {
		lappend problems "$where: when term $term disagrees with the side levels"
	    }
	}
	set ramp [expr {[dict get $row slew] * 1e-9 / 0.6}]
	set neg [expr {[dict get $row sense] eq "negative_unate"}]
	set meas [Lines $lines .meas]
	set sub [string tolower $cname][expr {[dict get $row variant] eq "plain" ? "" : "_x"}]
	foreach e {r f} ie {rise fall} oe [expr {$neg ? {fall rise} : {rise fall}}] \
		levels [list [list 0 $vdd] [list $vdd 0]] {
	    set i ${id}_$e
	    # The source.
	    set src [One $lines vin_$i $where problems]
	    if {$src ne "" && ![Pwl $src $i $ramp {*}$levels]} {
		lappend problems "$where: source \"$src\" is not [join $levels " -> "] V\
		    from $t1 s in [format %.10g $ramp] s"
	    }
	    # The instance.
	    set nodes [instance_nodes $cell $row $rel $out $i]
	    set x [One $lines x$i $where problems]
	    if {$x ne "" && $x ne "x$i [join $nodes] $sub"} {
		lappend problems "$where: instance \"$x\", expected \"x$i [join $nodes] $sub\""
	    }
	    set c [One $lines cl_$i $where problems]
	    set f [expr {[dict get $row load] * 1e-12}]
	    if {$c ne "" && (![regexp "^cl_$i out_$i 0 (\\S+)\$" $c -> v]
		    || ![Numbers $v $f])} {
		lappend problems "$where: load \"$c\", expected [format %.10g $f] F on out_$i"
	    }
	    # The measures: 50 % for the delay, 20 % and 80 % for the
	    # transition.
	    set lo [format %g [expr {0.2 * $vdd}]]
	    set hi [format %g [expr {0.8 * $vdd}]]
	    set mid [format %g [expr {0.5 * $vdd}]]
	    lassign [expr {$oe eq "rise" ? [list $lo $hi] : [list $hi $lo]}] a b
	    foreach m [list \
		".meas tran d_$i trig v(in_$i) val=$mid $ie=1 targ v(out_$i) val=$mid $oe=1" \
		".meas tran t_$i trig v(out_$i) val=$a $oe=1 targ v(out_$i) val=$b $oe=1"] {
		if {[llength [lsearch -all -exact -index 1 $meas $m]] != 1} {
		    lappend problems "$where: needs once \"$m\""
		}
	    }
	    # The charge while the ramp is between 20 % and 80 % of vdd
	    # (on a falling edge 80 % comes first, at the same times).
	    set m ".meas tran q_$i integ i(vin_$i) from=[format %.10g [expr {$t1 + 0.2 * $ramp}]]\
		to=[format %.10g [expr {$t1 + 0.8 * $ramp}]]"
	    set found [llength [lsearch -all -exact -index 1 $meas $m]]
	    if {$found != ([dict get $row cap] eq "yes")} {
		lappend problems "$where: \"$m\" [expr {$found ? "found $found times" : "missing"}],\
		    cap [dict get $row cap]"
	    }
	}
    }
    return $problems
}

# Lines --  the {line text} pairs whose first word is word.

proc ::uscal::indep::Lines {lines word} {
    expr {[dict exists $lines $word] ? [dict get $lines $word] : {}}
}

# One --
#
#	The text of the only line whose first word is word, or "" with a
#	problem added (none, or more than one).

proc ::uscal::indep::One {lines word where pvar} {
    upvar 1 $pvar problems
    set l [Lines $lines $word]
    if {[llength $l] != 1} {
	lappend problems "$where: [llength $l] lines \"$word ...\", expected one"
	return ""
    }
    lindex $l 0 1
}

# Pwl --
#
#	1 when a source line is "vin_I in_I 0 pwl(0 V0 T1 V0 A V1)" with
#	A - T1 equal to ramp (Same).

proc ::uscal::indep::Pwl {src i ramp v0 v1} {
    variable t1
    if {![regexp "^vin_$i in_$i 0 pwl\\((.*)\\)\$" $src -> pts]} {
	return 0
    }
    set p [regexp -all -inline {\S+} $pts]
    if {![Numbers [lreplace $p 4 4] [list 0 $v0 $t1 $v0 $v1]]
	    || ![string is double -strict [lindex $p 4]]} {
	return 0
    }
    Same [expr {[lindex $p 4] - $t1}] $ramp
}

# Numbers --  1 when the words of s are numbers equal to want (Same).

proc ::uscal::indep::Numbers {s want} {
    set got [regexp -all -inline {\S+} $s]
    if {[llength $got] != [llength $want]} {
	return 0
    }
    foreach g $got w $want {
	if {![string is double -strict $g] || ![Same $g $w]} {
	    return 0
	}
    }
    return 1
}

# Same --  1 when a and b agree to the fraction exact (or both are 0).

proc ::uscal::indep::Same {a b} {
    variable exact
    expr {[string is double -strict $a] && abs($a - $b) <= $exact * max(abs($a), abs($b))}
}

# ::uscal::indep::instance_nodes --
#
#	The nodes an instance of a deck row's cell should have, in port
#	order: the related input on in_<i>, the output on out_<i>, each
#	side input on vdd or 0 as the row says, pg pins on their supply
#	node -- vdd_<i> for power and n-well where the instance has a
#	supply of its own (own 1) -- and "?" for a port the row gives no
#	node.

proc ::uscal::indep::instance_nodes {cell row rel out i {own 0}} {
    set nodes {}
    foreach p [dict get $cell ports] {
	if {[dict exists $cell pg_pins $p]} {
	    set s [::uscal::cells::supply_node [dict get $cell pg_pins $p]]
	    lappend nodes [expr {$s eq "vdd" && $own ? "vdd_$i" : $s}]
	} elseif {$p eq $rel} {
	    lappend nodes in_$i
	} elseif {$p eq $out} {
	    lappend nodes out_$i
	} elseif {[dict exists $row side $p]} {
	    lappend nodes [expr {[dict get $row side $p] ? "vdd" : "0"}]
	} else {
	    lappend nodes ?
	}
    }
    return $nodes
}
