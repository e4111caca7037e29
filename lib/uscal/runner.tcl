# runner.tcl --
#
#	Runs ngspice decks in batch mode.  Each run has a folder of its own
#	(deck.sp, .spiceinit, ngspice.out); at most N ngspice processes run at
#	once, each behind an optional launcher (srun, sem ...).  The output of
#	a run that ended well is cached under a SHA-256 key that covers the
#	deck, the files written beside it, the kit's .spiceinit and the files
#	it loads, every model file the deck loads (.lib and .include, followed
#	to the end) and the ngspice build, so a changed kit or simulator never
#	reuses a stale result.  Cache entries are written under a temporary
#	name and renamed (util::writefile), so runs sharing a cache never see
#	half an entry.
#	The cache folder is $USCAL_CACHE, else ~/.cache/uscal.  Where
#	$USCAL_SLOTS names a pool of job slots, processes that run at once
#	in this and other interpreters share it (Acquire).
#
#	Settings: ::uscal::runner::quiet, ::uscal::runner::launcher (see
#	configure).  The key is made in runner_key.tcl, sourced at the end
#	of this file.

namespace eval ::uscal::runner {
    variable running 0
    variable done
    array set done {}
    # Processes started by this interpreter, for the report.
    variable started 0
    # Since this interpreter began: grid points of the processes run
    # (cached jobs not counted) and their CPU seconds (user and system,
    # as the shell that waits for ngspice reports them).
    variable points_run 0
    variable cpu 0.0
    # 1: no progress lines on stderr.
    variable quiet 0
    # Command words put before every ngspice command line.
    variable launcher {}
    # Progress of the run_all call under way: {n total points npoints}.
    variable progress {}
}

# ::uscal::runner::configure --
#
#	Sets runner options: -quiet bool (no progress lines), -launcher
#	cmdlist (put before every ngspice command line; {} for none).
#	Results: the options as now set.  Errors: an unknown option, a value
#	missing or not a boolean or a list.

proc ::uscal::runner::configure {args} {
    variable quiet
    variable launcher
    if {[llength $args] % 2} {
	return -code error "runner::configure: option without value in \"$args\""
    }
    foreach {opt val} $args {
	switch -- $opt {
	    -quiet {
		if {![string is boolean -strict $val]} {
		    return -code error "runner::configure -quiet: not a boolean: \"$val\""
		}
		set quiet [expr {$val ? 1 : 0}]
	    }
	    -launcher {
		if {[catch {llength $val}]} {
		    return -code error "runner::configure -launcher: not a list: \"$val\""
		}
		set launcher $val
	    }
	    default {
		return -code error "runner::configure: unknown option \"$opt\"\
		    (options: -quiet, -launcher)"
	    }
	}
    }
    list -quiet $quiet -launcher $launcher
}

# ::uscal::runner::cache_dir --
#
#	The cache folder: $USCAL_CACHE, else ~/.cache/uscal.

proc ::uscal::runner::cache_dir {} {
    if {[info exists ::env(USCAL_CACHE)] && $::env(USCAL_CACHE) ne ""} {
	return $::env(USCAL_CACHE)
    }
    file join [file normalize ~] .cache uscal
}

# ::uscal::runner::hash --
#
#	SHA-256 (hex) of a text, by sha256sum.

proc ::uscal::runner::hash {text} {
    lindex [exec sha256sum << $text] 0
}

# ::uscal::runner::run_all --
#
#	Runs a list of jobs, each a dictionary {id deck ?files? ?points?}, in
#	folders under workdir, with at most jobs processes at once; files
#	maps the name of a file the deck includes to its text, written beside
#	the deck and hashed with it; points (the number of grid points the
#	deck covers) counts in the progress lines, which leave points out
#	when no job gives them.  Jobs of the same key (the same deck and
#	files) run once, and each gets the output.  The kit gives the
#	.spiceinit.  Results: a dictionary id -> ngspice output text, in the
#	order of joblist.
#	Errors, before any run: a file the deck, a file it loads or the
#	.spiceinit names that does not exist, naming the job and the file.
#	After the runs: a run that did not reach the deck's end ("@@done"),
#	naming the job and its folder; the other runs still finish and are
#	cached.

