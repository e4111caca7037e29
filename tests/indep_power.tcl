# indep_power.tcl --
#
#	The independent check of the power entries and of max_capacitance in
#	written libraries, the rows of the coverage decks other than their
#	timing rows (tests/cases/indep/cover_*.sp, written by
#	make_cover.tcl; tests/cover.test, cover_corners.test): leakage (a DC
#	operating point per input state), output internal power (the energy
#	a copy's own supply delivers over an edge), input pin internal power
#	and the output's transition at the inputs' max_transition with the
#	load at the ends of a bracket of max_capacitance.
#
#	A deck carries a table of rows in lines starting "*|", the row's
#	kind first; a line whose second word is "id" names the columns:
#	    leakage  id when side variant
#	    input    id pin side variant k slew(ns) load(pF)
#	    internal id related pin sense when side variant k slew(ns) load(pF) last(pF) input
#	    limit    id cell related pin sense side variant slew(ns) low(pF) high(pF)
#	(timing rows are indep_check.tcl's; when "-" for none; side the
#	levels of the other inputs, "A=1,B=0"; variant plain or extracted;
#	k the grid position, k or i,j; input the id of the input row whose
#	energy an internal row subtracts, "lib" to add the library's input
#	energy to the library's side, "-" for none; last the grid's largest
#	load, index_2[end], which the edge's window grows with).  What the
#	deck measures, per kind (supplies of their own; energy E = -vdd *
#	charge, power P = -vdd * current):
#	    leakage   l_<id> (or i(Vdd_<id>)): the supply's current at the
#	              operating point
#	    input     e_<id>_r, e_<id>_f: the supply's charge over the
#	              input's rising and falling edge
#	    internal  e_<id>_r, e_<id>_f the same over the related input's
#	              rising and falling edge; v_<id>_r, v_<id>_f the output
#	              at the window's end; with suffixes 1 and 2 the same at
#	              the ends of longer windows
#	    limit     t_<id>l_r/f, t_<id>h_r/f: the output's transition on
#	              the related input's rising and falling edge, load at
#	              the bracket's low and high end
#
#	The gate: every value within 3 % of the deck's (indep::within), an
#	internal energy also within 0.025 fJ; max_capacitance:
#	cover_check.tcl's limit_check.  Faulty library copies: the procs at
#	the end.  Sourced after indep_check.tcl.

namespace eval ::uscal::indepp {
    variable vdd 1.8
    variable rel_tol 0.03
    # An internal energy's floor (pJ): see within.
    variable energy_floor 2.5e-5
    # An output settled: within this fraction of vdd of its rail.
    variable settle 0.02
    # Columns of each kind's rows, after the kind.
    variable columns {
	leakage  {id when side variant}
	input    {id pin side variant k slew load}
	internal {id related pin sense when side variant k slew load last input}
	limit    {id cell related pin sense side variant slew low high}
    }
}

# ::uscal::indepp::rows --
#
#	The rows of a deck other than its timing rows (or, given, of its text).
#	Results: a list of dictionaries with the keys of the row's kind
#	(columns) and kind, line (its line number), side as a dictionary pin
#	-> 0/1, when "" for "-", input "" for "-", and for rows with a k,
#	k1 and k2 (the positions in index_1 and index_2).  Errors: a
#	malformed row, naming file and line; a deck without rows.

proc ::uscal::indepp::rows {file {text {}}} {
    variable columns
    set out {}
    foreach {n line w} [::uscal::indep::table_lines $file $text] {
	set kind [lindex $w 0]
	# Timing rows are indep_check.tcl's (indep::rows).
	if {$kind eq "timing"} {
	    continue
	}
	if {![dict exists $columns $kind]} {
	    return -code error "$file:$n: unknown row kind \"$kind\""
	}
	if {[lindex $w 1] eq "id"} {
	    continue
	}
	set cols [dict get $columns $kind]
	if {[llength $w] != [llength $cols] + 1} {
	    return -code error "$file:$n: a $kind row has [llength $cols] columns\
		([join $cols]): \"$line\""
	}
	set row [dict create kind $kind line $n]
	foreach c $cols v [lrange $w 1 end] {
	    dict set row $c $v
	}
	dict set row side [::uscal::indep::sides $file $n [dict get $row side]]
	foreach c {when input} {
	    if {[dict exists $row $c] && [dict get $row $c] eq "-"} {
		dict set row $c ""
	    }
	}
	set bad [expr {[dict get $row variant] ni {plain extracted}}]
	if {[dict exists $row sense] && [dict get $row sense] ni {positive_unate negative_unate}} {
	    set bad 1
	}
	foreach c {slew load last low high} {
	    if {[dict exists $row $c] && ![string is double -strict [dict get $row $c]]} {
		set bad 1
	    }
	}
	if {[dict exists $row k]} {
	    set k [dict get $row k]
	    if {[regexp {^(\d+),(\d+)$} $k -> k1 k2]} {
	    } elseif {[string is integer -strict $k] && $k >= 0} {
		lassign [list $k $k] k1 k2
	    } else {
		set bad 1
		lassign {0 0} k1 k2
	    }
	    dict set row k1 $k1
	    dict set row k2 $k2
	}
	if {$bad} {
	    return -code error "$file:$n: bad $kind row \"$line\""
	}
	lappend out $row
    }
    if {![llength $out]} {
	return -code error "$file: no rows (\"*| ...\")"
    }
    return $out
}

