# mutate.tcl --
#
#	The mutants of tests/mutants/list.txt: each a small edit of a copy of
#	the written library, at a place the list fixes, and what a check
#	must name to kill it (tests/mutants.test).  Sourced after
#	indep_check.tcl and indep_power.tcl, whose tree edits it uses.
#
#	A line of the list: name, cell, kind, place (a Tcl list), kill (the
#	words one failure line must all hold: cell, arc or pin, table).
#	The kinds, with their place:
#	  table_x2        {rel pin sense when table}: every value x 2
#	  entry_x1.5      {rel pin sense when table i j}: one value x 1.5
#	  swap_delay      {rel pin sense when}: cell_rise <-> cell_fall
#	  swap_transition {rel pin sense when}: rise_ <-> fall_transition
#	  swap_power      {pin rel when}: rise_power <-> fall_power
#	  power_x         {pin rel when table factor}: an internal_power
#	                  table's every value x factor
#	  swap_capacitance {pin}: rise_ <-> fall_capacitance
#	  sense_flip      {rel pin sense when}: the other timing_sense
#	  related_pin     {rel pin sense when other}: related_pin other
#	  when_negated    {rel pin sense when}: when "!(<when>)";
#	                  {leakage when}: the same on a leakage_power group
#	  index_swap      {rel pin sense when table}: index_1 <-> index_2
#	  maxcap_x        {pin factor}: max_capacitance x factor
#	  leakage_x2      {when}: that state's leakage_power value x 2
#	  leakage_least   {}: cell_leakage_power the least state's value
#	  nowhen_least    {rel pin sense}: the group without `when' the
#	                  least of its states, entry by entry
#	  comment         {}: a comment added to the cell's text

namespace eval ::uscal::mutant {}

# ::uscal::mutant::list_file --
#
#	The list's mutants: dictionaries {name cell kind place kill line}.
#	Errors: a malformed line or an unknown kind, naming file and line.

proc ::uscal::mutant::list_file {file} {
    set out {}
    set n 0
    foreach line [split [::uscal::util::readfile $file] \n] {
	incr n
	if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
	    continue
	}
	if {[catch {llength $line} len] || $len != 5} {
	    return -code error "$file:$n: a mutant is name, cell, kind, place, kill: \"$line\""
	}
	lassign $line name cell kind place kill
	if {$kind ni {table_x2 entry_x1.5 swap_delay swap_transition swap_power power_x
		swap_capacitance sense_flip related_pin when_negated index_swap
		maxcap_x leakage_x2 leakage_least nowhen_least comment}} {
	    return -code error "$file:$n: unknown kind \"$kind\""
	}
	lappend out [dict create name $name cell $cell kind $kind place $place \
	    kill $kill line $n]
    }
    return $out
}

# Timing --  the match of indep::edit for a timing place.

proc ::uscal::mutant::Timing {cell rel pin sense when} {
    dict create cell $cell pin $pin related $rel sense $sense \
	when [expr {$when eq "-" ? "" : $when}]
}

# ::uscal::mutant::apply --
#
#	The library text with mutant m applied.  Arguments: the library's
#	text, the mutant.  Results: the new text (the tree written again,
#	or for comment the text with one comment added).  Errors: a place
#	the library lacks (the edit changed nothing).

proc ::uscal::mutant::apply {text m} {
    set cell [dict get $m cell]
    set place [dict get $m place]
    if {[dict get $m kind] eq "comment"} {
	set at [string first "cell (\"$cell\")" $text]
	if {$at < 0} {
	    set at [string first "cell ($cell)" $text]
	}
	if {$at < 0} {
	    return -code error "mutant [dict get $m name]: no cell $cell"
	}
	return [string replace $text $at $at "/* [dict get $m name] */\n  c"]
    }
    set lib [::uscal::liberty::parse_string $text]
    set new [Edit $lib $cell [dict get $m kind] $place]
    if {$new eq $lib} {
	return -code error "mutant [dict get $m name]: the edit changed nothing at $place"
    }
    ::uscal::liberty::write $new
}

