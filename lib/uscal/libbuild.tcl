# libbuild.tcl --
#
#	Builds the Liberty tree of characterised cells (see char.tcl): the
#	header carried from the corner's shipped library, voltage_map for the
#	supplies the cells use, one lu_table_template per grid shape, and per
#	cell its area (the twin's layout), pg_pins, pins, capacitances,
#	functions and timing groups: per related pin and sense one
#	unconditional group whose tables are the largest over the
#	sensitising states, and, where there is more than one state, one
#	group per state with its when and sdf_cond (arcs::groups).
#	Nodes are those of liberty.tcl: {group TYPE ARGS CHILDREN},
#	{attr NAME VALUE}, {complex NAME ARGS}.

namespace eval ::uscal::libbuild {}

# ::uscal::libbuild::library --
#
#	Arguments: library name, kit, corner name, characterisation results.
#	Results: the library group.

proc ::uscal::libbuild::library {name kit cname results} {
    # voltage_map of every supply the cells use.
    set used {}
    dict for {cn r} $results {
	dict for {pg type} [dict get $r cell pg_pins] {
	    if {$pg ni $used} {
		lappend used $pg
	    }
	}
    }
    set body [header $kit $cname $used]
    set templates {}
    dict for {cn r} $results {
	foreach a [dict get $r arcs] {
	    lassign [dict get $a grid] tpl slews loads
	    dict set templates $tpl [list [llength $slews] [llength $loads]]
	}
    }
    dict for {tpl size} $templates {
	lassign $size n1 n2
	lappend body [list group lu_table_template [list $tpl] [list \
	    [list attr variable_1 input_net_transition] \
	    [list attr variable_2 total_output_net_capacitance] \
	    [list complex index_1 [list [Seq $n1]]] \
	    [list complex index_2 [list [Seq $n2]]]]]
    }
    # The power tables' templates: one per output grid shape and per
    # input table length.
    set ptemplates {}
    dict for {cn r} $results {
	foreach a [dict get $r arcs] {
	    lassign [dict get $a grid] tpl slews loads
	    dict set ptemplates [PowerTemplate [llength $slews] [llength $loads]] \
		[list [llength $slews] [llength $loads]]
	}
	if {[dict exists $r inputs]} {
	    dict for {pin t} [dict get $r inputs] {
		set n [llength [dict get $t slews]]
		dict set ptemplates [PowerTemplate $n] [list $n]
	    }
	}
    }
    dict for {tpl size} $ptemplates {
	set kids [list [list attr variable_1 input_transition_time]]
	if {[llength $size] == 2} {
	    lappend kids [list attr variable_2 total_output_net_capacitance]
	}
	set k 0
	foreach n $size {
	    lappend kids [list complex index_[incr k] [list [Seq $n]]]
	}
	lappend body [list group power_lut_template [list $tpl] $kids]
    }
    set cond [::uscal::kit::conditions $kit $cname]
    dict for {cn r} $results {
	lappend body [Cell $kit $cond $r]
    }
    list group library [list $name] $body
}

# ::uscal::libbuild::header --
#
#	The header of a corner's library: the attributes of
#	char::header_attrs as the corner's shipped header has them (an
#	off-grid corner's own conditions put in, OwnConditions) and the
#	voltage_map of each supply in used.  Arguments: kit, corner name,
#	supply names.  Results: a list of nodes.  Errors: a supply the
#	header has no voltage_map for, naming the file.

proc ::uscal::libbuild::header {kit cname used} {
    set nodes [OwnConditions $kit $cname \
	[::uscal::liberty::children [::uscal::kit::header $kit $cname]]]
    set body {}
    foreach n $nodes {
	if {[::uscal::liberty::node_type $n] in $::uscal::char::header_attrs} {
	    lappend body $n
	}
    }
    foreach n $nodes {
	if {[::uscal::liberty::node_kind $n] eq "complex"
		&& [::uscal::liberty::node_type $n] eq "voltage_map"
		&& [lindex [::uscal::liberty::node_args $n] 0] in $used} {
	    lappend body $n
	}
    }
    foreach pg $used {
	if {![HasVoltage $body $pg]} {
	    return -code error "[dict get [::uscal::kit::corner $kit $cname] liberty]:\
		no voltage_map for $pg"
	}
    }
    return $body
}

# OwnConditions --
#
#	The header nodes of a corner.  A shipped corner's are its file's; an
#	off-grid corner (corner::offgrid) takes its nearest shipped corner's
#	and puts its own supply and temperature into nom_voltage,
#	nom_temperature, the operating_conditions group (named as the
#	corner), default_operating_conditions and every voltage_map entry at
#	the nearest corner's supply.

