# scale_proof.tcl --
#
#	make scale-proof: the hold-out proof of scale on the default cells.
#	Three (V, T) points inside the span of the shipped corners, drawn
#	with the proof's fixed seed (scaleproof::points, seed 2027, the same
#	draw as the tests'), each predicted by scale with its defaults and
#	characterised directly by char, plain netlists, process tt; every
#	entry of every table and every capacitance compared
#	(holdout::compare).  Writes build/scale-proof.md and prints its
#	summary table.
#
#	Run (from the project root):  tclsh reports/scale_proof.tcl ?JOBS? ?CELLS?
#	(JOBS default 4; CELLS comma separated, default the kit's set).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require uscal

set jobs [expr {[llength $argv] > 0 && [lindex $argv 0] ne "" ? [lindex $argv 0] : [::uscal::util::cores]}]
set kit [::uscal::kit::load sky130A]
set cells [expr {[llength $argv] > 1 ? [split [lindex $argv 1] ,] : [dict get $kit default_cells]}]
set pts [::uscal::scaleproof::points $kit tt 3 2027]
set t0 [clock seconds]
set proof [::uscal::scaleproof::run [dict create kit sky130A process tt cells $cells \
    variants plain jobs $jobs] $pts [file join $root build scale-proof]]
set md "# scale hold-out proof\n\n"
append md "Cells: [join $cells {, }]; plain netlists; process tt; hold-out points\
    drawn with seed 2027; scale's defaults ([join [lmap {k v} $::uscal::scale::defaults {
	string cat $k " " $v}] {, }]).  Errors in units of the bound: 5 % or 2 ps,\
    whichever is larger (capacitance: 5 %).  Wall time [expr {[clock seconds] - $t0}] s,\
    $jobs ngspice processes at once.\n\n"
append md [::uscal::scaleproof::report $proof]
::uscal::util::writefile [file join $root build scale-proof.md] $md
puts [lindex [split $md "\n"] 0]
puts [join [lrange [split $md "\n"] 2 [expr {5 + [llength $pts]}]] "\n"]
puts "full report: build/scale-proof.md"
