# extract_style.tcl --
#
#	The Magic extraction style of an extracted netlist, for extract.tcl.
#	A kit's tech file may hold several styles (variants) of one
#	extraction that differ in the resistance and capacitance per unit
#	(sky130A: ngspice() nominal, ngspice(hrhc) high R and C,
#	ngspice(lrlc) low, ...); the kit names the one for each model
#	section (rc_style in kits/<kit>/kit.tcl) and ::uscal::extract::cell
#	extracts in it:
#
#	    style_problem  a .ext file was written in the style asked for
#	    style_of       the style a netlist names in its header comment

namespace eval ::uscal::extract {}

# ::uscal::extract::style_problem --
#
#	Checks that a .ext file was written in the extraction style asked
#	for: its "style" line names that style.
#
# Arguments:
#	extfile	the .ext file
#	style	the style asked for, e.g. ngspice(hrhc)
#
# Results:
#	"" when it was; else the problem, naming the file and both styles
#	(or saying the file has no style line).

proc ::uscal::extract::style_problem {extfile style} {
    set took {}
    foreach line [split [::uscal::util::readfile $extfile] \n] {
	if {[regexp {^style\s+(\S+)\s*$} $line -> took]} {
	    break
	}
    }
    if {$took eq {}} {
	return "$extfile: no style line (style \"$style\" asked for)"
    }
    if {$took ne $style} {
	return "$extfile: extracted in style \"$took\", not in the style\
	    \"$style\" asked for"
    }
    return {}
}

# ::uscal::extract::style_of --
#
#	The extraction style a netlist of ::uscal::extract::cell names in
#	its header comment.
#
# Arguments:
#	text	the netlist's text
#
# Results:
#	The style, or "" when the header names none (a netlist extracted
#	in the style Magic's rc file leaves).

proc ::uscal::extract::style_of {text} {
    foreach line [split $text \n] {
	if {![string match {\**} $line]} {
	    break
	}
	if {[regexp {^\* Magic extraction style (\S+)\s*$} $line -> s]} {
	    return $s
	}
    }
    return {}
}
