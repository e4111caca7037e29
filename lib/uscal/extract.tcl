# extract.tcl --
#
#	Layout extraction of a kit's twin cell with Magic: runs the kit's
#	Magic script template (kits/<kit>/extract.tcl) in a run folder outside
#	the repository and turns the extracted netlist into a subcircuit that
#	carries a project cell's name and the project netlist's port order, so
#	that the same decks drive the plain and the extracted netlist.  Magic
#	writes no stress parameters: every extracted transistor is given the
#	sa, sb, sd that its place in the layout gives (BSIM4's length of
#	diffusion, measured on the twin's Magic view at the location Magic's
#	.ext file gives the device: ::uscal::twin::with_geometry), after a
#	check that it matches a device of the twin's CDL.
#
#	When the kit's template extracts resistance (Magic's extresist, which
#	leaves a .res.ext beside the .ext), the netlist carries each net's
#	resistor network: device terminals are network nodes (Y.t5), ports
#	the nodes at the ports' labels (named as the port, so the .subckt
#	port connects there; checked by port_nodes), and the capacitors are
#	those of the .ext, written once and placed on the network
#	(extract_rc.tcl, sourced at the end of this file, says why and how).
#
#	The resistances and capacitances per unit are those of a Magic
#	extraction style of the kit's tech file (the kit's rc_style of a
#	model section, e.g. sky130A's ngspice(hrhc) with ss); the netlist's
#	header names the style when one was asked for (extract_style.tcl,
#	sourced at the end of this file, reads it and checks the .ext's).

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
#	style	optional Magic extraction style of the kit's tech file,
#		e.g. ngspice(hrhc) (the kit's rc_style of a model section);
#		"" (the default) extracts in the style Magic's rc file
#		leaves, and writes the netlist as before
#
# Results:
#	The path of outdir/<newname>.spice: one .subckt <newname> with the
#	ports in the given order, device sizes in microns as the kit's models
#	expect, and on every transistor the stress parameters (sa, sb, sd) of
#	its layout (sd that of its CDL device when no other gate shares its
#	diffusion).  With resistance: the resistor networks, every port a
#	node at its labels and reaching a device through them.  Resistors
#	and capacitors are written in a fixed order, so that the same
#	layout gives the same text.  With a style, the header comment names
#	it ("* Magic extraction style <style>").  Magic's log is
#	outdir/magic.log, its extraction outdir/<twin>.ext (and
#	<twin>.res.ext).
#
# Errors:
#	Unknown kit, no extraction template, a kit without twin_cdl, Magic
#	failing or finding no layout, a port missing on either side, a
#	port whose network node is not at its label or that reaches no
#	device through the resistors, a transistor that matches no CDL
#	device of the twin (or devices that disagree on sa, sb, sd) or no
#	device of the .ext file, a layout whose diffusion cannot be
#	measured, a style Magic does not know or a .ext file written in
#	another style than the one asked for: each names the cell.

