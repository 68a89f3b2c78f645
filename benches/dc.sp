* csdac9 static transfer, thermometer code 0 to 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* The transient is a DC continuation in steps of 1 s, far longer than any time constant of the
* block, so that every time point is an operating point solved from the one before. Backward
* Euler and a truncation test that never cuts a step keep the steps long. reltol 1e-4 converges
* I(OUTP) to about 0.01 nA at the point where the code has just changed.
.option klu method=gear maxord=1 trtol=1000 reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5

* CODE
* Code k is reached at k s and read there. Code 0 is the operating point at 0 s.
vd1 d1 0 pwl(0 0 1 {vdd})
vd2 d2 0 pwl(0 0 1 0 2 {vdd})
vd3 d3 0 pwl(0 0 2 0 3 {vdd})
vd4 d4 0 pwl(0 0 3 0 4 {vdd})
vd5 d5 0 pwl(0 0 4 0 5 {vdd})
vd6 d6 0 pwl(0 0 5 0 6 {vdd})
vd7 d7 0 pwl(0 0 6 0 7 {vdd})
vd8 d8 0 pwl(0 0 7 0 8 {vdd})

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

.control
tran 1 8 0 1
* Every whole second is a corner of the code sources, so it is a time point of the run.
linearize i(voutp)
let outp = i(voutp)
compose code start=0 stop=8 step=1
setscale code
set wr_singlescale
set wr_vecnames
wrdata dc_outp.txt outp
.endc
.end
