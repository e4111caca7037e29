# liberty.test --
#
#	Tests of the Liberty core (lib/uscal/liberty*.tcl): tree format,
#	parse/write/parse round trips on the kit's shipped typical hd library
#	and on the project's own sample, syntax error lines, accessors,
#	subset and merge.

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

    test liberty-6.5 {merge refuses a load unit 1000 times off} -body {
	set b [Renamed other usc_inv_x]
	set i [lsearch -index 1 [children $b] capacitive_load_unit]
	lset b 3 $i {complex capacitive_load_unit {1.0 ff}}
	merge [Sample] $b a.lib b.lib
    } -returnCodes error -result {cannot merge: capacitive_load_unit differs: a.lib has 1.0000000000 pf, b.lib has 1.0 ff}

    test liberty-6.6 {merge refuses another time unit} -body {
	merge [Sample] [set_attr [Renamed other usc_inv_x] time_unit 1ps]
    } -returnCodes error -result {cannot merge: time_unit differs: uscal_sample has 1ns, other has 1ps}

    test liberty-6.7 {merge refuses another voltage unit} -body {
	merge [Sample] [set_attr [Renamed other usc_inv_x] voltage_unit 1mV]
    } -returnCodes error -result {cannot merge: voltage_unit differs: uscal_sample has 1V, other has 1mV}

    test liberty-6.8 {the same unit written differently merges} -body {
	set b [Renamed other usc_inv_x]
	set i [lsearch -index 1 [children $b] capacitive_load_unit]
	lset b 3 $i {complex capacitive_load_unit {1000 ff}}
	llength [find_groups [merge [Sample] $b] cell]
    } -result 2

    # LoadUnit --
    #	Merge the sample (as a.lib) with a renamed copy (b.lib) whose
    #	capacitive_load_unit has the arguments ARGS: the number of cells
    #	merged, or the error message.
    proc LoadUnit {args} {
	set b [Renamed other usc_inv_x]
	set i [lsearch -index 1 [children $b] capacitive_load_unit]
	lset b 3 $i [list complex capacitive_load_unit $args]
	if {[catch {merge [Sample] $b a.lib b.lib} m]} {
	    return $m
	}
	return [llength [find_groups $m cell]]
    }

    # The load unit just off, on each side, against 1 pf: refused,
    # naming both files and the attribute (the statement's fault is the
    # unit scaled by 1000; any other factor is refused too until merge
    # converts units).  Only float rounding is tolerated: units within
    # 1e-9 of each other (relative) count as the same.
    set n 0
    foreach v {1.001 0.999 1.000001 0.999999 1.000000002 0.999999998} {
	test liberty-6.12.[incr n] "merge refuses a load unit of $v pf" -body {
	    LoadUnit $v pf
	} -result "cannot merge: capacitive_load_unit differs: a.lib has\
	    1.0000000000 pf, b.lib has $v pf"
    }

    # The same unit written differently merges.
    set n 0
    foreach u {{1 pF} {1.0 pf} {1.0 PF} {1e0 pf} {0.001 nf} {1e-3 nf}
	{1000 ff} {1e3 fF}} {
	test liberty-6.13.[incr n] "merge takes a load unit of $u" -body {
	    LoadUnit {*}$u
	} -result 2
    }

    test liberty-6.14 {merge refuses a missing load unit, naming both files} -body {
	set b [Renamed other usc_inv_x]
	set i [lsearch -index 1 [children $b] capacitive_load_unit]
	merge [Sample] [lreplace $b 3 3 [lreplace [children $b] $i $i]] a.lib b.lib
    } -returnCodes error -result {cannot merge: capacitive_load_unit differs: a.lib has 1.0000000000 pf, b.lib has (none)}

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
}

namespace delete ::liberty_test
cleanupTests
