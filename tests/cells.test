# cells.test --
#
#	Tests of the project's six combinational cell netlists
#	(cells/sky130A/usc_*.sp) against their twins' views (lib/uscal/twin.tcl,
#	twin_stress.tcl):
#	  - the plain file carries the stress parameters of the twin's CDL
#	    device by device, the layout extracted by Magic those of its
#	    layout (twin_geometry.tcl), each device still matching a CDL
#	    device;
#	  - the plain netlist agrees with the twin's CDL device by device and
#	    connection by connection, and with the extracted layout's count of
#	    transistors per model;
#	  - planted faults (sa removed, sd changed, a finger too many or too
#	    few, a length changed) fail, each just past the check, and the
#	    same edits just inside the tolerance pass;
#	  - the LEF area agrees with the Magic bounding box;
#	  - errors name what is missing;
#	  - a DC truth table: one ngspice process puts every cell (plain,
#	    extracted with its parasitic resistors and capacitors, and a
#	    copy of usc_a22oi_1 with two gates swapped) in
#	    every input state; each output must lie within 2 % of the rail its
#	    `*@ pin' function names.  The deck is templates/truth_table.sp,
#	    filled here rather than hand-written under tests/cases/: the model
#	    path must come from the kit ($PDK_ROOT may not be written in a
#	    file), the states and the expected levels come from each cell's
#	    own function and port list, and the extracted and faulty netlists
#	    ride in the same process, so the models load once.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal

# Run folders go outside the repository.
set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set rundir [file join $tmpbase uscal-cells-test-[pid]]
set kitdir [file join $::uscal::root kits sky130A]
set kit [::uscal::kit::load sky130A]
set cases [file join $::uscal::root tests cases]
set cellnames {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}

foreach c $cellnames {
    set ::cellsTest_cell($c) [::uscal::cells::load [::uscal::cells::path sky130A $c]]
    set ::cellsTest_twin($c) [dict get $::cellsTest_cell($c) twin]
    set ::cellsTest_plain($c) [dict get $::cellsTest_cell($c) netlist]
}

# Each variant of a cell: plain text, or the extracted text (set below).
proc variant {c v} {
    expr {$v eq "plain" ? $::cellsTest_plain($c) : $::cellsTest_ext($c)}
}
# The check of a variant's stress parameters: the CDL's for the plain
# netlist, the layout's (through Magic's .ext file) for the extracted one.
proc stresscheck {c v text {what {}}} {
    if {$what eq {}} { set what "$c $v" }
    if {$v eq "plain"} {
	return [::uscal::twin::check_stress $::kit $::cellsTest_twin($c) $text $what]
    }
    ::uscal::twin::check_geometry $::kit $::cellsTest_twin($c) $text \
	[file join $::rundir extract $c $::cellsTest_twin($c).ext] $what
}

test cells-1.0 {the twins are the statement's, the ports the twin's} -body {
    lmap c $::cellnames {
	list $::cellsTest_twin($c) [expr {[dict get $::cellsTest_cell($c) ports] eq
				[::uscal::twin::cdl_ports $::kit $::cellsTest_twin($c)]}]
    }
} -result {{sky130_fd_sc_hd__inv_1 1} {sky130_fd_sc_hd__inv_4 1}\
	   {sky130_fd_sc_hd__nand2_2 1} {sky130_fd_sc_hd__a22oi_1 1}\
	   {sky130_fd_sc_hd__mux2i_1 1} {sky130_fd_sc_hd__xor2_1 1}}

test cells-1.1 {extracted variants of all six cells} -body {
    foreach c $::cellnames {
	set f [::uscal::extract::cell $::kitdir $::cellsTest_twin($c) $c \
		   [file join $::rundir extract $c]]
	set ::cellsTest_ext($c) [::uscal::util::readfile $f]
    }
    lmap c $::cellnames {llength [dict get [::uscal::twin::netlist $::cellsTest_ext($c)] devices]}
} -result {2 8 8 8 10 10}

# The truth table below runs the extracted variants with their parasitic
# resistors (Magic's extresist) as well as capacitors.
test cells-1.3 {the extracted variants carry resistor networks} -body {
    lmap c $::cellnames {
	expr {[regexp -all -line {^R\S*\s+\S+\s+\S+\s+\S+$} $::cellsTest_ext($c)] > 0}
    }
} -result {1 1 1 1 1 1}

