# gate.test --
#
#	The reference gate that decides which cells a corner's library
#	holds (reference::gate, reference::class_bound), the kit's wider
#	bounds (kit::read_bounds on the kit's bounds.tcl and on copies of it
#	with one thing broken), and FIGURES.md's rows of left-out cells
#	against the "Left out" table of the committed reports/corners.md.
#	No ngspice run: the gate's runs are gate_run.test's.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::gate {
    variable kit [::uscal::kit::load sky130A]
    variable bfile [file join $::uscal::root kits sky130A bounds.tcl]
}

# ::gate::cmp --
#	A comparison as reference::compare gives it, from {cell class
#	errors ...}: one entry per triple (an arc's table).
proc ::gate::cmp {args} {
    lmap {cell class errs} $args {
	::uscal::reference::Entry $cell twin A Y negative_unate $class $class $errs
    }
}

# ::gate::left --  the gate's misses as "cell class" words.
proc ::gate::left {cn variant cmp} {
    lmap m [::uscal::reference::gate $::gate::kit $cn $variant $cmp] {
	list [dict get $m cell] [dict get $m class]
    }
}

# Every class and every cell passes at the statement's bound.
namespace eval ::gate {
    variable pass {}
    foreach cell {usc_inv_1 usc_nand2_2} {
	foreach class {cell_rise cell_fall rise_transition fall_transition} {
	    lappend pass $cell $class {0.01 -0.02 0.03}
	}
    }
}

test gate-1.1 {the statement's bounds: 25 % plain, 10 % extracted, at every shipped corner but the kit's wider classes} -body {
    set out {}
    foreach cn {tt_025C_1v80 ff_n40C_1v56 ss_100C_1v60} {
	foreach v {plain extracted} {
	    foreach class [::uscal::reference::timing_classes] {
		lappend out [::uscal::reference::class_bound $::gate::kit $cn $v $class]
	    }
	}
    }
    set out
} -result {0.25 0.25 0.25 0.25 0.10 0.10 0.10 0.10 0.25 0.25 0.25 0.25 0.10 0.10 0.10 0.10 0.25 0.25 0.25 0.25 0.20 0.10 0.20 0.10}

test gate-1.2 {the gate's classes are the four NLDM tables; power and capacitance classes are not gated} -body {
    set c [::gate::cmp usc_inv_1 capacitance {0.9} usc_inv_1 leakage_power {0.9} \
	usc_inv_1 cell_rise {0.01}]
    list [::uscal::reference::timing_classes] [::gate::left tt_025C_1v80 plain $c]
} -result {{cell_rise cell_fall rise_transition fall_transition} {}}

# The median of the absolute errors over all points of a cell's arcs of
# a class, not the mean, the worst or the least: {0.01 0.02 0.5} passes
# 10 % (mean 17.7 %, worst 50 %), {-0.11 0.12 0} misses it (mean 7.7 %,
# least 0 %); given in both orders, and split over two arcs of the class.
foreach {name errs want} {
    ascending-pass {0.01 0.02 0.5} {}
    descending-pass {0.5 0.02 0.01} {}
    ascending-miss {0 -0.11 0.12} {{usc_inv_1 cell_fall}}
    descending-miss {0.12 -0.11 0} {{usc_inv_1 cell_fall}}
} {
    test gate-2-$name "the gate takes the median of a class's points: $errs" -body {
	::gate::left tt_025C_1v80 extracted [::gate::cmp usc_inv_1 cell_fall $errs]
    } -result $want
}
foreach {name a b want} {
    pass-12 {0.5} {0.01 0.02} {}
    pass-21 {0.01 0.02} {0.5} {}
    miss-12 {0.12 -0.11} {0} {{usc_inv_1 cell_fall}}
    miss-21 {0} {0.12 -0.11} {{usc_inv_1 cell_fall}}
} {
    test gate-2.1-$name "the median over every arc of the class together: $a and $b" -body {
	::gate::left tt_025C_1v80 extracted [::gate::cmp usc_inv_1 cell_fall $a usc_inv_1 cell_fall $b]
    } -result $want
}

# Just past and just inside each bound, on either side of the twin's
# value (ours slower, ours faster), on one class of one cell while
# every other cell and class passes: that cell and class alone miss.
foreach {cn variant class bound} {
    tt_025C_1v80 plain cell_rise 0.25
    tt_025C_1v80 plain fall_transition 0.25
    tt_025C_1v80 extracted rise_transition 0.10
    tt_025C_1v80 extracted cell_fall 0.10
    ss_100C_1v60 extracted cell_rise 0.20
    ss_100C_1v60 extracted fall_transition 0.10
} {
    foreach {side sign} {slow 1 fast -1} {
	foreach {where d want} [list past 1e-4 [list [list usc_nand2_2 $class]] inside -1e-4 {}] {
	    test gate-3-$cn-$variant-$class-$side-$where \
		"$cn $variant $class, ours $side, median just $where [expr {$bound * 100}] %" -body {
		set e [expr {$sign * ($bound + $d)}]
		set c {}
		foreach {cell cl errs} $::gate::pass {
		    if {$cell eq "usc_nand2_2" && $cl eq $class} {
			set errs [list $e $e [expr {$e * 0.5}] $e [expr {$e * 3}]]
		    }
		    lappend c $cell $cl $errs
		}
		::gate::left $cn $variant [::gate::cmp {*}$c]
	    } -result $want
	}
    }
}

