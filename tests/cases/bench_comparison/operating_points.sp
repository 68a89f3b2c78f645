* csdac9 static transfer from an operating point at each code, the second simulation of the dc bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/spice/csdac9.spice
.param vdd=3.3
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

* Each operating point is solved afresh, so that no code carries the settling of the one before.
* The points are the plots op1 to op9, and their currents are gathered in the constant plot, since
* an element set in another plot crashed ngspice 45 after a few points.
.control
let high = 3.3
op
foreach unit 1 2 3 4 5 6 7 8
  alter vd$unit dc = $&high
  op
end
setplot const
let outp = vector(9)
let outp[0] = op1.i(voutp)
let outp[1] = op2.i(voutp)
let outp[2] = op3.i(voutp)
let outp[3] = op4.i(voutp)
let outp[4] = op5.i(voutp)
let outp[5] = op6.i(voutp)
let outp[6] = op7.i(voutp)
let outp[7] = op8.i(voutp)
let outp[8] = op9.i(voutp)
compose code start=0 stop=8 step=1
setscale code
set wr_singlescale
set wr_vecnames
wrdata dc_outp.txt outp
.endc
.end
