# spec.test --
#
#	What the project writes that a spec fixes, against the spec's own
#	values.  The spec of a corner is the kit's shipped Liberty header
#	(units, thresholds, slew derate, nominal and operating conditions,
#	voltage map, default limits), read here by a reader of its own (the
#	regular expressions below, not the project's Liberty parser), and
#	the statement.  Checked: every library the shared run wrote, the values
#	the decks use (kit::conditions) and a deck's own text.  Each planted
#	fault of a spec value -- capacitive_load_unit pF -> fF, operating
#	voltage 1.6, VPWR voltage_map 1.6, max_capacitance set to the
#	smallest load or just past its limit, an input's max_transition
#	below the header's -- is a case that must fail.  The limits are
#	those the project measured: max_transition of an input the header's
#	default_max_transition, max_capacitance of an output the load at
#	which its own tables reach that transition at an input slew of the
#	related pin's max_transition (read between two rows of a table
#	whose slews run past it: a hand-written cell).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set shippedFile [dict get [::uscal::kit::corner $kit $cname] liberty]

source [file join [file dirname [file normalize [info script]]] spec_check.tcl]

set shipped [::uscal::util::readfile $shippedFile]
foreach variant {plain extracted} {
    set ourText($variant) [::uscal::util::readfile [dict get $res $variant]]
    test spec-1.1-$variant "$variant library: units, thresholds, derate, conditions, voltage map and limits as the spec" -body {
	::spec::Problems $ourText($variant) $shipped
    } -result {}
}

test spec-1.2 {the reader sees what it checks: the shipped header's own values} -body {
    set h [::spec::Header $shipped]
    list [dict get $h time_unit] [dict get $h capacitive_load_unit] \
	[dict get $h voltage_map VPWR] [dict get $h operating_conditions tt_025C_1v80 voltage] \
	[dict get $h slew_lower_threshold_pct_rise] [dict get $h leakage_power_unit] \
	[dict get $h default_max_transition] [format %g [::spec::UnitValue [dict get $h leakage_power_unit] W]]
} -result {1ns {1.0000000000 pf} 1.8000000000 1.8000000000 20.000000000 1nW 1.5000000000 1e-09}

# The planted faults of spec values, each in a copy of the plain library
# (a regular expression, one line, and its replacement).
foreach {name from to want} {
    cap-unit-fF {capacitive_load_unit\(1\.0000000000, "pf"\)} {capacitive_load_unit(1.0000000000, "ff")}
	{capacitive_load_unit: 1.0000000000 ff, the shipped header 1.0000000000 pf}
    op-voltage {^(\s+)voltage : 1\.8000000000;} {\1voltage : 1.6;}
	{operating_conditions tt_025C_1v80 voltage: 1.6, the shipped header 1.8000000000}
    vpwr-map {voltage_map\("VPWR", 1\.8000000000\)} {voltage_map("VPWR", 1.6)}
	{voltage_map VPWR: 1.6, the shipped header 1.8000000000}
    time-unit {time_unit : "1ns";} {time_unit : "1ps";}
	{time_unit: 1ps, the shipped header 1ns}
    threshold {slew_upper_threshold_pct_rise : 80\.0+;} {slew_upper_threshold_pct_rise : 80.01;}
	{slew_upper_threshold_pct_rise: 80.01, the shipped header 80.00000000}
} {
    test spec-2-$name "planted fault $name fails the spec check" -body {
	if {![regsub -line $from $ourText(plain) $to text]} {
	    error "the edit did not apply: $from"
	}
	::spec::Problems $text $shipped
    } -result [list $want]
}

