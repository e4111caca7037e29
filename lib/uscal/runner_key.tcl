# runner_key.tcl --
#
#	The cache key of an ngspice run (runner.tcl): the deck and the files
#	written beside it, the kit's .spiceinit and the osdi files it loads,
#	every file the deck loads -- .lib "path" section (that section's
#	block), .include, .inc -- followed through the files they load, and
#	the ngspice build.  A file the deck names that does not exist is an
#	error before any run.
#
#	File contents are hashed by coreutils' sha256sum (tcllib's sha256 is
#	pure Tcl), one call per level of the include tree; a file is read,
#	to find what it loads, once per interpreter and contents.

namespace eval ::uscal::runner {
    # What a file loads, by the SHA-256 of its contents (Refs).
    variable parsed
    array set parsed {}
    # The ngspice build (Version), once found.
    variable version
}

# ::uscal::runner::keys --
#
#	The cache key (SHA-256, hex) of each job of joblist, in order: of
#	the ngspice build, the deck, its files and every file of inputs.
#	Errors: as inputs.

proc ::uscal::runner::keys {kit joblist} {
    set version [Version]
    lmap job $joblist ins [inputs $kit $joblist] {
	set key "uscal runner key 2\n@@ngspice $version\n@@deck\n[dict get $job deck]"
	set files [expr {[dict exists $job files] ? [dict get $job files] : {}}]
	foreach name [lsort [dict keys $files]] {
	    append key \n@@file $name \n [dict get $files $name]
	}
	dict for {path sum} $ins {
	    append key "\n@@input $sum $path"
	}
	hash $key
    }
}

# ::uscal::runner::inputs --
#
#	The files each job's result depends on besides its deck and files:
#	the kit's .spiceinit with the osdi files it loads, and every file the
#	deck loads with .lib "path" section (that section's block followed),
#	.include or .inc, followed through the files they load; relative
#	paths are taken from the loading file's folder (for the deck: its
#	files), then the .spiceinit's sourcepath.  Results: for each job a
#	dictionary path -> SHA-256, paths sorted.  Errors: a missing file or
#	.lib section, naming the job, the file and the file that names it.
#	ngspice reads every file a model file loads, in the sections not
#	used too, and stops on a missing one; so are they all checked here,
#	though only the used ones are in the key.

