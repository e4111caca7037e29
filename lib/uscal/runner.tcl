# runner.tcl --
#
#	Runs ngspice decks in batch mode.  Each run has a folder of its own
#	(deck.sp, .spiceinit, ngspice.out); at most N ngspice processes run at
#	once.  The output of a run that ended well is cached under the
#	SHA-256 of its deck text, so a deck seen before is not simulated
#	again.  The cache folder is $USCAL_CACHE, else ~/.cache/uscal.

package require sha256

namespace eval ::uscal::runner {
    variable running 0
    variable done
    array set done {}
    # Processes started by this interpreter, for the report.
    variable started 0
}

# ::uscal::runner::cache_dir --

proc ::uscal::runner::cache_dir {} {
    if {[info exists ::env(USCAL_CACHE)] && $::env(USCAL_CACHE) ne ""} {
	return $::env(USCAL_CACHE)
    }
    file join [file normalize ~] .cache uscal
}

# ::uscal::runner::hash --

proc ::uscal::runner::hash {deck} {
    ::sha2::sha256 -hex -- $deck
}

# ::uscal::runner::run_all --
#
#	Runs a list of jobs, each a dictionary {id deck ?files?}, in folders
#	under workdir, with at most jobs processes at once; files maps the
#	name of a file the deck includes to its text, written beside the
#	deck and hashed with it.  The kit gives the .spiceinit.  Results: a
#	dictionary id -> ngspice output text.
#	Errors: a run that did not reach the deck's end ("@@done"), naming
#	the job and its folder; the other runs still finish and are cached.

proc ::uscal::runner::run_all {kit workdir joblist jobs} {
    variable running
    variable done
    variable started
    array unset done
    set out {}
    set queue {}
    foreach job $joblist {
	set id [dict get $job id]
	set deck [dict get $job deck]
	set files [expr {[dict exists $job files] ? [dict get $job files] : {}}]
	set key $deck
	foreach name [lsort [dict keys $files]] {
	    append key \n@@file $name \n [dict get $files $name]
	}
	set h [hash $key]
	set cached [file join [cache_dir] [string range $h 0 1] $h.out]
	if {[file exists $cached]} {
	    dict set out $id [::uscal::util::readfile $cached]
	    continue
	}
	set dir [file join $workdir [string map {/ _ " " _} $id]-[string range $h 0 11]]
	file mkdir $dir
	::uscal::util::writefile [file join $dir deck.sp] $deck
	dict for {name text} $files {
	    ::uscal::util::writefile [file join $dir $name] $text
	}
	file copy -force [dict get $kit spiceinit] [file join $dir .spiceinit]
	lappend queue [list $id $dir $cached]
    }
    set failed {}
    while {[llength $queue] || $running} {
	while {[llength $queue] && $running < max(1, $jobs)} {
	    set queue [lassign $queue next]
	    Start {*}$next
	    incr started
	}
	vwait ::uscal::runner::running
    }
    foreach {id result} [array get done] {
	lassign $result ok dir text cached
	if {$ok} {
	    file mkdir [file dirname $cached]
	    ::uscal::util::writefile $cached $text
	    dict set out $id $text
	} else {
	    lappend failed "$id (run folder $dir): [Tail $text]"
	}
    }
    if {[llength $failed]} {
	return -code error -errorcode {USCAL NGSPICE FAILED} \
	    "ngspice failed: [join $failed "\n"]"
    }
    return $out
}

# Start --
#
#	Starts one ngspice process in its folder; Finish is called at EOF.

proc ::uscal::runner::Start {id dir cached} {
    variable running
    incr running
    set cmd [list sh -c {cd "$1" && exec ngspice -b deck.sp > ngspice.out 2>&1} sh $dir]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::uscal::runner::Finish $chan $id $dir $cached]
}

proc ::uscal::runner::Finish {chan id dir cached} {
    variable running
    variable done
    read $chan
    if {![eof $chan]} {
	return
    }
    fconfigure $chan -blocking 1
    catch {close $chan}
    set text ""
    catch {set text [::uscal::util::readfile [file join $dir ngspice.out]]}
    set ok [regexp -line {^@@done} $text]
    set done($id) [list $ok $dir $text $cached]
    incr running -1
}

# Tail --
#
#	The last lines of a failed run's output, for the error.

proc ::uscal::runner::Tail {text} {
    join [lrange [split [string trim $text] \n] end-5 end] "\n    "
}
