# char_run.tcl --
#
#	The char command: cells of a kit at one or more corners (shipped, or
#	a process at any supply and temperature inside the kit's span), in
#	one or both variants (plain: the project's netlists; extracted: the
#	twins' layouts extracted with Magic in the model section's RC
#	style), one Liberty per corner and variant, and report.md with one
#	reference table per corner.  Every input is checked before anything
#	is written.

namespace eval ::uscal::char {}

# ::uscal::char::run --
#
#	Options (dictionary): kit, corner, corners (list), process, vdd,
#	temp, cells (list), out, jobs, variants (list), celldir and,
#	optional, per_process (the most corners one ngspice process takes;
#	0 or none: every corner of its model section), slews and loads (a
#	user grid, char::user_grid; empty or none: the twins' grids).  At a corner the kit
#	ships tables for, a cell that misses the reference gate
#	(reference::gate) is left out of that corner's library: one line on
#	standard error names it, the library's opening comment and
#	report.md too.  Results: a dictionary with report (report.md's
#	path), libraries (corner -> variant -> file, for the libraries
#	written), comparisons (a list of {variant file comparison bound
#	corner misses bounds}: comparison of every cell, empty for an
#	off-grid corner, which has no shipped tables; file empty where every
#	cell is left out; bound the statement's; misses as reference::gate
#	gives them; bounds timing class -> its bound at the corner,
#	reference::class_bound, empty off the grid) and, for a run of
#	one corner, variant -> file.  Errors: an unknown kit, corner,
#	process, variant or cell, a supply or temperature outside the
#	kit's span, or a grid the run cannot honour (char::user_grid),
#	before anything is written; a failed ngspice run or
#	measure, naming the cell and arc; after everything else is
#	written, a library whose every cell is left out (none written).
#	The result also holds netlists: variant -> model section -> cell
#	name -> the cell dictionary (cells.tcl) whose netlist the runs
#	simulated (for extracted, the extraction in the section's RC
#	style).

