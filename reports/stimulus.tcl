# stimulus.tcl --
#
#	Which input waveform agrees with the kit's shipped tables?  Measures
#	usc_inv_1 at the sky130A kit's default corner (tt_025C_1v80) with two
#	stimuli on the related input A:
#	  ramp    the project's linear ramp, 0-100 % over
#	          slew * derate / (upper - lower slew threshold), made by
#	          ::uscal::deck::cell exactly as the characterisation does;
#	  driver  a driver stage, as commercial characterisers do: A is driven
#	          by an inverter (DRV_K fingers of the cell's own devices) fed
#	          by a fast ramp, with a capacitor on A.  The capacitor is
#	          calibrated per table index slew, separately for the rising
#	          and the falling edge at A, by bisection with a fixed count of
#	          steps inside one ngspice process per netlist
#	          (templates/driver_stage.sp, driver_cal.sp), so that A's
#	          transition between the header's slew thresholds, divided by
#	          slew_derate_from_library, is the index slew.  The grid is then
#	          run with those capacitors (driver_point.sp).
#	Both stimuli run the twin's 7x7 grid for the plain netlist
#	(cells/sky130A/usc_inv_1.sp) and for the netlist Magic extracts from
#	the twin's layout; the four tables of each are compared with the
#	twin's shipped tables.  Writes reports/stimulus.md.
#
#	Run (from the project root):	tclsh reports/stimulus.tcl
#	Beside it: stimulus_driver.tcl (driver-stage decks, calibration) and
#	stimulus_report.tcl (errors against the twin, the Markdown).
#
#	At most 2 ngspice processes at once (::uscal::runner::run_all, jobs
#	2), results cached under the deck text's hash like every USCAL run;
#	run folders and the extraction go to <cache>/stimulus, outside the
#	repository.  Needs PDK_ROOT, ngspice and Magic.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require uscal

namespace eval ::stimulus {
    variable kitname sky130A
    variable cellname usc_inv_1
    # Driver: fingers of the cell's own devices.  8 lets the unloaded
    # driver reach the smallest index slew (0.01 ns) on both edges.
    variable drv_k 8
    # Bisection: bracket of the driver capacitor (F) and count of steps.
    variable cmin 1e-18
    variable cmax_per_finger 1e-12
    variable steps 16
    # The cell's output load (pF) while the driver is calibrated.
    variable cal_load 0.0035653
    variable jobs 2
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

foreach f {stimulus_driver.tcl stimulus_report.tcl} {
    source [file join [file dirname [file normalize [info script]]] $f]
}

# ::stimulus::main --
#
#	Runs everything and writes reports/stimulus.md.  Results: the path.

proc ::stimulus::main {} {
    variable kitname
    variable cellname
    variable tables
    variable jobs
    set t0 [clock milliseconds]
    set started0 $::uscal::runner::started
    set kit [::uscal::kit::load $kitname]
    set cname [dict get $kit default_corner]
    set cond [::uscal::kit::conditions $kit $cname]
    set plain [::uscal::cells::load [::uscal::cells::path $kitname $cellname]]
    set arcs [::uscal::arcs::of_cell $plain]
    if {[llength $arcs] != 1 || [dict size [dict get [lindex $arcs 0] side]]} {
	return -code error "cell $cellname: this report takes a cell of one\
	    arc and no side input"
    }
    set arc [lindex $arcs 0]
    lassign [::uscal::char::grid $kit $cname $plain $arc] - slews loads
    set work [file join [::uscal::runner::cache_dir] stimulus]

    # The extracted netlist, as bin/uscal char makes it (extract::cell:
    # parasitics, and each device's stress parameters from the layout).
    set f [::uscal::extract::cell [dict get $kit dir] [dict get $plain twin] \
	$cellname [file join $work extract] [dict get $plain ports]]
    set text [::uscal::util::readfile $f]
    set cells [dict create plain $plain \
	extracted [::uscal::cells::with_netlist $plain $text $f]]

    # Wave 1: the ramp grids and the driver calibrations; wave 2: the
    # driver grids, which need the calibrated capacitors.
    set tin [::uscal::deck::ramp $cond [lindex $slews 0]]
    set joblist {}
    dict for {variant cell} $cells {
	lassign [::uscal::deck::cell $kit $cond $cell [list $arc] [list [list $slews $loads]]] deck points
	dict set plan $variant ramp_points $points
	lappend joblist [dict create id stimulus.ramp.$variant deck $deck] \
	    [dict create id stimulus.cal.$variant \
		 deck [cal_deck $kit $cond $cell $plain $arc $slews $tin]]
    }
    set out [::uscal::runner::run_all $kit [file join $work runs] $joblist $jobs]
    set joblist {}
    dict for {variant cell} $cells {
	set cal [calibration $cond [dict get $out stimulus.cal.$variant] $slews $variant]
	dict set plan $variant cal $cal
	lassign [grid_deck $kit $cond $cell $plain $arc $slews $loads $cal $tin] deck points
	dict set plan $variant driver_points $points
	lappend joblist [dict create id stimulus.driver.$variant deck $deck]
    }
    set out [dict merge $out [::uscal::runner::run_all $kit [file join $work runs] $joblist $jobs]]

    # Tables, errors and the driver's slew at A over the grid.
    set twin [twin_tables $kit $cname $plain $arc]
    set res {}
    dict for {variant -} $cells {
	foreach stim {ramp driver} {
	    set tabs [::uscal::measure::arc_tables $cond $kit $arc \
		[dict get $plan $variant ${stim}_points] $slews $loads \
		[::uscal::measure::parse [dict get $out stimulus.$stim.$variant]]]
	    dict set res $variant $stim tables $tabs
	    foreach tab $tables {
		dict set res $variant $stim err $tab \
		    [errors [dict get $tabs $tab] [dict get $twin $tab]]
	    }
	}
	set dev [slew_check $kit $cond [dict get $plan $variant driver_points] \
	    [dict get $out stimulus.driver.$variant] "$variant driver grid"]
	dict set res $variant slew_dev $dev
    }
    set calmiss [::uscal::util::max [lmap v {plain extracted} {
	cal_miss [dict get $plan $v cal] $slews
    }]]
    set info [dict create kit $kit cname $cname cond $cond arc $arc slews $slews \
	calmiss $calmiss \
	loads $loads twin $twin tin $tin plan $plan \
	runs [expr {$::uscal::runner::started - $started0}] \
	seconds [expr {([clock milliseconds] - $t0) / 1000.0}] \
	header [header_facts $kit $cname $plain $arc $cond]]
    ::uscal::util::writefile [file join $::uscal::root reports stimulus.md] [report $info $res]
}

::stimulus::main
