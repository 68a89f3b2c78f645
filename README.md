# cusplace

cusplace is a Python library of matched-layout primitives for the SKY130 thick-oxide devices (pfet_g5v0d10v5 and nfet_g5v0d10v5) and the res_xhigh_po resistor, drawn with klayout.db. It draws transistors, resistors, taps, guard rings, common-centroid unit arrays, point-symmetric resistor arrays, current mirrors, differential pairs and binary switch trees of transmission gates by its own code and joins them with its own router, and each primitive returns a klayout.db cell with a record of its devices, nets and pins. The first block built with it is csdac9, a 9-level current-steering DAC with eight cascoded PMOS unit cells of 10 uA at 3.3 V. The second, strdac16, is a 16-level resistor-string DAC on res_xhigh_po with a switch tree, and doc/strdac16.md is its design note. The third, csdac6s, is a 6-bit segmented current-steering DAC with seven unary units of 8 LSB and binary units of 1, 2 and 4 LSB in one common-centroid array of weighted units, and doc/csdac6s.md is its design note. doc/gradients.md gives what linear and quadratic gradients do to both current-steering arrays.

doc/datasheet.md, written by `make datasheet` from the last sign-off run and its own simulations, gives csdac9's ports, supply, specification with margins, curves, layout and areas for those who use the block. doc/crossings.md gives csdac9 at the crossings of the specification's ranges. doc/primitives.md gives the current mirror and the differential pair with their test cells.

## Using the library

Each primitive draws into a klayout.db layout that we give it and returns a record of its cell, devices, pins and nets. The record's `subcircuit()` holds every device of the record, with the record's pin nets as ports in the order of their first pin, and `cusplace.netlist.write` writes it as SPICE. The example below draws a 1:4 pfet current mirror and a resistor array of two units, each two res_xhigh_po segments in series, and writes the GDS and SPICE of each into the current folder.

```python
import klayout.db as db

from cusplace import netlist
from cusplace.mirror import mirror
from cusplace.resistor_array import resistor_array

layout = db.Layout()
layout.dbu = 0.001
bias = mirror(layout, "pfet_g5v0d10v5", 8.24, 6.75, 2, ratio=(1, 4), name="bias_mirror")
divider = resistor_array(layout, [("TOP", "MID"), ("MID", "BOTTOM")], 5.73, 8.7, series=2, name="divider")

for primitive in (bias, divider):
    name = primitive.cell.name
    options = db.SaveLayoutOptions()
    options.select_cell(primitive.cell.cell_index())
    layout.write(f"{name}.gds", options)
    netlist.write(f"{name}.spice", primitive.subcircuit(), "the README example")
```

| File | Subcircuit and ports |
|---|---|
| bias_mirror.gds, bias_mirror.spice | bias_mirror VSS VDD IN OUT, five pfets (one input, four output) |
| divider.gds, divider.spice | divider TOP MID BOTTOM VSS, four res_xhigh_po segments |

Keep the layout in a variable while the records are used, since a cell whose layout Python has freed can no longer be read.

The mirror's VSS holds only the p-tap ring around its n-well, and no device uses it, since the pfets' bodies are on VDD. The netlist keeps it as a port with a comment line, and the level above ties it to ground. Any other port that no device uses is refused as left open. `subcircuit(name, ports)` takes another name or a list of ports of our own choosing.

For LVS, signoff wants every port of the schematic labelled on a drawn shape of the top cell. The p-tap ring of a pfet array carries no such label, so for LVS we leave VSS out of that cell's ports, as the primitives' test cells do. With the ring labelled in the top cell, both signoff and netgen matched a mirror whose VSS port held only the ring on both sides.

## Build and test

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs (numpy, klayout and pytest, with `pip install -e .`), so nothing else is run first.