proc ::uscal::char::run {opts} {
    set t0 [clock milliseconds]
    set kit [::uscal::kit::load [dict get $opts kit]]
    lassign [::uscal::corner::resolve $kit $opts] kit cnames
    set names [dict get $opts cells]
    if {![llength $names]} {
	set names [dict get $kit default_cells]
    }
    set per 0
    if {[dict exists $opts per_process]} {
	set per [dict get $opts per_process]
	if {![string is integer -strict $per] || $per < 0} {
	    return -code error "--corners-per-process: \"$per\" is not a count\
		(0: every corner of a model section in one process)"
	}
    }
    set kit [user_grid $kit $cnames {*}[GridOptions $opts]]
    set cells [Inputs $kit $names $opts]
    set out [file normalize [dict get $opts out]]
    set work [file join $out runs]
    set started0 $::uscal::runner::started
    # Every variant and model section's jobs go to one run_all, so that
    # the processes fill the job slots together.
    set groups {}
    foreach cn $cnames {
	dict lappend groups [dict get [::uscal::kit::corner $kit $cn] section] $cn
    }
    # One process per cell and model section runs every variant's
    # netlist (char::variant_jobs).
    set joblist {}
    set plans {}
    set netlists {}
    dict for {section group} $groups {
	set byvariant {}
	foreach variant [dict get $opts variants] {
	    if {$variant eq "plain"} {
		set vcells $cells
	    } else {
		set vcells [Extracted $kit $cells $section]
	    }
	    foreach c $vcells {
		dict set netlists $variant $section [dict get $c name] $c
	    }
	    dict set byvariant $variant $vcells
	}
	lassign [variant_jobs $kit $group $byvariant $per] jl pl
	lappend joblist {*}$jl
	dict for {variant plan} $pl {
	    dict lappend plans $variant {*}$plan
	}
    }
    file mkdir $out
    lassign [execute $kit $work $joblist [dict get $opts jobs]] runs points
    set result [dict create libraries {} comparisons {} netlists $netlists]
    set empty {}
    foreach variant [dict get $opts variants] {
	set res [collect $kit [dict get $plans $variant] $runs]
	foreach cn $cnames {
	    set libname uscal_[dict get $kit name]_$cn
	    if {$variant ne "plain"} {
		append libname _$variant
	    }
	    lassign [Gated $kit $cn $variant $libname [dict get $res $cn]] lib cmp misses
	    set file [file join $out $libname.lib]
	    set left [::uscal::reference::left_out $misses]
	    dict for {cell why} $left {
		puts stderr "uscal char: $cn $variant: $cell left out: $why"
	    }
	    if {$lib eq {}} {
		lappend empty "$cn $variant"
		set file {}
	    } else {
		set note {}
		if {[dict size $left]} {
		    set note "Left out of this library, their median error against the\
			twins' tables at $cn outside the bound (report.md):\n"
		    dict for {cell why} $left {
			append note "  $cell: $why\n"
		    }
		}
		::uscal::liberty::write_file $lib $file $note
		dict set result libraries $cn $variant $file
	    }
	    set bounds {}
	    if {[llength $cmp]} {
		foreach class [::uscal::reference::timing_classes] {
		    dict set bounds $class [::uscal::reference::class_bound $kit $cn $variant $class]
		}
	    }
	    dict lappend result comparisons [list $variant $file $cmp \
		[::uscal::reference::bound $variant] $cn $misses $bounds]
	}
    }
    if {[llength $cnames] == 1 && [dict exists $result libraries [lindex $cnames 0]]} {
	dict for {variant file} [dict get $result libraries [lindex $cnames 0]] {
	    dict set result $variant $file
	}
    }
    set report [::uscal::report::char [dict create kit [dict get $kit name] \
	corner [join $cnames ", "] cells [join $names ", "] jobs [dict get $opts jobs] \
	runs [expr {$::uscal::runner::started - $started0}] points $points \
	seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] \
	variants [dict get $result comparisons] \
	corners [lmap cn $cnames {CornerLine $kit $cn}]]]
    dict set result report [::uscal::util::writefile [file join $out report.md] $report]
    if {[llength $empty]} {
	return -code error -errorcode {USCAL CHAR EMPTY} "every cell is left out at\
	    [join $empty {, }]: no library written there (the other libraries and\
	    [dict get $result report] are)"
    }
    return $result
}

# Gated --
#
#	A corner's library with the reference gate applied: at a corner the
#	kit ships tables for, every cell is compared with its twin
#	(reference::compare) and the cells that miss a timing class's bound
#	(reference::gate) are left out of the library.  An off-grid corner
#	has no shipped tables; its library holds every cell.  Arguments:
#	kit, corner, variant, library name, the corner's char::collect
#	results.  Results: {library comparison misses}: the library tree
#	("" when every cell is left out), the comparison of every cell
#	(empty off the grid) and the gate's misses.

proc ::uscal::char::Gated {kit cn variant libname results} {
    set lib [::uscal::libbuild::library $libname $kit $cn $results]
    if {![::uscal::corner::shipped $kit $cn]} {
	return [list $lib {} {}]
    }
    set cmp [::uscal::reference::compare $kit $cn $lib]
    set misses [::uscal::reference::gate $kit $cn $variant $cmp [dict keys $results]]
    if {![llength $misses]} {
	return [list $lib $cmp {}]
    }
    set left [dict keys [::uscal::reference::left_out $misses]]
    set kept [dict filter $results script {cell r} {expr {$cell ni $left}}]
    if {![dict size $kept]} {
	return [list {} $cmp $misses]
    }
    list [::uscal::libbuild::library $libname $kit $cn $kept] $cmp $misses
}

# ::uscal::char::Inputs --
#
#	The cells a run asks for, after checking its variants: the netlists
#	of the named cells from the options' celldir, else the kit's cell
#	folder.  Arguments: kit, cell names, the run's options (variants,
#	celldir).  Results: cell dictionaries.  Errors: an unknown variant,
#	a cell without a netlist (cells::load).

