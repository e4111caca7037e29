# indep_power.test --
#
#	The independent check of the written libraries' power entries and
#	max_capacitance.  Hand-written ngspice decks -- made neither by
#	lib/uscal/deck.tcl nor from templates/ -- measure, on the plain and
#	the extracted netlist in one ngspice process per deck:
#	power_usc_nand2_2.sp the leakage of all four input states, pin A's
#	input internal power (B at 0) at index_1[3] and the internal power
#	of A->Y at grid point 3; power_usc_xor2_1.sp the internal power of
#	A->X with `when' !B at grid points 1 and 5; maxcap_usc_nand2_2.sp
#	Y's transition on every arc at the grid's largest slew with the load
#	at each library's max_capacitance and 1.03 times it (the test sets
#	its one .param line).  The pin capacitances come from the coverage
#	decks of cover.test (tests/cases/indep/cover_<cell>.sp, the same
#	runs: cached once either file has made them).  Every written library (plain and
#	extracted) must agree: every value within 3 %; at max_capacitance
#	every transition at most default_max_transition and the largest
#	within 3 % of it, at 1.03 times it the largest above it
#	(indep_power.tcl).
#
#	Also: each deck says what its table says; faulty library copies
#	(every value x 2, rise and fall swapped, leakage under another
#	state's `when', xor2's `when' B and !B swapped, max_capacitance the
#	grid's smallest load) fail on the entry they touch, by value; and
#	the gate's own cases just past and just inside 3 %, on each side.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]

set res [::uscal::test::char]
set ipFile(plain) [dict get $res plain]
set ipFile(extracted) [dict get $res extracted]
set kit [::uscal::kit::load sky130A]
set ipDir [file join $::uscal::test::cases indep]
# deck -> cell
set ipDecks {power_usc_nand2_2 usc_nand2_2 power_usc_xor2_1 usc_xor2_1
    maxcap_usc_nand2_2 usc_nand2_2}
# The cells whose pin capacitances are checked here (the coverage decks
# of cover.test, whose runs the cache serves), and the pin whose rise_
# and fall_capacitance differ by more than 3 % (nand2's B: by 10 %),
# with its deck row.
set ipCapCells {usc_nand2_2 usc_xor2_1}
lassign {usc_nand2_2 B} ipSwapCell ipSwapPin
foreach n [lsort -unique [concat [dict values $ipDecks] $ipCapCells]] {
    set ipCell($n) [::uscal::cells::load [::uscal::cells::path sky130A $n] $n]
}
dict for {d n} $ipDecks {
    set ipDeck($d) [::uscal::util::readfile [file join $ipDir $d.sp]]
    set ipRows($d) [::uscal::indepp::rows [file join $ipDir $d.sp]]
}
foreach n $ipCapCells {
    set ipCapDeck($n) [::uscal::util::readfile [file join $ipDir cover_$n.sp]]
    set ipCapRows($n) [lmap r [::uscal::indep::rows [file join $ipDir cover_$n.sp]] {
	expr {[dict get $r cap] eq "yes" ? $r : [continue]}
    }]
}
foreach {v var} {plain ipSwapRow extracted ipSwapRowX} {
    set $var [lindex [lmap r $ipCapRows($ipSwapCell) {
	expr {[dict get $r related] eq $ipSwapPin && [dict get $r variant] eq $v ? [dict get $r id] : [continue]}
    }] 0]
}

# --- 1. each deck says what its table says ---------------------------

dict for {d n} $ipDecks {
    test ipower-1.$d "deck $d.sp: supplies, sources, instances, loads and measures as its table says" -body {
	::uscal::indepp::lint $ipDeck($d) $d.sp $ipCell($n)
    } -result {}
}

