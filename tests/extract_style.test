# extract_style.test --
#
#       Tests of the Magic extraction style of the extracted netlists
#       (::uscal::extract::cell's style argument, extract_style.tcl, the
#       kit's rc_style lines):
#         - the kit pairs each model section with the style the spec names:
#           ss with ngspice(hrhc), ff with ngspice(lrlc), tt with the nominal
#           ngspice(), and every corner's section has one;
#         - usc_inv_1's and usc_nand2_2's twins extracted in the three
#           styles and in none: the header and the .ext name the style; no
#           style is the nominal ngspice() (the same netlist but for the
#           header line); the style changes no device; the total resistance
#           and capacitance of the netlist and of the output net Y order as
#           hrhc > nominal > lrlc;
#         - a style Magic does not know is an error naming it and the cell;
#           a known style outside the kit's pairs passes;
#         - the gates fed synthetic values: the order check (swapped, equal
#           just past the limit, barely ordered just inside) and the check
#           of a .ext's style line (tests/cases/extract_style: a .ext in
#           ngspice(hrhc) and one without a style line).

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::xstyle {
    variable kitdir [file join $::uscal::root kits sky130A]
    variable kit [::uscal::kit::load sky130A]
    variable cases [file join $::uscal::test::cases extract_style]
    variable dir [::uscal::test::dir extract_style]
    # The spec's pairs of model section and Magic extraction style.
    variable spec {ff ngspice(lrlc) ss ngspice(hrhc) tt ngspice()}
    # High, nominal and low R and C.
    variable hi ngspice(hrhc)
    variable nom ngspice()
    variable lo ngspice(lrlc)
    variable cells {usc_inv_1 usc_nand2_2}
    variable own
    foreach c $cells {
	set own($c) [::uscal::cells::load [::uscal::cells::path sky130A $c]]
    }
    # Extracted netlists by cell and style ("" for none).
    variable net
    array set net {}
}

# ::xstyle::local --
#
#       Runs a test's body in a scope of its own (in namespace ::xstyle), so
#       that its variables meet no other test file's globals.

proc ::xstyle::local {body} {
    apply [list {} $body ::xstyle]
}

# ::xstyle::extract --
#
#       The netlist of a cell's twin extracted in a style ("" for none),
#       made once in its own run folder.  Results: its path.

proc ::xstyle::extract {c style} {
    variable net
    variable own
    variable dir
    variable kitdir
    if {![info exists net($c,$style)]} {
	set sdir [expr {$style eq {} ? "none" : [string map {( _ ) {}} $style]}]
	set net($c,$style) [::uscal::extract::cell $kitdir \
	    [dict get $own($c) twin] $c [file join $dir $sdir $c] \
	    [dict get $own($c) ports] $style]
    }
    return $net($c,$style)
}

# ::xstyle::sums --
#
#       Sums of a netlist's R and C lines: a dictionary R (ohm) and C (F)
#       over the whole netlist, Rnet and Cnet over the lines with a node of
#       net (the net itself or a node <net>.<suffix> of its network).

proc ::xstyle::sums {file net} {
    set out [dict create R 0.0 C 0.0 Rnet 0.0 Cnet 0.0]
    set re "^[string map {. \\.} $net](\\..*)?\$"
    foreach line [split [::uscal::util::readfile $file] \n] {
	set w [regexp -all -inline {\S+} $line]
	set kind [string toupper [string index [lindex $w 0] 0]]
	if {$kind ni {R C} || [llength $w] < 4} continue
	set v [lindex $w 3]
	regsub {f$} $v e-15 v
	dict set out $kind [expr {[dict get $out $kind] + $v}]
	if {[regexp $re [lindex $w 1]] || [regexp $re [lindex $w 2]]} {
	    dict set out ${kind}net [expr {[dict get $out ${kind}net] + $v}]
	}
    }
    return $out
}

# ::xstyle::measured --
#
#	The sums (see sums) of a cell's netlists in the high, nominal and
#	low style, output net Y: a dictionary hi/nom/lo -> sums.

proc ::xstyle::measured {c} {
    set out {}
    foreach s {hi nom lo} {
	variable $s
	dict set out $s [sums [extract $c [set $s]] Y]
    }
    return $out
}

# ::xstyle::order_ok --
#
#       The gate: 1 when the values of the high, nominal and low style
#       order strictly, hi > nom > lo; else 0.

proc ::xstyle::order_ok {hi nom lo} {
    expr {$hi > $nom && $nom > $lo}
}

