# synth.tcl --
#
#	Yosys mapping of a small RTL design onto the cells of a Liberty
#	library written by USCAL, with a proof that the mapped netlist is
#	equivalent to the RTL.  The Yosys scripts are the templates
#	synth/map.ys, synth/size.ys and synth/prove.ys (see map.ys for why
#	the mapping does not use `abc -liberty'); this file reads the
#	library's cells, builds the techmap from their Liberty functions,
#	fills and runs the templates, and checks the logs and the result.
#	Functions are read by function.tcl; the drive sizing between techmap
#	and proof, and the check of stat -liberty's area, are in
#	synth_size.tcl, sourced at the end of this file.

namespace eval ::uscal::synth {
    namespace export map prove techmap size sized_cell check_area

    # ABC script for `abc -g': Yosys's default one without scorr and
    # dretime, which act only on sequential logic and, on the purely
    # combinational networks mapped here, print "Warning: The network is
    # combinational" into every log.
    variable abcscript {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}

    # Yosys gate cell -> {input pins, function}.  The output pin is Y.
    variable gates {
	$_NOT_    {{A}       {!A}}
	$_AND_    {{A B}     {A&B}}
	$_NAND_   {{A B}     {!(A&B)}}
	$_OR_     {{A B}     {A|B}}
	$_NOR_    {{A B}     {!(A|B)}}
	$_XOR_    {{A B}     {A^B}}
	$_XNOR_   {{A B}     {!(A^B)}}
	$_ANDNOT_ {{A B}     {A&!B}}
	$_ORNOT_  {{A B}     {A|!B}}
	$_MUX_    {{A B S}   {(A&!S)|(B&S)}}
	$_NMUX_   {{A B S}   {!((A&!S)|(B&S))}}
	$_AOI3_   {{A B C}   {!((A&B)|C)}}
	$_OAI3_   {{A B C}   {!((A|B)&C)}}
	$_AOI4_   {{A B C D} {!((A&B)|(C&D))}}
	$_OAI4_   {{A B C D} {!((A|B)&(C|D))}}
    }
}


# ::uscal::synth::map --
#
#	Maps a design onto a library's cells, sizes the drive of cells that
#	share a function (synth_size.tcl), reports the area with
#	`stat -liberty', and proves the result equivalent to the RTL.
#
# Arguments:
#	libfile	Liberty file (cells with pins, direction and function)
#	rtlfile	Verilog (SystemVerilog) source of the design
#	top	the design's top module
#	outdir	run folder, created if absent; gets techmap.v, map.ys,
#		map.log, <top>.techmap.json (before sizing), size.ys,
#		size.log, <top>.mapped.v, prove.ys and prove.log
#
# Results:
#	A dictionary: netlist (path of the mapped Verilog), cells (library
#	cell -> instance count), gates (Yosys gate type -> library cell),
#	sized (size's list of {instance from to loads}), area (the chip
#	area stat -liberty printed, "" if none; see check_area).
#
# Errors:
#	A Liberty the project cannot read or Yosys reads with a warning; a
#	Yosys failure or warning in any step; a cell left unmapped; a failed
#	proof.  Each names the design.

proc ::uscal::synth::map {libfile rtlfile top outdir} {
    variable abcscript
    set what "design $top ([file tail $rtlfile])"
    file mkdir $outdir
    set libfile [file normalize $libfile]
    set rtlfile [file normalize $rtlfile]
    set outdir [file normalize $outdir]

    set tm [techmap $libfile]
    set techmap [file join $outdir techmap.v]
    ::uscal::util::writefile $techmap [dict get $tm text]
    set kinds {}
    dict for {gate -} [dict get $tm gates] {
	if {$gate ne {$_NOT_}} {
	    lappend kinds [string trim [string range $gate 2 end] _]
	}
    }
    if {[llength $kinds]} {
	set abc "abc -g [join $kinds ,] -script $abcscript"
    } else {
	set abc "# abc skipped: the library implements no gate but NOT"
    }
    set json [file join $outdir $top.techmap.json]
    set mapped [file join $outdir $top.mapped.v]
    file delete $json $mapped
    Yosys $what map $outdir [dict create LIBERTY $libfile RTL $rtlfile \
	TOP $top ABC $abc TECHMAP $techmap JSON $json]
    set sized [size [dict get $tm cells] $json $top]
    set chtype [lmap s $sized {
	lassign $s inst - to
	format "chtype -set %s %s/%s" $to $top $inst
    }]
    if {![llength $chtype]} {
	set chtype [list "# no instance changes drive"]
    }
    set log [Yosys $what size $outdir [dict create JSON $json TOP $top \
	CHTYPE [join $chtype \n] LIBERTY $libfile MAPPED $mapped]]

    set libcells [dict keys [dict get $tm cells]]
    set counts [Instances $mapped]
    set cells {}
    set unmapped {}
    dict for {type n} $counts {
	if {$type in $libcells} {
	    dict set cells $type $n
	} else {
	    lappend unmapped "$type ($n)"
	}
    }
    if {[llength $unmapped]} {
	return -code error -errorcode {USCAL SYNTH UNMAPPED} \
	    "$what: unmapped cell [join $unmapped {, }] on library\
	     [file tail $libfile] (gates it implements:\
	     [join [dict keys [dict get $tm gates]] {, }])"
    }
    prove $libfile $rtlfile $top $mapped $outdir
    dict create netlist $mapped cells $cells gates [dict get $tm gates] \
	sized $sized area [ChipArea $log $top]
}