# An edit of a deck (the text from replaced by to): the number of
# problems the check finds.  Errors: from not in the deck.
proc ipLintEdit {deck from to} {
    set text [string map [list $from $to] $::ipDeck($deck)]
    if {$text eq $::ipDeck($deck)} {
	error "edit \"$from\" not found"
    }
    llength [::uscal::indepp::lint $text $deck.sp $::ipCell([dict get $::ipDecks $deck])]
}
test ipower-1.10 {deck check: an input window 0.4 ns after the ramps, or an edge window without the load's share, fails} -body {
    # e3p: 0.1 ns + 2 * 204.1233 ps + 0.5 ns = 1.008246667 ns; a3p's
    # window adds 6 ns * 0.0121599 / 0.295725 = 0.2467137 ns
    list [ipLintEdit power_usc_nand2_2 "e_e3p_r integ i(Vdd_e3p_r) from=1e-10 to=1.008246667e-09" \
	      "e_e3p_r integ i(Vdd_e3p_r) from=1e-10 to=9.082466667e-10"] \
	[ipLintEdit power_usc_nand2_2 "e_a3p_f integ i(Vdd_a3p_f) from=1e-10 to=1.254960336e-09" \
	     "e_a3p_f integ i(Vdd_a3p_f) from=1e-10 to=1.008246667e-09"]
} -result {1 1}
test ipower-1.11 {deck check: leakage at ngspice's default gmin, or the transient run at gmin 1e-18, fails} -body {
    list [ipLintEdit power_usc_nand2_2 "option gmin=1e-18 abstol=1e-18\n" ""] \
	[ipLintEdit power_usc_nand2_2 "option gmin=1e-12 abstol=1e-12\n" ""]
} -result {8 8}
test ipower-1.12 {deck check: a side input on the instance's own supply, or VPB on the shared vdd, fails} -body {
    list [ipLintEdit power_usc_nand2_2 "Xa3p_r in_a3p_r vdd 0 0 vdd_a3p_r" "Xa3p_r in_a3p_r vdd_a3p_r 0 0 vdd_a3p_r"] \
	[ipLintEdit power_usc_xor2_1 "Xa5x_f in_a5x_f 0 0 0 vdd_a5x_f vdd_a5x_f" "Xa5x_f in_a5x_f 0 0 0 vdd vdd_a5x_f"]
} -result {1 1}
test ipower-1.13 {deck check: a load of another grid point, or a rising output measured as falling, fails} -body {
    list [ipLintEdit power_usc_xor2_1 "Cl_a1p_f out_a1p_f 0 1.15738e-15" "Cl_a1p_f out_a1p_f 0 2.67906e-15"] \
	[ipLintEdit maxcap_usc_nand2_2 "t_ybxo_f trig v(out_ybxo_f) val=0.36 rise=1 targ v(out_ybxo_f) val=1.44 rise=1" \
	     "t_ybxo_f trig v(out_ybxo_f) val=1.44 fall=1 targ v(out_ybxo_f) val=0.36 fall=1"]
} -result {1 1}
test ipower-1.14 {deck check: the load past max_capacitance at 1.02 times, or a .param of another name, fails} -body {
    list [ipLintEdit maxcap_usc_nand2_2 "Cl_yapo_r out_yapo_r 0 {1.03*cmax_plain}" "Cl_yapo_r out_yapo_r 0 {1.02*cmax_plain}"] \
	[ipLintEdit maxcap_usc_nand2_2 ".param cmax_plain=" ".param cmax_p="]
} -result {1 1}
test ipower-1.15 {the .param line filled: the values in F; a parameter the deck lacks is an error} -body {
    set t [::uscal::indepp::fill $ipDeck(maxcap_usc_nand2_2) {cmax_plain 0.3 cmax_extracted 0.25}]
    list [regexp -all -line {^\.param cmax_plain=3e-13 cmax_extracted=2.5e-13$} $t] \
	[llength [::uscal::indepp::lint $t maxcap_usc_nand2_2.sp $ipCell(usc_nand2_2)]] \
	[catch {::uscal::indepp::fill $t {cmax_plain 0.3}} msg] $msg
} -result {1 0 1 {maxcap deck: the .param line sets cmax_extracted,cmax_plain, the test gives cmax_plain}}