proc ::uscal::libbuild::OwnConditions {kit cname nodes} {
    set c [::uscal::kit::corner $kit $cname]
    if {![dict exists $c nearest]} {
	return $nodes
    }
    set near [::uscal::kit::conditions $kit [dict get $c nearest]]
    set vdd [Num [dict get $c vdd]]
    set temp [Num [dict get $c temp]]
    lmap n $nodes {
	lassign $n kind type args
	switch -- $kind,$type {
	    attr,nom_voltage { list attr nom_voltage $vdd }
	    attr,nom_temperature { list attr nom_temperature $temp }
	    attr,default_operating_conditions { list attr $type $cname }
	    group,operating_conditions {
		list group $type [list $cname] [lmap k [lindex $n 3] {
		    switch -- [lindex $k 1] {
			voltage { list attr voltage $vdd }
			temperature { list attr temperature $temp }
			default { set k }
		    }
		}]
	    }
	    complex,voltage_map {
		lassign $args pg v
		if {abs($v - [dict get $near vdd]) < 1e-9} {
		    set v $vdd
		}
		list complex voltage_map [list $pg $v]
	    }
	    default { set n }
	}
    }
}

proc ::uscal::libbuild::HasVoltage {body pg} {
    foreach n $body {
	if {[lindex $n 0] eq "complex" && [lindex $n 1] eq "voltage_map"
		&& [lindex $n 2 0] eq $pg} {
	    return 1
	}
    }
    return 0
}

# Seq --  "1, 2, ..., n" as the shipped templates index their grids.

proc ::uscal::libbuild::Seq {n} {
    set s {}
    for {set i 1} {$i <= $n} {incr i} {
	lappend s $i
    }
    join $s ", "
}

# Cell --
#
#	One cell group.  Arguments: kit, the corner's conditions
#	(kit::conditions), the cell's results (char::collect).

proc ::uscal::libbuild::Cell {kit cond r} {
    set cell [dict get $r cell]
    set power {}
    set ground {}
    dict for {pg type} [dict get $cell pg_pins] {
	if {$type eq "primary_power"} {
	    set power $pg
	} elseif {$type eq "primary_ground"} {
	    set ground $pg
	}
    }
    set body [list [list attr area [Num [::uscal::twin::area $kit [dict get $cell twin]]]]]
    # Leakage: one group per input state, and their mean.
    if {[dict exists $r leakage] && [llength [dict get $r leakage]]} {
	lappend body [list attr cell_leakage_power [Num [::uscal::util::mean \
	    [lmap sv [dict get $r leakage] {lindex $sv 1}]]]]
	foreach sv [dict get $r leakage] {
	    lassign $sv state v
	    set kids {}
	    if {[dict size $state]} {
		lappend kids [list attr when [::uscal::arcs::when $state]]
	    }
	    lappend kids [list attr related_pg_pin $power] [list attr value [Num $v]]
	    lappend body [list group leakage_power {} $kids]
	}
    }
    dict for {pg type} [dict get $cell pg_pins] {
	lappend body [list group pg_pin [list $pg] [list \
	    [list attr pg_type $type] [list attr voltage_name $pg]]]
    }
    set arcs [lmap a [dict get $r arcs] {dict get $a arc}]
    set groups [::uscal::arcs::groups $arcs]
    dict for {pin p} [dict get $cell pins] {
	set pb [list [list attr direction [dict get $p direction]]]
	if {[dict exists $p function]} {
	    lappend pb [list attr function [dict get $p function]]
	}
	lappend pb [list attr related_power_pin $power] \
	    [list attr related_ground_pin $ground]
	if {[dict exists $r caps $pin]} {
	    lassign [dict get $r caps $pin] cr cf
	    lappend pb [list attr capacitance [Num [expr {($cr + $cf) / 2.0}]]] \
		[list attr rise_capacitance [Num $cr]] \
		[list attr fall_capacitance [Num $cf]]
	}
	# max_capacitance of an output: the measured load at which its
	# transition reaches the header's default_max_transition at an
	# input slew of the related pins' max_transition
	# (measure::max_capacitance).  max_transition of an input:
	# default_max_transition, where its arcs' grids reach it (else the
	# largest slew they were characterised at; deck::max_transition).
	if {[dict exists $r maxcap $pin]} {
	    lappend pb [list attr max_capacitance [Num [dict get $r maxcap $pin]]]
	}
	set maxtran [::uscal::deck::max_transition $cond \
	    [lmap a [dict get $r arcs] {dict get $a arc}] \
	    [lmap a [dict get $r arcs] {lindex [dict get $a grid] 1}] $pin]
	if {$maxtran ne ""} {
	    lappend pb [list attr max_transition [Num $maxtran]]
	}
	if {[dict exists $r inputs $pin]} {
	    lappend pb [InputPower [dict get $r inputs $pin] $power]
	}
	foreach g $groups {
	    if {[dict get $g pin] eq $pin} {
		lappend pb [Timing $g [lmap k [dict get $g arcs] {
		    lindex [dict get $r arcs] $k
		}]]
	    }
	}
	foreach g [PowerGroups $pin [dict get $r arcs]] {
	    lappend pb [OutputPower $g $power]
	}
	lappend body [list group pin [list $pin] $pb]
    }
    list group cell [list [dict get $cell name]] $body
}

