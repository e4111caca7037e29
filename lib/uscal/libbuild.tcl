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
    dict for {cn r} $results {
	lappend body [Cell $kit $r]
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
#	One cell group.

proc ::uscal::libbuild::Cell {kit r} {
    set cell [dict get $r cell]
    set power {}
    set ground {}
    set body [list [list attr area [Num [::uscal::twin::area $kit [dict get $cell twin]]]]]
    dict for {pg type} [dict get $cell pg_pins] {
	lappend body [list group pg_pin [list $pg] [list \
	    [list attr pg_type $type] [list attr voltage_name $pg]]]
	if {$type eq "primary_power"} {
	    set power $pg
	} elseif {$type eq "primary_ground"} {
	    set ground $pg
	}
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
	# max_capacitance of an output and max_transition of an input: the
	# largest load and slew its arcs were characterised at.
	set maxcap {}
	set maxtran {}
	foreach a [dict get $r arcs] {
	    lassign [dict get $a grid] tpl slews loads
	    if {[dict get $a arc pin] eq $pin} {
		lappend maxcap [lindex $loads end]
	    } elseif {[dict get $a arc related] eq $pin} {
		lappend maxtran [lindex $slews end]
	    }
	}
	if {[llength $maxcap]} {
	    lappend pb [list attr max_capacitance [Num [::uscal::util::max $maxcap]]]
	}
	if {[llength $maxtran]} {
	    lappend pb [list attr max_transition [Num [::uscal::util::max $maxtran]]]
	}
	foreach g $groups {
	    if {[dict get $g pin] eq $pin} {
		lappend pb [Timing $g [lmap k [dict get $g arcs] {
		    lindex [dict get $r arcs] $k
		}]]
	    }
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
