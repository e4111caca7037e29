# grid.test --
#
#	User grids: `char' and `scale' take --slews and --loads (index
#	values in the library's time and capacitance units) and
#	characterise on that grid.
#	  - A grid the run cannot honour (a value that is not a positive
#	    number, values that do not ascend, one value, a slew past the
#	    header's default_max_transition) is refused before any run,
#	    naming the option and the value; just inside is accepted.
#	  - One char run of usc_nand2_2, plain and extracted, at
#	    tt_025C_1v80 (a shipped corner: the reference gate reads the
#	    twin's tables at our points) and the off-grid tt_063C_1v47, on
#	    a grid of 5 slews by 7 loads, none of them the twin's: every
#	    table 5 x 7 with the template del_1_5_7, lint clean, OpenSTA
#	    reads the libraries without a word; every entry of the
#	    tt_063C_1v47 libraries against the hand-written deck
#	    tests/cases/indep/cover_grid_5x7.sp (make_cover.tcl, gates of
#	    cover.test: 3 % or 1 ps on times, at three points or more of
#	    each table).
#	  - `scale' to tt at 1.47 V and 63 C (a corner its design never
#	    samples) on the same grid: its tables 5 x 7, and the hold-out
#	    proof against the char run's library of that corner within 5 %
#	    or 2 ps; the same command of a copy of the tree with
#	    tests/faults/scale_transposed_axes.patch (scale writes its
#	    tables with the axes transposed) writes a library OpenSTA
#	    reads, which the hold-out proof fails on its values, naming
#	    usc_nand2_2's arcs; a patch that no longer applies fails,
#	    naming it.
#	  - liberty::table_at, which the reference gate reads the twin's
#	    tables with, off the grid in both axes, in the last interval
#	    and beyond the ends, on a table whose corners all differ.
#	The runs start together in the background (one pool of job slots
#	bounds the ngspice processes); the patched copy's scale starts when
#	the tree's has ended, so that its simulations are read from the
#	cache.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] indep_check.tcl]
source [file join [file dirname [file normalize [info script]]] indep_power.tcl]
source [file join [file dirname [file normalize [info script]]] cover_check.tcl]
source [file join [file dirname [file normalize [info script]]] cover_lint.tcl]

namespace eval ::gridTest {
    # The grid: 5 slews (ns) by 7 loads (pF), none of them an index
    # value of the twin's 7 x 7 grid, the last slew inside the header's
    # default_max_transition (1.5 ns).
    variable slews {0.015 0.06 0.2 0.5 1.2}
    variable loads {0.0008 0.002 0.006 0.018 0.05 0.12 0.25}
    variable cell usc_nand2_2
    variable target tt_063C_1v47
    variable patch scale_transposed_axes.patch
    variable dirs
    variable kit [::uscal::kit::load sky130A]
}

# ::gridTest::start --  `uscal ARGS' of the tree at ROOT in the background.
proc ::gridTest::start {name root args} {
    ::uscal::test::spawn $name [list tclsh [file join $root bin uscal] {*}$args --quiet]
}

# ::gridTest::gridArgs --  the grid's options as typed.
proc ::gridTest::gridArgs {} {
    variable slews
    variable loads
    list --slews [join $slews ,] --loads [join $loads ,]
}

namespace eval ::gridTest {
    variable d [::uscal::test::dir grid]
    set dirs(char) [file join $d char]
    set dirs(scale) [file join $d scale]
    start char $::uscal::root char --corners tt_025C_1v80,$target --cells $cell \
	--variants plain,extracted {*}[gridArgs] --jobs $::uscal::test::jobs \
	--out $dirs(char)
    start scale $::uscal::root scale --process tt --vdd 1.47 --temp 63 --cells $cell \
	--variants plain {*}[gridArgs] --jobs $::uscal::test::jobs --out $dirs(scale)
    unset d
}

# --- 1. refused before any run, just inside accepted ---------------------------

