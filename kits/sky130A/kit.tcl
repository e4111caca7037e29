# kits/sky130A/kit.tcl -- the SkyWater 130 nm kit as USCAL sees it.
#
# Read by uscal::kit::load in a safe interpreter; paths may use
# $PDK_ROOT.  Supply, temperature, thresholds, units and operating
# conditions of each corner are not written here: they are read from the
# header of the corner's shipped Liberty.

description "SkyWater sky130A, high-density twins (sky130_fd_sc_hd)"

# ngspice: the kit's documented model entry and the init file placed in
# every run folder.  (libs.tech/combined loads four times faster but
# misses the shipped tables by up to 31 % at ff; see the README.)
models    {$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice}
spiceinit {$PDK_ROOT/sky130A/libs.tech/ngspice/spinit}

# The twins' library, layout and netlists.
twin_prefix sky130_fd_sc_hd__
twin_layout {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag}
twin_cdl    {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl}
twin_lef    {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}
# The device subcircuits' prefix in the models: the CDL writes nfet_01v8
# for the model sky130_fd_pr__nfet_01v8.
device_prefix sky130_fd_pr__
magicrc     {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}

# Every corner for which the kit ships an hd NLDM Liberty:
#     corner NAME MODEL_SECTION SHIPPED_LIBERTY
# The model section is the process of the name (tests/kit.test checks
# it); supply and temperature are read from the file's header.
set lib {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__}
corner ff_100C_1v65 ff ${lib}ff_100C_1v65.lib
corner ff_100C_1v95 ff ${lib}ff_100C_1v95.lib
corner ff_n40C_1v56 ff ${lib}ff_n40C_1v56.lib
corner ff_n40C_1v65 ff ${lib}ff_n40C_1v65.lib
corner ff_n40C_1v76 ff ${lib}ff_n40C_1v76.lib
corner ff_n40C_1v95 ff ${lib}ff_n40C_1v95.lib
corner ss_100C_1v40 ss ${lib}ss_100C_1v40.lib
corner ss_100C_1v60 ss ${lib}ss_100C_1v60.lib
corner ss_n40C_1v28 ss ${lib}ss_n40C_1v28.lib
corner ss_n40C_1v35 ss ${lib}ss_n40C_1v35.lib
corner ss_n40C_1v40 ss ${lib}ss_n40C_1v40.lib
corner ss_n40C_1v44 ss ${lib}ss_n40C_1v44.lib
corner ss_n40C_1v60 ss ${lib}ss_n40C_1v60.lib
corner ss_n40C_1v76 ss ${lib}ss_n40C_1v76.lib
corner tt_025C_1v80 tt ${lib}tt_025C_1v80.lib
corner tt_100C_1v80 tt ${lib}tt_100C_1v80.lib

# Magic's extraction style for the extracted netlists at each model
# section: high R and C with ss, low with ff, nominal with tt.
#     rc_style MODEL_SECTION MAGIC_EXTRACT_STYLE
rc_style tt ngspice()
rc_style ff ngspice(lrlc)
rc_style ss ngspice(hrhc)

default_corner tt_025C_1v80
default_cells  {usc_inv_1 usc_inv_4 usc_nand2_2 usc_a22oi_1 usc_mux2i_1 usc_xor2_1}

# Stimulus: input ramps are linear; every edge lasts long enough for the
# output to settle: 2 ramps + settle_base + settle_at_max_load * (load /
# the largest load of the arc's grid).  The run checks that it did
# (settle_tolerance of the supply); where it did not, the edge is run
# again with a window whose settle time is settle_growth times longer,
# at most settle_retries times (the slow corners: ss at -40 C and 1.28 V
# needs about 16 times tt's window at the largest loads).  The transient's
# largest step is the settle time over settle_steps, within time_step
# and time_step_max (s): 2 ps at the smallest loads, 26 ps at the largest
# (against 0.5 ps steps: tables within 0.18 %, 2.1 ps, at the largest
# loads and 0.27 ps at the smallest).
settle_base        0.5e-9
settle_at_max_load 6e-9
settle_tolerance   0.02
settle_retries     2
settle_growth      4
settle_steps       250
time_step          0.5e-12
time_step_max      50e-12
# Pin capacitance: the charge the input's source delivers between its
# slew thresholds, at this grid point of the pin's first arc, given by
# index positions (from 0) in the twin's index_1 and index_2.
cap_point {2 2}
# Leakage: each input state's DC operating point runs with gmin and
# abstol at leakage_gmin (A, S): ngspice's defaults, spice_gmin and
# spice_abstol, which the transients keep, add some 3.6 pA at 1.8 V and
# swamp the cells' leakage (on usc_nand2_2, tt, 1.8 V: 1e-15 is within
# 1 to 7 % of 1e-18, which is within 0.03 % of 1e-21).
leakage_gmin 1e-18
spice_gmin   1e-12
spice_abstol 1e-12
# max_capacitance: bisection on the logarithm of the load, at an input
# slew of the related pin's max_transition, from the grid's smallest
# load to max_cap_span times the load at which the twin's own table
# reaches default_max_transition at that slew (char::cap_guess; at the
# scale command's sample corners the target's table, so the search
# reaches far below it), in as many steps as leave the last interval
# max_cap_resolution wide (11 on the tt grids).  A limit outside the
# search is an error.
max_cap_span       2
max_cap_resolution 0.005
