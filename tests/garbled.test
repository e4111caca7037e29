# garbled.test --
#
#	Every gate fed a missing, empty, cut or garbled input must fail with
#	a message naming what is missing (the file, the section, the
#	measure, the tool): never pass, score zero or skip.  The gates: the
#	reference medians (reference::compare and gate, reading the twins'
#	shipped Liberty), the hold-out comparison (holdout::compare) and
#	the proof's report (scaleproof::report), the path check (path::delays reading a path deck's measures,
#	sta::path_delay reading OpenSTA's output), the spec check
#	(spec_check.tcl), the lint and its sdf_cond parser, the CI budget
#	line (ci_items.tcl), the time table (timetable.tcl), the
#	independent decks' output reader (indep_check.tcl, cover_check.tcl),
#	the measure parser (measure.tcl) and the runner (runner.tcl).
#
#	Every input is small and made here: the sample Liberty of
#	tests/cases, one twin cell cut out of the kit's shipped Liberty,
#	strings, and ngspice or OpenSTA outputs written by a stand-in
#	program in a temporary folder; no ngspice simulation runs.  OpenSTA
#	itself reads a few broken files.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] spec_check.tcl]
source [file join [file dirname [file normalize [info script]]] ci_items.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]
source [file join [file dirname [file normalize [info script]]] runner_common.tcl]

namespace eval ::garbled {
    variable here [file dirname [file normalize [info script]]]
    variable d [::uscal::test::dir garbled]
    variable sample [file join $::uscal::test::cases uscal_sample.lib]
    variable sampleText [::uscal::util::readfile $sample]
    variable n 0
}

# ::garbled::put --  writes a text to a fresh file of the test folder
#	(the name given, made unique); its path.

proc ::garbled::put {name text} {
    variable d
    variable n
    set f [file join $d [incr n]-$name]
    ::uscal::util::writefile $f $text
    return $f
}

# ::garbled::cut --  a text cut just after the first occurrence of a
#	string, plus extra characters.

proc ::garbled::cut {text at {extra 0}} {
    set i [string first $at $text]
    if {$i < 0} {
	error "cut: no \"$at\" in the text"
    }
    string range $text 0 [expr {$i + [string length $at] - 1 + $extra}]
}

# ::garbled::child --
#
#	Runs a script in a fresh tclsh with the package loaded and PATH set
#	to the folders given (a tool left out is not found).  Results:
#	{exit-code output}: 0 and "ok: RESULT", or 1 and "error: MESSAGE".

proc ::garbled::child {path script} {
    set f [::garbled::put child.tcl [format {
	lappend auto_path %s
	package require uscal
	if {[catch {%s} m]} {
	    puts "error: $m"
	    exit 1
	}
	puts "ok: $m"
    } [list [file join $::uscal::root lib]] $script]]
    set rc [catch {exec env PATH=$path [info nameofexecutable] $f 2>@1} out opts]
    list [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}] \
	[regsub {\nchild process exited abnormally$} $out {}]
}

# ::garbled::fake --
#
#	A stand-in for a tool in a fresh folder: an executable NAME that
#	prints the file $GARBLED_OUT names (nothing when it names none).
#	Results: the folder.

proc ::garbled::fake {name} {
    variable d
    variable n
    set dir [file join $d fake[incr n]]
    file mkdir $dir
    set f [file join $dir $name]
    ::uscal::util::writefile $f "#!/bin/sh\n\[ -n \"\$GARBLED_OUT\" \] && cat \"\$GARBLED_OUT\"\nexit 0\n"
    file attributes $f -permissions 0755
    return $dir
}

# ::garbled::with_path --  runs a script in the caller's frame with a
#	folder put first on PATH and GARBLED_OUT naming a file of the text
#	given; both put back after.

proc ::garbled::with_path {dir text script} {
    set savedPath $::env(PATH)
    set ::env(PATH) $dir:$savedPath
    set ::env(GARBLED_OUT) [::garbled::put out.txt $text]
    try {
	uplevel 1 $script
    } finally {
	set ::env(PATH) $savedPath
	unset ::env(GARBLED_OUT)
    }
}

# The PATH without the folders of sta and ngspice (both must be found
# elsewhere than the system's own folders).
namespace eval ::garbled {
    variable bare /usr/bin:/bin
    foreach tool {sta ngspice} {
	set at [auto_execok $tool]
	if {$at eq "" || [file dirname [lindex $at 0]] in {/usr/bin /bin}} {
	    error "garbled.test: $tool must be on PATH outside /usr/bin and /bin\
		(found: \"$at\")"
	}
    }
}

# =====================================================================
# 1. The reference medians: reference::compare against a twin cell of
# the shipped Liberty.  The twin's own cell, renamed, is our library, so
# that the good input compares with no error; each garbled copy of the
# twin's Liberty stands in for the corner's shipped file.

namespace eval ::garbled {
    variable kit [::uscal::kit::load sky130A]
    variable cn tt_025C_1v80
    variable twin sky130_fd_sc_hd__inv_1
    variable twinText [::uscal::liberty::write [list group library [list twin] \
	[list [::uscal::kit::twin_cell $kit $cn $twin]]]]
    variable ours [::uscal::liberty::parse_string [string map [list $twin usc_inv_1] $twinText]]
}

# ::garbled::refcmp --  reference::compare of our library with the twin's
#	Liberty at the path given (the corner's file in a copy of the kit).
proc ::garbled::refcmp {path {ours {}}} {
    variable kit
    variable cn
    if {$ours eq {}} {
	set ours $::garbled::ours
    }
    ::uscal::reference::compare [dict set kit corners $cn liberty $path] $cn $ours
}

