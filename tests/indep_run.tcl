# indep_run.tcl --
#
#	What the hand-written decks of the independent check include
#	(tests/cases/indep/usc_<cell>.sp, see indep_check.tcl), and the
#	parser of what ngspice printed for them.  Nothing here fills or
#	changes a deck: the project's runner (runner.tcl) runs each one as
#	it is, in a folder of its own with the files it includes (models.sp,
#	cell.sp, cell_x.sp), cached under the SHA-256 of the deck and those
#	files.

namespace eval ::uscal::indep {}

# ::uscal::indep::model_line --
#
#	The text of models.sp: the sky130A kit's documented ngspice entry,
#	section tt, with $PDK_ROOT expanded now.  Errors: PDK_ROOT unset.

proc ::uscal::indep::model_line {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
	return -code error "independent decks: PDK_ROOT is not set"
    }
    return ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice\" tt\n"
}

# ::uscal::indep::rename_subckt --
#
#	A netlist text with its .subckt NAME (and .ends NAME) renamed to
#	NEW.  Errors: no ".subckt NAME" in the text, naming what.

proc ::uscal::indep::rename_subckt {text name new what} {
    set n [regsub -line -nocase "^(\\s*\\.subckt\\s+)${name}(\\s)" $text "\\1$new\\2" text]
    if {$n != 1} {
	return -code error "$what: expected one .subckt $name, found $n"
    }
    regsub -line -nocase "^(\\s*\\.ends)\\s+${name}\\s*\$" $text "\\1 $new" text
    return $text
}

# ::uscal::indep::parse --
#
#	The measures ngspice printed: {values {name value ...} failures
#	{line ...}}, names in lower case.  A failed measure prints no
#	"name = value" line; the lines that say why are kept.  A "name ="
#	line whose value is no number (cut mid-number, "failed", nothing)
#	is kept as a failure too, the line quoted: it names the measure
#	that could not be read.

proc ::uscal::indep::parse {text} {
    set values {}
    set failures {}
    foreach line [split $text \n] {
	if {[regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} {
	    if {[string is double -strict $value]} {
		dict set values [string tolower $name] $value
	    } else {
		lappend failures "unreadable line \"[string trim $line]\""
	    }
	} elseif {[regexp -nocase {meas.*(fail|error)|out of interval|not found} $line]} {
	    lappend failures [string trim $line]
	}
    }
    dict create values $values failures $failures
}
