# help.test --
#
#	The command line of bin/uscal against its option tables (cli.tcl):
#	every subcommand's --help states each option of the table the
#	parser reads, as typed (two dashes), with the default the parser
#	gives it and the values it accepts; the parser refuses a value
#	outside them naming the option and the value; options come in any
#	order around the file arguments; an unexpected argument, an unknown
#	option or a missing value is a usage error (exit 2) naming what was
#	typed; --slews and --loads reach the run's options as lists.  No
#	command here runs ngspice: each char or scale command line fails in
#	the parser or asks for --help.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::helpTest {
    variable uscal [file join $::uscal::root bin uscal]
    variable sample [file join $::uscal::test::cases uscal_sample.lib]
    variable kit [::uscal::kit::load sky130A]
    # A valid command line of each subcommand, but for the option tried:
    # its required options and files.
    variable base [dict create char {} scale {--process tt --vdd 1.5 --temp 25} \
	lint [list $sample] roundtrip [list $sample] \
	subset [list --cells usc_inv_1 --out x.lib $sample] \
	merge [list --out x.lib $sample $sample]]
}

# ::helpTest::run --  runs bin/uscal; results {exit-code output}.

proc ::helpTest::run {args} {
    variable uscal
    set rc [catch {exec tclsh $uscal {*}$args 2>@1} out opts]
    if {$rc} {
	set rc [lindex [dict get $opts -errorcode] end]
	regsub {\nchild process exited abnormally$} $out {} out
    }
    list $rc $out
}

# ::helpTest::blocks --
#
#	The option blocks of a help text, in order: one row {name arg about
#	default accepts} per "  --NAME ?ARG?" line and the three lines under
#	it; any other line after "options:" is a row {stray LINE}.

proc ::helpTest::blocks {text} {
    set rows {}
    set in 0
    foreach line [split $text \n] {
	if {[regexp {^options:} $line]} {
	    set in 1
	    continue
	}
	if {!$in} {
	    continue
	}
	if {[regexp {^  (--[a-z-]+)(?: (\S+))?$} $line -> name arg]} {
	    lappend rows [list $name $arg]
	} elseif {[llength $rows] && [llength [lindex $rows end]] < 5
		  && [regexp {^      (?:default: |accepts: )?(.*)$} $line -> v]} {
	    set row [lindex $rows end]
	    set want [lindex {- - {} default: accepts:} [llength $row]]
	    if {$want ne "" && ![string match "      $want *" $line]} {
		lappend rows [list stray $line]
		continue
	    }
	    lset rows end [lappend row $v]
	} else {
	    lappend rows [list stray $line]
	}
    }
    return $rows
}

# ::helpTest::table --  the rows blocks should give, from the parser's table.

proc ::helpTest::table {cmd} {
    lmap row [::uscal::cli::table $cmd] {
	lassign $row name arg - - about
	list $name $arg $about [::uscal::cli::default_text $cmd $name sky130A] \
	    [::uscal::cli::accepts_text $cmd $name sky130A]
    }
}

# ::helpTest::differ --  the rows of two lists that differ, {} for none.

proc ::helpTest::differ {got want} {
    set out {}
    foreach g $got w $want {
	if {$g ne $w} {
	    lappend out [list help $g table $w]
	}
    }
    return $out
}

# ::helpTest::parse --  the parser's result, or {error CODE MESSAGE}.

proc ::helpTest::parse {cmd argv} {
    if {[catch {::uscal::cli::parse $cmd $argv} r opts]} {
	return [list error [dict get $opts -errorcode] $r]
    }
    return $r
}

# ::helpTest::samples --
#
#	Values an option's kind accepts and values it does not, from the
#	kind alone: {good bad}.  A kind the run checks (the kit's names and
#	span) gives none.

proc ::helpTest::samples {spec} {
    set args [lrange $spec 1 end]
    switch -- [lindex $spec 0] {
	kit { list [::uscal::kit::names] {nokit {} sky130} }
	volts - celsius { list {1.5 -40 25} {x 1.5V {}} }
	number { list {0 2.5 7} {-1 x {}} }
	count {
	    set l [lindex $args 0]
	    list [list $l [expr {$l + 7}]] [list [expr {$l - 1}] x 1.5 {}]
	}
	range {
	    lassign $args lo hi
	    list [list $lo $hi] [list [expr {$lo - 1}] [expr {$hi + 1}] x]
	}
	enum { list $args [list x {} [join $args ,]] }
	some {
	    if {![llength $args]} {
		return [list {a a,b} {{} ,}]
	    }
	    list [concat $args [join $args ,]] [list x {} , [lindex $args 0],x]
	}
	command { list {srun {srun -n1 -c1}} [list "\{srun"] }
	default { list {} {} }
    }
}


