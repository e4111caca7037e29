# twin.tcl --
#
#	What the project reads from the views the kit ships of a twin cell
#	(the kit cell a project cell is sized like), never copying them:
#
#	    twin_cdl     the CDL netlist: device kinds, sizes, fingers (m),
#	                 and the stress parameters sa, sb, sd per device
#	    twin_lef     the LEF: the cell's SIZE, hence its area
#	    twin_layout  the Magic view: the cell's bounding box
#
#	and the stress parameters that every project netlist, plain or
#	extracted, carries from the CDL device each transistor matches.
#	A kit argument is a kit dictionary (::uscal::kit::load) or a kit name.
#	Transistors are the X or M lines of four nodes (d g s b) whose model
#	name contains "fet"; a CDL model (nfet_01v8) matches a netlist model
#	of that name or ending in "__" and that name (sky130_fd_pr__nfet_01v8).

namespace eval ::uscal::twin {
    # The stress parameters a netlist device takes from its CDL device.
    variable stress {sa sb sd}
    # Relative tolerance of every comparison of sizes and parameters.
    variable tol 1e-6
    # Parsed files of this run: CDL subcircuits and LEF text, by file.
    variable cdl
    array set cdl {}
    variable lef
    array set lef {}
}

# ::uscal::twin::cdl_devices --
#
#	The transistors of a twin in the kit's CDL (kit key twin_cdl).
#
# Results:
#	A list, in CDL order, of dictionaries {name d g s b model raw w l m
#	params line} (see Device): model as the CDL writes it, w and l in
#	um, m the fingers (1 when absent), params a dictionary of every other
#	name=value pair (sa sb sd mult ...), line the line number.
#
# Errors:
#	A kit without twin_cdl; a twin the CDL lacks (naming twin and file);
#	a device line that cannot be read (naming file and line).

proc ::uscal::twin::cdl_devices {kit twin} {
    variable cdl
    set file [KitFile $kit twin_cdl]
    if {![info exists cdl($file)]} {
	set cdl($file) [Subckts [::uscal::util::readfile $file] $file]
    }
    if {![dict exists $cdl($file) $twin]} {
	return -code error -errorcode {USCAL TWIN UNKNOWN} \
	    "no twin \"$twin\" in the kit's CDL $file"
    }
    dict get $cdl($file) $twin devices
}

# ::uscal::twin::cdl_ports --
#
#	The port order of a twin's CDL .SUBCKT.  Errors as cdl_devices.

proc ::uscal::twin::cdl_ports {kit twin} {
    variable cdl
    cdl_devices $kit $twin
    dict get $cdl([KitFile $kit twin_cdl]) $twin ports
}

# ::uscal::twin::netlist --
#
#	Reads the first .subckt of a netlist text.  Results: a dictionary
#	{name ports devices} with devices as cdl_devices gives them, line
#	being the text's line where the device ends (its last continuation
#	line).  Errors: no .subckt, or a bad device line, naming what
#	(a file name or a description of the text) and the line.

proc ::uscal::twin::netlist {text {what netlist}} {
    set subs [Subckts $text $what]
    if {![dict size $subs]} {
	return -code error -errorcode {USCAL TWIN NETLIST} "$what: no .subckt"
    }
    set name [lindex [dict keys $subs] 0]
    dict create name $name ports [dict get $subs $name ports] \
	devices [dict get $subs $name devices]
}

# ::uscal::twin::counts --
#
#	The number of transistors of a netlist text per model (fingers
#	counted, m= included): a dictionary model -> count, sorted.

proc ::uscal::twin::counts {text {what netlist}} {
    set out {}
    foreach d [dict get [netlist $text $what] devices] {
	dict incr out [dict get $d model] [dict get $d m]
    }
    lsort -stride 2 $out
}

# ::uscal::twin::area --
#
#	The area in um^2 of a twin cell: the SIZE w BY h of its MACRO in
#	the kit's LEF (kit key twin_lef).  Errors: no twin_lef, no such
#	MACRO or a MACRO without SIZE, naming the file and the macro.

