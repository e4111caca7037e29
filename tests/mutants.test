# mutants.test --
#
#	A fixed list of mutants (tests/mutants/list.txt), each a small edit
#	of a copy of the plain library the shared run writes at the
#	typical corner, run through the checks of the coverage decks
#	(cover.test: timing, the groups without `when' against their
#	states, power, capacitance, max_capacitance).  A mutant is killed
#	when a check fails on a value with a line naming its cell, arc or
#	pin and table (the list's kill words) that the unmutated library
#	does not give; a check that stops with an error does not kill it.
#	Every verdict is printed; the survivors must be FIGURES.md's rows
#	of surviving mutants, no more and no fewer.  A planted mutant whose
#	only change is a comment survives.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]
source [file join [file dirname [file normalize [info script]]] mutants mutate.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set mutCells {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}
set mutDecks [::uscal::cover::load $mutCells]
set mutText [::uscal::util::readfile [dict get $res plain]]
set mutLib [::uscal::liberty::parse_string $mutText]
set mutList [::uscal::mutant::list_file [file join $::uscal::root tests mutants list.txt]]

# The decks' runs: the same jobs as cover.test's, served by the cache.
set mutJobs [::uscal::cover::jobs $mutDecks [::uscal::test::cells plain] \
    [::uscal::test::cells extracted]]
set mutRunError {}
if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir mutants] $mutJobs \
	$::uscal::test::jobs} mutOut]} {
    set mutRunError $mutOut
    set mutOut {}
}
set mutErrors {}
foreach n $mutCells {
    set text [expr {[dict exists $mutOut cover.$n] ? [dict get $mutOut cover.$n] : ""}]
    lassign [::uscal::cover::measured $n [dict get $mutDecks $n] $text] mutT($n) mutP($n) errs
    lappend mutErrors {*}$errs
}

test mutants-1.0 {the decks ran, every measure has a value} -body {
    list $mutRunError [lrange $mutErrors 0 4] [llength $mutErrors]
} -result {{} {} 0}

# The checks of one cell on a library tree: check -> {code failures}.
proc mutChecks {lib cell} {
    set out {}
    if {[catch {::uscal::cover::check $lib $cell plain [dict get $::mutDecks $cell] \
	    $::mutT($cell) $::mutP($cell)} r]} {
	return [dict create all [list 1 $r]]
    }
    dict for {check lines} [lindex $r 0] {
	if {[llength $lines] == 1 && [string match "stopped: *" [lindex $lines 0]]} {
	    dict set out $check [list 1 $lines]
	} else {
	    dict set out $check [list 0 $lines]
	}
    }
    return $out
}

# The unmutated library's failures, per cell and check.
foreach n $mutCells {
    set mutBase($n) {}
    dict for {c r} [mutChecks $mutLib $n] {
	dict set mutBase($n) $c [lindex $r 1]
    }
}

test mutants-1.1 {the unmutated library passes every check of every cell} -body {
    set out {}
    foreach n $mutCells {
	dict for {c lines} $mutBase($n) {
	    if {[llength $lines]} {
		lappend out "$n $c: [lindex $lines 0]"
	    }
	}
    }
    set out
} -result {}

# One mutant's verdict: {killed CHECK LINE} or {survived PASSED STOPPED},
# or {error MESSAGE} when the mutant cannot be applied.
proc mutVerdict {m {text {}}} {
    if {$text eq ""} {
	set text $::mutText
    }
    if {[catch {::uscal::mutant::apply $text $m} new]} {
	return [list error $new]
    }
    if {[catch {::uscal::liberty::parse_string $new} lib]} {
	return [list survived {} [list "parse: $lib"]]
    }
    set cell [dict get $m cell]
    ::uscal::mutant::verdict $m [mutChecks $lib $cell] $::mutBase($cell)
}

set mutSurvivors {}
set mutLines {}
foreach m $mutList {
    set v [mutVerdict $m]
    set mutV([dict get $m name]) $v
    switch -- [lindex $v 0] {
	killed {
	    lappend mutLines [format "%-34s killed by %s: %s" [dict get $m name] \
		[lindex $v 1] [string range [lindex $v 2] 0 159]]
	}
	survived {
	    lappend mutSurvivors [dict get $m name]
	    lappend mutLines [format "%-34s SURVIVED (passed: %s%s)" [dict get $m name] \
		[join [lindex $v 1] ", "] \
		[expr {[llength [lindex $v 2]] ? "; stopped: [join [lindex $v 2] {, }]" : ""}]]
	}
	error {
	    lappend mutLines [format "%-34s NOT APPLIED: %s" [dict get $m name] [lindex $v 1]]
	}
    }
}
puts "mutants of the plain library at tt_025C_1v80 ([llength $mutList], tests/mutants/list.txt):"
puts [join $mutLines \n]
puts "mutants: [expr {[llength $mutList] - [llength $mutSurvivors]}] killed, [llength $mutSurvivors] survived"

test mutants-2.0 {every mutant of the list applies to the library (changes it)} -body {
    lmap m $mutList {
	expr {[lindex $mutV([dict get $m name]) 0] eq "error" ? "[dict get $m name]: [lindex $mutV([dict get $m name]) 1]" : [continue]}
    }
} -result {}

