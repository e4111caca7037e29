# extract.test --
#
#	Tests of ::uscal::extract: Magic extraction of the inverter's twin
#	layout, the port order of the project's netlist, parasitic
#	capacitances, the stress parameters every extracted transistor takes
#	from its place in the layout (twin_geometry.tcl: sa, sb to the edge of
#	its diffusion, sd to the next gate), the other five combinational
#	cells extracted with the ports of the project's netlists, the
#	geometry on synthetic views (tests/cases/geometry: a channel along y,
#	a diffusion edge that is not straight, and the views that cannot be
#	measured), the resistance Magic extracts (resistors on every net,
#	every port reaching a device through them at its label, the same
#	text from the same layout, every capacitance of the .ext once, the
#	capacitors' placement on a synthetic network: rc_small), and the
#	errors for a missing cell, an unknown kit and a port the layout
#	lacks.

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require uscal

# Run folders go outside the repository.
set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set rundir [file join $tmpbase uscal-extract-test-[pid]]
set kitdir [file join $::uscal::root kits sky130A]

# The port order of the project's own inverter netlist.
regexp -line {^\.subckt\s+usc_inv_1\s+(.*)$} \
    [::uscal::util::readfile [file join $::uscal::root cells sky130A usc_inv_1.sp]] \
    -> ownports
set ownports [string trim $ownports]

# Parse the extracted netlist: ports, transistors, capacitors (in F).
proc parse {file} {
    set ports {}
    set fets {}
    set caps {}
    foreach line [split [::uscal::util::readfile $file] \n] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [lindex $w 0] {
	    .subckt { set ports [lrange $w 2 end] }
	    X* { lappend fets $w }
	    C* {
		set v [lindex $w 3]
		regsub {f$} $v e-15 v
		lappend caps $v
	    }
	}
    }
    list $ports $fets $caps
}

set extracted {}
test extract-1.0 {inverter layout: ports in the project's order} -body {
    set ::extracted [::uscal::extract::cell $kitdir sky130_fd_sc_hd__inv_1 \
			 usc_inv_1 [file join $rundir inv] $ownports]
    lindex [parse $::extracted] 0
} -result {A VGND VNB VPB VPWR Y}

# The nets of the terminals: the resistor networks taken as shorts.
test extract-1.1 {inverter layout: two transistors with junction geometry} -body {
    set out {}
    foreach f [lindex [parse $::extracted] 1] \
	    d [dict get [::uscal::twin::netlist [::uscal::util::readfile $::extracted]] devices] {
	set model [lindex $f 5]
	set geom [lsort [lmap kv [lrange $f 6 end] {lindex [split $kv =] 0}]]
	lappend out [lmap k {d g s b} {dict get $d $k}] $model $geom
    }
    set out
} -result {{Y A VGND VNB} sky130_fd_pr__nfet_01v8 {ad as l pd ps sa sb sd w}\
	   {Y A VPWR VPB} sky130_fd_pr__pfet_01v8_hvt {ad as l pd ps sa sb sd w}}

test extract-1.2 {inverter layout: sizes in microns as the twin's} -body {
    lmap f [lindex [parse $::extracted] 1] {
	lsearch -inline -all -regexp [lrange $f 6 end] {^[wl]=}
    }
} -result {{w=0.65 l=0.15} {w=1 l=0.15}}

test extract-1.3 {inverter layout: nonzero parasitic capacitances} -body {
    set caps [lindex [parse $::extracted] 2]
    set sum 0.0
    foreach c $caps { set sum [expr {$sum + $c}] }
    list [expr {[llength $caps] > 0}] [expr {$sum > 1e-16}] \
	[llength [lsearch -all -exact -real $caps 0.0]]
} -result {1 1 0}

test extract-1.4 {subcircuit renamed, twin name gone} -body {
    set text [::uscal::util::readfile $::extracted]
    list [regexp -line {^\.ends usc_inv_1$} $text] \
	[string first sky130_fd_sc_hd__inv_1 [regsub -all -line {^\*.*$} $text {}]]
} -result {1 -1}

