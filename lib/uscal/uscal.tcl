# uscal.tcl --
#
#	Entry point of the USCAL package: standard-cell characterisation with
#	ngspice, Liberty reading and writing.  Each concern lives in its own
#	file beside this one; this file only loads them in order:
#
#	    util.tcl        file i/o, template filling, statistics
#	    liberty.tcl     Liberty tree: parse, write, edit, tables (liberty_*.tcl)
#	    lint.tcl        what OpenSTA does not say about a Liberty
#	                    (lint_names, lint_cell, lint_table, lint_arcs,
#	                    lint_sdf .tcl)
#	    kit.tcl         process kits and their shipped headers
#	    corner.tcl      corners: shipped, lists, off-grid supply and temperature
#	    twin.tcl        what is read from the twins' views: CDL, LEF, Magic
#	    twin_stress.tcl netlists against their twin's CDL: stress, compare
#	    twin_magic.tcl  the Magic view, .ext file and tech file of a twin
#	    twin_geometry.tcl  sa, sb, sd of each transistor from the layout
#	    twin_extracted.tcl the layout's sa, sb, sd in an extracted netlist
#	    cells.tcl       the project's cell netlists
#	    schematic.tcl   a twin's schematic (the kit's CDL) as a netlist
#	    function.tcl    Liberty function syntax: parse, value, truth table
#	    arcs.tcl        timing arcs and timing groups from Liberty functions
#	    deck.tcl        ngspice decks from templates/
#	    runner.tcl      ngspice processes, run folders, cache, progress,
#	                    launcher (runner_key.tcl: the cache key)
#	    measure.tcl     .measure results into tables
#	    char.tcl        characterisation of cells at corners
#	    char_run.tcl    the char command: corners, variants, files, report
#	    libbuild.tcl    the Liberty tree of characterised cells
#	    reference.tcl   errors against the twins' shipped tables; layout check
#	    extract.tcl     layout extraction of the twins with Magic
#	                    (extract_rc.tcl: the resistance network;
#	                    extract_style.tcl: the RC style of a netlist)
#	    verify.tcl      playback of a Liberty against ngspice
#	    sta.tcl         OpenSTA runs: reading checks and path delays
#	    path.tcl        a circuit of cells: netlists for ngspice and STA
#	    synth.tcl       Yosys mapping onto a written library
#	                    (synth_size.tcl: drive sizing and areas)
#	    report.tcl      report.md
#	    design.tcl      Latin hypercubes and the unit cube (scale)
#	    linsolve.tcl    small dense linear solves
#	    mls.tcl         the moving-least-squares predictor
#	    crossval.tcl    leave-one-out cross-validation
#	    resample.tcl    the next experiment's region (eq. 10)
#	    scale.tcl       the sequential experiment over (V, T)
#	    scale_run.tcl   the scale command (scale_report.tcl: scale.md)
#	    holdout.tcl     a predicted library against a direct one
#	    scale_proof.tcl the hold-out proof of scale
#	    cli.tcl         bin/uscal's command line: option tables, parser,
#	                    help

package require Tcl 8.6

namespace eval ::uscal {
    # The project root: two levels above this file (lib/uscal/).
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach ::uscal::f {
    util.tcl liberty.tcl lint.tcl kit.tcl corner.tcl twin.tcl twin_stress.tcl
    twin_magic.tcl twin_geometry.tcl twin_extracted.tcl cells.tcl
    schematic.tcl function.tcl arcs.tcl deck.tcl runner.tcl measure.tcl
    char.tcl char_run.tcl libbuild.tcl reference.tcl extract.tcl verify.tcl sta.tcl
    path.tcl synth.tcl report.tcl design.tcl linsolve.tcl mls.tcl crossval.tcl
    resample.tcl scale.tcl scale_run.tcl scale_report.tcl holdout.tcl scale_proof.tcl cli.tcl
} {
    source [file join [file dirname [info script]] $::uscal::f]
}
unset ::uscal::f

package provide uscal 0.1