proc ::uscal::runner::inputs {kit joblist} {
    lassign [Spinit [dict get $kit spiceinit]] init srcpath
    set sums [Sums $init]
    # Nodes {file section}: file a path, or @i/name for job i's deck ("")
    # and files; section "" for the file's text outside .lib blocks, a
    # .lib section's name, "-" for a file only hashed, "*" for a file only
    # checked (with all it loads).  kids: each node's used children.
    set kids {}
    set from {}
    set frontier {}
    set i 0
    foreach job $joblist {
	lappend frontier [list @$i/ ""]
	dict set from [list @$i/ ""] [list [dict get $job id] deck]
	incr i
    }
    while {[llength $frontier]} {
	set need {}
	foreach node $frontier {
	    set f [lindex $node 0]
	    if {![string match @* $f] && ![dict exists $sums $f]} {
		lappend need $f
	    }
	}
	set sums [dict merge $sums [Sums [lsort -unique $need]]]
	set next {}
	foreach node $frontier {
	    lassign $node f sec
	    lassign [dict get $from $node] id namer
	    set used {}
	    set checked {}
	    if {$sec ne "-"} {
		if {[regexp {^@(\d+)/(.*)$} $f -> i name]} {
		    set job [lindex $joblist $i]
		    set refs [Refs [expr {$name eq "" ? [dict get $job deck]
					  : [dict get $job files $name]}]]
		    set what [expr {$name eq "" ? "the deck" : $name}]
		} else {
		    set refs [Parsed $f [dict get $sums $f]]
		    set what $f
		}
		if {$sec ni {"" *} && ![dict exists $refs $sec]} {
		    return -code error -errorcode {USCAL RUNNER NOSECTION} \
			"job $id: no .lib section \"$sec\" in $what (named in $namer)"
		}
		dict for {block rs} $refs {
		    foreach ref $rs {
			if {$sec ne "*" && $block eq $sec} {
			    lappend used $ref
			} else {
			    lappend checked $ref
			}
		    }
		}
	    }
	    set children {}
	    foreach ref [concat $used $checked] use [concat \
		    [lrepeat [llength $used] 1] [lrepeat [llength $checked] 0]] {
		lassign $ref kind path rsec
		set c [Resolve $f $path $joblist $srcpath]
		if {$c eq ""} {
		    set where [expr {[string match @* $f] ? "" : " in [file dirname $f]"}]
		    return -code error -errorcode {USCAL RUNNER NOFILE} \
			"job $id: model file \"[Expand $path]\" (named in $what)\
			not found$where"
		}
		if {$kind eq "osdi"} {
		    set child [list $c -]
		} elseif {!$use} {
		    set child [list $c *]
		} else {
		    set child [list $c [expr {$kind eq "lib" ? $rsec : ""}]]
		}
		if {$use} {
		    lappend children $child
		}
		if {![dict exists $from $child]} {
		    dict set from $child [list $id $what]
		    lappend next $child
		}
	    }
	    dict set kids $node $children
	}
	set frontier $next
    }
    # Each job's own closure.
    set out {}
    for {set i 0} {$i < [llength $joblist]} {incr i} {
	set seen [dict create [list @$i/ ""] 1]
	set todo [list [list @$i/ ""]]
	set ins {}
	foreach f $init {
	    dict set ins $f [dict get $sums $f]
	}
	while {[llength $todo]} {
	    set todo [lassign $todo node]
	    set f [lindex $node 0]
	    if {![string match @* $f]} {
		dict set ins $f [dict get $sums $f]
	    }
	    foreach c [dict get $kids $node] {
		if {![dict exists $seen $c]} {
		    dict set seen $c 1
		    lappend todo $c
		}
	    }
	}
	lappend out [lsort -stride 2 -index 0 $ins]
    }
    return $out
}

# Refs --
#
#	What a SPICE text (or a .spiceinit) loads: a dictionary with key ""
#	for the lines outside .lib blocks and one key per .lib block (its
#	section name in lower case), each a list of {kind path section}:
#	kind include (.include, .inc), lib (.lib path section) or osdi
#	(osdi, pre_osdi).  Paths may be in double or single quotes or none.

proc ::uscal::runner::Refs {text} {
    set refs [dict create "" {}]
    set block ""
    foreach line [regexp -all -inline -line -nocase \
	    {^[ \t]*(?:\.inc\w*|\.lib|\.endl|(?:pre_)?osdi)(?:[ \t][^\n]*)?$} $text] {
	set words {}
	foreach {- q1 q2 w} [regexp -all -inline {"([^"]*)"|'([^']*)'|([^\s"']+)} $line] {
	    if {$w in {; $} || [string match {;*} $w]} {
		break
	    }
	    lappend words $q1$q2$w
	}
	set args [lassign $words cmd]
	switch -glob -- [string tolower $cmd] {
	    .endl {
		set block ""
	    }
	    .lib {
		if {[llength $args] == 1} {
		    set block [string tolower [lindex $args 0]]
		    dict lappend refs $block
		} elseif {[llength $args] > 1} {
		    dict lappend refs $block [list lib [lindex $args 0] \
			[string tolower [lindex $args 1]]]
		}
	    }
	    .inc* - *osdi {
		if {[llength $args]} {
		    dict lappend refs $block [list [expr {[string match .inc* \
			[string tolower $cmd]] ? "include" : "osdi"}] [lindex $args 0] {}]
		}
	    }
	}
    }
    return $refs
}

# Parsed --
#
#	Refs of a file whose contents have the SHA-256 sum, read once per
#	interpreter and contents.

proc ::uscal::runner::Parsed {path sum} {
    variable parsed
    if {![info exists parsed($sum)]} {
	set parsed($sum) [Refs [::uscal::util::readfile $path]]
    }
    return $parsed($sum)
}

# Resolve --
#
#	The file a load line of file base names (base a path, or @i/name
#	for job i's deck and files, whose relative names are first looked up
#	among job i's files): an absolute normalised path, @i/name, or ""
#	when there is no such file.  $NAME and ${NAME} of the environment
#	are expanded (Expand); relative paths are taken from base's folder, then each
#	folder of srcpath.

