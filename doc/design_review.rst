Design review of csdac9
=======================

csdac9 had three reviews. The first (findings R1 to R6) was made on the plan before any code, and the plan was fixed for it. The second (cases S1 and S2) came from a reading of the fixed plan and found two faults in the cascode bias. The third, of the as-built bias and benches, found cases S3 and S4. The table gives each failing case, what we did about it, and the test or run that covers it. Where the covering part belongs to a later stage, the row says so.

The figures quoted here come from ``signoff run signoff/csdac9.toml``, on the schematic before the layout existed (commit 0a8ea59) and on the extracted csdac9 since (doc/layout.md gives both), from ``python3 -m pytest -s tests/test_bias.py tests/test_sizing.py``, and for the encoder from ``make encoder``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The unit sigma budget left out the reference M1R, which every sample redraws and which moves all units together.
     - high
     - M1R is four unit copies (sixteen segments) and IREF is 40 uA. blocks/csdac9/sizing.py budgets gm/ID x sqrt(sigma(VT,M1)^2 + sigma(VT,M1R)^2) and predicts 0.607 % at tt.
     - tests/test_sizing.py, test_unit_sigma_against_monte_carlo (40 fixed-seed draws of one unit with its reference at tt, within 20 %, gave 0.558 %). Rows unit_sigma_1 to unit_sigma_8 at three corners with 40 samples each, worst 0.90 % at ff_cold on the schematic and 0.87 % at ff_cold after extraction.
   * - R2
     - Matching was sized from the gm/ID at tt, but gm/ID is highest at ff_cold.
     - high
     - sizing.py takes gm/ID from a kit operating point at each corner (10.9, 9.2 and 12.6 /V at tt, ss_hot and ff_cold) and sizes M1 at ff_cold, first for 0.7 % (584 um^2 per unit) and since case S3 for 0.65 % (677 um^2 per unit).
     - The printed tables of ``python3 -m blocks.csdac9.sizing``, quoted in doc/sizing.md. Rows unit_sigma_1 to unit_sigma_8 at ff_cold on the schematic. tests/test_sizing.py, test_source_point_against_schematic holds the predicted VSG and gm/ID at tt to an ngspice operating point within 5 %.
   * - R3
     - Body effect raises VSG(M2) by about 75 mV over a plain diode, so VSD(M1) fell below VDSAT at ss_hot.
     - high
     - M5 sees M2's source-to-well voltage because it sits on a replica of M1. After S1 that replica is the triode device M6. VSD(M1) on the schematic is 0.229 V, 0.267 V and 0.199 V at tt, ss_hot and ff_cold against a design value of 0.265 V. The margin over VDSAT is 66 mV to 73 mV at every corner. The review asked for +/- 30 mV around the design value, and that is missed at tt and ff_cold because the triode replica follows VDSAT.
     - tests/test_bias.py, test_source_vsd_holds_design_value (passes at ss_hot, listed misses at tt and ff_cold) and test_source_stays_saturated (50 mV margin at every corner). Row compliance on the schematic (0.20 % at ss_hot). The crossings run is a later stage.
   * - R4
     - One flip-flop per switching block cannot tell a running sum of +1 from 0.
     - high
     - rtl/dem_encoder.v keeps two flip-flops per block, whether the running sum of s is zero and its sign. The pseudorandom bit chooses the sign of s only at zero sum.
     - ``make encoder`` checks the held codes (1, 3, 5 and 7 held for 64 cycles each) and the 200 000 random codes against equation (6) and the sign rule, with the +1 ratio judged on the random codes. tests/test_encoder.py, test_one_flipflop_fault_fails_on_held_odd_codes applies the planted one flip-flop patch to a copy of the RTL and the check fails on the held odd codes. test_yosys_reads_the_encoder_with_two_flipflops_a_block counts 37 flip-flops after synthesis.
   * - R5
     - The compliance bench printed a fraction against a row in percent.
     - high
     - benches/compliance_post.py prints 100 x (max - min)/mean.
     - tests/test_benches.py, test_compliance_just_past_one_percent and test_compliance_worst_unit_in_both_orders (hand-computed sweeps). The planted fault compliance_cliff (tests/faults/compliance_cliff.patch, M6 five times as wide) must fail the compliance row in signoff's faults check, and tests/faults/compliance_cliff.md gives its hand calculation.
   * - R6
     - The 15 dB in-band DEM target is missed on about one sample in five with first-order shaping.
     - medium
     - The row is stretch and takes the worst sample against the end-point line.
     - The dem bench (doc/dem.md): 9.56 dB worst, 20.6 dB median and 28.1 dB best over 40 extracted samples at tt, 5 of 40 below 15 dB, in the sign-off run of b4b61cb. tests/test_dem.py, test_encoder_shapes_first_order_and_random_selection_does_not, and test_gain_spread_over_1000_draws (14 % below 15 dB in the behavioural loop). A second-order tree is a later stage.
   * - S1
     - The plan's bias stacked M5 on a replica of M1 with gate VBP, fed by a 10 uA NMOS mirror. Two equal current sources in series leave VBC to their output resistances, so 1 % of mismatch moves it by hundreds of millivolts. The compliance row has no mismatch samples, so such chips would pass every row.
     - high
     - The replica's gate is tied to VBC so that it works in triode (M6, sized for 0.265 V at 10 uA at ss_hot), and M5 has M2's current density. sizing.py shows the plan's version moving 36 mV to 88 mV per 1 % of current error.
     - Own row compliance_mismatch over 40 samples at each corner, stretch until the extraction issue makes it binding (worst 0.22 % at ss_hot on the schematic and after extraction). tests/test_bias.py as for R3.
   * - S2
     - If the NMOS mirror that pulls VBC down is fed by a cascoded copy, the bias has a zero-current state when IREF arrives after VDD.
     - high
     - The NMOS mirror is fed by M7, a copy of one unit's M1 with no cascode, so a low VBP starts it whatever VBC is.
     - benches/startup.sp with own row startup, stretch until the extraction issue makes it binding: IREF applied 2 us after VDD, 341 ns to 437 ns over the three corners on the schematic and 347 ns to 423 ns after extraction, against 1000 ns.
   * - S3
     - Unit 7 read 0.90 % sigma/mean at ff_cold on the schematic, 10 % under the limit. The eight estimates averaged 0.72 %, so that was the spread of a 40-sample estimate, and the extracted netlist draws its samples afresh.
     - medium
     - M1 is sized for 0.65 % at ff_cold, 677 um^2 per unit against 584 um^2 before, and the array follows (doc/sizing.md, Matching).
     - Rows unit_sigma_1 to unit_sigma_8 after extraction at ff_cold (doc/layout.md, The rows after extraction).
   * - S4
     - The compliance bench swept OUTP only, so the OUTN switch and its path were never judged.
     - medium
     - benches/compliance.sp sweeps each unit into OUTP and into OUTN, and unit_shift_pct is the worse of the two. The sweep moves each output from one end of 0.5 V to 2.5 V to the other in a transient whose steps of 1 s make every time point an operating point (doc/ci-time.md, What we changed).
     - Rows compliance and compliance_mismatch. tests/test_benches.py, test_compliance_outn_alone_just_past_one_percent, test_compliance_worse_output_in_both_orders, test_compliance_outn_against_hand_calculation, and test_compliance_steps_against_dc_sweeps (the bench against plain dc sweeps of the schematic at tt, 0.1157 % for both).

