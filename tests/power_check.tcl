# power_check.tcl --
#
#	The power check of written libraries (tests/power.test): OpenSTA's
#	report_power on a small design against one hand-written ngspice deck
#	of the same design at transistor level.  The inputs, all in
#	tests/cases/power/ and written by hand:
#	    design.v         the design (one port per instance pin)
#	    design.sdc       its input transitions and output loads
#	    activity.saif    the switching activity of every pin
#	    power_check.sp   the deck: the design, plain and extracted, each
#	                     instance on its own supply, the inputs toggling
#	                     as activity.saif says; its header explains every
#	                     number
#	Nothing here generates a deck or an activity: the files are read,
#	checked against each other (lint), the deck is run as it is, and the
#	figures compared:
#	  - internal power of an instance: (vdd * |charge of its supply over
#	    the window| - 1/2 * C_load * vdd^2 * output transitions -
#	    leakage * T) / T against report_power's Internal;
#	  - leakage: the states' DC leakage weighted by the probability of
#	    each state from the inputs' duties (as OpenSTA weights its
#	    leakage_power groups) against report_power's Leakage.
#	The gate: both within 10 % of ngspice's, and both non-zero.

namespace eval ::uscal::power {
    variable vdd 1.8
    # The gate, relative to ngspice's figure.
    variable tol 0.10
    # Literal numbers of the deck must equal what the design, constraints
    # and table imply to this fraction (10 significant digits written).
    variable exact 1e-6
    # The largest transient step the deck may take (s).
    variable max_step 1e-12
    variable dir [file join $::uscal::root tests cases power]
    variable files {design design.v sdc design.sdc saif activity.saif deck power_check.sp}
}

# ::uscal::power::path --  the path of one input file (design, sdc, saif, deck).

proc ::uscal::power::path {what} {
    variable dir
    variable files
    file join $dir [dict get $files $what]
}

# ::uscal::power::num --
#
#	A SPICE number with an optional scale suffix (f p n u m k) as a
#	double.  Errors: not a number, naming it.

proc ::uscal::power::num {s} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnumk]?)$} $s -> x suf]
	    && [string is double -strict $x]} {
	if {$suf ne ""} {
	    set x [expr {$x * [dict get $scale [string tolower $suf]]}]
	}
	return [expr {double($x)}]
    }
    return -code error "not a number: \"$s\""
}

# ::uscal::power::read_design --
#
#	The instances of a Verilog netlist of one module in the form of
#	design.v.  Arguments: the text.  Results: {top NAME insts {INST
#	{cell CELL conns {PIN NET ...}} ...}}, in file order.  Errors: no
#	module.

proc ::uscal::power::read_design {text} {
    if {![regexp {module\s+(\w+)} $text -> top]} {
	return -code error "design: no module"
    }
    set insts {}
    foreach {- cell inst body} [regexp -all -inline \
	    {\n\s*(usc_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
	set conns {}
	foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $body] {
	    dict set conns $pin $net
	}
	dict set insts $inst [dict create cell $cell conns $conns]
    }
    dict create top $top insts $insts
}

# ::uscal::power::read_sdc --
#
#	The set_input_transition and set_load lines of design.sdc.
#	Results: {transition {PORT VALUE ...} load {PORT VALUE ...}}.
#	Errors: another command, naming its line.

proc ::uscal::power::read_sdc {text} {
    set out [dict create transition {} load {}]
    set n 0
    foreach line [split $text \n] {
	incr n
	set line [string trim $line]
	if {$line eq "" || [string index $line 0] eq "#"} {
	    continue
	}
	if {![regexp {^(set_input_transition|set_load)\s+(\S+)\s+\[get_ports\s+\{?([^\]\}]*)\}?\]$} \
		$line -> cmd value ports]} {
	    return -code error "design.sdc line $n: not set_input_transition or set_load: \"$line\""
	}
	set key [expr {$cmd eq "set_load" ? "load" : "transition"}]
	foreach p $ports {
	    dict set out $key $p $value
	}
    }
    return $out
}

# ::uscal::power::read_saif --
#
#	The nets of a SAIF file: Results: {duration D timescale SECONDS
#	scope TOP nets {PATH {T0 a T1 b TC c ...} ...}}, PATH the net's name
#	at the top or INSTANCE/NAME inside an instance.  Errors: no
#	DURATION or TIMESCALE.

