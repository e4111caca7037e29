# sta/power.tcl -- OpenSTA's power of a design, per instance: the
# libraries, the netlist, its constraints (SDC) and its switching activity
# (SAIF), then report_power on every instance.
#
# Set before sourcing: uscal_libs (list of Liberty files), uscal_netlist
# (Verilog), uscal_top (its top module), uscal_sdc, uscal_saif,
# uscal_scope (the SAIF instance that is the top module), uscal_log.
# Prints report_activity_annotation's counts, report_power's table of the
# instances (watts) and one line per instance:
#   "@@cell INSTANCE CELL"

log_begin $uscal_log
foreach lib $uscal_libs {
    read_liberty $lib
}
read_verilog $uscal_netlist
link_design $uscal_top
read_sdc $uscal_sdc
read_saif -scope $uscal_scope $uscal_saif
report_activity_annotation
report_power -instances [get_cells *] -digits 6
foreach inst [get_cells *] {
    puts "@@cell [get_full_name $inst] [get_property $inst ref_name]"
}
log_end
