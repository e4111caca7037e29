# liberty_units.tcl --
#
#	Units of a Liberty library: the unit attributes read in SI terms
#	(units, unit_value), a library rewritten in other units
#	(convert_units), and what merge needs of them: the factors that take
#	a second library's values into the first's units, and the check
#	that two libraries are of one corner.
#
#	What converts by which unit.  A value in the source library times
#	the factor of its kind is the value in the target's units; the
#	factor of a unit attribute is source unit / target unit (SI), a
#	kind's factor the product below.
#
#	    kind     factor                      what carries it
#	    time     time_unit                   tables cell_rise, cell_fall,
#	                                         rise_transition,
#	                                         fall_transition,
#	                                         rise_constraint,
#	                                         fall_constraint,
#	                                         retaining_rise/_fall,
#	                                         retain_rise_slew/_fall_slew,
#	                                         normalized_driver_waveform;
#	                                         max_transition,
#	                                         min_transition,
#	                                         min_pulse_width_high/_low,
#	                                         min_period, intrinsic_rise/
#	                                         _fall, reference_time,
#	                                         max_time_borrow,
#	                                         default_max_transition;
#	                                         constraint_high/_low of
#	                                         min_pulse_width, constraint
#	                                         of minimum_period
#	    cap      capacitive_load_unit        capacitance,
#	                                         rise_capacitance,
#	                                         fall_capacitance,
#	                                         max_capacitance,
#	                                         min_capacitance,
#	                                         rise_capacitance_range,
#	                                         fall_capacitance_range,
#	                                         default_max_capacitance,
#	                                         default_*_pin_cap; tables
#	                                         receiver_capacitance*
#	    energy   capacitive_load_unit        tables rise_power,
#	             x voltage_unit^2            fall_power, power
#	                                         (internal_power)
#	    leak     leakage_power_unit          cell_leakage_power, value of
#	                                         leakage_power,
#	                                         default_cell_leakage_power,
#	                                         default_leakage_power_density
#	    current  current_unit                pulling_current; vector
#	                                         tables of output_current_rise
#	                                         and output_current_fall
#	    res      pulling_resistance_unit     pulling_resistance,
#	                                         resistance of wire_load
#	    drive    time_unit /                 rise_resistance,
#	             capacitive_load_unit        fall_resistance
#	    volt     voltage_unit                nom_voltage, voltage of
#	                                         operating_conditions,
#	                                         voltage_map (its value),
#	                                         input_voltage_range,
#	                                         output_voltage_range,
#	                                         vil, vih, vimin, vimax,
#	                                         vol, voh, vomin, vomax
#
#	Index variables (variable_N of a table's template, read from the
#	library the table comes from; a template's own index_N the same):
#
#	    time     input_net_transition, input_transition_time,
#	             related_pin_transition, constrained_pin_transition,
#	             time, input_noise_width
#	    cap      total_output_net_capacitance,
#	             equal_or_opposite_output_net_capacitance,
#	             related_out_total_output_net_capacitance,
#	             output_net_wire_cap
#	    volt     input_voltage, output_voltage, input_noise_height
#	    none     normalized_voltage, fanout_number, output_net_length,
#	             input_net_length
#
#	A table group, or an index variable, not in these lists cannot be
#	converted: converting a library that has one is an error naming it.
#	Attributes not listed (area, fanout_load, thresholds, temperature,
#	process) carry no unit of these.

