# Current mirror and differential pair

cusplace/mirror.py and cusplace/diffpair.py draw the two matched primitives that a converter team needs next to the unit array. Both are drawn by cusplace/array.py, so they get its common-centroid placement, its ring of dummies, its tap rings and its lanes of equal length. Each returns the cell and its record (one device a segment, its nets and its pins), and draws nothing when it refuses a request. The specification of both is the locked file signoff/primitives.limits.toml, and `make signoff-primitives` signs them off on their test cells.

## The mirror

`mirror(layout, model, w, l, fingers, ratio=(1, 4))` draws a mirror of ratio m:n from one unit device of pfet_g5v0d10v5 or nfet_g5v0d10v5 (W, L, fingers). The input group is m units and the output group n units, and the input is diode-connected.

- Both groups share one centroid exactly. The placement pairs every position with its mirror through the centre, and the swap search of the array spreads each group.
- The mirror takes the fewest copies of both groups that place without a dummy inside the core, and the squarest core for them. A 1:1 mirror takes two copies (a 2 by 2 core), and 1:4 and 2:3 take one (a row of five). `copies` asks for more.
- A ring of dummies stands on every side. A pfet mirror sits in an n-tap ring on its supply inside a p-tap ring on the substrate, and an nfet mirror in a p-tap ring on its supply.
- With `cascode=True` the cascodes are a second matched group of the same units, stacked above the mirror in the same pattern. Their gates are on the cascode net and their sources on IN_MID and OUT_MID, and the mirror's gates are on IN, the top of the input cascode.
- It refuses a ratio that is not two whole numbers, one that needs more than 64 segments (1:100), a unit below the kit's minimum W or L, an unknown device such as nokit_pfet, an odd or zero number of fingers, and a unit too narrow for the lanes it needs. Each refusal names its reason.

## The differential pair

`diffpair(layout, model, w, l, fingers)` draws the pair as a cross-coupled quad of unit devices, ABBA over BAAB, in a ring of dummies and a tap ring. Side A has its gate on INP and its drain on DP, side B on INN and DN, and both sources are on TAIL.

- `quads` repeats the quad along the rows (ABBAABBA over BAABBAAB).
- `tail_rows` adds full rows of tail segments of the same unit below the pair, on its axis, from TAIL to the supply with their gates on the bias net (VBN for an nfet pair).
- Every segment reaches its gate, its drain and its source by a via stack onto a met3 lane of that net over its own column. Every net has a lane over every column and a met2 track below the rings, all of one length, so both sides see the same wiring. The wiring record reports DP against DN and INP against INN as equal in length and in vias.

## What the array gained

