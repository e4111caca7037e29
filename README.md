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

`make` writes into `build/`:

- `uscal_sky130A_tt_025C_1v80.lib`: the project's own cells (plain
  netlists from `cells/sky130A/`);
- `uscal_sky130A_tt_025C_1v80_extracted.lib`: the same cells with the
  netlists Magic extracts from the twins' layouts (junction areas and
  parasitic capacitances);
- `report.md`: ngspice processes and points, wall time, and the
  reference proof: per table the median and worst error against the
  twin's table in the kit's shipped Liberty, with a histogram.

## The command

    bin/uscal help
    bin/uscal char --kit sky130A --corner tt_025C_1v80 --cells usc_inv_1 --out DIR [--jobs N] [--variants plain,extracted]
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
| `synth/` | Yosys scripts (mapping and equivalence proof) |
| `tests/` | tcltest files, run by `tests/all.tcl`; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` |

## How a table is made

One ngspice process per arc and corner loads the kit's models once and
loops over the grid in a `.control` block (`alterparam`, `reset`,
`tran`, `meas`).  The related input is a linear ramp whose transition
between the shipped header's slew thresholds, derated by
`slew_derate_from_library`, is the table's `input_net_transition`; it
rises, then falls one edge later, and each edge lasts two ramps plus a
settle time that grows with the load.  Delays are measured at the
header's input and output thresholds, transitions between its slew
thresholds divided by `slew_derate_from_library`.  An output that has
not settled within 2 % of the rail at the end of its edge, or a measure
that fails, is an error naming cell, arc and point.  The index values
are those of the twin's table in the shipped Liberty; the pin
capacitance is the charge the input source delivers over an edge.

## Packages

Tcl 8.6 with tcllib (`sha256`, `cmdline`, `tcltest`); ngspice 45; OpenSTA;
Yosys; Magic.  All are the packages the statement names.
