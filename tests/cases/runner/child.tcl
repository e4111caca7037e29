# child.tcl --
#
#	One of the concurrent runs of tests/runner_jobs.test: runs the tiny deck
#	(tiny.sp) of a copied test library as n jobs, one process at a time,
#	against the cache $USCAL_CACHE, and writes the results (a dictionary
#	id -> ngspice output) to a file.  Prints "started N".
#
#	Usage: tclsh child.tcl LIBDIR CASEDIR WORKDIR OUTFILE N
#	(LIBDIR the project's lib folder, CASEDIR the copied test library).

lassign $argv libdir casedir workdir outfile n
set casedir [file normalize $casedir]
lappend auto_path $libdir
package require uscal

::uscal::runner::configure -quiet 1
set kit [dict create spiceinit [file join $casedir spinit]]
set tpl [::uscal::util::readfile [file join $casedir tiny.sp]]
set joblist {}
for {set i 0} {$i < $n} {incr i} {
    lappend joblist [dict create id runner.c$i points 1 deck [::uscal::util::fill $tpl \
	[dict create TAG c$i MODEL_LIB [file join $casedir models.lib] \
	     SECTION typ VIN [expr {1 + $i}]] tiny.sp]]
}
set out [::uscal::runner::run_all $kit $workdir $joblist 1]
::uscal::util::writefile $outfile $out
puts "started $::uscal::runner::started"