test cells-1.2 {no kit text: own device and internal node names} -body {
    set out {}
    foreach c $::cellnames {
	set net [::uscal::twin::netlist $::cellsTest_plain($c) $c]
	set kitnets {}
	foreach d [::uscal::twin::cdl_devices $::kit $::cellsTest_twin($c)] {
	    lappend kitnets {*}[dict values [dict filter $d key d g s]]
	}
	foreach d [dict get $net devices] {
	    if {![regexp {^XM[NP]\d+$} [dict get $d name]]} {
		lappend out "$c [dict get $d name]"
	    }
	    foreach t {d g s} {
		set n [dict get $d $t]
		if {$n ni [dict get $net ports] && $n in $kitnets} {
		    lappend out "$c node $n"
		}
	    }
	}
    }
    set out
} -result {}

# --- stress parameters, both variants -----------------------------------

test cells-2.0 {plain: the CDL's stress parameters; extracted: the layout's} -body {
    set out {}
    foreach c $::cellnames {
	foreach v {plain extracted} {
	    set p [stresscheck $c $v [variant $c $v]]
	    lappend out $c $v [llength $p]
	}
    }
    set out
} -result {usc_inv_1 plain 0 usc_inv_1 extracted 0 usc_inv_4 plain 0 usc_inv_4 extracted 0\
	   usc_nand2_2 plain 0 usc_nand2_2 extracted 0 usc_a22oi_1 plain 0 usc_a22oi_1 extracted 0\
	   usc_mux2i_1 plain 0 usc_mux2i_1 extracted 0 usc_xor2_1 plain 0 usc_xor2_1 extracted 0}

test cells-2.1 {every device line of both variants writes sa, sb, sd} -body {
    set out {}
    foreach c $::cellnames {
	foreach v {plain extracted} {
	    foreach d [dict get [::uscal::twin::netlist [variant $c $v]] devices] {
		foreach p {sa sb sd} {
		    if {![dict exists $d params $p]} {
			lappend out "$c $v [dict get $d name] $p"
		    }
		}
	    }
	}
    }
    set out
} -result {}

