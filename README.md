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
is missing (tclsh 8.6 with tcltest, ngspice, Yosys, Magic) and checks that
OpenSTA (`sta`) is on `PATH` and `PDK_ROOT` is set.  CI (`.ci/run`) prints
`FIGURES.md` and then runs `make check` with an empty ngspice cache.

Measurements behind the README's choices, not part of the two commands:
`make corners` (the reference proof at all 16 shipped corners,
`build/corners.md`, summary in `reports/corners.md`), `make bench`
(wall time against the floor of the ngspice work, and the fit's
leave-one-out pass beside one sample corner's simulation, below), `make
stimulus` (`reports/stimulus.md`), `make scale-proof` (the hold-out proof
of `scale` on the six default cells, `build/scale-proof.md`, summary in
`reports/scale_proof.md`) and `make scale-design` (the designs `scale`
was chosen from, `build/scale-design.md`, summary in
`reports/scale_design.md`).  `make scale` scales the default cells to
tt at 1.47 V and 63 C into `build/scale/`.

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
    bin/uscal char --corners ss_100C_1v60,ff_n40C_1v95 ...      # one Liberty per corner
    bin/uscal char --process tt --vdd 1.47 --temp 63 ...        # a corner the kit ships no Liberty for
    bin/uscal scale --process tt --vdd 1.47 --temp 63 --cells usc_inv_1,usc_nand2_2 --out DIR [--jobs N]
    bin/uscal lint FILE.lib ...
    bin/uscal roundtrip FILE.lib [--out FILE]
    bin/uscal subset FILE.lib --cells a,b --out FILE
    bin/uscal merge A.lib B.lib --out FILE                      # B's cells in A's units

`bin/uscal SUBCOMMAND --help` (or `bin/uscal help SUBCOMMAND`) lists
every option of the subcommand as it is typed, with two dashes, with
its default (the value itself: the kit's default corner and cells, the
cores this process may use for `--jobs`, the `scale` package's own
defaults) and the values it accepts (the kits under `kits/`, the kit's
corners, model sections, span and cells, `plain`, `extracted` or both
for `--variants`, `raw` or `vdd` for `--transform`, `0` or `1` for
`--box`, `0` to `3` for `--order`, counts as whole numbers); the help is
printed from the same option table the parser reads.  Options come in
any order, before, between or after the file arguments; each option's
value is the word after it, even one starting with a dash (`--temp
-40`); `--` ends the options.  `char` and `scale` take no file
arguments, `lint` and `roundtrip` one or more, `subset` one and `merge`
two or more; `subset` needs `--cells` and `--out`, `merge` `--out`,
`scale` `--process`, `--vdd` and `--temp`.  An unknown option, an option
without its value, a value outside those it accepts (where the command
line alone can tell: the kit, counts, numbers, `--variants`,
`--transform`, `--box`, `--order`, `--launcher`), a required option left
out or an unexpected argument stops the command before anything runs
or is written, with a message naming the option and the value or
argument as typed, and exit status 2; a corner, model section, supply,
temperature or cell the kit lacks is refused by the run, also before
anything runs, with exit status 1.

`--slews` and `--loads` (`char` and `scale`) set the grid of every
table ("User grids" below).

`char` prints one line on standard error per finished ngspice process
(points done / total, processes done / total; `--quiet` silences it),
and `--launcher CMD` puts CMD before every ngspice command line
(`srun -n1 -c1` inside a SLURM allocation, GNU parallel's `sem`): the
run folders and the cache stay the same.  ngspice results are cached in
`$USCAL_CACHE` (default `~/.cache/uscal`) under a SHA-256 of the deck
text, the contents of every model and init file it loads (`.lib`
sections and `.include`s followed to the end, the `.spiceinit` and the
OSDI modules it names) and the ngspice version, so a changed kit or
simulator is never answered from the cache; entries are written under a
temporary name and renamed, so runs sharing a cache lose nothing.

**Only proven models are written.**  At a corner the kit ships an hd
Liberty for, `char` compares every cell with its twin's tables there
(the reference proof) before it writes the library: a cell whose median
error in any timing class (`cell_rise`, `cell_fall`, `rise_transition`,
`fall_transition`: the median of the absolute errors over every point
of its arcs of that class) exceeds the class's bound is left out of
that corner's library.  The run prints one line per cell left out on
standard error (`uscal char: ff_n40C_1v56 extracted: usc_a22oi_1 left
out: cell_rise median 26.1 % > 10 %, rise_transition median 30.5 % >
10 %`), `report.md` lists them in its "Left out" table (one row per
corner, variant and cell, with every class missed; `make corners`'
summary has the same table), and the library opens with a comment
naming them.  A library whose every cell is left out is
not written: the run writes the other libraries and `report.md`, then
exits non-zero.  The bounds are the statement's, 25 % (plain) and 10 %
(extracted), unless the kit's `bounds.tcl` (beside its `kit.tcl`)
gives a wider one: one figure for a class of arcs at a model section,
at most twice the statement's, with its measured reason, the report
and the command that measured it; the kit loader refuses a bound past
twice, or one without its reason, report or command.  A corner off
the kit's grid has no shipped tables: its libraries hold every cell,
its gate is the independent hand-written decks of the tests, and its
`report.md` says so.  Capacitance, leakage and internal power are
compared with the twins and reported, not gated (FIGURES.md rows 14
and 15 hold what they miss); their gate is the independent decks.

`merge` puts B's cells under A's header.  Where a unit of B differs
from A's (`time_unit`, `capacitive_load_unit`, `voltage_unit`,
`current_unit`, `leakage_power_unit`, `pulling_resistance_unit`), every
value of B's cells and table templates is converted into A's units
first: times, capacitances, leakage, currents, internal energies (in
`capacitive_load_unit` times `voltage_unit` squared) and each table's
index by its template's `variable_N`, as read from B; the table of
which attribute converts by which unit heads
`lib/uscal/liberty_units.tcl`.  Units within 1e-9 of each other count as
the same, so a factor of 1.001 is converted.  A unit it cannot read, a
table or index variable of no known unit, another corner
(`nom_voltage`, `nom_temperature`, `nom_process` or the default
operating conditions), a cell in both or a template that differs is
an error naming the files.

**User grids.**  `char` and `scale` characterise on the twins' grids
(sky130A: 7 slews by 7 loads) unless `--slews` and `--loads` give
another, as index values in the library's time and capacitance units
(ns and pF for sky130A), comma separated, for example

    bin/uscal char --corners tt_025C_1v80,tt_063C_1v47 --cells usc_nand2_2 \
        --slews 0.015,0.06,0.2,0.5,1.2 \
        --loads 0.0008,0.002,0.006,0.018,0.05,0.12,0.25 --out DIR

Either may be given alone (the other axis stays the twin's).  Every
table of every cell is then on that grid, under a template named as
the field names a delay template of n1 slews by n2 loads
(`del_1_5_7`; the power templates `power_outputs_5_7` and
`power_inputs_5`).  `scale` simulates every sample corner on the grid
and writes the target's tables on it.  Before any run, and before
anything is written, the values are checked: each a positive number,
ascending, at least two, and no slew past the corner's
`default_max_transition` (1.5 ns for sky130A); a miss exits 1 naming
the option and the value (`--slews: 0.1 after 0.5: values must
ascend`).  At a shipped corner the reference gate reads the twin's
table at each of our points as a timing engine reads it (linear in
each index between the two index values around the point, along the
last two beyond the ends: `liberty::table_at`).  `grid.test` runs the
command above: every table 5 x 7, OpenSTA reads the libraries without
a word, the reference gate at tt_025C_1v80 passes (medians 13.5 to
18.0 % plain, 2.1 to 3.4 % extracted), every entry at tt_063C_1v47
agrees with its hand-written deck (`tests/cases/indep/cover_grid_5x7.sp`)
within the decks' gates, and `scale` to the same corner on the same
grid is within 0.087 of the hold-out bound (5 % or 2 ps) at its worst
entry (usc_nand2_2 A->Y `rise_transition`).

## Layout

| folder | what |
|---|---|
| `lib/uscal/` | the Tcl package, one file per concern (`uscal.tcl` lists them) |
| `templates/` | ngspice deck templates and the path netlist template |
| `cells/<kit>/` | one netlist per project cell, with `*@` lines for pins and function |
| `kits/<kit>/` | kit description (`kit.tcl`), its wider bounds on the reference gate (`bounds.tcl`) and the Magic extraction script |
| `sta/` | OpenSTA scripts |
| `synth/` | Yosys scripts: mapping, drive sizing and `stat -liberty`, equivalence proof |
| `reports/` | short measurements behind the choices below, and the scripts that make them |
| `tests/` | tcltest files, run by `tests/all.tcl`; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/`, planted faults as patches applied to a copy of the tree in `tests/faults/` |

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
with its `spinit`, in the section the corner's process names (`tt`,
`ff`, `ss`).  It loads in 17.5 s (the `combined` entry in 4.7 s), so
each ngspice process covers every arc of one cell, in every variant the
run asks for, at every corner of one model section.  Measured with hand-written
decks on the extracted `usc_inv_1` (an earlier measurement: nominal RC,
the CDL's stress parameters on every device; median error against the
shipped tables, cell_rise / cell_fall / rise_transition /
fall_transition):

| models, device parameters | tt_025C_1v80 | ff_n40C_1v95 | ss_100C_1v60 |
|---|---|---|---|
| `combined`, no stress parameters | 25.8 / 3.9 / 29.6 / 3.2 % | | |
| `combined`, CDL stress parameters | 9.6 / 2.6 / 13.2 / 1.7 % | 18.4 / 8.2 / 31.3 / 2.3 % | 1.9 / 15.2 / 2.7 / 13.5 % |
| documented entry, CDL stress parameters | 2.0 / 7.7 / 0.9 / 6.3 % | 1.5 / 8.5 / 1.9 / 5.4 % | 9.4 / 6.6 / 8.9 / 9.9 % |

What the project writes (`make corners`, below) differs from that
measurement in its extracted netlists: each device's stress parameters
from the layout and the wiring's resistance (see the extracted variant),
and the RC style of the corner.  Its figures per corner are below.

## Corners