# ::xstyle::devices --
#
#       The device lines of a netlist, with the network suffix (.t<i>) of
#       each terminal dropped, sorted.

proc ::xstyle::devices {file} {
    set out {}
    foreach line [split [::uscal::util::readfile $file] \n] {
	if {[string match {[XxMm]*} $line]} {
	    lappend out [regsub -all {\.t\d+\M} [lrange $line 1 end] {}]
	}
    }
    lsort $out
}

test xstyle-1.0 {the kit pairs each model section with the spec's style} -body {
    ::xstyle::local {
	set got [lsort -stride 2 [dict get $::xstyle::kit rc_styles]]
	list $got [expr {$got eq [lsort -stride 2 $::xstyle::spec]}]
    }
} -result {{ff ngspice(lrlc) ss ngspice(hrhc) tt ngspice()} 1}

test xstyle-1.1 {every corner's model section has a style} -body {
    ::xstyle::local {
	set missing {}
	dict for {name c} [dict get $::xstyle::kit corners] {
	    if {![dict exists $::xstyle::kit rc_styles [dict get $c section]]} {
		lappend missing $name
	    }
	}
	list [dict size [dict get $::xstyle::kit corners]] $missing
    }
} -result {16 {}}

test xstyle-2.0 {the header names the style each netlist was extracted in} -body {
    ::xstyle::local {
	lmap c $::xstyle::cells {
	    lmap s [list $::xstyle::hi $::xstyle::nom $::xstyle::lo {}] {
		::uscal::extract::style_of \
		    [::uscal::util::readfile [::xstyle::extract $c $s]]
	    }
	}
    }
} -result {{ngspice(hrhc) ngspice() ngspice(lrlc) {}}\
	   {ngspice(hrhc) ngspice() ngspice(lrlc) {}}}

test xstyle-2.1 {the .ext beside each netlist is in its style} -body {
    ::xstyle::local {
	lmap c $::xstyle::cells {
	    lmap s [list $::xstyle::hi $::xstyle::nom $::xstyle::lo] {
		set ext [file join [file dirname [::xstyle::extract $c $s]] \
			     [dict get $::xstyle::own($c) twin].ext]
		::uscal::extract::style_problem $ext $s
	    }
	}
    }
} -result {{{} {} {}} {{} {} {}}}

# No style is Magic's first, ngspice(), which the magicrc leaves: the same
# netlist to the byte but for the header line naming it.
test xstyle-2.2 {no style is ngspice(): the same netlist but for the header line} -body {
    ::xstyle::local {
	lmap c $::xstyle::cells {
	    set none [::uscal::util::readfile [::xstyle::extract $c {}]]
	    set nom [::uscal::util::readfile [::xstyle::extract $c $::xstyle::nom]]
	    set cut [regsub -line {^\* Magic extraction style ngspice\(\)\n} $nom {}]
	    list [expr {$none eq $cut}] [expr {$none ne $nom}]
	}
    }
} -result {{1 1} {1 1}}

test xstyle-2.3 {the style changes no device} -body {
    ::xstyle::local {
	lmap c $::xstyle::cells {
	    set d [::xstyle::devices [::xstyle::extract $c $::xstyle::nom]]
	    list [llength $d] \
		[expr {[::xstyle::devices [::xstyle::extract $c $::xstyle::hi]] eq $d}] \
		[expr {[::xstyle::devices [::xstyle::extract $c $::xstyle::lo]] eq $d}]
	}
    }
} -result {{2 1 1} {8 1 1}}

# For each cell: the whole netlist's R, net Y's R, the whole netlist's C,
# net Y's C (measured: hrhc/nominal 1.17 to 1.39, lrlc/nominal 0.64 to 0.90).
test xstyle-2.4 {resistance and capacitance order as hrhc > nominal > lrlc} -body {
    ::xstyle::local {
	lmap c $::xstyle::cells {
	    set v [::xstyle::measured $c]
	    lmap k {R Rnet C Cnet} {
		::xstyle::order_ok [dict get $v hi $k] [dict get $v nom $k] \
		    [dict get $v lo $k]
	    }
	}
    }
} -result {{1 1 1 1} {1 1 1 1}}

test xstyle-3.0 {a style Magic does not know is an error naming it and the cell} -body {
    ::xstyle::local {
	::uscal::extract::cell $::xstyle::kitdir sky130_fd_sc_hd__inv_1 usc_inv_1 \
	    [file join $::xstyle::dir bad] \
	    [dict get $::xstyle::own(usc_inv_1) ports] ngspice(xx)
    }
} -returnCodes error -match glob -result {extract sky130_fd_sc_hd__inv_1 as usc_inv_1:*cell sky130_fd_sc_hd__inv_1: Magic knows no extraction style "ngspice(xx)"*}