test garbled-ref-0 {the reference check on the good twin: every table compared, no error, the gate passes} -body {
    set cmp [::garbled::refcmp [::garbled::put twin.lib $::garbled::twinText]]
    list [llength [lmap e $cmp {expr {[dict get $e table] in {cell_rise cell_fall rise_transition fall_transition} ? 1 : [continue]}}]] \
	[::uscal::reference::gate $::garbled::kit $::garbled::cn plain $cmp usc_inv_1]
} -result {4 {}}

test garbled-ref-1 {the twins' shipped Liberty missing: an error naming the file} -body {
    ::garbled::refcmp [file join $::garbled::d no-such-twin.lib]
} -returnCodes error -match glob -result {*no-such-twin.lib: no such file}

test garbled-ref-2 {the twins' shipped Liberty empty: an error naming the file and the twin cell} -body {
    ::garbled::refcmp [::garbled::put empty.lib ""]
} -returnCodes error -match glob -result {*empty.lib: no cell "sky130_fd_sc_hd__inv_1"}

test garbled-ref-3 {the twins' shipped Liberty cut in the twin's cell_fall group: an error naming the file and the cell left open} -body {
    ::garbled::refcmp [::garbled::put cut.lib [::garbled::cut $::garbled::twinText cell_fall 40]]
} -returnCodes error -match glob -result {*cut.lib: cell "sky130_fd_sc_hd__inv_1" is not closed}

