* csdac9 output compliance, one unit at a time into OUTP, then into OUTN, each from 0.5 V to 2.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* KLU and Gear integration keep the slow sweep fast on the extracted netlist and free of the
* point-to-point ringing that the trapezoidal rule leaves in the output current.
.option klu method=gear

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

* The sweep is one transient of sixteen segments of 10.05 ms, so that the operating point is
* solved once. Segment k sends unit k alone into OUTP for k = 1 to 8, and unit k - 8 alone
* into OUTN for k = 9 to 16, with the other units in the other output at 1.5 V. In each segment
* the output under test holds 0.5 V for 20 us, rises to 2.5 V in 10 ms, holds 10 us and falls
* back in 20 us. The rise is 200 V/s, so each pF on the output draws 0.2 nA, 0.002 % of a unit.
* vgate is 1 from the start of each rise to the end of its hold, and vsegment counts the segments.
* Both change only where the inputs or the outputs do, so that they add no breakpoints.

* INPUTS
vd1 d1 0 pwl(
+ 0 {vdd} 10050u {vdd} 10050.01u 0 90450u 0 90450.01u {vdd} 160800u {vdd}
+ )
vd2 d2 0 pwl(
+ 0 0 10050u 0 10050.01u {vdd} 20100u {vdd} 20100.01u 0 80400u 0 80400.01u {vdd} 90450u {vdd}
+ 90450.01u 0 100500u 0 100500.01u {vdd} 160800u {vdd}
+ )
vd3 d3 0 pwl(
+ 0 0 20100u 0 20100.01u {vdd} 30150u {vdd} 30150.01u 0 80400u 0 80400.01u {vdd} 100500u {vdd}
+ 100500.01u 0 110550u 0 110550.01u {vdd} 160800u {vdd}
+ )
vd4 d4 0 pwl(
+ 0 0 30150u 0 30150.01u {vdd} 40200u {vdd} 40200.01u 0 80400u 0 80400.01u {vdd} 110550u {vdd}
+ 110550.01u 0 120600u 0 120600.01u {vdd} 160800u {vdd}
+ )
vd5 d5 0 pwl(
+ 0 0 40200u 0 40200.01u {vdd} 50250u {vdd} 50250.01u 0 80400u 0 80400.01u {vdd} 120600u {vdd}
+ 120600.01u 0 130650u 0 130650.01u {vdd} 160800u {vdd}
+ )
vd6 d6 0 pwl(
+ 0 0 50250u 0 50250.01u {vdd} 60300u {vdd} 60300.01u 0 80400u 0 80400.01u {vdd} 130650u {vdd}
+ 130650.01u 0 140700u 0 140700.01u {vdd} 160800u {vdd}
+ )
vd7 d7 0 pwl(
+ 0 0 60300u 0 60300.01u {vdd} 70350u {vdd} 70350.01u 0 80400u 0 80400.01u {vdd} 140700u {vdd}
+ 140700.01u 0 150750u 0 150750.01u {vdd} 160800u {vdd}
+ )
vd8 d8 0 pwl(
+ 0 0 70350u 0 70350.01u {vdd} 150750u {vdd} 150750.01u 0 160800u 0
+ )

* OUTPUTS
voutp outp 0 pwl(
+ 0 0.5 20u 0.5 10020u 2.5 10030u 2.5 10050u 0.5 10070u 0.5 20070u 2.5 20080u 2.5
+ 20100u 0.5 20120u 0.5 30120u 2.5 30130u 2.5 30150u 0.5 30170u 0.5 40170u 2.5 40180u 2.5
+ 40200u 0.5 40220u 0.5 50220u 2.5 50230u 2.5 50250u 0.5 50270u 0.5 60270u 2.5 60280u 2.5
+ 60300u 0.5 60320u 0.5 70320u 2.5 70330u 2.5 70350u 0.5 70370u 0.5 80370u 2.5 80380u 2.5
+ 80400u 0.5 80401u 1.5 160800u 1.5
+ )
voutn outn 0 pwl(
+ 0 1.5 80400u 1.5 80401u 0.5 80420u 0.5 90420u 2.5 90430u 2.5 90450u 0.5 90470u 0.5
+ 100470u 2.5 100480u 2.5 100500u 0.5 100520u 0.5 110520u 2.5 110530u 2.5 110550u 0.5 110570u 0.5
+ 120570u 2.5 120580u 2.5 120600u 0.5 120620u 0.5 130620u 2.5 130630u 2.5 130650u 0.5 130670u 0.5
+ 140670u 2.5 140680u 2.5 140700u 0.5 140720u 0.5 150720u 2.5 150730u 2.5 150750u 0.5 150770u 0.5
+ 160770u 2.5 160780u 2.5 160800u 0.5
+ )

* MARKERS
vgate gate 0 pwl(
+ 0 0 20u 1 10030u 1 10050u 0 10070u 1 20080u 1 20100u 0 20120u 1
+ 30130u 1 30150u 0 30170u 1 40180u 1 40200u 0 40220u 1 50230u 1 50250u 0
+ 50270u 1 60280u 1 60300u 0 60320u 1 70330u 1 70350u 0 70370u 1 80380u 1
+ 80400u 0 80420u 1 90430u 1 90450u 0 90470u 1 100480u 1 100500u 0 100520u 1
+ 110530u 1 110550u 0 110570u 1 120580u 1 120600u 0 120620u 1 130630u 1 130650u 0
+ 130670u 1 140680u 1 140700u 0 140720u 1 150730u 1 150750u 0 150770u 1 160780u 1
+ 160800u 0
+ )
vsegment segment 0 pwl(
+ 0 1 10050u 1 10050.01u 2 20100u 2 20100.01u 3 30150u 3 30150.01u 4 40200u 4
+ 40200.01u 5 50250u 5 50250.01u 6 60300u 6 60300.01u 7 70350u 7 70350.01u 8 80400u 8
+ 80400.01u 9 90450u 9 90450.01u 10 100500u 10 100500.01u 11 110550u 11 110550.01u 12 120600u 12
+ 120600.01u 13 130650u 13 130650.01u 14 140700u 14 140700.01u 15 150750u 15 150750.01u 16 160800u 16
+ )

.control
set wr_singlescale
set wr_vecnames
tran 500u 160800u 0 500u
wrdata compliance.txt v(gate) v(segment) v(outp) i(voutp) v(outn) i(voutn)
.endc
.end
