# csdac9 at the crossings

The three corners of the specification (tt, ss_hot, ff_cold) close only if csdac9 also holds at the crossings that the specification's ranges allow. signoff/csdac9_crossings.toml includes signoff/csdac9.toml and adds six of them, each at 3.0 V, the end of 3.3 V +/- 10 % that leaves the output the least room. CI does not run them.

| Crossing | Process | VDD V | Temperature C | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 3.0 | -40 | nominal |
| ff_hot_low | ff | 3.0 | 125 | nominal |
| ss_hot_passives_low | ss | 3.0 | 125 | low |
| ff_cold_passives_high | ff | 3.0 | -40 | high |
| sf_hot | sf | 3.0 | 125 | nominal |
| fs_hot | fs | 3.0 | 125 | nominal |

`make crossings` runs the dc, compliance, settle and startup benches once at each crossing without mismatch, then compliance over 40 samples at ss_cold and ff_hot_low, all on the extracted csdac9 with wire resistance. doc/crossings.py collects the runs into doc/crossings_values.csv, which the datasheet plots, and prints the table below.

## Results

From `make crossings` at commit fa0ee7d, whose netlists and benches are those of the sign-off, with the bias mirror M8 and M9 drawn by the mirror primitive. The command took 10 min 0 s on six cores while a CI run used the other two. Each value is the worst at that crossing. The dc rows are judged over mismatch samples in the specification, so here they are the values without mismatch, and the unit_sigma rows, which are a statistic over samples, are not run.

| Row | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| full_scale, no mismatch | 80.03 | 80.05 | 80.04 | 80.04 | 80.04 | 80.05 | 76 to 84 uA |
| inl, no mismatch | 8.081e-05 | 5.422e-05 | 5.465e-05 | 7.566e-05 | 5.494e-05 | 5.271e-05 | at most 0.5 LSB |
| dnl, no mismatch | 7.764e-05 | 5.024e-05 | 5.141e-05 | 7.483e-05 | 5.143e-05 | 5.035e-05 | at most 0.5 LSB |
| compliance | 0.1975 | 0.1989 | 0.2012 | 0.1978 | 0.2035 | 0.1961 | at most 1 % |
| settling | 33.01 | 33.5 | 33.83 | 32.54 | 33.54 | 33.63 | at most 200 ns |
| startup | 539.1 | 436.9 | 506 | 469.6 | 515.6 | 408.7 | at most 1000 ns |
| compliance_mismatch | 0.2258 | 0.2155 | not run | not run | not run | not run | at most 1 % |

Every row holds at every crossing, so no crossing is kept as a corner of signoff/csdac9.toml and nothing was mended.

- The tightest margins are startup at ss_cold (539 ns against 1000 ns) and compliance_mismatch at ss_cold (0.226 % against 1 %). Without mismatch, full_scale keeps 4.7 % of its range at every crossing.
- compliance moves little over the crossings, 0.196 % to 0.204 %, against 0.201 % at ss_hot.
- csdac9 has no resistor or capacitor of its own, so the two passive crossings differ from their plain neighbours only through the extracted wiring, and their rows stay within the spread of the others.
- At commit cdc83f3, before the bias drew M8 and M9 with the mirror primitive, the same command gave these values within 1.4 % for every row but inl and dnl, which stayed below 1e-4 LSB, with startup at 546.3 ns and compliance_mismatch at 0.2274 % at ss_cold.
