# cli.tcl --
#
#	The command line of bin/uscal: one option table per subcommand, the
#	parser that reads a command line by it and the help printed from it,
#	so that the help says what the parser takes.  Options come in any
#	order, before, between or after the file arguments; each is typed
#	with two dashes; "--" ends the options.
#
#	A table row is {NAME ARG DEFAULT ACCEPTS ABOUT ?NONE?}:
#	    NAME     the option as typed (--jobs);
#	    ARG      the placeholder of its value in the help (N), "" for a
#	             switch (present: 1, absent: 0);
#	    DEFAULT  the value the parser gives an option not typed: a
#	             literal, @cores (the cores this process may use),
#	             "@scale KEY" (the scale package's default of KEY) or
#	             @required (the option must be typed);
#	    ACCEPTS  the kind of value it accepts, a list {KIND ARGS...}:
#	             kit, corner, corners, process, volts, celsius, cells,
#	             slews, loads (the kit's names and span; checked by the
#	             run, except kit, volts and celsius, which the parser
#	             checks for being a kit and a number); "count LEAST
#	             ?NOTE?", "range LO HI", number (>= 0), "enum V ...",
#	             "some V ..." (comma separated, at least one), folder,
#	             file, command (a Tcl list), switch;
#	    ABOUT    what it does;
#	    NONE     for an empty default: what the run takes instead, as
#	             text, or corner or cells: the kit's default corner or
#	             cells, named in the help.
#	The parser gives every option's value as typed (a switch 0 or 1),
#	keyed by the name without its dashes.

namespace eval ::uscal::cli {
    # subcommand -> {about files options}; files {LEAST MOST} file
    # arguments (MOST "" for no limit).
    variable commands {
	char {
	    "characterise cells at a corner and write Liberty and report.md"
	    {0 0}
	    {
		{--kit KIT sky130A kit "process kit (kits/<kit>/kit.tcl)"}
		{--corner CORNER "" corner "a corner to characterise" corner}
		{--corners CORNERS "" corners "corners to characterise, one Liberty each"}
		{--process SECTION "" process "model section of an off-grid corner (with --vdd and --temp)" "no off-grid corner"}
		{--vdd V "" volts "supply (V) of an off-grid corner"}
		{--temp C "" celsius "temperature (C) of an off-grid corner"}
		{--cells CELLS "" cells "cells to characterise" cells}
		{--out DIR build folder "output folder"}
		{--jobs N @cores {count 1} "ngspice processes at once (default: the cores this process may use)"}
		{--variants VARIANTS plain,extracted {some plain extracted} "netlists: plain (cells/<kit>/), extracted (the twins' layouts, extracted with Magic)"}
		{--celldir DIR "" folder "read cell netlists (<cell>.sp) from this folder" "cells/<kit>/"}
		{--corners-per-process N 0 {count 0 "0: every corner of a model section in one process"} "most corners one ngspice process takes"}
		{--slews SLEWS "" slews "input slews of every table (index_1)" "the twin's grid"}
		{--loads LOADS "" loads "output loads of every table (index_2)" "the twin's grid"}
		{--launcher CMD "" command "command put before every ngspice command line" "ngspice runs as it is"}
		{--quiet "" 0 switch "no progress lines on standard error"}
	    }
	}
	scale {
	    "predict a complete Liberty at an unsampled supply and temperature"
	    {0 0}
	    {
		{--kit KIT sky130A kit "process kit (kits/<kit>/kit.tcl)"}
		{--process SECTION @required process "model section of the target corner"}
		{--vdd V @required volts "supply (V) of the target"}
		{--temp C @required celsius "temperature (C) of the target"}
		{--cells CELLS "" cells "cells to predict" cells}
		{--out DIR build/scale folder "output folder"}
		{--jobs N @cores {count 1} "ngspice processes at once (default: the cores this process may use)"}
		{--variants VARIANTS plain {some plain extracted} "netlists: plain (cells/<kit>/), extracted (the twins' layouts, extracted with Magic)"}
		{--celldir DIR "" folder "read cell netlists (<cell>.sp) from this folder" "cells/<kit>/"}
		{--initial N {@scale initial} {count 1} "initial (V, T) corners, box corners included"}
		{--box B {@scale box} {enum 0 1} "1: the four corners of the (V, T) span are samples"}
		{--edge N {@scale edge} {count 0} "points along each edge of the (V, T) span"}
		{--seed N {@scale seed} {count 0} "seed of every Latin hypercube"}
		{--tries N {@scale tries} {count 1} "Latin hypercubes drawn; the maximin one is kept"}
		{--order N {@scale order} {range 0 3} "MLS basis order"}
		{--alpha X {@scale alpha} number "MLS weight exp(-alpha d^2)/d^2"}
		{--transform T {@scale transform} {enum raw vdd} "response transform of delays and transitions: raw (none) or vdd"}
		{--loo-threshold X {@scale loo_threshold} number "LOO error (units of 5 % or 2 ps) that flags a sample"}
		{--max-iter N {@scale max_iter} {count 0} "most resampling iterations"}
		{--max-sims N {@scale max_sims} {count 0 "0: no limit"} "most simulations, (slew, load, V, T) points"}
		{--resample-n N {@scale resample_n} {count 1} "new corners around each flagged one"}
		{--corners-per-process N {@scale per_process} {count 0 "0: a share of the grid points over --jobs"} "most sample corners one ngspice process takes"}
		{--slews SLEWS "" slews "input slews of every table (index_1)" "the twin's grid"}
		{--loads LOADS "" loads "output loads of every table (index_2)" "the twin's grid"}
		{--launcher CMD "" command "command put before every ngspice command line" "ngspice runs as it is"}
		{--quiet "" 0 switch "no progress lines on standard error"}
	    }
	}
	lint {
	    "check Liberty files for what OpenSTA does not report"
	    {1 ""}
	    {}
	}
	roundtrip {
	    "parse, write and re-parse Liberty files; compare normalised trees"
	    {1 ""}
	    {
		{--out FILE "" file "write the rewritten library here (one FILE.lib only)" "nothing written"}
	    }
	}
	subset {
	    "write a library holding only the named cells"
	    {1 1}
	    {
		{--cells CELLS @required {some} "cells to keep, comma separated"}
		{--out FILE @required file "output Liberty file"}
	    }
	}
	merge {
	    "merge the cells of Liberty files into the first one's header"
	    {2 ""}
	    {
		{--out FILE @required file "output Liberty file"}
	    }
	}
    }
    # kit name -> its facts (Kit), read once.
    variable kits
    array set kits {}
}

