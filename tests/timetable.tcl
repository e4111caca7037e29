# timetable.tcl --
#
#	The test run's time table: one row per test file and per shared run
#	(a characterisation or extraction made once and read by several
#	files), each with its wall time, its CPU time (this interpreter's
#	and every child's: ngspice, Magic, OpenSTA, Yosys), and the ngspice
#	processes it started with their grid points and CPU time.  A shared
#	run is made inside the first file that asks for it; its row holds
#	its own cost, and that file's row the rest, so the rows add up to
#	the whole run.
#
#	Sourced by tests/all.tcl and tests/common.tcl.

namespace eval ::uscal::timetable {
    # Rows: {kind name wall cpu processes points ngspice_cpu}, in the
    # order their measures ended.
    variable rows {}
    # Measures under way, innermost last: {kind name start children},
    # start and children being counter lists (see Now).
    variable stack {}
    # Shared runs the test files may ask for: name -> what it is.
    variable shared {}
    # CPU seconds of children that belong to no row (leave_out).
    variable left 0.0
    # Clock ticks a second of /proc/self/stat's times ("" when getconf
    # could not say: cpu_read then fails, naming it).
    variable tick ""
    variable tickError ""
    if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick] || $tick <= 0} {
	set tickError "getconf CLK_TCK gave no tick rate ($tick)"
	set tick ""
    }
}

# ::uscal::timetable::declare --
#
#	Names a shared run, so that the table's check expects its row once
#	a file has asked for it.  Arguments: name, a few words on what it
#	is.  Results: none.

proc ::uscal::timetable::declare {name what} {
    variable shared
    dict set shared $name $what
    return
}

# ::uscal::timetable::Now --
#
#	The counters now: {wall_ms cpu_s processes points ngspice_cpu_s}.
#	CPU is this process's user and system time and that of every child
#	it has waited for (/proc/self/stat), less what leave_out left out;
#	the ngspice counts are the runner's, when the package is loaded.

proc ::uscal::timetable::Now {} {
    variable left
    lassign [Raw] ms cpu procs points ncpu
    list $ms [expr {$cpu - $left}] $procs $points $ncpu
}

# ::uscal::timetable::cpu_read --
#
#	The CPU seconds a process stat file (/proc/PID/stat) gives: user
#	and system time of the process and of the children it has waited
#	for.  Arguments: the file.  Results: seconds.  Errors: a file that
#	cannot be read, one cut before those fields or whose fields are no
#	counts, or no tick rate; each naming the file: a time the table
#	cannot read is never taken for zero.

proc ::uscal::timetable::cpu_read {file} {
    variable tick
    variable tickError
    if {$tick eq ""} {
	return -code error "time table: $tickError"
    }
    if {[catch {open $file} f]} {
	return -code error "time table: cannot read $file: $f"
    }
    set stat [read $f]
    close $f
    # Fields after the command name's closing parenthesis: state is
    # field 3, utime 14, stime 15, cutime 16, cstime 17.
    set at [string last ) $stat]
    set rest [expr {$at < 0 ? {} : [regexp -all -inline {\S+} [string range $stat $at+1 end]]}]
    set times [lrange $rest 11 14]
    if {[llength $times] != 4 || [lsearch -not -regexp $times {^\d+$}] >= 0} {
	return -code error "time table: $file gives no utime, stime, cutime and\
	    cstime (fields 14 to 17): \"[string range $stat 0 200]\""
    }
    expr {double([::tcl::mathop::+ {*}$times]) / $tick}
}

# Raw --  as Now, but with every child's CPU.

proc ::uscal::timetable::Raw {} {
    set cpu [cpu_read /proc/self/stat]
    set c {processes 0 points 0 cpu 0.0}
    if {[info commands ::uscal::runner::counters] ne {}} {
	set c [::uscal::runner::counters]
    }
    list [clock milliseconds] $cpu [dict get $c processes] [dict get $c points] \
	[dict get $c cpu]
}

# ::uscal::timetable::leave_out --
#
#	Runs a script in the caller's frame whose children's CPU time
#	belongs to no row of this process: the wait for a process that
#	measured itself (the shared runs' maker, whose rows are its own).
#	Results: the script's.

proc ::uscal::timetable::leave_out {script} {
    variable left
    set c0 [lindex [Raw] 1]
    try {
	uplevel 1 $script
    } finally {
	set left [expr {$left + [lindex [Raw] 1] - $c0}]
    }
}

# Minus --  counter list a - b, element by element.

proc ::uscal::timetable::Minus {a b} {
    lmap x $a y $b {expr {$x - $y}}
}

# Plus --  counter list a + b.

