# runner_key.test --
#
#	The ngspice runner's cache key (runner_key.tcl) on a tiny deck and a
#	small test library of its own (tests/cases/runner/, copied afresh
#	for each case, each case with a cache of its own):
#	  - the key covers every file the deck loads (.lib sections
#	    followed, .include/.inc, quoted or not, relative paths), the
#	    .spiceinit and the osdi files it names, and the ngspice build: a
#	    changed byte is a miss, an unchanged or unused file a hit;
#	  - a missing model file or section is an error naming the job and
#	    the file, before any run.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] runner_common.tcl]

# --- 1. what the key covers ------------------------------------------

test runner-1.1 {a first run is a miss, a second a hit (no process started)} -body {
    set lib [::runner_test::lib hit]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1 out1
    lassign [::runner_test::run $lib $jl] n2 out2
    list $n1 [::runner_test::vout $out1] $n2 [expr {$out1 eq $out2}]
} -result {1 0.5000 0 1}

test runner-1.2 {a changed byte of a file the used section loads is a miss, and the new value is used} -body {
    set lib [::runner_test::lib byte]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1
    ::runner_test::edit $lib params.lib rload=1k rload=2k
    lassign [::runner_test::run $lib $jl] n2 out
    list $n1 $n2 [::runner_test::vout $out]
} -result {1 1 0.6667}

test runner-1.3 {a changed byte of a file loaded through a relative .inc two levels down is a miss} -body {
    set lib [::runner_test::lib nested]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1
    ::runner_test::edit $lib shared.sp rtop=1k rtop=3k
    lassign [::runner_test::run $lib $jl] n2 out
    list $n1 $n2 [::runner_test::vout $out]
} -result {1 1 0.2500}

test runner-1.4 {a .lib file is hashed whole: a changed byte outside the used section is a miss} -body {
    set lib [::runner_test::lib whole]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1
    ::runner_test::edit $lib models.lib ".endl slow" ".endl SLOW"
    lassign [::runner_test::run $lib $jl] n2
    list $n1 $n2
} -result {1 1}

test runner-1.5 {a changed file only an unused section loads is a hit} -body {
    set lib [::runner_test::lib unused]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1
    ::runner_test::edit $lib slow/load.sp rextra rExtra
    lassign [::runner_test::run $lib $jl] n2
    list $n1 $n2
} -result {1 0}

test runner-1.6 {a changed spinit is a miss; the same spinit a hit} -body {
    set lib [::runner_test::lib spinit]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1
    lassign [::runner_test::run $lib $jl] n2
    ::runner_test::edit $lib spinit ng_nomodcheck "ng_nomodcheck\n* changed"
    lassign [::runner_test::run $lib $jl] n3
    list $n1 $n2 $n3
} -result {1 0 1}

test runner-1.7 {another ngspice build is another key; the same build the same key} -body {
    set lib [::runner_test::lib version]
    set jl [list [::runner_test::job $lib a]]
    set k1 [::uscal::runner::keys [::runner_test::kit $lib] $jl]
    set saved $::uscal::runner::version
    try {
	set ::uscal::runner::version "$saved (rebuilt)"
	set k2 [::uscal::runner::keys [::runner_test::kit $lib] $jl]
    } finally {
	unset ::uscal::runner::version
    }
    set k3 [::uscal::runner::keys [::runner_test::kit $lib] $jl]
    list [expr {$k1 eq $k2}] [expr {$k1 eq $k3}] [regexp {ngspice-\d+} $::uscal::runner::version]
} -result {0 1 1}

test runner-1.8 {the files each section loads, quoted, unquoted and relative; not the other section's} -body {
    set lib [::runner_test::lib inputs]
    lassign [::uscal::runner::inputs [::runner_test::kit $lib] \
	[list [::runner_test::job $lib a typ] [::runner_test::job $lib b slow]]] typ slow
    set n [string length $lib/]
    list [lmap f [dict keys $typ] {string range $f $n end}] \
	[lmap f [dict keys $slow] {string range $f $n end}] \
	[expr {[dict get $typ $lib/shared.sp] eq [lindex [exec sha256sum $lib/shared.sp] 0]}]
} -result {{models.lib params.lib shared.sp spinit typ/load.sp} {models.lib params.lib shared.sp slow/load.sp spinit} 1}