namespace eval ::uscal::liberty {
    # Library unit attributes, each with the ending its value must have
    # (after the number and an SI prefix, case ignored).
    variable unitAttrs {
	time_unit s capacitive_load_unit f voltage_unit v current_unit a
	pulling_resistance_unit ohm leakage_power_unit w
    }
    # Kind -> unit attributes and their powers (the table above).
    variable unitKinds {
	time {time_unit 1}
	cap {capacitive_load_unit 1}
	energy {capacitive_load_unit 1 voltage_unit 2}
	leak {leakage_power_unit 1}
	current {current_unit 1}
	res {pulling_resistance_unit 1}
	drive {time_unit 1 capacitive_load_unit -1}
	volt {voltage_unit 1}
	none {}
    }
    # Simple attributes -> kind; GROUP.NAME where the group decides.
    variable attrKinds {
	max_transition time min_transition time min_pulse_width_high time
	min_pulse_width_low time min_period time intrinsic_rise time
	intrinsic_fall time reference_time time max_time_borrow time
	default_max_transition time
	min_pulse_width.constraint_high time min_pulse_width.constraint_low time
	minimum_period.constraint time
	capacitance cap rise_capacitance cap fall_capacitance cap
	max_capacitance cap min_capacitance cap default_max_capacitance cap
	default_inout_pin_cap cap default_input_pin_cap cap
	default_output_pin_cap cap
	cell_leakage_power leak leakage_power.value leak
	default_cell_leakage_power leak default_leakage_power_density leak
	pulling_current current
	pulling_resistance res wire_load.resistance res
	rise_resistance drive fall_resistance drive
	nom_voltage volt operating_conditions.voltage volt
	input_voltage.vil volt input_voltage.vih volt
	input_voltage.vimin volt input_voltage.vimax volt
	output_voltage.vol volt output_voltage.voh volt
	output_voltage.vomin volt output_voltage.vomax volt
    }
    # Complex attributes -> {kind arguments} (argument positions, or all).
    variable complexKinds {
	rise_capacitance_range {cap all} fall_capacitance_range {cap all}
	input_voltage_range {volt all} output_voltage_range {volt all}
	voltage_map {volt 1}
    }
    # Table groups -> kind of their values; PARENT/TYPE where the parent
    # decides.
    variable tableKinds {
	cell_rise time cell_fall time rise_transition time
	fall_transition time rise_constraint time fall_constraint time
	retaining_rise time retaining_fall time retain_rise_slew time
	retain_fall_slew time normalized_driver_waveform time
	rise_power energy fall_power energy power energy
	receiver_capacitance_rise cap receiver_capacitance_fall cap
	receiver_capacitance1_rise cap receiver_capacitance1_fall cap
	receiver_capacitance2_rise cap receiver_capacitance2_fall cap
	output_current_rise/vector current output_current_fall/vector current
    }
    # Index variables -> kind.
    variable variableKinds {
	input_net_transition time input_transition_time time
	related_pin_transition time constrained_pin_transition time
	time time input_noise_width time
	total_output_net_capacitance cap
	equal_or_opposite_output_net_capacitance cap
	related_out_total_output_net_capacitance cap output_net_wire_cap cap
	input_voltage volt output_voltage volt input_noise_height volt
	normalized_voltage none fanout_number none output_net_length none
	input_net_length none
    }
    # Table types -> the template group type they name.
    variable templateOf {
	rise_power power_lut_template fall_power power_lut_template
	power power_lut_template vector output_current_template
    }
    # Library attributes that name the corner, compared by merge.
    variable cornerAttrs {nom_voltage nom_temperature nom_process}
}

# ::uscal::liberty::unit_value --
#
#	A unit attribute in SI terms: "1ns" -> 1e-9, "1mA" -> 1e-3,
#	{1.0 pf} (capacitive_load_unit's arguments) -> 1e-12.
#
# Arguments:
#	v	the attribute value (simple value or complex argument list).
# Results:
#	The multiplier as a double.
# Errors:
#	"bad unit 'v'" when it cannot be read.

proc ::uscal::liberty::unit_value {v} {
    set s [string tolower [join $v ""]]
    if {![regexp {^([-+0-9.e]*)([munpfk]?)(s|v|a|w|ohm|f)$} $s \
	      -> num prefix base]} {
	return -code error -errorcode {USCAL LIBERTY VALUE} "bad unit '$v'"
    }
    if {$num eq ""} { set num 1 }
    if {![string is double -strict $num]} {
	return -code error -errorcode {USCAL LIBERTY VALUE} "bad unit '$v'"
    }
    set scale [dict get {"" 1.0 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} \
		   $prefix]
    return [expr {$num * $scale}]
}

