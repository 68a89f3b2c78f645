# The planted mis-sized unit

tests/faults/unit_missized.patch draws the four segments of unit 1 with 0.35 of the width of the others (10.13 um in place of 28.94 um, two fingers each, L unchanged), in the schematic and in the layout. The narrow segments sit higher in their places, so that their gate rails meet the row's gate line, and a met2 piece joins each drain bar to the row's.

## Hand calculation

With the gate voltage set by the reference, a unit's current follows its width, so unit 1 carries a fraction 1 - x of a nominal unit. The inl row fits the line through codes 0 and 8, whose step is (8 - x) / 8 of a unit. Code 1 is unit 1 alone, so

    INL(1) = (1 - x) / ((8 - x) / 8) - 1 = -7 x / (8 - x)

and its size passes 0.5 LSB for x > 4 / 7.5 = 0.533. A wider unit 1 needs x < -4 / 6.5, more than 62 % of extra width, and a unit in the middle of the code range about twice as much. We take unit 1 at 35 % of its width, which the line above puts at x = 0.65 and 0.62 LSB. Mismatch moves the INL of a sample by about 0.01 LSB.

## Simulated

`signoff sim signoff/csdac9.toml dc --samples 0` on the extracted netlist of a patched copy gave

| Corner | unit 1 uA | x | INL LSB, formula with this x | INL LSB, printed |
|---|---|---|---|---|
| tt | 3.825 | 0.618 | 0.586 | 0.586 |
| ss_hot | 3.760 | 0.624 | 0.592 | 0.592 |
| ff_cold | 3.885 | 0.612 | 0.580 | 0.580 |

Unit 1 carries about 9 % more than 0.35 of a unit, which we have not traced further. The INL still passes 0.5 LSB at every corner, and the formula gives the printed INL from the simulated unit 1 current.
