# cli.test --
#
#	The command bin/uscal: help on every subcommand, merge writing the
#	second file's cells in the first's units, and the errors for bad
#	input -- an unknown kit (nokit), an unknown cell, a broken Liberty
#	(file and line), a unit merge cannot read (file and attribute), a
#	failed simulation (cell, arc and point) -- with nothing already
#	written lost.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set uscal [file join $::uscal::root bin uscal]

# Runs bin/uscal; results {exit-code output}.
proc uscal {args} {
    set rc [catch {exec tclsh $::uscal {*}$args 2>@1} out opts]
    if {$rc} {
	set code [lindex [dict get $opts -errorcode] end]
	regsub {\nchild process exited abnormally$} $out {} out
	return [list $code $out]
    }
    list 0 $out
}

# The commands that run ngspice start together, in the background, and
# each test below waits for its own: ::cliBg::start runs bin/uscal with
# the arguments, ::cliBg::wait gives {exit-code output} as uscal does.
namespace eval ::cliBg {}
proc ::cliBg::start {name env args} {
    ::uscal::test::spawn $name [list env {*}$env tclsh $::uscal {*}$args]
}
proc ::cliBg::wait {name} {
    ::uscal::test::joined $name
}

# A simulation whose output never switches: the pull-down's gate on
# ground, Y never falls.  An earlier library in the output folder.
namespace eval ::cliBg {
    variable nosim [::uscal::test::dir cli-nosim]
    set cells [file join $nosim cells]
    file mkdir $cells
    set text [::uscal::util::readfile [::uscal::cells::path sky130A usc_inv_1]]
    regsub {XMN0 Y A VGND} $text {XMN0 Y VGND VGND} text
    ::uscal::util::writefile [file join $cells usc_inv_1.sp] $text
    ::uscal::util::writefile [file join $nosim out uscal_sky130A_tt_025C_1v80.lib] "earlier\n"
    start nosim {} char --variants plain --cells usc_inv_1 --celldir $cells \
	--out [file join $nosim out]
    unset cells text
}

# Progress and launcher through the command, each run with a cache of
# its own so that ngspice runs: the launcher script of tests/cases/runner
# records its calls and runs them.
proc ::cliBg::launch {name args} {
    set d [::uscal::test::dir cli-$name]
    start $name [list USCAL_CACHE=[file join $d cache] \
	USCAL_RUNNER_RECORD=[file join $d record.txt]] \
	char --cells usc_inv_1 --variants plain {*}$args --out [file join $d out]
}
proc ::cliRun {name} {
    lassign [::cliBg::wait $name] rc out
    set rec [file join $::uscal::test::out cli-$name record.txt]
    set calls [expr {[file exists $rec] ? [split [string trim [::uscal::util::readfile $rec]] \n] : {}}]
    list [expr {$rc != 0}] \
	[regexp -all -line {^uscal: ngspice 1/1 processes, 49/49 points \(usc_inv_1\.tt\.plain\)$} $out] \
	[llength $calls] [regexp {^ngspice -b deck\.sp} [lindex $calls 0]]
}
::cliBg::launch launcher --launcher [file join $::uscal::test::cases runner launcher.sh]
::cliBg::launch quiet --quiet --launcher [file join $::uscal::test::cases runner launcher.sh]


test cli-1.1 {help lists the subcommands} -body {
    lassign [uscal help] rc out
    list $rc [regexp {char} $out] [regexp {lint} $out] [regexp {roundtrip} $out] \
	[regexp {subset} $out] [regexp {merge} $out]
} -result {0 1 1 1 1 1}

foreach sub {char scale lint roundtrip subset merge} {
    test cli-1.2-$sub "$sub --help prints its options and exits 0" -body {
	lassign [uscal $sub --help] rc out
	list $rc [regexp "uscal $sub" $out] [regexp {options:} $out]
    } -result {0 1 1}
}

test cli-1.2.1 {--jobs of char and scale: by default the cores the command may use, so one pinned to a core runs one ngspice at once} -body {
    set out {}
    set re {(?n)^  --jobs N\n      .*\n      default: (\S+)$}
    foreach sub {char scale} {
	regexp $re [lindex [uscal $sub --help] 1] -> all
	regexp $re [exec taskset -c 0 tclsh $::uscal $sub --help] -> one
	lappend out [expr {$all == [exec nproc]}] $one
    }
    set out
} -result {1 1 1 1}

