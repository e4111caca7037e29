# twin_magic.tcl --
#
#	Reads the Magic files from which twin_geometry.tcl takes a layout's
#	transistors, never copying them:
#
#	    ReadMag    a Magic view (.mag): its rects per layer type
#	    ReadExt    Magic's extraction (.ext): its transistors, each with
#	               its location, w, l, nodes and junctions
#	    ResNames   the nodes extresist (.res.ext) gives their terminals
#	    TechRoles  the Magic tech file: which layer types are the gates,
#	               the source/drain and the diffusion of each transistor
#	               model, as the extract section's device lines say
#
#	Units are those of the files (layout units); twin.tcl's Lambda gives
#	the um per unit.

namespace eval ::uscal::twin {
    # Parsed tech files: "path,variant" -> roles (see TechRoles).
    variable techroles
    array set techroles {}
}

# ReadMag --
#
#	A Magic view's tech, scale and rects.  Results: a dictionary {tech
#	scale rects}: scale the file's magscale (num/den, as a double), rects
#	a dictionary layer type -> list of {x0 y0 x1 y1}.  Errors: no tech
#	line, or a view with subcells (use lines), naming the file.

proc ::uscal::twin::ReadMag {file} {
    set text [::uscal::util::readfile $file]
    if {![regexp -line {^tech\s+(\S+)} $text -> tech]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} "$file: no tech line"
    }
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den
    set rects {}
    set type {}
    set n 0
    foreach line [split $text \n] {
	incr n
	if {[regexp {^<<\s*(\S+)\s*>>} $line -> type]} {
	    continue
	}
	if {[regexp {^use\s} $line]} {
	    return -code error -errorcode {USCAL TWIN LAYOUT} \
		"$file:$n: a subcell (use): only flat views are read"
	}
	if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> a b c d]} {
	    dict lappend rects $type [list $a $b $c $d]
	}
    }
    dict create tech $tech scale [expr {$num / double($den)}] rects $rects
}

# ReadExt --
#
#	The transistors of a .ext file (devices of class mosfet, msubckt or
#	asymmetric whose model contains "fet").
#
# Results:
#	A dictionary {style variant devices}: style and variant from the
#	file's "style name(variant)" line (variant with its parentheses,
#	"()" by default); devices a list of {line model x y lu wu bulk gate
#	terms}: x y the lower left corner of the device's location square,
#	lu wu its l= and w= (or absent), terms a list of {node area perim}
#	(area and perim {} when the terminal gives no "area,perim").
#
# Errors:
#	No such file, or a transistor line that cannot be read, naming the
#	file and the line.

