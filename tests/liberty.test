# liberty.test --
#
#	Tests of the Liberty core (lib/uscal/liberty*.tcl): tree format,
#	parse/write/parse round trips on the kit's shipped typical hd library
#	and on the project's own sample, syntax error lines, accessors,
#	subset and merge; merge converting units (every kind of value and
#	table, a unit just off 1 pF converted, just inside taken as
#	written, unreadable units, unknown tables and another corner
#	refused) and convert_units on the shipped library and back.

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal

namespace eval ::liberty_test {
    namespace import ::uscal::liberty::*
    variable here [file dirname [file normalize [info script]]]
    variable sampleFile [file join $here cases uscal_sample.lib]
    variable shippedFile [file join $::env(PDK_ROOT) sky130A libs.ref \
	sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

    # TempPath --
    #	A fresh temporary file name (the file is created empty).
    proc TempPath {} {
	close [file tempfile path uscal.lib]
	return $path
    }

    # Errline --
    #	"LINE: message" part of the error of parsing TEXT as file t.lib.
    proc Errline {text} {
	if {![catch {parse_string $text t.lib} msg opts]} {
	    return "no error"
	}
	if {[dict get $opts -errorcode] ne {USCAL LIBERTY SYNTAX}} {
	    return "errorcode [dict get $opts -errorcode]"
	}
	return [regsub {^t\.lib:} $msg {}]
    }

    # Sample --
    #	The parsed sample library.
    proc Sample {} {
	variable sampleFile
	return [parse_file $sampleFile]
    }

    # Renamed --
    #	The sample with its cell and library renamed.
    proc Renamed {lib cellname} {
	set s [Sample]
	set c [cell $s usc_inv_1]
	lset c 2 0 $cellname
	set s [subset $s {}]
	lset s 2 0 $lib
	return [set_cell $s $c]
    }

    # RoundTrip --
    #	Parse FILE, write it to a temporary file, parse that; 1 when the
    #	normalised trees are identical.
    proc RoundTrip {file} {
	set t1 [parse_file $file]
	set tmp [TempPath]
	write_file $t1 $tmp
	set t2 [parse_file $tmp]
	file delete $tmp
	return [expr {[normalise $t1] eq [normalise $t2]}]
    }

    # StaRead --
    #	Output of OpenSTA reading a Liberty file (empty when silent).
    proc StaRead {file} {
	set cmd [TempPath]
	set f [open $cmd w]
	puts $f "read_liberty {$file}"
	close $f
	set out [exec sta -no_init -no_splash -exit $cmd 2>@1]
	file delete $cmd
	return $out
    }

    # ------------------------------------------------------------------
    # Tree format.

    test liberty-1.1 {node formats: simple and complex attributes, define, groups} -body {
	set t [parse_string {library (x) {
	    define(def_sim_opt,library,string);
	    capacitive_load_unit(1.0000000000, "pf");
	    voltage_map("VPWR", 1.8);
	    time_unit : "1ns";
	    lu_table_template (t1) { index_1("0.01, 0.02"); }
	}}]
	set t
    } -result {group library x {{complex define {def_sim_opt library string}} {complex capacitive_load_unit {1.0000000000 pf}} {complex voltage_map {VPWR 1.8}} {attr time_unit 1ns} {group lu_table_template t1 {{complex index_1 {{0.01, 0.02}}}}}}}

    test liberty-1.2 {comments, continuations, escapes, optional ;} -body {
	parse_string "library (\"a b\") \{ /* one\n two */ x : 1 // c\n\
	    y : \"say \\\"hi\\\"\" \n values(\"1, 2\", \\\n \"3, 4\") \n\
	    g () \{ \} ; \}"
    } -result {group library {{a b}} {{attr x 1} {attr y {say "hi"}} {complex values {{1, 2} {3, 4}}} {group g {} {}}}}

    test liberty-1.3 {quoted string continued over lines} -body {
	parse_string "library (a) \{ f : \"A &\\\n B\"; \}"
    } -result {group library a {{attr f {A & B}}}}

    # ------------------------------------------------------------------
    # Syntax errors name file and line.

    test liberty-2.1 {unmatched close brace} -body {
	Errline "library (a) \{\n  x : 1;\n\}\n\}\n"
    } -result "4: unmatched '\}'"

    test liberty-2.2 {missing close brace names the opening line} -body {
	Errline "library (a) \{\n  cell (b) \{\n    x : 1;\n\}\n"
    } -result "4: missing '\}' for group library (a) opened at line 1"

    test liberty-2.3 {unterminated string} -body {
	Errline "library (a) \{\n  x : 1;\n  y : \"abc;\n  z : 2;\n\}\n"
    } -result {3: unterminated string}

    test liberty-2.4 {missing colon} -body {
	Errline "library (a) \{\n/* a\n comment\n*/\n  x 1;\n\}\n"
    } -result {5: x: expected ':' or '('}

    test liberty-2.5 {missing close parenthesis} -body {
	Errline "library (a) \{\n  index_1(\"1, 2\";\n\}\n"
    } -result {2: index_1: unexpected ';' in argument list}

    test liberty-2.6 {empty argument} -body {
	Errline "library (a) \{\n\n  f(1,,2);\n\}\n"
    } -result {3: f: empty argument}

    test liberty-2.7 {value missing after colon} -body {
	Errline "library (a) \{\n  x : ;\n\}\n"
    } -result {2: attribute x: expected a value after ':'}

    test liberty-2.8 {two top-level groups} -body {
	Errline "library (a) \{\n\}\nlibrary (b) \{\n\}\n"
    } -result {4: expected exactly one top-level group, found 2 statements}

    test liberty-2.9 {parse_file names the file} -setup {
	set tmp [TempPath]
	set f [open $tmp w]
	puts $f "library (a) \{\n  x : 1;\n  ) \n\}"
	close $f
    } -body {
	catch {parse_file $tmp} msg
	expr {$msg eq "$tmp:3: expected attribute or group name, found ')'"}
    } -cleanup {
	file delete $tmp
    } -result 1

    # ------------------------------------------------------------------
    # Round trips.

    test liberty-3.1 {round trip of the shipped tt library} -body {
	RoundTrip $shippedFile
    } -result 1

    test liberty-3.2 {round trip of the project's sample} -body {
	RoundTrip $sampleFile
    } -result 1

    test liberty-3.3 {writing is stable: write(parse(write(t))) = write(t)} \
	-body {
	set text [write [Sample]]
	expr {[write [parse_string $text]] eq $text}
    } -result 1

    test liberty-3.4 {values rows on continuation lines, numbers bare} -body {
	set text [write [Sample]]
	list [regexp {values\("[^"]+", \\\n +"} $text] \
	    [regexp {capacitance : 0.002208728;} $text] \
	    [regexp {capacitive_load_unit\(1.0000000000, "pf"\);} $text] \
	    [regexp {function : "\(!A\)";} $text]
    } -result {1 1 1 1}

    test liberty-3.5 {OpenSTA reads the written sample silently} -setup {
	set tmp [TempPath]
	write_file [Sample] $tmp
    } -body {
	StaRead $tmp
    } -cleanup {
	file delete $tmp
    } -result {}

    test liberty-3.6 {write_file keeps the old file on error} -setup {
	set tmp [TempPath]
	set f [open $tmp w]
	puts -nonewline $f "old"
	close $f
    } -body {
	set r [catch {write_file {group library x {{bogus node}}} $tmp} msg]
	set f [open $tmp]
	set old [read $f]
	close $f
	list $r $msg $old [glob -nocomplain $tmp.tmp*]
    } -cleanup {
	file delete $tmp
    } -result {1 {not a Liberty node: bogus node} old {}}

    # ------------------------------------------------------------------
    # normalise.

    test liberty-4.1 {numbers and number lists canonical} -body {
	set a [parse_string {library (a) { x : 1.0000000000; i("0.010, 0.02"); }}]
	set b [parse_string {library (a) { x : 1; i("1e-2,0.0200"); }}]
	expr {[normalise $a] eq [normalise $b]}
    } -result 1

    test liberty-4.2 {white space collapsed, order kept} -body {
	set a [parse_string {library (a) { f : " A  &  B "; y : 1; z : 2; }}]
	set b [parse_string {library (a) { f : "A & B"; y : 1; z : 2; }}]
	set c [parse_string {library (a) { f : "A & B"; z : 2; y : 1; }}]
	list [expr {[normalise $a] eq [normalise $b]}] \
	    [expr {[normalise $b] eq [normalise $c]}]
    } -result {1 0}

    test liberty-4.3 {a changed number is seen} -body {
	set a [normalise [Sample]]
	set s [Sample]
	set c [cell $s usc_inv_1]
	set i [lsearch -exact -index 2 [children $c] A]
	lset c 3 $i [set_attr [lindex $c 3 $i] capacitance 0.002208729]
	set b [normalise [set_cell $s $c]]
	expr {$a eq $b}
    } -result 0

    # ------------------------------------------------------------------
    # Accessors.

    test liberty-5.1 {node accessors} -body {
	set c [cell [Sample] usc_inv_1]
	set p [find_path $c pin Y]
	set t [lindex [find_groups $p timing] 0]
	list [node_kind $c] [node_type $c] [node_name $c] [node_args $c] \
	    [llength [find_groups $c pg_pin]] \
	    [node_name [lindex [find_groups $c pin A] 0]] \
	    [llength [children $t]] [node_name $t]
    } -result {group cell usc_inv_1 usc_inv_1 4 A 7 {}}

    test liberty-5.2 {missing cell names library and cell} -body {
	cell [Sample] usc_nand2_2
    } -returnCodes error -result {library uscal_sample: no cell usc_nand2_2}

    test liberty-5.3 {find_path reports the missing step} -body {
	find_path [Sample] cell usc_inv_1 pin Z
    } -returnCodes error -result {library uscal_sample cell usc_inv_1: no pin Z}

    test liberty-5.4 {attr_value present, default, missing} -body {
	set p [find_path [Sample] cell usc_inv_1 pin Y]
	list [attr_value $p direction] [attr_value $p three_state none] \
	    [catch {attr_value $p three_state} msg] $msg
    } -result {output none 1 {pin Y: no attribute three_state}}

    test liberty-5.5 {set_attr replaces in place or appends after attributes} -body {
	set p [find_path [Sample] cell usc_inv_1 pin A]
	set p [set_attr $p capacitance 0.003]
	set p [set_attr $p input_signal_level VPWR]
	lmap k [children $p] { lrange $k 1 2 }
    } -result {{direction input} {related_power_pin VPWR} {related_ground_pin VGND} {capacitance 0.003} {rise_capacitance 0.002208233} {fall_capacitance 0.002209222} {max_transition 1.5} {input_signal_level VPWR}}

    test liberty-5.6 {table_values and table_index} -body {
	set t [find_path [Sample] cell usc_inv_1 pin Y timing * cell_rise *]
	set v [table_values $t]
	list [table_index $t 1] [table_index $t 2] [llength $v] \
	    [llength [lindex $v 0]] [lindex $v 0 0]
    } -result {{0.01 0.122474 1.5} {0.0005 0.00356533 0.0254232 0.181284} 3 4 0.01446962}

    # ------------------------------------------------------------------
    # subset and merge.

    test liberty-6.1 {merge keeps the first header and both cells} -body {
	set m [merge [Sample] [Renamed other usc_inv_x]]
	list [node_name $m] [lmap c [find_groups $m cell] {node_name $c}] \
	    [attr_value $m delay_model]
    } -result {uscal_sample {usc_inv_1 usc_inv_x} table_lookup}

    test liberty-6.2 {subset keeps the header and the named cells} -body {
	set m [merge [Sample] [Renamed other usc_inv_x]]
	set s [subset $m usc_inv_x]
	list [lmap c [find_groups $s cell] {node_name $c}] \
	    [expr {[llength [children $s]] == [llength [children $m]] - 1}]
    } -result {usc_inv_x 1}

    test liberty-6.3 {subset names a missing cell} -body {
	subset [Sample] {usc_inv_1 usc_buf_1}
    } -returnCodes error -result {library uscal_sample: no cell usc_buf_1}

    test liberty-6.4 {merge refuses a duplicate cell} -body {
	merge [Sample] [Renamed other usc_inv_1] a.lib b.lib
    } -returnCodes error -result {cannot merge: cell usc_inv_1 is in both a.lib and b.lib}

    test liberty-6.9 {merge adds a template the first library lacks} -body {
	set b [Renamed other usc_inv_x]
	set tp {group lu_table_template usc_c_3 {{attr variable_1 related_pin_transition} {complex index_1 {{1, 2, 3}}}}}
	set b [lreplace $b 3 3 [linsert [children $b] 0 $tp]]
	set m [merge [Sample] $b]
	set names [lmap g [find_groups $m lu_table_template] {node_name $g}]
	set first [lsearch -index 1 [children $m] cell]
	set tpos [lsearch -index 2 [children $m] usc_c_3]
	list $names [expr {$tpos < $first}]
    } -result {{usc_del_3x4 usc_c_3} 1}

    test liberty-6.10 {merge refuses a template that differs} -body {
	set b [Renamed other usc_inv_x]
	set i [lsearch -index 1 [children $b] lu_table_template]
	lset b 3 $i 3 1 {attr variable_2 input_net_transition}
	merge [Sample] $b
    } -returnCodes error -result {cannot merge: lu_table_template usc_del_3x4 differs between uscal_sample and other}

    test liberty-6.11 {subset of the shipped library to the twins} -body {
	set twins {}
	foreach c {inv_1 inv_4 nand2_2 a22oi_1 mux2i_1 xor2_1 ebufn_2 dlxtp_1} {
	    lappend twins sky130_fd_sc_hd__$c
	}
	set s [subset [parse_file $shippedFile] $twins]
	set tmp [TempPath]
	write_file $s $tmp
	set r [list [llength [find_groups [parse_file $tmp] cell]] [StaRead $tmp]]
	file delete $tmp
	set r
    } -result {8 {}}

    test liberty-6.8 {the same unit written differently merges} -body {
	set b [Renamed other usc_inv_x]
	set i [lsearch -index 1 [children $b] capacitive_load_unit]
	lset b 3 $i {complex capacitive_load_unit {1000 ff}}
	llength [find_groups [merge [Sample] $b] cell]
    } -result 2

    # ------------------------------------------------------------------
    # merge converts units.  The second library is the test's own text
    # (RichText), one cell holding every kind of value merge converts,
    # each number written as its kind's command: T time, C capacitance,
    # V voltage, E internal energy, L leakage power, I current, R
    # resistance, D time per capacitance.  Written in the sample's units
    # (factor 1) it is the expected result; written in other units, each
    # number times the test's own factor for its kind, it must merge
    # back to the same values.  Every number is one of the sample's.

    variable richText {library ("other") {
    delay_model : "table_lookup";
    time_unit : "$u(time_unit)";
    voltage_unit : "$u(voltage_unit)";
    leakage_power_unit : "$u(leakage_power_unit)";
    current_unit : "$u(current_unit)";
    pulling_resistance_unit : "$u(pulling_resistance_unit)";
    capacitive_load_unit($u(capacitive_load_unit));
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : [V 1.8];
        process : 1;
        temperature : 25;
    }
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : [V 1.8];
    lu_table_template ("usc_del_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("[T 1, 2, 3]");
        index_2("[C 1, 2, 3, 4]");
    }
    power_lut_template ("usc_pwr_3x4") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("[T 1, 2, 3]");
        index_2("[C 1, 2, 3, 4]");
    }
    power_lut_template ("usc_pwr_3") {
        variable_1 : "input_transition_time";
        index_1("[T 1, 2, 3]");
    }
    lu_table_template ("usc_con_3") {
        variable_1 : "related_pin_transition";
        index_1("[T 1, 2, 3]");
    }
    output_current_template ("usc_ccs_1x1x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    cell ("usc_rich_1") {
        area : 3.7536;
        cell_leakage_power : [L 0.009006399];
        leakage_power () {
            when : "A";
            value : [L 0.004374734];
        }
        pin ("A") {
            direction : "input";
            capacitance : [C 0.002208728];
            rise_capacitance : [C 0.002208233];
            fall_capacitance : [C 0.002209222];
            rise_capacitance_range([C 0.002208233], [C 0.002208728]);
            fall_capacitance_range([C 0.002208728], [C 0.002209222]);
            max_transition : [T 1.5];
            min_pulse_width_high : [T 0.122474];
            min_pulse_width_low : [T 0.01];
            pulling_resistance : [R 1.5];
            pulling_current : [I 0.122474];
            internal_power () {
                rise_power ("usc_pwr_3") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    values("[E 0.01446962, 0.03353079, 0.1593932]");
                }
                fall_power ("usc_pwr_3") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    values("[E 0.009976393, 0.01991989, 0.08553635]");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "min_pulse_width";
                rise_constraint ("usc_con_3") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    values("[T 0.04456626, 0.08007583, 0.2094158]");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : [C 0.181284];
            min_capacitance : [C 0.0005];
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                rise_resistance : [D 0.1593932];
                cell_rise ("usc_del_3x4") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    index_2("[C 0.0005, 0.00356533, 0.0254232, 0.181284]");
                    values("[T 0.01446962, 0.03353079, 0.1593932, 1.049321]", \
                        "[T 0.04456626, 0.08007583, 0.2094158, 1.10033]", \
                        "[T 0.1668631, 0.2896352, 0.6872009, 1.73024]");
                }
                fall_transition ("usc_del_3x4") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    index_2("[C 0.0005, 0.00356533, 0.0254232, 0.181284]");
                    values("[T 0.004374734, 0.01604164, 0.1009372, 0.7066197]", \
                        "[T 0.01901634, 0.03558725, 0.1039432, 0.7066197]", \
                        "[T 0.1139704, 0.1750177, 0.3512312, 0.8432114]");
                }
                output_current_rise () {
                    vector ("usc_ccs_1x1x3") {
                        reference_time : [T 0.01];
                        index_1("[T 0.122474]");
                        index_2("[C 0.00356533]");
                        index_3("[T 0.01446962, 0.03353079, 0.1593932]");
                        values("[I 0.02753165, 0.05002286, 0.2108716]");
                    }
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("usc_pwr_3x4") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    index_2("[C 0.0005, 0.00356533, 0.0254232, 0.181284]");
                    values("[E 0.009006399, 0.03378746, 0.2108723, 1.473712]", \
                        "[E 0.02753165, 0.05002286, 0.2108716, 1.473713]", \
                        "[E 0.1274939, 0.2158787, 0.474861, 1.491214]");
                }
                fall_power ("usc_pwr_3x4") {
                    index_1("[T 0.01, 0.122474, 1.5]");
                    index_2("[C 0.0005, 0.00356533, 0.0254232, 0.181284]");
                    values("[E 0.009976393, 0.01991989, 0.08553635, 0.5508604]", \
                        "[E 0.02245976, 0.0490605, 0.1289002, 0.5943311]", \
                        "[E -0.01923964, 0.07915276, 0.3724306, 1.128559]");
                }
            }
        }
    }
}}

    # The sample's units, each with its factor 1.
    variable sampleUnits {
	time_unit {1ns 1} capacitive_load_unit {{1.0000000000, "pf"} 1}
	voltage_unit {1V 1} current_unit {1mA 1}
	pulling_resistance_unit {1kohm 1} leakage_power_unit {1nW 1}
    }

    # Rich --
    #	The test's library text in units UNITS: a dictionary unit
    #	attribute -> {value factor} (the sample's where left out), factor
    #	the number a value in the sample's unit is multiplied by in this
    #	one; internal energy takes C V^2, D T/C.  EDITS, a string map
    #	list, is applied to the text first.
    proc Rich {units {edits {}}} {
	variable richText
	variable sampleUnits
	variable factor
	dict for {a vf} [dict merge $sampleUnits $units] {
	    lassign $vf u($a) f($a)
	}
	set factor [dict create T $f(time_unit) C $f(capacitive_load_unit) \
	    V $f(voltage_unit) I $f(current_unit) R $f(pulling_resistance_unit) \
	    L $f(leakage_power_unit) \
	    E [expr {$f(capacitive_load_unit) * $f(voltage_unit) ** 2}] \
	    D [expr {double($f(time_unit)) / $f(capacitive_load_unit)}]]
	subst -nobackslashes [string map $edits $richText]
    }

    # Scaled --
    #	Numbers of one kind (T, C, V, E, L, I, R, D) in Rich's units: each
    #	number of ARGS times the kind's factor, joined by ", " (as typed
    #	where the factor is 1).
    proc Scaled {kind args} {
	variable factor
	set f [dict get $factor $kind]
	set parts [regexp -all -inline {[^,\s]+} [join $args " "]]
	if {$f == 1} {
	    return [join $parts ", "]
	}
	join [lmap x $parts {format %.17g [expr {$x * $f}]}] ", "
    }
    foreach k {T C V E L I R D} {
	interp alias {} ::liberty_test::$k {} ::liberty_test::Scaled $k
    }

    # Far --
    #	Where two trees differ: numbers (and lists of numbers) by more
    #	than TOL relative, anything else at all.  Results: a list of
    #	"PATH: a <> b", empty when they agree.
    proc Far {a b tol {where ""}} {
	lassign $a ka ta va ca
	lassign $b kb tb vb cb
	set here [string trim "$where $ta"]
	if {$ka ne $kb || $ta ne $tb} {
	    return [list "$where: $ka $ta <> $kb $tb"]
	}
	switch -- $ka {
	    attr {
		return [FarValue $va $vb $tol $here]
	    }
	    complex {
		if {[llength $va] != [llength $vb]} {
		    return [list "$here: $va <> $vb"]
		}
		set out {}
		foreach x $va y $vb {
		    lappend out {*}[FarValue $x $y $tol $here]
		}
		return $out
	    }
	}
	if {$va ne $vb || [llength $ca] != [llength $cb]} {
	    return [list "$here: $va ([llength $ca] children) <> $vb\
		([llength $cb] children)"]
	}
	set out {}
	foreach x $ca y $cb {
	    lappend out {*}[Far $x $y $tol "$here $va"]
	}
	return $out
    }
    proc FarValue {x y tol where} {
	set px [regexp -all -inline {[^,\s]+} $x]
	set py [regexp -all -inline {[^,\s]+} $y]
	set num [expr {[llength $px] && [llength $px] == [llength $py]}]
	foreach p [concat $px $py] {
	    if {![string is double -strict $p]} { set num 0 }
	}
	if {!$num} {
	    return [expr {$x eq $y ? {} : [list "$where: $x <> $y"]}]
	}
	foreach p $px q $py {
	    if {abs($p - $q) > $tol * max(abs($p), abs($q))} {
		return [list "$where: $x <> $y"]
	    }
	}
	return {}
    }

    # Converted --
    #	Merge the test's library in UNITS (b.lib) into the sample (a.lib),
    #	and the same in the sample's units: where the two results differ
    #	by more than TOL relative (Far).
    proc Converted {units tol} {
	set got [merge [Sample] [parse_string [Rich $units]] a.lib b.lib]
	set want [merge [Sample] [parse_string [Rich {}]] a.lib b.lib]
	Far $want $got $tol
    }

    # Each unit in turn, then all at once, 1000 times off (a thousandth
    # for leakage, a million for voltage): the values come back within
    # 1e-6.  (Each case, unconverted, is off by far more: liberty-7.3.)
    variable otherUnits {
	time_unit {1ps 1000} capacitive_load_unit {{1, "ff"} 1000}
	voltage_unit {1mV 1000} current_unit {1uA 1000}
	pulling_resistance_unit {1ohm 1000} leakage_power_unit {1uW 0.001}
    }
    dict for {a vf} $otherUnits {
	test liberty-7.1-$a "merge converts a second library in $a\
	    [string map {, {} \" {}} [lindex $vf 0]]: every value of its kind\
	    back within 1e-6" -body {
	    Converted [dict create $a $vf] 1e-6
	} -result {}
    }
    test liberty-7.2 {merge converts a second library in 1ps, 1ff, 1mV, 1uA, 1ohm, 1uW: every value back within 1e-6} -body {
	Converted $otherUnits 1e-6
    } -result {}

    test liberty-7.3 {each unit left unconverted: its values off, or refused (the template's index in another time or load unit; nom_voltage in mV taken for V)} -body {
	# The library in the other units, merged with the sample's unit
	# attributes written over its own: values unconverted.
	set out {}
	dict for {a vf} $otherUnits {
	    set b [parse_string [Rich [dict create $a $vf]]]
	    set i [lsearch -index 1 [children $b] $a]
	    lset b 3 $i [lindex [children [parse_string [Rich {}]]] $i]
	    set want [merge [Sample] [parse_string [Rich {}]]]
	    if {[catch {merge [Sample] $b} got]} {
		lappend out $a [regsub {^cannot merge: (another corner|lu_table_template usc_del_3x4 differs).*} $got {\1}]
	    } else {
		lappend out $a [expr {[llength [Far $want $got 1e-6]] > 0 ? "values off" : "values back"}]
	    }
	}
	set out
    } -result {time_unit {lu_table_template usc_del_3x4 differs} capacitive_load_unit {lu_table_template usc_del_3x4 differs} voltage_unit {another corner} current_unit {values off} pulling_resistance_unit {values off} leakage_power_unit {values off}}

    test liberty-7.4 {the converted cell: internal power in C V^2, a capacitance, a time index} -body {
	set m [merge [Sample] [parse_string [Rich $otherUnits]]]
	set y [find_path $m cell usc_rich_1 pin Y]
	list [attr_value [find_path $m cell usc_rich_1 pin A] capacitance] \
	    [lindex [table_values [find_path $y internal_power * rise_power *]] 0 0] \
	    [table_index [find_path $y timing * cell_rise *] 1] \
	    [attr_value [find_path $m cell usc_rich_1] cell_leakage_power]
    } -result {0.002208728 0.009006399 {0.01 0.122474 1.5} 0.009006399}

    # LoadUnit --
    #	Merge the sample (as a.lib) with a renamed copy (b.lib) whose
    #	capacitive_load_unit has the arguments ARGS and whose every
    #	capacitance is divided by the unit's number of pf (FACTOR; the
    #	copy's index_2 and the template's too): where the merged cell
    #	differs from the sample's by more than TOL relative, or the error
    #	message.
    proc LoadUnit {factor tol args} {
	set u [dict create capacitive_load_unit [list [join $args ", "] \
	    [expr {1.0 / $factor}]]]
	if {[catch {merge [parse_string [Rich {}]] \
		[parse_string [string map {usc_rich_1 usc_rich_x} [Rich $u]]] \
		a.lib b.lib} m]} {
	    return $m
	}
	set want [cell [parse_string [Rich {}]] usc_rich_1]
	set got [cell $m usc_rich_x]
	lset got 2 0 usc_rich_1
	Far $want $got $tol
    }

    # The load unit just off 1 pf, on each side: converted too, not
    # taken for the same unit (values unconverted would be off by the
    # factor, more than 1e-9 here).  Only float rounding is taken for
    # the same unit: within 1e-9 relative.
    set n 0
    foreach v {1.001 0.999 1.000001 0.999999 1.000000002 0.999999998} {
	test liberty-7.5.[incr n] "merge converts a load unit of $v pf" -body {
	    LoadUnit $v 1e-9 $v \"pf\"
	} -result {}
    }

    # Just inside: a unit within 1e-9 of 1 pf, or 1 pf written another
    # way, is the same unit: the cell is kept as written, to the digit.
    set n 0
    foreach u {{1.0000000005 pf} {0.9999999995 pf} {1 pF} {1.0 PF} {1e0 pf}
	{0.001 nf} {1e-3 nf} {1000 ff} {1e3 fF}} {
	test liberty-7.6.[incr n] "merge takes a load unit of $u as 1 pf, values as written" -body {
	    set m [merge [Sample] [parse_string [Rich [dict create \
		capacitive_load_unit [list "[lindex $u 0], \"[lindex $u 1]\"" 1]]]] \
		a.lib b.lib]
	    expr {[cell $m usc_rich_1] eq [cell [parse_string [Rich {}]] usc_rich_1]}
	} -result 1
    }

    test liberty-7.7 {merge names the library that lacks a unit, and the attribute} -body {
	set b [parse_string [Rich {}]]
	set i [lsearch -index 1 [children $b] capacitive_load_unit]
	merge [Sample] [lreplace $b 3 3 [lreplace [children $b] $i $i]] a.lib b.lib
    } -returnCodes error -result {cannot merge: b.lib has no capacitive_load_unit (a.lib has 1.0000000000 pf)}

    # A unit that cannot be read: an error naming the file and the
    # attribute, for the second library and for the first.
    set n 0
    foreach {a v} {capacitive_load_unit {1.0, "xf"} capacitive_load_unit {1.0, "ps"}
	time_unit 1V time_unit 1 time_unit -1ns voltage_unit 1uF
	current_unit one_mA leakage_power_unit 1nJ pulling_resistance_unit 1kV} {
	test liberty-7.8.[incr n] "merge names the file of an unreadable $a $v" -body {
	    set b [parse_string [Rich [dict create $a [list $v 1]]]]
	    list [catch {merge [Sample] $b a.lib b.lib} m1] $m1 \
		[catch {merge $b [Sample] b.lib a.lib} m2] $m2
	} -result [list 1 "cannot merge: b.lib: cannot read $a '[string map {, {} \" {}} $v]'" \
	    1 "cannot merge: b.lib: cannot read $a '[string map {, {} \" {}} $v]'"]
    }

    # Another corner is refused, naming both files and the values; the
    # same corner written in millivolts merges (liberty-7.1); a voltage
    # within 1e-9 relative is the same (just inside), 2e-9 off is not
    # (just past), on each side.
    set n 0
    foreach {what from to verdict} {
	nom_voltage {nom_voltage : [V 1.8];} {nom_voltage : 1.6;}
	    {cannot merge: another corner: nom_voltage differs: a.lib has 1.8000000000, b.lib has 1.6}
	nom_voltage {nom_voltage : [V 1.8];} {nom_voltage : 1.8000000036;}
	    {cannot merge: another corner: nom_voltage differs: a.lib has 1.8000000000, b.lib has 1.8000000036}
	nom_voltage {nom_voltage : [V 1.8];} {nom_voltage : 1.7999999964;}
	    {cannot merge: another corner: nom_voltage differs: a.lib has 1.8000000000, b.lib has 1.7999999964}
	nom_voltage {nom_voltage : [V 1.8];} {nom_voltage : 1.8000000009;} merged
	nom_voltage {nom_voltage : [V 1.8];} {nom_voltage : 1.7999999991;} merged
	nom_temperature {nom_temperature : 25;} {nom_temperature : 100;}
	    {cannot merge: another corner: nom_temperature differs: a.lib has 25.000000000, b.lib has 100}
	nom_process {nom_process : 1;} {nom_process : 1.1;}
	    {cannot merge: another corner: nom_process differs: a.lib has 1.0000000000, b.lib has 1.1}
	nom_process {nom_process : 1;} {}
	    {cannot merge: another corner: nom_process differs: a.lib has 1.0000000000, b.lib has (none)}
	{operating voltage} {        voltage : [V 1.8];} {        voltage : 1.6;}
	    {cannot merge: another corner: operating_conditions voltage differs: a.lib has 1.8000000000 (tt_025C_1v80), b.lib has 1.6 (tt_025C_1v80)}
	{operating temperature} {        temperature : 25;} {        temperature : -40;}
	    {cannot merge: another corner: operating_conditions temperature differs: a.lib has 25.000000000 (tt_025C_1v80), b.lib has -40 (tt_025C_1v80)}
    } {
	test liberty-7.9.[incr n] "merge refuses another corner: $what [string trim $to { ;}]" -body {
	    set b [parse_string [Rich {} [list $from $to]]]
	    if {[catch {merge [Sample] $b a.lib b.lib} m]} {
		set m
	    } else {
		set m merged
	    }
	} -result $verdict
    }

    test liberty-7.10 {another nom_voltage in millivolts: the message gives it in the first's unit} -body {
	set b [parse_string [Rich [dict create voltage_unit {1mV 1000}] \
	    {{nom_voltage : [V 1.8];} {nom_voltage : 1600;}}]]
	merge [Sample] $b a.lib b.lib
    } -returnCodes error -result {cannot merge: another corner: nom_voltage differs: a.lib has 1.8000000000, b.lib has 1600 (1.6 in a.lib's voltage_unit)}

    test liberty-7.11 {a table of no known unit: merged as it is in the same units, an error naming file and table in others} -body {
	set edits {{fall_transition (} {foo_transition (}}
	set same [parse_string [Rich {} $edits]]
	set other [parse_string [Rich [dict create time_unit {1ps 1000}] $edits]]
	list [llength [find_groups [merge [Sample] $same] cell]] \
	    [catch {merge [Sample] $other a.lib b.lib} m] $m
    } -result {2 1 {cannot merge: b.lib: library other cell usc_rich_1 pin Y timing () foo_transition usc_del_3x4: no unit known for foo_transition tables}}

    test liberty-7.12 {an index variable of no known unit: an error naming file, table and variable} -body {
	set other [parse_string [Rich [dict create time_unit {1ps 1000}] \
	    {{variable_1 : "related_pin_transition";} {variable_1 : "related_pin_slope";}}]]
	merge [Sample] $other a.lib b.lib
    } -returnCodes error -result {cannot merge: b.lib: library other lu_table_template usc_con_3: no unit known for variable_1 'related_pin_slope'}

    test liberty-7.13 {the shipped tt library's twins (power, leakage, constraints, three-state) converted to 1ps, 1ff, 1mV, 1uA, 1ohm, 1uW and back: the same tree; OpenSTA reads it silently} -body {
	set units {time_unit 1ps capacitive_load_unit {1 ff} voltage_unit 1mV
	    current_unit 1uA pulling_resistance_unit 1ohm leakage_power_unit 1uW}
	set twins {}
	foreach c {inv_1 inv_4 nand2_2 a22oi_1 mux2i_1 xor2_1 ebufn_2 dlxtp_1} {
	    lappend twins sky130_fd_sc_hd__$c
	}
	set t [subset [parse_file $shippedFile] $twins]
	set c [convert_units $t $units]
	set tmp [TempPath]
	write_file $c $tmp
	set back [convert_units $c {time_unit 1ns capacitive_load_unit
	    {1.0000000000 pf} voltage_unit 1V current_unit 1mA
	    pulling_resistance_unit 1kohm leakage_power_unit 1nW}]
	set r [list [expr {[normalise $back] eq [normalise $t]}] \
	    [expr {[normalise $c] eq [normalise $t]}] [StaRead $tmp]]
	file delete $tmp
	set r
    } -result {1 0 {}}
}

namespace delete ::liberty_test
cleanupTests