test extract-1.5 {ports reordered on request} -body {
    set f [::uscal::extract::cell $kitdir sky130_fd_sc_hd__inv_1 usc_inv_1 \
	       [file join $rundir order] {Y VPWR VPB VNB VGND A}]
    lindex [parse $f] 0
} -result {Y VPWR VPB VNB VGND A}

# The lone inverter: the layout's diffusion reaches 0.26 um beyond each
# side of the gate (the CDL writes 0.265); no other gate shares it, so sd
# is the CDL's.
test extract-1.6 {inverter layout: sa, sb from the layout, sd from the CDL} -body {
    lmap f [lindex [parse $::extracted] 1] {
	lsearch -inline -all -regexp [lrange $f 6 end] {^s[abd]=}
    }
} -result {{sa=0.26 sb=0.26 sd=0.28} {sa=0.26 sb=0.26 sd=0.28}}

# The six combinational cells: the project's netlist and its twin.
set six {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}
foreach c $six {
    set own($c) [::uscal::cells::load [::uscal::cells::path sky130A $c]]
}
set kit [::uscal::kit::load sky130A]

test extract-3.0 {all six cells extracted with the ports of the project's netlist} -body {
    lmap c $::six {
	set ::ext($c) [::uscal::extract::cell $::kitdir [dict get $::own($c) twin] \
			   $c [file join $::rundir six $c] [dict get $::own($c) ports]]
	expr {[lindex [parse $::ext($c)] 0] eq [dict get $::own($c) ports]}
    }
} -result {1 1 1 1 1 1}

test extract-3.1 {the same transistors per model as the project's netlist} -body {
    lmap c $::six {
	set e [::uscal::twin::counts [::uscal::util::readfile $::ext($c)]]
	list [expr {$e eq [::uscal::twin::counts [dict get $::own($c) netlist]]}] $e
    }
} -result {{1 {sky130_fd_pr__nfet_01v8 1 sky130_fd_pr__pfet_01v8_hvt 1}}\
	   {1 {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8_hvt 4}}\
	   {1 {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8_hvt 4}}\
	   {1 {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__pfet_01v8_hvt 4}}\
	   {1 {sky130_fd_pr__nfet_01v8 5 sky130_fd_pr__pfet_01v8_hvt 5}}\
	   {1 {sky130_fd_pr__nfet_01v8 5 sky130_fd_pr__pfet_01v8_hvt 5}}}

# The .ext file Magic wrote beside an extracted netlist.
proc extfile {c} {
    file join [file dirname $::ext($c)] [dict get $::own($c) twin].ext
}

test extract-3.2 {every extracted transistor carries its layout's sa, sb, sd} -body {
    set out {}
    foreach c $::six {
	lappend out {*}[::uscal::twin::check_geometry $::kit [dict get $::own($c) twin] \
			    [::uscal::util::readfile $::ext($c)] [extfile $c] $::ext($c)]
    }
    set out
} -result {}

# sa, sb, sd of each transistor line of a netlist file: {name model sa sb sd}.
proc stress {file} {
    lmap f [lindex [parse $file] 1] {
	set v [list [lindex $f 0] [lindex $f 5]]
	foreach p {sa sb sd} {
	    set i [lsearch -regexp $f "^$p="]
	    lappend v [expr {$i < 0 ? {} : [string range [lindex $f $i] 3 end]}]
	}
	set v
    }
}
# The devices of every cell whose sa, sb or sd is missing or not > 0.
proc notpositive {files} {
    set out {}
    foreach f $files {
	foreach d [stress $f] {
	    foreach p {sa sb sd} v [lrange $d 2 4] {
		if {![string is double -strict $v] || $v <= 0} {
		    lappend out "[file tail $f] [lindex $d 0] $p=$v"
		}
	    }
	}
    }
    return $out
}