# --- 2. run the decks and compare with every written library ---------

foreach variant {plain extracted} {
    set ipLib($variant) [::uscal::liberty::parse_file $ipFile($variant)]
}
# max_capacitance on usc_nand2_2's Y (pF; where the library states none,
# the deck's own value for the variant, so that the deck still runs and
# the check names what is missing), and the grid's smallest load.
proc ipStated {lib variant} {
    set pg [lindex [::uscal::liberty::find_groups [::uscal::liberty::cell $lib usc_nand2_2] pin Y] 0]
    set v [::uscal::liberty::attr_value $pg max_capacitance {}]
    if {![string is double -strict $v]} {
	regexp -line "cmax_$variant=(\\S+)" $::ipDeck(maxcap_usc_nand2_2) -> v
	set v [expr {$v * 1e12}]
    }
    return $v
}
# The smallest load of usc_nand2_2's A->Y grid, index_2[0] (pF).
proc ipSmallest {lib} {
    set g [::uscal::liberty::timing_match [::uscal::liberty::cell $lib usc_nand2_2] \
	Y A negative_unate ""]
    lindex [::uscal::liberty::table_index [lindex [::uscal::liberty::find_groups $g cell_rise] 0] 2] 0
}
# The runs of the maxcap deck, each with one value per variant: name ->
# {plain extracted}, each {what value (pF)}.  The written values; the
# faults (doubled, the smallest load); the gate's values just past 3 %
# above and below and just inside below (3 % above is no margin: the
# stated value must not exceed the largest load that meets the limit).
set ipS(plain) [ipStated $ipLib(plain) plain]
set ipS(extracted) [ipStated $ipLib(extracted) extracted]
set ipSets [dict create \
    written [list [list x1 $ipS(plain)] [list x1 $ipS(extracted)]] \
    fault1 [list [list x2 [expr {2 * $ipS(plain)}]] [list min [ipSmallest $ipLib(extracted)]]] \
    fault2 [list [list min [ipSmallest $ipLib(plain)]] [list x2 [expr {2 * $ipS(extracted)}]]] \
    gate1 [list [list x1.031 [expr {1.031 * $ipS(plain)}]] [list x0.969 [expr {0.969 * $ipS(extracted)}]]] \
    gate2 [list [list x0.969 [expr {0.969 * $ipS(plain)}]] [list x0.985 [expr {0.985 * $ipS(extracted)}]]] \
    gate3 [list [list x0.985 [expr {0.985 * $ipS(plain)}]] [list x1.031 [expr {1.031 * $ipS(extracted)}]]]]

set ipX [::uscal::test::cells extracted]
# The files a deck of cell n includes: the kit's models, the plain
# netlist, the extracted netlist of the shared run renamed <n>_x.
proc ipFiles {n} {
    dict create models.sp [::uscal::indep::model_line] \
	cell.sp [dict get $::ipCell($n) netlist] \
	cell_x.sp [::uscal::indep::rename_subckt [dict get $::ipX $n netlist] $n ${n}_x \
	    "extracted $n"]
}
set ipJobs {}
dict for {d n} $ipDecks {
    if {![string match maxcap_* $d]} {
	lappend ipJobs [dict create id $d deck $ipDeck($d) files [ipFiles $n]]
    }
}
dict for {s vals} $ipSets {
    lappend ipJobs [dict create id maxcap_usc_nand2_2.$s files [ipFiles usc_nand2_2] \
	deck [::uscal::indepp::fill $ipDeck(maxcap_usc_nand2_2) [list \
	    cmax_plain [lindex $vals 0 1] cmax_extracted [lindex $vals 1 1]]]]
}
# cover.test's jobs of the two cells, for the pin capacitances (served by the cache).
foreach n $ipCapCells {
    lappend ipJobs [dict create id $n deck $ipCapDeck($n) files [ipFiles $n]]
}
set ipT0 [clock milliseconds]
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir indep_power] $ipJobs \
	$::uscal::test::jobs} ipOut]} {
    set ipRunError $ipOut
    set ipOut {}
} else {
    set ipRunError {}
}
puts [format "independent power decks: %d ngspice jobs in %.1f s (cached runs take no time)" \
    [llength $ipJobs] [expr {([clock milliseconds] - $ipT0) / 1000.0}]]