test runner-1.9 {a job's files are followed: a file beside the deck that loads a library section} -body {
    set lib [::runner_test::lib files]
    set deck [string map [list ".lib \"$lib/models.lib\" typ" {.include "models.sp"}] \
	[dict get [::runner_test::job $lib a] deck]]
    set jl [list [dict create id runner.f deck $deck files \
	[dict create models.sp ".lib '$lib/models.lib' typ\n"]]]
    set ins [lindex [::uscal::runner::inputs [::runner_test::kit $lib] $jl] 0]
    lassign [::runner_test::run $lib $jl] n1 out
    ::runner_test::edit $lib params.lib rload=1k rload=2k
    lassign [::runner_test::run $lib $jl] n2 out2
    list [dict exists $ins $lib/typ/load.sp] $n1 [::runner_test::vout $out] \
	$n2 [::runner_test::vout $out2]
} -result {1 1 0.5000 1 0.6667}

test runner-1.10 {a cache entry that did not reach @@done is run again and rewritten; a whole one is a hit} -body {
    set lib [::runner_test::lib torn]
    set jl [list [::runner_test::job $lib a]]
    lassign [::runner_test::run $lib $jl] n1 out
    set entry [glob [file join [file dirname $lib] cache * *.out]]
    set text [::uscal::util::readfile $entry]
    ::uscal::util::writefile $entry [string range $text 0 [string first @@done $text]-1]
    lassign [::runner_test::run $lib $jl] n2
    lassign [::runner_test::run $lib $jl] n3
    list $n1 $n2 $n3 [expr {[::uscal::util::readfile $entry] eq $text}]
} -result {1 1 0 1}

# --- 2. missing files ---------------------------------------------

test runner-2.1 {a deck naming a missing model file: an error naming the job and the file, before any run} -body {
    set lib [::runner_test::lib missing]
    set jl [list [::runner_test::job $lib a] [::runner_test::job $lib b]]
    lset jl 1 [dict replace [lindex $jl 1] deck [string map [list models.lib nomodels.lib] \
	[dict get [lindex $jl 1] deck]]]
    set before $::uscal::runner::started
    set rc [catch {::runner_test::run $lib $jl} msg]
    list $rc [string match "job runner.b: model file \"$lib/nomodels.lib\" (named in the deck) not found" $msg] \
	[expr {$::uscal::runner::started - $before}] \
	[llength [glob -nocomplain [file join [file dirname $lib] runs* *]]]
} -result {1 1 0 0}

test runner-2.2 {a missing file the used section loads: an error naming it and the file naming it} -body {
    set lib [::runner_test::lib missing-used]
    file delete [file join $lib typ load.sp]
    set rc [catch {::runner_test::run $lib [list [::runner_test::job $lib a]]} msg]
    list $rc [string match "job runner.a: model file \"typ/load.sp\" (named in $lib/models.lib) not found in $lib" $msg]
} -result {1 1}

test runner-2.3 {a missing file only an unused section loads (ngspice reads it too): an error, before any run} -body {
    set lib [::runner_test::lib missing-unused]
    ::runner_test::edit $lib slow/load.sp {.include "../shared.sp"} {.include "../gone.sp"}
    set before $::uscal::runner::started
    set rc1 [catch {::runner_test::run $lib [list [::runner_test::job $lib a]]} msg1]
    file delete [file join $lib slow load.sp]
    set rc2 [catch {::runner_test::run $lib [list [::runner_test::job $lib a]]} msg2]
    list $rc1 [string match "job runner.a: model file \"../gone.sp\" (named in $lib/slow/load.sp) not found in $lib/slow" $msg1] \
	$rc2 [string match "job runner.a: model file \"slow/load.sp\" (named in $lib/models.lib) not found in $lib" $msg2] \
	[expr {$::uscal::runner::started - $before}]
} -result {1 1 1 1 0}

