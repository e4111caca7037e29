# lint_table.tcl --
#
#	Name and table checks of the Liberty lint (see lint.tcl): every
#	attribute and group name known for its group (lint_names.tcl plus
#	the library's define statements), every table's template defined,
#	its indices rising and its values shaped as the indices say.

# ::uscal::lint::CheckNames --
#
#	Walk a group and everything below it: report unknown attribute and
#	group names, check every group holding values() as a table.  Groups
#	known in their parent but without a name list here are not entered.
#
# Arguments:
#	g	group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckNames {g ctx} {
    variable groupAttrs
    variable groupKids
    variable defines
    set type [lindex $g 1]
    set known [dict get $groupAttrs $type]
    if {[dict exists $defines $type]} {
	lappend known {*}[dict get $defines $type]
    }
    set kids [dict get $groupKids $type]
    set table 0
    foreach kid [lindex $g 3] {
	set name [lindex $kid 1]
	if {[lindex $kid 0] ne "group"} {
	    if {$name eq "values"} {
		set table 1
	    }
	    if {$name ni $known} {
		Report $ctx "unknown attribute $name[Suggest $name $known]"
	    }
	} elseif {$name ni $kids} {
	    Report $ctx "unknown group $name[Suggest $name $kids]"
	} elseif {[dict exists $groupAttrs $name]} {
	    CheckNames $kid "$ctx [Label $kid]"
	}
    }
    if {$table} {
	CheckTable $g $ctx
    }
    return
}

# ::uscal::lint::Suggest --
#
#	" (did you mean X?)" for the closest known name within two edits,
#	"" when none is that close.
#
# Arguments:
#	name	unknown name.
#	known	known names.
# Results:
#	Suffix for a message.

proc ::uscal::lint::Suggest {name known} {
    set best ""
    set bestd 3
    foreach k $known {
	if {abs([string length $k] - [string length $name]) >= $bestd} {
	    continue
	}
	set d [EditDistance $name $k]
	if {$d < $bestd} {
	    set best $k
	    set bestd $d
	}
    }
    if {$best eq ""} {
	return ""
    }
    return " (did you mean $best?)"
}

# ::uscal::lint::EditDistance --
#
#	Levenshtein distance of two strings.
#
# Arguments:
#	a, b	strings.
# Results:
#	Number of single-character edits.

proc ::uscal::lint::EditDistance {a b} {
    set prev {}
    for {set j 0} {$j <= [string length $b]} {incr j} {
	lappend prev $j
    }
    set i 0
    foreach ca [split $a ""] {
	incr i
	set cur [list $i]
	set j 0
	foreach cb [split $b ""] {
	    set cost [expr {$ca ne $cb}]
	    lappend cur [expr {min([lindex $prev [expr {$j + 1}]] + 1,
				   [lindex $cur $j] + 1,
				   [lindex $prev $j] + $cost)}]
	    incr j
	}
	set prev $cur
    }
    return [lindex $prev end]
}

# ::uscal::lint::CheckIndex --
#
#	index_N of a group: numbers, strictly increasing.
#
# Arguments:
#	g	table or template group.
#	n	index number.
#	ctx	its label.
# Results:
#	The index as a list of numbers ({} when bad or missing).

proc ::uscal::lint::CheckIndex {g n ctx} {
    set raw [Attr $g index_$n]
    if {$raw eq ""} {
	return {}
    }
    if {[llength $raw] != 1} {
	Report $ctx "index_$n has [llength $raw] arguments, expected one\
	    string"
    }
    set idx [regexp -all -inline {[^,\s]+} [join $raw ,]]
    set prev ""
    foreach x $idx {
	if {![string is double -strict $x]} {
	    Report $ctx "index_$n: '$x' is not a number"
	    return {}
	}
	if {$prev ne "" && $x <= $prev} {
	    Report $ctx "index_$n is not increasing: $prev then $x"
	    return {}
	}
	set prev $x
    }
    return $idx
}

# ::uscal::lint::CheckTable --
#
#	A table group: template defined (or "scalar"), indices rising,
#	values numeric and shaped as the indices (one row of n1 for 1-D, n1
#	rows of n2 for 2-D, n1*n2 rows of n3 for 3-D, and so on).
#
# Arguments:
#	g	table group.
#	ctx	its label.
# Results:
#	None.

proc ::uscal::lint::CheckTable {g ctx} {
    variable templates
    set tname [lindex $g 2 0]
    set sizes {}
    if {$tname eq "scalar"} {
	set sizes {}
    } elseif {$tname eq "" || ![dict exists $templates $tname]} {
	Report $ctx "table template '$tname' is not defined by a\
	    lu_table_template or power_lut_template"
	return
    } else {
	set tmpl [dict get $templates $tname]
	foreach n {1 2 3 4} {
	    if {[Attr $tmpl variable_$n] eq ""} break
	    if {[Attr $g index_$n] ne ""} {
		set idx [CheckIndex $g $n $ctx]
		if {![llength $idx]} {
		    return
		}
	    } else {
		set idx [regexp -all -inline {[^,\s]+} \
			     [join [Attr $tmpl index_$n] ,]]
	    }
	    if {![llength $idx]} {
		Report $ctx "no index_$n in table or template"
		return
	    }
	    lappend sizes [llength $idx]
	}
    }
    CheckShape $g $ctx $sizes
    return
}

# ::uscal::lint::CheckShape --
#
#	values() of a table against its index sizes.
#
# Arguments:
#	g	table group.
#	ctx	its label.
#	sizes	lengths of index_1.. ({} for scalar).
# Results:
#	None.

proc ::uscal::lint::CheckShape {g ctx sizes} {
    if {![llength $sizes]} {
	set want {1 1}
    } elseif {[llength $sizes] == 1} {
	set want [list 1 [lindex $sizes 0]]
    } else {
	set nrows 1
	foreach k [lrange $sizes 0 end-1] {
	    set nrows [expr {$nrows * $k}]
	}
	set want [list $nrows [lindex $sizes end]]
    }
    lassign $want nrows ncols
    set rows [Attr $g values]
    set bad ""
    if {[llength $rows] != $nrows} {
	set bad "[llength $rows] rows"
    }
    set r 0
    foreach row $rows {
	incr r
	set vals [regexp -all -inline {[^,\s]+} $row]
	if {[llength $vals] != $ncols && $bad eq ""} {
	    set bad "[llength $vals] values in row $r"
	}
	foreach v $vals {
	    if {![string is double -strict $v]} {
		Report $ctx "values: '$v' is not a number"
		return
	    }
	}
    }
    if {$bad ne ""} {
	Report $ctx "values have $bad, index sizes ([join $sizes x]) need\
	    $nrows rows of $ncols"
    }
    return
}