| Command | Does |
|---|---|
| `make` | sizes csdac9 and the primitives' test cells from kit operating points, writes every netlist to build/spice/ and every layout to build/gds/, and prints the areas, the array's gate-area efficiency and the time the layout took |
| `make strdac16` | sizes strdac16's string and switch tree and writes the netlists and layouts of strdac16_string, strdac16_tree and the whole strdac16 to build/spice/ and build/gds/ |
| `make csdac6s` | sizes csdac6s's slices from csdac9's and writes the netlists and layouts of csdac6s_array and the whole csdac6s to build/spice/ and build/gds/, and prints the array's area, gate-area efficiency and each unit's centroid offset |
| `make check-layout` | checks the drawn csdac9 array in build/gds/csdac9.gds (common centroid, dummies and guard rings), the strdac16 string's resistor array in build/gds/strdac16_string.gds (point symmetry of every unit, a dummy at both ends of every row, the p-tap ring) and csdac6s_array in build/gds/csdac6s_array.gds (every unit of even count centred, the odd unit's offset printed and judged with the core dummy, dummies and guard rings) |
| `make encoder` | runs the DEM encoder's testbench under Icarus on every code sequence in tests/cases/encoder and checks each trace against equations (4), (6) and (13) |
| `make decoder` | runs the csdac6s segment decoder's testbench under Icarus on all 64 codes and checks the trace in Python |
| `make crossings` | runs every csdac9 bench once at the six crossings of signoff/csdac9_crossings.toml, and compliance over 40 samples at two of them, strdac16's dc and settle benches once at the six crossings of signoff/strdac16_crossings.toml, and csdac6s's dc bench once at the six crossings of signoff/csdac6s_crossings.toml, outside CI |
| `make datasheet` | writes doc/datasheet.md and doc/img/ from the last sign-off runs of csdac9, strdac16 and csdac6s and its own `signoff sim` runs |
| `make test` | builds as `make` does, runs `make check-layout`, `make encoder` and `make decoder`, then runs the tests with pytest, all but the strdac16 bench tests, which `make signoff-strdac16` runs |
| `make signoff` | `signoff run signoff/csdac9.toml` on what was just built, into build/signoff/csdac9 or the folder that SIGNOFF_FOLDERS names |
| `make signoff-primitives` | `signoff run signoff/primitives.toml` on the test cells of the mirror and the differential pair, into build/signoff/primitives or the folder that SIGNOFF_FOLDERS names |
| `make signoff-strdac16` | `signoff run signoff/strdac16.toml` on strdac16, into build/signoff/strdac16 or the folder that SIGNOFF_FOLDERS names, then the strdac16 bench tests, which compare that run's figures with the sizing |
| `make signoff-csdac6s` | `signoff run signoff/csdac6s.toml` on csdac6s, into build/signoff/csdac6s or the folder that SIGNOFF_FOLDERS names |
| `python3 doc/gradients.py` | prints the gradient study's tables from build/gds/csdac9_array.gds and build/gds/csdac6s_array.gds |

The build needs ngspice, Magic, netgen and KLayout on PATH, the encoder needs Icarus Verilog and Yosys, and the sky130A kit under $PDK_ROOT. .ci/run installs the Debian packages of any that the machine lacks, then runs `make`, then `make test`, `make signoff-strdac16` and `make signoff` one after the other with `make signoff-csdac6s` beside all three from the start and `make signoff-primitives` beside `make signoff` at the lowest priority, and prints signoff/pending and the time of each part. It puts the sign-off runs in a folder outside the project, since a fault's copy of the project would otherwise take the other run's folder with it. doc/ci-time.md gives the time of each part on two cores.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and not kept here. `signoff run signoff/csdac9.toml` runs DRC, LVS and extraction on every cell with a layout, and every row of the specification over corners and mismatch, and `signoff run signoff/primitives.toml` and `signoff run signoff/strdac16.toml` do the same for the primitives' test cells and for strdac16. `signoff run signoff/csdac6s.toml` does the same for csdac6s and its array. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, with its reason.

## Folders

| Folder | Contents |
|---|---|
| cusplace/ | the library |
| blocks/csdac9/ | sizing, schematic and layout generators of csdac9 |
| blocks/primitives/ | sizing and generators of the primitives' test cells |
| blocks/strdac16/ | sizing, schematic and layout generators of strdac16 |
| blocks/csdac6s/ | sizing, schematic and layout generators of csdac6s, and the check of its decoder's trace |
| rtl/ | the DEM encoder and the csdac6s segment decoder in Verilog |
| tb/ | their Icarus testbenches |
| benches/ | ngspice decks and their post scripts |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | pytest tests, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | design notes and the design review table |
