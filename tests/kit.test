# kit.test --
#
#	The kit's corners: kits/sky130A/kit.tcl describes every corner for
#	which the kit ships an hd NLDM Liberty (the shipped files but the
#	ccsnoise ones), each with the model section its name's process
#	names, a section the model entry defines, and a name that agrees
#	with the supply and temperature its file's header gives.  A
#	description with a wrong section, a wrong file or a missing corner
#	must fail.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::kitTest {
    variable kit [::uscal::kit::load sky130A]
}

# ::kitTest::Problems --
#	Every disagreement between a kit's corner descriptions and the
#	shipped files.  Arguments: kit dictionary, the shipped NLDM files
#	(paths).  Results: a list of problems, each naming the corner.
proc ::kitTest::Problems {kit files} {
    set out {}
    set models [::uscal::util::readfile [dict get $kit models]]
    set have {}
    dict for {name c} [dict get $kit corners] {
	set file [dict get $c liberty]
	lappend have [file normalize $file]
	if {![regexp {^([a-z]+)_(n?)(\d+)C_(\d)v(\d+)$} $name -> proc neg t v1 v2]} {
	    lappend out "$name: not the kit's pattern"
	    continue
	}
	if {[dict get $c section] ne $proc} {
	    lappend out "$name: model section [dict get $c section], its name says $proc"
	}
	if {![regexp -line "^\\.lib\\s+[dict get $c section]\\s*$" $models]} {
	    lappend out "$name: the model entry has no section [dict get $c section]"
	}
	if {![string match *__$name.lib $file]} {
	    lappend out "$name: file [file tail $file] is another corner's"
	}
	set cond [::uscal::kit::conditions $kit $name]
	set temp [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}]
	set vdd [expr {$v1 + "0.$v2"}]
	if {abs([dict get $cond temp] - $temp) > 1e-6} {
	    lappend out "$name: header temperature [dict get $cond temp]"
	}
	if {abs([dict get $cond vdd] - $vdd) > 1e-6} {
	    lappend out "$name: header supply [dict get $cond vdd]"
	}
    }
    foreach f $files {
	if {[file normalize $f] ni $have} {
	    lappend out "no corner for [file tail $f]"
	}
    }
    return $out
}

namespace eval ::kitTest {
    variable shipped [lsearch -all -inline -not \
	[glob -directory [file dirname [dict get $kit corners tt_025C_1v80 liberty]] \
	     sky130_fd_sc_hd__*.lib] *ccsnoise*]
}

test kit-1.1 {the kit describes all 16 shipped hd NLDM corners, each as its file and model section say} -body {
    list [llength $::kitTest::shipped] [dict size [dict get $::kitTest::kit corners]] \
	[::kitTest::Problems $::kitTest::kit $::kitTest::shipped]
} -result {16 16 {}}

test kit-1.2 {the processes and the RC style of each} -body {
    list [::uscal::corner::span $::kitTest::kit] [dict get $::kitTest::kit rc_styles]
} -result {{vmin 1.2800000000 vmax 1.9500000000 tmin -40.000000000 tmax 100.00000000 processes {ff ss tt}} {tt ngspice() ff ngspice(lrlc) ss ngspice(hrhc)}}

# Planted faults in a copy of the kit dictionary: each must fail.
test kit-2.1 {a corner with another process's model section fails} -body {
    set k $::kitTest::kit
    dict set k corners tt_100C_1v80 section ss
    ::kitTest::Problems $k $::kitTest::shipped
} -result {{tt_100C_1v80: model section ss, its name says tt}}

test kit-2.2 {a corner pointing at another corner's file fails on the file and its header} -body {
    set k $::kitTest::kit
    dict set k corners ss_n40C_1v35 liberty [dict get $k corners ss_n40C_1v40 liberty]
    ::kitTest::Problems $k $::kitTest::shipped
} -result {{ss_n40C_1v35: file sky130_fd_sc_hd__ss_n40C_1v40.lib is another corner's} {ss_n40C_1v35: header supply 1.4000000000} {no corner for sky130_fd_sc_hd__ss_n40C_1v35.lib}}

test kit-2.3 {a missing corner fails} -body {
    set k $::kitTest::kit
    dict unset k corners ff_n40C_1v56
    ::kitTest::Problems $k $::kitTest::shipped
} -result {{no corner for sky130_fd_sc_hd__ff_n40C_1v56.lib}}

test kit-2.4 {a section the model entry lacks fails} -body {
    set k $::kitTest::kit
    dict set k corners ff_100C_1v65 section ff_x
    lsort [::kitTest::Problems $k $::kitTest::shipped]
} -result {{ff_100C_1v65: model section ff_x, its name says ff} {ff_100C_1v65: the model entry has no section ff_x}}

test kit-3.1 {an unknown kit is an error naming the kits there are} -body {
    ::uscal::kit::load nokit
} -returnCodes error -result {unknown kit "nokit": no kits/nokit/kit.tcl (kits: sky130A)}

test kit-9.1 {a header's unit read for its base: 1nW as power, 1.0 pf as load; another base or an unreadable unit is refused, naming the file} -body {
    list [format %g [::uscal::kit::UnitScale 1nW W h.lib]] [format %g [::uscal::kit::UnitScale "1.0 pf" f h.lib]] \
	[catch {::uscal::kit::UnitScale 1nW s h.lib} m1] $m1 \
	[catch {::uscal::kit::UnitScale 1xV V h.lib} m2] $m2
} -result {1e-09 1e-12 1 {h.lib: unit "1nW" is not understood as one of s} 1 {h.lib: unit "1xV" is not understood as one of V}}

cleanupTests
