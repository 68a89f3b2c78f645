# csdac9 sizing

## The circuit

Each of the eight units is a PMOS current source M1, drawn as four equal segments with gate VBP, a cascode M2 with gate VBC, and two switches M3 (to OUTP) and M4 (to OUTN). Two inverters with a weak pull-up and a strong pull-down drive the switch gates from D, the first driving M3 and the second M4 from the first. Both switches are therefore on for a moment at each transition. When D is high the unit's 10 uA goes to OUTP. All PMOS devices share one n-well at VDD.

The reference M1R is sixteen segments (four unit copies) in the same array, cascoded by four copies of M2. IREF (40 uA) is sunk from the IREF pin, which is VBP, and the drain of the reference cascode is tied to VBP, so the mirror ratio is 4 to 1.

VBC comes from a diode-connected PMOS M5 (same W/L and current as M2) stacked on M6, whose gate is tied to VBC so that it works in triode. The 10 uA for this branch is copied by an NMOS mirror (M8, M9) from M7, a copy of one unit's M1 without cascode, so a low VBP starts the loop whatever VBC is. M5 sees about M2's source-to-well voltage, and VSD(M1) follows VSD(M6).

| Cell | Ports | Contents |
|---|---|---|
| csdac9_seg | DRAIN GATE VDD | one M1 segment |
| csdac9_slice | VDD VSS VBC CASCODE_SOURCE D OUTP OUTN | M2, M3, M4, two inverters |
| csdac9_bias | VDD VSS VBP VBC CASCODE_SOURCE | M2R (four copies of M2), M5, M6, M7, M8, M9 |
| csdac9 | VDD VSS IREF D1 .. D8 OUTP OUTN | 48 csdac9_seg, 8 csdac9_slice, 1 csdac9_bias |

`python3 -m blocks.csdac9.sizing` runs one operating-point deck per corner (build/sizing/CORNER/) and writes build/sizing.json. `python3 -m blocks.csdac9.schematic` writes build/spice/ from it. Every table below is printed by the first command.

## Operating points

The test devices carry 10 uA with their drains at VSD = 0.25 V. M2 sits above 0.25 V in the n-well at VDD, so its VT carries the body effect.

| Corner | VSG(M1) V | gm/ID(M1) 1/V | VDSAT(M1) V | VT(M1) V | VSG(M2) V | VDSAT(M2) V | VT(M2) V | body effect on VSG(M2) mV |
|---|---|---|---|---|---|---|---|---|
| tt | 1.179 | 10.93 | 0.158 | 1.013 | 1.173 | 0.117 | 1.072 | 76 |
| ss_hot | 1.086 | 9.15 | 0.193 | 0.869 | 1.052 | 0.147 | 0.913 | 75 |
| ff_cold | 1.231 | 12.60 | 0.131 | 1.099 | 1.242 | 0.094 | 1.168 | 77 |

## Matching

The kit draws one threshold shift per instance, sw_mm_vth0 / sqrt(l w mult) with w the total width, and sw_mm_vth0 of pfet_g5v0d10v5 is 12 mV um. The sizing code reads the coefficient and checks the formula in the kit's model files before it uses them. Every sample also redraws the reference, so

    sigma(Iunit)/Iunit = (gm/ID) x sqrt(sigma(VT,M1)^2 + sigma(VT,M1R)^2)

with sigma(VT,M1R) half of sigma(VT,M1). We size at ff_cold, where gm/ID is highest, for 0.65 %. At W/L 20 this asks for W L = 677 um^2 per unit, drawn as four segments of W 28.94 um (two fingers of 14.47 um) and L 5.85 um, which draw close to square.

| Corner | gm/ID 1/V | sigma VT(M1) mV | sigma VT(M1R) mV | sigma(Iunit)/Iunit % | budget % |
|---|---|---|---|---|---|
| tt | 10.93 | 0.461 | 0.231 | 0.563 | 0.65 |
| ss_hot | 9.15 | 0.461 | 0.231 | 0.472 | 0.65 |
| ff_cold | 12.60 | 0.461 | 0.231 | 0.650 | 0.65 |

The budget was 0.7 % at first. The unit_sigma rows estimate each unit's sigma/mean from 40 samples, and such an estimate spreads by about 11 % of its value. At 0.7 % the worst of the 24 estimates came within 10 % of the 1 % limit (unit 7 at 0.90 % on the schematic). At 0.65 % the same spread leaves room, for about 16 % more gate area.

## Headroom

At ss_hot with OUTP at 2.5 V the three devices share 0.5 V. The switch takes 20 mV, and the rest is split so that M1 and M2 get the same margin over VDSAT. This sets the design VSD(M1) to 0.265 V.