# FIGURES.md's rows of surviving mutants: "| N | Mutant NAME survives: ...".
# A row whose second cell starts with the word Mutant but is not such a
# row is an error naming the file, the line and its text, never skipped.
proc mutFigures {text {file FIGURES.md}} {
    set out {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {![regexp {^\|[^|]*\|\s*Mutant\M} $line]} {
	    continue
	}
	if {![regexp {^\|\s*\d+\s*\|\s*Mutant (\S+) survives} $line -> name]} {
	    error "$file:$n: not a row of a surviving mutant: $line"
	}
	lappend out $name
    }
    lsort $out
}

# What differs between FIGURES.md's rows and the survivors.
proc mutMismatch {text survivors} {
    set f [mutFigures $text]
    concat [lmap s [lsort $survivors] {expr {$s in $f ? [continue] : "survived, no row: $s"}}] \
	[lmap s $f {expr {$s in $survivors ? [continue] : "row, not a survivor: $s"}}]
}

test mutants-2.1 {FIGURES.md's rows of surviving mutants are this run's survivors} -body {
    mutMismatch [::uscal::util::readfile [file join $::uscal::root FIGURES.md]] $mutSurvivors
} -result {}

test mutants-2.2 {the FIGURES.md check: a survivor's row removed, or a row of a killed mutant added, fails} -body {
    set text [::uscal::util::readfile [file join $::uscal::root FIGURES.md]]
    set first [lindex [lsort $mutSurvivors] 0]
    set cut [join [lsearch -all -inline -not -regexp [split $text \n] "Mutant [string map {. \\.} $first] survives"] \n]
    set killed [lindex [lmap m $mutList {expr {[dict get $m name] in $mutSurvivors ? [continue] : [dict get $m name]}}] 0]
    list [mutMismatch $cut $mutSurvivors] \
	[mutMismatch "$text\n| 99 | Mutant $killed survives: a planted row |" $mutSurvivors]
} -result [list [list "survived, no row: [lindex [lsort $mutSurvivors] 0]"] \
    [list "row, not a survivor: [lindex [lmap m $mutList {expr {[dict get $m name] in $mutSurvivors ? [continue] : [dict get $m name]}}] 0]"]]

test mutants-2.3 {the FIGURES.md check: a Mutant row it cannot read (its number or its survives cut) is an error naming the line, never skipped} -body {
    set row "| 23 | Mutant inv_1.entry_x1.5 survives: a planted row |"
    lmap bad [list "| x3 | Mutant inv_1.entry_x1.5 survives: a planted row |" \
	    "| 23 | Mutant inv_1.entry_x1.5 surv" "| 23 | Mutant |"] {
	list [mutFigures "# Figures\n$row"] [catch {mutFigures "# Figures\n$row\n$bad"} m] $m
    }
} -result [list \
    {inv_1.entry_x1.5 1 {FIGURES.md:3: not a row of a surviving mutant: | x3 | Mutant inv_1.entry_x1.5 survives: a planted row |}} \
    {inv_1.entry_x1.5 1 {FIGURES.md:3: not a row of a surviving mutant: | 23 | Mutant inv_1.entry_x1.5 surv}} \
    {inv_1.entry_x1.5 1 {FIGURES.md:3: not a row of a surviving mutant: | 23 | Mutant |}}]

test mutants-3.1 {a planted mutant whose only change is a comment survives every check} -body {
    set m [dict create name planted.comment cell usc_xor2_1 kind comment place {} \
	kill {usc_xor2_1} line 0]
    set v [mutVerdict $m]
    list [lindex $v 0] [lsort [lindex $v 1]] [lindex $v 2]
} -result {survived {capacitance limit power states timing} {}}

test mutants-3.2 {a mutant that stops a check with an error survives, naming the check} -body {
    set m [dict create name planted.stop cell usc_inv_1 kind table_x2 \
	place {A Y negative_unate - cell_rise} kill {usc_inv_1 A->Y cell_rise} line 0]
    set v [::uscal::mutant::verdict $m [dict create timing {1 {{stopped: boom}}} \
	power {0 {}}] {}]
    lrange $v 0 end
} -result {survived power timing}

test mutants-3.3 {a failure line missing one kill word does not kill: another arc's line} -body {
    set m [dict create name planted.words cell usc_xor2_1 kind table_x2 \
	place {} kill {usc_xor2_1 A->X cell_rise} line 0]
    list [lindex [::uscal::mutant::verdict $m [dict create timing \
	{0 {{usc_xor2_1 B->X positive_unate (no when) at (...): cell_rise library 1, deck 2: +100 %}}}] {}] 0] \
	[lindex [::uscal::mutant::verdict $m [dict create timing \
	{0 {{usc_xor2_1 A->X positive_unate (no when) at (...): cell_rise library 1, deck 2: +100 %}}}] {}] 0]
} -result {survived killed}

test mutants-3.4 {the list: a line of four words, or an unknown kind, is refused naming file and line} -body {
    set f [file join [::uscal::test::dir mutlist] list.txt]
    set out {}
    foreach line {"a usc_inv_1 table_x2 {A Y negative_unate - cell_rise}"
	    "a usc_inv_1 table_x3 {A Y} {usc_inv_1}"} {
	::uscal::util::writefile $f "# c\n$line\n"
	catch {::uscal::mutant::list_file $f} e
	lappend out [regsub {^.*/} $e ""]
    }
    set out
} -result {{list.txt:2: a mutant is name, cell, kind, place, kill: "a usc_inv_1 table_x2 {A Y negative_unate - cell_rise}"} {list.txt:2: unknown kind "table_x3"}}

cleanupTests