# ::uscal::indepp::parse --
#
#	What ngspice printed for a deck: {values {name value ...} currents
#	{source value ...} failures {line ...}}, names in lower case: the
#	measures (indep::parse), the branch currents "i(SOURCE) = value" the
#	deck printed, and the lines that report a measure that failed or a
#	solution that did not converge.

proc ::uscal::indepp::parse {text} {
    set res [::uscal::indep::parse $text]
    set currents {}
    set failures [dict get $res failures]
    foreach line [split $text \n] {
	if {[regexp {^\s*i\((\w+)\)\s+=\s+(\S+)} $line -> name value]
		&& [string is double -strict $value]} {
	    dict set currents [string tolower $name] $value
	} elseif {[regexp -nocase {stepping failed|singular matrix|timestep too small|no convergence|iteration limit} $line]} {
	    lappend failures [string trim $line]
	}
    }
    dict set res currents $currents
    dict set res failures $failures
    return $res
}

# ::uscal::indepp::what --
#
#	The entry a row checks, for messages: "leakage_power (when A&!B)",
#	"pin A internal_power", "pin X internal_power A->X (when !B)", "pin
#	Y max_capacitance (A->Y)".

proc ::uscal::indepp::what {row} {
    set w [expr {[dict exists $row when] ? [dict get $row when] : ""}]
    switch -- [dict get $row kind] {
	leakage {
	    return "leakage_power (when $w)"
	}
	input {
	    return "pin [dict get $row pin] internal_power"
	}
	internal {
	    return "pin [dict get $row pin] internal_power [dict get $row related]->[dict get $row pin]\
		([expr {$w eq "" ? "no when" : "when $w"}])"
	}
	limit {
	    return "pin [dict get $row pin] max_capacitance\
		([dict get $row related]->[dict get $row pin])"
	}
    }
}

# ::uscal::indepp::measured --
#
#	The library quantities a deck measured, from its parsed output
#	(parse).  Arguments: cell name, rows, parsed output.  Results:
#	{values errors}: values maps id -> a dictionary: leakage {leakage}
#	(nW); input {rise_power fall_power} (pJ, the pin's energy over its
#	rising and falling edge); internal {rise_power fall_power} (pJ, the
#	output's rising and falling edge, less C vdd^2 / 2 and the input
#	row's energy for the same input edge); limit {l_r l_f h_r h_f}
#	(ns).  errors lists what failed: a measure without a value or of
#	no finite number (nan, inf), an output not settled at the window's end, a solution that did not
#	converge, naming cell, row and the reason.

