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

From `make crossings` at commit cdc83f3, whose netlists and benches are those of the sign-off. The two simulation runs took 10 min 20 s and 16 min 30 s on six cores shared with other runs. Each value is the worst at that crossing. The dc rows are judged over mismatch samples in the specification, so here they are the values without mismatch, and the unit_sigma rows, which are a statistic over samples, are not run.

| Row | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|---|
| full_scale, no mismatch | 80.03 | 80.05 | 80.04 | 80.04 | 80.04 | 80.05 | 76 to 84 uA |
| inl, no mismatch | 7.509e-05 | 4.225e-05 | 4.481e-05 | 6.974e-05 | 4.465e-05 | 4.209e-05 | at most 0.5 LSB |
| dnl, no mismatch | 7.76e-05 | 5.006e-05 | 5.101e-05 | 7.341e-05 | 5.125e-05 | 5e-05 | at most 0.5 LSB |
| compliance | 0.1986 | 0.2005 | 0.2028 | 0.1991 | 0.2052 | 0.1975 | at most 1 % |
| settling | 32.86 | 33.45 | 33.9 | 32.53 | 33.52 | 33.7 | at most 200 ns |
| startup | 546.3 | 435.5 | 504.8 | 475.6 | 514.4 | 407.3 | at most 1000 ns |
| compliance_mismatch | 0.2274 | 0.2179 | not run | not run | not run | not run | at most 1 % |

Every row holds at every crossing, so no crossing is kept as a corner of signoff/csdac9.toml and nothing was mended.

- The tightest margins are startup at ss_cold (546 ns against 1000 ns) and compliance_mismatch at ss_cold (0.227 % against 1 %).
- compliance moves little over the crossings, 0.198 % to 0.205 %, against 0.203 % at ss_hot.
- csdac9 has no resistor or capacitor of its own, so the two passive crossings differ from their plain neighbours only through the extracted wiring, and their rows stay within the spread of the others.