test xstyle-3.1 {the unknown style's error code} -body {
    ::xstyle::local {
	catch {
	    ::uscal::extract::cell $::xstyle::kitdir sky130_fd_sc_hd__inv_1 \
		usc_inv_1 [file join $::xstyle::dir bad] \
		[dict get $::xstyle::own(usc_inv_1) ports] ngspice(xx)
	} m o
	dict get $o -errorcode
    }
} -result {USCAL EXTRACT STYLE}

# Just past the known names: the style's name without its variant, which
# Magic finds ambiguous and would leave the old style in force.
test xstyle-3.2 {a style named only in part is an error} -body {
    ::xstyle::local {
	::uscal::extract::cell $::xstyle::kitdir sky130_fd_sc_hd__inv_1 usc_inv_1 \
	    [file join $::xstyle::dir part] \
	    [dict get $::xstyle::own(usc_inv_1) ports] ngspice
    }
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1*no extraction style "ngspice" (styles:*ngspice(hrhc)*}

# Just inside: a style the tech file has but the kit pairs with no section.
test xstyle-3.3 {a known style outside the kit's pairs passes} -body {
    ::xstyle::local {
	set f [::uscal::extract::cell $::xstyle::kitdir sky130_fd_sc_hd__inv_1 \
		   usc_inv_1 [file join $::xstyle::dir lrhc] \
		   [dict get $::xstyle::own(usc_inv_1) ports] ngspice(lrhc)]
	::uscal::extract::style_of [::uscal::util::readfile $f]
    }
} -result {ngspice(lrhc)}

# The order gate fed inv_1's measured values in the three wrong orders.
test xstyle-4.0 {order gate: swapped measured values fail} -body {
    ::xstyle::local {
	set v [::xstyle::measured usc_inv_1]
	lmap k {R Rnet C Cnet} {
	    lmap order {{lo nom hi} {nom hi lo} {hi lo nom}} {
		::xstyle::order_ok {*}[lmap s $order {dict get $v $s $k}]
	    }
	}
    }
} -result {{0 0 0} {0 0 0} {0 0 0} {0 0 0}}

test xstyle-4.1 {order gate: equal values just past the limit fail} -body {
    ::xstyle::local {
	list [::xstyle::order_ok 392.23 392.23 252.09] \
	    [::xstyle::order_ok 545.61 392.23 392.23] \
	    [::xstyle::order_ok 392.23 392.23 392.23]
    }
} -result {0 0 0}

test xstyle-4.2 {order gate: values barely ordered just inside pass} -body {
    ::xstyle::local {
	list [::xstyle::order_ok 392.230001 392.23 392.229999] \
	    [::xstyle::order_ok 0.3889001e-15 0.3889e-15 0.3888999e-15]
    }
} -result {1 1}

test xstyle-4.3 {style gate: a .ext in the style asked for passes} -body {
    ::xstyle::local {
	::uscal::extract::style_problem [file join $::xstyle::cases hrhc.ext] \
	    ngspice(hrhc)
    }
} -result {}

test xstyle-4.4 {style gate: a .ext in a neighbouring style fails, naming both} -body {
    ::xstyle::local {
	set f [file join $::xstyle::cases hrhc.ext]
	list [::uscal::extract::style_problem $f ngspice(hrlc)] \
	    [::uscal::extract::style_problem $f ngspice()]
    }
} -match glob -result {{*hrhc.ext: extracted in style "ngspice(hrhc)", not in the style "ngspice(hrlc)" asked for}\
		       {*hrhc.ext: extracted in style "ngspice(hrhc)", not in the style "ngspice()" asked for}}

test xstyle-4.5 {style gate: a .ext without a style line fails} -body {
    ::xstyle::local {
	::uscal::extract::style_problem [file join $::xstyle::cases nostyle.ext] \
	    ngspice(hrhc)
    }
} -match glob -result {*nostyle.ext: no style line (style "ngspice(hrhc)" asked for)}

test xstyle-4.6 {style_of reads the header only} -body {
    ::xstyle::local {
	set line "* Magic extraction style ngspice(hrhc)"
	list [::uscal::extract::style_of "* usc_x\n$line\n.subckt usc_x A\n.ends usc_x\n"] \
	    [::uscal::extract::style_of "* usc_x\n.subckt usc_x A\n$line\n.ends usc_x\n"]
    }
} -result {ngspice(hrhc) {}}

cleanupTests
