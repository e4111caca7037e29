# extract.test --
#
#	Tests of ::uscal::extract: Magic extraction of the inverter's twin
#	layout, the port order of the project's netlist, parasitic
#	capacitances, and the errors for a missing cell, an unknown kit and a
#	port the layout lacks.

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

test extract-1.1 {inverter layout: two transistors with junction geometry} -body {
    set out {}
    foreach f [lindex [parse $::extracted] 1] {
	set model [lindex $f 5]
	set geom [lsort [lmap kv [lrange $f 6 end] {lindex [split $kv =] 0}]]
	lappend out [lrange $f 1 4] $model $geom
    }
    set out
} -result {{Y A VGND VNB} sky130_fd_pr__nfet_01v8 {ad as l pd ps w}\
	   {Y A VPWR VPB} sky130_fd_pr__pfet_01v8_hvt {ad as l pd ps w}}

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
cleanupTests