# The limits' planted faults, in copies of the plain library: usc_inv_1's
# max_capacitance set to its grid's smallest load (min for max), and
# moved just past and just inside 5 % of the transition it was measured
# at; an input's max_transition at the grid's smallest slew.
proc specInv1Cap {text} {
    if {![regexp {cell \("usc_inv_1"\).*?max_capacitance : ([0-9.eE+-]+);} $text -> c]} {
	error "usc_inv_1 has no max_capacitance"
    }
    return $c
}
proc specWithCap {text c} {
    set old [specInv1Cap $text]
    regsub "max_capacitance : [string map {. \\.} $old];" $text "max_capacitance : $c;" text
    return $text
}
test spec-2-max-capacitance {planted fault: max_capacitance set to the grid's smallest load fails} -body {
    set p [::spec::Problems [specWithCap $ourText(plain) 0.0005] $shipped]
    list [llength $p] [regexp {^cell usc_inv_1 pin Y max_capacitance: 0.0005, where its transition at the related pin's max_transition \(1\.5\) is [0-9.]+, not within 5 % of default_max_transition 1.5} [lindex $p 0]]
} -result {1 1}

test spec-2-max-capacitance-gate {max_capacitance: a load whose transition is 6 % over or under the limit fails, 4 % passes} -body {
    set lib [::uscal::liberty::parse_file [dict get $res plain]]
    # The load at which the table's transition is f times the limit, at
    # the input slew of pin A's max_transition, found on the same read
    # the check makes.
    set cell [::uscal::liberty::find_path $lib cell usc_inv_1]
    set slew [::uscal::liberty::attr_value [::uscal::liberty::find_path $cell pin A] max_transition]
    set t [lindex [::uscal::liberty::find_groups [::uscal::liberty::find_path $cell pin Y] timing] 0]
    set tabs [list [lindex [::uscal::liberty::find_groups $t rise_transition] 0] \
	[lindex [::uscal::liberty::find_groups $t fall_transition] 0]]
    lmap f {1.06 0.94 1.04 0.96} {
	set lo 0.0001
	set hi 10.0
	for {set k 0} {$k < 60} {incr k} {
	    set mid [expr {sqrt($lo * $hi)}]
	    set tt 0.0
	    foreach tab $tabs {
		set tt [expr {max($tt, [::spec::At $tab $slew $mid])}]
	    }
	    if {$tt > 1.5 * $f} { set hi $mid } else { set lo $mid }
	}
	llength [::spec::Problems [specWithCap $ourText(plain) [format %.6g $lo]] $shipped]
    }
} -result {1 1 0 0}

# A hand-written cell whose pin A's max_transition, the header's 1.5 ns,
# lies between two slews of its tables (1.0 and 2.5 ns, a third of the
# way), every value of a table different: rise_transition's rows at 1.0
# and 2.5 ns give {0.6 1.3 2.8} at 1.5 ns, which reaches 1.5 ns at load
# 0.1 + 0.2 * 0.2 / 1.5 = 0.1266667; the last row {1.0 1.7 3.2} would
# reach it at 0.01 + 0.09 * 0.5 / 0.7 = 0.07428571 (1.9 ns there, 27 %
# over; 1.1 ns at 1.5 ns and 0.07428571, 27 % under), the row at 1.0 ns
# gives 1.3 ns at 0.1266667 (13 % under).  fall_transition is smaller
# throughout.
proc specOffGridCell {cap} {
    set head [string range $::ourText(plain) 0 [expr {[string first "\n    cell (" $::ourText(plain)] - 1}]]
    set idx {
		    index_1("0.5, 1.0, 2.5");
		    index_2("0.01, 0.1, 0.3");}
    append head "
    cell (\"usc_offgrid\") {
	area : 1.0;
	pin (\"A\") {
	    direction : \"input\";
	    capacitance : 0.002;
	    max_transition : 1.5;
	}
	pin (\"Y\") {
	    direction : \"output\";
	    function : \"(!A)\";
	    max_capacitance : $cap;
	    timing () {
		related_pin : \"A\";
		timing_sense : \"negative_unate\";
		timing_type : \"combinational\";
		cell_rise (\"del_1_7_7\") {$idx
		    values(\"0.10, 0.50, 1.30\", \"0.15, 0.55, 1.35\", \"0.30, 0.70, 1.50\");
		}
		rise_transition (\"del_1_7_7\") {$idx
		    values(\"0.20, 0.90, 2.40\", \"0.40, 1.10, 2.60\", \"1.00, 1.70, 3.20\");
		}
		cell_fall (\"del_1_7_7\") {$idx
		    values(\"0.08, 0.40, 1.00\", \"0.12, 0.44, 1.04\", \"0.25, 0.57, 1.17\");
		}
		fall_transition (\"del_1_7_7\") {$idx
		    values(\"0.10, 0.60, 1.50\", \"0.25, 0.75, 1.65\", \"0.70, 1.20, 2.10\");
		}
	    }
	}
    }"
    # The library group's end (escaped: the proc's body keeps its braces
    # balanced).
    append head \n\}\n
}

test spec-2-max-capacitance-offgrid {max_capacitance read at the related pin's max_transition between two slews of the table: the load its interpolated row reaches the limit at passes, the load the largest slew's row reaches it at fails} -body {
    set pass [::spec::Problems [specOffGridCell 0.1266667] $shipped]
    set fail [::spec::Problems [specOffGridCell 0.07428571] $shipped]
    list $pass [llength $fail] [regexp {^cell usc_offgrid pin Y max_capacitance: 0.07428571, where its transition at the related pin's max_transition \(1\.5\) is 1\.1, not within 5 %} [lindex $fail 0]] \
	[format %.4g [::spec::At [lindex [::uscal::liberty::find_groups [lindex \
	    [::uscal::liberty::find_groups [::uscal::liberty::find_path \
	    [::uscal::liberty::parse_string [specOffGridCell 0.1]] cell usc_offgrid pin Y] timing] 0] \
	    rise_transition] 0] 2.5 0.1266667]]
} -result {{} 1 1 1.9}

test spec-2-max-transition {planted fault: an input's max_transition at the grid's smallest slew fails} -body {
    set text [regsub {(cell \("usc_inv_1"\).*?)max_transition : 1\.5;} $ourText(plain) {\1max_transition : 0.01;}]
    ::spec::Problems $text $shipped
} -result {{cell usc_inv_1 pin A max_transition: 0.01, the shipped default_max_transition 1.5000000000}}

# The values the decks use: kit::conditions against the shipped header,
# read by this file's own reader.
test spec-3.1 {kit::conditions: supply, temperature, thresholds, derate, limit and unit scales (time, load, leakage power, voltage, internal energy) as the shipped header} -body {
    set h [::spec::Header $shipped]
    set c [::uscal::kit::conditions $kit $cname]
    set bad {}
    foreach {key want} [list \
	    vdd [dict get $h nom_voltage] \
	    vdd [dict get $h operating_conditions tt_025C_1v80 voltage] \
	    temp [dict get $h nom_temperature] \
	    derate [dict get $h slew_derate_from_library] \
	    in_rise [expr {[dict get $h input_threshold_pct_rise] / 100.0}] \
	    in_fall [expr {[dict get $h input_threshold_pct_fall] / 100.0}] \
	    out_rise [expr {[dict get $h output_threshold_pct_rise] / 100.0}] \
	    out_fall [expr {[dict get $h output_threshold_pct_fall] / 100.0}] \
	    lo_rise [expr {[dict get $h slew_lower_threshold_pct_rise] / 100.0}] \
	    lo_fall [expr {[dict get $h slew_lower_threshold_pct_fall] / 100.0}] \
	    hi_rise [expr {[dict get $h slew_upper_threshold_pct_rise] / 100.0}] \
	    hi_fall [expr {[dict get $h slew_upper_threshold_pct_fall] / 100.0}] \
	    max_transition [dict get $h default_max_transition] \
	    time_scale 1e-9 cap_scale 1e-12 \
	    power_scale [::spec::UnitValue [dict get $h leakage_power_unit] W] \
	    volt_scale [::spec::UnitValue [dict get $h voltage_unit] V] \
	    energy_scale [expr {1e-12 * [::spec::UnitValue [dict get $h voltage_unit] V] ** 2}]] {
	if {![::spec::Same [dict get $c $key] $want]} {
	    lappend bad "$key [dict get $c $key], want $want"
	}
    }
    set bad
} -result {}

test spec-3.2 {a deck as made: supply, temperature and the meas thresholds of the header} -body {
    set cell [::uscal::cells::load [::uscal::cells::path sky130A usc_nand2_2]]
    set c [::uscal::kit::conditions $kit $cname]
    set arcs [::uscal::arcs::of_cell $cell]
    lassign [::uscal::deck::cell $kit $c $cell [lrange $arcs 0 0] {{{0.0531329} {0.0041970}}}] deck
    list [regexp -line {^\.temp 25\.0*$} $deck] [regexp -line {^\.param vdd=1\.8\d*$} $deck] \
	[regexp {meas tran delay_r trig v\(n_A\) val=0\.9 rise=1 targ v\(n_Y\) val=0\.9 fall=1} $deck] \
	[regexp {meas tran trans_r trig v\(n_Y\) val=1\.44 fall=1 targ v\(n_Y\) val=0\.36 fall=1} $deck] \
	[regexp {meas tran trans_f trig v\(n_Y\) val=0\.36 rise=1 targ v\(n_Y\) val=1\.44 rise=1} $deck] \
	[regexp {alter @vin_a\[pulse\] = \[ 0 1\.8 50e-12 8\.85548\d*e-11 8\.85548\d*e-11 } $deck] \
	[regexp {alter @vin_b\[pulse\] = \[ 1\.8 1\.8 } $deck] \
	[regexp {alter cload_y = 4\.197\d*e-15} $deck]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