# ::uscal::cli::subcommands --
#
#	The subcommands, in the order the help lists them.
#
# Results:
#	A list of names.

proc ::uscal::cli::subcommands {} {
    variable commands
    dict keys $commands
}

# ::uscal::cli::table --
#
#	A subcommand's option table.
#
# Arguments:
#	cmd	a subcommand.
# Results:
#	A list of rows {NAME ARG DEFAULT ACCEPTS ABOUT NONE} (NONE "" where
#	the row gives none).
# Errors:
#	An unknown subcommand, naming those there are.

proc ::uscal::cli::table {cmd} {
    lmap row [lindex [Command $cmd] 2] {
	lrange [concat $row {""}] 0 5
    }
}

# ::uscal::cli::defaults --
#
#	The value the parser gives each option of a subcommand not typed.
#
# Arguments:
#	cmd	a subcommand.
# Results:
#	A dictionary: option name without its dashes -> value ("" for a
#	required option).

proc ::uscal::cli::defaults {cmd} {
    set out {}
    foreach row [table $cmd] {
	dict set out [Key [lindex $row 0]] [DefaultValue [lindex $row 2]]
    }
    return $out
}

# ::uscal::cli::default_text --
#
#	The default of an option as the help states it: the value the
#	parser gives it, or for an empty one, "none" and what the run takes
#	instead (the kit's real default where it is the kit's).
#
# Arguments:
#	cmd	a subcommand.
#	name	an option as typed (--jobs).
#	kit	the kit whose defaults are meant.
# Results:
#	A line of text.

proc ::uscal::cli::default_text {cmd name kit} {
    lassign [Row $cmd $name] - arg default accepts - none
    if {$default eq "@required"} {
	return "none (required)"
    }
    if {$arg eq ""} {
	return "off"
    }
    set v [DefaultValue $default]
    if {$v ne ""} {
	return $v
    }
    switch -- $none {
	"" {
	    return none
	}
	corner {
	    return "none: unless --corners or --process is given, the kit's default corner\
		([Fact $kit default_corner])"
	}
	cells {
	    return "none: the kit's default cells ([Fact $kit default_cells])"
	}
	default {
	    return "none: $none"
	}
    }
}