test grid-1.1 {a grid the run cannot honour is refused by char::user_grid, naming the option and the value} -body {
    set out {}
    foreach {s l} {
	{0.5 0.1} {0.001 0.01}
	{0.1} {0.001 0.01}
	{0.1 1.5001} {0.001 0.01}
	{0 0.1} {0.001 0.01}
	{-0.1 0.1} {0.001 0.01}
	{0.1 x} {0.001 0.01}
	{0.1 0.2} {0.01 0.001}
	{0.1 0.2} {0.01}
	{0.1 0.2} {0.001 0.001}
	{0.1 0.2} {0.001 nan}
    } {
	catch {::uscal::char::user_grid $::gridTest::kit tt_025C_1v80 $s $l} msg
	lappend out $msg
    }
    join $out \n
} -result {--slews: 0.1 after 0.5: values must ascend
--slews: one value (0.1); a grid needs at least two
--slews: 1.5001 is past default_max_transition 1.5 of corner tt_025C_1v80
--slews: "0" is not a positive number
--slews: "-0.1" is not a positive number
--slews: "x" is not a positive number
--loads: 0.001 after 0.01: values must ascend
--loads: one value (0.01); a grid needs at least two
--loads: 0.001 after 0.001: values must ascend
--loads: "nan" is not a positive number}

test grid-1.2 {just inside: a last slew at default_max_transition, two values each, either axis alone; the template del_1_<n1>_<n2>} -body {
    set kit $::gridTest::kit
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_nand2_2]]
    set arc [lindex [::uscal::arcs::of_cell $c] 0]
    set out {}
    foreach {s l} {{0.1 1.5} {0.001 0.01} {0.1 1.5} {} {} {0.001 0.002 0.003}} {
	set k [::uscal::char::user_grid $kit tt_025C_1v80 $s $l]
	set g [::uscal::char::grid $k tt_025C_1v80 $c $arc]
	lappend out [lindex $g 0] [llength [lindex $g 1]] [llength [lindex $g 2]] \
	    [expr {[llength $s] ? [lindex $g 1] eq $s : [lindex $g 1 0] == 0.01}] \
	    [expr {[llength $l] ? [lindex $g 2] eq $l : [lindex $g 2 0] == 0.0005}]
    }
    lappend out [::uscal::char::grid $kit tt_025C_1v80 $c $arc] \
	[expr {[::uscal::char::user_grid $kit tt_025C_1v80 {} {}] eq $kit}]
} -result {del_1_2_2 2 2 1 1 del_1_2_7 2 7 1 1 del_1_7_3 7 3 1 1 {del_1_7_7 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} {0.0005 0.00144863 0.00419704 0.0121599 0.0352302 0.102071 0.295725}} 1}

