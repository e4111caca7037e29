# sta/path_delay.tcl -- OpenSTA's delays through a small circuit of library
# cells from port in to port out.
#
# Set before sourcing: uscal_libs, uscal_netlist (Verilog), uscal_top,
# uscal_slew (input transition, library time units), uscal_load (output
# load, library capacitance units), uscal_log; optionally uscal_sdf_in (an
# SDF file to annotate before timing) and uscal_sdf_out (where to write
# the design's SDF after timing).
# Prints one line per analysis and input edge:
#   "@@arrival max|min rise|fall SECONDS"
# the latest (max) and the earliest (min) arrival at out after that edge
# at in; side inputs tied to 1'b0/1'b1 select the arcs whose `when' holds.

log_begin $uscal_log
foreach lib $uscal_libs {
    read_liberty $lib
}
read_verilog $uscal_netlist
link_design $uscal_top
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition $uscal_slew [get_ports in]
set_load $uscal_load [get_ports out]
if {[info exists uscal_sdf_in]} {
    read_sdf $uscal_sdf_in
}
foreach analysis {max min} {
    foreach edge {rise fall} {
	set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] \
		      -path_delay $analysis -group_path_count 1]
	if {[llength $ends] != 1} {
	    puts "@@no_path $analysis $edge"
	    continue
	}
	set path [[lindex $ends 0] path]
	# arrival in seconds, OpenSTA's internal unit
	puts "@@arrival $analysis $edge [$path arrival]"
	report_checks -${edge}_from [get_ports in] -to [get_ports out] \
	    -path_delay $analysis -digits 5 -fields {slew cap}
    }
}
if {[info exists uscal_sdf_out]} {
    write_sdf -digits 6 $uscal_sdf_out
}
log_end
