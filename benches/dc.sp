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
* The run starts at code 8 and steps down, one unit a second, and code k is read at 8 - k s. The
* operating point at code 0 takes gmin stepping at ss_hot and ff_cold, about 200 iterations more
* than at code 8.
vd1 d1 0 pwl(0 {vdd} 7 {vdd} 8 0)
vd2 d2 0 pwl(0 {vdd} 6 {vdd} 7 0)
vd3 d3 0 pwl(0 {vdd} 5 {vdd} 6 0)
vd4 d4 0 pwl(0 {vdd} 4 {vdd} 5 0)
vd5 d5 0 pwl(0 {vdd} 3 {vdd} 4 0)
vd6 d6 0 pwl(0 {vdd} 2 {vdd} 3 0)
vd7 d7 0 pwl(0 {vdd} 1 {vdd} 2 0)
vd8 d8 0 pwl(0 {vdd} 1 0)

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

.control
tran 1 8 0 1
* Every whole second is a corner of the code sources, so it is a time point of the run.
linearize i(voutp)
let current = i(voutp)
let outp0 = current[8]
let outp1 = current[7]
let outp2 = current[6]
let outp3 = current[5]
let outp4 = current[4]
let outp5 = current[3]
let outp6 = current[2]
let outp7 = current[1]
let outp8 = current[0]
compose code values 0 1 2 3 4 5 6 7 8
compose outp values outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8
setscale code
set wr_singlescale
set wr_vecnames
wrdata dc_outp.txt outp
.endc
.end