# ::uscal::cli::accepts_text --
#
#	The values an option accepts, as the help states them; the parser
#	refuses a value outside them with the same words (check).
#
# Arguments:
#	cmd	a subcommand.
#	name	an option as typed.
#	kit	the kit whose names and span are meant.
# Results:
#	A line of text.

proc ::uscal::cli::accepts_text {cmd name kit} {
    set spec [lindex [Row $cmd $name] 3]
    set args [lrange $spec 1 end]
    switch -- [lindex $spec 0] {
	kit {
	    return "a kit under kits/: [join [::uscal::kit::names] {, }]"
	}
	corner {
	    return "a corner the kit ships ([Fact $kit shipped]), or one off its grid\
		by a name of its pattern (tt_063C_1v47) within its span ([Fact $kit span])"
	}
	corners {
	    return "corners as --corner takes them, comma separated"
	}
	process {
	    return "a model section of the kit ([Fact $kit sections])"
	}
	volts {
	    return "a number within the kit's span ([Fact $kit vspan])"
	}
	celsius {
	    return "a number within the kit's span ([Fact $kit tspan])"
	}
	cells {
	    return "cells of cells/<kit>/ or of --celldir, comma separated ([Fact $kit cells])"
	}
	slews {
	    return "positive numbers in the library's time unit ([Fact $kit time_unit]),\
		comma separated, ascending, at least two, the last at most the corner's\
		default_max_transition ([Fact $kit max_transition])"
	}
	loads {
	    return "positive numbers in the library's capacitance unit ([Fact $kit cap_unit]),\
		comma separated, ascending, at least two"
	}
	count {
	    lassign $args least note
	    if {$least == 0} {
		set s "a count (a whole number >= 0"
		return [expr {$note eq "" ? "$s)" : "$s; $note)"}]
	    }
	    set s "a whole number >= $least"
	    return [expr {$note eq "" ? $s : "$s ($note)"}]
	}
	range {
	    return "a whole number from [lindex $args 0] to [lindex $args 1]"
	}
	number {
	    return "a number >= 0"
	}
	enum {
	    return [Alternatives $args]
	}
	some {
	    if {![llength $args]} {
		return "names, comma separated, at least one"
	    }
	    return "[Alternatives $args 1], comma separated"
	}
	folder {
	    return "a folder"
	}
	file {
	    return "a file"
	}
	command {
	    return "a command and its arguments, a Tcl list (srun -n1 -c1)"
	}
	switch {
	    return "no value"
	}
    }
}

# ::uscal::cli::synopsis --
#
#	A subcommand's synopsis: its required options and file arguments.
#
# Arguments:
#	cmd	a subcommand.
# Results:
#	"uscal subset --cells CELLS --out FILE ?options? FILE.lib" and the
#	like.

proc ::uscal::cli::synopsis {cmd} {
    set s "uscal $cmd"
    foreach row [table $cmd] {
	if {[lindex $row 2] eq "@required"} {
	    append s " [lindex $row 0] [lindex $row 1]"
	}
    }
    if {[lsearch -exact -not -index 2 [table $cmd] @required] >= 0} {
	append s " ?options?"
    }
    lassign [lindex [Command $cmd] 1] least most
    for {set i 0} {$i < $least} {incr i} {
	append s " FILE.lib"
    }
    if {$most eq ""} {
	append s " ?FILE.lib ...?"
    }
    return $s
}

# ::uscal::cli::help --
#
#	A subcommand's help: synopsis, what it does, what it takes, and
#	for each option of its table a block
#	    "  --NAME ARG" / "      ABOUT" / "      default: ..." /
#	    "      accepts: ..."
#	(a switch: "  --NAME", its default "off").
#
# Arguments:
#	cmd	a subcommand.
#	kit	the kit whose defaults, names and span are stated.
# Results:
#	The text.

proc ::uscal::cli::help {cmd kit} {
    lassign [Command $cmd] about files
    lassign $files least most
    set s "usage: [synopsis $cmd]\n  $about\n"
    if {$most eq "0"} {
	append s "  Takes no file arguments.  Options come in any order"
    } else {
	append s "  Takes [expr {$least == $most ? "one Liberty file" : "[Count $least] or more Liberty files"}]."
	append s "  Options come in any order, before or after the files"
    }
    append s "; --help prints this; -- ends the options.\n"
    if {[lsearch -exact -index 3 [table $cmd] kit] >= 0} {
	if {$kit eq ""} {
	    set kit [DefaultValue [lindex [Row $cmd --kit] 2]]
	}
	append s "  The kit's defaults, names and span below are kit $kit's (--kit).\n"
    }
    append s "\noptions:"
    if {![llength [table $cmd]]} {
	append s " none besides --help\n"
    } else {
	append s \n
    }
    foreach row [table $cmd] {
	lassign $row name arg - - text
	append s "  [string trimright "$name $arg"]\n"
	append s "      $text\n"
	append s "      default: [default_text $cmd $name $kit]\n"
	append s "      accepts: [accepts_text $cmd $name $kit]\n"
    }
    string trimright $s \n
}

