# Input stimulus: linear ramp against a driver stage

usc_inv_1, arc A -> Y, kit sky130A corner tt_025C_1v80, the twin's 7x7 grid.  Written by `tclsh reports/stimulus.tcl`: 64 s wall time, 4 ngspice processes started (runs found in the cache are not run again), at most 2 at once.

## What the shipped header says of the stimulus

- `driver_model : "ramp"`
- `normalized_driver_waveform`, `driver_waveform_name : "ramp"`: normalized voltages 0.0, 0.5, 1.0; at input_net_transition 0.01 ns the times are 0.0, 0.0083333333, 0.016666667 ns.  Over its 8 rows (index_1 0.01 to 1.5 ns) the time to full swing is 1.6667 to 1.6667 times the transition (1 / (upper - lower slew threshold) = 1.6667) and every point lies within 2.4e-08 of the straight line: a linear ramp, 0-100 % over slew / (upper - lower).
- cell sky130_fd_sc_hd__inv_1: `driver_waveform_rise : "ramp"`
- cell sky130_fd_sc_hd__inv_1: `driver_waveform_fall : "ramp"`
- (all from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`)

## Set-up

- Models: the kit's `models` entry, section `tt`, with its `spiceinit` as `.spiceinit`; vdd 1.8 V, 25 C, thresholds and slew derate (1) from the header (`::uscal::kit::conditions`).
- Netlists: plain `cells/sky130A/usc_inv_1.sp`; extracted: the twin's layout through `::uscal::extract::cell` (parasitic resistance and capacitance, each device's sa/sb/sd from the layout).
- Ramp: `::uscal::deck::cell`, as `bin/uscal char` runs it (0-100 % over slew * derate / (upper - lower threshold)).
- Driver: an inverter of 8 fingers of usc_inv_1's own devices (`templates/driver_stage.sp`), its input a 16.7 ps 0-100 % ramp (the smallest index slew's).  Its output capacitor is bisected, 16 steps on ln C over [1e-18, 8e-12] F, per index slew and edge, with the cell's output at the kit's cap_load 0.0035653 pF (`templates/driver_cal.sp`); it met each index within 0.01 %.  Over the grid (`templates/driver_point.sp`) A's transition then differs from the index by at most 2.3 % (plain) and 0.7 % (extracted): the cell's input charge changes with its load.

## Calibrated driver capacitances (fF)

| input_net_transition (ns) | plain, A rising | plain, A falling | extracted, A rising | extracted, A falling |
|---|---|---|---|---|
| 0.01 | 1.990 | 15.331 | 1.557 | 15.025 |
| 0.0230506 | 13.225 | 43.627 | 12.874 | 43.321 |
| 0.0531329 | 39.125 | 108.857 | 38.813 | 108.567 |
| 0.122474 | 98.864 | 259.261 | 98.577 | 258.947 |
| 0.282311 | 237.008 | 605.901 | 236.549 | 605.607 |
| 0.650743 | 555.646 | 1405.060 | 555.107 | 1404.720 |
| 1.5 | 1289.770 | 3248.030 | 1289.460 | 3247.250 |

## Errors against the twin's tables (median / worst absolute, %)

| netlist | stimulus | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| plain | ramp | 2.5 / 28.9 | 13.0 / 160.6 | 5.7 / 38.1 | 13.0 / 44.0 |
| plain | driver | 4.4 / 23.0 | 10.4 / 146.0 | 5.8 / 34.7 | 12.5 / 31.7 |
| extracted | ramp | 9.2 / 15.5 | 2.4 / 31.2 | 9.4 / 21.1 | 2.8 / 6.6 |
| extracted | driver | 11.7 / 17.4 | 3.4 / 20.6 | 10.4 / 32.0 | 3.8 / 25.3 |

## Where the two stimuli differ by more than 3 % of the twin's value

Bias: the median signed error of the ramp at the points where the stimuli differ by less (the netlist's own offset there, which no stimulus explains).  Closer: smaller absolute error against the twin; once the bias is removed: smaller absolute difference from the bias.

| netlist | table | points | ramp closer | driver closer | bias (%) | ramp closer, bias removed | driver closer, bias removed |
|---|---|---|---|---|---|---|---|
| plain | cell_rise | 19 | 10 | 9 | -1.9 | 11 | 8 |
| plain | cell_fall | 24 | 0 | 24 | -15.4 | 17 | 7 |
| plain | rise_transition | 15 | 5 | 10 | -6.5 | 10 | 5 |
| plain | fall_transition | 25 | 5 | 20 | -12.8 | 16 | 9 |
| extracted | cell_rise | 22 | 22 | 0 | +9.9 | 17 | 5 |
| extracted | cell_fall | 24 | 18 | 6 | -2.8 | 22 | 2 |
| extracted | rise_transition | 18 | 18 | 0 | +9.8 | 10 | 8 |
| extracted | fall_transition | 27 | 21 | 6 | -3.7 | 22 | 5 |

## cell_fall at input_net_transition 1.5 ns (ns)

| netlist | load (pF) | ours, ramp | ours, driver | twin |
|---|---|---|---|---|
| plain | 0.0005 | -0.0192 | -0.0146 | 0.0317 |
| plain | 0.00133517 | 0.0149 | 0.0186 | 0.0591 |
| extracted | 0.0005 | 0.0219 | 0.0252 | 0.0317 |
| extracted | 0.00133517 | 0.0494 | 0.0520 | 0.0591 |

## Verdict

Averaged over the four tables, the median error against the twin is 8.5 % (ramp) and 8.3 % (driver) on the plain netlist, 5.9 % and 7.3 % on the extracted one: the linear ramp is ahead by 0.6 percentage points on average. Where the two differ by more than 3 % of the twin's value (174 of 392 table points), the ramp is the closer at 99 and the driver stage at 75; once each table's bias (its error where the stimuli agree) is removed, the ramp is the closer at 125 and the driver stage at 49. Verdict: the linear ramp agrees better with the twin's tables, by 0.6 points of median error and at 125 of 174 differing points in shape. At 1.5 ns and 0.0005 pF the extracted cell_fall is 0.0219 ns (ramp) and 0.0252 ns (driver) against the twin's 0.0317 ns: the stimulus moves it by less than either misses the twin. The shipped header names `driver_model "ramp"` and a linear `normalized_driver_waveform`: they declare that the kit's tables were made with a linear ramp at the cell's input, the stimulus the project uses.
