# CI time

CI must end within 60 minutes on a machine with two cores, and the plan gives each part a line of its own so that strdac16 and csdac6s fit beside csdac9 (architecture, "Build and CI"). This note gives where the time went, what we changed, and the time of each part from a clean clone pinned to two cores.

## Where the time went

Every bench runs on the extracted csdac9 with wire resistance, a netlist of 15 000 lines with 13 269 resistors on 1 620 nodes and 315 transistors, the dummies among them. Two costs follow from it whatever the bench does.

- Reading the netlist takes about 1.7 s of every run, before the first time point.
- Each Newton iteration takes about 4 ms, about 1.7 ms to load the devices and 2.2 ms for KLU to factor the matrix. Most resistors sit in the VDD plate, where Magic ties each contact and terminal to many others, so the matrix fills in.

A bench's time is therefore its number of Newton iterations, about three for each time point where nothing moves and up to ten where a code edge passes, plus 1.7 s. The benches before this change spent their points as follows. The figures come from one run of each, `ngspice -b run.sp` in a copy of its folder from a sign-off run of edca7ee, with `rusage all` added before `.endc`.

| Bench | Runs in CI | Time points | Newton iterations | Where the points went |
|---|---|---|---|---|---|
| dc | 120, 40 more in dem, 120 more in unit_missized | 241 | 933 | Eight code edges of 20 ns, each a pair of breakpoints. After a breakpoint ngspice cuts the step to a tenth and doubles it back, so each edge took about 25 points, ten of them inside the edge, to reach the 100 ns cap again. |
| compliance | 123 | 1358 | 4224 | Sixteen segments, each a 10 ns steering edge, a 20 us hold, a 10 ms ramp at the 500 us cap, a 10 us hold and a 20 us fall. The steering edge cuts the step to 1 ns, and 583 points went into climbing back out of it in the holds, against 444 on the ramps. |
| settle | 3 | 8037 | 16534 | 8 us at a 1 ns cap, where about 100 points around each of the two edges decide the figure. |
| startup | 3 | 1619 | 3458 | 8 us at a 5 ns cap, with 2 us before IREF arrives and 5.5 us after the start-up is over. |
| dem | 40 | as dc | as dc | Its own copy of the dc deck, run by a command of its own. |

The same runs of the new benches, from the sign-off run of b4b61cb:

| Bench | Time points | Newton iterations |
|---|---|---|
| dc | 45 | 314 |
| compliance | 148 | 1019 |
| settle | 2337 | 5134 |
| startup | 422 | 1011 |
| dem | 45 | 367 |

The runs are dc at ss_hot sample 1, compliance, settle and startup at ss_hot, and dem at tt sample 1, the dc deck in both dem columns. Counts of points and iterations don't depend on what else the machine runs, while the seconds do, so the seconds of each part are given below from the CI runs.

## What we changed

### DC continuation

The dc and compliance benches only want operating points, so they now run a transient whose steps of 1 s are far longer than any time constant of the block. Every time point is then an operating point solved from the one before. Backward Euler (`maxord=1`) and a truncation test that never cuts a step (`trtol=1000`) keep the steps long, and `reltol=1e-4` converges a unit current to about 0.01 nA at a point where an input has just moved. With the default reltol of 1e-3 a sweep's end point was 3 nA off, 1.3 % of the compliance figure.

- dc steps the code down from 8 to 0, a unit a second, and reads each code at a corner of the code sources, which is a time point of the run. It starts at code 8 since the operating point at code 0 needs gmin stepping at ss_hot and ff_cold, about 200 iterations more.
- compliance gives each of its sixteen segments 2 s. The steering changes in the first second, and the output under test moves from one end of 0.5 V to 2.5 V to the other in the second, up and down in turn. The ends are corners of the output source, and the steps that climb back after each corner put five more points between them.
- The edge of a code or a steering change costs about 40 iterations however it is spread over steps, since the gate drivers swing 3.3 V and ngspice limits each device's voltage step per iteration. The sixteen steering changes are most of the compliance bench's time.