`kits/sky130A/kit.tcl` lists every corner for which the kit ships an hd
NLDM Liberty (16: six ff, eight ss, two tt), each with its model section
and its file; supply, temperature, thresholds, slew derate, units and
operating conditions are read from that file's header
(`tests/kit.test` checks that each corner's section is its name's
process, that the entry defines it, and that the name is its header's
supply and temperature).

- **Several corners in one run** (`--corners a,b,c`): one Liberty per
  corner and variant, `report.md` with one reference table per corner.
  One ngspice process per cell and model section loops over that
  section's corners: between corners the `.control` block sets
  `option temp` and the supply's `alter` (`templates/corner_switch.sp`).
  Measured on `usc_inv_1` at ss: a delay after `option temp=100` is the
  same to the last printed digit as with `.temp 100` in a fresh
  process, and after `alter vvdd dc=1.6` the same as a deck written at
  1.6 V.  `--corners-per-process N` splits a section's corners over
  processes of at most N (more job slots than processes).
- **Any supply and temperature** inside the span of the shipped corners
  (1.28 to 1.95 V, -40 to 100 C): `--process tt --vdd 1.47 --temp 63`
  characterises `tt_063C_1v47`, named in the kit's pattern.  Its header
  is its nearest shipped corner's of the same process (distance scaled
  by the span; here `tt_100C_1v80`): thresholds, derate, units and the
  index grids; `nom_voltage`, `nom_temperature`, the
  `operating_conditions` group, `default_operating_conditions` and the
  `voltage_map` entries of the supply are its own.  `--corners` takes
  such corners by name too (`--corners tt_063C_1v47,tt_080C_1v52`), any
  number in one run.  A point outside the span, an unknown process or a
  corner the kit lacks is an error naming the corner and the span,
  before anything is written.
- **RC style**: the extracted netlists are Magic's `ngspice(hrhc)`
  extraction for ss, `ngspice(lrlc)` for ff and the nominal `ngspice()`
  for tt (`rc_style` in `kit.tcl`).  Against nominal, on inv_1 and
  nand2_2, hrhc has 1.19 times the resistance and 1.17 to 1.19 times
  the capacitance, lrlc 0.82 and 0.88 to 0.89 times
  (`tests/extract_style.test`).
- **Slow corners**: at ss, -40 C and 1.28 V an output takes up to about
  16 times as long to settle as at tt.  An edge whose output is not
  within 2 % of its rail at the end of its window is run again, inside
  the same ngspice loop, with a window whose settle time is 4 times
  longer, at most twice (`templates/delay_retry.sp`); only the last
  window's measures count, and the level is checked once more in Tcl.

### Where the model entry holds (`make corners`)

`make corners` characterises the six default cells, plain and
extracted, at all 16 corners and compares each library with its
corner's shipped tables (`reports/corners.md` holds the summary,
`build/corners.md` every cell and class).  Largest median over the six
cells, extracted variant, in %:

| corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| ff_100C_1v65 | 24.1 | 6.4 | 24.0 | 6.6 |
| ff_100C_1v95 | 21.5 | 7.4 | 20.9 | 6.7 |
| ff_n40C_1v56 | 26.1 | 4.5 | 30.5 | 5.4 |
| ff_n40C_1v65 | 25.2 | 5.1 | 28.9 | 5.5 |
| ff_n40C_1v76 | 24.2 | 5.9 | 27.0 | 5.8 |
| ff_n40C_1v95 | 22.5 | 6.8 | 24.6 | 5.6 |
| ss_100C_1v40 | 16.7 | 4.3 | 17.8 | 3.4 |
| ss_100C_1v60 | 16.7 | 4.9 | 18.5 | 4.2 |
| ss_n40C_1v28 | 13.7 | 6.0 | 15.0 | 6.5 |
| ss_n40C_1v35 | 15.3 | 4.7 | 18.2 | 4.8 |
| ss_n40C_1v40 | 15.3 | 4.6 | 18.3 | 4.9 |
| ss_n40C_1v44 | 12.8 | 5.0 | 14.1 | 6.5 |
| ss_n40C_1v60 | 15.7 | 6.0 | 18.7 | 7.7 |
| ss_n40C_1v76 | 15.8 | 7.2 | 19.3 | 11.2 |
| tt_025C_1v80 | 9.1 | 2.5 | 9.4 | 2.8 |
| tt_100C_1v80 | 8.9 | 3.4 | 8.8 | 3.1 |

The run of `make JOBS=6 corners` that filled the cache took 34 min 28 s
on eight cores (48 ngspice processes, 40768 grid points); run again, it
reads every result from the cache and writes `reports/corners.md`
anew.

**Which cells each corner's libraries hold.**  `char` leaves out of a
corner's library every cell whose median in a timing class misses its
bound there (see "Only proven models are written" above); `make
corners` finds these, its "Left out" table, which FIGURES.md rows 16 to
22 repeat per cell (`gate.test` checks that both name the same):

| corner | plain library | extracted library |
|---|---|---|
| ff_100C_1v65 | all six | all but a22oi_1 |
| ff_100C_1v95 | all but xor2_1 | all but a22oi_1 |
| ff_n40C_1v56 | all six | all but a22oi_1 |
| ff_n40C_1v65 | all six | all but a22oi_1 |
| ff_n40C_1v76 | all six | all but a22oi_1 |
| ff_n40C_1v95 | all but xor2_1 | all but a22oi_1 |
| ss_100C_1v40 | all six | all six |
| ss_100C_1v60 | all six | all six |
| ss_n40C_1v28 | inv_1 only | all six |
| ss_n40C_1v35 | all but inv_4, nand2_2, mux2i_1 | all six |
| ss_n40C_1v40 | all but inv_4, mux2i_1 | all six |
| ss_n40C_1v44 | all but mux2i_1 | all six |
| ss_n40C_1v60 | all but mux2i_1 | all six |
| ss_n40C_1v76 | all but a22oi_1, xor2_1 | all but mux2i_1 |
| tt_025C_1v80 | all six | all six |
| tt_100C_1v80 | all but a22oi_1 | all six |

