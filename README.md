# USCAL

A Tcl toolkit that characterises standard cells with ngspice and writes
Liberty that OpenSTA and Yosys read.  Statement of work: `STATEMENT.md`
of the client (kept beside the repository in `shared/`); figures not yet
met: [`FIGURES.md`](FIGURES.md).

## The two commands

On a fresh machine with the process kits under `$PDK_ROOT`:

    make          # characterise the default cells at the default kit's typical corner into build/
    make check    # run the tests; the last line is "N passed, N failed"

Both first run `.ci/deps`, which installs from Debian's packages whatever
is missing (tclsh 8.6, tcllib, ngspice, Yosys, Magic) and checks that
OpenSTA (`sta`) is on `PATH` and `PDK_ROOT` is set.  CI (`.ci/run`) prints
`FIGURES.md` and then runs `make check` with an empty ngspice cache.

`make` characterises the six combinational cells of the statement's set
(`usc_inv_1`, `usc_inv_4`, `usc_nand2_2`, `usc_a22oi_1`, `usc_mux2i_1`,
`usc_xor2_1`) and writes into `build/`:

- `uscal_sky130A_tt_025C_1v80.lib`: the project's own cells (plain
  netlists from `cells/sky130A/`);
- `uscal_sky130A_tt_025C_1v80_extracted.lib`: the same cells with the
  netlists Magic extracts from the twins' layouts (see below);
- `report.md`: ngspice processes and points, wall time, and the
  reference proof: per cell and arc class (rising and falling output,
  delay and transition) the median and worst error against the twins'
  tables in the kit's shipped Liberty, with a histogram per class, and
  the same per arc and table.

and prints the verdict table of the reference proof.

## The command

    bin/uscal help
    bin/uscal char --kit sky130A --corner tt_025C_1v80 --cells usc_inv_1,usc_nand2_2 --out DIR [--jobs N] [--variants plain,extracted]
    bin/uscal lint FILE.lib ...
    bin/uscal roundtrip FILE.lib [--out FILE]
    bin/uscal subset FILE.lib --cells a,b --out FILE
    bin/uscal merge A.lib B.lib --out FILE

Every subcommand takes `--help`.  ngspice results are cached under the
SHA-256 of the deck text in `$USCAL_CACHE` (default `~/.cache/uscal`).

## Layout

| folder | what |
|---|---|
| `lib/uscal/` | the Tcl package, one file per concern (`uscal.tcl` lists them) |
| `templates/` | ngspice deck templates and the path netlist template |
| `cells/<kit>/` | one netlist per project cell, with `*@` lines for pins and function |
| `kits/<kit>/` | kit description (`kit.tcl`) and the Magic extraction script |
| `sta/` | OpenSTA scripts |
| `synth/` | Yosys scripts: mapping, drive sizing and `stat -liberty`, equivalence proof |
| `reports/` | short measurements behind the choices below, and the scripts that make them |
| `tests/` | tcltest files, run by `tests/all.tcl`; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |

## The cells

Each netlist in `cells/sky130A/` is written by the project from
`sky130_fd_pr` devices, sized like its twin in `sky130_fd_sc_hd`: the
twin's device kinds, widths and lengths, one line per finger, its
stacking order (which transistor of a series stack sits at the output)
and, on every device, the stress parameters `sa`, `sb`, `sd` of the
twin's CDL device it stands for.  The area of each cell is the twin's
`SIZE` in the kit's LEF (checked against its Magic view's box).

| cell | twin | nfet / hvt pfet fingers | area (um2) |
|---|---|---|---|
| usc_inv_1 | sky130_fd_sc_hd__inv_1 | 1 / 1 | 3.7536 |
| usc_inv_4 | sky130_fd_sc_hd__inv_4 | 4 / 4 | 6.256 |
| usc_nand2_2 | sky130_fd_sc_hd__nand2_2 | 4 / 4 | 6.256 |
| usc_a22oi_1 | sky130_fd_sc_hd__a22oi_1 | 4 / 4 | 7.5072 |
| usc_mux2i_1 | sky130_fd_sc_hd__mux2i_1 | 5 / 5 | 10.0096 |
| usc_xor2_1 | sky130_fd_sc_hd__xor2_1 | 5 / 5 | 8.7584 |

