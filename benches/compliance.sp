* csdac9 output compliance, one unit at a time into OUTP, then into OUTN, each from 0.5 V to 2.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* Longest step in s. The datasheet asks for 0.05 to draw the curves.
.param step=1
* The transient is a DC continuation in steps of up to 1 s, far longer than any time constant of
* the block, so that every time point is an operating point solved from the one before. Backward
* Euler and a truncation test that never cuts a step keep the steps long. reltol 1e-4 converges a
* unit current to about 0.01 nA, where 1e-3 left 3 nA at the end of a sweep.
.option klu method=gear maxord=1 trtol=1000 reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

* The run is sixteen segments of 3 s. Segment k sends unit k alone into OUTP for k = 1 to 8,
* and unit k - 8 alone into OUTN for k = 9 to 16, with the other units in the other output at
* 1.5 V. In the first second of a segment the steering changes and the output under test holds
* the level where the last segment ended. It then moves to 1.5 V and on to the other end of
* 0.5 V to 2.5 V, so that the sweeps run up and down in turn and no second is spent on a return.
* vsegment counts the segments, and its value is fractional while the steering changes.

* INPUTS
vd1 d1 0 pwl(0 {vdd} 3 {vdd} 4 0 27 0 28 {vdd})
vd2 d2 0 pwl(0 0 3 0 4 {vdd} 6 {vdd} 7 0 24 0 25 {vdd} 27 {vdd} 28 0 30 0 31 {vdd})
vd3 d3 0 pwl(0 0 6 0 7 {vdd} 9 {vdd} 10 0 24 0 25 {vdd} 30 {vdd} 31 0 33 0 34 {vdd})
vd4 d4 0 pwl(0 0 9 0 10 {vdd} 12 {vdd} 13 0 24 0 25 {vdd} 33 {vdd} 34 0 36 0 37 {vdd})
vd5 d5 0 pwl(0 0 12 0 13 {vdd} 15 {vdd} 16 0 24 0 25 {vdd} 36 {vdd} 37 0 39 0 40 {vdd})
vd6 d6 0 pwl(0 0 15 0 16 {vdd} 18 {vdd} 19 0 24 0 25 {vdd} 39 {vdd} 40 0 42 0 43 {vdd})
vd7 d7 0 pwl(0 0 18 0 19 {vdd} 21 {vdd} 22 0 24 0 25 {vdd} 42 {vdd} 43 0 45 0 46 {vdd})
vd8 d8 0 pwl(0 0 21 0 22 {vdd} 45 {vdd} 46 0)

* OUTPUTS
voutp outp 0 pwl(
+ 0 0.5 1 0.5 2 1.5 3 2.5 4 2.5 5 1.5 6 0.5 7 0.5 8 1.5 9 2.5 10 2.5 11 1.5 12 0.5
+ 13 0.5 14 1.5 15 2.5 16 2.5 17 1.5 18 0.5 19 0.5 20 1.5 21 2.5 22 2.5 23 1.5 24 0.5
+ 25 1.5 48 1.5
+ )
voutn outn 0 pwl(
+ 0 1.5 24 1.5 25 0.5 26 1.5 27 2.5 28 2.5 29 1.5 30 0.5 31 0.5 32 1.5 33 2.5 34 2.5
+ 35 1.5 36 0.5 37 0.5 38 1.5 39 2.5 40 2.5 41 1.5 42 0.5 43 0.5 44 1.5 45 2.5 46 2.5
+ 47 1.5 48 0.5
+ )

* MARKER
vsegment segment 0 pwl(
+ 0 1 3 1 4 2 6 2 7 3 9 3 10 4 12 4 13 5 15 5 16 6 18 6 19 7 21 7 22 8 24 8
+ 25 9 27 9 28 10 30 10 31 11 33 11 34 12 36 12 37 13 39 13 40 14 42 14 43 15 45 15 46 16 48 16
+ )

.tran 1 48 0 {step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata compliance.txt v(segment) v(outp) i(voutp) v(outn) i(voutn)
.endc
.end
