# kits/sky130A/bounds.tcl -- wider bounds on the reference proof's median.
#
# Read by uscal::kit::load beside kit.tcl (uscal::kit::read_bounds).  The
# statement's bound on a cell's median error per arc class against the
# twins' shipped tables is 25 % (plain netlists) and 10 % (extracted); a
# wider one is one figure for a class of arcs at a named group of corners
# (a model section), at most twice the statement's, with its measured
# reason and the report and command that measured it.  A plain class is
# never widened: the statement's 25 % already allows for the plain
# netlists' missing parasitics.

wide_bound {
    section ss
    variant extracted
    classes {cell_rise rise_transition}
    bound   0.20
    reason  {Rising outputs of the extracted netlists at the ss corners,
	measured by make corners (its signed cell_rise medians): the plain
	usc_inv_1's signed median cell_rise error moves from -2.3 % at
	tt_025C_1v80 to +0.3 to +4.5 % at the eight ss corners, and the
	high-RC extraction Magic gives for ss (ngspice(hrhc): 1.19 times
	the resistance and 1.17 to 1.19 times the capacitance of the
	nominal style, extract_style.test) adds 12.2 to 15.4 points to it
	there, where the nominal extraction adds 10.9 and 11.4 at the two
	tt corners.  The extracted usc_inv_1's cell_rise median is 12.8 to
	16.7 % over the eight ss corners, its rise_transition 14.1 to
	19.3 %.  Falling outputs at ss are not widened.}
    report  reports/corners.md
    command {make corners}
}
