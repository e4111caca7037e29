# extract.tcl --
#
#	Magic script template for the sky130A kit: extracts one layout of the
#	kit's sky130_fd_sc_hd library into an ngspice netlist with junction
#	areas and perimeters (ad/as/pd/ps), every parasitic capacitance
#	(substrate and coupling, cthresh 0) and the parasitic resistance of
#	every net (extresist).
#
#	Resistance: `extresist all' cuts every net, power, wells and the
#	substrate included, into a resistor network from each device terminal
#	(node <net>.t<i>) through the wiring, contacts and vias (internal nodes
#	<net>.n<i>) to the labels of the cell's ports: every label of a port
#	is a node named as the port.  Settings, and why:
#	    tolerance 1   (Magic's default, written out) the ratio that
#	                  decides when a net's branches are pruned by their
#	                  RC time; it only acts where the net's driver has a
#	                  resistance, which for ports (the drive point is the
#	                  label) is 0, and internal nets are not simplified
#	                  at all (their largest path resistance is below the
#	                  driving transistor's).  Measured on inv_4, nand2_2
#	                  and xor2_1: 0.01, 1 and 100 give the same network.
#	    threshold 0   no resistor is dropped for being small (rthresh 0
#	                  for ext2spice likewise); threshold 1000 would drop
#	                  15 of inv_4's 74 resistors.
#	    all           every net, not only those whose lumped resistance
#	                  exceeds the driver's.
#	    simplify on   (default) merges series resistors through nodes
#	                  without a device; on these cells `simplify off'
#	                  gives the same resistor values (other node names).
#	Not extracted: resistance between two labels of one port (Magic
#	names both as the port, so they are one node), and gate or diffusion
#	resistance inside a transistor (the model's).
#
#	Capacitance: Magic writes the capacitors of a resistance-extracted
#	netlist wrongly (each net's coupling capacitance a second time, to
#	the substrate, spread over its nodes; a net renamed away loses its
#	coupling and substrate capacitors).  So the capacitors are taken from
#	the .ext file (every one once, as without resistance) and placed on
#	the network by ::uscal::extract (lib/uscal/extract_rc.tcl), with the
#	.res.ext's node capacitances as weights.  Those weights are sums in
#	the order of the .ext's coupling lines, which Magic writes in an order
#	that changes from run to run: the lines are sorted here, between
#	extraction and extresist, so that the same layout gives the same
#	weights to the last digit.
#
#	Style: the tech file's extract section has one style, ngspice, in
#	variants (),(orig),(si),(hrhc),(lrhc),(hrlc),(lrlc).  The magicrc
#	selects none, so Magic extracts in the first, ngspice(): nominal
#	resistances and capacitances, as (orig) (other device definitions)
#	and (si) (SI units).  The others change only the sheet and contact
#	resistances (hr: high, lr: low; the substrate's is the same in all)
#	and the capacitances per area, perimeter and sidewall (hc: high, lc:
#	low; the totals of inv_1 and nand2_2 order so, tests/
#	extract_style.test).  A style given in uscal_style is set before
#	anything is extracted (unless already in force) and checked to have
#	taken (Magic only prints a warning for a style it does not know and
#	goes on in the old one).
#
#	Run by ::uscal::extract::cell as
#	    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc run.tcl
#	where run.tcl sets uscal_cell (the layout's cell name), uscal_mag (its
#	.mag file, from the kit's twin_layout), uscal_rundir (the run
#	folder, outside the repository) and uscal_style (an extraction
#	style, or "" for the one the magicrc leaves) and then sources this
#	file.
#	Written to $uscal_rundir: $uscal_cell.ext (the extraction),
#	$uscal_cell.res.ext (the resistor networks) and $uscal_cell.spice;
#	any error is written to $uscal_rundir/error.txt, since Magic's exit
#	status does not report script errors.

# uscal_sort_caps --
#
#	Sorts each run of consecutive "cap" lines of a .ext file in place.
#
# Arguments:
#	file	the .ext file
#
# Results:
#	None; the file is rewritten with the same lines.
#
# Errors:
#	A file that cannot be read or written.

proc uscal_sort_caps {file} {
    set f [open $file r]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set run {}
    foreach line $lines {
	if {[string match "cap *" $line]} {
	    lappend run $line
	    continue
	}
	lappend out {*}[lsort $run] $line
	set run {}
    }
    lappend out {*}[lsort $run]
    set f [open $file w]
    puts -nonewline $f [join $out \n]
    close $f
}

# uscal_extract --
#
#	Extract one cell.
#
# Arguments:
#	cell	name of the layout, e.g. sky130_fd_sc_hd__inv_1
#	mag	its layout file
#	rundir	folder for the .ext, .res.ext and .spice files
#	style	optional extraction style, e.g. ngspice(hrhc); "" keeps the
#		current one
#
# Results:
#	Writes $rundir/$cell.spice (ngspice format, units of microns as the
#	kit's models expect under their `.option scale=1.0u').
#
# Errors:
#	A style Magic does not know (naming it, the cell and the styles
#	there are), no layout file for the cell, or a layout with no ports.

proc uscal_extract {cell mag rundir {style {}}} {
    # Setting a style reloads the extract section, after which extresist
    # numbers some nodes (<net>.t<i>) otherwise: the style already in
    # force is left as it is, so that ngspice() gives the same netlist as
    # no style.
    if {$style ne {} && [extract list style] ne $style} {
	extract style $style
	if {[extract list style] ne $style} {
	    error "cell $cell: Magic knows no extraction style \"$style\"\
		(styles: [extract listall style])"
	}
    }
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
    # Resistance comes from the extresist command below, after the sort.
    extract no resistance
    extract all
    uscal_sort_caps [file join $rundir $cell.ext]
    extresist tolerance 1
    extresist threshold 0
    extresist all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -p $rundir -o [file join $rundir $cell.spice] $cell
    if {![file exists [file join $rundir $cell.res.ext]]} {
	error "cell $cell: extresist wrote no [file join $rundir $cell.res.ext]"
    }
}

if {![info exists uscal_style]} {
    set uscal_style {}
}
if {[catch {uscal_extract $uscal_cell $uscal_mag $uscal_rundir $uscal_style} uscal_msg]} {
    set uscal_f [open [file join $uscal_rundir error.txt] w]
    puts $uscal_f $uscal_msg
    close $uscal_f
}
quit -noprompt