proc ::uscal::twin::ReadExt {file} {
    if {![file readable $file]} {
	return -code error -errorcode {USCAL TWIN EXT} "no .ext file $file"
    }
    set style {}
    set variant ()
    set devs {}
    set n 0
    foreach line [split [::uscal::util::readfile $file] \n] {
	incr n
	if {[regexp {^style\s+([^(\s]+)(\([^)]*\))?} $line -> style v]} {
	    if {$v ne {}} { set variant $v }
	    continue
	}
	set w [lmap t [regexp -all -inline {"[^"]*"|\S+} $line] {string trim $t \"}]
	if {[lindex $w 0] ne "device" || [lindex $w 1] ni {mosfet msubckt asymmetric}
		|| ![string match *fet* [lindex $w 2]]} {
	    continue
	}
	set d [dict create line $n model [lindex $w 2] \
		   x [lindex $w 3] y [lindex $w 4]]
	set i 7
	while {[regexp {^(\w+)=(.*)$} [lindex $w $i] -> k v]} {
	    if {$k in {l w}} { dict set d ${k}u $v }
	    incr i
	}
	set rest [lrange $w $i end]
	if {[llength $rest] < 10 || ([llength $rest] - 1) % 3
		|| ![string is integer -strict [dict get $d x]]
		|| ![string is integer -strict [dict get $d y]]} {
	    return -code error -errorcode {USCAL TWIN EXT} \
		"$file:$n: cannot read this device line"
	}
	dict set d bulk [lindex $rest 0]
	dict set d gate [lindex $rest 1]
	set terms {}
	foreach {node len attr} [lrange $rest 4 end] {
	    set area {}; set perim {}
	    regexp {^(\d+),(\d+)$} $attr -> area perim
	    lappend terms [list $node $area $perim]
	}
	dict set d terms $terms
	lappend devs $d
    }
    dict create style $style variant $variant devices $devs
}

# ResNames --
#
#	The transistors of a .ext (ReadExt) with the node names that
#	Magic's resistance extraction gave their terminals.
#
# Arguments:
#	ext	a ReadExt result
#	resfile	the .res.ext of the same extraction; when there is no such
#		file, ext is returned as it is
#
# Results:
#	ext with each device's gate, bulk and terminal nodes replaced by
#	those of the .res.ext device line at the same location and of the
#	same model (junction areas and perimeters kept); devices the
#	.res.ext does not list keep their nets.
#
# Errors:
#	A .res.ext device whose terminal count or junctions differ from
#	the .ext device at its place, naming both files and lines.

proc ::uscal::twin::ResNames {ext resfile} {
    if {![file exists $resfile]} {
	return $ext
    }
    set at {}
    foreach r [dict get [ReadExt $resfile] devices] {
	dict set at [dict get $r model],[dict get $r x],[dict get $r y] $r
    }
    dict set ext devices [lmap d [dict get $ext devices] {
	set k [dict get $d model],[dict get $d x],[dict get $d y]
	if {![dict exists $at $k]} {
	    set d
	} else {
	    set r [dict get $at $k]
	    set terms [dict get $d terms]
	    set rterms [dict get $r terms]
	    if {[llength $rterms] != [llength $terms]} {
		return -code error -errorcode {USCAL TWIN EXT} \
		    "$resfile:[dict get $r line]: [llength $rterms] terminals,\
		     the .ext device's (line [dict get $d line]) has [llength $terms]"
	    }
	    set new {}
	    foreach t $terms u $rterms {
		if {[lrange $t 1 2] ne [lrange $u 1 2]} {
		    return -code error -errorcode {USCAL TWIN EXT} \
			"$resfile:[dict get $r line]: terminal [lindex $u 0]\
			 has junction \"[lrange $u 1 2]\", the .ext device's\
			 (line [dict get $d line]) \"[lrange $t 1 2]\""
		}
		lappend new [lreplace $t 0 0 [lindex $u 0]]
	    }
	    dict replace $d gate [dict get $r gate] bulk [dict get $r bulk] terms $new
	}
    }]
    return $ext
}

# TechRoles --
#
#	The layer roles of a Magic tech for one extraction variant.
#
# Arguments:
#	kit	the kit (its magicrc names the tech file; see TechPath)
#	tech	the tech name a view gives
#	variant	the .ext's style variant, e.g. "()"
#	what	a file name for errors
#
# Results:
#	A dictionary {fets gatetypes}: fets a dictionary model -> {gates sds
#	od}, each a list of canonical layer types (gates: the gate types of
#	the first device line for the model in the variant; sds: its first
#	source/drain types, "*t" being t and the contacts on t; od: the
#	diffusion, sds and the gates of every transistor model whose sds
#	meet these on the same plane); gatetypes every gate type of a
#	transistor.
#
# Errors:
#	No tech file, or a type name the tech does not define, naming the
#	tech file.

proc ::uscal::twin::TechRoles {kit tech variant what} {
    variable techroles
    set path [TechPath $kit $tech $what]
    if {[info exists techroles($path,$variant)]} {
	return $techroles($path,$variant)
    }
    set text [string map [list \\\n { }] [::uscal::util::readfile $path]]
    set canon {}; set plane {}; set contacts {}; set alias {}; set lines {}
    set section {}
    set variants *
    foreach line [split $text \n] {
	if {[regexp {^\s*#} $line]} continue
	set w [regexp -all -inline {\S+} $line]
	if {$section eq {}} {
	    if {[regexp {^(\w+)\s*$} $line -> section]} continue
	} elseif {[regexp {^end\s*$} $line]} {
	    set section {}
	} elseif {$section eq "types" && [llength $w] == 2} {
	    set names [split [lindex $w 1] ,]
	    foreach nm $names { dict set canon $nm [lindex $names 0] }
	    dict set plane [lindex $names 0] [string trimleft [lindex $w 0] -]
	} elseif {$section eq "contact" && [llength $w] > 1} {
	    dict set contacts [lindex $w 0] [lrange $w 1 end]
	} elseif {$section eq "aliases" && [llength $w] == 2} {
	    dict set alias {*}$w
	} elseif {$section eq "extract" && [lindex $w 0] eq "style"} {
	    set variants *
	} elseif {$section eq "extract" && [lindex $w 0] eq "variants"} {
	    set variants [split [join [lrange $w 1 end] {}] ,]
	} elseif {$section eq "extract" && [lindex $w 0] eq "device"
		  && [lindex $w 1] in {mosfet msubcircuit asymmetric}
		  && ($variants eq "*" || $variant in $variants)
		  && ![dict exists $lines [lindex $w 2]]} {
	    dict set lines [lindex $w 2] [lrange $w 3 4]
	}
    }
    set roles [dict create canon $canon plane $plane alias $alias contacts {}]
    # Contacts by canonical name, with canonical residues.
    dict for {c res} $contacts {
	if {![dict exists $canon $c]} continue
	dict set roles contacts [dict get $canon $c] \
	    [lmap r $res {expr {[dict exists $canon $r] ? [dict get $canon $r] : $r}}]
    }
    set fets {}
    dict for {model f} $lines {
	lassign $f g s
	set sds [Types $roles $s $path]
	set p [dict get $plane [lindex $sds 0]]
	set gates [lmap t [Types $roles $g $path] {
	    expr {[dict get $plane $t] eq $p ? $t : [continue]}
	}]
	if {[llength $gates]} {
	    dict set fets $model [dict create gates $gates sds $sds plane $p]
	}
    }
    set all {}
    dict for {model f} $fets {
	set od [dict get $f sds]
	dict for {m2 f2} $fets {
	    set meet [lmap t [dict get $f2 sds] {expr {$t in $od ? $t : [continue]}}]
	    if {[llength $meet] && [dict get $f2 plane] eq [dict get $f plane]} {
		lappend od {*}[dict get $f2 gates]
	    }
	}
	dict set fets $model od [lsort -unique $od]
	lappend all {*}[dict get $f gates]
    }
    set techroles($path,$variant) [dict create fets $fets \
	gatetypes [lsort -unique $all]]
}

# Types --
#
#	A tech's comma list of layer types as canonical names: aliases
#	expanded, "*t" adding the contacts on t, "t/plane" read as t,
#	"space" dropped.  Errors: an undefined name, naming the tech file.

proc ::uscal::twin::Types {roles spec path} {
    set out {}
    foreach item [split $spec ,] {
	set star [string match {\**} $item]
	set item [lindex [split [string trimleft $item *] /] 0]
	if {$item in {space {}}} continue
	if {[dict exists $roles alias $item]} {
	    lappend out {*}[Types $roles [dict get $roles alias $item] $path]
	    continue
	}
	if {![dict exists $roles canon $item]} {
	    return -code error -errorcode {USCAL TWIN TECH} \
		"$path: layer type \"$item\" is not defined"
	}
	set t [dict get $roles canon $item]
	lappend out $t
	if {$star} {
	    dict for {c res} [dict get $roles contacts] {
		if {$t in $res} { lappend out $c }
	    }
	}
    }
    lsort -unique $out
}

# TechPath --
#
#	The Magic tech file of a tech name: the one the kit's magicrc loads
#	("tech load PATH"), else <tech>.tech beside the magicrc.  Errors: no
#	such file, naming what and the path.

proc ::uscal::twin::TechPath {kit tech what} {
    set rc [KitFile $kit magicrc]
    set path [file join [file dirname $rc] $tech.tech]
    if {[regexp -line {^\s*tech\s+load\s+(\S+)} [::uscal::util::readfile $rc] -> p]} {
	set path [::uscal::kit::Expand $p]
    }
    if {![file readable $path]} {
	return -code error -errorcode {USCAL TWIN LAYOUT} \
	    "$what: tech $tech: no tech file $path"
    }
    return $path
}