foreach sub [::uscal::cli::subcommands] {
    test help-1.1-$sub "$sub --help exits 0 and states every option of the parser's table: as typed, default, accepted values" -body {
	lassign [::helpTest::run $sub --help] rc out
	list $rc [lindex [split $out \n] 0] \
	    [::helpTest::differ [::helpTest::blocks $out] [::helpTest::table $sub]] \
	    [llength [::helpTest::blocks $out]] [regexp -line {^\s*-[a-z]} $out]
    } -result [list 0 "usage: [::uscal::cli::synopsis $sub]" {} \
	[llength [::uscal::cli::table $sub]] 0]

    test help-1.2-$sub "uscal help $sub prints the same text as $sub --help" -body {
	lassign [::helpTest::run help $sub] rc out
	list $rc [expr {$out eq [lindex [::helpTest::run $sub --help] 1]}]
    } -result {0 1}

    test help-1.3-$sub "$sub: the default the help states is the value the parser gives an option not typed" -body {
	set given [dict get [::uscal::cli::parse $sub --help] options]
	set out {}
	foreach row [::helpTest::blocks [lindex [::helpTest::run $sub --help] 1]] {
	    lassign $row name arg - default
	    set v [dict get $given [string range $name 2 end]]
	    set tablerow [lsearch -inline -index 0 [::uscal::cli::table $sub] $name]
	    if {[lindex $tablerow 2] eq "@required"} {
		set ok [expr {$default eq "none (required)" && $v eq ""}]
	    } elseif {$arg eq ""} {
		set ok [expr {$default eq "off" && $v eq "0"}]
	    } elseif {$v ne ""} {
		set ok [expr {$default eq $v}]
	    } else {
		set ok [string match none* $default]
	    }
	    if {!$ok} {
		lappend out [list $name help $default parser $v]
	    }
	}
	set out
    } -result {}

    test help-1.4-$sub "$sub: each value the help says an option accepts parses, and one outside is refused naming the option and the value as typed" -body {
	set out {}
	foreach row [::uscal::cli::table $sub] {
	    lassign $row name arg - spec
	    lassign [::helpTest::samples $spec] good bad
	    foreach v $good {
		set r [::helpTest::parse $sub [concat [dict get $::helpTest::base $sub] [list $name $v]]]
		if {[lindex $r 0] eq "error" || [dict get $r options [string range $name 2 end]] ne $v} {
		    lappend out [list $name $v refused: $r]
		}
	    }
	    foreach v $bad {
		set r [::helpTest::parse $sub [concat [dict get $::helpTest::base $sub] [list $name $v]]]
		if {[lrange $r 0 1] ne {error {USCAL CLI USAGE}}
			|| ![string match "$name: \"$v\" is not *" [lindex $r 2]]} {
		    lappend out [list $name $v accepted: $r]
		}
	    }
	}
	set out
    } -result {}
}