Checks of the drawn array
-------------------------

The plan asks for a check of the array as drawn. ``make check-layout`` (cusplace/check.py, described in doc/layout.md) reads the GDS alone and judges the common centroid, the dummies and the two guard rings. Each item has a planted fault that signoff runs on every build.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - Judged
     - Planted fault and tests
   * - Common centroid
     - each unit and the reference within 0.05 um of the array centre in x and y
     - centroid_broken. tests/test_check.py, test_unit_offset_either_side_of_the_limit (0.04 um passes, 0.06 um fails) and test_swapped_neighbours_move_both_centroids_a_quarter_pitch (hand calculation).
   * - Dummies
     - a dummy on every outer position, no unit segment there, no inner position empty
     - dummies_missing. test_single_missing_dummy_in_the_gds_fails and test_one_missing_dummy_fails.
   * - Guard rings
     - the n-tap and p-tap rings around the array each one polygon with one hole, on their supply, with no run longer than 1 um without a tap contact
     - ring_open. test_ring_with_a_gap_fails (a 0.2 um gap on a side and at a corner, each ring) and test_ring_without_contacts_along_one_side_fails.

Review of the next-release plan
-------------------------------

The plan's section on strdac16, csdac6s, the gradient study and the CI budget had a review of its own, findings N1 to N4. The plan and the locked specifications of both blocks were fixed for them before either block was begun. N2 is covered by this release. N3 and N4 are covered with strdac16, whose rows signoff run judges on the whole block. N1 is covered with csdac6s, whose rows signoff run judges on the whole block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - csdac6s's dc bench stepping all 64 codes took 31.4 s a run on the extracted netlist, and 240 such runs would not fit CI.
     - high
     - The dc bench of csdac6s steps eleven states and builds the 64 codes from the unit currents. Its runs can use the DC continuation of csdac9's dc bench (doc/ci-time.md, What we changed).
     - test_eleven_states_against_all_codes in tests/test_csdac6s_bench.py runs the eleven-state dc bench and the 64-code deck (benches/csdac6s/codes.sp) through signoff sim on the schematic at tt on two mismatch samples in `make test`, and holds full scale, INL and DNL to each other within 2 %. The same test on the extracted csdac6s, in the CI run of 080adde, agreed within 0.07 % (csdac6s design note, Benches). The csdac6s line of doc/ci-time.md gives the time.
   * - N2
     - CI took 46 to 60 minutes on two cores before either block of the next release was added.
     - high
     - The dc and compliance benches are DC continuations, the settle and startup runs are shorter, the dem bench runs the dc deck, and the primitives' sign-off runs beside csdac9's faults (doc/ci-time.md).
     - tests/test_bench_comparison.py holds each cheaper bench to the bench it replaced at ss_hot, with and without mismatch, and the dc bench to an operating point at each code. doc/ci-time.md gives each part's time from a clean clone pinned to two cores.
   * - N3
     - ngspice drops the temperature coefficient of the kit's voltage-dependent res_xhigh_po body, so signoff's string current has no temperature term.
     - medium-high
     - The row string_current is 14 uA to 30 uA. The sizing computes the string current with the kit's coefficients at every corner and crossing.
     - test_temperature_term_against_hand_number and test_temperature_term_against_ngspice in tests/test_strdac16_sizing.py hold the temperature term, and blocks/strdac16/temperature.py compared the sizing once with the kit's separate ngspice library (doc/strdac16.md, Check against the kit's separate library). `make crossings-strdac16` runs the block at six crossings and prints the sizing's current with the kit's coefficients beside signoff's (doc/strdac16.md, Crossings).
   * - N4
     - The mismatch of res_xhigh_po in the combined library is larger than the plan took (0.0464 for the body and 0.063 / sqrt(W) for each head), so a 50 um^2 unit is 0.66 %.
     - low
     - Each unit is sized for 0.35 % or less, for example two parallel branches of two series segments.
     - test_unit_sigma_against_sizing in tests/test_strdac16_bench.py holds the sized 0.319 % to the steps at OUT of 40 samples of the extracted strdac16 within 20 %, and test_unit_sigma_against_monte_carlo in tests/test_strdac16_sizing.py to 40 units drawn from the kit. Rows inl and dnl over 40 samples at each corner, judged by signoff run on the extracted strdac16.
