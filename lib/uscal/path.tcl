# path.tcl --
#
#	A small circuit of library cells between port "in" and port "out":
#	the same circuit as a transistor-level ngspice deck and as a Verilog
#	netlist for OpenSTA, so that the two delays can be compared.
#
#	A circuit is a dictionary {name insts}, insts a list of {inst cell
#	conns}, conns a dictionary pin -> net: "in", "out", an internal net
#	name, or a constant 1'b0 / 1'b1.  A path of cells in series is built
#	from its stages (arc dictionaries of arcs.tcl: cell, related, pin,
#	side), stage k driving stage k+1, side inputs tied to their levels.

namespace eval ::uscal::path {}

# ::uscal::path::stage --
#
#	The arc of a cell (see arcs.tcl) with a related pin and a `when'
#	("" takes the first sensitising state).  Errors name cell and arc.

proc ::uscal::path::stage {cell related {when ""}} {
    foreach a [::uscal::arcs::of_cell $cell] {
	if {[dict get $a related] eq $related
		&& ($when eq "" || [dict get $a when] eq $when)} {
	    return $a
	}
    }
    return -code error "path: cell [dict get $cell name] has no arc from\
	$related[expr {$when eq {} ? {} : " when $when"}]"
}

# ::uscal::path::chain --
#
#	The circuit of stages in series: nets in, n1, ..., out.

proc ::uscal::path::chain {name stages} {
    set n [llength $stages]
    set nets [list in]
    for {set k 1} {$k < $n} {incr k} {
	lappend nets n$k
    }
    lappend nets out
    set insts {}
    set k 0
    foreach st $stages {
	set conns [dict create [dict get $st related] [lindex $nets $k] \
	    [dict get $st pin] [lindex $nets $k+1]]
	dict for {pin v} [dict get $st side] {
	    dict set conns $pin 1'b$v
	}
	lappend insts [list u$k [dict get $st cell] $conns]
	incr k
    }
    dict create name $name insts $insts
}

# ::uscal::path::describe --  one line naming the circuit's instances.

proc ::uscal::path::describe {circuit} {
    join [lmap i [dict get $circuit insts] {
	lassign $i inst cell conns
	format "%s %s (%s)" $inst $cell [join [lmap {p n} $conns {format %s=%s $p $n}] " "]
    }] ", "
}

# ::uscal::path::verilog --
#
#	The circuit's Verilog netlist (templates/path.v), top module name
#	the circuit's name.