**The class bounds.**  The statement's 25 % (plain) and 10 %
(extracted) for every class at every corner, but one, which the kit's
`bounds.tcl` gives with its reason: **extracted `cell_rise` and
`rise_transition` at the ss corners, 20 %** (twice the statement's).
Extracted rising outputs at ss are slow: signed cell_rise medians +4.8
to +16.7 % over the six cells, against +2.2 to +9.1 % at tt.  The ss
section moves each plain cell's rising delay 1.4 to 5.9 points slower
against the shipped tables than tt does (ss_100C_1v60; `usc_inv_1`
from -2.3 % at tt to +0.3 to +4.5 % at ss), and the high-RC extraction
(`ngspice(hrhc)`: 1.19 times the resistance and 1.17 to 1.19 times the
capacitance of the nominal style) adds more than the nominal one does
at tt.  `usc_inv_1` is 12.8 to 16.7 % (cell_rise) and 14.1 to 19.3 %
(rise_transition) at the eight ss corners; under the 20 % bound every
cell is held at ss in the extracted libraries but `usc_mux2i_1` at
ss_n40C_1v76, whose falling transition (11.2 %) misses the unwidened
10 %.  No plain class is widened: the statement's 25 % already allows
for the plain netlists' missing parasitics.

What the gate leaves out, and why:

- **Extracted `usc_a22oi_1` rising outputs at ff** miss by 20.9 to
  30.5 %: its plain rising delay is 24 % fast at tt but only 7 to 9 %
  fast at ff, a move of 15 to 17 points where the other cells move by 0
  to 7: measured against the same model, the shipped ff tables of
  `sky130_fd_sc_hd__a22oi_1` are some 16 % faster than its tt tables.
- **Plain rising outputs at the lowest ss supplies** (1.28 to 1.44 V,
  -40 C) miss 25 %: up to 44.6 % (`mux2i_1` rise_transition,
  ss_n40C_1v28); the plain netlists lack the layout's parasitics and
  are 17 to 25 % fast on most rising outputs at every corner, and miss
  25 % by a little at a few more: `xor2_1` cell_rise at ff_100C_1v95
  and ff_n40C_1v95 (26.6 and 25.2 %), `a22oi_1` rise_transition at
  tt_100C_1v80 (25.5 %), `a22oi_1` and `xor2_1` rise_transition at
  ss_n40C_1v76 (26.7 and 26.8 %), `mux2i_1` rise_transition at
  ss_n40C_1v60 (25.9 %).
- **Extracted `usc_mux2i_1` at ss_n40C_1v76**: fall_transition 11.2 %,
  the one falling median of any cell past 10 % at any corner.

### Speed (`make bench`)

`make bench` times `char` on the six default cells (plain netlists,
empty cache, 2 ngspice processes at once) at one ss corner and at four
ss corners in one run, against the floor of the ngspice work: the
transient time ngspice reports (`rusage trantime`) summed over the
processes, plus one model load per process, divided by the processes at
once.  Measured:

| run | wall | processes | transient | floor | wall / floor |
|---|---|---|---|---|---|
| one corner (ss_100C_1v60) | 159.5 s | 6 | 163.7 s | 140.4 s | 1.14 |
| four corners, one run | 460.2 s | 6 | 742.4 s | 429.7 s | 1.07 |

The model load (start and ss section) measured 19.5 s in that run (8.5 s
in an earlier one: the machine's speed varies by about two); four
corners take 2.89 times the wall of one: the points are four times as
many, the load is paid once per process either way, and the transient
steps grow with the load (see How a table is made).  The one-corner run
ends on its longest process, usc_a22oi_1's, alone in its slot.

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
model section builds the circuit once and loops over every corner, arc
and grid point in a `.control` block, setting the sources and the load with `alter`
(no `reset`, which re-builds the circuit: 0.16 s a point).  Each grid
point is two transients: the related input rises, from the circuit's DC
state with it low, and falls, from the DC state with it high; a node
left floating by an earlier edge (a22oi's pull-up node between its A and
B pfets) would otherwise make the delay depend on the stimulus's
history.  The related input is a linear ramp whose transition between
the shipped header's slew thresholds, derated by
`slew_derate_from_library`, is the table's `input_net_transition`; each
edge lasts two ramps, 0.5 ns and a settle time that grows with the
load's share of the grid's largest load, and the transient's largest
step is a 250th of that settle time (`settle_steps`), 2 ps at the
smallest loads and 26 ps at the largest: the output's edge grows with
the load, so fast edges get fine steps and slow ones coarse steps.
Against 0.5 ps steps everywhere, on usc_nand2_2 and usc_inv_4 (plain)
and usc_a22oi_1 (extracted) at tt_025C_1v80, every entry of the four
tables, the tables moved by at most 0.27 ps at the smallest loads and
0.18 % (2.1 ps) at the largest: at most 0.27 of the independent check's
3 % or 1 ps.  The earlier rule, 2 ps everywhere, was within 0.19 of it
and took 1.2 to 1.9 times as long.  Delays are measured at the header's
input and output thresholds, transitions between its slew thresholds
divided by `slew_derate_from_library`.  An output that has not settled
within 2 % of the rail at the end of its edge is run again with a
longer window (twice at most, see Corners); one that still has not, or
a measure that fails, is an error naming cell, arc and point.  The index values are those of
the twin's table in the shipped Liberty; the pin capacitance, the
internal energies, the leakage and the limits come from the same
processes (next section).

**Variants in one process.**  The variants of a cell (plain and
extracted netlists; in playback also the twin's schematic) are copies
side by side in one circuit (`deck::copies`): each its own subcircuit,
sources, loads and measures, all driven by the same edges in the same
transients, so a process pays one model load for all of them.  A
window is run again when any copy's output has not settled.  Against
one process per variant, on usc_inv_1, usc_nand2_2 and usc_a22oi_1 at
tt_025C_1v80 (3724 entries per variant), the plain tables moved by at
most 0.04 ps and the extracted by at most 0.12 ps: the shared time
steps, far inside every bound.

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

## Power, pin capacitance and limits

Every corner a cell is characterised at (and every sample corner of
`scale`) gets, in the same ngspice process as its delay tables, the
Liberty entries a power and signoff flow reads.  Each copy of the cell
in a deck draws its supply through a 0 V source of its own (`Vpwr`,
`templates/cell_supply.sp`), which feeds VPWR and the n-well VPB; VGND
and the p-well are on 0.  Units are the header's: capacitance in
`capacitive_load_unit`, leakage in `leakage_power_unit`, internal
energy in `capacitive_load_unit` times `voltage_unit` squared (pJ for
the hd headers), as OpenSTA reads `internal_power` tables.

- **Pin capacitance** (`capacitance`, `rise_capacitance`,
  `fall_capacitance`): the charge Q the input's source delivers while its
  linear ramp crosses from the slew_lower to the slew_upper threshold,
  C = |Q| / ((upper - lower) V), on the rising and the falling edge, at
  the grid point of the pin's first arc given by index positions in
  `kit.tcl` (`cap_point {2 2}`: index_1[2], index_2[2] of the twin's
  grid); `capacitance` is their mean.  The twins give no
  `rise_capacitance_range`, so none is written.
- **Leakage**: one DC operating point per state of the inputs, every
  input held at 0 or V, with gmin and abstol at 1e-18 for that point
  (ngspice's default gmin, 1e-12, adds some 3.6 pA at 1.8 V and swamps
  the leakage; 1e-18 is within 0.4 % of 1e-21, 1e-15 up to 7.5 % off)
  and restored after it.
  P = V I(Vpwr), one `leakage_power` group per state (`when` the state,
  `related_pg_pin` the primary power pin) and `cell_leakage_power` their
  mean, as the twins write it.
- **Internal power** of an output, per arc (related input and side
  state) on the delay grid, for the output's rising and falling edge:

      E_int = V * integral of I(Vpwr) dt  -  1/2 C_load V^2  -  E_in

  the integral from the input edge's start to the end of the edge's
  window (the delay's: the output within 2 % of its rail), C_load the
  grid's load, E_in the related
  input's own internal energy on the edge that caused it (next item; 0
  where it has none).  This is the shipped library's convention:
  OpenSTA counts 1/2 C_load V^2 per output transition as switching
  power (`Power::findSwitchingPower`) and adds an input's internal
  power on every toggle of it, so switching plus internal plus input
  energy is the supply's energy, and an output's `fall_power` is
  negative at large loads (the supply gives next to nothing while the
  load discharges).  One `internal_power` group per related pin, and
  where it has several sensitising states one per state (its `when`)
  and one without `when` holding their mean.  An internal node may
  settle after the output: on usc_xor2_1 A->X (`when` !B) at index_1[1]
  the supply gives another 2.5 % of rise_power by 6 ns and 4.2 % by
  40 ns (hand-written deck); the window leaves that tail out.
- **Input internal power**, where an input can toggle without any
  output following it (usc_nand2_2 A with B low; usc_a22oi_1,
  usc_mux2i_1): per slew of its arcs' grid, V times the supply's charge
  over the input edge (from its start to two ramps and 0.5 ns later),
  the outputs at the grid's smallest load and checked to stay at their
  level, the mean over every such state; `rise_power` and `fall_power`
  of a group without `when` on the input pin.  An input that always
  moves an output (the inverters, usc_xor2_1) has none, as its twin.
- **Limits**: an input's `max_transition` is the header's
  `default_max_transition` where its arcs' grids reach it (at every
  corner of the kit; at ss_100C_1v60 and ss_n40C_1v60 the grids run on
  to 5 ns, past its 1.5 ns), else the largest slew they were
  characterised at.  An output's `max_capacitance` is the largest load
  at which its transition, at an input slew of the related pins'
  `max_transition`, stays within `default_max_transition` on both
  edges, the smallest over its arcs (at the grid's largest slew, a 5 ns
  input, it came out 1.7 to 2.6 times smaller at ss_100C_1v60): a
  bisection on the logarithm of the load from the grid's smallest load
  to twice the load at which the twin's own table reaches the limit at
  that slew (a guess that only sets the search's top: at ss the grids'
  largest load is no guide, and `scale`'s sample corners take the
  target's grid), in as many steps as leave the last interval 0.5 %
  wide (11 on the tt grids), each trial's window as long as its load
  needs; the lower end of the last interval is written, and a limit
  outside the search is an error.  No `min_capacitance`: the twins have
  none, and no cell of the set has a load below which it fails.

Against the twins' shipped values at tt_025C_1v80 (`make`, report.md;
median of each cell's class, plain / extracted):

| class | usc_inv_1 | usc_inv_4 | usc_nand2_2 | usc_a22oi_1 | usc_mux2i_1 | usc_xor2_1 |
|---|---|---|---|---|---|---|
| capacitance | 11.0 / 1.9 % | 4.8 / 3.8 % | 6.7 / 2.9 % | 14.1 / 0.4 % | 13.3 / 2.8 % | 7.1 / 2.2 % |
| internal power | 6.2 / 1.8 % | 3.2 / 1.6 % | 4.4 / 2.3 % | 24.2 / 3.2 % | 9.0 / 4.7 % | 35.5 / 22.3 % |
| input power | | | 6.2 / 1.0 % | 18.9 / 9.6 % | 24.2 / 11.2 % | |
| leakage | 78.1 / 78.0 % | 20.7 / 24.4 % | 62.1 / 57.9 % | 49.9 / 60.9 % | 55.3 / 60.2 % | 46.4 / 60.7 % |

Where it does not hold (FIGURES.md rows 14 and 15):

- **Leakage** is 2 to 5 times lower than the twins' in most states:
  usc_inv_1 with A high draws 0.45 pA from VPWR and 0.80 pA from the
  n-well, 2.24 pW against the twin's 10.46 pW, with A low 0.097 pW
  against 0.196 pW.  The extracted netlists' junction areas do not
  close it: the kit's models, as ngspice runs them here, leak less than
  the twins' tables say.
- **usc_xor2_1's output power**: the twin's group without `when` of
  A->X is one sensitising state's (against ours with `when` "B": 9.8 %
  rise_power, 18.3 % fall_power, plain), where ours is the mean over
  both states, the expected value when the state is unknown.
- **usc_mux2i_1's input power**, extracted: 11.2 %.

## Scale: a corner predicted from sampled corners

    bin/uscal scale --process tt --vdd 1.47 --temp 63 --cells ... --out DIR

writes `DIR/uscal_sky130A_tt_063C_1v47.lib`, the same library `char`
writes at that off-grid corner (header, every timing group with its
`when`, every table, every pin capacitance, the leakage, internal and
input power and the limits; plain netlists by default,
`--variants plain,extracted` for both), but predicted from a sequential
experiment over supply and temperature, and `DIR/scale.md`: the samples,
and per iteration and arc the simulation count and the leave-one-out
error (median, worst, entries over the threshold).  Neither is a pass
mark.  A target outside the span of the shipped corners, an unknown
process or a bad option is an error before anything runs or is written.
The method is the first reference document's (sections 3, 4.1 and 4.2),
one file per concern: `design.tcl` (Latin hypercubes, the unit cube),
`mls.tcl` (the predictor), `crossval.tcl` (leave-one-out),
`resample.tcl` (eq. 10), `scale.tcl` and `scale_run.tcl` (the
experiment and the command).

**The design.**  The statement's design space is (input slew, output
load, supply, temperature), each scaled by the length of its feasible
region: the span of the kit's shipped corners in supply and temperature
(1.28 to 1.95 V, -40 to 100 C), the target's table index span in slew
and load.  A Liberty table is only ever queried on its grid, so every
sample's slew and load coordinates are the grid's index values: the
4-D design is the table's 7 x 7 grid crossed with a design in the
(V, T) plane, and each (V, T) sample corner carries all 49 (slew, load)
points of every arc -- one transient per input edge, giving the four
tables at once -- in one ngspice process with the other corners of its
batch (`--corners-per-process`; by default each cell's corners in
shares of about the batch's grid points over `--jobs`, so that the
processes fill the job slots and end together, each with one model load
for as many corners as that allows).  The (V, T) design is a
maximin Latin hypercube (50 draws of seed 1, the one whose closest two
points are farthest apart) of 16 points inside the span, plus its four
corners and a 1-D Latin hypercube of four points along each of its four
edges (36 corners): the fit never extrapolates to a query near an edge.
A sample corner takes the target's header and grid, so every sample is
on the target's grid.

**The predictor** is moving least squares (eq. 7 to 9): at the target,
each table entry is the constant term of the polynomial, centred on the
target, that minimises the squared errors at that entry's samples
weighted by `exp(-alpha d^2)/d^2`, d the scaled (V, T) distance.  The
weight grows without bound at a sample, so the fit is exact there
(tested to 1e-9).  The basis is the full cubic in (V, T) (`--order 3`,
10 terms), `--alpha 5`; the values are fitted as they are (`--transform
raw`).  The fit is linear in the sampled values, so one solve at the
target gives one coefficient per sample for every entry of every table.
The same samples give the power entries, predicted with the same
coefficients: the internal energy tables, the inputs' energies, the
capacitances and `max_capacitance` as they are, the leakage by its
logarithm (it grows about exponentially with temperature).
Leave-one-out judges the delay and transition tables alone, the
statement's responses: the design is theirs.

**Leave-one-out and resampling.**  After each batch every table entry
is predicted at every sample corner from the other corners alone, and
its error is taken in units of the bound, |predicted - simulated| /
max(5 % |simulated|, 2 ps).  A corner any of whose entries is over
`--loo-threshold` (1) is flagged; around each flagged corner, worst
first, a new corner is drawn (`--resample-n 1`) from a Latin hypercube
in the largest square inside the ball of radius half its smallest
scaled distance to another corner (eq. 10), clipped to the span.  The
iterations stop when no corner is flagged, at `--max-iter` (3) or at
`--max-sims` (simulations counted as (slew, load, V, T) points).

**Why this design** (`make scale-design`, `reports/scale_design.md`):
worst error over the entries of every table of usc_inv_1 and
usc_nand2_2 at 50 hold-out corners (a 7 x 6 grid over the span less its
box corners, and 12 random ones), in units of the bound, the worst of
three seeds; "inside": the 32 corners strictly inside the span.

| (V, T) design | basis | corners | worst, all | worst, inside |
|---|---|---|---|---|
| Latin hypercube 12 + box corners, one-shot | quadratic | 16 | 8.42 | 2.36 |
| the same, LOO resampling | quadratic | 29 to 35 | 4.25 | 1.62 |
| Latin hypercube 32 + box corners, one-shot | cubic | 36 | 2.25 | 0.66 |
| the same, LOO resampling | cubic | 37 to 42 | 1.88 | 0.67 |
| Latin hypercube 16 + box corners + 4 per edge, one-shot | cubic | 36 | 0.88 | 0.88 |
| the same, LOO resampling (the defaults) | cubic | 37 to 40 | **0.66** | 0.66 |
| Latin hypercube 20 + box corners + 4 per edge, one-shot | cubic | 40 | 1.22 | 1.22 |


A Latin hypercube alone leaves the edges of the span to extrapolation,
and the near-zero delays there (`cell_fall` at 1.5 ns slew and the
smallest load crosses zero near 1.8 V) are held by the 2 ps floor; a
quadratic basis bends too little for the supply's effect at 1.28 V.
Leave-one-out resampling from a thin start gathers corners where LOO
flags them and stops with LOO under the threshold while corners it
never saw miss by several times the bound, as an earlier prototype
found; from the 36-corner start it adds one to four corners and
lowers the worst of three seeds from 0.88 to 0.66 of the bound, where
the same number of corners placed at once (40, one-shot) reaches 1.22:
from a start that covers the span, resampling buys what more one-shot
corners do not.  From a thin start (16 corners) it does not: 29 to 35
corners end with LOO under the threshold and 4.25 times the bound at
corners it never saw.

**The proof** (`tests/scale.test`, in CI), on the smallest sample that
has a cell of several arcs: usc_nand2_2, plain, at tt_063C_1v47 (the
off-grid corner whose hand-written decks the independent check runs)
and at two (V, T) points drawn with seed 2027 among those whose header
and index grids are tt_063C_1v47's, i.e. tt_100C_1v80's
(`scaleproof::points`: tt_076C_1v90, tt_080C_1v52), so that the three
targets share one sample set; each scaled with the defaults, and the
three characterised directly by one `char` run: 39 sample corners (3822
simulations: 39 x 98 grid points); LOO flagged 3 corners of 36, then
none.  Worst error in units of the bound, over every entry of the table
kind and both timing groups (internal energy: both output groups and
both inputs' tables; leakage: the four states and their mean):

| hold-out corner | cell_rise | cell_fall | rise_transition | fall_transition | capacitance | rise_power | fall_power | leakage | max_capacitance |
|---|---|---|---|---|---|---|---|---|---|
| tt_076C_1v90 | 0.082 | 0.199 | 0.093 | 0.057 | 0.043 | 0.010 | 0.212 | 0.560 | 0.024 |
| tt_080C_1v52 | 0.062 | 0.123 | 0.132 | 0.080 | 0.022 | 0.033 | 0.119 | 0.823 | 0.016 |
| tt_063C_1v47 | 0.069 | 0.074 | 0.092 | 0.066 | 0.005 | 0.040 | 0.078 | 0.486 | 0.015 |

The internal energies' bound is 5 % or 0.5 fJ, whichever is larger:
they cross zero where the supply's energy meets the half C V^2 taken
off (a `fall_power` entry of 0.0007 pJ at tt_063C_1v47), where 5 %
alone would ask for a few hundredths of a femtojoule.  Measured with 5 %
alone, the worst of the three corners is 0.86 of it (0.53 to 0.86): the
floor is not what passes the proof.  Leakage, fitted by its logarithm,
is the closest to its bound.

The hand-written deck at tt_063C_1v47 (`cover_tt_063C_1v47.sp`, every
point of its plain usc_nand2_2 rows) agrees with the scaled library to
0.068 of the bound; predicted with supply and temperature swapped in
the query, the library misses it by 9.6 times (`tclsh tests/all.tcl
scale.test`).
OpenSTA on the scaled library times the four-stage path usc_nand2_2
A -> B -> A -> B within -8.0 to +0.9 % of one ngspice transient at the
three corners (-3.4 to +2.8 % with the earlier pin capacitance, the
input's charge over the whole edge over V: 4.418 fF on usc_nand2_2's A,
plain, where the charge between the slew thresholds gives 4.039 fF).

`make scale-proof` runs the same on the six default cells at three
points of the same seed (`reports/scale_proof.md`):
40 sample corners (50960 simulations), worst error per cell over its
four tables, in units of the bound:

| cell | tt_048C_1v29 | tt_056C_1v69 | tt_076C_1v90 |
|---|---|---|---|
| usc_inv_1 | 0.075 | 0.249 | 0.205 |
| usc_inv_4 | 0.098 | 0.294 | 0.220 |
| usc_nand2_2 | 0.076 | 0.227 | 0.199 |
| usc_a22oi_1 | 0.076 | 0.242 | 0.198 |
| usc_mux2i_1 | 0.076 | 0.140 | 0.199 |
| usc_xor2_1 | 0.076 | 0.152 | 0.156 |

Capacitances within 0.049 times their 5 % bound.  Proven so far: the
plain netlists at process tt; `--process ff|ss` and `--variants
extracted` run the same way but no test holds them to the bound yet.

**Budget against direct characterisation.**  A scale run simulates 37 to 40 (V, T)
corners of the whole grid: what `char` spends on 37 to 40 corners of the
same cells.  It pays where a flow needs more corners of one process than
that from one fit (every further target is a fit, no simulation), or
corners not known in advance; for one target corner, direct
characterisation is 40 times cheaper.  At the statement's bound over
the whole span, "few runs" means about 40 corners' worth: the designs
of 16 corners miss by 2 to 8 times the bound (table above).

**Linear solves in Tcl.**  `make bench` times, in one run, one sample
corner's ngspice run (usc_inv_1 and usc_nand2_2, one process, empty
cache), one full leave-one-out pass of the predictor at 500 samples of
a 4-D design (quadratic basis, 500 fits of 499 samples) and the LOO
pass of scale's own design: the 500-sample pass takes 18.2 s, 0.35 of one corner's
ngspice run (52.7 s, 147 points, model load included); scale's own pass
(36 corners, 588 table entries, cubic basis) 0.16 s, 0.003 of it.  Scale's fits cost a fraction of
a percent of its simulations, so the solves stay in Tcl and no C
extension is built.

## Checks

Every library written gets every check (`tests/`):

- lint (`lint*.tcl`): what OpenSTA reads without a word, including a
  `when` naming an unknown pin, an `sdf_cond` that disagrees with its
  `when`, a non-unate arc written as one group and a sense the function
  cannot show;
- the header, units (`leakage_power_unit`, and the internal energy
  unit it gives with the load and voltage units), operating conditions,
  voltage map and limits against the shipped header, read by a reader
  of the test's own (`spec.test`), and the values the decks use: every
  input's `max_transition` is `default_max_transition`, every output's
  `max_capacitance` the load at which its own tables reach it at an
  input slew of the related pin's `max_transition` (within 5 %: between
  the two rows around that slew where it is no grid slew, beyond the
  grid's loads by extrapolation; the smallest load, 6 % past either
  way, the load the last row gives in a hand-written table whose
  `max_transition` lies between two of its slews, and a smaller
  `max_transition` fail, 4 % passes); the header the project
  writes for each of the 16 shipped corners against its file, and an
  off-grid corner's against the values asked for (`spec_corners.test`);
