# runner_common.tcl --
#
#	What runner_key.test and runner_jobs.test share: a fresh copy of the
#	runner's test library (tests/cases/runner/), jobs of its tiny deck,
#	and runs against a cache beside that copy (never the test run's own
#	cache).


namespace eval ::runner_test {
    variable cases [file join $::uscal::test::cases runner]
    variable quiet0 $::uscal::runner::quiet
    variable n 0
    ::uscal::runner::configure -quiet 1
}

# ::runner_test::lib --  a fresh copy of the test library; its folder.

proc ::runner_test::lib {name} {
    variable cases
    set d [::uscal::test::dir runner-$name]
    file copy $cases [file join $d lib]
    return [file join $d lib]
}

# ::runner_test::job --  a job of the tiny deck on a library's section.

proc ::runner_test::job {lib id {section typ} {vin 1} {points 1}} {
    dict create id runner.$id points $points deck [::uscal::util::fill \
	[::uscal::util::readfile [file join $lib tiny.sp]] [dict create TAG $id \
	    MODEL_LIB [file join $lib models.lib] SECTION $section VIN $vin] tiny.sp]
}

proc ::runner_test::kit {lib} {
    dict create spiceinit [file join $lib spinit]
}

# ::runner_test::run --
#
#	Runs jobs with the library's spinit against the cache beside the
#	library (never the test run's own cache).  Results: {processes
#	started, the outputs}.

proc ::runner_test::run {lib joblist {jobs 1}} {
    variable n
    set saved [expr {[info exists ::env(USCAL_CACHE)] ? $::env(USCAL_CACHE) : ""}]
    set ::env(USCAL_CACHE) [file join [file dirname $lib] cache]
    set before $::uscal::runner::started
    try {
	set out [nopool {
	    ::uscal::runner::run_all [kit $lib] \
		[file join [file dirname $lib] runs[incr n]] $joblist $jobs
	}]
    } finally {
	set ::env(USCAL_CACHE) $saved
    }
    list [expr {$::uscal::runner::started - $before}] $out
}

# ::runner_test::nopool --
#
#	Runs a script in the caller's frame without the test run's pool of
#	job slots ($USCAL_SLOTS), so that the runner's own job control is
#	what the tests see; its processes started meanwhile inherit none.

proc ::runner_test::nopool {script} {
    set saved [expr {[info exists ::env(USCAL_SLOTS)] ? $::env(USCAL_SLOTS) : ""}]
    unset -nocomplain ::env(USCAL_SLOTS)
    try {
	uplevel 1 $script
    } finally {
	if {$saved ne ""} {
	    set ::env(USCAL_SLOTS) $saved
	}
    }
}

# ::runner_test::vout --  v(out) of each output, in order.

proc ::runner_test::vout {out} {
    lmap {id text} $out {
	if {![regexp {v\(out\) = (\S+)} $text -> v]} {
	    continue
	}
	format %.4f $v
    }
}

# ::runner_test::edit --  replaces text in a file of the library (once).

proc ::runner_test::edit {lib name from to} {
    set f [file join $lib $name]
    set text [::uscal::util::readfile $f]
    if {[string first $from $text] < 0} {
	error "$name has no \"$from\""
    }
    ::uscal::util::writefile $f [string map [list $from $to] $text]
}

