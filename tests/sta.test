# sta.test --
#
#	OpenSTA against every library the shared run wrote (plain and
#	extracted):
#	  - it reads them with no warning and no error;
#	  - it times a path of four different cells (nand2_2 -> xor2_1 ->
#	    mux2i_1 -> a22oi_1, side inputs tied as the `when' of each arc)
#	    within 10 % of one ngspice transient of the same transistor
#	    netlists, both input edges, at three (slew, load) points;
#	  - on a reconvergent circuit (in -> one inverter -> nand2 A, in ->
#	    three inverters -> nand2 B) the earliest arrival (min analysis)
#	    after a rising input and the latest (max) after a falling one
#	    match ngspice: the first controlling input decides the one edge,
#	    the last non-controlling input the other.  Min used for max, or
#	    max for min, misses by far more than 10 %;
#	  - OpenSTA's write_sdf, then read_sdf in a fresh run: no warning
#	    (the COND of each arc matches an sdf_cond) and the same delays;
#	  - the constraints (SDC) of the checks as set: input slew and load;
#	  - a path times identically on a library and its rewritten copy.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set cond [::uscal::kit::conditions $kit $cname]
set ts [dict get $cond time_scale]
set shipped [dict get [::uscal::kit::corner $kit $cname] liberty]

test sta-1.1 {OpenSTA reads every written Liberty with no warning or error} -body {
    ::uscal::sta::read_check [::uscal::test::dir sta-read] \
	[list [dict get $res plain] [dict get $res extracted]]
} -result {}

