# extract.tcl --
#
#	Magic script template for the sky130A kit: extracts one layout of the
#	kit's sky130_fd_sc_hd library into an ngspice netlist with junction
#	areas and perimeters (ad/as/pd/ps) and every parasitic capacitance
#	(cthresh 0).  No resistance is extracted.
#
#	Run by ::uscal::extract::cell as
#	    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc run.tcl
#	where run.tcl sets uscal_cell (the layout's cell name), uscal_mag (its
#	.mag file, from the kit's twin_layout) and uscal_rundir (the run
#	folder, outside the repository) and then sources this file.
#	The netlist is written to $uscal_rundir/$uscal_cell.spice; any error is
#	written to $uscal_rundir/error.txt, since Magic's exit status does not
#	report script errors.

# uscal_extract --
#
#	Extract one cell.
#
# Arguments:
#	cell	name of the layout, e.g. sky130_fd_sc_hd__inv_1
#	mag	its layout file
#	rundir	folder for the .ext and .spice files
#
# Results:
#	Writes $rundir/$cell.spice (ngspice format, units of microns as the
#	kit's models expect under their `.option scale=1.0u').
#
# Errors:
#	No layout file for the cell, or a layout with no ports.

proc uscal_extract {cell mag rundir} {
    if {![file readable $mag]} {
	# Magic's load would silently create an empty cell.
	error "cell $cell: no layout $mag"
    }
    load $mag
    if {[cellname list self] ne $cell} {
	error "cell $cell: $mag loaded as [cellname list self]"
    }
    select top cell
    if {[port first] < 0} {
	error "cell $cell: layout $mag has no ports"
    }
    extract path $rundir
    extract do all
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p $rundir -o [file join $rundir $cell.spice] $cell
}

if {[catch {uscal_extract $uscal_cell $uscal_mag $uscal_rundir} uscal_msg]} {
    set uscal_f [open [file join $uscal_rundir error.txt] w]
    puts $uscal_f $uscal_msg
    close $uscal_f
}
quit -noprompt
