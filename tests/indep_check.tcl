# indep_check.tcl --
#
#	The independent check of written libraries' timing tables and pin
#	capacitances (tests/cover.test, cover_corners.test, scale.test): the
#	hand-written decks tests/cases/indep/cover_<cell>.sp and
#	cover_<corner>.sp measure arcs of each cell at grid points, and
#	their results are compared with the library's tables.
#
#	Each deck carries a table of its instances in lines starting "*|"
#	(a coverage deck's timing rows start "*| timing"; its other rows
#	are indep_power.tcl's):
#	    id related pin sense when side variant k slew(ns) load(pF) cap
#	(when "-" for none; side the levels the other inputs are tied to,
#	"A2=1,B1=0" or "-"; variant plain or extracted; k the grid position,
#	k for the point (index_1[k], index_2[k]) or i,j for (index_1[i],
#	index_2[j]); cap yes where the instance also measures the related
#	pin's capacitance).  The deck's measures are d_<id>_r/f (delay), t_<id>_r/f
#	(transition) for the related input's rising (r) and falling (f)
#	edge, and q_<id>_r/f where cap is yes: the charge the input's source
#	delivers while its ramp is between 20 % and 80 % of vdd, so that
#	the capacitance is |q| / (0.6 * vdd).
#
#	The gate: every table value within 3 % or 1 ps of the deck's,
#	whichever is larger; every capacitance within 3 %.  Other files:
#	indep_run.tcl (running the decks), indep_deck.tcl (the decks agree
#	with their own tables), indep_mutate.tcl (faulty library copies).

namespace eval ::uscal::indep {
    variable vdd 1.8
    variable rel_tol 0.03
    # library time unit ns
    variable abs_tol 0.001
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}
foreach ::uscal::indep::f {indep_run.tcl indep_mutate.tcl} {
    source [file join [file dirname [file normalize [info script]]] $::uscal::indep::f]
}
unset ::uscal::indep::f

# ::uscal::indep::table_lines --
#
#	The lines of a deck's table ("*|" lines) of a deck file (or, given,
#	of its text): a flat list {n line words ...}, n the line number,
#	words the line's words after the "*|".

proc ::uscal::indep::table_lines {file {text {}}} {
    if {$text eq {}} {
	set text [::uscal::util::readfile $file]
    }
    set out {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {[string match {\*|*} $line]} {
	    lappend out $n $line [regexp -all -inline {\S+} [string range $line 2 end]]
	}
    }
    return $out
}

# ::uscal::indep::sides --
#
#	A row's side levels, "A=1,B=0" or "-", as a dictionary pin -> 0/1.
#	Errors: a bad term, naming file and line.

proc ::uscal::indep::sides {file n sides} {
    set side {}
    foreach term [expr {$sides eq "-" ? {} : [split $sides ,]}] {
	if {![regexp {^(\w+)=([01])$} $term -> p v]} {
	    return -code error "$file:$n: bad side level \"$term\""
	}
	dict set side $p $v
    }
    return $side
}

# ::uscal::indep::deck_lines --
#
#	A deck's lines that are not comments, by their first word: a
#	dictionary word -> list of {n line}, each line in lower case with
#	single spaces, n its number.

proc ::uscal::indep::deck_lines {text} {
    set lines {}
    set n 0
    foreach line [split $text \n] {
	incr n
	set l [string tolower [join [regexp -all -inline {\S+} $line] " "]]
	if {$l eq "" || [string index $l 0] eq "*"} {
	    continue
	}
	dict lappend lines [lindex $l 0] [list $n $l]
    }
    return $lines
}

# ::uscal::indep::rows --
#
#	The instance table of a deck file (or, given, of its text).  Results: a list of dictionaries
#	{id related pin sense when side variant k k1 k2 slew load cap line},
#	side a dictionary pin -> 0/1, k1 and k2 the positions in index_1 and
#	index_2 (both k for a single k), line the row's line number.
#	Errors: a malformed row, naming file and line; a deck without rows.