- the kit's corners against its shipped files (`kit.test`), corner
  names, the span and bad input (`corner.test`);
- a fixed sample of three shipped corners (tt_100C_1v80, ff_n40C_1v95,
  ss_100C_1v60) and the off-grid tt_063C_1v47, inv_1 and nand2_2, plain
  and extracted, in one run (`char_corners.test`): lint, round trip,
  the reference proof per corner and class at the gate's bounds, every
  library holding both cells (a cell left out fails), the RC style of
  each section's extraction;
- the reference gate (`gate.test`): the median, not the mean, worst or
  least, of a class's points over all its arcs, on unequal errors in
  both orders; every timing class just past and just inside its bound
  (25 %, 10 %, and the kit's 20 % at ss), ours slower and ours faster,
  on one class of one cell while every other passes; power classes not
  gated; the kit's `bounds.tcl` as committed, at twice the statement's
  (read) and just past it (refused), plain and extracted, and with its
  reason, report or command removed, an unknown section, class or key
  or a missing brace (refused, naming the file); FIGURES.md's rows of
  left-out cells name the same (variant, cell, corner) sets as the
  "Left out" table of `reports/corners.md`, and that table removed, a
  row garbled or dropped, or a FIGURES.md row garbled or short of a
  corner fails; `make corners` reports the greatest median (unequal
  medians in both orders) and writes a Left out table that reads back;
- the gate in `uscal char` runs (`gate_run.test`): at ff_n40C_1v56,
  extracted, `usc_a22oi_1` (rising medians past 10 %) is left out,
  named on standard error, in `report.md`'s Left out table and in the
  library's opening comment, `usc_inv_1` is written, and the library
  passes lint and OpenSTA; `usc_a22oi_1` alone writes no library and
  exits 1; four patches of `tests/faults/`, each applied to a copy of
  the tree, lengthen one device of `usc_inv_1` so that at tt_025C_1v80,
  plain, its cell_rise (pull-up, l = 0.2085 um) or cell_fall
  (pull-down, l = 0.3635 um) median lands just past 25 % (25.4 % and
  25.3 %: `usc_inv_1` alone left out, `usc_nand2_2` written), or just
  inside (l = 0.2072 and 0.3598 um: 24.6 % and 24.5 %, both written);
  a patch that no longer applies fails, naming it;
- hand-written decks at the corner sample's corners, the off-grid one
  among them (literal `.temp 63`, 1.47 V, section `tt`), every entry of
  usc_inv_1 and usc_nand2_2 (`cover_corners.test`, below); each deck's
  supply and temperature are its library header's, and the library of
  tt_100C_1v80 fails the deck of tt_063C_1v47 on values, and back;
- OpenSTA reads every corner's library with no warning and times one
  path slower at ss than at ff by more than 10 %, ss > tt > ff
  (`sta_corners.test`);
- the cache key (a changed byte of a model file is a miss), runs
  sharing a cache, progress lines and the launcher (`runner_key.test`, `runner_jobs.test`,
  `cli.test`);
- the reference proof per cell and class (`char.test`): the four timing
  tables, pin capacitance, leakage, internal power and input power,
  median within 25 % (plain) and 10 % (extracted), or a FIGURES.md row
  that names the class (rows 14, 15); every cell's leakage groups, one
  per input state, and their mean, its internal power groups per related
  pin and state, input power exactly where an input can toggle alone,
  and a `max_capacitance` that is no grid end point;
- playback against the transistor netlists, and of the plain library
  against the twins' schematics (`playback.test`): 5 % or 2 ps; a table
  whose indices are not its group's grid (the one most of the group's
  tables share: usc_xor2_1's B->X `fall_transition` with index_1 and
  index_2 swapped) fails at each point, naming cell, arc, table and the
  value each index lacks, while every other check keeps its verdict;
