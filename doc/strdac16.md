# strdac16 design note

strdac16 is a 16-level resistor-string DAC on res_xhigh_po: sixteen equal units between VREFL = 0.5 V and VREFH = 1.5 V, so that the LSB is 62.5 mV, and a binary switch tree of transmission gates that puts one of the sixteen lower taps on OUT. It is the resistive half of the R-C DAC of "Dynamic Element Matching for Low-power Sigma-Delta Modulator with R-C based internal DAC" (Section III), with its 0.2 pF sampling capacitor as the load.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V +/- 10 %, for the switch gates and the bit inverters |
| VSS | supply | ground, the substrate, the string's p-tap ring |
| VREFH | input | 1.5 V, top of the string |
| VREFL | input | 0.5 V, bottom of the string and code 0 |
| B0 .. B3 | input | binary code, 0 V or VDD, B0 the LSB |
| OUT | output | VREFL + code x (VREFH - VREFL) / 16, into 0.2 pF |

`make strdac16` writes build/strdac16/sizing.json, the netlists build/spice/strdac16_string.spice, strdac16_tree.spice and strdac16.spice, and the layouts of the same three cells in build/gds. The netlists are written from the sizing apart from the layouts. The top cell strdac16 holds the string strdac16_string over the tree strdac16_tree.

## The string

Unit k of strdac16_string runs from tap k - 1 to tap k, with tap 0 on VREFL and tap 16 on VREFH. The string's own ports are VREFL, TAP1 to TAP15, VREFH and VSS, and code k selects tap k.

## Unit resistor

Each unit is two parallel branches of two series segments of res_xhigh_po at W = 5.73 um. A unit then has the resistance of one segment and a quarter of its mismatch variance. `python3 -m blocks.strdac16.sizing` reads the res_xhigh_po model of the kit's combined library with its mismatch and resistor-corner parameters, stops if any formula that it mirrors has changed, and writes build/strdac16/sizing.json.

A segment's body is rs (l - 0.0592) / (W - 0.056), and each of its two heads is 188.2 / (W - 0.056 + 1.41). At nominal resistors rs is 2000 ohm/sq and the head factor 1, at res high 2300 ohm/sq and 1.125, and at res low 1700 ohm/sq and 0.875. The body's mismatch is 0.0464 / sqrt(W l) and each head's 0.063 / sqrt(W). The kit draws both heads of a segment from one parameter, so we add them before weighting.

| Figure | Value |
|---|---|
| segment W, l | 5.73 um, 8.955 um |
| segment resistance | 3188.77 ohm, with 2 x 26.57 ohm of heads |
| R_U | 3188.77 ohm |
| R_T | 51.02 kOhm |
| sigma(R)/R of a segment | 0.638 % |
| sigma(R)/R of a unit | 0.319 % |
| sigma of the INL at code 8 | 0.0064 LSB |
| sigma of the DNL | 0.0031 LSB |

The unit stays under the 0.35 % that design review N4 asks for. With independent units of sigma s, the endpoint INL at code k has a sigma of s sqrt(k (16 - k) / 16) LSB and the DNL one of about s. Two runs hold the sized sigma to simulation. test_unit_sigma_against_monte_carlo draws 40 units from the kit at tt_mm and gave 0.283 %. test_unit_sigma_against_sizing takes the spread of the sixteen units in each of 40 samples of the extracted string at tt and gave the figure in the results below.

## String current and temperature

ngspice drops the combined library's temperature coefficient on the res_xhigh_po body, whose value depends on its voltage (design review N3). It keeps the heads' coefficient. The string current that signoff prints therefore has almost no temperature term. The kit gives the body tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, so tc1 is -2.47e-3 at nominal resistors.

The sizing computes the current from VREFH with and without the body's coefficients, at the three corners and at the two crossings that take the current furthest, res high at -40 C and res low at 125 C. We centre R_T so that the lowest and the highest current with the coefficients leave the same share of their limits. That puts R_T at 51.03 kOhm before l goes on its 0.005 um grid, 2.1 % above the planned 50 kOhm. The sizing stops if the centre lies more than 2.5 % from 50 kOhm.

| Case | Temperature C | Resistors | with the kit's coefficients uA | as ngspice simulates uA |
|---|---|---|---|---|
| tt | 27 | nom | 19.71 | 19.61 |
| ss_hot | 125 | high | 22.27 | 17.11 |
| ff_cold | -40 | low | 19.90 | 23.07 |
| ff_cold_passives_high | -40 | high | 14.48 | 17.07 |
| ss_hot_passives_low | 125 | low | 28.99 | 23.13 |

