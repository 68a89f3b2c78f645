* strdac16 transfer at OUT, codes 0 to 15
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/strdac16.spice
.param vdd=3.3
* KLU factors the extracted netlist with its wire resistors about three times faster than the
* default solver, with the same outputs.
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vrefh vrefh 0 1.5
vrefl vrefl 0 0.5
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

xdut vdd vss vrefh vrefl b0 b1 b2 b3 out strdac16

* CODES
* One operating point a code, with the bits altered between them to 0 V or to VDD as the first
* point found it. Each point is a plot of its own, op1 at code 0 to op16 at code 15, and the
* outputs are gathered from the plots by name at the end, since let with an index across op plots
* has crashed ngspice. The tree draws no current from the string, so the first point gives the
* string current.
.control
op
let high = v(vdd)
let string = -i(vrefh)
let low = v(vrefl)
let top = v(vrefh)
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = op1.high
op
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = op1.high
op
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = op1.high
op
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = op1.high
op
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = op1.high
op
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = op1.high
op
alter vb0 dc = op1.high
op
alter vb0 dc = 0
alter vb1 dc = op1.high
op
alter vb0 dc = op1.high
op
compose code values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
compose output values op1.v(out) op2.v(out) op3.v(out) op4.v(out) op5.v(out) op6.v(out) op7.v(out) op8.v(out)
+ op9.v(out) op10.v(out) op11.v(out) op12.v(out) op13.v(out) op14.v(out) op15.v(out) op16.v(out)
compose string values op1.string
compose vrefl values op1.low
compose vrefh values op1.top
let point = 1
set wr_singlescale
set wr_vecnames
setscale output code
wrdata dc_out.txt output
setscale string point
wrdata dc_string.txt string vrefl vrefh
.endc
.end
