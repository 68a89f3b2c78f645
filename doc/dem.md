# csdac9 in a delta-sigma loop

## The loop

The dem bench measures what the mismatch-shaping tree encoder (doc/encoder.md) does for csdac9 in the converter it was chosen for. cusplace/dem/loop.py runs a second-order delta-sigma modulator with a nine-level quantizer at OSR 16, as in the modulator section of "Dynamic Element Matching for Low-power Sigma-Delta Modulator with R-C based internal DAC".

- Two delaying integrators with the DAC fed back into both, the second with a gain of two, give STF = z^-2 and NTF = (1 - z^-1)^2 (cusplace/dem/modulator.py). The quantizer's levels are the csdac9 codes 0 to 8, at 0.25 of full scale apart.
- The input is a -6 dBFS sine of 67 cycles in 2^14 samples, inside the band, which ends at bin 512. The loop runs 1024 samples first, which are dropped, and the kept record holds whole cycles.
- The code stream drives two DAC models built from the same eight unit currents. Fixed thermometer selection turns on units 1 to k for code k. The tree encoder's selection comes from the bit-exact model of rtl/dem_encoder.v, with its LFSR and seed, from reset.
- Each DAC's error is its output minus the line through its own code 0 and code 8 outputs, the line y = alpha x + beta of equation (2) of "Why Dynamic-Element-Matching DACs Work". Gain and offset of the sample are therefore not counted.
- The in-band error power is the sum of bins 1 to 512 of a Hann-windowed FFT, scaled so that a sine of amplitude A gives A^2/2, after the mean is taken out. The sine and its harmonics fall on bins, so a Hann window leaves no leakage past the neighbouring bin.
- inband_gain_db = 10 log10(thermometer error power / encoder error power).

The DAC models take the code stream of the loop with an ideal DAC. A DAC error in the feedback reaches the output with the STF, which is flat in band, so the in-band error is the same to first order, and both selections see one code stream.

## The bench

The [[bench]] dem runs the dc bench's deck, benches/dc.sp, on the extracted csdac9 of each sample that signoff asks for, and its post script benches/dem.py takes the eight unit currents from the code steps, runs the loop and prints inband_gain_db. The script exits non-zero when the currents can't be read and when the units are equal, since the thermometer error is then zero and the ratio has no value. signoff voids the run when ngspice fails.

The row dem_gain asks for at least 15 dB over 40 Monte Carlo samples at tt. It is a stretch row and gates nothing.

## Results

From the dem bench of the sign-off run of b4b61cb (`signoff run signoff/csdac9.toml` in .ci/run on a clean clone pinned to two cores), on the extracted csdac9 with wire resistance:

| Figure | In-band gain dB | Sample |
|---|---|---|
| worst | 9.56 | 9 |
| median (20th and 21st of 40) | 20.57 and 20.99 | 30 and 29 |
| best | 28.14 | 18 |
| below 15 dB | 5 of 40 | 9, 7, 17, 11 and 6 |

![DAC error spectra of sample 30](dem_spectra.png)

The figure shows both errors for sample 30, the 20th of 40. doc/dem_spectra.py drew it from that sample's unit currents, doc/dem_median_dc_outp.txt, which is the dc file of its dem run. The thermometer error is the static INL pattern played by the sine, so it sits in harmonics of the sine. The encoder's error rises at 20 dB per decade, the first-order shaping of equation (6), and lies under the thermometer error up to about a third of the band edge.

The plan's review expected about one sample in five below 15 dB. The same loop on 1000 draws of eight independent units with 0.6 % sigma (tests/test_dem.py, test_gain_spread_over_1000_draws) puts 14.2 % of them below 15 dB, with a median of 20.2 dB. The gain is a ratio of two error powers that both scale with the mismatch squared, so it depends on the pattern of the eight units and not on their sigma. A sample falls low when its pattern puts little thermometer error in band against what the tree leaves, which depends on the differences between the paired units at each level of the tree. Under that model 40 samples hold 5.7 below 15 dB on average, and 5 or more in 69 % of such sets, so our 5 of 40 is what the model expects, and about one chip in seven is expected below 15 dB. The row prints as missed with its worst sample and stands on signoff/pending as cusplace:stretch:dem_gain. A second-order tree is the way past it and is a later stage.

The samples are those of the extracted csdac9 since fa0ee7d, which added the bias mirror's devices to the netlist, so signoff draws them afresh. The dem run of cdc83f3, before that, had 1 of 40 below 15 dB and its worst at 13.54 dB.

## Tests

tests/test_dem.py covers the measure and the loop.

- A sine inside the band gives A^2/2 within 0.1 dB, and one outside gives at least 60 dB less. Sines at bins 510 and 514, either side of the band edge, give the two answers.
- With ideal units, the loop's in-band quantization noise agrees with pi^4 / (5 OSR^5) x step^2 / 12 within 3 dB, and no code stays at 0 or 8 for more than three samples.
- The loop's code stream played through rtl/dem_encoder.v under Icarus selects the same units as the model in every one of its 17 408 cycles.
- With one draw of units, the encoder's in-band error falls by 7 dB to 11 dB from OSR 16 to OSR 32, and a random selection of units for each code falls by 2 dB to 4 dB.
- Ideal units, a missing current file and a garbled one make the bench exit non-zero without a figure.