test help-2.1 {the defaults the help states are the kit's, the cores' and the scale package's own} -body {
    set char [::helpTest::blocks [lindex [::helpTest::run char --help] 1]]
    set scale [::helpTest::blocks [lindex [::helpTest::run scale --help] 1]]
    set d [::uscal::scale::options {}]
    set scaleOk [lmap {opt key} {--initial initial --box box --edge edge --seed seed
	--tries tries --order order --alpha alpha --transform transform
	--loo-threshold loo_threshold --max-iter max_iter --max-sims max_sims
	--resample-n resample_n --corners-per-process per_process} {
	expr {[lindex [lsearch -inline -index 0 $scale $opt] 3] eq [dict get $d $key]}
    }]
    list [string match "*([dict get $::helpTest::kit name]: [dict get $::helpTest::kit default_corner])" \
	    [lindex [lsearch -inline -index 0 $char --corner] 3]] \
	[string match "*([dict get $::helpTest::kit name]: [join [dict get $::helpTest::kit default_cells] ,])" \
	    [lindex [lsearch -inline -index 0 $char --cells] 3]] \
	[expr {[lindex [lsearch -inline -index 0 $char --jobs] 3] == [::uscal::util::cores]}] \
	[expr {[lindex [lsearch -inline -index 0 $scale --jobs] 3] == [::uscal::util::cores]}] \
	[lindex [lsearch -inline -index 0 $char --variants] 3] \
	[lindex [lsearch -inline -index 0 $scale --variants] 3] \
	[lsort -unique $scaleOk] \
	[string match "*: [join [::uscal::kit::names] {, }]" [lindex [lsearch -inline -index 0 $char --kit] 4]] \
	[lindex [lsearch -inline -index 0 $scale --transform] 4] \
	[lindex [lsearch -inline -index 0 $scale --order] 4]
} -result {1 1 1 1 plain,extracted plain 1 1 {raw or vdd} {a whole number from 0 to 3}}

test help-3.1 {options after the file argument: roundtrip FILE --out X writes the library, the same tree} -body {
    set d [::uscal::test::dir help-roundtrip]
    lassign [::helpTest::run roundtrip $::helpTest::sample --out [file join $d r.lib]] rc out
    list $rc [string match "*: identical after write and re-parse *" $out] \
	[expr {[::uscal::liberty::normalise [::uscal::liberty::parse_file [file join $d r.lib]]]
	    eq [::uscal::liberty::normalise [::uscal::liberty::parse_file $::helpTest::sample]]}]
} -result {0 1 1}

test help-3.2 {options after the file argument: subset F --cells a --out X writes what options before it write} -body {
    set d [::uscal::test::dir help-subset]
    set after [::helpTest::run subset $::helpTest::sample --cells usc_inv_1 --out [file join $d a.lib]]
    set before [::helpTest::run subset --out [file join $d b.lib] --cells usc_inv_1 $::helpTest::sample]
    set lib [::uscal::liberty::parse_file [file join $d a.lib]]
    list $after $before [lmap c [::uscal::liberty::find_groups $lib cell] {::uscal::liberty::node_name $c}] \
	[expr {[::uscal::util::readfile [file join $d a.lib]] eq [::uscal::util::readfile [file join $d b.lib]]}]
} -result {{0 {}} {0 {}} usc_inv_1 1}

test help-3.3 {options after and between the file arguments: merge A B --out X, merge A --out X B} -body {
    set d [::uscal::test::dir help-merge]
    set sample [::uscal::liberty::parse_file $::helpTest::sample]
    set c [::uscal::liberty::cell $sample usc_inv_1]
    lset c 2 0 usc_inv_x
    ::uscal::liberty::write_file [::uscal::liberty::set_cell [::uscal::liberty::subset $sample {}] $c] \
	[file join $d b.lib]
    set after [::helpTest::run merge $::helpTest::sample [file join $d b.lib] --out [file join $d m1.lib]]
    set between [::helpTest::run merge $::helpTest::sample --out [file join $d m2.lib] [file join $d b.lib]]
    set lib [::uscal::liberty::parse_file [file join $d m1.lib]]
    list $after $between [lmap c [::uscal::liberty::find_groups $lib cell] {::uscal::liberty::node_name $c}] \
	[expr {[::uscal::util::readfile [file join $d m1.lib]] eq [::uscal::util::readfile [file join $d m2.lib]]}]
} -result {{0 {}} {0 {}} {usc_inv_1 usc_inv_x} 1}

test help-3.4 {the parser: a value is the word after its option whatever it starts with; -- ends the options} -body {
    set r [::uscal::cli::parse char {--temp -40 --vdd 1.5 --process tt}]
    set l [::uscal::cli::parse lint {--  --odd.lib}]
    list [dict get $r options temp] [dict get $r files] [dict get $l files]
} -result {-40 {} --odd.lib}

test help-4.1 {char usc_inv_1 --out D: a usage error naming usc_inv_1 as typed, no rewritten option, nothing written} -body {
    set d [file join [::uscal::test::dir help-unexpected] out]
    lassign [::helpTest::run char usc_inv_1 --out $d] rc out
    list $rc [string match {*unexpected argument "usc_inv_1"*} $out] \
	[regexp {(^|[^-])-out\M} $out] [file exists $d]
} -result {2 1 0 0}