Against the limits of 14 uA to 30 uA, the current with the coefficients keeps 3.4 % at each end. The last column is the schematic's; test_string_current_against_combined_library ran the schematic on the combined library at ss_hot and gave the sizing's 17.107 uA within 1e-4. The extracted string draws about 0.5 % less, from its wires (results below).

### Check against the kit's separate library

The kit's separate ngspice library writes the coefficient on the body's instance, where ngspice applies it. `python3 -m blocks.strdac16.temperature` runs one unit at 1 V on that library at the five cases and at 27 C, with the 5p73 cell that the schematic draws and with the library's generic res_xhigh_po at W = 5.73 um. It writes its decks and logs to build/strdac16/temperature/.

With nominal resistors the 5p73 cell's current rose by 13.0 % from 27 C to 125 C, so the coefficient is applied there. Both models of that library give the body tc1 = -1.47e-3 about 27 C, without the term in rs. From 27 C their current moves by about -10 % at -40 C and +13 % at 125 C, where the combined library's coefficients give -15 % and +27 %. The 5p73 cell also has heads of about 77 ohm, and its resistor corners move it by only about 1.5 %.

| Case | 5p73 cell uA | generic model uA | sizing uA | 5p73 over sizing | generic over sizing |
|---|---|---|---|---|---|
| tt | 312.2 | 313.6 | 315.4 | 0.990 | 0.995 |
| ss_hot | 347.1 | 309.6 | 356.4 | 0.974 | 0.869 |
| ff_cold | 285.9 | 332.9 | 318.4 | 0.898 | 1.046 |
| ff_cold_passives_high | 277.9 | 246.1 | 231.7 | 1.200 | 1.062 |
| ss_hot_passives_low | 359.0 | 418.8 | 463.9 | 0.774 | 0.903 |

At both crossings the combined library's coefficients give the lowest and the highest current of the three, so the sizing's figures bound those of the separate library, and we judge the string current by them. The two libraries differ by a factor of 1.7 in tc1 at nominal resistors, and this run can't tell which one the silicon follows.

## Switch tree

Level 1 (B0) holds sixteen switches at the taps, level 2 (B1) eight, level 3 (B2) four and level 4 (B3) two, so every path to OUT crosses four switches. Each switch is a transmission gate of nfet_g5v0d10v5 and pfet_g5v0d10v5, the nfet's body on VSS and the pfet's on VDD. A switch at an odd index of its level is on when its bit is high. One inverter per bit makes the complement NOT_Bk, and the bit pins drive the other gates directly.

The sizing (blocks/strdac16/switches.py) runs one ngspice deck per corner that sweeps the tap voltage over the sixteen codes with 1 mV across one switch, for nfet widths from 1 um up with the pfet twice as wide, all at L = 0.5 um. It takes the narrowest whose four switches in series stay under 12.5 kOhm at every code and every corner of the specification. The pfet carries the top codes, so the worst path is at code 15 at every corner and crossing.

| Corner | R of one switch at code 0 kOhm | at code 8 kOhm | at code 15 kOhm | worst path of four kOhm |
|---|---|---|---|---|
| tt | 0.855 | 1.102 | 1.498 | 5.990 |
| ss_hot | 1.400 | 2.015 | 2.779 | 11.115 |
| ff_cold | 0.592 | 0.701 | 0.875 | 3.498 |

- The switches are nfet 3 um and pfet 6 um. At ss_hot 2.5 um gives 13.37 kOhm and 2 um 16.81 kOhm, so both are refused, in line with design review's finding that the nfet needs about 2 um or more.
- The inverters are nfet 4 um and pfet 8 um. Each drives eight nfet and eight pfet gates, 105.8 fF, and the sizing holds the product of the weaker device's on-resistance at VDD/2 and that load under 0.25 ns, a quarter of the bench's 1 ns edge. It is 0.223 ns at ss_hot.
- tests/test_strdac16_bench.py forces +/-1 uA into OUT at code 8 on the schematic at tt and reads OUT against tap 8. The path measured 4410.8 ohm, against four times the sizing's 1102.1 ohm, 4408.4 ohm.

### Settling estimate

The worst step of the settle bench is 0 to 15, 15 LSB into the tap with the largest step. The sizing estimates it as ln(30) times the Elmore time constant of the path from tap 15 to OUT: the tap's Thevenin resistance of 15/16 R_U = 2.99 kOhm, then four switches at the tap-15 voltage, with a capacitance at the tap, at each inner node and at OUT. Each node carries the junction and overlap capacitance of the switch terminals on it, which an ngspice operating point of one on switch gives (8.27 fF a side at tt), and the wiring capacitance that extraction found on the present layout at tt (35.1 fF at the tap, 18.9, 22.7 and 26.2 fF at the three inner nodes and 12.9 fF at OUT). The wiring figures are back-annotated from the layout, and OUT also carries the 0.2 pF load.