# ::uscal::cli::usage --
#
#	The help of the command itself: every subcommand's synopsis.
#
# Results:
#	The text.

proc ::uscal::cli::usage {} {
    set s "usage: uscal SUBCOMMAND ...\n\nsubcommands:\n"
    foreach c [subcommands] {
	append s "  [synopsis $c]\n      [lindex [Command $c] 0]\n"
    }
    append s "\n'uscal SUBCOMMAND --help' (or 'uscal help SUBCOMMAND') lists a\
	subcommand's options, their defaults and the values they accept."
}

# ::uscal::cli::parse --
#
#	Reads a subcommand's command line by its table: options in any
#	order around the file arguments, each option's value the next
#	word whatever it starts with (--temp -40), "--" ending the
#	options.  Values are checked as accepts_text states, where the
#	parser can (see the table's kinds).
#
# Arguments:
#	cmd	a subcommand.
#	argv	the words after it.
# Results:
#	A dictionary: help (1 if --help or -h was typed: nothing after it
#	is read or checked), options (option name without dashes -> value
#	as typed, defaults for those not typed), files (the file arguments,
#	in order).
# Errors:
#	With -errorcode {USCAL CLI USAGE}: an unknown option, an option
#	without its value, a value it does not accept, a required option
#	not typed, file arguments too few or unexpected; each names the
#	option, the value and the argument as typed.

proc ::uscal::cli::parse {cmd argv} {
    set rows [table $cmd]
    set opts [defaults $cmd]
    set files {}
    set given {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
	set a [lindex $argv $i]
	if {$a eq "--"} {
	    lappend files {*}[lrange $argv $i+1 end]
	    break
	}
	if {$a in {--help -h}} {
	    return [dict create help 1 options $opts files $files]
	}
	if {![string match -?* $a]} {
	    lappend files $a
	    continue
	}
	set at [lsearch -exact -index 0 $rows $a]
	if {$at < 0} {
	    Usage [Unknown $cmd $a]
	}
	lassign [lindex $rows $at] name arg
	if {$arg eq ""} {
	    dict set opts [Key $name] 1
	    continue
	}
	if {[incr i] >= [llength $argv]} {
	    Usage "$name needs a value: [accepts_text $cmd $name [Kitname $opts]]"
	}
	set v [lindex $argv $i]
	check $cmd $name $v [Kitname $opts]
	dict set opts [Key $name] $v
	lappend given $name
    }
    foreach row $rows {
	set name [lindex $row 0]
	if {[lindex $row 2] eq "@required" && $name ni $given} {
	    Usage "$name is required: [accepts_text $cmd $name [Kitname $opts]]\
		(usage: [synopsis $cmd])"
	}
    }
    lassign [lindex [Command $cmd] 1] least most
    if {$most ne "" && [llength $files] > $most} {
	set extra [lmap f [lrange $files $most end] {format {"%s"} $f}]
	set what [expr {$most == 0 ? "takes no file arguments" : "takes [Count $most] file argument"}]
	Usage "unexpected argument[expr {[llength $extra] > 1 ? "s" : ""}]\
	    [join $extra {, }]: uscal $cmd $what (usage: [synopsis $cmd])"
    }
    if {[llength $files] < $least} {
	Usage "[expr {$least == 1 ? "a Liberty file is" : "at least [Count $least] Liberty files are"}]\
	    needed, [llength $files] given (usage: [synopsis $cmd])"
    }
    dict create help 0 options $opts files $files
}

# ::uscal::cli::check --
#
#	Checks one option's value by its table's kind, as the parser does.
#	Kinds that depend on the kit (corner, corners, process, cells, and
#	the numbers of slews and loads) are the run's to check, which
#	names the value before anything runs.
#
# Arguments:
#	cmd	a subcommand.
#	name	an option as typed.
#	v	its value as typed.
#	kit	the kit the command line names so far (for the message).
# Results:
#	None.
# Errors:
#	-errorcode {USCAL CLI USAGE}: "NAME: "VALUE" is not ..." in the
#	words of accepts_text.