test grid-1.3 {bin/uscal char and scale refuse a descending, single or too long --slews before any run: exit 1, the option and the value named, nothing under --out} -body {
    set d [::uscal::test::dir grid-refused]
    set out {}
    set k 0
    foreach {cmd s want} {
	char 0.5,0.1 {--slews: 0.1 after 0.5: values must ascend}
	char 0.1 {--slews: one value (0.1); a grid needs at least two}
	char 0.1,1.6 {--slews: 1.6 is past default_max_transition 1.5 of corner tt_025C_1v80}
	scale 0.5,0.1 {--slews: 0.1 after 0.5: values must ascend}
	scale 0.1,1.6 {--slews: 1.6 is past default_max_transition 1.5 of corner tt_063C_1v47}
    } {
	set o [file join $d out[incr k]]
	set args [list --cells usc_inv_1 --slews $s --loads 0.001,0.01 --out $o]
	if {$cmd eq "scale"} {
	    lappend args --process tt --vdd 1.47 --temp 63
	}
	set rc [catch {exec tclsh [file join $::uscal::root bin uscal] $cmd {*}$args 2>@1} msg]
	lappend out [list $rc [expr {[string first $want $msg] >= 0}] [file exists $o]]
    }
    set out
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

# --- 2. table_at: the twin's tables read at our points --------------------------

namespace eval ::gridTest {
    # A 3 x 3 table whose corners all differ (1, 9, 4, 30), not bilinear
    # over the whole table, so that the interval matters.
    variable tab [lindex [::uscal::liberty::find_groups [::uscal::liberty::parse_string {
	library (t) { cell_rise (x) { index_1 ("1, 2, 4"); index_2 ("10, 20, 40");
	    values ("1, 3, 9", "2, 5, 13", "4, 11, 30"); } }
    } grid-table] cell_rise] 0]
    variable tab1 [lindex [::uscal::liberty::find_groups [::uscal::liberty::parse_string {
	library (t) { rise_power (x) { index_1 ("1, 2, 4"); values ("1, 3, 9"); } }
    } grid-table-1d] rise_power] 0]
}

test grid-2.1 {table_at: on the grid, off it in both axes (first and last intervals), beyond both ends; a 1-D table} -body {
    set out {}
    foreach p {{1 10} {4 40} {2 20} {1.5 15} {3 30} {1.5 30} {3 15} {5 50} {0.5 5}} {
	lappend out [format %.4g [::uscal::liberty::table_at $::gridTest::tab {*}$p]]
    }
    foreach x {1.5 3 5} {
	lappend out [format %.4g [::uscal::liberty::table_at $::gridTest::tab1 $x]]
    }
    set out
} -result {1 30 5 2.75 14.75 7.5 5.5 50.75 -0.25 2 6 12}

test grid-2.2 {table_at: a point of the wrong number of coordinates, or values not of the indices' shape, is an error naming the table} -body {
    set bad [lindex [::uscal::liberty::find_groups [::uscal::liberty::parse_string {
	library (t) { cell_rise (x) { index_1 ("1, 2"); index_2 ("10, 20"); values ("1, 3", "2"); } }
    } grid-bad] cell_rise] 0]
    list [catch {::uscal::liberty::table_at $::gridTest::tab 1} m1] $m1 \
	[catch {::uscal::liberty::table_at $bad 1 10} m2] $m2
} -match glob -result {1 {*cell_rise*a table of 2 indices read at 1 coordinates} 1 {*cell_rise*values are not 2 rows of 2}}

test grid-2.3 {the reference proof on a user grid: our points against the twin's table read there, each point's own error} -body {
    set ours [lindex [::uscal::liberty::find_groups [::uscal::liberty::parse_string {
	library (t) { cell_rise (x) { index_1 ("1.5, 3"); index_2 ("15, 30"); values ("2.75, 7.5", "5.5, 14.75"); } }
    } grid-ours] cell_rise] 0]
    set off [lindex [::uscal::liberty::find_groups [::uscal::liberty::parse_string {
	library (t) { cell_rise (x) { index_1 ("1.5, 3"); index_2 ("15, 30"); values ("2.75, 15", "5.5, 14.75"); } }
    } grid-off] cell_rise] 0]
    list [::uscal::reference::Errors $ours $::gridTest::tab here 1e-6 1] \
	[::uscal::reference::Errors $off $::gridTest::tab here 1e-6 1] \
	[catch {::uscal::reference::Errors $ours $::gridTest::tab here} m] $m
} -result {{0.0 0.0 0.0 0.0} {0.0 1.0 0.0 0.0} 1 {here: index_1 has 2 points, the twin's 3}}

# --- 3. the char run on the 5 x 7 grid -------------------------------------------

# ::gridTest::libs --  the char run's libraries: corner,variant -> file.
proc ::gridTest::libs {} {
    variable dirs
    variable target
    set out {}
    foreach cn [list tt_025C_1v80 $target] {
	foreach v {plain extracted} {
	    dict set out $cn,$v [file join $dirs(char) \
		uscal_sky130A_$cn[expr {$v eq "plain" ? "" : "_extracted"}].lib]
	}
    }
    return $out
}

# ::gridTest::shape --
#	Every table of a library against the grid: a list of problems,
#	each naming the table (its group, type, template and indices).
proc ::gridTest::shape {file} {
    variable slews
    variable loads
    set lib [::uscal::liberty::parse_file $file]
    set bad {}
    set n 0
    foreach c [::uscal::liberty::find_groups $lib cell] {
	foreach pin [::uscal::liberty::find_groups $c pin] {
	    foreach t [concat [::uscal::liberty::find_groups $pin timing] \
		    [::uscal::liberty::find_groups $pin internal_power]] {
		foreach tab {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
		    foreach g [::uscal::liberty::find_groups $t $tab] {
			incr n
			set i1 [::uscal::liberty::table_index $g 1]
			set two [expr {[::uscal::liberty::attr_value $g index_2 {}] ne ""}]
			set rows [::uscal::liberty::table_values $g]
			set tpl [lindex [::uscal::liberty::node_args $g] 0]
			set where "[::uscal::liberty::node_name $c] [::uscal::liberty::node_name $pin] $tab"
			if {$two} {
			    set want [expr {$tab in {rise_power fall_power} ? "power_outputs_5_7" : "del_1_5_7"}]
			    if {$tpl ne $want || $i1 ne $slews
				    || [::uscal::liberty::table_index $g 2] ne $loads
				    || [llength $rows] != 5 || [lsort -unique [lmap r $rows {llength $r}]] ne 7} {
				lappend bad "$where: $tpl [llength $rows] rows"
			    }
			} elseif {$tpl ne "power_inputs_5" || $i1 ne $slews
				  || [llength [concat {*}$rows]] != 5} {
			    lappend bad "$where: $tpl"
			}
		    }
		}
	    }
	}
    }
    list $n $bad
}

# ::gridTest::templates --  the library's templates: name -> {index_1 index_2}.
proc ::gridTest::templates {file} {
    set lib [::uscal::liberty::parse_file $file]
    set out {}
    foreach type {lu_table_template power_lut_template} {
	foreach g [::uscal::liberty::find_groups $lib $type] {
	    dict set out [::uscal::liberty::node_name $g] [lmap k {1 2} {
		join [::uscal::liberty::attr_value $g index_$k {}]
	    }]
	}
    }
    return $out
}

test grid-3.1 {char on the 5 x 7 grid exits 0 and writes both corners' libraries, plain and extracted, usc_nand2_2 in each} -body {
    lassign [::uscal::test::joined char] code text
    list $code [lmap {k f} [::gridTest::libs] {
	expr {[file exists $f] ? [lmap c [::uscal::liberty::find_groups \
	    [::uscal::liberty::parse_file $f] cell] {::uscal::liberty::node_name $c}] : "missing $f"}
    }]
} -result {0 {usc_nand2_2 usc_nand2_2 usc_nand2_2 usc_nand2_2}}

test grid-3.2 {every timing and internal power table is 5 x 7 on the grid's values (input power: the 5 slews), under del_1_5_7, power_outputs_5_7 and power_inputs_5} -body {
    ::uscal::test::joined char
    lmap {k f} [::gridTest::libs] {::gridTest::shape $f}
} -result {{16 {}} {16 {}} {16 {}} {16 {}}}

test grid-3.3 {the templates are named for the grid's size and index it 1..5 and 1..7} -body {
    ::uscal::test::joined char
    ::gridTest::templates [dict get [::gridTest::libs] tt_063C_1v47,plain]
} -result {del_1_5_7 {{1, 2, 3, 4, 5} {1, 2, 3, 4, 5, 6, 7}} power_outputs_5_7 {{1, 2, 3, 4, 5} {1, 2, 3, 4, 5, 6, 7}} power_inputs_5 {{1, 2, 3, 4, 5} {}}}

test grid-3.4 {the libraries on the 5 x 7 grid pass lint and OpenSTA reads them without a warning} -body {
    ::uscal::test::joined char
    set d [::uscal::test::dir grid-sta]
    lmap {k f} [::gridTest::libs] {
	list [::uscal::lint::check [::uscal::liberty::parse_file $f] $f] \
	    [::uscal::sta::read_check [file join $d [string map {, _} $k]] [list $f]]
    }
} -result {{{} {}} {{} {}} {{} {}} {{} {}}}

test grid-3.5 {at tt_025C_1v80 the reference proof ran on the user grid: report.md gives usc_nand2_2's four timing classes, plain and extracted, within the gate} -body {
    ::uscal::test::joined char
    set md [::uscal::util::readfile [file join $::gridTest::dirs(char) report.md]]
    llength [regexp -all -inline -line \
	{^\| usc_nand2_2 \| (cell_rise|cell_fall|rise_transition|fall_transition) \| 2 \| [0-9.]+ % \| [0-9.]+ % \| 70 \| (25|10) % \| within \|$} $md]
} -result 24

# --- 4. the hand-written deck of every entry on the 5 x 7 grid --------------------

namespace eval ::gridTest {
    variable deck [::uscal::cover::load_file [file join $::uscal::test::cases indep cover_grid_5x7.sp]]
    variable ports [::uscal::coverlint::ports [list $cell]]
}

test grid-4.0 {deck cover_grid_5x7.sp says what its table says, at 1.47 V and 63 C} -body {
    ::uscal::coverlint::check [dict get $::gridTest::deck text] cover_grid_5x7.sp 1.47 63 $::gridTest::ports
} -result {}

namespace eval ::gridTest {
    variable files
    variable coverOut
    variable coverError
    variable coverT
    variable coverP
    variable coverErrors
    ::uscal::test::joined char
    set files [dict create models.sp \
	".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice\" tt\n"]
    dict set files $cell.sp [dict get [::uscal::cells::load [::uscal::cells::path sky130A $cell]] netlist]
    dict set files ${cell}_x.sp [::uscal::indep::rename_subckt \
	[dict get [::uscal::test::cells extracted] $cell netlist] $cell ${cell}_x "extracted $cell"]
    if {[catch {::uscal::runner::run_all $kit [::uscal::test::dir grid-cover] [list \
	    [dict create id cover.grid deck [dict get $deck text] files $files]] \
	    $::uscal::test::jobs} coverOut]} {
	set coverError $coverOut
	set coverOut {}
    } else {
	set coverError {}
    }
    lassign [::uscal::cover::measured grid $deck \
	[expr {[dict exists $coverOut cover.grid] ? [dict get $coverOut cover.grid] : ""}] 1.47] \
	coverT coverP coverErrors
    unset files
}

test grid-4.1 {the deck ran and every measure has a value} -body {
    list $::gridTest::coverError [lrange $::gridTest::coverErrors 0 4]
} -result {{} {}}

foreach v {plain extracted} {
    set gridLib($v) [::uscal::liberty::parse_file [dict get [::gridTest::libs] tt_063C_1v47,$v]]
    lassign [::uscal::cover::check $gridLib($v) usc_nand2_2 $v $::gridTest::deck \
	$::gridTest::coverT $::gridTest::coverP] gridF gridC($v)
    dict for {check lines} $gridF {
	test grid-4.2-$v-$check "tt_063C_1v47 $v library on the 5 x 7 grid: the $check comparison with cover_grid_5x7.sp" -body {
	    set lines
	} -result {}
    }
    test grid-4.3-$v "tt_063C_1v47 $v library on the 5 x 7 grid: every entry compared at its points (a grid corner, an interior point off the diagonal, where rise and fall differ most)" -body {
	::uscal::cover::missing $gridLib($v) usc_nand2_2 $gridC($v) {5 7}
    } -result {}
}
unset v gridF check lines

test grid-4.4 {the deck tells the grid from the twin's: the typical grid's library (tt_063C_1v47 of the shared corner run is on the twin's grid) is not what the deck's points read} -body {
    # The deck's timing rows name (slew, load) points of the user grid,
    # none of which is an index value of the twin's grid.
    set twin {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    set rows [dict get $::gridTest::deck trows]
    list [expr {[llength $rows] > 20}] [llength [lmap r $rows {
	expr {[dict get $r slew] in $::gridTest::slews && [dict get $r slew] ni $twin ? [continue] : $r}
    }]]
} -result {1 0}

# --- 5. scale on the 5 x 7 grid, and the transposed-axes patch ------------------

namespace eval ::gridTest {
    variable code
    variable text
    variable pd
    variable scaleRun
    lassign [::uscal::test::joined scale] code text
    set scaleRun [list $code $text]
    if {[catch {::uscal::test::patched_tree $patch grid-patched} pd]} {
	::uscal::test::spawn patched [list sh -c {printf '%s\n' "$1"; exit 1} sh $pd]
    } else {
	set dirs(patched) [file join $pd out]
	start patched $pd scale --process tt --vdd 1.47 --temp 63 --cells $cell \
	    --variants plain {*}[gridArgs] --jobs $::uscal::test::jobs --out $dirs(patched)
    }
    unset code text pd
}

# ::gridTest::holdout --
#	The hold-out proof of a scaled library against the char run's
#	library of the target: {worst failing}, worst the proof's worst
#	entry (holdout::worst), failing "cell related->pin table" of each
#	table past the bound (5 % or 2 ps: 1.0).
proc ::gridTest::holdout {file} {
    variable dirs
    variable target
    set direct [::uscal::liberty::parse_file [file join $dirs(char) uscal_sky130A_$target.lib]]
    set cmp [::uscal::holdout::compare [::uscal::liberty::parse_file $file] $direct 1e-9]
    set failing {}
    foreach e $cmp {
	if {[dict get $e worst] > 1.0} {
	    lappend failing "[dict get $e cell] [dict get $e related]->[dict get $e pin] [dict get $e table]"
	}
    }
    list [::uscal::holdout::worst $cmp] [lsort -unique $failing]
}

proc ::gridTest::scaled {dir} {
    file join $dir uscal_sky130A_tt_063C_1v47.lib
}

test grid-5.1 {scale on the 5 x 7 grid exits 0; its tables are 5 x 7 under del_1_5_7; OpenSTA reads it without a warning} -body {
    lassign $::gridTest::scaleRun code text
    set f [::gridTest::scaled $::gridTest::dirs(scale)]
    list $code [::gridTest::shape $f] \
	[::uscal::sta::read_check [::uscal::test::dir grid-scale-sta] [list $f]]
} -result {0 {16 {}} {}}

test grid-5.2 {the scaled library on the 5 x 7 grid within 5 % or 2 ps of the direct characterisation at tt_063C_1v47 at every entry (hold-out proof)} -body {
    ::uscal::test::joined char
    lassign [::gridTest::holdout [::gridTest::scaled $::gridTest::dirs(scale)]] w failing
    puts [format "grid: scale's hold-out worst on the 5 x 7 grid %.3f of the bound (%s %s->%s %s)" \
	[dict get $w worst] [dict get $w cell] [dict get $w related] [dict get $w pin] [dict get $w table]]
    list [expr {[dict get $w worst] <= 1.0}] $failing
} -result {1 {}}

test grid-5.3 {the patched copy's scale (axes transposed) exits 0 and writes a 5 x 7 library OpenSTA reads without a warning: the fault is in the values} -body {
    lassign [::uscal::test::joined patched] code text
    set f [::gridTest::scaled $::gridTest::dirs(patched)]
    list $code [::gridTest::shape $f] \
	[::uscal::sta::read_check [::uscal::test::dir grid-patched-sta] [list $f]]
} -result {0 {16 {}} {}}

test grid-5.4 {the transposed tables fail the hold-out proof on their values, naming usc_nand2_2's arcs A->Y and B->Y in each timing table} -body {
    ::uscal::test::joined patched
    ::uscal::test::joined char
    lassign [::gridTest::holdout [::gridTest::scaled $::gridTest::dirs(patched)]] w failing
    puts [format "grid: transposed axes, hold-out worst %.1f times the bound (%s %s->%s %s)" \
	[dict get $w worst] [dict get $w cell] [dict get $w related] [dict get $w pin] [dict get $w table]]
    list [expr {[dict get $w worst] > 1.0}] [dict get $w cell] \
	[lmap t {cell_rise cell_fall rise_transition fall_transition} {
	    list [expr {"usc_nand2_2 A->Y $t" in $failing}] [expr {"usc_nand2_2 B->Y $t" in $failing}]
	}]
} -result {1 usc_nand2_2 {{1 1} {1 1} {1 1} {1 1}}}

test grid-5.5 {a patch that no longer applies fails, naming the patch} -body {
    set d [::uscal::test::dir grid-badpatch]
    set p [file join $::uscal::root tests faults $::gridTest::patch]
    set text [string map {{lappend row [dict get $pred [list $variant $cname $k $tab $i $j]]}
	{lappend row [dict get $pred [list $variant $cname $k $tab $j $i]]}} [::uscal::util::readfile $p]]
    if {$text eq [::uscal::util::readfile $p]} {
	error "the stale copy is the patch itself"
    }
    ::uscal::util::writefile [file join $d stale.patch] $text
    ::uscal::test::patched_tree [file join $d stale.patch] grid-stale
} -returnCodes error -match glob -result {patch *stale.patch does not apply to the tree: *}

test grid-5.6 {the patch opens by saying it is a deliberate test bug} -body {
    string match -nocase "*deliberate test bug*" [join [lrange [split \
	[::uscal::util::readfile [file join $::uscal::root tests faults $::gridTest::patch]] \n] 0 2] " "]
} -result 1

cleanupTests