proc ::uscal::indep::rows {file {text {}}} {
    set out {}
    foreach {n line w} [table_lines $file $text] {
	# A deck of several kinds of rows (indep_power.tcl): its timing
	# rows, the kind word dropped.
	if {[lindex $w 0] eq "timing"} {
	    set w [lrange $w 1 end]
	} elseif {[lindex $w 0] in {leakage input internal limit}} {
	    continue
	}
	if {[lindex $w 0] eq "id"} {
	    continue
	}
	lassign $w id rel pin sense when sides variant k slew load cap
	set side [sides $file $n $sides]
	if {[regexp {^(\d+),(\d+)$} $k -> k1 k2]} {
	} elseif {[string is integer -strict $k]} {
	    lassign [list $k $k] k1 k2
	} else {
	    set k1 {}
	}
	if {[llength $w] != 11 || $sense ni {positive_unate negative_unate}
		|| $variant ni {plain extracted} || $k1 eq {}
		|| ![string is double -strict $slew] || ![string is double -strict $load]
		|| $cap ni {yes no}} {
	    return -code error "$file:$n: bad instance row \"$line\""
	}
	lappend out [dict create id $id related $rel pin $pin sense $sense \
	    when [expr {$when eq "-" ? "" : $when}] side $side variant $variant \
	    k $k k1 $k1 k2 $k2 slew $slew load $load cap $cap line $n]
    }
    if {![llength $out]} {
	return -code error "$file: no instance rows (\"*| ...\")"
    }
    return $out
}

# ::uscal::indep::arc_name --
#
#	"A1->Y negative_unate (when A2&!B1&!B2)" of a row.

proc ::uscal::indep::arc_name {row} {
    set w [dict get $row when]
    format "%s->%s %s (%s)" [dict get $row related] [dict get $row pin] \
	[dict get $row sense] [expr {$w eq "" ? "no when" : "when $w"}]
}

# ::uscal::indep::measured --
#
#	The library quantities a deck measured, from its parsed output
#	(parse).  Arguments: cell name, rows, parsed output.  Results:
#	{values errors}: values maps id -> {cell_rise cell_fall
#	rise_transition fall_transition ?rise_capacitance fall_capacitance?}
#	in ns and pF; errors lists the measures that failed or gave no
#	finite number (nan, inf), naming cell, arc, instance and ngspice's
#	reason.

proc ::uscal::indep::measured {cell rows res} {
    variable vdd
    set values {}
    set errors {}
    set why [join [dict get $res failures] "; "]
    if {$why eq ""} {
	set why "no result printed"
    }
    foreach row $rows {
	set id [dict get $row id]
	set neg [expr {[dict get $row sense] eq "negative_unate"}]
	set m {}
	set names {}
	foreach e {r f} out [expr {$neg ? {fall rise} : {rise fall}}] {
	    lappend names d_${id}_$e cell_$out 1e9 t_${id}_$e ${out}_transition 1e9
	}
	if {[dict get $row cap] eq "yes"} {
	    # The charge between the ramp's 20 % and 80 % crossings: 0.6 vdd.
	    lappend names q_${id}_r rise_capacitance [expr {1e12 / (0.6 * $vdd)}] \
		q_${id}_f fall_capacitance [expr {1e12 / (0.6 * $vdd)}]
	}
	foreach {name what scale} $names {
	    if {![dict exists $res values $name]} {
		lappend errors "$cell [arc_name $row] instance $id: measure $name\
		    failed ($why)"
		continue
	    }
	    if {![::uscal::util::finite [dict get $res values $name]]} {
		lappend errors "$cell [arc_name $row] instance $id: measure $name\
		    gave \"[dict get $res values $name]\", not a finite number"
		continue
	    }
	    dict set m $what [expr {abs([dict get $res values $name]) * $scale}]
	}
	dict set values $id $m
    }
    list $values $errors
}

# ::uscal::indep::within --
#
#	The gate.  Arguments: kind (time, in ns, or cap), the deck's value
#	and the library's.  Results: "" when the library's value lies within
#	3 % of the deck's, or 1 ps for a time if that is larger; else why
#	not ("+3.4 % (+1.2 ps), limit 3 % or 1 ps").