proc ::uscal::char::Inputs {kit names opts} {
    foreach variant [dict get $opts variants] {
	if {$variant ni {plain extracted}} {
	    return -code error "unknown variant \"$variant\" (plain, extracted)"
	}
    }
    lmap n $names {
	if {[dict exists $opts celldir] && [dict get $opts celldir] ne {}} {
	    set f [file join [dict get $opts celldir] $n.sp]
	} else {
	    set f [::uscal::cells::path [dict get $kit name] $n]
	}
	::uscal::cells::load $f $n
    }
}

# GridOptions --  {slews loads} of an options dictionary, empty where not given.

proc ::uscal::char::GridOptions {opts} {
    lmap key {slews loads} {
	expr {[dict exists $opts $key] ? [dict get $opts $key] : {}}
    }
}

# ::uscal::char::execute --
#
#	Runs jobs (char::jobs') longest first, by grid points, so that the
#	last process to start is a short one and the slots finish together.
#	Arguments: kit, work folder, joblist, job slots.  Results: {runs
#	points}: runner::run_all's output and the grid points of all the
#	jobs, cached ones included.  Errors: those of run_all.

proc ::uscal::char::execute {kit work joblist jobs} {
    set joblist [lsort -decreasing -command ::uscal::char::ByPoints $joblist]
    set points 0
    foreach job $joblist {
	incr points [dict get $job points]
    }
    list [::uscal::runner::run_all $kit $work $joblist $jobs] $points
}

# ByPoints --  lsort -command comparing two jobs by their point counts.

proc ::uscal::char::ByPoints {a b} {
    expr {[dict get $a points] - [dict get $b points]}
}

# CornerLine --
#
#	A corner as the report lists it: name, section, supply, temperature
#	and where its header and grids come from.

proc ::uscal::char::CornerLine {kit cn} {
    set c [::uscal::kit::corner $kit $cn]
    set cond [::uscal::kit::conditions $kit $cn]
    set from [expr {[dict exists $c nearest]
	? "off the kit's grid; header and grids of [dict get $c nearest]"
	: "shipped: [file tail [dict get $c liberty]]"}]
    format "%s: model section %s, %g V, %g C, RC style %s (%s)" $cn \
	[dict get $c section] [dict get $cond vdd] [dict get $cond temp] \
	[RcStyle $kit [dict get $c section]] $from
}

# RcStyle --  the kit's Magic extraction style for a model section.

proc ::uscal::char::RcStyle {kit section} {
    if {![dict exists $kit rc_styles $section]} {
	return -code error "kit [dict get $kit name]: no rc_style for model\
	    section $section"
    }
    dict get $kit rc_styles $section
}

# Extracted --
#
#	The cells with their netlists replaced by the extraction of their
#	twins' layouts in the model section's RC style, made afresh, once
#	per process, in a folder beside the run cache, outside the
#	repository: a later call for the same kit, style, twin, cell name
#	and ports gets the same netlist without running Magic again.

proc ::uscal::char::Extracted {kit cells {section tt}} {
    variable extracted
    set style [RcStyle $kit $section]
    set sdir [string map {( _ ) {} " " _} $style]
    lmap cell $cells {
	set key [list [dict get $kit dir] $style [dict get $cell twin] \
	    [dict get $cell name] [dict get $cell ports]]
	if {![info exists extracted] || ![dict exists $extracted $key]} {
	    set dir [file join [::uscal::runner::cache_dir] extract \
		[dict get $kit name] $sdir [dict get $cell name]]
	    set f [::uscal::extract::cell [dict get $kit dir] [dict get $cell twin] \
		[dict get $cell name] $dir [dict get $cell ports] $style]
	    dict set extracted $key [list [::uscal::util::readfile $f] $f]
	}
	::uscal::cells::with_netlist $cell {*}[dict get $extracted $key]
    }
}