proc ::uscal::indepp::measured {cell rows res} {
    variable vdd
    variable settle
    set values {}
    set errors {}
    set why [join [dict get $res failures] "; "]
    foreach f [dict get $res failures] {
	lappend errors "$cell: ngspice: $f"
    }
    if {$why eq ""} {
	set why "no result printed"
    }
    # The internal rows of one point and state, by variant.
    set sib {}
    foreach row $rows {
	if {[dict get $row kind] eq "internal"} {
	    dict lappend sib [SibKey $row] [dict get $row id]
	}
    }
    # The input rows first, whose energies the internal rows subtract.
    foreach row [lsort -command {apply {{a b} {
	expr {([dict get $a kind] ne "input") - ([dict get $b kind] ne "input")}
    }}} $rows] {
	set id [dict get $row id]
	set where "$cell [what $row] row $id ([dict get $row variant])"
	set m {}
	set missing 0
	switch -- [dict get $row kind] {
	    leakage {
		# A flat deck prints i(Vdd_<id>), a coverage deck l_<id>.
		set src vdd_$id
		if {[dict exists $res currents $src]} {
		    set i [dict get $res currents $src]
		    set iname i(Vdd_$id)
		} elseif {[dict exists $res values l_$id]} {
		    set i [dict get $res values l_$id]
		    set iname l_$id
		} else {
		    lappend errors "$where: no current i(Vdd_$id) or l_$id printed ($why)"
		    continue
		}
		if {![::uscal::util::finite $i]} {
		    lappend errors "$where: measure $iname gave \"$i\", not a finite number"
		    continue
		}
		dict set m leakage [expr {-$vdd * $i * 1e9}]
	    }
	    input - internal {
		# The window per edge: the first at which this row's output
		# and its other variant's have settled (the characterisation
		# runs both variants' copies in one window, and again with a
		# longer one when either has not settled); the first where
		# the deck measured one window only.
		set ks {r {} f {}}
		if {[dict get $row kind] eq "internal"} {
		    set neg [expr {[dict get $row sense] eq "negative_unate"}]
		    set ids [dict get $sib [SibKey $row]]
		    foreach s {r f} out [expr {$neg ? {fall rise} : {rise fall}}] {
			dict set ks $s [Settled $res $ids $s [expr {$out eq "rise" ? $vdd : 0.0}]]
		    }
		}
		set e {}
		foreach s {r f} {
		    set name e_${id}_$s[dict get $ks $s]
		    set x [Measure $res $name $where $why errors]
		    if {$x eq ""} {
			set missing 1
			continue
		    }
		    dict set e $s [expr {-$vdd * $x * 1e12}]
		}
		if {$missing} {
		    continue
		}
		if {[dict get $row kind] eq "input"} {
		    dict set m rise_power [dict get $e r]
		    dict set m fall_power [dict get $e f]
		} else {
		    # The output's edges: a negative_unate output falls on
		    # the related input's rising edge.
		    set neg [expr {[dict get $row sense] eq "negative_unate"}]
		    set half [expr {0.5 * [dict get $row load] * $vdd * $vdd}]
		    set in [dict get $row input]
		    # "lib": the library's input energy is added on its side
		    # (compare), nothing is subtracted here.
		    if {$in eq "lib"} {
			set in ""
		    }
		    if {$in ne "" && ![dict exists $values $in]} {
			lappend errors "$where: its input row $in has no values"
			continue
		    }
		    # The input row: the related pin's, same variant and slew.
		    set ir {}
		    foreach r $rows {
			if {[dict get $r id] eq $in} {
			    set ir $r
			}
		    }
		    if {$in ne "" && ($ir eq "" || [dict get $ir kind] ne "input"
			    || [dict get $ir pin] ne [dict get $row related]
			    || [dict get $ir variant] ne [dict get $row variant]
			    || [dict get $ir slew] != [dict get $row slew])} {
			lappend errors "$where: its input row $in is not pin\
			    [dict get $row related]'s at the same variant and slew"
			continue
		    }
		    foreach s {r f} out [expr {$neg ? {fall rise} : {rise fall}}] \
			    ein {rise_power fall_power} {
			set sub [expr {$in eq "" ? 0.0 : [dict get $values $in $ein]}]
			dict set m ${out}_power [expr {[dict get $e $s] - $half - $sub}]
			# Settled: at the window's end the output is at its
			# rail (high after a rise, low after a fall).
			set name v_${id}_$s[dict get $ks $s]
			set level [Measure $res $name $where $why errors]
			if {$level eq ""} {
			    continue
			}
			set rail [expr {$out eq "rise" ? $vdd : 0.0}]
			if {abs($level - $rail) > $settle * $vdd} {
			    lappend errors "$where: output at [format %.4g $level] V\
				at the window's end after its $out, not within\
				[expr {100 * $settle}] % of $rail V"
			}
		    }
		}
	    }
	    limit {
		# The transitions at the bracket's low and high end.
		foreach l {l h} {
		    foreach s {r f} {
			set name t_${id}${l}_$s
			set x [Measure $res $name $where $why errors]
			if {$x eq ""} {
			    continue
			}
			dict set m ${l}_$s [expr {$x * 1e9}]
		    }
		}
	    }
	}
	dict set values $id $m
    }
    list $values $errors
}

