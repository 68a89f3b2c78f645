# csdac6s

csdac6s is a 6-bit segmented current-steering DAC. The three MSBs drive seven unary units of 8 LSB and the three LSBs drive binary units of 1, 2 and 4 LSB. The LSB is one source segment of csdac9 (2.5 uA), so the full scale is 157.5 uA. Each unit is csdac9's slice scaled with its segment count, and the bias is csdac9_bias unchanged. Its specification is the locked signoff/csdac6s.limits.toml.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V +/- 10 % |
| VSS | supply | ground, substrate |
| IREF | input | 40 uA sunk from the pin |
| T1 to T7 | input | unary MSB units, thermometer order, 3.3 V CMOS levels, high steers the unit into OUTP |
| L0 to L2 | input | binary LSB units of 1, 2 and 4 LSB |
| OUTP, OUTN | output | complementary current outputs, compliance 0.5 V to 2.5 V |

rtl/seg_decoder.v turns a 6-bit binary code into T1 to T7 and L0 to L2. `make decoder` runs its Icarus testbench over all 64 codes and checks the trace in Python (blocks/csdac6s/decoder.py), which `make test` includes.

## The circuit

Every unit is the circuit of a csdac9 unit: its source segments in the array, a cascode M2 on VBC, two steering switches M3 and M4 and two inverters that drive them. blocks/csdac6s/sizing.py scales csdac9's slice to each segment count.

- The cascode and the switches keep csdac9's width per segment, so every segment sees the same source-drain voltages as in csdac9 and the same compliance.
- The drivers keep csdac9's size down to csdac9's unit of four segments and double for the units of eight, whose switches are twice as wide.
- Below csdac9's unit each switch takes one finger a segment. A single finger of 3.27 um for the 2-LSB unit lies in the kit's model bin for 3 um to 7 um at L 0.5 um, and at ff_cold its impact ionisation put 64 nA into the output at 0.5 V, a compliance of 1.35 % on the schematic. Two fingers of 1.635 um brought it to 0.095 %.
- The reference is sixteen segments fed by IREF through csdac9_bias, whose four reference cascodes match a unit of four segments each.

| Unit segments | Cascode W/L | Switch W/L | Driver nfet W/L | Driver pfet W/L |
|---|---|---|---|---|
| 1 (L0) | 10/1 um, 5 fingers | 1.635/0.5 um, 1 finger | 1/0.5 um | 0.42/4 um |
| 2 (L1) | 20/1 um, 5 fingers | 3.27/0.5 um, 2 fingers | 1/0.5 um | 0.42/4 um |
| 4 (L2) | 40/1 um, 5 fingers | 6.54/0.5 um, 1 finger | 1/0.5 um | 0.42/4 um |
| 8 (T1 to T7) | 80/1 um, 10 fingers | 13.08/0.5 um, 2 fingers | 2/0.5 um, 2 fingers | 0.84/4 um, 2 fingers |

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

## Figures of the array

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

## Layout

blocks/csdac6s/layout.py draws the whole block from the sizing. The bias sits at the bottom, the slices stand in two rows above it, and the array is on top. The upper row holds T1 to T5 and the lower one T6, T7, L2, L1 and L0. The inputs are met2 pads on the left edge beside the slice rows, with IREF, VSS and VDD, and OUTP and OUTN leave on the right. The router of cusplace joins the 27 nets. The cell is 273.54 x 284.55 um (77836 um2), extracted with wire resistance (parasitics = "rc") like csdac9.

## Benches

The benches are in benches/csdac6s and run through signoff on the extracted block with wire resistance. Each holds the outputs or loads them as the row asks, and feeds IREF from an ideal 40 uA sink in the deck.

- dc holds OUTP and OUTN at 1.5 V and steps eleven states as a DC continuation in steps of 1 s, as csdac9's dc bench does (CI time, "DC continuation"). It starts with T1 to T7 on and takes them off one at a time, then sends L2, L1 and L0 alone into OUTP, and ends with every unit off. With both outputs held, a unit's current does not depend on the others, so dc_post.py builds the 64 codes from the eleven states and prints full scale, endpoint INL and DNL over the 64 codes and the ten unit currents (design review N1).
- codes.sp steps all 64 codes in one run. signoff/csdac6s_codes.toml names it, and no row judges it.
- compliance sends each unit alone into OUTP and then into OUTN, the others into the other output at 1.5 V, and sweeps the output under test from 0.5 V to 2.5 V, twenty segments in all. The figure is the largest change of a unit's current over its sweep, in % of that current.
- settle loads each output with 10 kOhm and 1 pF and steps the codes 31 to 32, 32 to 31, 31 to 0, 0 to 63 and 63 to 0, each held 0.4 us, about five times the slowest settling. The step from 31 to 0 only links the carry to the full-scale steps, and no row judges it. The figure is the time from the start of the 1 ns input edge until both outputs stay within 0.5 LSB (12.5 mV) of their value at the end of the hold.

