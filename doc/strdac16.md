# strdac16 design note

strdac16 is a 16-level resistor-string DAC on res_xhigh_po: sixteen equal units between VREFL = 0.5 V and VREFH = 1.5 V, so that the LSB is 62.5 mV, and a binary switch tree that puts one of the sixteen lower taps on OUT. This note covers the string, which is built and drawn. The switch tree, the whole block and its settling follow, and the rows that need them stand on signoff/pending.

## The string

The cell strdac16_string holds the sixteen units. Unit k runs from tap k - 1 to tap k, with tap 0 on VREFL and tap 16 on VREFH.

| Port | Direction | Description |
|---|---|---|
| VREFL | input | 0.5 V, bottom of the string and code 0 |
| TAP1 .. TAP15 | output | inner taps, code k on TAPk |
| VREFH | input | 1.5 V, top of the string |
| VSS | supply | substrate, the p-tap ring and the resistors' body terminal |

`make strdac16` writes build/strdac16/sizing.json, the netlist build/spice/strdac16_string.spice and the layout build/gds/strdac16_string.gds. The netlist is written from the sizing apart from the layout.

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

## Layout

The string is drawn by `cusplace.resistor_array.resistor_array`, with every connection made by the library's grid router.

- Every unit has its first two segments in one column of the lower half and the other two in the point mirror of those places in the upper half, so each unit's centroid is the array's centre and a linear gradient leaves every unit equal. The series order runs up the column for odd units and down it for even ones, so neighbouring units meet at the same end and every tap joins two heads side by side.
- The array is 4 rows by 18 columns: 64 unit segments and a dummy at both ends of every row, with both heads of every dummy tied to the p-tap ring on VSS.
- The segments stand 0.5 um apart both ways. One resistor implant, p+ implant and nitride cut cover them all, and the p+ implant fills the ring's hole.
- Each tap has a met2 pin below the ring, in code order, for the switch tree.
- VREFL and VREFH carry the string current to both halves, whose ends lie at opposite corners. Each has a 5 um band around the ring on met2 and met3, with a met3 strap from the band to each of its two heads and its pin on the band at the side. When the grid router drew these feeds too, its thin wires added about 0.7 % to units 1 and 16, and the nominal DNL at tt on the extracted string was 0.0068 LSB. With the bands it is 0.0012 LSB.

| Figure | Value |
|---|---|
| cell | 125.73 um by 76.99 um, 9680 um2 |
| resistor body area | 64 x 51.3 um2 = 3284 um2, 34 % of the cell |

`make check-layout` reads the string from the GDS: the resistor bodies are the poly under the resistor marker, each head's net is traced through the metal stack, and a unit is the group of segments between two labelled nets. Every unit's centroid must lie within 0.05 um of the array's centre, every row must end in a dummy on the ring's net, and the p-tap ring must be closed. The planted fault segment_swapped (tests/faults/string_segment_swapped.patch) trades the bottom segments of units 1 and 2. The netlist stays the same, and the check fails on both units with "not point-symmetric about the resistor array centre", 1.56 um off, a quarter of the column pitch.

## Results

The dc bench (benches/strdac16/dc.sp) holds VREFL and VREFH at their voltages, takes one operating point, and prints the current from VREFH and the INL and DNL of the sixteen tap voltages with an endpoint fit over codes 0 to 15. The figures below are from `signoff sim signoff/strdac16.toml dc --corner C --samples 40` on the extracted string, as tests/test_strdac16_bench.py runs it, in the clean-clone CI run of commit a4a5939.

| Corner | String current uA | Worst INL of 40 LSB | Worst DNL of 40 LSB |
|---|---|---|---|
| tt | 19.517 | 0.0154, sample 5 | 0.0117, sample 23 |
| ss_hot | 17.036 | 0.0153, sample 5 | 0.0117, sample 23 |
| ff_cold | 22.941 | 0.0155, sample 5 | 0.0118, sample 23 |

At the two crossings of the string current, `signoff sim signoff/strdac16_crossings.toml dc --corner C --samples 0` on the extracted string of commit a4a5939 gave the current below. signoff's figure has no body temperature term, so the column with the kit's coefficients is the sizing's, and it is the one we judge.

| Crossing | Temperature C | Resistors | signoff sim uA | sizing as simulated uA | sizing with the kit's coefficients uA |
|---|---|---|---|---|---|
| ff_cold_passives_high | -40 | high | 16.995 | 17.066 | 14.477 |
| ss_hot_passives_low | 125 | low | 22.998 | 23.128 | 28.986 |

- signoff draws the same 40 seeds at every corner, so the worst samples are the same ones.
- The unit sigma from the 40 samples at tt is 0.326 %, against 0.319 % sized.
- The string current at tt is 0.48 % under the sizing's 19.611 uA, from the wires and contacts in series with the string.
- The limits are 0.05 LSB for INL and DNL and 14 uA to 30 uA for the current, so the worst INL keeps 69 % of its limit.

## What signoff judges and what is open

`signoff run signoff/strdac16.toml` passes DRC, LVS and extraction (parasitics "rc") on strdac16_string, and the planted fault. It doesn't judge the rows string_current, inl and dnl: at the three corners it refuses a deck that never uses {vdd}, unless the row gives a reason, and the locked rows can't take one. The string has no supply until the switch tree joins it. Those rows stand on signoff/pending with reasons that start with 'tool:', and test_rows_met_at_every_corner holds the same bench's figures to their limits at every corner meanwhile. The settling row waits for the switch tree.