proc ::uscal::timetable::Plus {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# ::uscal::timetable::measure --
#
#	Runs a script in the caller's frame and adds its row: what it cost,
#	less what the measures inside it cost (their own rows).  Arguments:
#	kind (file or shared), name, script.  Results: the script's result;
#	its error, with its options, passes through after the row is added.

proc ::uscal::timetable::measure {kind name script} {
    variable rows
    variable stack
    lappend stack [list $kind $name [Now] {0 0 0 0 0}]
    set code [catch {uplevel 1 $script} res opts]
    set end [Now]
    lassign [lindex $stack end] - - start children
    set stack [lrange $stack 0 end-1]
    set incl [Minus $end $start]
    lassign [Minus $incl $children] ms cpu procs points ncpu
    lappend rows [list $kind $name [expr {$ms / 1000.0}] $cpu $procs $points $ncpu]
    if {[llength $stack]} {
	lset stack end 3 [Plus [lindex $stack end 3] $incl]
    }
    dict incr opts -level
    return -options $opts $res
}

# ::uscal::timetable::rows --  the rows so far.

proc ::uscal::timetable::rows {} {
    variable rows
    return $rows
}

# ::uscal::timetable::add --
#
#	Adds rows measured elsewhere (the shared runs' maker writes its
#	own).  Arguments: a list of rows as timetable::rows gives them.
#	Results: none.  Errors: a text that is no list, or a row that is
#	not {kind name wall cpu processes points ngspice_s} (kind file or
#	shared, the rest numbers), naming it; no row is added then.

proc ::uscal::timetable::add {more} {
    variable rows
    if {[catch {llength $more}]} {
	return -code error "time table: the rows given are not a list (cut?):\
	    \"[string range $more 0 200]\""
    }
    foreach r $more {
	if {[catch {llength $r} n] || $n != 7 || [lindex $r 0] ni {file shared}
		|| [lindex $r 1] eq ""
		|| [lsearch -not -exact [lmap x [lrange $r 2 end] {
		    ::uscal::util::finite $x}] 1] >= 0} {
	    return -code error "time table: the row \"$r\" is not {kind name wall\
		cpu processes points ngspice_s}"
	}
    }
    lappend rows {*}$more
    return
}

# ::uscal::timetable::declared --  the names of the declared shared runs.

proc ::uscal::timetable::declared {} {
    variable shared
    dict keys $shared
}

# ::uscal::timetable::state --
#
#	The table's rows and measures under way, to be put back by
#	timetable::restore; the table starts empty.  For a test that
#	measures, so that its rows touch neither its file's row nor the
#	table printed at the end.  Results: the state.

proc ::uscal::timetable::state {} {
    variable rows
    variable stack
    set saved [list $rows $stack]
    set rows {}
    set stack {}
    return $saved
}

# ::uscal::timetable::restore --  puts back what timetable::state gave.

proc ::uscal::timetable::restore {saved} {
    variable rows
    variable stack
    lassign $saved rows stack
    return
}

# ::uscal::timetable::missing --
#
#	What a table lacks.  Arguments: rows (as timetable::rows gives
#	them), the test files that ran (tails), the shared runs that were
#	asked for.  Results: a list of "file NAME" and "shared NAME" for
#	each one without a row of its kind.

proc ::uscal::timetable::missing {rows files sharedRuns} {
    set have {}
    foreach r $rows {
	dict set have [lindex $r 0],[lindex $r 1] 1
    }
    set out {}
    foreach f $files {
	if {![dict exists $have file,$f]} {
	    lappend out "file $f"
	}
    }
    foreach s $sharedRuns {
	if {![dict exists $have shared,$s]} {
	    lappend out "shared $s"
	}
    }
    return $out
}

# ::uscal::timetable::format_table --
#
#	The table as text: a header, one line per row (shared runs first,
#	then files, each in the order they ran) and a total line.

proc ::uscal::timetable::format_table {rows} {
    set fmt "%-8s %-34s %9s %9s %6s %7s %10s"
    set lines [list [format $fmt kind name wall_s cpu_s procs points ngspice_s]]
    set sum {0 0 0 0 0}
    foreach kind {shared file} {
	foreach r $rows {
	    lassign $r k name wall cpu procs points ncpu
	    if {$k ne $kind} {
		continue
	    }
	    lappend lines [format $fmt $k $name [format %.1f $wall] [format %.1f $cpu] \
		$procs $points [format %.1f $ncpu]]
	    set sum [Plus $sum [list $wall $cpu $procs $points $ncpu]]
	}
    }
    lassign $sum wall cpu procs points ncpu
    lappend lines [format $fmt total "" [format %.1f $wall] [format %.1f $cpu] \
	$procs $points [format %.1f $ncpu]]
    join $lines \n
}