# ::uscal::synth::prove --
#
#	Proves a mapped netlist equivalent to its RTL, the library cells
#	modelled from their Liberty functions by Yosys's read_liberty.
#
# Arguments:
#	libfile	Liberty file
#	rtlfile	Verilog source of the design
#	top	top module, the same name in both
#	mapped	mapped Verilog netlist
#	outdir	run folder for prove.ys and prove.log
#
# Results:
#	Empty.
#
# Errors:
#	Yosys reading with a warning, failing, or finding an unproven pair
#	(named from the log), naming the design.

proc ::uscal::synth::prove {libfile rtlfile top mapped outdir} {
    set what "design $top ([file tail $rtlfile])"
    file mkdir $outdir
    Yosys $what prove [file normalize $outdir] [dict create \
	LIBERTY [file normalize $libfile] RTL [file normalize $rtlfile] \
	TOP $top MAPPED [file normalize $mapped]]
    return
}

# ::uscal::synth::techmap --
#
#	Builds a Yosys techmap from a library's Liberty functions: for each
#	gate type of `abc -g' (see the gates variable), the usable cell of
#	smallest area, then of weakest drive (synth_size.tcl's Drive), whose
#	function has the gate's truth table under some order of its inputs.
#	A usable cell has one output with a function, inputs only besides,
#	no three_state, no ff, latch, statetable, bus or bundle, and no
#	dont_use.
#
# Arguments:
#	libfile	Liberty file
#
# Results:
#	A dictionary: text (the techmap Verilog), gates (gate -> cell),
#	cells (usable cell -> {inputs output function area}).
#
# Errors:
#	As for Cells.

proc ::uscal::synth::techmap {libfile} {
    variable gates
    set cells [Cells $libfile]
    set text "// techmap.v -- generated by ::uscal::synth::techmap from\n"
    append text "// [file tail $libfile]: one module per Yosys gate type,\n"
    append text "// replaced by the library cell with the same truth table.\n"
    set chosen {}
    dict for {gate def} $gates {
	lassign $def gpins gfunc
	set want [::uscal::function::truthtable $gfunc $gpins]
	set best {}
	dict for {cell c} $cells {
	    set inputs [dict get $c inputs]
	    if {[llength $inputs] != [llength $gpins]} continue
	    set rank [list [dict get $c area] [Drive $cell]]
	    if {$best ne {} && [RankNotBelow $rank [lindex $best 2]]} continue
	    foreach order [Permutations $inputs] {
		# order(k) is the cell pin that takes gate pin k.
		if {[::uscal::function::truthtable [dict get $c function] $order] eq $want} {
		    set best [list $cell $order $rank]
		    break
		}
	    }
	}
	if {$best eq {}} continue
	lassign $best cell order
	dict set chosen $gate $cell
	set conns {}
	foreach g $gpins p $order {
	    lappend conns ".$p\($g\)"
	}
	lappend conns ".[dict get $cells $cell output](Y)"
	append text "\nmodule \\$gate ([join [concat $gpins Y] {, }]);\n"
	append text "  input [join $gpins {, }];\n  output Y;\n"
	append text "  $cell _TECHMAP_REPLACE_ ([join $conns {, }]);\n"
	append text "endmodule\n"
    }
    dict create text $text gates $chosen cells $cells
}

# ::uscal::synth::Cells --
#
#	The usable cells of a Liberty file (see techmap), read with the
#	project's Liberty parser.  Results: cell -> {inputs output function
#	area}, inputs in file order.  Errors: Liberty syntax errors (file
#	and line); a function that does not parse or names a pin that is not
#	an input (file, cell, pin).