The benches before read each code 0.45 us after its edge, while the bias still moved by up to 0.5 nA, and took their compliance points on a 10 ms ramp whose end read 1 nA above the held value. The new benches read operating points. An operating point solved afresh at each code (tests/cases/bench_comparison/operating_points.sp) gives the new dc bench's unit currents within 0.05 nA at ss_hot (see "The same figures" below).

### Shorter transients

- settle keeps its 1 ns cap, which sets the resolution of its figure, and runs 2.3 us in place of 8 us. The first edge comes at 0.1 us, since the run starts from the operating point, and each level holds 1.1 us, just over the window of 1 us that the post script asks for.
- startup keeps IREF 2 us after VDD and ends 2 us after IREF, with a cap of 10 ns in place of 5 ns. Its post script interpolates the crossing of the 0.5 LSB band.
- dem runs the dc deck as a deck of signoff's, with a post script that takes the unit currents from it. It no longer writes its own deck.

### The idle core

signoff runs each fault with one job, and unit_missized, the longest, runs its 120 dc runs one after another while the other faults end early. .ci/run starts the primitives' sign-off beside csdac9's at the lowest priority, so that it takes that core and little else. Both sign-off runs write their folders outside the project, since a fault's copy of the project would otherwise take the other run's folder with it.

## The same figures

tests/test_bench_comparison.py runs every changed bench at ss_hot without mismatch and with its first mismatch sample, and holds each figure to the one that the bench before gave, a unit current within 0.01 % and every other figure within 2 %. The figures before are in tests/cases/bench_comparison/before.csv, written by tests/cases/bench_comparison/record.py from the benches of edca7ee on the same build. The test prints both.

From the pytest run of .ci/run on a clean clone of b4b61cb:

| Bench | Figure | Run | Before | Now | Change |
|---|---|---|---|---|---|---|
| dc | full_scale_ua | ss_hot | 80.0430 | 80.0434 | +0.001 % |
| dc | unit1_ua to unit8_ua, the largest change | ss_hot | 10.0047 (unit 8) | 10.0054 | +0.007 % |
| dc | inl_lsb | ss_hot | 7.15e-05 | 4.40e-05 | -38 %, listed miss |
| dc | dnl_lsb | ss_hot | 7.15e-05 | 5.10e-05 | -29 %, listed miss |
| dc | unit_spread_pct | ss_hot | 0.0140 | 0.0078 | -44 %, listed miss |
| dc | full_scale_ua | ss_hot sample 1 | 79.9301 | 79.9305 | +0.001 % |
| dc | unit1_ua to unit8_ua, the largest change | ss_hot sample 1 | 9.99679 (unit 8) | 9.99749 | +0.007 % |
| dc | inl_lsb | ss_hot sample 1 | 0.005943 | 0.005981 | +0.64 % |
| dc | dnl_lsb | ss_hot sample 1 | 0.005356 | 0.005363 | +0.12 % |
| dc | unit_spread_pct | ss_hot sample 1 | 0.8280 | 0.8290 | +0.12 % |
| compliance | unit_shift_pct | ss_hot | 0.20236 | 0.20049 | -0.93 % |
| compliance | unit_shift_outn_pct | ss_hot | 0.20140 | 0.20004 | -0.67 % |
| compliance | unit_shift_pct | ss_hot sample 1 | 0.21795 | 0.21580 | -0.99 % |
| compliance | unit_shift_outn_pct | ss_hot sample 1 | 0.21621 | 0.21542 | -0.36 % |
| settle | t_settle_ns | ss_hot | 33.834 | 33.834 | 0 |
| startup | t_start_ns | ss_hot | 506.01 | 504.31 | -0.34 % |
| dem | inband_gain_db | ss_hot sample 1 | 15.455 | 15.482 | +0.17 % |

