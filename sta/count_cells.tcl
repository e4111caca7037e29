# sta/count_cells.tcl -- OpenSTA reads one Liberty and prints the number
# of its cells and the milliseconds read_liberty took.
#
# Set before sourcing: uscal_lib, uscal_log.

log_begin $uscal_log
set t [clock milliseconds]
read_liberty $uscal_lib
set ms [expr {[clock milliseconds] - $t}]
log_end
puts "@@cells [llength [get_lib_cells */*]] $ms"