proc ::uscal::power::read_saif {text} {
    regsub -all -line {//.*$} $text {} text
    if {![regexp {\(DURATION\s+(\d+)\)} $text -> duration]
	    || ![regexp {\(TIMESCALE\s+(\d+)\s*(\w+)\)} $text -> ts unit]} {
	return -code error "activity: no DURATION or TIMESCALE"
    }
    set scale [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]
    # Walk the parentheses: an INSTANCE opens a scope, a net row is
    # "(NAME (T0 n) ...)".
    set nets {}
    set stack {}
    set scope {}
    set toks [regexp -all -inline {\(|\)|[^\s()]+} $text]
    set i 0
    set n [llength $toks]
    set depthInst {}
    set depth 0
    while {$i < $n} {
	set t [lindex $toks $i]
	if {$t eq "("} {
	    incr depth
	    set next [lindex $toks $i+1]
	    if {$next eq "INSTANCE"} {
		lappend stack [lindex $toks $i+2]
		lappend depthInst $depth
		incr i 3
		continue
	    }
	    # A net row: NAME then (STATE value) pairs.
	    if {$next ni {SAIFILE SAIFVERSION DIRECTION DESIGN DATE VENDOR
		    PROGRAM_NAME VERSION DIVIDER TIMESCALE DURATION NET PORT}
		    && [lindex $toks $i+2] eq "("} {
		set name $next
		set vals {}
		set j [expr {$i + 2}]
		while {[lindex $toks $j] eq "("} {
		    dict set vals [lindex $toks $j+1] [lindex $toks $j+2]
		    incr j 4
		}
		set path [join [concat [lrange $stack 1 end] [list $name]] /]
		if {![llength $scope]} {
		    set scope [lindex $stack 0]
		}
		dict set nets $path $vals
		set i [expr {$j + 1}]
		incr depth -1
		continue
	    }
	} elseif {$t eq ")"} {
	    if {[llength $depthInst] && [lindex $depthInst end] == $depth} {
		set stack [lrange $stack 0 end-1]
		set depthInst [lrange $depthInst 0 end-1]
	    }
	    incr depth -1
	}
	incr i
    }
    dict create duration $duration timescale [expr {$ts * $scale}] \
	scope $scope nets $nets
}

# ::uscal::power::read_deck --
#
#	What a deck in the form of power_check.sp says.  Arguments: the
#	text.  Results: a dictionary:
#	    rows     INST -> {cell slew load delta t0 period toggles}
#	             (the "*|" table; toggles a list of pins)
#	    sources  NODE -> {name points {t v ...} repeat r dc d}
#	             (the input sources V<node> NODE 0 dc d PWL(...) r=R)
#	    supplies NODE -> {name value}  (sources Vdd_<id> NODE 0 value)
#	    insts    ID -> {nodes {...} subckt S}  (X<id> lines)
#	    caps     ID -> {node n value c}  (Cl_<id> NODE 0 c)
#	    meas     ID -> {source s from f to t}  (q_<id> integ i(s))
#	    tran     {step s stop t}
#	    options  the .control lines "option ..."
#	    threads  the num_threads set
#	    ops      a list of {alters {NODE value ...} state k prints {...}}
#	             in order, alters keyed by the source's node
#	    other    lines of no known form
#	Source names, nodes and ids are in lower case.  Errors: a malformed
#	table row, naming it.

proc ::uscal::power::read_deck {text} {
    set d [dict create rows {} sources {} supplies {} insts {} caps {} \
	meas {} tran {} options {} threads {} ops {} other {}]
    # Table rows first, then the element lines with continuations joined.
    set lines {}
    foreach line [split $text \n] {
	if {[string match {\*|*} $line]} {
	    set w [regexp -all -inline {\S+} [string range $line 2 end]]
	    if {[lindex $w 0] eq "inst"} {
		continue
	    }
	    if {[llength $w] != 8} {
		return -code error "deck: bad table row \"$line\""
	    }
	    lassign $w inst cell slew load delta t0 period toggles
	    dict set d rows $inst [dict create cell $cell slew $slew load $load \
		delta $delta t0 $t0 period $period toggles [split $toggles ,]]
	    continue
	}
	if {[string match {\**} $line] || [string trim $line] eq ""} {
	    continue
	}
	if {[string match {+*} $line] && [llength $lines]} {
	    lset lines end "[lindex $lines end] [string range $line 1 end]"
	} else {
	    lappend lines $line
	}
    }
    set op {alters {}}
    foreach line $lines {
	set l [string tolower [join [regexp -all -inline {\S+} $line] " "]]
	if {[regexp {^vdd_(\S+) (\S+) 0 (\S+)$} $l -> id node v]} {
	    dict set d supplies $node [dict create name vdd_$id value [num $v]]
	} elseif {[regexp {^v(\S+) (\S+) 0 dc (\S+) pwl\((.*)\) r=(\S+)$} $l -> name node dc pts r]} {
	    dict set d sources $node [dict create name v$name dc [num $dc] \
		points [lmap x [regexp -all -inline {\S+} $pts] {num $x}] repeat [num $r]]
	} elseif {[regexp {^x(\S+) (.*) (\S+)$} $l -> id nodes sub]} {
	    dict set d insts $id [dict create nodes [split $nodes] subckt $sub]
	} elseif {[regexp {^cl_(\S+) (\S+) 0 (\S+)$} $l -> id node c]} {
	    dict set d caps $id [dict create node $node value [num $c]]
	} elseif {[regexp {^\.meas tran q_(\S+) integ i\((\S+)\) from=(\S+) to=(\S+)$} $l -> id s f t]} {
	    dict set d meas $id [dict create source $s from [num $f] to [num $t]]
	} elseif {[regexp {^tran (\S+) (\S+)$} $l -> s t]} {
	    dict set d tran [dict create step [num $s] stop [num $t]]
	} elseif {[regexp {^option (.*)$} $l -> o]} {
	    dict lappend d options $o
	} elseif {[regexp {^set num_threads=(\S+)$} $l -> k]} {
	    dict set d threads $k
	} elseif {[regexp {^alter v(\S+) dc=(\S+)$} $l -> node v]} {
	    dict set op alters $node [num $v]
	} elseif {$l eq "op"} {
	    dict set op state {}
	    dict set op prints {}
	    dict lappend d ops $op
	    set op {alters {}}
	} elseif {[regexp {^echo "@@state (\d+)"$} $l -> k]} {
	    set ops [dict get $d ops]
	    lset ops end [dict replace [lindex $ops end] state $k]
	    dict set d ops $ops
	} elseif {[regexp {^print (.*)$} $l -> vs] && [llength [dict get $d ops]]} {
	    set ops [dict get $d ops]
	    lset ops end [dict replace [lindex $ops end] prints [split $vs]]
	    dict set d ops $ops
	} elseif {$l ni {.control .endc .end quit {echo "@@done"}}
		&& ![regexp {^\.(include|temp) } $l]} {
	    dict lappend d other $line
	}
    }
    return $d
}

# ::uscal::power::edges --
#
#	The toggles of one input source over a window, from its PWL points
#	(a period repeated from time r = 0).  Arguments: the source
#	(read_deck's sources entry), window start and end (s).  Results: a
#	list of {start end from to} (s, V) of each ramp that starts in the
#	window, in time order, and the level at the window's start:
#	{edges level}.  Errors: a source that does not repeat from 0, or
#	whose points do not rise in time, naming it.

proc ::uscal::power::edges {src w0 w1} {
    set pts [dict get $src points]
    set name [dict get $src name]
    if {[dict get $src repeat] != 0 || [lindex $pts 0] != 0} {
	return -code error "$name: the PWL does not start at 0 and repeat from 0"
    }
    set period [lindex $pts end-1]
    set ramps {}
    foreach {t v} $pts {
	if {[info exists tp]} {
	    if {$t < $tp} {
		return -code error "$name: PWL times fall at $t"
	    }
	    if {$v != $vp} {
		lappend ramps [list $tp $t $vp $v]
	    }
	}
	lassign [list $t $v] tp vp
    }
    set out {}
    set level [lindex $pts 1]
    for {set k [expr {int(floor($w0 / $period))}]} {$k * $period < $w1} {incr k} {
	foreach r $ramps {
	    lassign $r a b from to
	    set a [expr {$a + $k * $period}]
	    set b [expr {$b + $k * $period}]
	    if {$a < $w0} {
		set level $to
	    } elseif {$a < $w1} {
		lappend out [list $a $b $from $to]
	    }
	}
    }
    list $out $level
}

# ::uscal::power::timeline --
#
#	The input states of one instance over a window, from its sources: a
#	state changes at an input's 50 % crossing (the middle of a linear
#	ramp).  Arguments: the deck (read_deck), the instance's input nodes
#	in pin order, window start and end (s).  Results: a list of {t
#	state} (t the change's time, the first the window's start; state an
#	integer, bit i the level of input i).

proc ::uscal::power::timeline {deck nodes w0 w1} {
    variable vdd
    set changes {}
    set state 0
    set i 0
    foreach node $nodes {
	lassign [edges [dict get $deck sources $node] $w0 $w1] es level
	if {$level > $vdd / 2} {
	    set state [expr {$state | (1 << $i)}]
	}
	foreach e $es {
	    lassign $e a b from to
	    lappend changes [list [expr {($a + $b) / 2.0}] $i]
	}
	incr i
    }
    set out [list [list $w0 $state]]
    foreach c [lsort -real -index 0 $changes] {
	lassign $c t i
	set state [expr {$state ^ (1 << $i)}]
	lappend out [list $t $state]
    }
    return $out
}

# ::uscal::power::activity --
#
#	What the deck does in its window, per pin: the SAIF numbers it
#	implies.  Arguments: the deck (read_deck), the design (read_design),
#	cells (name -> cells::load dictionary), the window (s), the SAIF
#	time scale (s).  Results: a dictionary PATH -> {T0 T1 TC} for each
#	port and each INSTANCE/PIN, times in time-scale units rounded to the
#	nearest, and state -> INST -> {STATE seconds ...} (each input state's
#	time in the window).  The output's T1 and TC come from its function
#	over the input states.

proc ::uscal::power::activity {deck design cells w0 w1 ts} {
    set out {}
    set times {}
    dict for {inst d} [dict get $design insts] {
	set c [dict get $cells [dict get $d cell]]
	set ins [::uscal::arcs::inputs $c]
	set nodes [lmap p $ins {dict get $d conns $p}]
	set tl [timeline $deck $nodes $w0 $w1]
	set st {}
	lappend tl [list $w1 {}]
	for {set k 0} {$k < [llength $tl] - 1} {incr k} {
	    lassign [lindex $tl $k] t s
	    if {![dict exists $st $s]} {
		dict set st $s 0.0
	    }
	    dict set st $s [expr {[dict get $st $s] + [lindex $tl $k+1 0] - $t}]
	}
	set tl [lrange $tl 0 end-1]
	dict set times $inst $st
	foreach p [concat $ins [Outputs $c]] {
	    if {$p in $ins} {
		set i [lsearch $ins $p]
		set f [list apply {{i s} {expr {($s >> $i) & 1}}} $i]
	    } else {
		set body [::uscal::function::compile \
		    [dict get $c pins $p function] $ins]
		set f [list apply {{body ins s} {
		    set v {}
		    set k 0
		    foreach q $ins {
			dict set v $q [expr {($s >> $k) & 1}]
			incr k
		    }
		    ::uscal::function::value $body $v
		}} $body $ins]
	    }
	    set t1 0.0
	    set tc 0
	    set prev {}
	    dict for {s sec} $st {
		if {[{*}$f $s]} {
		    set t1 [expr {$t1 + $sec}]
		}
	    }
	    foreach e $tl {
		set v [{*}$f [lindex $e 1]]
		if {$prev ne "" && $v != $prev} {
		    incr tc
		}
		set prev $v
	    }
	    set a [dict create T0 [expr {round(($w1 - $w0 - $t1) / $ts)}] \
		T1 [expr {round($t1 / $ts)}] TC $tc]
	    dict set out $inst/$p $a
	    dict set out [dict get $d conns $p] $a
	}
    }
    dict create nets $out state $times
}

# Outputs --  the output pins of a cell, in pin order.

proc ::uscal::power::Outputs {cell} {
    set out {}
    dict for {pin p} [dict get $cell pins] {
	if {[dict get $p direction] eq "output"} {
	    lappend out $pin
	}
    }
    return $out
}

# ::uscal::power::euler --
#
#	Whether a toggle order walks every edge between the states of n
#	inputs once in each direction and comes back (what makes the
#	stimulus fair: see power_check.sp).  Arguments: the pins in order,
#	the toggles (pin names).  Results: "" or what is wrong.

proc ::uscal::power::euler {pins toggles} {
    set n [llength $pins]
    set state 0
    set seen {}
    foreach p $toggles {
	set i [lsearch -exact $pins $p]
	if {$i < 0} {
	    return "toggles $p, not an input"
	}
	set next [expr {$state ^ (1 << $i)}]
	if {[dict exists $seen $state,$next]} {
	    return "takes the edge from state $state to $next twice"
	}
	dict set seen $state,$next 1
	set state $next
    }
    if {$state != 0} {
	return "ends in state $state, not where it began"
    }
    if {[dict size $seen] != $n * (1 << $n)} {
	return "takes [dict size $seen] of the [expr {$n * (1 << $n)}] edges"
    }
    return ""
}

# ::uscal::power::lint --
#
#	Checks the four inputs against each other.  Arguments: the texts of
#	the deck, design, constraints and activity, and cells (name ->
#	cells::load dictionary).  Results: a list of problems (empty when
#	they agree), each naming the instance, pin or line.  Checked: every
#	instance of the design has a table row of its cell, slew and load
#	as design.sdc sets them on its ports; the row's period is delta
#	times its toggles and the toggles walk every edge of its input
#	states once each way; each input's source ramps at t0 + k * delta
#	(k its place in the order) for slew / 0.6, alternately to vdd and 0;
#	every instance twice (plain, extracted: X<inst>, X<inst>x), its
#	pins on the port's node, its supplies on its own 1.8 V source, its
#	output loaded with the load; the charge measures over one window
#	that is a whole number of every period, after at least the longest
#	period, as long as the SAIF's DURATION; a transient step of at most
#	1 ps, one thread; the DC points with gmin and abstol 1e-18, each
#	state k setting input i at bit i of k mod 2^n and printing every
#	supply; and the SAIF's numbers, every port and instance pin, as the
#	deck's sources make them.

proc ::uscal::power::lint {decktext designtext sdctext saiftext cells} {
    set p {}
    set deck [read_deck $decktext]
    set design [read_design $designtext]
    set sdc [read_sdc $sdctext]
    set saif [read_saif $saiftext]
    foreach l [dict get $deck other] {
	lappend p "deck: a line of no known form: \"$l\""
    }
    set rows [dict get $deck rows]
    set periods {}
    dict for {inst d} [dict get $design insts] {
	lappend p {*}[LintInstance $deck $sdc $cells $inst $d]
	if {[dict exists $rows $inst period]} {
	    lappend periods [expr {[dict get $rows $inst period] * 1e-9}]
	}
    }
    # Rows of instances the design lacks.
    dict for {inst row} $rows {
	if {![dict exists $design insts $inst]} {
	    lappend p "$inst: a table row of no instance of the design"
	}
    }
    lassign [LintWindow $deck $saif $periods] problems w0 w1
    lappend p {*}$problems
    lappend p {*}[LintPoints $deck $design $cells]
    lappend p {*}[LintActivity $deck $design $saif $cells $w0 $w1]
    return $p
}

# LintInstance --
#
#	lint's checks of one instance of the design: its table row against
#	design.sdc, its toggle order, its sources, both variants' instance
#	lines, supplies, loads and charge measures.  Arguments: the deck
#	(read_deck), the constraints (read_sdc), cells, the instance and
#	its design.v dictionary (read_design).  Results: a list of problems.

proc ::uscal::power::LintInstance {deck sdc cells inst d} {
    variable vdd
    set p {}
    set rows [dict get $deck rows]
    set cell [dict get $d cell]
    if {![dict exists $rows $inst]} {
	lappend p "$inst: no table row"
	return $p
    }
    set row [dict get $rows $inst]
    set c [dict get $cells $cell]
    set ins [::uscal::arcs::inputs $c]
    set outs [Outputs $c]
    if {[dict get $row cell] ne $cell} {
	lappend p "$inst: row cell [dict get $row cell], design $cell"
    }
    # Each input's slew and each output's load, as the SDC sets them.
    foreach {pins key col} [list $ins transition slew $outs load load] {
	foreach pin $pins {
	    set port [dict get $d conns $pin]
	    if {![dict exists $sdc $key $port]
		    || ![Same [dict get $sdc $key $port] [dict get $row $col]]} {
		lappend p "$inst: $col [dict get $row $col], design.sdc sets\
		    [expr {[dict exists $sdc $key $port] ? [dict get $sdc $key $port] : "none"}] on $port"
	    }
	}
    }
    set toggles [dict get $row toggles]
    set delta [expr {[dict get $row delta] * 1e-9}]
    set t0 [expr {[dict get $row t0] * 1e-9}]
    set period [expr {[dict get $row period] * 1e-9}]
    if {![Same $period [expr {$delta * [llength $toggles]}]]} {
	lappend p "$inst: period [dict get $row period] ns, not delta times\
	    [llength $toggles] toggles"
    }
    set why [euler $ins $toggles]
    if {$why ne ""} {
	lappend p "$inst: the toggle order $why"
    }
    # The sources, ramp by ramp against the order.
    set ramp [expr {[dict get $row slew] * 1e-9 / 0.6}]
    foreach pin $ins {
	set port [dict get $d conns $pin]
	if {![dict exists $deck sources $port]} {
	    lappend p "$inst pin $pin: no source on node $port"
	    continue
	}
	set src [dict get $deck sources $port]
	set want [list 0.0 0.0]
	set level 0.0
	set k 0
	foreach t $toggles {
	    if {$t eq $pin} {
		set a [expr {$t0 + $k * $delta}]
		set to [expr {$level == 0 ? $vdd : 0.0}]
		lappend want $a $level [expr {$a + $ramp}] $to
		set level $to
	    }
	    incr k
	}
	lappend want $period 0.0
	set have [dict get $src points]
	set last -1
	foreach {t v} $have {
	    if {$t < $last} {
		lappend p "$inst pin $pin: PWL time $t after $last: the\
		    period ends inside a ramp"
		break
	    }
	    set last $t
	}
	if {[llength $have] != [llength $want]} {
	    lappend p "$inst pin $pin: [expr {[llength $have] / 2}] PWL points,\
		the order makes [expr {[llength $want] / 2}]"
	} else {
	    # Point by point; a ramp's length against slew / 0.6.
	    foreach {ht hv} $have {wt wv} $want {
		if {![Same $ht $wt] || ![Same $hv $wv]} {
		    lappend p "$inst pin $pin: PWL point ($ht, $hv), the order makes ($wt, $wv)"
		    break
		}
	    }
	    foreach {a av b bv} [lrange $have 2 end-2] {
		if {![Same [expr {$b - $a}] $ramp]} {
		    lappend p "$inst pin $pin: a ramp of [expr {$b - $a}] s at $a s,\
			slew / 0.6 is $ramp s"
		    break
		}
	    }
	}
	if {[dict get $src repeat] != 0 || [dict get $src dc] != 0} {
	    lappend p "$inst pin $pin: the source must be dc 0 and repeat from 0"
	}
    }
    # The instances, supplies and loads of both variants.
    foreach v {{} x} {
	set id $inst$v
	set sub [expr {$v eq "x" ? "${cell}_x" : $cell}]
	if {![dict exists $deck insts $id]} {
	    lappend p "$inst: no instance x$id"
	    continue
	}
	set xi [dict get $deck insts $id]
	if {[dict get $xi subckt] ne $sub} {
	    lappend p "x$id: subcircuit [dict get $xi subckt], expected $sub"
	}
	set ports [dict get $c ports]
	if {[llength [dict get $xi nodes]] != [llength $ports]} {
	    lappend p "x$id: [llength [dict get $xi nodes]] nodes for the ports $ports"
	    continue
	}
	set supply vdd_$id
	set outnode {}
	foreach port $ports node [dict get $xi nodes] {
	    if {[dict exists $c pg_pins $port]} {
		set want [expr {[dict get $c pg_pins $port] in {primary_power nwell}
		    ? $supply : 0}]
	    } elseif {$port in $ins} {
		set want [dict get $d conns $port]
	    } else {
		set outnode $node
		if {[dict exists $deck sources $node] || $node eq "0"
			|| [dict exists $deck supplies $node]} {
		    lappend p "x$id: output $port on a driven node $node"
		}
		continue
	    }
	    if {$node ne $want} {
		lappend p "x$id: port $port on $node, expected $want"
	    }
	}
	if {![dict exists $deck supplies $supply]
		|| [dict get $deck supplies $supply value] != $vdd} {
	    lappend p "x$id: no $vdd V source Vdd_$id on $supply"
	}
	if {![dict exists $deck caps $id]
		|| [dict get $deck caps $id node] ne $outnode
		|| ![Same [dict get $deck caps $id value] [expr {[dict get $row load] * 1e-12}]]} {
	    lappend p "x$id: no load Cl_$id of [dict get $row load] pF on its output"
	}
	if {![dict exists $deck meas $id]
		|| [dict get $deck meas $id source] ne "vdd_$id"} {
	    lappend p "x$id: no measure q_$id of its supply's charge"
	}
    }
    return $p
}

# LintWindow --
#
#	lint's checks of the charge measures' window (one window, as long
#	as the activity's DURATION, a whole number of every period, after
#	the longest) and of the transient.  Arguments: the deck, the
#	activity, the instances' periods (s).  Results: {problems w0 w1}.

proc ::uscal::power::LintWindow {deck saif periods} {
    variable exact
    variable max_step
    set p {}
    set windows [lsort -unique [lmap {id m} [dict get $deck meas] {
	list [dict get $m from] [dict get $m to]
    }]]
    set span [expr {[dict get $saif duration] * [dict get $saif timescale]}]
    if {[llength $windows] != 1} {
	lappend p "deck: the charge measures have [llength $windows] windows"
	set w0 0.0
	set w1 $span
    } else {
	lassign [lindex $windows 0] w0 w1
	if {![Same [expr {$w1 - $w0}] $span]} {
	    lappend p "deck: window of [expr {$w1 - $w0}] s, activity.saif's DURATION $span s"
	}
	foreach per $periods {
	    foreach w [list $w0 $w1] {
		set k [expr {$w / $per}]
		if {abs($k - round($k)) > $exact} {
		    lappend p "deck: window end $w s is no whole number of the period $per s"
		}
	    }
	}
	if {[llength $periods] && $w0 < [tcl::mathfunc::max {*}$periods] * (1 - $exact)} {
	    lappend p "deck: the window starts before every instance has run a whole period"
	}
    }
    if {[dict get $deck tran] eq "" || [dict get $deck tran step] > $max_step * (1 + $exact)
	    || [dict get $deck tran stop] < $w1} {
	lappend p "deck: tran must step at most 1 ps and run to the window's end"
    }
    if {[dict get $deck threads] ne "1"} {
	lappend p "deck: no set num_threads=1"
    }
    list $p $w0 $w1
}

# LintPoints --
#
#	lint's checks of the DC points: gmin and abstol 1e-18, 2^n of them
#	for the largest n, point k holding input i of each instance at bit
#	i of k mod 2^n and printing every supply.  Results: a list of
#	problems.

proc ::uscal::power::LintPoints {deck design cells} {
    variable vdd
    set p {}
    if {"gmin=1e-18 abstol=1e-18" ni [dict get $deck options]} {
	lappend p "deck: no option gmin=1e-18 abstol=1e-18 for the DC points"
    }
    set nmax 0
    dict for {inst d} [dict get $design insts] {
	set n [llength [::uscal::arcs::inputs [dict get $cells [dict get $d cell]]]]
	set nmax [expr {max($nmax, $n)}]
    }
    set ops [dict get $deck ops]
    if {[llength $ops] != (1 << $nmax)} {
	lappend p "deck: [llength $ops] DC points, expected [expr {1 << $nmax}]"
    }
    set supplies [lsort [lmap s [dict keys [dict get $deck supplies]] {string cat $s #branch}]]
    set k 0
    foreach op $ops {
	if {[dict get $op state] ne $k} {
	    lappend p "deck: DC point $k says state [dict get $op state]"
	}
	set level {}
	dict for {inst d} [dict get $design insts] {
	    set ins [::uscal::arcs::inputs [dict get $cells [dict get $d cell]]]
	    set s [expr {$k % (1 << [llength $ins])}]
	    set i 0
	    foreach pin $ins {
		dict set level [dict get $d conns $pin] [expr {($s >> $i) & 1 ? $vdd : 0.0}]
		incr i
	    }
	}
	if {[lsort -stride 2 [dict get $op alters]] ne [lsort -stride 2 $level]} {
	    lappend p "deck: DC point $k sets [dict get $op alters], state $k is $level"
	}
	if {[lsort [dict get $op prints]] ne $supplies} {
	    lappend p "deck: DC point $k prints [dict get $op prints], not every supply"
	}
	incr k
    }
    return $p
}

# LintActivity --
#
#	lint's check of activity.saif against the activity the deck's
#	sources make in the window w0 .. w1 (activity): every port and
#	instance pin, T0, T1 and TC equal, no X, Z or B time, no net of
#	no pin, the scope the design's top.  Results: a list of problems.

proc ::uscal::power::LintActivity {deck design saif cells w0 w1} {
    set p {}
    if {[catch {activity $deck $design $cells $w0 $w1 [dict get $saif timescale]} act]} {
	lappend p "deck: $act"
	return $p
    }
    dict for {path a} [dict get $act nets] {
	if {![dict exists $saif nets $path]} {
	    lappend p "activity.saif: no net $path"
	    continue
	}
	set s [dict get $saif nets $path]
	foreach key {T0 T1 TC} {
	    if {![dict exists $s $key] || [dict get $s $key] != [dict get $a $key]} {
		lappend p "activity.saif: $path $key\
		    [expr {[dict exists $s $key] ? [dict get $s $key] : "none"}],\
		    the deck makes [dict get $a $key]"
	    }
	}
	foreach key {TX TZ TB} {
	    if {[dict exists $s $key] && [dict get $s $key] != 0} {
		lappend p "activity.saif: $path $key [dict get $s $key], the deck has none"
	    }
	}
    }
    dict for {path s} [dict get $saif nets] {
	if {![dict exists $act nets $path]} {
	    lappend p "activity.saif: net $path is no pin of the design"
	}
    }
    if {[dict get $saif scope] ne [dict get $design top]} {
	lappend p "activity.saif: scope [dict get $saif scope], design [dict get $design top]"
    }
    return $p
}

# Same --  whether two numbers agree to the literal precision.

proc ::uscal::power::Same {a b} {
    variable exact
    expr {abs($a - $b) <= $exact * max(abs($a), abs($b)) + 1e-30}
}

# ::uscal::power::parse --
#
#	What ngspice printed for the deck.  Results: {charge {ID q ...}
#	leak {K {ID current ...} ...}} (C and A as printed, ID in lower
#	case, K the DC point's state).

proc ::uscal::power::parse {text} {
    set charge {}
    set leak {}
    set k {}
    foreach line [split $text \n] {
	if {[regexp {^\s*q_(\w+)\s+=\s+(\S+)} $line -> id v] && [string is double -strict $v]} {
	    dict set charge [string tolower $id] $v
	} elseif {[regexp {^@@state (\d+)} $line -> k]} {
	} elseif {$k ne "" && [regexp {^vdd_(\w+)#branch = (\S+)} $line -> id v]
		&& [string is double -strict $v]} {
	    dict set leak $k [string tolower $id] $v
	}
    }
    dict create charge $charge leak $leak
}

# ::uscal::power::spice --
#
#	ngspice's figures per instance and variant.  Arguments: the deck
#	(read_deck), the design (read_design), the activity (read_saif),
#	cells, the parsed output (parse).  Results: {values errors}: values
#	maps INST -> plain|extracted -> {internal W leakage W leakage_time W
#	energy J switching J transitions N window s}; errors lists what is
#	missing, naming instance and measure.  The window is the charge
#	measures'.

proc ::uscal::power::spice {deck design saif cells res} {
    variable vdd
    lassign [lindex [lmap {id m} [dict get $deck meas] {
	list [dict get $m from] [dict get $m to]
    }] 0] w0 w1
    set T [expr {$w1 - $w0}]
    set act [activity $deck $design $cells $w0 $w1 [dict get $saif timescale]]
    set values {}
    set errors {}
    dict for {inst d} [dict get $design insts] {
	set c [dict get $cells [dict get $d cell]]
	set ins [::uscal::arcs::inputs $c]
	set out [lindex [Outputs $c] 0]
	set n [llength $ins]
	# Each input's duty from the activity file, on the instance's pin.
	set duty {}
	foreach pin $ins {
	    set s [dict get $saif nets $inst/$pin]
	    lappend duty [expr {double([dict get $s T1]) / [dict get $saif duration]}]
	}
	set N [dict get $saif nets $inst/$out TC]
	set times [dict get $act state $inst]
	foreach v {{} x} variant {plain extracted} {
	    set id $inst$v
	    set leakState {}
	    for {set s 0} {$s < (1 << $n)} {incr s} {
		if {![dict exists $res leak $s $id]} {
		    lappend errors "$inst ($variant): no supply current at DC point $s"
		    continue
		}
		dict set leakState $s [expr {-$vdd * [dict get $res leak $s $id]}]
	    }
	    if {![dict exists $res charge $id]} {
		lappend errors "$inst ($variant): no charge measure q_$id"
		continue
	    }
	    if {[dict size $leakState] != (1 << $n)} {
		continue
	    }
	    set pw 0.0
	    set pt 0.0
	    dict for {s p} $leakState {
		set w 1.0
		set i 0
		foreach dy $duty {
		    set w [expr {$w * (($s >> $i) & 1 ? $dy : 1.0 - $dy)}]
		    incr i
		}
		set pw [expr {$pw + $w * $p}]
		set tt [expr {[dict exists $times $s] ? [dict get $times $s] : 0.0}]
		set pt [expr {$pt + $tt / $T * $p}]
	    }
	    set load [dict get $deck caps $id value]
	    set e [expr {-$vdd * [dict get $res charge $id]}]
	    set sw [expr {0.5 * $load * $vdd * $vdd * $N}]
	    dict set values $inst $variant [dict create \
		internal [expr {($e - $sw - $pt * $T) / $T}] \
		leakage $pw leakage_time $pt energy $e switching $sw \
		transitions $N window $T]
	}
    }
    list $values $errors
}

# ::uscal::power::sta --
#
#	OpenSTA's report_power of the design on libraries.  Arguments: run
#	folder, the Liberty files.  Results: {values problems}: values maps
#	INST -> {cell C internal W switching W leakage W total W}; problems
#	lists OpenSTA's warnings and errors, and pins read_saif left
#	unannotated.

proc ::uscal::power::sta {workdir libs} {
    set design [read_design [::uscal::util::readfile [path design]]]
    lassign [::uscal::sta::run $workdir power.tcl [dict create uscal_libs $libs \
	uscal_netlist [path design] uscal_top [dict get $design top] \
	uscal_sdc [path sdc] uscal_saif [path saif] \
	uscal_scope [dict get $design top]]] out problems
    if {[regexp -line {^\s*unannotated\s+(\d+)} $out -> k] && $k > 0} {
	lappend problems "read_saif left $k pins unannotated"
    }
    set values {}
    foreach {- inst cell} [regexp -all -inline -line {^@@cell (\S+) (\S+)$} $out] {
	dict set values $inst cell $cell
    }
    foreach {- a b c t inst} [regexp -all -inline -line \
	    {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $out] {
	if {[dict exists $values $inst] && [string is double -strict $a]} {
	    dict set values $inst internal $a
	    dict set values $inst switching $b
	    dict set values $inst leakage $c
	    dict set values $inst total $t
	}
    }
    dict for {inst v} $values {
	if {![dict exists $v internal]} {
	    lappend problems "report_power printed no row for $inst"
	}
    }
    list $values $problems
}

# ::uscal::power::within --
#
#	The gate.  Arguments: ngspice's figure and OpenSTA's.  Results: ""
#	when OpenSTA's lies within 10 % of ngspice's, else how far
#	("+12.34 %, limit 10 %").

proc ::uscal::power::within {ref value} {
    variable tol
    set rel [expr {$ref != 0 ? ($value - $ref) / abs($ref) : Inf}]
    expr {abs($rel) <= $tol ? "" : [format "%+.2f %%, limit %g %%" \
	[expr {100 * $rel}] [expr {100 * $tol}]]}
}

# ::uscal::power::compare --
#
#	OpenSTA against ngspice for one variant.  Arguments: OpenSTA's
#	values (sta), ngspice's (spice), the variant.  Results: {failures
#	rows}: failures lists messages naming instance, cell, quantity, both
#	figures and the error (a zero or missing OpenSTA figure fails too);
#	rows a list of {inst cell sta_internal spice_internal err_internal
#	sta_leakage spice_leakage err_leakage spice_leakage_time}, errors as
#	fractions.

proc ::uscal::power::compare {sta spice variant} {
    set failures {}
    set rows {}
    dict for {inst s} $spice {
	if {![dict exists $s $variant]} {
	    continue
	}
	set n [dict get $s $variant]
	if {![dict exists $sta $inst internal]} {
	    lappend failures "$inst ($variant): OpenSTA reported no power"
	    continue
	}
	set o [dict get $sta $inst]
	set cell [dict get $o cell]
	set row [list $inst $cell]
	foreach q {internal leakage} {
	    set a [dict get $o $q]
	    set b [dict get $n $q]
	    set e [expr {$b != 0 ? ($a - $b) / abs($b) : Inf}]
	    lappend row $a $b $e
	    if {$a <= 0} {
		lappend failures [format "%s %s (%s): %s power OpenSTA %.4g W, not above 0" \
		    $inst $cell $variant $q $a]
		continue
	    }
	    set why [within $b $a]
	    if {$why ne ""} {
		lappend failures [format "%s %s (%s): %s power OpenSTA %.4g W, ngspice %.4g W: %s" \
		    $inst $cell $variant $q $a $b $why]
	    }
	}
	lappend row [dict get $n leakage_time]
	lappend rows $row
    }
    list $failures $rows
}

# ::uscal::power::format_rows --  compare's rows as lines of a table.

proc ::uscal::power::format_rows {rows} {
    set out [list [format "%-4s %-12s %12s %12s %8s %12s %12s %8s %12s" inst cell \
	sta_int_W spice_int_W err sta_leak_W spice_leak_W err leak_time_W]]
    foreach r $rows {
	lassign $r inst cell ai bi ei al bl el lt
	lappend out [format "%-4s %-12s %12.5g %12.5g %+7.2f%% %12.5g %12.5g %+7.2f%% %12.5g" \
	    $inst $cell $ai $bi [expr {100 * $ei}] $al $bl [expr {100 * $el}] $lt]
    }
    return $out
}

# ::uscal::power::scale_internal --
#
#	A library tree with every internal_power table of one cell (its
#	output and input pins) times factor.  Arguments: tree, cell name,
#	factor.  Results: the new tree.  Errors: no such cell, or a cell
#	without internal power.

proc ::uscal::power::scale_internal {tree cell factor} {
    set found 0
    set kids {}
    foreach kid [lindex $tree 3] {
	if {[lindex $kid 0] eq "group" && [lindex $kid 1] eq "cell"
		&& [lindex $kid 2 0] eq $cell} {
	    set ck {}
	    foreach pin [lindex $kid 3] {
		if {[lindex $pin 0] eq "group" && [lindex $pin 1] eq "pin"} {
		    set pk {}
		    foreach g [lindex $pin 3] {
			if {[lindex $g 0] eq "group" && [lindex $g 1] eq "internal_power"} {
			    set g [ScaleTables $g $factor]
			    incr found
			}
			lappend pk $g
		    }
		    lset pin 3 $pk
		}
		lappend ck $pin
	    }
	    lset kid 3 $ck
	}
	lappend kids $kid
    }
    if {!$found} {
	return -code error "no internal_power in cell $cell"
    }
    lset tree 3 $kids
    return $tree
}

# ScaleTables --  an internal_power group with its tables' values times factor.

proc ::uscal::power::ScaleTables {group factor} {
    set kids {}
    foreach t [lindex $group 3] {
	if {[lindex $t 0] eq "group" && [lindex $t 1] in {rise_power fall_power power}} {
	    set tk {}
	    foreach a [lindex $t 3] {
		if {[lindex $a 0] eq "complex" && [lindex $a 1] eq "values"} {
		    lset a 2 [lmap row [::uscal::liberty::table_values $t] {
			join [lmap x $row {format %.10g [expr {$x * $factor}]}] ", "
		    }]
		}
		lappend tk $a
	    }
	    lset t 3 $tk
	}
	lappend kids $t
    }
    lset group 3 $kids
    return $group
}
