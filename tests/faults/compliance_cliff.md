# compliance_cliff

## The fault

compliance_cliff.patch draws the triode replica M6 five times as wide as the sizing asks for. It becomes W 148.9 um in ten fingers of 14.89 um, where the clean sizing draws W 29.78 um in two. L stays at 5.85 um, and the fingers keep their width so that the latch-up spacing to the n-tap ring still holds. A first try with five fingers of 29.77 um failed LU.3 in csdac9_bias. M6 then drops far less than the design VSD(M1) of 0.265 V, VBC moves towards VDD, and every M1 and M1R runs below its VDSAT over the whole output range. The wider M6 reaches the netlist and the layout through build/sizing.json, and nothing else in the sizing record changes.

A narrower M6 does not give a fault that the row catches. It raises VSD(M1), M2 then takes the squeeze at OUTP = 2.5 V and M1 keeps its room. With M6 at a quarter of its width, VSD(M1) at ss_hot goes from 0.62 V to 0.45 V over the sweep and the figure is only 0.58 %.

## Hand calculation

We worked at ss_hot, where VDSAT(M1) is highest (0.193 V) and the output has the least room. The inputs are simulated numbers: VDSAT(M1), gds/ID(M1) and VDSAT(M2) of the sizing's test devices from build/sizing.json, and the clean figure from signoff.

1. The cascode holds M1's drain, but not perfectly. The clean figure is 0.19 % at ss_hot, and gds/ID of M1 is 0.28 /V at VSD = 0.25 V, so about 0.0019 / 0.28 = 7 mV of the 2 V sweep reaches M1's drain.
2. For the unit current to change by more than 1 % over those 7 mV, M1 needs (1/ID) dID/dVSD above 1.4 /V. We aimed at 3 %, which asks for 4.3 /V.
3. In triode the square law gives (1/ID) dID/dVSD = 2 (1 - x) / (VDSAT x (2 - x)) with x = VSD / VDSAT.
4. M6 works in triode with its gate at VBC, so ID = k (W/L) (VSD^2 + 2 Vov5 VSD), where the overdrive of M5, Vov5, is taken as VDSAT(M2), 0.147 V. Starting from the design point of 0.265 V, this gives the width that puts VSD(M1) at the target.

| Unit current change | (1/ID) dID/dVSD, 1/V | VSD(M1) V | below VDSAT(M1) mV | M6 width, times the sized one |
|---|---|---|---|---|
| 1 % | 1.4 | 0.167 | 26 | 1.9 |
| 3 % | 4.3 | 0.123 | 70 | 2.9 |

All numbers in this table are calculated.

## Choice of the factor

The hand model of M6 asks for too little width. As M6's drop shrinks, M5's source rises towards VDD, its body effect falls and M6 gets less gate drive. The sizing's own candidates show it: at ss_hot VSG(M5) falls from 1.085 V to 1.021 V as VSD(M6) falls from 0.402 V to 0.178 V. The square law also has no current slope in saturation, while the model has 0.28 /V at 57 mV above VDSAT, so the 1 % point comes at a higher VSD(M1) than calculated, near VDSAT(M1) itself.

We therefore simulated several widths at ss_hot. For each, M6's width in a copy's build/sizing.json was scaled by hand, in two fingers as in the clean sizing, except for the patch's own row. The schematic was written with `python3 -m blocks.csdac9.schematic` and a scratch copy of the compliance deck that also prints VSD(M1) of unit 1 was run into OUTP. Where the same netlist also went through `signoff sim` (factors 1, 2, 3 and 5) the two agree within 0.01 %.

| M6 width, times the sized one | VSD(M1) at OUTP 0.5 V, V | VSD(M1) at OUTP 2.5 V, V | unit current change % |
|---|---|---|---|
| 1 (clean) | 0.278 | 0.267 | 0.19 |
| 2 | 0.193 | 0.184 | 1.01 |
| 3 | 0.160 | 0.152 | 1.89 |
| 5 (the patch, ten fingers) | 0.131 | 0.124 | 2.88 |
| 8 | 0.112 | 0.106 | 3.58 |
| 12 | 0.100 | 0.095 | 4.05 |

The figure grows slowly past five times the width. With M1 deeper in triode, M2 gets more room and passes less of the swing (6.5 mV at five times against 10.6 mV clean), and twelve times the width gives only 4 %. We took five times, which gives about three times the limit at ss_hot, with VSD(M1) 62 mV below VDSAT(M1) at OUTP = 0.5 V and 69 mV below at 2.5 V. Most of the change comes in the top volt of the sweep. At ss_hot the unit current goes from 10.093 uA at 0.5 V to 10.059 uA at 1.5 V and 9.804 uA at 2.5 V, since M2 passes more of the swing as its own VSD shrinks.

## Results of the patched copy

We applied the patch to a copy of the tree, ran `make` there and then, in the copy,

    signoff sim signoff/csdac9.toml compliance --corner C --schematic --out /tmp/FOLDER

with one folder for each corner. The clean column comes from the same command on an unpatched copy, with `--samples 0` at tt and ff_cold. VDSAT(M1) is the sizing's, and VSD(M1) is unit 1's from the scratch deck.

| Corner | VDSAT(M1) V | VSD(M1) V, OUTP 0.5 V to 2.5 V | unit_shift_pct clean % | unit_shift_pct patched % | patched, 40 mismatch samples % |
|---|---|---|---|---|---|
| tt | 0.158 | 0.108 to 0.105 | 0.12 | 2.05 | 2.04 to 2.18 |
| ss_hot | 0.193 | 0.131 to 0.124 | 0.19 | 2.88 | 2.88 to 3.02 |
| ff_cold | 0.131 | 0.093 to 0.090 | 0.10 | 1.67 | 1.67 to 1.82 |

The row compliance fails at all three corners, and the row compliance_mismatch fails with it. These runs used the dc-sweep version of the compliance bench, which the slow ramp has since replaced. The two agree to 0.0001 % on the clean schematic at tt (tests/test_benches.py, test_compliance_ramp_against_dc_sweeps). On the extracted csdac9 (the same command without `--schematic`, with `--samples 0`) ss_hot gives 2.91 %. Mismatch moves the figure by a sigma of 0.03 %, far less than the margin over the limit. `signoff run signoff/csdac9.toml --only drc,lvs` passes on the patched copy as on the clean one, with csdac9_bias grown from 3676 um^2 to 5253 um^2. The sizing's table of bias options can't show the shift, since it interpolates VSD(M6) over candidates no wider than W/L 10 and holds the end value beyond them.