proc ::uscal::runner::Resolve {base path joblist srcpath} {
    set path [Expand $path]
    set dirs $srcpath
    if {[regexp {^@(\d+)/} $base -> i]} {
	set job [lindex $joblist $i]
	if {[dict exists $job files $path]} {
	    return @$i/$path
	}
    } else {
	set dirs [linsert $dirs 0 [file dirname $base]]
    }
    set try [expr {[file pathtype $path] eq "relative"
		   ? [lmap d $dirs {file join $d $path}] : [list $path]}]
    foreach f $try {
	if {[file isfile $f]} {
	    return [file normalize $f]
	}
    }
    return ""
}

# Expand --
#
#	A path with $NAME and ${NAME} of the environment expanded (names not
#	in the environment are left).

proc ::uscal::runner::Expand {path} {
    set map {}
    foreach {all name} [regexp -all -inline {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $path] {
	if {[info exists ::env($name)]} {
	    lappend map $all $::env($name)
	}
    }
    string map $map $path
}

# Spinit --
#
#	The kit's .spiceinit: results {files srcpath}, the .spiceinit and
#	the osdi files it loads (relative to its folder), and the absolute
#	folders of its sourcepath.  Errors: a missing .spiceinit or osdi
#	file, naming it.

proc ::uscal::runner::Spinit {path} {
    if {![file isfile $path]} {
	return -code error -errorcode {USCAL RUNNER NOFILE} \
	    "kit .spiceinit \"$path\" not found"
    }
    set path [file normalize $path]
    set text [::uscal::util::readfile $path]
    set files [list $path]
    foreach ref [dict get [Refs $text] ""] {
	set f [Resolve $path [lindex $ref 1] {} {}]
	if {$f eq ""} {
	    return -code error -errorcode {USCAL RUNNER NOFILE} \
		"kit .spiceinit $path: osdi file \"[Expand [lindex $ref 1]]\" not found"
	}
	lappend files $f
    }
    set srcpath {}
    foreach {- words} [regexp -all -inline -line -nocase \
	    {^[ \t]*setcs?[ \t]+sourcepath[ \t]*=[ \t]*\((.*)\)} $text] {
	set new {}
	foreach w $words {
	    if {$w eq {$sourcepath}} {
		lappend new {*}$srcpath
	    } elseif {[file pathtype [set d [Expand $w]]] eq "absolute"} {
		lappend new $d
	    }
	}
	set srcpath $new
    }
    list [lsort -unique $files] $srcpath
}

# Sums --
#
#	SHA-256 (hex) of each file of a list, by sha256sum: a dictionary
#	path -> sum.  Errors: a file sha256sum cannot read.

proc ::uscal::runner::Sums {files} {
    set out {}
    for {set i 0} {$i < [llength $files]} {incr i 200} {
	set chunk [lrange $files $i [expr {$i + 199}]]
	foreach line [split [exec sha256sum -- {*}$chunk] \n] f $chunk {
	    if {![regexp {^\\?([0-9a-f]{64}) } $line -> sum] || $f eq ""} {
		return -code error "sha256sum: unexpected output \"$line\""
	    }
	    dict set out $f $sum
	}
    }
    return $out
}

# Version --
#
#	The ngspice build: the SHA-256 of the executable on PATH and its
#	`ngspice -v' lines, found once per interpreter.  Errors: no ngspice.

proc ::uscal::runner::Version {} {
    variable version
    if {![info exists version]} {
	set exe [lindex [auto_execok ngspice] 0]
	if {$exe eq ""} {
	    return -code error -errorcode {USCAL RUNNER NONGSPICE} \
		"ngspice not found on PATH"
	}
	set lines {}
	foreach l [split [exec $exe -v 2>@1] \n] {
	    if {[regexp {^\*+\s+(\S.*)} $l -> l]} {
		lappend lines [string trim $l]
	    }
	}
	set version "[dict get [Sums [list $exe]] $exe] [join $lines {; }]"
    }
    return $version
}
