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

* The run is sixteen segments of 2 s. Segment k sends unit k alone into OUTP for k = 1 to 8,
* and unit k - 8 alone into OUTN for k = 9 to 16, with the other units in the other output at
* 1.5 V. In the first second of a segment the steering changes and the output under test holds
* the level where the last segment ended. In the second it moves to the other end of 0.5 V to
* 2.5 V, so that the sweeps run up and down in turn and no second is spent on a return. The steps
* after each corner put five more points between the ends. vsegment counts the segments, and its
* value is fractional while the steering changes.

* INPUTS
vd1 d1 0 pwl(0 {vdd} 2 {vdd} 3 0 18 0 19 {vdd})
vd2 d2 0 pwl(0 0 2 0 3 {vdd} 4 {vdd} 5 0 16 0 17 {vdd} 18 {vdd} 19 0 20 0 21 {vdd})
vd3 d3 0 pwl(0 0 4 0 5 {vdd} 6 {vdd} 7 0 16 0 17 {vdd} 20 {vdd} 21 0 22 0 23 {vdd})
vd4 d4 0 pwl(0 0 6 0 7 {vdd} 8 {vdd} 9 0 16 0 17 {vdd} 22 {vdd} 23 0 24 0 25 {vdd})
vd5 d5 0 pwl(0 0 8 0 9 {vdd} 10 {vdd} 11 0 16 0 17 {vdd} 24 {vdd} 25 0 26 0 27 {vdd})
vd6 d6 0 pwl(0 0 10 0 11 {vdd} 12 {vdd} 13 0 16 0 17 {vdd} 26 {vdd} 27 0 28 0 29 {vdd})
vd7 d7 0 pwl(0 0 12 0 13 {vdd} 14 {vdd} 15 0 16 0 17 {vdd} 28 {vdd} 29 0 30 0 31 {vdd})
vd8 d8 0 pwl(0 0 14 0 15 {vdd} 30 {vdd} 31 0)

* OUTPUTS
voutp outp 0 pwl(0 0.5 1 0.5 2 2.5 3 2.5 4 0.5 5 0.5 6 2.5 7 2.5 8 0.5 9 0.5 10 2.5 11 2.5 12 0.5 13 0.5 14 2.5
+ 15 2.5 16 0.5 17 1.5 32 1.5)
voutn outn 0 pwl(0 1.5 16 1.5 17 0.5 18 2.5 19 2.5 20 0.5 21 0.5 22 2.5 23 2.5 24 0.5 25 0.5 26 2.5 27 2.5
+ 28 0.5 29 0.5 30 2.5 31 2.5 32 0.5)

* MARKER
vsegment segment 0 pwl(0 1 2 1 3 2 4 2 5 3 6 3 7 4 8 4 9 5 10 5 11 6 12 6 13 7 14 7 15 8 16 8 17 9 18 9 19 10
+ 20 10 21 11 22 11 23 12 24 12 25 13 26 13 27 14 28 14 29 15 30 15 31 16 32 16)

.tran 1 32 0 {step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata compliance.txt v(segment) v(outp) i(voutp) v(outn) i(voutn)
.endc
.end