test extract-3.4 {every device of every extracted cell: sa, sb, sd > 0} -body {
    list [llength [lmap c $::six {stress $::ext($c)}]] \
	[notpositive [lmap c $::six {set ::ext($c)}]]
} -result {6 {}}

test extract-3.5 {the > 0 check: zero, negative and missing fail, 1e-9 passes} -body {
    set f [file join $::rundir notpositive.spice]
    set out {}
    foreach {old new} {sa=0.26 sa=0 sb=0.26 sb=-1e-9 sd=0.28 {} sa=0.26 sa=1e-9} {
	set t [::uscal::util::readfile $::ext(usc_inv_1)]
	set i [string first " $old" $t]
	::uscal::util::writefile $f [string replace $t $i \
	    [expr {$i + [string length $old]}] [expr {$new eq {} ? {} : " $new"}]]
	lappend out [notpositive [list $f]]
    }
    set out
} -result {{{notpositive.spice X0 sa=0}} {{notpositive.spice X0 sb=-1e-9}}\
	   {{notpositive.spice X0 sd=}} {}}

# Each finger of inv_4 by its place in the strip of four: the outer ones
# 0.26 um from one edge and 0.26 + 3 * 0.42 from the other (pitch: l 0.15
# + gate spacing 0.27), the inner ones 0.26 + 0.42 and 0.26 + 2 * 0.42.
test extract-3.6 {inv_4: every finger's sa, sb, sd from its place in the strip} -body {
    set out {}
    foreach m {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
	lappend out [lsort -real -index 0 [lmap d [stress $::ext(usc_inv_4)] {
	    expr {[lindex $d 1] eq $m ? [lrange $d 2 4] : [continue]}
	}]]
    }
    set out
} -result [lrepeat 2 {{0.26 1.52 0.27} {0.68 1.1 0.27} {1.1 0.68 0.27} {1.52 0.26 0.27}}]

# --- the geometry on synthetic views (tests/cases/geometry) ----------------

set geokit [dict replace $kit twin_layout [file join $::uscal::root tests cases geometry]]
set geo [file join $::uscal::root tests cases geometry]

# usc_geo_rot: a gate across x (channel along y), 52 units of diffusion
# below it; above it 30 units over 70 of its 130 units of width, and over
# the other 60 a diffusion that runs on through a second gate (70 units
# away) to 152 units from the gate.  Units of 0.005 um.
test extract-4.0 {channel along y, a diffusion edge that is not straight} -body {
    set d [lindex [::uscal::twin::layout_devices $::geokit usc_geo_rot \
		       [file join $::geo rot.ext]] 0]
    set L 30.0
    set sb [expr {(1.0 / ((60 / 130.0) / (152 + $L / 2) + (70 / 130.0) / (30 + $L / 2))
		   - $L / 2) * 0.005}]
    list [dict get $d w] [dict get $d l] [dict get $d sa] \
	[expr {abs([dict get $d sb] - $sb) < 1e-6}] [dict get $d sd]
} -result {0.65 0.15 0.26 1 0.35}

test extract-4.1 {lod: uniform, stepped edge, no neighbour} -body {
    list [::uscal::twin::lod {0 0 10 100} {{-20 0 0 100} {0 0 10 100} {10 0 30 100}} {}] \
	[::uscal::twin::lod {0 0 10 100} {{-20 0 0 50} {-40 50 0 100} {0 0 10 100}
	    {10 0 30 100}} {}] \
	[::uscal::twin::lod {0 0 10 100} {{-40 0 -30 100} {-30 0 0 100} {0 0 10 100}
	    {10 0 30 100}} {{-40 0 -30 100}}]
} -result {{20.0 20.0 {}} {27.142857142857146 20.0 {}} {40.0 20.0 30}}

