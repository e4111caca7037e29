# path.tcl --
#
#	A path of library cells in series, from port "in" to port "out":
#	the same path as a transistor-level ngspice deck and as a Verilog
#	netlist for OpenSTA, so that the two delays can be compared.  A path
#	is a list of stages, each an arc dictionary of arcs.tcl (cell,
#	related, pin, timing_sense, side); stage k drives stage k+1.

namespace eval ::uscal::path {}

# ::uscal::path::stages --
#
#	The stages of a path through the first arc of each cell named.
#	Arguments: cells (cell dictionaries, in path order).

proc ::uscal::path::stages {cells} {
    lmap cell $cells {
	lindex [::uscal::arcs::of_cell $cell] 0
    }
}

# Nodes --
#
#	Node names around n stages: in, n1, ..., n(n-1), out.

proc ::uscal::path::Nodes {n} {
    set nodes [list in]
    for {set k 1} {$k < $n} {incr k} {
	lappend nodes n$k
    }
    lappend nodes out
}

# ::uscal::path::verilog --
#
#	The path's Verilog netlist (templates/path.v).  Side inputs are tied
#	with 1'b0 and 1'b1.

proc ::uscal::path::verilog {top stages} {
    set nodes [Nodes [llength $stages]]
    set wires [lmap n [lrange $nodes 1 end-1] {format "  wire %s;" $n}]
    set insts {}
    set k 0
    foreach st $stages {
	set conns [list ".[dict get $st related]([lindex $nodes $k])" \
	    ".[dict get $st pin]([lindex $nodes $k+1])"]
	dict for {pin v} [dict get $st side] {
	    lappend conns ".$pin\(1'b$v)"
	}
	lappend insts "  [dict get $st cell] u$k ([join $conns {, }]);"
	incr k
    }
    ::uscal::util::fill [::uscal::util::template path.v] [dict create \
	DESCRIPTION [Describe $stages] TOP $top \
	WIRES [join $wires \n] INSTANCES [join $insts \n]] path.v
}

proc ::uscal::path::Describe {stages} {
    join [lmap st $stages {
	format "%s %s->%s" [dict get $st cell] [dict get $st related] [dict get $st pin]
    }] ", "
}

# ::uscal::path::spice --
#
#	The path's ngspice deck (templates/path.sp).  Arguments: kit,
#	conditions, cells (dictionary name -> cell dictionary), stages, input
#	slew and output load in library units.

proc ::uscal::path::spice {kit cond cells stages slew load} {
    set vdd [dict get $cond vdd]
    set nodes [Nodes [llength $stages]]
    set insts {}
    set sides {}
    set netlists {}
    set inverting 0
    set k 0
    foreach st $stages {
	set cell [dict get $cells [dict get $st cell]]
	if {[dict get $cell netlist] ni $netlists} {
	    lappend netlists [dict get $cell netlist]
	}
	set conn {}
	foreach p [dict get $cell ports] {
	    if {[dict exists $cell pg_pins $p]} {
		lappend conn [::uscal::cells::supply_node [dict get $cell pg_pins $p]]
	    } elseif {$p eq [dict get $st related]} {
		lappend conn n_[lindex $nodes $k]
	    } elseif {$p eq [dict get $st pin]} {
		lappend conn n_[lindex $nodes $k+1]
	    } elseif {[dict exists $st side $p]} {
		lappend conn [expr {[dict get $st side $p] ? "vdd" : "0"}]
	    } else {
		lappend conn n_u${k}_$p
	    }
	}
	lappend insts "Xu$k [join $conn] [dict get $st cell]"
	if {[dict get $st timing_sense] eq "negative_unate"} {
	    set inverting [expr {!$inverting}]
	} elseif {[dict get $st timing_sense] ne "positive_unate"} {
	    return -code error "path [Describe $stages]: stage $k is\
		[dict get $st timing_sense]; only unate stages are timed"
	}
	incr k
    }
    set ramp [::uscal::deck::ramp $cond $slew]
    set cl [expr {$load * [dict get $cond cap_scale]}]
    set tedge [expr {[llength $stages] * [::uscal::deck::edge_time $kit $ramp $cl]}]
    set t0 $::uscal::deck::t0
    set v [::uscal::deck::common $kit $cond [dict get $cells [dict get [lindex $stages 0] cell]]]
    dict unset v CELL
    dict unset v NETLIST
    dict set v DESCRIPTION [Describe $stages]
    dict set v NETLISTS [join [lmap n $netlists {string trim $n}] \n\n]
    dict set v T0 $t0
    dict set v RAMP [format %.6e $ramp]
    dict set v PW [format %.6e [expr {$tedge - $ramp}]]
    dict set v PERIOD [format %.6e [expr {4 * $tedge}]]
    dict set v SIDES ""
    dict set v INSTANCES [join $insts \n]
    dict set v CL [format %.6e $cl]
    dict set v TSTEP [dict get $kit time_step]
    dict set v TSTOP [format %.6e [expr {2 * $t0 + 2 * $tedge}]]
    dict set v VIN_R [expr {[dict get $cond in_rise] * $vdd}]
    dict set v VIN_F [expr {[dict get $cond in_fall] * $vdd}]
    dict set v OUT_R [expr {$inverting ? "fall" : "rise"}]
    dict set v OUT_F [expr {$inverting ? "rise" : "fall"}]
    foreach e {R F} {
	set th [expr {[dict get $v OUT_$e] eq "rise" ? "out_rise" : "out_fall"}]
	dict set v VOUT_$e [expr {[dict get $cond $th] * $vdd}]
    }
    ::uscal::util::fill [::uscal::util::template path.sp] $v path.sp
}

# ::uscal::path::delays --
#
#	The delays that a path deck's run printed, in library time units:
#	a dictionary rise|fall (the input's edge) -> delay.

proc ::uscal::path::delays {cond text where} {
    set res [::uscal::measure::parse $text]
    if {![dict exists $res 0]} {
	return -code error "$where: ngspice printed no result"
    }
    set ts [dict get $cond time_scale]
    dict create \
	rise [expr {[::uscal::measure::value $res 0 delay_r $where] / $ts}] \
	fall [expr {[::uscal::measure::value $res 0 delay_f $where] / $ts}]
}