proc ::uscal::cli::check {cmd name v {kit ""}} {
    set spec [lindex [Row $cmd $name] 3]
    set args [lrange $spec 1 end]
    set ok 1
    switch -- [lindex $spec 0] {
	kit {
	    set ok [expr {$v in [::uscal::kit::names]}]
	}
	volts - celsius - number {
	    set ok [string is double -strict $v]
	    if {$ok && [lindex $spec 0] eq "number"} {
		set ok [expr {$v >= 0}]
	    }
	}
	count {
	    lassign $args least note
	    if {![string is entier -strict $v] || $v < $least} {
		if {$least == 0} {
		    Usage "$name: \"$v\" is not a count[expr {$note eq "" ? "" : " ($note)"}]"
		}
		Usage "$name: \"$v\" is not [accepts_text $cmd $name $kit]"
	    }
	}
	range {
	    set ok [expr {[string is entier -strict $v]
		&& $v >= [lindex $args 0] && $v <= [lindex $args 1]}]
	}
	enum {
	    set ok [expr {$v in $args}]
	}
	some {
	    set vs [list_value $v]
	    set ok [expr {[llength $vs] > 0}]
	    foreach x $vs {
		if {[llength $args] && $x ni $args} {
		    set ok 0
		}
	    }
	}
	command {
	    set ok [string is list $v]
	}
    }
    if {!$ok} {
	Usage "$name: \"$v\" is not [accepts_text $cmd $name $kit]"
    }
}

# ::uscal::cli::run_options --
#
#	The options dictionary that char and scale take (char::run,
#	scale::run) from a parsed command line: comma separated values as
#	lists of the items as typed (corner, corners, cells, variants,
#	slews, loads; empty when not given), the rest as typed.
#
# Arguments:
#	cmd	char or scale.
#	o	the options of parse's result.
# Results:
#	char: kit corner corners process vdd temp cells out jobs variants
#	celldir per_process slews loads.  scale: kit process vdd temp
#	cells out jobs variants celldir, the fit and design keys of
#	scale::defaults (initial box edge seed tries order alpha transform
#	loo_threshold max_iter max_sims resample_n per_process), slews
#	loads.
# Errors:
#	A subcommand other than char or scale.

proc ::uscal::cli::run_options {cmd o} {
    switch -- $cmd {
	char {
	    set keys {kit kit corner @corner corners @corners process process
		vdd vdd temp temp cells @cells out out jobs jobs variants @variants
		celldir celldir per_process corners-per-process slews @slews loads @loads}
	}
	scale {
	    set keys {kit kit process process vdd vdd temp temp cells @cells out out
		jobs jobs variants @variants celldir celldir initial initial box box
		edge edge seed seed tries tries order order alpha alpha
		transform transform loo_threshold loo-threshold max_iter max-iter
		max_sims max-sims resample_n resample-n per_process corners-per-process
		slews @slews loads @loads}
	}
	default {
	    return -code error "uscal $cmd: no run options"
	}
    }
    set out {}
    foreach {key opt} $keys {
	if {[string index $opt 0] eq "@"} {
	    dict set out $key [list_value [dict get $o [string range $opt 1 end]]]
	} else {
	    dict set out $key [dict get $o $opt]
	}
    }
    return $out
}

# ::uscal::cli::list_value --
#
#	The items of a comma separated value, as typed.
#
# Arguments:
#	s	the value ("a,b", "a, b").
# Results:
#	A list; empty for an empty value.

proc ::uscal::cli::list_value {s} {
    regexp -all -inline {[^,\s]+} $s
}

# Command --  a subcommand's {about files options}, or an error.

proc ::uscal::cli::Command {cmd} {
    variable commands
    if {![dict exists $commands $cmd]} {
	return -code error -errorcode {USCAL CLI USAGE} \
	    "unknown subcommand \"$cmd\" (subcommands: [join [dict keys $commands] {, }])"
    }
    dict get $commands $cmd
}

# Row --  the table row of an option as typed.

proc ::uscal::cli::Row {cmd name} {
    set rows [table $cmd]
    set at [lsearch -exact -index 0 $rows $name]
    if {$at < 0} {
	return -code error "uscal $cmd: no option $name"
    }
    lindex $rows $at
}

# Key --  the options dictionary's key of an option: --max-iter -> max-iter.

