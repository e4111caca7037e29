# sta/path_delay.tcl -- OpenSTA's delay through a path of library cells.
#
# Set before sourcing: uscal_libs, uscal_netlist (Verilog), uscal_top,
# uscal_slew (input transition, library time units), uscal_load (output
# load, library capacitance units), uscal_log.
# Prints one line per input edge: "@@arrival rise|fall SECONDS".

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
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] \
		  -path_delay max -group_path_count 1]
    if {[llength $ends] != 1} {
	puts "@@no_path $edge"
	continue
    }
    set end [lindex $ends 0]
    set path [$end path]
    # arrival in seconds, OpenSTA's internal unit
    puts "@@arrival $edge [$path arrival]"
    report_checks -${edge}_from [get_ports in] -to [get_ports out] -digits 5 \
	-fields {slew cap}
}
log_end