test gate-3.0 {a cell the comparison lacks a timing class of cannot be judged: an error naming it, never a pass} -body {
    set c {}
    foreach {cell cl errs} $::gate::pass {
	if {$cell ne "usc_nand2_2" || $cl ne "rise_transition"} {
	    lappend c $cell $cl $errs
	}
    }
    ::uscal::reference::gate $::gate::kit tt_025C_1v80 plain [::gate::cmp {*}$c] {usc_inv_1 usc_nand2_2}
} -returnCodes error -result {cell usc_nand2_2 at tt_025C_1v80 (plain): no rise_transition compared with the twin, the gate cannot judge it}

test gate-3.0.1 {a cell absent from the comparison cannot be judged} -body {
    ::uscal::reference::gate $::gate::kit tt_025C_1v80 plain [::gate::cmp {*}$::gate::pass] \
	{usc_inv_1 usc_nand2_2 usc_xor2_1}
} -returnCodes error -result {cell usc_xor2_1 at tt_025C_1v80 (plain): no cell_rise compared with the twin, the gate cannot judge it}

test gate-3.0.2 {a comparison with an error that is no number fails, never passes} -body {
    ::uscal::reference::gate $::gate::kit tt_025C_1v80 plain [::gate::cmp usc_inv_1 cell_rise {0.01 nan? 0.02}]
} -returnCodes error -result {expected number but got "nan?"}

test gate-3.1 {left_out: one line per cell naming every class it missed, its median and bound} -body {
    set c [::gate::cmp usc_inv_1 cell_rise {0.3} usc_inv_1 rise_transition {0.4} \
	usc_nand2_2 cell_fall {0.11} usc_nand2_2 cell_rise {0.01}]
    ::uscal::reference::left_out [::uscal::reference::gate $::gate::kit ss_100C_1v60 extracted $c]
} -result {usc_inv_1 {cell_rise median 30.0 % > 20 %, rise_transition median 40.0 % > 20 %} usc_nand2_2 {cell_fall median 11.0 % > 10 %}}

# The kit's wider bounds: the committed file, and copies of it with one
# thing changed, each read by kit::read_bounds.
proc ::gate::bounds {name edits} {
    set text [::uscal::util::readfile $::gate::bfile]
    foreach {from to} $edits {
	set n [regsub -- $from $text [string map {\\ \\\\ & \\&} $to] text]
	if {$n != 1} {
	    error "bounds.tcl: \"$from\" found $n times"
	}
    }
    set f [file join [::uscal::test::dir gate-bounds-$name] bounds.tcl]
    ::uscal::util::writefile $f $text
    if {[catch {::uscal::kit::read_bounds $::gate::kit $f} r]} {
	return [list error [string map [list $f FILE] $r]]
    }
    list ok [lmap b $r {list [dict get $b section] [dict get $b variant] [dict get $b bound]}]
}

test gate-4.1 {the kit's wider bound: extracted rising outputs at ss, 20 %, with its reason, report and command} -body {
    set b [lindex [dict get $::gate::kit wide_bounds] 0]
    list [llength [dict get $::gate::kit wide_bounds]] [dict get $b section] \
	[dict get $b variant] [dict get $b classes] [dict get $b bound] \
	[file isfile [file join $::uscal::root [dict get $b report]]] [dict get $b command] \
	[expr {[string length [dict get $b reason]] > 100}]
} -result {1 ss extracted {cell_rise rise_transition} 0.20 1 {make corners} 1}

