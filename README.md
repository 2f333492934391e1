# ilmcellsizer

ilmcellsizer is a Tcl sizing tool for current-steering DACs together with the block that proves
its sizes. The tool turns matching, output-impedance and headroom targets into unit-cell and
comparator sizes on SKY130 and SG13G2. The block is `seg6`, the 6-bit unary segment of a 6-6
segmented 12-bit DAC, with 63 unit cells of 16 uA, a calibration reference unit, the bias, a
row-column decoder and the current comparator `icomp` of the calibration loop.

The parts built so far are the comparator `icomp` of both kits, from schematic to layout to sign-off
on SKY130 and at schematic level on SG13G2, and the device tables, kit constants, mismatch relation,
unit-cell sizing and comparator sizing of the sizing tool for both kits, with the sized unit cell
held against ngspice, the sized comparator against the sign-off testbenches and the phase margin of
its SKY130 follower loop against an AC run of the segment (`cellsizer loop sky130`). The SG13G2 unit
cell is a regulated cascode, whose booster and bias the tool sizes and the proofs hold. The tool writes its
sizes into the comparator and unit-cell schematics of both kits, draws the SKY130 segment (slices,
array, bias, decoder and top) from the sizes, and a check holds every built netlist against the
sizes file. The SKY130 segment is held on its schematic by its full-scale, output-resistance and
power-up testbenches, and a check runs its decoder and slice logic at every code. Its transfer,
mismatch, calibration and settling testbenches and the unit-width fault take more time than CI
has, so they are run by `make characterise` and their rows stay open. The parts still to be built
are listed in `signoff/pending`.

## 1. Use

The commands below are used from the repository root.

| Command      | Result                                                                        |
|--------------|-------------------------------------------------------------------------------|
| `make`       | Builds every netlist, every SKY130 layout, and the device tables and kit constants of both kits |
| `make test`  | Builds as above, runs the size check and runs the project's own tests                           |
| `make cases` | Rewrites the device tables and kit constants committed under `tests/cases`                      |
| `make sigma` | Holds the predicted sigma/I against a 200-instance mismatch run on both kits                    |
| `make sizing` | Sizes the unit cell, bias and comparator of both kits from `targets/` into `build/sizes`     |
| `make resize` | Rewrites the committed sizes and predictions under `sizes/` from the targets                    |
| `make proofs` | Holds the committed predictions of the unit cell against ngspice on both kits                  |
| `make rings` | Checks the guard rings of the built SKY130 comparator                                           |
| `make compare` | Holds the comparator and segment figures against the last sign-off run of both kits           |
| `make characterise` | Runs the SKY130 segment testbenches that CI leaves out and the unit-width fault, and holds their figures against the predictions and by hand |
| `make schematics` | Writes the sizes of `sizes/` into the schematics and symbols under `xschem/`, and draws the segment cells |
| `make decoder` | Runs the decoder and slice logic of the SKY130 segment netlist at every code in both modes     |
| `make sizes` | Holds every MOS of the built netlists against the sizes file within 0.5 %                      |
| `make venv` | Installs the pinned CACE release from PyPI into `build/venv`                                   |
| `make cace` | Runs the CACE datasheets of the comparator and the unit cell of both kits whole                 |
| `make cace-short` | Runs the same datasheets at tt and the two extreme corners and judges them, as CI does   |

`make` runs as many table jobs as `nproc` gives, and `JOBS=N` sets another number. The sizing tool
is `cellsizer/cellsizer`, and `cellsizer help` lists its commands. The device tables, the kit
constants, the mismatch relation, the unit-cell and comparator sizing, the schematic writer and the
size check are described in "Sizing tool, SKY130 and SG13G2", the comparator of both kits in
"icomp current comparator", the SKY130 segment, its testbenches and its decoder check in "seg6
segment schematic, SKY130", the CACE datasheets and their results in "seg6 CACE characterisation
of icomp and unit", and the time of CI against its budget in "seg6 CI time budget", all under
`doc/`.

`make signoff` runs the sign-off of both configurations, and `make compare` then reads their
results. A sign-off run takes minutes. One simulation of the SKY130 segment holds up to 3.24 GB, so
the SKY130 run takes only the cores that `make sky130-cores` gives for the free memory. The
continuous integration runs `make venv`, builds the netlists, layouts, tables and constants, starts
both sign-off runs side by side, runs `make test` and `make cace-short` beside them, and then runs
`make compare`.

```
signoff run signoff/seg6_sky130.toml
signoff run signoff/seg6_sg13g2.toml
```

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that everything that failed is held in `signoff/pending`, the
list of open items. No release is made while that list holds a row.

## 2. Tools

The tools below must be on the PATH, and `PDK_ROOT` must hold `sky130A` and `ihp-sg13g2`.

| Tool      | Version   | Use                                               |
|-----------|-----------|---------------------------------------------------|
| tclsh     | 8.6       | sizing tool and tests                             |
| ngspice   | 45        | benches, device tables and mismatch runs          |
| xschem    | 3.4       | schematics and netlists                           |
| Magic     | 8.3       | layout generator, DRC and extraction              |
| netgen    | 1.5       | LVS                                               |
| KLayout   | 0.30      | DRC with the kit's deck, and the ring check       |
| CACE      | 2.13.0    | characterisation of `icomp` and `unit` on the schematic netlists, installed from PyPI into `build/venv` by `make venv` |
| signoff   |           | sign-off                                          |

The ring check runs in the Python named by `PYTHON_EXE` (or `python3`), which must hold the
`klayout` module. `.ci/run` installs the Debian packages that the build needs and checks that the
other tools are present.

## 3. Repository

The folders below hold the sources. Everything under `build/` is made by `make` and is never
committed.

| Folder       | Contents                                                         |
|--------------|------------------------------------------------------------------|
| `cellsizer/` | Tcl package and command                                          |
| `kits/`      | per-kit facts                                                    |
| `targets/`   | default targets per kit                                          |
| `sizes/`     | device sizes and predictions per kit, written by the tool        |
| `xschem/`    | schematics and symbols per kit, with sizes written by the tool   |
| `cace/`      | CACE datasheets and templates per kit, written by the tool       |
| `benches/`   | ngspice decks for sign-off                                       |
| `layout/`    | Magic Tcl layout generator                                       |
| `signoff/`   | configurations, locked specification copies and `pending`        |
| `doc/`       | design notes and the design review                               |
| `tests/`     | test cases, fixtures and planted fault patches                   |
