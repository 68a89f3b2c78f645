# csdac9 layout

blocks/csdac9/layout.py draws csdac9 whole from build/sizing.json and the cusplace primitives. It states the parts, their places and the nets to join, and the library does the drawing and the routing. `make` runs it and writes build/gds/.

## Floorplan

The unit array sits on top, the eight slices stand below it in two rows of four, and the bias cell sits at the bottom. The ports are met2 pads on the left edge (D1 to D8, IREF, VSS and VDD) and on the right edge (OUTP and OUTN). The router joins everything on met2 and met3 in the gaps between the cells and over them.

| Cell | Contents | Ports on metal |
|---|---|---|
| csdac9_seg | one M1 segment (two fingers) in its own n-tap ring, signed off alone | DRAIN on met2, GATE and VDD on met1 |
| csdac9_array | the 48 M1 segments of the units and the reference, 32 dummies, an n-tap ring and a p-tap ring | VDD, VBP and the nine drain nets on met2 |
| csdac9_slice | M2, M3, M4 and the two driver pfets in an n-tap ring, the two driver nfets in a p-tap ring | VBC, CASCODE_SOURCE, D, OUTP, OUTN on met2, VDD and VSS on met1 |
| csdac9_bias | four M2R, M6, M5 and M7 in an n-tap ring, M8 and M9 as a 1:1 mirror primitive with its dummies and p-tap ring (doc/primitives.md) | VBP, VBC, CASCODE_SOURCE on met2, VDD and VSS on met1 |
| csdac9 | the array, eight slices, the bias and the routing | VDD, VSS, IREF, D1 to D8, OUTP, OUTN on met2 |

## The unit array

cusplace/array.py places the segments and draws them. The placement pairs every position with its mirror through the centre, so each unit's centroid is the array's centre exactly, and a swap search then spreads each unit's segments so that their second moments come close to the whole array's. The pattern, with the dummy ring as dots and the reference as R, is

```
. . . . . . . . . .
. 7 R R 6 5 1 8 R .
. 1 2 3 4 R 2 3 4 .
. 5 R 8 R 7 R 6 R .
. R 6 R 7 R 8 R 5 .
. 4 3 2 R 4 3 2 1 .
. R 8 1 5 6 R R 7 .
. . . . . . . . . .
```

- Every segment is the bare two-finger device. The dummies are the same device with gate, drain and source tied to VDD inside the device.
- An n-tap column stands in every gap between columns, so that no device is farther than the latch-up distance from a tap. The n-tap ring and a p-tap ring close the array. The p-tap ring keeps 0.43 um from the n-well, since a thick-oxide n-well must be 0.76 um from a p-tap.
- Over each gap the facing source columns and the tap become one met1 band on VDD. Met2 straps 2.4 um wide run over the seven gaps between active columns, with a via1 array onto every band and onto the n-tap ring, up to a met2 VDD bus above the rings. The whole 120 uA of the array comes down these straps.
- Each active row has one met1 gate line, which leaves at both ends on met3 lanes beside the dummy columns.
- Each of the nine drain nets has a met3 lane over every active column, the same length for every net, and a met2 track below the rings, the same length for every net. Each segment's drain bar is widened over the whole lane bundle and meets its own lane with one via2. So every unit sees the same wiring, and the reference has four times the segments.

## Supply drop in the array

csdac9 and csdac9_array are extracted with wire resistance (parasitics = "rc"), since the array's VDD straps carry the whole 120 uA and a drop of 1 mV moves a unit by about 1 %. We checked the drop by hand against the extracted netlist at tt.

- The route from the VDD pad lands at the left end of the met2 bus above the rings. The bus and the seven straps are 2.4 um wide, met2 has 0.125 ohm per square in the kit's Magic technology file, and each active segment draws 2.5 uA from the straps beside its column.
- Along the bus the drop reaches 255 uV at the rightmost strap, and down the straps the worst segment sees 300 uV. One unit drawn in one place there would be off by gm/ID x 300 uV, 0.33 % at 10.9 /V.
- The common centroid averages most of it away. Each unit's mean drop over its four segments, from the same squares and currents, spreads by 10.8 uV, which is 0.0118 % of a unit.
- `signoff sim signoff/csdac9.toml dc --corner tt --samples 0` prints unit_spread_pct, the spread of the eight unit currents over their mean, as 0.0092 % on the extracted netlist. The same command with capacitance alone, parasitics = "c" as before, gave units equal to 1e-10 LSB.