The compliance figure falls by about 1 %. The bench before took its least current from the 10 us hold at 2.5 V, where the current undershot the operating point by about 0.2 nA as the ramp stopped. dem has no figure without mismatch, since equal units leave the thermometer selection with no error. The new dc bench against the operating points at ss_hot without mismatch:

| Figure | Bench | Operating points | Change |
|---|---|---|---|
| full_scale_ua | 80.0434 | 80.0434 | 0 |
| unit1_ua to unit8_ua | 10.0052 to 10.0059 | the same | each within 0.0005 % |
| inl_lsb | 4.404e-05 | 4.397e-05 | +0.16 % |
| dnl_lsb | 5.097e-05 | 5.079e-05 | +0.37 % |
| unit_spread_pct | 0.007824 | 0.007780 | +0.57 % |

Without mismatch the INL, DNL and spread of the dc bench are the layout's systematic error of about 5e-5 LSB, and the old bench's settling made up about 40 % of what it read. Those three stay in the test as listed misses, and the same test holds them to the operating points within 2 % instead.

## The parts on two cores

`.ci/run` on a clean clone of main, with an empty HOME and CI=true, pinned with `taskset -c 0,1`. The run after is of 8730813, whose benches and CI are those of b4b61cb, with nothing else on the machine. The run before is of edca7ee on two other cores of the same machine. For its first 35 minutes a run of the new benches went on beside it on the first two cores, so its times are somewhat high. The times of each sign-off group are signoff's own, and a fault's time runs from its patch to its last file.

| Part | Line in the plan | Before, edca7ee | After, 8730813 | With the strdac16 string, a4a5939 | With the whole strdac16, 263cc82 |
|---|---|---|---|---|---|
| make | | not printed | 33 s | 39 s | 81 s |
| make test | 5 min with make | 139 s of pytest | 197 s, 185 s of pytest | 235 s, 222 s of pytest | 331 s, 317 s of pytest |
| csdac9 drc, lvs and pex | | 20 s, 24 s, 54 s | 19 s, 23 s, 46 s | 20 s, 24 s, 47 s | 24 s, 29 s, 60 s |
| csdac9 spec | | 2061 s | 693 s | 730 s | 927 s |
| csdac9 faults | | 744 s | 416 s | 440 s | 594 s |
| unit_missized | | not printed | 415 s | not printed | not printed |
| compliance_cliff | | not printed | 88 s | not printed | not printed |
| centroid_broken, dummies_missing, ring_open | | not printed | 9 s, 8 s, 8 s, after compliance_cliff on the second core | not printed | not printed |
| csdac9, make signoff | 20 min | not printed, its groups add up to 2903 s | 1110 s | 1172 s | 1522 s |
| primitives | 4 min | 69 s of spec, after csdac9 | 870 s beside csdac9 at the lowest priority, so 0 s of the total | 901 s beside csdac9 at the lowest priority, so 0 s of the total | 1166 s beside csdac9 at the lowest priority, so 0 s of the total |
| strdac16, make signoff-strdac16 | 8 min | | | 58 s after the primitives, beside csdac9, so 0 s of the total (the string alone) | 568 s after the primitives, of which 356 s beside csdac9, so 212 s of the total |
| total, ci wall time | 60 min | 3071 s | 1340 s | 1446 s | 2146 s |

The sign-off of the primitives ends within csdac9's, so it adds nothing to the total. Its own groups took drc 33 s, lvs 38 s, pex 38 s, spec 858 s and faults 9 s of wall time, most of it waiting for a core.

The last run is of a4a5939, the commit that adds the strdac16 string, with nothing else on the machine but two signoff sim runs of a few seconds on two other cores. Its sign-off took drc 7 s, lvs 1 s, pex 4 s and faults 2 s (segment_swapped), and its spec group judges nothing yet (signoff/pending). make signoff-strdac16 then runs the strdac16 bench tests, three signoff sim runs of 40 samples, in 49 s. Both follow the primitives' sign-off on the second core, and all three end at 959 s, before csdac9's sign-off at 1172 s.