# Timing --
#
#	The timing group of arcs::groups' group g, from its arcs' results
#	(each {arc tables grid}, all on the same grid): each table the
#	point-wise largest over the arcs.

proc ::uscal::libbuild::Timing {g members} {
    lassign [dict get [lindex $members 0] grid] tpl slews loads
    set tb [list [list attr related_pin [dict get $g related]] \
	[list attr timing_sense [dict get $g timing_sense]] \
	[list attr timing_type combinational]]
    if {[dict get $g when] ne ""} {
	lappend tb [list attr when [dict get $g when]] \
	    [list attr sdf_cond [dict get $g sdf_cond]]
    }
    foreach tab {cell_rise rise_transition cell_fall fall_transition} {
	set rows [Largest [lmap m $members {dict get $m tables $tab}]]
	set rows [lmap row $rows {
	    join [lmap x $row {Num $x}] ", "
	}]
	lappend tb [list group $tab [list $tpl] [list \
	    [list complex index_1 [list [join [lmap x $slews {Num $x}] ", "]]] \
	    [list complex index_2 [list [join [lmap x $loads {Num $x}] ", "]]] \
	    [list complex values $rows]]]
    }
    list group timing {} $tb
}

# PowerTemplate --  the name of a power table's template of n1 (x n2).

proc ::uscal::libbuild::PowerTemplate {n1 {n2 {}}} {
    expr {$n2 eq "" ? "power_inputs_$n1" : "power_outputs_${n1}_$n2"}
}

# PowerGroups --
#
#	The internal_power groups of an output pin: per related pin, one
#	group per sensitising state (its when) where there are several,
#	and one without when whose tables are the mean over the states.
#	Arguments: the pin, the cell's arc results ({arc tables grid}).
#	Results: a list of {related when members}, members the arc
#	results the tables come from.

proc ::uscal::libbuild::PowerGroups {pin results} {
    set byrel {}
    foreach a $results {
	if {[dict get $a arc pin] eq $pin} {
	    dict lappend byrel [dict get $a arc related] $a
	}
    }
    set out {}
    dict for {rel members} $byrel {
	if {[llength $members] > 1} {
	    foreach m $members {
		lappend out [list $rel [dict get $m arc when] [list $m]]
	    }
	}
	lappend out [list $rel "" $members]
    }
    return $out
}

# OutputPower --
#
#	An output's internal_power group from PowerGroups' {related when
#	members}: rise_power and fall_power on the delay grid, the mean
#	over the members.  Arguments: the group, the power pg_pin.

proc ::uscal::libbuild::OutputPower {g power} {
    lassign $g rel when members
    lassign [dict get [lindex $members 0] grid] tpl slews loads
    set kids [list [list attr related_pin $rel]]
    if {$when ne ""} {
	lappend kids [list attr when $when]
    }
    lappend kids [list attr related_pg_pin $power]
    set ptpl [PowerTemplate [llength $slews] [llength $loads]]
    foreach tab {rise_power fall_power} {
	set rows [Mean [lmap m $members {dict get $m tables $tab}]]
	lappend kids [list group $tab [list $ptpl] [list \
	    [list complex index_1 [list [join [lmap x $slews {Num $x}] ", "]]] \
	    [list complex index_2 [list [join [lmap x $loads {Num $x}] ", "]]] \
	    [list complex values [lmap row $rows {join [lmap x $row {Num $x}] ", "}]]]]
    }
    list group internal_power {} $kids
}

# InputPower --
#
#	An input's internal_power group: rise_power and fall_power over
#	its slews, from char::InputEnergies' {slews rise_power fall_power}.

proc ::uscal::libbuild::InputPower {t power} {
    set slews [dict get $t slews]
    set kids [list [list attr related_pg_pin $power]]
    foreach tab {rise_power fall_power} {
	lappend kids [list group $tab [list [PowerTemplate [llength $slews]]] [list \
	    [list complex index_1 [list [join [lmap x $slews {Num $x}] ", "]]] \
	    [list complex values [list [join [lmap x [dict get $t $tab] {Num $x}] ", "]]]]]
    }
    list group internal_power {} $kids
}

# Mean --  the point-wise mean of tables of the same shape.

proc ::uscal::libbuild::Mean {tables} {
    set n [llength $tables]
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
	set out [lmap ro $out rt $t {
	    lmap a $ro b $rt {expr {$a + $b}}
	}]
    }
    lmap row $out {
	lmap x $row {expr {$x / double($n)}}
    }
}

# Largest --
#
#	The point-wise largest of tables of the same shape (lists of rows).

proc ::uscal::libbuild::Largest {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
	set out [lmap ro $out rt $t {
	    lmap a $ro b $rt {expr {max($a, $b)}}
	}]
    }
    return $out
}

# Num -- a number as written in the library.

proc ::uscal::libbuild::Num {x} {
    format %.7g $x
}