proc ::uscal::indep::within {kind ref value} {
    variable rel_tol
    variable abs_tol
    set err [expr {$value - $ref}]
    set rel [expr {$ref != 0 ? $err / abs($ref) : Inf}]
    if {$kind eq "time"} {
	set lim [expr {max($rel_tol * abs($ref), $abs_tol)}]
	set text [format "%+.2f %% (%+.2f ps), limit 3 %% or 1 ps" \
	    [expr {100 * $rel}] [expr {1000 * $err}]]
    } else {
	set lim [expr {$rel_tol * abs($ref)}]
	set text [format "%+.2f %%, limit 3 %%" [expr {100 * $rel}]]
    }
    expr {abs($err) <= $lim ? "" : $text}
}

# ::uscal::indep::compare --
#
#	Compares one library with one variant's measures.  Arguments: the
#	library tree, cell name, variant, rows, measured values (measured).
#	For each row of the variant: the library group with the row's
#	related pin, timing_sense and when (liberty::timing_match), its four
#	tables at the row's grid point, and the related pin's rise_ and
#	fall_capacitance where the row measured them.  Results: {failures
#	worst compared}: failures lists messages naming cell, arc, point and
#	what is wrong; worst maps each table (and capacitance) to {rel abs
#	where} of its largest relative error; compared lists the library
#	entries read and compared (entry_key).

proc ::uscal::indep::compare {lib cell variant rows values} {
    variable tables
    set failures {}
    set worst {}
    set compared {}
    if {[catch {::uscal::liberty::cell $lib $cell} cg]} {
	return [list [list "$cell: not in the library ($cg)"] {} {}]
    }
    foreach row $rows {
	if {[dict get $row variant] ne $variant} {
	    continue
	}
	set id [dict get $row id]
	set arc "$cell [arc_name $row]"
	set where "$arc at (index_1\[[dict get $row k1]\] [dict get $row slew] ns,\
	    index_2\[[dict get $row k2]\] [dict get $row load] pF), $variant"
	set m [expr {[dict exists $values $id] ? [dict get $values $id] : {}}]
	set g [::uscal::liberty::timing_match $cg [dict get $row pin] \
	    [dict get $row related] [dict get $row sense] [dict get $row when]]
	if {$g eq ""} {
	    lappend failures "$where: no timing group with related_pin\
		[dict get $row related], timing_sense [dict get $row sense] and\
		[expr {[dict get $row when] eq "" ? "no when" : "when [dict get $row when]"}];\
		the library has [Groups $cg [dict get $row pin] [dict get $row related]]"
	    set todo {}
	} else {
	    set todo $tables
	}
	foreach t $todo {
	    if {![dict exists $m $t]} {
		lappend failures "$where: $t: the deck gave no value"
		continue
	    }
	    if {[catch {TableAt $g $t $row} v]} {
		lappend failures "$where: $t: $v"
		continue
	    }
	    Check failures worst time $t [dict get $m $t] $v $where $where
	    lappend compared [entry_key timing [dict get $row related] [dict get $row pin] \
		[dict get $row sense] [dict get $row when] $t [dict get $row k1],[dict get $row k2]]
	}
	foreach t {rise_capacitance fall_capacitance} {
	    if {[dict get $row cap] ne "yes"} {
		continue
	    }
	    if {![dict exists $m $t]} {
		lappend failures "$where: $t: the deck gave no value"
		continue
	    }
	    set pin "$cell pin [dict get $row related]"
	    set pins [::uscal::liberty::find_groups $cg pin [dict get $row related]]
	    set v [::uscal::liberty::attr_value [lindex $pins 0] $t {}]
	    if {![llength $pins] || ![string is double -strict $v]} {
		lappend failures "$pin: no $t"
		continue
	    }
	    Check failures worst cap $t [dict get $m $t] $v \
		"$pin (at instance $id, $variant)" "$pin, $variant"
	    lappend compared [entry_key capacitance [dict get $row related] $t]
	}
    }
    list $failures $worst $compared
}

