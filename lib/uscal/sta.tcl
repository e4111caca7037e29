# sta.tcl --
#
#	OpenSTA runs.  The scripts live under sta/; each run writes a small
#	wrapper that sets the script's variables and sources it, in a run
#	folder of its own.  Every Warning or Error that OpenSTA prints, on
#	its output or in its log, is a problem for the caller.

namespace eval ::uscal::sta {}

# ::uscal::sta::run --
#
#	Runs sta/<script> with variables (dictionary name -> value; the
#	variable uscal_log is set to the run folder's sta.log).  Results:
#	{output problems}: the printed text and the list of Warning/Error
#	lines.  Errors: no sta on PATH, naming it.

proc ::uscal::sta::run {workdir script vars} {
    if {[auto_execok sta] eq ""} {
	return -code error -errorcode {USCAL STA NOSTA} \
	    "sta (OpenSTA) not found on PATH: the $script run cannot be made"
    }
    file mkdir $workdir
    set log [file join $workdir sta.log]
    file delete $log
    dict set vars uscal_log $log
    set w {}
    dict for {k v} $vars {
	append w [list set $k $v] \n
    }
    append w [list source [file join $::uscal::root sta $script]] \n
    set wrapper [file join $workdir run_sta.tcl]
    ::uscal::util::writefile $wrapper $w
    set rc [catch {exec sta -no_init -no_splash -exit $wrapper 2>@1} out]
    set text $out
    if {[file exists $log]} {
	append text \n [::uscal::util::readfile $log]
    }
    set problems [regexp -all -inline -line {^.*(?:Warning|Error|No paths found).*$} $text]
    if {$rc && ![llength $problems]} {
	lappend problems "sta exited with an error: [string range $out 0 400]"
    }
    list $out [lsort -unique $problems]
}

# ::uscal::sta::read_check --
#
#	Reads Liberty files into OpenSTA.  Results: the list of problem lines
#	(empty when OpenSTA read them silently).

proc ::uscal::sta::read_check {workdir libs} {
    lassign [run $workdir read_check.tcl [dict create uscal_libs $libs]] out problems
    return $problems
}

# ::uscal::sta::path_delay --
#
#	OpenSTA's arrivals at the output of a circuit netlist (ports in,
#	out) after a rising and a falling input, in the max and the min
#	analysis.  Arguments: run folder, Liberty files, netlist, top
#	module, input slew and output load (library units), and options
#	(dictionary): sdf_in (annotate this SDF first), sdf_out (write the
#	design's SDF there).  Results: a dictionary max|min -> rise|fall ->
#	arrival in seconds, and text -> OpenSTA's printed reports.  Errors:
#	any problem line, an edge with no path, or an arrival line whose
#	arrival is not a number, naming the netlist.

proc ::uscal::sta::path_delay {workdir libs netlist top slew load {opts {}}} {
    set vars [dict create uscal_libs $libs uscal_netlist $netlist \
	uscal_top $top uscal_slew $slew uscal_load $load]
    foreach {k v} {sdf_in uscal_sdf_in sdf_out uscal_sdf_out} {
	if {[dict exists $opts $k]} {
	    dict set vars $v [dict get $opts $k]
	}
    }
    lassign [run $workdir path_delay.tcl $vars] out problems
    if {[llength $problems]} {
	return -code error -errorcode {USCAL STA PROBLEM} \
	    "sta on $netlist: [join $problems "; "]"
    }
    set res {}
    foreach {line an edge arrival} [regexp -all -inline -line \
	    {^@@arrival (max|min) (rise|fall) (\S*)$} $out] {
	if {![::uscal::util::finite $arrival]} {
	    return -code error -errorcode {USCAL STA ARRIVAL} \
		"sta on $netlist: no $an arrival from a $edge at in: the line\
		 \"$line\" gives no number"
	}
	dict set res $an $edge $arrival
    }
    foreach an {max min} {
	foreach edge {rise fall} {
	    if {![dict exists $res $an $edge]} {
		return -code error -errorcode {USCAL STA NOPATH} \
		    "sta on $netlist: no $an path from a $edge at in to out"
	    }
	}
    }
    dict set res text $out
    return $res
}