test sta-1.2 {the reading check fails on a Liberty OpenSTA warns about} -body {
    set d [::uscal::test::dir sta-warn]
    set text [::uscal::util::readfile [dict get $res plain]]
    # A table whose values row is one short: OpenSTA reports it.
    regsub {(values\("[^"]*), [^",]+"} $text {\1"} broken
    ::uscal::util::writefile [file join $d broken.lib] $broken
    expr {[llength [::uscal::sta::read_check $d [list [file join $d broken.lib]]]] > 0}
} -result 1

# The circuits, built from the plain cells (the same for both variants).
set plainCells [::uscal::test::cells plain]
set path4 [::uscal::path::chain path4 [list \
    [::uscal::path::stage [dict get $plainCells usc_nand2_2] A] \
    [::uscal::path::stage [dict get $plainCells usc_xor2_1] A !B] \
    [::uscal::path::stage [dict get $plainCells usc_mux2i_1] A0 !A1&!S] \
    [::uscal::path::stage [dict get $plainCells usc_a22oi_1] A1 A2&!B1&!B2]]]
set recon [dict create name recon insts {
    {u0 usc_inv_1 {A in Y a}}
    {u1 usc_inv_1 {A in Y b1}}
    {u2 usc_inv_4 {A b1 Y b2}}
    {u3 usc_inv_1 {A b2 Y b}}
    {u4 usc_nand2_2 {A a B b Y out}}}]
# (slew, load) points: the twins' index values; the reconvergent circuit
# keeps to slews under the branches' skew, so that its nand2 sees one
# input move at a time.
set pathPoints {{0.0230506 0.0013351} {0.122474 0.0095206} {0.650743 0.0678883}}
set reconPoints {{0.0230506 0.0013351} {0.0531329 0.0035653} {0.122474 0.0095206}}

# The ngspice runs of both circuits on both variants' netlists, in one
# run_all, so that they share the job slots.  A failed run leaves its
# message for the tests that read it.
namespace eval ::sta_test {
    variable runs {}
    variable runError {}
    set jobs {}
    foreach {name circuit points} [list path4 $::path4 $::pathPoints recon $::recon $::reconPoints] {
	foreach variant {plain extracted} {
	    lappend jobs [dict create id $name.$variant deck [::uscal::path::spice $::kit \
		$::cond [::uscal::test::cells $variant] $circuit $points]]
	}
    }
    if {[catch {::uscal::runner::run_all $::kit [file join [::uscal::test::dir sta-runs] runs] \
	    $jobs $::uscal::test::jobs} runs]} {
	set runError $runs
	set runs {}
    }
    unset jobs
}

# ::sta_test::compare --
#	STA against ngspice for a circuit on a library at its points.
#	Results: a list of {point edge analysis sta spice error pass}.
proc ::sta_test::compare {name circuit variant points pick} {
    global res kit cond ts
    variable runs
    variable runError
    if {$runError ne ""} {
	return -code error $runError
    }
    set d [::uscal::test::dir sta-$name-$variant]
    set v [file join $d $name.v]
    ::uscal::util::writefile $v [::uscal::path::verilog $circuit]
    set out [dict get $runs $name.$variant]
    set rows {}
    set i 0
    foreach pt $points {
	lassign $pt slew load
	set sta [::uscal::sta::path_delay [file join $d sta$i] \
	    [list [dict get $res $variant]] $v $name $slew $load]
	set spice [::uscal::path::delays $cond $out $i $name]
	foreach {edge an} $pick {
	    set s [expr {[dict get $sta $an $edge] / $ts}]
	    lassign [::uscal::path::within $s [dict get $spice $edge]] pass e
	    lappend rows [list $pt $edge $an $s [dict get $spice $edge] $e $pass]
	}
	incr i
    }
    return $rows
}
proc ::sta_test::failures {name rows} {
    set bad {}
    foreach r $rows {
	lassign $r pt edge an s sp e pass
	lappend ::pathErr [format "%s %s input %s (%s): %+.2f%%" $name $pt $edge $an [expr {$e * 100}]]
	if {!$pass} {
	    lappend bad [format "point %s input %s, STA %s %.4f, ngspice %.4f: %+.1f %%" \
		$pt $edge $an $s $sp [expr {$e * 100}]]
	}
    }
    return $bad
}

foreach variant {plain extracted} {
    test sta-2-$variant "path nand2_2 -> xor2_1 -> mux2i_1 -> a22oi_1 on the $variant library: STA (max) within 10 % of ngspice" -body {
	set rows [::sta_test::compare path4 $path4 $variant $pathPoints {rise max fall max}]
	foreach r $rows {
	    puts [format "path4 %s %s %s: STA %.4f ns, ngspice %.4f ns, %+.2f %%" $variant \
		[lindex $r 0] [lindex $r 1] [lindex $r 3] [lindex $r 4] [expr {[lindex $r 5] * 100}]]
	}
	::sta_test::failures "path4 $variant" $rows
    } -result {}

    test sta-3-$variant "reconvergent circuit on the $variant library: STA min (rising input) and max (falling input) within 10 % of ngspice" -body {
	set rows [::sta_test::compare recon $recon $variant $reconPoints {rise min fall max}]
	::sta_test::failures "recon $variant" $rows
    } -result {}

    test sta-3.1-$variant "reconvergent circuit on the $variant library: min and max differ by more than the bound, so that a swap fails" -body {
	set bad {}
	set d [::uscal::test::dir sta-recon-swap-$variant]
	set v [file join $d recon.v]
	::uscal::util::writefile $v [::uscal::path::verilog $recon]
	foreach pt $reconPoints {
	    lassign $pt slew load
	    set sta [::uscal::sta::path_delay $d [list [dict get $res $variant]] $v recon $slew $load]
	    foreach edge {rise fall} {
		set mx [dict get $sta max $edge]
		set mn [dict get $sta min $edge]
		if {$mx <= 1.25 * $mn} {
		    lappend bad "point $pt $edge: max [expr {$mx / $ts}], min [expr {$mn / $ts}]"
		}
	    }
	}
	set bad
    } -result {}
}

test sta-4.1 {write_sdf then read_sdf in a fresh run: no warning, the same arrivals} -body {
    set d [::uscal::test::dir sta-sdf]
    set v [file join $d path4.v]
    ::uscal::util::writefile $v [::uscal::path::verilog $path4]
    set sdf [file join $d path4.sdf]
    set bad {}
    foreach variant {plain extracted} {
	set a [::uscal::sta::path_delay [file join $d write-$variant] \
	    [list [dict get $res $variant]] $v path4 0.122474 0.0095206 [dict create sdf_out $sdf]]
	set conds [regexp -all {\(COND } [::uscal::util::readfile $sdf]]
	set b [::uscal::sta::path_delay [file join $d read-$variant] \
	    [list [dict get $res $variant]] $v path4 0.122474 0.0095206 [dict create sdf_in $sdf]]
	foreach an {max min} {
	    foreach edge {rise fall} {
		set x [dict get $a $an $edge]
		set y [dict get $b $an $edge]
		# write_sdf prints 6 digits of ns: 1 fs per arc.
		if {abs($x - $y) > 1e-14} {
		    lappend bad "$variant $an $edge: [expr {$x / $ts}] before, [expr {$y / $ts}] after"
		}
	    }
	}
	if {$conds < 4} {
	    lappend bad "$variant: only $conds COND entries in the SDF"
	}
    }
    set bad
} -result {}

test sta-5.1 {the checks' constraints as set: input slew at in, load at out} -body {
    set d [::uscal::test::dir sta-sdc]
    set v [file join $d path4.v]
    ::uscal::util::writefile $v [::uscal::path::verilog $path4]
    set r [::uscal::sta::path_delay $d [list [dict get $res plain]] $v path4 0.122474 0.0095206]
    set text [dict get $r text]
    # report_checks -fields {slew cap}: the input port's line carries its
    # slew, the line of the cell driving out the load on its net.
    list [regexp -all -line {^\s+\S+\s+0\.12247\s+0\.00000\s+0\.00000 [v^] in \(in\)$} $text] \
	[regexp -all -line {^\s+0\.00952\s+\S+\s+\S+\s+\S+ [v^] u3/Y \(usc_a22oi_1\)$} $text]
} -result {4 4}

# Round trip through OpenSTA: the same path on the original file and on
# the file our writer made from our parser's tree.
proc rewrite {src dst} {
    ::uscal::liberty::write_file [::uscal::liberty::parse_file $src] $dst
}

test sta-6.1 {shipped tt library: a path of two inv_1 times identically after rewrite} -body {
    set d [::uscal::test::dir sta-rt-shipped]
    rewrite $shipped [file join $d rewritten.lib]
    set c [dict create name inv2 insts {
	{u0 sky130_fd_sc_hd__inv_1 {A in Y n1}}
	{u1 sky130_fd_sc_hd__inv_1 {A n1 Y out}}}]
    set v [file join $d inv2.v]
    ::uscal::util::writefile $v [::uscal::path::verilog $c]
    set a [::uscal::sta::path_delay [file join $d a] [list $shipped] $v inv2 0.1 0.01]
    set b [::uscal::sta::path_delay [file join $d b] [list [file join $d rewritten.lib]] $v inv2 0.1 0.01]
    list [expr {[dict remove $a text] eq [dict remove $b text]}] [expr {[dict get $a max rise] > 0}]
} -result {1 1}

foreach variant {plain extracted} {
    test sta-6.2-$variant "our $variant library: the four-cell path times identically after rewrite" -body {
	set d [::uscal::test::dir sta-rt-own-$variant]
	rewrite [dict get $res $variant] [file join $d rewritten.lib]
	set v [file join $d path4.v]
	::uscal::util::writefile $v [::uscal::path::verilog $path4]
	set a [::uscal::sta::path_delay [file join $d a] [list [dict get $res $variant]] $v path4 0.1 0.01]
	set b [::uscal::sta::path_delay [file join $d b] [list [file join $d rewritten.lib]] $v path4 0.1 0.01]
	list [expr {[dict remove $a text] eq [dict remove $b text]}] [expr {[dict get $a max rise] > 0}]
    } -result {1 1}
}

test sta-7.1 {the project's parser and OpenSTA read the same cells of the shipped tt library} -body {
    set t [clock milliseconds]
    set tree [::uscal::liberty::parse_file $shipped]
    set ours [expr {[clock milliseconds] - $t}]
    lassign [::uscal::sta::run [::uscal::test::dir sta-count] count_cells.tcl \
	[dict create uscal_lib $shipped]] out problems
    regexp {@@cells (\d+) (\d+)} $out -> n stams
    puts "reading [file tail $shipped]: uscal parser $ours ms, OpenSTA read_liberty $stams ms"
    list $problems [expr {$n == [llength [::uscal::liberty::find_groups $tree cell]]}] [expr {$n > 400}]
} -result {{} 1 1}

if {[info exists ::pathErr]} {
    puts "path errors (STA against ngspice): [join $::pathErr {; }]"
}

cleanupTests