proc ::uscal::twin::area {kit twin} {
    variable lef
    set file [KitFile $kit twin_lef]
    if {![info exists lef($file)]} {
	set lef($file) [::uscal::util::readfile $file]
    }
    set m [string map {. \\.} $twin]
    if {![regexp -line -indices "^\\s*MACRO\\s+$m\\s*\$" $lef($file) at]} {
	return -code error -errorcode {USCAL TWIN LEF} \
	    "$file: no MACRO $twin"
    }
    set body [string range $lef($file) [lindex $at 1] end]
    if {[regexp -line -indices "^\\s*END\\s+$m\\s*\$" $body end]} {
	set body [string range $body 0 [lindex $end 0]]
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]
	    || ![string is double -strict $w] || ![string is double -strict $h]} {
	return -code error -errorcode {USCAL TWIN LEF} \
	    "$file: MACRO $twin has no SIZE w BY h"
    }
    expr {round($w * $h * 1e6) / 1e6}
}

# ::uscal::twin::layout_bbox --
#
#	The bounding box {llx lly urx ury} in um of a twin's Magic view
#	(twin_layout/<twin>.mag): its FIXED_BBOX property, else the extent
#	of its boundary layer.  The file's units are the tech's lambda (the
#	first cifoutput scalefactor of the tech file that the kit's magicrc
#	loads) times the file's magscale.  Errors: no view, no box, no tech
#	file or scalefactor, each naming the file.

proc ::uscal::twin::layout_bbox {kit twin} {
    set kit [Kit $kit]
    set file [file join [KitFile $kit twin_layout] $twin.mag]
    if {![file readable $file]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "no Magic view of twin \"$twin\": $file"
    }
    set text [::uscal::util::readfile $file]
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den
    if {![regexp -line {^tech\s+(\S+)} $text -> tech]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} "$file: no tech line"
    }
    if {[regexp -line {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} \
	     $text -> x0 y0 x1 y1]} {
	set box [list $x0 $y0 $x1 $y1]
    } elseif {[regexp {<< boundary >>\n((?:rect[^\n]*\n)+)} $text -> rects]} {
	set box {}
	foreach {- a b c d} [regexp -all -inline -line \
		{^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $rects] {
	    if {![llength $box]} {
		set box [list $a $b $c $d]
	    }
	    lassign $box x0 y0 x1 y1
	    set box [list [expr {min($x0,$a)}] [expr {min($y0,$b)}] \
			 [expr {max($x1,$c)}] [expr {max($y1,$d)}]]
	}
    } else {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "$file: no FIXED_BBOX property and no boundary layer"
    }
    set unit [expr {[Lambda $kit $tech $file] * $num / double($den)}]
    lmap v $box {expr {round($v * $unit * 1e6) / 1e6}}
}

# Lambda --
#
#	The length in um of one lambda of a Magic tech: in the tech file the
#	kit's magicrc loads (TechPath, twin_magic.tcl), the first cifoutput
#	style's "scalefactor N ?nanometers|angstroms?" (centimicrons when no
#	unit is named).

proc ::uscal::twin::Lambda {kit tech what} {
    set path [TechPath $kit $tech $what]
    set t [::uscal::util::readfile $path]
    if {![regexp {\ncifoutput\s.*?\n\s*scalefactor\s+([0-9.]+)[ \t]*(\w*)} $t -> n u]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "$path: no cifoutput scalefactor"
    }
    expr {$n * [dict get {nanometers 1e-3 angstroms 1e-4 {} 1e-2} $u]}
}

# Kit, KitFile --
#
#	A kit dictionary from a dictionary or a name; the path a kit key
#	names, or an error naming the kit and the key.

proc ::uscal::twin::Kit {kit} {
    if {[llength $kit] == 1} {
	return [::uscal::kit::load $kit]
    }
    return $kit
}

proc ::uscal::twin::KitFile {kit key} {
    set kit [Kit $kit]
    if {![dict exists $kit $key]} {
	return -code error -errorcode {USCAL TWIN KIT} \
	    "kit [dict get $kit name] has no $key"
    }
    dict get $kit $key
}

# Subckts --
#
#	Reads every .subckt of a SPICE or CDL text, continuation lines
#	("+") joined.  Results: a dictionary name -> {ports devices}, with
#	the transistors as Device gives them.  In a subcircuit with parasitic
#	resistors (R lines of two nodes and a numeric value, as a resistance
#	extraction writes them) each transistor's d, g, s, b are the nets its
#	terminals lie on (the resistor networks taken as shorts, named by
#	twin_extracted.tcl's Nets), its raw {d g s b} the nodes the line
#	names; elsewhere raw holds the same names.  Errors: a transistor line
#	without a numeric w or l, or resistors that join two nets, naming
#	what and the line.