proc ::uscal::cli::Key {name} {
    string range $name 2 end
}

# DefaultValue --  the value of a table's default: @cores, @scale KEY,
# @required ("") or a literal.

proc ::uscal::cli::DefaultValue {default} {
    switch -glob -- $default {
	@cores { ::uscal::util::cores }
	@required { return "" }
	"@scale *" { dict get [::uscal::scale::options {}] [lindex $default 1] }
	default { return $default }
    }
}

# Kitname --  the kit a parsed options dictionary names, "" for none.

proc ::uscal::cli::Kitname {opts} {
    expr {[dict exists $opts kit] ? [dict get $opts kit] : ""}
}

# Unknown --  the message for an unknown option: the options there are,
# and the option meant when a single dash was typed for two.

proc ::uscal::cli::Unknown {cmd a} {
    set names [lmap row [table $cmd] {lindex $row 0}]
    set s "unknown option \"$a\""
    if {"-$a" in [concat $names --help]} {
	append s " (options take two dashes: -$a)"
    }
    if {[llength $names]} {
	append s "; options: [join $names {, }], --help"
    } else {
	append s "; uscal $cmd takes no options but --help"
    }
}

# Alternatives --  "a, b or c"; with both, "a, b or both" (some: any of
# them, comma separated).

proc ::uscal::cli::Alternatives {vs {some 0}} {
    if {$some && [llength $vs] == 2} {
	return "[lindex $vs 0], [lindex $vs 1] or both"
    }
    if {[llength $vs] < 2} {
	return [join $vs]
    }
    return "[join [lrange $vs 0 end-1] {, }] or [lindex $vs end]"
}

# Usage --  raises a usage error.

proc ::uscal::cli::Usage {msg} {
    return -code error -level 2 -errorcode {USCAL CLI USAGE} $msg
}

# Fact --
#
#	One fact of a kit, as the help states it ("sky130A: ..."): its
#	default_corner, default_cells, shipped corners, model sections,
#	span, vspan, tspan, time_unit, max_transition, cap_unit, cells; for a kit that
#	cannot be read, why.  Read once per kit.

proc ::uscal::cli::Fact {kit key} {
    variable kits
    if {$kit eq ""} {
	set kit [DefaultValue [lindex [Row char --kit] 2]]
    }
    if {![info exists kits($kit)]} {
	if {[catch {KitFacts $kit} kits($kit)]} {
	    set kits($kit) [dict create error $kits($kit)]
	}
    }
    if {[dict exists $kits($kit) error]} {
	return "kit $kit cannot be read: [dict get $kits($kit) error]"
    }
    return "$kit: [dict get $kits($kit) $key]"
}

# KitFacts --  Fact's dictionary of one kit; errors of kit::load.

proc ::uscal::cli::KitFacts {name} {
    set kit [::uscal::kit::load $name]
    set span [::uscal::corner::span $kit]
    set head [::uscal::kit::header $kit [dict get $kit default_corner]]
    set cells [lmap f [lsort [glob -nocomplain -directory \
	[file join $::uscal::root cells $name] *.sp]] {file rootname [file tail $f]}]
    dict create default_corner [dict get $kit default_corner] \
	default_cells [join [dict get $kit default_cells] ,] \
	shipped [join [dict keys [dict get $kit corners]] {, }] \
	sections [join [dict get $span processes] {, }] \
	span [::uscal::corner::describe $span] \
	vspan "[format %g [dict get $span vmin]] to [format %g [dict get $span vmax]] V" \
	tspan "[format %g [dict get $span tmin]] to [format %g [dict get $span tmax]] C" \
	time_unit [::uscal::liberty::attr_value $head time_unit] \
	max_transition "[format %g [::uscal::liberty::attr_value $head default_max_transition]]\
	    at [dict get $kit default_corner]" \
	cap_unit [CapUnit [::uscal::liberty::attr_value $head capacitive_load_unit]] \
	cells [join $cells {, }]
}

# CapUnit --  capacitive_load_unit's arguments as the help writes them:
# {1.0000000000 pf} -> "1 pf".

proc ::uscal::cli::CapUnit {args} {
    lassign [lindex $args 0] n u
    expr {[string is double -strict $n] ? "[format %g $n] $u" : [join [lindex $args 0]]}
}

# Count --  a small count in words: 1 -> one.

proc ::uscal::cli::Count {n} {
    expr {$n >= 0 && $n <= 3 ? [lindex {no one two three} $n] : $n}
}