test help-4.2 {an unknown option, and one typed with a single dash, are usage errors naming them} -body {
    set d [file join [::uscal::test::dir help-unknown] out]
    lassign [::helpTest::run char --out $d --frobnicate 3] rc out
    lassign [::helpTest::run char -jobs 2 --out $d] rc2 out2
    lassign [::helpTest::run merge --out [file join $d m.lib] --cells a $::helpTest::sample $::helpTest::sample] rc3 out3
    list $rc [string match {uscal char: unknown option "--frobnicate"*} $out] \
	$rc2 [string match {uscal char: unknown option "-jobs" (options take two dashes: --jobs)*} $out2] \
	$rc3 [string match {uscal merge: unknown option "--cells"*} $out3] [file exists $d]
} -result {2 1 2 1 2 1 0}

test help-4.3 {an option without its value, and a required option not typed, are usage errors naming the option} -body {
    lassign [::helpTest::run char --out] rc out
    lassign [::helpTest::run subset $::helpTest::sample --out [file join $::uscal::test::out help-x.lib]] rc2 out2
    lassign [::helpTest::run scale --vdd 1.5 --temp 25 --out [file join $::uscal::test::out help-x]] rc3 out3
    list $rc [string match {uscal char: --out needs a value: *} $out] \
	$rc2 [string match {uscal subset: --cells is required: *} $out2] \
	$rc3 [string match {uscal scale: --process is required: *} $out3] \
	[file exists [file join $::uscal::test::out help-x.lib]] [file exists [file join $::uscal::test::out help-x]]
} -result {2 1 2 1 2 1 0 0}

test help-4.4 {bad values through the command: a usage error naming the option and the value, nothing written} -body {
    set d [file join [::uscal::test::dir help-bad] out]
    set out {}
    foreach argv {
	{char --kit nokit}
	{char --jobs 0}
	{char --variants plain,extracted,both}
	{scale --process tt --vdd 1.5 --temp 25 --transform cube}
	{scale --process tt --vdd 1.5 --temp 25 --order 4}
    } {
	lassign [::helpTest::run {*}$argv --out $d] rc msg
	lassign [lrange $argv end-1 end] name v
	lappend out [list $rc [string match "uscal [lindex $argv 0]: $name: \"$v\" is not *" $msg]]
    }
    lappend out [file exists $d]
} -result {{2 1} {2 1} {2 1} {2 1} {2 1} 0}

test help-5.1 {--slews and --loads reach char's options as lists of the values as typed, empty when not given; the other keys as before} -body {
    set o [dict get [::uscal::cli::parse char {--slews 0.01,0.05,0.2 --loads {0.001, 0.004}}] options]
    set r [::uscal::cli::run_options char $o]
    set e [::uscal::cli::run_options char [dict get [::uscal::cli::parse char {}] options]]
    list [dict keys $r] [dict get $r slews] [dict get $r loads] [dict get $e slews] [dict get $e loads] \
	[dict get $e variants] [dict get $e jobs] [dict get $e per_process]
} -result [list {kit corner corners process vdd temp cells out jobs variants celldir per_process slews loads} \
    {0.01 0.05 0.2} {0.001 0.004} {} {} {plain extracted} [::uscal::util::cores] 0]

test help-5.2 {--slews and --loads reach scale's options as lists; the fit and design keys carry the scale package's defaults} -body {
    set o [dict get [::uscal::cli::parse scale {--process tt --vdd 1.5 --temp 25 --loads 0.002,0.02}] options]
    set r [::uscal::cli::run_options scale $o]
    set d [::uscal::scale::options {}]
    list [dict keys $r] [dict get $r slews] [dict get $r loads] \
	[lsort -unique [lmap k [dict keys $d] {
	    expr {$k in {slews loads} ? [continue]
		: [dict exists $r $k] ? [dict get $r $k] eq [dict get $d $k] : "no $k"}
	}]]
} -result {{kit process vdd temp cells out jobs variants celldir initial box edge seed tries order alpha transform loo_threshold max_iter max_sims resample_n per_process slews loads} {} {0.002 0.02} 1}

cleanupTests