The eleven states stand for the 64 codes. tests/test_csdac6s_bench.py runs dc and codes at tt on two mismatch samples of the schematic in `make test` and holds full scale, INL and DNL to each other within 2 %. The same test ran on the extracted block in the clean-clone CI run of 080adde, where it took 90 s of CI, and gave:

| tt, extracted | Eleven states | 64 codes | Difference |
|---|---|---|---|
| full_scale_ua, sample 1 | 156.897 | 156.897 | 0 |
| full_scale_ua, sample 2 | 157.473 | 157.473 | 0 |
| inl_lsb, sample 1 | 0.0799284 | 0.0799665 | -0.048 % |
| inl_lsb, sample 2 | 0.0685078 | 0.0685114 | -0.005 % |
| dnl_lsb, sample 1 | 0.0564645 | 0.0564724 | -0.014 % |
| dnl_lsb, sample 2 | 0.0529613 | 0.0529243 | +0.070 % |

On the schematic the two agree within 0.002 %.

The settle bench first held each code 1.1 us, as csdac9's does, and took 139 s a run on the extracted block. With holds of 0.4 us a run takes about 51 s. On the same extracted block at tt, the deck with 1.1 us holds gave 81.457 ns and the one with 0.4 us holds 81.470 ns.

## Results after extraction

From `signoff run signoff/csdac6s.toml` in the clean-clone CI run of 080adde, with 40 samples at each corner for full scale, INL and DNL.

| Row | Limit | tt | ss_hot | ff_cold | Worst | Margin |
|---|---|---|---|---|---|---|
| full_scale | 149.625 to 165.375 uA | 156.85 to 158.20 | 156.93 to 158.09 | 156.79 to 158.33 | 156.79 uA at ff_cold sample 10 (least), 158.33 uA at ff_cold sample 25 (greatest) | 4.8 % above 149.625, 4.3 % under 165.375 |
| inl | at most 0.25 LSB | 0.1169, sample 26 | 0.09987, sample 26 | 0.1334, sample 26 | 0.1334 LSB at ff_cold sample 26 | 47 % |
| dnl | at most 0.25 LSB | 0.1138, sample 21 | 0.09643, sample 21 | 0.1309, sample 21 | 0.1309 LSB at ff_cold sample 21 | 48 % |
| compliance | at most 1 % | 0.1248 | 0.2091 | 0.1024 | 0.2091 % at ss_hot | 79 % |
| settling | at most 200 ns | 81.47 | 90.38 | 75 | 90.38 ns at ss_hot | 55 % |

- Full scale moves only with the mismatch of the units against the reference, which all corners share. The least is 156.79 uA at ff_cold sample 10 and the greatest 158.33 uA at ff_cold sample 25.
- INL and DNL are largest at ff_cold, where gm/ID is highest, and the same samples are worst at every corner (26 for INL, 21 for DNL). The design review of the plan expected the worst of 40 samples near 0.16 LSB and put the 99th percentile of the INL at 0.19 LSB.
- Compliance is largest at ss_hot, where the switches and cascodes have the least room at 2.5 V.

## Crossings

`make crossings-csdac6s` runs the dc bench, the block's shortest, once at each crossing of signoff/csdac6s_crossings.toml without mismatch, on the same extracted netlist. These are the six crossings of csdac9 (csdac9 crossings), each at 3.0 V. The figures are in doc/csdac6s_crossings_values.csv.

| Row | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| full_scale uA | 157.6 | 157.6 | 157.6 | 157.6 | 157.6 | 157.6 | 149.625 to 165.375 |
| inl LSB | 0.01269 | 0.006799 | 0.00688 | 0.01221 | 0.006816 | 0.006861 | at most 0.25 |
| dnl LSB | 0.01512 | 0.008037 | 0.008165 | 0.0145 | 0.008095 | 0.008105 | at most 0.25 |

Every row holds at every crossing, and no crossing became a corner. The INL and DNL without mismatch are the block's systematic error, largest when cold.

## Faults

| Fault | What it plants | Caught by |
|---|---|---|
| weights_swapped | the 1-LSB and 2-LSB units exchange their segment counts in the sizing, so L0 steers two segments and L1 one, with their slices scaled to match | spec:dnl, 2.047 LSB at ff_cold sample 8, and all 120 runs between 1.972 and 2.047 LSB |
| msb_segment_moved | the lowest segment of T1 trades places with its side neighbour, a segment of the reference, in csdac6s_array | the layout check, T1 off by +1.700 um and the reference by -0.850 um in x |

