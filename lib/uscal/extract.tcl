# extract.tcl --
#
#	Layout extraction of a kit's twin cell with Magic: runs the kit's
#	Magic script template (kits/<kit>/extract.tcl) in a run folder outside
#	the repository and turns the extracted netlist into a subcircuit that
#	carries a project cell's name and the project netlist's port order, so
#	that the same decks drive the plain and the extracted netlist.

namespace eval ::uscal::extract {
    namespace export cell
}

# ::uscal::extract::cell --
#
#	Extracts the layout of a kit's twin cell, with junction areas and
#	perimeters and all parasitic capacitances.
#
# Arguments:
#	kitdir	the kit's folder, kits/<kit> (absolute or relative to the
#		project root); its tail names the kit
#	twin	the kit's layout cell, e.g. sky130_fd_sc_hd__inv_1
#	newname	the subcircuit name to give, e.g. usc_inv_1
#	outdir	run folder, outside the repository; created if absent
#	ports	optional port order; by default the ports of the project's
#		own netlist cells/<kit>/<newname>.sp
#
# Results:
#	The path of outdir/<newname>.spice: one .subckt <newname> with the
#	ports in the given order, device sizes in microns as the kit's models
#	expect.  Magic's log is outdir/magic.log.
#
# Errors:
#	Unknown kit, no extraction template, Magic failing or finding no
#	layout, a port missing on either side: each names the cell.

proc ::uscal::extract::cell {kitdir twin newname outdir {ports {}}} {
    set what "extract $twin as $newname"
    set kitname [file tail $kitdir]
    if {[catch {::uscal::kit::load $kitname} kit]} {
	return -code error -errorcode {USCAL EXTRACT KIT} "$what: $kit"
    }
    set template [file join [dict get $kit dir] extract.tcl]
    if {![file exists $template]} {
	return -code error -errorcode {USCAL EXTRACT KIT} \
	    "$what: kit $kitname has no Magic template kits/$kitname/extract.tcl"
    }
    foreach key {twin_layout magicrc} {
	if {![dict exists $kit $key]} {
	    return -code error -errorcode {USCAL EXTRACT KIT} \
		"$what: kit $kitname has no $key"
	}
    }
    if {$ports eq {}} {
	if {[info commands ::uscal::cells::load] eq {}} {
	    return -code error -errorcode {USCAL EXTRACT PORT} \
		"$what: no port order given and cells.tcl is not loaded"
	}
	set ports [dict get [::uscal::cells::load \
	    [::uscal::cells::path $kitname $newname]] ports]
    }
    set outdir [file normalize $outdir]
    set root [file normalize $::uscal::root]
    if {$outdir eq $root || [string first $root/ $outdir] == 0} {
	return -code error -errorcode {USCAL EXTRACT RUNDIR} \
	    "$what: run folder $outdir lies inside the repository"
    }
    file mkdir $outdir
    set raw [file join $outdir $twin.spice]
    file delete -force $raw [file join $outdir error.txt]

    set mag [file join [dict get $kit twin_layout] $twin.mag]
    set run [file join $outdir run.tcl]
    ::uscal::util::writefile $run [join [list \
	[list set uscal_cell $twin] \
	[list set uscal_mag $mag] \
	[list set uscal_rundir $outdir] \
	[list source [file normalize $template]]] \n]\n
    set log [file join $outdir magic.log]
    set cmd [list magic -dnull -noconsole -rcfile [dict get $kit magicrc] $run]
    set status [catch {
	exec -ignorestderr {*}$cmd < /dev/null > $log 2>@1
    } msg]
    set errfile [file join $outdir error.txt]
    if {[file exists $errfile]} {
	return -code error -errorcode {USCAL EXTRACT MAGIC} \
	    "$what: Magic: [string trim [::uscal::util::readfile $errfile]]"
    }
    if {$status || ![file exists $raw]} {
	return -code error -errorcode {USCAL EXTRACT MAGIC} \
	    "$what: Magic wrote no netlist ($msg; see $log)"
    }
    set out [file join $outdir $newname.spice]
    ::uscal::util::writefile $out \
	[Rename [::uscal::util::readfile $raw] $raw $twin $newname $ports]
    return $out
}

# ::uscal::extract::Rename --
#
#	Renames a subcircuit and reorders its ports.
#
# Arguments:
#	text	SPICE text holding .subckt <twin> (continuation lines allowed)
#	file	its file name, for errors
#	twin	the subcircuit to rename
#	newname	its new name
#	ports	the port order wanted
#
# Results:
#	The new text: a comment header, the renamed subcircuit, its devices
#	unchanged.  Magic writes the coupling capacitors in an order that
#	changes from run to run; they are written with their two nodes in
#	alphabetical order, sorted and renumbered, so that the same layout
#	always gives the same text (and the same deck hash).
#
# Errors:
#	No .subckt <twin>; a wanted port the layout lacks, or a layout port
#	not wanted (naming file, line and port).

proc ::uscal::extract::Rename {text file twin newname ports} {
    # Join continuation lines, keeping the number of each logical line.
    set lines {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {[string match +* $line] && [llength $lines]} {
	    lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
	} else {
	    lappend lines [list $n $line]
	}
    }
    set out [list "* $newname -- extracted from the layout of $twin" \
		 "* (ports in the order of the project's netlist)"]
    set found 0;		# 0 before, 1 inside, 2 after the subcircuit
    set caps {}
    foreach item $lines {
	lassign $item n line
	set words [regexp -all -inline {\S+} $line]
	set key [string tolower [lindex $words 0]]
	if {$key eq ".subckt" && [lindex $words 1] eq $twin} {
	    set have [lrange $words 2 end]
	    foreach p $ports {
		if {$p ni $have} {
		    return -code error -errorcode {USCAL EXTRACT PORT} \
			"$file:$n: cell $twin: no port $p in the layout\
			 (layout ports: $have)"
		}
	    }
	    foreach p $have {
		if {$p ni $ports} {
		    return -code error -errorcode {USCAL EXTRACT PORT} \
			"$file:$n: cell $twin: layout port $p is not a port\
			 of $newname ($ports)"
		}
	    }
	    lappend out ".subckt $newname [join $ports]"
	    set found 1
	} elseif {$key eq ".ends" && $found == 1} {
	    set i 0
	    foreach c [lsort -dictionary $caps] {
		lappend out "C$i $c"
		incr i
	    }
	    lappend out ".ends $newname"
	    set found 2
	} elseif {$found == 1 && [regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} \
				 $line -> a b value]} {
	    lappend caps "[join [lsort [list $a $b]]] [string trim $value]"
	} elseif {[string match {\**} $line] && $found == 0} {
	    # Magic's own header comment.
	    continue
	} else {
	    lappend out $line
	}
    }
    if {!$found} {
	return -code error -errorcode {USCAL EXTRACT NOSUBCKT} \
	    "$file: no .subckt $twin"
    }
    return [string trimright [join $out \n]]\n
}