proc ::uscal::runner::run_all {kit workdir joblist jobs} {
    variable running
    variable done
    variable started
    variable quiet
    variable progress
    array unset done
    set keys [keys $kit $joblist]
    set out {}
    set queue {}
    set npoints 0
    set ncached 0
    # Jobs of the same key run once: key -> the first such job's id.
    set first {}
    set same {}
    foreach job $joblist h $keys {
	set id [dict get $job id]
	set files [expr {[dict exists $job files] ? [dict get $job files] : {}}]
	set cached [file join [cache_dir] [string range $h 0 1] $h.out]
	if {![catch {::uscal::util::readfile $cached} text] && [Whole $text]} {
	    dict set out $id $text
	    incr ncached
	    continue
	}
	if {[dict exists $first $h]} {
	    dict set same $id [dict get $first $h]
	    continue
	}
	dict set first $h $id
	set dir [file join $workdir [string map {/ _ " " _} $id]-[string range $h 0 11]]
	file mkdir $dir
	::uscal::util::writefile [file join $dir deck.sp] [dict get $job deck]
	dict for {name text} $files {
	    ::uscal::util::writefile [file join $dir $name] $text
	}
	file copy -force [dict get $kit spiceinit] [file join $dir .spiceinit]
	set pts [expr {[dict exists $job points] ? [dict get $job points] : 0}]
	incr npoints $pts
	lappend queue [list $id $dir $cached $pts]
    }
    set progress [list 0 [llength $queue] 0 $npoints]
    if {[llength $queue] && !$quiet} {
	set what [expr {$npoints ? ", $npoints points" : ""}]
	puts stderr "uscal: ngspice [llength $queue] processes$what\
	    to run ($ncached of [llength $joblist] jobs cached)"
    }
    set failed {}
    while {[llength $queue] || $running} {
	set waiting 0
	while {[llength $queue] && $running < max(1, $jobs)} {
	    if {[set slot [Acquire]] eq "busy"} {
		set waiting 1
		break
	    }
	    set queue [lassign $queue next]
	    Start {*}$next $slot
	    incr started
	}
	if {$waiting} {
	    # The pool's other slots are other processes': look again soon.
	    set poll [after 250 {incr ::uscal::runner::running 0}]
	}
	vwait ::uscal::runner::running
	if {$waiting} {
	    after cancel $poll
	}
    }
    set res {}
    foreach job $joblist {
	set id [dict get $job id]
	if {[dict exists $out $id]} {
	    dict set res $id [dict get $out $id]
	    continue
	}
	if {[dict exists $same $id]} {
	    lassign $done([dict get $same $id]) ok dir text cached
	    if {$ok} {
		dict set res $id $text
	    }
	    continue
	}
	lassign $done($id) ok dir text cached
	if {$ok} {
	    ::uscal::util::writefile $cached $text
	    dict set res $id $text
	} else {
	    lappend failed "$id (run folder $dir): [Why $text]"
	}
    }
    if {[llength $failed]} {
	return -code error -errorcode {USCAL NGSPICE FAILED} \
	    "ngspice failed: [join $failed "\n"]"
    }
    return $res
}

# Whole --
#
#	Whether an output text reached the deck's end ("@@done").

proc ::uscal::runner::Whole {text} {
    regexp -line {^@@done} $text
}

# Start --
#
#	Starts one ngspice process in its folder, behind the launcher;
#	Finish is called at EOF.

proc ::uscal::runner::Start {id dir cached pts {slot {}}} {
    variable running
    variable launcher
    incr running
    # The shell stays until ngspice ends (no exec): the pipe's end of
    # file is the process's end, so the event loop never waits on a
    # process still running.
    # After ngspice ends the shell prints its exit status and, by times,
    # the CPU time of its children: ngspice's own.
    set cmd [list sh -c {cd "$1" && shift && "$@" > ngspice.out 2>&1; echo "exit $?"; times} \
	sh $dir {*}$launcher ngspice -b deck.sp]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::uscal::runner::Finish $chan $id $dir $cached $pts $slot]
}

# Finish --
#
#	Notes a process's end (its output reaching "@@done" or not) and
#	prints the progress line.