test cli-1.3 {an unknown subcommand is an error} -body {
    lassign [uscal frobnicate] rc out
    list $rc [regexp {unknown subcommand "frobnicate"} $out]
} -result {2 1}

test cli-2.1 {an unknown kit is named, with the kits there are: a usage error} -body {
    lassign [uscal char --kit nokit --out [::uscal::test::dir cli-nokit]] rc out
    list $rc $out
} -result {2 {uscal char: --kit: "nokit" is not a kit under kits/: sky130A}}

test cli-2.2 {an unknown cell is named} -body {
    lassign [uscal char --cells usc_nope_1 --out [::uscal::test::dir cli-nocell]] rc out
    list $rc $out
} -result {1 {uscal char: kit sky130A: no cell "usc_nope_1" (no cells/sky130A/usc_nope_1.sp)}}

test cli-2.3 {a broken Liberty is named with file and line} -body {
    set d [::uscal::test::dir cli-broken]
    set f [file join $d broken.lib]
    ::uscal::util::writefile $f "library (x) \{\n  time_unit : \"1ns\" ;\n  cell (a) \{\n    area : ;\n  \}\n\}\n"
    lassign [uscal roundtrip $f] rc out
    list $rc [string match "*$f:4:*" $out]
} -result {1 1}

test cli-2.4 {lint names the defect and exits 1} -body {
    lassign [uscal lint [file join $::uscal::test::cases lint_no_direction.lib]] rc out
    list $rc [regexp {cell usc_inv_1 pin A: missing direction} $out]
} -result {1 1}

test cli-2.5 {merge writes the second file's cells in the first's units, and names the file of a unit it cannot read} -body {
    set d [::uscal::test::dir cli-merge]
    set sample [::uscal::liberty::parse_file [file join $::uscal::test::cases uscal_sample.lib]]
    set c [::uscal::liberty::cell $sample usc_inv_1]
    lset c 2 0 usc_inv_x
    set b [::uscal::liberty::set_cell [::uscal::liberty::subset $sample {}] $c]
    ::uscal::liberty::write_file [::uscal::liberty::convert_units $b \
	{capacitive_load_unit {1 ff} time_unit 1ps}] [file join $d b.lib]
    ::uscal::util::writefile [file join $d bad.lib] [string map {{"ff"} {"xf"}} \
	[::uscal::util::readfile [file join $d b.lib]]]
    lassign [uscal merge --out [file join $d m.lib] \
	[file join $::uscal::test::cases uscal_sample.lib] [file join $d b.lib]] rc out
    set m [::uscal::liberty::parse_file [file join $d m.lib]]
    lassign [uscal merge --out [file join $d bad_m.lib] \
	[file join $::uscal::test::cases uscal_sample.lib] [file join $d bad.lib]] rc2 out2
    list $rc $out [expr {[::uscal::liberty::normalise [::uscal::liberty::cell $m usc_inv_x]]
	eq [::uscal::liberty::normalise $c]}] \
	[::uscal::liberty::attr_value $m capacitive_load_unit] \
	$rc2 [expr {$out2 eq "uscal merge: cannot merge: [file join $d bad.lib]: cannot read capacitive_load_unit '1 xf'"}] \
	[file exists [file join $d bad_m.lib]]
} -result {0 {} 1 {1.0000000000 pf} 1 1 0}

test cli-3.1 {a simulation whose output never switches fails naming cell, arc and point; earlier output is kept} -body {
    lassign [::cliBg::wait nosim] rc msg
    list $rc [regexp {cell usc_inv_1 arc A->Y \(negative\) point 0 \(input_net_transition [0-9.]+, load [0-9.]+\): measure \w+ failed} $msg] \
	[::uscal::util::readfile [file join $::cliBg::nosim out uscal_sky130A_tt_025C_1v80.lib]]
} -result [list 1 1 "earlier\n"]

test cli-4.1 {--launcher goes before the ngspice command line; one progress line per finished process} -body {
    ::cliRun launcher
} -result {0 1 1 1}

test cli-4.2 {--quiet silences the progress lines (options in another order)} -body {
    ::cliRun quiet
} -result {0 0 1 1}

cleanupTests