proc ::uscal::twin::Subckts {text what} {
    set out {}
    set cur {}
    set n 0
    set logical {}
    # Each logical line with the number of its last physical line.
    foreach line [split $text \n] {
	incr n
	if {[string match +* $line] && [llength $logical]} {
	    lset logical end 0 "[lindex $logical end 0] [string trim [string range $line 1 end]]"
	    lset logical end 1 $n
	} else {
	    lappend logical [list $line $n]
	}
    }
    foreach item $logical {
	lassign $item line n
	set words [regexp -all -inline {\S+} $line]
	set key [string tolower [lindex $words 0]]
	if {$key eq ".subckt"} {
	    set cur [lindex $words 1]
	    dict set out $cur [dict create ports [lrange $words 2 end] devices {}]
	    set res($cur) {}
	} elseif {$key eq ".ends"} {
	    set cur {}
	} elseif {$cur ne {} && [string match {r*} $key] && [llength $words] == 4
		  && ![catch {Number [lindex $words 3]}]} {
	    lappend res($cur) [list {*}[lrange $words 1 2] $n]
	} elseif {$cur ne {} && [string match {[mMxX]*} $key]} {
	    set dev [Device $words $what $n]
	    if {[dict size $dev]} {
		dict set dev text [string trim $line]
		dict with out $cur {lappend devices $dev}
	    }
	}
    }
    dict for {name sub} $out {
	if {[llength $res($name)]} {
	    set net [Nets $res($name) $what]
	    dict set out $name devices [lmap dev [dict get $sub devices] {
		foreach k {d g s b} {
		    set v [dict get $dev $k]
		    if {[dict exists $net $v]} { dict set dev $k [dict get $net $v] }
		}
		set dev
	    }]
	}
    }
    return $out
}

# Device --
#
#	One device line's words as a transistor dictionary {name d g s b
#	model raw w l m params line} (raw: {d g s b} as the line names
#	them), or {} when the line is not a transistor
#	(not four nodes, or a model without "fet").  Errors: no numeric w or
#	l, naming what and the line.

proc ::uscal::twin::Device {words what n} {
    set pos {}
    set params {}
    foreach w $words {
	if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
	    dict set params [string tolower $k] $v
	} else {
	    lappend pos $w
	}
    }
    if {[llength $pos] != 6 || ![string match -nocase *fet* [lindex $pos 5]]} {
	return {}
    }
    lassign $pos name d g s b model
    set dev [dict create name $name d $d g $g s $s b $b model $model \
		 raw [dict create d $d g $g s $s b $b]]
    foreach k {w l} {
	if {![dict exists $params $k] || [catch {Number [dict get $params $k]} v]} {
	    return -code error -errorcode {USCAL TWIN NETLIST} \
		"$what:$n: device $name has no numeric $k"
	}
	dict set dev $k $v
	dict unset params $k
    }
    set m 1
    if {[dict exists $params m]} {
	if {[catch {Number [dict get $params m]} m] || $m < 1 || $m != round($m)} {
	    return -code error -errorcode {USCAL TWIN NETLIST} \
		"$what:$n: device $name: m=[dict get $params m] is not a count"
	}
	set m [expr {int(round($m))}]
	dict unset params m
    }
    dict set dev m $m
    dict set dev params $params
    dict set dev line $n
    return $dev
}

# Number --
#
#	A SPICE number with an optional scale suffix (f p n u m k meg g t,
#	any unit letters after it ignored).  Errors on anything else.

proc ::uscal::twin::Number {text} {
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$} \
	      $text -> num suf]} {
	return -code error "\"$text\" is not a number"
    }
    set suf [string tolower $suf]
    if {[string match meg* $suf]} {
	return [expr {$num * 1e6}]
    }
    set scale {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set c [string index $suf 0]
    expr {$num * ([dict exists $scale $c] ? [dict get $scale $c] : 1)}
}

# Same --
#
#	Whether two values agree: as numbers within the relative tolerance
#	tol, else as strings.

proc ::uscal::twin::Same {a b} {
    variable tol
    if {[catch {Number $a} x] || [catch {Number $b} y]} {
	return [expr {$a eq $b}]
    }
    expr {abs($x - $y) <= $tol * max(abs($x), abs($y))}
}
