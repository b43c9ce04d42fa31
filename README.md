# rfprimitives

A library of SG13G2 layout primitives for 5 GHz driver stages, and a differential cascode driver block built only from them. Each cell is described by a YAML sizing record in `records/`. From the record the build draws the layout with the kit's PCells, writes the SPICE netlist that serves as its schematic and writes a LEF abstract.

| primitive | use in the driver |
|---|---|
| guard ring | around every transistor group |
| isolated NMOS well | under every NMOS group |
| common-centroid differential pair | the M1 pair |
| cascode current-mirror array, 1:5 and 1:20 | the bias and the output stacks |
| reference stack, the mirror's reference column alone | the driver's bias, with the M1 pair and M2 as its output stack |
| multi-finger output device | the common-gate pair |
| cap_cmim array | DC blocks, bypass and decoupling |
| rppd array | input real part, feedback and bias feeds |
| spiral inductor | input and load inductors |

## Package

The package grows by rooms of one role each, and no module imports from a room above its own.

| room | contents |
|---|---|
| `rfprimitives/layout/` | technology tables with their citations, kit access, device rows, drawing helpers, guard rings, wells, straps, nominal passive values |
| `rfprimitives/records.py` | what every record shares, its reading, numbers and units, and the field checks |
| `rfprimitives/models/` | the inductor pi model, partial inductances and coupling lines |
| `rfprimitives/cells/` | one module a primitive, with its record's fields and checks beside its drawing, and `kinds`, which reads a record of any kind |
| `rfprimitives/extraction/` | the own extraction of cells with coils, wiring capacitance of nets |
| `rfprimitives/checks/` | the ring check |
| `rfprimitives/` | `build`, `netlist`, `lef` and `configuration`, which use every room |

`tests/test_package.py` holds the order and finds no import circle. The move into rooms changed no drawing. Every layout of the 19 records and the 100 sweep cases built at bf9f54d equals the one built at 6347177 in a KLayout XOR of every layer and in its texts.

## Requirements

| tool | use |
|---|---|
| `signoff` | the machine's sign-off command, which is the project's sign-off and is required |
| Magic | parasitic extraction |
| Netgen | LVS |
| KLayout, with its Python module in `$PYTHON_EXE` | drawing the layouts |
| ngspice | testbenches |
| ihp-sg13g2 under `$PDK_ROOT` | the process kit |

The Python packages are listed in `pyproject.toml`.

| variable | value |
|---|---|
| `PDK_ROOT` | folder that holds the kit, `/opt/pdk` on the project's machines |
| `PDK` | `ihp-sg13g2` |
| `PYTHON_EXE` | the Python that has the klayout module |

## Building and checking

On a fresh machine, from the repository's root:

```
make
make check
```

`make` builds the layout, the schematic netlist and the LEF abstract of every record under `build/`. `make check` runs the unit tests, the project's own layout check (the ring check, on every built cell), the generator sweep and both sign-off runs, `signoff run signoff/primitives.toml` and `signoff run signoff/cascode_driver.toml`, then prints `signoff/pending`.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

The generator sweep, `make sweep`, builds each record of `tests/cases/sweep/`, copies of the landed records with one to three fields moved to the reader's bounds and the strap check's limits, and runs the ring check and `signoff run signoff/sweep.toml --only drc,lvs,pex,lef` on them. Its last line is `SIGNOFF PARTIAL` when every case is clean, as the cases have no benches. The records are written by `tests/cases/sweep/generate.py`.

`make values` gives the value of every passive array and coil at the three corners beside its target, and `make values VALUED="cap_dc_in res_bias"` of the cells named. `make characterise` runs the characterisation benches of every pair and output device, or of those that `CHARACTERISED` names, at the three corners, on the schematic and on the extracted netlists, and writes `build/characterise/table.rst`. Neither is part of `make check`.

`.ci/run` installs the packages and runs both commands.

## Adding a cell

1. Copy a record of the same kind into `records/` under the new cell's name, set `cell:` to that name and change its sizes. `doc/records.rst` gives every field, its unit and its bounds.
2. `make config` writes the cell into `signoff/primitives.cells.toml`, the generated list of the sign-off cells with their ports, extraction and benches. Commit the record and that file together. `make check` fails while the list is out of date with `records/`.
3. `make cell RECORD=records/NAME.yaml` builds the one cell and runs its ring check and `signoff run` with drc, lvs, pex and lef on it alone, in `build/cell/NAME/`.
4. `make check` then signs it off with the others.

## Results

Every figure comes from a `make check` run, and each report in `doc/` names the run that made it. The reference manual in `doc/` has Primitives, for the built cells, their sign-off figures and the ring check, Records, for the sizing records and the bounds of every field, Mirror bias leg, Characterisation, for the transconductance and capacitances of the driver's M1 and M2 as drawn, Inductor model, for the coils' pi model, Coupling, for the mutual inductance between coils and the coupling lines of the benches, Coil extraction, for the own extraction of the cells that hold a coil, Sp bench, for the driver's S-parameter bench, its contract with the driver's schematic and its cross-checks on a stand-in, and Design review, with what covers each of its findings. What is not built or not met yet is listed in `signoff/pending`.