- independent hand-written decks of every entry (`cover.test`): one
  deck per default cell, `tests/cases/indep/cover_<cell>.sp`, written by
  `tests/cases/indep/make_cover.tcl` (the states from the cell's
  `function`, the points and the groups from the library it reads;
  nothing of `deck.tcl`, `measure.tcl` or `templates/`), plain and
  extracted copies side by side, one transient per state and point, each
  from its own operating point, every input and every supply a source of
  its own (table below).  Each deck says what its table says, checked
  without running it (`cover_lint.tcl`: every row's step, its related
  input's ramp to 1e-6, the side levels and the load, the measures'
  nodes, levels and edges, the energy windows, the leakage points' gmin,
  the supply, the temperature and one thread): a ramp 2e-6 too long or
  short, a load of another point, an edge swapped, a window without the
  load's share, leakage at ngspice's default gmin, two threads, another
  supply or temperature fail, a ramp 5e-7 off passes.  Gates: times 3 %
  or 1 ps; pin capacitance and
  leakage 3 %; internal energies 3 % or 0.025 fJ (an energy is the
  supply's less 1/2 C V^2, 0.81 fJ at the grid's smallest load, and
  crosses zero; the largest miss of 3 % measured, 0.014 fJ, is usc_mux2i_1
  A0->Y `fall_power` at the smallest slew and load, -0.12 fJ; every other
  energy within 1.7 %); a group without `when` against the largest of
  its states (timing) or their mean (internal power); an input's
  internal power against the mean over the states in which it toggles
  alone; `max_capacitance` against the deck's bracket (at the library's
  value when the deck was written every arc's transition at the inputs'
  `max_transition` within `default_max_transition` and the largest
  within 3 % of it, at 1.03 times it one past it), the library's value
  within 0.97 times the low end to 1.03 times the high end.  Every
  comparison names the entry it read, and every entry of every library
  must be among them (`cover::missing`): a table at three points or more
  with a grid corner, an interior point off the diagonal and the point
  where its rise and fall tables differ most, a scalar once; a list
  without one entry's points fails, naming it.  Each deck's timing gate
  just past 3 % fails and just inside passes on its own cell alone, on
  each side; an empty, truncated or garbled ngspice output fails, naming
  the deck and the measure.  The corner sample's libraries get the same
  (`cover_corners.test`, `tests/cases/indep/cover_<corner>.sp`), among
  them usc_inv_1's and usc_nand2_2's `max_capacitance` at ss_100C_1v60
  at the inputs' `max_transition` (1.5 ns, where the grid runs to 5 ns):
  a limit found at 5 ns (0.4 times it) fails on every cell and variant;
- mutants (`mutants.test`): the fixed list `tests/mutants/list.txt`,
  each a small edit of a copy of the plain library at tt_025C_1v80 at a
  place the list fixes by one rule per kind, run through the coverage
  decks' checks; killed when a check fails with a line naming the
  mutant's cell, arc or pin and table that the unmutated library does
  not give (a check that stops with an error does not kill); every
  verdict printed; the survivors are FIGURES.md's mutant rows, no more
  and no fewer; a mutant whose only change is a comment survives (list
  below);
- the layout check (`char.test`): per table, the median share of delay
  or transition the layout adds over the plain netlist lies between 0
  (a plain table slower than its layout) and 40 % (measured: 8 % to
  34 %; a table twice too slow adds 50 %);
- OpenSTA reads every library, times a path of four cells and a
  reconvergent circuit (min and max analysis) within 10 % of ngspice,
  and keeps its delays through `write_sdf` and `read_sdf`
  (`sta.test`);
