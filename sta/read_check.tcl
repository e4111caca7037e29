# sta/read_check.tcl -- OpenSTA reads every Liberty file given.
#
# Set before sourcing: uscal_libs (list of Liberty files), uscal_log.
# The caller fails on any Warning or Error line of the log.

log_begin $uscal_log
foreach lib $uscal_libs {
    read_liberty $lib
}
log_end
