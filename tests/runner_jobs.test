# runner_jobs.test --
#
#	The ngspice runner's job control (runner.tcl) on the tiny and slow
#	decks of tests/cases/runner/:
#	  - progress lines on stderr, silenced by -quiet; a process that
#	    ends is collected at once, while a longer one still runs;
#	  - a launcher before every ngspice command line;
#	  - two processes sharing one cache at once lose and corrupt nothing;
#	  - a pool of job slots that processes share: taken, given back,
#	    taken over from a process that has ended, waited for.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] runner_common.tcl]

# --- 3. progress and settings ------------------------------------------

test runner-3.1 {one progress line per finished process, with points; a first line with the cached count} -setup {
    ::uscal::runner::configure -quiet 0
} -body {
    set lib [::runner_test::lib progress]
    ::runner_test::run $lib [list [::runner_test::job $lib c typ 1 5]]
    lassign [::runner_test::run $lib [list [::runner_test::job $lib a typ 1 3] \
	[::runner_test::job $lib b typ 2 4] [::runner_test::job $lib c typ 1 5]]] n
    return $n
} -cleanup {
    ::uscal::runner::configure -quiet 1
} -errorOutput "uscal: ngspice 1 processes, 5 points to run (0 of 1 jobs cached)
uscal: ngspice 1/1 processes, 5/5 points (runner.c)
uscal: ngspice 2 processes, 7 points to run (1 of 3 jobs cached)
uscal: ngspice 1/2 processes, 3/7 points (runner.a)
uscal: ngspice 2/2 processes, 7/7 points (runner.b)
" -result 2

# ::runner_test::slowjob --  a job of the slow deck (about 3 s).

proc ::runner_test::slowjob {lib id} {
    dict create id runner.$id points 1 deck [::uscal::util::fill \
	[::uscal::util::readfile [file join $lib slow.sp]] [dict create TAG $id \
	    MODEL_LIB [file join $lib models.lib] SECTION typ] slow.sp]
}

test runner-3.4 {a process that ends is collected at once, while a longer one still runs: its slot takes the next job} -setup {
    ::uscal::runner::configure -quiet 0
} -body {
    set lib [::runner_test::lib order]
    lassign [::runner_test::run $lib [list [::runner_test::slowjob $lib long] \
	[::runner_test::job $lib short typ 1 1] [::runner_test::job $lib next typ 2 1]] 2] n
    return $n
} -cleanup {
    ::uscal::runner::configure -quiet 1
} -errorOutput "uscal: ngspice 3 processes, 3 points to run (0 of 3 jobs cached)
uscal: ngspice 1/3 processes, 1/3 points (runner.short)
uscal: ngspice 2/3 processes, 2/3 points (runner.next)
uscal: ngspice 3/3 processes, 3/3 points (runner.long)
" -result 3

test runner-3.5 {jobs that count no points: progress lines of processes only} -setup {
    ::uscal::runner::configure -quiet 0
} -body {
    set lib [::runner_test::lib nopoints]
    set jobs [lmap j [list [::runner_test::job $lib a typ 1 0] [::runner_test::job $lib b typ 2 0]] {
	dict unset j points
    }]
    lassign [::runner_test::run $lib $jobs 1] n
    return $n
} -cleanup {
    ::uscal::runner::configure -quiet 1
} -errorOutput "uscal: ngspice 2 processes to run (0 of 2 jobs cached)
uscal: ngspice 1/2 processes (runner.a)
uscal: ngspice 2/2 processes (runner.b)
" -result 2

test runner-3.6 {jobs of the same deck in one run: one process, and every job gets its output} -body {
    set lib [::runner_test::lib same]
    set j [::runner_test::job $lib same typ 2 1]
    lassign [::runner_test::run $lib [list $j [dict replace $j id runner.same2] \
	[::runner_test::job $lib other typ 1 1]] 2] n out
    list $n [dict keys $out] [::runner_test::vout $out]
} -result {2 {runner.same runner.same2 runner.other} {1.0000 1.0000 0.5000}}

test runner-3.2 {quiet: no progress lines} -body {
    set lib [::runner_test::lib quiet]
    lassign [::runner_test::run $lib [list [::runner_test::job $lib a typ 1 3]]] n
    return $n
} -errorOutput "" -result 1

