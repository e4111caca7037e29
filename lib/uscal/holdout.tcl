# holdout.tcl --
#
#	Two libraries of the same cells at the same corner compared entry
#	by entry: a predicted one (scale) against one characterised
#	directly (char).  Every table of every timing group -- conditional
#	ones too -- and every pin capacitance is compared point by point
#	on the same grid; an error is given in units of the statement's
#	bound, |predicted - direct| / max(5 % |direct|, 2 ps) for delay and
#	transition, |predicted - direct| / (5 % |direct|) for capacitance,
#	max_capacitance and leakage, |predicted - direct| / max(5 %
#	|direct|, 0.5 fJ) for internal energy, so that 1 is the bound
#	itself.

namespace eval ::uscal::holdout {
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable rel 0.05
    # The absolute floor, in seconds.
    variable floor 2e-12
    # The internal energy tables' floor, in joules (see the README's
    # Scale section): internal energies cross zero where the half C V^2
    # taken off meets the supply's energy.
    variable efloor 0.5e-15
}

# ::uscal::holdout::compare --
#
#	Arguments: predicted and direct library trees, the library time
#	unit in seconds (kit::conditions' time_scale).  Results: a list of
#	dictionaries, one per table or capacitance: cell, pin, related,
#	sense, when, table (or rise_capacitance ...), worst (in units of
#	the bound), at ({i j predicted direct} of the worst point), points.
#	Errors: a direct library without cells (nothing to compare); a
#	timing group of the direct library without one of the delay and
#	transition tables; a cell, pin, group or table of the direct
#	library that the predicted one lacks; a grid that differs, or
#	values not of their indices' shape, naming where.

proc ::uscal::holdout::compare {pred direct time_scale {energy_scale 1e-12}} {
    variable tables
    variable rel
    variable floor
    variable efloor
    set fl [expr {$floor / $time_scale}]
    set efl [expr {$efloor / $energy_scale}]
    set out {}
    set dcells [::uscal::liberty::find_groups $direct cell]
    if {![llength $dcells]} {
	return -code error "the direct library has no cell group: nothing to compare"
    }
    foreach dcell $dcells {
	set name [::uscal::liberty::node_name $dcell]
	set pcell [Cell $pred $name]
	lappend out {*}[Leakage $pcell $dcell $name]
	foreach dpin [::uscal::liberty::find_groups $dcell pin] {
	    set pname [::uscal::liberty::node_name $dpin]
	    lappend out {*}[Power [Pin $pcell $name $pname] $dpin $name $pname $efl]
	    foreach cap {capacitance rise_capacitance fall_capacitance max_capacitance} {
		set d [::uscal::liberty::attr_value $dpin $cap {}]
		if {$d eq ""} {
		    continue
		}
		set ppin [Pin $pcell $name $pname]
		set p [::uscal::liberty::attr_value $ppin $cap {}]
		if {$p eq ""} {
		    return -code error "cell $name pin $pname: predicted library has no $cap"
		}
		lappend out [dict create cell $name pin $pname related {} sense {} \
		    when {} table $cap points 1 at [list 0 0 $p $d] \
		    worst [::uscal::crossval::units $p $d $rel 0.0]]
	    }
	}
	foreach {pin related t} [::uscal::liberty::timing_groups $dcell] {
	    set sense [::uscal::liberty::attr_value $t timing_sense {}]
	    set when [::uscal::liberty::attr_value $t when {}]
	    set where "cell $name arc $related->$pin ($sense[expr {$when eq "" ? "" : ", when $when"}])"
	    set pt [::uscal::liberty::timing_match $pcell $pin $related $sense $when]
	    if {$pt eq {}} {
		return -code error "$where: predicted library has no such timing group"
	    }
	    foreach tab $tables {
		set dt [lindex [::uscal::liberty::find_groups $t $tab] 0]
		if {$dt eq {}} {
		    return -code error "$where: the direct library has no $tab"
		}
		set ptab [lindex [::uscal::liberty::find_groups $pt $tab] 0]
		if {$ptab eq {}} {
		    return -code error "$where: predicted library has no $tab"
		}
		lappend out [dict merge [dict create cell $name pin $pin related $related \
		    sense $sense when $when table $tab] [Table $ptab $dt $fl "$where $tab"]]
	    }
	}
    }
    return $out
}

# Leakage --
#
#	Each leakage_power group of the direct cell against the predicted
#	group of the same when, and cell_leakage_power: one entry each,
#	table leakage_power (cell_leakage_power), in units of 5 %.

