* USCAL delay and transition deck (templates/cell_arcs.sp)
* cell {{CELL}}, corners {{CORNER}}: {{NARCS}} arcs, {{NPOINTS}} grid points in all
*
* Each input pin has a source of its own and each output a load; every
* grid point of every arc sets them with `alter' (templates/input_point.sp,
* load_point.sp) and runs two transients in the .control loop below
* (templates/delay_point.sp), so the models load and the circuit is built
* once per cell: the related input rises from 0 to vdd at t0, from the
* circuit's DC state with it low, then falls from vdd to 0, from the DC
* state with it high; each side input stays at its level.  Input ramps are
* linear, 0-100 % over {{RAMP_SCALE}} times the table's
* input_net_transition.
*
* Copies: {{COPIES}}.  Each netlist of the cell (plain, extracted ...)
* is a copy of its own, its subcircuit named with the copy's suffix when
* there are several, with its own sources, loads, nodes and measures
* (their names end in the suffix); every copy sees the same edges in the
* same transients, so the models load once for all of them.
*
* Beside the grid points, each corner may have: one DC operating point
* per input state for the leakage (templates/leakage_state.sp), each
* input toggled where no output follows it for its internal energy
* (input_energy.sp), and a bisection on each arc's load for
* max_capacitance (maxcap_search.sp).
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
.temp {{TEMP}}
.param vdd={{VDD}}

{{NETLIST}}

Vvdd vdd 0 {vdd}
* each copy's supply through a source of its own (its current is the
* copy's alone: the energies and the leakage)
{{SUPPLIES}}
* inputs, each with its own source (its charge gives the pin capacitance)
{{INPUTS}}
* load on every output
{{LOADS}}

{{INSTANCES}}

.control
set num_threads=1
save {{SAVES}}
{{POINTS}}
* ngspice's own transient time, summed over this process's points
rusage trantime
echo "@@done"
.endc
.end