test runner-3.3 {configure: options set and returned; an unknown option or a bad value is an error} -body {
    set a [::uscal::runner::configure -quiet yes -launcher {srun -n1}]
    set b [list $::uscal::runner::quiet $::uscal::runner::launcher]
    set c [catch {::uscal::runner::configure -loud 1} m1]
    set d [catch {::uscal::runner::configure -quiet maybe} m2]
    set e [catch {::uscal::runner::configure -quiet} m3]
    ::uscal::runner::configure -quiet 1 -launcher {}
    list $a $b $c $m1 $d $m2 $e $m3 [::uscal::runner::configure]
} -result [list {-quiet 1 -launcher {srun -n1}} {1 {srun -n1}} \
    1 {runner::configure: unknown option "-loud" (options: -quiet, -launcher)} \
    1 {runner::configure -quiet: not a boolean: "maybe"} \
    1 {runner::configure: option without value in "-quiet"} {-quiet 1 -launcher {}}]

# --- 4. launcher ---------------------------------------------------------

test runner-4.1 {the launcher comes before every ngspice command line; a cached job starts none} -setup {
    set lib [::runner_test::lib launcher]
    set ::env(USCAL_RUNNER_RECORD) [file join [file dirname $lib] record]
    ::uscal::runner::configure -launcher [list [file join $lib launcher.sh]]
} -body {
    set jl [list [::runner_test::job $lib a] [::runner_test::job $lib b typ 2]]
    lassign [::runner_test::run $lib $jl 2] n1 out
    lassign [::runner_test::run $lib $jl 2] n2
    list $n1 [::runner_test::vout $out] $n2 [::uscal::util::readfile $::env(USCAL_RUNNER_RECORD)] \
	[llength [glob [file join [file dirname $lib] runs* runner.* ngspice.out]]]
} -cleanup {
    ::uscal::runner::configure -launcher {}
    unset ::env(USCAL_RUNNER_RECORD)
} -result {2 {0.5000 1.0000} 0 {ngspice -b deck.sp
ngspice -b deck.sp
} 2}

test runner-4.2 {a launcher that cannot run: the job fails, named with its run folder} -setup {
    set lib [::runner_test::lib nolauncher]
    ::uscal::runner::configure -launcher [list [file join $lib nolauncher.sh]]
} -body {
    set rc [catch {::runner_test::run $lib [list [::runner_test::job $lib a]]} msg]
    list $rc [regexp {^ngspice failed: runner.a \(run folder [^)]*runner.a-[0-9a-f]{12}\)} $msg]
} -cleanup {
    ::uscal::runner::configure -launcher {}
} -result {1 1}

# --- 5. two processes, one cache -------------------------------------------

test runner-5.1 {two processes running the same jobs against one cache at once lose and corrupt nothing} -body {
    set lib [::runner_test::lib concurrent]
    set top [file dirname $lib]
    set saved [expr {[info exists ::env(USCAL_CACHE)] ? $::env(USCAL_CACHE) : ""}]
    set ::env(USCAL_CACHE) [file join $top cache]
    try {
	set chans [::runner_test::nopool {
	    lmap w {1 2} {
		open |[list [info nameofexecutable] [file join $lib child.tcl] \
		    [file join $::uscal::root lib] $lib [file join $top work$w] \
		    [file join $top out$w] 6 2>@1] r
	    }
	}]
	set said [lmap c $chans {
	    set s [string trim [read $c]]
	    close $c
	    lindex $s end
	}]
    } finally {
	set ::env(USCAL_CACHE) $saved
    }
    set o1 [::uscal::util::readfile [file join $top out1]]
    set o2 [::uscal::util::readfile [file join $top out2]]
    # Every file in the cache, temporaries included, is a whole entry
    # equal to one of the results.
    set entries [glob -nocomplain -directory [file join $top cache] -types f */* */.*]
    set good 0
    foreach e $entries {
	set t [::uscal::util::readfile $e]
	if {[regexp {^[0-9a-f]{64}\.out$} [file tail $e]] && [regexp -line {^@@done} $t]
	    && $t in [dict values $o1]} {
	    incr good
	}
    }
    # The same jobs in this process: all hits.
    set jl [lmap i {0 1 2 3 4 5} {::runner_test::job $lib c$i typ [expr {1 + $i}]}]
    lassign [::runner_test::run $lib $jl] n3 o3
    list [expr {[tcl::mathop::+ {*}$said] >= 6 && [tcl::mathfunc::max {*}$said] <= 6}] \
	[expr {$o1 eq $o2}] [dict size $o1] [::runner_test::vout $o1] \
	[llength $entries] $good $n3 [expr {$o3 eq $o1}]
} -result {1 1 6 {0.5000 1.0000 1.5000 2.0000 2.5000 3.0000} 6 6 0 1}

# ::runner_test::atomic --
#
#	Whether a writer command (called with a path and a text) writes
#	atomically: the one file it opens is not the path but a name of this
#	process in the path's folder, and the path ends whole with nothing
#	else left in the folder.