The plain netlists time as the twins' schematics do: the plain library,
played back against the kit's CDL of each twin (read at run time,
`schematic.tcl`), agrees at every checked point.

## Models

The kit's documented ngspice entry, `libs.tech/ngspice/sky130.lib.spice`
with its `spinit`, section `tt`.  It loads in 17.5 s (the `combined`
entry in 4.7 s), so each ngspice process covers every arc of one cell and
variant.  Measured with hand-written decks on the extracted `usc_inv_1`
(issue 5's measurement; median error against the shipped tables,
cell_rise / cell_fall / rise_transition / fall_transition):

| models, device parameters | tt_025C_1v80 | ff_n40C_1v95 | ss_100C_1v60 |
|---|---|---|---|
| `combined`, no stress parameters | 25.8 / 3.9 / 29.6 / 3.2 % | | |
| `combined`, CDL stress parameters | 9.6 / 2.6 / 13.2 / 1.7 % | 18.4 / 8.2 / 31.3 / 2.3 % | 1.9 / 15.2 / 2.7 / 13.5 % |
| documented entry, CDL stress parameters | 2.0 / 7.7 / 0.9 / 6.3 % | 1.5 / 8.5 / 1.9 / 5.4 % | 9.4 / 6.6 / 8.9 / 9.9 % |

## The extracted variant

Magic extracts each twin's layout (`kits/sky130A/extract.tcl`): junction
areas and perimeters, every parasitic capacitance, and the resistance of
the wiring and contacts (`extresist`; the capacitances are written from
Magic's `.ext` file, since `ext2spice extresist on` counts a net's
coupling capacitance twice).  Magic writes no stress parameters: each
device gets `sa`, `sb` and `sd` measured from the layout itself (the
distance from each side of its gate to the end of its diffusion, and to
the next gate), since a finger inside a diffusion strip sits farther from
the trench edge than the CDL's single value says.  Measured on all six
cells (`bin/uscal char --variants extracted`), arc classes outside the
10 % bound against the shipped tables:

| extracted netlist | classes outside 10 % (of 24) | worst class median |
|---|---|---|
| CDL stress parameters, no resistance | 12 | 16.4 % (inv_4 cell_rise) |
| layout stress parameters, no resistance | 6 | 17.5 % (mux2i_1 fall_transition) |
| layout stress parameters and resistance (what `make` writes) | 0 | 9.4 % (inv_1 rise_transition) |

The large resistances are the kit's contacts on p-diffusion (585 ohm a
contact): without them every pull-up was too fast.

## How a table is made

For every output and every related input, every state of the other
inputs in which the output follows the related input is an arc
(`arcs.tcl`): three per input of `a22oi_1`, both senses of each input of
`xor2_1` and of `mux2i_1`'s select.  One ngspice process per cell and
variant builds the circuit once and loops over every arc and grid point
in a `.control` block, setting the sources and the load with `alter`
(no `reset`, which re-builds the circuit: 0.16 s a point).  Each grid
point is two transients: the related input rises, from the circuit's DC
state with it low, and falls, from the DC state with it high; a node
left floating by an earlier edge (a22oi's pull-up node between its A and
B pfets) would otherwise make the delay depend on the stimulus's
history.  The related input is a linear ramp whose transition between
the shipped header's slew thresholds, derated by
`slew_derate_from_library`, is the table's `input_net_transition`; each
edge lasts two ramps, 0.5 ns and a settle time that grows with the
load's share of the grid's largest load, and the transient's step is a fiftieth of
the ramp or of that settle time, from 0.5 ps to 2 ps (results changed by
at most 0.2 ps at finer steps).  Delays are measured at the header's
input and output thresholds, transitions between its slew thresholds
divided by `slew_derate_from_library`.  An output that has not settled
within 2 % of the rail at the end of its edge, or a measure that fails,
is an error naming cell, arc and point.  The index values are those of
the twin's table in the shipped Liberty; the pin capacitance is the
charge the input source delivers over an edge.