test garbled-ref-4 {the twin's cell_rise table removed: an error naming cell, arc and table} -body {
    ::garbled::refcmp [::garbled::put nocellrise.lib \
	[regsub {cell_rise \("[^"]*"\) \{[^\}]*\}} $::garbled::twinText {}]]
} -returnCodes error -result {cell usc_inv_1 arc A->Y cell_rise: table missing}

test garbled-ref-5 {the twin's timing group of another related pin: an error naming the arc the twin lacks} -body {
    ::garbled::refcmp [::garbled::put norelated.lib \
	[regsub -all {related_pin : "A"} $::garbled::twinText {related_pin : "B"}]]
} -returnCodes error -result {cell usc_inv_1 arc A->Y (negative_unate): twin sky130_fd_sc_hd__inv_1 has no such arc}

test garbled-ref-6 {a value of the twin's cell_rise that is no number: an error naming the table and the value} -body {
    ::garbled::refcmp [::garbled::put badvalue.lib \
	[regsub {(cell_rise[^\}]*values\(")[^,]+,} $::garbled::twinText {\1abc,}]]
} -returnCodes error -match glob -result {*cell_rise*values*'abc' is not a number}

test garbled-ref-7 {our library emptied of its cells: the gate cannot judge the cell it must, an error naming it, never a pass} -body {
    set empty [::uscal::liberty::parse_string "library (uscal_x) \{\n  delay_model : table_lookup;\n\}\n"]
    set cmp [::garbled::refcmp [::garbled::put twin.lib $::garbled::twinText] $empty]
    list [llength $cmp] [catch {::uscal::reference::gate $::garbled::kit $::garbled::cn plain $cmp usc_inv_1} m] $m
} -result {0 1 {cell usc_inv_1 at tt_025C_1v80 (plain): no cell_rise compared with the twin, the gate cannot judge it}}

test garbled-ref-8 {a twin's values row one short: an error naming cell, arc, table and whose} -body {
    ::garbled::refcmp [::garbled::put ragged.lib \
	[regsub {(cell_rise[^\}]*values\("[^"]*), [^",]+"} $::garbled::twinText {\1"}]]
} -returnCodes error -result {cell usc_inv_1 arc A->Y cell_rise: the twin's table's values are not 7 rows of 7}

test garbled-ref-9 {our values row one short, on the twin's grid and on a user grid (the twin read at our points): an error naming cell, arc, table and whose; the twin's row one short on a user grid names the twin's table} -body {
    set short [regsub {(cell_rise[^\}]*values\("[^"]*), [^",]+"} $::garbled::twinText {\1"}]
    set good [::garbled::put twin.lib $::garbled::twinText]
    set ragged [::garbled::put ragged.lib $short]
    set oursShort [::uscal::liberty::parse_string [string map [list $::garbled::twin usc_inv_1] $short]]
    set user [dict set ::garbled::kit grid {{} {}}]
    lmap {k lib ours} [list $::garbled::kit $good $oursShort $user $good $oursShort \
	    $user $ragged $::garbled::ours] {
	catch {::uscal::reference::compare [dict set k corners $::garbled::cn liberty $lib] \
	    $::garbled::cn $ours} m
	set m
    }
} -match glob -result {{cell usc_inv_1 arc A->Y cell_rise: our table's values are not 7 rows of 7} {cell usc_inv_1 arc A->Y cell_rise: our table's values are not 7 rows of 7} {*cell_rise*values are not 7 rows of 7}}

# =====================================================================
# 2. The hold-out comparison: a predicted library that lacks what the
# direct one has; a direct library that lacks cells or tables; values
# not of their indices' shape; the proof's report on nothing compared.

namespace eval ::garbled {
    variable direct [::uscal::liberty::parse_string $sampleText]
}

proc ::garbled::holdout {predText} {
    ::uscal::holdout::compare [::uscal::liberty::parse_string $predText] $::garbled::direct 1e-9
}

test garbled-holdout-0 {the hold-out comparison of the sample with itself: four tables, worst 0} -body {
    set cmp [::garbled::holdout $::garbled::sampleText]
    list [llength [lmap e $cmp {expr {[dict get $e table] in {cell_rise cell_fall rise_transition fall_transition} ? 1 : [continue]}}]] \
	[dict get [::uscal::holdout::worst $cmp] worst]
} -result {4 0.0}

test garbled-holdout-1 {the predicted library without its cell: an error naming the cell} -body {
    ::garbled::holdout [regsub {cell \("usc_inv_1"\).*} $::garbled::sampleText "\}\n"]
} -returnCodes error -result {cell usc_inv_1: not in the predicted library}

test garbled-holdout-2 {the predicted library without a table: an error naming the arc and the table} -body {
    ::garbled::holdout [regsub {cell_fall \("usc_del_3x4"\) \{[^\}]*\}} $::garbled::sampleText {}]
} -returnCodes error -result {cell usc_inv_1 arc A->Y (negative_unate): predicted library has no cell_fall}

test garbled-holdout-3 {the predicted library without a pin capacitance: an error naming pin and attribute} -body {
    ::garbled::holdout [regsub {rise_capacitance : [0-9.]+;} $::garbled::sampleText {}]
} -returnCodes error -result {cell usc_inv_1 pin A: predicted library has no rise_capacitance}

test garbled-holdout-4 {the predicted library cut mid-group: a parse error naming the group left open} -body {
    ::garbled::holdout [::garbled::cut $::garbled::sampleText "rise_transition (\"usc_del_3x4\") \{" 1]
} -returnCodes error -match glob -result {*missing '\}' for group rise_transition (usc_del_3x4) opened at line *}

test garbled-holdout-5 {a direct library without cells: an error, never an empty comparison that passes} -body {
    ::uscal::holdout::compare [::uscal::liberty::parse_string $::garbled::sampleText] \
	[::uscal::liberty::parse_string [regsub {cell \("usc_inv_1"\).*} $::garbled::sampleText "\}\n"]] 1e-9
} -returnCodes error -result {the direct library has no cell group: nothing to compare}

test garbled-holdout-6 {a direct timing group without a table: an error naming arc and table, never skipped} -body {
    ::uscal::holdout::compare [::uscal::liberty::parse_string $::garbled::sampleText] \
	[::uscal::liberty::parse_string [regsub {cell_rise \("usc_del_3x4"\) \{[^\}]*\}} $::garbled::sampleText {}]] 1e-9
} -returnCodes error -result {cell usc_inv_1 arc A->Y (negative_unate): the direct library has no cell_rise}

test garbled-holdout-7 {a values row one short, in either library: an error naming the table and whose} -body {
    set short [regsub {(values\("[^"]*), [^",]+"} $::garbled::sampleText {\1"}]
    lmap {p d} [list $short $::garbled::sampleText $::garbled::sampleText $short] {
	catch {::uscal::holdout::compare [::uscal::liberty::parse_string $p] [::uscal::liberty::parse_string $d] 1e-9} m
	set m
    }
} -result {{cell usc_inv_1 arc A->Y (negative_unate) cell_rise: the predicted table's values are not 3 rows of 4} {cell usc_inv_1 arc A->Y (negative_unate) cell_rise: the direct one's table's values are not 3 rows of 4}}

# ::garbled::powerLib --  a one-pin library whose internal_power group
#	(related pin A) holds the energy tables named.
proc ::garbled::powerLib {tabs} {
    set t {}
    foreach tab $tabs {
	append t "$tab (e) { index_1 (\"0.1, 0.2\"); index_2 (\"0.01, 0.02\"); values (\"1, 2\", \"3, 4\"); } "
    }
    ::uscal::liberty::parse_string "library (l) { cell (c) { pin (Y) { direction : output;\
	internal_power () { related_pin : \"A\"; $t } } } }"
}

test garbled-holdout-8 {a direct internal_power group without one of its energy tables: an error naming pin, group and table, never skipped} -body {
    lmap missing {rise_power fall_power} {
	set d [::garbled::powerLib [lsearch -all -inline -not {rise_power fall_power} $missing]]
	catch {::uscal::holdout::compare [::garbled::powerLib {rise_power fall_power}] $d 1e-9} m
	set m
    }
} -result {{cell c pin Y internal_power related_pin A: the direct library has no rise_power} {cell c pin Y internal_power related_pin A: the direct library has no fall_power}}

test garbled-scaleproof-1 {the proof's report on a point with nothing compared, or a variant with no delay or transition table: an error naming the corner and variant, never a worst of 0} -body {
    set cap [dict create cell c pin A related {} sense {} when {} table capacitance \
	worst 0.2 at {0 0 1.0 1.0} points 1]
    lmap cmp [list {plain {}} [dict create plain [list $cap]] {}] {
	catch {::uscal::scaleproof::report [list [dict create corner tt_063C_1v47 vdd 1.47 \
	    temp 63 scale {samples {} sims 0} cmp $cmp]]} m
	set m
    }
} -result {{hold-out corner tt_063C_1v47 (plain): no delay or transition table compared} {hold-out corner tt_063C_1v47 (plain): no delay or transition table compared} {hold-out corner tt_063C_1v47: no variant compared, no delay or transition table compared}}

# =====================================================================
# 3. The measure parser (measure.tcl) through the path check's reader
# (path::delays): empty output, a point missing, a measure that failed,
# a line cut mid-number, a value that is no finite number.

namespace eval ::garbled {
    variable cond {time_scale 1e-9}
    variable pathOk "@@point 0\ndelay_r             =  1.200000e-10 targ=  2.2e-10 trig=  1.0e-10\ndelay_f             =  1.300000e-10 targ=  2.3e-10 trig=  1.0e-10\n@@done\n"
}

proc ::garbled::delays {text} {
    ::uscal::path::delays $::garbled::cond $text 0 "path inv2 point 0"
}

test garbled-measure-0 {the path deck's measures read: rise and fall delays in library units} -body {
    dict map {k v} [::garbled::delays $::garbled::pathOk] {format %.3f $v}
} -result {rise 0.120 fall 0.130}

test garbled-measure-1 {an empty ngspice output: an error naming the point} -body {
    ::garbled::delays ""
} -returnCodes error -result {path inv2 point 0: ngspice printed no result for point 0}

test garbled-measure-2 {an output cut before its measures: an error naming the measure} -body {
    ::garbled::delays "@@point 0\nDoing analysis at TEMP = 25.0\n"
} -returnCodes error -result {path inv2 point 0: measure delay_r failed (no result printed)}

test garbled-measure-3 {a measure ngspice printed as failed: an error naming it and ngspice's words} -body {
    ::garbled::delays [string map {"delay_f             =  1.300000e-10 targ=  2.3e-10 trig=  1.0e-10" "Error: measure  delay_f  trig(TARG) : out of interval\ndelay_f = failed"} $::garbled::pathOk]
} -returnCodes error -match glob -result {path inv2 point 0: measure delay_f failed (*delay_f*out of interval*)}

test garbled-measure-4 {a measure line cut mid-number: an error naming the measure and the line} -body {
    ::garbled::delays "@@point 0\ndelay_r             =  1.200000e-10\ndelay_f             =  1.3e-"
} -returnCodes error -result {path inv2 point 0: measure delay_f failed (delay_f: no number in "delay_f             =  1.3e-")}

test garbled-measure-5 {a measure of no finite number (nan, inf): an error naming it} -body {
    lmap v {nan inf} {
	catch {::garbled::delays [string map [list 1.300000e-10 $v] $::garbled::pathOk]} m
	set m
    }
} -result {{path inv2 point 0: measure delay_f failed (delay_f: no number in "delay_f             =  nan targ=  2.3e-10 trig=  1.0e-10")} {path inv2 point 0: measure delay_f failed (delay_f: no number in "delay_f             =  inf targ=  2.3e-10 trig=  1.0e-10")}}

test garbled-measure-6 {measure::value of a point ngspice printed nothing for: an error naming the measure and the point} -body {
    ::uscal::measure::value [::uscal::measure::parse "@@point 0\ndelay_r = 1e-10\n"] 1 delay_r "cell usc_inv_1"
} -returnCodes error -result {cell usc_inv_1: measure delay_r failed (ngspice printed nothing for point 1)}

test garbled-measure-7 {leakage: the operating point's measure missing, an error naming cell, state and measure} -body {
    ::uscal::measure::leakage {vdd 1.8 power_scale 1e-9} usc_inv_1 {i 0 state {A 1}} \
	[::uscal::measure::parse "@@point 0\nleakage = failed\n"]
} -returnCodes error -result {cell usc_inv_1 leakage state A (point 0): measure leakage failed (leakage: no number in "leakage = failed")}

# =====================================================================
# 4. The runner: an ngspice that prints nothing, or stops before the
# deck's end; ngspice missing from PATH.  A launcher stands in for the
# simulator: it prints a prepared output and runs nothing.

proc ::garbled::runner {name text} {
    set lib [::runner_test::lib garbled-$name]
    set out [::garbled::put ngspice-$name.out $text]
    ::uscal::runner::configure -launcher [list sh -c {cat "$0"} $out]
    try {
	::runner_test::run $lib [list [::runner_test::job $lib $name]]
    } finally {
	::uscal::runner::configure -launcher {}
    }
}

test garbled-runner-0 {the stand-in ngspice with a whole output: its text is the job's} -body {
    lassign [::garbled::runner whole "@@point 0\nv(out) = 1.0\n@@done\n"] n out
    list $n [string trim [dict get $out runner.whole]]
} -result [list 1 "@@point 0\nv(out) = 1.0\n@@done"]

test garbled-runner-1 {ngspice printing nothing: the job fails, named with its run folder, saying nothing was printed} -body {
    ::garbled::runner empty ""
} -returnCodes error -match regexp -result {^ngspice failed: runner.empty \(run folder [^)]*\): ngspice printed nothing \(no output, no "@@done"\)$}

test garbled-runner-2 {an output cut before the deck's end: the job fails, naming the missing "@@done" and the last lines} -body {
    ::garbled::runner cut "@@point 0\ndelay_r = 1.2e-"
} -returnCodes error -match glob -result {ngspice failed: runner.cut (run folder *): the output stops before the deck's "@@done"; its last lines:*delay_r = 1.2e-}

test garbled-runner-3 {ngspice missing from PATH: the run fails before any job, naming ngspice} -body {
    ::garbled::child $::garbled::bare {
	::uscal::runner::run_all [dict create spiceinit /nonexistent] [pwd] \
	    [list [dict create id x deck "* x\n.end\n"]] 1
    }
} -result {1 {error: ngspice not found on PATH}}

# =====================================================================
# 5. The path check's OpenSTA side: sta::path_delay on a missing, empty
# or cut Liberty, a missing netlist, a missing, empty or cut SDF; OpenSTA
# missing from PATH; OpenSTA's output without an arrival, or with an
# arrival that is no number (a stand-in sta prints it).

namespace eval ::garbled {
    variable circuit [dict create name inv2 insts {{u0 usc_inv_1 {A in Y n1}} {u1 usc_inv_1 {A n1 Y out}}}]
    variable netlist [::garbled::put inv2.v [::uscal::path::verilog $circuit]]
}

proc ::garbled::sta {name libs {net {}} {opts {}}} {
    variable d
    if {$net eq {}} {
	set net $::garbled::netlist
    }
    ::uscal::sta::path_delay [file join $d sta-$name] $libs $net inv2 0.1 0.01 $opts
}

test garbled-sta-0 {the sample library through OpenSTA: arrivals of both edges in both analyses, and the SDF it writes} -body {
    set r [::garbled::sta good [list $::garbled::sample] {} [list sdf_out [file join $::garbled::d good.sdf]]]
    list [lsort [dict keys $r]] [expr {[dict get $r max rise] > 0 && [dict get $r min fall] > 0}] \
	[file size [file join $::garbled::d good.sdf]]
} -match glob -result {{max min text} 1 [1-9]*}

test garbled-sta-1 {a missing Liberty: an error naming the file} -body {
    ::garbled::sta nolib [list [file join $::garbled::d no-such.lib]]
} -returnCodes error -match glob -result {sta on *inv2.v: Error: cannot read file *no-such.lib.}

test garbled-sta-2 {an empty Liberty: an error naming the file} -body {
    ::garbled::sta emptylib [list [::garbled::put empty.lib ""]]
} -returnCodes error -match glob -result {sta on *inv2.v: Error:*empty.lib line 1, syntax error}

test garbled-sta-3 {a Liberty cut in its cell_fall group: an error naming the file and the line} -body {
    ::garbled::sta cutlib [list [::garbled::put cut.lib [::garbled::cut $::garbled::sampleText cell_fall 30]]]
} -returnCodes error -match glob -result {sta on *inv2.v: Error:*cut.lib line *, syntax error}

test garbled-sta-4 {the reading check on an empty and on a cut Liberty: a problem naming each file} -body {
    set a [::uscal::sta::read_check [file join $::garbled::d read-empty] [list [::garbled::put empty.lib ""]]]
    set b [::uscal::sta::read_check [file join $::garbled::d read-cut] \
	[list [::garbled::put cut.lib [::garbled::cut $::garbled::sampleText rise_transition 10]]]]
    list [llength [lsearch -all -glob $a "*empty.lib line 1, syntax error*"]] \
	[llength [lsearch -all -glob $b "*cut.lib line *"]]
} -result {1 1}

test garbled-sta-5 {a missing netlist: an error naming it} -body {
    ::garbled::sta nonet [list $::garbled::sample] [file join $::garbled::d no-such.v]
} -returnCodes error -match glob -result {sta on *no-such.v: Error: cannot read file *no-such.v.}

test garbled-sta-6 {an SDF to annotate that is missing, empty or cut: an error naming the file} -body {
    set sdf [::uscal::util::readfile [file join $::garbled::d good.sdf]]
    lmap {name f} [list missing [file join $::garbled::d no-such.sdf] empty [::garbled::put empty.sdf ""] \
	    cut [::garbled::put cut.sdf [string range $sdf 0 [expr {[string length $sdf] / 2}]]]] {
	catch {::garbled::sta sdf-$name [list $::garbled::sample] {} [list sdf_in $f]} m
	expr {[string match "*Error:*[file tail $f]*" $m] ? "$name named" : "$name: $m"}
    }
} -result {{missing named} {empty named} {cut named}}

test garbled-sta-7 {OpenSTA missing from PATH: an error naming sta} -body {
    ::garbled::child $::garbled::bare [format {
	::uscal::sta::path_delay [file join %s sta-nosta] [list %s] %s inv2 0.1 0.01
    } [list $::garbled::d] [list $::garbled::sample] [list $::garbled::netlist]]
} -result {1 {error: sta (OpenSTA) not found on PATH: the path_delay.tcl run cannot be made}}

test garbled-sta-8 {OpenSTA printing nothing: an error naming the analysis and edge without a path} -body {
    ::garbled::with_path [::garbled::fake sta] "" {
	catch {::garbled::sta fake-empty [list $::garbled::sample]} m
    }
    set m
} -match glob -result {sta on *inv2.v: no max path from a rise at in to out}

test garbled-sta-9 {OpenSTA's output without the min analysis: an error naming it} -body {
    ::garbled::with_path [::garbled::fake sta] "@@arrival max rise 1e-10\n@@arrival max fall 1e-10\n" {
	catch {::garbled::sta fake-nomin [list $::garbled::sample]} m
    }
    set m
} -match glob -result {sta on *inv2.v: no min path from a rise at in to out}

test garbled-sta-10 {an arrival line cut mid-number, or of no number: an error naming the line} -body {
    set out {}
    foreach a {1.2e- nan {}} {
	::garbled::with_path [::garbled::fake sta] "@@arrival max rise 1e-10\n@@arrival max fall $a\n@@arrival min rise 1e-10\n@@arrival min fall 1e-10\n" {
	    catch {::garbled::sta fake-bad [list $::garbled::sample]} m
	}
	lappend out [regsub {^sta on \S+: } $m {}]
    }
    set out
} -result {{no max arrival from a fall at in: the line "@@arrival max fall 1.2e-" gives no number} {no max arrival from a fall at in: the line "@@arrival max fall nan" gives no number} {no max arrival from a fall at in: the line "@@arrival max fall " gives no number}}

# =====================================================================
# 6. The spec check (spec_check.tcl): a shipped header that lacks what
# the check reads is an error naming it; a written library that lacks a
# value is a problem naming it.

test garbled-spec-0 {the sample against its own header: no problem} -body {
    ::spec::Problems $::garbled::sampleText $::garbled::sampleText
} -result {}

test garbled-spec-1 {an empty shipped header: an error naming the first attribute it lacks} -body {
    ::spec::Problems $::garbled::sampleText ""
} -returnCodes error -result {the shipped header has no delay_model: the spec cannot be read}

test garbled-spec-2 {a shipped header without nom_voltage, capacitive_load_unit, its operating_conditions group or a voltage_map: an error naming each} -body {
    set t $::garbled::sampleText
    lmap {re} {{\n\s*nom_voltage : [^\n]*} {\n\s*capacitive_load_unit[^\n]*}
	    {operating_conditions \("tt_025C_1v80"\) \{[^\}]*\}} {\n\s*voltage_map\("VPB"[^\n]*}} {
	catch {::spec::Problems $t [regsub $re $t ""]} m
	set m
    }
} -result {{the shipped header has no nom_voltage: the spec cannot be read} {the shipped header has no capacitive_load_unit: the spec cannot be read} {the shipped header has no operating_conditions group tt_025C_1v80: the spec cannot be read} {the shipped header has no voltage_map VPB: the spec cannot be read}}

test garbled-spec-3 {a shipped header cut before its attributes: an error naming what it lacks} -body {
    ::spec::Problems $::garbled::sampleText [::garbled::cut $::garbled::sampleText "time_unit"]
} -returnCodes error -match glob -result {the shipped header has no *: the spec cannot be read}

test garbled-spec-4 {a written library without capacitive_load_unit or nom_voltage: a problem naming each} -body {
    set t $::garbled::sampleText
    ::spec::Problems [regsub {\n\s*nom_voltage : [^\n]*} [regsub {\n\s*capacitive_load_unit[^\n]*} $t ""] ""] $t
} -result {{nom_voltage: missing} {capacitive_load_unit: missing}}

test garbled-spec-5 {a written library whose output pin's timing group lacks rise_transition: a problem naming the cell, pin and table} -body {
    set t $::garbled::sampleText
    set p [::spec::Problems [regsub {rise_transition \("usc_del_3x4"\) \{[^\}]*\}} $t {}] $t]
    lsearch -all -inline -glob $p "*rise_transition table*"
} -result {{cell usc_inv_1 pin Y max_capacitance: the group of related pin A has no rise_transition table to read it at}}

test garbled-spec-6 {a written library without max_capacitance or max_transition: a problem naming each} -body {
    set t $::garbled::sampleText
    ::spec::Problems [regsub {\n\s*max_transition : [^\n]*} [regsub {\n\s*max_capacitance : [^\n]*} $t ""] ""] $t
} -result {{cell usc_inv_1 pin A max_transition: (missing), the shipped default_max_transition 1.5000000000} {cell usc_inv_1 pin Y max_capacitance: (missing)}}

test garbled-spec-7 {a written library cut mid-group: an error naming the group left open} -body {
    set t $::garbled::sampleText
    ::spec::Problems [::garbled::cut $t "cell_fall" 30] $t
} -returnCodes error -match glob -result {*missing '\}' for group cell_fall (usc_del_3x4) opened at line *}

# =====================================================================
# 7. Lint (lint*.tcl) and its sdf_cond parser (lint_sdf.tcl).

test garbled-lint-0 {the sample lints clean} -body {
    ::uscal::lint::check_file $::garbled::sample
} -result {}

test garbled-lint-1 {a missing Liberty: an error naming the file} -body {
    ::uscal::lint::check_file [file join $::garbled::d no-such.lib]
} -returnCodes error -match glob -result {*no-such.lib*}

test garbled-lint-2 {an empty Liberty: an error naming the file} -body {
    ::uscal::lint::check_file [::garbled::put empty.lib ""]
} -returnCodes error -match glob -result {*empty.lib:1: expected exactly one top-level group, found 0 statements}

test garbled-lint-3 {a Liberty cut in its cell_rise group: an error naming the file and the group left open} -body {
    ::uscal::lint::check_file [::garbled::put cut.lib [::garbled::cut $::garbled::sampleText "cell_rise (\"usc_del_3x4\") \{" 1]]
} -returnCodes error -match glob -result {*cut.lib:*: missing '\}' for group cell_rise (usc_del_3x4) opened at line *}

test garbled-lint-4 {a library cut down to its header and closed: a message that it has no cell group} -body {
    set t [regsub {\n\s*cell \("usc_inv_1"\).*} $::garbled::sampleText "\n\}\n"]
    ::uscal::lint::check [::uscal::liberty::parse_string $t] header.lib
} -result {{header.lib: library uscal_sample: no cell group}}

test garbled-lint-5 {the uscal lint command on a missing or an empty file: exit status 1, the file named} -body {
    lmap f [list [file join $::garbled::d no-such.lib] [::garbled::put empty.lib ""]] {
	set rc [catch {exec [info nameofexecutable] [file join $::uscal::root bin uscal] lint $f 2>@1} m]
	list $rc [string match "*[file tail $f]*" $m]
    }
} -result {{1 1} {1 1}}

# ::garbled::sdf --  lint messages of the sample with its timing group
#	given a when of "A" and the sdf_cond given.
proc ::garbled::sdf {cond} {
    set t [string map [list {timing_type : "combinational";} \
	"timing_type : \"combinational\";\n when : \"A\";\n sdf_cond : \"$cond\";"] \
	$::garbled::sampleText]
    ::uscal::lint::check [::uscal::liberty::parse_string $t] sdf.lib
}

test garbled-sdf-0 {an sdf_cond that agrees with its when: no sdf_cond message} -body {
    lsearch -all -inline -glob [::garbled::sdf "A == 1'b1"] *sdf_cond*
} -result {}

test garbled-sdf-1 {an sdf_cond cut after an operator, one cut before its closing parenthesis, one of blanks: a message naming the sdf_cond and what is missing} -body {
    lmap c {{A == 1'b1 &&} {(A == 1'b1} {  }} {
	lsearch -all -inline -glob [::garbled::sdf $c] "*sdf_cond*"
    }
} -match glob -result {{*sdf_cond "A == 1'b1 &&"*unexpected end*} {*sdf_cond "(A == 1'b1"*missing ")"*} {*sdf_cond "  "*unexpected end*}}

# =====================================================================
# 8. The CI budget line (ci_items.tcl) of FIGURES.md.

namespace eval ::garbled {
    variable budgetLine {CI wall time on two cores: 20 min 0 s, measured by `time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone.}
}

test garbled-ci-0 {a whole budget line passes: its time in seconds} -body {
    ::uscal::ci::budget "# Figures\n\n$::garbled::budgetLine\n" 1800
} -result 1200

test garbled-ci-1 {FIGURES.md missing: an error naming it} -body {
    ::uscal::ci::budget [::uscal::util::readfile [file join $::garbled::d FIGURES.md]] 1800
} -returnCodes error -match glob -result {*FIGURES.md: no such file}

test garbled-ci-2 {an empty FIGURES.md: no budget line, named} -body {
    ::uscal::ci::budget "" 1800
} -returnCodes error -match glob -result {FIGURES.md: no budget line*}

test garbled-ci-3 {the budget line cut mid-time, or before its command: an error naming the line and what it lacks} -body {
    lmap cut {{CI wall time on two cores: 2} {CI wall time on two cores: 20 min 0 s, measured by `time HOME}} {
	catch {::uscal::ci::budget "# Figures\n\n$cut\n" 1800} m
	set m
    }
} -result {{FIGURES.md line 3: the budget line gives no time as "M min S s": CI wall time on two cores: 2} {FIGURES.md line 3: the budget line names no command ("measured by `COMMAND`")}}

test garbled-ci-4 {a time of 0 min 0 s: refused, never a pass of no measured run} -body {
    ::uscal::ci::budget "# Figures\n\n[string map {{20 min 0 s} {0 min 0 s}} $::garbled::budgetLine]\n" 1800
} -returnCodes error -match glob -result {FIGURES.md line 3: the budget line gives a time of 0 min 0 s, which no run measured: *}

# =====================================================================
# 9. The time table (timetable.tcl): the process's CPU times unreadable,
# a maker's rows cut.

test garbled-timetable-0 {this process's stat file read: a CPU time of zero or more seconds} -body {
    expr {[::uscal::timetable::cpu_read /proc/self/stat] >= 0}
} -result 1

test garbled-timetable-1 {a stat file missing, empty or cut before the CPU fields: an error naming the file, never a time of zero} -body {
    set stat [::uscal::util::readfile /proc/self/stat]
    lmap f [list [file join $::garbled::d no-such-stat] [::garbled::put stat-empty ""] \
	    [::garbled::put stat-cut [string range $stat 0 [string first ) $stat]+10]]] {
	set rc [catch {::uscal::timetable::cpu_read $f} m]
	list $rc [string match "time table: *[file tail $f]*" $m]
    }
} -result {{1 1} {1 1} {1 1}}

test garbled-timetable-2 {a maker's rows cut mid-list or mid-row, or with a time that is no number: an error naming them, no row added} -body {
    set before [llength [::uscal::timetable::rows]]
    set out {}
    set whole "\{shared char 10.0 19.5 12 2548 19.0\}"
    foreach rows [list "$whole \{shared corners 1.0" "$whole \{shared corn" \
	    "$whole \{shared corners 1.0 2.0 3 4\}" "\{shared char 10.0 x 12 2548 19.0\}"] {
	lappend out [catch {::uscal::timetable::add $rows} m] [string match "time table: *" $m]
    }
    list $out [expr {[llength [::uscal::timetable::rows]] - $before}]
} -result {{1 1 1 1 1 1 1 1} 0}

# =====================================================================
# 10. The independent decks' output reader (indep_check.tcl,
# cover_check.tcl): a stand-in output that gives every timing measure
# of cover_usc_inv_1.sp, then emptied, cut, or with a measure failed,
# cut mid-number or of no finite number; the power and limit rows'
# reader (indep_power.tcl) on measures of no finite number.

namespace eval ::garbled {
    variable coverFile [file join $::uscal::test::cases indep cover_usc_inv_1.sp]
    variable coverDeck [::uscal::cover::load_file $coverFile]
    variable coverRows [dict get $coverDeck trows]
    variable coverOk ""
    foreach r $coverRows {
	foreach m {d t} {
	    foreach e {r f} {
		append coverOk [format "%-20s=  1.234000e-11 targ=  1.0e-10 trig=  9.0e-11\n" ${m}_[dict get $r id]_$e]
	    }
	}
	if {[dict get $r cap] eq "yes"} {
	    foreach e {r f} {
		append coverOk [format "%-20s=  -2.345000e-15\n" q_[dict get $r id]_$e]
	    }
	}
    }
    append coverOk "@@done\n"
    variable firstId [dict get [lindex $coverRows 0] id]
}

proc ::garbled::indep {text} {
    ::uscal::indep::measured usc_inv_1 $::garbled::coverRows [::uscal::indep::parse $text]
}

test garbled-indep-0 {the stand-in output gives every timing measure of the deck: no error} -body {
    lassign [::garbled::indep $::garbled::coverOk] values errors
    list [dict size $values] $errors
} -result {14 {}}

test garbled-indep-1 {an empty output: every instance's measures fail, each named} -body {
    lassign [::garbled::indep ""] values errors
    list [expr {[llength $errors] >= 4 * 14}] \
	[llength [lsearch -all -not -regexp $errors {^usc_inv_1 A->Y negative_unate \(no when\) instance \w+: measure [dtq]_\w+_[rf] failed}]]
} -result {1 0}

test garbled-indep-2 {the output cut after the first instance's measures: the measures past the cut fail, named; the reader of the deck names the missing @@done} -body {
    set cut [::garbled::cut $::garbled::coverOk "t_${::garbled::firstId}_f" 40]
    lassign [::garbled::indep $cut] values errors
    lassign [::uscal::cover::measured usc_inv_1 $::garbled::coverDeck $cut] tv pv all
    list [expr {[llength $errors] > 0}] \
	[llength [lsearch -all -glob $errors "*instance $::garbled::firstId:*"]] \
	[llength [lsearch -all -glob $all "cover_usc_inv_1.sp (usc_inv_1): ngspice's output does not end with the deck's @@done"]]
} -result {1 0 1}

test garbled-indep-3 {a measure printed as failed, cut mid-number, or nan: an error naming the measure} -body {
    set name d_${::garbled::firstId}_r
    set line [lindex [regexp -inline -line "^$name\\s.*\$" $::garbled::coverOk] 0]
    lmap to [list "Error: measure  $name  trig(TARG) : out of interval\n$name = failed" \
	    "$name =  1.23e-" "$name =  nan"] {
	lassign [::garbled::indep [string map [list $line $to] $::garbled::coverOk]] values errors
	lindex [lsearch -all -inline -glob $errors "* measure $name *"] 0
    }
} -match glob -result {{*measure d_*_r failed (*out of interval*)} {*measure d_*_r failed (unreadable line "d_*_r =  1.23e-")} {*measure d_*_r gave "nan", not a finite number}}

# ::garbled::powerOut --  a stand-in output for cover_usc_inv_1.sp's
#	first leakage row, its first internal row and that row's other
#	variant, and its first limit row: every measure finite, then the
#	measures given (name value ...) put in.
proc ::garbled::powerOut {changes} {
    set m [dict create l_l0p -1.0e-12 \
	e_as0i0j6p_r -2.0e-15 e_as0i0j6p_f -3.0e-15 v_as0i0j6p_r 0.0 v_as0i0j6p_f 1.8 \
	e_as0i0j6x_r -2.0e-15 e_as0i0j6x_f -3.0e-15 v_as0i0j6x_r 0.0 v_as0i0j6x_f 1.8 \
	t_am0pl_r 1.4e-9 t_am0pl_f 1.3e-9 t_am0ph_r 1.6e-9 t_am0ph_f 1.5e-9]
    set text ""
    dict for {k v} [dict merge $m $changes] {
	append text [format "%-20s=  %s\n" $k $v]
    }
    return $text
}

namespace eval ::garbled {
    variable powerRows [lmap r [dict get $coverDeck prows] {
	expr {[dict get $r id] in {l0p as0i0j6p as0i0j6x am0p} ? $r : [continue]}
    }]
}

test garbled-indep-4 {the power and limit rows' measures: all finite, no error; a leakage, energy, settled level or limit transition of nan or inf: an error naming the measure, never a crash} -body {
    lassign [::uscal::indepp::measured usc_inv_1 $::garbled::powerRows \
	[::uscal::indepp::parse [::garbled::powerOut {}]]] values errors
    set good [list [lsort [dict keys $values]] $errors]
    lassign [::uscal::indepp::measured usc_inv_1 $::garbled::powerRows \
	[::uscal::indepp::parse [::garbled::powerOut {l_l0p nan e_as0i0j6p_r inf \
	    v_as0i0j6x_f nan t_am0ph_f -inf}]]] values errors
    list $good [lsort $errors]
} -result {{{am0p as0i0j6p as0i0j6x l0p} {}} {{usc_inv_1 leakage_power (when !A) row l0p (plain): measure l_l0p gave "nan", not a finite number} {usc_inv_1 pin Y internal_power A->Y (no when) row as0i0j6p (plain): measure e_as0i0j6p_r gave "inf", not a finite number} {usc_inv_1 pin Y internal_power A->Y (no when) row as0i0j6x (extracted): measure v_as0i0j6x_f gave "nan", not a finite number} {usc_inv_1 pin Y max_capacitance (A->Y) row am0p (plain): measure t_am0ph_f gave "-inf", not a finite number}}}

cleanupTests