# ::uscal::liberty::units --
#
#	A library's unit attributes in SI terms.
#
# Arguments:
#	tree	library group.
#	name	name of the library for messages (default: its name).
# Results:
#	Dictionary unit attribute -> SI value, "" for one the library lacks.
# Errors:
#	"NAME: cannot read ATTR 'V'" for a value that is not a positive
#	number and SI prefix followed by the attribute's unit (s, F, V, A,
#	ohm, W), -errorcode {USCAL LIBERTY UNITS}.

proc ::uscal::liberty::units {tree {name ""}} {
    variable unitAttrs
    if {$name eq ""} { set name [lindex $tree 2 0] }
    set out {}
    foreach {a base} $unitAttrs {
	set v [attr_value $tree $a {}]
	if {$v eq ""} {
	    dict set out $a ""
	    continue
	}
	set s [string tolower [join $v ""]]
	if {[catch {unit_value $v} si] || ![string match *$base $s]
	    || $si <= 0} {
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"$name: cannot read $a '[UnitText $v]'"
	}
	dict set out $a $si
    }
    return $out
}

# ::uscal::liberty::UnitFactors --
#
#	The factor of each unit attribute that takes a value in a source
#	library's units into a target's: source SI / target SI.
#
# Arguments:
#	from, to	library groups (source, target).
#	fromName, toName  their names for messages.
# Results:
#	Dictionary unit attribute -> factor (1.0 when both lack it, or
#	when the two agree within 1e-9 relative: float rounding only).
# Errors:
#	As units; "NAME has no ATTR (OTHER has V)" when only one of the two
#	has the attribute, -errorcode {USCAL LIBERTY UNITS}.

proc ::uscal::liberty::UnitFactors {from to fromName toName} {
    set u1 [units $from $fromName]
    set u2 [units $to $toName]
    set out {}
    dict for {a s1} $u1 {
	set s2 [dict get $u2 $a]
	if {($s1 eq "") != ($s2 eq "")} {
	    if {$s1 eq ""} {
		lassign [list $fromName $toName $to] lacks has tree
	    } else {
		lassign [list $toName $fromName $from] lacks has tree
	    }
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"$lacks has no $a ($has has\
		 [UnitText [attr_value $tree $a]])"
	}
	if {$s1 eq "" || abs($s1 - $s2) <= 1e-9 * max($s1, $s2)} {
	    dict set out $a 1.0
	} else {
	    dict set out $a [expr {double($s1) / $s2}]
	}
    }
    return $out
}

# ::uscal::liberty::KindFactors --
#
#	The factor of each kind (unitKinds) from the factors of the unit
#	attributes.
#
# Arguments:
#	ufac	dictionary unit attribute -> factor (UnitFactors).
# Results:
#	Dictionary kind -> factor.

proc ::uscal::liberty::KindFactors {ufac} {
    variable unitKinds
    set out {}
    dict for {kind terms} $unitKinds {
	set f 1.0
	foreach {a p} $terms {
	    set f [expr {$f * [dict get $ufac $a] ** $p}]
	}
	dict set out $kind $f
    }
    return $out
}

# ::uscal::liberty::convert_units --
#
#	A library rewritten in other units: its unit attributes set to the
#	target's and every value that carries one of them converted (the
#	table in this file's header), header and cells alike.
#
# Arguments:
#	tree	library group.
#	target	dictionary unit attribute -> value as Liberty writes it
#		(time_unit 1ps, capacitive_load_unit {1 ff}, ...); an
#		attribute left out keeps the library's unit.
#	name	name of the library for messages (default: its name).
# Results:
#	The new library group.
# Errors:
#	A unit of the library or the target that cannot be read (naming
#	it); a unit the library lacks; a table, index variable or value
#	that cannot be converted (ConvertGroup's errors).

proc ::uscal::liberty::convert_units {tree target {name ""}} {
    variable unitAttrs
    if {$name eq ""} { set name [lindex $tree 2 0] }
    set want $tree
    dict for {a v} $target {
	if {![dict exists $unitAttrs $a]} {
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"convert_units: $a is not a unit attribute"
	}
	if {[attr_value $tree $a {}] eq ""} {
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"$name: no $a to convert from"
	}
	set want [SetUnit $want $a $v]
    }
    set kf [KindFactors [UnitFactors $tree $want $name "the target units"]]
    set out [ConvertGroup $tree $kf [Templates $tree] $name ""]
    dict for {a v} $target {
	set out [SetUnit $out $a $v]
    }
    return $out
}