set ipErrors {}
foreach job $ipJobs {
    set id [dict get $job id]
    set text [expr {[dict exists $ipOut $id] ? [dict get $ipOut $id] : ""}]
    if {[dict exists $ipDecks $id]} {
	lassign [::uscal::indepp::measured [dict get $ipDecks $id] $ipRows($id) \
	    [::uscal::indepp::parse $text]] ipValues($id) errs
    } elseif {[string match maxcap_* $id]} {
	lassign [::uscal::indepp::measured usc_nand2_2 $ipRows(maxcap_usc_nand2_2) \
	    [::uscal::indepp::parse $text]] ipValues($id) errs
    } else {
	lassign [::uscal::indep::measured $id $ipCapRows($id) [::uscal::indep::parse $text]] \
	    ipValues($id) errs
    }
    lappend ipErrors {*}$errs
}

test ipower-2.0 {every deck ran, every measure has a value, every output settled, no solution failed} -body {
    list $ipRunError [lrange $ipErrors 0 9] [llength $ipErrors]
} -result {{} {} 0}

# Every comparison of a library (a variant's, or a faulty copy) with the
# decks: {failures comparisons}.  maxcap: the run of set s, its value
# for the variant as the library states it.
proc ipCompare {lib variant {s written}} {
    set failures {}
    set comps {}
    dict for {d n} $::ipDecks {
	if {[string match maxcap_* $d]} {
	    set k [expr {$variant eq "plain" ? 0 : 1}]
	    lassign [::uscal::indepp::maxcap_check $lib $n $variant $::ipRows($d) \
		$::ipValues($d.$s) [lindex [dict get $::ipSets $s] $k 1]] f c
	} else {
	    lassign [::uscal::indepp::compare $lib $n $variant $::ipRows($d) \
		$::ipValues($d)] f c
	}
	lappend failures {*}$f
	lappend comps {*}$c
    }
    foreach n $::ipCapCells {
	lassign [::uscal::indepp::compare_caps $lib $n $variant $::ipCapRows($n) \
	    $::ipValues($n)] f c
	lappend failures {*}$f
	lappend comps {*}$c
    }
    list $failures $comps
}
# The failures of a faulty copy that the written library does not have.
proc ipNew {bad variant {s written}} {
    set base [lindex [ipCompare $::ipLib($variant) $variant] 0]
    lmap m [lindex [ipCompare $bad $variant $s] 0] {
	expr {$m in $base ? [continue] : $m}
    }
}

foreach variant {plain extracted} {
    test ipower-2.$variant "$variant library agrees with the power decks: leakage, internal power, input power, capacitance, max_capacitance" -body {
	lassign [ipCompare $ipLib($variant) $variant] failures ipComps($variant)
	set failures
    } -result {}
}
puts "independent power decks: every comparison, (library - deck) / deck\
    (max_capacitance: each transition at the stated value, against\
    default_max_transition)"
foreach variant {plain extracted} {
    if {[info exists ipComps($variant)]} {
	puts [join [::uscal::indepp::comparison_lines $ipComps($variant)] \n]
    }
}

# --- 3. faulty libraries fail on the entry they touch ------------------