test runner-2.4 {a missing .lib section is an error naming it; an existing one runs} -body {
    set lib [::runner_test::lib nosection]
    set rc [catch {::runner_test::run $lib [list [::runner_test::job $lib a fast]]} msg]
    lassign [::runner_test::run $lib [list [::runner_test::job $lib b slow]]] n out
    list $rc [string match "job runner.a: no .lib section \"fast\" in $lib/models.lib (named in the deck)" $msg] \
	$n [::runner_test::vout $out]
} -result {1 1 1 0.7500}

test runner-2.5 {osdi files the spinit loads (relative, or through an environment variable) are in the key; a missing one is an error} -setup {
    set ::env(USCAL_RUNNER_OSDI) [::uscal::test::dir runner-osdi-env]
} -body {
    set lib [::runner_test::lib osdi]
    ::uscal::util::writefile $lib/plug.osdi "one\n"
    ::uscal::util::writefile $::env(USCAL_RUNNER_OSDI)/abs.osdi "two\n"
    ::runner_test::edit $lib spinit ng_nomodcheck \
	"ng_nomodcheck\nosdi 'plug.osdi'\npre_osdi \"\$USCAL_RUNNER_OSDI/abs.osdi\""
    set jl [list [::runner_test::job $lib a]]
    set ins [lindex [::uscal::runner::inputs [::runner_test::kit $lib] $jl] 0]
    set k1 [::uscal::runner::keys [::runner_test::kit $lib] $jl]
    ::uscal::util::writefile $::env(USCAL_RUNNER_OSDI)/abs.osdi "twO\n"
    set k2 [::uscal::runner::keys [::runner_test::kit $lib] $jl]
    file delete $lib/plug.osdi
    set rc [catch {::uscal::runner::keys [::runner_test::kit $lib] $jl} msg]
    list [dict exists $ins $lib/plug.osdi] \
	[dict exists $ins [file normalize $::env(USCAL_RUNNER_OSDI)/abs.osdi]] \
	[expr {$k1 eq $k2}] $rc [string match "kit .spiceinit $lib/spinit: osdi file \"plug.osdi\" not found" $msg]
} -cleanup {
    unset ::env(USCAL_RUNNER_OSDI)
} -result {1 1 0 1 1}

test runner-2.6 {a relative file is found through the spinit's sourcepath; without it, an error} -body {
    set lib [::runner_test::lib sourcepath]
    set other [::uscal::test::dir runner-sourcepath-dir]
    ::uscal::util::writefile $other/onpath.sp "* on the sourcepath\n.param vscale=1\n"
    set jl [list [dict create id runner.s deck ".include \"onpath.sp\"\n.end\n"]]
    set rc [catch {::uscal::runner::inputs [::runner_test::kit $lib] $jl} msg]
    ::runner_test::edit $lib spinit ng_nomodcheck \
	"ng_nomodcheck\nsetcs sourcepath = ( \$sourcepath $other )"
    set ins [lindex [::uscal::runner::inputs [::runner_test::kit $lib] $jl] 0]
    list $rc $msg [dict exists $ins [file normalize $other/onpath.sp]]
} -result {1 {job runner.s: model file "onpath.sp" (named in the deck) not found} 1}

test runner-2.7 {the sky130A library: the tt section's files, not the ss section's} -body {
    set kit [::uscal::kit::load sky130A]
    set deck ".lib \"[dict get $kit models]\" tt\n.end\n"
    set t0 [clock milliseconds]
    set ins [lindex [::uscal::runner::inputs $kit [list [dict create id runner.k deck $deck]]] 0]
    puts [format "sky130A tt: %d files hashed in %d ms" [dict size $ins] \
	[expr {[clock milliseconds] - $t0}]]
    set dir [file dirname [file normalize [dict get $kit models]]]
    list [dict exists $ins $dir/corners/tt.spice] [dict exists $ins $dir/corners/ss.spice] \
	[llength [lsearch -all -glob [dict keys $ins] *nfet_01v8__tt.pm3.spice]] \
	[dict exists $ins [file normalize [dict get $kit spiceinit]]]
} -result {1 0 1 1}

namespace eval ::runner_test {
    ::uscal::runner::configure -quiet $quiet0
}

cleanupTests