- OpenSTA's `report_power` on a small design (`tests/cases/power/`: one
  instance of each of the six cells and a second nand2, its SDC and a
  hand-written SAIF) against one hand-written ngspice deck of the same
  design, plain and extracted, each instance on its own supply, its
  inputs toggling as the SAIF says in an order that gives every input
  one rising and one falling edge in every state of the others each
  period (`power.test`): per instance and library, internal power (the
  supply's energy less 1/2 C V^2 per output transition and the
  leakage) and leakage (a DC point per state, weighted by the state's
  probability from the SAIF's duties, as OpenSTA weights its groups)
  non-zero and within 10 %; deck, design, SDC and SAIF checked against
  each other; one cell's internal power tables x 1.2 fail on its
  instance alone;
- Yosys maps a 4-bit adder and a 4:1 mux tree onto every combinational
  cell, the result is proven equivalent to the RTL, and `stat -liberty`
  reports the cells' areas (`yosys.test`);
- the statement's five planted faults, each caught by a value outside
  its tolerance on its arc, never by a tool error.  Three are edits to
  a copy of something the project wrote, two are patches to the
  project's code (`tests/faults/`, each opening with comment lines that
  say it is a deliberate test bug and what it breaks, applied to a copy
  of the tree, never to the tree, and never through a switch in the
  product; a patch that no longer applies fails its test, naming it):

  | fault | planted as | caught by |
  |---|---|---|
  | rise and fall swapped on the nand2 arc | edit of a copy of the written Liberty: `cell_rise` and `cell_fall` of usc_nand2_2 A->Y swapped | playback against ngspice on that arc (`faults.test`), and the coverage deck (`cover.test`) |
  | the load unit scaled by 1000 when merging | patch `merge_cells_unconverted.patch` to `merge` | the path delay against ngspice on usc_nand2_2 A -> Y (`merge_fault.test`, below) |
  | timing_sense flipped on the inverter | edit of a copy of the written Liberty | playback on usc_inv_1 A->Y (`faults.test`) |
  | one series pull-down length doubled in the own nand2 | edit of a copy of the plain netlist (A's finger XMN0), re-characterised | playback against the twin's schematic on the falling tables of A->Y (`faults.test`) |
  | table axes transposed by scale on a non-square table | patch `scale_transposed_axes.patch` to `scale::results` | the hold-out proof on a 5 x 7 user grid (`grid.test`, below) |

  The largest miss of each, in tolerances (5 % or 2 ps for times, 2 %
  of the supply for levels), as `tclsh tests/all.tcl faults.test
  merge_fault.test grid.test` prints them: the sense flipped, 54
  failing checks, the output at 0 V where ngspice's is at 1.8 V after
  a falling input (50 tolerances); the nand2's rise and fall swapped,
  16 failing checks, `cell_fall` at (1.5 ns, 0.0005 pF) 0.161 ns
  against 0.0007 ns (80 tolerances); the nand2's series pull-down
  doubled, 29 failing checks, `cell_fall` there 0.018 ns against
  0.0007 ns (8.6 tolerances); the merge without conversion, the path
  40 to 335 times (1 fF) and 48 to 582 times (1 nF) ngspice's delay,
  against a 10 % gate; the transposed axes, 128.9 times the hold-out
  bound.

- the load unit scaled by 1000 when merging (`merge_fault.test`): the
  fault is planted as a patch of `tests/faults/`
  (`merge_cells_unconverted.patch`), applied to a copy of the tree, that
  makes `merge` take the second library's cells across without
  converting their values (its table templates are still converted).
  The inputs are the sample's plain library at tt_025C_1v80 without
  usc_nand2_2, and usc_nand2_2 alone rewritten by `convert_units` in
  `capacitive_load_unit` 1 fF (every capacitance, load index and
  `max_capacitance` times 1000) or 1 nF (divided by 1000).  The tree's
  own `uscal merge --out OUT REST ONE` converts the cell back (the
  written cell again, a library OpenSTA reads without a warning); the
  patched copy's command exits 0 and writes a library OpenSTA also reads
  without a warning, with usc_nand2_2's pin capacitance 1000 times too
  large or too small.  OpenSTA times the path usc_inv_1 A->Y, then
  usc_nand2_2 A->Y, against one ngspice transient of the transistor
  netlists at three (input slew, load) points, both input edges, gate
  10 %: the tree's merge is within 10 % everywhere, the patched one
  misses everywhere, each miss naming usc_nand2_2 A -> Y.  The patched
  copy on a library whose unit is 5 % off 1 pF either way
  (0.9523809524 pF: capacitances 5 % too large; 1.0526315789 pF: 5 %
  too small) is still within 10 %, the width of the gate on this path.
  A stale copy of the patch that no longer applies fails, naming the
  patch.  Path error (OpenSTA against ngspice) measured by
  `USCAL_JOBS=2 tclsh tests/all.tcl merge_fault.test`:

  | slew ns, load pF | edge | ngspice ps | tree, from 1 fF and 1 nF | patched, 1 fF | patched, 1 nF | patched, 5 % large | patched, 5 % small |
  |---|---|---|---|---|---|---|---|
  | 0.0230506, 0.0013351 | rise | 47.0 | -0.18 % | +27707 % | +8064 % | +1.36 % | -1.67 % |
  | 0.0230506, 0.0013351 | fall | 65.8 | -1.39 % | +33363 % | +4730 % | +0.60 % | -3.37 % |
  | 0.122474, 0.0095206 | rise | 103.6 | +1.47 % | +12551 % | +26153 % | +1.38 % | +1.71 % |
  | 0.122474, 0.0095206 | fall | 133.8 | -0.08 % | +16418 % | +16721 % | +0.28 % | -0.41 % |
  | 0.650743, 0.0678883 | rise | 332.5 | +1.70 % | +3920 % | +58111 % | -0.16 % | +3.86 % |
  | 0.650743, 0.0678883 | fall | 414.5 | +0.45 % | +5300 % | +38538 % | -0.41 % | +1.51 % |
- the axes transposed by `scale` (`grid.test`): the patch makes
  `scale::results` read each predicted table column by column and write
  it row by row, so that on a 5 x 7 grid 32 of the 35 values land at
  another (slew, load) point while the table keeps its shape.  `scale
  --process tt --vdd 1.47 --temp 63 --cells usc_nand2_2` on the grid of
  "User grids" above, run by the tree and by the patched copy (the
  copy's simulations read from the cache): both exit 0 and write 5 x 7
  tables OpenSTA reads without a word; the hold-out proof against
  `char` at that corner on the same grid passes the tree's library
  (worst 0.087 of the bound) and fails the patched one on every timing
  table of both arcs, A->Y and B->Y (worst 128.9 times the bound,
  usc_nand2_2 B->Y `fall_transition`; `tclsh tests/all.tcl grid.test`
  prints both);
- merge (`liberty.test`): a library in 1 ps, 1 fF, 1 mV, 1 uA, 1 ohm and
  1 uW, each unit alone and all at once, merges back to the sample's
  values within 1e-6, every kind of value and table; load units 1.001
  to 1.000000002 pF converted, within 1e-9 taken as written; unreadable
  units, unknown tables and another corner refused, naming the file;
- the method of `scale` on hand-made point sets (`scale_method.test`):
  the Latin hypercube's strata, MLS exact at every sample and
  reproducing its basis, the paper's weights, leave-one-out never using
  the sample left out (a duplicated sample has LOO error 0), the radius,
  inscribed hypercube and clipping of eq. 10 in 2-D and 4-D, the bound's
  units just past and inside 1;
- the hold-out proof of `scale` (`scale.test`): every table entry within
  5 % or 2 ps, every capacitance, leakage and `max_capacitance` within
  5 %, every internal energy (outputs' and inputs') within 5 % or
  0.5 fJ, of `char` at three corners no sample used; the scaled libraries pass lint, the round
  trip and OpenSTA's reading, with the target's header; hand-written
  decks at tt_063C_1v47 within the bound, failing on a library predicted
  with supply and temperature swapped in the query or doubled; a path of four cells timed by OpenSTA on the scaled
  library within 10 % of ngspice at each corner; bad targets and
  options;
- user grids (`grid.test`): `char` of usc_nand2_2 at tt_025C_1v80 and
  tt_063C_1v47, plain and extracted, and `scale` to tt_063C_1v47, on
  5 slews by 7 loads, none the twin's: every timing and internal power
  table 5 x 7 on the grid's values under `del_1_5_7` and
  `power_outputs_5_7` (input power: the 5 slews, `power_inputs_5`),
  lint clean, read by OpenSTA without a word; at tt_025C_1v80 the
  reference gate's four timing classes within their bounds on the
  twin's tables read at our points; the tt_063C_1v47 libraries against
  their hand-written deck `cover_grid_5x7.sp` (every entry, at a grid
  corner, an interior point off the diagonal and where rise and fall
  differ most; the decks' gates); `scale`'s library within the hold-out
  bound of `char`'s, and the transposed-axes patch caught (above);
  refused before any run, naming the option and the value, exit 1 and
  nothing written: slews descending, one value, a slew past
  `default_max_transition` (1.5001 against 1.5), zero, negative, not a
  number, loads likewise; accepted just inside (a last slew of 1.5, two
  values, either axis alone); `liberty::table_at` on a 3 x 3 table whose
  corners all differ, on the grid, off it in both axes in the first and
  the last interval, beyond both ends, and 1-D;
- the command line (`help.test`, `cli.test`): each subcommand's help
  against the option table the parser reads (every option as typed,
  its default and the values it accepts), each default the one the
  parser gives, values inside and outside each option's kind; options
  after and between file arguments; `char usc_inv_1 --out D` refused
  naming `usc_inv_1`, unknown, single-dash and valueless options and
  missing required ones refused with exit 2 and nothing written;
- every gate just past its limit on each side (`gates.test`, and the
  lint, merge and independent-deck tests);
- the decks' shape without running them (`deck.test`): the variants of
  a cell as copies in one deck, each on a supply of its own, the
  playbacks' shared decks, the step rule just inside and past each
  bound, a path's window, the measures beside the grid (an operating
  point per input state at gmin 1e-18 with ngspice's own restored, each
  input toggled where the output stays, a bisection per arc for
  `max_capacitance`, centred where asked);
- the time table (below) has a row for every test file and shared run:
  a planted file it misses fails its check (`timetable.test`, and the
  check at the end of `tests/all.tcl` over the run's own table); each of
  the statement's CI items ran (`ci_items.test`, and the same check);
  `FIGURES.md`'s budget line is within the budget (`ci_items.test`).

### Worst, least and greatest values

Each worst, least or greatest value that the project writes, reports
or judges is checked on unequal inputs given in both orders, so that a
least put where a greatest belongs fails (or the other way round).
`minmax.test` holds the checks on hand-made inputs, with no ngspice
run. For each value marked "swap", a patch in `tests/faults/`
(`minmax_*.patch`, a deliberate test bug never applied to the tree)
turns it into the opposite. `minmax.test` applies each patch to a
copy of the tree and runs its own checks there. Exactly the named
checks must fail and every other one must pass. A patch that no
longer applies fails the check, naming the patch.

- A timing group without `when` is the point-wise greatest of its
  states' tables (`libbuild::Timing`, `libbuild::Largest`):
  `minmax-1.1`, swap.
- An internal_power group without `when` is the mean of its states'
  tables, neither the greatest nor the least (`libbuild::OutputPower`,
  `libbuild::PowerGroups`): `minmax-1.2`. `cell_leakage_power` is the
  mean of the states' leakage (`libbuild::Cell`): `char-2.7`, on the
  characterised library.
- An input's `max_transition` is the greatest last slew of the grids
  of its arcs, or `default_max_transition` where that is smaller
  (`deck::max_transition`): `minmax-2.1`, swap; also `deck-5.6`.
- The guess that sets the top of the max_capacitance search is the
  load at which the larger of the twin's rise and fall transitions
  reaches the limit. It is never below the grid's first load
  (`char::cap_guess`): `minmax-2.2`, swap.
- The max_capacitance deck gives the lower end of its bisection's
  last interval (the deck's search lines, `deck::MaxCap`). It is at
  most the load at which the first edge passes the limit, and within
  the kit's resolution of it. `minmax-2.3` checks this by reading the
  deck's own control lines against a transition model, with either
  edge first. Swap.
- An output's `max_capacitance` is the least of its arcs' searches
  (`char::pin_maxcaps`, which `char::collect` uses): `minmax-2.4`, on
  one pin's two values in both orders and on two pins, swap.
- The spec check reads an output's transition at its
  `max_capacitance` as the larger of its `rise_transition` and
  `fall_transition` (`spec::ProblemsOf` in `tests/spec_check.tcl`):
  `minmax-2.5` on a hand-made library whose larger edge is at the
  limit and the smaller at half of it (no problem), then at 0.9 of it
  (a problem giving 0.9), with rise or fall the larger, swap. This
  swap patches a checker of the tests, so `minmax.test` applies it to
  a copy of the tree that includes `tests/`.
- In the hold-out proof:
  - a table's worst point (`holdout::Table`): `minmax-3.1`, swap;
  - the worst entry, named by its arc, of the kinds asked for
    (`holdout::worst`): `minmax-3.2`, swap;
  - the worst per cell and table in scale.md (`report::holdout`):
    `minmax-3.3`;
  - the worst per hold-out point over the variants and entries in the
    proof's report (`scaleproof::report`): `minmax-3.4`, swap;
  - the bound, the larger of 5 % and the floor (`crossval::units`):
    `minmax-3.5` and `minmax-3.1`, swap; also `scale-method-3`.
- In the playback:
  - a group without `when` is judged against the greatest simulated
    value over its states (`verify::Judge`): `minmax-4.1`, swap;
  - its grid is the indices that most of its tables share
    (`verify::Grid`): `minmax-4.2`, with the odd table first and last;
  - the tolerance is the larger of 5 % and 2 ps (`verify::within`):
    `minmax-4.3`; also `gates-3`.
- In the reference proof:
  - the worst error is the largest absolute error, a negative one too.
    It fills the worst columns of report.md and of `make corners`'
    full table (`reference::worst`, `report::verdicts`): `minmax-5.1`,
    swap;
  - the reference gate takes the median, neither the mean, the worst
    nor the least: `gate-2`;
  - `make corners` gives the largest median per corner and class, and
    the worst median per variant, cell and class (`corners::Worst`):
    `gate-6.1`.
- In scale:
  - the resampling radius is half the distance to the nearest other
    sample (`resample::radius`): `minmax-6.1`, swap; also
    `scale-method-4.1`;
  - the region is clipped to the design space at both ends
    (`resample::cube`): `scale-method-4.3`;
  - a sample's leave-one-out score is its worst error over the table
    responses, and per arc scale.md gives the median and the worst
    (`scale::Judge`): `minmax-6.2`, swap;
  - the samples over the threshold are resampled around worst first
    (`scale::flagged`, which `scale::run` uses): `minmax-6.5`, with the
    worst before or after the next one, swap;
  - the design keeps the try whose smallest distance is the greatest
    (`design::lhs`, `design::min_distance`): `minmax-6.3`,
    `minmax-6.4`.
- The checkers of the tests:
  - the independent check's worst per table is its largest relative
    error (`indep::Check`): `minmax-8.1`;
  - its time tolerance is the larger of 3 % and 1 ps
    (`indep::within`): `minmax-8.3`;
  - the coverage decks judge a group without `when` against the
    largest of the deck's states (`cover::states_compare`):
    `cover-5.12` (the largest passes, the least fails);
  - the max_capacitance bracket (`cover::limit_verdict`): `cover-5.10`
    and `cover-5.11`;
  - the stimulus report's worst error (`stimulus::errors`):
    `minmax-8.2`.

A path has no worst value: each timed path is gated on its own
(`path::within`).

### Garbled and missing inputs

Every gate is also fed inputs that are missing, empty, cut short or
garbled, and must fail with a message that names what is missing (the
file, the section, the measure, the tool). It must never pass, score
zero or skip. These tests are in `tests/garbled.test`. They use only
small inputs made by the test: the sample Liberty of `tests/cases`, one
twin cell cut out of the kit's shipped Liberty, strings, and ngspice or
OpenSTA output written by a stand-in program. No ngspice simulation
runs; OpenSTA runs on a few broken files. Each gate also gets one test
on a good input (`-0`), which shows that the stand-in input is complete.

- **Reference medians** (`reference::compare` and `reference::gate`, reading the twins' shipped Liberty):
  - the shipped Liberty missing (`garbled-ref-1`), empty (`garbled-ref-2`), or cut in the twin's `cell_fall` group (`garbled-ref-3`): each error names the file; the second and third also name the twin cell;
  - the twin's `cell_rise` table removed (`garbled-ref-4`): names cell, arc and table;
  - the twin's arc removed, by another related pin (`garbled-ref-5`): names the arc and the twin;
  - a table value that is not a number (`garbled-ref-6`): names the table and the value;
  - our library emptied of its cells (`garbled-ref-7`): the gate cannot judge the cell it must, so it stops with an error that names the cell and does not pass;
  - a row of the twin's `cell_rise` values one short (`garbled-ref-8`): the error names cell, arc and table and says that the twin's table's values are not 7 rows of 7;
  - a row of our `cell_rise` values one short, on the twin's grid and on a user grid where the twin's table is read at our points (`garbled-ref-9`): the error says that our table's values are not 7 rows of 7; the twin's row one short on a user grid names the twin's table.
- **Hold-out comparison** (`holdout::compare`):
  - the predicted library without the cell (`garbled-holdout-1`), without a table (`garbled-holdout-2`), without a pin capacitance (`garbled-holdout-3`), or cut in the middle of a group (`garbled-holdout-4`); each error names what is missing;
  - a direct library without cells (`garbled-holdout-5`): an error, "nothing to compare", never an empty comparison that passes;
  - a direct timing group without its `cell_rise` (`garbled-holdout-6`), or a direct `internal_power` group without its `rise_power` or `fall_power` (`garbled-holdout-8`): an error naming the arc or the group and the table, never a skip;
  - a row of values one short in the predicted or in the direct library (`garbled-holdout-7`): the error names the table and whose it is, and says that its values are not 3 rows of 4.
- **Hold-out proof's report** (`scaleproof::report`): a hold-out point whose variant has no delay or transition table compared, or that has no variant (`garbled-scaleproof-1`): an error naming the corner and the variant, never a worst of 0.
- **Measure parser** (`measure.tcl`, as the path check's ngspice side reads it through `path::delays`):
  - an empty output (`garbled-measure-1`);
  - an output cut before its measures (`garbled-measure-2`);
  - a measure that ngspice printed as failed (`garbled-measure-3`);
  - a `.measure` line cut mid-number (`garbled-measure-4`);
  - a value of `nan` or `inf` (`garbled-measure-5`);
  - a point that ngspice printed nothing for (`garbled-measure-6`);
  - a failed leakage operating point (`garbled-measure-7`).

  Each error names the measure and the point.
- **Runner** (`runner.tcl`): a stand-in launcher plays ngspice.
  - ngspice prints nothing (`garbled-runner-1`): the job's error says that nothing was printed;
  - the output stops before the deck's `@@done` (`garbled-runner-2`): the error names the missing `@@done` and shows the last lines;
  - ngspice is not on PATH (`garbled-runner-3`, run in a child process with PATH cut down to the system folders): the run fails before any job and names ngspice.
- **Path check, OpenSTA side** (`sta::path_delay`, `sta::read_check`):
  - a Liberty that is missing (`garbled-sta-1`), empty (`garbled-sta-2`) or cut in the middle of a group (`garbled-sta-3`, `garbled-sta-4`);
  - a missing netlist (`garbled-sta-5`);
  - an SDF to annotate that is missing, empty or cut (`garbled-sta-6`);

  each error names the file. Also:
  - OpenSTA not on PATH (`garbled-sta-7`): the error names `sta`;
  - a stand-in `sta` that prints nothing (`garbled-sta-8`), or output without the min analysis (`garbled-sta-9`): the error names the analysis and the edge that have no path;
  - an arrival cut mid-number, `nan`, or empty (`garbled-sta-10`): the error names the line.
- **Spec check** (`tests/spec_check.tcl`):
  - a shipped header that is empty (`garbled-spec-1`), lacks `nom_voltage`, `capacitive_load_unit`, its operating_conditions group or a `voltage_map` (`garbled-spec-2`), or is cut before its attributes (`garbled-spec-3`): an error naming what is missing (the spec cannot be read);
  - a written library without `capacitive_load_unit` or `nom_voltage` (`garbled-spec-4`), without a `rise_transition` table where `max_capacitance` is read (`garbled-spec-5`), or without `max_capacitance` or `max_transition` (`garbled-spec-6`): a problem naming each;
  - a written library cut in the middle of a group (`garbled-spec-7`): a parse error naming the group.
- **Lint** (`lint*.tcl`):
  - a Liberty that is missing (`garbled-lint-1`), empty (`garbled-lint-2`) or cut in its `cell_rise` group (`garbled-lint-3`): an error naming the file and, for the cut, the group left open;
  - a library cut down to its header and closed (`garbled-lint-4`): the message "no cell group";
  - `uscal lint` on a missing or an empty file (`garbled-lint-5`): exit status 1, and the file is named.
- **SDF check** (the lint's `sdf_cond` parser): an `sdf_cond` cut after an operator, one cut before its closing parenthesis, and one of blanks (`garbled-sdf-1`); each message names the `sdf_cond` and what is missing.
- **CI budget line** (`tests/ci_items.tcl`, reading FIGURES.md):
  - FIGURES.md missing (`garbled-ci-1`) or empty (`garbled-ci-2`);
  - the budget line cut mid-time or before its command (`garbled-ci-3`);
  - a time of 0 min 0 s (`garbled-ci-4`), refused as no measured run.

  `tests/ci_items.test` covers the other malformed budget lines.
- **Time table** (`tests/timetable.tcl`):
  - the process's stat file missing, empty or cut before its CPU fields (`garbled-timetable-1`): an error naming the file, never a time of zero;
  - the maker's rows cut mid-list or mid-row, or holding a time that is not a number (`garbled-timetable-2`): an error, and no row is added.
- **Independent decks' output reader** (`tests/indep_check.tcl`, `tests/cover_check.tcl`), on a stand-in output for `cover_usc_inv_1.sp`:
  - an empty output (`garbled-indep-1`): every measure fails, and each is named;
  - an output cut after the first instance (`garbled-indep-2`): the measures past the cut fail, named, and the missing `@@done` is named;
  - a measure printed as failed, cut mid-number, or `nan` (`garbled-indep-3`): an error naming the measure; for the cut, the error quotes the unreadable line;
  - the power and limit rows (`indep_power.tcl`): a leakage current, an internal energy, an output's settled level or a limit transition of `nan`, `inf` or `-inf` (`garbled-indep-4`): an error naming the row and the measure, never a crash; with every measure finite, no error.

`tests/cover.test` (cover-6.1 to 6.3) covers the same garblings on real ngspice outputs.

FIGURES.md's rows as `tests/gate.test` reads them have their own tests there:
- `gate-5.2`: the report without its Left out section;
- `gate-5.3`: a garbled row;
- `gate-5.5`: an unreadable FIGURES.md row;
- `gate-5.6`: a row missing a corner.

`tests/mutants.test` has `mutants-2.2`, for a survivor's row removed or a row added, and `mutants-2.3`: a Mutant row it cannot read (its number not a number, or cut before "survives") is an error naming the line, never skipped.

### What the independent decks cover

Per cell, the entries of the plain library at tt_025C_1v80 that
`cover.test` compares, as entries x points per entry (the extracted
library's are the same), and the deck's ngspice work (each transient
drives the plain and the extracted copy at once; `tclsh
tests/all.tcl cover.test` prints the list):

| entry | usc_inv_1 | usc_inv_4 | usc_nand2_2 | usc_a22oi_1 | usc_mux2i_1 | usc_xor2_1 |
|---|---|---|---|---|---|---|
| timing tables, groups with `when` | - | - | - | 48 x 5-8 | 24 x 5-9 | 16 x 6-7 |
| timing tables, groups without `when` | 4 x 7 | 4 x 7 | 8 x 6 | 16 x 5-6 | 16 x 4-9 | 16 x 6-7 |
| output internal_power tables, with `when` | - | - | - | 24 x 5-8 | 12 x 5-9 | 8 x 6-7 |
| output internal_power tables, without `when` | 2 x 7 | 2 x 7 | 4 x 6 | 8 x 5-6 | 6 x 4-6 | 4 x 5-6 |
| input internal_power tables (slews) | - | - | 4 x 3 | 8 x 3 | 6 x 3 | - |
| leakage_power states | 2 | 2 | 4 | 16 | 8 | 4 |
| cell_leakage_power | 1 | 1 | 1 | 1 | 1 | 1 |
| pin capacitances (rise, fall, mean) | 3 | 3 | 6 | 12 | 9 | 6 |
| max_capacitance | 1 | 1 | 1 | 1 | 1 | 1 |
| transients, operating points | 9, 1 | 9, 1 | 22, 2 | 160, 8 | 69, 4 | 34, 2 |

The points of a table: the one where its rise and fall tables differ
most, a grid corner and an interior point off the diagonal drawn with
seed 34, and, for a state every group without `when` reads, those of
the other groups; the capacitance at (index_1[2], index_2[2]) on the
state of the pin's first timing group.  The corner sample's libraries
(usc_inv_1 and usc_nand2_2, plain and extracted, at tt_100C_1v80,
ff_n40C_1v95, ss_100C_1v60 and the off-grid tt_063C_1v47) get decks of
their own made the same way, one per corner (`cover_<corner>.sp`,
`cover_corners.test`: 27 to 31 transients each), every entry compared;
at ss the energy windows follow the characterisation's longer ones
where an output settles late (the deck measures each and the checker
takes the first at which both variants' outputs have settled, as the
characterisation does).  One entry there misses (FIGURES.md row 31).
Not covered by a deck: the libraries `scale.test` characterises at its
hold-out corners (usc_nand2_2 plain at tt_076C_1v90 and tt_080C_1v52)
and `gate_run.test`'s at ff_n40C_1v56 (FIGURES.md row 32).

The mutants (`tests/mutants/list.txt`, places by one rule per kind; each
cell: the check that kills it, as `tclsh tests/all.tcl mutants.test`
printed it on this tree; "-": the kind does not apply to the cell):

| mutant | usc_inv_1 | usc_inv_4 | usc_nand2_2 | usc_a22oi_1 | usc_mux2i_1 | usc_xor2_1 |
|---|---|---|---|---|---|---|
| table_x2 | timing | timing | timing | timing | timing | timing |
| entry_x1.5 | **survived** (FIGURES.md) | **survived** (FIGURES.md) | **survived** (FIGURES.md) | **survived** (FIGURES.md) | **survived** (FIGURES.md) | **survived** (FIGURES.md) |
| swap_delay | timing | timing | timing | timing | timing | timing |
| swap_transition | timing | timing | timing | timing | timing | timing |
| swap_power | power | power | power | power | power | power |
| swap_capacitance | timing | timing | **survived** (FIGURES.md) | **survived** (FIGURES.md) | timing | timing |
| sense_flip | timing | timing | timing | timing | timing | timing |
| related_pin | timing | timing | timing | timing | timing | timing |
| when_negated | power | power | power | timing | timing | timing |
| index_swap | timing | timing | timing | timing | timing | timing |
| maxcap_x2 | limit | limit | limit | limit | limit | limit |
| maxcap_x0.5 | limit | limit | limit | limit | limit | limit |
| leakage_x2 | power | power | power | power | power | power |
| leakage_least | power | power | power | power | power | power |
| nowhen_least | - | - | - | states | states | - |
| b_nowhen_index_swap | - | - | - | - | - | states |
| a_nowhen_fall_power_x0.5 | - | - | - | - | - | states |

The kill words of each: the cell, the arc (or pin) and the table the
edit touched.  Of 88, 80 are killed; the 8 survivors stand in
FIGURES.md: one interior entry x 1.5 at index (4, 2), which no deck reads,
on every cell, and the pin capacitances swapped where rise and fall
differ by less than the decks' 3 % (usc_nand2_2 A, 1.5 %; usc_a22oi_1 A1,
0.4 %).

## CI and its time table

`.ci/run` prints `FIGURES.md`, then runs `make check` (`tclsh
tests/all.tcl`) with an empty ngspice cache, so every model is made
afresh.  ngspice runs as many processes at once as the cores the run may
use (`nproc`, so a run pinned to two cores runs two).

**The budget.**  CI has 30 minutes on two cores, half the statement's
60, so that the checks still to come have room.  `FIGURES.md` opens with
its budget line: CI's wall time measured on a clean clone, with the
command that measured it (`time HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run`); `ci_items.test` fails when the line is missing, gives no
time, names a command not pinned to two cores, or a time past the
budget.  A change that moves CI's time measures it again and writes the
line anew.

**The fixed sample**, characterised once per run and read by every test
that needs it (`tests/common.tcl`):

| shared run | cells | corners | variants | grid points |
|---|---|---|---|---|
| `char` | the six default cells | tt_025C_1v80 | plain, extracted | 2548 (1274 each) |
| `corners` | usc_inv_1, usc_nand2_2 | tt_100C_1v80, ff_n40C_1v95, ss_100C_1v60, tt_063C_1v47 | plain, extracted | 1176 |
| `scaleproof` | usc_nand2_2 | 39 sample corners of `scale`, 3 hold-out corners | plain | 4116 (3822 + 294) |
| `extraction` | the six default cells (tt's RC style); usc_inv_1, usc_nand2_2 (ff's and ss's) | | extracted | Magic only |
| `faults` | usc_inv_1, usc_nand2_2 | tt_025C_1v80 | plain, schematic | playbacks and two re-characterisations |

Besides these, the tests run their own decks: playback at the corners
and centre of every grid (one process per cell, the plain, extracted
and schematic netlists side by side), the hand-written decks
(`cover.test`, whose runs `mutants.test` reads again from the cache,
and `cover_corners.test`, whose deck at tt_063C_1v47 `scale.test`
reads again), the design
whose power OpenSTA reports (`power.test`), the timed paths
(`sta.test`, `scale.test`, `merge_fault.test`), the command's own runs
(`cli.test`; `gate_run.test`'s: `usc_inv_1` and `usc_a22oi_1`
extracted at ff_n40C_1v56, and four patched copies of the tree at
tt_025C_1v80; `grid.test`'s: `char` and `scale` of usc_nand2_2 on the
5 x 7 grid, and the patched copy's `scale`, whose simulations come from
the cache), the merges of `merge_fault.test`'s tree and patched copy,
`minmax.test`'s patched copies (its own checks run there, no ngspice)
and the runner's small deck.

**How the run is laid out.**  `tests/all.tcl` starts a maker
(`tests/shared.tcl`) that makes `extraction`, `char`, `corners` and
`scaleproof`, in that order, while the files that need none of them run
beside it; the files then run in the order of the last shared run they
name, and a file waits for a run the maker has not finished.  Files
that make several runs give them to the runner together (the fault
runs, the playbacks, the paths), so that they fill the job slots.

**The time table**, printed before the closing line: one row per
shared run and per test file: wall seconds, CPU seconds (the process's
and every child's: ngspice, Magic, OpenSTA, Yosys), ngspice processes
started, grid points simulated and the ngspice processes' own CPU
seconds.  A shared run's row holds its own cost and the row of the file
that asked for it the rest, so the CPU column adds up to the run's CPU;
the maker's rows ran beside the files', so the wall column adds up to
more than the `elapsed` line under the table.  A file's wall time much
larger than its CPU is a file that waited for the maker.

On two cores the run is bound by its CPU: the run's CPU is 1.8 to 1.9
times its elapsed time, 91 to 92 % of it in ngspice (2739 of 2963 s in
the last measure), so its wall time follows the machine's speed: the
same work (84 ngspice processes, 8031 grid points) took 20 min 28 s
with 2376 CPU seconds and 26 min 40 s with 3080 on the same machine at
two times of one day.  With the power entries, the leakage points and
the `max_capacitance` searches in every characterisation, and the
independent power decks, the report_power design and the merge fault
(94 processes): 26 min 58 s, 2963 CPU seconds.  With the reference
gate's own `char` runs besides (`gate_run.test`: 250 CPU seconds, the
ngspice processes of its subprocesses not counted in the 94): 26 min
18 s with 2889 CPU seconds, and 29 min 55 s with 3254 CPU seconds in a
later run of the same work, 1109 tests passed in each.  With the
coverage decks in place of the flat decks of `indep.test`,
`indep_power.test` and `indep_corner.test` (82 processes), measured
one after the other on a slower machine, where one sky130 model load
takes 39.6 s of CPU: the tree before them 60 min 7 s (6572 CPU
seconds; those three files 1547 of them), this one 51 min 44 s (5646
CPU seconds; `cover.test`, `cover_corners.test` and `mutants.test` 878
of them), 1262 tests passed; CI took 19 min 35 s (1175 s) for that tree when it
landed.  With the user grids (`grid.test`: 659 CPU seconds, its
subprocesses' CPU counted in its row), the code-fault patches,
the min/max and garbled-input tests and the help tests (86 processes),
on the slower machine: 47 min 21 s, 5163 CPU seconds, 1469 tests
passed, measured at another time of day than the 51 min 44 s, when that
machine's speed differs.  On that machine no tree keeps the 30
minutes; FIGURES.md's budget line gives the measurement on landing and
these.

## Packages

Tcl 8.6 with its `tcltest`; ngspice 45; OpenSTA; Yosys; Magic;
coreutils' `sha256sum` for the cache key.  All are the packages the
statement names.
