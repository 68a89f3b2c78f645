* strdac16 switch tree, on-resistance from tap 8 to OUT at code 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/strdac16.spice
.param vdd=3.3
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vrefh vrefh 0 1.5
vrefl vrefl 0 0.5
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
iout 0 out 1u

xdut vdd vss vrefh vrefl b0 b1 b2 b3 out strdac16

* PATH
* OUT is read against the tap itself, so that the string's Thevenin resistance of about
* 12.8 kOhm, nearly three times the path's, needs no model of its own. A current into OUT and
* then out of it cancels any offset, and 1 uA moves the switches by a few mV only.
.control
op
let drop = v(out) - v(xdut.tap8)
alter iout dc = -1u
op
let drop = v(out) - v(xdut.tap8)
let path_ohm = (op1.drop - op2.drop) / 2u
print path_ohm
.endc
.end