**The stimulus.**  The linear ramp against the input driven through a
driver stage (an inverter whose load is bisected per slew and edge until
the transition at the input is the table's), on `usc_inv_1`: median
error against the twin, averaged over the four tables, 8.5 % (ramp) and
8.3 % (driver) plain, 5.9 % and 7.3 % extracted; where the two differ by
more than 3 % of the twin's value, once each table's offset is removed,
the ramp's shape is the closer at 125 of 174 points.  The shipped header says its tables were made with a
ramp (`driver_model : "ramp"`, a linear `normalized_driver_waveform`).
The project keeps the linear ramp.  The negative `cell_fall` of the plain
inverter at 1.5 ns and the smallest load (-0.019 ns, the twin +0.032 ns)
is the netlist's, not the stimulus's: the driver stage gives -0.015 ns,
the extracted netlist +0.022 ns (ramp) and +0.025 ns (driver).  Measured by `make stimulus`
(`reports/stimulus.md`).

**Timing groups.**  Where a related input has more than one sensitising
state, each state gets a conditional timing group with its `when` and
the same condition as `sdf_cond`; every related pin and sense also gets
one unconditional group, whose tables are the largest over its states.
Why both: a tool that knows the side inputs (OpenSTA with constants or
case analysis, an SDF with `COND`) uses the conditional group and the
delay of that state; one that does not, or an SDF written without
conditions, uses the unconditional group, and the largest value keeps
its setup checks safe.  OpenSTA disables the unconditional group of an
arc whenever one of its conditions holds.  The conditional groups are
written before the unconditional one: OpenSTA's `write_sdf` then writes
the unconditional `IOPATH` first and the `COND` ones after it, and since
`read_sdf` applies an unconditional `IOPATH` to every arc of the pin, the
conditional values must come last to survive a write and read.

## Checks

Every library written gets every check (`tests/`):

- lint (`lint*.tcl`): what OpenSTA reads without a word, including a
  `when` naming an unknown pin, an `sdf_cond` that disagrees with its
  `when`, a non-unate arc written as one group and a sense the function
  cannot show;
- the header, units, operating conditions, voltage map and limits
  against the shipped header, read by a reader of the test's own
  (`spec.test`), and the values the decks use;
- the reference proof per cell and arc class (`char.test`): median
  within 25 % (plain) and 10 % (extracted), or a FIGURES.md row;
- playback against the transistor netlists, and of the plain library
  against the twins' schematics (`playback.test`): 5 % or 2 ps;
- independent hand-written decks (`tests/cases/indep/`, `indep.test`):
  3 % or 1 ps on all four tables, 3 % on pin capacitance;
- the layout check (`char.test`): per table, the median share of delay
  or transition the layout adds over the plain netlist lies between 0
  (a plain table slower than its layout) and 40 % (measured: 8 % to
  34 %; a table twice too slow adds 50 %);
- OpenSTA reads every library, times a path of four cells and a
  reconvergent circuit (min and max analysis) within 10 % of ngspice,
  and keeps its delays through `write_sdf` and `read_sdf`
  (`sta.test`);
- Yosys maps a 4-bit adder and a 4:1 mux tree onto every combinational
  cell, the result is proven equivalent to the RTL, and `stat -liberty`
  reports the cells' areas (`yosys.test`);
- planted faults, each caught by a value on its arc (`faults.test`);
- every gate just past its limit on each side (`gates.test`, and the
  lint, merge and independent-deck tests).

## Packages

Tcl 8.6 with tcllib (`sha256`, `cmdline`, `tcltest`, `json`); ngspice 45;
OpenSTA; Yosys; Magic.  All are the packages the statement names.