The run of 263cc82, which adds the whole strdac16, shared the machine with a pytest run of about 5 minutes and a few short tests on other cores. Every part was slower than in the run of a4a5939, by 20 to 30 % in csdac9's groups. make now sizes strdac16's switches with eight ngspice runs, about 23 s, and make with make test took 412 s, over its 5-minute line. strdac16's sign-off took drc 18 s, lvs 16 s, pex 22 s, spec 267 s and faults 298 s, and its bench tests 1.5 s, since they read that run's folder. It began at 1578 s, while csdac9's faults ran, and ended at 2146 s, 212 s after csdac9. Alone on two cores the same sign-off took 468 s (The next release, below), so its 568 s here are over the 8-minute line by the time it spent beside csdac9 at the lowest priority. .ci/run therefore runs strdac16's sign-off alone, after make test and before csdac9's, which adds about 8 minutes to the total and keeps it under 60.

The median seconds of one run in the sign-off run after were dc 2.8 s, dem 3.3 s, compliance 5.6 s, settle 21.1 s and startup 5.3 s. The spec group ran 289 runs, 1282 s of simulation on two cores in 693 s.

The issue that asked for this measured 2751 s and 3614 s for the whole run before, also beside other work.

## The next release

Neither block was built when we wrote these estimates, which come from the run counts of their locked rows and planned faults, with the cost of a run taken from csdac9's benches above. A fault runs its row's runs one after another.

| Block | Runs in the spec group | Runs in the faults | Cost of a run | Estimate on two cores | Line |
|---|---|---|---|---|---|---|
| strdac16 | 120 dc (inl, dnl), 3 dc (string_current), 3 settle | 120 dc (resistor_short), 3 settle or 120 dc (switch_open), a layout check | well under csdac9's, about 70 transistors and a small string | about 5 minutes | 8 minutes |
| csdac6s | 120 dc, 3 compliance, 3 settle | 120 dc (weights_swapped), a layout check | 1.7 times csdac9's per iteration for 79 segments against 48, so about 5 s for an eleven-state dc run, 10 s for 20 compliance segments and 50 s for a settle run of four edges | about 6 minutes of spec and 11 of faults, about 17 in all | 15 minutes |

- The strdac16 string alone measured 58 s in the run of a4a5939 above, with its dc bench as one operating point a run.
- The whole strdac16 measured 468 s in `signoff run signoff/strdac16.toml` alone on two cores (taskset -c 2,3) on commit 35277e0: drc 9 s, lvs 3 s, pex 11 s, spec 171 s for 126 runs, and faults 297 s, of which resistor_short's 120 dc runs on one core are the longest. The bench tests after it read that run's folder and took 2 s. It is over the estimate of about 5 minutes and inside its 8-minute line by 10 s.
- A strdac16 dc run takes about 2.4 s, of which loading the kit's models takes most, with sixteen operating points and KLU. A settle run takes about 10 s on the extracted block. switch_open is judged by spec:settling, three settle runs, and both circuit faults build strdac16 alone.
- csdac6s is over its line by about 2 minutes, almost all of it weights_swapped's 120 dc runs on one core. The fault can't run fewer, since its row has 40 samples at three corners. Either the eleven-state dc run falls to about 3.5 s, or csdac6s's sign-off runs beside csdac9's, whose faults leave one core idle for about 5 minutes.

## csdac6s

The whole csdac6s is far over its line. An eleven-state dc run takes about 10 s on the extracted block with wire resistance, twice the estimate above, and the sign-off runs 240 of them, 120 in the spec group and 120 in weights_swapped.

