# kits/sky130A/kit.tcl -- the SkyWater 130 nm kit as USCAL sees it.
#
# Read by uscal::kit::load in a safe interpreter; paths may use
# $PDK_ROOT.  Supply, temperature, thresholds, units and operating
# conditions of each corner are not written here: they are read from the
# header of the corner's shipped Liberty.

description "SkyWater sky130A, high-density twins (sky130_fd_sc_hd)"

# ngspice: model library and the init file placed in every run folder.
models    {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
spiceinit {$PDK_ROOT/sky130A/libs.tech/combined/spinit}

# The twins' library, layout and netlists.
twin_prefix sky130_fd_sc_hd__
twin_layout {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag}
magicrc     {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}

# corner NAME MODEL_SECTION SHIPPED_LIBERTY
corner tt_025C_1v80 tt \
    {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}

default_corner tt_025C_1v80
default_cells  {usc_inv_1}

# Stimulus: input ramps are linear; every edge lasts long enough for the
# output to settle: 2 ramps + settle_base + settle_per_pf * load.  The
# run checks that it did (settle_tolerance of the supply).
settle_base      0.2e-9
settle_per_pf    30e-9
settle_tolerance 0.02
time_step        1e-12
# Pin capacitance: charge drawn from the input source over one edge, at
# this input_net_transition (ns) and load (pF).
cap_slew 0.0531329
cap_load 0.0035653
