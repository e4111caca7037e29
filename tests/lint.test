# lint.test --
#
#	Tests of the Liberty lint (lib/uscal/lint*.tcl): clean on the
#	project's sample and on the kit's shipped typical hd library; each
#	broken copy tests/cases/lint_*.lib caught; and each further check
#	caught on a one-line edit of the sample text.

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
	::uscal::lint::check_file $shippedFile
    } -result {}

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
                    values("0.01722511} {index_1("0.01, 1.5, 0.122474");
                    index_2("0.0005, 0.00356533, 0.0254232, 0.181284");
                    values("0.01722511}}
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: index_1 is not increasing: 1.5 then 0.122474}}

    test lint-4.14 {table with a missing row} -body {
	Lint [list "\"0.05410076, 0.09163554, 0.2548676, 1.403266\", \\\n                        " ""]
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: values have 2 rows, index sizes (3x4) need 3 rows of 4}}

    test lint-4.15 {table value not a number} -body {
	Lint {1.403266 1.40x}
    } -result {{cell usc_inv_1 pin Y timing (A) cell_rise usc_del_3x4: values: '1.40x' is not a number}}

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
}

namespace delete ::lint_test
cleanupTests
