# cusplace

cusplace is a Python library of matched-layout primitives for the SKY130 thick-oxide devices (pfet_g5v0d10v5 and nfet_g5v0d10v5), drawn with klayout.db. It draws transistors, taps, guard rings, common-centroid unit arrays, current mirrors and differential pairs by its own code and joins them with its own router, and each primitive returns a klayout.db cell with a record of its devices, nets and pins. The first block built with it is csdac9, a 9-level current-steering DAC with eight cascoded PMOS unit cells of 10 uA at 3.3 V.

doc/datasheet.md, written by `make datasheet` from the last sign-off run and its own simulations, gives csdac9's ports, supply, specification with margins, curves, layout and areas for those who use the block. doc/crossings.md gives csdac9 at the crossings of the specification's ranges. doc/primitives.md gives the current mirror and the differential pair with their test cells.

## Build and test

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs (numpy, klayout and pytest, with `pip install -e .`), so nothing else is run first.

| Command | Does |
|---|---|
| `make` | sizes csdac9 and the primitives' test cells from kit operating points, writes every netlist to build/spice/ and every layout to build/gds/, and prints the areas, the array's gate-area efficiency and the time the layout took |
| `make check-layout` | checks the drawn csdac9 array in build/gds/csdac9.gds: common centroid, dummies and guard rings |
| `make encoder` | runs the DEM encoder's testbench under Icarus on every code sequence in tests/cases/encoder and checks each trace against equations (4), (6) and (13) |
| `make crossings` | runs every bench once at the six crossings of signoff/csdac9_crossings.toml, and compliance over 40 samples at two of them, outside CI |
| `make datasheet` | writes doc/datasheet.md and doc/img/ from the last sign-off run and its own `signoff sim` runs |
| `make test` | builds as `make` does, runs `make check-layout` and `make encoder`, then runs the tests with pytest |
| `make signoff` | `signoff run signoff/csdac9.toml` on what was just built, into build/signoff/csdac9 or the folder that SIGNOFF_FOLDERS names |
| `make signoff-primitives` | `signoff run signoff/primitives.toml` on the test cells of the mirror and the differential pair, into build/signoff/primitives or the folder that SIGNOFF_FOLDERS names |

The build needs ngspice, Magic, netgen and KLayout on PATH, the encoder needs Icarus Verilog and Yosys, and the sky130A kit under $PDK_ROOT. .ci/run installs the Debian packages of any that the machine lacks, then runs `make` and `make test`, then `make signoff` with `make signoff-primitives` beside it at the lowest priority, and prints signoff/pending and the time of each part. It puts both sign-off runs in a folder outside the project, since a fault's copy of the project would otherwise take the other run's folder with it. doc/ci-time.md gives the time of each part on two cores.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and not kept here. `signoff run signoff/csdac9.toml` runs DRC, LVS and extraction on every cell with a layout, and every row of the specification over corners and mismatch, and `signoff run signoff/primitives.toml` does the same for the primitives' test cells. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, with its reason.

## Folders

| Folder | Contents |
|---|---|
| cusplace/ | the library |
| blocks/csdac9/ | sizing, schematic and layout generators of csdac9 |
| blocks/primitives/ | sizing and generators of the primitives' test cells |
| rtl/ | the DEM encoder in Verilog |
| tb/ | the encoder's Icarus testbench |
| benches/ | ngspice decks and their post scripts |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | pytest tests, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | design notes and the design review table |
