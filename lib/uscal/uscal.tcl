# uscal.tcl --
#
#	Entry point of the USCAL package: standard-cell characterisation with
#	ngspice, Liberty reading and writing.  Each concern lives in its own
#	file beside this one; this file only loads them in order:
#
#	    util.tcl        file i/o, template filling, statistics
#	    liberty.tcl     Liberty tree: parse, write, edit (liberty_*.tcl)
#	    lint.tcl        what OpenSTA does not say about a Liberty
#	    kit.tcl         process kits and their shipped headers
#	    cells.tcl       the project's cell netlists
#	    function.tcl    Liberty function syntax: parse, value, truth table
#	    arcs.tcl        timing arcs from Liberty functions
#	    deck.tcl        ngspice decks from templates/
#	    runner.tcl      ngspice processes, run folders, cache
#	    measure.tcl     .measure results into tables
#	    char.tcl        characterisation of cells at a corner
#	    libbuild.tcl    the Liberty tree of characterised cells
#	    reference.tcl   errors against the twins' shipped tables
#	    extract.tcl     layout extraction of the twins with Magic
#	    verify.tcl      playback of a Liberty against ngspice
#	    sta.tcl         OpenSTA runs: reading checks and path delays
#	    path.tcl        a path of cells: netlists for ngspice and STA
#	    synth.tcl       Yosys mapping onto a written library
#	    report.tcl      report.md

package require Tcl 8.6

namespace eval ::uscal {
    # The project root: two levels above this file (lib/uscal/).
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach ::uscal::f {
    util.tcl liberty.tcl lint.tcl kit.tcl cells.tcl function.tcl arcs.tcl deck.tcl
    runner.tcl measure.tcl char.tcl libbuild.tcl reference.tcl extract.tcl
    verify.tcl sta.tcl path.tcl synth.tcl report.tcl
} {
    source [file join [file dirname [info script]] $::uscal::f]
}
unset ::uscal::f

package provide uscal 0.1