proc ::uscal::synth::Cells {libfile} {
    set lib [::uscal::liberty::parse_file $libfile]
    set out {}
    foreach node [lindex $lib 3] {
	lassign $node kind type args children
	if {$kind ne "group" || $type ne "cell"} continue
	set cell [lindex $args 0]
	set ok [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]
	set area 0.0
	set inputs {}
	set outputs {}
	foreach n $children {
	    lassign $n nkind ntype nargs nkids
	    if {$nkind eq "attr"} {
		if {$ntype eq "area"} { set area $nargs }
		if {$ntype eq "dont_use" && $nargs eq "true"} { set ok 0 }
		continue
	    }
	    if {$nkind ne "group"} continue
	    if {$ntype in {ff latch ff_bank latch_bank statetable bus bundle}} {
		set ok 0
	    }
	    if {$ntype ne "pin"} continue
	    set attrs {}
	    foreach a $nkids {
		if {[lindex $a 0] eq "attr"} {
		    dict set attrs [lindex $a 1] [lindex $a 2]
		}
	    }
	    foreach pin $nargs {
		if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} { set ok 0 }
		set dir [expr {[dict exists $attrs direction]
			       ? [dict get $attrs direction] : ""}]
		switch -- $dir {
		    input { lappend inputs $pin }
		    output {
			if {[dict exists $attrs three_state]
			    || ![dict exists $attrs function]} {
			    set ok 0
			}
			lappend outputs $pin [expr {[dict exists $attrs function]
			    ? [dict get $attrs function] : ""}]
		    }
		    default { set ok 0 }
		}
	    }
	}
	if {!$ok || [llength $outputs] != 2 || ![llength $inputs]} continue
	if {[catch {::uscal::function::truthtable [lindex $outputs 1] $inputs} msg]} {
	    return -code error -errorcode {USCAL SYNTH FUNCTION} \
		"$libfile: cell $cell pin [lindex $outputs 0]: $msg"
	}
	dict set out $cell [dict create inputs $inputs \
	    output [lindex $outputs 0] function [lindex $outputs 1] area $area]
    }
    return $out
}

# ::uscal::synth::Permutations --
#
#	All orders of a list (at most 24 for the four inputs of AOI4).

proc ::uscal::synth::Permutations {xs} {
    if {[llength $xs] <= 1} {
	return [list $xs]
    }
    set out {}
    foreach x $xs {
	foreach rest [Permutations [lsearch -all -inline -not -exact $xs $x]] {
	    lappend out [linsert $rest 0 $x]
	}
    }
    return $out
}

# ::uscal::synth::Yosys --
#
#	Fills the template synth/<name>.ys, runs Yosys on it in outdir and
#	checks the log.
#
# Arguments:
#	what	the design, for errors
#	name	template name (map or prove)
#	outdir	run folder
#	values	dictionary of the template's holes
#
# Results:
#	The log's path.
#
# Errors:
#	Yosys failing (its ERROR line, or unproven pairs) or writing any
#	warning, its own or ABC's (the first one), naming the design and
#	the log.

proc ::uscal::synth::Yosys {what name outdir values} {
    set tfile [file join $::uscal::root synth $name.ys]
    set script [file join $outdir $name.ys]
    ::uscal::util::writefile $script [::uscal::util::fill \
	[::uscal::util::readfile $tfile] $values synth/$name.ys]
    set log [file join $outdir $name.log]
    file delete $log
    set status [catch {
	exec -ignorestderr yosys -q -l $log -s $script < /dev/null 2>@1
    } msg]
    set text [expr {[file exists $log] ? [::uscal::util::readfile $log] : ""}]
    if {$status} {
	set lines [regexp -all -inline -line {^\s*(?:Unproven .*|ERROR: .*)$} $text]
	if {![llength $lines]} {
	    set lines [list [string trim $msg]]
	}
	set kind [expr {$name eq "prove" ? "equivalence not proven" : "Yosys failed"}]
	return -code error -errorcode [list USCAL SYNTH [string toupper $name]] \
	    "$what: $kind ([join [lsort -unique [lmap l $lines {string trim $l}]] {; }]; see $log)"
    }
    if {[regexp -line {^(?:ABC: )?Warning: .*$} $text warning]} {
	return -code error -errorcode {USCAL SYNTH WARNING} \
	    "$what: Yosys $name: $warning (see $log)"
    }
    return $log
}

source [file join [file dirname [info script]] synth_size.tcl]