| Corner | estimate ns | extracted layout ns | schematic ns |
|---|---|---|---|
| tt | 10.38 | 10.66 | 7.81 |
| ss_hot | 15.90 | 15.41 | 11.94 |
| ff_cold | 7.66 | 8.07 | 5.58 |

The plan's lumped estimate with a 30 fF allowance gave 7.02 ns at tt, within 11 % of the schematic but 1.52 times short of the layout, whose inner nodes carry more wire than the allowance put anywhere. test_settling_against_sizing holds the layout's figure at tt within 0.6 to 1.4 times the estimate, and it measured 1.03 times.

## Layout

### String

The string is drawn by `cusplace.resistor_array.resistor_array`, with every connection made by the library's grid router.

- Every unit has its first two segments in one column of the lower half and the other two in the point mirror of those places in the upper half, so each unit's centroid is the array's centre and a linear gradient leaves every unit equal. The series order runs up the column for odd units and down it for even ones, so neighbouring units meet at the same end and every tap joins two heads side by side.
- The array is 4 rows by 18 columns: 64 unit segments and a dummy at both ends of every row, with both heads of every dummy tied to the p-tap ring on VSS.
- The segments stand 0.5 um apart both ways. One resistor implant, p+ implant and nitride cut cover them all, and the p+ implant fills the ring's hole.
- Each tap has a met2 pin below the ring, in code order, which the top cell's router takes down to the tree.
- VREFL and VREFH carry the string current to both halves, whose ends lie at opposite corners. Each has a 5 um band around the ring on met2 and met3, with a met3 strap from the band to each of its two heads and its pin on the band at the side. When the grid router drew these feeds too, its thin wires added about 0.7 % to units 1 and 16, and the nominal DNL at tt on the extracted string was 0.0068 LSB. With the bands it is 0.0012 LSB.

| Figure | Value |
|---|---|
| cell | 125.73 um by 76.99 um, 9680 um2 |
| resistor body area | 64 x 51.3 um2 = 3284 um2, 34 % of the cell |

`make check-layout` reads the string from the GDS: the resistor bodies are the poly under the resistor marker, each head's net is traced through the metal stack, and a unit is the group of segments between two labelled nets. Every unit's centroid must lie within 0.05 um of the array's centre, every row must end in a dummy on the ring's net, and the p-tap ring must be closed. The planted fault segment_swapped (tests/faults/string_segment_swapped.patch) trades the bottom segments of units 1 and 2. The netlist stays the same, and the check fails on both units with "not point-symmetric about the resistor array centre", 1.56 um off, a quarter of the column pitch.

### Tree

The tree is drawn by `cusplace.switch_tree.switch_tree`. Each switch is a column with its pfet above a met2 channel and its nfet below it, and the four inverters stand in four more columns on the right. The pfets sit in an n-tap ring on VDD and the nfets in a p-tap ring on VSS.

- Every column has met3 lanes for the shared source, the pfet's gate and the nfet's gate on its left and for the shared drain on its right, so that no lane from above meets one from below, and each lane drops onto its net's met2 track in the channel.
- The two switches of level 4 stand side by side in the middle, so OUT's track spans one column. Every other switch stands at the end of the block of its own inputs that faces the switch it feeds, which leaves an inner node of level j spanning at most 2^j columns.
- Nets whose tracks stand apart along the channel share one track row, which puts the 39 nets on 13 rows and leaves 9.7 um between the rings, where one row a net needed 22.9 um and every lane crossed all of it.
- The extracted settling at tt went from 11.81 ns with the columns in plain in-order and one row a net, to 10.88 ns with this order, and to 10.66 ns with the shared rows (signoff sim of the settle bench on each layout).
- The tracks of B0 to B3 and VREFL run out to the right side of the cell.

### Top cell

The string stands 6 um above the tree. The library's grid router takes each tap from its pin straight down through the gaps of the pfet row to its track, VREFL from its band to its track, and the supplies to the rings. VREFH, VDD and VSS have their pads on the left, VREFL and the bits on the right, and OUT below the middle of the tree.

| Cell | Size | Area |
|---|---|---|
| strdac16_string | 125.73 um by 76.99 um | 9680 um2 |
| strdac16_tree | 147.59 um by 26.71 um | 3942 um2 |
| strdac16 | 158.32 um by 113.34 um | 17944 um2 |

## Benches