proc ::uscal::path::verilog {circuit} {
    set wires {}
    set insts {}
    foreach i [dict get $circuit insts] {
	lassign $i inst cell conns
	set c {}
	dict for {pin net} $conns {
	    lappend c ".$pin\($net)"
	    if {$net ni {in out} && ![string match 1'b* $net] && $net ni $wires} {
		lappend wires $net
	    }
	}
	lappend insts "  $cell $inst ([join $c {, }]);"
    }
    ::uscal::util::fill [::uscal::util::template path.v] [dict create \
	DESCRIPTION [describe $circuit] TOP [dict get $circuit name] \
	WIRES [join [lmap w $wires {format "  wire %s;" $w}] \n] \
	INSTANCES [join $insts \n]] path.v
}

# ::uscal::path::response --
#
#	The output level for a low and a high input, from the cells'
#	functions evaluated in order of the instances (each instance's
#	inputs driven by the port, constants or earlier instances).
#	Results: {out_for_0 out_for_1}.  Errors: an instance that reads a
#	net nothing drove yet, naming it.

proc ::uscal::path::response {circuit cells} {
    lmap vin {0 1} {
	set nets [dict create in $vin 1'b0 0 1'b1 1]
	foreach i [dict get $circuit insts] {
	    lassign $i inst cell conns
	    set c [dict get $cells $cell]
	    set state {}
	    foreach p [::uscal::arcs::inputs $c] {
		set net [dict get $conns $p]
		if {![dict exists $nets $net]} {
		    return -code error "path [dict get $circuit name]: $inst\
			reads net $net before anything drives it"
		}
		dict set state $p [dict get $nets $net]
	    }
	    dict for {pin p} [dict get $c pins] {
		if {[dict exists $p function] && [dict exists $conns $pin]} {
		    dict set nets [dict get $conns $pin] [::uscal::function::value \
			[::uscal::function::compile [dict get $p function] {}] $state]
		}
	    }
	}
	dict get $nets out
    }
}

# ::uscal::path::spice --
#
#	The circuit's ngspice deck (templates/path.sp, path_point.sp).
#	Arguments: kit, conditions, cells (dictionary name -> cell
#	dictionary), circuit, and a list of points {slew load} (input slew
#	and output load in library units), each two transients: the input
#	rises at t0 from the circuit's DC state with it low, then falls from
#	the DC state with it high; each window is two input ramps and, for
#	every instance in turn, the settle time its load is given
#	(path::Settle), and its step that of a grid point with no load
#	(deck::time_step of the kit's settle_base): every edge inside is
#	an instance's, none slower than a lone cell's.

proc ::uscal::path::spice {kit cond cells circuit points} {
    set vdd [::uscal::deck::volts $cond vdd]
    set insts {}
    set netlists {}
    foreach i [dict get $circuit insts] {
	lassign $i inst cell conns
	set c [dict get $cells $cell]
	if {[dict get $c netlist] ni $netlists} {
	    lappend netlists [dict get $c netlist]
	}
	set nodes {}
	foreach p [dict get $c ports] {
	    if {[dict exists $c pg_pins $p]} {
		lappend nodes [::uscal::cells::supply_node [dict get $c pg_pins $p]]
	    } elseif {[dict exists $conns $p]} {
		switch -- [set net [dict get $conns $p]] {
		    1'b0 { lappend nodes 0 }
		    1'b1 { lappend nodes vdd }
		    default { lappend nodes n_$net }
		}
	    } else {
		lappend nodes n_${inst}_$p
	    }
	}
	lappend insts "X$inst [join $nodes] $cell"
    }
    lassign [response $circuit $cells] lo hi
    if {$lo == $hi} {
	return -code error "path [dict get $circuit name]: out does not follow in"
    }
    set t0 $::uscal::deck::t0
    set v [::uscal::deck::common $kit $cond [dict get $cells [lindex [dict get $circuit insts] 0 1]]]
    dict unset v CELL
    dict unset v NETLIST
    dict set v DESCRIPTION [describe $circuit]
    dict set v NETLISTS [join [lmap x $netlists {string trim $x}] \n\n]
    dict set v T0 $t0
    dict set v INSTANCES [join $insts \n]
    set tpl [::uscal::util::template path_point.sp]
    set blocks {}
    set i 0
    foreach pt $points {
	lassign $pt slew load
	set rr [::uscal::deck::ramp $cond $slew rise]
	set rf [::uscal::deck::ramp $cond $slew fall]
	set tedge [expr {2 * max($rr, $rf)
	    + [Settle $kit $cond $cells $circuit [expr {$load * [dict get $cond cap_scale]}]]}]
	set p [dict create I $i SLEW $slew LOAD $load VDD $vdd T0 $t0 \
	    RAMP_R [format %.6e $rr] RAMP_F [format %.6e $rf] \
	    PW [format %.6e [expr {2 * ($t0 + $tedge)}]] \
	    PERIOD [format %.6e [expr {4 * ($t0 + $tedge)}]] \
	    CL [format %.6e [expr {$load * [dict get $cond cap_scale]}]] \
	    TSTEP [format %.3e [::uscal::deck::time_step $kit [dict get $kit settle_base]]] \
	    TSTOP [format %.6e [expr {$t0 + $tedge}]] \
	    VIN_R [::uscal::deck::volts $cond in_rise] \
	    VIN_F [::uscal::deck::volts $cond in_fall] \
	    OUT_R [expr {$hi ? "rise" : "fall"}] \
	    OUT_F [expr {$hi ? "fall" : "rise"}]]
	foreach e {R F} {
	    set th [expr {[dict get $p OUT_$e] eq "rise" ? "out_rise" : "out_fall"}]
	    dict set p VOUT_$e [::uscal::deck::volts $cond $th]
	}
	lappend blocks [::uscal::util::fill $tpl $p path_point.sp]
	incr i
    }
    dict set v POINTS [join $blocks \n]
    ::uscal::util::fill [::uscal::util::template path.sp] $v path.sp
}

# Settle --
#
#	The settle time (s) of a circuit's instances one after the other,
#	each given what char gives a grid point of its load
#	(deck::edge_time less the ramps: the kit's settle_base, and its
#	settle_at_max_load in the share of its grid's largest load that it
#	drives).  An instance's load is the circuit's output load (F) on
#	out and, on any net, the capacitance of every input pin it drives,
#	as the twin's Liberty gives it; its grid, that of the twin's table
#	of the arc from the input it is driven at.  Errors: as char::grid.

proc ::uscal::path::Settle {kit cond cells circuit outload} {
    set cname [dict get $cond corner]
    set scale [dict get $cond cap_scale]
    set insts [dict get $circuit insts]
    set total 0.0
    foreach i $insts {
	lassign $i inst cname_ conns
	set c [dict get $cells $cname_]
	foreach arc [::uscal::arcs::of_cell $c] {
	    set pin [dict get $arc pin]
	    if {![dict exists $conns $pin] || ![dict exists $conns [dict get $arc related]]
		    || [string match 1'b* [dict get $conns [dict get $arc related]]]} {
		continue
	    }
	    set net [dict get $conns $pin]
	    set load [expr {$net eq "out" ? $outload : 0.0}]
	    foreach j $insts {
		lassign $j - jcell jconns
		set jc [dict get $cells $jcell]
		set twin [::uscal::kit::twin_cell $kit $cname [dict get $jc twin]]
		foreach q [::uscal::arcs::inputs $jc] {
		    if {[dict exists $jconns $q] && [dict get $jconns $q] eq $net} {
			set cap [::uscal::liberty::attr_value \
			    [::uscal::liberty::find_path $twin pin $q] capacitance]
			set load [expr {$load + $cap * $scale}]
		    }
		}
	    }
	    set maxload [expr {[lindex [::uscal::char::grid $kit $cname $c $arc] 2 end] * $scale}]
	    # edge_time with no ramp: the settle time alone.
	    set total [expr {$total + [::uscal::deck::edge_time $kit 0.0 $load $maxload]}]
	    # One arc per instance: the one from the input the circuit
	    # drives it at.
	    break
	}
    }
    return $total
}

# ::uscal::path::delays --
#
#	The delays that a path deck's run printed for its point i, in
#	library time units: a dictionary rise|fall (the input's edge) ->
#	delay.

proc ::uscal::path::delays {cond text i where} {
    set res [::uscal::measure::parse $text]
    if {![dict exists $res $i]} {
	return -code error "$where: ngspice printed no result for point $i"
    }
    set ts [dict get $cond time_scale]
    dict create \
	rise [expr {[::uscal::measure::value $res $i delay_r $where] / $ts}] \
	fall [expr {[::uscal::measure::value $res $i delay_f $where] / $ts}]
}

# ::uscal::path::within --
#
#	The gate of a path delay from STA against ngspice: |sta - spice|
#	within 10 % of spice (the statement's bound over whole timed
#	paths).  Results: {pass relative_error}.

proc ::uscal::path::within {sta spice} {
    set e [expr {($sta - $spice) / abs($spice)}]
    list [expr {abs($e) <= 0.10}] $e
}
