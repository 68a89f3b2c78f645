# The planted wide pair segment

tests/faults/diffpair_wide.patch draws the side A segment a_1 of diffpair_n 0.28 um wider than the other segments, in the schematic and in the layout. It becomes W 15.66 um in two fingers of 7.83 um, where the sizing draws 15.38 um, and L stays at 6.15 um. a_1 is the left segment of the quad's lower row. Both views come from the primitive's record. blocks/primitives/cells.py names the segment and its W, the pair hands them to the array, and the array draws that segment as a cell of its own and records its W for the schematic.

The rows of the array had no room for a taller segment, since the hvntm implant around each segment fills the row pitch to its spacing. The wider segment therefore sits 0.14 um lower, so that its gate rail lines up with the others' in its row, and its gate, drain and source vias sit on its own rails. Its source rail then reaches 0.25 um below the others', and the rows move 0.25 um apart. The cell grows from 86.43 x 41.44 um to 86.43 x 42.19 um. `signoff run signoff/primitives.toml --only drc,lvs` passes in the patched copy, and the extracted netlist holds the two 7.83 um fingers between DP, INP and TAIL.

## Hand calculation

Side A has 4 W + dW of width against 4 W on side B. For equal currents side A needs less VGS, by about ln(1 + dW / (4 W)) / (gm/ID), and the bench reads that as a negative offset, since INP drives side A. Here

    dW / (4 W) = 0.28 / (4 x 15.38) = 0.455 %

and with the gm/ID of each corner from Sizing (in the note Current mirror and differential pair)

| Corner | gm/ID 1/V | offset mV | times the limit |
|---|---|---|---|
| tt | 11.93 | 0.381 | 3.8 |
| ss_hot | 9.26 | 0.490 | 4.9 |
| ff_cold | 14.90 | 0.305 | 3.0 |

ff_cold, where gm/ID is highest, sets the size. There the 0.1 mV limit is crossed at dW / (4 W) = exp(0.0001 x 14.90) - 1 = 0.149 %, or dW = 0.092 um, so 0.09 um more would give 0.098 mV and pass, and 0.10 um would give 0.109 mV and fail.

## Simulated

We applied the patch to a copy of the project, ran `make` there and then, in the copy,

    signoff sim signoff/primitives.toml diffpair --corner tt,ss_hot,ff_cold --samples 0 --out /tmp/primfaults/sim/diffpair_wide -j 2

on the extracted netlists, and once more with `--schematic`. The clean column comes from the same command in an unpatched copy.

| Corner | clean offset mV | patched offset mV | patched offset on the schematic mV | hand calculation mV | times the limit |
|---|---|---|---|---|---|
| tt | 0.000089 | -0.394 | -0.361 | 0.381 | 3.9 |
| ss_hot | 0.000089 | -0.507 | -0.472 | 0.490 | 5.1 |
| ff_cold | 0.000089 | -0.316 | -0.285 | 0.305 | 3.2 |

The extracted offsets lie 3.5 % above the hand calculation at every corner and those of the schematic 4 % to 7 % below it, which we have not traced further. The smallest, 0.285 mV on the schematic at ff_cold, is still 2.8 times the limit. The faults check of `signoff run signoff/primitives.toml -j 2` reads the same three extracted values and fails the row diffpair_offset at every corner.