# Measure --
#
#	A measure's value from a parsed output (parse), or "" after adding
#	to the list named evar why there is none: "WHERE: measure NAME
#	failed (WHY)" where ngspice printed no value, "WHERE: measure NAME
#	gave "TEXT", not a finite number" where it printed nan or inf.

proc ::uscal::indepp::Measure {res name where why evar} {
    upvar 1 $evar errors
    if {![dict exists $res values $name]} {
	lappend errors "$where: measure $name failed ($why)"
	return ""
    }
    set x [dict get $res values $name]
    if {![::uscal::util::finite $x]} {
	lappend errors "$where: measure $name gave \"$x\", not a finite number"
	return ""
    }
    return $x
}

# SibKey --  an internal row's point and state, without its variant.

proc ::uscal::indepp::SibKey {row} {
    lmap k {related pin sense when side k1 k2 slew load} {dict get $row $k}
}

# Settled --
#
#	The suffix of the first window ("", 1, 2: v_<id>_<edge><suffix>)
#	at which every row of ids has its output within the settle
#	tolerance of rail on an edge (r, f); the last the deck measured
#	where none has, "" where it measured none.  A level of no finite
#	number ends the windows as one not measured: measured's reader
#	(Measure) then names it.

proc ::uscal::indepp::Settled {res ids s rail} {
    variable vdd
    variable settle
    set last {}
    foreach k {{} 1 2} {
	set all 1
	foreach id $ids {
	    set name v_${id}_$s$k
	    if {![dict exists $res values $name]
		    || ![::uscal::util::finite [dict get $res values $name]]} {
		return $last
	    }
	    if {abs([dict get $res values $name] - $rail) > $settle * $vdd} {
		set all 0
	    }
	}
	if {$all} {
	    return $k
	}
	set last $k
    }
    return $last
}

# ::uscal::indepp::within --
#
#	The gate on a value: "" when the library's value lies within 3 % of
#	the deck's, else by how much it misses ("+3.4 %, limit 3 %").  An
#	internal energy (unit pJ) passes also within 0.025 fJ: an energy is
#	the supply's less 1/2 C V^2 (0.81 fJ at the grid's smallest load,
#	0.5 fF, and 1.8 V) and crosses zero; 0.025 fJ is 3 % of that term.
#	Measured (make_cover.tcl's decks against the libraries at
#	tt_025C_1v80): the largest difference where 3 % fails is 0.014 fJ
#	(usc_mux2i_1 A0->Y fall_power at the smallest slew and load, -0.12
#	fJ), every other within 1.7 %.

proc ::uscal::indepp::within {ref value {unit {}}} {
    variable energy_floor
    set bad [::uscal::indep::within cap $ref $value]
    if {$bad ne "" && $unit eq "pJ" && abs($value - $ref) <= $energy_floor} {
	return ""
    }
    return $bad
}

# Check --
#
#	Compares the library's value v of an entry with the deck's ref: the
#	comparison is added to the list named cvar as {entry library deck
#	rel unit}, and a miss to the list named fvar as "<entry>: library <v>
#	<unit>, deck <ref> <unit>: <by how much>".

proc ::uscal::indepp::Check {fvar cvar entry ref v unit} {
    upvar 1 $fvar failures $cvar comps
    set bad [within $ref $v $unit]
    if {$bad ne ""} {
	lappend failures [format "%s: library %.6g %s, deck %.6g %s: %s" \
	    $entry $v $unit $ref $unit $bad]
    }
    lappend comps [list $entry $v $ref [expr {$ref != 0 ? ($v - $ref) / abs($ref) : Inf}] $unit]
}

# ::uscal::indepp::compare --
#
#	Compares one library with one variant's leakage, input and internal
#	rows (limit rows: cover::limit_check).  Arguments: the library tree, cell
#	name, variant, rows, measured values (measured).  For a leakage
#	row, the leakage_power group of its `when'; for all of a variant's
#	states when the rows cover every one, cell_leakage_power against
#	their mean; for an input row, the pin's internal_power group (no
#	related_pin) at index_1[k]; for an internal row, the output pin's
#	internal_power group of its related pin and `when' at the row's
#	grid point, and, where the row subtracts no input energy, no
#	internal_power on the related pin.  Results: {failures comparisons}:
#	failures names cell, entry, state or arc, table and point;
#	comparisons lists {entry library deck rel unit} for every value.

