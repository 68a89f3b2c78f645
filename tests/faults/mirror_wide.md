# The planted wide mirror output

tests/faults/mirror_wide.patch draws the output segment output_1 of mirror_p4 0.2 um wider than the other segments, in the schematic and in the layout. It becomes W 8.44 um in two fingers of 4.22 um, where the sizing draws 8.24 um, and L stays at 6.75 um. Both views come from the primitive's record. blocks/primitives/cells.py names the segment and its W, the mirror hands them to the array, and the array draws that segment as a cell of its own and records its W for the schematic.

The rows of the array had no room for a taller segment, since the gate and source rails of a segment fill the row pitch to the metal spacing. The wider segment therefore sits 0.1 um lower, so that its gate rail meets the row's gate line, its drain bar and via stack follow its own drain, and the rows move 0.1 um apart. The cell grows from 111.02 x 22.18 um to 111.02 x 22.39 um. `signoff run signoff/primitives.toml --only drc,lvs` passes in the patched copy, and the extracted netlist holds the two 4.22 um fingers between OUT, IN and VDD.

## Hand calculation

All segments share the gate voltage, and the bench holds OUT at IN's voltage, so each segment carries a current in proportion to its W. With one output segment wider by dW, the output has 4 W + dW against W at the input, and

    mirror_error = dW / (4 W) = 0.2 / (4 x 8.24) = 0.61 %

which is three times the 0.2 % limit. The limit is crossed at dW = 0.002 x 4 x 8.24 = 0.066 um, so 0.06 um more would give 0.18 % and pass, and 0.07 um would give 0.21 % and fail. The figure does not depend on the corner in this calculation. Checks of the figures (in the note Current mirror and differential pair) found that 1 % more W on every output segment moves the ratio by 1.020 %, so we expect the simulated figure about 2 % above 0.61 %.

## Simulated

We applied the patch to a copy of the project, ran `make` there and then, in the copy,

    signoff sim signoff/primitives.toml mirror --corner tt,ss_hot,ff_cold --samples 0 --out /tmp/primfaults/sim/mirror_wide -j 2

on the extracted netlists, and once more with `--schematic`. The clean column comes from the same command in an unpatched copy.

| Corner | clean error % | patched ratio | patched error % | patched error on the schematic % | times the limit |
|---|---|---|---|---|---|
| tt | 0.0029 | 4.0245 | 0.613 | 0.619 | 3.1 |
| ss_hot | 0.0024 | 4.0253 | 0.632 | 0.637 | 3.2 |
| ff_cold | 0.0034 | 4.0236 | 0.590 | 0.595 | 2.9 |

The clean ratio is 3.9999 at every corner, so the planted segment moves it by 0.616 % at tt, 0.635 % at ss_hot and 0.593 % at ff_cold, from 2 % below to 5 % above the hand calculation. The faults check of `signoff run signoff/primitives.toml -j 2` reads the same three values and fails the row mirror_error at every corner.
