* csdac6s output compliance, one unit at a time into OUTP, then into OUTN, each from 0.5 V to 2.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/csdac6s.spice
.param vdd=3.3
* Longest step in s.
.param step=1
* The transient is a DC continuation in steps of up to 1 s, far longer than any time constant of
* the block, so that every time point is an operating point solved from the one before. Backward
* Euler and a truncation test that never cuts a step keep the steps long. reltol 1e-4 read the
* unit currents within 0.5 nA of reltol 1e-6 on the schematic at tt, ss_hot and ff_cold.
.option klu method=gear maxord=1 trtol=1000 reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u

xdut vdd vss iref t1 t2 t3 t4 t5 t6 t7 l0 l1 l2 outp outn csdac6s

* The run is twenty segments of 2 s, one for each of the units T1 to T7, L0, L1 and L2 in that
* order, first alone into OUTP and then alone into OUTN, with the other units in the other output at
* 1.5 V. In the first second of a segment the steering changes and the output under test holds
* the level where the last segment ended. In the second it moves to the other end of 0.5 V to
* 2.5 V, so that the sweeps run up and down in turn and no second is spent on a return. vsegment
* counts the segments, and its value is fractional while the steering changes.

* INPUTS
vt1 t1 0 pwl(0 {vdd} 2 {vdd} 3 0 22 0 23 {vdd})
vt2 t2 0 pwl(0 0 2 0 3 {vdd} 4 {vdd} 5 0 20 0 21 {vdd} 22 {vdd} 23 0 24 0 25 {vdd})
vt3 t3 0 pwl(0 0 4 0 5 {vdd} 6 {vdd} 7 0 20 0 21 {vdd} 24 {vdd} 25 0 26 0 27 {vdd})
vt4 t4 0 pwl(0 0 6 0 7 {vdd} 8 {vdd} 9 0 20 0 21 {vdd} 26 {vdd} 27 0 28 0 29 {vdd})
vt5 t5 0 pwl(0 0 8 0 9 {vdd} 10 {vdd} 11 0 20 0 21 {vdd} 28 {vdd} 29 0 30 0 31 {vdd})
vt6 t6 0 pwl(0 0 10 0 11 {vdd} 12 {vdd} 13 0 20 0 21 {vdd} 30 {vdd} 31 0 32 0 33 {vdd})
vt7 t7 0 pwl(0 0 12 0 13 {vdd} 14 {vdd} 15 0 20 0 21 {vdd} 32 {vdd} 33 0 34 0 35 {vdd})
vl0 l0 0 pwl(0 0 14 0 15 {vdd} 16 {vdd} 17 0 20 0 21 {vdd} 34 {vdd} 35 0 36 0 37 {vdd})
vl1 l1 0 pwl(0 0 16 0 17 {vdd} 18 {vdd} 19 0 20 0 21 {vdd} 36 {vdd} 37 0 38 0 39 {vdd})
vl2 l2 0 pwl(0 0 18 0 19 {vdd} 38 {vdd} 39 0)

* OUTPUTS
voutp outp 0 pwl(0 0.5 1 0.5 2 2.5 3 2.5 4 0.5 5 0.5 6 2.5 7 2.5 8 0.5 9 0.5 10 2.5 11 2.5 12 0.5 13 0.5
+ 14 2.5 15 2.5 16 0.5 17 0.5 18 2.5 19 2.5 20 0.5 21 1.5 40 1.5)
voutn outn 0 pwl(0 1.5 20 1.5 21 0.5 22 2.5 23 2.5 24 0.5 25 0.5 26 2.5 27 2.5 28 0.5 29 0.5
+ 30 2.5 31 2.5 32 0.5 33 0.5 34 2.5 35 2.5 36 0.5 37 0.5 38 2.5 39 2.5 40 0.5)

* MARKER
vsegment segment 0 pwl(0 1 2 1 3 2 4 2 5 3 6 3 7 4 8 4 9 5 10 5 11 6 12 6 13 7 14 7 15 8 16 8 17 9
+ 18 9 19 10 20 10 21 11 22 11 23 12 24 12 25 13 26 13 27 14 28 14 29 15 30 15 31 16 32 16 33 17
+ 34 17 35 18 36 18 37 19 38 19 39 20 40 20)

.tran 1 40 0 {step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata compliance.txt v(segment) v(outp) i(voutp) v(outn) i(voutn)
.endc
.end