proc ::uscal::indepp::compare {lib cell variant rows values} {
    set failures {}
    set comps {}
    set compared {}
    if {[catch {::uscal::liberty::cell $lib $cell} cg]} {
	return [list [list "$cell: not in the library ($cg)"] {} {}]
    }
    set states {}
    set inputs {}
    foreach row $rows {
	if {[dict get $row variant] ne $variant || [dict get $row kind] eq "limit"} {
	    continue
	}
	set id [dict get $row id]
	set m [expr {[dict exists $values $id] ? [dict get $values $id] : {}}]
	switch -- [dict get $row kind] {
	    leakage {
		set entry "$cell leakage_power (when [dict get $row when]), $variant"
		if {![dict exists $m leakage]} {
		    lappend failures "$entry: the deck gave no value"
		    continue
		}
		dict set states [dict get $row when] [dict get $m leakage]
		set g [LeakageGroup $cg [dict get $row when]]
		set v [expr {$g eq "" ? "" : [::uscal::liberty::attr_value $g value {}]}]
		set g_when [expr {$g eq "" ? "" : [::uscal::liberty::attr_value $g when {}]}]
		if {![string is double -strict $v]} {
		    lappend failures "$entry: no leakage_power group with\
			when [dict get $row when] and a value; the library has\
			[LeakageStates $cg]"
		    continue
		}
		Check failures comps $entry [dict get $m leakage] $v nW
		lappend compared [::uscal::indep::entry_key leakage $g_when]
	    }
	    input {
		# Compared below: the library's value is the mean over the
		# states in which the pin toggles alone.
		dict lappend inputs [list [dict get $row pin] [dict get $row k1]] [list $row $m]
	    }
	    internal {
		set entry "$cell [what $row] at (index_1\[[dict get $row k1]\]\
		    [dict get $row slew] ns, index_2\[[dict get $row k2]\]\
		    [dict get $row load] pF), $variant"
		set pg [lindex [::uscal::liberty::find_groups $cg pin [dict get $row pin]] 0]
		set g [expr {$pg eq "" ? "" : [PowerGroup $pg [dict get $row related] [dict get $row when]]}]
		if {$g eq ""} {
		    lappend failures "$entry: no internal_power group with\
			related_pin [dict get $row related] and\
			[expr {[dict get $row when] eq "" ? "no when" : "when [dict get $row when]"}];\
			the library has [PowerGroups $pg [dict get $row related]]"
		    continue
		}
		# "lib": the library's input energy of the related pin on the
		# edge that made the output's (its value at the row's slew)
		# added to the output's.
		set add {}
		if {[dict get $row input] eq "lib"} {
		    if {[catch {InputEnergy $cg $row} add]} {
			lappend failures "$entry: $add"
			continue
		    }
		}
		CheckPower failures comps $entry $m $g $row 2 $add
		foreach t {rise_power fall_power} {
		    lappend compared [::uscal::indep::entry_key internal [dict get $row pin] \
			[dict get $row related] [dict get $row when] $t \
			[dict get $row k1],[dict get $row k2]]
		}
		# The deck's window grew with the grid's largest load.
		set tab [lindex [::uscal::liberty::find_groups $g rise_power] 0]
		if {$tab ne "" && ![catch {::uscal::liberty::table_index $tab 2} i2]
			&& abs([lindex $i2 end] - [dict get $row last]) > 1e-6 * [dict get $row last]} {
		    lappend failures "$entry: index_2's largest load is [lindex $i2 end] pF,\
			the deck's window took [dict get $row last] pF"
		}
		# No input energy subtracted: the related pin must have none.
		set rp [lindex [::uscal::liberty::find_groups $cg pin [dict get $row related]] 0]
		if {[dict get $row input] eq "" && $rp ne ""
			&& [llength [::uscal::liberty::find_groups $rp internal_power]]} {
		    lappend failures "$entry: pin [dict get $row related] has\
			input internal_power, which this row does not subtract"
		}
	    }
	}
    }
    # Input internal power: the mean over the rows of a pin and slew.
    dict for {key rms} $inputs {
	lassign [lindex $rms 0] row
	set k [dict get $row k1]
	set n [llength $rms]
	set entry "$cell [what $row] at (index_1\[$k\] [dict get $row slew] ns[expr {$n > 1 ? ", mean of $n states" : ""}]), $variant"
	set m {}
	foreach t {rise_power fall_power} {
	    set xs [lmap rm $rms {
		expr {[dict exists [lindex $rm 1] $t] ? [dict get [lindex $rm 1] $t] : [continue]}
	    }]
	    if {[llength $xs] == $n} {
		dict set m $t [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
	    }
	}
	set pg [lindex [::uscal::liberty::find_groups $cg pin [dict get $row pin]] 0]
	set g [expr {$pg eq "" ? "" : [PowerGroup $pg "" ""]}]
	if {$g eq ""} {
	    lappend failures "$entry: no internal_power group without\
		related_pin on pin [dict get $row pin]"
	    continue
	}
	CheckPower failures comps $entry $m $g $row 1
	foreach t {rise_power fall_power} {
	    lappend compared [::uscal::indep::entry_key internal [dict get $row pin] "" "" $t $k]
	}
    }
    # cell_leakage_power: the mean over every input state.
    set pins [lmap p [::uscal::liberty::find_groups $cg pin] {
	expr {[::uscal::liberty::attr_value $p direction {}] eq "input" ? [lindex $p 2 0] : [continue]}
    }]
    if {[dict size $states] && [dict size $states] == (1 << [llength $pins])} {
	set mean [expr {[tcl::mathop::+ {*}[dict values $states]] / [dict size $states]}]
	set entry "$cell cell_leakage_power (mean of [dict size $states] states), $variant"
	set v [::uscal::liberty::attr_value $cg cell_leakage_power {}]
	if {![string is double -strict $v]} {
	    lappend failures "$entry: no cell_leakage_power"
	} else {
	    Check failures comps $entry $mean $v nW
	    lappend compared cell_leakage_power
	}
    }
    list $failures $comps $compared
}

# InputEnergy --
#
#	For an internal row whose input is "lib": {rise_power x fall_power
#	y}, the library's input internal energy of the row's related pin
#	(its internal_power group without related_pin) at the row's slew,
#	each under the output table it adds to: a negative_unate output
#	rises on the input's falling edge.  Errors: no such group or slew.

proc ::uscal::indepp::InputEnergy {cg row} {
    set rel [dict get $row related]
    set rp [lindex [::uscal::liberty::find_groups $cg pin $rel] 0]
    set g [expr {$rp eq "" ? "" : [PowerGroup $rp "" ""]}]
    if {$g eq ""} {
	return -code error "pin $rel has no input internal_power, which the row adds"
    }
    set neg [expr {[dict get $row sense] eq "negative_unate"}]
    set out {}
    foreach ein {rise_power fall_power} t [expr {$neg ? {fall_power rise_power} : {rise_power fall_power}}] {
	set tab [lindex [::uscal::liberty::find_groups $g $ein] 0]
	if {$tab eq ""} {
	    return -code error "pin $rel's input internal_power has no $ein"
	}
	set k [lsearch -exact -real [::uscal::liberty::table_index $tab 1] [dict get $row slew]]
	if {$k < 0} {
	    set k 0
	    foreach x [::uscal::liberty::table_index $tab 1] {
		if {abs($x - [dict get $row slew]) <= 1e-6 * [dict get $row slew]} {
		    break
		}
		incr k
	    }
	}
	set v [lindex [::uscal::liberty::table_values $tab] 0 $k]
	if {![string is double -strict $v]} {
	    return -code error "pin $rel's input $ein has no value at slew [dict get $row slew] ns"
	}
	dict set out $t $v
    }
    return $out
}

# ::uscal::indepp::compare_caps --
#
#	Compares one library's pin capacitances with the capacitance rows
#	(cap yes) of a coverage deck of cover.test (indep::rows, values
#	by indep::measured).  Arguments: the library tree, cell name,
#	variant, rows, values.  For each row of the variant, the related
#	pin's rise_capacitance and fall_capacitance, and its capacitance
#	against their mean.  Results: {failures comparisons}, as compare.

proc ::uscal::indepp::compare_caps {lib cell variant rows values} {
    set failures {}
    set comps {}
    set compared {}
    if {[catch {::uscal::liberty::cell $lib $cell} cg]} {
	return [list [list "$cell: not in the library ($cg)"] {} {}]
    }
    foreach row $rows {
	if {[dict get $row variant] ne $variant || [dict get $row cap] ne "yes"} {
	    continue
	}
	set id [dict get $row id]
	set p [dict get $row related]
	set pg [lindex [::uscal::liberty::find_groups $cg pin $p] 0]
	set m [expr {[dict exists $values $id] ? [dict get $values $id] : {}}]
	if {[dict exists $m rise_capacitance] && [dict exists $m fall_capacitance]} {
	    dict set m capacitance [expr {([dict get $m rise_capacitance]
		+ [dict get $m fall_capacitance]) / 2.0}]
	}
	foreach t {rise_capacitance fall_capacitance capacitance} {
	    set entry "$cell pin $p (at instance $id, $variant): $t"
	    set v [expr {$pg eq "" ? "" : [::uscal::liberty::attr_value $pg $t {}]}]
	    if {![dict exists $m $t]} {
		lappend failures "$entry: the deck gave no value"
	    } elseif {![string is double -strict $v]} {
		lappend failures "$entry: the library has no value"
	    } else {
		Check failures comps $entry [dict get $m $t] $v pF
		lappend compared [::uscal::indep::entry_key capacitance $p $t]
	    }
	}
    }
    list $failures $comps $compared
}

# Terms --  a `when' as a sorted list of its literals ("!A", "B").

proc ::uscal::indepp::Terms {when} {
    lsort [lmap t [split [string map {" " ""} $when] &] {
	expr {$t eq "" ? [continue] : $t}
    }]
}

# LeakageGroup --  a cell's leakage_power group of a `when', or "".

proc ::uscal::indepp::LeakageGroup {cg when} {
    foreach g [::uscal::liberty::find_groups $cg leakage_power] {
	if {[Terms [::uscal::liberty::attr_value $g when {}]] eq [Terms $when]} {
	    return $g
	}
    }
    return ""
}

# LeakageStates --  "when A&!B, when !A&B" of a cell, or "none".

proc ::uscal::indepp::LeakageStates {cg} {
    set out [lmap g [::uscal::liberty::find_groups $cg leakage_power] {
	format "when %s" [::uscal::liberty::attr_value $g when {}]
    }]
    expr {[llength $out] ? [join $out ", "] : "no leakage_power group"}
}

# PowerGroup --
#
#	A pin's internal_power group with a related_pin and a `when' ("" for
#	none of either), or "".

proc ::uscal::indepp::PowerGroup {pg related when} {
    foreach g [::uscal::liberty::find_groups $pg internal_power] {
	if {[::uscal::liberty::attr_value $g related_pin {}] eq $related
		&& [Terms [::uscal::liberty::attr_value $g when {}]] eq [Terms $when]} {
	    return $g
	}
    }
    return ""
}

# PowerGroups --  "A (when B), A (no when)" of a pin's internal_power groups.

proc ::uscal::indepp::PowerGroups {pg related} {
    set out {}
    if {$pg ne ""} {
	foreach g [::uscal::liberty::find_groups $pg internal_power] {
	    set r [::uscal::liberty::attr_value $g related_pin {}]
	    set w [::uscal::liberty::attr_value $g when {}]
	    lappend out "[expr {$r eq "" ? "no related_pin" : $r}]\
		([expr {$w eq "" ? "no when" : "when $w"}])"
	}
    }
    expr {[llength $out] ? [join $out ", "] : "no internal_power group"}
}

# PowerAt --
#
#	The value of table t (rise_power, fall_power) of an internal_power
#	group at a row's point: dims 1, index_1[k1] (a pin's input power);
#	dims 2, (index_1[k1], index_2[k2]).  The indices must be the row's
#	slew and load.  Errors: no table, another index, no value.

# ::uscal::indepp::CheckPower --
#
#	A deck row's rise_power and fall_power (m: its measured values)
#	against an internal_power group g of a library, at the row's point
#	of a table of dims indices (PowerAt), each compared by Check; a
#	value the deck or the library lacks is a failure.  Arguments: the
#	failures' and comparisons' variable names (caller's), the entry's
#	name, m, g, the row, dims.

proc ::uscal::indepp::CheckPower {fvar cvar entry m g row dims {add {}}} {
    upvar 1 $fvar failures
    foreach t {rise_power fall_power} {
	if {![dict exists $m $t]} {
	    lappend failures "$entry: $t: the deck gave no value"
	} elseif {[catch {PowerAt $g $t $row $dims} v]} {
	    lappend failures "$entry: $t: $v"
	} else {
	    if {[dict exists $add $t]} {
		set v [expr {$v + [dict get $add $t]}]
	    }
	    uplevel 1 [list ::uscal::indepp::Check $fvar $cvar "$entry: $t" [dict get $m $t] $v pJ]
	}
    }
}

proc ::uscal::indepp::PowerAt {g t row dims} {
    set tab [lindex [::uscal::liberty::find_groups $g $t] 0]
    if {$tab eq ""} {
	return -code error "no $t table"
    }
    foreach n [lrange {1 2} 0 [expr {$dims - 1}]] {
	set key [expr {$n == 1 ? "slew" : "load"}]
	set k [dict get $row k$n]
	set x [lindex [::uscal::liberty::table_index $tab $n] $k]
	set want [dict get $row $key]
	if {$x eq "" || abs($x - $want) > 1e-6 * $want} {
	    return -code error "index_$n\[$k\] is \"$x\", the deck measured $want"
	}
    }
    set vals [::uscal::liberty::table_values $tab]
    set v [expr {$dims == 1 ? [lindex $vals 0 [dict get $row k1]]
		 : [lindex $vals [dict get $row k1] [dict get $row k2]]}]
    if {$v eq ""} {
	return -code error "no value at that point"
    }
    return $v
}

# --- faulty library copies ------------------------------------------------

# ::uscal::indepp::swap_power --
#
#	In the internal_power groups on pin pin of cell cell whose
#	related_pin is related ("" for none) and whose `when' is when ("*"
#	for any), the rise_power and fall_power tables trade places.

proc ::uscal::indepp::swap_power {lib cell pin related when} {
    ::uscal::indep::edit $lib [dict create cell $cell pin $pin table internal_power] \
	[list ::uscal::indepp::SwapPower $related $when]
}

proc ::uscal::indepp::SwapPower {related when node ctx} {
    if {[::uscal::liberty::attr_value $node related_pin {}] ne $related
	    || ($when ne "*" && [::uscal::liberty::attr_value $node when {}] ne $when)} {
	return $node
    }
    ::uscal::indep::SwapGroup rise_power fall_power $node $ctx
}

# ::uscal::indepp::swap_pin_attrs --
#
#	On pin pin of cell cell, the values of attributes a and b trade
#	places (rise_capacitance <-> fall_capacitance).

proc ::uscal::indepp::swap_pin_attrs {lib cell pin a b} {
    set pg [::uscal::liberty::find_path $lib cell $cell pin $pin]
    set va [::uscal::liberty::attr_value $pg $a]
    set vb [::uscal::liberty::attr_value $pg $b]
    set lib [::uscal::indep::set_pin_attr $lib $cell $pin $a $vb]
    ::uscal::indep::set_pin_attr $lib $cell $pin $b $va
}

# ::uscal::indepp::set_leakage --
#
#	Sets the value of the leakage_power group of a `when' in cell cell.

proc ::uscal::indepp::set_leakage {lib cell when value} {
    ::uscal::indep::edit $lib [dict create cell $cell table leakage_power] \
	[list ::uscal::indepp::SetLeakage $when $value]
}

proc ::uscal::indepp::SetLeakage {when value node ctx} {
    if {[Terms [::uscal::liberty::attr_value $node when {}]] ne [Terms $when]} {
	return $node
    }
    ::uscal::liberty::set_attr $node value $value
}

# ::uscal::indepp::set_power --
#
#	Sets the value at [k1] (k2 "" : a 1-D table) or [k1][k2] of table
#	t (rise_power, fall_power) in the internal_power groups on pin pin
#	of cell cell with related_pin related ("" for none) and `when' when.

proc ::uscal::indepp::set_power {lib cell pin related when t k1 k2 value} {
    ::uscal::indep::edit $lib [dict create cell $cell pin $pin table internal_power] \
	[list ::uscal::indepp::SetPower $related $when $t $k1 $k2 $value]
}

proc ::uscal::indepp::SetPower {related when t k1 k2 value node ctx} {
    if {[::uscal::liberty::attr_value $node related_pin {}] ne $related
	    || [Terms [::uscal::liberty::attr_value $node when {}]] ne [Terms $when]} {
	return $node
    }
    set kids {}
    foreach kid [lindex $node 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq $t} {
	    set kid [::uscal::indep::SetValue [expr {$k2 eq "" ? 0 : $k1}] \
		[expr {$k2 eq "" ? $k1 : $k2}] $value $kid {}]
	}
	lappend kids $kid
    }
    lset node 3 $kids
}