tests/test_supply.py makes both figures and asks that they agree within a factor of 2. The systematic INL of that run is 5.6e-5 LSB, far under a tenth of the 0.5 LSB limit, so the supply keeps its straps as drawn.

## The layout check

`make check-layout` runs cusplace/check.py on build/gds/csdac9.gds. It reads the GDS alone, not the generator's record. It extracts the pfet gate fingers and the connectivity with KLayout's LayoutToNetlist, joins the fingers that share a diffusion into segments, and takes as the array the largest group of equal segments in one n-well. The columns and rows of the grid come from the segment centres. A segment whose gate, source and drain are all on the array's supply is a dummy, and the others are grouped by drain net.

- Common centroid. Each drain group's mean position lies within 0.05 um of the array centre in x and in y. The array centre is the mean of the grid's column and row positions.
- Dummies. Every position on the outer ring of the grid holds a dummy and no unit segment, and every inner position holds a segment.
- Guard rings. For the n-tap and the p-tap in turn, the smallest tap polygon whose box holds the array must be one polygon with one hole, with the array inside the hole. Its tap must be on the supply (VDD for the n-tap, the substrate net VSS for the p-tap) and no run of the ring longer than 1 um may lack a tap contact. Other rings of the top cell, around the slices and the bias, do not hold the array and are not judged.

It prints one line per item and ends with LAYOUT CHECK PASS or FAIL. A missing, unreadable or empty GDS, or one without an array, ends it with exit status 2.

On this commit every item passes. Every unit and the reference lie on the centre to the printed 0.001 um, the 32 dummies fill the outer ring, and the longest runs without a tap contact are 0.46 um on the n-tap ring and 0.49 um on the p-tap ring. The check took 0.6 s.

Three planted faults, each a patch in tests/faults, must make it fail. signoff applies each to a copy of the project, rebuilds the layout and runs `make check-layout`.

| Fault | Patch does | The check prints |
|---|---|---|
| centroid_broken | the first two side-by-side segments of different units trade places (unit 8 and the reference in the bottom core row) | unit 8 off by -3.400 um in x, the reference by +0.850 um |
| dummies_missing | the top row of dummies is left out | 22 of 30 positions on the outer ring hold a dummy, with unit segments on the new top row, and every unit 7.648 um off the centre in y |
| ring_open | a 0.2 um gap through the p-tap ring on its right side | the p-tap around the array is one polygon with 0 holes |

The swap of one segment moves each of the two units' centroids by a quarter of the 13.6 um column pitch, 3.4 um, as tests/test_check.py confirms for two units of four segments.

## The router

cusplace/route.py routes the top cell net by net on a grid taken from the rules: met2 tracks run horizontally at 0.51 um, met1 and met3 lanes vertically at 0.67 um, and every node is a via pad wide, so that pads on neighbouring nodes keep the spacing rule.

- Every shape of the placed cells on met1, met2, met3 and the two via layers is an obstacle, but the ports of the net being routed and the shapes that touch them.
- A node within spacing of a shape is closed to every other net. A port is reached from the nodes whose pad overlaps it by the minimum width, or else through a short bridge on the port's layer.
- Each net grows one tree, nearest port first, by a shortest-path search with a cost on every via. A net that finds no path is an error that stops `make`.
- Gaps under the spacing rule between two pieces of one net are filled.
- Before anything is drawn, the router's own check looks for shorts, spacing errors and opens among the nets it routed, and stops on any. It writes each net's length and via count to build/gds/csdac9_routes.txt.

The eight unit drains are equal inside the array. Between the array and the slices they are not, since the slices stand at different distances: from 28.9 um to 72.2 um with two vias each. The longest adds about 15 ohms in series with M1's drain, which lowers its VSD by 0.15 mV and, through its output conductance of 1.5 uS, its current by 0.2 nA, or 0.002 % of a unit.

## Results

From `make`, as .ci/run ran it on a clean clone of commit 6a069c6 pinned to 2 cores, with M1 sized for 0.65 %:

| Figure | Value |
|---|---|
| gate area of the 48 segments | 8126.4 um^2 |
| array, active segments alone | 9801 um^2, gate-area efficiency 82.9 % |
| array with the dummy ring | 16404 um^2, gate-area efficiency 49.5 % |
| csdac9_array cell with its rings, straps and channel | 18600 um^2, 43.7 % |
| csdac9 | 152.94 um x 239.17 um, 36579 um^2 |
| time to build csdac9 whole from the sizing (benchmark, not a limit) | 6.1 s on 2 cores |

From `signoff run signoff/csdac9.toml` in the same run:

| Cell | Area um^2 | Wiring capacitance fF | Wire resistors | DRC | LVS | Extraction |
|---|---|---|---|---|---|---|
| csdac9_seg | 256.45 | 43.98 | not extracted | clean | 1 device, 3 ports | pass |
| csdac9_slice | 663.18 | 86.21 | not extracted | clean | 7 devices, 7 ports | pass |
| csdac9_bias | 3676.3 | 420.2 | not extracted | clean | 9 devices, 5 ports | pass |
| csdac9_array | 18600 | 3553 | 8428 | clean | 48 devices, 11 ports | pass |
| csdac9 | 36579 | 4883 | 11881 | clean | 113 devices, 13 ports | pass |

The bias has drawn M8 and M9 with the mirror primitive since the commit that adds doc/primitives.md, which gives its new size and that of csdac9.

DRC is the kit's KLayout deck and Magic's full rules. LVS compares sizes and pins, with the dummies dropped as shorted devices. Extraction gives wire capacitance for every cell, and wire resistance as well for csdac9_array and csdac9.

## The rows after extraction

Every row of the specification measures the extracted csdac9, wire resistance included. The table gives each row at its worst corner from `signoff run signoff/csdac9.toml` in .ci/run on a clean clone of commit 6a069c6, pinned to 2 cores, which took 52 minutes in all. The schematic column comes from `signoff sim signoff/csdac9.toml compliance settle startup --corner tt,ss_hot,ff_cold --schematic --samples 0` and `signoff sim signoff/csdac9.toml dc --corner tt,ff_cold --schematic --samples 40` on the same netlists.

| Row | After extraction | On the schematic | Limit |
|---|---|---|---|
| full_scale | 79.46 to 80.78 uA over 120 samples | 79.31 to 80.82 uA over 80 samples | 76 to 84 uA |
| inl | 0.019 LSB (ff_cold) | 0.024 LSB (ff_cold) | 0.5 LSB |
| dnl | 0.018 LSB (ff_cold) | 0.018 LSB (ff_cold) | 0.5 LSB |
| unit_sigma_1 to 8, all worst at ff_cold | 0.0066, 0.0061, 0.0073, 0.0073, 0.0073, 0.0064, 0.0065, 0.0072 | 0.0074, 0.0065, 0.0065, 0.0052, 0.0072, 0.0076, 0.0086, 0.0051 | 0.01 |
| compliance, worse of OUTP and OUTN | 0.203 % (ss_hot) | 0.193 % (ss_hot) | 1 % |
| settling | 33.9 ns (ss_hot) | 30.3 ns (ss_hot) | 200 ns |
| startup (own) | 504.8 ns (ss_hot) | 491.8 ns (ff_cold) | 1000 ns |
| compliance_mismatch (own) | 0.221 % (ss_hot, sample 24) | not run | 1 % |

- M1 is sized for 0.65 % at ff_cold since commit 6a069c6, so the worst of the 24 unit estimates fell from 0.0087 to 0.0073 after extraction.
- startup and compliance_mismatch are binding rows now, and both hold with wire resistance.
- Magic extracts each finger as its own device, so every sample draws other threshold shifts than on the schematic, and the eight unit estimates change places.
- After extraction the settle bench failed at first with "the output has not settled". The falling code edge moves OUTP by about 8 mV at tt before its input crosses half way, and the post script took the settled value at that crossing. It now takes it where the next edge's input leaves its level by 1 % of the swing (tests/test_benches.py, test_settle_ignores_the_next_edge_before_its_input_crosses). The limit and the 0.5 LSB band are unchanged.

## Limits of this version

- One track per net keeps the slice's channel free of crossings but makes it taller than it needs to be.
- csdac9_seg carries its own ring so that it is signed off alone. The array draws the same device without it.
- The array draws pfet segments only and needs an even number of fingers. A dummy inside the core, which a unit of odd count needs as the partner of its last segment, sits on the gate line with its drain on VDD (csdac6s, "The unit array").