test cells-2.2 {with_geometry restores what Magic leaves out, and changes nothing else} -body {
    lmap c $::cellnames {
	set bare [regsub -all { s[abd]=\S+} $::cellsTest_ext($c) {}]
	set x [file join $::rundir extract $c $::cellsTest_twin($c).ext]
	list [expr {$bare ne $::cellsTest_ext($c)}] \
	    [expr {[::uscal::twin::with_geometry $::kit $::cellsTest_twin($c) $bare $x] eq $::cellsTest_ext($c)}] \
	    [expr {[::uscal::twin::with_geometry $::kit $::cellsTest_twin($c) $::cellsTest_ext($c) $x] eq $::cellsTest_ext($c)}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test cells-2.4 {plain and extracted differ where the layout's diffusion is not 0.265 um} -body {
    # inv_1: both sides 0.26; inv_4: outer fingers 0.26 and 1.52
    lmap c {usc_inv_1 usc_inv_4} {
	lmap v {plain extracted} {
	    lsort -unique [lmap d [dict get [::uscal::twin::netlist [variant $c $v]] devices] {
		list [dict get $d params sa] [dict get $d params sb]
	    }]
	}
    }
} -result {{{{0.265 0.265}} {{0.26 0.26}}}\
	   {{{0.265 0.265}} {{0.26 1.52} {0.68 1.1} {1.1 0.68} {1.52 0.26}}}}

test cells-2.3 {with_stress: continuation lines, M lines, a partial set} -body {
    set t [join {
	".SUBCKT usc_inv_1 A VGND VNB VPB VPWR Y"
	"MN Y A VGND VNB sky130_fd_pr__nfet_01v8"
	"+ w=0.65 l=0.15"
	"XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265"
	".ENDS"} \n]
    set w [::uscal::twin::with_stress $::kit $::cellsTest_twin(usc_inv_1) $t inv.cdl]
    list [lrange [split $w \n] 2 3] \
	[::uscal::twin::check_stress $::kit $::cellsTest_twin(usc_inv_1) $t inv.cdl] \
	[::uscal::twin::check_stress $::kit $::cellsTest_twin(usc_inv_1) $w inv.cdl]
} -result {{{+ w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28}\
	    {XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28}}\
	   {{sky130_fd_sc_hd__inv_1: inv.cdl:3: MN: no sa (CDL device MMIN1 has sa=0.265)}\
	    {sky130_fd_sc_hd__inv_1: inv.cdl:3: MN: no sb (CDL device MMIN1 has sb=0.265)}\
	    {sky130_fd_sc_hd__inv_1: inv.cdl:3: MN: no sd (CDL device MMIN1 has sd=0.28)}\
	    {sky130_fd_sc_hd__inv_1: inv.cdl:4: XP: no sb (CDL device MMIP1 has sb=0.265)}\
	    {sky130_fd_sc_hd__inv_1: inv.cdl:4: XP: no sd (CDL device MMIP1 has sd=0.28)}} {}}

# --- the plain netlist against the twin -----------------------------------

# Fingers per {model w l} of a device list (CDL: m each; netlist: lines).
proc fingers {devs} {
    set out {}
    foreach d $devs {
	regsub {^.*__} [dict get $d model] {} m
	dict incr out [list $m [expr {double([dict get $d w])}] \
			   [expr {double([dict get $d l])}]] [dict get $d m]
    }
    lsort -stride 2 $out
}

test cells-3.0 {plain netlist = twin's CDL: model, w, l, fingers, stacking} -body {
    set out {}
    foreach c $::cellnames {
	set cdl [::uscal::twin::cdl_devices $::kit $::cellsTest_twin($c)]
	set net [dict get [::uscal::twin::netlist $::cellsTest_plain($c)] devices]
	if {[fingers $cdl] ne [fingers $net]} {
	    lappend out "$c: [fingers $net], CDL [fingers $cdl]"
	}
	lappend out {*}[::uscal::twin::compare $::kit $::cellsTest_twin($c) $::cellsTest_plain($c) $c]
	# one line per finger: no m= in the project's netlists
	foreach d $net {
	    if {[dict get $d m] != 1} { lappend out "$c [dict get $d name] m" }
	}
    }
    set out
} -result {}

test cells-3.1 {extracted layout = twin's CDL too} -body {
    set out {}
    foreach c $::cellnames {
	lappend out {*}[::uscal::twin::compare $::kit $::cellsTest_twin($c) $::cellsTest_ext($c) "$c extracted"]
    }
    set out
} -result {}

test cells-3.2 {plain and extracted: the same transistors per model} -body {
    lmap c $::cellnames {
	set p [::uscal::twin::counts $::cellsTest_plain($c)]
	list $c [expr {$p eq [::uscal::twin::counts $::cellsTest_ext($c)]}] $p
    }
} -result {{usc_inv_1 1 {sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8_hvt 1}}\
	   {usc_inv_4 1 {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8_hvt 4}}\
	   {usc_nand2_2 1 {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8_hvt 4}}\
	   {usc_a22oi_1 1 {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8_hvt 4}}\
	   {usc_mux2i_1 1 {sky130_fd_pr__nfet_01v8 5 sky130_fd_pr__pfet_01v8_hvt 5}}\
	   {usc_xor2_1 1 {sky130_fd_pr__nfet_01v8 5 sky130_fd_pr__pfet_01v8_hvt 5}}}

test cells-3.3 {stacking: nand2_2 with B next to the output fails compare} -body {
    set t [string map {"XMN0 Y A n1" "XMN0 Y B n1" "XMN1 Y A n1" "XMN1 Y B n1"
		       "XMN2 n1 B VGND" "XMN2 n1 A VGND" "XMN3 n1 B VGND" "XMN3 n1 A VGND"} \
	       $::cellsTest_plain(usc_nand2_2)]
    list [expr {$t ne $::cellsTest_plain(usc_nand2_2)}] \
	[::uscal::twin::check_stress $::kit $::cellsTest_twin(usc_nand2_2) $t] \
	[::uscal::twin::compare $::kit $::cellsTest_twin(usc_nand2_2) $t nand2]
} -match glob -result {1 {} {*nand2: connections differ from the CDL's*}}

# --- planted faults, just past and just inside ----------------------------

# The first device line of a text, and the text with it replaced by new
# (new "" deletes the line; "+" appends a copy named XEXTRA).
proc firstdev {text} {
    regexp -line {^[XxMm]\S*\s.*$} $text line
    return $line
}
proc plant {text new} {
    set line [firstdev $text]
    if {$new eq "+"} {
	set new "$line\nXEXTRA [lrange $line 1 end]"
    }
    set i [string first $line $text]
    string replace $text $i [expr {$i + [string length $line] - 1}] $new
}
# Replaces param=value on the first device line (value "" removes it).
proc setparam {text p value} {
    set line [firstdev $text]
    if {$value eq ""} {
	regsub " $p=\\S+" $line {} new
    } else {
	regsub " $p=\\S+" $line " $p=$value" new
    }
    plant $text $new
}

test cells-4.0 {faults just past the check fail, on every cell and variant} -body {
    # Each fault with the checks that must report it: stresscheck
    # (check_stress on the plain netlist, check_geometry on the
    # extracted one) for the stress parameters, compare for model, size,
    # fingers, stacking.
    set out {}
    foreach c $::cellnames {
	set tw $::cellsTest_twin($c)
	foreach v {plain extracted} {
	    set t [variant $c $v]
	    set d [lindex [dict get [::uscal::twin::netlist $t] devices] 0]
	    set sd [dict get $d params sd]
	    set sa [dict get $d params sa]
	    set l [dict get $d l]
	    set faults [list \
		"sa removed"     {1 0} [setparam $t sa {}] \
		"sa just above"  {1 0} [setparam $t sa [expr {$sa * (1 + 2e-6)}]] \
		"sa just below"  {1 0} [setparam $t sa [expr {$sa * (1 - 2e-6)}]] \
		"sd 0.3"         {1 0} [setparam $t sd 0.3] \
		"sd just above"  {1 0} [setparam $t sd [expr {$sd * (1 + 2e-6)}]] \
		"sd just below"  {1 0} [setparam $t sd [expr {$sd * (1 - 2e-6)}]] \
		"extra finger"   {1 1} [plant $t +] \
		"finger removed" {0 1} [plant $t {}] \
		"l just above"   {1 1} [setparam $t l [expr {$l * (1 + 2e-6)}]] \
		"l just below"   {1 1} [setparam $t l [expr {$l * (1 - 2e-6)}]] \
		"l doubled"      {1 1} [setparam $t l [expr {$l * 2}]]]
	    foreach {what want f} $faults {
		# a finger removed leaves a device of the .ext without a line
		if {$v eq "extracted" && $what eq "finger removed"} { set want {1 1} }
		set got [list \
		    [llength [stresscheck $c $v $f]] \
		    [llength [::uscal::twin::compare $::kit $tw $f "$c $v"]]]
		if {[lmap n $got {expr {$n > 0}}] ne $want} {
		    lappend out "$c $v $what: stresscheck [lindex $got 0],\
			compare [lindex $got 1] problems"
		}
	    }
	}
    }
    set out
} -result {}

test cells-4.1 {the same edits just inside the tolerance pass} -body {
    set out {}
    foreach c $::cellnames {
	foreach v {plain extracted} {
	    set t [variant $c $v]
	    set d [lindex [dict get [::uscal::twin::netlist $t] devices] 0]
	    set sd [dict get $d params sd]
	    set sa [dict get $d params sa]
	    set l [dict get $d l]
	    foreach f [list [setparam $t sd [expr {$sd * (1 + 0.5e-6)}]] \
			   [setparam $t sd [expr {$sd * (1 - 0.5e-6)}]] \
			   [setparam $t sa [expr {$sa * (1 + 0.5e-6)}]] \
			   [setparam $t sa [expr {$sa * (1 - 0.5e-6)}]] \
			   [setparam $t l [expr {$l * (1 + 0.5e-6)}]]] {
		lappend out [llength [stresscheck $c $v $f]] \
		    [llength [::uscal::twin::compare $::kit $::cellsTest_twin($c) $f]]
	    }
	}
    }
    lsort -unique $out
} -result 0

test cells-4.2 {the fault messages name the twin, line and device} -body {
    set t $::cellsTest_plain(usc_nand2_2)
    set tw $::cellsTest_twin(usc_nand2_2)
    list [::uscal::twin::check_stress $::kit $tw [setparam $t sa {}] nand2.sp] \
	[::uscal::twin::check_stress $::kit $tw [setparam $t sd 0.3] nand2.sp] \
	[::uscal::twin::check_stress $::kit $tw [plant $t +] nand2.sp]
} -match glob -result {{{sky130_fd_sc_hd__nand2_2: nand2.sp:18: XMN0: no sa (CDL device MMN0 has sa=0.265)}}\
     {{sky130_fd_sc_hd__nand2_2: nand2.sp:18: XMN0: sd=0.3, CDL device MMN0 has sd=0.28}}\
     {{sky130_fd_sc_hd__nand2_2: nand2.sp:*: X*: every finger of its candidates MMN0(m=2)*a finger too many)}}}

test cells-4.3 {with_stress refuses a value that differs from the CDL} -body {
    ::uscal::twin::with_stress $::kit $::cellsTest_twin(usc_inv_4) \
	[setparam $::cellsTest_plain(usc_inv_4) sd 0.3] inv4.sp
} -returnCodes error -match glob \
    -result {sky130_fd_sc_hd__inv_4: inv4.sp:*: XM*: sd=0.3, CDL device * has sd=0.28}

test cells-4.4 {with_stress: a device with no match names twin and device line} -body {
    ::uscal::twin::with_stress $::kit $::cellsTest_twin(usc_inv_4) \
	[setparam $::cellsTest_ext(usc_inv_4) w 0.42] inv4.spice
} -returnCodes error -match glob \
    -result {sky130_fd_sc_hd__inv_4: inv4.spice:5: X0 (X0 VPWR.t* A.t* Y.t* VPB.t* sky130_fd_pr__pfet_01v8_hvt * w=0.42 *): no device of twin sky130_fd_sc_hd__inv_4's CDL has its model, w, l and gate}

test cells-4.5 {with_stress: candidates that disagree are an error} -body {
    set k [dict replace $::kit twin_cdl [file join $::cases twin_disagree.cdl]]
    ::uscal::twin::with_stress $k usc_twin_stack [join {
	".subckt usc_twin_stack A VGND VNB VPB VPWR Y"
	"X0 z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
	"X1 z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
	"X2 Y z m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
	".ends"} \n] stack.spice
} -returnCodes error -match glob \
    -result {usc_twin_stack: stack.spice:4: X2 (X2 Y z m VNB *): candidates MMN0(m=1), MMN1(m=1) of twin usc_twin_stack's CDL give sa = 0.265 or 0.3}

# --- area ------------------------------------------------------------------

# Whether two areas agree (relative 1e-6).
proc agree {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

test cells-5.0 {LEF area = Magic bounding box area, all six} -body {
    lmap c $::cellnames {
	set a [::uscal::twin::area $::kit $::cellsTest_twin($c)]
	lassign [::uscal::twin::layout_bbox $::kit $::cellsTest_twin($c)] x0 y0 x1 y1
	list $c [expr {$a > 0}] [agree $a [expr {($x1 - $x0) * ($y1 - $y0)}]]
    }
} -result {{usc_inv_1 1 1} {usc_inv_4 1 1} {usc_nand2_2 1 1} {usc_a22oi_1 1 1}\
	   {usc_mux2i_1 1 1} {usc_xor2_1 1 1}}

test cells-5.1 {area agreement: just past fails, just inside passes} -body {
    set a [::uscal::twin::area $::kit $::cellsTest_twin(usc_inv_1)]
    list [agree $a [expr {$a * (1 + 2e-6)}]] [agree $a [expr {$a * (1 - 2e-6)}]] \
	[agree $a [expr {$a * (1 + 0.5e-6)}]] [agree $a [expr {$a * (1 - 0.5e-6)}]]
} -result {0 0 1 1}

test cells-5.2 {inv_4 and nand2_2 share a footprint; a22oi, xor2, mux2i grow} -body {
    set a [lmap c $::cellnames {::uscal::twin::area $::kit $::cellsTest_twin($c)}]
    list [expr {[lindex $a 1] == [lindex $a 2]}] \
	[expr {[lindex $a 0] < [lindex $a 1] && [lindex $a 2] < [lindex $a 3]
	       && [lindex $a 3] < [lindex $a 5] && [lindex $a 5] < [lindex $a 4]}]
} -result {1 1}

# --- errors ------------------------------------------------------------------

test cells-6.0 {unknown twin: CDL names the twin and the file} -body {
    ::uscal::twin::cdl_devices $::kit sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob \
    -result {no twin "sky130_fd_sc_hd__nosuch_1" in the kit's CDL */sky130_fd_sc_hd.cdl}

test cells-6.1 {missing LEF macro names the file and the macro} -body {
    ::uscal::twin::area $::kit sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {*/sky130_fd_sc_hd.lef: no MACRO sky130_fd_sc_hd__nosuch_1}

test cells-6.2 {a macro without SIZE names the file and the macro} -body {
    ::uscal::twin::area [dict replace $::kit twin_lef [file join $::cases twin_nosize.lef]] \
	usc_twin_nosize
} -returnCodes error -match glob -result {*/twin_nosize.lef: MACRO usc_twin_nosize has no SIZE w BY h}

test cells-6.3 {unknown twin: Magic view names the twin} -body {
    ::uscal::twin::layout_bbox $::kit sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {no Magic view of twin "sky130_fd_sc_hd__nosuch_1": *}

test cells-6.4 {a kit without twin_cdl or twin_lef says so} -body {
    list [catch {::uscal::twin::cdl_devices [dict remove $::kit twin_cdl] x} m1] $m1 \
	[catch {::uscal::twin::area [dict remove $::kit twin_lef] x} m2] $m2
} -result {1 {kit sky130A has no twin_cdl} 1 {kit sky130A has no twin_lef}}

test cells-6.5 {an unknown kit is named} -body {
    ::uscal::twin::area nokit sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {unknown kit "nokit"*}

test cells-6.6 {a bad CDL device line names file and line} -body {
    ::uscal::twin::cdl_devices [dict replace $::kit twin_cdl \
	[file join $::cases twin_bad_line.cdl]] usc_twin_bad
} -returnCodes error -match glob -result {*/twin_bad_line.cdl:8: device MMP0 has no numeric w}

# --- DC truth table: one ngspice process ---------------------------------

set vdd 1.8
set corner tt_025C_1v80
# The output level check: within 2 % of the rail.
proc level_ok {v bit} {
    expr {abs($v - ($bit ? $::vdd : 0.0)) <= 0.02 * $::vdd}
}

# The swapped-gate fault: gates of XMN0 (A1) and XMN2 (B1) exchanged, so
# the pull-down is (B1&A2)|(A1&B2).  With A1=0 A2=1 B1=1 B2=0 (state 6)
# and A1=1 A2=0 B1=0 B2=1 (state 9) it pulls down while the pull-up is on.
set swapped [string map {"XMN0 Y A1 n1" "XMN0 Y B1 n1" "XMN2 Y B1 n2" "XMN2 Y A1 n2"} \
		 $::cellsTest_plain(usc_a22oi_1)]

# The deck: each entry {label cell text}; returns {deck expect} where
# expect is a list of {label state node bit}.
proc truth_deck {entries} {
    set cond [::uscal::kit::conditions $::kit $::corner]
    set nets {}
    set inst {}
    set prints {}
    set expect {}
    foreach e $entries {
	lassign $e label cell text
	set name [dict get $cell name]
	set sub $label
	lappend nets [regsub -all -line -nocase \
	    "^(\\.(?:subckt|ends)\\s+)$name\\M" [string trim $text] "\\1$sub"]
	set ins {}
	dict for {p d} [dict get $cell pins] {
	    if {[dict get $d direction] eq "input"} {
		lappend ins $p
	    } else {
		set out $p
		set fn [dict get $d function]
	    }
	}
	set tt [::uscal::function::truthtable $fn $ins]
	for {set i 0} {$i < (1 << [llength $ins])} {incr i} {
	    set node o_${label}_$i
	    set nodes {}
	    foreach p [dict get $cell ports] {
		if {[dict exists $cell pg_pins $p]} {
		    lappend nodes [::uscal::cells::supply_node [dict get $cell pg_pins $p]]
		} elseif {$p eq $out} {
		    lappend nodes $node
		} else {
		    lappend nodes [expr {($i >> [lsearch $ins $p]) & 1 ? "vdd" : "0"}]
		}
	    }
	    lappend inst "X${label}_$i [join $nodes] $sub"
	    lappend prints "print v($node)"
	    lappend expect [list $label $i $node [lindex $tt $i]]
	}
    }
    set deck [::uscal::util::fill [::uscal::util::template truth_table.sp] [dict create \
	CORNER $::corner MODEL_LIB [dict get $::kit models] \
	MODEL_SECTION [dict get [::uscal::kit::corner $::kit $::corner] section] \
	TEMP [dict get $cond temp] VDD [dict get $cond vdd] \
	NETLISTS [join $nets \n\n] INSTANCES [join $inst \n] PRINTS [join $prints \n]] \
	truth_table.sp]
    list $deck $expect
}

set truth {}
test cells-7.0 {the deck's supply is the corner's 1.8 V} -body {
    expr {[dict get [::uscal::kit::conditions $kit $corner] vdd] == $vdd}
} -result 1

test cells-7.1 {one ngspice process runs the whole truth table} -body {
    set entries {}
    foreach c $::cellnames {
	lappend entries [list $c $::cellsTest_cell($c) $::cellsTest_plain($c)]
	lappend entries [list ${c}__ext $::cellsTest_cell($c) $::cellsTest_ext($c)]
    }
    lappend entries [list usc_a22oi_1__swapped $::cellsTest_cell(usc_a22oi_1) $::swapped]
    lassign [truth_deck $entries] deck expect
    set before $::uscal::runner::started
    set out [dict get [::uscal::runner::run_all $::kit [file join $::rundir truth] \
			   [list [dict create id truth deck $deck]] 1] truth]
    set levels {}
    foreach {- node v} [regexp -all -inline -line {^v\(([^)]+)\)\s*=\s*(\S+)} $out] {
	dict set levels $node $v
    }
    # label -> failing states
    set ::truth {}
    foreach x $expect {
	lassign $x label i node bit
	dict lappend ::truth $label
	if {![dict exists $levels $node] || ![level_ok [dict get $levels $node] $bit]} {
	    dict lappend ::truth $label $i
	}
    }
    list [expr {$::uscal::runner::started - $before <= 1}] [llength $expect] \
	[dict size $levels]
} -result {1 88 88}

test cells-7.2 {every plain cell in every state: output at its rail} -body {
    lmap c $::cellnames {list $c [dict get $::truth $c]}
} -result {{usc_inv_1 {}} {usc_inv_4 {}} {usc_nand2_2 {}} {usc_a22oi_1 {}}\
	   {usc_mux2i_1 {}} {usc_xor2_1 {}}}

test cells-7.3 {every extracted cell in every state: output at its rail} -body {
    lmap c $::cellnames {list $c [dict get $::truth ${c}__ext]}
} -result {{usc_inv_1 {}} {usc_inv_4 {}} {usc_nand2_2 {}} {usc_a22oi_1 {}}\
	   {usc_mux2i_1 {}} {usc_xor2_1 {}}}

test cells-7.4 {a22oi_1 with two gates swapped fails, in states 6 and 9 at least} -body {
    set f [dict get $::truth usc_a22oi_1__swapped]
    list [expr {6 in $f}] [expr {9 in $f}]
} -result {1 1}

test cells-7.5 {level check: 2 % of the rail, just past fails, just inside passes} -body {
    list [level_ok 0.0359 0] [level_ok -0.0359 0] [level_ok 0.0361 0] [level_ok -0.0361 0] \
	[level_ok 1.7641 1] [level_ok 1.8359 1] [level_ok 1.7639 1] [level_ok 1.8361 1]
} -result {1 1 0 0 1 1 0 0}

file delete -force $rundir
cleanupTests
