# sta_corners.test --
#
#	OpenSTA on the libraries of the shared run at other corners
#	(::uscal::test::corners: tt_100C_1v80, ff_n40C_1v95, ss_100C_1v60
#	and the off-grid tt_063C_1v47; usc_inv_1 and usc_nand2_2; plain and
#	extracted):
#	  - it reads every corner's Liberty, each variant, with no warning
#	    or error; the reading check fails on a copy of each whose
#	    default_operating_conditions names a corner the file does not
#	    define (a header taken from another corner);
#	  - it times one path of the sample cells (inv_1 -> nand2_2 ->
#	    inv_1 -> nand2_2, side inputs tied high) at every corner: the ss
#	    path is slower than the ff path by more than the path tolerance
#	    (10 %, ::uscal::path::within), each input edge, at two (slew,
#	    load) points, on each variant; and ss > tt > ff at tt_100C_1v80;
#	  - both comparisons have synthetic cases just inside and just
#	    outside their limits.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::sta_corners {
    # The corners test::corners makes, in the order they are reported.
    variable corners [concat $::uscal::test::sampleCorners \
	[::uscal::corner::name {*}[dict values $::uscal::test::offgrid]]]
    variable variants {plain extracted}
    variable ss ss_100C_1v60
    variable tt tt_100C_1v80
    variable ff ff_n40C_1v95
    # (slew ns, load pF): two of the twins' index values (see sta.test).
    variable points {{0.122474 0.0095206} {0.650743 0.0678883}}
}

# ::sta_corners::slower --
#
#	The gate "slow is slower than fast by more than the path
#	tolerance": the project's path bound (::uscal::path::within, |e| <=
#	10 %) must not hold, with slow above fast.  Arguments: two delays.
#	Results: {pass relative_difference}, the difference relative to
#	fast.

proc ::sta_corners::slower {slow fast} {
    lassign [::uscal::path::within $slow $fast] inside e
    list [expr {!$inside && $e > 0}] $e
}

# ::sta_corners::ordered --
#
#	The gate "ss > tt > ff" on three delays.  Results: 1 when both
#	hold strictly, else 0.

proc ::sta_corners::ordered {ss tt ff} {
    expr {$ss > $tt && $tt > $ff}
}

# The gates on synthetic delays first: they need no run.

test sta_corners-1.1 {ss slower than ff: just outside the tolerance (+10.01 %) passes} -body {
    lindex [::sta_corners::slower 1.1001 1.0] 0
} -result 1

test sta_corners-1.2 {ss slower than ff: just inside the tolerance (+9.99 %) fails} -body {
    lindex [::sta_corners::slower 1.0999 1.0] 0
} -result 0

test sta_corners-1.3 {ss slower than ff: faster by more than the tolerance (-10.01 %) fails} -body {
    lindex [::sta_corners::slower 0.8999 1.0] 0
} -result 0

test sta_corners-1.4 {ss slower than ff: faster, just inside the tolerance (-9.99 %) fails} -body {
    lindex [::sta_corners::slower 0.9001 1.0] 0
} -result 0

test sta_corners-1.5 {ss > tt > ff: just past each side fails, just inside passes} -body {
    list [::sta_corners::ordered 2.0001 2.0 1.0] [::sta_corners::ordered 2.0 2.0 1.0] \
	[::sta_corners::ordered 2.0 1.0001 1.0] [::sta_corners::ordered 2.0 1.0 1.0] \
	[::sta_corners::ordered 1.0 2.0 3.0]
} -result {1 0 1 0 0}

# The corners run; when it fails, every test that needs it fails with
# its message (the gates above still report).
if {[catch {::uscal::test::corners} ::sta_corners::res]} {
    set ::sta_corners::err $::sta_corners::res
    set ::sta_corners::res {}
}

# ::sta_corners::lib --
#
#	The Liberty file of a corner and variant.  Errors: the corners run's
#	own error, or a corner or variant it did not write.

proc ::sta_corners::lib {cn variant} {
    variable res
    variable err
    if {[info exists err]} {
	return -code error "the corners run failed: $err"
    }
    if {![dict exists $res libraries $cn $variant]} {
	return -code error "the corners run wrote no $variant Liberty for $cn"
    }
    dict get $res libraries $cn $variant
}

test sta_corners-2.1 {the corners run wrote one Liberty per corner and variant} -body {
    set bad {}
    foreach cn $::sta_corners::corners {
	foreach variant $::sta_corners::variants {
	    if {![file exists [::sta_corners::lib $cn $variant]]} {
		lappend bad $cn/$variant
	    }
	}
    }
    list [lsort [dict keys [dict get $::sta_corners::res libraries]]] $bad
} -result [list [lsort $::sta_corners::corners] {}]