# ::uscal::liberty::SetUnit --
#
#	Replace a library's unit attribute, keeping its form: simple
#	(time_unit : "1ps") or complex (capacitive_load_unit (1, ff)).
#
# Arguments:
#	tree	library group.
#	a	unit attribute.
#	v	new value (for capacitive_load_unit: {NUMBER UNIT}).
# Results:
#	The new library group.

proc ::uscal::liberty::SetUnit {tree a v} {
    set i [lsearch -index 1 [lindex $tree 3] $a]
    if {$a eq "capacitive_load_unit"} {
	set node [list complex $a $v]
    } else {
	set node [list attr $a [join $v ""]]
    }
    if {$i < 0} {
	lset tree 3 [linsert [lindex $tree 3] 0 $node]
    } else {
	lset tree 3 $i $node
    }
    return $tree
}

# ::uscal::liberty::Templates --
#
#	A library's table templates and their index variables.
#
# Arguments:
#	tree	library group.
# Results:
#	Dictionary "TYPE NAME" -> {variable_1 variable_2 ...} for every
#	library-level group that has a variable_1.

proc ::uscal::liberty::Templates {tree} {
    set out {}
    foreach g [lindex $tree 3] {
	if {[lindex $g 0] ne "group"} continue
	set vars {}
	for {set n 1} {$n <= 3} {incr n} {
	    set v [attr_value $g variable_$n {}]
	    if {$v eq ""} break
	    lappend vars $v
	}
	if {[llength $vars]} {
	    dict set out [list [lindex $g 1] [lindex $g 2 0]] $vars
	}
    }
    return $out
}

# ::uscal::liberty::ConvertGroup --
#
#	A group with every value that carries a unit converted.  A group
#	with index_N or values is a table (or a template) and converts as
#	ConvertTable says; attributes convert by attrKinds and
#	complexKinds; child groups recurse.
#
# Arguments:
#	g	a group.
#	kf	dictionary kind -> factor (KindFactors).
#	templates  the library's templates (Templates).
#	name	library name for messages.
#	parent	type of the group above ("" for the library).
#	where	path of the group above, for messages ("" at the top).
# Results:
#	The converted group.
# Errors:
#	"NAME: PATH: ..." for what cannot be converted: a number that is
#	not one, a table or index variable of no known unit.

proc ::uscal::liberty::ConvertGroup {g kf templates name parent {where ""}} {
    variable attrKinds
    variable complexKinds
    set type [lindex $g 1]
    set where [string trim "$where [Label $g]"]
    set kids [lindex $g 3]
    set isTable 0
    foreach kid $kids {
	if {[lindex $kid 0] eq "complex"
	    && [regexp {^(values|index_[123])$} [lindex $kid 1]]} {
	    set isTable 1
	}
    }
    if {$isTable} {
	set kids [ConvertTable $g $kf $templates $name $parent $where]
    }
    set i 0
    foreach kid $kids {
	lassign $kid kind aname v
	switch -- $kind {
	    attr {
		set k ""
		if {[dict exists $attrKinds $type.$aname]} {
		    set k [dict get $attrKinds $type.$aname]
		} elseif {[dict exists $attrKinds $aname]} {
		    set k [dict get $attrKinds $aname]
		}
		if {$k ne "" && [dict get $kf $k] != 1.0} {
		    lset kids $i 2 [Scale $v [dict get $kf $k] $name \
			"$where: $aname"]
		}
	    }
	    complex {
		if {[dict exists $complexKinds $aname]} {
		    lassign [dict get $complexKinds $aname] k pos
		    set f [dict get $kf $k]
		    if {$f != 1.0} {
			set args {}
			set n 0
			foreach a $v {
			    if {$pos eq "all" || $n in $pos} {
				set a [Scale $a $f $name "$where: $aname"]
			    }
			    lappend args $a
			    incr n
			}
			lset kids $i 2 $args
		    }
		}
	    }
	    group {
		lset kids $i [ConvertGroup $kid $kf $templates $name $type \
		    $where]
	    }
	}
	incr i
    }
    lset g 3 $kids
    return $g
}