foreach {name edits want} {
    as-committed {} {ok {{ss extracted 0.20}}}
    twice {{bound   0.20} {bound   0.2}} {ok {{ss extracted 0.2}}}
    past-twice {{bound   0.20} {bound   0.2001}} {error {FILE: wide_bound 1 (ss, extracted): bound "0.2001" is not above the statement's 0.10 and at most twice it (0.2)}}
    just-above {{bound   0.20} {bound   0.1001}} {ok {{ss extracted 0.1001}}}
    not-above {{bound   0.20} {bound   0.10}} {error {FILE: wide_bound 1 (ss, extracted): bound "0.10" is not above the statement's 0.10 and at most twice it (0.2)}}
    plain-past-twice {{variant extracted} {variant plain} {bound   0.20} {bound   0.5001}} {error {FILE: wide_bound 1 (ss, plain): bound "0.5001" is not above the statement's 0.25 and at most twice it (0.5)}}
    plain-twice {{variant extracted} {variant plain} {bound   0.20} {bound   0.5}} {ok {{ss plain 0.5}}}
    no-reason {{\n    reason  \{[^\}]*\}} {}} {error {FILE: wide_bound 1: no reason}}
    empty-reason {{reason  \{[^\}]*\}} {reason  { }}} {error {FILE: wide_bound 1: no reason}}
    no-report {{reports/corners.md} {reports/no_such_report.md}} {error {FILE: wide_bound 1 (ss, extracted): report "reports/no_such_report.md" does not exist}}
    no-command {{\n    command \{make corners\}} {}} {error {FILE: wide_bound 1: no command}}
    no-section {{section ss} {section nosection}} {error {FILE: wide_bound 1 (nosection, extracted): the kit has no model section "nosection"}}
    no-class {{classes \{cell_rise rise_transition\}} {classes {cell_rise rise_power}}} {error {FILE: wide_bound 1 (ss, extracted): "rise_power" is no class of the reference proof (cell_rise, cell_fall, rise_transition, fall_transition)}}
    unknown-key {{command \{make corners\}} {command {make corners} colour red}} {error {FILE: wide_bound 1: unknown key "colour"}}
    garbled {{\}\s*$} {}} {error {FILE: missing close-brace}}
} {
    test gate-4.2-$name "bounds.tcl $name: [lindex $want 0]" -body {
	::gate::bounds $name $edits
    } -result $want
}

# FIGURES.md's rows of left-out cells against reports/corners.md's "Left
# out" table: the same (variant, cell, corner) sets.

# ::gate::reportLeft --
#	reports/corners.md's "Left out" section as a sorted list of
#	{variant cell corner}.  Errors: the section missing, a row it cannot
#	read, naming the file and line.
proc ::gate::reportLeft {text file} {
    set lines [split $text \n]
    set at [lsearch -exact $lines "## Left out"]
    if {$at < 0} {
	error "$file: no \"## Left out\" section"
    }
    set out {}
    set n $at
    set table 0
    foreach line [lrange $lines $at+1 end] {
	incr n
	if {[string match "## *" $line]} {
	    break
	}
	if {$line eq "None."} {
	    set table 1
	    continue
	}
	if {![string match |* $line]} {
	    continue
	}
	if {$line eq "| corner | variant | cell | classes outside |" || $line eq "|---|---|---|---|"} {
	    set table 1
	    continue
	}
	if {![regexp {^\| ([a-z]+_n?[0-9]+C_[0-9]v[0-9]+) \| (plain|extracted) \| (usc_\w+) \| ([a-z_]+ median [0-9.]+ % > [0-9]+ %(, [a-z_]+ median [0-9.]+ % > [0-9]+ %)*) \|$} \
		$line -> cn variant cell]} {
	    error "$file:[expr {$n + 1}]: not a row of the Left out table: $line"
	}
	lappend out [list $variant $cell $cn]
    }
    if {!$table} {
	error "$file: the \"## Left out\" section has no table"
    }
    lsort $out
}

# ::gate::figuresLeft --
#	FIGURES.md's rows "| N | Left out of the VARIANT libraries: CELL |
#	at C1, C2, ...: ..." as a sorted list of {variant cell corner}.
proc ::gate::figuresLeft {text file} {
    set out {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {![string match "| *| Left out*" $line]} {
	    continue
	}
	if {![regexp {^\| [0-9]+ \| Left out of the (plain|extracted) libraries: (usc_\w+) \| at ([a-zA-Z0-9_, ]+): } \
		$line -> variant cell corners]} {
	    error "$file:$n: not a row of a left-out cell: $line"
	}
	foreach cn [split [string map {" " ""} $corners] ,] {
	    lappend out [list $variant $cell $cn]
	}
    }
    lsort $out
}

namespace eval ::gate {
    variable figures [file join $::uscal::root FIGURES.md]
    variable corners [file join $::uscal::root reports corners.md]
}

test gate-5.1 {FIGURES.md names the same left-out cells and corners as reports/corners.md} -body {
    set a [::gate::figuresLeft [::uscal::util::readfile $::gate::figures] FIGURES.md]
    set b [::gate::reportLeft [::uscal::util::readfile $::gate::corners] reports/corners.md]
    list [expr {[llength $a] > 0}] [expr {$a eq $b}] \
	[lmap x $a {if {$x in $b} continue; set x}] [lmap x $b {if {$x in $a} continue; set x}]
} -result {1 1 {} {}}

test gate-5.2 {reports/corners.md without its Left out section fails the comparison} -body {
    set t [::uscal::util::readfile $::gate::corners]
    regsub {\n## Left out\n} $t "\n## Omitted\n" t
    ::gate::reportLeft $t reports/corners.md
} -returnCodes error -result {reports/corners.md: no "## Left out" section}

test gate-5.3 {reports/corners.md with a garbled Left out row fails the comparison, naming the line} -body {
    set t [::uscal::util::readfile $::gate::corners]
    regsub {(\n## Left out\n(?:[^\n]*\n)*?\| [a-z]+_[^|]*\| )(plain|extracted)} $t {\1plane} t
    ::gate::reportLeft $t reports/corners.md
} -returnCodes error -match glob -result {reports/corners.md:*: not a row of the Left out table: | * | plane | usc_*}

test gate-5.4 {reports/corners.md with a Left out row removed no longer matches FIGURES.md} -body {
    set t [::uscal::util::readfile $::gate::corners]
    regsub {(\n\|---\|---\|---\|---\|\n)\|[^\n]*\n} $t {\1} t
    set a [::gate::figuresLeft [::uscal::util::readfile $::gate::figures] FIGURES.md]
    set b [::gate::reportLeft $t reports/corners.md]
    list [expr {[llength $b] == [llength $a] - 1}] [expr {$a eq $b}]
} -result {1 0}

test gate-5.5 {a FIGURES.md row of a left-out cell it cannot read fails, naming the line} -body {
    set t [::uscal::util::readfile $::gate::figures]
    regsub {(\| Left out of the )(plain|extracted)} $t {\1planned} t
    ::gate::figuresLeft $t FIGURES.md
} -returnCodes error -match glob -result {FIGURES.md:*: not a row of a left-out cell: | * | Left out of the planned libraries: *}

test gate-5.6 {a FIGURES.md left-out row missing a corner no longer matches} -body {
    set t [::uscal::util::readfile $::gate::figures]
    regsub {(\| Left out of the [a-z]+ libraries: usc_\w+ \| at )[a-zA-Z0-9_]+, } $t {\1} t
    set a [::gate::figuresLeft $t FIGURES.md]
    set b [::gate::reportLeft [::uscal::util::readfile $::gate::corners] reports/corners.md]
    list [expr {[llength $a] == [llength $b] - 1}] [expr {$a eq $b}]
} -result {1 0}

# make corners' own procs: the greatest median it reports; and the Left
# out section that report.md and make corners' summary write, read back
# by the test's reader.
source [file join $::uscal::root reports corners.tcl]

foreach {name vs} {
    order-12 {{0.251 usc_inv_1 0.25} {0.109 usc_nand2_2 0.10} {0.3 usc_xor2_1 0.25}}
    order-21 {{0.3 usc_xor2_1 0.25} {0.109 usc_nand2_2 0.10} {0.251 usc_inv_1 0.25}}
} {
    test gate-6.1-$name "make corners reports the greatest median, not the least: $name" -body {
	::corners::Worst $vs
    } -result {0.3 usc_xor2_1 0.25}
}

test gate-6.2 {the Left out section reads back as the gate's misses, one row per corner, variant and cell} -body {
    set c [::gate::cmp usc_a22oi_1 cell_rise {0.261} usc_a22oi_1 rise_transition {0.305} \
	usc_inv_1 cell_rise {0.01}]
    set m [::uscal::reference::gate $::gate::kit ff_n40C_1v56 extracted $c]
    set p [::uscal::reference::gate $::gate::kit ss_n40C_1v28 plain \
	[::gate::cmp usc_mux2i_1 rise_transition {0.446}]]
    set md [::uscal::report::left_out [list [list ff_n40C_1v56 extracted $m] \
	[list tt_025C_1v80 plain {}] [list ss_n40C_1v28 plain $p]]]
    list [::gate::reportLeft "$md\n## Next\n" made] \
	[regexp -line {^\| ff_n40C_1v56 \| extracted \| usc_a22oi_1 \| cell_rise median 26.1 % > 10 %, rise_transition median 30.5 % > 10 % \|$} $md]
} -result {{{extracted usc_a22oi_1 ff_n40C_1v56} {plain usc_mux2i_1 ss_n40C_1v28}} 1}

test gate-6.3 {the Left out section with no misses reads back as none} -body {
    ::gate::reportLeft [::uscal::report::left_out {{tt_025C_1v80 plain {}}}] made
} -result {}

test gate-5.7 {FIGURES.md: the statement's reference proof is a gate, no row of its own} -body {
    regexp -line {^\| [0-9]+ \| Reference proof at every shipped corner} \
	[::uscal::util::readfile $::gate::figures]
} -result 0

cleanupTests