| Device | VDSAT V | VSD V | margin V |
|---|---|---|---|
| switch M3, W 6.54 um, L 0.5 um | | 0.020 | |
| cascode M2 (with body effect) | 0.147 | 0.215 | 0.068 |
| source M1 | 0.193 | 0.265 | 0.072 |
| total | | 0.500 | |

The switch is sized at the worst of the three corners for RON x 10 uA <= 20 mV with the gate at 0 V. The inverters drive 16 fF at ss_hot. The pull-up is the longest (L 4 um at W 0.42 um) that keeps the rising edge under 10 ns by a hand formula, and the pull-down is 37 times stronger. The formula takes the time to charge the gate-oxide load to VDD/2 at the pull-up's saturation current, 5.5 ns rising and 0.15 ns falling. That is not the 10 % to 90 % edge. The pull-up leaves saturation as the gate nears VDD and the wiring adds load, and the review of the as-built circuit found about 11 ns from 10 % to 90 % in simulation at ss_hot. Settling, about 35 ns against 200 ns, is not at risk from it.

## Cascode bias

Each option is set to VSD(M1) = 0.265 V at ss_hot.

| Option | VSD(M1) tt V | VSD(M1) ss_hot V | VSD(M1) ff_cold V | VSD(M1) - VDSAT(M1), worst corner V | shift for 1 % current error mV |
|---|---|---|---|---|---|
| series res_xhigh_po | 0.268 | 0.265 | 0.249 | 0.072 | 2.6 |
| triode replica M6 (chosen) | 0.220 | 0.265 | 0.187 | 0.055 | 1.4 |
| M5 on an M1 replica (plan) | set by mismatch | set by mismatch | set by mismatch | | 36 to 88 |

- The series resistor (6.55 kOhm at ss_hot) holds VSD(M1) best at the three sign-off corners, since its negative temperature coefficient offsets its high corner at ss_hot. With ss transistors and low resistors at 125 C, a crossing outside the sign-off corners, it gives 0.211 V against a VDSAT of 0.193 V.
- The plan's M5 on a replica of M1 puts two current sources in series. Its VSD moves by 36 mV to 88 mV for each percent of current error, and the M1 copy that feeds the mirror already carries 5.3 % to 7.3 % more than M1 because its drain sits about 2 V lower.
- The triode replica (M6 W 29.78 um, L 5.85 um) uses no passive device, and VSD(M1) follows VDSAT(M1), so the margin stays between 55 mV and 72 mV at every corner. We chose it for that reason.

On the schematic the chosen bias gives the following (from `python3 -m pytest -s tests/test_bias.py`, outputs at 2.5 V, code 8).

| Corner | VSD(M1) V | VSD(M1) - VDSAT(M1) mV |
|---|---|---|
| tt | 0.229 | 69 |
| ss_hot | 0.267 | 73 |
| ff_cold | 0.199 | 66 |

The review asked for VSD(M1) within +/- 30 mV of its design value at every corner. The triode replica misses that at tt (-37 mV) and ff_cold (-66 mV), and tests/test_bias.py lists both as misses. The margin over VDSAT, which is what kept M1 saturated in the review's compliance runs, holds.

## Results on the schematic

We run the benches with `signoff sim`, which adds the corner's models, temperature, supply and seed to each deck, and `--schematic` takes the netlists in build/spice. The start-up bench turns VDD on with IREF off and applies IREF 2 us later with a 100 ns edge at code 8. The figures below come from `signoff sim signoff/csdac9.toml compliance settle startup dc --corner tt,ss_hot,ff_cold --schematic --samples 0`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| full_scale_ua, no mismatch | 80.04 | 80.03 | 80.06 |
| unit_shift_pct, worse of OUTP and OUTN | 0.117 | 0.193 | 0.096 |
| t_settle_ns | 29.0 | 30.3 | 29.0 |
| t_start_ns | 474 | 377 | 492 |

Over the 40 mismatch samples that signoff draws (`signoff sim signoff/csdac9.toml dc --corner tt,ff_cold --schematic --samples 40`) the dc bench gives the following.

| Figure | tt | ff_cold |
|---|---|---|
| unit sigma/mean, eight units | 0.43 % to 0.73 % | 0.52 % to 0.86 % |
| full_scale_ua, both corners | 79.31 to 80.82 | |
| inl_lsb, worst sample | | 0.024 |
| dnl_lsb, worst sample | | 0.018 |

The sizing predicts 0.563 % at tt. tests/test_sizing.py runs 40 independent copies of one unit with its reference in one ngspice run and prints the measured figure.