| Run | Commit | Where | drc, lvs, pex | spec | faults | Bench test | Whole part |
|---|---|---|---|---|---|---|---|
| `make signoff-csdac6s` alone | 080adde | taskset -c 4,5, beside the CI run below on cores 0 and 1 | 77 s of pex, the three groups about 150 s | 822 s | 1194 s | 91 s | 2109 s |
| .ci/run | 080adde | taskset -c 0,1, beside csdac9's sign-off from 798 s on | 124 s, 20 s, 164 s | 1658 s | 1332 s | 91 s | 3096 s |
| .ci/run | 2b308a8 | taskset -c 0,1, beside make test, strdac16's and csdac9's sign-offs from 79 s on | 68 s, 15 s, 142 s | 1418 s | 1943 s | in make test, 4 s | 3363 s |

The CI run of 080adde ended in 3895 s, over the 60 minutes: make 75 s, make test 330 s, strdac16 393 s alone, then csdac9's sign-off in 2460 s and csdac6s's in 3096 s side by side, with the primitives beside them at the lowest priority in 2559 s. Every sign-off ended in SIGNOFF PASS. The time command gave 109.5 minutes of user time and 4 of system time, so the whole run needs 57 minutes of two cores even with neither core idle.

Where a dc run's time goes, from `rusage all` in a copy of one run at tt of 080adde, pinned to one core:

| Part | Seconds |
|---|---|
| subcircuit and parameter expansion | 3.2 |
| netlist parsing | 1.3 |
| transient, 53 points and 441 Newton iterations | 3.7, of it 2.4 factoring the matrix |
| operating point at the start, 25 iterations | 0.3 |

The extracted csdac6s holds 20 318 resistors, 15 582 of them on VDD among about 1000 VDD nodes, and 494 transistors. We tried three ways to make the sign-off cheaper, and kept one.

- The settle bench held each code 1.1 us, as csdac9's does, and took 139 s a run. Holds of 0.4 us give 51 s a run and the same settling time within 0.013 ns at tt (csdac6s design note, Benches). Kept.
- Contact rows every 3 um in place of every 0.34 um in the array's well-tap columns took 800 resistors out of the extracted netlist, 4 %. Not kept.
- Two rows of via1 in place of as many as fit where each VDD band meets a strap took 93 % of the vias out but none of the resistors (21 533 after), and the transient took 726 iterations in place of 466. Not kept.

The dc bench starts with every unary unit on for the same reason, since on the extracted block a start with every unit off took 190 to 380 more iterations at the three corners, 1.5 to 1.7 times the run.

Two changes to CI follow in 2b308a8. The test of the eleven states against the 64 codes runs on the schematic in make test, where it takes 4 s, in place of 90 s on the extracted block after the sign-off, and its result on the extracted block stays in the csdac6s design note. csdac6s's sign-off starts as soon as make has built it and runs beside make test, strdac16's sign-off and csdac9's, so that no core waits while any of them runs one job.

The CI run of 2b308a8, pinned to two cores with nothing else on them, ended in 3507 s, under the 60 minutes by 93 s. Every sign-off ended in SIGNOFF PASS.

| Part | Line in the plan | 2b308a8, beside csdac6s |
|---|---|---|
| make | | 79 s |
| make test | 5 min with make | 596 s, 566 s of pytest |
| strdac16, make signoff-strdac16 | 8 min | 745 s (drc 23 s, lvs 18 s, pex 27 s, spec 284 s, faults 457 s) |
| csdac9, make signoff | 20 min | 2041 s (drc 82 s, lvs 51 s, pex 92 s, spec 1383 s, faults 656 s) |
| primitives | 4 min | 2087 s beside csdac9 at the lowest priority, ending with it |
| csdac6s, make signoff-csdac6s | 15 min | 3363 s from 79 s on, beside all the others |
| total, ci wall time | 60 min | 3507 s |

Each part but make ran beside csdac6s's sign-off, so each took longer than alone, and only the total stands for its line. csdac6s needs about 35 minutes of two cores alone, over its 15 minutes by more than twice, and the whole run keeps 93 s of its 60 minutes. Another block in CI needs the dc run on the extracted block well under 10 s first.