proc ::uscal::runner::Finish {chan id dir cached pts {slot {}}} {
    variable running
    variable done
    variable progress
    variable quiet
    variable points_run
    variable cpu
    variable tail
    append tail($chan) [read $chan]
    if {![eof $chan]} {
	return
    }
    fconfigure $chan -blocking 1
    catch {close $chan}
    Release $slot
    set cpu [expr {$cpu + [ChildCpu $tail($chan)]}]
    unset tail($chan)
    incr points_run $pts
    set text ""
    catch {set text [::uscal::util::readfile [file join $dir ngspice.out]]}
    set ok [Whole $text]
    set done($id) [list $ok $dir $text $cached]
    lassign $progress n total p np
    set progress [list [incr n] $total [incr p $pts] $np]
    if {!$quiet} {
	set what [expr {$np ? ", $p/$np points" : ""}]
	puts stderr "uscal: ngspice $n/$total processes$what\
	    ($id[expr {$ok ? "" : ", failed"}])"
    }
    incr running -1
}

# Acquire --
#
#	A slot of the pool of job slots that processes running at once share
#	($USCAL_SLOTS: a folder whose file "count" holds the number of
#	slots; tests/all.tcl makes one for the test run and its maker):
#	the path of the slot file made (slot.K, created only if absent,
#	holding this process's pid), or "busy" when every slot is taken;
#	"" without a pool.  A slot whose process has ended (no /proc/PID)
#	is taken over.

proc ::uscal::runner::Acquire {} {
    if {![info exists ::env(USCAL_SLOTS)] || $::env(USCAL_SLOTS) eq ""
	    || [catch {::uscal::util::readfile [file join $::env(USCAL_SLOTS) count]} n]
	    || ![string is integer -strict [string trim $n]]} {
	return {}
    }
    for {set k 0} {$k < [string trim $n]} {incr k} {
	set f [file join $::env(USCAL_SLOTS) slot.$k]
	if {![catch {open $f {WRONLY CREAT EXCL}} chan]} {
	    puts $chan [pid]
	    close $chan
	    return $f
	}
	if {![catch {::uscal::util::readfile $f} owner]
		&& [string is integer -strict [string trim $owner]]
		&& ![file exists /proc/[string trim $owner]]} {
	    file delete $f
	    incr k -1
	}
    }
    return busy
}

# Release --  gives a slot of Acquire's back ("" for none).

proc ::uscal::runner::Release {slot} {
    if {$slot ne ""} {
	file delete $slot
    }
}

# ChildCpu --
#
#	The CPU seconds (user + system) of the children of the shell that
#	ran ngspice: the last line of its "times" output, e.g.
#	"0m1.230000s 0m0.040000s"; 0 when there is none.

proc ::uscal::runner::ChildCpu {text} {
    set s 0.0
    set last [lindex [split [string trim $text] \n] end]
    foreach f [split $last] {
	if {[regexp {^(\d+)m([\d.]+)s$} $f - m sec]} {
	    set s [expr {$s + 60 * $m + $sec}]
	}
    }
    return $s
}

# ::uscal::runner::counters --
#
#	What this interpreter's ngspice processes have cost so far.
#	Results: a dictionary {processes N points P cpu S}: processes
#	started, grid points of the jobs they ran (cached jobs not counted)
#	and their CPU seconds.

proc ::uscal::runner::counters {} {
    variable started
    variable points_run
    variable cpu
    dict create processes $started points $points_run cpu $cpu
}

# Tail --
#
#	The last lines of a failed run's output, for the error.

proc ::uscal::runner::Tail {text} {
    join [lrange [split [string trim $text] \n] end-5 end] "\n    "
}

# Why --
#
#	What a run that did not reach the deck's end left, for the error:
#	that ngspice printed nothing, or that its output stops before the
#	deck's "@@done", with its last lines.

proc ::uscal::runner::Why {text} {
    if {[string trim $text] eq ""} {
	return "ngspice printed nothing (no output, no \"@@done\")"
    }
    return "the output stops before the deck's \"@@done\"; its last lines:\n    [Tail $text]"
}

source [file join [file dirname [info script]] runner_key.tcl]
