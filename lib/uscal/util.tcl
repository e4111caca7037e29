# util.tcl --
#
#	Small helpers shared by the USCAL files: file input and output that
#	never leaves a half-written file behind, template filling, and the few
#	statistics the reports need.

namespace eval ::uscal::util {
    namespace export readfile writefile fill median
}

# ::uscal::util::readfile --
#
#	Returns the whole text of a file.  An absent file is an error that
#	names it.

proc ::uscal::util::readfile {path} {
    if {![file readable $path]} {
	return -code error -errorcode {USCAL IO NOFILE} "$path: no such file"
    }
    set f [open $path r]
    try {
	return [read $f]
    } finally {
	close $f
    }
}

# ::uscal::util::writefile --
#
#	Writes text to path through a temporary file in the same folder and a
#	rename, so that an error half-way leaves any earlier file whole.

proc ::uscal::util::writefile {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    try {
	puts -nonewline $f $text
    } on error {msg opts} {
	close $f
	file delete $tmp
	return -options $opts $msg
    }
    close $f
    file rename -force $tmp $path
    return $path
}

# ::uscal::util::fill --
#
#	Fills a template text: each {{NAME}} is replaced by the value of NAME
#	in the dictionary.  A name left unfilled is an error naming the
#	template, so that no deck runs with a hole in it.

proc ::uscal::util::fill {text values {what template}} {
    set map {}
    dict for {k v} $values {
	lappend map "{{$k}}" $v
    }
    set out [string map $map $text]
    if {[regexp {\{\{([A-Za-z0-9_]+)\}\}} $out -> hole]} {
	return -code error -errorcode {USCAL TEMPLATE HOLE} \
	    "$what: no value for {{$hole}}"
    }
    return $out
}

# ::uscal::util::template --
#
#	Reads a template file from the project's templates/ folder.

proc ::uscal::util::template {name} {
    readfile [file join $::uscal::root templates $name]
}

# ::uscal::util::template_sections --
#
#	A template file of several parts, each opened by a line "@@NAME":
#	a dictionary NAME -> text (each line ending in a newline).  Errors:
#	text before the first part, naming the file.

proc ::uscal::util::template_sections {name} {
    set out {}
    set part {}
    foreach line [split [string trimright [template $name] \n] \n] {
	if {[regexp {^@@(\w+)\s*$} $line -> part]} {
	    dict set out $part ""
	} elseif {$part eq ""} {
	    return -code error "templates/$name: text before its first @@ part"
	} else {
	    dict append out $part $line\n
	}
    }
    return $out
}

# ::uscal::util::median --
#
#	Median of a non-empty list of numbers.

proc ::uscal::util::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} {
	return -code error "median of an empty list"
    }
    set m [expr {$n / 2}]
    if {$n % 2} {
	return [lindex $s $m]
    }
    expr {([lindex $s $m-1] + [lindex $s $m]) / 2.0}
}

# ::uscal::util::mean --
#
#	Mean of a non-empty list of numbers.

proc ::uscal::util::mean {xs} {
    if {![llength $xs]} {
	return -code error "mean of an empty list"
    }
    expr {[::tcl::mathop::+ {*}$xs] / double([llength $xs])}
}

# ::uscal::util::max --
#
#	Largest of a non-empty list of numbers.

proc ::uscal::util::max {xs} {
    tcl::mathfunc::max {*}$xs
}

# ::uscal::util::finite --
#
#	Whether a text is a finite number (not NaN, not infinite): what a
#	reader of a tool's printed value takes as one.  Results: 1 or 0.

proc ::uscal::util::finite {x} {
    expr {[string is double -strict $x] && ![catch {expr {abs($x) < Inf}} ok] && $ok}
}

# ::uscal::util::cores --
#
#	The cores this process may run on: nproc's count (the CPU affinity
#	mask, so a run pinned by taskset gets the pinned count), else the
#	processors /proc/cpuinfo lists, else 1.  The default number of
#	ngspice processes at once.  Results: a count of at least 1.

proc ::uscal::util::cores {} {
    variable cores
    if {[info exists cores]} {
	return $cores
    }
    set n 0
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} {
	set n 0
	catch {
	    set n [regexp -all -line {^processor\s*:} [readfile /proc/cpuinfo]]
	}
    }
    set cores [expr {max(1, $n)}]
}