proc ::uscal::holdout::Leakage {pcell dcell name} {
    variable rel
    set out {}
    set pred {}
    foreach g [::uscal::liberty::find_groups $pcell leakage_power] {
	dict set pred [::uscal::liberty::attr_value $g when {}] [::uscal::liberty::attr_value $g value]
    }
    foreach g [::uscal::liberty::find_groups $dcell leakage_power] {
	set when [::uscal::liberty::attr_value $g when {}]
	if {![dict exists $pred $when]} {
	    return -code error "cell $name leakage_power when \"$when\": predicted library\
		has no such group"
	}
	set p [dict get $pred $when]
	set d [::uscal::liberty::attr_value $g value]
	lappend out [dict create cell $name pin {} related {} sense {} when $when \
	    table leakage_power points 1 at [list 0 0 $p $d] \
	    worst [::uscal::crossval::units $p $d $rel 0.0]]
    }
    set d [::uscal::liberty::attr_value $dcell cell_leakage_power {}]
    if {$d ne ""} {
	set p [::uscal::liberty::attr_value $pcell cell_leakage_power {}]
	if {$p eq ""} {
	    return -code error "cell $name: predicted library has no cell_leakage_power"
	}
	lappend out [dict create cell $name pin {} related {} sense {} when {} \
	    table cell_leakage_power points 1 at [list 0 0 $p $d] \
	    worst [::uscal::crossval::units $p $d $rel 0.0]]
    }
    return $out
}

# Power --
#
#	Each internal_power group of a direct pin against the predicted
#	group of the same related_pin and when: its rise_power and
#	fall_power point by point, in units of max(5 % |direct|, efl).

proc ::uscal::holdout::Power {ppin dpin name pname efl} {
    set out {}
    foreach dg [::uscal::liberty::find_groups $dpin internal_power] {
	set rel [::uscal::liberty::attr_value $dg related_pin {}]
	set when [::uscal::liberty::attr_value $dg when {}]
	set where "cell $name pin $pname internal_power[expr {$rel eq "" ? "" : " related_pin $rel"}][expr {$when eq "" ? "" : " when $when"}]"
	set pg {}
	foreach g [::uscal::liberty::find_groups $ppin internal_power] {
	    if {[::uscal::liberty::attr_value $g related_pin {}] eq $rel
		    && [::uscal::liberty::attr_value $g when {}] eq $when} {
		set pg $g
	    }
	}
	if {$pg eq {}} {
	    return -code error "$where: predicted library has no such group"
	}
	foreach tab {rise_power fall_power} {
	    set dt [lindex [::uscal::liberty::find_groups $dg $tab] 0]
	    if {$dt eq {}} {
		return -code error "$where: the direct library has no $tab"
	    }
	    set pt [lindex [::uscal::liberty::find_groups $pg $tab] 0]
	    if {$pt eq {}} {
		return -code error "$where: predicted library has no $tab"
	    }
	    lappend out [dict merge [dict create cell $name pin $pname related $rel \
		sense {} when $when table $tab] [Table $pt $dt $efl "$where $tab"]]
	}
    }
    return $out
}

# Cell, Pin --  a cell or pin group of the predicted library, or an error.

proc ::uscal::holdout::Cell {lib name} {
    foreach c [::uscal::liberty::find_groups $lib cell] {
	if {[::uscal::liberty::node_name $c] eq $name} {
	    return $c
	}
    }
    return -code error "cell $name: not in the predicted library"
}

proc ::uscal::holdout::Pin {cell cname pname} {
    foreach p [::uscal::liberty::find_groups $cell pin] {
	if {[::uscal::liberty::node_name $p] eq $pname} {
	    return $p
	}
    }
    return -code error "cell $cname pin $pname: not in the predicted library"
}

# Table --
#
#	The worst point of a predicted table against the direct one.
#	Results: a dictionary worst, at, points.  Errors: a grid that
#	differs, or either table's values not of its indices' shape,
#	naming where and whose.

proc ::uscal::holdout::Table {ptab dtab fl where} {
    variable rel
    ::uscal::reference::same_grid $ptab $dtab $where "the direct one's"
    ::uscal::reference::same_shape $ptab $where "the predicted"
    ::uscal::reference::same_shape $dtab $where "the direct one's"
    set worst -1
    set at {}
    set n 0
    set i 0
    foreach rp [::uscal::liberty::table_values $ptab] rd [::uscal::liberty::table_values $dtab] {
	set j 0
	foreach p $rp d $rd {
	    set u [::uscal::crossval::units $p $d $rel $fl]
	    if {$u > $worst} {
		set worst $u
		set at [list $i $j $p $d]
	    }
	    incr n
	    incr j
	}
	incr i
    }
    dict create worst $worst at $at points $n
}

# ::uscal::holdout::worst --
#
#	The worst entry of a comparison, optionally of the tables named
#	(default: every delay and transition table).  Results: the entry's
#	dictionary, or {} for none.

proc ::uscal::holdout::worst {cmp {tabs {}}} {
    variable tables
    if {![llength $tabs]} {
	set tabs $tables
    }
    set best {}
    foreach e $cmp {
	if {[dict get $e table] ni $tabs} {
	    continue
	}
	if {$best eq {} || [dict get $e worst] > [dict get $best worst]} {
	    set best $e
	}
    }
    return $best
}
