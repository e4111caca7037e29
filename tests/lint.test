# lint.test --
#
#	Tests of the Liberty lint (lib/uscal/lint*.tcl): clean on the
#	project's sample and on the kit's shipped typical hd library (and
#	its eight twins, with planted sense faults caught); each broken copy
#	tests/cases/lint_*.lib caught; each further check caught on a
#	one-line edit of the sample text; every header gate just past its
#	limit on each side; and the when, sdf_cond and timing_sense rules on
#	gates built from the sample's cell (Gate), each failing case beside
#	the nearest form that passes.

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal

namespace eval ::lint_test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable sampleFile [file join $cases uscal_sample.lib]
    variable shippedFile [file join $::env(PDK_ROOT) sky130A libs.ref \
	sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set f [open $sampleFile]
    variable sample [read $f]
    close $f
    unset f

    # Lint --
    #	Lint messages of the sample text after a string map, with the
    #	"s.lib: library uscal_sample " prefix removed.
    proc Lint {map} {
	variable sample
	set text [string map $map $sample]
	if {$text eq $sample} {
	    return "edit did not apply: $map"
	}
	set tree [::uscal::liberty::parse_string $text s.lib]
	return [lmap m [::uscal::lint::check $tree s.lib] {
	    regsub {^s\.lib: library uscal_sample ?} $m {}
	}]
    }

    # Set --
    #	Lint of the sample with one library attribute line NAME : ...;
    #	set to VALUE.
    proc Set {name value} {
	variable sample
	if {![regexp "\n *$name : \[^\n\]*" $sample line]} {
	    return "no $name in the sample"
	}
	return [Lint [list $line "\n    $name : $value;"]]
    }

    # Gate --
    #	Lint of the sample with its cell turned into a gate: renamed
    #	usc_gate, input pins INPUTS (copies of pin A), output Y with
    #	function FUNC and one timing group per element of ARCS, a list of
    #	attribute name/value pairs followed by the sample arc's tables.
    #	EXTRA is a list of groups added to the cell (ff, latch).  The
    #	"s.lib: library uscal_sample cell usc_gate " prefix is removed.
    #	No number is new: the tables are the sample's.
    proc Gate {func inputs arcs {pinattrs {}} {extra {}}} {
	variable sampleFile
	set lib [::uscal::liberty::parse_file $sampleFile]
	set c [::uscal::liberty::cell $lib usc_inv_1]
	set pa [::uscal::liberty::find_path $c pin A]
	set py [::uscal::liberty::find_path $c pin Y]
	set tables {}
	foreach k [::uscal::liberty::children \
		       [lindex [::uscal::liberty::find_groups $py timing] 0]] {
	    if {[lindex $k 0] eq "group"} { lappend tables $k }
	}
	set ykids {}
	foreach k [::uscal::liberty::children $py] {
	    if {[lindex $k 0] ne "group"} { lappend ykids $k }
	}
	foreach {a v} $pinattrs {
	    lappend ykids [list attr $a $v]
	}
	foreach arc $arcs {
	    set attrs [lmap {a v} $arc {list attr $a $v}]
	    lappend ykids [list group timing {} [concat $attrs $tables]]
	}
	set py [list group pin Y $ykids]
	set py [::uscal::liberty::set_attr $py function $func]
	set kids [::uscal::liberty::find_groups $c pg_pin]
	foreach i $inputs {
	    lappend kids [lreplace $pa 2 2 [list $i]]
	}
	lappend kids $py {*}$extra
	set c [list group cell usc_gate $kids]
	set lib [::uscal::liberty::set_cell [::uscal::liberty::subset $lib {}] $c]
	return [lmap m [::uscal::lint::check $lib s.lib] {
	    regsub {^s\.lib: library uscal_sample cell usc_gate ?} $m {}
	}]
    }

    # LintCase --
    #	Lint messages of tests/cases/NAME with the file and library
    #	prefix removed.
    proc LintCase {name} {
	variable cases
	set path [file join $cases $name]
	set n [string length "$path: "]
	return [lmap m [::uscal::lint::check_file $path] {
	    regsub {^library [^ :]+ ?} [string range $m $n end] {}
	}]
    }

    test lint-1.1 {the sample is clean} -body {
	::uscal::lint::check_file $sampleFile
    } -result {}

    test lint-1.2 {the shipped tt library is clean} -body {
	variable shipped [::uscal::liberty::parse_file $shippedFile]
	::uscal::lint::check $shipped $shippedFile
    } -result {}

    # Twin --
    #	Lint of the shipped tt library cut to the eight twins, with the
    #	attribute ATTR of timing group number N (0-based) of pin PIN of
    #	sky130_fd_sc_hd__CELL set to VALUE (no edit when CELL is "").
    #	The file and library prefix is removed.
    proc Twin {{cell ""} {pin ""} {n 0} {attr ""} {value ""}} {
	variable shipped
	set twins [lmap c {inv_1 inv_4 nand2_2 a22oi_1 mux2i_1 xor2_1 ebufn_2
	    dlxtp_1} {string cat sky130_fd_sc_hd__ $c}]
	set lib [::uscal::liberty::subset $shipped $twins]
	if {$cell ne ""} {
	    set c [::uscal::liberty::cell $lib sky130_fd_sc_hd__$cell]
	    set pi [lsearch -exact -index 2 [lindex $c 3] $pin]
	    set p [lindex $c 3 $pi]
	    set ti [lindex [lsearch -all -exact -index 1 [lindex $p 3] timing] $n]
	    lset p 3 $ti [::uscal::liberty::set_attr [lindex $p 3 $ti] $attr $value]
	    lset c 3 $pi $p
	    set lib [::uscal::liberty::set_cell $lib $c]
	}
	return [lmap m [::uscal::lint::check $lib t.lib] {
	    regsub {^t\.lib: library [^ ]+ cell sky130_fd_sc_hd__} $m {}
	}]
    }

    # The shipped library has no when or sdf_cond in its timing groups;
    # its 91 non_unate groups are all rising_edge/falling_edge arcs of
    # flip-flops and latches (function IQ or IQ_N); its non-unate
    # combinational arcs (xor2, mux2i S, ...) are two groups each.
    test lint-1.4 {the shipped twins are clean} -body {
	Twin
    } -result {}

    test lint-1.5 {shipped inverter with its sense flipped fails} -body {
	Twin inv_1 Y 0 timing_sense positive_unate
    } -result {{inv_1 pin Y timing (A): timing_sense positive_unate, but function "(!A)" allows only negative_unate}}

    test lint-1.6 {shipped xor2 with a non_unate group fails} -body {
	Twin xor2_1 X 0 timing_sense non_unate
    } -result {{xor2_1 pin X timing (A): non_unate arc written as one group: A both raises and lowers function "(A&!B) | (!A&B)"; write one positive_unate and one negative_unate group}}

    test lint-1.7 {shipped mux2i select with a non_unate group fails} -body {
	Twin mux2i_1 Y 3 timing_sense non_unate
    } -result {{mux2i_1 pin Y timing (S): non_unate arc written as one group: S both raises and lowers function "(!A0&!S) | (!A1&S)"; write one positive_unate and one negative_unate group}}

    test lint-1.8 {shipped nand2 arc under a when that blocks it fails} -body {
	Twin nand2_2 Y 0 when "!B"
    } -result {{nand2_2 pin Y timing (A): when "!B" without sdf_cond} {nand2_2 pin Y timing (A): timing_sense negative_unate, but function "(!A) | (!B)" under when "!B" allows none: the output does not change with A}}

    test lint-1.9 {sequential and three-state enable senses are not checked} -body {
	list [Twin dlxtp_1 Q 1 timing_sense positive_unate] \
	    [Twin ebufn_2 Z 1 timing_sense positive_unate]
    } -result {{} {}}

    test lint-1.3 {message format FILE: library L cell C pin P: problem} -body {
	lindex [::uscal::lint::check_file [file join $cases lint_no_direction.lib]] 0
    } -match glob -result {*lint_no_direction.lib: library uscal_no_direction cell usc_inv_1 pin A: missing direction}

    # ------------------------------------------------------------------
    # The broken copies in tests/cases/, one defect each.

    test lint-2.1 {missing direction} -body {
	LintCase lint_no_direction.lib
    } -result {{cell usc_inv_1 pin A: missing direction}}

    test lint-2.2 {missing delay_model} -body {
	LintCase lint_no_delay_model.lib
    } -result {{: missing delay_model}}

    test lint-2.3 {missing threshold} -body {
	LintCase lint_no_thresholds.lib
    } -result {{: missing input_threshold_pct_rise}}

    test lint-2.4 {missing voltage_map} -body {
	LintCase lint_no_voltage_map.lib
    } -result {{: no voltage_map} {cell usc_inv_1 pg_pin VPWR: voltage_name VPWR is in no voltage_map} {cell usc_inv_1 pg_pin VGND: voltage_name VGND is in no voltage_map} {cell usc_inv_1 pg_pin VPB: voltage_name VPB is in no voltage_map} {cell usc_inv_1 pg_pin VNB: voltage_name VNB is in no voltage_map}}

    test lint-2.5 {misspelt timing_sense} -body {
	LintCase lint_misspelt_sense.lib
    } -result {{cell usc_inv_1 pin Y timing (A): unknown attribute timming_sense (did you mean timing_sense?)} {cell usc_inv_1 pin Y timing (A): combinational arc without timing_sense}}

    test lint-2.6 {misspelt capacitance} -body {
	LintCase lint_misspelt_cap.lib
    } -result {{cell usc_inv_1 pin A: unknown attribute capacitence (did you mean capacitance?)}}

    test lint-2.7 {related_pin naming no pin} -body {
	LintCase lint_bad_related_pin.lib
    } -result {{cell usc_inv_1 pin Y timing (B): related_pin B names no pin of the cell}}

    test lint-2.8 {bad timing_sense} -body {
	LintCase lint_bad_timing_sense.lib
    } -result {{cell usc_inv_1 pin Y timing (A): timing_sense 'negative' is not one of positive_unate, negative_unate, non_unate}}

    test lint-2.9 {table shape mismatch} -body {
	LintCase lint_table_shape.lib
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: values have 3 values in row 2, index sizes (3x4) need 3 rows of 4}}

    # ------------------------------------------------------------------
    # Library header.

    test lint-3.1 {delay_model other than table_lookup} -body {
	Lint {table_lookup generic_cmos}
    } -result {{: delay_model is 'generic_cmos', not table_lookup}}

    set n 0
    foreach a {time_unit voltage_unit current_unit leakage_power_unit
	input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall
	slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
	slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
	slew_derate_from_library nom_voltage nom_temperature nom_process} {
	regexp "\n *$a : \[^\n\]*" $sample line
	test lint-3.2.[incr n] "missing $a" -body {
	    Lint [list $line ""]
	} -result [list ": missing $a"]
    }

    test lint-3.3 {missing capacitive_load_unit} -body {
	Lint {{capacitive_load_unit(1.0000000000, "pf");} {}}
    } -result {{: missing capacitive_load_unit}}

    test lint-3.4 {bad units} -body {
	Lint {{"1ns"} {"1nV"} {"pf"} {"kohm"}}
    } -result {{: time_unit: bad unit '1nV'} {: capacitive_load_unit: bad unit '1.0000000000 kohm'}}

    test lint-3.5 {threshold out of range, lower above upper} -body {
	Lint {{slew_lower_threshold_pct_rise : 20.000000000;} {slew_lower_threshold_pct_rise : 90.0;}
	      {input_threshold_pct_fall : 50.000000000;} {input_threshold_pct_fall : 150.0;}}
    } -result {{: input_threshold_pct_fall is '150.0', not a percentage} {: slew_lower_threshold_pct_rise 90.0 is not below slew_upper_threshold_pct_rise 80.00000000}}

    test lint-3.6 {default_operating_conditions names a missing group} -body {
	Lint {{default_operating_conditions : "tt_025C_1v80"} {default_operating_conditions : "tt"}}
    } -result {{: default_operating_conditions names no operating_conditions group: tt}}

    test lint-3.7 {no operating_conditions group} -body {
	Lint {{operating_conditions ("tt_025C_1v80")} {operating_condition ("tt_025C_1v80")}}
    } -result {{: no operating_conditions group} {: default_operating_conditions names no operating_conditions group: tt_025C_1v80} {: unknown group operating_condition (did you mean operating_conditions?)}}

    test lint-3.8 {operating_conditions without voltage} -body {
	Lint {{        voltage : 1.8000000000;} {}}
    } -result {{operating_conditions tt_025C_1v80: missing or bad voltage}}

    test lint-3.9 {nominal value not a number} -body {
	Lint {{nom_voltage : 1.8000000000;} {nom_voltage : high;}}
    } -result {{: nom_voltage is 'high', not a number}}

    test lint-3.10 {template index not increasing} -body {
	Lint {{index_2("1, 2, 3, 4")} {index_2("1, 2, 2, 4")}}
    } -result {{lu_table_template usc_del_3x4: index_2 is not increasing: 2 then 2}}

    test lint-3.11 {template index without variable} -body {
	Lint {{variable_2 : "total_output_net_capacitance";} {}}
    } -match glob -result {{lu_table_template usc_del_3x4: index_2 without variable_2} *}

    # ------------------------------------------------------------------
    # Cells, pins, arcs.

    test lint-4.1 {pg_pin without pg_type} -body {
	Lint {{pg_type : "pwell";} {}}
    } -result {{cell usc_inv_1 pg_pin VNB: missing pg_type}}

    test lint-4.2 {pg_pin with an unknown pg_type} -body {
	Lint {{pg_type : "pwell";} {pg_type : "p_well";}}
    } -result {{cell usc_inv_1 pg_pin VNB: unknown pg_type 'p_well'}}

    test lint-4.3 {pg_pin voltage_name in no voltage_map} -body {
	Lint {{voltage_name : "VPB";} {voltage_name : "VPB1";}}
    } -result {{cell usc_inv_1 pg_pin VPB: voltage_name VPB1 is in no voltage_map}}

    test lint-4.4 {output pin without function} -body {
	Lint {{function : "(!A)";} {}}
    } -result {{cell usc_inv_1 pin Y: output pin without function}}

    test lint-4.5 {unknown direction} -body {
	Lint {{direction : "input";} {direction : "in";}}
    } -result {{cell usc_inv_1 pin A: unknown direction 'in'}}

    test lint-4.6 {missing related_power_pin} -body {
	Lint [list "direction : \"input\";\n            related_power_pin : \"VPWR\";" \
		  "direction : \"input\";"]
    } -result {{cell usc_inv_1 pin A: missing related_power_pin}}

    test lint-4.7 {related_ground_pin naming no pg_pin} -body {
	Lint [list "related_ground_pin : \"VGND\";\n            capacitance" \
		  "related_ground_pin : \"VSS\";\n            capacitance"]
    } -result {{cell usc_inv_1 pin A: related_ground_pin VSS names no pg_pin of the cell}}

    test lint-4.8 {related_power_pin naming a well pin} -body {
	Lint [list "related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n            capacitance" \
		  "related_power_pin : \"VPB\";\n            related_ground_pin : \"VGND\";\n            capacitance"]
    } -result {{cell usc_inv_1 pin A: related_power_pin VPB is a nwell pg_pin, not a power pin}}

    test lint-4.9 {timing without related_pin} -body {
	Lint {{related_pin : "A";} {}}
    } -result {{cell usc_inv_1 pin Y timing (): timing without related_pin}}

    test lint-4.10 {unknown timing_type} -body {
	Lint {combinational combinatorial}
    } -result {{cell usc_inv_1 pin Y timing (A): unknown timing_type 'combinatorial'}}

    test lint-4.11 {delay arc without timing_sense} -body {
	Lint {{timing_sense : "negative_unate";} {}}
    } -result {{cell usc_inv_1 pin Y timing (A): combinational arc without timing_sense}}

    test lint-4.12 {table template not defined} -body {
	Lint {{cell_fall ("usc_del_3x4")} {cell_fall ("usc_del_4x4")}}
    } -result {{cell usc_inv_1 pin Y timing (A) cell_fall usc_del_4x4: table template 'usc_del_4x4' is not defined by a lu_table_template or power_lut_template}}

    test lint-4.13 {table index not increasing} -body {
	Lint {{index_1("0.01, 0.122474, 1.5");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01446962} {index_1("0.01, 1.5, 0.122474");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01446962}}
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: index_1 is not increasing: 1.5 then 0.122474}}

    test lint-4.14 {table with a missing row} -body {
	Lint [list "\"0.04456626, 0.08007583, 0.2094158, 1.10033\", \\\n                        " ""]
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: values have 2 rows, index sizes (3x4) need 3 rows of 4}}

    test lint-4.15 {table value not a number} -body {
	Lint {1.10033 1.10x}
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: values: '1.10x' is not a number}}

    test lint-4.16 {misspelt group name} -body {
	Lint {{cell_rise (} {cell_rsie (}}
    } -result {{cell usc_inv_1 pin Y timing (A): unknown group cell_rsie (did you mean cell_rise?)}}

    test lint-4.17 {duplicate cell} -body {
	set lib [::uscal::liberty::parse_file $sampleFile]
	set lib [lreplace $lib 3 3 [concat [lindex $lib 3] \
	    [list [::uscal::liberty::cell $lib usc_inv_1]]]]
	::uscal::lint::check $lib s.lib
    } -result {{s.lib: library uscal_sample cell usc_inv_1: duplicate cell}}

    test lint-4.18 {define makes a user attribute known} -body {
	Lint {{    delay_model : "table_lookup";} {    delay_model : "table_lookup";
    define (usc_run, timing, string);} {timing_type : "combinational";} {timing_type : "combinational";
                usc_run : "r1";}}
    } -result {}

    test lint-4.19 {a user attribute without define is unknown} -body {
	Lint {{timing_type : "combinational";} {timing_type : "combinational";
                usc_run : "r1";}}
    } -result {{cell usc_inv_1 pin Y timing (A): unknown attribute usc_run}}

    test lint-4.20 {cell without pg_pin} -body {
	set lib [::uscal::liberty::parse_file $sampleFile]
	set c [::uscal::liberty::cell $lib usc_inv_1]
	set kids {}
	foreach k [lindex $c 3] {
	    if {[lindex $k 1] ni {pg_pin}} { lappend kids $k }
	}
	lset c 3 $kids
	::uscal::lint::check [::uscal::liberty::set_cell $lib $c] s.lib
    } -result {{s.lib: library uscal_sample cell usc_inv_1: no pg_pin} {s.lib: library uscal_sample cell usc_inv_1 pin A: related_power_pin VPWR names no pg_pin of the cell} {s.lib: library uscal_sample cell usc_inv_1 pin A: related_ground_pin VGND names no pg_pin of the cell} {s.lib: library uscal_sample cell usc_inv_1 pin Y: related_power_pin VPWR names no pg_pin of the cell} {s.lib: library uscal_sample cell usc_inv_1 pin Y: related_ground_pin VGND names no pg_pin of the cell}}

    # ------------------------------------------------------------------
    # Header gates just past their limits, each side: a value just
    # outside fails, the nearest value inside passes.

    set n 0
    foreach a {input_threshold_pct_rise input_threshold_pct_fall
	output_threshold_pct_rise output_threshold_pct_fall} {
	foreach v {100 0} {
	    test lint-5.1.[incr n] "$a $v is a percentage" -body {
		Set $a $v
	    } -result {}
	}
	foreach v {100.01 -0.01} {
	    test lint-5.1.[incr n] "$a $v is not a percentage" -body {
		Set $a $v
	    } -result [list ": $a is '$v', not a percentage"]
	}
    }
    foreach e {rise fall} {
	test lint-5.2.$e.1 "slew_lower_threshold_pct_$e 0 passes" -body {
	    Set slew_lower_threshold_pct_$e 0
	} -result {}
	test lint-5.2.$e.2 "slew_lower_threshold_pct_$e -0.01 fails" -body {
	    Set slew_lower_threshold_pct_$e -0.01
	} -result [list ": slew_lower_threshold_pct_$e is '-0.01', not a percentage"]
	test lint-5.2.$e.3 "slew_upper_threshold_pct_$e 100 passes" -body {
	    Set slew_upper_threshold_pct_$e 100
	} -result {}
	test lint-5.2.$e.4 "slew_upper_threshold_pct_$e 100.01 fails" -body {
	    Set slew_upper_threshold_pct_$e 100.01
	} -result [list ": slew_upper_threshold_pct_$e is '100.01', not a percentage"]
	test lint-5.3.$e.1 "slew lower = upper ($e) fails" -body {
	    Set slew_lower_threshold_pct_$e 80
	} -result [list ": slew_lower_threshold_pct_$e 80 is not below slew_upper_threshold_pct_$e 80.00000000"]
	test lint-5.3.$e.2 "slew lower just below upper ($e) passes" -body {
	    Set slew_lower_threshold_pct_$e 79.99
	} -result {}
	test lint-5.3.$e.3 "slew upper = lower ($e) fails" -body {
	    Set slew_upper_threshold_pct_$e 20
	} -result [list ": slew_lower_threshold_pct_$e 20.000000000 is not below slew_upper_threshold_pct_$e 20"]
	test lint-5.3.$e.4 "slew upper just above lower ($e) passes" -body {
	    Set slew_upper_threshold_pct_$e 20.01
	} -result {}
    }

    test lint-5.4.1 {slew_derate_from_library 0 fails} -body {
	Set slew_derate_from_library 0
    } -result {{: slew_derate_from_library is '0', not a positive number}}

    test lint-5.4.2 {slew_derate_from_library -0.1 fails} -body {
	Set slew_derate_from_library -0.1
    } -result {{: slew_derate_from_library is '-0.1', not a positive number}}

    test lint-5.4.3 {slew_derate_from_library 0.01 passes} -body {
	Set slew_derate_from_library 0.01
    } -result {}

    test lint-5.4.4 {slew_derate_from_library not a number fails} -body {
	Set slew_derate_from_library one
    } -result {{: slew_derate_from_library is 'one', not a positive number}}

    test lint-5.5.1 {voltage_map with three arguments fails} -body {
	Lint {{voltage_map("VPB", 1.8000000000);} {voltage_map("VPB", 1.8000000000, 0);}}
    } -result {{: bad voltage_map(VPB,1.8000000000,0)}}

    test lint-5.5.2 {voltage_map with one argument fails} -body {
	Lint {{voltage_map("VPB", 1.8000000000);} {voltage_map("VPB");}}
    } -result {{: bad voltage_map(VPB)}}

    test lint-5.5.3 {voltage_map with a voltage that is no number fails} -body {
	Lint {{voltage_map("VPB", 1.8000000000);} {voltage_map("VPB", "1.8V");}}
    } -result {{: bad voltage_map(VPB,1.8V)}}

    test lint-5.5.4 {voltage_map with a number written otherwise passes} -body {
	Lint {{voltage_map("VPB", 1.8000000000);} {voltage_map("VPB", 1.8);}}
    } -result {}

    set tmpl "    lu_table_template (%s) \{\n        variable_1 : \"input_net_transition\";\n        index_1(\"1, 2, 3\");\n    \}\n    cell (\"usc_inv_1\") \{"
    test lint-5.6.1 {lu_table_template without a name fails} -body {
	Lint [list "    cell (\"usc_inv_1\") \{" [format $tmpl ""]]
    } -result {{lu_table_template (): template without a name}}

    test lint-5.6.2 {lu_table_template with an empty name fails} -body {
	Lint [list "    cell (\"usc_inv_1\") \{" [format $tmpl {""}]]
    } -result {{lu_table_template (""): template without a name}}

    test lint-5.6.3 {lu_table_template with a name passes} -body {
	Lint [list "    cell (\"usc_inv_1\") \{" [format $tmpl {"usc_tr_3"}]]
    } -result {}

    test lint-5.7.1 {template index_1 with two strings fails} -body {
	Lint {{index_1("1, 2, 3");} {index_1("1, 2", "3");}}
    } -result {{lu_table_template usc_del_3x4: index_1 has 2 arguments, expected one string}}

    test lint-5.7.2 {template index_1 with one string passes} -body {
	Lint {{index_1("1, 2, 3");} {index_1("1,2,3");}}
    } -result {}

    test lint-5.7.3 {table index_1 with two strings fails} -body {
	Lint {{index_1("0.01, 0.122474, 1.5");} {index_1("0.01, 0.122474", "1.5");}}
    } -result [lmap t {cell_rise rise_transition cell_fall fall_transition} {
	string cat "cell usc_inv_1 pin Y timing (A) $t usc_del_3x4: index_1 has" \
	    " 2 arguments, expected one string"
    }]

    test lint-5.7.4 {table index_1 with one string passes} -body {
	Lint {{index_1("0.01, 0.122474, 1.5");} {index_1("0.01,0.122474,1.5");}}
    } -result {}

    # ------------------------------------------------------------------
    # when and sdf_cond of timing groups (lint_arcs.tcl): each case that
    # fails beside the nearest form that passes.  The gates are built
    # from the sample's cell by Gate; a22oi-like: Y = !((A1&A2)|(B1&B2)).

    variable a22 {!((A1&A2)|(B1&B2))}
    variable a22in {A1 A2 B1 B2}
    # Gate22 --
    #	Lint of the a22 gate with one arc from A1 carrying ATTRS.
    proc Gate22 {attrs} {
	variable a22
	variable a22in
	return [Gate $a22 $a22in [list [concat {related_pin A1
	    timing_sense negative_unate timing_type combinational} $attrs]]]
    }

    test lint-6.1.1 {when and sdf_cond agreeing pass} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"}
    } -result {}

    test lint-6.1.2 {when naming a pin the cell lacks fails} -body {
	Gate22 {when "A2&!B1&!B3" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"}
    } -result {{pin Y timing (A1): when "A2&!B1&!B3" names no pin of the cell: B3}}

    test lint-6.1.3 {when that does not parse fails} -body {
	Gate22 {when "A2&!B1&!" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"}
    } -result {{pin Y timing (A1): when "A2&!B1&!" does not parse: unexpected end}}

    test lint-6.1.4 {when with a Verilog operator does not parse} -body {
	Gate22 {when "A2&&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"}
    } -match glob -result {{pin Y timing (A1): when "A2&&!B1&!B2" does not parse: *}}

    test lint-6.2.1 {sdf_cond one level off its when fails} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1" disagrees with when "A2&!B1&!B2": at A2=1 B1=0 B2=0: when is 1, sdf_cond is 0}}

    test lint-6.2.2 {sdf_cond missing a term of its when fails} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0"}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0" disagrees with when "A2&!B1&!B2": at A2=1 B1=0 B2=1: when is 0, sdf_cond is 1}}

    set n 0
    foreach sdf {
	{A2 && !B1 && !B2}
	{A2&&~B1&&~B2}
	{(A2 == 1'b1) && (B1 == 1'b0) && (B2 == 1'b0)}
	{1'b1 == A2 && 1'b0 == B1 && 1'b0 == B2}
	{A2 == 1 && !(B1 || B2)}
	{A2 == 1'b1 && !(B1 == 1'b1 || B2 == 1'b1)}
	{A2 & ~(B1 | B2)}
	{A2 != 1'b0 && B1 != 1'b1 && B2 === 1'b0}
    } {
	test lint-6.3.[incr n] "sdf_cond form accepted: $sdf" -body {
	    Gate22 [list when "A2&!B1&!B2" sdf_cond $sdf]
	} -result {}
    }

    test lint-6.3.9 {|| in when and sdf_cond} -body {
	Gate {!(A&(B|C))} {A B C} {{related_pin A timing_sense negative_unate
	    when "B|C" sdf_cond "B == 1'b1 || C == 1'b1"}}
    } -result {}

    test lint-6.3.10 {|| against && fails} -body {
	Gate {!(A&(B|C))} {A B C} {{related_pin A timing_sense negative_unate
	    when "B|C" sdf_cond "B == 1'b1 && C == 1'b1"}}
    } -result {{pin Y timing (A): sdf_cond "B == 1'b1 && C == 1'b1" disagrees with when "B|C": at B=1 C=0: when is 1, sdf_cond is 0}}

    test lint-6.4.1 {sdf_cond without when fails} -body {
	Gate22 {sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0" without when}}

    test lint-6.4.2 {when without sdf_cond fails} -body {
	Gate22 {when "A2&!B1&!B2"}
    } -result {{pin Y timing (A1): when "A2&!B1&!B2" without sdf_cond}}

    test lint-6.4.3 {sdf_cond that does not parse fails} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 =="}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 ==" does not parse: unexpected end}}

    test lint-6.4.4 {sdf_cond with a wider constant fails} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 2'b00"}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 2'b00" does not parse: "2'b00" is not a one-bit constant}}

    test lint-6.4.5 {sdf_cond naming a pin the cell lacks fails} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B3 == 1'b0"}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B3 == 1'b0" names no pin of the cell: B3}}

    test lint-6.4.6 {sdf_cond with a trailing token fails} -body {
	Gate22 {when "A2&!B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0)"}
    } -result {{pin Y timing (A1): sdf_cond "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0)" does not parse: unexpected ")"}}

    test lint-6.5 {function that does not parse fails} -body {
	Gate {!((A1&A2)|(B1&B2)} {A1 A2 B1 B2} {{related_pin A1
	    timing_sense negative_unate}}
    } -result {{pin Y: function "!((A1&A2)|(B1&B2)" does not parse: missing ")"}}

    # ------------------------------------------------------------------
    # timing_sense against the function (lint_arcs.tcl).

    test lint-7.1.1 {inverter sense flipped fails (the planted fault)} -body {
	Lint {{timing_sense : "negative_unate";} {timing_sense : "positive_unate";}}
    } -result {{cell usc_inv_1 pin Y timing (A): timing_sense positive_unate, but function "(!A)" allows only negative_unate}}

    test lint-7.1.2 {inverter non_unate fails} -body {
	Lint {{timing_sense : "negative_unate";} {timing_sense : "non_unate";}}
    } -result {{cell usc_inv_1 pin Y timing (A): timing_sense non_unate, but function "(!A)" allows only negative_unate}}

    test lint-7.1.3 {buffer positive_unate passes} -body {
	Lint {{timing_sense : "negative_unate";} {timing_sense : "positive_unate";}
	      {function : "(!A)";} {function : "A";}}
    } -result {}

    test lint-7.2.1 {non_unate xor arc in one group fails} -body {
	Gate {A^B} {A B} {{related_pin A timing_sense non_unate
	    timing_type combinational}}
    } -result {{pin Y timing (A): non_unate arc written as one group: A both raises and lowers function "A^B"; write one positive_unate and one negative_unate group}}

    test lint-7.2.2 {non_unate arc without timing_type fails} -body {
	Gate {A^B} {A B} {{related_pin A timing_sense non_unate}}
    } -result {{pin Y timing (A): non_unate arc written as one group: A both raises and lowers function "A^B"; write one positive_unate and one negative_unate group}}

    test lint-7.2.3 {non_unate mux select in one group fails} -body {
	Gate {!((A0&!S)|(A1&S))} {A0 A1 S} {{related_pin S timing_sense non_unate}}
    } -result {{pin Y timing (S): non_unate arc written as one group: S both raises and lowers function "!((A0&!S)|(A1&S))"; write one positive_unate and one negative_unate group}}

    test lint-7.2.4 {non_unate arc as two unate groups passes} -body {
	Gate {A^B} {A B} {{related_pin A timing_sense positive_unate}
	    {related_pin A timing_sense negative_unate}}
    } -result {}

    test lint-7.2.5 {non_unate under a when that leaves both senses fails} -body {
	Gate {A^B^C} {A B C} {{related_pin A timing_sense non_unate
	    when "B" sdf_cond "B == 1'b1"}}
    } -result {{pin Y timing (A): non_unate arc written as one group: A both raises and lowers function "A^B^C" under when "B"; write one positive_unate and one negative_unate group}}

    test lint-7.2.6 {non_unate under a when that makes it unate fails} -body {
	Gate {A^B} {A B} {{related_pin A timing_sense non_unate
	    when "B" sdf_cond "B == 1'b1"}}
    } -result {{pin Y timing (A): timing_sense non_unate, but function "A^B" under when "B" allows only negative_unate}}

    test lint-7.2.7 {conditional unate groups of xor pass} -body {
	Gate {A^B} {A B} {{related_pin A timing_sense negative_unate
	    when "B" sdf_cond "B == 1'b1"} {related_pin A
	    timing_sense positive_unate when "!B" sdf_cond "B == 1'b0"}}
    } -result {}

    test lint-7.3.1 {sense the when cannot show fails} -body {
	Gate {A^B} {A B} {{related_pin A timing_sense positive_unate
	    when "B" sdf_cond "B == 1'b1"}}
    } -result {{pin Y timing (A): timing_sense positive_unate, but function "A^B" under when "B" allows only negative_unate}}

    test lint-7.3.2 {when making the output insensitive fails} -body {
	Gate22 {when "A2&B1&B2" sdf_cond "A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b1"}
    } -result {{pin Y timing (A1): timing_sense negative_unate, but function "!((A1&A2)|(B1&B2))" under when "A2&B1&B2" allows none: the output does not change with A1}}

    test lint-7.3.3 {the nearest sensitising when passes} -body {
	Gate22 {when "A2&B1&!B2" sdf_cond "A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0"}
    } -result {}

    test lint-7.3.4 {related pin the function does not read fails} -body {
	Gate {!(A&B)} {A B C} {{related_pin C timing_sense negative_unate}}
    } -result {{pin Y timing (C): timing_sense negative_unate, but function "!(A&B)" allows none: the output does not change with C}}

    test lint-7.3.5 {combinational_rise arc checked too} -body {
	Gate {!(A&B)} {A B} {{related_pin A timing_sense positive_unate
	    timing_type combinational_rise}}
    } -result {{pin Y timing (A): timing_sense positive_unate, but function "!(A&B)" allows only negative_unate}}

    test lint-7.3.6 {a list of related pins: each checked} -body {
	Gate {!(A&B)} {A B} {{related_pin "A B" timing_sense negative_unate}}
    } -result {}

    test lint-7.4.1 {three_state enable arc: sense not checked} -body {
	Gate {A} {A TE_B} {{related_pin A timing_sense positive_unate}
	    {related_pin TE_B timing_sense positive_unate
		timing_type three_state_enable}
	    {related_pin TE_B timing_sense negative_unate
		timing_type three_state_disable}} {three_state TE_B}
    } -result {}

    test lint-7.4.2 {three_state pin: its combinational arc is checked} -body {
	Gate {A} {A TE_B} {{related_pin A timing_sense negative_unate}} \
	    {three_state TE_B}
    } -result {{pin Y timing (A): timing_sense negative_unate, but function "A" allows only positive_unate}}

    test lint-7.4.3 {latch: rising_edge non_unate and D arc not checked} -body {
	Gate {IQ} {D GATE} {{related_pin GATE timing_sense non_unate
	    timing_type rising_edge} {related_pin D timing_sense positive_unate}} \
	    {} {{group latch {IQ IQ_N} {{attr enable GATE} {attr data_in D}}}}
    } -result {}

    test lint-7.4.4 {bus bits: truth-table checks skipped without an error} -body {
	Gate {!(A&D[0])} {A D[0]} {{related_pin A timing_sense negative_unate
	    when "D[0]" sdf_cond "D[0] == 1'b1"}}
    } -result {}
}

namespace delete ::lint_test
cleanupTests