- dc (benches/strdac16/dc.sp) feeds VDD from the corner, holds VREFL and VREFH at their voltages, and takes one operating point at each of the sixteen codes with the B inputs at 0 V or VDD. dc_post.py prints the string current from the first point, and the INL (endpoint fit over codes 0 to 15), the DNL (worst of 15 steps) and the spread of the 15 steps at OUT. A step that falls counts as DNL, since a switch that never closes makes one.
- settle (benches/strdac16/settle.sp) loads OUT with 0.2 pF and steps the code 0 to 15, 15 to 0, 0 to 7, 7 to 8 and 8 to 7, holding each for 100 ns with 1 ns edges on B. settle_post.py takes each judged step's time from the start of its edge until OUT stays within 0.5 LSB of the new code's level VREFL + code x LSB. A step that has not settled by the next edge prints the whole 100 ns. The step 0 to 7 only sets up the inner nodes for 7 to 8, and no row judges it.

## Results

From `signoff run signoff/strdac16.toml` on the tree of commit 35277e0, pinned to two cores, on the extracted strdac16 with wire resistance. signoff draws the same 40 seeds at every corner.

| Row | Limit | tt | ss_hot | ff_cold | Worst, margin |
|---|---|---|---|---|---|
| string_current | 14 uA to 30 uA | 19.510 | 17.030 | 22.931 | 17.030 uA at ss_hot, 21.6 % above the least |
| inl, worst of 40 | 0.05 LSB | 0.01536, sample 35 | 0.01519, sample 35 | 0.01545, sample 35 | 0.01545 LSB at ff_cold sample 35, 69 % |
| dnl, worst of 40 | 0.05 LSB | 0.01051, sample 16 | 0.01048, sample 16 | 0.01055, sample 16 | 0.01055 LSB at ff_cold sample 16, 79 % |
| settling | 25 ns | 10.66 | 15.41 | 8.07 | 15.41 ns at ss_hot, 38 % |

- Each settling figure is the step 0 to 15. At ss_hot the other judged steps took 7.32 ns (15 to 0), 2.72 ns (7 to 8) and 1.09 ns (8 to 7).
- The unit sigma from the spread of the 15 steps over the 40 samples at tt is 0.321 %, against 0.319 % sized (test_unit_sigma_against_sizing).
- The string current at tt is 0.5 % under the sizing's 19.611 uA, from the wires and contacts in series with the string. signoff's figure has no body temperature term (design review, N3), so the current with the kit's coefficients is the sizing's, 19.71 uA at tt, 22.27 uA at ss_hot and 19.90 uA at ff_cold.

### Crossings

`make crossings-strdac16` runs the dc and settle benches once, without mismatch, at the six crossings of signoff/strdac16_crossings.toml, each at 3.0 V, on the extracted strdac16, and doc/crossings.py adds the string current by hand with the kit's coefficients. These are from that command on commit 35277e0 (doc/strdac16_crossings_values.csv).

| Row | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| string_current, signoff sim | 19.52 | 19.57 | 22.99 | 16.99 | 19.57 | 19.57 | 14 to 30 uA |
| string_current, by hand with the kit's coefficients | 16.78 | 25.12 | 28.99 | 14.48 | 25.12 | 25.12 | 14 to 30 uA |
| inl, no mismatch | 0.0022 | 0.0021 | 0.0024 | 0.0020 | 0.0021 | 0.0021 | 0.05 LSB |
| dnl, no mismatch | 0.00092 | 0.00092 | 0.00107 | 0.00080 | 0.00092 | 0.00092 | 0.05 LSB |
| settling | 12.25 | 12.37 | 14.02 | 11.05 | 12.87 | 13.99 | 25 ns |

Every row holds at every crossing, so no crossing became a corner. The least margin is the string current by hand at ff_cold_passives_high, 3.4 % above 14 uA, as the sizing centred it. The slowest settling, 14.02 ns, is under ss_hot's 15.41 ns.

## Faults

| Fault | Patch | What it does | Caught by |
|---|---|---|---|
| resistor_short | tests/faults/resistor_short.patch | unit 5 a tenth short in the sizing, so in both views | spec:dnl, 0.100 LSB at ss_hot sample 6, all 120 runs over the limit |
| switch_open | tests/faults/switch_open.patch | the level-1 switch at tap 8 with its nfet gate on VSS and its pfet gate on VDD, in both views | spec:settling, 100 ns at every corner, since OUT floats at code 8 |
| segment_swapped | tests/faults/string_segment_swapped.patch | the bottom segments of units 1 and 2 trade places | make check-layout-string, "not point-symmetric about the resistor array centre" |

Both circuit faults build strdac16 alone (`make strdac16`) in the fault's copy.

## What signoff judges and what is open

`signoff run signoff/strdac16.toml` ends in SIGNOFF PASS: DRC, LVS and extraction (parasitics "rc" on strdac16_string and strdac16) on the three cells, the four rows at the three corners, and the three faults. strdac16 holds no row on signoff/pending. Outside signoff, tests/test_strdac16_bench.py compares the runs that signoff run has just made with the sizing (unit sigma, string current, settling) and measures the tree's resistance at code 8.