# ::uscal::liberty::ConvertTable --
#
#	The children of a table or template group with its index_N and
#	values converted: index_N by the kind of variable_N (a template's
#	own, or that of the template the table names in the library it
#	comes from), values by tableKinds.
#
# Arguments:
#	g	the table or template group.
#	kf, templates, name, parent  as ConvertGroup.
#	where	the group's path for messages.
# Results:
#	The new list of children.
# Errors:
#	"NAME: WHERE: no unit known for TYPE tables"; "NAME: WHERE: no
#	template T in the library"; "NAME: WHERE: no unit known for
#	variable_N 'V'"; index_N with no variable_N; a value that is not a
#	number.  All -errorcode {USCAL LIBERTY UNITS}.

proc ::uscal::liberty::ConvertTable {g kf templates name parent where} {
    variable tableKinds
    variable variableKinds
    variable templateOf
    set type [lindex $g 1]
    set kids [lindex $g 3]
    set vars {}
    if {[attr_value $g variable_1 {}] ne ""} {
	# A template: its own variables.
	dict for {key v} $templates {
	    if {$key eq [list $type [lindex $g 2 0]]} {
		set vars $v
	    }
	}
    } elseif {[llength [lindex $g 2]] && [lindex $g 2 0] ne "scalar"} {
	set tname [lindex $g 2 0]
	set want lu_table_template
	if {[dict exists $templateOf $type]} {
	    set want [dict get $templateOf $type]
	}
	set found 0
	foreach key [list [list $want $tname] {*}[dict keys $templates]] {
	    if {[dict exists $templates $key] && [lindex $key 1] eq $tname} {
		set vars [dict get $templates $key]
		set found 1
		break
	    }
	}
	if {!$found} {
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"$name: $where: no template $tname in the library"
	}
    }
    set i 0
    foreach kid $kids {
	lassign $kid kind aname v
	if {$kind eq "complex" && [regexp {^index_([123])$} $aname -> n]} {
	    if {$n > [llength $vars]} {
		return -code error -errorcode {USCAL LIBERTY UNITS} \
		    "$name: $where: $aname has no variable_$n to give its unit"
	    }
	    set var [lindex $vars $n-1]
	    if {![dict exists $variableKinds $var]} {
		return -code error -errorcode {USCAL LIBERTY UNITS} \
		    "$name: $where: no unit known for variable_$n '$var'"
	    }
	    set f [dict get $kf [dict get $variableKinds $var]]
	    if {$f != 1.0} {
		lset kids $i 2 [lmap a $v {Scale $a $f $name "$where: $aname"}]
	    }
	} elseif {$kind eq "complex" && $aname eq "values"} {
	    if {[dict exists $tableKinds $parent/$type]} {
		set k [dict get $tableKinds $parent/$type]
	    } elseif {[dict exists $tableKinds $type]} {
		set k [dict get $tableKinds $type]
	    } else {
		return -code error -errorcode {USCAL LIBERTY UNITS} \
		    "$name: $where: no unit known for $type tables"
	    }
	    set f [dict get $kf $k]
	    if {$f != 1.0} {
		lset kids $i 2 [lmap a $v {Scale $a $f $name "$where: values"}]
	    }
	}
	incr i
    }
    return $kids
}

# ::uscal::liberty::Scale --
#
#	A number, or a list of numbers separated by commas (an index or
#	values row), times a factor, written with 10 significant digits
#	(normalise's precision); a list keeps ", " between numbers.
#
# Arguments:
#	v	the value text.
#	f	the factor.
#	name, where  for messages.
# Results:
#	The new text.
# Errors:
#	"NAME: WHERE: 'x' is not a number", -errorcode {USCAL LIBERTY UNITS}.

proc ::uscal::liberty::Scale {v f name where} {
    set out {}
    foreach p [regexp -all -inline {[^,\s]+} $v] {
	if {![string is double -strict $p]} {
	    return -code error -errorcode {USCAL LIBERTY UNITS} \
		"$name: $where: '$p' is not a number"
	}
	lappend out [format %.10g [expr {$p * $f}]]
    }
    if {![llength $out]} {
	return -code error -errorcode {USCAL LIBERTY UNITS} \
	    "$name: $where: '$v' is not a number"
    }
    return [join $out ", "]
}