proc ::uscal::mutant::Edit {lib cell kind place} {
    switch -- $kind {
	table_x2 - entry_x1.5 - index_swap {
	    lassign $place rel pin sense when table i j
	    set match [Timing $cell $rel $pin $sense $when]
	    dict set match table timing
	    return [::uscal::indep::edit $lib $match \
		[list ::uscal::mutant::EditTable $kind $table $i $j]]
	}
	swap_delay - swap_transition {
	    lassign $place rel pin sense when
	    set ab [expr {$kind eq "swap_delay" ? {cell_rise cell_fall}
			  : {rise_transition fall_transition}}]
	    return [::uscal::indep::swap_tables $lib [Timing $cell $rel $pin $sense $when] {*}$ab]
	}
	swap_power {
	    lassign $place pin rel when
	    return [::uscal::indepp::swap_power $lib $cell $pin \
		[expr {$rel eq "-" ? "" : $rel}] [expr {$when eq "-" ? "" : $when}]]
	}
	swap_capacitance {
	    return [::uscal::indepp::swap_pin_attrs $lib $cell [lindex $place 0] \
		rise_capacitance fall_capacitance]
	}
	sense_flip {
	    lassign $place rel pin sense when
	    set other [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
	    return [::uscal::indep::set_timing_attr $lib [Timing $cell $rel $pin $sense $when] \
		timing_sense $other]
	}
	related_pin {
	    lassign $place rel pin sense when other
	    return [::uscal::indep::set_timing_attr $lib [Timing $cell $rel $pin $sense $when] \
		related_pin $other]
	}
	power_x {
	    lassign $place pin rel when t factor
	    return [::uscal::indep::edit $lib [dict create cell $cell pin $pin table internal_power] \
		[list ::uscal::mutant::PowerX [expr {$rel eq "-" ? "" : $rel}] \
		    [expr {$when eq "-" ? "" : $when}] $t $factor]]
	}
	when_negated {
	    lassign $place rel pin sense when
	    if {$rel eq "leakage"} {
		return [::uscal::indep::edit $lib [dict create cell $cell table leakage_power] \
		    [list ::uscal::mutant::NegateLeakage $pin]]
	    }
	    return [::uscal::indep::set_timing_attr $lib [Timing $cell $rel $pin $sense $when] \
		when "!($when)"]
	}
	maxcap_x {
	    lassign $place pin factor
	    set pg [::uscal::liberty::find_path $lib cell $cell pin $pin]
	    set v [::uscal::liberty::attr_value $pg max_capacitance]
	    return [::uscal::indep::set_pin_attr $lib $cell $pin max_capacitance \
		[format %.10g [expr {$v * $factor}]]]
	}
	leakage_x2 {
	    set when [lindex $place 0]
	    set cg [::uscal::liberty::cell $lib $cell]
	    set g [::uscal::indepp::LeakageGroup $cg $when]
	    if {$g eq ""} {
		return $lib
	    }
	    set v [::uscal::liberty::attr_value $g value]
	    return [::uscal::indepp::set_leakage $lib $cell $when [format %.10g [expr {2 * $v}]]]
	}
	leakage_least {
	    set cg [::uscal::liberty::cell $lib $cell]
	    set vals [lmap g [::uscal::liberty::find_groups $cg leakage_power] {
		::uscal::liberty::attr_value $g value
	    }]
	    set least [lindex [lsort -real $vals] 0]
	    return [::uscal::indep::edit $lib [dict create cell $cell table cell] \
		[list ::uscal::indep::SetAttr cell_leakage_power $least]]
	}
	nowhen_least {
	    lassign $place rel pin sense
	    set cg [::uscal::liberty::cell $lib $cell]
	    set least {}
	    foreach {p r t} [::uscal::liberty::timing_groups $cg] {
		if {$p ne $pin || $r ne $rel
			|| [::uscal::liberty::attr_value $t timing_sense {}] ne $sense
			|| [::uscal::liberty::attr_value $t when {}] eq ""} {
		    continue
		}
		foreach tab {cell_rise cell_fall rise_transition fall_transition} {
		    set v [::uscal::liberty::table_values \
			[lindex [::uscal::liberty::find_groups $t $tab] 0]]
		    if {![dict exists $least $tab]} {
			dict set least $tab $v
			continue
		    }
		    dict set least $tab [lmap a [dict get $least $tab] b $v {
			lmap x $a y $b {expr {min($x, $y)}}
		    }]
		}
	    }
	    if {![dict size $least]} {
		return $lib
	    }
	    set match [Timing $cell $rel $pin $sense -]
	    dict set match table timing
	    return [::uscal::indep::edit $lib $match \
		[list ::uscal::mutant::SetTables $least]]
	}
    }
}

proc ::uscal::mutant::PowerX {rel when t factor node ctx} {
    if {[::uscal::liberty::attr_value $node related_pin {}] ne $rel
	    || [::uscal::liberty::attr_value $node when {}] ne $when} {
	return $node
    }
    set kids {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq $t} {
	    set kid [SetRows $kid [lmap r [::uscal::liberty::table_values $kid] {
		lmap x $r {format %.10g [expr {$x * $factor}]}
	    }]]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}

proc ::uscal::mutant::NegateLeakage {when node ctx} {
    if {[::uscal::liberty::attr_value $node when {}] ne $when} {
	return $node
    }
    ::uscal::liberty::set_attr $node when "!($when)"
}

# EditTable --  in a timing group, table t: every value x 2, the value
#	[i][j] x 1.5, or index_1 and index_2 traded.

proc ::uscal::mutant::EditTable {kind t i j node ctx} {
    set kids {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq $t} {
	    set kid [EditOne $kind $i $j $kid]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}

proc ::uscal::mutant::EditOne {kind i j tab} {
    set rows [::uscal::liberty::table_values $tab]
    switch -- $kind {
	table_x2 {
	    set rows [lmap r $rows {lmap x $r {format %.10g [expr {2 * $x}]}}]
	}
	entry_x1.5 {
	    lset rows $i $j [format %.10g [expr {1.5 * [lindex $rows $i $j]}]]
	}
	index_swap {
	    set i1 [::uscal::liberty::table_index $tab 1]
	    set i2 [::uscal::liberty::table_index $tab 2]
	    set kids {}
	    foreach kid [lindex $tab 3] {
		if {[lindex $kid 0] eq "complex" && [lindex $kid 1] eq "index_1"} {
		    lset kid 2 [list [join $i2 ", "]]
		} elseif {[lindex $kid 0] eq "complex" && [lindex $kid 1] eq "index_2"} {
		    lset kid 2 [list [join $i1 ", "]]
		}
		lappend kids $kid
	    }
	    lset tab 3 $kids
	    return $tab
	}
    }
    SetRows $tab $rows
}

proc ::uscal::mutant::SetRows {tab rows} {
    ::uscal::indep::set_rows $tab $rows
}

proc ::uscal::mutant::SetTables {tables node ctx} {
    set kids {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "group" && [dict exists $tables [lindex $kid 1]]} {
	    set kid [SetRows $kid [lmap r [dict get $tables [lindex $kid 1]] {
		lmap x $r {format %.10g $x}
	    }]]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}

# ::uscal::mutant::verdict --
#
#	A mutant's verdict from the checks' results.  Arguments: the
#	mutant, the checks' results as a dictionary check -> {code
#	failures} (code 0: the check ran; else it stopped with an error,
#	failures its message), the failures of the same checks on the
#	unmutated library (check -> list).  Results: {killed CHECK LINE} for
#	the first check with a new failure line holding every word of the
#	mutant's kill list, else {survived PASSED STOPPED}: the checks that
#	ran without such a line, and those that stopped.

proc ::uscal::mutant::verdict {m results base} {
    set passed {}
    set stopped {}
    dict for {check res} $results {
	lassign $res code failures
	if {$code != 0} {
	    lappend stopped $check
	    continue
	}
	set old [expr {[dict exists $base $check] ? [dict get $base $check] : {}}]
	foreach f $failures {
	    if {$f in $old} {
		continue
	    }
	    set all 1
	    foreach w [dict get $m kill] {
		if {[string first $w $f] < 0} {
		    set all 0
		    break
		}
	    }
	    if {$all} {
		return [list killed $check $f]
	    }
	}
	lappend passed $check
    }
    list survived $passed $stopped
}