test extract-4.2 {views that cannot be measured name the .ext line and why} -match glob -body {
    lmap {view e} {usc_geo_rot rot_wrongw usc_geo_rot rot_miss usc_geo_bad bad_bent
		     usc_geo_bad bad_corner usc_geo_bad bad_oneside usc_geo_nosuch rot} {
	catch {::uscal::twin::layout_devices $::geokit $view [file join $::geo $e.ext]} m
	regsub {^\S*/} $m {}
    }
} -result {{rot_wrongw.ext:6: sky130_fd_pr__nfet_01v8 at 0 100: the gate's w is 130, Magic's is 120}\
	   {rot_miss.ext:6: sky130_fd_pr__nfet_01v8 at 200 100: no gate (nmos,scnmos) of the view lies there}\
	   {bad_bent.ext:6: sky130_fd_pr__nfet_01v8 at 0 100: the gate is not a rectangle}\
	   {bad_corner.ext:6: sky130_fd_pr__nfet_01v8 at 300 0: source/drain on both axes of the gate: no channel direction}\
	   {bad_oneside.ext:6: sky130_fd_pr__nfet_01v8 at 600 0: gate 600 0 630 130: no diffusion beside it at y 24.0 (sa 0, sb 52)}\
	   {no Magic view of twin "usc_geo_nosuch": *usc_geo_nosuch.mag}}

# --- with_geometry and check_geometry on inv_4 ------------------------------

# The extracted inv_4 as Magic wrote it (no sa, sb, sd), with the first
# occurrence of old on its first device line replaced by new.
proc bare {} {
    regsub -all { s[abd]=\S+} [::uscal::util::readfile $::ext(usc_inv_4)] {}
}
proc edit {text old new} {
    regexp -line {^X\S*\s.*$} $text line
    set i [string first $line $text]
    set j [string first $old $line]
    string replace $text [expr {$i + $j}] [expr {$i + $j + [string length $old] - 1}] $new
}

test extract-4.3 {pairing with the .ext: a junction one grid unit off fails, 1e-9 passes} -body {
    set tw [dict get $::own(usc_inv_4) twin]
    set x [extfile usc_inv_4]
    set t [bare]
    set ad [regexp -inline {ad=\S+} [lindex [split $t \n] 4]]
    set a [string range $ad 3 end]
    list [expr {[::uscal::twin::with_geometry $::kit $tw $t $x] eq [::uscal::util::readfile $::ext(usc_inv_4)]}] \
	[catch {::uscal::twin::with_geometry $::kit $tw [edit $t $ad ad=[expr {$a + 2.5e-5}]] $x inv4} m1] \
	[catch {::uscal::twin::with_geometry $::kit $tw [edit $t $ad ad=[expr {$a - 2.5e-5}]] $x inv4}] \
	[catch {::uscal::twin::with_geometry $::kit $tw [edit $t $ad ad=[expr {$a + 1e-9}]] $x inv4}] \
	[catch {::uscal::twin::with_geometry $::kit $tw [edit $t $ad ad=[expr {$a - 1e-9}]] $x inv4}] \
	[string match {sky130_fd_sc_hd__inv_4: inv4:5: X0 (X0 *): no transistor of */sky130_fd_sc_hd__inv_4.ext has its model, gate, bulk, w, l and junctions} $m1]
} -result {1 1 1 0 0 1}

test extract-4.4 {check_geometry: each value just past the tolerance fails, just inside passes} -body {
    set tw [dict get $::own(usc_inv_4) twin]
    set x [extfile usc_inv_4]
    set t [::uscal::util::readfile $::ext(usc_inv_4)]
    set out {}
    foreach p {sa sb sd} {
	set v [string range [regexp -inline "$p=\\S+" [lindex [split $t \n] 4]] 3 end]
	foreach f {2e-6 -2e-6 0.5e-6 -0.5e-6} {
	    lappend out [llength [::uscal::twin::check_geometry $::kit $tw \
		[edit $t $p=$v $p=[expr {$v * (1 + $f)}]] $x]]
	}
    }
    set out
} -result {1 1 0 0 1 1 0 0 1 1 0 0}

