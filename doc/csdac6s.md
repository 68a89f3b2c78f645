# csdac6s

csdac6s is a 6-bit segmented current-steering DAC. The three MSBs drive seven unary units of 8 LSB and the three LSBs drive binary units of 1, 2 and 4 LSB, where the LSB is one source segment of csdac9 (2.5 uA), so the full scale is 157.5 uA. Its specification is the locked signoff/csdac6s.limits.toml. So far we have built its unit array, csdac6s_array. The cascodes, switches, drivers, bias, decoder and benches follow with the top cell, and until then the rows of the specification stand open on signoff/pending.

## The unit array

blocks/csdac6s/sizing.py takes csdac9's source segment (pfet_g5v0d10v5, W 28.94 um, L 5.85 um, two fingers) and gives each unit its segment count. blocks/csdac6s/layout.py hands the counts to cusplace/array.py, which places and draws them as it does csdac9's array.

| Unit | Segments | Current | Drain net |
|---|---|---|---|
| T1 to T7 | 8 each | 20 uA each | CASCODE_SOURCE_T1 to CASCODE_SOURCE_T7 |
| L0 | 1 | 2.5 uA | CASCODE_SOURCE_L0 |
| L1 | 2 | 5 uA | CASCODE_SOURCE_L1 |
| L2 | 4 | 10 uA | CASCODE_SOURCE_L2 |
| reference | 16 | 40 uA | CASCODE_SOURCE_REFERENCE |

The 79 segments and one core dummy fill a core of 8 rows by 10 columns inside the ring of dummies. The cell's ports are VDD, VBP and the eleven drain nets.

- Every unit with an even count is placed in pairs of positions that are mirror images through the array centre, so its centroid is the centre exactly and a linear gradient leaves it unchanged.
- L0 has one segment, and its mirror position holds the core dummy. So L0 is the only unit off the centre, and L0 and the dummy together are centred.
- The swap search of csdac9's array moves whole pairs, the pair that L0 shares with the dummy among them, and brings each unit's second moments close to those of the whole core.
- The core dummy is the unit segment with its gate on the row's gate line and its drain tied to its source on VDD, so it carries no current. The schematic holds it as a pfet with drain and source on VDD and gate on VBP. The dummies of the ring have every terminal on VDD.
- Each drain net has a met3 lane over every active column and a met2 track below the rings, all of one length. Each segment adds its drain bar and one via, so a unit's met2 grows with its count.

The placement from `make csdac6s`, top row first, with the ring and the core dummy as dots and the reference as R:

```
 .  .  .  .  .  .  .  .  .  .  .  .
 .  R T2 T3 T4 T6 T6 T5  R T1 T2  .
 . T5 T7 L2 T1 T7  R T4  R L2 T7  .
 . T1  R  . T3 T7 T5 T3 T4  R T3  .
 . T4 T6  R T2 T1 T2  R L1 T5 T6  .
 . T6 T5 L1  R T2 T1 T2  R T6 T4  .
 . T3  R T4 T3 T5 T7 T3 L0  R T1  .
 . T7 L2  R T4  R T7 T1 L2 T7 T5  .
 . T2 T1  R T5 T6 T6 T4 T3 T2  R  .
 .  .  .  .  .  .  .  .  .  .  .  .
```

A request that can't be placed this way is refused with its reason. A core without a centre position takes one unit of odd count, a core with one takes two, the larger on the centre, and the odd unit that shares a pair needs a core dummy left over.

## Figures

From `make csdac6s` (blocks/csdac6s/layout.py) and `make check-layout-csdac6s`, both on 9866b1a.

| Figure | Value |
|---|---|
| cell | 166.42 x 165.21 um, 27494 um2 |
| column and row pitch | 13.60 um and 15.295 um |
| gate area of the 79 segments | 13374.6 um2 |
| gate area over the active core | 81.5 % of 16404 um2 |
| gate area over the core with its ring of dummies | 54.2 % of 24670 um2 |
| gate area over the cell | 48.6 % |
| centroid offset of every unit but L0 | 0.000 um in x and y |
| centroid offset of L0 | x +34.000 um, y -22.942 um (2.5 column and 1.5 row pitches) |
| L0 with the core dummy | 0.000 um in x and y |
| drain lanes | met3 1376.55 um for every unit, met2 from 142.70 um (L0) to 243.20 um (reference) |

csdac9's array has 82.9 % of its active core in gate area and 49.5 % with its ring. The larger core of csdac6s leaves a smaller share to the ring.

## Sign-off of the array

`signoff run signoff/csdac6s.toml` runs DRC, LVS and extraction with wire resistance (parasitics = "rc") on csdac6s_array, since its supply straps carry the whole 197.5 uA of the units and the reference. The spec rows have no bench yet and stay open on signoff/pending as "not built yet: the csdac6s top cell".

The layout check (`make check-layout-csdac6s`) reads the array from the GDS alone. Every unit of even count must be centred within 0.05 um, the odd unit's offset is printed as a figure, and the odd unit with the core dummies must be centred within 0.05 um. The dummy ring and both guard rings are judged as in csdac9's array. The planted fault msb_segment_moved (tests/faults) swaps the lowest segment of T1 with a side neighbour of another unit, which moves T1 by +1.700 um and the reference by -0.850 um in x, and the check must fail on it.