proc ::runner_test::atomic {writer name} {
    variable opened {}
    set d [::uscal::test::dir runner-$name]
    set path [file join $d ab ab12.out]
    rename ::open ::runner_test::realopen
    proc ::open {args} {
	lappend ::runner_test::opened [lindex $args 0]
	uplevel 1 [list ::runner_test::realopen {*}$args]
    }
    try {
	{*}$writer $path "text\n@@done\n"
    } finally {
	rename ::open {}
	rename ::runner_test::realopen ::open
    }
    set tmp [lindex $opened 0]
    expr {[llength $opened] == 1 && $tmp ne $path
	  && [file dirname $tmp] eq [file dirname $path]
	  && [string match "*[pid]*" [file tail $tmp]]
	  && [::uscal::util::readfile $path] eq "text\n@@done\n"
	  && [lsort [glob -tails -directory [file dirname $path] * .*]] eq {. .. ab12.out}}
}

# A writer that writes the entry in place (what the runner must not do).
proc ::runner_test::inplace {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

test runner-5.2 {a cache entry is written under a temporary name of this process in its folder, then renamed (util::writefile, the runner's writer)} -body {
    ::runner_test::atomic ::uscal::util::writefile store
} -result 1

test runner-5.3 {the check of 5.2 fails on a writer that writes the entry in place} -body {
    ::runner_test::atomic ::runner_test::inplace inplace
} -result 0

# --- 6. a pool of job slots shared by processes ($USCAL_SLOTS) -------------

# ::runner_test::pool --  a fresh pool of n slots; its folder.
proc ::runner_test::pool {name n} {
    set d [file join [::uscal::test::dir runner-pool-$name] slots]
    file mkdir $d
    ::uscal::util::writefile [file join $d count] $n\n
    return $d
}

# ::runner_test::withpool --  runs a script in the caller's frame with
# $USCAL_SLOTS set to a pool folder.
proc ::runner_test::withpool {dir script} {
    set saved [expr {[info exists ::env(USCAL_SLOTS)] ? $::env(USCAL_SLOTS) : ""}]
    set ::env(USCAL_SLOTS) $dir
    try {
	uplevel 1 $script
    } finally {
	if {$saved eq ""} {
	    unset ::env(USCAL_SLOTS)
	} else {
	    set ::env(USCAL_SLOTS) $saved
	}
    }
}

test runner-6.1 {a pool of two: two slots, then busy; a slot given back is taken again; no pool, no slot} -body {
    set d [::runner_test::pool two 2]
    set out [::runner_test::withpool $d {
	set a [::uscal::runner::Acquire]
	set b [::uscal::runner::Acquire]
	set c [::uscal::runner::Acquire]
	::uscal::runner::Release $a
	set e [::uscal::runner::Acquire]
	::uscal::runner::Release $b
	::uscal::runner::Release $e
	list [file tail $a] [file tail $b] $c [file tail $e]
    }]
    lappend out [::runner_test::nopool {::uscal::runner::Acquire}] \
	[lsort [glob -nocomplain -tails -directory $d slot.*]]
} -result {slot.0 slot.1 busy slot.0 {} {}}

test runner-6.2 {a slot whose process has ended is taken over; one of a live process is not} -body {
    set d [::runner_test::pool stale 2]
    # The pid of a process that has ended, and this live one's.
    set gone [exec sh -c {echo $$}]
    ::uscal::util::writefile [file join $d slot.0] $gone\n
    ::uscal::util::writefile [file join $d slot.1] [pid]\n
    set out [::runner_test::withpool $d {
	list [file tail [set s [::uscal::runner::Acquire]]] [::uscal::runner::Acquire]
    }]
    lappend out [string trim [::uscal::util::readfile $s]]
    file delete $s [file join $d slot.1]
    expr {$out eq [list slot.0 busy [pid]]}
} -result 1

test runner-6.3 {every slot of the pool held by another process: the run waits, and runs once one is given back} -body {
    set lib [::runner_test::lib pooled]
    set d [::runner_test::pool full 1]
    ::uscal::util::writefile [file join $d slot.0] [pid]\n
    after 700 [list file delete [file join $d slot.0]]
    set r [::runner_test::withpool $d {
	set saved [expr {[info exists ::env(USCAL_CACHE)] ? $::env(USCAL_CACHE) : ""}]
	set ::env(USCAL_CACHE) [file join [file dirname $lib] cache]
	try {
	    ::uscal::runner::run_all [::runner_test::kit $lib] [file join [file dirname $lib] runs] \
		[list [::runner_test::job $lib p typ 1 1]] 2
	} finally {
	    set ::env(USCAL_CACHE) $saved
	}
    }]
    list [::runner_test::vout $r] [glob -nocomplain -tails -directory $d slot.*]
} -result {0.5000 {}}

namespace eval ::runner_test {
    ::uscal::runner::configure -quiet $quiet0
}

cleanupTests