test extract-4.5 {check_geometry: missing, zero, negative, a line too few, no CDL match} -body {
    set tw [dict get $::own(usc_inv_4) twin]
    set x [extfile usc_inv_4]
    set t [::uscal::util::readfile $::ext(usc_inv_4)]
    set sa [regexp -inline {sa=\S+} [lindex [split $t \n] 4]]
    regexp -line {^X\S*\s.*$} $t first
    lmap f [list [edit $t " $sa" {}] [edit $t $sa sa=0] [edit $t $sa sa=-0.26] \
		[string map [list $first\n {}] $t] [edit $t w=1 w=0.42]] {
	regsub -all {[^ ]*/} [::uscal::twin::check_geometry $::kit $tw $f $x inv4] {}
    }
} -match glob -result {{{sky130_fd_sc_hd__inv_4: inv4:5: X0: no sa (the layout gives sa=1.52)}}\
    {{sky130_fd_sc_hd__inv_4: inv4:5: X0: sa=0 is not a positive length}}\
    {{sky130_fd_sc_hd__inv_4: inv4:5: X0: sa=-0.26 is not a positive length}}\
    {{sky130_fd_sc_hd__inv_4: inv4: sky130_fd_sc_hd__inv_4.ext:*: sky130_fd_pr__pfet_01v8_hvt (gate A.t4) has no line}}\
    {{sky130_fd_sc_hd__inv_4: inv4:5: X0 (X0 *w=0.42*): no device of twin sky130_fd_sc_hd__inv_4's CDL has its model, w, l and gate}\
     {sky130_fd_sc_hd__inv_4: inv4:5: X0 (X0 *): no transistor of sky130_fd_sc_hd__inv_4.ext has its model, gate, bulk, w, l and junctions}\
     {sky130_fd_sc_hd__inv_4: inv4: sky130_fd_sc_hd__inv_4.ext:*: sky130_fd_pr__pfet_01v8_hvt (gate A.t4) has no line}}}

test extract-4.6 {with_geometry refuses a value that differs from the layout} -body {
    set t [::uscal::util::readfile $::ext(usc_inv_4)]
    ::uscal::twin::with_geometry $::kit [dict get $::own(usc_inv_4) twin] \
	[edit $t sd=0.27 sd=0.28] [extfile usc_inv_4] inv4
} -returnCodes error -result {sky130_fd_sc_hd__inv_4: inv4:5: X0: sd=0.28, the layout gives sd=0.27}

# --- resistance (extresist) ---------------------------------------------

# The netlist Magic wrote (before renaming) beside an extracted netlist,
# and its .res.ext.
proc rawfile {c} {
    file join [file dirname $::ext($c)] [dict get $::own($c) twin].spice
}
proc resfile {c} {
    file join [file dirname $::ext($c)] [dict get $::own($c) twin].res.ext
}
# The R lines of a netlist text as {name a b value}.
proc resistors {text} {
    lmap {- n a b v} [regexp -all -inline -line {^(R\S*)\s+(\S+)\s+(\S+)\s+(\S+)$} $text] {
	list $n $a $b $v
    }
}

test extract-5.0 {inv_4 carries resistors; every device terminal is a network node} -body {
    set t [::uscal::util::readfile $::ext(usc_inv_4)]
    set nodes {}
    foreach r [resistors $t] { lappend nodes {*}[lrange $r 1 2] }
    set off {}
    foreach f [lindex [parse $::ext(usc_inv_4)] 1] {
	foreach x [lrange $f 1 4] {
	    if {$x ni $nodes} { lappend off $x }
	}
    }
    list [expr {[llength [resistors $t]] > 0}] \
	[expr {[llength [lmap r [resistors $t] {
	    expr {[lindex $r 3] > 0 ? 1 : [continue]}
	}]] == [llength [resistors $t]]}] $off
} -result {1 1 {}}

test extract-5.1 {every port of every cell reaches a device through the resistors} -body {
    set out {}
    foreach c $::six {
	set r [::uscal::extract::reach [::uscal::util::readfile $::ext($c)]]
	lappend out [list $c [expr {[dict keys $r] eq [dict get $::own($c) ports]}] \
			 [dict keys [dict filter $r value 0]]]
    }
    list $out [::uscal::extract::reach [::uscal::util::readfile $::ext(usc_inv_1)]]
} -result {{{usc_inv_1 1 {}} {usc_inv_4 1 {}} {usc_nand2_2 1 {}} {usc_a22oi_1 1 {}}\
	    {usc_mux2i_1 1 {}} {usc_xor2_1 1 {}}} {A 2 VGND 1 VNB 1 VPB 1 VPWR 1 Y 2}}

# Just past: the one resistor from VPWR to its transistor removed, VPWR
# reaches nothing; just inside: one of two parallel resistors into A of
# inv_4 removed, A still reaches all eight gates.
test extract-5.2 {the graph check: a cut network fails, a loop opened passes} -body {
    set t1 [::uscal::util::readfile $::ext(usc_inv_1)]
    set cut [lsearch -inline -index 1 [resistors $t1] VPWR]
    set t4 [::uscal::util::readfile $::ext(usc_inv_4)]
    set par {}
    foreach r [resistors $t4] {
	dict lappend par [lrange $r 1 2] [lindex $r 0]
    }
    set pair [lindex [dict keys [dict filter $par script {k v} {
	expr {[lindex $k 0] eq "A" && [llength $v] > 1}
    }]] 0]
    set drop [lindex [dict get $par $pair] 0]
    list [dict get [::uscal::extract::reach \
			[regsub -line "^[lindex $cut 0] .*$" $t1 {}]] VPWR] \
	[dict get [::uscal::extract::reach [regsub -line "^$drop .*$" $t4 {}]] A]
} -result {0 8}

test extract-5.3 {the same layout gives the same text, every time} -body {
    lmap c $::six {
	set f [::uscal::extract::cell $::kitdir [dict get $::own($c) twin] \
		   $c [file join $::rundir again $c] [dict get $::own($c) ports]]
	expr {[::uscal::util::readfile $f] eq [::uscal::util::readfile $::ext($c)]}
    }
} -result {1 1 1 1 1 1}

test extract-5.4 {every port is the network's node at a label of the port} -body {
    set out {}
    foreach c $::six {
	lappend out {*}[::uscal::extract::port_nodes [::uscal::util::readfile [rawfile $c]] \
			    [extfile $c] [resfile $c]]
    }
    set out
} -result {}

# A copy of inv_1's .res.ext with one edit: the port node Y moved by one
# unit off its label (fails), or renamed so that no node is named Y
# (fails); as it is (passes).
test extract-5.5 {port nodes: one unit off the label fails, renamed away fails} -body {
    set r [::uscal::util::readfile [resfile usc_inv_1]]
    set raw [::uscal::util::readfile [rawfile usc_inv_1]]
    regexp -line {^rnode "Y" \S+ \S+ (-?\d+) (-?\d+) } $r line x y
    set out {}
    foreach edit [list {} [list $line [string map [list " $x $y " " [expr {$x + 1}] $y "] $line]] \
		      {"\"Y\"" "\"Y.n9\""}] {
	set f [file join $::rundir moved.res.ext]
	::uscal::util::writefile $f [string map $edit $r]
	lappend out [regsub -all {/\S*/} [::uscal::extract::port_nodes $raw [extfile usc_inv_1] $f] {}]
    }
    set out
} -match glob -result [list {} {{moved.res.ext:*: port Y: node at * 289, no label of Y in sky130_fd_sc_hd__inv_1.ext lies there}}\
    {{moved.res.ext: port Y: the network of Y has no node at a label of the port (no node named Y)}}]

# The capacitance between each pair of nets (the nodes of a network
# counted as their net) against the .ext's: {net net netlist ext} for
# every pair off by more than the relative tolerance tol (values in aF).
proc capcheck {text extfile {tol 1e-5}} {
    set ext [::uscal::extract::ReadCaps $extfile]
    set sub [dict get $ext substrate]
    set known [concat [dict keys [dict get $ext nodes]] $sub]
    set want {}
    set got {}
    dict for {n v} [dict get $ext nodes] {
	dict lappend want [lsort [list $n $sub]] $v
    }
    foreach cp [dict get $ext couplings] {
	dict lappend want [lsort [lrange $cp 0 1]] [lindex $cp 2]
    }
    foreach {- a b v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)f} $text] {
	set k [lsort [lmap x [list $a $b] {::uscal::extract::NetOf $x $known}]]
	dict lappend got $k [expr {$v * 1e3}]
    }
    set out {}
    foreach k [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
	set w [::tcl::mathop::+ 0.0 {*}[expr {[dict exists $want $k] ? [dict get $want $k] : {}}]]
	set g [::tcl::mathop::+ 0.0 {*}[expr {[dict exists $got $k] ? [dict get $got $k] : {}}]]
	if {abs($g - $w) > $tol * max(abs($w), 1e-3)} {
	    lappend out [list {*}$k [format %.4g $g] [format %.4g $w]]
	}
    }
    return $out
}

test extract-5.6 {every capacitance of the .ext once, per pair of nets, all six cells} -body {
    lmap c $::six {capcheck [::uscal::util::readfile $::ext($c)] [extfile $c]}
} -result {{} {} {} {} {} {}}

# Magic's own capacitors of the same extraction count Y's coupling twice
# (to VNB); a capacitor 2e-5 too large fails, 0.5e-5 passes.
test extract-5.7 {the capacitance check: Magic's own, and just past and inside} -body {
    set t [::uscal::util::readfile $::ext(usc_inv_4)]
    regexp -line {^(C\S*) (\S+) (\S+) (\S+)f$} $t line name a b v
    list [lsearch -inline [capcheck [::uscal::util::readfile [rawfile usc_inv_4]] \
				[extfile usc_inv_4]] {VNB Y *}] \
	[llength [capcheck [string map [list $line "$name $a $b [expr {$v * (1 + 2e-5)}]f"] $t] \
		      [extfile usc_inv_4]]] \
	[llength [capcheck [string map [list $line "$name $a $b [expr {$v * (1 + 0.5e-5)}]f"] $t] \
		      [extfile usc_inv_4]]]
} -result {{VNB Y 1086 84.95} 1 0}

# rc_small (tests/cases/geometry): net P with a network and a label node
# of negative share (-5: counts as none), net K# renamed away by Magic
# (its nodes K.t0, K.n0), net Q without a network, substrate S.  P's
# 200 aF go 30:75 to P.t0 and P.n0, K#'s 50 aF 10:30 to K.t0 and K.n0;
# the couplings go to P and, for K#, to its node of the largest share.
test extract-5.8 {capacitor placement on a network, on a synthetic extraction} -body {
    set text ".subckt top P\nX0 P.t0 K.t0 Q S nfet w=1 l=1\nR0 P P.n0 10\nR1 P.n0 P.t0 20\nR2 K.t0 K.n0 5\n.ends"
    list [::uscal::extract::caps $text [file join $::geo rc_small.ext] \
	      [file join $::geo rc_small.res.ext]] \
	[::uscal::extract::port_nodes $text [file join $::geo rc_small.ext] \
	     [file join $::geo rc_small.res.ext]] \
	[lmap k {d g s b} {dict get [lindex [dict get [::uscal::twin::netlist $text] devices] 0] $k}] \
	[dict get [lindex [dict get [::uscal::twin::netlist $text] devices] 0] raw]
} -result {{{K.n0 P 0.04f} {K.n0 Q 0.01f} {K.n0 S 0.0375f} {K.t0 S 0.0125f}\
	     {P.n0 S 0.142857f} {P.t0 S 0.0571429f} {Q S 0.03f}} {} {P K Q S}\
	   {d P.t0 g K.t0 s Q b S}}

test extract-5.9 {errors: a node of no net, resistors joining two nets} -body {
    set text ".subckt top P\nX0 P.t0 K.t0 Q S nfet w=1 l=1\nR0 P P.n0 10\nR1 P.n0 P.t0 20\nR2 K.t0 K.n0 5\n.ends"
    list [catch {::uscal::extract::caps [string map {K.n0 K.n1} $text] \
		     [file join $::geo rc_small.ext] [file join $::geo rc_small.res.ext]} m1] \
	[regsub {^\S*/} $m1 {}] \
	[catch {::uscal::twin::netlist [string map {{R2 K.t0 K.n0} {R2 K.t0 P}} $text] top.spice} m2] $m2
} -result {1 {rc_small.res.ext:9: node K.n0 is in no device or resistor of the netlist}\
	   1 {top.spice:5: resistors join the nets K and P}}

# The .res.ext names the terminals; a junction there that disagrees with
# the .ext's by one unit is an error naming both.
test extract-5.10 {terminal names from the .res.ext: a junction one unit off fails} -body {
    set d [file join $::rundir resnames]
    file mkdir $d
    set tw [dict get $::own(usc_inv_4) twin]
    file copy -force [extfile usc_inv_4] [file join $d $tw.ext]
    set r [::uscal::util::readfile [resfile usc_inv_4]]
    regexp -line {^device .* (\d+),(\d+)$} $r line a p
    ::uscal::util::writefile [file join $d $tw.res.ext] \
	[string map [list $line [regsub {\d+,\d+$} $line "[expr {$a + 1}],$p"]] $r]
    list [catch {::uscal::twin::layout_devices $::kit $tw [file join $d $tw.ext]} m] \
	[regsub -all {/\S*/} $m {}]
} -match glob -result {1 {*.res.ext:*: terminal * has junction "* *", the .ext device's (line *) "* *"}}

test extract-2.0 {missing layout names the cell} -body {
    ::uscal::extract::cell $kitdir sky130_fd_sc_hd__nosuch_1 usc_nosuch_1 \
	[file join $rundir missing] $ownports
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nosuch_1*no layout*}

test extract-2.1 {unknown kit names the cell and the kit} -body {
    ::uscal::extract::cell [file join $::uscal::root kits nokit] \
	sky130_fd_sc_hd__inv_1 usc_inv_1 [file join $rundir nokit] $ownports
} -returnCodes error -match glob -result {extract sky130_fd_sc_hd__inv_1 as usc_inv_1:*unknown kit "nokit"*}

test extract-2.2 {a port the layout lacks is an error} -body {
    ::uscal::extract::cell $kitdir sky130_fd_sc_hd__inv_1 usc_inv_1 \
	[file join $rundir port] {A B VGND VNB VPB VPWR Y}
} -returnCodes error -match glob -result {*cell sky130_fd_sc_hd__inv_1: no port B in the layout*}

test extract-2.3 {a run folder inside the repository is refused} -body {
    ::uscal::extract::cell $kitdir sky130_fd_sc_hd__inv_1 usc_inv_1 \
	[file join $::uscal::root build extract] $ownports
} -returnCodes error -match glob -result {*lies inside the repository}

file delete -force $rundir
test extract-3.1 {the run's extractions are made once per process: a second call for the same cells and style runs no Magic and gives the same netlists} -body {
    set kit [::uscal::kit::load sky130A]
    set cells [lmap n {usc_inv_1 usc_nand2_2} {::uscal::cells::load [::uscal::cells::path sky130A $n]}]
    set a [::uscal::char::Extracted $kit $cells ss]
    set logs [lmap c $a {file join [file dirname [dict get $c file]] magic.log}]
    set t0 [lmap l $logs {file mtime $l}]
    after 1100
    set b [::uscal::char::Extracted $kit $cells ss]
    list [expr {$a eq $b}] [expr {[lmap l $logs {file mtime $l}] eq $t0}] \
	[lmap c $b {::uscal::extract::style_of [dict get $c netlist]}]
} -result {1 1 {ngspice(hrhc) ngspice(hrhc)}}

cleanupTests