Both primitives are drawn by the same `array.draw` as the csdac9 array, which now takes a gate net and a source net for each unit. csdac9_array, csdac9_slice and csdac9_seg come out unchanged (the GDS files compare equal with KLayout's LayoutDiff against those of the previous commit).

- A gate net that differs between units goes from each segment's gate rail to a lane of its own. One gate net for all units keeps the row lines of the csdac9 array.
- A gate may be a unit's drain, which makes the mirror's diode.
- A row whose segments share a source net joins them with met1 bands. On the supply the bands are tied to the ring. A row that mixes source nets, and every row off the supply in the pair, gives each segment a lane for its source.
- An nfet array gets p-tap columns in its gaps, as the pfet array has n-tap columns. The gap grows from 1.03 um to 1.07 um, so that the hvntm around each nfet keeps its 0.7 um space across the tap, and without the columns the pair's inner devices were more than 15 um from a tap (rule LU.2).

## Test cells

`make` sizes the test cells (`python3 -m blocks.primitives.sizing`) and writes their layouts and schematics (`python3 -m blocks.primitives.cells`). The schematic of each cell is written from the record of the primitive that draws it. Dummies have every terminal on the supply and are left out of it, as in csdac9_array.

| Cell | Primitive | Unit W um / L um / fingers | Segments | Ports | Size um | Area um2 | Gate area |
|---|---|---|---|---|---|---|---|
| mirror_p4 | pfet 1:4 mirror | 8.24 / 6.75 / 2 | 1 + 4 | VDD IN OUT | 111.02 x 22.18 | 2463 | 11.3 % |
| diffpair_n | nfet pair, one quad | 15.38 / 6.15 / 2 | 4 + 4 | VSS INP INN DP DN TAIL | 86.43 x 41.44 | 3582 | 21.1 % |
| mirror_p4_cascode | mirror_p4 with its cascode group | 8.24 / 6.75 / 2 | 5 + 5 | VDD IN OUT CASCODE | 111.02 x 29.00 | 3219 | |
| diffpair_n_tail | diffpair_n with one tail row | 15.38 / 6.15 / 2 | 4 + 4 + 4 | VSS INP INN DP DN TAIL VBN | 86.43 x 50.71 | 4383 | |

The last two have no bench. They stand in signoff/primitives.toml so that DRC, LVS and extraction judge both options on every run.

## Sizing

blocks/primitives/sizing.py sizes both units by hand equations at ff_cold, where gm/ID is highest, and aims each sigma row at 0.6 of its limit.

- The mirror's ratio sigma is g gm/ID A_VT sqrt((1 + 1/4) / (copies W L)), with A_VT = 12 mV um for the pfet. The mirror works at gm/ID of about 3 /V (VSG about 1.7 V), so that 1 mV of difference along its source lines moves the ratio by only 0.3 %.
- The pair's offset sigma is g A_VT sqrt(2 / (4 W L)), with A_VT = 8.2 mV um for the nfet, at gm/ID of about 15 /V.
- g is the threshold gain, the change of VGS at fixed current over a shift of the kit's VT parameter, measured on the kit by moving VT by 5 mV. It is 1.10 for the mirror, whose current in the kit's pfet model falls by more than gm/ID times the shift, since its mobility falls with the threshold too. It is 1.00 to 1.02 for the pair.

| Corner | Mirror gm/ID 1/V | Mirror g | Predicted ratio sigma | Pair gm/ID 1/V | Pair g | Predicted offset sigma |
|---|---|---|---|---|---|---|
| tt | 2.53 | 1.105 | 0.504 % | 11.93 | 1.005 | 0.599 mV |
| ss_hot | 2.09 | 1.112 | 0.418 % | 9.26 | 1.016 | 0.606 mV |
| ff_cold | 3.03 | 1.095 | 0.598 % | 14.90 | 1.000 | 0.596 mV |

## Benches

| Bench | Deck | Set-up | Prints |
|---|---|---|---|
| mirror | benches/mirror.sp | 10 uA sunk from IN, OUT held at IN's voltage by a VCVS, one operating point | mirror.error_pct, mirror.ratio |
| diffpair | benches/diffpair.sp | 20 uA into TAIL, both drains at VDD/2, inputs about 1.5 V, the difference swept over +/-20 mV in 1 mV steps | diffpair.offset_mv, diffpair.offset_abs_mv |

The pair's offset is the input difference at which I(DP) equals I(DN), interpolated in the sweep. A sweep without a crossing fails. The extracted offset of about 9e-5 mV is listed in the bench's as_printed, since signoff would otherwise read so small a value as a figure without its prefix.

## Results

`signoff run signoff/primitives.toml` on the commit that adds this note gives SIGNOFF PASS. DRC, LVS and extraction with wire resistance pass on all four cells, and every locked row holds at tt, ss_hot and ff_cold on the extracted netlists.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| mirror_error | 0.2 % | 0.0034 % | ff_cold | 98 % |
| mirror_sigma | 1 % | 0.609 % | ff_cold, 40 samples | 39 % |
| diffpair_offset | 0.1 mV | 0.000089 mV | ss_hot | 99.9 % |
| diffpair_sigma | 1 mV | 0.620 mV | ss_hot, 40 samples | 38 % |

The margin is the share of the limit left over. On the extracted cells the 40-sample sigmas come out 2 % to 3 % above the sizing's prediction at every corner: the mirror 0.514 %, 0.427 % and 0.609 % at tt, ss_hot and ff_cold against 0.504 %, 0.418 % and 0.598 %, and the pair 0.614 mV, 0.620 mV and 0.611 mV against 0.599 mV, 0.606 mV and 0.596 mV.

## Checks of the figures

tests/test_primitive_benches.py compares each figure once with a hand number and the sizing with a second simulation.

- A 1 mV source in series with every gate of side A, in a copy of the schematic netlist, reads back as an offset of 1.0000 mV (within 5 % is asked).
- Every output segment 1 % wider, in a copy, moves the ratio by 1.020 % (within 5 %).
- The pair's offset sigma over the 40 samples at tt on the schematic is 0.587 mV against 0.599 mV predicted (within 20 % is asked).
- The mirror's ratio sigma over the same 40 samples is 0.624 % against 0.504 % predicted, 24 % off, and the test is kept as a listed miss (xfail). signoff's seeds 2 and 3 give 0.467 % and 0.475 %, and 400 draws in one deck of our own give 0.513 %, so these 40 draws sit high.
- The post scripts fail on a missing, empty or garbled file, and a value just past each locked limit fails its row.

## Planted faults

signoff/primitives.toml plants two circuit faults. Each is a patch that draws one segment of a test cell wider, in the schematic and in the layout alike, so that DRC and LVS pass and only the figure moves. The faults check applies each patch to a copy of the project, runs `make primitives` there and simulates the one row that must fail. The notes "The planted wide mirror output" and "The planted wide pair segment" give the hand calculations.

| Fault | Planted | Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| mirror_wide | output_1 of mirror_p4 at W 8.44 um, the other segments at 8.24 um | mirror_error | 0.2 % | 0.613 % | 0.632 % | 0.590 % |
| diffpair_wide | a_1 of diffpair_n, on side A, at W 15.66 um, the other segments at 15.38 um | diffpair_offset | 0.1 mV | 0.394 mV | 0.507 mV | 0.316 mV |

The figures are those of the extracted cells, from `signoff sim signoff/primitives.toml mirror --corner tt,ss_hot,ff_cold --samples 0` (and the same for diffpair) in a patched copy. By hand we expect 0.61 % at every corner for the mirror, and 0.381 mV, 0.490 mV and 0.305 mV for the pair, from the gm/ID of each corner in Sizing. The faults check of `signoff run signoff/primitives.toml -j 2`, pinned to two cores, on the change that adds this section read the same least and greatest values and caught both faults at all three corners. That run gave SIGNOFF PASS in 92 s, and its faults check took 7 s, both faults side by side.

Neither array had room in its row pitch for a taller segment. The wider segment therefore sits lower, so that its gate rail lines up with the others' in its row, and the rows move apart to make room for it, by 0.1 um in the mirror and 0.25 um in the pair. tests/test_primitive_faults.py applies both patches to copies, checks that the netlist and the layout draw the one wider segment and that its extracted fingers sit on its own nets, runs DRC and LVS on the copies, and checks the hand calculation just inside and just past each limit.

## csdac9 bias

csdac9_bias draws its NMOS mirror (M8, M9) with the mirror primitive as a 1:1 mirror of two half-width segments each (W 6.77 um, L 4 um, two fingers), the fewest that share one centroid. The schematic writes each of M8 and M9 as two such segments. The mirror stands below the PMOS row, turned half round so that its tracks face the channel, and the channel's met3 lanes reach its IN and OUT tracks.

The bias grows from 114.51 x 32.11 um to 114.51 x 45.91 um, and csdac9 from 36579 um2 to 38685 um2, since the mirror brings its ring of twelve dummies and its own p-tap ring.

With the mirror in the bias, the dc bench's DC sweep of the code stopped converging at some steps on the extracted csdac9 under signoff's HSPICE compatibility mode, and ngspice's fallback, a transient operating point, stopped short of equilibrium. At tt it gave 12.62 uA at code 1, where a fresh operating point without that mode gives 10.01 uA, so unit 1 read 12.6 uA and unit 2 7.4 uA. The same sweep with the bias drawn as before converges at every step. The dc bench, and the dem bench that uses its deck, then stepped the code in one transient, one code every 0.5 us, and read I(OUTP) 0.45 us into each step. On the schematic at tt the nine currents agreed with a plain DC sweep within 0.004 nA (tests/test_benches.py), and on the extracted csdac9 at tt the unit spread was 0.0095 %, against 0.0092 % from the DC sweep before the change. Both benches have since become DC continuations (doc/ci-time.md).

## CI time

doc/ci-time.md gives the time of each part of CI on two cores and how the benches were made cheaper.