# ::uscal::liberty::CheckCorner --
#
#	Two libraries are of one corner: nom_voltage, nom_temperature,
#	nom_process, and the process, temperature and voltage of their
#	default operating conditions agree within 1e-9 relative, voltages
#	taken into the first library's voltage_unit.  An attribute both
#	lack agrees.
#
# Arguments:
#	tree1, tree2	library groups.
#	name1, name2	their names for messages.
#	vf	factor of the second library's voltages into the first's
#		unit.
# Results:
#	None.
# Errors:
#	"cannot merge: another corner: ATTR differs: NAME1 has V1, NAME2
#	has V2" (V2 in the first's unit in parentheses when converted;
#	"(none)" for a missing one; the operating conditions' name beside
#	their values), -errorcode {USCAL LIBERTY CORNER}.

proc ::uscal::liberty::CheckCorner {tree1 tree2 name1 name2 vf} {
    variable cornerAttrs
    set pairs {}
    foreach a $cornerAttrs {
	lappend pairs $a [attr_value $tree1 $a {}] [attr_value $tree2 $a {}] \
	    [expr {$a eq "nom_voltage" ? $vf : 1.0}] "" ""
    }
    set oc1 [DefaultConditions $tree1]
    set oc2 [DefaultConditions $tree2]
    if {[llength $oc1] || [llength $oc2]} {
	foreach a {process temperature voltage} {
	    lappend pairs "operating_conditions $a"
	    foreach oc [list $oc1 $oc2] {
		lappend pairs [attr_value $oc $a {}]
	    }
	    lappend pairs [expr {$a eq "voltage" ? $vf : 1.0}]
	    foreach oc [list $oc1 $oc2] {
		if {[llength $oc]} {
		    lappend pairs " ([lindex $oc 2 0])"
		} else {
		    lappend pairs ""
		}
	    }
	}
    }
    foreach {a v1 v2 f l1 l2} $pairs {
	if {$v1 eq "" && $v2 eq ""} continue
	set same 0
	if {[string is double -strict $v1] && [string is double -strict $v2]} {
	    set x [expr {$v2 * $f}]
	    set same [expr {abs($v1 - $x) <= 1e-9 * max(abs($v1), abs($x))}]
	} elseif {$v1 ne "" && $v2 ne ""} {
	    set same [expr {[CanonValue $v1] eq [CanonValue $v2]}]
	}
	if {!$same} {
	    # (Not expr's ?: here, which would rewrite "1.80" as 1.8.)
	    set t1 [UnitText $v1]
	    set t2 [UnitText $v2]
	    if {$f != 1.0 && [string is double -strict $v2]} {
		append t2 " ([format %.10g [expr {$v2 * $f}]] in ${name1}'s\
		    voltage_unit)"
	    }
	    return -code error -errorcode {USCAL LIBERTY CORNER} \
		"cannot merge: another corner: $a differs: $name1 has\
		 $t1$l1, $name2 has $t2$l2"
	}
    }
    return
}

# ::uscal::liberty::DefaultConditions --
#
#	A library's default operating conditions: the operating_conditions
#	group default_operating_conditions names, else the first one.
#
# Arguments:
#	tree	library group.
# Results:
#	The group, or "" when the library has none.

proc ::uscal::liberty::DefaultConditions {tree} {
    set name [attr_value $tree default_operating_conditions {}]
    if {$name ne ""} {
	set g [find_groups $tree operating_conditions $name]
	if {[llength $g]} {
	    return [lindex $g 0]
	}
    }
    return [lindex [find_groups $tree operating_conditions] 0]
}

# ::uscal::liberty::UnitText --
#
#	Unit value as written in the library, for messages.
#
# Arguments:
#	v	attribute value or "".
# Results:
#	Text such as "1ns" or "1.0 pf" or "(none)".

proc ::uscal::liberty::UnitText {v} {
    if {$v eq ""} {
        return "(none)"
    }
    return [join $v " "]
}