foreach cn $::sta_corners::corners {
    foreach variant $::sta_corners::variants {
	test sta_corners-3-$cn-$variant "OpenSTA reads the $variant Liberty of $cn with no warning or error" -body {
	    ::uscal::sta::read_check [::uscal::test::dir sta-corners-read-$cn-$variant] \
		[list [::sta_corners::lib $cn $variant]]
	} -result {}

	test sta_corners-4-$cn-$variant "the reading check fails on the $variant Liberty of $cn with a planted warning" -body {
	    # The header names a default corner that the file does not
	    # define, as a header taken from another corner would.
	    set d [::uscal::test::dir sta-corners-warn-$cn-$variant]
	    set text [::uscal::util::readfile [::sta_corners::lib $cn $variant]]
	    set n [regsub "default_operating_conditions : \"$cn\";" $text \
		{default_operating_conditions : "tt_025C_1v80";} broken]
	    set f [::uscal::util::writefile [file join $d broken.lib] $broken]
	    set problems [::uscal::sta::read_check $d [list $f]]
	    list $n [llength [lsearch -all -inline $problems "*default_operating_condition*not found*"]]
	} -result {1 1}
    }
}

# The path: inv_1 A -> nand2_2 A (B high) -> inv_1 A -> nand2_2 B (A
# high); the circuit is built from the plain cells (the same for both
# variants).
namespace eval ::sta_corners {
    variable cells [::uscal::test::cells plain]
    variable path [::uscal::path::chain invnand [list \
	[::uscal::path::stage [dict get $cells usc_inv_1] A] \
	[::uscal::path::stage [dict get $cells usc_nand2_2] A] \
	[::uscal::path::stage [dict get $cells usc_inv_1] A] \
	[::uscal::path::stage [dict get $cells usc_nand2_2] B]]]
    variable delays {}
}

# ::sta_corners::timing --
#
#	The path's latest arrivals at every corner of a variant, made on
#	first call.  Results: a dictionary corner -> point index -> rise|fall
#	(the input's edge) -> arrival in seconds.  Errors: as sta::path_delay.

proc ::sta_corners::timing {variant} {
    variable delays
    variable corners
    variable points
    variable path
    if {![dict exists $delays $variant]} {
	set t {}
	set d [::uscal::test::dir sta-corners-path-$variant]
	set v [file join $d invnand.v]
	::uscal::util::writefile $v [::uscal::path::verilog $path]
	foreach cn $corners {
	    set i 0
	    foreach pt $points {
		lassign $pt slew load
		set sta [::uscal::sta::path_delay [file join $d $cn-$i] \
		    [list [lib $cn $variant]] $v invnand $slew $load]
		foreach edge {rise fall} {
		    dict set t $cn $i $edge [dict get $sta max $edge]
		}
		incr i
	    }
	}
	set i 0
	foreach pt $points {
	    foreach edge {rise fall} {
		set line [format "invnand %s %s input %s:" $variant $pt $edge]
		foreach cn $corners {
		    append line [format " %s %.4f ns," $cn \
			[expr {[dict get $t $cn $i $edge] * 1e9}]]
		}
		puts [string trimright $line ,]
	    }
	    incr i
	}
	dict set delays $variant $t
    }
    dict get $delays $variant
}

foreach variant $::sta_corners::variants {
    test sta_corners-5-$variant "the path on the $variant libraries: ss slower than ff by more than the path tolerance" -body {
	set t [::sta_corners::timing $variant]
	set bad {}
	set i 0
	foreach pt $::sta_corners::points {
	    foreach edge {rise fall} {
		set ss [dict get $t $::sta_corners::ss $i $edge]
		set ff [dict get $t $::sta_corners::ff $i $edge]
		lassign [::sta_corners::slower $ss $ff] pass e
		puts [format "invnand %s %s input %s: ss/ff %.3f (ss %.4f ns, ff %.4f ns)" \
		    $variant $pt $edge [expr {1 + $e}] [expr {$ss * 1e9}] [expr {$ff * 1e9}]]
		if {!$pass} {
		    lappend bad [format "point %s input %s: ss %.4f ns, ff %.4f ns, %+.1f %%" \
			$pt $edge [expr {$ss * 1e9}] [expr {$ff * 1e9}] [expr {$e * 100}]]
		}
	    }
	    incr i
	}
	set bad
    } -result {}

    test sta_corners-6-$variant "the path on the $variant libraries: ss > tt > ff at tt_100C_1v80" -body {
	set t [::sta_corners::timing $variant]
	set bad {}
	set i 0
	foreach pt $::sta_corners::points {
	    foreach edge {rise fall} {
		lassign [lmap cn [list $::sta_corners::ss $::sta_corners::tt $::sta_corners::ff] {
		    dict get $t $cn $i $edge
		}] ss tt ff
		puts [format "invnand %s %s input %s: ss/tt %.3f, tt/ff %.3f" $variant $pt $edge \
		    [expr {$ss / $tt}] [expr {$tt / $ff}]]
		if {![::sta_corners::ordered $ss $tt $ff]} {
		    lappend bad [format "point %s input %s: ss %.4f, tt %.4f, ff %.4f ns" \
			$pt $edge [expr {$ss * 1e9}] [expr {$tt * 1e9}] [expr {$ff * 1e9}]]
		}
	    }
	    incr i
	}
	set bad
    } -result {}
}

cleanupTests