proc ::uscal::extract::cell {kitdir twin newname outdir {ports {}} {style {}}} {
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
    foreach key {twin_layout magicrc twin_cdl} {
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
    set ext [file join $outdir $twin.ext]
    set res [file join $outdir $twin.res.ext]
    file delete -force $raw $ext $res [file join $outdir error.txt]

    set mag [file join [dict get $kit twin_layout] $twin.mag]
    set run [file join $outdir run.tcl]
    ::uscal::util::writefile $run [join [list \
	[list set uscal_cell $twin] \
	[list set uscal_mag $mag] \
	[list set uscal_rundir $outdir] \
	[list set uscal_style $style] \
	[list source [file normalize $template]]] \n]\n
    set log [file join $outdir magic.log]
    set cmd [list magic -dnull -noconsole -rcfile [dict get $kit magicrc] $run]
    set status [catch {
	exec -ignorestderr {*}$cmd < /dev/null > $log 2>@1
    } msg]
    set errfile [file join $outdir error.txt]
    if {[file exists $errfile]} {
	set err [string trim [::uscal::util::readfile $errfile]]
	set code [expr {[string match "*extraction style*" $err]
			? {USCAL EXTRACT STYLE} : {USCAL EXTRACT MAGIC}}]
	return -code error -errorcode $code "$what: Magic: $err"
    }
    if {$status || ![file exists $raw]} {
	return -code error -errorcode {USCAL EXTRACT MAGIC} \
	    "$what: Magic wrote no netlist ($msg; see $log)"
    }
    if {$style ne {} && [set prob [style_problem $ext $style]] ne {}} {
	return -code error -errorcode {USCAL EXTRACT STYLE} "$what: $prob"
    }
    set out [file join $outdir $newname.spice]
    set text [::uscal::util::readfile $raw]
    set caps {}
    if {[file exists $res]} {
	set probs [port_nodes $text $ext $res]
	if {[llength $probs]} {
	    return -code error -errorcode {USCAL EXTRACT PORT} "$what: [lindex $probs 0]"
	}
	if {[catch {caps $text $ext $res} caps]} {
	    return -code error -errorcode {USCAL EXTRACT RC} "$what: $caps"
	}
    }
    set text [Rename $text $raw $twin $newname $ports $caps $style]
    if {[file exists $res]} {
	dict for {p k} [reach $text] {
	    if {!$k} {
		return -code error -errorcode {USCAL EXTRACT PORT} \
		    "$what: port $p reaches no device through the resistors ($raw)"
	    }
	}
    }
    if {[catch {::uscal::twin::with_geometry $kit $twin $text $ext $out} text]} {
	return -code error -errorcode {USCAL EXTRACT STRESS} "$what: $text"
    }
    ::uscal::util::writefile $out $text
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
#	caps	optional: capacitors "node node value" to write instead of
#		the text's own C lines
#	style	optional: the Magic extraction style, named in the header
#		when not ""
#
# Results:
#	The new text: a comment header, the renamed subcircuit, its devices
#	unchanged, then its resistors, then its capacitors.  Magic writes
#	the coupling capacitors in an order that changes from run to run;
#	resistors and capacitors are written with their two nodes in
#	dictionary order, sorted and renumbered, so that the same layout
#	always gives the same text (and the same deck hash).  Magic's
#	"$" comments are dropped.
#
# Errors:
#	No .subckt <twin>; a wanted port the layout lacks, or a layout port
#	not wanted (naming file, line and port).

proc ::uscal::extract::Rename {text file twin newname ports {caps {}} {style {}}} {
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
    set out [list "* $newname -- extracted from the layout of $twin"]
    if {$style ne {}} {
	lappend out "* Magic extraction style $style"
    }
    lappend out "* (ports in the order of the project's netlist)"
    set found 0;		# 0 before, 1 inside, 2 after the subcircuit
    set own [expr {![llength $caps]}]
    set res {}
    foreach item $lines {
	lassign $item n line
	regsub {\s+\$.*$} $line {} line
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
	    foreach {letter list} [list R $res C $caps] {
		set i 0
		foreach c [lsort -dictionary $list] {
		    lappend out "$letter$i $c"
		    incr i
		}
	    }
	    lappend out ".ends $newname"
	    set found 2
	} elseif {$found == 1 && [regexp -nocase {^([CR])\S*\s+(\S+)\s+(\S+)\s+(.*)$} \
				 $line -> letter a b value]} {
	    set item "[join [lsort -dictionary [list $a $b]]] [string trim $value]"
	    if {[string toupper $letter] eq "R"} {
		lappend res $item
	    } elseif {$own} {
		lappend caps $item
	    }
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

# ::uscal::extract::reach --
#
#	How many device terminals each port reaches through the resistors.
#
# Arguments:
#	text	a netlist with one .subckt, its ports, device lines (X or M)
#		and R lines (two nodes and a value)
#
# Results:
#	A dictionary port -> the number of distinct device terminal nodes
#	joined to the port by a chain of resistors (the port's own node
#	counted when a device names it), in port order.

proc ::uscal::extract::reach {text} {
    set ports {}
    set adj {}
    set term {}
    foreach line [split $text \n] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [string tolower [lindex $w 0]] {
	    .subckt { set ports [lrange $w 2 end] }
	    r* {
		lassign $w - a b
		dict lappend adj $a $b
		dict lappend adj $b $a
	    }
	    [xm]* {
		foreach x [lrange [lsearch -all -inline -not $w *=*] 1 end-1] {
		    dict set term $x 1
		}
	    }
	}
    }
    set out {}
    foreach p $ports {
	set seen [dict create $p 1]
	set todo [list $p]
	while {[llength $todo]} {
	    set todo [lassign $todo x]
	    if {![dict exists $adj $x]} continue
	    foreach y [dict get $adj $x] {
		if {![dict exists $seen $y]} {
		    dict set seen $y 1
		    lappend todo $y
		}
	    }
	}
	set k 0
	foreach x [dict keys $seen] {
	    if {[dict exists $term $x]} { incr k }
	}
	dict set out $p $k
    }
    return $out
}

source [file join [file dirname [info script]] extract_rc.tcl]
source [file join [file dirname [info script]] extract_style.tcl]
