# sta.test --
#
#	OpenSTA against the written libraries: it reads them with no warning
#	and no error, times a path of two usc_inv_1 within 10 % of one
#	ngspice transient of the same transistor-level path, and times a
#	path identically on a library and on its rewritten copy (the shipped
#	tt library and our own).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [::uscal::test::char]
set kit [::uscal::kit::load sky130A]
set cname tt_025C_1v80
set cond [::uscal::kit::conditions $kit $cname]
set inv [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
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

# The two-inverter path: STA with the plain library against ngspice.
set stages [::uscal::path::stages [list $inv $inv]]
foreach {slew load} {0.1 0.01  0.5 0.05  0.0231 0.0013} {
    test sta-2-$slew-$load "path of two usc_inv_1 (slew $slew, load $load): STA within 10 % of ngspice" -body {
	set d [::uscal::test::dir sta-path-$slew-$load]
	set v [file join $d inv2.v]
	::uscal::util::writefile $v [::uscal::path::verilog inv2 $stages]
	set sta [::uscal::sta::path_delay $d [list [dict get $res plain]] $v inv2 $slew $load]
	set deck [::uscal::path::spice $kit $cond [dict create usc_inv_1 $inv] $stages $slew $load]
	set out [::uscal::runner::run_all $kit [file join $d runs] \
	    [list [dict create id path deck $deck]] 1]
	set spice [::uscal::path::delays $cond [dict get $out path] "path inv2"]
	set bad {}
	foreach edge {rise fall} {
	    set s [expr {[dict get $sta $edge] / [dict get $cond time_scale]}]
	    set e [expr {($s - [dict get $spice $edge]) / [dict get $spice $edge]}]
	    lappend ::pathErr [format "%s %s %s %.2f%%" $slew $load $edge [expr {$e * 100}]]
	    if {abs($e) > 0.10} {
		lappend bad [format "input %s: STA %.4f ns, ngspice %.4f ns, %.1f %%" \
		    $edge $s [dict get $spice $edge] [expr {$e * 100}]]
	    }
	}
	set bad
    } -result {}
}
if {[info exists ::pathErr]} {
    puts "path errors (STA against ngspice): [join $::pathErr {; }]"
}

# Round trip through OpenSTA: the same path on the original file and on
# the file our writer made from our parser's tree.
proc rewrite {src dst} {
    ::uscal::liberty::write_file [::uscal::liberty::parse_file $src] $dst
}

test sta-3.1 {shipped tt library: a path of two inv_1 times identically after rewrite} -body {
    set d [::uscal::test::dir sta-rt-shipped]
    rewrite $shipped [file join $d rewritten.lib]
    set st [list [dict create cell sky130_fd_sc_hd__inv_1 related A pin Y side {}]]
    set st [concat $st $st]
    set v [file join $d inv2.v]
    ::uscal::util::writefile $v [::uscal::path::verilog inv2 $st]
    set a [::uscal::sta::path_delay [file join $d a] [list $shipped] $v inv2 0.1 0.01]
    set b [::uscal::sta::path_delay [file join $d b] [list [file join $d rewritten.lib]] $v inv2 0.1 0.01]
    list [expr {$a eq $b}] [expr {[dict get $a rise] > 0}]
} -result {1 1}

test sta-3.2 {our library: a path of two usc_inv_1 times identically after rewrite} -body {
    set d [::uscal::test::dir sta-rt-own]
    rewrite [dict get $res plain] [file join $d rewritten.lib]
    set v [file join $d inv2.v]
    ::uscal::util::writefile $v [::uscal::path::verilog inv2 $stages]
    set a [::uscal::sta::path_delay [file join $d a] [list [dict get $res plain]] $v inv2 0.1 0.01]
    set b [::uscal::sta::path_delay [file join $d b] [list [file join $d rewritten.lib]] $v inv2 0.1 0.01]
    list [expr {$a eq $b}] [expr {[dict get $a rise] > 0}]
} -result {1 1}

test sta-4.1 {the project's parser and OpenSTA read the same cells of the shipped tt library} -body {
    set t [clock milliseconds]
    set tree [::uscal::liberty::parse_file $shipped]
    set ours [expr {[clock milliseconds] - $t}]
    lassign [::uscal::sta::run [::uscal::test::dir sta-count] count_cells.tcl \
	[dict create uscal_lib $shipped]] out problems
    regexp {@@cells (\d+) (\d+)} $out -> n stams
    puts "reading [file tail $shipped]: uscal parser $ours ms, OpenSTA read_liberty $stams ms"
    list $problems [expr {$n == [llength [::uscal::liberty::find_groups $tree cell]]}] [expr {$n > 400}]
} -result {{} 1 1}

cleanupTests