foreach variant {plain extracted} {
    test ipower-3.1-$variant "$variant library with every power value and capacitance x 2: every value compared fails, by 100 %" -body {
	# (max_capacitance x 2 needs a run at that value: ipower-3.2)
	set bad [::uscal::indepp::scale $ipLib($variant) 2]
	lassign [ipCompare $ipLib($variant) $variant] - comps
	set n [llength [lsearch -all -inline -not -glob $comps "*max_capacitance*"]]
	set f [lsearch -all -inline -not -glob [lindex [ipCompare $bad $variant] 0] \
	    "*max_capacitance*"]
	# by 100 % of the deck's value, give or take the library's own miss
	set by [lmap m $f {
	    expr {[regexp {: ([-+][0-9.]+) %, limit 3 %$} $m -> x] && abs(abs($x) - 100) < 5
		  ? [continue] : $m}
	}]
	list [expr {$n >= 20}] [expr {[llength $f] - $n}] $by
    } -result {1 0 {}}
}
test ipower-3.2 {max_capacitance x 2 (plain and extracted): fails above default_max_transition, on every arc and output edge} -body {
    set out {}
    foreach variant {plain extracted} s {fault1 fault2} {
	set bad [::uscal::indep::set_pin_attr $ipLib($variant) usc_nand2_2 Y max_capacitance \
	    [format %.10g [expr {2 * $ipS($variant)}]]]
	lappend out [lsort -unique [lmap m [ipNew $bad $variant $s] {
	    regexp {max_capacitance, (\w+): (\w->Y \w+_transition) at max_capacitance .* ns, above default_max_transition} \
		$m -> v a
	    list $v $a
	}]]
    }
    set out
} -result [lmap v {plain extracted} {
    lmap a {{A->Y fall_transition} {A->Y rise_transition} {B->Y fall_transition} {B->Y rise_transition}} {
	list $v $a
    }
}]
test ipower-3.3 {max_capacitance the grid's smallest load (min for max): fails more than 3 % below the limit and not above it at 1.03 times} -body {
    set out {}
    foreach variant {plain extracted} s {fault2 fault1} {
	set bad [::uscal::indep::set_pin_attr $ipLib($variant) usc_nand2_2 Y max_capacitance \
	    [ipSmallest $ipLib($variant)]]
	lappend out [lmap m [ipNew $bad $variant $s] {
	    regsub {: largest transition at (1.03 x )?max_capacitance .*? (more than 3 % below|not above) default_max_transition.*} $m {: \1\2}
	}]
    }
    set out
} -result {{{usc_nand2_2 pin Y max_capacitance, plain: more than 3 % below} {usc_nand2_2 pin Y max_capacitance, plain: 1.03 x not above}} {{usc_nand2_2 pin Y max_capacitance, extracted: more than 3 % below} {usc_nand2_2 pin Y max_capacitance, extracted: 1.03 x not above}}}

# The entries (before the first ":") of a fault's new failures, with
# the table where one is named.
proc ipWhere {bad variant} {
    lsort -unique [lmap m [ipNew $bad $variant] {
	set i [string first ": library " $m]
	if {$i > 0 && [string match "*%, limit 3 %" $m]} {
	    string range $m 0 [expr {$i - 1}]
	} else {
	    set m
	}
    }]
}
test ipower-3.4 {rise_power and fall_power swapped on xor2 X A->X when !B: fails at both points, both tables} -body {
    ipWhere [::uscal::indepp::swap_power $ipLib(plain) usc_xor2_1 X A !B] plain
} -result [list \
    "usc_xor2_1 pin X internal_power A->X (when !B) at (index_1\[1\] 0.0230506 ns, index_2\[1\] 0.00115738 pF), plain: fall_power" \
    "usc_xor2_1 pin X internal_power A->X (when !B) at (index_1\[1\] 0.0230506 ns, index_2\[1\] 0.00115738 pF), plain: rise_power" \
    "usc_xor2_1 pin X internal_power A->X (when !B) at (index_1\[5\] 0.650743 ns, index_2\[5\] 0.0332277 pF), plain: fall_power" \
    "usc_xor2_1 pin X internal_power A->X (when !B) at (index_1\[5\] 0.650743 ns, index_2\[5\] 0.0332277 pF), plain: rise_power"]