# ::uscal::indep::entry_key --
#
#	The name of a library entry, as the coverage lists it: the entry's
#	kind and its words joined by spaces ("-" for an empty word), e.g.
#	"timing A->X positive_unate !B cell_rise 4,2" (kind timing: related
#	pin, pin, sense, when, table, point); "capacitance A
#	rise_capacitance".

proc ::uscal::indep::entry_key {kind args} {
    if {$kind eq "timing"} {
	lassign $args rel pin sense when t pt
	set args [list $rel->$pin $sense $when $t $pt]
    }
    join [concat $kind [lmap a $args {expr {$a eq "" ? "-" : $a}}]] " "
}

# TableAt --
#
#	The value of table t of a timing group at a row's grid point: the
#	table's index_1[k1] and index_2[k2] must be the row's slew and load.

proc ::uscal::indep::TableAt {g t row} {
    set tab [lindex [::uscal::liberty::find_groups $g $t] 0]
    if {$tab eq ""} {
	return -code error "no $t table"
    }
    foreach n {1 2} key {slew load} {
	set k [dict get $row k$n]
	set x [lindex [::uscal::liberty::table_index $tab $n] $k]
	set want [dict get $row $key]
	if {$x eq "" || abs($x - $want) > 1e-6 * $want} {
	    return -code error "index_$n\[$k\] is \"$x\", the deck measured $want"
	}
    }
    set v [lindex [::uscal::liberty::table_values $tab] [dict get $row k1] [dict get $row k2]]
    if {$v eq ""} {
	return -code error "no value at \[[dict get $row k1]\]\[[dict get $row k2]\]"
    }
    return $v
}

# Groups --
#
#	"A->Y positive_unate (no when), ..." for the timing groups of a pin
#	and related pin, or "no group A->Y".

proc ::uscal::indep::Groups {cg pin related} {
    set out {}
    foreach {p r t} [::uscal::liberty::timing_groups $cg] {
	if {$p eq $pin && $r eq $related} {
	    set w [::uscal::liberty::attr_value $t when {}]
	    lappend out "[::uscal::liberty::attr_value $t timing_sense {}]\
		([expr {$w eq "" ? "no when" : "when $w"}])"
	}
    }
    if {![llength $out]} {
	return "no group $related->$pin"
    }
    return "$related->$pin: [join $out {, }]"
}

# Check --
#
#	Compares the library's value v of table (or capacitance) t with the
#	deck's ref (within, kind time or cap): a miss is added to the list
#	named fvar as "<where>: <t> library <v> <unit>, deck <ref> <unit>:
#	<by how much>"; the dictionary named wvar keeps t's largest relative
#	error, {rel abs wwhere} (abs in the value's unit).

proc ::uscal::indep::Check {fvar wvar kind t ref v where wwhere} {
    upvar 1 $fvar failures $wvar worst
    set bad [within $kind $ref $v]
    if {$bad ne ""} {
	set unit [dict get {time ns cap pF} $kind]
	lappend failures [format "%s: %s library %.6g %s, deck %.6g %s: %s" \
	    $where $t $v $unit $ref $unit $bad]
    }
    set rel [expr {($v - $ref) / abs($ref)}]
    if {![dict exists $worst $t] || abs($rel) > abs([lindex [dict get $worst $t] 0])} {
	dict set worst $t [list $rel [expr {$v - $ref}] $wwhere]
    }
}

# ::uscal::indep::worst_lines --
#
#	Printable lines of a worst dictionary (compare): per table its
#	largest relative error, in % and in ps (or fF), and where.

proc ::uscal::indep::worst_lines {worst} {
    set out {}
    foreach t {cell_rise cell_fall rise_transition fall_transition
	    rise_capacitance fall_capacitance} {
	if {![dict exists $worst $t]} {
	    continue
	}
	lassign [dict get $worst $t] rel abs where
	set unit [expr {[string match *capacitance $t] ? "fF" : "ps"}]
	lappend out [format "  %-16s worst %+7.2f %% (%+.3f %s) at %s" \
	    $t [expr {100 * $rel}] [expr {1000 * $abs}] $unit $where]
    }
    return $out
}