test ipower-3.5 {rise_power and fall_power swapped on nand2 Y A->Y and on pin A's input power (extracted): fails there} -body {
    list [ipWhere [::uscal::indepp::swap_power $ipLib(extracted) usc_nand2_2 Y A *] extracted] \
	[ipWhere [::uscal::indepp::swap_power $ipLib(extracted) usc_nand2_2 A "" *] extracted]
} -result [list [list \
    "usc_nand2_2 pin Y internal_power A->Y (no when) at (index_1\[3\] 0.122474 ns, index_2\[3\] 0.0121599 pF), extracted: fall_power" \
    "usc_nand2_2 pin Y internal_power A->Y (no when) at (index_1\[3\] 0.122474 ns, index_2\[3\] 0.0121599 pF), extracted: rise_power"] [list \
    "usc_nand2_2 pin A internal_power at (index_1\[3\] 0.122474 ns), extracted: fall_power" \
    "usc_nand2_2 pin A internal_power at (index_1\[3\] 0.122474 ns), extracted: rise_power"]]
test ipower-3.6 {leakage_power values moved to another state (each the next group's): every state fails} -body {
    set out {}
    foreach variant {plain extracted} {
	lappend out [ipWhere [::uscal::indepp::rotate_leakage $ipLib($variant) usc_nand2_2] $variant]
    }
    set out
} -result [lmap v {plain extracted} {
    lmap w {!A&!B !A&B A&!B A&B} {format "usc_nand2_2 leakage_power (when %s), %s" $w $v}
}]
test ipower-3.7 {xor2 internal_power of when B and !B swapped on X A->X: fails on !B at both points, both tables} -body {
    llength [lsearch -all -glob [ipWhere [::uscal::indepp::swap_when $ipLib(plain) usc_xor2_1 X A B !B] plain] \
	"usc_xor2_1 pin X internal_power A->X (when !B) at *, plain: *_power"]
} -result 4
test ipower-3.8 {rise_capacitance and fall_capacitance swapped where they differ by more than 3 %: fails on that pin} -body {
    ipWhere [::uscal::indepp::swap_pin_attrs $ipLib(plain) $ipSwapCell $ipSwapPin \
	rise_capacitance fall_capacitance] plain
} -result [list "$ipSwapCell pin $ipSwapPin (at instance $ipSwapRow, plain): fall_capacitance" \
	       "$ipSwapCell pin $ipSwapPin (at instance $ipSwapRow, plain): rise_capacitance"]

# --- 4. the gate: just past 3 % fails, just inside passes --------------

test ipower-4.1 {gate on values: 3 %, both signs of the deck's value} -body {
    set out {}
    foreach {ref vals} {
	0.02 {0.02062 0.01938 0.02058 0.01942}
	-0.015 {-0.01547 -0.01453 -0.01544 -0.01456}
    } {
	foreach v $vals {
	    lappend out [expr {[::uscal::indepp::within $ref $v] eq "" ? "pass" : "fail"}]
	}
    }
    set out
} -result {fail fail pass pass fail fail pass pass}
test ipower-4.2 {gate on max_capacitance's transitions: above the limit fails, at it passes; more than 3 % below fails, 2.9 % passes; at 1.03 times, at the limit fails, above passes} -body {
    lmap {at over} {
	{a 1.5002 b 1.4}  {a 1.6}
	{a 1.5 b 1.4}     {a 1.6}
	{a 1.4549 b 1.4}  {a 1.6}
	{a 1.4565 b 1.4}  {a 1.6}
	{a 1.49 b 1.4}    {a 1.5 b 1.3}
	{a 1.49 b 1.4}    {a 1.5002 b 1.3}
    } {
	llength [::uscal::indepp::maxcap_verdict 1.5 0.3 $at $over]
    }
} -result {1 0 1 0 1 0}

# One value of a library set relative to the deck's, through the whole
# comparison: the number of failures matching entryPattern, the library
# of a variant edited by the command prefix edit (called with the tree).
proc ipOne {variant entryPattern edit} {
    set bad [{*}$edit $::ipLib($variant)]
    llength [lsearch -all -glob [lindex [ipCompare $bad $variant] 0] $entryPattern]
}
# A value the decks measured: deck, row id, key (measured's).
proc ipDeckValue {deck id key} {
    dict get $::ipValues($deck) $id $key
}
test ipower-4.3 {gate through the comparison: leakage (when A&!B) 3.1 % off fails, 2.9 % passes, both sides} -body {
    lmap f {1.031 0.969 1.029 0.971} {
	ipOne plain "usc_nand2_2 leakage_power (when A&!B), plain: library *" [list apply {{f lib} {
	    ::uscal::indepp::set_leakage $lib usc_nand2_2 A&!B \
		[format %.10g [expr {$f * [ipDeckValue power_usc_nand2_2 l10p leakage]}]]
	}} $f]
    }
} -result {1 1 0 0}
test ipower-4.4 {gate through the comparison: xor2 A->X (when !B) fall_power at point 5 (negative) 3.1 % off fails, 2.9 % passes} -body {
    lmap f {1.031 0.969 1.029 0.971} {
	ipOne extracted "usc_xor2_1 pin X internal_power A->X (when !B) at (index_1\\\[5\\\]*extracted: fall_power: library *" \
	    [list apply {{f lib} {
		::uscal::indepp::set_power $lib usc_xor2_1 X A !B fall_power 5 5 \
		    [format %.10g [expr {$f * [ipDeckValue power_usc_xor2_1 a5x fall_power]}]]
	    }} $f]
    }
} -result {1 1 0 0}
test ipower-4.5 {gate through the comparison: nand2 pin A input rise_power at index_1[3] 3.1 % off fails, 2.9 % passes} -body {
    lmap f {1.031 0.969 1.029 0.971} {
	ipOne plain "usc_nand2_2 pin A internal_power at (index_1\\\[3\\\]*plain: rise_power: library *" \
	    [list apply {{f lib} {
		::uscal::indepp::set_power $lib usc_nand2_2 A "" "" rise_power 3 "" \
		    [format %.10g [expr {$f * [ipDeckValue power_usc_nand2_2 e3p rise_power]}]]
	    }} $f]
    }
} -result {1 1 0 0}
test ipower-4.6 {gate through the comparison: nand2 pin B fall_capacitance 3.1 % off fails, 2.9 % passes} -body {
    lmap f {1.031 0.969 1.029 0.971} {
	ipOne extracted "usc_nand2_2 pin B (at instance *, extracted): fall_capacitance: library *" \
	    [list apply {{f lib} {
		::uscal::indep::set_pin_attr $lib usc_nand2_2 B fall_capacitance \
		    [format %.10g [expr {$f * [ipDeckValue usc_nand2_2 $::ipSwapRowX fall_capacitance]}]]
	    }} $f]
    }
} -result {1 1 0 0}
test ipower-4.7 {gate through the runs: max_capacitance 3.1 % above fails (a transition above the limit), 3.1 % below fails (none above it at 1.03 times), 1.5 % below passes, on each variant} -body {
    set out {}
    foreach variant {plain extracted} k {0 1} {
	foreach s {gate1 gate2 gate3} {
	    lassign [lindex [dict get $ipSets $s] $k] what v
	    set bad [::uscal::indep::set_pin_attr $ipLib($variant) usc_nand2_2 Y \
		max_capacitance [format %.10g $v]]
	    set kinds [lsort -unique [lmap m [ipNew $bad $variant $s] {
		switch -glob -- $m {
		    "*: largest transition at 1.03 x max_capacitance*, not above default_max_transition*" {
			set kind notabove
		    }
		    "*: largest transition at max_capacitance*, more than 3 % below default_max_transition*" {
			set kind below
		    }
		    "*_transition at max_capacitance *, above default_max_transition*" {
			set kind above
		    }
		    default {set m}
		}
	    }]]
	    lappend out $what [expr {[llength $kinds] ? [join $kinds +] : "pass"}]
	}
    }
    set out
} -match glob -result {x1.031 above x0.969 *notabove x0.985 pass x0.969 *notabove x0.985 pass x1.031 above}

cleanupTests
